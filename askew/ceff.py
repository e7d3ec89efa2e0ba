# Ceff by charge balance

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import piecewise
from .pimodel import InvalidPiModel

FEMTO = 1e-15
PICO = 1e-12
LIMIT = 30
TOLERANCE = 1e-4
# The level fit runs close to machine precision, so its noise stays far below the 0.01% of the outer root
LEVEL_RTOL = 1e-14
LEVEL_ITERATIONS = 200
# A swept characteristic may stop this close to a rail, and Idc is held at its end value beyond it
RAIL_TOLERANCE = 1e-9


class CeffMiss(Exception):
    """A fit, root or crossing of the Ceff step that was not found; rule names the rule that missed."""

    def __init__(self, rule, detail):
        super().__init__(f"{rule}: {detail}")
        self.rule = rule
        self.detail = detail


@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds as output progress (0 to 1 along the edge), and the slew derate."""
    lower: float = 0.2
    upper: float = 0.8
    middle: float = 0.5
    derate: float = 1.0


class OutputCurrent:
    """DC current Idc(u) that the cell drives into its output over the output's progress u."""

    def __init__(self, progress, current):
        progress = np.asarray(progress, dtype=float)
        current = np.asarray(current, dtype=float)
        if progress.ndim != 1 or progress.shape != current.shape or len(progress) < 2:
            raise ValueError("progress and current must be 1-D arrays of the same length, at least 2")
        if not (np.all(np.isfinite(progress)) and np.all(np.isfinite(current))):
            raise ValueError("progress and current must be finite")
        if np.any(np.diff(progress) <= 0):
            raise ValueError("progress must increase strictly")
        if progress[0] > RAIL_TOLERANCE or progress[-1] < 1 - RAIL_TOLERANCE:
            raise ValueError(f"progress runs from {progress[0]:g} to {progress[-1]:g}, not over 0 to 1")
        self.progress = progress
        self.current = current

    @classmethod
    def of(cls, characteristic, current=None):
        if current is not None:
            return cls(characteristic, current)
        if isinstance(characteristic, cls):
            return characteristic
        if hasattr(characteristic, "progress") and hasattr(characteristic, "current"):
            return cls(characteristic.progress, characteristic.current)
        progress, current = characteristic
        return cls(progress, current)

    def at(self, u):
        return np.interp(u, self.progress, self.current)

    def slope(self, u):
        index = int(np.clip(np.searchsorted(self.progress, u, side="right") - 1, 0, len(self.progress) - 2))
        return ((self.current[index + 1] - self.current[index])
                / (self.progress[index + 1] - self.progress[index]))

    def _nodes(self, start, end):
        inside = self.progress[(self.progress > start) & (self.progress < end)]
        return np.concatenate(([start], inside, [end]))

    def lowest(self, start, end):
        return float(np.min(self.at(self._nodes(start, end))))

    def highest(self, start, end):
        return float(np.max(self.at(self._nodes(start, end))))

    def reciprocal_integral(self, level, start, end):
        """Integral of 1 / min(level, Idc(u)) from start to end, exact for the piecewise linear Idc."""
        if end <= start:
            return 0.0
        u = self._nodes(start, end)
        current = self.at(u)

        # Split segments where Idc crosses the level
        u0, u1, c0, c1 = u[:-1], u[1:], current[:-1], current[1:]
        crossing = (c0 - level) * (c1 - level) < 0
        extra = u0[crossing] + (level - c0[crossing]) / (c1[crossing] - c0[crossing]) * (u1[crossing] - u0[crossing])
        u = np.sort(np.concatenate((u, extra)))

        # Integrate 1 / linear on every piece
        limited = np.minimum(level, self.at(u))
        if np.any(limited <= 0):
            return math.inf
        first = limited[:-1]
        ratio = limited[1:] / first - 1
        safe = np.where(ratio == 0, 1.0, ratio)
        mean = np.where(ratio == 0, 1.0, np.log1p(safe) / safe)
        return float(np.sum(np.diff(u) * mean / first))


