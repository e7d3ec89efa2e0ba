# OpenSTA's calculators at a gate point

from fractions import Fraction

import pytest

from askew import compare, pimodel, reduced, sta
from askew.written import WrittenLibrary

TYP = "typ_1p20V_25C"
RECEIVERS = ["ld1/A"]


def point(tmp_path, case="metal2_1mm", driver="sg13g2_inv_2"):
    return reduced.prepare(case, driver, corner=TYP, out=tmp_path)


@pytest.mark.parametrize("edge, in_edge", [("rise", "fall"), ("fall", "rise")])
def test_a_point_reads_back_on_both_edges(tmp_path, edge, in_edge):
    prepared = point(tmp_path)
    script = sta.point_script(prepared.libraries, prepared.netlist, prepared.module, prepared.full_spef, "A", "Y",
                              {}, 0.25, in_edge, RECEIVERS)
    output = sta.run(script, tmp_path, "point")
    found = sta.parse_point(output, sta.CALCULATORS, "negative_unate", edge, 0, RECEIVERS)
    print({name: (figures.delay, figures.ceff) for name, figures in found.items()})

    # The dmp driver delay and slew at the pin are report_dcalc's delay and driver waveform slew of the block with
    # the output edge
    lines = output.split(f"{sta.MARK}dmp_ceff_elmore")[1].split(sta.MARK)[0].splitlines()
    arrow = "^" if edge == "rise" else "v"
    start = next(index for index, line in enumerate(lines) if line.endswith(f"-> Y {arrow}"))
    block = lines[start:start + 40]
    delay = float(next(line for line in block if line.startswith("Delay = ")).split("= ")[1])
    slew = float(next(line for line in block if line.startswith("Driver waveform slew = ")).split("= ")[1])
    elmore = found["dmp_ceff_elmore"]
    assert elmore.delay == pytest.approx(delay * 1e-9, abs=1e-15) and elmore.slew == pytest.approx(slew * 1e-9)

    # The pi model is ASKEW's reduction of the same net with the receiver at its Liberty capacitance
    library = WrittenLibrary()
    loads = {"ld1:A": Fraction(library.cell(TYP, "sg13g2_inv_2").capacitance["A"] * 1e-12)}
    mine = pimodel.reduce_net(prepared.net, loads).pi
    for got, want in zip(elmore.pi, (mine.near, mine.resistance, mine.far)):
        assert got == pytest.approx(float(want), rel=1e-4)
    assert float(mine.near) < elmore.ceff < float(mine.near + mine.far)
    assert found["arnoldi"].ceff is None and len(found["prima"].loads) == 1
    assert found["prima"].loads[0][0] > found["prima"].delay


def test_lumped_load_against_the_table(tmp_path):
    prepared = point(tmp_path)
    library = WrittenLibrary()
    cell = library.cell(TYP, "sg13g2_inv_2")
    extra = 0.05
    script = sta.point_script(prepared.libraries, prepared.netlist, prepared.module, None, "A", "Y", {}, 0.25,
                              "rise", RECEIVERS, ("dmp_ceff_elmore",), load=extra)
    found = sta.parse_point(sta.run(script, tmp_path, "lumped"), ("dmp_ceff_elmore",), "negative_unate", "fall",
                            0, RECEIVERS, parasitics=False)["dmp_ceff_elmore"]
    total = extra + cell.capacitance["A"]
    table = cell.arc("A", "").delay("fall").at(0.25, total) * 1e-9
    print(f"OpenSTA {found.delay / 1e-12:.4f} ps against the table's {table / 1e-12:.4f} ps at {total:.6f} pF")
    assert found.delay == pytest.approx(table, rel=1e-3)
    # The rising table is another figure by more than the tolerance, so a swapped edge fails
    assert cell.arc("A", "").delay("rise").at(0.25, total) * 1e-9 != pytest.approx(found.delay, rel=1e-3)


def test_the_parser_fails_with_the_line_named(tmp_path):
    prepared = point(tmp_path)
    script = sta.point_script(prepared.libraries, prepared.netlist, prepared.module, prepared.full_spef, "A", "Y",
                              {}, 0.25, "rise", RECEIVERS)
    output = sta.run(script, tmp_path, "parser")

    garbled = output.replace("Table value = ", "Table velue = ", 1)
    with pytest.raises(sta.StaError, match="line is not parsed: 'Table velue"):
        sta.parse_point(garbled, sta.CALCULATORS, "negative_unate", "fall", 0, RECEIVERS)

    missing = output.replace(f"{sta.MARK}prima", "calculation prima")
    with pytest.raises(sta.StaError):
        sta.parse_point(missing, sta.CALCULATORS, "negative_unate", "fall", 0, RECEIVERS)

    section = output.split(f"{sta.MARK}dmp_ceff_two_pole")
    without = section[0] + f"{sta.MARK}dmp_ceff_two_pole" + "\n".join(
        line for line in section[1].splitlines() if not line.startswith("Pi model")) + "\n"
    with pytest.raises(sta.StaError, match="dmp_ceff_two_pole: the negative_unate arc with a fall output prints "
                                           "no Ceff"):
        sta.parse_point(without, sta.CALCULATORS, "negative_unate", "fall", 0, RECEIVERS)


def test_an_unknown_calculator_fails(tmp_path):
    prepared = point(tmp_path)
    script = sta.point_script(prepared.libraries, prepared.netlist, prepared.module, prepared.full_spef, "A", "Y",
                              {}, 0.25, "rise", RECEIVERS, ("nokit_calculator",))
    with pytest.raises(sta.StaError, match="nokit_calculator|Error"):
        sta.run(script, tmp_path, "unknown")


