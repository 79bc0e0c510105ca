.. -----------------------------------------------------------------------------
.. tlff.rst   datasheet of the threshold-logic flip-flop
.. -----------------------------------------------------------------------------

=======================================
egret__tlff_1 threshold-logic flip-flop
=======================================

1. Function
-----------

``egret__tlff_1`` is the flip-flop of "A CMOS flip-flop featuring embedded
Threshold logic functions" (Section II). A latched comparator weighs a data
bank against a threshold bank on the rising edge of CLK, and an RS latch holds
the result until the next rising edge. The stored function is

.. code-block:: text

   Q+ = (D0 + 3 D1 + 4 D2) >= (T0 + 3 T1 + 4 T2)

and QN is its complement. The threshold codes give T in {0, 1, 3, 4, 5, 7, 8},
with T = 4 reached by T2 alone or by T0 with T1. T = 8 gives the AND of the
three data bits, T = 1 their OR and T = 0 a constant 1.

Equation (1) of the paper outputs 1 when the weighted sum reaches T, and its
8-input AND sets every threshold bit (T = 8), so a tie between the banks must
go to Q = 1. The banks see the complements of their inputs, so the data bank
conducts 8 - D units and the threshold bank 8 - T units, and the always-on
half-weight finger sits on the threshold side. The comparison of 8 - D with
8.5 - T gives exactly the function above, and every decision has a nominal
margin of half a unit.

The cell samples on the rising edge of CLK. D0 to D2 and T0 to T2 drive
inverters inside the cell, so their drivers see a small gate load and never
set a weight. The clock must be stopped low. With CLK held high the low
comparator node is held only while its bank conducts, so CLK held high is not
a sleep state.

2. Ports
--------

The table below lists the ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D0, D1, D2
     - input
     - data bits of weight 1, 3 and 4
   * - T0, T1, T2
     - input
     - threshold bits of weight 1, 3 and 4
   * - CLK
     - input
     - clock, sampled on the rising edge
   * - Q, QN
     - output
     - state and its complement, both buffered
   * - VPWR, VGND
     - supply
     - power and ground, also the well and substrate ties

The cell carries its own taps, so it has no VPB or VNB pin.

3. Circuit
----------

3.1 Comparator
~~~~~~~~~~~~~~

The front end is a single-stage StrongARM comparator. While CLK is low, pMOS
devices precharge the bank drains (data_drain, threshold_drain) and the
comparator nodes x and y to VPWR, and the foot device is off. The bank drains
are the integration nodes, with no device in series between a bank and its
node. On the rising edge the foot device pulls the common bank source to
VGND, and each bank discharges its drain at a rate set by its conductance.
The cross-coupled nMOS pair has its sources on the two drains and its drains
on x and y, and the cross-coupled pMOS pair sits above it. Once the drains
fall by a threshold the pairs regenerate, and the side with the larger bank
current pulls its comparator node low. When the threshold bank wins, y falls
and Q goes to 1. The offsets of the pairs are divided by the gain of the
integration on the drains, which is what keeps the banks, and not the pairs,
in charge of the decision at the high thresholds.

3.2 Bank gate drivers
~~~~~~~~~~~~~~~~~~~~~

Every bank gate is driven by an inverter inside the cell. The common bank
source charges toward VPWR while CLK is low and falls at each rising edge,
which pulls every conducting gate down through its gate capacitance. Each
driver's pull-up is sized in proportion to the fingers that it drives, so
every conducting gate droops alike and the weights hold at the edge. The
half-weight finger is held on by a tie: a diode-connected nMOS holds tie_low,
which gates a pMOS that holds tie_high, half the size of a unit's pull-up.
tie_low also holds off the balance finger, the mirror image of the
half-weight finger on the data side.

3.3 Latch and outputs
~~~~~~~~~~~~~~~~~~~~~

