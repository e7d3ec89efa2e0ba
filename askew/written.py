# Written library as read back

import csv
from dataclasses import dataclass, field
from pathlib import Path

from .lookup import interval, lookup
from .project import ROOT

LIBS = ROOT / "libs"
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


WINDOWS = "windows.csv"
WINDOW_COLUMNS = ("cell", "pin", "edge", "slew", "first", "second")
EDGES = ("rise", "fall")


class WrittenError(ValueError):
    pass


class WindowError(WrittenError):
    pass


def compact_when(text):
    """A when as the gate lists spell it (A1&!A2), or the empty string."""
    if not text:
        return ""
    return str(text).strip('"').replace(" ", "").replace("*", "&").strip("()")


@dataclass
class Table:
    """A two-axis table in library units: input slew, load, values."""
    slews: list
    loads: list
    values: list

    def at(self, slew, load):
        return lookup(self.slews, self.loads, self.values, slew, load)


@dataclass
class WrittenArc:
    pin: str
    when: str
    sense: str
    tables: dict

    def delay(self, edge):
        return self.tables[f"cell_{edge}"]

    def transition(self, edge):
        return self.tables[f"{edge}_transition"]


@dataclass
class WrittenCell:
    name: str
    corner: str
    output: str
    max_capacitance: float
    time_unit: float
    cap_unit: float
    capacitance: dict
    arcs: list
    receivers: dict = field(default_factory=dict)
    max_transition: dict = field(default_factory=dict)

    def arc(self, pin, when):
        found = [arc for arc in self.arcs if arc.pin == pin and arc.when == when]
        if len(found) != 1:
            raise WrittenError(f"{self.name} at {self.corner}: {len(found)} timing groups from {pin} "
                               f"with when '{when}'")
        return found[0]

    def receiver_capacitance(self, pin, edge, slew, which=1):
        """receiver_capacitanceN of a pin for its input edge at an input slew, in library units."""
        key = (pin, edge, which)
        if key not in self.receivers:
            raise WrittenError(f"{self.name} at {self.corner}: pin {pin} has no receiver_capacitance{which}_{edge}")
        slews, values = self.receivers[key]
        index = interval(slews, slew)
        share = (slew - slews[index]) / (slews[index + 1] - slews[index])
        return values[index] + share * (values[index + 1] - values[index])

    def transition_limit(self, pin):
        """The largest input transition that a pin's tables serve, in library units: its max_transition, else
        the last slew of its receiver tables, where a receiver-only file sets no max_transition."""
        if pin in self.max_transition:
            return self.max_transition[pin]
        slews = [found[-1] for (name, _, _), (found, _) in self.receivers.items() if name == pin]
        if not slews:
            raise WrittenError(f"{self.name} at {self.corner}: pin {pin} has neither max_transition nor receiver "
                               "tables")
        return max(slews)


def _numbers(group, name, where):
    try:
        return [float(value) for value in group.get_array(name)[0]]
    except Exception as error:
        raise WrittenError(f"{where}: {name} is missing or garbled ({error})") from error


def _table(group, where):
    slews, loads = _numbers(group, "index_1", where), _numbers(group, "index_2", where)
    try:
        values = [[float(value) for value in row] for row in group.get_array("values").tolist()]
    except Exception as error:
        raise WrittenError(f"{where}: values are missing or garbled ({error})") from error
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise WrittenError(f"{where}: the values do not match the indices")
    return Table(slews, loads, values)


def _unit(library, key, units, path):
    value = library.get(key)
    if key == "capacitive_load_unit":
        if value is None or len(value) != 2 or str(value[1]).strip('"').lower() not in units:
            raise WrittenError(f"{path}: {key} is missing or unknown")
        return float(value[0]) * units[str(value[1]).strip('"').lower()]
    text = str(value).strip('"').replace(" ", "").lower() if value is not None else ""
    if text not in units:
        raise WrittenError(f"{path}: {key} is missing or unknown")
    return units[text]


