# ------------------------------------------------------------------------------
# tlff_bench.py        shared deck parts for the TLFF design aids
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
PARALLEL_RUNS = 3
RUNS = Path(os.environ.get("EGRET_RUNS", "/tmp/egret_runs"))
CELLS = Path(os.environ.get("EGRET_CELLS", ROOT / "cells"))

# name: (process, vdd, temperature)
CORNERS = {
    "tt": ("tt", 1.80, 25),
    "ss": ("ss", 1.60, 100),
    "ff": ("ff", 1.95, -40),
}

DATA_BANK = ("data0", "data1", "data2", "half")
THRESHOLD_BANK = ("threshold0", "threshold1", "threshold2")
DEVICE_LINE = re.compile(r"^(X\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(.*)$")


# ==============================================================================
# Run folder and ngspice
# ==============================================================================

def run_folder(name):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder


def ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    return result.stdout


def run_decks(folder, decks):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = [pool.submit(ngspice, folder, name, text) for name, text in decks]
        return [job.result() for job in jobs]


def header(title, corner, mismatch=False, seed=1):
    process, vdd, temperature = CORNERS[corner]
    library = process + ("_mm" if mismatch else "")
    return "\n".join([
        f"* {title}",
        f".lib {MODELS} {library}",
        f".option gmin=1e-15 abstol=1e-15 seed={seed}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        "vpwr vpwr 0 {vdd}",
        "",
    ])


# ==============================================================================
# Cell netlists
# ==============================================================================

def cell_text(name):
    text = (CELLS / f"{name}.spice").read_text()
    if name == "egret__inv_1":
        text = "\n".join(junctions(line) if line.startswith("X") else line
                         for line in text.splitlines()) + "\n"
    return text


def junctions(line):
    """Diffusion area and perimeter of an unshared contacted end (0.26 um),
    because the drawn netlist gives only w and l."""
    w = float(re.search(r"\bw=(\S+)", line).group(1))
    return f"{line} ad={0.26 * w:.4f} as={0.26 * w:.4f} pd={2 * w + 0.52:.3f} ps={2 * w + 0.52:.3f}"


def tlff(expand=False, bank=None, trims=False, offsets=(), span=None):
    """TLFF subcircuit, optionally with one line a finger, another bank
    finger size, trim fingers on both bank drains and gate offsets. Every
    device gets an estimate of its junction capacitance."""
    lines = []
    finger = None
    sources = []
    for line in cell_text("egret__tlff_1").splitlines():
        match = DEVICE_LINE.match(line)
        if line.startswith(".ends"):
            trim = trim_lines(finger, span or SEARCH_SPAN) if trims else []
            lines += [junctions(line) for line in trim]
            lines += [f"voffset_{name} offset_{name} {gate} dc 0" for name, gate in sources]
        if not match:
            lines.append(line)
            continue

        fields = list(match.groups())
        name = fields[0][1:]
        if bank and name in DATA_BANK + THRESHOLD_BANK:
            fields[11] = re.sub(r"w=\S+ l=\S+", f"w={bank[0]} l={bank[1]}", fields[11])
        if name in DATA_BANK:
            finger = re.search(r"w=\S+ l=\S+", fields[11]).group(0)
        if name in offsets:
            sources.append((name, fields[4]))
            fields[4] = f"offset_{name}"

        count = re.search(r"\sm=(\d+)", fields[11])
        if expand and count:
            rest = fields[11].replace(count.group(0), "")
            for index in range(int(count.group(1))):
                fields[0] = f"X{name}_{index}"
                lines.append(junctions("".join(fields[:11]) + rest))
        else:
            lines.append(junctions("".join(fields)))
    return "\n".join(lines) + "\n"


def trim_lines(finger, span):
    # Each bank drain holds span trim fingers split by m into an on and an
    # off part, so a trim adds conductance but no node capacitance. The on
    # part has its own inverter, one inv_1 a unit, so its gate sees a driver
    # as a bank gate does. mult is the kit's mismatch divisor, so no trim
    # device varies.
    lines = []
    for side, drain in (("a", "data_drain"), ("b", "threshold_drain")):
        lines += [
            f"Xtrim_{side}      {drain} trim_gate_{side} foot VNB {NFET} {finger} mult=1e6 m=1e-6",
            f"Xtrim_off_{side}  {drain} VGND foot VNB {NFET} {finger} mult=1e6 m={span}",
            f"Xtrim_up_{side}   trim_gate_{side} trim_in VPWR VPB {PFET} w=1.00 l=0.15 mult=1e6 m=1e-6",
            f"Xtrim_down_{side} trim_gate_{side} trim_in VGND VNB {NFET} w=0.64 l=0.15 mult=1e6 m=1e-6",
            f"Xprior_{side}     {side} prior_{side} VGND VNB {NFET} w=1.00 l=0.15 mult=1e6",
        ]
    return lines


# ==============================================================================
# Margin search
# ==============================================================================

