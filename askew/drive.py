# Ceff of a driver into a case, and the direct runs it is judged by

import csv
import re
from dataclasses import dataclass, field, replace
from fractions import Fraction
from pathlib import Path

from . import cases, ceff, characteristic, direct, drivingpoint, follower, lanczos, pimodel
from . import loads as waveforms
from .characterise import edges, measure, nldm_job, timing_arcs
from .logic import when_string
from .pimodel import InvalidPiModel
from .receivers import receivers_of
from .spef import renamed_driver
from .windows import edge_window
from .written import compact_when, window_at

COLUMNS = ("corner", "driver", "pin", "when", "edge", "slew", "case")
GATE_SLEWS = (0.05, 0.25, 0.9)
NAME = re.compile(r"^[A-Za-z0-9_]+$")
# Below this driver delay the bound is its floor of 2 ps, so the order test holds the delay to its share of that
DELAY_FLOOR = 40e-12
# A case may be a fixture's net, FIXTURE.NET
CASE = re.compile(r"^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)?$")
WHEN = re.compile(r"^[A-Za-z0-9_!&]*$")
# The case of a pending row's worst point (at 0.05 ns into metal2_3mm)
STATED_CASE = re.compile(r"\bat [0-9.]+ ns into ([A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)?)")


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    driver: str
    pin: str
    when: str
    edge: str
    slew: float
    case: str

    @property
    def arc(self):
        return f"{self.pin}[{self.when}]" if self.when else self.pin

    @property
    def key(self):
        return f"{self.corner}:{self.driver}:{self.arc}/{self.edge}:{self.slew:g}:{self.case}"


def parse_point(fields, where):
    if len(fields) != len(COLUMNS):
        raise GateError(f"{where}: {len(fields)} fields where {len(COLUMNS)} are wanted ({', '.join(COLUMNS)})")
    corner, driver, pin, when, edge, slew, case = (field.strip() for field in fields)
    for name, value, pattern in (("corner", corner, NAME), ("driver", driver, NAME), ("pin", pin, NAME),
                                 ("case", case, CASE)):
        if not pattern.match(value):
            raise GateError(f"{where}: {name} '{value}' is empty or garbled")
    if not WHEN.match(when):
        raise GateError(f"{where}: when '{when}' is garbled")
    if edge not in ("rise", "fall"):
        raise GateError(f"{where}: output edge '{edge}' is neither rise nor fall")
    try:
        number = float(slew)
    except ValueError:
        raise GateError(f"{where}: input slew '{slew}' is not a number") from None
    if number not in GATE_SLEWS:
        raise GateError(f"{where}: input slew {slew} ns is not one of {', '.join(map(str, GATE_SLEWS))}")
    return Point(corner, driver, pin, when, edge, number, case)


def read_points(path):
    """The rows of a gate list, each checked; a comment line starts with #."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"gate list {path} is missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(field.strip() for field in lines[0][1].split(",")) != COLUMNS:
        raise GateError(f"{path}: the first row must be the header {','.join(COLUMNS)}")
    points, seen = [], {}
    for number, fields in zip((number for number, _ in lines[1:]), csv.reader(line for _, line in lines[1:])):
        point = parse_point(fields, f"{path}:{number}")
        if point.key in seen:
            raise GateError(f"{path}:{number}: {point.key} repeats line {seen[point.key]}")
        seen[point.key] = number
        points.append(point)
    if not points:
        raise GateError(f"{path}: the list holds no point")
    return points


def write_points(path, points, notice):
    lines = [f"# {notice}", ",".join(COLUMNS)]
    lines += [",".join((point.corner, point.driver, point.pin, point.when, point.edge, f"{point.slew:g}",
                        point.case)) for point in points]
    Path(path).write_text("\n".join(lines) + "\n")


def kit_arc(kit_cell, pin, when):
    """The kit arc written as pin and when, with the side states that sensitise it."""
    found = [(arc, states) for arc, states in timing_arcs(kit_cell)
             if arc.related_pin == pin and compact_when(arc.when) == when]
    if len(found) != 1:
        raise GateError(f"{kit_cell.name}: {len(found)} kit arcs from {pin} with when '{when}'")
    return found[0]


@dataclass
class Setting:
    """What a point needs from the kit, the written library and the case."""
    point: Point
    kit_cell: object
    written: object
    arc: object
    sense: str
    states: list
    net: object
    receivers: list
    pin_capacitance: dict
    receiver_cells: dict
    total: float
    state_arcs: list = field(default_factory=list)
    windows: dict = field(default_factory=dict)


def state_items(item):
    """One setting for each side state of the point's arc, each with that state's own tables.

    A group of one state gives itself back; an envelope group gives one setting for every state.
    """
    return [replace(item, arc=arc, states=[state], state_arcs=[(state, arc)]) for state, arc in item.state_arcs]


def by_state(items):
    """Every item's state settings, keyed (item's index, state's number); items maps an index to its setting."""
    return {(index, number): state_item for index, item in items.items()
            for number, state_item in enumerate(state_items(item))}


