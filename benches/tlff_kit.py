#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_kit.py          TLFF against the kit's and4_1 and dfxtp_1
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import tlff_timing as timing  # noqa: E402
from tlff_timing import BenchError, spice  # noqa: E402

INVERTER = "build/extracted/egret__inv_1.spice"
AND4     = "build/extracted/sky130_fd_sc_hd__and4_1.spice"
FLOP     = "build/extracted/sky130_fd_sc_hd__dfxtp_1.spice"
OWN_LIB  = "lib/egret__tt_025C_1v80.lib"
KIT_LIB  = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# ==============================================================================
# Energy stimulus
# ==============================================================================

# CLK rises 1 ns into each 4 ns cycle and falls at 3 ns. The first WARMUP
# cycles set both flip-flops and are not counted. Data changes 0.5 ns into a
# cycle's low phase, in the cycles of TOGGLES (counted from the first
# measured cycle), so each data input changes in 2 of 20 cycles.
PERIOD        = 4.0e-9
CLOCK_RISE    = 1.0e-9
CLOCK_FALL    = 3.0e-9
DATA_CHANGE   = 3.5e-9
RAMP          = 100e-12
WARMUP        = 2
CYCLES        = 20
TOGGLES       = {0: (4, 7), 1: (10, 13), 2: (16, 19)}
THRESHOLD_AND = {"T0": 1, "T1": 1, "T2": 1}

ENERGY_TOLERANCE = 0.20


@dataclass(frozen=True)
class BenchCorner:
    name: str
    process: str
    vdd: float
    temp: float
    header: str


def data_levels(bit, active):
    """Level of data bit `bit` in each cycle, warmup included; all start high."""
    level, levels = 1, []
    for cycle in range(WARMUP + CYCLES):
        if active and cycle - WARMUP in TOGGLES[bit]:
            level = 1 - level
        levels.append(level)
    return levels


def activity(active):
    """Share of data changes per input and cycle over the counted cycles."""
    changes = 0
    for bit in TOGGLES:
        levels = data_levels(bit, active)
        changes += sum(levels[cycle] != levels[cycle - 1] for cycle in range(WARMUP, WARMUP + CYCLES))
    return changes / (len(TOGGLES) * CYCLES)


def data_source(name, node, levels, vdd):
    """PWL into a driver, whose output is the complement."""
    points = [(0.0, vdd * (1 - levels[0]))]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = (cycle - 1) * PERIOD + DATA_CHANGE
            points += [(start, vdd * (1 - levels[cycle - 1])), (start + RAMP, vdd * (1 - levels[cycle]))]
    return timing.pwl(name, node, points)


def clock_source(vdd, cycles):
    points = [(0.0, vdd)]
    for cycle in range(cycles):
        rise, fall = cycle * PERIOD + CLOCK_RISE, cycle * PERIOD + CLOCK_FALL
        points += [(rise, vdd), (rise + RAMP, 0.0), (fall, 0.0), (fall + RAMP, vdd)]
    return timing.pwl("clk", "clk_in", points)