PERIOD = 4e-9
TRIM = "@m.xdut.xtrim_{side}.msky130_fd_pr__nfet_01v8[m]"
TRIM_OFF = "@m.xdut.xtrim_off_{side}.msky130_fd_pr__nfet_01v8[m]"
TRIM_UP = "@m.xdut.xtrim_up_{side}.msky130_fd_pr__pfet_01v8_hvt[m]"
TRIM_DOWN = "@m.xdut.xtrim_down_{side}.msky130_fd_pr__nfet_01v8[m]"
SEARCH_SPAN = 2.4
WEAK_DRIVER = 50e3


def bits(value):
    return [(value >> index) & 1 for index in range(3)]


def margin_deck(title, corner, cases, mismatch=False, seed=1, cell=None,
                offsets=(), first_edge=False, span=SEARCH_SPAN, weak_threshold=False):
    """Trim search for each case (label, data code, threshold code and
    optionally a dict of gate offsets by device line).

    The evaluated edge follows a cycle that decided the other way, forced by
    a bench pull-down (prior_a, prior_b) on the side that must lose it. With
    first_edge set, it is instead the first edge after a stop with the clock
    low, from the settled operating point. With weak_threshold set, T0 to T2
    are each driven from a rail through WEAK_DRIVER instead of an inv_1."""
    vdd = CORNERS[corner][1]
    half = PERIOD / 2
    start = PERIOD / 4
    stop = start + PERIOD + half
    sample = stop - 50e-12
    text = [header(title, corner, mismatch, seed), ".global prior_a prior_b trim_in",
            cell_text("egret__inv_1"), cell or tlff(trims=True, offsets=offsets, span=span)]
    text += [
        f"vclk clk 0 pulse(0 {vdd} {start + PERIOD * first_edge:.3e} 50p 50p "
        f"{half - 50e-12:.3e} {PERIOD:.3e})",
        "xdut clk d0 d1 d2 t0 t1 t2 0 0 vpwr vpwr q qn egret__tlff_1",
        "cq q 0 10f",
        "cqn qn 0 10f",
        "vtrim trim_in 0 0",
        f"vprior prior 0 pulse(0 {vdd} {start - 100e-12:.3e} 50p 50p {PERIOD / 4:.3e} 1)",
        "bprior_a prior_a 0 v = v(prior) * v(enable_a)",
        "bprior_b prior_b 0 v = v(prior) * v(enable_b)",
    ]
    for name in ("d0", "d1", "d2", "t0", "t1", "t2"):
        text.append(f"v{name} {name}_n 0 dc {vdd}")
        if weak_threshold and name.startswith("t"):
            text.append(f"r{name} {name}_n {name} {WEAK_DRIVER:.0f}")
        else:
            text.append(f"xdrive_{name} {name}_n 0 0 vpwr vpwr {name} egret__inv_1")
    for name in ("enable_a", "enable_b"):
        text.append(f"v{name} {name} 0 dc 0")

    control = [".control", "set num_threads=1", "save xdut.x xdut.y"]
    for label, data, threshold, *shifts in cases:
        data_wins = weight(data) + 0.5 > weight(threshold)
        control.append(f"* {label}")
        for name in offsets:
            shift = shifts[0].get(name, 0) if shifts else 0
            control.append(f"alter v.xdut.voffset_{name} dc = {shift}")
        for index, bit in enumerate(bits(data)):
            control.append(f"alter vd{index} dc = {(1 - bit) * vdd}")
        for index, bit in enumerate(bits(threshold)):
            level = bit if weak_threshold else 1 - bit
            control.append(f"alter vt{index} dc = {level * vdd}")
        control.append(f"alter venable_a dc = {int(not first_edge and not data_wins)}")
        control.append(f"alter venable_b dc = {int(not first_edge and data_wins)}")
        control += search(label, data_wins, sample, stop, span)
    control += [".endc", ".end", ""]
    return "\n".join(text + control)


def weight(code):
    return sum(w * b for w, b in zip((1, 3, 4), bits(code)))


def search(label, data_wins, sample, stop, span):
    """Bisect the trim on the loser's side until the decision flips. A wrong
    decision at zero trim is searched on the other side and reported as a
    negative margin."""
    correct = "$difference lt 0" if data_wins else "$difference gt 0"
    against, toward = ("b", "a") if data_wins else ("a", "b")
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
        f"repeat {search_steps(span)}",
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


def search_steps(span):
    """Bisection steps for a resolution of 1/1000 unit or better."""
    return math.ceil(math.log2(span / 2 * 1000))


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


def shown(value, width=10, span=SEARCH_SPAN):
    """A margin as printed, marked when the search reached its span."""
    limit = span / 2
    text = f"{value:.3f}"
    if abs(value) > limit - 0.002:
        text = f">{limit:.2f}" if value > 0 else f"<-{limit:.2f}"
    return f"{text:>{width}}"


def margins(output):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^margin (\S+) (\S+)", output, re.M)}
