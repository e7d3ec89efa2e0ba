# Arc rows of the pending list against a characterisation run

import json

import pytest

from askew import pending
from askew.report import characterisation_report

LIMITS = {"pct": 1.0, "abs_ps": 0.5, "halvings": 5}


def summary(ratios_rise=(), ratios_fall=()):
    def table(ratios):
        cells = [{"cell": [0.1, 0.2, 0.001 * (n + 1), 0.001 * (n + 2)], "ratio": ratio}
                 for n, ratio in enumerate(ratios)]
        return {"grid": [9, 12], "kit_grid": [7, 7], "checks": 100, "unresolved": cells}

    return {"command": "askew characterise", "commit": "abc", "corner": "typ_1p20V_25C", "ngspice": "45",
            "limits": LIMITS, "previous": None, "runs": [],
            "cells": {"sg13g2_inv_2": {"points": 500, "tables": {"A rise": table(ratios_rise),
                                                                   "A fall": table(ratios_fall)}}}}


KEY = "arc:typ_1p20V_25C:sg13g2_inv_2:A"


def row(data, key=KEY):
    return pending.arc_reason(*pending.arc_misses(data)[key], LIMITS)


def test_rows_that_match_pass():
    data = summary(ratios_rise=(1.2, 1.5))
    rows = {KEY: row(data), "part:other": "not built"}
    print(rows)
    assert pending.check_arcs(data, rows) == []
    assert "left out of the written library: 2 cells of its rise tables at loads 0.001 to 0.003 pF" in rows[KEY]
    assert "1% or 0.5 ps centre check after five halvings (worst 1.50 times" in rows[KEY]


def test_both_edges_make_one_row():
    data = summary(ratios_rise=(1.2,), ratios_fall=(1.1, 1.3))
    print(row(data))
    assert list(pending.arc_misses(data)) == [KEY]
    assert "3 cells of its fall and rise tables at loads 0.001 to 0.003 pF" in row(data)


def test_worst_in_both_orders():
    for ratios in ((1.2, 1.5), (1.5, 1.2)):
        count, worst, _, edges = pending.arc_misses(summary(ratios_fall=ratios))[KEY]
        assert (count, worst, edges) == (2, 1.5, ["fall"])
    for rise, fall in (((1.5,), (1.2,)), ((1.2,), (1.5,))):
        assert pending.arc_misses(summary(ratios_rise=rise, ratios_fall=fall))[KEY][1] == 1.5


def test_missing_stale_wrong_and_grid_rows_fail():
    data = summary(ratios_rise=(1.2,))
    missing = pending.check_arcs(data, {})
    stale = pending.check_arcs(summary(), {KEY: row(data)})
    wrong = pending.check_arcs(data, {KEY: row(summary(ratios_rise=(1.3,)))})
    grid = pending.check_arcs(data, {KEY: row(data), "grid:typ_1p20V_25C:sg13g2_inv_2:A/rise": "old text"})
    print(missing, stale, wrong, grid, sep="\n")
    assert len(missing) == 1 and "has no row" in missing[0]
    assert len(stale) == 1 and "remove it" in stale[0]
    assert len(wrong) == 1 and "where the run says" in wrong[0]
    assert len(grid) == 1 and "is a grid row" in grid[0]

    # A row of a cell that this run did not characterise is left alone
    assert pending.check_arcs(summary(), {"arc:typ_1p20V_25C:sg13g2_nor3_1:A": "not this run"}) == []


def test_garbled_or_missing_inputs_fail(tmp_path):
    data = summary(ratios_rise=(1.2,))
    del data["cells"]["sg13g2_inv_2"]["tables"]["A rise"]["unresolved"][0]["ratio"]
    with pytest.raises(pending.PendingError, match="garbled"):
        pending.check_arcs(data, {})
    with pytest.raises(pending.PendingError, match="missing"):
        pending.main_arcs(tmp_path / "none.json", tmp_path / "pending")
    (tmp_path / "run.json").write_text("{not json")
    (tmp_path / "pending").write_text("part:x  reason\n")
    with pytest.raises(pending.PendingError, match="does not parse"):
        pending.main_arcs(tmp_path / "run.json", tmp_path / "pending")
    (tmp_path / "pending").write_text("part:x\n")
    with pytest.raises(pending.PendingError, match="no reason"):
        pending.read_rows(tmp_path / "pending")


def test_main_arcs_exit_codes(tmp_path):
    data = summary(ratios_rise=(1.2,))
    (tmp_path / "run.json").write_text(json.dumps(data))
    (tmp_path / "pending").write_text(f"{KEY}  {row(data)}\n")
    assert pending.main_arcs(tmp_path / "run.json", tmp_path / "pending") == 0
    (tmp_path / "pending").write_text("part:x  reason\n")
    assert pending.main_arcs(tmp_path / "run.json", tmp_path / "pending") == 1


def test_report_sets_the_earlier_grid_beside():
    data = summary(ratios_rise=(1.2, 1.5))
    data["runs"] = [{"simulated": 10, "cache_hits": 0, "loads": 2, "workers": 2, "wall_seconds": 5.0,
                     "sim_seconds": 9.0, "limits": LIMITS}]
    data["previous"] = {"commit": "old", "limits": None,
                        "grids": {"sg13g2_inv_2": {"A rise": [8, 9], "A fall": [7, 7]}}}
    bench = {"command": "askew bench", "commit": "abc", "cell": "sg13g2_inv_2", "corner": "typ_1p20V_25C",
             "open_s": 0.01, "rows": [{"session_s": 0.05, "batch_s": 0.25, "delay_session": 1.0,
                                       "delay_batch": 1.0}],
             "usage": {"threads": 1, "cpu": 1.0, "wall": 2.0}}
    text = characterisation_report([data], bench)
    print(text)
    assert "| sg13g2_inv_2 | A rise | 7 x 7 | 9 x 12 | 108 | 59 | 8 x 9 | 36 | 100 | 2, worst 1.50" in text
    assert "| sg13g2_inv_2 | A fall | 7 x 7 | 9 x 12 | 108 | 59 | 7 x 7 | 59 | 100 | 0 |" in text
    assert "| typ_1p20V_25C | sg13g2_inv_2 | 500 | not recorded | not recorded |" in text
    assert "1% or 0.5 ps, 5 halvings" in text


def test_committed_summaries_match_the_pending_list():
    from pathlib import Path

    summaries = sorted(Path("reports").glob("characterisation_*.json"))
    print(f"{len(summaries)} committed run summaries")
    assert len(summaries) == 3
    assert pending.main_arcs(summaries) == 0
