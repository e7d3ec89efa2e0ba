# askew command

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from .cases import CaseError
from .characterise import CharacterisationError
from .kit import DEFAULT_CORNER, Kit, KitError
from .lanczos import Breakdown, SingularMatrix
from .liberty import LibertyError
from .mna import MnaError
from .mapping import MappingError
from .ngspice import SpiceError
from .pending import PendingError
from .project import ROOT, ProjectError, required, shown
from .drive import GateError
from .written import WrittenError
from .gate import ReportError
from .reduced import ReducedError
from .record import RecordError
from .compare import CompareError
from .receivers import ReceiverError
from .spef import SpefError

DRIVERS = ["sg13g2_buf_8", "sg13g2_inv_2", "sg13g2_a21oi_2", "sg13g2_nor3_1", "sg13g2_mux2_2", "sg13g2_xnor2_1"]
MAPPING_CELLS = ["sg13g2_nand2_1", "sg13g2_nor2_1"]
CELLS = DRIVERS + MAPPING_CELLS
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
REPORTS = Path("build/reports")


def summary_path(corner, folder=REPORTS):
    return Path(folder) / f"characterisation_{corner}.json"
BENCH_SLEWS = [0.0186, 0.174, 0.6408, 2.5074]
BENCH_LOADS = [0.001, 0.078, 0.36]


OUTSIDE_GIT = "none (run outside a git checkout)"


def commit(root=ROOT):
    """The commit that runs, for the line that names it ("at commit ..."), and whether the tree was changed.

    Git is asked in the project's root, so that a run from any folder names the commit of the code that runs.
    """
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                              check=True, cwd=root).stdout.strip()
        # The reports are what a run writes, so they do not make the tree dirty
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"],
                               capture_output=True, text=True, check=True, cwd=root).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return OUTSIDE_GIT
    return f"{head} with uncommitted changes" if dirty else head


def table_label(pin, when, edge):
    """A table by pin, compact when and output edge (B1[A1&!A2] rise)."""
    condition = f"[{when.replace(' ', '').replace('*', '&').strip('()')}]" if when else ""
    return f"{pin}{condition} {edge}"


def limits():
    from .refine import HALVINGS, LIMIT_ABS, LIMIT_PCT

    return {"pct": LIMIT_PCT, "abs_ps": LIMIT_ABS * 1e3, "halvings": HALVINGS}


def _write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def characterise_corner(corner, cells, out, run, cache, workers, summary=None):
    summary = summary or summary_path(corner)
    from .characterise import characterise
    from .liberty import write_cell
    from .runner import Runner

    kit = Kit()
    kit.corner(corner)
    kit.check_cells(cells)
    command = f"askew characterise --corner {corner} --cells {' '.join(cells)}"
    # The commit that runs, taken before the run, as a long run outlasts edits to the tree
    revision = commit()
    print(f"characterising {', '.join(cells)} at {corner}")
    start = time.perf_counter()
    with Runner(kit, folder=run, cache_folder=cache, workers=workers) as runner:
        models = characterise(kit, corner, cells, runner)
        stats = {"simulated": runner.simulated, "retried": runner.retried, "cache_hits": runner.hits,
                 "loads": runner.loads,
                 "sim_seconds": runner.sim_seconds,
                 "workers": runner.workers, "ngspice": runner.version, "limits": limits()}
    stats["wall_seconds"] = time.perf_counter() - start

    written = {}
    for name, model in models.items():
        path = write_cell(model, Path(out) / corner, command)
        tables = {}
        for arc in model.arcs:
            for edge, table in arc.tables.items():
                tables[table_label(arc.pin, arc.when, edge)] = {
                    "grid": [len(table.slews), len(table.loads)],
                    "kit_grid": list(table.kit_grid),
                    "checks": table.checks,
                    "unresolved": [{"cell": list(key), "ratio": ratio} for key, ratio in table.unresolved.items()],
                }
        left_out = [table_label(arc.pin, arc.when, "").strip() for arc in model.arcs if arc.unresolved]
        written[name] = {"liberty": str(path) if path else None, "points": model.points, "tables": tables,
                         "left_out": left_out, "simulated": model.simulated, "sim_seconds": model.sim_seconds}
        print(f"  wrote {path}" if path else f"  left out {name}: every arc misses the centre check")
        for label in left_out:
            print(f"  left out {name} {label}: its tables still miss the centre check")
    # Keep the run before this one, so a report can set a cold cache beside a warm one, and the grids of a
    # run under other limits, so it can show what the change of check cost
    runs, previous = [stats], None
    if Path(summary).is_file():
        earlier = json.loads(Path(summary).read_text())
        if earlier.get("command") == command:
            runs = earlier["runs"][-1:] + runs
            previous = earlier.get("previous")
            if earlier.get("limits") != limits():
                previous = {"commit": earlier["commit"], "limits": earlier.get("limits"),
                            "grids": {cell: {name: table["grid"] for name, table in data["tables"].items()}
                                      for cell, data in earlier["cells"].items()}}
    _write_json(summary, {"command": command, "commit": revision, "corner": corner, "cells": written,
                          "ngspice": stats["ngspice"], "runs": runs, "limits": limits(), "previous": previous})
    print(f"{stats['simulated']} points simulated ({stats['retried']} on their second deck), "
          f"{stats['cache_hits']} from the cache, "
          f"{stats['wall_seconds']:.1f} s")


