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
    print("1% of a 100 ps value, and 0.5 ps below 50 ps, on both sides")
    assert miss_ratio(0.10101, 0.1) > 1.0 and miss_ratio(0.09899, 0.1) > 1.0
    assert miss_ratio(0.10099, 0.1) < 1.0 and miss_ratio(0.09901, 0.1) < 1.0
    assert miss_ratio(0.010501, 0.01) > 1.0 and miss_ratio(0.009499, 0.01) > 1.0
    assert miss_ratio(0.010499, 0.01) < 1.0 and miss_ratio(0.009501, 0.01) < 1.0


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


def test_at_most_five_halvings_per_interval():
    print("a kink that no number of halvings straightens")
    refiner = drive(Refiner(SLEWS, LOADS), lambda s, l: (0.05 + abs(s - 0.2345) + abs(l - 0.0321), 0.1))
    for axis, kit in (("slew", SLEWS), ("load", LOADS)):
        grid = refiner.slews if axis == "slew" else refiner.loads
        assert set(kit) <= set(grid)
        for lower, upper in zip(kit, kit[1:]):
            assert len([value for value in grid if lower <= value < upper]) <= 32
    assert refiner.unresolved
    assert all(ratio > 1.0 for ratio in refiner.unresolved.values())


def bend_in_first_interval(error):
    """Straight in slew; a parabola over the first load interval whose centre error there is `error` ns.

    Linear interpolation of a x^2 over a width w misses its centre by a w^2 / 4, so each halving divides
    the error by four. Values stay below 50 ps, where the 0.5 ps bound holds rather than the 1%.
    """
    lower, upper = LOADS[0], LOADS[1]
    curvature = 4 * error / (upper - lower) ** 2

    def table(slew, load):
        bend = curvature * (upper - load) ** 2 if load < upper else 0.0
        return 0.005 + 0.004 * slew + bend, 0.02 + 0.01 * slew + 0.1 * load

    return table


def test_sharp_first_interval_needs_three_halvings():
    # 8.5 ps at the kit interval: 2.1 and 0.53 ps after one and two halvings miss, 0.13 ps after three passes
    refiner = drive(Refiner(SLEWS, LOADS), bend_in_first_interval(0.0085))
    width = (LOADS[1] - LOADS[0]) / 8
    first = [load for load in refiner.loads if LOADS[0] <= load < LOADS[1]]
    print(f"first interval: {first}")
    assert first == pytest.approx([LOADS[0] + step * width for step in range(8)], rel=1e-6)
    assert refiner.loads[len(first):] == LOADS[1:] and refiner.slews == SLEWS
    assert not refiner.unresolved


def test_interval_that_needs_six_halvings_is_listed():
    # 600 ps at the kit interval is 0.586 ps after five halvings, 1.17 times the bound, and would pass at six
    refiner = drive(Refiner(SLEWS, LOADS), bend_in_first_interval(0.6))
    smallest = min(upper - lower for lower, upper in zip(refiner.loads, refiner.loads[1:]))
    print(f"smallest load interval {smallest:.6g}, unresolved {refiner.unresolved}")
    assert smallest == pytest.approx((LOADS[1] - LOADS[0]) / 32, rel=1e-5)
    assert refiner.unresolved
    for (_, _, load_low, load_high), ratio in refiner.unresolved.items():
        assert LOADS[0] <= load_low and load_high <= LOADS[1]
        assert load_high - load_low == pytest.approx(smallest, rel=1e-5) and ratio > 1.0
    # Where the values lie below 50 ps the bound is 0.5 ps, so the worst is exactly the hand figure
    assert max(refiner.unresolved.values()) == pytest.approx(0.6 / 4**5 / 0.5e-3, rel=1e-6)


def test_tables_follow_the_grid():
    refiner = drive(Refiner(SLEWS, LOADS), lambda s, l: (s + 10 * l, 2 * s))
    delay, transition = refiner.tables()
    assert len(delay) == len(refiner.slews) and len(delay[0]) == len(refiner.loads)
    assert delay[1][2] == pytest.approx(refiner.slews[1] + 10 * refiner.loads[2])
    assert transition[3][0] == pytest.approx(2 * refiner.slews[3])
