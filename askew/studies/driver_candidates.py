# Driver currents that follow the input, measured as whole models

import bisect
import sys
from dataclasses import replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .. import ceff, characteristic, drive, pimodel, record
from .. import loads as waveforms
from ..characterise import edges as input_edge, nldm_job
from ..cli import commit
from ..kit import Kit
from ..points import state_outputs
from ..runner import Runner, default_workers
from ..written import WrittenLibrary
from .load_candidates import REPORT, candidate_outcomes, pooled, put_section, tallies

COMMAND = "python -m askew.studies.driver_candidates"
HEAD = "## Driver currents that follow the input"
CANDIDATES = {
    "present": "min(I, Idc(u)), I and its start fitted to the table at Ceff (written)",
    "dc": "(a) k Idc(vin(t - s), u): the DC current over input and output voltage, driven by the input ramp, with k "
          "and s fitted to the table at Ceff",
    "ccs": "(b) the output current of ASKEW's own run at the point's slew into Ceff, times Idc(u) / Idc(u of that run)",
    "ccs_open": "(b) the output current of the same run, whatever the pin's voltage",
}
STEPS = 20000
LUMPED_STEPS = 8000
DC_INPUTS = 48
# Once the reference run's DC current falls below this share of its start, its level is held
LEVEL_FLOOR = 0.05


class DriverMiss(waveforms.LoadMiss):
    pass


# Stepping the pi model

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
    """The pin's progress when current(n, pin) drives the pi model from start over span seconds."""
    if not float(pi.near) > 0:
        raise DriverMiss("pin without capacitance", "a current source cannot drive a pin whose near C is zero")
    step = span / steps
    pin_pin, pin_lag, pin_in, lag_pin, lag_lag, lag_in = stepper(pi, vdd, step)
    pin = lag = 0.0
    found = [0.0]
    for number in range(steps):
        drive_current = current(number, pin)
        pin, lag = (pin_pin * pin + pin_lag * lag + pin_in * drive_current,
                    lag_pin * pin + lag_lag * lag + lag_in * drive_current)
        found.append(pin)
    return waveforms.Waveform(start=start, step=step, progress=np.minimum(np.array(found), 1.0))


def shape(output):
    """Idc(u) as a fast scalar lookup, held at its ends."""
    progress, current = output.progress.tolist(), output.current.tolist()
    last = len(progress) - 2

    def at(u):
        u = min(max(u, 0.0), 1.0)
        index = min(max(bisect.bisect_right(progress, u) - 1, 0), last)
        return current[index] + (current[index + 1] - current[index]) * (u - progress[index]) / (
            progress[index + 1] - progress[index])
    return at


# (b) The current of ASKEW's own run into Ceff

def trajectory_job(kit, item, capacitance):
    point = item.point
    corner, header = kit.corner(point.corner), kit.header(point.corner)
    job = nldm_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense, point.edge, point.slew,
                   capacitance / item.written.cap_unit)
    lines = job.text.splitlines()
    end = lines.index(".endc")
    lines[end:end] = [f"let vout = v({item.kit_cell.output.lower()})"]
    return replace(job, deck=f"{job.deck} trajectory", family=f"{job.family} trajectory",
                   text="\n".join(lines) + "\n", vectors=("time", "vout"), retry=None)


def trajectory(result, vdd, edge, capacitance, samples=STEPS + 1):
    """Time in the delay frame, output progress and the current into the capacitor, on a uniform grid."""
    time = np.asarray(result["vectors"]["time"], dtype=float) - result["measures"]["tin"]
    voltage = np.asarray(result["vectors"]["vout"], dtype=float)
    progress = voltage / vdd if edge == "rise" else 1 - voltage / vdd
    grid = np.linspace(time[0], time[-1], samples)
    on_grid = np.interp(grid, time, progress)
    return grid, on_grid, capacitance * vdd * np.gradient(on_grid, grid)


def run_levels(grid, progress, current, at):
    """The run's current over its own DC current at each time, held once that DC current is small."""
    start = at(0.0)
    levels, last = [], 0.0
    for value, moved in zip(current.tolist(), progress.tolist()):
        dc = at(moved)
        if dc >= LEVEL_FLOOR * start:
            last = value / dc
        levels.append(last)
    return levels


