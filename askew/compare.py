# ASKEW, OpenSTA and ngspice side by side on the gate points

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path
from statistics import median

from . import reduced, sta
from .characterise import edges
from .gate import worst
from .histograms import FIXTURE_CASE
from .written import WrittenLibrary

NANO = 1e-9
PICO = 1e-12
FIGURES = ("driver delay", "load delay", "load slew")
MODELS = ("ASKEW",) + sta.CALCULATORS


class CompareError(RuntimeError):
    pass


def side_state(text):
    """A state as the gate's JSON spells it (A2&!B1, or none) as levels."""
    if text in ("", "none"):
        return {}
    state = {}
    for term in text.split("&"):
        state[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return state


def tied_state(measured):
    """The side state that OpenSTA's netlist ties: the point's own, or an envelope group's slowest in the direct
    runs, the first of equals."""
    states = measured.get("states") or {}
    if len(states) <= 1:
        return measured["state"]
    best = None
    for state, delay in states.items():
        if best is None or delay > states[best]:
            best = state
    return best


def compare_point(record, library, prepared, calculators=sta.CALCULATORS):
    """OpenSTA's figures at one gate point, with the direct run's and ASKEW's beside them."""
    point = record["point"]
    corner, driver, pin, when, edge = point["corner"], point["driver"], point["pin"], point["when"], point["edge"]
    written = library.cell(corner, driver)
    arc = written.arc(pin, when)
    same = [each for each in written.arcs if each.pin == pin and each.sense == arc.sense]
    receivers = [f"{name.rpartition(':')[0]}/{name.rpartition(':')[2]}" for name in prepared.net.receivers]
    sides = side_state(tied_state(record["direct"]))
    script = sta.point_script(prepared.libraries, prepared.netlist, prepared.module, prepared.full_spef, pin,
                              written.output, sides, point["slew"], edges(arc.sense, edge), receivers,
                              calculators)
    name = record["key"].replace(":", "_").replace("/", "_").replace("[", "_").replace("]", "").replace("&", "_")
    output = sta.run(script, prepared.folder / "opensta", name.replace("!", "n"))
    # OpenSTA drops a net that holds inductors, so its dmp calculators print no pi model there
    # OpenSTA prints a pin without the SPEF's escapes, as the netlist's escaped identifier names it
    printed = [sta.unescaped(receiver) for receiver in receivers]
    found = sta.parse_point(output, calculators, arc.sense, edge, chooser(same, arc, edge, point["slew"]), printed,
                            output_pin=written.output, parasitics=not prepared.net.inductors)
    return {calculator: asdict(figures) for calculator, figures in found.items()}


def chooser(same, arc, edge, slew):
    """The report_dcalc block of an arc, among the written arcs of its pin and sense.

    report_dcalc does not print the when, and its order of the groups is not the file's, so blocks and written
    arcs are paired by the gap between the printed delay and the arc's delay table at the block's Ceff, the
    smallest gap first, each block and arc once. An envelope group and the state it follows there give nearly one
    delay, and the pairing still gives each its own block. Without Ceff the blocks cannot be told apart and the
    first is taken.
    """
    def choose(blocks):
        if not blocks:
            return -1
        if any(pi is None for *_, pi in blocks):
            return 0
        gaps = sorted((abs(each.delay(edge).at(slew, pi[3]) - delay), index, number)
                      for index, (_, _, delay, _, pi) in enumerate(blocks) for number, each in enumerate(same))
        taken_blocks, taken_arcs = set(), set()
        wanted = same.index(arc)
        for _, index, number in gaps:
            if index in taken_blocks or number in taken_arcs:
                continue
            if number == wanted:
                return index
            taken_blocks.add(index)
            taken_arcs.add(number)
        return -1
    return choose


def errors(record, figures):
    """Relative errors against the direct run: driver delay, then each load's delay and slew; a driver delay that
    the model did not give is None."""
    measured = record["direct"]
    delay = figures["delay"]
    found = [("driver delay", None if delay is None else delay / (measured["delay"] * NANO) - 1)]
    for (delay, slew), (reference_delay, reference_slew) in zip(figures["loads"], measured["loads"]):
        found.append(("load delay", delay / (reference_delay * NANO) - 1))
        found.append(("load slew", slew / (reference_slew * NANO) - 1))
    return found


def askew_figures(record):
    model = record["model"]
    return {"delay": model["delay"], "loads": [(load["delay"], load["slew"]) for load in model["loads"]]}


def run(gate_path, out, workers, calculators=sta.CALCULATORS, keys=None):
    """Every judged point of a gate run through OpenSTA, or those of keys; a point that cannot be compared is a
    failure."""
    data = json.loads(Path(gate_path).read_text())
    library = WrittenLibrary()
    if keys is not None:
        missing = sorted(set(keys) - {record["key"] for record in data["points"]})
        if missing:
            raise CompareError(f"{len(missing)} points to compare are not in {gate_path} (first {missing[0]})")
        data["points"] = [record for record in data["points"] if record["key"] in keys]
    records = [record for record in data["points"] if record["model"] and record["model"]["loads"]
               and record["direct"]]
    skipped = [record["key"] for record in data["points"] if record not in records]

    # Write each case's netlist and SPEF once, before the runs read them in parallel
    prepared = {}
    for record in records:
        point = record["point"]
        key = (point["corner"], point["case"], point["driver"])
        if key not in prepared:
            prepared[key] = reduced.prepare(point["case"], point["driver"], corner=point["corner"], out=out,
                                            libraries=library.folder)

    def one(record):
        point = record["point"]
        try:
            return record, compare_point(record, library, prepared[(point["corner"], point["case"], point["driver"])],
                                         calculators), None
        except (sta.StaError, reduced.ReducedError, ValueError, KeyError) as error:
            return record, None, f"{record['key']}: {error}"

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, records))
    return data, results, skipped


