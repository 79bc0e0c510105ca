.. -----------------------------------------------------------------------------
.. design_review.rst   findings on the plan and how each is carried
.. -----------------------------------------------------------------------------

=============================
egret design review findings
=============================

This is the project's own record of the findings raised against the egret plan
and of how the design and its verification carry each one. The serious and
minor findings come from the design review of the plan, whose cases were worked
with the kit's models in ngspice. The cases of Section 3 come from a second
review filed as issue 6, whose figures are hand estimates that were not
simulated. The figures in the failing-case columns are those of the two reviews
and have not been repeated by the project's own runs, apart from the model stop
of M9, which a unit test shows. A test that belongs to a part of the library
that is not built yet is marked so, and every such part stands as an
``unbuilt:KIND:NAME`` row in ``signoff/pending``.


1. Serious findings
-------------------

The serious findings of the design review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - With the half-weight device on the threshold side, T = 8 reads 0 for
       every data vector. In the replay of sums 8, 7, 4 and 3 while T goes 8,
       7, 5 and 3, 3 of the 16 cycles then differ from equation (1) of the
       lead paper, and the T = 8 part cannot tell a working cell from Q stuck
       at 0.
     - A tie goes to the data side, which gives
       Q+ = (D0 + 3 D1 + 4 D2) >= (T0 + 3 T1 + 4 T2). In the redesigned cell
       the banks see the complements of D and T, so the always-on half-weight
       device sits on the threshold side and still breaks every tie toward
       Q = 1. The TLFF schematic (``cells/egret__tlff_1.spice``) and its
       functional model follow this function.
     - The benches ``tlff_sweep`` (all 64 codes) and ``tlff_replay`` (the
       paper's vectors under T = 8, 7, 5 and 3, where T = 8 with [1,1,1]
       must read 1, so Q stuck at 0 fails), at every corner. The TLFF
       datasheet (``doc/tlff.rst``) states the function and the reading of
       the requirements that leads to it.
   * - R2
     - serious
     - A half device drawn at half the width is not worth half a unit. At a
       T = 8 tie at ss, a 0.42/0.15 device beside units of 0.84/0.15 is worth
       0.12 unit (1.5 % of the bank current instead of 6 %).
     - Every weight is built from one identical finger. The ``nbank`` PCell in
       ``egret/pcells.py`` draws a unit as two fingers and the half-weight
       device as one, and every bank finger of the TLFF has the same w and l.
     - The ``nbank`` unit tests in ``tests/test_pcells.py``. The specification
       bench ``tlff_margin`` at all three corners.
   * - R3
     - serious
     - With minimum fingers and a 2 um shut-off pair, 24 of 60 mismatch samples
       of a T = 8 tie at tt decide wrongly, and the banks alone leave 2.9 sigma
       at ss. A pass or fail count cannot show the margin, because a design
       that fails 5 % of decisions still passes 20 samples with probability
       0.36.
     - The margin is measured as a number by a trim search in every sample,
       and its mean less 3 sigma over 30 samples at tt must be at least 0.25
       unit (about 4.4 sigma at ss). The bank fingers, the shut-off pair and
       the latch pMOS are sized in one mismatch budget, whose hand estimate
       from the kit's matching constants is given in the TLFF datasheet. The
       first drawn cell missed the bound (finding P3 of Section 4), and the
       redesigned cell meets it (Section 5). The datasheet sets the spread of
       the 30 samples beside a hand calculation of the banks' share from the
       kit's matching constants and the drawn finger.
     - The row ``tlff_margin_mismatch`` of the bench ``tlff_margin``, 30
       samples on the extracted cell. The decision budget in
       ``doc/tlff.rst``. Case 2 of Section 3 adds the tie and below rows to
       this bench.
   * - R4
     - serious
     - The first CFGLAT recipe (hvt pMOS, long nMOS) misses the leakage bound
       of 0.5 times the kit latch. The kit latch already uses pfet_01v8_hvt,
       and nfet_01v8 at L = 0.25 leaks 30 to 60 times more at ss than at
       L = 0.15. A 16-device latch built to the recipe reads 0.67 to 0.96 at
       tt.
     - The pMOS devices whose drain is low in hold are drawn at L = 0.35 um
       or more, the nMOS devices stay near minimum length and the off paths
       are stacked. Sizes come from a per-corner scan of off current over the
       sizes actually drawn.
     - The specification bench ``cfglat_leakage`` on the extracted CFGLAT,
       which meets the row at every corner (worst ratios 0.069 at tt, 0.455
       at ss and 0.028 at ff). As built, the binned models made
       pfet_01v8_hvt 1.00 / 0.25 the quietest pMOS, and at ss the junctions
       of the nodes held off their rails dominate, so those nodes are drawn
       between two gates (``doc/cfglat.rst``, sections 4 and 5).
   * - R5
     - serious
     - Leakage read with the simulator's defaults measures the simulator. For
       dlxtp_1 holding Q = 1 at tt, a transient reads 58 to 263 pA, an
       ``.op`` with default gmin 20 pA, and an ``.op`` with gmin and abstol of
       1e-15 reads 4.6 pA. A design whose true ratio is 0.44 then reads 0.77.
     - Leakage is an ``.op`` of each held state set by ``.nodeset``, and the
       kit cell is taken from ``signoff extract``. Every simulation of the
       project uses gmin and abstol of 1e-15. ``egret/spice.py`` holds that
       option line for the project's decks and runs each deck on one thread.
     - The bench ``cfglat_leakage``. At tt a 20 ms transient from rail-level
       initial conditions agrees with its ``.op`` within 0.1 %
       (``tests/test_cfglat.py``). Its post-processing refuses an operating
       point that ngspice found only by stepping or by its transient
       fallback, because with reltol of 1e-6 that fallback printed latches
       that had lost their states, with no error line. The characteriser
       ``egret.char`` takes the TLFF's 192 held states by ``.op`` with the
       latch (and, with the clock high, the comparator) held at its rails by
       sources whose power is counted, because ``.nodeset`` alone left the
       latch at mid-rail at ff. At tt a unit test finds the clamped figure
       within 2 % of a ``.nodeset`` operating point, and ``signoff``'s
       ``arcs`` check passes the leakage items at all three corners.
   * - R6
     - serious
     - The check of committed views against rebuilt ones could never fail.
       The build wrote ``lef/`` in place, so after a TLFF pin moved, the
       ``[[rebuilt]]`` check compared the stale committed LEF with itself and
       passed.
     - ``egret/lef.py`` writes only under ``build/lef/``. The committed
       ``lef/`` is written only by ``make views``, which CI never runs, and
       ``[[rebuilt]]`` in ``signoff/egret.toml`` pairs ``lef/*.lef`` with
       ``build/lef/*.lef``.
     - The rebuilt check of ``signoff``, and the CI step that finds the
       committed ``lef/``, ``lib/`` and ``verilog/`` untouched by the build.
       ``[[rebuilt]]`` pairs all three with their ``build/`` twins.
   * - R7
     - serious
     - Characterisation does not fit its budget. The TLFF has 6 constrained
       pins and 24 tables, and at 5 by 5 points with 12 transients a point it
       needs 7,200 runs a corner (193 minutes on 2 cores), before a model load
       of 8 to 11 s for each point.
     - The characteriser runs one single-threaded ngspice process per cell and
       corner. D setup and hold are indexed on clock slew only (3 points), T
       and the CFGLAT D are found at one point, and the search is bracketed to
       2 ps and finished by interpolation. Several offset copies of the cell
       share one transient, the side state is found once per pin, and the
       budget is counted in CPU seconds.
     - The characteriser ``egret.char`` is built as planned, with two copies
       a transient, a search of every decisive side state and the ngspice
       process driven in pipe mode. It prints its CPU seconds per cell and
       corner. It misses the budget: 4,372 CPU s for the three corners (TLFF
       1,346 to 1,586 s a corner) against 1,680 s, a row of
       ``signoff/pending``. Case 3 of Section 3 adds a data-slew index to the
       D tables, which this budget must absorb too.
   * - R8
     - serious
     - The sign-off run's bench load did not fit its budget. 55 row runs and
       46 fault runs, 80 of them mismatch samples at 10.6 s of model load
       each, take about 21 minutes on 2 cores before ``signoff`` starts its
       own checks.
     - Mismatch samples are spent only on the short margin bench. The sweep,
       replay and tie rows run at the three nominal corners, and each fault
       runs only the nominal row that it must fail.
     - The CI step times. The sweep, replay, tie and margin benches and both
       faults are built. The faults run only their own rows at the three
       nominal corners (``tlff_margin`` and ``tlff_sweep``), which took 800 s
       of signoff's time for the two in ``signoff run signoff/egret.toml
       --only faults``. The signed tie and below figures of case 2 of
       Section 3 come from the same margin runs, and the CFGLAT-driven bench
       of case 1 (``tlff_cfglat_drive``) takes about 40 CPU s a corner.
   * - R9
     - serious
     - The tie row might not catch the fault ``half_weight_removed``. Without
       the half-weight device an exact tie is decided by layout asymmetry and
       can come out right at all three nominal corners.
     - The fault must fail ``spec:tlff_margin``, whose figure falls to near
       zero without the device.
     - The planted fault ``half_weight_removed``
       (``tests/faults/half_weight_removed.patch``), which
       ``spec:tlff_margin`` catches at all three corners, the least margin
       falling to -0.085 unit at ss, in ``signoff run signoff/egret.toml
       --only faults``.


2. Minor findings
-----------------

The minor findings of the design review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - M1
     - minor
     - During a slow tie at ss the losing comparator node dips to 0.39 VDD.
       A plain NAND latch reads this as both inputs asserted, and Q and QN
       both pulse.
     - X and Y drive a NOR latch through set and reset stages whose pull-up
       takes its supply from the opposite comparator node, so set and reset
       cannot rise together while X and Y sag together
       (``cells/egret__tlff_1.spice`` and the TLFF datasheet). A glitch
       counts as an error in every TLFF bench.
     - The benches ``tlff_sweep``, ``tlff_replay`` and ``tlff_tie`` count a
       glitch as an error.
   * - M2
     - minor
     - With CLK stopped high and the winning data released, the low
       comparator node floats (0.53 V at ff after 2 s in the review's model).
     - None in the circuit. The fabric stops its clock low, and the TLFF
       datasheet states that CLK held high is not a sleep state.
     - No test, because this is a rule of use.
   * - M3
     - minor
     - T0 to T2 come from configuration latches whose strobe is unrelated to
       CLK. A write inside the resolution window can flip a decision.
     - T0 to T2 have setup and hold to CLK, and the block allows
       configuration writes only while CLK is low or stopped.
     - Setup and hold of T0 to T2 at one point in the characteriser, and
       ``block/le4.sdc``, whose frame strobes are a clock high from 7 to 9 ns
       while CLK is low, so every write of le4 is timed into its latches and
       on to the TLFF (worst setup slack 0.33 ns at ss).
   * - M4
     - minor
     - The first description of le4 held no INV, and OpenROAD-flow-scripts
       needs a buffer and tie cells for repair and synthesis.
     - INV, BUF_1 and TIE_1 are placed in the first block, and BUF_1 and
       TIE_1 belong to the first release.
     - ``block/le4.v`` places five INV, four BUF and one TIE, and signoff's
       routed check passes on le4.
   * - M5
     - minor
     - In the second level of a LUT4 the LUTMUX4 A inputs are first-level
       outputs that switch, so the A-to-Z arcs are on the critical path.
     - The A-to-Z arcs are characterised like the S-to-Z arcs.
     - The characteriser on LUTMUX4. Both are not built yet.
   * - M6
     - minor
     - A pin covering two met1 tracks (0.14 by 0.48 um) is under the met1
       minimum area of 0.083 um2 (m1.6).
     - Signal pins are at least 0.60 um long, and ``egret/template.py``
       refuses a shorter pin when the cell is generated.
     - The template's refusal, and the DRC of ``signoff`` on every built cell
       in ``make test``.
   * - M7
     - minor
     - Two pfet PCells at minimum diffusion spacing leave a psdm gap of
       0.02 um, under the n/psdm spacing rule.
     - nsdm, psdm, hvtp and npc are drawn by ``egret/template.py`` as bands
       across the whole cell, which may reach the cell edge.
     - The DRC and abutment checks of ``signoff`` on the built cells in
       ``make test``.
   * - M8
     - minor
     - A half-weight device with its gate tied straight to VPWR breaks the
       rule that no gate connects directly to a rail.
     - The gate is held high by a tie pair inside the TLFF (a diode-connected
       nMOS that holds tie_low, gating a pMOS from VPWR). tie_low also holds
       off the balance finger on the data side.
     - LVS of the TLFF layout against ``cells/egret__tlff_1.spice`` in
       ``signoff``.
   * - M9
     - minor
     - pfet_01v8_hvt at W = 0.42, L = 0.5 stops ngspice at ss (BSIM4
       "Dsub is negative").
     - The size is never drawn, and the ``pfet_hvt`` PCell refuses it.
     - ``tests/test_device_sizes.py`` runs ``.op`` on every drawn device size
       at the three corners and shows the stop at ss. The refusal is covered
       in ``tests/test_pcells.py``.
   * - M10
     - minor
     - The sweep left out threshold code 110 (T = 4 through T0 and T1).
     - The sweep covers all 8 threshold codes by all 8 data vectors, and the
       tie bench decides both codes of T = 4 at their ties.
     - The benches ``tlff_sweep`` and ``tlff_tie``, at every corner. The
       planted fault ``data_weights_swapped``
       (``tests/faults/data_weights_swapped.patch``), which exchanges the
       weight-3 and weight-4 data inputs, fails ``spec:tlff_sweep`` with 6
       errors at every corner.
   * - M11
     - minor
     - The smallest relative margin is at T = 8 (0.5 unit in 8.25, about
       6 %), not at T = 7.
     - None needed in the circuit. The plan is corrected.
     - The bench ``tlff_margin``, which measures at T = 7 and T = 8 and at
       every other code.
   * - M12
     - minor
     - The TLFF's banks alone are about 7.6 um wide, so the cell is likely
       50 to 64 um2 against 28.78 um2 for and4_1 and dfxtp_1 together.
     - None. The area stays a stretch goal, and the TLFF datasheet is to give
       the area beside the kit's.
     - The stretch row ``tlff_area_goal`` (28.78 um2). Open.
   * - M13
     - minor
     - The latency stretch goal of 0.5 looks out of reach at ss, where the
       kit path takes 1.31 ns and a TLFF of the review took 0.60 to 1.03 ns.
     - None. The binding bound stays at 0.8, and 0.5 stays a stretch goal.
     - The bench ``tlff_kit`` (latency ratio) for the rows ``tlff_latency``
       and ``tlff_latency_goal``, not built yet.
   * - M14
     - minor
     - ngspice starts more than one thread unless told otherwise, which a
       2-core runner cannot supply.
     - ``egret/spice.py`` runs every deck with ``set num_threads=1`` in a
       ``.spiceinit`` beside it.
     - Every ngspice run of the project goes through ``egret/spice.py``, or
       through ``egret.char``, which writes the same ``.spiceinit``. The CI
       step times show the cost.
   * - M15
     - minor
     - No built file is committed, so ``make test`` on its own would run
       ``signoff`` on nothing.
     - ``make test`` depends on the whole build in the ``Makefile``.
     - CI calls ``make test`` (``.ci/run``).


3. Second review (issue 6)
--------------------------

Issue 6 gives no severity, so the project grades its cases as follows. A case
that can flip a decision in normal use, or let a specification row pass a
design short of its aim, is serious, and a gap in the timing model is minor.
The cases are listed in the table below, with the ``signoff/pending`` row that
holds each one until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - serious
     - The benches drive T0 to T2 through inverters, but in the fabric weak
       CFGLAT outputs drive them. When CLK rises the bank sources fall about
       1.1 V and pull about 10 fC from the T2 gates, which the CFGLAT pull-ups
       cannot restore before the decision. A loss of about 6 % of the
       threshold conductance flips T = 8 against a sum of 7.
     - The redesigned cell drives every bank gate through an inverter inside
       the cell, so a driver on T0 to T2 loads only that inverter's gate and
       no longer sets a weight. With each of T0 to T2 driven from a rail
       through 50 kohm, the least locked margin of the extracted cell at tt
       is 0.495 unit, against 0.495 unit with ``egret__inv_1`` drivers
       (row ``tlff_margin_weak``). With three extracted CFGLATs writing
       every threshold code, the extracted TLFF decides all 32 ties and sums
       below right at each corner, and T moves by at most 10.1 mV.
     - The project's rows ``tlff_margin_weak`` and ``tlff_cfglat_drive``
       (``doc/cfglat.rst``, section 7).
   * - 2
     - serious
     - The row ``tlff_margin_mismatch`` bounds 3 sigma of a folded figure,
       the lesser of the tie and below margins (``0.5 - |o|`` for an offset
       o of deviation s). The magnitude ``|o|`` has a mean of 0.80 s and a
       deviation of 0.60 s, so the row's mean less 3 sigma is 0.5 - 2.6 s,
       and it passes at 3.8 sigma at ss instead of 4.4.
     - The arithmetic holds. The specification row is a locked copy and stays
       as it is. The bench ``tlff_margin`` prints the tie and below margins
       as separate figures, and the project's rows hold the mean less
       3 sigma of each to at least 0.26 unit. Both rows fail on the
       redesigned cell (Section 5, S3). The case in the failing-case column
       was worked for the first cell.
     - The project's rows ``tlff_margin_tie_mismatch`` and
       ``tlff_margin_below_mismatch``, pending with their measured values.
   * - 3
     - minor
     - Setup of D0 to D2 ignores data slew, although the comparator senses the
       analog level of the data input. At T = 8 a slow D2 edge needs 0.34 ns
       more setup than a fast one.
     - The case holds. A schematic-level run at tt (D2 rising at T = 8 with
       D0 and D1 high, every pin driven by ``egret__inv_1``, 10 fF loads,
       setup found by bisection to 1.5 ps) gave a setup of 171 ps for a D2
       slew of 0.098 ns at the pin, the fastest that the inverter gives, and
       404 ps for 0.50 ns. Driven by straight ramps, 0.05 ns against 0.50 ns
       gave 76 ps against 400 ps. D setup and hold are to be indexed on data
       slew as well as clock slew, at the worst threshold code and side
       inputs, and the rule goes into the characteriser's description.
     - The characteriser, not built yet
       (``unbuilt:char:d_setup_data_slew``).
   * - 4
     - minor
     - The LUTMUX4 select delay leaves out the weak CFGLAT that must charge
       the tree through the transmission gates.
     - An inverter on each of A0 to A3 inside LUTMUX4 ahead of the
       transmission gates, with the polarity corrected in the output
       inverter, as the issue suggests. Built: each A input loads one
       inverter gate of 1.8 fF at tt (``doc/cells.rst``, section 1).
     - LUTMUX4's schematic and layout (lvs) and its A-to-Z and S-to-Z arcs
       (arcs).
   * - 5
     - minor
     - No minimum pulse width is characterised for CLK or G.
     - The case holds for CLK. A schematic-level run at tt (T = 8, data
       alternating between sums 8 and 7, eight decisions, bisection to
       3.8 ps) failed below a CLK high time of about 0.34 ns, where the set
       stage has no time to act before precharge, and below a CLK low time of
       about 0.40 ns, where X and Y are still unequal at the edge. The minimum
       high and low widths of CLK at the half-unit decisions and the minimum
       high width of G, at each corner, are to be written to the Liberty as
       ``min_pulse_width``. The characteriser writes the high width of G
       for CFGLAT (219 to 547 ps over the corners, ``doc/cfglat.rst``,
       section 6), and the widths of CLK are not characterised yet.
     - The characteriser for G. For CLK, not built yet
       (``unbuilt:char:min_pulse_width``).


4. Findings of the project's own work
-------------------------------------

Drawing and simulating the first cells raised the findings in the table below.
Their figures come from the runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - serious
     - signoff's DRC places every row cell between two ``egret__tap_1``, and
       Magic's LU.2 and LU.3 fail once a diffusion lies over 15 um from a
       tap. A TLFF of 29.90 um failed both; 29.44 um (64 sites) passed. The
       TLFF drawn as two plain rows was about 47 um wide, and the buffered,
       long-channel schematic of the first sizing about 50 um.
     - The data bank is drawn above the gate-contact row in a cut of the
       n-well, facing the threshold bank, and the input buffers are left out.
       The layout generator refuses any other device list, and a unit test
       holds the cell to 64 sites. A TLFF that needs more devices needs taps
       of its own, which its VPB and VNB pins rule out today.
     - ``tests/test_cells.py``; signoff's drc on every run. Superseded by
       the redesign, whose cell carries its own taps (Section 5, S4).
   * - P2
     - serious
     - The plan's 2.9 sigma at ss for banks of 0.42 by 0.15 um fingers leaves
       out the geometry factor that the kit's nfet_01v8 model applies to its
       threshold shift (4.15 at 0.42 by 0.15 um). The banks alone then give
       0.92 sigma at ss, and the ratio of mismatch between ss and tt came out
       at 1.10 to 1.16, not 1.36.
     - The estimate in the TLFF datasheet uses the model's factor. The rows
       of the specification are locked and stay as they are.
     - The decision budget of ``doc/tlff.rst`` uses the model's factor.
   * - P3
     - serious
     - In the drawn TLFF the shut-off and isolation devices, not the banks,
       set the current, so their threshold mismatch dominates the decision.
       The estimate gives a decision sigma of 2.35 units at tt, of which the
       isolation pair is 1.97 and the shut-off pair 1.29 units, and 30
       Monte Carlo samples at tt gave a least margin of -6.28 unit at
       3 sigma against the bound of 0.25 unit (design aids of the first cell,
       recorded in the history section of ``doc/tlff.rst``).
     - Fixed by the redesign of Section 5. The StrongARM front end has no
       device in series between a bank and its integration node, and the
       locked row ``tlff_margin_mismatch`` passes on the extracted cell.
     - The bench ``tlff_margin`` with 30 mismatch samples.
   * - P4
     - minor
     - When the bank drains meet the shut-off sources directly, the bank
       gates dip at the clock edge by an amount set by their driver, so the
       weights stop holding: with D driven straight from ``egret__inv_1``,
       3 against 4 decided wrong at tt. Without the isolation devices, five
       one-unit decisions of the 64-code sweep failed at every corner.
     - The first cell put isolation devices between the banks and the
       shut-off pair. The redesigned cell drives every bank gate from an
       inverter inside the cell, sized by the fingers it drives, so every
       conducting gate droops alike.
     - The bench ``tlff_sweep`` at the three corners on the extracted cell.
   * - P5
     - minor
     - An ngspice line with ``m=N`` is one instance and draws one mismatch
       sample for all N fingers, so a Monte Carlo run of such a netlist
       understates the spread of a bank.
     - Every mismatch run gives each finger its own line, as the layout draws
       it.
     - The bench ``tlff_margin`` runs on the extracted netlist, in which
       every drawn finger is its own device. The design aid
       ``benches/dev/tlff_budget.py`` gives each finger its own line.
   * - P6
     - serious
     - Side states chosen at the grid's middle left the LUTMUX4 S1 to Z fall
       38 % fast at 1.5 ns and the TLFF D2 setup 17 % short.
     - Every state is simulated at every table entry.
     - ``tests/test_side_states.py``


5. Review of the TLFF redesign
------------------------------

The first drawn TLFF decided wrong after extraction and over mismatch, so its
comparator was replaced by a StrongARM front end whose bank gates are driven
from inside the cell. The review of that change raised the findings in the
table below. The figures of the covered-by column come from the runs that
each row names, all on the netlist that ``signoff extract`` writes unless
marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - S1
     - serious
     - A polarity bit that switched a half-weight device on each side would
       let the fault ``half_weight_removed`` pass the row it must fail,
       because T = 7 and T = 8 would keep the other device.
     - The cell has one half-weight finger, always on, on the threshold side.
       No polarity bit exists, and the banks always see the complements of D
       and T.
     - The schematic and its LVS against the layout. The planted fault
       ``half_weight_removed`` is not built yet
       (``unbuilt:fault:half_weight_removed``).
   * - S2
     - serious
     - The margin rows did not fit the CI budget when every code was searched
       in every mismatch sample.
     - A nominal run searches 16 cases (every tie, every largest sum below T,
       and T = 7 with D = 8), and a mismatch sample searches 6 (the locked
       cases, the T = 0 tie and the T = 1 below case).
     - The bench ``tlff_margin``. In the run of the TLFF datasheet's section 7 (``signoff run`` of the drawn and spec checks with ``-j 4``), the spec rows took 732 s of wall time, the 30 mismatch samples included.
   * - S3
     - serious
     - Half a unit at 4.5 sigma at ss left a sizing rule looser than the
       rows at tt.
     - The cell is sized to the rows at tt. The locked cases meet their row,
       but the decisions of low thresholds carry up to 16.5 units of current
       and their sigma is many times the 0.06 unit that the project's rows
       need. The decision budget of the TLFF datasheet gives the sigma of
       every code and the area that would meet it.
     - The rows ``tlff_margin_mismatch`` (0.434 unit at 3 sigma, pass),
       ``tlff_margin_tie_mismatch`` (-0.385, fail) and
       ``tlff_margin_below_mismatch`` (-1.127, fail), 30 samples at tt.
   * - S4
     - serious
     - A cell wider than the block's tap gap cannot be placed.
     - The TLFF is 111 sites wide and carries two columns of substrate and
       well taps in each half. It has no VPB or VNB pin. The block's tap grid
       is to leave a gap at least as wide as the TLFF.
     - ``tests/test_cells.py`` (every diffusion within 15 um of a tap of its
       kind); signoff's drc and lvs. ``platform/egret12t/tapcell.tcl`` sets a
       checkerboard with a gap of 51.52 um in the inner rows, and
       ``tests/test_platform.py`` holds it to the widest cell's LEF.
       signoff's routed check passes on le4, whose TLFF sits in an inner
       row between two taps.
   * - S5
     - minor
     - No data sum lies one unit below T = 0, 3 or 7, so a below figure over
       every code had to skip or fail.
     - The below figure takes the largest data sum below T, over every code
       that has one.
     - ``tests/test_tlff_post.py`` (the T = 0 case and the below cases of
       every other code).
