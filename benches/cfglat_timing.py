#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cfglat_timing.py     write timing of the extracted CFGLAT
# ------------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egret.char.deck import CORNERS, Bench  # noqa: E402
from egret.char.latch import (AFTER, CHANGE, HELD, LOAD, OPEN, PRESET, RESOLUTION, SLEW,  # noqa: E402,F401
                              Latch, TimingError, bisect, edges)
from egret.char.measure import full_ramp  # noqa: E402,F401
from egret.char.ngspice import CharError, Session  # noqa: E402

CELL = "egret__cfglat_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


def measure(corner_name, folder):
    corner = CORNERS[corner_name]
    if not NETLIST.exists():
        raise TimingError(f"no extracted netlist {NETLIST}; run make extract")
    bench = Bench(CELL, NETLIST, corner, ["D", "G"], ["Q", "QN"])
    results = {}
    with Session(bench.text(), pathlib.Path(folder) / corner.name, CELL) as session:
        latch = Latch(session, bench)
        for value in (1, 0):
            found = latch.delays(value)
            found["width"] = latch.least_width(value)
            found["setup"] = latch.setup(value)
            found["hold"] = latch.hold(value)
            results[value] = found
    return results


# ==============================================================================
# Report
# ==============================================================================

ROWS = [("width", "least G high width"), ("setup", "D setup to G falling"),
        ("hold", "D hold to G falling"), ("g_to_q", "G to Q"), ("g_to_qn", "G to QN"),
        ("d_to_q", "D to Q, G high"), ("d_to_qn", "D to QN, G high")]


def report(results):
    lines = []
    for corner, found in results.items():
        lines.append(f"{corner}: ps, writing 1 | writing 0 (D to Q rows: D returning to 0 | to 1)")
        for key, label in ROWS:
            lines.append(f"  {label:<24} {found[1][key] * 1e12:8.1f} {found[0][key] * 1e12:8.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write timing of the extracted CFGLAT")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--folder", default="build/dev/cfglat_timing")
    parser.add_argument("--json", help="also write the figures here (s)")
    args = parser.parse_args()
    try:
        results = {corner: measure(corner, args.folder) for corner in args.corners}
    except (TimingError, CharError) as error:
        print(f"cfglat_timing.py: {error}", file=sys.stderr)
        return 1
    print(report(results))
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