The set stage is pulled down by an nMOS gated by y and pulled up by a pMOS
gated by y whose source is x, so set rises only when y has fallen a threshold
below x. The reset stage is its mirror image. A slow decision that pulls x
and y down together cannot raise set and reset at once. Two NOR gates form
the latch, and two inverters drive Q and QN.

3.4 Polarity
~~~~~~~~~~~~

With inverted bank gates, the current that a decision carries is small at the
high thresholds and large at the low ones. The T = 8 tie compares the
half-weight finger with an empty data bank (0.5 unit in all), while the T = 0
tie compares 8 units with 8.5 (16.5 units in all). The decision sigma grows
with that current, because the offsets of the cross-coupled pair are divided
by the integration gain, which falls as the common-mode current rises.
Section 6.4 gives the budget behind the choice of a fixed polarity.

4. Devices
----------

The table below lists the devices of the schematic ``cells/egret__tlff_1.spice``.
Widths and lengths are those of one finger, in micrometres. Every nMOS is
``sky130_fd_pr__nfet_01v8`` and every pMOS is ``sky130_fd_pr__pfet_01v8_hvt``.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W
     - L
     - Fingers
   * - data0, data1, data2, balance
     - nMOS
     - 1.10
     - 0.35
     - 2, 6, 8, 1
   * - threshold0, threshold1, threshold2, half
     - nMOS
     - 1.10
     - 0.35
     - 2, 6, 8, 1
   * - foot
     - nMOS
     - 1.00
     - 0.15
     - 6
   * - cross_nx, cross_ny
     - nMOS
     - 1.10
     - 0.20
     - 2 each
   * - cross_px, cross_py
     - pMOS
     - 1.35
     - 0.20
     - 1 each
   * - precharge_data, precharge_threshold, precharge_x, precharge_y
     - pMOS
     - 0.84
     - 0.15
     - 1 each
   * - drive_d0_n to drive_t2_n
     - nMOS
     - 0.42
     - 0.15
     - 1 each
   * - drive_d0_p, drive_d1_p, drive_d2_p (and the T drivers alike)
     - pMOS
     - 0.84
     - 0.15
     - 1, 3, 4
   * - tie_low
     - nMOS
     - 0.42
     - 0.15
     - 1
   * - tie_high
     - pMOS
     - 0.42
     - 0.15
     - 1
   * - set_n, reset_n
     - nMOS
     - 0.42
     - 0.15
     - 1 each
   * - set_p, reset_p
     - pMOS
     - 1.35
     - 0.15
     - 1 each
   * - q_reset_n, q_hold_n, qn_set_n, qn_hold_n
     - nMOS
     - 0.64
     - 0.15
     - 1 each
   * - q_hold_p, q_reset_p, qn_hold_p, qn_set_p
     - pMOS
     - 1.19
     - 0.15
     - 1 each
   * - q_n, qn_n
     - nMOS
     - 0.84
     - 0.15
     - 1 each
   * - q_p, qn_p
     - pMOS
     - 0.84
     - 0.15
     - 1 each

The bank fingers set the weights, and their size follows from mismatch. At
1.10 by 0.35 um a finger's threshold sigma is 8.6 mV, and the
cross-coupled nMOS, which the decision budget of section 6.4 finds to
dominate, are drawn at 1.10 by 0.20 um. The cross-coupled pMOS share that
length, because the layout draws each pair as one column. The pMOS row holds
a finger of at most 1.35 um, and the NOR pMOS at most 1.19 um.

5. Layout
---------

The comparator is drawn mirror-symmetric about a vertical axis at the centre
of the cell, with the data half on the left and the threshold half on the
right. ``egret/cells/tlff.py`` draws the threshold half once, outward from the
axis, and places it a second time mirrored, so the banks and their drivers,
both integration nodes, both cross-coupled pairs, the precharge devices, set,
reset and the neighbours of their wires are drawn alike. From the axis
outward each half holds the cross-coupled pair, the foot half with two
precharge devices above it, the set or reset stage, one NOR of the latch, one
output inverter, a column of substrate and well taps, the bank with the gate
drivers' pMOS above it, a second tap column and the drivers' nMOS. The tie
pair sits on the axis. The generator reads every size from the schematic and
accepts only the device list of section 4.

