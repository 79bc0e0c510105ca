#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_sweep.py        TLFF function over every threshold and data code
# ------------------------------------------------------------------------------

import argparse
import bisect

import tlff_bench as bench

PERIOD = bench.PERIOD
EDGE = 50e-12
PINS = ("CLK", "D0", "D1", "D2", "T0", "T1", "T2")


# ==============================================================================
# Stimulus
# ==============================================================================

def sequence():
    return [(data, threshold) for threshold in range(8) for data in range(8)]


def pwl(levels, vdd, start, inverted=True):
    """PWL of one level a cycle, inverted for a pin driven through an inverter."""
    levels = [1 - level for level in levels] if inverted else levels
    points = [(0.0, vdd * levels[0])]
    for cycle, level in enumerate(levels[1:], start=1):
        time = cycle * PERIOD + start
        points += [(time, points[-1][1]), (time + EDGE, vdd * level)]
    return " ".join(f"{time:.4e} {value:.3f}" for time, value in points)


def deck(corner, name, weak_threshold=False):
    vdd = bench.CORNERS[corner][1]
    cycles = sequence()
    stop = len(cycles) * PERIOD + PERIOD / 2
    levels = {
        "D0": [bench.bits(data)[0] for data, _ in cycles],
        "D1": [bench.bits(data)[1] for data, _ in cycles],
        "D2": [bench.bits(data)[2] for data, _ in cycles],
        "T0": [bench.bits(threshold)[0] for _, threshold in cycles],
        "T1": [bench.bits(threshold)[1] for _, threshold in cycles],
        "T2": [bench.bits(threshold)[2] for _, threshold in cycles],
    }
    text = [bench.header(f"egret__tlff_1 function sweep at {corner}", corner),
            bench.cell_text("egret__inv_1"), bench.tlff()]

    # Inputs change a quarter period after the falling clock edge.
    text.append(f"vclk_n clk_n 0 pulse({vdd} 0 {PERIOD / 2:.4e} {EDGE:.0e} {EDGE:.0e} "
                f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
    # With weak_threshold, T0 to T2 are driven from a rail through a resistor.
    for pin, values in levels.items():
        weak = weak_threshold and pin.startswith("T")
        text.append(f"v{pin.lower()}_n {pin.lower()}_n 0 "
                    f"pwl({pwl(values, vdd, PERIOD / 4, inverted=not weak)})")
    for pin in PINS:
        node = pin.lower()
        if weak_threshold and pin.startswith("T"):
            text.append(f"r{node} {node}_n {node} {bench.WEAK_DRIVER:.0f}")
        else:
            text.append(f"xdrive_{node} {node}_n 0 0 vpwr vpwr {node} egret__inv_1")

    text += [
        "xdut clk d0 d1 d2 t0 t1 t2 0 0 vpwr vpwr q qn egret__tlff_1",
        "cq  q  0 10f",
        "cqn qn 0 10f",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.4e} 0 10p",
        f"wrdata {name}.txt v(clk) v(q) v(qn) v(xdut.x) v(xdut.y) "
        "v(xdut.set) v(xdut.reset)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


# ==============================================================================
# Checks
# ==============================================================================

def load(path):
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines()]
    time = [row[0] for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows]
                  for index, name in enumerate(("clk", "q", "qn", "x", "y", "set", "reset"))}


def crossings(time, wave, level, start, stop):
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    found = []
    for index in range(max(first, 1), last):
        if (wave[index - 1] - level) * (wave[index] - level) < 0:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value(time, wave, at):
    index = min(max(bisect.bisect_left(time, at), 1), len(time) - 1)
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return wave[index - 1] + fraction * (wave[index] - wave[index - 1])


def check(corner, folder, name):
    vdd = bench.CORNERS[corner][1]
    time, waves = load(folder / f"{name}.txt")
    errors = []
    delays = {"q_rise": [], "q_fall": []}
    lowest = 1.0
    both_set = 0
    previous = None
    for cycle, (data, threshold) in enumerate(sequence()):
        expected = int(bench.weight(data) >= bench.weight(threshold))
        rise = cycle * PERIOD + PERIOD / 2
        clock = crossings(time, waves["clk"], vdd / 2, rise - PERIOD / 4, rise + PERIOD / 4)[0]
        sample = (cycle + 1) * PERIOD - 10e-12
        window = (rise, rise + PERIOD)

        q = value(time, waves["q"], sample)
        qn = value(time, waves["qn"], sample)
        settled = abs(q - expected * vdd) < 0.1 * vdd and abs(qn - (1 - expected) * vdd) < 0.1 * vdd
        allowed = 1 if previous is None or previous != expected else 0
        q_cross = crossings(time, waves["q"], vdd / 2, *window)
        qn_cross = crossings(time, waves["qn"], vdd / 2, *window)
        glitch = len(q_cross) > allowed or len(qn_cross) > allowed
        if previous is not None and allowed == 0:
            glitch = glitch or bool(q_cross or qn_cross)
        if not settled or glitch:
            errors.append((cycle, data, threshold, expected, round(q, 3), round(qn, 3), glitch))
        if q_cross and previous is not None and allowed:
            delays["q_rise" if expected else "q_fall"].append(q_cross[0] - clock)

        # losing node and set, reset overlap
        losing = waves["y"] if expected else waves["x"]
        start = bisect.bisect_left(time, rise)
        stop = bisect.bisect_left(time, rise + PERIOD / 2)
        lowest = min(lowest, min(losing[start:stop]) / vdd)
        both_set += any(waves["set"][index] > vdd / 2 and waves["reset"][index] > vdd / 2
                        for index in range(start, stop))
        previous = expected
    return errors, delays, lowest, both_set


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=list(bench.CORNERS))
    parser.add_argument("--weak-threshold", action="store_true",
                        help="drive T0 to T2 from a rail through bench.WEAK_DRIVER")
    arguments = parser.parse_args()
    folder = bench.run_folder("tlff_sweep")
    suffix = "_weak" if arguments.weak_threshold else ""
    names = {corner: f"sweep_{corner}{suffix}" for corner in arguments.corners}
    bench.run_decks(folder, [(f"{name}.sp", deck(corner, name, arguments.weak_threshold))
                             for corner, name in names.items()])

    ties = [cycle for cycle, (data, threshold) in enumerate(sequence())
            if bench.weight(data) == bench.weight(threshold)]
    print(f"{'corner':<8}{'errors':>8}{'tie errors':>12}{'clk-Q rise ps':>16}"
          f"{'clk-Q fall ps':>16}{'loser low/VDD':>15}{'set+reset':>11}")
    for corner, name in names.items():
        errors, delays, lowest, both_set = check(corner, folder, name)
        tie_errors = sum(error[0] in ties for error in errors)
        rise = max(delays["q_rise"]) * 1e12 if delays["q_rise"] else float("nan")
        fall = max(delays["q_fall"]) * 1e12 if delays["q_fall"] else float("nan")
        print(f"{corner:<8}{len(errors):>8}{f'{tie_errors} of {len(ties)}':>12}{rise:>16.1f}"
              f"{fall:>16.1f}{lowest:>15.2f}{both_set:>11}")
        for error in errors:
            print("   cycle %d  data %d  threshold %d  expected %d  Q %.3f  QN %.3f  glitch %s"
                  % error)


if __name__ == "__main__":
    main()
