# Second review study, the parts without ngspice

import pytest

from askew.studies.second_review import ramp_ceff, uniform_line


def test_pi_model_of_the_case_line():
    print("1 kohm and 100 fF in 40 half-sections: 16.7 fF, 480 ohm, 83.3 fF")
    _, (near, resistance, far) = uniform_line(1.0)
    assert near == pytest.approx(16.69, abs=0.01)
    assert resistance * 1e3 == pytest.approx(480.2, abs=0.1)
    assert far == pytest.approx(83.31, abs=0.01)
    assert near + far == pytest.approx(100.0)


def test_ramp_ceff_of_the_case():
    print("the ramp rule settles at 60.7 fF with an 84 ps slew and a 140 ps ramp")
    _, (near, resistance, far) = uniform_line(1.0)
    ceff, slew, ramp = ramp_ceff(1.0, near, resistance, far)
    assert ceff == pytest.approx(60.71, abs=0.01)
    assert slew == pytest.approx(84.17, abs=0.01) and ramp == pytest.approx(slew / 0.6)
