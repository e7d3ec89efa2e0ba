# Admittance moments, pi model, Elmore delays and the *R_NET writer

from fractions import Fraction

import pytest

from askew import cases, lanczos, pimodel, spef
from askew.cases import DRIVER, Builder
from askew.mna import SOURCE, assemble

from conftest import listed_miss, pending_rows


def section(near, resistance, far):
    builder = Builder(["ld1:A"])
    builder.capacitor(DRIVER, near)
    builder.resistor(DRIVER, "ld1:A", resistance)
    builder.capacitor("ld1:A", far)
    return builder.done()


def two_sections(resistance, capacitance):
    builder = Builder(["ld1:A"])
    middle = builder.node()
    builder.resistor(DRIVER, middle, resistance)
    builder.capacitor(middle, capacitance)
    builder.resistor(middle, "ld1:A", resistance)
    builder.capacitor("ld1:A", capacitance)
    return builder.done()


def three_node_tree():
    return cases.balanced_tree(2, resistance="1", capacitance="1")


def test_single_section_reduces_to_itself():
    near, resistance, far = Fraction(3, 10**15), Fraction(250), Fraction(17, 10**15)
    reduction = pimodel.reduce_net(section(near, resistance, far), {}, exact=True)
    print(reduction.pi)
    assert reduction.pi == pimodel.PiModel(near, resistance, far)
    assert reduction.elmore == {"ld1:A": resistance * far}

    drifted = pimodel.reduce_net(section(near, resistance, far), {}).pi
    for got, want in zip((drifted.near, drifted.resistance, drifted.far), (near, resistance, far)):
        assert got == pytest.approx(float(want), rel=1e-12)


def test_two_section_line_against_hand_moments():
    # Y = Yn / (1 + R Yn) with Yn = sC + sC / (1 + sRC) gives 2C, -5RC^2, 13R^2C^3
    resistance, capacitance = Fraction(3), Fraction(2)
    reduction = pimodel.reduce_net(two_sections(resistance, capacitance), {}, exact=True)
    y0, y1, y2, y3, _ = reduction.admittance
    print(reduction.admittance[:4])
    assert (y0, y1, y2, y3) == (0, 2 * capacitance, -5 * resistance * capacitance**2,
                                13 * resistance**2 * capacitance**3)
    assert reduction.elmore == {"ld1:A": 3 * resistance * capacitance}


def test_three_node_tree_exact_moments():
    model, y0 = pimodel.admittance_model(three_node_tree(), {}, exact=True, q=2)
    print(y0, model.moments(4), model.ending)
    assert [y0] + model.moments(4) == [0, 5, -33, 221, -1481]
    assert model.order == 2
    reduction = pimodel.reduce_net(three_node_tree(), {}, exact=True)
    assert reduction.pi == pimodel.PiModel(Fraction(16, 221), Fraction(48841, 35937), Fraction(1089, 221))
    assert reduction.elmore == {"ld1:A": 7, "ld2:A": 7}


def test_pvl_on_the_admittance_itself_breaks_down_at_once():
    # y0 = 0, so l^T r = 0 at the first step; hence Y(s)/s
    system = assemble(three_node_tree())
    with pytest.raises(lanczos.Breakdown) as caught:
        lanczos.reduce(system, SOURCE, 2, exact=True)
    assert caught.value.step == 1
    net, _ = cases.load("metal2_1mm")
    with pytest.raises(lanczos.Breakdown):
        lanczos.reduce(assemble(net), SOURCE, 2)


def test_float_moments_match_exact_on_the_1mm_line():
    net, _ = cases.load("metal2_1mm")
    loads = {pin: Fraction(6720, 10**18) for pin in net.receivers}
    exact = pimodel.reduce_net(net, loads, exact=True)
    drifted = pimodel.reduce_net(net, loads)
    print([float(value) for value in exact.admittance], drifted.admittance)
    # y0 is a current per volt, so it is judged against the largest conductance
    largest = max(1 / float(element.value) for element in net.resistors)
    assert exact.admittance[0] == 0 and abs(drifted.admittance[0]) < 1e-12 * largest
    for got, want in zip(drifted.admittance[1:], exact.admittance[1:]):
        assert got == pytest.approx(float(want), rel=1e-10)
    assert drifted.elmore["ld1:A"] == pytest.approx(float(exact.elmore["ld1:A"]), rel=1e-12)

    # The total capacitance is the wire's and the receiver's
    assert exact.admittance[1] == net.capacitance + loads["ld1:A"]


def test_negative_elements_are_refused():
    tau = Fraction(1)
    with pytest.raises(pimodel.InvalidPiModel, match="far C"):
        pimodel.fit(Fraction(5), Fraction(-33), Fraction(-221), tau)
    with pytest.raises(pimodel.InvalidPiModel, match="R ="):
        pimodel.fit(Fraction(5), Fraction(33), Fraction(221), tau)
    with pytest.raises(pimodel.InvalidPiModel, match="near C"):
        pimodel.fit(Fraction(4), Fraction(-33), Fraction(221), tau)
    with pytest.raises(pimodel.InvalidPiModel, match="unbounded"):
        pimodel.fit(Fraction(5), Fraction(-33), Fraction(0), tau)
    with pytest.raises(pimodel.InvalidPiModel, match="y1"):
        pimodel.fit(Fraction(0), Fraction(-33), Fraction(221), tau)


