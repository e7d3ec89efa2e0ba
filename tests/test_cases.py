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


def test_random_tree_is_fixed_by_its_seed(kit):
    layer = kit.wire_layer(cases.LAYER)
    first, again, other = (cases.random_tree(layer, 5, seed) for seed in (2, 2, 3))
    assert len(first.receivers) == 5
    assert cases.format_dnet(first) == cases.format_dnet(again) != cases.format_dnet(other)


def test_driven_rlc_line_has_capacitance_at_the_driver_pin():
    net, _ = cases.load("rlc_metal2_1mm")
    at_pin = sum(e.value for e in net.capacitors if e.nodes[0] == net.driver)
    assert at_pin == net.capacitance / 20 and len(net.inductors) == 10
    assert sum(e.value for e in net.inductors) == Fraction(1, 10**9)
