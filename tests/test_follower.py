import math
from dataclasses import replace

import numpy as np
import pytest

from askew import ceff, characteristic, drive, follower
from askew.characterise import CharacterisationError, nldm_job
from askew.ceff import Thresholds
from askew.follower import FollowerMiss, InputDriven, InputTable, fit_own, fit_stage, lumped_figures, stepped_pin
from askew.loads import Waveform
from askew.pimodel import PiModel
from askew.points import state_outputs
from askew.runner import Runner
from askew.written import WrittenLibrary

FEMTO, PICO, VDD = 1e-15, 1e-12, 1.2
CORNER = "typ_1p20V_25C"


def table(rows):
    rows = np.asarray(rows, dtype=float)
    return InputTable("test", np.linspace(0.0, 1.0, len(rows)), np.linspace(0.0, 1.0, len(rows[0])), rows)


def test_a_constant_current_into_one_capacitor_is_a_ramp():
    pin = stepped_pin(lambda number, u: 0.2e-3, PiModel(50 * FEMTO, 0.0, 0.0), VDD, -10 * PICO, 400 * PICO, 4000)
    # 0.2 mA into 50 fF moves 1.2 V in 300 ps
    assert pin.crossing(0.5) == pytest.approx(-10 * PICO + 150 * PICO, rel=1e-9)


def test_a_constant_current_into_a_pi_model_against_the_two_pole_solution():
    near, resistance, far, current = 20 * FEMTO, 1e3, 80 * FEMTO, 0.3e-3
    pin = stepped_pin(lambda number, u: current, PiModel(near, resistance, far), VDD, 0.0, 100 * PICO, 2000)
    total, tau = near + far, resistance * near * far / (near + far)
    hand = (current * pin.time / total + current * resistance * far ** 2 / total ** 2 * -np.expm1(-pin.time / tau))
    inside = hand / VDD < 1
    print(f"largest difference {np.max(np.abs(pin.progress - hand / VDD)[inside]):.1e}")
    assert np.max(np.abs(pin.progress - hand / VDD)[inside]) < 1e-12


def test_a_pin_without_capacitance_is_refused():
    with pytest.raises(FollowerMiss, match="pin without capacitance"):
        stepped_pin(lambda number, u: 1e-3, PiModel(0.0, 100.0, 80 * FEMTO), VDD, 0.0, 100 * PICO, 100)


def test_the_current_is_bilinear_between_rows_in_the_sources_frame():
    source = InputDriven(table([[0.0, 0.0, 0.0], [2e-4, 1e-4, 0.0], [4e-4, 3e-4, 0.0]]), ramp=100 * PICO,
                         threshold=0.5)
    # At t = 0 the input is halfway, on the middle row; 25 ps later it is halfway between rows two and three
    current = source.function(np.array([0.0, 25 * PICO, 1e-9]))
    assert current(0, 0.25) == pytest.approx(1.5e-4)
    assert current(1, 0.25) == pytest.approx(1.5e-4 + 0.5 * (3.5e-4 - 1.5e-4))
    assert current(2, 0.5) == pytest.approx(3e-4)


class Made:
    label, edge = "inv_2 A", "rise"


class Cell:
    output = "Y"


def swept(rows, columns, voltage=None):
    voltage = np.tile(np.linspace(0.0, VDD, columns), rows) if voltage is None else voltage
    return {"vectors": {"v(y)": voltage, "i(vout)": np.repeat(np.arange(rows, dtype=float), columns)}}


