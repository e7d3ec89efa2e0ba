# Load waveforms from the driver's current source

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.signal import lfilter

from . import lanczos
from .ceff import CeffMiss
from .lanczos import Breakdown
from .mna import assemble

SAMPLES = 20001
FIRST_ORDER = 2
LAST_ORDER = 12
# Two successive orders must agree on the load delay within this share
ORDER_SHARE = 1e-3
# The pin is integrated over this many times its own 50% time, and the loads settle over this many time
# constants of their slowest pole beyond it
PIN_SPAN = 40
POLE_SPAN = 12
RTOL = 1e-9
ATOL = 1e-12


class LoadMiss(CeffMiss):
    """A load waveform that was not found; rule names the rule that missed."""


@dataclass
class Waveform:
    """Progress along the edge (0 to 1) on a uniform time grid, in seconds of the delay frame."""
    start: float
    step: float
    progress: np.ndarray

    @property
    def time(self):
        return self.start + self.step * np.arange(len(self.progress))

    def crossings(self, level):
        """Every upward crossing of level, by linear interpolation between samples."""
        values = self.progress - level
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        share = -values[index] / (values[index + 1] - values[index])
        return list(self.start + self.step * (index + share))

    def crossing(self, level, name="waveform"):
        found = self.crossings(level)
        if not found:
            raise LoadMiss("crossing", f"the {name} does not reach {level:g} of the swing")
        return found[0]

    def single(self, level, name="waveform"):
        """The one crossing of level; a waveform that crosses it more than once is a miss."""
        found = self.crossings(level)
        downward = np.count_nonzero((self.progress[:-1] >= level) & (self.progress[1:] < level))
        if not found:
            raise LoadMiss("crossing", f"the {name} does not reach {level:g} of the swing")
        if len(found) > 1 or downward:
            raise LoadMiss("several crossings", f"the {name} crosses {level:g} of the swing "
                                                f"{len(found) + downward} times")
        return found[0]


def pin_waveform(source, pi, span, samples=SAMPLES):
    """The pin's progress when the source drives the pi model, from the source's start over span seconds."""
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    vdd = source.vdd
    if not near > 0:
        raise LoadMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero")
    lumped = resistance == 0 or far == 0
    if lumped:
        near = near + far

    def rate(time, state):
        pin, lag = state
        if lumped:
            return [source.current(min(pin, 1.0)) / (near * vdd), 0.0]
        net = source.current(min(pin, 1.0)) - lag * vdd / resistance
        return [net / (near * vdd), net / (near * vdd) - lag / (resistance * far)]

    solution = solve_ivp(rate, (0.0, span), [0.0, 0.0], method="LSODA", dense_output=True, rtol=RTOL, atol=ATOL)
    if solution.status != 0:
        raise LoadMiss("pin waveform", f"integration of the pi model failed ({solution.message})")
    step = span / (samples - 1)
    progress = solution.sol(step * np.arange(samples))[0]
    return Waveform(start=source.start, step=step, progress=np.minimum(progress, 1.0))


def respond(waveform, poles, residues, direct, samples=SAMPLES):
    """A transfer function's response to a piecewise linear input, in closed form for each pole.

    The input holds its last value beyond its own end, and the response runs long enough for the slowest
    pole to settle.
    """
    poles = np.asarray(poles, dtype=complex)
    slowest = max((1 / abs(pole.real) for pole in poles if pole.real < 0), default=0.0)
    span = max(waveform.step * (len(waveform.progress) - 1) + POLE_SPAN * slowest, waveform.step)
    step = span / (samples - 1)
    time = step * np.arange(samples)
    source = np.interp(time, waveform.step * np.arange(len(waveform.progress)), waveform.progress)

    # Exact update of each pole's state over a step with a linear input
    output = direct * source.astype(complex)
    for pole, residue in zip(poles, residues):
        decay = np.exp(pole * step)
        hold = np.expm1(pole * step) / pole
        slope = (np.expm1(pole * step) - pole * step) / (pole * pole * step)
        drive = np.zeros(samples, dtype=complex)
        drive[1:] = source[:-1] * hold + (source[1:] - source[:-1]) * slope
        output += residue * lfilter([1.0], [1.0, -decay], drive)
    return Waveform(start=waveform.start, step=step, progress=output.real)


