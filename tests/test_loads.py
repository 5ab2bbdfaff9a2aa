"""Effective-load fit and check"""

from pathlib import Path

import numpy as np
import pytest

from urma import arcs, kit, netlist
from urma.corners import corner
from urma.liberty import LibertyError
from urma.loads import (DriverCurve, LoadError, LoadPoint, LoadRun, PinCase, PinResult, RangePoint, check_written,
                        convert, deck, fit, fit_pin, left_out_rows, library_pins, pending_key, read_pending,
                        run_loads, verdict, worst, worst_share)
from urma.spice import Job, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loads"
PS = 1e-12
FF = 1e-15
TT = corner("tt_1p20V_27C")


def point(pin_ps, plain_ps, edge="rise"):
    return LoadPoint(0.0186, 0.001, edge, pin_ps * PS, plain_ps * PS)


def ends(pin_ps, low_ps, high_ps):
    return RangePoint(0.0966, 0.0038, "rise", pin_ps * PS, low_ps * PS, high_ps * PS)


# own points: 5 % or 2 ps of the pin's delay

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


# unseen points: between the range ends' delays, or within 5 % or 2 ps of the nearer end

def test_range_check_just_inside_and_outside_five_percent_of_either_end():
    # 5 % of the least end's 100 ps is 5 ps, and of the largest end's 200 ps 10 ps
    assert ends(150.0, 100.0, 200.0).passed and ends(150.0, 100.0, 200.0).outside == 0
    assert ends(95.01, 100.0, 200.0).passed
    assert not ends(94.99, 100.0, 200.0).passed
    assert ends(209.99, 100.0, 200.0).passed
    assert not ends(210.01, 100.0, 200.0).passed


def test_range_check_just_inside_and_outside_two_ps_of_either_end():
    assert ends(18.01, 20.0, 30.0).passed
    assert not ends(17.99, 20.0, 30.0).passed
    assert ends(31.99, 20.0, 30.0).passed
    assert not ends(32.01, 20.0, 30.0).passed


def test_range_ends_out_of_order_fail():
    with pytest.raises(LoadError, match="out of order"):
        ends(25.0, 30.0, 20.0).passed


def test_worst_unseen_point_in_both_orders():
    near, far = ends(19.0, 20.0, 30.0), ends(33.0, 20.0, 30.0)
    assert worst([near, far]) is far
    assert worst([far, near]) is far

    # inside the range the point nearest an end is the worst, by its margin
    middle, edge = ends(25.0, 20.0, 30.0), ends(29.0, 20.0, 30.0)
    assert (middle.share, edge.share) == (pytest.approx(-2.5), pytest.approx(-0.5))
    assert worst([middle, edge]) is edge
    assert worst([edge, middle]) is edge


# driver curve

def typed_curve():
    # a bend in every interval, so that no two slopes are equal
    capacitances = np.array([1.0, 2.0, 3.0, 4.0]) * FF
    delays = {(0.0186, "rise"): np.array([10.0, 13.0, 17.0, 22.0]) * PS,
              (0.0186, "fall"): np.array([9.0, 11.0, 14.0, 18.0]) * PS}
    return DriverCurve(capacitances, delays)


def test_curve_interpolates_off_the_grid_and_in_the_last_interval():
    curve = typed_curve()
    assert curve.delay(0.0186, "rise", 1.5 * FF) == pytest.approx(11.5 * PS)
    assert curve.delay(0.0186, "rise", 3.25 * FF) == pytest.approx(18.25 * PS)
    assert curve.delay(0.0186, "fall", 3.75 * FF) == pytest.approx(17.0 * PS)
    assert curve.capacitance(0.0186, "rise", 19.5 * PS) == pytest.approx(3.5 * FF)
    assert curve.capacitance(0.0186, "fall", 9.5 * PS) == pytest.approx(1.25 * FF)