Three places are not mirror images. The tie pair is a single pair on the
axis, with tie_low leaving to the left and tie_high to the right at the same
height. x and y change sides at the axis, x on met2 and y on met1, within
1.3 um of the axis. q_latch and qn_latch cross on met2 at two heights.

The cell is wider than the 64 sites that a tapless cell may take, so it
carries four tap columns, each a ptap and an ntap, tied to VGND and VPWR, and
has no VPB or VNB pin. A unit test holds every diffusion within 15 um of a tap
of its own kind in the cell. The labels data_drain, threshold_drain, foot, x,
y, set and reset name the inner nets of the comparator for the benches.

The layout figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 51.06 by 4.08 um (111 sites)
   * - area
     - 208.3 um2
   * - bank finger pitch
     - 0.63 um (l = 0.35 um)
   * - tap columns
     - 4.87, 16.59, 34.48 and 46.20 um from the left edge
   * - transistors
     - 90 fingers

The area compares with 28.78 um2 for ``sky130_fd_sc_hd__and4_1`` and
``sky130_fd_sc_hd__dfxtp_1`` together, the specification's stretch goal,
which signoff measures on the layout's bounding box (rails and well
included).

6. Extracted node capacitance
-----------------------------

The table below gives the wiring capacitance of each node pair of the
comparator on the netlist that ``signoff extract`` writes, from
``python -m egret.nodecap build/extracted/egret__tlff_1.spice`` after
``make extract``. Each figure is the sum of every extracted capacitor with one
end on the net. Device capacitance is left to the models, and the devices on
the two nets of each pair are equal (the script lists them too). "Between" is
the capacitance that joins the two nets.

.. list-table::
   :header-rows: 1

   * - Pair
     - First (fF)
     - Second (fF)
     - Difference (fF)
     - Between (fF)
   * - data_drain, threshold_drain
     - 6.196
     - 6.225
     - -0.029
     - 0.011
   * - x, y
     - 4.415
     - 4.338
     - +0.077
     - 0.754
   * - set, reset
     - 0.783
     - 0.780
     - +0.003
     - 0.000
   * - gd0, gt0
     - 3.714
     - 3.715
     - -0.001
     - 0.000
   * - gd1, gt1
     - 4.444
     - 4.443
     - +0.000
     - 0.000
   * - gd2, gt2
     - 4.026
     - 4.026
     - +0.000
     - 0.000
   * - tie_low, tie_high
     - 2.642
     - 2.478
     - +0.164
     - 0.087

The first drawn cell differed by 0.74 fF on the integration nodes and by
1.80 fF on set and reset. The remaining difference on x and y comes from the
crossing at the axis. The tie nets differ because the single tie pair drives
different loads on the two sides.

7. Decision
-----------

Every figure of this section comes from the netlist that ``signoff extract``
writes, with every input and CLK driven through an ``egret__inv_1`` and
10 fF on Q and QN, in the run ``signoff run signoff/egret.toml --only
drc,abutment,lvs,pex,lef,original,rebuilt,spec -j 4`` after ``make all`` at
the commit that carries this section. The benches are ``benches/tlff_sweep.sp``
and ``benches/tlff_margin.sp``, and ``benches/tlff_post.py`` turns what they
write into figures.

7.1 Function
~~~~~~~~~~~~

``tlff_sweep`` applies all 8 threshold codes by all 8 data vectors, one a
4 ns cycle, with the inputs changing while CLK is low. A cycle is an error
when Q or QN is wrong, has not settled within 10 % of a rail by the next
falling clock edge, or crosses half the swing and returns. The first edge of
the run only sets the latch, which the operating point leaves balanced between
its states, and is not judged. No cycle was an error at tt_025C_1v80,
ss_100C_1v60 or ff_n40C_1v95.