def read_cell(path, corner):
    """The one cell of a written per-cell file, with every timing group and receiver table."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise WrittenError(f"{path}: {error.strerror}") from error
    except Exception as error:
        raise WrittenError(f"{path} does not parse: {error}") from error
    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise WrittenError(f"{path}: holds {len(groups)} cells, not one")
    group = groups[0]
    name = str(group.args[0]).strip('"')
    time_unit = _unit(library, "time_unit", TIME_UNITS, path)
    cap_unit = _unit(library, "capacitive_load_unit", CAP_UNITS, path)

    # Input pins and their receiver tables
    capacitance, receivers, outputs, limits = {}, {}, [], {}
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = str(pin.get("direction", "")).strip('"')
        if direction == "output":
            outputs.append(pin)
            continue
        if "capacitance" not in pin:
            raise WrittenError(f"{path}: {name}/{pin_name} has no capacitance")
        capacitance[pin_name] = float(pin["capacitance"])
        if "max_transition" in pin:
            try:
                limits[pin_name] = float(pin["max_transition"])
            except (TypeError, ValueError):
                raise WrittenError(f"{path}: {name}/{pin_name} max_transition is garbled") from None
            if not limits[pin_name] > 0:
                raise WrittenError(f"{path}: {name}/{pin_name} max_transition is not positive")
        for which in (1, 2):
            for edge in ("rise", "fall"):
                for table in pin.get_groups(f"receiver_capacitance{which}_{edge}"):
                    where = f"{path}: {name}/{pin_name} receiver_capacitance{which}_{edge}"
                    values = _numbers(table, "values", where)
                    slews = _numbers(table, "index_1", where)
                    if len(values) != len(slews):
                        raise WrittenError(f"{where}: the values do not match the index")
                    receivers[(pin_name, edge, which)] = (slews, values)
    if len(outputs) != 1:
        raise WrittenError(f"{path}: {name} has {len(outputs)} outputs, not one")
    output = outputs[0]

    # Timing groups of the output
    arcs = []
    for timing in output.get_groups("timing"):
        pin = str(timing.get("related_pin", "")).strip('"')
        when = compact_when(timing.get("when"))
        where = f"{path}: {name} timing from {pin}" + (f" when {when}" if when else "")
        tables = {}
        for kind in TABLES:
            found = timing.get_groups(kind)
            if len(found) != 1:
                raise WrittenError(f"{where}: {len(found)} {kind} tables")
            tables[kind] = _table(found[0], f"{where} {kind}")
        arcs.append(WrittenArc(pin=pin, when=when, sense=str(timing.get("timing_sense", "")).strip('"'),
                               tables=tables))
    # A receiver-only file has no arcs, and so no max_capacitance
    if "max_capacitance" not in output and arcs:
        raise WrittenError(f"{path}: {name} has no max_capacitance")
    max_capacitance = float(output["max_capacitance"]) if "max_capacitance" in output else None
    return WrittenCell(name=name, corner=corner, output=str(output.args[0]).strip('"'),
                       max_capacitance=max_capacitance, time_unit=time_unit, cap_unit=cap_unit,
                       capacitance=capacitance, arcs=arcs, receivers=receivers, max_transition=limits)


def receiver_path(folder, corner, name, pin):
    """The file that models a receiver pin: the cell's written Liberty, else its receiver-only file."""
    paths = (Path(folder) / corner / f"{name}.lib", Path(folder) / corner / "receivers" / f"{name}.lib")
    for path in paths:
        if path.is_file():
            return path
    raise WrittenError(f"{name} pin {pin} has no receiver model at {corner} (neither {paths[0]} nor {paths[1]} "
                       "exists)")


class WrittenLibrary:
    """Every per-cell file under libs/CORNER/, read on first use."""

    def __init__(self, folder=LIBS):
        self.folder = Path(folder)
        self.files = {}
        self.windows = {}

    def _read(self, path, corner):
        if path not in self.files:
            self.files[path] = read_cell(path, corner)
        return self.files[path]

    def corners(self):
        if not self.folder.is_dir():
            raise WrittenError(f"{self.folder} is missing")
        return sorted(path.name for path in self.folder.iterdir() if path.is_dir())

    def names(self, corner):
        return sorted(path.stem for path in (self.folder / corner).glob("*.lib"))

    def cell(self, corner, name):
        path = self.folder / corner / f"{name}.lib"
        if not path.is_file():
            raise WrittenError(f"{name} is not written at {corner} ({path} is missing)")
        return self._read(path, corner)

    def receiver(self, corner, name, pin):
        """The cell that models a receiver pin: its written Liberty, else its receiver-only file."""
        cell = self._read(receiver_path(self.folder, corner, name, pin), corner)
        if pin not in cell.capacitance:
            raise WrittenError(f"{name} pin {pin} has no receiver model at {corner}: its file has no pin {pin}")
        return cell

    def window_table(self, corner, name, pin, edge):
        """A receiver pin's capacitance over both halves of the slew window of its input edge, in library units,
        over input slew."""
        if corner not in self.windows:
            self.windows[corner] = read_windows(self.folder / corner / WINDOWS)
        table = self.windows[corner].get((name, pin, edge))
        if table is None:
            raise WrittenError(f"{name} pin {pin} has no {edge} window capacitance at {corner}")
        return table

    def state_arc(self, corner, name, pin, state_when):
        """One side state's own tables of an envelope group, from CORNER/states/CELL.lib."""
        path = self.folder / corner / "states" / f"{name}.lib"
        if not path.is_file():
            raise WrittenError(f"{name} at {corner} has no tables of its side states ({path} is missing)")
        return self._read(path, corner).arc(pin, state_when)

    def arcs(self):
        """Every written (corner, cell, pin, when)."""
        found = []
        for corner in self.corners():
            for name in self.names(corner):
                for arc in self.cell(corner, name).arcs:
                    found.append((corner, name, arc.pin, arc.when))
        return found


def read_windows(path):
    """(cell, pin, edge): (slews, firsts, seconds), the slews rising; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"window capacitances {path} are missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != WINDOW_COLUMNS:
        raise WindowError(f"{path}: the first row must be the header {','.join(WINDOW_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(WINDOW_COLUMNS) or row[2] not in EDGES:
            raise WindowError(f"{path}: row {number} is garbled ({','.join(row)})")
        try:
            slew, first, second = (float(value) for value in row[3:])
        except ValueError:
            raise WindowError(f"{path}: row {number} holds a value that is not a number ({','.join(row)})") from None
        if not (slew > 0 and first > 0 and second > 0):
            raise WindowError(f"{path}: row {number} holds a value that is not positive ({','.join(row)})")
        entry = found.setdefault((row[0], row[1], row[2]), ([], [], []))
        if entry[0] and slew <= entry[0][-1]:
            raise WindowError(f"{path}: row {number}: the slews of {row[0]} {row[1]} {row[2]} do not rise")
        for values, value in zip(entry, (slew, first, second)):
            values.append(value)
    short = [" ".join(key) for key, entry in found.items() if len(entry[0]) < 2]
    if short:
        raise WindowError(f"{path}: {', '.join(short)} hold fewer than two slews")
    return found


def window_at(table, slew):
    """Both window capacitances at an input slew, linear between the table's slews and beyond its ends."""
    slews, firsts, seconds = table
    index = interval(slews, slew)
    share = (slew - slews[index]) / (slews[index + 1] - slews[index])
    return tuple(values[index] + share * (values[index + 1] - values[index]) for values in (firsts, seconds))
