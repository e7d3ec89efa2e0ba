# Receiver models of the cells that fixture nets reach

import re

import pytest

from askew import receivers

SLEW = 0.174


class _SessionRunner:
    def __init__(self, session):
        self.session = session

    def run(self, jobs):
        return [self.session.run(job) for job in jobs]


def _integrated(session, kit, corner, cell, pin, state, edge):
    """The input's charge up to its 50% point and after it, from a current-controlled source into 1 pF, in fF."""
    typ, header = kit.corner(corner), kit.header(corner)
    job = receivers.receiver_job(kit, typ, header, cell, pin, state, edge, SLEW)
    tramp = job.params["tramp"]
    t_half = receivers.SEQUENTIAL_DELAY + tramp / 2
    tstop = float(re.search(r"^tran \S+ (\S+)", job.text, re.M).group(1))
    # A time constant of 1 ms holds the charge of a few ns, and keeps the leakage offset at millivolts
    circuit = "Fint 0 qint Vin 1\nCint qint 0 1p\nRint qint 0 1e9\n"
    start = receivers.SEQUENTIAL_DELAY
    control = (f"set num_threads=1\ntran {tramp / 2:.6g} {tstop:.6g} 0 {tramp / 2:.6g}\n"
               f"meas tran vstart find v(qint) at={start:.9g}\n"
               f"meas tran vhalf find v(qint) at={t_half:.9g}\nmeas tran vend find v(qint) at={tstop * 0.9999:.6g}\n")
    text = job.text.replace(".control\n", circuit + ".control\n")
    text = re.sub(r"(?s)\.control\n.*\.endc", ".control\n" + control + ".endc", text)
    from dataclasses import replace

    found = session.run(replace(job, text=text, family=job.family + " integrator", settle={}, retry=None))
    values = found["measures"]

    # The integrator holds the input's leakage from the operating point, so only its changes count
    to_femtofarad = 1e-12 / (typ.vdd / 2) / 1e-15
    first = abs(values["vhalf"] - values["vstart"]) * to_femtofarad
    second = abs(values["vend"] - values["vhalf"]) * to_femtofarad
    return first, second


def test_flip_flop_d_and_clock_against_an_integrator(session, kit, corner):
    print(f"sg13g2_dfrbpq_1 D and CLK at {SLEW} ns, rising: the model against an integrator of the input current")
    models = receivers.characterise_receivers(kit, corner, ["sg13g2_dfrbpq_1"], _SessionRunner(session),
                                              {"sg13g2_dfrbpq_1": ["D", "CLK"]})
    model = models["sg13g2_dfrbpq_1"]
    cell = model.cell
    for pin in ("D", "CLK"):
        first, second = model.receiver[pin]["rise"][SLEW]
        integrated = _integrated(session, kit, corner, cell, pin, model.states[pin], "rise")
        print(f"  {pin} in {model.states[pin]}: model {first * 1e3:.3f} and {second * 1e3:.3f} fF, integrator "
              f"{integrated[0]:.3f} and {integrated[1]:.3f} fF")
        assert integrated[0] == pytest.approx(first * 1e3, rel=0.02)
        assert integrated[1] == pytest.approx(second * 1e3, rel=0.02)

    # With the reset asserted the D pin draws far less, so the wrong state cannot pass
    asserted = _integrated(session, kit, corner, cell, "D", {"RESET_B": 0, "CLK": 0}, "rise")
    wanted = model.receiver["D"]["rise"][SLEW]
    print(f"  D with RESET_B low: {asserted[0]:.3f} and {asserted[1]:.3f} fF")
    assert abs(sum(asserted) - sum(wanted) * 1e3) > 0.2 * sum(wanted) * 1e3


def test_named_states_of_a_flip_flop(kit, corner):
    cell = receivers.receiver_cell(kit, corner, "sg13g2_dfrbpq_1")
    print(f"{cell.name}: clock {cell.clock}, data {cell.data}, clear {cell.clear}, ports {cell.ports}")
    assert receivers.named_state(cell, "D") == {"RESET_B": 1, "CLK": 0}
    assert receivers.named_state(cell, "CLK") == {"RESET_B": 1, "D": "Q"}
    assert receivers.named_state(cell, "RESET_B") == {"D": 1, "CLK": receivers.PULSE}
    assert receivers.clear_output(cell, "RESET_B", "fall", 1.2) == (1.2, 0.0)
    assert receivers.clear_output(cell, "RESET_B", "rise", 1.2) == (0.0, 0.0)
    assert receivers.clear_output(cell, "D", "fall", 1.2) is None
    with pytest.raises(receivers.ReceiverError, match="has no input QQ"):
        receivers.named_state(cell, "QQ")


