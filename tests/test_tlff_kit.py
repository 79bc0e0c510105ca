# ------------------------------------------------------------------------------
# test_tlff_kit.py     energy stimulus and checks of the kit bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("tlff_kit", ROOT / "benches" / "tlff_kit.py")
kit = importlib.util.module_from_spec(specification)
specification.loader.exec_module(kit)
timing = kit.timing

VDD = 1.8
CORNER = kit.BenchCorner("tt_025C_1v80", "tt", VDD, 25, "* header\n.temp 25")
LIBERTY = (CASES / "kit_power.lib").read_text()
INVERTER = (CASES / "timing_inverter.spice").read_text()

# ==============================================================================
# Stimulus
# ==============================================================================


def test_each_data_bit_changes_in_a_tenth_of_the_cycles():
    assert kit.activity(True) == pytest.approx(0.10, rel=1e-6, abs=0)
    assert kit.activity(False) == 0.0
    for bit in range(3):
        levels = kit.data_levels(bit, True)
        assert levels[0] == levels[-1] == 1
        assert sum(levels[cycle] != levels[cycle - 1] for cycle in range(1, len(levels))) == 2


def test_data_changes_while_the_clock_is_low():
    text = kit.data_source("d0", "in_d0", kit.data_levels(0, True), VDD)
    times = [float(value) for value in re.search(r"pwl\((.*)\)", text).group(1).split()[0::2]]
    for time in times[1:]:
        phase = time % kit.PERIOD
        assert phase >= kit.CLOCK_FALL + kit.RAMP or phase < kit.CLOCK_RISE


def path(kind):
    if kind == "tlff":
        ports = ["CLK", "D0", "D1", "D2", "T0", "T1", "T2", "VGND", "VPWR", "Q", "QN"]
        return timing.Path("tlff", {"egret__tlff_1": ports}, {"egret__tlff_1": ".subckt egret__tlff_1\n.ends"})
    return timing.Path("kit", {"sky130_fd_sc_hd__and4_1": ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"],
                               "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]},
                       {"and4": "", "flop": ""})


@pytest.mark.parametrize("kind", ["tlff", "kit"])
def test_cells_and_drivers_draw_from_their_own_supplies(kind):
    text = kit.energy_deck(CORNER, path(kind), INVERTER, True)
    drivers = [line for line in text.splitlines() if line.startswith("xdrive_")]
    cells = [line for line in text.splitlines() if re.match(r"x(dut|gate|flop) ", line)]
    assert len(drivers) == (7 if kind == "tlff" else 5)
    assert all(" vdrv " in line and " vdut " not in line for line in drivers)
    assert cells and all(" vdut " in line and " vdrv " not in line for line in cells)
    assert "integ i(vdut)" in text and "integ i(vdrv)" in text


# ==============================================================================
# Energy from the measures
# ==============================================================================

def fake(output):
    def simulate(text, folder, name):
        return output
    return simulate


def measures(dut, drv, q_end=VDD):
    return f"charge_dut = {dut}\ncharge_drv = {drv}\nq_end = {q_end}\n"


def test_energy_per_cycle_by_hand(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "simulate", fake(measures(-2e-12, -0.5e-12)))
    figures = kit.energy(CORNER, path("tlff"), INVERTER, True, tmp_path)
    assert figures["cells"] == pytest.approx(2e-12 * VDD / 20, rel=1e-6, abs=0)
    assert figures["drivers"] == pytest.approx(0.5e-12 * VDD / 20, rel=1e-6, abs=0)
    assert figures["total"] == pytest.approx(2.5e-12 * VDD / 20, rel=1e-6, abs=0)


def test_charge_into_a_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "simulate", fake(measures(2e-12, -0.5e-12)))
    with pytest.raises(kit.BenchError, match="energy of"):
        kit.energy(CORNER, path("kit"), INVERTER, False, tmp_path)


def test_wrong_final_state_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "simulate", fake(measures(-2e-12, -0.5e-12, q_end=0.1)))
    with pytest.raises(kit.BenchError, match="Q ends"):
        kit.energy(CORNER, path("tlff"), INVERTER, True, tmp_path)


def test_missing_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "simulate", fake("charge_dut = -1e-12\nq_end = 1.8\n"))
    with pytest.raises(kit.BenchError, match="charge_drv"):
        kit.energy(CORNER, path("tlff"), INVERTER, True, tmp_path)


# ==============================================================================
# Liberty estimate
# ==============================================================================