def bench(corner, cell, run, summary):
    from .bench import session_against_batch

    print(f"session against ngspice -b on {cell} at {corner}")
    result = session_against_batch(Kit(), corner, cell, BENCH_SLEWS, BENCH_LOADS, Path(run).resolve() / "bench")
    result["command"] = f"askew bench --corner {corner} --cell {cell}"
    result["commit"] = commit()
    _write_json(summary, result)


def report(summaries, bench_summary, out, ci=None):
    from .report import characterisation_report

    runs = [json.loads(Path(path).read_text()) for path in summaries]
    if not runs:
        raise CharacterisationError("no characterisation summary to report; characterise first")
    text = characterisation_report(runs, json.loads(Path(bench_summary).read_text()),
                                   [json.loads(Path(path).read_text()) for path in ci] if ci else None)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"wrote {out}")


def reduce_case(case, order, expansion_hz, exact, outputs=None):
    import math
    from fractions import Fraction

    from . import cases, lanczos

    net, termination = cases.load(case)
    system = cases.assemble_case(net, termination)
    source = "a Norton source" if termination else "a voltage source"
    s0 = Fraction(2 * math.pi * expansion_hz) if expansion_hz else Fraction(0)
    print(f"{case}: net {net.name}, {len(net.nodes)} nodes, {system.size} unknowns, driven by {source} "
          f"at {net.driver}, {'exact' if exact else 'float'} arithmetic, s0 = {float(s0):.6g}")
    flagged = False
    for output in outputs or net.receivers:
        model = lanczos.reduce(system, output, order, s0 if exact else float(s0), exact=exact)
        poles, residues, direct = model.poles_residues()
        print(f"\n{output}: {model.ending}")
        print("  moments: " + " ".join(f"{float(value):.6e}" for value in model.moments(2 * model.order)))
        print("  pole                                   residue")
        for pole, residue in sorted(zip(poles, residues), key=lambda pair: abs(pair[0])):
            print(f"  {pole.real:+.6e} {pole.imag:+.6e}j  {residue.real:+.6e} {residue.imag:+.6e}j")
        if abs(direct) > 0:
            print(f"  direct term {direct.real:+.6e}")
        for flag in model.flags:
            print(f"  flag: {flag}")
        flagged = flagged or bool(model.flags)
    return flagged


def write_reduced(case, driver, corner, out, exact):
    from . import reduced

    prepared = reduced.prepare(case, driver, corner=corner, out=out, exact=exact)
    reduction = prepared.reduction
    femto, pico = 1e-15, 1e-12
    print(f"{prepared.case} driven by {driver} at {corner}: {len(prepared.net.nodes)} nodes, "
          f"receivers {', '.join(f'{pin} ({cell.name})' for pin, cell in prepared.receivers.items())}")
    y = [float(value) for value in reduction.admittance]
    print(f"  y0 {y[0]:.6g} S, y1 {y[1] / femto:.6g} fF, y2 {y[2] / (femto * pico):.6g} fF ps, "
          f"y3 {y[3] / (femto * pico**2):.6g} fF ps^2, y4 {y[4] / (femto * pico**3):.6g} fF ps^3 ({reduction.ending})")
    for pin, delay in reduction.elmore.items():
        print(f"  Elmore delay to {pin}: {float(delay) / pico:.6g} ps")
    print(f"  wrote {prepared.full_spef} and {prepared.netlist}")
    if reduction.pi is None:
        print(f"miss: {prepared.case}: pi model invalid, {reduction.invalid}; no *R_NET written", file=sys.stderr)
        return 1
    pi = reduction.pi
    kind = "lumped, " if pi.lumped else ""
    print(f"  pi model ({kind}near C, R, far C): {float(pi.near) / femto:.6g} fF, {float(pi.resistance):.6g} ohm, "
          f"{float(pi.far) / femto:.6g} fF")
    print(f"  wrote {prepared.reduced_spef}")
    return 0


def cmd_reduce(args):
    if args.driver:
        return write_reduced(args.case, args.driver, args.corner, args.out, args.exact)
    reduce_case(args.case, args.order, args.expand_at, args.exact, args.output)
    return 0


def cmd_pending_arcs(args):
    from .pending import main_arcs

    required(args.pending, "the pending list", "name another with --pending")
    return main_arcs(args.summary or sorted(REPORTS.glob("characterisation_*.json")), args.pending)


def cmd_map(args):
    from .mapping import check_corner

    required(args.libs, "the folder of the written libraries", "name another with --libs")
    for corner in args.corners:
        used = check_corner(corner, libraries=args.libs)
        for top, counts in used.items():
            cells = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
            print(f"{corner} {top}: {cells}")
    return 0


def cmd_characterise(args):
    characterise_corner(args.corner, args.cells, args.out, args.run, None if args.no_cache else args.cache,
                        args.workers, args.summary)


def cmd_bench(args):
    bench(args.corner, args.cell, args.run, args.summary)


def cmd_report(args):
    if args.gates:
        return gate_reports(args.gates_folder, args.reports)
    report(args.characterisation or sorted(REPORTS.glob("characterisation_*.json")), args.bench, args.out, args.ci)


