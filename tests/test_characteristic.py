# Driver DC output characteristic

import numpy as np
import pytest

from askew.characterise import OPTIONS, CharacterisationError, edges
from askew.characteristic import (STEPS, Characteristic, cell_characteristics, characteristic_job, check_positive,
                                  read_characteristic)
from askew.ngspice import Job, SpiceError

TRANSIENT_DECK = """* output current of {cell} from {pin} into a large load
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temp}
.options {options}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin {pin} 0 pwl(0 {start} {delay!r} {start} {end_time!r} {end})
X1 {ports} {cell}
Vsense {output} load 0
Cload load 0 {cload!r}
.control
set num_threads=1
tran {step!r} {stop!r} 0 {step!r}
{measures}
.endc
.end
"""
PROGRESS = (0.2, 0.35, 0.5, 0.65, 0.8)
LOAD = 5e-12
RAMP = 10e-12
DELAY = 0.1e-9
STOP = 40e-9
STEP = 20e-12


def run_characteristic(session, kit, corner_name, cell_name, pin, state, sense, out_edge, when=None):
    corner, header = kit.corner(corner_name), kit.header(corner_name)
    cell = kit.cell(corner_name, cell_name)
    job = characteristic_job(kit, corner, header, cell, pin, state, sense, out_edge)
    result = session.run(job)
    return read_characteristic(result, corner, cell, pin, state, out_edge, when), result


def made_up(progress, current, edge="rise"):
    return Characteristic(cell="sg13g2_a21oi_2", pin="B1", when="(!A1 * !A2)", edge=edge, corner="typ_1p20V_25C",
                          progress=np.asarray(progress, dtype=float), current=np.asarray(current, dtype=float),
                          state={"A1": 0, "A2": 0})


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_inverter_on_both_edges(session, kit, corner, out_edge):
    print(f"inv_2 A, {out_edge} output at {corner}: DC sweep of the output from rail to rail")
    found, _ = run_characteristic(session, kit, corner, "sg13g2_inv_2", "A", {}, "negative_unate", out_edge)
    weakest = check_positive(found, kit.header(corner))
    figures = ", ".join(f"u = {u}: {found.at(u) * 1e6:.2f} uA" for u in (0.0, 0.5, 0.8))
    print(f"  Idc {figures}; weakest over 20% to 80% {weakest * 1e6:.2f} uA")
    assert len(found.progress) == STEPS + 1
    assert found.progress[0] == pytest.approx(0.0, abs=1e-9) and found.progress[-1] == pytest.approx(1.0)
    assert np.all(np.diff(found.progress) > 0)

    # Drive falls off as the output nears its end rail
    assert found.at(0.0) > found.at(0.5) > found.at(0.8) > found.at(1.0)
    assert abs(found.at(1.0)) < 1e-3 * found.at(0.0)
    if out_edge == "rise":
        assert found.at(0.0) == pytest.approx(473e-6, rel=0.01)


def test_side_states_are_applied(session, kit, corner):
    print("a21oi_2 B1, rising output: both A PMOS on, then only A2's")
    typ = kit.corner(corner)
    currents = {}
    for state in ({"A1": 0, "A2": 0}, {"A1": 1, "A2": 0}):
        found, result = run_characteristic(session, kit, corner, "sg13g2_a21oi_2", "B1", state, "negative_unate",
                                           "rise")
        for name, level in state.items():
            assert result["readback"][f"@vside_{name.lower()}[dc]"] == pytest.approx(typ.vdd * level)
        check_positive(found, kit.header(corner))
        currents[tuple(state.values())] = found.at(0.5)
    print(f"  Idc at u = 0.5: A1=0 A2=0 {currents[(0, 0)] * 1e6:.2f} uA, A1=1 A2=0 {currents[(1, 0)] * 1e6:.2f} uA")
    assert currents[(0, 0)] > 1.2 * currents[(1, 0)]


@pytest.mark.parametrize("edge,dip,passes", [
    ("rise", 0.19, True), ("rise", 0.21, False), ("rise", 0.79, False), ("rise", 0.81, True),
    ("fall", 0.19, True), ("fall", 0.5, False),
])
def test_positivity_over_the_slew_span(kit, corner, edge, dip, passes):
    print(f"made-up {edge} characteristic of 300 uA with a zero at progress {dip}")
    progress = np.linspace(0.0, 1.0, 101)
    current = np.full(101, 300e-6)
    current[int(round(dip * 100))] = 0.0
    found = made_up(progress, current, edge)
    if passes:
        assert check_positive(found, kit.header(corner)) == pytest.approx(300e-6)
    else:
        with pytest.raises(CharacterisationError) as error:
            check_positive(found, kit.header(corner))
        print(f"  {error.value}")
        for name in ("sg13g2_a21oi_2", "pin B1", "(!A1 * !A2)", f"{edge} output", "typ_1p20V_25C"):
            assert name in str(error.value)


def test_interpolation_between_samples():
    found = made_up([0.0, 0.5, 1.0], [400e-6, 200e-6, 0.0])
    assert found.at(0.25) == pytest.approx(300e-6)
    assert np.allclose(found.at([0.0, 0.75]), [400e-6, 100e-6])
    with pytest.raises(ValueError, match="outside"):
        found.at(1.01)


