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

from egret.char.deck import CORNERS, Bench, pwl  # noqa: E402
from egret.char.measure import full_ramp  # noqa: E402
from egret.char.ngspice import CharError, Session  # noqa: E402

CELL = "egret__cfglat_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# ==============================================================================
# Conditions
# ==============================================================================

LOAD       = 10e-15      # on Q and QN (F)
SLEW       = 0.05e-9     # 20-80 % of every edge (s)
PRESET     = 0.3e-9      # G falls here after the op has written the old value
CHANGE     = 0.6e-9      # D moves to the new value while G is low
OPEN       = 1.5e-9      # G rises for a write
CLOSE      = 2.5e-9      # G falls in the setup and hold runs
EARLY      = 2.0e-9      # D ahead of G falling for the reference D-to-Q delay
AFTER      = 3.0e-9      # time left for the outputs after the last edge
STEP       = 1e-12
TMAX       = 5e-12
HELD       = 0.1         # share of the supply an output may stray from its level
PUSHOUT    = 0.10        # D-to-Q push-out that still counts as a setup pass
RESOLUTION = 1e-12
ROUNDS     = 40

WIDTH_BRACKET = (None, 1.5e-9)       # least G width: (failing, passing); None is one ramp
SETUP_BRACKET = (-0.2e-9, 1.0e-9)
HOLD_BRACKET  = (-1.0e-9, 0.6e-9)


class TimingError(RuntimeError):
    pass


def edges(start, changes, vdd, full):
    """PWL points of a signal that starts at level start (0 or 1) and steps to
    each level at each time (s, the 50 % point of a straight ramp)."""
    points = [0.0, start * vdd]
    level = start
    for moment, new in sorted(changes):
        if new == level:
            continue
        begin = moment - full / 2
        if begin <= points[-2]:
            raise TimingError(f"an edge at {moment:.4g} s overlaps the one before")
        points += [begin, level * vdd, begin + full, new * vdd]
        level = new
    return points


def bisect(passes, failing, passing, resolution=RESOLUTION, rounds=ROUNDS):
    """Least passing value between a failing and a passing end, to within
    resolution; failing may lie above or below passing. The passing end of
    the final bracket is returned."""
    if not passes(passing):
        raise TimingError(f"the passing end {passing:.4g} of the bracket fails")
    if passes(failing):
        raise TimingError(f"the failing end {failing:.4g} of the bracket passes")
    for _ in range(rounds):
        if abs(passing - failing) <= resolution:
            return passing
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    raise TimingError(f"the bracket is still {abs(passing - failing):.3g} wide after {rounds} rounds")


# ==============================================================================
# Runs
# ==============================================================================

class Latch:
    """The extracted cell in one ngspice session at one corner."""

    def __init__(self, session, corner):
        self.session = session
        self.vdd = corner.vdd
        self.full = full_ramp(SLEW)
        for port in ("Q", "QN"):
            session.alter(f"c{port.lower()}", LOAD)

    def run(self, d_start, d_changes, g_changes, end):
        """G starts high, so the operating point writes d_start."""
        session = self.session
        session.alter("@vd[pwl]", pwl(edges(d_start, d_changes, self.vdd, self.full), end))
        session.alter("@vg[pwl]", pwl(edges(1, g_changes, self.vdd, self.full), end))
        session.tran(STEP, end, 0, TMAX)
        return session.wave(["v(d)", "v(g)", "v(q)", "v(qn)"])

    def holds(self, wave, value, start):
        """Q at value and QN at its complement from start to the end."""
        mask = wave.time >= start
        for name, level in (("v(q)", value), ("v(qn)", 1 - value)):
            stray = abs(wave[name][mask] - level * self.vdd).max()
            if stray > HELD * self.vdd:
                return False
        return True

    def ends_at(self, wave, value):
        return self.holds(wave, value, wave.time[-1])

    def crossing(self, wave, name, rising, after):
        moment = wave.cross(name, self.vdd / 2, rising, after)
        if moment is None:
            raise TimingError(f"{name} never went {'up' if rising else 'down'} after {after:.4g} s")
        return moment

    # ---- figures -------------------------------------------------------------

    def delays(self, value):
        """G-to-Q and G-to-QN of a write of value, then D-to-Q and D-to-QN of
        the opposite value while G stays high."""
        toggle = OPEN + 2e-9
        end = toggle + AFTER
        wave = self.run(1 - value, [(CHANGE, value), (toggle, 1 - value)], [(PRESET, 0), (OPEN, 1)], end)
        rising = bool(value)
        found = {"g_to_q": self.crossing(wave, "v(q)", rising, OPEN - self.full) - OPEN,
                 "g_to_qn": self.crossing(wave, "v(qn)", not rising, OPEN - self.full) - OPEN,
                 "d_to_q": self.crossing(wave, "v(q)", not rising, toggle - self.full) - toggle,
                 "d_to_qn": self.crossing(wave, "v(qn)", rising, toggle - self.full) - toggle}
        if not self.ends_at(wave, 1 - value):
            raise TimingError(f"the latch did not follow D back to {1 - value}")
        return found

    def writes(self, value, width):
        close = OPEN + width
        wave = self.run(1 - value, [(CHANGE, value)], [(PRESET, 0), (OPEN, 1), (close, 0)], close + AFTER)
        return self.ends_at(wave, value)

    def least_width(self, value):
        failing = WIDTH_BRACKET[0] if WIDTH_BRACKET[0] is not None else self.full + 2e-12
        return bisect(lambda width: self.writes(value, width), failing, WIDTH_BRACKET[1])

    def setup_delay(self, value, setup):
        """D-to-Q of value with D ahead of G falling by setup, or None if the
        latch does not keep it."""
        change = CLOSE - setup
        wave = self.run(1 - value, [(change, value)], [(CLOSE, 0)], CLOSE + AFTER)
        if not self.ends_at(wave, value):
            return None
        moment = wave.cross("v(q)", self.vdd / 2, bool(value), change - self.full)
        return None if moment is None else moment - change

    def setup(self, value):
        reference = self.setup_delay(value, EARLY)
        if reference is None:
            raise TimingError(f"the latch does not take {value} with D {EARLY:.3g} s ahead of G")

        def passes(setup):
            delay = self.setup_delay(value, setup)
            return delay is not None and delay <= (1 + PUSHOUT) * reference

        return bisect(passes, *SETUP_BRACKET)

    def keeps(self, value, hold):
        """The latch keeps value when D leaves it hold after G falls."""
        change = CLOSE + hold
        wave = self.run(value, [(change, 1 - value)], [(CLOSE, 0)], max(CLOSE, change) + AFTER)
        return self.holds(wave, value, 0.0)

    def hold(self, value):
        return bisect(lambda hold: self.keeps(value, hold), *HOLD_BRACKET)


def measure(corner_name, folder):
    corner = CORNERS[corner_name]
    if not NETLIST.exists():
        raise TimingError(f"no extracted netlist {NETLIST}; run make extract")
    bench = Bench(CELL, NETLIST, corner, ["D", "G"], ["Q", "QN"])
    results = {}
    with Session(bench.text(), pathlib.Path(folder) / corner.name, CELL) as session:
        latch = Latch(session, corner)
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