def gate_reports(folder, out):
    from . import histograms

    ceff = histograms.read_gate(Path(folder) / "ceff.json")
    loads = histograms.read_gate(Path(folder) / "loads.json")
    revision = commit()
    corners = sorted({point["point"]["corner"] for point in ceff["points"] + loads["points"]})
    Path(out).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = Path(out) / f"{corner}.md"
        path.write_text(histograms.corner_report(corner, ceff, loads, revision))
        picture = histograms.plot(corner, ceff, loads, folder)
        print(f"wrote {path} and {picture}")
    print(histograms.misses_text([ceff, loads]))


def cmd_misses(args):
    from . import histograms

    required(Path(args.folder) / "ceff.json", "the last gate run's", "run askew gate first, or name its folder with "
             "--folder")
    print(histograms.misses_text([histograms.read_gate(Path(args.folder) / f"{name}.json")
                                  for name in ("ceff", "loads")]))


def cmd_characterise_all(args):
    for corner in args.corners:
        characterise_corner(corner, args.cells, args.out, args.run, None if args.no_cache else args.cache,
                            args.workers)
    bench(DEFAULT_CORNER, "sg13g2_inv_2", args.run, args.bench)
    report([summary_path(corner) for corner in args.corners], args.bench, args.report)


def cmd_run(args):
    """Every case with every driver at one corner from the written library: reduced SPEF, Ceff and load figures."""
    from . import drive, reduced
    from .cases import FOLDER as CASES
    from .points import SETUP_ERRORS, model_points
    from .pending import read_rows
    from .runner import Progress, Runner
    from .written import WrittenLibrary

    kit = Kit()
    kit.check_cells(args.drivers)
    written_inputs(args)
    revision = commit()
    rows = read_rows(args.pending)
    library = WrittenLibrary(args.libs)
    names = args.cases or sorted(path.stem for path in Path(CASES).glob("*.spef"))
    if not names:
        raise GateError(f"no case in {CASES}")

    # Set up every point; a net refused or beyond a driver's max_capacitance is skipped with its reason
    plans, items, skipped = [], [], []
    counter = Progress(len(names), label="cases set up with every driver")
    for name in names:
        for driver in args.drivers:
            if f"reduce:{name}" in rows:
                skipped.append((name, driver, f"refused: it stands in {shown(args.pending)} as reduce:{name}"))
                continue
            prepared = reduced.prepare(name, driver, corner=args.corner, out=args.out, libraries=args.libs)
            if prepared.reduction.pi is None:
                skipped.append((name, driver, f"refused: its pi model is invalid ({prepared.reduction.invalid})"))
                continue
            points = drive.drive_points(library, args.corner, driver, name, args.slews)
            try:
                found = [drive.setting(kit, library, point, prepared.net) for point in points]
            except GateError as error:
                if "max_capacitance" not in str(error):
                    raise
                skipped.append((name, driver, "beyond the driver's max_capacitance"))
                continue
            except SETUP_ERRORS as error:
                raise GateError(str(error)) from error
            plans.append((prepared, points, len(items)))
            items += found
        counter.advance()
    print(f"{len(plans)} nets with a driver at {args.corner}, {len(items)} points; {len(skipped)} skipped")

    with Runner(kit, folder=args.run, cache_folder=None if args.no_cache else args.cache,
                workers=args.workers) as runner:
        models = model_points(kit, items, runner, runner.workers)

    # One table a net and driver, and an index of them all
    lines = [f"# Generated by askew.cli (askew run --corner {args.corner}) at commit {revision}",
             f"# every case with every driver at {args.corner}; ceff.txt and the reduced SPEF in CASE/DRIVER",
             f"# {'case':<22} {'driver':<16} result"]
    for prepared, points, first in plans:
        command = f"askew drive {prepared.case} --driver {prepared.driver.name} --corner {args.corner}"
        path = prepared.folder / "ceff.txt"
        path.write_text(drive.drive_table(points, models[first:first + len(points)], rows, command, revision))
        lines.append(f"  {prepared.case:<22} {prepared.driver.name:<16} {len(points)} points in {path}")
    for name, driver, reason in skipped:
        lines.append(f"  {name:<22} {driver:<16} skipped, {reason}")
    index = Path(args.out) / args.corner / "run.txt"
    index.write_text("\n".join(lines) + "\n")
    print(index.read_text(), end="")
    return 0


def reached_pins(paths, written):
    """Cell to input pins that the nets of the SPEF files reach, for the cells that are not written in full."""
    from . import spef

    found = {}
    for path in paths:
        for net in spef.read(path).nets.values():
            for name in net.receivers:
                cell = net.pins[name].cell
                if cell is None:
                    raise ReceiverError(f"{path}: net {net.name} reaches port {name}, which has no cell")
                if cell not in written:
                    found.setdefault(cell, set()).add(name.rpartition(":")[2])
    return {cell: sorted(pins) for cell, pins in sorted(found.items())}