``tlff_replay`` plays the data vectors of the paper's reprogramming sequence,
[1,1,1], [0,1,1], [1,1,0] and [0,1,0] for D0 to D2, under T = 8, 7, 5 and 3,
first four cycles for each T and then with T written before every cycle, so
that each of the 16 pairs is decided twice, once right after a change of T.
The threshold bits change while CLK is low, as a configuration write would.
``tlff_tie`` applies, for every threshold code, each data vector whose sum
equals T (10 cases, both codes of T = 4 included), each after a cycle that
decides 0, so a Q stuck at either level fails. Both decks are written by
``benches/tlff_schedule.py``, which also holds the expected codes that
``benches/tlff_post.py`` judges them by, with the same error rule as the
sweep. No cycle of either bench was an error at any of the three corners in
``signoff sim signoff/egret.toml tlff_replay`` and ``tlff_tie``, run on the
netlists of ``make extract`` at the commit that added the benches.

7.2 Margin
~~~~~~~~~~

``tlff_margin`` adds trim fingers of the bank size, driven like a bank unit,
to the integration node of the side that must lose, and bisects their
conductance until the decision flips. The edge that is searched follows a
cycle that decided the other way. The margin is in units of the bank (two
fingers), to 0.01 unit, and a decision that is wrong without trim is
searched on the other side and reported negative. The table below gives the
least margin of each group of cases at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - locked cases, T = 7 and T = 8 (``units``)
     - 0.495
     - 0.483
     - 0.501
   * - every tie (``tie_units``)
     - 0.495
     - 0.483
     - 0.501
   * - largest sum below every T (``below_units``)
     - 0.466
     - 0.472
     - 0.460

The least below margin is the sum of 3 against T = 4 from T2 at every corner,
so every decision a unit apart keeps at least 0.46 unit. The half-weight
finger is one finger of the bank's own size, which holds its worth across the
corners.

7.3 Mismatch
~~~~~~~~~~~~

Each of 30 samples at tt (the kit's mismatch models, fixed seeds) searches the
four locked cases, the T = 0 tie and the sum of 0 against T = 1, which carry
the most current. Every finger of the extracted netlist is its own device and
draws its own mismatch. The table below gives each case over the samples.

.. list-table::
   :header-rows: 1

   * - Case
     - Current (units)
     - Mean (unit)
     - Sigma (unit)
     - Mean less 3 sigma (unit)
     - Samples decided wrong
   * - T = 8 tie
     - 0.5
     - 0.491
     - 0.013
     - 0.453
     - 0
   * - T = 8, sum 7
     - 1.5
     - 0.510
     - 0.023
     - 0.442
     - 0
   * - T = 7 tie
     - 2.5
     - 0.521
     - 0.044
     - 0.388
     - 0
   * - T = 7, sum 8
     - 1.5
     - 1.565
     - 0.045
     - 1.430
     - 0
   * - T = 0 tie
     - 16.5
     - 0.791
     - 0.696
     - -1.296
     - 4
   * - T = 1, sum 0
     - 15.5
     - 0.324
     - 0.594
     - -1.457
     - 7

The locked row takes the least of the four locked cases in each sample. Its
mean is 0.483 unit and its sigma 0.016 unit, so the mean less 3 sigma is
0.434 unit against the bound of 0.25. The project's tie and below rows take
the least tie and the least below case of each sample. They read -0.385 and
-1.127 unit against 0.26, and stay open. Note that 4 of the 30 samples decide
the T = 0 tie wrong and 7 decide the sum of 0 against T = 1 wrong, so in this
cell the low thresholds are not dependable over mismatch. Only T = 7 and
T = 8 are (section 7.4).

The spread of the samples can be set beside a hand calculation of the banks'
share. The kit gives nfet_01v8 a matching constant of 3.356 mV um and scales
the shift by a geometry factor of 1.60 at the bank finger (1.10 by 0.35 um),
so one finger has a threshold sigma of 3.356 x 1.60 / (1.10 x 0.35)^0.5 =
8.64 mV. A conducting bank finger has its gate at VDD and carries half a
unit, so its error is 0.5 gm/Id dVt units. With an overdrive of about 1.3 V,
gm/Id lies between 1/Vov (velocity saturation) and 2/Vov (square law), that
is 0.77 to 1.54 per volt, and one finger gives 0.0033 to 0.0066 unit. The N
conducting fingers of a decision add in quadrature. The table below sets this
beside the 30 samples of the run above.

.. list-table::
   :header-rows: 1

   * - Case
     - Conducting fingers
     - Banks by hand (unit)
     - Samples (unit)
   * - T = 8 tie
     - 1
     - 0.0033 to 0.0066
     - 0.013
   * - T = 8, sum 7
     - 3
     - 0.0058 to 0.0115
     - 0.023
   * - T = 7 tie
     - 5
     - 0.0074 to 0.0149
     - 0.044
   * - T = 0 tie
     - 33
     - 0.019 to 0.038
     - 0.696
   * - T = 1, sum 0
     - 31
     - 0.019 to 0.037
     - 0.594

At T = 8 the banks account for a quarter to a half of the sampled sigma, and
at the low thresholds for less than a tenth. The rest comes from the cross-coupled pair,
whose share the hand calculation leaves out because it depends on the
integration gain, and section 7.4 measures it.

7.4 Decision budget and polarity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision sigma is estimated group by group. A gate offset of 5 mV is put
on every finger of one device group in turn, in both directions, and the trim
search gives the margin's sensitivity in unit/V. A group's share is that
sensitivity, split equally over its conducting fingers, times the threshold
sigma of one finger from the kit's matching constants (with the geometry
factor of nfet_01v8), so a group of n fingers gives its sensitivity times the
finger sigma over the square root of n. The shares add in quadrature. The
design aid is ``benches/dev/tlff_budget.py``, and the figures below come from
``benches/dev/tlff_budget.py --netlist build/extracted/egret__tlff_1.spice --corner tt``
on the cell of section 4 (15 cases, 70 minutes on three ngspice processes
beside other runs).

