# ------------------------------------------------------------------------------
# gallery.py       PCell gallery layouts and their schematics
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys
import tomllib
from dataclasses import dataclass, field

import klayout.db as kdb

from egret import pcells, tech

PREFIX = "egret__gallery_"
ENTRY_GAP = 2.0          # between entries; above nwell.2a (1.27) and every other space
COPY_GAP = 0.6           # between the copies of one entry, under one ring
RING_MARGIN = 0.4        # from an entry's drawing to the inside of its guard ring
TAP_GAP = 0.5            # from a device's diffusion to its body tap
STRAP_CLEAR = 0.25       # from the diffusion edge to the near side of the source bar
BAR_WIDTH = 0.17         # li source bar
STRAP_WIDTH = 0.17       # li from each source region down to the bar
MET_BAR = 0.26           # met1 and met2 bars that join the via stacks
WELL_ENCLOSURE = 0.18    # diffusion and tap in the n-well (nwell.5, difftap.8)
WELL_WIDTH = 0.84        # nwell.1
SUBSTRATE = "VNB"
MODELS = {"nfet": "nfet_01v8", "pfet_hvt": "pfet_01v8_hvt", "nbank": "nfet_01v8"}

# keywords that each PCell takes from the list, with the gallery's own
DEVICE_KEYS = {"w", "l", "fingers", "gate", "reach", "pads", "join", "groups", "bar_side",
               "contacts", "pitch"}
KEYS = {
    "nfet": DEVICE_KEYS,
    "pfet_hvt": DEVICE_KEYS,
    "nbank": {"w", "l", "weights", "half", "half_first", "reach", "pitch", "gate", "bar_side",
              "contact"},
    "ptap": {"length", "width"},
    "ntap": {"length", "width"},
    "guard_ring": {"inner", "kind", "width"},
    "via_stack": {"top", "rows", "columns", "bottom", "along_x"},
}
ENTRY_KEYS = {"id", "pcell", "about", "miss", "refused", "copies", "ring", "drain"}
REQUIRED = {"nfet": {"w"}, "pfet_hvt": {"w"}, "nbank": {"w", "l", "weights"},
            "ptap": {"length"}, "ntap": {"length"}, "guard_ring": {"inner"}, "via_stack": set()}


class GalleryError(ValueError):
    pass


# ==============================================================================
# Parameter list
# ==============================================================================

@dataclass
class Entry:
    id: str
    pcell: str
    params: dict
    gallery: str
    about: str = ""
    miss: str = ""
    refused: str = ""
    copies: int = 1
    ring: dict = field(default_factory=dict)
    drain: dict = field(default_factory=dict)

    @property
    def cell(self):
        """Entries that are listed misses get a cell each, so that a pending
        row names exactly one of them."""
        if self.miss:
            return f"{PREFIX}{self.gallery}_{self.id.lower()}"
        return f"{PREFIX}{self.gallery}"


def load(path):
    try:
        text = pathlib.Path(path).read_text()
        data = tomllib.loads(text)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GalleryError(f"{path}: {error}") from error
    galleries = data.pop("gallery", None)
    if data:
        raise GalleryError(f"{path}: unknown keys {sorted(data)}")
    if not galleries:
        raise GalleryError(f"{path}: no [[gallery]] tables")
    entries, seen = [], set()
    for gallery in galleries:
        name = gallery.get("name")
        if not name or not name.isidentifier() or name != name.lower():
            raise GalleryError(f"{path}: a gallery needs a lower-case name, not {name!r}")
        extra = set(gallery) - {"name", "entry"}
        if extra:
            raise GalleryError(f"{path}: gallery {name} has unknown keys {sorted(extra)}")
        for raw in gallery.get("entry", []):
            entry = _entry(dict(raw), name)
            if entry.id in seen:
                raise GalleryError(f"{path}: entry {entry.id} is listed twice")
            seen.add(entry.id)
            entries.append(entry)
    if not entries:
        raise GalleryError(f"{path}: no entries")
    return entries


