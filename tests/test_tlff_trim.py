# ------------------------------------------------------------------------------
# test_tlff_trim.py      margin trim sized as the TLFF bank and driver
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "egret__tlff_1.spice"
DECK      = ROOT / "benches" / "tlff_margin.sp"
WEIGHTS   = {"0": 1, "1": 3, "2": 4}


def devices(path):
    """Model, w, l and m of every transistor line, by lower-case name."""
    found = {}
    for line in path.read_text().splitlines():
        if not re.match(r"^x\S+\s", line, re.I) or "sky130_fd_pr__" not in line:
            continue
        fields = line.split()
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        values = dict(re.findall(r"\b(w|l|m)=(\S+)", line))
        found[fields[0].lower()] = (model, values["w"], values["l"], values.get("m", "1"))
    return found


@pytest.fixture(scope="module")
def cell():
    return devices(SCHEMATIC)


@pytest.fixture(scope="module")
def deck():
    return devices(DECK)


def test_bank_fingers_are_one_size(cell):
    names = [name for name in cell if re.match(r"x(data|threshold)\d$|xhalf$|xbalance$", name)]
    assert len(names) == 8
    assert len({cell[name][:3] for name in names}) == 1


def test_unit_is_two_fingers_and_one_driver(cell):
    for side in ("data", "threshold"):
        letter = side[0]
        for bit, units in WEIGHTS.items():
            assert float(cell[f"x{side}{bit}"][3]) == 2 * units
            assert float(cell[f"xdrive_{letter}{bit}_p"][3]) == units
    assert float(cell["xdrive_d0_n"][3]) == 1


def test_trim_fingers_match_bank_finger(cell, deck):
    finger = cell["xdata0"][:3]
    for name in ("xtrim_data", "xtrim_data_off", "xtrim_threshold", "xtrim_threshold_off"):
        assert deck[name][:3] == finger, name


def test_trim_driver_matches_bank_driver(cell, deck):
    for side in ("data", "threshold"):
        assert deck[f"xtrim_{side}_p"][:3] == cell["xdrive_d0_p"][:3]
        assert deck[f"xtrim_{side}_n"][:3] == cell["xdrive_d0_n"][:3]


def test_deck_scales_driver_by_units():
    # one driver multiple a unit, and a unit is two fingers
    assert "let drive = middle / 2" in DECK.read_text()
