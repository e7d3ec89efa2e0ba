import numpy as np
import pytest

from askew import characteristic
from askew.ceff import Thresholds
from askew.pimodel import PiModel
from askew.studies import driver_candidates
from askew.studies.driver_candidates import (DriverMiss, InputDriven, fit_input_driven, run_levels, shape,
                                             stepped_pin, trajectory)

FEMTO, PICO, VDD = 1e-15, 1e-12, 1.2


class Output:
    def __init__(self, progress, current):
        self.progress, self.current = np.asarray(progress, dtype=float), np.asarray(current, dtype=float)


def test_a_constant_current_into_one_capacitor_is_a_ramp():
    pin = stepped_pin(lambda number, u: 0.2e-3, PiModel(50 * FEMTO, 0.0, 0.0), VDD, -10 * PICO, 400 * PICO, 4000)
    # 0.2 mA into 50 fF moves 1.2 V in 300 ps
    assert pin.crossing(0.5) == pytest.approx(-10 * PICO + 150 * PICO, rel=1e-9)
    assert pin.progress[-1] == 1.0


def test_a_constant_current_into_a_pi_model_against_the_two_pole_solution():
    near, resistance, far, current = 20 * FEMTO, 1e3, 80 * FEMTO, 0.3e-3
    pin = stepped_pin(lambda number, u: current, PiModel(near, resistance, far), VDD, 0.0, 100 * PICO, 2000)
    total, tau = near + far, resistance * near * far / (near + far)
    time = pin.time
    hand = (current * time / total + current * resistance * far ** 2 / total ** 2 * -np.expm1(-time / tau)) / VDD
    inside = hand < 1
    print(f"largest difference {np.max(np.abs(pin.progress - hand)[inside]):.1e}")
    assert np.max(np.abs(pin.progress - hand)[inside]) < 1e-12


def test_a_pin_without_capacitance_is_refused():
    with pytest.raises(DriverMiss, match="pin without capacitance"):
        stepped_pin(lambda number, u: 1e-3, PiModel(0.0, 100.0, 80 * FEMTO), VDD, 0.0, 100 * PICO, 100)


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


def table(rows):
    inputs = np.linspace(0.0, 1.0, len(rows))
    return inputs, np.linspace(0.0, 1.0, len(rows[0])), np.asarray(rows, dtype=float)


def test_the_input_driven_current_is_bilinear_between_rows():
    source = InputDriven(table([[0.0, 0.0, 0.0], [2e-4, 1e-4, 0.0], [4e-4, 3e-4, 0.0]]), ramp=100 * PICO,
                         threshold=0.5)
    # At t = 0 the input is halfway, on the middle row; 25 ps later it is a quarter between rows two and three
    current = source.function(np.array([0.0, 25 * PICO, 1e-9]))
    assert current(0, 0.25) == pytest.approx(1.5e-4)
    assert current(1, 0.25) == pytest.approx(1.5e-4 + 0.5 * (3.5e-4 - 1.5e-4))
    assert current(2, 0.5) == pytest.approx(3e-4)


def test_the_fit_of_a_constant_current_against_the_hand_calculation():
    current = 0.2e-3
    source = InputDriven(table([[current] * 3] * 3), ramp=50 * PICO, threshold=0.5)
    edges, capacitance = Thresholds(0.2, 0.8, 0.5), 40 * FEMTO
    slew, delay = 150 * PICO, 90 * PICO
    scale = fit_input_driven(source, capacitance, delay, slew, VDD, edges, -100 * PICO, 2000 * PICO)
    # A current k I moves 60% of the swing in the slew, and the start shift puts 50% at the delay
    assert scale == pytest.approx(0.6 * capacitance * VDD / (current * slew), rel=1e-4)
    middle, found = driver_candidates.lumped_figures(source, capacitance, VDD, -100 * PICO, 2000 * PICO, edges)
    assert middle + source.shift == pytest.approx(delay, rel=1e-4) and found == pytest.approx(slew, rel=1e-4)


def test_a_slew_that_no_scale_reaches_is_a_miss():
    source = InputDriven(table([[0.2e-3] * 3] * 3), ramp=50 * PICO, threshold=0.5)
    with pytest.raises(DriverMiss, match="no scale"):
        fit_input_driven(source, 40 * FEMTO, 90 * PICO, 0.01 * PICO, VDD, Thresholds(0.2, 0.8, 0.5), -100 * PICO,
                         2000 * PICO)


class Item:
    class Point:
        key, edge = "point", "rise"
    point = Point()
    sense = "negative_unate"

    class Cell:
        output = "Y"
    kit_cell = Cell()


def test_a_dc_table_of_the_wrong_size_fails_and_a_falling_input_reverses_its_rows():
    columns = characteristic.STEPS + 1
    with pytest.raises(DriverMiss, match="holds"):
        driver_candidates.dc_table({"vectors": {"v(y)": [0.0] * 10, "i(vout)": [0.0] * 10}}, Item(), VDD)
    rows = driver_candidates.DC_INPUTS + 1
    voltage = np.tile(np.linspace(0.0, VDD, columns), rows)
    current = np.repeat(np.arange(rows, dtype=float), columns)
    inputs, output, found = driver_candidates.dc_table({"vectors": {"v(y)": voltage, "i(vout)": current}}, Item(),
                                                       VDD)
    # A rising output of an inverting cell follows a falling input, so the last swept row comes first
    assert found[0][0] == rows - 1 and found[-1][0] == 0 and inputs[0] == 0.0 and output[-1] == 1.0
