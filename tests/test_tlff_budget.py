# ------------------------------------------------------------------------------
# test_tlff_budget.py        arithmetic and parsing of the TLFF budget
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/dev"))
import tlff_budget as budget  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells/egret__tlff_1.spice"


def schematic():
    return budget.read_cell(SCHEMATIC.read_text())


# ==============================================================================
# Sigma arithmetic
# ==============================================================================

def test_group_sigma_hand_case():
    # 4 unit/V shared by four 30 mV fingers gives 1 unit/V times 60 mV
    assert budget.group_sigma(4.0, [0.03] * 4, 1) == pytest.approx(0.06)
    assert budget.group_sigma(-4.0, [0.03] * 4, 2) == pytest.approx(0.06 * math.sqrt(2))
    assert budget.group_sigma(4.0, [], 1) == 0.0


def test_group_sigma_unequal_fingers():
    assert budget.group_sigma(2.0, [0.03, 0.04], 1) == pytest.approx(0.05)
    assert budget.group_sigma(2.0, [0.04, 0.03], 1) == pytest.approx(0.05)


def test_group_sigma_refuses_bad_input():
    with pytest.raises(budget.BudgetError):
        budget.group_sigma(1.0, [0.03, 0.0], 1)
    with pytest.raises(budget.BudgetError):
        budget.group_sigma(1.0, [0.03], 3)


def test_combine_hand_case():
    assert budget.combine({"a": 0.03, "b": 0.04}) == pytest.approx(0.05)
    assert budget.combine({"b": 0.04, "a": 0.03}) == pytest.approx(0.05)


@pytest.mark.parametrize("value", [None, float("nan"), -0.01])
def test_combine_refuses_garbled_contribution(value):
    with pytest.raises(budget.BudgetError):
        budget.combine({"a": 0.03, "b": value})


def test_combine_refuses_nothing():
    with pytest.raises(budget.BudgetError):
        budget.combine({})


def test_sensitivity_is_central_difference():
    assert budget.sensitivity(0.52, 0.48, 0.005) == pytest.approx(4.0)
    assert budget.sensitivity(0.48, 0.52, 0.005) == pytest.approx(-4.0)


# ==============================================================================
# Area to meet the target
# ==============================================================================

def test_area_factor_single_group():
    dominant, factor = budget.area_factor({"bank": 0.12, "foot": 0.0})
    assert dominant == {"bank"}
    assert factor == pytest.approx(4.0)


def test_area_factor_keeps_the_rest():
    dominant, factor = budget.area_factor({"bank": 0.12, "cross": 0.03})
    assert dominant == {"bank"}
    assert factor == pytest.approx(0.0144 / (0.0036 - 0.0009))


def test_area_factor_share_limit():
    # a group at exactly 10 % of the variance is dominant, one just under is not
    at_limit = math.sqrt(0.1 / 0.9) * 0.09
    dominant, _ = budget.area_factor({"bank": 0.09, "cross": at_limit * 1.0001})
    assert dominant == {"bank", "cross"}
    dominant, _ = budget.area_factor({"bank": 0.09, "cross": at_limit * 0.999})
    assert dominant == {"bank"}


def test_area_factor_scales_all_when_the_rest_is_too_large():
    contributions = {"bank": 0.3, "a": 0.05, "b": 0.05, "c": 0.05, "d": 0.05, "e": 0.05}
    dominant, factor = budget.area_factor(contributions)
    assert dominant == set(contributions)
    assert factor == pytest.approx(budget.combine(contributions) ** 2 / 0.06 ** 2)


def test_worst_picks_the_larger_sigma_in_both_orders():
    for tie, below in ((0.05, 0.07), (0.07, 0.05)):
        results = {(7, 7): {"sigma": tie}, (6, 7): {"sigma": below}}
        assert budget.worst(results, 7)["sigma"] == 0.07


def test_worst_fails_on_a_missing_case():
    with pytest.raises(budget.BudgetError):
        budget.worst({(7, 7): {"sigma": 0.05}}, 7)


# ==============================================================================
# Cases and polarity steering
# ==============================================================================

def test_steered_cases():
    assert budget.steered(0, 0) == (7, 7)
    assert budget.steered(0, 1) == (6, 7)
    assert budget.steered(3, 4) == (3, 4)
    for data, threshold in budget.studied_pairs():
        assert budget.weight(data) + 8.5 - budget.weight(threshold) >= 0
    # at most 8.5 units at a tie, and 9.5 at T = 4 (T2 alone) with D = 3
    ties = [16.5 - 2 * budget.weight(budget.steered(code, code)[0]) for code in range(8)]
    below = [16.5 - budget.weight(d) - budget.weight(t)
             for label, data, threshold in budget.threshold_cases() if "below" in label
             for d, t in [budget.steered(data, threshold)]]
    assert max(ties) == 8.5
    assert max(below) == 9.5