def cmd_receivers(args):
    from .receivers import characterise_receivers, write_receivers
    from .runner import Runner

    kit = Kit()
    revision = commit()
    # Every input pin of each cell that the nets reach, so that a design's netlist finds all of them
    pins = reached_pins(args.spef, set(CELLS))
    command = f"askew receivers --spef {' '.join(shown(path) for path in args.spef)}"
    print(f"receiver models of every input pin of {len(pins)} cells, which the nets reach at "
          f"{sum(len(each) for each in pins.values())} pins")
    with Runner(kit, folder=args.run, cache_folder=None if args.no_cache else args.cache,
                workers=args.workers) as runner:
        for corner in args.corners:
            models = characterise_receivers(kit, corner, list(pins), runner)
            for model in models.values():
                print(f"  wrote {write_receivers(model, Path(args.out) / corner, command)}")
    print(f"at commit {revision}")
    return 0


def cmd_windows(args):
    from .runner import Runner
    from .windows import characterise_windows, windows_text
    from .written import WINDOWS

    kit = Kit()
    revision = commit()
    command = f"askew windows --lib {shown(Path(args.lib))}"
    with Runner(kit, folder=args.run, cache_folder=None if args.no_cache else args.cache,
                workers=args.workers) as runner:
        for corner in args.corners:
            rows = characterise_windows(kit, corner, args.lib, runner)
            path = Path(args.out) / corner / WINDOWS
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(windows_text(rows, command, revision))
            print(f"  wrote {path} ({len(rows)} rows)")
    print(f"at commit {revision}")
    return 0


RECORD_STEPS = ("record", "key", "claims", "sample")


def cmd_gate(args):
    if set(args.names) & set(RECORD_STEPS):
        if not set(args.names) <= set(RECORD_STEPS):
            raise GateError(f"askew gate takes {', '.join(RECORD_STEPS)} apart from ceff and loads")
        return record_gate(args)
    return list_gate(args)


def gate_facts(name, command, revision, **more):
    from . import gate

    return {"command": command, "gate": name, "commit": revision, "bound": gate.BOUND, **more}


def write_gate(name, outcomes, verdict, facts, folder, report):
    from . import gate

    out = Path(folder) / f"{name}.json"
    gate.write_json(out, outcomes, verdict, facts)
    out.with_suffix(".md").write_text(report(json.loads(out.read_text())))
    for problem in verdict.problems:
        print(f"{name} gate: {problem}")
    held = sum(claim.held for claim in verdict.claims)
    print(f"{name} gate: {sum(verdict.judged.values())} of {len(outcomes)} points judged, {held} of "
          f"{len(verdict.claims)} claims held, {len(verdict.misses)} figures missed at points, "
          f"{len(verdict.problems)} problems; wrote {out} and {out.with_suffix('.md')}")
    return verdict.passed


def list_gate(args):
    """Each named gate judged on its own list, run afresh."""
    from . import gate
    from .points import run_points
    from .drive import read_points
    from .pending import read_rows
    from .runner import Runner
    from .written import WrittenLibrary

    kit = Kit()
    written_inputs(args)
    revision = commit()
    gates = {"ceff": (args.ceff_list, gate.report_text), "loads": (args.loads_list, gate.loads_report_text)}
    for name in args.names:
        required(gates[name][0], f"the {name} gate list", f"name another with --{name}-list")
    library = WrittenLibrary(args.libs)
    lists = {name: read_points(gates[name][0]) for name in args.names}
    union = {}
    for points in lists.values():
        for point in points:
            union.setdefault(point.key, point)
    rows = read_rows(args.pending)
    print(f"gates {', '.join(args.names)}: {len(union)} points")
    start = time.perf_counter()
    with Runner(kit, folder=args.run, cache_folder=None if args.no_cache else args.cache,
                workers=args.workers) as runner:
        outcomes = run_points(kit, library, list(union.values()), runner, workers=runner.workers)
        stats = {"simulated": runner.simulated, "cache_hits": runner.hits, "sim_seconds": runner.sim_seconds,
                 "workers": runner.workers, "ngspice": runner.version}
    stats["wall_seconds"] = time.perf_counter() - start
    found = {outcome.point.key: outcome for outcome in outcomes}

    failed = []
    for name in args.names:
        path, report = gates[name]
        chosen = [found[point.key] for point in lists[name]]
        verdict = gate.judge(chosen, rows, library.arcs(), name, gate.transition_limits(library, lists[name]))
        facts = gate_facts(name, f"askew gate {' '.join(args.names)}", revision, list=shown(path),
                           points_run=len(union), **stats)
        if not write_gate(name, chosen, verdict, facts, args.out, report):
            failed.append(name)
    print(f"{stats['simulated']} runs simulated, {stats['cache_hits']} from the cache, {stats['wall_seconds']:.1f} s")
    print(f"GATES FAIL ({', '.join(failed)})" if failed else "GATES PASS")
    return 1 if failed else 0


def digests_now(args, kit, library, runner):
    """The points of the whole lists with their settings, their digests by point key, and the key's parts."""
    from . import record
    from .points import settings_of

    points, texts = record.gate_lists(library, (args.ceff_list, args.loads_list))
    print(f"{len(points)} points on the gate lists and the whole fixture list")
    prepared = settings_of(kit, library, points)
    by_index = record.point_digests(kit, prepared[0], runner.version)
    digests = {point.key: by_index.get(index, "") for index, point in enumerate(points)}
    return points, prepared, digests, record.parts(texts, digests, libraries=Path(args.libs).absolute())


