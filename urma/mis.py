"""Multiple-input switching"""

from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING, Callable, Mapping, Sequence

import numpy as np

from urma import arcs as arcmodel
from urma.corners import Corner
from urma.kit import LibertyHeader
from urma.spice import Job, Progress, render, run_all

if TYPE_CHECKING:
    from urma.mis_far import FarCheck
    from urma.mis_fit import Extreme, Pieces, Unseen
    from urma.mis_glitch import Glitch
    from urma.mis_split import Bisected, Split

# grid points of the sweeps, in library units (ns and pF)
SLEWS = (0.0186, 0.3294, 2.5074)
LOADS = (0.001, 0.0038, 0.0234)
# skews run to this many times the slew plus the single-input delay on each side
SPAN = 3.0
# samples per curve, uniform in the square root of the skew, so they pack near zero; a curve whose span
# holds many input ramps bends within a few ramps of zero and needs more of them
SAMPLES = 25
SAMPLES_SHARP = 33
SHARP_RAMPS = 4.0
WARP = 2.0
DENSE = 800
# unseen skews: the fit against direct ngspice; a skew that misses joins the samples, for at most this many rounds
UNSEEN_PCT = 5.0
UNSEEN_PS = 2.0
REFINE_ROUNDS = 3
# far skews: the curve's end against the single-input arcs of the library
FAR_PCT = 10.0
# output level at the end of each transient, which the window after the later ramp leaves time to reach: the
# single-input delay and this many output slews, where an exponential tail needs three from its 50 % point
SETTLE_SHARE = 0.01
SETTLE_SLEWS = 4.0
# a deck whose output had not settled runs again with its settle window doubled, at most this many times
MAX_DOUBLINGS = 3
# the measured skew against the one asked for
SKEW_TOLERANCE_PS = 0.05
# rounds of each edge of a glitch window, and skews a round inside the bracket
GLITCH_ROUNDS = 2
GLITCH_POINTS = 7
SEED = 0
QUANTITIES = ("delay", "slew")
# a curve's reference of each pin's timing group without when, which a timer's late analysis takes
SLOWEST = "slowest delay"


class MisError(Exception):
    pass


class NotSettled(MisError):
    """An output that had not reached its rail by the end of a transient."""


# cases

@dataclass(frozen=True)
class Case:
    """Both inputs of a pair switching the same way in one side state."""
    cell: str
    pair: "stacks.Pair"
    state: arcmodel.State
    rising: bool
    edge: str
    # series: the output moves only when both have switched; parallel: either alone moves it
    joint: str

    @property
    def label(self) -> str:
        way = "rise" if self.rising else "fall"
        return f"{self.cell}.{self.pair.top}_{self.pair.bottom}.{way}.{arcmodel.state_tag(self.state)}"

    @property
    def text(self) -> str:
        way = "rising" if self.rising else "falling"
        side = arcmodel.when_of(self.state) if self.state else "no side inputs"
        return f"{self.pair.top} and {self.pair.bottom} {way} with {side}, output {self.edge}"


@dataclass(frozen=True)
class GlitchCase:
    """Both inputs of a pair switching in one side state without moving the output's final level."""
    cell: str
    pair: "stacks.Pair"
    state: arcmodel.State
    top_rising: bool
    bottom_rising: bool
    # the output's logic level before and after
    level: bool

    @property
    def label(self) -> str:
        ways = f"{'rise' if self.top_rising else 'fall'}_{'rise' if self.bottom_rising else 'fall'}"
        return f"{self.cell}.{self.pair.top}_{self.pair.bottom}.{ways}.{arcmodel.state_tag(self.state)}"

    @property
    def text(self) -> str:
        top = "rising" if self.top_rising else "falling"
        bottom = "rising" if self.bottom_rising else "falling"
        side = arcmodel.when_of(self.state) if self.state else "no side inputs"
        return f"{self.pair.top} {top} and {self.pair.bottom} {bottom} with {side}, output held {int(self.level)}"


def _value(expr, inputs: Sequence[str], state: Mapping[str, bool], levels: Mapping[str, bool]) -> bool:
    values = {**state, **levels}
    missing = [pin for pin in inputs if pin not in values]
    if missing:
        raise MisError(f"no level for {', '.join(missing)}")
    return arcmodel.evaluate(expr, values)


