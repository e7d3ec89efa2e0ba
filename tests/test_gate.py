# Ceff and unseen-point gates: their lists and their judgement of claims

import math

import pytest

from askew import gate, gatelist
from askew.drive import GateError, Model, Direct, Point, read_points, weakest
from askew.points import Outcome
from askew.written import WrittenLibrary

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
HEADER = "corner,driver,pin,when,edge,slew,case"
WRITTEN = [(TYP, "sg13g2_inv_2", "A", ""), (TYP, "sg13g2_nor3_1", "B", ""), (SLOW, "sg13g2_inv_2", "A", "")]
CASES = ("metal2_1mm", "metal2_3mm", "tree_balanced_4")


def outcome(corner, driver, pin, edge, ratio, case="metal2_1mm", slew=0.25, rule=None):
    point = Point(corner, driver, pin, "", edge, slew, case)
    if rule:
        return Outcome(point, Model(rule=rule, detail="same sign at 10 and 90 fF"), Direct(equivalent=90e-15))
    return Outcome(point, Model(ceff=(1 + ratio) * 90e-15), Direct(equivalent=90e-15))


def full(ratio=0.01):
    """Every written arc and edge at three points, each Ceff off by ratio."""
    return [outcome(corner, driver, pin, edge, ratio, case) for corner, driver, pin, _ in WRITTEN
            for edge in ("rise", "fall") for case in CASES]


def claim(kind, corner, driver, pin, edge):
    return gate.point_claim(kind, Point(corner, driver, pin, "", edge, 0.25, "metal2_1mm"))


def replaced(outcomes, item):
    return [item if each.point.key == item.point.key else each for each in outcomes]


def test_a_full_list_within_the_bound_passes():
    verdict = gate.judge(full(), {}, WRITTEN)
    print(verdict.problems)
    assert verdict.passed and sum(verdict.judged.values()) == 18
    assert len(verdict.claims) == 6 and all(each.held for each in verdict.claims)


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


def test_one_missing_point_leaves_the_claim_out_and_needs_its_row():
    # Just past the bound at one of three points
    outcomes = replaced(full(), outcome(TYP, "sg13g2_inv_2", "A", "rise", 0.0501, "metal2_3mm"))
    verdict = gate.judge(outcomes, {}, WRITTEN)
    print(verdict.problems)
    key = claim("ceff", TYP, "sg13g2_inv_2", "A", "rise")
    assert not verdict.passed and verdict.problems[0].startswith(f"{key} misses and has no pending row")
    left = [each for each in verdict.claims if not each.held]
    assert [each.key for each in left] == [key]
    reason = left[0].reason()
    print(reason)
    assert reason == ("Ceff +5.01% at 0.25 ns into metal2_3mm (94.51 fF against an equivalent capacitor of "
                      "90.00 fF); 1 of 3 points miss")

    # The row that states it, with a cause after it, lets the gate pass; other figures do not
    assert gate.judge(outcomes, {key: reason + ", as the cause says"}, WRITTEN).passed
    for wrong in (reason.replace("+5.01%", "+5.31%"), reason.replace("1 of 3", "2 of 3"),
                  reason.replace("metal2_3mm", "metal2_2mm"), "Ceff +5.01% somewhere"):
        problems = gate.judge(outcomes, {key: wrong}, WRITTEN).problems
        assert problems and "where the run says" in problems[0], wrong

    # A rerun that moves the last digit still matches
    assert gate.judge(outcomes, {key: reason.replace("+5.01%", "+5.02%")}, WRITTEN).passed

    # Just inside the bound the claim holds, and its row is stale
    outcomes = replaced(full(), outcome(TYP, "sg13g2_inv_2", "A", "rise", -0.0499, "metal2_3mm"))
    assert gate.judge(outcomes, {}, WRITTEN).passed
    problems = gate.judge(outcomes, {key: reason}, WRITTEN).problems
    assert problems and "the claim holds at all 3 points now" in problems[0]


