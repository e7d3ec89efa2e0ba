# Ceff charge balance

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from askew.ceff import (LIMIT, TOLERANCE, CeffMiss, OutputCurrent, Source, Thresholds, effective_capacitance,
                        find_root, fit_source)
from askew.pimodel import InvalidPiModel, PiModel

FEMTO = 1e-15
PICO = 1e-12
VDD = 1.2

# Linear tables of the hand calculation, in ps and fF
SLEW_AT_ZERO, SLEW_SLOPE = 20.0, 0.5
DELAY_AT_ZERO, DELAY_SLOPE = 15.0, 0.4


def slew_table(capacitance):
    return (SLEW_AT_ZERO + SLEW_SLOPE * capacitance / FEMTO) * PICO


def delay_table(capacitance):
    return (DELAY_AT_ZERO + DELAY_SLOPE * capacitance / FEMTO) * PICO


def flat(current=2e-3):
    return OutputCurrent([0.0, 1.0], [current, current])


def saturating():
    """2 mA up to 40% of the edge, then falling linearly to zero at the rail."""
    progress = np.linspace(0.0, 1.0, 21)
    return OutputCurrent(progress, 2e-3 * np.minimum(1.0, (1.0 - progress) / 0.6))


def resistive(driver=1e3):
    """DC current of a plain resistor to the rail, so the source nearly becomes a step behind it."""
    progress = np.linspace(0.0, 1.0, 41)
    return OutputCurrent(progress, VDD * (1.0 - progress) / driver)


def pi(near, resistance, far):
    return PiModel(near=near * FEMTO, resistance=resistance, far=far * FEMTO)


def constant_current_pin(current, near, resistance, far, time):
    """Pin voltage of a pi model driven by a constant current from rest."""
    total = near + far
    tau = resistance * near * far / total
    return current * time / total + current * resistance * far ** 2 / total ** 2 * (1 - math.exp(-time / tau))


def hand_ceff(near, resistance, far):
    """Paper root for the flat driver and the linear slew table, with the exponential of the pin neglected.

    The balance C = 2 I t50 / VDD with I = 0.6 C VDD / slew(C) gives t50 = slew(C) / 1.2, and the pin
    equation then reads 1 = C / Ctot + C R far^2 / (Ctot^2 t50). With slew = s0 + k C this is the quadratic
    -(k / Ctot) C^2 + (k - s0 / Ctot - 1.2 R far^2 / Ctot^2) C + s0 = 0, worked in fF and ps.
    """
    total = near + far
    beta = resistance * far ** 2 / total ** 2 * 1e-3
    a = -SLEW_SLOPE / total
    b = SLEW_SLOPE - SLEW_AT_ZERO / total - 1.2 * beta
    c = SLEW_AT_ZERO
    return (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)


def test_pi_crossing_of_a_constant_current():
    near, far, current = 20 * FEMTO, 80 * FEMTO, 1e-3
    for resistance in (1e-3, 1.0, 100.0, 1e3, 1e4):
        crossing = Source(flat(), current, 0.0, VDD).pi_crossing(PiModel(near, resistance, far))

        # Solve the closed form for the pin's 50% time
        t50 = brentq(lambda time: constant_current_pin(current, near, resistance, far, time) - VDD / 2,
                     0.0, 1e-9, xtol=1e-30, rtol=1e-15)
        tau = resistance * near * far / (near + far)
        lag = current * resistance * far / (near + far) * (1 - math.exp(-t50 / tau)) / VDD
        print(f"R {resistance:g} ohm: t50 {crossing.time / PICO:.9f} ps against {t50 / PICO:.9f} ps, "
              f"lag {crossing.lag:.6e} against {lag:.6e}")
        assert crossing.time == pytest.approx(t50, rel=1e-8)
        assert crossing.lag == pytest.approx(lag, rel=1e-8)


