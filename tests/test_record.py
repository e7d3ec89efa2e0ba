# The record of the gate lists: its key, its rows, the claims on it and the sample

from dataclasses import replace
from pathlib import Path

import pytest

from askew import cases, drive, gate, record
from askew.drive import Direct, Model, Point, read_points
from askew.pending import read_rows
from askew.points import Outcome
from askew.written import WrittenLibrary

TYP = "typ_1p20V_25C"
RUN = {"points": 2, "renewed": 2, "simulated": 40, "cache_hits": 0, "sim_seconds": 12, "wall_seconds": 5,
       "workers": 2}
PARTS = {"sources": "0" * 16, "libraries": "1" * 16, "lists": "2" * 16, "points": "3" * 16}


def _outcome(case="tree_balanced_2", ceff=25.1234567e-15, when="", rule=None):
    point = Point(TYP, "sg13g2_inv_2", "A", when, "rise", 0.05, case)
    pins = cases.load(case)[0].receivers
    model = Model(ceff=ceff, delay=41.2345678e-12, slew=60.1e-12, match=25.3e-15,
                  loads=[{"pin": pin, "delay": 50.123456e-12 + number * 1e-12, "slew": 70.5e-12, "order": 3,
                          "flags": []} for number, pin in enumerate(pins)],
                  own_delay=41.0e-12, own_loads=[{"pin": pin, "delay": 50.0e-12, "slew": 70.0e-12} for pin in pins])
    if rule:
        model = Model(rule=rule, detail="same sign at 10 and 90 fF, over the bracket")
    direct = Direct(state="none", delay=0.0412, slew=0.0601, loads=[(0.0501, 0.0705) for _ in pins],
                    equivalent=25.0e-15, steps=3, states={"none": 0.0412}, time_steps=812, receivers=len(pins))
    return Outcome(point, model, direct)


def _write(tmp_path, outcomes, parts=PARTS):
    path = tmp_path / "record.csv"
    record.write(path, outcomes, {outcome.point.key: "abcdef0123456789" for outcome in outcomes}, parts, "abc", RUN)
    return path


def test_a_record_reads_back_its_figures_to_six_digits(tmp_path):
    outcomes = [_outcome(), _outcome("metal2_1mm", rule="bracket")]
    saved = record.read(_write(tmp_path, outcomes))
    assert saved.key == record.key_of(PARTS) and saved.revision == "abc" and saved.run["simulated"] == 40
    for outcome in outcomes:
        again = record.outcome_of(outcome.point, saved.rows[outcome.point.key][1])
        print(outcome.point.key, record.differences(again, outcome, tolerance=5e-6))
        assert record.differences(again, outcome, tolerance=5e-6) == []
        assert [load["pin"] for load in again.model.loads] == [load["pin"] for load in outcome.model.loads]
    assert saved.rows[outcomes[1].point.key][1]["detail"] == "same sign at 10 and 90 fF, over the bracket"

    # A driver delay that failed reads back with its rule, and a fresh one with another rule differs
    failed = _outcome()
    failed.model = replace(failed.model, delay=None, delay_rule="input fit", delay_detail="no own capacitance")
    again = record.outcome_of(failed.point, record.read(_write(tmp_path, [failed])).rows[failed.point.key][1])
    assert (again.model.delay, again.model.delay_rule, again.model.delay_detail) == (None, "input fit",
                                                                                     "no own capacitance")
    other = replace(again, model=replace(again.model, delay_rule="crossing"))
    assert record.differences(other, again) == ["delay rule 'crossing' where the record has 'input fit'"]

    # A state's delay, its search's target on a renewal, reads back to twelve digits
    precise = _outcome()
    precise.direct.delay = precise.direct.states["none"] = 0.0412345678912
    again = record.read(_write(tmp_path, [precise])).rows[precise.point.key][1]
    found = record.outcome_of(precise.point, again).direct
    print(found.delay, found.states)
    assert found.states["none"] == pytest.approx(0.0412345678912, rel=1e-11)
    assert found.delay == pytest.approx(0.0412345678912, rel=5e-6) and found.delay != found.states["none"]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "first line must name the generator"),
    (lambda lines: [lines[0], lines[1].replace(" lists ", " list "), *lines[2:]], "second line"),
    (lambda lines: [lines[0], lines[1].replace("0" * 16, "4" * 16), *lines[2:]], "not the digest of its parts"),
    (lambda lines: [*lines[:2], lines[2].replace(" workers", " cores"), *lines[3:]], "third line"),
    (lambda lines: [*lines[:3], lines[3].replace("ceff,", "cap,"), *lines[4:]], "header must be"),
    (lambda lines: [*lines, lines[-1]], "given twice"),
    (lambda lines: [*lines[:-1], lines[-1].rsplit(",", 1)[0]], "fields where"),
    (lambda lines: [*lines[:-1], lines[-1].replace("25.1235", "25.1x35")], "is garbled"),
    (lambda lines: [*lines[:-1], lines[-1].replace("812", "many")], "is garbled"),
    (lambda lines: [*lines[:-1], lines[-1].replace("none=", "=")], "is garbled"),
])
def test_a_garbled_record_fails(tmp_path, edit, message):
    path = _write(tmp_path, [_outcome()])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(record.RecordError, match=message):
        record.read(path)


