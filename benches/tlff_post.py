#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_post.py        figures of the TLFF sweep and margin benches
# ------------------------------------------------------------------------------

import bisect
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tlff_schedule import SCHEDULES, weight  # noqa: E402

CYCLES         = len(SCHEDULES["sweep"])
WARMUP         = 1
SETTLE_BAND    = 0.1
RESOLVED_SHARE = 0.5
RESOLUTION     = 0.01
SWEEP_FILE     = "sweep.txt"
SWEEP_COLUMNS  = ("clk", "q", "qn", "vpwr")
MARGIN_FILE    = "margins.txt"


class BenchError(Exception):
    pass


def expected_q(data, threshold):
    return int(weight(data) >= weight(threshold))


def least(values):
    values = list(values)
    if not values:
        raise BenchError("no value to take the least of")
    return min(values)


# ==============================================================================
# Sweep
# ==============================================================================

def read_waves(path, columns=SWEEP_COLUMNS):
    """Waves written by wrdata, one time and one value column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    time = []
    waves = {name: [] for name in columns}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 * len(columns):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not a finite number")
        if any(values[2 * index] != values[0] for index in range(len(columns))):
            raise BenchError(f"{path}:{number}: the time columns differ")
        if time and values[0] <= time[-1]:
            raise BenchError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        for index, name in enumerate(columns):
            waves[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise BenchError(f"{path} holds no waveform")
    return time, waves


def crossings(time, wave, level, start, stop, rising=None):
    """Times at which the wave crosses level within [start, stop)."""
    found = []
    first = max(bisect.bisect_left(time, start), 1)
    last = bisect.bisect_left(time, stop)
    for index in range(first, last + 1):
        if index >= len(time):
            break
        before, after = wave[index - 1] - level, wave[index] - level
        if before < 0 <= after or before >= 0 > after:
            if rising is not None and rising != (after > before):
                continue
            fraction = -before / (after - before)
            at = time[index - 1] + fraction * (time[index] - time[index - 1])
            if start <= at < stop:
                found.append(at)
    return found


def value_at(time, wave, at):
    index = min(max(bisect.bisect_left(time, at), 1), len(time) - 1)
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return wave[index - 1] + fraction * (wave[index] - wave[index - 1])


def output_reasons(time, waves, expected, rise, sample, end):
    """Why Q and QN fail one cycle: off their levels by more than the band at
    the sampling edge, or crossing half the swing more often than the change
    from the rising edge to the cycle's end needs."""
    supply = waves["vpwr"][0]
    half = supply / 2
    reasons = []
    for name, level in (("Q", expected), ("QN", 1 - expected)):
        wave = waves[name.lower()]
        settled = value_at(time, wave, sample)
        if abs(settled - level * supply) > SETTLE_BAND * supply:
            reasons.append(f"{name} {settled:.3f} V at the falling edge, expected {level}")
        start_high = value_at(time, wave, rise) >= half
        allowed = int(start_high != bool(level))
        count = len(crossings(time, wave, half, rise, end))
        if count > allowed:
            reasons.append(f"{name} crosses half the swing {count} times")
    return reasons


def sweep_errors(time, waves, schedule=SCHEDULES["sweep"]):
    """Cycles of the schedule, (data code, threshold code) each, in which Q or
    QN is wrong, unsettled at the next falling CLK edge or glitching, with the
    reason of each."""
    supply = waves["vpwr"][0]
    if supply <= 0:
        raise BenchError(f"supply of {supply} V")
    half = supply / 2
    rises = crossings(time, waves["clk"], half, time[0], time[-1], rising=True)
    falls = crossings(time, waves["clk"], half, time[0], time[-1], rising=False)
    if len(rises) != WARMUP + len(schedule):
        raise BenchError(f"{len(rises)} rising CLK edges, expected {WARMUP + len(schedule)}")

    # The latch powers up in its balanced state, so the first edge only sets
    # it and is not judged.
    judged = rises[WARMUP:]

    errors = []
    for cycle, rise in enumerate(judged):
        data, threshold = schedule[cycle]
        expected = expected_q(data, threshold)
        after = [fall for fall in falls if fall > rise]
        if not after:
            raise BenchError(f"cycle {cycle} has no falling CLK edge after its rising edge")
        sample = after[0]
        end = judged[cycle + 1] if cycle + 1 < len(judged) else time[-1]
        reasons = output_reasons(time, waves, expected, rise, sample, end)
        if reasons:
            errors.append((cycle, data, threshold, "; ".join(reasons)))
    return errors


def sweep(folder, name="sweep"):
    time, waves = read_waves(Path(folder) / f"{name}.txt")
    errors = sweep_errors(time, waves, SCHEDULES[name])
    for cycle, data, threshold, reason in errors:
        print(f"cycle {cycle} (data code {data}, threshold code {threshold}): {reason}")
    print(f"errors = {len(errors)}")


# ==============================================================================
# Margin
# ==============================================================================

LOCKED = ((7, 7), (6, 7), (6, 6), (7, 6))


def tie_case(threshold):
    return (threshold, threshold)


