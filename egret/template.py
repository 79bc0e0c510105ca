# ------------------------------------------------------------------------------
# template.py      the egret12t row template and cell frame
# ------------------------------------------------------------------------------

import klayout.db as kdb

from egret import pcells, tech

# ==============================================================================
# Site and rows
# ==============================================================================

SITE = "egret12t"
SITE_WIDTH = 0.46
HEIGHT = 4.08
TRACK_PITCH = 0.34
TRACK_OFFSET = 0.17
RAIL_WIDTH = 0.48
LI_FLOOR = RAIL_WIDTH / 2 + 0.17       # li.3 from the rail
CONTACT_OVERHANG = 0.02   # li over a diffusion contact reaches past the diffusion
WELL_EDGE = 2.04
WELL_TOP = HEIGHT + 0.19
WELL_OVERHANG = 0.19
PIN_LENGTH = 0.60
PIN_WIDTH = 0.26          # via1 with via.4a on both sides
WELL_CUT_MARGIN = 1.0     # a well cut keeps this far from the cell's sides
CUT_WIDTH = 1.27          # nwell.2a across the cut
CUT_NSDM_TOP = 3.89       # where the row above begins its own bands
CUT_BRIDGE = HEIGHT + 0.19 - 0.84   # the well stays whole above a cut (nwell.1)
CUT_NDIFF_TOP = CUT_BRIDGE - 0.34   # nMOS in a cut end this far below the well

# tap columns inside wide cells, as in the tap cell
TAP_REACH = 15.0          # diffusion to the nearest tap of its own kind (LU.2, LU.3)
TAP_PTAP = (0.315, 0.965)
TAP_NTAP = (3.125, 3.765)

# y of the poly contact row that every gate reaches
GATE_ROW = 1.90
# diffusion edges nearest the gate row, with li clearance to the gate pads
NDIFF_TOP = 1.545
PDIFF_BOTTOM = 2.26
NDIFF_FLOOR = 0.14
PDIFF_CEILING = HEIGHT - 0.14

# implant bands
NSDM_BAND = (-0.19, 2.095)
PSDM_BAND = (2.095, WELL_TOP)
HVTP_BAND = (WELL_EDGE, HEIGHT)
NPC_BAND = (GATE_ROW - 0.185, GATE_ROW + 0.185)


LABEL_LAYERS = {number for name, number in tech.LAYERS.items() if name.endswith("_lbl")}


def track_x(index):
    return round(SITE_WIDTH / 2 + SITE_WIDTH * index, 3)


def track_y(index):
    return round(TRACK_OFFSET + TRACK_PITCH * index, 3)


# ==============================================================================
# Tap reach
# ==============================================================================

def untapped(cell, reach=TAP_REACH):
    """Diffusion of a cell that lies farther than `reach` from every tap of
    its own kind, as (kind, box) pairs: "n" for nMOS diffusion, which needs a
    substrate tap, and "p" for pMOS diffusion in the n-well, which needs a
    well tap."""
    layout = cell.layout()

    def merged(name):
        return kdb.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()

    diff, tap, well = merged("diff"), merged("tap"), merged("nwell")
    if diff.is_empty():
        raise pcells.RuleError(f"{cell.name} has no diffusion to tap")
    kinds = {"n": (diff - well, tap - well), "p": (diff & well, tap & well)}
    far = []
    for kind, (devices, taps) in kinds.items():
        covered = taps.sized(tech.nm(reach))
        for polygon in (devices - covered).each():
            box = polygon.bbox()
            far.append((kind, (box.left * tech.DBU, box.bottom * tech.DBU,
                               box.right * tech.DBU, box.top * tech.DBU)))
    return sorted(far)


# ==============================================================================
# Cell frame
# ==============================================================================

