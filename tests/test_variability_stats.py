"""Spread of a figure over threshold samples"""

import math

import numpy as np
import pytest

from urma.variability_stats import (SEED_SHARE, STANDARD_ERRORS, SeedAgreement, Spread, StatsError, contributions,
                                    largest, plain_error, spread)

PS = 1e-12
MV = 1e-3
SAMPLES = 200
SIGMAS = np.array([5.512, 4.679, 5.512, 4.679, 5.0, 3.0]) * MV
SLOPES = np.array([0.2, -0.1, 0.05, 0.3, -0.15, 0.02]) * PS / MV
NOISE = 0.05 * PS
BASE = 100 * PS


def linear(noise=NOISE, seed=1):
    """Figures exactly linear in normal shifts of the known sigmas, plus normal noise of a known sigma."""
    generator = np.random.default_rng(seed)
    shifts = generator.standard_normal((SAMPLES, len(SIGMAS))) * SIGMAS
    return BASE + shifts @ SLOPES + generator.standard_normal(SAMPLES) * noise, shifts


def summary(mean, sigma, plain, count=SAMPLES, slopes=(1.0,)):
    return Spread(count, mean, sigma, plain, plain_error(plain, count), slopes, 0.0, sigma ** 2)


# the regression estimate

def test_without_noise_the_sigma_is_the_slopes_times_the_known_sigmas():
    values, shifts = linear(noise=0.0)
    found = spread(values, shifts, SIGMAS)
    assert found.slopes == pytest.approx(SLOPES, rel=1e-9)
    assert found.sigma == pytest.approx(math.sqrt(np.sum(SLOPES ** 2 * SIGMAS ** 2)), rel=1e-9)
    assert found.residual == pytest.approx(0.0, abs=(1e-9 * found.sigma) ** 2)


def test_with_noise_the_sigma_holds_the_slopes_and_the_noise_variance():
    values, shifts = linear()
    found = spread(values, shifts, SIGMAS)
    expected = math.sqrt(np.sum(SLOPES ** 2 * SIGMAS ** 2) + NOISE ** 2)

    # each slope times its sigma is off by about NOISE / sqrt(n), and those errors move sigma by about as much;
    # the residual variance is off by a tenth of NOISE squared, which moves sigma by far less. Four of those
    # standard deviations is 0.7 % of sigma, where the plain sigma's own standard error is 5 %.
    bound = 4 * NOISE / math.sqrt(SAMPLES)
    print(f"sigma {found.sigma / PS:.4f} ps against {expected / PS:.4f} ps, bound {bound / PS:.4f} ps; "
          f"plain {found.plain / PS:.4f} +- {found.plain_error / PS:.4f} ps")
    assert found.sigma == pytest.approx(expected, abs=bound)
    assert found.explained + found.residual == pytest.approx(found.sigma ** 2, rel=1e-12)
    assert found.residual == pytest.approx(NOISE ** 2, rel=4 * math.sqrt(2 / (SAMPLES - len(SIGMAS) - 1)))
    assert found.relative == pytest.approx(found.sigma / found.mean, rel=1e-12)


def test_the_mean_is_the_sample_mean_near_the_nominal():
    values, shifts = linear()
    found = spread(values, shifts, SIGMAS)
    assert found.count == SAMPLES
    assert found.mean == pytest.approx(sum(values) / SAMPLES, rel=1e-12)
    # the mean's standard error is sigma over the square root of the count
    assert found.mean == pytest.approx(BASE, abs=4 * found.sigma / math.sqrt(SAMPLES))


def test_the_plain_sigma_and_its_standard_error_by_hand():
    values, shifts = linear()
    found = spread(values, shifts, SIGMAS)
    average = sum(values) / SAMPLES
    by_hand = math.sqrt(sum((value - average) ** 2 for value in values) / (SAMPLES - 1))
    assert found.plain == pytest.approx(by_hand, rel=1e-12)
    assert found.plain_error == pytest.approx(by_hand / math.sqrt(2 * (SAMPLES - 1)), rel=1e-12)


