.. -----------------------------------------------------------------------------
.. cfglat.rst   datasheet of the configuration latch
.. -----------------------------------------------------------------------------

====================================
egret__cfglat_1 configuration latch
====================================

1. Function
-----------

``egret__cfglat_1`` is a static D latch that holds one configuration bit of
the fabric. While G is high the latch is transparent and Q follows D. When G
falls the value of D is stored, and Q and QN hold it for as long as G stays
low. QN is the complement of Q, and both outputs are buffered.

The latch is written rarely and is never on a timing path, so every device is
chosen for its leakage while G is low. The specification bounds that leakage
at half that of the kit latch ``sky130_fd_sc_hd__dlxtp_1`` in every held
state and at every corner, with a tenth as a stretch goal (rows
``cfglat_leakage`` and ``cfglat_leakage_goal``).

2. Ports
--------

The table below lists the ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data
   * - G
     - input
     - enable, transparent while high
   * - Q, QN
     - output
     - stored value and its complement
   * - VPWR, VGND
     - supply
     - power and ground
   * - VPB, VNB
     - body
     - n-well and substrate, tied by ``egret__tap_1``

3. Circuit
----------

An inverter makes gate_n from G. The input stage is a clocked inverter from D
to latch_n, whose clocked devices (G on the nMOS, gate_n on the pMOS) sit
next to latch_n. The Q inverter drives Q from latch_n, and Q itself closes the
loop through a second clocked inverter back to latch_n. That feedback is off
while G is high, so a write never fights it. Its clocked devices sit at the
rails, so while G is low the middle node of each stack rests at its rail. QN
is driven from Q by a third inverter.

In hold, G is low and gate_n is high. Every node that sits away from a rail
(gate_n, latch_n, Q and QN) is drawn as a source-drain region between two
gates, because at ss the sidewall of a free diffusion edge leaks more than
the channels do (Section 4.2). gate_n, Q and QN are therefore driven by two
fingers each.

The pull-ups and pull-downs of the Q and QN inverters are not stacked. An off
pfet_01v8_hvt of 1.00 / 0.25 um leaks 0.024 pA at tt, so a stack has little
channel current to save there, and at ss a stack adds a middle node whose
junction leaks whenever that node sits away from its rail.

4. Devices
----------

4.1 Sizes
~~~~~~~~~

The table below gives the size of every device of the schematic
(``cells/egret__cfglat_1.spice``). All nMOS are nfet_01v8 and all pMOS are
pfet_01v8_hvt. The nMOS and the pMOS each share one diffusion strip, so
each kind has a single size.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Fingers
     - Reason
   * - every nMOS
     - 0.42 / 0.15
     - 1, or 2 for clock_n, q_n and qn_n
     - Minimum width and length. An nMOS of L = 0.25 um or more leaks four to
       five times as much at ss, and L = 0.18 um would save under 4 %
       (Section 4.2).
   * - every pMOS
     - 1.00 / 0.25
     - 1, or 2 for clock_p, q_p and qn_p
     - Each pMOS of the loop has its drain low in one of the held states.
       This size has the least off current at tt and ff of the scanned sizes.
   * - q_n, q_p
     - as above
     - 2
     - Q drives the T inputs of the TLFF (4.5, 6.9 and 7.4 fF) or the A
       inputs of LUTMUX4 (1.8 fF), at tt in the committed Liberty. Into
       10 fF, G to Q is at most 779 ps at ss (Section 6).

4.2 Off-current scan
~~~~~~~~~~~~~~~~~~~~

The sizes come from a scan of single devices, made with
``.venv/bin/python benches/dev/cfglat_scan.py`` on branch work/cfglat. Each
device is off with the full supply across it, an nMOS with its drain high
and a pMOS with its drain low, and its current includes the junctions of a
0.29 um wide drain region. The models are binned, so the current does not
follow the length. The scan is a design aid on single devices, and the
figures of the cell in Section 5 come from the extracted netlist. The table
below gives the off current of the sizes that decided the choice, in pA.