def by_point(found, count):
    """The values of by_state's keys gathered into one list for each of count items, in state order."""
    gathered = [[] for _ in range(count)]
    for (index, _), value in sorted(found.items()):
        gathered[index].append(value)
    return gathered


def setting(kit, library, point, net=None):
    """What a point needs; net, where given, is the case's net read from a SPEF file of its own."""
    kit_cell = kit.cell(point.corner, point.driver)
    written = library.cell(point.corner, point.driver)
    arc, states = kit_arc(kit_cell, point.pin, point.when)
    written_arc = written.arc(point.pin, point.when)
    if written_arc.sense != arc.timing_sense:
        raise GateError(f"{point.key}: written sense {written_arc.sense} is not the kit's {arc.timing_sense}")
    if net is None:
        net, _ = cases.load(point.case)
    net = renamed_driver(net, f"drv:{kit_cell.output}", point.driver)
    receivers = receivers_of(kit, point.corner, net)
    cells = {receiver.pin: library.receiver(point.corner, receiver.cell.name, receiver.input)
             for receiver in receivers}
    pins = {receiver.pin: cells[receiver.pin].capacitance[receiver.input] for receiver in receivers}
    total = float(net.capacitance) / written.cap_unit + sum(pins.values())
    if total > written.max_capacitance:
        raise GateError(f"{point.key}: the case's {total:.6g} pF lies beyond the driver's max_capacitance "
                        f"{written.max_capacitance:g} pF, so it is no point of this driver")
    if len(states) == 1:
        state_arcs = [(states[0], written_arc)]
    else:
        state_arcs = [(state, library.state_arc(point.corner, point.driver, point.pin, when_string(state)))
                      for state in states]
    windows = {receiver.pin: library.window_table(point.corner, receiver.cell.name, receiver.input, point.edge)
               for receiver in receivers}
    return Setting(point, kit_cell, written, written_arc, arc.timing_sense, states, net, receivers, pins, cells,
                   total, state_arcs, windows)


# Model side

def thresholds(header, edge):
    """The header's output thresholds as progress along the edge, with the slew derate."""
    window = edge_window(header, edge)
    return ceff.Thresholds(lower=window.first, upper=window.last, middle=window.middle, derate=header.slew_derate)


def characteristic_jobs(kit, settings):
    """One DC job for every arc state and edge that the points need, with its state and kit cell."""
    jobs = {}
    for item in settings:
        point = item.point
        corner, header = kit.corner(point.corner), kit.header(point.corner)
        for state in item.states:
            key = (point.corner, point.driver, point.pin, when_string(state), point.edge)
            if key not in jobs:
                job = characteristic.characteristic_job(kit, corner, header, item.kit_cell, point.pin, state,
                                                        item.sense, point.edge)
                jobs[key] = (job, state, item.kit_cell)
    return jobs


def weakest(found):
    """The characteristic with the least current at the start of the edge; the first of equals."""
    best = found[0]
    for candidate in found[1:]:
        if candidate.current[0] < best.current[0]:
            best = candidate
    return best


