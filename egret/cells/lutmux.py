# ------------------------------------------------------------------------------
# lutmux.py        4-to-1 LUT multiplexer
# ------------------------------------------------------------------------------

import math

from egret import pcells
from egret.cells.blocks import WIDE, Net, gate_bar, inverter, sizes
from egret.template import Frame, GATE_ROW, SITE_WIDTH, track_x

NAME = "egret__lutmux4_1"

DRAWN = {
    "sel0_n", "sel0_p", "sel1_n", "sel1_p",
    "in0_n", "in0_p", "in1_n", "in1_p", "in2_n", "in2_p", "in3_n", "in3_p",
    "pass0_n", "pass0_p", "pass1_n", "pass1_p", "pass2_n", "pass2_p", "pass3_n", "pass3_p",
    "low_n", "low_p", "high_n", "high_p", "out_n", "out_p",
}

# ==============================================================================
# Floorplan
# ==============================================================================

# met2 trunks: gate-row contacts drop to the lower ones, the pass pMOS
# contacts above the diffusion reach the upper ones
SELECT_LOW = 0.58
COMPLEMENT_LOW = 0.92
INNER = 1.40                 # m01, and mz beyond it
STAGE = 2.40                 # m23
SELECT_HIGH = 3.08
COMPLEMENT_HIGH = 3.42

# The pass pMOS sit higher than the template's and take their gate contacts
# above the diffusion, so their poly clears the nMOS contacts in the gate row.
PASS_BOTTOM = 2.42
PASS_REACH = 0.32
TOP_ROW = 3.38

GAP = 0.30                   # diffusion to diffusion between blocks
END = 0.145                  # contact centre to the diffusion's end
EDGE = 0.20                  # last diffusion to the cell's side
PIN_SPAN = (GATE_ROW - 0.30, GATE_ROW + 0.30)
OUTPUT_Y = 2.75
SELECT_PITCH = 0.78          # keeps the complement's vias clear of the select's


def lutmux4_1(kit="sky130"):
    return LutmuxDrawing(sizes(NAME), kit).draw()


