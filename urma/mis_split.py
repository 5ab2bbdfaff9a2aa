"""Steps and spikes of skew curves"""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import TYPE_CHECKING, Callable, Sequence

import numpy as np

from urma.mis import QUANTITIES, SKEW_TOLERANCE_PS, Curve, Deck, MisError, Point, midpoints, read_points

if TYPE_CHECKING:
    from urma.mis import Runner

# rounds of looking for steps in the fitted pieces, and the share of the largest jump that another jump must reach
# to be bisected in the same round (both sides of a spike)
SPLIT_ROUNDS = 2
SPIKE_SHARE = 0.5
# a step keeps at least this share of its first jump after this many halvings of its interval, where a straight
# stretch keeps a sixteenth; bisection then goes on down to the skew tolerance to place the split
STEP_HALVINGS = 4
STEP_SHARE = 0.25
# samples that a piece between two splits needs before its own fit
PIECE_SAMPLES = 3


@dataclass(frozen=True)
class Split:
    """A step of one quantity, bracketed by two simulated skews no further apart than the skew tolerance."""
    quantity: str
    left: float
    right: float
    left_value: float
    right_value: float

    @property
    def skew(self) -> float:
        return (self.left + self.right) / 2

    @property
    def height(self) -> float:
        return self.right_value - self.left_value


@dataclass
class Bracket:
    """An interval of one quantity between two simulated skews that bisection narrows in ngspice."""
    curve: int
    quantity: str
    left: Point
    right: Point
    # the first bracket's skews and values, for the report, and the jump after each halving
    start: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)
    steps: int = 0
    history: list[float] = field(default_factory=list)

    def __post_init__(self):
        if not self.left.skew < self.right.skew:
            raise MisError(f"a bracket needs its left skew below its right, not {self.left.skew:g} and "
                           f"{self.right.skew:g}")
        self.start = (self.left.skew, self.right.skew, self.value(self.left), self.value(self.right))

    def value(self, point: Point) -> float:
        return getattr(point, self.quantity)

    @property
    def width(self) -> float:
        return self.right.skew - self.left.skew

    @property
    def open(self) -> bool:
        return self.width > SKEW_TOLERANCE_PS * 1e-12

    @property
    def middle(self) -> float:
        return (self.left.skew + self.right.skew) / 2

    def narrow(self, point: Point) -> None:
        """Keep the half across which the quantity changes more."""
        if not self.left.skew < point.skew < self.right.skew:
            raise MisError(f"a bisection point at {point.skew:g} s lies outside its bracket")
        left_jump = abs(self.value(point) - self.value(self.left))
        right_jump = abs(self.value(self.right) - self.value(point))
        if left_jump >= right_jump:
            self.right = point
        else:
            self.left = point
        self.steps += 1
        self.history.append(self.jump)

    @property
    def jump(self) -> float:
        return self.value(self.right) - self.value(self.left)

    @property
    def held(self) -> float:
        """The jump across the bracket after STEP_HALVINGS halvings, or after the last if it took fewer."""
        if self.open:
            raise MisError("a bracket is judged only once bisection has narrowed it to the skew tolerance")
        return self.history[min(STEP_HALVINGS, len(self.history)) - 1] if self.history else self.start[3] - self.start[2]

    @property
    def step(self) -> bool:
        """Whether the change stays within a sixteenth of the interval, as a step's does and a smooth stretch's
        does not; the interval's first jump is past the unseen bound, or it would not have been bisected."""
        first = self.start[3] - self.start[2]
        return abs(self.held) >= STEP_SHARE * abs(first)

    def split(self) -> Split:
        return Split(self.quantity, self.left.skew, self.right.skew, self.value(self.left), self.value(self.right))


@dataclass
class Bisected:
    """An interval that bisection narrowed, and what it found there."""
    quantity: str
    start: tuple[float, float, float, float]
    steps: int
    # the jump across the bracket after STEP_HALVINGS halvings, which decides it
    held: float
    split: Split | None


def piece_of(skew: float, splits: Sequence[Split]) -> int:
    """The index of the piece that holds the skew, counting from the most negative skews."""
    return sum(skew > split.skew for split in splits)


