# Direct runs of a driver into the full net

import hashlib
import math
from importlib.resources import files
from string import Template

from .characterise import OPTIONS, RAMP_DELAY, SETTLE_AT_MAX_LOAD, SETTLE_FLOOR, SETTLE_SHARE, STEPS_PER_RAMP
from .characterise import edge_commands, edges, measure, nldm_job, side_inputs
from .logic import when_string
from .receivers import PULSE, SEQUENTIAL_DELAY, clear_output, pulse_source
from .ngspice import Job

DECK = Template(files("askew").joinpath("decks/net.sp").read_text())
# The search on a lumped load stops at 0.05% of the full net's delay, within 20 steps
MATCH_SHARE = 5e-4
MOST_STEPS = 20
# Its second load lies at least this share of the first away from it
SPREAD = 1e-3
SPREAD_SLOPE = 1e-2
# Allowance for each receiving cell's input, for the stop time only
RECEIVER_ALLOWANCE = 10e-15
# A resistive net settles with its own time constant too: the stop time covers this many times the net's whole
# resistance times its capacitance where that is longer than the driver's share. The driver's share alone left
# 1.2% of the swing at the far end of the 50 kohm line driven by sg13g2_nor3_1 at slow_1p08V_125C
NET_SETTLE = 6


class DirectError(RuntimeError):
    pass


def _nodes(net, driver_output, receivers):
    names = {net.driver: driver_output}
    for number, receiver in enumerate(receivers, start=1):
        names[receiver.pin] = f"load{number}"
    for number, node in enumerate(node for node in net.nodes if node not in names):
        names[node] = f"n{number + 1}"
    return names


def net_lines(net, names):
    lines = []
    for element in net.resistors:
        first, second = element.nodes
        lines.append(f"R{element.ident} {names[first]} {names[second]} {float(element.value)!r}")
    for element in net.capacitors:
        first, second = element.nodes
        lines.append(f"C{element.ident} {names[first]} {names[second] if second else 0} {float(element.value)!r}")
    for element in net.inductors:
        first, second = element.nodes
        lines.append(f"L{element.ident} {names[first]} {names[second]} {float(element.value)!r}")
    return lines


