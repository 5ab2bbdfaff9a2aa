"""Effective-load fit and check"""

from pathlib import Path

import numpy as np
import pytest

from urma import arcs, kit, netlist
from urma.corners import corner
from urma.liberty import LibertyError
from urma.loads import (FANOUTS, LoadError, LoadPoint, LoadRun, PinCase, PinResult, RangePoint, check_written,
                        heaviest, left_out_rows, library_pins, pending_key, read_pending, verdict, worst)
from urma.loads_fit import DelayPoint, DriverCurve, ReceiverCurve, ThroughPoint, fit, worst_share
from urma.loads_run import (RECEIVER_SLEWS, convert, convert_receiver, deck, fit_pin, late_load, receiver_deck,
                            run_loads)
from urma.spice import Job, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loads"
PS = 1e-12
FF = 1e-15
TT = corner("tt_1p20V_27C")


def point(pin_ps, plain_ps, edge="rise", one_sided=False):
    return LoadPoint(0.0186, 0.001, edge, pin_ps * PS, plain_ps * PS, one_sided=one_sided)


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


# delay through the cell on a lighter net: only a written value that times it fast can miss

def test_one_sided_point_just_inside_and_outside_the_bound():
    assert point(100.0, 95.01, one_sided=True).passed
    assert not point(100.0, 94.99, one_sided=True).passed
    assert point(20.0, 18.01, one_sided=True).passed
    assert not point(20.0, 17.99, one_sided=True).passed

    # slow by any amount passes, and its share is the margin below 0
    slow = point(100.0, 130.0, one_sided=True)
    assert slow.passed and slow.share == pytest.approx(-6.0)


def test_worst_through_point_in_both_orders_of_sides():
    fast, slow = point(100.0, 96.0, one_sided=True), point(100.0, 104.5, one_sided=True)
    assert worst([fast, slow]) is fast
    assert worst([slow, fast]) is fast
    both = point(100.0, 104.5)
    assert worst([fast, both]) is both
    assert worst([both, fast]) is both


def test_heaviest_net_is_every_copy_and_the_larger_load():
    assert heaviest(0.0234, max(FANOUTS), (0.001, 0.0234))
    assert not heaviest(0.001, max(FANOUTS), (0.001, 0.0234))
    assert not heaviest(0.0234, 1, (0.001, 0.0234))


# driver curve and receiver curve

def typed_curve():
    # a bend in every interval, so that no two slopes are equal, and the edges and rows all differ
    capacitances = np.array([1.0, 2.0, 3.0, 4.0]) * FF
    delays = {(0.0186, "rise"): np.array([10.0, 13.0, 17.0, 22.0]) * PS,
              (0.0186, "fall"): np.array([9.0, 11.0, 14.0, 18.0]) * PS}
    slews = {(0.0186, "rise"): np.array([8.0, 12.0, 17.0, 23.0]) * PS,
             (0.0186, "fall"): np.array([6.0, 9.0, 13.0, 18.0]) * PS}
    return DriverCurve(capacitances, delays, slews)


def test_curve_interpolates_off_the_grid_and_in_the_last_interval():
    curve = typed_curve()
    assert curve.delay(0.0186, "rise", 1.5 * FF) == pytest.approx(11.5 * PS)
    assert curve.delay(0.0186, "rise", 3.25 * FF) == pytest.approx(18.25 * PS)
    assert curve.delay(0.0186, "fall", 3.75 * FF) == pytest.approx(17.0 * PS)
    assert curve.slew(0.0186, "rise", 1.5 * FF) == pytest.approx(10.0 * PS)
    assert curve.slew(0.0186, "fall", 3.75 * FF) == pytest.approx(16.75 * PS)
    assert curve.capacitance(0.0186, "rise", 19.5 * PS) == pytest.approx(3.5 * FF)
    assert curve.capacitance(0.0186, "fall", 9.5 * PS) == pytest.approx(1.25 * FF)


