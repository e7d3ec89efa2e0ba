# Kit, corners and Liberty header

import hashlib
import os
import re
from dataclasses import dataclass, field
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
DEFAULT_CORNER = "typ_1p20V_25C"
TECH_LEF = "sg13g2_tech"

# Corner names start with the kit's word for the process corner
PROCESS_WORDS = {"typ": "tt", "slow": "ss", "fast": "ff"}

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
TIME_SCALES = {"1ns": 1e-9, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11}
CAP_SCALES = {"pf": 1e-12, "ff": 1e-15}
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    section: str
    vdd: float
    temp: float
    liberty: Path


@dataclass(frozen=True)
class Header:
    library: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    nominal: dict
    operating_conditions: str

    @property
    def time_scale(self):
        return TIME_SCALES[self.units["time_unit"]]

    @property
    def cap_scale(self):
        number, unit = self.capacitive_load_unit
        return number * CAP_SCALES[unit]

    def ramp_time(self, slew, edge):
        """Full 0 to 100% ramp time of an input whose table slew is `slew`."""
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return slew * self.slew_derate / ((upper - lower) / 100.0)


@dataclass(frozen=True)
class WireLayer:
    """A routing layer at its minimum width, as exact SI values."""
    name: str
    width: Fraction
    sheet_resistance: Fraction
    area_capacitance: Fraction
    edge_capacitance: Fraction

    @property
    def resistance_per_metre(self):
        return self.sheet_resistance / self.width

    @property
    def capacitance_per_metre(self):
        return self.area_capacitance * self.width + 2 * self.edge_capacitance


@dataclass(frozen=True)
class Arc:
    related_pin: str
    timing_sense: str
    when: str | None
    grids: dict = field(hash=False, compare=False)


@dataclass(frozen=True)
class KitCell:
    name: str
    inputs: tuple
    output: str
    function: str
    max_capacitance: float
    arcs: tuple
    ports: tuple
    area: float


