# Ceff gate: its list and its judgement

import pytest

from askew import gate
from askew.drive import GateError, Model, Direct, Point, read_points, weakest

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
HEADER = "corner,driver,pin,when,edge,slew,case"
WRITTEN = [(TYP, "sg13g2_inv_2", "A", ""), (TYP, "sg13g2_nor3_1", "B", ""), (SLOW, "sg13g2_inv_2", "A", "")]


def outcome(corner, driver, pin, edge, ratio, case="metal2_1mm", slew=0.25, rule=None):
    point = Point(corner, driver, pin, "", edge, slew, case)
    if rule:
        return gate.Outcome(point, Model(rule=rule, detail="same sign at 10 and 90 fF"), Direct(equivalent=90e-15))
    return gate.Outcome(point, Model(ceff=(1 + ratio) * 90e-15), Direct(equivalent=90e-15))


def full(ratio=0.01):
    return [outcome(corner, driver, pin, edge, ratio) for corner, driver, pin, _ in WRITTEN
            for edge in ("rise", "fall")]


def test_a_full_list_within_the_bound_passes():
    verdict = gate.judge(full(), {}, WRITTEN)
    print(verdict.problems)
    assert verdict.passed and sum(verdict.judged.values()) == 6


def test_a_missing_arc_or_corner_fails():
    outcomes = [item for item in full() if item.point.driver != "sg13g2_nor3_1"]
    problems = gate.judge(outcomes, {}, WRITTEN).problems
    print(problems)
    assert any("sg13g2_nor3_1:B/rise has no point" in problem for problem in problems)
    assert any("no point of sg13g2_nor3_1 at typ_1p20V_25C was judged" in problem for problem in problems)

    outcomes = [item for item in full() if item.point.corner != SLOW]
    problems = gate.judge(outcomes, {}, WRITTEN).problems
    print(problems)
    assert any(f"written corner {SLOW} has no point" in problem for problem in problems)


def test_just_past_the_bound_fails_without_its_row():
    outcomes = full()
    outcomes[0] = outcome(TYP, "sg13g2_inv_2", "A", "rise", 0.0501)
    verdict = gate.judge(outcomes, {}, WRITTEN)
    print(verdict.problems)
    assert not verdict.passed and "misses and has no pending row" in verdict.problems[0]

    # The row with the measured error excuses it, a row with another error does not
    key = gate.pending_key(outcomes[0].point)
    assert gate.judge(outcomes, {key: gate.miss_reason(outcomes[0])}, WRITTEN).passed
    assert "+5.01%" in gate.miss_reason(outcomes[0])
    wrong = {key: "Ceff +7.20% against the equivalent capacitor (96.48 fF against 90.00 fF)"}
    assert not gate.judge(outcomes, wrong, WRITTEN).passed

    # Just inside passes, and a row left for it is stale
    outcomes[0] = outcome(TYP, "sg13g2_inv_2", "A", "rise", -0.0499)
    assert gate.judge(outcomes, {}, WRITTEN).passed
    problems = gate.judge(outcomes, {key: "Ceff -4.99% against the equivalent capacitor"}, WRITTEN).problems
    assert problems and "passes now" in problems[0]


def test_a_model_failure_needs_its_own_rule_in_its_row():
    outcomes = full()
    outcomes[1] = outcome(TYP, "sg13g2_inv_2", "A", "fall", 0, rule="bracket")
    key = gate.pending_key(outcomes[1].point)
    assert not gate.judge(outcomes, {}, WRITTEN).passed
    assert gate.judge(outcomes, {key: "no Ceff (bracket): same sign at 10 and 90 fF"}, WRITTEN).passed
    assert not gate.judge(outcomes, {key: "no Ceff (evaluation limit): not found"}, WRITTEN).passed


def test_a_failed_run_fails_under_a_pending_row():
    outcomes = full()
    outcomes[2].error = "SpiceError: 1 of 1 points failed: timestep too small"
    key = gate.pending_key(outcomes[2].point)
    verdict = gate.judge(outcomes, {key: "no Ceff (bracket): anything"}, WRITTEN)
    print(verdict.problems)
    assert any("timestep too small" in problem for problem in verdict.problems)