def _entry(raw, gallery):
    ident = raw.get("id", "")
    if not ident or not ident.isalnum() or ident != ident.upper() or not ident[0].isalpha():
        raise GalleryError(f"entry id {ident!r} must be upper-case letters and digits")
    pcell = raw.get("pcell")
    if pcell not in KEYS:
        raise GalleryError(f"{ident}: unknown PCell {pcell!r}")
    params = {key: value for key, value in raw.items() if key not in ENTRY_KEYS}
    unknown = set(params) - KEYS[pcell]
    if unknown:
        raise GalleryError(f"{ident}: {pcell} takes no {sorted(unknown)}")
    missing = REQUIRED[pcell] - set(params)
    if missing:
        raise GalleryError(f"{ident}: {pcell} needs {sorted(missing)}")
    # TOML has no null, so an empty string stands for None
    for key in ("gate", "join"):
        if params.get(key) == "":
            params[key] = None
    if "pads" in params:
        params["pads"] = {int(finger): float(offset) for finger, offset in params["pads"].items()}
    if "contact" in params:
        params["contact"] = [(int(finger), float(offset)) for finger, offset in params["contact"]]
    if "inner" in params:
        params["inner"] = tuple(float(value) for value in params["inner"])
    copies = raw.get("copies", 1)
    ring = dict(raw.get("ring", {}))
    drain = dict(raw.get("drain", {}))
    if pcell not in ("nfet", "pfet_hvt", "nbank") and (copies != 1 or ring or drain):
        raise GalleryError(f"{ident}: copies, ring and drain are for devices only")
    if not isinstance(copies, int) or not 1 <= copies <= 8:
        raise GalleryError(f"{ident}: copies must be a whole number from 1 to 8")
    if ring:
        if set(ring) - {"width"}:
            raise GalleryError(f"{ident}: a ring takes only a width")
    if drain and set(drain) - {"top", "rows", "columns"}:
        raise GalleryError(f"{ident}: a drain stack takes top, rows and columns")
    if raw.get("miss") and raw.get("refused"):
        raise GalleryError(f"{ident}: an entry is either drawn as a miss or refused")
    return Entry(id=ident, pcell=pcell, params=params, gallery=gallery,
                 about=raw.get("about", ""), miss=raw.get("miss", ""),
                 refused=raw.get("refused", ""), copies=copies, ring=ring, drain=drain)


def cells(entries):
    """Gallery cells in the order of the list, each with its entries."""
    found = {}
    for entry in entries:
        if not entry.refused:
            found.setdefault(entry.cell, []).append(entry)
    return found


def check_refused(entries, kit=tech.KIT):
    """Entries past a PCell's limit must be refused with the listed rule."""
    for entry in entries:
        if not entry.refused:
            continue
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        try:
            draw_entry(layout, entry, kit)
        except pcells.RuleError as error:
            if entry.refused not in str(error):
                raise GalleryError(f"{entry.id}: refused for '{error}', not {entry.refused}") from error
            continue
        raise GalleryError(f"{entry.id}: drawn, but the list has it refused for {entry.refused}")


# ==============================================================================
# Nets from the list
# ==============================================================================

def _ring_kind(entry):
    return "ntap" if entry.pcell == "pfet_hvt" else "ptap"


def _suffix(entry, copy):
    return "ABCDEFGH"[copy] if entry.copies > 1 else ""


def body_net(entry):
    if entry.pcell == "pfet_hvt":
        return f"{entry.id}_B"
    return SUBSTRATE


def bank_groups(weights, half, half_first):
    """Finger indices of each weight, then of the half-weight device."""
    groups, start = [], 1 if (half and half_first) else 0
    for weight in weights:
        groups.append(list(range(start, start + 2 * weight)))
        start += 2 * weight
    if half:
        groups.append([0] if half_first else [start])
    return groups


def bank_gate_names(params):
    names = [f"G{index}" for index in range(len(params["weights"]))]
    return names + (["GH"] if params.get("half", False) else [])


