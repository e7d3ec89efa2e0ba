# Ceff gate on a fixed list of points

import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path
from statistics import median

from .drive import GateError, Point
from .drive import claim_key as point_claim
from .project import ROOT

CEFF_LIST = ROOT / "tests" / "gates" / "ceff.csv"
LOADS_LIST = ROOT / "tests" / "gates" / "loads.csv"
BOUND = 0.05
# The unseen-point gate holds each figure to 5% or 2 ps, whichever is larger
LOAD_FLOOR = 2e-12
PREFIX = "ceff"
NANO = 1e-9
PICO = 1e-12
FEMTO = 1e-15
# A pending row states its figures to two decimals, and a rerun on another host may move the last digit
STATED_SLACK = 0.011


class ReportError(ValueError):
    pass


# Judging

KINDS = {"ceff": "Ceff", "driver_delay": "driver delay", "load_delay": "load delay", "load_slew": "load slew"}
ALL_KINDS = ("ceff", "driver_delay", "load_delay", "load_slew")
GATE_KINDS = {"ceff": ("ceff",), "loads": ("driver_delay", "load_delay", "load_slew"), "fixture": ALL_KINDS,
              "sample": ALL_KINDS}
# The fixture's report and the sample measure claims without judging their rows, which the whole record does
MEASURED = ("fixture", "sample")
# Failures of the net's own model, which leave the drivers' claims alone and stand as a reduce: row
NET_RULES = ("invalid pi model", "breakdown", "right-half-plane pole", "order", "pin without capacitance")
CLAIM = re.compile(r"^drive:(?P<kind>[a-z_]+):(?P<corner>[A-Za-z0-9_]+):(?P<cell>[A-Za-z0-9_]+):"
                   r"(?P<pin>[A-Za-z0-9_]+)(?:\[(?P<when>[A-Za-z0-9_!&]+)\])?/(?P<edge>rise|fall)$")
NUMBER = re.compile(r"[+-]?\d+\.\d+")
# Excesses closer than this, a thousandth of the bound, are a tie
TIE = 1e-3


@dataclass
class Figure:
    """One kind of figure at one point: its worst error against its bound, or the failure that left none."""
    kind: str
    point: Point
    name: str | None = None
    ratio: float | None = None
    value: float | None = None
    reference: float | None = None
    excess: float = 0.0
    failure: str | None = None
    detail: str | None = None

    @property
    def missed(self):
        return self.failure is not None or self.excess > 1

    def stated(self):
        where = f"at {self.point.slew:g} ns into {self.point.case}"
        if self.failure:
            return f"{self.failure} {where}"
        if self.kind == "ceff":
            return (f"{self.name} {self.ratio * 100:+.2f}% {where} ({self.value / FEMTO:.2f} fF against an "
                    f"equivalent capacitor of {self.reference / FEMTO:.2f} fF)")
        return (f"{self.name} {self.ratio * 100:+.2f}% {where} ({self.value / PICO:.2f} ps against "
                f"{self.reference / PICO:.2f} ps in the direct run)")


def net_failure(outcome, kinds):
    """A failure of the net's own model as its rule, its detail and the kinds that it leaves without a figure."""
    model = outcome.model
    if model.rule in NET_RULES:
        return model.rule, model.detail, tuple(kinds)
    if model.rule is not None:
        return None
    found, blocked = None, ()
    for rule, detail, parts in ((model.delay_rule, model.delay_detail, ("driver_delay",)),
                                (model.load_rule, model.load_detail, ("load_delay", "load_slew"))):
        hit = tuple(kind for kind in kinds if kind in parts)
        if rule in NET_RULES and hit:
            found, blocked = found or (rule, detail), blocked + hit
    return (*found, blocked) if found else None


def _measured(kind, point, name, value, reference, share=BOUND, floor=LOAD_FLOOR):
    if not (reference > 0 and value == value):
        raise GateError(f"{point.key}: {name} has no usable figure ({value} against {reference})")
    bound = share * reference if kind == "ceff" else max(share * reference, floor)
    return Figure(kind, point, name=name, ratio=value / reference - 1, value=value, reference=reference,
                  excess=abs(value - reference) / bound)