def energy_deck(corner, path, inverter_text, active):
    """Drivers on vdrv and the cells under test on vdut, so both can be
    counted apart."""
    inverter = timing.subckt_ports(inverter_text, "egret__inv_1")
    vdd = corner.vdd
    lines = [f"* tlff_kit.py: {path.kind} energy, {'10 %' if active else 'no'} data activity",
             *timing.preamble(corner),
             f"vdut vdut 0 {vdd}", f"vdrv vdrv 0 {vdd}", inverter_text, *path.texts.values(),
             clock_source(vdd, WARMUP + CYCLES + 1)]

    def driver(pin, source_net, net):
        lines.append(timing.instance(f"drive_{pin.lower()}", "egret__inv_1", inverter,
                                     {"A": source_net, "Y": net}, supply="vdrv"))

    driver("CLK", "clk_in", "clk")
    data = ("D0", "D1", "D2") if path.kind == "tlff" else ("A", "B", "C")
    for bit, pin in enumerate(data):
        net = pin.lower()
        lines.append(data_source(net, f"in_{net}", data_levels(bit, active), vdd))
        driver(pin, f"in_{net}", net)
    held = THRESHOLD_AND if path.kind == "tlff" else {"D": 1}
    for pin, level in held.items():
        net = pin.lower()
        lines.append(timing.source(net, f"in_{net}", level, vdd))
        driver(pin, f"in_{net}", net)

    if path.kind == "tlff":
        nets = {pin: pin.lower() for pin in ("CLK", "D0", "D1", "D2", "T0", "T1", "T2")}
        nets.update(Q="q", QN="qn")
        lines.append(timing.instance("dut", "egret__tlff_1", path.cells["egret__tlff_1"], nets, "vdut"))
    else:
        nets = {pin: pin.lower() for pin in "ABCD"}
        nets["X"] = "x"
        lines.append(timing.instance("gate", "sky130_fd_sc_hd__and4_1",
                                     path.cells["sky130_fd_sc_hd__and4_1"], nets, "vdut"))
        lines.append(timing.instance("flop", "sky130_fd_sc_hd__dfxtp_1", path.cells["sky130_fd_sc_hd__dfxtp_1"],
                                     {"CLK": "clk", "D": "x", "Q": "q"}, "vdut"))
    lines.append(f"cq q 0 {timing.LOAD:.3e}")

    start, stop = WARMUP * PERIOD, (WARMUP + CYCLES) * PERIOD
    lines += [f".meas tran charge_dut integ i(vdut) from={start:.4e} to={stop:.4e}",
              f".meas tran charge_drv integ i(vdrv) from={start:.4e} to={stop:.4e}",
              f".meas tran q_end find v(q) at={stop:.4e}",
              f".tran 5p {stop + PERIOD:.4e} 0 20p", ".end", ""]
    return "\n".join(lines)


def energy(corner, path, inverter_text, active, folder):
    """Energy per cycle drawn by the cells under test and by their drivers,
    in joules. A source that delivers charge reads a negative current."""
    name = f"{path.kind}_{'active' if active else 'idle'}"
    output = timing.simulate(energy_deck(corner, path, inverter_text, active), folder, name)
    values = timing.parse(output, ["charge_dut", "charge_drv", "q_end"])
    if abs(values["q_end"] - corner.vdd) > 0.1 * corner.vdd:
        raise BenchError(f"{name}: Q ends at {values['q_end']:.3f} V, expected 1 with every data bit high")
    cells = -values["charge_dut"] * corner.vdd / CYCLES
    drivers = -values["charge_drv"] * corner.vdd / CYCLES
    if cells <= 0 or drivers <= 0:
        raise BenchError(f"{name}: energy of {cells:.3e} J (cells) and {drivers:.3e} J (drivers)")
    return {"cells": cells, "drivers": drivers, "total": cells + drivers}


# ==============================================================================
# Liberty estimates
# ==============================================================================

def numbers(text):
    return [float(value) for value in text.split(",")]


def power_tables(pin_body, kind):
    """rise_power or fall_power tables of every internal_power group of a
    pin, as (related pin or None, index_1, index_2 or None, values)."""
    tables = []
    for group in re.split(r"\binternal_power\s*\(\s*\)", pin_body)[1:]:
        related = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', group.split(kind)[0])
        body = timing.liberty_group(group, f"{kind} (")
        quoted = re.findall(r'"([^"]+)"', body)
        indices = [numbers(row) for row in quoted]
        if re.search(r"index_2", body):
            index_1, index_2, rows = indices[0], indices[1], indices[2:]
        else:
            index_1, index_2, rows = indices[0], None, [indices[1]]
        tables.append((related.group(1) if related else None, index_1, index_2, rows))
    if not tables:
        raise BenchError(f"no {kind} table")
    return tables


