* ------------------------------------------------------------------------------
* egret__tlff_1.spice        threshold-logic flip-flop, schematic
* ------------------------------------------------------------------------------

.subckt egret__tlff_1 CLK D0 D1 D2 T0 T1 T2 VGND VPWR Q QN

* ==============================================================================
* Bank gate drivers
* ==============================================================================

* Each bank gate is driven from inside the cell, with a pull-up in proportion
* to the fingers it drives, so every conducting gate droops alike when the
* foot falls and an outside driver never sets a weight.
Xdrive_d0_n          gd0             D0              VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdrive_d0_p          gd0             D0              VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xdrive_d1_n          gd1             D1              VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdrive_d1_p          gd1             D1              VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=3
Xdrive_d2_n          gd2             D2              VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdrive_d2_p          gd2             D2              VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=4
Xdrive_t0_n          gt0             T0              VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdrive_t0_p          gt0             T0              VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xdrive_t1_n          gt1             T1              VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdrive_t1_p          gt1             T1              VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=3
Xdrive_t2_n          gt2             T2              VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xdrive_t2_p          gt2             T2              VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=4

* The half-weight finger is held on through a tie, and the balance finger,
* its mirror image on the data side, is held off.
Xtie_low             tie_low         tie_low         VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xtie_high            tie_high        tie_low         VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* ==============================================================================
* Banks
* ==============================================================================

* The banks see the complements of D and T, so the data bank carries 8 - D
* units and the threshold bank 8.5 - T, and Q = 1 when the threshold side
* discharges first.
Xdata0               data_drain      gd0             foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=2
Xdata1               data_drain      gd1             foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=6
Xdata2               data_drain      gd2             foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=8
Xbalance             data_drain      tie_low         foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35
Xthreshold0          threshold_drain gt0             foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=2
Xthreshold1          threshold_drain gt1             foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=6
Xthreshold2          threshold_drain gt2             foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=8
Xhalf                threshold_drain tie_high        foot            VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.35

Xfoot                foot            CLK             VGND            VGND sky130_fd_pr__nfet_01v8     w=1.00 l=0.15 m=6

* ==============================================================================
* StrongARM comparator
* ==============================================================================

Xprecharge_data      data_drain      CLK             VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xprecharge_threshold threshold_drain CLK             VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xprecharge_x         x               CLK             VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xprecharge_y         y               CLK             VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

Xcross_nx            x               y               data_drain      VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.20 m=2
Xcross_ny            y               x               threshold_drain VGND sky130_fd_pr__nfet_01v8     w=1.10 l=0.20 m=2
Xcross_px            x               y               VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=1.35 l=0.20
Xcross_py            y               x               VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=1.35 l=0.20

* ==============================================================================
* Set, reset, latch and outputs
* ==============================================================================

* Each stage takes its pull-up from the other comparator node, so set rises
* only when y is a threshold below x. A slow tie that pulls both nodes down
* cannot raise set and reset together.
Xset_n               set             y               VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xset_p               set             y               x               VPWR sky130_fd_pr__pfet_01v8_hvt w=1.35 l=0.15
Xreset_n             reset           x               VGND            VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xreset_p             reset           x               y               VPWR sky130_fd_pr__pfet_01v8_hvt w=1.35 l=0.15

* NOR latch
Xq_reset_n           q_latch         reset           VGND            VGND sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xq_hold_n            q_latch         qn_latch        VGND            VGND sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xqn_set_n            qn_latch        set             VGND            VGND sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xqn_hold_n           qn_latch        q_latch         VGND            VGND sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
Xq_hold_p            q_stack         qn_latch        VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=1.19 l=0.15
Xq_reset_p           q_latch         reset           q_stack         VPWR sky130_fd_pr__pfet_01v8_hvt w=1.19 l=0.15
Xqn_hold_p           qn_stack        q_latch         VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=1.19 l=0.15
Xqn_set_p            qn_latch        set             qn_stack        VPWR sky130_fd_pr__pfet_01v8_hvt w=1.19 l=0.15

* output inverters
Xq_n                 Q               qn_latch        VGND            VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xq_p                 Q               qn_latch        VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xqn_n                QN              q_latch         VGND            VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
Xqn_p                QN              q_latch         VPWR            VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

.ends egret__tlff_1
