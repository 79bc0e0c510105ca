* ------------------------------------------------------------------------------
* egret__fill_8.spice        filler, 8 sites
* ------------------------------------------------------------------------------

* The cell holds no devices. It carries the rails, the n-well and the implant
* bands across a gap in the row, so VPB and VNB join nothing inside it.
.subckt egret__fill_8 VGND VNB VPB VPWR
.ends egret__fill_8
