"""Multiple-input switching: cases, delay reference, fits and checks"""

import math
from pathlib import Path

import numpy as np
import pytest

from urma import mis, mis_far, mis_fit, mis_glitch, mis_report
from urma.mis import (Case, GlitchCase, MisError, Point, cases_of, completing_pin, midpoints, read_points, single_arc,
                      skew_axis)
from urma.mis_far import FarCheck, far_arcs
from urma.mis_glitch import glitch_brackets
from urma.mis_fit import Extreme, Unseen, extremes, unseen_error, worst_skew
from urma.stacks import Pair

PS = 1e-12
A21OI = "!((A1&A2)|B1)"
A21OI_INPUTS = ("A1", "A2", "B1")
XOR = "(A^B)"
A1_A2 = Pair("sg13g2_a21oi_1", "A1", "A2", "nmos", None, "A1", "A2", "XN1", "XN2")
B1_A1 = Pair("sg13g2_a21oi_1", "B1", "A1", "pmos", None, "B1", "A1", "XP2", "XP0")
XOR_PAIR = Pair("sg13g2_xor2_1", "B", "A", "nmos", None, "B", "A", "XN3", "XN4")


def case(pair=A1_A2, joint="series", rising=True, state=(("B1", False),)):
    edge = ("fall" if rising else "rise")
    return Case(pair.cell, pair, state, rising, edge, joint)


# cases from the function

def test_the_a1_a2_pair_has_a_series_and_a_parallel_case():
    found, glitches = cases_of("sg13g2_a21oi_1", A21OI, A21OI_INPUTS, A1_A2)
    assert glitches == []
    assert [(item.state, item.rising, item.edge, item.joint) for item in found] == [
        ((("B1", False),), True, "fall", "series"),
        ((("B1", False),), False, "rise", "parallel"),
    ]


def test_a_side_state_in_which_one_pin_alone_decides_is_no_case():
    # with A2 low, A1 never moves Y, so B1 alone decides
    found, _ = cases_of("sg13g2_a21oi_1", A21OI, A21OI_INPUTS, B1_A1)
    assert {item.state for item in found} == {(("A2", True),)}
    assert {(item.rising, item.joint) for item in found} == {(True, "parallel"), (False, "series")}


def test_xor_pairs_go_to_the_glitch_study():
    found, glitches = cases_of("sg13g2_xor2_1", XOR, ("A", "B"), XOR_PAIR)
    assert found == []
    assert {(item.top_rising, item.bottom_rising, item.level) for item in glitches} == {
        (True, True, False), (False, False, False), (True, False, True), (False, True, True)}


def test_a_pair_that_is_not_two_inputs_fails():
    wrong = Pair("sg13g2_a21oi_1", "A1", "C1", "nmos", None, "A1", "C1", "XN1", "XN2")
    with pytest.raises(MisError, match="not two inputs"):
        cases_of("sg13g2_a21oi_1", A21OI, A21OI_INPUTS, wrong)


# the delay reference

@pytest.mark.parametrize("joint, skew, pin", [
    ("series", 50 * PS, "A2"), ("series", -50 * PS, "A1"),
    ("parallel", 50 * PS, "A1"), ("parallel", -50 * PS, "A2"),
])
def test_the_completing_input_in_both_orders_on_both_edges(joint, skew, pin):
    assert completing_pin(case(joint=joint), skew) == pin


def deck_values(top, bottom, out, start=None, finish=None, end=0.0, index=0):
    start = out - 10 * PS if start is None else start
    finish = out + 10 * PS if finish is None else finish
    found = {"top": top, "bottom": bottom, "out": out, "start": start, "finish": finish, "end": end}
    return {f"{name}_{index}": value for name, value in found.items()}


@pytest.mark.parametrize("joint, top, bottom, delay", [
    # top first by 50 ps: the series edge counts from the later bottom input, the parallel edge from the top
    ("series", 100 * PS, 150 * PS, 50 * PS),
    ("parallel", 100 * PS, 150 * PS, 100 * PS),
    # bottom first by 50 ps
    ("series", 150 * PS, 100 * PS, 50 * PS),
    ("parallel", 150 * PS, 100 * PS, 100 * PS),
])
def test_the_delay_is_taken_from_the_completing_input(joint, top, bottom, delay):
    values = deck_values(top, bottom, 200 * PS)
    point = read_points(case(joint=joint), [bottom - top], values, 1.2, "deck")[0]
    assert point.delay == pytest.approx(delay)
    assert point.slew == pytest.approx(20 * PS)


