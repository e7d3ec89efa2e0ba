# Receiver models of the load waveforms on the whole gate lists

import argparse
import shutil
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from fractions import Fraction
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from .. import ceff, direct, drive, follower, record
from .. import loads as waveforms
from ..cli import commit
from ..gate import judge, transition_limits
from ..kit import Kit
from ..points import state_outputs
from ..runner import Progress, Runner, default_workers
from ..written import WrittenLibrary, window_at
from .ceff_split import SplitError, Trace, probe_job, run_probes, split_items, trace_of

COMMAND = "python -m askew.studies.load_candidates"
REPORT = Path("reports/load_candidates.md")
CANDIDATES = {
    "present": "receiver_capacitance1 up to 50%, receiver_capacitance2 after it",
    "windows": "each half of the slew window, at the driver's table transition (chosen)",
    "own": "each half of the slew window, at the receiver's own modelled slew",
}
KINDS = ("load_delay", "load_slew")
SPLIT_LIST = record.GATES / "loads.csv"
# Pin crossings compared, as progress along the edge, and the samples of ngspice's pin on a uniform grid
PIN_LEVELS = (0.2, 0.5, 0.8, 0.9)
TRACE_SAMPLES = 80001
SPLIT_HEAD = "## The split of the load-slew error"
SPLIT_CACHE = Path("build/split/cache")
# Probes run in batches, so that a failed probe costs the run times of its own batch alone: the others of the batch
# come from the cache on the second pass, which keeps no times
SPLIT_BATCH = 240


def present_loads(item, estimate):
    """The loads of the model before the windows: receiver_capacitance1 up to 50%, then receiver_capacitance2."""
    found, cap = drive.receiver_loads(item, estimate), item.written.cap_unit
    second = {receiver.pin: Fraction(item.receiver_cells[receiver.pin].receiver_capacitance(
        receiver.input, item.point.edge, estimate, 2) * cap) for receiver in item.receivers}
    return drive.ReceiverLoads(found.delay, dict(found.delay), second)


def own_loads(item, found, figures):
    """The window loads with each receiver's windows taken at its own modelled slew."""
    first, second = {}, {}
    for receiver, load in zip(item.receivers, figures):
        windows = window_at(item.windows[receiver.pin], load["slew"] / item.written.time_unit)
        first[receiver.pin] = Fraction(windows[0] * item.written.cap_unit)
        second[receiver.pin] = Fraction(windows[1] * item.written.cap_unit)
    return drive.ReceiverLoads(found.delay, first, second)


def _candidates(task):
    """Ceff of one state and the load figures of every candidate, with the seconds of the product's model."""
    item, header, vdd, output = task
    started = time.perf_counter()
    model = drive.model_point(item, header, vdd, output)
    seconds = time.perf_counter() - started
    found = {"windows": (model.loads, model.load_rule, model.load_detail)}
    if model.ceff is None:
        return model, found, seconds
    edges = drive.thresholds(header, item.point.edge)
    estimate = item.arc.transition(item.point.edge).at(item.point.slew, item.total)
    pi = drive.pimodel.reduce_net(item.net, drive.receiver_loads(item, estimate).delay).pi
    trials = {"present": lambda: present_loads(item, estimate)}
    if model.loads:
        trials["own"] = lambda: own_loads(item, drive.receiver_loads(item, estimate), model.loads)
    for name, loads in trials.items():
        try:
            found[name] = (drive.load_waveforms(item, pi, loads(), output, model.ceff, model.delay, model.slew, vdd,
                                                edges, header), None, None)
        except (waveforms.LoadMiss, ceff.CeffMiss) as miss:
            found[name] = ([], miss.rule, miss.detail)
    if "own" not in found:
        found["own"] = found["windows"]
    return model, found, seconds


def pooled(function, tasks, workers, label, progress=print):
    """The function's result for every task by its key, in a pool, reporting how many are done."""
    counter = Progress(len(tasks), label=label, report=progress)
    found = {}
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) as pool:
        for key, result in zip(tasks, pool.map(function, tasks.values(), chunksize=2)):
            found[key] = result
            counter.advance()
    return found


