# Rows of signoff/pending

import json
from pathlib import Path

from .project import ROOT

PENDING = ROOT / "signoff" / "pending"
WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


class PendingError(ValueError):
    pass


def read_rows(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise PendingError(f"{path}:{number}: row {key} gives no reason")
        if key in rows:
            raise PendingError(f"{path}:{number}: row {key} is given twice")
        rows[key] = reason.strip()
    return rows


def arc_key(corner, cell, table):
    """The row of an arc, from a table label such as B1[A1&!A2] fall."""
    pin, _ = table.split()
    return f"arc:{corner}:{cell}:{pin}"


def arc_misses(summary):
    """Each arc with table cells that still miss the centre check: key to (count, worst ratio, loads, edges).

    Such an arc is left out of the written library.
    """
    try:
        found = {}
        for cell, data in summary["cells"].items():
            for table, figures in data["tables"].items():
                missing = figures["unresolved"]
                if not missing:
                    continue
                key = arc_key(summary["corner"], cell, table)
                count, worst, loads, edges = found.get(key, (0, 0.0, (float("inf"), 0.0), []))
                found[key] = (count + len(missing), max([worst] + [entry["ratio"] for entry in missing]),
                              (min([loads[0]] + [entry["cell"][2] for entry in missing]),
                               max([loads[1]] + [entry["cell"][3] for entry in missing])),
                              sorted(edges + [table.split()[1]]))
        return found
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise PendingError(f"characterisation summary is garbled: {error!r}") from error


def arc_reason(count, worst, loads, edges, limits):
    halvings = WORDS.get(limits["halvings"], str(limits["halvings"]))
    tables = " and ".join(edges)
    return (f"left out of the written library: {count} cells of its {tables} tables at loads {loads[0]:g} to "
            f"{loads[1]:g} pF still miss the {limits['pct']:g}% or {limits['abs_ps']:g} ps centre check after "
            f"{halvings} halvings (worst {worst:.2f} times the bound)")


def check_arcs(summary, rows):
    """Every arc left out stands in the pending list with its count and worst ratio, and no other.

    A row may go on after the figures with its cause.
    """
    misses = arc_misses(summary)
    try:
        limits = summary["limits"]
        cells = {(summary["corner"], cell) for cell in summary["cells"]}
    except (KeyError, TypeError) as error:
        raise PendingError(f"characterisation summary is garbled: {error!r}") from error
    problems = []
    for key, (count, worst, loads, edges) in sorted(misses.items()):
        wanted = arc_reason(count, worst, loads, edges, limits)
        if key not in rows:
            problems.append(f"{key} is left out and has no row; add: {key}  {wanted}")
        elif not rows[key].startswith(wanted):
            problems.append(f"{key} says '{rows[key]}' where the run says '{wanted}'")
    for key in sorted(rows):
        if key.startswith("grid:"):
            problems.append(f"{key} is a grid row; a table that misses the centre check leaves its arc out, "
                            "which stands as an arc: row")
        elif key.startswith("arc:") and tuple(key.split(":")[1:3]) in cells and key not in misses:
            problems.append(f"{key} stands in the pending list, but every table cell of the arc passes now; "
                            "remove it")
    return problems


def main_arcs(summary_paths, pending_path=PENDING):
    """Check the arc rows against every summary given; none given is a failure."""
    if isinstance(summary_paths, (str, Path)):
        summary_paths = [summary_paths]
    if not summary_paths:
        raise PendingError("no characterisation summary to check; characterise first")
    rows = read_rows(pending_path)
    problems, misses = [], 0
    for path in map(Path, summary_paths):
        if not path.is_file():
            raise PendingError(f"{path} is missing; characterise first")
        try:
            summary = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PendingError(f"{path} does not parse: {error}") from error
        problems += check_arcs(summary, rows)
        misses += len(arc_misses(summary))
    for problem in problems:
        print(f"pending: {problem}")
    print(f"{len(summary_paths)} runs read, {misses} arcs left out as their tables miss the centre check, "
          f"{len(problems)} problems with their rows")
    return 1 if problems else 0