def test_no_judged_point_of_a_driver_fails():
    outcomes = full()
    for index, item in enumerate(outcomes):
        if item.point.driver == "sg13g2_nor3_1":
            outcomes[index] = outcome(TYP, "sg13g2_nor3_1", "B", item.point.edge, 0, rule="bracket")
    rows = {gate.pending_key(item.point): "no Ceff (bracket): same sign" for item in outcomes
            if item.point.driver == "sg13g2_nor3_1"}
    problems = gate.judge(outcomes, rows, WRITTEN).problems
    print(problems)
    assert problems == ["no point of sg13g2_nor3_1 at typ_1p20V_25C was judged"]


def test_a_stale_row_fails():
    rows = {f"ceff:{TYP}:sg13g2_inv_2:A/rise:0.9:metal2_3mm": "Ceff +6.00% against the equivalent capacitor"}
    problems = gate.judge(full(), rows, WRITTEN).problems
    assert problems and "names no point of the list" in problems[0]


def test_worst_in_both_orders():
    for entries in ([("a", 0.02), ("b", -0.03)], [("b", -0.03), ("a", 0.02)]):
        assert gate.worst(entries) == ("b", -0.03)
    assert gate.worst([("a", 0.02), ("b", -0.02)]) == ("a", 0.02)
    outcomes = full()
    outcomes[0] = outcome(TYP, "sg13g2_inv_2", "A", "rise", 0.03, case="metal2_2mm")
    outcomes.append(outcome(TYP, "sg13g2_inv_2", "A", "rise", -0.04, case="metal2_3mm"))
    for order in (outcomes, outcomes[::-1]):
        groups = gate.summary(gate.judge(order, {}, WRITTEN).groups)
        found = groups[("Ceff", "sg13g2_inv_2", TYP, "rise")]
        assert found["worst"] == pytest.approx(-0.04) and found["worst_point"].endswith("metal2_3mm")
        assert found["median"] == pytest.approx(-0.005)


def test_weakest_characteristic_in_both_orders():
    class Output:
        def __init__(self, name, start):
            self.name, self.current = name, [start, start / 2]

    low, high = Output("low", 1e-4), Output("high", 2e-4)
    assert weakest([low, high]).name == "low" and weakest([high, low]).name == "low"
    assert weakest([Output("first", 1e-4), Output("second", 1e-4)]).name == "first"


@pytest.mark.parametrize("row, message", [
    ("typ_1p20V_25C,sg13g2_inv_2,A,,rise,0.25", "6 fields"),
    ("typ_1p20V_25C,sg13g2_inv_2,A,,up,0.25,metal2_1mm", "neither rise nor fall"),
    ("typ_1p20V_25C,sg13g2_inv_2,A,,rise,0.174,metal2_1mm", "not one of"),
    ("typ_1p20V_25C,sg13g2_inv_2,A,,rise,fast,metal2_1mm", "not a number"),
    ("typ_1p20V_25C,sg13g2 inv_2,A,,rise,0.25,metal2_1mm", "garbled"),
    ("typ_1p20V_25C,sg13g2_a21oi_2,B1,A1|A2,rise,0.25,metal2_1mm", "when 'A1|A2' is garbled"),
])
def test_a_garbled_row_fails(tmp_path, row, message):
    path = tmp_path / "list.csv"
    path.write_text(f"{HEADER}\ntyp_1p20V_25C,sg13g2_inv_2,A,,fall,0.25,metal2_1mm\n{row}\n")
    with pytest.raises(GateError, match=message):
        read_points(path)


