# ------------------------------------------------------------------------------
# test_liberty.py      Liberty writer on hand-written results
# ------------------------------------------------------------------------------

import json
import pathlib
import re
import shutil

import pytest

from egret.char import function, liberty

CASES  = pathlib.Path(__file__).parent / "cases" / "char"
CORNER = "tt_025C_1v80"
CELLS  = ["egret__tlff_1", "egret__inv_1", "egret__tap_1"]


def results(tmp_path):
    """A copy of the hand-written results that a test may change."""
    folder = tmp_path / "char"
    shutil.copytree(CASES, folder)
    return folder


def edit(folder, cell, change):
    path = folder / CORNER / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def run(folder, out, corners=(CORNER,)):
    return liberty.main([*corners, "--cells", *CELLS, "--char", str(folder),
                         "--lef", "lef", "--schematics", "cells", "--out", str(out)])


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    assert run(CASES, out) == 0
    return (out / f"egret__{CORNER}.lib").read_text()


@pytest.fixture(scope="module")
def library(text):
    return liberty.read(text)


# ==============================================================================
# Output
# ==============================================================================

def test_header_names_the_generators(text):
    head = "\n".join(text.splitlines()[:2])
    assert "python -m egret.char," in head and "python -m egret.char.liberty" in head
    assert "Do not edit" in head


def test_same_input_gives_the_same_bytes(tmp_path, text):
    assert run(CASES, tmp_path) == 0
    assert (tmp_path / f"egret__{CORNER}.lib").read_text() == text


def test_braces_balance(text):
    body = re.sub(r'"[^"]*"|/\*.*?\*/', "", text, flags=re.S)
    depth = 0
    for character in body:
        depth += {"{": 1, "}": -1}.get(character, 0)
        assert depth >= 0
    assert depth == 0


def tables(group):
    for child in group.groups:
        if any(name == "values" for name, _ in child.complex):
            yield child
        yield from tables(child)


def test_every_table_has_its_count_of_values(library):
    found = list(tables(library))
    assert len(found) > 40
    for table in found:
        rows = table.values("values")
        if table.name == "scalar":
            assert rows == [[rows[0][0]]]
            continue
        first = table.values("index_1")[0]
        if any(name == "index_2" for name, _ in table.complex):
            second = table.values("index_2")[0]
            assert len(rows) == len(first) and all(len(line) == len(second) for line in rows)
        else:
            assert len(rows) == 1 and len(rows[0]) == len(first)
        for line in rows:
            [float(value) for value in line]


def test_conditions_and_units(library):
    assert library.name == "egret__tt_025C_1v80"
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["leakage_power_unit"] == "1nW"
    assert library.attributes["nom_voltage"] == "1.8"
    assert library.attributes["slew_upper_threshold_pct_rise"] == "80"
    conditions = library.find("operating_conditions", CORNER)[0]
    assert conditions.attributes["temperature"] == "25"
    maps = {arguments[0]: arguments[1] for name, arguments in library.complex if name == "voltage_map"}
    assert maps == {"VPWR": "1.8", "VGND": "0", "VPB": "1.8", "VNB": "0"}


def test_area_is_that_of_the_lef(library):
    areas = {cell.name: cell.attributes["area"] for cell in library.find("cell")}
    assert areas == {"egret__tlff_1": "208.3248", "egret__inv_1": "5.6304", "egret__tap_1": "1.8768"}


def test_supply_pins_follow_the_schematic(library):
    supplies = {cell.name: [pin.name for pin in cell.find("pg_pin")] for cell in library.find("cell")}
    assert supplies["egret__inv_1"] == ["VPWR", "VGND", "VPB", "VNB"]
    assert supplies["egret__tlff_1"] == ["VPWR", "VGND"]
    tap = library.find("cell", "egret__tap_1")[0]
    assert tap.attributes["dont_use"] == "true" and not tap.find("pin")


def test_flip_flop_takes_the_generated_next_state(library):
    flop = library.find("cell", "egret__tlff_1")[0].find("ff")[0]
    assert flop.arguments == ["IQ", "IQN"]
    assert flop.attributes["clocked_on"] == "CLK"
    assert flop.attributes["next_state"] == function.tlff_next_state()