@dataclass
class Model:
    ceff: float | None = None
    delay: float | None = None
    slew: float | None = None
    # The written table's delay at Ceff, beside ngspice's own run there
    table_delay: float | None = None
    match: float | None = None
    evaluations: int = 0
    pi: tuple | None = None
    state: str = ""
    receiver_capacitance: list = field(default_factory=list)
    rule: str | None = None
    detail: str | None = None
    delay_rule: str | None = None
    delay_detail: str | None = None
    loads: list = field(default_factory=list)
    load_rule: str | None = None
    load_detail: str | None = None
    own_delay: float | None = None
    own_loads: list = field(default_factory=list)
    own_miss: str | None = None
    states: dict = field(default_factory=dict)


@dataclass
class ReceiverLoads:
    """Every receiver's capacitance in farads for each part of its edge: receiver_capacitance1 up to its 50% point
    for the delay, and the capacitance over each half of the slew window for the slew."""
    delay: dict
    first: dict
    second: dict


def receiver_loads(item, estimates):
    """Every receiver's capacitances at an input slew, one for all receivers or one for each by its pin."""
    point, cap = item.point, item.written.cap_unit
    made = ReceiverLoads({}, {}, {})
    for receiver in item.receivers:
        cell = item.receiver_cells[receiver.pin]
        estimate = estimates[receiver.pin] if isinstance(estimates, dict) else estimates
        made.delay[receiver.pin] = Fraction(cell.receiver_capacitance(receiver.input, point.edge, estimate) * cap)
        first, second = window_at(item.windows[receiver.pin], estimate)
        made.first[receiver.pin] = Fraction(first * cap)
        made.second[receiver.pin] = Fraction(second * cap)
    return made


def setting_loads(item):
    """The receivers' capacitances at the driver's table slew into the whole net, and the pi model with those of
    the delay."""
    transitions = item.arc.transition(item.point.edge)
    found = receiver_loads(item, transitions.at(item.point.slew, item.total))
    return found, pimodel.reduce_net(item.net, found.delay)


def present_pin(source, model, edges):
    """The pin's waveform when the source that follows the pin voltage alone drives a pi model."""
    rise = source.pi_crossing(model, edges.middle).time - source.start
    pin = waveforms.pin_waveform(source, model, waveforms.PIN_SPAN * rise
                                 + waveforms.POLE_SPAN * float(model.resistance * model.far))
    pin.single(edges.middle, "driver pin")
    return pin


def load_waveforms(item, pi, found, output, capacitance, delay, slew, vdd, edges, header, fit=None):
    """Delay and slew of every receiver from the source fitted to a delay and slew at a capacitor.

    The source drives the pi model of the net with each set of receiver loads, the one of the delay (pi) and those
    of both halves of the slew window, so that a receiver near the pin changes the pin's waveform too. Where the
    characteristic carries its DC table over the input's voltage too, the pin waveforms come from the current that
    follows the input, fitted at the same capacitor. A cell with an output stage takes that current for the delay's
    pin alone and keeps the source for the slew's, because a ramp at the stage's input gives too short a tail. fit,
    where given, is that current as already fitted.
    """
    parts = (found.delay, found.first, found.second)
    models = []
    for index, loads in enumerate(parts):
        same = [earlier for earlier in range(index) if parts[earlier] == loads]
        if index == 0:
            models.append(pi)
        elif same:
            models.append(models[same[0]])
        else:
            model = pimodel.reduce_net(item.net, loads).pi
            if model is None:
                raise waveforms.LoadMiss("invalid pi model", "the net with its receivers at their window capacitance")
            models.append(model)

    # Take each distinct pin once, from the current that follows the input where it may. The slew's second half
    # continues the first half's pin from its 50% point, because that current depends on time as well as on the
    # pin, and a pin that carried the second half's loads from the start would come late and meet more current
    table = getattr(output, "table", None)
    following = [table is not None and (index == 0 or table.stage is None) for index in range(len(models))]
    source = None if all(following) else ceff.fit_source(output, capacitance, delay, slew, vdd, edges)
    runs = [(models[index], models[1] if index == 2 and following[1] and models[1] is not models[2] else None,
             following[index]) for index in range(len(models))]
    wanted = {}
    for model, before, follow in runs:
        wanted.setdefault((id(model), id(before), follow), (model, before, follow))
    found_pins = {}
    follows = [key for key, (_, _, follow) in wanted.items() if follow]
    if follows:
        made = follower.pins(item, header, table, [wanted[key][:2] for key in follows], capacitance, delay, slew,
                             vdd, edges, fit)
        found_pins.update(zip(follows, made))
    for key, (model, _, follow) in wanted.items():
        if not follow:
            found_pins[key] = present_pin(source, model, edges)
    pins = [found_pins[(id(model), id(before), follow)] for model, before, follow in runs]

    found, shared = [], {}
    for receiver in item.receivers:
        figures = waveforms.load_figures(item.net, parts, receiver.pin, pins, edges, shared)
        found.append({"pin": receiver.pin, "delay": figures.delay, "slew": figures.slew, "order": figures.order,
                      "flags": figures.flags})
    return found


