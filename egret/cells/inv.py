# ------------------------------------------------------------------------------
# inv.py           inverter cells
# ------------------------------------------------------------------------------

from egret.template import Frame, HEIGHT, track_x

N_WIDTH = 0.64
P_WIDTH = 1.00


def inv_1(kit="sky130"):
    frame = Frame("egret__inv_1", 3, kit)
    source, drain = 0.45, 0.93

    # devices
    nmos = frame.nfet(N_WIDTH, x=source, pads={0: -0.10})
    pmos = frame.pfet(P_WIDTH, x=source, pads={})

    # supplies
    frame.strap("li", source, 0.0, nmos.top)
    frame.strap("li", source, pmos.bottom, HEIGHT)

    # output
    frame.strap("li", drain, nmos.strap_bottom, pmos.strap_top)
    frame.via(drain, 2.90)
    frame.bar("met1", 2.90, drain, track_x(2), width=0.29)
    frame.pin("Y", 2, 2.60, 3.20, "output")

    # input
    pad_x, pad_y = nmos.pads[0]
    frame.via(pad_x, pad_y)
    frame.bar("met1", pad_y, pad_x, track_x(1), width=0.29)
    frame.pin("A", 1, 1.60, 2.20)
    return frame.finish()
