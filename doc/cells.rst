.. -----------------------------------------------------------------------------
.. cells.rst   datasheet of LUTMUX4, BUF, TIE and the fillers
.. -----------------------------------------------------------------------------

=====================================
LUT multiplexer, buffer, tie and fill
=====================================

1. egret__lutmux4_1
-------------------

1.1 Function
~~~~~~~~~~~~

``egret__lutmux4_1`` is the data path of the fabric's LUTs. It selects one of
A0 to A3 by S0 and S1:

.. code-block:: text

   Z = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)

Each of A0 to A3 drives an inverter inside the cell, and only that inverter
drives the transmission-gate tree. A weak configuration latch on an A input
therefore sees one small gate and never has to charge the tree. The first
level of the tree selects on S0 into the nodes m01 and m23, and the second
level selects on S1 into mz. The complements of S0 and S1 are made inside the
cell. mz carries the complement of the selected input, and an output inverter
restores both its level and its polarity.

In a first-level multiplexer the A inputs are configuration bits that do not
switch. In the second level of a LUT4 they are the outputs of the first level,
so the A-to-Z arcs lie on the LUT's critical path and are characterised like
the S-to-Z arcs.

1.2 Ports
~~~~~~~~~

The table below lists the ports in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A0, A1, A2, A3
     - input
     - data, selected by S1 and S0 as 00, 01, 10, 11
   * - S0, S1
     - input
     - select, first and second level
   * - VGND, VPWR
     - supply
     - ground and power
   * - VNB, VPB
     - supply
     - substrate and n-well, tied by ``egret__tap_1`` in the row
   * - Z
     - output
     - selected input, buffered

1.3 Devices
~~~~~~~~~~~

Every device is one finger with l = 0.15 um. The table below gives the widths
of each group.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - nfet_01v8 w (um)
     - pfet_01v8_hvt w (um)
   * - select complements
     - 2 inverters
     - 0.42
     - 0.64
   * - input inverters
     - 4 inverters
     - 0.42
     - 0.64
   * - first level
     - 4 transmission gates
     - 0.42
     - 0.64
   * - second level
     - 2 transmission gates
     - 0.42
     - 0.64
   * - output
     - 1 inverter
     - 0.64
     - 1.00

1.4 Layout
~~~~~~~~~~

The cell is 33 sites (15.18 um) wide. Each pair of transmission gates that
feeds one node shares an nMOS and a pMOS diffusion of two fingers, and every
source-drain region is strapped in li1 from the nMOS to the pMOS. The nMOS
and pMOS gates of one column carry different selects, so they are contacted
apart. The nMOS gates are contacted in the template's gate row (y = 1.90 um).
The pass pMOS sit higher than the template's pMOS (diffusion from
y = 2.42 um) and take their contacts above the diffusion at y = 3.38 um, so
that their poly clears the nMOS contacts of the gate row. The select nets
run on met2 trunks below the gate row for the nMOS gates and above it for
the pMOS gates, and m01, m23 and mz run on met2 as well.

1.5 Measured figures
~~~~~~~~~~~~~~~~~~~~

The figures below come from ``python -m egret.char egret__lutmux4_1`` on the
netlist that ``signoff extract`` writes, on the code of commit afe6a84.
Delays and slews are taken at the middle of the grid (input slew 0.2 ns, load
12 fF). Each entry of the Liberty tables is the largest over every side state
that lets the pin reach Z, simulated at that entry. S0 and S1 reach Z in
either sense, so their arcs are non-unate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A0 to Z rise / fall (ps)
     - 359 / 470
     - 586 / 739
     - 258 / 326
   * - A3 to Z rise / fall (ps)
     - 343 / 458
     - 555 / 717
     - 248 / 320
   * - S0 to Z rise / fall (ps)
     - 508 / 475
     - 779 / 748
     - 386 / 335
   * - S1 to Z rise / fall (ps)
     - 386 / 334
     - 569 / 533
     - 302 / 234
   * - Z slew rise / fall, from A0 (ps)
     - 156 / 120
     - 224 / 175
     - 133 / 94
   * - A0 to A3 capacitance (fF)
     - 1.82 to 1.86
     - 1.77 to 1.81
     - 1.85 to 1.89
   * - S0 / S1 capacitance (fF)
     - 8.47 / 5.21
     - 8.99 / 5.16
     - 8.51 / 5.24
   * - leakage, mean of 64 states (pW)
     - 17.2
     - 45.8
     - 48.9

