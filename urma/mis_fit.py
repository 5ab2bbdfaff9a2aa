"""Fits of multiple-input switching"""

from __future__ import annotations

import math
import time
import warnings
from dataclasses import dataclass
from typing import Callable, Mapping, Sequence

import numpy as np

from urma.mis import (QUANTITIES, SEED, SLOWEST, UNSEEN_PCT, UNSEEN_PS, Case, Curve, MisError, Point,
                      completing_pin, dense_axis, warp)


class Fit:
    """A Gaussian-process regression of one quantity against the warped skew."""

    def __init__(self, skews: Sequence[float], values: Sequence[float], span: float):
        from sklearn.gaussian_process import GaussianProcessRegressor
        from sklearn.gaussian_process.kernels import ConstantKernel, Matern
        from threadpoolctl import threadpool_limits

        skews = np.asarray(skews, dtype=float)
        values = np.asarray(values, dtype=float)
        if skews.shape != values.shape or len(skews) < 3:
            raise MisError(f"a fit needs at least three skews with one value each, not {len(skews)} and "
                           f"{len(values)}")
        if not np.all(np.isfinite(values)):
            raise MisError("a fit was given a value that is not a number")
        self.span = span
        kernel = ConstantKernel(1.0, (1e-3, 1e3)) * Matern(length_scale=0.5, length_scale_bounds=(1e-2, 1e1), nu=2.5)
        self.model = GaussianProcessRegressor(kernel=kernel, alpha=1e-8, normalize_y=True, n_restarts_optimizer=4,
                                              random_state=SEED)
        with warnings.catch_warnings(), threadpool_limits(1):
            # a bound that the optimiser reaches is a fact of the curve, not a fault of the fit
            warnings.simplefilter("ignore")
            self.model.fit(warp(skews, span).reshape(-1, 1), values)

    def __call__(self, skews) -> np.ndarray:
        from threadpoolctl import threadpool_limits

        with threadpool_limits(1):
            return self.model.predict(warp(np.atleast_1d(skews), self.span).reshape(-1, 1))

    @property
    def length_scale(self) -> float:
        """The fitted Matern length scale, on the warped axis from -1 to 1."""
        return float(self.model.kernel_.k2.length_scale)


class Pieces:
    """One fit a piece of a curve split at its steps, each with the same kernel and seed."""

    def __init__(self, skews: Sequence[float], values: Sequence[float], span: float, splits: Sequence = (),
                 label: str = "a curve"):
        from urma.mis_split import piece_of

        if len(skews) != len(values):
            raise MisError(f"{label}: {len(skews)} skews and {len(values)} values")
        self.splits = sorted(splits, key=lambda split: split.skew)
        groups: list[list[tuple[float, float]]] = [[] for _ in range(len(self.splits) + 1)]
        for skew, value in zip(skews, values):
            groups[piece_of(skew, self.splits)].append((skew, value))
        for index, group in enumerate(groups):
            if len(group) < 3:
                raise MisError(f"{label}: piece {index + 1} of {len(groups)} holds {len(group)} samples, fewer "
                               f"than the three that a fit needs")
        self.pieces = [Fit([skew for skew, _ in group], [value for _, value in group], span) for group in groups]

    def __call__(self, skews) -> np.ndarray:
        from urma.mis_split import piece_of

        skews = np.atleast_1d(np.asarray(skews, dtype=float))
        found = np.empty(len(skews))
        index = np.array([piece_of(skew, self.splits) for skew in skews])
        for number, piece in enumerate(self.pieces):
            mask = index == number
            if mask.any():
                found[mask] = piece(skews[mask])
        return found


def unseen_bound(simulated: float) -> float:
    """The larger of 5 % of the direct value and 2 ps, in seconds."""
    return max(UNSEEN_PCT / 100 * abs(simulated), UNSEEN_PS * 1e-12)


def unseen_error(fitted: float, simulated: float) -> float:
    """Error of a fit at an unseen skew, as a share of its bound (1 is the limit)."""
    for value in (fitted, simulated):
        if value is None or not math.isfinite(value):
            raise MisError(f"an unseen skew has no number to compare ({fitted}, {simulated})")
    return abs(fitted - simulated) / unseen_bound(simulated)


@dataclass(frozen=True)
class Extreme:
    """The least or greatest ratio of a curve to its single-input arc, and where it holds."""
    ratio: float
    skew: float
    pin: str


def extremes(skews: Sequence[float], values: Sequence[float], references: Sequence[float],
             pins: Sequence[str]) -> tuple[Extreme, Extreme]:
    """The least and greatest ratio of value to reference over the skews."""
    references = np.asarray(references, dtype=float)
    if len(references) == 0 or not np.all(np.isfinite(references)) or np.any(references <= 0):
        raise MisError("a curve without finite ratios to its single-input arcs")
    ratios = np.asarray(values, dtype=float) / references
    if not np.all(np.isfinite(ratios)):
        raise MisError("a curve without finite ratios to its single-input arcs")
    least, greatest = int(np.argmin(ratios)), int(np.argmax(ratios))
    return (Extreme(float(ratios[least]), float(skews[least]), pins[least]),
            Extreme(float(ratios[greatest]), float(skews[greatest]), pins[greatest]))


