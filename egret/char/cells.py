# ------------------------------------------------------------------------------
# cells.py         what is characterised of each cell
# ------------------------------------------------------------------------------

import pathlib

from egret.char.deck import Bench
from egret.char.measure import combinational, leakage
from egret.char.ngspice import Session

SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]         # ns, 20-80 %
LOADS = [0.0005, 0.003, 0.012, 0.04, 0.1]   # pF
EXTRACTED = pathlib.Path("build/extracted")


def area(cell):
    """Area from the built LEF's SIZE (um2)."""
    for line in pathlib.Path("build/lef", f"{cell}.lef").read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["SIZE"]:
            return round(float(fields[1]) * float(fields[3]), 4)
    raise ValueError(f"build/lef/{cell}.lef has no SIZE")


def inverter(cell, corner, folder):
    bench = Bench(cell, EXTRACTED / f"{cell}.spice", corner, ["A"], ["Y"])
    with Session(bench.text(), folder, cell) as session:
        states = [{"A": 0}, {"A": 1}]
        powers = leakage(session, bench, states)
        mean = sum(powers) / len(powers)
        tables, capacitance = combinational(session, bench, "A", "Y", True, {}, SLEWS, LOADS, mean)
    arc = {"pin": "Y", "related_pin": "A", "timing_type": "combinational",
           "timing_sense": "negative_unate", "index_slew": SLEWS, "index_load": LOADS}
    arc.update(tables)
    return {
        "pins": [{"name": "A", "direction": "input", "capacitance": capacitance},
                 {"name": "Y", "direction": "output", "function": "(!A)", "max_capacitance": LOADS[-1]}],
        "ff": None,
        "timing": [arc],
        "leakage": [{"when": "!A" if state["A"] == 0 else "A", "value": power * 1e9}
                    for state, power in zip(states, powers)],
        "cell_leakage": mean * 1e9,
    }


CELLS = {"egret__inv_1": inverter}