def test_ceff_against_the_hand_calculation():
    # Check the paper root and the driver at it
    expected = (0.2232 + math.sqrt(0.2232 ** 2 + 0.4)) / 0.01
    assert hand_ceff(20.0, 100.0, 80.0) == pytest.approx(expected, rel=1e-12)
    slew = SLEW_AT_ZERO + SLEW_SLOPE * expected
    print(f"paper: 0.005 C^2 - 0.2232 C - 20 = 0 gives Ceff {expected:.4f} fF, slew {slew:.3f} ps, "
          f"t50 {slew / 1.2:.3f} ps against tau 1.6 ps")
    assert math.exp(-slew / 1.2 / 1.6) < 1e-14

    result = effective_capacitance(flat(), pi(20.0, 100.0, 80.0), delay_table, slew_table, VDD)
    level = expected * FEMTO * VDD * 0.6 / (slew * PICO)
    start = DELAY_AT_ZERO + DELAY_SLOPE * expected - slew / 1.2
    print(f"product: Ceff {result.ceff / FEMTO:.4f} fF in {result.evaluations} evaluations, "
          f"level {result.level * 1e3:.6f} mA (paper {level * 1e3:.6f}), t0 {result.start / PICO:.4f} ps "
          f"(paper {start:.4f}), delay {result.delay / PICO:.4f} ps, slew {result.slew / PICO:.4f} ps")
    assert result.ceff / FEMTO == pytest.approx(expected, rel=2 * TOLERANCE)
    assert result.level == pytest.approx(level, rel=2 * TOLERANCE)
    assert result.start / PICO == pytest.approx(start, abs=0.01)
    assert result.delay == pytest.approx(delay_table(result.ceff), rel=1e-12)
    assert result.slew == pytest.approx(slew_table(result.ceff), rel=1e-12)

    # Show that a swap or a doubling lands far outside the tolerance
    for label, variant in (("near and far swapped", (80.0, 100.0, 20.0)), ("near doubled", (40.0, 100.0, 80.0)),
                           ("far doubled", (20.0, 100.0, 160.0))):
        paper = hand_ceff(*variant)
        other = effective_capacitance(flat(), pi(*variant), delay_table, slew_table, VDD)
        shift = abs(paper / expected - 1)
        print(f"{label}: paper {paper:.4f} fF, product {other.ceff / FEMTO:.4f} fF, "
              f"shift {100 * shift:.2f}% against a tolerance of {100 * TOLERANCE:.2f}%")
        assert other.ceff / FEMTO == pytest.approx(paper, rel=2 * TOLERANCE)
        assert shift > 50 * TOLERANCE


