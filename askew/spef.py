# SPEF reader and writer

import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

UNIT_SCALES = {
    "*T_UNIT": {"S": Fraction(1), "MS": Fraction(1, 10**3), "US": Fraction(1, 10**6), "NS": Fraction(1, 10**9),
                "PS": Fraction(1, 10**12), "FS": Fraction(1, 10**15)},
    "*C_UNIT": {"F": Fraction(1), "UF": Fraction(1, 10**6), "NF": Fraction(1, 10**9), "PF": Fraction(1, 10**12),
                "FF": Fraction(1, 10**15)},
    "*R_UNIT": {"OHM": Fraction(1), "KOHM": Fraction(1000)},
    "*L_UNIT": {"HENRY": Fraction(1), "MH": Fraction(1, 10**3), "UH": Fraction(1, 10**6)},
}
UNIT_NAMES = {"*T_UNIT": "time", "*C_UNIT": "capacitance", "*R_UNIT": "resistance", "*L_UNIT": "inductance"}
HEADER_TEXT = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
HEADER_CHARACTERS = ("*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")
SUPPLY_NETS = ("*POWER_NETS", "*GROUND_NETS")
NET_SECTIONS = ("*CONN", "*CAP", "*RES", "*INDUC")
REDUCED_KEYWORDS = ("*DRIVER", "*CELL", "*C2_R1_C1", "*LOADS", "*RC")
DIRECTIONS = ("I", "O", "B")

_TOKEN = re.compile(r'"[^"]*"|\S+')
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    port: bool
    cell: str | None
    line: int

    @property
    def drives(self):
        # An instance output or a design input drives its net
        return self.direction == ("I" if self.port else "O")


@dataclass(frozen=True)
class Element:
    ident: str
    nodes: tuple
    value: Fraction
    line: int


@dataclass
class Net:
    name: str
    total: Fraction
    line: int
    pins: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    inductors: list = field(default_factory=list)
    couplings: list = field(default_factory=list)

    @property
    def driver(self):
        return next(name for name, pin in self.pins.items() if pin.drives)

    @property
    def receivers(self):
        return [name for name, pin in self.pins.items() if not pin.drives]

    @property
    def nodes(self):
        """Driver first, then the receivers, then internal nodes in order of appearance."""
        order = [self.driver] + self.receivers
        seen = set(order)
        for element in self.capacitors + self.resistors + self.inductors:
            for node in element.nodes:
                if node is not None and node not in seen:
                    seen.add(node)
                    order.append(node)
        return order

    @property
    def capacitance(self):
        return sum((element.value for element in self.capacitors), Fraction(0))


@dataclass
class ReducedNet:
    """An *R_NET: one driver's pi model (near C, R, far C) and the Elmore delay to each load, in SI units."""
    name: str
    total: Fraction
    line: int
    driver: str | None = None
    cell: str | None = None
    near: Fraction | None = None
    resistance: Fraction | None = None
    far: Fraction | None = None
    loads: dict = field(default_factory=dict)


@dataclass
class Spef:
    source: str
    design: str
    units: dict
    delimiter: str
    nets: dict
    ports: dict
    reduced: dict = field(default_factory=dict)

    def net(self, name=None):
        if name is None:
            if len(self.nets) != 1:
                raise SpefError(f"{self.source}: {len(self.nets)} nets, name one")
            return next(iter(self.nets.values()))
        if name in self.nets:
            return self.nets[name]

        # Match a hierarchical name with its divider escaped or plain, as IEEE 1481 allows both
        found = [key for key in self.nets if plain_name(key) == plain_name(name)]
        if len(found) > 1:
            raise SpefError(f"{self.source}: net {name} may be any of {', '.join(found)}")
        if not found:
            raise SpefError(f"{self.source}: no net {name}, escaped or plain")
        return self.nets[found[0]]


def plain_name(name):
    """A name with its escapes taken out, so that an escaped divider reads as a plain one."""
    return re.sub(r"\\(.)", r"\1", name)


# Reader

def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: {error.strerror}") from error
    return parse(text, str(path))


def parse(text, source="<spef>"):
    return _Reader(source).parse(text)


