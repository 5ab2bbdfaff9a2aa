"""Effective-load check"""

from pathlib import Path

import pytest

from urma import arcs, kit, netlist
from urma.corners import corner
from urma.liberty import LibertyError
from urma.loads import (LibraryPin, LoadError, LoadPoint, LoadRun, PinCase, convert, deck, library_pins,
                        pending_key, pin_worst, read_pending, verdict, worst)
from urma.spice import Job, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loads"
PS = 1e-12


def point(pin_ps, plain_ps, edge="rise"):
    return LoadPoint(0.0186, 0.001, edge, pin_ps * PS, plain_ps * PS)


# limit of 5 % or 2 ps

def test_limit_just_under_and_over_five_percent():
    assert point(100.0, 104.99).passed
    assert not point(100.0, 105.01).passed
    assert point(100.0, 95.01).passed
    assert not point(100.0, 94.99).passed


def test_limit_just_under_and_over_two_ps():
    assert point(20.0, 21.99).passed
    assert not point(20.0, 22.01).passed
    assert point(20.0, 18.01).passed
    assert not point(20.0, 17.99).passed


def test_worst_point_in_both_orders():
    small, large = point(100.0, 103.0), point(100.0, 96.0)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(LoadError):
        worst([])


# worst pin over side states, and the pending list

def nand_cases():
    view_function = "!(A&B)"
    pin = LibraryPin("x_nand2", "A", 3.1e-15, 2.9e-15)
    arc = arcs.arcs_of(view_function, ["A", "B"], "Y")["A"][0]
    other = arcs.arcs_of(view_function, ["A", "B"], "Y")["B"][0]
    return (PinCase(pin, arc, view_function, "Y", ("Y", "A", "B", "VDD", "VSS"), Path("unused")),
            PinCase(LibraryPin("x_nand2", "B", 3.3e-15, 2.7e-15), other, view_function, "Y",
                    ("Y", "A", "B", "VDD", "VSS"), Path("unused")))


def xor_cases():
    function = "(A^B)"
    pin = LibraryPin("x_xor2", "A", 3.1e-15, 2.9e-15)
    return [PinCase(pin, arc, function, "Y", ("Y", "A", "B", "VDD", "VSS"), Path("unused"))
            for arc in arcs.arcs_of(function, ["A", "B"], "Y")["A"]]


def test_worst_side_state_of_a_pin_in_both_orders():
    first, second = xor_cases()
    for larger, smaller in ((first, second), (second, first)):
        result = LoadRun(corner("tt_1p20V_27C"), [], [first, second])
        result.points[larger.label] = [point(100.0, 104.0)]
        result.points[smaller.label] = [point(100.0, 102.0)]
        case, worst_point = pin_worst(result)[("x_xor2", "A")]
        assert case is larger
        assert worst_point.plain_delay == pytest.approx(104.0 * PS)


def test_pin_without_a_result_fails():
    first, second = xor_cases()
    result = LoadRun(corner("tt_1p20V_27C"), [], [first, second])
    result.points[first.label] = [point(100.0, 101.0)]
    with pytest.raises(LoadError, match="no result"):
        pin_worst(result)


def run_with(a_error_ps, b_error_ps):
    a_case, b_case = nand_cases()
    result = LoadRun(corner("tt_1p20V_27C"), [], [a_case, b_case])
    result.points[a_case.label] = [point(100.0, 100.0 + a_error_ps)]
    result.points[b_case.label] = [point(100.0, 100.0 + b_error_ps)]
    return result


def test_a_miss_off_the_pending_list_fails():
    problems, listed = verdict(run_with(6.0, 1.0), {})
    assert len(problems) == 1 and "x_nand2/A/tt_1p20V_27C misses" in problems[0]
    assert listed == []


def test_a_listed_miss_is_reported_and_a_listed_pass_fails():
    key_a = pending_key("x_nand2", "A", "tt_1p20V_27C")
    key_b = pending_key("x_nand2", "B", "tt_1p20V_27C")
    problems, listed = verdict(run_with(6.0, 1.0), {key_a: "misses by 6 %"})
    assert problems == [] and len(listed) == 1 and key_a in listed[0]

    problems, _ = verdict(run_with(6.0, 1.0), {key_a: "misses by 6 %", key_b: "stale"})
    assert len(problems) == 1 and f"{key_b} is on the pending list but passes" in problems[0]


def test_a_pending_row_for_a_pin_not_checked_fails():
    key = pending_key("x_nand2", "C", "tt_1p20V_27C")
    problems, _ = verdict(run_with(1.0, 1.0), {key: "no such pin"})
    assert problems == [f"{key} is on the pending list but no such pin was checked"]


