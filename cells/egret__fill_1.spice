* ------------------------------------------------------------------------------
* egret__fill_1.spice        filler, 1 site
* ------------------------------------------------------------------------------

* The cell holds no devices. It carries the rails, the n-well and the implant
* bands across a gap in the row, so VPB and VNB join nothing inside it.
.subckt egret__fill_1 VGND VNB VPB VPWR
.ends egret__fill_1
