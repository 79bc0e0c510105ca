# ------------------------------------------------------------------------------
# blocks.py        small device groups that larger cells are drawn from
# ------------------------------------------------------------------------------

import pathlib
import re
from dataclasses import dataclass

from egret import tech
from egret.template import GATE_ROW, HEIGHT, LI_FLOOR, PDIFF_BOTTOM

SCHEMATICS = pathlib.Path(__file__).resolve().parents[2] / "cells"
DOGLEG = 0.10          # gate contact moved toward the source, clear of the drain strap
MCON_PAD = 0.23        # met1 over an mcon, across the wire
LI = 0.17
WIDE = 0.69            # gate pitch with centred gate contacts and room for a strap


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    m: int = 1


def sizes(cell, folder=SCHEMATICS):
    """Device sizes of a cell's schematic, by device name without the X."""
    found = {}
    text = (pathlib.Path(folder) / f"{cell}.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line))
        if "w" not in params or "l" not in params:
            raise ValueError(f"{cell}: device {words[0]} has no w or l")
        found[words[0][1:]] = Size(float(params["w"]), float(params["l"]), int(float(params.get("m", 1))))
    return found


@dataclass
class Inverter:
    pad: tuple
    out: float
    source: float
    left: float
    right: float
    nmos: object
    pmos: object


def inverter(frame, x, n, p, mirror=False, p_source_to_rail=True, pitch=None, drain_strap=True):
    """An inverter whose left region is at x: source then drain, or drain then
    source when mirrored. The gate contact sits in the gate row beside the
    gate, on the source side, and the drain strap runs from the n to the p
    diffusion through the gate row unless the caller wires the drains."""
    pitch = pitch or _pitch(max(n.l, p.l))
    if mirror:
        drain, source = x, x + pitch
        offset = DOGLEG
    else:
        source, drain = x, x + pitch
        offset = -DOGLEG
    left = min(source, drain)
    nmos = frame.nfet(n.w, n.l, 1, x=left, pitch=pitch, pads={0: offset})
    pmos = frame.pfet(p.w, p.l, 1, x=left, pitch=pitch, pads={})
    frame.strap("li", source, 0.0, nmos.top)
    if p_source_to_rail:
        frame.strap("li", source, pmos.bottom, HEIGHT)
    if drain_strap:
        frame.strap("li", drain, nmos.strap_bottom, pmos.strap_top)
    return Inverter(pad=nmos.pads[0], out=drain, source=source,
                    left=min(nmos.diff[0], pmos.diff[0]), right=max(nmos.diff[2], pmos.diff[2]),
                    nmos=nmos, pmos=pmos)


def nor2(frame, x, input_a, input_b, mirror=False, pitch=None):
    """A NOR2 whose inputs are given as (nMOS, pMOS) sizes. Input A drives the
    pMOS at VPWR, B the pMOS at the output. Unmirrored: nMOS [VGND] A [out] B
    [VGND], pMOS [VPWR] A [stack] B [out]; mirrored, B comes first."""
    from egret import pcells
    (n_a, p_a), (n_b, p_b) = input_a, input_b
    if (n_a.w, n_a.l) != (n_b.w, n_b.l) or (p_a.w, p_a.l) != (p_b.w, p_b.l) or n_a.l != p_a.l:
        raise pcells.RuleError("a NOR2 is drawn with equal fingers on each side")
    if PDIFF_BOTTOM + p_a.w + 0.215 > HEIGHT - LI_FLOOR + 1e-9:
        raise pcells.RuleError(f"a NOR2 pMOS {p_a.w} um wide leaves no room for its output strap")
    pitch = pitch or WIDE
    nmos = frame.nfet(n_a.w, n_a.l, 2, x=x, pitch=pitch)
    pmos = frame.pfet(p_a.w, p_a.l, 2, x=x, pitch=pitch, pads={}, contacts=[True, False, True])
    rail_sd, out_sd = (2, 0) if mirror else (0, 2)
    frame.strap("li", nmos.sd_x[0], 0.0, nmos.top)
    frame.strap("li", nmos.sd_x[2], 0.0, nmos.top)
    frame.strap("li", pmos.sd_x[rail_sd], pmos.bottom, HEIGHT)
    top = pmos.top + 0.215
    frame.strap("li", nmos.sd_x[1], nmos.strap_bottom, top)
    p_out = pmos.sd_x[out_sd]
    frame.strap("li", p_out, pmos.bottom if mirror else GATE_ROW - 0.165, top)
    frame.wire("li", min(nmos.sd_x[1], p_out) - 0.085, top - 0.17, max(nmos.sd_x[1], p_out) + 0.085, top)
    pads = nmos.pads
    pad_a, pad_b = (pads[1], pads[0]) if mirror else (pads[0], pads[1])
    return {"pad_a": pad_a, "pad_b": pad_b, "n_out": nmos.sd_x[1], "p_out": p_out,
            "n_bottom": nmos.bottom, "right": max(nmos.diff[2], pmos.diff[2])}


def _pitch(l):
    from egret import pcells
    return pcells._pitch(pcells._tech(tech.KIT)[1], l)


def mcon(frame, x, y, horizontal=True):
    """An mcon on li with its met1 landing; the met1 runs along x unless told."""
    frame.wire("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if horizontal:
        frame.wire("met1", x - 0.145, y - MCON_PAD / 2, x + 0.145, y + MCON_PAD / 2)
    else:
        frame.wire("met1", x - MCON_PAD / 2, y - 0.145, x + MCON_PAD / 2, y + 0.145)


def gate_bar(frame, x0, x1):
    """li along the gate row from x0 to x1, as tall as a gate contact."""
    frame.wire("li", min(x0, x1) - LI / 2, GATE_ROW - 0.165, max(x0, x1) + LI / 2, GATE_ROW + 0.165)


def channel(frame, y, x0, x1, width=0.14):
    frame.wire("met1", min(x0, x1) - 0.07, y - width / 2, max(x0, x1) + 0.07, y + width / 2)


def drop(frame, x, y0, y1, width=0.14):
    frame.wire("met1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def li_drop(frame, x, y0, y1):
    frame.wire("li", x - LI / 2, min(y0, y1), x + LI / 2, max(y0, y1))


# ==============================================================================
# Two-layer wiring: met2 trunks along x, met1 drops from gate contacts
# ==============================================================================

class Net:
    """A net wired on one met2 trunk at height y. Straps (li columns) get a
    li-to-met2 stack on the trunk; gate contacts get an mcon, a met1 drop to
    the trunk and a via1."""

    def __init__(self, frame, name, y):
        self.frame, self.name, self.y = frame, name, y
        self.xs = []

    def strap(self, x, y_lo=None, y_hi=None, along_x=True):
        """A li column at x; it is lengthened to the trunk where it falls short."""
        if y_lo is not None and not (y_lo <= self.y - 0.165 and self.y + 0.165 <= y_hi):
            li_drop(self.frame, x, min(y_lo, self.y - 0.165), max(y_hi, self.y + 0.165))
        self.frame.via(x, self.y, top="met2", along_x=along_x)
        self.xs.append(x)
        return self

    def pad(self, x, y=None):
        """A gate contact's li at (x, y), by default in the gate row."""
        frame = self.frame
        y = GATE_ROW if y is None else y
        mcon(frame, x, y, horizontal=False)
        drop(frame, x, y, self.y)
        frame.via(x, self.y, top="met2", bottom="met1", along_x=True)
        self.xs.append(x)
        return self

    def landing(self, x):
        """A via1 on the trunk at x, for a met1 wire drawn elsewhere."""
        self.frame.via(x, self.y, top="met2", bottom="met1", along_x=True)
        self.xs.append(x)
        return self

    def reach(self, x):
        """Run the trunk on to x without a via there."""
        self.xs.append(x)
        return self

    def riser(self, x, other):
        """A met1 column at x joining this trunk to another net's trunk."""
        frame = self.frame
        for y in (self.y, other.y):
            frame.via(x, y, top="met2", bottom="met1", along_x=True)
        drop(frame, x, self.y, other.y)
        self.xs.append(x)
        other.xs.append(x)
        return self

    def finish(self, width=0.14):
        if len(self.xs) > 1:
            self.frame.wire("met2", min(self.xs) - 0.16, self.y - width / 2,
                            max(self.xs) + 0.16, self.y + width / 2)
        return self