def recorded_states(only=None):
    """The record's outcomes of every point of the lists, the indices of those with a Ceff (or of those among
    only), and each side state of them by its key."""
    kit, library = Kit(), WrittenLibrary()
    recorded = record.read()
    points, _ = record.gate_lists(library)
    outcomes = record.outcomes(recorded, points)
    chosen = [index for index, outcome in enumerate(outcomes) if outcome.model and outcome.model.ceff is not None
              and (only is None or outcome.point.key in only)]
    items = drive.by_state({index: drive.setting(kit, library, outcomes[index].point) for index in chosen})
    return kit, library, recorded, points, outcomes, chosen, items


def study(workers, progress=print):
    kit, library, _, points, outcomes, chosen, items = recorded_states()
    with Runner(kit, folder="build/run", cache_folder="build/cache", workers=workers) as runner:
        outputs = state_outputs(kit, items, runner, progress)
    tasks = {key: (item, kit.header(item.point.corner), kit.corner(item.point.corner).vdd, outputs[key][0])
             for key, item in items.items()}
    progress(f"models of {len(tasks)} states of {len(chosen)} points, three receiver models each")
    found = pooled(_candidates, tasks, workers, "states done", progress)
    return kit, library, points, outcomes, chosen, found


def candidate_outcomes(outcomes, chosen, found, name):
    """The record's outcomes with each chosen point's model loads replaced by a candidate's, largest over states."""
    states = {}
    for (index, number), (model, figures, _) in sorted(found.items()):
        loads, rule, detail = figures[name]
        states.setdefault(index, []).append(replace(model, loads=loads, load_rule=rule, load_detail=detail,
                                                    own_delay=None, own_loads=[], own_miss=None))
    made = list(outcomes)
    for index in chosen:
        combined = drive.combine_models(states[index])
        made[index] = replace(outcomes[index], model=replace(outcomes[index].model, loads=combined.loads,
                                                             load_rule=combined.load_rule,
                                                             load_detail=combined.load_detail))
    return made


def net_class(case):
    if "." in case:
        return "fixture nets"
    for prefix, name in (("tree_", "trees"), ("line_", "resistive lines"), ("metal2_100um", "100 um of Metal2"),
                         ("metal2_", "Metal2 lines"), ("rlc_", "RLC lines"), ("ref_", "reference lines")):
        if case.startswith(prefix):
            return name
    return case


def tallies(outcomes, library, delays=False):
    """Claims held by kind and corner, and receiver slews within the bound by net class; with delays, the
    receiver delays within the bound too."""
    verdict = judge(outcomes, {}, library.arcs(), "fixture",
                    transition_limits(library, [outcome.point for outcome in outcomes]))
    claims = Counter()
    for claim in verdict.claims:
        corner = claim.key.split(":")[2]
        claims[(claim.kind, corner, "all")] += 1
        claims[(claim.kind, corner, "held")] += claim.held
    slews, receivers = Counter(), Counter()
    for outcome in outcomes:
        model, direct = outcome.model, outcome.direct
        if outcome.error or model is None or direct is None or model.rule:
            continue
        group = net_class(outcome.point.case)
        if model.load_rule:
            slews[(group, "all")] += len(direct.loads)
            receivers["all"] += len(direct.loads)
            continue
        for load, (delay, slew) in zip(model.loads, direct.loads):
            slews[(group, "all")] += 1
            slews[(group, "held")] += _held(load["slew"], slew * 1e-9)
            receivers["all"] += 1
            receivers["held"] += _held(load["delay"], delay * 1e-9)
    return (claims, slews, receivers) if delays else (claims, slews)