def test_ceff_with_the_exponential_of_the_pin():
    near, resistance, far = 20.0, 1e3, 80.0
    total = near + far
    tau = resistance * near * far / total * 1e-3

    # Bisect the paper equation 1 = C / Ctot + C R far^2 (1 - exp(-t50 / tau)) / (Ctot^2 t50)
    def paper(capacitance):
        t50 = (SLEW_AT_ZERO + SLEW_SLOPE * capacitance) / 1.2
        share = capacitance * resistance * far ** 2 / total ** 2 * 1e-3 * (1 - math.exp(-t50 / tau)) / t50
        return capacitance / total + share - 1

    low, high = near, total
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if paper(middle) < 0 else (low, middle)
    expected = (low + high) / 2

    result = effective_capacitance(flat(), pi(near, resistance, far), delay_table, slew_table, VDD)
    print(f"R 1 kohm: paper {expected:.4f} fF, product {result.ceff / FEMTO:.4f} fF "
          f"in {result.evaluations} evaluations")
    assert result.ceff / FEMTO == pytest.approx(expected, rel=2 * TOLERANCE)


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_fit_reproduces_the_table(derate):
    output = saturating()
    thresholds = Thresholds(derate=derate)
    capacitance, delay = 50 * FEMTO, 30 * PICO

    def exact_span(level, start, end):
        return quad(lambda u: 1 / min(level, float(output.at(u))), start, end,
                    points=list(output.progress[1:-1]), epsabs=0, epsrel=1e-13, limit=200)[0]

    # Fit a slow slew, where the closed form holds, and a fast one, where Idc limits the source
    for slew in (80 * PICO / derate, 35 * PICO / derate):
        source = fit_source(output, capacitance, delay, slew, VDD, thresholds)
        span = source.capacitor_crossing(capacitance, 0.8) - source.capacitor_crossing(capacitance, 0.2)
        independent = capacitance * VDD * exact_span(source.level, 0.2, 0.8)
        closed = capacitance * VDD * 0.6 / (slew * derate)
        holds = closed <= float(output.at(0.8))
        print(f"derate {derate:g}, slew {slew / PICO:g} ps: level {source.level * 1e3:.6f} mA, closed form "
              f"{closed * 1e3:.6f} mA ({'holds' if holds else 'does not hold'}), t0 {source.start / PICO:.6f} ps, "
              f"slew back {span / derate / PICO:.9f} ps, delay back "
              f"{source.capacitor_crossing(capacitance, 0.5) / PICO:.9f} ps")
        assert span == pytest.approx(slew * derate, rel=1e-9)
        assert independent == pytest.approx(slew * derate, rel=1e-9)
        assert source.capacitor_crossing(capacitance, 0.5) == pytest.approx(delay, rel=1e-9)
        assert source.start + capacitance * VDD * exact_span(source.level, 0.0, 0.5) == pytest.approx(delay, rel=1e-9)
        if holds:
            assert source.level == pytest.approx(closed, rel=1e-12)
        else:
            assert source.level > closed * 1.01

    # Refuse a slew faster than the DC current allows
    fastest = capacitance * VDD * exact_span(math.inf, 0.2, 0.8) / derate
    with pytest.raises(CeffMiss, match="slew unreachable") as caught:
        fit_source(output, capacitance, delay, fastest * 0.999, VDD, thresholds)
    print(f"derate {derate:g}, fastest slew {fastest / PICO:.4f} ps: {caught.value}")
    source = fit_source(output, capacitance, delay, fastest * 1.001, VDD, thresholds)
    print(f"derate {derate:g}, slew 0.1% slower than that: level {source.level * 1e3:.6f} mA")


def test_output_current_inputs():
    class Swept:
        progress = np.array([1e-10, 0.5, 1.0 - 1e-10])
        current = np.array([2e-3, 1e-3, 0.0])

    for label, given in (("object", Swept()), ("pair", (Swept.progress, Swept.current))):
        output = OutputCurrent.of(given)
        print(f"{label}: Idc(0.25) {output.at(0.25) * 1e3:.4f} mA")
        assert output.at(0.25) == pytest.approx(1.5e-3, rel=1e-9)
    with pytest.raises(ValueError, match="not over 0 to 1"):
        OutputCurrent([0.0, 0.9], [1e-3, 1e-3])
    with pytest.raises(ValueError, match="increase strictly"):
        OutputCurrent([0.0, 0.5, 0.5, 1.0], [1e-3, 1e-3, 1e-3, 1e-3])

def test_lumped_net():
    for model in (pi(30.0, 0.0, 70.0), pi(30.0, 500.0, 0.0), pi(0.0, 0.0, 45.0)):
        result = effective_capacitance(saturating(), model, delay_table, slew_table, VDD)
        print(f"lumped {model}: Ceff {result.ceff / FEMTO:.6g} fF in {result.evaluations} evaluations")
        assert result.ceff == model.total
        assert result.evaluations == 0
        assert result.delay == delay_table(model.total) and result.slew == slew_table(model.total)


def test_lumped_crossing():
    source = fit_source(saturating(), 100 * FEMTO, 40 * PICO, 60 * PICO, VDD)
    for model in (pi(30.0, 0.0, 70.0), pi(100.0, 500.0, 0.0)):
        crossing = source.pi_crossing(model)
        print(f"lumped {model}: pin crosses 50% at {crossing.time / PICO:.6f} ps")
        assert crossing.time == pytest.approx(40 * PICO, rel=1e-12) and crossing.lag == 0


