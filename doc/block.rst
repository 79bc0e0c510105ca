.. -----------------------------------------------------------------------------
.. block.rst   datasheet of the le4 block
.. -----------------------------------------------------------------------------

=========================
le4 logic element block
=========================

1. Function
-----------

``le4`` is one logic element of the fabric. A LUT4 of five
``egret__lutmux4_1`` cells reads a truth table held in sixteen
``egret__cfglat_1`` latches, and its output drives D2 of an
``egret__tlff_1``. The two fabric inputs B[0] and B[1] drive D0 and D1, and
three more CFGLATs hold the threshold bits T0 to T2, so that on each rising
edge of CLK

.. code-block:: text

   Q+ = (B[0] + 3 B[1] + 4 LUT(I)) >= (T0 + 3 T1 + 4 T2)

where LUT(I) is bit I[3:0] of the truth table. The first-level LUTMUX4 m
selects table bit 4 m + 2 I[1] + I[0], and the second level selects among
the four first-level outputs by I[3] and I[2]. The netlist is written by
hand in ``block/le4.v`` and is placed and routed as it stands.

The block places every row cell of the library. The table below gives the
cells and their count.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Use
   * - ``egret__cfglat_1``
     - 19
     - truth table (16) and threshold (3)
   * - ``egret__lutmux4_1``
     - 5
     - LUT4
   * - ``egret__tlff_1``
     - 1
     - output register
   * - ``egret__buf_1``
     - 4
     - configuration data lines
   * - ``egret__inv_1``
     - 5
     - frame strobes
   * - ``egret__tie_1``
     - 1
     - placed with its outputs unloaded, because every input of le4 is driven
   * - ``egret__tap_1``
     - per row
     - checkerboard and row ends (section 4)
   * - ``egret__fill_1`` to ``_8``
     - per row
     - every empty site

2. Ports
--------

The table below lists the ports of ``le4``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock of the TLFF, sampled on the rising edge
   * - I[3:0]
     - input
     - LUT inputs
   * - B[1:0]
     - input
     - data inputs of weight 1 and 3
   * - CD[3:0]
     - input
     - configuration data, one line per latch column
   * - CSN[4:0]
     - input
     - frame strobes, asserted low
   * - Q, QN
     - output
     - TLFF outputs

3. Configuration
----------------

The latches form five frames of four columns. Frame f (f = 0 to 3) holds
table bits 4 f to 4 f + 3 in columns 0 to 3, and frame 4 holds T0 to T2 in
columns 0 to 2. Its column 3 has no latch. A frame is written by driving
CD[3:0] and asserting CSN[f] low, which opens the frame's latches through an
inverter. Each data line passes through one BUF to the latches of its
column, five in columns 0 to 2 and four in column 3.

T0 to T2 have setup and hold to CLK like any data input of the TLFF, and a
table bit reaches D2 through the LUT. Writes are therefore allowed only while
CLK is low or stopped. ``block/le4.sdc`` states this with a second clock,
``strobe``, defined at the outputs of the strobe inverters and high from 7 to
9 ns of the 10 ns cycle, while CLK is low from 5 to 10 ns. CD settles within
1 ns of the falling edge of CLK, so a write is timed into the latches before
they open and on through them to the next rising edge of CLK. CSN carries no
input delay of its own, because the strobe clock starts at its inverters. The
table below gives the constraints.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - CLK period
     - 10 ns, uncertainty 0.1 ns
   * - strobe (at ``strobe_inverter_*/Y``)
     - 10 ns, high from 7 to 9 ns, uncertainty 0.1 ns
   * - I, B input delay
     - 0.5 to 2.0 ns after the rising edge of CLK
   * - CD input delay
     - 0.2 to 1.0 ns after the falling edge of CLK
   * - Q, QN output delay
     - 0 to 2.0 ns
   * - input driver, output load
     - ``egret__buf_1``, 5 fF

The minimum delay of I and B stands for the clock-to-Q of the TLFF of another
logic element. The testbench of section 6 writes in the same order, CD first
and the strobe 2 ns later.

4. Platform
-----------

