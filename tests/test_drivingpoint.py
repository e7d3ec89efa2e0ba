# The driving-point model of a net and the driver delay from it

from dataclasses import replace
from fractions import Fraction

import numpy as np
import pytest
from scipy.optimize import brentq

from askew import drive, drivingpoint, follower, gate, lanczos, record
from askew.cases import uniform_line
from askew.characterise import nldm_job
from askew.direct import net_lines
from askew.drive import Model, Point
from askew.drivingpoint import DrivingPoint, DrivingPointMiss
from askew.follower import FollowerMiss
from askew.points import state_outputs
from askew.runner import Runner
from askew.written import WrittenLibrary

FEMTO, PICO, VDD = 1e-15, 1e-12, 1.2
CORNER = "typ_1p20V_25C"


def models_of(net, loads=None, expansion=1e10, last=12):
    system = drivingpoint.system_of(net, loads or {})
    shared = lanczos.factored(system, expansion)
    return [(order, drivingpoint.model_of(system, net.driver, order, expansion, shared))
            for order in range(2, last + 1)]


def impedance(model, s):
    return np.sum(model.residues / (s - model.poles))


def test_a_constant_current_into_one_section_against_the_two_pole_solution():
    near, resistance, far, current = 20 * FEMTO, 4e3, 20 * FEMTO, 0.2e-3
    net = uniform_line(resistance, near + far, 1)
    (_, model), *_ = models_of(net)
    total, tau = near + far, resistance * near * far / (near + far)

    def hand(time):
        return (current * time / total + current * resistance * far ** 2 / total ** 2 * -np.expm1(-time / tau)) / VDD

    wanted = brentq(lambda time: hand(time) - 0.5, 0.0, 1e-9, xtol=1e-18)
    found = follower.crossing(lambda number, u: current, model, VDD, 0.0, 400 * PICO, 0.5, steps=4000)
    print(f"model order {model.order}, crossing {found / PICO:.6f} ps against {wanted / PICO:.6f} ps")
    # The pin's leak of 1 Gohm and the held current's interpolation stay far inside this
    assert found == pytest.approx(wanted, rel=1e-5, abs=0)


def test_a_capacitor_at_the_pin_equals_the_net_reduced_with_it():
    net = uniform_line(20e3, 100 * FEMTO, 20)
    extra = {net.driver: Fraction(3, 10**15)}
    for (_, model), (_, loaded) in zip(models_of(net, last=6), models_of(net, extra, last=6)):
        closed = model.with_capacitor(3 * FEMTO)
        for s in (1e8, 1e10, 3e11):
            assert impedance(closed, s) == pytest.approx(impedance(loaded, s), rel=1e-6)


def test_a_capacitor_that_takes_the_pins_capacitance_away_is_a_miss():
    model = DrivingPoint(np.array([-1e4, -1e10]), np.array([1e13, 9e13]), 2)
    # The model's pin holds 1 / (1e13 + 9e13) s/ohm, that is 10 fF, at high frequency
    assert model.with_capacitor(-9.9 * FEMTO).poles.shape == (2,)
    with pytest.raises(DrivingPointMiss, match="leaves it without capacitance"):
        model.with_capacitor(-10.1 * FEMTO)


def test_a_pole_in_the_right_half_plane_is_a_miss():
    with pytest.raises(DrivingPointMiss, match="right-half-plane pole"):
        drivingpoint.checked(np.array([-1e9, 2e8]), np.array([1e13, 1e13]), 2)
    model = drivingpoint.checked(np.array([-1e9 + 1e-3j, -2e9]), np.array([1e13, 1e13]), 2)
    assert model.poles.dtype == float


class Flat:
    """A current source fitted to nothing: a constant current from its start."""

    def __init__(self, current):
        self.current, self.shift = current, 0.0

    def function(self, times):
        return lambda number, u: self.current