@dataclass(frozen=True)
class PinCrossing:
    """Pin crossing of the middle threshold in a pi model; lag is the pin's lead over the far node."""
    time: float
    pin: float
    lag: float


@dataclass(frozen=True)
class Source:
    """Current source min(level, Idc(u)) that starts at start and drives the node whose progress is u."""
    output: OutputCurrent
    level: float
    start: float
    vdd: float

    def current(self, u):
        return min(self.level, float(self.output.at(u)))

    def capacitor_crossing(self, capacitance, u):
        return self.start + capacitance * self.vdd * self.output.reciprocal_integral(self.level, 0.0, u)

    def pi_crossing(self, pi, middle=0.5):
        """Time, pin progress and lag where the pin crosses middle in the pi model."""
        near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
        lumped = resistance == 0 or far == 0
        if not (lumped or near > 0):
            raise CeffMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero")
        check_pi(pi)
        pieces = piecewise.knots(self)
        if lumped:
            return PinCrossing(time=self.capacitor_crossing(near + far, middle), pin=middle, lag=0.0)

        # Bound the crossing by the least current before it
        floor = min(self.level, self.output.lowest(0.0, middle))
        if not floor > 0:
            raise CeffMiss("50% crossing", f"the source current falls to {floor:.4g} A before the pin reaches "
                                           f"{middle:g} of VDD")
        bound = (near + far) * self.vdd * middle / floor
        time, reached, lag = piecewise.march(pieces, near, resistance, far, self.vdd, middle,
                                             piecewise.BOUND_MARGIN * bound)
        if not reached:
            raise CeffMiss("50% crossing", f"the pin does not reach {middle:g} of VDD within the bound of "
                                           f"{bound / PICO:.4g} ps")
        return PinCrossing(time=self.start + time, pin=middle, lag=lag)


def fit_source(output, capacitance, delay, slew, vdd, thresholds=Thresholds()):
    """Source whose crossings into capacitance reproduce the table delay and slew there."""
    output = OutputCurrent.of(output)
    lower, upper, middle = thresholds.lower, thresholds.upper, thresholds.middle
    if not capacitance > 0:
        raise CeffMiss("level fit", f"the load {capacitance:.4g} F is not positive")
    if not slew > 0:
        raise CeffMiss("level fit", f"the table slew {slew:.4g} s at {capacitance / FEMTO:.4g} fF is not positive")
    target = slew * thresholds.derate / (capacitance * vdd)

    # Refuse a slew faster than the DC current alone gives
    fastest = output.reciprocal_integral(math.inf, lower, upper)
    if fastest > target:
        reachable = capacitance * vdd * fastest / thresholds.derate
        raise CeffMiss("slew unreachable", f"the table slew {slew / PICO:.6g} ps at {capacitance / FEMTO:.6g} fF "
                                           f"is faster than the DC current allows ({reachable / PICO:.6g} ps)")

    # Take the closed form where the level lies at or below Idc over the whole span
    level = (upper - lower) / target
    if level > output.lowest(lower, upper):
        def excess(trial):
            return output.reciprocal_integral(trial, lower, upper) - target

        top = output.highest(lower, upper)
        level, result = brentq(excess, level, top, xtol=1e-30, rtol=LEVEL_RTOL, maxiter=LEVEL_ITERATIONS,
                               full_output=True, disp=False)
        if not result.converged:
            raise CeffMiss("level fit", f"Brent's method found no level in {LEVEL_ITERATIONS} iterations "
                                        f"at {capacitance / FEMTO:.6g} fF")

    # Start the source so that the capacitor crosses the middle threshold at the table delay
    rise = capacitance * vdd * output.reciprocal_integral(level, 0.0, middle)
    if not math.isfinite(rise):
        raise CeffMiss("50% crossing", f"the source current vanishes before {middle:g} of VDD")
    return Source(output=output, level=level, start=delay - rise, vdd=vdd)