def summarise(results):
    """Errors of each model by (driver, corner, edge, figure), and how often ASKEW is the closer."""
    table, closer = {}, {}
    for record, found, failure in results:
        if failure:
            continue
        point = record["point"]
        group = (point["driver"], point["corner"], point["edge"])
        ours = errors(record, askew_figures(record))
        for key, value in ours:
            if value is not None:
                table.setdefault(group + (key, "ASKEW"), []).append((record["key"], value))
        for calculator, figures in found.items():
            theirs = errors(record, figures)
            for (key, value), (_, mine) in zip(theirs, ours):
                table.setdefault(group + (key, calculator), []).append((record["key"], value))
                if mine is None:
                    continue
                tally = closer.setdefault((key, calculator), [0, 0])
                tally[0] += abs(mine) < abs(value)
                tally[1] += 1
    return table, closer


def report_text(data, results, skipped, command, revision):
    table, closer = summarise(results)
    failures = [failure for _, _, failure in results if failure]
    compared = len(results) - len(failures)
    groups = sorted({key[:3] for key in table})
    lines = [
        "# ASKEW, OpenSTA and ngspice",
        "",
        f"Generated by `{command}` at commit {revision}, on the points and direct runs of `{data['command']}` at "
        f"commit {data['commit']}.",
        "",
        "At every point of the gate run, OpenSTA 3.1.0 reads ASKEW's Liberty for the corner, a "
        "Verilog netlist of the driver and its receivers, and the case's full `*D_NET`. The input slew is set "
        "on the driver's input and the side inputs are held by `set_case_analysis` at the state that the "
        "direct run took. For each calculator, `report_dcalc -digits 6` gives the pi model and Ceff where the "
        "calculator prints them, and `report_checks -unconstrained -fields {slew cap input_pins} -digits 6` through each "
        "receiver gives the driver delay and slew, and each receiver's arrival (its load delay) and slew. "
        "Every error is against the direct run of the same point into the full net with every receiver at "
        "transistor level. Note that OpenSTA 3.1.0 drops a `*D_NET` that holds `*INDUC`, so on "
        "`rlc_metal2_1mm` it sees the receiver's pin alone.",
        "",
        f"{compared} of {len(results)} points were compared ({len(skipped)} points of the list have no ASKEW "
        f"load figures and were not run).",
        "",
        "## Share of figures where ASKEW is closer than the calculator",
        "",
        "| figure | " + " | ".join(sta.CALCULATORS) + " |",
        "|---|" + "---|" * len(sta.CALCULATORS),
    ]
    for figure in FIGURES:
        cells = []
        for calculator in sta.CALCULATORS:
            won, count = closer.get((figure, calculator), (0, 0))
            cells.append(f"{won / count:.0%} of {count}" if count else "none")
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    for figure in FIGURES:
        lines += ["", f"## {figure.capitalize()}", "", "Each cell gives the median and the worst error.", "",
                  "| driver | corner | edge | " + " | ".join(MODELS) + " |", "|---|---|---|" + "---|" * len(MODELS)]
        for group in groups:
            cells = []
            for model in MODELS:
                entries = table.get(group + (figure, model), [])
                if entries:
                    cells.append(f"{median(value for _, value in entries) * 100:+.2f}%, "
                                 f"{worst(entries)[1] * 100:+.2f}%")
                else:
                    cells.append("none")
            lines.append(f"| {' | '.join(group)} | " + " | ".join(cells) + " |")
    # Ceff of the dmp calculators against the equivalent capacitor
    ceffs = {}
    for record, found, failure in results:
        if failure or record["direct"].get("equivalent") is None:
            continue
        group = tuple(record["point"][key] for key in ("driver", "corner", "edge"))
        equivalent = record["direct"]["equivalent"]
        if record["model"]["ceff"] is not None:
            ceffs.setdefault(group + ("ASKEW",), []).append((record["key"], record["model"]["ceff"] / equivalent - 1))
        for calculator in sta.CEFF_CALCULATORS:
            if found.get(calculator, {}).get("ceff") is not None:
                ceffs.setdefault(group + (calculator,), []).append(
                    (record["key"], found[calculator]["ceff"] / equivalent - 1))
    columns = ("ASKEW",) + sta.CEFF_CALCULATORS
    lines += ["", "## Ceff", "", "Ceff against the equivalent capacitor of the direct runs, median and worst. "
              "OpenSTA loads each receiver with its Liberty `capacitance`, ASKEW with its `receiver_capacitance1`. "
              "The RLC case has no OpenSTA Ceff.", "",
              "| driver | corner | edge | " + " | ".join(columns) + " |", "|---|---|---|" + "---|" * len(columns)]
    for group in groups:
        cells = []
        for column in columns:
            entries = ceffs.get(group + (column,), [])
            cells.append(f"{median(v for _, v in entries) * 100:+.2f}%, {worst(entries)[1] * 100:+.2f}%"
                         if entries else "none")
        lines.append(f"| {' | '.join(group)} | " + " | ".join(cells) + " |")
    # The routed fixture's nets on their own, by corner
    corners = sorted({group[1] for group in groups})
    lines += ["", "## Fixture nets", "", "The same errors on the nets of the routed fixture alone, median and worst, "
              "by corner. arnoldi and prima print no Ceff.", "", "| corner | figure | " + " | ".join(MODELS) + " |",
              "|---|---|" + "---|" * len(MODELS)]
    for corner in corners:
        for figure in ("Ceff",) + FIGURES:
            cells = []
            for model in MODELS:
                if figure == "Ceff":
                    entries = [entry for group in groups if group[1] == corner
                               for entry in ceffs.get(group + (model,), []) if FIXTURE_CASE.search(entry[0])]
                else:
                    entries = [entry for group in groups if group[1] == corner
                               for entry in table.get(group + (figure, model), []) if FIXTURE_CASE.search(entry[0])]
                cells.append(f"{median(v for _, v in entries) * 100:+.2f}%, {worst(entries)[1] * 100:+.2f}%"
                             if entries else "none")
            lines.append(f"| {corner} | {figure} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "## Points that could not be compared", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"
