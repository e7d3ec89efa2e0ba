import numpy as np
import pytest

from askew.ceff import Thresholds
from askew.follower import FollowerMiss, lumped_figures
from askew.studies.driver_candidates import Scaled, fit_scale, run_levels, shape, trajectory
from test_follower import table

FEMTO, PICO, VDD = 1e-15, 1e-12, 1.2


class Output:
    def __init__(self, progress, current):
        self.progress, self.current = np.asarray(progress, dtype=float), np.asarray(current, dtype=float)


def test_the_dc_shape_interpolates_and_holds_its_ends():
    at = shape(Output([0.0, 0.5, 1.0], [4e-4, 3e-4, 0.0]))
    assert at(0.25) == pytest.approx(3.5e-4) and at(0.75) == pytest.approx(1.5e-4)
    assert at(-0.1) == pytest.approx(4e-4) and at(1.2) == pytest.approx(0.0)


def test_the_run_level_is_held_once_its_dc_current_is_small():
    at = shape(Output([0.0, 0.9, 1.0], [1e-3, 1e-3, 0.0]))
    progress = np.array([0.0, 0.5, 0.99, 0.999])
    current = np.array([2e-4, 6e-4, 1e-5, 1e-6])
    levels = run_levels(None, progress, current, at)
    # At 0.99 the DC current is 0.1 mA, above 5% of 1 mA; at 0.999 it is 10 uA and the level is held
    assert levels == pytest.approx([0.2, 0.6, 0.1, 0.1])


def test_a_trajectory_is_put_in_the_delay_frame_with_its_current():
    result = {"vectors": {"time": [0.0, 1e-10, 2e-10, 3e-10], "vout": [1.2, 1.2, 0.0, 0.0]},
              "measures": {"tin": 1e-10}}
    grid, progress, current = trajectory(result, VDD, "fall", 10 * FEMTO, samples=301)
    assert grid[0] == pytest.approx(-1e-10) and progress[150] == pytest.approx(0.5)
    # 10 fF moved over 1.2 V in 100 ps takes 0.12 mA
    assert current[150] == pytest.approx(0.12e-3, rel=1e-6)


# Candidate (a) k

def test_the_fit_of_a_constant_current_against_the_hand_calculation():
    current = 0.2e-3
    source = Scaled(table([[current] * 3] * 3), ramp=50 * PICO, threshold=0.5)
    edges, capacitance = Thresholds(0.2, 0.8, 0.5), 40 * FEMTO
    slew, delay = 150 * PICO, 90 * PICO
    scale = fit_scale(source, capacitance, delay, slew, VDD, edges, -100 * PICO, 2000 * PICO)
    # A current k I moves 60% of the swing in the slew, and the shift puts 50% at the delay
    assert scale == pytest.approx(0.6 * capacitance * VDD / (current * slew), rel=1e-4)
    middle, found = lumped_figures(source, capacitance, VDD, -100 * PICO, 2000 * PICO, edges)
    assert middle + source.shift == pytest.approx(delay, rel=1e-4) and found == pytest.approx(slew, rel=1e-4)


@pytest.mark.parametrize("needed, reached", [(19.5, True), (20.5, False), (0.052, True), (0.048, False)])
def test_a_scale_just_inside_or_past_either_end_of_its_range(needed, reached):
    current, capacitance = 0.2e-3, 40 * FEMTO
    source = Scaled(table([[current] * 3] * 3), ramp=50 * PICO, threshold=0.5)
    slew = 0.6 * capacitance * VDD / (current * needed)
    arguments = (source, capacitance, 90 * PICO, slew, VDD, Thresholds(0.2, 0.8, 0.5), -100 * PICO, 2000 * PICO)
    if reached:
        assert fit_scale(*arguments) == pytest.approx(needed, rel=1e-4)
    else:
        with pytest.raises(FollowerMiss, match="no scale"):
            fit_scale(*arguments)
