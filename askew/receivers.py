# Receiver models of cells that ASKEW does not characterise in full

import hashlib
from dataclasses import dataclass
from functools import lru_cache
from importlib.resources import files
from pathlib import Path
from statistics import mean
from string import Template

from .characterise import OPTIONS, RAMP_DELAY, SETTLE_FLOOR, SETTLE_SHARE, STEPS_PER_RAMP
from .characterise import input_capacitance, receiver_halves
from .kit import KitError, cell_group
from .logic import Function, FunctionError, receiver_state

DECK = Template(files("askew").joinpath("decks/nldm.sp").read_text())
GENERATOR = "askew.receivers"
FOLDER = "receivers"
# A load pin of a net that names no cell
DEFAULT_RECEIVER = ("sg13g2_inv_2", "A")
# A sequential receiver's state settles before its input moves
SEQUENTIAL_DELAY = 2e-9
# A side input held at PULSE takes one pulse before the input moves, from PULSE_START to PULSE_END with edges
# of PULSE_EDGE, so that a flip-flop has stored its data before its reset moves
PULSE = "pulse"
PULSE_START, PULSE_END, PULSE_EDGE = 0.5e-9, 1.0e-9, 50e-12


class ReceiverError(ValueError):
    pass


@dataclass(frozen=True)
class ReceiverCell:
    """A kit cell as a receiver: its pins, and for a flip-flop the pins that its ff group names."""
    name: str
    inputs: tuple
    output: str
    ports: tuple
    function: str | None
    clock: str | None = None
    data: str | None = None
    clear: str | None = None
    smallest_load: float = 0.0
    slews: tuple = ()

    @property
    def sequential(self):
        return self.clock is not None


def _text(group, key):
    return str(group[key]).strip('"') if key in group else None


def receiver_cell(kit, corner_name, name):
    """The kit cell's pins, function or ff group, smallest table load and input slews, from its Liberty."""
    try:
        ports = kit.ports(name)
    except KitError as error:
        raise ReceiverError(str(error)) from error
    return _receiver_cell(kit.liberty_path(corner_name), name, ports)


@lru_cache(maxsize=None)
def _receiver_cell(path, name, ports):
    try:
        group = cell_group(path.read_text(), name, path.name)
    except KitError as error:
        raise ReceiverError(str(error)) from error
    inputs, outputs = [], []
    for pin in group.get_groups("pin"):
        (inputs if _text(pin, "direction") == "input" else outputs).append(pin)
    if len(outputs) != 1:
        raise ReceiverError(f"{path.name}: {name} has {len(outputs)} outputs, one is supported")
    output = outputs[0]

    # Smallest load and the input slews of the output's tables
    loads, slews = [], []
    for timing in output.get_groups("timing"):
        for kind in ("cell_rise", "cell_fall"):
            for table in timing.get_groups(kind):
                slews.append(tuple(float(value) for value in table.get_array("index_1")[0]))
                loads.append(float(table.get_array("index_2")[0][0]))
    if not loads:
        raise ReceiverError(f"{path.name}: {name} has no delay table to take its smallest load from")
    flops = group.get_groups("ff")
    clock = data = clear = None
    if flops:
        flop = flops[0]
        clock, data, clear = _text(flop, "clocked_on"), _text(flop, "next_state"), _text(flop, "clear")
        if clock not in [str(pin.args[0]).strip('"') for pin in inputs]:
            raise ReceiverError(f"{path.name}: {name} clocked_on {clock} is not one input pin")
    return ReceiverCell(name=name, inputs=tuple(str(pin.args[0]).strip('"') for pin in inputs),
                        output=str(output.args[0]).strip('"'), ports=ports,
                        function=None if flops else _text(output, "function"), clock=clock, data=data,
                        clear=clear, smallest_load=min(loads), slews=max(slews, key=len))


