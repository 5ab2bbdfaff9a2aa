"""Far skews of multiple-input switching"""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import Sequence

from urma import arcs as arcmodel
from urma.mis import FAR_PCT, QUANTITIES, Case, Curve, MisError, References, completing_pin, single_arc

CONFIRMED = "confirmed"
UNDECIDED = "undecided"
MISS = "miss"
SWAP = "swap"
VERDICTS = (CONFIRMED, UNDECIDED, MISS, SWAP)


def far_arcs(case: Case, skew: float, inputs: Sequence[str]) -> tuple[tuple[str, arcmodel.State],
                                                                        tuple[str, arcmodel.State]]:
    """The arc that the curve's end at this skew reaches, and the other pin's arc."""
    own = completing_pin(case, skew)
    other = case.pair.bottom if own == case.pair.top else case.pair.top
    return (own, single_arc(case, own, inputs)), (other, single_arc(case, other, inputs))


def within(value: float, arc: float) -> bool:
    """Whether a curve's end lies within the far-skew bound of a single-input arc."""
    return abs(value - arc) <= FAR_PCT / 100 * abs(arc)


@dataclass(frozen=True)
class FarCheck:
    case: str
    end: str
    slew: float
    load: float
    quantity: str
    value: float
    own_pin: str
    own: float
    other_pin: str
    other: float
    # set once both ends of the curve are known
    verdict: str | None = None

    @property
    def error_pct(self) -> float:
        return 100 * (self.value - self.own) / self.own

    @property
    def other_pct(self) -> float:
        return 100 * (self.value - self.other) / self.other

    @property
    def curve(self) -> tuple:
        return self.case, self.slew, self.load, self.quantity

    @property
    def toward_other(self) -> bool:
        """Past the bound of its own arc and within that of the other pin's, as a swapped deck would give."""
        return not within(self.value, self.own) and within(self.value, self.other)

    @property
    def alone(self) -> str:
        """The verdict of this end on its own: a swap needs both ends of its curve."""
        if not within(self.value, self.own):
            return MISS
        return UNDECIDED if within(self.value, self.other) else CONFIRMED

    @property
    def passed(self) -> bool:
        """Whether the end agrees with the deck's order or cannot tell the two pins apart."""
        if self.verdict is None:
            raise MisError(f"{self.case} {self.end}: the far end has no verdict before both ends are known")
        return self.verdict in (CONFIRMED, UNDECIDED)

    def line(self) -> str:
        return (f"{self.case} {self.end} at slew {self.slew:g}, load {self.load:g}: {self.quantity} "
                f"{self.value * 1e12:.2f} ps, {self.own_pin} alone {self.own * 1e12:.2f} ps "
                f"({self.error_pct:+.1f} %), {self.other_pin} alone {self.other * 1e12:.2f} ps "
                f"({self.other_pct:+.1f} %): {self.verdict}")


def classify(checks: Sequence[FarCheck]) -> list[FarCheck]:
    """Each end with its verdict; a curve both of whose ends point to the other pin's arc is a swap."""
    curves: dict[tuple, list[FarCheck]] = {}
    for check in checks:
        curves.setdefault(check.curve, []).append(check)
    for key, ends in curves.items():
        if sorted(check.end for check in ends) != ["bottom first", "top first"]:
            raise MisError(f"{key[0]} {key[3]} at slew {key[1]:g}: a far-skew curve needs exactly one end with "
                           f"each input first, not {', '.join(check.end for check in ends) or 'none'}")
    found = []
    for check in checks:
        swapped = all(end.toward_other for end in curves[check.curve])
        found.append(dataclasses.replace(check, verdict=SWAP if swapped else check.alone))
    return found


def far_checks(curve: Curve, inputs: Sequence[str], references: References) -> list[FarCheck]:
    """Both ends of the delay and slew curves against the two pins' single-input arcs."""
    found = []
    for end, point in (("top first", max(curve.samples, key=lambda p: p.skew)),
                       ("bottom first", min(curve.samples, key=lambda p: p.skew))):
        (own, own_state), (other, other_state) = far_arcs(curve.case, point.skew, inputs)
        for quantity in QUANTITIES:
            kind = f"cell_{curve.case.edge}" if quantity == "delay" else f"{curve.case.edge}_transition"
            found.append(FarCheck(
                curve.case.label, end, curve.slew, curve.load, quantity, getattr(point, quantity),
                own, references.value(curve.case.cell, own, own_state, kind, curve.slew, curve.load),
                other, references.value(curve.case.cell, other, other_state, kind, curve.slew, curve.load)))
    return classify(found)
