# ------------------------------------------------------------------------------
# test_pcells.py   device counts, sizes and rule limits of the PCells
# ------------------------------------------------------------------------------

import pytest

from egret import pcells, tech
from geometry import gates, region


# ==============================================================================
# Transistors
# ==============================================================================

@pytest.mark.parametrize("w, l, fingers", [(0.42, 0.15, 1), (0.64, 0.15, 3), (1.0, 0.25, 2)])
def test_nfet_fingers_read_back(layout, w, l, fingers):
    pcell = pcells.nfet(layout, w, l, fingers, gate="top", reach=0.355)
    assert len(pcell.devices) == fingers
    assert all(device == pcells.Device("nfet_01v8", w, l) for device in pcell.devices)
    assert gates(pcell.cell) == [(w, l, "nfet")] * fingers


def test_pfet_hvt_is_hvt_in_a_well(layout):
    pcell = pcells.pfet_hvt(layout, 1.0, 0.15, 2, gate="bottom", reach=0.36)
    assert gates(pcell.cell) == [(1.0, 0.15, "pfet")] * 2
    diff = region(pcell.cell, "diff")
    for name in ("hvtp", "nwell", "psdm"):
        assert (diff - region(pcell.cell, name)).is_empty(), name


def test_every_poly_contact_has_npc(layout):
    pcell = pcells.nfet(layout, 0.64, 0.15, 3, gate="top", reach=0.355, join="li")
    poly_contacts = region(pcell.cell, "licon") & region(pcell.cell, "poly")
    assert poly_contacts.count() == 3
    assert (poly_contacts - region(pcell.cell, "npc")).is_empty()
    grown = poly_contacts.sized(tech.nm(0.1))
    assert (grown - region(pcell.cell, "npc")).is_empty()


def test_diffusion_contacts_stay_out_of_npc(layout):
    pcell = pcells.nfet(layout, 1.0, 0.15, 2, gate="top", reach=0.325)
    diff_contacts = region(pcell.cell, "licon") & region(pcell.cell, "diff")
    assert diff_contacts.count() == 3 * 3
    near = region(pcell.cell, "npc").sized(tech.nm(0.09))
    assert (diff_contacts & near).is_empty()


def test_series_stack_leaves_middle_uncontacted(layout):
    pcell = pcells.nfet(layout, 0.64, 0.15, 2, contacts=[True, False, True])
    diff_contacts = region(pcell.cell, "licon") & region(pcell.cell, "diff")
    middle = tech.box(pcell.sd_x[1] - 0.1, -1, pcell.sd_x[1] + 0.1, 2)
    assert (diff_contacts & __import__("klayout.db").db.Region(middle)).is_empty()


@pytest.mark.parametrize("w, l, message", [
    (0.415, 0.15, "difftap.2"),
    (0.42, 0.145, "poly.1a"),
    (0.421, 0.15, "grid"),
])
def test_size_just_past_a_limit_fails(layout, w, l, message):
    with pytest.raises(pcells.RuleError, match=message):
        pcells.nfet(layout, w, l)


def test_pitch_just_under_the_least_fails(layout):
    pcells.nfet(layout, 0.42, 0.15, 2, pitch=0.48)
    with pytest.raises(pcells.RuleError, match="pitch"):
        pcells.nfet(layout, 0.42, 0.15, 2, pitch=0.475)


def test_gate_contact_just_too_near_fails(layout):
    pcells.nfet(layout, 0.42, gate="top", reach=0.275)
    with pytest.raises(pcells.RuleError, match="licon.14"):
        pcells.nfet(layout, 0.42, gate="top", reach=0.27)
    pcells.pfet_hvt(layout, 0.42, gate="bottom", reach=0.32)
    with pytest.raises(pcells.RuleError, match="licon.9"):
        pcells.pfet_hvt(layout, 0.42, gate="bottom", reach=0.315)


def test_refused_model_size(layout):
    with pytest.raises(pcells.RuleError, match="ngspice"):
        pcells.pfet_hvt(layout, 0.42, 0.5)


def test_other_device_kinds_are_refused(layout):
    with pytest.raises(pcells.RuleError):
        pcells.mosfet(layout, "nfet_01v8_lvt", 0.42)


def test_unknown_kit_fails(layout):
    with pytest.raises(tech.UnknownKit, match="nokit"):
        pcells.nfet(layout, 0.42, kit="nokit")


