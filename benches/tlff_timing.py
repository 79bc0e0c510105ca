#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_timing.py       clock-to-Q and setup of D, TLFF and kit path
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egret import spice  # noqa: E402

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
INVERTER = "build/extracted/egret__inv_1.spice"
TLFF = "build/extracted/egret__tlff_1.spice"
AND4 = "build/extracted/sky130_fd_sc_hd__and4_1.spice"
FLOP = "build/extracted/sky130_fd_sc_hd__dfxtp_1.spice"

# ==============================================================================
# Stimulus
# ==============================================================================

# Times of the ideal sources, which drive the inv_1 in front of every pin.
# The measured edge is the second rising clock edge at the pin.
FIRST_EDGE = 1.0e-9
PERIOD     = 4.0e-9
EDGE       = FIRST_EDGE + PERIOD
STOP       = EDGE + 2.5e-9
RAMP       = 100e-12
LOAD       = 10e-15

EARLY      = 1.5e-9
LATE       = -0.8e-9
RESOLUTION = 2e-12
PUSHOUT    = 0.10

LIBERTY_TOLERANCE = 0.15


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    label: str
    pin: str
    rising: bool
    levels: dict = field(default_factory=dict)


def tlff_cases():
    """D2 and D0 edges that move the weighted sum across T = 8 and T = 1."""
    thresholds = {8: {"T0": 1, "T1": 1, "T2": 1}, 1: {"T0": 1, "T1": 0, "T2": 0}}
    cases = []
    for threshold, levels in thresholds.items():
        others = 1 if threshold == 8 else 0
        for pin in ("D2", "D0"):
            data = {name: others for name in ("D0", "D1", "D2") if name != pin}
            for rising in (True, False):
                edge = "rise" if rising else "fall"
                cases.append(Case(f"{pin} {edge} T={threshold}", pin, rising, {**levels, **data}))
    return cases


def kit_cases(pin):
    levels = {name: 1 for name in "ABCD" if name != pin}
    return [Case(f"{pin} {'rise' if rising else 'fall'}", pin, rising, levels)
            for rising in (True, False)]


# ==============================================================================
# Netlists
# ==============================================================================

