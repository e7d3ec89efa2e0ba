# Written library as read back

import pytest

from askew.written import WrittenError, WrittenLibrary, compact_when, read_cell

TYP = "typ_1p20V_25C"
LIBRARY = """library (one) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_x) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
      receiver_capacitance1_rise (r) {
        index_1 ("0.1, 0.3, 0.7");
        values ("0.004, 0.005, 0.0065");
      }
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "(B * !C)";
        cell_rise (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.05"); values ("0.02, 0.04", "0.03, 0.06"); }
        cell_fall (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.05"); values ("0.02, 0.04", "0.03, 0.06"); }
        rise_transition (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.05"); values ("0.02, 0.04", "0.03, 0.06"); }
        fall_transition (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.05"); values ("0.02, 0.04", "0.03, 0.06"); }
      }
    }
  }
}
"""


def test_a_written_cell_reads_back(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBRARY)
    cell = read_cell(path, TYP)
    arc = cell.arc("A", "B&!C")
    assert (cell.output, cell.max_capacitance, cell.time_unit, cell.cap_unit) == ("Y", 0.3, 1e-9, 1e-12)
    assert arc.sense == "negative_unate"

    # Off the grid in both axes, on a table whose corners all differ
    assert arc.delay("rise").at(0.2, 0.03) == pytest.approx(0.0375)

    # Receiver capacitance off the grid, in the last interval and past its end
    assert cell.receiver_capacitance("A", "rise", 0.2) == pytest.approx(0.0045)
    assert cell.receiver_capacitance("A", "rise", 0.5) == pytest.approx(0.00575)
    assert cell.receiver_capacitance("A", "rise", 0.9) == pytest.approx(0.00725)
    with pytest.raises(WrittenError, match="no receiver_capacitance2_rise"):
        cell.receiver_capacitance("A", "rise", 0.2, which=2)
    with pytest.raises(WrittenError, match="0 timing groups"):
        cell.arc("A", "")


def test_a_pins_transition_limit_is_its_max_transition_else_its_receiver_tables_end(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBRARY)
    assert read_cell(path, TYP).transition_limit("A") == pytest.approx(0.7)
    path.write_text(LIBRARY.replace("capacitance : 0.005;", "capacitance : 0.005;\n      max_transition : 2.5;", 1))
    assert read_cell(path, TYP).transition_limit("A") == pytest.approx(2.5)
    path.write_text(LIBRARY.replace("receiver_capacitance1_rise (r)", "receiver_capacitance9_rise (r)", 1))
    with pytest.raises(WrittenError, match="neither max_transition nor receiver tables"):
        read_cell(path, TYP).transition_limit("A")

    # The kit's own limit on both kinds of file
    library = WrittenLibrary()
    assert library.cell(TYP, "sg13g2_inv_2").transition_limit("A") == pytest.approx(2.5074)
    assert library.receiver(TYP, "sg13g2_dfrbpq_1", "CLK").transition_limit("CLK") == pytest.approx(2.5074)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1s";', "time_unit"),
    ("capacitance : 0.005;", "capacitance : 0.005;\n      max_transition : fast;", "max_transition is garbled"),
    ("capacitance : 0.005;", "capacitance : 0.005;\n      max_transition : 0;", "max_transition is not positive"),
    ("capacitive_load_unit (1, pf);", "", "capacitive_load_unit"),
    ("        cell_fall (t)", "        cell_bogus (t)", "0 cell_fall tables"),
    ('values ("0.004, 0.005, 0.0065")', 'values ("0.004, 0.005")', "do not match"),
    ("max_capacitance : 0.3;", "", "max_capacitance"),
    ("library (one) {", "library (one) {{", "does not parse"),
])
def test_a_garbled_file_fails(tmp_path, old, new, message):
    path = tmp_path / "x.lib"
    path.write_text(LIBRARY.replace(old, new, 1))
    with pytest.raises(WrittenError, match=message):
        read_cell(path, TYP)


def test_the_committed_library():
    library = WrittenLibrary()
    arcs = library.arcs()
    print(f"{len(arcs)} written arcs")
    assert (TYP, "sg13g2_a21oi_2", "B1", "A1&!A2") in arcs and (TYP, "sg13g2_a21oi_2", "B1", "") in arcs
    assert compact_when('"(A1 * !A2)"') == "A1&!A2" and compact_when(None) == ""
    with pytest.raises(WrittenError, match="not written"):
        library.cell(TYP, "sg13g2_nokit")