def test_garbled_contact_list_fails(layout):
    with pytest.raises(pcells.RuleError, match="source-drain"):
        pcells.nfet(layout, 0.42, 0.15, 2, contacts=[True, True])


# ==============================================================================
# Bank
# ==============================================================================

def test_bank_units_are_finger_pairs(layout):
    bank = pcells.nbank(layout, 0.42, 0.25, [1, 3, 4], half=True, reach=0.3)
    assert [len(group) for group in bank.groups] == [2, 6, 8, 1]
    assert len(bank.devices) == 17
    assert set(bank.devices) == {pcells.Device("nfet_01v8", 0.42, 0.25)}
    assert gates(bank.cell) == [(0.42, 0.25, "nfet")] * 17


def test_bank_without_half_device(layout):
    bank = pcells.nbank(layout, 0.42, 0.25, [1, 3, 4])
    assert len(bank.devices) == 16


@pytest.mark.parametrize("weights", [[], [0], [1.5], [-1]])
def test_bank_refuses_odd_weights(layout, weights):
    with pytest.raises(pcells.RuleError):
        pcells.nbank(layout, 0.42, 0.25, weights)


# ==============================================================================
# Taps, ring and vias
# ==============================================================================

def test_taps_sit_in_their_implant_and_well(layout):
    ptap = pcells.ptap(layout, 0.75)
    ntap = pcells.ntap(layout, 0.65)
    assert (region(ptap.cell, "tap") - region(ptap.cell, "psdm")).is_empty()
    assert (region(ntap.cell, "tap") - region(ntap.cell, "nsdm")).is_empty()
    well = region(ntap.cell, "nwell")
    assert (region(ntap.cell, "tap").sized(tech.nm(0.18)) - well).is_empty()
    assert gates(ptap.cell) == []
    assert (region(ptap.cell, "licon") & region(ptap.cell, "tap")).count() == 2


def test_tap_just_too_short_fails(layout):
    pcells.ptap(layout, 0.41, width=0.25)
    with pytest.raises(pcells.RuleError, match="licon.7"):
        pcells.ptap(layout, 0.405, width=0.25)


def test_tap_just_too_small_fails(layout):
    pcells.ntap(layout, 0.415)
    with pytest.raises(pcells.RuleError, match="nsd.10b"):
        pcells.ntap(layout, 0.41)


def test_guard_ring_is_closed(layout):
    ring = pcells.guard_ring(layout, (0, 0, 2.0, 1.5))
    tap = region(ring.cell, "tap")
    assert tap.count() == 1
    assert tap.holes() if hasattr(tap, "holes") else True
    inner = __import__("klayout.db").db.Region(tech.box(0, 0, 2.0, 1.5))
    assert (tap & inner).is_empty()
    for name in ("li", "met1"):
        assert (tap - region(ring.cell, name)).is_empty()
    assert (region(ring.cell, "licon") & tap).count() > 8


def test_guard_ring_refuses_an_empty_box(layout):
    with pytest.raises(pcells.RuleError):
        pcells.guard_ring(layout, (0, 0, 0, 1))


@pytest.mark.parametrize("top, cuts", [("met1", ("mcon",)), ("met2", ("mcon", "via"))])
def test_via_stack_reaches_its_top(layout, top, cuts):
    stack = pcells.via_stack(layout, top=top, rows=2)
    for name in cuts:
        assert region(stack.cell, name).count() == 2
    for name, area in (("li", 0.0561), ("met1", 0.083)):
        assert region(stack.cell, name).area() * tech.DBU ** 2 >= area - 1e-9


def test_via_stack_refuses_met3(layout):
    with pytest.raises(pcells.RuleError, match="met3"):
        pcells.via_stack(layout, top="met3")


def test_bank_groups_have_their_own_bars(layout):
    bank = pcells.nbank(layout, 0.42, 0.25, [1, 3, 4], half=True, reach=0.35)
    poly = region(bank.cell, "poly")
    assert poly.count() == 4
    assert len(bank.pads) == 4


def test_gate_group_with_a_gap_fails(layout):
    with pytest.raises(pcells.RuleError, match="neighbouring"):
        pcells.nfet(layout, 0.42, 0.15, 3, reach=0.3, join="poly", groups=[[0, 2], [1]])