def test_a_table_that_is_short_missing_or_not_monotonic_fails_and_a_falling_input_reverses_its_rows():
    rows, columns = follower.INPUTS + 1, characteristic.STEPS + 1
    with pytest.raises(CharacterisationError, match="does not hold"):
        follower.read_table(swept(3, 10), Made(), Cell(), "negative_unate", VDD)
    with pytest.raises(CharacterisationError, match="no vectors"):
        follower.read_table({}, Made(), Cell(), "negative_unate", VDD)
    backwards = np.tile(np.linspace(VDD, 0.0, columns), rows)
    with pytest.raises(CharacterisationError, match="does not rise"):
        follower.read_table(swept(rows, columns, backwards), Made(), Cell(), "negative_unate", VDD)
    bent = np.tile(VDD * np.linspace(0.0, 1.0, columns) ** 2, rows)
    with pytest.raises(CharacterisationError, match="uniform grid"):
        follower.read_table(swept(rows, columns, bent), Made(), Cell(), "negative_unate", VDD)

    # A rising output of an inverting cell follows a falling input, so the last swept row comes first
    found = follower.read_table(swept(rows, columns), Made(), Cell(), "negative_unate", VDD)
    assert found.current[0][0] == rows - 1 and found.current[-1][0] == 0
    found = follower.read_table(swept(rows, columns), Made(), Cell(), "positive_unate", VDD)
    assert found.current[0][0] == 0


# Second simulations: the cell's own transistors drive the pi model as a circuit at the same input slew, and the
# closest figures of the model's pin are the 50% time and, for a one-stage cell, its spans either side
SECOND = {
    "sg13g2_inv_2": (drive.Point(CORNER, "sg13g2_inv_2", "A", "", "fall", 0.9, "metal2_1mm"), 0.03),
    "sg13g2_buf_8": (drive.Point(CORNER, "sg13g2_buf_8", "A", "", "fall", 0.25, "metal2_1mm"), None),
}


@pytest.mark.parametrize("cell", sorted(SECOND))
def test_the_pin_against_a_second_simulation_of_the_cell_into_the_pi_model(kit, tmp_path, cell):
    point, spread = SECOND[cell]
    library = WrittenLibrary()
    item = drive.setting(kit, library, point)
    header, corner = kit.header(CORNER), kit.corner(CORNER)
    pi = PiModel(20 * FEMTO, 2000.0, 40 * FEMTO)
    with Runner(kit, folder=str(tmp_path / "run"), cache_folder=None, workers=1) as runner:
        output = state_outputs(kit, {0: item}, runner)[0][0]
        job = nldm_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense, point.edge,
                       point.slew, 0.06)
        lines = [line for line in job.text.splitlines() if not line.startswith("Cload")]
        out = item.kit_cell.output
        lines[lines.index(".control"):lines.index(".control")] = [
            f"Cnear {out} 0 {float(pi.near)!r}", f"Rpi {out} farnode {float(pi.resistance)!r}",
            f"Cfar farnode 0 {float(pi.far)!r}"]
        lines[lines.index(".endc"):lines.index(".endc")] = [f"let vout = v({out.lower()})"]
        circuit = replace(job, text="\n".join(lines) + "\n", family=f"{job.family} pi", vectors=("time", "vout"),
                          alters={}, readback={}, retry=None)
        result, = runner.run([circuit])
    time = np.asarray(result["vectors"]["time"]) - result["measures"]["tin"]
    progress = 1 - np.asarray(result["vectors"]["vout"]) / corner.vdd
    grid = np.linspace(time[0], time[-1], 40001)
    real = Waveform(start=grid[0], step=grid[1] - grid[0], progress=np.interp(grid, time, progress))

    # The model at the Ceff of the same pi model, fitted to the written table
    edges = drive.thresholds(header, point.edge)
    written = item.written
    delay = lambda load: item.arc.delay(point.edge).at(point.slew, load / written.cap_unit) * written.time_unit
    slew = lambda load: item.arc.transition(point.edge).at(point.slew, load / written.cap_unit) * written.time_unit
    capacitance = ceff.effective_capacitance(output, pi, delay, slew, corner.vdd, edges).ceff
    pin, = follower.pins(item, header, output.table, [pi], capacitance, delay(capacitance), slew(capacitance),
                         corner.vdd, edges)

    def spans(waveform):
        times = [waveform.crossing(level) for level in (0.2, 0.5, 0.8)]
        return times[1], times[1] - times[0], times[2] - times[1]
    model, measured = spans(pin), spans(real)
    present = spans(drive.present_pin(ceff.fit_source(output, capacitance, delay(capacitance), slew(capacitance),
                                                      corner.vdd, edges), pi, edges))
    print(f"{cell}: 50% at {model[0] / PICO:.2f} ps against {measured[0] / PICO:.2f} ps, 20% to 50% "
          f"{model[1] / PICO:.2f} ps against {measured[1] / PICO:.2f} ps, 50% to 80% {model[2] / PICO:.2f} ps "
          f"against {measured[2] / PICO:.2f} ps in the circuit; the source that follows the pin alone gives "
          f"{present[1] / PICO:.2f} ps and {present[2] / PICO:.2f} ps")
    assert output.table.stage == (None if spread else "net1")
    assert model[0] == pytest.approx(measured[0], rel=0.01)
    if spread:
        assert model[1:] == pytest.approx(measured[1:], rel=spread)