def test_a_missing_record_or_row_fails(tmp_path):
    with pytest.raises(record.RecordError, match="missing: run make gates"):
        record.read(tmp_path / "none.csv")
    saved = record.read(_write(tmp_path, [_outcome()]))
    with pytest.raises(record.RecordError, match="1 points of the lists have no row"):
        record.outcomes(saved, [_outcome().point, _outcome("metal2_1mm").point])


def test_a_record_past_its_size_fails(tmp_path, monkeypatch):
    size = _write(tmp_path, [_outcome()]).stat().st_size
    monkeypatch.setattr(record, "LARGEST", size)
    _write(tmp_path, [_outcome()])
    monkeypatch.setattr(record, "LARGEST", size - 1)
    with pytest.raises(record.RecordError, match="beyond"):
        _write(tmp_path, [_outcome()])


def test_the_committed_record_is_under_its_size():
    size = record.RECORD.stat().st_size
    print(f"{record.RECORD}: {size} bytes")
    assert size <= record.LARGEST


# The key

def test_the_key_follows_sources_libraries_lists_and_points_and_nothing_else(tmp_path):
    for name in ("askew/drive.py", "askew/points.py", "askew/gatelist.py", "askew/gate.py", "askew/record.py",
                 "askew/decks/net.sp",
                 "libs/typ/sg13g2_inv_2.lib", "libs/typ/receivers/sg13g2_nand2b_1.lib",
                 "libs/typ/states/sg13g2_a21oi_2.lib", "libs/README.md", "README.md"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("one\n")
    first = record.parts(["list one\n"], {"a": "1"}, tmp_path)
    assert record.parts(["list two\n"], {"a": "1"}, tmp_path)["lists"] != first["lists"]
    assert record.parts(["list one\n"], {"a": "2"}, tmp_path)["points"] != first["points"]
    for name, part in (("README.md", None), ("libs/README.md", None), ("askew/gatelist.py", None),
                       ("askew/gate.py", None), ("askew/record.py", None), ("askew/points.py", "sources"),
                       ("askew/drive.py", "sources"), ("askew/decks/net.sp", "sources"),
                       ("libs/typ/sg13g2_inv_2.lib", "libraries"), ("libs/typ/receivers/sg13g2_nand2b_1.lib",
                                                                    "libraries"),
                       ("libs/typ/states/sg13g2_a21oi_2.lib", "libraries")):
        (tmp_path / name).write_text("two\n")
        found = record.parts(["list one\n"], {"a": "1"}, tmp_path)
        moved = [each for each in record.PARTS if found[each] != first[each]]
        assert moved == ([part] if part else []), name
        (tmp_path / name).write_text("one\n")
    assert record.parts(["list one\n"], {"a": "1"}, tmp_path) == first


def test_a_key_that_differs_names_what_changed(tmp_path):
    outcomes = [_outcome(), _outcome("metal2_1mm")]
    keys = [outcome.point.key for outcome in outcomes]
    saved = record.read(_write(tmp_path, outcomes))
    digests = dict.fromkeys(keys, "abcdef0123456789")
    assert record.key_problems(saved, PARTS, digests) == []
    for part in ("sources", "libraries", "lists"):
        problems = record.key_problems(saved, {**PARTS, part: "f" * 16}, digests)
        print(problems)
        assert problems[0].startswith(f"the {part} differ") and "run make gates" in problems[-1]
    moved = {**PARTS, "points": "f" * 16}
    problems = record.key_problems(saved, moved, {**digests, keys[1]: "0" * 16})
    print(problems)
    assert problems[0] == f"1 points' runs changed (first {keys[1]})"
    problems = record.key_problems(saved, moved, {keys[0]: digests[keys[0]], "new": "0" * 16})
    assert "1 points have no row (first new)" in problems and f"1 rows name no point of the lists (first {keys[1]})" \
        in problems


def test_a_changed_case_changes_its_points_digest_and_the_key(kit):
    library = WrittenLibrary()
    point = Point(TYP, "sg13g2_inv_2", "A", "", "fall", 0.05, "metal2_1mm")
    net, _ = cases.load("metal2_1mm")
    first = record.point_digests(kit, {0: drive.setting(kit, library, point, net)}, "45")
    resistor = net.resistors[3]
    changed = replace(net, resistors=[*net.resistors[:3], replace(resistor, value=resistor.value * 2),
                                      *net.resistors[4:]])
    second = record.point_digests(kit, {0: drive.setting(kit, library, point, changed)}, "45")
    print(first, second)
    assert first[0] != second[0]
    assert record.point_digests(kit, {0: drive.setting(kit, library, point, net)}, "45") == first
    # Another ngspice changes it too
    assert record.point_digests(kit, {0: drive.setting(kit, library, point, net)}, "46") != first
    parts = [record.parts(["list"], {point.key: digests[0]}) for digests in (first, second)]
    assert record.key_of(parts[0]) != record.key_of(parts[1])


# The sample against the record

def test_a_sample_figure_just_past_the_host_tolerance_fails_and_one_just_within_passes():
    recorded = _outcome()
    tolerance = record.HOST_TOLERANCE
    for name, value in (("ceff", recorded.model.ceff), ("equivalent", recorded.direct.equivalent)):
        for share, fails in ((0.99, False), (1.01, True)):
            fresh = _outcome()
            target = fresh.model if name == "ceff" else fresh.direct
            setattr(target, name, value * (1 + share * tolerance))
            found = record.differences(fresh, recorded)
            print(name, share, found)
            assert bool(found) == fails
    fresh = _outcome()
    fresh.model.loads[1]["slew"] *= 1 - 1.01 * tolerance
    assert [each.split(" 7")[0] for each in record.differences(fresh, recorded)] == ["slew of receiver 2"]
    # A failure that differs, or a figure on one side only, differs too
    assert record.differences(_outcome(rule="bracket"), recorded)
    fresh = _outcome()
    fresh.direct.equivalent = None
    assert any(each.startswith("equivalent capacitor None") for each in record.differences(fresh, recorded))


@pytest.fixture(scope="module")
def committed():
    library = WrittenLibrary()
    saved = record.read(record.RECORD)
    points, _ = record.gate_lists(library)
    return library, saved, points, record.outcomes(saved, points)


def test_the_sample_list_equals_its_generator(committed):
    library, saved, _, _ = committed
    wanted = [point.key for point in record.sample_points(library, saved)]
    listed = [point.key for point in read_points(record.SAMPLE)]
    print(f"{len(listed)} sample points")
    assert listed == wanted, f"{record.SAMPLE} differs from its generator; run python -m askew.record --sample"


def test_the_sample_takes_the_cheaper_of_two_points_in_both_orders():
    first, second = Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.25, "metal2_100um"), \
        Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.9, "line_2kohm")
    for costs, wanted in (({first.key: 400, second.key: 401}, first), ({first.key: 401, second.key: 400}, second),
                          ({first.key: 400, second.key: 400}, first)):
        assert record.cheapest([first, second], costs) == wanted
        assert record.cheapest([second, first], costs) == wanted