The budget agrees with the 30 samples of section 7.3: it gives 0.012, 0.028,
0.047, 0.698 and 0.615 unit for the T = 8 tie, T = 8 with sum 7, the T = 7
tie, the T = 0 tie and T = 1 with sum 0, where the samples gave 0.013, 0.023,
0.044, 0.696 and 0.594. The cross-coupled nMOS pair dominates every decision
that carries more than about 2.5 units, and its sensitivity grows with the
current of the decision (48 unit/V at the T = 0 tie, 15 at the T = 4 ties and
0.6 at the T = 8 tie), as section 3.4 explains. The banks come second.

The table below gives the sigma of the tie and of the largest sum below T of
every threshold code at tt, in units, with the current of each decision in
units. The area factor is the growth of the dominant groups' gate area
(18.97 um2 of comparator gate in all) that would bring the code's worst
sigma to 0.06 unit, the figure that the project's mismatch rows need. For
T = 3 and T = 7 the worst case is the sum two units below T, whose nominal
margin is 1.5 units. "Steered" is the polarity scheme of the plan, in which
T2 = 0 swaps the banks' inputs to true polarity, estimated from the same
sensitivities at the bank pattern that it gives.

.. list-table::
   :header-rows: 1

   * - T (code T0 T1 T2)
     - Tie sigma (current)
     - Below sigma (sum, current)
     - Fixed, worst sigma
     - Area factor
     - Steered, worst sigma
     - Area factor
   * - 0 (000)
     - 0.698 (16.5)
     - none
     - 0.698
     - 135
     - 0.012
     - 1.0
   * - 1 (100)
     - 0.553 (14.5)
     - 0.615 (0, 15.5)
     - 0.615
     - 105
     - 0.047
     - 1.0
   * - 3 (010)
     - 0.324 (10.5)
     - 0.462 (1, 12.5)
     - 0.462
     - 59
     - 0.153
     - 6.5
   * - 4 (110)
     - 0.231 (8.5)
     - 0.273 (3, 9.5)
     - 0.273
     - 21
     - 0.231
     - 15
   * - 4 (001)
     - 0.227 (8.5)
     - 0.270 (3, 9.5)
     - 0.270
     - 20
     - 0.270
     - 20
   * - 5 (101)
     - 0.153 (6.5)
     - 0.188 (4, 7.5)
     - 0.188
     - 9.8
     - 0.188
     - 9.8
   * - 7 (011)
     - 0.047 (2.5)
     - 0.114 (5, 4.5)
     - 0.114
     - 4.4
     - 0.114
     - 4.4
   * - 8 (111)
     - 0.012 (0.5)
     - 0.028 (7, 1.5)
     - 0.028
     - 1.0
     - 0.028
     - 1.0

