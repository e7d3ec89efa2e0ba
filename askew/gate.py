# Ceff gate on a fixed list of points

import json
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from multiprocessing import get_context
from pathlib import Path
from statistics import median

from . import characteristic, drive
from .cases import CaseError
from .characterise import CharacterisationError, edges, measure, nldm_job
from .direct import DirectError
from .drive import GateError, Point
from .kit import KitError
from .logic import when_string
from .written import WrittenError

CEFF_LIST = Path("tests/gates/ceff.csv")
LOADS_LIST = Path("tests/gates/loads.csv")
BOUND = 0.05
# The unseen-point gate holds each figure to 5% or 2 ps, whichever is larger
LOAD_FLOOR = 2e-12
PREFIX = "ceff"
NANO = 1e-9
PICO = 1e-12
# A pending row states the error to two decimals, and a rerun on another host may move the last digit
STATED_SLACK = 0.011
STATED = re.compile(r"^(.+?) ([+-]\d+\.\d+)% against ")
SETUP_ERRORS = (GateError, CaseError, CharacterisationError, DirectError, KitError, WrittenError, KeyError)


@dataclass
class Outcome:
    point: Point
    model: drive.Model | None = None
    direct: drive.Direct | None = None
    error: str | None = None

    @property
    def ratio(self):
        """Ceff over the equivalent capacitor, less one; None without both figures."""
        if self.error or self.model is None or self.direct is None:
            return None
        if self.model.ceff is None or self.direct.equivalent is None:
            return None
        return self.model.ceff / self.direct.equivalent - 1


def pending_key(point, prefix=PREFIX):
    return f"{prefix}:{point.key}"


def miss_reason(outcome):
    model = outcome.model
    if outcome.ratio is not None:
        return (f"Ceff {outcome.ratio * 100:+.2f}% against the equivalent capacitor ({model.ceff / 1e-15:.2f} fF "
                f"against {outcome.direct.equivalent / 1e-15:.2f} fF)")
    return f"no Ceff ({model.rule}): {model.detail}"


# Running the points

def _model(task):
    return drive.model_point(*task)


def _own(task):
    return drive.own_point(*task)


def run_points(kit, library, points, runner, workers=1, progress=print):
    """Model and direct figures of every point; a point that cannot be set up carries its error."""
    outcomes = [Outcome(point) for point in points]
    items = {}
    for index, point in enumerate(points):
        try:
            items[index] = drive.setting(kit, library, point)
        except SETUP_ERRORS as error:
            outcomes[index].error = f"{type(error).__name__}: {error}"

    # Ceff of every point in a pool, while the direct runs go on
    pool, futures, tasks = start_models(kit, items, runner, workers, progress)

    # Direct runs into the full net, every state of a point at once
    progress(f"{sum(len(item.states) for item in items.values())} direct runs into the full nets")
    net_jobs, owners = [], []
    for index, item in items.items():
        for job in drive.net_jobs(kit, item):
            net_jobs.append(job)
            owners.append(index)
    results = {}
    for index, result in zip(owners, runner.run(net_jobs)):
        results.setdefault(index, []).append(result)
    requests, request_owners, states = [], [], {}
    for index, item in items.items():
        made, state = drive.read_net_runs(kit, item, results[index])
        states[index] = state
        outcomes[index].direct = made
        requests.append((item, state, made.delay, item.total))
        request_owners.append(index)

    # Equivalent capacitors by secant steps, all points a step at once
    progress(f"equivalent-capacitor searches of {len(requests)} points")
    for index, (load, steps) in zip(request_owners, drive.search_equivalents(kit, runner, requests)):
        outcomes[index].direct.steps = steps
        if isinstance(load, Exception):
            outcomes[index].error = f"equivalent search: {load}"
        else:
            outcomes[index].direct.equivalent = load * items[index].written.cap_unit
    for index, future in futures.items():
        outcomes[index].model = future.result()

    # The driver model on its own: ngspice's delay and slew into Ceff in place of the table's
    own = [index for index in items if outcomes[index].model.ceff is not None and not outcomes[index].error]
    progress(f"{len(own)} runs into Ceff for the driver model on its own")
    jobs = []
    for index in own:
        item, point = items[index], items[index].point
        corner, header = kit.corner(point.corner), kit.header(point.corner)
        load = outcomes[index].model.ceff / item.written.cap_unit
        jobs.append(nldm_job(kit, corner, header, item.kit_cell, point.pin, states[index], item.sense, point.edge,
                             point.slew, load))
    futures = {}
    for index, job, result in zip(own, jobs, runner.run(jobs)):
        point, header = items[index].point, kit.header(items[index].point.corner)
        delay, slew, _ = measure(result, header, kit.corner(point.corner), edges(items[index].sense, point.edge),
                                 point.edge, job.label)
        outcomes[index].model.own_delay = delay * items[index].written.time_unit
        task = tasks[index] + (outcomes[index].model.ceff, outcomes[index].model.own_delay,
                               slew * items[index].written.time_unit)
        futures[index] = pool.submit(_own, task)
    for index, future in futures.items():
        outcomes[index].model.own_loads, outcomes[index].model.own_miss = future.result()
    pool.shutdown()
    return outcomes


