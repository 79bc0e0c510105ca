# ------------------------------------------------------------------------------
# buf.py           buffer cells
# ------------------------------------------------------------------------------

from egret.cells.blocks import GATE_ROW, gate_bar, inverter, sizes
from egret.template import Frame, track_x

NAME = "egret__buf_1"
STAGE_GAP = 0.30 + 2 * 0.145     # diffusion space plus both contact ends


def buf_1(kit="sky130"):
    size = sizes(NAME)
    frame = Frame(NAME, 5, kit)

    # stages
    first = inverter(frame, 0.45, size["stage_n"], size["stage_p"])
    second = inverter(frame, first.out + STAGE_GAP, size["out_n"], size["out_p"])

    # inner node
    gate_bar(frame, first.out, second.pad[0])

    # output
    frame.via(second.out, 2.90)
    frame.bar("met1", 2.90, second.out, track_x(4), width=0.29)
    frame.pin("X", 4, 2.60, 3.20, "output")

    # input
    pad_x, pad_y = first.pad
    frame.via(pad_x, pad_y)
    frame.bar("met1", pad_y, pad_x, track_x(1), width=0.29)
    frame.pin("A", 1, GATE_ROW - 0.30, GATE_ROW + 0.30)
    return frame.finish()
