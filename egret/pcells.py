# ------------------------------------------------------------------------------
# pcells.py        parametric devices, taps and vias for egret
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from egret import tech


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float


@dataclass
class PCell:
    cell: kdb.Cell
    devices: list = field(default_factory=list)
    pitch: float = 0.0
    sd_x: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    diff: tuple = ()


_state = {}


def _tech(kit):
    if kit not in _state:
        sky130 = tech.load(kit)
        _state[kit] = (sky130, tech.rules(kit))
    return _state[kit]


def _unique_name(layout, stem):
    name, count = stem, 1
    while layout.has_cell(name):
        count += 1
        name = f"{stem}${count}"
    return name


def _grid_check(name, value):
    if abs(value / tech.GRID - round(value / tech.GRID)) > 1e-6:
        raise RuleError(f"{name} = {value} um is off the {tech.GRID} um grid")


# ==============================================================================
# PDKMaster drawing
# ==============================================================================

class _Drawing:
    """Shapes placed with PDKMaster's primitive layouts, then the layers it lacks."""

    def __init__(self, layout, stem, kit):
        self.sky130, self.rules = _tech(kit)
        self.prims = self.sky130.tech.primitives
        self.layout = layout
        self.cell = layout.create_cell(_unique_name(layout, stem))
        self.pdk = self.sky130.layoutfab.new_layout()
        self.extra = []

    def primitive(self, name, x, y, **params):
        self.pdk.add_primitive(self.prims[name], x=x, y=y, **params)

    def raw(self, layer_name, x0, y0, x1, y1):
        self.extra.append((layer_name, tech.box(x0, y0, x1, y1)))

    def finish(self):
        from pdkmaster.io.klayout import export2db
        export2db(self.pdk, pya_layout=self.layout, pya_cell=self.cell,
                  gds_layers=self.sky130.gds_layers, merge=False)
        for layer_name, shape in self.extra:
            self.cell.shapes(tech.layer(self.layout, layer_name)).insert(shape)
        _merge_layers(self.cell)
        return self.cell


def _merge_layers(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        if shapes.is_empty():
            continue
        info = layout.get_info(index)
        if info.datatype in (5, 16) or not _is_drawing(info):
            continue
        region = kdb.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)


def _is_drawing(info):
    return (info.layer, info.datatype) not in ((235, 4),)


# ==============================================================================
# Transistors
# ==============================================================================

def _pitch(rules, l):
    contacted = l + 2 * rules.contact_gate_space + rules.licon
    padded = max(l, rules.licon + 2 * rules.poly_licon_side) + rules.poly_space
    return tech.snap_up(max(contacted, padded))


