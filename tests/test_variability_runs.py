"""Threshold samples in ngspice"""

import math
import string
from pathlib import Path

import numpy as np
import pytest

from urma import arcs, compare, fixture
from urma.corners import corner
from urma.spice import Job, run, run_all
from urma.variability import (NOMINAL, SEEDS, VariabilityError, draw, prepare_cases, read_sample, sample_job,
                              shift_sigmas)
from urma.variability_stats import spread

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "variability"
PS = 1e-12
CELL = "sg13g2_a21oi_1"
# the thresholds that `urma vth` extracted at tt_1p20V_27C for the kit's 0.74/0.13 nFET and 1.12/0.13 pFET
THRESHOLDS = {"sg13_lv_nmos": 0.5512, "sg13_lv_pmos": 0.4679}
# one sigma of each device's shift, 1 % of those thresholds, typed in
ONE_SIGMA = {"sg13_lv_nmos": 5.512e-3, "sg13_lv_pmos": 4.679e-3}
A2_ARC = arcs.Arc("A2", "Y", "negative_unate", (("A1", True), ("B1", False)))
MONTE_CARLO = 10


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("variability")
    bench, cases = prepare_cases([CELL], [corner("tt_1p20V_27C")], folder, ROOT,
                                 lambda _, offset: THRESHOLDS[offset.model])
    case = cases[(CELL, "tt_1p20V_27C")]
    arc = next(index for index, item in enumerate(case.arcs) if item == A2_ARC)
    return bench, case, arc, folder


@pytest.fixture(scope="module")
def measured(prepared):
    """The nominal arc, each device alone at one sigma, and a few Monte Carlo samples, in two decks."""
    bench, case, arc, folder = prepared
    singles = [(NOMINAL, np.zeros(len(case.offsets)), [arc])]
    for index, offset in enumerate(case.offsets):
        shifts = np.zeros(len(case.offsets))
        shifts[index] = ONE_SIGMA[offset.model]
        singles.append((f"d{index}", shifts, [arc]))
    drawn = draw(CELL, "tt_1p20V_27C", SEEDS[0], MONTE_CARLO, case.sigmas)
    samples = [(index, drawn[index], [arc]) for index in range(MONTE_CARLO)]
    jobs = [sample_job(case, bench, "singles", singles, folder / "work"),
            sample_job(case, bench, "samples", samples, folder / "work")]
    run_all(jobs, 2)
    single = {sample: read_sample(jobs[0], case, sample, [arc])[arc] for sample, _, _ in singles}
    monte_carlo = [read_sample(jobs[1], case, index, [arc])[arc] for index in range(MONTE_CARLO)]
    return single, drawn, monte_carlo


# the sources

def test_every_device_of_the_gate_has_a_source_and_the_fixture_none(prepared):
    _, case, _, _ = prepared
    assert [offset.device for offset in case.offsets] == ["XN0", "XN2", "XN1", "XP2", "XP1", "XP0"]
    text = case.gate.netlist.read_text()
    assert text.count(" dc 0\n") == 6
    assert "sg13g2_inv_1" not in text


@pytest.mark.xfail(strict=True, reason="listed miss: the output rise slew moves by 0.026 ps with the sources at 0 V, "
                                       "past the 0.01 ps of this case")
def test_sources_at_zero_leave_the_comparison_unchanged(prepared, measured, tmp_path):
    bench, case, arc, _ = prepared
    single, _, _ = measured
    job, planned = compare.cell_job(bench, CELL, corner("tt_1p20V_27C"), tmp_path, [A2_ARC])
    plain = compare.cell_run(run(job), CELL, corner("tt_1p20V_27C"), planned).arcs[0]
    zero = single[NOMINAL]
    for edge in compare.EDGES:
        print(f"A2 to Y {edge}: delay {zero.delay[edge] / PS:.4f} ps with the sources, "
              f"{plain.delay[edge] / PS:.4f} ps in the comparison's deck; slew {zero.slew[edge] / PS:.4f} and "
              f"{plain.slew[edge] / PS:.4f} ps")
    print(f"power {zero.power * 1e6:.5f} and {plain.power * 1e6:.5f} uW")
    for edge in compare.EDGES:
        assert zero.delay[edge] / PS == pytest.approx(plain.delay[edge] / PS, abs=0.01)
        assert zero.slew[edge] / PS == pytest.approx(plain.slew[edge] / PS, abs=0.01)
    assert zero.power == pytest.approx(plain.power, rel=1e-4)