def straddles(left: float, right: float, splits: Sequence[Split]) -> bool:
    """Whether a split lies between two skews."""
    low, high = min(left, right), max(left, right)
    return any(low < split.skew < high for split in splits)


def pitch(count: int) -> float:
    """Spacing of a curve's first samples on the warped axis, which runs from -1 to 1."""
    if count < 3:
        raise MisError(f"a curve of {count} samples has no pitch")
    return 2 / (count - 1)


def jumps(skews: Sequence[float], values: Sequence[float]) -> list[tuple[float, float]]:
    """Neighbouring skews across which the value jumps past the unseen bound and by at least half the largest
    jump, so that both sides of a spike are taken."""
    from urma.mis_fit import unseen_bound

    if len(skews) != len(values) or len(skews) < 2:
        raise MisError(f"a jump search needs at least two skews with one value each, not {len(skews)} and "
                       f"{len(values)}")
    order = np.argsort(skews)
    skews = np.asarray(skews, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(skews)):
        raise MisError("a jump search was given a skew or value that is not a number")
    steps = np.abs(np.diff(values))
    largest = float(steps.max())
    found = []
    for index, size in enumerate(steps):
        bound = unseen_bound(max(abs(values[index]), abs(values[index + 1])))
        wide = skews[index + 1] - skews[index] > 2 * SKEW_TOLERANCE_PS * 1e-12
        if size > bound and size >= SPIKE_SHARE * largest and wide:
            found.append((float(skews[index]), float(skews[index + 1])))
    return found


def fitted_jumps(curve: Curve, quantity: str) -> list[tuple[float, float]]:
    """Jumps between the samples of each fitted piece whose length scale fell below the sample pitch."""
    fit = curve.fits[quantity]
    spacing = pitch(len(curve.skews))
    splits = curve.splits.get(quantity, [])
    found = []
    for index, piece in enumerate(fit.pieces):
        if piece.length_scale >= spacing:
            continue
        points = [point for point in curve.samples if piece_of(point.skew, splits) == index]
        found += jumps([point.skew for point in points], curve.values(quantity, points))
    return found


def missed_jumps(curve: Curve, quantity: str) -> list[tuple[float, float]]:
    """Jumps between every simulated skew, samples and unseen alike, within each piece of a quantity whose fit
    misses at an unseen skew."""
    from urma.mis_fit import unseen_error

    if not curve.unseen:
        return []
    fitted = curve.fits[quantity]([point.skew for point in curve.unseen])
    if all(unseen_error(float(value), getattr(point, quantity)) <= 1
           for value, point in zip(fitted, curve.unseen, strict=True)):
        return []
    splits = curve.splits.get(quantity, [])
    found = []
    for index in range(len(splits) + 1):
        points = [point for point in curve.samples + curve.unseen if piece_of(point.skew, splits) == index]
        if len(points) > 1:
            found += jumps([point.skew for point in points], curve.values(quantity, points))
    return found