def renew_record(args, kit, library, revision):
    """make gates: run the points whose runs changed, the model at every point, and write the record."""
    from . import record
    from .points import run_points
    from .runner import Runner

    start = time.perf_counter()
    old = None
    if not args.fresh and Path(args.record).is_file():
        old = record.read(args.record)
    with Runner(kit, folder=args.run, cache_folder=None if args.no_cache else args.cache,
                workers=args.workers) as runner:
        points, prepared, digests, found = digests_now(args, kit, library, runner)
        reuse = {}
        for index, point in enumerate(points):
            row = old.rows.get(point.key, (0, None))[1] if old else None
            if row and digests[point.key] and row["digest"] == digests[point.key] and not row["error"]:
                outcome = record.outcome_of(point, row)
                if outcome.direct is not None and outcome.direct.equivalent is not None:
                    reuse[index] = outcome.direct
        print(f"{len(reuse)} points keep their recorded runs into the full net, {len(points) - len(reuse)} are run "
              "again; the model and the searches for the equivalent capacitor run at every point")
        outcomes = run_points(kit, library, points, runner, workers=runner.workers, reuse=reuse, prepared=prepared)
        run = {"points": len(points), "renewed": len(points) - len(reuse), "simulated": runner.simulated,
               "cache_hits": runner.hits, "sim_seconds": round(runner.sim_seconds),
               "wall_seconds": round(time.perf_counter() - start), "workers": runner.workers}
    size = record.write(args.record, outcomes, digests, found, revision, run)
    print(f"wrote {args.record} ({size} bytes, key {record.key_of(found)}): {run['renewed']} points run again, "
          f"{run['simulated']} runs simulated, {run['cache_hits']} from the cache, {run['wall_seconds']} s on "
          f"{run['workers']} workers")


def judge_record(args, library, rows, revision):
    """The claims on the record: every rule of the gates, and the reports of each gate and the fixture nets."""
    from . import gate, histograms, record
    from .gatelist import own_points

    start = time.perf_counter()
    saved = record.read(args.record)
    points, _ = record.gate_lists(library, (args.ceff_list, args.loads_list))
    outcomes = record.outcomes(saved, points)
    print(f"claims: {len(outcomes)} points of the lists read from {shown(args.record)}, "
          f"{time.perf_counter() - start:.0f} s")
    listed = {point.key for point in points}
    stale = sorted(key for key in saved.rows if key not in listed)
    facts = {"record": shown(args.record), "record_commit": saved.revision, "key": saved.key,
             "record_run": saved.run}
    command = "askew gate claims"
    passed = True
    limits = gate.transition_limits(library, points)
    if args.before_resistive:
        facts["before"] = before_resistive(library, points, outcomes, rows, limits)
    for name, report in (("ceff", gate.report_text), ("loads", gate.loads_report_text)):
        print(f"claims: judging the {name} gate on {len(outcomes)} points, {time.perf_counter() - start:.0f} s")
        verdict = gate.judge(outcomes, rows, library.arcs(), name, limits)
        verdict.problems += [f"{key} has a row in the record but is on no list" for key in stale]
        passed &= write_gate(name, outcomes, verdict, gate_facts(name, command, revision, **facts), args.out, report)
    whole = {point.key for point in own_points(library)[0]}
    fixture = [outcome for outcome in outcomes if outcome.point.key in whole]
    print(f"claims: measuring the fixture nets' {len(fixture)} points, {time.perf_counter() - start:.0f} s")
    verdict = gate.judge(fixture, rows, library.arcs(), "fixture", limits)
    write_gate("fixture", fixture, verdict, gate_facts("fixture", command, revision, **facts), args.out,
               histograms.fixture_report)
    return passed


def before_resistive(library, points, outcomes, rows, limits):
    """Claims held by corner and kind on the record, over the lists as they stood before the resistive-line
    places and the points of their draw (with the whole fixture list), and over all the points now."""
    from . import gate, gatelist

    earlier = {point.key for point in gatelist.points(library, resistive=False) + gatelist.own_points(library)[0]}
    listed = {point.key for point in points}
    missing = sorted(earlier - listed)
    if missing:
        raise RecordError(f"{len(missing)} points of the earlier lists are not on the lists (first {missing[0]})")
    found = {}
    for name, chosen in (("before", [outcome for outcome in outcomes if outcome.point.key in earlier]),
                         ("after", outcomes)):
        verdict = gate.judge(chosen, rows, library.arcs(), "sample", limits)
        if verdict.problems:
            raise RecordError(f"the claims {name} the resistive-line places: {verdict.problems[0]}")
        counts = gate.claim_counts([gate.claim_record(claim) for claim in verdict.claims])
        found[name] = {"points": len(chosen),
                       "counts": [[corner, kind, held, left] for (corner, kind), (held, left) in sorted(counts.items())]}
    return found