def test_a_higher_threshold_slows_the_device_that_it_shifts(measured):
    single, _, _ = measured
    nominal = single[NOMINAL].delay["rise"]

    # Y rises through XP1 (A2) and XP2 (B1) in series, so raising either pFET's threshold slows the edge
    for name in ("d3", "d4"):
        assert single[name].delay["rise"] > nominal + 0.05 * PS, name


# the reported sigma

def test_the_reported_sigma_against_one_device_at_a_time(prepared, measured):
    _, case, _, _ = prepared
    single, drawn, monte_carlo = measured
    nominal = single[NOMINAL].delay["rise"]
    moves = [single[f"d{index}"].delay["rise"] - nominal for index in range(len(case.offsets))]
    by_devices = math.sqrt(sum(move ** 2 for move in moves))
    reported = spread([sample.delay["rise"] for sample in monte_carlo], drawn, case.sigmas).sigma
    print(f"A2 to Y rise: {reported / PS:.4f} ps from {MONTE_CARLO} samples, {by_devices / PS:.4f} ps as the "
          f"root-sum-square of one device at a time at one sigma each")
    assert reported == pytest.approx(by_devices, rel=0.15)


def test_one_sample_against_a_plain_deck_with_its_shifts_written_out(prepared, measured, tmp_path):
    bench, case, _, _ = prepared
    _, drawn, monte_carlo = measured

    # the plain deck wires each pFET's source the other way round, so every source takes the shift itself
    values = {offset.device: f"{shift:.9e}" for offset, shift in zip(case.offsets, drawn[0])}
    deck = string.Template((CASES / "sample_plain.sp").read_text()).substitute(values)
    plain = run(Job("plain", deck, tmp_path / "plain", ["rise"], bench.spiceinit)).result["rise"]
    print(f"A2 to Y rise of sample 0: {monte_carlo[0].delay['rise'] / PS:.3f} ps in the sample deck, "
          f"{plain / PS:.3f} ps in the plain deck")
    assert monte_carlo[0].delay["rise"] / PS == pytest.approx(plain / PS, abs=0.5)


# failed samples

def test_a_sample_that_misses_a_measurement_fails(prepared):
    bench, case, arc, folder = prepared
    job = sample_job(case, bench, "missing", [(0, np.zeros(len(case.offsets)), [arc])], folder / "work")
    job.result = {f"{quantity}_s0_a{arc}": 1e-10 for quantity in compare.QUANTITIES if quantity != "dr"}
    job.result.update({f"lr_s0_a{arc}": 1.2, f"lf_s0_a{arc}": 0.0, f"q_s0_a{arc}": -1e-14})
    with pytest.raises(VariabilityError, match="no dr_s0"):
        read_sample(job, case, 0, [arc])


def test_a_sample_whose_output_stays_put_fails(prepared):
    bench, case, arc, folder = prepared
    job = sample_job(case, bench, "stuck", [(0, np.zeros(len(case.offsets)), [arc])], folder / "work")
    job.result = {f"{quantity}_s0_a{arc}": 1e-10 for quantity in compare.QUANTITIES}
    job.result.update({f"lr_s0_a{arc}": 0.6, f"lf_s0_a{arc}": 0.6, f"q_s0_a{arc}": -1e-14})
    with pytest.raises(VariabilityError, match="sample 0"):
        read_sample(job, case, 0, [arc])


def test_the_sigmas_of_the_run_are_one_percent_of_the_typed_thresholds(prepared):
    _, case, _, _ = prepared
    assert list(case.sigmas) == pytest.approx([ONE_SIGMA[offset.model] for offset in case.offsets], rel=1e-9)
    assert list(shift_sigmas(case.offsets, case.thresholds)) == pytest.approx(list(case.sigmas))