def test_curve_refuses_a_point_outside_it_or_a_delay_that_does_not_rise():
    curve = typed_curve()
    with pytest.raises(LoadError, match="outside the driver curve"):
        curve.delay(0.0186, "rise", 4.01 * FF)
    with pytest.raises(LoadError, match="outside the driver curve"):
        curve.slew(0.0186, "rise", 0.99 * FF)
    with pytest.raises(LoadError, match="outside the driver curve"):
        curve.capacitance(0.0186, "rise", 9.9 * PS)
    with pytest.raises(LoadError, match="no fall edge at driver slew 1.263"):
        curve.delay(1.263, "fall", 2 * FF)
    flat = DriverCurve(curve.capacitances, {(0.0186, "rise"): np.array([10.0, 13.0, 13.0, 22.0]) * PS}, {})
    with pytest.raises(LoadError, match="does not rise"):
        flat.capacitance(0.0186, "rise", 12 * PS)


def typed_receiver():
    return ReceiverCurve(np.array([10.0, 20.0, 40.0, 80.0]) * PS, np.array([30.0, 33.0, 38.0, 46.0]) * PS)


def test_receiver_curve_interpolates_off_the_grid_and_in_the_last_interval():
    receiver = typed_receiver()
    assert receiver.delay(15.0 * PS) == pytest.approx(31.5 * PS)
    assert receiver.delay(70.0 * PS) == pytest.approx(44.0 * PS)
    assert receiver.delay(np.array([20.0, 30.0]) * PS) == pytest.approx(np.array([33.0, 35.5]) * PS)


def test_receiver_curve_refuses_a_ramp_outside_it_and_a_garbled_curve():
    receiver = typed_receiver()
    with pytest.raises(LoadError, match="outside the receiver curve"):
        receiver.delay(80.1 * PS)
    with pytest.raises(LoadError, match="outside the receiver curve"):
        receiver.delay(9.9 * PS)
    with pytest.raises(LoadError, match="do not rise"):
        ReceiverCurve(np.array([10.0, 20.0, 20.0]) * PS, np.array([30.0, 33.0, 35.0]) * PS)
    with pytest.raises(LoadError, match="two or more slews"):
        ReceiverCurve(np.array([10.0, 20.0]) * PS, np.array([30.0]) * PS)
    with pytest.raises(LoadError, match="not a number"):
        ReceiverCurve(np.array([10.0, 20.0]) * PS, np.array([30.0, np.nan]) * PS)


def test_through_model_by_hand():
    # four copies of 0.75 fF are 3 fF on the driver: 17 ps of delay and a 17 ps slew, under which the
    # receiver takes 30 + 3 * 7 / 10 = 32.1 ps
    point = ThroughPoint(0.0186, "rise", 4, 49.0 * PS, typed_receiver())
    assert point.model(typed_curve(), 0.75 * FF) == pytest.approx((17.0 + 32.1) * PS)

    # one copy of 3 fF is the same load; one of 2 fF gives 13 ps and a 12 ps slew, so 13 + 30.6 ps
    alone = ThroughPoint(0.0186, "rise", 1, 49.0 * PS, typed_receiver())
    assert alone.model(typed_curve(), 3.0 * FF) == pytest.approx((17.0 + 32.1) * PS)
    assert alone.model(typed_curve(), 2.0 * FF) == pytest.approx((13.0 + 30.6) * PS)

    # the falling edge has its own rows: 14 ps and 13 ps at 3 fF
    falling = ThroughPoint(0.0186, "fall", 4, 49.0 * PS, typed_receiver())
    assert falling.model(typed_curve(), 0.75 * FF) == pytest.approx((14.0 + 30.9) * PS)


# minimax fit

def linear_curve(scale=1.0):
    capacitances = np.linspace(0.2, 40.0, 397) * FF
    delays = {(0.0186, edge): (10 + 5 * capacitances / FF) * PS * scale for edge in ("rise", "fall")}
    slews = {(0.0186, edge): (8 + 4 * capacitances / FF) * PS * scale for edge in ("rise", "fall")}
    return DriverCurve(capacitances, delays, slews)


def linear(capacitance):
    return 10 * PS + 5 * PS * capacitance / FF