def fitted(current=0.2e-3, own=0.0, span=2e-9):
    return follower.Fitted(Flat(current), 0.0, span, own, 100 * FEMTO)


def test_the_order_grows_until_the_pins_crossing_settles_on_a_20_kohm_line():
    net = uniform_line(20e3, 100 * FEMTO, 40)
    found = models_of(net)
    crossings = [follower.crossing(lambda number, u: 0.19e-3, model, VDD, 0.0, 2e-9, 0.5) for _, model in found]
    time, order = follower.driving_delay(fitted(0.19e-3), found, VDD, 0.5, 1e-3)
    settled = next(number for number in range(1, len(crossings))
                   if abs(crossings[number] - crossings[number - 1]) <= 1e-3 * crossings[number])
    print(", ".join(f"q = {number + 2}: {value / PICO:.3f} ps" for number, value in enumerate(crossings)))
    assert order == settled + 2 and time == pytest.approx(crossings[settled], rel=1e-12, abs=0)
    assert order > 2 and time == pytest.approx(crossings[-1], rel=2e-3, abs=0)


def test_an_order_that_never_settles_an_unstable_order_and_an_exact_model():
    net = uniform_line(20e3, 100 * FEMTO, 40)
    found = models_of(net, last=4)
    # Alternating models never agree
    alternating = [(model.order, model) for model in [found[0][1], found[2][1]] * 6]
    with pytest.raises(FollowerMiss, match="did not settle"):
        follower.driving_delay(fitted(0.19e-3), alternating, VDD, 0.5, 1e-3)
    # An unstable order breaks the comparison, and the next two stable ones decide
    skipped = [(2, found[0][1]), (3, None), (4, found[1][1]), (5, found[1][1])]
    assert follower.driving_delay(fitted(0.19e-3), skipped, VDD, 0.5, 1e-3)[1] == found[1][1].order
    # One section and its leak make two poles, so the model asked for at order 3 ends at 2 and is exact
    one = models_of(uniform_line(1e3, 10 * FEMTO, 1), last=3)
    assert [model.order for _, model in one] == [2, 2]
    assert follower.driving_delay(fitted(), one, VDD, 0.5, 1e-3)[1] == 2


def test_a_pin_that_does_not_reach_its_threshold_is_a_miss():
    (_, model), *_ = models_of(uniform_line(4e3, 40 * FEMTO, 1))
    with pytest.raises(FollowerMiss, match="does not reach 0.5"):
        follower.crossing(lambda number, u: 0.2e-3, model, VDD, 0.0, 10 * PICO, 0.5)


def test_an_envelope_group_takes_the_largest_driver_delay_in_both_orders_and_names_a_failed_state():
    def state(name, delay, rule=None):
        return Model(ceff=20 * FEMTO, delay=delay, slew=30 * PICO, table_delay=45 * PICO, match=20 * FEMTO, pi=(1, 2, 3),
                     state=name,
                     delay_rule=rule, delay_detail="detail" if rule else None)
    for order in (1, -1):
        made = drive.combine_models([state("A", 40 * PICO), state("B", 41 * PICO)][::order])
        assert made.delay == 41 * PICO and made.delay_rule is None
    made = drive.combine_models([state("A", 40 * PICO), state("B", None, "input fit")])
    assert made.delay is None and (made.delay_rule, made.delay_detail) == ("input fit", "state B: detail")


SECOND = {"sg13g2_inv_2": Point(CORNER, "sg13g2_inv_2", "A", "", "rise", 0.05, "line_20kohm"),
          "sg13g2_buf_8": Point(CORNER, "sg13g2_buf_8", "A", "", "fall", 0.05, "line_50kohm")}


