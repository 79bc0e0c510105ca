* nodecap_bad_value.spice, hand-written case for egret.nodecap
.subckt bad_value a b VGND
Cw0 a VGND 1f
Cw1 b VGND 1.5meg
.ends bad_value
