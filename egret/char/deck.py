# ------------------------------------------------------------------------------
# deck.py          ngspice decks around an extracted cell
# ------------------------------------------------------------------------------

import os
import pathlib

from egret.char.ngspice import CharError
from egret import spice
from egret.spice import OPTIONS

# ==============================================================================
# Corners
# ==============================================================================


CORNERS = {corner.name: corner for corner in spice.CORNERS}

TRANSIENT = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}


def models(corner):
    """The kit's combined models, included file by file for the corner's
    transistors, resistors and capacitors."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    parameters = {"typical": "nom", "high": "high", "low": "low"}[corner.rescap]
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{corner.rescap}__cap_{corner.rescap}.spice",
             f"rescap/res_{corner.rescap}__cap_{corner.rescap}__lin.spice"]
    for name in files:
        if not (root / name).exists():
            raise CharError(f"no kit model file {root / name}")
    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return "\n".join(switches + [f".include {root / name}" for name in files])


# ==============================================================================
# Cells
# ==============================================================================


def ports(netlist, cell):
    """Port order of the cell's .subckt line, continuation lines included."""
    text = pathlib.Path(netlist).read_text().splitlines()
    for index, line in enumerate(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            names = fields[2:]
            for more in text[index + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            return [name for name in names if "=" not in name]
    raise CharError(f"{netlist} has no subcircuit {cell}")


def body(netlist, cell):
    """Element lines of a flat subcircuit, its nets left as they are named."""
    lines, inside = [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt" and fields[1:2] == [cell]:
            inside = True
        elif fields[:1] and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0][0] != "*":
            if fields[0][0].lower() not in "xcr+":
                raise CharError(f"{netlist}: unexpected line in {cell}: '{line}'")
            lines.append(line)
    if not lines:
        raise CharError(f"{netlist} has no body for {cell}")
    return lines


def ramp(start, level_from, level_to, full):
    """PWL points of one straight edge that starts at 'start' and lasts 'full'."""
    return [start, level_from, start + full, level_to]


def pwl(points, end=1.0):
    """A PWL list held at its last level to past 'end'; a breakpoint at the
    very end of a transient stops ngspice with a timestep too small."""
    # times on a 10 fs grid, so that corners of different sources that nearly
    # meet become one breakpoint instead of a timestep too small
    points = [round(value, 14) if index % 2 == 0 else value for index, value in enumerate(points)]
    if len(points) % 2 or any(later <= earlier for earlier, later in zip(points[0::2], points[2::2])):
        raise CharError(f"PWL times must rise: {points}")
    return points + [max(end, points[-2]) + 1e-9, points[-1]]


class Bench:
    """A deck with copies of one cell, each with its own input sources and loads."""

    def __init__(self, cell, netlist, corner, inputs, outputs, copies=1, clamps=()):
        self.cell = cell
        self.corner = corner
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.ports = ports(netlist, cell)
        self.netlist = pathlib.Path(netlist).resolve()
        self.copies = copies
        self.clamps = list(clamps)
        if self.clamps and copies != 1:
            raise CharError("inner nets are clamped on a single, flattened copy only")
        unknown = set(self.inputs + self.outputs) - set(self.ports)
        if unknown:
            raise CharError(f"{cell} has no port {sorted(unknown)}")
        self.supplies = [port for port in self.ports if port in SUPPLIES]
        signals = set(self.ports) - set(self.supplies)
        if signals != set(self.inputs + self.outputs):
            raise CharError(f"{cell}: ports {sorted(signals)} are not all described")

    def level(self, port):
        """Voltage of a supply port."""
        return self.corner.vdd if SUPPLIES[port] == "vdd" else 0.0

    def node(self, copy, port):
        if port in SUPPLIES:
            return port.lower()
        return f"{port.lower()}_{copy}" if self.copies > 1 else port.lower()

    def source(self, copy, port):
        return f"v{self.node(copy, port)}"

    def load(self, copy, port):
        return f"c{self.node(copy, port)}"

    def text(self, extra=""):
        lines = [f"* egret.char {self.cell} at {self.corner.name}", models(self.corner),
                 OPTIONS, TRANSIENT, f".temp {self.corner.temp}", ""]
        if self.clamps:
            # flattened, so that sources can reach the inner nets
            lines += body(self.netlist, self.cell)
            lines += [f"vclamp_{net} {net} 0 0" for net in self.clamps]
        else:
            lines.insert(2, f".include {self.netlist}")
        for port in self.supplies:
            lines.append(f"v{port.lower()} {port.lower()} 0 {self.level(port)}")
        for copy in range(self.copies):
            if not self.clamps:
                nodes = " ".join(self.node(copy, port) for port in self.ports)
                lines.append(f"x{copy} {nodes} {self.cell}")
            for port in self.inputs:
                lines.append(f"{self.source(copy, port)} {self.node(copy, port)} 0 pwl(0 0 1 0)")
            for port in self.outputs:
                lines.append(f"{self.load(copy, port)} {self.node(copy, port)} 0 1f")
        lines += [extra, ".end", ""]
        return "\n".join(lines)