def test_a_hand_case_of_five_samples_and_two_devices():
    # shifts whose columns sum to zero and are orthogonal, so that each slope is the column's product with the
    # figures over its own square: 11 / 10 and 1 / 14; the mean is 16 / 5
    shifts = np.array([[-2.0, 2.0], [-1.0, -1.0], [0.0, -2.0], [1.0, -1.0], [2.0, 2.0]])
    values = [1.0, 2.0, 4.0, 3.0, 6.0]
    sigmas = [0.5, 2.0]
    found = spread(values, shifts, sigmas)
    assert found.slopes == pytest.approx((1.1, 1 / 14), rel=1e-12)
    assert found.mean == pytest.approx(3.2, rel=1e-12)

    # the squares about the mean sum to 14.8, the slopes take 1.1^2 * 10 and 14 / 14^2, and 5 - 2 - 1 = 2 are left
    residual = (14.8 - 12.1 - 1 / 14) / 2
    assert found.residual == pytest.approx(residual, rel=1e-12)
    assert found.explained == pytest.approx(1.1 ** 2 * 0.5 ** 2 + (1 / 14) ** 2 * 2.0 ** 2, rel=1e-12)
    assert found.sigma ** 2 == pytest.approx(found.explained + residual, rel=1e-12)
    assert found.plain == pytest.approx(math.sqrt(14.8 / 4), rel=1e-12)


def test_the_slopes_of_correlated_shifts_match_the_normal_equations():
    generator = np.random.default_rng(7)
    shifts = generator.standard_normal((12, 3)) @ np.array([[1.0, 0.6, 0.0], [0.0, 1.0, 0.5], [0.0, 0.0, 1.0]])
    values = 2.0 + shifts @ np.array([0.4, -1.3, 0.8]) + 0.1 * generator.standard_normal(12)
    design = np.column_stack([np.ones(12), shifts])
    coefficients = np.linalg.solve(design.T @ design, design.T @ values)
    residuals = values - design @ coefficients
    sigmas = [0.3, 0.2, 0.5]
    found = spread(values, shifts, sigmas)
    assert found.slopes == pytest.approx(coefficients[1:], rel=1e-9)
    assert found.residual == pytest.approx(residuals @ residuals / (12 - 3 - 1), rel=1e-9)
    assert found.sigma ** 2 == pytest.approx(np.sum(coefficients[1:] ** 2 * np.square(sigmas))
                                             + residuals @ residuals / 8, rel=1e-9)


# inputs that fail

def test_one_sample_more_than_the_slopes_fails_and_two_more_fit():
    shifts = np.array([[0.0, 1.0], [1.0, 0.0], [1.0, 1.0], [-1.0, 2.0]])
    values = [1.0, 2.0, 4.0, 0.5]
    with pytest.raises(StatsError, match="3 samples cannot fit 2 slopes"):
        spread(values[:3], shifts[:3], [1.0, 1.0])
    assert spread(values, shifts, [1.0, 1.0]).count == 4


@pytest.mark.parametrize("where, message", [("figure", "a figure is not"), ("shift", "a shift is not")])
def test_a_figure_or_shift_that_is_not_a_number_fails(where, message):
    values, shifts = linear()
    if where == "figure":
        values[17] = math.nan
    else:
        shifts[17, 3] = math.nan
    with pytest.raises(StatsError, match=message):
        spread(values, shifts, SIGMAS)


@pytest.mark.parametrize("sigma", [0.0, -1 * MV, math.nan])
def test_a_sigma_that_is_not_positive_fails(sigma):
    values, shifts = linear()
    sigmas = SIGMAS.copy()
    sigmas[2] = sigma
    with pytest.raises(StatsError, match="sigma"):
        spread(values, shifts, sigmas)


def test_figures_shifts_and_sigmas_of_other_shapes_fail():
    values, shifts = linear()
    with pytest.raises(StatsError, match="figures against shifts"):
        spread(values[:-1], shifts, SIGMAS)
    with pytest.raises(StatsError, match="figures against shifts"):
        spread(values, shifts, SIGMAS[:-1])
    with pytest.raises(StatsError, match="figures against shifts"):
        spread(values, shifts[:, 0], SIGMAS[:1])
    with pytest.raises(StatsError, match="figures against shifts"):
        spread(np.column_stack([values, values]), shifts, SIGMAS)


