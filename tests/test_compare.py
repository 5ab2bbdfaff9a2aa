"""Nominal comparison in the reference study's fixture"""

import math
from pathlib import Path

import pytest

from urma import arcs, fixture
from urma.compare import (ArcFigures, CellRun, CompareError, LEVEL_SHARE, SETTLED_PS, cell_job, cell_run,
                          check_arc, increase, largest_power, mean_power, measured, report, worst)
from urma.corners import corner
from urma.spice import Job, SpiceError, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "compare"
A21OI = "!((A1&A2)|B1)"
PS = 1e-12
UW = 1e-6


def figures(pin, delay_rise, delay_fall, power, slew_rise=50.0, slew_fall=40.0, state=(("B", False),)):
    return ArcFigures(pin, state, "negative_unate", {"rise": delay_rise * PS, "fall": delay_fall * PS},
                      {"rise": slew_rise * PS, "fall": slew_fall * PS}, power * UW)


def values(index=0, rise=100.0, fall=80.0, level_rise=1.2, level_fall=0.0, charge=-40e-15, settle_shift=0.0):
    """Deck values of one negative-unate arc: the output falls after the pin rises."""
    found = {"dr": fall * PS, "df": rise * PS, "sr": 60 * PS, "sf": 70 * PS, "pr": (fall + settle_shift) * PS,
             "pf": rise * PS, "q": charge, "lr": level_rise, "lf": level_fall}
    return {f"{name}_{index}": value for name, value in found.items()}


A1_ARC = arcs.Arc("A1", "Y", "negative_unate", (("A2", True), ("B1", False)))


# the worst pick

def test_the_worst_delay_names_its_arc_in_either_order():
    slow, fast = figures("A", 120, 90, 10), figures("B", 100, 95, 12)
    for order in ([slow, fast], [fast, slow]):
        found = worst(order, "delay")
        assert (found.arc.pin, found.edge, found.value) == ("A", "rise", pytest.approx(120 * PS))


def test_the_worst_delay_names_its_edge_in_either_order():
    assert worst([figures("A", 120, 90, 10)], "delay").edge == "rise"
    assert worst([figures("A", 90, 120, 10)], "delay").edge == "fall"


def test_the_worst_slew_and_the_largest_power_in_either_order():
    sharp, slow = figures("A", 100, 90, 10, slew_rise=30), figures("B", 100, 90, 14, slew_rise=70)
    for order in ([sharp, slow], [slow, sharp]):
        assert worst(order, "slew").arc.pin == "B"
        assert largest_power(order).pin == "B"
        assert mean_power(order) == pytest.approx(12 * UW)


def test_no_arcs_have_no_worst():
    with pytest.raises(CompareError, match="no arcs"):
        worst([], "delay")
    with pytest.raises(CompareError, match="no arcs"):
        mean_power([])


# the percentage

def test_the_increase_matches_a_hand_case():
    assert increase(150.0, 100.0) == pytest.approx(50.0)
    assert increase(80.0, 100.0) == pytest.approx(-20.0)


@pytest.mark.parametrize("nand2, complex_, message", [
    (150.0, 0.0, "complex worst delay is 0"),
    (150.0, -1.0, "complex worst delay is -1"),
    (150.0, None, "complex worst delay is missing"),
    (None, 100.0, "NAND2-only worst delay is missing"),
    (150.0, math.nan, "complex worst delay is missing"),
])
def test_no_increase_without_both_figures(nand2, complex_, message):
    with pytest.raises(CompareError, match=message):
        increase(nand2, complex_, "worst delay")


# the arc and its figures

def test_a_side_state_that_blocks_the_pin_fails():
    with pytest.raises(CompareError, match="does not move the output"):
        check_arc(A21OI, arcs.Arc("A1", "Y", "negative_unate", (("A2", False), ("B1", False))))
    with pytest.raises(CompareError, match="does not move the output"):
        check_arc(A21OI, arcs.Arc("A1", "Y", "negative_unate", (("A2", True), ("B1", True))))
    with pytest.raises(CompareError, match="is not positive_unate"):
        check_arc(A21OI, arcs.Arc("A1", "Y", "positive_unate", (("A2", True), ("B1", False))))
    check_arc(A21OI, A1_ARC)


def test_figures_are_read_by_output_edge():
    found = measured(values(), 0, A1_ARC, 1.2)
    assert found.delay == {"fall": pytest.approx(80 * PS), "rise": pytest.approx(100 * PS)}
    assert found.slew == {"fall": pytest.approx(60 * PS), "rise": pytest.approx(70 * PS)}

    # 40 fC over two periods of 2 ns at 1.2 V
    assert found.power == pytest.approx(1.2 * 40e-15 / 4e-9)


def test_output_levels_just_inside_and_just_past_the_limit():
    margin = LEVEL_SHARE * 1.2
    measured(values(level_rise=1.2 - 0.99 * margin, level_fall=0.99 * margin), 0, A1_ARC, 1.2)
    with pytest.raises(CompareError, match="before the rising input"):
        measured(values(level_rise=1.2 - 1.01 * margin), 0, A1_ARC, 1.2)
    with pytest.raises(CompareError, match="before the falling input"):
        measured(values(level_fall=1.01 * margin), 0, A1_ARC, 1.2)


