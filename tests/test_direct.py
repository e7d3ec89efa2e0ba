# Direct runs into the full net and the equivalent capacitor

import pytest

from askew import cases, direct
from askew.cases import DRIVER, Builder
from askew.characterise import measure, nldm_job
from askew.spef import renamed_driver


def search(function, first, second, **limits):
    steps = direct.EquivalentSearch(function.target, first, second, **limits)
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


def test_secant_on_a_straight_delay_takes_three_steps():
    load, tried = search(Linear(), 0.08, 0.01)
    print(f"found {load:.6g} pF in {len(tried)} steps")
    assert load == pytest.approx(0.04) and len(tried) == 3


def test_secant_limits():
    class Flat(Linear):
        def __call__(self, load):
            return 0.05

    with pytest.raises(direct.DirectError, match="two loads give one delay"):
        search(Flat(), 0.08, 0.01)

    # A delay flat at its target (a triple root) takes the secant eight steps: the limit at 8 passes, at 7 not
    class Cubic(Linear):
        def __call__(self, load):
            return self.target * (1 + 20000 * (load - 0.04) ** 3)

    load, tried = search(Cubic(), 0.08, 0.01, steps=8)
    print(f"cubic: {load:.6g} pF in {len(tried)} steps")
    assert len(tried) == 8
    with pytest.raises(direct.DirectError, match="in 7 steps"):
        search(Cubic(), 0.08, 0.01, steps=7)
    with pytest.raises(direct.DirectError, match="two distinct"):
        direct.EquivalentSearch(0.1, 0.05, 0.05)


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
    receivers = direct.receivers_of(kit, corner, net)
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, receivers,
                         "metal2_1mm")
    (target, _), loads = direct.net_figures(session.run(job), header, "fall", len(receivers))
    assert len(loads) == 1 and loads[0][0] > target
    total = float(net.capacitance) / header.cap_scale + 0.0067
    load, tried = direct.equivalent_capacitor(session.run, kit, typ, header, cell, "A", {}, "negative_unate",
                                              "fall", 0.25, target, total, total / 5)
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
    receivers = direct.receivers_of(kit, corner, net)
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
    blocked = [direct.Receiver(pin=receiver.pin, cell=receiver.cell, input=receiver.input, state={"B": 0})
               for receiver in receivers]
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, blocked, "nand")
    with pytest.raises(SpiceError, match="vbefore1"):
        session.run(job)


def test_a_receiver_pin_that_never_switches_the_output_is_refused(kit, corner, monkeypatch):
    from dataclasses import replace

    print("a made-up receiver whose function ignores its pin has no named state")
    cell = kit.cell(corner, "sg13g2_inv_2")
    net = _nand_net(cell)
    original = direct.receiver_cell

    def cells(kit, corner_name, name):
        found = original(kit, corner_name, name)
        return replace(found, function="B") if name == "sg13g2_nand2_1" else found

    monkeypatch.setattr(direct, "receiver_cell", cells)
    with pytest.raises(direct.DirectError, match="ld1:A: sg13g2_nand2_1 pin A has no named receiver state"):
        direct.receivers_of(kit, corner, net)


def test_a_flip_flop_reset_takes_its_active_edge_in_a_direct_run(session, kit, corner):
    from dataclasses import replace

    from askew.ngspice import SpiceError

    print("inv_2 falling into 200 ohm and sg13g2_dfrbpq_1 RESET_B: D high and a clock pulse first, so Q falls")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    net = _nand_net(cell, "sg13g2_dfrbpq_1", "ld1:RESET_B")
    receivers = direct.receivers_of(kit, corner, net)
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
    with pytest.raises(direct.DirectError, match="ld1:Q: sg13g2_dfrbpq_1 has no input Q"):
        direct.receivers_of(kit, corner, net)
