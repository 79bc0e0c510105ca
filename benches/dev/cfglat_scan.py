#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cfglat_scan.py       off current of single devices per corner
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from egret import spice  # noqa: E402

# ==============================================================================
# Scanned sizes
# ==============================================================================

N_WIDTHS = (0.42, 0.52, 0.64)
N_LENGTHS = (0.15, 0.18, 0.25, 0.35)
P_WIDTHS = (0.42, 0.55, 0.64, 0.84, 1.00)
P_LENGTHS = (0.15, 0.25, 0.35, 0.50, 0.80, 1.00)

# source-drain region of a contacted end, as the PCells draw it
SD_LENGTH = 0.29


def sizes():
    found = [("nfet_01v8", w, l) for w in N_WIDTHS for l in N_LENGTHS]
    found += [("pfet_01v8_hvt", w, l) for w in P_WIDTHS for l in P_LENGTHS
              if not (math.isclose(w, 0.42) and math.isclose(l, 0.5))]
    return found


# ==============================================================================
# Deck
# ==============================================================================

def deck(devices, corner, junctions=True):
    """Every device off with the full supply across it: an nMOS with its drain
    high, a pMOS with its drain low. Each device has its own supply source, so
    its current includes gate-induced drain leakage, and junction leakage
    unless told otherwise."""
    lines = [f"* egret off-current scan at {corner.name}", spice.models(corner.process),
             spice.OPTIONS, f".temp {corner.temp}"]
    for index, (model, w, l) in enumerate(devices):
        area, perimeter = round(w * SD_LENGTH, 5), round(2 * (w + SD_LENGTH), 4)
        if not junctions:
            area, perimeter = 0, 0
        geometry = f"w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}"
        lines.append(f"vs{index} s{index} 0 {corner.vdd}")
        if model == "nfet_01v8":
            lines.append(f"x{index} s{index} 0 0 0 {spice.MODEL_NAMES[model]} {geometry}")
        else:
            lines.append(f"x{index} 0 s{index} s{index} s{index} {spice.MODEL_NAMES[model]} {geometry}")
    lines += [".control", "op"]
    lines += [f"echo off{index} = $&i(vs{index})" for index in range(len(devices))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(output, devices):
    """Off current of each device, in A, as a positive number."""
    names = [f"off{index}" for index in range(len(devices))]
    found = spice.values(output, names)
    result = {}
    for name, device in zip(names, devices):
        value = -found[name]
        if not math.isfinite(value) or value <= 0:
            raise spice.SimulationError(f"{device} draws {value} A off, which is no leakage")
        result[device] = value
    return result


def least(table, model, w):
    """Length of least off current of one model and width."""
    candidates = [(current, l) for (name, width, l), current in table.items()
                  if name == model and math.isclose(width, w)]
    if not candidates:
        raise ValueError(f"no {model} at w = {w} was scanned")
    return min(candidates)[1]


# ==============================================================================
# Report
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="off current of single devices per corner")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in spice.CORNERS])
    parser.add_argument("--folder", default="build/dev/cfglat_scan")
    parser.add_argument("--bare", action="store_true", help="no source or drain junctions")
    args = parser.parse_args()
    devices = sizes()
    for corner in spice.CORNERS:
        if corner.name not in args.corners:
            continue
        output = spice.run(deck(devices, corner, not args.bare), pathlib.Path(args.folder) / corner.name)
        table = currents(output, devices)
        print(f"{corner.name}: off current in pA")
        for model, widths, lengths in (("nfet_01v8", N_WIDTHS, N_LENGTHS),
                                       ("pfet_01v8_hvt", P_WIDTHS, P_LENGTHS)):
            print(f"  {model:<14}" + "".join(f"{f'l={l}':>9}" for l in lengths) + "    least")
            for w in widths:
                cells = []
                for l in lengths:
                    value = table.get((model, w, l))
                    cells.append(f"{value * 1e12:9.3f}" if value is not None else f"{'-':>9}")
                print(f"  w={w:<12}" + "".join(cells) + f"    l={least(table, model, w)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