def load_delays(item, loads, output, capacitance, delay, slew, vdd, edges, header, fit=None):
    """Every receiver's delay and PVL order with the receivers at loads, from the pin that load_waveforms takes for
    the delay."""
    model = pimodel.reduce_net(item.net, loads).pi
    if model is None:
        raise waveforms.LoadMiss("invalid pi model", "the net with its receivers at their own slews")
    table = getattr(output, "table", None)
    if table is None:
        pin = present_pin(ceff.fit_source(output, capacitance, delay, slew, vdd, edges), model, edges)
    else:
        pin, = follower.pins(item, header, table, [model], capacitance, delay, slew, vdd, edges, fit)
    shared = waveforms.assembled(item.net, loads)
    found = []
    for receiver in item.receivers:
        waveform, order, _, _ = waveforms.grown_response(item.net, loads, receiver.pin, pin, edges.middle, shared)
        found.append((waveform.single(edges.middle, f"load {receiver.pin}"), order))
    return found


def driving_point_models(system, driver, expansion):
    """The driving-point model of a stamped net at each order from the first, each with the order asked for; an
    order whose model has a right-half-plane pole gives None."""
    shared = lanczos.factored(system, expansion)
    for order in range(waveforms.FIRST_ORDER, waveforms.LAST_ORDER + 1):
        try:
            yield order, drivingpoint.model_of(system, driver, order, expansion, shared)
        except drivingpoint.DrivingPointMiss as miss:
            if miss.rule != "right-half-plane pole":
                raise
            yield order, None


def matched_delay(item, header, vdd, output, loads, pi, start, edges, delay, slew, limit=ceff.LIMIT):
    """The driver delay, the capacitor of its delay match and the current fitted at start; delay(C) and slew(C) are
    the written table's at a load C in F.

    The match is the capacitor at which the current that follows the input, fitted to the written table there,
    reaches the pin's 50% point in the net's driving-point model with the receivers at loads at the same time as in
    the capacitor; the driver delay is the table's delay there. The model is expanded at the reciprocal of the
    table's delay at the net's total capacitance, and its order grows, with the current fitted at start, until two
    orders agree on the delay within the order test's share of the bound. Both crossings are stepped alike, so that
    the step's error cancels where the net is nearly lumped.
    """
    # Order of the driving-point model, with the current fitted at the start
    system = drivingpoint.system_of(item.net, loads)
    fit = following(item, header, vdd, output, start, delay(start), slew(start), edges)
    near, total = float(pi.near), float(pi.near + pi.far)
    if float(pi.resistance) == 0 or float(pi.far) == 0:
        return delay(total), total, fit
    models = {}

    def kept(found):
        for order, model in found:
            models[order] = model
            yield order, model
    _, order = follower.driving_delay(fit, kept(driving_point_models(system, item.net.driver, 1 / delay(total))),
                                      vdd, edges.middle, waveforms.ORDER_SHARE, DELAY_FLOOR)
    model = next(model for model in models.values() if model is not None and model.order == order)

    # Match the delay into the model with the delay into a capacitor
    def gap(load):
        trial = following(item, header, vdd, output, load, delay(load), slew(load), edges)
        return (follower.delay_into(trial, model, vdd, edges.middle)
                - follower.delay_into(trial, drivingpoint.capacitor(load), vdd, edges.middle))

    match = delay_match(gap, 0.2 * near, total, limit)
    return delay(match), match, fit


