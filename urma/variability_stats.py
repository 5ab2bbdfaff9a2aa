"""Spread of a figure over threshold samples"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence, TypeVar

import numpy as np

# the plain sample sigma must lie within this many of its standard errors of the regression estimate
STANDARD_ERRORS = 3.0
# the two seeds must agree on the worst arc's sigma within this share of the smaller one
SEED_SHARE = 0.15

Key = TypeVar("Key")


class StatsError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    """Mean and sigma of one figure: sigma from the regression on the shifts, and the plain sample sigma."""
    count: int
    mean: float
    sigma: float
    plain: float
    plain_error: float
    slopes: tuple[float, ...]
    residual: float
    explained: float

    @property
    def relative(self) -> float:
        return self.sigma / self.mean

    @property
    def standard_errors(self) -> float:
        """How far the plain sigma lies from the reported one, in its own standard errors."""
        return abs(self.plain - self.sigma) / self.plain_error if self.plain_error > 0 else math.inf

    @property
    def consistent(self) -> bool:
        return self.standard_errors <= STANDARD_ERRORS


def plain_error(sigma: float, count: int) -> float:
    """The standard error of a sample sigma of a normal figure."""
    if count < 2:
        raise StatsError(f"a sigma of {count} samples has no standard error")
    return sigma / math.sqrt(2 * (count - 1))


def spread(values: Sequence[float], shifts: np.ndarray, sigmas: Sequence[float]) -> Spread:
    """Regress the figure on the drawn shifts; sigma squared is the sum of the squared slopes times the
    known shift variances, plus the residual variance."""
    values = np.asarray(values, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if values.ndim != 1 or shifts.ndim != 2 or shifts.shape != (len(values), len(sigmas)):
        raise StatsError(f"{values.shape} figures against shifts of shape {shifts.shape} and "
                         f"{len(sigmas)} sigmas")
    count, devices = shifts.shape
    if count <= devices + 1:
        raise StatsError(f"{count} samples cannot fit {devices} slopes and a residual")
    for name, array in (("figure", values), ("shift", shifts), ("sigma", sigmas)):
        if not np.all(np.isfinite(array)):
            raise StatsError(f"a {name} is not a finite number")
    if np.any(sigmas <= 0):
        raise StatsError("a shift sigma is not positive")

    design = np.column_stack([np.ones(count), shifts])
    coefficients, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < devices + 1:
        raise StatsError(f"the shifts of {count} samples do not span {devices} devices")
    residuals = values - design @ coefficients
    residual = float(residuals @ residuals / (count - devices - 1))
    slopes = coefficients[1:]
    explained = float(np.sum(slopes ** 2 * sigmas ** 2))
    plain = float(np.std(values, ddof=1))
    return Spread(count, float(np.mean(values)), math.sqrt(explained + residual), plain,
                  plain_error(plain, count), tuple(float(slope) for slope in slopes), residual, explained)


def largest(spreads: Mapping[Key, Spread]) -> Key:
    """The key of the largest mean; of equal means, the first."""
    if not spreads:
        raise StatsError("no figures to take the largest mean of")
    found = None
    for key, figure in spreads.items():
        if found is None or figure.mean > spreads[found].mean:
            found = key
    return found


@dataclass(frozen=True)
class SeedAgreement:
    first: float
    second: float

    @property
    def share(self) -> float:
        """The difference of the two sigmas over the smaller one."""
        smaller = min(self.first, self.second)
        if not smaller > 0:
            raise StatsError(f"a seed's sigma is {smaller:.4g}, so no agreement can be given")
        return abs(self.first - self.second) / smaller

    @property
    def passed(self) -> bool:
        return self.share <= SEED_SHARE


def contributions(figure: Spread, sigmas: Sequence[float]) -> list[float]:
    """Each device's share of the explained variance."""
    parts = [(slope * sigma) ** 2 for slope, sigma in zip(figure.slopes, sigmas, strict=True)]
    total = sum(parts)
    if not total > 0:
        raise StatsError("no device moves the figure")
    return [part / total for part in parts]
