# NLDM characterisation

import hashlib
from dataclasses import dataclass, field, replace
from importlib.resources import files
from string import Template

from .logic import Function, receiver_state, sensitising_states, when_string
from .refine import Refiner

DECK = Template(files("askew").joinpath("decks/nldm.sp").read_text())

# Tight tolerances, because ngspice's defaults put inv_2's delay 35% off at slow input ramps. With these
# and a maximum step of half the ramp, 16 points of inv_2 stayed within 0.2% of runs at 1/400 of the ramp;
# abstol=1e-15 stopped one point with "timestep too small" at the ramp's start.
OPTIONS = "reltol=1e-6 abstol=1e-14 vntol=1e-8 chgtol=1e-17"
# Trapezoidal integration stopped one point of inv_2 at the slow corner with a time step too small at the
# ramp's start. Such a point runs once more with Gear integration, which agreed with the trapezoidal runs
# within 0.06% in delay and slew on 12 points of inv_2 and buf_8.
RETRY_OPTIONS = f"method=gear {OPTIONS}"
STEPS_PER_RAMP = 2
RAMP_DELAY = 0.1e-9
SETTLE_FLOOR = 2e-9
SETTLE_AT_MAX_LOAD = 30e-9
SETTLE_SHARE = 0.01


class CharacterisationError(RuntimeError):
    pass


@dataclass
class TableSet:
    slews: list
    loads: list
    delay: list
    transition: list
    checks: int = 0
    unresolved: dict = field(default_factory=dict)
    kit_grid: tuple = ()


@dataclass
class ArcModel:
    """A timing group; where it spans several states, its tables are envelopes and each state keeps its own."""
    pin: str
    sense: str
    when: str | None
    states: list
    tables: dict
    state_tables: dict = field(default_factory=dict)

    @property
    def envelope(self):
        return len(self.states) > 1

    @property
    def unresolved(self):
        """Table cells of either edge that still miss the centre check; such an arc is not written."""
        return {edge: table.unresolved for edge, table in self.tables.items() if table.unresolved}


@dataclass
class CellModel:
    cell: object
    corner: object
    header: object
    arcs: list
    capacitance: dict
    points: int = 0
    receiver: dict = field(default_factory=dict)
    simulated: int = 0
    sim_seconds: float = 0.0


def edges(sense, out_edge):
    if sense == "positive_unate":
        return out_edge
    if sense == "negative_unate":
        return "fall" if out_edge == "rise" else "rise"
    raise CharacterisationError(f"sense {sense} needs a state to fix its input edge")


def envelope(candidates):
    """The largest delay and the largest transition over the (state, delay, transition) candidates, each on its
    own, followed by every state's delay and transition in the order given."""
    if not candidates:
        raise CharacterisationError("no state to choose from")
    values = [max(entry[1] for entry in candidates), max(entry[2] for entry in candidates)]
    if len(candidates) > 1:
        for entry in candidates:
            values += [entry[1], entry[2]]
    return tuple(values)


@dataclass(frozen=True)
class SideInputs:
    """Side inputs of a deck: parameters, their .param text, their sources and their read-back."""
    params: dict
    param_text: str
    sources: str
    readback: dict


def side_inputs(state, vdd):
    # ngspice keeps parameter and device names in lower case, and alterparam and read-back do not fold case
    sides = sorted(state.items())
    return SideInputs(
        params={f"vside_{name.lower()}": vdd * level for name, level in sides},
        param_text="".join(f" vside_{name.lower()}={vdd * level!r}" for name, level in sides),
        sources="".join(f"Vside_{name} {name} 0 {{vside_{name.lower()}}}\n" for name, _ in sides),
        readback={f"@vside_{name.lower()}[dc]": vdd * level for name, level in sides},
    )


def timing_arcs(cell):
    """Each kit arc that is written, with the side states that sensitise it with its sense and its when.

    A non-unate pin is written as one group for each sense, each with the kit's when, so its own group is left
    out once the conditional groups are found.
    """
    function = Function(cell.function)
    for arc in cell.arcs:
        if arc.timing_sense == "non_unate":
            senses = {other.timing_sense for other in cell.arcs if other.related_pin == arc.related_pin and other.when}
            if not {"positive_unate", "negative_unate"} <= senses:
                raise CharacterisationError(f"{cell.name}: non-unate arc from {arc.related_pin} has no conditional "
                                            "arc for each sense in the kit")
            continue
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise CharacterisationError(f"{cell.name}: {arc.timing_sense} arc from {arc.related_pin} is not built yet")
        states = [state for state, sense in sensitising_states(function, arc.related_pin, cell.inputs, arc.when)
                  if sense == arc.timing_sense]
        if not states:
            raise CharacterisationError(f"{cell.name}: no side state sensitises {arc.related_pin} as "
                                        f"{arc.timing_sense}")
        yield arc, states