def net_job(kit, corner, header, cell, pin, state, sense, out_edge, slew, net, receivers, case):
    """The driver's transistor netlist into the full net, every receiver a transistor netlist too."""
    in_edge = edges(sense, out_edge)
    vdd = corner.vdd
    tramp = header.ramp_time(slew, in_edge) * header.time_scale
    vstart, vend = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    names = _nodes(net, cell.output, receivers)
    # A receiver whose named state takes a clock pulse has it before the input moves
    pulsed = any(level == PULSE for receiver in receivers for level in receiver.state.values())
    tdelay = SEQUENTIAL_DELAY if pulsed else RAMP_DELAY

    # Receivers in their named states, each with its smallest table load at its output
    receiver_lines = []
    total = float(net.capacitance)
    for number, receiver in enumerate(receivers, start=1):
        ports = {port: port for port in receiver.cell.ports}
        ports[receiver.input] = names[receiver.pin]
        ports[receiver.cell.output] = f"out{number}"
        for other, level in receiver.state.items():
            if level == PULSE:
                ports[other] = f"pulse{number}"
                receiver_lines.append(pulse_source(f"{other}{number}", f"pulse{number}", vdd))
                continue
            ports[other] = f"out{number}" if level == receiver.cell.output else ("VDD" if level else "VSS")
        load = receiver.cell.smallest_load * header.cap_scale
        receiver_lines += [f"X{number + 1} {' '.join(ports[port] for port in receiver.cell.ports)} "
                           f"{receiver.cell.name}", f"Cout{number} out{number} 0 {load!r}"]
        total += RECEIVER_ALLOWANCE

    # Stop time from the net's total capacitance against the driver's largest table load, or from the net's own
    # resistance where that is longer
    tstop = tdelay + tramp + SETTLE_FLOOR + settle_time(net, total, cell.max_capacitance * header.cap_scale)
    tmax = tramp / STEPS_PER_RAMP
    thresholds = header.thresholds
    v_out = vdd * thresholds[f"output_threshold_pct_{out_edge}"] / 100
    v_lower = vdd * thresholds[f"slew_lower_threshold_pct_{out_edge}"] / 100
    v_upper = vdd * thresholds[f"slew_upper_threshold_pct_{out_edge}"] / 100
    out = cell.output
    # The run's accepted time steps, which with the receivers give its cost
    control = edge_commands(header, vdd, pin, out, in_edge, out_edge, tmax, tstop) + [
        f"meas tran vsettle find v({out}) at={tstop * 0.9999:.6g}",
        "let tsteps = length(time)",
    ]
    settle = {"vsettle": (vdd if out_edge == "rise" else 0.0, SETTLE_SHARE * vdd)}
    # A combinational receiver's output must have switched too, as its named state lets it
    for number, receiver in enumerate(receivers, start=1):
        node = names[receiver.pin]
        control += [
            f"meas tran tload{number} when v({node})={v_out:.6g} {out_edge}=1",
            f"meas tran tlower{number} when v({node})={v_lower:.6g} {out_edge}=1",
            f"meas tran tupper{number} when v({node})={v_upper:.6g} {out_edge}=1",
            f"meas tran vsettle{number} find v({node}) at={tstop * 0.9999:.6g}",
        ]
        settle[f"vsettle{number}"] = settle["vsettle"]
        # A clear in its named state: its output high before its active edge, low after it
        levels = clear_output(receiver.cell, receiver.input, out_edge, vdd)
        if levels:
            control += [f"meas tran vqbefore{number} find v(out{number}) at={tdelay * 0.99:.6g}",
                        f"meas tran vqafter{number} find v(out{number}) at={tstop * 0.9999:.6g}"]
            settle[f"vqbefore{number}"] = (levels[0], SETTLE_SHARE * vdd)
            settle[f"vqafter{number}"] = (levels[1], SETTLE_SHARE * vdd)
        if receiver.cell.sequential:
            continue
        control += [
            f"meas tran vbefore{number} find v(out{number}) at={RAMP_DELAY / 2:.6g}",
            f"meas tran vswitch{number} find v(out{number}) at={tstop * 0.9999:.6g}",
        ]
        high = receiver.settled_output(out_edge)
        settle[f"vbefore{number}"] = (0.0 if high else vdd, SETTLE_SHARE * vdd)
        settle[f"vswitch{number}"] = (vdd if high else 0.0, SETTLE_SHARE * vdd)

    sides = side_inputs(state, vdd)
    params = {"vstart": vstart, "vend": vend, "tramp": tramp} | sides.params
    text = DECK.substitute(
        title=f"{cell.name} from {pin} into {case} at {corner.name}",
        vdd=f"{vdd:.6g}", vstart=repr(vstart), vend=repr(vend), tdelay=repr(tdelay), tramp=repr(tramp),
        side_params=sides.param_text,
        section=corner.section, temp=f"{corner.temp:g}", options=OPTIONS, pin=pin,
        side_sources=sides.sources,
        ports=" ".join(cell.ports), cell=cell.name, net="\n".join(net_lines(net, names)),
        receivers="\n".join(receiver_lines), control="\n".join(control),
    )
    readback = {"@vin[pwl]": [0.0, vstart, tdelay, vstart, tdelay + tramp, vend]}
    readback.update(sides.readback)
    family = hashlib.sha256(f"{cell.name} {pin} {corner.name} {case} {sorted(state.items())} {text}"
                            .encode()).hexdigest()[:16]
    return Job(deck=f"net {cell.name} {case}", corner=corner.name,
               point=f"{pin}->{out} {out_edge} when {when_string(state) or 'none'} slew {slew:g} into {case}",
               family=family, text=text, params=params, readback=readback, settle=settle)


def settle_time(net, total, max_capacitance):
    """The share of a direct run's stop time that lets the driver and the net settle, in seconds: the driver's
    share at the total capacitance (with the receivers' allowance), or NET_SETTLE times the net's whole
    resistance times that capacitance where that is longer."""
    resistance = float(sum(element.value for element in net.resistors))
    return max(SETTLE_AT_MAX_LOAD * total / max_capacitance, NET_SETTLE * resistance * total)


def time_steps(result):
    """The accepted time steps of a direct run; a run without the count is garbled."""
    count = result["measures"].get("tsteps")
    if count is None or count != int(count) or count < 2:
        raise DirectError(f"direct run gives no count of time steps ({count})")
    return int(count)


