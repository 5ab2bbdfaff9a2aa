"""Derates of both inputs switching together"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

from urma import arcs as arcmodel
from urma import mis
from urma.derate import DerateError, Ratio, input_edge
from urma.spice import Job, render

# loads of the tables past the sweep's last, so that an instance up to the library's largest load is
# interpolated rather than held at 23.4 fF
EXTRA_LOADS = (0.0648, 0.3)
# the derated joint delay at a point that the tables never saw, against a direct run
UNSEEN_PCT = 5.0
UNSEEN_PS = 2.0


def grid(header) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Every slew of the kit's index, and the sweep's loads with two of the kit's larger ones, in library units."""
    for load in EXTRA_LOADS:
        if load not in header.load_index:
            raise DerateError(f"load {load} is not on the kit's index grid {header.load_index}")
    return tuple(header.slew_index), tuple(sorted(set(mis.LOADS) | set(EXTRA_LOADS)))


def centres(slews: Sequence[float], loads: Sequence[float]) -> list[tuple[float, float]]:
    """The middle of every cell of the grid, halfway in slew and in the logarithm of load, as the tables
    are interpolated."""
    return [((slews[row] + slews[row + 1]) / 2, math.sqrt(loads[column] * loads[column + 1]))
            for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


@dataclass(frozen=True)
class Together:
    """Both inputs of a case switching together at one slew and load, and the library's delays of each pin."""
    case: mis.Case
    slew: float
    load: float
    delay: float
    # each pin's delay in the side state that holds, which early analysis takes
    singles: Mapping[str, float]
    # each pin's timing group without when, its slowest state, which late analysis takes
    slowest: Mapping[str, float]

    def derates(self) -> tuple[tuple[float, str], tuple[float, str]]:
        """The early derate over the faster pin's delay and the late derate over the slower pin's."""
        for bases in (self.singles, self.slowest):
            for pin, value in bases.items():
                if not value > 0 or not math.isfinite(value):
                    raise DerateError(f"{self.case.label} at slew {self.slew:g}, load {self.load:g}: {pin} has no "
                                      f"positive delay ({value}) to derate")
        if not math.isfinite(self.delay):
            raise DerateError(f"{self.case.label}: a joint delay of {self.delay} cannot be derated")
        fast = min(self.singles, key=lambda pin: self.singles[pin])
        slow = max(self.slowest, key=lambda pin: self.slowest[pin])
        return (self.delay / self.singles[fast], fast), (self.delay / self.slowest[slow], slow)

    @property
    def label(self) -> str:
        return f"{self.case.label}.s{self.slew:g}.l{self.load:g}"


def ratios(found: Sequence[Together], edge: str) -> list[Ratio]:
    """The early and late derate of each point, under the cell's input edge."""
    result = []
    for item in found:
        (early, fast), (late, slow) = item.derates()
        result += [Ratio(item.case.cell, fast, edge, "early", item.label, item.slew, item.load, early, 0.0),
                   Ratio(item.case.cell, slow, edge, "late", item.label, item.slew, item.load, late, 0.0)]
    return result


def case_edge(case: mis.Case, inputs: Sequence[str], sense: Callable) -> str:
    """The input edge of a case, from the library's sense of both pins' arcs, which must be the one swept."""
    swept = "rise" if case.rising else "fall"
    for pin in (case.pair.top, case.pair.bottom):
        edge = input_edge(sense(case.cell, pin, mis.single_arc(case, pin, inputs)), case.edge)
        if edge != swept:
            raise DerateError(f"{case.label}: the library's sense of {pin} gives an input {edge} for an output "
                              f"{case.edge}, but the sweep drove the pin {'rising' if case.rising else 'falling'}")
    return swept


# decks

@dataclass(frozen=True)
class TogetherDeck:
    """One deck of a case at one slew: a transient a load, both inputs together."""
    case: mis.Case
    slew: float
    loads: tuple[float, ...]
    settles: tuple[float, ...]
    phase: str

    @property
    def skews(self) -> tuple[float, ...]:
        return (0.0,) * len(self.loads)


def together_deck(setup: mis.Setup, deck: TogetherDeck, stretch: float) -> tuple[str, list[str]]:
    """The deck of one case and slew, and the names of the values that it prints."""
    case = deck.case
    measures, names = mis.skew_measures(setup, case)
    points, ramps = [], set()
    for index, (load, settle) in enumerate(zip(deck.loads, deck.settles, strict=True)):
        window = mis.deck_window(setup, deck.slew, load, settle * stretch)
        ramps.add((window.first, window.ramp))
        points.append(render("together_point.sp", {
            "index": index, "load": f"{load:g}", "farads": f"{setup.load_farads(load):.6e}",
            "settled": f"{window.settled:.6e}", "tstep": f"{window.tmax:.6e}",
            "end": f"{window.settled + window.tail:.6e}", "tmax": f"{window.tmax:.6e}", "measures": measures,
        }).rstrip("\n"))
    if len(ramps) != 1:
        raise DerateError(f"{case.label}: the loads of one deck need one ramp, not {sorted(ramps)}")
    first, ramp = ramps.pop()
    vdd = setup.corner.vdd
    rails = {"VDD": "vdd", "VSS": "vss"}
    text = render("together.sp", {
        "cell": case.cell, "top": mis.node(case.pair.top), "bottom": mis.node(case.pair.bottom),
        "direction": f"both {'rise' if case.rising else 'fall'}",
        "state": arcmodel.when_of(case.state) if case.state else "no side inputs",
        "corner": setup.corner.name, "slew": f"{deck.slew:g}", "models": setup.corner.models,
        "netlist": Path(setup.netlists[case.cell]).resolve(), "temp": setup.corner.temp,
        "first": f"{first:.6e}", "ramp": f"{ramp:.6e}", "vdd": vdd,
        "side_sources": "\n".join(f"vside_{mis.node(pin)} {mis.node(pin)} 0 {vdd if level else 0}"
                                  for pin, level in case.state) or "* no side inputs",
        "top_from": 0 if case.rising else vdd, "top_to": vdd if case.rising else 0,
        "bottom_from": 0 if case.rising else vdd, "bottom_to": vdd if case.rising else 0,
        "ports": " ".join(rails.get(port, mis.node(port)) for port in setup.ports[case.cell]),
        "output": mis.node(setup.outputs[case.cell]), "load": f"{setup.load_farads(deck.loads[0]):.6e}",
        "points": "\n".join(points),
    })
    return text, [f"{name}_{index}" for index in range(len(deck.loads)) for name in names]


class TogetherRunner(mis.Runner):
    """The skew runner with decks of both inputs together, checked for stack order like every skew deck."""

    def job_of(self, deck: TogetherDeck, stretch: float) -> Job:
        text, expect = together_deck(self.setup, deck, stretch)
        mis.check_rendered(self.setup, deck.case, text, self.cells_dir, self.kit_spice)
        self.count += 1
        name = f"{deck.case.label}.s{deck.slew:g}.{deck.phase}.{self.count:05d}"
        return Job(name, text, self.work / name, expect, self.setup.spiceinit)


def measure(runner: TogetherRunner, cases: Sequence[mis.Case], points: Sequence[tuple[float, float]],
            reference: Mapping[str, "mis.References"], inputs: Mapping[str, Sequence[str]], phase: str,
            label: str) -> list[Together]:
    """Both inputs of every case together at the points, one deck a case and slew."""
    decks, keys = [], []
    slews = sorted({slew for slew, _ in points})
    for case in cases:
        pins = (case.pair.top, case.pair.bottom)
        references = reference[case.cell]
        for slew in slews:
            loads = tuple(load for point_slew, load in points if point_slew == slew)
            found = []
            for load in loads:
                singles = {pin: references.single(case, pin, inputs[case.cell], "delay", slew, load) for pin in pins}
                slowest = {pin: references.slowest(case.cell, pin, f"cell_{case.edge}", slew, load) for pin in pins}
                output_slews = [references.single(case, pin, inputs[case.cell], "slew", slew, load) for pin in pins]
                found.append((load, singles, slowest, mis.settle_of(list(slowest.values()), output_slews)))
            decks.append(TogetherDeck(case, slew, loads, tuple(item[3] for item in found), phase))
            keys.append(found)

    def read(deck: TogetherDeck, job: Job) -> list[mis.Point]:
        return mis.read_points(deck.case, deck.skews, job.result, runner.setup.corner.vdd, job.name)

    results = runner.measure(decks, read, label)
    together = []
    for deck, found, measured in zip(decks, keys, results, strict=True):
        for (load, singles, slowest, _), point in zip(found, measured, strict=True):
            together.append(Together(deck.case, deck.slew, load, point.delay, singles, slowest))
    return together


# points that the tables never saw

def checked_kind(case: mis.Case) -> str:
    """The derate that a case can set: early where both inputs together speed the cell up, late where they slow it."""
    return "early" if case.joint == "parallel" else "late"


@dataclass(frozen=True)
class Unseen:
    """The derated joint delay of one case at a point that its tables never saw, against a direct run."""
    item: Together
    kind: str
    derate: float
    modelled: float

    @property
    def bound(self) -> float:
        return max(UNSEEN_PCT / 100 * abs(self.item.delay), UNSEEN_PS * 1e-12)

    @property
    def share(self) -> float:
        # an early derate of zero covers a joint delay below zero, which no factor reaches
        if self.kind == "early" and self.modelled <= 0 and self.item.delay <= 0:
            return 0.0
        return abs(self.modelled - self.item.delay) / self.bound

    @property
    def passed(self) -> bool:
        return self.share <= 1.0

    def text(self) -> str:
        return (f"{self.item.label} {self.kind}: derate {self.derate:.3f} gives {self.modelled * 1e12:.2f} ps against "
                f"{self.item.delay * 1e12:.2f} ps, {self.share:.2f} of the {UNSEEN_PCT:g} % or {UNSEEN_PS:g} ps bound")


def interpolate(slews: Sequence[float], loads: Sequence[float], table: Mapping[tuple[float, float], float],
                slew: float, load: float) -> float:
    """The table at a point, linearly in slew and in the logarithm of load, held at the grid's ends."""
    def position(axis, value, scale):
        if value <= axis[0]:
            return 0, 0.0
        if value >= axis[-1]:
            return len(axis) - 2, 1.0
        for index in range(len(axis) - 1):
            if value <= axis[index + 1]:
                return index, (scale(value) - scale(axis[index])) / (scale(axis[index + 1]) - scale(axis[index]))
        raise DerateError(f"{value} lies on no interval of {list(axis)}")

    row, along = position(slews, slew, lambda value: value)
    column, across = position(loads, load, math.log)
    corner = lambda index, offset: table[(slews[row + index], loads[column + offset])]
    left = corner(0, 0) * (1 - along) + corner(1, 0) * along
    right = corner(0, 1) * (1 - along) + corner(1, 1) * along
    return left * (1 - across) + right * across


def unseen(grid_points: Sequence[Together], checks: Sequence[Together],
           axes: Mapping[str, tuple[Sequence[float], Sequence[float]]]) -> list[Unseen]:
    """Each check point's derated joint delay, with the derate of its own case interpolated on its cell's grid."""
    tables: dict[str, dict[tuple[float, float], float]] = {}
    for item in grid_points:
        (early, _), (late, _) = item.derates()
        tables.setdefault(item.case.label, {})[(item.slew, item.load)] = early if checked_kind(item.case) == "early" \
            else late
    found = []
    for item in checks:
        slews, loads = axes[item.case.cell]
        table = tables.get(item.case.label, {})
        if any((slew, load) not in table for slew in slews for load in loads):
            raise DerateError(f"{item.case.label}: no whole table on its grid to check at slew {item.slew:g}")
        kind = checked_kind(item.case)
        derate = interpolate(slews, loads, table, item.slew, item.load)
        base = min(item.singles.values()) if kind == "early" else max(item.slowest.values())
        found.append(Unseen(item, kind, derate, derate * base))
    return found
