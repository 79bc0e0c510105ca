# ------------------------------------------------------------------------------
# test_tlff_schedule.py  replay and tie schedules and their decks
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


schedule = load("tlff_schedule")
post = load("tlff_post")

SUPPLY = 1.8
PERIOD = 4e-9
STEP   = 10e-12

# ==============================================================================
# Schedules
# ==============================================================================

# Expected Q of the paper's sequence, by T, for [1,1,1], [0,1,1], [1,1,0], [0,1,0].
PAPER_TABLE = {8: (1, 0, 0, 0), 7: (1, 1, 0, 0), 5: (1, 1, 0, 0), 3: (1, 1, 1, 1)}


def test_replay_follows_the_paper_table():
    cycles = schedule.SCHEDULES["replay"]
    assert len(cycles) == 32
    sums = [8, 7, 4, 3]
    for data, threshold in cycles:
        column = sums.index(schedule.weight(data))
        assert post.expected_q(data, threshold) == PAPER_TABLE[schedule.weight(threshold)][column]


def test_replay_covers_every_pair_twice():
    cycles = schedule.SCHEDULES["replay"]
    assert {pair: cycles.count(pair) for pair in set(cycles)} == {pair: 2 for pair in set(cycles)}
    assert len(set(cycles)) == 16


def test_second_replay_pass_reprograms_every_cycle():
    second = schedule.SCHEDULES["replay"][16:]
    assert all(second[cycle][1] != second[cycle - 1][1] for cycle in range(1, 16))


def test_tie_takes_every_code_with_equal_sums():
    cycles = schedule.SCHEDULES["tie"]
    ties = cycles[1::2]
    assert sorted(ties) == sorted((data, threshold) for threshold in range(8) for data in range(8)
                                  if schedule.weight(data) == schedule.weight(threshold))
    assert len(ties) == 10
    assert all(post.expected_q(*pair) == 1 for pair in ties)
    assert all(post.expected_q(*pair) == 0 for pair in cycles[0::2])


def test_threshold_code_of_four_is_refused():
    with pytest.raises(ValueError):
        schedule.threshold_code(4)


# ==============================================================================
# Decks
# ==============================================================================

@pytest.mark.parametrize("name", ["replay", "tie"])
def test_committed_deck_is_generated(name):
    assert (ROOT / "benches" / f"tlff_{name}.sp").read_text() == schedule.deck(name)


def pin_levels(text, pin, times):
    """Levels at the pin (after its inverting driver) from the PWL source."""
    body = re.search(rf"^v{pin}_in\s+\S+\s+0\s+pwl\((.*)\)$", text, re.M).group(1).split()
    points = [(float(body[index].rstrip("n")) * 1e-9, body[index + 1]) for index in range(0, len(body), 2)]
    levels = []
    for at in times:
        value = [level for time, level in points if time <= at][-1]
        levels.append(0 if value == "{vdd}" else 1)
    return levels


@pytest.mark.parametrize("name", ["replay", "tie"])
def test_deck_applies_the_schedule_before_each_edge(name):
    text = schedule.deck(name)
    cycles = schedule.SCHEDULES[name]
    edges = [(cycle + 1) * PERIOD + PERIOD / 2 for cycle in range(len(cycles))]
    for side, letter in ((0, "d"), (1, "t")):
        for bit in range(3):
            levels = pin_levels(text, f"{letter}{bit}", edges)
            assert levels == [pair[side] >> bit & 1 for pair in cycles]


@pytest.mark.parametrize("name", ["replay", "tie"])
def test_deck_inputs_hold_while_clock_is_high(name):
    text = schedule.deck(name)
    for source in re.findall(r"pwl\((.*)\)", text):
        times = [float(value.rstrip("n")) for value in source.split()[0::2]]
        for time in times[1:]:
            phase = time % 4
            assert 0.9 < phase < 1.1


# ==============================================================================
# Post-processing of both benches
# ==============================================================================

def waves_for(levels):
    """Ideal clock and outputs: each cycle decides its level 300 ps after
    the rising edge."""
    slots = [levels[0]] + levels
    stop = len(slots) * PERIOD + PERIOD / 4
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    clk, q = [], []
    for at in time:
        slot = min(int(at // PERIOD), len(slots) - 1)
        phase = at - slot * PERIOD
        clk.append(SUPPLY if PERIOD / 2 + 50e-12 <= phase < PERIOD else 0.0)
        level = slots[slot - 1] if phase < PERIOD / 2 + 300e-12 and slot else slots[slot]
        q.append(level * SUPPLY)
    return time, {"clk": clk, "q": q, "qn": [SUPPLY - value for value in q], "vpwr": [SUPPLY] * len(time)}


def write(path, time, waves):
    rows = [" ".join(f"{at:.10e} {waves[name][index]:.10e}" for name in post.SWEEP_COLUMNS)
            for index, at in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("name", ["replay", "tie"])
def test_right_cell_has_no_error(tmp_path, monkeypatch, capsys, name):
    levels = [post.expected_q(*pair) for pair in schedule.SCHEDULES[name]]
    write(tmp_path / f"{name}.txt", *waves_for(levels))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([name]) == 0
    assert "errors = 0" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["replay", "tie"])
def test_stuck_cell_has_errors(tmp_path, monkeypatch, capsys, name):
    cycles = schedule.SCHEDULES[name]
    levels = [1] * len(cycles)
    write(tmp_path / f"{name}.txt", *waves_for(levels))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([name]) == 0
    wrong = sum(post.expected_q(*pair) == 0 for pair in cycles)
    assert f"errors = {wrong}" in capsys.readouterr().out


def test_sweep_waves_fail_the_replay_count(tmp_path, monkeypatch):
    levels = [post.expected_q(*pair) for pair in schedule.SCHEDULES["sweep"]]
    write(tmp_path / "replay.txt", *waves_for(levels))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["replay"]) != 0


def test_missing_tie_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tie"]) != 0
