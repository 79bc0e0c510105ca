# ------------------------------------------------------------------------------
# test_cfglat.py     CFGLAT drawing, leakage bench and off-current scan
# ------------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

from egret import pcells, spice
from egret.cells import blocks, cfglat

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("cfglat_post", "benches/cfglat_post.py")
scan = load("cfglat_scan", "benches/dev/cfglat_scan.py")

# ==============================================================================
# Drawing
# ==============================================================================


def test_refuses_a_device_it_does_not_draw():
    size = dict(blocks.sizes(cfglat.NAME))
    size["spare"] = size["q_n"]
    with pytest.raises(pcells.RuleError, match="spare"):
        cfglat.CfglatDrawing(size)


def test_refuses_a_strip_of_two_sizes():
    size = dict(blocks.sizes(cfglat.NAME))
    size["q_n"] = blocks.Size(0.64, 0.15, 2)
    with pytest.raises(pcells.RuleError, match="one strip"):
        cfglat.CfglatDrawing(size)


def test_refuses_a_finger_count_it_does_not_draw():
    size = dict(blocks.sizes(cfglat.NAME))
    size["qn_p"] = blocks.Size(size["qn_p"].w, size["qn_p"].l, 1)
    with pytest.raises(pcells.RuleError, match="qn_p is drawn as 2 fingers"):
        cfglat.CfglatDrawing(size)


# ==============================================================================
# Leakage post-processing
# ==============================================================================