def test_a_skew_other_than_the_one_asked_for_fails():
    values = deck_values(100 * PS, 150 * PS, 200 * PS)
    with pytest.raises(MisError, match="50.000 ps measured"):
        read_points(case(), [-50 * PS], values, 1.2, "deck")


def test_an_output_that_has_not_settled_fails():
    values = deck_values(100 * PS, 150 * PS, 200 * PS, end=0.02)
    with pytest.raises(MisError, match="ends at 0.02 V"):
        read_points(case(), [50 * PS], values, 1.2, "deck")


def test_a_missing_measure_fails():
    values = deck_values(100 * PS, 150 * PS, 200 * PS)
    del values["out_0"]
    with pytest.raises(MisError, match="no out_0"):
        read_points(case(), [50 * PS], values, 1.2, "deck")


def test_the_single_input_arcs_of_the_far_ends():
    series = case(joint="series")
    # top first: the bottom input completes with the top input already high
    assert far_arcs(series, 1e-9, A21OI_INPUTS) == (("A2", (("A1", True), ("B1", False))),
                                                   ("A1", (("A2", True), ("B1", False))))
    parallel = case(joint="parallel", rising=False)
    # top first: the top input completes with the bottom input still high
    assert far_arcs(parallel, 1e-9, A21OI_INPUTS) == (("A1", (("A2", True), ("B1", False))),
                                                     ("A2", (("A1", True), ("B1", False))))
    assert single_arc(parallel, "A2", A21OI_INPUTS) == (("A1", True), ("B1", False))


# skews

def test_the_skews_are_symmetric_and_packed_near_zero():
    skews = skew_axis(100 * PS, 9)
    assert skews[4] == 0
    assert np.allclose(skews, -skews[::-1])
    gaps = np.diff(skews)
    assert gaps[4] < gaps[5] < gaps[6] < gaps[7]
    assert skews[-1] == pytest.approx(100 * PS)


@pytest.mark.parametrize("count", [2, 8, 1])
def test_an_even_or_short_sweep_fails(count):
    with pytest.raises(MisError, match="odd count"):
        skew_axis(100 * PS, count)


def test_no_dense_skew_is_a_sample():
    samples = set(np.round(skew_axis(100 * PS) / PS, 9))
    dense = set(np.round(mis.dense_axis(100 * PS) / PS, 9))
    assert not samples & dense


def test_one_midpoint_between_each_pair_of_neighbours():
    assert midpoints([3.0, -1.0, 1.0]) == [0.0, 2.0]


# fits

def test_a_fit_reproduces_a_smooth_curve_and_the_same_seed_gives_the_same_fit():
    span = 300 * PS
    skews = skew_axis(span)
    curve = lambda skew: (40 + 15 * np.exp(-(skew / (60 * PS)) ** 2)) * PS
    first = mis_fit.Fit(skews, curve(skews), span)
    second = mis_fit.Fit(skews, curve(skews), span)
    between = np.array(midpoints(skews))
    assert np.max(np.abs(first(between) - curve(between))) < 0.5 * PS
    assert np.array_equal(first(between), second(between))


def test_a_fit_without_numbers_fails():
    with pytest.raises(MisError, match="not a number"):
        mis_fit.Fit([-1e-10, 0.0, 1e-10], [1e-11, math.nan, 1e-11], 1e-10)
    with pytest.raises(MisError, match="at least three"):
        mis_fit.Fit([-1e-10, 1e-10], [1e-11, 1e-11], 1e-10)


# the unseen-skew gate

@pytest.mark.parametrize("fitted, simulated, passed", [
    # 5 % of 100 ps
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    # 2 ps, which is larger than 5 % of 20 ps
    (21.99, 20.0, True), (22.01, 20.0, False),
    # a negative joint delay keeps its own bound
    (-41.99, -40.0, True), (-42.01, -40.0, False),
])
def test_the_unseen_bound_just_inside_and_just_past(fitted, simulated, passed):
    item = Unseen("curve", 0.0186, 0.001, "delay", 0.0, fitted * PS, simulated * PS)
    assert item.passed is passed


def test_an_unseen_skew_without_a_number_fails():
    with pytest.raises(MisError, match="no number"):
        unseen_error(math.nan, 1e-11)
    with pytest.raises(MisError, match="no number"):
        unseen_error(1e-11, None)


# the worst pick

