# Load waveforms

import math
from fractions import Fraction

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from askew import loads
from askew.cases import DRIVER, Builder
from askew.ceff import OutputCurrent, Source, Thresholds
from askew.loads import LoadMiss, Waveform
from askew.pimodel import PiModel

FEMTO = 1e-15
PICO = 1e-12
VDD = 1.2
RECEIVER = "ld1:A"


def one_section(resistance, far):
    """The driver pin, a resistor and one receiver node; its capacitance comes as the receiver's load."""
    builder = Builder([RECEIVER])
    builder.resistor(DRIVER, RECEIVER, Fraction(resistance))
    return builder.net


def test_constant_current_into_one_section():
    near, resistance, far, current = 20 * FEMTO, 1e3, 80 * FEMTO, 0.3e-3
    total, tau = near + far, resistance * near * far / (near + far)
    source = Source(OutputCurrent([0.0, 1.0], [1.0, 1.0]), current, 3 * PICO, VDD)
    pin = loads.pin_waveform(source, PiModel(near, resistance, far), 100 * PICO)

    # Hand-derived node voltages of a pi driven from rest by a constant current
    time = pin.time - source.start
    ramp = current * time / total
    settle = 1 - np.exp(-time / tau)
    near_hand = (ramp + current * resistance * far ** 2 / total ** 2 * settle) / VDD
    far_hand = (ramp - current * resistance * near * far / total ** 2 * settle) / VDD
    inside = near_hand < 1
    print(f"pin against hand: {np.max(np.abs(pin.progress - near_hand)[inside]):.2e}")
    assert np.max(np.abs(pin.progress - near_hand)[inside]) < 1e-6

    # The far node through the transfer of the one section, R against the receiver's C
    net = one_section(resistance, far)
    model = loads.transfer(net, {RECEIVER: Fraction(far)}, RECEIVER, 2)
    poles, residues, direct = model.poles_residues()
    assert model.order == 1 and poles[0] == pytest.approx(-1 / (resistance * far))
    response = loads.respond(pin, poles, residues, direct)
    compare = response.time - source.start < 100 * PICO
    hand = np.interp(response.time[compare], pin.time, far_hand)
    print(f"far node against hand: {np.max(np.abs(response.progress[compare] - hand)):.2e}")
    assert pin.progress[-1] < 1 and np.max(np.abs(response.progress[compare] - hand)) < 1e-6


def test_linear_characteristic_against_a_second_integration():
    near, resistance, far, driver = 10 * FEMTO, 2e3, 90 * FEMTO, 1.5e3
    output = OutputCurrent(np.linspace(0, 1, 11), VDD * (1 - np.linspace(0, 1, 11)) / driver)
    source = Source(output, 2e-3, 0.0, VDD)
    span = 2000 * PICO
    pin = loads.pin_waveform(source, PiModel(near, resistance, far), span)
    net = one_section(resistance, far)
    model = loads.transfer(net, {RECEIVER: Fraction(far)}, RECEIVER, 4)
    response = loads.respond(pin, *model.poles_residues())

    # Integrate the two nodes with the source straight, Radau and tight tolerances
    def rate(time, state):
        pin_volts, far_volts = state
        flow = (pin_volts - far_volts) / resistance
        drive = min(2e-3, VDD * (1 - pin_volts / VDD) / driver)
        return [(drive - flow) / near, flow / far]

    second = solve_ivp(rate, (0, span), [0, 0], method="Radau", rtol=1e-10, atol=1e-14, dense_output=True)
    times = np.linspace(0, span, 400)
    pin_second, far_second = second.sol(times) / VDD
    pin_first = np.interp(times, pin.time, pin.progress)
    far_first = np.interp(times, response.time, response.progress)
    print(f"pin {np.max(np.abs(pin_first - pin_second)):.2e}, far {np.max(np.abs(far_first - far_second)):.2e}")
    assert np.max(np.abs(pin_first - pin_second)) < 1e-5 and np.max(np.abs(far_first - far_second)) < 1e-4
    delay = response.single(0.5)
    assert delay == pytest.approx(np.interp(0.5, far_second, times), rel=1e-4)