def test_unequal_misses_in_both_orders_give_the_same_worst_point():
    outcomes = replaced(full(), outcome(TYP, "sg13g2_inv_2", "A", "rise", 0.07, "metal2_1mm"))
    outcomes = replaced(outcomes, outcome(TYP, "sg13g2_inv_2", "A", "rise", -0.09, "metal2_3mm"))
    found = []
    for order in (outcomes, outcomes[::-1]):
        left = [each for each in gate.judge(order, {}, WRITTEN).claims if not each.held]
        found.append(left[0].reason())
    print(found)
    assert found[0] == found[1] and "-9.00% at 0.25 ns into metal2_3mm" in found[0] and "2 of 3" in found[0]

    # Equal misses take the first point in key order, whichever comes first in the list
    figures = [gate.Figure("ceff", Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.25, case), name="Ceff",
                           ratio=sign * 0.08, value=90e-15, reference=90e-15, excess=1.6)
               for case, sign in (("metal2_3mm", 1), ("metal2_1mm", -1))]
    reasons = {gate.Claim("key", "ceff", order).worst().point.case for order in (figures, figures[::-1])}
    assert reasons == {"metal2_1mm"}

    # So do misses within a thousandth of the bound, and a larger one wins in both orders
    figures[0].excess = 1.6 + 5e-4
    assert {gate.Claim("key", "ceff", order).worst().point.case for order in (figures, figures[::-1])} == {"metal2_1mm"}
    figures[0].excess = 1.6 + 2e-3
    assert {gate.Claim("key", "ceff", order).worst().point.case for order in (figures, figures[::-1])} == {"metal2_3mm"}


def test_a_driver_model_failure_leaves_out_its_claim():
    outcomes = replaced(full(), outcome(TYP, "sg13g2_inv_2", "A", "fall", 0, "metal2_1mm", rule="bracket"))
    key = claim("ceff", TYP, "sg13g2_inv_2", "A", "fall")
    verdict = gate.judge(outcomes, {}, WRITTEN)
    wanted = [each for each in verdict.claims if each.key == key][0].reason()
    assert wanted == "no Ceff (bracket) at 0.25 ns into metal2_1mm; 1 of 3 points miss"
    assert not verdict.passed
    assert gate.judge(outcomes, {key: wanted}, WRITTEN).passed
    assert not gate.judge(outcomes, {key: wanted.replace("bracket", "evaluation limit")}, WRITTEN).passed

    # The failure outranks a larger figure elsewhere on the same claim
    outcomes = replaced(outcomes, outcome(TYP, "sg13g2_inv_2", "A", "fall", 0.4, "metal2_3mm"))
    left = [each for each in gate.judge(outcomes, {}, WRITTEN).claims if each.key == key][0]
    assert left.reason().startswith("no Ceff (bracket)") and "2 of 3" in left.reason()


def test_a_failed_run_fails_under_a_pending_row():
    outcomes = full()
    outcomes[2].error = "SpiceError: 1 of 1 points failed: timestep too small"
    key = gate.point_claim("ceff", outcomes[2].point)
    verdict = gate.judge(outcomes, {key: "no Ceff (bracket) anything"}, WRITTEN)
    print(verdict.problems)
    assert any("timestep too small" in problem for problem in verdict.problems)


def test_no_judged_point_of_a_driver_fails():
    outcomes = full()
    for index, item in enumerate(outcomes):
        if item.point.driver == "sg13g2_nor3_1":
            outcomes[index] = outcome(TYP, "sg13g2_nor3_1", "B", item.point.edge, 0, item.point.case,
                                      rule="bracket")
    rows = {each.key: each.reason() for each in gate.judge(outcomes, {}, WRITTEN).claims if not each.held}
    problems = gate.judge(outcomes, rows, WRITTEN).problems
    print(problems)
    assert problems == ["no point of sg13g2_nor3_1 at typ_1p20V_25C was judged"]


@pytest.mark.parametrize("key, message", [
    (f"drive:ceff:{TYP}:sg13g2_inv_2:A/up", "garbled"),
    (f"drive:slew:{TYP}:sg13g2_inv_2:A/rise", "garbled"),
    (f"drive:ceff:{TYP}:sg13g2_inv_2:A[B|C]/rise", "garbled"),
    (f"drive:ceff:{TYP}:sg13g2_inv_2:B/rise", "names no written arc"),
    (f"drive:ceff:{TYP}:sg13g2_buf_8:A/rise", "names no written arc"),
])
def test_a_garbled_row_or_one_for_an_unknown_arc_fails(key, message):
    problems = gate.judge(full(), {key: "Ceff +6.00% at 0.25 ns into metal2_1mm; 1 of 3 points miss"},
                          WRITTEN).problems
    print(problems)
    assert len(problems) == 1 and message in problems[0]


def test_a_row_of_the_other_gate_is_left_to_it():
    key = claim("load_slew", TYP, "sg13g2_inv_2", "A", "rise")
    assert gate.judge(full(), {key: "load slew of ld1:A -6.00% anything"}, WRITTEN).passed


