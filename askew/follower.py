# Driver current that follows the input

from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from . import characteristic
from .characterise import CharacterisationError, edges as input_edge
from .loads import PIN_SPAN, POLE_SPAN, LoadMiss, Waveform

INPUTS = 48
STEPS = 8000
LUMPED_STEPS = 2000
# Range of the scale on the DC current in the fit to the table, and the steps that look for a bracket in it
SCALES = (0.05, 20.0)
BRACKET_STEPS = 8


class FollowerMiss(LoadMiss):
    pass


@dataclass
class InputTable:
    """Current along the output edge over the input's progress along its edge (rows) and the output's (columns)."""
    label: str
    inputs: np.ndarray
    progress: np.ndarray
    current: np.ndarray


# The DC table over input and output voltage

def table_job(job, vdd):
    """The DC characteristic's job with the switching input swept too, in an outer loop."""
    lines = job.text.splitlines()
    sweep = [number for number, line in enumerate(lines) if line.startswith("dc vout")]
    if len(sweep) != 1:
        raise CharacterisationError(f"{job.label}: the DC deck has {len(sweep)} sweeps of the output")
    lines[sweep[0]] += f" vin 0.0 {vdd!r} {vdd / INPUTS!r}"
    return replace(job, deck=f"{job.deck} input", family=f"{job.family} input", text="\n".join(lines) + "\n")


