"""Effective-load fit"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy as np

from urma.loads import LoadError, limit_seconds

# step of a fitted capacitance, far below the check's resolution
FIT_STEP = 1e-18


@dataclass
class DriverCurve:
    """The driver's 50 % delay and 20 to 80 % slew into plain capacitors, per driver slew and output edge."""
    capacitances: np.ndarray
    delays: dict[tuple[float, str], np.ndarray]
    slews: dict[tuple[float, str], np.ndarray]

    def _row(self, table: dict[tuple[float, str], np.ndarray], slew: float, edge: str) -> np.ndarray:
        try:
            return table[(round(slew, 9), edge)]
        except KeyError:
            raise LoadError(f"the driver curve has no {edge} edge at driver slew {slew}") from None

    def _inside(self, capacitance) -> None:
        caps = self.capacitances
        low, high = np.min(capacitance), np.max(capacitance)
        if not (caps[0] <= low and high <= caps[-1]):
            raise LoadError(f"{(low if low < caps[0] else high) * 1e15:.3f} fF lies outside the driver curve "
                            f"({caps[0] * 1e15:.3g} to {caps[-1] * 1e15:.3g} fF)")

    def delay(self, slew: float, edge: str, capacitance):
        self._inside(capacitance)
        return np.interp(capacitance, self.capacitances, self._row(self.delays, slew, edge))

    def slew(self, slew: float, edge: str, capacitance):
        self._inside(capacitance)
        return np.interp(capacitance, self.capacitances, self._row(self.slews, slew, edge))

    def capacitance(self, slew: float, edge: str, delay: float) -> float:
        """The plain capacitor that gives this delay: the effective capacitance of a pin on the driver's delay."""
        row = self._row(self.delays, slew, edge)
        if np.any(np.diff(row) <= 0):
            raise LoadError(f"the driver's {edge} delay at driver slew {slew} does not rise with the capacitor")
        if not row[0] <= delay <= row[-1]:
            raise LoadError(f"a delay of {delay * 1e12:.2f} ps at driver slew {slew}, {edge}, lies outside the "
                            f"driver curve ({row[0] * 1e12:.2f} to {row[-1] * 1e12:.2f} ps)")
        return float(np.interp(delay, row, self.capacitances))


@dataclass
class ReceiverCurve:
    """A cell's delay from its pin to its output under a straight input ramp, per ramp slew (the 20 to 80 %
    time), for one side state, pin edge and output load."""
    slews: np.ndarray
    delays: np.ndarray

    def __post_init__(self):
        self.slews = np.asarray(self.slews, dtype=float)
        self.delays = np.asarray(self.delays, dtype=float)
        if self.slews.ndim != 1 or self.slews.shape != self.delays.shape or len(self.slews) < 2:
            raise LoadError(f"a receiver curve needs two or more slews with a delay each, not "
                            f"{self.slews.size} slews and {self.delays.size} delays")
        if np.any(np.diff(self.slews) <= 0):
            raise LoadError("the receiver curve's slews do not rise")
        if not np.all(np.isfinite(self.delays)):
            raise LoadError("the receiver curve holds a delay that is not a number")

    def covers(self, slew) -> np.ndarray:
        return (self.slews[0] <= slew) & (slew <= self.slews[-1])

    def delay(self, slew):
        if not np.all(self.covers(slew)):
            raise LoadError(f"a ramp of {np.min(slew) * 1e12:.3g} to {np.max(slew) * 1e12:.3g} ps lies outside the "
                            f"receiver curve ({self.slews[0] * 1e12:.3g} to {self.slews[-1] * 1e12:.3g} ps)")
        return np.interp(slew, self.slews, self.delays)


@dataclass(frozen=True)
class DelayPoint:
    """The driver's own delay into the pin at one driver slew."""
    slew: float
    edge: str
    delay: float
    fanout = 1

    @property
    def limit(self) -> float:
        return limit_seconds(self.delay)

    def usable(self, curve: DriverCurve, capacitance: np.ndarray) -> np.ndarray:
        return np.ones(len(capacitance), dtype=bool)

    def model(self, curve: DriverCurve, capacitance):
        return curve.delay(self.slew, self.edge, capacitance)


@dataclass(frozen=True)
class ThroughPoint:
    """The delay from the driver's input through the pin's cell to its output, with copies of the pin on the
    driver."""
    slew: float
    edge: str
    fanout: int
    delay: float
    receiver: ReceiverCurve

    @property
    def limit(self) -> float:
        return limit_seconds(self.delay)

    def usable(self, curve: DriverCurve, capacitance: np.ndarray) -> np.ndarray:
        return self.receiver.covers(curve.slew(self.slew, self.edge, self.fanout * capacitance))

    def model(self, curve: DriverCurve, capacitance):
        """The delay as a timer takes it: the driver's table delay into the copies of a plain capacitor, then
        the cell's delay under a ramp of the driver's table slew."""
        total = self.fanout * np.asarray(capacitance, dtype=float)
        return (curve.delay(self.slew, self.edge, total)
                + self.receiver.delay(curve.slew(self.slew, self.edge, total)))


def candidates(curve: DriverCurve, points: Sequence[DelayPoint | ThroughPoint]) -> np.ndarray:
    """Capacitances at which every point's model can be taken, a fit step apart."""
    if not points:
        raise LoadError("no point to fit a capacitance to")
    most = max(point.fanout for point in points)
    values = np.arange(curve.capacitances[0], curve.capacitances[-1] / most + FIT_STEP / 2, FIT_STEP)
    values = values[values <= curve.capacitances[-1] / most]
    usable = np.ones(len(values), dtype=bool)
    for point in points:
        usable &= point.usable(curve, values)
    if not np.any(usable):
        raise LoadError("no capacitance keeps every point's driver slew inside its receiver curve")
    return values[usable]


def shares(curve: DriverCurve, points: Sequence[DelayPoint | ThroughPoint], capacitance) -> np.ndarray:
    """Each point's error at each capacitance as a share of its limit, points along the first axis."""
    return np.array([np.abs(point.model(curve, capacitance) - point.delay) / point.limit for point in points])


def fit(curve: DriverCurve, points: Sequence[DelayPoint | ThroughPoint]) -> float:
    """The capacitance whose worst error over the points, each as a share of its own limit, is least."""
    values = candidates(curve, points)
    worst = shares(curve, points, values).max(axis=0)
    best = int(np.argmin(worst))

    # a best value at either end of the candidates may lie beyond them
    if best in (0, len(values) - 1):
        raise LoadError(f"the fit ends at {values[best] * 1e15:.3f} fF, the end of the capacitances that the driver "
                        f"curve and the receiver curves cover ({values[0] * 1e15:.3f} to {values[-1] * 1e15:.3f} fF)")
    return float(values[best])


def worst_share(curve: DriverCurve, points: Sequence[DelayPoint | ThroughPoint], capacitance: float) -> float:
    return float(shares(curve, points, np.array([capacitance])).max())
