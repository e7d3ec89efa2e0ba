# SPEF reader and writer

import re
from fractions import Fraction

import pytest

from askew import cases, spef
from askew.spef import SpefError

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT {cap_unit}
*R_UNIT {res_unit}
*L_UNIT {ind_unit}
"""

BODY = """
*NAME_MAP
*1 wire
*2 u1

*PORTS
in I

*D_NET *1 {total}

*CONN
*I *2:Z O *D sg13g2_inv_2
*I u2:A I *L 0.0067
*I u3:A I

*CAP
1 *1:1 {cap_1}
2 u2:A {cap_2}
3 *1:1 other:4 {cap_3}
4 u3:A 0

*RES
1 *2:Z *1:1 {res_1}
2 *1:1 u2:A {res_2}

*INDUC
1 *1:1 u3:A {ind_1}

*END
"""

PLAIN = dict(cap_unit="1 FF", res_unit="1 OHM", ind_unit="1 HENRY", total="8.5",
             cap_1="3", cap_2="4.5", cap_3="1", res_1="150", res_2="2500", ind_1="1e-09")
SCALED = dict(cap_unit="1 PF", res_unit="1 KOHM", ind_unit="1 UH", total="0.0085",
              cap_1="0.003", cap_2="0.0045", cap_3="0.001", res_1="0.15", res_2="2.5", ind_1="0.001")


def text(values=PLAIN, header=HEADER, body=BODY):
    return header.format(**values) + body.format(**values)


def line_of(source, fragment):
    return next(number for number, line in enumerate(source.splitlines(), start=1) if fragment in line)


def elements(net):
    return ([(e.nodes, e.value) for e in net.capacitors], [(e.nodes, e.value) for e in net.resistors],
            [(e.nodes, e.value) for e in net.inductors])


def test_small_net_in_si_units():
    parsed = spef.parse(text())
    net = parsed.net()
    assert parsed.design == "small" and parsed.ports == {"in": "I"}
    assert net.name == "wire" and net.driver == "u1:Z" and net.receivers == ["u2:A", "u3:A"]
    assert net.pins["u1:Z"].cell == "sg13g2_inv_2"
    assert net.nodes == ["u1:Z", "u2:A", "u3:A", "wire:1"]
    assert net.total == Fraction(85, 10**16)
    assert net.resistors[1].value == 2500 and net.inductors[0].value == Fraction(1, 10**9)
    print("a coupling capacitor is grounded with a factor of 1")
    assert net.capacitors[2].nodes == ("wire:1", None) and net.capacitors[2].value == Fraction(1, 10**15)
    assert net.couplings == [("wire:1", "other:4", Fraction(1, 10**15), line_of(text(), "3 *1:1 other:4"))]
    assert net.capacitance == Fraction(85, 10**16)


def test_units_scale_to_the_same_values():
    print("pF, kohm and uH read to the same SI values as fF, ohm and henry")
    plain, scaled = spef.parse(text(PLAIN)).net(), spef.parse(text(SCALED)).net()
    assert elements(plain) == elements(scaled)
    assert plain.total == scaled.total


def test_reference_cases_read():
    net = spef.read("tests/cases/ref_rc_line.spef").net()
    assert len(net.resistors) == 60 and len(net.capacitors) == 60
    assert net.capacitance == Fraction(600, 10**15) and net.receivers == ["ld1:A"]
    net = spef.read("tests/cases/ref_rlc_line.spef").net()
    assert len(net.inductors) == 20 and sum(e.value for e in net.resistors) == 40


def test_writer_reads_back():
    for name, about, net, _ in cases.cases():
        again = spef.parse(cases.spef_text(name, about, net)).net()
        assert elements(again) == elements(net)
        assert again.receivers == net.receivers and again.driver == net.driver


GARBLED = [
    ("missing unit", dict(header=HEADER.replace("*C_UNIT {cap_unit}\n", "")), "*D_NET", "*C_UNIT is missing"),
    ("bad unit", dict(values={**PLAIN, "res_unit": "1 MOHM"}), "*R_UNIT", "not one of"),
    ("unknown node", dict(body=BODY.replace("2 *1:1 u2:A", "2 *1:1 u9:A")), "2 *1:1 u9:A", "node u9:A"),
    ("negative value", dict(values={**PLAIN, "res_2": "-2500"}), "2 *1:1 u2:A", "negative"),
    ("text for a value", dict(values={**PLAIN, "cap_1": "3f"}), "1 *1:1 3f", "not a number"),
    ("no driver", dict(body=BODY.replace("*2:Z O", "*2:Z I")), "*D_NET", "has no driver"),
    ("two drivers", dict(body=BODY.replace("u3:A I\n", "u3:A O\n")), "*I u3:A O", "2 drivers"),
    ("unknown keyword", dict(body=BODY.replace("*INDUC", "*INDUCT")), "*INDUCT", "unknown keyword *INDUCT"),
    ("unreached node", dict(body=BODY.replace("1 *1:1 u3:A {ind_1}", "1 *1:1 *1:7 {ind_1}")), "*I u3:A I",
     "node u3:A is not reached"),
    ("zero resistance", dict(values={**PLAIN, "res_1": "0"}), "1 *2:Z *1:1", "zero value"),
    ("short entry", dict(body=BODY.replace("2 *1:1 u2:A {res_2}", "2 *1:1 {res_2}")), "2 *1:1 2500",
     "needs an id"),
    ("unmapped name", dict(body=BODY.replace("*D_NET *1", "*D_NET *5")), "*D_NET *5", "*5 is not in *NAME_MAP"),
    ("no end", dict(body=BODY.replace("*END", "")), None, "has no *END"),
    ("duplicate id", dict(body=BODY.replace("2 *1:1 u2:A {res_2}", "1 *1:1 u2:A {res_2}")),
     "1 *1:1 u2:A", "id 1 is used twice"),
]


@pytest.mark.parametrize("label, change, fragment, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_input_fails_with_its_line(label, change, fragment, message):
    source = text(**{"values": PLAIN, **change})
    with pytest.raises(SpefError) as caught:
        spef.parse(source, "garbled.spef")
    print(f"{label}: {caught.value}")
    assert message in str(caught.value)
    line = len(source.splitlines()) if fragment is None else line_of(source, fragment)
    assert str(caught.value).startswith(f"garbled.spef:{line}:")


def test_missing_file_fails():
    with pytest.raises(SpefError):
        spef.read("tests/cases/nosuch.spef")


def test_empty_file_fails():
    with pytest.raises(SpefError):
        spef.parse(HEADER.format(**PLAIN))


HIERARCHICAL = r"""
*D_NET _165_\/_049_ 2