def text(recorded, tables, seconds, revision):
    corners = sorted({corner for claims, _ in tables.values() for (_, corner, _) in claims})
    lines = [
        "# Receiver models of the load waveforms",
        "",
        f"Generated by `{COMMAND}` at commit {revision}, on the direct runs of the record of the gate lists "
        f"that `askew gate record` wrote at commit {recorded.revision} (key {recorded.key}).",
        "",
        "Every candidate takes the same driver currents, fitted to the table at Ceff (the current that follows "
        "the input for the delay's pin, the source min(I, Idc(u)) for the slew's), the same pi models and the "
        "same PVL voltage transfers. Each set of receiver loads drives its own pi model and transfers. The load "
        "delay is taken with every receiver at `receiver_capacitance1`, which counts the charge up to 50% of the "
        "swing, and the candidates differ only in the loads of the slew. The slew is the time from the first "
        "threshold to 50% on the response with the first set, and from 50% to the last threshold on the response "
        "with the second. The slew windows are ASKEW's own receiver runs in the named state (`askew windows`), "
        "the charge from the slew's first threshold to 50% and from 50% to its last threshold. A claim holds "
        "where every point of its arc passes 5% or 2 ps.",
        "",
        "| loads of the slew | " + " | ".join(f"load slew claims at {corner}" for corner in corners)
        + " | load delay claims |",
        "|---|" + "---|" * (len(corners) + 1),
    ]
    for name, (claims, _) in tables.items():
        cells = [f"{claims[('load_slew', corner, 'held')]} of {claims[('load_slew', corner, 'all')]}"
                 for corner in corners]
        delays = (sum(claims[("load_delay", corner, "held")] for corner in corners),
                  sum(claims[("load_delay", corner, "all")] for corner in corners))
        lines.append(f"| {CANDIDATES[name]} | " + " | ".join(cells) + f" | {delays[0]} of {delays[1]} |")
    groups = sorted({group for _, slews in tables.values() for (group, _) in slews})
    lines += ["", "Receiver slews within the bound, by net class:", "",
              "| loads of the slew | " + " | ".join(groups) + " |", "|---|" + "---|" * len(groups)]
    for name, (_, slews) in tables.items():
        lines.append(f"| {CANDIDATES[name]} | "
                     + " | ".join(f"{slews[(group, 'held')]} of {slews[(group, 'all')]}" for group in groups) + " |")
    ordered = sorted(seconds)
    lines += ["", f"The model of one state (Ceff and every load figure of the chosen candidate) took "
                  f"{ordered[len(ordered) // 2] * 1e3:.0f} ms of one core at the median and "
                  f"{ordered[-1] * 1e3:.0f} ms at most, over {len(ordered)} states."]
    return "\n".join(lines) + "\n"


# The split of the load-slew error

def traced_pin(time_points, progress, start):
    """ngspice's pin on a uniform grid, in the delay frame whose zero is the input's 50% crossing at start."""
    grid = np.linspace(time_points[0], time_points[-1], TRACE_SAMPLES)
    return waveforms.Waveform(start=time_points[0] - start, step=grid[1] - grid[0],
                              progress=np.interp(grid, time_points, progress))


def pin_intervals(waveform):
    """The pin's 50% time in the delay frame and its times from 20% to 50%, 50% to 80% and 50% to 90%."""
    found = {level: waveform.crossing(level, "driver pin") for level in PIN_LEVELS}
    return (found[0.5], found[0.5] - found[0.2], found[0.8] - found[0.5], found[0.9] - found[0.5])


# (c) The receivers' charge over each window in the direct runs

def receiver_probed(job, count):
    """A probed direct run whose every receiver takes its input through a source of zero volts, which returns
    the receiver's input current and voltage; the retry deck takes the same probes."""
    lines = job.text.splitlines()
    end = lines.index(".endc")
    added, vectors = [], []
    for number in range(1, count + 1):
        node = f"load{number}"
        found = [index for index, line in enumerate(lines) if line.startswith(f"X{number + 1} ")]
        if len(found) != 1 or lines[found[0]].split().count(node) != 1:
            raise SplitError(f"{job.label}: receiver {number} does not take its input from {node} once")
        words = lines[found[0]].split()
        words[words.index(node)] = f"rin{number}"
        lines[found[0]] = " ".join(words)
        lines.insert(found[0] + 1, f"vrin{number} {node} rin{number} 0")
        end += 1
        added += [f"let irin{number} = i(vrin{number})", f"let vrin{number} = v({node})"]
        vectors += [f"irin{number}", f"vrin{number}"]
    lines[end:end] = added
    probed = replace(job, deck=f"{job.deck} receivers", family=f"{job.family} receivers",
                     text="\n".join(lines) + "\n", vectors=tuple(job.vectors) + tuple(vectors))
    if job.retry is not None:
        probed = replace(probed, retry=receiver_probed(replace(job.retry, retry=None), count))
    return probed