.. list-table::
   :header-rows: 1

   * - Device, W / L (um)
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - nfet_01v8 0.42 / 0.15
     - 0.033
     - 1.12
     - 0.003
   * - nfet_01v8 0.42 / 0.25
     - 0.216
     - 5.21
     - 0.007
   * - pfet_01v8_hvt 1.00 / 0.15
     - 1.51
     - 2.44
     - 4.85
   * - pfet_01v8_hvt 1.00 / 0.25
     - 0.024
     - 1.78
     - 0.057
   * - pfet_01v8_hvt 0.84 / 0.25
     - 0.135
     - 1.64
     - 0.221
   * - pfet_01v8_hvt 0.42 / 0.80
     - 0.660
     - 1.26
     - 1.71

At ss most of each figure is junction current. With ``--bare``, which draws
no source or drain junction, the pMOS of 1.00 / 0.25 draws 0.037 pA at ss
and the nMOS of 0.42 / 0.15 draws 0.107 pA. The junction current grows with
the perimeter of a region's free edges, so the cell keeps every node that is
held off its rail between two gates. The first drawing, with gate_n, Q and
QN at the ends of the strips (commit 9f72231), read a worst ratio of 0.503
at ss on the same bench deck and extracted netlist, against 0.455 now.

pfet_01v8_hvt at W = 0.42 um, L = 0.5 um stops ngspice at ss and is not
drawn.

5. Hold leakage
---------------

The bench ``benches/cfglat_leakage.sp`` holds both extracted latches with G
low, in every combination of D and Q. Each latch has its own VPWR source,
which also feeds its n-well. ``.nodeset`` sets the stored value, and an
``.op`` with gmin and abstol of 1e-15 reads the current.
``benches/cfglat_post.py`` refuses a run in which an output was not at the
level that its state asks, or in which ngspice needed gmin stepping, source
stepping or its transient operating point. It prints the worst ratio of
CFGLAT leakage to kit leakage, taken state by state.

The table below gives the current drawn from VPWR in each state, in pA. Every
figure comes from ``signoff sim signoff/egret.toml cfglat_leakage --corner
CORNER``, with CORNER the column's corner, on branch work/cfglat at commit
1b1f28b.

.. list-table::
   :header-rows: 1

   * - State
     - Latch
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - D = 0, Q = 0
     - egret__cfglat_1
     - 0.212
     - 5.79
     - 0.132
   * -
     - dlxtp_1
     - 5.46
     - 12.73
     - 13.53
   * - D = 0, Q = 1
     - egret__cfglat_1
     - 0.222
     - 5.25
     - 0.240
   * -
     - dlxtp_1
     - 3.20
     - 12.83
     - 8.66
   * - D = 1, Q = 0
     - egret__cfglat_1
     - 0.240
     - 5.80
     - 0.133
   * -
     - dlxtp_1
     - 6.87
     - 13.72
     - 17.30
   * - D = 1, Q = 1
     - egret__cfglat_1
     - 0.221
     - 5.25
     - 0.240
   * -
     - dlxtp_1
     - 4.57
     - 13.72
     - 12.41
   * - worst ratio
     -
     - 0.069
     - 0.455
     - 0.028

The row ``cfglat_leakage`` (at most 0.5) is met at every corner, and
``signoff run signoff/egret.toml --only spec -j 2`` at commit 1b11aa1,
whose cell and bench are those of 1b1f28b, gave the same worst ratio of
0.45471 at ss. The stretch
row ``cfglat_leakage_goal`` (at most 0.1) is met at tt and ff and missed at
ss, where the junctions of gate_n, latch_n, Q and QN carry most of the
current. The kit latch reads 4.57 pA with Q = 1 at tt, the figure of the
issue.