def test_a_net_that_fails_its_reduction_needs_its_row_and_leaves_the_claims_alone():
    outcomes = replaced(full(), outcome(TYP, "sg13g2_inv_2", "A", "rise", 0, "tree_balanced_4",
                                        rule="invalid pi model"))
    verdict = gate.judge(outcomes, {}, WRITTEN)
    print(verdict.problems)
    assert len(verdict.problems) == 1 and "add: reduce:tree_balanced_4  invalid pi model" in verdict.problems[0]
    assert all(each.held for each in verdict.claims)
    assert verdict.nets["tree_balanced_4"]["rule"] == "invalid pi model"
    inv = [each for each in verdict.claims if each.key == claim("ceff", TYP, "sg13g2_inv_2", "A", "rise")][0]
    assert len(inv.figures) == 2

    rows = {"reduce:tree_balanced_4": "invalid pi model: far C below zero"}
    assert gate.judge(outcomes, rows, WRITTEN).passed
    assert not gate.judge(outcomes, {"reduce:tree_balanced_4": "order: not converged"}, WRITTEN).passed

    # A row for a net on the list that reduced everywhere is stale; one for a net off the list is not judged
    problems = gate.judge(full(), rows, WRITTEN).problems
    assert problems and "reduced at every point of the list" in problems[0]
    assert gate.judge(full(), {"reduce:ref_rlc_line": "invalid pi model: far C -35.2 pF"}, WRITTEN).passed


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
def test_a_garbled_list_row_fails(tmp_path, row, message):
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


# The generator and the committed lists

@pytest.fixture(scope="module")
def library():
    return WrittenLibrary()


@pytest.fixture(scope="module")
def fixed(library):
    return gatelist.required(library)


def test_the_committed_lists_equal_the_generator(library):
    wanted = [point.key for point in gatelist.points(library)]
    for path in gatelist.TARGETS:
        listed = [point.key for point in read_points(path)]
        print(f"{path}: {len(listed)} points")
        assert listed == wanted, f"{path} differs from its generator; run {gatelist.GENERATOR}"


def test_every_written_arc_and_edge_has_its_full_set_at_every_corner(library, fixed):
    listed = {point.key for point in read_points(gate.CEFF_LIST)}
    for corner, cell, pin, when in library.arcs():
        for edge in gatelist.EDGES:
            points = fixed[(corner, cell, pin, when, edge)]
            assert [point.slew for point in points] == [0.05, 0.25, 0.9, 0.05, 0.9, 0.25, 0.25, 0.05, 0.9]
            assert points[0].case == points[1].case == "metal2_3mm"
            assert points[3].case == points[4].case == "tree_balanced_4" and points[5].case == "metal2_100um"
            assert points[2].case in gatelist.LINES
            assert points[6].case == "mac8.clknet_0_clk"
            assert points[7].case == points[8].case and points[7].case in gatelist.RESISTIVE
            assert all(point.key in listed for point in points), (corner, cell, pin, when, edge)
    print(f"{len(fixed)} arc-edges with nine points each")


def test_the_fixture_nets_go_largest_first_and_give_way_beyond_max_capacitance(library):
    order = gatelist.fixture_nets(library, TYP)
    totals = [gatelist.total_capacitance(library, TYP, case) for case in order]
    print(f"{len(order)} fixture nets, the largest {order[0]} at {totals[0] * 1e3:.2f} fF")
    assert len(order) == 254 and totals == sorted(totals, reverse=True)
    cell = library.cell(TYP, "sg13g2_nor3_1")
    arc = cell.arc("A", "")
    resistances = {case: gatelist.line_resistance(case) for case in gatelist.LINES + gatelist.RESISTIVE}
    reach = {case: True for case in set(gatelist.LONGEST + gatelist.LINES + gatelist.RESISTIVE + gatelist.TREES
                                        + gatelist.SHORT + order)}
    reach[order[0]] = False
    points = gatelist.fixed_set(library, TYP, "sg13g2_nor3_1", arc, "rise", resistances, reach, order)
    assert points[6].case == order[1]


def test_a_fixture_net_with_a_receiver_without_its_model_fails(library, tmp_path):
    import shutil

    from askew.written import WrittenError, WrittenLibrary

    shutil.copytree("libs", tmp_path / "libs")
    (tmp_path / "libs" / TYP / "receivers" / "sg13g2_o21ai_1.lib").unlink()
    with pytest.raises(WrittenError, match="sg13g2_o21ai_1 pin A[12] has no receiver model"):
        gatelist.fixture_nets(WrittenLibrary(tmp_path / "libs"), TYP)


