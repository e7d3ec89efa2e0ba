# OpenSTA reads of the written SPEF and the pi model read-back

from dataclasses import replace
from pathlib import Path

import pytest

from askew import cases, reduced, spef, sta
from askew.pimodel import PiModel

from conftest import listed_miss

CASES = sorted(path.stem for path in cases.FOLDER.glob("*.spef"))
DRIVERS = ["sg13g2_buf_8", "sg13g2_inv_2", "sg13g2_a21oi_2", "sg13g2_nor3_1", "sg13g2_mux2_2", "sg13g2_xnor2_1"]


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    out = tmp_path_factory.mktemp("out")
    return {(case, driver): reduced.prepare(case, driver, out=out) for case in CASES for driver in DRIVERS}


def test_netlist_of_a_tree(prepared):
    text = prepared[("tree_random_5_seed2", "sg13g2_buf_8")].netlist.read_text()
    print(text)
    assert "module tree_random_5_seed2 (in_A, out_1, out_2, out_3, out_4, out_5);" in text
    assert "  sg13g2_buf_8 drv (.A(in_A), .X(net1));" in text
    assert "  sg13g2_inv_2 ld5 (.A(net1), .Y(out_5));" in text


def test_driver_pin_takes_the_output_name(prepared):
    for driver, pin in (("sg13g2_inv_2", "drv:Y"), ("sg13g2_buf_8", "drv:X")):
        case = prepared[("metal2_1mm", driver)]
        assert case.net.driver == pin
        assert f"*DRIVER {pin}" in case.reduced_spef.read_text()
        assert f"*I {pin} O *D {driver}" in case.full_spef.read_text()


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("driver", DRIVERS)
def test_opensta_reads_every_written_spef(prepared, case, driver):
    item = prepared[(case, driver)]
    read = reduced.check(item)
    if read is None:
        print(f"{case}: no pi model ({item.reduction.invalid}), so only the *D_NET was read")
        assert item.reduction.pi is None
        return
    print(f"{case} {driver}: OpenSTA read C2={read.printed[0]} Rpi={read.printed[1]} C1={read.printed[2]}")


def test_pi_read_back_on_the_2kohm_line(prepared):
    item = prepared[("line_2kohm", "sg13g2_inv_2")]
    read = reduced.check(item)
    print(f"written {item.reduction.pi}, read {read.printed}")
    # The near C is the smaller one on a resistive line, which a swap would show
    assert item.reduction.pi.near < item.reduction.pi.far / 2


def test_pi_read_back_on_the_1mm_line(prepared):
    item = prepared[("metal2_1mm", "sg13g2_inv_2")]
    read = reduced.check(item)
    print(f"written {item.reduction.pi}, read {read.printed}")
    assert read.resistance == pytest.approx(float(item.reduction.pi.resistance), rel=1e-5)


def test_opensta_reduction_of_the_full_net_agrees(prepared):
    # OpenSTA reduces the *D_NET itself by another method, so its pi model is a second computation of ASKEW's
    item = prepared[("metal2_1mm", "sg13g2_inv_2")]
    read = sta.pi_readback(item.folder / "sta", item.libraries, item.netlist, item.module, item.full_spef,
                           item.driver, name="pi_full")
    pi = item.reduction.pi
    print(f"ASKEW {pi}, OpenSTA {read.printed}")
    for got, want in ((read.near, pi.near), (read.resistance, pi.resistance), (read.far, pi.far)):
        assert got == pytest.approx(float(want), rel=1e-4)


def test_opensta_drops_the_inductive_full_net(prepared):
    item = prepared[("rlc_metal2_1mm", "sg13g2_inv_2")]
    try:
        sta.pi_readback(item.folder / "sta", item.libraries, item.netlist, item.module, item.full_spef,
                        item.driver, name="pi_full")
        missed = False
    except sta.StaError as error:
        missed = "0 of 1 rising arcs" in str(error)
        if not missed:
            raise
    text = (item.folder / "sta" / "pi_full.log").read_text()
    listed_miss("find:opensta_induc", missed, "report_dcalc on the *D_NET with *INDUC prints no pi model"
                f" and loads drv/Y with {'only the pin capacitance' if 'net_capacitance = 0.006721' in text else '?'}")


# Comparison of a read-back

def readback(near, resistance, far, digits=6):
    units = {"time": 1e-9, "capacitance": 1e-12, "resistance": 1e3}
    return sta.PiReadBack(near=near, resistance=resistance, far=far, ceff=near, printed=(), units=units,
                          digits=digits)


