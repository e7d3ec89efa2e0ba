# Envelope groups: the largest delay and the largest transition over the side states, each on its own

import pytest

from askew import direct, drive
from askew.cases import DRIVER, Builder
from askew.characterise import envelope, measure, nldm_job
from askew.drive import Direct, Model
from askew.spef import renamed_driver
from askew.written import WrittenLibrary

# a21oi_2 B1 falling at typ, where A1 high and A1 low tie in delay
SLEW = 1.885
LOAD = 0.00386
STATES = ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0})


def _state_runs(session, kit, corner):
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_a21oi_2")
    found = []
    for state in STATES:
        job = nldm_job(kit, typ, header, cell, "B1", state, "negative_unate", "fall", SLEW, LOAD)
        delay, transition, _ = measure(session.run(job), header, typ, "rise", "fall", job.label)
        found.append((state, delay, transition))
        print(f"  {state}: delay {delay * 1e3:.3f} ps, transition {transition * 1e3:.3f} ps")
    return found


def test_tied_delays_take_the_largest_transition(session, kit, corner):
    print(f"a21oi_2 B1 fall at {SLEW} ns and {LOAD * 1e3:g} fF: two states tie in delay, not in transition")
    found = _state_runs(session, kit, corner)
    delay, transition = envelope(found)[:2]
    slowest = max(found, key=lambda entry: entry[1])
    widest = max(found, key=lambda entry: entry[2])
    print(f"  envelope {delay * 1e3:.3f} ps, {transition * 1e3:.3f} ps; the slowest state's transition "
          f"{slowest[2] * 1e3:.3f} ps")
    assert slowest is not widest
    assert abs(slowest[1] - widest[1]) < 0.5e-3
    assert transition == widest[2] and delay == slowest[1]
    assert transition > 1.15 * slowest[2]

    # The written envelope tables hold the pair within the arcs' 5% or 2 ps
    arc = WrittenLibrary().cell(corner, "sg13g2_a21oi_2").arc("B1", "")
    table_delay = arc.delay("fall").at(SLEW, LOAD)
    table_transition = arc.transition("fall").at(SLEW, LOAD)
    print(f"  written tables {table_delay * 1e3:.3f} ps, {table_transition * 1e3:.3f} ps")
    assert abs(table_delay - delay) <= max(0.05 * delay, 2e-3)
    assert abs(table_transition - transition) <= max(0.05 * transition, 2e-3)


def test_direct_runs_of_an_envelope_point_take_the_largest_of_each(session, kit, corner):
    print(f"the same point as direct runs into a net of one {LOAD * 1e3:g} fF capacitor, every state")
    found = _state_runs(session, kit, corner)
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_a21oi_2")
    builder = Builder([])
    builder.capacitor(DRIVER, f"{LOAD * 1e-12!r}")
    net = renamed_driver(builder.done(), "drv:Y", cell.name)
    runs = []
    for state in STATES:
        job = direct.net_job(kit, typ, header, cell, "B1", state, "negative_unate", "fall", SLEW, net, [],
                             "one_capacitor")
        (delay, slew), _ = direct.net_figures(session.run(job), header, "fall", 0)
        runs.append(Direct(state=str(state), delay=delay, slew=slew, states={str(state): delay}))
    for order in (runs, runs[::-1]):
        made = drive.combine_directs(order)
        print(f"  combined {made.delay * 1e3:.3f} ps, {made.slew * 1e3:.3f} ps")
        assert made.delay == pytest.approx(max(entry[1] for entry in found), rel=1e-4)
        assert made.slew == pytest.approx(max(entry[2] for entry in found), rel=1e-4)


def test_models_of_the_states_combine_each_figure_on_its_own():
    print("two states of made-up figures: Ceff of one, delay and slews of the other, in both orders")
    loads = [{"pin": "ld1:A", "delay": 0.2e-9, "slew": 0.3e-9, "order": 2, "flags": []}]
    first = Model(ceff=10e-15, delay=0.21e-9, slew=0.25e-9, table_delay=0.20e-9, pi=(1, 2, 3), state="!A1&A2",
                  evaluations=3, loads=loads, own_delay=0.2e-9, own_loads=loads)
    second = Model(ceff=9e-15, delay=0.20e-9, slew=0.30e-9, table_delay=0.22e-9, pi=(4, 5, 6), state="A1&!A2",
                   evaluations=4,
                   loads=[{"pin": "ld1:A", "delay": 0.19e-9, "slew": 0.35e-9, "order": 3, "flags": ["f"]}],
                   own_delay=0.22e-9, own_loads=loads)
    for order in ([first, second], [second, first]):
        made = drive.combine_models(order)
        assert (made.ceff, made.pi, made.delay, made.slew) == (10e-15, (1, 2, 3), 0.21e-9, 0.30e-9)
        assert made.table_delay == 0.22e-9
        assert made.loads == [{"pin": "ld1:A", "delay": 0.2e-9, "slew": 0.35e-9, "order": 3, "flags": ["f"]}]
        assert made.own_delay == 0.22e-9 and made.evaluations == 7
        assert set(made.states) == {"!A1&A2", "A1&!A2"}

    # A state whose model fails fails the point, named
    failed = Model(rule="no bracket", detail="same sign", state="A1&!A2")
    made = drive.combine_models([first, failed])
    assert made.rule == "no bracket" and made.detail == "state A1&!A2: same sign" and made.ceff is None
    load_failed = Model(ceff=9e-15, delay=0.2e-9, slew=0.3e-9, table_delay=0.2e-9, pi=(4, 5, 6), state="A1&!A2",
                        load_rule="order", load_detail="no model")
    made = drive.combine_models([load_failed, first])
    assert made.ceff == 10e-15 and made.load_rule == "order" and not made.loads
    assert made.own_delay is None


def test_the_table_whose_states_cross_passes_the_centre_check():
    import json
    from pathlib import Path

    print("a21oi_2 B1 fall at typ, whose slowest state changes inside the table, in the committed run summary")
    summary = json.loads(Path("reports/characterisation_typ_1p20V_25C.json").read_text())
    table = summary["cells"]["sg13g2_a21oi_2"]["tables"]["B1 fall"]
    print(f"  grid {table['grid']}, {table['checks']} centre checks, {len(table['unresolved'])} cells still missing")
    assert table["checks"] > 0 and table["unresolved"] == []
    assert summary["cells"]["sg13g2_a21oi_2"]["left_out"] == []


def test_states_gather_back_to_their_points_in_state_order():
    found = {(1, 1): "b1", (0, 0): "a0", (1, 0): "b0", (3, 0): "d0"}
    assert drive.by_point(found, 4) == [["a0"], ["b0", "b1"], [], ["d0"]]
