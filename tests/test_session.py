# ngspice session

import time

import pytest

from askew.ngspice import SpiceError

from conftest import rc_job


def test_error_line_ends_the_point(session):
    print("deck with an unknown subcircuit")
    job = rc_job(point="broken", subcircuit="nosuchcell")
    with pytest.raises(SpiceError) as error:
        session.run(job)
    assert "deck rc, corner none, point broken" in str(error.value)


def test_failed_measure_ends_the_point(session):
    print("measure of a level the output never reaches")
    with pytest.raises(SpiceError, match="measure failed"):
        session.run(rc_job(level=5.0, point="unreachable"))


def test_unsettled_output_ends_the_point(session):
    print("time constant of 1 us against a 20 ns run")
    with pytest.raises(SpiceError, match="not settled"):
        session.run(rc_job(rval=1e6, level=0.01, point="slow"))


def test_points_differing_in_one_alter(session):
    print("two points that differ in the alter field only")
    first = session.run(rc_job(cval=1e-12))
    second = session.run(rc_job(cval=2e-12))
    assert first["readback"]["@c1[capacitance]"] == pytest.approx(1e-12, rel=1e-12)
    assert second["readback"]["@c1[capacitance]"] == pytest.approx(2e-12, rel=1e-12)
    assert second["measures"]["tout"] - 1.5e-9 > 1.5 * (first["measures"]["tout"] - 1.5e-9)


def test_points_differing_in_one_param(session):
    print("two points that differ in the alterparam field only")
    first = session.run(rc_job(rval=1e3))
    second = session.run(rc_job(rval=3e3))
    assert first["readback"]["@r1[resistance]"] == pytest.approx(1e3, rel=1e-12)
    assert second["readback"]["@r1[resistance]"] == pytest.approx(3e3, rel=1e-12)
    assert second["measures"]["tout"] > first["measures"]["tout"]


def test_alter_survives_a_later_param_change(session):
    print("alter on the first point, alterparam on the next: the capacitor must stay at its new value")
    session.run(rc_job(rval=1e3, cval=1e-12))
    changed = session.run(rc_job(rval=2e3, cval=1.5e-12))
    assert changed["readback"]["@c1[capacitance]"] == pytest.approx(1.5e-12, rel=1e-12)


def test_one_thread_and_cpu_within_wall(session):
    print("thread count and CPU time of the session")
    for cval in (1e-12, 2e-12, 4e-12):
        session.run(rc_job(cval=cval))
    usage = session.usage()
    assert usage["threads"] == 1
    assert usage["cpu"] <= usage["wall"]
    assert session.command("echo $num_threads")[-1].strip() == "1"


def test_readback_mismatch_is_refused(session):
    print("a read-back that does not match the point")
    job = rc_job(cval=1e-12)
    job.readback["@c1[capacitance]"] = 5e-12
    with pytest.raises(SpiceError, match="reads back"):
        session.run(job)


def test_second_session_is_refused(session, kit, tmp_path):
    from askew.ngspice import Session
    with pytest.raises(SpiceError, match="one ngspice session"):
        Session(tmp_path, kit)


def test_family_change_reloads(session):
    print("two deck families, visited in turns")
    one = session.run(rc_job(cval=1e-12))
    other = rc_job(cval=1e-12, point="other family")
    other.family = "rc second"
    other.text = other.text.replace("R1 in out", "R2 in out 1e9\nR1 in out")
    loads = session.loads
    two = session.run(other)
    again = session.run(rc_job(cval=2e-12))
    back = session.run(other)
    assert session.loads - loads == 3
    assert again["measures"]["tout"] > one["measures"]["tout"]
    assert back["measures"] == two["measures"]


@pytest.mark.parametrize("offset,passes", [(0.0095, True), (0.0105, False)])
def test_settle_limit(session, offset, passes):
    print(f"settled output 1 V judged against {1 + offset} V within 10 mV")
    job = rc_job(point=f"settle {offset}")
    job.settle = {"vsettle": (1.0 + offset, 0.01)}
    if passes:
        session.run(job)
    else:
        with pytest.raises(SpiceError, match="not settled"):
            session.run(job)


