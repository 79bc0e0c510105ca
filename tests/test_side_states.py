# ------------------------------------------------------------------------------
# test_side_states.py   committed tables against slow side states off the middle
# ------------------------------------------------------------------------------

import pathlib

import pytest

from egret.char import cells, liberty, sequential
from egret.char.deck import CORNERS, Bench
from egret.char.measure import combinational
from egret.char.ngspice import Session

# a table may lie above a state's figure, never below it by more than this
RELATIVE = 0.05
ABSOLUTE = 2e-3   # ns


def committed(corner, cell, pin):
    library = liberty.read(pathlib.Path(f"lib/egret__{corner}.lib").read_text())
    return library.find("cell", cell)[0].find("pin", pin)[0]


def timing(pin, related, kind):
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    assert len(found) == 1, f"{len(found)} {kind} arcs from {related}"
    return found[0]


def entry(group, *indices):
    """Value of a table at the given index values."""
    axes = [[float(value) for value in group.values(f"index_{number}")[0]] for number in (1, 2)[:len(indices)]]
    rows = group.values("values")
    position = [axis.index(index) for axis, index in zip(axes, indices)]
    line = rows[position[0]] if len(indices) == 2 else rows[0]
    return float(line[position[-1]])


def covers(table, figure):
    return table >= figure - max(RELATIVE * figure, ABSOLUTE)


def extracted(cell):
    netlist = cells.EXTRACTED / f"{cell}.spice"
    assert netlist.exists(), "build the extracted netlists first (make extract)"
    return netlist


def test_a_table_may_lie_5_percent_or_2_ps_under_a_figure():
    assert covers(0.5701, 0.6) and not covers(0.5699, 0.6)
    assert covers(0.0181, 0.02) and not covers(0.0179, 0.02)
    assert covers(0.9, 0.6)


def test_an_index_value_that_the_table_lacks_fails():
    library = liberty.read(pathlib.Path("lib/egret__tt_025C_1v80.lib").read_text())
    arc = timing(library.find("cell", "egret__lutmux4_1")[0].find("pin", "Z")[0], "S1", "combinational")
    with pytest.raises(ValueError):
        entry(arc.find("cell_fall")[0], 1.4, 0.0005)


# ==============================================================================
# LUTMUX4: S1 to Z with A2 high
# ==============================================================================

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_lutmux4_s1_to_z_table_covers_the_switch_from_a2_to_a0(corner, tmp_path):
    """On a slow falling S1 the second-level nMOS gated by S1 holds mz on m23
    until S1 falls to its threshold, which makes this state the slowest at
    1.5 ns although it is faster at the grid's middle."""
    cell = "egret__lutmux4_1"
    side = dict(A0=0, A1=0, A2=1, A3=0, S0=0)
    bench = Bench(cell, extracted(cell), CORNERS[corner], cells.LUTMUX_INPUTS, ["Z"])
    with Session(bench.text(), tmp_path) as session:
        tables, _ = combinational(session, bench, "S1", "Z", False, side, [1.5], [0.0005], 0.0, cells.LUTMUX_WAIT)

    arc = timing(committed(corner, cell, "Z"), "S1", "combinational")
    for name in ("cell_fall", "rise_transition"):
        figure = tables[name][0][0]
        table = entry(arc.find(name)[0], 1.5, 0.0005)
        assert covers(table, figure), f"{name} {table:.4f} ns against {figure:.4f} ns in this state"


# ==============================================================================
# TLFF: setup of D2 rising with T = 4 from T0 and T1
# ==============================================================================

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_tlff_d2_setup_table_covers_the_tie_from_t0_and_t1(corner, tmp_path):
    cell = "egret__tlff_1"
    flop = cells.tlff_flop(cell, CORNERS[corner], extracted(cell))
    state = dict(D0=0, D1=0, D2=1, T0=1, T1=1, T2=0)
    slew = cells.CLOCK_SLEWS[0]
    copies = flop.bench(sequential.COPIES)
    with Session(flop.bench().text(sequential.initial_conditions(flop, 1)), tmp_path, cell) as session, \
            Session(copies.text(sequential.initial_conditions(flop, copies.copies)), tmp_path,
                    f"{cell}_copies") as runs:
        search = sequential.Constraint(session, runs, copies, flop, "D2", "setup", True,
                                       cells.LOADS[1] * 1e-12, {})
        assert state in search.states
        figure = search.search(state, slew * 1e-9) * 1e9

    arc = timing(committed(corner, cell, "D2"), "CLK", "setup_rising")
    table = entry(arc.find("rise_constraint")[0], slew)
    assert covers(table, figure), f"setup {table:.4f} ns against {figure:.4f} ns in this state"


# ==============================================================================
# TLFF: a failing pocket of D0 at a slow clock
# ==============================================================================

POCKET = dict(D0=1, D1=0, D2=0, T0=1, T1=0, T2=0)


@pytest.fixture(scope="module")
def pocket(tmp_path_factory):
    """Push-out of D0 rising with T = 1 at tt, a 1.5 ns clock slew and the
    data edge's midpoint 500 ps ahead of the clock's, and the committed
    setup at that slew (ns)."""
    cell = "egret__tlff_1"
    corner = "tt_025C_1v80"
    flop = cells.tlff_flop(cell, CORNERS[corner], extracted(cell))
    copies = flop.bench(sequential.COPIES)
    folder = tmp_path_factory.mktemp("pocket")
    with Session(flop.bench().text(sequential.initial_conditions(flop, 1)), folder, cell) as session, \
            Session(copies.text(sequential.initial_conditions(flop, copies.copies)), folder,
                    f"{cell}_copies") as runs:
        search = sequential.Constraint(session, runs, copies, flop, "D0", "setup", True,
                                       cells.LOADS[1] * 1e-12, {})
        pushout, = search.evaluate([(POCKET, 500e-12)], 1.5e-9)
    arc = timing(committed(corner, cell, "D0"), "CLK", "setup_rising")
    return pushout, entry(arc.find("rise_constraint")[0], 1.5)


def test_tlff_d0_fails_at_500_ps_with_t1_at_a_slow_clock(pocket):
    pushout, _ = pocket
    assert pushout is not None and pushout > 0.10


@pytest.mark.xfail(strict=True, reason="listed miss views:constraint_pocket: the search finds a failing "
                                        "range above a passing one only where one of its samples lands in it")
def test_tlff_d0_setup_table_covers_a_failing_pocket_at_a_slow_clock(pocket):
    _, table = pocket
    assert table >= 0.5
