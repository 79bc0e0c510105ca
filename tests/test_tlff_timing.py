# ------------------------------------------------------------------------------
# test_tlff_timing.py  parsing and search of the timing bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("tlff_timing", ROOT / "benches" / "tlff_timing.py")
timing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(timing)

VDD = 1.8
RISE = timing.Case("D0 rise", "D0", True)
FALL = timing.Case("D0 fall", "D0", False)


# ==============================================================================
# Measure parsing
# ==============================================================================

OUTPUT = """
  Measurements for Transient Analysis

Error: measure  q_1  when(WHEN) : out of interval
 .meas tran q_1 when v(q_1)=0.9 rise=1 td=5e-09 failed!
clk_0               =   5.04000e-09
q_0                 =   5.40000e-09
qend_0              =   1.799000e+00
"""


def test_values_and_an_allowed_failure():
    values = timing.parse(OUTPUT, ["clk_0", "q_0", "qend_0"], ["q_1"])
    assert values == {"clk_0": 5.04e-9, "q_0": 5.4e-9, "qend_0": 1.799, "q_1": None}


def test_missing_measure_fails():
    with pytest.raises(timing.BenchError, match="expected one result of data_0, found 0"):
        timing.parse(OUTPUT, ["clk_0", "data_0"])


def test_missing_optional_measure_fails():
    with pytest.raises(timing.BenchError, match="expected one result of q_2"):
        timing.parse(OUTPUT, ["clk_0"], ["q_2"])


def test_failed_required_measure_fails():
    with pytest.raises(timing.BenchError, match="the measure q_1 failed"):
        timing.parse(OUTPUT, ["q_1"])


def test_garbled_value_fails():
    with pytest.raises(timing.BenchError, match="cannot read clk_0"):
        timing.parse("clk_0 = 5.0e-9x\n", ["clk_0"])


def test_repeated_measure_fails():
    with pytest.raises(timing.BenchError, match="found 2"):
        timing.parse("clk_0 = 1e-9\nclk_0 = 2e-9\n", ["clk_0"])


