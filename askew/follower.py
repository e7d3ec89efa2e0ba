# Driver current that follows the input

import re
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from . import characteristic
from .characterise import CharacterisationError, edges as input_edge
from .loads import PIN_SPAN, POLE_SPAN, LoadMiss, Waveform
from .pimodel import PiModel

INPUTS = 48
STEPS = 8000
LUMPED_STEPS = 2000
# Range of the cell's own capacitance at its output in the fit to the table, as shares of the capacitor fitted at
OWN_SHARES = (-0.5, 20.0)
# Range of an output stage's input ramp in the fit, as shares of the cell's input ramp
RAMP_SHARES = (1e-3, 20.0)
# Stage deck's port and source on the output stage's input net
STAGE_PORT = "stagein"


class FollowerMiss(LoadMiss):
    pass


@dataclass
class InputTable:
    """Current along the output edge over the input's progress along its edge (rows) and the output's (columns)."""
    label: str
    inputs: np.ndarray
    progress: np.ndarray
    current: np.ndarray
    # The output stage's input net where the rows follow it in place of the cell's input
    stage: str | None = None


# The output stage

@dataclass
class Stage:
    net: str
    subcircuit: str


def output_stage(text, cell):
    """The output stage of a cell whose output is driven by an inverter of one internal net, or None.

    The stage is returned as a copy of the cell's subcircuit with that net as one more port, so that a deck can hold
    the net at a voltage. A subcircuit that is missing or holds a garbled device line fails.
    """
    match = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CharacterisationError(f"{cell.name}: no subcircuit of that name in the cell netlist")
    ports = match.group(1).split()
    devices = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    gates, rails = set(), set()
    for line in devices:
        fields = line.split()
        if len(fields) < 6 or fields[0][0].upper() not in "XM":
            raise CharacterisationError(f"{cell.name}: garbled device line in the cell netlist: {line}")
        drain, gate, source = fields[1:4]
        if cell.output in (drain, source):
            gates.add(gate)
            rails.add(source if drain == cell.output else drain)
    if not gates:
        raise CharacterisationError(f"{cell.name}: no device of the cell netlist reaches output {cell.output}")
    supplies = {port for port in ports if port.upper() in ("VDD", "VSS")}
    if len(gates) != 1 or gates & set(ports) or not rails <= supplies:
        return None
    net, = gates
    body = "\n".join(devices)
    return Stage(net, f".subckt {cell.name}_stage {' '.join(ports)} {net}\n{body}\n.ends")


# The DC table over input and output voltage

def table_job(job, vdd, cell, stage=None):
    """The DC characteristic's job with the switching input swept too, in an outer loop; for a cell with an output
    stage, its input net is swept in place of the cell's input, with a copy of the cell that has the net as a
    port."""
    lines = job.text.splitlines()
    sweep = [number for number, line in enumerate(lines) if line.startswith("dc vout")]
    if len(sweep) != 1:
        raise CharacterisationError(f"{job.label}: the DC deck has {len(sweep)} sweeps of the output")
    if stage is None:
        lines[sweep[0]] += f" vin 0.0 {vdd!r} {vdd / INPUTS!r}"
        return replace(job, deck=f"{job.deck} input", family=f"{job.family} input", text="\n".join(lines) + "\n")

    # Hold the stage's input net with its own source, through the copy of the cell
    includes = [number for number, line in enumerate(lines) if line.startswith(".include")]
    instances = [number for number, line in enumerate(lines) if line.startswith("X1 ")]
    if len(includes) != 1 or len(instances) != 1 or not lines[instances[0]].endswith(f" {cell.name}"):
        raise CharacterisationError(f"{job.label}: the DC deck has no single include and cell instance")
    lines[sweep[0]] += f" v{STAGE_PORT} 0.0 {vdd!r} {vdd / INPUTS!r}"
    number = instances[0]
    lines[number] = f"{lines[number][:-len(cell.name)]}{STAGE_PORT} {cell.name}_stage"
    lines.insert(number + 1, f"V{STAGE_PORT} {STAGE_PORT} 0 0")
    lines.insert(includes[0] + 1, stage.subcircuit)
    return replace(job, deck=f"{job.deck} stage", family=f"{job.family} stage", text="\n".join(lines) + "\n")