def _number(group, key, where):
    if key not in group:
        raise KitError(f"{where}: {key} is missing")
    value = group[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def _text(group, key, where):
    if key not in group:
        raise KitError(f"{where}: {key} is missing")
    return str(group[key]).strip('"')


def _slice_group(text, kind, name):
    """Text of one `kind (name) { ... }` group, found by brace matching."""
    match = re.search(rf"^\s*{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if not match:
        return None
    depth = 0
    for index in range(match.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():index + 1]
    raise KitError(f"unbalanced braces in {kind} {name}")


def parse_header(text, where):
    # Cut the header off at the first cell, so the parse stays short
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:first_cell.start()] if first_cell else text.rstrip().rstrip("}")
    try:
        library = parse_liberty(head + "\n}\n")
    except Exception as error:
        raise KitError(f"{where}: header does not parse: {error}") from error

    thresholds = {}
    for key in THRESHOLD_KEYS:
        value = _number(library, key, where)
        if not 0.0 < value < 100.0:
            raise KitError(f"{where}: {key} = {value} lies outside 0..100")
        thresholds[key] = value
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise KitError(f"{where}: slew thresholds of {edge} are not ordered")

    derate = _number(library, "slew_derate_from_library", where)
    if not 0.0 < derate <= 1.0:
        raise KitError(f"{where}: slew_derate_from_library = {derate} lies outside (0, 1]")

    units = {key: _text(library, key, where) for key in UNIT_KEYS}
    if units["time_unit"] not in TIME_SCALES:
        raise KitError(f"{where}: time_unit {units['time_unit']} is not known")
    if "capacitive_load_unit" not in library:
        raise KitError(f"{where}: capacitive_load_unit is missing")
    load_unit = library["capacitive_load_unit"]
    if (not isinstance(load_unit, list) or len(load_unit) != 2 or not isinstance(load_unit[0], (int, float))
            or str(load_unit[1]).lower() not in CAP_SCALES):
        raise KitError(f"{where}: capacitive_load_unit {load_unit!r} is garbled")

    nominal = {key: _number(library, f"nom_{key}", where) for key in ("process", "temperature", "voltage")}
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{where}: expected one operating_conditions group, found {len(conditions)}")
    condition = conditions[0]
    for key in ("process", "temperature", "voltage"):
        nominal[f"op_{key}"] = _number(condition, key, where)

    return Header(
        library=str(library.args[0]).strip('"'),
        units=units,
        capacitive_load_unit=(float(load_unit[0]), str(load_unit[1]).lower()),
        thresholds=thresholds,
        slew_derate=derate,
        nominal=nominal,
        operating_conditions=str(condition.args[0]).strip('"'),
    )


def _index(table, key, where):
    try:
        values = [float(value) for value in table.get_array(key)[0]]
    except Exception as error:
        raise KitError(f"{where}: {key} is missing or garbled") from error
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise KitError(f"{where}: {key} is not a rising list of positive values")
    return tuple(values)


def cell_group(text, name, where):
    """One cell's group of a Liberty text, parsed alone."""
    body = _slice_group(text, "cell", name)
    if body is None:
        raise KitError(f"{where}: cell {name} not found")
    try:
        return parse_liberty("library (cut) {\n" + body + "\n}\n").get_group("cell", name)
    except Exception as error:
        raise KitError(f"{where}: cell {name} does not parse: {error}") from error


def parse_cell(text, name, where, ports, area):
    group = cell_group(text, name, where)
    inputs, outputs = [], []
    for pin in group.get_groups("pin"):
        direction = _text(pin, "direction", f"{where} {name}")
        (inputs if direction == "input" else outputs).append(pin)
    if len(outputs) != 1:
        raise KitError(f"{where}: {name} has {len(outputs)} outputs, one is supported")
    output = outputs[0]
    out_name = str(output.args[0]).strip('"')

    arcs = []
    for timing in output.get_groups("timing"):
        place = f"{where} {name}/{out_name}"
        grids = {}
        for kind in TABLE_KINDS:
            tables = timing.get_groups(kind)
            if len(tables) != 1:
                raise KitError(f"{place}: {kind} is missing")
            grids[kind] = (_index(tables[0], "index_1", f"{place} {kind}"),
                           _index(tables[0], "index_2", f"{place} {kind}"))
        when = str(timing["when"]).strip('"') if "when" in timing else None
        arcs.append(Arc(
            related_pin=_text(timing, "related_pin", place),
            timing_sense=_text(timing, "timing_sense", place),
            when=when,
            grids=grids,
        ))
    if not arcs:
        raise KitError(f"{where}: {name} has no timing arcs")

    return KitCell(
        name=name,
        inputs=tuple(str(pin.args[0]).strip('"') for pin in inputs),
        output=out_name,
        function=_text(output, "function", f"{where} {name}/{out_name}"),
        max_capacitance=_number(output, "max_capacitance", f"{where} {name}/{out_name}"),
        arcs=tuple(arcs),
        ports=ports,
        area=area,
    )


class Kit:
    def __init__(self, name=KIT, root=None):
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        # A relative PDK_ROOT is taken from the folder that starts ASKEW, because each session runs in a folder
        # of its own
        self.path = Path(root).absolute() / name
        if not (self.path / "libs.tech" / "ngspice").is_dir():
            raise KitError(f"kit {name} not found under {root}")
        self.ngspice = self.path / "libs.tech" / "ngspice"
        self.spiceinit = self.ngspice / ".spiceinit"
        self.corner_lib = self.ngspice / "models" / "cornerMOSlv.lib"
        self.cell_spice = self.path / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
        self.cell_lef = self.path / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
        self.liberty_dir = self.path / "libs.ref" / LIBRARY / "lib"
        self.tech_lef = self.path / "libs.ref" / LIBRARY / "lef" / f"{TECH_LEF}.lef"
        for path in (self.spiceinit, self.corner_lib, self.cell_spice, self.cell_lef):
            if not path.is_file():
                raise KitError(f"kit {name}: {path} is missing")

    # Corners

    def sections(self):
        text = self.corner_lib.read_text()
        return set(re.findall(r"^\s*\.lib\s+(\S+)", text, re.M | re.I))

    def corner(self, name):
        match = re.fullmatch(r"([a-z]+)_(\d+)p(\d+)V_(m?)(\d+)C", name)
        if not match or match.group(1) not in PROCESS_WORDS:
            raise KitError(f"corner name {name} is not of the form typ_1p20V_25C")
        process = PROCESS_WORDS[match.group(1)]
        section = f"mos_{process}"
        if section not in self.sections():
            raise KitError(f"section {section} is missing from {self.corner_lib}")

        liberty = self.liberty_dir / f"{LIBRARY}_{name}.lib"
        if not liberty.is_file():
            raise KitError(f"corner {name}: kit Liberty {liberty} is missing")
        header = self.header(name)
        vdd = header.nominal["op_voltage"]
        temp = header.nominal["op_temperature"]

        # Check the name against the operating conditions
        named_vdd = float(f"{match.group(2)}.{match.group(3)}")
        named_temp = -float(match.group(5)) if match.group(4) else float(match.group(5))
        if abs(vdd - named_vdd) > 1e-9 or abs(temp - named_temp) > 1e-9:
            raise KitError(f"corner {name}: operating conditions say {vdd} V and {temp} C")
        return Corner(name=name, process=process, section=section, vdd=vdd, temp=temp, liberty=liberty)

    def corners(self):
        names = sorted(path.stem.removeprefix(f"{LIBRARY}_") for path in self.liberty_dir.glob(f"{LIBRARY}_*.lib"))
        return {name: self.corner(name) for name in names}

    # Liberty header and cells

    def header(self, corner_name):
        return _header(self.liberty_path(corner_name))

    def cell(self, corner_name, name):
        ports = self.ports(name)
        return _cell(self.liberty_path(corner_name), name, ports, self.area(name))

    def liberty_path(self, corner_name):
        path = self.liberty_dir / f"{LIBRARY}_{corner_name}.lib"
        if not path.is_file():
            raise KitError(f"kit Liberty for corner {corner_name} is missing")
        return path

    # Netlist and layout views

    def check_cells(self, names):
        """Fail on a name that is no cell of the kit, before anything is run or written for it."""
        text = self.cell_spice.read_text()
        for name in names:
            if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I):
                raise KitError(f"{name} is not a cell of the kit {self.name} ({self.cell_spice.name} has no "
                               f"subcircuit {name})")

    def ports(self, name):
        text = self.cell_spice.read_text()
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
        if not match:
            raise KitError(f"subcircuit {name} not found in {self.cell_spice}")
        return tuple(match.group(1).split())

    def area(self, name):
        text = self.cell_lef.read_text()
        match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}", text, re.M | re.S)
        if not match:
            raise KitError(f"macro {name} not found in {self.cell_lef}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
        if not size:
            raise KitError(f"macro {name} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    def wire_layer(self, name):
        """Minimum width, sheet resistance and capacitance of a routing layer from the tech LEF."""
        if not self.tech_lef.is_file():
            raise KitError(f"kit {self.name}: {self.tech_lef} is missing")
        text = self.tech_lef.read_text()
        match = re.search(rf"^LAYER\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}", text, re.M | re.S)
        if not match:
            raise KitError(f"layer {name} not found in {self.tech_lef}")
        body = match.group(1)
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            raise KitError(f"layer {name} in {self.tech_lef} is not a routing layer")

        def value(keywords):
            found = re.search(rf"^\s*{keywords}\s+([-+0-9.eE]+)\s*;", body, re.M)
            if not found:
                raise KitError(f"layer {name} in {self.tech_lef} has no {' '.join(keywords.split())}")
            return Fraction(found.group(1))

        # LEF gives um, ohm per square, pF per um^2 and pF per um
        return WireLayer(
            name=name,
            width=value("WIDTH") / 10**6,
            sheet_resistance=value(r"RESISTANCE\s+RPERSQ"),
            area_capacitance=value(r"CAPACITANCE\s+CPERSQDIST"),
            edge_capacitance=value("EDGECAPACITANCE") / 10**6,
        )

    def model_files(self):
        """Every file that a deck pulls in: .spiceinit, OSDI models, corner library, includes, cells."""
        files = [self.spiceinit, self.cell_spice]
        for line in self.spiceinit.read_text().splitlines():
            match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
            if match:
                path = match.group(1).replace("$PDK_ROOT", str(self.path.parent)).replace("$PDK", self.name)
                files.append(Path(path))
        pending = [self.corner_lib]
        while pending:
            path = pending.pop()
            if path in files:
                continue
            files.append(path)
            for include in re.findall(r"^\s*\.(?:include|lib)\s+\"?([^\s\"]+\.lib)\"?", path.read_text(), re.M | re.I):
                pending.append(path.parent / include)
        for path in files:
            if not path.is_file():
                raise KitError(f"model file {path} is missing")
        return sorted(set(files))

    def model_digest(self):
        digest = hashlib.sha256()
        for path in self.model_files():
            digest.update(str(path.name).encode())
            digest.update(path.read_bytes())
        return digest.hexdigest()


@lru_cache(maxsize=None)
def _liberty_text(path):
    return Path(path).read_text()


@lru_cache(maxsize=None)
def _header(path):
    return parse_header(_liberty_text(path), Path(path).name)


@lru_cache(maxsize=None)
def _cell(path, name, ports, area):
    return parse_cell(_liberty_text(path), name, Path(path).name, ports, area)
