# Measurements, decks and state selection

import pytest

import itertools

from askew.characterise import CharacterisationError, envelope, measure, nldm_job, receiver_halves


def test_envelope_takes_the_largest_of_each_figure_in_every_order():
    print("three side states whose slowest delay and largest transition belong to different states")
    states = [({"A1": 0, "A2": 0}, 0.081, 0.05), ({"A1": 0, "A2": 1}, 0.094, 0.04), ({"A1": 1, "A2": 0}, 0.087, 0.06)]
    for order in itertools.permutations(states):
        found = envelope(list(order))
        assert found[:2] == (0.094, 0.06)
        assert found[2:] == tuple(value for entry in order for value in entry[1:])


def test_envelope_of_tied_delays_keeps_the_larger_transition():
    print("a21oi_2 B1 fall at typ near 1.885 ns and 3.86 fF: delays tie, transitions 24.8% apart")
    first = ({"A1": 0, "A2": 1}, 0.2100, 0.2018)
    second = ({"A1": 1, "A2": 0}, 0.2100, 0.2520)
    assert envelope([first, second])[:2] == (0.2100, 0.2520)
    assert envelope([second, first])[:2] == (0.2100, 0.2520)


def test_envelope_of_one_state_is_its_pair():
    assert envelope([({"B": 1}, 0.1, 0.05)]) == (0.1, 0.05)


def test_envelope_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        envelope([])


def _result(tin, tout, tlower, tupper, qin):
    return {"measures": {"tin": tin, "tout": tout, "tlower": tlower, "tupper": tupper, "qin": qin}}


def test_receiver_halves_against_hand_values(kit, corner):
    header, typ = kit.header(corner), kit.corner(corner)
    half = typ.vdd / 2 * 1e-12
    print("2.9 fC before the 50% point and 4.8 fC after it, at 1.2 V: 4.83 fF and 8.0 fF")
    rising = {"measures": {"qhalf": -2.9e-15, "qin": -7.7e-15}}
    falling = {"measures": {"qhalf": 2.9e-15, "qin": 7.7e-15}}
    for result, edge in ((rising, "rise"), (falling, "fall")):
        first, second = receiver_halves(result, header, typ, edge, "hand")
        assert first == pytest.approx(2.9e-15 / half) and second == pytest.approx(4.8e-15 / half)
    with pytest.raises(CharacterisationError, match="wrong sign"):
        receiver_halves(rising, header, typ, "fall", "swapped edge")
    with pytest.raises(CharacterisationError, match="wrong sign"):
        receiver_halves({"measures": {"qhalf": -8e-15, "qin": -7.7e-15}}, header, typ, "rise", "second negative")


def test_measure_against_hand_values(kit, corner):
    header, typ = kit.header(corner), kit.corner(corner)
    print("falling output: 50 ps delay, 80% at 130 ps, 20% at 190 ps, 8.4 fC into the gate")
    delay, transition, capacitance = measure(_result(100e-12, 150e-12, 190e-12, 130e-12, -8.4e-15),
                                             header, typ, "rise", "fall", "hand")
    assert delay == pytest.approx(0.050)
    assert transition == pytest.approx(0.060)
    assert capacitance == pytest.approx(0.007)


def test_measure_rising_output(kit, corner):
    header, typ = kit.header(corner), kit.corner(corner)
    delay, transition, capacitance = measure(_result(100e-12, 140e-12, 120e-12, 170e-12, 6.0e-15),
                                             header, typ, "fall", "rise", "hand")
    assert (delay, transition) == (pytest.approx(0.040), pytest.approx(0.050))
    assert capacitance == pytest.approx(0.005)


def test_swapped_slew_thresholds_fail(kit, corner):
    with pytest.raises(CharacterisationError, match="out of order"):
        measure(_result(100e-12, 150e-12, 130e-12, 190e-12, -8.4e-15), kit.header(corner), kit.corner(corner),
                "rise", "fall", "swapped")


def test_charge_of_the_wrong_sign_fails(kit, corner):
    with pytest.raises(CharacterisationError, match="wrong sign"):
        measure(_result(100e-12, 150e-12, 190e-12, 130e-12, 8.4e-15), kit.header(corner), kit.corner(corner),
                "rise", "fall", "sign")


def test_missing_measure_fails(kit, corner):
    result = _result(100e-12, 150e-12, 190e-12, 130e-12, -8.4e-15)
    del result["measures"]["tupper"]
    with pytest.raises(KeyError):
        measure(result, kit.header(corner), kit.corner(corner), "rise", "fall", "missing")