def test_named_states_of_combinational_receivers(kit, corner):
    for name, pin, state in (("sg13g2_o21ai_1", "B1", {"A1": 0, "A2": 1}), ("sg13g2_nand2b_1", "A_N", {"B": 1}),
                             ("sg13g2_mux2_1", "S", {"A0": 0, "A1": 1})):
        assert receivers.named_state(receivers.receiver_cell(kit, corner, name), pin) == state


def test_a_missing_cell_fails(kit, corner):
    with pytest.raises(receivers.ReceiverError, match="sg13g2_nocell_1"):
        receivers.receiver_cell(kit, corner, "sg13g2_nocell_1")


def test_committed_receiver_files_read_in_opensta_with_no_warning(tmp_path):
    from pathlib import Path

    from askew import sta

    files = sorted(Path("libs").glob("*/receivers/*.lib"))
    print(f"{len(files)} receiver-only files")
    assert len(files) == 72
    sta.run("".join(f"read_liberty {path.resolve()}\n" for path in files) + "exit\n", tmp_path, "receivers")


def test_flip_flop_reset_on_its_active_edge_against_an_integrator(session, kit, corner):
    print(f"sg13g2_dfrbpq_1 RESET_B at {SLEW} ns: the model against an integrator, falling (active) and rising")
    models = receivers.characterise_receivers(kit, corner, ["sg13g2_dfrbpq_1"], _SessionRunner(session),
                                              {"sg13g2_dfrbpq_1": ["RESET_B"]})
    model = models["sg13g2_dfrbpq_1"]
    state = model.states["RESET_B"]
    for edge in ("fall", "rise"):
        first, second = model.receiver["RESET_B"][edge][SLEW]
        integrated = _integrated(session, kit, corner, model.cell, "RESET_B", state, edge)
        print(f"  {edge} in {state}: model {first * 1e3:.3f} and {second * 1e3:.3f} fF, integrator "
              f"{integrated[0]:.3f} and {integrated[1]:.3f} fF")
        assert integrated[0] == pytest.approx(first * 1e3, rel=0.02)
        assert integrated[1] == pytest.approx(second * 1e3, rel=0.02)

    # With D low the pulse stores a low output, so the reset switches nothing, which the model's run refuses
    job = receivers.receiver_job(kit, kit.corner(corner), kit.header(corner), model.cell, "RESET_B",
                                 {"D": 0, "CLK": receivers.PULSE}, "fall", SLEW)
    from askew.ngspice import SpiceError

    with pytest.raises(SpiceError, match="vqbefore"):
        session.run(job)


def test_a_clear_that_never_releases_stops_its_receiver_run(session, kit, corner):
    """A listed miss: on the release the output stays low whether or not the clear moves, so the run's checks
    cannot tell a clear that is held asserted; a second clock pulse after the release would."""
    from dataclasses import replace

    from askew.ngspice import SpiceError
    from conftest import listed_miss

    cell = receivers.receiver_cell(kit, corner, "sg13g2_dfrbpq_1")
    state = receivers.named_state(cell, "RESET_B")
    job = receivers.receiver_job(kit, kit.corner(corner), kit.header(corner), cell, "RESET_B", state, "rise", SLEW)
    line = next(line for line in job.text.splitlines() if line.endswith(cell.name))
    # The cell's clear held at ground in place of the ramp
    held = line.split()
    held[1 + cell.ports.index("RESET_B")] = "0"
    text = job.text.replace(line, " ".join(held))
    try:
        session.run(replace(job, text=text, family=job.family + " held"))
        missed, detail = True, "the run with the clear held low passed its checks"
    except SpiceError as error:
        missed, detail = False, str(error)
    listed_miss("miss:receiver_release:sg13g2_dfrbpq_1", missed, detail)