def worst_receiver(found):
    """The receiver of greatest excess; the first in net order of those within TIE of it.

    Mirrored receivers of a balanced tree differ only by rounding, which must not move the stated receiver.
    """
    top = max(figure.excess for figure in found)
    return next(figure for figure in found if figure.excess >= top - TIE)


def transition_limits(library, points):
    """Each point's receivers by pin, with the largest input transition in seconds that the receiver's tables
    serve (its pin's max_transition)."""
    from . import cases

    found, nets = {}, {}
    for point in points:
        if (point.corner, point.case) not in nets:
            net, _ = cases.load(point.case)
            limits = {}
            for name in net.receivers:
                pin = name.rpartition(":")[2]
                cell = library.receiver(point.corner, net.pins[name].cell or cases.RECEIVER_CELL, pin)
                limits[name] = cell.transition_limit(pin) * cell.time_unit
            nets[(point.corner, point.case)] = limits
        found[point.key] = nets[(point.corner, point.case)]
    return found


def beyond_limit(point, pin, slew, limits):
    """Whether a receiver's input transition in the direct run (s) lies past the largest its tables serve, where
    its delay and slew are not held to the bound; without limits, every receiver is held."""
    if limits is None:
        return False
    if point.key not in limits or pin not in limits[point.key]:
        raise GateError(f"{point.key}: receiver {pin} has no transition limit")
    return slew > limits[point.key][pin]


def point_figures(outcome, kinds, limits=None):
    """Each kind's figure at a point, the worst receiver for the load kinds; and every ratio for the histograms.

    limits, from transition_limits, leaves out the load figures of a receiver whose input transition in the direct
    run lies beyond its pin's max_transition; a point whose receivers all lie beyond it has no load figures.
    """
    point, model, measured = outcome.point, outcome.model, outcome.direct
    figures, entries = {}, []
    for kind in kinds:
        if model.rule:
            figures[kind] = Figure(kind, point, failure=f"no Ceff ({model.rule})", detail=model.detail)
        elif kind == "ceff":
            figures[kind] = _measured(kind, point, "Ceff", model.ceff, measured.equivalent)
        elif kind == "driver_delay" and model.delay_rule:
            figures[kind] = Figure(kind, point, failure=f"no driver delay ({model.delay_rule})",
                                   detail=model.delay_detail)
        elif kind == "driver_delay":
            figures[kind] = _measured(kind, point, "driver delay", model.delay, measured.delay * NANO)
        elif model.load_rule:
            figures[kind] = Figure(kind, point, failure=f"no load figures ({model.load_rule})",
                                   detail=model.load_detail)
        else:
            if len(model.loads) != len(measured.loads):
                raise GateError(f"{point.key}: {len(model.loads)} modelled loads against {len(measured.loads)} "
                                "in the direct run")
            field_name, column = ("delay", 0) if kind == "load_delay" else ("slew", 1)
            found = [_measured(kind, point, f"{KINDS[kind]} of {load['pin']}", load[field_name],
                               reference[column] * NANO)
                     for load, reference in zip(model.loads, measured.loads)
                     if not beyond_limit(point, load["pin"], reference[1] * NANO, limits)]
            if not found:
                continue
            figures[kind] = worst_receiver(found)
            entries += [(KINDS[kind], figure.ratio) for figure in found]
            continue
        if figures[kind].ratio is not None:
            entries.append((KINDS[kind], figures[kind].ratio))
    return figures, entries


@dataclass
class Claim:
    """One kind of figure of one arc: every point it was judged at, and whether it holds."""
    key: str
    kind: str
    figures: list

    @property
    def missing(self):
        return [figure for figure in self.figures if figure.missed]

    @property
    def held(self):
        return not self.missing

    def worst(self):
        """A failure, else the greatest excess; of those within TIE, the first in key order, whatever the order given."""
        best = None
        for figure in sorted(self.figures, key=lambda each: each.point.key):
            if best is None or (figure.failure is not None and best.failure is None):
                best = figure
            elif (figure.failure is None) == (best.failure is None) and figure.excess > best.excess + TIE:
                best = figure
        return best

    def reason(self):
        return f"{self.worst().stated()}; {len(self.missing)} of {len(self.figures)} points miss"


