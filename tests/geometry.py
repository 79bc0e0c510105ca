# ------------------------------------------------------------------------------
# geometry.py      read devices back from drawn shapes
# ------------------------------------------------------------------------------

import klayout.db as kdb

from egret import tech


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


def gates(cell):
    """Each gate as (w, l, kind): poly over diffusion, w across the channel."""
    diff = region(cell, "diff")
    poly = region(cell, "poly")
    psdm = region(cell, "psdm")
    found = []
    for polygon in (poly & diff).each():
        box = polygon.bbox()
        length, width = box.width() * tech.DBU, box.height() * tech.DBU
        kind = "pfet" if not (psdm & kdb.Region(box)).is_empty() else "nfet"
        found.append((round(width, 3), round(length, 3), kind))
    return sorted(found)