class _Reader:
    def __init__(self, source):
        self.source = source
        self.units = {}
        self.names = {}
        self.ports = {}
        self.nets = {}
        self.reduced = {}
        self.reduction = None
        self.design = ""
        self.delimiter = ":"
        self.section = None
        self.net = None
        self.line = 0

    def fail(self, message, line=None):
        raise SpefError(f"{self.source}:{self.line if line is None else line}: {message}")

    def parse(self, text):
        for self.line, raw in enumerate(text.splitlines(), start=1):
            tokens = _TOKEN.findall(raw.split("//", 1)[0])
            if tokens:
                self.statement(tokens)
        if self.net is not None or self.reduction is not None:
            name = (self.net or self.reduction).name
            self.fail(f"net {name} has no *END")
        if not self.nets and not self.reduced:
            self.fail("no *D_NET or *R_NET in the file")
        return Spef(self.source, self.design, dict(self.units), self.delimiter, self.nets, self.ports,
                    self.reduced)

    def statement(self, tokens):
        keyword = tokens[0]
        if not keyword.startswith("*") or _is_reference(keyword) or (
                self.section == "*CONN" and keyword in ("*P", "*I")):
            self.entry(tokens)
        elif keyword in UNIT_SCALES:
            self.unit(tokens)
        elif keyword in HEADER_TEXT:
            self.section = None
            if keyword == "*DESIGN" and len(tokens) > 1:
                self.design = tokens[1].strip('"')
        elif keyword in HEADER_CHARACTERS:
            self.section = None
            if len(tokens) < 2:
                self.fail(f"{keyword} has no value")
            if keyword == "*DELIMITER":
                self.delimiter = tokens[1]
        elif keyword in SUPPLY_NETS:
            self.section = None
        elif keyword in ("*NAME_MAP", "*PORTS"):
            self.expect_outside_net(keyword)
            self.section = keyword
        elif keyword == "*D_NET":
            self.start_net(tokens)
        elif keyword == "*R_NET":
            self.start_reduced(tokens)
        elif keyword in REDUCED_KEYWORDS:
            self.reduced_entry(tokens)
        elif keyword in NET_SECTIONS:
            if self.net is None:
                self.fail(f"{keyword} outside a *D_NET")
            self.section = keyword
        elif keyword == "*END":
            self.end_net()
        else:
            self.fail(f"unknown keyword {keyword}")

    def expect_outside_net(self, keyword):
        inside = self.net or self.reduction
        if inside is not None:
            self.fail(f"{keyword} inside net {inside.name}")

    # Header

    def unit(self, tokens):
        keyword = tokens[0]
        if len(tokens) != 3:
            self.fail(f"{keyword} needs a number and a unit")
        scale = self.number(tokens[1], keyword)
        unit = tokens[2].upper()
        if unit not in UNIT_SCALES[keyword]:
            self.fail(f"{keyword} unit {tokens[2]} is not one of {', '.join(UNIT_SCALES[keyword])}")
        if scale <= 0:
            self.fail(f"{keyword} scale {tokens[1]} is not positive")
        self.units[UNIT_NAMES[keyword]] = scale * UNIT_SCALES[keyword][unit]
        self.section = None

    def scale(self, kind):
        if kind not in self.units:
            keyword = next(key for key, name in UNIT_NAMES.items() if name == kind)
            self.fail(f"{keyword} is missing before the first value")
        return self.units[kind]

    def number(self, token, what):
        if not _NUMBER.fullmatch(token):
            self.fail(f"{what} value {token} is not a number")
        value = Fraction(token)
        if value < 0:
            self.fail(f"{what} value {token} is negative")
        return value

    def expand(self, token):
        """Replace a name-map index (*12 or *12:3) by its name."""
        if not token.startswith("*"):
            return token
        match = re.fullmatch(r"\*(\d+)(.*)", token)
        if not match:
            self.fail(f"name {token} is garbled")
        if match.group(1) not in self.names:
            self.fail(f"name index *{match.group(1)} is not in *NAME_MAP")
        return self.names[match.group(1)] + match.group(2)

    # Sections

    def entry(self, tokens):
        handlers = {"*NAME_MAP": self.name_map, "*PORTS": self.port, "*CONN": self.conn,
                    "*CAP": self.capacitor, "*RES": self.resistor, "*INDUC": self.inductor}
        if self.section not in handlers:
            self.fail(f"line outside any section: {' '.join(tokens)}")
        handlers[self.section](tokens)

    def name_map(self, tokens):
        if len(tokens) != 2 or not re.fullmatch(r"\*\d+", tokens[0]):
            self.fail("name map entry is not '*INDEX NAME'")
        self.names[tokens[0][1:]] = tokens[1]

    def port(self, tokens):
        if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
            self.fail("port entry is not 'NAME DIRECTION'")
        name = self.expand(tokens[0])
        self.ports[name] = tokens[1]

    def start_net(self, tokens):
        self.expect_outside_net("*D_NET")
        if len(tokens) != 3:
            self.fail("*D_NET needs a net name and its total capacitance")
        name = self.expand(tokens[1])
        if name in self.nets:
            self.fail(f"net {name} is given twice")
        total = self.number(tokens[2], "total capacitance") * self.scale("capacitance")
        self.net = Net(name=name, total=total, line=self.line)
        self.section = None

    def conn(self, tokens):
        kind = tokens[0]
        if kind not in ("*P", "*I") or len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            self.fail("connection is not '*P|*I NAME DIRECTION'")
        name = self.expand(tokens[1])
        if kind == "*I" and self.delimiter not in name:
            self.fail(f"instance pin {name} has no '{self.delimiter}'")
        if name in self.net.pins:
            self.fail(f"pin {name} is connected twice")
        cell = None
        rest = tokens[3:]
        while rest:
            key = rest[0]
            widths = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
            if key not in widths or len(rest) < 1 + widths[key]:
                self.fail(f"connection attribute {key} is unknown or short")
            if key == "*D":
                cell = rest[1]
            elif key in ("*L", "*S"):
                for token in rest[1:1 + widths[key]]:
                    self.number(token, key)
            rest = rest[1 + widths[key]:]
        self.net.pins[name] = Pin(name=name, direction=tokens[2], port=kind == "*P", cell=cell, line=self.line)

    def node(self, token):
        name = self.expand(token)
        if name in self.net.pins:
            return name
        prefix, _, suffix = name.rpartition(self.delimiter)
        if prefix == self.net.name and suffix:
            return name
        self.fail(f"node {name} is not a pin or an internal node of net {self.net.name}")

    def element(self, tokens, kind, count):
        if len(tokens) != count + 2:
            self.fail(f"{kind} entry needs an id, {count} node{'s' if count > 1 else ''} and a value")
        ident = tokens[0]
        if not re.fullmatch(r"\d+", ident):
            self.fail(f"{kind} id {ident} is not a number")
        value = self.number(tokens[-1], kind) * self.scale({"capacitor": "capacitance", "resistor": "resistance",
                                                            "inductor": "inductance"}[kind])
        return ident, tokens[1:-1], value

    def capacitor(self, tokens):
        if len(tokens) == 3:
            ident, nodes, value = self.element(tokens, "capacitor", 1)
            self.net.capacitors.append(Element(ident, (self.node(nodes[0]), None), value, self.line))
            return
        ident, nodes, value = self.element(tokens, "capacitor", 2)
        inside = [self.owned(node) for node in nodes]
        if all(inside):
            self.net.capacitors.append(Element(ident, (self.node(nodes[0]), self.node(nodes[1])), value, self.line))
        elif any(inside):
            # Ground a coupling capacitor with a factor of 1, as OpenSTA does by default
            own, other = (nodes[0], nodes[1]) if inside[0] else (nodes[1], nodes[0])
            self.net.capacitors.append(Element(ident, (self.node(own), None), value, self.line))
            self.net.couplings.append((self.node(own), self.expand(other), value, self.line))
        else:
            self.fail(f"coupling capacitor {ident} has no node on net {self.net.name}")

    def owned(self, token):
        name = self.expand(token)
        prefix = name.rpartition(self.delimiter)[0]
        return name in self.net.pins or prefix == self.net.name

    def resistor(self, tokens):
        ident, nodes, value = self.element(tokens, "resistor", 2)
        self.branch(self.net.resistors, "resistor", ident, nodes, value)

    def inductor(self, tokens):
        ident, nodes, value = self.element(tokens, "inductor", 2)
        self.branch(self.net.inductors, "inductor", ident, nodes, value)

    def branch(self, elements, kind, ident, nodes, value):
        if value == 0:
            self.fail(f"{kind} {ident} has a zero value")
        first, second = self.node(nodes[0]), self.node(nodes[1])
        if first == second:
            self.fail(f"{kind} {ident} connects {first} to itself")
        elements.append(Element(ident, (first, second), value, self.line))

    # Reduced nets

    def start_reduced(self, tokens):
        self.expect_outside_net("*R_NET")
        if len(tokens) != 3:
            self.fail("*R_NET needs a net name and its total capacitance")
        name = self.expand(tokens[1])
        if name in self.reduced or name in self.nets:
            self.fail(f"net {name} is given twice")
        total = self.number(tokens[2], "total capacitance") * self.scale("capacitance")
        self.reduction = ReducedNet(name=name, total=total, line=self.line)
        self.section = "*R_NET"

    def reduced_entry(self, tokens):
        keyword = tokens[0]
        net = self.reduction
        if net is None:
            self.fail(f"{keyword} outside an *R_NET")
        # Each keyword in its turn: driver, cell, pi model, loads, then one *RC a load
        order = {"*DRIVER": "*R_NET", "*CELL": "*DRIVER", "*C2_R1_C1": "*CELL", "*LOADS": "*C2_R1_C1",
                 "*RC": "*LOADS"}
        if self.section != order[keyword] and not (keyword == "*RC" and self.section == "*RC"):
            self.fail(f"{keyword} after {self.section}; an *R_NET holds one *DRIVER, *CELL, *C2_R1_C1 "
                      "and *LOADS in that order")
        if keyword == "*DRIVER":
            if len(tokens) != 2:
                self.fail("*DRIVER needs one pin")
            net.driver = self.instance_pin(tokens[1])
        elif keyword == "*CELL":
            if len(tokens) != 2:
                self.fail("*CELL needs one cell name")
            net.cell = tokens[1]
        elif keyword == "*C2_R1_C1":
            if len(tokens) != 4:
                self.fail("*C2_R1_C1 needs near C, R and far C")
            capacitance, resistance = self.scale("capacitance"), self.scale("resistance")
            net.near = self.number(tokens[1], "*C2_R1_C1 C2") * capacitance
            net.resistance = self.number(tokens[2], "*C2_R1_C1 R1") * resistance
            net.far = self.number(tokens[3], "*C2_R1_C1 C1") * capacitance
        elif keyword == "*LOADS":
            if len(tokens) != 1:
                self.fail("*LOADS takes no values")
        else:
            if len(tokens) != 3:
                self.fail("*RC needs a load pin and its Elmore delay (pole-residue forms are not read)")
            pin = self.instance_pin(tokens[1])
            if pin in net.loads:
                self.fail(f"load {pin} is given twice")
            net.loads[pin] = self.number(tokens[2], "*RC") * self.scale("time")
        self.section = keyword

    def instance_pin(self, token):
        name = self.expand(token)
        if self.delimiter not in name:
            self.fail(f"pin {name} has no '{self.delimiter}'")
        return name

    def end_reduced(self):
        net = self.reduction
        if not net.loads:
            self.fail(f"*R_NET {net.name} ends before its *LOADS and *RC entries")
        self.reduced[net.name] = net
        self.reduction = None
        self.section = None

    def end_net(self):
        if self.reduction is not None:
            return self.end_reduced()
        if self.net is None:
            self.fail("*END without a *D_NET")
        net = self.net
        drivers = [pin for pin in net.pins.values() if pin.drives]
        if not drivers:
            self.fail(f"net {net.name} has no driver", net.line)
        if len(drivers) > 1:
            self.fail(f"net {net.name} has {len(drivers)} drivers", drivers[1].line)
        for elements, kind in ((net.capacitors, "capacitor"), (net.resistors, "resistor"),
                               (net.inductors, "inductor")):
            seen = set()
            for element in elements:
                if element.ident in seen:
                    self.fail(f"{kind} id {element.ident} is used twice", element.line)
                seen.add(element.ident)
        self.check_reached(net)
        self.nets[net.name] = net
        self.net = None
        self.section = None

    def check_reached(self, net):
        # Walk the resistors and inductors from the driver
        neighbours = {}
        for element in net.resistors + net.inductors:
            first, second = element.nodes
            neighbours.setdefault(first, []).append(second)
            neighbours.setdefault(second, []).append(first)
        reached = {net.driver}
        frontier = [net.driver]
        while frontier:
            node = frontier.pop()
            for other in neighbours.get(node, []):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)

        # Name the line where a stranded node first appears
        appearances = [(pin.line, name) for name, pin in net.pins.items()]
        for element in net.capacitors + net.resistors + net.inductors:
            appearances += [(element.line, node) for node in element.nodes if node is not None]
        for line, node in sorted(appearances):
            if node not in reached:
                self.fail(f"node {node} is not reached from the driver {net.driver} by a resistor or inductor",
                          line)


