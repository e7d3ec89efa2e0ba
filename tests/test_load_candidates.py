import numpy as np
import pytest

from askew.loads import LoadMiss, Waveform
from askew.studies import load_candidates
from askew.ceff import Thresholds
from askew.ngspice import Job
from askew.studies.ceff_split import SplitError
from askew.studies.load_candidates import (_held, net_class, pin_intervals, receiver_probed, receiver_windows,
                                           split_text, traced_pin)

PICO = 1e-12


def ramp(length, start=0.0, samples=20001, span=None):
    span = span or 2 * length
    step = span / (samples - 1)
    return Waveform(start=start, step=step, progress=np.minimum(step * np.arange(samples) / length, 1.0))


def test_pin_intervals_of_a_ramp_against_the_hand_calculation():
    found = pin_intervals(ramp(100 * PICO, start=-20 * PICO))
    # 50% at half the ramp, then 30%, 30% and 40% of it; the unequal last two catch a swapped level
    assert found == pytest.approx((30 * PICO, 30 * PICO, 30 * PICO, 40 * PICO), rel=1e-6)


def test_a_pin_that_never_reaches_90_percent_is_a_miss():
    short = Waveform(start=0.0, step=PICO, progress=np.minimum(np.arange(200) / 100, 0.85))
    with pytest.raises(LoadMiss, match="does not reach 0.9"):
        pin_intervals(short)


def test_ngspices_pin_is_put_in_the_delay_frame_of_the_input_crossing():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9])
    progress = np.array([0.0, 0.0, 1.0, 1.0])
    pin = traced_pin(time, progress, start=0.95e-9)
    assert pin.start == pytest.approx(-0.95e-9)
    assert pin.crossing(0.5) == pytest.approx(0.1e-9, rel=1e-4)


def test_a_slew_just_past_either_limit_misses():
    assert _held(104.99 * PICO, 100 * PICO) and not _held(105.01 * PICO, 100 * PICO)
    assert _held(94.99 * PICO + 0.02 * PICO, 100 * PICO) and not _held(94.99 * PICO, 100 * PICO)
    assert _held(31.99 * PICO, 30 * PICO) and not _held(32.01 * PICO, 30 * PICO)


def test_net_classes():
    assert net_class("mac8.clknet_0_clk") == "fixture nets"
    assert net_class("metal2_100um") == "100 um of Metal2"
    assert net_class("metal2_3mm") == "Metal2 lines"
    assert net_class("line_5kohm") == "resistive lines"
    assert net_class("tree_balanced_4") == "trees"


def row(group, model, through, direct, pin_model=(0.0, 1.0, 1.0, 1.0), pin_real=(0.0, 1.0, 1.0, 1.0)):
    return {"key": f"typ_1p20V_25C:sg13g2_inv_2:A/fall:0.25:{group}", "class": group, "model": model, "through": through, "direct": direct,
            "pin_model": pin_model, "pin_real": pin_real, "seconds": 0.1, "run_seconds": 0.7,
            "windows": [((11e-15, 9e-15), (10e-15, 10e-15))] * len(model)}


def test_the_split_counts_each_receiver_within_the_bound_and_the_pins_median():
    rows = [row("trees", [(0, 110 * PICO), (0, 100 * PICO)], [(0, 101 * PICO), (0, 99 * PICO)],
                [(0, 100 * PICO), (0, 100 * PICO)], pin_model=(2e-12, 1.1, 1.0, 1.0)),
            row("trees", [(0, 100 * PICO)], [(0, 120 * PICO)], [(0, 100 * PICO)], pin_model=(-1e-12, 0.9, 1.0, 1.0))]
    text = split_text(rows, [], "test")
    line = next(line for line in text.splitlines() if line.startswith("| trees | 3 |"))
    assert line.startswith("| trees | 3 | 2 | 2 |")
    pins = next(line for line in text.splitlines() if line.startswith("| trees | 2 |"))
    assert "+2.00, -1.00 to +2.00" in pins and "+10.00%, -10.00% to +10.00%" in pins
    # The same two states by their driver
    by_driver = next(line for line in text.splitlines() if line.startswith("| sg13g2_inv_2 | 2 |"))
    assert by_driver.split("|")[3:] == pins.split("|")[3:]


