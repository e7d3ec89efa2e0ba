# Modified nodal analysis

from fractions import Fraction

import numpy as np
import pytest

from askew import cases, mna
from askew.lanczos import ExactBackend, pvl
from askew.spef import Element, Net, Pin


def one_section(resistance=Fraction(1000), capacitance=Fraction(1, 10**13), inductance=None):
    pins = {"drv:Z": Pin("drv:Z", "O", False, None, 1), "ld1:A": Pin("ld1:A", "I", False, None, 2)}
    net = Net("wire", capacitance, 1, pins)
    net.capacitors.append(Element("1", ("ld1:A", None), capacitance, 3))
    if inductance is None:
        net.resistors.append(Element("1", ("drv:Z", "ld1:A"), resistance, 4))
    else:
        net.resistors.append(Element("1", ("drv:Z", "wire:1"), resistance, 4))
        net.inductors.append(Element("1", ("wire:1", "ld1:A"), inductance, 5))
    return net


def evaluate(system, output, s):
    G, C, b, l = system.exact(output)
    from askew.lanczos import dense_solve
    return np.dot(l, dense_solve(G + s * C, b))


def test_rc_section_by_hand():
    print("voltage source behind R into C: H = 1 / (1 + sRC), Y = sC / (1 + sRC)")
    system = mna.assemble(one_section())
    tau = Fraction(1000) * Fraction(1, 10**13)
    for s in (Fraction(10**9), Fraction(3 * 10**9)):
        assert evaluate(system, "ld1:A", s) == 1 / (1 + s * tau)
        assert evaluate(system, mna.SOURCE, s) == s * Fraction(1, 10**13) / (1 + s * tau)
    assert system.unknowns == ["v(drv:Z)", "v(ld1:A)", "i(source)"]


def test_rlc_section_by_hand():
    print("series R and L into C: H = 1 / (1 + sRC + s^2 LC)")
    R, L, C = Fraction(20), Fraction(1, 10**9), Fraction(1, 10**12)
    system = mna.assemble(one_section(R, C, L))
    for s in (Fraction(10**9), Fraction(7 * 10**10)):
        assert evaluate(system, "ld1:A", s) == 1 / (1 + s * R * C + s * s * L * C)


def test_inductor_stamps_keep_the_prima_form():
    net, termination = cases.load("ref_rlc_line")
    system = cases.assemble_case(net, termination)
    G, C, _, _ = system.sparse("ld1:A")
    G, C = G.toarray(), C.toarray()
    nodes = len(net.nodes)
    print("G + G^T and C are positive semidefinite, and K is unsymmetric")
    assert np.min(np.linalg.eigvalsh(G + G.T)) >= -1e-12 * np.max(np.abs(G))
    assert np.min(np.linalg.eigvalsh(C)) >= 0
    assert np.abs(G - G.T).max() > 0
    assert np.allclose(G[nodes:, :nodes], -G[:nodes, nodes:].T)
    assert np.allclose(np.diag(C)[nodes:], 1e-9)


def test_norton_rc_line_is_symmetric_with_the_hand_dc_gain():
    net, termination = cases.load("ref_rc_line")
    system = cases.assemble_case(net, termination)
    G, C, b, l = system.sparse("ld1:A")
    assert np.abs((G - G.T).toarray()).max() == 0
    model = pvl(ExactBackend(*system.exact("ld1:A")), 1)
    print("1 A into 50 ohm in parallel with 600 ohm and 1 Mohm in series, read across the 1 Mohm")
    through = Fraction(600) + Fraction(10**6)
    assert model.m0 == Fraction(50) * through / (50 + through) * Fraction(10**6) / through


def test_pin_loads_add_to_the_receiver():
    system = mna.assemble(one_section(), loads={"ld1:A": Fraction(5, 10**15)})
    assert system.capacitance[(1, 1)] == Fraction(105, 10**15)


def test_bad_requests_fail():
    with pytest.raises(mna.MnaError):
        mna.assemble(one_section(), loads={"ld9:A": 1e-15})
    with pytest.raises(mna.MnaError):
        mna.assemble(one_section(), source="current")
    with pytest.raises(mna.MnaError):
        mna.assemble(one_section(), source="norton")
    with pytest.raises(mna.MnaError):
        mna.assemble(one_section()).output("ld9:A")