One point was simulated a second way in ``tests/test_cfglat.py``. With D = 1
and Q = 0 at tt, a 20 ms transient starts from every node at a rail, with
reltol of 1e-5, vntol of 1e-9 and chgtol of 1e-19, so that the floating
nodes of the stacks settle. Its mean current over the last 5 ms is 0.2400 pA
for the CFGLAT and 6.8665 pA for the kit latch, against 0.2398 pA and
6.8661 pA from the ``.op``. The test holds the two within 5 %.

Note that a tighter reltol on the ``.op`` itself is a trap. With reltol of
1e-6 the bench's operating point failed in Newton, gmin and source stepping
at tt and ff, and ngspice's transient operating point then printed currents
near 0.5 uA and latches that had lost their states, with no error line. The
post-processing refuses such a run for that reason.

6. Write timing
---------------

The write timing was measured on the extracted netlist with
``.venv/bin/python benches/cfglat_timing.py``, on branch work/cfglat at
commit 1b1f28b. D and G are straight ramps of 0.05 ns (20 to 80 %), Q and QN
carry 10 fF each, and times run between 50 % points. The rules are the
following:

- The least G high width writes the value over the opposite one, with D set
  well before G rises. The write counts when Q and QN are within 10 % of
  their rails 3 ns after G falls.
- The D setup to G falling is the least time from D to G falling at which
  the latch keeps the new value and its D-to-Q delay is at most 10 % longer
  than with D 2 ns ahead.
- The D hold to G falling is the least time from G falling to D leaving the
  stored value at which Q and QN never stray more than 10 % of the supply
  from their levels. A negative hold lets D leave that long before G falls.
- Each bracket is narrowed by bisection to 1 ps, and the passing end is
  given.

The table below gives the figures in ps. "Writing 1" means Q rises, and in the
D-to-Q rows D then returns to 0 while G stays high.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value written
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - least G high width
     - 1
     - 182.0
     - 316.0
     - 123.3
   * -
     - 0
     - 358.2
     - 580.6
     - 234.5
   * - D setup to G falling
     - 1
     - 224.2
     - 387.1
     - 150.4
   * -
     - 0
     - 370.7
     - 595.1
     - 248.2
   * - D hold to G falling
     - 1
     - -301.6
     - -491.4
     - -196.1
   * -
     - 0
     - -175.0
     - -300.8
     - -119.5
   * - G to Q
     - 1
     - 322.8
     - 536.2
     - 218.3
   * -
     - 0
     - 478.4
     - 779.3
     - 317.1
   * - G to QN
     - 1
     - 418.6
     - 712.5
     - 275.8
   * -
     - 0
     - 632.1
     - 1027.5
     - 422.4
   * - D to Q, G high
     - 1, then D to 0
     - 481.5
     - 769.2
     - 326.3
   * -
     - 0, then D to 1
     - 339.0
     - 563.9
     - 229.3

A pulse on G must therefore be at least 581 ps wide at ss, and D must settle
595 ps before G falls. Writing 0 is the slower case, because latch_n then
rises through the stack of two long pMOS of the input stage.

At tt, ``tests/test_cfglat.py`` repeats G to Q of a write of 1 in a plain
batch deck with ``.meas`` (within 5 %), and checks that a G pulse 10 % wider
than the least width writes the latch while one 10 % narrower does not.

``egret.char`` characterises the cell for the Liberty files (the recipe
``cfglat`` in ``egret/char/cells.py``, with the runs of
``egret/char/latch.py``). D to Q and QN with G high, and G to Q and QN of a
write, are tables over 5 G or D slews by 5 loads. The setup and hold of D to
G falling and the ``min_pulse_width`` of G high are found by the rules above
at one G slew of 0.05 ns with 3 fF on each output, and the pulse width is the
larger of the widths that write 1 and 0. Leakage is taken in six held states
(G low with each D and Q, and G high with each D), with latch_n held at its
rail by a source whose power is counted. The table below gives the one-point
figures of ``.venv/bin/python -m egret.char egret__cfglat_1``, on branch
work/cfglat at commit 8c90c0a, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - ``min_pulse_width`` of G high
     - 335.4
     - 547.4
     - 218.6
   * - setup of D rising (falling)
     - 210.2 (347.3)
     - 359.6 (560.5)
     - 142.8 (233.0)
   * - hold of D rising (falling)
     - -168.8 (-286.7)
     - -288.3 (-468.0)
     - -114.8 (-186.7)

