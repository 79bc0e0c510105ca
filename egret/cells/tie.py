# ------------------------------------------------------------------------------
# tie.py           tie-high and tie-low cell
# ------------------------------------------------------------------------------

from egret.cells.blocks import DOGLEG, LI, li_drop, sizes
from egret.template import Frame, GATE_ROW, HEIGHT, track_x

NAME = "egret__tie_1"


def tie_1(kit="sky130"):
    size = sizes(NAME)
    low, high = size["low"], size["high"]
    frame = Frame(NAME, 4, kit)
    source_n, shared, source_p = 0.45, 0.93, 1.41

    # LO pull-down on the left, HI pull-up on the right, drains in one column
    nmos = frame.nfet(low.w, low.l, x=source_n, pads={0: -DOGLEG})
    pmos = frame.pfet(high.w, high.l, x=shared, pads={0: DOGLEG})
    frame.strap("li", source_n, 0.0, nmos.top)
    frame.strap("li", source_p, pmos.bottom, HEIGHT)

    # LO: drain over to the pull-up's gate
    lo_y = nmos.bottom + LI / 2 + 0.02
    frame.strap("li", shared, lo_y - LI / 2, nmos.top)
    pad_p = pmos.pads[0]
    frame.bar("li", lo_y, shared, pad_p[0])
    li_drop(frame, pad_p[0], lo_y - LI / 2, pad_p[1])

    # HI: drain over to the pull-down's gate
    hi_y = pmos.top - LI / 2 - 0.02
    frame.strap("li", shared, pmos.bottom, hi_y + LI / 2)
    pad_n = nmos.pads[0]
    frame.bar("li", hi_y, pad_n[0], shared)
    li_drop(frame, pad_n[0], pad_n[1], hi_y + 0.30)

    # pins
    frame.via(pad_n[0], hi_y + 0.30)
    frame.bar("met1", hi_y + 0.30, pad_n[0], track_x(1), width=0.29)
    frame.pin("HI", 1, hi_y, hi_y + 0.60, "output")
    frame.via(pad_p[0], lo_y)
    frame.bar("met1", lo_y, pad_p[0], track_x(3), width=0.37)
    frame.pin("LO", 3, lo_y - 0.30, lo_y + 0.30, "output")
    return frame.finish()