def region_nets(contacts, stem):
    """Contacted source-drain regions alternate source and drain from the
    left, and an uncontacted one is a node of a series stack."""
    nets, contacted = [], 0
    for index, present in enumerate(contacts):
        if present:
            nets.append(f"{stem}_S" if contacted % 2 == 0 else f"{stem}_D")
            contacted += 1
        else:
            nets.append(f"{stem}_n{index}")
    return nets


def gate_nets(params, stem):
    """The gate net of each finger: the G port where the finger has a contact
    or is joined to one that has, else a floating net of its own."""
    fingers = params.get("fingers", 1)
    gate = params.get("gate", "top")
    reach = params.get("reach")
    pads = params.get("pads")
    contacted = set() if gate is None or reach is None else set(range(fingers) if pads is None else pads)
    joined = [set(group) for group in params.get("groups") or [range(fingers)]] if params.get("join") else []
    nets = []
    for finger in range(fingers):
        tied = finger in contacted or any(finger in group and group & contacted for group in joined)
        nets.append(f"{stem}_G" if tied else f"{stem}_g{finger}")
    return nets


def devices(entry):
    """Every finger as (name, model, drain, gate, source, body, w, l)."""
    params, found = entry.params, []
    model = MODELS.get(entry.pcell)
    if model is None:
        return found
    w, l = params["w"], params.get("l", 0.15)
    body = body_net(entry)
    for copy in range(entry.copies):
        stem = entry.id + _suffix(entry, copy)
        if entry.pcell == "nbank":
            groups = bank_groups(params["weights"], params.get("half", False),
                                 params.get("half_first", False))
            fingers = sum(len(group) for group in groups)
            regions = region_nets([True] * (fingers + 1), stem)
            names = bank_gate_names(params)
            contacted = params.get("reach") is not None and params.get("gate", "top") is not None
            gates = [None] * fingers
            for name, group in zip(names, groups):
                for finger in group:
                    gates[finger] = f"{stem}_{name}" if contacted else f"{stem}_g{finger}"
        else:
            fingers = params.get("fingers", 1)
            regions = region_nets(params.get("contacts") or [True] * (fingers + 1), stem)
            gates = gate_nets(params, stem)
        for finger in range(fingers):
            left, right = regions[finger], regions[finger + 1]
            drain, source = (left, right) if left.endswith("_D") or right.endswith("_S") else (right, left)
            found.append((f"{stem}_{finger}", model, drain, gates[finger], source, body, w, l))
    return found


def _rank(net):
    terminal = net.rsplit("_", 1)[-1]
    return ({"D": 0, "S": 2, "B": 3}.get(terminal, 1), net)


def ports(entries):
    """Every labelled net of a gallery cell: each entry's drain, gates,
    source and well in the order of the list, and the substrate last."""
    found = []
    for entry in entries:
        if entry.pcell in MODELS:
            nets = {net for device in devices(entry) for net in device[2:6]}
            for copy in range(entry.copies):
                stem = entry.id + _suffix(entry, copy)
                own = [net for net in nets if net.rsplit("_", 1)[0] == stem
                       and not net.rsplit("_", 1)[-1][0].islower() and net != body_net(entry)]
                found.extend(sorted(own, key=_rank))
            if body_net(entry) != SUBSTRATE:
                found.append(body_net(entry))
        elif entry.pcell == "ntap" or (entry.pcell == "guard_ring"
                                       and entry.params.get("kind", "ptap") == "ntap"):
            found.append(f"{entry.id}_B")
        elif entry.pcell == "via_stack":
            found.append(f"{entry.id}_V")
    substrate = any(entry.pcell in ("nfet", "nbank", "ptap")
                    or (entry.pcell == "guard_ring" and entry.params.get("kind", "ptap") == "ptap")
                    for entry in entries)
    return found + ([SUBSTRATE] if substrate else [])


