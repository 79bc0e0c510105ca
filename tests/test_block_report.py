# ------------------------------------------------------------------------------
# test_block_report.py  figures of the block report against hand counts
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess

import pytest

from egret import platform

ROOT = pathlib.Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "block_report"
CELLS = ("egret__inv_1", "egret__tap_1", "egret__tlff_1")


def openroad(*arguments, environment=None):
    return subprocess.run(["openroad", "-no_init", "-exit", *arguments], capture_output=True,
                           text=True, env=environment, timeout=300)


@pytest.fixture(scope="module")
def database(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    (folder / "egret12t.tlef").write_text(platform.tech_lef(platform.kit_tlef().read_text()))
    (folder / "cells.lef").write_text(platform.merged_cells(ROOT / "lef" / f"{cell}.lef" for cell in CELLS))
    script = folder / "load.tcl"
    script.write_text(f"read_lef {folder}/egret12t.tlef\nread_lef {folder}/cells.lef\n"
                      f"read_def {CASE}/tiny.def\nwrite_db {folder}/tiny.odb\n")
    assert openroad(str(script)).returncode == 0
    return folder / "tiny.odb"


def report(tmp_path, database, spef=CASE / "tiny.spef"):
    out = tmp_path / "report.txt"
    environment = dict(os.environ, EGRET_ROOT=str(ROOT), BLOCK_ODB=str(database),
                       BLOCK_SDC=str(CASE / "tiny.sdc"), BLOCK_SPEF=str(spef), BLOCK_REPORT=str(out))
    run = openroad("-python", str(ROOT / "block" / "report.py"), environment=environment)
    figures = {}
    if out.exists():
        figures = dict(line.split(None, 1) for line in out.read_text().splitlines())
    return run, {name: value.strip() for name, value in figures.items()}


def test_figures_match_a_hand_count(tmp_path, database):
    run, figures = report(tmp_path, database)
    assert run.returncode == 0, run.stdout + run.stderr
    # two rows of 23 sites: 10.58 by 8.16 um; one inverter of 3 sites
    assert figures["core_area_um2"] == "86.33"
    assert figures["cells"] == "1"
    assert figures["cell_area_um2"] == "5.63"
    assert figures["utilisation_pct"] == "6.5"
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


def test_garbled_parasitics_fail(tmp_path, database):
    spef = tmp_path / "garbled.spef"
    spef.write_text((CASE / "tiny.spef").read_text().replace("*D_NET A 0.001", "*D_NET A"))
    run, figures = report(tmp_path, database, spef)
    assert run.returncode != 0
    assert not figures


def test_missing_database_fails(tmp_path):
    run, figures = report(tmp_path, tmp_path / "none.odb")
    assert run.returncode != 0
    assert not figures