def _edited(tmp_path, path, key, column, value):
    """A copy of a record with one figure of one point set to value."""
    lines = Path(path).read_text().splitlines()
    columns = lines[3].split(",")
    index = columns.index(column)
    import csv
    import io

    for number, line in enumerate(lines[4:], start=4):
        fields = next(csv.reader([line]))
        if fields[0] == key:
            fields[index] = value
            stream = io.StringIO()
            csv.writer(stream, lineterminator="").writerow(fields)
            lines[number] = stream.getvalue()
            break
    else:
        raise AssertionError(f"{key} is not in {path}")
    copy = tmp_path / "record.csv"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def test_a_record_edited_past_its_bound_at_a_sample_point_fails_the_sample_step(committed, tmp_path):
    library, saved, _, outcomes = committed
    rows = read_rows()
    sample = {point.key for point in read_points(record.SAMPLE)}
    found = {outcome.point.key: outcome for outcome in outcomes}
    # A sample point of a written load-delay claim with one receiver, and a copy of the record that puts its
    # delay 6% long
    key = next(key for key in sorted(sample)
               if gate.point_claim("load_delay", found[key].point) not in rows and len(found[key].model.loads) == 1)
    row = saved.rows[key][1]
    (delay, slew), = row["model_loads"]
    copy = _edited(tmp_path, record.RECORD, key, "model_loads", f"{delay * 1.06 / 1e-12:.6g}/{slew / 1e-12:.6g}")
    # The fresh run stands for ngspice and the model, which give the committed figures within the tolerance
    problems = record.sample_problems([found[key]], record.read(copy), rows)
    print(problems)
    assert problems and problems[0].startswith(f"{key}: delay of receiver 1 ")

    # A fresh run past its bound fails on its own, whatever the record says
    load = found[key].model.loads[0] | {"delay": found[key].direct.loads[0][0] * 1e-9 * 1.06}
    moved = replace(found[key], model=replace(found[key].model, loads=[load]))
    problems = record.sample_problems([moved], record.read(copy), rows)
    print(problems)
    assert any("misses the written claim" in problem for problem in problems)


