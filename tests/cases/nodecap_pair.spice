* nodecap_pair.spice, hand-written case for egret.nodecap
.subckt pair a b VGND VPWR
X1 a g1 s VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.25 m=2
X2 b g2 s VGND sky130_fd_pr__nfet_01v8
+ ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.25
Cw0 a VGND 1.5f
Cw1 a b 200a
Cw2 a c 0.0001p
Cw3 c a 2.5e-15
Cw4 b VGND 3e-15
Cw5 b VPWR
+ 1.0F
Cw6 c VGND 0.000002n
Cw7 a a 9f
.ends pair