def input_energy(text, cell, pin, slew):
    """Internal energy of an input pin for one rise and one fall, and its
    capacitance, from a Liberty whose energy unit is the pJ."""
    body = timing.liberty_group(timing.liberty_group(text, f'cell ("{cell}")'), f'pin ("{pin}")')
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        tables = [table for table in power_tables(body, kind) if table[2] is None]
        if len(tables) != 1:
            raise BenchError(f"{cell} {pin}: {len(tables)} {kind} tables without a condition")
        _, index_1, _, rows = tables[0]
        total += timing.interpolate(index_1, [0.0, 1.0], [[value, value] for value in rows[0]],
                                    slew * 1e9, 0.0)
    capacitance = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", body)
    if not capacitance:
        raise BenchError(f"{cell} {pin}: no capacitance")
    return total * 1e-12, float(capacitance.group(1)) * 1e-12


def driver_energy(text, slew, load):
    """Internal energy of egret__inv_1 for one rise and one fall of Y."""
    body = timing.liberty_group(timing.liberty_group(text, 'cell ("egret__inv_1")'), 'pin ("Y")')
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        tables = power_tables(body, kind)
        if len(tables) != 1 or tables[0][2] is None:
            raise BenchError(f"egret__inv_1 Y: expected one {kind} table of slew and load")
        _, index_1, index_2, rows = tables[0]
        total += timing.interpolate(index_1, index_2, rows, slew * 1e9, load * 1e12)
    return total * 1e-12


def idle_estimate(own, kit, vdd, source_slew, clock_slew):
    """Energy per cycle of the kit path's clock with data held: the clock
    pin's internal energy, its C V^2 and the clock driver's own energy."""
    internal, capacitance = input_energy(kit, "sky130_fd_sc_hd__dfxtp_1", "CLK", clock_slew)
    return internal + capacitance * vdd ** 2 + driver_energy(own, source_slew, capacitance)


def characteriser_energy(corner_name, clock_slew, folder):
    """The TLFF's energy over a clock rise and fall that store no change,
    every data and threshold bit high, as the characteriser measures it.
    The Liberty gives the largest of these over its candidate states, which
    at low thresholds is about twice that of T = 8."""
    from egret.char import sequential
    from egret.char.cells import EXTRACTED, tlff_held
    from egret.char.deck import CORNERS
    from egret.char.function import evaluate, tlff_next_state
    from egret.char.measure import supply_energy
    from egret.char.ngspice import CharError, Session

    expression = tlff_next_state()
    cell = "egret__tlff_1"
    flop = sequential.Flop(cell, EXTRACTED / f"{cell}.spice", CORNERS[corner_name], "CLK",
                           ["D0", "D1", "D2", "T0", "T1", "T2"], ["Q", "QN"],
                           lambda state: evaluate(expression, state), tlff_held)
    state = {pin: 1 for pin in flop.inputs}
    try:
        with Session(flop.bench().text(sequential.initial_conditions(flop, 1)), folder, cell) as session:
            _, run, wave, bench = sequential.capture(session, flop, clock_slew, timing.LOAD, state, state,
                                                     fall=True)
            return supply_energy(wave, bench, run.test, run.end)
    except CharError as error:
        raise BenchError(f"characteriser: {error}") from None


# ==============================================================================
# Main
# ==============================================================================

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = BenchCorner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                         float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), header)
    return corner, pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    return path.read_text()


def latency(corner, kit, tlff, inverter_text, folder):
    delays = timing.and4_delays(corner, kit, inverter_text, folder / "kit")
    slowest = timing.worst(list(delays), lambda pin: max(delays[pin]))
    cases = timing.kit_cases(slowest)
    references = timing.reference_run("kit path", corner, kit, inverter_text, cases, folder / "kit")
    kit_results = timing.setup_search("kit path", corner, kit, inverter_text, cases, references, folder / "kit")
    lines, kit_sums = timing.report(f"kit path, and4_1 {slowest} to dfxtp_1", kit_results)
    print("\n".join(lines))

    cases = timing.tlff_cases()
    references = timing.reference_run("TLFF", corner, tlff, inverter_text, cases, folder / "tlff")
    tlff_results = timing.setup_search("TLFF", corner, tlff, inverter_text, cases, references, folder / "tlff")
    lines, tlff_sums = timing.report("TLFF", tlff_results)
    print("\n".join(lines))
    return kit_results, tlff_results, tlff_sums["case"] / kit_sums["case"]