def second_deck(kit, item, folder, taps=()):
    """The cell's transistors into the setting's full net, every receiver a capacitor at its receiver_capacitance1,
    the load that the model takes; the measures of the run, with the 50% time of each tap node in taps. Also the
    cell's characteristic, for the model."""
    point = item.point
    header, corner = kit.header(point.corner), kit.corner(point.corner)
    found, _ = drive.setting_loads(item)
    with Runner(kit, folder=str(folder / "run"), cache_folder=None, workers=1) as runner:
        output = state_outputs(kit, {0: item}, runner)[0][0]
        job = nldm_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense, point.edge,
                       point.slew, 0.06)
        names = {node: f"w{number}" for number, node in enumerate(item.net.nodes)}
        names[item.net.driver] = item.kit_cell.output
        lines = [line for line in job.text.splitlines() if not line.startswith("Cload")]
        lines[lines.index(".control"):lines.index(".control")] = net_lines(item.net, names) + [
            f"Crecv{number} {names[pin]} 0 {float(value)!r}" for number, (pin, value) in enumerate(found.delay.items())]
        lines[lines.index(".endc"):lines.index(".endc")] = [
            f"meas tran t{number} when v({names[tap]})={corner.vdd / 2!r} {point.edge}=1"
            for number, tap in enumerate(taps)]
        second = replace(job, text="\n".join(lines) + "\n", family=f"{job.family} net", alters={}, readback={},
                         retry=None)
        result, = runner.run([second])
    return result["measures"], output


@pytest.mark.parametrize("cell", sorted(SECOND))
def test_the_driver_delay_against_a_second_simulation_of_the_cell_into_the_net(kit, tmp_path, cell):
    point = SECOND[cell]
    item = drive.setting(kit, WrittenLibrary(), point)
    header, corner = kit.header(CORNER), kit.corner(CORNER)
    measures, output = second_deck(kit, item, tmp_path)
    measured = measures["tout"] - measures["tin"]

    # The model: the delay match of the current that follows the input into the driving-point model
    made = drive.model_point(item, header, corner.vdd, output)
    table = item.arc.delay(point.edge).at(point.slew, made.ceff / item.written.cap_unit) * 1e-9
    print(f"{cell}: driver delay {made.delay / PICO:.2f} ps against {measured / PICO:.2f} ps in the second deck, "
          f"the table at Ceff {table / PICO:.2f} ps")
    assert made.delay_rule is None
    assert made.delay == pytest.approx(measured, rel=0.02, abs=0)


def resistor_first(resistance, capacitance):
    """A pin that meets a resistor before its one capacitor."""
    from askew.cases import DRIVER, Builder

    builder = Builder(["ld1:A"])
    builder.resistor(DRIVER, "ld1:A", Fraction(resistance))
    builder.capacitor("ld1:A", Fraction(capacitance))
    return builder.done()


def test_a_pin_behind_a_resistor_keeps_it_as_a_direct_term_and_a_capacitor_closes_it():
    net = resistor_first(100, Fraction(20, 10**15))
    (_, model), *_ = models_of(net, last=3)
    # The leak of 1 Gohm lies in parallel
    assert model.direct == pytest.approx(100.0, rel=1e-6)
    extra = {net.driver: Fraction(3, 10**15)}
    (_, loaded), *_ = models_of(net, extra, last=3)
    closed = model.with_capacitor(3 * FEMTO)
    assert closed.direct == 0 and loaded.direct == 0
    for s in (1e8, 1e10, 3e11):
        assert impedance(closed, s) == pytest.approx(impedance(loaded, s), rel=1e-6)
    with pytest.raises(DrivingPointMiss, match="meets 100 ohm leaves it without capacitance"):
        model.with_capacitor(-1 * FEMTO)


