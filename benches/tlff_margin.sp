* egret__tlff_1 decision margin by trim search
* ------------------------------------------------------------------------------
* tlff_margin.sp        TLFF decision margin by trim search
* ------------------------------------------------------------------------------

* ==============================================================================
* Settings
* ==============================================================================

* weak = 1 drives T0 to T2 from a rail through 50 kohm and searches the locked
* cases only.
*
* span and resolution are in trim fingers, two a unit. span stays under 15
* fingers, so the cycle before the searched edge still decides the other way
* with the whole trim against it (8 units against 0.5).
.param weak        = 0
.param weak_drive  = 50k
.param open_ohms   = 1e12
.param short_ohms  = 1
.param span        = 12
.param resolution  = 0.02

.csparam weak_run     = {weak}
.csparam mismatch_run = {MC_MM_SWITCH}

* ==============================================================================
* Clock and cell
* ==============================================================================

* CLK rises at 0.5 ns and 4.0 ns. The first edge decides the opposite case,
* the inputs change at 2.5 ns while CLK is low, and the second edge is the
* one searched.
vpwr      vpwr      0 {vdd}
vclk_in   clk_in    0 pulse({vdd} 0 0.5n 50p 50p 1.45n 3.5n)
xdrive_clk clk_in   0 0 vpwr vpwr clk egret__inv_1

xdut clk d0 d1 d2 t0 t1 t2 0 vpwr q qn egret__tlff_1
cq        q         0 10f
cqn       qn        0 10f

* ==============================================================================
* Inputs
* ==============================================================================

* Each input source steps at 2.5 ns from the level of the prior cycle to that
* of the searched edge. The control section sets both levels.
vd0_in    d0_in     0 pulse(0 0 2.5n 50p 50p 10n 20n)
vd1_in    d1_in     0 pulse(0 0 2.5n 50p 50p 10n 20n)
vd2_in    d2_in     0 pulse(0 0 2.5n 50p 50p 10n 20n)
vt0_in    t0_in     0 pulse(0 0 2.5n 50p 50p 10n 20n)
vt1_in    t1_in     0 pulse(0 0 2.5n 50p 50p 10n 20n)
vt2_in    t2_in     0 pulse(0 0 2.5n 50p 50p 10n 20n)
vt0_rail  t0_rail   0 pulse(0 0 2.5n 50p 50p 10n 20n)
vt1_rail  t1_rail   0 pulse(0 0 2.5n 50p 50p 10n 20n)
vt2_rail  t2_rail   0 pulse(0 0 2.5n 50p 50p 10n 20n)

xdrive_d0 d0_in     0 0 vpwr vpwr d0     egret__inv_1
xdrive_d1 d1_in     0 0 vpwr vpwr d1     egret__inv_1
xdrive_d2 d2_in     0 0 vpwr vpwr d2     egret__inv_1
xdrive_t0 t0_in     0 0 vpwr vpwr t0_inv egret__inv_1
xdrive_t1 t1_in     0 0 vpwr vpwr t1_inv egret__inv_1
xdrive_t2 t2_in     0 0 vpwr vpwr t2_inv egret__inv_1

* threshold pins from an inv_1, or from a rail through weak_drive
*
* short_ohms is kept at 1 ohm because 1 mohm stopped the transient at its
* first time point (timestep too small on the input source).
rt0_inv   t0_inv    t0 {short_ohms * (1 - weak) + open_ohms * weak}
rt1_inv   t1_inv    t1 {short_ohms * (1 - weak) + open_ohms * weak}
rt2_inv   t2_inv    t2 {short_ohms * (1 - weak) + open_ohms * weak}
rt0_weak  t0_rail   t0 {open_ohms * (1 - weak) + weak_drive * weak}
rt1_weak  t1_rail   t1 {open_ohms * (1 - weak) + weak_drive * weak}
rt2_weak  t2_rail   t2 {open_ohms * (1 - weak) + weak_drive * weak}

.csparam supply = {vdd}

* ==============================================================================
* Trim
* ==============================================================================

* Each bank drain carries span trim fingers of the bank finger's size, split
* by m into an on part and an always-off part, so a step changes the drain's
* conductance and not its capacitance. The on part has a copy of the bank
* driver of one unit (two fingers), scaled with it. mult=1e6 divides the
* kit's mismatch, so the trim has none of its own. The searched m is altered
* on the model devices, so nothing is parsed again and the sample stays.
xtrim_data       xdut.data_drain      trim_gate_data      xdut.foot 0 sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=1e-6   mult=1e6
xtrim_data_off   xdut.data_drain      0                   xdut.foot 0 sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m={span} mult=1e6
xtrim_data_p     trim_gate_data       0                   vpwr vpwr   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=1e-6   mult=1e6
xtrim_data_n     trim_gate_data       0                   0    0      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1e-6   mult=1e6
xtrim_threshold     xdut.threshold_drain trim_gate_threshold xdut.foot 0 sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m=1e-6   mult=1e6
xtrim_threshold_off xdut.threshold_drain 0                   xdut.foot 0 sky130_fd_pr__nfet_01v8     w=1.10 l=0.35 m={span} mult=1e6
xtrim_threshold_p   trim_gate_threshold  0                   vpwr vpwr   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=1e-6   mult=1e6
xtrim_threshold_n   trim_gate_threshold  0                   0    0      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1e-6   mult=1e6

.csparam span_fingers = {span}
.csparam resolution_fingers = {resolution}

* ==============================================================================
* Search
* ==============================================================================