The locked rows bind only T = 7 and T = 8, which the fixed complement
polarity serves best, because there the decisions carry 0.5 to 2.5 units.
Both schemes leave T = 4 and T = 5 far from 0.06 unit, because those
decisions carry 7.5 to 9.5 units in either polarity (the plan's bound of
8.5 units holds for the ties only). Steering would help T = 0 and T = 1, but
it needs six inverting 2-to-1 multiplexers in place of the six inverters
(about 21 um2 of driver gate area against 2.5 um2), one more stage in
front of every bank, and it still misses the project's rows at T = 3, 4 and 5.
The cell therefore keeps the fixed complement polarity, the locked rows pass
with room to spare, and the project's tie and below rows stay open with the
measured values of section 7.3. Meeting them at every code would take a
comparator whose decision carries less current at the low thresholds, not a
larger copy of this one.

7.5 Weak threshold driver
~~~~~~~~~~~~~~~~~~~~~~~~~

In the fabric, T0 to T2 come from configuration latches, whose outputs can be
weak. With each of T0 to T2 driven from a rail through 50 kohm instead of an
``egret__inv_1``, the least locked margin at tt is 0.495 unit, the same as
with the inverters (row ``tlff_margin_weak``). The inverters inside the cell
hide the driver from the banks.

8. Timing and energy against the kit path
----------------------------------------

The specification bounds the TLFF's setup plus clock-to-Q at 0.8 times that
of ``sky130_fd_sc_hd__and4_1`` driving ``sky130_fd_sc_hd__dfxtp_1``, and
gives a stretch goal for the energy of the two paths. Both figures come from
the bench ``tlff_kit`` (``benches/tlff_kit.py``), which signoff runs at every
corner on the TLFF netlist that it extracts and on the netlists of
``egret__inv_1`` and the kit cells that ``signoff extract`` writes under
``make extract``. Every input and the clock are driven through an
``egret__inv_1``, and Q carries 10 fF (QN too in the timing runs, none in the
energy runs).

Clock-to-Q is taken at half the swing. Setup is the least data-to-clock
offset at which clock-to-Q rises no more than 10 % above its value with early
data, found by bisection to about 1 ps on both paths. The TLFF is searched on
D2 and D0, rising and falling, at T = 8 and T = 1, and the kit path on the
and4_1 input of the largest delay (D), with the others high. Each path's
figure is the largest setup plus clock-to-Q of one case.

Energy is the charge drawn over 20 cycles of 4 ns, times VDD, per cycle, for
the cells and for their drivers together. Each of three data inputs changes
in 2 of the 20 cycles (10 % activity), with the TLFF at T = 8 and the and4_1's
fourth input high, so both paths compute the AND of the three bits.