def test_a_constant_current_through_a_resistor_into_a_capacitor_against_the_hand_calculation():
    resistance, capacitance, current = 1e3, 20 * FEMTO, 0.2e-3
    (_, model), *_ = models_of(resistor_first(resistance, Fraction(2, 10**14)), last=3)
    # The pin steps by I R = 0.2 V at once, then rises at I / C
    wanted = (0.5 * VDD - current * resistance) * capacitance / current
    found = follower.crossing(lambda number, u: current, model, VDD, 0.0, 200 * PICO, 0.5, steps=2000)
    print(f"crossing {found / PICO:.6f} ps against {wanted / PICO:.6f} ps")
    assert found == pytest.approx(wanted, rel=1e-5, abs=0)

    # A current whose drop across the resistor alone lies far beyond the rail has no pin voltage
    with pytest.raises(FollowerMiss, match="has no solution"):
        follower.crossing(lambda number, u: 1.0, model, VDD, 0.0, 200 * PICO, 0.5, steps=2000)


def test_a_negative_own_capacitance_is_a_gain_on_the_current_against_the_hand_calculation():
    resistance, capacitance, current = 1e3, 20 * FEMTO, 0.2e-3
    (_, model), *_ = models_of(resistor_first(resistance, Fraction(2, 10**14)), last=3)

    def found(own):
        return follower.Fitted(Flat(current), 0.0, 200 * PICO, own, 10 * FEMTO)

    # Into the capacitor fitted at, the gain charges it as the current charges it with the own capacitance
    into = drivingpoint.capacitor(10 * FEMTO)
    for own in (-2 * FEMTO, 2 * FEMTO):
        wanted = 0.5 * VDD * (10 * FEMTO + own) / current
        assert follower.delay_into(found(own), into, VDD, 0.5) == pytest.approx(wanted, rel=1e-5, abs=0)

    # Behind 1 kohm, the pin steps by I k R at once, then rises at I k / C, with k = 10 / (10 - 2)
    gain = 10 / 8
    wanted = (0.5 * VDD - gain * current * resistance) * capacitance / (gain * current)
    below = follower.delay_into(found(-2 * FEMTO), model, VDD, 0.5)
    print(f"crossing {below / PICO:.6f} ps against {wanted / PICO:.6f} ps")
    assert below == pytest.approx(wanted, rel=1e-5, abs=0)

    # Just either side of zero the two forms meet; a positive own capacitance still closes the model at the pin
    near_zero = [follower.delay_into(found(own), model, VDD, 0.5) for own in (-1e-21, 0.0, 1e-21)]
    assert near_zero == pytest.approx([near_zero[1]] * 3, rel=1e-5, abs=0)
    above = follower.delay_into(found(2 * FEMTO), model, VDD, 0.5)
    closed = follower.crossing(lambda number, u: current, model.with_capacitor(2 * FEMTO), VDD, 0.0, 200 * PICO,
                               0.5)
    assert above == closed and above > below

    # A negative own capacitance that takes away the whole capacitor fitted at is garbled; just short of it, the
    # gain of 100 still charges the capacitor as the current charges what is left
    wanted = 0.5 * VDD * 0.1 * FEMTO / current
    assert follower.delay_into(found(-9.9 * FEMTO), into, VDD, 0.5) == pytest.approx(wanted, rel=1e-4, abs=0)
    with pytest.raises(FollowerMiss, match="takes away the 1e-14 F"):
        follower.delay_into(found(-10 * FEMTO), model, VDD, 0.5)


def test_the_order_test_holds_the_delay_to_its_share_or_to_that_of_the_floor():
    net = uniform_line(20e3, 100 * FEMTO, 40)
    found = models_of(net)
    late = fitted(0.19e-3)
    late.source.shift = -30 * PICO
    # Measured from the input, the crossing lies 9 ps in, so the floor of 40 ps decides
    time, order = follower.driving_delay(late, found, VDD, 0.5, 1e-3, 40 * PICO)
    crossings = [follower.crossing(lambda number, u: 0.19e-3, model, VDD, 0.0, 2e-9, 0.5) - 30 * PICO
                 for _, model in found]
    settled = next(number for number in range(1, len(crossings))
                   if abs(crossings[number] - crossings[number - 1]) <= 1e-3 * max(abs(crossings[number]), 40 * PICO))
    print(", ".join(f"{value / PICO:.4f} ps" for value in crossings))
    assert order == settled + 2 and time == pytest.approx(crossings[settled], rel=1e-12, abs=0)


