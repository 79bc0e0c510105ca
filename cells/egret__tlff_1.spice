* ------------------------------------------------------------------------------
* egret__tlff_1.spice        threshold-logic flip-flop, schematic
* ------------------------------------------------------------------------------

.subckt egret__tlff_1 CLK D0 D1 D2 T0 T1 T2 VGND VNB VPB VPWR Q QN

* ==============================================================================
* Comparator
* ==============================================================================

* Tie high for the half-weight finger
Xtie_low           tie_low         tie_low         VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xtie_high          tie_high        tie_low         VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* precharge
Xprecharge_x       x               CLK             VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.40 l=0.15
Xprecharge_y       y               CLK             VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.40 l=0.15

* A and B are precharged too. Charged only through the shut-off pair, they
* start each edge at a level left by the previous decision, and a T = 8 tie
* after an opposite decision came out wrong.
Xprecharge_a       a               CLK             VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xprecharge_b       b               CLK             VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* latch pMOS
Xlatch_x           x               y               VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.40 l=0.15
Xlatch_y           y               x               VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.40 l=0.15

* shut-off pair
Xshutoff_x         x               y               a               VNB  sky130_fd_pr__nfet_01v8     w=1.20 l=0.20 m=2
Xshutoff_y         y               x               b               VNB  sky130_fd_pr__nfet_01v8     w=1.20 l=0.20 m=2

* While CLK is low these hold the bank drains apart from A and B, so the
* drains and the foot stay low. Without them the foot falls from near VPWR
* at every edge and pulls the bank gates down, which are driven from outside
* the cell, by an amount set by each driver, and the weights stop holding.
Xisolate_data      a               CLK             data_drain      VNB  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 m=2
Xisolate_threshold b               CLK             threshold_drain VNB  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 m=2

* data bank, weights 1, 3, 4 and the half-weight finger
Xdata0             data_drain      D0              foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 m=2
Xdata1             data_drain      D1              foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 m=6
Xdata2             data_drain      D2              foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 m=8
Xhalf              data_drain      tie_high        foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25

* T0 to T2 drive the threshold bank gates directly, so the outside driver
* must hold them through the rising clock edge.
Xthreshold0        threshold_drain T0              foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 m=2
Xthreshold1        threshold_drain T1              foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 m=6
Xthreshold2        threshold_drain T2              foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 m=8

* The balance finger is held off. It gives the threshold drain the same
* loading as the data drain, which carries the half-weight finger.
Xbalance           threshold_drain tie_low         foot            VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.25

* foot
Xfoot              foot            CLK             VGND            VNB  sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 m=4

* ==============================================================================
* Latch and outputs
* ==============================================================================

* set and reset take their pull-up from the opposite comparator node, so each
* rises only when X and Y are a threshold apart. A slow decision that pulls
* both nodes low cannot raise set and reset together.
Xset_n             set             x               VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xreset_n           reset           y               VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xset_p             set             x               y               VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xreset_p           reset           y               x               VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* NOR latch
Xq_reset_n         q_latch         reset           VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xq_hold_n          q_latch         qn_latch        VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xqn_set_n          qn_latch        set             VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xqn_hold_n         qn_latch        q_latch         VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xq_hold_p          q_stack         qn_latch        VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xq_reset_p         q_latch         reset           q_stack         VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xqn_hold_p         qn_stack        q_latch         VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xqn_set_p          qn_latch        set             qn_stack        VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* output inverters
Xq_n               Q               qn_latch        VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xqn_n              QN              q_latch         VGND            VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xq_p               Q               qn_latch        VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xqn_p              QN              q_latch         VPWR            VPB  sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

.ends egret__tlff_1
