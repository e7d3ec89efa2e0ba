# Ceff driver candidates on the Ceff gate's list

import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path
from statistics import median

from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from .. import ceff, drive
from ..ceff import CeffMiss, OutputCurrent, PinCrossing
from ..cli import commit
from ..points import weakest_outputs
from ..kit import Kit
from ..runner import Runner
from ..written import WrittenLibrary

COMMAND = "python -m askew.studies.ceff_candidates"
REPORT = Path("reports/ceff_candidates.md")
GATE = Path("build/reports/ceff.json")
RESULTS = Path("build/reports/ceff_candidates.json")
# The delay slope is taken over +-5% of the load, on the table and on the source alike
SLOPE_SPAN = 0.05
RTOL = 1e-9
# Ramp times scanned for a sign change of the slope condition, in units of the table slew
CONDITIONS = ("delay", "slew")
RAMP_SCAN = (0.0, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0)


@dataclass(frozen=True)
class RampSource:
    """min(level x r(t), Idc(u)), where r rises linearly from 0 at start to 1 at start + rise."""
    output: OutputCurrent
    level: float
    rise: float
    start: float
    vdd: float

    def drive(self, time, u):
        ramp = 1.0 if self.rise <= 0 or time >= self.rise else max(time, 0.0) / self.rise
        return min(self.level * ramp, float(self.output.at(min(max(u, 0.0), 1.0))))

    def _solve(self, rate, state, marks, events_of, horizon):
        """Integrate over the ramp and after it, stopping at the last mark."""
        found = {}
        pieces = [(0.0, self.rise), (self.rise, horizon)] if self.rise > 0 else [(0.0, horizon)]
        for begin, end in pieces:
            if end <= begin:
                continue
            events = events_of(found)
            solution = solve_ivp(rate, (begin, end), state, method="RK45", events=events, rtol=RTOL, atol=1e-14,
                                 max_step=(end - begin) / 50)
            if solution.status == -1:
                raise CeffMiss("waveform", solution.message)
            for mark, times, states in zip(marks, solution.t_events, solution.y_events):
                if len(times) and mark not in found:
                    found[mark] = (times[0], states[0])
            if len(found) == len(marks):
                return found
            state = solution.y[:, -1]
        return found

    def capacitor_crossings(self, capacitance, marks):
        scale = capacitance * self.vdd

        def rate(time, state):
            return [self.drive(time, state[0]) / scale]

        def events_of(found):
            events = []
            for mark in marks:
                def event(time, state, mark=mark):
                    return state[0] - mark
                event.terminal = False
                event.direction = 1
                events.append(event)
            last = events[-1]
            last.terminal = True
            return events

        floor = min(self.level, self.output.lowest(0.0, max(marks)))
        horizon = self.rise + scale * max(marks) / floor * 1.01
        found = self._solve(rate, [0.0], marks, events_of, horizon)
        if len(found) != len(marks):
            raise CeffMiss("crossing", f"a capacitor of {capacitance / 1e-15:.4g} fF does not reach {max(marks):g}")
        return [self.start + found[mark][0] for mark in marks]

    def pi_crossing(self, pi, middle=0.5):
        near, resistance, far = float(pi.near), float(pi.resistance), float(pi.far)
        vdd = self.vdd

        def rate(time, state):
            pin, lag = state
            net = self.drive(time, pin) - lag * vdd / resistance
            return [net / (near * vdd), net / (near * vdd) - lag / (resistance * far)]

        def events_of(found):
            def event(time, state):
                return state[0] - middle
            event.terminal = True
            event.direction = 1
            return [event]

        floor = min(self.level, self.output.lowest(0.0, middle))
        horizon = self.rise + (near + far) * vdd * middle / floor * 1.01
        found = self._solve(rate, [0.0, 0.0], [middle], events_of, horizon)
        if middle not in found:
            raise CeffMiss("50% crossing", "the pin does not reach the threshold")
        time, (pin, lag) = found[middle]
        return PinCrossing(time=self.start + time, pin=float(pin), lag=float(lag))


