#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_estimate.py        TLFF decision sigma from the kit's mismatch model
# ------------------------------------------------------------------------------

import argparse
import math
import re

import tlff_bench as bench

STEP = 0.005
SPAN = 4.8
GLOBAL = bench.PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_global.spice"
FETS = bench.PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_fet.spice"


# ==============================================================================
# Kit mismatch model
# ==============================================================================

def pelgrom(kind):
    """Matching constant (V um) and the geometry factor that the kit's
    delvto expression applies to it, as a function of w and l in um."""
    constant = float(re.search(rf"sw_mm_vth0_{kind}\s*=\s*(\S+)", GLOBAL.read_text()).group(1))
    text = FETS.read_text()
    body = text[text.index(f".subckt  {kind} "):]
    body = body[:body.index(".ends")]
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}", body, re.M).group(1).replace(" ", "")

    # nfet_01v8 scales its whole threshold shift, mismatch included, by a
    # product of w and l terms. The pfet adds its mismatch term unscaled.
    if delvto.startswith("swx_vth*"):
        expression = delvto[len("swx_vth*"):]
        return constant, lambda w, l: eval(expression, {}, {"w": w, "l": l})
    return constant, lambda w, l: 1.0


def finger_sigma(kind, w, l):
    constant, factor = pelgrom(kind)
    return constant * factor(w, l) / math.sqrt(w * l)


# ==============================================================================
# Sensitivities
# ==============================================================================

# Each group gets one common gate offset. The circuit is symmetric outside
# the banks, so one side of each pair is measured and its variance doubled.
GROUPS = (
    ("data bank",         ("data0", "data1", "data2", "half"), 1),
    ("threshold bank",    ("threshold0", "threshold1", "threshold2"), 1),
    ("shut-off pair",     ("shutoff_x",), 2),
    ("isolation pair",    ("isolate_data",), 2),
    ("latch pMOS pair",   ("latch_x",), 2),
    ("X, Y precharge",    ("precharge_x",), 2),
    ("A, B precharge",    ("precharge_a",), 2),
    ("set, reset nMOS",   ("set_n",), 2),
    ("set, reset pMOS",   ("set_p",), 2),
)


def device_lines(bank):
    lines = {}
    for line in bench.tlff(bank=bank).splitlines():
        match = bench.DEVICE_LINE.match(line)
        if match:
            fields = match.groups()
            size = dict(re.findall(r"(\w+)=(\S+)", fields[11]))
            lines[fields[0][1:]] = (fields[10], float(size["w"]), float(size["l"]),
                                    int(size.get("m", 1)))
    return lines


def groups(bank):
    """Every group for the drawn cell, the two banks for a trial finger."""
    lines = device_lines(bank)
    return [(label, names, mirror) for label, names, mirror in GROUPS
            if all(name in lines for name in names)
            and (bank is None or label.endswith("bank"))]


def deck(corner, bank):
    cases = [("base", 7, 7)]
    names = []
    for label, members, _ in groups(bank):
        tag = members[0]
        cases += [(f"{tag}_up", 7, 7, dict.fromkeys(members, STEP)),
                  (f"{tag}_down", 7, 7, dict.fromkeys(members, -STEP))]
        names += members
    return bench.margin_deck(f"egret__tlff_1 offset sensitivity at {corner}", corner, cases,
                             cell=bench.tlff(bank=bank, trims=True, offsets=tuple(names), span=SPAN),
                             offsets=tuple(names), span=SPAN)


def estimate(output, bank):
    """Sigma of the decision in units, by group, for the T = 8 tie."""
    margins = bench.margins(output)
    lines = device_lines(bank)
    rows = []
    for label, members, mirror in groups(bank):
        kind, w, l, _ = lines[members[0]]
        fingers = sum(lines[name][3] for name in members)
        slope = (margins[f"{members[0]}_up"] - margins[f"{members[0]}_down"]) / (2 * STEP)
        sigma = finger_sigma(kind, w, l)
        part = abs(slope) * sigma / math.sqrt(fingers) * math.sqrt(mirror)
        rows.append((label, w, l, fingers, sigma, slope, part))
    total = math.sqrt(sum(row[-1] ** 2 for row in rows))
    return margins["base"], rows, total


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bank", nargs=2, type=float, action="append", metavar=("W", "L"),
                        help="bank finger to try instead of the drawn one")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    arguments = parser.parse_args()
    banks = [tuple(bank) for bank in arguments.bank] if arguments.bank else [None]

    for kind in (bench.NFET, bench.PFET):
        constant, factor = pelgrom(kind)
        print(f"{kind}: A = {constant * 1e3:.3f} mV um, geometry factor at 0.42 x 0.15 "
              f"{factor(0.42, 0.15):.3f}")

    folder = bench.run_folder("tlff_estimate")
    jobs = [(corner, bank) for bank in banks for corner in arguments.corners]
    names = [f"estimate_{corner}_{bank[0] if bank else 'drawn'}_{bank[1] if bank else ''}.sp"
             for corner, bank in jobs]
    outputs = bench.run_decks(folder, [(name, deck(corner, bank))
                                       for name, (corner, bank) in zip(names, jobs)])

    summary = []
    for (corner, bank), output in zip(jobs, outputs):
        nominal, rows, total = estimate(output, bank)
        print(f"\n{corner}, bank finger {bank or 'as drawn'}: nominal margin {nominal:.3f} unit")
        print(f"  {'group':<18}{'w':>6}{'l':>6}{'fingers':>9}{'sigma mV':>10}{'unit/V':>9}"
              f"{'unit':>8}")
        for label, w, l, fingers, sigma, slope, part in rows:
            print(f"  {label:<18}{w:>6.2f}{l:>6.2f}{fingers:>9}{sigma * 1e3:>10.1f}{slope:>9.2f}"
                  f"{part:>8.4f}")
        banks_only = math.sqrt(sum(row[-1] ** 2 for row in rows if row[0].endswith("bank")))
        print(f"  sigma banks {banks_only:.4f} unit, whole decision {total:.4f} unit, "
              f"0.5 unit = {0.5 / total:.2f} sigma, nominal margin = {nominal / total:.2f} sigma")
        summary.append((corner, bank, banks_only, total))

    for bank in banks:
        sigmas = {corner: total for corner, other, _, total in summary if other == bank}
        if "tt" in sigmas and "ss" in sigmas:
            print(f"ss over tt sigma ratio, bank {bank or 'as drawn'}: "
                  f"{sigmas['ss'] / sigmas['tt']:.2f}")


if __name__ == "__main__":
    main()
