# ------------------------------------------------------------------------------
# tlff.py          threshold-logic flip-flop
# ------------------------------------------------------------------------------

import math

from egret import pcells, tech
from egret.cells.blocks import (DOGLEG, GATE_ROW, WIDE, Net, _pitch, channel, drop, gate_bar,
                                inverter, li_drop, mcon, nor2, sizes)
from egret.template import (CONTACT_OVERHANG, Frame, HEIGHT, LI_FLOOR, NDIFF_TOP, SITE_WIDTH,
                            TAP_REACH, untapped)

NAME = "egret__tlff_1"

DRAWN = {
    "drive_d0_n", "drive_d0_p", "drive_d1_n", "drive_d1_p", "drive_d2_n", "drive_d2_p",
    "drive_t0_n", "drive_t0_p", "drive_t1_n", "drive_t1_p", "drive_t2_n", "drive_t2_p",
    "tie_low", "tie_high", "data0", "data1", "data2", "balance", "threshold0", "threshold1",
    "threshold2", "half", "foot", "precharge_data", "precharge_threshold", "precharge_x",
    "precharge_y", "cross_nx", "cross_ny", "cross_px", "cross_py", "set_n", "set_p", "reset_n",
    "reset_p", "q_reset_n", "q_hold_n", "qn_set_n", "qn_hold_n", "q_hold_p", "q_reset_p",
    "qn_hold_p", "qn_set_p", "q_n", "q_p", "qn_n", "qn_p",
}

# device pairs that the two mirrored halves draw alike (data side, threshold side)
MIRRORED = [
    ("data0", "threshold0"), ("data1", "threshold1"), ("data2", "threshold2"), ("balance", "half"),
    ("drive_d0_n", "drive_t0_n"), ("drive_d0_p", "drive_t0_p"), ("drive_d1_n", "drive_t1_n"),
    ("drive_d1_p", "drive_t1_p"), ("drive_d2_n", "drive_t2_n"), ("drive_d2_p", "drive_t2_p"),
    ("precharge_data", "precharge_threshold"), ("precharge_x", "precharge_y"),
    ("cross_nx", "cross_ny"), ("cross_px", "cross_py"), ("reset_n", "set_n"), ("reset_p", "set_p"),
    ("q_reset_n", "qn_set_n"), ("q_hold_n", "qn_hold_n"), ("q_reset_p", "qn_set_p"),
    ("q_hold_p", "qn_hold_p"), ("qn_n", "q_n"), ("qn_p", "q_p"),
]

# ==============================================================================
# Floorplan
# ==============================================================================

# met2 trunks, bottom to top
FOOT = 0.58
DRAIN = 0.92
CLOCK = 1.26
LATCH_LOW = 1.60             # qn_latch across the axis
TIE = 1.94
LOCAL = 2.40                 # each half's own comparator node
CROSS = 2.74                 # x across the axis; the latch node of each half
UPPER = 3.08                 # y across the axis (met1), q_latch across the axis
REMOTE = 3.42                # the other half's comparator node
DRIVEN = {2: 2.40, 1: 2.74, 0: 3.08}    # bank gate of each weight
INPUT = {0: 1.60, 1: 1.94, 2: 3.42}     # driver input of each weight

# bank buses under the fingers
FOOT_MCON = (0.41, 0.58)
FOOT_M1 = (0.38, 0.61)
FOOT_VIA = 0.51
DRAIN_M1 = (0.805, 1.035)
DRAIN_STRAP_BOTTOM = 0.835

GAP = 0.30                   # diffusion to diffusion between blocks
TAP_CLEARANCE = 0.36         # tap centre to the nearest device diffusion
TAP_HALF = 0.085
EDGE = 0.20                  # last diffusion to the cell's side
CROSS_START = 0.92           # first source-drain region of the cross-coupled pair
CROSSING = 0.46              # where x and y turn toward the axis
TIE_PITCH = 0.69
TIE_P_BOTTOM = 2.30          # raised, so the tie_low strap passes the gate row
PIN_Y = 1.15                 # output straps meet their pins here
PIN_REACH = 0.23             # input pins end this far above the gate row

