# Error histograms and the misses list

import json

import pytest

from askew import histograms
from askew.gate import ReportError

TYP = "typ_1p20V_25C"


def gate(name, entries, misses=(), claims=(), nets=None):
    return {"command": f"askew gate {name}", "commit": "abc", "gate": name, "points": [],
            "entries": [{"kind": kind, "driver": driver, "corner": TYP, "edge": "rise", "key": key, "ratio": ratio}
                        for kind, driver, key, ratio in entries],
            "misses": [{"key": key, "kind": kind, "ratio": ratio, "reason": reason}
                       for key, kind, ratio, reason in misses],
            "claims": [{"key": key, "kind": kind, "corner": TYP, "held": reason is None, "reason": reason}
                       for key, kind, reason in claims],
            "nets": nets or {}}


def test_histogram_bins():
    counts = histograms.histogram([-12.0, -10.0, -0.5, 0.0, 0.5, 4.99, 5.0, 10.0, 30.0])
    labels = histograms.bin_labels()
    print(list(zip(labels, counts)))
    assert len(counts) == len(labels) == 12
    assert counts[0] == 1 and counts[1] == 1 and counts[5] == 1 and counts[6] == 2 and counts[9] == 1
    assert counts[10] == 1 and counts[11] == 2 and sum(counts) == 9


def test_report_from_known_errors_in_both_orders():
    first = [("load slew", "sg13g2_inv_2", "a", -0.062), ("load slew", "sg13g2_inv_2", "b", 0.041),
             ("load slew", "sg13g2_inv_2", "c", 0.01)]
    left = f"drive:load_slew:{TYP}:sg13g2_inv_2:A/rise"
    stated = "load slew of ld1:A -6.20% at 0.25 ns into metal2_1mm (75.20 ps against 80.17 ps in the direct run)"
    for entries in (first, first[::-1]):
        loads = gate("loads", entries, [(f"{TYP}:sg13g2_inv_2:A/rise:0.25:metal2_1mm", "load_slew", -0.062, stated)],
                     [(left, "load_slew", f"{stated}; 1 of 6 points miss"),
                      (f"drive:load_delay:{TYP}:sg13g2_inv_2:A/rise", "load_delay", None)],
                     {"tree_balanced_8": {"rule": "order", "detail": "not converged", "point": "x"}})
        ceff = gate("ceff", [("Ceff", "sg13g2_inv_2", "a", 0.02), ("Ceff", "sg13g2_inv_2", "b", -0.03)],
                    claims=[(f"drive:ceff:{TYP}:sg13g2_inv_2:A/rise", "ceff", None)])
        text = histograms.corner_report(TYP, ceff, loads, "def")
        print(text)
        assert "| sg13g2_inv_2 | -0.50%, -3.00% | none | none | +1.00%, -6.20% |" in text
        assert "| below -10% | 0 | 0 | 0 | 0 |" in text and "| -10% to -5% | 0 | 0 | 0 | 1 |" in text
        assert "| load slew | 1 | 0 | 1 |" in text and "| Ceff | 1 | 1 | 0 |" in text
        assert "| load delay | 1 | 1 | 0 |" in text and "| driver delay | 0 | 0 | 0 |" in text
        assert f"| {left} | {stated}; 1 of 6 points miss |" in text
        assert f"| {TYP}:sg13g2_inv_2:A/rise:0.25:metal2_1mm | load slew | {stated} |" in text
    printed = histograms.misses_text([ceff, loads]).splitlines()
    print(printed)
    assert printed[0] == f"{left}  {stated}; 1 of 6 points miss"
    assert printed[1] == "reduce:tree_balanced_8  order: not converged"
    assert printed[-1] == "1 claims left out, 1 nets refused, 1 figures at points that miss"


def test_a_missing_or_garbled_gate_result_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        histograms.read_gate(tmp_path / "loads.json")
    path = tmp_path / "loads.json"
    path.write_text("{\"command\": \"askew gate loads\", \"points\": [")
    with pytest.raises(ReportError, match="garbled"):
        histograms.read_gate(path)
    path.write_text(json.dumps({"command": "askew gate loads", "commit": "abc", "points": [], "misses": [],
                                "entries": [], "nets": {}}))
    with pytest.raises(ReportError, match="garbled"):
        histograms.read_gate(path)


def test_the_fixture_section_counts_only_fixture_nets_in_both_orders():
    on_fixture = f"{TYP}:sg13g2_inv_2:A/rise:0.25:mac8.clknet_0_clk"
    entries = [("load slew", "sg13g2_inv_2", f"{on_fixture}", -0.08), ("load slew", "sg13g2_inv_2", f"{on_fixture}", 0.02),
               ("load slew", "sg13g2_inv_2", f"{TYP}:sg13g2_inv_2:A/rise:0.25:metal2_1mm", -0.30)]
    stated = "load slew of x:A -8.00% at 0.25 ns into mac8.clknet_0_clk (92.00 ps against 100.00 ps in the direct run)"
    for order in (entries, entries[::-1]):
        loads = gate("loads", order, [(on_fixture, "load_slew", -0.08, stated)],
                     [(f"drive:load_slew:{TYP}:sg13g2_inv_2:A/rise", "load_slew", f"{stated}; 1 of 7 points miss")])
        text = histograms.corner_report(TYP, gate("ceff", []), loads, "def")
        section = text.split("## Fixture nets")[1].split("## Claims")[0]
        print(section)
        assert "Points on nets of the routed fixture: 1 judged." in section
        assert "1 of the claims left out at this corner have their worst point on a fixture net." in section
        assert "| load slew | 2 | -3.00%, -8.00% | 1 |" in section and "| Ceff | 0 | none | 0 |" in section


def test_the_fixture_section_counts_each_point_once_and_two_nets_at_one_slew_as_two():
    first, second = (f"{TYP}:sg13g2_nand2_1:A/rise:0.25:mac8._0001_", f"{TYP}:sg13g2_nand2_1:A/rise:0.25:mac8._0002_")
    entries = [("Ceff", "sg13g2_nand2_1", first, 0.01), ("Ceff", "sg13g2_nand2_1", second, 0.02),
               ("load slew", "sg13g2_nand2_1", first, 0.03), ("load slew", "sg13g2_nand2_1", first, 0.04)]
    text = histograms.corner_report(TYP, gate("ceff", entries), gate("loads", []), "def")
    assert "Points on nets of the routed fixture: 2 judged." in text.split("## Fixture nets")[1]
