"""Liberty writer tests"""

import numpy as np
import pytest
from liberty.parser import parse_liberty

from urma import kit
from urma.corners import corner
from urma.liberty import CellModel, InputPin, PowerGroup, TimingGroup, write_library

SLEWS = [0.0186, 0.1, 2.5074]
LOADS = [0.001, 0.01, 0.3]


def grid(offset):
    return np.arange(9, dtype=float).reshape(3, 3) / 100 + offset


def sample_cell():
    timing_tables = {kind: (SLEWS, LOADS, grid(index)) for index, kind in
                     enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    power_tables = {"rise_power": (SLEWS, LOADS, grid(0.5)), "fall_power": (SLEWS, LOADS, grid(-0.5))}
    return CellModel(
        "x_nand2", 7.2576,
        [InputPin("A", 0.003, 0.0031, 0.0029, (0.0027, 0.0035), (0.0026, 0.0032)),
         InputPin("B", 0.0032, 0.0033, 0.0031, (0.0028, 0.0036), (0.0029, 0.0034))],
        "Y", "!(A*B)",
        [("!A&!B", 40.0), ("!A&B", 50.0), ("A&!B", 60.0), ("A&B", 70.0)],
        [TimingGroup("A", "negative_unate", "B", "B == 1'b1", timing_tables),
         TimingGroup("A", "negative_unate", None, None, timing_tables),
         TimingGroup("B", "negative_unate", None, None, timing_tables)],
        [PowerGroup("A", "B", power_tables), PowerGroup("A", None, power_tables), PowerGroup("B", None, power_tables)],
    )


@pytest.fixture
def written(tmp_path):
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    path = tmp_path / "sample.lib"
    write_library(path, "urma_sample", header, corner("tt_1p20V_125C"), [sample_cell()], "test_liberty")
    return path


def test_header_carries_corner_units_and_thresholds(written):
    library = parse_liberty(written.read_text())
    assert str(library.args[0]) == "urma_sample"
    assert library["time_unit"] == "1ns"
    assert library["nom_temperature"] == 125
    assert library["slew_lower_threshold_pct_rise"] == 20
    assert library["slew_upper_threshold_pct_fall"] == 80
    conditions = library.get_group("operating_conditions", "tt_1p20V_125C")
    assert conditions["temperature"] == 125 and conditions["voltage"] == 1.2
    text = written.read_text()
    assert "voltage_map (VDD, 1.2);" in text and "capacitive_load_unit (1,pf);" in text


def test_cell_has_power_pins_function_and_area(written):
    cell = parse_liberty(written.read_text()).get_group("cell", "x_nand2")
    assert cell["area"] == pytest.approx(7.2576)
    assert {str(group.args[0]) for group in cell.get_groups("pg_pin")} == {"VDD", "VSS"}
    output = cell.get_group("pin", "Y")
    assert output["function"] == "!(A*B)"
    assert cell.get_group("pin", "A")["rise_capacitance"] == pytest.approx(0.0031)
    assert cell["cell_leakage_power"] == pytest.approx(55.0)


def test_timing_groups_keep_when_sense_and_own_axes(written):
    output = parse_liberty(written.read_text()).get_group("cell", "x_nand2").get_group("pin", "Y")
    groups = output.get_groups("timing")
    assert [group["related_pin"] for group in groups] == ["A", "A", "B"]
    assert groups[0]["when"] == "B" and groups[0]["sdf_cond"] == "B == 1'b1"
    assert groups[1]["when"] is None
    assert all(group["timing_sense"] == "negative_unate" for group in groups)
    table = groups[0].get_group("cell_fall")
    assert table.get_array("index_1").tolist() == [SLEWS]
    assert table.get_array("index_2").tolist() == [LOADS]
    assert np.allclose(table.get_array("values"), grid(1))


def test_energy_tables_are_written(written):
    output = parse_liberty(written.read_text()).get_group("cell", "x_nand2").get_group("pin", "Y")
    power = output.get_groups("internal_power")
    assert len(power) == 3
    assert np.allclose(power[0].get_group("fall_power").get_array("values"), grid(-0.5))


def test_a_table_of_the_wrong_shape_is_refused(tmp_path):
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    cell = sample_cell()
    cell.timing[0].tables["cell_rise"] = (SLEWS, LOADS, np.zeros((2, 3)))
    with pytest.raises(ValueError, match="cell_rise"):
        write_library(tmp_path / "bad.lib", "bad", header, corner("tt_1p20V_27C"), [cell], "test")


def test_a_value_that_is_not_finite_is_refused(tmp_path):
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    cell = sample_cell()
    values = grid(0)
    values[1, 1] = np.nan
    cell.timing[1].tables["rise_transition"] = (SLEWS, LOADS, values)
    with pytest.raises(ValueError, match="not finite"):
        write_library(tmp_path / "bad.lib", "bad", header, corner("tt_1p20V_27C"), [cell], "test")


def test_an_empty_library_is_refused(tmp_path):
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    with pytest.raises(ValueError, match="no cell"):
        write_library(tmp_path / "empty.lib", "empty", header, corner("tt_1p20V_27C"), [], "test")


def test_each_table_names_a_template_of_its_own_size(tmp_path):
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    cell = sample_cell()
    wide_loads = [0.001, 0.005, 0.01, 0.3]
    cell.timing[2].tables["cell_rise"] = (SLEWS, wide_loads, np.ones((3, 4)))
    path = tmp_path / "sizes.lib"
    write_library(path, "sizes", header, corner("tt_1p20V_27C"), [cell], "test")
    library = parse_liberty(path.read_text())
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert set(templates) == {"delay_3x3", "delay_3x4"}
    assert templates["delay_3x4"].get_array("index_2").tolist() == [wide_loads]
    for group in library.get_group("cell", "x_nand2").get_group("pin", "Y").get_groups("timing"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = group.get_group(kind)
            size = f"{len(table.get_array('index_1')[0])}x{len(table.get_array('index_2')[0])}"
            assert str(table.args[0]) == f"delay_{size}"


def test_a_write_stopped_before_the_rename_leaves_the_old_library(tmp_path, monkeypatch):
    from urma import output
    from urma.spice import Stopped

    header = kit.read_liberty_header(kit.kit_paths().liberty)
    path = tmp_path / "urma_sample.lib"
    path.write_text("old library\n")

    # stop the write where a signal would land between the last line and the rename
    def stop(source, target):
        raise Stopped("SIGTERM", 15)

    monkeypatch.setattr(output.os, "replace", stop)
    with pytest.raises(Stopped):
        write_library(path, "urma_sample", header, corner("tt_1p20V_27C"), [sample_cell()], "test")
    assert path.read_text() == "old library\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["urma_sample.lib"]


# XOR pins: a when group per side state with its own sense, and a non_unate group of the slower state

def xor_cell():
    from urma import arcs
    from urma.nominal import ArcCase, PinTables, pin_groups

    view = kit.CellView("x_xor2", ("A", "B"), "X", "(A^B)")
    cases = {arc.state: ArcCase("x_xor2", view, arc, None)
             for arc in arcs.arcs_of(view.function, view.inputs, view.output)["A"]}
    low, high = cases[(("B", False),)], cases[(("B", True),)]

    # B low is slower at the first point, B high at the last, in every table
    slow_first = np.array([[0.9, 0.2, 0.3], [0.4, 0.5, 0.6], [0.7, 0.8, 0.1]])
    slow_last = np.array([[0.1, 0.25, 0.35], [0.45, 0.55, 0.65], [0.75, 0.85, 0.95]])
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    pin = PinTables("x_xor2", "A", [low, high], {kind: (SLEWS, LOADS) for kind in kinds})
    pin.tables = {kind: {low.label: slow_first + index, high.label: slow_last + index}
                  for index, kind in enumerate(kinds)}
    timing, power = pin_groups(pin)
    tables = {kind: (SLEWS, LOADS, grid(0)) for kind in kinds[:4]}
    cell = CellModel("x_xor2", 8.0, [InputPin("A", 0.003, 0.003, 0.003, (0.0028, 0.0032), (0.0028, 0.0032)),
                                     InputPin("B", 0.003, 0.003, 0.003, (0.0028, 0.0032), (0.0028, 0.0032))],
                     "X", "(A^B)", [("!A&!B", 40.0), ("!A&B", 50.0), ("A&!B", 60.0), ("A&B", 70.0)],
                     timing + [TimingGroup("B", "non_unate", None, None, tables)],
                     power + [PowerGroup("B", None, {kind: (SLEWS, LOADS, grid(0)) for kind in kinds[4:]})])
    return cell, slow_first, slow_last


def test_a_non_unate_pin_takes_each_points_own_slower_state(tmp_path):
    cell, slow_first, slow_last = xor_cell()
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    path = tmp_path / "xor.lib"
    write_library(path, "xor", header, corner("tt_1p20V_27C"), [cell], "test")
    library = parse_liberty(path.read_text())
    groups = [group for group in library.get_group("cell", "x_xor2").get_group("pin", "X").get_groups("timing")
              if str(group["related_pin"]).strip('"') == "A"]
    by_when = {str(group["when"]).strip('"') if group["when"] else None: group for group in groups}
    assert set(by_when) == {"!B", "B", None}
    assert str(by_when["!B"]["timing_sense"]) == "positive_unate"
    assert str(by_when["B"]["timing_sense"]) == "negative_unate"
    assert str(by_when[None]["timing_sense"]) == "non_unate"

    # the first point is B low's, the last B high's, each table and each edge
    for index, kind in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        values = np.array(by_when[None].get_group(kind).get_array("values"))
        assert values[0, 0] == pytest.approx(slow_first[0, 0] + index)
        assert values[2, 2] == pytest.approx(slow_last[2, 2] + index)
        assert values[1, 1] == pytest.approx(max(slow_first[1, 1], slow_last[1, 1]) + index)
        assert np.array(by_when["!B"].get_group(kind).get_array("values"))[0, 0] == pytest.approx(
            slow_first[0, 0] + index)


@pytest.mark.parametrize("where, sense, message", [
    (0, "non-unate", "is not one of"),
    (2, "positive_unate", "its when groups make it non_unate"),
    (0, "non_unate", "a when group is non_unate"),
    (2, "Non_Unate", "is not one of"),
])
def test_a_garbled_sense_is_refused(tmp_path, where, sense, message):
    from urma.liberty import LibertyError

    cell, *_ = xor_cell()
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    assert cell.timing[where].related_pin == "A" and (cell.timing[where].when is None) == (where == 2)
    cell.timing[where].sense = sense
    with pytest.raises(LibertyError, match=message):
        write_library(tmp_path / "bad.lib", "bad", header, corner("tt_1p20V_27C"), [cell], "test")


def test_a_unate_pin_with_a_non_unate_plain_group_is_refused(tmp_path):
    from urma.liberty import LibertyError

    cell = sample_cell()
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    cell.timing[1].sense = "non_unate"
    with pytest.raises(LibertyError, match="its when groups make it negative_unate"):
        write_library(tmp_path / "bad.lib", "bad", header, corner("tt_1p20V_27C"), [cell], "test")