def cases_of(cell: str, function: str, inputs: Sequence[str], pair) -> tuple[list[Case], list[GlitchCase]]:
    """The skew cases of a pair, or its glitch cases where switching both never moves the output."""
    expr = arcmodel.parse_function(function)
    top, bottom = pair.top, pair.bottom
    if top == bottom or top not in inputs or bottom not in inputs:
        raise MisError(f"{cell}: {top} and {bottom} are not two inputs of {', '.join(inputs)}")
    others = [pin for pin in inputs if pin not in (top, bottom)]

    cases: list[Case] = []
    glitches: list[GlitchCase] = []
    moves = False
    for state in arcmodel.input_states(others):
        side = dict(state)
        for top_rising in (True, False):
            for bottom_rising in (True, False):
                before = _value(expr, inputs, side, {top: not top_rising, bottom: not bottom_rising})
                after = _value(expr, inputs, side, {top: top_rising, bottom: bottom_rising})
                top_first = _value(expr, inputs, side, {top: top_rising, bottom: not bottom_rising})
                bottom_first = _value(expr, inputs, side, {top: not top_rising, bottom: bottom_rising})
                if before != after:
                    moves = True
                    if top_rising != bottom_rising:
                        continue
                    edge = "rise" if after else "fall"
                    if top_first == before and bottom_first == before:
                        cases.append(Case(cell, pair, state, top_rising, edge, "series"))
                    elif top_first == after and bottom_first == after:
                        cases.append(Case(cell, pair, state, top_rising, edge, "parallel"))
                elif top_first != before or bottom_first != before:
                    glitches.append(GlitchCase(cell, pair, state, top_rising, bottom_rising, before))

    # a pair whose joint switching moves the output has skew cases and no glitch study
    if moves:
        return cases, []
    return [], glitches


def completing_pin(case: Case, skew: float) -> str:
    """The input whose edge completes the switching: the later on a series edge, the earlier on a parallel one."""
    top_first = skew >= 0
    if case.joint == "series":
        return case.pair.bottom if top_first else case.pair.top
    if case.joint == "parallel":
        return case.pair.top if top_first else case.pair.bottom
    raise MisError(f"{case.label}: joint switching {case.joint!r} is neither series nor parallel")


def single_arc(case: Case, pin: str, inputs: Sequence[str]) -> arcmodel.State:
    """The side state of a single-input arc of the pin, with the pair's other input where it then stands."""
    pair = case.pair
    if pin not in (pair.top, pair.bottom):
        raise MisError(f"{case.label}: {pin} is not in the pair")
    other = pair.bottom if pin == pair.top else pair.top
    # on a series edge the other input has already switched, on a parallel edge not yet
    level = case.rising if case.joint == "series" else not case.rising
    levels = {**dict(case.state), other: level}
    return tuple((name, levels[name]) for name in inputs if name != pin)


# skews

def sample_count(span: float, ramp: float) -> int:
    """Skews a curve: more where the span holds many input ramps."""
    return SAMPLES_SHARP if span > SHARP_RAMPS * ramp else SAMPLES


def skew_axis(span: float, count: int = SAMPLES) -> np.ndarray:
    """Skews from -span to +span, uniform in the warped axis, so they pack near zero."""
    if count < 3 or count % 2 == 0:
        raise MisError(f"a skew sweep needs an odd count of at least 3 points, not {count}")
    warped = np.linspace(-1.0, 1.0, count)
    return unwarp(warped, span)


def warp(skews, span: float) -> np.ndarray:
    skews = np.asarray(skews, dtype=float)
    return np.sign(skews) * (np.abs(skews) / span) ** (1 / WARP)


def unwarp(warped, span: float) -> np.ndarray:
    warped = np.asarray(warped, dtype=float)
    return np.sign(warped) * np.abs(warped) ** WARP * span


def midpoints(skews: Sequence[float]) -> list[float]:
    """One skew between each pair of neighbouring samples."""
    ordered = sorted(skews)
    return [(left + right) / 2 for left, right in zip(ordered, ordered[1:])]


def dense_axis(span: float, count: int = DENSE) -> np.ndarray:
    """Skews at the middle of count equal steps of the warped axis, which no sample of an odd count meets."""
    warped = -1.0 + (2 * np.arange(count) + 1) / count
    return unwarp(warped, span)



# library references

