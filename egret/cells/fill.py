# ------------------------------------------------------------------------------
# fill.py          filler cells
# ------------------------------------------------------------------------------

from egret.template import Frame


def filler(sites):
    def draw(kit="sky130"):
        return Frame(f"egret__fill_{sites}", sites, kit).finish()
    draw.__name__ = f"fill_{sites}"
    return draw


fill_1 = filler(1)
fill_2 = filler(2)
fill_4 = filler(4)
fill_8 = filler(8)
