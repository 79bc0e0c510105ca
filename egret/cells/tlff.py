# ------------------------------------------------------------------------------
# tlff.py          threshold-logic flip-flop
# ------------------------------------------------------------------------------

from egret import pcells
from egret.cells.blocks import (GATE_ROW, Inverter, Net, channel, gate_bar, inverter, li_drop,
                                mcon, sizes)
from egret.template import CUT_NDIFF_TOP, Frame, HEIGHT, SITE_WIDTH, track_x

NAME = "egret__tlff_1"
GAP = 0.30                   # diffusion to diffusion between blocks
WIDE = 0.69                  # gate pitch with centred gate contacts and room for a strap
TAPPED = 0.58                # gate pitch where every region carries a stack

# met2 trunks
N1, N2, N3 = 0.58, 0.92, 1.26
P1, P2, P3, P4 = 2.40, 2.74, 3.08, 3.42

# the two banks face each other across the gate row; the upper one sits in a well cut
LOWER_TOP, UPPER_BOTTOM = 1.395, 2.405
FOOT_BUS = (0.41, 0.58)
FOOT_BAR = (3.40, 3.57)
CUT_CLEARANCE = 0.34         # ndiff to n-well (difftap.9)
RISER = 0.43                 # from the banks' last region to the data drain riser
FOOT_START = 0.91            # from the banks' last region to the foot's first
WELL_INSIDE = 0.18           # pdiff inside n-well (difftap.8)


def tlff_1(kit="sky130"):
    return TlffDrawing(sizes(NAME), kit).draw()


DRAWN = {
    "tie_low", "tie_high", "precharge_x", "precharge_y", "precharge_a", "precharge_b",
    "latch_x", "latch_y", "shutoff_x", "shutoff_y", "data0", "data1", "data2", "half",
    "threshold0", "threshold1", "threshold2", "balance", "foot", "isolate_data",
    "isolate_threshold", "set_n", "set_p", "reset_n",
    "reset_p", "q_reset_n", "q_hold_n", "qn_set_n", "qn_hold_n", "q_hold_p", "q_reset_p",
    "qn_hold_p", "qn_set_p", "q_n", "qn_n", "q_p", "qn_p",
}