# (a) The DC current over input and output voltage

def dc_job(kit, item):
    point = item.point
    corner, header = kit.corner(point.corner), kit.header(point.corner)
    job = characteristic.characteristic_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense,
                                            point.edge)
    lines = job.text.splitlines()
    sweep = [number for number, line in enumerate(lines) if line.startswith("dc vout")]
    if len(sweep) != 1:
        raise DriverMiss("dc table", f"{point.key}: the DC deck has {len(sweep)} sweeps of the output")
    lines[sweep[0]] += f" vin 0.0 {corner.vdd!r} {corner.vdd / DC_INPUTS!r}"
    return replace(job, deck=f"{job.deck} input", family=f"{job.family} input", text="\n".join(lines) + "\n")


def dc_table(result, item, vdd):
    """Input progress, output progress and the current along the edge at each pair."""
    columns = characteristic.STEPS + 1
    voltage = np.asarray(result["vectors"][characteristic.voltage_vector(item.kit_cell)], dtype=float)
    current = np.asarray(result["vectors"][characteristic.CURRENT_VECTOR], dtype=float)
    if voltage.shape != ((DC_INPUTS + 1) * columns,) or current.shape != voltage.shape:
        raise DriverMiss("dc table", f"{item.point.key}: the DC table holds {voltage.shape} values")
    voltage, current = voltage.reshape(DC_INPUTS + 1, columns), current.reshape(DC_INPUTS + 1, columns)
    edge = item.point.edge
    output = voltage[0] / vdd if edge == "rise" else 1 - voltage[0] / vdd
    current = current if edge == "rise" else -current
    # Order the rows by the input's progress along its own edge
    if input_edge(item.sense, edge) == "fall":
        current = current[::-1]
    return np.linspace(0.0, 1.0, DC_INPUTS + 1), output, current


class InputDriven:
    """k Idc(p(t), u) in the source's own frame, where the input's progress p crosses its threshold at t = 0; the
    source's frame lies s later than the delay frame."""

    def __init__(self, table, ramp, threshold):
        self.inputs, self.output, self.current = table
        self.ramp, self.threshold = ramp, threshold
        self.scale, self.shift = 1.0, 0.0
        self.rows = [row.tolist() for row in self.current]
        self.progress = self.output.tolist()

    def levels(self, times):
        """For each time, the two table rows around the input's progress and the share between them."""
        progress = np.clip(self.threshold + np.asarray(times) / self.ramp, 0.0, 1.0)
        index = np.clip(np.searchsorted(self.inputs, progress, side="right") - 1, 0, len(self.inputs) - 2)
        share = (progress - self.inputs[index]) / (self.inputs[index + 1] - self.inputs[index])
        return index.tolist(), share.tolist()

    def function(self, times):
        index, share = self.levels(times)
        rows, progress, scale = self.rows, self.progress, self.scale
        last = len(progress) - 2

        def current(number, u):
            u = min(max(u, 0.0), 1.0)
            column = min(max(bisect.bisect_right(progress, u) - 1, 0), last)
            weight = (u - progress[column]) / (progress[column + 1] - progress[column])
            low, high = rows[index[number]], rows[index[number] + 1]
            below = low[column] + weight * (low[column + 1] - low[column])
            above = high[column] + weight * (high[column + 1] - high[column])
            return scale * (below + share[number] * (above - below))
        return current


def lumped_figures(source, capacitance, vdd, start, span, edges):
    times = start + span / LUMPED_STEPS * np.arange(LUMPED_STEPS + 1)
    pin = stepped_pin(source.function(times), pimodel.PiModel(capacitance, 0.0, 0.0), vdd, start, span, LUMPED_STEPS)
    middle = pin.crossing(edges.middle, "capacitor")
    return middle, (pin.crossing(edges.upper, "capacitor") - pin.crossing(edges.lower, "capacitor")) / edges.derate