def test_an_output_that_never_moved_fails():
    with pytest.raises(CompareError, match="before the falling input"):
        measured(values(level_rise=1.2, level_fall=1.2), 0, A1_ARC, 1.2)


def test_a_fixture_that_had_not_settled_fails():
    measured(values(settle_shift=0.99 * SETTLED_PS), 0, A1_ARC, 1.2)
    with pytest.raises(CompareError, match="had not settled"):
        measured(values(settle_shift=1.01 * SETTLED_PS), 0, A1_ARC, 1.2)


def test_missing_or_unphysical_figures_fail():
    found = values()
    del found["q_0"]
    with pytest.raises(CompareError, match="no q_0"):
        measured(found, 0, A1_ARC, 1.2)
    with pytest.raises(CompareError, match="supply gave"):
        measured(values(charge=1e-15), 0, A1_ARC, 1.2)
    with pytest.raises(CompareError, match="not positive"):
        measured(values(rise=-5.0), 0, A1_ARC, 1.2)


# the report

def test_the_report_gives_both_arrangements_and_the_increase():
    base = CellRun("sg13g2_x_1", "tt_1p20V_27C", (figures("A", 100, 90, 10), figures("B", 80, 95, 14)), 1.0)
    other = CellRun("n2_x_1", "tt_1p20V_27C", (figures("A", 150, 90, 18), figures("B", 80, 95, 18)), 1.0)
    text = report([base, other], {"sg13g2_x_1": "n2_x_1"}, [corner("tt_1p20V_27C")], "a test")
    assert "| sg13g2_x_1 | 100.0 | A (!B), output rise |" in text
    assert "| sg13g2_x_1 | n2_x_1 | +50.0 | +0.0 | +50.0 | +28.6 |" in text
    with pytest.raises(CompareError, match="no run of n2_x_1"):
        report([base], {"sg13g2_x_1": "n2_x_1"}, [corner("tt_1p20V_27C")], "a test")


# ngspice

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return fixture.prepare(["sg13g2_a21oi_1"], tmp_path_factory.mktemp("fixture"), ROOT)


def test_a_side_state_that_blocks_the_pin_fails_in_ngspice(bench, tmp_path):
    blocked = arcs.Arc("A1", "Y", "negative_unate", (("A2", False), ("B1", False)))
    gate = bench.gates["sg13g2_a21oi_1"]
    from urma.compare import PERIODS, arc_block, expected

    # the deck as the comparison writes it, without the check that refuses this state first
    deck = fixture.deck(bench, gate, corner("tt_1p20V_27C"), "a blocked pin", arc_block(gate, blocked, 0, 1.2),
                        PERIODS)
    with pytest.raises((SpiceError, CompareError)):
        job = run(Job("blocked", deck, tmp_path / "blocked", expected(1), bench.spiceinit))
        measured(job.result, 0, blocked, 1.2)


def test_one_delay_and_one_power_against_a_plain_deck_and_a_hand_figure(bench, tmp_path):
    cell, at = "sg13g2_a21oi_1", corner("tt_1p20V_27C")
    quiet = arcs.Arc("B1", "Y", "negative_unate", (("A1", False), ("A2", False)))
    job, planned = cell_job(bench, cell, at, tmp_path, [A1_ARC, quiet])
    found = cell_run(run(job), cell, at, planned)
    a1, b1 = found.arcs

    # a plain deck with pulse sources, the kit's own netlists, another phase, step and window
    second = run(Job("plain", (CASES / "fixture_plain.sp").read_text(), tmp_path / "plain",
                     ["fall", "rise", "charge"], bench.spiceinit))
    fall = second.result["fall"] / PS
    power = -1.2 * second.result["charge"] / 2e-9 / UW
    print(f"A1 to Y fall {a1.delay['fall'] / PS:.2f} ps in the fixture deck, {fall:.2f} ps in the plain deck")
    print(f"A1 toggling: {a1.power / UW:.3f} uW in the fixture deck, {power:.3f} uW in the plain deck")
    assert a1.delay["fall"] / PS == pytest.approx(fall, abs=0.5)
    assert a1.power / UW == pytest.approx(power, rel=0.01)

    # with A1 and A2 low only the B1 devices switch Y. By hand, C VDD^2 f with C the four load inputs at
    # 3.75 fF each (our library's whole-window charge of sg13g2_inv_1 A at 27 C), plus 115 pW of leakage.
    # That leaves out Y's own drain capacitance and the short-circuit current, which both add, so the
    # simulation must lie at or above the hand figure and less than 1.4 times it. A factor of 2 either way
    # falls outside.
    by_hand = (4 * 3.75e-15 * 1.2 ** 2 * 500e6 + 115e-12) / UW
    print(f"B1 toggling: {b1.power / UW:.3f} uW in the fixture deck, {by_hand:.3f} uW by hand")
    assert 1.0 <= b1.power / UW / by_hand < 1.4
