#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tlff_budget.py        TLFF decision budget from gate-offset sensitivities
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
GLOBAL   = PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_global.spice"
FETS     = PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_fet.spice"
NFET     = "sky130_fd_pr__nfet_01v8"
PFET     = "sky130_fd_pr__pfet_01v8_hvt"
CELL     = "egret__tlff_1"
INVERTER = ROOT / "cells/egret__inv_1.spice"
RUNS     = Path(os.environ.get("EGRET_RUNS", "/tmp/egret_runs"))

# name: (process, vdd, temperature)
CORNERS = {
    "tt": ("tt", 1.80, 25),
    "ss": ("ss", 1.60, 100),
    "ff": ("ff", 1.95, -40),
}

WEIGHTS        = (1, 3, 4)
PERIOD         = 4e-9
SPAN           = 3.0
RESOLUTION     = 2e-4
STEP           = 0.005
TARGET         = 0.06
DOMINANT_SHARE = 0.10


class BudgetError(Exception):
    pass


def bits(code):
    return [(code >> index) & 1 for index in range(3)]


def weight(code):
    return sum(w * b for w, b in zip(WEIGHTS, bits(code)))


# ==============================================================================
# Netlist
# ==============================================================================

class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params

    @property
    def kind(self):
        if self.model == NFET:
            return "n"
        if self.model == PFET:
            return "p"
        raise BudgetError(f"{self.name}: model {self.model} is not in the budget")

    def number(self, key, default=None):
        text = self.params.get(key)
        if text is None:
            if default is None:
                raise BudgetError(f"{self.name}: no {key}")
            return default
        try:
            return float(text.rstrip("uU"))
        except ValueError:
            raise BudgetError(f"{self.name}: {key}={text} is not a number") from None

    @property
    def fingers(self):
        count = self.number("m", 1.0) * self.number("mult", 1.0) * self.number("nf", 1.0)
        if count < 1 or count != int(count):
            raise BudgetError(f"{self.name}: {count} fingers")
        return int(count)

    def line(self, nets=None, name=None, params=None):
        values = self.params if params is None else params
        fields = [name or self.name, *(nets or self.nets), self.model]
        fields += [f"{key}={value}" for key, value in values.items()]
        return " ".join(fields)


