"""Steps and spikes of skew curves"""

import copy

import numpy as np
import pytest

from urma import mis, mis_fit, mis_split
from urma.mis import Case, MisError, Point, completing_pin, skew_axis
from urma.mis_split import Bracket, Split, jumps
from urma.stacks import Pair

PS = 1e-12
A1_A2 = Pair("sg13g2_a21oi_1", "A1", "A2", "nmos", None, "A1", "A2", "XN1", "XN2")
CASE = Case("sg13g2_a21oi_1", A1_A2, (("B1", False),), True, "fall", "series")
SPAN = 300 * PS
SKEWS = skew_axis(SPAN, 33)


def smooth(skew):
    return (40 + 20 * np.exp(-(np.asarray(skew) / (60 * PS)) ** 2)) * PS


def stepped(skew):
    # a 30 ps drop at -100.3 ps, between two samples
    return smooth(skew) + np.where(np.asarray(skew) > -100.3 * PS, 0.0, 30.0) * PS


def spiked(skew):
    # 30 ps more within 3 ps of one sample only
    return smooth(skew) + np.where(np.abs(np.asarray(skew) - SKEWS[5]) < 3 * PS, 30.0, 0.0) * PS


def curve_of(slew, samples=SKEWS):
    curve = mis.Curve(CASE, 0.0186, 0.001, SPAN, list(SKEWS),
                      {(quantity, pin): 40 * PS for quantity in (*mis.QUANTITIES, mis.SLOWEST) for pin in ("A1", "A2")})
    curve.samples = [Point(float(skew), float(skew), completing_pin(CASE, skew), float(smooth(skew)),
                           float(slew(skew))) for skew in samples]
    return curve


def ps(intervals):
    return [(round(left / PS, 3), round(right / PS, 3)) for left, right in intervals]


# the step finder

def point_of(shape, skew):
    return Point(skew, skew, completing_pin(CASE, skew), float(smooth(skew)), float(shape(skew)))


def bisect(shape, left, right, quantity="slew"):
    bracket = Bracket(0, quantity, point_of(shape, left), point_of(shape, right))
    while bracket.open:
        bracket.narrow(point_of(shape, bracket.middle))
    return bracket


def steps_found(shape, skews):
    """The jumps between the samples, and the splits that bisection of each keeps."""
    intervals = jumps(skews, shape(skews))
    return intervals, [bracket.split() for bracket in (bisect(shape, *interval) for interval in intervals)
                       if bracket.step]


@pytest.mark.parametrize("order", [1, -1])
def test_the_step_finder_on_a_step_a_spike_and_a_smooth_curve(order):
    skews = SKEWS[::order]
    (step, step_splits), (spike, spike_splits), (plain, plain_splits) = (steps_found(shape, skews)
                                                                         for shape in (stepped, spiked, smooth))
    print(f"step {ps(step)}, spike {ps(spike)}, smooth {ps(plain)}")
    below = SKEWS[SKEWS < -100.3 * PS].max()
    above = SKEWS[SKEWS > -100.3 * PS].min()
    assert step == [(below, above)] and len(step_splits) == 1
    assert spike == [(SKEWS[4], SKEWS[5]), (SKEWS[5], SKEWS[6])] and len(spike_splits) == 2

    # the smooth curve's steep stretches are bisected and found continuous
    assert plain and plain_splits == []


def test_a_jump_just_inside_and_just_past_the_bound_and_half_the_largest():
    skews = [0.0, 10 * PS, 20 * PS, 30 * PS]
    # 5 % of 42.1 ps is 2.105 ps
    assert jumps(skews, np.array([40.0, 40.0, 42.1, 42.1]) * PS) == []
    assert jumps(skews, np.array([40.0, 40.0, 42.2, 42.2]) * PS) == [(10 * PS, 20 * PS)]
    # a second jump is taken at half the largest, not below
    assert len(jumps(skews, np.array([40.0, 50.0, 50.0, 55.01]) * PS)) == 2
    assert len(jumps(skews, np.array([40.0, 50.0, 50.0, 54.99]) * PS)) == 1


def test_a_jump_search_on_garbled_input_fails():
    with pytest.raises(MisError, match="at least two skews"):
        jumps([0.0, 1.0], [1.0])
    with pytest.raises(MisError, match="not a number"):
        jumps([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0])


