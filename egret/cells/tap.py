# ------------------------------------------------------------------------------
# tap.py           well and substrate tap
# ------------------------------------------------------------------------------

from egret import pcells
from egret.template import (Frame, HEIGHT, HVTP_BAND, NPC_BAND, TAP_NTAP as NTAP,
                            TAP_PTAP as PTAP, WELL_TOP)


def tap_1(kit="sky130"):
    frame = Frame("egret__tap_1", 1, kit)
    x = frame.width / 2

    # taps
    for kind, (y0, y1) in (("ptap", PTAP), ("ntap", NTAP)):
        maker = pcells.ptap if kind == "ptap" else pcells.ntap
        frame.place(maker(frame.layout, round(y1 - y0, 3), kit=kit), x, y0)

    # straps to the rails
    frame.strap("li", x, 0.0, PTAP[1])
    frame.strap("li", x, NTAP[0], HEIGHT)

    # implants around the taps, bands elsewhere
    enclosure = 0.125
    bands = {
        "nsdm": [(-0.19, 0.19), (PTAP[1] + enclosure, 2.095), (NTAP[0] - enclosure, 3.89)],
        "psdm": [(0.19, PTAP[1] + enclosure), (2.095, NTAP[0] - enclosure), (3.89, WELL_TOP)],
        "hvtp": [HVTP_BAND],
        "npc": [NPC_BAND],
    }
    return frame.finish(bands)