def test_fit_between_two_side_states_in_both_orders():
    # effective capacitances of 2.5 and 3.0 fF: 22.5 and 25 ps into the pin
    curve = linear_curve()
    first, second = DelayPoint(0.0186, "rise", linear(2.5 * FF)), DelayPoint(0.0186, "rise", linear(3.0 * FF))
    for points in ([first, second], [second, first]):
        fitted = fit(curve, points)
        assert 2.5 * FF < fitted < 3.0 * FF
        assert worst_share(curve, points, fitted) < worst_share(curve, points, 3.0 * FF)
        assert worst_share(curve, points, fitted) < worst_share(curve, points, 2.5 * FF)

        # equal shares of their own limits: 2 ps for both, so the middle, within a step of the fit
        assert fitted == pytest.approx(2.75 * FF, abs=1e-18)


def test_fit_weighs_each_point_by_its_own_limit():
    # 2 ps floor at 22.5 ps against 5 % of 100 ps, 5 ps: the larger limit lets the fit lean its way
    curve = linear_curve()
    small = DelayPoint(0.0186, "rise", linear(2.5 * FF))
    large = DelayPoint(0.0186, "rise", 100 * PS)
    fitted = fit(curve, [small, large])
    assert abs(linear(fitted) - small.delay) / (2 * PS) == pytest.approx(abs(linear(fitted) - 100 * PS) / (5 * PS),
                                                                        abs=5e-3)


def test_fit_through_the_cell_counts_every_copy():
    # a pin whose net of four copies takes 3 fF a copy, through a receiver of 30 ps plus half the slew
    curve = linear_curve()
    receiver = ReceiverCurve(np.array([1.0, 1000.0]) * PS, np.array([30.5, 530.0]) * PS)
    truth = linear(12 * FF) + 30 * PS + 0.5 * (8 + 4 * 12) * PS
    fitted = fit(curve, [ThroughPoint(0.0186, "rise", 4, truth, receiver)])
    assert fitted == pytest.approx(3.0 * FF, abs=2e-18)


def test_fit_refuses_no_points_and_an_end_of_the_curve():
    curve = linear_curve()
    with pytest.raises(LoadError, match="no point"):
        fit(curve, [])
    with pytest.raises(LoadError, match="the end of the capacitances"):
        fit(curve, [DelayPoint(0.0186, "rise", linear(45 * FF))])
    with pytest.raises(LoadError, match="the end of the capacitances"):
        fit(curve, [DelayPoint(0.0186, "rise", 9 * PS)])

    # a receiver curve that no driver slew reaches leaves nothing to fit
    narrow = ReceiverCurve(np.array([1.0, 2.0]) * PS, np.array([30.0, 31.0]) * PS)
    with pytest.raises(LoadError, match="inside its receiver curve"):
        fit(curve, [ThroughPoint(0.0186, "rise", 1, 50 * PS, narrow)])


