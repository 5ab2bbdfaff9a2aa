"""Far skews of multiple-input switching"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

from urma import arcs as arcmodel
from urma.mis import FAR_PCT, QUANTITIES, Case, Curve, References, completing_pin, single_arc


def far_arcs(case: Case, skew: float, inputs: Sequence[str]) -> tuple[tuple[str, arcmodel.State],
                                                                        tuple[str, arcmodel.State]]:
    """The arc that the curve's end at this skew reaches, and the other pin's arc."""
    own = completing_pin(case, skew)
    other = case.pair.bottom if own == case.pair.top else case.pair.top
    return (own, single_arc(case, own, inputs)), (other, single_arc(case, other, inputs))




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

    @property
    def error_pct(self) -> float:
        return 100 * (self.value - self.own) / self.own

    @property
    def passed(self) -> bool:
        return (abs(self.value - self.own) < abs(self.value - self.other)
                and abs(self.value - self.own) <= FAR_PCT / 100 * abs(self.own))

    def line(self) -> str:
        verdict = "PASS" if self.passed else "FAIL"
        return (f"{self.case} {self.end} at slew {self.slew:g}, load {self.load:g}: {self.quantity} "
                f"{self.value * 1e12:.2f} ps, {self.own_pin} alone {self.own * 1e12:.2f} ps "
                f"({self.error_pct:+.1f} %), {self.other_pin} alone {self.other * 1e12:.2f} ps: {verdict}")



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
    return found