.control
set num_threads=1
set result = margins.txt
let fingers = span_fingers
let level = supply
let steps = ceil(log10(span_fingers / resolution_fingers) / log10(2))
set fingers = "$&fingers"
set level = "$&level"
set steps = "$&steps"

* Cases as data code * 8 + threshold code. The locked cases (T = 8 tie,
* T = 8 with D = 7, T = 7 tie, T = 7 with D = 8) come first. A nominal run
* adds the tie of every code and the largest data sum below each T. A
* mismatch sample adds the T = 0 tie and the T = 1 below case.
if weak_run > 0
  set kind = weak
  set codes = ( 63 55 54 62 )
else
  if mismatch_run > 0
    set kind = mismatch
    set codes = ( 63 55 54 62 0 1 )
  else
    set kind = nominal
    set codes = ( 63 55 54 62 0 9 18 27 36 45 1 10 19 20 37 46 )
  end
end
echo "run $kind $fingers $level" > $result

foreach code $codes
  let data = floor($code / 8)
  let threshold = $code - 8 * data
  let d0 = data - 2 * floor(data / 2)
  let d1 = floor(data / 2) - 2 * floor(data / 4)
  let d2 = floor(data / 4)
  let t0 = threshold - 2 * floor(threshold / 2)
  let t1 = floor(threshold / 2) - 2 * floor(threshold / 4)
  let t2 = floor(threshold / 4)
  let expected = (d0 + 3 * d1 + 4 * d2) ge (t0 + 3 * t1 + 4 * t2)
  set expected = "$&expected"

  * prior cycle decides the other way: D = 0 against T = 8, or D = 8 against T = 0
  let prior_data = 1 - expected
  let prior_level = supply * (1 - prior_data)
  let case_level = supply * (1 - d0)
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vd0_in[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply * (1 - prior_data)
  let case_level = supply * (1 - d1)
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vd1_in[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply * (1 - prior_data)
  let case_level = supply * (1 - d2)
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vd2_in[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply * (1 - expected)
  let case_level = supply * (1 - t0)
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vt0_in[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply - prior_level
  let case_level = supply - case_level
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vt0_rail[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply * (1 - expected)
  let case_level = supply * (1 - t1)
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vt1_in[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply - prior_level
  let case_level = supply - case_level
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vt1_rail[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply * (1 - expected)
  let case_level = supply * (1 - t2)
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vt2_in[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]
  let prior_level = supply - prior_level
  let case_level = supply - case_level
  set prior_level = "$&prior_level"
  set case_level = "$&case_level"
  alter @vt2_rail[pulse] = [ $prior_level $case_level 2.5n 50p 50p 10n 20n ]

  * zero trim
  alter @m.xtrim_data.msky130_fd_pr__nfet_01v8[m]            = 1e-6
  alter @m.xtrim_data_off.msky130_fd_pr__nfet_01v8[m]        = $fingers
  alter @m.xtrim_data_p.msky130_fd_pr__pfet_01v8_hvt[m]      = 1e-6
  alter @m.xtrim_data_n.msky130_fd_pr__nfet_01v8[m]          = 1e-6
  alter @m.xtrim_threshold.msky130_fd_pr__nfet_01v8[m]       = 1e-6
  alter @m.xtrim_threshold_off.msky130_fd_pr__nfet_01v8[m]   = $fingers
  alter @m.xtrim_threshold_p.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
  alter @m.xtrim_threshold_n.msky130_fd_pr__nfet_01v8[m]     = 1e-6
  tran 10p 5n
  meas tran prior_x find v(xdut.x) at=1.9n
  meas tran prior_y find v(xdut.y) at=1.9n
  let last = length(time) - 1
  let prior_difference = prior_x - prior_y
  let zero_difference = v(xdut.x)[last] - v(xdut.y)[last]
  set prior_difference = "$&prior_difference"
  set zero_difference = "$&zero_difference"
  let first_wins_y = zero_difference gt 0
  set first_wins_y = "$&first_wins_y"
  destroy all

  * The trim goes on the side that lost at zero trim: data when y fell.
  set low = 0
  set high = $fingers
  repeat $steps
    let middle = ($low + $high) / 2
    let rest = $fingers - middle
    let drive = middle / 2
    set middle = "$&middle"
    set rest = "$&rest"
    set drive = "$&drive"
    if $first_wins_y
      alter @m.xtrim_data.msky130_fd_pr__nfet_01v8[m]            = $middle
      alter @m.xtrim_data_off.msky130_fd_pr__nfet_01v8[m]        = $rest
      alter @m.xtrim_data_p.msky130_fd_pr__pfet_01v8_hvt[m]      = $drive
      alter @m.xtrim_data_n.msky130_fd_pr__nfet_01v8[m]          = $drive
    else
      alter @m.xtrim_threshold.msky130_fd_pr__nfet_01v8[m]       = $middle
      alter @m.xtrim_threshold_off.msky130_fd_pr__nfet_01v8[m]   = $rest
      alter @m.xtrim_threshold_p.msky130_fd_pr__pfet_01v8_hvt[m] = $drive
      alter @m.xtrim_threshold_n.msky130_fd_pr__nfet_01v8[m]     = $drive
    end
    tran 10p 5n
    let last = length(time) - 1
    let same = (v(xdut.x)[last] gt v(xdut.y)[last]) eq $first_wins_y
    set same = "$&same"
    destroy all
    if $same
      set low = $middle
    else
      set high = $middle
    end
  end
  echo "case $code $low $high $prior_difference $zero_difference" >> $result
end
.endc

.end