class References:
    """Single-input delays and slews of the written library, in seconds."""

    def __init__(self, path: Path, cells: Sequence[str], derate: float):
        from urma import release

        try:
            scale_ps, self.timing = release.read_timing(Path(path), cells)
        except release.ReleaseError as error:
            raise MisError(str(error)) from None
        self.path = Path(path)
        self.scale = scale_ps * 1e-12
        self.derate = derate

    def group(self, cell: str, pin: str, state: arcmodel.State):
        """The pin's timing group of one side state."""
        from urma import release

        if cell not in self.timing:
            raise MisError(f"{self.path.name} has no cell {cell}")
        timing = self.timing[cell]
        try:
            found = release.pin_states(cell, timing, pin, release.side_states(cell, timing, pin))
        except release.ReleaseError as error:
            raise MisError(str(error)) from None
        wanted = dict(state)
        groups = [group for named, group in found.groups.items() if dict(named) == wanted]
        if len(groups) != 1:
            raise MisError(f"{self.path.name}: {cell} pin {pin} has no timing group for "
                           f"{arcmodel.when_of(state)}")
        return groups[0]

    def slowest(self, cell: str, pin: str, kind: str, slew: float, load: float) -> float:
        """A delay of the pin's timing group without when, which holds its slowest side state."""
        from urma import release
        from urma.nominal import bilinear

        if cell not in self.timing:
            raise MisError(f"{self.path.name} has no cell {cell}")
        timing = self.timing[cell]
        try:
            plain = release.pin_states(cell, timing, pin, release.side_states(cell, timing, pin)).plain
        except release.ReleaseError as error:
            raise MisError(str(error)) from None
        if plain is None:
            raise MisError(f"{self.path.name}: {cell} pin {pin} has no timing group without when")
        slews, loads, table = plain.tables[kind]
        return bilinear(slews, loads, table, slew, load) * self.scale

    def value(self, cell: str, pin: str, state: arcmodel.State, kind: str, slew: float, load: float) -> float:
        from urma.nominal import bilinear

        slews, loads, table = self.group(cell, pin, state).tables[kind]
        value = bilinear(slews, loads, table, slew, load) * self.scale
        # a transition table holds the measured slew over the derate
        return value * self.derate if kind.endswith("transition") else value

    def single(self, case: Case, pin: str, inputs: Sequence[str], quantity: str, slew: float,
               load: float) -> float:
        kind = (f"cell_{case.edge}" if quantity == "delay" else f"{case.edge}_transition")
        return self.value(case.cell, pin, single_arc(case, pin, inputs), kind, slew, load)


# decks

@dataclass(frozen=True)
class Setup:
    """What every skew deck of a run needs."""
    corner: Corner
    header: LibertyHeader
    netlists: dict[str, Path]
    ports: dict[str, tuple[str, ...]]
    inputs: dict[str, tuple[str, ...]]
    outputs: dict[str, str]
    spiceinit: Path

    @property
    def mid(self) -> float:
        return self.corner.vdd * self.header.input_threshold_pct_rise / 100

    def slew_seconds(self, slew: float) -> float:
        return slew * self.header.time_scale * self.header.slew_derate_from_library

    def load_farads(self, load: float) -> float:
        return load * self.header.cap_scale


def node(pin: str) -> str:
    return pin.lower()


def edge_name(rising: bool) -> str:
    return "rise" if rising else "fall"


def skew_measures(setup: Setup, case: Case) -> tuple[str, tuple[str, ...]]:
    """Control lines that measure when each input and the output cross their thresholds, and the end level."""
    header, vdd = setup.header, setup.corner.vdd
    output = node(setup.outputs[case.cell])
    low = vdd * header.slew_lower_threshold_pct_rise / 100
    high = vdd * header.slew_upper_threshold_pct_rise / 100
    start, finish = (low, high) if case.edge == "rise" else (high, low)
    out_mid = vdd * header.output_threshold_pct_rise / 100
    way = edge_name(case.rising)
    lines = [
        f"  meas tran top_$&point when v({node(case.pair.top)})={setup.mid:.6g} {way}=1",
        f"  meas tran bottom_$&point when v({node(case.pair.bottom)})={setup.mid:.6g} {way}=1",
        f"  meas tran out_$&point when v({output})={out_mid:.6g} {case.edge}=1",
        f"  meas tran start_$&point when v({output})={start:.6g} {case.edge}=1",
        f"  meas tran finish_$&point when v({output})={finish:.6g} {case.edge}=1",
        f"  meas tran end_$&point find v({output}) at=$&stop_time",
    ]
    return "\n".join(lines), ("top", "bottom", "out", "start", "finish", "end")


@dataclass(frozen=True)
class Window:
    """Times of a skew deck, in seconds: each transient stops settled plus the skew's magnitude."""
    first: float
    ramp: float
    settled: float
    tail: float
    tmax: float


