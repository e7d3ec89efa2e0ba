# Table lookup against hand calculations

import pytest

from askew.lookup import interval, lookup

# Every corner differs, and the table is not bilinear as a whole
SLEWS = [0.1, 0.3, 0.7]
LOADS = [1.0, 2.0, 5.0]
VALUES = [[10.0, 13.0, 19.0],
          [12.0, 17.0, 29.0],
          [15.0, 22.0, 41.0]]


def test_off_grid_in_both_axes():
    print("first cell, at slew 0.2 and load 1.5")
    # Halfway on both axes, so the mean of the four corners
    assert lookup(SLEWS, LOADS, VALUES, 0.2, 1.5) == pytest.approx((10 + 13 + 12 + 17) / 4)


def test_off_centre_in_the_last_interval():
    print("last cell, at slew 0.6 and load 4.0")
    # dx = (0.6 - 0.3) / 0.4 = 0.75, dy = (4 - 2) / 3 = 2/3
    dx, dy = 0.75, 2 / 3
    hand = (1 - dx) * (1 - dy) * 17 + dx * (1 - dy) * 22 + (1 - dx) * dy * 29 + dx * dy * 41
    assert hand == pytest.approx(32.25)
    assert lookup(SLEWS, LOADS, VALUES, 0.6, 4.0) == pytest.approx(32.25)


def test_beyond_the_last_interval():
    print("slew 0.9 and load 8.0, extrapolated from the last cell")
    # dx = (0.9 - 0.3) / 0.4 = 1.5, dy = (8 - 2) / 3 = 2
    dx, dy = 1.5, 2.0
    hand = (1 - dx) * (1 - dy) * 17 + dx * (1 - dy) * 22 + (1 - dx) * dy * 29 + dx * dy * 41
    assert hand == pytest.approx(69.5)
    assert lookup(SLEWS, LOADS, VALUES, 0.9, 8.0) == pytest.approx(69.5)


def test_below_the_first_interval():
    # dx = (0.0 - 0.1) / 0.2 = -0.5, dy = (0.5 - 1) / 1 = -0.5
    dx, dy = -0.5, -0.5
    hand = (1 - dx) * (1 - dy) * 10 + dx * (1 - dy) * 12 + (1 - dx) * dy * 13 + dx * dy * 17
    assert lookup(SLEWS, LOADS, VALUES, 0.0, 0.5) == pytest.approx(hand)
    assert hand == pytest.approx(8.0)


def test_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert lookup(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_interval_edges():
    assert interval(SLEWS, 0.3) == 1
    assert interval(SLEWS, 0.7) == 1
    assert interval(SLEWS, -1.0) == 0


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        lookup(SLEWS, LOADS, VALUES[:2], 0.2, 1.5)
    with pytest.raises(ValueError):
        lookup([0.1], LOADS, [VALUES[0]], 0.2, 1.5)
