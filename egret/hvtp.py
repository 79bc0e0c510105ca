# ------------------------------------------------------------------------------
# hvtp.py          hvtp.3: hvtp encloses each pfet gate that it marks by 0.18 um
# ------------------------------------------------------------------------------

"""The kit's rule hvtp.3 asks that hvtp enclose each pfet gate that it marks
by 0.18 um. Neither of the decks that signoff runs checks it: the kit's KLayout
deck carries hvtp.1 and hvtp.2 only, and Magic's rules carry hvtp.4. This check
stands in for it on every drawn cell, on the PCell gallery and on the routed
block:

    python -m egret.hvtp FILE.gds [FILE.gds ...]

A pfet gate is diffusion (65/20) under poly (66/20) inside the n-well (64/20).
A gate that hvtp (78/44) touches is marked by it, and fails where hvtp covers
it only in part or ends less than 0.18 um from it. A file that can't be read,
or that has no single top cell, fails, and so does a run in which no file has a
pfet gate, because then nothing was judged.
"""

import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from egret import tech

RULE = "hvtp.3"
ENCLOSURE = 0.18   # um
SHOWN = 3          # places printed for each file


class CheckError(RuntimeError):
    pass


@dataclass
class Result:
    name: str
    gates: int
    places: list = field(default_factory=list)

    def line(self):
        if not self.places:
            count = f"{self.gates} pfet gate{'' if self.gates == 1 else 's'}"
            judged = f"{count}, clean" if self.gates else "no pfet gate"
            return f"{self.name}: {RULE}: {judged}"
        shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in self.places[:SHOWN])
        more = len(self.places) - SHOWN
        tail = f" and {more} more" if more > 0 else ""
        return (f"{self.name}: {RULE}: {len(self.places)} of 'hvtp encloses a pfet gate "
                f"by {ENCLOSURE} um' at {shown}{tail}")


def _region(cell, name):
    layout = cell.layout()
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def check_cell(cell, name=None):
    """Gates and failing places of one cell, flattened; places in um."""
    dbu = cell.layout().dbu
    gates = _region(cell, "diff") & _region(cell, "poly") & _region(cell, "nwell")
    hvtp = _region(cell, "hvtp")
    marked = gates.interacting(hvtp)
    places = []
    for pair in hvtp.enclosing_check(marked, round(ENCLOSURE / dbu)).each():
        box = pair.bbox()
        places.append((box.center().x * dbu, box.center().y * dbu))
    for piece in (marked - hvtp).each():
        box = piece.bbox()
        places.append((box.center().x * dbu, box.center().y * dbu))
    places.sort()
    return Result(name or cell.name, gates.count(), places)


def check_file(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:   # klayout raises its own RuntimeError kinds
        raise CheckError(f"{path}: can't be read: {error}") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, not one")
    return check_cell(tops[0])


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m egret.hvtp FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed, judged = False, 0
    for path in paths:
        try:
            result = check_file(path)
        except CheckError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        judged += result.gates
        failed = failed or bool(result.places)
        print(("FAIL " if result.places else "pass ") + result.line())
    if judged == 0:
        print(f"FAIL {RULE}: no file has a pfet gate, so nothing was judged")
        failed = True
    print(f"{RULE}: {'FAIL' if failed else 'pass'} on {len(paths)} files, {judged} pfet gates")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