def slowest_by_edge(results):
    """Largest clock-to-Q of each output edge over the searched cases."""
    slowest = {}
    for result in results:
        edge = "rise" if result["case"].rising else "fall"
        slowest[edge] = max(slowest.get(edge, 0.0), result["clock_to_q"])
    return slowest


def within(measured, expected, tolerance):
    if not expected > 0:
        raise BenchError(f"a second measurement of {expected}")
    return abs(measured / expected - 1) <= tolerance


def cross_checks(corner, kit_results, tlff_results, energies, root, folder):
    """At the typical corner: clock-to-Q of both paths against their
    Liberty files, and the idle energy of both against a Liberty estimate."""
    own = (root / OWN_LIB).read_text()
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_LIB).read_text()
    ok = True
    for label, cell, results, text in (("kit path", "sky130_fd_sc_hd__dfxtp_1", kit_results, kit),
                                       ("TLFF", "egret__tlff_1", tlff_results, own)):
        clock_slew = results[0]["clock_slew"]
        for edge, value in slowest_by_edge(results).items():
            expected = timing.interpolate(*timing.clock_to_q_table(text, cell, edge),
                                          clock_slew * 1e9, timing.LOAD * 1e12) * 1e-9
            good = within(value, expected, timing.LIBERTY_TOLERANCE)
            ok &= good
            print(f"check {label} clock-to-Q {edge}: bench {value * 1e12:.1f} ps, {cell} Liberty "
                  f"{expected * 1e12:.1f} ps at {clock_slew * 1e12:.1f} ps clock slew, "
                  f"{'within' if good else 'outside'} {timing.LIBERTY_TOLERANCE * 100:.0f} %")

    estimates = {
        "kit": ("kit path, clock, driver and cells", energies["kit"]["idle"]["total"], "Liberty estimate",
                idle_estimate(own, kit, corner.vdd, 0.6 * RAMP, kit_results[0]["clock_slew"])),
        "tlff": ("TLFF cell", energies["tlff"]["idle"]["cells"], "egret.char capture",
                 characteriser_energy(corner.name, tlff_results[0]["clock_slew"], folder / "second")),
    }
    for label, measured, method, estimate in estimates.values():
        good = within(measured, estimate, ENERGY_TOLERANCE)
        ok &= good
        print(f"check {label} idle energy per cycle: bench {measured * 1e15:.2f} fJ, {method} "
              f"{estimate * 1e15:.2f} fJ, {'within' if good else 'outside'} {ENERGY_TOLERANCE * 100:.0f} %")
    if not ok:
        raise BenchError("a figure disagrees with its second measurement")


def main():
    try:
        corner, folder, netlist = environment()
        root = pathlib.Path.cwd()
        inverter_text = read(root / INVERTER)
        kit = timing.load_path("kit", {"sky130_fd_sc_hd__and4_1": root / AND4,
                                       "sky130_fd_sc_hd__dfxtp_1": root / FLOP}, False)
        tlff = timing.load_path("tlff", {"egret__tlff_1": netlist}, False)
        print(f"# tlff_kit.py at {corner.name}, drivers egret__inv_1, {timing.LOAD * 1e15:.0f} fF on Q")

        kit_results, tlff_results, latency_ratio = latency(corner, kit, tlff, inverter_text, folder)

        energies = {}
        for path in (kit, tlff):
            energies[path.kind] = {state: energy(corner, path, inverter_text, state == "active",
                                                 folder / "energy")
                                   for state in ("active", "idle")}
            for state, figures in energies[path.kind].items():
                print(f"{path.kind} {state} energy per cycle: cells {figures['cells'] * 1e15:.2f} fJ, "
                      f"drivers {figures['drivers'] * 1e15:.2f} fJ")
        print(f"data activity {activity(True) * 100:.0f} %")

        if corner.process == "tt":
            cross_checks(corner, kit_results, tlff_results, energies, root, folder)

        print(f"latency_ratio = {latency_ratio:.4f}")
        print(f"energy_ratio = {energies['tlff']['active']['total'] / energies['kit']['active']['total']:.4f}")
    except (BenchError, spice.SimulationError, OSError) as error:
        print(f"tlff_kit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
