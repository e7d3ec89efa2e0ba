# Committed cases

from fractions import Fraction

import pytest

from askew import cases


def test_committed_cases_equal_the_generator(tmp_path):
    written = cases.write(tmp_path)
    print(f"{len(written)} files regenerated")
    for path in written:
        committed = cases.FOLDER / path.name
        assert committed.is_file(), f"{committed} is not committed"
        assert committed.read_text() == path.read_text(), f"{committed} differs from its generator"


def test_every_file_names_its_generator():
    for path in list(cases.FOLDER.glob("*.spef")) + list(cases.FOLDER.glob("*.toml")):
        assert cases.GENERATOR in path.read_text().splitlines()[0]


def test_balanced_tree_shape():
    net = cases.balanced_tree(4)
    assert len(net.receivers) == 4 and len(net.resistors) == 7
    femto = Fraction(1, 10**15)
    assert sorted(e.value for e in net.capacitors) == [femto] * 3 + [2 * femto] * 4
    with pytest.raises(ValueError):
        cases.balanced_tree(3)


def test_side_file_is_checked(tmp_path):
    (tmp_path / "line.spef").write_text((cases.FOLDER / "ref_rc_line.spef").read_text())
    good = (cases.FOLDER / "ref_rc_line.toml").read_text()
    (tmp_path / "line.toml").write_text(good)
    assert cases.load(tmp_path / "line.spef")[1]["source_resistance"] == 50.0
    for bad in (good.replace("50.0", "-50.0"), good.replace("load_resistance", "load"),
                good.replace("[termination]", "[ends]"), good.replace('"norton"', '"thevenin"'), "= 3"):
        (tmp_path / "line.toml").write_text(bad)
        with pytest.raises(cases.CaseError):
            cases.load(tmp_path / "line.spef")


def test_missing_case_fails():
    with pytest.raises(cases.CaseError):
        cases.load("nosuch")