*CONN
*I u1:Z O
*I u2:A I

*CAP
1 u2:A 2

*RES
1 u1:Z u2:A 100

*END

*D_NET _165_\/_050_ 3

*CONN
*I u3:Z O
*I u4:A I

*CAP
1 u4:A 3

*RES
1 u3:Z u4:A 100

*END
"""


def test_a_hierarchical_net_is_named_with_its_divider_escaped_or_plain():
    parsed = spef.parse(text(body=HIERARCHICAL), "design.spef")
    escaped, plain = parsed.net(r"_165_\/_049_"), parsed.net("_165_/_049_")
    print(f"{escaped.name} and {plain.name}, driven from {plain.driver}")
    assert escaped is plain and plain.driver == "u1:Z"
    assert parsed.net("_165_/_050_").driver == "u3:Z"
    assert cases.case_name("design.spef", r"_165_\/_049_") == cases.case_name("design.spef", "_165_/_049_")
    for name in ("_165_/_051_", r"_165_\/_051_", "_165__049_", "_165_"):
        with pytest.raises(SpefError, match=re.escape(f"no net {name}, escaped or plain")):
            parsed.net(name)


def test_a_name_that_two_nets_share_once_plain_fails():
    body = HIERARCHICAL.replace(r"_165_\/_050_", "_165_/_049_")
    parsed = spef.parse(text(body=body), "design.spef")
    assert parsed.net("_165_/_049_").driver == "u3:Z" and parsed.net(r"_165_\/_049_").driver == "u1:Z"
    with pytest.raises(SpefError, match="may be any of"):
        parsed.net(r"\_165_/_049_")
