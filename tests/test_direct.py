# Direct runs into the full net and the equivalent capacitor

import math

import pytest

from askew import cases, direct
from askew.cases import DRIVER, Builder
from askew.characterise import measure, nldm_job
from askew.receivers import Receiver, ReceiverError, receiver_cell, receivers_of
from askew.spef import renamed_driver
from askew.written import WrittenLibrary


def search(function, start, slope, **limits):
    steps = direct.EquivalentSearch(function.target, start, slope, **limits)
    run = steps.run()
    load = next(run)
    try:
        while True:
            load = run.send(function(load))
    except StopIteration as done:
        return done.value, steps.tried


class Linear:
    target = 0.1

    def __call__(self, load):
        return 0.02 + 2.0 * load


class Bending(Linear):
    """A monotone delay that bends over load, as a driver's does, with its target at 0.04 pF."""

    def __call__(self, load):
        return self.target + 0.6 * (math.sqrt(load + 0.01) - math.sqrt(0.05)) + 0.4 * (load - 0.04) ** 2


def test_search_on_a_straight_delay_with_the_right_slope_takes_two_steps():
    load, tried = search(Linear(), 0.08, 2.0)
    print(f"found {load:.6g} pF in {len(tried)} steps")
    assert load == pytest.approx(0.04) and len(tried) == 2

    # A slope twice too steep takes one secant step more
    load, tried = search(Linear(), 0.08, 4.0)
    print(f"slope twice too steep: {load:.6g} pF in {len(tried)} steps")
    assert load == pytest.approx(0.04) and len(tried) == 3


@pytest.mark.parametrize("share", [0.9, 1.1, 0.5, 2.0])
def test_search_started_at_a_ceff_off_the_root_converges_within_its_limit(share):
    curve = Bending()
    slope = 0.3 / math.sqrt(0.05)
    load, tried = search(curve, 0.04 * share, slope)
    print(f"started at {0.04 * share:.4g} pF: {load:.9g} pF in {len(tried)} steps")
    assert len(tried) <= 5 and load == pytest.approx(0.04, rel=1e-5)


def test_where_the_search_starts_moves_its_result_far_less_than_its_share():
    curve = Bending()
    found = [search(curve, 0.04 * share, 1.0)[0] for share in (0.95, 1.0, 1.05)]
    print(found)
    assert max(found) / min(found) - 1 < direct.MATCH_SHARE / 50


def test_a_curve_that_never_reaches_its_target_fails_with_the_limit_named():
    class Short(Linear):
        def __call__(self, load):
            return 0.05 - 0.01 / (1 + load)

    with pytest.raises(direct.DirectError, match="did not match .* in 8 steps"):
        search(Short(), 0.04, 0.01, steps=8)


def test_search_limits():
    class Flat(Linear):
        def __call__(self, load):
            return 0.05

    with pytest.raises(direct.DirectError, match="two loads give one delay"):
        search(Flat(), 0.08, 2.0)

    # A delay flat at its target (a triple root) takes many secant steps: the limit at their count passes, one
    # below it not
    class Cubic(Linear):
        def __call__(self, load):
            return self.target * (1 + 20000 * (load - 0.04) ** 3)

    load, tried = search(Cubic(), 0.08, 2.0)
    print(f"cubic: {load:.6g} pF in {len(tried)} steps")
    count = len(tried)
    assert search(Cubic(), 0.08, 2.0, steps=count)[0] == load
    with pytest.raises(direct.DirectError, match=f"in {count - 1} steps"):
        search(Cubic(), 0.08, 2.0, steps=count - 1)

    # A first load, target or slope that is not positive cannot start a search
    for arguments in ((0.1, 0.05, 0.0), (0.1, 0.0, 2.0), (0.0, 0.05, 2.0)):
        with pytest.raises(direct.DirectError, match="positive target"):
            direct.EquivalentSearch(*arguments)

    # A line through a match and a load of almost the same delay puts its root below zero, which is no capacitor
    class Level(Linear):
        def __call__(self, load):
            return self.target * 1.0004 + 1e-9 * load

    with pytest.raises(direct.DirectError, match="ended at a load"):
        search(Level(), 0.08, 2.0)

    # A step is held to half or twice the last load
    load, tried = search(Linear(), 0.08, 0.5)
    print(f"slope four times too shallow: {[round(each, 6) for each, _ in tried]}")
    assert tried[1][0] == pytest.approx(0.04) and load == pytest.approx(0.04)