def fit_ramp(output, capacitance, delay, slew, slope, vdd, thresholds, condition="delay"):
    """Level, ramp time and start that meet the table's delay, slew and one slope at a capacitor.

    condition names the slope: of the delay (the plan's candidate) or of the slew.
    """
    lower, upper, middle = thresholds.lower, thresholds.upper, thresholds.middle
    target = slew * thresholds.derate
    closed = (upper - lower) * capacitance * vdd / target

    def with_rise(rise):
        def excess(log_level):
            source = RampSource(output, math.exp(log_level), rise, 0.0, vdd)
            low, high = source.capacitor_crossings(capacitance, [lower, upper])
            return (high - low) - target

        bounds = (math.log(closed / 20), math.log(closed * 200))
        if excess(bounds[0]) * excess(bounds[1]) > 0:
            raise CeffMiss("ramp fit", f"no level meets the slew with a ramp of {rise / 1e-12:.4g} ps")
        level = math.exp(brentq(excess, *bounds, xtol=1e-10))
        source = RampSource(output, level, rise, 0.0, vdd)
        span = SLOPE_SPAN * capacitance
        if condition == "delay":
            ahead = source.capacitor_crossings(capacitance + span, [middle])[0]
            behind = source.capacitor_crossings(capacitance - span, [middle])[0]
        else:
            low, high = source.capacitor_crossings(capacitance + span, [lower, upper])
            ahead = (high - low) / thresholds.derate
            low, high = source.capacitor_crossings(capacitance - span, [lower, upper])
            behind = (high - low) / thresholds.derate
        return source, (ahead - behind) / (2 * span) - slope

    # Scan the ramp time for a sign change of the slope condition, then close in
    rises = [factor * slew for factor in RAMP_SCAN]
    values = []
    for rise in rises:
        try:
            values.append(with_rise(rise)[1])
        except CeffMiss:
            values.append(None)
    for index in range(len(rises) - 1):
        first, second = values[index], values[index + 1]
        if first is not None and second is not None and first * second <= 0:
            rise = brentq(lambda value: with_rise(value)[1], rises[index], rises[index + 1], xtol=1e-15,
                          rtol=1e-6)
            source = with_rise(rise)[0]
            crossing = source.capacitor_crossings(capacitance, [middle])[0]
            return RampSource(output, source.level, rise, delay - crossing, vdd)
    raise CeffMiss("ramp fit", f"no ramp time meets the {condition} slope of the table "
                               f"(misfits {', '.join('none' if v is None else f'{v:.3g}' for v in values)} s/F)")


def ramp_ceff(output, pi, delay, slew, vdd, thresholds, condition="delay"):
    """Charge balance with the ramped source fitted at each trial capacitor."""
    near, far = float(pi.near), float(pi.far)
    total = near + far
    if float(pi.resistance) == 0 or far == 0:
        return total, 0

    def slope(capacitance):
        table = delay if condition == "delay" else slew
        span = SLOPE_SPAN * capacitance
        return (table(capacitance + span) - table(capacitance - span)) / (2 * span)

    def balance(femto):
        capacitance = femto * 1e-15
        source = fit_ramp(output, capacitance, delay(capacitance), slew(capacitance), slope(capacitance), vdd,
                          thresholds, condition)
        crossing = source.pi_crossing(pi, thresholds.middle)
        return (total - capacitance - far * crossing.lag / thresholds.middle) / 1e-15

    root, evaluations = ceff.find_root(balance, near / 1e-15, total / 1e-15, name="ramp charge balance")
    return root * 1e-15, evaluations


def _candidate(task):
    item, header, vdd, output, condition = task
    point, arc = item.point, item.arc
    time, cap = item.written.time_unit, item.written.cap_unit
    delays, transitions = arc.delay(point.edge), arc.transition(point.edge)
    _, reduction = drive.setting_loads(item)
    if reduction.pi is None:
        return {"key": point.key, "miss": f"invalid pi model: {reduction.invalid}"}

    def delay(load):
        return delays.at(point.slew, load / cap) * time

    def transition(load):
        return transitions.at(point.slew, load / cap) * time

    try:
        value, evaluations = ramp_ceff(OutputCurrent.of(output), reduction.pi, delay, transition, vdd,
                                       drive.thresholds(header, point.edge), condition)
    except CeffMiss as miss:
        return {"key": point.key, "miss": str(miss)}
    return {"key": point.key, "ceff": value, "evaluations": evaluations}


def study(workers):
    kit = Kit()
    library = WrittenLibrary()
    gate = json.loads(GATE.read_text())
    points = [drive.Point(**record["point"]) for record in gate["points"]]
    items = [drive.setting(kit, library, point) for point in points]
    with Runner(kit, folder="build/run", cache_folder="build/cache", workers=workers) as runner:
        outputs = weakest_outputs(kit, dict(enumerate(items)), runner)
    tasks = []
    for index, item in enumerate(items):
        point = item.point
        tasks.append((item, kit.header(point.corner), kit.corner(point.corner).vdd, outputs[index]))
    results = {}
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) as pool:
        for condition in CONDITIONS:
            print(f"ramped level fitted to the {condition} slope on {len(tasks)} points")
            results[condition] = list(pool.map(_candidate, [task + (condition,) for task in tasks]))
    return gate, results


def above_everywhere(results):
    """Failed fits whose scan gave a misfit at every ramp time, and how many of them were all positive."""
    above = scanned = 0
    for result in results:
        miss = result.get("miss", "")
        if "(misfits " not in miss:
            continue
        values = miss.split("(misfits ")[1].split(" s/F)")[0].split(", ")
        if "none" in values:
            continue
        scanned += 1
        above += all(float(value) > 0 for value in values)
    return above, scanned