def deck_window(setup: Setup, slew: float, load: float, settle: float | None = None) -> Window:
    """The ramps and step of the nominal method, and its settle window unless one is given."""
    from urma.nominal import edge_timing

    timing = edge_timing(setup.header, slew, load)
    ramp = timing["t2"] - timing["t1"]
    if settle is None:
        settle = timing["tstop"] - timing["t1"]
    elif settle <= 0:
        raise MisError(f"a settle window of {settle:g} s is not positive")
    return Window(timing["t1"], ramp, timing["t1"] + ramp + settle, settle / 50, timing["tmax"])


def skew_deck(setup: Setup, case: Case | GlitchCase, slew: float, load: float, span: float,
              skews: Sequence[float], settle: float | None = None) -> tuple[str, list[str]]:
    """A deck that runs one transient a skew, and the names of the values that it prints."""
    cell = case.cell
    vdd = setup.corner.vdd
    window = deck_window(setup, slew, load, settle)
    if isinstance(case, Case):
        top_rising = bottom_rising = case.rising
        measures, names = skew_measures(setup, case)
        direction = f"both {edge_name(case.rising)}"
    else:
        top_rising, bottom_rising = case.top_rising, case.bottom_rising
        from urma.mis_glitch import glitch_measures

        measures, names = glitch_measures(setup, case)
        direction = f"top {edge_name(top_rising)}, bottom {edge_name(bottom_rising)}"
    if not skews:
        raise MisError(f"{case.label}: a skew deck without skews")
    if max(abs(skew) for skew in skews) > span * (1 + 1e-9):
        raise MisError(f"{case.label}: a skew lies outside the deck's span of {span * 1e12:.1f} ps")

    ports = setup.ports[cell]
    rails = {"VDD": "vdd", "VSS": "vss"}
    sides = [f"vside_{node(pin)} {node(pin)} 0 {vdd if level else 0}" for pin, level in case.state]
    deck = render("skew.sp", {
        "cell": cell,
        "top": node(case.pair.top),
        "bottom": node(case.pair.bottom),
        "direction": direction,
        "state": arcmodel.when_of(case.state) if case.state else "no side inputs",
        "corner": setup.corner.name,
        "slew": f"{slew:g}",
        "load": f"{setup.load_farads(load):.6e}",
        "models": setup.corner.models,
        "netlist": Path(setup.netlists[cell]).resolve(),
        "temp": setup.corner.temp,
        "first": f"{window.first:.6e}",
        "ramp": f"{window.ramp:.6e}",
        "settled": f"{window.settled:.6e}",
        "tail": f"{window.tail:.6e}",
        "vdd": vdd,
        "side_sources": "\n".join(sides) or "* no side inputs",
        "top_from": 0 if top_rising else vdd,
        "top_to": vdd if top_rising else 0,
        "bottom_from": 0 if bottom_rising else vdd,
        "bottom_to": vdd if bottom_rising else 0,
        "ports": " ".join(rails.get(port, node(port)) for port in ports),
        "output": node(setup.outputs[cell]),
        "skews": " ".join(f"{skew:.6e}" for skew in skews),
        "tstep": f"{window.tmax:.6e}",
        "tmax": f"{window.tmax:.6e}",
        "measures": measures,
    })
    return deck, [f"{name}_{index}" for index in range(len(skews)) for name in names]


def check_rendered(setup: Setup, case: Case | GlitchCase, deck: str, cells_dir: Path, kit_spice: Path) -> None:
    """The deck drives the top of the stack as the flat netlist has it."""
    from urma import stacks

    try:
        stacks.check_deck(deck, case.pair, setup.netlists[case.cell], cells_dir, kit_spice)
    except stacks.StackError as error:
        raise MisError(str(error)) from None


# results

@dataclass(frozen=True)
class Point:
    """One transient of a sweep: the skew asked for and measured, and the output's delay and slew."""
    skew: float
    seen: float
    pin: str
    delay: float
    slew: float