def test_fitted_value_and_range_of_a_pin_in_both_orders_of_its_side_states():
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    slews = (header.slew_index[0], 1.263, header.slew_index[-1])
    capacitances = np.linspace(0.2, 40.0, 397) * FF
    curve = DriverCurve(capacitances,
                        {(round(slew, 9), edge): linear(capacitances) * (1 + index)
                         for index, slew in enumerate(slews) for edge in ("rise", "fall")},
                        {(round(slew, 9), edge): (8 + 4 * capacitances / FF) * PS * (1 + index)
                         for index, slew in enumerate(slews) for edge in ("rise", "fall")})
    receiver = ReceiverCurve(np.array([1.0, 1000.0]) * PS, np.array([30.5, 530.0]) * PS)
    heavy = late_load(header)

    def through(effective, fanout, index):
        total = fanout * effective
        return (linear(total) + 0.5 * (8 + 4 * total / FF) * PS) * (1 + index) + 30 * PS

    # every point of one state sees 2.5 fF on the driver's delay and of the other 3.0 fF, but for one
    # range point of each; on the heaviest net the delay through the cell wants 3.6 fF at one slew and
    # 4.0 fF at the other
    def delays(effective, low_end, high_end, late):
        found = {}
        for index, slew in enumerate(slews):
            for load in (*header.load_index[:2], header.load_index[-1]):
                for edge in ("rise", "fall"):
                    value = effective
                    if (slew, load) == (header.slew_index[-1], header.load_index[-1]):
                        value = low_end if edge == "rise" else high_end
                    for fanout in FANOUTS:
                        wanted = late[index] if (fanout, load, index < 2) == (max(FANOUTS), heavy, True) else effective
                        found[(slew, load, edge, fanout)] = (linear(value) * (1 + index), through(wanted, fanout, index))
        return found

    first, second = nand_case("A"), nand_case("B")
    measured = {first.label: delays(2.5 * FF, 2.2 * FF, 3.3 * FF, (3.6 * FF, 3.7 * FF)),
                second.label: delays(3.0 * FF, 2.1 * FF, 3.4 * FF, (3.8 * FF, 4.0 * FF))}
    receivers = {label: {"rise": receiver, "fall": receiver} for label in measured}
    for cases in ([first, second], [second, first]):
        found = fit_pin(cases, measured, receivers, curve, header)
        assert 2.5 * FF < found.fitted["rise"] < 3.0 * FF and 2.5 * FF < found.fitted["fall"] < 3.0 * FF
        assert 3.6 * FF < found.through_fitted["rise"] < 4.0 * FF
        assert found.ranges["rise"] == (pytest.approx(2.1 * FF), found.through_fitted["rise"])
        assert found.ranges["fall"] == (pytest.approx(2.5 * FF), found.through_fitted["fall"])
        assert found.through_spread["rise"] == (pytest.approx(2.5 * FF, abs=2e-18), pytest.approx(4.0 * FF, abs=2e-18))

    # the late end never falls below the largest load on the driver's delay
    light = {first.label: delays(2.5 * FF, 2.2 * FF, 3.3 * FF, (2.6 * FF, 2.6 * FF)),
             second.label: delays(3.0 * FF, 2.1 * FF, 3.4 * FF, (2.7 * FF, 2.7 * FF))}
    found = fit_pin([first, second], light, receivers, curve, header)
    assert found.through_fitted["fall"] < 3.4 * FF
    assert found.ranges["fall"][1] == pytest.approx(3.4 * FF)


# pins, cells left out and the pending list

def nand_case(pin="A"):
    function = "!(A&B)"
    arc = arcs.arcs_of(function, ["A", "B"], "Y")[pin][0]
    return PinCase("x_nand2", pin, arc, function, "Y", ("Y", "A", "B", "VDD", "VSS"), Path("unused"))


def result(pin, own_error_ps, unseen_ps=25.0, cell="x_nand2", through_ps=(0.0, 10.0)):
    found = PinResult(cell, pin, {"rise": 3.1 * FF, "fall": 2.9 * FF},
                      {"rise": (2.8 * FF, 3.4 * FF), "fall": (2.6 * FF, 3.2 * FF)})
    found.own = [point(100.0, 100.0), point(100.0, 100.0 + own_error_ps)]
    found.unseen = [ends(unseen_ps, 20.0, 30.0)]
    heavy, light = through_ps
    found.through = [point(200.0, 200.0 + heavy), point(100.0, 100.0 + light, one_sided=True)]
    return found


def run_with(a_error_ps, b_error_ps, b_unseen_ps=25.0, b_through_ps=(0.0, 10.0)):
    found = LoadRun(TT, None, [nand_case("A"), nand_case("B")])
    found.pins = {("x_nand2", "A"): result("A", a_error_ps),
                  ("x_nand2", "B"): result("B", b_error_ps, b_unseen_ps, through_ps=b_through_ps)}
    return found


