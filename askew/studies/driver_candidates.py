# Driver currents that follow the input, measured as whole models

import bisect
import sys
from dataclasses import replace

import numpy as np
from .. import ceff, drive, follower, pimodel
from .. import loads as waveforms
from ..characterise import nldm_job
from ..follower import stepped_pin
from ..cli import commit
from ..points import state_outputs
from ..runner import Runner, default_workers
from .load_candidates import REPORT, candidate_outcomes, pooled, put_section, recorded_states, tallies

COMMAND = "python -m askew.studies.driver_candidates"
HEAD = "## Driver currents that follow the input"
CANDIDATES = {
    "present": "(a) for the delay's pin and min(I, Idc(u)) for the slew's pins (written)",
    "pin": "min(I, Idc(u)), I and its start fitted to the table at Ceff, for every pin",
    "dc": "(a) k Idc(vin(t - s), u): the DC current over input and output voltage, driven by the input ramp, with k "
          "and s fitted to the table at Ceff, for every pin",
    "ccs": "(b) the output current of ASKEW's own run at the point's slew into Ceff, times Idc(u) / Idc(u of that run)",
    "ccs_open": "(b) the output current of the same run, whatever the pin's voltage",
}
STEPS = follower.STEPS
# Once the reference run's DC current falls below this share of its start, its level is held
LEVEL_FLOOR = 0.05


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
    item, header, vdd, output, model, run = task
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
        found["dc"] = (figures_from(item, parts, pins, edges), None, None)
    except waveforms.LoadMiss as miss:
        found["dc"] = ([], miss.rule, miss.detail)
    return found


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
    candidate_tasks = {key: tasks[key] + (models[key], runs.get(key)) for key in items}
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