def delay_match(gap, lower, upper, limit=ceff.LIMIT):
    """The capacitor between lower and upper (F) at which gap(C), the pin's delay into the net less its delay into
    C with the driver set up at C, is zero.

    The delay into the net lies below the delay into its whole capacitance, so the search starts there and halves
    the capacitor until the gap changes sign, then closes in by Brent's method to 0.01%, in at most limit
    evaluations in all. A gap that keeps its sign down to lower, or that is not negative at upper, is a miss.
    """
    values = {}

    def counted(femto):
        if femto not in values:
            if len(values) >= limit:
                raise ceff.CeffMiss("evaluation limit", f"driver delay match is not found within {limit} evaluations")
            values[femto] = gap(femto * ceff.FEMTO) / ceff.PICO
        return values[femto]

    # Halve from the whole capacitance until the gap changes sign
    high = upper / ceff.FEMTO
    if counted(high) >= 0:
        raise ceff.CeffMiss("bracket", f"the driver's delay into the net is {counted(high):+.4g} ps from its delay "
                                       f"into the whole {high:.6g} fF")
    low = high
    while counted(low) < 0:
        if low <= lower / ceff.FEMTO:
            raise ceff.CeffMiss("bracket", f"the driver delay match function stays negative down to {low:.6g} fF")
        high, low = low, max(0.5 * low, lower / ceff.FEMTO)
    if counted(low) == 0:
        return low * ceff.FEMTO
    root, _ = ceff.find_root(counted, low, high, limit=limit + 2, name="driver delay match")
    return root * ceff.FEMTO


def following(item, header, vdd, output, capacitance, delay, slew, edges):
    """The current that follows the input fitted to the table at a capacitor; a characteristic without its DC
    table over the input is a miss."""
    table = getattr(output, "table", None)
    if table is None:
        raise follower.FollowerMiss("input fit", "the characteristic carries no DC table over the input")
    return follower.fitted(item, header, table, capacitance, delay, slew, vdd, edges)


def model_point(item, header, vdd, output):
    """Charge-balance Ceff of a point, its driver delay and its load figures; a failure of the model is a rule and
    its detail."""
    point, written = item.point, item.written
    time, cap = written.time_unit, written.cap_unit
    delays, transitions = item.arc.delay(point.edge), item.arc.transition(point.edge)
    made = Model(state=when_string(output.state) or "none")

    # Pi model with the receivers at receiver_capacitance1
    found, reduction = setting_loads(item)
    made.receiver_capacitance = [float(value) / cap for value in found.delay.values()]
    if reduction.pi is None:
        made.rule, made.detail = "invalid pi model", reduction.invalid
        return made
    pi = reduction.pi
    made.pi = (float(pi.near), float(pi.resistance), float(pi.far))

    def delay(load):
        return delays.at(point.slew, load / cap) * time

    def transition(load):
        return transitions.at(point.slew, load / cap) * time

    edges = thresholds(header, point.edge)
    try:
        result = ceff.effective_capacitance(output, pi, delay, transition, vdd, edges)
    except (ceff.CeffMiss, InvalidPiModel) as miss:
        made.rule = getattr(miss, "rule", "invalid pi model")
        made.detail = getattr(miss, "detail", str(miss))
        return made
    made.ceff, made.slew, made.table_delay, made.evaluations = result.ceff, result.slew, result.delay, result.evaluations

    # Driver delay by the delay match of the current that follows the input into the driving-point model
    try:
        made.delay, made.match, fit = matched_delay(item, header, vdd, output, found.delay, pi, result.ceff, edges,
                                                    delay, transition)
    except ceff.CeffMiss as miss:
        fit, made.match, made.delay_rule, made.delay_detail = None, None, miss.rule, miss.detail

    # Load waveforms from the current fitted at Ceff, then the delays again with each receiver's
    # receiver_capacitance1 at its own slew. The slew windows stay at the driver's transition, because at the
    # receivers' own slews they worsened the slews behind an output stage
    try:
        made.loads = load_waveforms(item, pi, found, output, result.ceff, result.delay, result.slew, vdd, edges,
                                    header, fit)
        own = receiver_loads(item, {load["pin"]: load["slew"] / time for load in made.loads}).delay
        again = load_delays(item, own, output, result.ceff, result.delay, result.slew, vdd, edges, header, fit)
        for load, (value, order) in zip(made.loads, again):
            load["delay"], load["order"] = value, order
    except (waveforms.LoadMiss, ceff.CeffMiss) as miss:
        made.loads, made.load_rule, made.load_detail = [], miss.rule, miss.detail
    return made


