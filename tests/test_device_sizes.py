# ------------------------------------------------------------------------------
# test_device_sizes.py   every drawn size simulates at every corner
# ------------------------------------------------------------------------------

import math

import pytest

from egret import spice


def deck(sizes, corner):
    lines = [f"* egret drawn sizes at {corner.name}", spice.models(corner.process), spice.OPTIONS,
             f".temp {corner.temp}", f"vdd vdd 0 {corner.vdd}"]
    for index, (model, w, l) in enumerate(sizes):
        if model == "nfet_01v8":
            lines.append(f"vd{index} vdd d{index} 0")
            lines.append(f"x{index} d{index} vdd 0 0 {spice.MODEL_NAMES[model]} w={w} l={l}")
        else:
            lines.append(f"vd{index} d{index} 0 0")
            lines.append(f"x{index} d{index} 0 vdd vdd {spice.MODEL_NAMES[model]} w={w} l={l}")
    lines += [".control", "op"]
    lines += [f"echo size{index} = $&i(vd{index})" for index in range(len(sizes))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def drawn_sizes(frames):
    return sorted({(device.model, device.w, device.l)
                   for frame in frames.values() for device in frame.devices})


@pytest.mark.parametrize("corner", spice.CORNERS, ids=lambda corner: corner.name)
def test_every_drawn_size_conducts(frames, corner, tmp_path):
    sizes = drawn_sizes(frames)
    assert sizes, "the cells draw no device"
    output = spice.run(deck(sizes, corner), tmp_path)
    currents = spice.values(output, [f"size{index}" for index in range(len(sizes))])
    for index, size in enumerate(sizes):
        current = currents[f"size{index}"]
        assert math.isfinite(current) and abs(current) > 1e-7, (size, current)


def test_refused_size_fails_the_run(tmp_path):
    ss = next(corner for corner in spice.CORNERS if corner.process == "ss")
    with pytest.raises(spice.SimulationError):
        spice.run(deck([("pfet_01v8_hvt", 0.42, 0.5)], ss), tmp_path)


def test_missing_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.values("size0 = 1e-3\n", ["size0", "size1"])


def test_garbled_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.values("size0 = 1e-3x\n", ["size0"])


def test_deck_without_tolerances_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="gmin"):
        spice.run("* bare\nv1 a 0 1\n.end\n", tmp_path)
