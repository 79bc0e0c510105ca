# egret standard cells for SKY130

egret is a standard-cell library for the SKY130 process, made for the leaf cells of an embedded FPGA fabric whose leakage matters most while the fabric sleeps. Every cell is drawn by Python PCells on a 12-track template of its own (site `egret12t`, 0.46 by 4.08 um) and built only from those PCells. The central cell is `egret__tlff_1`, the threshold-logic flip-flop of "A CMOS flip-flop featuring embedded Threshold logic functions" (Section II), which stores Q+ = (D0 + 3 D1 + 4 D2) >= (T0 + 3 T1 + 4 T2).

## 1. Cells

The table below lists the cells that are drawn now. The datasheet sections in `doc/` give their function, ports and sizes.

| cell | function | width (sites) |
|---|---|---|
| `egret__tlff_1` | threshold-logic flip-flop | 111 |
| `egret__cfglat_1` | configuration latch, transparent while G is high | 17 |
| `egret__inv_1` | inverter | 3 |
| `egret__tap_1` | well and substrate tap | 1 |

The CFGLAT leaks at most 0.455 times as much as the kit's `sky130_fd_sc_hd__dlxtp_1` in any held state, the worst case being at ss. Its datasheet is `doc/cfglat.rst`. Every other cell of the plan, and every bench and fault of the specification, is listed in `signoff/pending` until it is built. Liberty at the three corners of the specification is in `lib/`, and Verilog models with `specify` delays are in `verilog/` (section 6). The tap is in the Liberty as a physical cell with its area only.

The TLFF is a StrongARM comparator whose banks are driven from inside the cell. On the netlist that `signoff extract` writes it decides all 64 codes right at the three corners, and the specification's margin rows pass, over mismatch too (`doc/tlff.rst`, section 7). Two limits stay open in `signoff/pending`. The decisions at the lowest thresholds carry up to 16.5 units of current, and under mismatch 4 of 30 samples decide the T = 0 tie wrong and 7 of 30 the sum of 0 against T = 1, so only T = 7 and T = 8 are dependable over mismatch. Its setup plus clock-to-Q is 1.71 times that of the kit's and4_1 and dfxtp_1 at tt, against the bound of 0.8 (`doc/tlff.rst`, section 8).

## 2. Use

Two commands do all set-up on a fresh machine of the project's kind (Debian with the kit under `$PDK_ROOT` and the EDA tools on `PATH`):

    make         # installs the Python packages into .venv, then builds every view
    make test    # builds as above, then runs the unit tests and signoff

`make` writes only under `build/`: GDS in `build/gds/`, LEF in `build/lef/`, the extracted netlists in `build/extracted/`, the characterisation results in `build/char/`, Liberty in `build/lib/` and the Verilog models with delays in `build/verilog/`. The committed views in `lef/`, `lib/` and `verilog/` are copied from `build/` by `make views`, which CI never runs, so that the sign-off's comparison of committed and rebuilt views can fail. CI checks that the build leaves them untouched. `bash .ci/run` installs what the build uses (Debian packages where a tool is missing, Python packages into `.venv`) and runs `make test`, printing the time of each step.

## 3. Sign-off

