# PVL against AWE on the reference lines

import pytest

from askew.studies import pvl_awe


@pytest.fixture(scope="module")
def study():
    return {line.case: {result.order: result for result in pvl_awe.errors(line)} for line in pvl_awe.LINES}


def test_reference_figures_that_reproduce(study):
    print("only the figures that reports/pvl_awe.md marks as reproduced are held")
    held = [("ref_rc_line", "pvl", 1, "0.17"), ("ref_rc_line", "pvl", 2, "0.025"),
            ("ref_rc_line", "awe", 1, "0.17"), ("ref_rc_line", "awe", 2, "0.025"),
            ("ref_rlc_line", "pvl", 12, "0.31"), ("ref_rlc_line", "awe", 12, "0.31"),
            ("ref_rlc_line", "awe", 20, "0.018")]
    for case, method, order, printed in held:
        value = getattr(study[case][order], method)
        print(f"{case} {method} q = {order}: {value:.3g} against {printed}")
        assert pvl_awe.reproduces(value, printed)


def test_reference_bounds(study):
    for case, method, order, relation, bound in pvl_awe.REFERENCE_BOUNDS:
        value = getattr(study[case][order], method.lower())
        assert pvl_awe.holds(value, relation, bound), f"{case} {method} q = {order}: {value} {relation} {bound}"


def test_reproduction_rule():
    assert pvl_awe.reproduces(0.1724, "0.17") and not pvl_awe.reproduces(0.1751, "0.17")
    assert pvl_awe.reproduces(0.02451, "0.025") and not pvl_awe.reproduces(0.02551, "0.025")
    assert not pvl_awe.reproduces(None, "0.31")
    assert pvl_awe.holds(0.9e-6, "<", 1e-6) and not pvl_awe.holds(1.1e-6, "<", 1e-6)
    assert pvl_awe.holds(1.1e-3, ">", 1e-3) and not pvl_awe.holds(0.9e-3, ">", 1e-3)
    assert not pvl_awe.holds(None, "<", 1.0)


def test_rlc_models_are_flagged(study):
    assert all(result.unstable > 0 for result in study["ref_rlc_line"].values())
    assert all(result.unstable == 0 for result in study["ref_rc_line"].values())
