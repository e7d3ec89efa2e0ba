# askew drive and askew gate on a small written library

import json
import re
import shutil
from pathlib import Path

import pytest

from askew.points import run_points
from askew.cli import main
from askew.drive import Point
from askew.ngspice import SpiceError
from askew.project import ROOT
from askew.written import WrittenLibrary

TYP = "typ_1p20V_25C"
LIST = "corner,driver,pin,when,edge,slew,case\n"
PROGRESS = re.compile(r"  \d+ of \d+ [a-z ]+( done| set up)(, \d+ ngspice runs so far)?, \d+ s")


@pytest.fixture
def library(tmp_path):
    folder = tmp_path / "libs" / TYP
    folder.mkdir(parents=True)
    shutil.copy(f"libs/{TYP}/sg13g2_inv_2.lib", folder)
    shutil.copy(f"libs/{TYP}/windows.csv", folder)
    return tmp_path / "libs"


def options(tmp_path, library):
    return ["--libs", str(library), "--run", str(tmp_path / "run"), "--no-cache", "--workers", "2"]


def test_drive_writes_every_edge_and_leaves_out_a_listed_claim(tmp_path, library):
    pending = tmp_path / "pending"
    left = f"drive:load_slew:{TYP}:sg13g2_inv_2:A/fall"
    pending.write_text(f"{left}  load slew of ld1:A +9.99% at 0.25 ns into metal2_1mm (planted for this test)\n"
                       f"drive:ceff:{TYP}:sg13g2_inv_2:A/fall  Ceff +9.99% (planted for this test)\n"
                       f"drive:driver_delay:{TYP}:sg13g2_inv_2:A/fall  driver delay +9.99% (planted for this test)\n")

    # A net outside tests/cases, given as a SPEF file
    spef = tmp_path / "nets" / "own_net.spef"
    spef.parent.mkdir()
    shutil.copy("tests/cases/metal2_1mm.spef", spef)
    status = main(["drive", str(spef), "--driver", "sg13g2_inv_2", "--corner", TYP, "--slews", "0.25",
                   "--pending", str(pending), "--out", str(tmp_path / "out")] + options(tmp_path, library))
    folder = tmp_path / "out" / TYP / "own_net" / "sg13g2_inv_2"
    text = (folder / "ceff.txt").read_text()
    print(text)
    assert status == 0 and (folder / "own_net_reduced.spef").is_file()
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    loads = [row for row in rows if len(row) == 8]
    rows = [row for row in rows if len(row) == 11]
    assert [row[2] for row in rows] == ["rise", "fall"]
    assert [row[:5] for row in loads] == [["A", "-", "rise", "0.25", "ld1:A"], ["A", "-", "fall", "0.25", "ld1:A"]]

    # The listed claim is written as '-' and named; the load delay of the same point is written
    assert loads[1][6] == "-" and float(loads[1][5]) > 0 and loads[0][6] != "-"
    # The transition goes with Ceff and the match with the driver delay, and the pi model stays
    assert rows[1][7] == rows[1][10] == "-" and rows[1][8] == rows[1][9] == "-" and float(rows[1][4]) > 0
    assert "match is the capacitor" in text
    assert f"# {left}  worst point measured on the gate lists, into metal2_1mm: load slew of ld1:A +9.99%" in text
    assert "table's transition at the input slew and Ceff" in text and "edge is the output's edge" in text

    # The receiver comes after the driver, and its slew lies above the driver's table transition
    assert float(loads[0][5]) > float(rows[0][9]) and float(loads[0][6]) > float(rows[0][10])

    # Ceff lies between the near C and the total of the pi model
    near, far, value = float(rows[0][4]), float(rows[0][6]), float(rows[0][7])
    assert near < value < near + far


def test_drive_refuses_a_net_whose_reduction_failed(tmp_path, library):
    pending = tmp_path / "pending"
    pending.write_text("reduce:metal2_1mm  invalid pi model: planted for this test\n")
    arguments = ["drive", "metal2_1mm", "--driver", "sg13g2_inv_2", "--corner", TYP, "--pending", str(pending),
                 "--out", str(tmp_path / "out")] + options(tmp_path, library)
    assert main(arguments) == 1
    assert not (tmp_path / "out" / TYP / "metal2_1mm").exists()

    # A net whose pi model is invalid is refused by name without a row, before any run
    pending.write_text("part:other  not built\n")
    shutil.copy(f"libs/{TYP}/sg13g2_buf_8.lib", library / TYP)
    arguments[1], arguments[3] = "ref_rlc_line", "sg13g2_buf_8"
    assert main(arguments) == 1
    assert not (tmp_path / "out" / TYP / "ref_rlc_line" / "sg13g2_buf_8" / "ceff.txt").exists()