class TlffDrawing:

    def __init__(self, size, kit="sky130"):
        if set(size) != DRAWN:
            extra, missing = sorted(set(size) - DRAWN), sorted(DRAWN - set(size))
            raise pcells.RuleError(f"the schematic and the drawing differ: not drawn {extra}, "
                                   f"not in the schematic {missing}")
        self.size, self.kit = size, kit

    def draw(self):
        right = self._layout(Frame(NAME, 400, self.kit), pins=False)
        sites = int(-(-(right + 0.15) // SITE_WIDTH))
        frame = Frame(NAME, sites, self.kit)
        self._layout(frame, pins=True)
        return frame.finish()

    # ---- pins ----------------------------------------------------------------

    def _pin(self, name, x, y, direction="input", side=None, reach=0.30):
        """A met1 pin on the nearest vertical track (on one side of x if told),
        tied to the li at (x, y)."""
        frame = self.frame
        tracks = range(round(frame.width / SITE_WIDTH))
        if side == "left":
            tracks = [k for k in tracks if track_x(k) <= x + 1e-9]
        elif side == "right":
            tracks = [k for k in tracks if track_x(k) >= x - 1e-9]
        track = min(tracks, key=lambda k: abs(track_x(k) - x))
        mcon(frame, x, y)
        channel(frame, y, x, track_x(track), width=0.23)
        frame.pin(name, track, y - reach, y + reach, direction)

    # ---- floorplan -----------------------------------------------------------

    def _layout(self, frame, pins):
        self.frame = frame
        size = self.size
        nets = {name: Net(frame, name, y) for name, y in (
            ("tie_high", P1), ("foot", N1), ("threshold_drain", N2), ("data_high", P3),
            ("data_drain", N3), ("b", N1), ("a", N2), ("x", P2), ("y", P4), ("reset", P3),
            ("q_latch", N1), ("qn_latch", P1))}
        x = 0.30

        # tie pair: tie_low to the balance finger, tie_high to the half finger
        tie = inverter(frame, x + 0.145, size["tie_low"], size["tie_high"], drain_strap=False)
        frame.strap("li", tie.out, tie.nmos.bottom, GATE_ROW + 0.165)
        frame.strap("li", tie.out, tie.pmos.bottom, max(tie.pmos.top, P1 + 0.165))
        nets["tie_high"].strap(tie.out)
        x = tie.right + CUT_CLEARANCE + WELL_INSIDE + 0.03

        # banks
        banks = self._banks(x, tie, nets, pins)
        x = banks["right"]

        # clocked devices
        x = self._clocked(x, nets, pins)

        # reset, the two comparator halves, set
        reset = inverter(frame, x + 0.145, size["reset_n"], size["reset_p"], mirror=True,
                         p_source_to_rail=False, pitch=TAPPED)
        nets["x"].strap(reset.source, reset.pmos.bottom, reset.pmos.top)
        nets["reset"].strap(reset.out)
        x = reset.right + GAP

        side_y = self._half(x + 0.145, "shutoff_y", "latch_y")
        for sd in side_y["sources"]:
            nets["b"].strap(sd)
        nets["y"].strap(side_y["out"], GATE_ROW, HEIGHT - 0.5)
        gate_bar(frame, side_y["out"], reset.pad[0])
        x = side_y["right"] + GAP

        side_x = self._half(x + 0.145, "shutoff_x", "latch_x")
        for sd in side_x["sources"]:
            nets["a"].strap(sd)
        nets["x"].strap(side_x["out"])
        nets["y"].pad(side_x["pad"][0])
        gate_bar(frame, side_x["out"], side_y["pad"][0])
        x = side_x["right"] + GAP

        set_ = self._wide_inverter(x + 0.145, "set_n", "set_p")
        nets["x"].pad(set_.pad[0])
        nets["y"].strap(set_.source, set_.pmos.bottom, set_.pmos.top)
        x = set_.right + GAP

        # NOR latch; input A is the pMOS at VPWR, B the one at the output
        nor_qn = self._nor(x + 0.145, ("qn_hold_n", "qn_hold_p"), ("qn_set_n", "qn_set_p"),
                           mirror=True)
        gate_bar(frame, set_.out, nor_qn["pad_b"][0])
        nets["q_latch"].pad(nor_qn["pad_a"][0])
        nets["qn_latch"].strap(nor_qn["n_out"])
        x = nor_qn["right"] + GAP
        nor_q = self._nor(x + 0.145, ("q_hold_n", "q_hold_p"), ("q_reset_n", "q_reset_p"))
        nets["qn_latch"].pad(nor_q["pad_a"][0])
        nets["reset"].pad(nor_q["pad_b"][0])
        nets["q_latch"].strap(nor_q["n_out"], nor_q["n_bottom"], GATE_ROW)
        x = nor_q["right"] + GAP

        # output inverters
        out_qn = inverter(frame, x + 0.145, size["qn_n"], size["qn_p"])
        gate_bar(frame, nor_q["p_out"], out_qn.pad[0])
        x = out_qn.right + GAP
        out_q = inverter(frame, x + 0.145, size["q_n"], size["q_p"])
        nets["qn_latch"].pad(out_q.pad[0])
        for inv, name in ((out_qn, "QN"), (out_q, "Q")):
            li_drop(frame, inv.out, inv.pmos.top - 0.1, P3 + 0.085)
            if pins:
                self._pin(name, inv.out, P3, "output")

        for net in nets.values():
            net.finish()
        return out_q.right

    # ---- banks ---------------------------------------------------------------

    def _banks(self, x, tie, nets, pins):
        """Threshold bank below the gate row, data bank above it in a well cut;
        both share the foot node, and each group has one gate contact."""
        frame, size = self.frame, self.size
        unit = size["data0"]
        for name in ("data1", "data2", "half", "threshold0", "threshold1", "threshold2"):
            if (size[name].w, size[name].l) != (unit.w, unit.l):
                raise pcells.RuleError(f"{name} is not drawn from the bank's one finger")
        balance = "balance" in size
        if balance and (size["balance"].w, size["balance"].l) != (unit.w, unit.l):
            raise pcells.RuleError("balance is not drawn from the bank's one finger")
        units = [size[f"threshold{index}"].m // 2 for index in (2, 1, 0)]
        data_units = [size[f"data{index}"].m // 2 for index in range(3)]
        reach = round(GATE_ROW - LOWER_TOP, 3)
        shift = 1 if balance else 0

        # contacted fingers, clear of each other across the gate row
        lower_groups = _groups(units, shift)
        upper_groups = _groups(data_units, 0) + [[sum(data_units) * 2]]
        if not balance or units != [4, 3, 1] or data_units != [1, 3, 4]:
            raise pcells.RuleError("the banks are drawn for weights 1, 3, 4 with a balance finger")
        # contacts at least two pitches apart, but where a pad holds only li
        lower_contacts = [(lower_groups[0][2], 0.0), (lower_groups[1][1], 0.0),
                          (lower_groups[2][0], 0.0), (0, 0.0)]
        upper_contacts = [(upper_groups[0][1], 0.0), (upper_groups[1][4], 0.0),
                          (upper_groups[2][5], 0.0), (upper_groups[3][0], 0.10)]
        lower = pcells.nbank(frame.layout, unit.w, unit.l, units, half=balance, half_first=True,
                             reach=reach, bar_side="far", contact=lower_contacts, kit=self.kit)
        upper = pcells.nbank(frame.layout, unit.w, unit.l, data_units, half=True, reach=reach,
                             gate="bottom", bar_side="far", contact=upper_contacts, kit=self.kit)
        first_sd = x + 0.145
        if UPPER_BOTTOM + unit.w > CUT_NDIFF_TOP:
            raise pcells.RuleError(f"a bank finger {unit.w} um wide does not fit under the well")
        low = frame.place(lower, first_sd, LOWER_TOP - unit.w)
        up = frame.place(upper, first_sd, UPPER_BOTTOM)
        frame.cutout(up.diff[0] - CUT_CLEARANCE, up.diff[2] + CUT_CLEARANCE)

        # foot: li bus below, li bar above, joined where no contact is near
        for sd in low.sd_x[0::2]:
            li_drop(frame, sd, FOOT_BUS[0], low.top)
        # the bus runs on to the foot device's first source, which carries the trunk
        last = low.sd_x[-1]
        frame.wire("li", low.sd_x[0] - 0.085, FOOT_BUS[0], last + FOOT_START + 0.085, FOOT_BUS[1])
        for sd in up.sd_x[0::2]:
            li_drop(frame, sd, up.bottom, FOOT_BAR[1])
        frame.wire("li", up.sd_x[0] - 0.085, FOOT_BAR[0], up.sd_x[-1 - (len(up.sd_x) + 1) % 2] + 0.085,
                   FOOT_BAR[1])
        busy = {round(px, 3) for px, _ in low.pads + up.pads}
        through = [sd for sd in low.sd_x[0::2] if sd in up.sd_x and
                   all(abs(sd - px) > 0.45 for px in busy)]
        if not through:
            raise pcells.RuleError("no foot column is free to join the banks")
        for sd in through:
            li_drop(frame, sd, FOOT_BUS[0], FOOT_BAR[1])

        # drains: the lower bank's on N2, the upper bank's on P3, each beside its strap
        for sd in low.sd_x[1::2]:
            li_drop(frame, sd, N2 - 0.085, low.top)
            self._drain_tap(nets["threshold_drain"], sd, -1 if sd == low.sd_x[-1] else 1)
        for sd in up.sd_x[1::2]:
            li_drop(frame, sd, up.bottom, P3 + 0.085)
            self._drain_tap(nets["data_high"], sd, -1 if sd == up.sd_x[-1] else 1)

        # gate contacts: pins for T and D, the tie pair for the two fixed fingers
        names = ["T2", "T1", "T0"]
        for name, (px, py) in zip(names, low.pads[:3]):
            if pins:
                self._pin(name, px, py, side="left")
        for index, (px, py) in enumerate(up.pads[:3]):
            if pins:
                self._pin(f"D{index}", px, py, side="left")
        gate_bar(frame, tie.pad[0], low.pads[3][0])
        nets["tie_high"].pad(up.pads[3][0])

        # the data drains come down to N3 beside the banks, as close as the
        # last drain tap on one side and the next block's stacks on the other allow
        nets["data_high"].riser(last + RISER, nets["data_drain"])
        return {"right": last + FOOT_START - 0.145}

    def _drain_tap(self, net, x, side):
        """mcon on a drain strap at the trunk, via1 beside it, so a drop can
        pass on the other side."""
        mcon(self.frame, x, net.y, horizontal=False)
        offset = 0.15 * side
        self.frame.via(x + offset, net.y, top="met2", bottom="met1", along_x=True)
        net.xs.append(x + offset)

    # ---- clocked devices -----------------------------------------------------

    def _clocked(self, x, nets, pins):
        """Foot with the x and y precharge above its first two gates, then the
        threshold and data isolation devices, each under its node's precharge;
        one CLK poly bar joins every gate, with contacts over the foot only."""
        frame, size = self.frame, self.size
        foot, pre_x, pre_a = size["foot"], size["precharge_x"], size["precharge_a"]
        for name, other in (("precharge_y", "precharge_x"), ("precharge_b", "precharge_a"),
                            ("isolate_threshold", "isolate_data")):
            if (size[name].w, size[name].l, size[name].m) != (size[other].w, size[other].l, size[other].m):
                raise pcells.RuleError(f"{name} and {other} are drawn alike")
        foot_n = frame.nfet(foot.w, foot.l, foot.m, x=x + 0.145, join="li")
        pre_xy = frame.pfet(pre_x.w, pre_x.l, 2, x=x + 0.145, pitch=foot_n.pcell.pitch, pads={})
        for index, sd in enumerate(foot_n.sd_x):
            if index % 2:
                frame.strap("li", sd, 0.0, foot_n.top)
            else:
                nets["foot"].strap(sd, foot_n.bottom, foot_n.top)
        frame.strap("li", pre_xy.sd_x[1], pre_xy.bottom, HEIGHT)
        nets["x"].strap(pre_xy.sd_x[0], pre_xy.bottom, pre_xy.top)
        nets["y"].strap(pre_xy.sd_x[2], pre_xy.bottom, pre_xy.top)
        if pins:
            self._pin("CLK", foot_n.sd_x[2], GATE_ROW)
        last_gate = foot_n.gate_x[-1]
        x = foot_n.diff[2] + GAP

        # isolation: node (middle) up to its precharge, bank drains (ends) on their trunk
        iso = size["isolate_data"]
        for drain, node in (("threshold_drain", "b"), ("data_drain", "a")):
            iso_n = frame.nfet(iso.w, iso.l, iso.m, x=x + 0.145, pads={}, join="poly", pitch=TAPPED)
            pre = frame.pfet(pre_a.w, pre_a.l, 1, x=x + 0.145, pads={}, pitch=TAPPED)
            frame.strap("li", pre.sd_x[0], pre.bottom, HEIGHT)
            middle = iso_n.sd_x[1]
            frame.strap("li", middle, iso_n.strap_bottom, pre.strap_top)
            nets[node].strap(middle)
            nets[drain].strap(iso_n.sd_x[0]).strap(iso_n.sd_x[2])
            frame.wire("poly", last_gate, GATE_ROW - 0.165, iso_n.gate_x[0], GATE_ROW + 0.165)
            last_gate = iso_n.gate_x[-1]
            x = iso_n.diff[2] + GAP
        return x

    # ---- logic ---------------------------------------------------------------

    def _half(self, x, shutoff, latch):
        """One side of the comparator: a two-finger shut-off device under its
        latch pMOS, gates tied by poly, the contact past the second gate."""
        frame = self.frame
        n, p = self.size[shutoff], self.size[latch]
        if n.m != 2 or p.m != 1:
            raise pcells.RuleError(f"{shutoff} is drawn with two fingers and {latch} with one")
        nmos = frame.nfet(n.w, n.l, 2, x=x, pads={1: 0.20}, join="poly")
        pmos = frame.pfet(p.w, p.l, 1, x=x, pads={})
        out = nmos.sd_x[1]
        frame.strap("li", out, nmos.strap_bottom, pmos.strap_top)
        frame.strap("li", pmos.sd_x[0], pmos.bottom, HEIGHT)
        return {"pad": nmos.pads[0], "out": out, "sources": [nmos.sd_x[0], nmos.sd_x[2]],
                "right": max(nmos.diff[2], pmos.diff[2])}

    def _wide_inverter(self, x, n_name, p_name):
        """An inverter at the wide pitch whose pMOS source is a signal: source
        strap at x, centred gate contact, drain strap through the gate row."""
        frame = self.frame
        n, p = self.size[n_name], self.size[p_name]
        nmos = frame.nfet(n.w, n.l, 1, x=x, pitch=WIDE)
        pmos = frame.pfet(p.w, p.l, 1, x=x, pitch=WIDE, pads={})
        frame.strap("li", x, 0.0, nmos.top)
        drain = nmos.sd_x[1]
        frame.strap("li", drain, nmos.strap_bottom, pmos.strap_top)
        return Inverter(pad=nmos.pads[0], out=drain, source=x, left=nmos.diff[0],
                        right=max(nmos.diff[2], pmos.diff[2]), nmos=nmos, pmos=pmos)

    def _nor(self, x, input_a, input_b, mirror=False):
        """A NOR2 at the wide pitch. Input A drives the pMOS at VPWR, B the
        pMOS at the output. Unmirrored: nMOS [VGND] A [out] B [VGND], pMOS
        [VPWR] A [stack] B [out]; mirrored, B comes first."""
        frame = self.frame
        n_a, p_a = (self.size[name] for name in input_a)
        n_b, p_b = (self.size[name] for name in input_b)
        if (n_a.w, n_a.l) != (n_b.w, n_b.l) or (p_a.w, p_a.l) != (p_b.w, p_b.l):
            raise pcells.RuleError("a NOR2 is drawn with equal fingers on each side")
        nmos = frame.nfet(n_a.w, n_a.l, 2, x=x, pitch=WIDE)
        pmos = frame.pfet(p_a.w, p_a.l, 2, x=x, pitch=WIDE, pads={}, contacts=[True, False, True])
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


def _groups(units, start):
    groups = []
    for count in units:
        groups.append(list(range(start, start + 2 * count)))
        start += 2 * count
    return groups


