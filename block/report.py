# ------------------------------------------------------------------------------
# report.py        area, wire length and slack of the routed block
# ------------------------------------------------------------------------------

import os
import sys

from openroad import Design, Tech

sys.path.insert(0, os.environ["EGRET_ROOT"])
from egret import tapreach  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

root = os.environ["EGRET_ROOT"]
tech = Tech()
design = Design(tech)
design.readDb(os.environ["BLOCK_ODB"])
block = design.getBlock()
units = block.getDbUnitsPerMicron()


def tcl(command):
    """A Tcl command's result; an error of the command ends the report."""
    code = design.evalTclString(f"catch {{{command}}} egret_result")
    result = design.evalTclString("set egret_result")
    if code.strip() != "0":
        sys.exit(f"report.py: {command}: {result}")
    return result


# ==============================================================================
# Area
# ==============================================================================

def area(box):
    return box.dx() * box.dy() / units / units


cells, cell_area, tap_area = 0, 0.0, 0.0
tapless, taps = [], []
for inst in block.getInsts():
    master = inst.getMaster()
    kind = master.getType()
    size = master.getWidth() * master.getHeight() / units / units
    x, y = (value / units for value in inst.getLocation())
    width = master.getWidth() / units
    if kind == "CORE_SPACER":
        continue
    if kind == "CORE_WELLTAP":
        tap_area += size
        taps.append((x + width / 2, y))
        continue
    cells += 1
    cell_area += size
    # a cell with body pins has no taps of its own
    if master.findMTerm("VPB"):
        tapless.append((x, x + width, y))
core_area = area(block.getCoreArea())
row_height = block.getRows()[0].getSite().getHeight() / units
tap_reach = tapreach.worst_reach(tapless, taps, row_height)

# ==============================================================================
# Wires
# ==============================================================================

wire_length = sum(net.getWire().getLength() for net in block.getNets()
                  if net.getSigType() in ("SIGNAL", "CLOCK") and net.getWire()) / units

# ==============================================================================
# Slack at every corner
# ==============================================================================

tcl(f"define_corners {' '.join(CORNERS)}")
for corner in CORNERS:
    tcl(f"read_liberty -corner {corner} {root}/lib/egret__{corner}.lib")
tcl(f"read_sdc {os.environ['BLOCK_SDC']}")
tcl(f"read_spef {os.environ['BLOCK_SPEF']}")
tcl("set_propagated_clock [all_clocks]")

rows = [("design", block.getName()),
        ("die_area_um2", f"{area(block.getDieArea()):.2f}"),
        ("core_area_um2", f"{core_area:.2f}"),
        ("cells", f"{cells}"),
        ("cell_area_um2", f"{cell_area:.2f}"),
        ("tap_area_um2", f"{tap_area:.2f}"),
        ("utilisation_pct", f"{100 * (cell_area + tap_area) / core_area:.1f}"),
        ("tap_reach_um", f"{tap_reach:.2f}"),
        ("wire_length_um", f"{wire_length:.1f}")]
for corner in CORNERS:
    for check, sense in (("setup", "max"), ("hold", "min")):
        slack = float(tcl(f"sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene {corner}] {sense}]"))
        rows.append((f"{check}_slack_ns.{corner}", f"{slack:.3f}"))

with open(os.environ["BLOCK_REPORT"], "w") as report:
    for name, value in rows:
        report.write(f"{name:<28} {value}\n")

if tap_reach > tapreach.LIMIT:
    sys.exit(f"report.py: a cell lies {tap_reach:.2f} um along its row from a tap, over {tapreach.LIMIT}")