def subckt_ports(text, name):
    """Port names of a subcircuit, with '+' continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.M | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def instance(name, cell, ports, nets, supply="vpwr"):
    """One X line; a supply or body port goes to its rail, others by name."""
    rails = {"VGND": "0", "VNB": "0", "VPWR": supply, "VPB": supply}
    order = []
    for port in ports:
        if port in rails:
            order.append(rails[port])
        elif port in nets:
            order.append(nets[port])
        else:
            raise BenchError(f"{cell} has the port {port}, which the bench does not drive")
    return f"x{name} {' '.join(order)} {cell}"


def estimate_junctions(text):
    """Diffusion of an unshared contacted end (0.26 um) on every device line
    that has no ad, because a schematic gives only w and l."""
    lines = []
    for line in text.splitlines():
        width = re.search(r"\bw=(\S+)", line)
        if line.startswith("X") and width and "ad=" not in line:
            w = float(width.group(1))
            line += (f" ad={0.26 * w:.4f} as={0.26 * w:.4f}"
                     f" pd={2 * w + 0.52:.3f} ps={2 * w + 0.52:.3f}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def source(name, node, level, vdd):
    """Ideal source into a driver, whose output is the complement."""
    return f"v{name} {node} 0 dc {vdd * (1 - level)}"


def pwl(name, node, points):
    return f"v{name} {node} 0 pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")"


def data_points(rising, edge, vdd):
    before, after = (vdd, 0.0) if rising else (0.0, vdd)
    return [(0, before), (edge, before), (edge + RAMP, after)]


def clock_source(vdd):
    falls = (FIRST_EDGE, EDGE)
    rise = FIRST_EDGE + PERIOD / 2
    points = [(0, vdd), (falls[0], vdd), (falls[0] + RAMP, 0), (rise, 0), (rise + RAMP, vdd),
              (falls[1], vdd), (falls[1] + RAMP, 0)]
    return pwl("clk", "clk_in", points)


@dataclass
class Path:
    """Port lists and netlists of the cells of one path."""
    kind: str
    cells: dict
    texts: dict

    def copy(self, index, case, offset, vdd, inverter, points=None):
        """Lines of one copy with its data edge offset before the clock, or
        with the given source points on the edge pin."""
        lines = [f"* copy {index}: {case.label}, offset {offset * 1e12:.1f} ps"]
        suffix = f"_{index}"

        def driver(pin, input_net, net):
            lines.append(instance(f"drive_{pin.lower()}{suffix}", "egret__inv_1", inverter,
                                  {"A": input_net, "Y": net}))

        driver("CLK", "clk_in", f"clk{suffix}")
        inputs = ("D0", "D1", "D2", "T0", "T1", "T2") if self.kind == "tlff" else tuple("ABCD")
        for pin in inputs:
            net = f"{pin.lower()}{suffix}"
            driver(pin, f"in_{net}", net)
            if pin == case.pin:
                lines.append(pwl(f"{pin.lower()}{suffix}", f"in_{net}",
                                 points or data_points(case.rising, EDGE - offset, vdd)))
            else:
                lines.append(source(f"{pin.lower()}{suffix}", f"in_{net}", case.levels[pin], vdd))

        if self.kind == "tlff":
            nets = {"CLK": f"clk{suffix}", "Q": f"q{suffix}", "QN": f"qn{suffix}"}
            nets.update({pin: f"{pin.lower()}{suffix}" for pin in inputs})
            lines.append(instance(f"dut{suffix}", "egret__tlff_1", self.cells["egret__tlff_1"], nets))
            lines.append(f"cqn{suffix} qn{suffix} 0 {LOAD:.3e}")
        else:
            nets = {pin: f"{pin.lower()}{suffix}" for pin in inputs}
            nets["X"] = f"x{suffix}"
            lines.append(instance(f"gate{suffix}", "sky130_fd_sc_hd__and4_1",
                                  self.cells["sky130_fd_sc_hd__and4_1"], nets))
            lines.append(instance(f"flop{suffix}", "sky130_fd_sc_hd__dfxtp_1",
                                  self.cells["sky130_fd_sc_hd__dfxtp_1"],
                                  {"CLK": f"clk{suffix}", "D": f"x{suffix}", "Q": f"q{suffix}"}))
        lines.append(f"cq{suffix} q{suffix} 0 {LOAD:.3e}")
        return lines


def load_path(kind, netlists, junctions):
    texts = {}
    for cell, path in netlists.items():
        path = pathlib.Path(path)
        if not path.is_file():
            raise BenchError(f"no netlist {path}")
        text = path.read_text()
        if junctions and cell == "egret__tlff_1":
            text = estimate_junctions(text)
        texts[cell] = text
    ports = {cell: subckt_ports(text, cell) for cell, text in texts.items()}
    return Path(kind, ports, texts)


def measurements(index, case, vdd, reference):
    """.meas lines of one copy; reference copies also time the slews."""
    edge = "rise" if case.rising else "fall"
    pin = f"{case.pin.lower()}_{index}"
    half = vdd / 2
    lines = [
        f".meas tran clk_{index} when v(clk_{index})={half} rise=2",
        f".meas tran data_{index} when v({pin})={half} {edge}=1",
        f".meas tran q_{index} when v(q_{index})={half} {edge}=1 td={EDGE:.4e}",
        f".meas tran qend_{index} find v(q_{index}) at={STOP - 10e-12:.4e}",
    ]
    if reference:
        lines += [
            f".meas tran clkslew_{index} trig v(clk_{index}) val={0.2 * vdd} rise=2 "
            f"targ v(clk_{index}) val={0.8 * vdd} rise=2",
        ]
    return lines


def preamble(corner):
    """Models, options and temperature; a corner that carries a header of
    its own (from signoff) uses it as it stands."""
    header = getattr(corner, "header", None)
    if header:
        return [header, spice.OPTIONS]
    return [spice.models(corner.process), spice.OPTIONS, f".temp {corner.temp}"]


def deck(title, corner, path, inverter_text, copies):
    """copies: (case, offset, reference) for each copy in the transient."""
    inverter = subckt_ports(inverter_text, "egret__inv_1")
    lines = [f"* tlff_timing.py: {title}",
             *preamble(corner),
             f"vpwr vpwr 0 {corner.vdd}",
             inverter_text]
    lines += [text for cell, text in path.texts.items()]
    lines.append(clock_source(corner.vdd))
    for index, (case, offset, reference) in enumerate(copies):
        lines += path.copy(index, case, offset, corner.vdd, inverter)
        lines += measurements(index, case, corner.vdd, reference)
    lines += [f".tran 2p {STOP:.4e} 0 5p", ".end", ""]
    return "\n".join(lines)


# ==============================================================================
# ngspice
# ==============================================================================

def simulate(text, folder, name):
    """One batch run on one thread. A measure may fail only where the caller
    allows it, and every other error line fails the run."""
    try:
        return spice.launch(text, folder, name)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


MEASURE_FAILED = re.compile(r"^error: measure\s+(\S+)", re.I)


def parse(output, required, optional=()):
    """Values of every required measure, and of every optional one that did
    not fail; an optional measure that failed reads None."""
    failed = set()
    for line in output.splitlines():
        lowered = line.strip().lower()
        match = MEASURE_FAILED.match(lowered)
        if match:
            failed.add(match.group(1))
            continue
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered \
                or "could not find a valid modelname" in lowered:
            raise BenchError(f"ngspice reported '{line.strip()}'")

    values = {}
    for name in list(required) + list(optional):
        key = name.lower()
        if key in failed:
            if name in required:
                raise BenchError(f"the measure {name} failed")
            values[name] = None
            continue
        found = re.findall(rf"^\s*{re.escape(key)}\s*=\s*(\S+)", output, re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"expected one result of {name}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"cannot read {name} = {found[0]}") from None
    return values


# ==============================================================================
# Search arithmetic
# ==============================================================================

def passes(case, clock_to_q, final, reference, vdd):
    """Q reached the new value within 10 % of a rail and was no more than
    PUSHOUT slower than with early data."""
    if clock_to_q is None:
        return False
    settled = final > 0.9 * vdd if case.rising else final < 0.1 * vdd
    return settled and clock_to_q <= (1 + PUSHOUT) * reference


def check_bracket(late_passes, early_passes):
    if late_passes or not early_passes:
        raise BenchError(f"the offsets do not bracket setup: late data "
                         f"{'passes' if late_passes else 'fails'}, early data "
                         f"{'passes' if early_passes else 'fails'}")


def steps(width, resolution=RESOLUTION):
    if width <= 0 or resolution <= 0:
        raise BenchError(f"no search over a width of {width} at {resolution}")
    return max(0, math.ceil(math.log2(width / resolution)))


def narrow(bracket, middle_passes):
    """Bracket (failing offset, passing offset) halved."""
    failing, passing = bracket
    middle = (failing + passing) / 2
    return (failing, middle) if middle_passes else (middle, passing)


def worst(results, key):
    """Result with the greatest key; equal keys keep the first."""
    if not results:
        raise BenchError("nothing to pick the worst of")
    best = results[0]
    for result in results[1:]:
        if key(result) > key(best):
            best = result
    return best


# ==============================================================================
# Runs
# ==============================================================================

def reference_run(title, corner, path, inverter_text, cases, folder):
    """Early data and late data on every case, one transient."""
    copies = [(case, EARLY, True) for case in cases] + [(case, LATE, False) for case in cases]
    output = simulate(deck(title, corner, path, inverter_text, copies), folder, "bracket")
    count = len(cases)
    required = [f"{kind}_{index}" for index in range(2 * count) for kind in ("clk", "data", "qend")]
    required += [f"q_{index}" for index in range(count)]
    required += [f"clkslew_{index}" for index in range(count)]
    optional = [f"q_{index}" for index in range(count, 2 * count)]
    values = parse(output, required, optional)

    references = []
    for index, case in enumerate(cases):
        clock_to_q = values[f"q_{index}"] - values[f"clk_{index}"]
        if not passes(case, clock_to_q, values[f"qend_{index}"], clock_to_q, corner.vdd):
            raise BenchError(f"{case.label}: Q does not settle with early data")
        late = index + count
        late_clock_to_q = None
        if values[f"q_{late}"] is not None:
            late_clock_to_q = values[f"q_{late}"] - values[f"clk_{late}"]
        check_bracket(passes(case, late_clock_to_q, values[f"qend_{late}"], clock_to_q, corner.vdd),
                      True)
        references.append({"clock_to_q": clock_to_q,
                           "clock_slew": values[f"clkslew_{index}"]})
    return references


def setup_search(title, corner, path, inverter_text, cases, references, folder):
    """Bisect every case in lock step, one transient a step."""
    brackets = [(LATE, EARLY)] * len(cases)
    pin_offsets = [None] * len(cases)
    for step in range(steps(EARLY - LATE)):
        middles = [(failing + passing) / 2 for failing, passing in brackets]
        copies = [(case, middle, False) for case, middle in zip(cases, middles)]
        output = simulate(deck(f"{title}, step {step}", corner, path, inverter_text, copies),
                          folder, f"step{step:02d}")
        required = [f"{kind}_{index}" for index in range(len(cases)) for kind in ("clk", "data", "qend")]
        values = parse(output, required, [f"q_{index}" for index in range(len(cases))])
        for index, case in enumerate(cases):
            clock_to_q = None
            if values[f"q_{index}"] is not None:
                clock_to_q = values[f"q_{index}"] - values[f"clk_{index}"]
            verdict = passes(case, clock_to_q, values[f"qend_{index}"],
                             references[index]["clock_to_q"], corner.vdd)
            brackets[index] = narrow(brackets[index], verdict)
            if verdict:
                pin_offsets[index] = values[f"clk_{index}"] - values[f"data_{index}"]

    results = []
    for index, case in enumerate(cases):
        failing, passing = brackets[index]
        if passing - failing > RESOLUTION:
            raise BenchError(f"{case.label}: the bracket is still {passing - failing:.3e} s wide")
        if pin_offsets[index] is None:
            raise BenchError(f"{case.label}: no step passed, so no pin offset was timed")
        # The pin offset is timed at the last passing step, which is the
        # passing end of the final bracket.
        results.append({"case": case, "setup": pin_offsets[index],
                        "clock_to_q": references[index]["clock_to_q"],
                        "clock_slew": references[index]["clock_slew"]})
    return results


def and4_delays(corner, path, inverter_text, folder):
    """Delay of and4_1 from each input, others high, loaded by dfxtp_1."""
    lines = [f"* tlff_timing.py: and4_1 delay by input, {corner.name}", *preamble(corner),
             f"vpwr vpwr 0 {corner.vdd}", inverter_text, *path.texts.values(),
             f"vclk clk_in 0 dc {corner.vdd}"]
    inverter = subckt_ports(inverter_text, "egret__inv_1")
    half = corner.vdd / 2
    for index, pin in enumerate("ABCD"):
        case = Case(pin, pin, True, {name: 1 for name in "ABCD" if name != pin})
        points = [(0, corner.vdd), (1e-9, corner.vdd), (1e-9 + RAMP, 0), (3e-9, 0), (3e-9 + RAMP, corner.vdd)]
        lines += path.copy(index, case, 0.0, corner.vdd, inverter, points)
        net = f"{pin.lower()}_{index}"
        for edge in ("rise", "fall"):
            lines.append(f".meas tran {edge}_{index} trig v({net}) val={half} {edge}=1 "
                         f"targ v(x_{index}) val={half} {edge}=1")
    lines += [".tran 2p 5n 0 5p", ".end", ""]
    output = simulate("\n".join(lines), folder, "and4_delay")
    names = [f"{edge}_{index}" for index in range(4) for edge in ("rise", "fall")]
    values = parse(output, names)
    return {pin: (values[f"rise_{index}"], values[f"fall_{index}"]) for index, pin in enumerate("ABCD")}


# ==============================================================================
# Liberty
# ==============================================================================

def liberty_group(text, header):
    """Body of the first group whose header matches, braces balanced. Names
    in the header may stand with or without quotes, as the kit's Liberty and
    the project's differ there."""
    pattern = re.escape(header).replace(r"\ ", r"\s*").replace('"', '"?')
    match = re.search(pattern, text)
    if not match:
        raise BenchError(f"no '{header}' in the Liberty")
    start = match.start()
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise BenchError(f"'{header}' is not closed in the Liberty")