def test_net_of_one_capacitor_equals_the_lumped_run(session, kit, corner):
    print("inv_2 into a net that is one 20 fF capacitor at its pin, against the characterisation deck")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    builder = Builder([])
    builder.capacitor(DRIVER, "20e-15")
    net = renamed_driver(builder.done(), "drv:Y", cell.name)
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, [], "one_capacitor")
    (delay, slew), _ = direct.net_figures(session.run(job), header, "fall", 0)
    lumped = nldm_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, 0.020)
    reference = measure(session.run(lumped), header, typ, "rise", "fall", lumped.label)
    print(f"  net {delay * 1e3:.4f} ps, {slew * 1e3:.4f} ps; lumped {reference[0] * 1e3:.4f} ps, "
          f"{reference[1] * 1e3:.4f} ps")
    assert delay == pytest.approx(reference[0], rel=1e-4) and slew == pytest.approx(reference[1], rel=1e-4)


def test_equivalent_capacitor_of_the_1mm_line(session, kit, corner):
    print("inv_2 at 0.25 ns, falling, into 1 mm of Metal2 and an inv_2: secant search, then a second run")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    net, _ = cases.load("metal2_1mm")
    net = renamed_driver(net, "drv:Y", cell.name)
    receivers = receivers_of(kit, corner, net)
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, receivers,
                         "metal2_1mm")
    (target, _), loads = direct.net_figures(session.run(job), header, "fall", len(receivers))
    assert len(loads) == 1 and loads[0][0] > target
    total = float(net.capacitance) / header.cap_scale + 0.0067
    table = WrittenLibrary().cell(corner, cell.name).arc("A", "").delay("fall")
    slope = direct.table_slope(table, 0.25, total)
    load, tried = direct.equivalent_capacitor(session.run, kit, typ, header, cell, "A", {}, "negative_unate",
                                              "fall", 0.25, target, total, slope)
    print(f"  full net {target * 1e3:.4f} ps, equivalent {load * 1e3:.3f} fF after {len(tried)} steps "
          f"(total {total * 1e3:.3f} fF)")
    assert len(tried) <= direct.MOST_STEPS and 0 < load < total
    again = nldm_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, load)
    second = measure(session.run(again), header, typ, "rise", "fall", again.label)[0]
    assert second == pytest.approx(target, rel=direct.MATCH_SHARE)


def _nand_net(cell, receiver="sg13g2_nand2_1", pin="ld1:A"):
    from dataclasses import replace

    builder = Builder([pin])
    builder.resistor(DRIVER, pin, "200")
    builder.capacitor(DRIVER, "5e-15")
    builder.capacitor(pin, "5e-15")
    net = builder.done()
    net.pins[pin] = replace(net.pins[pin], cell=receiver)
    return renamed_driver(net, "drv:Y", cell.name)


def test_a_nand2_receiver_switches_its_output(session, kit, corner):
    from askew.ngspice import SpiceError

    print("inv_2 into 200 ohm and a nand2_1 pin A: B is held high, so the nand2_1 output rises as A falls")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    net = _nand_net(cell)
    receivers = receivers_of(kit, corner, net)
    assert [(receiver.cell.name, receiver.input, receiver.state) for receiver in receivers] == [
        ("sg13g2_nand2_1", "A", {"B": 1})]
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, receivers, "nand")
    line = next(line for line in job.text.splitlines() if line.endswith("sg13g2_nand2_1"))
    print(f"  {line}")
    ports = dict(zip(kit.cell(corner, "sg13g2_nand2_1").ports, line.split()[1:-1]))
    assert ports["A"] == "load1" and ports["B"] == "VDD"
    assert job.settle["vbefore1"] == (0.0, pytest.approx(0.012))
    assert job.settle["vswitch1"] == (pytest.approx(1.2), pytest.approx(0.012))
    result = session.run(job)
    print(f"  nand2_1 output {result['measures']['vbefore1']:.4f} V before the edge, "
          f"{result['measures']['vswitch1']:.4f} V at the end")
    assert result["measures"]["vbefore1"] == pytest.approx(0.0, abs=0.012)
    assert result["measures"]["vswitch1"] == pytest.approx(1.2, abs=0.012)

    # With B held low, as the runs were before, the output never switches and the run stops
    blocked = [Receiver(pin=receiver.pin, cell=receiver.cell, input=receiver.input, state={"B": 0})
               for receiver in receivers]
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, blocked, "nand")
    with pytest.raises(SpiceError, match="vbefore1"):
        session.run(job)