def test_a_pin_without_capacitance_is_refused():
    source = Source(OutputCurrent([0.0, 1.0], [1e-3, 1e-3]), 1e-3, 0.0, VDD)
    with pytest.raises(LoadMiss, match="pin without capacitance"):
        loads.pin_waveform(source, PiModel(0.0, 100.0, 80 * FEMTO), 100 * PICO)


def test_two_crossings_are_a_miss():
    ringing = Waveform(start=0.0, step=1 * PICO, progress=np.array([0.0, 0.3, 0.6, 0.45, 0.7, 1.0]))
    assert ringing.crossings(0.5) == [pytest.approx(1.6667 * PICO, rel=1e-4), pytest.approx(3.2 * PICO)]
    with pytest.raises(LoadMiss, match="crosses 0.5 of the swing 3 times"):
        ringing.single(0.5)
    plain = Waveform(start=0.0, step=1 * PICO, progress=np.array([0.0, 0.3, 0.6, 0.8, 1.0]))
    assert plain.single(0.5) == pytest.approx(1.6667 * PICO, rel=1e-4)
    with pytest.raises(LoadMiss, match="does not reach"):
        Waveform(0.0, 1 * PICO, np.array([0.0, 0.2, 0.4])).single(0.5)


def ramp_response(tau, ramp, level):
    """When a unit ramp of the given length, through R into C of time constant tau, reaches level."""
    def value(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - tau / ramp * math.exp(-time / tau) * math.expm1(ramp / tau)
    return brentq(lambda time: value(time) - level, 0.0, ramp + 50 * tau, xtol=1e-20, rtol=1e-13)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_two_windows_through_one_section_against_the_hand_calculation(edge):
    resistance, ramp = 2e3, 60 * PICO
    delay_load, first_load, second_load = 8 * FEMTO, 6 * FEMTO, 11 * FEMTO
    # Unequal slew thresholds, 30% and 90% of VDD, so that a swapped edge gives another slew
    lower, upper = 0.3, 0.9
    if edge == "fall":
        lower, upper = 1 - upper, 1 - lower
    thresholds = Thresholds(lower=lower, upper=upper, middle=0.5)
    span, samples = 400 * PICO, 40001
    step = span / (samples - 1)
    pin = Waveform(start=0.0, step=step, progress=np.minimum(step * np.arange(samples) / ramp, 1.0))
    parts = tuple({RECEIVER: Fraction(load)} for load in (delay_load, first_load, second_load))
    found = loads.load_figures(one_section(resistance, 0), parts, RECEIVER, [pin] * 3, thresholds)

    # Delay on the delay's capacitor, each half of the slew on its own window's
    tau = [resistance * load for load in (delay_load, first_load, second_load)]
    delay = ramp_response(tau[0], ramp, 0.5)
    slew = (ramp_response(tau[1], ramp, 0.5) - ramp_response(tau[1], ramp, lower)
            + ramp_response(tau[2], ramp, upper) - ramp_response(tau[2], ramp, 0.5))
    print(f"{edge}: delay {found.delay / PICO:.4f} ps and slew {found.slew / PICO:.4f} ps against "
          f"{delay / PICO:.4f} ps and {slew / PICO:.4f} ps on paper")
    assert found.delay == pytest.approx(delay, rel=1e-5) and found.slew == pytest.approx(slew, rel=1e-4)

    # The windows swapped between the halves give another slew
    swapped = (ramp_response(tau[2], ramp, 0.5) - ramp_response(tau[2], ramp, lower)
               + ramp_response(tau[1], ramp, upper) - ramp_response(tau[1], ramp, 0.5))
    assert found.slew != pytest.approx(swapped, rel=1e-2)


def test_a_response_that_misses_its_last_threshold_after_50_percent_is_a_miss():
    step = 1 * PICO
    pin = Waveform(start=0.0, step=step, progress=np.minimum(step * np.arange(2001) / (60 * PICO), 0.85))
    parts = tuple({RECEIVER: Fraction(load)} for load in (8 * FEMTO, 6 * FEMTO, 11 * FEMTO))
    with pytest.raises(LoadMiss, match="does not reach 0.9 of the swing"):
        loads.load_figures(one_section(2e3, 0), parts, RECEIVER, [pin] * 3, Thresholds(0.3, 0.9, 0.5))


def test_order_grows_until_two_orders_agree(monkeypatch):
    from askew import cases

    net, _ = cases.load("metal2_3mm")
    loads_at = {pin: Fraction(5, 10**15) for pin in net.receivers}
    source = Source(OutputCurrent([0.0, 1.0], [1e-3, 1e-3]), 0.5e-3, 0.0, VDD)
    pin = loads.pin_waveform(source, PiModel(60 * FEMTO, 700.0, 220 * FEMTO), 3000 * PICO)
    waveform, order, delays, flags = loads.grown_response(net, loads_at, "ld1:A", pin, 0.5)
    print(f"order {order}, delays {[round(float(delay) / PICO, 4) for delay in delays]} ps, flags {flags}")
    assert order == len(delays) + 1 and abs(delays[-1] / delays[-2] - 1) <= loads.ORDER_SHARE

    # The last order allowed at the order found passes, one below it is a miss
    monkeypatch.setattr(loads, "LAST_ORDER", order)
    assert loads.grown_response(net, loads_at, "ld1:A", pin, 0.5)[1] == order
    monkeypatch.setattr(loads, "LAST_ORDER", order - 1)
    with pytest.raises(LoadMiss, match="order"):
        loads.grown_response(net, loads_at, "ld1:A", pin, 0.5)


def test_every_receiver_and_order_shares_one_factored_net_per_set_of_loads(monkeypatch):
    from askew import cases, lanczos

    net, _ = cases.load("tree_balanced_4")
    first = {pin: Fraction(5, 10**15) for pin in net.receivers}
    second = {pin: Fraction(9, 10**15) for pin in net.receivers}
    parts = (first, dict(first), second)
    source = Source(OutputCurrent([0.0, 1.0], [1e-3, 1e-3]), 0.5e-3, 0.0, VDD)
    pin = loads.pin_waveform(source, PiModel(20 * FEMTO, 300.0, 40 * FEMTO), 2000 * PICO)
    thresholds = Thresholds(0.2, 0.8, 0.5)
    alone = [loads.load_figures(net, parts, receiver, [pin] * 3, thresholds) for receiver in net.receivers]

    # Count the factorisations with the sets shared between receivers
    made = []
    original = lanczos.Factored.__init__

    def counted(self, *arguments, **options):
        made.append(1)
        original(self, *arguments, **options)
    monkeypatch.setattr(lanczos.Factored, "__init__", counted)
    shared = {}
    together = [loads.load_figures(net, parts, receiver, [pin] * 3, thresholds, shared) for receiver in net.receivers]
    print(f"{len(made)} factorisations for {len(net.receivers)} receivers and two distinct sets of loads")
    assert len(made) == 2 and sorted(shared) == [0, 2]
    assert [(found.delay, found.slew) for found in together] == [(found.delay, found.slew) for found in alone]


def test_a_part_with_the_delays_loads_but_its_own_pin_takes_its_own_response():
    net = one_section(2e3, 0)
    loads_at = {RECEIVER: Fraction(8, 10**15)}
    step = 1 * PICO
    slow = Waveform(start=0.0, step=step, progress=np.minimum(step * np.arange(4001) / (200 * PICO), 1.0))
    fast = Waveform(start=0.0, step=step, progress=np.minimum(step * np.arange(4001) / (50 * PICO), 1.0))
    thresholds = Thresholds(0.2, 0.8, 0.5)
    mixed = loads.load_figures(net, (loads_at,) * 3, RECEIVER, [slow, fast, fast], thresholds)
    alone = loads.load_figures(net, (loads_at,) * 3, RECEIVER, [fast] * 3, thresholds)
    # The delay follows the slow pin and the slew the fast one, as if each part stood alone
    assert mixed.slew == pytest.approx(alone.slew, rel=1e-9) and mixed.delay > alone.delay + 50 * PICO