def named_state(cell, pin):
    """Side inputs of a receiver pin in its named state: a level for each, or the output for a data pin that
    follows it.

    A combinational pin takes its first side state that lets it switch the output. A flip-flop's data pin takes
    its clear released and its clock low, and its clock pin takes its clear released and its data pin on its own
    output, so that either clock edge leaves the output as it is. Its clear takes its active edge: data high
    and one clock pulse before the edge, so that the output is high when the clear asserts and falls with it;
    on the release the output stays low. Any other pin has no named state.
    """
    if pin not in cell.inputs:
        raise ReceiverError(f"{cell.name} has no input {pin}")
    if not cell.sequential:
        try:
            return receiver_state(Function(cell.function), pin, cell.inputs)
        except FunctionError as error:
            raise ReceiverError(f"{cell.name} {error}") from error
    released = {}
    if cell.clear:
        clear_pin = cell.clear.lstrip("!")
        released[clear_pin] = 1 if cell.clear.startswith("!") else 0
    if pin == cell.data:
        return released | {cell.clock: 0}
    if pin == cell.clock:
        return released | {cell.data: cell.output}
    if cell.clear and pin == cell.clear.lstrip("!") and cell.data in cell.inputs:
        return {cell.data: 1, cell.clock: PULSE}
    raise ReceiverError(f"{cell.name} pin {pin} has no named receiver state (a flip-flop's data, clock and clear "
                        "pins have one)")


@dataclass
class Receiver:
    pin: str
    cell: object
    input: str
    state: dict

    def settled_output(self, in_edge):
        """Whether a combinational receiver's output ends high once its input has made the edge."""
        level = 1 if in_edge == "rise" else 0
        return Function(self.cell.function)({**self.state, self.input: level})


def receivers_of(kit, corner_name, net):
    """Each load pin of the net as the kit cell that receives it (by its *D, else sg13g2_inv_2 pin A), with the
    named receiver state of its pin."""
    found = []
    for name in net.receivers:
        cell_name = net.pins[name].cell or DEFAULT_RECEIVER[0]
        _, _, pin = name.rpartition(":")
        try:
            cell = receiver_cell(kit, corner_name, cell_name)
            state = named_state(cell, pin)
        except ReceiverError as error:
            raise ReceiverError(f"load {name}: {error}") from error
        found.append(Receiver(pin=name, cell=cell, input=pin, state=state))
    return found


def pulse_source(name, node, vdd):
    """The PWL source of a side input held at PULSE."""
    points = (0.0, 0.0, PULSE_START, 0.0, PULSE_START + PULSE_EDGE, vdd, PULSE_END, vdd, PULSE_END + PULSE_EDGE, 0.0)
    return f"Vpulse_{name} {node} 0 pwl({' '.join(f'{value!r}' for value in points)})"


def clear_output(cell, pin, in_edge, vdd):
    """The output levels before and after a clear pin's edge in its named state, else None."""
    if not (cell.clear and pin == cell.clear.lstrip("!")):
        return None
    active = "fall" if cell.clear.startswith("!") else "rise"
    return (vdd if in_edge == active else 0.0), 0.0


def ramp_start(cell):
    """When the input of a receiver run starts to move, in seconds."""
    return SEQUENTIAL_DELAY if cell.sequential else RAMP_DELAY


def receiver_job(kit, corner, header, cell, pin, state, in_edge, slew, measures=(), kind="receiver"):
    """One ramp into a receiver pin in its named state, with its output on the smallest table load.

    measures are further measure commands, and kind names the deck and its family.
    """
    from .ngspice import Job

    vdd = corner.vdd
    tramp = header.ramp_time(slew, in_edge) * header.time_scale
    tdelay = ramp_start(cell)
    vstart, vend = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    tstop = tdelay + tramp + SETTLE_FLOOR
    tmax = tramp / STEPS_PER_RAMP
    t_in = tdelay + tramp * header.thresholds[f"input_threshold_pct_{in_edge}"] / 100
    levels = {name: level for name, level in state.items() if level in (0, 1)}
    tied = {name: level for name, level in state.items() if level not in (0, 1, PULSE)}
    ports = " ".join(tied.get(port, port) for port in cell.ports)
    sources = "".join(f"Vside_{name} {name} 0 {vdd * level!r}\n" for name, level in sorted(levels.items()))
    sources += "".join(pulse_source(name, name, vdd) + "\n" for name, level in sorted(state.items()) if level == PULSE)
    # Integrate from the ramp's start, because a flip-flop's input leaks some picoamperes while its state settles
    control = [
        "set num_threads=1",
        f"tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}",
        f"meas tran qin integ i(vin) from={tdelay:.9g} to={tstop:.6g}",
        f"meas tran qhalf integ i(vin) from={tdelay:.9g} to={t_in:.9g}",
        f"meas tran vsettle find v({pin}) at={tstop * 0.9999:.6g}",
        *measures,
    ]
    settle = {"vsettle": (vend, SETTLE_SHARE * vdd)}
    # A clear's output must be high before its active edge and low after it
    levels_out = clear_output(cell, pin, in_edge, vdd)
    if levels_out:
        control += [f"meas tran vqbefore find v({cell.output}) at={tdelay * 0.99:.6g}",
                    f"meas tran vqafter find v({cell.output}) at={tstop * 0.9999:.6g}"]
        settle |= {"vqbefore": (levels_out[0], SETTLE_SHARE * vdd), "vqafter": (levels_out[1], SETTLE_SHARE * vdd)}
    text = DECK.substitute(
        title=f"receiver {cell.name} pin {pin} at {corner.name}", vdd=f"{vdd:.6g}", vstart=repr(vstart),
        vend=repr(vend), tdelay=repr(tdelay), tramp=repr(tramp), side_params="", section=corner.section,
        temp=f"{corner.temp:g}", options=OPTIONS, pin=pin, side_sources=sources, ports=ports, cell=cell.name,
        output=cell.output, cload=repr(cell.smallest_load * header.cap_scale), control="\n".join(control))
    family = hashlib.sha256(f"{kind} {cell.name} {pin} {corner.name} {sorted(state.items())}".encode()).hexdigest()[:16]
    return Job(deck=f"{kind} {cell.name}", corner=corner.name, point=f"{pin} {in_edge} slew {slew:g}",
               family=family, text=text, params={"vstart": vstart, "vend": vend, "tramp": tramp},
               readback={"@vin[pwl]": [0.0, vstart, tdelay, vstart, tdelay + tramp, vend]},
               settle=settle)