def same_statement(row, wanted):
    """Whether a row states the run's figures: the same text, and each decimal figure within a rerun's slack.

    A row may go on with its cause after the stated part.
    """
    head = row[:len(row) if "points miss" not in row else row.index("points miss") + len("points miss")]
    if NUMBER.sub("#", head) != NUMBER.sub("#", wanted):
        return False
    for stated, found in zip(NUMBER.findall(head), NUMBER.findall(wanted)):
        if abs(float(stated) - float(found)) > max(STATED_SLACK, 2e-4 * abs(float(found))):
            return False
    return True


@dataclass
class Verdict:
    problems: list
    judged: dict
    misses: list
    groups: dict
    claims: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    # Receivers of points with load figures whose input transition lay beyond their max_transition
    beyond: int = 0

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


def coverage_problems(outcomes, written):
    """Every written arc and corner with both edges on the list."""
    problems = []
    listed = {(o.point.corner, o.point.driver, o.point.pin, o.point.when, o.point.edge) for o in outcomes}
    corners = {corner for corner, *_ in written}
    for corner in sorted(corners - {o.point.corner for o in outcomes}):
        problems.append(f"written corner {corner} has no point in the list")
    for corner, cell, pin, when in sorted(written):
        for edge in ("rise", "fall"):
            if (corner, cell, pin, when, edge) not in listed:
                arc = f"{pin}[{when}]" if when else pin
                problems.append(f"written arc {corner}:{cell}:{arc}/{edge} has no point in the list")
    return problems


def unjudged_problems(claims, written, kinds, listed):
    """Every written claim of an arc and edge on the list with no figure judged at any of its points, because its
    net failed or its receivers lay past max_transition everywhere; askew drive would write it unjudged."""
    problems = []
    for corner, cell, pin, when in sorted(written):
        for edge in ("rise", "fall"):
            if (corner, cell, pin, when, edge) not in listed:
                continue
            for kind in kinds:
                key = point_claim(kind, Point(corner, cell, pin, when, edge, 0.0, ""))
                if key not in claims:
                    problems.append(f"{key} has no judged point, so it would be written unjudged")
    return problems


def row_problems(rows, claims, written, kinds):
    """Rows of this gate's kinds that are garbled, name no written arc, or name no claim of the list."""
    problems = []
    arcs = {(corner, cell, pin, when) for corner, cell, pin, when in written}
    for key in sorted(rows):
        if not key.startswith("drive:"):
            continue
        match = CLAIM.match(key)
        if not match or match["kind"] not in KINDS:
            problems.append(f"{key} is a garbled claim row; a claim is drive:KIND:CORNER:CELL:PIN[WHEN]/EDGE with "
                            f"KIND one of {', '.join(KINDS)}")
            continue
        if match["kind"] not in kinds:
            continue
        if (match["corner"], match["cell"], match["pin"], match["when"] or "") not in arcs:
            problems.append(f"{key} names no written arc")
        elif key not in claims:
            problems.append(f"{key} stands in the pending list but names no claim of the list; remove it")
    return problems