def test_the_resistive_line_follows_the_driver(library, fixed):
    # sg13g2_inv_2 at typ is about 2 kohm rising, sg13g2_buf_8 about 500 ohm, sg13g2_nor3_1 about 12.6 kohm
    found = {cell: fixed[(TYP, cell, pin, "", "rise")][2].case
             for cell, pin in (("sg13g2_inv_2", "A"), ("sg13g2_buf_8", "A"), ("sg13g2_nor3_1", "A"))}
    print(found)
    assert found == {"sg13g2_inv_2": "line_2kohm", "sg13g2_buf_8": "metal2_1mm", "sg13g2_nor3_1": "line_10kohm"}
    cell = library.cell(TYP, "sg13g2_inv_2")
    assert gatelist.driver_resistance(cell, cell.arc("A", ""), "rise") == pytest.approx(2031, abs=1)


def test_nearest_line_in_both_orders_of_equal_ratios():
    resistances = {case: 1000.0 for case in gatelist.LINES}
    resistances.update(metal2_2mm=500.0, line_2kohm=2000.0)
    # 500 and 2000 ohm lie equally far from 1 kohm in ratio; the first of the list wins among the others
    assert gatelist.nearest_lines(1000.0, resistances)[0] == "metal2_100um"
    resistances = {case: 10.0**index for index, case in enumerate(gatelist.LINES)}
    assert gatelist.nearest_lines(10.0**3.4, resistances)[0] == gatelist.LINES[3]
    assert gatelist.nearest_lines(10.0**3.6, resistances)[0] == gatelist.LINES[4]


def test_every_claim_takes_the_line_nearest_four_times_its_drivers_resistance_at_both_slew_ends():
    resistances = {"line_2kohm": 2e3, "line_5kohm": 5e3, "line_10kohm": 10e3, "line_20kohm": 20e3,
                   "line_50kohm": 50e3}
    assert gatelist.resistive_lines(2.5e3, resistances)[0] == "line_10kohm"
    assert gatelist.resistive_lines(12e3, resistances)[0] == "line_50kohm"
    assert gatelist.resistive_lines(12e3, resistances) == ("line_50kohm", "line_20kohm", "line_10kohm",
                                                           "line_5kohm", "line_2kohm")
    # Equal ratios either side take the less resistive line
    assert gatelist.resistive_lines(math.sqrt(10e3 * 20e3) / 4, resistances)[0] == "line_10kohm"


def _named(library, reach):
    corner, driver = TYP, "sg13g2_inv_2"
    cell = library.cell(corner, driver)
    arc = cell.arcs[0]
    return {name: point for name, point in gatelist.fixed_places(library, corner, driver, arc, "rise", reach=reach)}


def test_a_synthetic_reach_table_gives_each_claim_both_resistive_points(library, monkeypatch):
    # inv_2 rising at typ reads as a driver of 2.5 kohm, then of 12 kohm
    for resistance, wanted in ((2.5e3, "line_10kohm"), (12e3, "line_50kohm")):
        monkeypatch.setattr(gatelist, "driver_resistance", lambda cell, arc, edge, value=resistance: value)
        reach = dict.fromkeys(gatelist.LONGEST + gatelist.LINES + gatelist.RESISTIVE + gatelist.TREES
                              + gatelist.SHORT + gatelist.fixture_nets(library, TYP), True)
        named = _named(library, reach)
        fast = named["fast input into a line four times as resistive as the driver"]
        slow = named["slow input into a line four times as resistive as the driver"]
        assert (fast.case, fast.slew) == (wanted, 0.05) and (slow.case, slow.slew) == (wanted, 0.9)
        # Where max_capacitance excludes the line, the next less resistive one
        reach[wanted] = False
        named = _named(library, reach)
        lower = "line_5kohm" if wanted == "line_10kohm" else "line_20kohm"
        assert named["fast input into a line four times as resistive as the driver"].case == lower
        assert named["slow input into a line four times as resistive as the driver"].case == lower

def test_a_case_beyond_max_capacitance_gives_way_to_the_next_that_fits(library):
    cell = library.cell(TYP, "sg13g2_nor3_1")
    arc = cell.arc("A", "")
    resistances = {case: gatelist.line_resistance(case) for case in gatelist.LINES + gatelist.RESISTIVE}
    reach = {case: True for case in set(gatelist.LONGEST + gatelist.LINES + gatelist.RESISTIVE + gatelist.TREES
                                        + gatelist.SHORT)}
    reach.update(metal2_3mm=False, line_10kohm=False, tree_balanced_4=False, line_50kohm=False)
    fixture = ("mac8._0003_",)
    reach.update({fixture[0]: True})
    points = gatelist.fixed_set(library, TYP, "sg13g2_nor3_1", arc, "rise", resistances, reach, fixture)
    print([point.key for point in points])
    assert [point.case for point in points] == ["metal2_2mm", "metal2_2mm", "line_5kohm", "tree_balanced_2",
                                               "tree_balanced_2", "metal2_100um", "mac8._0003_", "line_20kohm",
                                               "line_20kohm"]
    reach.update(metal2_100um=False)
    with pytest.raises(gatelist.ListError, match="middle input into 100 um"):
        gatelist.fixed_set(library, TYP, "sg13g2_nor3_1", arc, "rise", resistances, reach, fixture)