@pytest.mark.parametrize("line", ["Error: no such vector v(q_9)",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Fatal error in the model"])
def test_other_error_lines_fail(line):
    with pytest.raises(timing.BenchError, match="ngspice reported"):
        timing.parse(OUTPUT + line + "\n", ["clk_0"])


# ==============================================================================
# Search arithmetic
# ==============================================================================

def test_pushout_just_inside_and_just_past():
    assert timing.passes(RISE, 1.0999e-10, 1.79, 1e-10, VDD)
    assert not timing.passes(RISE, 1.1001e-10, 1.79, 1e-10, VDD)


def test_settling_within_a_tenth_of_the_rail():
    assert not timing.passes(RISE, 1e-10, 0.9 * VDD - 1e-3, 1e-10, VDD)
    assert timing.passes(RISE, 1e-10, 0.9 * VDD + 1e-3, 1e-10, VDD)
    assert timing.passes(FALL, 1e-10, 0.1 * VDD - 1e-3, 1e-10, VDD)
    assert not timing.passes(FALL, 1e-10, 0.1 * VDD + 1e-3, 1e-10, VDD)


def test_no_transition_fails():
    assert not timing.passes(RISE, None, 1.8, 1e-10, VDD)


@pytest.mark.parametrize("late, early", [(True, True), (False, False), (True, False)])
def test_bracket_that_does_not_bracket_fails(late, early):
    with pytest.raises(timing.BenchError, match="do not bracket"):
        timing.check_bracket(late, early)


def test_bracket_that_brackets():
    timing.check_bracket(False, True)


def test_narrow_keeps_the_failing_and_passing_ends():
    assert timing.narrow((-100.0, 300.0), True) == (-100.0, 100.0)
    assert timing.narrow((-100.0, 300.0), False) == (100.0, 300.0)


def test_step_count():
    assert timing.steps(2.3e-9) == 11
    assert timing.steps(2048e-12) == 10
    assert timing.steps(2049e-12) == 11
    assert timing.steps(2e-12) == 0
    with pytest.raises(timing.BenchError):
        timing.steps(0.0)
    with pytest.raises(timing.BenchError):
        timing.steps(1e-9, 0.0)


def test_worst_in_either_order():
    low, high = {"setup": 1e-10}, {"setup": 3e-10}
    assert timing.worst([low, high], lambda item: item["setup"]) is high
    assert timing.worst([high, low], lambda item: item["setup"]) is high


def test_worst_keeps_the_first_of_equals_and_fails_on_nothing():
    first, second = {"setup": 2e-10}, {"setup": 2e-10}
    assert timing.worst([first, second], lambda item: item["setup"]) is first
    with pytest.raises(timing.BenchError):
        timing.worst([], lambda item: item)


def fake_simulate(limit, calls):
    """ngspice stand-in: a copy passes when its offset is at least limit,
    and the pin offset is the source offset less 7 ps."""
    def simulate(text, folder, name):
        calls.append(name)
        lines = []
        for index, label, offset in re.findall(r"^\* copy (\d+): (.*), offset (\S+) ps$", text, re.M):
            offset = float(offset) * 1e-12
            final, initial = (1.8, 0.0) if "rise" in label else (0.0, 1.8)
            clock = timing.EDGE + 40e-12
            lines += [f"clk_{index} = {clock:.6e}", f"data_{index} = {clock - offset + 7e-12:.6e}"]
            if f".meas tran clkslew_{index} " in text:
                lines.append(f"clkslew_{index} = 3e-11")
            if offset >= limit:
                lines += [f"q_{index} = {clock + 300e-12:.6e}", f"qend_{index} = {final}"]
            else:
                lines += [f"Error: measure  q_{index}  when(WHEN) : out of interval",
                          f"qend_{index} = {initial}"]
        return "\n".join(lines) + "\n"
    return simulate


def test_search_finds_the_limit_within_two_ps(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(timing, "simulate", fake_simulate(123.4e-12, calls))
    corner = timing.spice.CORNERS[0]
    inverter = (CASES / "timing_inverter.spice").read_text()
    path = timing.Path("kit", {"sky130_fd_sc_hd__and4_1": ["A", "B", "C", "D", "VGND", "VPWR", "X"],
                               "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VPWR", "Q"]}, {})
    cases = timing.kit_cases("D")
    monkeypatch.setattr(timing.spice, "models", lambda process: f".lib models {process}")
    references = timing.reference_run("kit", corner, path, inverter, cases, tmp_path)
    results = timing.setup_search("kit", corner, path, inverter, cases, references, tmp_path)
    assert len(calls) == 1 + timing.steps(timing.EARLY - timing.LATE)
    for result in results:
        assert 123.4e-12 - 7e-12 <= result["setup"] <= 123.4e-12 - 7e-12 + timing.RESOLUTION
        assert result["clock_to_q"] == pytest.approx(300e-12, rel=1e-9, abs=0)


def test_search_whose_late_end_passes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "simulate", fake_simulate(-1e-9, []))
    monkeypatch.setattr(timing.spice, "models", lambda process: f".lib models {process}")
    corner = timing.spice.CORNERS[0]
    inverter = (CASES / "timing_inverter.spice").read_text()
    path = timing.Path("kit", {"sky130_fd_sc_hd__and4_1": ["A", "B", "C", "D", "VGND", "VPWR", "X"],
                               "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VPWR", "Q"]}, {})
    with pytest.raises(timing.BenchError, match="do not bracket"):
        timing.reference_run("kit", corner, path, inverter, timing.kit_cases("D"), tmp_path)


# ==============================================================================
# Cases and netlists
# ==============================================================================

def test_every_tlff_edge_changes_the_decision():
    weights = {"0": 1, "1": 3, "2": 4}
    cases = timing.tlff_cases()
    assert len(cases) == 8
    for case in cases:
        threshold = sum(weights[pin[1]] * level for pin, level in case.levels.items() if pin[0] == "T")
        others = sum(weights[pin[1]] * level for pin, level in case.levels.items() if pin[0] == "D")
        before, after = (others, others + weights[case.pin[1]])
        if not case.rising:
            before, after = after, before
        assert (before >= threshold) != (after >= threshold)
        assert (after >= threshold) == case.rising
        assert threshold in (1, 8)


