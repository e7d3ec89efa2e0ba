# Receiver models of the load waveforms on the whole gate lists

import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from fractions import Fraction
from multiprocessing import get_context
from pathlib import Path

from .. import ceff, drive, record
from .. import loads as waveforms
from ..cli import commit
from ..gate import judge
from ..kit import Kit
from ..points import state_outputs
from ..runner import Progress, Runner, default_workers
from ..written import WrittenLibrary, window_at

COMMAND = "python -m askew.studies.load_candidates"
REPORT = Path("reports/load_candidates.md")
CANDIDATES = {
    "present": "receiver_capacitance1 up to 50%, receiver_capacitance2 after it",
    "windows": "each half of the slew window, at the driver's table transition (chosen)",
    "own": "each half of the slew window, at the receiver's own modelled slew",
}
KINDS = ("load_delay", "load_slew")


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
                                                edges), None, None)
        except (waveforms.LoadMiss, ceff.CeffMiss) as miss:
            found[name] = ([], miss.rule, miss.detail)
    if "own" not in found:
        found["own"] = found["windows"]
    return model, found, seconds


def study(workers, progress=print):
    kit, library = Kit(), WrittenLibrary()
    recorded = record.read()
    points, _ = record.gate_lists(library)
    outcomes = record.outcomes(recorded, points)
    chosen = [index for index, outcome in enumerate(outcomes) if outcome.model and outcome.model.ceff is not None]
    settings = {index: drive.setting(kit, library, outcomes[index].point) for index in chosen}
    items = drive.by_state(settings)
    with Runner(kit, folder="build/run", cache_folder="build/cache", workers=workers) as runner:
        outputs = state_outputs(kit, items, runner, progress)
    tasks = {key: (item, kit.header(item.point.corner), kit.corner(item.point.corner).vdd, outputs[key][0])
             for key, item in items.items()}
    progress(f"models of {len(tasks)} states of {len(chosen)} points, three receiver models each")
    counter = Progress(len(tasks), label="states done", report=progress)
    found = {}
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) as pool:
        for key, result in zip(tasks, pool.map(_candidates, tasks.values(), chunksize=4)):
            found[key] = result
            counter.advance()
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


def tallies(outcomes, library):
    """Claims held by kind and corner, and receiver slews within the bound by net class."""
    verdict = judge(outcomes, {}, library.arcs(), "fixture")
    claims = Counter()
    for claim in verdict.claims:
        corner = claim.key.split(":")[2]
        claims[(claim.kind, corner, "all")] += 1
        claims[(claim.kind, corner, "held")] += claim.held
    slews = Counter()
    for outcome in outcomes:
        model, direct = outcome.model, outcome.direct
        if outcome.error or model is None or direct is None or model.rule:
            continue
        group = net_class(outcome.point.case)
        if model.load_rule:
            slews[(group, "all")] += len(direct.loads)
            continue
        for load, (_, slew) in zip(model.loads, direct.loads):
            reference = slew * 1e-9
            slews[(group, "all")] += 1
            slews[(group, "held")] += abs(load["slew"] - reference) <= max(0.05 * reference, 2e-12)
    return claims, slews


def text(recorded, tables, seconds, revision):
    corners = sorted({corner for claims, _ in tables.values() for (_, corner, _) in claims})
    lines = [
        "# Receiver models of the load waveforms",
        "",
        f"Generated by `{COMMAND}` at commit {revision}, on the direct runs of the record of the gate lists "
        f"that `askew gate record` wrote at commit {recorded.revision} (key {recorded.key}).",
        "",
        "Every candidate takes the same current source, fitted to the table at Ceff, the same pi models and the "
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


def main(argv=None):
    revision = commit()
    workers = int(argv[0]) if argv else default_workers()
    kit, library, points, outcomes, chosen, found = study(workers)
    recorded = record.read()
    tables = {name: tallies(candidate_outcomes(outcomes, chosen, found, name), library) for name in CANDIDATES}
    seconds = [value for _, _, value in found.values()]
    REPORT.write_text(text(recorded, tables, seconds, revision))
    print(REPORT.read_text())
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