def text(gate, results, revision):
    figures = {"chosen": [record["ratio"] for record in gate["points"]]}
    misses = {}
    for condition in CONDITIONS:
        figures[condition] = []
        for record, result in zip(gate["points"], results[condition]):
            if "ceff" in result:
                figures[condition].append(result["ceff"] / record["direct"]["equivalent"] - 1)
            else:
                figures[condition].append(None)
                rule = result["miss"].split(":")[0]
                misses[(condition, rule)] = misses.get((condition, rule), 0) + 1

    def line(name, values):
        found = [value for value in values if value is not None]
        if not found:
            return f"| {name} | 0 | 0 | none | none |"
        passing = sum(abs(value) <= 0.05 for value in found)
        return (f"| {name} | {len(found)} | {passing} | {min(found) * 100:+.2f}% to {max(found) * 100:+.2f}% | "
                f"{median(found) * 100:+.2f}% |")

    def cell(value):
        return f"{value * 100:+.2f}%" if value is not None else "no Ceff"

    lines = [
        "# Ceff driver candidates",
        "",
        f"Generated by `{COMMAND}` at commit {revision}, on the {len(gate['points'])} points and equivalent "
        f"capacitors of `{gate['command']}` at commit {gate['commit']}.",
        "",
        "The chosen driver is the current source min(I, Idc(u)) with I and t0 fitted to the table's slew and "
        "delay at each trial capacitor. The candidates let the level rise in time: min(I r(t), Idc(u)), where "
        "r(t) rises linearly from 0 to 1 over a ramp time Tr from the source's start. Their three unknowns are "
        "fitted at each trial capacitor C to the table's slew and delay at C and to one more condition, the "
        "table's delay slope (the plan's candidate) or its slew slope, each taken over C +- 5% on the table "
        f"and on the source alike. The ramp time is scanned from 0 to {RAMP_SCAN[-1]:g} table slews for a sign "
        "change of the slope condition. Every Ceff is a charge balance up to the pin's 50% point, on the same "
        "pi model and against the same equivalent capacitors from the direct runs. The root's bracket is "
        "tried first at its lower end, the pi model's near C, and a fit that fails there ends the point, so "
        "the slopes below are those at near C.",
        "",
        "| driver model | points with Ceff | within 5% | range | median |",
        "|---|---|---|---|---|",
        line("level I with the DC limit (chosen)", figures["chosen"]),
        line("level rising over Tr, fitted to the delay slope", figures["delay"]),
        line("level rising over Tr, fitted to the slew slope", figures["slew"]),
        "",
    ]
    for (condition, rule), count in sorted(misses.items()):
        lines.append(f"With the {condition} slope, {count} points found no Ceff by the rule '{rule}'.")
    for condition in CONDITIONS:
        above, scanned = above_everywhere(results[condition])
        lines.append(f"Of the {scanned} {condition}-slope fits that scanned every ramp time without a sign change, "
                     f"{above} had the source's own slope above the table's at every ramp time.")
    lines += [
        "",
        "Points where any model misses 5% or finds no Ceff:",
        "",
        "| point | chosen | delay slope | slew slope |",
        "|---|---|---|---|",
    ]
    for index, record in enumerate(gate["points"]):
        values = [figures[name][index] for name in ("chosen",) + CONDITIONS]
        if any(value is None or abs(value) > 0.05 for value in values):
            lines.append(f"| {record['key']} | " + " | ".join(cell(value) for value in values) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    # Write the report again from the saved results of a run, with that run's commit
    if argv and argv[0] == "--saved":
        saved = json.loads(RESULTS.read_text())
        written = text(json.loads(GATE.read_text()), saved["results"], saved["commit"]).split("\n", 3)
        written[3:] = ["", f"The text was written again from the run's saved results by `{COMMAND} --saved` at "
                           f"commit {commit()}.", "", written[3].lstrip("\n")]
        _write("\n".join(written))
        print(f"wrote {REPORT} from {RESULTS}")
        return
    workers = int(argv[0]) if argv else None
    from ..runner import default_workers
    revision = commit()
    gate, results = study(workers or default_workers())
    RESULTS.write_text(json.dumps({"commit": revision, "results": results}, indent=1) + "\n")
    _write(text(gate, results, revision))
    print(f"wrote {REPORT} and {RESULTS}")


def _write(written):
    """The report, keeping the section that the split study on the resistive lines wrote into it."""
    from .ceff_split import HEADING
    kept = REPORT.read_text() if REPORT.is_file() else ""
    section = kept[kept.index(HEADING):] if HEADING in kept else ""
    REPORT.write_text(written.rstrip("\n") + "\n\n" + section if section else written)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