def test_a_pin_just_over_any_part_misses():
    assert run_with(4.99, 1.0).cells_missed() == {}
    assert list(run_with(5.01, 1.0).cells_missed()) == ["x_nand2"]
    assert run_with(1.0, 1.0, b_unseen_ps=31.99).cells_missed() == {}
    assert [found.pin for found in run_with(1.0, 1.0, b_unseen_ps=32.01).cells_missed()["x_nand2"]] == ["B"]

    # the heaviest net within 5 % of 200 ps either way, a lighter one never 5 ps fast
    assert run_with(1.0, 1.0, b_through_ps=(-9.99, 10.0)).cells_missed() == {}
    assert run_with(1.0, 1.0, b_through_ps=(9.99, -4.99)).cells_missed() == {}
    assert list(run_with(1.0, 1.0, b_through_ps=(10.01, 0.0)).cells_missed()) == ["x_nand2"]
    missed = run_with(1.0, 1.0, b_through_ps=(0.0, -5.01))
    assert list(missed.cells_missed()) == ["x_nand2"]
    assert "delay through the cell" in missed.pins[("x_nand2", "B")].reason("tt_1p20V_27C")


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
    inverter.through = [point(200.0, 201.0)]
    found.pins = {("x_inv", "A"): inverter}
    for pin, rise, fall in (("A", 3.1, 2.9), ("B", 3.3, 2.7)):
        nand = PinResult("x_nand2", pin, {"rise": rise * FF, "fall": fall * FF},
                         {"rise": (0.9 * rise * FF, 1.1 * rise * FF), "fall": (0.9 * fall * FF, 1.1 * fall * FF)})
        nand.own, nand.unseen, nand.through = inverter.own, inverter.unseen, inverter.through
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
    good = {"pin_0": 20e-12, "through_0": 45e-12, "out_0": 0.0}
    assert convert(case, points, good, 1.2) == {(0.0186, 0.001, "rise"): (20e-12, 45e-12)}
    with pytest.raises(LoadError, match="no value"):
        convert(case, points, {"pin_0": 20e-12, "out_0": 0.0}, 1.2)
    with pytest.raises(LoadError, match="delay into the pin"):
        convert(case, points, {**good, "pin_0": -1e-12}, 1.2)
    with pytest.raises(LoadError, match="through the cell"):
        convert(case, points, {**good, "through_0": 0.0}, 1.2)

    # B high and A rising takes Y low, so a high output is a wrong state
    with pytest.raises(LoadError, match="disagrees"):
        convert(case, points, {**good, "out_0": 1.0}, 1.2)
    convert(case, points, {**good, "out_0": 0.119}, 1.2)
    with pytest.raises(LoadError, match="disagrees"):
        convert(case, points, {**good, "out_0": 0.121}, 1.2)


def test_missing_or_bad_receiver_values_fail():
    case = nand_case()
    points = [(0.02, 0.0234, "rise"), (0.02, 0.0234, "fall")]
    good = {"delay_0": 30e-12, "out_0": 0.0, "delay_1": 35e-12, "out_1": 1.2}
    assert convert_receiver(case, points, good, 1.2) == [30e-12, 35e-12]
    with pytest.raises(LoadError, match="no value"):
        convert_receiver(case, points, {"delay_0": 30e-12, "out_0": 0.0, "out_1": 1.2}, 1.2)
    with pytest.raises(LoadError, match="disagrees"):
        convert_receiver(case, points, {**good, "out_1": 0.5}, 1.2)


def test_decks_drive_every_copy_and_load_all_but_the_first_lightly():
    header = kit.read_liberty_header(kit.kit_paths().liberty)
    case = nand_case()
    text = deck(case, [(0.0186, 0.0234, "rise")], header, TT, Path("driver.spice"), fanout=4)
    print(text)
    assert [line.split()[0] for line in text.splitlines() if line.startswith("xdut_")] == \
        ["xdut_0", "xdut_1", "xdut_2", "xdut_3"]
    assert "alter cload_0 = 2.340000e-14" in text
    assert sum(f"alter cload_{copy} = 1.000000e-15" in text for copy in (1, 2, 3)) == 3
    assert "targ v(out_0) val=0.6 fall=1" in text

    # a ramp straight into the pin, from low for a rising pin
    ramps = receiver_deck(case, [(0.0186, 0.0234, "rise")], header, TT)
    assert "vin_pin A 0" in ramps and "xdut out_0 A vside_B" not in ramps
    assert "alter @vin_pin[pwl] = [ 0 0 " in ramps and "trig v(A) val=0.6 rise=1 targ v(out_0) val=0.6 fall=1" in ramps
    with pytest.raises(LoadError, match="at least one copy"):
        deck(case, [(0.0186, 0.0234, "rise")], header, TT, Path("driver.spice"), fanout=0)

    # each copy on the driver settles a quarter of a nanosecond longer, with the same largest step
    def transient(text):
        return next(line.split() for line in text.splitlines() if line.startswith("tran "))

    alone = transient(deck(case, [(0.0186, 0.0234, "rise")], header, TT, Path("driver.spice"), fanout=1))
    four = transient(text)
    print(alone, four)
    assert float(four[2]) - float(alone[2]) == pytest.approx(3 * 250e-12, rel=1e-5)
    assert four[4] == alone[4]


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