def test_ports_with_a_continuation():
    text = ".subckt cell A B\n+ VGND VPWR Y\n.ends\n"
    assert timing.subckt_ports(text, "cell") == ["A", "B", "VGND", "VPWR", "Y"]
    with pytest.raises(timing.BenchError, match="no subcircuit other"):
        timing.subckt_ports(text, "other")


def test_undriven_port_fails():
    with pytest.raises(timing.BenchError, match="the port SCE"):
        timing.instance("flop", "cell", ["CLK", "SCE", "VGND"], {"CLK": "clk"})
    assert timing.instance("flop", "cell", ["CLK", "VNB", "VPB"], {"CLK": "clk"}) == "xflop clk 0 vpwr cell"


def test_junction_estimate_only_where_missing():
    text = "X1 d g s b nfet w=1.0 l=0.15\nX2 d g s b nfet w=1.0 l=0.15 ad=0.1\n"
    first, second = timing.estimate_junctions(text).splitlines()
    assert first.endswith("ad=0.2600 as=0.2600 pd=2.520 ps=2.520")
    assert second == "X2 d g s b nfet w=1.0 l=0.15 ad=0.1"


# ==============================================================================
# Liberty
# ==============================================================================

LIBERTY = (CASES / "timing_flop.lib").read_text()


def test_liberty_tables_by_edge():
    index_1, index_2, values = timing.clock_to_q_table(LIBERTY, "sky130_fd_sc_hd__dfxtp_1", "rise")
    assert (index_1, index_2, values) == ([0.01, 0.05], [0.001, 0.011], [[0.20, 0.30], [0.24, 0.34]])
    assert timing.clock_to_q_table(LIBERTY, "sky130_fd_sc_hd__dfxtp_1", "fall")[2][0] == [0.30, 0.40]


def test_interpolation_checked_by_hand():
    table = timing.clock_to_q_table(LIBERTY, "sky130_fd_sc_hd__dfxtp_1", "rise")
    assert timing.interpolate(*table, 0.03, 0.006) == pytest.approx(0.27)
    assert timing.interpolate(*table, 0.05, 0.011) == pytest.approx(0.34)
    with pytest.raises(timing.BenchError, match="outside the table"):
        timing.interpolate(*table, 0.06, 0.006)


@pytest.mark.parametrize("cell, edge, message", [
    ("sky130_fd_sc_hd__broken", "rise", "not 2 by 2"),
    ("sky130_fd_sc_hd__broken", "fall", "no 'cell_fall \\('"),
    ("sky130_fd_sc_hd__absent", "rise", "no 'cell"),
])
def test_broken_liberty_fails(cell, edge, message):
    with pytest.raises(timing.BenchError, match=message):
        timing.clock_to_q_table(LIBERTY, cell, edge)


def test_liberty_check_flags_a_factor_of_two():
    ok, _ = timing.liberty_check({"rise": 0.27e-9, "fall": 0.37e-9}, 0.03e-9, LIBERTY)
    assert ok
    ok, lines = timing.liberty_check({"rise": 0.54e-9, "fall": 0.37e-9}, 0.03e-9, LIBERTY)
    assert not ok and "outside" in lines[0]
    ok, _ = timing.liberty_check({"rise": 0.37e-9, "fall": 0.27e-9}, 0.03e-9, LIBERTY)
    assert not ok


def test_report_takes_the_worsts_in_either_order():
    slow_setup = {"case": RISE, "setup": 120e-12, "clock_to_q": 400e-12}
    slow_clock = {"case": FALL, "setup": 20e-12, "clock_to_q": 540e-12}
    for results in ([slow_setup, slow_clock], [slow_clock, slow_setup]):
        lines, figures = timing.report("case", results)
        assert figures["separate"] == pytest.approx(660e-12, rel=1e-9, abs=0)
        assert figures["case"] == pytest.approx(560e-12, rel=1e-9, abs=0)
        assert "worst setup 120.0 ps (D0 rise)" in lines[-2]
        assert "(D0 fall)" in lines[-1]