def test_the_least_and_greatest_ratio_in_either_order():
    for order in ([0, 1, 2], [2, 1, 0]):
        skews = np.array([-1.0, 0.0, 1.0])[order]
        values = np.array([9.0, 12.0, 10.0])[order]
        least, greatest = extremes(skews, values, [10.0, 10.0, 10.0], ["A", "B", "C"])
        assert (least.ratio, least.skew) == (pytest.approx(0.9), -1.0)
        assert (greatest.ratio, greatest.skew) == (pytest.approx(1.2), 0.0)


def test_the_worst_skew_is_the_ratio_furthest_from_one_in_either_order():
    speed_up, slow_down = Extreme(0.7, -1.0, "A"), Extreme(1.2, 1.0, "B")
    assert worst_skew(speed_up, slow_down) is speed_up
    assert worst_skew(Extreme(0.9, -1.0, "A"), Extreme(1.2, 1.0, "B")).ratio == 1.2


def test_a_curve_without_finite_ratios_fails():
    with pytest.raises(MisError, match="finite"):
        extremes([0.0], [1.0], [0.0], ["A"])


# the far-skew check

def far(value, own, other, end="top first", quantity="delay"):
    return FarCheck("case", end, 0.0186, 0.001, quantity, value * PS, "A2", own * PS, "A1", other * PS)


def both_ends(top, bottom):
    """Both ends of one curve, each given as (value, own arc, other arc) in ps, with their verdicts."""
    return {check.end: check.verdict for check in
            mis_far.classify([far(*top, end="top first"), far(*bottom, end="bottom first")])}


@pytest.mark.parametrize("value, own, other, verdict", [
    # within 10 % of its own arc and further than 10 % from the other's, in both orders of the two arcs
    (42.1, 43.6, 38.1, "confirmed"), (42.0, 43.6, 48.5, "confirmed"),
    # within 10 % of both arcs, with the end on either side, in both orders
    (42.1, 43.6, 43.0, "undecided"), (43.4, 43.0, 43.6, "undecided"), (13.98, 14.00, 13.97, "undecided"),
    # more than 10 % from its own arc, nearer the other's or not
    (39.0, 43.6, 38.1, "miss"), (48.5, 38.1, 43.6, "miss"), (30.0, 43.6, 60.0, "miss"),
    # 10 % from its own arc, just inside and just past, below and above it
    (39.25, 43.6, 30.0, "confirmed"), (39.23, 43.6, 30.0, "miss"),
    (47.95, 43.6, 60.0, "confirmed"), (47.97, 43.6, 60.0, "miss"),
    # 10 % from the other arc, just inside and just past, below and above it
    (43.6, 43.6, 48.44, "undecided"), (43.6, 43.6, 48.46, "confirmed"),
    (43.6, 43.6, 39.64, "undecided"), (43.6, 43.6, 39.62, "confirmed"),
])
def test_each_far_verdict_of_an_end_whose_partner_holds(value, own, other, verdict):
    found = both_ends((value, own, other), (43.6, 43.6, 60.0))
    print(f"end {value} ps, own {own} ps, other {other} ps: {found['top first']}")
    assert found == {"top first": verdict, "bottom first": "confirmed"}


def test_a_swap_needs_both_ends_of_one_curve_at_the_other_arc():
    # the end of sg13g2_a221oi_1 at 18.6 ps and 1 fF on a correct build: -12.1 % from A1 and +3.7 % from B1
    toward = (81.88, 93.18, 78.96)
    assert both_ends(toward, (43.6, 43.6, 60.0)) == {"top first": "miss", "bottom first": "confirmed"}
    assert both_ends((43.6, 43.6, 60.0), toward) == {"top first": "confirmed", "bottom first": "miss"}
    assert both_ends(toward, (39.0, 43.6, 38.1)) == {"top first": "swap", "bottom first": "swap"}

    # one end at the other arc and one undecided is no swap
    assert both_ends(toward, (42.1, 43.6, 43.0)) == {"top first": "miss", "bottom first": "undecided"}

    # just past and just inside 10 % of the other arc on the second end
    assert both_ends(toward, (39.0, 43.6, 35.44))["bottom first"] == "miss"
    assert both_ends(toward, (39.0, 43.6, 35.46))["bottom first"] == "swap"