def test_side_states():
    assert compare.side_state("none") == {} and compare.side_state("A2&!B1") == {"A2": 1, "B1": 0}


def test_the_block_of_an_arc_in_both_orders():
    # report_dcalc prints sg13g2_a21oi_2 B1's groups in another order than the file, and no when
    cell = WrittenLibrary().cell(TYP, "sg13g2_a21oi_2")
    same = [arc for arc in cell.arcs if arc.pin == "B1"]
    first, second = same[1], same[2]
    ceff = 0.05

    def block(arc):
        return ("negative_unate", "rise", arc.delay("rise").at(0.25, ceff), 0.1, (0.01, 0.2, 0.04, ceff))

    for order in ([first, second], [second, first]):
        blocks = [block(arc) for arc in order]
        for arc in (first, second):
            found = compare.chooser(same, arc, "rise", 0.25)(blocks)
            print(f"{[each.when for each in order]}: {arc.when} is block {found}")
            assert order[found] is arc
    assert compare.chooser(same, first, "rise", 0.25)([block(second)]) == -1


def test_an_envelope_point_ties_its_slowest_state_in_both_orders():
    print("a21oi_2 B1: the direct runs of three states; OpenSTA's netlist ties the slowest")
    slow = {"A1&!A2": 0.2100, "!A1&A2": 0.2250, "!A1&!A2": 0.1900}
    assert compare.tied_state({"state": "largest of A1&!A2, !A1&A2, !A1&!A2", "states": slow}) == "!A1&A2"
    assert compare.tied_state({"state": "largest of", "states": dict(reversed(list(slow.items())))}) == "!A1&A2"
    assert compare.tied_state({"state": "A1&!A2", "states": {"A1&!A2": 0.2}}) == "A1&!A2"


def test_an_envelope_and_the_state_it_follows_each_get_their_block_in_both_orders():
    from askew.written import Table, WrittenArc

    print("an envelope 0.1 ps above its state: the state's printed block lies nearer to the envelope's table")

    def arc(when, value):
        table = Table([0.1, 1.0], [0.01, 0.1], [[value, value], [value, value]])
        return WrittenArc(pin="B1", when=when, sense="negative_unate", tables={"cell_rise": table})

    envelope, state = arc("", 0.1000), arc("A1&!A2", 0.0999)
    same = [envelope, state]

    def block(delay):
        return ("negative_unate", "rise", delay, 0.1, (0.01, 0.2, 0.04, 0.05))

    for blocks in ([block(0.1000), block(0.09996)], [block(0.09996), block(0.1000)]):
        found = {name: compare.chooser(same, each, "rise", 0.25)(blocks) for name, each in
                 (("envelope", envelope), ("state", state))}
        print(f"  blocks {[each[2] for each in blocks]}: {found}")
        assert blocks[found["envelope"]][2] == 0.1000 and blocks[found["state"]][2] == 0.09996


def test_the_fixture_section_takes_only_fixture_points_in_both_orders():
    print("two points, one on a fixture net: the fixture section holds that one alone")

    def record(case, ceff, delay):
        key = f"{TYP}:sg13g2_inv_2:A/rise:0.25:{case}"
        return {"key": key, "point": {"driver": "sg13g2_inv_2", "corner": TYP, "edge": "rise"},
                "model": {"ceff": ceff * 1e-15, "delay": delay * 1e-9, "loads": [{"delay": 0.2e-9, "slew": 0.1e-9}]},
                "direct": {"delay": 0.1, "equivalent": 10e-15, "loads": [(0.2, 0.1)]}}

    figures = {"dmp_ceff_elmore": {"delay": 0.12e-9, "loads": [(0.24e-9, 0.1e-9)], "ceff": 12.5e-15}}
    results = [(record("mac8.clknet_0_clk", 10.2, 0.101), figures, None), (record("metal2_1mm", 11.0, 0.13), {}, None)]
    for order in (results, results[::-1]):
        text = compare.report_text({"command": "askew gate ceff loads", "commit": "abc"}, order, [], "askew compare",
                                   "def")
        section = text.split("## Fixture nets")[1]
        print(section)
        assert f"| {TYP} | Ceff | +2.00%, +2.00% | +25.00%, +25.00% | none | none | none |" in section
        assert f"| {TYP} | driver delay | +1.00%, +1.00% | +20.00%, +20.00% | none | none | none |" in section


def test_a_point_without_askews_driver_delay_keeps_its_loads_and_the_calculators_figures():
    record = {"key": f"{TYP}:sg13g2_inv_2:A/rise:0.25:metal2_1mm",
              "point": {"driver": "sg13g2_inv_2", "corner": TYP, "edge": "rise"},
              "model": {"ceff": 10e-15, "delay": None, "loads": [{"delay": 0.21e-9, "slew": 0.1e-9}]},
              "direct": {"delay": 0.1, "equivalent": 10e-15, "loads": [(0.2, 0.1)]}}
    figures = {"dmp_ceff_elmore": {"delay": 0.12e-9, "loads": [(0.24e-9, 0.1e-9)]}}
    table, closer = compare.summarise([(record, figures, None)])
    group = ("sg13g2_inv_2", TYP, "rise")
    assert group + ("driver delay", "ASKEW") not in table
    assert table[group + ("driver delay", "dmp_ceff_elmore")][0][1] == pytest.approx(0.2)
    assert ("driver delay", "dmp_ceff_elmore") not in closer and closer[("load delay", "dmp_ceff_elmore")] == [1, 1]
