# Ceff on the resistive lines, split by cause

import json
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from multiprocessing import get_context
from pathlib import Path
from statistics import median
from time import perf_counter

import numpy as np
from scipy.integrate import solve_ivp

from .. import ceff, drive, drivingpoint, gate, lanczos, record
from .. import loads as waveforms
from ..gate import BOUND
from ..gatelist import RESISTIVE
from ..ceff import CeffMiss, OutputCurrent
from ..characterise import OPTIONS, RETRY_OPTIONS
from ..cli import commit
from ..kit import Kit
from ..logic import when_string
from ..ngspice import SpiceError
from ..points import settings_of, state_outputs
from ..runner import Runner, default_workers
from ..written import WrittenLibrary

COMMAND = "python -m askew.studies.ceff_split"
# The split is a section of the Ceff candidates' report, which the candidates study keeps when it writes
REPORT = Path("reports/ceff_candidates.md")
HEADING = "## Ceff on the resistive lines, split by cause"
RESULTS = Path("build/reports/ceff_split.json")
# The driver's output current is read through a source of zero volts between the cell and the net
PROBE = "vprobe"
FIRST_ORDER, LAST_ORDER = 2, 12
ORDER_SHARE = 1e-3
# The rows of the largest errors that the report lists
WORST = 15
RTOL = 1e-10
# Where ngspice's driver is taken to start, in progress of the pin
START = 0.01
ATOL = 1e-16


class SplitError(RuntimeError):
    pass


# ngspice's own driver current

def probe_job(kit, item):
    """The direct run of one state with a probe at the driver's output, which returns the pin's voltage and the
    driver's current over time. The probe's branch can stop a run with a time step too small where the direct run
    went through, so the job carries a retry with the characterisation's own retry options (Gear)."""
    job = _probed(drive.net_job(kit, item), item)
    text = job.text.replace(f".options {OPTIONS}", f".options {RETRY_OPTIONS}")
    if text == job.text:
        raise SplitError(f"{item.point.key}: the deck has no options line to retry with")
    return replace(job, retry=replace(job, deck=f"{job.deck} gear", family=f"{job.family} gear", text=text))


def run_probes(runner, jobs, progress=print):
    """The keys whose probe ran with their results, and the labels of the probes that failed by key."""
    try:
        return list(jobs), runner.run(list(jobs.values())), {}
    except SpiceError as error:
        # Keep the states whose probe ran, from the cache, and list the others with their errors
        failed = {key: job.label for key, job in jobs.items() if job.label in str(error)}
        if not failed:
            raise
        keys = [key for key in jobs if key not in failed]
        progress(f"{len(failed)} probe runs failed: {error}")
        return keys, runner.run([jobs[key] for key in keys]), failed


def _probed(job, item):
    output = item.kit_cell.output
    lines = job.text.splitlines()
    found = [number for number, line in enumerate(lines) if line.startswith("X1 ")]
    if len(found) != 1:
        raise SplitError(f"{item.point.key}: the deck has {len(found)} driver lines")
    words = lines[found[0]].split()
    ports = words[1:-1]
    if ports.count(output) != 1:
        raise SplitError(f"{item.point.key}: the driver line names its output {output} {ports.count(output)} times")
    ports[ports.index(output)] = "drvout"
    lines[found[0]:found[0] + 1] = [" ".join([words[0]] + ports + [words[-1]]), f"{PROBE} drvout {output} 0"]
    end = lines.index(".endc")
    lines[end:end] = [f"let iprobe = i({PROBE})", f"let vpin = v({output.lower()})"]
    return replace(job, deck=f"{job.deck} probe", family=f"{job.family} probe", text="\n".join(lines) + "\n",
                   vectors=("time", "iprobe", "vpin"))


@dataclass
class Trace:
    """The driver pin's progress along the edge and the current that drives it, on ngspice's time points."""
    time: np.ndarray
    progress: np.ndarray
    current: np.ndarray

    def crossing(self, level):
        index = int(np.argmax(self.progress >= level))
        if self.progress[index] < level or index == 0:
            raise SplitError(f"the pin does not cross {level:g}")
        low, high = self.progress[index - 1], self.progress[index]
        share = (level - low) / (high - low)
        return self.time[index - 1] + share * (self.time[index] - self.time[index - 1])

    def charge(self, until):
        """The charge that the driver delivered from the start of the run up to a time, by the trapezoid rule."""
        inside = self.time < until
        time = np.append(self.time[inside], until)
        current = np.append(self.current[inside], np.interp(until, self.time, self.current))
        return float(np.trapezoid(current, time))

    def at(self, time):
        return float(np.interp(time, self.time, self.current))


def trace_of(result, vdd, edge):
    vectors = result["vectors"]
    time = np.asarray(vectors["time"], dtype=float)
    voltage = np.asarray(vectors["vpin"], dtype=float)
    current = np.asarray(vectors["iprobe"], dtype=float)
    if edge == "fall":
        return Trace(time, 1 - voltage / vdd, -current)
    return Trace(time, voltage / vdd, current)