def clock_to_q_table(text, cell, edge):
    """index_1 (clock slew, ns), index_2 (load, pF) and values of the
    rising_edge arc of Q."""
    body = liberty_group(liberty_group(text, f'cell ("{cell}")'), 'pin ("Q")')
    for timing in re.split(r"\btiming\s*\(\s*\)", body)[1:]:
        if re.search(r'related_pin\s*:\s*"?CLK"?\s*;', timing) and \
                re.search(r'timing_type\s*:\s*"?rising_edge"?\s*;', timing):
            table = liberty_group(timing, f"cell_{edge} (")
            numbers = [[float(value) for value in row.split(",")]
                       for row in re.findall(r'"([^"]+)"', table)]
            index_1, index_2, values = numbers[0], numbers[1], numbers[2:]
            if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                raise BenchError(f"the cell_{edge} table of {cell} is not {len(index_1)} by {len(index_2)}")
            return index_1, index_2, values
    raise BenchError(f"no rising_edge arc from CLK to Q in {cell}")


def interpolate(index_1, index_2, values, x, y):
    """Bilinear within the grid; a point outside it fails."""
    def cell(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise BenchError(f"{value} is outside the table ({axis[0]} to {axis[-1]})")
        for position in range(len(axis) - 1):
            if value <= axis[position + 1]:
                return position, (value - axis[position]) / (axis[position + 1] - axis[position])
        return len(axis) - 2, 1.0

    row, u = cell(index_1, x)
    column, v = cell(index_2, y)
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def liberty_check(measured, clock_slew, liberty_text):
    """Kit dfxtp_1 clock-to-Q against the kit's Liberty at tt."""
    lines, ok = [], True
    for edge, value in measured.items():
        table = clock_to_q_table(liberty_text, "sky130_fd_sc_hd__dfxtp_1", edge)
        expected = interpolate(*table, clock_slew * 1e9, LOAD * 1e12) * 1e-9
        ratio = value / expected
        good = abs(ratio - 1) <= LIBERTY_TOLERANCE
        ok &= good
        lines.append(f"  dfxtp_1 Q {edge:<4} measured {value * 1e12:7.1f} ps   Liberty {expected * 1e12:7.1f} ps"
                     f"   ratio {ratio:5.3f}   {'within' if good else 'outside'} "
                     f"{LIBERTY_TOLERANCE * 100:.0f} %")
    return ok, lines


# ==============================================================================
# Main
# ==============================================================================

def report(title, results):
    lines = [title, f"  {'case':<14} {'setup ps':>9} {'clock-to-Q ps':>14} {'sum ps':>8}"]
    for result in results:
        lines.append(f"  {result['case'].label:<14} {result['setup'] * 1e12:9.1f} "
                     f"{result['clock_to_q'] * 1e12:14.1f} "
                     f"{(result['setup'] + result['clock_to_q']) * 1e12:8.1f}")
    worst_setup = worst(results, lambda result: result["setup"])
    worst_clock_to_q = worst(results, lambda result: result["clock_to_q"])
    worst_sum = worst(results, lambda result: result["setup"] + result["clock_to_q"])
    figures = {"case": worst_sum["setup"] + worst_sum["clock_to_q"],
               "separate": worst_setup["setup"] + worst_clock_to_q["clock_to_q"]}
    lines += [f"  worst setup {worst_setup['setup'] * 1e12:.1f} ps ({worst_setup['case'].label}), "
              f"worst clock-to-Q {worst_clock_to_q['clock_to_q'] * 1e12:.1f} ps "
              f"({worst_clock_to_q['case'].label}), sum {figures['separate'] * 1e12:.1f} ps",
              f"  worst setup plus clock-to-Q of one case {figures['case'] * 1e12:.1f} ps "
              f"({worst_sum['case'].label})"]
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock-to-Q and setup of D on the TLFF and the kit path")
    parser.add_argument("--corner", choices=[corner.process for corner in spice.CORNERS], default="tt")
    parser.add_argument("--path", choices=("tlff", "kit", "both"), default="both")
    parser.add_argument("--tlff", default=TLFF, help="TLFF netlist, extracted or schematic")
    parser.add_argument("--estimate-junctions", action="store_true",
                        help="add diffusion estimates to TLFF device lines without ad")
    parser.add_argument("--inverter", default=INVERTER)
    parser.add_argument("--and4", default=AND4)
    parser.add_argument("--flop", default=FLOP)
    parser.add_argument("--runs", default="build/tlff_timing")
    args = parser.parse_args(argv)
    corner = next(corner for corner in spice.CORNERS if corner.process == args.corner)
    folder = pathlib.Path(args.runs) / corner.name

    try:
        inverter_path = pathlib.Path(args.inverter)
        if not inverter_path.is_file():
            raise BenchError(f"no netlist {inverter_path}")
        inverter_text = inverter_path.read_text()
        print(f"# tlff_timing.py at {corner.name}, drivers {args.inverter}, {LOAD * 1e15:.0f} fF on Q and QN")
        sums = {}
        if args.path in ("kit", "both"):
            kit = load_path("kit", {"sky130_fd_sc_hd__and4_1": args.and4,
                                    "sky130_fd_sc_hd__dfxtp_1": args.flop}, False)
            delays = and4_delays(corner, kit, inverter_text, folder / "kit")
            print("and4_1 delay by input, others high, ps (rise, fall)")
            for pin, (rise, fall) in delays.items():
                print(f"  {pin}   {rise * 1e12:7.1f} {fall * 1e12:7.1f}")
            slowest = worst(list(delays), lambda pin: max(delays[pin]))
            cases = kit_cases(slowest)
            references = reference_run("kit path", corner, kit, inverter_text, cases, folder / "kit")
            results = setup_search("kit path", corner, kit, inverter_text, cases, references, folder / "kit")
            lines, sums["kit"] = report(f"kit path, and4_1 {slowest} to dfxtp_1 ({args.and4}, {args.flop})",
                                        results)
            print("\n".join(lines))
            if corner.process == "tt":
                measured = {("rise" if result["case"].rising else "fall"): result["clock_to_q"]
                            for result in results}
                liberty = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY)
                ok, lines = liberty_check(measured, results[0]["clock_slew"], liberty.read_text())
                print(f"check against {LIBERTY} at clock slew {results[0]['clock_slew'] * 1e12:.1f} ps "
                      f"(20 to 80 %) and {LOAD * 1e12:.3f} pF")
                print("\n".join(lines))
                if not ok:
                    raise BenchError("the kit's clock-to-Q disagrees with its Liberty")

        if args.path in ("tlff", "both"):
            tlff = load_path("tlff", {"egret__tlff_1": args.tlff}, args.estimate_junctions)
            cases = tlff_cases()
            references = reference_run("TLFF", corner, tlff, inverter_text, cases, folder / "tlff")
            results = setup_search("TLFF", corner, tlff, inverter_text, cases, references, folder / "tlff")
            note = ", junctions estimated" if args.estimate_junctions else ""
            lines, sums["tlff"] = report(f"TLFF ({args.tlff}{note})", results)
            print("\n".join(lines))

        if len(sums) == 2:
            print(f"setup plus clock-to-Q, TLFF over kit path: "
                  f"{sums['tlff']['separate'] / sums['kit']['separate']:.3f} of the separate worsts, "
                  f"{sums['tlff']['case'] / sums['kit']['case']:.3f} of the worst case")
    except (BenchError, spice.SimulationError, OSError) as error:
        print(f"tlff_timing.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
