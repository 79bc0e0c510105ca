* egret__tlff_1 function over every threshold and data code
* ------------------------------------------------------------------------------
* tlff_sweep.sp        TLFF function over all 64 input codes
* ------------------------------------------------------------------------------

* ==============================================================================
* Clock and cell
* ==============================================================================

* Cycle c lasts 4 ns from (c + 1) * 4 ns. CLK is low in its first half and
* rises at (c + 1) * 4 ns + 2 ns. The edge at 2 ns only sets the latch, which
* the operating point leaves balanced between its states.
vpwr      vpwr      0 {vdd}
vclk_in   clk_in    0 pulse({vdd} 0 2n 50p 50p 1.95n 4n)
xdrive_clk clk_in   0 0 vpwr vpwr clk egret__inv_1

xdut clk d0 d1 d2 t0 t1 t2 0 vpwr q qn egret__tlff_1
cq        q         0 10f
cqn       qn        0 10f

* ==============================================================================
* Inputs
* ==============================================================================

* Cycle c applies data code c mod 8 and threshold code c / 8, each bit a
* square wave through an inv_1. The inputs change 1 ns into the cycle, while
* CLK is low.
vd0_in    d0_in     0 pulse({vdd} 0   9n 50p 50p   3.95n   8n)
vd1_in    d1_in     0 pulse({vdd} 0  13n 50p 50p   7.95n  16n)
vd2_in    d2_in     0 pulse({vdd} 0  21n 50p 50p  15.95n  32n)
vt0_in    t0_in     0 pulse({vdd} 0  37n 50p 50p  31.95n  64n)
vt1_in    t1_in     0 pulse({vdd} 0  69n 50p 50p  63.95n 128n)
vt2_in    t2_in     0 pulse({vdd} 0 133n 50p 50p 127.95n 256n)

xdrive_d0 d0_in     0 0 vpwr vpwr d0 egret__inv_1
xdrive_d1 d1_in     0 0 vpwr vpwr d1 egret__inv_1
xdrive_d2 d2_in     0 0 vpwr vpwr d2 egret__inv_1
xdrive_t0 t0_in     0 0 vpwr vpwr t0 egret__inv_1
xdrive_t1 t1_in     0 0 vpwr vpwr t1 egret__inv_1
xdrive_t2 t2_in     0 0 vpwr vpwr t2 egret__inv_1

* ==============================================================================
* Run
* ==============================================================================

* The run ends 1 ns after the falling edge that closes the last cycle.
.control
set num_threads=1
tran 2p 261n 0 10p
wrdata sweep.txt v(clk) v(q) v(qn) v(vpwr)
.endc

.end