def test_one_point_constraint_is_scalar(library):
    pin = library.find("cell", "egret__tlff_1")[0].find("pin", "T0")[0]
    kinds = [timing.attributes["timing_type"] for timing in pin.find("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    assert pin.find("timing")[0].find("rise_constraint")[0].name == "scalar"


@pytest.mark.parametrize("value, written", [
    (0.0000123456789, "0.0000123457"), (-0.0, "0"), (1.5, "1.5"), (100, "100"),
    (208.3248, "208.325"), (-0.0705, "-0.0705"), (12345678.0, "12345700"),
])
def test_numbers_keep_six_digits(value, written):
    assert liberty.number(value) == written


# ==============================================================================
# Failures
# ==============================================================================

def fails(folder, tmp_path, capsys, message, corners=(CORNER,)):
    out = tmp_path / "lib"
    assert run(folder, out, corners) == 1
    assert not out.exists() or not any(out.iterdir())
    assert message in capsys.readouterr().err


def test_missing_result_fails(tmp_path, capsys):
    folder = results(tmp_path)
    (folder / CORNER / "egret__inv_1.json").unlink()
    fails(folder, tmp_path, capsys, "there is no result")


def test_missing_corner_writes_no_other_corner(tmp_path, capsys):
    fails(results(tmp_path), tmp_path, capsys, "ss_100C_1v60", corners=(CORNER, "ss_100C_1v60"))


def test_garbled_result_fails(tmp_path, capsys):
    folder = results(tmp_path)
    path = folder / CORNER / "egret__tlff_1.json"
    path.write_text(path.read_text()[:500])
    fails(folder, tmp_path, capsys, "is no JSON")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("cell_leakage"), "no field 'cell_leakage'"),
    (lambda data: data["timing"][0].pop("cell_fall"), "no field 'cell_fall'"),
    (lambda data: data["pins"][1]["capacitance"].pop("rise"), "no field 'rise'"),
    (lambda data: data["timing"][0]["cell_rise"].pop(), "is not 5 by 5"),
    (lambda data: data.update(vdd=1.6), "vdd 1.6 is not 1.8"),
    (lambda data: data.update(area_um2=208.0), "differs from the LEF"),
    (lambda data: data["ff"].update(next_state="D0"), "differs from the generated"),
])
def test_bad_field_fails(tmp_path, capsys, change, message):
    folder = results(tmp_path)
    edit(folder, "egret__tlff_1", change)
    fails(folder, tmp_path, capsys, message)


def test_pins_must_match_the_schematic(tmp_path, capsys):
    folder = results(tmp_path)
    edit(folder, "egret__inv_1", lambda data: data["pins"][0].update(name="B"))
    fails(folder, tmp_path, capsys, "differ from the schematic")


def test_equal_next_state_in_another_form_passes(tmp_path):
    folder = results(tmp_path)
    swapped = " | ".join(reversed(function.tlff_next_state().split(" | ")))
    edit(folder, "egret__tlff_1", lambda data: data["ff"].update(next_state=swapped))
    assert run(folder, tmp_path / "lib") == 0


def test_reader_rejects_stray_text():
    with pytest.raises(liberty.LibertyError, match="line 2"):
        liberty.read('library (x) {\n  area 3;\n}\n')
    with pytest.raises(liberty.LibertyError):
        liberty.read('library (x) {\n  cell (y) {\n}\n')


# ==============================================================================
# Physical cells
# ==============================================================================

@pytest.mark.parametrize("cell", ["egret__fill_1", "egret__fill_8"])
def test_filler_is_a_physical_cell_without_result(tmp_path, cell):
    out = tmp_path / "lib"
    assert liberty.main([CORNER, "--cells", *CELLS, cell, "--char", str(CASES), "--lef", "lef",
                         "--schematics", "cells", "--out", str(out)]) == 0
    group = liberty.read((out / f"egret__{CORNER}.lib").read_text()).find("cell", cell)[0]
    assert group.attributes["dont_use"] == "true" and not group.find("pin")
    assert sorted(pin.name for pin in group.find("pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]


def test_a_cell_with_no_signal_that_is_not_physical_is_left_out(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy("cells/egret__fill_1.spice", tmp_path / "cells" / "egret__spare_1.spice")
    (tmp_path / "lef").mkdir()
    lef_text = pathlib.Path("lef/egret__fill_1.lef").read_text().replace("egret__fill_1", "egret__spare_1")
    (tmp_path / "lef" / "egret__spare_1.lef").write_text(lef_text)
    text = liberty.build_library(CORNER, ["egret__spare_1"], CASES, tmp_path / "lef", tmp_path / "cells")
    assert "egret__spare_1" not in text