def judge(outcomes, rows, written, gate_name=PREFIX, limits=None):
    """Problems that fail the gate, with the claims of its kinds, the points that miss and the groups' figures.

    written holds every written (corner, cell, pin, when); each must appear with both edges. limits, from
    transition_limits, leaves out of the load kinds every receiver beyond its max_transition in the direct run.
    """
    kinds = GATE_KINDS[gate_name]
    measuring = gate_name in MEASURED
    problems = [] if measuring else coverage_problems(outcomes, written)

    # Points
    judged, groups, misses, claims, nets, cases = {}, {}, [], {}, {}, set()
    beyond = 0
    for outcome in outcomes:
        point = outcome.point
        cases.add(point.case)
        if outcome.error:
            problems.append(f"{point.key}: {outcome.error}")
            continue
        if outcome.model is None or outcome.direct is None:
            problems.append(f"{point.key}: no result")
            continue
        failed = net_failure(outcome, kinds)
        judged_kinds = kinds
        if failed:
            nets.setdefault(point.case, (failed[:2], point.key))
            judged_kinds = tuple(kind for kind in kinds if kind not in failed[2])
        try:
            figures, entries = point_figures(outcome, judged_kinds, limits)
            if {"load_delay", "load_slew"} & set(judged_kinds) and not (outcome.model.rule or outcome.model.load_rule):
                beyond += sum(beyond_limit(point, load["pin"], reference[1] * NANO, limits)
                              for load, reference in zip(outcome.model.loads, outcome.direct.loads))
        except GateError as error:
            problems.append(str(error))
            continue
        if any(figure.failure is None for figure in figures.values()):
            judged[(point.corner, point.driver)] = judged.get((point.corner, point.driver), 0) + 1
        for name, ratio in entries:
            groups.setdefault((name, point.driver, point.corner, point.edge), []).append((point.key, ratio))
        for kind, figure in figures.items():
            key = point_claim(kind, point)
            claims.setdefault(key, Claim(key, kind, [])).figures.append(figure)
            if figure.missed:
                misses.append((point.key, kind, figure.ratio, figure.stated() if figure.failure is None
                               else f"{figure.stated()}: {figure.detail}"))

    if measuring:
        return Verdict(problems=problems, judged=judged, misses=misses, groups=groups, claims=list(claims.values()),
                       nets={case: {"rule": rule, "detail": detail, "point": where}
                             for case, ((rule, detail), where) in nets.items()}, beyond=beyond)

    # Claims against their rows
    for key, claim in sorted(claims.items()):
        if claim.held:
            if key in rows:
                problems.append(f"{key} stands in the pending list, but the claim holds at all "
                                f"{len(claim.figures)} points now; remove it")
            continue
        wanted = claim.reason()
        if key not in rows:
            problems.append(f"{key} misses and has no pending row, so it would be written; add: {key}  {wanted}")
        elif not same_statement(rows[key], wanted):
            problems.append(f"{key} says '{rows[key]}' where the run says '{wanted}'")
    problems += row_problems(rows, claims, written, kinds)
    problems += unjudged_problems(claims, written, kinds, {(o.point.corner, o.point.driver, o.point.pin,
                                                            o.point.when, o.point.edge) for o in outcomes})

    # Nets whose own model failed, and their rows
    for case, ((rule, detail), where) in sorted(nets.items()):
        key = f"reduce:{case}"
        if key not in rows:
            problems.append(f"{case} failed its reduction ({rule}) at {where} and has no pending row; "
                            f"add: {key}  {rule}: {detail}")
        elif not rows[key].startswith(rule):
            problems.append(f"{key} says '{rows[key]}' where the run says '{rule}: {detail}'")
    for key in sorted(rows):
        if key.startswith("reduce:") and key.partition(":")[2] in cases and key.partition(":")[2] not in nets:
            problems.append(f"{key} stands in the pending list, but the net reduced at every point of the list; "
                            "remove it")

    for corner, cell in sorted({(corner, cell) for corner, cell, *_ in written}):
        if not judged.get((corner, cell)):
            problems.append(f"no point of {cell} at {corner} was judged")
    return Verdict(problems=problems, judged=judged, misses=misses, groups=groups, claims=list(claims.values()),
                   nets={case: {"rule": rule, "detail": detail, "point": where}
                         for case, ((rule, detail), where) in nets.items()}, beyond=beyond)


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


def claim_record(claim):
    point = claim.figures[0].point
    return {"key": claim.key, "kind": claim.kind, "corner": point.corner, "driver": point.driver, "arc": point.arc,
            "edge": point.edge, "points": len(claim.figures), "missing": len(claim.missing), "held": claim.held,
            "reason": None if claim.held else claim.reason(), "worst_point": claim.worst().point.key}


