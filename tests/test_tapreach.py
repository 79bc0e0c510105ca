# ------------------------------------------------------------------------------
# test_tapreach.py distance from placed cells to the nearest tap
# ------------------------------------------------------------------------------

import pytest

from egret import tapreach
from egret.template import HEIGHT, TAP_REACH


def test_limit_is_the_templates():
    assert tapreach.LIMIT == TAP_REACH


def test_span_between_two_taps_is_worst_at_the_middle():
    assert tapreach.farthest(0.0, 30.0, [0.0, 30.0]) == 15.0


@pytest.mark.parametrize("taps", [[2.0, 40.0], [40.0, 2.0]])
def test_farthest_takes_the_far_end(taps):
    # the cell ends 8 um from the first tap, and its middle lies off the span
    assert tapreach.farthest(1.0, 10.0, taps) == 8.0


def test_neighbour_row_covers_the_shared_well_only():
    cell = [(0.0, 2.0, HEIGHT)]
    # a tap in the row above reaches one well; the row below has none, so the
    # other well falls back on the own row's tap 20 um away
    taps = [(1.0, 2 * HEIGHT), (21.0, HEIGHT), (50.0, 0.0)]
    assert tapreach.worst_reach(cell, taps, HEIGHT) == pytest.approx(21.0)


def test_checkerboard_keeps_half_the_pitch():
    cells = [(10.0, 40.0, HEIGHT)]
    taps = [(0.0, HEIGHT), (52.0, HEIGHT), (26.0, 0.0), (26.0, 2 * HEIGHT)]
    assert tapreach.worst_reach(cells, taps, HEIGHT) == pytest.approx(13.0)


def test_row_without_taps_fails():
    with pytest.raises(ValueError, match="no tap"):
        tapreach.worst_reach([(0.0, 1.0, 5 * HEIGHT)], [(0.0, 0.0)], HEIGHT)