def fit_input_driven(source, capacitance, delay, slew, vdd, edges, start, span):
    """k by the table slew at Ceff, then s by its delay.

    The span of each trial grows as k falls below 1, so that a weak trial still crosses every threshold.
    """
    def excess(scale):
        source.scale = scale
        return lumped_figures(source, capacitance, vdd, start, span / min(scale, 1.0), edges)[1] - slew

    low, high = 0.05, 20.0
    try:
        if excess(low) * excess(high) > 0:
            raise DriverMiss("dc fit", f"no scale from {low} to {high} reaches the table slew")
        source.scale = brentq(excess, low, high, rtol=1e-6)
    except waveforms.LoadMiss as miss:
        raise DriverMiss("dc fit", miss.detail) from miss
    middle, _ = lumped_figures(source, capacitance, vdd, start, span / min(source.scale, 1.0), edges)
    source.shift = delay - middle
    return source.scale


# Load figures of each candidate

def figures_from(item, parts, pins, edges):
    found = []
    for receiver in item.receivers:
        figures = waveforms.load_figures(item.net, parts, receiver.pin, pins, edges)
        found.append({"pin": receiver.pin, "delay": figures.delay, "slew": figures.slew, "order": figures.order,
                      "flags": figures.flags})
    return found


def _candidates(task):
    item, header, vdd, output, model, run, table = task
    point = item.point
    edges = drive.thresholds(header, point.edge)
    found = {"present": (model.loads, model.load_rule, model.load_detail)}
    if model.ceff is None:
        return {name: found["present"] for name in CANDIDATES}
    loads, _ = drive.setting_loads(item)
    parts = (loads.delay, loads.first, loads.second)
    models = [pimodel.reduce_net(item.net, each).pi for each in parts]
    at = shape(ceff.OutputCurrent.of(output))

    # (b) from the run into Ceff
    try:
        grid, progress, current = trajectory(run, vdd, point.edge, model.ceff)
        levels = run_levels(grid, progress, current, at)
        currents = current.tolist()
        tail = float(max(pi.resistance * pi.far for pi in models))
        span = grid[-1] - grid[0] + waveforms.POLE_SPAN * tail
        step = span / STEPS
        index = np.minimum(((grid[0] + step * np.arange(STEPS + 1) - grid[0]) / (grid[1] - grid[0])).astype(int),
                           len(levels) - 1).tolist()

        def shaped(number, u):
            return levels[index[number]] * at(u)

        def open_loop(number, u):
            return currents[index[number]] if index[number] < len(currents) - 1 else 0.0

        for name, function in (("ccs", shaped), ("ccs_open", open_loop)):
            try:
                pins = [stepped_pin(function, pi, vdd, grid[0], span) for pi in models]
                found[name] = (figures_from(item, parts, pins, edges), None, None)
            except waveforms.LoadMiss as miss:
                found[name] = ([], miss.rule, miss.detail)
    except (KeyError, ValueError) as error:
        for name in ("ccs", "ccs_open"):
            found[name] = ([], "run", str(error))

    # (a) from the DC table, fitted at Ceff
    ramp = header.ramp_time(point.slew, input_edge(item.sense, point.edge)) * header.time_scale
    threshold = header.thresholds[f"input_threshold_pct_{input_edge(item.sense, point.edge)}"] / 100
    try:
        source = InputDriven(table, ramp, threshold)
        start = -threshold * ramp - 0.1 * ramp
        span = ramp + waveforms.PIN_SPAN * (model.delay + model.slew)
        fit_input_driven(source, model.ceff, model.delay, model.slew, vdd, edges, start, span)
        tail = float(max(pi.resistance * pi.far for pi in models))
        span += waveforms.POLE_SPAN * tail
        times = start + span / STEPS * np.arange(STEPS + 1)
        pins = [stepped_pin(source.function(times), pi, vdd, start + source.shift, span) for pi in models]
        found["dc"] = (figures_from(item, parts, pins, edges), None, None)
    except waveforms.LoadMiss as miss:
        found["dc"] = ([], miss.rule, miss.detail)
    return found


def _model(task):
    return drive.model_point(*task)


