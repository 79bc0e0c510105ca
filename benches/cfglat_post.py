#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cfglat_post.py      hold leakage ratio of the CFGLAT bench
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

STATES = [(d, q) for d in (0, 1) for q in (0, 1)]
HELD_SHARE = 0.1

# What ngspice prints when Newton fails from the nodesets. The operating point
# it then finds leaves floating stack nodes short of equilibrium.
FALLBACKS = ("stepping failed", "transient op")


class BenchError(Exception):
    pass


def state_name(d, q):
    return f"d{d}_q{q}"


def expected_names():
    names = []
    for d, q in STATES:
        state = state_name(d, q)
        names += [f"cfg_{state}_pa", f"kit_{state}_pa", f"cfg_{state}_q", f"cfg_{state}_qn",
                  f"kit_{state}_q"]
    return names


def read_values(text, names):
    """Each name printed exactly once as 'name = number'."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise BenchError(f"expected one value of {name}, found {len(matches)}")
        try:
            value = float(matches[0])
        except ValueError:
            raise BenchError(f"{name} = {matches[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {matches[0]} is not finite")
        found[name] = value
    return found


def check_converged(text):
    lowered = text.lower()
    for phrase in FALLBACKS:
        if phrase in lowered:
            raise BenchError(f"the operating point was not found directly ('{phrase}' in the log)")


def check_held(values):
    """Every latch holds the state that its nodeset gave it."""
    for d, q in STATES:
        state = state_name(d, q)
        for name, level in ((f"cfg_{state}_q", q), (f"cfg_{state}_qn", 1 - q), (f"kit_{state}_q", q)):
            share = values[name]
            held = share >= 1 - HELD_SHARE if level else share <= HELD_SHARE
            if not held:
                raise BenchError(f"{name} = {share:.3f} of the supply, so state {state} was not held")


def worst_ratio(values):
    """Largest CFGLAT leakage over kit leakage, state by state, and its state."""
    ratios = {}
    for d, q in STATES:
        state = state_name(d, q)
        own, kit = values[f"cfg_{state}_pa"], values[f"kit_{state}_pa"]
        if own <= 0 or kit <= 0:
            raise BenchError(f"state {state} draws {own} pA and {kit} pA, which is no leakage")
        ratios[state] = own / kit
    state = max(ratios, key=ratios.get)
    return ratios[state], state


def figures(text):
    check_converged(text)
    values = read_values(text, expected_names())
    check_held(values)
    return worst_ratio(values)


# ==============================================================================
# Main
# ==============================================================================

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cfglat_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        ratio, state = figures(log.read_text())
    except BenchError as error:
        print(f"cfglat_post.py: {error}", file=sys.stderr)
        return 1
    print(f"worst state {state}", file=sys.stderr)
    print(f"ratio = {ratio:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