def below_case(threshold):
    """The data code of largest sum below T (the higher code on equal sums),
    or None where T = 0."""
    below = [data for data in range(8) if weight(data) < weight(threshold)]
    if not below:
        return None
    return (max(below, key=lambda data: (weight(data), data)), threshold)


def ordered(cases):
    kept = []
    for case in cases:
        if case is not None and case not in kept:
            kept.append(case)
    return tuple(kept)


CASES = {
    "nominal":  ordered(list(LOCKED) + [tie_case(code) for code in range(8)]
                        + [below_case(code) for code in range(8)]),
    "mismatch": ordered(list(LOCKED) + [tie_case(0), below_case(1)]),
    "weak":     LOCKED,
}


def is_tie(case):
    return weight(case[0]) == weight(case[1])


def is_below(case):
    return weight(case[0]) < weight(case[1])


def read_margins(path):
    """Run kind, search span in fingers, supply, and for each case
    (data, threshold) its search record."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    head = lines[0].split()
    if len(head) != 4 or head[0] != "run" or head[1] not in CASES:
        raise BenchError(f"{path}:1: not a run line: {lines[0]!r}")
    try:
        span, supply = float(head[2]), float(head[3])
    except ValueError:
        raise BenchError(f"{path}:1: not a number") from None
    if not span > 0 or not supply > 0:
        raise BenchError(f"{path}:1: span {span}, supply {supply}")

    records = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 6 or fields[0] != "case":
            raise BenchError(f"{path}:{number}: not a case line: {line!r}")
        try:
            code = int(fields[1])
            low, high, prior, zero = (float(field) for field in fields[2:])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in (low, high, prior, zero)):
            raise BenchError(f"{path}:{number}: not a finite number")
        case = (code // 8, code % 8)
        if not 0 <= code < 64 or case in records:
            raise BenchError(f"{path}:{number}: code {code} out of range or repeated")
        if not 0 <= low < high <= span:
            raise BenchError(f"{path}:{number}: search bounds {low} and {high} outside 0 to {span}")
        records[case] = (low, high, prior, zero)

    kind = head[1]
    if set(records) != set(CASES[kind]):
        missing = sorted(set(CASES[kind]) - set(records))
        extra = sorted(set(records) - set(CASES[kind]))
        raise BenchError(f"{path}: {kind} run, cases missing {missing}, unexpected {extra}")
    return kind, span, supply, records


class OutOfSpan(BenchError):
    pass


def margin_units(case, record, span, supply):
    """Signed margin of one case in units (two fingers). A decision wrong at
    zero trim was searched on the other side and is negative."""
    low, high, prior, zero = record
    expected = expected_q(*case)
    if abs(prior) < RESOLVED_SHARE * supply or (prior > 0) == bool(expected):
        raise BenchError(f"case {case}: the cycle before the searched edge decided "
                         f"x - y = {prior} V, not the other way")
    if high >= span:
        raise OutOfSpan(f"case {case}: the search reached its span of {span / 2} units")
    if (high - low) / 2 > RESOLUTION * (1 + 1e-4):
        raise BenchError(f"case {case}: the search ended {(high - low) / 2} units wide")
    sign = 1 if (zero > 0) == bool(expected) else -1
    return sign * (low + high) / 4


FIGURES = {
    "nominal":  {"units": lambda case: case in LOCKED, "tie_units": is_tie, "below_units": is_below},
    "mismatch": {"units": lambda case: case in LOCKED, "tie_units": is_tie, "below_units": is_below},
    "weak":     {"weak_units": lambda case: case in LOCKED},
}


def margin_figures(kind, span, supply, records):
    """Each figure as the least margin of its cases. A search that reached its
    span has no value, so every figure that takes that case is withheld with
    the reason, and the others still stand."""
    units, outside = {}, {}
    for case, record in records.items():
        try:
            units[case] = margin_units(case, record, span, supply)
        except OutOfSpan as error:
            outside[case] = str(error)
    figures, withheld = {}, {}
    for name, takes in FIGURES[kind].items():
        cases = [case for case in records if takes(case)]
        reasons = [outside[case] for case in cases if case in outside]
        if reasons:
            withheld[name] = "; ".join(reasons)
        else:
            figures[name] = least(units[case] for case in cases)
    return figures, withheld, units


def margin(folder):
    kind, span, supply, records = read_margins(Path(folder) / MARGIN_FILE)
    figures, withheld, units = margin_figures(kind, span, supply, records)
    for (data, threshold), value in sorted(units.items()):
        print(f"data code {data} (sum {weight(data)}), threshold code {threshold} "
              f"(T = {weight(threshold)}): {value:.4f} units")
    for name, reason in withheld.items():
        print(f"{name} not measured: {reason}")
    if not figures:
        raise BenchError("no figure could be measured")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


# ==============================================================================
# Main
# ==============================================================================

def main(arguments):
    commands = {"sweep": sweep, "margin": margin,
                "replay": lambda folder: sweep(folder, "replay"),
                "tie": lambda folder: sweep(folder, "tie")}
    if len(arguments) != 1 or arguments[0] not in commands:
        print(f"usage: tlff_post.py {'|'.join(commands)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tlff_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        commands[arguments[0]](folder)
    except BenchError as error:
        print(f"tlff_post.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