def find_root(function, lower, upper, limit=LIMIT, tolerance=TOLERANCE, name="Ceff"):
    """Brent's method on [lower, upper] with a count of distinct evaluations; returns root and count."""
    values = {}

    def counted(x):
        if x not in values:
            if len(values) >= limit:
                raise CeffMiss("evaluation limit", f"{name} is not found within {limit} evaluations")
            value = function(x)
            if not math.isfinite(value):
                raise CeffMiss("evaluation", f"{name} function gives {value} at {x:.6g}")
            values[x] = value
        return values[x]

    # Check the bracket
    low, high = counted(lower), counted(upper)
    if low == 0:
        return lower, len(values)
    if high == 0:
        return upper, len(values)
    if (low > 0) == (high > 0):
        raise CeffMiss("bracket", f"{name} function has the same sign at {lower:.6g} ({low:+.4g}) "
                                  f"and at {upper:.6g} ({high:+.4g})")

    # Find the root
    root, result = brentq(counted, lower, upper, xtol=1e-12, rtol=tolerance, maxiter=limit,
                          full_output=True, disp=False)
    if not result.converged:
        raise CeffMiss("evaluation limit", f"{name} is not found within {limit} evaluations")
    return root, len(values)


@dataclass(frozen=True)
class CeffResult:
    """Charge-balance Ceff (F), with the driver at Ceff and the delay match beside it."""
    ceff: float
    evaluations: int
    delay: float
    slew: float
    level: float
    start: float
    delay_match: float | None
    delay_match_evaluations: int
    delay_match_miss: str | None = None


def check_pi(pi):
    values = {"near C": pi.near, "R": pi.resistance, "far C": pi.far}
    odd = [f"{name} = {float(value):.6g}" for name, value in values.items() if not math.isfinite(float(value))]
    if odd:
        raise InvalidPiModel("not finite: " + ", ".join(odd))
    negative = [f"{name} = {float(value):.6g}" for name, value in values.items() if value < 0]
    if negative:
        raise InvalidPiModel("negative " + ", ".join(negative))


def effective_capacitance(output, pi, delay, slew, vdd, thresholds=Thresholds(), limit=LIMIT):
    """Ceff of pi for a driver whose table delay(C) and slew(C) (s, at a load C in F) the caller binds."""
    output = OutputCurrent.of(output)
    check_pi(pi)
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    total = near + far
    middle = thresholds.middle

    def fitted(capacitance):
        return fit_source(output, capacitance, delay(capacitance), slew(capacitance), vdd, thresholds)

    # Take the total of a lumped net
    if resistance == 0 or far == 0:
        source = fitted(total)
        return CeffResult(ceff=total, evaluations=0, delay=delay(total), slew=slew(total), level=source.level,
                          start=source.start, delay_match=total, delay_match_evaluations=0)
    if near == 0:
        raise CeffMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero "
                                                  f"(R = {resistance:.6g} ohm, far C = {far / FEMTO:.6g} fF)")

    # Balance the charge up to the pin's crossing against one capacitor at the threshold
    # The pin sits exactly at the threshold, so the charge over VDD x middle is the total C less the far C's
    # lag. Taking it this way keeps the sign at the total C exact for a nearly lumped net.
    def balance(femto):
        capacitance = femto * FEMTO
        crossing = fitted(capacitance).pi_crossing(pi, middle)
        return (total - capacitance - far * crossing.lag / middle) / FEMTO

    root, evaluations = find_root(balance, near / FEMTO, total / FEMTO, limit=limit, name="charge balance")
    ceff = root * FEMTO

    # Match the pin's delay with the same source fitted at each trial capacitor
    def mismatch(femto):
        capacitance = femto * FEMTO
        source = fitted(capacitance)
        return (source.pi_crossing(pi, middle).time - source.capacitor_crossing(capacitance, middle)) / PICO

    try:
        match, match_evaluations = find_root(mismatch, near / FEMTO, total / FEMTO, limit=limit, name="delay match")
        match, match_miss = match * FEMTO, None
    except CeffMiss as miss:
        match, match_evaluations, match_miss = None, 0, str(miss)

    source = fitted(ceff)
    return CeffResult(ceff=ceff, evaluations=evaluations, delay=delay(ceff), slew=slew(ceff), level=source.level,
                      start=source.start, delay_match=match, delay_match_evaluations=match_evaluations,
                      delay_match_miss=match_miss)