def weakest_outputs(kit, items, runner, progress=print):
    """The DC output characteristic that each item's model takes, by the item's key in items."""
    jobs = drive.characteristic_jobs(kit, items.values())
    progress(f"{len(jobs)} DC output characteristics")
    found = {}
    for (key, (_, state, cell)), result in zip(jobs.items(), runner.run([job for job, _, _ in jobs.values()])):
        corner_name, _, pin, _, edge = key
        made = characteristic.read_characteristic(result, kit.corner(corner_name), cell, pin, state, edge)
        characteristic.check_positive(made, kit.header(corner_name))
        found[key] = made
    chosen = {}
    for index, item in items.items():
        point = item.point
        chosen[index] = drive.weakest([found[(point.corner, point.driver, point.pin, when_string(state), point.edge)]
                                       for state in item.states])
    return chosen


def start_models(kit, items, runner, workers, progress=print):
    """Run the DC characteristics, then start the Ceff of every item in a pool; items is a dict or list."""
    items = items if isinstance(items, dict) else dict(enumerate(items))
    outputs = weakest_outputs(kit, items, runner, progress)
    pool = ProcessPoolExecutor(max_workers=max(1, workers), mp_context=get_context("spawn"))
    futures, tasks = {}, {}
    for index, item in items.items():
        point = item.point
        tasks[index] = (item, kit.header(point.corner), kit.corner(point.corner).vdd, outputs[index])
        futures[index] = pool.submit(_model, tasks[index])
    return pool, futures, tasks


def model_points(kit, items, runner, workers):
    pool, futures, _ = start_models(kit, items, runner, workers)
    try:
        return [futures[index].result() for index in range(len(items))]
    finally:
        pool.shutdown()


# Judging

@dataclass
class Verdict:
    problems: list
    judged: dict
    misses: list
    groups: dict

    @property
    def passed(self):
        return not self.problems


def worst(entries):
    """The entry of greatest absolute error; the first in list order of equals."""
    best = None
    for entry in entries:
        if best is None or abs(entry[1]) > abs(best[1]):
            best = entry
    return best


@dataclass
class Assessment:
    """A point's figures against the direct runs: kind and signed error of each, and the worst as a row."""
    figures: list
    passed: bool
    reason: str
    name: str | None = None
    value: float | None = None
    failure: str | None = None


def assess_ceff(outcome, bound=BOUND):
    model = outcome.model
    ratio = outcome.ratio
    if ratio is None:
        return Assessment(figures=[], passed=False, reason=miss_reason(outcome),
                          failure=f"no Ceff ({model.rule})")
    return Assessment(figures=[("Ceff", ratio)], passed=abs(ratio) <= bound, reason=miss_reason(outcome),
                      name="Ceff", value=ratio)