def mosfet(layout, model, w, l=0.15, fingers=1, *, gate="top", reach=None,
           pads=None, join=None, groups=None, bar_side="pads", contacts=None, pitch=None,
           kit=tech.KIT):
    """Draw `fingers` gates of one device in a shared diffusion strip.

    The strip runs along x, with source-drain region j centred on x = j * pitch
    and the diffusion's bottom on y = 0. Gates are led out on the side `gate`
    ("top", "bottom" or None) and, where `reach` is given, end in a poly
    contact whose centre lies `reach` beyond the diffusion's edge. `pads` maps
    finger indices to the x offset of their contact (default: every finger, no
    offset); `join` ties the gates of each of `groups` (lists of finger
    indices; default all fingers) with a poly bar ("poly") or also with li
    ("li"); with `bar_side` "far" the poly bars run along the diffusion's
    other edge, and only the contacted fingers reach the contact row.
    `contacts` lists for each source-drain region whether it is
    contacted (default: all), so series stacks and shared ends can be drawn.
    """
    sky130, rules = _tech(kit)
    if model not in ("nfet_01v8", "pfet_01v8_hvt"):
        raise RuleError(f"egret draws nfet_01v8 and pfet_01v8_hvt, not {model}")
    for name, value in (("w", w), ("l", l)):
        _grid_check(name, value)
    if w < rules.gate_min_w - 1e-9:
        raise RuleError(f"w = {w} um is under the minimum of {rules.gate_min_w} um (difftap.2)")
    if l < rules.poly_width - 1e-9:
        raise RuleError(f"l = {l} um is under the minimum of {rules.poly_width} um (poly.1a)")
    if fingers < 1:
        raise RuleError("a device has at least one finger")
    if model == "pfet_01v8_hvt" and math.isclose(w, 0.42) and math.isclose(l, 0.5):
        raise RuleError("pfet_01v8_hvt at w = 0.42, l = 0.5 stops ngspice at ss")
    least = _pitch(rules, l)
    pitch = least if pitch is None else pitch
    _grid_check("pitch", pitch)
    if pitch < least - 1e-9:
        raise RuleError(f"pitch {pitch} um is under {least} um for l = {l} um")
    if contacts is None:
        contacts = [True] * (fingers + 1)
    if len(contacts) != fingers + 1:
        raise RuleError("contacts needs one entry for each source-drain region")
    if gate not in ("top", "bottom", None):
        raise RuleError(f"gate side {gate!r} is not top, bottom or None")

    drawing = _Drawing(layout, f"{model}_w{round(w*1000)}_l{round(l*1000)}_f{fingers}", kit)
    implant = "nsdm" if model == "nfet_01v8" else "psdm"
    half = rules.licon / 2
    end = half + rules.diff_licon_end
    x_left, x_right = -end, fingers * pitch + end

    # diffusion, gates and implants through PDKMaster
    sd_inner = (pitch - l) / 2
    for finger in range(fingers):
        centre = (finger + 0.5) * pitch
        left_sd = sd_inner if finger else max(rules.sd_overhang, centre - l / 2 - x_left)
        right_sd = sd_inner if finger < fingers - 1 else max(rules.sd_overhang, x_right - centre - l / 2)
        drawing.primitive(model, x=centre, y=w / 2, w=w, l=l,
                          sd_width=max(left_sd, right_sd))
    drawing.raw("diff", x_left, 0, x_right, w)
    drawing.raw(implant, x_left - rules.implant_enclosure, -rules.implant_enclosure,
                x_right + rules.implant_enclosure, w + rules.implant_enclosure)
    if model == "pfet_01v8_hvt":
        # hvtp encloses every gate by hvtp.3; the gates end on the strip's long edges
        enclosure = rules.hvtp_gate_enclosure
        first, last = 0.5 * pitch - l / 2, (fingers - 0.5) * pitch + l / 2
        drawing.raw("hvtp", min(x_left - rules.implant_enclosure, first - enclosure), -enclosure,
                    max(x_right + rules.implant_enclosure, last + enclosure), w + enclosure)

    # source-drain contacts
    sd_x = [j * pitch for j in range(fingers + 1)]
    rows = 1 + int((w - 2 * rules.diff_licon_end - rules.licon) / (rules.licon + rules.licon_space) + 1e-9)
    for j, contacted in enumerate(contacts):
        if not contacted:
            continue
        drawing.primitive("licon", x=sd_x[j], y=w / 2, bottom=drawing.prims["difftap"],
                          bottom_implant=drawing.prims[implant], columns=1,
                          bottom_enclosure=_enclosure(rules.diff_licon_side, rules.diff_licon_end),
                          bottom_height=w)
        span = rows * rules.licon + (rows - 1) * rules.licon_space
        drawing.raw("li", sd_x[j] - half, w / 2 - span / 2 - rules.li_licon_end,
                    sd_x[j] + half, w / 2 + span / 2 + rules.li_licon_end)

    # gate extensions and contacts
    gate_x = [(finger + 0.5) * pitch for finger in range(fingers)]
    placed = []
    if gate and reach is not None:
        least_reach = rules.polycont_diff_space + half
        if model == "pfet_01v8_hvt":
            least_reach = rules.polycont_pdiff_space + half
        if reach < least_reach - 1e-9:
            raise RuleError(f"gate contact {reach} um from the diffusion is under {least_reach} um (licon.14, licon.9)")
        y_pad = w + reach if gate == "top" else -reach
        y_lo, y_hi = y_pad - half - rules.poly_licon_end, y_pad + half + rules.poly_licon_end
        wanted = {i: 0.0 for i in range(fingers)} if pads is None else dict(pads)
        for finger in wanted:
            if not 0 <= finger < fingers:
                raise RuleError(f"no finger {finger} for a gate contact")
        li_reach = _li_reach(rules, w, rows, contacts, sd_x,
                             [gate_x[finger] + offset for finger, offset in wanted.items()], join)
        if reach < li_reach - 1e-9:
            raise RuleError(f"gate contact {reach} um from the diffusion is under {li_reach:.3f} um (li.3)")
        enclosure = half + rules.npc_licon_enclosure
        for finger, offset in sorted(wanted.items()):
            x_pad = gate_x[finger] + offset
            drawing.primitive("licon", x=x_pad, y=y_pad, bottom=drawing.prims["poly"])
            drawing.raw("npc", x_pad - enclosure, y_pad - enclosure,
                        x_pad + enclosure, y_pad + enclosure)
            placed.append((x_pad, y_pad))

        # npc of neighbouring contacts nearer than npc.2 is bridged, as the rule asks
        for (x_a, _), (x_b, _) in zip(placed, placed[1:]):
            if x_b - x_a - 2 * enclosure < rules.npc_space - 1e-9:
                drawing.raw("npc", x_a, y_pad - enclosure, x_b, y_pad + enclosure)
        if bar_side not in ("pads", "far"):
            raise RuleError(f"bar side {bar_side!r} is not pads or far")
        reaching = sorted(wanted) if bar_side == "far" else range(fingers)
        for finger in reaching:
            x = gate_x[finger]
            if gate == "top":
                drawing.raw("poly", x - l / 2, w, x + l / 2, y_hi)
            else:
                drawing.raw("poly", x - l / 2, y_lo, x + l / 2, 0)
        if bar_side == "far":
            # a bar of minimum width one poly-to-diffusion space beyond the far edge
            offset = rules.poly_diff_space
            if gate == "top":
                bar_lo, bar_hi = -offset - rules.poly_width, -offset
            else:
                bar_lo, bar_hi = w + offset, w + offset + rules.poly_width
        else:
            bar_lo, bar_hi = y_lo, y_hi
        if join:
            for group in groups or [list(range(fingers))]:
                if sorted(group) != list(range(min(group), max(group) + 1)):
                    raise RuleError(f"gate group {group} is not a run of neighbouring fingers")
                first, last = gate_x[min(group)], gate_x[max(group)]
                drawing.raw("poly", first - l / 2, bar_lo, last + l / 2, bar_hi)
                if bar_side == "far":
                    for finger in group:
                        x = gate_x[finger]
                        drawing.raw("poly", x - l / 2, min(bar_lo, 0), x + l / 2, max(bar_hi, w))
                if join == "li":
                    xs = [x_pad for x_pad, _ in placed if first - pitch / 2 <= x_pad <= last + pitch / 2]
                    if xs:
                        drawing.raw("li", min(xs) - half, y_lo, max(xs) + half, y_hi)
    elif gate and (pads or join):
        raise RuleError("gate contacts need a reach")
    if gate is None and (pads or join):
        raise RuleError("gate contacts need a gate side")

    cell = drawing.finish()
    devices = [Device(model, w, l) for _ in range(fingers)]
    return PCell(cell=cell, devices=devices, pitch=pitch, sd_x=sd_x, gate_x=gate_x,
                 pads=placed, diff=(x_left, 0.0, x_right, w))


