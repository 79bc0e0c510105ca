* ------------------------------------------------------------------------------
* egret__lutmux4_1.spice        LUT multiplexer, 4 to 1
* ------------------------------------------------------------------------------

.subckt egret__lutmux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR Z

* ==============================================================================
* Select complements
* ==============================================================================

Xsel0_n  s0_n S0   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xsel0_p  s0_n S0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xsel1_n  s1_n S1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xsel1_p  s1_n S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* ==============================================================================
* Input inverters
* ==============================================================================

* A0 to A3 reach the tree only through these, so a weak configuration latch
* on an input never has to charge the tree.
Xin0_n   a0_n A0   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xin0_p   a0_n A0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xin1_n   a1_n A1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xin1_p   a1_n A1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xin2_n   a2_n A2   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xin2_p   a2_n A2   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xin3_n   a3_n A3   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xin3_p   a3_n A3   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* ==============================================================================
* Transmission-gate tree
* ==============================================================================

* first level, on S0
Xpass0_n m01  s0_n a0_n VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xpass0_p m01  S0   a0_n VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xpass1_n m01  S0   a1_n VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xpass1_p m01  s0_n a1_n VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xpass2_n m23  s0_n a2_n VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xpass2_p m23  S0   a2_n VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xpass3_n m23  S0   a3_n VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xpass3_p m23  s0_n a3_n VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* second level, on S1
Xlow_n   mz   s1_n m01  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xlow_p   mz   S1   m01  VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xhigh_n  mz   S1   m23  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xhigh_p  mz   s1_n m23  VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* ==============================================================================
* Output
* ==============================================================================

* mz carries the complement of the selected input, so this stage restores
* both the level and the polarity.
Xout_n   Z    mz   VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xout_p   Z    mz   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

.ends egret__lutmux4_1
