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

The always-on half-weight device sits in the data bank. Equation (1) of the
paper outputs 1 when the weighted sum reaches T, and its 8-input AND sets every
threshold bit (T = 8), so a tie between the banks must go to the data side. The
half-weight device breaks every tie that way, and every decision has a nominal
margin of half a unit.

The cell samples on the rising edge of CLK. D0 to D2 and T0 to T2 are
unbuffered gate inputs of the two banks, so their drivers must hold them
through the rising edge of CLK. A weak driver on T0 to T2 costs margin (see
section 7.3). The clock must be stopped low. With CLK held high the low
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
     - data bits of weight 1, 3 and 4, gates of the data bank
   * - T0, T1, T2
     - input
     - threshold bits of weight 1, 3 and 4, gates of the threshold bank
   * - CLK
     - input
     - clock, sampled on the rising edge
   * - Q, QN
     - output
     - state and its complement, both buffered
   * - VPWR, VGND
     - supply
     - power and ground
   * - VPB, VNB
     - supply
     - n-well and substrate bias

3. Circuit
----------

While CLK is low, pMOS devices precharge the comparator nodes X and Y and the
shut-off sources A and B to VPWR, and the latch holds. Two isolation devices
gated by CLK separate A from the data bank drain and B from the threshold bank
drain. On the rising edge the foot device connects the common source of both
banks to VGND and the isolation devices connect each bank to its side. The
shut-off pair (drain X, gate Y, source A, and drain Y, gate X, source B) passes
the bank currents to X and Y, and the cross-coupled pMOS and nMOS pairs
regenerate. When the data bank wins, X falls, Y is restored and Q goes to 1.
The shut-off device of the losing side turns off, so no current flows once
the decision is made and later input changes do not reach X and Y.

The data bank holds 2, 6 and 8 fingers gated by D0, D1 and D2 and one
half-weight finger. The threshold bank holds 2, 6 and 8 fingers gated by T0,
T1 and T2 and one balance finger that is held off. Every bank finger has the
same width and length, so the weights hold at every corner and bias. The
balance finger gives the threshold drain the same loading as the data drain.

The half-weight finger is held on by a tie inside the cell. A diode-connected
nMOS holds a node low, and a pMOS gated by that node drives the finger's gate.

The bank gates are the input pins. Without the isolation devices, the common
source charges towards VPWR through the bank while CLK is low and falls at
every rising edge, which pulls each bank gate down by an amount set by its
outside driver, and the weights stop holding. In runs of
``benches/dev/tlff_sweep.py`` on this netlist without the isolation devices,
five decisions one unit apart failed at every corner. With them, the bank
drains and the common source stay low while CLK is low, and every decision is
right at every corner with ``egret__inv_1`` drivers (section 7.1).

The latch is driven by a set stage and a reset stage. The set stage is pulled
down by an nMOS gated by X and pulled up by a pMOS gated by X whose source is
Y, so set rises only when X has fallen a threshold below Y. A slow decision
that pulls X and Y down together cannot raise set and reset at once. Two NOR
gates form the latch, and two inverters drive Q and QN.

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
   * - tie_low
     - nMOS
     - 0.42
     - 0.15
     - 1
   * - tie_high
     - pMOS
     - 1.00
     - 0.15
     - 1
   * - precharge_x, precharge_y
     - pMOS
     - 1.40
     - 0.15
     - 1 each
   * - precharge_a, precharge_b
     - pMOS
     - 1.00
     - 0.15
     - 1 each
   * - latch_x, latch_y
     - pMOS
     - 1.40
     - 0.15
     - 1 each
   * - shutoff_x, shutoff_y
     - nMOS
     - 1.20
     - 0.20
     - 2 each
   * - isolate_data, isolate_threshold
     - nMOS
     - 1.00
     - 0.15
     - 2 each
   * - data0, data1, data2, half
     - nMOS
     - 0.42
     - 0.25
     - 2, 6, 8, 1
   * - threshold0, threshold1, threshold2, balance
     - nMOS
     - 0.42
     - 0.25
     - 2, 6, 8, 1
   * - foot
     - nMOS
     - 1.00
     - 0.15
     - 4
   * - set_n, reset_n
     - nMOS
     - 0.64
     - 0.15
     - 1 each
   * - set_p, reset_p
     - pMOS
     - 1.00
     - 0.15
     - 1 each
   * - q_reset_n, q_hold_n, qn_set_n, qn_hold_n
     - nMOS
     - 0.64
     - 0.15
     - 1 each
   * - q_hold_p, q_reset_p, qn_hold_p, qn_set_p
     - pMOS
     - 1.00
     - 0.15
     - 1 each
   * - q_n, qn_n
     - nMOS
     - 0.64
     - 0.15
     - 1 each
   * - q_p, qn_p
     - pMOS
     - 1.00
     - 0.15
     - 1 each

