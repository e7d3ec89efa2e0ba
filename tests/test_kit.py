# Kit, corners and Liberty header

import re

import pytest

from askew.kit import Kit, KitError, parse_header


@pytest.fixture(scope="module")
def header_text(kit):
    text = kit.corner("typ_1p20V_25C").liberty.read_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.M).start()] + "}\n"


def test_corner_table(kit):
    print("the three corners of the project")
    typ = kit.corner("typ_1p20V_25C")
    assert (typ.section, typ.vdd, typ.temp) == ("mos_tt", 1.2, 25.0)
    slow = kit.corner("slow_1p08V_125C")
    assert (slow.section, slow.vdd, slow.temp) == ("mos_ss", 1.08, 125.0)
    fast = kit.corner("fast_1p32V_m40C")
    assert (fast.section, fast.vdd, fast.temp) == ("mos_ff", 1.32, -40.0)


def test_header_values(kit):
    header = kit.header("typ_1p20V_25C")
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80
    assert header.slew_derate == 1
    assert header.time_scale == 1e-9 and header.cap_scale == 1e-12
    assert header.ramp_time(0.0186, "rise") == pytest.approx(0.031)


def test_kit_grid_of_inv_2(kit):
    cell = kit.cell("typ_1p20V_25C", "sg13g2_inv_2")
    slews, loads = cell.arcs[0].grids["cell_rise"]
    assert slews[0] == 0.0186 and slews[-1] == 2.5074 and len(slews) == 7
    assert loads[0] == 0.001 and loads[-1] == 0.6 and len(loads) == 7
    assert cell.ports == ("Y", "A", "VDD", "VSS")


def test_unknown_kit_fails():
    print("kit nokit")
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_unknown_corner_fails(kit):
    with pytest.raises(KitError):
        kit.corner("typ_9p99V_25C")
    with pytest.raises(KitError):
        kit.corner("warm_1p20V_25C")


@pytest.mark.parametrize("key", ["slew_lower_threshold_pct_rise", "input_threshold_pct_fall",
                                 "slew_derate_from_library", "nom_voltage"])
def test_missing_value_fails(header_text, key):
    print(f"header without {key}")
    text = re.sub(rf"^\s*{key}\s*:.*$", "", header_text, flags=re.M)
    with pytest.raises(KitError, match=key):
        parse_header(text, "cut")


@pytest.mark.parametrize("key,value", [
    ("slew_lower_threshold_pct_rise", '"twenty"'),
    ("slew_upper_threshold_pct_fall", "180"),
    ("slew_lower_threshold_pct_fall", "85"),
    ("slew_derate_from_library", "0"),
    ("output_threshold_pct_rise", "-50"),
])
def test_garbled_value_fails(header_text, key, value):
    print(f"header with {key} : {value}")
    text = re.sub(rf"^(\s*{key}\s*:).*$", rf"\g<1> {value};", header_text, flags=re.M)
    with pytest.raises(KitError):
        parse_header(text, "cut")


def test_garbled_load_unit_fails(header_text):
    text = header_text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,furlong);")
    with pytest.raises(KitError, match="capacitive_load_unit"):
        parse_header(text, "cut")


def test_model_files_are_found(kit):
    names = {path.name for path in kit.model_files()}
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "psp103.osdi"} <= names


def test_garbled_index_grid_fails(kit):
    from askew.kit import parse_cell
    print("inv_2 whose first index_1 falls")
    text = kit.corner("typ_1p20V_25C").liberty.read_text()
    start = text.index("cell (sg13g2_inv_2)")
    body = text[start:]
    body = body.replace('index_1 ("0.0186, 0.0966,', 'index_1 ("0.0966, 0.0186,', 1)
    with pytest.raises(KitError, match="index_1"):
        parse_cell(text[:start] + body, "sg13g2_inv_2", "cut", ("Y", "A", "VDD", "VSS"), 7.2576)


def test_missing_cell_fails(kit):
    with pytest.raises(KitError, match="nocell"):
        kit.cell("typ_1p20V_25C", "sg13g2_nocell")


def test_a_name_that_is_no_cell_of_the_kit_is_refused(kit):
    kit.check_cells(["sg13g2_inv_2", "sg13g2_buf_8"])
    print("sg13g2_inv_2 is a cell, and sg13g2_inv is only the start of one's name")
    for name in ("sg13g2_nokit_1", "sg13g2_inv"):
        with pytest.raises(KitError, match=f"{name} is not a cell of the kit ihp-sg13g2"):
            kit.check_cells(["sg13g2_inv_2", name])


def test_a_relative_kit_root_is_taken_from_the_folder_that_starts(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(kit.path.parent.parent)
    found = Kit(root=kit.path.parent.name)
    monkeypatch.chdir(tmp_path)
    print(f"PDK_ROOT {kit.path.parent.name} from {kit.path.parent.parent}: {found.path}")
    assert found.path == kit.path.parent.absolute() / kit.name and found.spiceinit.is_file()


def test_metal2_from_the_tech_lef(kit):
    layer = kit.wire_layer("Metal2")
    print(layer)
    assert float(layer.resistance_per_metre) * 1e-6 == pytest.approx(0.103 / 0.2)
    assert float(layer.capacitance_per_metre) * 1e-6 == pytest.approx((1.81e-5 * 0.2 + 2 * 4.47e-5) * 1e-12)


def test_missing_or_wrong_layer_fails(kit):
    with pytest.raises(KitError, match="not found"):
        kit.wire_layer("Metal9")
    with pytest.raises(KitError, match="not a routing layer"):
        kit.wire_layer("Via1")