def net_figures(result, header, out_edge, loads):
    """Driver delay and slew, then each load's delay and slew, in the Liberty's time unit."""
    values = result["measures"]
    scale = header.time_scale

    def slew(lower, upper):
        span = values[upper] - values[lower] if out_edge == "rise" else values[lower] - values[upper]
        if span <= 0:
            raise DirectError(f"slew thresholds crossed out of order ({lower}, {upper})")
        return span / header.slew_derate / scale

    driver = ((values["tout"] - values["tin"]) / scale, slew("tlower", "tupper"))
    load_figures = [((values[f"tload{number}"] - values["tin"]) / scale, slew(f"tlower{number}", f"tupper{number}"))
                    for number in range(1, loads + 1)]
    return driver, load_figures


class EquivalentSearch:
    """Steps on a lumped load from a first guess until the driver's 50% delay matches the full net's.

    The second load is a Newton step with the delay table's slope, and the rest are secant steps. The search
    ends once a tried load matches within the share, and gives the root of the line through its last two loads,
    so that where it started moves the result by far less than the share.
    """

    def __init__(self, target, start, slope, steps=MOST_STEPS, share=MATCH_SHARE):
        if not (target > 0 and start > 0 and slope > 0):
            raise DirectError(f"equivalent search needs a positive target, first load and delay slope, "
                              f"not {target}, {start}, {slope}")
        self.target, self.start, self.slope = target, start, slope
        self.steps, self.share = steps, share
        self.tried = []

    def _matched(self, delay):
        return abs(delay - self.target) <= self.share * self.target

    def _root(self):
        """The root of the line through the last two tried loads."""
        (low, delay_low), (high, delay_high) = self.tried[-2:]
        if delay_high == delay_low:
            raise DirectError(f"equivalent search stalled at {high:.6g} pF: two loads give one delay")
        return high - (delay_high - self.target) * (high - low) / (delay_high - delay_low)

    def _clamped(self, load):
        # Let a step at most double or halve the load, so that a curve that never meets the target runs into
        # the step limit rather than off to a load of no meaning
        last = self.tried[-1][0]
        return min(max(load, last / 2), last * 2)

    def run(self):
        """Generator: yields a load in pF and takes back its delay in ns; returns the root once a load matches."""
        delay = yield self.start
        self.tried.append((self.start, delay))
        # Keep the second load clear of the first, so that the line through both is well defined
        step = (self.target - delay) / self.slope
        if abs(step) < SPREAD * self.start:
            step = math.copysign(SPREAD * self.start, self.target - delay)
        load = self._clamped(self.start + step)
        while True:
            if len(self.tried) >= self.steps:
                last, delay = self.tried[-1]
                raise DirectError(f"equivalent search did not match {self.target * 1e3:.4f} ps within 0.05% in "
                                  f"{self.steps} steps (last {last:.6g} pF, off by "
                                  f"{(delay - self.target) * 1e3:.4f} ps)")
            delay = yield load
            self.tried.append((load, delay))
            if any(self._matched(each) for _, each in self.tried[-2:]):
                found = self._root()
                if found <= 0:
                    raise DirectError(f"equivalent search ended at a load of {found:.6g} pF")
                return found
            load = self._clamped(self._root())


def table_slope(table, slew, load):
    """The delay table's slope over load at a point, in its own units, from loads 1% either side."""
    return (table.at(slew, load * (1 + SPREAD_SLOPE)) - table.at(slew, load * (1 - SPREAD_SLOPE))) / (
        2 * SPREAD_SLOPE * load)


def equivalent_capacitor(run, kit, corner, header, cell, pin, state, sense, out_edge, slew, target, start, slope):
    """The lumped load (pF) with the full net's driver delay, by one job at a time through `run`."""
    in_edge = edges(sense, out_edge)
    search = EquivalentSearch(target, start, slope)
    steps = search.run()
    load = next(steps)
    try:
        while True:
            job = nldm_job(kit, corner, header, cell, pin, state, sense, out_edge, slew, load)
            delay = measure(run(job), header, corner, in_edge, out_edge, job.label)[0]
            load = steps.send(delay)
    except StopIteration as done:
        return done.value, search.tried
