# ------------------------------------------------------------------------------
# test_core_cells.py   LUTMUX4, buffer, tie and fillers as drawn
# ------------------------------------------------------------------------------

from collections import Counter

import pytest

from egret import pcells, tech
from egret.cells import blocks, lutmux
from geometry import gates, region
from test_cells import schematic_fingers

FILLERS = ["egret__fill_1", "egret__fill_2", "egret__fill_4", "egret__fill_8"]


@pytest.mark.parametrize("cell", ["egret__lutmux4_1", "egret__buf_1", "egret__tie_1"])
def test_drawn_gates_equal_the_schematic(frames, cell):
    assert Counter(gates(frames[cell].top)) == schematic_fingers(cell)


@pytest.mark.parametrize("cell", FILLERS)
def test_filler_draws_no_device_and_keeps_its_bands_whole(frames, cell):
    frame = frames[cell]
    assert gates(frame.top) == [] and region(frame.top, "diff").is_empty()
    assert region(frame.top, "tap").is_empty()
    assert frame.width == pytest.approx(int(cell.rsplit("_", 1)[1]) * 0.46)
    for name in ("nwell", "nsdm", "psdm", "hvtp"):
        shapes = region(frame.top, name)
        assert shapes.count() == 1, name
        box = shapes.bbox()
        assert box.left <= 0 and box.right >= tech.nm(frame.width), name


def test_tie_schematic_drives_each_output_through_a_device():
    devices = [line.split() for line in (blocks.SCHEMATICS / "egret__tie_1.spice").read_text().splitlines()
               if line.startswith("X")]
    assert len(devices) == 2
    for _, drain, gate, source, body, model, *_ in devices:
        output, other = ("HI", "LO") if "pfet" in model else ("LO", "HI")
        assert (drain, gate, source) == (output, other, "VPWR" if output == "HI" else "VGND")


def test_lutmux_refuses_a_schematic_it_does_not_draw():
    size = dict(blocks.sizes("egret__lutmux4_1"))
    size["extra"] = blocks.Size(0.42, 0.15)
    with pytest.raises(pcells.RuleError, match="extra"):
        lutmux.LutmuxDrawing(size)
    del size["extra"]
    del size["in3_p"]
    with pytest.raises(pcells.RuleError, match="in3_p"):
        lutmux.LutmuxDrawing(size)


@pytest.mark.parametrize("device", ["pass0_n", "high_p"])
def test_lutmux_refuses_pass_devices_that_differ(device):
    size = dict(blocks.sizes("egret__lutmux4_1"))
    other = size[device]
    size[device] = blocks.Size(other.w + 0.05, other.l, other.m)
    with pytest.raises(pcells.RuleError, match="differs from pass0"):
        lutmux.LutmuxDrawing(size)


def test_lutmux_refuses_a_device_of_two_fingers():
    size = dict(blocks.sizes("egret__lutmux4_1"))
    size["out_n"] = blocks.Size(0.32, 0.15, 2)
    with pytest.raises(pcells.RuleError, match="one finger"):
        lutmux.LutmuxDrawing(size)
