# Pi model response in closed form

import math
import time
from fractions import Fraction

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from askew import ceff, drive, loads, pimodel
from askew.ceff import CeffMiss, OutputCurrent, Source
from askew.loads import LoadMiss
from askew.pimodel import InvalidPiModel, PiModel
from askew.points import state_outputs
from askew.written import WrittenLibrary

FEMTO = 1e-15
PICO = 1e-12
VDD = 1.2
CORNER = "typ_1p20V_25C"
POINTS = (("sg13g2_inv_2", "rise", 0.05, "metal2_1mm"),
          ("sg13g2_buf_8", "fall", 0.25, "line_5kohm"),
          ("sg13g2_inv_2", "fall", 0.9, "tree_balanced_4"))
# Required agreement with the present integrations. They run at rtol 1e-9 against the exact closed form, so
# about 1e-8 is found.
AGREEMENT = 1e-3


class SessionRunner:
    def __init__(self, session):
        self.session = session

    def run(self, jobs):
        return [self.session.run(job) for job in jobs]


def table(values, slew, written):
    return lambda load: values.at(slew, load / written.cap_unit) * written.time_unit


@pytest.fixture(scope="module")
def real_points(kit, session):
    """Each point's key, the source fitted at its Ceff, its pi model and its thresholds."""
    library = WrittenLibrary()
    items = {index: drive.setting(kit, library, drive.Point(CORNER, driver, "A", "", edge, slew, case))
             for index, (driver, edge, slew, case) in enumerate(POINTS)}
    outputs = state_outputs(kit, items, SessionRunner(session))
    header, vdd = kit.header(CORNER), kit.corner(CORNER).vdd
    found = []
    for index, item in items.items():
        point, written = item.point, item.written

        # Reduce the net with every receiver at receiver_capacitance1 at the table slew
        estimate = item.arc.transition(point.edge).at(point.slew, item.total)
        receivers = {receiver.pin: Fraction(item.receiver_cells[receiver.pin].receiver_capacitance(
            receiver.input, point.edge, estimate) * written.cap_unit) for receiver in item.receivers}
        pi = pimodel.reduce_net(item.net, receivers).pi

        # Fit the source at Ceff
        delay = table(item.arc.delay(point.edge), point.slew, written)
        slew = table(item.arc.transition(point.edge), point.slew, written)
        edges = drive.thresholds(header, point.edge)
        result = ceff.effective_capacitance(outputs[index][0], pi, delay, slew, vdd, edges)
        source = ceff.fit_source(outputs[index][0], result.ceff, result.delay, result.slew, vdd, edges)
        print(f"{point.key}: pi {float(pi.near) / FEMTO:.2f} fF, {float(pi.resistance):.1f} ohm, "
              f"{float(pi.far) / FEMTO:.2f} fF, Ceff {result.ceff / FEMTO:.2f} fF")
        found.append((point.key, source, pi, edges))
    return found


# The integrations that the closed form replaced, kept as the second method: LSODA on the same two states
def reference_crossing(source, pi, middle):
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    vdd = source.vdd
    floor = min(source.level, source.output.lowest(0.0, middle))
    scale = (near + far) * vdd * middle / floor

    def rate(time, state):
        pin, lag = state
        net = source.current(pin) - lag * vdd / resistance
        return [scale * net / (near * vdd), scale * (net / (near * vdd) - lag / (resistance * far))]

    def crossing(time, state):
        return state[0] - middle
    crossing.terminal = True
    crossing.direction = 1

    solution = solve_ivp(rate, (0.0, 1.001), [0.0, 0.0], method="LSODA", events=crossing, rtol=1e-10, atol=1e-16)
    pin, lag = solution.y_events[0][0]
    return ceff.PinCrossing(time=source.start + scale * solution.t_events[0][0], pin=float(pin), lag=float(lag))