def own_point(item, header, vdd, output, capacitance, delay, slew):
    """Load figures with the source fitted to ngspice's own delay and slew at Ceff, without the table."""
    found, reduction = setting_loads(item)
    try:
        return load_waveforms(item, reduction.pi, found, output, capacitance, delay, slew, vdd,
                              thresholds(header, item.point.edge), header), None
    except (waveforms.LoadMiss, ceff.CeffMiss) as miss:
        return [], f"{miss.rule}: {miss.detail}"


# Direct side

@dataclass
class Direct:
    state: str = ""
    delay: float | None = None
    slew: float | None = None
    loads: list = field(default_factory=list)
    equivalent: float | None = None
    steps: int = 0
    states: dict = field(default_factory=dict)
    # The direct runs' time steps, summed over the states, and the receivers that each run simulates
    time_steps: int = 0
    receivers: int = 0

    @property
    def cost(self):
        """Receivers times time steps, the count that a real net's direct runs cost in proportion to."""
        return self.receivers * self.time_steps


def net_job(kit, item):
    """The direct run of a setting of one side state."""
    point = item.point
    if len(item.states) != 1:
        raise GateError(f"{point.key}: a direct run takes one side state, not {len(item.states)}")
    corner, header = kit.corner(point.corner), kit.header(point.corner)
    return direct.net_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense, point.edge,
                          point.slew, item.net, item.receivers, point.case)


def read_net_run(kit, item, result):
    """Driver and load figures of the direct run of a setting of one state."""
    header = kit.header(item.point.corner)
    (delay, slew), loads = direct.net_figures(result, header, item.point.edge, len(item.receivers))
    state = when_string(item.states[0]) or "none"
    return Direct(state=state, delay=delay, slew=slew, loads=loads, states={state: delay},
                  time_steps=direct.time_steps(result), receivers=len(item.receivers))


def recorded_state(recorded, item):
    """A side state's direct run as a record gave it for its point: the state's delay is its search's target."""
    state = when_string(item.states[0]) or "none"
    if state not in recorded.states:
        raise GateError(f"{item.point.key}: the record holds no delay of state {state}")
    return Direct(state=state, delay=recorded.states[state], states={state: recorded.states[state]})


def renewed_direct(recorded, found):
    """A point's recorded direct figures with the equivalent capacitor and lumped runs of its states' searches
    run again: the largest equivalent capacitor over the states and the sum of their runs."""
    return replace(recorded, equivalent=_largest([each.equivalent for each in found]),
                   steps=sum(each.steps for each in found))


def _largest(values):
    return None if any(value is None for value in values) else max(values)


def _largest_loads(found):
    """Each receiver's largest delay and largest slew over the states, each on its own."""
    return [{"pin": loads[0]["pin"], "delay": max(load["delay"] for load in loads),
             "slew": max(load["slew"] for load in loads), "order": max(load["order"] for load in loads),
             "flags": sorted({flag for load in loads for flag in load["flags"]})} for loads in zip(*found)]