def find_splits(runner: "Runner", curves: list[Curve], vdd: float, workers: int, progress: Callable[[str], None],
                candidates: Callable[[Curve, str], list[tuple[float, float]]], label: str) -> list[Curve]:
    """Bisect in ngspice each interval that the candidates give, split the curve where a step holds, and fit its
    pieces again; an unseen skew at the end of an interval joins the samples."""
    from urma.mis_fit import fit_curves

    for round_number in range(1, SPLIT_ROUNDS + 1):
        brackets = []
        for index, curve in enumerate(curves):
            by_skew = {point.skew: point for point in curve.samples + curve.unseen}
            for quantity in QUANTITIES:
                for left, right in candidates(curve, quantity):
                    ends = [by_skew[left], by_skew[right]]
                    joined = [point for point in ends if point in curve.unseen]
                    if joined:
                        curve.unseen = [point for point in curve.unseen if point not in joined]
                        curve.samples = sorted(curve.samples + joined, key=lambda point: point.skew)
                    brackets.append(Bracket(index, quantity, *ends))
        if not brackets:
            break
        progress(f"  {label}, round {round_number} of at most {SPLIT_ROUNDS}: {len(brackets)} intervals to bisect "
                 f"down to {SKEW_TOLERANCE_PS:g} ps")

        # narrow every bracket together, one transient a bracket and step
        step = 0
        while any(bracket.open for bracket in brackets):
            step += 1
            waiting = [bracket for bracket in brackets if bracket.open]
            decks = [Deck(curves[bracket.curve].case, curves[bracket.curve].slew, curves[bracket.curve].load,
                          curves[bracket.curve].span, (bracket.middle,), "split", curves[bracket.curve].settle)
                     for bracket in waiting]
            found = runner.measure(decks, lambda deck, job: read_points(deck.case, deck.skews, job.result, vdd,
                                                                        job.name),
                                   f"{label}, round {round_number}, bisection step {step}")
            for bracket, points in zip(waiting, found, strict=True):
                bracket.narrow(points[0])
                curve = curves[bracket.curve]
                if all(point.skew != points[0].skew for point in curve.samples):
                    curve.samples = sorted(curve.samples + points, key=lambda point: point.skew)

        # split where the jump held, then fit the changed curves again
        changed = sorted({bracket.curve for bracket in brackets})
        for bracket in brackets:
            curve = curves[bracket.curve]
            split = bracket.split() if bracket.step else None
            if split is not None:
                curve.splits.setdefault(bracket.quantity, []).append(split)
                curve.splits[bracket.quantity].sort(key=lambda item: item.skew)
            curve.bisected.append(Bisected(bracket.quantity, bracket.start, bracket.steps, bracket.held, split))
        progress(f"  {label}, round {round_number}: {sum(bracket.step for bracket in brackets)} of {len(brackets)} "
                 f"intervals hold a step")

        # give each piece that holds too few samples for a fit skews of its own
        asks = [(index, skews) for index in changed if (skews := fill_skews(curves[index]))]
        if asks:
            decks = [Deck(curves[index].case, curves[index].slew, curves[index].load, curves[index].span,
                          tuple(skews), "piece", curves[index].settle) for index, skews in asks]
            found = runner.measure(decks, lambda deck, job: read_points(deck.case, deck.skews, job.result, vdd,
                                                                        job.name), f"{label}, short pieces")
            for (index, _), points in zip(asks, found, strict=True):
                curves[index].samples = sorted(curves[index].samples + points, key=lambda point: point.skew)
        refitted = fit_curves([curves[index] for index in changed], max(1, min(workers, len(changed))), progress)
        for index, curve in zip(changed, refitted, strict=True):
            curves[index] = curve
    return curves


def fill_skews(curve: Curve) -> list[float]:
    """Skews spread evenly within each piece of fewer than PIECE_SAMPLES samples, up to that count."""
    wanted: list[float] = []
    known = {point.skew for point in curve.samples}
    for quantity, splits in curve.splits.items():
        edges = [-curve.span, *(value for split in splits for value in (split.left, split.right)), curve.span]
        for index in range(len(splits) + 1):
            low, high = edges[2 * index], edges[2 * index + 1]
            count = sum(piece_of(point.skew, splits) == index for point in curve.samples)
            if count >= PIECE_SAMPLES:
                continue
            inner = np.linspace(low, high, PIECE_SAMPLES + 2)[1:-1]
            wanted += [float(skew) for skew in inner if float(skew) not in known]
    return sorted(set(wanted))


def split_text(split: Split) -> str:
    return (f"{split.quantity} at {split.skew * 1e12:.2f} ps, {split.left_value * 1e12:.2f} to "
            f"{split.right_value * 1e12:.2f} ps ({split.height * 1e12:+.2f} ps)")


def first_unseen(curve: Curve) -> list[float]:
    """Skews between neighbouring samples that share a piece of every quantity, and the fit's worst skews."""
    splits = [split for found in curve.splits.values() for split in found]
    ordered = sorted(point.skew for point in curve.samples)
    between = [middle for middle, left, right in zip(midpoints(ordered), ordered, ordered[1:])
               if not straddles(left, right, splits)]
    worst = [skew for skew in curve.worst if not any(split.left < skew < split.right for split in splits)]
    return list(dict.fromkeys(between + worst))