def receiver_windows(result, count, vdd, edge, edges):
    """Each receiver's input charge over the slew window's halves in a direct run, each over its half's swing.

    The current runs into the receiver from the net, so a falling edge takes its charge with the sign turned, and
    each half lies between the input's crossings of its two levels. A missing vector or a level never crossed
    fails."""
    vectors = result["vectors"]
    time = np.asarray(vectors["time"], dtype=float)
    found = []
    for number in range(1, count + 1):
        try:
            current = np.asarray(vectors[f"irin{number}"], dtype=float)
            voltage = np.asarray(vectors[f"vrin{number}"], dtype=float)
        except KeyError as error:
            raise SplitError(f"receiver {number} has no probe vector {error}") from error
        if edge == "rise":
            trace = Trace(time, voltage / vdd, current)
        else:
            trace = Trace(time, 1 - voltage / vdd, -current)
        times = []
        for level in (edges.lower, edges.middle, edges.upper):
            try:
                times.append(trace.crossing(level))
            except SplitError as error:
                raise SplitError(f"receiver {number}'s input does not cross {level:g}") from error
        charges = [trace.charge(moment) for moment in times]
        found.append(((charges[1] - charges[0]) / ((edges.middle - edges.lower) * vdd),
                      (charges[2] - charges[1]) / ((edges.upper - edges.middle) * vdd)))
    return found


def _split(task):
    """One state: ngspice's pin through ASKEW's transfers and receivers, and ASKEW's pin against ngspice's."""
    item, header, vdd, output, time_points, progress, start = task
    edges = drive.thresholds(header, item.point.edge)
    started = time.perf_counter()
    model = drive.model_point(item, header, vdd, output)
    seconds = time.perf_counter() - started
    if model.ceff is None or model.load_rule:
        return {"rule": model.rule or model.load_rule, "seconds": seconds}
    found, _ = drive.setting_loads(item)
    parts = (found.delay, found.first, found.second)
    real = traced_pin(time_points, progress, start)
    try:
        through = [waveforms.load_figures(item.net, parts, receiver.pin, [real] * 3, edges)
                   for receiver in item.receivers]
        # ASKEW's pins as the model takes them: from the current that follows the input, where the characteristic
        # has its table, but for the slew's pins of a cell with an output stage, which take the source
        source = ceff.fit_source(output, model.ceff, model.delay, model.slew, vdd, edges)
        own = []
        for index, loads in enumerate(parts):
            pi = drive.pimodel.reduce_net(item.net, loads).pi
            if output.table is not None and (index == 0 or output.table.stage is None):
                pin, = follower.pins(item, header, output.table, [pi], model.ceff, model.delay, model.slew, vdd, edges)
            else:
                pin = drive.present_pin(source, pi, edges)
            own.append(pin_intervals(pin))
        return {"seconds": seconds, "model": [(load["delay"], load["slew"]) for load in model.loads],
                "through": [(figures.delay, figures.slew) for figures in through],
                "pin_model": (own[0][0], own[1][1], own[2][2], own[2][3]), "pin_real": pin_intervals(real)}
    except (waveforms.LoadMiss, ceff.CeffMiss) as miss:
        return {"rule": miss.rule, "seconds": seconds}


def split(workers, progress=print, points=None):
    """The split on every state of the loads list whose net has receivers, or of the points given."""
    kit, library = Kit(), WrittenLibrary()
    points = points or [point for point in drive.read_points(SPLIT_LIST) if record.receiver_pins(point.case)]
    items = split_items(kit, library, points, progress)
    keys = list(items)
    progress(f"{len(points)} points of {SPLIT_LIST.name} with receivers, {len(keys)} side states")
    # Run every probe afresh into a cache of this run alone, so that each run's time is measured here and a
    # second pass after a failed probe takes the others from it
    shutil.rmtree(SPLIT_CACHE, ignore_errors=True)
    with Runner(kit, folder="build/split", cache_folder=SPLIT_CACHE, workers=workers) as runner:
        outputs = state_outputs(kit, items, runner, progress)
        jobs = {key: receiver_probed(probe_job(kit, items[key]), len(items[key].receivers)) for key in keys}
        keys, results, failed = [], [], {}
        for first in range(0, len(jobs), SPLIT_BATCH):
            batch = {key: jobs[key] for key in list(jobs)[first:first + SPLIT_BATCH]}
            progress(f"probe runs {first + 1} to {first + len(batch)} of {len(jobs)}")
            found = run_probes(runner, batch, progress)
            keys += found[0]
            results += found[1]
            failed |= found[2]
    tasks, measured, runs, windows = {}, {}, {}, {}
    for key, result in zip(keys, results):
        runs[key] = result.get("seconds")
        item = items[key]
        header, vdd = kit.header(item.point.corner), kit.corner(item.point.corner).vdd
        trace = trace_of(result, vdd, item.point.edge)
        _, loads = direct.net_figures(result, header, item.point.edge, len(item.receivers))
        measured[key] = [(delay * item.written.time_unit, slew * item.written.time_unit) for delay, slew in loads]
        windows[key] = receiver_windows(result, len(item.receivers), vdd, item.point.edge,
                                        drive.thresholds(header, item.point.edge))
        tasks[key] = (item, header, vdd, outputs[key][0], trace.time, trace.progress, result["measures"]["tin"])
    progress(f"the split of {len(tasks)} side states")
    found = pooled(_split, tasks, workers, "states split", progress)
    rows = []
    for key, result in found.items():
        item = items[key]
        loads, _ = drive.setting_loads(item)
        model_windows = [(float(loads.first[receiver.pin]), float(loads.second[receiver.pin]))
                         for receiver in item.receivers]
        rows.append({"key": item.point.key, "class": net_class(item.point.case), "direct": measured[key],
                     "run_seconds": runs[key], "windows": list(zip(model_windows, windows[key])), **result})
    return rows, [items[key].point.key for key in failed]