def test_deck_of_one_point(kit, corner):
    print("inv_2, output rising, slew 0.0186 ns into 10 fF")
    cell = kit.cell(corner, "sg13g2_inv_2")
    job = nldm_job(kit, kit.corner(corner), kit.header(corner), cell, "A", {}, "negative_unate", "rise",
                   0.0186, 0.01)
    # 20% to 80% in 18.6 ps is a full ramp of 31 ps, falling at the input
    assert job.params["tramp"] == pytest.approx(31e-12)
    assert (job.params["vstart"], job.params["vend"]) == (1.2, 0.0)
    assert job.alters == {"cload": pytest.approx(1e-14)}
    assert job.readback["@vin[pwl]"][4] == pytest.approx(131e-12)
    assert "meas tran tin when v(A)=0.6 fall=1" in job.commands
    assert "meas tran tupper when v(Y)=0.96 rise=1" in job.commands
    # The input's 50% point is half way along the ramp, which starts at 100 ps
    assert "meas tran qhalf integ i(vin) from=0 to=1.155e-10" in job.commands
    assert job.measures == ["tin", "tout", "tlower", "tupper", "qin", "qhalf", "vsettle"]
    assert job.settle == {"vsettle": (1.2, pytest.approx(0.012))}


class _FakeRunner:
    """Answers NLDM jobs from formulas in which side state A1 is slower at light loads and A2 at heavy ones."""

    def __init__(self):
        self.points = 0

    @staticmethod
    def figures(state, slew, load):
        if state.get("A1") == 1:
            return 0.05 + 0.2 * slew + 0.8 * load, 0.04 + 1.0 * load, 0.0070
        if state.get("A2") == 1:
            return 0.03 + 0.2 * slew + 1.2 * load, 0.05 + 0.9 * load, 0.0062
        return 0.02 + 0.1 * slew + 0.5 * load, 0.03 + 0.5 * load, 0.0050

    def run(self, jobs):
        results = []
        for job in jobs:
            self.points += 1
            state = {name[len("vside_"):].upper(): int(value > 0) for name, value in job.params.items()
                     if name.startswith("vside_")}
            slew = float(job.point.split(" slew ")[1].split()[0])
            load = float(job.point.split(" load ")[1])
            delay, transition, capacitance = self.figures(state, slew, load)
            rising_in = job.params["vstart"] == 0.0
            rising_out = " rise " in job.point
            tin = 1e-10 + job.params["tramp"] / 2
            tout = tin + delay * 1e-9
            early, late = tout - transition * 0.5e-9, tout + transition * 0.5e-9
            results.append({"measures": {
                "tin": tin, "tout": tout,
                "tlower": early if rising_out else late, "tupper": late if rising_out else early,
                "qin": (-1 if rising_in else 1) * capacitance * 1e-12 * 1.2,
                "qhalf": (-1 if rising_in else 1) * capacitance * 1e-12 * 0.5}})
        return results


def test_multi_state_tables_are_envelopes(kit, corner):
    from askew.characterise import characterise
    print("a21oi_2 B1 with three side states on formulas whose slowest state changes with load")
    model = characterise(kit, corner, ["sg13g2_a21oi_2"], _FakeRunner(), progress=lambda text: None)[
        "sg13g2_a21oi_2"]
    free = [arc for arc in model.arcs if arc.pin == "B1" and arc.when is None][0]
    assert len(free.states) == 3 and free.envelope
    table = free.tables["rise"]
    for i, slew in enumerate(table.slews):
        for j, load in enumerate(table.loads):
            candidates = [_FakeRunner.figures(state, slew, load) for state in free.states]
            assert table.delay[i][j] == pytest.approx(max(delay for delay, _, _ in candidates))
            assert table.transition[i][j] == pytest.approx(max(transition for _, transition, _ in candidates))
    light, heavy = table.loads.index(0.001), table.loads.index(0.6)
    assert table.delay[0][light] == pytest.approx(0.05 + 0.2 * 0.0186 + 0.8 * 0.001)
    assert table.delay[0][heavy] == pytest.approx(0.03 + 0.2 * 0.0186 + 1.2 * 0.6)

    # The transition of each end belongs to the state whose delay is not the largest there
    assert table.transition[0][light] == pytest.approx(0.05 + 0.9 * 0.001)
    assert table.transition[0][heavy] == pytest.approx(0.04 + 1.0 * 0.6)

    # Each state keeps its own tables on the envelope's grid
    assert sorted(free.state_tables) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    own = free.state_tables["A1&!A2"]["fall"]
    assert own.slews == free.tables["fall"].slews and own.loads == free.tables["fall"].loads
    assert own.delay[2][3] == pytest.approx(_FakeRunner.figures({"A1": 1}, own.slews[2], own.loads[3])[0])
    assert own.transition[2][3] == pytest.approx(_FakeRunner.figures({"A1": 1}, own.slews[2], own.loads[3])[1])

    one_state = [arc for arc in model.arcs if arc.pin == "B1" and arc.when == "(A1 * !A2)"][0]
    assert one_state.states == [{"A1": 1, "A2": 0}] and not one_state.state_tables
    assert one_state.tables["fall"].delay[2][3] == pytest.approx(
        _FakeRunner.figures({"A1": 1}, one_state.tables["fall"].slews[2], one_state.tables["fall"].loads[3])[0])
    assert max(model.capacitance["B1"]["rise"]) == pytest.approx(0.0070)

    # Receiver capacitance of B1 in its named state, A1 and A2 low: 0.5 and 0.7 of 1.2 V of charge over 0.6 V
    receiver = model.receiver["B1"]["rise"]
    assert sorted(receiver) == sorted(kit.cell(corner, "sg13g2_a21oi_2").arcs[0].grids["cell_rise"][0])
    for first, second in receiver.values():
        assert first == pytest.approx(0.0050 * 0.5 / 0.6) and second == pytest.approx(0.0050 * 0.7 / 0.6)