def read_points(case: Case, skews: Sequence[float], values: Mapping[str, float], vdd: float,
                job: str) -> list[Point]:
    points = []
    rail = vdd if case.edge == "rise" else 0.0
    for index, skew in enumerate(skews):
        def get(name: str) -> float:
            key = f"{name}_{index}"
            if key not in values:
                raise MisError(f"{job}: no {key}")
            return values[key]

        seen = get("bottom") - get("top")
        if abs(seen - skew) > SKEW_TOLERANCE_PS * 1e-12:
            raise MisError(f"{job}: skew {skew * 1e12:.3f} ps was asked for and {seen * 1e12:.3f} ps measured "
                           f"between the 50 % points of {case.pair.top} and {case.pair.bottom}")
        end = get("end")
        if abs(end - rail) > SETTLE_SHARE * vdd:
            raise NotSettled(f"{job}: at skew {skew * 1e12:.3f} ps the output ends at {end:.4g} V, not within "
                           f"{SETTLE_SHARE:.0%} of {rail:g} V")
        pin = completing_pin(case, skew)
        delay = get("out") - get("top" if pin == case.pair.top else "bottom")
        slew = get("finish") - get("start")
        if slew <= 0:
            raise MisError(f"{job}: output slew {slew:g} s at skew {skew * 1e12:.3f} ps is not positive")
        points.append(Point(skew, seen, pin, delay, slew))
    return points



@dataclass
class Curve:
    """Every skew of one case at one slew and load."""
    case: Case
    slew: float
    load: float
    span: float
    skews: list[float]
    # single-input references by quantity and pin, in seconds
    references: dict[tuple[str, str], float]
    samples: list[Point] = field(default_factory=list)
    fits: dict[str, Pieces] = field(default_factory=dict)
    unseen_skews: list[float] = field(default_factory=list)
    unseen: list[Point] = field(default_factory=list)
    # the fit's own worst skew of each quantity, and the unseen skews that joined the samples
    worst: list[float] = field(default_factory=list)
    added: int = 0
    # every unseen skew within the bound of the final fit
    passed: bool = True
    # least and greatest ratio to the single-input arc, by quantity and pin
    extremes: dict[tuple[str, str], tuple[Extreme, Extreme]] = field(default_factory=dict)
    # the least early and greatest late derate of the delay over every skew
    bounds: tuple[Extreme, Extreme] | None = None
    # steps of each quantity, at which its fit is split, and every interval that bisection narrowed
    splits: dict[str, list[Split]] = field(default_factory=dict)
    bisected: list[Bisected] = field(default_factory=list)

    @property
    def label(self) -> str:
        return f"{self.case.label}.s{self.slew:g}.l{self.load:g}"

    @property
    def settle(self) -> float:
        return settle_of([self.references[("delay", pin)] for pin in (self.case.pair.top, self.case.pair.bottom)],
                         [self.references[("slew", pin)] for pin in (self.case.pair.top, self.case.pair.bottom)])

    def values(self, quantity: str, points: Sequence[Point]) -> list[float]:
        return [getattr(point, quantity) for point in points]



# runs

@dataclass(frozen=True)
class Deck:
    """One skew deck to run: a case at one slew and load, its skews and its settle window."""
    case: Case | GlitchCase
    slew: float
    load: float
    span: float
    skews: tuple[float, ...]
    phase: str
    settle: float


@dataclass
class CellPlan:
    cell: str
    pairs: list
    cases: list[Case]
    glitches: list[GlitchCase]


@dataclass
class MisRun:
    corner: Corner
    cells: list[str]
    plans: dict[str, CellPlan]
    curves: list[Curve]
    unseen: list[Unseen]
    far: list[FarCheck]
    glitches: list[Glitch]
    left_out: dict[str, str]
    outputs: dict[str, str]
    decks: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0
    seconds: float = 0.0
    inputs: dict[str, tuple[str, ...]] = field(default_factory=dict)