def test_a_receiver_pin_that_never_switches_the_output_is_refused(kit, corner, monkeypatch):
    from dataclasses import replace

    print("a made-up receiver whose function ignores its pin has no named state")
    cell = kit.cell(corner, "sg13g2_inv_2")
    net = _nand_net(cell)
    original = receiver_cell

    def cells(kit, corner_name, name):
        found = original(kit, corner_name, name)
        return replace(found, function="B") if name == "sg13g2_nand2_1" else found

    monkeypatch.setattr("askew.receivers.receiver_cell", cells)
    with pytest.raises(ReceiverError, match="ld1:A: sg13g2_nand2_1 pin A has no named receiver state"):
        receivers_of(kit, corner, net)


def test_a_flip_flop_reset_takes_its_active_edge_in_a_direct_run(session, kit, corner):
    from dataclasses import replace

    from askew.ngspice import SpiceError

    print("inv_2 falling into 200 ohm and sg13g2_dfrbpq_1 RESET_B: D high and a clock pulse first, so Q falls")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    net = _nand_net(cell, "sg13g2_dfrbpq_1", "ld1:RESET_B")
    receivers = receivers_of(kit, corner, net)
    assert receivers[0].state == {"D": 1, "CLK": "pulse"}
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, receivers, "reset")
    assert job.settle["vqbefore1"] == (pytest.approx(1.2), pytest.approx(0.012))
    result = session.run(job)
    print(f"  Q {result['measures']['vqbefore1']:.4f} V before the edge, {result['measures']['vqafter1']:.4f} V after")
    assert result["measures"]["vqafter1"] == pytest.approx(0.0, abs=0.012)

    # With D low the pulse stores a low Q, so the reset switches nothing, and the run stops
    held = [replace(receivers[0], state={"D": 0, "CLK": "pulse"})]
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, held, "reset")
    with pytest.raises(SpiceError, match="vqbefore1"):
        session.run(job)


def test_a_pin_without_a_named_state_is_refused_by_name(kit, corner):
    print("a net into sg13g2_dfrbpq_1 Q, an output, which has no named receiver state")
    cell = kit.cell(corner, "sg13g2_inv_2")
    net = _nand_net(cell, "sg13g2_dfrbpq_1", "ld1:Q")
    with pytest.raises(ReceiverError, match="ld1:Q: sg13g2_dfrbpq_1 has no input Q"):
        receivers_of(kit, corner, net)


def test_a_resistive_net_settles_for_its_own_time_and_a_short_one_for_the_drivers():
    # 100 fF and 10 fF of receivers against a driver of 0.3 pF: the driver's share is 30 ns x 110 / 300 = 11 ns
    total, largest = 110e-15, 0.3e-12
    driver = direct.SETTLE_AT_MAX_LOAD * total / largest
    assert driver == pytest.approx(11e-9)
    line = cases.uniform_line(50_000, 100e-15, 20)
    assert direct.settle_time(line, total, largest) == pytest.approx(direct.NET_SETTLE * 50e3 * total)
    # Just below and just above the resistance where the net's share takes over
    edge = driver / (direct.NET_SETTLE * total)
    below = cases.uniform_line(edge * 0.999, 100e-15, 20)
    above = cases.uniform_line(edge * 1.001, 100e-15, 20)
    assert direct.settle_time(below, total, largest) == driver
    assert direct.settle_time(above, total, largest) == pytest.approx(driver * 1.001)