@pytest.mark.parametrize("column", ["constant", "duplicate", "zero"])
def test_shifts_that_do_not_span_the_devices_fail(column):
    values, shifts = linear()
    shifts[:, 4] = {"constant": 5 * MV, "duplicate": shifts[:, 1], "zero": 0.0}[column]
    with pytest.raises(StatsError, match="do not span 6 devices"):
        spread(values, shifts, SIGMAS)


def test_a_sigma_of_one_sample_has_no_standard_error():
    with pytest.raises(StatsError, match="no standard error"):
        plain_error(1.0, 1)


# the three-standard-error check

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("errors, consistent", [(STANDARD_ERRORS - 0.01, True), (STANDARD_ERRORS + 0.01, False)])
def test_a_plain_sigma_just_inside_and_just_past_three_standard_errors_on_either_side(side, errors, consistent):
    # the plain sigma p lies k of its standard errors p / sqrt(2 (n - 1)) from sigma when p = sigma / (1 - side k / r)
    sigma = 2.0 * PS
    plain = sigma / (1 - side * errors / math.sqrt(2 * (SAMPLES - 1)))
    found = summary(100 * PS, sigma, plain)
    assert found.standard_errors == pytest.approx(errors, rel=1e-9)
    assert found.consistent is consistent


def test_a_figure_that_never_moves_is_not_consistent():
    found = summary(100 * PS, 0.0, 0.0)
    assert found.standard_errors == math.inf and not found.consistent


# the largest mean

def test_the_largest_mean_in_either_order():
    slow, fast = summary(120 * PS, 2 * PS, 2 * PS), summary(110 * PS, 3 * PS, 3 * PS)
    assert largest({"slow": slow, "fast": fast}) == "slow"
    assert largest({"fast": fast, "slow": slow}) == "slow"


def test_of_equal_means_the_first_is_the_largest():
    one, other = summary(120 * PS, 2 * PS, 2 * PS), summary(120 * PS, 3 * PS, 3 * PS)
    assert largest({"one": one, "other": other}) == "one"
    assert largest({"other": other, "one": one}) == "other"


def test_no_figures_have_no_largest_mean():
    with pytest.raises(StatsError, match="no figures"):
        largest({})


# the two seeds

@pytest.mark.parametrize("share, passed", [(SEED_SHARE - 0.001, True), (SEED_SHARE + 0.001, False)])
def test_two_seeds_just_inside_and_just_past_the_share_in_either_order(share, passed):
    smaller, larger = 2.0 * PS, 2.0 * PS * (1 + share)
    for first, second in ((smaller, larger), (larger, smaller)):
        agreement = SeedAgreement(first, second)
        assert agreement.share == pytest.approx(share, rel=1e-9)
        assert agreement.passed is passed


@pytest.mark.parametrize("first, second", [(0.0, 2 * PS), (2 * PS, 0.0), (-1 * PS, 2 * PS)])
def test_a_seed_sigma_that_is_not_positive_gives_no_agreement(first, second):
    agreement = SeedAgreement(first, second)
    with pytest.raises(StatsError, match="no agreement"):
        assert agreement.share
    with pytest.raises(StatsError, match="no agreement"):
        assert agreement.passed


# device shares

def test_the_device_shares_are_the_slopes_times_the_sigmas_squared():
    sigmas = [2 * MV, 3 * MV, 1 * MV]
    figure = Spread(SAMPLES, 100 * PS, 1 * PS, 1 * PS, 0.05 * PS, (0.1 * PS / MV, -0.2 * PS / MV, 0.0), 0.0, 0.0)

    # 0.2^2 = 0.04 and 0.6^2 = 0.36 ps^2 of 0.4
    found = contributions(figure, sigmas)
    assert found == pytest.approx([0.1, 0.9, 0.0], rel=1e-12)
    assert sum(found) == pytest.approx(1.0, rel=1e-12)


def test_no_device_that_moves_the_figure_gives_no_shares():
    figure = Spread(SAMPLES, 100 * PS, 1 * PS, 1 * PS, 0.05 * PS, (0.0, 0.0), 1 * PS ** 2, 0.0)
    with pytest.raises(StatsError, match="no device moves the figure"):
        contributions(figure, [2 * MV, 3 * MV])