def test_an_end_without_its_partner_or_its_verdict_fails():
    with pytest.raises(MisError, match="exactly one end with each input first"):
        mis_far.classify([far(42.1, 43.6, 38.1)])
    with pytest.raises(MisError, match="exactly one end with each input first"):
        mis_far.classify([far(42.1, 43.6, 38.1), far(42.1, 43.6, 38.1)])
    with pytest.raises(MisError, match="no verdict"):
        assert far(42.1, 43.6, 38.1).passed


def test_the_two_quantities_of_one_case_are_two_curves():
    checks = [far(39.0, 43.6, 38.1, end, "delay") for end in ("top first", "bottom first")]
    checks += [far(43.6, 43.6, 60.0, end, "slew") for end in ("top first", "bottom first")]
    assert [check.verdict for check in mis_far.classify(checks)] == ["swap", "swap", "confirmed", "confirmed"]


# glitch windows

def glitch(level=False):
    return GlitchCase("sg13g2_xor2_1", XOR_PAIR, (), True, True, level)


def test_a_glitch_window_is_bracketed_on_each_side():
    points = [(-3.0, 0.9), (-2.0, 0.7), (-1.0, 0.2), (0.0, 0.03), (1.0, 0.3), (2.0, 0.65), (3.0, 1.0)]
    closed, left, right = glitch_brackets(glitch(), points, 1.2)
    assert (closed, left, right) == (False, (-1.0, -2.0), (1.0, 2.0))


def test_a_glitch_of_a_high_output_goes_down():
    points = [(-1.0, 0.4), (0.0, 1.15), (1.0, 1.1)]
    assert glitch_brackets(glitch(level=True), points, 1.2) == (False, (0.0, -1.0), None)


def test_a_glitch_that_crosses_at_zero_skew_closes_the_window():
    assert glitch_brackets(glitch(), [(-1.0, 0.1), (0.0, 0.7), (1.0, 0.1)], 1.2) == (True, None, None)


def test_a_glitch_sweep_without_zero_skew_fails():
    with pytest.raises(MisError, match="zero skew"):
        glitch_brackets(glitch(), [(-1.0, 0.1), (1.0, 0.1)], 1.2)


# ngspice runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mis"
PATCH = ROOT / "tests" / "faults" / "mis_stack_swap.patch"


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    from urma.corners import corner

    return mis.prepare(["sg13g2_a21oi_1", "sg13g2_xor2_1"], corner("tt_1p20V_27C"),
                       tmp_path_factory.mktemp("mis"), ROOT)


def run_deck(setup, item, slew, load, span, skews, folder):
    from urma.spice import Job, run

    deck, expect = mis.skew_deck(setup, item, slew, load, span, skews)
    return run(Job(folder.name, deck, folder, expect, setup.spiceinit)).result


def a21oi_case(setup, pair_index, rising):
    from urma import stacks

    pairs = stacks.find_pairs("sg13g2_a21oi_1", setup.netlists["sg13g2_a21oi_1"], A21OI_INPUTS, "Y")
    found, _ = cases_of("sg13g2_a21oi_1", A21OI, A21OI_INPUTS, pairs[pair_index])
    return next(item for item in found if item.rising is rising)


def test_one_skew_point_against_a_plain_deck(kit_cells, tmp_path):
    setup, *_ = kit_cells
    series = a21oi_case(setup, 0, True)
    assert (series.pair.top, series.pair.bottom, series.joint) == ("A1", "A2", "series")
    values = run_deck(setup, series, 0.0186, 0.0038, 200 * PS, [20 * PS], tmp_path / "skew")
    point = read_points(series, [20 * PS], values, 1.2, "skew")[0]

    from urma.spice import Job, run
    plain = run(Job("plain", (CASES / "plain_skew.sp").read_text(), tmp_path / "plain", ["delay", "slew"],
                    setup.spiceinit)).result
    print(f"A2 to Y fall with A1 20 ps ahead: {point.delay / PS:.2f} ps in the skew deck, "
          f"{plain['delay'] / PS:.2f} ps in the plain deck; slew {point.slew / PS:.2f} and {plain['slew'] / PS:.2f} ps")
    assert point.delay / PS == pytest.approx(plain["delay"] / PS, abs=0.5)
    assert point.slew / PS == pytest.approx(plain["slew"] / PS, abs=0.5)


def test_a_curve_with_a_failed_measure_fails_the_job(kit_cells, tmp_path):
    from urma.spice import SpiceError

    setup, *_ = kit_cells
    series = a21oi_case(setup, 0, True)
    # with B1 high Y never leaves 0, so the delay has no target
    blocked = Case(series.cell, series.pair, (("B1", True),), True, "fall", "series")
    with pytest.raises(SpiceError, match="out_0"):
        run_deck(setup, blocked, 0.0186, 0.001, 200 * PS, [0.0, 20 * PS], tmp_path / "blocked")