``platform/egret12t/`` is the OpenROAD-flow-scripts platform of the library.
The project's Makefile hands it the cell list (``EGRET_CELLS``) and the
project root (``EGRET_ROOT``). The technology LEF and the merged cell LEF are
written by ``python -m egret.platform`` into ``build/platform/``. The
technology LEF is the kit's ``sky130_fd_sc_hd__nom.tlef`` with its sites
replaced by ``egret12t``. Its li1, met1 and met2 pitches and offsets are
those of the template's pin tracks, which ``egret.platform`` checks before it
writes the file. The table below lists every key that the platform sets.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - ``PROCESS``
     - 130
   * - ``TECH_LEF``
     - ``build/platform/egret12t.tlef``
   * - ``SC_LEF``
     - ``build/platform/egret12t_cells.lef``, the cells of ``build/lef/``
   * - ``LIB_FILES``
     - ``lib/egret__tt_025C_1v80.lib``
   * - ``GDS_FILES``
     - ``build/gds/CELL.gds`` of every cell
   * - ``DONT_USE_CELLS``
     - the tap and the fillers
   * - ``FILL_CELLS``
     - ``egret__fill_1``, ``_2``, ``_4``, ``_8``
   * - ``TAP_CELL_NAME``, ``TAPCELL_TCL``
     - ``egret__tap_1``, ``tapcell.tcl``
   * - ``TIEHI_CELL_AND_PORT``, ``TIELO_CELL_AND_PORT``
     - ``egret__tie_1`` HI and LO
   * - ``MIN_BUF_CELL_AND_PORTS``, ``ABC_DRIVER_CELL``, ``CTS_BUF_LIST``
     - ``egret__buf_1`` A X
   * - ``ABC_LOAD_IN_FF``
     - 5
   * - ``LATCH_MAP_FILE``
     - ``cells_latch.v``, a positive latch onto ``egret__cfglat_1``
   * - ``CLKGATE_MAP_FILE``
     - ``cells_clkgate.v``, a wire, because the library has no clock gate
   * - ``ADDER_MAP_FILE``
     - empty
   * - ``PLACE_SITE``
     - ``egret12t``
   * - ``IO_PLACER_H``, ``IO_PLACER_V``
     - met3, met2
   * - ``PDN_TCL``
     - ``pdn.tcl``: met1 rails over the cell rails, met4 stripes of 1.6 um
       every 27.14 um, block supply pins on met4
   * - ``MAKE_TRACKS``
     - ``make_tracks.tcl``: li1 and met2 at 0.46 um from 0.23 um, met1 at
       0.34 um from 0.17 um, met3 to met5 at the kit's pitches
   * - ``PLACE_DENSITY``
     - 0.60 (the block sets 0.55)
   * - ``MIN_ROUTING_LAYER``, ``MAX_ROUTING_LAYER``
     - met1, met4
   * - ``MIN_CLK_ROUTING_LAYER``
     - met3
   * - ``VIA_IN_PIN_MIN_LAYER``, ``VIA_IN_PIN_MAX_LAYER``
     - met1, met2 (see below)
   * - ``FASTROUTE_TCL``, ``setRC.tcl``, ``RCX_RULES``, ``KLAYOUT_TECH_FILE``
     - the flow's own sky130hd files, which describe the same kit layers
   * - ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``, ``IR_DROP_LAYER``
     - VPWR 1.8, VGND 0.0, met1

``supplies.tcl`` connects VPWR and VPB to VPWR and VGND and VNB to VGND. The
flow's Liberty is the typical corner, and the report of section 5 reads all
three. The flow's own ``make lvs`` is not used, so ``CDL_FILE`` and the
KLayout LVS and DRC keys are not set. DRC and LVS of the block are
``signoff``'s routed check.

``tapcell.tcl`` places ``egret__tap_1`` in a checkerboard with a distance of
26 um. An inner row gets a tap every 113 sites (51.98 um), and the next row is
shifted by half that pitch, so the gap of 51.52 um between two taps holds the
TLFF (51.06 um), and no diffusion lies more than 13.1 um along the row from a
tap in its own row or in the row that shares its well. The rows at the top and
bottom of the core have one neighbour only and get a tap every 26 um, where
the TLFF does not fit. A tap also ends every row on both sides, because the
checkerboard alone leaves the first 26 um of a row untapped.

The TLFF's CLK pin lies under the cell's own met2 bars, so no via from met2
can land beside it. The platform lets the router place its via inside the met1
pin and on the pin's own met2, which the LEF gives as pin geometry. Without
that, detailed routing of le4 ended with one short or one met1 spacing error
inside the TLFF after 64 iterations. The cells' LEF also lists their contacts
and vias as obstructions, so that a via of the router keeps its spacing to a
via of the cell.

The library has no antenna diode, so the flow's antenna repair after global
routing runs and can only report. Every signal pin of the LEF carries the
gate or diffusion area that ``egret.lef`` reads from the layout, so the
flow's ``check_antennas`` judges every net.