def read_table(result, made, cell, sense, vdd, stage=None):
    """The table of a characteristic's arc, state and edge; a missing, short, garbled or non-monotonic sweep fails.
    With a stage, the rows follow the stage's input net, which an inverter's output answers."""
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
    if input_edge("negative_unate" if stage else sense, made.edge) == "fall":
        current = current[::-1]
    return InputTable(made.label, np.linspace(0.0, 1.0, INPUTS + 1), progress, current,
                      stage.net if stage else None)


# The source and its fit

class InputDriven:
    """Idc(p(t), u) in the source's own frame, where the input's progress p crosses its threshold at t = 0 and runs
    from rail to rail in ramp seconds; the source's frame lies shift later than the delay frame."""

    def __init__(self, table, ramp, threshold):
        self.inputs, self.progress = table.inputs, table.progress.tolist()
        self.rows = [row.tolist() for row in table.current]
        self.ramp, self.threshold = ramp, threshold
        self.shift = 0.0

    def function(self, times):
        """current(n, u) at the nth of the times, for a pin at progress u."""
        progress = np.clip(self.threshold + np.asarray(times) / self.ramp, 0.0, 1.0)
        index = np.clip(np.searchsorted(self.inputs, progress, side="right") - 1, 0, len(self.inputs) - 2)
        share = ((progress - self.inputs[index]) / (self.inputs[index + 1] - self.inputs[index])).tolist()
        index = index.tolist()
        rows = self.rows
        last = len(self.progress) - 1

        # The output's progress lies on a uniform grid, so its column is found by arithmetic
        def current(number, u):
            place = u * last
            column = int(place) if 0.0 < place < last else (0 if place <= 0.0 else last - 1)
            weight = place - column if 0.0 < place < last else (0.0 if place <= 0.0 else 1.0)
            low, high, part = rows[index[number]], rows[index[number] + 1], share[number]
            below = low[column] + weight * (low[column + 1] - low[column])
            above = high[column] + weight * (high[column + 1] - high[column])
            return below + part * (above - below)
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


def stepped_pin(current, pi, vdd, start, span, steps=STEPS, before=None, switch=0.5):
    """The pin's progress when current(n, pin) drives the pi model from start over span seconds; with before,
    the pin drives that pi model until it reaches switch, and this one from the step after.

    Each step is exact for the pi model with the current held at the mean of its value at the step's start and at
    the predicted end, which keeps the scheme second order in the step. The pin and the voltage across the model's
    resistor carry over where the model changes.
    """
    if not all(float(model.near) > 0 for model in (pi, before) if model is not None):
        raise FollowerMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero")
    step = span / steps
    later = stepper(pi, vdd, step)
    pin_pin, pin_lag, pin_in, lag_pin, lag_lag, lag_in = later if before is None else stepper(before, vdd, step)
    pin = lag = 0.0
    found = [0.0]
    for number in range(steps):
        now = current(number, pin)
        held = pin_pin * pin + pin_lag * lag
        drive = 0.5 * (now + current(number + 1, held + pin_in * now))
        pin, lag = held + pin_in * drive, lag_pin * pin + lag_lag * lag + lag_in * drive
        found.append(pin)
        if later is not None and before is not None and pin >= switch:
            pin_pin, pin_lag, pin_in, lag_pin, lag_lag, lag_in = later
            later = None
    return Waveform(start=start, step=step, progress=np.minimum(np.array(found), 1.0))


def lumped_figures(source, capacitance, vdd, start, span, edges):
    """The 50% time in the source's frame and the slew into one capacitor."""
    times = start + span / LUMPED_STEPS * np.arange(LUMPED_STEPS + 1)
    pin = stepped_pin(source.function(times), PiModel(capacitance, 0.0, 0.0), vdd, start, span, LUMPED_STEPS)
    middle = pin.crossing(edges.middle, "capacitor")
    return middle, (pin.crossing(edges.upper, "capacitor") - pin.crossing(edges.lower, "capacitor")) / edges.derate


