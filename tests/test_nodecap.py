# ------------------------------------------------------------------------------
# test_nodecap.py  node-pair capacitance of extracted netlists
# ------------------------------------------------------------------------------

import pathlib

import pytest

from egret import nodecap

CASES = pathlib.Path(__file__).parent / "cases"
PAIR = CASES / "nodecap_pair.spice"


def rows(path, *pairs):
    return nodecap.pair_rows(path.read_text(), pairs)


# ==============================================================================
# Values
# ==============================================================================

@pytest.mark.parametrize("text, farads", [
    ("1f",        1e-15),
    ("1F",        1e-15),
    ("1000a",     1e-15),
    ("0.001p",    1e-15),
    ("0.000001n", 1e-15),
    ("1e-15",     1e-15),
    ("1.0E-15",   1e-15),
    (".5f",       0.5e-15),
])
def test_each_accepted_suffix(text, farads):
    assert nodecap.capacitance(text) == pytest.approx(farads, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1meg", "1u", "1m", "1.2.3f", "f", "", "1ff", "-1f", "1e-15f2"])
def test_unreadable_value_fails(text):
    with pytest.raises(nodecap.NetlistError):
        nodecap.capacitance(text)


# ==============================================================================
# Sums
# ==============================================================================

def test_sums_checked_by_hand():
    row, = rows(PAIR, ("a", "b"))
    assert row["first_fF"] == pytest.approx(1.5 + 0.2 + 0.1 + 2.5)
    assert row["second_fF"] == pytest.approx(0.2 + 3.0 + 1.0)
    assert row["difference_fF"] == pytest.approx(0.1)
    assert row["between_fF"] == pytest.approx(0.2)


def test_pair_in_both_orders():
    forward, = rows(PAIR, ("a", "b"))
    backward, = rows(PAIR, ("b", "a"))
    assert backward["first_fF"] == pytest.approx(forward["second_fF"])
    assert backward["second_fF"] == pytest.approx(forward["first_fF"])
    assert backward["difference_fF"] == pytest.approx(-forward["difference_fF"])
    assert backward["between_fF"] == pytest.approx(forward["between_fF"])


def test_net_only_on_capacitors():
    row, = rows(PAIR, ("c", "VGND"))
    assert row["first_fF"] == pytest.approx(0.1 + 2.5 + 2.0)
    assert row["second_fF"] == pytest.approx(1.5 + 3.0 + 2.0)


def test_devices_by_terminal_with_multiplier():
    nets = nodecap.read(PAIR.read_text())
    assert nets["s"].diffusions == 3
    assert (nets["a"].diffusions, nets["a"].diffusion_area, nets["a"].diffusion_perimeter) \
        == (2, pytest.approx(0.2), pytest.approx(2.0))
    assert (nets["b"].diffusions, nets["b"].diffusion_area, nets["b"].diffusion_perimeter) \
        == (1, pytest.approx(0.1), pytest.approx(1.0))
    assert nets["g1"].gate_area == pytest.approx(0.42 * 0.25 * 2)
    assert nets["g2"].gate_area == pytest.approx(0.42 * 0.25)
    assert nets["s"].diffusion_area == pytest.approx(0.6)
    assert (nets["a"].gates, nets["g1"].gates, nets["g2"].gates) == (0, 2, 1)


def test_main_prints_the_table(capsys):
    assert nodecap.main([str(PAIR), "--pair", "a", "b"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("# egret.nodecap")
    assert "4.300" in out and "4.200" in out and "+0.100" in out


# ==============================================================================
# Failures
# ==============================================================================

def test_missing_net_fails(capsys):
    with pytest.raises(nodecap.NetlistError, match="the net z is not"):
        rows(PAIR, ("a", "z"))
    assert nodecap.main([str(PAIR), "--pair", "z", "a"]) == 1
    assert "the net z is not in the netlist" in capsys.readouterr().err


def test_default_pairs_fail_on_a_small_netlist():
    assert nodecap.main([str(PAIR)]) == 1


def test_missing_file_fails(capsys):
    assert nodecap.main([str(CASES / "absent.spice")]) == 1
    assert "No such file" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("nodecap_garbled.spice",   "line 5: a capacitor needs two nets"),
    ("nodecap_bad_value.spice", "line 4: cannot read the number '1.5meg'"),
    ("nodecap_resistor.spice",  "line 4: cannot parse 'R0"),
])
def test_unparsed_line_fails(name, message, capsys):
    with pytest.raises(nodecap.NetlistError, match=message):
        rows(CASES / name, ("a", "b"))
    assert nodecap.main([str(CASES / name), "--pair", "a", "b"]) == 1
    assert message.split(": ", 1)[1] in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("+ a b 1f\n",                                 "continuation with nothing"),
    ("X1 a b VGND sky130_fd_pr__nfet_01v8 w=1\n",  "a MOS needs four terminals"),
    ("X1 a w=1 b c sky130_fd_pr__nfet_01v8\n",     "cannot parse the device"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 w=x\n",   "parameter w"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 m=2x\n",  "parameter m"),
    (".subckt one a\n.ends\n.subckt two b\n",      "more than one subcircuit"),
    (".include other.spice\n",                     "cannot parse"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 w=1\n",   "no capacitor"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(nodecap.NetlistError, match=message):
        nodecap.read(text)