# The fits of the current that follows the input

def test_the_own_capacitance_of_a_constant_current_against_the_hand_calculation():
    current = 0.2e-3
    source = InputDriven(table([[current] * 3] * 3), ramp=50 * PICO, threshold=0.5)
    edges, capacitance = Thresholds(0.2, 0.8, 0.5), 40 * FEMTO
    slew, delay = 150 * PICO, 90 * PICO
    own = fit_own(source, capacitance, delay, slew, VDD, edges, -100 * PICO, 2000 * PICO)
    # The current moves 60% of the swing of both capacitors in the slew, and the shift puts 50% at the delay
    assert own == pytest.approx(current * slew / (0.6 * VDD) - capacitance, rel=1e-4)
    middle, found = lumped_figures(source, capacitance + own, VDD, -100 * PICO, 2000 * PICO, edges)
    assert middle + source.shift == pytest.approx(delay, rel=1e-4) and found == pytest.approx(slew, rel=1e-4)


@pytest.mark.parametrize("share, reached", [(19.5, True), (20.5, False), (-0.48, True), (-0.52, False)])
def test_an_own_capacitance_just_inside_or_past_either_end_of_its_range(share, reached):
    current, capacitance = 0.2e-3, 40 * FEMTO
    source = InputDriven(table([[current] * 3] * 3), ramp=50 * PICO, threshold=0.5)
    slew = 0.6 * capacitance * (1 + share) * VDD / current
    arguments = (source, capacitance, 90 * PICO, slew, VDD, Thresholds(0.2, 0.8, 0.5), -100 * PICO, 4000 * PICO)
    if reached:
        assert fit_own(*arguments) == pytest.approx(share * capacitance, rel=1e-4)
    else:
        with pytest.raises(FollowerMiss, match="no own capacitance"):
            fit_own(*arguments)


def stage_slew(ramp, current, capacitance, edges):
    """A current that rises with the stage's input, into one capacitor, crosses both thresholds within the ramp,
    where the output's progress is current (t - t0)^2 / (2 ramp C V)."""
    return math.sqrt(2 * ramp * capacitance * VDD / current) * (math.sqrt(edges.upper) - math.sqrt(edges.lower))


def test_the_stage_ramp_of_a_rising_current_against_the_hand_calculation():
    current, capacitance, edges = 0.2e-3, 40 * FEMTO, Thresholds(0.2, 0.8, 0.5)
    source = InputDriven(table([[0.0] * 3, [current / 2] * 3, [current] * 3]), ramp=100 * PICO, threshold=0.5)
    slew = stage_slew(500 * PICO, current, capacitance, edges)
    assert fit_stage(source, capacitance, 300 * PICO, slew, VDD, edges, 2000 * PICO) == pytest.approx(500 * PICO,
                                                                                                      rel=1e-3)
    middle, found = lumped_figures(source, capacitance, VDD, -0.6 * source.ramp, 2000 * PICO + source.ramp, edges)
    assert middle + source.shift == pytest.approx(300 * PICO, rel=1e-4) and found == pytest.approx(slew, rel=1e-4)