def test_curve_refuses_a_point_outside_it_or_a_delay_that_does_not_rise():
    curve = typed_curve()
    with pytest.raises(LoadError, match="outside the driver curve"):
        curve.delay(0.0186, "rise", 4.01 * FF)
    with pytest.raises(LoadError, match="outside the driver curve"):
        curve.capacitance(0.0186, "rise", 9.9 * PS)
    with pytest.raises(LoadError, match="no fall edge at driver slew 1.263"):
        curve.delay(1.263, "fall", 2 * FF)
    flat = DriverCurve(curve.capacitances, {(0.0186, "rise"): np.array([10.0, 13.0, 13.0, 22.0]) * PS})
    with pytest.raises(LoadError, match="does not rise"):
        flat.capacitance(0.0186, "rise", 12 * PS)


# minimax fit

def linear(capacitance):
    return 10 * PS + 5 * PS * capacitance / FF


def test_fit_between_two_side_states_in_both_orders():
    # effective capacitances of 2.5 and 3.0 fF: 22.5 and 25 ps into the pin
    first, second = (linear(2.5 * FF), linear), (linear(3.0 * FF), linear)
    for points in ([first, second], [second, first]):
        fitted = fit(points, 2.5 * FF, 3.0 * FF)
        assert 2.5 * FF < fitted < 3.0 * FF
        assert worst_share(points, fitted) < worst_share(points, 3.0 * FF)
        assert worst_share(points, fitted) < worst_share(points, 2.5 * FF)

        # equal shares of their own limits: 2 ps for both, so the middle
        assert fitted == pytest.approx(2.75 * FF, rel=1e-9)


def test_fit_weighs_each_point_by_its_own_limit():
    # 2 ps floor at 22.5 ps, 5 % of 100 ps is 5 ps: the larger limit lets the fit lean its way
    slow = lambda value: 4 * linear(value)
    points = [(linear(2.5 * FF), linear), (slow(3.0 * FF), slow)]
    fitted = fit(points, 2.5 * FF, 3.0 * FF)
    assert abs(linear(fitted) - points[0][0]) / (2 * PS) == pytest.approx(
        abs(slow(fitted) - points[1][0]) / (5 * PS), rel=1e-6)


def test_fit_refuses_no_points_and_bad_bounds():
    with pytest.raises(LoadError, match="no point"):
        fit([], 1 * FF, 2 * FF)
    with pytest.raises(LoadError, match="not a range"):
        fit([(linear(2 * FF), linear)], 2 * FF, 1 * FF)


def test_fitted_value_and_range_of_a_pin_in_both_orders_of_its_side_states():
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    slews = (header.slew_index[0], 1.263, header.slew_index[-1])
    capacitances = np.array([1.0, 6.0]) * FF
    curve = DriverCurve(capacitances, {(round(slew, 9), edge): linear(capacitances) * (1 + index)
                                       for index, slew in enumerate(slews) for edge in ("rise", "fall")})

    # every point of one state sees 2.5 fF and of the other 3.0 fF, but for one range point of each
    def delays(effective, low_end, high_end):
        found = {}
        for index, slew in enumerate(slews):
            for load in (*header.load_index[:2], header.load_index[-1]):
                for edge in ("rise", "fall"):
                    value = effective
                    if (slew, load) == (header.slew_index[-1], header.load_index[-1]):
                        value = low_end if edge == "rise" else high_end
                    found[(slew, load, edge)] = linear(value) * (1 + index)
        return found

    first, second = nand_case("A"), nand_case("B")
    measured = {first.label: delays(2.5 * FF, 2.2 * FF, 3.3 * FF), second.label: delays(3.0 * FF, 2.1 * FF, 3.4 * FF)}
    for cases in ([first, second], [second, first]):
        fitted, ranges = fit_pin(cases, measured, curve, header)
        assert 2.5 * FF < fitted["rise"] < 3.0 * FF and 2.5 * FF < fitted["fall"] < 3.0 * FF
        assert ranges["rise"] == (pytest.approx(2.1 * FF), pytest.approx(3.0 * FF))
        assert ranges["fall"] == (pytest.approx(2.5 * FF), pytest.approx(3.4 * FF))


# pins, cells left out and the pending list

def nand_case(pin="A"):
    function = "!(A&B)"
    arc = arcs.arcs_of(function, ["A", "B"], "Y")[pin][0]
    return PinCase("x_nand2", pin, arc, function, "Y", ("Y", "A", "B", "VDD", "VSS"), Path("unused"))