The bank fingers are the narrowest that the layout allows. The decision
offset is set by the shut-off and isolation devices (section 6.2), and a
narrower finger makes one unit a larger share of the current that those
devices carry. The shut-off, isolation, foot, latch and precharge devices are
at the largest sizes that fit. The shut-off pair is drawn at L = 0.20 um,
which gave a smaller estimated offset than 1.20 by 0.15 um.

5. Layout
---------

The comparator is drawn mirror-symmetric about a vertical axis at the centre
of the cell, with the data half on the left and the threshold half on the
right. ``egret/cells/tlff.py`` draws the threshold half once, outward from the
axis, and places it a second time mirrored, so the banks and their drivers,
both integration nodes, both cross-coupled pairs, the precharge devices, set,
reset and the neighbours of their wires are drawn alike. From the axis
outward each half holds the cross-coupled pair, the foot half with both
precharge devices above it, the set or reset stage, one NOR of the latch, one
output inverter, a column of substrate and well taps, the bank with the gate
drivers' pMOS above it, and the drivers' nMOS. The tie pair sits on the axis.
The generator reads every size from the schematic and accepts only the device
list of section 4.

Two pairs of wires change sides at the axis and are not mirror images. x and
y cross with one net on met2 and the other on met1, and q_latch and qn_latch
cross on met2 at two heights. The cell is wider than a tapless cell may be, so
it carries its own taps, tied to VPWR and VGND, and has no VPB or VNB pin.

The layout figures are given in the table below. Capacitances are the wiring
that ``signoff extract`` finds on each net.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - size
     - 45.54 by 4.08 um (99 sites)
   * - area
     - 185.8 um2
   * - bank finger pitch
     - 0.53 um (l = 0.25 um)
   * - taps
     - one column a side, 8.47 um from the axis; every diffusion within 15 um of a tap of its kind
   * - data_drain, threshold_drain
     - 5.28 fF, 5.30 fF
   * - x, y
     - 4.06 fF, 3.99 fF
   * - reset, set
     - 0.75 fF, 0.76 fF

The area compares with 28.78 um2 for ``sky130_fd_sc_hd__and4_1`` and
``sky130_fd_sc_hd__dfxtp_1`` together, the specification's stretch goal. The
labels data_drain, threshold_drain, foot, x, y, set and reset name the inner
nets of the comparator for the benches.

6. Decision offset
------------------

6.1 Mismatch model
~~~~~~~~~~~~~~~~~~

The kit's ``_mm`` corners set ``MC_MM_SWITCH`` to 1, which adds a Gaussian
threshold shift to every instance, divided by the square root of its gate area
(``l*w*mult``). The matching constants in
``libs.tech/combined/continuous/models_global.spice`` are 3.356 mV um for
nfet_01v8 and 5.500 mV um for pfet_01v8_hvt. The nfet_01v8 model multiplies its
whole threshold shift, mismatch included, by a geometry factor

.. code-block:: text

   (0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999)

and the pfet_01v8_hvt shift is not scaled. The sigma of one finger of each size
that matters to the decision is given in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - W x L (um)
     - Geometry factor
     - Sigma of Vt (mV)
   * - nfet_01v8, bank finger
     - 0.42 x 0.25
     - 2.96
     - 30.7
   * - nfet_01v8, shut-off
     - 1.20 x 0.20
     - 1.89
     - 12.9
   * - nfet_01v8, isolation
     - 1.00 x 0.15
     - 2.36
     - 20.4
   * - pfet_01v8_hvt, latch and X, Y precharge
     - 1.40 x 0.15
     - 1
     - 12.0

A line written with ``m=N`` is one subcircuit instance in ngspice, so its N
fingers share one mismatch sample. The Monte Carlo run below writes every
finger as its own line, as the layout draws it.

6.2 Estimate
~~~~~~~~~~~~

The sigma of the decision is found from the sensitivity of the margin to a gate
offset on each group of devices, times the sigma of that group's threshold. The
sensitivity comes from the trim search of section 7.2, with a 5 mV offset
source in series with the gates of a group, applied in both directions, at the
T = 8 tie. A group of n independent fingers contributes its sensitivity times
the finger sigma over the square root of n. The circuit is symmetric outside
the banks, so one device of each pair is measured and its variance is doubled.

The table below gives the contributions for the drawn cell, in units, from
``benches/dev/tlff_estimate.py`` at tt and ss.