def load_figures(outcome):
    """(name, model, direct) of the driver delay and of every receiver's delay and slew, in seconds."""
    model, measured = outcome.model, outcome.direct
    if len(model.loads) != len(measured.loads):
        raise GateError(f"{outcome.point.key}: {len(model.loads)} modelled loads against {len(measured.loads)} "
                        "in the direct run")
    unit = NANO
    found = [("driver delay", model.delay, measured.delay * unit)]
    for load, (delay, slew) in zip(model.loads, measured.loads):
        found.append((f"load delay of {load['pin']}", load["delay"], delay * unit))
        found.append((f"load slew of {load['pin']}", load["slew"], slew * unit))
    return found


def assess_loads(outcome, share=BOUND, floor=LOAD_FLOOR):
    """Worst of the driver delay and every load delay and slew, each within 5% or 2 ps of the direct run."""
    model = outcome.model
    rule = model.rule or model.load_rule
    if rule:
        detail = model.detail if model.rule else model.load_detail
        return Assessment(figures=[], passed=False, reason=f"no load figures ({rule}): {detail}",
                          failure=f"no load figures ({rule})")
    figures, worst_entry = [], None
    for name, value, reference in load_figures(outcome):
        if not (reference > 0 and value == value):
            raise GateError(f"{outcome.point.key}: {name} has no usable figure ({value} against {reference})")
        ratio = value / reference - 1
        excess = abs(value - reference) / max(share * reference, floor)
        kind = name.split(" of ")[0]
        figures.append((kind, ratio))
        if worst_entry is None or excess > worst_entry[0]:
            worst_entry = (excess, name, ratio, value, reference)
    excess, name, ratio, value, reference = worst_entry
    reason = (f"{name} {ratio * 100:+.2f}% against the direct run ({value / PICO:.2f} ps against "
              f"{reference / PICO:.2f} ps)")
    return Assessment(figures=figures, passed=excess <= 1, reason=reason, name=name, value=ratio)


def judge(outcomes, rows, written, assess=assess_ceff, prefix=PREFIX):
    """Problems that fail the gate, with every miss and the groups' figures.

    written holds every written (corner, cell, pin, when); each must appear with both edges.
    """
    problems, misses = [], []
    listed = {(o.point.corner, o.point.driver, o.point.pin, o.point.when, o.point.edge) for o in outcomes}
    corners = {corner for corner, *_ in written}
    for corner in sorted(corners - {o.point.corner for o in outcomes}):
        problems.append(f"written corner {corner} has no point in the list")
    for corner, cell, pin, when in sorted(written):
        for edge in ("rise", "fall"):
            if (corner, cell, pin, when, edge) not in listed:
                arc = f"{pin}[{when}]" if when else pin
                problems.append(f"written arc {corner}:{cell}:{arc}/{edge} has no point in the list")

    # Points
    judged, groups, keys = {}, {}, set()
    for outcome in outcomes:
        point = outcome.point
        key = pending_key(point, prefix)
        keys.add(key)
        if outcome.error:
            problems.append(f"{point.key}: {outcome.error}")
            continue
        if outcome.model is None or outcome.direct is None:
            problems.append(f"{point.key}: no result")
            continue
        try:
            found = assess(outcome)
        except GateError as error:
            problems.append(str(error))
            continue
        if found.failure:
            misses.append((point.key, None, found.reason))
            if key not in rows:
                problems.append(f"{point.key} has no figure and no pending row; add: {key}  {found.reason}")
            elif not rows[key].startswith(found.failure):
                problems.append(f"{key} says '{rows[key]}' where the run says '{found.reason}'")
            continue
        judged[(point.corner, point.driver)] = judged.get((point.corner, point.driver), 0) + 1
        for kind, ratio in found.figures:
            groups.setdefault((kind, point.driver, point.corner, point.edge), []).append((point.key, ratio))
        if found.passed:
            if key in rows:
                problems.append(f"{key} stands in the pending list, but the point passes now "
                                f"({found.reason}); remove it")
            continue
        misses.append((point.key, found.value, found.reason))
        stated = STATED.match(rows.get(key, ""))
        if key not in rows:
            problems.append(f"{point.key} misses and has no pending row; add: {key}  {found.reason}")
        elif (not stated or stated.group(1) != found.name
              or abs(float(stated.group(2)) - found.value * 100) > STATED_SLACK):
            problems.append(f"{key} says '{rows[key]}' where the run says '{found.reason}'")

    # Stale rows, and drivers without a judged point
    for key in sorted(rows):
        if key.startswith(f"{prefix}:") and key not in keys:
            problems.append(f"{key} stands in the pending list but names no point of the list; remove it")
    for corner, cell in sorted({(corner, cell) for corner, cell, *_ in written}):
        if not judged.get((corner, cell)):
            problems.append(f"no point of {cell} at {corner} was judged")
    return Verdict(problems=problems, judged=judged, misses=misses, groups=groups)