The table below gives the figures of the three corners from ``signoff sim
signoff/egret.toml tlff_kit --corner CORNER``, one corner a run, on the
netlists of ``make extract`` at the commit that added the bench's checks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - TLFF setup plus clock-to-Q (ps)
     - 1113.8 (D2 falling, T = 1)
     - 1725.9 (D2 falling, T = 1)
     - 820.9 (D2 falling, T = 1)
   * - kit path setup plus clock-to-Q (ps)
     - 635.6 (D falling)
     - 1081.6 (D falling)
     - 442.1 (D falling)
   * - ``latency_ratio`` (bound 0.8)
     - 1.752
     - 1.596
     - 1.857
   * - TLFF energy per cycle, cells and drivers (fJ)
     - 315.9
     - 256.2
     - 360.0
   * - kit path energy per cycle, cells and drivers (fJ)
     - 76.6
     - 61.1
     - 89.9
   * - ``energy_ratio`` (stretch goal 1.0)
     - 4.13
     - 4.19
     - 4.00

At the typical corner the bench measures every figure a second way. Clock-to-Q
of dfxtp_1 reads 1.05 and 1.09 times the kit's Liberty (Q rising and falling,
at the measured clock slew of 36.1 ps and 10 fF), and that of the TLFF 0.98 and
1.01 times the project's Liberty (at 190.8 ps), each within the bench's 15 %.
The kit path's energy per cycle with the data held (54.5 fJ) reads 1.05 times
an estimate from the kit's Liberty (the clock pin's internal energy and C V^2
and the clock driver's own energy, 51.8 fJ), and the TLFF's own energy with
the data held (189.8 fJ) 1.01 times that of the characteriser's capture of
the same state (187.4 fJ), each within the bench's 20 %. A factor of 2 or an
exchanged edge fails the run. Note that the TLFF's clock pin energy in the
Liberty (0.46 pJ a cycle) is the largest over its candidate states, which at
the low thresholds is about twice that of T = 8.

The TLFF is far from the latency bound. Its slowest decisions are those of
the low thresholds, where 0.5 unit decides between banks that carry 8 units
and 7.5 units. The bank drains fall quickly, but the pairs then regenerate
from a difference of 0.5 unit in 15.5, and the reset stage, both NOR gates
and the output inverter follow in series. At T = 8 the decision carries
0.5 unit in all, and clock-to-Q is 628 to 695 ps at tt. Most of the energy
is the precharge of the comparator and the foot, and the 16.3 fF of the clock
pin, which every cycle pays whatever the data. Cutting the latency needs a
change of circuit rather than of sizes, such as the steered polarity of
section 7.4, which caps the current of a decision, or a faster latch such as
that of "Improved Sense-Amplifier-Based Flip-Flop: Design and Measurements"
(Section II).

9. Timing views
---------------

The Liberty files in ``lib/`` and the timed model in ``verilog/`` are written
by ``python -m egret.char``, ``python -m egret.char.liberty`` and
``python -m egret.verilog`` from the netlist that ``signoff extract`` writes.
The README gives the measurement definitions. The figures below were read
from the results of ``python -m egret.char egret__tlff_1`` on the code of
commit aed0861 at tt and ff, and of commit f65ee16 at ss, which differs only
in how a stalled transient is repeated and needed no repeat
(``build/char/CORNER/egret__tlff_1.json``, committed as the Liberty). They
are taken at a clock slew of 0.2 ns and 12 fF on Q and QN for the delays, at
a clock slew of 0.2 ns for the setup and hold of D0 to D2 and of 0.05 ns for
T0 to T2, each the worse of the rising and falling data edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - clock-to-Q rising, Q / QN (ps)
     - 682.8 / 677.0
     - 1068.3 / 1061.2
     - 477.3 / 473.9
   * - clock-to-Q falling, Q / QN (ps)
     - 816.3 / 806.2
     - 1286.9 / 1270.1
     - 569.7 / 561.4
   * - setup of D0 to D2 (ps)
     - 387.3 (D2)
     - 545.3 (D2)
     - 334.0 (D2)
   * - hold of D0 to D2 (ps)
     - 167.4 (D2)
     - 233.6 (D0)
     - 129.9 (D2)
   * - setup of T0 to T2 (ps)
     - 320.5 (T2)
     - 464.2 (T2)
     - 253.5 (T2)
   * - hold of T0 to T2 (ps)
     - 72.8 (T0)
     - 117.3 (T0)
     - 49.4 (T0)
   * - leakage, mean of 192 held states (pW)
     - 34.9
     - 157.7
     - 108.3
   * - leakage, least and largest state (pW)
     - 10.9, 60.8
     - 70.5, 207.8
     - 26.4, 194.4
   * - CLK energy, rise and fall with no change (fJ)
     - 261.7, 193.5
     - 198.6, 163.0
     - 314.6, 211.2
   * - input capacitance, CLK / D0 and T0 / D1 and T1 / D2 and T2 (fF)
     - 16.3 / 4.5 / 6.9 / 7.4
     - 15.8 / 4.5 / 6.8 / 7.3
     - 16.6 / 4.6 / 6.9 / 7.5

