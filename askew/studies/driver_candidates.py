# Driver currents that follow the input, measured as whole models

import bisect
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from .. import ceff, drive, follower, pimodel
from .. import loads as waveforms
from ..characterise import edges as input_edge, nldm_job
from ..follower import FollowerMiss, InputDriven, lumped_figures, stepped_pin
from ..loads import PIN_SPAN
from ..logic import when_string
from ..cli import commit
from ..points import state_outputs
from ..runner import Runner, default_workers
from .load_candidates import REPORT, candidate_outcomes, pooled, put_section, recorded_states, tallies

COMMAND = "python -m askew.studies.driver_candidates"
HEAD = "## Driver currents that follow the input"
CANDIDATES = {
    "present": "(a) with the cell's own capacitance, or with its output stage's input ramp, for the delay's pin and "
               "for a one-stage cell's slew pins, and min(I, Idc(u)) for an output stage's slew pins (written)",
    "following": "(a) with the cell's own capacitance, or with its output stage's input ramp, for every pin",
    "pin": "min(I, Idc(u)), I and its start fitted to the table at Ceff, for every pin",
    "dc": "(a) k Idc(vin(t - s), u): the DC current over input and output voltage, driven by the input ramp, with k "
          "and s fitted to the table at Ceff, for every pin, a cell with an output stage taking its whole DC "
          "transfer",
    "ccs": "(b) the output current of ASKEW's own run at the point's slew into Ceff, times Idc(u) / Idc(u of that run)",
    "ccs_open": "(b) the output current of the same run, whatever the pin's voltage",
}
STEPS = follower.STEPS
# Once the reference run's DC current falls below this share of its start, its level is held
LEVEL_FLOOR = 0.05
# Range of the scale on the DC current in candidate (a) k, and the steps that look for a bracket in it
SCALES = (0.05, 20.0)
BRACKET_STEPS = 8


# (a) k: the DC current scaled to the table

class Scaled(InputDriven):
    """k Idc(p(t), u), the input-driven source under a scale k."""

    def __init__(self, table, ramp, threshold):
        super().__init__(table, ramp, threshold)
        self.scale = 1.0

    def function(self, times):
        current = super().function(times)
        scale = self.scale
        return lambda number, u: scale * current(number, u)


def fit_scale(source, capacitance, delay, slew, vdd, edges, start, span):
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
    except waveforms.LoadMiss as miss:
        if isinstance(miss, FollowerMiss):
            raise
        raise FollowerMiss("input fit", miss.detail) from miss
    middle, _ = lumped_figures(source, capacitance, vdd, start, span / min(source.scale, 1.0), edges)
    source.shift = delay - middle
    return source.scale


def scaled_pins(item, header, table, models, capacitance, delay, slew, vdd, edges):
    """The pins of candidate (a) k into each pi model."""
    edge = input_edge(item.sense, item.point.edge)
    ramp = header.ramp_time(item.point.slew, edge) * header.time_scale
    threshold = header.thresholds[f"input_threshold_pct_{edge}"] / 100
    source = Scaled(table, ramp, threshold)
    start = -(threshold + 0.1) * ramp
    span = ramp + PIN_SPAN * (delay + slew)
    fit_scale(source, capacitance, delay, slew, vdd, edges, start, span)
    span += waveforms.POLE_SPAN * max(float(model.resistance * model.far) for model in models)
    function = source.function(start + span / STEPS * np.arange(STEPS + 1))
    return [stepped_pin(function, model, vdd, start + source.shift, span) for model in models]


# The DC shape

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


# Load figures of each candidate

def figures_from(item, parts, pins, edges):
    found = []
    for receiver in item.receivers:
        figures = waveforms.load_figures(item.net, parts, receiver.pin, pins, edges)
        found.append({"pin": receiver.pin, "delay": figures.delay, "slew": figures.slew, "order": figures.order,
                      "flags": figures.flags})
    return found


