# ------------------------------------------------------------------------------
# test_char.py     characteriser measures, search and failures
# ------------------------------------------------------------------------------

import json
import math
import os
import stat

import pytest

from egret.char import __main__ as char_main
from egret.char import sequential
from egret.char.ngspice import CharError, Session
from egret.char.search import Bracket, narrow
from egret.char.wave import Wave
from egret.spice import OPTIONS

RC = f"""* rc of 1 kohm and 1 pF
vin in 0 pwl(0 0 1n 0 1.01n 1 20n 1)
r1 in out 1k
c1 out 0 1p
{OPTIONS}
.end
"""

# ==============================================================================
# Measures on an RC
# ==============================================================================


def test_rc_delay_and_slew_match_the_time_constant(tmp_path):
    with Session(RC, tmp_path) as session:
        session.tran(1e-12, 8e-9, 0, 5e-12)
        wave = session.wave(["v(in)", "v(out)"])
    tau = 1e-9
    delay = wave.cross("v(out)", 0.5, True, 0) - wave.cross("v(in)", 0.5, True, 0)
    slew = wave.slew("v(out)", 1.0, True, 0)
    # the 10 ps ramp delays the output by half its length, which the 50 % points take out
    assert delay == pytest.approx(tau * math.log(2), rel=0.01)
    assert slew == pytest.approx(tau * math.log(4), rel=0.01)


def test_rc_charge_is_c_times_swing(tmp_path):
    with Session(RC, tmp_path) as session:
        session.tran(1e-12, 12e-9, 0, 5e-12)
        wave = session.wave(["v(out)", "i(vin)"])
    # the source delivers C V into the capacitor, through the resistor
    assert -wave.charge("i(vin)", 0.5e-9, 12e-9) == pytest.approx(1e-12, rel=0.01, abs=0)


def test_a_falling_crossing_is_not_taken_for_a_rising_one():
    wave = Wave([0, 1, 2, 3], {"v": [1.0, 0.0, 0.0, 1.0]})
    assert wave.cross("v", 0.5, True) == pytest.approx(2.5)
    assert wave.cross("v", 0.5, False) == pytest.approx(0.5)


# ==============================================================================
# Constraint search
# ==============================================================================


def toy(setup):
    """Push-out of a toy flop whose 10 % point lies at 'setup' (s): it fails
    20 ps earlier and pushes out as 2 ps over the remaining margin."""

    def evaluate(offsets):
        results = []
        for offset in offsets:
            margin = offset - (setup - 20e-12)
            results.append(None if margin <= 0 else 0.02 + 1.6e-12 / margin)
        return results

    return evaluate


def test_search_finds_a_setup_inside_the_bracket():
    assert narrow(toy(150e-12), -500e-12, 800e-12, 2, 2e-12, 12) == pytest.approx(150e-12, abs=0.5e-12)


def test_search_finds_a_setup_just_inside_each_end():
    assert narrow(toy(-470e-12), -500e-12, 800e-12, 2, 2e-12, 12) == pytest.approx(-470e-12, abs=0.5e-12)
    assert narrow(toy(795e-12), -500e-12, 800e-12, 2, 2e-12, 12) == pytest.approx(795e-12, abs=0.5e-12)


def test_search_fails_when_the_answer_lies_past_either_end():
    with pytest.raises(CharError, match="passing end"):
        narrow(toy(805e-12), -500e-12, 800e-12, 2, 2e-12, 12)
    with pytest.raises(CharError, match="failing end"):
        narrow(toy(-600e-12), -500e-12, 800e-12, 2, 2e-12, 12)


@pytest.mark.xfail(strict=True, reason="listed miss views:constraint_pocket: the search finds a failing "
                                        "pocket above a passing range only where one of its samples lands in it")
def test_search_finds_the_top_of_a_failing_pocket():
    """Shaped as D0 rising with T = 1 at ss and a 1.5 ns clock slew: it passes
    from -0.19 to 0.5 ns and fails again up to 0.8 ns."""

    def pocket(offsets):
        return [None if offset < -190e-12 else 0.145 if 500e-12 <= offset < 800e-12 else 0.03
                for offset in offsets]

    assert narrow(pocket, -1300e-12, 2300e-12, 2, 2e-12, 12) == pytest.approx(800e-12, abs=2e-12)


