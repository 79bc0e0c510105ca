# ------------------------------------------------------------------------------
# tech.py          SKY130 rules, layers and units for egret
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

# ==============================================================================
# Kit
# ==============================================================================

KIT = "sky130"


class UnknownKit(ValueError):
    pass


def load(kit=KIT):
    """Return the PDKMaster technology of the named kit."""
    if kit != KIT:
        raise UnknownKit(f"egret is drawn for {KIT} only, not {kit!r}")
    from c4m.pdk.sky130 import pdkmaster as sky130
    return sky130


# ==============================================================================
# Units
# ==============================================================================

DBU = 0.001
GRID = 0.005


def nm(value_um):
    """Micrometres to database units, which must lie on the manufacturing grid."""
    units = round(value_um / DBU)
    if units % round(GRID / DBU):
        raise ValueError(f"{value_um} um is off the {GRID} um grid")
    return units


def snap(value_um):
    return round(round(value_um / GRID) * GRID, 3)


def snap_up(value_um):
    steps = value_um / GRID
    whole = round(steps)
    if abs(steps - whole) > 1e-6 and steps > whole:
        whole += 1
    return round(whole * GRID, 3)


def box(x0, y0, x1, y1):
    return kdb.Box(nm(snap(min(x0, x1))), nm(snap(min(y0, y1))),
                   nm(snap(max(x0, x1))), nm(snap(max(y0, y1))))


# ==============================================================================
# GDS layers
# ==============================================================================

# drawing layers that PDKMaster names, plus the ones it leaves out
LAYERS = {
    "nwell":     (64, 20),
    "nwell_lbl": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_lbl": (64, 59),
    "pwell_pin": (122, 16),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "li":        (67, 20),
    "li_lbl":    (67, 5),
    "li_pin":    (67, 16),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "met1_lbl":  (68, 5),
    "met1_pin":  (68, 16),
    "via":       (68, 44),
    "met2":      (69, 20),
    "met2_lbl":  (69, 5),
    "met2_pin":  (69, 16),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "npc":       (95, 20),
    "hvtp":      (78, 44),
    "boundary":  (235, 4),
}


def layer(layout, name):
    """The layer index of a named GDS layer, whatever name PDKMaster gave it."""
    number, datatype = LAYERS[name]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and info.datatype == datatype:
            return index
    return layout.layer(number, datatype)


# ==============================================================================
# Rules
# ==============================================================================

@dataclass(frozen=True)
class Rules:
    diff_width: float
    diff_space: float
    implant_enclosure: float
    well_enclosure: float
    substrate_enclosure: float
    poly_width: float
    poly_space: float
    poly_diff_space: float
    gate_min_w: float
    sd_overhang: float
    poly_overhang: float
    contact_gate_space: float
    licon: float
    licon_space: float
    li_width: float
    li_space: float
    li_licon_end: float
    mcon: float
    mcon_space: float
    met1_width: float
    met1_space: float
    met1_mcon_side: float
    met1_mcon_end: float
    via: float
    via_space: float
    via_met_side: float
    via_met_end: float
    met2_width: float
    met2_space: float
    implant_width: float
    implant_space: float
    well_width: float
    # rules that PDKMaster's sky130 technology does not carry
    diff_licon_side: float = 0.04         # licon.5a
    diff_licon_end: float = 0.06          # licon.5c
    tap_licon_end: float = 0.12           # licon.7
    poly_licon_side: float = 0.05         # licon.8
    poly_licon_end: float = 0.08          # licon.8a
    polycont_diff_space: float = 0.19     # licon.14
    polycont_pdiff_space: float = 0.235   # licon.9 + psdm.5a
    npc_licon_enclosure: float = 0.10     # kit practice; licon.6 asks 0.045
    npc_width: float = 0.27               # npc.1
    npc_space: float = 0.27               # npc.2
    npc_difflicon_space: float = 0.09     # licon.4
    li_area: float = 0.0561               # li.6
    met1_area: float = 0.083              # m1.6
    met2_area: float = 0.0676             # m2.6
    tap_area: float = 0.07011             # nsd.10b, psd.10b
    poly_tap_space: float = 0.055         # poly.5
    hvtp_gate_enclosure: float = 0.18     # hvtp.3; c4m-pdk-sky130 gives every implant 0.07 of the gate


def rules(kit=KIT):
    """Read the rules that the kit's PDKMaster technology carries."""
    sky130 = load(kit)
    prims = sky130.tech.primitives
    difftap, poly = prims["difftap"], prims["poly"]
    licon, mcon, via = prims["licon"], prims["mcon"], prims["via"]
    gate = prims["nfet_01v8"].gate
    li, met1, met2 = prims["li"], prims["m1"], prims["m2"]
    return Rules(
        diff_width=difftap.min_width,
        diff_space=difftap.min_space,
        implant_enclosure=difftap.min_implant_enclosure[0].max(),
        well_enclosure=difftap.min_well_enclosure[0].max(),
        substrate_enclosure=difftap.min_substrate_enclosure.max(),
        poly_width=poly.min_width,
        poly_space=poly.min_space,
        poly_diff_space=_spacing(sky130.tech, difftap, poly),
        gate_min_w=gate.min_w,
        sd_overhang=gate.min_sd_width,
        poly_overhang=gate.min_polyactive_extension,
        contact_gate_space=gate.min_contactgate_space,
        licon=licon.width,
        licon_space=licon.min_space,
        li_width=li.min_width,
        li_space=li.min_space,
        li_licon_end=licon.min_top_enclosure[0].max(),
        mcon=mcon.width,
        mcon_space=mcon.min_space,
        met1_width=met1.min_width,
        met1_space=met1.min_space,
        met1_mcon_side=mcon.min_top_enclosure[0].min(),
        met1_mcon_end=mcon.min_top_enclosure[0].max(),
        via=via.width,
        via_space=via.min_space,
        via_met_side=via.min_bottom_enclosure[0].min(),
        via_met_end=via.min_bottom_enclosure[0].max(),
        met2_width=met2.min_width,
        met2_space=met2.min_space,
        implant_width=prims["nsdm"].min_width,
        implant_space=prims["nsdm"].min_space,
        well_width=prims["nwm"].min_width,
    )


def _spacing(tech, first, second):
    from pdkmaster.technology import primitive as prm
    for rule in tech.primitives.__iter_type__(prm.Spacing):
        pair = (set(rule.primitives1), set(rule.primitives2 or ()))
        if first in pair[0] | pair[1] and second in pair[0] | pair[1]:
            return rule.min_space
    raise LookupError(f"no spacing between {first.name} and {second.name}")