def far_ends(setup, references, folder):
    found = []
    for pair_index in range(3):
        for rising in (True, False):
            item = a21oi_case(setup, pair_index, rising)
            values = {(quantity, pin): references.single(item, pin, A21OI_INPUTS, quantity, 0.0186, 0.001)
                      for quantity in mis.QUANTITIES for pin in (item.pair.top, item.pair.bottom)}
            span = mis.span_of(setup, [values[("delay", item.pair.top)], values[("delay", item.pair.bottom)]],
                               0.0186)
            curve = mis.Curve(item, 0.0186, 0.001, span, [-span, span], values)
            result = run_deck(setup, item, 0.0186, 0.001, span, curve.skews, folder / item.label)
            curve.samples = read_points(item, curve.skews, result, 1.2, item.label)
            found += [check for check in mis_far.far_checks(curve, A21OI_INPUTS, references) if check.quantity == "delay"]
    return found


def test_the_swapped_deck_is_caught_by_both_checks(kit_cells, tmp_path, monkeypatch):
    import shutil
    import subprocess

    from urma import spice

    setup, cells_dir, kit_spice, _ = kit_cells
    references = mis.References(CASES / "urma_complex_tt_1p20V_27C.lib", ["sg13g2_a21oi_1"], 1.0)

    # the clean deck passes the stack order check and every far end of the delay
    item = a21oi_case(setup, 0, True)
    deck, _ = mis.skew_deck(setup, item, 0.0186, 0.001, 200 * PS, [0.0])
    mis.check_rendered(setup, item, deck, cells_dir, kit_spice)
    clean = far_ends(setup, references, tmp_path / "clean")
    for check in clean:
        print(check.line())
    assert all(check.passed for check in clean)

    # plant the fault in a copy of the template
    copy = tmp_path / "copy"
    (copy / "decks").mkdir(parents=True)
    shutil.copy(ROOT / "decks" / "skew.sp", copy / "decks" / "skew.sp")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    monkeypatch.setattr(spice, "DECKS", copy / "decks")

    deck, _ = mis.skew_deck(setup, item, 0.0186, 0.001, 200 * PS, [0.0])
    with pytest.raises(MisError, match="stack order: sg13g2_a21oi_1 drives A2 as the top of the nmos stack"):
        mis.check_rendered(setup, item, deck, cells_dir, kit_spice)

    # without the order check the skews come out the other way round, which the skew check refuses
    with pytest.raises(MisError, match="measured"):
        far_ends(setup, references, tmp_path / "swapped")


class FixedDelays:
    """Single-input delays and slews for a glitch study without a library."""

    def value(self, *arguments):
        return 40 * PS


def test_an_xor_glitch_window_against_a_plain_deck(kit_cells, tmp_path, monkeypatch):
    import string

    from urma import stacks
    from urma.spice import Job, run

    setup, cells_dir, kit_spice, _ = kit_cells
    pair = stacks.find_pairs("sg13g2_xor2_1", setup.netlists["sg13g2_xor2_1"], ("A", "B"), "X")[0]
    _, glitches = cases_of("sg13g2_xor2_1", XOR, ("A", "B"), pair)
    both_rising = next(item for item in glitches if item.top_rising and item.bottom_rising)
    monkeypatch.setattr(mis_glitch, "SLEWS", (0.0186,))
    monkeypatch.setattr(mis_glitch, "LOADS", (0.001,))
    runner = mis.Runner(setup, tmp_path / "work", 2, cells_dir, kit_spice, print)
    found = mis_glitch.glitch_study(runner, [both_rising], setup, {"sg13g2_xor2_1": FixedDelays()})
    assert len(found) == 1
    window = found[0]

    # both rising together is no transition, which is a result, and the window has two edges
    assert not window.closed and window.low is not None and window.high is not None
    assert window.low < 0 < window.high
    print(f"window {window.low / PS:.2f} to {window.high / PS:.2f} ps, resolution {window.resolution / PS:.2f} ps")

    # a second deck just inside and just outside the upper edge
    template = string.Template((CASES / "plain_glitch.sp").read_text())
    peaks = {}
    for name, skew in (("inside", window.high), ("outside", window.high + 2 * window.resolution)):
        deck = template.substitute(skew_ps=f"{skew / PS:.4f}")
        peaks[name] = run(Job(name, deck, tmp_path / name, ["peak"], setup.spiceinit)).result["peak"]
    print(f"peaks {peaks}")
    assert peaks["inside"] < 0.6 < peaks["outside"]