class Runner:
    """Runs skew decks on a pool of workers, one folder a deck, with progress as they finish."""

    def __init__(self, setup: Setup, work: Path, workers: int, cells_dir: Path, kit_spice: Path,
                 progress: Callable[[str], None]):
        self.setup = setup
        self.work = Path(work)
        self.workers = workers
        self.cells_dir = cells_dir
        self.kit_spice = kit_spice
        self.progress = progress
        self.count = 0
        self.decks = 0
        self.transients = 0
        self.cpu_seconds = 0.0

    def job(self, case: Case | GlitchCase, slew: float, load: float, span: float, skews: Sequence[float],
            phase: str, settle: float | None = None) -> Job:
        deck, expect = skew_deck(self.setup, case, slew, load, span, skews, settle)
        check_rendered(self.setup, case, deck, self.cells_dir, self.kit_spice)
        self.count += 1
        name = f"{case.label}.s{slew:g}.l{load:g}.{phase}.{self.count:05d}"
        return Job(name, deck, self.work / name, expect, self.setup.spiceinit)

    def job_of(self, deck: "Deck", stretch: float) -> Job:
        """The job of a deck request, with its settle window stretched."""
        return self.job(deck.case, deck.slew, deck.load, deck.span, deck.skews, deck.phase, deck.settle * stretch)

    def measure(self, decks: Sequence["Deck"], read: Callable[["Deck", Job], object], label: str) -> list:
        """Run and read one deck a request; a deck whose output had not settled runs again with a longer window."""
        results: dict[int, object] = {}
        waiting = list(range(len(decks)))
        for doubling in range(MAX_DOUBLINGS + 1):
            jobs = [self.job_of(decks[index], 2 ** doubling) for index in waiting]
            self.run(jobs, [len(decks[index].skews) for index in waiting],
                     label if not doubling else f"{label}, settle window {2 ** doubling} times as long")
            retry = []
            for index, job in zip(waiting, jobs, strict=True):
                try:
                    results[index] = read(decks[index], job)
                except NotSettled:
                    if doubling == MAX_DOUBLINGS:
                        raise
                    retry.append(index)
            waiting = retry
            if not waiting:
                break
        return [results[index] for index in range(len(decks))]

    def run(self, jobs: Sequence[Job], counts: Sequence[int], label: str) -> None:
        if not jobs:
            return
        total = sum(counts)
        workers = min(self.workers, len(jobs))
        self.progress(f"  {label}: {total} transients in {len(jobs)} decks on {workers} workers")
        done = Progress(f"  {label}", len(jobs), total, self.progress, unit="transients")
        sizes = {job.name: count for job, count in zip(jobs, counts, strict=True)}
        run_all(jobs, workers, lambda job: done.deck_done(sizes[job.name]))
        self.decks += len(jobs)
        self.transients += total
        self.cpu_seconds += sum(job.cpu_seconds for job in jobs)


def prepare(cells: Sequence[str], corner: Corner, folder: Path, root: Path) -> tuple[Setup, Path, Path, dict]:
    """Flat netlists, pins and the kit's thresholds for the cells."""
    from urma import kit, netlist
    from urma.cells import kit_cell

    paths = kit.kit_paths(liberty=corner.kit_liberty)
    header = kit.read_liberty_header(paths.liberty)
    for rise, fall in ((header.input_threshold_pct_rise, header.input_threshold_pct_fall),
                       (header.output_threshold_pct_rise, header.output_threshold_pct_fall),
                       (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall),
                       (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall)):
        if rise != fall:
            raise MisError("rise and fall thresholds differ; the skew decks assume one threshold per kind")
    for value in SLEWS:
        if value not in header.slew_index:
            raise MisError(f"slew {value} is not on the kit's index grid {header.slew_index}")
    views = kit.read_cell_views(paths.liberty, paths.spice, sorted({kit_cell(cell) for cell in cells}))
    netlists = netlist.build_netlists(list(cells), Path(root) / "cells", paths.spice, Path(folder) / "netlists")
    ports = {cell: tuple(netlist.read_subckts(netlists[cell])[cell].ports) for cell in cells}
    setup = Setup(corner, header, netlists, ports,
                  {cell: tuple(views[kit_cell(cell)].inputs) for cell in cells},
                  {cell: views[kit_cell(cell)].output for cell in cells}, paths.spiceinit)
    functions = {cell: views[kit_cell(cell)].function for cell in cells}
    return setup, Path(root) / "cells", paths.spice, functions


def plan_cell(setup: Setup, cell: str, function: str, cells_dir: Path, kit_spice: Path) -> CellPlan:
    from urma import stacks

    try:
        pairs = stacks.find_pairs(cell, setup.netlists[cell], setup.inputs[cell], setup.outputs[cell],
                                  cells_dir, kit_spice)
    except stacks.StackError as error:
        raise MisError(str(error)) from None
    cases, glitches = [], []
    for pair in pairs:
        found, glitch = cases_of(cell, function, setup.inputs[cell], pair)
        cases += found
        glitches += glitch
    if not pairs:
        raise MisError(f"{cell}: no two inputs share a series stack")
    return CellPlan(cell, pairs, cases, glitches)


def slowest_states(cases: Sequence[Case], delay: Callable[[Case], float]) -> list[Case]:
    """One case for each pair and output edge: the side state whose slower single-input arc is slowest."""
    chosen: dict[tuple, Case] = {}
    for case in cases:
        key = (case.pair, case.rising)
        if key not in chosen or delay(case) > delay(chosen[key]):
            chosen[key] = case
    return list(chosen.values())