def test_gate_on_a_small_library(tmp_path, library, capsys):
    listed = tmp_path / "ceff.csv"
    listed.write_text(LIST + f"{TYP},sg13g2_inv_2,A,,rise,0.25,metal2_1mm\n{TYP},sg13g2_inv_2,A,,fall,0.05,line_2kohm\n")
    pending = tmp_path / "pending"
    pending.write_text("part:other  not built\n")
    out = tmp_path / "ceff.json"
    arguments = ["gate", "ceff", "loads", "--ceff-list", str(listed), "--loads-list", str(listed), "--pending",
                 str(pending), "--out", str(tmp_path)]
    assert main(arguments + options(tmp_path, library)) == 0

    # The two points report their progress before the gate's result
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed))
    result = next(number for number, line in enumerate(printed) if line.startswith("ceff gate:"))
    progress = [line for line in printed[:result] if PROGRESS.fullmatch(line)]
    assert any(" of 2 points set up" in line for line in progress)
    assert any(line.startswith("  2 of 2 models done, ") for line in progress)
    assert any("ngspice runs so far" in line for line in progress)
    data = json.loads(out.read_text())
    ratios = [point["ratio"] for point in data["points"]]
    print(ratios, data["simulated"])
    assert all(abs(ratio) < 0.05 for ratio in ratios)
    assert "## Claims" in out.with_suffix(".md").read_text()
    assert "No point misses" in (tmp_path / "loads.md").read_text()
    assert all(claim["held"] for claim in data["claims"]) and len(data["claims"]) == 2

    # A row for a claim that holds is stale, and fails the gate
    pending.write_text(f"drive:ceff:{TYP}:sg13g2_inv_2:A/rise  Ceff +6.00% at 0.25 ns into metal2_1mm; 1 of 1 points miss\n")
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
        run_points(kit, WrittenLibrary(library), [point], Failing(), workers=1)


def test_a_record_on_a_small_library_then_its_key_claims_and_sample(tmp_path, library):
    # The fixture's nets reach the other characterised cells too, whose pins receiver files model here
    folder = library / TYP / "receivers"
    shutil.copytree(f"libs/{TYP}/receivers", folder)
    for path in Path(f"libs/{TYP}").glob("*.lib"):
        if path.name != "sg13g2_inv_2.lib":
            shutil.copy(path, folder)
    listed = tmp_path / "ceff.csv"
    listed.write_text(LIST + f"{TYP},sg13g2_inv_2,A,,rise,0.25,metal2_100um\n{TYP},sg13g2_inv_2,A,,fall,0.05,line_2kohm\n")
    sample = tmp_path / "sample.csv"
    sample.write_text(LIST + f"{TYP},sg13g2_inv_2,A,,rise,0.25,metal2_100um\n")
    pending = tmp_path / "pending"
    pending.write_text(f"drive:load_slew:{TYP}:sg13g2_inv_2:A/rise  load slew of clkbuf_3_1__f_clk:A -14.07% at 0.05 "
                       "ns into mac8.clknet_0_clk (226.32 ps against 263.37 ps in the direct run); 3 of 4 points miss\n"
                       f"drive:load_slew:{TYP}:sg13g2_inv_2:A/fall  load slew of clkbuf_3_1__f_clk:A -7.99% at 0.9 "
                       "ns into mac8.clknet_0_clk (339.45 ps against 368.93 ps in the direct run); 3 of 4 points miss\n")
    saved = tmp_path / "record.csv"
    arguments = ["--ceff-list", str(listed), "--loads-list", str(listed), "--pending", str(pending), "--out",
                 str(tmp_path), "--record", str(saved), "--sample-list", str(sample)] + options(tmp_path, library)
    print("record of two listed points and the small library's fixture points")
    assert main(["gate", "record"] + arguments) == 0
    text = saved.read_text()
    print(text[:600])
    assert "# run points 8 renewed 8 " in text
    assert main(["gate", "key", "claims", "sample"] + arguments) == 0
    assert json.loads((tmp_path / "sample.json").read_text())["points"][0]["ratio"] is not None

    # A renewal with nothing changed runs no point again
    assert main(["gate", "record"] + arguments) == 0
    assert "# run points 8 renewed 0 " in saved.read_text()

    # Another list fails the key step and names the lists
    listed.write_text(LIST + f"{TYP},sg13g2_inv_2,A,,rise,0.25,metal2_100um\n{TYP},sg13g2_inv_2,A,,fall,0.9,line_2kohm\n")
    assert main(["gate", "key"] + arguments) == 1
    listed.write_text(LIST + f"{TYP},sg13g2_inv_2,A,,rise,0.25,metal2_100um\n{TYP},sg13g2_inv_2,A,,fall,0.05,line_2kohm\n")

    # A record whose sample figure was moved fails the sample step, and the claims still pass on it
    lines = saved.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith(f"{TYP}:sg13g2_inv_2:A/rise:0.25:"))
    fields = lines[number].split(",")
    fields[3] = f"{float(fields[3]) * 1.001:.6g}"
    lines[number] = ",".join(fields)
    saved.write_text("\n".join(lines) + "\n")
    assert main(["gate", "claims"] + arguments) == 0
    assert main(["gate", "sample"] + arguments) == 1