def result(pin, own_error_ps, unseen_ps=25.0, cell="x_nand2"):
    found = PinResult(cell, pin, {"rise": 3.1 * FF, "fall": 2.9 * FF},
                      {"rise": (2.8 * FF, 3.4 * FF), "fall": (2.6 * FF, 3.2 * FF)})
    found.own = [point(100.0, 100.0), point(100.0, 100.0 + own_error_ps)]
    found.unseen = [ends(unseen_ps, 20.0, 30.0)]
    return found


def run_with(a_error_ps, b_error_ps, b_unseen_ps=25.0):
    found = LoadRun(TT, None, [nand_case("A"), nand_case("B")])
    found.pins = {("x_nand2", "A"): result("A", a_error_ps), ("x_nand2", "B"): result("B", b_error_ps, b_unseen_ps)}
    return found


def test_a_pin_just_over_either_part_misses():
    assert run_with(4.99, 1.0).cells_missed() == {}
    assert list(run_with(5.01, 1.0).cells_missed()) == ["x_nand2"]
    assert run_with(1.0, 1.0, b_unseen_ps=31.99).cells_missed() == {}
    assert [found.pin for found in run_with(1.0, 1.0, b_unseen_ps=32.01).cells_missed()["x_nand2"]] == ["B"]


def test_a_cell_just_over_the_bound_is_left_out_with_both_pending_rows():
    from urma.cli import signoff_configurations
    from urma.nominal import leave_out

    configurations = signoff_configurations()
    assert "sg13g2_a21oi_1" in configurations["urma"] and "sg13g2_a21oi_1" in configurations["urma-release"]
    found = LoadRun(TT, None, [])
    found.pins = {("sg13g2_a21oi_1", "B1"): result("B1", 5.01, cell="sg13g2_a21oi_1"),
                  ("sg13g2_inv_1", "A"): result("A", 4.99, cell="sg13g2_inv_1")}
    kept, misses = leave_out(["sg13g2_a21oi_1", "sg13g2_inv_1"], found)
    assert kept == ["sg13g2_inv_1"]
    assert [miss.cell for miss in misses] == ["sg13g2_a21oi_1"] and "1.00 times" in misses[0].reason

    rows = [row.split()[0] for row in left_out_rows(found, configurations)]
    assert rows == ["urma:liberty:sg13g2_a21oi_1/tt_1p20V_27C/present",
                    "urma-release:liberty:sg13g2_a21oi_1/tt_1p20V_27C/present",
                    "loads:sg13g2_a21oi_1/B1/tt_1p20V_27C"]

    # the configurations are read, never written, so the cell stays listed in both
    assert signoff_configurations() == configurations

    # just inside the bound keeps the cell
    found.pins[("sg13g2_a21oi_1", "B1")] = result("B1", 4.99, cell="sg13g2_a21oi_1")
    assert leave_out(["sg13g2_a21oi_1", "sg13g2_inv_1"], found) == (["sg13g2_a21oi_1", "sg13g2_inv_1"], [])
    assert left_out_rows(found, configurations) == []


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


def test_a_pending_row_for_a_cell_outside_this_run_waits_for_its_run():
    key = pending_key("sg13g2_xor2_1", "B", "tt_1p20V_27C")
    problems, listed = verdict(run_with(1.0, 1.0), {key: "+8.8 % in the release run"})
    assert problems == []
    assert listed == [f"{key} not checked here, since this run did not characterise sg13g2_xor2_1"]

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
        found = {(pin.cell, pin.pin): pin for pin in pins}
        assert (found[("x_inv", "A")].rise, found[("x_inv", "A")].fall) == pytest.approx((2.6 * FF, 2.4 * FF))
        assert found[("x_nand2", "B")].rise_range == pytest.approx((2.97 * FF, 3.63 * FF))
        assert found[("x_nand2", "B")].fall_range == pytest.approx((2.43 * FF, 2.97 * FF))