def test_the_lists_keep_the_review_and_draw_points():
    keys = {point.key for point in read_points(gate.CEFF_LIST)}
    for wanted in (f"{TYP}:sg13g2_buf_8:A/rise:0.25:metal2_3mm", f"{SLOW}:sg13g2_nor3_1:A/fall:0.9:metal2_2mm",
                   f"{TYP}:sg13g2_inv_2:A/fall:0.05:metal2_100um", f"{TYP}:sg13g2_inv_2:A/rise:0.25:line_2kohm",
                   "fast_1p32V_m40C:sg13g2_buf_8:A/fall:0.9:metal2_2mm", f"{TYP}:sg13g2_inv_2:A/rise:0.9:rlc_metal2_1mm",
                   f"{SLOW}:sg13g2_inv_2:A/fall:0.05:tree_balanced_4", f"{SLOW}:sg13g2_mux2_2:A1/rise:0.05:tree_balanced_2",
                   "fast_1p32V_m40C:sg13g2_mux2_2:S[!A0&A1]/rise:0.9:tree_balanced_8",
                   f"{TYP}:sg13g2_xnor2_1:A[!B]/fall:0.25:tree_balanced_4"):
        assert wanted in keys, wanted


# The load figures of a point

def loads_outcome(driver_delay, load_delay, load_slew, reference=(100e-12, 150e-12, 80e-12)):
    point = Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.25, "metal2_1mm")
    model = Model(ceff=90e-15, delay=driver_delay,
                  loads=[{"pin": "ld1:A", "delay": load_delay, "slew": load_slew, "order": 3, "flags": []}])
    measured = Direct(delay=reference[0] / 1e-9, equivalent=90e-15,
                      loads=[(reference[1] / 1e-9, reference[2] / 1e-9)])
    return Outcome(point, model, measured)


def load_figures(item):
    return gate.point_figures(item, gate.GATE_KINDS["loads"])[0]


def test_loads_bound_is_five_percent_or_two_picoseconds():
    # 5% of 150 ps is 7.5 ps: just inside and just past it
    assert not load_figures(loads_outcome(100e-12, 157.4e-12, 80e-12))["load_delay"].missed
    found = load_figures(loads_outcome(100e-12, 157.6e-12, 80e-12))["load_delay"]
    assert found.missed and found.name == "load delay of ld1:A"
    # 2 ps is more than 5% of 30 ps: just inside and just past it
    assert not load_figures(loads_outcome(100e-12, 150e-12, 31.9e-12, (100e-12, 150e-12, 30e-12)))["load_slew"].missed
    assert load_figures(loads_outcome(100e-12, 150e-12, 32.1e-12, (100e-12, 150e-12, 30e-12)))["load_slew"].missed


def test_the_worst_receiver_in_both_orders():
    item = loads_outcome(100e-12, 150e-12, 80e-12)
    item.model.loads.append({"pin": "ld2:A", "delay": 150e-12, "slew": 90e-12, "order": 3, "flags": []})
    item.direct.loads.append((150e-3, 80e-3))
    for order in (slice(None), slice(None, None, -1)):
        item.model.loads, item.direct.loads = item.model.loads[order], item.direct.loads[order]
        found = load_figures(item)["load_slew"]
        assert found.name == "load slew of ld2:A" and found.ratio == pytest.approx(0.125)
        assert found.stated() == ("load slew of ld2:A +12.50% at 0.25 ns into metal2_1mm (90.00 ps against "
                                  "80.00 ps in the direct run)")


def two_receivers(first_slew, second_slew):
    """A point whose second receiver misses its slew by 12.5% and its delay by 10%, each receiver with its own
    direct slew; both receivers serve input transitions up to 2.5 ns."""
    item = loads_outcome(100e-12, 150e-12, 80e-12, (100e-12, 150e-12, 80e-12))
    item.model.loads.append({"pin": "ld2:A", "delay": 165e-12, "slew": 90e-12, "order": 3, "flags": []})
    item.direct.loads = [(150e-3, first_slew), (150e-3, second_slew)]
    item.model.loads[1]["slew"] = 1.125 * second_slew * 1e-9
    limits = {item.point.key: {"ld1:A": 2.5e-9, "ld2:A": 2.5e-9}}
    return item, limits