class _SteppedRunner(_FakeRunner):
    """A made-up cell response whose A2 state steps by 30 ps at 0.02 pF, which no halving resolves."""

    @staticmethod
    def figures(state, slew, load):
        delay, transition, capacitance = _FakeRunner.figures(state, slew, load)
        if state.get("A2") == 1 and load > 0.02:
            delay += 0.03
        return delay, transition, capacitance


def test_a_step_that_no_halving_resolves_leaves_its_arc_out(kit, corner, tmp_path):
    from askew import pending
    from askew.characterise import characterise
    from askew.liberty import write_cell
    from askew.written import read_cell

    print("a21oi_2 with a made-up 30 ps step wherever A2 is high: A1, B1 and B1[!A1&A2] stay out of the file")
    model = characterise(kit, corner, ["sg13g2_a21oi_2"], _SteppedRunner(), progress=lambda text: None)[
        "sg13g2_a21oi_2"]
    left = sorted((arc.pin, arc.when or "") for arc in model.arcs if arc.unresolved)
    print(left)
    assert left == [("A1", ""), ("B1", ""), ("B1", "(!A1 * A2)")]
    path = write_cell(model, tmp_path)
    written = read_cell(path, corner)
    assert sorted((arc.pin, arc.when) for arc in written.arcs) == [("A2", ""), ("B1", "!A1&!A2"), ("B1", "A1&!A2")]
    assert not (tmp_path / "states" / "sg13g2_a21oi_2.lib").exists()

    # The run summary asks for one arc row each, with its worst error
    summary = {"corner": corner, "limits": {"pct": 1.0, "abs_ps": 0.5, "halvings": 5},
               "cells": {"sg13g2_a21oi_2": {"tables": {
                   f"{arc.pin}{'[' + arc.when.strip('()').replace(' * ', '&') + ']' if arc.when else ''} {edge}": {
                       "unresolved": [{"cell": list(key), "ratio": ratio} for key, ratio in table.unresolved.items()]}
                   for arc in model.arcs for edge, table in arc.tables.items()}}}}
    problems = pending.check_arcs(summary, {})
    print("\n".join(problems))
    assert len(problems) == 3 and all("is left out and has no row" in problem for problem in problems)
    assert any(f"arc:{corner}:sg13g2_a21oi_2:B1 " in problem for problem in problems)


def test_envelope_states_are_written_beside_the_library(kit, corner, tmp_path):
    from askew.characterise import characterise
    from askew.liberty import write_cell
    from askew.written import read_cell

    print("mux2_2: A0 and A1 each span two states, so states/sg13g2_mux2_2.lib holds four groups of them")
    model = characterise(kit, corner, ["sg13g2_mux2_2"], _FakeRunner(), progress=lambda text: None)[
        "sg13g2_mux2_2"]
    write_cell(model, tmp_path)
    states = read_cell(tmp_path / "states" / "sg13g2_mux2_2.lib", corner)
    found = sorted((arc.pin, arc.when) for arc in states.arcs)
    print(found)
    assert found == [("A0", "!A1&!S"), ("A0", "A1&!S"), ("A1", "!A0&S"), ("A1", "A0&S")]
    arc = [arc for arc in model.arcs if arc.pin == "A0"][0]
    written = states.arc("A0", "A1&!S").delay("rise").values
    for row, wanted in zip(written, arc.state_tables["A1&!S"]["rise"].delay):
        assert row == pytest.approx(wanted, rel=1e-5)


def test_non_unate_pins_take_one_group_for_each_sense(kit, corner):
    from askew.characterise import characterise

    print("xnor2_1: A and B each written as a positive and a negative group with the kit's when")
    model = characterise(kit, corner, ["sg13g2_xnor2_1"], _FakeRunner(), progress=lambda text: None)[
        "sg13g2_xnor2_1"]
    groups = sorted((arc.pin, arc.sense, arc.when) for arc in model.arcs)
    assert groups == [("A", "negative_unate", "!B"), ("A", "positive_unate", "B"),
                      ("B", "negative_unate", "!A"), ("B", "positive_unate", "A")]
    for arc in model.arcs:
        assert len(arc.states) == 1