def full_net_balance(trace, vdd, middle):
    """The charge that ngspice's driver delivers into the full net up to its pin's middle crossing, over a
    capacitor's charge at the threshold: the charge balance with the real driver and the real net."""
    return trace.charge(trace.crossing(middle)) / (vdd * middle)


def pi_balance(trace, pi, vdd, middle):
    """ngspice's driver current into the pi model up to the pi pin's middle crossing, over a capacitor's charge
    at the threshold: the charge balance with the real driver into the pi model."""
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)

    def rate(time, state):
        pin, lag = state
        net = trace.at(time) - lag * vdd / resistance
        return [net / (near * vdd), net / (near * vdd) - lag / (resistance * far)]

    def crossing(time, state):
        return state[0] - middle
    crossing.terminal = True
    crossing.direction = 1

    solution = solve_ivp(rate, (0.0, float(trace.time[-1])), [0.0, 0.0], method="LSODA", events=crossing,
                         rtol=RTOL, atol=ATOL, max_step=float(trace.time[-1]) / 2000)
    if len(solution.t_events[0]) == 0:
        raise SplitError("ngspice's current does not take the pi model's pin to the threshold")
    return trace.charge(float(solution.t_events[0][0])) / (vdd * middle)


# ASKEW's source against ngspice's current

def source_against_trace(source, pi, trace, middle, delay, samples=400):
    """The fitted source into the pi model against ngspice's driver into the full net, each up to its own pin's
    middle crossing, in time from the input's middle crossing; delay is the direct run's driver delay in seconds.

    Gives the source's charge over ngspice's less one, the root mean square of the difference of the two
    currents over ngspice's mean current, both on the span from the earlier start to ngspice's crossing, and
    the source's crossing less ngspice's delay.
    """
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    vdd = source.vdd

    def rate(time, state):
        pin, lag, _ = state
        current = source.current(min(max(pin, 0.0), 1.0))
        net = current - lag * vdd / resistance
        return [net / (near * vdd), net / (near * vdd) - lag / (resistance * far), current]

    def crossing(time, state):
        return state[0] - middle
    crossing.terminal = True
    crossing.direction = 1

    span = float(trace.time[-1])
    solution = solve_ivp(rate, (0.0, span), [0.0, 0.0, 0.0], method="LSODA", events=crossing, rtol=RTOL,
                         atol=ATOL, max_step=span / 2000, dense_output=True)
    if len(solution.t_events[0]) == 0:
        raise SplitError("the fitted source does not take the pi model's pin to the threshold")
    rise, charge = float(solution.t_events[0][0]), float(solution.y_events[0][0][2])
    own = trace.crossing(middle)
    # ngspice's time of the input's middle crossing
    origin = own - delay
    # The span starts where the earlier of the two begins: the source's start, or ngspice's pin at 1% of its swing
    first = min(source.start, trace.crossing(START) - origin)
    grid = np.linspace(first, delay, samples)
    theirs = np.array([trace.at(origin + time) for time in grid])
    ours = np.array([source.current(min(max(float(solution.sol(time - source.start)[0]), 0.0), 1.0))
                     if source.start <= time <= source.start + rise else 0.0 for time in grid])
    mean = trace.charge(own) / (own - (origin + first))
    return {"charge": charge / trace.charge(own) - 1,
            "current": float(np.sqrt(np.mean((ours - theirs) ** 2))) / mean,
            "crossing": source.start + rise - delay}


# The charge balance into the PVL model of the driving point

def driving_point(net, loads, order, s0):
    """Poles and residues of the PVL model of the driving-point impedance, with the pin's leak, expanded at s0:
    at zero the leak's pole near the origin lies many decades from the line's, and the run loses stability."""
    system = drivingpoint.system_of(net, loads)
    model = lanczos.reduce(system, net.driver, order, s0=s0)
    poles, residues, direct = model.poles_residues()
    if model.unstable_poles:
        raise CeffMiss("right-half-plane pole", f"driving point at order {model.order}")
    return poles.real, residues.real, float(np.real(direct)), model


def pvl_crossing(source, poles, residues, direct, total, middle):
    """The charge that the source delivers into the driving-point model up to the pin's middle crossing, and
    its time; total is the net's capacitance with its loads, which bounds the time."""
    vdd = source.vdd
    count = len(poles)

    def current_at(state):
        # The pin's voltage is the states' sum and the direct term times the current, which is solved here
        # from the source's current at the states' own sum; the direct term of a net with a pin capacitor is
        # nil
        held = float(np.dot(residues, state[:count]))
        return source.current(min(max(held / vdd, 0.0), 1.0)), held

    def pin(state):
        current, held = current_at(state)
        return (held + direct * current) / vdd

    def rate(time, state):
        current, _ = current_at(state)
        return np.append(poles * state[:count] + current, current)

    def crossing(time, state):
        return pin(state) - middle
    crossing.terminal = True
    crossing.direction = 1

    # The pin crosses before the whole net holds its charge at the threshold from the least current
    floor = min(source.level, source.output.lowest(0.0, middle))
    horizon = 1.01 * total * vdd * middle / floor
    solution = solve_ivp(rate, (0.0, horizon), np.zeros(count + 1), method="LSODA", events=crossing, rtol=RTOL,
                         atol=ATOL * floor)
    if len(solution.t_events[0]) == 0:
        raise CeffMiss("50% crossing", "the driving-point model's pin does not reach the threshold")
    return float(solution.y_events[0][0][-1]), source.start + float(solution.t_events[0][0])