.. list-table::
   :header-rows: 1

   * - Group
     - Sensitivity at tt (unit/V)
     - Sigma at tt (unit)
     - Sensitivity at ss (unit/V)
     - Sigma at ss (unit)
   * - data bank, 17 fingers
     - 4.10
     - 0.031
     - 5.63
     - 0.042
   * - threshold bank, 16 fingers
     - 3.81
     - 0.029
     - 5.27
     - 0.040
   * - shut-off pair, 2 fingers a side
     - 99.3
     - 1.286
     - 99.8
     - 1.293
   * - isolation pair, 2 fingers a side
     - 96.5
     - 1.970
     - 81.1
     - 1.655
   * - latch pMOS pair
     - 3.05
     - 0.052
     - 2.17
     - 0.037
   * - X and Y precharge
     - 2.75
     - 0.047
     - 3.81
     - 0.065
   * - A and B precharge
     - 0.35
     - 0.007
     - 0.29
     - 0.006
   * - set and reset nMOS
     - 0.41
     - 0.019
     - 0.53
     - 0.025
   * - set and reset pMOS
     - 0.94
     - 0.019
     - 0.76
     - 0.015
   * - whole decision
     -
     - 2.354
     -
     - 2.103

Half a unit is 0.21 sigma at tt and 0.24 sigma at ss, so the cell does not
meet the specification's bound of 0.25 unit at 3 sigma over mismatch. The
nominal margin less 3 sigma is 0.5 - 3 x 2.35 = -6.56 unit at tt. The bound
needs a decision sigma of 0.083 unit or less, 28 times smaller than the
estimate. The estimate at ss is 0.89 times that at tt, because the isolation
pair weighs less there.

The isolation and shut-off pairs set the offset. A and B start each edge at
VPWR. As CLK rises, the isolation devices turn on and A and B fall within
about 50 ps to a few hundred millivolts by charge sharing with the bank
drains, which turns the shut-off pair on hard. X and Y then discharge while
A and B sit within tens of millivolts of the common source, and the banks,
deep in triode, shift A against B by only a few millivolts for each unit. A
threshold offset in an isolation device moves its turn-on during the clock
ramp, and one in a shut-off device moves its current directly, so each is
worth about 100 units per volt. Five sets of sizes within the layout limits
were tried in this estimate at tt, and the table below gives the
whole-decision sigma of each.

.. list-table::
   :header-rows: 1

   * - Bank finger
     - Shut-off
     - Latch, X and Y precharge
     - A and B precharge
     - Decision sigma at tt (unit)
   * - 0.42 x 0.25
     - 1.00 x 0.15
     - 1.00
     - 0.42
     - above 1.73 (search span reached)
   * - 0.42 x 0.25
     - 1.20 x 0.15
     - 1.40
     - 0.42
     - 2.77
   * - 0.42 x 0.25
     - 1.20 x 0.20
     - 1.40
     - 0.42
     - 2.46
   * - 0.62 x 0.25
     - 1.20 x 0.20
     - 1.40
     - 0.42
     - 3.69
   * - 0.42 x 0.25 (drawn)
     - 1.20 x 0.20
     - 1.40
     - 1.00
     - 2.35

The first row was run with a 20 mV offset step and a 1.2-unit search, which
the shut-off and isolation offsets overran, so it is a lower bound. The wider
bank finger is worse in units because a unit is then a smaller share of the
current that the shut-off and isolation devices carry.

6.3 Monte Carlo check
~~~~~~~~~~~~~~~~~~~~~

``benches/dev/tlff_mismatch.py --span 16`` runs the margin search of section
7.2 on 30 mismatch samples at tt (tt_mm, seeds 1 to 30), with every finger on
its own line and 16 trim fingers on each bank drain, so the search reaches
8 units either way. The table below summarises it. "Least" is the smallest of
the four margins of a sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - T = 8 tie
     - T = 8, sum 7
     - T = 7 tie
     - T = 7, sum 8
     - Least
   * - samples inside the search
     - 28
     - 27
     - 29
     - 29
     - 28
   * - mean (unit)
     - -0.306
     - 1.173
     - -0.338
     - 0.767
     - -1.429
   * - sigma (unit)
     - 2.531
     - 1.930
     - 2.253
     - 2.422
     - 1.617
   * - mean less 3 sigma (unit)
     - -7.900
     - -4.616
     - -7.096
     - -6.500
     - -6.281
   * - samples decided wrong
     - 18
     - 8
     - 16
     - 10
     - 26

The statistics are over the samples whose search ended inside 8 units. Seeds
10 and 12 could not be flipped by 8 units of trim in the T = 8 cases, seed 10
also in the T = 7 cases, and seed 16 in the T = 8, sum 7 case. These samples
are left out, so the spread above is an underestimate.

The spread of a single decision, 1.9 to 2.5 units, agrees with the estimate of
2.35 units at tt. 26 of the 30 samples decide at least one of the four cases
wrong. The least margin reads -6.28 unit at 3 sigma against the bound of 0.25
unit, so the cell fails the mismatch row by 6.5 units, and the row stays
pending.

