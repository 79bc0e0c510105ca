# ------------------------------------------------------------------------------
# nodecap.py       extracted capacitance of the comparator's node pairs
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field

# Pairs are data side first, so a positive difference means the data side is
# heavier. The tie pair is not mirror-symmetric by construction: tie_low also
# drives the gate of tie_high and its own nMOS.
PAIRS = (
    ("data_drain", "threshold_drain"),
    ("x", "y"),
    ("set", "reset"),
    ("gd0", "gt0"),
    ("gd1", "gt1"),
    ("gd2", "gt2"),
    ("tie_low", "tie_high"),
)

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpn]?)$", re.I)


class NetlistError(ValueError):
    pass


@dataclass
class Net:
    wiring: float = 0.0
    gates: float = 0.0
    gate_area: float = 0.0
    diffusions: float = 0.0
    diffusion_area: float = 0.0
    diffusion_perimeter: float = 0.0
    other: list = field(default_factory=list)


# ==============================================================================
# Parsing
# ==============================================================================

def spice_number(text):
    """A SPICE number; only a, f, p and n are taken as scale suffixes."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def capacitance(text):
    value = spice_number(text)
    if value < 0:
        raise NetlistError(f"negative capacitance '{text}'")
    return value


def logical_lines(text):
    """Lines with '+' continuations joined, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def parameter(parameters, key, number):
    try:
        return spice_number(parameters.get(key, "0"))
    except NetlistError as error:
        raise NetlistError(f"line {number}: parameter {key}: {error}") from None


def read(text):
    """Nets of a flat netlist, with wiring capacitance and device terminals.

    Wiring is the sum of every capacitor with one end on the net, to ground or
    to another net. A capacitor with both ends on one net is shorted and
    adds nothing. Device capacitance is left to the models: each MOS gate
    adds its W L and each MOS diffusion its ad or as and pd or ps, times m, so
    that two nets whose devices differ show it in those columns. Sizes are
    in um as the kit's models take them."""
    nets = defaultdict(Net)
    subcircuits = 0
    capacitors = 0
    for number, line in logical_lines(text):
        tokens = line.split()
        kind = tokens[0][0].upper()
        if tokens[0].lower() == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise NetlistError(f"line {number}: more than one subcircuit, the netlist is not flat")
            for port in tokens[2:]:
                nets[port]
        elif tokens[0].lower() in (".ends", ".end"):
            continue
        elif kind == "C":
            if len(tokens) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: '{line}'")
            try:
                value = capacitance(tokens[3])
            except NetlistError as error:
                raise NetlistError(f"line {number}: {error}") from None
            capacitors += 1
            if tokens[1] == tokens[2]:
                continue
            nets[tokens[1]].wiring += value
            nets[tokens[2]].wiring += value
        elif kind in "XM":
            device(nets, tokens, number, line)
        else:
            raise NetlistError(f"line {number}: cannot parse '{line}'")
    if not capacitors:
        raise NetlistError("no capacitor in the netlist, so it is not an extracted one")
    return dict(nets)


def device(nets, tokens, number, line):
    positional = [token for token in tokens[1:] if "=" not in token]
    named = [token for token in tokens[1:] if "=" in token]
    if tokens[1 + len(positional):] != named or len(positional) < 3:
        raise NetlistError(f"line {number}: cannot parse the device '{line}'")
    terminals, model = positional[:-1], positional[-1]
    parameters = dict(token.lower().split("=", 1) for token in named)
    count = parameter(parameters, "m", number) if "m" in parameters else 1.0
    if "fet" not in model:
        for net in terminals:
            nets[net].other.append(model)
        return
    if len(terminals) != 4:
        raise NetlistError(f"line {number}: a MOS needs four terminals: '{line}'")
    drain, gate, source, _ = terminals
    for net in terminals:
        nets[net]
    width, length = parameter(parameters, "w", number), parameter(parameters, "l", number)
    nets[gate].gates += count
    nets[gate].gate_area += width * length * count
    for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        nets[net].diffusions += count
        nets[net].diffusion_area += parameter(parameters, area, number) * count
        nets[net].diffusion_perimeter += parameter(parameters, perimeter, number) * count


# ==============================================================================
# Report
# ==============================================================================

def between(text, first, second):
    """Capacitance joining exactly the two nets of a pair."""
    total = 0.0
    for _, line in logical_lines(text):
        tokens = line.split()
        if tokens[0][0].upper() == "C" and {tokens[1], tokens[2]} == {first, second}:
            total += capacitance(tokens[3])
    return total


def pair_rows(text, pairs):
    nets = read(text)
    rows = []
    for first, second in pairs:
        for name in (first, second):
            if name not in nets:
                raise NetlistError(f"the net {name} is not in the netlist")
        one, two = nets[first], nets[second]
        rows.append({
            "first": first, "second": second,
            "first_fF": one.wiring * 1e15, "second_fF": two.wiring * 1e15,
            "difference_fF": (one.wiring - two.wiring) * 1e15,
            "between_fF": between(text, first, second) * 1e15,
            "devices": (one, two),
        })
    return rows


def table(rows):
    lines = [f"{'net':<16} {'fF':>7}   {'net':<16} {'fF':>7}   {'difference':>10}   {'between':>7}"]
    for row in rows:
        lines.append(f"{row['first']:<16} {row['first_fF']:7.3f}   {row['second']:<16} "
                     f"{row['second_fF']:7.3f}   {row['difference_fF']:+10.3f}   {row['between_fF']:7.3f}")
    lines.append("")
    lines.append(f"{'net':<16} {'gates':>5} {'W L um2':>8}   {'diffusions':>10} {'area um2':>8} {'perim um':>8}   other")
    for row in rows:
        for name, net in zip((row["first"], row["second"]), row["devices"]):
            lines.append(f"{name:<16} {net.gates:5.0f} {net.gate_area:8.4f}   "
                         f"{net.diffusions:10.0f} {net.diffusion_area:8.4f} "
                         f"{net.diffusion_perimeter:8.3f}   {' '.join(sorted(net.other)) or '-'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of node pairs in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("FIRST", "SECOND"),
                        help="a pair to report in place of the comparator's pairs")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        rows = pair_rows(text, args.pair or PAIRS)
    except (OSError, NetlistError) as error:
        print(f"nodecap: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(f"# egret.nodecap on {args.netlist}, wiring capacitance in fF, difference first less second")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