def test_threshold_cases_take_the_largest_sum_below():
    cases = {label: (data, threshold) for label, data, threshold in budget.threshold_cases()}
    assert "T0_below" not in cases
    assert budget.weight(cases["T7_below"][0]) == 7
    assert budget.weight(cases["T2_below"][0]) == 1


# ==============================================================================
# Netlist groups
# ==============================================================================

def test_schematic_groups_and_fingers():
    _, devices, _ = schematic()
    found = budget.groups(devices)
    data = sum(device.fingers for device, _ in found["data bank"])
    threshold = sum(device.fingers for device, _ in found["threshold bank"])
    assert (data, threshold, len(found["half"])) == (17, 16, 1)


def test_missing_group_fails():
    _, devices, _ = schematic()
    with pytest.raises(budget.BudgetError, match="half"):
        budget.groups([device for device in devices if device.name != "Xhalf"])
    with pytest.raises(budget.BudgetError, match="threshold bank bit 1"):
        budget.groups([device for device in devices if device.name != "Xthreshold1"])


def test_extracted_names_and_swapped_ends():
    line = "X7 foot.n2 gt1 threshold_drain.n1 VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.84 l=0.25"
    _, devices, _ = budget.read_cell(f".subckt egret__tlff_1 A\n{line}\n.ends\n")
    assert budget.classify(devices[0]) == ("threshold bank", ("t", 1))


def test_unknown_device_fails():
    line = "X9 foot gd1 VPWR VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.25"
    _, devices, _ = budget.read_cell(f".subckt egret__tlff_1 A\n{line}\n.ends\n")
    with pytest.raises(budget.BudgetError):
        budget.classify(devices[0])


def test_garbled_netlist_fails():
    with pytest.raises(budget.BudgetError):
        budget.read_cell(".subckt egret__tlff_1 A\nX1 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(budget.BudgetError):
        budget.read_cell(".subckt nokit A\n.ends\n")
    _, devices, _ = budget.read_cell(
        ".subckt egret__tlff_1 A\nX1 a b c d sky130_fd_pr__nfet_01v8 w=wide l=1\n.ends\n")
    with pytest.raises(budget.BudgetError):
        devices[0].number("w")


def test_bank_finger_sigma_matches_the_kit_model():
    _, devices, _ = budget.read_cell(
        ".subckt egret__tlff_1 A\nX1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.25\n.ends\n")
    constants = {budget.NFET: budget.pelgrom(budget.NFET)}
    assert budget.finger_sigma(devices[0], constants) == pytest.approx(30.7e-3, rel=0.01)


# ==============================================================================
# Simulation output
# ==============================================================================

def test_margins_read():
    output = "margin a 0.512\nmargin b -0.2\n"
    assert budget.margins(output, ["a", "b"]) == {"a": 0.512, "b": -0.2}


@pytest.mark.parametrize("output", [
    "margin a 0.5\n",
    "margin a 0.5\nmargin b nan?\n",
    "margin a 0.5\nmargin b\n",
    "",
])
def test_garbled_margins_fail(output):
    with pytest.raises(budget.BudgetError):
        budget.margins(output, ["a", "b"])


def test_margin_at_the_span_fails():
    limit = budget.SPAN / 2 - 2 * budget.RESOLUTION
    assert budget.margins(f"margin a {limit}\n", ["a"])["a"] == limit
    with pytest.raises(budget.BudgetError):
        budget.margins(f"margin a {limit + 1e-4}\n", ["a"])
    with pytest.raises(budget.BudgetError):
        budget.margins(f"margin a {-limit - 1e-4}\n", ["a"])


def test_missing_netlist_fails(tmp_path):
    assert budget.main(["--netlist", str(tmp_path / "nokit.spice")]) == 1


def test_search_span_covers_the_nominal_margin():
    assert budget.search_span(7, 7) == 3.0
    assert budget.search_span(5, 6) == 5.0
    assert budget.search_span(7, 6) == 5.0


def test_trim_devices_only_when_asked():
    ports, devices, others = schematic()
    with_trims, _ = budget.cell_text(ports, devices, others)
    without, _ = budget.cell_text(ports, devices, others, trims=False)
    assert "Xtrim_a" in with_trims and "Xprior_b" in with_trims
    assert "trim" not in without and "prior" not in without


def test_stored_run_must_match_its_deck(tmp_path):
    (tmp_path / "case.cir").write_text("deck")
    (tmp_path / "case.log").write_text("margin a 0.5\n")
    assert budget.stored(tmp_path, "case.cir", "deck") == "margin a 0.5\n"
    with pytest.raises(budget.BudgetError):
        budget.stored(tmp_path, "case.cir", "another deck")
    with pytest.raises(budget.BudgetError):
        budget.stored(tmp_path, "missing.cir", "deck")
    (tmp_path / "case.log").write_text("Error: no such vector\nmargin a 0.5\n")
    with pytest.raises(budget.BudgetError):
        budget.stored(tmp_path, "case.cir", "deck")