def test_the_fitted_trigger_takes_a_piece_whose_length_scale_is_below_the_pitch():
    spike = curve_of(spiked)
    mis_fit.fit_curve(spike)
    plain = curve_of(smooth)
    mis_fit.fit_curve(plain)
    print(f"length scales: spike {spike.fits['slew'].pieces[0].length_scale:.3f}, smooth "
          f"{plain.fits['slew'].pieces[0].length_scale:.3f}, pitch {mis_split.pitch(33):.4f}")
    assert mis_split.fitted_jumps(spike, "slew") == [(SKEWS[4], SKEWS[5]), (SKEWS[5], SKEWS[6])]
    assert mis_split.fitted_jumps(plain, "slew") == []


# bisection

@pytest.mark.parametrize("order", [1, -1])
def test_bisection_brackets_a_step_to_the_skew_tolerance(order):
    def shape(skew):
        return stepped(order * skew)

    left, right = sorted((order * SKEWS[SKEWS < -100.3 * PS].max(), order * SKEWS[SKEWS > -100.3 * PS].min()))
    bracket = bisect(shape, left, right)
    split = bracket.split()
    print(f"split at {split.skew / PS:.3f} ps, height {split.height / PS:+.2f} ps after {bracket.steps} steps")
    assert bracket.width <= 0.05 * PS and bracket.step
    assert split.skew == pytest.approx(order * -100.3 * PS, abs=0.05 * PS)
    assert split.height == pytest.approx(-order * 30 * PS, abs=0.1 * PS)
    assert bracket.steps == int(np.ceil(np.log2((right - left) / (0.05 * PS))))


@pytest.mark.parametrize("width, step", [(20.0, False), (0.5, True)])
def test_a_smooth_stretch_is_no_step_and_a_change_within_a_sixteenth_of_the_interval_is(width, step):
    def sigmoid(skew):
        return (40 + 30 * np.tanh((np.asarray(skew) - 3 * PS) / (width * PS))) * PS

    bracket = bisect(sigmoid, -20 * PS, 20 * PS)
    print(f"width {width} ps: jump {bracket.held / PS:.2f} ps after {mis_split.STEP_HALVINGS} halvings, first "
          f"{(bracket.start[3] - bracket.start[2]) / PS:.2f} ps")
    assert bracket.step is step


@pytest.mark.parametrize("share, step", [(0.2499, False), (0.2501, True)])
def test_the_share_of_the_first_jump_just_inside_and_just_past(share, step):
    def point(skew, value):
        return Point(skew, skew, "A2", 1.0, value * PS)

    # a first jump of 40 ps whose fourth halving keeps the given share of it, in both senses
    for first, second in ((40.0, 80.0), (80.0, 40.0)):
        bracket = Bracket(0, "slew", point(0.0, first), point(1.6 * PS, second))
        bracket.right = point(0.04 * PS, second)
        sense = 1 if second > first else -1
        bracket.history = [sense * 40 * PS] * 3 + [sense * 40 * share * PS, 0.0]
        print(f"held {bracket.held / PS:+.3f} ps of {sense * 40} ps")
        assert bracket.step is step


def test_an_interval_already_within_the_skew_tolerance_is_a_step_in_both_senses():
    for first, second in ((40.0, 42.2), (42.2, 40.0)):
        bracket = Bracket(0, "slew", Point(0.0, 0.0, "A2", 1.0, first * PS),
                          Point(0.04 * PS, 0.04 * PS, "A2", 1.0, second * PS))
        assert not bracket.open and bracket.steps == 0 and bracket.step


def test_a_bracket_in_the_wrong_order_an_open_one_or_a_point_outside_fails():
    left, right = (Point(skew, skew, "A2", 1.0, 1.0) for skew in (0.0, 10 * PS))
    with pytest.raises(MisError, match="left skew below"):
        Bracket(0, "slew", right, left)
    bracket = Bracket(0, "slew", left, right)
    with pytest.raises(MisError, match="skew tolerance"):
        assert bracket.step
    with pytest.raises(MisError, match="outside"):
        bracket.narrow(Point(20 * PS, 20 * PS, "A2", 1.0, 1.0))


# pieces

def split_curve(shape=stepped):
    curve = curve_of(shape)
    below, above = SKEWS[SKEWS < -100.3 * PS].max(), SKEWS[SKEWS > -100.3 * PS].min()
    bracket = bisect(shape, below, above)
    for skew in (bracket.left.skew, bracket.right.skew):
        curve.samples.append(Point(skew, skew, completing_pin(CASE, skew), float(smooth(skew)), float(shape(skew))))
    curve.samples.sort(key=lambda point: point.skew)
    curve.splits["slew"] = [bracket.split()]
    mis_fit.fit_curve(curve)
    return curve, bracket.split()


