from dataclasses import replace

import pytest

from askew import windows
from askew.receivers import named_state, receiver_cell
from askew.runner import Runner
from askew.windows import window_capacitances, window_job
from askew.written import WindowError, read_windows, window_at

CORNER = "typ_1p20V_25C"
HEADER = ("cell,pin,edge,slew,first,second",)


def write(tmp_path, rows):
    path = tmp_path / "windows.csv"
    path.write_text("\n".join(("# test table",) + HEADER + tuple(rows)) + "\n")
    return path


def test_both_windows_of_inv_2_against_a_circuit_integrator(kit, tmp_path):
    # The second simulation: a current-controlled source copies the input source's current into 1 fF, and the
    # capacitor's voltage is read at the ramp's threshold times instead of integrating the current in a measure.
    # The resistor that holds the node carries the cell's leakage at the operating point, so only differences
    # of the voltage are taken
    corner, header = kit.corner(CORNER), kit.header(CORNER)
    cell = receiver_cell(kit, CORNER, "sg13g2_inv_2")
    state = named_state(cell, "A")
    slew = 0.174
    jobs, integrated = [], []
    for edge in ("rise", "fall"):
        job = window_job(kit, corner, header, cell, "A", state, edge, slew)
        window = windows.edge_window(header, edge)
        ramp = header.ramp_time(slew, edge) * header.time_scale
        times = [windows.ramp_start(cell) + ramp * share for share in (window.first, window.middle, window.last)]
        lines = job.text.splitlines()
        control = lines.index(".control")
        lines[control:control] = ["Fq 0 qsum vin 1", "Cq qsum 0 1f", "Rq qsum 0 1e9"]
        end = lines.index(".endc")
        lines[end:end] = [f"meas tran v{name} find v(qsum) at={time:.9g}"
                          for name, time in zip(("first", "middle", "last"), times)]
        jobs.append(job)
        integrated.append(replace(job, text="\n".join(lines) + "\n", family=f"{job.family} integrator"))
    with Runner(kit, folder=str(tmp_path / "run"), cache_folder=None, workers=1) as runner:
        results = runner.run(jobs + integrated)
    for number, edge in enumerate(("rise", "fall")):
        found = window_capacitances(results[number], header, corner, edge, edge)
        measures = results[number + 2]["measures"]
        window = windows.edge_window(header, edge)
        sign = -1 if edge == "rise" else 1
        circuit = [sign * (measures[end] - measures[start]) * 1e-15 / (share * corner.vdd) / header.cap_scale
                   for start, end, share in (("vfirst", "vmiddle", window.middle - window.first),
                                             ("vmiddle", "vlast", window.last - window.middle))]
        second_written = results[number]["measures"]
        print(f"inv_2 A {edge} at {slew} ns: windows {found[0] * 1e3:.4f} and {found[1] * 1e3:.4f} fF, integrator "
              f"{circuit[0] * 1e3:.4f} and {circuit[1] * 1e3:.4f} fF")
        assert found == pytest.approx(circuit, rel=0.002)

        # The 50% to 80% window differs from 50% to 100% by far more than the agreement
        half = sign * (second_written["qin"] - second_written["qhalf"]) / (corner.vdd / 2) / header.cap_scale
        print(f"  50% to 100% of the swing: {half * 1e3:.4f} fF")
        assert abs(found[1] / half - 1) > 0.05


def test_a_run_without_its_window_charge_fails(kit):
    corner, header = kit.corner(CORNER), kit.header(CORNER)
    with pytest.raises(WindowError, match="gives no qsecond"):
        window_capacitances({"measures": {"qfirst": -1e-15}}, header, corner, "rise", "inv_2 A")
    with pytest.raises(WindowError, match="wrong sign"):
        window_capacitances({"measures": {"qfirst": 1e-15, "qsecond": -1e-15}}, header, corner, "rise", "inv_2 A")


def test_the_table_is_linear_between_slews_and_beyond_its_last(tmp_path):
    path = write(tmp_path, ["c,A,rise,0.1,0.004,0.008", "c,A,rise,0.3,0.005,0.011", "c,A,rise,0.7,0.007,0.010"])
    table = read_windows(path)[("c", "A", "rise")]
    assert window_at(table, 0.2) == pytest.approx((0.0045, 0.0095))
    assert window_at(table, 0.5) == pytest.approx((0.006, 0.0105))
    assert window_at(table, 0.9) == pytest.approx((0.008, 0.0095))
    assert window_at(table, 0.05) == pytest.approx((0.00375, 0.00725))


@pytest.mark.parametrize("rows, message", [
    (["c,A,rise,0.1,0.004,0.008"], "fewer than two slews"),
    (["c,A,rise,0.3,0.004,0.008", "c,A,rise,0.1,0.005,0.009"], "do not rise"),
    (["c,A,up,0.1,0.004,0.008", "c,A,up,0.3,0.005,0.009"], "garbled"),
    (["c,A,rise,0.1,0.004,x", "c,A,rise,0.3,0.005,0.009"], "not a number"),
    (["c,A,rise,0.1,0.004,0", "c,A,rise,0.3,0.005,0.009"], "not positive"),
    (["c,A,rise,0.1,0.004", "c,A,rise,0.3,0.005,0.009"], "garbled"),
])
def test_a_garbled_table_fails(tmp_path, rows, message):
    with pytest.raises(WindowError, match=message):
        read_windows(write(tmp_path, rows))


def test_a_missing_table_or_header_fails(tmp_path):
    with pytest.raises(WindowError, match="missing"):
        read_windows(tmp_path / "none.csv")
    path = tmp_path / "windows.csv"
    path.write_text("cell,pin,edge,slew,lower,upper\nc,A,rise,0.1,0.004,0.008\n")
    with pytest.raises(WindowError, match="header"):
        read_windows(path)


def test_the_committed_tables_cover_every_written_receiver_pin(kit):
    from askew.written import WrittenLibrary

    library = WrittenLibrary()
    for corner in library.corners():
        for name in library.names(corner):
            for pin in receiver_cell(kit, corner, name).inputs:
                for edge in ("rise", "fall"):
                    assert library.window_table(corner, name, pin, edge)