def test_missing_or_garbled_results_fail(session, kit, corner):
    print("DC results without vectors, short, not finite or not rail to rail")
    typ, cell = kit.corner(corner), kit.cell(corner, "sg13g2_inv_2")
    voltage = list(np.linspace(0.0, typ.vdd, STEPS + 1))
    current = list(np.linspace(473e-6, 0.0, STEPS + 1))
    good = {"vectors": {"v(y)": voltage, "i(vout)": current}}
    assert read_characteristic(good, typ, cell, "A", {}, "rise").at(0.0) == pytest.approx(473e-6)
    broken = {
        "no result": None,
        "no vectors": {"measures": {}, "readback": {}},
        "no current": {"vectors": {"v(y)": voltage}},
        "short": {"vectors": {"v(y)": voltage[:-1], "i(vout)": current[:-1]}},
        "not a number": {"vectors": {"v(y)": voltage, "i(vout)": current[:-1] + ["nan"]}},
        "text": {"vectors": {"v(y)": voltage, "i(vout)": "garbled"}},
        "half a sweep": {"vectors": {"v(y)": [v / 2 for v in voltage], "i(vout)": current}},
        "reversed": {"vectors": {"v(y)": voltage[::-1], "i(vout)": current}},
    }
    for reason, result in broken.items():
        with pytest.raises(CharacterisationError) as error:
            read_characteristic(result, typ, cell, "A", {}, "rise")
        print(f"  {reason}: {error.value}")

    # A vector that the simulation did not make fails the point
    job = characteristic_job(kit, typ, kit.header(corner), cell, "A", {}, "negative_unate", "rise")
    job.vectors = ("i(vnowhere)",)
    with pytest.raises(SpiceError, match="vector i\\(vnowhere\\) is missing"):
        session.run(job)


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_against_a_transient_into_a_large_load(session, kit, corner, out_edge):
    print(f"inv_2 A, {out_edge} output into 5 pF: load current of a transient against Idc at the same voltage")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    found = {edge: run_characteristic(session, kit, corner, cell.name, "A", {}, "negative_unate", edge)[0]
             for edge in ("rise", "fall")}

    # Switch the input to its final level at once and measure the load current at each voltage
    in_edge = edges("negative_unate", out_edge)
    start, end = (0.0, typ.vdd) if in_edge == "rise" else (typ.vdd, 0.0)
    levels = [typ.vdd * u if out_edge == "rise" else typ.vdd * (1 - u) for u in PROGRESS]
    measures = "\n".join(f"meas tran i{index} find i(vsense) when v({cell.output})={level!r} {out_edge}=1"
                         for index, level in enumerate(levels))
    text = TRANSIENT_DECK.format(cell=cell.name, pin="A", section=typ.section, temp=typ.temp, options=OPTIONS,
                                 vdd=typ.vdd, start=start, end=end, delay=DELAY, end_time=DELAY + RAMP,
                                 ports=" ".join(cell.ports), output=cell.output, cload=LOAD, step=STEP, stop=STOP,
                                 measures=measures)
    values = session.run(Job(deck="large load", corner=corner, point=f"A {out_edge}",
                             family=f"large load {out_edge}", text=text))["measures"]
    sign = 1 if out_edge == "rise" else -1
    transient = [sign * values[f"i{index}"] for index in range(len(PROGRESS))]

    # Compare with the matching edge, then with the swapped one
    other = "fall" if out_edge == "rise" else "rise"
    worst = {out_edge: 0.0, other: 0.0}
    for u, measured in zip(PROGRESS, transient):
        for edge in worst:
            worst[edge] = max(worst[edge], abs(found[edge].at(u) / measured - 1))
        print(f"  u = {u}: transient {measured * 1e6:.2f} uA, DC {out_edge} {found[out_edge].at(u) * 1e6:.2f} uA, "
              f"DC {other} {found[other].at(u) * 1e6:.2f} uA")
    print(f"  largest difference: {out_edge} {worst[out_edge]:.3%}, {other} {worst[other]:.3%}")
    for u, measured in zip(PROGRESS, transient):
        assert found[out_edge].at(u) == pytest.approx(measured, rel=0.02)
    assert worst[other] > 0.02


def test_every_arc_of_a_cell_through_the_runner(kit, corner, tmp_path):
    from askew.runner import Runner

    print("nor3_1 at typ: each pin with the other two low, both edges, twice through a cached pool")
    with Runner(kit, folder=tmp_path / "run", cache_folder=tmp_path / "cache", workers=1) as runner:
        first = cell_characteristics(kit, corner, "sg13g2_nor3_1", runner)
        simulated = runner.simulated
        second = cell_characteristics(kit, corner, "sg13g2_nor3_1", runner)
        assert runner.simulated == simulated == 6

    for one, two in zip(first, second):
        print(f"  {one.label}: Idc at u = 0.5 {one.at(0.5) * 1e6:.2f} uA")
        assert one.state == {name: 0 for name in "ABC" if name != one.pin}
        assert np.array_equal(one.progress, two.progress) and np.array_equal(one.current, two.current)
    assert sorted((found.pin, found.edge) for found in first) == [
        (pin, edge) for pin in "ABC" for edge in ("fall", "rise")]