class Placed:
    """A PCell as placed in a frame, with its geometry in cell coordinates."""

    def __init__(self, pcell, x, y):
        self.pcell, self.x, self.y = pcell, x, y
        self.devices = pcell.devices
        self.sd_x = [round(x + value, 3) for value in pcell.sd_x]
        self.gate_x = [round(x + value, 3) for value in pcell.gate_x]
        self.pads = [(round(x + px, 3), round(y + py, 3)) for px, py in pcell.pads]
        if pcell.diff:
            x0, y0, x1, y1 = pcell.diff
            self.diff = (round(x + x0, 3), round(y + y0, 3), round(x + x1, 3), round(y + y1, 3))
        self.groups = getattr(pcell, "groups", None)

    @property
    def bottom(self):
        return self.diff[1]

    @property
    def top(self):
        return self.diff[3]

    @property
    def strap_bottom(self):
        """Lowest end of a signal strap over this device, clear of the ground rail."""
        return max(self.bottom, LI_FLOOR)

    @property
    def strap_top(self):
        """Highest end of a signal strap over this device, clear of the power rail."""
        return min(self.top, HEIGHT - LI_FLOOR)


class Frame:
    """One row cell: placed PCells, wires and pins inside the template."""

    def __init__(self, name, sites, kit=tech.KIT, bodies=True):
        if sites < 1:
            raise pcells.RuleError("a cell is at least one site wide")
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.name = name
        self.width = round(sites * SITE_WIDTH, 3)
        self.top = self.layout.create_cell(name)
        self.devices = []
        self.pins = []
        self.bands = {"nsdm": [NSDM_BAND], "psdm": [PSDM_BAND], "hvtp": [HVTP_BAND],
                      "npc": [NPC_BAND]}
        self.cutouts = []
        self.bodies = bodies
        self.patches = {"nsdm": [], "psdm": []}

    # ---- placement -----------------------------------------------------------

    def place(self, pcell, x, y):
        self.top.insert(kdb.CellInstArray(pcell.cell.cell_index(),
                                          kdb.Trans(tech.nm(tech.snap(x)), tech.nm(tech.snap(y)))))
        self.devices.extend(pcell.devices)
        return Placed(pcell, x, y)

    def nfet(self, w, l=0.15, fingers=1, x=0.0, top=NDIFF_TOP, **options):
        """nMOS with source-drain region 0 at x and its diffusion top at `top`."""
        if top - w - CONTACT_OVERHANG < LI_FLOOR - 1e-9:
            raise pcells.RuleError(f"an nMOS {w} um wide brings its contacts too near the ground rail")
        options.setdefault("gate", "top")
        if options["gate"] == "top":
            options.setdefault("reach", tech.snap(GATE_ROW - top))
        pcell = pcells.nfet(self.layout, w, l, fingers, kit=self.kit, **options)
        return self.place(pcell, x, top - w)

    def pfet(self, w, l=0.15, fingers=1, x=0.0, bottom=PDIFF_BOTTOM, **options):
        """pMOS (hvt) with source-drain region 0 at x and its diffusion bottom at `bottom`."""
        if bottom + w + CONTACT_OVERHANG > HEIGHT - LI_FLOOR + 1e-9:
            raise pcells.RuleError(f"a pMOS {w} um wide brings its contacts too near the power rail")
        options.setdefault("gate", "bottom")
        if options["gate"] == "bottom":
            options.setdefault("reach", tech.snap(bottom - GATE_ROW))
        pcell = pcells.pfet_hvt(self.layout, w, l, fingers, kit=self.kit, **options)
        return self.place(pcell, x, bottom)

    def part(self, name):
        """A sub-layout drawn in its own coordinates, for `insert`."""
        return Part(self, name)

    def insert(self, part, x, mirror=False):
        """Place a part with its origin at x, mirrored about that line if told."""
        rotation = kdb.Trans.M90 if mirror else kdb.Trans.R0
        self.top.insert(kdb.CellInstArray(part.top.cell_index(),
                                          kdb.Trans(rotation, tech.nm(tech.snap(x)), 0)))
        self.devices.extend(part.devices)

    def tap(self, x, ptap=TAP_PTAP, ntap=TAP_NTAP):
        """A substrate and a well tap on one column at x, strapped to the
        rails, each in an implant patch cut out of the opposite band."""
        enclosure = 0.125
        for kind, (y0, y1) in (("ptap", ptap), ("ntap", ntap)):
            maker = pcells.ptap if kind == "ptap" else pcells.ntap
            self.place(maker(self.layout, round(y1 - y0, 3), kit=self.kit), x, y0)
        self.strap("li", x, 0.0, ptap[1])
        self.strap("li", x, ntap[0], HEIGHT)
        half = 0.085 + enclosure
        self.patches["psdm"].append((x - half, NSDM_BAND[0] + 0.38, x + half, ptap[1] + enclosure))
        self.patches["nsdm"].append((x - half, ntap[0] - enclosure, x + half, PSDM_BAND[1] - 0.38))

    def via(self, x, y, top="met1", rows=1, columns=1, bottom="li", along_x=False):
        pcell = pcells.via_stack(self.layout, top=top, rows=rows, columns=columns, bottom=bottom,
                                 along_x=along_x, kit=self.kit)
        return self.place(pcell, x, y)

    # ---- wires ---------------------------------------------------------------

    def wire(self, layer_name, x0, y0, x1, y1):
        self.top.shapes(tech.layer(self.layout, layer_name)).insert(tech.box(x0, y0, x1, y1))

    def strap(self, layer_name, x, y0, y1, width=0.17):
        self.wire(layer_name, x - width / 2, y0, x + width / 2, y1)

    def bar(self, layer_name, y, x0, x1, width=0.17):
        self.wire(layer_name, x0, y - width / 2, x1, y + width / 2)

    def pin(self, name, track, y0, y1, direction="input"):
        """A met1 signal pin on a vertical track, at least PIN_LENGTH long."""
        if y1 - y0 < PIN_LENGTH - 1e-9:
            raise pcells.RuleError(f"pin {name} is {y1 - y0:.3f} um long, under {PIN_LENGTH} um")
        x = track_x(track)
        if x - PIN_WIDTH / 2 < 0.07 - 1e-9 or x + PIN_WIDTH / 2 > self.width - 0.07 + 1e-9:
            raise pcells.RuleError(f"pin {name} on track {track} comes too near the cell's side")
        shape = (x - PIN_WIDTH / 2, y0, x + PIN_WIDTH / 2, y1)
        self.wire("met1", *shape)
        self.wire("met1_pin", *shape)
        self._label("met1_lbl", name, x, (y0 + y1) / 2)
        self.pins.append((name, direction, shape))

    def cutout(self, x0, x1):
        """Take the n-well out of the upper half between x0 and x1, so that
        nMOS can be placed there, up to CUT_NDIFF_TOP. The cut keeps clear of
        the cell's sides, so that the well and bands meet every neighbour as
        usual, and a strip of well stays above it, so that the well remains
        one piece and every pMOS keeps its path to a tap."""
        if x0 < WELL_CUT_MARGIN or x1 > self.width - WELL_CUT_MARGIN or x1 - x0 < CUT_WIDTH:
            raise pcells.RuleError(f"a well cut from {x0} to {x1} um does not fit the cell")
        self.cutouts.append((x0, x1))

    def band(self, layer_name, y0, y1):
        self.bands[layer_name].append((y0, y1))

    def label(self, layer_name, text, x, y):
        """Text on a label layer; on li1 or met1 it names the net under it."""
        self._label(layer_name, text, x, y)

    def _label(self, layer_name, text, x, y):
        self.top.shapes(tech.layer(self.layout, layer_name)).insert(
            kdb.Text(text, kdb.Trans(tech.nm(tech.snap(x)), tech.nm(tech.snap(y)))))

    # ---- frame ---------------------------------------------------------------

    def finish(self, bands=None):
        """Rails, well, bands and labels; then flatten and merge."""
        width = self.width
        for y, net in ((0.0, "VGND"), (HEIGHT, "VPWR")):
            for name in ("li", "met1"):
                self.wire(name, 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            self.wire("met1_pin", 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            sites = round(width / SITE_WIDTH)
            for site in range(sites):
                x = track_x(site)
                self.wire("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            self._label("met1_lbl", net, width / 2, y)
        self.wire("nwell", -WELL_OVERHANG, WELL_EDGE, width + WELL_OVERHANG, WELL_TOP)
        if self.bodies:
            self._label("nwell_lbl", "VPB", width / 2, (WELL_EDGE + HEIGHT) / 2)
            self._label("pwell_lbl", "VNB", width / 2, WELL_EDGE / 2)
        for layer_name, spans in (bands or self.bands).items():
            for y0, y1 in spans:
                self.wire(layer_name, 0, y0, width, y1)
        self.wire("boundary", 0, 0, width, HEIGHT)
        for x0, x1 in self.cutouts:
            self.wire("nsdm", x0, PSDM_BAND[0], x1, CUT_NSDM_TOP)

        self.top.flatten(True)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = self.top.shapes(index)
            if shapes.is_empty() or (info.layer, info.datatype) in LABEL_LAYERS:
                continue
            region = kdb.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)
        self._clip_bands()
        return self

    def _clip_bands(self):
        """Implant bands of the frame stop at the cell's sides, and the PCells'
        own implants, wells and markers are cut to match."""
        clip = kdb.Region(tech.box(0, -1.0, self.width, HEIGHT + 1.0))
        well_clip = kdb.Region(tech.box(-WELL_OVERHANG, WELL_EDGE, self.width + WELL_OVERHANG, WELL_TOP))
        for name in ("nsdm", "psdm", "hvtp", "npc", "nwell"):
            shapes = self.top.shapes(tech.layer(self.layout, name))
            if name == "nwell":
                region = kdb.Region(shapes) & well_clip
                shapes.clear()
                shapes.insert(region)
                continue
            region = kdb.Region(shapes) & clip
            shapes.clear()
            shapes.insert(region)
        for x0, x1 in self.cutouts:
            for name, y0, y1 in (("nwell", WELL_EDGE, CUT_BRIDGE), ("hvtp", WELL_EDGE, HEIGHT),
                                 ("psdm", PSDM_BAND[0], CUT_NSDM_TOP)):
                shapes = self.top.shapes(tech.layer(self.layout, name))
                region = kdb.Region(shapes) - kdb.Region(tech.box(x0, y0, x1, y1))
                shapes.clear()
                shapes.insert(region)
        nsdm = self.top.shapes(tech.layer(self.layout, "nsdm"))
        psdm = self.top.shapes(tech.layer(self.layout, "psdm"))
        overlap = kdb.Region(nsdm) & kdb.Region(psdm)
        if not overlap.is_empty():
            # the p-side band wins over the n-side where a PCell implant crossed it
            region = kdb.Region(nsdm) - kdb.Region(psdm)
            nsdm.clear()
            nsdm.insert(region)

        # tap patches win over the band of the other kind
        for name, other in (("psdm", "nsdm"), ("nsdm", "psdm")):
            patch = kdb.Region()
            for box in self.patches[name]:
                patch.insert(tech.box(*box))
            if patch.is_empty():
                continue
            own = self.top.shapes(tech.layer(self.layout, name))
            opposite = self.top.shapes(tech.layer(self.layout, other))
            grown = (kdb.Region(own) + patch).merged()
            cut = kdb.Region(opposite) - patch
            own.clear()
            own.insert(grown)
            opposite.clear()
            opposite.insert(cut)

    def write(self, path):
        self.layout.write(str(path))


class Part(Frame):
    """Devices and wires of a frame drawn into a cell of their own, so that
    the frame can place them more than once (see Frame.insert)."""

    def __init__(self, frame, name):
        self.kit = frame.kit
        self.layout = frame.layout
        self.name = name
        self.width = frame.width
        self.top = self.layout.create_cell(name)
        self.devices = []
        self.pins = []

    def finish(self, bands=None):
        raise pcells.RuleError("a part is finished by the frame that holds it")