def _candidates(task):
    item, header, vdd, output, model, run, whole = task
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

    # The source that follows the pin alone, for every pin
    try:
        plain = replace(output, table=None)
        found["pin"] = (drive.load_waveforms(item, models[0], loads, plain, model.ceff, model.delay, model.slew, vdd,
                                             edges, header), None, None)
    except (waveforms.LoadMiss, ceff.CeffMiss) as miss:
        found["pin"] = ([], miss.rule, miss.detail)

    # (a) from the DC table, fitted at Ceff, for every pin
    try:
        pins = follower.pins(item, header, output.table, models, model.ceff, model.delay, model.slew, vdd, edges)
        found["following"] = (figures_from(item, parts, pins, edges), None, None)
    except waveforms.LoadMiss as miss:
        found["following"] = ([], miss.rule, miss.detail)
    try:
        pins = scaled_pins(item, header, whole, models, model.ceff, model.delay, model.slew, vdd, edges)
        found["dc"] = (figures_from(item, parts, pins, edges), None, None)
    except waveforms.LoadMiss as miss:
        found["dc"] = ([], miss.rule, miss.detail)
    return found


def whole_tables(kit, items, outputs, runner, progress=print):
    """Each state's DC table over the cell's input, which a cell with an output stage needs run apart."""
    keys = {index: state_key(item) for index, item in items.items()}
    owners = {keys[index]: index for index in items}
    staged = {key: entry for key, entry in drive.characteristic_jobs(kit, items.values()).items()
              if outputs[owners[key]][0].table.stage is not None}
    progress(f"{len(staged)} DC tables over the input of cells with an output stage")
    results = runner.run([follower.table_job(job, kit.corner(key[0]).vdd, cell)
                          for key, (job, _, cell) in staged.items()])
    found = {}
    for (key, (_, _, cell)), result in zip(staged.items(), results):
        index = owners[key]
        found[key] = follower.read_table(result, outputs[index][0], cell, items[index].sense,
                                         kit.corner(key[0]).vdd)
    return {index: found.get(keys[index], outputs[index][0].table) for index in items}


def state_key(item):
    point = item.point
    return point.corner, point.driver, point.pin, when_string(item.states[0]), point.edge


def _model(task):
    return drive.model_point(*task)


def study(workers, progress=print, only=None):
    """Every candidate on every point of the record that has a Ceff, or on the points of only."""
    kit, library, recorded, _, outcomes, chosen, items = recorded_states(only)
    with Runner(kit, folder="build/run", cache_folder="build/cache", workers=workers) as runner:
        outputs = state_outputs(kit, items, runner, progress)
        tasks = {key: (item, kit.header(item.point.corner), kit.corner(item.point.corner).vdd, outputs[key][0])
                 for key, item in items.items()}
        progress(f"models of {len(tasks)} states")
        models = pooled(_model, tasks, workers, "models done", progress)
        runs = {}
        with_ceff = [key for key in items if models[key].ceff is not None]
        progress(f"{len(with_ceff)} runs into Ceff with the output's waveform")
        for key, result in zip(with_ceff, runner.run([trajectory_job(kit, items[key], models[key].ceff)
                                                      for key in with_ceff])):
            runs[key] = result
        whole = whole_tables(kit, items, outputs, runner, progress)
    candidate_tasks = {key: tasks[key] + (models[key], runs.get(key), whole[key]) for key in items}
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
        "input ramp of the point's slew. The DC sweep does not see the capacitance that the cell adds to its own "
        "output, so (a) is fitted to the table at Ceff by that capacitance, which then sits beside the near C of "
        "every pi model, and by a shift s in time. A cell whose output is driven by an inverter of one internal net "
        "(sg13g2_buf_8 and sg13g2_mux2_2) takes that output stage's own DC current over its input net and its "
        "output, with the net's ramp time fitted in place of the capacitance. (a) k takes the whole cell's DC "
        "current, scaled by k in place of the capacitance. (b) takes the output "
        "current of ASKEW's own run at the point's slew into Ceff, the current that CCS tables would hold at that "
        "point, and either scales it by the DC current at the pin over the DC current at that run's output, or "
        "drives the pin with it whatever the pin's voltage. (b) thus carries no error of interpolation between "
        "table runs.",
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

    # Receiver slews by net class
    groups = sorted({group for _, slews, _ in tables.values() for group, _ in slews})
    lines += ["", "Receiver slews within the bound, by net class:", "",
              "| driver current | " + " | ".join(groups) + " |", "|---|" + "---|" * len(groups)]
    for name, (_, slews, _) in tables.items():
        lines.append(f"| {CANDIDATES[name]} | "
                     + " | ".join(f"{slews[(group, 'held')]} of {slews[(group, 'all')]}" for group in groups) + " |")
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