def edge_commands(header, vdd, pin, out, in_edge, out_edge, tmax, tstop):
    """The transient and the crossings of the input's and the output's thresholds."""
    thresholds = header.thresholds
    v_in = vdd * thresholds[f"input_threshold_pct_{in_edge}"] / 100
    v_out = vdd * thresholds[f"output_threshold_pct_{out_edge}"] / 100
    v_lower = vdd * thresholds[f"slew_lower_threshold_pct_{out_edge}"] / 100
    v_upper = vdd * thresholds[f"slew_upper_threshold_pct_{out_edge}"] / 100
    return [
        "set num_threads=1",
        f"tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}",
        f"meas tran tin when v({pin})={v_in:.6g} {in_edge}=1",
        f"meas tran tout when v({out})={v_out:.6g} {out_edge}=1",
        f"meas tran tlower when v({out})={v_lower:.6g} {out_edge}=1",
        f"meas tran tupper when v({out})={v_upper:.6g} {out_edge}=1",
    ]


def nldm_job(kit, corner, header, cell, pin, state, sense, out_edge, slew, load):
    from .ngspice import Job

    in_edge = edges(sense, out_edge)
    vdd = corner.vdd
    time_scale = header.time_scale
    tramp = header.ramp_time(slew, in_edge) * time_scale
    cload = load * header.cap_scale
    vstart, vend = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    tstop = RAMP_DELAY + tramp + SETTLE_FLOOR + SETTLE_AT_MAX_LOAD * load / cell.max_capacitance
    tmax = tramp / STEPS_PER_RAMP

    t_in = RAMP_DELAY + tramp * header.thresholds[f"input_threshold_pct_{in_edge}"] / 100
    out = cell.output
    control = edge_commands(header, vdd, pin, out, in_edge, out_edge, tmax, tstop) + [
        f"meas tran qin integ i(vin) from=0 to={tstop:.6g}",
        f"meas tran qhalf integ i(vin) from=0 to={t_in:.9g}",
        f"meas tran vsettle find v({out}) at={tstop * 0.9999:.6g}",
    ]

    sides = side_inputs(state, vdd)
    params = {"vstart": vstart, "vend": vend, "tramp": tramp} | sides.params
    text = DECK.substitute(
        title=f"NLDM of {cell.name} from {pin} at {corner.name}",
        vdd=f"{vdd:.6g}", vstart=repr(vstart), vend=repr(vend), tdelay=repr(RAMP_DELAY), tramp=repr(tramp),
        side_params=sides.param_text,
        section=corner.section, temp=f"{corner.temp:g}", options=OPTIONS, pin=pin,
        side_sources=sides.sources,
        ports=" ".join(cell.ports), cell=cell.name, output=out, cload=repr(cload),
        control="\n".join(control),
    )
    readback = {
        "@cload[capacitance]": cload,
        "@vin[pwl]": [0.0, vstart, RAMP_DELAY, vstart, RAMP_DELAY + tramp, vend],
    }
    readback.update(sides.readback)
    family = hashlib.sha256(f"{cell.name} {pin} {corner.name} {OPTIONS} {sorted(state)}".encode()).hexdigest()[:16]
    state_text = when_string(state) or "none"
    job = Job(
        deck=f"nldm {cell.name}", corner=corner.name,
        point=f"{pin}->{out} {out_edge} when {state_text} slew {slew:g} load {load:g}",
        family=family, text=text, params=params, alters={"cload": cload},
        readback=readback, settle={"vsettle": (vdd if out_edge == "rise" else 0.0, SETTLE_SHARE * vdd)},
    )
    retry_text = text.replace(f".options {OPTIONS}", f".options {RETRY_OPTIONS}")
    if retry_text == text:
        raise CharacterisationError(f"{job.label}: the deck has no options line to change for its second deck")
    job.retry = replace(job, deck=f"nldm {cell.name} gear", family=f"{family} gear", text=retry_text)
    return job


def receiver_halves(job_result, header, corner, in_edge, label):
    """Charge into the input up to its 50% point and after it, each over half the swing, in capacitance units."""
    values = job_result["measures"]
    sign = -1 if in_edge == "rise" else 1
    first = sign * values["qhalf"]
    second = sign * (values["qin"] - values["qhalf"])
    if first <= 0 or second <= 0:
        raise CharacterisationError(f"{label}: input charge before or after the 50% point has the wrong sign "
                                    f"({first:.3g} C, {second:.3g} C)")
    half = corner.vdd / 2 * header.cap_scale
    return first / half, second / half


def measure(job_result, header, corner, in_edge, out_edge, label):
    values = job_result["measures"]
    scale = header.time_scale
    delay = (values["tout"] - values["tin"]) / scale
    span = values["tupper"] - values["tlower"] if out_edge == "rise" else values["tlower"] - values["tupper"]
    if span <= 0:
        raise CharacterisationError(f"{label}: slew thresholds crossed out of order")
    transition = span / header.slew_derate / scale
    return delay, transition, input_capacitance(job_result, header, corner, in_edge, label)


def input_capacitance(job_result, header, corner, in_edge, label):
    """Charge into the input over the full swing divided by the swing, in capacitance units."""
    values = job_result["measures"]
    charge = -values["qin"] if in_edge == "rise" else values["qin"]
    if charge <= 0:
        raise CharacterisationError(f"{label}: input charge {charge:.3g} C has the wrong sign")
    return charge / corner.vdd / header.cap_scale


