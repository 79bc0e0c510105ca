* nodecap_garbled.spice, hand-written case for egret.nodecap
.subckt garbled a b VGND
Cw0 a VGND 1f
Cw1 b VGND 1f
Cw2 a b
.ends garbled