@pytest.mark.parametrize("share, reached", [(19.5, True), (20.5, False)])
def test_a_stage_ramp_just_inside_or_past_its_longest(share, reached):
    current, capacitance, edges = 0.2e-3, 40 * FEMTO, Thresholds(0.2, 0.8, 0.5)
    source = InputDriven(table([[0.0] * 3, [current / 2] * 3, [current] * 3]), ramp=100 * PICO, threshold=0.5)
    arguments = (source, capacitance, 300 * PICO, stage_slew(share * 100 * PICO, current, capacitance, edges), VDD,
                 edges, 4000 * PICO)
    if reached:
        assert fit_stage(*arguments) == pytest.approx(share * 100 * PICO, rel=1e-3)
    else:
        with pytest.raises(FollowerMiss, match="no stage input ramp"):
            fit_stage(*arguments)


def test_a_slew_faster_than_a_step_at_the_stage_input_is_a_miss():
    current, capacitance, edges = 0.2e-3, 40 * FEMTO, Thresholds(0.2, 0.8, 0.5)
    source = InputDriven(table([[0.0] * 3, [current / 2] * 3, [current] * 3]), ramp=100 * PICO, threshold=0.5)
    # A step gives 0.6 C V / I = 144 ps
    with pytest.raises(FollowerMiss, match="no stage input ramp"):
        fit_stage(source, capacitance, 300 * PICO, 140 * PICO, VDD, edges, 2000 * PICO)


# The output stage

@pytest.mark.parametrize("cell, net", [("sg13g2_buf_8", "net1"), ("sg13g2_mux2_2", "net6"),
                                       ("sg13g2_xnor2_1", None), ("sg13g2_inv_2", None)])
def test_the_output_stage_of_a_cell_from_its_netlist(kit, cell, net):
    found = follower.output_stage(kit.cell_spice.read_text(), kit.cell(CORNER, cell))
    assert (found.net if found else None) == net
    if found:
        assert found.subcircuit.splitlines()[0].endswith(f" {net}") and found.subcircuit.endswith(".ends")


def test_a_missing_or_garbled_subcircuit_fails(kit):
    cell = kit.cell(CORNER, "sg13g2_inv_2")
    text = kit.cell_spice.read_text()
    with pytest.raises(CharacterisationError, match="no subcircuit"):
        follower.output_stage(text.replace(".subckt sg13g2_inv_2 ", ".subckt sg13g2_nocell "), cell)
    garbled = ".subckt sg13g2_inv_2 Y A VDD VSS\nXN0 Y A\n.ends\n"
    with pytest.raises(CharacterisationError, match="garbled device line"):
        follower.output_stage(garbled, cell)
    unreached = ".subckt sg13g2_inv_2 Y A VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos w=1u\n.ends\n"
    with pytest.raises(CharacterisationError, match="reaches output Y"):
        follower.output_stage(unreached, cell)


def test_the_stage_deck_sweeps_the_stage_input_through_a_copy_of_the_cell(kit):
    corner, header = kit.corner(CORNER), kit.header(CORNER)
    cell = kit.cell(CORNER, "sg13g2_buf_8")
    stage = follower.output_stage(kit.cell_spice.read_text(), cell)
    job = characteristic.characteristic_job(kit, corner, header, cell, "A", {}, "positive_unate", "fall")
    lines = follower.table_job(job, corner.vdd, cell, stage).text.splitlines()
    assert "X1 X A VDD VSS stagein sg13g2_buf_8_stage" in lines and "Vstagein stagein 0 0" in lines
    assert ".subckt sg13g2_buf_8_stage X A VDD VSS net1" in lines
    sweep, = [line for line in lines if line.startswith("dc vout")]
    assert sweep.endswith(f" vstagein 0.0 {corner.vdd!r} {corner.vdd / follower.INPUTS!r}")


def test_a_stage_table_orders_its_rows_by_the_stage_input_whatever_the_cells_sense():
    rows, columns = follower.INPUTS + 1, characteristic.STEPS + 1
    stage = follower.Stage("net1", ".subckt cell_stage Y A VDD VSS net1\n.ends")
    # The stage is an inverter, so a rising output follows a falling stage input even in a buffer
    found = follower.read_table(swept(rows, columns), Made(), Cell(), "positive_unate", VDD, stage)
    assert found.current[0][0] == rows - 1 and found.stage == "net1"
    with pytest.raises(CharacterisationError, match="does not hold"):
        follower.read_table(swept(3, 10), Made(), Cell(), "positive_unate", VDD, stage)