def test_a_receiver_beyond_its_max_transition_is_not_held():
    # At the limit it is held, and just past it it is left out
    item, limits = two_receivers(0.08, 2.5)
    found = gate.point_figures(item, gate.GATE_KINDS["loads"], limits)[0]
    assert found["load_slew"].name == "load slew of ld2:A" and found["load_delay"].missed
    item, limits = two_receivers(0.08, 2.5001)
    found = gate.point_figures(item, gate.GATE_KINDS["loads"], limits)[0]
    assert found["load_slew"].name == "load slew of ld1:A" and not found["load_slew"].missed
    assert not found["load_delay"].missed

    # The receiver left out is the one beyond, in both orders
    for order in (slice(None), slice(None, None, -1)):
        item, limits = two_receivers(0.08, 2.6)
        item.model.loads, item.direct.loads = item.model.loads[order], item.direct.loads[order]
        found = gate.point_figures(item, gate.GATE_KINDS["loads"], limits)[0]
        assert found["load_slew"].name == "load slew of ld1:A"
        verdict = gate.judge([item], {}, [(TYP, "sg13g2_inv_2", "A", "")], "loads", limits)
        assert verdict.beyond == 1 and all(claim.held for claim in verdict.claims)

    # Without limits every receiver is held
    item, _ = two_receivers(0.08, 2.6)
    assert gate.point_figures(item, gate.GATE_KINDS["loads"])[0]["load_slew"].name == "load slew of ld2:A"


def test_a_point_whose_receivers_all_lie_beyond_keeps_its_driver_delay_alone():
    item, limits = two_receivers(2.6, 2.7)
    found = gate.point_figures(item, gate.GATE_KINDS["loads"], limits)[0]
    assert list(found) == ["driver_delay"]
    verdict = gate.judge([item], {}, [(TYP, "sg13g2_inv_2", "A", "")], "loads", limits)
    assert [claim.kind for claim in verdict.claims] == ["driver_delay"] and verdict.beyond == 2
    # A claim with no judged point would be written unjudged, so the gate fails
    print(verdict.problems)
    assert [problem for problem in verdict.problems if "unjudged" in problem] == [
        f"drive:{kind}:{TYP}:sg13g2_inv_2:A/rise has no judged point, so it would be written unjudged"
        for kind in ("load_delay", "load_slew")]


def test_a_receiver_without_its_limit_fails():
    item, limits = two_receivers(0.08, 0.09)
    del limits[item.point.key]["ld2:A"]
    problems = gate.judge([item], {}, [(TYP, "sg13g2_inv_2", "A", "")], "loads", limits).problems
    print(problems)
    assert any("receiver ld2:A has no transition limit" in problem for problem in problems)


def test_the_transition_limits_of_a_line_and_a_fixture_net(library):
    points = [Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.05, "line_50kohm"),
              Point(TYP, "sg13g2_buf_8", "A", "", "rise", 0.25, "mac8.clknet_3_0__leaf_clk")]
    found = gate.transition_limits(library, points)
    assert found[points[0].key] == {"ld1:A": pytest.approx(2.5074e-9, rel=1e-9, abs=0)}
    # Flip-flop clock pins, whose receiver-only file ends its tables at the kit's limit
    assert len(found[points[1].key]) == 5 and all(value == pytest.approx(2.5074e-9, rel=1e-9, abs=0)
                                                  for value in found[points[1].key].values())


def test_every_arc_and_edge_takes_the_written_cases_at_every_corner(library):
    listed = {point.key for point in read_points(gate.LOADS_LIST)}
    for corner, cell, pin, when in library.arcs():
        for edge in gatelist.EDGES:
            for slew, case in gatelist.WRITTEN_CASES:
                key = Point(corner, cell, pin, when, edge, slew, case).key
                assert key in listed, key


