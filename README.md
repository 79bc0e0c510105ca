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
| `egret__lutmux4_1` | 4-to-1 LUT multiplexer, transmission-gate tree with input inverters | 33 |
| `egret__buf_1` | buffer | 5 |
| `egret__tie_1` | tie-high and tie-low outputs | 4 |
| `egret__fill_1`, `_2`, `_4`, `_8` | filler | 1, 2, 4, 8 |

At the three corners of the specification the CFGLAT leaks at most 0.455 times as much as the kit's `sky130_fd_sc_hd__dlxtp_1` in any held state, the worst case being at ss. With slow nMOS and fast pMOS, hot and at the high supply, it leaks more than the kit latch. Its datasheet is `doc/cfglat.rst`. Every other cell of the plan, and every bench and fault of the specification, is listed in `signoff/pending` until it is built. Liberty at the three corners of the specification is in `lib/`, and Verilog models with `specify` delays are in `verilog/` (section 6). The tap and the fillers are in the Liberty as physical cells with their area only.

The TLFF is a StrongARM comparator whose banks are driven from inside the cell. On the netlist that `signoff extract` writes it decides all 64 codes right at the three corners, and the specification's margin rows pass, over mismatch too (`doc/tlff.rst`, section 7). Two limits stay open in `signoff/pending`. The decisions at the lowest thresholds carry up to 16.5 units of current, and under mismatch 4 of 30 samples decide the T = 0 tie wrong and 7 of 30 the sum of 0 against T = 1, so only T = 7 and T = 8 are dependable over mismatch. Its setup plus clock-to-Q is 1.75 times that of the kit's and4_1 and dfxtp_1 at tt (bench `tlff_kit`), against the bound of 0.8, and it draws 4.1 times their energy per cycle at 10 % data activity (`doc/tlff.rst`, section 8).

## 2. Use

Two commands do all set-up on a fresh machine of the project's kind (Debian with the kit under `$PDK_ROOT` and the EDA tools on `PATH`):

    make         # installs the Python packages into .venv, then builds every view
    make test    # builds as above, then runs the unit tests, the hvtp.3 check and signoff