7. Schematic simulation
-----------------------

7.1 Function
~~~~~~~~~~~~

``benches/dev/tlff_sweep.py`` applies all 8 threshold codes by all 8 data
vectors, one a clock cycle, at a clock period of 4 ns. Every input, the clock
included, is driven through an ``egret__inv_1``, and Q and QN are loaded with
10 fF. A cycle counts as an error when Q or QN is wrong or not within 10 % of
its rail at the next falling clock edge, or crosses half the supply and
returns. The 10 cycles in which the data sum equals T are the tie cases, and
are also counted on their own. Clock-to-Q is the largest delay from CLK at half
the supply to Q at half the supply over the cycles in which Q changes. The
table below gives the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Tie errors
     - Clock-to-Q, Q rising (ps)
     - Clock-to-Q, Q falling (ps)
     - Lowest level of the losing node
   * - tt_025C_1v80
     - 0
     - 0 of 10
     - 553
     - 541
     - 0.46 VDD
   * - ss_100C_1v60
     - 0
     - 0 of 10
     - 905
     - 875
     - 0.48 VDD
   * - ff_n40C_1v95
     - 0
     - 0 of 10
     - 395
     - 380
     - 0.45 VDD

In no cycle were set and reset both above half the supply.

7.2 Margin
~~~~~~~~~~

``benches/dev/tlff_margin.py`` adds trim fingers of the bank size to the bank
drain of the losing side of a decision and bisects their number until the
decision flips. The on part of the trim has its own inverter, one
``egret__inv_1`` a unit, and an off part keeps the node loading constant, so
one trim unit is worth one bank unit. The evaluated edge follows a cycle that
decided the other way, and a second run evaluates the first edge after a stop
with CLK low. The table below gives the margin in units. The search stops at
1.2 units.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - T = 8 tie
     - T = 8, sum 7
     - T = 7 tie
     - T = 7, sum 8
   * - tt_025C_1v80
     - after a decision
     - 0.497
     - 0.499
     - 0.497
     - above 1.2
   * - tt_025C_1v80
     - first after a stop
     - 0.495
     - 0.505
     - 0.495
     - above 1.2
   * - ss_100C_1v60
     - after a decision
     - 0.497
     - 0.499
     - 0.496
     - above 1.2
   * - ss_100C_1v60
     - first after a stop
     - 0.499
     - 0.505
     - 0.498
     - above 1.2
   * - ff_n40C_1v95
     - after a decision
     - 0.499
     - 0.498
     - 0.499
     - above 1.2
   * - ff_n40C_1v95
     - first after a stop
     - 0.499
     - 0.501
     - 0.497
     - above 1.2

With 16 trim fingers on each drain (``tlff_margin.py tt --span 16``) the
least margin at tt read 0.497 unit after a decision and 0.497 unit after a
stop, so the larger trim of the Monte Carlo run does not shift the nominal
decision.

7.3 Weak threshold driver
~~~~~~~~~~~~~~~~~~~~~~~~~

In the fabric, T0 to T2 come from configuration latches, whose outputs can be
weak. ``tlff_margin.py tt --weak-threshold`` and ``tlff_sweep.py tt
--weak-threshold`` drive each of T0 to T2 from a rail through 50 kohm instead
of an ``egret__inv_1``, with the data inputs driven as before. The table below
gives the margin at tt.

.. list-table::
   :header-rows: 1

   * - Edge
     - T = 8 tie
     - T = 8, sum 7
     - T = 7 tie
     - T = 7, sum 8
   * - after a decision
     - 0.795
     - 0.259
     - 0.722
     - above 1.2
   * - first after a stop
     - 0.430
     - 0.586
     - 0.428
     - above 1.2

After an opposite decision the threshold bank loses about 0.25 unit, and the
least margin falls from 0.497 to 0.259 unit, below the 0.4 unit that the
specification asks of the margin row. After a stop it gains about 0.07 unit.
The sweep at tt with the same drivers had no errors (0 of 64, ties 0 of 10,
clock-to-Q 552 and 537 ps). A driver of 50 kohm is not enough for this cell,
and the strength that T0 to T2 need from their drivers is not yet set.

7.4 Limits of these runs
~~~~~~~~~~~~~~~~~~~~~~~~

These runs use the schematic with an estimate of the junction capacitance of
every device (an unshared contacted end of 0.26 um), not the extracted layout.
The clock of the margin and Monte Carlo runs is an ideal source with 50 ps
edges, and the offset of the isolation pair depends on that edge. The
specification's benches will run on the netlist that ``signoff extract``
writes, and their figures replace the ones above.