def test_reference_rlc_line_has_no_pi_model():
    net, _ = cases.load("ref_rlc_line")
    reduction = pimodel.reduce_net(net, {})
    listed_miss("reduce:ref_rlc_line", reduction.pi is None, reduction.invalid or "valid")
    assert pending_rows()["reduce:ref_rlc_line"].startswith("invalid pi model")


def test_lumped_rule_limits():
    y1, tau = Fraction(100), Fraction(7)
    limit = pimodel.LUMPED_RATIO * y1 * tau
    step = limit / 1000

    # Just inside: lumped with R = 0 and far C = 0
    inside = pimodel.fit(y1, -(limit - step), Fraction(1, 10**12), tau)
    assert inside.lumped and inside.near == y1

    # At and just past the limit: a far part, fitted from y2 and a y3 that keeps it valid
    for y2 in (-limit, -(limit + step)):
        y3 = y2 * y2 / (y1 / 2)
        model = pimodel.fit(y1, y2, y3, tau)
        assert not model.lumped and model.far == y1 / 2

    # A net without resistance
    assert pimodel.fit(y1, Fraction(0), Fraction(0), Fraction(0)).lumped


def test_lumped_net_from_a_tiny_far_part():
    near, far = Fraction(50, 10**15), Fraction(1, 10**24)
    net = section(near, Fraction(100), far)
    ratio = abs(pimodel.reduce_net(net, {}, exact=True).admittance[2]) / (
        (near + far) * pimodel.time_constant(net, {}))
    print(f"|y2| / (y1 tau) = {float(ratio):.3g}")
    assert pimodel.reduce_net(net, {}, exact=True).pi.lumped


def test_farthest_receiver_on_equal_and_unequal_delays():
    reduction = pimodel.reduce_net(three_node_tree(), {}, exact=True)
    reduction.elmore = {"ld1:A": 3, "ld2:A": 5}
    assert reduction.farthest == "ld2:A"
    reduction.elmore = {"ld1:A": 5, "ld2:A": 3}
    assert reduction.farthest == "ld1:A"


def test_written_rnet_reads_back():
    net, _ = cases.load("tree_random_5_seed2")
    loads = {pin: Fraction(672, 10**17) for pin in net.receivers}
    reduction = pimodel.reduce_net(net, loads)
    text = (spef.format_header("t", "test") + "\n"
            + spef.format_rnet(net.name, "drv:Y", "sg13g2_inv_2", reduction.pi, reduction.elmore))
    print(text)
    read = spef.parse(text).reduced[net.name]
    assert (read.driver, read.cell) == ("drv:Y", "sg13g2_inv_2")
    for got, want in ((read.near, reduction.pi.near), (read.resistance, reduction.pi.resistance),
                      (read.far, reduction.pi.far), (read.total, reduction.pi.total)):
        assert float(got) == pytest.approx(want, rel=1e-11)
    assert list(read.loads) == net.receivers
    for pin, delay in reduction.elmore.items():
        assert float(read.loads[pin]) == pytest.approx(delay, rel=1e-11)

    # The header carries all four units
    for unit in ("*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"):
        assert unit in text


RNET = """*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
*R_NET net1 30
*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 10 100 20
*LOADS
*RC ld1:A 0.002
*END
"""


@pytest.mark.parametrize("label, old, new, says", [
    ("short pi", "*C2_R1_C1 10 100 20", "*C2_R1_C1 10 100", "needs near C, R and far C"),
    ("negative", "*C2_R1_C1 10 100 20", "*C2_R1_C1 10 -100 20", "negative"),
    ("garbled", "*RC ld1:A 0.002", "*RC ld1:A 2ps", "not a number"),
    ("out of order", "*CELL sg13g2_inv_2\n*C2_R1_C1 10 100 20", "*C2_R1_C1 10 100 20\n*CELL sg13g2_inv_2",
     "in that order"),
    ("no loads", "*LOADS\n*RC ld1:A 0.002\n", "", "ends before its *LOADS"),
    ("load twice", "*RC ld1:A 0.002", "*RC ld1:A 0.002\n*RC ld1:A 0.003", "given twice"),
    ("outside", "*R_NET net1 30\n", "", "outside an *R_NET"),
    ("no end", "*END\n", "", "has no *END"),
    ("no unit", "*C_UNIT 1 FF\n", "", "*C_UNIT is missing"),
    ("pole residue", "*RC ld1:A 0.002", "*RC ld1:A 0.002 *Q 1 -1", "pole-residue"),
])
def test_garbled_rnet_fails(label, old, new, says):
    text = RNET.replace(old, new)
    assert text != RNET
    with pytest.raises(spef.SpefError) as caught:
        spef.parse(text, "bad.spef")
    print(label, caught.value)
    assert says in str(caught.value) and "bad.spef:" in str(caught.value)


def test_renamed_driver():
    net, _ = cases.load("rlc_metal2_1mm")
    renamed = spef.renamed_driver(net, "drv:Y", "sg13g2_inv_2")
    assert renamed.driver == "drv:Y" and renamed.pins["drv:Y"].cell == "sg13g2_inv_2"
    assert "drv:Z" not in renamed.nodes and len(renamed.nodes) == len(net.nodes)
    again = spef.parse(spef.format_header("t", "test") + "\n" + spef.format_dnet(renamed)).net()
    assert again.driver == "drv:Y" and again.capacitance == renamed.capacitance