@dataclass
class ReceiverModel:
    cell: ReceiverCell
    corner: object
    header: object
    # pin: {edge: {slew: (first, second)}} and pin: {edge: [full-swing capacitance]}
    receiver: dict
    capacitance: dict
    states: dict


def characterise_receivers(kit, corner_name, names, runner, pins=None):
    """Receiver models of the cells, each pin in its named state at the kit's input slews.

    pins, where given, names the pins of each cell to model; a pin without a named state fails.
    """
    corner, header = kit.corner(corner_name), kit.header(corner_name)
    jobs, owners, models = [], [], {}
    for name in names:
        cell = receiver_cell(kit, corner_name, name)
        model = ReceiverModel(cell=cell, corner=corner, header=header, receiver={}, capacitance={}, states={})
        models[name] = model
        for pin in (pins or {}).get(name, cell.inputs):
            state = named_state(cell, pin)
            model.states[pin] = state
            for in_edge in ("rise", "fall"):
                for slew in cell.slews:
                    jobs.append(receiver_job(kit, corner, header, cell, pin, state, in_edge, slew))
                    owners.append((model, pin, in_edge, slew))
    for (model, pin, in_edge, slew), job, result in zip(owners, jobs, runner.run(jobs)):
        halves = receiver_halves(result, header, corner, in_edge, job.label)
        model.receiver.setdefault(pin, {}).setdefault(in_edge, {})[slew] = halves
        model.capacitance.setdefault(pin, {}).setdefault(in_edge, []).append(
            input_capacitance(result, header, corner, in_edge, job.label))
    return models


def write_receivers(model, folder, command):
    """A receiver-only Liberty file: the cell's input pins with capacitance and receiver tables, no arcs."""
    from .liberty import header_lines, receiver_lines, receiver_template_lines

    cell = model.cell
    states = "; ".join(f"{pin} with {', '.join(f'{side}={level}' for side, level in sorted(state.items())) or 'none'}"
                       for pin, state in sorted(model.states.items()))
    lines = header_lines(model.header, model.corner, f"askew_receivers_{cell.name}_{model.corner.name}",
                         f"Generated by {GENERATOR} ({command}) from ngspice runs of the kit's transistor netlist. "
                         f"Receiver models only, without timing arcs; each pin in its named state ({states}).")
    lines += receiver_template_lines(cell.slews) + [f"  cell ({cell.name}) {{"]
    for pin in sorted(model.receiver):
        rise, fall = mean(model.capacitance[pin]["rise"]), mean(model.capacitance[pin]["fall"])
        lines += ["    pin (" + pin + ") {", "      direction : input;",
                  f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};"]
        for edge in ("rise", "fall"):
            lines += receiver_lines(edge, model.receiver[pin][edge])
        lines.append("    }")
    lines += [f"    pin ({cell.output}) {{", "      direction : output;", "    }", "  }", "}", ""]
    path = Path(folder) / FOLDER / f"{cell.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