def _error(value, reference):
    return value / reference - 1


def _held(value, reference):
    return abs(value - reference) <= max(0.05 * reference, 2e-12)


def _range(values, scale=100, unit="%"):
    if not values:
        return "none"
    ordered = sorted(values)
    return (f"{ordered[len(ordered) // 2] * scale:+.2f}{unit}, {ordered[0] * scale:+.2f}{unit} to "
            f"{ordered[-1] * scale:+.2f}{unit}")


def _pin_cells(found):
    cells = [_range([own[0] - real[0] for own, real in found], 1e12, "")]
    return cells + [_range([_error(own[index], real[index]) for own, real in found]) for index in (1, 2, 3)]


def split_text(rows, failed, revision):
    groups = sorted({row["class"] for row in rows})
    lines = [
        SPLIT_HEAD,
        "",
        f"Generated by `{COMMAND} --split` at commit {revision}, on every point of the loads list whose net has "
        "receivers, each side state with its own direct run. Each direct run carries a probe at the driver's "
        "output, which returns ngspice's pin waveform. Three figures are set side by side for every receiver: "
        "ASKEW's load slew, the load slew of ngspice's own pin waveform through ASKEW's transfers and receiver "
        "windows, and the slew of the direct run. ASKEW's pin is then set against ngspice's at its 50% time, "
        "with every receiver at `receiver_capacitance1`, and over 20% to 50%, 50% to 80% and 50% to 90% of the "
        "edge, each with the receivers at the window that the slew takes for that part. Each pin comes from the "
        "current that follows the input, but the slew's pins of a cell with an output stage, which come from the "
        "source min(I, Idc(u)), as the model takes them. Each receiver takes its input through a source of zero "
        "volts in the direct run, whose current gives the receiver's charge over each half of the slew window.",
        "",
        "| net class | receivers | ASKEW's load slew within the bound | ngspice's pin through ASKEW's transfers, "
        "within the bound | ASKEW's load slew, median and range | ngspice's pin through the transfers |",
        "|---|---|---|---|---|---|",
    ]
    pins, drivers = {}, {}
    for group in groups:
        model, through = [], []
        for row in rows:
            if row["class"] != group or "rule" in row:
                continue
            for own, real, reference in zip(row["model"], row["through"], row["direct"]):
                model.append((own[1], reference[1]))
                through.append((real[1], reference[1]))
            pins.setdefault(group, []).append((row["pin_model"], row["pin_real"]))
            drivers.setdefault(row["key"].split(":")[1], []).append((row["pin_model"], row["pin_real"]))
        lines.append(f"| {group} | {len(model)} | {sum(_held(*pair) for pair in model)} | "
                     f"{sum(_held(*pair) for pair in through)} | {_range([_error(*pair) for pair in model])} | "
                     f"{_range([_error(*pair) for pair in through])} |")
    lines += ["", "The receivers' window capacitances that the model takes, against each receiver's input charge over the "
              "same half of its own slew window in the direct run, over that half's swing:", "",
              "| net class | receivers | first threshold to 50% | 50% to last threshold |", "|---|---|---|---|"]
    for group in groups:
        pairs = [pair for row in rows if row["class"] == group for pair in row["windows"]]
        lines.append(f"| {group} | {len(pairs)} | {_range([_error(model[0], real[0]) for model, real in pairs])} | "
                     f"{_range([_error(model[1], real[1]) for model, real in pairs])} |")
    lines += ["", "ASKEW's pin against ngspice's, median and range over the side states:", "",
              "| net class | states | 50% time (ps) | 20% to 50% | 50% to 80% | 50% to 90% |", "|---|---|---|---|---|---|"]
    for group, found in sorted(pins.items()):
        lines.append(f"| {group} | {len(found)} | " + " | ".join(_pin_cells(found)) + " |")
    lines += ["", "The same by driver:", "",
              "| driver | states | 50% time (ps) | 20% to 50% | 50% to 80% | 50% to 90% |", "|---|---|---|---|---|---|"]
    for driver, found in sorted(drivers.items()):
        lines.append(f"| {driver} | {len(found)} | " + " | ".join(_pin_cells(found)) + " |")
    lines += ["", "Model time against the direct runs on the same side states, in this run (the model on one core, "
              "after its DC characteristic; each direct run is the probed run, one thread of ngspice, run afresh in "
              "the same run):", "",
              "| net class | states | model, median and longest (ms) | direct run, median and longest (ms) |",
              "|---|---|---|---|"]
    for group in groups:
        timed = [row for row in rows if row["class"] == group and row["run_seconds"] is not None]
        if not timed:
            lines.append(f"| {group} | 0 | none | none |")
            continue
        model = sorted(row["seconds"] for row in timed)
        runs = sorted(row["run_seconds"] for row in timed)
        lines.append(f"| {group} | {len(model)} | {model[len(model) // 2] * 1e3:.0f}, {model[-1] * 1e3:.0f} | "
                     f"{runs[len(runs) // 2] * 1e3:.0f}, {runs[-1] * 1e3:.0f} |")
    untimed = sum(row["run_seconds"] is None for row in rows)
    if untimed:
        lines += ["", f"{untimed} side states share a batch with a failed probe, so their runs came from the cache "
                      "of this run and carry no time; they are left out of this table."]
    missed = [row for row in rows if "rule" in row]
    lines += ["", f"{len(missed)} side states have no load figures from the model and are left out of both tables"
              + (f" ({', '.join(sorted({row['rule'] for row in missed}))})" if missed else "") + "."]
    if failed:
        lines.append(f"The probe runs of {len(failed)} side states failed, so they are not split: {', '.join(failed)}.")
    return "\n".join(lines) + "\n"


