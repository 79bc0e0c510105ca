* ------------------------------------------------------------------------------
* egret__tap_1.spice        well and substrate tap
* ------------------------------------------------------------------------------

* The cell holds no devices. Its ntap joins VPB to VPWR and its ptap joins VNB
* to VGND in the layout, so LVS must accept each pair as one net.
.subckt egret__tap_1 VGND VNB VPB VPWR
.ends egret__tap_1