At tt the clamped leakage of the state with D = 1 and Q = 0 agrees with the
bench's ``.nodeset`` operating point within 5 % (``tests/test_cfglat.py``).
The Liberty puts the enable and data in a ``latch`` group, and the Verilog
model turns the pulse width into a ``$width`` check on the rising edge of G.
A Liberty of ``egret__inv_1``, ``egret__tap_1`` and CFGLAT was written from
these results into ``lib/`` for one run of ``signoff run signoff/egret.toml
--only liberty,logic,arcs -j 2`` and not committed. Every CFGLAT item of the
three checks passed at the three corners, among them the setup, hold and
pulse width, which signoff found to work and to fail 30 % short.

7. Threshold bits of the TLFF
------------------------------

In the fabric three CFGLATs hold T0 to T2 of the TLFF. The bench
``benches/tlff_cfglat_drive.sp`` (generated by
``benches/tlff_cfglat_drive.py``) places three extracted CFGLATs on the T
inputs of the extracted TLFF, with every other pin driven by an
``egret__inv_1`` and 10 fF on Q and QN. For each of the eight threshold codes
in turn, G writes the code into the latches while CLK is stopped low, and the
TLFF then makes four decisions, alternating the largest data sum below T with
the tie (T = 0 alternates the tie with the sum of 8). A cycle is an error when
Q or QN is wrong or unsettled at the next falling CLK edge, crosses half the
swing and returns, or when a threshold bit strays more than 10 % of the
supply from its written level between the rising and the falling CLK edge.

The table below gives the result of ``signoff sim signoff/egret.toml
tlff_cfglat_drive --corner CORNER``, on branch work/cfglat at commit
26c6ba1, where the excursion is the largest of T0 to T2 over all 32
decisions. The project's row ``tlff_cfglat_drive`` bounds the errors at 0, and it was
met at every corner in the ``--only spec`` run of Section 5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Largest excursion of T0 to T2 (mV)
   * - tt_025C_1v80
     - 0
     - 10.09
   * - ss_100C_1v60
     - 0
     - 9.48
   * - ff_n40C_1v95
     - 0
     - 9.51

The TLFF drives each bank gate through an inverter of its own, so a CFGLAT
sees only that inverter's gate and the clock edge moves T by about 10 mV.

8. Layout
---------

The cell is 17 sites wide (7.82 by 4.08 um, 31.9 um2) and tapless. The
stretch row ``cfglat_area_goal`` asks for no more than the kit latch's
15.01 um2 and is missed, at 37.4 um2 by the bounding box that signoff takes
(the n-well overhang included). Both strips run the full width of the cell at
one gate pitch of 0.69 um, so that every gate column of the nMOS strip lies
under the same column of the pMOS strip. The nMOS strip is lowered and
contacts its gates in a row of its own at y = 1.35 um, under the template's
row at y = 1.90 um, which holds the pMOS gate contacts. Each column can then
carry a different gate on each strip, as the clocked devices need. Where the
two gates of a column are one net, a strap of li joins the two contacts. The
nets gate_n, latch_n, Q and QN cross from one strip to the other on li, and
G, gate_n, latch_n and Q run along x on met1 tracks above and below the
strips.

In ``signoff run signoff/egret.toml --only drc,lvs,pex,lef,original,abutment``
on branch work/cfglat the cell passes all six checks, with 12.06 fF of wiring
capacitance.
