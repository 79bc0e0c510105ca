* ------------------------------------------------------------------------------
* egret__inv_1.spice        inverter, drive strength 1
* ------------------------------------------------------------------------------

.subckt egret__inv_1 A VGND VNB VPB VPWR Y
Xpull_down Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xpull_up   Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends egret__inv_1