def test_clock_pin_energy_by_hand():
    energy, capacitance = kit.input_energy(LIBERTY, "sky130_fd_sc_hd__dfxtp_1", "CLK", 0.06e-9)
    assert energy == pytest.approx((0.015 + 0.025) * 1e-12, rel=1e-6, abs=0)
    assert capacitance == pytest.approx(2e-15, rel=1e-6, abs=0)


def test_driver_energy_by_hand():
    assert kit.driver_energy(LIBERTY, 0.06e-9, 2e-15) == pytest.approx((0.007 + 0.002) * 1e-12, rel=1e-6, abs=0)


def test_idle_estimate_by_hand():
    # clock pin 0.010 + 0.020 pJ at 0.01 ns, C V^2 of 2 fF, driver 0.005 + 0.002 pJ at 2 fF
    estimate = kit.idle_estimate(LIBERTY, LIBERTY, VDD, 0.01e-9, 0.01e-9)
    assert estimate == pytest.approx(0.030e-12 + 2e-15 * VDD ** 2 + 0.007e-12, rel=1e-6, abs=0)


def test_pin_without_power_fails():
    with pytest.raises(kit.BenchError, match="internal_power|rise_power"):
        kit.input_energy(LIBERTY, "sky130_fd_sc_hd__nopower_1", "CLK", 0.06e-9)


def test_slew_outside_the_table_fails():
    with pytest.raises(kit.BenchError, match="outside the table"):
        kit.input_energy(LIBERTY, "sky130_fd_sc_hd__dfxtp_1", "CLK", 0.5e-9)


# ==============================================================================
# Second measurements
# ==============================================================================

def test_tolerance_just_inside_and_just_past():
    assert kit.within(1.199, 1.0, 0.2) and kit.within(0.801, 1.0, 0.2)
    assert not kit.within(1.201, 1.0, 0.2) and not kit.within(0.799, 1.0, 0.2)
    assert not kit.within(2.0, 1.0, 0.2) and not kit.within(0.5, 1.0, 0.2)
    with pytest.raises(kit.BenchError):
        kit.within(1.0, 0.0, 0.2)


def result(rising, clock_to_q):
    return {"case": timing.Case("x", "D0", rising), "clock_to_q": clock_to_q}


def test_slowest_by_edge_in_either_order():
    results = [result(True, 3e-10), result(True, 4e-10), result(False, 2e-10), result(False, 1e-10)]
    assert kit.slowest_by_edge(results) == {"rise": 4e-10, "fall": 2e-10}
    assert kit.slowest_by_edge(results[::-1]) == {"rise": 4e-10, "fall": 2e-10}


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert kit.main() == 1
    assert "not set" in capsys.readouterr().err


def checked_results(text, cell, slew, scale=1.0):
    """Searched cases whose clock-to-Q equals the Liberty's at the slew."""
    results = []
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        value = timing.interpolate(*timing.clock_to_q_table(text, cell, edge), slew * 1e9,
                                   timing.LOAD * 1e12) * 1e-9
        results.append({"case": timing.Case(edge, "D0", rising), "clock_to_q": value * scale,
                        "clock_slew": slew})
    return results


@pytest.mark.parametrize("kit_scale, tlff_scale, energy_scale, passes", [
    (1.0, 1.0, 1.0, True),
    (2.0, 1.0, 1.0, False),
    (1.0, 0.5, 1.0, False),
    (1.0, 1.0, 2.0, False),
])
def test_cross_checks_catch_a_factor_of_two(monkeypatch, tmp_path, capsys, kit_scale, tlff_scale,
                                            energy_scale, passes):
    import os
    own = (ROOT / kit.OWN_LIB).read_text()
    kit_text = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), kit.KIT_LIB).read_text()
    kit_results = checked_results(kit_text, "sky130_fd_sc_hd__dfxtp_1", 0.04e-9, kit_scale)
    tlff_results = checked_results(own, "egret__tlff_1", 0.2e-9, tlff_scale)
    estimate = kit.idle_estimate(own, kit_text, VDD, 0.6 * kit.RAMP, 0.04e-9)
    monkeypatch.setattr(kit, "characteriser_energy", lambda corner, slew, folder: 190e-15)
    energies = {"kit": {"idle": {"total": estimate * energy_scale}},
                "tlff": {"idle": {"cells": 190e-15}}}
    if passes:
        kit.cross_checks(CORNER, kit_results, tlff_results, energies, ROOT, tmp_path)
    else:
        with pytest.raises(kit.BenchError, match="second measurement"):
            kit.cross_checks(CORNER, kit_results, tlff_results, energies, ROOT, tmp_path)
    assert capsys.readouterr().out.count("check ") == 6