@pytest.mark.parametrize("scale,passes", [(1 + 0.5e-9, True), (1 + 2e-9, False)])
def test_readback_limit(session, scale, passes):
    print(f"read-back of 1 pF against {scale!r} pF")
    job = rc_job(cval=1e-12, point=f"readback {scale}")
    job.readback["@c1[capacitance]"] = 1e-12 * scale
    if passes:
        session.run(job)
    else:
        with pytest.raises(SpiceError, match="reads back"):
            session.run(job)


def test_side_inputs_of_a_three_input_cell(session, kit, corner):
    from askew.characterise import measure, nldm_job

    print("a21oi_2 B1 in two side states, one after the other in one session")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_a21oi_2")
    delays = {}
    for state in ({"A1": 0, "A2": 0}, {"A1": 1, "A2": 0}):
        job = nldm_job(kit, typ, header, cell, "B1", state, "negative_unate", "fall", 0.174, 0.0468)
        result = session.run(job)
        assert result["readback"]["@vside_a1[dc]"] == pytest.approx(typ.vdd * state["A1"])
        delays[tuple(state.values())] = measure(result, header, typ, "rise", "fall", job.label)[0]
    print(f"  delays {delays}")
    assert len(set(delays.values())) == 2


def test_slowest_state_changes_inside_a_table(session, kit, corner):
    from askew.characterise import measure, nldm_job

    print("a21oi_2 B1, falling output at 1.9 ns: A1 low and A1 high swap as the slowest state between 2 and 4 fF")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_a21oi_2")
    figures = {}
    for load in (0.002, 0.004):
        for a1 in (0, 1):
            job = nldm_job(kit, typ, header, cell, "B1", {"A1": a1, "A2": 0}, "negative_unate", "fall", 1.9, load)
            figures[(load, a1)] = measure(session.run(job), header, typ, "rise", "fall", job.label)[:2]
    for key, (delay, transition) in sorted(figures.items()):
        print(f"  load {key[0]} pF, A1 {key[1]}: delay {delay * 1e3:.2f} ps, transition {transition * 1e3:.2f} ps")
    assert figures[(0.002, 1)][0] > figures[(0.002, 0)][0] and figures[(0.004, 0)][0] > figures[(0.004, 1)][0]
    for load in (0.002, 0.004):
        assert abs(figures[(load, 1)][0] - figures[(load, 0)][0]) < 0.0005
        assert figures[(load, 1)][1] > 1.2 * figures[(load, 0)][1]


def test_a_singular_matrix_counts_only_where_no_stepping_solves_it():
    from askew.ngspice import fatal_line

    warning = "stderr Warning: singular matrix:  check nodes n.x4.xn0.nsg13_lv_nmos#GP and vss#branch"
    stepped = ["stdout Note: Starting dynamic gmin stepping", "stdout Note: Dynamic gmin stepping completed"]
    assert fatal_line([warning] + stepped) is None
    assert fatal_line([warning, "stdout Note: Starting source stepping", "stdout Note: source stepping completed"]) is None
    # A stepping that completed before the warning, or none at all, leaves the warning fatal
    assert fatal_line(stepped + [warning]) == warning
    assert fatal_line([warning, "stdout Note: Starting dynamic gmin stepping"]) == warning
    # Any other fatal line stays fatal after a stepping
    error = "stderr Error: no such vector tload1"
    assert fatal_line([warning] + stepped + [error]) == error
    assert fatal_line(["stderr Warning: timestep too small"] + stepped) == "stderr Warning: timestep too small"


def test_a_fixture_net_whose_operating_point_needs_gmin_stepping_runs(session, kit):
    from askew import drive
    from askew.written import WrittenLibrary

    print("sg13g2_xnor2_1 A[B] falling at 0.25 ns into mac8._0336_: the operating point is singular at first")
    point = drive.Point("typ_1p20V_25C", "sg13g2_xnor2_1", "A", "B", "fall", 0.25, "mac8._0336_")
    item = next(iter(drive.by_state({0: drive.setting(kit, WrittenLibrary(), point)}).values()))
    result = session.run(drive.net_job(kit, item))
    figures = drive.read_net_run(kit, item, result)
    print(f"  driver delay {figures.delay * 1e3:.2f} ps, {figures.time_steps} time steps")
    assert 0.1 < figures.delay < 0.5 and figures.time_steps > 100