@dataclass
class LoadFigures:
    delay: float
    slew: float
    order: int
    delays: list
    flags: list


def transfer(net, loads, receiver, order):
    """PVL model of the voltage transfer from the driver pin to a receiver; a right-half-plane pole is a miss."""
    system = assemble(net, loads=loads)
    try:
        model = lanczos.reduce(system, receiver, order)
    except Breakdown as error:
        raise LoadMiss("breakdown", f"{receiver}: {error}") from error
    if model.unstable_poles:
        raise LoadMiss("right-half-plane pole", f"{receiver} at order {model.order}: " + "; ".join(model.flags))
    return model


def grown_response(net, loads, receiver, pin, middle):
    """The receiver's waveform at the lowest order from 2 whose 50% time agrees with the order below it.

    A model with a right-half-plane pole is flagged and never used, and the order grows past it.
    """
    delays, flags, before = [], [], None
    for order in range(FIRST_ORDER, LAST_ORDER + 1):
        try:
            model = transfer(net, loads, receiver, order)
        except LoadMiss as miss:
            if miss.rule != "right-half-plane pole":
                raise
            flags.append(miss.detail)
            delays.append(None)
            before = None
            continue
        poles, residues, direct = model.poles_residues()
        waveform = respond(pin, poles, residues, direct)
        delay = waveform.single(middle, f"load {receiver}")
        delays.append(delay)
        exact = model.order < order or model.ending.startswith("exact")
        if exact or (before is not None and abs(delay - before) <= ORDER_SHARE * abs(delay)):
            return waveform, model.order, delays, flags
        before = delay
    found = [delay for delay in delays if delay is not None]
    detail = (f"the load delays of orders {LAST_ORDER - 1} and {LAST_ORDER} differ by "
              f"{abs(found[-1] - found[-2]) / abs(found[-1]):.3%}" if len(found) > 1 and before is not None
              else f"no two successive orders up to {LAST_ORDER} are stable")
    raise LoadMiss("order", f"{receiver}: {detail}" + (f"; flagged: {'; '.join(flags)}" if flags else ""))


def spliced(first, second, lower, middle, upper, name="load"):
    """Delay and slew of a receiver whose capacitance changes at its 50% point.

    The second response is shifted in time to meet the first at 50%; the slew crossing before that point is
    taken on the first, and the one after it on the shifted second.
    """
    meet = first.single(middle, name)
    shift = meet - second.single(middle, name)
    before = first.crossing(lower, name)
    after = [time + shift for time in second.crossings(upper) if time + shift >= meet]
    if not after:
        raise LoadMiss("crossing", f"the {name} does not reach {upper:g} of the swing after its 50% point")
    return meet, after[0] - before


def load_figures(net, first_loads, second_loads, receiver, first_pin, second_pin, thresholds):
    """Delay (from the delay frame's zero) and slew of a receiver, in seconds.

    first_loads hold every receiver at receiver_capacitance1 and second_loads at receiver_capacitance2, and
    each pin waveform comes from the pi model with the same loads. Thresholds are progress along the edge, so
    the slew's later crossing is the one after the 50% point on either edge.
    """
    lower, middle, upper = thresholds.lower, thresholds.middle, thresholds.upper
    first, order, delays, flags = grown_response(net, first_loads, receiver, first_pin, middle)
    second, _, _, more = grown_response(net, second_loads, receiver, second_pin, middle)
    delay, slew = spliced(first, second, lower, middle, upper, f"load {receiver}")
    return LoadFigures(delay=delay, slew=slew / thresholds.derate, order=order, delays=delays, flags=flags + more)