@pytest.mark.parametrize("name, error, message", [
    ("no_fall_capacitance.lib", LoadError, "no number for fall_capacitance"),
    ("garbled_capacitance.lib", LoadError, "no number for rise_capacitance"),
    ("garbled_range.lib", LoadError, "no pair of numbers for rise_capacitance_range"),
    ("reversed_range.lib", LoadError, "runs from 0.00297 down to 0.00243"),
    ("no_fall_range.lib", LoadError, "no pair of numbers for fall_capacitance_range"),
    ("unknown_unit.lib", LoadError, "no usable capacitive_load_unit"),
    ("truncated.lib", LibertyError, "cannot parse"),
    ("missing.lib", LibertyError, "cannot read"),
])
def test_bad_libraries_fail(name, error, message):
    with pytest.raises(error, match=message):
        library_pins(CASES / name)


def test_a_written_value_that_differs_from_the_checked_one_fails():
    found = LoadRun(TT, None, [])
    inverter = PinResult("x_inv", "A", {"rise": 2.6 * FF, "fall": 2.4 * FF},
                         {"rise": (2.34 * FF, 2.86 * FF), "fall": (2.16 * FF, 2.64 * FF)})
    inverter.own, inverter.unseen = [point(100.0, 100.0)], [ends(25.0, 20.0, 30.0)]
    found.pins = {("x_inv", "A"): inverter}
    for pin, rise, fall in (("A", 3.1, 2.9), ("B", 3.3, 2.7)):
        nand = PinResult("x_nand2", pin, {"rise": rise * FF, "fall": fall * FF},
                         {"rise": (0.9 * rise * FF, 1.1 * rise * FF), "fall": (0.9 * fall * FF, 1.1 * fall * FF)})
        nand.own, nand.unseen = inverter.own, inverter.unseen
        found.pins[("x_nand2", pin)] = nand
    check_written(found, [CASES / "two_cells.lib"])

    found.pins[("x_inv", "A")].ranges["fall"] = (2.16 * FF, 2.65 * FF)
    with pytest.raises(LoadError, match="x_inv.A fall capacitance"):
        check_written(found, [CASES / "two_cells.lib"])
    found.pins[("x_inv", "A")].ranges["fall"] = (2.16 * FF, 2.64 * FF)
    found.pins[("x_inv", "A")].own = [point(100.0, 106.0)]
    with pytest.raises(LoadError, match="misses the effective-load check but is written"):
        check_written(found, [CASES / "two_cells.lib"])
    del found.pins[("x_inv", "A")]
    with pytest.raises(LoadError, match="x_inv.A was not checked"):
        check_written(found, [CASES / "two_cells.lib"])


# measured values

def test_missing_or_bad_ngspice_values_fail():
    case = nand_case()
    points = [(0.0186, 0.001, "rise")]
    good = {"pin_0": 20e-12, "out_0": 0.0}
    assert convert(case, points, good, 1.2) == {(0.0186, 0.001, "rise"): 20e-12}
    with pytest.raises(LoadError, match="no value"):
        convert(case, points, {"pin_0": 20e-12}, 1.2)
    with pytest.raises(LoadError, match="delay into the pin"):
        convert(case, points, {**good, "pin_0": -1e-12}, 1.2)

    # B high and A rising takes Y low, so a high output is a wrong state
    with pytest.raises(LoadError, match="disagrees"):
        convert(case, points, {**good, "out_0": 1.0}, 1.2)
    convert(case, points, {**good, "out_0": 0.119}, 1.2)
    with pytest.raises(LoadError, match="disagrees"):
        convert(case, points, {**good, "out_0": 0.121}, 1.2)


# second simulation

def plain_delays(tmp_path, name, value, slew_ns, load_pf, edge):
    """The driver into sg13g2_inv_1's pin and into a plain capacitor, in a deck of this test's own."""
    text = (CASES / "driver_pin_plain.sp").read_text()
    ramp = slew_ns * 1e-9 / 0.6
    start, end = (1.2, 0) if edge == "rise" else (0, 1.2)
    text = (text.replace("{value}", f"{value:.6e}").replace("{ramp_end}", f"{100e-12 + ramp:.6e}")
            .replace("{load}", f"{load_pf * 1e-12:.6e}")
            .replace("{start}", str(start)).replace("{end}", str(end))
            .replace("{drive_edge}", "fall" if edge == "rise" else "rise").replace("{edge}", edge))
    paths = kit.kit_paths()
    found = run(Job(name, text, tmp_path / name, ["pin", "plain"], paths.spiceinit))
    return found.result["pin"], found.result["plain"]


