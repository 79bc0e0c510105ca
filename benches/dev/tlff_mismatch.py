#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_mismatch.py        TLFF margin over mismatch samples at tt
# ------------------------------------------------------------------------------

import argparse
import statistics

import tlff_bench as bench
from tlff_margin import CASES


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--span", type=float, default=16.0,
                        help="trim fingers searched on each side")
    arguments = parser.parse_args()
    folder = bench.run_folder("tlff_mismatch")

    # The kit draws one mismatch sample per instance, and a line with m=N
    # shares it between its fingers, so every finger gets its own line here.
    span = arguments.span
    cell = bench.tlff(expand=True, trims=True, span=span)
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.samples)
    decks = [(f"mismatch_{seed}.sp",
              bench.margin_deck(f"egret__tlff_1 mismatch sample {seed}", "tt", CASES,
                                mismatch=True, seed=seed, cell=cell, span=span))
             for seed in seeds]
    outputs = bench.run_decks(folder, decks)

    report(seeds, outputs, span)


def report(seeds, outputs, span):
    table = {label: [] for label, *_ in CASES}
    least = []
    print(f"{'seed':>6}" + "".join(f"{label:>10}" for label in table) + f"{'least':>10}")
    for seed, output in zip(seeds, outputs):
        margins = bench.margins(output)
        values = [margins[label] for label in table]
        for label, value in zip(table, values):
            table[label].append(value)
        least.append(min(values))
        print(f"{seed:>6}" + "".join(bench.shown(value, span=span) for value in values)
              + bench.shown(least[-1], span=span))

    # A sample whose search reached the span has no measured value, so the
    # statistics are over the samples inside it, and the count is printed.
    columns = list(table.values()) + [least]
    inside = [[value for value in column if abs(value) < span / 2 - 0.002] for column in columns]
    print(f"{'inside':>6}" + "".join(f"{len(values):>10}" for values in inside))
    for label, statistic in (("mean", lambda v: statistics.mean(v)),
                             ("sigma", lambda v: statistics.stdev(v)),
                             ("-3sig", lambda v: statistics.mean(v) - 3 * statistics.stdev(v))):
        print(f"{label:>6}" + "".join(f"{statistic(values):>10.3f}" if len(values) > 1
                                      else f"{'n/a':>10}" for values in inside))
    wrong = {label: sum(value < 0 for value in column) for label, column in table.items()}
    print("wrong decisions: " + ", ".join(f"{label} {count}" for label, count in wrong.items())
          + f", any {sum(value < 0 for value in least)} of {len(least)}")

if __name__ == "__main__":
    main()