Away from the middle of the grid another state can be the slowest. With a
slow S1, the second-level nMOS that S1 gates holds mz on m23 until S1 falls
to its threshold. On a falling S1 of 1.5 ns into 0.5 fF, with A2 high and A0
low, mz crosses half the supply when S1 is at 0.49 V, and Z falls 609 ps
after S1 at tt and 804 ps at ss, although this state is the faster one at the
middle of the grid.

2. egret__buf_1
---------------

``egret__buf_1`` is a non-inverting buffer of two inverters (X = A), which
the block flow needs for repair and fanout. The first stage is 0.42 and
0.64 um wide, the second 0.64 and 1.00 um, all at l = 0.15 um. The cell is
5 sites (2.30 um) wide.

The table below lists the ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - data
   * - VGND, VNB, VPB, VPWR
     - supply
     - as in ``egret__lutmux4_1``
   * - X
     - output
     - A, buffered

The figures below come from ``python -m egret.char egret__buf_1`` on the
extracted netlist, on branch work/cells11 at commit 61f9e70, at an input slew
of 0.2 ns and a load of 12 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A to X rise / fall (ps)
     - 197 / 209
     - 290 / 279
     - 149 / 164
   * - X slew rise / fall (ps)
     - 143 / 66
     - 197 / 100
     - 127 / 49
   * - A capacitance (fF)
     - 1.78
     - 1.74
     - 1.81
   * - leakage, mean of 2 states (pW)
     - 2.8
     - 8.0
     - 8.4

3. egret__tie_1
---------------

``egret__tie_1`` holds HI at VPWR and LO at VGND, each through a device and
never by a rail wired to a pin. The pull-up pMOS drives HI with its gate on
LO, and the pull-down nMOS drives LO with its gate on HI (both 0.42 um by
0.15 um). With no path between the rails, the only operating point has HI
high and LO low, and neither output is a gate tied to a rail. The cell is
4 sites (1.84 um) wide. Its LEF gives CLASS CORE, with HI and LO as
outputs, as the kit's combined tie cell (``sky130_fd_sc_hd__conb_1``) does.

The table below lists the ports in the schematic's order, which is that of
the kit's cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VGND, VNB, VPB, VPWR
     - supply
     - as in ``egret__lutmux4_1``
   * - HI
     - output
     - constant 1
   * - LO
     - output
     - constant 0

The cell has no timing arc. ``python -m egret.char egret__tie_1`` checks that
the operating point of the extracted netlist puts HI and LO within 10 % of
their rails at every corner, and it gives a leakage below 0.1 fW, because
neither device has a voltage across it and the extracted netlist holds no
well diode.

4. Fillers
----------

``egret__fill_1``, ``egret__fill_2``, ``egret__fill_4`` and ``egret__fill_8``
are 1, 2, 4 and 8 sites wide. They hold no device. Each carries the rails,
the n-well and the nsdm, psdm, hvtp and npc bands across the gap, so the
wells and implants of a row stay continuous. Their ports are VGND, VNB, VPB
and VPWR, which join nothing inside the cell. Their LEF class is
CORE SPACER, as for the kit's fill cells, and the Liberty lists them as
physical cells with their area, like the tap (whose class is CORE WELLTAP).

5. Sign-off
-----------

The sign-off of these cells was run on branch work/cells11 with the views
that ``make lib verilog`` and ``make views`` wrote from the runs named above.
The table below gives the items that passed for each cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - drc, lvs, pex, lef, original, abutment
     - logic
     - liberty
     - arcs
   * - egret__lutmux4_1
     - pass
     - 6 of 6
     - 16 of 16
     - 110 of 110
   * - egret__buf_1
     - pass
     - 6 of 6
     - 16 of 16
     - 39 of 39
   * - egret__tie_1
     - pass
     - 12 of 12
     - 15 of 15
     - no arc
   * - fillers
     - pass, but original does not compare a cell without devices
     - no output
     - 9 of 9 each
     - no arc

The command was ``signoff run signoff/egret.toml --only
drc,lvs,pex,lef,original,abutment,logic,liberty,arcs``. Its one open item is
the TLFF's CLK-to-QN rise at tt, which stands in ``signoff/pending``.
signoff does not simulate the tie's leakage again, so
``tests/test_char_cells.py`` compares it with the hand value of zero.