def write_json(path, outcomes, verdict, facts):
    data = dict(facts)
    data["points"] = [outcome_record(outcome) for outcome in outcomes]
    data["problems"] = verdict.problems
    data["misses"] = [{"key": key, "kind": kind, "ratio": ratio, "reason": reason}
                      for key, kind, ratio, reason in verdict.misses]
    data["claims"] = [claim_record(claim) for claim in sorted(verdict.claims, key=lambda claim: claim.key)]
    data["nets"] = verdict.nets
    data["beyond_max_transition"] = verdict.beyond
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
        if model["delay"] is not None:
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
        "`receiver_capacitance1` for the edge. The equivalent capacitor is the lumped load that gives the "
        "driver's 50% delay of the direct run into the full net, with every receiver at transistor level in "
        "its named state. Its search starts at ASKEW's Ceff, takes a Newton step with the written delay "
        "table's slope and then secant steps until a load matches within 0.05%, and gives the root of the line "
        "through its last two loads. An envelope group runs every side state on its "
        "own, with that state's tables and characteristic, its own direct runs and its own equivalent "
        "capacitor, and its Ceff and equivalent capacitor are each the largest over the states. The bound is "
        f"{data['bound']:.0%} of the equivalent capacitor.",
        "",
        f"{run_text(data)} It judged {len(judged)} of {len(points)} points. Their direct runs made {net_runs} runs "
        f"into full nets and {steps} lumped runs of the equivalent-capacitor searches, the first of each at "
        f"ASKEW's Ceff, and {own} points ran into Ceff for the driver model on its own. "
        f"{len(data['misses'])} points miss, and {len(data['problems'])} problems were found.",
        "",
        "| driver | corner | edge | points | median Ceff error | worst Ceff error | worst point "
        "| worst delay match error | worst driver delay error |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for group in (group for group in data["groups"] if group["kind"] == "Ceff"):
        key = (group["driver"], group["corner"], group["edge"])
        match = worst(match_errors.get(key, []))
        delay = worst(delay_errors.get(key, []))
        worst_point = group["worst_point"].split(":", 2)[2]
        lines.append(f"| {group['driver']} | {group['corner']} | {group['edge']} | {group['points']} | "
                     f"{_percent(group['median'])} | {_percent(group['worst'])} | {worst_point} | "
                     f"{_percent(match[1]) if match else 'none'} | {_percent(delay[1]) if delay else 'none'} |")
    lines += ["", "The driver delay is the written table's delay at its delay match, the capacitor at which the "
              "current that follows the input, fitted to the table there, reaches the pin's 50% point at the same "
              "time in the net's driving-point model as in the capacitor. It is judged against the direct run's "
              "driver delay by the unseen-point gate. The delay match error is that capacitor against the "
              "equivalent capacitor."]
    pin_slews = [point["direct"]["slew"] * NANO / point["model"]["slew"] - 1 for point in judged
                 if point["model"]["slew"] and point["direct"].get("slew")]
    if pin_slews:
        lines += ["", "The transition that ASKEW reports with Ceff is the written table's transition at the input "
                  "slew and Ceff, which NLDM timing propagates. The direct run's slew at the driver pin lies "
                  f"{_percent(min(pin_slews))} to {_percent(max(pin_slews))} (median "
                  f"{_percent(median(pin_slews))}) from it over these points, so it is not the pin's slew."]
    return "\n".join(lines + before_section(data) + _misses(data)) + "\n"


def before_section(data):
    """Claims held by corner and kind before and after the resistive-line places, where the run counted them."""
    before = data.get("before")
    if before is None:
        return []
    lines = ["", "## Claims before and after the resistive-line places", "",
             "Every claim's fixed set gained two places, 0.05 ns and 0.9 ns into the line of 2, 5, 10, 20 or 50 "
             "kohm nearest four times its driver's resistance, and the lists gained the three points of the draw "
             f"that found the Ceff misses there. Both columns are judged on the same record, over the "
             f"{before['before']['points']} points as they stood before (the lists less the resistive-line places "
             f"and the draw's points, and the whole fixture list) and over all {before['after']['points']} points "
             "now, "
             "every kind of figure on the points of both gates.", "",
             "| corner | kind | claims | held before | held after | left out after |", "|---|---|---|---|---|---|"]
    earlier = {(corner, kind): (held, left) for corner, kind, held, left in before["before"]["counts"]}
    for corner, kind, held, left in before["after"]["counts"]:
        was = earlier.get((corner, kind))
        if was is None or sum(was) != held + left:
            raise ReportError(f"the claims of {kind} at {corner} before the resistive-line places are not the "
                              "claims after them")
        lines.append(f"| {corner} | {KINDS[kind]} | {held + left} | {was[0]} | {held} | {left} |")
    return lines