def test_a_split_curve_is_fitted_in_pieces_that_hold_each_side():
    curve, split = split_curve()
    between = np.array(mis.midpoints(SKEWS))
    error = np.max(np.abs(curve.fits["slew"](between) - stepped(between)))
    print(f"{len(curve.fits['slew'].pieces)} pieces, worst error between samples {error / PS:.3f} ps")
    assert len(curve.fits["slew"].pieces) == 2 and len(curve.fits["delay"].pieces) == 1
    assert error < 0.5 * PS
    assert curve.fits["slew"]([split.left])[0] == pytest.approx(split.left_value, abs=0.01 * PS)
    assert curve.fits["slew"]([split.right])[0] == pytest.approx(split.right_value, abs=0.01 * PS)


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
def test_a_piece_fit_just_inside_and_just_past_the_unseen_bound(share, passed):
    curve, _ = split_curve()
    fitted = {skew: float(curve.fits["slew"]([skew])[0]) for skew in (-200 * PS, 100 * PS)}
    # near 70 ps the 5 % bound holds and near 40 ps the 2 ps floor, each taken of the simulated value
    simulated = {-200 * PS: fitted[-200 * PS] / (1 + 0.05 * share), 100 * PS: fitted[100 * PS] - share * 2 * PS}
    curve.unseen = [Point(skew, skew, completing_pin(CASE, skew), float(curve.fits["delay"]([skew])[0]), value)
                    for skew, value in simulated.items()]
    found = [item for item in mis_fit.compare_unseen(curve) if item.quantity == "slew"]
    print(", ".join(f"{item.skew / PS:.0f} ps {item.share:.4f} of the bound" for item in found))
    assert [item.passed for item in found] == [passed, passed]


def test_a_piece_with_fewer_than_three_samples_fails():
    curve = curve_of(stepped)
    curve.splits["slew"] = [Split("slew", SKEWS[1], SKEWS[2], 1.0, 2.0)]
    with pytest.raises(MisError, match="piece 1 of 2 holds 2 samples"):
        mis_fit.fit_curve(curve)


def test_unseen_skews_never_cross_a_split():
    curve, split = split_curve()
    found = mis_split.first_unseen(curve)
    assert not any(split.left < skew < split.right for skew in found)
    ordered = sorted(point.skew for point in curve.samples)
    assert len([skew for skew in found if skew not in curve.worst]) == len(ordered) - 2
    joined = split.right
    assert not any(split.left < skew < split.right for skew in mis_fit.refine_skews(curve, [joined]))


def test_the_piece_of_a_skew_and_a_split_between_two_skews():
    splits = [Split("slew", -1.0, -0.9, 0.0, 1.0), Split("slew", 2.0, 2.1, 0.0, 1.0)]
    assert [mis_split.piece_of(skew, splits) for skew in (-2.0, -0.8, 1.0, 3.0)] == [0, 1, 1, 2]
    assert mis_split.straddles(-1.0, -0.9, splits) and mis_split.straddles(-0.9, -1.0, splits)
    assert not mis_split.straddles(-0.9, 2.0, splits)


# the search with ngspice replaced by the hand curves

class HandRunner:
    """Answers each deck's skews from the hand curves, as read_points would from ngspice."""

    def __init__(self, slew):
        self.slew = slew
        self.transients = 0

    def measure(self, decks, read, label):
        self.transients += sum(len(deck.skews) for deck in decks)
        return [[Point(skew, skew, completing_pin(deck.case, skew), float(smooth(skew)), float(self.slew(skew)))
                 for skew in deck.skews] for deck in decks]


def test_the_fitted_search_splits_a_spike_twice_and_fits_each_piece():
    curve = curve_of(spiked)
    mis_fit.fit_curve(curve)
    runner = HandRunner(spiked)
    found = mis_split.find_splits(runner, [curve], 1.2, 1, print, mis_split.fitted_jumps, "steps")[0]
    print(", ".join(mis_split.split_text(split) for split in found.splits.get("slew", [])),
          f"in {runner.transients} transients")
    assert len(found.splits["slew"]) == 2 and "delay" not in found.splits
    assert len(found.fits["slew"].pieces) == 3
    middle = [point for point in found.samples if mis_split.piece_of(point.skew, found.splits["slew"]) == 1]
    assert len(middle) >= mis_split.PIECE_SAMPLES
    assert all(value == pytest.approx(spiked(point.skew), abs=0.05 * PS)
               for point, value in zip(middle, found.fits["slew"]([point.skew for point in middle])))