def hierarchical_spef(path):
    """metal2_100um as a net whose name escapes its divider, in a file that holds a second net beside it."""
    text = (ROOT / "tests" / "cases" / "metal2_100um.spef").read_text()
    head, _, body = text.partition("*D_NET")
    first = ("*D_NET" + body).replace("net1", r"_165_\/_049_")
    second = first.replace(r"_165_\/_049_", r"_165_\/_050_").replace("drv:Z", "drv2:Z").replace("ld1:A", "ld2:A")
    path.parent.mkdir(parents=True)
    path.write_text(head + first + "\n" + second)
    return path


def test_drive_runs_from_any_folder_with_the_project_files(tmp_path, monkeypatch, capsys):
    spef = hierarchical_spef(tmp_path / "nets" / "design.spef")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    print(f"askew drive from {elsewhere}, on a net named plain in a file whose divider is escaped")
    arguments = ["drive", str(spef), "--net", "_165_/_049_", "--driver", "sg13g2_inv_2", "--corner", TYP,
                 "--slews", "0.25", "--no-cache", "--workers", "1"]
    assert main(arguments) == 0
    folder = elsewhere / "build" / "out" / TYP / "design__165___049_" / "sg13g2_inv_2"
    text = (folder / "ceff.txt").read_text()
    print(text)
    assert (folder / "design__165___049__reduced.spef").is_file()
    assert "at commit none" not in text.splitlines()[0]
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert [row[2] for row in rows if len(row) == 11] == ["rise", "fall"]
    assert [row[4] for row in rows if len(row) == 8] == ["ld1:A", "ld1:A"]

    # Libraries named to a missing folder fail by name before anything runs
    capsys.readouterr()
    assert main(arguments + ["--libs", "nolibs", "--out", "other"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "the folder of the written libraries nolibs is missing; name another with --libs" in error
    assert not (elsewhere / "other").exists()


def test_a_driver_that_the_kit_does_not_hold_is_refused_before_any_run(tmp_path, library, capsys):
    out = tmp_path / "out"
    for arguments in (["drive", "metal2_100um", "--driver", "sg13g2_nokit_1", "--out", str(out)]
                      + options(tmp_path, library),
                      ["characterise", "--cells", "sg13g2_nokit_1", "--out", str(out), "--run", str(tmp_path / "run"),
                       "--summary", str(tmp_path / "summary.json")],
                      ["run", "--drivers", "sg13g2_nokit_1", "--cases", "metal2_100um", "--out", str(out)]
                      + options(tmp_path, library)):
        assert main(arguments) == 1
        error = capsys.readouterr().err
        print(f"askew {arguments[0]}: {error}")
        assert "sg13g2_nokit_1 is not a cell of the kit ihp-sg13g2" in error
        assert not (tmp_path / "run").exists() and not out.exists() and not (tmp_path / "summary.json").exists()
