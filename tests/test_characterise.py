# Measurements, decks and state selection

import pytest

from askew.characterise import CharacterisationError, measure, nldm_job, slowest


def test_slowest_state_in_both_orders():
    print("two states with unequal delays, in both orders")
    fast = ({"A1": 0}, 0.100, 0.050)
    slow = ({"A1": 1}, 0.120, 0.040)
    assert slowest([fast, slow]) is slow
    assert slowest([slow, fast]) is slow
    third = ({"A2": 1}, 0.110, 0.090)
    assert slowest([third, fast, slow]) is slow
    assert slowest([slow, third, fast]) is slow


def test_slowest_of_equals_is_the_first():
    first = ({"A1": 0}, 0.1, 0.05)
    second = ({"A1": 1}, 0.1, 0.07)
    assert slowest([first, second]) is first


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        slowest([])


def _result(tin, tout, tlower, tupper, qin):
    return {"measures": {"tin": tin, "tout": tout, "tlower": tlower, "tupper": tupper, "qin": qin}}


def test_measure_against_hand_values(kit, corner):
    header, typ = kit.header(corner), kit.corner(corner)
    print("falling output: 50 ps delay, 80% at 130 ps, 20% at 190 ps, 8.4 fC into the gate")
    delay, transition, capacitance = measure(_result(100e-12, 150e-12, 190e-12, 130e-12, -8.4e-15),
                                             header, typ, "rise", "fall", "hand")
    assert delay == pytest.approx(0.050)
    assert transition == pytest.approx(0.060)
    assert capacitance == pytest.approx(0.007)


def test_measure_rising_output(kit, corner):
    header, typ = kit.header(corner), kit.corner(corner)
    delay, transition, capacitance = measure(_result(100e-12, 140e-12, 120e-12, 170e-12, 6.0e-15),
                                             header, typ, "fall", "rise", "hand")
    assert (delay, transition) == (pytest.approx(0.040), pytest.approx(0.050))
    assert capacitance == pytest.approx(0.005)


def test_swapped_slew_thresholds_fail(kit, corner):
    with pytest.raises(CharacterisationError, match="out of order"):
        measure(_result(100e-12, 150e-12, 130e-12, 190e-12, -8.4e-15), kit.header(corner), kit.corner(corner),
                "rise", "fall", "swapped")


def test_charge_of_the_wrong_sign_fails(kit, corner):
    with pytest.raises(CharacterisationError, match="wrong sign"):
        measure(_result(100e-12, 150e-12, 190e-12, 130e-12, 8.4e-15), kit.header(corner), kit.corner(corner),
                "rise", "fall", "sign")


def test_missing_measure_fails(kit, corner):
    result = _result(100e-12, 150e-12, 190e-12, 130e-12, -8.4e-15)
    del result["measures"]["tupper"]
    with pytest.raises(KeyError):
        measure(result, kit.header(corner), kit.corner(corner), "rise", "fall", "missing")


def test_deck_of_one_point(kit, corner):
    print("inv_2, output rising, slew 0.0186 ns into 10 fF")
    cell = kit.cell(corner, "sg13g2_inv_2")
    job = nldm_job(kit, kit.corner(corner), kit.header(corner), cell, "A", {}, "negative_unate", "rise",
                   0.0186, 0.01)
    # 20% to 80% in 18.6 ps is a full ramp of 31 ps, falling at the input
    assert job.params["tramp"] == pytest.approx(31e-12)
    assert (job.params["vstart"], job.params["vend"]) == (1.2, 0.0)
    assert job.alters == {"cload": pytest.approx(1e-14)}
    assert job.readback["@vin[pwl]"][4] == pytest.approx(131e-12)
    assert "meas tran tin when v(A)=0.6 fall=1" in job.commands
    assert "meas tran tupper when v(Y)=0.96 rise=1" in job.commands
    assert job.measures == ["tin", "tout", "tlower", "tupper", "qin", "vsettle"]
    assert job.settle == {"vsettle": (1.2, pytest.approx(0.012))}
