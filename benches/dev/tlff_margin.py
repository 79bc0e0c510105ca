#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_margin.py        TLFF decision margin at T = 7 and T = 8
# ------------------------------------------------------------------------------

import argparse

import tlff_bench as bench

# label, data code, threshold code
CASES = (
    ("t8_tie",  0b111, 0b111),
    ("t8_sum7", 0b110, 0b111),
    ("t7_tie",  0b110, 0b110),
    ("t7_sum8", 0b111, 0b110),
)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=list(bench.CORNERS))
    parser.add_argument("--weak-threshold", action="store_true",
                        help="drive T0 to T2 from a rail through bench.WEAK_DRIVER")
    parser.add_argument("--span", type=float, default=bench.SEARCH_SPAN,
                        help="trim fingers searched on each side")
    arguments = parser.parse_args()
    folder = bench.run_folder("tlff_margin")
    weak = arguments.weak_threshold
    span = arguments.span
    suffix = "_weak" if weak else ""

    decks = []
    for corner in arguments.corners:
        decks.append((f"margin_{corner}{suffix}.sp",
                      bench.margin_deck(f"egret__tlff_1 margin at {corner}", corner, CASES,
                                        span=span, weak_threshold=weak)))
        decks.append((f"margin_{corner}{suffix}_first.sp",
                      bench.margin_deck(f"egret__tlff_1 margin after a stop at {corner}",
                                        corner, CASES, first_edge=True, span=span,
                                        weak_threshold=weak)))
    outputs = bench.run_decks(folder, decks)

    print("Margin in units (trim conductance that flips the decision)")
    print(f"{'corner':<8}{'edge':<8}" + "".join(f"{label:>10}" for label, *_ in CASES)
          + f"{'least':>10}")
    for (name, _), output in zip(decks, outputs):
        margins = bench.margins(output)
        corner = name.split("_")[1].removesuffix(".sp")
        edge = "first" if "first" in name else "normal"
        values = [margins.get(label, float("nan")) for label, *_ in CASES]
        print(f"{corner:<8}{edge:<8}" + "".join(bench.shown(value, span=span) for value in values)
              + bench.shown(min(values), span=span))


if __name__ == "__main__":
    main()