def pvl_balance(trace, poles, residues, direct, vdd, middle):
    """ngspice's driver current into the driving-point model up to its pin's middle crossing, over a
    capacitor's charge at the threshold: the floor of a charge balance on the driving-point model."""
    count = len(poles)

    def rate(time, state):
        return poles * state + trace.at(time)

    def crossing(time, state):
        return (float(np.dot(residues, state)) + direct * trace.at(time)) / vdd - middle
    crossing.terminal = True
    crossing.direction = 1

    span = float(trace.time[-1])
    solution = solve_ivp(rate, (0.0, span), np.zeros(count), method="LSODA", events=crossing, rtol=RTOL,
                         atol=ATOL, max_step=span / 2000)
    if len(solution.t_events[0]) == 0:
        raise SplitError("ngspice's current does not take the driving-point model's pin to the threshold")
    return trace.charge(float(solution.t_events[0][0])) / (vdd * middle)


def pvl_ceff(output, net, loads, pi, delay, slew, vdd, thresholds):
    """The charge balance into the driving-point model, its order grown until two orders agree within 0.1%;
    gives Ceff, the order and the expansion point.

    The model is expanded at the reciprocal of the table's delay at the total capacitance, the time scale of the
    crossing. An order whose model finds no root goes on to the next one.
    """
    middle = thresholds.middle
    near, far = float(pi.near), float(pi.far)
    total = near + far

    def fitted(capacitance):
        return ceff.fit_source(output, capacitance, delay(capacitance), slew(capacitance), vdd, thresholds)

    s0 = 1 / delay(total)
    before, missed = None, None
    for order in range(FIRST_ORDER, LAST_ORDER + 1):
        poles, residues, direct, model = driving_point(net, loads, order, s0)

        def balance(femto):
            capacitance = femto * 1e-15
            charge, _ = pvl_crossing(fitted(capacitance), poles, residues, direct, total, middle)
            return (charge / (vdd * middle) - capacitance) / 1e-15

        # The model need not keep the pi model's near C below its root, so the bracket reaches below it
        try:
            root, _ = ceff.find_root(balance, 0.2 * near / 1e-15, total / 1e-15, name="driving-point balance")
        except CeffMiss as miss:
            before, missed = None, miss
            if model.order < order:
                break
            continue
        value = root * 1e-15
        if model.order < order or (before is not None and abs(value - before) <= ORDER_SHARE * value):
            return value, model.order, s0
        before = value
    if missed is not None:
        raise CeffMiss(missed.rule, f"{missed.detail}, up to order {model.order}")
    raise CeffMiss("order", f"the driving-point charge balance did not settle by order {LAST_ORDER}")


def pvl_match(output, net, loads, pi, delay, slew, vdd, thresholds, order, s0):
    """The capacitor whose table delay equals the delay of the source fitted there into the driving-point model
    of the order given: the delay match on that model."""
    middle = thresholds.middle
    near, far = float(pi.near), float(pi.far)
    total = near + far
    poles, residues, direct, _ = driving_point(net, loads, order, s0)

    def mismatch(femto):
        capacitance = femto * 1e-15
        source = ceff.fit_source(output, capacitance, delay(capacitance), slew(capacitance), vdd, thresholds)
        _, crossing = pvl_crossing(source, poles, residues, direct, total, middle)
        return (crossing - delay(capacitance)) / 1e-12

    root, _ = ceff.find_root(mismatch, 0.2 * near / 1e-15, total / 1e-15, name="driving-point delay match")
    return root * 1e-15


# The driving-point balance as a whole model, with its order grown on a reference source



@dataclass(frozen=True)
class DrivingPoint:
    """PVL model of the net's driving-point impedance: poles (1/s), residues (ohm/s) and a direct term (ohm)."""
    poles: np.ndarray
    residues: np.ndarray
    direct: float
    order: int

    def crossing(self, source, total, middle):
        """Charge that the source delivers up to the pin's middle crossing, and the crossing's time; total is the
        net's capacitance with its loads, which bounds the time."""
        vdd, count = source.vdd, len(self.poles)

        def current_at(state):
            held = float(np.dot(self.residues, state[:count]))
            return source.current(min(max(held / vdd, 0.0), 1.0)), held

        def rate(time, state):
            current, _ = current_at(state)
            return np.append(self.poles * state[:count] + current, current)

        def crossing(time, state):
            current, held = current_at(state)
            return (held + self.direct * current) / vdd - middle
        crossing.terminal = True
        crossing.direction = 1

        # The pin crosses before the whole net holds its charge at the threshold from the least current
        floor = min(source.level, source.output.lowest(0.0, middle))
        if not floor > 0:
            raise CeffMiss("50% crossing", f"the source current falls to {floor:.4g} A before the pin reaches "
                                           f"{middle:g} of VDD")
        horizon = 1.01 * total * vdd * middle / floor
        solution = solve_ivp(rate, (0.0, horizon), np.zeros(count + 1), method="LSODA", events=crossing,
                             rtol=RTOL, atol=ATOL * floor)
        if solution.status == -1:
            raise CeffMiss("50% crossing", f"integration of the driving-point model failed ({solution.message})")
        if len(solution.t_events[0]) == 0:
            raise CeffMiss("50% crossing", f"the driving-point model's pin does not reach {middle:g} of VDD")
        return float(solution.y_events[0][0][-1]), source.start + float(solution.t_events[0][0])