# drivers' pMOS over the bank; their gate contacts sit above the bank's
DRIVER_BOTTOM = 2.46
DRIVER_REACH = 0.36
BANK_PAD_CLEARANCE = 0.48    # bank contact to bank contact
DRIVER_VIA_CLEARANCE = 0.395 # last region, a drain with a via, to the next bank contact
POLY_PAD = 0.135             # half a poly contact pad
POLY_SPACE = 0.21


def tlff_1(kit="sky130"):
    return TlffDrawing(sizes(NAME), kit).draw()


class TlffDrawing:

    def __init__(self, size, kit="sky130"):
        if set(size) != DRAWN:
            extra, missing = sorted(set(size) - DRAWN), sorted(DRAWN - set(size))
            raise pcells.RuleError(f"the schematic and the drawing differ: not drawn {extra}, "
                                   f"not in the schematic {missing}")
        self.size, self.kit = size, kit
        self._check()

    def _check(self):
        size = self.size
        for data, threshold in MIRRORED:
            if size[data] != size[threshold]:
                raise pcells.RuleError(f"{data} and {threshold} are mirror images and must be equal")
        unit = size["threshold0"]
        for name in ("threshold1", "threshold2", "half"):
            if (size[name].w, size[name].l) != (unit.w, unit.l):
                raise pcells.RuleError(f"{name} is not drawn from the bank's one finger")
        if any(size[f"threshold{k}"].m % 2 for k in range(3)) or size["half"].m != 1:
            raise pcells.RuleError("a bank unit is two fingers and the half-weight device one")
        if NDIFF_TOP - unit.w - CONTACT_OVERHANG < LI_FLOOR - 1e-9:
            raise pcells.RuleError(f"a bank finger {unit.w} um wide brings its contacts too near the ground rail")
        foot, precharge = size["foot"], size["precharge_threshold"]
        if foot.m % 2 or foot.m < 4:
            raise pcells.RuleError("the foot is split across the axis into halves of two fingers or more")
        if precharge.m != 1 or size["precharge_y"].m != 1:
            raise pcells.RuleError("each precharge device is one finger")
        if precharge.l != foot.l or size["precharge_y"].l != foot.l:
            raise pcells.RuleError("the precharge devices share their gates with the foot")
        if size["cross_ny"].m != 2 or size["cross_py"].m != 1 or size["cross_ny"].l != size["cross_py"].l:
            raise pcells.RuleError("the cross-coupled pair is drawn as two nMOS fingers under one pMOS")
        for n, p in (("set_n", "set_p"), ("q_n", "q_p")):
            if size[n].m != 1 or size[p].m != 1 or size[n].l != size[p].l:
                raise pcells.RuleError(f"{n} and {p} are drawn as one inverter column")
        for k in range(3):
            if size[f"drive_t{k}_n"].m != 1:
                raise pcells.RuleError(f"drive_t{k}_n is drawn as one finger")

    # ---- drawing -------------------------------------------------------------

    def draw(self):
        # a second tap column goes before the drivers' nMOS only where the first cannot reach them
        self.outer_tap = False
        scratch = Frame(NAME, 400, self.kit, bodies=False)
        spots = self._half(scratch.part("scratch"))
        if spots["extent"] - EDGE > spots["taps"][0] + TAP_HALF + TAP_REACH:
            self.outer_tap = True
            spots = self._half(scratch.part("scratch_tapped"))
        extent = spots["extent"]
        sites = math.ceil(2 * extent / SITE_WIDTH - 1e-9)
        sites += 1 - sites % 2      # odd, so that a track lies on the axis
        frame = Frame(NAME, sites, self.kit, bodies=False)
        half = frame.part(f"{NAME}_half")
        spots = self._half(half)
        axis = frame.width / 2
        frame.insert(half, axis)
        frame.insert(half, axis, mirror=True)
        self.axis, self.frame, self.spots = axis, frame, spots
        self._tie()
        self._crossings()
        self._taps()
        self._pins()
        self._labels()
        frame.finish()
        far = untapped(frame.top)
        if far:
            raise pcells.RuleError(f"diffusion lies beyond the reach of the cell's taps: {far[:3]}")
        return frame

    # ---- one half, in coordinates from the axis ------------------------------

    def _half(self, part):
        """The threshold half, drawn outward from the axis at x = 0. The data
        half is its mirror image."""
        size = self.size
        spots = {}
        nets = {name: Net(part, name, y) for name, y in (
            ("foot", FOOT), ("drain", DRAIN), ("clock", CLOCK), ("tie", TIE), ("local", LOCAL),
            ("remote", REMOTE), ("latch", CROSS))}
        driven = {k: Net(part, f"gd{k}", y) for k, y in DRIVEN.items()}
        inputs = {k: Net(part, f"T{k}", y) for k, y in INPUT.items()}

        # axis: bridges of foot and clock, tie trunk from the tie column
        nets["foot"].reach(0.0)
        nets["clock"].reach(0.0)
        nets["tie"].strap(TIE_PITCH / 2)
        nets["local"].landing(CROSSING)

        # cross-coupled pair; the gate contact leans toward the inner drain
        cross_n, cross_p = size["cross_ny"], size["cross_py"]
        x = CROSS_START
        nmos = part.nfet(cross_n.w, cross_n.l, 2, x=x, pitch=WIDE, pads={0: -DOGLEG}, join="poly")
        pmos = part.pfet(cross_p.w, cross_p.l, 1, x=x, pitch=WIDE, pads={})
        for sd in (nmos.sd_x[0], nmos.sd_x[2]):
            part.strap("li", sd, nmos.bottom, nmos.top)
            nets["drain"].strap(sd)
        node = nmos.sd_x[1]
        part.strap("li", node, nmos.strap_bottom, pmos.strap_top)
        nets["local"].strap(node, along_x=False)
        part.strap("li", pmos.sd_x[0], pmos.bottom, HEIGHT)
        gate = nmos.pads[0][0]
        mcon(part, gate, GATE_ROW, horizontal=False)
        drop(part, gate, GATE_ROW, REMOTE)
        nets["remote"].landing(gate)
        spots.update(drain=(nmos.sd_x[0], nmos.bottom + 0.2), node=(node, GATE_ROW), gate=gate)
        x = max(nmos.diff[2], pmos.diff[2]) + GAP + 0.145

        # foot half with both precharge devices above it, all on the clock
        foot, precharge = size["foot"], size["precharge_threshold"]
        fingers = foot.m // 2
        foot_n = part.nfet(foot.w, foot.l, fingers, x=x, pads={0: 0.0}, join="poly")
        pre = part.pfet(precharge.w, precharge.l, 2, x=x, pitch=foot_n.pcell.pitch, pads={})
        for index, sd in enumerate(foot_n.sd_x):
            if index % 2:
                nets["foot"].strap(sd, foot_n.bottom, foot_n.top)
            else:
                part.strap("li", sd, 0.0, foot_n.top)
        part.strap("li", pre.sd_x[0], pre.bottom, pre.strap_top)
        nets["local"].strap(pre.sd_x[0], along_x=False)
        part.strap("li", pre.sd_x[1], pre.bottom, HEIGHT)
        riser = pre.sd_x[2]
        part.strap("li", riser, pre.bottom, pre.strap_top)
        mcon(part, riser, CROSS, horizontal=False)
        drop(part, riser, CROSS, DRAIN)
        nets["drain"].landing(riser)
        clock = foot_n.pads[0][0]
        mcon(part, clock, GATE_ROW, horizontal=False)
        drop(part, clock, GATE_ROW, CLOCK)
        nets["clock"].landing(clock)
        spots["foot"] = (foot_n.sd_x[1], foot_n.top - 0.2)
        x = max(foot_n.diff[2], pre.diff[2]) + GAP + 0.145

        # set stage: gate on this half's node, pull-up from the other's
        stage = inverter(part, x, size["set_n"], size["set_p"], p_source_to_rail=False)
        part.strap("li", stage.source, stage.pmos.bottom, REMOTE + 0.165)
        nets["remote"].strap(stage.source)
        nets["local"].pad(stage.pad[0])
        spots["stage"] = (stage.out, stage.nmos.bottom + 0.2)
        x = stage.right + GAP + 0.145

        # NOR latch half, input B (set) nearest the stage
        nor = nor2(part, x, (size["qn_hold_n"], size["qn_hold_p"]), (size["qn_set_n"], size["qn_set_p"]),
                   mirror=True)
        gate_bar(part, stage.out, nor["pad_b"][0])
        mcon(part, nor["pad_a"][0], GATE_ROW, horizontal=False)
        nets["latch"].strap(nor["p_out"])
        spots["latch_input"] = nor["pad_a"][0]
        x = nor["right"] + GAP + 0.145

        # output inverter
        out = inverter(part, x, size["q_n"], size["q_p"])
        nets["latch"].pad(out.pad[0])
        spots["output_input"] = out.pad[0]
        track = _track_beyond(out.out + 0.14)
        mcon(part, out.out, PIN_Y)
        channel(part, PIN_Y, out.out, track, width=0.23)
        spots["output_pin"] = track
        x = out.right + TAP_CLEARANCE

        # tap column, then the bank with the drivers' pMOS above it
        spots["taps"] = [x]
        x += TAP_CLEARANCE + 0.145
        right = self._bank(part, x, nets, driven, inputs)

        # drivers' nMOS, each source on a pin track
        spots["inputs"] = {}
        x = right + GAP + 0.145
        if self.outer_tap:
            spots["taps"].append(right + TAP_CLEARANCE)
            x = right + 2 * TAP_CLEARANCE + 0.145
        for k in (2, 1, 0):
            n = size[f"drive_t{k}_n"]
            x = _track_beyond(x)
            nmos = part.nfet(n.w, n.l, 1, x=x, pads={0: -DOGLEG})
            part.strap("li", nmos.sd_x[0], 0.0, nmos.top)
            part.strap("li", nmos.sd_x[1], nmos.strap_bottom, DRIVEN[k] + 0.165)
            driven[k].strap(nmos.sd_x[1])
            pad = nmos.pads[0][0]
            mcon(part, pad, GATE_ROW)
            channel(part, GATE_ROW, pad, x, width=0.23)
            if INPUT[k] > GATE_ROW + PIN_REACH:
                drop(part, x, GATE_ROW, INPUT[k])
            elif INPUT[k] < GATE_ROW - 0.2:
                # one block from the via to the contact, which would leave a notch
                part.wire("met1", x - 0.16, INPUT[k] - 0.13, pad + 0.145, GATE_ROW + 0.115)
            inputs[k].landing(x)
            spots["inputs"][k] = x
            x = nmos.diff[2] + GAP + 0.145

        for net in list(nets.values()) + list(driven.values()) + list(inputs.values()):
            net.finish()
        spots["extent"] = x - 0.145 - GAP + EDGE
        return spots

    def _bank(self, part, x, nets, driven, inputs):
        """The threshold bank, half-weight finger nearest the axis, with the
        pMOS of its gate drivers above it. Sources go down to the foot bus,
        drains to the drain bus above it, and each group has one gate
        contact in the gate row, in a gap between the drivers."""
        size = self.size
        unit = size["threshold0"]
        weights = [size[f"threshold{k}"].m // 2 for k in range(3)]
        groups, start = [], 1
        for weight in weights:
            groups.append(list(range(start, start + 2 * weight)))
            start += 2 * weight
        pitch = _pitch(unit.l)
        plan = self._drivers_over(x, pitch, groups)
        contact = [(plan[k][0], 0.0) for k in range(3)] + [(0, 0.0)]
        pcell = pcells.nbank(part.layout, unit.w, unit.l, weights, half=True, half_first=True,
                             reach=round(GATE_ROW - NDIFF_TOP, 3), bar_side="far", contact=contact,
                             kit=self.kit)
        bank = part.place(pcell, x, NDIFF_TOP - unit.w)
        sources, drains = bank.sd_x[0::2], bank.sd_x[1::2]

        # foot: a met1 bus under the fingers, which crosses the drain straps
        # without contacts, so that fingers of any width keep their buses
        for sd in sources:
            li_drop(part, sd, FOOT_MCON[0], bank.top)
            part.wire("mcon", sd - 0.085, FOOT_MCON[0], sd + 0.085, FOOT_MCON[1])
        part.wire("met1", sources[0] - 0.145, FOOT_M1[0], sources[-1] + 0.145, FOOT_M1[1])
        part.via(sources[0], FOOT_VIA, top="met2", bottom="met1", along_x=True)
        part.wire("met2", 0.0, FOOT - 0.07, sources[0], FOOT + 0.07)

        # drains: li down to a met1 bus, joined to the trunk at the first drain
        for sd in drains:
            li_drop(part, sd, DRAIN_STRAP_BOTTOM, bank.top)
            part.wire("mcon", sd - 0.085, DRAIN - 0.085, sd + 0.085, DRAIN + 0.085)
        part.wire("met1", drains[0] - 0.145, DRAIN_M1[0], drains[-1] + 0.145, DRAIN_M1[1])
        nets["drain"].landing(drains[0])

        # gate contacts
        for k in range(3):
            driven[k].pad(bank.pads[k][0])
        nets["tie"].pad(bank.pads[3][0])

        # drivers' pMOS, gate contacts above the bank's, sources to VPWR
        right = bank.diff[2]
        for k in range(3):
            p = size[f"drive_t{k}_p"]
            pmos = part.pfet(p.w, p.l, p.m, x=plan[k][1], pitch=WIDE, bottom=DRIVER_BOTTOM,
                             reach=DRIVER_REACH, pads={0: -DOGLEG}, join="poly" if p.m > 1 else None)
            for index, sd in enumerate(pmos.sd_x):
                if index % 2 == 0:
                    part.strap("li", sd, pmos.bottom, HEIGHT)
                else:
                    part.strap("li", sd, pmos.bottom, pmos.strap_top)
                    driven[k].strap(sd)
            pad = pmos.pads[0][0]
            mcon(part, pad, pmos.pads[0][1], horizontal=False)
            drop(part, pad, pmos.pads[0][1], INPUT[k], width=0.23 if INPUT[k] < GATE_ROW else 0.14)
            inputs[k].landing(pad)
            right = max(right, pmos.diff[2])
        return right

    def _drivers_over(self, x, pitch, groups):
        """Where the drivers' pMOS sit over the bank, and which finger of
        each group carries its gate contact: for weight k, (finger, x of the
        pMOS's first source-drain region). Each bank contact keeps to a gap
        between the pMOS, clear of their gates, contacts and vias."""
        size = self.size
        bank_poly = max(POLY_PAD, size["threshold0"].l / 2)
        plan = {}
        free = x + 0.5 * pitch + BANK_PAD_CLEARANCE    # the half finger's contact comes first
        previous = None
        for k in range(3):
            p = size[f"drive_t{k}_p"]
            fingers = [f for f in groups[k] if x + (f + 0.5) * pitch >= free - 1e-9]
            if not fingers:
                raise pcells.RuleError(f"the driver of weight {k} leaves no gap for its bank contact")
            finger = fingers[0]
            contact = x + (finger + 0.5) * pitch
            first = contact + bank_poly + POLY_SPACE - (WIDE / 2 - DOGLEG - POLY_PAD)
            if previous is not None:
                first = max(first, previous + GAP + 0.29)
            first = tech.snap_up(first)
            plan[k] = (finger, first)
            previous = first + p.m * WIDE
            last_gate = previous - WIDE / 2 + p.l / 2
            free = max(last_gate + POLY_SPACE + bank_poly,
                       previous + (DRIVER_VIA_CLEARANCE if p.m % 2 else 0.0))
        return plan

    # ---- axis ----------------------------------------------------------------

    def _tie(self):
        """tie_low (nMOS, drain on its gate) and tie_high (pMOS) on the axis,
        one gate between them: tie_low leaves to the data side, tie_high to
        the threshold side, at the same height."""
        frame, axis, size = self.frame, self.axis, self.size
        low, high = size["tie_low"], size["tie_high"]
        left, right = axis - TIE_PITCH / 2, axis + TIE_PITCH / 2
        nmos = frame.nfet(low.w, low.l, 1, x=left, pitch=TIE_PITCH, pads={0: 0.0})
        pmos = frame.pfet(high.w, high.l, 1, x=left, pitch=TIE_PITCH, pads={}, bottom=TIE_P_BOTTOM)
        frame.strap("li", right, 0.0, nmos.top)
        frame.strap("li", left, nmos.bottom, TIE_P_BOTTOM - 0.17)
        gate_bar(frame, left, axis)
        frame.strap("li", left, pmos.bottom, HEIGHT)
        frame.strap("li", right, nmos.top + 0.17, max(pmos.top, TIE + 0.165))

    def _crossings(self):
        """x and y, and q_latch and qn_latch, change sides at the axis: x
        on met2 against y on met1, q_latch and qn_latch on met2 at two
        heights. With the tie pair, these are the only shapes that are not
        mirror images."""
        frame, axis, spots = self.frame, self.axis, self.spots
        gate, latch_input, output_input = spots["gate"], spots["latch_input"], spots["output_input"]

        # x: data-side node up on met2, over to the threshold side's gate drop
        frame.wire("met2", axis - CROSSING - 0.16, LOCAL - 0.13, axis - CROSSING + 0.16, CROSS + 0.13)
        frame.via(axis + gate, CROSS, top="met2", bottom="met1", along_x=True)
        frame.wire("met2", axis - CROSSING - 0.16, CROSS - 0.07, axis + gate + 0.16, CROSS + 0.07)

        # y: threshold-side node up to a met1 bar, over to the data side's gate drop
        drop(frame, axis + CROSSING, LOCAL, UPPER)
        channel(frame, UPPER, axis - gate, axis + CROSSING)

        # q_latch over the top, qn_latch under the tie trunk
        frame.wire("met2", axis - output_input - 0.16, CROSS - 0.13, axis - output_input + 0.16, UPPER + 0.13)
        for x, y0, y1 in ((axis + latch_input, GATE_ROW, UPPER),
                          (axis + output_input, GATE_ROW, LATCH_LOW),
                          (axis - latch_input, GATE_ROW, LATCH_LOW)):
            drop(frame, x, y0, y1, width=0.23)
            frame.via(x, y1, top="met2", bottom="met1", along_x=True)
        frame.wire("met2", axis - output_input - 0.16, UPPER - 0.07, axis + latch_input + 0.16, UPPER + 0.07)
        frame.wire("met2", axis - latch_input - 0.16, LATCH_LOW - 0.07, axis + output_input + 0.16,
                   LATCH_LOW + 0.07)

    def _taps(self):
        for x in self.spots["taps"]:
            self.frame.tap(self.axis - x)
            self.frame.tap(self.axis + x)

    def _pins(self):
        frame, axis, spots = self.frame, self.axis, self.spots
        centre = round(axis / SITE_WIDTH - 0.5)

        def tracks(local):
            steps = round(local / SITE_WIDTH)
            return centre - steps, centre + steps

        frame.via(axis, CLOCK, top="met2", bottom="met1", along_x=True)
        frame.pin("CLK", centre, CLOCK - 0.31, CLOCK + 0.29)
        left, right = tracks(spots["output_pin"])
        frame.pin("QN", left, PIN_Y - 0.30, PIN_Y + 0.30, "output")
        frame.pin("Q", right, PIN_Y - 0.30, PIN_Y + 0.30, "output")
        for k, track in spots["inputs"].items():
            left, right = tracks(track)
            frame.pin(f"D{k}", left, GATE_ROW + PIN_REACH - 0.60, GATE_ROW + PIN_REACH)
            frame.pin(f"T{k}", right, GATE_ROW + PIN_REACH - 0.60, GATE_ROW + PIN_REACH)

    def _labels(self):
        """Inner nets of the comparator, for the benches and the fault runs."""
        frame, axis, spots = self.frame, self.axis, self.spots
        for key, left, right in (("drain", "data_drain", "threshold_drain"), ("node", "x", "y"),
                                 ("stage", "reset", "set")):
            x, y = spots[key]
            frame.label("li_lbl", left, axis - x, y)
            frame.label("li_lbl", right, axis + x, y)
        x, y = spots["foot"]
        frame.label("li_lbl", "foot", axis + x, y)


def _track_beyond(x):
    """The first vertical track, in coordinates from the axis, at or past x."""
    return round(math.ceil(x / SITE_WIDTH - 1e-9) * SITE_WIDTH, 3)