def test_the_delay_match_of_a_constant_current_against_the_hand_calculation():
    from askew import pimodel
    from askew.ceff import CeffMiss, OutputCurrent, effective_capacitance

    # A constant current reaches the pin's 50% point at a fixed time T whatever it was set up at, and a
    # capacitor C at C VDD / 2I, so the match is 2 I T / VDD
    current = 0.19e-3

    def delay(load):
        return load * VDD / (2 * current)
    near, resistance, far = 20 * FEMTO, 4e3, 20 * FEMTO
    (_, model), *_ = models_of(uniform_line(resistance, near + far, 1))
    reached = follower.crossing(lambda number, u: current, model, VDD, 0.0, 400 * PICO, 0.5, steps=4000)
    found = drive.delay_match(lambda load: reached - delay(load), 0.2 * near, near + far)
    assert found == pytest.approx(2 * current * reached / VDD, rel=1e-4, abs=0)

    # On a 20 kohm line the match lies 30% below the pi model's near C, which bounds the charge balance
    net = uniform_line(20e3, 100 * FEMTO, 40)
    pi = pimodel.reduce_net(net, {}).pi
    found_models = models_of(net)
    reached = follower.crossing(lambda number, u: current, found_models[-1][1], VDD, 0.0, 2e-9, 0.5)
    found = drive.delay_match(lambda load: reached - delay(load), 0.2 * float(pi.near), float(pi.near + pi.far))
    balance = effective_capacitance(OutputCurrent([0.0, 1.0], [current, current]), pi, delay,
                                    lambda load: 0.62 * load * VDD / current, VDD).ceff
    print(f"match {found / FEMTO:.3f} fF, near C {float(pi.near) / FEMTO:.3f} fF, charge balance "
          f"{balance / FEMTO:.3f} fF")
    assert found == pytest.approx(2 * current * reached / VDD, rel=1e-4, abs=0)
    assert found < 0.75 * float(pi.near) < balance

    # A match just below the bracket's lower end, or a net no faster than its whole capacitance, is a miss,
    # never the bracket's end
    drive.delay_match(lambda load: reached - delay(load), 0.99 * found, float(pi.near + pi.far))
    with pytest.raises(CeffMiss, match="stays negative down to"):
        drive.delay_match(lambda load: reached - delay(load), 1.01 * found, float(pi.near + pi.far))
    with pytest.raises(CeffMiss, match="bracket"):
        drive.delay_match(lambda load: delay(float(pi.near + pi.far)) - delay(load), 0.2 * float(pi.near),
                          float(pi.near + pi.far))
    # A match that needs more evaluations than the limit is a miss
    with pytest.raises(CeffMiss, match="evaluation limit"):
        drive.delay_match(lambda load: reached - delay(load), 0.2 * float(pi.near), float(pi.near + pi.far), 4)


def tapped_line(resistance, capacitance, sections, tap):
    """A uniform line with a second receiver at the end of its first tap sections."""
    from askew.cases import DRIVER, Builder

    builder = Builder(["ld1:A", "ld2:A"])
    node = DRIVER
    for section in range(1, sections + 1):
        after = "ld1:A" if section == sections else "ld2:A" if section == tap else builder.node()
        builder.section(node, after, Fraction(resistance) / sections, Fraction(capacitance) / sections)
        node = after
    return builder.done()