def summary(groups):
    """Median and worst error of each driver, corner and edge."""
    found = {}
    for group, entries in sorted(groups.items()):
        key, value = worst(entries)
        found[group] = {"points": len(entries), "median": median(ratio for _, ratio in entries),
                        "worst": value, "worst_point": key}
    return found


def outcome_record(outcome):
    return {"point": asdict(outcome.point), "key": outcome.point.key, "ratio": outcome.ratio,
            "model": asdict(outcome.model) if outcome.model else None,
            "direct": asdict(outcome.direct) if outcome.direct else None, "error": outcome.error}


def write_json(path, outcomes, verdict, facts):
    data = dict(facts)
    data["points"] = [outcome_record(outcome) for outcome in outcomes]
    data["problems"] = verdict.problems
    data["misses"] = [{"key": key, "ratio": ratio, "reason": reason} for key, ratio, reason in verdict.misses]
    data["entries"] = [{"kind": kind, "driver": driver, "corner": corner, "edge": edge, "key": key, "ratio": ratio}
                       for (kind, driver, corner, edge), entries in sorted(verdict.groups.items())
                       for key, ratio in entries]
    data["groups"] = [{"kind": kind, "driver": driver, "corner": corner, "edge": edge, **figures}
                      for (kind, driver, corner, edge), figures in summary(verdict.groups).items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# Report

def _percent(value):
    return f"{value * 100:+.2f}%"


def report_text(data):
    """reports/ceff.md from what askew gate ceff wrote."""
    points = data["points"]
    judged = [point for point in points if point["ratio"] is not None]
    net_runs = sum(len(point["direct"]["states"]) for point in points if point["direct"])
    steps = sum(point["direct"]["steps"] for point in points if point["direct"])
    own = sum(1 for point in points if point["model"] and point["model"].get("own_delay") is not None)
    delay_errors = {}
    match_errors = {}
    for point in judged:
        group = (point["point"]["driver"], point["point"]["corner"], point["point"]["edge"])
        model, measured = point["model"], point["direct"]
        delay_errors.setdefault(group, []).append((point["key"], model["delay"] / (measured["delay"] * 1e-9) - 1))
        if model["match"] is not None:
            match_errors.setdefault(group, []).append((point["key"], model["match"] / measured["equivalent"] - 1))
    lines = [
        "# Ceff against direct runs",
        "",
        f"Generated by `{data['command']}` at commit {data['commit']}.",
        "",
        "Each point of the Ceff gate's list drives a case from one written arc of a driver at one corner. "
        "ASKEW's Ceff is the charge balance of the current source min(I, Idc(u)) into the pi model up to the "
        "driver pin's 50% point, with Idc from the arc's DC output characteristic and I and t0 fitted to the "
        "written Liberty's delay and slew at each trial capacitor. The receivers enter the pi model at their "
        "`receiver_capacitance1` for the edge. An arc with several side states takes the characteristic of "
        "the state with the least current at the start of the edge. The equivalent capacitor is the lumped "
        "load that gives the driver's 50% delay of the direct run into the full net, with every receiver at "
        "transistor level, found by secant steps within 0.05%. Where an arc has several side states, the "
        "direct run takes the slowest of them, as the table does. The bound is "
        f"{data['bound']:.0%} of the equivalent capacitor.",
        "",
        f"The run judged {len(judged)} of {len(points)} points with {data['simulated']} ngspice runs "
        f"({net_runs} into full nets, {steps} secant steps on lumped loads and {own} runs into Ceff for the "
        "driver model on its own, the rest DC output characteristics), "
        f"{data['cache_hits']} taken from the cache, in {data['wall_seconds']:.0f} s on {data['workers']} "
        f"workers. {len(data['misses'])} points miss, and {len(data['problems'])} problems were found.",
        "",
        "| driver | corner | edge | points | median Ceff error | worst Ceff error | worst point "
        "| worst delay match error | worst driver delay error |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for group in (group for group in data["groups"] if group["kind"] == "Ceff"):
        key = (group["driver"], group["corner"], group["edge"])
        match = worst(match_errors.get(key, []))
        delay = worst(delay_errors[key])
        worst_point = group["worst_point"].split(":", 2)[2]
        lines.append(f"| {group['driver']} | {group['corner']} | {group['edge']} | {group['points']} | "
                     f"{_percent(group['median'])} | {_percent(group['worst'])} | {worst_point} | "
                     f"{_percent(match[1]) if match else 'none'} | {_percent(delay[1])} |")
    lines += ["", "The driver delay is the written table at the input slew and Ceff, against the direct run's "
              "driver delay. It is not gated here."]
    return "\n".join(lines + _misses(data, "figure")) + "\n"


def _misses(data, heading):
    lines = ["", "## Misses", ""]
    if data["misses"]:
        lines += [f"| point | {heading} |", "|---|---|"]
        lines += [f"| {miss['key']} | {miss['reason']} |" for miss in data["misses"]]
    else:
        lines.append("No point misses.")
    if data["problems"]:
        lines += ["", "## Problems", ""] + [f"- {problem}" for problem in data["problems"]]
    return lines


def loads_report_text(data):
    """The unseen-point gate's report from what askew gate loads wrote."""
    points = data["points"]
    judged = [point for point in points if point["model"] and point["model"]["loads"]]
    receivers = sum(len(point["model"]["loads"]) for point in judged)
    groups = {}
    for group in data["groups"]:
        groups.setdefault((group["driver"], group["corner"], group["edge"]), {})[group["kind"]] = group
    lines = [
        "# Driver and load figures against direct runs",
        "",
        f"Generated by `{data['command']}` at commit {data['commit']}.",
        "",
        "Each point of the unseen-point gate's list drives a case from one written arc of a driver at one "
        "corner, at an input slew that is no index point. The driver delay is the written table at the input "
        "slew and Ceff. The load waveforms come from the current source min(I, Idc(u)) fitted at Ceff, which "
        "drives the pi model. Each receiver's waveform is the pin's waveform through the PVL model of the "
        "voltage transfer to it, in closed form from its poles and residues, with the order grown from 2 until "
        "two successive orders agree on the load delay within 0.1%. Each receiver takes its "
        "`receiver_capacitance1` up to its 50% point and its `receiver_capacitance2` after it, the second "
        "response shifted to meet the first there. Every figure is held to 5% or 2 ps, whichever is larger, "
        "of the direct run into the full net with every receiver at transistor level.",
        "",
        f"The run judged {len(judged)} of {len(points)} points and {receivers} receivers, with "
        f"{data['simulated']} ngspice runs ({data['points_run']} points shared with the other gates run "
        f"beside it), {data['cache_hits']} taken from the cache, in {data['wall_seconds']:.0f} s on "
        f"{data['workers']} workers. {len(data['misses'])} points miss, and {len(data['problems'])} problems "
        "were found.",
        "",
        "| driver | corner | edge | points | driver delay median, worst | load delay median, worst "
        "| load slew median, worst |",
        "|---|---|---|---|---|---|---|",
    ]
    for (driver, corner, edge), kinds in sorted(groups.items()):
        cells = []
        for kind in ("driver delay", "load delay", "load slew"):
            group = kinds.get(kind)
            cells.append(f"{_percent(group['median'])}, {_percent(group['worst'])}" if group else "none")
        count = kinds["driver delay"]["points"] if "driver delay" in kinds else 0
        lines.append(f"| {driver} | {corner} | {edge} | {count} | " + " | ".join(cells) + " |")
    return "\n".join(lines + _misses(data, "worst figure")) + "\n"
