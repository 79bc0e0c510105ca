# ------------------------------------------------------------------------------
# test_template.py   site, rails, bands and pins of the egret12t template
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from egret import pcells, tech, template
from geometry import region

EDGE_LAYERS = {"nwell", "nsdm", "psdm", "hvtp", "npc", "boundary"}
RAIL_LAYERS = {"li", "met1", "met1_pin"}


def test_site_is_the_vertical_pitch():
    assert template.SITE_WIDTH == 0.46
    assert template.track_x(0) == 0.23 and template.track_x(3) == 1.61
    assert template.track_y(0) == 0.17 and template.track_y(11) == 3.91


def test_every_cell_is_whole_sites(frames):
    for name, frame in frames.items():
        sites = frame.width / template.SITE_WIDTH
        assert abs(sites - round(sites)) < 1e-9, name


def test_only_rails_well_and_bands_reach_the_sides(frames):
    for name, frame in frames.items():
        width = tech.nm(frame.width)
        sides = kdb.Region(kdb.Box(-1, tech.nm(0.25), 1, tech.nm(template.HEIGHT - 0.25)))
        sides += kdb.Region(kdb.Box(width - 1, tech.nm(0.25), width + 1,
                                    tech.nm(template.HEIGHT - 0.25)))
        for layer_name in tech.LAYERS:
            if layer_name in EDGE_LAYERS or layer_name.endswith("_lbl"):
                continue
            touching = region(frame.top, layer_name) & sides
            assert touching.is_empty(), (name, layer_name)


def test_bands_cover_every_device(frames):
    for name, frame in frames.items():
        diff = region(frame.top, "diff")
        nsdm, psdm = region(frame.top, "nsdm"), region(frame.top, "psdm")
        assert (diff - nsdm - psdm).is_empty(), name
        assert (diff & nsdm & psdm).is_empty(), name


def test_rails_are_full_width(frames):
    for name, frame in frames.items():
        for y in (0.0, template.HEIGHT):
            rail = kdb.Region(tech.box(0, y - 0.24, frame.width, y + 0.24))
            for layer_name in ("li", "met1"):
                assert (rail - region(frame.top, layer_name)).is_empty(), (name, layer_name, y)


def test_pin_just_short_fails():
    frame = template.Frame("egret__probe_1", 3)
    frame.pin("A", 1, 1.0, 1.6)
    with pytest.raises(pcells.RuleError, match="under 0.6"):
        frame.pin("B", 2, 1.0, 1.595)


def test_pin_on_the_side_fails():
    frame = template.Frame("egret__probe_1", 1)
    with pytest.raises(pcells.RuleError, match="side"):
        frame.pin("A", 1, 1.0, 1.6)


def test_empty_frame_fails():
    with pytest.raises(pcells.RuleError):
        template.Frame("egret__probe_0", 0)


# ==============================================================================
# Cells with their own taps
# ==============================================================================

def body_labels(frame):
    layout = frame.layout
    return sorted(shape.text_string for name in ("nwell_lbl", "pwell_lbl")
                  for shape in frame.top.shapes(tech.layer(layout, name)).each() if shape.is_text())


def test_frame_labels_bodies_by_default():
    frame = template.Frame("egret__probe_1", 3).finish()
    assert body_labels(frame) == ["VNB", "VPB"]


def test_frame_without_bodies_has_no_body_labels():
    frame = template.Frame("egret__probe_1", 3, bodies=False).finish()
    assert body_labels(frame) == []


def test_tap_column_sits_in_its_own_implant():
    frame = template.Frame("egret__probe_3", 5, bodies=False)
    frame.tap(frame.width / 2)
    frame.finish()
    tap, well = region(frame.top, "tap"), region(frame.top, "nwell")
    nsdm, psdm = region(frame.top, "nsdm"), region(frame.top, "psdm")
    assert tap.count() == 2
    assert ((tap - well) - psdm).is_empty() and ((tap & well) - nsdm).is_empty()
    assert (nsdm & psdm).is_empty()
    assert ((tap - well).sized(tech.nm(0.125)) - psdm).is_empty()


def test_mirrored_part_lands_on_the_other_side():
    frame = template.Frame("egret__probe_4", 9, bodies=False)
    part = frame.part("half")
    part.wire("met2", 0.3, 1.0, 0.8, 1.2)
    axis = frame.width / 2
    frame.insert(part, axis)
    frame.insert(part, axis, mirror=True)
    frame.finish()
    boxes = sorted((box.left, box.right) for box in
                   (polygon.bbox() for polygon in region(frame.top, "met2").each()))
    assert boxes == [(tech.nm(axis - 0.8), tech.nm(axis - 0.3)), (tech.nm(axis + 0.3), tech.nm(axis + 0.8))]


def test_part_is_not_finished_alone():
    frame = template.Frame("egret__probe_5", 3)
    with pytest.raises(pcells.RuleError, match="part"):
        frame.part("half").finish()


@pytest.mark.parametrize("kind, limit", [("nfet", 1.115), ("pfet", 1.39)])
def test_device_just_too_wide_for_the_rails_fails(kind, limit):
    frame = template.Frame("egret__probe_6", 9)
    getattr(frame, kind)(limit, x=1.0)
    with pytest.raises(pcells.RuleError, match="rail"):
        getattr(frame, kind)(round(limit + 0.005, 3), x=1.0)