class _Table:
    def __init__(self, cell, arc, pin, sense, states, out_edge, grid):
        self.cell, self.arc, self.pin, self.sense = cell, arc, pin, sense
        self.states = states
        self.out_edge = out_edge
        self.in_edge = edges(sense, out_edge)
        self.kit_slews, self.kit_loads = grid
        self.refiner = Refiner(grid[0], grid[1])
        self.generator = self.refiner.run()
        self.capacitance = {}
        self.receiver_state = receiver_state(Function(cell.function), pin, cell.inputs)


def characterise(kit, corner_name, cell_names, runner, progress=print):
    corner = kit.corner(corner_name)
    header = kit.header(corner_name)
    models = {}
    tables = []
    for name in cell_names:
        cell = kit.cell(corner_name, name)
        arcs = []
        for arc, states in timing_arcs(cell):
            model = ArcModel(pin=arc.related_pin, sense=arc.timing_sense, when=arc.when, states=states, tables={})
            for out_edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
                if arc.grids[kind] != arc.grids[f"{out_edge}_transition"]:
                    raise CharacterisationError(f"{name}: delay and transition grids of {out_edge} differ")
                table = _Table(cell, model, arc.related_pin, arc.timing_sense, states, out_edge, arc.grids[kind])
                tables.append(table)
            arcs.append(model)
        models[name] = CellModel(cell=cell, corner=corner, header=header, arcs=arcs, capacitance={})

    # Run every table's refinement in lock step, so each batch fills the pool
    wanted = {}
    for table in tables:
        wanted[id(table)] = next(table.generator)
    round_number = 0
    while wanted:
        round_number += 1
        jobs, owners = [], []
        for table in tables:
            if id(table) not in wanted:
                continue
            for point in wanted[id(table)]:
                for state in table.states:
                    jobs.append(nldm_job(kit, corner, header, table.cell, table.pin, state, table.sense,
                                         table.out_edge, *point))
                    owners.append((table, point, state))
        results = runner.run(jobs)

        collected = {}
        for (table, point, state), job, result in zip(owners, jobs, results):
            delay, transition, capacitance = measure(result, header, corner, table.in_edge, table.out_edge, job.label)
            collected.setdefault((id(table), point), []).append((state, delay, transition, capacitance))
            model = models[table.cell.name]
            if "seconds" in result:
                model.simulated += 1
                model.sim_seconds += result["seconds"]

            # Receiver capacitance at the kit's slews into the smallest kit load, in the pin's named state
            slew, load = point
            if load == table.kit_loads[0] and slew in table.kit_slews and state == table.receiver_state:
                halves = receiver_halves(result, header, corner, table.in_edge, job.label)
                entry = model.receiver.setdefault(table.pin, {}).setdefault(table.in_edge, {})
                entry.setdefault(slew, halves)
        for table in tables:
            if id(table) not in wanted:
                continue
            for point in wanted[id(table)]:
                table.refiner.values[point] = envelope(collected[(id(table), point)])
                table.capacitance[point] = max(entry[3] for entry in collected[(id(table), point)])
            try:
                wanted[id(table)] = next(table.generator)
            except StopIteration:
                del wanted[id(table)]
        progress(f"  round {round_number}: {len(jobs)} points, {len(wanted)} tables still refining")

    # Gather tables, each state's own tables and input capacitance per cell
    for table in tables:
        refiner = table.refiner

        def table_set(first):
            delay, transition = refiner.tables(first)
            return TableSet(slews=list(refiner.slews), loads=list(refiner.loads), delay=delay,
                            transition=transition, checks=refiner.checks, unresolved=dict(refiner.unresolved),
                            kit_grid=(len(table.kit_slews), len(table.kit_loads)))

        table.arc.tables[table.out_edge] = table_set(0)
        if len(table.states) > 1:
            for number, state in enumerate(table.states):
                table.arc.state_tables.setdefault(when_string(state), {})[table.out_edge] = table_set(2 + 2 * number)
        model = models[table.cell.name]
        model.points += len(table.refiner.values) * len(table.states)
        samples = [table.capacitance[(s, l)] for s in table.kit_slews for l in table.kit_loads]
        model.capacitance.setdefault(table.pin, {}).setdefault(table.in_edge, []).extend(samples)
    kit_slews = {(table.cell.name, table.pin): table.kit_slews for table in tables}
    for model in models.values():
        for pin in model.cell.inputs:
            if set(model.capacitance.get(pin, {})) != {"rise", "fall"}:
                raise CharacterisationError(f"{model.cell.name}: pin {pin} lacks a rise or fall capacitance")
            for edge, entry in model.receiver.get(pin, {}).items():
                if sorted(entry) != sorted(kit_slews[(model.cell.name, pin)]):
                    raise CharacterisationError(f"{model.cell.name}: pin {pin} {edge} has receiver capacitance at "
                                                f"{len(entry)} of the kit's input slews")
            if set(model.receiver.get(pin, {})) != {"rise", "fall"}:
                raise CharacterisationError(f"{model.cell.name}: pin {pin} lacks a rise or fall receiver capacitance")
    return models