def test_a_load_failure_of_the_driver_model_misses_and_one_of_the_net_is_the_nets():
    item = loads_outcome(100e-12, 150e-12, 80e-12)
    item.model.load_rule, item.model.load_detail = "several crossings", "the driver pin crosses 0.5 twice"
    found = load_figures(item)
    assert not found["driver_delay"].missed and found["load_slew"].failure == "no load figures (several crossings)"
    item.model.load_rule = "order"
    assert gate.net_failure(item, gate.GATE_KINDS["loads"]) == ("order", "the driver pin crosses 0.5 twice",
                                                                 ("load_delay", "load_slew"))
    assert gate.net_failure(item, gate.GATE_KINDS["ceff"]) is None

    # The driver delay of that point is still judged, and the net needs its row
    verdict = gate.judge([item], {}, [(TYP, "sg13g2_inv_2", "A", "")], "loads")
    print(verdict.problems)
    assert [claim.kind for claim in verdict.claims] == ["driver_delay"]
    assert any("add: reduce:metal2_1mm  order:" in problem for problem in verdict.problems)


def test_a_driver_delay_that_failed_misses_by_the_driver_or_stands_with_the_net():
    # A fit of the driver model leaves out its claim, with the rule
    item = loads_outcome(None, 150e-12, 80e-12)
    item.model.delay_rule, item.model.delay_detail = "input fit", "no own capacitance reaches the table slew"
    found = load_figures(item)
    assert found["driver_delay"].failure == "no driver delay (input fit)" and not found["load_delay"].missed
    verdict = gate.judge([item], {}, [(TYP, "sg13g2_inv_2", "A", "")], "loads")
    assert not next(claim for claim in verdict.claims if claim.kind == "driver_delay").held

    # A driving-point model that does not settle belongs to the net, and the loads' own failure joins it
    item.model.delay_rule = "order"
    assert gate.net_failure(item, gate.GATE_KINDS["loads"]) == ("order", item.model.delay_detail, ("driver_delay",))
    item.model.load_rule, item.model.load_detail = "breakdown", "w^T v = 0"
    assert gate.net_failure(item, gate.GATE_KINDS["loads"]) == ("order", item.model.delay_detail,
                                                                ("driver_delay", "load_delay", "load_slew"))
    item.model.delay_rule = "input fit"
    assert gate.net_failure(item, gate.GATE_KINDS["loads"]) == ("breakdown", "w^T v = 0", ("load_delay", "load_slew"))
    verdict = gate.judge([item], {}, [(TYP, "sg13g2_inv_2", "A", "")], "loads")
    assert [claim.kind for claim in verdict.claims] == ["driver_delay"]
    assert any("add: reduce:metal2_1mm  breakdown:" in problem for problem in verdict.problems)


def test_a_garbled_direct_result_fails():
    item = loads_outcome(100e-12, 150e-12, 80e-12)
    item.direct.loads = []
    problems = gate.judge([item], {}, [(TYP, "sg13g2_inv_2", "A", "")], "loads").problems
    print(problems)
    assert any("1 modelled loads against 0 in the direct run" in problem for problem in problems)


def test_mirrored_receivers_tie_within_a_thousandth_of_the_bound():
    point = Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.05, "tree_balanced_4")

    def figure(pin, excess):
        return gate.Figure("load_slew", point, name=f"load slew of {pin}", excess=excess)

    # Rounding between mirrored receivers keeps the first; a real difference takes the larger in both orders
    assert gate.worst_receiver([figure("ld3:A", 1.8), figure("ld4:A", 1.8 + 5e-4)]).name.endswith("ld3:A")
    for order in (1, -1):
        found = [figure("ld3:A", 1.8), figure("ld4:A", 1.8 + 2e-3)][::order]
        assert gate.worst_receiver(found).name.endswith("ld4:A")


def test_a_stated_figure_may_move_by_a_rerun_slack_and_no_more():
    wanted = "load slew of ld1:A +5.01% at 0.9 ns into line_2kohm (562.12 ps against 535.30 ps in the direct run)"
    assert gate.same_statement(wanted.replace("+5.01%", "+5.02%"), wanted)
    assert not gate.same_statement(wanted.replace("+5.01%", "+5.022%"), wanted)
    # Large values move by 0.02% of themselves
    assert gate.same_statement(wanted.replace("562.12", "562.22"), wanted)
    assert not gate.same_statement(wanted.replace("562.12", "562.25"), wanted)
    assert not gate.same_statement(wanted.replace("ld1:A", "ld2:A"), wanted)
    assert not gate.same_statement("", wanted)


def test_a_delay_table_that_does_not_grow_with_load_fails_the_generator(library):
    from dataclasses import replace

    cell = library.cell(TYP, "sg13g2_inv_2")
    arc = cell.arc("A", "")
    table = arc.delay("rise")
    level = [[1.0] * len(table.loads) for _ in table.slews]
    still = replace(arc, tables={**arc.tables, "cell_rise": replace(table, values=level)})
    with pytest.raises(gatelist.ListError, match="does not grow with load"):
        gatelist.driver_resistance(cell, still, "rise")


