# Load waveforms from the driver's current source

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

from . import lanczos, piecewise
from .ceff import CeffMiss, check_pi
from .lanczos import Breakdown
from .pimodel import InvalidPiModel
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
    if not near > 0:
        raise LoadMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero")
    try:
        check_pi(pi)
    except InvalidPiModel as error:
        raise LoadMiss("invalid pi model", str(error)) from error
    if not (math.isfinite(span) and span > 0):
        raise ValueError(f"the span {span:g} s is not a positive time")
    pieces = piecewise.knots(source)
    step = span / (samples - 1)

    # Sample the closed form of the piece that holds each time
    if resistance == 0 or far == 0:
        starts, begins, rates, speeds = piecewise.lumped_pieces(pieces, near + far, source.vdd, span)
        progress = piecewise.sampled(starts, begins, [(rates, speeds)], step, samples)
    else:
        record = []
        piecewise.march(pieces, near, resistance, far, source.vdd, math.inf, span, record)
        starts, begins, slow, fast, pin_slow, pin_fast = np.array(record).T
        progress = piecewise.sampled(starts, begins, [(slow, pin_slow), (fast, pin_fast)], step, samples)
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


@dataclass
class Assembled:
    """A net stamped with one set of receiver loads, and its float LU, for every receiver and order."""
    system: object
    factored: object


def assembled(net, loads):
    system = assemble(net, loads=loads)
    return Assembled(system, lanczos.factored(system))


def transfer(net, loads, receiver, order, shared=None):
    """PVL model of the voltage transfer from the driver pin to a receiver; a right-half-plane pole is a miss."""
    shared = shared or assembled(net, loads)
    try:
        model = lanczos.reduce(shared.system, receiver, order, factored=shared.factored)
    except Breakdown as error:
        raise LoadMiss("breakdown", f"{receiver}: {error}") from error
    if model.unstable_poles:
        raise LoadMiss("right-half-plane pole", f"{receiver} at order {model.order}: " + "; ".join(model.flags))
    return model


def grown_response(net, loads, receiver, pin, middle, shared=None):
    """The receiver's waveform at the lowest order from 2 whose 50% time agrees with the order below it.

    A model with a right-half-plane pole is flagged and never used, and the order grows past it.
    """
    shared = shared or assembled(net, loads)
    delays, flags, before = [], [], None
    for order in range(FIRST_ORDER, LAST_ORDER + 1):
        try:
            model = transfer(net, loads, receiver, order, shared)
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


def load_figures(net, parts, receiver, pins, thresholds, shared=None):
    """Delay (from the delay frame's zero) and slew of a receiver, in seconds.

    parts are three sets of receiver loads, each with its pin waveform from the pi model with the same loads: the
    delay's, and those of the slew window's first and second half. A part takes an earlier part's response only
    where both loads and pin waveform are the same, because the delay's pin may come from another current. shared,
    where given, holds each part's assembled net by its index, and is filled where a part has none yet. The slew
    is the time from the first threshold to 50% on the second response and from 50% to the last threshold on the
    third. Thresholds are progress along the edge, so the slew's later crossing is the one after the 50% point on
    either edge.
    """
    lower, middle, upper = thresholds.lower, thresholds.middle, thresholds.upper
    name = f"load {receiver}"
    responses, flags = [], []
    for index, (loads, pin) in enumerate(zip(parts, pins)):
        same = [earlier for earlier in range(index) if parts[earlier] == loads and pins[earlier] is pin]
        if same:
            responses.append(responses[same[0]])
            continue
        if shared is not None and index not in shared:
            shared[index] = assembled(net, loads)
        waveform, order, delays, more = grown_response(net, loads, receiver, pin, middle,
                                                       None if shared is None else shared[index])
        responses.append((waveform, order, delays))
        flags += more
    (delay_wave, order, delays), (first, _, _), (second, _, _) = responses
    delay = delay_wave.single(middle, name)

    # First half of the slew, up to the 50% point
    meet = first.single(middle, name)
    before = [time for time in first.crossings(lower) if time <= meet]
    if not before:
        raise LoadMiss("crossing", f"the {name} does not reach {lower:g} of the swing before its 50% point")

    # Second half, after it
    meet_second = second.single(middle, name)
    after = [time for time in second.crossings(upper) if time >= meet_second]
    if not after:
        raise LoadMiss("crossing", f"the {name} does not reach {upper:g} of the swing after its 50% point")
    slew = (meet - before[0]) + (after[0] - meet_second)
    return LoadFigures(delay=delay, slew=slew / thresholds.derate, order=order, delays=delays, flags=flags)