def test_compare_pi_within_rounding():
    written = PiModel(near=17.8747e-15, resistance=1025.76025, far=88.8452e-15)
    sta.compare_pi(written, readback(17.875e-15, 1025.760e0, 88.845e-15))
    # Just past half the last digit and a 32-bit rounding, on one element at a time
    def past(value, unit):
        return 1.01 * (0.5e-6 + sta.FLOAT32_EPSILON * value / unit) * unit

    for changed in (dict(near=written.near + past(written.near, 1e-12)),
                    dict(far=written.far - past(written.far, 1e-12)),
                    dict(resistance=written.resistance + past(written.resistance, 1e3))):
        values = dict(near=written.near, resistance=written.resistance, far=written.far) | changed
        with pytest.raises(sta.ReadBackError):
            sta.compare_pi(written, readback(**values))
        print(f"caught {changed}")


def test_compare_pi_catches_swaps_and_units():
    written = PiModel(near=17.8747e-15, resistance=1025.76, far=88.8452e-15)
    with pytest.raises(sta.ReadBackError, match="C2"):
        sta.compare_pi(written, readback(written.far, written.resistance, written.near))
    with pytest.raises(sta.ReadBackError, match="Rpi"):
        sta.compare_pi(written, readback(written.near, written.resistance / 1000, written.far))


# Parser of report_dcalc

DCALC = """ time 1ns
 capacitance 1pF
 resistance 1kohm
A ^ -> Y v
Delay = 0.049512
A v -> Y ^
Pi model C2=0.020000 Rpi=0.500000 C1=0.080000, Ceff=0.082045
Delay = 0.164611
"""


def test_parse_pi():
    read = sta.parse_pi(DCALC, 6)
    assert read.near == pytest.approx(20e-15) and read.resistance == pytest.approx(500)
    assert read.far == pytest.approx(80e-15) and read.ceff == pytest.approx(82.045e-15)


@pytest.mark.parametrize("label, old, new, says", [
    ("no units", " capacitance 1pF\n", "", "printed no capacitance"),
    ("no rising arc", "A v -> Y ^", "A v -> Y v", "no arc with a rising output"),
    ("no pi line", "Pi model C2=0.020000 Rpi=0.500000 C1=0.080000, Ceff=0.082045\n", "", "0 of 1"),
    ("garbled", "Rpi=0.500000", "Rpi=0.5x0000", "garbled"),
    ("two models", "Delay = 0.164611\n", "Delay = 0.164611\nA v -> Y ^\n"
     "Pi model C2=0.030000 Rpi=0.500000 C1=0.070000, Ceff=0.082045\n", "2 different pi models"),
])
def test_parse_pi_fails(label, old, new, says):
    text = DCALC.replace(old, new)
    assert text != DCALC
    with pytest.raises(sta.StaError) as caught:
        sta.parse_pi(text, 6)
    print(label, caught.value)
    assert says in str(caught.value)


def test_sta_warning_fails(prepared, tmp_path):
    item = prepared[("metal2_100um", "sg13g2_inv_2")]
    bad = tmp_path / "bad.spef"
    bad.write_text(item.full_spef.read_text().replace("drv:Y", "drv:Q"))
    with pytest.raises(sta.StaError, match="Warning"):
        sta.read_check(tmp_path, item.libraries, item.netlist, item.module, bad)


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sta, "STA", "nosta")
    with pytest.raises(sta.StaError, match="not on the PATH"):
        sta.run("exit\n", tmp_path, "none")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(reduced.ReducedError, match="nocell"):
        reduced.prepare("metal2_100um", "nocell", out=tmp_path)


def test_opensta_reads_every_state_file_with_no_warning(tmp_path):
    from pathlib import Path

    files = sorted(Path("libs").glob("*/states/*.lib"))
    print(f"{len(files)} files of side-state tables: {', '.join(str(path) for path in files)}")
    assert len(files) == 6
    script = "".join(f"read_liberty {path.resolve()}\n" for path in files) + "exit\n"
    sta.run(script, tmp_path, "states")


def test_instance_names_of_a_spef_become_verilog_identifiers():
    # Plain names stay; a name with the SPEF's escapes becomes an escaped identifier without them
    assert sta.verilog_name("clkload3") == "clkload3"
    assert sta.verilog_name("_1036_") == "_1036_"
    assert sta.verilog_name(r"b_q\[0\]\$_DFF_PN0_") == "\\b_q[0]$_DFF_PN0_ "
    assert sta.verilog_name(r"a\/b") == "\\a/b "
    assert sta.unescaped(r"acc\[8\]\$_DFF_PN0_/CLK") == "acc[8]$_DFF_PN0_/CLK"
