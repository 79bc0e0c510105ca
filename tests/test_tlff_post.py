# ------------------------------------------------------------------------------
# test_tlff_post.py      TLFF sweep and margin post-processing
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tlff_post", ROOT / "benches" / "tlff_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

SUPPLY = 1.8
PERIOD = 4e-9
EDGE   = 50e-12
STEP   = 10e-12


# ==============================================================================
# Sweep waveforms
# ==============================================================================

def expected_levels():
    return [post.expected_q(cycle % 8, cycle // 8) for cycle in range(post.CYCLES)]


def ideal_waves(levels=None, dips=None, settled=None):
    """Clock and outputs of a cell that decides each cycle's level 300 ps
    after the rising edge. dips maps a cycle to the lowest (or highest) value
    of a pulse of Q away from its level 1 ns after the edge; settled maps a
    cycle to the value of Q at the following falling edge."""
    levels = levels or expected_levels()
    slots = [levels[0]] * post.WARMUP + levels
    dips = {cycle + post.WARMUP: value for cycle, value in (dips or {}).items()}
    settled = {cycle + post.WARMUP: value for cycle, value in (settled or {}).items()}
    stop = len(slots) * PERIOD + PERIOD / 4
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    clk, q = [], []
    for at in time:
        slot = min(int(at // PERIOD), len(slots) - 1)
        phase = at - slot * PERIOD
        clk.append(SUPPLY if PERIOD / 2 + EDGE <= phase < PERIOD else 0.0)
        if phase < PERIOD / 2 + 300e-12:
            level = slots[slot - 1] * SUPPLY if slot else SUPPLY / 2
        else:
            level = slots[slot] * SUPPLY
        if slot in dips and PERIOD / 2 + 1e-9 <= phase < PERIOD / 2 + 1.2e-9:
            level = dips[slot]
        if slot in settled and phase >= PERIOD / 2 + 300e-12:
            level = settled[slot]
        if slot - 1 in settled and phase < PERIOD / 2 + 300e-12:
            level = settled[slot - 1]
        q.append(level)
    qn = [SUPPLY - value for value in q]
    return time, {"clk": clk, "q": q, "qn": qn, "vpwr": [SUPPLY] * len(time)}


def first_cycle(expected):
    return next(cycle for cycle, level in enumerate(expected_levels()) if level == expected and cycle)


def write_waves(path, time, waves):
    rows = []
    for index, at in enumerate(time):
        rows.append(" ".join(f"{at:.10e} {waves[name][index]:.10e}" for name in post.SWEEP_COLUMNS))
    path.write_text("\n".join(rows) + "\n")


# ==============================================================================
# Sweep
# ==============================================================================

def test_ideal_cell_has_no_error():
    assert post.sweep_errors(*ideal_waves()) == []


def test_q_just_inside_settling_band():
    cycle = first_cycle(1)
    time, waves = ideal_waves(settled={cycle: 0.901 * SUPPLY})
    assert post.sweep_errors(time, waves) == []


def test_q_just_past_settling_band():
    cycle = first_cycle(1)
    time, waves = ideal_waves(settled={cycle: 0.899 * SUPPLY})
    errors = post.sweep_errors(time, waves)
    assert [error[0] for error in errors] == [cycle]


def test_low_q_just_past_settling_band():
    cycle = first_cycle(0)
    time, waves = ideal_waves(settled={cycle: 0.101 * SUPPLY})
    assert [error[0] for error in post.sweep_errors(time, waves)] == [cycle]


def test_glitch_just_under_half_swing():
    cycle = first_cycle(1)
    time, waves = ideal_waves(dips={cycle: 0.501 * SUPPLY})
    assert post.sweep_errors(time, waves) == []


def test_glitch_just_over_half_swing():
    cycle = first_cycle(1)
    time, waves = ideal_waves(dips={cycle: 0.499 * SUPPLY})
    errors = post.sweep_errors(time, waves)
    assert [error[0] for error in errors] == [cycle]
    assert "crosses half the swing" in errors[0][3]


def test_warmup_edge_is_not_judged():
    time, waves = ideal_waves()
    for index, at in enumerate(time):
        if PERIOD / 2 + 100e-12 <= at < PERIOD / 2 + 200e-12:
            waves["q"][index] = 0.0
            waves["qn"][index] = SUPPLY
    assert post.sweep_errors(time, waves) == []


def test_first_judged_cycle_is_judged():
    levels = expected_levels()
    levels[0] = 1 - levels[0]
    time, waves = ideal_waves(levels=levels)
    assert 0 in [error[0] for error in post.sweep_errors(time, waves)]


def test_wrong_value():
    levels = expected_levels()
    cycle = first_cycle(0)
    levels[cycle] = 1
    errors = post.sweep_errors(*ideal_waves(levels=levels))
    assert cycle in [error[0] for error in errors]


def test_missing_clock_edge_fails():
    time, waves = ideal_waves()
    cut = int(round((post.WARMUP + post.CYCLES - 1) * PERIOD / STEP))
    with pytest.raises(post.BenchError):
        post.sweep_errors(time[:cut], {name: wave[:cut] for name, wave in waves.items()})


def test_sweep_file_round_trip(tmp_path):
    time, waves = ideal_waves()
    write_waves(tmp_path / post.SWEEP_FILE, time, waves)
    read_time, read_waves = post.read_waves(tmp_path / post.SWEEP_FILE)
    assert post.sweep_errors(read_time, read_waves) == []


def test_missing_sweep_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sweep"]) != 0
    assert "errors =" not in capsys.readouterr().out


@pytest.mark.parametrize("line", [
    "0.0 0.0 0.0 1.8 0.0 0.0",
    "0.0 0.0 0.0 1.8 0.0 0.0 0.0 nan",
    "0.0 0.0 0.0 1.8 0.0 0.0 0.0 1.8x",
    "0.0 0.0 1e-12 1.8 0.0 0.0 0.0 1.8",
])
def test_garbled_sweep_line_fails(tmp_path, monkeypatch, capsys, line):
    time, waves = ideal_waves()
    path = tmp_path / post.SWEEP_FILE
    write_waves(path, time, waves)
    lines = path.read_text().splitlines()
    lines[100] = line
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sweep"]) != 0
    assert "errors =" not in capsys.readouterr().out


def test_sweep_prints_error_count(tmp_path, monkeypatch, capsys):
    levels = expected_levels()
    levels[first_cycle(0)] = 1
    write_waves(tmp_path / post.SWEEP_FILE, *ideal_waves(levels=levels))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sweep"]) == 0
    assert re.search(r"^errors = [1-9]\d*$", capsys.readouterr().out, re.M)


# ==============================================================================
# Margin records
# ==============================================================================

SPAN = 4.0


def record(case, units, prior=None, zero=None):
    """Search record of a case whose signed margin is units."""
    expected = post.expected_q(*case)
    correct = SUPPLY if expected else -SUPPLY
    fingers = 2 * abs(units)
    prior = -correct if prior is None else prior
    zero = (correct if units >= 0 else -correct) if zero is None else zero
    return (fingers - 0.005, fingers + 0.005, prior, zero)


def records(kind, units=0.5, **changed):
    table = {case: record(case, units) for case in post.CASES[kind]}
    table.update(changed)
    return table


def write_margins(path, kind, table, span=SPAN, supply=SUPPLY):
    lines = [f"run {kind} {span} {supply}"]
    for (data, threshold), (low, high, prior, zero) in table.items():
        lines.append(f"case {data * 8 + threshold} {low} {high} {prior} {zero}")
    path.write_text("\n".join(lines) + "\n")


def test_least_of_margins_either_order():
    first, second = (0, 0), (1, 1)
    for low_case, high_case in ((first, second), (second, first)):
        table = records("nominal")
        table[low_case] = record(low_case, 0.31)
        table[high_case] = record(high_case, 0.47)
        figures, _, _ = post.margin_figures("nominal", SPAN, SUPPLY, table)
        assert figures["tie_units"] == pytest.approx(0.31)


def test_least_locked_margin_either_order():
    for small, large in (((7, 7), (6, 7)), ((6, 7), (7, 7))):
        table = records("mismatch")
        table[small] = record(small, 0.28)
        table[large] = record(large, 0.52)
        assert post.margin_figures("mismatch", SPAN, SUPPLY, table)[0]["units"] == pytest.approx(0.28)


def test_least_below_margin_either_order():
    for small, large in (((0, 1), (6, 7)), ((6, 7), (0, 1))):
        table = records("mismatch")
        table[small] = record(small, 0.33)
        table[large] = record(large, 0.44)
        assert post.margin_figures("mismatch", SPAN, SUPPLY, table)[0]["below_units"] == pytest.approx(0.33)


def test_wrong_decision_is_negative():
    table = records("nominal")
    table[(0, 0)] = record((0, 0), -0.2)
    assert post.margin_figures("nominal", SPAN, SUPPLY, table)[0]["tie_units"] == pytest.approx(-0.2)


def test_weak_run_prints_weak_figure_only():
    figures, withheld, _ = post.margin_figures("weak", SPAN, SUPPLY, records("weak", 0.45))
    assert figures == {"weak_units": pytest.approx(0.45)}
    assert withheld == {}


def test_search_that_hit_its_span_withholds_its_figures():
    table = records("nominal")
    low, _, prior, zero = table[(7, 7)]
    table[(7, 7)] = (SPAN - 0.01, SPAN, prior, zero)
    figures, withheld, _ = post.margin_figures("nominal", SPAN, SUPPLY, table)
    assert set(withheld) == {"units", "tie_units"}
    assert "span" in withheld["units"]
    assert figures == {"below_units": pytest.approx(0.5)}


def test_run_with_every_figure_withheld_fails(tmp_path, monkeypatch, capsys):
    table = records("weak")
    low, _, prior, zero = table[(7, 7)]
    table[(7, 7)] = (SPAN - 0.01, SPAN, prior, zero)
    write_margins(tmp_path / post.MARGIN_FILE, "weak", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["margin"]) != 0
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.M)


def test_withheld_figure_is_not_printed(tmp_path, monkeypatch, capsys):
    table = records("mismatch")
    low, _, prior, zero = table[(0, 0)]
    table[(0, 0)] = (SPAN - 0.01, SPAN, prior, zero)
    write_margins(tmp_path / post.MARGIN_FILE, "mismatch", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["margin"]) == 0
    out = capsys.readouterr().out
    assert not re.search(r"^tie_units = ", out, re.M)
    assert re.search(r"^tie_units not measured: .*span", out, re.M)
    assert re.search(r"^units = 0\.5000$", out, re.M)
    assert re.search(r"^below_units = 0\.5000$", out, re.M)


def test_search_just_inside_its_span():
    table = records("nominal")
    low, _, prior, zero = table[(7, 7)]
    table[(7, 7)] = (SPAN - 0.02, SPAN - 0.01, prior, zero)
    assert post.margin_units((7, 7), table[(7, 7)], SPAN, SUPPLY) == pytest.approx(1.9925)
    assert post.margin_figures("nominal", SPAN, SUPPLY, table)[0]["units"] == pytest.approx(0.5)


def test_search_just_within_resolution():
    table = records("nominal")
    _, _, prior, zero = table[(7, 7)]
    table[(7, 7)] = (1.0, 1.0199, prior, zero)
    assert post.margin_units((7, 7), table[(7, 7)], SPAN, SUPPLY) == pytest.approx(0.504975)


def test_search_coarser_than_resolution_fails():
    table = records("nominal")
    _, _, prior, zero = table[(7, 7)]
    table[(7, 7)] = (1.0, 1.0201, prior, zero)
    with pytest.raises(post.BenchError, match="wide"):
        post.margin_figures("nominal", SPAN, SUPPLY, table)


def test_prior_cycle_that_decided_the_same_way_fails():
    table = records("nominal")
    low, high, prior, zero = table[(7, 7)]
    table[(7, 7)] = (low, high, -prior, zero)
    with pytest.raises(post.BenchError, match="other way"):
        post.margin_figures("nominal", SPAN, SUPPLY, table)


def test_unresolved_prior_cycle_fails():
    table = records("nominal")
    low, high, prior, zero = table[(7, 7)]
    table[(7, 7)] = (low, high, prior * 0.49, zero)
    with pytest.raises(post.BenchError):
        post.margin_figures("nominal", SPAN, SUPPLY, table)


def test_zero_threshold_has_no_below_case():
    assert post.below_case(0) is None
    assert post.below_case(1) == (0, 1)
    assert post.below_case(5) == (4, 5)
    thresholds = [threshold for data, threshold in post.CASES["nominal"] if post.is_below((data, threshold))]
    assert 0 not in thresholds
    assert sorted(thresholds) == [1, 2, 3, 4, 5, 6, 7]


def test_below_figure_over_codes_without_zero_threshold():
    table = records("nominal")
    table[(0, 0)] = record((0, 0), 0.1)
    figures, _, _ = post.margin_figures("nominal", SPAN, SUPPLY, table)
    assert figures["tie_units"] == pytest.approx(0.1)
    assert figures["below_units"] == pytest.approx(0.5)


def test_margin_prints_figures(tmp_path, monkeypatch, capsys):
    write_margins(tmp_path / post.MARGIN_FILE, "nominal", records("nominal"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["margin"]) == 0
    out = capsys.readouterr().out
    for name in ("units", "tie_units", "below_units"):
        assert re.search(rf"^{name} = 0\.5000$", out, re.M)


def test_missing_margin_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["margin"]) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_case_fails(tmp_path, monkeypatch, capsys):
    table = records("nominal")
    del table[(0, 1)]
    write_margins(tmp_path / post.MARGIN_FILE, "nominal", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["margin"]) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("line", [
    "case 63 1.0 1.1 -1.8",
    "case 63 1.0 1.1 -1.8 nan",
    "case 63 1.0 x -1.8 1.8",
    "case 99 1.0 1.1 -1.8 1.8",
    "case 63 1.2 1.1 -1.8 1.8",
    "run nominal 4",
])
def test_garbled_margin_line_fails(tmp_path, monkeypatch, capsys, line):
    write_margins(tmp_path / post.MARGIN_FILE, "nominal", records("nominal"))
    path = tmp_path / post.MARGIN_FILE
    lines = path.read_text().splitlines()
    lines[1] = line
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["margin"]) != 0
    assert " = " not in capsys.readouterr().out


def test_garbled_run_line_fails(tmp_path, monkeypatch):
    write_margins(tmp_path / post.MARGIN_FILE, "nokind", records("nominal"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["margin"]) != 0


# ==============================================================================
# Margin deck
# ==============================================================================

MARGIN_DECK = ROOT / "benches" / "tlff_margin.sp"


def deck_codes():
    text = MARGIN_DECK.read_text()
    kinds = {}
    for kind, codes in re.findall(r"set kind = (\w+)\n\s*set codes = \(([\d ]+)\)", text):
        kinds[kind] = [(int(code) // 8, int(code) % 8) for code in codes.split()]
    return kinds


def test_deck_searches_the_post_cases():
    kinds = deck_codes()
    assert set(kinds) == set(post.CASES)
    for kind, cases in kinds.items():
        assert sorted(cases) == sorted(post.CASES[kind]), kind
        assert len(cases) == len(set(cases))


def test_mismatch_cases_carry_most_current():
    # complement gates: the data bank carries 8 - D units, the threshold bank 8.5 - T
    def current(case):
        return (8 - post.weight(case[0])) + (8.5 - post.weight(case[1]))
    ties = [case for case in post.CASES["nominal"] if post.is_tie(case)]
    below = [case for case in post.CASES["nominal"] if post.is_below(case)]
    assert max(ties, key=current) in post.CASES["mismatch"]
    assert max(below, key=current) in post.CASES["mismatch"]