def put_section(head, section):
    """Put a section in the report in place of the one under the same head, else ahead of the split's."""
    found = REPORT.read_text() if REPORT.is_file() else ""
    parts = found.split("\n## ")
    sections = [parts[0]] + ["## " + part for part in parts[1:]]
    for number, part in enumerate(sections):
        if part.startswith(head):
            sections[number] = section.rstrip() + "\n"
            break
    else:
        place = next((number for number, part in enumerate(sections) if part.startswith(SPLIT_HEAD)), len(sections))
        sections.insert(place, section.rstrip() + "\n")
    REPORT.write_text("\n".join(part.rstrip() + "\n" for part in sections))


def write_section(section):
    """Put the split's section at the end of the report, in place of the one there."""
    found = REPORT.read_text() if REPORT.is_file() else ""
    REPORT.write_text(found.split(SPLIT_HEAD)[0].rstrip() + "\n\n" + section)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("workers", nargs="?", type=int, default=default_workers())
    parser.add_argument("--split", action="store_true", help="run the split on the loads list instead")
    args = parser.parse_args(argv)
    revision = commit()
    if args.split:
        rows, failed = split(args.workers)
        write_section(split_text(rows, failed, revision))
        print(REPORT.read_text())
        print(f"wrote {REPORT}")
        return 0
    kit, library, points, outcomes, chosen, found = study(args.workers)
    recorded = record.read()
    tables = {name: tallies(candidate_outcomes(outcomes, chosen, found, name), library) for name in CANDIDATES}
    seconds = [value for _, _, value in found.values()]
    # Keep the sections that the other steps wrote
    found = REPORT.read_text() if REPORT.is_file() else ""
    kept = ["## " + part for part in found.split("\n## ")[1:]]
    REPORT.write_text("\n".join([text(recorded, tables, seconds, revision)] + kept))
    print(REPORT.read_text())
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