def study(workers, progress=print, only=None):
    """Every candidate on every point of the record that has a Ceff, or on the points of only."""
    kit, library = Kit(), WrittenLibrary()
    recorded = record.read()
    points, _ = record.gate_lists(library)
    outcomes = record.outcomes(recorded, points)
    chosen = [index for index, outcome in enumerate(outcomes) if outcome.model and outcome.model.ceff is not None
              and (only is None or outcome.point.key in only)]
    settings = {index: drive.setting(kit, library, outcomes[index].point) for index in chosen}
    items = drive.by_state(settings)
    with Runner(kit, folder="build/run", cache_folder="build/cache", workers=workers) as runner:
        outputs = state_outputs(kit, items, runner, progress)
        tasks = {key: (item, kit.header(item.point.corner), kit.corner(item.point.corner).vdd, outputs[key][0])
                 for key, item in items.items()}
        progress(f"models of {len(tasks)} states")
        models = pooled(_model, tasks, workers, "models done", progress)
        tables = {}
        progress("DC tables over input and output voltage")
        jobs = {}
        for key, item in items.items():
            jobs.setdefault((item.point.corner, item.point.driver, item.point.pin, key[1], item.point.edge,
                             str(item.states[0])), []).append(key)
        for keys, result in zip(jobs.values(), runner.run([dc_job(kit, items[keys[0]]) for keys in jobs.values()])):
            for key in keys:
                tables[key] = dc_table(result, items[key], kit.corner(items[key].point.corner).vdd)
        runs = {}
        with_ceff = [key for key in items if models[key].ceff is not None]
        progress(f"{len(with_ceff)} runs into Ceff with the output's waveform")
        for key, result in zip(with_ceff, runner.run([trajectory_job(kit, items[key], models[key].ceff)
                                                      for key in with_ceff])):
            runs[key] = result
    candidate_tasks = {key: tasks[key] + (models[key], runs.get(key), tables[key]) for key in items}
    progress(f"driver candidates of {len(candidate_tasks)} states")
    found = pooled(_candidates, candidate_tasks, workers, "states done", progress)
    merged = {key: (models[key], found[key], 0.0) for key in items}
    return recorded, library, outcomes, chosen, merged


def text(recorded, tables, revision):
    corners = sorted({corner for claims, _, _ in tables.values() for (_, corner, _) in claims})
    lines = [
        HEAD, "",
        f"Generated by `{COMMAND}` at commit {revision}, on the direct runs of the record that `askew gate record` "
        f"wrote at commit {recorded.revision} (key {recorded.key}).",
        "",
        "Each candidate drives the same pi models with the receivers at `receiver_capacitance1` for the delay and at "
        "each half of the slew window for the slew, and Ceff stays the written charge balance. (a) is the cell's DC "
        "current over input and output voltage from one nested sweep for each arc, state and edge, driven by the "
        "input ramp of the point's slew. It is fitted to the table at Ceff by a scale k on the current and a shift s "
        "in time, because the current that the DC sweep gives moves a capacitor faster than the table. A two-stage "
        "cell takes its whole DC transfer, so its output stage sees its first stage at DC. (b) takes the output "
        "current of ASKEW's own run at the point's slew into Ceff, the current that CCS tables would hold at that "
        "point, and either scales it by the DC current at the pin over the DC current at that run's output, or "
        "drives the pin with it whatever the pin's voltage. (b) thus needs no interpolation between table runs, so "
        "it is the best that CCS tables could do.",
        "",
        "| driver current | " + " | ".join(f"load slew claims at {corner}" for corner in corners)
        + " | load delay claims | receiver slews within the bound | receiver delays within the bound |",
        "|---|" + "---|" * (len(corners) + 3),
    ]
    for name, (claims, slews, receivers) in tables.items():
        cells = [f"{claims[('load_slew', corner, 'held')]} of {claims[('load_slew', corner, 'all')]}"
                 for corner in corners]
        delays = (sum(claims[("load_delay", corner, "held")] for corner in corners),
                  sum(claims[("load_delay", corner, "all")] for corner in corners))
        held = sum(value for (_, kind), value in slews.items() if kind == "held")
        every = sum(value for (_, kind), value in slews.items() if kind == "all")
        lines.append(f"| {CANDIDATES[name]} | " + " | ".join(cells) + f" | {delays[0]} of {delays[1]} | "
                     f"{held} of {every} | {receivers['held']} of {receivers['all']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    workers = int(argv[0]) if argv else default_workers()
    revision = commit()
    recorded, library, outcomes, chosen, found = study(workers)
    tables = {name: tallies(candidate_outcomes(outcomes, chosen, found, name), library, delays=True)
              for name in CANDIDATES}
    put_section(HEAD, text(recorded, tables, revision))
    print(REPORT.read_text())
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