def fit_own(source, capacitance, delay, slew, vdd, edges, start, span):
    """The cell's own capacitance at its output by the table slew at a capacitor, then the shift by its delay.

    The DC current is taken whole, and the capacitance that the cell adds to its output, which the DC sweep does not
    see, is found as the capacitor that the current must drive beside the one fitted at. The slew rises with it, so
    Brent's method works on its share of that capacitor.
    """
    def figures(share):
        total = capacitance * (1 + share)
        return lumped_figures(source, total, vdd, start, span * max(1 + share, 1.0), edges)

    low, high = OWN_SHARES
    share = _solve(lambda share: figures(share)[1] - slew, low, high, "own capacitance")
    middle, _ = figures(share)
    source.shift = delay - middle
    return capacitance * share


def fit_stage(source, capacitance, delay, slew, vdd, edges, span):
    """The output stage's input ramp by the table slew at a capacitor, then the shift by its delay.

    The stage's input net is taken as a ramp from rail to rail, whose time the first stage sets and the fit finds.
    The slew rises with it, so Brent's method works on its share of the cell's input ramp.
    """
    ramp = source.ramp

    def figures(share):
        source.ramp = ramp * share
        return lumped_figures(source, capacitance, vdd, -(source.threshold + 0.1) * source.ramp,
                              span + source.ramp, edges)

    low, high = RAMP_SHARES
    share = _solve(lambda share: figures(share)[1] - slew, low, high, "stage input ramp")
    middle, _ = figures(share)
    source.shift = delay - middle
    return source.ramp


def _solve(excess, low, high, name):
    try:
        below, above = excess(low), excess(high)
        if below > 0 or above < 0:
            raise FollowerMiss("input fit", f"no {name} from {low:g} to {high:g} of its scale reaches the table slew")
        return brentq(excess, low, high, xtol=1e-9, rtol=1e-9)
    except LoadMiss as miss:
        if isinstance(miss, FollowerMiss):
            raise
        raise FollowerMiss("input fit", miss.detail) from miss


@dataclass
class Fitted:
    """The input-driven source fitted to the table at a capacitor: its start and span in the delay frame less its
    shift, the cell's own capacitance at its output, and the capacitor fitted at."""
    source: InputDriven
    start: float
    span: float
    own: float
    capacitance: float


def fitted(item, header, table, capacitance, delay, slew, vdd, edges):
    """The input-driven source fitted to the table's delay and slew at a capacitor.

    A cell that drives its output from one stage takes its own capacitance beside the net. A cell with an output
    stage takes its stage's input ramp from the fit instead, because its own capacitance then sits behind that
    stage.
    """
    edge = input_edge(item.sense, item.point.edge)
    ramp = header.ramp_time(item.point.slew, edge) * header.time_scale
    span = ramp + PIN_SPAN * (delay + slew)
    if table.stage is None:
        threshold = header.thresholds[f"input_threshold_pct_{edge}"] / 100
        source = InputDriven(table, ramp, threshold)
        start = -(threshold + 0.1) * ramp
        own = fit_own(source, capacitance, delay, slew, vdd, edges, start, span)
        span *= max(1 + own / capacitance, 1.0)
    else:
        source = InputDriven(table, ramp, 0.5)
        fit_stage(source, capacitance, delay, slew, vdd, edges, span)
        start, own = -0.6 * source.ramp, 0.0
        span += source.ramp
    return Fitted(source, start, span, own, capacitance)