def test_search_runs_with_the_bracket_in_either_sense():
    # a hold search counts its offset the other way
    def hold(offsets):
        return toy(100e-12)([-offset for offset in offsets])

    assert narrow(hold, 500e-12, -800e-12, 2, 2e-12, 12) == pytest.approx(-100e-12, abs=0.5e-12)


def test_search_that_cannot_close_in_its_rounds_fails():
    with pytest.raises(CharError, match="wide after"):
        narrow(toy(150e-12), -500e-12, 800e-12, 2, 2e-12, 2)


# ==============================================================================
# Side states
# ==============================================================================


class Majority:
    inputs = ["A", "B"]

    def next(self, state):
        return state["A"] & state["B"]

    def states(self):
        for a in (0, 1):
            for b in (0, 1):
                yield {"A": a, "B": b}


def key(**state):
    return tuple(state.items())


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_slowest_state_is_picked_in_either_order(first, second):
    found = {key(A=0, B=0): {"Q": (first, 0.1)}, key(A=0, B=1): {"Q": (second, 0.3)},
             key(A=1, B=1): {"Q": (0.9, 0.2)}}
    picked = sequential.slowest(Majority(), found, "Q", 0, 0)
    assert found[picked]["Q"][0] == max(first, second)
    assert sequential.slowest(Majority(), found, "Q", 0, 1) == key(A=0, B=1)


def test_decisive_states_are_those_in_which_the_pin_flips_the_next_state():
    assert list(sequential.decisive(Majority(), "A", 1)) == [{"A": 1, "B": 1}]
    assert list(sequential.decisive(Majority(), "A", 0)) == [{"A": 0, "B": 1}]


# ==============================================================================
# Worst decisive state at one clock slew
# ==============================================================================


class Toy:
    """Decisive states named by letter, each with the toy push-out of its own
    setup (s) at each clock slew, searched by the real bracket; it counts the
    offsets that each state was simulated at."""

    def __init__(self, setups):
        self.setups = setups
        self.states = [{"name": name} for name in setups]
        self.runs = {name: 0 for name in setups}

    def evaluate(self, name, slew):
        def run(offsets):
            self.runs[name] += len(offsets)
            return toy(self.setups[name][slew])(offsets)
        return run

    def open(self, state, slew):
        if slew not in self.setups[state["name"]]:
            raise CharError(f"the failing end of the bracket passes for {state['name']}")
        return Bracket(self.evaluate(state["name"], slew), -1300e-12, 2300e-12, 2, 2e-12, 12)

    def search(self, state, slew):
        return self.open(state, slew).close().answer()


def searched(setups, slew=0):
    """Each state's own search, as sequential.worst would make it unpruned."""
    return {name: Toy(setups).search({"name": name}, slew) for name in setups}


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_the_greatest_setup_is_taken_in_either_order(order):
    values = dict(a=-187e-12, b=300e-12, c=811e-12)
    toy_flop = Toy({name: {0: values[name]} for name in order})
    value, state = sequential.worst(toy_flop, 0)
    assert state == {"name": "c"}
    assert value == searched(toy_flop.setups)["c"] == pytest.approx(811e-12, abs=0.5e-12)


