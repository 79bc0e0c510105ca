# ------------------------------------------------------------------------------
# test_cells.py    drawn fingers against the schematics
# ------------------------------------------------------------------------------

from collections import Counter

import klayout.db as kdb
import pytest

from egret import pcells, tech, template
from egret.cells import blocks, tlff
from geometry import gates, region

MODELS = {"nfet_01v8": "nfet", "pfet_01v8_hvt": "pfet"}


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


@pytest.mark.parametrize("cell", ["egret__inv_1", "egret__tlff_1", "egret__cfglat_1"])
def test_drawn_gates_equal_the_schematic(frames, cell):
    drawn = Counter(gates(frames[cell].top))
    assert drawn == schematic_fingers(cell)


def test_tap_cell_draws_no_gate(frames):
    assert gates(frames["egret__tap_1"].top) == []


def test_tlff_diffusion_lies_within_reach_of_its_taps(frames):
    assert template.untapped(frames["egret__tlff_1"].top) == []


def test_tlff_carries_taps_of_both_kinds(frames):
    cell = frames["egret__tlff_1"].top
    tap, well = region(cell, "tap"), region(cell, "nwell")
    assert not (tap & well).is_empty() and not (tap - well).is_empty()


def test_tlff_has_no_body_labels(frames):
    cell = frames["egret__tlff_1"].top
    for name in ("nwell_lbl", "pwell_lbl"):
        assert cell.shapes(tech.layer(cell.layout(), name)).is_empty(), name


def test_tlff_gates_are_mirror_images(frames):
    frame = frames["egret__tlff_1"]
    width = tech.nm(frame.width)
    diff, poly = region(frame.top, "diff"), region(frame.top, "poly")
    boxes = {polygon.bbox() for polygon in (poly & diff).each()}
    mirrored = {kdb.Box(width - box.right, box.bottom, width - box.left, box.top) for box in boxes}
    assert len(boxes) == sum(size.m for size in blocks.sizes("egret__tlff_1").values())
    assert boxes == mirrored


def test_tlff_labels_its_inner_nets(frames):
    cell = frames["egret__tlff_1"].top
    layout = cell.layout()
    labels = {shape.text_string: shape.text.trans.disp for shape in
              cell.shapes(tech.layer(layout, "li_lbl")).each() if shape.is_text()}
    assert set(labels) == {"data_drain", "threshold_drain", "foot", "x", "y", "set", "reset"}
    li = region(cell, "li")
    for name, point in labels.items():
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (li & probe).is_empty(), name


def test_tlff_refuses_a_schematic_it_does_not_draw():
    size = dict(blocks.sizes("egret__tlff_1"))
    size["extra"] = blocks.Size(0.42, 0.15)
    with pytest.raises(pcells.RuleError, match="extra"):
        tlff.TlffDrawing(size)
    del size["extra"]
    del size["balance"]
    with pytest.raises(pcells.RuleError, match="balance"):
        tlff.TlffDrawing(size)


@pytest.mark.parametrize("data, threshold", [("cross_nx", "cross_ny"), ("drive_d2_p", "drive_t2_p")])
def test_tlff_refuses_halves_that_differ(data, threshold):
    size = dict(blocks.sizes("egret__tlff_1"))
    other = size[threshold]
    size[data] = blocks.Size(other.w + 0.05, other.l, other.m)
    with pytest.raises(pcells.RuleError, match="mirror"):
        tlff.TlffDrawing(size)
    size[data], size[threshold] = other, blocks.Size(other.w + 0.05, other.l, other.m)
    with pytest.raises(pcells.RuleError, match="mirror"):
        tlff.TlffDrawing(size)


def test_tlff_refuses_an_odd_foot():
    size = dict(blocks.sizes("egret__tlff_1"))
    foot = size["foot"]
    size["foot"] = blocks.Size(foot.w, foot.l, 3)
    with pytest.raises(pcells.RuleError, match="foot"):
        tlff.TlffDrawing(size)


# ==============================================================================
# Tap reach
# ==============================================================================

def reach_layout(*diffusions, tap_x=0.0):
    """A layout with one substrate tap at tap_x and nMOS diffusion at each x0."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("reach")
    cell.shapes(tech.layer(layout, "tap")).insert(tech.box(tap_x - 0.085, 0.3, tap_x + 0.085, 0.95))
    for x0 in diffusions:
        cell.shapes(tech.layer(layout, "diff")).insert(tech.box(x0, 0.5, x0 + 0.5, 1.0))
    return layout


def test_diffusion_at_the_reach_passes():
    layout = reach_layout(0.085 + 15.0 - 0.5)
    assert template.untapped(layout.top_cell()) == []


def test_diffusion_just_past_the_reach_fails():
    layout = reach_layout(0.085 + 15.005 - 0.5)
    far = template.untapped(layout.top_cell())
    assert [kind for kind, _ in far] == ["n"]
    assert far[0][1][0] == pytest.approx(15.085) and far[0][1][2] == pytest.approx(15.09)


@pytest.mark.parametrize("order", [(3.0, 20.0), (20.0, 3.0)])
def test_only_the_far_diffusion_is_reported(order):
    layout = reach_layout(*order)
    far = template.untapped(layout.top_cell())
    assert [box[0] for _, box in far] == [pytest.approx(20.0)]


def test_tap_of_the_other_kind_does_not_count():
    layout = reach_layout(1.0)
    cell = layout.top_cell()
    cell.shapes(tech.layer(layout, "nwell")).insert(tech.box(-1.0, 0.0, 0.5, 1.5))
    far = template.untapped(cell)
    assert [kind for kind, _ in far] == ["n"]


def test_cell_without_diffusion_fails():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(pcells.RuleError, match="no diffusion"):
        template.untapped(layout.create_cell("empty"))


def test_nor_pmos_just_too_wide_fails():
    size = dict(blocks.sizes("egret__tlff_1"))
    names = ("q_hold_p", "q_reset_p", "qn_hold_p", "qn_set_p")
    for width, fits in ((1.195, True), (1.2, False)):
        for name in names:
            size[name] = blocks.Size(width, 0.15, 1)
        drawing = tlff.TlffDrawing(size)
        if fits:
            assert drawing.draw().width > 0
        else:
            with pytest.raises(pcells.RuleError, match="NOR2"):
                drawing.draw()


def test_tlff_adds_a_tap_column_where_the_cell_grows_out_of_reach():
    compact = dict(blocks.sizes("egret__tlff_1"))
    for name, size in compact.items():
        if name.startswith(("data", "threshold")) or name in ("half", "balance"):
            compact[name] = blocks.Size(0.84, 0.25, size.m)
    grown = dict(compact)
    for name, count in (("drive_d1_p", 5), ("drive_t1_p", 5), ("drive_d2_p", 8), ("drive_t2_p", 8)):
        grown[name] = blocks.Size(grown[name].w, grown[name].l, count)
    for size, taps in ((compact, 4), (grown, 8)):
        frame = tlff.TlffDrawing(size).draw()
        assert template.untapped(frame.top) == []
        assert region(frame.top, "tap").count() == taps


def test_drawn_tlff_is_tapped_throughout(frames):
    assert template.untapped(frames["egret__tlff_1"].top) == []