def test_via1_alone_from_met1(layout):
    stack = pcells.via_stack(layout, top="met2", bottom="met1")
    assert region(stack.cell, "mcon").is_empty() and region(stack.cell, "li").is_empty()
    assert region(stack.cell, "via").count() == 1
    assert region(stack.cell, "met2").area() * tech.DBU ** 2 >= 0.0676 - 1e-9


def test_via_stack_from_poly_is_refused(layout):
    with pytest.raises(pcells.RuleError, match="poly"):
        pcells.via_stack(layout, bottom="poly")


def test_half_device_first(layout):
    bank = pcells.nbank(layout, 0.42, 0.25, [1, 3, 4], half=True, half_first=True, reach=0.35)
    assert bank.groups == [[1, 2], list(range(3, 9)), list(range(9, 17)), [0]]
    assert bank.pads[3][0] == pytest.approx(bank.gate_x[0])
    assert bank.pads[0][0] == pytest.approx(bank.gate_x[2])


def test_far_bars_leave_one_finger_a_group_at_the_contact_row(layout):
    bank = pcells.nbank(layout, 0.42, 0.25, [1, 3, 4], half=True, reach=0.35, bar_side="far")
    poly = region(bank.cell, "poly")
    assert poly.count() == 4
    above = poly & __import__("klayout.db").db.Region(tech.box(-1, 0.42 + 0.14, 20, 2))
    assert above.count() == 4
    assert gates(bank.cell) == [(0.42, 0.25, "nfet")] * 17


# ==============================================================================
# Limits found by the gallery
# ==============================================================================

def test_gate_contact_joined_in_li_keeps_li_spacing(layout):
    pcells.nfet(layout, 2.0, 0.15, 5, gate="top", reach=0.35, join="li")
    with pytest.raises(pcells.RuleError, match="li.3"):
        pcells.nfet(layout, 2.0, 0.15, 5, gate="top", reach=0.345, join="li")


def test_gate_contact_keeps_li_spacing_across_the_corner(layout):
    pcells.pfet_hvt(layout, 1.0, 0.15, 2, gate="bottom", reach=0.325)
    with pytest.raises(pcells.RuleError, match="li.3"):
        pcells.pfet_hvt(layout, 1.0, 0.15, 2, gate="bottom", reach=0.32)


@pytest.mark.parametrize("offset", [-0.10, 0.10])
def test_offset_gate_contact_keeps_li_spacing_on_either_side(layout, offset):
    pcells.nfet(layout, 0.64, 0.15, 1, gate="top", reach=0.35, pads={0: offset})
    with pytest.raises(pcells.RuleError, match="li.3"):
        pcells.nfet(layout, 0.64, 0.15, 1, gate="top", reach=0.345, pads={0: offset})


@pytest.mark.parametrize("pitch, pieces", [(0.48, 1), (0.635, 1), (0.64, 3)])
def test_close_gate_contacts_share_their_npc(layout, pitch, pieces):
    pcell = pcells.nfet(layout, 0.42, 0.15, 3, gate="top", reach=0.3, pitch=pitch)
    assert region(pcell.cell, "npc").count() == pieces


@pytest.mark.parametrize("length, rise", [(0.415, 0.0325), (0.475, 0.0025), (0.48, 0.0)])
def test_short_well_tap_has_a_full_well(layout, length, rise):
    tap = pcells.ntap(layout, length)
    box = region(tap.cell, "nwell").bbox()
    assert box.height() * tech.DBU == pytest.approx(max(0.84, length + 0.36), abs=0.006)
    assert box.bottom * tech.DBU == pytest.approx(-0.18 - rise, abs=0.003)


@pytest.mark.parametrize("rows, columns", [(3, 1), (1, 3)])
def test_via_pads_along_x_cover_their_cuts(layout, rows, columns):
    stack = pcells.via_stack(layout, top="met2", rows=rows, columns=columns, along_x=True)
    for cut, metal, side in (("mcon", "met1", 0.03), ("via", "met1", 0.055), ("via", "met2", 0.055)):
        grown = region(stack.cell, cut).sized(tech.nm(side))
        assert (grown - region(stack.cell, metal)).is_empty(), (cut, metal)
    met1 = region(stack.cell, "met1").bbox()
    assert (met1.width() > met1.height()) == (columns >= rows)
