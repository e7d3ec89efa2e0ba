# The split of the Ceff error on the resistive lines: ngspice's driver current and its charge balances

import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from askew import drive
from askew.ceff import CeffMiss, OutputCurrent, effective_capacitance
from askew.drive import Point
from askew.pimodel import PiModel
from askew.runner import Runner
from askew.studies import ceff_split
from askew.studies.ceff_split import SplitError, Trace
from askew.written import WrittenLibrary

VDD = 1.2
FEMTO, PICO = 1e-15, 1e-12


def flat(current=2e-3):
    return OutputCurrent([0.0, 1.0], [current, current])


def slew_table(capacitance):
    return (20.0 + 0.5 * capacitance / FEMTO) * PICO


def delay_table(capacitance):
    return (15.0 + 0.4 * capacitance / FEMTO) * PICO


def pi(near, resistance, far):
    return PiModel(near=near * FEMTO, resistance=resistance, far=far * FEMTO)


def constant_trace(current, capacitance, span=1e-9, count=2001):
    """A constant current into a capacitor: the pin rises linearly until it reaches VDD."""
    time = np.linspace(0.0, span, count)
    progress = np.minimum(current * time / (capacitance * VDD), 1.0)
    return Trace(time, progress, np.full(count, current))


def test_the_full_net_balance_of_a_constant_current_into_a_capacitor_is_the_capacitor():
    # 20 uA into 10 fF: the pin crosses half of 1.2 V at 300 ps, with 6 fC delivered
    trace = constant_trace(20e-6, 10e-15)
    assert trace.crossing(0.5) == pytest.approx(300e-12, rel=1e-9)
    assert trace.charge(trace.crossing(0.5)) == pytest.approx(6e-15, rel=1e-9)
    assert ceff_split.full_net_balance(trace, VDD, 0.5) == pytest.approx(10e-15, rel=1e-9)


def test_the_pi_balance_of_a_constant_current_against_the_closed_form():
    # A constant current I into near C, R and far C: the pin runs I t / C + I R (Cf / C)^2 (1 - exp(-t / tau)),
    # tau = R Cn Cf / C, C = Cn + Cf
    current, near, resistance, far = 20e-6, 4e-15, 20e3, 16e-15
    total, tau = near + far, resistance * near * far / (near + far)

    def pin(time):
        return (current * time / total + current * resistance * (far / total) ** 2 * (1 - math.exp(-time / tau))) / VDD

    crossing = next(time for time in np.linspace(0, 2e-9, 2_000_001) if pin(time) >= 0.5)
    wanted = current * crossing / (VDD * 0.5)
    trace = constant_trace(current, total, span=2e-9)
    pi = SimpleNamespace(near=near, resistance=resistance, far=far)
    found = ceff_split.pi_balance(trace, pi, VDD, 0.5)
    print(f"closed form {wanted * 1e15:.4f} fF, pi balance {found * 1e15:.4f} fF, total {total * 1e15:.1f} fF")
    assert found == pytest.approx(wanted, rel=1e-4)
    # Shielded: well below the total, well above the near C
    assert near < found < 0.75 * total


def test_a_trace_that_never_crosses_fails():
    trace = constant_trace(1e-6, 100e-15, span=1e-11)
    with pytest.raises(SplitError, match="does not cross 0.5"):
        ceff_split.full_net_balance(trace, VDD, 0.5)
    with pytest.raises(SplitError, match="does not cross"):
        trace.crossing(0.5)


def test_a_probe_deck_without_its_driver_line_fails(kit):
    library = WrittenLibrary()
    point = Point("typ_1p20V_25C", "sg13g2_inv_2", "A", "", "rise", 0.05, "line_10kohm")
    item = next(iter(drive.by_state({0: drive.setting(kit, library, point)}).values()))
    job = drive.net_job(kit, item)
    garbled = replace(job, text=job.text.replace("\nX1 ", "\nX9 "))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(drive, "net_job", lambda kit, item: garbled)
        with pytest.raises(SplitError, match="the deck has 0 driver lines"):
            ceff_split.probe_job(kit, item)


