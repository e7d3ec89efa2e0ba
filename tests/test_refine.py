# Grid refinement

import pytest

from askew.refine import Refiner, miss_ratio

SLEWS = [0.02, 0.1, 0.3, 0.9, 2.5]
LOADS = [0.001, 0.05, 0.2, 0.6]


def drive(refiner, function):
    for points in refiner.run():
        for point in points:
            refiner.values[point] = function(*point)
    return refiner


def test_limits_of_the_centre_check():
    print("2% of a 100 ps value, and 1 ps below 50 ps")
    assert miss_ratio(0.1021, 0.1) > 1.0
    assert miss_ratio(0.1019, 0.1) < 1.0
    assert miss_ratio(0.01101, 0.01) > 1.0
    assert miss_ratio(0.01099, 0.01) < 1.0


def test_bilinear_function_adds_no_points():
    refiner = drive(Refiner(SLEWS, LOADS), lambda s, l: (0.01 + 0.3 * s + 2.0 * l + 1.5 * s * l, 0.02 + s * l))
    assert refiner.slews == SLEWS and refiner.loads == LOADS
    assert not refiner.unresolved


def test_curve_in_load_splits_only_loads():
    print("delay quadratic in load, straight in slew")
    refiner = drive(Refiner(SLEWS, LOADS), lambda s, l: (0.05 + 0.2 * s + 3.0 * l * l, 0.05 + l))
    assert refiner.slews == SLEWS
    assert len(refiner.loads) > len(LOADS)
    assert set(LOADS) <= set(refiner.loads)


def test_at_most_three_halvings_per_interval():
    print("a kink that no number of halvings straightens")
    refiner = drive(Refiner(SLEWS, LOADS), lambda s, l: (0.05 + abs(s - 0.2345) + abs(l - 0.0321), 0.1))
    for axis, kit in (("slew", SLEWS), ("load", LOADS)):
        grid = refiner.slews if axis == "slew" else refiner.loads
        assert set(kit) <= set(grid)
        for lower, upper in zip(kit, kit[1:]):
            assert len([value for value in grid if lower <= value < upper]) <= 8
    assert refiner.unresolved
    assert all(ratio > 1.0 for ratio in refiner.unresolved.values())


def test_tables_follow_the_grid():
    refiner = drive(Refiner(SLEWS, LOADS), lambda s, l: (s + 10 * l, 2 * s))
    delay, transition = refiner.tables()
    assert len(delay) == len(refiner.slews) and len(delay[0]) == len(refiner.loads)
    assert delay[1][2] == pytest.approx(refiner.slews[1] + 10 * refiner.loads[2])
    assert transition[3][0] == pytest.approx(2 * refiner.slews[3])