def driving_point_model(net, loads, order, s0):
    """The net's driving-point model of an order, expanded at s0 (1/s). Expanded at zero, the leak's pole lies
    many decades below the line's and the run loses stability."""
    system = drivingpoint.system_of(net, loads)
    try:
        model = lanczos.reduce(system, net.driver, order, s0=s0)
    except lanczos.Breakdown as error:
        raise CeffMiss("driving-point breakdown", str(error)) from error
    poles, residues, direct = model.poles_residues()
    if len(model.unstable_poles) or np.any(np.abs(np.imag(poles)) > 0):
        raise CeffMiss("driving-point pole", f"the driving-point model of order {model.order} has a pole off the "
                                             "negative real axis")
    return DrivingPoint(np.real(poles), np.real(residues), float(np.real(direct)), model.order)


def driving_point_capacitance(output, net, loads, pi, delay, slew, vdd, thresholds=ceff.Thresholds(),
                              limit=ceff.LIMIT):
    """Ceff as the charge balance of the fitted source into the net's driving-point model, with the delay match
    into the same model beside it.

    The order grows until the crossings of the source fitted at the total capacitance agree within ORDER_SHARE
    between two orders. The model is expanded at the reciprocal of the table delay at the total capacitance, and
    the root's bracket reaches below the pi model's near C, which does not bound it.
    """
    output = OutputCurrent.of(output)
    ceff.check_pi(pi)
    near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
    total = near + far
    middle = thresholds.middle

    def fitted(capacitance):
        return ceff.fit_source(output, capacitance, delay(capacitance), slew(capacitance), vdd, thresholds)

    # Take the total of a lumped net
    if resistance == 0 or far == 0:
        source = fitted(total)
        return ceff.CeffResult(ceff=total, evaluations=0, delay=delay(total), slew=slew(total),
                               level=source.level, start=source.start, delay_match=total,
                               delay_match_evaluations=0)
    if near == 0:
        raise CeffMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero "
                                                  f"(R = {resistance:.6g} ohm, far C = {far / ceff.FEMTO:.6g} fF)")

    # Grow the order on a reference source
    reference = fitted(total)
    s0 = 1 / delay(total)
    before = None
    for order in range(FIRST_ORDER, LAST_ORDER + 1):
        model = driving_point_model(net, loads, order, s0)
        try:
            _, time = model.crossing(reference, total, middle)
        except CeffMiss:
            before = None
            continue
        settled = before is not None and abs(time - before) <= ORDER_SHARE * abs(time - reference.start)
        if model.order < order or settled:
            break
        before = time
    else:
        raise CeffMiss("order", f"the driving-point model did not settle by order {LAST_ORDER}")

    # Balance the charge up to the pin's crossing against one capacitor at the threshold
    def balance(femto):
        capacitance = femto * ceff.FEMTO
        charge, _ = model.crossing(fitted(capacitance), total, middle)
        return (charge / (vdd * middle) - capacitance) / ceff.FEMTO

    lower = 0.2 * near
    root, evaluations = ceff.find_root(balance, lower / ceff.FEMTO, total / ceff.FEMTO, limit=limit,
                                       name="charge balance")
    found = root * ceff.FEMTO

    # Match the pin's delay with the same source fitted at each trial capacitor
    def mismatch(femto):
        capacitance = femto * ceff.FEMTO
        source = fitted(capacitance)
        return (model.crossing(source, total, middle)[1] - source.capacitor_crossing(capacitance, middle)) / ceff.PICO

    try:
        match, match_evaluations = ceff.find_root(mismatch, lower / ceff.FEMTO, total / ceff.FEMTO, limit=limit,
                                             name="delay match")
        match, match_miss = match * ceff.FEMTO, None
    except CeffMiss as miss:
        match, match_evaluations, match_miss = None, 0, str(miss)

    source = fitted(found)
    return ceff.CeffResult(ceff=found, evaluations=evaluations, delay=delay(found), slew=slew(found),
                           level=source.level, start=source.start, delay_match=match,
                           delay_match_evaluations=match_evaluations, delay_match_miss=match_miss)


# The study

def resistive_points(saved, library):
    """The points of the gate lists into the resistive lines; each must have its row in the record."""
    points, _ = record.gate_lists(library)
    chosen = [point for point in points if point.case in RESISTIVE]
    missing = [point.key for point in chosen if point.key not in saved.rows]
    if missing:
        raise SplitError(f"{len(missing)} resistive-line points have no row in the record (first {missing[0]}); "
                         "run make gates")
    return chosen


