"""Tests of the kit views."""

import os
import re
from pathlib import Path

import pytest

from urma import kit
from urma.kit import (KIT, KitError, kit_paths, read_cell_views, read_lef_areas,
                      read_liberty_header)

CASES = Path(__file__).parent / "cases" / "kit"
OTHER = CASES / "header_other.lib"
BOTH = CASES / "header_and_cells.lib"

REQUIRED = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit", "nom_process", "nom_temperature",
    "nom_voltage", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def edited(tmp_path, source, old, new, name="edited.lib"):
    """A copy of source with one occurrence of old replaced."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {source.name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# Kit paths

def test_kit_paths_find_every_view():
    paths = kit_paths()
    assert paths.root.name == KIT
    assert paths.liberty.name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    for path in (paths.liberty, paths.spice, paths.lef, paths.verilog, paths.spiceinit):
        assert path.is_file(), path
    assert (paths.models / "cornerMOSlv.lib").is_file()


def test_kit_paths_reject_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_paths("nokit")


def test_kit_paths_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="^PDK_ROOT is not set, so the kit cannot be found$"):
        kit_paths()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="^PDK_ROOT is set but empty, so the kit cannot be found$"):
        kit_paths()

    # a blank value is set and not empty: it names a folder, which is not there
    monkeypatch.setenv("PDK_ROOT", " ")
    with pytest.raises(KitError, match="kit folder not found"):
        kit_paths()


def test_kit_paths_reject_missing_liberty():
    with pytest.raises(KitError, match="sg13g2_stdcell_typ_0p00V_25C.lib"):
        kit_paths(liberty="sg13g2_stdcell_typ_0p00V_25C")


def fake_kit(root):
    kit = root / KIT
    stdcell = kit / "libs.ref" / "sg13g2_stdcell"
    files = [
        stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        stdcell / "spice" / "sg13g2_stdcell.spice",
        stdcell / "lef" / "sg13g2_stdcell.lef",
        stdcell / "verilog" / "sg13g2_stdcell.v",
        kit / "libs.tech" / "ngspice" / ".spiceinit",
    ]
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    (kit / "libs.tech" / "ngspice" / "models").mkdir()
    return files


def test_kit_paths_accept_complete_tree(tmp_path):
    fake_kit(tmp_path)
    paths = kit_paths(pdk_root=tmp_path)
    assert paths.root == tmp_path / KIT


@pytest.mark.parametrize("index", range(6))
def test_kit_paths_reject_missing_view(tmp_path, index):
    files = fake_kit(tmp_path)
    if index < len(files):
        missing = files[index]
        missing.unlink()
    else:
        missing = tmp_path / KIT / "libs.tech" / "ngspice" / "models"
        missing.rmdir()
    with pytest.raises(KitError, match=re.escape(missing.name)):
        kit_paths(pdk_root=tmp_path)


def test_kit_paths_reject_empty_root(tmp_path):
    with pytest.raises(KitError, match="kit folder not found"):
        kit_paths(pdk_root=tmp_path)


# Kit header

def test_kit_header_facts():
    header = read_liberty_header(kit_paths().liberty)
    assert header.name == "sg13g2_stdcell_typ_1p20V_25C"
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80
    assert header.slew_derate_from_library == 1
    assert header.time_unit == "1ns"
    assert header.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.cap_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.delay_template == "TIMING_DELAY_7x7ds1"
    assert len(header.slew_index) == 7 and len(header.load_index) == 7
    assert header.slew_index[0] == 0.0186 and header.slew_index[-1] == 2.5074
    assert header.load_index[0] == 0.001 and header.load_index[-1] == 0.3
    assert header.nom_voltage == 1.2 and header.nom_temperature == 25


def test_other_header_values_are_read():
    header = read_liberty_header(OTHER)
    assert header.name == "urma_test_header"
    assert header.time_unit == "1ps"
    assert header.time_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.cap_scale == pytest.approx(1e-15, rel=1e-12)
    assert header.voltage_scale == pytest.approx(1e-3, rel=1e-12)
    assert header.current_scale == pytest.approx(1e-3, rel=1e-12)
    assert header.leakage_scale == pytest.approx(1e-9, rel=1e-12)
    assert header.pulling_resistance_unit == "1ohm"
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (2, 85, 1.08)
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (55, 45)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (60, 40)
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (30, 70)
    assert (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) == (10, 90)
    # the attribute after the first cell group is not part of the header
    assert header.slew_derate_from_library == 0.5
    assert header.delay_template == "delay_3x4"
    assert header.slew_index == (5, 20, 80)
    assert header.load_index == (0.5, 2, 8, 32)


@pytest.mark.parametrize("unit, attribute, scale", [
    ('time_unit : "1us"', "time_scale", 1e-6),
    ('time_unit : "10ps"', "time_scale", 1e-11),
    ('time_unit : 1ns', "time_scale", 1e-9),
    ('leakage_power_unit : "1pW"', "leakage_scale", 1e-12),
    ('leakage_power_unit : "1uW"', "leakage_scale", 1e-6),
    ('leakage_power_unit : "1mW"', "leakage_scale", 1e-3),
    ('leakage_power_unit : "1W"', "leakage_scale", 1.0),
    ('voltage_unit : "1V"', "voltage_scale", 1.0),
    ('current_unit : "1uA"', "current_scale", 1e-6),
    ('current_unit : "1nA"', "current_scale", 1e-9),
])
def test_unit_scales(tmp_path, unit, attribute, scale):
    name = unit.split(" :")[0]
    old = next(line.strip() for line in OTHER.read_text().splitlines()
               if line.strip().startswith(name + " :"))
    header = read_liberty_header(edited(tmp_path, OTHER, old, unit + ";"))
    assert getattr(header, attribute) == pytest.approx(scale, rel=1e-12)


def test_picofarad_load_unit(tmp_path):
    path = edited(tmp_path, OTHER, "capacitive_load_unit (1,ff);",
                  'capacitive_load_unit (1, "pf");')
    assert read_liberty_header(path).cap_scale == pytest.approx(1e-12, rel=1e-12)


def test_missing_attribute_case():
    with pytest.raises(KitError, match="header_missing_attribute.lib.*output_threshold_pct_fall"):
        read_liberty_header(CASES / "header_missing_attribute.lib")


def test_garbled_number_case():
    with pytest.raises(KitError, match="header_garbled_number.lib.*nom_voltage '1.0.8'"):
        read_liberty_header(CASES / "header_garbled_number.lib")


def test_unknown_time_unit_case():
    with pytest.raises(KitError, match="header_unknown_time_unit.lib.*time_unit '1fs'"):
        read_liberty_header(CASES / "header_unknown_time_unit.lib")


def test_missing_template_case():
    with pytest.raises(KitError, match="header_no_template.lib.*no lu_table_template"):
        read_liberty_header(CASES / "header_no_template.lib")


@pytest.mark.parametrize("attribute", REQUIRED)
def test_every_attribute_is_required(tmp_path, attribute):
    text = OTHER.read_text()
    line = re.search(rf"^ *{attribute} *[:(].*\n", text, re.M)
    path = tmp_path / "missing.lib"
    path.write_text(text[:line.start()] + text[line.end():])
    with pytest.raises(KitError, match=f"missing.lib.*{attribute}"):
        read_liberty_header(path)


@pytest.mark.parametrize("old, new, message", [
    ('voltage_unit : "1mV";', 'voltage_unit : "1kV";', "voltage_unit '1kV'"),
    ('current_unit : "1mA";', 'current_unit : "1pA";', "current_unit '1pA'"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1fW";', "leakage_power_unit '1fW'"),
    ('pulling_resistance_unit : "1ohm";', 'pulling_resistance_unit : "1Mohm";',
     "pulling_resistance_unit '1Mohm'"),
    ('time_unit : "1ps";', 'time_unit : "0ps";', "time_unit '0ps'"),
    ('time_unit : "1ps";', 'time_unit : "ps";', "time_unit 'ps'"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,nf);", r"\(1.0, nf\)"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (0,ff);", r"\(0.0, ff\)"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (ff);", "capacitive_load_unit"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (x,ff);", "capacitive_load_unit 'x'"),
    ("nom_temperature : 85;", "nom_temperature : ;", "nom_temperature ''"),
    ("nom_process : 2;", "nom_process : nan;", "nom_process 'nan'"),
    ('index_1 ("5, 20, \\\n              80");', 'index_1 ("5, 20, 20");',
     "delay_3x4 index_1 is not strictly increasing"),
    ('index_2 ("0.5, 2, 8, 32");', 'index_2 ("0.5, 2, 0.4, 32");',
     "delay_3x4 index_2 is not strictly increasing"),
    ('index_2 ("0.5, 2, 8, 32");', 'index_2 ("0.5, 2, 8e, 32");', "delay_3x4 index_2 '8e'"),
    ('index_2 ("0.5, 2, 8, 32");', 'index_2 ("");', "delay_3x4 index_2 is empty"),
    ('index_2 ("0.5, 2, 8, 32");', "", "delay_3x4 has no index_2"),
    ("nom_voltage : 1.08;", "nom_voltage : 1.08;\n  nom_voltage : 1.1;",
     "nom_voltage is given twice"),
    ("time_unit : \"1ps\";", "time_unit (1ps);", "time_unit is not a simple attribute"),
])
def test_garbled_header_values(tmp_path, old, new, message):
    with pytest.raises(KitError, match=f"edited.lib.*{message}"):
        read_liberty_header(edited(tmp_path, OTHER, old, new))


@pytest.mark.parametrize("attribute, value, good", [
    ("input_threshold_pct_rise : 55;", "100", True),
    ("input_threshold_pct_rise : 55;", "100.5", False),
    ("output_threshold_pct_fall : 40;", "0", True),
    ("output_threshold_pct_fall : 40;", "-0.5", False),
    ("slew_lower_threshold_pct_rise : 30;", "69.9", True),
    ("slew_lower_threshold_pct_rise : 30;", "70", False),
    ("slew_upper_threshold_pct_fall : 90;", "10.1", True),
    ("slew_upper_threshold_pct_fall : 90;", "10", False),
    ("slew_derate_from_library : 0.5;", "1", True),
    ("slew_derate_from_library : 0.5;", "1.01", False),
    ("slew_derate_from_library : 0.5;", "0.01", True),
    ("slew_derate_from_library : 0.5;", "0", False),
])
def test_threshold_limits(tmp_path, attribute, value, good):
    name = attribute.split(" :")[0]
    path = edited(tmp_path, OTHER, attribute, f"{name} : {value};")
    if good:
        assert getattr(read_liberty_header(path), name) == float(value)
    else:
        with pytest.raises(KitError, match=f"edited.lib.*{name}"):
            read_liberty_header(path)


def test_several_delay_templates(tmp_path):
    template = """  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (t_after_header) {"""
    path = edited(tmp_path, OTHER, "  cell (t_after_header) {", template)
    with pytest.raises(KitError, match="several delay templates.*delay_3x4, delay_2x2"):
        read_liberty_header(path)


def test_header_without_cells_needs_closing_brace(tmp_path):
    text = OTHER.read_text()
    start = text.index("  cell (t_after_header)")
    closed = tmp_path / "closed.lib"
    closed.write_text(text[:start] + "}\n")
    assert read_liberty_header(closed).delay_template == "delay_3x4"
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[:start])
    with pytest.raises(KitError, match="truncated.lib.*no closing"):
        read_liberty_header(truncated)


@pytest.mark.parametrize("text, message", [
    ("", "no library group"),
    ("cell (x) { }", "no library group"),
    ('library (x) {\n  time_unit : "1ns;\n}\n', "line 3: unexpected end of file"),
    ("library (x) {\n  index_1 (\"1, 2\";\n}\n", "line 2: unexpected ';' where ',' is expected"),
    ("library (x) {\n  = 3;\n}\n", "line 2: unexpected"),
    ("library (x) {\n  time_unit 1ns;\n}\n", "line 2: unexpected '1ns'"),
    ("library (x) {\n  a : 1;\n  b (1, 2 3);\n}\n", "line 3: unexpected '3'"),
    ("library (x) {\n  pin (A[1:2:3]) {}\n}\n", "line 2: Invalid bus pins"),
    ("library (x) {\n}\n}\n", "unexpected end of file"),
    ("library (a) {\n}\nlibrary (b) {\n}\n", "2 top-level groups"),
])
def test_garbled_liberty_syntax(tmp_path, text, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(KitError, match=f"garbled.lib.*{message}"):
        read_liberty_header(path)


def test_header_ends_at_a_cell_group_only(tmp_path):
    # "cell (" in a string or a comment does not end the header
    path = edited(tmp_path, OTHER, "  delay_model : table_lookup;",
                  '  delay_model : table_lookup;\n  comment : "cell (x) {";\n  /* cell (y) { */')
    header = read_liberty_header(path)
    assert header.slew_derate_from_library == 0.5
    assert header.delay_template == "delay_3x4"


def test_missing_header_file(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        read_liberty_header(tmp_path / "absent.lib")
    with pytest.raises(KitError, match="cannot read"):
        read_liberty_header(tmp_path)


# Cell views

COMPLEX_CELLS = {
    "sg13g2_a21oi_1": (("A1", "A2", "B1"), "Y", "!((A1*A2)+B1)"),
    "sg13g2_a21oi_2": (("A1", "A2", "B1"), "Y", "!((A1*A2)+B1)"),
    "sg13g2_o21ai_1": (("A1", "A2", "B1"), "Y", "!((A1+A2)*B1)"),
    "sg13g2_a22oi_1": (("A1", "A2", "B1", "B2"), "Y", "!((A1*A2)+(B1*B2))"),
    "sg13g2_a221oi_1": (("A1", "A2", "B1", "B2", "C1"), "Y", "!((A1*A2)+(B1*B2)+C1)"),
    "sg13g2_xor2_1": (("A", "B"), "X", "(A^B)"),
    "sg13g2_nand2_1": (("A", "B"), "Y", "!(A*B)"),
    "sg13g2_inv_1": (("A",), "Y", "!(A)"),
}


def test_kit_a21oi_view():
    paths = kit_paths()
    view = read_cell_views(paths.liberty, paths.spice, ["sg13g2_a21oi_1"])["sg13g2_a21oi_1"]
    assert view.name == "sg13g2_a21oi_1"
    assert view.inputs == ("A1", "A2", "B1")
    assert view.output == "Y"
    assert view.function == "!((A1*A2)+B1)"


def test_kit_views_of_study_cells():
    paths = kit_paths()
    views = read_cell_views(paths.liberty, paths.spice, list(COMPLEX_CELLS))
    assert list(views) == list(COMPLEX_CELLS)
    for name, (inputs, output, function) in COMPLEX_CELLS.items():
        assert (views[name].inputs, views[name].output, views[name].function) == \
            (inputs, output, function), name


def test_views_follow_subckt_port_order():
    views = read_cell_views(CASES / "cells.lib", CASES / "cells.spice",
                            ["t_aoi", "t_internal", "t_params"])
    assert views["t_aoi"].inputs == ("B1", "A2", "A1")
    assert views["t_aoi"].output == "Y"
    assert views["t_aoi"].function == "!((A1 * A2) + B1)"
    assert views["t_internal"].inputs == ("A",)
    assert views["t_internal"].output == "Z"
    assert views["t_params"].inputs == ("A",)
    assert list(read_cell_views(CASES / "cells.lib", CASES / "cells.spice", "t_aoi")) == ["t_aoi"]


def test_views_of_no_cells():
    assert read_cell_views(CASES / "cells.lib", CASES / "cells.spice", []) == {}


@pytest.mark.parametrize("cell, message", [
    ("t_spice_only", r"cells.lib: no cell \(t_spice_only\)"),
    ("t_liberty_only", "cells.spice: no .subckt t_liberty_only"),
    ("t_two_outputs", r"t_two_outputs has 2 output pins \(Y, Z\)"),
    ("t_no_output", r"t_no_output has 0 output pins \(none\)"),
    ("t_no_function", "output Y has no function"),
    ("t_inout", r"unsupported pin direction A \(inout\)"),
    ("t_no_direction", "pin A has no direction"),
    ("t_extra_pin", "pin B of .*cells.lib is not a port of .subckt t_extra_pin"),
    ("t_extra_port", "port B of .subckt t_extra_port in .*cells.spice is not a pin"),
    ("t_no_vss", "subckt t_no_vss has no VSS port"),
    ("t_bus", "cell t_bus: bus pins are not supported"),
])
def test_bad_cell_views(cell, message):
    with pytest.raises(KitError, match=message):
        read_cell_views(CASES / "cells.lib", CASES / "cells.spice", ["t_aoi", cell])


def test_cell_views_reject_duplicates(tmp_path):
    spice = tmp_path / "twice.spice"
    second = ".subckt t_aoi Y A1 A2 B1 VDD VSS\n.ends\n"
    spice.write_text((CASES / "cells.spice").read_text() + second)
    with pytest.raises(KitError, match="twice.spice.*t_aoi is defined twice"):
        read_cell_views(CASES / "cells.lib", spice, ["t_aoi"])
    liberty = edited(tmp_path, CASES / "cells.lib", "cell (t_no_output)", "cell (t_aoi)")
    with pytest.raises(KitError, match="edited.lib.*cell t_aoi is defined twice"):
        read_cell_views(liberty, CASES / "cells.spice", ["t_aoi"])


def test_empty_function_is_no_function(tmp_path):
    # liberty-parser reads the ';' of an empty simple attribute as its value
    liberty = edited(tmp_path, CASES / "cells.lib", 'function : "!((A1 * A2) + B1)";',
                     "function : ;")
    with pytest.raises(KitError, match="edited.lib: cell t_aoi: output Y has no function"):
        read_cell_views(liberty, CASES / "cells.spice", ["t_aoi"])


def test_cell_views_missing_files(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        read_cell_views(tmp_path / "absent.lib", CASES / "cells.spice", ["t_aoi"])
    with pytest.raises(KitError, match="absent.spice"):
        read_cell_views(CASES / "cells.lib", tmp_path / "absent.spice", ["t_aoi"])


def test_cell_views_garbled_liberty(tmp_path):
    text = (CASES / "cells.lib").read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[:text.index("  cell (t_two_outputs)")])
    with pytest.raises(KitError, match="cut.lib.*no closing"):
        read_cell_views(path, CASES / "cells.spice", ["t_aoi"])


# LEF areas

def test_kit_a21oi_area():
    areas = read_lef_areas(kit_paths().lef, ["sg13g2_a21oi_1"])
    assert areas == {"sg13g2_a21oi_1": round(2.4 * 3.78, 6)}


def test_kit_areas_of_every_macro():
    areas = read_lef_areas(kit_paths().lef)
    assert areas["sg13g2_nand2_1"] < areas["sg13g2_a21oi_1"]
    assert all(area > 0 for area in areas.values())


def test_case_areas_in_both_orders():
    lef = CASES / "cells.lef"
    assert read_lef_areas(lef, ["t_wide", "t_narrow"]) == {"t_wide": 8.75, "t_narrow": 3.125}
    assert list(read_lef_areas(lef, ["t_narrow", "t_wide"])) == ["t_narrow", "t_wide"]
    assert read_lef_areas(lef, "t_narrow") == {"t_narrow": 3.125}


@pytest.mark.parametrize("cell, message", [
    ("t_absent", "no MACRO t_absent"),
    ("TestSite", "no MACRO TestSite"),
    ("TestProperty", "no MACRO TestProperty"),
    ("t_no_size", "MACRO t_no_size has 0 SIZE statements"),
    ("t_two_sizes", "MACRO t_two_sizes has 2 SIZE statements"),
    ("t_garbled_size", "garbled SIZE of MACRO t_garbled_size"),
    ("t_bad_number", "SIZE of MACRO t_bad_number has '1.2x', not a number"),
    ("t_zero_width", "SIZE of MACRO t_zero_width has '0', not a positive length"),
])
def test_bad_lef_macros(cell, message):
    with pytest.raises(KitError, match=f"cells.lef.*{message}"):
        read_lef_areas(CASES / "cells.lef", ["t_wide", cell])


def test_all_lef_areas_fail_on_a_garbled_macro():
    with pytest.raises(KitError, match="cells.lef"):
        read_lef_areas(CASES / "cells.lef")


def test_truncated_and_missing_lef(tmp_path):
    text = (CASES / "cells.lef").read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[:text.index("END t_narrow")])
    with pytest.raises(KitError, match="cut.lef.*MACRO t_narrow has no END"):
        read_lef_areas(path, ["t_wide"])
    with pytest.raises(KitError, match="absent.lef"):
        read_lef_areas(tmp_path / "absent.lef")


# Liberty parsed once

def test_one_parse_for_header_and_views(tmp_path, monkeypatch):
    path = tmp_path / "both.lib"
    path.write_text(BOTH.read_text())
    parse = kit._parse_liberty
    calls = []
    monkeypatch.setattr(kit, "_parse_liberty", lambda *args: calls.append(args) or parse(*args))
    header = read_liberty_header(path)
    views = read_cell_views(path, CASES / "cells.spice", ["t_aoi"])
    assert read_liberty_header(path) == header
    assert read_cell_views(tmp_path / ".." / tmp_path.name / "both.lib", CASES / "cells.spice",
                           ["t_aoi"]) == views
    assert len(calls) == 1
    assert header.delay_template == "delay_2x2"
    assert views["t_aoi"].function == "!((A1 * A2) + B1)"


def test_cache_follows_file_changes(tmp_path):
    path = tmp_path / "both.lib"
    text = BOTH.read_text()
    path.write_text(text)
    stat = path.stat()
    assert read_liberty_header(path).time_unit == "1ps"
    assert read_cell_views(path, CASES / "cells.spice", "t_aoi")["t_aoi"].inputs == \
        ("B1", "A2", "A1")

    # same size and modification time, as the kit's 1970 time stamps would give
    path.write_text(text.replace('"1ps"', '"1us"').replace("(A1 * A2)", "(A2 * A1)"))
    os.utime(path, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert path.stat().st_size == stat.st_size
    assert read_liberty_header(path).time_unit == "1us"
    assert read_cell_views(path, CASES / "cells.spice", "t_aoi")["t_aoi"].function == \
        "!((A2 * A1) + B1)"

    # a garbled or removed file fails instead of giving the parse held before
    path.write_text(text[:text.index("  cell (t_aoi)")])
    with pytest.raises(KitError, match="both.lib.*line 27: unexpected end of file"):
        read_liberty_header(path)
    path.unlink()
    with pytest.raises(KitError, match="both.lib: cannot read"):
        read_cell_views(path, CASES / "cells.spice", "t_aoi")