def run_text(data):
    """What ran: the record's run where the claims were judged on the record, else the gate's own."""
    if "record" in data:
        run = data["record_run"]
        kept = run["points"] - run["renewed"]
        afresh = (f"ran all its {run['points']:.0f} points in ngspice" if not kept else
                  f"ran {run['renewed']:.0f} of its {run['points']:.0f} points in ngspice and kept the direct "
                  f"figures of the other {kept:.0f}, whose runs had not changed,")
        return (f"The claims were judged on the record of the whole gate lists that `askew gate record` wrote at "
                f"commit {data['record_commit']} (key {data['key']}). Its run {afresh} and ran the model at every "
                f"point, with {run['simulated']:.0f} ngspice runs simulated and {run['cache_hits']:.0f} taken from "
                f"the cache, in {run['wall_seconds']:.0f} s on {run['workers']:.0f} workers.")
    return (f"The run made {data['simulated'] + data['cache_hits']} ngspice runs, of which {data['simulated']} "
            f"were simulated and {data['cache_hits']} taken from the cache, in {data['wall_seconds']:.0f} s on "
            f"{data['workers']} workers.")


def claim_counts(claims):
    """Claims held and left out by corner and kind."""
    found = {}
    for claim in claims:
        counts = found.setdefault((claim["corner"], claim["kind"]), [0, 0])
        counts[0 if claim["held"] else 1] += 1
    return found


def claims_section(data):
    claims = data.get("claims")
    if claims is None:
        raise ReportError("the gate run holds no claims")
    lines = ["", "## Claims", "",
             "A claim is one kind of figure of one arc: corner, cell, pin, `when` and output edge. It holds where "
             "every point of it on the list lies within its bound. A claim that misses at any point is left out "
             "of what `askew drive` writes, and stands in `signoff/pending` with its worst point and the number "
             "of points that miss.", "",
             "| corner | kind | claims | held | left out |", "|---|---|---|---|---|"]
    for (corner, kind), (held, left) in sorted(claim_counts(claims).items()):
        lines.append(f"| {corner} | {KINDS[kind]} | {held + left} | {held} | {left} |")
    left = [claim for claim in claims if not claim["held"]]
    if left:
        lines += ["", "| claim left out | worst point |", "|---|---|"]
        lines += [f"| {claim['key']} | {claim['reason']} |" for claim in left]
    if data.get("nets"):
        lines += ["", "| net whose reduction failed | rule | first point |", "|---|---|---|"]
        lines += [f"| {case} | {net['rule']}: {net['detail']} | {net['point']} |"
                  for case, net in sorted(data["nets"].items())]
    return lines


def _misses(data):
    lines = claims_section(data) + ["", "## Points that miss", ""]
    if data["misses"]:
        lines.append(f"{len(data['misses'])} figures miss at points of the list. The report of each corner "
                     "lists them.")
    else:
        lines.append("No point misses.")
    if data["problems"]:
        lines += ["", "## Problems", ""] + [f"- {problem}" for problem in data["problems"]]
    return lines


def beyond_text(data):
    count = data.get("beyond_max_transition", 0)
    if not count:
        return ""
    return (f"Of those receivers, {count} took an input transition beyond their pin's max_transition in the direct "
            "run, so their delay and slew lie beyond the receiver's tables and are not held to the bound. ")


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
        "corner, at an input slew that is no index point. The driver delay is the written table's delay at its "
        "delay match, the capacitor at which the current that follows the input, fitted to the table there, "
        "reaches the pin's 50% point at the same time in the PVL model of the net's driving-point impedance as in "
        "the capacitor. The load waveforms come from that current fitted at Ceff, or from the source "
        "min(I, Idc(u)) for an output "
        "stage's slew, driving the pi model with each set of receiver loads. Each receiver's waveform is the "
        "pin's waveform through the PVL model of the voltage transfer to it, in closed form from its poles and "
        "residues, with the order grown from 2 until two successive orders agree on the load delay within 0.1%. "
        "Each receiver takes its `receiver_capacitance1` for the delay and its capacitance over each half of the "
        "slew window for the slew. Every figure is held to 5% or 2 ps, whichever is larger, "
        "of the direct run into the full net with every receiver at transistor level in its named state. An "
        "envelope group runs every side state on its own, model and direct run alike, and each figure is the "
        "largest over the states.",
        "",
        f"{run_text(data)} It judged {len(judged)} of {len(points)} points and {receivers} receivers. "
        f"{beyond_text(data)}{len(data['misses'])} figures miss at points, and {len(data['problems'])} problems "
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
    return "\n".join(lines + _misses(data)) + "\n"
