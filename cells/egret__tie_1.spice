* ------------------------------------------------------------------------------
* egret__tie_1.spice        tie-high and tie-low outputs
* ------------------------------------------------------------------------------

* Each output is held by one device whose gate is the other output, so no pin
* is wired to a rail. The only operating point has HI at VPWR and LO at VGND.
.subckt egret__tie_1 VGND VNB VPB VPWR HI LO
Xlow  LO HI VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xhigh HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends egret__tie_1