def bench_log(currents=None, levels=None, extra=""):
    """A run.log as the deck prints it: every state held, CFGLAT at 1 pA and
    the kit latch at 10 pA unless told otherwise."""
    currents = currents or {}
    levels = levels or {}
    lines = ["Doing analysis at TEMP = 25.000000", extra]
    for d, q in post.STATES:
        state = post.state_name(d, q)
        own, kit = currents.get(state, (1.0, 10.0))
        lines += [f"cfg_{state}_pa = {own:e}", f"kit_{state}_pa = {kit:e}"]
        for name, level in ((f"cfg_{state}_q", q), (f"cfg_{state}_qn", 1 - q), (f"kit_{state}_q", q)):
            lines.append(f"{name} = {levels.get(name, float(level)):e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [((2.0, 10.0), (1.0, 10.0)), ((1.0, 10.0), (2.0, 10.0))])
def test_worst_state_is_picked_in_either_order(first, second):
    ratio, state = post.figures(bench_log({"d0_q0": first, "d1_q1": second}))
    assert ratio == pytest.approx(0.2)
    assert state == ("d0_q0" if first[0] > second[0] else "d1_q1")


def test_ratio_is_taken_state_by_state():
    # the CFGLAT's largest current is not the worst state when the kit leaks more there
    ratio, state = post.figures(bench_log({"d0_q1": (3.0, 30.0), "d1_q0": (2.0, 4.0)}))
    assert (ratio, state) == (pytest.approx(0.5), "d1_q0")


def test_output_just_inside_its_band_is_held():
    name = "cfg_d1_q1_q"
    assert post.figures(bench_log(levels={name: 1 - post.HELD_SHARE + 0.001}))


@pytest.mark.parametrize("name, share", [("cfg_d1_q1_q", 1 - post.HELD_SHARE - 0.001),
                                         ("cfg_d0_q0_qn", 1 - post.HELD_SHARE - 0.001),
                                         ("kit_d0_q0_q", post.HELD_SHARE + 0.001)])
def test_output_just_past_its_band_fails(name, share):
    with pytest.raises(post.BenchError, match="not held"):
        post.figures(bench_log(levels={name: share}))


def test_missing_value_fails():
    text = bench_log().replace("kit_d1_q0_pa", "kit_d1_q0_pb")
    with pytest.raises(post.BenchError, match="kit_d1_q0_pa"):
        post.figures(text)


def test_repeated_value_fails():
    with pytest.raises(post.BenchError, match="found 2"):
        post.figures(bench_log() + "cfg_d0_q0_pa = 1.0\n")


def test_garbled_value_fails():
    text = re.sub(r"cfg_d0_q1_pa = \S+", "cfg_d0_q1_pa = 1.0e-1x", bench_log())
    with pytest.raises(post.BenchError, match="not a number"):
        post.figures(text)


def test_current_that_is_no_leakage_fails():
    with pytest.raises(post.BenchError, match="no leakage"):
        post.figures(bench_log({"d1_q0": (1.0, -10.0)}))


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started"])
def test_operating_point_by_a_fallback_fails(line):
    with pytest.raises(post.BenchError, match="not found directly"):
        post.figures(bench_log(extra=line))


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1


def test_main_prints_the_ratio(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(bench_log({"d0_q1": (4.0, 10.0)}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    assert capsys.readouterr().out == "ratio = 0.4\n"


# ==============================================================================
# Off-current scan
# ==============================================================================


@pytest.mark.parametrize("currents, least", [((1e-12, 2e-12), 0.15), ((2e-12, 1e-12), 0.25)])
def test_scan_picks_the_least_length_in_either_order(currents, least):
    table = {("nfet_01v8", 0.42, 0.15): currents[0], ("nfet_01v8", 0.42, 0.25): currents[1],
             ("nfet_01v8", 0.64, 0.15): 1e-15}
    assert scan.least(table, "nfet_01v8", 0.42) == least


def test_scan_of_an_unscanned_width_fails():
    with pytest.raises(ValueError):
        scan.least({("nfet_01v8", 0.42, 0.15): 1e-12}, "nfet_01v8", 0.52)


def test_scan_refuses_a_current_of_the_wrong_sign():
    devices = [("nfet_01v8", 0.42, 0.15)]
    with pytest.raises(spice.SimulationError, match="no leakage"):
        scan.currents("off0 = 1e-12\n", devices)


def test_scan_refuses_a_garbled_current():
    with pytest.raises(spice.SimulationError):
        scan.currents("off0 = -1e-12x\n", [("nfet_01v8", 0.42, 0.15)])


def test_scan_never_lists_the_refused_pmos():
    assert ("pfet_01v8_hvt", 0.42, 0.5) not in scan.sizes()


# ==============================================================================
# Leakage against a second simulation
# ==============================================================================

# State d1_q0 at tt, the bench's largest CFGLAT figure there. The transient
# starts from every node at a rail and runs 20 ms, so the floating stack nodes
# settle, and the mean current of its last 5 ms is compared with the .op.
TRANSIENT = ".option reltol=1e-5 vntol=1e-9 chgtol=1e-19 method=gear"
CFGLAT_RAILS = {"latch_n": 1, "gate_n": 1, "input_up": 1, "input_down": 0, "feedback_up": 1,
                "feedback_down": 0}
KIT_RAILS = {"a_560_47": 0, "a_713_21": 1, "a_27_47": 1, "a_193_47": 0, "a_299_47": 0,
             "a_465_47": 0, "a_659_47": 0, "a_465_369": 1, "a_644_413": 1}


def held_deck(corner, transient):
    vdd = corner.vdd
    levels = {f"x1.{net}": level for net, level in CFGLAT_RAILS.items()}
    levels.update({f"x2.{net}": level for net, level in KIT_RAILS.items()})
    levels.update({"q": 0, "qn": 1, "kq": 0})
    if not transient:
        levels = {net: levels[net] for net in ("x1.latch_n", "x1.gate_n", "q", "qn", "kq", "x2.a_560_47",
                                               "x2.a_713_21", "x2.a_27_47", "x2.a_193_47", "x2.a_299_47")}
    card = ".ic" if transient else ".nodeset"
    lines = [f"* cfglat leakage at {corner.name}", spice.models(corner.process),
             f".include {EXTRACTED / 'egret__cfglat_1.spice'}",
             f".include {EXTRACTED / 'sky130_fd_sc_hd__dlxtp_1.spice'}",
             spice.OPTIONS, TRANSIENT if transient else "", f".temp {corner.temp}",
             f"vpwr pwr 0 {vdd}", f"vkit kpwr 0 {vdd}", f"vd d 0 {vdd}", "vg g 0 0",
             "x1 d g 0 0 pwr pwr q qn egret__cfglat_1",
             "x2 d g 0 0 kpwr kpwr kq sky130_fd_sc_hd__dlxtp_1",
             card + " " + " ".join(f"v({net})={vdd * level}" for net, level in levels.items()),
             ".control"]
    if transient:
        lines += ["tran 1u 20m 0 100u uic",
                  "meas tran cfg avg i(vpwr) from=15m to=20m",
                  "meas tran kit avg i(vkit) from=15m to=20m",
                  "meas tran q_end find v(q) at=20m"]
    else:
        lines += ["op", "echo cfg = $&i(vpwr)", "echo kit = $&i(vkit)", "echo q_end = $&v(q)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_currents(corner, transient, folder):
    output = spice.run(held_deck(corner, transient), folder)
    found = {}
    for name in ("cfg", "kit", "q_end"):
        matches = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
        assert len(matches) == 1, (name, matches)
        found[name] = float(matches[0])
    return found


def test_operating_point_leakage_agrees_with_a_long_transient(tmp_path):
    for name in ("egret__cfglat_1", "sky130_fd_sc_hd__dlxtp_1"):
        assert (EXTRACTED / f"{name}.spice").exists(), "build the extracted netlists first (make extract)"
    corner = next(corner for corner in spice.CORNERS if corner.process == "tt")
    operating = held_currents(corner, False, tmp_path / "op")
    settled = held_currents(corner, True, tmp_path / "tran")
    for found in (operating, settled):
        assert abs(found["q_end"]) < 0.1 * corner.vdd
        assert math.isfinite(found["cfg"]) and found["cfg"] < 0
    assert operating["cfg"] == pytest.approx(settled["cfg"], rel=0.05, abs=0)
    assert operating["kit"] == pytest.approx(settled["kit"], rel=0.05, abs=0)
    assert operating["cfg"] / operating["kit"] == pytest.approx(settled["cfg"] / settled["kit"], rel=0.05)


# ==============================================================================
# Write timing
# ==============================================================================

timing = load("cfglat_timing", "benches/cfglat_timing.py")


def test_edges_step_through_each_level():
    points = timing.edges(0, [(2e-9, 1), (1e-9, 0), (3e-9, 1)], 1.8, 0.2e-9)
    assert points == pytest.approx([0.0, 0.0, 1.9e-9, 0.0, 2.1e-9, 1.8], abs=1e-15)


def test_edges_that_overlap_fail():
    with pytest.raises(timing.TimingError, match="overlaps"):
        timing.edges(0, [(1e-9, 1), (1.1e-9, 0)], 1.8, 0.2e-9)


@pytest.mark.parametrize("failing, passing", [(0.0, 1e-9), (1e-9, 0.0)])
def test_bisection_closes_on_the_boundary_in_either_sense(failing, passing):
    boundary = 0.37e-9
    if passing > failing:
        found = timing.bisect(lambda value: value >= boundary, failing, passing)
        assert boundary <= found <= boundary + timing.RESOLUTION
    else:
        found = timing.bisect(lambda value: value <= boundary, failing, passing)
        assert boundary - timing.RESOLUTION <= found <= boundary


def test_bisection_with_a_failing_passing_end_fails():
    with pytest.raises(timing.TimingError, match="passing end"):
        timing.bisect(lambda value: value >= 2e-9, 0.0, 1e-9)


def test_bisection_with_a_passing_failing_end_fails():
    with pytest.raises(timing.TimingError, match="failing end"):
        timing.bisect(lambda value: True, 0.0, 1e-9)


def test_bisection_that_cannot_close_in_its_rounds_fails():
    with pytest.raises(timing.TimingError, match="rounds"):
        timing.bisect(lambda value: value >= 0.37e-9, 0.0, 1e-9, rounds=5)


def write_deck(corner, width, g_rise, full, delay):
    """A plain batch deck, apart from the script's own: Q stores 0, D is 1,
    and G pulses high for width from g_rise (50 % points)."""
    vdd = corner.vdd
    g = [0, vdd, timing.PRESET - full / 2, vdd, timing.PRESET + full / 2, 0,
         g_rise - full / 2, 0, g_rise + full / 2, vdd,
         g_rise + width - full / 2, vdd, g_rise + width + full / 2, 0, 1, 0]
    d = [0, 0, timing.CHANGE - full / 2, 0, timing.CHANGE + full / 2, vdd, 1, vdd]
    stop = g_rise + width + timing.AFTER
    lines = [f"* cfglat write at {corner.name}", spice.models(corner.process),
             f".include {EXTRACTED / 'egret__cfglat_1.spice'}", spice.OPTIONS, f".temp {corner.temp}",
             f"vpwr pwr 0 {vdd}", "vg g 0 pwl(" + " ".join(f"{value:.6g}" for value in g) + ")",
             "vd d 0 pwl(" + " ".join(f"{value:.6g}" for value in d) + ")",
             "x1 d g 0 0 pwr pwr q qn egret__cfglat_1", f"cq q 0 {timing.LOAD}", f"cqn qn 0 {timing.LOAD}",
             ".control", f"tran 1p {stop:.6g} 0 5p", f"meas tran q_end find v(q) at={stop - 10e-12:.6g}"]
    if delay:
        lines.append(f"meas tran delay trig v(g) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_write_timing_agrees_with_a_plain_deck(tmp_path):
    from egret.char.deck import CORNERS, Bench
    from egret.char.ngspice import Session

    assert timing.NETLIST.exists(), "build the extracted netlists first (make extract)"
    corner = CORNERS["tt_025C_1v80"]
    bench = Bench(timing.CELL, timing.NETLIST, corner, ["D", "G"], ["Q", "QN"])
    with Session(bench.text(), tmp_path / "script", timing.CELL) as session:
        latch = timing.Latch(session, bench)
        delay = latch.delays(1)["g_to_q"]
        width = latch.least_width(1)
    full = timing.full_ramp(timing.SLEW)

    def plain(pulse, name, delay=False):
        output = spice.run(write_deck(corner, pulse, timing.OPEN, full, delay), tmp_path / name)
        found = {}
        for key in ("delay", "q_end")[0 if delay else 1:]:
            matches = re.findall(rf"^{key}\s*=\s*(\S+)", output, re.M)
            assert len(matches) == 1, (key, output[-500:])
            found[key] = float(matches[0])
        return found

    long = plain(2e-9, "long", delay=True)
    assert long["delay"] == pytest.approx(delay, rel=0.05)
    assert plain(1.1 * width, "wide")["q_end"] > (1 - timing.HELD) * corner.vdd
    assert plain(0.9 * width, "narrow")["q_end"] < timing.HELD * corner.vdd


# ==============================================================================
# TLFF driven by CFGLATs
# ==============================================================================

drive = load("tlff_cfglat_drive", "benches/tlff_cfglat_drive.py")
SUPPLY = 1.8


def test_committed_deck_is_the_generated_one():
    assert drive.DECK.read_text() == drive.deck()


def test_every_code_alternates_a_lower_sum_with_its_tie():
    for threshold in range(8):
        codes = drive.data_codes(threshold)
        assert codes[1::2] == [threshold] * (drive.CYCLES // 2)
        assert all(drive.expected_q(data, threshold) == (threshold == 0) for data in codes[0::2])


def drive_waves(wrong=None, t_level=None):
    """Waves of a TLFF that decides 300 ps after each rising edge and of
    latches that take each code as G opens. wrong names a judged cycle whose
    Q and QN stay as they were; t_level gives (cycle, bit, volts) for T."""
    signals, judged = drive.schedule()
    step = 10e-12
    time = [index * step for index in range(int(drive.stop_time() * 1e-9 / step) + 1)]

    def level(changes, moment, delay=0.0):
        value = changes[0][1]
        for at, new in changes:
            if at * 1e-9 + delay <= moment:
                value = new
        return value

    decisions = [(drive.WARM_RISE * 1e-9, 1)]
    for index, (rise, threshold, data) in enumerate(judged):
        value = drive.expected_q(data, threshold)
        if index == wrong:
            value = decisions[-1][1]
        decisions.append((rise * 1e-9, value))
    waves = {name: [] for name in drive.COLUMNS}
    for moment in time:
        waves["clk"].append(SUPPLY * level(signals["clk"], moment))
        q = 0
        for at, value in decisions:
            if at + 300e-12 <= moment:
                q = value
        waves["q"].append(SUPPLY * q)
        waves["qn"].append(SUPPLY * (1 - q))
        waves["vpwr"].append(SUPPLY)
        for bit in range(3):
            waves[f"t{bit}"].append(SUPPLY * level(signals[f"c{bit}"], moment, 0.6e-9))
    if t_level:
        cycle, bit, volts = t_level
        rise = judged[cycle][0] * 1e-9
        for position, moment in enumerate(time):
            if rise <= moment <= rise + 0.2e-9:
                waves[f"t{bit}"][position] = volts
    return time, waves


def test_ideal_run_has_no_error():
    found, excursion = drive.errors(*drive_waves())
    assert found == [] and excursion == pytest.approx(0.0)


def test_a_missed_decision_is_one_error():
    found, _ = drive.errors(*drive_waves(wrong=9))
    assert [entry[0] for entry in found] == [9]


def test_threshold_bit_just_inside_its_band_passes():
    # cycle 9 runs at code 2, so T0 is low and T1 high
    found, excursion = drive.errors(*drive_waves(t_level=(9, 1, SUPPLY * (1 - drive.SETTLE_BAND) + 0.001)))
    assert found == [] and excursion == pytest.approx(SUPPLY * drive.SETTLE_BAND - 0.001)


def test_threshold_bit_just_past_its_band_fails():
    found, _ = drive.errors(*drive_waves(t_level=(9, 0, SUPPLY * drive.SETTLE_BAND + 0.001)))
    assert [entry[0] for entry in found] == [9] and "T0 strays" in found[0][3]


def test_a_missing_clock_edge_fails():
    time, waves = drive_waves()
    waves["clk"] = [0.0] * len(time)
    with pytest.raises(drive.BenchError, match="rising CLK edges"):
        drive.errors(time, waves)


def test_garbled_wave_file_fails(tmp_path):
    (tmp_path / drive.WAVE_FILE).write_text("0 1.8 0 0 0 1.8 0 0 0 1.8 0 0 0 x\n")
    with pytest.raises(drive.BenchError):
        drive.post(tmp_path)


# ==============================================================================
# Liberty and Verilog of the latch
# ==============================================================================

CHAR_CASES = ROOT / "tests" / "cases" / "char"
LATCH_CELLS = ["egret__inv_1", "egret__tap_1", "egret__cfglat_1"]


def latch_library(tmp_path, change=None):
    import json
    import shutil
    from egret.char import liberty

    folder = tmp_path / "char"
    shutil.copytree(CHAR_CASES, folder)
    if change:
        path = folder / "tt_025C_1v80" / "egret__cfglat_1.json"
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    code = liberty.main(["tt_025C_1v80", "--cells", *LATCH_CELLS, "--char", str(folder), "--lef", "lef",
                         "--schematics", "cells", "--out", str(tmp_path / "lib")])
    return code, tmp_path / "lib" / "egret__tt_025C_1v80.lib"


def test_latch_group_names_enable_and_data(tmp_path):
    from egret.char import liberty

    code, path = latch_library(tmp_path)
    assert code == 0
    cell = liberty.read(path.read_text()).find("cell", "egret__cfglat_1")[0]
    group = cell.find("latch")[0]
    assert group.arguments == ["IQ", "IQN"] and not cell.find("ff")
    assert (group.attributes["enable"], group.attributes["data_in"]) == ("G", "D")
    width = cell.find("pin", "G")[0].find("timing")[0]
    assert width.attributes["timing_type"] == "min_pulse_width"
    assert width.find("rise_constraint") and not width.find("fall_constraint")
    kinds = [timing.attributes["timing_type"] for timing in cell.find("pin", "D")[0].find("timing")]
    assert kinds == ["setup_falling", "hold_falling"]


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(ff={"clocked_on": "G", "next_state": "D", "state": ["IQ", "IQN"]}),
     "both a flip-flop and a latch"),
    (lambda data: data["timing"][-1].pop("rise_constraint"), "no constraint table"),
    (lambda data: data["timing"][-2].pop("fall_constraint"), "no field 'fall_constraint'"),
    (lambda data: data["latch"].update(enable="G &"), "'enable' cannot be read"),
])
def test_bad_latch_result_fails(tmp_path, capsys, change, message):
    code, path = latch_library(tmp_path, change)
    assert code == 1 and not path.exists()
    assert message in capsys.readouterr().err


def test_pulse_width_becomes_a_width_check(tmp_path):
    from egret import verilog

    code, path = latch_library(tmp_path)
    assert code == 0
    text = verilog.build(["egret__cfglat_1"], path, "cells")["egret__cfglat_1"]
    assert re.search(r"^\s+\$width\(posedge G, 0\.\d+\);$", text, re.M)
    assert "$width(negedge G" not in text
    assert len(re.findall(r"\$setuphold\(negedge G, (posedge|negedge) D, ", text)) == 2


def test_clamped_latch_leakage_agrees_with_the_bench_operating_point(tmp_path):
    """The characteriser holds latch_n at its rail; the bench sets it by .nodeset."""
    from egret.char import cells
    from egret.char.deck import CORNERS, Bench
    from egret.char.measure import leakage
    from egret.char.ngspice import Session

    netlist = cells.EXTRACTED / "egret__cfglat_1.spice"
    assert netlist.exists(), "build the extracted netlists first (make extract)"
    corner = CORNERS["tt_025C_1v80"]
    bench = Bench("egret__cfglat_1", netlist, corner, ["D", "G"], ["Q", "QN"], clamps=cells.CFGLAT_LATCHED)
    states = [dict(G=0, D=1, Q=0), dict(G=0, D=0, Q=1)]
    with Session(bench.text(), tmp_path / "clamped") as session:
        powers = leakage(session, bench, states, lambda state: {"latch_n": 1 - state["Q"]},
                         lambda state: {"Q": state["Q"], "QN": 1 - state["Q"]})
    operating = held_currents(next(each for each in spice.CORNERS if each.name == corner.name), False,
                              tmp_path / "op")
    assert powers[0] == pytest.approx(-operating["cfg"] * corner.vdd, rel=0.05, abs=0)
    assert powers[0] != pytest.approx(powers[1], rel=0.02, abs=0)


# ==============================================================================
# Latch measurements without a simulator
# ==============================================================================


class StubLatch(timing.Latch):
    """A latch whose D-to-Q pushes out by 1 % for every 10 ps of setup under
    0.3 ns, and which loses the value below no setup at all."""

    def __init__(self, vdd=1.8):
        self.vdd = vdd

    def setup_delay(self, value, setup):
        if setup < 0:
            return None
        return 300e-12 * (1 + max(0.0, 0.3e-9 - setup) / 1e-9)


def test_setup_is_where_the_pushout_reaches_ten_percent():
    found = StubLatch().setup(1)
    assert 0.2e-9 <= found <= 0.2e-9 + timing.RESOLUTION


def test_setup_fails_when_even_early_data_is_lost():
    stub = StubLatch()
    stub.setup_delay = lambda value, setup: None
    with pytest.raises(timing.TimingError, match="does not take"):
        stub.setup(0)


def held_wave(q, qn):
    from egret.char.wave import Wave
    return Wave([0.0, 1e-9, 2e-9], {"v(q)": q, "v(qn)": qn})


@pytest.mark.parametrize("stray, kept", [(timing.HELD - 0.01, True), (timing.HELD + 0.01, False)])
def test_an_output_may_stray_up_to_its_band(stray, kept):
    vdd = 1.8
    wave = held_wave([vdd, vdd * (1 - stray), vdd], [0.0, 0.0, 0.0])
    assert StubLatch(vdd).holds(wave, 1, 0.0) is kept
    wave = held_wave([vdd, vdd, vdd], [0.0, vdd * stray, 0.0])
    assert StubLatch(vdd).holds(wave, 1, 0.0) is kept


def test_a_stray_before_the_window_is_not_judged():
    vdd = 1.8
    wave = held_wave([0.0, vdd, vdd], [vdd, 0.0, 0.0])
    assert StubLatch(vdd).holds(wave, 1, 1e-9)
    assert not StubLatch(vdd).holds(wave, 1, 0.0)