def swept_cases(cases: Sequence[Case], reference: "References", inputs: Sequence[str]) -> list[Case]:
    """The cases that a sweep takes: each pair and edge in the side state whose slower single-input arc is slowest."""
    return slowest_states(cases, lambda case: max(reference.single(case, pin, inputs, "delay", SLEWS[1], LOADS[1])
                                                  for pin in (case.pair.top, case.pair.bottom)))


def settle_of(delays: Sequence[float], slews: Sequence[float]) -> float:
    """Time after the later ramp for the output to settle: the longest delay and a tail of output slews."""
    return max(delays) + SETTLE_SLEWS * max(slews)


def span_of(setup: Setup, delays: Sequence[float], slew: float) -> float:
    """Three times the slew plus the longest single-input delay, in seconds."""
    longest = max(delays)
    if not math.isfinite(longest):
        raise MisError("a single-input delay that is not a number")
    return SPAN * (setup.slew_seconds(slew) + max(longest, 0.0))


def pending_rows(path: Path) -> list[str]:
    try:
        return [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MisError(f"{path}: {error.strerror}") from None


def run_mis(cells: Sequence[str], corner: Corner, build: Path, workers: int, root: Path,
            libraries: Mapping[str, Path], pending: Path, progress: Callable[[str], None] = print,
            check_only: bool = False) -> MisRun:
    """Sweep, fit and check every pair of the cells at one corner.

    check_only runs the far ends at the first load and the deck checks, and nothing else."""
    from urma import release
    from urma.cells import library_of
    from urma.mis_far import far_checks
    from urma.mis_fit import compare_unseen, fit_curves, misses
    from urma.mis_glitch import glitch_study
    from urma.mis_split import find_splits, first_unseen, fitted_jumps, missed_jumps

    start = time.perf_counter()
    folder = Path(build) / "mis" / corner.name
    setup, cells_dir, kit_spice, functions = prepare(cells, corner, folder, root)

    # read the single-input arcs, and leave out a cell that the library left out
    left_out: dict[str, str] = {}
    references: dict[str, References] = {}
    rows = pending_rows(pending)
    for library in sorted({library_of(cell) for cell in cells}):
        path = Path(libraries[library])
        try:
            _, present = release.read_timing(path, None)
        except release.ReleaseError as error:
            raise MisError(str(error)) from None
        members = [cell for cell in cells if library_of(cell) == library]
        for cell in members:
            if cell not in present:
                key = f"mis:{cell}/{corner.name}"
                if key not in rows:
                    raise MisError(f"{cell} is not in {path.name}, and signoff/pending has no row {key}")
                left_out[cell] = f"not in {path.name}, so its single-input arcs are unknown ({key} on the pending list)"
                progress(f"  {cell}: {left_out[cell]}")
        kept = [cell for cell in members if cell not in left_out]
        if kept:
            reference = References(path, kept, setup.header.slew_derate_from_library)
            references.update({cell: reference for cell in kept})

    plans = {cell: plan_cell(setup, cell, functions[cell], cells_dir, kit_spice) for cell in cells
             if cell not in left_out}
    for plan in plans.values():
        plan.cases = swept_cases(plan.cases, references[plan.cell], setup.inputs[plan.cell])
        progress(f"  {plan.cell}: {len(plan.pairs)} pairs, {len(plan.cases)} skew cases, "
                 f"{len(plan.glitches)} glitch cases")

    runner = Runner(setup, folder / "work", workers, cells_dir, kit_spice, progress)
    loads = LOADS[:1] if check_only else LOADS

    # sample every curve
    curves: list[Curve] = []
    for plan in plans.values():
        inputs = setup.inputs[plan.cell]
        reference = references[plan.cell]
        for case in plan.cases:
            for slew in SLEWS:
                for load in loads:
                    values = {(quantity, pin): reference.single(case, pin, inputs, quantity, slew, load)
                              for quantity in QUANTITIES for pin in (case.pair.top, case.pair.bottom)}
                    values.update({(SLOWEST, pin): reference.slowest(case.cell, pin, f"cell_{case.edge}", slew, load)
                                   for pin in (case.pair.top, case.pair.bottom)})
                    span = span_of(setup, [values[("delay", case.pair.top)], values[("delay", case.pair.bottom)]],
                                   slew)
                    count = sample_count(span, deck_window(setup, slew, load).ramp)
                    skews = [-span, span] if check_only else [float(skew) for skew in skew_axis(span, count)]
                    curves.append(Curve(case, slew, load, span, skews, values))
    decks = [Deck(curve.case, curve.slew, curve.load, curve.span, tuple(curve.skews), "samples", curve.settle)
             for curve in curves]
    found = runner.measure(decks, lambda deck, job: read_points(deck.case, deck.skews, job.result, corner.vdd,
                                                                job.name), "skew samples")
    for curve, points in zip(curves, found, strict=True):
        curve.samples = points

    # far ends at the first load
    far = [check for curve in curves if curve.load == LOADS[0]
           for check in far_checks(curve, setup.inputs[curve.case.cell], references[curve.case.cell])]

    unseen: list[Unseen] = []
    glitches: list[Glitch] = []
    if not check_only:
        # fit, split each curve at its steps and fit its pieces, then simulate the skews that no fit saw
        curves = fit_curves(curves, max(1, min(workers, len(curves))), progress)
        curves = find_splits(runner, curves, corner.vdd, workers, progress, fitted_jumps, "steps")
        for curve in curves:
            curve.unseen_skews = first_unseen(curve)
        simulate_unseen(runner, curves, corner.vdd, "unseen skews")

        refine(runner, curves, range(len(curves)), corner.vdd, workers, progress)

        # search each curve that still misses for steps among all its points, and check its pieces again
        stubborn = [index for index, curve in enumerate(curves) if misses(curve)]
        if stubborn:
            before = {index: curve_splits(curves[index]) for index in stubborn}
            found = find_splits(runner, [curves[index] for index in stubborn], corner.vdd, workers, progress,
                                missed_jumps, "steps of the curves that miss")
            again = []
            for index, curve in zip(stubborn, found, strict=True):
                curves[index] = curve
                if curve_splits(curve) != before[index]:
                    known = {point.skew for point in curve.samples + curve.unseen}
                    curve.unseen_skews = [skew for skew in first_unseen(curve) if skew not in known]
                    again.append(index)
            simulate_unseen(runner, [curves[index] for index in again if curves[index].unseen_skews], corner.vdd,
                            "unseen skews of the split curves")
            refine(runner, curves, again, corner.vdd, workers, progress)
        for curve in curves:
            found = compare_unseen(curve)
            curve.passed = all(item.passed for item in found)
            unseen += found

        glitches = glitch_study(runner, [case for plan in plans.values() for case in plan.glitches], setup,
                                references)

    return MisRun(corner, list(cells), plans, curves, unseen, far, glitches, left_out, setup.outputs, runner.decks,
                  runner.transients, runner.cpu_seconds, time.perf_counter() - start, setup.inputs)


def refine(runner: Runner, curves: list[Curve], indices: Sequence[int], vdd: float, workers: int,
           progress: Callable[[str], None]) -> None:
    """Join each unseen skew that misses to the samples, fit again, and simulate the skews beside it."""
    from urma.mis_fit import fit_curves, misses, refine_skews

    for round_number in range(1, REFINE_ROUNDS + 1):
        missed = {index: misses(curves[index]) for index in indices}
        missed = {index: points for index, points in missed.items() if points}
        if not missed:
            break
        for index, points in missed.items():
            curve = curves[index]
            curve.samples = sorted(curve.samples + points, key=lambda point: point.skew)
            curve.unseen = [point for point in curve.unseen if point not in points]
            curve.added += len(points)
        refitted = fit_curves([curves[index] for index in missed], max(1, min(workers, len(missed))), progress)
        for index, curve in zip(missed, refitted, strict=True):
            curves[index] = curve
            curve.unseen_skews = refine_skews(curve, [point.skew for point in missed[index]])
        simulate_unseen(runner, [curves[index] for index in missed if curves[index].unseen_skews], vdd,
                        f"unseen skews, refinement round {round_number} of at most {REFINE_ROUNDS}")


def curve_splits(curve: Curve) -> list:
    return [split for quantity in QUANTITIES for split in curve.splits.get(quantity, [])]


def simulate_unseen(runner: Runner, curves: Sequence[Curve], vdd: float, label: str) -> None:
    """Run each curve's unseen skews and add their points to it."""
    decks = [Deck(curve.case, curve.slew, curve.load, curve.span, tuple(curve.unseen_skews), "unseen", curve.settle)
             for curve in curves]
    found = runner.measure(decks, lambda deck, job: read_points(deck.case, deck.skews, job.result, vdd, job.name),
                           label)
    for curve, points in zip(curves, found, strict=True):
        curve.unseen += points


if __name__ == "__main__":
    import sys

    from urma.mis_check import main

    sys.exit(main())