def sample_gate(args, kit, library, rows, revision):
    """The sample afresh, its every figure against the record and each written claim's against its bound."""
    from . import gate, record
    from .points import run_points
    from .drive import read_points
    from .runner import Runner

    saved = record.read(args.record)
    sample = read_points(required(args.sample_list, "the sample list", "name another with --sample-list"))
    print(f"sample: {len(sample)} points of {shown(args.sample_list)} run afresh")
    start = time.perf_counter()
    with Runner(kit, folder=args.run, cache_folder=None if args.no_cache else args.cache,
                workers=args.workers) as runner:
        outcomes = run_points(kit, library, sample, runner, workers=runner.workers)
        stats = {"simulated": runner.simulated, "cache_hits": runner.hits, "sim_seconds": runner.sim_seconds,
                 "workers": runner.workers, "ngspice": runner.version}
    stats["wall_seconds"] = time.perf_counter() - start
    limits = gate.transition_limits(library, sample)
    problems = record.sample_problems(outcomes, saved, rows, limits)
    verdict = gate.judge(outcomes, rows, library.arcs(), "sample", limits)
    verdict.problems = problems
    out = Path(args.out) / "sample.json"
    gate.write_json(out, outcomes, verdict, gate_facts("sample", "askew gate sample", revision,
                                                        list=shown(args.sample_list), key=saved.key,
                                                        tolerance=record.HOST_TOLERANCE, **stats))
    for problem in problems:
        print(f"sample: {problem}")
    print(f"sample: {len(outcomes)} points, {len(problems)} problems, {stats['simulated']} runs simulated, "
          f"{stats['cache_hits']} from the cache, {stats['wall_seconds']:.1f} s; wrote {out}")
    return not problems


def record_gate(args):
    """make gates (record), and CI's three steps on the record: key, claims and sample."""
    from . import record
    from .pending import read_rows
    from .runner import Runner
    from .written import WrittenLibrary

    kit = Kit()
    written_inputs(args)
    if set(args.names) & {"record", "key", "claims"}:
        required(args.ceff_list, "the ceff gate list", "name another with --ceff-list")
        required(args.loads_list, "the loads gate list", "name another with --loads-list")
    if set(args.names) & {"key", "claims", "sample"}:
        required(args.record, "the record", "run make gates, or name another with --record")
    revision = commit()
    library = WrittenLibrary(args.libs)
    rows = read_rows(args.pending)
    failed = []
    if "record" in args.names:
        renew_record(args, kit, library, revision)
    if "key" in args.names:
        saved = record.read(args.record)
        with Runner(kit, folder=args.run, cache_folder=None, workers=1) as runner:
            _, _, digests, found = digests_now(args, kit, library, runner)
        problems = record.key_problems(saved, found, digests)
        for problem in problems:
            print(f"key: {problem}")
        print(f"key: the record's key {saved.key} {'is not' if problems else 'is'} the checkout's")
        if problems:
            failed.append("key")
    if ("claims" in args.names or "record" in args.names) and not judge_record(args, library, rows, revision):
        failed.append("claims")
    if "sample" in args.names and not sample_gate(args, kit, library, rows, revision):
        failed.append("sample")
    print(f"GATES FAIL ({', '.join(failed)})" if failed else "GATES PASS")
    return 1 if failed else 0


def cmd_compare(args):
    from . import compare
    from .runner import default_workers

    revision = commit()
    command = "askew compare"
    keys = None
    if args.list:
        from .drive import read_points

        keys = {point.key for point in read_points(args.list)}
    data, results, skipped = compare.run(args.gate, args.out, args.workers or default_workers(), keys=keys)
    failures = [failure for _, _, failure in results if failure]
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(compare.report_text(data, results, skipped, command, revision))
    path.with_suffix(".json").write_text(json.dumps(
        {"command": command, "commit": revision, "gate": data["command"], "gate_commit": data["commit"],
         "points": [{"key": record["key"], "figures": found, "failure": failure}
                    for record, found, failure in results]}, indent=1) + "\n")
    for failure in failures:
        print(f"compare: {failure}")
    print(f"{len(results) - len(failures)} of {len(results)} points compared; wrote {path}")
    return 1 if failures else 0


def cmd_drive(args):
    from . import cases, drive, reduced
    from .points import SETUP_ERRORS, model_points
    from .pending import read_rows
    from .runner import Runner
    from .written import WrittenLibrary

    kit = Kit()
    kit.check_cells([args.driver])
    written_inputs(args)
    revision = commit()
    rows = read_rows(args.pending)

    # A net whose own model failed is refused before anything is written for it
    name = cases.case_name(args.case, args.net)
    if f"reduce:{name}" in rows:
        raise GateError(f"net {name} is refused: it stands in {shown(args.pending)} as reduce:{name} "
                        f"({rows[f'reduce:{name}']})")
    prepared = reduced.prepare(args.case, args.driver, corner=args.corner, out=args.out, libraries=args.libs,
                               net_name=args.net)
    if prepared.reduction.pi is None:
        raise GateError(f"net {name} is refused: its pi model is invalid ({prepared.reduction.invalid})")
    library = WrittenLibrary(args.libs)
    points = drive.drive_points(library, args.corner, args.driver, prepared.case, args.slews)
    try:
        items = [drive.setting(kit, library, point, prepared.net) for point in points]
    except SETUP_ERRORS as error:
        raise GateError(str(error)) from error
    with Runner(kit, folder=args.run, cache_folder=None if args.no_cache else args.cache,
                workers=args.workers) as runner:
        models = model_points(kit, items, runner, runner.workers)
    command = (f"askew drive {args.case} --driver {args.driver} --corner {args.corner}"
               + (f" --net {args.net}" if args.net else ""))
    path = prepared.folder / "ceff.txt"
    path.write_text(drive.drive_table(points, models, rows, command, revision))
    print(path.read_text(), end="")
    print(f"wrote {prepared.reduced_spef or 'no reduced SPEF'} and {path}")
    return 0