The project needs the `signoff` command of this machine (`signoff help`). `make test` runs `signoff run signoff/egret.toml`, whose configuration includes the locked specification `signoff/egret.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, which CI prints. A row keyed `unbuilt:KIND:NAME` names a cell, bench, fault or case of the specification that is not built yet.

## 4. Layout stack and fallbacks

The PCells in `egret/pcells.py` are built on PDKMaster 0.12.1 and c4m-pdk-sky130 0.2.7. The rule values come from the technology that c4m-pdk-sky130 defines (`egret/tech.py`), and the transistor bodies, diffusion contacts, poly contacts and via arrays are laid out by PDKMaster's primitive layouts and exported with `pdkmaster.io.klayout`. Where PDKMaster cannot draw what the kit's Magic and KLayout rules need, the PCells draw with `klayout.db` instead. The table below records each fallback and the failure behind it.

| what | failure in PDKMaster or c4m-pdk-sky130 | fallback |
|---|---|---|
| npc over poly contacts | no npc layer (95/20) is drawn, so every poly contact is open in Magic's extraction and the kit cell fails licon.9 + psdm.5a | klayout.db rectangles enclosing each poly licon by 0.1 um, and an npc band across each cell |
| tap diffusion | `difftap` is exported on 65/20 only, which Magic reads as diffusion rather than tap | tap shapes on 65/44 drawn with klayout.db |
| n-well of a narrow `pfet_01v8_hvt` | the primitive layout encloses the diffusion by 0.18 um only, under the n-well's minimum width of 0.84 um (nwell.1) for w below 0.48 um | the well is grown with klayout.db, and each cell carries an n-well band |
| diffusion contact enclosure | the licon rule on `difftap` uses the tap value of 0.12 um (licon.7) in both directions | PDKMaster's via layout is called with the diffusion values of 0.04 and 0.06 um (licon.5a, licon.5c) |
| rules PDKMaster does not carry | licon.9 + psdm.5a (0.235 um), licon.14, npc enclosure, li.6 and m1.6 areas | the values are kept in `egret.tech.Rules` with their rule names |
| template, wiring and pins | c4m-flexcell's canvas is a different template | rails, bands, wires and pins are drawn with klayout.db in `egret/template.py` |

## 5. Cell layout

Every cell sits on the `egret12t` template of `egret/template.py`: rails of li1 and met1 on both edges, the n-well over the upper half, nsdm, psdm, hvtp and npc drawn as bands across the cell, and met1 signal pins on the vertical tracks. Gates are contacted in one poly-contact row at y = 1.90 um. The CFGLAT adds a second row at y = 1.35 um for its nMOS, so that a gate column can carry a different gate on each strip (`doc/cfglat.rst`, section 8). Inside a cell, wiring runs in li1 and met1 and, in the TLFF, on met2 trunks along x.

The TLFF is the one cell wider than the 64 sites that a tapless cell may take, because signoff's DRC places every row cell between two `egret__tap_1` and Magic's LU.2 and LU.3 allow 15 um from any diffusion to a tap. It therefore carries two columns of substrate and well taps in each half, tied to VPWR and VGND, and has no VPB or VNB pin (`Frame(bodies=False)`). The comparator is mirror-symmetric about the cell's centre, because the threshold half is drawn once as a part of the frame and placed again mirrored as the data half. The cell is 111 sites (51.06 um) wide.

## 6. Characterisation

`python -m egret.char` characterises the cells on the netlists that `signoff extract` writes, with the kit's models from `libs.tech/combined`, at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. Each cell and corner runs in its own process and run folder (`build/char/runs/`), which drives one single-threaded ngspice in pipe mode, so the models load once and every table is swept by altering sources. Every transient is bounded by a count of time points (`stop after`), and an error line, a garbled value or an ngspice that ends fails the cell without writing its result. `python -m egret.char.liberty` writes one Liberty file per corner, and `python -m egret.verilog` the Verilog models with `specify` delays from the typical Liberty (the middle entry of each table).

The measurements follow the definitions of the table below.

| figure | definition |
|---|---|
| delay, slew | 50 % of the swing; slew 20 to 80 %, driven by a straight ramp; 5 slews (0.01 to 1.5 ns) by 5 loads (0.5 to 100 fF) |
| TLFF capture | the clock falls, stays low for 2.5 ns and rises; the stored value and the evaluated comparator are set at the operating point before the fall |
| TLFF side state | the largest delay and slew at each grid point over the states that were slowest at the middle of the grid, from a survey of all 64 input states |
| setup, hold | least offset at which clock-to-Q is at most 10 % above its value with early data; a bracket narrowed by two offset copies of the cell in each transient to 2 ps, then interpolated; data and clock edges of the same slew; D0 to D2 at clock slews of 0.01, 0.2 and 1.5 ns, T0 to T2 at 0.05 ns |
| constraint side state | first the decisive state with the slowest capture; every other decisive state is then tried at the offset found, and the one that fails there, if any, is searched instead |
| leakage | `.op` of every held state (128 with the clock low, 64 with it high), gmin and abstol of 1e-15 |
| output energy | supply energy over the clock edge, less the same edge with no change, leakage and the load's C V^2, split evenly between Q and QN |
| input energy | supply energy of each input edge with the clock held low, and with it held high, as two tables (`when` !CLK and CLK) |
| pin capacitance | charge into the pin over the swing, at the middle slew |
| CFGLAT | G to Q and QN on a write and D to Q and QN with G high, on the grid above; setup and hold of D to G falling and the high width of G at one point (0.05 ns, 3 fF), by bisection to 1 ps; held states with latch_n clamped at its rail |

Two points differ from the plain method, because ngspice left the TLFF's NOR latch at its metastable point. A capture starts from the stored value set by `.ic` on the latch and comparator nets, which hold through the operating point, instead of a `.nodeset` and a preset clock edge. A held state's leakage is taken with its bistable nets (the latch, and with the clock high the comparator) held at their rails by sources whose power is counted, which at tt agrees with a `.nodeset` operating point within 2 % (`tests/test_char.py`). With `.nodeset` alone the operating point at ff put the latch at mid-rail.

## 7. Repository

The repository is arranged as the table below shows.

| path | contents |
|---|---|
| `egret/` | technology rules, PCells, template, cell generators, LEF writer, Verilog generator |
| `egret/char/` | the characteriser and the Liberty writer |
| `cells/` | hand-written schematics (`CELL.spice`) and functional models (`CELL.v`) |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog models with delays, made by `make views` |
| `signoff/` | the configuration, the locked specification and the pending list |
| `doc/` | datasheet sections and the design review table |
| `tests/` | unit tests of the PCells, the template, the LEF, Liberty and Verilog writers, the characteriser, the device sizes and the benches' post-processing |
| `benches/` | the sign-off's benches (`tlff_sweep`, `tlff_margin`, `cfglat_leakage`, `tlff_cfglat_drive`) with their post-processing, and the TLFF and CFGLAT timing benches |
| `benches/dev/` | design aids, not part of the sign-off |