def _li_reach(rules, w, rows, contacts, sd_x, pad_x, join):
    """Least reach at which the li over a gate contact keeps li.3 from the li
    over the source-drain contacts. That li ends up to 0.02 um past the diffusion."""
    span = rows * rules.licon + (rows - 1) * rules.licon_space
    overhang = span / 2 + rules.li_licon_end - w / 2
    pad_half = rules.licon / 2 + rules.li_licon_end
    gap = rules.li_space
    if join != "li":
        across = [abs(x_pad - x_sd) - rules.licon
                  for x_pad in pad_x for x_sd, present in zip(sd_x, contacts) if present]
        nearest = min(across, default=gap)
        if nearest >= gap:
            return 0.0
        if nearest > 0:
            gap = math.sqrt(gap ** 2 - nearest ** 2)
    return pad_half + overhang + gap


def _enclosure(side, end):
    from pdkmaster.technology import property_ as prp
    return prp.Enclosure((side, end))


def nfet(layout, w, l=0.15, fingers=1, **options):
    return mosfet(layout, "nfet_01v8", w, l, fingers, **options)


def pfet_hvt(layout, w, l=0.15, fingers=1, **options):
    """pfet_01v8_hvt; PDKMaster draws its psdm, hvtp and n-well, `mosfet` grows
    the hvtp to enclose the gates by hvtp.3, and the well is grown here to the
    n-well's minimum width (nwell.1) away from the gate side."""
    pcell = mosfet(layout, "pfet_01v8_hvt", w, l, fingers, **options)
    sky130, rules = _tech(options.get("kit", tech.KIT))
    x0, y0, x1, y1 = pcell.diff
    well = rules.well_enclosure
    height = max(y1 - y0 + 2 * well, rules.well_width)
    if options.get("gate") == "bottom":
        well_box = tech.box(x0 - well, y0 - well, x1 + well, y0 - well + height)
    else:
        well_box = tech.box(x0 - well, y1 + well - height, x1 + well, y1 + well)
    layout_ = pcell.cell.layout()
    pcell.cell.shapes(tech.layer(layout_, "nwell")).insert(well_box)
    _merge_layers(pcell.cell)
    return pcell


