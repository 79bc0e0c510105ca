# ------------------------------------------------------------------------------
# test_blockcheck.py  function and cells of the le4 netlist
# ------------------------------------------------------------------------------

import pathlib
import re
import tomllib

import pytest

from egret import blockcheck

ROOT = pathlib.Path(__file__).parent.parent
NETLIST = ROOT / "block" / "le4.v"
MODELS = [ROOT / "cells" / f"{cell}.v" for cell in ("egret__tlff_1", "egret__inv_1", "egret__buf_1",
                                                     "egret__tie_1", "egret__lutmux4_1", "egret__cfglat_1")]


def patched(tmp_path, old, new):
    """A copy of le4 with a deliberate test bug."""
    text = NETLIST.read_text()
    assert text.count(old) == 1
    path = tmp_path / "le4.v"
    path.write_text(text.replace(old, new))
    return path


def test_structural_netlist_passes():
    passed, text = blockcheck.simulate(NETLIST, MODELS)
    assert passed, text
    assert "8 configurations, 512 cycles" in text


@pytest.mark.parametrize("old, new", [
    (".S0(I[2]), .S1(I[3])", ".S0(I[3]), .S1(I[2])"),
    (".D0(B[0]), .D1(B[1])", ".D0(B[1]), .D1(B[0])"),
    (".T1(threshold[1]), .T2(threshold[2])", ".T1(threshold[2]), .T2(threshold[1])"),
    ("table_latch_5  (.D(column[1]), .G(strobe[1])", "table_latch_5  (.D(column[1]), .G(strobe[2])"),
    ("egret__inv_1 strobe_inverter_4 (.A(CSN[4]), .Y(strobe[4]));",
     "egret__buf_1 strobe_inverter_4 (.A(CSN[4]), .X(strobe[4]));"),
])
def test_wired_wrong_fails(tmp_path, old, new):
    path = patched(tmp_path, old, new)
    passed, text = blockcheck.simulate(path, MODELS)
    assert not passed
    assert "le4 function FAIL" in text


def test_missing_model_fails():
    with pytest.raises(blockcheck.BlockCheckError, match="iverilog failed"):
        blockcheck.simulate(NETLIST, MODELS[:-1])


def test_testbench_without_verdict_fails(tmp_path):
    bench = tmp_path / "quiet_tb.v"
    bench.write_text(blockcheck.TESTBENCH.read_text().replace('$display("le4 function PASS', '$display("le4 quiet'))
    with pytest.raises(blockcheck.BlockCheckError, match="no single verdict"):
        blockcheck.simulate(NETLIST, MODELS, testbench=bench)


def test_main_returns_failure_on_a_wrong_netlist(tmp_path, capsys):
    path = patched(tmp_path, ".S0(I[0]), .S1(I[1]), .Z(level[0])", ".S0(I[1]), .S1(I[0]), .Z(level[0])")
    assert blockcheck.main([str(path), *map(str, MODELS)]) == 1
    assert "FAIL" in capsys.readouterr().out


# ==============================================================================
# Cells of the block
# ==============================================================================

def block_masters(text):
    return set(re.findall(r"^\s*(egret__\w+)\s+\w+\s*\(", text, flags=re.M))


def library_cells():
    return set(tomllib.loads((ROOT / "signoff" / "egret.toml").read_text())["library"]["cells"])


def unbuilt_cells():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0].split(":")[2] for row in rows if row.startswith("unbuilt:cell:")}


def test_every_row_cell_is_in_the_block():
    # the flow places the taps and fillers itself
    placed_by_flow = {cell for cell in library_cells() if cell.startswith(("egret__tap", "egret__fill"))}
    assert library_cells() - placed_by_flow <= block_masters(NETLIST.read_text())


def test_every_cell_of_the_block_is_built_or_listed():
    assert block_masters(NETLIST.read_text()) <= library_cells() | unbuilt_cells()


def test_masters_are_found_in_a_netlist():
    text = "    egret__buf_1 one (.A(a), .X(b));\n    egret__inv_1  two (.A(b), .Y(c));\n"
    assert block_masters(text) == {"egret__buf_1", "egret__inv_1"}