def _split(task):
    item, header, vdd, output, model, trace_data, direct_delay = task
    point = item.point
    trace = Trace(*(np.asarray(each) for each in trace_data))
    middle = drive.thresholds(header, point.edge).middle
    loads, reduction = drive.setting_loads(item)
    first = loads.delay
    pi = reduction.pi
    time, cap = item.written.time_unit, item.written.cap_unit
    delays, transitions = item.arc.delay(point.edge), item.arc.transition(point.edge)

    def delay(load):
        return delays.at(point.slew, load / cap) * time

    def transition(load):
        return transitions.at(point.slew, load / cap) * time

    thresholds = drive.thresholds(header, point.edge)
    found = {"full_net": full_net_balance(trace, vdd, middle), "pi_floor": pi_balance(trace, pi, vdd, middle)}
    source = ceff.fit_source(OutputCurrent.of(output), model.ceff, model.delay, model.slew, vdd, thresholds)
    found["source"] = source_against_trace(source, pi, trace, middle, direct_delay * time)
    try:
        found["pvl"], found["pvl_order"], s0 = pvl_ceff(OutputCurrent.of(output), item.net, first, pi, delay,
                                                        transition, vdd, thresholds)
        poles, residues, direct, _ = driving_point(item.net, first, found["pvl_order"], s0)
        found["pvl_floor"] = pvl_balance(trace, poles, residues, direct, vdd, middle)
        found["pvl_match"] = pvl_match(OutputCurrent.of(output), item.net, first, pi, delay, transition, vdd,
                                       thresholds, found["pvl_order"], s0)
    except CeffMiss as miss:
        found["pvl_miss"] = f"{miss.rule}: {miss.detail}"
    return found


def _model(task):
    return drive.model_point(*task)


def split_items(kit, library, points, progress=print):
    """Every side state of the points by its key; a point that cannot be set up fails."""
    settings, outcomes = settings_of(kit, library, points, progress)
    failed = [outcome for outcome in outcomes if outcome.error]
    if failed:
        raise SplitError(f"{failed[0].point.key}: {failed[0].error}")
    return drive.by_state(settings)