def combine_models(models):
    """The model of an envelope group from its states' models: each figure the largest over the states.

    Ceff and its pi model come from the state of largest Ceff, the first of equals. A state whose
    model failed gives its rule to the point, named with the state.
    """
    if len(models) == 1:
        return models[0]
    made = Model(state="largest of " + ", ".join(model.state for model in models),
                 states={model.state: {"ceff": model.ceff, "delay": model.delay, "slew": model.slew}
                         for model in models})
    failed = [model for model in models if model.rule]
    if failed:
        made.rule, made.detail = failed[0].rule, f"state {failed[0].state}: {failed[0].detail}"
        return made
    widest = models[0]
    for model in models[1:]:
        if model.ceff > widest.ceff:
            widest = model
    made.ceff, made.pi = widest.ceff, widest.pi
    made.match = _largest([model.match for model in models])
    made.receiver_capacitance = widest.receiver_capacitance
    made.evaluations = sum(model.evaluations for model in models)
    failed = [model for model in models if model.delay_rule]
    if failed:
        made.delay_rule, made.delay_detail = failed[0].delay_rule, f"state {failed[0].state}: {failed[0].delay_detail}"
    else:
        made.delay = max(model.delay for model in models)
    made.slew = max(model.slew for model in models)
    made.table_delay = max(model.table_delay for model in models)
    failed = [model for model in models if model.load_rule]
    if failed:
        made.load_rule, made.load_detail = failed[0].load_rule, f"state {failed[0].state}: {failed[0].load_detail}"
    else:
        made.loads = _largest_loads([model.loads for model in models])
    made.own_delay = _largest([model.own_delay for model in models])
    missed = [model for model in models if model.own_miss]
    if missed:
        made.own_miss = f"state {missed[0].state}: {missed[0].own_miss}"
    elif all(model.own_loads for model in models):
        made.own_loads = _largest_loads([model.own_loads for model in models])
    return made


def combine_directs(found):
    """The direct runs of an envelope group: each figure the largest over the states, each on its own."""
    if len(found) == 1:
        return found[0]
    return Direct(state="largest of " + ", ".join(each.state for each in found),
                  delay=max(each.delay for each in found), slew=max(each.slew for each in found),
                  loads=[(max(load[0] for load in loads), max(load[1] for load in loads))
                         for loads in zip(*(each.loads for each in found))],
                  equivalent=_largest([each.equivalent for each in found]),
                  steps=sum(each.steps for each in found),
                  states={each.state: each.delay for each in found},
                  time_steps=sum(each.time_steps for each in found), receivers=found[0].receivers)


def search_start(item, first):
    """The first load of a point's search in pF and the delay table's slope there: ASKEW's Ceff where there is
    one, else the total capacitance."""
    start = first[0] if first else item.total
    return start, direct.table_slope(item.arc.delay(item.point.edge), item.point.slew, start)


def search_equivalents(kit, runner, requests, progress=None):
    """Equivalent-capacitor searches of many states of points at once, one batch of runs for each step; found
    loads in pF with the count of lumped runs of each.

    Each request is (item of one state, target delay in ns, first), where first is the load in pF and the delay of
    a run already made at ASKEW's Ceff, or None. A search that fails gives its error.
    """
    searches, loads, found = {}, {}, {}
    for index, (item, target, first) in enumerate(requests):
        try:
            search = direct.EquivalentSearch(target, *search_start(item, first))
        except direct.DirectError as error:
            found[index] = (error, 0)
            continue
        steps = search.run()
        searches[index] = (search, steps)
        loads[index] = next(steps)
        if first:
            loads[index] = steps.send(first[1])
    step = 1
    while loads:
        jobs = []
        for index, load in loads.items():
            item = requests[index][0]
            point = item.point
            corner, header = kit.corner(point.corner), kit.header(point.corner)
            jobs.append(nldm_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense,
                                 point.edge, point.slew, load))
        if progress:
            progress(f"  search step {step}: {len(jobs)} lumped runs")
        results = runner.run(jobs)
        following = {}
        for (index, _), job, result in zip(loads.items(), jobs, results):
            item = requests[index][0]
            point = item.point
            header, corner = kit.header(point.corner), kit.corner(point.corner)
            delay = measure(result, header, corner, edges(item.sense, point.edge), point.edge, job.label)[0]
            search, steps = searches[index]
            try:
                following[index] = steps.send(delay)
            except StopIteration as done:
                found[index] = (done.value, len(search.tried))
            except direct.DirectError as error:
                found[index] = (error, len(search.tried))
        loads = following
        step += 1
    return [found[index] for index in range(len(requests))]


# askew drive

