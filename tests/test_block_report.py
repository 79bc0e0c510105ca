# ------------------------------------------------------------------------------
# test_block_report.py  figures of the block report against hand counts
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess

import pytest

from egret import platform

ROOT = pathlib.Path(__file__).parent.parent
CELLS = ("egret__inv_1", "egret__tap_1", "egret__tlff_1")

# ==============================================================================
# Case
# ==============================================================================

# two rows of 46 sites, a tap, one inverter between P and Z, and A wired straight to Y
TINY_DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 21160 8160 ) ;
ROW ROW_0 egret12t 0 0 N DO 46 BY 1 STEP 460 0 ;
ROW ROW_1 egret12t 0 4080 FS DO 46 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - inverter egret__inv_1 + PLACED ( 4600 0 ) N ;
    - tap egret__tap_1 + FIXED ( 0 0 ) N ;
END COMPONENTS
PINS 4 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -70 ) ( 70 70 )
        + PLACED ( 230 8090 ) N ;
    - Y + NET A + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -70 ) ( 70 70 )
        + PLACED ( 10350 70 ) N ;
    - P + NET P + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -70 ) ( 70 70 )
        + PLACED ( 5290 8090 ) N ;
    - Z + NET Z + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -70 ) ( 70 70 )
        + PLACED ( 5750 70 ) N ;
END PINS
NETS 3 ;
    - A ( PIN A ) ( PIN Y ) + USE SIGNAL
      + ROUTED met2 ( 230 8090 ) ( * 2890 )
      NEW met3 ( 230 2890 ) ( 10350 * )
      NEW met2 ( 10350 2890 ) ( * 70 ) ;
    - P ( PIN P ) ( inverter A ) + USE SIGNAL ;
    - Z ( PIN Z ) ( inverter Y ) + USE SIGNAL ;
END NETS
END DESIGN
"""

TINY_SDC = """\
create_clock -name CLK -period 10.0
set_input_delay  -clock CLK -max 2.0 [get_ports {A P}]
set_input_delay  -clock CLK -min 0.5 [get_ports {A P}]
set_output_delay -clock CLK -max 2.0 [get_ports {Y Z}]
set_output_delay -clock CLK -min 0.0 [get_ports {Y Z}]
"""

TINY_SPEF = """\
*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE "0"
*VENDOR "egret"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
A I
Y O
P I
Z O

*D_NET A 0.001
*CONN
*P A I
*P Y O
*END
"""


# ==============================================================================
# Runs
# ==============================================================================

def openroad(*arguments, environment=None):
    return subprocess.run(["openroad", "-no_init", "-exit", *arguments], capture_output=True,
                           text=True, env=environment, timeout=300)


def load(folder, placement=TINY_DEF):
    for suffix, text in (("def", placement), ("sdc", TINY_SDC), ("spef", TINY_SPEF)):
        (folder / f"tiny.{suffix}").write_text(text)
    (folder / "egret12t.tlef").write_text(platform.tech_lef(platform.kit_tlef().read_text()))
    (folder / "cells.lef").write_text(platform.merged_cells(ROOT / "lef" / f"{cell}.lef" for cell in CELLS))
    script = folder / "load.tcl"
    script.write_text(f"read_lef {folder}/egret12t.tlef\nread_lef {folder}/cells.lef\n"
                      f"read_def {folder}/tiny.def\nwrite_db {folder}/tiny.odb\n")
    assert openroad(str(script)).returncode == 0
    return folder / "tiny.odb"


@pytest.fixture(scope="module")
def database(tmp_path_factory):
    return load(tmp_path_factory.mktemp("tiny"))


def report(tmp_path, database, spef=None):
    out = tmp_path / "report.txt"
    case = database.parent
    environment = dict(os.environ, EGRET_ROOT=str(ROOT), BLOCK_ODB=str(database),
                       BLOCK_SDC=str(case / "tiny.sdc"), BLOCK_SPEF=str(spef or case / "tiny.spef"),
                       BLOCK_REPORT=str(out))
    run = openroad("-python", str(ROOT / "block" / "report.py"), environment=environment)
    figures = {}
    if out.exists():
        figures = dict(line.split(None, 1) for line in out.read_text().splitlines())
    return run, {name: value.strip() for name, value in figures.items()}


def test_figures_match_a_hand_count(tmp_path, database):
    run, figures = report(tmp_path, database)
    assert run.returncode == 0, run.stdout + run.stderr
    # two rows of 46 sites: 21.16 by 8.16 um; an inverter of 3 sites and a tap of 1
    assert figures["core_area_um2"] == "172.67"
    assert figures["cells"] == "1"
    assert figures["cell_area_um2"] == "5.63"
    assert figures["tap_area_um2"] == "1.88"
    assert figures["utilisation_pct"] == "4.3"
    # the inverter ends at 5.98 um, the tap's centre is at 0.23 um
    assert figures["tap_reach_um"] == "5.75"
    # net A: 5.20 um of met2 down, 10.12 um of met3 across, 2.82 um of met2 down
    assert figures["wire_length_um"] == "18.1"


def test_slack_is_the_worst_path_at_each_corner(tmp_path, database):
    _, figures = report(tmp_path, database)
    setup = {corner: float(figures[f"setup_slack_ns.{corner}"])
             for corner in ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95")}
    # the feedthrough A to Y has 10 - 2 - 2 = 6 ns; the inverter path P to Z
    # has its delay less, which is the worst, slowest at ss and fastest at ff
    assert all(5.9 < value < 6.0 for value in setup.values())
    assert setup["ss_100C_1v60"] < setup["tt_025C_1v80"] < setup["ff_n40C_1v95"]
    # hold: the feedthrough arrives 0.5 ns after the edge, earlier than through the inverter
    for corner in setup:
        assert figures[f"hold_slack_ns.{corner}"] == "0.500"


def test_cell_out_of_tap_reach_fails(tmp_path):
    # the inverter moved to end at 17.48 um, 17.25 um from the tap
    database = load(tmp_path, TINY_DEF.replace("PLACED ( 4600 0 )", "PLACED ( 16100 0 )"))
    run, figures = report(tmp_path, database)
    assert run.returncode != 0
    assert figures["tap_reach_um"] == "17.25"


def test_garbled_parasitics_fail(tmp_path, database):
    spef = tmp_path / "garbled.spef"
    spef.write_text(TINY_SPEF.replace("*D_NET A 0.001", "*D_NET A"))
    run, figures = report(tmp_path, database, spef)
    assert run.returncode != 0
    assert not figures


def test_missing_database_fails(tmp_path):
    run, figures = report(tmp_path, tmp_path / "none.odb")
    assert run.returncode != 0
    assert not figures