# limits just inside and just past

@pytest.mark.parametrize("measured, passed", [(50.049, True), (50.051, False), (49.951, True), (49.949, False)])
def test_the_measured_skew_just_inside_and_just_past(measured, passed):
    values = deck_values(100 * PS, (100 + measured) * PS, 200 * PS)
    if passed:
        read_points(case(), [50 * PS], values, 1.2, "deck")
    else:
        with pytest.raises(MisError, match="measured"):
            read_points(case(), [50 * PS], values, 1.2, "deck")


@pytest.mark.parametrize("end, passed", [(0.0119, True), (0.0121, False), (-0.0119, True), (-0.0121, False)])
def test_the_end_level_just_inside_and_just_past(end, passed):
    values = deck_values(100 * PS, 150 * PS, 200 * PS, end=end)
    if passed:
        read_points(case(), [50 * PS], values, 1.2, "deck")
    else:
        with pytest.raises(MisError, match="ends at"):
            read_points(case(), [50 * PS], values, 1.2, "deck")


def test_more_skews_where_the_span_holds_more_than_four_ramps():
    assert mis.sample_count(4.01e-10, 1e-10) == mis.SAMPLES_SHARP
    assert mis.sample_count(3.99e-10, 1e-10) == mis.SAMPLES


def test_the_slowest_side_state_in_either_order():
    pair = Pair("sg13g2_a22oi_1", "A1", "A2", "nmos", None, "A1", "A2", "XN2", "XN3")
    states = [(("B1", False), ("B2", False)), (("B1", False), ("B2", True)), (("B1", True), ("B2", False))]
    found = [Case(pair.cell, pair, state, True, "fall", "series") for state in states]
    delays = {states[0]: 50.0, states[1]: 70.0, states[2]: 60.0}
    for order in (found, found[::-1]):
        chosen = mis.slowest_states(order, lambda item: delays[item.state])
        assert [item.state for item in chosen] == [states[1]]


def test_a_glitch_peak_without_its_values_fails():
    with pytest.raises(MisError, match="no peak_0"):
        mis_glitch.read_peak(glitch(), 0, 0.0, {"top_0": 1e-10, "bottom_0": 1e-10, "end_0": 0.0}, 1.2, "deck")


# the library's single-input arcs

def test_a_single_input_arc_from_the_library():
    references = mis.References(CASES / "urma_complex_tt_1p20V_27C.lib", ["sg13g2_a21oi_1"], 1.0)
    delay = references.value("sg13g2_a21oi_1", "A2", (("A1", True), ("B1", False)), "cell_fall", 0.0186, 0.001)
    # the CI run's far end of the A1/A2 sweep lies 3.5 % below this group
    assert delay / PS == pytest.approx(43.61, abs=0.01)


def test_a_side_state_without_a_group_fails():
    references = mis.References(CASES / "urma_complex_tt_1p20V_27C.lib", ["sg13g2_a21oi_1"], 1.0)
    with pytest.raises(MisError, match="no timing group for !A2&!B1"):
        references.value("sg13g2_a21oi_1", "A1", (("A2", False), ("B1", False)), "cell_fall", 0.0186, 0.001)


def test_a_cell_that_the_library_lacks_fails():
    with pytest.raises(MisError, match="no cell n2_a21oi_1"):
        mis.References(CASES / "urma_complex_tt_1p20V_27C.lib", ["n2_a21oi_1"], 1.0)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(MisError):
        mis.References(tmp_path / "nothing.lib", ["sg13g2_a21oi_1"], 1.0)


# pending rows

def far_run(top, bottom=(43.6, 43.6, 60.0)):
    from urma.corners import corner

    checks = [FarCheck("n2_a21oi_1.A1_A2.rise.B1lo", end, 0.0186, 0.001, "delay", value * PS, "A2", own * PS, "A1",
                       other * PS) for end, (value, own, other) in (("top first", top), ("bottom first", bottom))]
    plan = mis.CellPlan("n2_a21oi_1", [], [], [])
    return mis.MisRun(corner("tt_1p20V_27C"), ["n2_a21oi_1"], {"n2_a21oi_1": plan}, [], [],
                      mis_far.classify(checks), [], {}, {"n2_a21oi_1": "Y"})


