# askew drive and askew gate on a small written library

import json
import shutil

import pytest

from askew import gate
from askew.cli import main
from askew.drive import Point
from askew.ngspice import SpiceError
from askew.written import WrittenLibrary

TYP = "typ_1p20V_25C"
LIST = "corner,driver,pin,when,edge,slew,case\n"


@pytest.fixture
def library(tmp_path):
    folder = tmp_path / "libs" / TYP
    folder.mkdir(parents=True)
    shutil.copy(f"libs/{TYP}/sg13g2_inv_2.lib", folder)
    return tmp_path / "libs"


def options(tmp_path, library):
    return ["--libs", str(library), "--run", str(tmp_path / "run"), "--no-cache", "--workers", "2"]


def test_drive_writes_every_edge_and_leaves_out_a_listed_miss(tmp_path, library):
    pending = tmp_path / "pending"
    left = f"{TYP}:sg13g2_inv_2:A/fall:0.25:metal2_1mm"
    pending.write_text(f"ceff:{left}  Ceff +9.99% against the equivalent capacitor (planted for this test)\n")
    status = main(["drive", "metal2_1mm", "--driver", "sg13g2_inv_2", "--corner", TYP, "--slews", "0.25",
                   "--pending", str(pending), "--out", str(tmp_path / "out")] + options(tmp_path, library))
    folder = tmp_path / "out" / TYP / "metal2_1mm" / "sg13g2_inv_2"
    text = (folder / "ceff.txt").read_text()
    print(text)
    assert status == 0 and (folder / "metal2_1mm_reduced.spef").is_file()
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    loads = [row for row in rows if len(row) == 8]
    rows = [row for row in rows if len(row) == 11]
    assert [row[2] for row in rows] == ["rise"] and [row[:5] for row in loads] == [["A", "-", "rise", "0.25", "ld1:A"]]
    assert f"# left out {left}: Ceff +9.99%" in text

    # The receiver comes after the driver, and its slew lies above the driver's
    assert float(loads[0][5]) > float(rows[0][9]) and float(loads[0][6]) > float(rows[0][10])

    # Ceff lies between the near C and the total of the pi model
    near, far, value = float(rows[0][4]), float(rows[0][6]), float(rows[0][7])
    assert near < value < near + far


def test_gate_on_a_small_library(tmp_path, library):
    listed = tmp_path / "ceff.csv"
    listed.write_text(LIST + f"{TYP},sg13g2_inv_2,A,,rise,0.25,metal2_1mm\n{TYP},sg13g2_inv_2,A,,fall,0.05,line_2kohm\n")
    pending = tmp_path / "pending"
    pending.write_text("part:other  not built\n")
    out = tmp_path / "ceff.json"
    arguments = ["gate", "ceff", "loads", "--ceff-list", str(listed), "--loads-list", str(listed), "--pending",
                 str(pending), "--out", str(tmp_path)]
    assert main(arguments + options(tmp_path, library)) == 0
    data = json.loads(out.read_text())
    ratios = [point["ratio"] for point in data["points"]]
    print(ratios, data["simulated"])
    assert all(abs(ratio) < 0.05 for ratio in ratios)
    assert "## Misses" in out.with_suffix(".md").read_text()
    assert "No point misses" in (tmp_path / "loads.md").read_text()

    # A row for a point that passes is stale, and fails the gate
    pending.write_text(f"ceff:{TYP}:sg13g2_inv_2:A/rise:0.25:metal2_1mm  Ceff +6.00% against the equivalent capacitor\n")
    assert main(arguments + options(tmp_path, library)) == 1


def test_a_point_beyond_max_capacitance_fails(tmp_path, library):
    listed = tmp_path / "ceff.csv"
    listed.write_text(LIST + f"{TYP},sg13g2_inv_2,A,,rise,0.25,ref_rc_line\n{TYP},sg13g2_inv_2,A,,fall,0.25,metal2_1mm\n")
    out = tmp_path / "ceff.json"
    pending = tmp_path / "pending"
    pending.write_text("part:other  not built\n")
    assert main(["gate", "ceff", "--ceff-list", str(listed), "--pending", str(pending), "--out", str(tmp_path)]
                + options(tmp_path, library)) == 1
    problems = json.loads(out.read_text())["problems"]
    print(problems)
    assert any("beyond the driver's max_capacitance" in problem for problem in problems)


def test_a_failed_run_stops_the_gate(kit, library):
    class Failing:
        def run(self, jobs):
            raise SpiceError(f"1 of {len(jobs)} points failed: timestep too small")

    point = Point(TYP, "sg13g2_inv_2", "A", "", "rise", 0.25, "metal2_1mm")
    with pytest.raises(SpiceError, match="timestep too small"):
        gate.run_points(kit, WrittenLibrary(library), [point], Failing(), workers=1)
