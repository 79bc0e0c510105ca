# ------------------------------------------------------------------------------
# test_cells.py    drawn fingers against the schematics
# ------------------------------------------------------------------------------

from collections import Counter

import pytest

from egret import pcells
from egret.cells import blocks, tlff
from egret.template import SITE_WIDTH
from geometry import gates

MODELS = {"nfet_01v8": "nfet", "pfet_01v8_hvt": "pfet"}
TAP_REACH_SITES = 64            # 29.44 um; 29.90 um failed Magic's LU.2 and LU.3


def schematic_fingers(cell):
    """(w, l, kind) of every finger, from the schematic's devices; a device
    drawn as n equal fingers of w/n is given by the caller."""
    counts = Counter()
    for line in (blocks.SCHEMATICS / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = words[5].replace("sky130_fd_pr__", "")
        size = blocks.sizes(cell)[words[0][1:]]
        counts[(round(size.w, 3), round(size.l, 3), MODELS[model])] += size.m
    return counts


@pytest.mark.parametrize("cell", ["egret__inv_1", "egret__tlff_1"])
def test_drawn_gates_equal_the_schematic(frames, cell):
    drawn = Counter(gates(frames[cell].top))
    assert drawn == schematic_fingers(cell)


def test_tap_cell_draws_no_gate(frames):
    assert gates(frames["egret__tap_1"].top) == []


def test_tlff_stays_within_tap_reach(frames):
    assert frames["egret__tlff_1"].width <= TAP_REACH_SITES * SITE_WIDTH + 1e-9


def test_tlff_refuses_a_schematic_it_does_not_draw():
    size = dict(blocks.sizes("egret__tlff_1"))
    size["extra"] = blocks.Size(0.42, 0.15)
    with pytest.raises(pcells.RuleError, match="extra"):
        tlff.TlffDrawing(size)
    del size["extra"]
    del size["balance"]
    with pytest.raises(pcells.RuleError, match="balance"):
        tlff.TlffDrawing(size)