def written_inputs(args):
    """Fail before any run where the written libraries or the pending list are missing."""
    required(args.libs, "the folder of the written libraries", "name another with --libs")
    required(args.pending, "the pending list", "name another with --pending")


def written_options(sub):
    """Options of the commands that model points from the written library and run ngspice.

    The defaults are the project's own files wherever the command runs, and a path given is taken from the
    working folder.
    """
    sub.add_argument("--libs", default=ROOT / "libs", help="folder of the written library (CORNER/CELL.lib)")
    sub.add_argument("--pending", default=ROOT / "signoff" / "pending")
    sub.add_argument("--run", default="build/run")
    sub.add_argument("--cache", default="build/cache")
    sub.add_argument("--no-cache", action="store_true")
    sub.add_argument("--workers", type=int)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="askew", description="IHP SG13G2 cells driving resistive wires")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub):
        sub.add_argument("--corner", default=DEFAULT_CORNER)
        sub.add_argument("--run", default="build/run", help="folder for the run folders of the workers")
        return sub

    sub = common(commands.add_parser("characterise", help="NLDM Liberty of cells at one corner"))
    sub.add_argument("--cells", nargs="+", default=CELLS)
    sub.add_argument("--out", default="build/lib")
    sub.add_argument("--cache", default="build/cache")
    sub.add_argument("--no-cache", action="store_true")
    sub.add_argument("--workers", type=int)
    sub.add_argument("--summary", help="default build/reports/characterisation_CORNER.json")
    sub.set_defaults(handler=cmd_characterise)

    sub = common(commands.add_parser("bench", help="one session against one ngspice -b process per point"))
    sub.add_argument("--cell", default="sg13g2_inv_2")
    sub.add_argument("--summary", default="build/reports/session_batch.json")
    sub.set_defaults(handler=cmd_bench)

    sub = commands.add_parser("report", help="write the characterisation report (make reports refreshes reports/)")
    sub.add_argument("--characterisation", nargs="+", help="default: every build/reports/characterisation_*.json")
    sub.add_argument("--ci", nargs="+", help="CI's timing of each run, as .ci/run writes it (build/reports/ci.json)")
    sub.add_argument("--bench", default="build/reports/session_batch.json")
    sub.add_argument("--out", default="build/reports/characterisation.md")
    sub.add_argument("--gates", action="store_true",
                     help="write the error histograms of each corner from the last gate run instead")
    sub.add_argument("--gates-folder", default="build/reports", help="where askew gate wrote its JSON")
    sub.add_argument("--reports", default="build/reports", help="folder for CORNER.md")
    sub.set_defaults(handler=cmd_report)

    sub = commands.add_parser("misses", help="print the misses of the last gate run by name, with their errors")
    sub.add_argument("--folder", default="build/reports")
    sub.set_defaults(handler=cmd_misses)

    sub = commands.add_parser("reduce", help="reduce a case by Pade via Lanczos and print its model")
    sub.add_argument("case", help="a case name in tests/cases or a SPEF file")
    sub.add_argument("--order", type=int, default=8, help="Lanczos steps q (default 8)")
    sub.add_argument("--expand-at", type=float, default=0.0, metavar="HZ",
                     help="real expansion point s0 = 2 pi HZ (default 0)")
    sub.add_argument("--exact", action="store_true", help="rational arithmetic instead of float64")
    sub.add_argument("--output", action="append", help="receiver pin (default: every receiver)")
    sub.add_argument("--driver", help="write the case's reduced SPEF, its net and a netlist for this driver cell")
    sub.add_argument("--corner", default=DEFAULT_CORNER, help="corner of the Liberty that gives pin capacitance")
    sub.add_argument("--out", default="build/out", help="folder for the written files (CORNER/CASE/DRIVER below it)")
    sub.set_defaults(handler=cmd_reduce)

    sub = commands.add_parser("map", help="merge each corner's Liberty and map a small design with Yosys")
    sub.add_argument("--corners", nargs="+", default=CORNERS)
    sub.add_argument("--libs", default=ROOT / "libs", help="folder that holds CORNER/CELL.lib")
    sub.set_defaults(handler=cmd_map)

    sub = commands.add_parser("pending-arcs", help="check the arc rows of signoff/pending against a run")
    sub.add_argument("--summary", nargs="+", help="default: every build/reports/characterisation_*.json")
    sub.add_argument("--pending", default=ROOT / "signoff" / "pending")
    sub.set_defaults(handler=cmd_pending_arcs)

    sub = commands.add_parser("gate", help="judge Ceff and the load figures against direct runs: on the record of "
                              "the gate lists, or on a list run afresh")
    sub.add_argument("names", nargs="+", choices=["ceff", "loads"] + list(RECORD_STEPS),
                     help="record: run the lists where their runs changed and write the record (make gates); key, "
                     "claims, sample: CI's steps on the record; ceff, loads: a list run afresh")
    sub.add_argument("--ceff-list", default=ROOT / "tests" / "gates" / "ceff.csv")
    sub.add_argument("--loads-list", default=ROOT / "tests" / "gates" / "loads.csv")
    sub.add_argument("--record", default=ROOT / "tests" / "gates" / "record.csv")
    sub.add_argument("--sample-list", default=ROOT / "tests" / "gates" / "sample.csv")
    sub.add_argument("--fresh", action="store_true", help="with record: run every point, keeping nothing recorded")
    sub.add_argument("--before-resistive", action="store_true",
                     help="with claims or record: count the claims held on the lists as they stood before the "
                     "resistive-line places too, for the Ceff report")
    written_options(sub)
    sub.add_argument("--out", default="build/reports", help="folder for NAME.json and NAME.md")
    sub.set_defaults(handler=cmd_gate)

    sub = commands.add_parser("compare", help="set OpenSTA's calculators beside ASKEW and the direct runs")
    sub.add_argument("--gate", default="build/reports/ceff.json", help="a gate run whose points are compared")
    sub.add_argument("--list", help="compare only the points of this list")
    sub.add_argument("--out", default="build/out", help="folder for the netlists, SPEF and sta scripts")
    sub.add_argument("--report", default="build/reports/opensta.md")
    sub.add_argument("--workers", type=int)
    sub.set_defaults(handler=cmd_compare)

    sub = commands.add_parser("drive", help="Ceff and the driver's delay and slew of a case for every arc")
    sub.add_argument("case", help="a case name in tests/cases or a SPEF file")
    sub.add_argument("--net", help="the net to drive, in a SPEF file of several (a fixture)")
    sub.add_argument("--driver", required=True)
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--slews", nargs="+", type=float, default=[0.05, 0.25, 0.9], help="input slews in ns")
    written_options(sub)
    sub.add_argument("--out", default="build/out", help="folder for the written files (CORNER/CASE/DRIVER below it)")
    sub.set_defaults(handler=cmd_drive)

    sub = commands.add_parser("run", help="every case with every driver at one corner, from the written library")
    written_options(sub)
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--drivers", nargs="+", default=DRIVERS)
    sub.add_argument("--cases", nargs="+", help=f"case names (default: every case in {'tests/cases'})")
    sub.add_argument("--slews", nargs="+", type=float, default=[0.05, 0.25, 0.9], help="input slews in ns")
    sub.add_argument("--out", default="build/out", help="folder for the written files (CORNER/CASE/DRIVER below it)")
    sub.set_defaults(handler=cmd_run)

    sub = commands.add_parser("receivers", help="receiver-only Liberty of the cells that fixture nets reach")
    sub.add_argument("--spef", nargs="+", default=[ROOT / "tests" / "fixtures" / "mac8" / "mac8.spef"])
    sub.add_argument("--corners", nargs="+", default=CORNERS)
    sub.add_argument("--out", default="build/lib", help="folder of CORNER/receivers/CELL.lib")
    sub.add_argument("--run", default="build/run")
    sub.add_argument("--cache", default="build/cache")
    sub.add_argument("--no-cache", action="store_true")
    sub.add_argument("--workers", type=int)
    sub.set_defaults(handler=cmd_receivers)

    sub = commands.add_parser("windows", help="receiver capacitance over the slew windows of every modelled input pin")
    sub.add_argument("--lib", default=str(ROOT / "libs"), help="folder of CORNER/CELL.lib and CORNER/receivers/CELL.lib")
    sub.add_argument("--corners", nargs="+", default=CORNERS)
    sub.add_argument("--out", default="build/lib", help="folder of CORNER/windows.csv")
    sub.add_argument("--run", default="build/run")
    sub.add_argument("--cache", default="build/cache")
    sub.add_argument("--no-cache", action="store_true")
    sub.add_argument("--workers", type=int)
    sub.set_defaults(handler=cmd_windows)

    sub = commands.add_parser("characterise-all",
                              help="characterise every cell at every corner, bench and write the report")
    sub.add_argument("--run", default="build/run", help="folder for the run folders of the workers")
    sub.add_argument("--corners", nargs="+", default=CORNERS)
    sub.add_argument("--cells", nargs="+", default=CELLS)
    sub.add_argument("--out", default="build/lib")
    sub.add_argument("--cache", default="build/cache")
    sub.add_argument("--no-cache", action="store_true")
    sub.add_argument("--workers", type=int)
    sub.add_argument("--bench", default="build/reports/session_batch.json")
    sub.add_argument("--report", default="build/reports/characterisation.md")
    sub.set_defaults(handler=cmd_characterise_all)

    args = parser.parse_args(argv)
    try:
        return args.handler(args) or 0
    except (CompareError, KitError, SpiceError, CharacterisationError, CaseError, SpefError, MnaError, Breakdown,
            SingularMatrix, ReducedError, ReceiverError, LibertyError, PendingError, MappingError, GateError,
            WrittenError, ReportError, RecordError, ProjectError) as error:
        print(f"askew: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
