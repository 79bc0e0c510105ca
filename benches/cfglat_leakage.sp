* egret__cfglat_1 and sky130_fd_sc_hd__dlxtp_1 hold leakage
* ------------------------------------------------------------------------------
* cfglat_leakage.sp     hold leakage of both latches, every held state
* ------------------------------------------------------------------------------

* ==============================================================================
* Held states
* ==============================================================================

* State dD_qQ holds Q at level Q with D at level D and G low. Each latch of
* each state has its own VPWR source, which also feeds its n-well, and
* .nodeset sets the stored value for the operating point.
vgate       gate        0 0
vhigh       high        0 {vdd}

vcfg_d0_q0  cfg_d0_q0   0 {vdd}
vkit_d0_q0  kit_d0_q0   0 {vdd}
xcfg_d0_q0  0    gate 0 0 cfg_d0_q0 cfg_d0_q0 cfg_q_d0_q0 cfg_qn_d0_q0 egret__cfglat_1
xkit_d0_q0  0    gate 0 0 kit_d0_q0 kit_d0_q0 kit_q_d0_q0 sky130_fd_sc_hd__dlxtp_1
.nodeset v(xcfg_d0_q0.latch_n)={vdd} v(xcfg_d0_q0.gate_n)={vdd} v(cfg_q_d0_q0)=0 v(cfg_qn_d0_q0)={vdd}
.nodeset v(xkit_d0_q0.a_560_47)=0 v(xkit_d0_q0.a_713_21)={vdd} v(kit_q_d0_q0)=0
+ v(xkit_d0_q0.a_27_47)={vdd} v(xkit_d0_q0.a_193_47)=0 v(xkit_d0_q0.a_299_47)={vdd}

vcfg_d0_q1  cfg_d0_q1   0 {vdd}
vkit_d0_q1  kit_d0_q1   0 {vdd}
xcfg_d0_q1  0    gate 0 0 cfg_d0_q1 cfg_d0_q1 cfg_q_d0_q1 cfg_qn_d0_q1 egret__cfglat_1
xkit_d0_q1  0    gate 0 0 kit_d0_q1 kit_d0_q1 kit_q_d0_q1 sky130_fd_sc_hd__dlxtp_1
.nodeset v(xcfg_d0_q1.latch_n)=0 v(xcfg_d0_q1.gate_n)={vdd} v(cfg_q_d0_q1)={vdd} v(cfg_qn_d0_q1)=0
.nodeset v(xkit_d0_q1.a_560_47)={vdd} v(xkit_d0_q1.a_713_21)=0 v(kit_q_d0_q1)={vdd}
+ v(xkit_d0_q1.a_27_47)={vdd} v(xkit_d0_q1.a_193_47)=0 v(xkit_d0_q1.a_299_47)={vdd}

vcfg_d1_q0  cfg_d1_q0   0 {vdd}
vkit_d1_q0  kit_d1_q0   0 {vdd}
xcfg_d1_q0  high gate 0 0 cfg_d1_q0 cfg_d1_q0 cfg_q_d1_q0 cfg_qn_d1_q0 egret__cfglat_1
xkit_d1_q0  high gate 0 0 kit_d1_q0 kit_d1_q0 kit_q_d1_q0 sky130_fd_sc_hd__dlxtp_1
.nodeset v(xcfg_d1_q0.latch_n)={vdd} v(xcfg_d1_q0.gate_n)={vdd} v(cfg_q_d1_q0)=0 v(cfg_qn_d1_q0)={vdd}
.nodeset v(xkit_d1_q0.a_560_47)=0 v(xkit_d1_q0.a_713_21)={vdd} v(kit_q_d1_q0)=0
+ v(xkit_d1_q0.a_27_47)={vdd} v(xkit_d1_q0.a_193_47)=0 v(xkit_d1_q0.a_299_47)=0

vcfg_d1_q1  cfg_d1_q1   0 {vdd}
vkit_d1_q1  kit_d1_q1   0 {vdd}
xcfg_d1_q1  high gate 0 0 cfg_d1_q1 cfg_d1_q1 cfg_q_d1_q1 cfg_qn_d1_q1 egret__cfglat_1
xkit_d1_q1  high gate 0 0 kit_d1_q1 kit_d1_q1 kit_q_d1_q1 sky130_fd_sc_hd__dlxtp_1
.nodeset v(xcfg_d1_q1.latch_n)=0 v(xcfg_d1_q1.gate_n)={vdd} v(cfg_q_d1_q1)={vdd} v(cfg_qn_d1_q1)=0
.nodeset v(xkit_d1_q1.a_560_47)={vdd} v(xkit_d1_q1.a_713_21)=0 v(kit_q_d1_q1)={vdd}
+ v(xkit_d1_q1.a_27_47)={vdd} v(xkit_d1_q1.a_193_47)=0 v(xkit_d1_q1.a_299_47)=0

* ==============================================================================
* Run
* ==============================================================================

* Currents are printed in pA and outputs as a share of the supply. The ratio
* is taken by cfglat_post.py, which also refuses a state that was not held.
.control
set num_threads=1
op
let cfg_d0_q0_pa = -i(vcfg_d0_q0) * 1e12
let kit_d0_q0_pa = -i(vkit_d0_q0) * 1e12
let cfg_d0_q0_q = v(cfg_q_d0_q0) / v(high)
let cfg_d0_q0_qn = v(cfg_qn_d0_q0) / v(high)
let kit_d0_q0_q = v(kit_q_d0_q0) / v(high)
print cfg_d0_q0_pa kit_d0_q0_pa cfg_d0_q0_q cfg_d0_q0_qn kit_d0_q0_q
let cfg_d0_q1_pa = -i(vcfg_d0_q1) * 1e12
let kit_d0_q1_pa = -i(vkit_d0_q1) * 1e12
let cfg_d0_q1_q = v(cfg_q_d0_q1) / v(high)
let cfg_d0_q1_qn = v(cfg_qn_d0_q1) / v(high)
let kit_d0_q1_q = v(kit_q_d0_q1) / v(high)
print cfg_d0_q1_pa kit_d0_q1_pa cfg_d0_q1_q cfg_d0_q1_qn kit_d0_q1_q
let cfg_d1_q0_pa = -i(vcfg_d1_q0) * 1e12
let kit_d1_q0_pa = -i(vkit_d1_q0) * 1e12
let cfg_d1_q0_q = v(cfg_q_d1_q0) / v(high)
let cfg_d1_q0_qn = v(cfg_qn_d1_q0) / v(high)
let kit_d1_q0_q = v(kit_q_d1_q0) / v(high)
print cfg_d1_q0_pa kit_d1_q0_pa cfg_d1_q0_q cfg_d1_q0_qn kit_d1_q0_q
let cfg_d1_q1_pa = -i(vcfg_d1_q1) * 1e12
let kit_d1_q1_pa = -i(vkit_d1_q1) * 1e12
let cfg_d1_q1_q = v(cfg_q_d1_q1) / v(high)
let cfg_d1_q1_qn = v(cfg_qn_d1_q1) / v(high)
let kit_d1_q1_q = v(kit_q_d1_q1) / v(high)
print cfg_d1_q1_pa kit_d1_q1_pa cfg_d1_q1_q cfg_d1_q1_qn kit_d1_q1_q
.endc

.end