def test_a_row_without_its_figures_fails():
    broken = row("trees", [(0, 100 * PICO)], [(0, 100 * PICO)], [(0, 100 * PICO)])
    del broken["through"]
    with pytest.raises(KeyError):
        split_text([broken], [], "test")


def test_the_report_keeps_the_split_section_in_place(tmp_path, monkeypatch):
    monkeypatch.setattr(load_candidates, "REPORT", tmp_path / "report.md")
    (tmp_path / "report.md").write_text("# Head\n\ntext\n\n## The split of the load-slew error\n\nold\n")
    load_candidates.write_section("## The split of the load-slew error\n\nnew\n")
    assert (tmp_path / "report.md").read_text() == "# Head\n\ntext\n\n## The split of the load-slew error\n\nnew\n"


def test_the_split_sets_the_models_windows_against_the_direct_runs_charge():
    rows = [row("trees", [(0, 100 * PICO), (0, 100 * PICO)], [(0, 100 * PICO)] * 2, [(0, 100 * PICO)] * 2)]
    line = next(line for line in split_text(rows, [], "test").splitlines() if line.startswith("| trees | 2 | +10.00%"))
    assert line == "| trees | 2 | +10.00%, +10.00% to +10.00% | -10.00%, -10.00% to -10.00% |"


# (c) The receivers' charge in the direct runs

DECK = """* test
X1 A Y VDD VSS sg13g2_inv_2
X2 load1 out1 VDD VSS sg13g2_inv_2
X3 load2 out2 VDD VSS sg13g2_nand2_1
.control
tran 1p 1n
.endc
.end
"""


def test_every_receiver_takes_its_input_through_its_own_probe_in_both_decks():
    job = Job(deck="net", corner="typ", point="p", family="f", text=DECK, vectors=("time",),
              retry=Job(deck="net gear", corner="typ", point="p", family="g", text=DECK, vectors=("time",)))
    probed = receiver_probed(job, 2)
    for deck in (probed, probed.retry):
        lines = deck.text.splitlines()
        assert "X2 rin1 out1 VDD VSS sg13g2_inv_2" in lines and "vrin1 load1 rin1 0" in lines
        assert "X3 rin2 out2 VDD VSS sg13g2_nand2_1" in lines and "vrin2 load2 rin2 0" in lines
        assert lines.index("let irin2 = i(vrin2)") < lines.index(".endc")
        assert deck.vectors == ("time", "irin1", "vrin1", "irin2", "vrin2")
    with pytest.raises(SplitError, match="receiver 3"):
        receiver_probed(job, 3)


def charged(edge, first, second, vdd=1.2):
    """A receiver input ramped over 1 ns, taking first amperes below 50% of its edge and second above."""
    time = np.linspace(0.0, 1e-9, 10001)
    progress = time / 1e-9
    current = np.where(progress < 0.5, first, second)
    if edge == "rise":
        return {"vectors": {"time": time, "irin1": current, "vrin1": progress * vdd}}
    return {"vectors": {"time": time, "irin1": -current, "vrin1": (1 - progress) * vdd}}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_receivers_window_charge_against_the_hand_calculation(edge):
    # 12 uA over the 0.3 ns of 20% to 50% moves 0.36 V, so 10 fF; 6 uA above 50% gives 5 fF
    found, = receiver_windows(charged(edge, 12e-6, 6e-6), 1, 1.2, edge, Thresholds(0.2, 0.8, 0.5))
    assert found == pytest.approx((10e-15, 5e-15), rel=1e-3)
    found, = receiver_windows(charged(edge, 6e-6, 12e-6), 1, 1.2, edge, Thresholds(0.2, 0.8, 0.5))
    assert found == pytest.approx((5e-15, 10e-15), rel=1e-3)


def test_a_receiver_without_its_probe_or_its_crossing_fails():
    result = charged("rise", 12e-6, 6e-6)
    with pytest.raises(SplitError, match="no probe vector"):
        receiver_windows(result, 2, 1.2, "rise", Thresholds(0.2, 0.8, 0.5))
    result["vectors"]["vrin1"] = result["vectors"]["vrin1"] * 0.7
    with pytest.raises(SplitError, match="receiver 1's input does not cross 0.8"):
        receiver_windows(result, 1, 1.2, "rise", Thresholds(0.2, 0.8, 0.5))
