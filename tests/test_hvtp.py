# ------------------------------------------------------------------------------
# test_hvtp.py     the hvtp.3 check and the PCells' hvtp
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from egret import hvtp, pcells, tech

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "hvtp_implant_enclosure.patch"

# a gate of l = 0.15 um across a diffusion 1.0 um wide (x from 0 to 0.75 um)
DIFF = (0.0, 0.0, 0.75, 1.0)
GATE_X = (0.3, 0.45)


def draw_gate(cell, left=0.18, right=0.18, bottom=0.18, top=0.18, dx=0.0, hvtp_layer=True):
    """One pfet gate with its hvtp ending `left` ... `top` um from the gate."""
    def box(name, x0, y0, x1, y1):
        cell.shapes(tech.layer(cell.layout(), name)).insert(tech.box(x0 + dx, y0, x1 + dx, y1))
    x0, y0, x1, y1 = DIFF
    g0, g1 = GATE_X
    box("nwell", x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)
    box("diff", x0, y0, x1, y1)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("poly", g0, y0 - 0.13, g1, y1 + 0.13)
    if hvtp_layer:
        box("hvtp", g0 - left, y0 - bottom, g1 + right, y1 + top)


def write(layout, path):
    layout.write(str(path))
    return path


@pytest.fixture
def cell(layout):
    return layout.create_cell("top")


# ==============================================================================
# Limits
# ==============================================================================

def test_an_enclosure_of_0_18_um_is_clean(cell):
    draw_gate(cell)
    result = hvtp.check_cell(cell)
    assert result.gates == 1 and result.places == []


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_5_nm_short_on_any_side_fails(cell, side):
    draw_gate(cell, **{side: 0.175})
    assert len(hvtp.check_cell(cell).places) == 1


def test_a_gate_half_out_of_hvtp_fails(cell):
    draw_gate(cell, right=-0.075)
    assert hvtp.check_cell(cell).places


def test_a_gate_hvtp_does_not_touch_is_not_marked(cell):
    draw_gate(cell, hvtp_layer=False)
    result = hvtp.check_cell(cell)
    assert result.gates == 1 and result.places == []


@pytest.mark.parametrize("order", [(0.175, 0.18), (0.18, 0.175)])
def test_the_short_gate_is_named_in_either_order(cell, order):
    for index, top in enumerate(order):
        draw_gate(cell, top=top, dx=5.0 * index)
    places = hvtp.check_cell(cell).places
    short = order.index(0.175)
    assert len(places) == 1
    assert 5.0 * short < places[0][0] < 5.0 * short + 1.0


def test_count_of_a_three_finger_pfet_by_hand(layout):
    """Three gates whose hvtp ends 0.125 um past the diffusion's long edges:
    by hand, two short edges a gate, six in all, none on the strip's ends."""
    cell = layout.create_cell("top")
    pcell = pcells.pfet_hvt(layout, 1.0, 0.15, 3, gate="top", reach=0.36)
    cell.insert(kdb.CellInstArray(pcell.cell.cell_index(), kdb.Trans()))
    hvtp_index = tech.layer(layout, "hvtp")
    pcell.cell.shapes(hvtp_index).clear()
    x0, y0, x1, y1 = pcell.diff
    cell.shapes(hvtp_index).insert(tech.box(x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125))
    result = hvtp.check_cell(cell)
    assert result.gates == 3
    assert len(result.places) == 6
    for _, y in result.places:
        assert min(abs(y - (y0 - 0.0625)), abs(y - (y1 + 0.0625))) <= 0.001


# ==============================================================================
# Files
# ==============================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(hvtp.CheckError, match="can't be read"):
        hvtp.check_file(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(hvtp.CheckError):
        hvtp.check_file(path)


def test_two_top_cells_fail(layout, tmp_path):
    draw_gate(layout.create_cell("one"))
    layout.create_cell("two")
    with pytest.raises(hvtp.CheckError, match="2 top cells"):
        hvtp.check_file(write(layout, tmp_path / "two.gds"))


def test_main_passes_a_clean_file_and_fails_a_short_one(layout, tmp_path, capsys):
    draw_gate(layout.create_cell("clean"))
    clean = write(layout, tmp_path / "clean.gds")
    short_layout = kdb.Layout()
    short_layout.dbu = tech.DBU
    draw_gate(short_layout.create_cell("short"), top=0.175)
    short = write(short_layout, tmp_path / "short.gds")
    assert hvtp.main([str(clean)]) == 0
    assert hvtp.main([str(clean), str(short)]) == 1
    assert "short: hvtp.3: 1 of" in capsys.readouterr().out


def test_main_fails_when_no_file_has_a_gate(layout, tmp_path, capsys):
    layout.create_cell("empty").shapes(tech.layer(layout, "met1")).insert(tech.box(0, 0, 1, 1))
    path = write(layout, tmp_path / "empty.gds")
    assert hvtp.main([str(path)]) == 1
    assert "nothing was judged" in capsys.readouterr().out


def test_main_fails_an_unreadable_file_among_clean_ones(layout, tmp_path):
    draw_gate(layout.create_cell("clean"))
    clean = write(layout, tmp_path / "clean.gds")
    assert hvtp.main([str(clean), str(tmp_path / "absent.gds")]) == 1


# ==============================================================================
# PCells
# ==============================================================================

@pytest.mark.parametrize("w, l, fingers, gate, reach", [
    (0.42, 0.15, 1, "top", 0.355),
    (0.42, 1.0, 2, "bottom", 0.355),
    (1.0, 0.5, 3, None, None),
    (5.0, 0.15, 8, "top", 1.0),
])
def test_pfet_hvt_meets_hvtp_3(layout, w, l, fingers, gate, reach):
    pcell = pcells.pfet_hvt(layout, w, l, fingers, gate=gate, reach=reach)
    result = hvtp.check_cell(pcell.cell)
    assert result.gates == fingers
    assert result.places == []


def test_the_planted_fault_is_caught(tmp_path):
    """The fault patch applied to a copy of egret/ draws a pfet whose hvtp
    ends 0.125 um past the diffusion; the check must find both ends of each gate."""
    shutil.copytree(ROOT / "egret", tmp_path / "egret")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    gds = tmp_path / "pfet.gds"
    script = ("import klayout.db as kdb\n"
              "from egret import pcells, tech\n"
              "layout = kdb.Layout(); layout.dbu = tech.DBU\n"
              "pcell = pcells.pfet_hvt(layout, 1.0, 0.15, 2, gate='top', reach=0.36)\n"
              f"layout.write({str(gds)!r})\n")
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment, check=True)
    result = hvtp.check_file(gds)
    assert result.gates == 2
    assert len(result.places) == 4