def verilog(name, entries, source):
    """A model with every terminal inout: the gallery holds devices, not logic."""
    names = ports(entries)
    lines = [
        "// " + "-" * 78,
        f"// {name}.v".ljust(28) + "PCell gallery, terminals only",
        "// " + "-" * 78,
        "",
        f"// Generated by egret/gallery.py from {source}; do not edit.",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {name} (",
        ",\n".join(f"    {port}" for port in names),
        ");",
        "",
    ]
    lines.extend(f"    inout {port};" for port in names)
    lines.extend(["", "endmodule", "", "`default_nettype wire"])
    return "\n".join(lines) + "\n"


def config(entries):
    """The [[cell]] tables of signoff/egret.toml for the gallery."""
    blocks = []
    for name, members in cells(entries).items():
        blocks.append("\n".join([
            "[[cell]]",
            f'name      = "{name}"',
            "row       = false",
            'schematic = "build/gallery/{cell}.spice"',
            'lef       = ""',
            'verilog   = "build/gallery/{cell}.v"',
            f'ports     = "{" ".join(ports(members))}"',
        ]))
    return "\n\n".join(blocks) + "\n"


def schematic(name, entries, source):
    lines = [
        "* " + "-" * 78,
        f"* {name}.spice".ljust(28) + "PCell gallery, written from the parameter list",
        "* " + "-" * 78,
        "",
        f"* Generated by egret/gallery.py from {source}; do not edit.",
        f".subckt {name} {' '.join(ports(entries))}",
    ]
    for entry in entries:
        for ident, model, drain, gate, source_net, body, w, l in devices(entry):
            lines.append(f"X{ident} {drain} {gate} {source_net} {body} sky130_fd_pr__{model} "
                         f"w={w:g} l={l:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Drawing
# ==============================================================================

class Sketch:
    """One entry drawn in its own cell, with labels that the gallery keeps."""

    def __init__(self, layout, name, kit):
        self.layout = layout
        self.kit = kit
        self.cell = layout.create_cell(pcells._unique_name(layout, name))

    def place(self, pcell, x=0.0, y=0.0):
        self.cell.insert(kdb.CellInstArray(pcell.cell.cell_index(),
                                           kdb.Trans(tech.nm(tech.snap(x)), tech.nm(tech.snap(y)))))
        return pcell

    def wire(self, layer_name, x0, y0, x1, y1):
        self.cell.shapes(tech.layer(self.layout, layer_name)).insert(tech.box(x0, y0, x1, y1))

    def via(self, x, y, **options):
        return self.place(pcells.via_stack(self.layout, kit=self.kit, **options), x, y)

    def pin(self, metal, text, x0, y0, x1, y1):
        self.wire(f"{metal}_pin", x0, y0, x1, y1)
        self.cell.shapes(tech.layer(self.layout, f"{metal}_lbl")).insert(
            kdb.Text(text, kdb.Trans(tech.nm(tech.snap((x0 + x1) / 2)),
                                     tech.nm(tech.snap((y0 + y1) / 2)))))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)


def _stack_box(pcell, metal, x, y):
    shapes = pcell.cell.shapes(tech.layer(pcell.cell.layout(), metal))
    box = kdb.Region(shapes).bbox()
    return (x + box.left * tech.DBU, y + box.bottom * tech.DBU,
            x + box.right * tech.DBU, y + box.top * tech.DBU)


def _draw_device(sketch, entry, stem, x_origin):
    """One device with its terminals led to labelled metal; returns the
    diffusion box in the sketch."""
    params = dict(entry.params)
    layout, kit = sketch.layout, sketch.kit
    gate = params.get("gate", "top")
    if entry.pcell == "nbank":
        pcell = pcells.nbank(layout, kit=kit, **params)
        fingers = len(pcell.devices)
        contacts = [True] * (fingers + 1)
    else:
        maker = pcells.nfet if entry.pcell == "nfet" else pcells.pfet_hvt
        pcell = maker(layout, kit=kit, **params)
        fingers = params.get("fingers", 1)
        contacts = params.get("contacts") or [True] * (fingers + 1)
    sketch.place(pcell, x_origin, 0.0)
    w = params["w"]
    x0, _, x1, _ = pcell.diff
    nets = region_nets(contacts, stem)
    sd_x = [x_origin + value for value in pcell.sd_x]
    pads = [(x_origin + px, py) for px, py in pcell.pads]
    half = STRAP_WIDTH / 2

    # source bar on the side away from the gate contacts
    below = gate != "bottom"
    sources = [x for x, net in zip(sd_x, nets) if net.endswith("_S")]
    if below:
        bar_lo, bar_hi = -STRAP_CLEAR - BAR_WIDTH, -STRAP_CLEAR
    else:
        bar_lo, bar_hi = w + STRAP_CLEAR, w + STRAP_CLEAR + BAR_WIDTH
    for x in sources:
        sketch.wire("li", x - half, min(bar_lo, w / 2), x + half, max(bar_hi, w / 2))
    sketch.wire("li", sources[0] - half, bar_lo, sources[-1] + half, bar_hi)
    y_bar = (bar_lo + bar_hi) / 2
    stack = sketch.via(sources[0], y_bar, along_x=True)
    sketch.pin("met1", f"{stem}_S", *_stack_box(stack, "met1", sources[0], y_bar))

    # drains, on met1 or through the listed stack
    drains = [x for x, net in zip(sd_x, nets) if net.endswith("_D")]
    top = entry.drain.get("top", "met1")
    metal = "met2" if top == "met2" else "met1"
    boxes = []
    for x in drains:
        stack = sketch.via(x, w / 2, top=top, rows=entry.drain.get("rows", 1),
                           columns=entry.drain.get("columns", 1), along_x=True)
        boxes.append(_stack_box(stack, metal, x, w / 2))
    if len(boxes) > 1:
        sketch.wire(metal, boxes[0][0], w / 2 - MET_BAR / 2, boxes[-1][2], w / 2 + MET_BAR / 2)
    sketch.pin(metal, f"{stem}_D", *boxes[0])

    # gate contacts joined on met1
    if pads:
        y_pad = pads[0][1]
        if entry.pcell == "nbank":
            for name, (x, y) in zip(bank_gate_names(params), pads):
                stack = sketch.via(x, y, along_x=True)
                sketch.pin("met1", f"{stem}_{name}", *_stack_box(stack, "met1", x, y))
        else:
            boxes = [_stack_box(sketch.via(x, y, along_x=True), "met1", x, y) for x, y in pads]
            if len(boxes) > 1:
                sketch.wire("met1", boxes[0][0], y_pad - MET_BAR / 2, boxes[-1][2], y_pad + MET_BAR / 2)
            sketch.pin("met1", f"{stem}_G", *boxes[0])
    return (x_origin + x0, 0.0, x_origin + x1, w)


def _draw_tap(sketch, kind, x, y0, length, net):
    maker = pcells.ptap if kind == "ptap" else pcells.ntap
    sketch.place(maker(sketch.layout, length, kit=sketch.kit), x, y0)
    y = y0 + length / 2
    stack = sketch.via(x, y)
    sketch.pin("met1", net, *_stack_box(stack, "met1", x, y))


def draw_entry(layout, entry, kit=tech.KIT):
    sketch = Sketch(layout, f"entry_{entry.id.lower()}", kit)
    params = entry.params
    if entry.pcell in MODELS:
        x, diffs = 0.0, []
        for copy in range(entry.copies):
            diff = _draw_device(sketch, entry, entry.id + _suffix(entry, copy), x)
            diffs.append(diff)
            x = sketch.bbox()[2] + COPY_GAP + 0.5
        kind = _ring_kind(entry)
        if entry.ring:
            x0, y0, x1, y1 = sketch.bbox()
            inner = (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
            width = entry.ring.get("width", 0.29)
            ring = sketch.place(pcells.guard_ring(layout, tuple(tech.snap(v) for v in inner),
                                                  kind=kind, width=width, kit=kit))
            rx0, ry0, rx1, ry1 = ring.diff
            sketch.pin("met1", body_net(entry), rx0, ry0, rx1, ry0 + width)
        else:
            # a body tap on both sides keeps a long device within the latch-up reach
            w = params["w"]
            if kind == "ntap":
                # the tap's well spans exactly the device's, so that no step in the
                # merged well comes nearer than nwell.1 to the opposite edge
                height = max(w + 2 * WELL_ENCLOSURE, WELL_WIDTH)
                length = tech.snap(height - 2 * WELL_ENCLOSURE)
                y0 = 0.0 if params.get("gate", "top") == "bottom" else w + 2 * WELL_ENCLOSURE - height
            else:
                length = tech.snap_up(max(w, 0.415))
                y0 = w / 2 - length / 2
            for tap_x in (diffs[0][0] - TAP_GAP - 0.085, diffs[-1][2] + TAP_GAP + 0.085):
                _draw_tap(sketch, kind, tap_x, y0, length, body_net(entry))
    elif entry.pcell in ("ptap", "ntap"):
        net = SUBSTRATE if entry.pcell == "ptap" else f"{entry.id}_B"
        maker = pcells.ptap if entry.pcell == "ptap" else pcells.ntap
        sketch.place(maker(layout, kit=kit, **params))
        y = params["length"] / 2
        stack = sketch.via(0.0, y)
        sketch.pin("met1", net, *_stack_box(stack, "met1", 0.0, y))
    elif entry.pcell == "guard_ring":
        kind = params.get("kind", "ptap")
        ring = sketch.place(pcells.guard_ring(layout, kit=kit, **params))
        rx0, ry0, rx1, _ = ring.diff
        width = params.get("width", 0.29)
        net = SUBSTRATE if kind == "ptap" else f"{entry.id}_B"
        sketch.pin("met1", net, rx0, ry0, rx1, ry0 + width)
    elif entry.pcell == "via_stack":
        stack = sketch.via(0.0, 0.0, **params)
        metal = params.get("top", "met1")
        sketch.pin(metal, f"{entry.id}_V", *_stack_box(stack, metal, 0.0, 0.0))
    return sketch


def draw_gallery(name, entries, kit=tech.KIT):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)
    x = 0.0
    for entry in entries:
        sketch = draw_entry(layout, entry, kit)
        x0, y0, _, _ = sketch.bbox()
        top.insert(kdb.CellInstArray(sketch.cell.cell_index(),
                                     kdb.Trans(tech.nm(tech.snap(x - x0)), tech.nm(tech.snap(-y0)))))
        x = top.bbox().right * tech.DBU + ENTRY_GAP
    top.flatten(True)
    labels = {tech.LAYERS[key] for key in tech.LAYERS if key.endswith("_lbl")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        if shapes.is_empty() or (info.layer, info.datatype) in labels:
            continue
        region = kdb.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)
    return layout, top


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the PCell gallery and write its schematics.")
    parser.add_argument("cases", help="parameter list (TOML)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--config", action="store_true",
                        help="print the [[cell]] tables for signoff/egret.toml and stop")
    args = parser.parse_args(argv)

    entries = load(args.cases)
    if args.config:
        print(config(entries), end="")
        return 0
    check_refused(entries, args.kit)
    gds = pathlib.Path(args.out, "gds")
    spice = pathlib.Path(args.out, "gallery")
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    for name, members in cells(entries).items():
        layout, top = draw_gallery(name, members, args.kit)
        layout.write(str(gds / f"{name}.gds"))
        (spice / f"{name}.spice").write_text(schematic(name, members, args.cases))
        (spice / f"{name}.v").write_text(verilog(name, members, args.cases))
        count = sum(len(devices(entry)) for entry in members)
        print(f"{name}: {len(members)} entries, {count} fingers, "
              f"{top.bbox().width() * tech.DBU:.2f} um wide")
    (spice / "cells.txt").write_text("\n".join(cells(entries)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