def test_a_record_edited_off_the_sample_fails_where_the_claims_other_points_miss(committed, tmp_path):
    library, saved, points, outcomes = committed
    rows = read_rows()
    sample = {point.key for point in read_points(record.SAMPLE)}
    verdict = gate.judge(outcomes, rows, library.arcs(), "ceff")
    left = [claim for claim in verdict.claims if not claim.held]
    # A claim that misses at several points, one of them off the sample
    several = next(claim for claim in left if len(claim.missing) > 1
                   and any(figure.point.key not in sample for figure in claim.missing))
    edited = next(figure.point.key for figure in several.missing if figure.point.key not in sample)
    equivalent = saved.rows[edited][1]["equivalent"]
    copy = _edited(tmp_path, record.RECORD, edited, "ceff", f"{equivalent / 1e-15:.6g}")
    fewer = {key: reason for key, reason in rows.items() if key != several.key}
    problems = gate.judge(record.outcomes(record.read(copy), points), fewer, library.arcs(), "ceff").problems
    print(several.key, problems[:1])
    assert any(problem.startswith(f"{several.key} misses and has no pending row") for problem in problems)

    # What the sample cannot see: a claim whose only missing points lie off the sample. Edited there and with its
    # row deleted, it passes the claims step, and no sample point runs it afresh
    blind = [claim for claim in left if all(figure.point.key not in sample for figure in claim.missing)]
    print(f"{len(blind)} of {len(left)} Ceff claims left out have no missing point on the sample: "
          + ", ".join(claim.key for claim in blind))
    single = [claim for claim in blind if len(claim.missing) == 1]
    if single:
        claim = single[0]
        key = claim.missing[0].point.key
        copy = _edited(tmp_path, record.RECORD, key, "ceff", f"{saved.rows[key][1]['equivalent'] / 1e-15:.6g}")
        fewer = {each: reason for each, reason in rows.items() if each != claim.key}
        problems = gate.judge(record.outcomes(record.read(copy), points), fewer, library.arcs(), "ceff").problems
        assert not any(claim.key in problem for problem in problems)


def test_a_renewal_of_an_envelope_point_takes_each_states_target_and_the_largest_equivalent():
    library = WrittenLibrary()
    point = Point(TYP, "sg13g2_a21oi_2", "B1", "", "fall", 0.05, "metal2_1mm")
    recorded = Direct(state="largest of !A1&!A2, !A1&A2, A1&!A2", delay=0.15, slew=0.2, loads=[(0.16, 0.21)],
                      equivalent=30e-15, steps=6, states={"!A1&!A2": 0.14, "!A1&A2": 0.15, "A1&!A2": 0.145},
                      time_steps=2400, receivers=1)
    from askew.kit import Kit

    kit = Kit()
    items = drive.state_items(drive.setting(kit, library, point))
    states = [drive.recorded_state(recorded, item) for item in items]
    print([(each.state, each.delay) for each in states])
    assert [each.delay for each in states] == [0.14, 0.15, 0.145]
    for number, each in enumerate(states):
        each.equivalent, each.steps = (31e-15, 29e-15, 30.5e-15)[number], 2
    renewed = drive.renewed_direct(recorded, states)
    assert renewed.equivalent == 31e-15 and renewed.steps == 6
    assert renewed.loads == recorded.loads and renewed.states == recorded.states
    # A state whose search failed leaves the point without an equivalent capacitor
    states[1].equivalent = None
    assert drive.renewed_direct(recorded, states).equivalent is None
    # A record without the state's delay cannot give its search a target
    with pytest.raises(drive.GateError, match="no delay of state"):
        drive.recorded_state(replace(recorded, states={"none": 0.15}), items[0])