class LutmuxDrawing:

    def __init__(self, size, kit="sky130"):
        if set(size) != DRAWN:
            extra, missing = sorted(set(size) - DRAWN), sorted(DRAWN - set(size))
            raise pcells.RuleError(f"the schematic and the drawing differ: not drawn {extra}, "
                                   f"not in the schematic {missing}")
        for level in ("pass0", "pass1", "pass2", "pass3", "low", "high"):
            if size[f"{level}_n"] != size["pass0_n"] or size[f"{level}_p"] != size["pass0_p"]:
                raise pcells.RuleError(f"{level} differs from pass0, whose size every pass device is drawn at")
        if any(value.m != 1 for value in size.values()):
            raise pcells.RuleError("every device of the multiplexer is one finger")
        self.size, self.kit = size, kit

    def draw(self):
        scratch = Frame(NAME, 100, self.kit)
        right = self._body(scratch)
        sites = math.ceil((right + EDGE) / SITE_WIDTH - 1e-9)
        frame = Frame(NAME, sites, self.kit)
        self._body(frame)
        return frame.finish()

    # ---- body ----------------------------------------------------------------

    def _body(self, frame):
        size = self.size
        self.frame = frame
        trunks = {name: Net(frame, name, y) for name, y in (
            ("S0_low", SELECT_LOW), ("s0_n_low", COMPLEMENT_LOW), ("S0_high", SELECT_HIGH),
            ("s0_n_high", COMPLEMENT_HIGH), ("m01", INNER), ("m23", STAGE))}

        # S0 and its complement
        x = self._select(frame, "S0", size["sel0_n"], size["sel0_p"], 0.30, trunks, "S0", "s0_n")

        # first level: A1 and A0 on m01, then A2 and A3 on m23
        x, middle = self._level_one(frame, x, ("A1", "in1"), ("A0", "in0"), trunks, swapped=False)
        trunks["m01"].strap(middle, along_x=False)
        x, middle = self._level_one(frame, x, ("A2", "in2"), ("A3", "in3"), trunks, swapped=True)
        trunks["m23"].strap(middle)
        for name in ("S0_low", "s0_n_low", "S0_high", "s0_n_high"):
            trunks[name].finish()

        # second level
        right_side = {name: Net(frame, name, y) for name, y in (
            ("S1_low", SELECT_LOW), ("s1_n_low", COMPLEMENT_LOW), ("S1_high", SELECT_HIGH),
            ("s1_n_high", COMPLEMENT_HIGH), ("mz", INNER))}
        r0 = x + GAP + END
        regions, columns = self._pass(frame, r0)
        trunks["m01"].strap(regions[0], along_x=False)
        right_side["mz"].strap(regions[1], along_x=False)
        trunks["m23"].strap(regions[2])
        right_side["s1_n_low"].pad(columns[0])
        self._top_pad(right_side["S1_high"], columns[0])
        right_side["S1_low"].pad(columns[1])
        self._top_pad(right_side["s1_n_high"], columns[1])
        x = regions[2] + END
        trunks["m01"].finish()
        trunks["m23"].finish()

        # output stage
        out = inverter(frame, x + GAP + END, size["out_n"], size["out_p"])
        right_side["mz"].pad(out.pad[0])
        track = self._track_near(out.out + 0.20)
        frame.via(out.out, OUTPUT_Y)
        frame.bar("met1", OUTPUT_Y, out.out, track_x(track), width=0.37)
        frame.pin("Z", track, OUTPUT_Y - 0.30, OUTPUT_Y + 0.30, "output")
        x = out.right

        # S1 and its complement
        x = self._select(frame, "S1", size["sel1_n"], size["sel1_p"], x + GAP, right_side, "S1", "s1_n")
        for net in right_side.values():
            net.finish()
        return x

    def _select(self, frame, pin, n, p, left, trunks, true, complement):
        """A select inverter with its gate contact on a pin track; the pin's
        met1 runs from the lower to the upper trunk of the select."""
        pitch = SELECT_PITCH
        pad_offset = pitch / 2 - 0.10
        track = math.ceil((left + END + pad_offset - SITE_WIDTH / 2) / SITE_WIDTH - 1e-9)
        source = track_x(track) - pad_offset
        stage = inverter(frame, source, n, p, pitch=pitch)
        pad = stage.pad[0]
        trunks[f"{true}_low"].pad(pad)
        trunks[f"{true}_high"].pad(pad)
        frame.pin(pin, track, *PIN_SPAN)
        trunks[f"{complement}_low"].strap(stage.out, stage.nmos.strap_bottom, stage.pmos.strap_top)
        trunks[f"{complement}_high"].strap(stage.out, stage.nmos.strap_bottom, stage.pmos.strap_top)
        return stage.right

    def _level_one(self, frame, x, left, right, trunks, swapped):
        """Input inverter, pass pair and input inverter. The left input is
        passed while S0 is high unless swapped."""
        size = self.size
        (left_pin, left_name), (right_pin, right_name) = left, right
        first = inverter(frame, x + GAP + END, size[f"{left_name}_n"], size[f"{left_name}_p"])
        self._input_pin(frame, left_pin, first.pad)
        regions, columns = self._pass(frame, first.right + GAP + END)
        second = inverter(frame, regions[2] + END + GAP + END, size[f"{right_name}_n"],
                          size[f"{right_name}_p"], mirror=True)
        self._input_pin(frame, right_pin, second.pad)
        gate_bar(frame, first.out, regions[0])
        gate_bar(frame, regions[2], second.out)

        # select contacts: nMOS in the gate row, pMOS above the pass pMOS
        on_high, on_low = (columns[1], columns[0]) if swapped else (columns[0], columns[1])
        trunks["S0_low"].pad(on_high)
        self._top_pad(trunks["s0_n_high"], on_high)
        trunks["s0_n_low"].pad(on_low)
        self._top_pad(trunks["S0_high"], on_low)
        return second.right, regions[1]

    def _pass(self, frame, r0):
        """Two pass gates in one nMOS and one pMOS diffusion, each gate
        contacted on its own. Every region is strapped from the nMOS to the
        pMOS; returns the regions' and the gates' x."""
        n, p = self.size["pass0_n"], self.size["pass0_p"]
        nmos = frame.nfet(n.w, n.l, 2, x=r0, pitch=WIDE, pads={0: 0.0, 1: 0.0})
        pmos = frame.pfet(p.w, p.l, 2, x=r0, pitch=WIDE, bottom=PASS_BOTTOM, gate="top",
                          reach=PASS_REACH, pads={0: 0.0, 1: 0.0})
        if abs(pmos.pads[0][1] - TOP_ROW) > 1e-6:
            raise pcells.RuleError(f"the pass pMOS contacts sit at {pmos.pads[0][1]} um, not {TOP_ROW}")
        for sd in nmos.sd_x:
            frame.strap("li", sd, nmos.strap_bottom, pmos.strap_top)
        return nmos.sd_x, nmos.gate_x

    def _top_pad(self, net, x):
        """A pass pMOS contact joined to an upper trunk by one met1 block,
        which leaves no notch between the contact's landing and the via."""
        frame = self.frame
        frame.wire("mcon", x - 0.085, TOP_ROW - 0.085, x + 0.085, TOP_ROW + 0.085)
        low, high = min(net.y, TOP_ROW), max(net.y, TOP_ROW)
        frame.wire("met1", x - 0.16, low - 0.13, x + 0.16, high + 0.145)
        net.landing(x)

    def _input_pin(self, frame, name, pad):
        pad_x, pad_y = pad
        track = self._track_near(pad_x)
        frame.via(pad_x, pad_y)
        frame.bar("met1", pad_y, pad_x, track_x(track), width=0.29)
        frame.pin(name, track, *PIN_SPAN)

    @staticmethod
    def _track_near(x):
        return round((x - SITE_WIDTH / 2) / SITE_WIDTH)
