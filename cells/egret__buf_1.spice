* ------------------------------------------------------------------------------
* egret__buf_1.spice        buffer, drive strength 1
* ------------------------------------------------------------------------------

.subckt egret__buf_1 A VGND VNB VPB VPWR X
Xstage_n a_n A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xstage_p a_n A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xout_n   X   a_n VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xout_p   X   a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends egret__buf_1