def test_states_far_below_the_worst_are_not_closed_to_the_resolution():
    toy_flop = Toy({"a": {0: -187e-12}, "b": {0: 811e-12}})
    sequential.worst(toy_flop, 0)
    lone = Toy({"a": {0: -187e-12}})
    lone.search({"name": "a"}, 0)
    assert toy_flop.runs["a"] < lone.runs["a"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_state_just_over_another_is_taken_in_either_order(order):
    # 1 ps apart, so both brackets must be closed to the resolution
    values = dict(a=400e-12, b=401e-12)
    toy_flop = Toy({name: {0: values[name]} for name in order})
    value, state = sequential.worst(toy_flop, 0)
    assert state == {"name": "b"} and value == searched(toy_flop.setups)["b"]


def test_the_first_state_wins_a_tie():
    toy_flop = Toy({"a": {0: 400e-12}, "b": {0: 400e-12}})
    assert sequential.worst(toy_flop, 0)[1] == {"name": "a"}


def test_each_clock_slew_takes_its_own_worst_state():
    toy_flop = Toy({"a": {0: 300e-12, 1: 500e-12}, "b": {0: 250e-12, 1: 600e-12}})
    assert sequential.worst(toy_flop, 0)[1] == {"name": "a"}
    assert sequential.worst(toy_flop, 1)[1] == {"name": "b"}


def test_a_state_whose_search_fails_fails_the_constraint():
    toy_flop = Toy({"a": {0: 300e-12}, "b": {}})
    with pytest.raises(CharError, match="failing end"):
        sequential.worst(toy_flop, 0)


def test_a_bracket_closed_in_two_steps_ends_where_one_closed_at_once_does():
    for setup in (-470e-12, -187e-12, 150e-12, 811e-12, 2290e-12):
        whole = Bracket(toy(setup), -1300e-12, 2300e-12, 2, 2e-12, 12).close()
        steps = Bracket(toy(setup), -1300e-12, 2300e-12, 2, 2e-12, 12).close(50e-12)
        assert steps.width <= 50e-12 and whole.span[0] >= steps.span[0] and whole.span[1] <= steps.span[1]
        assert steps.close().answer() == whole.answer()


# ==============================================================================
# Failing runs
# ==============================================================================


def test_a_transient_past_its_step_count_fails(tmp_path):
    with pytest.raises(CharError, match="interrupted|without its data"):
        with Session(RC, tmp_path, step_limit=50) as session:
            session.tran(1e-12, 8e-9, 0, 1e-12)


def test_an_ngspice_that_dies_fails(tmp_path):
    with pytest.raises(CharError, match="ended"):
        with Session(RC, tmp_path) as session:
            session.process.kill()
            session.process.wait()
            session.tran(1e-12, 8e-9, 0, 5e-12)


def test_a_deck_that_does_not_expand_fails(tmp_path):
    broken = RC.replace("r1 in out 1k", "r1 in out {nothing_defined}")
    with pytest.raises(CharError):
        with Session(broken, tmp_path):
            pass


def test_an_error_line_fails_the_command(tmp_path):
    with pytest.raises(CharError, match="reported"):
        with Session(RC, tmp_path) as session:
            session.command("alter nothing_here = 1")


def test_an_operating_point_from_the_transient_fallback_fails(tmp_path):
    program = stand_in(tmp_path, "    op) echo 'Note: Transient op started' ;;\n")
    with Session(RC, tmp_path / "run", program=program) as session:
        with pytest.raises(CharError, match="Transient op started"):
            session.command("op")


def stand_in(folder, cases):
    """An ngspice stand-in that answers every echo and runs the given sh case
    lines for the other commands."""
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "while read line; do\n"
                      "  case \"$line\" in\n" + cases +
                      "    echo*) echo \"${line#echo }\" ;;\n"
                      "    quit) exit 0 ;;\n"
                      "  esac\n"
                      "done\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def stalling_ngspice(folder, stall, error="Timestep too small; time = 2.44602e-09, timestep = 6.25e-23"):
    """A stand-in whose transients with a largest step in 'stall' end on the
    error given, and whose others end with their data; every tran line is
    kept in trans.txt."""
    cases = "".join(f"      {tmax}) echo 'doAnalyses: TRAN:  {error}: trouble with node \"vt2_1#branch\"' ;;\n"
                    for tmax in stall)
    return stand_in(folder, "    tran*) echo \"$line\" >> trans.txt; set -- $line\n"
                            "      case \"$5\" in\n" + cases +
                            "      *) echo 'No. of Data Rows : 398' ;;\n"
                            "      esac ;;\n")


def largest_steps(folder):
    return [float(line.split()[4]) for line in (folder / "trans.txt").read_text().splitlines()]


def test_a_run_that_stalls_is_run_again_with_a_shorter_largest_step(tmp_path):
    # as seen at tt on a TLFF constraint run, at the start of a 17 ps data edge
    program = stalling_ngspice(tmp_path, ["5e-11"])
    with Session(RC, tmp_path / "run", program=program) as session:
        session.tran(1e-12, 4.72333333333e-09, 0, 5e-11)
    assert largest_steps(tmp_path / "run") == [5e-11, pytest.approx(4.9e-11, rel=1e-9)]


def test_a_run_that_stalls_again_fails(tmp_path):
    program = stalling_ngspice(tmp_path, ["5e-11", "4.9e-11"])
    with Session(RC, tmp_path / "run", program=program) as session:
        with pytest.raises(CharError, match="Timestep too small"):
            session.tran(1e-12, 4.72333333333e-09, 0, 5e-11)
    assert len(largest_steps(tmp_path / "run")) == 2


def test_a_run_that_fails_otherwise_is_not_run_again(tmp_path):
    program = stalling_ngspice(tmp_path, ["5e-11"], error="singular matrix")
    with Session(RC, tmp_path / "run", program=program) as session:
        with pytest.raises(CharError, match="singular matrix"):
            session.tran(1e-12, 4.72333333333e-09, 0, 5e-11)
    assert len(largest_steps(tmp_path / "run")) == 1


def fake_ngspice(folder, reply):
    """A stand-in that prints 'reply' for wrdata and a garbled value for print."""
    return stand_in(folder, "    wrdata*) set -- $line; printf '" + reply + "\\n' > \"$2\" ;;\n"
                            "    print*) echo 'v(out) = garbled' ;;\n")


def test_a_garbled_wave_line_fails(tmp_path):
    program = fake_ngspice(tmp_path, "time v(out)\\n0 0\\n1e-9 0.5x")
    with Session(RC, tmp_path / "run", program=program) as session:
        with pytest.raises(CharError, match="garbled"):
            session.wave(["v(out)"])


def test_a_garbled_printed_value_fails(tmp_path):
    program = fake_ngspice(tmp_path, "")
    with Session(RC, tmp_path / "run", program=program) as session:
        with pytest.raises(CharError, match="expected one value"):
            session.values(["v(out)"])


def test_a_failed_cell_writes_no_result(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "egret__inv_1.lef").write_text("MACRO egret__inv_1\n  SIZE 1.380 BY 4.080 ;\nEND egret__inv_1\n")

    def broken(cell, corner, folder):
        raise CharError("the transient ended without its data")

    monkeypatch.setitem(char_main.CELLS, "egret__inv_1", broken)
    with pytest.raises(CharError):
        char_main.work("egret__inv_1", "tt_025C_1v80")
    assert not (tmp_path / "build" / "char" / "tt_025C_1v80" / "egret__inv_1.json").exists()


def test_a_result_is_written_whole(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "egret__inv_1.lef").write_text("MACRO egret__inv_1\n  SIZE 1.380 BY 4.080 ;\nEND egret__inv_1\n")
    monkeypatch.setitem(char_main.CELLS, "egret__inv_1", lambda cell, corner, folder: {"timing": []})
    char_main.work("egret__inv_1", "tt_025C_1v80")
    result = json.loads((tmp_path / "build" / "char" / "tt_025C_1v80" / "egret__inv_1.json").read_text())
    assert result["area_um2"] == pytest.approx(5.6304)
    assert result["cpu_seconds"] >= 0
    assert not list((tmp_path / "build" / "char").rglob("*.part"))
    assert os.path.basename(result["corner"]) == "tt_025C_1v80"


# ==============================================================================
# Held states of the extracted TLFF
# ==============================================================================


def test_clamped_latch_leakage_agrees_with_a_nodeset_operating_point(tmp_path):
    """At tt .nodeset alone holds the latch, so it checks the clamped run."""
    from egret.char import cells
    from egret.char.deck import CORNERS, Bench
    from egret.char.measure import leakage

    netlist = cells.EXTRACTED / "egret__tlff_1.spice"
    assert netlist.exists(), "build the extracted netlists first (make extract)"
    corner = CORNERS["tt_025C_1v80"]
    inputs = ["CLK", "D0", "D1", "D2", "T0", "T1", "T2"]
    states = [dict(CLK=0, D0=0, D1=0, D2=0, T0=0, T1=0, T2=0, Q=0),
              dict(CLK=0, D0=1, D1=1, D2=0, T0=1, T1=1, T2=1, Q=1)]

    clamped = Bench("egret__tlff_1", netlist, corner, inputs, ["Q", "QN"], clamps=cells.LATCHED)
    with Session(clamped.text(), tmp_path / "clamped") as session:
        held = leakage(session, clamped, states,
                       lambda state: {net: level for net, level in cells.tlff_held(state["Q"]).items()
                                      if net in cells.LATCHED},
                       lambda state: {"Q": state["Q"], "QN": 1 - state["Q"]})

    plain = Bench("egret__tlff_1", netlist, corner, inputs, ["Q", "QN"])
    found = []
    for index, state in enumerate(states):
        levels = cells.tlff_held(state["Q"])
        extra = ".nodeset " + " ".join(f"v(x0.{net})={corner.vdd * level}" for net, level in levels.items())
        with Session(plain.text(extra), tmp_path / f"nodeset{index}") as session:
            found += leakage(session, plain, [state], outputs=lambda state: {"Q": state["Q"], "QN": 1 - state["Q"]})
    assert held == pytest.approx(found, rel=0.02, abs=0)
    assert held[0] != pytest.approx(held[1], rel=0.05, abs=0)


def test_committed_qn_rise_holds_the_slowest_state_at_600_ps_and_12_ff(tmp_path):
    """Stands in for signoff's item delay/CLK-QN/rise at tt (signoff/pending):
    with a preset clock edge and a long low phase, as signoff drives it, T = 1
    with D = 000 is slower than D1 with T2, which signoff takes as the slowest,
    and the committed table lies within 5 % of the slower one."""
    import pathlib

    from egret.char import cells
    from egret.char import liberty
    from egret.char.deck import CORNERS, Bench

    netlist = cells.EXTRACTED / "egret__tlff_1.spice"
    assert netlist.exists(), "build the extracted netlists first (make extract)"
    library = liberty.read(pathlib.Path("lib/egret__tt_025C_1v80.lib").read_text())
    cell = library.find("cell", "egret__tlff_1")[0]
    timing = cell.find("pin", "QN")[0].find("timing")[0]
    rise = timing.find("cell_rise")[0]
    slews = [float(value) for value in rise.values("index_1")[0]]
    loads = [float(value) for value in rise.values("index_2")[0]]
    table = float(rise.values("values")[slews.index(0.6)][loads.index(0.012)])

    inputs = ["CLK", "D0", "D1", "D2", "T0", "T1", "T2"]
    bench = Bench("egret__tlff_1", netlist, CORNERS["tt_025C_1v80"], inputs, ["Q", "QN"])
    vdd = 1.8
    preset = dict(D0=0, D1=0, D2=0, T0=0, T1=0, T2=0)
    delays = []
    with Session(bench.text(), tmp_path) as session:
        for state in (dict(preset, T0=1), dict(preset, D1=1, T2=1)):
            # preset edge of 83 ps, 7.4 ns low, then the test edge of 1 ns (600 ps from 20 to 80 %)
            session.alter("@vclk[pwl]", [0, 0, 3.42e-9, 0, 3.50e-9, vdd, 6.89e-9, vdd, 6.97e-9, 0,
                                         14.37e-9, 0, 15.37e-9, vdd, 1e-6, vdd])
            for pin in inputs[1:]:
                before, after = vdd * preset[pin], vdd * state[pin]
                points = [0, before] if before == after else [0, before, 10.36e-9, before, 10.44e-9, after]
                session.alter(f"@v{pin.lower()}[pwl]", points + [1e-6, after])
            session.alter("cq", 12e-15)
            session.alter("cqn", 12e-15)
            session.tran(1e-12, 19e-9, 0, 20e-12)
            wave = session.wave(["v(clk)", "v(qn)"])
            edge = wave.cross("v(clk)", vdd / 2, True, 14e-9)
            delays.append((wave.cross("v(qn)", vdd / 2, True, 14e-9) - edge) * 1e9)
    slower, signoff_state = delays
    assert slower > 1.05 * signoff_state
    assert table == pytest.approx(slower, rel=0.05)