def test_a_pending_row_for_a_cell_outside_this_runs_libraries_waits_for_its_run():
    key = pending_key("sg13g2_xor2_1", "B", "tt_1p20V_27C")
    problems, listed = verdict(run_with(1.0, 1.0), {key: "+8.8 % in the release run"})
    assert problems == []
    assert listed == [f"{key} not checked here, since no library of this run holds sg13g2_xor2_1"]

    # a row that names no cell of the project is stale
    key = pending_key("sg13g2_nosuch_1", "B", "tt_1p20V_27C")
    problems, _ = verdict(run_with(1.0, 1.0), {key: "garbled"})
    assert problems == [f"{key} is on the pending list but no such pin was checked"]


def test_pending_list_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("study:mis      not built\n\nloads:x_nand2/A/tt_1p20V_27C  +6.1 % at 1.263 ns\n")
    assert read_pending(path) == {"study:mis": "not built", "loads:x_nand2/A/tt_1p20V_27C": "+6.1 % at 1.263 ns"}
    with pytest.raises(LoadError, match="pending list"):
        read_pending(tmp_path / "missing")


# written capacitance

def test_library_pins_in_farads_in_either_unit():
    for name in ("two_cells.lib", "two_cells_ff.lib"):
        cells, pins = library_pins(CASES / name)
        assert cells["x_nand2"] == ("!(A&B)", "Y", ["A", "B"])
        found = {(pin.cell, pin.pin): (pin.rise, pin.fall) for pin in pins}
        assert found[("x_inv", "A")] == pytest.approx((2.6e-15, 2.4e-15))
        assert found[("x_nand2", "B")] == pytest.approx((3.3e-15, 2.7e-15))


@pytest.mark.parametrize("name, error, message", [
    ("no_fall_capacitance.lib", LoadError, "no number for fall_capacitance"),
    ("garbled_capacitance.lib", LoadError, "no number for rise_capacitance"),
    ("unknown_unit.lib", LoadError, "no usable capacitive_load_unit"),
    ("truncated.lib", LibertyError, "cannot parse"),
    ("missing.lib", LibertyError, "cannot read"),
])
def test_bad_libraries_fail(name, error, message):
    with pytest.raises(error, match=message):
        library_pins(CASES / name)


# measured values

def test_missing_or_bad_ngspice_values_fail():
    case = nand_cases()[0]
    points = [(0.0186, 0.001, "rise")]
    good = {"pin_0": 20e-12, "plain_0": 21e-12, "out_0": 0.0}
    assert convert(case, points, good, 1.2)[0].error == pytest.approx(1e-12)
    with pytest.raises(LoadError, match="no value"):
        convert(case, points, {"pin_0": 20e-12, "out_0": 0.0}, 1.2)
    with pytest.raises(LoadError, match="delay into the pin"):
        convert(case, points, {**good, "pin_0": -1e-12}, 1.2)

    # B high and A rising takes Y low, so a high output is a wrong state
    with pytest.raises(LoadError, match="disagrees"):
        convert(case, points, {**good, "out_0": 1.0}, 1.2)
    convert(case, points, {**good, "out_0": 0.119}, 1.2)
    with pytest.raises(LoadError, match="disagrees"):
        convert(case, points, {**good, "out_0": 0.121}, 1.2)


def test_plain_capacitor_delay_against_a_second_simulation(tmp_path):
    paths = kit.kit_paths()
    header = kit.read_liberty_header(paths.liberty)
    tt = corner("tt_1p20V_27C")
    netlists = netlist.build_netlists(["sg13g2_a21oi_1", "sg13g2_inv_1"], ROOT / "cells", paths.spice,
                                      tmp_path / "netlists")
    function = "!(A1&A2 | B1)"
    arc = arcs.arcs_of(function, ["A1", "A2", "B1"], "Y")["A1"][0]
    case = PinCase(LibraryPin("sg13g2_a21oi_1", "A1", 2.6e-15, 2.4e-15), arc, function, "Y",
                   ("Y", "A1", "A2", "B1", "VDD", "VSS"), netlists["sg13g2_a21oi_1"])

    # the project's deck with the pin rising at the first grid slew and load
    points = [(header.slew_index[0], header.load_index[0], "rise")]
    text = deck(case, points, header, tt, netlists["sg13g2_inv_1"])
    result = run(Job("loads", text, tmp_path / "loads", ["pin_0", "plain_0", "out_0"], paths.spiceinit))
    measured = convert(case, points, result.result, tt.vdd)[0]

    # an inverter alone into 2.6 fF with a finer step
    second = run(Job("plain", (CASES / "driver_plain.sp").read_text(), tmp_path / "plain", ["delay"],
                     paths.spiceinit))
    print(f"driver into 2.6 fF: {measured.plain_delay / PS:.2f} ps in the check deck, "
          f"{second.result['delay'] / PS:.2f} ps alone; into the pin {measured.pin_delay / PS:.2f} ps")
    assert measured.plain_delay / PS == pytest.approx(second.result["delay"] / PS, abs=0.5)