def read_table(result, made, cell, sense, vdd):
    """The table of a characteristic's arc, state and edge; a missing, short, garbled or non-monotonic sweep fails."""
    columns = characteristic.STEPS + 1
    vectors = result.get("vectors") if isinstance(result, dict) else None
    if not isinstance(vectors, dict):
        raise CharacterisationError(f"{made.label}: the DC table holds no vectors")
    arrays = []
    for name in (characteristic.voltage_vector(cell), characteristic.CURRENT_VECTOR):
        try:
            values = np.asarray(vectors[name], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{made.label}: DC table vector {name} is missing or garbled") from error
        if values.shape != ((INPUTS + 1) * columns,) or not np.all(np.isfinite(values)):
            raise CharacterisationError(f"{made.label}: DC table vector {name} does not hold "
                                        f"{(INPUTS + 1) * columns} finite values")
        arrays.append(values.reshape(INPUTS + 1, columns))
    voltage, current = arrays
    if made.edge == "rise":
        progress = voltage[0] / vdd
    else:
        progress, current = 1 - voltage[0] / vdd, -current
    if np.any(np.diff(progress) <= 0) or abs(progress[0]) > 1e-9 or abs(progress[-1] - 1) > 1e-9:
        raise CharacterisationError(f"{made.label}: the DC table's output does not rise from rail to rail")
    if not np.allclose(np.diff(progress), 1 / (columns - 1), rtol=1e-6):
        raise CharacterisationError(f"{made.label}: the DC table's output does not lie on a uniform grid")

    # Order the rows by the input's progress along its own edge
    if input_edge(sense, made.edge) == "fall":
        current = current[::-1]
    return InputTable(made.label, np.linspace(0.0, 1.0, INPUTS + 1), progress, current)


# The source and its fit

class InputDriven:
    """k Idc(p(t), u) in the source's own frame, where the input's progress p crosses its threshold at t = 0; the
    source's frame lies shift later than the delay frame."""

    def __init__(self, table, ramp, threshold):
        self.inputs, self.progress = table.inputs, table.progress.tolist()
        self.rows = [row.tolist() for row in table.current]
        self.ramp, self.threshold = ramp, threshold
        self.scale, self.shift = 1.0, 0.0

    def function(self, times):
        """current(n, u) at the nth of the times, for a pin at progress u."""
        progress = np.clip(self.threshold + np.asarray(times) / self.ramp, 0.0, 1.0)
        index = np.clip(np.searchsorted(self.inputs, progress, side="right") - 1, 0, len(self.inputs) - 2)
        share = ((progress - self.inputs[index]) / (self.inputs[index + 1] - self.inputs[index])).tolist()
        index = index.tolist()
        rows, scale = self.rows, self.scale
        last = len(self.progress) - 1

        # The output's progress lies on a uniform grid, so its column is found by arithmetic
        def current(number, u):
            place = u * last
            column = int(place) if 0.0 < place < last else (0 if place <= 0.0 else last - 1)
            weight = place - column if 0.0 < place < last else (0.0 if place <= 0.0 else 1.0)
            low, high, part = rows[index[number]], rows[index[number] + 1], share[number]
            below = low[column] + weight * (low[column + 1] - low[column])
            above = high[column] + weight * (high[column + 1] - high[column])
            return scale * (below + part * (above - below))
        return current


def stepper(pi, vdd, step):
    """Exact update of pin progress and lag over one step with the source current held."""
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    if resistance == 0 or far == 0:
        return (1.0, 0.0, step / ((near + far) * vdd), 0.0, 1.0, 0.0)
    matrix = np.array([[0.0, -1 / (resistance * near), 1 / (near * vdd)],
                       [0.0, -1 / (resistance * near) - 1 / (resistance * far), 1 / (near * vdd)],
                       [0.0, 0.0, 0.0]])
    exact = expm(matrix * step)
    return (exact[0, 0], exact[0, 1], exact[0, 2], exact[1, 0], exact[1, 1], exact[1, 2])


def stepped_pin(current, pi, vdd, start, span, steps=STEPS):
    """The pin's progress when current(n, pin) drives the pi model from start over span seconds.

    Each step is exact for the pi model with the current held at the mean of its value at the step's start and at
    the predicted end, which keeps the scheme second order in the step.
    """
    if not float(pi.near) > 0:
        raise FollowerMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero")
    step = span / steps
    pin_pin, pin_lag, pin_in, lag_pin, lag_lag, lag_in = stepper(pi, vdd, step)
    pin = lag = 0.0
    found = [0.0]
    for number in range(steps):
        now = current(number, pin)
        held = pin_pin * pin + pin_lag * lag
        drive = 0.5 * (now + current(number + 1, held + pin_in * now))
        pin, lag = held + pin_in * drive, lag_pin * pin + lag_lag * lag + lag_in * drive
        found.append(pin)
    return Waveform(start=start, step=step, progress=np.minimum(np.array(found), 1.0))


def lumped_figures(source, capacitance, vdd, start, span, edges):
    """The 50% time in the source's frame and the slew into one capacitor."""
    from .pimodel import PiModel

    times = start + span / LUMPED_STEPS * np.arange(LUMPED_STEPS + 1)
    pin = stepped_pin(source.function(times), PiModel(capacitance, 0.0, 0.0), vdd, start, span, LUMPED_STEPS)
    middle = pin.crossing(edges.middle, "capacitor")
    return middle, (pin.crossing(edges.upper, "capacitor") - pin.crossing(edges.lower, "capacitor")) / edges.derate


def fit(source, capacitance, delay, slew, vdd, edges, start, span):
    """k by the table slew at Ceff, then the shift by its delay.

    The slew falls about as 1 / k where the current limits it, so the bracket is looked for from k = 1 by that
    ratio, at least 1.25 and squared at every further step, because a slew that the input ramp limits moves little
    with k. Brent's method then closes in. The span of each trial grows as k falls below 1, so that a weak trial
    still crosses every threshold.
    """
    def excess(scale):
        source.scale = scale
        return lumped_figures(source, capacitance, vdd, start, span / min(scale, 1.0), edges)[1] - slew

    low, high = SCALES
    try:
        scale, found = 1.0, excess(1.0)
        ratio = (found + slew) / slew
        factor = max(ratio, 1.25) if found > 0 else min(ratio, 0.8)
        trial = value = None
        for _ in range(BRACKET_STEPS):
            trial = min(max(scale * factor, low), high)
            value = excess(trial)
            if value * found <= 0 or trial in (low, high):
                break
            scale, found, factor = trial, value, factor * factor
        if value is None or value * found > 0:
            raise FollowerMiss("input fit", f"no scale from {low} to {high} reaches the table slew")
        source.scale = brentq(excess, min(scale, trial), max(scale, trial), rtol=1e-6)
    except LoadMiss as miss:
        if isinstance(miss, FollowerMiss):
            raise
        raise FollowerMiss("input fit", miss.detail) from miss
    middle, _ = lumped_figures(source, capacitance, vdd, start, span / min(source.scale, 1.0), edges)
    source.shift = delay - middle
    return source.scale


def pins(item, header, table, models, capacitance, delay, slew, vdd, edges):
    """The pin's waveform into each pi model from the input-driven source fitted to the table at a capacitor."""
    edge = input_edge(item.sense, item.point.edge)
    ramp = header.ramp_time(item.point.slew, edge) * header.time_scale
    threshold = header.thresholds[f"input_threshold_pct_{edge}"] / 100
    source = InputDriven(table, ramp, threshold)

    # Start before the input moves, and run well past the table's edge and the slowest net
    start = -(threshold + 0.1) * ramp
    span = ramp + PIN_SPAN * (delay + slew)
    fit(source, capacitance, delay, slew, vdd, edges, start, span)
    span += POLE_SPAN * max(float(model.resistance * model.far) for model in models)
    function = source.function(start + span / STEPS * np.arange(STEPS + 1))
    pins = [stepped_pin(function, model, vdd, start + source.shift, span) for model in models]
    for pin in pins:
        pin.single(edges.middle, "driver pin")
    return pins