def _is_reference(token):
    return re.fullmatch(r"\*\d+\S*", token) is not None


# Writer

def _value(value, scale):
    return f"{float(Fraction(value) / scale):.12g}"


def format_header(design, program, comment=None):
    lines = [f"// {line}" for line in (comment or "").splitlines()]
    lines += [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "ASKEW"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]
    return "\n".join(lines) + "\n"


def format_rnet(name, driver, cell, pi, elmore):
    """An *R_NET with the pi model (near C, R, far C) and each load's Elmore delay, in format_header's units."""
    femto, nano = Fraction(1, 10**15), Fraction(1, 10**9)
    lines = [f"*R_NET {name} {_value(pi.near + pi.far, femto)}",
             f"*DRIVER {driver}",
             f"*CELL {cell}",
             f"*C2_R1_C1 {_value(pi.near, femto)} {_value(pi.resistance, 1)} {_value(pi.far, femto)}",
             "*LOADS"]
    lines += [f"*RC {pin} {_value(delay, nano)}" for pin, delay in elmore.items()]
    lines += ["*END", ""]
    return "\n".join(lines) + "\n"


def renamed_driver(net, pin, cell):
    """The net with its driver pin renamed (drv:Z to the driver cell's output, drv:Y) and given its cell."""
    old = net.driver

    def rename(node):
        return pin if node == old else node

    def renamed(elements):
        return [Element(e.ident, tuple(rename(node) for node in e.nodes), e.value, e.line) for e in elements]

    pins = {}
    for name, value in net.pins.items():
        if name == old:
            value = Pin(pin, value.direction, value.port, cell, value.line)
        pins[value.name] = value
    return Net(name=net.name, total=net.total, line=net.line, pins=pins, capacitors=renamed(net.capacitors),
               resistors=renamed(net.resistors), inductors=renamed(net.inductors),
               couplings=[(rename(own), other, value, line) for own, other, value, line in net.couplings])


def format_dnet(net):
    """A *D_NET in the units of format_header."""
    femto = Fraction(1, 10**15)
    lines = [f"*D_NET {net.name} {_value(net.capacitance, femto)}", "", "*CONN"]
    for name, pin in net.pins.items():
        cell = f" *D {pin.cell}" if pin.cell else ""
        lines.append(f"{'*P' if pin.port else '*I'} {name} {pin.direction}{cell}")
    sections = (("*CAP", net.capacitors, femto), ("*RES", net.resistors, Fraction(1)),
                ("*INDUC", net.inductors, Fraction(1)))
    for keyword, elements, scale in sections:
        if not elements:
            continue
        lines += ["", keyword]
        for element in elements:
            nodes = " ".join(node for node in element.nodes if node is not None)
            lines.append(f"{element.ident} {nodes} {_value(element.value, scale)}")
    lines += ["", "*END", ""]
    return "\n".join(lines) + "\n"