5. Place and route
------------------

``make block`` runs the flow from a clean ``build/block/orfs`` and copies
``6_final.odb``, ``6_final.gds`` and the routed netlist ``6_final.v`` into
``build/block/``. The netlist is read as written (``SYNTH_NETLIST_FILES``),
and ``block/keep.tcl`` marks every net and instance dont_touch after the
supplies are connected, so the resizer neither buffers nor resizes it, and
ports are not buffered. Every tool runs on one thread, and the step prints
its time. The die is 119.6 by 32.64 um with six rows of 240 sites. The
table below lists the keys that ``block/config.mk`` sets.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - ``DESIGN_NAME``, ``SYNTH_NETLIST_FILES``, ``SDC_FILE``
     - le4, ``block/le4.v``, ``block/le4.sdc``
   * - ``DIE_AREA``, ``CORE_AREA``
     - 0 0 119.6 32.64, 4.6 4.08 115.0 28.56
   * - ``NUM_CORES``
     - 1
   * - ``PLACE_DENSITY``
     - 0.55
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``
     - 0, 0
   * - ``SKIP_LAST_GASP``, ``SKIP_CTS_REPAIR_TIMING``, ``SKIP_INCREMENTAL_REPAIR``
     - 1, 1, 1
   * - ``TNS_END_PERCENT``
     - 100
   * - ``CTS_ARGS``
     - a tree for CLK only, so the strobe inverters stay as written
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/keep.tcl``
   * - ``REMOVE_ABC_BUFFERS``, ``DONT_BUFFER_PORTS``
     - 1, 1

``block/report.py`` reads the routed database and the flow's extracted
parasitics (``6_final.spef``, OpenRCX with the sky130hd rules) with the
Liberty of all three corners, and writes ``build/block/report.txt``. It also
measures, for every cell with body pins, the largest distance along the row
from the cell to a tap of its own row or of the row that shares each of its
wells, and fails the step above 15 um. ``block/picture.py`` draws
``build/block/le4.png`` with KLayout.

6. Function check
-----------------

``python -m egret.blockcheck`` simulates the routed netlist, fillers and taps
included, with the cells' functional models (``cells/CELL.v``) in Icarus
Verilog. The testbench ``block/le4_tb.v`` writes each of eight fixed
configurations frame by frame with CLK low, then clocks the TLFF through all
64 values of I and B and compares Q and QN with the function of section 1. The
eight truth tables include AND4, OR4 and XOR4 and one in which bits 1 and 2 of
every nibble differ, and the thresholds cover T = 0, 1, 3, 4, 5, 7 and 8. A
wrong select order, exchanged B or T weights, a strobe on the wrong frame or a
missing strobe inversion each fail the check (``tests/test_blockcheck.py``).

7. Results
----------

The figures below come from ``make block`` at commit 8753a0d, with the
committed Liberty of every cell. The table below gives the figures of
``build/block/report.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die area
     - 3903.74 um2 (119.6 by 32.64 um)
   * - core area
     - 2702.59 um2
   * - cells (taps and fillers aside)
     - 35, 1197.40 um2
   * - taps
     - 52.55 um2
   * - utilisation (cells and taps over the core)
     - 46.3 %
   * - tap reach along the row
     - 13.11 um
   * - signal wire length
     - 1335.3 um
   * - worst setup and hold slack at tt_025C_1v80
     - 0.557 ns, 0.141 ns
   * - worst setup and hold slack at ss_100C_1v60
     - 0.330 ns, 0.007 ns
   * - worst setup and hold slack at ff_n40C_1v95
     - 0.605 ns, 0.201 ns

The flow took 62 s, detailed routing ended with no violation, and
``check_antennas`` found no net or pin violation. The function check passed
all 8 configurations in 512 cycles. ``signoff run signoff/egret.toml --only
routed`` passed every item of the routed check: every row cell is placed as
drawn, and the GDS is clean in the kit's KLayout deck and in Magic's DRC and
matches in LVS. ``build/block/le4.png`` is the picture of that run.

At tt and ff the worst setup path is a write of CD into a table latch, which
arrives 0.56 ns (tt) and 0.60 ns (ff) before the latch opens. At ss it is the
path from a table latch through both LUT levels to D2 of the TLFF (0.33 ns),
which has 1.36 ns at tt. The worst hold path runs from B[0] to the TLFF, with
7 ps at ss.