The setup here differs from that of section 8, because the data edge has the
clock's slew and every decisive state is searched at each clock slew. Its
sum with clock-to-Q is not the specification's latency figure, which waits
for the bench ``tlff_kit``.

With a clock slew of 1.5 ns the data and clock edges overlap, and the push-out
need not grow steadily as the data edge moves toward the clock. At ss, D0
rising with T = 1 passes with its data edge from 0.2 ns after to 0.4 ns ahead
of the clock edge and fails again 0.6 and 0.8 ns ahead of it, so the D0 setup
entry there is 811 ps, while every other decisive state needs at most -187 ps.
The search narrows a bracket on its own samples and finds such a failing range
only where one of them lands in it. At tt the same state pushes out 10.5 % at
500 ps, which the search misses, so the tt entry reads -155 ps. The miss
stands in ``signoff/pending``.

``signoff``'s ``arcs`` check simulates these tables again. In the run on the
views of this commit every delay, slew, constraint, capacitance, energy and
leakage item that it drew passed but one: at tt, a clock slew of 600 ps and
12 fF, QN's rising delay is 739.5 ps in the table, for T = 1 with D = 000,
while signoff times D1 with T2 as the slowest state there, at 693 ps. Driven
as signoff drives it (a preset clock edge, then 7.4 ns low), T = 1 with
D = 000 runs 745.7 ps and D1 with T2 687.2 ps, so the table holds the slower
state and signoff's choice of state is the one at fault. The item stands in
``signoff/pending``, and a unit test of ``tests/test_char.py`` repeats that
comparison against the committed table.

10. History of the redesign
---------------------------

The first drawn TLFF put an isolation pair and a shut-off pair between the
banks and the comparator nodes. Its bank gates were the input pins, and it was 64 sites wide so that it could stay
tapless. Its figures are kept in the table below as the record of why the
comparator was replaced. The schematic figures come from the design aids of
that cell, since removed with it, with estimated junction capacitance and no
wiring, and the extracted ones from its netlist written by ``signoff extract``.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cell
     - Netlist
   * - codes decided wrong at tt, ss, ff (of 64)
     - 0, 0, 0
     - schematic
   * - codes decided wrong at tt, ss, ff (of 64)
     - 6, 6, 7
     - extracted
   * - nominal margin at T = 7 and T = 8
     - 0.495 to 0.505 unit
     - schematic
   * - estimated decision sigma at tt
     - 2.35 unit
     - schematic
   * - least margin over 30 mismatch samples, mean less 3 sigma
     - -6.28 unit
     - schematic
   * - least margin with T0 to T2 driven through 50 kohm, tt
     - 0.259 unit
     - schematic
   * - clock-to-Q at tt, Q rising
     - 553 ps
     - schematic
   * - wiring on data_drain and threshold_drain
     - 4.58 and 3.84 fF
     - extracted
   * - wiring on set and reset
     - 0.71 and 2.51 fF
     - extracted

In that cell the banks sat deep in triode below the isolation and shut-off
pairs, so the threshold offsets of those pairs set the decision at about 100
units a volt. Every wrong code after extraction went to the data side, where
the wiring of the two sides differed by fractions of a femtofarad. The
redesign removed every device between a bank and its integration node, drove
the bank gates from inside the cell and drew the comparator as two mirror
images.