def nbank(layout, w, l, weights, half=False, *, half_first=False, reach=None, pitch=None,
          gate="top", bar_side="pads", contact=None, kit=tech.KIT):
    """A bank of unit nMOS devices: each weight is two identical fingers a unit,
    and the half-weight device is one more finger of the same size.

    Fingers run left to right in the order of `weights`, the half device last
    (or first). Every source-drain region is contacted, and the even ones are
    the common source. The returned groups give each weight's finger indices,
    in the order of `weights`, then the half device's. `contact` gives, in
    the same order, each group's contacted finger and its offset (default:
    the middle finger, no offset).
    """
    sky130, rules = _tech(kit)
    if not weights or any(int(weight) != weight or weight < 1 for weight in weights):
        raise RuleError("weights are whole numbers of one unit or more")
    fingers = 2 * sum(weights) + (1 if half else 0)
    groups, start = [], 1 if (half and half_first) else 0
    for weight in weights:
        groups.append(list(range(start, start + 2 * weight)))
        start += 2 * weight
    if half:
        groups.append([0] if half_first else [start])
    if contact is None:
        contact = [(group[len(group) // 2], 0.0) for group in groups]
    if len(contact) != len(groups) or any(finger not in group for (finger, _), group in zip(contact, groups)):
        raise RuleError("each group needs one contacted finger of its own")
    pads = {finger: offset for finger, offset in contact} if reach is not None else None
    pcell = mosfet(layout, "nfet_01v8", w, l, fingers, gate=gate, reach=reach, pads=pads,
                   join="poly" if reach is not None else None, groups=groups, bar_side=bar_side,
                   pitch=pitch, kit=kit)
    order = sorted(range(len(groups)), key=lambda index: groups[index][0])
    pcell.pads = [pcell.pads[order.index(index)] for index in range(len(groups))] if pads else []
    pcell.groups = groups
    return pcell


# ==============================================================================
# Taps and guard ring
# ==============================================================================

def _tap(layout, kind, length, width, kit):
    sky130, rules = _tech(kit)
    _grid_check("length", length)
    implant = "psdm" if kind == "ptap" else "nsdm"
    least = rules.licon + 2 * rules.tap_licon_end
    if length < least - 1e-9:
        raise RuleError(f"a tap of {length} um is under {least} um (licon.7)")
    if width < rules.licon - 1e-9:
        raise RuleError(f"a tap {width} um wide is under {rules.licon} um (licon.1)")
    if length * width < rules.tap_area - 1e-9:
        raise RuleError(f"a tap of {length * width:.4f} um2 is under {rules.tap_area} um2 (nsd.10b)")
    drawing = _Drawing(layout, f"{kind}_{round(length*1000)}", kit)
    half = rules.licon / 2
    drawing.raw("tap", -width / 2, 0, width / 2, length)
    enc = rules.implant_enclosure
    drawing.raw(implant, -width / 2 - enc, -enc, width / 2 + enc, length + enc)
    if kind == "ntap":
        well = rules.well_enclosure
        grow = max(0.0, (rules.well_width - (width + 2 * well)) / 2)
        rise = max(0.0, (rules.well_width - (length + 2 * well)) / 2)
        drawing.raw("nwell", -width / 2 - well - grow, -well - rise,
                    width / 2 + well + grow, length + well + rise)
    rows = 1 + int((length - 2 * rules.tap_licon_end - rules.licon) / (rules.licon + rules.licon_space) + 1e-9)
    span = rows * rules.licon + (rows - 1) * rules.licon_space
    y0 = length / 2 - span / 2
    for row in range(rows):
        y = y0 + row * (rules.licon + rules.licon_space)
        drawing.raw("licon", -half, y, half, y + rules.licon)
    drawing.raw("li", -half, y0 - rules.li_licon_end, half, y0 + span + rules.li_licon_end)
    return PCell(cell=drawing.finish(), diff=(-width / 2, 0, width / 2, length))


def ptap(layout, length, width=0.17, kit=tech.KIT):
    return _tap(layout, "ptap", length, width, kit)


def ntap(layout, length, width=0.17, kit=tech.KIT):
    return _tap(layout, "ntap", length, width, kit)


def guard_ring(layout, inner, kind="ptap", width=0.29, kit=tech.KIT):
    """A closed ring of tap diffusion around the box `inner` (x0, y0, x1, y1),
    contacted all round, with li and met1 over it."""
    sky130, rules = _tech(kit)
    x0, y0, x1, y1 = inner
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise RuleError("the inner box of a guard ring must have an area")
    least = rules.licon + 2 * rules.diff_licon_side
    if width < least - 1e-9:
        raise RuleError(f"a guard ring {width} um wide is under {least} um")
    drawing = _Drawing(layout, f"guard_{kind}", kit)
    implant = "psdm" if kind == "ptap" else "nsdm"
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    enc = rules.implant_enclosure
    for name, grow in (("tap", 0.0), ("li", 0.0), ("met1", 0.0), (implant, enc)):
        ring = kdb.Region(tech.box(outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow))
        ring -= kdb.Region(tech.box(x0 + grow, y0 + grow, x1 - grow, y1 - grow))
        drawing.extra.append((name, ring))
    if kind == "ntap":
        well = rules.well_enclosure
        ring = kdb.Region(tech.box(outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well))
        drawing.extra.append(("nwell", ring))
    pitch = rules.licon + rules.licon_space
    mpitch = rules.mcon + rules.mcon_space
    for cut, step, name in ((rules.licon, pitch, "licon"), (rules.mcon, mpitch, "mcon")):
        for (ax0, ay0, ax1, ay1) in _ring_sides(outer, width):
            _fill_cuts(drawing, name, ax0, ay0, ax1, ay1, cut, step, margin=0.12)
    cell = drawing.finish()
    return PCell(cell=cell, diff=outer)


def _ring_sides(outer, width):
    x0, y0, x1, y1 = outer
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


def _fill_cuts(drawing, name, x0, y0, x1, y1, cut, step, margin):
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 2 * margin - cut) / step + 1e-9) + 1
    if count < 1:
        return
    span = count * cut + (count - 1) * (step - cut)
    start = ((x0 + x1) if horizontal else (y0 + y1)) / 2 - span / 2
    start = tech.snap(start)
    for index in range(count):
        lo = start + index * step
        if horizontal:
            yc = (y0 + y1) / 2
            drawing.raw(name, lo, yc - cut / 2, lo + cut, yc + cut / 2)
        else:
            xc = (x0 + x1) / 2
            drawing.raw(name, xc - cut / 2, lo, xc + cut / 2, lo + cut)


# ==============================================================================
# Via stack
# ==============================================================================

def via_stack(layout, top="met1", rows=1, columns=1, bottom="li", along_x=False, kit=tech.KIT):
    """mcon (and via1 up to met2) arrays centred on the origin, with the
    enclosures that li.5, m1.4/5 and via.4a/5a ask, and pads that meet the
    minimum areas of li, met1 and met2 by themselves. From met1, only via1
    is drawn. With `along_x`, the met1 and met2 pads of an array no taller
    than wide put their longer enclosure along x, to suit a wire that runs
    along x."""
    sky130, rules = _tech(kit)
    if bottom not in ("li", "met1"):
        raise RuleError(f"a via stack starts on li or met1, not {bottom}")
    if top not in ("met1", "met2") or (bottom, top) == ("met1", "met1"):
        raise RuleError(f"a via stack from {bottom} reaches met1 or met2, not {top}")
    if rows < 1 or columns < 1:
        raise RuleError("a via stack has at least one cut")
    drawing = _Drawing(layout, f"via_{bottom}_{top}_{rows}x{columns}{'_x' if along_x else ''}", kit)
    cut, space = rules.mcon, rules.mcon_space
    width = columns * cut + (columns - 1) * space
    height = rows * cut + (rows - 1) * space
    if bottom == "li":
        drawing.primitive("mcon", x=0.0, y=0.0, rows=rows, columns=columns)
        _pad(drawing, "li", width, height, 0.0, rules.li_licon_end, rules.li_area, rules.li_width)
        _pad(drawing, "met1", width, height, rules.met1_mcon_side, rules.met1_mcon_end,
             rules.met1_area, rules.met1_width)
    if top == "met2":
        drawing.primitive("via", x=0.0, y=0.0, rows=rows, columns=columns)
        vcut, vspace = rules.via, rules.via_space
        vwidth = columns * vcut + (columns - 1) * vspace
        vheight = rows * vcut + (rows - 1) * vspace
        _pad(drawing, "met2", vwidth, vheight, rules.via_met_side, rules.via_met_end,
             rules.met2_area, rules.met2_width)
    cell = drawing.finish()
    # one met1 rectangle over both cuts' enclosures, so no notch is left
    for name in ("met1", "met2"):
        shapes = cell.shapes(tech.layer(layout, name))
        if shapes.is_empty():
            continue
        outline = kdb.Region(shapes).bbox()
        # a taller array keeps its own pad, which would not cover the cuts turned
        if along_x and outline.height() > outline.width() and rows <= columns:
            centre = outline.center()
            half_w, half_h = outline.height() // 2, outline.width() // 2
            outline = kdb.Box(centre.x - half_w, centre.y - half_h, centre.x + half_w, centre.y + half_h)
        shapes.clear()
        shapes.insert(outline)
    return PCell(cell=cell)


def _pad(drawing, name, width, height, side, end, area, least):
    pad_w = max(width + 2 * side, least)
    pad_h = max(height + 2 * end, least)
    if pad_w * pad_h < area:
        pad_h = tech.snap_up(max(pad_h, area / pad_w) / 2) * 2
    drawing.raw(name, -pad_w / 2, -pad_h / 2, pad_w / 2, pad_h / 2)