def derate_bounds(case: Case, skews: Sequence[float], delays: Sequence[float], early_bases: Mapping[str, float],
                  late_bases: Mapping[str, float]) -> tuple[Extreme, Extreme]:
    """The least early and the greatest late derate that meet the joint delay at every skew.

    A timer applies one derate to both pins' delays and takes the earlier (early) or the later (late) of the two
    arrivals, so at each skew the early derate must let one of them reach the output by the joint delay, and the
    late derate must hold both of them back that long. Early analysis takes each pin's delay in the side state
    that holds, and late analysis its timing group without when."""
    pair = case.pair
    for bases in (early_bases, late_bases):
        for pin in (pair.top, pair.bottom):
            if not bases.get(pin, 0) > 0 or not math.isfinite(bases[pin]):
                raise MisError(f"{case.label}: {pin} has no positive single-input delay to derate")
    early = late = None
    for skew, delay in zip(skews, delays, strict=True):
        own = completing_pin(case, skew)
        other = pair.bottom if own == pair.top else pair.top
        # the other input's arrival after the completing input's
        offset = skew if own == pair.top else -skew
        low = max(delay / early_bases[own], (delay - offset) / early_bases[other])
        high = min(delay / late_bases[own], (delay - offset) / late_bases[other])
        if early is None or low < early.ratio:
            early = Extreme(float(low), float(skew), own)
        if late is None or high > late.ratio:
            late = Extreme(float(high), float(skew), own)
    if early is None:
        raise MisError(f"{case.label}: no skew to derate over")
    return early, late


def worst_skew(least: Extreme, greatest: Extreme) -> Extreme:
    """The extreme that lies further from a ratio of 1."""
    return least if abs(least.ratio - 1) > abs(greatest.ratio - 1) else greatest

@dataclass(frozen=True)
class Unseen:
    """A fit against direct ngspice at a skew that it never saw."""
    case: str
    slew: float
    load: float
    quantity: str
    skew: float
    fitted: float
    simulated: float

    @property
    def share(self) -> float:
        return unseen_error(self.fitted, self.simulated)

    @property
    def passed(self) -> bool:
        return self.share <= 1.0

def fit_curve(curve: Curve) -> None:
    """Fit each quantity, and find its extremes and its worst skew on a dense axis."""
    skews = [point.skew for point in curve.samples]
    dense = dense_axis(curve.span)
    pins = [completing_pin(curve.case, skew) for skew in dense]
    worst: list[float] = []
    for quantity in QUANTITIES:
        fit = Pieces(skews, curve.values(quantity, curve.samples), curve.span, curve.splits.get(quantity, ()),
                     f"{curve.label} {quantity}")
        curve.fits[quantity] = fit
        fitted = fit(dense)
        references = [curve.references[(quantity, pin)] for pin in pins]
        for pin in (curve.case.pair.top, curve.case.pair.bottom):
            mask = [index for index, name in enumerate(pins) if name == pin]
            curve.extremes[(quantity, pin)] = extremes(dense[mask], fitted[mask], np.asarray(references)[mask],
                                                       [pin] * len(mask))
        least, greatest = extremes(dense, fitted, references, pins)
        worst.append(worst_skew(least, greatest).skew)
        if quantity == "delay":
            pair = (curve.case.pair.top, curve.case.pair.bottom)
            curve.bounds = derate_bounds(curve.case, dense, fitted,
                                         {pin: curve.references[("delay", pin)] for pin in pair},
                                         {pin: curve.references[(SLOWEST, pin)] for pin in pair})
    curve.worst = worst


def _ignore_stops() -> None:
    # a Ctrl-C reaches the whole process group, and the command's own process alone handles it
    import signal

    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_IGN)


def _fitted(curve: Curve) -> Curve:
    fit_curve(curve)
    return curve


def fit_curves(curves: Sequence[Curve], workers: int, progress: Callable[[str], None]) -> list[Curve]:
    """Fit every curve on a pool of processes, since a fit holds the interpreter's lock for most of its time."""
    from concurrent.futures import ProcessPoolExecutor

    if not curves:
        return []
    start = time.perf_counter()
    progress(f"  fitting {len(curves)} curves on {workers} processes")
    if workers == 1:
        fitted = [_fitted(curve) for curve in curves]
    else:
        # one curve a task, so that a stop waits for one fit a worker at the most
        pool = ProcessPoolExecutor(max_workers=workers, initializer=_ignore_stops)
        try:
            fitted = list(pool.map(_fitted, curves))
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
    progress(f"  fitting: done in {time.perf_counter() - start:.0f} s")
    return fitted


def misses(curve: Curve) -> list[Point]:
    """Unseen points at which either fit misses its bound."""
    if not curve.unseen:
        return []
    fitted = {quantity: curve.fits[quantity]([point.skew for point in curve.unseen]) for quantity in QUANTITIES}
    return [point for index, point in enumerate(curve.unseen)
            if any(unseen_error(float(fitted[quantity][index]), getattr(point, quantity)) > 1
                   for quantity in QUANTITIES)]


def refine_skews(curve: Curve, joined: Sequence[float]) -> list[float]:
    """Skews to simulate after a refit: between each joined sample and its neighbours within its piece, and the
    worst skews."""
    from urma.mis_split import straddles

    splits = [split for found in curve.splits.values() for split in found]
    ordered = sorted(point.skew for point in curve.samples)
    wanted = []
    for skew in joined:
        index = ordered.index(skew)
        for neighbour in ordered[max(index - 1, 0):index] + ordered[index + 1:index + 2]:
            if not straddles(neighbour, skew, splits):
                wanted.append((neighbour + skew) / 2)
    known = set(ordered) | {point.skew for point in curve.unseen}
    worst = [skew for skew in curve.worst if not any(split.left < skew < split.right for split in splits)]
    return [skew for skew in dict.fromkeys(wanted + worst) if skew not in known]


def compare_unseen(curve: Curve) -> list[Unseen]:
    found = []
    for quantity in QUANTITIES:
        fitted = curve.fits[quantity]([point.skew for point in curve.unseen])
        for point, value in zip(curve.unseen, fitted, strict=True):
            found.append(Unseen(curve.label, curve.slew, curve.load, quantity, point.skew, float(value),
                                getattr(point, quantity)))
    return found
