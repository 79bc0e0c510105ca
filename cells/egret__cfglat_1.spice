* ------------------------------------------------------------------------------
* egret__cfglat_1.spice     configuration latch, schematic
* ------------------------------------------------------------------------------

.subckt egret__cfglat_1 D G VGND VNB VPB VPWR Q QN

* ==============================================================================
* Gate inverter
* ==============================================================================

Xclock_n            gate_n        G             VGND          VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2
Xclock_p            gate_n        G             VPWR          VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.25 m=2

* ==============================================================================
* Input stage
* ==============================================================================

Xinput_p_data       input_up      D             VPWR          VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.25
Xinput_p_clock      latch_n       gate_n        input_up      VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.25
Xinput_n_clock      latch_n       G             input_down    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xinput_n_data       input_down    D             VGND          VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ==============================================================================
* Storage loop
* ==============================================================================

* Q itself closes the loop. The feedback's clocked devices sit at the rails,
* so in hold the middle of each stack rests at its rail and its diffusion
* carries no junction leakage. Every node that is held away from a rail is
* drawn between two gates, because at ss the sidewall of a diffusion's free
* edge leaks more than the channels, so gate_n, Q and QN are driven by two
* fingers each.
Xq_n                Q             latch_n       VGND          VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2
Xq_p                Q             latch_n       VPWR          VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.25 m=2

Xfeedback_p_clock   feedback_up   G             VPWR          VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.25
Xfeedback_p_data    latch_n       Q             feedback_up   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.25
Xfeedback_n_data    latch_n       Q             feedback_down VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xfeedback_n_clock   feedback_down gate_n        VGND          VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ==============================================================================
* QN output
* ==============================================================================

Xqn_n               QN            Q             VGND          VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2
Xqn_p               QN            Q             VPWR          VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.25 m=2

.ends egret__cfglat_1
