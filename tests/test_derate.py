"""Derates of multiple-input switching: edges, factors, tables and the written files"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from urma import derate, derate_run
from urma.derate import DerateError, Factor, Ratio

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "derate"
SLEWS = (0.0186, 0.3294, 2.5074)
LOADS = (0.001, 0.0038, 0.0234)


def ratio(value, kind="early", slew=0.0186, load=0.001, pin="A1", edge="rise", cell="sg13g2_a21oi_1", skew=0.0):
    return Ratio(cell, pin, edge, kind, f"{cell}.A1_A2.{edge}.B1lo.s{slew:g}.l{load:g}", slew, load, value, skew)


# the input edge of an arc

@pytest.mark.parametrize("sense, output, edge", [
    ("negative_unate", "rise", "fall"), ("negative_unate", "fall", "rise"),
    ("positive_unate", "rise", "rise"), ("positive_unate", "fall", "fall"),
])
def test_the_input_edge_follows_the_sense(sense, output, edge):
    assert derate.input_edge(sense, output) == edge


@pytest.mark.parametrize("sense, output", [("non_unate", "rise"), ("negative", "rise"), ("negative_unate", "up")])
def test_an_arc_without_one_input_edge_fails(sense, output):
    with pytest.raises(DerateError):
        derate.input_edge(sense, output)


# factors

@pytest.mark.parametrize("kind, value, factor", [
    ("early", 0.75, 0.75), ("early", 1.000001, 1.0), ("early", -0.000001, 0.0), ("early", -0.475, 0.0),
    ("late", 1.4, 1.4), ("late", 0.999999, 1.0), ("late", 2.000001, 2.0), ("late", 2.396, 2.0),
])
def test_a_bound_is_held_to_early_from_zero_to_one_and_late_from_one_to_two(kind, value, factor):
    assert derate.clamp(kind, value) == factor


@pytest.mark.parametrize("kind, value, passes", [
    ("early", 1.0, True), ("early", 1.000001, False), ("early", 0.0, True), ("early", -0.000001, False),
    ("late", 1.0, True), ("late", 0.999999, False), ("late", 2.0, True), ("late", 2.000001, False),
    ("late", float("nan"), False), ("nokind", 1.0, False),
])
def test_the_writer_refuses_a_factor_just_past_each_limit(kind, value, passes):
    factor = Factor("sg13g2_a21oi_1", "rise", kind, ratio(value, kind if kind in derate.KINDS else "early"), value)
    if passes:
        text = derate.sdc_text("urma_complex_tt_1p20V_27C", [factor], "a test")
        assert f"-cell_delay {value:.6f}" in text
    else:
        with pytest.raises(DerateError):
            derate.sdc_text("urma_complex_tt_1p20V_27C", [factor], "a test")


@pytest.mark.parametrize("kind, low, high, picked", [("early", 0.6, 0.8, 0.6), ("late", 1.2, 1.5, 1.5)])
def test_the_more_extreme_ratio_in_either_order(kind, low, high, picked):
    first, second = ratio(low, kind, pin="A1"), ratio(high, kind, pin="A2")
    assert derate.more_extreme(kind, first, second).ratio == picked
    assert derate.more_extreme(kind, second, first).ratio == picked


@pytest.mark.parametrize("kind", ["early", "late"])
def test_a_table_keeps_the_extreme_at_each_point_in_either_order(kind):
    values = [0.7, 0.5, 0.9] if kind == "early" else [1.3, 1.5, 1.1]
    for order in (values, values[::-1]):
        table = derate.Table("sg13g2_a21oi_1", "rise", kind, SLEWS, LOADS)
        for index, value in enumerate(order):
            table.add(ratio(value, kind, pin=f"A{index}"))
            table.add(ratio(value * 1.01 if kind == "early" else value * 0.99, kind, slew=SLEWS[1]))
        expected = min(values) if kind == "early" else max(values)
        assert table.entries[(SLEWS[0], LOADS[0])].ratio == expected


def test_a_ratio_off_the_sweep_grid_fails():
    with pytest.raises(DerateError, match="not on the sweep's grid"):
        derate.build_tables([ratio(0.7, slew=0.1)], SLEWS, LOADS)


def test_each_cell_and_edge_gets_its_own_factor_at_the_reference_slew_and_load():
    found = [ratio(0.7, "early", edge="rise"), ratio(0.5, "early", edge="fall"),
             ratio(1.3, "late", edge="rise"), ratio(1.6, "late", edge="fall")]
    # further out at another point, which the reference does not see
    found += [ratio(0.2, "early", edge="rise", slew=SLEWS[2]), ratio(1.9, "late", edge="fall", slew=SLEWS[2])]
    tables = derate.build_tables(found, SLEWS, LOADS)
    factors = {(factor.edge, factor.kind): factor.value for factor in derate.cell_factors(tables, SLEWS[0], LOADS[0])}
    assert factors == {("rise", "early"): 0.7, ("fall", "early"): 0.5, ("rise", "late"): 1.3, ("fall", "late"): 1.6}
    with pytest.raises(DerateError, match="no ratio at the reference"):
        derate.cell_factors(tables, SLEWS[1], LOADS[0])


# fits.json

def record(**changes):
    found = {"curve": "sg13g2_a21oi_1.A1_A2.fall.B1lo.s0.0186.l0.001", "cell": "sg13g2_a21oi_1",
             "case": "sg13g2_a21oi_1.A1_A2.fall.B1lo", "top": "A1", "bottom": "A2", "rising": True, "edge": "fall",
             "joint": "series", "side": [["B1", False]],
             "states": {"A1": [["A2", True], ["B1", False]], "A2": [["A1", True], ["B1", False]]},
             "slew": 0.0186, "load": 0.001, "early_any_skew": [0.96, -1e-11, "A1"],
             "late_any_skew": [1.3, 2e-12, "A2"]}
    found.update(changes)
    return found


def negative(cell, pin, state):
    return "negative_unate"


def test_a_record_gives_an_early_and_a_late_bound_under_its_input_edge():
    early, late = derate.ratios_of(derate.Fits("tt_1p20V_27C", SLEWS, LOADS, (record(),), ()), negative)
    assert (early.kind, early.edge, early.ratio, early.pin) == ("early", "rise", 0.96, "A1")
    assert (late.kind, late.edge, late.ratio, late.pin) == ("late", "rise", 1.3, "A2")


def test_a_sense_that_disagrees_with_the_swept_edge_fails():
    with pytest.raises(DerateError, match="the sweep drove the pin rising"):
        derate.ratios_of(derate.Fits("tt_1p20V_27C", SLEWS, LOADS, (record(),), ()),
                         lambda cell, pin, state: "positive_unate")
    # one pin of the two is enough
    with pytest.raises(DerateError, match="sense of A2"):
        derate.ratios_of(derate.Fits("tt_1p20V_27C", SLEWS, LOADS, (record(),), ()),
                         lambda cell, pin, state: "negative_unate" if pin == "A1" else "positive_unate")


@pytest.mark.parametrize("changes", [{"early_any_skew": [0.9]}, {"late_any_skew": ["x", 0.0, "A1"]},
                                     {"rising": "yes"}, {"early_any_skew": [float("nan"), 0.0, "A1"]},
                                     {"slew": None}, {"late_any_skew": [1.2, 0.0, "B1"]}, {"states": {"A1": []}}])
def test_a_garbled_record_fails(changes):
    broken = record(**changes)
    with pytest.raises(DerateError):
        derate.ratios_of(derate.Fits("tt_1p20V_27C", SLEWS, LOADS, (broken,), ()), negative)


def fits_file(tmp_path, **changes):
    data = {"corner": "tt_1p20V_27C", "cells": {"sg13g2_a21oi_1": "skew"}, "slews": list(SLEWS),
            "loads": list(LOADS), "delay_ratios": [record()], "delay_left_out": []}
    data.update(changes)
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(data))
    return path


def test_a_fits_file_is_read(tmp_path):
    fits = derate.read_fits(fits_file(tmp_path))
    assert fits.slews == SLEWS and len(fits.records) == 1 and fits.cells == {"sg13g2_a21oi_1": "skew"}
    assert fits.generator == "not recorded"
    assert derate.read_fits(fits_file(tmp_path, generator="`urma mis` at commit 0")).generator == "`urma mis` at commit 0"


@pytest.mark.parametrize("changes", [{"slews": [0.3, 0.1]}, {"loads": ["a", 1]}, {"delay_ratios": {}},
                                     {"cells": ["sg13g2_a21oi_1"]}, {"loads": [0.001]}])
def test_a_garbled_fits_file_fails(tmp_path, changes):
    with pytest.raises(DerateError):
        derate.read_fits(fits_file(tmp_path, **changes))


def test_a_missing_or_unreadable_fits_file_fails(tmp_path):
    with pytest.raises(DerateError, match="run urma mis first"):
        derate.read_fits(tmp_path / "fits.json")
    (tmp_path / "fits.json").write_text("{")
    with pytest.raises(DerateError, match="not JSON"):
        derate.read_fits(tmp_path / "fits.json")
    path = fits_file(tmp_path)
    data = json.loads(path.read_text())
    del data["delay_ratios"]
    path.write_text(json.dumps(data))
    with pytest.raises(DerateError, match="written by an earlier urma mis"):
        derate.read_fits(path)


# the per-instance interpolation in sta/mis_derate.tcl

TABLE = "{1 2 4} {8 16 32} {64 128 256}"


def tcl(tmp_path, lines):
    """Run Tcl lines in OpenSTA with the derate procedures loaded, and return what they print."""
    from urma.downstream import STA_BAD_LINE, run_tool

    script = tmp_path / "probe.tcl"
    script.write_text("\n".join([f"source {ROOT / 'sta' / 'mis_derate.tcl'}", *lines, ""]))
    return run_tool("sta", ["sta", "-no_init", "-exit", str(script)], {}, tmp_path, "probe.log", STA_BAD_LINE)


def between(low, high, share):
    """A share of the way from low to high in the logarithm."""
    return low ** (1 - share) * high ** share


def along(low, high, share):
    """A share of the way from low to high on a straight line."""
    return low + (high - low) * share


@pytest.mark.parametrize("slew, load, expected", [
    # the middle of the last interval of both axes: the mean of that cell's four corners
    (along(0.3294, 2.5074, 0.5), between(0.0038, 0.0234, 0.5), (16 + 32 + 128 + 256) / 4),
    # off the grid in slew only, on a load of the grid
    (along(0.0186, 0.3294, 0.25), 0.0038, 2 * 0.75 + 16 * 0.25),
    # off the grid in load only, in its first interval
    (2.5074, between(0.001, 0.0038, 0.75), 64 * 0.25 + 128 * 0.75),
    # off the grid in both, a quarter into the first slew interval and three quarters into the last load interval
    (along(0.0186, 0.3294, 0.25), between(0.0038, 0.0234, 0.75),
     0.75 * (2 * 0.25 + 4 * 0.75) + 0.25 * (16 * 0.25 + 32 * 0.75)),
    # past the grid's ends the table's edge holds, down to an ideal input and an open output
    (5.0, 0.0001, 64), (0.001, 1.0, 4), (0.0, 0.0, 1),
])
def test_the_interpolation_linear_in_slew_and_in_the_logarithm_of_load(tmp_path, slew, load, expected):
    text = tcl(tmp_path, [f"puts \"VALUE [urma_mis_interpolate {{0.0186 0.3294 2.5074}} {{0.001 0.0038 0.0234}} "
                          f"{{{TABLE}}} {slew!r} {load!r}]\""])
    value = float(text.split("VALUE ")[1].split()[0])
    print(f"slew {slew:.6g} ns, load {load:.6g} pF: {value:.6f} against {expected:.6f}")
    assert value == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("call", [
    "urma_mis_interpolate {0.0186 0.3294 2.5074} {0.001 0.0038 0.0234} {{1 2 4} {8 16 x} {64 128 256}} 0.1 0.002",
    "urma_mis_interpolate {0.0186 0.3294 2.5074} {0.001 0.0038 0.0234} {{1 2 4} {8 16 32}} 0.1 0.002",
    "urma_mis_interpolate {0.3294 0.0186 2.5074} {0.001 0.0038 0.0234} {" + TABLE + "} 0.1 0.002",
    "urma_mis_interpolate {0.0186 0.3294 2.5074} {0.001 0.0038 0.0234} {" + TABLE + "} -0.1 0.002",
    "urma_mis_position {0.0186 0.3294} 0.1 cubic",
])
def test_a_garbled_table_or_point_fails_in_tcl(tmp_path, call):
    from urma.downstream import DownstreamError

    with pytest.raises(DownstreamError):
        tcl(tmp_path, [call])


@pytest.mark.parametrize("kind, factor, passes", [
    ("early", "1.0", True), ("early", "1.000001", False), ("early", "-0.000001", False),
    ("late", "1.0", True), ("late", "0.999999", False), ("late", "2.0", True), ("late", "2.000001", False),
    ("late", "x", False),
])
def test_the_instance_writer_refuses_a_factor_just_past_each_limit(tmp_path, kind, factor, passes):
    from urma.downstream import DownstreamError

    if passes:
        assert "CHECKED" in tcl(tmp_path, [f"urma_mis_check {kind} {factor}", "puts CHECKED"])
    else:
        with pytest.raises(DownstreamError):
            tcl(tmp_path, [f"urma_mis_check {kind} {factor}"])


def test_the_tcl_clamp_holds_early_from_zero_to_one_and_late_from_one_to_two(tmp_path):
    text = tcl(tmp_path, ["foreach {kind value} {early 1.2 early -0.3 early 0.6 late 0.9 late 1.7 late 2.4} {",
                          "  puts \"CLAMP $kind $value [urma_mis_clamp $kind $value]\"", "}"])
    found = [line.split()[1:] for line in text.splitlines() if line.startswith("CLAMP")]
    assert [(kind, float(value), float(held)) for kind, value, held in found] == [
        ("early", 1.2, 1.0), ("early", -0.3, 0.0), ("early", 0.6, 0.6), ("late", 0.9, 1.0), ("late", 1.7, 1.7),
        ("late", 2.4, 2.0)]


# the bounds of one curve

PS = 1e-12


def pair_case(joint):
    from urma.mis import Case
    from urma.stacks import Pair

    pair = Pair("sg13g2_a21oi_1", "A1", "A2", "nmos", None, "A1", "A2", "XN1", "XN2")
    rising = joint == "series"
    return Case("sg13g2_a21oi_1", pair, (("B1", False),), rising, "fall" if rising else "rise", joint)


@pytest.mark.parametrize("joint, points, early, late", [
    # both together at zero skew: the faster pin sets the early bound and the slower the late one
    ("parallel", [(0.0, 30 * PS), (100 * PS, 48 * PS)], (0.75, 0.0, "A1"), (0.6, 0.0, "A1")),
    # far apart the completing pin's own delay holds, and the other input's derated arrival cannot help
    ("series", [(0.0, 60 * PS), (100 * PS, 41 * PS)], (1.5, 0.0, "A2"), (1.2, 0.0, "A2")),
])
def test_the_bounds_of_a_curve_in_either_order_of_its_skews(joint, points, early, late):
    from urma.mis_fit import derate_bounds

    references = {"A1": 50 * PS, "A2": 40 * PS}
    for order in (points, points[::-1]):
        skews, delays = zip(*order)
        found = derate_bounds(pair_case(joint), skews, delays, references, references)
        assert [(round(item.ratio, 9), item.skew, item.pin) for item in found] == [early, late]


def test_the_early_bound_lets_the_earlier_arrival_meet_the_joint_delay():
    from urma.mis_fit import derate_bounds

    # A2 arrives 10 ps after A1 and the output switches 30 ps after A1: A1 reaches the output by then with 0.6 of
    # its 50 ps and A2 with 0.5 of its 40 ps, so an early derate of 0.6 lets the earlier arrival meet it; the late
    # bound uses each pin's slowest group, 60 ps for A2
    early, late = derate_bounds(pair_case("parallel"), [10 * PS], [30 * PS], {"A1": 50 * PS, "A2": 40 * PS},
                                {"A1": 50 * PS, "A2": 60 * PS})
    assert early.ratio == pytest.approx(0.6) and late.ratio == pytest.approx(20 / 60)


@pytest.mark.parametrize("references", [{"A1": 50 * PS, "A2": 0.0}, {"A1": -1 * PS, "A2": 40 * PS}, {"A1": 50 * PS}])
def test_bounds_without_a_positive_single_input_delay_fail(references):
    from urma.mis import MisError
    from urma.mis_fit import derate_bounds

    with pytest.raises(MisError, match="no positive single-input delay"):
        derate_bounds(pair_case("parallel"), [0.0], [30 * PS], references, {"A1": 50 * PS, "A2": 40 * PS})
    with pytest.raises(MisError, match="no positive single-input delay"):
        derate_bounds(pair_case("parallel"), [0.0], [30 * PS], {"A1": 50 * PS, "A2": 40 * PS}, references)


# both inputs together

def together(delay, singles, slowest):
    from urma.derate_sweep import Together

    return Together(pair_case("parallel"), 0.0186, 0.001, delay, singles, slowest)


@pytest.mark.parametrize("singles, slowest, fast, slow", [
    ({"A1": 50 * PS, "A2": 40 * PS}, {"A1": 55 * PS, "A2": 60 * PS}, "A2", "A2"),
    ({"A1": 40 * PS, "A2": 50 * PS}, {"A1": 60 * PS, "A2": 55 * PS}, "A1", "A1"),
])
def test_both_inputs_together_take_the_faster_pin_early_and_the_slower_group_late(singles, slowest, fast, slow):
    # 30 ps together: early analysis takes the earlier arrival (0.75 of 40 ps), late the later one (0.5 of 60 ps)
    (early, early_pin), (late, late_pin) = together(30 * PS, singles, slowest).derates()
    assert (early, early_pin) == (pytest.approx(0.75), fast)
    assert (late, late_pin) == (pytest.approx(0.5), slow)


@pytest.mark.parametrize("delay, singles", [
    (30 * PS, {"A1": 50 * PS, "A2": 0.0}), (float("nan"), {"A1": 50 * PS, "A2": 40 * PS}),
    (30 * PS, {"A1": 50 * PS, "A2": float("inf")}),
])
def test_together_without_numbers_fails(delay, singles):
    with pytest.raises(DerateError):
        together(delay, singles, {"A1": 50 * PS, "A2": 40 * PS}).derates()


def test_the_grid_centres_lie_halfway_in_slew_and_in_the_logarithm_of_load():
    from urma.derate_sweep import centres

    assert centres((0.1, 0.3), (0.001, 0.004)) == [(pytest.approx(0.2), pytest.approx(0.002))]


@pytest.mark.parametrize("modelled, passes", [
    # 5 % of 100 ps, and 2 ps where 5 % is less
    (104.99 * PS, True), (105.01 * PS, False), (94.99 * PS, False), (95.01 * PS, True),
])
def test_the_bound_between_grid_points_just_inside_and_just_past(modelled, passes):
    from urma.derate_sweep import Unseen

    item = together(100 * PS, {"A1": 120 * PS, "A2": 130 * PS}, {"A1": 120 * PS, "A2": 130 * PS})
    assert Unseen(item, "early", modelled / (120 * PS), modelled).passed is passes
    small = together(10 * PS, {"A1": 20 * PS, "A2": 30 * PS}, {"A1": 20 * PS, "A2": 30 * PS})
    assert Unseen(small, "early", 0.5, 11.99 * PS).passed and not Unseen(small, "early", 0.5, 12.01 * PS).passed


def test_the_python_interpolation_between_grid_points_matches_the_tcl_one():
    from urma.derate_sweep import interpolate

    slews, loads = (0.0186, 0.3294, 2.5074), (0.001, 0.0038, 0.0234)
    values = [[1, 2, 4], [8, 16, 32], [64, 128, 256]]
    table = {(slew, load): values[row][column] for row, slew in enumerate(slews) for column, load in enumerate(loads)}
    assert interpolate(slews, loads, table, along(0.3294, 2.5074, 0.5), between(0.0038, 0.0234, 0.5)) == \
        pytest.approx(108)
    assert interpolate(slews, loads, table, 5.0, 0.0001) == 64


# one derate against two direct ngspice delays

def test_the_early_fall_derate_against_plain_delays_of_both_inputs_together_and_alone(tmp_path):
    from urma import derate_sweep as sweep
    from urma import mis
    from urma.corners import corner
    from urma.spice import Job, run

    # the derates of sg13g2_a21oi_1 at 18.6 ps and 1 fF from the together deck and a committed library
    cell = "sg13g2_a21oi_1"
    setup, cells_dir, kit_spice, functions = mis.prepare([cell], corner("tt_1p20V_27C"), tmp_path / "mis", ROOT)
    references = {cell: mis.References(ROOT / "tests" / "cases" / "mis" / "urma_complex_tt_1p20V_27C.lib", [cell],
                                       1.0)}
    cases = mis.swept_cases(mis.plan_cell(setup, cell, functions[cell], cells_dir, kit_spice).cases, references[cell],
                            setup.inputs[cell])
    runner = sweep.TogetherRunner(setup, tmp_path / "work", 2, cells_dir, kit_spice, print)
    found = sweep.measure(runner, cases, [(0.0186, 0.001)], references, setup.inputs, "test", "test")
    sense = lambda name, pin, state: references[name].group(name, pin, state).sense
    ratios = [ratio for case in cases for ratio in sweep.ratios([item for item in found if item.case == case],
                                                                sweep.case_edge(case, setup.inputs[cell], sense))]
    tables = derate.build_tables(ratios, (0.0186,), (0.001,))[cell]
    written = {edge: tables[(edge, "early")].entries[(0.0186, 0.001)].ratio for edge in derate.EDGES}

    # A1 and A2 falling together raise Y through both pFETs; alone, the faster pin sets the early derate
    plain = run(Job("plain", (CASES / "plain_together.sp").read_text(), tmp_path / "plain",
                    ["together", "a1", "a2"], setup.spiceinit)).result
    hand = plain["together"] / min(plain["a1"], plain["a2"])
    print(f"together {plain['together'] / PS:.2f} ps, A1 alone {plain['a1'] / PS:.2f} ps, A2 alone "
          f"{plain['a2'] / PS:.2f} ps: {hand:.4f} by hand, {written['fall']:.4f} written under -fall "
          f"and {written['rise']:.4f} under -rise")
    assert written["fall"] == pytest.approx(hand, rel=0.01)
    # the factor of the other input edge lies outside that bound, so a swapped edge fails
    assert abs(written["rise"] - hand) > 0.01 * hand


# a run's inputs

def test_a_run_refuses_fits_of_another_corner_and_a_cell_that_was_not_swept(tmp_path):
    folder = tmp_path / "mis" / "tt_1p20V_125C"
    folder.mkdir(parents=True)
    fits_file(folder)
    with pytest.raises(DerateError, match="was written at tt_1p20V_27C") as refused:
        derate_run.run_derate("tt_1p20V_125C", ["sg13g2_a21oi_1"], tmp_path, 1, "a test", progress=print)
    assert str(folder / "fits.json") in str(refused.value)
    folder = tmp_path / "mis" / "tt_1p20V_27C"
    folder.mkdir(parents=True)
    fits_file(folder)
    with pytest.raises(DerateError, match="holds no sweep of n2_a21oi_1"):
        derate_run.run_derate("tt_1p20V_27C", ["sg13g2_a21oi_1", "n2_a21oi_1"], tmp_path, 1, "a test", progress=print)


def test_a_cell_with_a_glitch_study_only_gets_no_derate_and_no_pending_row(tmp_path):
    folder = tmp_path / "mis" / "tt_1p20V_27C"
    folder.mkdir(parents=True)
    fits_file(folder, cells={"sg13g2_xor2_1": "glitch"}, delay_ratios=[])
    run = derate_run.run_derate("tt_1p20V_27C", ["sg13g2_xor2_1"], tmp_path, 1, "a test", progress=print)
    assert run.tables == {} and "glitch study" in run.not_swept["sg13g2_xor2_1"]
    assert derate_run.verdict(run, []) == ([], [])


# the cases that an instance can take

CASE_LINES = {
    "A1_A2 low": "{edge rise top A1 bottom A2 side {B1 0} early {{0.9 0.9} {0.9 0.9}} late {{1.2 1.2} {1.2 1.2}}}",
    "B1_A1": "{edge rise top B1 bottom A1 side {A2 1} early {{0.5 0.5} {0.5 0.5}} late {{1.8 1.8} {1.8 1.8}}}",
    "A1_A2 high": "{edge rise top A1 bottom A2 side {B1 1} early {{0.3 0.3} {0.3 0.3}} late {{1.9 1.9} {1.9 1.9}}}",
}


def instance_derates(tmp_path, order, script="instances.tcl", lines=CASE_LINES):
    from urma.downstream import STA_BAD_LINE, run_tool

    factors = tmp_path / "factors.tcl"
    factors.write_text("\n".join([
        "set urma_mis_ratios {}", "dict set urma_mis_ratios tp_a21oi_1 slews {0.01 2}",
        "dict set urma_mis_ratios tp_a21oi_1 loads {0.001 0.1}",
        "dict set urma_mis_ratios tp_a21oi_1 cases {" + " ".join(lines[name] for name in order) + "}", ""]))
    text = run_tool("sta", ["sta", "-no_init", "-exit", str(CASES / script)], {
        "URMA_LIBERTY": str(ROOT / "tests" / "cases" / "paths" / "path_cells.lib"),
        "URMA_NETLIST": str(CASES / "two_cells.v"), "URMA_FACTORS": str(factors), "URMA_STA": str(ROOT / "sta"),
        "URMA_OUT": str(tmp_path / "instances.sdc")}, tmp_path, "sta.log", STA_BAD_LINE)
    found = {}
    for line in text.splitlines():
        if line.startswith("DERATE"):
            name, edge, kind, value = line.split()[1:]
            found[(name, edge, kind)] = float(value)
    return found, (tmp_path / "instances.sdc").read_text()


@pytest.mark.parametrize("order", [("A1_A2 low", "B1_A1", "A1_A2 high"), ("A1_A2 high", "B1_A1", "A1_A2 low")])
def test_an_instance_takes_only_the_cases_that_can_happen_there_in_either_order(tmp_path, order):
    found, text = instance_derates(tmp_path, order)
    # B1 tied low: only the A1/A2 case swept with B1 low can happen
    assert found[("tied", "rise", "early")] == 0.9 and found[("tied", "rise", "late")] == 1.2
    # B1 on a port could be either level and could switch with A1, so every case counts
    assert found[("ported", "rise", "early")] == 0.3 and found[("ported", "rise", "late")] == 1.9
    # no case of either instance has a falling input
    assert not any(edge == "fall" for _, edge, _ in found)
    assert "tied tp_a21oi_1 input fall: no pair of this instance switches together, so no derate" in text


def test_early_and_late_derates_take_the_load_of_their_own_analysis(tmp_path):
    # a factor that moves with the logarithm of load, on outputs loaded by 2 fF early and 20 fF late: early
    # 0.2 + 0.6 log(2) / log(100) and late 1.1 + 0.6 log(20) / log(100)
    lines = {"ramp": "{edge rise top A1 bottom A2 side {B1 0} early {{0.2 0.8} {0.2 0.8}} late {{1.1 1.7} {1.1 1.7}}}"}
    found, text = instance_derates(tmp_path, ("ramp",), "instances_range.tcl", lines)
    early = 0.2 + 0.6 * math.log10(2) / 2
    late = 1.1 + 0.6 * math.log10(20) / 2
    print(f"early {found[('tied', 'rise', 'early')]} against {early:.6f}, late {found[('tied', 'rise', 'late')]} "
          f"against {late:.6f}")
    assert found[("tied", "rise", "early")] == pytest.approx(early, abs=1e-6)
    assert found[("tied", "rise", "late")] == pytest.approx(late, abs=1e-6)
    assert "early: derate 0.2903 over 1 case at slews (ns) A1 0.1, A2 0.1 and load 0.002 pF" in text


def factors_file(tmp_path, case_text):
    path = tmp_path / "factors.tcl"
    path.write_text("\n".join(["set urma_mis_ratios {}", "dict set urma_mis_ratios tp_a21oi_1 slews {0.01 2}",
                               "dict set urma_mis_ratios tp_a21oi_1 loads {0.001 0.1}",
                               f"dict set urma_mis_ratios tp_a21oi_1 cases {{{case_text}}}", ""]))
    return path


@pytest.mark.parametrize("case_text, passes", [
    (CASE_LINES["A1_A2 low"], True),
    (CASE_LINES["A1_A2 low"].replace("{0.9 0.9} {0.9 0.9}", "{0.9 x} {0.9 0.9}"), False),
    (CASE_LINES["A1_A2 low"].replace(" top A1", ""), False),
    (CASE_LINES["A1_A2 low"].replace("late {{1.2 1.2} {1.2 1.2}}", "late {{1.2 1.2}}"), False),
])
def test_opensta_reads_written_derates_and_refuses_garbled_tables(tmp_path, case_text, passes):
    from urma.downstream import DownstreamError

    sdc = tmp_path / "cells.sdc"
    sdc.write_text(derate.sdc_text("path_test", [Factor("tp_a21oi_1", "rise", "early", ratio(0.9), 0.9)], "a test"))
    library = ROOT / "tests" / "cases" / "paths" / "path_cells.lib"
    if passes:
        assert derate_run.read_derates(library, sdc, factors_file(tmp_path, case_text), tmp_path) == 1
    else:
        with pytest.raises(DownstreamError):
            derate_run.read_derates(library, sdc, factors_file(tmp_path, case_text), tmp_path)


# pending rows of a run

def between_run(*, missed: bool, left_out: bool) -> derate_run.DerateRun:
    """A run of one swept cell with one derated joint delay between grid points, which misses 5 % or 2 ps or holds,
    and which the path check leaves out of the derate files or keeps."""
    from types import SimpleNamespace

    from urma.derate_sweep import Unseen

    cell = "sg13g2_a21oi_1"
    item = SimpleNamespace(case=SimpleNamespace(cell=cell), delay=100e-12, label=f"{cell}.B1_A1.fall.A2hi.s0.95")
    run = derate_run.DerateRun("tt_1p20V_27C", [cell], {cell: {}}, {}, {}, (0.3294, 0.0038), (SLEWS, LOADS))
    run.unseen = [Unseen(item, "late", 1.0, (108e-12 if missed else 103e-12))]
    if left_out:
        run.left_out[cell] = "path check: the late path is +11.05 % against ngspice"
        del run.tables[cell]
    return run


@pytest.mark.parametrize("left_out", [False, True])
def test_a_cell_is_judged_between_grid_points_whether_or_not_the_path_check_leaves_it_out(left_out):
    between = derate_run.between_key("sg13g2_a21oi_1", "tt_1p20V_27C")
    derates = derate_run.derate_key("sg13g2_a21oi_1", "tt_1p20V_27C")
    missed = between_run(missed=True, left_out=left_out)
    rows = derate_run.pending_rows(missed)
    assert between in rows and "1 of 1 derated joint delays" in rows[between]
    assert (derates in rows) is left_out
    listed = [between, derates] if left_out else [between]
    assert derate_run.verdict(missed, listed)[0] == []

    # the row of a cell that misses is never read as stale, and a row of a cell that holds is
    assert any(between in problem for problem in derate_run.verdict(missed, listed[1:])[0])
    held = between_run(missed=False, left_out=left_out)
    assert between not in derate_run.pending_rows(held)
    assert any(between in problem for problem in derate_run.verdict(held, listed)[0])