def test_the_delays_again_at_the_same_loads_are_the_delays_of_the_load_waveforms(kit, tmp_path):
    point = drive.Point(CORNER, "sg13g2_inv_2", "A", "", "fall", 0.05, "tree_balanced_2")
    item = drive.setting(kit, WrittenLibrary(), point)
    header, corner = kit.header(CORNER), kit.corner(CORNER)
    with Runner(kit, folder=str(tmp_path / "run"), cache_folder=None, workers=1) as runner:
        output = state_outputs(kit, {0: item}, runner)[0][0]
    found, reduction = drive.setting_loads(item)
    edges = drive.thresholds(header, point.edge)
    written = item.written
    delay = item.arc.delay(point.edge).at(point.slew, 20e-3) * written.time_unit
    slew = item.arc.transition(point.edge).at(point.slew, 20e-3) * written.time_unit
    loads = drive.load_waveforms(item, reduction.pi, found, output, 20 * FEMTO, delay, slew, corner.vdd, edges, header)
    again = drive.load_delays(item, found.delay, output, 20 * FEMTO, delay, slew, corner.vdd, edges, header)
    print([(load["delay"], load["order"]) for load in loads], again)
    # The pins' span follows the slowest pi model stepped with them, so the steps differ slightly
    assert [load["order"] for load in loads] == [order for _, order in again]
    assert [load["delay"] for load in loads] == pytest.approx([value for value, _ in again], rel=1e-5, abs=0)


def test_a_pin_that_changes_its_load_at_50_percent_against_the_hand_calculation():
    # 0.2 mA into 20 fF to 50% takes 60 ps, then into 30 fF from 50% to 80% takes 54 ps
    current, first, second = 0.2e-3, 20 * FEMTO, 30 * FEMTO
    pin = stepped_pin(lambda number, u: current, PiModel(second, 0.0, 0.0), VDD, 0.0, 200 * PICO, 20000,
                      before=PiModel(first, 0.0, 0.0), switch=0.5)
    middle, upper = pin.crossing(0.5), pin.crossing(0.8)
    print(f"50% at {middle / PICO:.4f} ps, 50% to 80% {(upper - middle) / PICO:.4f} ps")
    assert middle == pytest.approx(60 * PICO, rel=1e-3, abs=0)
    assert upper - middle == pytest.approx(54 * PICO, rel=1e-3, abs=0)
    # Without the change the pin carries the second load from the start
    plain = stepped_pin(lambda number, u: current, PiModel(second, 0.0, 0.0), VDD, 0.0, 200 * PICO, 20000)
    assert plain.crossing(0.5) == pytest.approx(90 * PICO, rel=1e-3, abs=0)


def test_a_current_that_rises_in_time_gives_the_continued_pin_the_longer_tail():
    # A current that grows with time drives the second half's load harder the later it starts, so a pin that
    # carries that load from the start comes late to 50% and leaves it faster than the continued one
    current, first, second = 0.1e-3, 20 * FEMTO, 30 * FEMTO
    rising = lambda number, u: current * (1 + number / 1000)
    continued = stepped_pin(rising, PiModel(second, 0.0, 0.0), VDD, 0.0, 400 * PICO, 4000,
                            before=PiModel(first, 0.0, 0.0), switch=0.5)
    plain = stepped_pin(rising, PiModel(second, 0.0, 0.0), VDD, 0.0, 400 * PICO, 4000)

    def tail(pin):
        return pin.crossing(0.8) - pin.crossing(0.5)
    print(f"50% to 80%: continued {tail(continued) / PICO:.3f} ps, from the start {tail(plain) / PICO:.3f} ps")
    assert tail(continued) > 1.05 * tail(plain)