def study(workers, progress=print, points=None):
    """The split of every resistive-line point of the lists, or of the points given."""
    kit, library = Kit(), WrittenLibrary()
    saved = record.read(record.RECORD)
    points = points or resistive_points(saved, library)
    items = split_items(kit, library, points, progress)
    keys = list(items)
    progress(f"{len(points)} resistive-line points of the lists, {len(items)} side states")
    with Runner(kit, folder="build/split", cache_folder="build/cache", workers=workers) as runner:
        outputs = state_outputs(kit, items, runner, progress)
        progress(f"{len(keys)} direct runs with a probe of the driver's current")
        keys, results, failed = run_probes(runner, {key: probe_job(kit, items[key]) for key in keys}, progress)
        directs, traces = {}, {}
        for key, result in zip(keys, results):
            item = items[key]
            directs[key] = drive.read_net_run(kit, item, result)
            trace = trace_of(result, kit.corner(item.point.corner).vdd, item.point.edge)
            traces[key] = (trace.time, trace.progress, trace.current)
        progress(f"equivalent capacitors of {len(keys)} side states")
        searched = drive.search_equivalents(kit, runner, [(items[key], directs[key].delay, None) for key in keys],
                                            progress)
    equivalents = {}
    for key, (load, _) in zip(keys, searched):
        if isinstance(load, Exception):
            raise SplitError(f"{items[key].point.key}: {load}")
        equivalents[key] = load * items[key].written.cap_unit

    tasks = {key: (items[key], kit.header(items[key].point.corner), kit.corner(items[key].point.corner).vdd,
                   outputs[key][0]) for key in keys}
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) as pool:
        progress(f"ASKEW's model of {len(keys)} side states")
        models = dict(zip(keys, pool.map(_model, tasks.values())))
        chosen = [key for key in keys if models[key].ceff is not None]
        progress(f"the split of {len(chosen)} side states with a Ceff")
        splits = {}
        for done, (key, found) in enumerate(zip(chosen, pool.map(
                _split, [tasks[key] + (models[key], traces[key], directs[key].delay) for key in chosen])), start=1):
            splits[key] = found
            if done % max(1, len(chosen) // 20) == 0 or done == len(chosen):
                progress(f"  {done} of {len(chosen)} side states split")
    rows = []
    for key in keys:
        item, model = items[key], models[key]
        row = {"key": item.point.key, "state": model.state, "driver": item.point.driver, "case": item.point.case,
               "corner": item.point.corner, "edge": item.point.edge, "slew": item.point.slew,
               "equivalent": equivalents[key], "ceff": model.ceff, "match": model.match, "rule": model.rule,
               "near": model.pi[0] if model.pi else None}
        row.update(splits.get(key, {}))
        rows.append(row)
    for key, label in failed.items():
        rows.append({"key": items[key].point.key, "state": when_string(items[key].states[0]) or "none",
                     "probe_failed": label})
    return saved, rows


# The PVL balance as a candidate model, on every point of the lists

def candidate_models(item, header, vdd, output):
    """The models of one side state with the charge balance and with the delay match into the driving-point
    model in place of the pi model's balance: Ceff, the table's delay and slew there, and the load waveforms of
    the source fitted at it."""
    point, written = item.point, item.written
    time, cap = written.time_unit, written.cap_unit
    delays, transitions = item.arc.delay(point.edge), item.arc.transition(point.edge)
    state = when_string(output.state) or "none"
    loads, reduction = drive.setting_loads(item)
    first = loads.delay
    if reduction.pi is None:
        made = drive.Model(state=state, rule="invalid pi model", detail=reduction.invalid)
        return made, made
    pi = reduction.pi

    def delay(load):
        return delays.at(point.slew, load / cap) * time

    def transition(load):
        return transitions.at(point.slew, load / cap) * time

    thresholds = drive.thresholds(header, point.edge)
    try:
        result = driving_point_capacitance(output, item.net, first, pi, delay, transition, vdd, thresholds)
    except (CeffMiss, lanczos.Breakdown, lanczos.SingularMatrix) as miss:
        made = drive.Model(state=state, rule=getattr(miss, "rule", "driving point"),
                           detail=getattr(miss, "detail", str(miss)))
        return made, made
    found = []
    for capacitance in (result.ceff, result.delay_match):
        made = drive.Model(state=state, pi=(float(pi.near), float(pi.resistance), float(pi.far)))
        if capacitance is None:
            made.rule, made.detail = "delay match", result.delay_match_miss
            found.append(made)
            continue
        made.ceff, made.delay, made.slew = capacitance, delay(capacitance), transition(capacitance)
        made.match = result.delay_match
        try:
            made.loads = drive.load_waveforms(item, pi, loads, output, capacitance, made.delay, made.slew, vdd,
                                              thresholds, header)
        except (waveforms.LoadMiss, CeffMiss) as miss:
            made.load_rule, made.load_detail = miss.rule, miss.detail
        found.append(made)
    return tuple(found)


# The candidates: the charge balance and the delay match, each into the PVL driving-point model
METHODS = ("balance", "match")


def _both(task):
    return candidate_models(*task)


def claims_of(outcomes, library):
    """Every claim judged on outcomes, by key, without the pending rows."""
    verdict = gate.judge(outcomes, {}, library.arcs(), "sample",
                         gate.transition_limits(library, [outcome.point for outcome in outcomes]))
    if verdict.problems:
        raise SplitError(f"the claims cannot be judged: {verdict.problems[0]}")
    return {claim.key: claim for claim in verdict.claims}


def candidate(workers, progress=print, cases=None):
    """The PVL balance as a candidate: every point of the lists, or the points into the cases given, each with
    the record's direct figures, judged with the written model's figures and with the candidate's in their place.
    A claim that the candidate loses on some points is lost as a whole too; one that it gains may still miss at
    points that it did not run."""
    kit, library = Kit(), WrittenLibrary()
    saved = record.read(record.RECORD)
    points, _ = record.gate_lists(library)
    outcomes = record.outcomes(saved, points)
    chosen = [index for index, point in enumerate(points) if cases is None or point.case in cases]
    settings, setup = settings_of(kit, library, [points[index] for index in chosen])
    failed = [outcome for outcome in setup if outcome.error]
    if failed:
        raise SplitError(f"{failed[0].point.key}: {failed[0].error}")
    items = drive.by_state(settings)
    progress(f"the PVL balance as a candidate on {len(chosen)} of {len(points)} points, {len(items)} side states")
    with Runner(kit, folder="build/split", cache_folder="build/cache", workers=workers) as runner:
        outputs = state_outputs(kit, items, runner, progress)
    keys = list(items)
    tasks = [(items[key], kit.header(items[key].point.corner), kit.corner(items[key].point.corner).vdd,
              outputs[key][0]) for key in keys]
    models, start = {method: {} for method in METHODS}, perf_counter()
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) as pool:
        for done, (key, found) in enumerate(zip(keys, pool.map(_both, tasks, chunksize=4)), start=1):
            for method, model in zip(METHODS, found):
                models[method][key] = model
            if done % max(1, len(keys) // 20) == 0 or done == len(keys):
                progress(f"  {done} of {len(keys)} side states, {perf_counter() - start:.0f} s")
    trials = {}
    for method in METHODS:
        combined = drive.by_point(models[method], len(chosen))
        trial = list(outcomes)
        for number, index in enumerate(chosen):
            trial[index] = replace(outcomes[index], model=drive.combine_models(combined[number]))
        trials[method] = claims_of(trial, library)
    found = {"points": len(points), "run": len(chosen), "states": len(items),
             "cases": sorted(cases) if cases else None}
    return claims_of(outcomes, library), trials, found


def candidate_rows(written, trial):
    """Claims held by kind with the written model and the candidate, and the claims that either holds alone."""
    rows = {}
    for key, claim in written.items():
        counts = rows.setdefault(claim.kind, {"claims": 0, "written": 0, "candidate": 0})
        counts["claims"] += 1
        counts["written"] += claim.held
        counts["candidate"] += trial[key].held
    gained = sorted(key for key in written if trial[key].held and not written[key].held)
    lost = sorted(key for key in written if written[key].held and not trial[key].held)
    return rows, gained, lost


def _ratio(value, reference):
    return None if value is None else value / reference - 1


def _summary(values):
    found = [value for value in values if value is not None]
    if not found:
        return "none", "none", 0
    worst = max(found, key=abs)
    beyond = sum(1 for value in found if abs(value) > BOUND)
    return f"{median(found) * 100:+.2f}%", f"{worst * 100:+.2f}%", beyond


# Each capacitor that the split gives, against the equivalent capacitor
COLUMNS = (("ceff", "ASKEW's Ceff: its source, charge balance into the pi model (written)"),
           ("pvl", "ASKEW's source, charge balance into the PVL driving-point model"),
           ("match", "ASKEW's source, delay match into the pi model"),
           ("pvl_match", "ASKEW's source, delay match into the PVL driving-point model"),
           ("pi_floor", "ngspice's driver current, charge balance into the pi model"),
           ("pvl_floor", "ngspice's driver current, charge balance into the PVL driving-point model"),
           ("full_net", "ngspice's driver current into the full net, up to its own pin's 50% point"))


def text(saved, rows, revision):
    unprobed = [row for row in rows if "probe_failed" in row]
    rows = [row for row in rows if "probe_failed" not in row]
    states = len(rows)
    with_ceff = [row for row in rows if row["ceff"] is not None]
    lines = [
        HEADING,
        "",
        f"Generated by `{COMMAND}` at commit {revision}, on the resistive-line points of the gate lists in the "
        f"record at commit {saved.revision} (key {saved.key}).",
        "",
        f"Every point of the gate lists into a line of 100 fF and 2 to 50 kohm is split here, one row a side state "
        f"({states} side states, {len(with_ceff)} with a Ceff). Each figure is a capacitor against the equivalent "
        "capacitor of the state's own direct run, found afresh by the gates' search. The direct run is repeated "
        "with a source of zero volts between the driver and the net, which gives ngspice's own driver current; "
        "its charge up to the pin's 50% point, over VDD times the threshold, is the charge balance of the real "
        "driver into the real net, which no charge balance into any model of the net can better. The same current "
        "driven into the pi model gives the floor of a charge balance on the pi model. The PVL driving-point model "
        "grows its order, as the load waveforms' order test does, until two orders agree within 0.1%, and its "
        "bracket reaches down to a fifth of the pi model's near C.",
        "",
        f"| capacitor against the equivalent capacitor | states | median | worst | beyond {BOUND:.0%} |",
        "|---|---|---|---|---|",
    ]
    for name, about in COLUMNS:
        values = [_ratio(row.get(name), row["equivalent"]) for row in with_ceff]
        middle, worst, beyond = _summary(values)
        lines.append(f"| {about} | {sum(value is not None for value in values)} | {middle} | {worst} | {beyond} |")
    sources = [row["source"] for row in with_ceff if "source" in row]
    if sources:
        lines += ["", "ASKEW's source at Ceff into the pi model against ngspice's driver into the full net, each up to "
                  "its own pin's 50% point:", "",
                  "| figure | states | median | worst |", "|---|---|---|---|"]
        for name, about, scale, unit in (("charge", "charge, over ngspice's", 100, "%"),
                                         ("current", "RMS of the current's difference, over ngspice's mean", 100,
                                          "%"),
                                         ("crossing", "pin's 50% point, less ngspice's", 1e12, " ps")):
            values = [source[name] for source in sources]
            worst = max(values, key=abs)
            lines.append(f"| {about} | {len(values)} | {median(values) * scale:+.2f}{unit} | "
                         f"{worst * scale:+.2f}{unit} |")
    lines += ["", "By line, the median of each capacitor against the equivalent capacitor:", "",
              "| line | states | " + " | ".join(name for name, _ in COLUMNS) + " |",
              "|---|---|" + "---|" * len(COLUMNS)]
    for case in RESISTIVE:
        chosen = [row for row in with_ceff if row["case"] == case]
        if not chosen:
            continue
        cells = []
        for name, _ in COLUMNS:
            values = [_ratio(row.get(name), row["equivalent"]) for row in chosen]
            cells.append(_summary(values)[0])
        lines.append(f"| {case} | {len(chosen)} | " + " | ".join(cells) + " |")
    below = [row for row in with_ceff if row["near"] is not None and row["equivalent"] < row["near"]]
    lines += ["", f"{len(below)} of {len(with_ceff)} side states have an equivalent capacitor below the pi model's "
              "near C, which no charge balance into the pi model reaches."]
    misses = [row for row in with_ceff if "pvl_miss" in row]
    if misses:
        lines += ["", f"The PVL driving-point balance found no Ceff at {len(misses)} side states:", ""]
        lines += [f"- {row['key']} [{row['state']}]: {row['pvl_miss']}" for row in misses]
    worst = sorted(with_ceff, key=lambda row: -abs(_ratio(row["ceff"], row["equivalent"])))[:WORST]
    lines += ["", f"The {len(worst)} side states with the largest written Ceff error:", "",
              "| point | state | equivalent | " + " | ".join(name for name, _ in COLUMNS) + " |",
              "|---|---|---|" + "---|" * len(COLUMNS)]
    for row in worst:
        cells = [_format(_ratio(row.get(name), row["equivalent"])) for name, _ in COLUMNS]
        lines.append(f"| {row['key']} | {row['state']} | {row['equivalent'] * 1e15:.2f} fF | " + " | ".join(cells)
                     + " |")
    if unprobed:
        lines += ["", f"{len(unprobed)} side states are not split, because ngspice stopped their run with the probe, "
                  "although their direct runs went through (the study's log gives ngspice's message):", ""]
        lines += [f"- {row['key']} [{row['state']}]" for row in unprobed]
    lines += ["", "Rows without a Ceff:", ""] if len(with_ceff) < states else []
    lines += [f"- {row['key']} [{row['state']}]: {row['rule']}" for row in rows if row["ceff"] is None]
    return "\n".join(lines) + "\n"


def _format(value):
    return "none" if value is None else f"{value * 100:+.2f}%"


def write_section(section, path=REPORT):
    """The report with the split's section in place of its earlier one, or after the candidates' text."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path} is missing; run python -m askew.studies.ceff_candidates first")
    kept = path.read_text()
    if HEADING in kept:
        kept = kept[:kept.index(HEADING)]
    path.write_text(kept.rstrip("\n") + "\n\n" + section)


NAMES = {"balance": "PVL balance", "match": "PVL delay match"}


def candidate_text(found):
    """Each candidate's claims against the written model's, by kind, with each claim that either holds alone."""
    if found["cases"]:
        ran = (f"were run on the {found['run']} points of the gate lists into the resistive lines "
               f"({found['states']} side states), with the written model's figures kept at the other "
               f"{found['points'] - found['run']} points")
        reading = ("A claim that a candidate loses here is lost by that candidate as a whole, because a claim "
                   "holds only where every point of it passes. A claim that it gains here may still miss at "
                   "points where it did not run, so the gains are an upper bound.")
    else:
        ran = f"were run as a whole on all {found['points']} points of the lists ({found['states']} side states)"
        reading = ""
    methods = found["methods"]
    lines = ["", "### The PVL models as candidates", "",
             "ASKEW's source with its charge balance (PVL balance) or its delay match (PVL delay match) into the "
             f"PVL driving-point model in place of the charge balance into the pi model {ran}, each point with "
             "the record's direct figures, the table's delay and slew at its Ceff and the load waveforms of the "
             "source fitted there. Lumped nets keep their total capacitance. Every claim is judged on each, "
             f"without the pending rows. {reading}".rstrip(), "",
             "| kind | claims | held, written model | " + " | ".join(f"held, {NAMES[method]}" for method in methods)
             + " |", "|---|---|---|" + "---|" * len(methods)]
    first = next(iter(methods.values()))
    for kind in gate.ALL_KINDS:
        counts = first["kinds"].get(kind)
        if counts:
            held = " | ".join(str(methods[method]["kinds"][kind]["candidate"]) for method in methods)
            lines.append(f"| {gate.KINDS[kind]} | {counts['claims']} | {counts['written']} | {held} |")
    losing = [NAMES[method] for method, found_method in methods.items() if found_method["lost"]]
    if found["cases"]:
        lines += ["", "A candidate is adopted only on a run of every point of the lists."]
    elif losing:
        lines += ["", f"The {' and the '.join(losing)} lose claims that the written model holds, so "
                  f"{'neither is' if len(losing) > 1 else 'it is not'} adopted."]
    for method, found_method in methods.items():
        for name, keys in ((f"held by the {NAMES[method]} alone", found_method["gained"]),
                           (f"held by the written model and not by the {NAMES[method]}", found_method["lost"])):
            lines += ["", f"Claims {name}: {len(keys)}" + ("." if not keys else ":")]
            if keys:
                lines += [""] + [f"- {key}" for key in keys]
    return lines


def main(argv=None):
    argv = list(argv or [])
    revision = commit()
    if argv and argv[0] == "--saved":
        found = json.loads(RESULTS.read_text())
        saved, rows, whole = record.read(record.RECORD), found["rows"], found["candidate"]
        # Name the run's commit, and the commit that wrote the text again
        section = text(saved, rows, found["commit"]).split("\n", 3)
        section[3:] = ["", f"The text was written again from the run's saved results by `{COMMAND} --saved` at "
                           f"commit {revision}.", section[3]]
        write_section("\n".join(section) + "\n".join(candidate_text(whole)) + "\n")
        print(f"wrote the split into {REPORT} from {RESULTS}")
        return
    else:
        numbers = [word for word in argv if not word.startswith("--")]
        workers = int(numbers[0]) if numbers else default_workers()
        saved, rows = study(workers)
        written, trials, whole = candidate(workers, cases=None if "--whole" in argv else RESISTIVE)
        whole["methods"] = {}
        for method, trial in trials.items():
            kinds, gained, lost = candidate_rows(written, trial)
            whole["methods"][method] = {"kinds": kinds, "gained": gained, "lost": lost}
        RESULTS.parent.mkdir(parents=True, exist_ok=True)
        RESULTS.write_text(json.dumps({"commit": revision, "rows": rows, "candidate": whole}, indent=1,
                                      default=float) + "\n")
    write_section(text(saved, rows, revision) + "\n".join(candidate_text(whole)) + "\n")
    print(f"wrote the split into {REPORT}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