def test_the_search_of_a_curve_that_misses_splits_a_step_that_the_fit_held():
    curve = curve_of(stepped)
    mis_fit.fit_curve(curve)
    assert mis_split.fitted_jumps(curve, "slew") == []

    # the unseen skews show the miss, and the search among every simulated skew splits the step
    runner = HandRunner(stepped)
    curve.unseen = [point_of(stepped, skew) for skew in mis_split.first_unseen(curve)]
    assert mis_fit.misses(curve)
    found = mis_split.find_splits(runner, [curve], 1.2, 1, print, mis_split.missed_jumps, "steps")[0]
    assert [round(split.skew / PS, 1) for split in found.splits["slew"]] == [-100.3]
    found.unseen = [point_of(stepped, skew) for skew in mis_split.first_unseen(found)]
    worst = max(item.share for item in mis_fit.compare_unseen(found))
    print(f"worst share of the bound after the split {worst:.3f}")
    assert worst <= 1


def test_the_search_of_a_curve_that_misses_leaves_a_steep_smooth_curve_whole():
    def steep(skew):
        return (40 + 30 * np.tanh((np.asarray(skew) - 20 * PS) / (4 * PS))) * PS

    curve = curve_of(steep)
    mis_fit.fit_curve(curve)
    curve.unseen = [point_of(steep, skew) for skew in mis_split.first_unseen(curve)]
    intervals = mis_split.missed_jumps(curve, "slew")
    print(f"intervals {ps(intervals)}")
    assert intervals and mis_split.missed_jumps(curve, "delay") == []

    # bisection finds the stretch continuous, so its skews join the samples and the curve stays whole
    runner = HandRunner(steep)
    found = mis_split.find_splits(runner, [copy.deepcopy(curve)], 1.2, 1, print, mis_split.missed_jumps, "steps")[0]
    assert "slew" not in found.splits and found.bisected and all(item.split is None for item in found.bisected)
    samples = {point.skew for point in found.samples}
    assert all(skew in samples for interval in intervals for skew in interval)
    assert len(samples) >= len(curve.samples) + sum(item.steps for item in found.bisected)


def test_a_point_off_its_neighbours_on_both_sides_leaves_a_piece_that_cannot_be_fitted():
    curve = curve_of(smooth)
    mis_fit.fit_curve(curve)
    skew = float(mis.midpoints(SKEWS)[10])
    curve.unseen = [Point(skew, skew, completing_pin(CASE, skew), float(smooth(skew)), float(smooth(skew)) + 20 * PS)]
    with pytest.raises(MisError, match="piece 2 of 3 holds 1 samples"):
        mis_split.find_splits(HandRunner(smooth), [curve], 1.2, 1, print, mis_split.missed_jumps, "steps")


# a stop while the pool fits

@pytest.mark.parametrize("number", [2, 15])
def test_a_stop_of_the_whole_process_group_during_the_fits_ends_in_one_line(number):
    import os
    import signal
    import subprocess
    import sys
    import time
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    process = subprocess.Popen([sys.executable, str(root / "tests" / "cases" / "mis" / "fit_many.py"), "200"],
                               cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    line = process.stdout.readline()
    print(line, end="")
    assert "fitting 200 curves on 2 processes" in line

    # a Ctrl-C at a terminal reaches every process of the group, the pool's workers too
    time.sleep(1.0)
    os.killpg(process.pid, number)
    stdout, stderr = process.communicate(timeout=120)
    print(stdout, stderr)
    assert process.returncode == 128 + number
    assert "Traceback" not in stderr and stderr.count("\n") == 1
    assert f"fit_many: stopped by {signal.Signals(number).name}" in stderr


def test_the_report_gives_each_split_and_each_continuous_interval():
    from urma import mis_report
    from urma.corners import corner

    curve, split = split_curve()
    curve.bisected = [mis_split.Bisected("slew", (-104.0 * PS, -97.0 * PS, 70.0 * PS, 40.0 * PS), 8, -29.9 * PS, split),
                      mis_split.Bisected("delay", (0.0, 59.0 * PS, 333.7 * PS, 310.0 * PS), 11, -1.4 * PS, None)]
    run = mis.MisRun(corner("tt_1p20V_27C"), ["sg13g2_a21oi_1"], {}, [curve], [], [], [], {}, {})
    text = "\n".join(mis_report.steps_section(run))
    print(text)
    assert "2 intervals were bisected in 19 transients, and 1 hold a step." in text
    assert f"| {curve.label} | slew | {split.skew / PS:.2f} | " in text and "| -30.00 | -30.00 | -29.90 |" in text
    assert f"| {curve.label} | delay | 0.00 to 59.00 | -23.70 | -1.40 |" in text
    assert "Neither search" in "\n".join(mis_report.steps_section(mis.MisRun(corner("tt_1p20V_27C"), [], {}, [], [],
                                                                                [], [], {}, {})))