def reference_waveform(source, pi, span, samples=loads.SAMPLES):
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    vdd = source.vdd

    def rate(time, state):
        pin, lag = state
        net = source.current(min(pin, 1.0)) - lag * vdd / resistance
        return [net / (near * vdd), net / (near * vdd) - lag / (resistance * far)]

    solution = solve_ivp(rate, (0.0, span), [0.0, 0.0], method="LSODA", dense_output=True, rtol=1e-9, atol=1e-12)
    step = span / (samples - 1)
    progress = solution.sol(step * np.arange(samples))[0]
    return loads.Waveform(start=source.start, step=step, progress=np.minimum(progress, 1.0))


def fastest(function, repeats):
    best = math.inf
    for _ in range(repeats):
        begin = time.perf_counter()
        function()
        best = min(best, time.perf_counter() - begin)
    return best


def test_three_real_points_agree_with_the_present_integrations_to_about_1e_8(real_points):
    found = {"50% time": [], "20%/80% crossings": [], "lag": []}
    for key, source, pi, edges in real_points:
        present = reference_crossing(source, pi, edges.middle)
        closed = source.pi_crossing(pi, edges.middle)
        rise = present.time - source.start
        span = loads.PIN_SPAN * rise + loads.POLE_SPAN * float(pi.resistance * pi.far)
        before = reference_waveform(source, pi, span)
        after = loads.pin_waveform(source, pi, span)
        assert after.start == before.start and after.step == before.step
        assert len(after.progress) == len(before.progress) and np.max(after.progress) < 1.0

        # Compare the crossings from the source's start
        middle = max(abs(closed.time - present.time) / rise,
                     abs(after.crossing(edges.middle) - before.crossing(edges.middle)) / rise)
        slew = max(abs(after.crossing(level) - before.crossing(level)) / (before.crossing(level) - source.start)
                   for level in (edges.lower, edges.upper))
        lag = abs(closed.lag - present.lag) / present.lag
        for name, value in zip(found, (middle, slew, lag)):
            found[name].append(value)

        # Time both
        times = [fastest(lambda: reference_crossing(source, pi, edges.middle), 1),
                 fastest(lambda: source.pi_crossing(pi, edges.middle), 20),
                 fastest(lambda: reference_waveform(source, pi, span), 1),
                 fastest(lambda: loads.pin_waveform(source, pi, span), 20)]
        print(f"{key}: 50% time {middle:.1e}, slew crossings {slew:.1e}, lag {lag:.1e}; "
              f"crossing {times[0] * 1e3:.1f} ms against {times[1] * 1e3:.2f} ms, waveform of "
              f"{len(after.progress)} samples {times[2] * 1e3:.0f} ms against {times[3] * 1e3:.2f} ms")
    worst = {name: max(values) for name, values in found.items()}
    print("largest differences: " + ", ".join(f"{name} {value:.1e}" for name, value in worst.items()))
    for name, value in worst.items():
        assert value < AGREEMENT, f"{name} differs by {value:.2e}, where about 1e-8 was found"


def test_a_lumped_net_samples_the_inverse_of_the_capacitor_crossing(real_points):
    for key, source, pi, _ in real_points:
        capacitance = float(pi.near + pi.far)
        pin = loads.pin_waveform(source, PiModel(capacitance, 0.0, 0.0), 1e-9)
        inside = np.nonzero((pin.progress > 0) & (pin.progress < 0.999))[0][::50]
        back = np.array([source.capacitor_crossing(capacitance, progress) for progress in pin.progress[inside]])
        error = np.max(np.abs(back - pin.time[inside]) / (pin.time[inside] - source.start))
        print(f"{key}: {len(inside)} samples into {capacitance / FEMTO:.2f} fF, largest error {error:.1e}")
        assert error < 1e-12


def two_pole(current, near, resistance, far, time):
    """Pin progress and lag of a pi model driven by a constant current from rest."""
    total = near + far
    tau = resistance * near * far / total
    settle = -np.expm1(-np.asarray(time) / tau)
    return ((current * time / total + current * resistance * far ** 2 / total ** 2 * settle) / VDD,
            current * resistance * far / total * settle / VDD)