# The fixture's own nets

def test_the_fixture_list_has_every_net_with_its_own_driver(library):
    own, skipped = gatelist.own_points(library)
    drivers = dict(gatelist.fixture_drivers())
    print(f"{len(own)} points of {len(drivers)} nets; left off: {skipped}")
    design = set(drivers.values())
    mine = [point for point in own if point.driver in design]
    assert {point.case.partition(".")[2] for point in mine} == set(drivers)
    assert all(point.driver == drivers[point.case.partition(".")[2]] for point in mine)
    assert len(mine) == len(drivers) * 3 * 6
    # A driver that the design does not hold takes the largest nets, an arc each, on every slew and edge
    for corner in gatelist.CORNERS:
        for cell in set(library.names(corner)) - design:
            arcs = library.cell(corner, cell).arcs
            theirs = [point for point in own if point.corner == corner and point.driver == cell]
            assert len(theirs) == len(arcs) * 6, (corner, cell)
            assert theirs[0].case == gatelist.fixture_nets(library, corner)[0]
    # A cell's nets take its arcs in turn
    nor3 = [point.pin for point in own if point.corner == TYP and point.driver == "sg13g2_nor3_1"
            and point.slew == 0.05 and point.edge == "rise"]
    assert nor3[:3] == ["A", "B", "C"] and nor3[3:6] == ["A", "B", "C"]


def test_a_fixture_net_beyond_its_drivers_max_capacitance_is_left_off(library, monkeypatch):
    largest = gatelist.fixture_nets(library, TYP)[0]
    real = gatelist.total_capacitance
    monkeypatch.setattr(gatelist, "total_capacitance",
                        lambda lib, corner, case: 10.0 if case == largest else real(lib, corner, case))
    own, skipped = gatelist.own_points(library)
    print(skipped[:1])
    assert not any(point.case == largest for point in own)
    assert len(skipped) == 3 and all(f"{largest} holds 10 pF, beyond" in reason for reason in skipped)


def test_a_direct_run_without_its_count_of_time_steps_fails():
    from askew import direct

    with pytest.raises(direct.DirectError, match="no count of time steps"):
        direct.time_steps({"measures": {"tout": 1e-10}})
    with pytest.raises(direct.DirectError, match="no count of time steps"):
        direct.time_steps({"measures": {"tsteps": 1.0}})
    assert direct.time_steps({"measures": {"tsteps": 612.0}}) == 612


def test_every_written_claim_has_a_fixture_point_at_every_slew_on_the_whole_lists(library):
    from askew import record

    listed, _ = record.gate_lists(library)
    slews = {}
    for point in listed:
        if point.case.startswith(f"{gatelist.FIXTURE}."):
            slews.setdefault((point.corner, point.driver, point.pin, point.when, point.edge), set()).add(point.slew)
    for corner, cell, pin, when in library.arcs():
        for edge in gatelist.EDGES:
            assert slews.get((corner, cell, pin, when, edge)) == {0.05, 0.25, 0.9}, (corner, cell, pin, when, edge)


def test_a_driver_that_no_fixture_net_fits_fails_the_generator(library, monkeypatch):
    monkeypatch.setattr(gatelist, "total_capacitance", lambda lib, corner, case: 100.0)
    with pytest.raises(gatelist.ListError, match="no fixture net lies within its max_capacitance"):
        gatelist.own_points(library)


def test_the_claims_before_and_after_the_resistive_places_in_both_orders():
    data = {"before": {"before": {"points": 3, "counts": [[TYP, "ceff", 2, 0], [SLOW, "ceff", 1, 1]]},
                       "after": {"points": 5, "counts": [[TYP, "ceff", 1, 1], [SLOW, "ceff", 2, 0]]}}}
    text = "\n".join(gate.before_section(data))
    print(text)
    # Held before and after each keep their own corner, where one fell and the other rose
    assert f"| {TYP} | Ceff | 2 | 2 | 1 | 1 |" in text and f"| {SLOW} | Ceff | 2 | 1 | 2 | 0 |" in text
    assert gate.before_section({}) == []


def test_claims_before_that_are_not_the_claims_after_fail():
    data = {"before": {"before": {"points": 3, "counts": [[TYP, "ceff", 1, 0]]},
                       "after": {"points": 5, "counts": [[TYP, "ceff", 1, 1]]}}}
    with pytest.raises(gate.ReportError, match="are not the claims after them"):
        gate.before_section(data)
    data["before"]["before"]["counts"] = []
    with pytest.raises(gate.ReportError, match="are not the claims after them"):
        gate.before_section(data)
