# Driver DC output characteristic

import hashlib
from dataclasses import dataclass, field
from importlib.resources import files
from string import Template

import numpy as np

from .characterise import OPTIONS, CharacterisationError, edges, side_inputs, timing_arcs
from .logic import when_string
from .ngspice import Job

DECK = Template(files("askew").joinpath("decks/dc.sp").read_text())
STEPS = 240
CURRENT_VECTOR = "i(vout)"
# The sweep accumulates its step, and its last point misses the end rail by rounding
RAIL_TOLERANCE = 1e-9


@dataclass
class Characteristic:
    cell: str
    pin: str
    when: str | None
    edge: str
    corner: str
    progress: np.ndarray
    current: np.ndarray
    state: dict = field(default_factory=dict)
    # The DC table over the input's voltage too, where the current that follows the input is wanted
    table: object = None

    @property
    def label(self):
        side = when_string(self.state) or "none"
        return (f"{self.cell} pin {self.pin} when {self.when or 'none'}, side state {side}, "
                f"{self.edge} output, corner {self.corner}")

    def at(self, u):
        u = np.asarray(u, dtype=float)
        if np.any(u < 0.0) or np.any(u > 1.0):
            raise ValueError(f"{self.label}: progress {u} lies outside 0 to 1")
        value = np.interp(u, self.progress, self.current)
        return float(value) if value.ndim == 0 else value


def voltage_vector(cell):
    return f"v({cell.output.lower()})"


def characteristic_job(kit, corner, header, cell, pin, state, sense, out_edge):
    in_edge = edges(sense, out_edge)
    vdd = corner.vdd
    vhold = vdd if in_edge == "rise" else 0.0
    vstart, vend = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    step = (vend - vstart) / STEPS
    control = [
        "set num_threads=1",
        f"dc vout {vstart!r} {vend!r} {step!r}",
    ]

    sides = side_inputs(state, vdd)
    params = {"vhold": vhold} | sides.params
    text = DECK.substitute(
        title=f"DC output characteristic of {cell.name} from {pin} at {corner.name}",
        vdd=f"{vdd:.6g}", vhold=repr(vhold),
        side_params=sides.param_text,
        section=corner.section, temp=f"{corner.temp:g}", options=OPTIONS, pin=pin,
        side_sources=sides.sources,
        ports=" ".join(cell.ports), cell=cell.name, output=cell.output,
        control="\n".join(control),
    )
    readback = {"@vin[dc]": vhold}
    readback.update(sides.readback)
    family = hashlib.sha256(f"dc {cell.name} {pin} {corner.name} {OPTIONS} {sorted(state)}".encode()).hexdigest()[:16]
    return Job(
        deck=f"dc {cell.name}", corner=corner.name,
        point=f"{pin}->{cell.output} {out_edge} when {when_string(state) or 'none'}",
        family=family, text=text, params=params, readback=readback,
        vectors=(voltage_vector(cell), CURRENT_VECTOR),
    )


def read_characteristic(result, corner, cell, pin, state, out_edge, when=None):
    made = Characteristic(cell=cell.name, pin=pin, when=when, edge=out_edge, corner=corner.name,
                          progress=np.empty(0), current=np.empty(0), state=dict(state))

    # Take both vectors whole and finite
    vectors = result.get("vectors") if isinstance(result, dict) else None
    if not isinstance(vectors, dict):
        raise CharacterisationError(f"{made.label}: the DC result holds no vectors")
    arrays = {}
    for name in (voltage_vector(cell), CURRENT_VECTOR):
        try:
            arrays[name] = np.asarray(vectors[name], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{made.label}: vector {name} is missing or garbled") from error
        if arrays[name].shape != (STEPS + 1,) or not np.all(np.isfinite(arrays[name])):
            raise CharacterisationError(f"{made.label}: vector {name} does not hold {STEPS + 1} finite values")
    voltage = arrays[voltage_vector(cell)]
    current = arrays[CURRENT_VECTOR]

    # Count current in the direction of the edge, which is into the source on a rising output
    vdd = corner.vdd
    if out_edge == "rise":
        made.progress, made.current = voltage / vdd, current
    else:
        made.progress, made.current = (vdd - voltage) / vdd, -current

    # Require a sweep from rail to rail in rising progress
    if abs(made.progress[0]) > RAIL_TOLERANCE or abs(made.progress[-1] - 1.0) > RAIL_TOLERANCE:
        raise CharacterisationError(f"{made.label}: the sweep runs from {made.progress[0]:.6g} to "
                                    f"{made.progress[-1]:.6g} of the swing, not from 0 to 1")
    if np.any(np.diff(made.progress) <= 0):
        raise CharacterisationError(f"{made.label}: the sweep's progress does not rise")
    return made


def check_positive(characteristic, header):
    """Smallest current over the slew thresholds' span, which must be positive."""
    edge = characteristic.edge
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    inside = (characteristic.progress >= lower) & (characteristic.progress <= upper)
    progress = np.concatenate(([lower], characteristic.progress[inside], [upper]))
    current = np.concatenate(([characteristic.at(lower)], characteristic.current[inside], [characteristic.at(upper)]))
    weakest = int(np.argmin(current))
    if not current[weakest] > 0:
        raise CharacterisationError(f"{characteristic.label}: the drive current is not positive over "
                                    f"{lower:.0%} to {upper:.0%} of the edge ({current[weakest] * 1e6:.4g} uA "
                                    f"at progress {progress[weakest]:.4f})")
    return float(current[weakest])


def cell_characteristics(kit, corner_name, cell_name, runner):
    """Every arc, side state and output edge of a cell, each checked over the slew span."""
    corner = kit.corner(corner_name)
    header = kit.header(corner_name)
    cell = kit.cell(corner_name, cell_name)

    # Build one DC job for each arc, state and edge
    jobs, owners = [], []
    for arc, states in timing_arcs(cell):
        for state in states:
            for out_edge in ("rise", "fall"):
                jobs.append(characteristic_job(kit, corner, header, cell, arc.related_pin, state, arc.timing_sense,
                                               out_edge))
                owners.append((arc, state, out_edge))

    # Run them as one batch and check each
    found = []
    for (arc, state, out_edge), result in zip(owners, runner.run(jobs)):
        made = read_characteristic(result, corner, cell, arc.related_pin, state, out_edge, arc.when)
        check_positive(made, header)
        found.append(made)
    return found