def test_thirty_evaluations_pass_and_thirty_one_miss():
    def step(x):
        return 1.0 if x < 1.0 else -1.0

    # Widen a bisection-like bracket until it needs exactly 30 and 31 evaluations
    root, evaluations = find_root(step, 0.5, 0.5 + 2.0 ** 14)
    print(f"step over 2^14: root {root:.6f} in {evaluations} evaluations with the limit {LIMIT}")
    assert evaluations == LIMIT == 30
    assert root == pytest.approx(1.0, rel=TOLERANCE)
    _, needed = find_root(step, 0.5, 0.5 + 2.0 ** 15, limit=1000)
    assert needed == 31
    with pytest.raises(CeffMiss, match="evaluation limit") as caught:
        find_root(step, 0.5, 0.5 + 2.0 ** 15)
    print(f"step over 2^15 needs {needed}: {caught.value}")

    # Set the limit of a real case at and just below its own count
    model = pi(20.0, 1e3, 80.0)
    needed = effective_capacitance(flat(), model, delay_table, slew_table, VDD, limit=1000).evaluations
    result = effective_capacitance(flat(), model, delay_table, slew_table, VDD, limit=needed)
    assert result.evaluations == needed
    with pytest.raises(CeffMiss, match="evaluation limit") as caught:
        effective_capacitance(flat(), model, delay_table, slew_table, VDD, limit=needed - 1)
    print(f"pi 20 fF, 1 kohm, 80 fF needs {needed} evaluations: passes at {needed}, at {needed - 1} {caught.value}")


def test_misses_and_refusals():
    with pytest.raises(CeffMiss, match="bracket") as caught:
        find_root(lambda x: x * x + 1, -1.0, 2.0, name="charge balance")
    print(f"no sign change: {caught.value}")

    for model in (pi(-1.0, 100.0, 80.0), pi(20.0, -100.0, 80.0), pi(20.0, 100.0, -80.0)):
        with pytest.raises(InvalidPiModel, match="negative") as caught:
            effective_capacitance(flat(), model, delay_table, slew_table, VDD)
        print(f"refused: {caught.value}")

    with pytest.raises(CeffMiss, match="pin without capacitance") as caught:
        effective_capacitance(flat(), pi(0.0, 100.0, 80.0), delay_table, slew_table, VDD)
    print(f"refused: {caught.value}")

    # Stop the DC current before the pin reaches 50%
    stalled = OutputCurrent([0.0, 0.4, 1.0], [1e-3, 0.0, 0.0])
    with pytest.raises(CeffMiss, match="50% crossing") as caught:
        Source(stalled, 1e-3, 0.0, VDD).pi_crossing(pi(20.0, 100.0, 80.0))
    print(f"no crossing: {caught.value}")


def test_delay_match_beside_the_balance():
    # Fit the resistive driver just above its DC limit, so Idc shapes the source before 50%
    driver = 1e3

    def slew(capacitance):
        return 1.001 * driver * capacitance * math.log(4)

    def delay(capacitance):
        return 5 * PICO + driver * capacitance * math.log(2)

    near = effective_capacitance(resistive(driver), pi(20.0, 0.1, 80.0), delay, slew, VDD)
    print(f"R 0.1 ohm: charge balance {near.ceff / FEMTO:.4f} fF, delay match {near.delay_match / FEMTO:.4f} fF")
    assert near.delay_match_miss is None
    assert near.delay_match == pytest.approx(near.ceff, rel=3 * TOLERANCE)

    line = effective_capacitance(resistive(driver), pi(16.7, 480.0, 83.3), delay, slew, VDD)
    gap = line.delay_match / line.ceff - 1
    print(f"1 kohm line: charge balance {line.ceff / FEMTO:.4f} fF in {line.evaluations} evaluations, "
          f"delay match {line.delay_match / FEMTO:.4f} fF in {line.delay_match_evaluations}, {100 * gap:+.2f}%")
    assert line.delay_match_miss is None
    assert gap > 0.05

    # Note that with a constant current the two rules are the same equation
    steady = effective_capacitance(flat(), pi(16.7, 480.0, 83.3), delay_table, slew_table, VDD)
    print(f"flat driver on the same line: charge balance {steady.ceff / FEMTO:.4f} fF, "
          f"delay match {steady.delay_match / FEMTO:.4f} fF")
    assert steady.delay_match == pytest.approx(steady.ceff, rel=3 * TOLERANCE)