def through_delays(tmp_path, value, slew_ns, load_pf, edge):
    """The delay through four sg13g2_inv_1 pins, the driver into four times a plain capacitor and that
    driver's slew, and the cell under a ramp of that slew, in decks of this test's own."""
    paths = kit.kit_paths()
    ramp = slew_ns * 1e-9 / 0.6
    start, end = (1.2, 0) if edge == "rise" else (0, 1.2)
    low, high = (0.24, 0.96) if edge == "rise" else (0.96, 0.24)
    out_edge = "fall" if edge == "rise" else "rise"
    text = (CASES / "through_plain.sp").read_text()
    for key, item in {"{value}": f"{4 * value:.6e}", "{ramp_end}": f"{100e-12 + ramp:.6e}",
                      "{load}": f"{load_pf * 1e-12:.6e}", "{start}": str(start), "{end}": str(end),
                      "{drive_edge}": out_edge, "{out_edge}": out_edge, "{edge}": edge,
                      "{from}": str(low), "{to}": str(high)}.items():
        text = text.replace(key, item)
    found = run(Job("through", text, tmp_path / "through", ["through", "plain", "slew"], paths.spiceinit)).result

    text = (CASES / "ramp_cell.sp").read_text()
    for key, item in {"{ramp_end}": f"{100e-12 + found['slew'] / 0.6:.6e}", "{load}": f"{load_pf * 1e-12:.6e}",
                      "{start}": str(end), "{end}": str(start), "{edge}": edge, "{out_edge}": out_edge}.items():
        text = text.replace(key, item)
    cell = run(Job("ramp", text, tmp_path / "ramp", ["cell"], paths.spiceinit)).result["cell"]
    return found["through"], found["plain"] + cell


def test_one_fitted_capacitance_range_end_and_late_end_against_a_second_simulation(tmp_path):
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

    # the late end of the rise range on the heaviest net at 18.6 ps: through four pins, and as a timer takes it
    late = next(item for item in pin.through if item.edge == "rise" and item.slew == 0.0186
                and item.load == late_load(header) and item.fanout == 4)
    through, model = through_delays(tmp_path, pin.ranges["rise"][1], 0.0186, late_load(header), "rise")
    print(f"late end {pin.ranges['rise'][1] / FF:.3f} fF: check {late.pin_delay / PS:.2f} ps through the cell and "
          f"{late.plain_delay / PS:.2f} ps as a timer takes it, test decks {through / PS:.2f} and {model / PS:.2f} ps")
    assert not late.one_sided
    assert late.pin_delay / PS == pytest.approx(through / PS, abs=0.5)
    assert late.plain_delay / PS == pytest.approx(model / PS, abs=0.5)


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
    expect = [f"{kind}_{index}" for index in range(2) for kind in ("pin", "through", "out")]
    found = run(Job("a221oi", text, tmp_path / "a221oi", expect, paths.spiceinit))
    delays = convert(case, points, found.result, TT.vdd)
    print(f"n2_a221oi_1 A1 with A2 high: {delays[points[0]][0] / PS:.2f} ps rising, "
          f"{delays[points[1]][0] / PS:.2f} ps falling")
