* nodecap_resistor.spice, hand-written case for egret.nodecap
.subckt resistor a b VGND
Cw0 a VGND 1f
R0 b b.n1 12.5
Cw1 b VGND 1f
.ends resistor