def pins(item, header, table, models, capacitance, delay, slew, vdd, edges, found=None):
    """The pin's waveform from the input-driven source fitted to the table at a capacitor, for each pi model or
    each pair of a pi model and the one that its pin drives until the pin's 50% point; found, where given, is that
    fit."""
    found = found or fitted(item, header, table, capacitance, delay, slew, vdd, edges)
    source, start, own = found.source, found.start, found.own
    pairs = [model if isinstance(model, tuple) else (model, None) for model in models]

    def owned(model):
        return None if model is None else PiModel(float(model.near) + own, model.resistance, model.far)

    # Run well past the table's edge and the slowest net
    span = found.span + POLE_SPAN * max(float(model.resistance * model.far) for pair in pairs for model in pair
                                        if model is not None)
    function = source.function(start + span / STEPS * np.arange(STEPS + 1))
    pins = [stepped_pin(function, owned(model), vdd, start + source.shift, span, before=owned(before),
                        switch=edges.middle) for model, before in pairs]
    for pin in pins:
        pin.single(edges.middle, "driver pin")
    return pins


def crossing(current, model, vdd, start, span, middle, steps=STEPS):
    """The time at which the pin first reaches middle when current(n, pin) drives a driving-point model from
    start, over at most span seconds.

    Each step is exact for every mode with the current held at the mean of its value at the step's start and at the
    predicted end, as the pi model's stepping is.
    """
    step = span / steps
    decay, gain = model.stepper(step)
    gain = gain / vdd
    series = model.direct / vdd
    modes = np.zeros(len(decay), dtype=decay.dtype)

    # A pin that meets a resistor first lies above the modes by the current through it, solved at each time
    def settled(number, behind):
        if not series:
            return behind, current(number, behind)

        def excess(pin):
            return pin - behind - series * current(number, pin)
        if not (excess(behind - 1.0) < 0 < excess(behind + 2.0)):
            raise FollowerMiss("crossing", "the pin's voltage behind its series resistance has no solution")
        pin = brentq(excess, behind - 1.0, behind + 2.0, xtol=1e-12)
        return pin, current(number, pin)

    pin, now = settled(0, 0.0)
    for number in range(steps):
        held = decay * modes
        _, predicted = settled(number + 1, float(np.sum(held + gain * now).real))
        modes = held + gain * (0.5 * (now + predicted))
        reached, now = settled(number + 1, float(np.sum(modes).real))
        if reached >= middle:
            return start + step * (number + (middle - pin) / (reached - pin))
        pin = reached
    raise FollowerMiss("crossing", f"the driver pin does not reach {middle:g} of the swing within "
                                   f"{span / 1e-12:.6g} ps")


def delay_into(found, model, vdd, middle):
    """The pin's first middle crossing in the delay frame when the fitted current drives a driving-point model.

    A positive own capacitance closes the model at the pin. A negative one would leave a pin that meets a resistor
    before any capacitance without capacitance, so the current takes it as a gain instead: times C / (C + own), it
    charges the capacitor C fitted at as the current charges C + own.
    """
    source, start, own = found.source, found.start, found.own
    function = source.function(start + found.span / STEPS * np.arange(STEPS + 1))
    if own < 0:
        if not found.capacitance + own > 0:
            raise FollowerMiss("input fit", f"an own capacitance of {own:.6g} F takes away the "
                                            f"{found.capacitance:.6g} F that the current was fitted at")
        gain, unscaled, own = found.capacitance / (found.capacitance + own), function, 0.0

        def function(number, u):
            return gain * unscaled(number, u)
    return crossing(function, model.with_capacitor(own), vdd, start, found.span, middle) + source.shift


def driving_delay(found, models, vdd, middle, share, floor=0.0):
    """The pin's first middle crossing in the delay frame into driving-point models of rising order.

    models gives each order asked for with its model, or with None where the model has a right-half-plane pole;
    the order grows until two successive stable orders agree within share of the delay, or of floor where the delay
    is shorter, or a model ends below the order asked for, which makes it exact. Returns the time and the order.
    """
    before = None
    for order, model in models:
        if model is None:
            before = None
            continue
        time = delay_into(found, model, vdd, middle)
        if model.order < order or (before is not None and abs(time - before) <= share * max(abs(time), floor)):
            return time, model.order
        before = time
    raise FollowerMiss("order", "the driver pin's crossing into the driving-point model did not settle")