def test_the_charge_balance_of_ngspices_current_against_a_circuit_integrator(kit, tmp_path):
    # The second simulation: a current-controlled source copies the probe's current into 1 fF, so that the
    # capacitor's voltage gains the delivered charge in fC, read at the pin's own 50% crossing. The operating
    # point puts the cells' leakage through the resistor that holds the node, so the gain is taken from the
    # run's start
    library = WrittenLibrary()
    point = Point("typ_1p20V_25C", "sg13g2_inv_2", "A", "", "rise", 0.05, "line_10kohm")
    item = next(iter(drive.by_state({0: drive.setting(kit, library, point)}).values()))
    job = ceff_split.probe_job(kit, item)
    output = item.kit_cell.output.lower()
    lines = job.text.splitlines()
    control = lines.index(".control")
    lines[control:control] = ["Fq 0 qsum vprobe 1", "Cq qsum 0 1f", "Rq qsum 0 1e15"]
    end = lines.index(".endc")
    lines[end:end] = [f"meas tran thalf when v({output})={VDD / 2!r} rise=1",
                      "meas tran qhalf find v(qsum) at=thalf", "meas tran qstart find v(qsum) at=0"]
    integrated = replace(job, text="\n".join(lines) + "\n", family=f"{job.family} integrator")
    with Runner(kit, folder=str(tmp_path / "run"), cache_folder=None, workers=1) as runner:
        result, = runner.run([integrated])
    trace = ceff_split.trace_of(result, VDD, "rise")
    charge = trace.charge(trace.crossing(0.5))
    circuit = (result["measures"]["qhalf"] - result["measures"]["qstart"]) * 1e-15
    balance = ceff_split.full_net_balance(trace, VDD, 0.5)
    print(f"trace {charge * 1e15:.4f} fC, integrator {circuit * 1e15:.4f} fC, balance {balance * 1e15:.3f} fF "
          f"of {float(item.net.capacitance) * 1e15:.1f} fF of wire")
    assert abs(circuit) == pytest.approx(charge, rel=0.005)
    assert balance == pytest.approx(abs(circuit) / (VDD * 0.5), rel=0.01)


def test_the_candidate_counts_the_claims_that_each_model_holds_alone_in_both_orders():
    def claims(first, second):
        return {"drive:ceff:a": SimpleNamespace(kind="ceff", held=first),
                "drive:ceff:b": SimpleNamespace(kind="ceff", held=second)}

    kinds, gained, lost = ceff_split.candidate_rows(claims(True, False), claims(False, True))
    assert kinds == {"ceff": {"claims": 2, "written": 1, "candidate": 1}}
    assert (gained, lost) == (["drive:ceff:b"], ["drive:ceff:a"])
    kinds, gained, lost = ceff_split.candidate_rows(claims(False, True), claims(True, False))
    assert (gained, lost) == (["drive:ceff:a"], ["drive:ceff:b"])
    found = {"points": 2, "run": 2, "states": 2, "cases": None,
             "methods": {"balance": {"kinds": kinds, "gained": gained, "lost": lost}}}
    text = "\n".join(ceff_split.candidate_text(found))
    print(text)
    assert "| Ceff | 2 | 1 | 1 |" in text and "- drive:ceff:a" in text


def test_the_driving_point_balance_of_a_one_section_line_is_the_pi_models():
    # One pi section is its own pi model, and its driving point is exactly of order 2
    from askew.cases import uniform_line

    net = uniform_line(480, 100 * FEMTO, 1)
    model = pi(50.0, 480.0, 50.0)
    wanted = effective_capacitance(flat(), model, delay_table, slew_table, VDD)
    found = ceff_split.driving_point_capacitance(flat(), net, {}, model, delay_table, slew_table, VDD)
    print(f"pi {wanted.ceff / FEMTO:.4f} fF, driving point {found.ceff / FEMTO:.4f} fF, match "
          f"{found.delay_match / FEMTO:.4f} fF against {wanted.delay_match / FEMTO:.4f} fF")
    assert found.ceff == pytest.approx(wanted.ceff, rel=5e-4)
    assert found.delay_match == pytest.approx(wanted.delay_match, rel=5e-4)
    assert 50.0 < found.ceff / FEMTO < 100.0


def test_the_driving_point_balance_reaches_below_the_pi_models_near_c():
    # Twenty sections of 20 kohm: the pi model's near C bounds its own balance from below, the driving point's not
    from askew.cases import uniform_line
    from askew.pimodel import reduce_net

    net = uniform_line(20e3, 100 * FEMTO, 20)
    model = reduce_net(net, {}).pi
    fast = flat()
    written = effective_capacitance(fast, model, delay_table, slew_table, VDD)
    found = ceff_split.driving_point_capacitance(fast, net, {}, model, delay_table, slew_table, VDD)
    print(f"near C {float(model.near) / FEMTO:.2f} fF, pi balance {written.ceff / FEMTO:.2f} fF, driving point "
          f"{found.ceff / FEMTO:.2f} fF")
    assert written.ceff >= float(model.near)
    assert found.ceff < written.ceff


def test_a_driving_point_without_pin_capacitance_is_refused():
    from askew.cases import uniform_line

    with pytest.raises(CeffMiss, match="near C is zero"):
        ceff_split.driving_point_capacitance(flat(), uniform_line(480, 100 * FEMTO, 1), {}, pi(0.0, 480.0, 100.0), delay_table,
                                  slew_table, VDD)