def test_a_far_miss_needs_its_pending_row_and_a_row_needs_its_miss():
    key = "mis:far:n2_a21oi_1/tt_1p20V_27C"
    missed, confirmed, undecided = (39.0, 43.6, 38.1), (42.1, 43.6, 38.1), (42.1, 43.6, 43.0)
    assert mis_report.far_verdict(far_run(missed), []) == ([key], [])
    assert mis_report.far_verdict(far_run(missed), [key]) == ([], [key])
    for passing in (confirmed, undecided):
        problems, listed = mis_report.far_verdict(far_run(passing), [key])
        assert listed == [] and problems and "no far end of n2_a21oi_1 misses" in problems[0]
        assert mis_report.far_verdict(far_run(passing), []) == ([], [])
    row = mis_report.far_rows(far_run(missed))[key]
    print(row)
    assert "1 of 2 curve ends" in row and "39.00 ps against A2 43.60 ps (-10.6 %) and A1 38.10 ps (+2.4 %)" in row
    assert mis_report.far_counts(far_run(undecided), "n2_a21oi_1") == {
        "confirmed": 1, "undecided": 1, "miss": 0, "swap": 0}


def test_a_swap_fails_whatever_the_pending_list_holds():
    key = "mis:far:n2_a21oi_1/tt_1p20V_27C"
    swapped = far_run((39.0, 43.6, 38.1), (39.0, 43.6, 38.1))
    for pending in ([], [key]):
        problems, _ = mis_report.far_verdict(swapped, pending)
        print(problems)
        assert len([problem for problem in problems if problem.startswith("stack swap: n2_a21oi_1")]) == 2
    assert mis_report.far_rows(swapped) == {}


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(MisError):
        mis.pending_rows(tmp_path / "pending")


# the report's least and greatest ratio per arc

def test_the_least_and_greatest_ratio_of_an_arc_over_its_curves_in_either_order():
    from urma.corners import corner

    series = case()
    curves = []
    for slew, least, greatest in ((0.0186, 0.95, 1.10), (2.5074, 0.90, 1.05)):
        curve = mis.Curve(series, slew, 0.001, 1e-10, [], {})
        for pin in ("A1", "A2"):
            curve.extremes[("delay", pin)] = (Extreme(least, -1e-11, pin), Extreme(greatest, 0.0, pin))
        curves.append(curve)
    for order in (curves, curves[::-1]):
        plan = mis.CellPlan(series.cell, [series.pair], [series], [])
        run = mis.MisRun(corner("tt_1p20V_27C"), [series.cell], {series.cell: plan}, order, [], [], [], {},
                         {series.cell: "Y"})
        rows = mis_report.arc_rows(run, series.cell)
        assert len(rows) == 2
        cells = [cell.strip() for cell in rows[0].split("|")]
        assert cells[4:8] == ["0.900", "-10.0", "2.5074", "1"]
        assert cells[8:12] == ["1.100", "0.0", "0.0186", "1"]


def test_curves_fitted_on_a_pool_equal_those_fitted_here():
    span = 300 * PS
    skews = skew_axis(span)
    curves = []
    for height in (10.0, 20.0):
        curve = mis.Curve(case(), 0.0186, 0.001, span, list(skews),
                          {(quantity, pin): 40 * PS for quantity in (*mis.QUANTITIES, mis.SLOWEST)
                           for pin in ("A1", "A2")})
        curve.samples = [Point(skew, skew, completing_pin(curve.case, skew),
                               (40 + height * np.exp(-(skew / (60 * PS)) ** 2)) * PS, 30 * PS) for skew in skews]
        curves.append(curve)
    import copy

    here = mis_fit.fit_curves(copy.deepcopy(curves), 1, print)
    pool = mis_fit.fit_curves(curves, 2, print)
    for first, second in zip(here, pool):
        assert first.unseen_skews == second.unseen_skews
        assert first.extremes == second.extremes


# refinement and curves that miss

def fitted_curve(height=20.0, samples=None):
    span = 300 * PS
    skews = skew_axis(span) if samples is None else samples
    curve = mis.Curve(case(), 0.0186, 0.001, span, list(skews),
                      {(quantity, pin): 40 * PS for quantity in (*mis.QUANTITIES, mis.SLOWEST) for pin in ("A1", "A2")})
    shape = lambda skew: (40 + height * np.exp(-(skew / (60 * PS)) ** 2)) * PS
    curve.samples = [Point(skew, skew, completing_pin(curve.case, skew), shape(skew), 30 * PS) for skew in skews]
    mis_fit.fit_curve(curve)
    return curve, shape