@pytest.mark.parametrize("level, drive_current", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_a_constant_current_into_one_capacitor_is_a_straight_ramp(level, drive_current):
    current, capacitance = min(level, drive_current), 50 * FEMTO
    source = Source(OutputCurrent([0.0, 1.0], [drive_current, drive_current]), level, 3 * PICO, VDD)
    for pi in (PiModel(30 * FEMTO, 0.0, 20 * FEMTO), PiModel(50 * FEMTO, 100.0, 0.0)):
        pin = loads.pin_waveform(source, pi, 100 * PICO)
        ramp = current * (pin.time - source.start) / (capacitance * VDD)
        crossing = source.pi_crossing(pi)
        print(f"level {level * 1e3:g} mA, Idc {drive_current * 1e3:g} mA, R {float(pi.resistance):g} ohm: "
              f"largest error {np.max(np.abs(pin.progress - np.minimum(ramp, 1.0))):.1e}")
        assert np.max(np.abs(pin.progress - np.minimum(ramp, 1.0))) < 1e-12
        assert pin.progress[-1] == 1.0
        assert crossing.time == pytest.approx(source.start + 0.5 * capacitance * VDD / current, rel=1e-12)
        assert crossing.lag == 0.0


@pytest.mark.parametrize("resistance", [1e-3, 1.0, 100.0, 1e3, 1e4])
def test_a_constant_current_into_a_pi_model_against_the_two_pole_solution(resistance):
    near, far, current = 20 * FEMTO, 80 * FEMTO, 1e-3
    source = Source(OutputCurrent([0.0, 1.0], [2e-3, 2e-3]), current, 0.0, VDD)
    pi = PiModel(near, resistance, far)

    # Solve the closed form for the pin's 50% time
    t50 = brentq(lambda time: two_pole(current, near, resistance, far, time)[0] - 0.5, 0.0, 1e-9,
                 xtol=1e-30, rtol=1e-15)
    _, lag = two_pole(current, near, resistance, far, t50)
    crossing = source.pi_crossing(pi)
    print(f"R {resistance:g} ohm: t50 {crossing.time / PICO:.9f} ps against {t50 / PICO:.9f} ps, "
          f"lag {crossing.lag:.9e} against {lag:.9e}")
    assert crossing.time == pytest.approx(t50, rel=1e-12)
    assert crossing.lag == pytest.approx(lag, rel=1e-12)

    # Check the waveform up to the rail
    waveform = loads.pin_waveform(source, pi, 200 * PICO)
    hand = two_pole(current, near, resistance, far, waveform.time)[0]
    inside = hand < 1
    assert np.max(np.abs(waveform.progress - hand)[inside]) < 1e-12
    assert np.all(waveform.progress[~inside] == 1.0)


def test_a_flat_piece_where_the_pin_matrix_is_singular():
    near, resistance, far, current = 10 * FEMTO, 2e3, 40 * FEMTO, 1e-3
    output = OutputCurrent([0.0, 0.3, 0.7, 1.0], [2e-3, current, current, 0.0])
    source = Source(output, math.inf, 0.0, VDD)
    pi = PiModel(near, resistance, far)
    total, tau = near + far, resistance * near * far / (near + far)

    # Start the flat piece at its first knot and end it inside, where the lag settles with one time constant
    first, second = source.pi_crossing(pi, 0.3), source.pi_crossing(pi, 0.6)
    elapsed = second.time - first.time
    settled = current * resistance * far / (total * VDD)
    lag = settled + (first.lag - settled) * math.exp(-elapsed / tau)
    pin = (total * 0.3 - far * first.lag + current * elapsed / VDD + far * lag) / total
    print(f"lag {second.lag:.9e} against {lag:.9e}, pin {pin:.12f} at 0.6")
    assert second.lag == pytest.approx(lag, rel=1e-10)
    assert pin == pytest.approx(0.6, abs=1e-12)


def test_a_current_that_reaches_zero_at_the_rail_never_gets_there():
    progress = np.linspace(0.0, 1.0, 41)
    source = Source(OutputCurrent(progress, 1e-3 * (1 - progress)), math.inf, 0.0, VDD)
    capacitance = 50 * FEMTO
    tau = capacitance * VDD / 1e-3

    # Follow 1 - exp(-t / tau) on one capacitor
    lumped = loads.pin_waveform(source, PiModel(capacitance, 0.0, 0.0), 20 * tau)
    hand = -np.expm1(-(lumped.time - lumped.start) / tau)
    print(f"one capacitor: largest error {np.max(np.abs(lumped.progress - hand)):.1e}, "
          f"last sample 1 - {1 - lumped.progress[-1]:.2e}")
    assert np.max(np.abs(lumped.progress - hand)) < 1e-12
    assert lumped.progress[-1] < 1.0

    # Let a pi model of the same total creep up to the rail
    pi = loads.pin_waveform(source, PiModel(10 * FEMTO, 1e3, 40 * FEMTO), 20 * tau)
    print(f"pi model: last sample 1 - {1 - pi.progress[-1]:.2e}")
    assert 1 - 1e-5 < pi.progress[-1] < 1.0
    assert np.all(np.diff(pi.progress) > -1e-15)


@pytest.mark.parametrize("level, current", [(0.0, [1e-3, 1e-3]), (1e-3, [1e-3, -1e-3])])
def test_a_current_that_vanishes_before_the_threshold_is_a_miss(level, current):
    source = Source(OutputCurrent([0.0, 1.0], current), level, 0.0, VDD)
    with pytest.raises(CeffMiss, match="50% crossing") as miss:
        source.pi_crossing(PiModel(20 * FEMTO, 100.0, 80 * FEMTO))
    print(f"level {level:g} A, Idc {current} A: {miss.value}")
    assert miss.value.rule == "50% crossing"


def test_garbled_inputs_are_refused():
    output = OutputCurrent([0.0, 0.5, 1.0], [1e-3, 1e-3, 0.0])
    source = Source(output, 2e-3, 0.0, VDD)
    pi = PiModel(20 * FEMTO, 100.0, 80 * FEMTO)

    # Refuse a characteristic with NaN, also one changed after its checks
    with pytest.raises(ValueError, match="finite"):
        OutputCurrent([0.0, 0.5, 1.0], [1e-3, math.nan, 0.0])
    output.current[1] = math.nan
    for function in (lambda source, pi: source.pi_crossing(pi), lambda source, pi: loads.pin_waveform(source, pi, 1e-9)):
        with pytest.raises(ValueError, match="finite"):
            function(source, pi)
    output.current[1] = 1e-3
    print("NaN in the characteristic: refused")

    # Refuse negative values of the pi model
    with pytest.raises(InvalidPiModel, match="negative far C"):
        source.pi_crossing(PiModel(20 * FEMTO, 100.0, -80 * FEMTO))
    with pytest.raises(LoadMiss, match="negative R") as miss:
        loads.pin_waveform(source, PiModel(20 * FEMTO, -100.0, 80 * FEMTO), 1e-9)
    assert miss.value.rule == "invalid pi model"
    print("negative R and C: refused")

    # Keep the present rule for a pin without capacitance
    for near in (0.0, -20 * FEMTO):
        with pytest.raises(CeffMiss, match="pin without capacitance"):
            source.pi_crossing(PiModel(near, 100.0, 80 * FEMTO))
        with pytest.raises(LoadMiss, match="pin without capacitance"):
            loads.pin_waveform(source, PiModel(near, 100.0, 80 * FEMTO), 1e-9)
    print("pin without capacitance: refused")
