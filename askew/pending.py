# Rows of signoff/pending

import json
from pathlib import Path

PENDING = Path("signoff/pending")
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


def grid_key(corner, cell, table):
    pin, edge = table.split()
    return f"grid:{corner}:{cell}:{pin}/{edge}"


def grid_misses(summary):
    """Each table with cells that still miss the centre check: key to (count, worst ratio, loads)."""
    try:
        cells = summary["cells"]
        found = {}
        for cell, data in cells.items():
            for table, figures in data["tables"].items():
                missing = figures["unresolved"]
                if missing:
                    loads = (min(entry["cell"][2] for entry in missing), max(entry["cell"][3] for entry in missing))
                    found[grid_key(summary["corner"], cell, table)] = (
                        len(missing), max(entry["ratio"] for entry in missing), loads)
        return found
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise PendingError(f"characterisation summary is garbled: {error!r}") from error


def grid_reason(count, worst, loads, limits):
    halvings = WORDS.get(limits["halvings"], str(limits["halvings"]))
    return (f"{count} table cells at loads {loads[0]:g} to {loads[1]:g} pF still miss the {limits['pct']:g}% or "
            f"{limits['abs_ps']:g} ps centre check after {halvings} halvings (worst {worst:.2f} times the bound)")


def check_grid(summary, rows):
    """Every table that still misses stands in the pending list with its count and worst ratio, and no other.

    A row may go on after the figures with its cause.
    """
    misses = grid_misses(summary)
    try:
        limits = summary["limits"]
        cells = {(summary["corner"], cell) for cell in summary["cells"]}
    except (KeyError, TypeError) as error:
        raise PendingError(f"characterisation summary is garbled: {error!r}") from error
    problems = []
    for key, (count, worst, loads) in sorted(misses.items()):
        wanted = grid_reason(count, worst, loads, limits)
        if key not in rows:
            problems.append(f"{key} misses and has no row; add: {key}  {wanted}")
        elif not rows[key].startswith(wanted):
            problems.append(f"{key} says '{rows[key]}' where the run says '{wanted}'")
    for key in sorted(rows):
        if key.startswith("grid:") and tuple(key.split(":")[1:3]) in cells and key not in misses:
            problems.append(f"{key} stands in the pending list, but every table cell passes now; remove it")
    return problems


def main_grid(summary_paths, pending_path=PENDING):
    """Check the grid rows against every summary given; none given is a failure."""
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
        problems += check_grid(summary, rows)
        misses += len(grid_misses(summary))
    for problem in problems:
        print(f"pending: {problem}")
    print(f"{len(summary_paths)} runs read, {misses} tables still miss the centre check, "
          f"{len(problems)} problems with their rows")
    return 1 if problems else 0