def test_an_unseen_point_that_misses_is_found_and_one_that_fits_is_not():
    curve, shape = fitted_curve()
    good = Point(10 * PS, 10 * PS, "A1", shape(10 * PS), 30 * PS)
    bad = Point(20 * PS, 20 * PS, "A1", shape(20 * PS) + 6 * PS, 30 * PS)
    curve.unseen = [good, bad]
    assert mis_fit.misses(curve) == [bad]


def test_a_joined_sample_brings_the_skews_beside_it():
    curve, shape = fitted_curve(samples=[-100 * PS, 0.0, 100 * PS])
    curve.samples.insert(2, Point(50 * PS, 50 * PS, "A1", shape(50 * PS), 30 * PS))
    curve.worst = [0.0, 7 * PS]
    assert mis_fit.refine_skews(curve, [50 * PS]) == [pytest.approx(25 * PS), pytest.approx(75 * PS), 7 * PS]


def unseen_run(passes):
    from urma.corners import corner

    curve, _ = fitted_curve()
    curve.passed = passes
    item = Unseen(curve.label, 0.0186, 0.001, "slew", 1e-11, 34 * PS, 30 * PS)
    delay = Unseen(curve.label, 0.0186, 0.001, "delay", 1e-11, 41 * PS, 40 * PS)
    plan = mis.CellPlan(curve.case.cell, [curve.case.pair], [curve.case], [])
    return mis.MisRun(corner("tt_1p20V_27C"), [curve.case.cell], {curve.case.cell: plan}, [curve], [item, delay], [],
                      [], {}, {curve.case.cell: "Y"}, inputs={curve.case.cell: A21OI_INPUTS})


def test_a_curve_that_misses_needs_its_pending_row_and_a_row_needs_its_miss():
    key = "mis:unseen:sg13g2_a21oi_1/tt_1p20V_27C"
    assert mis_report.unseen_verdict(unseen_run(False), []) == ([key], [])
    assert mis_report.unseen_verdict(unseen_run(False), [key]) == ([], [key])
    problems, _ = mis_report.unseen_verdict(unseen_run(True), [key])
    assert problems and "every curve of sg13g2_a21oi_1 fits" in problems[0]
    assert "1 of 1 curves left out" in mis_report.unseen_pending_rows(unseen_run(False))[key]


def test_a_curve_that_misses_is_left_out_of_the_fits(tmp_path):
    import json

    written = mis_report.write_fits(unseen_run(False), tmp_path / "fits.json", "a test")
    found = json.loads(written.read_text())
    assert found["curves"] == [] and len(found["left_out"]) == 1
    written = mis_report.write_fits(unseen_run(True), tmp_path / "fits.json", "a test")
    assert len(json.loads(written.read_text())["curves"]) == 1


class ScriptedRunner(mis.Runner):
    """A runner whose decks end settled only once the settle window reaches a given length."""

    def __init__(self, needed):
        self.needed = needed
        self.settles = []

    def job(self, case, slew, load, span, skews, phase, settle=None):
        from urma.spice import Job

        self.settles.append(settle)
        end = 0.0 if settle >= self.needed else 0.05
        values = {}
        for index, skew in enumerate(skews):
            values.update(deck_values(100 * PS, 100 * PS + skew, 200 * PS, end=end, index=index))
        job = Job(f"deck{len(self.settles)}", "", Path("."), [], Path("."))
        job.result = values
        return job

    def run(self, jobs, counts, label):
        print(label)


def test_a_deck_that_has_not_settled_runs_again_with_a_longer_window():
    deck = mis.Deck(case(), 0.0186, 0.001, 100 * PS, (10 * PS,), "samples", 100 * PS)
    read = lambda item, job: read_points(item.case, item.skews, job.result, 1.2, job.name)
    runner = ScriptedRunner(needed=400 * PS)
    points = runner.measure([deck], read, "test")[0]
    assert runner.settles == [100 * PS, 200 * PS, 400 * PS]
    assert points[0].delay == pytest.approx(90 * PS)

    # the fourth doubling is the last
    runner = ScriptedRunner(needed=1600 * PS)
    with pytest.raises(mis.NotSettled):
        runner.measure([deck], read, "test")
    assert runner.settles == [100 * PS, 200 * PS, 400 * PS, 800 * PS]
