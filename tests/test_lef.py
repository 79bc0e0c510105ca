# ------------------------------------------------------------------------------
# test_lef.py      LEF abstracts read off GDS
# ------------------------------------------------------------------------------

import pytest

from egret import lef

INVERTER = {"A": "input", "VGND": "supply", "VNB": "supply", "VPB": "supply",
            "VPWR": "supply", "Y": "output"}


def written(tmp_path_factory, frames, cell):
    path = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
    frames[cell].write(path)
    return path


@pytest.fixture(scope="module")
def inverter_gds(tmp_path_factory, frames):
    return written(tmp_path_factory, frames, "egret__inv_1")


def test_pins_follow_the_schematic_order(inverter_gds):
    text = lef.cell_lef(inverter_gds, INVERTER)
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == list(INVERTER)
    assert "SITE egret12t ;" in text and "SIZE 1.380 BY 4.080 ;" in text
    assert "DIRECTION OUTPUT" in text.split("PIN Y")[1].split("END Y")[0]


def test_unlabelled_pin_fails(inverter_gds):
    with pytest.raises(lef.LefError, match="no label for Z"):
        lef.cell_lef(inverter_gds, dict(INVERTER, Z="input"))


def test_stray_label_fails(inverter_gds):
    ports = {name: kind for name, kind in INVERTER.items() if name != "A"}
    with pytest.raises(lef.LefError, match="does not declare"):
        lef.cell_lef(inverter_gds, ports)


def test_two_top_cells_fail(tmp_path, frames):
    path = tmp_path / "two.gds"
    layout = frames["egret__inv_1"].layout.dup()
    layout.create_cell("stray")
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="top cells"):
        lef.cell_lef(path, INVERTER)


def test_site_lef():
    text = lef.site_lef()
    assert "SITE egret12t" in text and "SIZE 0.460 BY 4.080 ;" in text
    assert "SYMMETRY Y ;" in text


@pytest.mark.parametrize("text", [
    "module m (input A, output Y);\nendmodule\n",
    "module m (A, Y);\n  input A;\n  output Y;\nendmodule\n",
    "module m (\n  input wire A, // data\n  output reg Y\n);\nendmodule\n",
])
def test_verilog_directions(text):
    assert lef._verilog_directions(text) == {"A": "input", "Y": "output"}


def test_undeclared_direction_fails(tmp_path):
    (tmp_path / "c.spice").write_text(".subckt c A B VGND VNB VPB VPWR Y\n.ends\n")
    (tmp_path / "c.v").write_text("module c (input A, output Y);\nendmodule\n")
    with pytest.raises(lef.LefError, match="no direction for B"):
        lef.schematic_directions(tmp_path / "c.spice", tmp_path / "c.v")


def test_schematic_without_subckt_fails(tmp_path):
    (tmp_path / "c.spice").write_text("* nothing\n")
    (tmp_path / "c.v").write_text("module c ();\nendmodule\n")
    with pytest.raises(lef.LefError, match="subckt"):
        lef.schematic_directions(tmp_path / "c.spice", tmp_path / "c.v")


# ==============================================================================
# Cells with their own taps
# ==============================================================================

TLFF = {"CLK": "input", "D0": "input", "D1": "input", "D2": "input", "T0": "input", "T1": "input",
        "T2": "input", "VGND": "supply", "VPWR": "supply", "Q": "output", "QN": "output"}


@pytest.fixture(scope="module")
def tlff_gds(tmp_path_factory, frames):
    return written(tmp_path_factory, frames, "egret__tlff_1")


def test_tapped_cell_has_no_body_pins(tlff_gds):
    text = lef.cell_lef(tlff_gds, TLFF)
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == list(TLFF)
    assert "nwell" not in text and "pwell" not in text


def test_tapped_cell_with_body_pins_fails(tlff_gds):
    with pytest.raises(lef.LefError, match="no label for \\['VPB'\\]"):
        lef.cell_lef(tlff_gds, dict(TLFF, VPB="supply"))


def test_tapless_cell_without_body_pins_fails(inverter_gds):
    ports = {name: kind for name, kind in INVERTER.items() if name not in ("VPB", "VNB")}
    with pytest.raises(lef.LefError, match="does not declare"):
        lef.cell_lef(inverter_gds, ports)


# ==============================================================================
# Macro classes
# ==============================================================================

BODIES_ONLY = {"VGND": "supply", "VNB": "supply", "VPB": "supply", "VPWR": "supply"}


def macro_class_line(tmp_path_factory, frames, cell, ports):
    text = lef.cell_lef(written(tmp_path_factory, frames, cell), ports)
    return [line.strip() for line in text.splitlines() if line.startswith("  CLASS ")]


def test_tap_is_a_welltap(tmp_path_factory, frames):
    assert macro_class_line(tmp_path_factory, frames, "egret__tap_1", BODIES_ONLY) == ["CLASS CORE WELLTAP ;"]


@pytest.mark.parametrize("cell", ["egret__fill_1", "egret__fill_2", "egret__fill_4", "egret__fill_8"])
def test_filler_is_a_spacer(tmp_path_factory, frames, cell):
    assert macro_class_line(tmp_path_factory, frames, cell, BODIES_ONLY) == ["CLASS CORE SPACER ;"]


def test_tie_is_a_core_cell_as_in_the_kit(tmp_path_factory, frames):
    ports = dict(BODIES_ONLY, HI="output", LO="output")
    assert macro_class_line(tmp_path_factory, frames, "egret__tie_1", ports) == ["CLASS CORE ;"]


def test_inverter_is_a_core_cell(tmp_path_factory, frames):
    assert macro_class_line(tmp_path_factory, frames, "egret__inv_1", INVERTER) == ["CLASS CORE ;"]


@pytest.mark.parametrize("name, expected", [
    ("egret__fill_16", "CORE SPACER"),
    ("egret__tap_2", "CORE WELLTAP"),
    ("egret__filler_1", "CORE"),
    ("egret__taps_1", "CORE"),
    ("egret__buf_1", "CORE"),
])
def test_class_follows_the_family_only(name, expected):
    assert lef.macro_class(name) == expected