def test_one_fitted_capacitance_and_one_range_end_against_a_second_simulation(tmp_path):
    paths = kit.kit_paths()
    header = kit.read_liberty_header(paths.liberty)
    built = netlist.build_netlists(["sg13g2_inv_1"], ROOT / "cells", paths.spice, tmp_path / "netlists")
    function = "!A"
    case = PinCase("sg13g2_inv_1", "A", arcs.arcs_of(function, ["A"], "Y")["A"][0], function, "Y",
                   ("Y", "A", "VDD", "VSS"), built["sg13g2_inv_1"])
    found = run_loads(TT, [case], header, built["sg13g2_inv_1"], paths.spiceinit, tmp_path / "work", 2,
                      progress=print)
    pin = found.pins[("sg13g2_inv_1", "A")]

    # the fitted rise capacitance at the first grid slew and load, where the output load is 1 fF
    own = next(item for item in pin.own if item.edge == "rise" and item.slew == 0.0186 and item.load == 0.001)
    into_pin, into_plain = plain_delays(tmp_path, "own", pin.fitted["rise"], 0.0186, 0.001, "rise")
    print(f"fitted {pin.fitted['rise'] / FF:.3f} fF: check {own.pin_delay / PS:.2f} ps into the pin and "
          f"{own.plain_delay / PS:.2f} ps into the capacitor, test deck {into_pin / PS:.2f} and {into_plain / PS:.2f} ps")
    assert own.pin_delay / PS == pytest.approx(into_pin / PS, abs=0.3)
    assert own.plain_delay / PS == pytest.approx(into_plain / PS, abs=0.3)

    # the least end of the fall range at the unseen slew of 96.6 ps, into 3.8 fF
    unseen = next(item for item in pin.unseen if item.edge == "fall" and item.slew == 0.0966 and item.load == 0.0038)
    into_pin, into_plain = plain_delays(tmp_path, "end", pin.ranges["fall"][0], 0.0966, 0.0038, "fall")
    print(f"range end {pin.ranges['fall'][0] / FF:.3f} fF: check {unseen.pin_delay / PS:.2f} ps into the pin and "
          f"{unseen.low_delay / PS:.2f} ps into the end, test deck {into_pin / PS:.2f} and {into_plain / PS:.2f} ps")
    assert unseen.pin_delay / PS == pytest.approx(into_pin / PS, abs=0.3)
    assert unseen.low_delay / PS == pytest.approx(into_plain / PS, abs=0.3)


def test_a_pin_state_whose_operating_point_met_a_singular_matrix_runs_clean(tmp_path):
    # A1 of n2_a221oi_1 with A2 high: the first Newton step of every operating point was singular
    # with a starting guess on the pin, and ngspice's warning failed the release run
    paths = kit.kit_paths()
    header = kit.read_liberty_header(paths.liberty)
    built = netlist.build_netlists(["n2_a221oi_1", "sg13g2_inv_1"], ROOT / "cells", paths.spice, tmp_path / "netlists")
    function = "!(A1&A2 | B1&B2 | C1)"
    arc = next(item for item in arcs.arcs_of(function, ["A1", "A2", "B1", "B2", "C1"], "Y")["A1"]
               if dict(item.state) == {"A2": True, "B1": False, "B2": False, "C1": False})
    ports = tuple(netlist.read_subckts(built["n2_a221oi_1"])["n2_a221oi_1"].ports)
    case = PinCase("n2_a221oi_1", "A1", arc, function, "Y", ports, built["n2_a221oi_1"])
    points = [(header.slew_index[0], header.load_index[0], "rise"), (header.slew_index[0], header.load_index[0], "fall")]
    text = deck(case, points, header, TT, built["sg13g2_inv_1"])
    found = run(Job("a221oi", text, tmp_path / "a221oi", ["pin_0", "out_0", "pin_1", "out_1"], paths.spiceinit))
    delays = convert(case, points, found.result, TT.vdd)
    print(f"n2_a221oi_1 A1 with A2 high: {delays[points[0]] / PS:.2f} ps rising, {delays[points[1]] / PS:.2f} ps falling")