def test_a_receiver_near_the_pin_of_a_resistive_line_against_a_second_simulation(kit, tmp_path):
    # A listed miss: the load waveforms take the pin from the pi model, whose near C holds a sixth of the line, so
    # a receiver one section from the pin of a 50 kohm line sees the pin's 50% point far too late, while the
    # driver delay, from the driving-point model, does not
    from conftest import listed_miss

    point = Point(CORNER, "sg13g2_inv_2", "A", "", "rise", 0.05, "line_50kohm")
    item = drive.setting(kit, WrittenLibrary(), point, net=tapped_line(50e3, 100 * FEMTO, 20, 1))
    header, corner = kit.header(CORNER), kit.corner(CORNER)
    measures, output = second_deck(kit, item, tmp_path, ["ld2:A"])
    made = drive.model_point(item, header, corner.vdd, output)
    tap = next(load for load in made.loads if load["pin"] == "ld2:A")
    wanted = measures["t0"] - measures["tin"]
    pin = measures["tout"] - measures["tin"]
    error = tap["delay"] / wanted - 1
    detail = (f"tap delay {tap['delay'] / PICO:.2f} ps against {wanted / PICO:.2f} ps ({error:+.1%}); driver delay "
              f"{made.delay / PICO:.2f} ps against {pin / PICO:.2f} ps")
    assert made.delay == pytest.approx(pin, rel=0.05, abs=0)
    listed_miss("miss:pi_pin:line_50kohm_tap", abs(tap["delay"] - wanted) > max(0.05 * wanted, 2 * PICO), detail)


def test_each_receiver_takes_its_capacitances_at_its_own_slew_in_both_orders(kit):
    point = Point(CORNER, "sg13g2_a21oi_2", "A1", "", "rise", 0.9, "tree_balanced_2")
    item = drive.setting(kit, WrittenLibrary(), point)
    cell = item.receiver_cells["ld1:A"]
    for slews in ({"ld1:A": 0.05, "ld2:A": 1.0}, {"ld1:A": 1.0, "ld2:A": 0.05}):
        found = drive.receiver_loads(item, slews)
        for pin, slew in slews.items():
            first, second = drive.window_at(item.windows[pin], slew)
            assert float(found.delay[pin]) == pytest.approx(
                cell.receiver_capacitance("A", "rise", slew) * item.written.cap_unit, rel=1e-12, abs=0)
            assert (float(found.first[pin]), float(found.second[pin])) == pytest.approx(
                (first * item.written.cap_unit, second * item.written.cap_unit), rel=1e-12, abs=0)
        assert found.delay["ld1:A"] != found.delay["ld2:A"]
    # One slew for all receivers, as the Ceff step takes it
    same = drive.receiver_loads(item, 0.3)
    assert same.delay["ld1:A"] == same.delay["ld2:A"]


def test_a_pin_node_without_capacitance_takes_a_negative_own_capacitance_and_gives_the_driver_delay(kit, tmp_path):
    # The clock root's capacitance lies behind its first wire resistor, and at 0.9 ns the fit of the current that
    # follows the input sets sg13g2_inv_2's own capacitance slightly below zero at the slow corner
    point = Point("slow_1p08V_125C", "sg13g2_inv_2", "A", "", "fall", 0.9, "mac8.clknet_0_clk")
    item = drive.setting(kit, WrittenLibrary(), point)
    header, corner = kit.header(point.corner), kit.corner(point.corner)
    found, _ = drive.setting_loads(item)
    index = item.net.nodes.index(item.net.driver)
    assert drivingpoint.system_of(item.net, found.delay).capacitance.get((index, index), 0) == 0
    with Runner(kit, folder=str(tmp_path / "run"), cache_folder=None, workers=1) as runner:
        output = state_outputs(kit, {0: item}, runner)[0][0]
    made = drive.model_point(item, header, corner.vdd, output)
    # The record keeps the direct run's times in ns
    direct = record.read().rows[point.key][1]["delay"] * 1e-9
    assert made.delay_rule is None, made.delay_detail
    print(f"driver delay {made.delay / PICO:.3f} ps against {direct / PICO:.3f} ps in the record's direct run")
    assert abs(made.delay - direct) <= max(gate.BOUND * direct, gate.LOAD_FLOOR)
