# Measurements, decks and state selection

import pytest

import itertools

from askew.characterise import CharacterisationError, measure, nldm_job, receiver_halves, slowest


def test_slowest_state_in_both_orders():
    print("two states with unequal delays, in both orders")
    fast = ({"A1": 0}, 0.100, 0.050)
    slow = ({"A1": 1}, 0.120, 0.040)
    assert slowest([fast, slow]) is slow
    assert slowest([slow, fast]) is slow
    third = ({"A2": 1}, 0.110, 0.090)
    assert slowest([third, fast, slow]) is slow
    assert slowest([slow, third, fast]) is slow


def test_slowest_of_three_side_states_in_every_order():
    print("a21oi_2 B1 has three side states; every order of three unequal delays picks the same one")
    states = [({"A1": 0, "A2": 0}, 0.081, 0.05), ({"A1": 0, "A2": 1}, 0.094, 0.04), ({"A1": 1, "A2": 0}, 0.087, 0.06)]
    for order in itertools.permutations(states):
        assert slowest(list(order)) is states[1]


def test_slowest_of_equals_is_the_first():
    first = ({"A1": 0}, 0.1, 0.05)
    second = ({"A1": 1}, 0.1, 0.07)
    assert slowest([first, second]) is first


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        slowest([])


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


def test_tables_hold_the_slowest_state(kit, corner):
    from askew.characterise import characterise
    print("a21oi_2 B1 with three side states on formulas whose slowest state changes with load")
    model = characterise(kit, corner, ["sg13g2_a21oi_2"], _FakeRunner(), progress=lambda text: None)[
        "sg13g2_a21oi_2"]
    free = [arc for arc in model.arcs if arc.pin == "B1" and arc.when is None][0]
    assert len(free.states) == 3
    table = free.tables["rise"]
    for i, slew in enumerate(table.slews):
        for j, load in enumerate(table.loads):
            candidates = [_FakeRunner.figures(state, slew, load) for state in free.states]
            assert table.delay[i][j] == pytest.approx(max(delay for delay, _, _ in candidates))
    light, heavy = table.loads.index(0.001), table.loads.index(0.6)
    assert table.delay[0][light] == pytest.approx(0.05 + 0.2 * 0.0186 + 0.8 * 0.001)
    assert table.delay[0][heavy] == pytest.approx(0.03 + 0.2 * 0.0186 + 1.2 * 0.6)
    assert table.transition[0][heavy] == pytest.approx(0.05 + 0.9 * 0.6)

    one_state = [arc for arc in model.arcs if arc.pin == "B1" and arc.when == "(A1 * !A2)"][0]
    assert one_state.states == [{"A1": 1, "A2": 0}]
    assert one_state.tables["fall"].delay[2][3] == pytest.approx(
        _FakeRunner.figures({"A1": 1}, one_state.tables["fall"].slews[2], one_state.tables["fall"].loads[3])[0])
    assert max(model.capacitance["B1"]["rise"]) == pytest.approx(0.0070)

    # Receiver capacitance: 0.5 and 0.7 of 1.2 V of charge, each over 0.6 V, the largest side state at each slew
    receiver = model.receiver["B1"]["rise"]
    assert sorted(receiver) == sorted(kit.cell(corner, "sg13g2_a21oi_2").arcs[0].grids["cell_rise"][0])
    for first, second in receiver.values():
        assert first == pytest.approx(0.0070 * 0.5 / 0.6) and second == pytest.approx(0.0070 * 0.7 / 0.6)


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