def test_a_list_without_header_repeat_or_point_fails(tmp_path):
    path = tmp_path / "list.csv"
    path.write_text("typ_1p20V_25C,sg13g2_inv_2,A,,fall,0.25,metal2_1mm\n")
    with pytest.raises(GateError, match="header"):
        read_points(path)
    path.write_text(f"# comment\n{HEADER}\n")
    with pytest.raises(GateError, match="no point"):
        read_points(path)
    row = "typ_1p20V_25C,sg13g2_inv_2,A,,fall,0.25,metal2_1mm"
    path.write_text(f"{HEADER}\n{row}\n{row}\n")
    with pytest.raises(GateError, match="repeats line 2"):
        read_points(path)
    with pytest.raises(GateError, match="missing"):
        read_points(tmp_path / "none.csv")


def test_the_committed_list_covers_the_written_library():
    from askew.written import WrittenLibrary

    points = read_points(gate.CEFF_LIST)
    outcomes = [outcome(p.corner, p.driver, p.pin, p.edge, 0.0, p.case, p.slew) for p in points]
    for item, point in zip(outcomes, points):
        item.point = point
    verdict = gate.judge(outcomes, {}, WrittenLibrary().arcs())
    print(f"{len(points)} points; problems: {verdict.problems[:3]}")
    assert verdict.passed
    keys = {point.key for point in points}
    for wanted in (f"{TYP}:sg13g2_buf_8:A/rise:0.25:metal2_3mm", f"{SLOW}:sg13g2_nor3_1:A/fall:0.9:metal2_2mm",
                   f"{TYP}:sg13g2_inv_2:A/fall:0.05:metal2_100um", f"{TYP}:sg13g2_inv_2:A/rise:0.25:line_2kohm",
                   "fast_1p32V_m40C:sg13g2_buf_8:A/fall:0.9:metal2_2mm", f"{TYP}:sg13g2_inv_2:A/rise:0.9:rlc_metal2_1mm"):
        assert wanted in keys, wanted


def loads_outcome(driver_delay, load_delay, load_slew, reference=(100e-12, 150e-12, 80e-12)):
    point = Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.25, "metal2_1mm")
    model = Model(ceff=90e-15, delay=driver_delay,
                  loads=[{"pin": "ld1:A", "delay": load_delay, "slew": load_slew, "order": 3, "flags": []}])
    measured = Direct(delay=reference[0] / 1e-9, equivalent=90e-15,
                      loads=[(reference[1] / 1e-9, reference[2] / 1e-9)])
    return gate.Outcome(point, model, measured)


def test_loads_bound_is_five_percent_or_two_picoseconds():
    # 5% of 150 ps is 7.5 ps: just inside and just past it
    assert gate.assess_loads(loads_outcome(100e-12, 157.4e-12, 80e-12)).passed
    found = gate.assess_loads(loads_outcome(100e-12, 157.6e-12, 80e-12))
    assert not found.passed and found.name == "load delay of ld1:A"
    # 2 ps is more than 5% of 30 ps: just inside and just past it
    assert gate.assess_loads(loads_outcome(100e-12, 150e-12, 31.9e-12, (100e-12, 150e-12, 30e-12))).passed
    assert not gate.assess_loads(loads_outcome(100e-12, 150e-12, 32.1e-12, (100e-12, 150e-12, 30e-12))).passed


def test_loads_worst_figure_in_both_orders():
    # The load slew misses by more of its bound than the driver delay, whichever is listed first
    found = gate.assess_loads(loads_outcome(106e-12, 150e-12, 88e-12))
    print(found.reason)
    assert found.name == "load slew of ld1:A" and found.value == pytest.approx(0.1)
    found = gate.assess_loads(loads_outcome(112e-12, 150e-12, 84.5e-12))
    assert found.name == "driver delay" and found.value == pytest.approx(0.12)


def test_a_garbled_direct_result_fails():
    outcome = loads_outcome(100e-12, 150e-12, 80e-12)
    outcome.direct.loads = []
    problems = gate.judge([outcome], {}, [(TYP, "sg13g2_inv_2", "A", "")], gate.assess_loads, prefix="loads").problems
    print(problems)
    assert any("1 modelled loads against 0 in the direct run" in problem for problem in problems)