def drive_points(library, corner, driver, case, slews):
    written = library.cell(corner, driver)
    return [Point(corner, driver, arc.pin, arc.when, edge, slew, case)
            for arc in written.arcs for edge in ("rise", "fall") for slew in slews]


def drive_table(points, models, rows, command, revision):
    """Ceff, the driver delay and the transition at Ceff, then every receiver's delay and slew, of every point.

    A claim that stands in the pending list is written as '-', and its row is named below the tables. A point
    whose model failed is left out with the rule that missed.
    """
    lines = [f"# Generated by askew.drive ({command}) at commit {revision}",
             "# edge is the output's edge and slew the input slew",
             "# pi model with the receivers at receiver_capacitance1; capacitance in pF, resistance in ohm, "
             "time in ns",
             "# match is the capacitor into which the current that follows the input, fitted to the written table "
             "there, reaches the pin's 50% point at the same time as into the net's driving-point model, and delay "
             "is the written table's delay there",
             "# transition is the written table's transition at the input slew and Ceff, which NLDM timing "
             "propagates; it is not the slew at the driver pin, which is longer on a resistive net",
             f"# {'pin':<4} {'when':<8} {'edge':<4} {'slew':>6} {'near_c':>10} {'r':>10} {'far_c':>10} "
             f"{'ceff':>10} {'match':>10} {'delay':>10} {'transition':>10}"]
    receivers = ["# receivers: delay from the input's 50% point and slew, in ns, with the PVL order",
                 f"# {'pin':<4} {'when':<8} {'edge':<4} {'slew':>6} {'receiver':<8} {'delay':>10} {'slew':>10} "
                 f"{'order':>5}"]
    left, named = [], {}

    def claimed(kind, point, text):
        key = claim_key(kind, point)
        if key in rows:
            named[key] = rows[key]
            return f"{'-':>10}"
        return text

    for point, model in zip(points, models):
        if model.ceff is None:
            left.append(f"# left out {point.key}: no Ceff ({model.rule}): {model.detail}")
            continue
        near, resistance, far = model.pi
        match = f"{model.match / 1e-12:10.6f}" if model.match is not None else f"{'miss':>10}"
        head = f"  {point.pin:<4} {point.when or '-':<8} {point.edge:<4} {point.slew:6g}"
        delay = f"{model.delay / 1e-9:10.6f}" if model.delay is not None else f"{'miss':>10}"
        lines.append(f"{head} {near / 1e-12:10.6f} {resistance:10.3f} {far / 1e-12:10.6f} "
                     + claimed("ceff", point, f"{model.ceff / 1e-12:10.6f}") + " "
                     + claimed("driver_delay", point, match) + " "
                     + claimed("driver_delay", point, delay) + " "
                     + claimed("ceff", point, f"{model.slew / 1e-9:10.6f}"))
        if model.delay_rule:
            left.append(f"# no driver delay at {point.key} ({model.delay_rule}): {model.delay_detail}")
        if model.load_rule:
            left.append(f"# left out the receivers of {point.key}: no load figures ({model.load_rule}): "
                        f"{model.load_detail}")
            continue
        for load in model.loads:
            receivers.append(f"{head} {load['pin']:<8} "
                             + claimed("load_delay", point, f"{load['delay'] / 1e-9:10.6f}") + " "
                             + claimed("load_slew", point, f"{load['slew'] / 1e-9:10.6f}") + f" {load['order']:5d}")
    if named:
        left.append("# written as '-': claims that stand in signoff/pending, which ASKEW does not write. The figures "
                    "below come from each claim's worst point on the gate lists, not from this net")
        left += [f"# {key}  {worst_point(reason)}: {reason}" for key, reason in sorted(named.items())]
    return "\n".join(lines + receivers + left) + "\n"


def worst_point(reason):
    """Where a pending row's worst point was measured, as the note on its left-out claim names it."""
    found = STATED_CASE.search(reason)
    if not found:
        return "worst point measured on the gate lists"
    return f"worst point measured on the gate lists, into {found.group(1)}"


def claim_key(kind, point):
    return f"drive:{kind}:{point.corner}:{point.driver}:{point.arc}/{point.edge}"