`make` writes only under `build/`: GDS in `build/gds/` (the PCell gallery's too), the gallery's schematics and models in `build/gallery/`, LEF in `build/lef/`, the extracted netlists in `build/extracted/`, the characterisation results in `build/char/`, Liberty in `build/lib/` and the Verilog models with delays in `build/verilog/`. The committed views in `lef/`, `lib/` and `verilog/` are copied from `build/` by `make views`, which CI never runs, so that the sign-off's comparison of committed and rebuilt views can fail. CI checks that the build leaves them untouched. `make` also places and routes the block `le4` with OpenROAD-flow-scripts on the project's platform `platform/egret12t/`, and writes the routed database, its GDS, a report and a picture into `build/block/` (`doc/block.rst`). `bash .ci/run` installs what the build uses (Debian packages where a tool is missing, Python packages into `.venv`) and runs `make test`, printing the time of each step.

## 3. Sign-off

The project needs the `signoff` command of this machine (`signoff help`). `make test` runs `signoff run signoff/egret.toml`, whose configuration includes the locked specification `signoff/egret.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, which CI prints. A row keyed `unbuilt:KIND:NAME` names a cell, bench, fault or case of the specification that is not built yet.

Neither of the decks that signoff's DRC runs checks the kit's rule hvtp.3, which asks that hvtp enclose each pfet gate that it marks by 0.18 um: the kit's KLayout deck carries hvtp.1 and hvtp.2, and Magic's rules hvtp.4. The project's own check stands in for it. `make test` runs `make hvtp`, which is `python -m egret.hvtp` on the GDS of every cell, of the PCell gallery and of the routed block `le4`. It fails on an enclosure under 0.18 um, on a gate that hvtp covers only in part, on a file that it can't read and on a run in which no file has a pfet gate. A gate is diffusion under poly inside the n-well. The check is the project's, not signoff's, and its pass is not a signoff item.

## 4. Layout stack and fallbacks

The PCells in `egret/pcells.py` are built on PDKMaster 0.12.1 and c4m-pdk-sky130 0.2.7. The rule values come from the technology that c4m-pdk-sky130 defines (`egret/tech.py`), and the transistor bodies, diffusion contacts, poly contacts and via arrays are laid out by PDKMaster's primitive layouts and exported with `pdkmaster.io.klayout`. Where PDKMaster cannot draw what the kit's Magic and KLayout rules need, the PCells draw with `klayout.db` instead. The table below records each fallback and the failure behind it.

| what | failure in PDKMaster or c4m-pdk-sky130 | fallback |
|---|---|---|
| npc over poly contacts | no npc layer (95/20) is drawn, so every poly contact is open in Magic's extraction and the kit cell fails licon.9 + psdm.5a | klayout.db rectangles enclosing each poly licon by 0.1 um, bridged where two lie nearer than npc.2 (0.27 um), and an npc band across each cell |
| tap diffusion | `difftap` is exported on 65/20 only, which Magic reads as diffusion rather than tap | tap shapes on 65/44 drawn with klayout.db |
| n-well of a narrow `pfet_01v8_hvt` | the primitive layout encloses the diffusion by 0.18 um only, under the n-well's minimum width of 0.84 um (nwell.1) for w below 0.48 um | the well is grown with klayout.db, and each cell carries an n-well band |
| diffusion contact enclosure | the licon rule on `difftap` uses the tap value of 0.12 um (licon.7) in both directions | PDKMaster's via layout is called with the diffusion values of 0.04 and 0.06 um (licon.5a, licon.5c) |
| hvtp of `pfet_01v8_hvt` | the primitive layout draws hvtp as it draws psdm, 0.125 um past the diffusion, so each gate, which ends on the diffusion's edge, is enclosed by 0.125 um against hvtp.3 (0.18 um); c4m-pdk-sky130 gives hvtp the gate enclosure of every implant, 0.07 um | the PCell adds a klayout.db rectangle of hvtp that reaches 0.18 um past the gates' ends and at least 0.18 um past the outer gates' sides |
| rules PDKMaster does not carry | licon.9 + psdm.5a (0.235 um), licon.14, npc enclosure, li.6 and m1.6 areas | the values are kept in `egret.tech.Rules` with their rule names |
| template, wiring and pins | c4m-flexcell's canvas is a different template | rails, bands, wires and pins are drawn with klayout.db in `egret/template.py` |

## 5. Cell layout

Every cell sits on the `egret12t` template of `egret/template.py`: rails of li1 and met1 on both edges, the n-well over the upper half, nsdm, psdm, hvtp and npc drawn as bands across the cell, and met1 signal pins on the vertical tracks. Gates are contacted in one poly-contact row at y = 1.90 um, except the pass pMOS of LUTMUX4, whose gates carry other selects than the nMOS below them. They are raised and contacted above their diffusion at y = 3.38 um (`doc/cells.rst`, section 1.4). The CFGLAT adds a second row at y = 1.35 um for its nMOS, so that a gate column can carry a different gate on each strip (`doc/cfglat.rst`, section 8). Inside a cell, wiring runs in li1 and met1 and, in the TLFF and LUTMUX4, on met2 trunks along x.

The TLFF is the one cell wider than the 64 sites that a tapless cell may take, because signoff's DRC places every row cell between two `egret__tap_1` and Magic's LU.2 and LU.3 allow 15 um from any diffusion to a tap. It therefore carries two columns of substrate and well taps in each half, tied to VPWR and VGND, and has no VPB or VNB pin (`Frame(bodies=False)`). The comparator is mirror-symmetric about the cell's centre, because the threshold half is drawn once as a part of the frame and placed again mirrored as the data half. The cell is 111 sites (51.06 um) wide.

## 6. Characterisation

`python -m egret.char` characterises the cells on the netlists that `signoff extract` writes, with the kit's models from `libs.tech/combined`, at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. Each cell and corner runs in its own process and run folder (`build/char/runs/`), which drives one single-threaded ngspice in pipe mode, so the models load once and every table is swept by altering sources. Every transient is bounded by a count of time points (`stop after`), and an error line, a garbled value or an ngspice that ends fails the cell without writing its result. One exception is made, because ngspice can stall on a vanishing time step where a time point lands just short of a breakpoint. A transient that stops with a timestep too small is run once more with its largest step 2 % shorter, and a second failure fails the cell. `python -m egret.char.liberty` writes one Liberty file per corner, and `python -m egret.verilog` the Verilog models with `specify` delays from the typical Liberty (the middle entry of each table).

The measurements follow the definitions of the table below.

| figure | definition |
|---|---|
| delay, slew | 50 % of the swing; slew 20 to 80 %, driven by a straight ramp; 5 slews (0.01 to 1.5 ns) by 5 loads (0.5 to 100 fF) |
| TLFF capture | the clock falls, stays low for 2.5 ns and rises; the stored value and the evaluated comparator are set at the operating point before the fall |
| TLFF side state | the largest delay and slew at each grid point over the states that were slowest at the middle of the grid, from a survey of all 64 input states |
| LUTMUX4 side state | the largest delay and slew at each grid point over every side state that lets the pin reach Z, each simulated over the whole grid, with 2 ns more to settle after each edge than an inverter's |
| setup, hold | least offset at which clock-to-Q is at most 10 % above its value with early data; a bracket narrowed by two offset copies of the cell in each transient to 2 ps, then interpolated; data and clock edges of the same slew; D0 to D2 at clock slews of 0.01, 0.2 and 1.5 ns, T0 to T2 at 0.05 ns |
| constraint side state | the largest setup or hold at each clock slew over every decisive state, each searched on its own |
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
| `egret/` | technology rules, PCells, template, cell generators, the PCell gallery, LEF writer, Verilog generator, the block flow's technology and cell LEF, the block's function check, the hvtp.3 check |
| `egret/char/` | the characteriser and the Liberty writer |
| `cells/` | hand-written schematics (`CELL.spice`) and functional models (`CELL.v`) |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog models with delays, made by `make views` |
| `signoff/` | the configuration, the locked specification and the pending list |
| `doc/` | datasheet sections and the design review table |
| `tests/` | the PCell gallery's parameter list (`tests/cases/gallery.toml`), unit tests of the PCells, the gallery, the template, the LEF, Liberty and Verilog writers, the characteriser, the device sizes and the benches' post-processing |
| `benches/` | the sign-off's benches (`tlff_sweep`, `tlff_replay`, `tlff_tie`, `tlff_margin`, `tlff_kit`, `cfglat_leakage`, `tlff_cfglat_drive`) with their post-processing, the generators of the replay, tie and CFGLAT drive decks, and the TLFF and CFGLAT timing benches |
| `tests/faults/` | the planted faults of the TLFF (`half_weight_removed`, `data_weights_swapped`), as patches that signoff's fault run applies to a copy, and the planted fault of the hvtp.3 check (`hvtp_implant_enclosure`), which `tests/test_hvtp.py` applies to a copy of `egret/` |
| `benches/dev/` | design aids, not part of the sign-off |
| `block/` | the le4 netlist, constraints, flow settings, testbench, report and picture scripts |
| `platform/egret12t/` | the OpenROAD-flow-scripts platform of the library |

## 8. PCells

The PCells of `egret/pcells.py` are offered to the library's users at sizes of their own choosing, and each is signed off over the stated range below by a gallery. `make gallery` runs `python -m egret.gallery tests/cases/gallery.toml`, which draws every entry of the parameter list as one instance, with each terminal led through via stacks to labelled met1 (met2 where the entry asks for it). Every device entry has a body tap of its own kind on both sides, and a pfet_01v8_hvt shares its n-well with its well tap. The entries of a group are placed 2 um apart, above the largest spacing that applies between them (nwell.2a, 1.27 um), in one cell per group (`egret__gallery_mos`, `_bank`, `_tap`, `_ring` and `_via`). The schematic and a Verilog model whose terminals are all inout are written from the same list to `build/gallery/`, never from the layout. Nothing that is drawn is committed.

The gallery cells are listed in `signoff/egret.toml` as blocks (`row = false`), so `make test` signs them off with the rest of the library. A configuration of its own was not chosen, because signoff's lock check requires every configuration to include the locked limits file of its own name, and only `egret.limits.toml` is locked. `python -m egret.gallery tests/cases/gallery.toml --config` prints the `[[cell]]` tables, with their port order, and a unit test compares them with the configuration.

### 8.1 Stated range

The table below gives the range over which each PCell is signed off. Every end of a range and a value between are drawn, with each option of every keyword.

| PCell | parameter | range |
|---|---|---|
| `nfet`, `pfet_hvt` | w | 0.42 to 5.0 um |
| | l | 0.15 to 1.0 um (a pfet_01v8_hvt of w = 0.42 and l = 0.5 um is refused) |
| | fingers | 1 to 8 |
| | gate contact side | top, bottom or none |
| | gate reach | the least that the PCell accepts (table below) to 1.0 um |
| | joins | none, poly or li, over all fingers or, for the nfet, over runs of neighbouring fingers (`groups`) |
| | poly bars | on the contact side or the far side |
| | contacts | on every finger, or on some, moved by up to 0.1 um either way, with the poly pads of unjoined neighbours at least 0.21 um apart (poly.2) |
| | source-drain contacts | all, or series stacks of two and three devices |
| | pitch | the least for l, to 0.7 um |
| `nbank` | w, l | 0.42 to 1.0 um, 0.15 to 0.5 um |
| | weights | one unit (2 fingers) to 2, 4, 4 (20 fingers, 21 with the half-weight device), and the TLFF's 1, 3, 4 |
| | half-weight device | none, first or last |
| | gate contacts | top, bottom or none, on the middle finger or moved, with bars on either side |
| | pitch | the least for l, to 0.7 um |
| `ptap`, `ntap` | length | 0.415 to 4.0 um at the width of 0.17 um, from 0.41 um at 0.25 um |
| | width | 0.17 to 0.5 um |
| `guard_ring` | kind | ptap or ntap |
| | inner box | 0.7 by 0.7 um to 6.0 by 3.0 um |
| | width | 0.25 to 0.5 um |
| | around devices | a five-finger nfet (ptap), a pfet_01v8_hvt pair (ntap) |
| `via_stack` | layers | li to met1, li to met2, met1 to met2 |
| | arrays | 1 by 1 to 4 by 3 (li to met1), 3 by 4 (li to met2), 2 by 2 (met1 to met2), along x or not |
| | on a device | three cuts to met2 on each drain of a three-finger nfet |

The least gate reach is set by two rules. The poly contact must keep licon.14 (0.275 um from its centre to n diffusion) or licon.9 with psdm.5a (0.32 um to p diffusion). The li over the contact must also keep li.3 (0.17 um) from the li over the source-drain contacts, which ends up to 0.02 um past the diffusion, so this limit depends on w, on the offset of the contact and on an li join. The PCell computes both and refuses a smaller reach. The table below gives the least reach at the least pitch for l = 0.15 um.

| w (um) | nfet | nfet, li join | pfet_hvt | pfet_hvt, li join |
|---|---|---|---|---|
| 0.42 | 0.275 | 0.29 | 0.32 | 0.32 |
| 0.64 | 0.335 | 0.35 | 0.335 | 0.35 |
| 1.0 | 0.325 | 0.34 | 0.325 | 0.34 |
| 2.0 | 0.335 | 0.35 | 0.335 | 0.35 |
| 5.0 | 0.275 | 0.275 | 0.32 | 0.32 |

A reach of 0.355 um meets every w, and the cells use 0.355 um or more.

### 8.2 Results

The table below gives the sign-off of the gallery with the parameter list as committed beside this section. The drc, lvs and wiring columns come from `signoff run signoff/egret.toml --only lock,drc,lvs,pex` on the change that draws the PCells' hvtp for hvtp.3 (84a9ea8), and the hvtp.3 column from `make hvtp` on the same change. The logic check below was run with `--only lock,drc,lvs,pex,lef,original,abutment,logic,liberty` on branch `work/gallery`, before that change. DRC runs the kit's KLayout deck and Magic's full rules, LVS matches the extracted layout to the schematic written from the list, and pex gives the wiring capacitance. LVS compares the body of every transistor too, and a schematic with one pfet body moved to the well port of another entry fails it.

| cell | entries | devices | ports | drc | hvtp.3 | lvs | wiring (fF) |
|---|---|---|---|---|---|---|---|
| `egret__gallery_mos` | 16 | 51 | 54 | clean | clean, 22 gates | match | 44.32 |
| `egret__gallery_bank` | 7 | 79 | 34 | clean | no pfet | match | 25.56 |
| `egret__gallery_tap` | 8 | 0 | 5 | clean | no pfet | match | 1.41 |
| `egret__gallery_ring` | 8 | 9 | 14 | clean | clean, 4 gates | match | 16.70 |
| `egret__gallery_via` | 9 | 3 | 12 | clean | no pfet | match | 3.51 |
| `egret__gallery_mos_m11` | 1 | 2 | 4 | poly.2, pending | no pfet | match | 0.76 |
| `egret__gallery_ring_r9` | 1 | 0 | 1 | psdm.1, pending | no pfet | match | 0 |
| `egret__gallery_ring_r10` | 1 | 0 | 1 | nsdm.1, pending | no pfet | match | 0.64 |

The logic check runs each gallery cell in ngspice at the three corners and passes with every terminal an inout of its Verilog model. It judges no function, because the gallery has none.

### 8.3 Limits found by the gallery

PCells drawn alone in the gallery broke five rules: four that signoff's DRC shows, and hvtp.3, which it does not check (section 3). The cells do not show them, because their npc, n-well and hvtp bands cover three, and they draw no case of the other two. They are corrected in the PCells, and the committed LEF and the cells' GDS (compared shape by shape) are unchanged. The table below lists them.

| PCell | violation | correction |
|---|---|---|
| `nfet`, `pfet_hvt`, `nbank` | npc.2 between the npc of gate contacts 0.48 to 0.635 um apart | the npc of such neighbours is bridged |
| `nfet`, `pfet_hvt`, `nbank` | li.3 between a gate contact and the source-drain li, at the reach that licon.14 or licon.9 allows | the least reach of section 8.1 is refused below |
| `ntap` | nwell.1 for a tap shorter than 0.48 um | the well is grown to 0.84 um along the tap too |
| `via_stack` | m1.4, via.4a and m2.4 for an array taller than wide with `along_x` | such an array keeps its own pad |
| `pfet_hvt` | hvtp.3, hvtp 0.125 um past the gates' ends against 0.18 um | hvtp reaches 0.18 um past the gates' ends (section 4) |

Entries past a limit stay in the list. Those that the PCell now refuses (M2, P5, R5, R6 and V8, all li.3) are marked `refused`, and the generator fails if a PCell draws one of them. Those that the PCell draws and signoff fails are listed misses, each drawn in a cell of its own and standing in `signoff/pending`. The table below lists them, and the stated range excludes them.

| entry | parameters | failure |
|---|---|---|
| M11 | `nfet`, w = 0.64 um, two fingers at the least pitch, unjoined contacts, the first moved 0.1 um toward the second | the poly pads lie 0.11 um apart, under poly.2 (0.21 um) |
| R9 | `guard_ring`, ptap, inner box 0.6 by 0.6 um | the psdm hole of 0.35 um is under psdm.1 (0.38 um) |
| R10 | `guard_ring`, ntap, inner box 0.6 by 0.6 um | the nsdm hole of 0.35 um is under nsdm.1 (0.38 um) |

`nfet` and `pfet_hvt` do not check the space between the poly pads of unjoined contacts, and `guard_ring` accepts any inner box with an area, so these entries are drawn without a refusal. Antenna rules are not run by signoff, and the gallery does not judge whether a device size suits a circuit.