def read_cell(text, cell=CELL):
    """Ports, devices and other lines of one subcircuit. Continuation lines
    are joined first."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    ports, devices, others, inside = None, [], [], False
    for line in joined:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports, inside = [token for token in tokens[2:] if "=" not in token], True
        elif head == ".ends" and inside:
            inside = False
            break
        elif inside and head.startswith("x"):
            positional = [token for token in tokens if "=" not in token]
            if len(positional) != 6:
                raise BudgetError(f"unparsed device line: {line}")
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            devices.append(Device(tokens[0], positional[1:5], positional[5], params))
        elif inside:
            others.append(line)
    if ports is None or inside:
        raise BudgetError(f"no complete subcircuit {cell}")
    return ports, devices, others


def base(net):
    """Net name without the node suffix that a resistive extraction adds."""
    return re.split(r"[.#]", net)[0].lower()


# ==============================================================================
# Device groups
# ==============================================================================

# Every group gets one common gate offset. Outside the banks the comparator
# is symmetric, so one side of each pair is measured and its variance is
# doubled. Bank fingers that are off at a case do not count as fingers.
GROUPS = (
    # name              pairs
    ("data bank",        1),
    ("threshold bank",   1),
    ("half",             1),
    ("cross nMOS",       2),
    ("cross pMOS",       2),
    ("precharge",        2),
    ("foot",             1),
    ("data drivers",     1),
    ("threshold drivers", 1),
    ("set, reset",       2),
)
BANKS = ("data bank", "threshold bank")


def classify(device):
    """Group and, for a bank finger, its side and bit, from terminal nets."""
    drain, gate, source, _ = (base(net) for net in device.nets)
    ends = {drain, source}
    kind = device.kind

    if kind == "n" and ends == {"data_drain", "foot"}:
        match = re.fullmatch(r"gd([012])", gate)
        if match:
            return "data bank", ("d", int(match.group(1)))
        if gate == "tie_low":
            return "data bank", ("off", None)
    if kind == "n" and ends == {"threshold_drain", "foot"}:
        match = re.fullmatch(r"gt([012])", gate)
        if match:
            return "threshold bank", ("t", int(match.group(1)))
        if gate == "tie_high":
            return "half", ("on", None)
    if kind == "n" and ends == {"foot", "vgnd"} and gate == "clk":
        return "foot", None
    if kind == "n" and ends == {"x", "data_drain"} and gate == "y":
        return "cross nMOS", None
    if kind == "n" and ends == {"y", "threshold_drain"} and gate == "x":
        return "cross nMOS pair", None
    if kind == "p" and ends == {"x", "vpwr"} and gate == "y":
        return "cross pMOS", None
    if kind == "p" and ends == {"y", "vpwr"} and gate == "x":
        return "cross pMOS pair", None
    if kind == "p" and gate == "clk" and len(ends & {"data_drain", "x"}) == 1 and "vpwr" in ends:
        return "precharge", None
    if kind == "p" and gate == "clk" and len(ends & {"threshold_drain", "y"}) == 1 and "vpwr" in ends:
        return "precharge pair", None
    if re.fullmatch(r"d[012]", gate) and ends & {"gd0", "gd1", "gd2"}:
        return "data drivers", None
    if re.fullmatch(r"t[012]", gate) and ends & {"gt0", "gt1", "gt2"}:
        return "threshold drivers", None
    if ends & {"tie_low", "tie_high"}:
        return ("data drivers" if "tie_low" in ends and "tie_high" not in ends
                else "threshold drivers"), None
    if gate == "y" and "set" in ends and ends <= {"set", "vgnd", "x"}:
        return "set, reset", None
    if gate == "x" and "reset" in ends and ends <= {"reset", "vgnd", "y"}:
        return "set, reset pair", None
    if gate in {"set", "reset", "q_latch", "qn_latch"}:
        return "back end", None
    raise BudgetError(f"{device.name}: nets {' '.join(device.nets)} belong to no group")


def groups(devices):
    """Devices by group, failing on a group that the netlist lacks."""
    found = {}
    for device in devices:
        name, role = classify(device)
        found.setdefault(name, []).append((device, role))
    needed = [name for name, _ in GROUPS] + ["cross nMOS pair", "cross pMOS pair",
                                              "precharge pair", "set, reset pair"]
    missing = [name for name in needed if name not in found]
    for side, bank in (("d", "data bank"), ("t", "threshold bank")):
        present = {role[1] for _, role in found.get(bank, []) if role[0] == side}
        missing += [f"{bank} bit {bit}" for bit in range(3) if bit not in present]
    if missing:
        raise BudgetError("missing device groups: " + ", ".join(missing))
    return found


def conducting(role, data, threshold):
    side, bit = role
    if side == "d":
        return not bits(data)[bit]
    if side == "t":
        return not bits(threshold)[bit]
    return side == "on"


# ==============================================================================
# Kit mismatch model
# ==============================================================================

def pelgrom(model):
    """Matching constant (mV um) and the geometry factor of the kit's
    threshold shift, as a function of w and l in um."""
    constant = re.search(rf"sw_mm_vth0_{model}\s*=\s*(\S+)", GLOBAL.read_text())
    text = FETS.read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.M)
    if not constant or not start:
        raise BudgetError(f"no mismatch model for {model}")
    constant = float(constant.group(1))
    body = text[start.start():]
    body = body[:body.index(".ends")]
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}", body, re.M)
    if not delvto:
        raise BudgetError(f"no threshold shift in {model}")
    delvto = delvto.group(1).replace(" ", "")

    # nfet_01v8 scales its whole threshold shift, mismatch included, by a
    # product of w and l terms. The pfet adds its mismatch term unscaled.
    if delvto.startswith("swx_vth*"):
        expression = delvto[len("swx_vth*"):]
        return constant * 1e3, lambda w, l: eval(expression, {}, {"w": w, "l": l})
    return constant * 1e3, lambda w, l: 1.0


def finger_sigma(device, constants):
    """Threshold sigma of one finger, in volts."""
    constant, factor = constants[device.model]
    w, l = device.number("w"), device.number("l")
    return constant * factor(w, l) / math.sqrt(w * l) * 1e-3


# ==============================================================================
# Budget arithmetic
# ==============================================================================

def group_sigma(sensitivity, sigmas, pairs):
    """Decision sigma (unit) of one group: the common-offset sensitivity
    (unit/V) shared equally by its conducting fingers, each with its own
    threshold sigma (V)."""
    if not sigmas:
        return 0.0
    if any(sigma <= 0 for sigma in sigmas) or pairs not in (1, 2):
        raise BudgetError("a finger sigma or pair count is out of range")
    share = abs(sensitivity) / len(sigmas)
    return share * math.sqrt(sum(sigma ** 2 for sigma in sigmas) * pairs)


def combine(contributions):
    """Total sigma of independent groups."""
    if not contributions:
        raise BudgetError("no groups to combine")
    for name, value in contributions.items():
        if value is None or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name}: contribution {value}")
    return math.sqrt(sum(value ** 2 for value in contributions.values()))


def area_factor(contributions, target=TARGET, share=DOMINANT_SHARE):
    """Dominant groups and the factor on their gate area that brings the
    total sigma to the target, the others kept."""
    total = combine(contributions) ** 2
    dominant = {name for name, value in contributions.items() if value ** 2 >= share * total}
    rest = sum(value ** 2 for name, value in contributions.items() if name not in dominant)
    if rest >= target ** 2:
        return set(contributions), total / target ** 2
    return dominant, (total - rest) / (target ** 2 - rest)


def sensitivity(plus, minus, step=STEP):
    return (plus - minus) / (2 * step)


# ==============================================================================
# Decks
# ==============================================================================

def junctions(device):
    """Diffusion area and perimeter of an unshared contacted end (0.26 um),
    because a drawn netlist gives only w and l."""
    if "ad" in device.params:
        return device.params
    w = device.number("w")
    params = dict(device.params)
    params.update({"ad": f"{0.26 * w:.4f}", "as": f"{0.26 * w:.4f}",
                   "pd": f"{2 * w + 0.52:.3f}", "ps": f"{2 * w + 0.52:.3f}"})
    return params


def cell_text(ports, devices, others, expand=False, offsets=(), span=SPAN, trims=True):
    """The cell with junction estimates, optionally one line a finger, a
    zero gate source in front of every group in offsets, and the trim and
    prior devices of the margin search."""
    found = groups(devices)
    member = {id(device): name for name, entries in found.items()
              if not name.endswith("pair") for device, _ in entries}
    lines = [f".subckt {CELL} {' '.join(ports)}"]
    sources = {}
    for device in devices:
        nets = list(device.nets)
        group = member.get(id(device))
        if group in offsets:
            label = re.sub(r"\W+", "_", group)
            node = f"offset_{label}_{re.sub(r'[^A-Za-z0-9_]', '_', nets[1])}"
            sources.setdefault(node, (f"voffset_{label}_{len(sources)}", nets[1], label))
            nets[1] = node
        params = junctions(device)
        count = int(device.number("m", 1.0))
        if expand and count > 1:
            single = {key: value for key, value in params.items() if key != "m"}
            lines += [device.line(nets, f"{device.name}_{index}", single) for index in range(count)]
        else:
            lines.append(device.line(nets, params=params))
    lines += others
    for node, (name, gate, _) in sources.items():
        lines.append(f"{name} {node} {gate} dc 0")
    if trims:
        lines += trim_lines(found, span)
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n", sources


def trim_lines(found, span):
    # Each bank drain holds span trim fingers split by m into an on and an
    # off part, so a trim adds conductance but no node capacitance. The on
    # part has its own inverter, as strong for each unit as the bank
    # drivers. mult is the kit's mismatch divisor, so no bench device varies.
    finger, _ = found["data bank"][0]
    bit_zero = [device for device, _ in found["data drivers"]
                if "gd0" in {base(device.nets[0]), base(device.nets[2])}]
    pull_up = [device for device in bit_zero if device.kind == "p"]
    pull_down = [device for device in bit_zero if device.kind == "n"]
    units = sum(device.fingers for device, role in found["data bank"] if role == ("d", 0)) / 2
    if not pull_up or not pull_down or not units:
        raise BudgetError("no driver of bit 0 to copy for the trim")
    up_width = sum(device.number("w") * device.fingers for device in pull_up) / units
    down_width = pull_down[0].number("w")
    size = f"w={finger.number('w')} l={finger.number('l')}"
    lines = []
    for side, drain, node in (("a", "data_drain", "x"), ("b", "threshold_drain", "y")):
        lines += [
            f"Xtrim_{side} {drain} trim_gate_{side} foot VGND {NFET} {size} mult=1e6 m=1e-6",
            f"Xtrim_off_{side} {drain} VGND foot VGND {NFET} {size} mult=1e6 m={span}",
            f"Xtrim_up_{side} trim_gate_{side} trim_in VPWR VPWR {PFET} w={up_width:.3f} l=0.15 mult=1e6 m=1e-6",
            f"Xtrim_down_{side} trim_gate_{side} trim_in VGND VGND {NFET} w={down_width} l=0.15 mult=1e6 m=1e-6",
            f"Xprior_{side} {node} prior_{side} VGND VGND {NFET} w=1.00 l=0.15 mult=1e6",
        ]
    return lines


def inverter_text():
    ports, devices, others = read_cell(INVERTER.read_text(), "egret__inv_1")
    lines = [f".subckt egret__inv_1 {' '.join(ports)}"]
    lines += [device.line(params=junctions(device)) for device in devices] + others
    return "\n".join(lines + [".ends egret__inv_1"]) + "\n"


def header(title, corner, mismatch=False, seed=1):
    process, vdd, temperature = CORNERS[corner]
    library = process + ("_mm" if mismatch else "")
    return "\n".join([
        f"* {title}",
        "* written by tlff_budget.py",
        f".lib {MODELS} {library}",
        f".option gmin=1e-15 abstol=1e-15 seed={seed}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        "vpwr vpwr 0 {vdd}",
        "",
    ])


def bench_lines(corner, first_clock):
    vdd = CORNERS[corner][1]
    half = PERIOD / 2
    lines = [
        f"vclk clk_n 0 pulse({vdd} 0 {first_clock:.4e} 50p 50p {half - 50e-12:.4e} {PERIOD:.4e})",
        "xclk clk_n 0 0 vpwr vpwr clk egret__inv_1",
        f"xdut clk d0 d1 d2 t0 t1 t2 0 vpwr q qn {CELL}",
        "cq q 0 10f",
        "cqn qn 0 10f",
    ]
    for name in ("d0", "d1", "d2", "t0", "t1", "t2"):
        lines.append(f"v{name} {name}_n 0 dc {vdd}")
        lines.append(f"xdrive_{name} {name}_n 0 0 vpwr vpwr {name} egret__inv_1")
    return lines


# ==============================================================================
# Margin search
# ==============================================================================

TRIM = "@m.xdut.xtrim_{side}.msky130_fd_pr__nfet_01v8[m]"
TRIM_OFF = "@m.xdut.xtrim_off_{side}.msky130_fd_pr__nfet_01v8[m]"
TRIM_UP = "@m.xdut.xtrim_up_{side}.msky130_fd_pr__pfet_01v8_hvt[m]"
TRIM_DOWN = "@m.xdut.xtrim_down_{side}.msky130_fd_pr__nfet_01v8[m]"


def margin_deck(title, corner, cell, sources, cases, mismatch=False, seed=1, span=SPAN):
    """Trim search for each case (label, data code, threshold code, offset
    by group label). The evaluated edge follows one that a bench pull-down
    forced the other way."""
    vdd = CORNERS[corner][1]
    start = PERIOD / 4
    stop = start + PERIOD + PERIOD / 2
    sample = stop - 50e-12
    text = [header(title, corner, mismatch, seed), ".global prior_a prior_b trim_in",
            inverter_text(), cell, *bench_lines(corner, start - 50e-12)]
    text += [
        "vtrim trim_in 0 0",
        f"vprior prior 0 pulse(0 {vdd} {start - 100e-12:.3e} 50p 50p {PERIOD / 4:.3e} 1)",
        "bprior_a prior_a 0 v = v(prior) * v(enable_a)",
        "bprior_b prior_b 0 v = v(prior) * v(enable_b)",
        "venable_a enable_a 0 dc 0",
        "venable_b enable_b 0 dc 0",
    ]

    control = [".control", "set num_threads=1", "save xdut.x xdut.y"]
    for label, data, threshold, shifts in cases:
        threshold_first = weight(data) + 0.5 > weight(threshold)
        control.append(f"* {label}")
        for name, _, group in sources.values():
            control.append(f"alter v.xdut.{name} dc = {shifts.get(group, 0)}")
        for index, bit in enumerate(bits(data)):
            control.append(f"alter vd{index} dc = {(1 - bit) * vdd}")
        for index, bit in enumerate(bits(threshold)):
            control.append(f"alter vt{index} dc = {(1 - bit) * vdd}")
        control.append(f"alter venable_a dc = {int(threshold_first)}")
        control.append(f"alter venable_b dc = {int(not threshold_first)}")
        control += search(label, threshold_first, sample, stop, span)
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(text + control)


def search(label, threshold_first, sample, stop, span):
    """Bisect the trim on the loser's side until the decision flips. A wrong
    decision at zero trim is searched on the other side and reported as a
    negative margin. Q = 1 when the threshold side (y) falls first."""
    correct = "$difference gt 0" if threshold_first else "$difference lt 0"
    against, toward = ("a", "b") if threshold_first else ("b", "a")
    steps = math.ceil(math.log2(span / 2 / RESOLUTION))
    return [
        *set_trim("a", 1e-6, span, 1e-6),
        *set_trim("b", 1e-6, span, 1e-6),
        *decide(sample, stop),
        f"if {correct}",
        f"  set side = {int(against == 'a')}",
        "  set sign = 1",
        "else",
        f"  set side = {int(toward == 'a')}",
        "  set sign = -1",
        "end",
        "set low = 0",
        f"set high = {span}",
        f"repeat {steps}",
        "  let middle = ($low + $high) / 2",
        "  set middle = \"$&middle\"",
        f"  let rest = {span} - $middle",
        "  set rest = \"$&rest\"",
        "  let drive = $middle / 2",
        "  set drive = \"$&drive\"",
        "  if $side",
        *["    " + line for line in set_trim("a", "$middle", "$rest", "$drive")],
        "  else",
        *["    " + line for line in set_trim("b", "$middle", "$rest", "$drive")],
        "  end",
        *["  " + line for line in decide(sample, stop)],
        f"  let same = ({correct}) eq ($sign gt 0)",
        "  if same",
        "    set low = $middle",
        "  else",
        "    set high = $middle",
        "  end",
        "end",
        "let units = $sign * ($low + $high) / 4",
        f"echo \"margin {label} $&units\"",
    ]


def set_trim(side, on, off, drive):
    return [f"alter {TRIM.format(side=side)} = {on}",
            f"alter {TRIM_OFF.format(side=side)} = {off}",
            f"alter {TRIM_UP.format(side=side)} = {drive}",
            f"alter {TRIM_DOWN.format(side=side)} = {drive}"]


def decide(sample, stop):
    return [
        f"tran 5p {stop:.4e}",
        f"meas tran vx find v(xdut.x) at={sample:.4e}",
        f"meas tran vy find v(xdut.y) at={sample:.4e}",
        "let difference = vx - vy",
        "set difference = \"$&difference\"",
        "destroy all",
    ]


def margins(output, labels, span=SPAN, saturated_ok=False):
    """Margin of every label, failing on a missing, garbled or saturated
    one, because a search that reached its span has no figure."""
    found = {}
    for line in output.splitlines():
        if line.startswith("margin "):
            fields = line.split()
            if len(fields) != 3:
                raise BudgetError(f"garbled result: {line}")
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise BudgetError(f"garbled result: {line}") from None
    missing = [label for label in labels if label not in found]
    if missing:
        raise BudgetError("no margin for " + ", ".join(missing))
    limit = span / 2 - 2 * RESOLUTION
    saturated = [label for label in labels if abs(found[label]) > limit]
    if saturated and not saturated_ok:
        raise BudgetError("search reached its span for " + ", ".join(saturated))
    return {label: found[label] for label in labels}


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / name
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environment, timeout=3600)
    (folder / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BudgetError(f"ngspice failed on {deck}, exit {result.returncode}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise BudgetError(f"ngspice reported on {deck}: {errors[0]}")
    return result.stdout


def stored(folder, name, text):
    """The output of an earlier run of exactly this deck."""
    deck = folder / name
    log = folder / (deck.stem + ".log")
    if not deck.is_file() or deck.read_text() != text or not log.is_file():
        raise BudgetError(f"no stored run of {deck} with this text")
    output = log.read_text()
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BudgetError(f"ngspice reported on {deck}: {errors[0]}")
    return output


def run_decks(folder, decks, parallel, reuse=False):
    if reuse:
        return [stored(folder, name, text) for name, text in decks]
    with concurrent.futures.ThreadPoolExecutor(parallel) as pool:
        jobs = [pool.submit(ngspice, folder, name, text) for name, text in decks]
        return [job.result() for job in jobs]


# ==============================================================================
# Cases
# ==============================================================================

def threshold_cases():
    """Tie and largest sum below T for every threshold code, as (code
    label, data, threshold)."""
    cases = []
    for threshold in range(8):
        level = weight(threshold)
        below = [code for code in range(8) if weight(code) < level]
        cases.append((f"T{threshold}_tie", threshold, threshold))
        if below:
            best = max(below, key=lambda code: (weight(code), code))
            cases.append((f"T{threshold}_below", best, threshold))
    return cases


def steered(data, threshold):
    """The bank pattern that the polarity-steering scheme would give. With
    T2 clear the banks see D and T in true polarity, the half-weight side
    carrying D, which is the complement case of (not T, not D) with the
    banks exchanged."""
    if bits(threshold)[2]:
        return data, threshold
    return 7 - threshold, 7 - data


# ==============================================================================
# Budget run
# ==============================================================================

def case_label(data, threshold):
    return f"D{data}T{threshold}"


def studied_pairs():
    """Every (data, threshold) pair that the fixed and the steered budget
    need, each once."""
    pairs = []
    for _, data, threshold in threshold_cases():
        for pair in ((data, threshold), steered(data, threshold)):
            if pair not in pairs:
                pairs.append(pair)
    return pairs


def case_budget(found, constants, margins_found, label, data, threshold, step=STEP):
    """Sensitivity and sigma contribution of every group at one case."""
    contributions, sensitivities = {}, {}
    for group, pairs in GROUPS:
        key = re.sub(r"\W+", "_", group)
        value = sensitivity(margins_found[f"{label}:{key}:plus"],
                            margins_found[f"{label}:{key}:minus"], step)
        sigmas = []
        for device, role in found[group]:
            if role is None or conducting(role, data, threshold):
                sigmas += [finger_sigma(device, constants)] * device.fingers
        sensitivities[group] = value
        contributions[group] = group_sigma(value, sigmas, pairs)
    dominant, factor = area_factor(contributions)
    return {
        "data": data, "threshold": threshold,
        "units": 8 - weight(data) + 8.5 - weight(threshold),
        "margin": margins_found[f"{label}:nominal"],
        "sensitivity": sensitivities, "contribution": contributions,
        "sigma": combine(contributions), "dominant": sorted(dominant),
        "area_factor": factor,
    }


def search_span(data, threshold):
    """Trim fingers for the search, one unit beyond the nominal margin."""
    return 2 * abs(weight(data) + 0.5 - weight(threshold)) + 2


def budget(netlist, corner, parallel, folder, step=STEP, reuse=False):
    ports, devices, others = read_cell(Path(netlist).read_text())
    found = groups(devices)
    constants = {model: pelgrom(model) for model in (NFET, PFET)}
    offsets = [name for name, _ in GROUPS]

    decks, labels, spans = [], {}, {}
    for data, threshold in studied_pairs():
        label = case_label(data, threshold)
        spans[label] = search_span(data, threshold)
        cell, sources = cell_text(ports, devices, others, offsets=offsets, span=spans[label])
        cases = [(f"{label}:nominal", data, threshold, {})]
        for group in offsets:
            key = re.sub(r"\W+", "_", group)
            for sign, tag in ((1, "plus"), (-1, "minus")):
                cases.append((f"{label}:{key}:{tag}", data, threshold, {key: sign * step}))
        labels[label] = [case[0] for case in cases]
        decks.append((f"budget_{label}.cir",
                      margin_deck(f"TLFF budget {label} {corner}", corner, cell, sources, cases,
                                  span=spans[label])))
    outputs = run_decks(folder, decks, parallel, reuse)

    results = {}
    for (data, threshold), output in zip(studied_pairs(), outputs):
        label = case_label(data, threshold)
        found_margins = margins(output, labels[label], spans[label])
        results[(data, threshold)] = case_budget(found, constants, found_margins,
                                                 label, data, threshold, step)
    return found, results


def worst(results, threshold, steering=False):
    """The case of a threshold code with the largest decision sigma, over its
    tie and its largest sum below T."""
    pairs = [(data, code) for _, data, code in threshold_cases() if code == threshold]
    if steering:
        pairs = [steered(data, code) for data, code in pairs]
    missing = [pair for pair in pairs if pair not in results]
    if not pairs or missing:
        raise BudgetError(f"no budget for threshold code {threshold}")
    return max((results[pair] for pair in pairs), key=lambda result: result["sigma"])


def gate_area(found, names):
    total = 0.0
    for name in names:
        for group in (name, name + " pair"):
            for device, _ in found.get(group, []):
                total += device.number("w") * device.number("l") * device.fingers
    return total


def report(found, results, corner, netlist):
    names = [name for name, _ in GROUPS]
    lines = [f"Netlist {netlist}, corner {corner}, offset step {STEP * 1e3:.0f} mV.", "",
             "Sigma contribution (unit) by group:", "",
             "| D | T | units | margin | " + " | ".join(names) + " | sigma |",
             "|" + "---:|" * (len(names) + 5)]
    for result in results.values():
        cells = [f"{result['contribution'][name]:.4f}" for name in names]
        lines.append(f"| {weight(result['data'])} | {weight(result['threshold'])} | "
                     f"{result['units']:.1f} | {result['margin']:.3f} | " + " | ".join(cells) +
                     f" | {result['sigma']:.4f} |")
    lines += ["", "Sensitivity (unit/V) by group:", "",
              "| D | T | " + " | ".join(names) + " |",
              "|" + "---:|" * (len(names) + 2)]
    for result in results.values():
        lines.append(f"| {weight(result['data'])} | {weight(result['threshold'])} | " +
                     " | ".join(f"{result['sensitivity'][name]:.2f}" for name in names) + " |")

    lines += ["", "Worst decision of each threshold code, fixed and steered polarity, with the "
              f"factor on the dominant groups' gate area that meets {TARGET} unit:", "",
              "| T0 T1 T2 | T | fixed sigma | fixed groups | factor | area (um2) | "
              "steered sigma | steered groups | factor | area (um2) |",
              "|---|---:|---:|---|---:|---:|---:|---|---:|---:|"]
    for threshold in range(8):
        row = [" ".join(str(bit) for bit in bits(threshold)), str(weight(threshold))]
        for steering in (False, True):
            result = worst(results, threshold, steering)
            factor = max(1.0, result["area_factor"])
            area = gate_area(found, result["dominant"])
            every = set(result["dominant"]) == {name for name, _ in GROUPS}
            row += [f"{result['sigma']:.4f}", "all" if every else ", ".join(result["dominant"]),
                    f"{factor:.2f}", f"{area:.2f} to {area * factor:.2f}"]
        lines.append("| " + " | ".join(row) + " |")

    # Each inverting multiplexer is two tristate branches whose series
    # devices are twice as wide, so eight times the inverter's gate area.
    # The true-polarity branches also need D and T inverted once each.
    driver_area = gate_area(found, ["data drivers", "threshold drivers"])
    selector = 0.64 * 0.15 + 1.00 * 0.15
    complements = 6 * (0.42 * 0.15 + 0.42 * 0.15)
    lines += ["", f"Gate area of the banks {gate_area(found, ['data bank', 'threshold bank', 'half']):.2f} um2, "
              f"of the bank drivers {driver_area:.2f} um2. Steering drivers would need about "
              f"{8 * driver_area + selector + complements:.2f} um2."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="TLFF decision budget")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / f"{CELL}.spice"))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--parallel", type=int, default=3)
    parser.add_argument("--json")
    parser.add_argument("--reuse", action="store_true",
                        help="read the logs of an earlier run of the same decks")
    options = parser.parse_args(arguments)
    folder = RUNS / f"budget_{options.corner}_{Path(options.netlist).stem}"
    try:
        found, results = budget(options.netlist, options.corner, options.parallel, folder,
                                reuse=options.reuse)
        text = report(found, results, options.corner, options.netlist)
    except (BudgetError, OSError, subprocess.SubprocessError) as error:
        print(f"tlff_budget: {error}", file=sys.stderr)
        return 1
    if options.json:
        Path(options.json).write_text(json.dumps({case_label(*pair): result
                                                  for pair, result in results.items()}, indent=1))
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
