# ------------------------------------------------------------------------------
# test_gallery.py  PCell gallery list, drawing, schematic and config
# ------------------------------------------------------------------------------

import collections
import pathlib
import tomllib

import pytest

from egret import gallery, tech
from geometry import gates

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gallery.toml"


@pytest.fixture(scope="module")
def entries():
    return gallery.load(CASES)


@pytest.fixture(scope="module")
def drawn(entries):
    return {name: gallery.draw_gallery(name, members)
            for name, members in gallery.cells(entries).items()}


def write(tmp_path, text):
    path = tmp_path / "list.toml"
    path.write_text(text)
    return path


# ==============================================================================
# List
# ==============================================================================

GOOD = '''
[[gallery]]
name = "mos"
[[gallery.entry]]
id    = "M1"
pcell = "nfet"
w     = 0.42
'''


@pytest.mark.parametrize("text, message", [
    ("[[gallery]\nname = 'mos'", "list.toml"),
    (GOOD + "extra = 1\n", "takes no"),
    ("[other]\nkey = 1\n", "unknown keys"),
    ("", "no \\[\\[gallery\\]\\]"),
    (GOOD.replace('name = "mos"', 'name = "Mos"'), "lower-case"),
    (GOOD.replace('"M1"', '"m1"'), "upper-case"),
    (GOOD.replace('"nfet"', '"nfet_lvt"'), "unknown PCell"),
    (GOOD.replace("w     = 0.42", "l = 0.15"), "needs"),
    (GOOD + GOOD.split("[[gallery]]")[1].split('name = "mos"')[1], "twice"),
    (GOOD + 'miss = "a"\nrefused = "li.3"\n', "either"),
    (GOOD + "copies = 0\n", "copies"),
    (GOOD + "copies = 9\n", "copies"),
    (GOOD.replace('"nfet"', '"ptap"').replace("w     = 0.42", "length = 0.5\nring = {width = 0.29}"),
     "devices only"),
    (GOOD + "ring = {kind = 'ptap'}\n", "only a width"),
])
def test_garbled_list_fails(tmp_path, text, message):
    with pytest.raises(gallery.GalleryError, match=message):
        gallery.load(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(gallery.GalleryError):
        gallery.load(tmp_path / "absent.toml")


def test_list_spans_every_option(entries):
    seen = collections.defaultdict(set)
    defaults = {"gate": "top", "join": None, "bar_side": "pads", "kind": "ptap", "top": "met1",
                "bottom": "li", "along_x": False, "half": False, "half_first": False}
    for entry in entries:
        for key, default in defaults.items():
            if key in gallery.KEYS[entry.pcell]:
                seen[(entry.pcell, key)].add(entry.params.get(key, default))
        if entry.ring:
            seen[("ring", entry.pcell)].add(True)
        if entry.drain:
            seen[("drain", entry.pcell)].add(entry.drain.get("top"))
    for pcell in ("nfet", "pfet_hvt"):
        assert seen[(pcell, "gate")] >= {"top", "bottom", None}, pcell
        assert seen[(pcell, "join")] >= {"li", "poly", None}, pcell
    assert seen[("nfet", "bar_side")] >= {"pads", "far"}
    assert seen[("nbank", "bar_side")] >= {"pads", "far"}
    assert seen[("nbank", "gate")] >= {"top", "bottom"}
    assert seen[("nbank", "half")] >= {True, False}
    assert seen[("nbank", "half_first")] >= {True, False}
    assert seen[("guard_ring", "kind")] >= {"ptap", "ntap"}
    assert seen[("via_stack", "top")] >= {"met1", "met2"}
    assert seen[("via_stack", "bottom")] >= {"li", "met1"}
    assert seen[("via_stack", "along_x")] >= {True, False}
    assert seen[("ring", "nfet")] and seen[("ring", "pfet_hvt")]
    assert seen[("drain", "nfet")] >= {"met2"}
    pair = [entry for entry in entries if entry.pcell == "pfet_hvt" and entry.ring and not entry.refused]
    assert any(entry.copies == 2 for entry in pair)


def test_a_miss_gets_a_cell_of_its_own(tmp_path):
    entries = gallery.load(write(tmp_path, GOOD + 'miss = "spacing"\n'))
    assert list(gallery.cells(entries)) == ["egret__gallery_mos_m1"]


def test_refused_entries_are_refused(entries):
    gallery.check_refused(entries)


@pytest.mark.parametrize("reach, rule, message", [
    (0.355, "li.3", "drawn"),
    (0.30, "licon.14", "not licon.14"),
])
def test_refusal_that_does_not_happen_fails(tmp_path, reach, rule, message):
    text = GOOD + f'refused = "{rule}"\nl = 0.15\nfingers = 5\ngate = "top"\nreach = {reach}\njoin = "li"\n'
    listed = gallery.load(write(tmp_path, text.replace("0.42", "2.0")))
    with pytest.raises(gallery.GalleryError, match=message):
        gallery.check_refused(listed)


# ==============================================================================
# Nets from the list
# ==============================================================================

def test_series_regions_alternate_over_contacts_only():
    assert gallery.region_nets([True, False, True], "M") == ["M_S", "M_n1", "M_D"]
    assert gallery.region_nets([True, True, True], "M") == ["M_S", "M_D", "M_S"]


def test_unjoined_fingers_without_contact_float():
    params = {"fingers": 3, "gate": "top", "reach": 0.3, "pads": {2: 0.0}}
    assert gallery.gate_nets(params, "M") == ["M_g0", "M_g1", "M_G"]
    joined = dict(params, join="poly", groups=[[0], [1, 2]])
    assert gallery.gate_nets(joined, "M") == ["M_g0", "M_G", "M_G"]


def test_bank_groups_put_the_half_device_first_or_last():
    assert gallery.bank_groups([1, 3], True, True) == [[1, 2], [3, 4, 5, 6, 7, 8], [0]]
    assert gallery.bank_groups([1, 3], True, False) == [[0, 1], [2, 3, 4, 5, 6, 7], [8]]
    assert gallery.bank_groups([3, 1], False, False) == [[0, 1, 2, 3, 4, 5], [6, 7]]


# ==============================================================================
# Drawing against the list
# ==============================================================================

def test_schematic_devices_equal_the_drawn_gates(entries, drawn):
    kinds = {"nfet_01v8": "nfet", "pfet_01v8_hvt": "pfet"}
    for name, members in gallery.cells(entries).items():
        listed = sorted((device[6], device[7], kinds[device[1]])
                        for entry in members for device in gallery.devices(entry))
        assert gates(drawn[name][1]) == listed, name


def test_labels_are_the_ports(entries, drawn):
    for name, members in gallery.cells(entries).items():
        layout, top = drawn[name]
        labels = set()
        for metal in ("met1_lbl", "met2_lbl"):
            for shape in top.shapes(tech.layer(layout, metal)).each():
                labels.add(shape.text_string)
        assert labels == set(gallery.ports(members)), name


def test_schematic_lists_every_port_once(entries):
    for name, members in gallery.cells(entries).items():
        text = gallery.schematic(name, members, "list")
        header = next(line for line in text.splitlines() if line.startswith(".subckt"))
        names = header.split()[2:]
        assert len(names) == len(set(names)) == len(gallery.ports(members))


def test_config_has_the_gallery_cells(entries):
    configured = tomllib.loads((ROOT / "signoff" / "egret.toml").read_text())
    found = [cell for cell in configured.get("cell", []) if cell["name"].startswith(gallery.PREFIX)]
    assert found == tomllib.loads(gallery.config(entries))["cell"]


def test_every_miss_has_its_pending_row(entries):
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith("egret:") and gallery.PREFIX in line.split()[0]]
    misses = [entry.cell for entry in entries if entry.miss]
    assert sorted(row.split(":")[2].split("/")[0] for row in rows) == sorted(misses)
