# ------------------------------------------------------------------------------
# tapreach.py      distance from placed cells to the nearest tap
# ------------------------------------------------------------------------------

# Imports nothing from egret or klayout, because block/report.py runs it in
# OpenROAD's own Python.

LIMIT = 15.0   # um, diffusion to a tap of its well (LU.2, LU.3)


def farthest(x0, x1, taps):
    """The largest distance from a point of [x0, x1] to the nearest of taps."""
    if not taps:
        raise ValueError("no tap to measure from")
    taps = sorted(taps)
    points = [x0, x1] + [(left + right) / 2 for left, right in zip(taps, taps[1:])
                         if x0 < (left + right) / 2 < x1]
    return max(min(abs(point - tap) for tap in taps) for point in points)


def worst_reach(cells, taps, row_height):
    """Worst distance along the row from a tapless cell to a tap of its own
    row or of the neighbouring row that shares the well, over both wells.
    cells are (x0, x1, row y) and taps (x centre, row y), in um."""
    rows = {}
    for x, y in taps:
        rows.setdefault(round(y / row_height), []).append(x)
    worst = 0.0
    for x0, x1, y in cells:
        row = round(y / row_height)
        own = rows.get(row, [])
        for neighbour in (row - 1, row + 1):
            pool = own + rows.get(neighbour, [])
            if not pool:
                raise ValueError(f"the row at y = {y} um and its neighbour have no tap")
            worst = max(worst, farthest(x0, x1, pool))
    return worst
