# ------------------------------------------------------------------------------
# test_char_cells.py   side states and merged tables of the LUTMUX4 recipe
# ------------------------------------------------------------------------------

import pytest

from egret.char import cells
from egret.char.function import evaluate
from egret.char.ngspice import CharError


def grid(value, rows=1, columns=1):
    return [[value] * columns for _ in range(rows)]


def tables(rise, fall=0.1, rise_slew=0.05, fall_slew=0.05, rows=1, columns=1):
    return {"cell_rise": grid(rise, rows, columns), "cell_fall": grid(fall, rows, columns),
            "rise_transition": grid(rise_slew, rows, columns), "fall_transition": grid(fall_slew, rows, columns),
            "rise_power": grid(rise * 10, rows, columns), "fall_power": grid(fall * 10, rows, columns)}


# ==============================================================================
# Side states
# ==============================================================================

@pytest.mark.parametrize("pin, selects", [("A0", (0, 0)), ("A1", (1, 0)), ("A2", (0, 1)), ("A3", (1, 1))])
def test_data_pin_reaches_z_only_when_selected(pin, selects):
    found = cells.sensitising(pin)
    assert len(found) == 8
    assert all((side["S0"], side["S1"]) == selects and not inverting for side, inverting in found)


@pytest.mark.parametrize("pin, pair", [("S0", (("A0", "A1"), ("A2", "A3"))), ("S1", (("A0", "A2"), ("A1", "A3")))])
def test_select_reaches_z_in_either_sense(pin, pair):
    found = cells.sensitising(pin)
    assert len(found) == 16
    assert sum(inverting for _, inverting in found) == 8
    other = "S1" if pin == "S0" else "S0"
    for side, inverting in found:
        low, high = pair[side[other]]
        assert side[low] != side[high]
        assert inverting == bool(side[low])


def test_sensitising_states_follow_the_function():
    for pin in cells.LUTMUX_INPUTS:
        for side, inverting in cells.sensitising(pin):
            assert evaluate(cells.LUTMUX_FUNCTION, dict(side, **{pin: 1})) == (not inverting)


def test_a_pin_that_never_reaches_z_fails(monkeypatch):
    monkeypatch.setattr(cells, "LUTMUX_FUNCTION", "A0 & !A0")
    with pytest.raises(CharError, match="no side state"):
        cells.sensitising("A0")


# ==============================================================================
# Merged tables
# ==============================================================================

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_grid_point_takes_the_greater_run_in_either_order(order):
    first = tables(0.2, fall=0.1, rows=3, columns=3)
    second = tables(0.3, fall=0.2, rows=3, columns=3)
    first["cell_rise"][0][0] = 0.9
    entries = [("first", (first, {})), ("second", (second, {}))]
    merged, winners = cells.pick_greatest(dict(entries[index] for index in order))
    assert merged["cell_rise"][0][0] == 0.9
    assert merged["cell_rise"][1][1] == 0.3 and merged["cell_rise"][2][2] == 0.3
    assert merged["rise_power"] == second["rise_power"]
    assert winners["cell_rise"] == ["first", "second"] and winners["cell_fall"] == ["second"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_state_slower_only_at_a_corner_of_the_grid_gives_that_entry(order):
    # the grid's middle favours 'middle'; the slowest slew and least load favour 'corner'
    middle = tables(0.3, fall=0.33, rows=5, columns=5)
    corner = tables(0.25, fall=0.31, rows=5, columns=5)
    corner["cell_fall"][4][0] = 0.61
    middle["cell_fall"][4][0] = 0.376
    entries = [("middle", (middle, {})), ("corner", (corner, {}))]
    merged, winners = cells.pick_greatest(dict(entries[index] for index in order))
    assert merged["cell_fall"][4][0] == 0.61
    assert merged["cell_rise"][2][2] == 0.3 and merged["rise_power"] == middle["rise_power"]
    assert winners["cell_fall"] == ["corner", "middle"] and winners["cell_rise"] == ["middle"]


# ==============================================================================
# Tie leakage
# ==============================================================================

def tie_leakage(netlist, folder):
    from egret.char.deck import CORNERS, Bench
    from egret.char.measure import leakage
    from egret.char.ngspice import Session

    bench = Bench("egret__tie_1", netlist, CORNERS["tt_025C_1v80"], [], ["HI", "LO"])
    with Session(bench.text(), folder) as session:
        return leakage(session, bench, [{}], outputs=lambda state: {"HI": 1, "LO": 0})[0]


def test_tie_leakage_is_the_hand_value_of_zero(tmp_path):
    """Neither device has a voltage across it and every junction sits at zero
    bias, so the supplies deliver no current; signoff does not simulate this
    figure again."""
    netlist = cells.EXTRACTED / "egret__tie_1.spice"
    assert netlist.exists(), "build the extracted netlists first (make extract)"
    assert abs(tie_leakage(netlist, tmp_path)) < 1e-15


def test_tie_with_its_outputs_exchanged_fails(tmp_path):
    text = (cells.EXTRACTED.parent.parent / "cells" / "egret__tie_1.spice").read_text()
    swapped = text.replace("Xlow  LO HI", "Xlow  HI LO").replace("Xhigh HI LO", "Xhigh LO HI")
    assert swapped.count("HI LO VGND") == 1 and swapped.count("LO HI VPWR") == 1
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    with pytest.raises(CharError, match="settled at"):
        tie_leakage(path, tmp_path / "run")


# ==============================================================================
# Longer wait for slow cells
# ==============================================================================

SLOW_CELL = """* a 1 kohm, 1 pF low-pass standing in for a slow cell
.subckt slow A VGND VNB VPB VPWR Y
r1 A Y 1k
c1 Y VGND 1p
.ends slow
"""


def slow_arc(tmp_path, extra):
    from egret.char.deck import CORNERS, Bench
    from egret.char.measure import combinational
    from egret.char.ngspice import Session

    netlist = tmp_path / "slow.spice"
    netlist.write_text(SLOW_CELL)
    bench = Bench("slow", netlist, CORNERS["tt_025C_1v80"], ["A"], ["Y"])
    with Session(bench.text(), tmp_path / f"run{extra}") as session:
        return combinational(session, bench, "A", "Y", False, {}, [0.01], [0.0005], 0.0, extra)


def test_a_slow_output_fails_without_the_longer_wait(tmp_path):
    # 0.5 ns of wait is under four time constants, so Y is still 2 % short
    with pytest.raises(CharError, match="did not settle"):
        slow_arc(tmp_path, 0.0)


def test_the_longer_wait_lets_a_slow_output_settle(tmp_path):
    tables, _ = slow_arc(tmp_path, 5e-9)
    # a first-order step crosses 50 % after ln 2 time constants (1 ns each)
    assert tables["cell_rise"][0][0] == pytest.approx(0.693, rel=0.02)
    assert tables["cell_fall"][0][0] == pytest.approx(0.693, rel=0.02)
