"""Nominal characterisation"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from urma import arcs as arcmodel
from urma.corners import Corner
from urma.kit import CellView, LibertyHeader
from urma.spice import Job, Progress, render, run_all

# the specification's arc limit, of which half is allowed between grid points
ARC_LIMIT_PCT = 5.0
ARC_LIMIT_PS = 2.0
MIDPOINT_SHARE = 0.5

MAX_ROUNDS = 3
MAX_INDEX = 16
SETTLE_SHARE = 0.01
# a point whose output has not settled runs again with its window doubled, at most this many times
MAX_DOUBLINGS = 3
POINTS_PER_DECK = 40

TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
KIND_FIELDS = {
    "cell_rise": ("delay", "rise"),
    "cell_fall": ("delay", "fall"),
    "rise_transition": ("transition", "rise"),
    "fall_transition": ("transition", "fall"),
    "rise_power": ("energy", "rise"),
    "fall_power": ("energy", "fall"),
}


class CharacterisationError(Exception):
    pass


class NotSettled(CharacterisationError):
    """The output had not reached its rail by the end of the transient."""


@dataclass(frozen=True)
class ArcCase:
    cell: str
    view: CellView
    arc: arcmodel.Arc
    netlist: Path

    @property
    def label(self) -> str:
        return f"{self.cell}.{self.arc.related_pin}.{arcmodel.state_tag(self.arc.state)}"


@dataclass
class Measure:
    """One grid point of one arc case, in library units."""
    delay: dict[str, float]
    transition: dict[str, float]
    energy: dict[str, float]
    capacitance: dict[str, float]
    window_capacitance: dict[str, float]


@dataclass
class PinTables:
    cell: str
    pin: str
    cases: list[ArcCase]
    axes: dict[str, tuple[list[float], list[float]]]
    tables: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)
    worst_midpoint: dict[str, float] = field(default_factory=dict)
    added: dict[str, tuple[list[float], list[float]]] = field(default_factory=dict)


def bilinear(xs: Sequence[float], ys: Sequence[float], table: np.ndarray, x: float, y: float) -> float:
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if table.shape != (len(xs), len(ys)):
        raise ValueError(f"table is {table.shape}, axes are {len(xs)} by {len(ys)}")
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError("each axis needs two values")
    if np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise ValueError("axis values must rise")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table")

    i = min(int(np.searchsorted(xs, x, side="right")) - 1, len(xs) - 2)
    j = min(int(np.searchsorted(ys, y, side="right")) - 1, len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float(
        table[i, j] * (1 - u) * (1 - v)
        + table[i + 1, j] * u * (1 - v)
        + table[i, j + 1] * (1 - u) * v
        + table[i + 1, j + 1] * u * v
    )


def midpoint_limit(value: float, time_scale: float) -> float:
    """Half the arc limit for a simulated value, in library time units."""
    floor = ARC_LIMIT_PS * 1e-12 / time_scale
    return MIDPOINT_SHARE * max(ARC_LIMIT_PCT / 100 * abs(value), floor)


def slowest(tables: Sequence[np.ndarray]) -> np.ndarray:
    if not tables:
        raise ValueError("no side state to take the slowest of")
    shapes = {table.shape for table in tables}
    if len(shapes) != 1:
        raise ValueError(f"side-state tables differ in shape: {sorted(shapes)}")
    return np.maximum.reduce([np.asarray(table, dtype=float) for table in tables])


def midpoints(slews: Sequence[float], loads: Sequence[float]) -> list[tuple[float, float, str, int, int]]:
    """Points between grid values: (slew, load, kind, i, j) with kind 'slew', 'load' or 'centre'."""
    points = []
    for i in range(len(slews) - 1):
        slew_mid = (slews[i] + slews[i + 1]) / 2
        for j, load in enumerate(loads):
            points.append((slew_mid, load, "slew", i, j))
    for j in range(len(loads) - 1):
        load_mid = (loads[j] + loads[j + 1]) / 2
        for i, slew in enumerate(slews):
            points.append((slew, load_mid, "load", i, j))
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points.append(((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2, "centre", i, j))
    return points


def point_key(slew: float, load: float) -> tuple[float, float]:
    return (round(slew, 9), round(load, 9))


def max_step(slew_seconds: float, window: float) -> float:
    """Largest solver step for an input ramp of this slew over this window, in seconds."""
    # a 400th of the window keeps long settles cheap and moved no delay by more than 0.1 %
    return max(5e-12, slew_seconds / 150, window / 400)


def edge_timing(header: LibertyHeader, slew: float, load: float, stretch: int = 1) -> dict[str, float]:
    """Times of one input edge in seconds, for a slew and load in library units.

    stretch multiplies the settle window, for a cell whose output tail is slower than the window's
    estimate."""
    if stretch < 1:
        raise ValueError(f"window stretch {stretch} is below 1")
    share = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    slew_seconds = slew * header.time_scale * header.slew_derate_from_library
    load_farads = load * header.cap_scale
    ramp = slew_seconds / share
    window = stretch * (1.5 * ramp + 200e-12 + 4e4 * load_farads)
    t1 = 50e-12
    tstop = t1 + window

    # times at which the input ramp crosses its own slew thresholds
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100

    tmax = max_step(slew_seconds, window)
    return {
        "slew": slew_seconds,
        "load": load_farads,
        "t1": t1,
        "t2": t1 + ramp,
        "tstop": tstop,
        "tend": tstop + window / 50,
        "tmax": tmax,
        "settle": tstop - 0.05 * window,
        "cin_from1": t1 + low * ramp,
        "cin_to1": t1 + high * ramp,
        "cin_from2": t1 + (1 - high) * ramp,
        "cin_to2": t1 + (1 - low) * ramp,
    }


class Characteriser:
    def __init__(self, corner: Corner, header: LibertyHeader, spiceinit: Path, work: Path, workers: int,
                 progress: Callable[[str], None] = print):
        self.corner = corner
        self.header = header
        self.spiceinit = spiceinit
        self.work = work
        self.workers = workers
        self.progress = progress
        # points are kept by circuit, arc, side state and corner, never by the cell's name
        self.store: dict[str, dict[tuple[float, float], Measure]] = {}
        self.owner: dict[str, dict[tuple[float, float], str]] = {}
        self.reused: dict[str, dict[str, set[tuple[str, tuple[float, float]]]]] = {}
        self.circuits: dict[Path, tuple[str, tuple[str, ...]]] = {}
        self.leakage_store: dict[tuple, tuple[str, dict[tuple[tuple[str, bool], ...], float]]] = {}
        self.leakage_reused: dict[str, str] = {}
        self.stretch: dict[tuple[str, tuple[float, float]], int] = {}
        self.points = 0
        self.cpu_seconds = 0.0
        self.job_costs: list[tuple[str, int, float]] = []
        self.job_count = 0
        self.scope = ""

    # circuits shared between cells

    def circuit(self, cell: str, path: Path) -> tuple[str, tuple[str, ...]]:
        """The key of a flat netlist's circuit and its ports, in order."""
        if path not in self.circuits:
            from urma import netlist

            subckts = {name.lower(): subckt for name, subckt in netlist.read_subckts(path).items()}
            if cell.lower() not in subckts:
                raise CharacterisationError(f"{path} does not define {cell}")
            flat = subckts[cell.lower()]
            self.circuits[path] = (netlist.circuit_key(flat), tuple(port.lower() for port in flat.ports))
        return self.circuits[path]

    def case_key(self, case: ArcCase) -> str:
        """Circuit, arc, side state and corner, with pins named by their port position."""
        key, ports = self.circuit(case.cell, case.netlist)

        def position(pin: str) -> int:
            if pin.lower() not in ports:
                raise CharacterisationError(f"{case.cell}: pin {pin} is not a port of {case.netlist}")
            return ports.index(pin.lower())

        arc = case.arc
        state = ",".join(f"p{position(pin)}={int(value)}" for pin, value in arc.state)
        return (f"{key}:p{position(arc.related_pin)}>p{position(arc.output)}:{arc.sense}:[{state}]:"
                f"{self.corner.name}")

    # thresholds in volts

    def _levels(self) -> dict[str, float]:
        header = self.header
        vdd = self.corner.vdd
        return {
            "vin_mid": vdd * header.input_threshold_pct_rise / 100,
            "vout_mid": vdd * header.output_threshold_pct_rise / 100,
            "low": vdd * header.slew_lower_threshold_pct_rise / 100,
            "high": vdd * header.slew_upper_threshold_pct_rise / 100,
        }

    def check_thresholds(self) -> None:
        header = self.header
        pairs = [
            (header.input_threshold_pct_rise, header.input_threshold_pct_fall),
            (header.output_threshold_pct_rise, header.output_threshold_pct_fall),
            (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall),
            (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall),
        ]
        for rise, fall in pairs:
            if rise != fall:
                raise CharacterisationError("rise and fall thresholds differ; the decks assume one threshold per kind")

    # transient timing of one point

    def _timing(self, slew: float, load: float, stretch: int = 1) -> dict[str, float]:
        return edge_timing(self.header, slew, load, stretch)

    def _deck(self, case: ArcCase, points: Sequence[tuple[float, float]], stretches: Sequence[int] | None = None) -> str:
        view = case.view
        arc = case.arc
        levels = self._levels()
        vdd = self.corner.vdd
        edge1 = arc.output_edge_for_rising_input
        edge2 = "fall" if edge1 == "rise" else "rise"

        def span(edge: str) -> tuple[float, float]:
            return (levels["low"], levels["high"]) if edge == "rise" else (levels["high"], levels["low"])

        blocks = []
        stretches = stretches or [1] * len(points)
        for index, ((slew, load), stretch) in enumerate(zip(points, stretches, strict=True)):
            timing = self._timing(slew, load, stretch)
            from1, to1 = span(edge1)
            from2, to2 = span(edge2)
            blocks.append(render("arc_point.sp", {
                "index": index,
                "vdd": vdd,
                "slew": f"{timing['slew']:.6e}",
                "load": f"{timing['load']:.6e}",
                "t1": f"{timing['t1']:.6e}",
                "t2": f"{timing['t2']:.6e}",
                "tstop": f"{timing['tstop']:.6e}",
                "tend": f"{timing['tend']:.6e}",
                "tstep": f"{timing['tmax']:.6e}",
                "tmax": f"{timing['tmax']:.6e}",
                "settle": f"{timing['settle']:.6e}",
                "cin_from1": f"{timing['cin_from1']:.6e}",
                "cin_to1": f"{timing['cin_to1']:.6e}",
                "cin_from2": f"{timing['cin_from2']:.6e}",
                "cin_to2": f"{timing['cin_to2']:.6e}",
                "pin": arc.related_pin,
                "output": view.output,
                "vin_mid": f"{levels['vin_mid']:.6g}",
                "vout_mid": f"{levels['vout_mid']:.6g}",
                "vout_from1": f"{from1:.6g}",
                "vout_to1": f"{to1:.6g}",
                "vout_from2": f"{from2:.6g}",
                "vout_to2": f"{to2:.6g}",
                "edge1": edge1,
                "edge2": edge2,
            }))

        sides = [f"vside_{pin} {pin} 0 {vdd if value else 0}" for pin, value in arc.state]
        ports = " ".join([view.output, *view.inputs, "vdd", "vss"])
        return render("arc.sp", {
            "cell": case.cell,
            "pin": arc.related_pin,
            "state": arc.when or "no side inputs",
            "corner": self.corner.name,
            "models": self.corner.models,
            "netlist": case.netlist.resolve(),
            "temp": self.corner.temp,
            "vdd": vdd,
            "side_sources": "\n".join(sides) or "* no side inputs",
            "ports": ports,
            "output": view.output,
            "points": "\n".join(blocks),
        })

    def _convert(self, case: ArcCase, point: tuple[float, float], values: dict[str, float], index: int,
                 stretch: int = 1) -> Measure:
        header = self.header
        vdd = self.corner.vdd
        timing = self._timing(*point, stretch)
        edge1 = case.arc.output_edge_for_rising_input
        edge2 = "fall" if edge1 == "rise" else "rise"
        energy_scale = header.cap_scale * header.voltage_scale ** 2

        def get(name: str) -> float:
            return values[f"{name}_{index}"]

        # settled output at the end of each transient
        for name, edge in (("v1", edge1), ("v2", edge2)):
            rail = vdd if edge == "rise" else 0.0
            if abs(get(name) - rail) > SETTLE_SHARE * vdd:
                raise NotSettled(
                    f"{case.label} at slew {point[0]} load {point[1]}: output at the end is {get(name):.4g} V, "
                    f"not within {SETTLE_SHARE:.0%} of {rail} V, with the window stretched {stretch} times")

        delay = {edge1: get("d1") / header.time_scale, edge2: get("d2") / header.time_scale}
        transition = {
            edge1: get("s1") / header.time_scale / header.slew_derate_from_library,
            edge2: get("s2") / header.time_scale / header.slew_derate_from_library,
        }
        for edge, value in transition.items():
            if value <= 0:
                raise CharacterisationError(f"{case.label}: {edge} transition {value} is not positive")

        # supply energy less leakage, and less the load's CV^2 where the supply charges it
        energy = {}
        for edge, charge, current in ((edge1, get("q1"), get("i1")), (edge2, get("q2"), get("i2"))):
            supplied = -charge * vdd
            leaked = -current * vdd * (timing["tstop"] - timing["t1"])
            load_share = timing["load"] * vdd ** 2 if edge == "rise" else 0.0
            energy[edge] = (supplied - leaked - load_share) / energy_scale

        # charge into the pin while it crosses its own slew thresholds, over that voltage step
        step = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100 * vdd
        capacitance = {
            "rise": -get("c1") / step / header.cap_scale,
            "fall": get("c2") / step / header.cap_scale,
        }
        window_capacitance = {
            "rise": -get("w1") / vdd / header.cap_scale,
            "fall": get("w2") / vdd / header.cap_scale,
        }
        return Measure(delay, transition, energy, capacitance, window_capacitance)

    def simulate(self, requests: dict[ArcCase, list[tuple[float, float]]], label: str = "simulation") -> None:
        planned: list[tuple[ArcCase, str, list[tuple[float, float]]]] = []
        for case, points in requests.items():
            key = self.case_key(case)
            owners = self.owner.setdefault(key, {})
            self.store.setdefault(key, {})
            wanted = sorted({point_key(*point) for point in points})

            # a point that another cell's identical circuit has simulated, or will in this round, is reused
            for point in wanted:
                owner = owners.get(point)
                if owner is not None and owner != case.cell:
                    self.reused.setdefault(case.cell, {}).setdefault(owner, set()).add((key, point))
            missing = [point for point in wanted if point not in owners]
            for point in missing:
                owners[point] = case.cell
            if missing:
                planned.append((case, key, missing))

        # points whose output had not settled run again with a window twice as long
        while planned:
            retry = self._run_points(planned, label)
            planned = [(case, key, points) for (case, key), points in retry.items()]
            label = f"{label}, longer windows"

    def _run_points(self, planned: list[tuple[ArcCase, str, list[tuple[float, float]]]],
                    label: str) -> dict[tuple[ArcCase, str], list[tuple[float, float]]]:
        jobs: list[tuple[Job, ArcCase, str, list[tuple[float, float]], list[int]]] = []
        for case, key, points in planned:
            for start in range(0, len(points), POINTS_PER_DECK):
                chunk = points[start:start + POINTS_PER_DECK]
                stretches = [self.stretch.get((key, point), 1) for point in chunk]
                self.job_count += 1
                name = f"{case.label}.{self.job_count:04d}"
                expect = [f"{quantity}_{index}" for index in range(len(chunk))
                          for quantity in ("d1", "s1", "d2", "s2", "q1", "q2", "i1", "i2", "c1", "c2", "w1", "w2",
                                           "v1", "v2")]
                job = Job(name, self._deck(case, chunk, stretches), self.work / name, expect, self.spiceinit)
                jobs.append((job, case, key, chunk, stretches))

        total = sum(len(chunk) for _, _, _, chunk, _ in jobs)
        self.progress(f"  {label}: simulating {total} points in {len(jobs)} decks on {self.workers} workers")
        lookup = {job.name: (case, key, chunk, stretches) for job, case, key, chunk, stretches in jobs}
        progress = Progress(f"  {label}", len(jobs), total, self.progress, scope=self.scope)
        retry: dict[tuple[ArcCase, str], list[tuple[float, float]]] = {}

        def finished(job: Job) -> None:
            case, key, chunk, stretches = lookup[job.name]
            for index, (point, stretch) in enumerate(zip(chunk, stretches)):
                try:
                    self.store[key][point] = self._convert(case, point, job.result, index, stretch)
                except NotSettled:
                    if stretch >= 2 ** MAX_DOUBLINGS:
                        raise
                    self.stretch[(key, point)] = 2 * stretch
                    retry.setdefault((case, key), []).append(point)
                    continue
                self.points += 1
            self.cpu_seconds += job.cpu_seconds
            self.job_costs.append((case.cell, len(chunk), job.cpu_seconds))
            progress.deck_done(len(chunk))

        run_all([job for job, *_ in jobs], self.workers, finished)
        return retry

    # tables and refinement

    def value(self, case: ArcCase, kind: str, point: tuple[float, float]) -> float:
        measure = self.store[self.case_key(case)][point_key(*point)]
        quantity, edge = KIND_FIELDS[kind]
        return getattr(measure, quantity)[edge]

    def table(self, case: ArcCase, kind: str, slews: Sequence[float], loads: Sequence[float]) -> np.ndarray:
        return np.array([[self.value(case, kind, (slew, load)) for load in loads] for slew in slews])

    def _pin_points(self, pin: PinTables) -> list[tuple[float, float]]:
        wanted = set()
        for slews, loads in pin.axes.values():
            wanted.update(point_key(s, l) for s in slews for l in loads)
            wanted.update(point_key(s, l) for s, l, *_ in midpoints(slews, loads))
        return sorted(wanted)

    def _midpoint_errors(self, pin: PinTables, kind: str) -> list[tuple[float, float, str, int, int, float]]:
        """Every midpoint's worst error over side states and their slowest, as a share of half the limit."""
        slews, loads = pin.axes[kind]
        state_tables = [self.table(case, kind, slews, loads) for case in pin.cases]
        groups = state_tables + ([slowest(state_tables)] if len(state_tables) > 1 else [])
        results = []
        for slew, load, where, i, j in midpoints(slews, loads):
            simulated = [self.value(case, kind, (slew, load)) for case in pin.cases]
            if len(simulated) > 1:
                simulated.append(max(simulated))
            worst = 0.0
            for table, truth in zip(groups, simulated):
                error = abs(bilinear(slews, loads, table, slew, load) - truth)
                worst = max(worst, error / midpoint_limit(truth, self.header.time_scale))
            results.append((slew, load, where, i, j, worst))
        return results

    def refine(self, pins: Sequence[PinTables]) -> None:
        for round_number in range(MAX_ROUNDS + 1):
            requests: dict[ArcCase, list[tuple[float, float]]] = {}
            for pin in pins:
                points = self._pin_points(pin)
                for case in pin.cases:
                    requests[case] = points
            label = f"{self.corner.name} round {round_number + 1} of at most {MAX_ROUNDS + 1}"
            self.scope = (" in this round (a later round adds points where the tables need them)"
                          if round_number < MAX_ROUNDS else " in this last round")
            self.progress(f"{label}: {len(requests)} arc cases")
            self.simulate(requests, label)

            grew = False
            for pin in pins:
                for kind in TIMING_KINDS:
                    errors = self._midpoint_errors(pin, kind)
                    pin.worst_midpoint[kind] = max(error for *_, error in errors)
                    if round_number == MAX_ROUNDS:
                        continue
                    slews, loads = pin.axes[kind]
                    failing = {(where, i, j) for _, _, where, i, j, error in errors if error > 1.0}
                    new_slews, new_loads = set(), set()
                    for where, i, j in failing:
                        if where == "slew":
                            new_slews.add((slews[i] + slews[i + 1]) / 2)
                        elif where == "load":
                            new_loads.add((loads[j] + loads[j + 1]) / 2)

                    # a centre whose cell edges all pass bends in both axes at once
                    for where, i, j in failing:
                        edges = {("slew", i, j), ("slew", i, j + 1), ("load", i, j), ("load", i + 1, j)}
                        if where == "centre" and not edges & failing:
                            new_slews.add((slews[i] + slews[i + 1]) / 2)
                            new_loads.add((loads[j] + loads[j + 1]) / 2)
                    if len(slews) + len(new_slews) > MAX_INDEX:
                        new_slews = set()
                    if len(loads) + len(new_loads) > MAX_INDEX:
                        new_loads = set()
                    if new_slews or new_loads:
                        grew = True
                        pin.axes[kind] = (sorted(set(slews) | new_slews), sorted(set(loads) | new_loads))
                        added_slews, added_loads = pin.added.setdefault(kind, ([], []))
                        added_slews.extend(sorted(new_slews))
                        added_loads.extend(sorted(new_loads))
            if not grew:
                break

        for pin in pins:
            for kind in TIMING_KINDS:
                slews, loads = pin.axes[kind]
                pin.tables[kind] = {case.label: self.table(case, kind, slews, loads) for case in pin.cases}
            base = (list(self.header.slew_index), list(self.header.load_index))
            pin.axes.update({kind: base for kind in POWER_KINDS})
            for kind in POWER_KINDS:
                pin.tables[kind] = {case.label: self.table(case, kind, *base) for case in pin.cases}

    def capacitance(self, pin: PinTables, whole_window: bool = False) -> dict[str, float]:
        """Charge capacitance at the first grid slew and load, largest over side states, for the report."""
        point = point_key(self.header.slew_index[0], self.header.load_index[0])
        field = "window_capacitance" if whole_window else "capacitance"
        measures = [self.store[self.case_key(case)][point] for case in pin.cases]
        rise = max(getattr(measure, field)["rise"] for measure in measures)
        fall = max(getattr(measure, field)["fall"] for measure in measures)
        for name, value in (("rise", rise), ("fall", fall)):
            if not 0 < value * self.header.cap_scale < 1e-12:
                raise CharacterisationError(f"{pin.cell}.{pin.pin}: {name} capacitance {value} is implausible")
        return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}

    # leakage

    def leakage(self, cell: str, view: CellView, netlist: Path) -> dict[tuple[tuple[str, bool], ...], float]:
        # one deck a circuit: the same devices, with the pins at the same ports, leak alike
        key, ports = self.circuit(cell, netlist)
        missing = [pin for pin in (*view.inputs, view.output) if pin.lower() not in ports]
        if missing:
            raise CharacterisationError(f"{cell}: pins {missing} are not ports of {netlist}")
        shared = (key, tuple(ports.index(pin.lower()) for pin in (*view.inputs, view.output)), self.corner.name)
        if shared in self.leakage_store:
            owner, values = self.leakage_store[shared]
            self.leakage_reused[cell] = owner
            return dict(values)
        values = self._leakage(cell, view, netlist)
        self.leakage_store[shared] = (cell, values)
        return dict(values)

    def _leakage(self, cell: str, view: CellView, netlist: Path) -> dict[tuple[tuple[str, bool], ...], float]:
        states = arcmodel.input_states(view.inputs)
        vdd = self.corner.vdd
        function = arcmodel.parse_function(view.function)
        blocks = []
        for index, state in enumerate(states):
            alters = "\n".join(f"alterparam v_{pin}={vdd if value else 0}" for pin, value in state)
            gates = "\n".join(
                f"let m_g_{pin}_{index} = -i(vin_{pin})\necho \"gate_{pin}_{index} = $&m_g_{pin}_{index}\""
                for pin in view.inputs)
            blocks.append(render("leakage_state.sp", {
                "index": index, "when": arcmodel.when_of(state), "alters": alters, "output": view.output,
                "gate_lines": gates}))
        deck = render("leakage.sp", {
            "cell": cell,
            "corner": self.corner.name,
            "models": self.corner.models,
            "netlist": netlist.resolve(),
            "temp": self.corner.temp,
            "vdd": vdd,
            "state_params": " ".join(f"v_{pin}=0" for pin in view.inputs),
            "input_sources": "\n".join(f"vin_{pin} {pin} 0 'v_{pin}'" for pin in view.inputs),
            "ports": " ".join([view.output, *view.inputs, "vdd", "vss"]),
            "states": "\n".join(blocks),
        })
        expect = [f"{name}_{index}" for index in range(len(states))
                  for name in ("leak", "out", *(f"gate_{pin}" for pin in view.inputs))]
        self.job_count += 1
        job = Job(f"{cell}.leakage", deck, self.work / f"{cell}.leakage", expect, self.spiceinit)
        run_all([job], 1)
        self.cpu_seconds += job.cpu_seconds
        self.job_costs.append((cell, 0, job.cpu_seconds))

        result = {}
        for index, state in enumerate(states):
            logic = arcmodel.evaluate(function, dict(state))
            level = job.result[f"out_{index}"]
            if abs(level - (vdd if logic else 0.0)) > 0.1 * vdd:
                raise CharacterisationError(
                    f"{cell}: output {level:.3g} V in state {arcmodel.when_of(state)} disagrees with {view.function}")
            current = job.result[f"leak_{index}"]
            if current <= 0:
                raise CharacterisationError(f"{cell}: supply current {current} A in state {arcmodel.when_of(state)}")

            # count the gate leakage that the inputs draw too, as the kit's tables do
            gates = sum((vdd if value else 0.0) * job.result[f"gate_{pin}_{index}"] for pin, value in state)
            result[state] = (current * vdd + gates) / self.header.leakage_scale
        return result


# whole run

@dataclass
class Miss:
    cell: str
    reason: str


@dataclass
class NominalRun:
    corner: Corner
    libraries: dict[str, Path]
    cells: dict[str, list[PinTables]]
    misses: list[Miss]
    characteriser: Characteriser
    loads: object
    wall_seconds: float


def arrangement_area(cell: str, cells_dir: Path, kit_subckts, areas: dict[str, float]) -> float:
    from urma import netlist

    if not cell.startswith("n2_"):
        return areas[cell]
    local = netlist.read_subckts(cells_dir / f"{cell}.spice")
    flat = netlist.audit(cell, local, kit_subckts)
    instances = {device.path: device.cell for device in flat}
    return round(sum(areas[kit] for kit in instances.values()), 6)


def pin_groups(pin: PinTables):
    from urma.liberty import PowerGroup, TimingGroup

    cases = pin.cases
    timing, power = [], []
    for case in cases:
        if case.arc.when is None:
            continue
        timing.append(TimingGroup(
            pin.pin, case.arc.sense, case.arc.when, case.arc.sdf_cond,
            {kind: (*pin.axes[kind], pin.tables[kind][case.label]) for kind in TIMING_KINDS}))
        power.append(PowerGroup(
            pin.pin, case.arc.when,
            {kind: (*pin.axes[kind], pin.tables[kind][case.label]) for kind in POWER_KINDS}))
    sense = arcmodel.group_sense([case.arc for case in cases])
    timing.append(TimingGroup(
        pin.pin, sense, None, None,
        {kind: (*pin.axes[kind], slowest(list(pin.tables[kind].values()))) for kind in TIMING_KINDS}))
    power.append(PowerGroup(
        pin.pin, None,
        {kind: (*pin.axes[kind], slowest(list(pin.tables[kind].values()))) for kind in POWER_KINDS}))
    return timing, power


def leave_out(cells: Sequence[str], load_run) -> tuple[list[str], list[Miss]]:
    """Cells kept for the library, and those with a pin that misses the effective-load check."""
    missed = load_run.cells_missed()
    kept, misses = [], []
    for cell in cells:
        if cell in missed:
            text = "; ".join(f"{result.pin} {result.reason(load_run.corner.name)}" for result in missed[cell])
            misses.append(Miss(cell, f"effective load: {text}"))
        else:
            kept.append(cell)
    return kept, misses


def pin_capacitance(result, header: LibertyHeader):
    """The written capacitances of a fitted pin, in library units."""
    from urma.liberty import InputPin

    scale = header.cap_scale
    rise, fall = result.fitted["rise"] / scale, result.fitted["fall"] / scale
    return InputPin(result.pin, (rise + fall) / 2, rise, fall,
                    tuple(value / scale for value in result.ranges["rise"]),
                    tuple(value / scale for value in result.ranges["fall"]))


def run_nominal(corner: Corner, cells: Sequence[str], build: Path, workers: int, root: Path,
                generator: str, progress: Callable[[str], None] = print) -> NominalRun:
    import time

    from urma import kit, liberty, loads, loads_run, netlist
    from urma.cells import LIBRARIES, kit_cell

    start = time.perf_counter()
    paths = kit.kit_paths(liberty=corner.kit_liberty)
    header = kit.read_liberty_header(paths.liberty)
    kit_names = sorted({kit_cell(cell) for cell in cells})
    views = kit.read_cell_views(paths.liberty, paths.spice, kit_names)
    areas = kit.read_lef_areas(paths.lef, kit_names)
    kit_subckts = netlist.read_subckts(paths.spice)

    progress(f"netlists for {len(cells)} cells")
    netlists = netlist.build_netlists(cells, root / "cells", paths.spice, build / "netlists")

    characteriser = Characteriser(corner, header, paths.spiceinit, build / "work" / corner.name, workers, progress)
    characteriser.check_thresholds()
    pins_by_cell: dict[str, list[PinTables]] = {}
    for cell in cells:
        base = views[kit_cell(cell)]
        view = CellView(cell, base.inputs, base.output, base.function)
        arcs = arcmodel.arcs_of(view.function, view.inputs, view.output)
        pins_by_cell[cell] = [
            PinTables(cell, pin, [ArcCase(cell, view, arc, netlists[cell]) for arc in arcs[pin]],
                      {kind: (list(header.slew_index), list(header.load_index)) for kind in TIMING_KINDS})
            for pin in view.inputs
        ]
    all_pins = [pin for pins in pins_by_cell.values() for pin in pins]
    characteriser.refine(all_pins)

    # leave out cells whose tables miss between grid points
    misses: list[Miss] = []
    kept = []
    for cell in cells:
        over = [(pin.pin, kind, error) for pin in pins_by_cell[cell] for kind, error in pin.worst_midpoint.items()
                if error > 2.0]
        if over:
            text = ", ".join(f"{pin} {kind} {error / 2:.2f} x the arc limit" for pin, kind, error in over)
            misses.append(Miss(cell, f"between grid points: {text}"))
            progress(f"  {cell} left out: {text}")
        else:
            kept.append(cell)

    # fit pin capacitance and check it, then leave out cells with a pin that misses
    load_run = None
    if kept:
        driver = netlist.build_netlists([loads.DRIVER], root / "cells", paths.spice,
                                        build / "loads" / "netlists")[loads.DRIVER]
        cases = []
        for cell in kept:
            ports = tuple(netlist.read_subckts(netlists[cell])[cell].ports)
            for pin in pins_by_cell[cell]:
                cases += [loads.PinCase(cell, pin.pin, case.arc, case.view.function, case.view.output, ports,
                                        netlists[cell], characteriser.case_key(case)) for case in pin.cases]
        load_run = loads_run.run_loads(corner, cases, header, driver, paths.spiceinit, build / "work" / "loads",
                                   workers, progress)
        kept, load_misses = leave_out(kept, load_run)
        for miss in load_misses:
            progress(f"  {miss.cell} left out: {miss.reason}")
        misses += load_misses

    models: dict[str, list] = {name: [] for name in LIBRARIES}
    for cell in kept:
        view = views[kit_cell(cell)]
        pins = pins_by_cell[cell]
        leakage = characteriser.leakage(cell, view, netlists[cell])
        inputs = [pin_capacitance(load_run.pins[(cell, pin.pin)], header) for pin in pins]
        model = liberty.CellModel(
            cell, arrangement_area(cell, root / "cells", kit_subckts, areas), inputs, view.output, view.function,
            [(arcmodel.when_of(state), value) for state, value in leakage.items()])
        for pin in pins:
            timing, power = pin_groups(pin)
            model.timing += timing
            model.power += power
        for library, members in LIBRARIES.items():
            if cell in members:
                models[library].append(model)

    libraries = {}
    for library, members in models.items():
        if not members:
            continue
        name = f"urma_{library}_{corner.name}"
        path = build / "lib" / corner.name / f"{name}.lib"
        liberty.write_library(path, name, header, corner, members, generator)
        libraries[library] = path
        progress(f"wrote {path}")
    if load_run is not None:
        loads.check_written(load_run, libraries.values())

    return NominalRun(corner, libraries, pins_by_cell, misses, characteriser, load_run,
                      time.perf_counter() - start)


def reuse_lines(characteriser: Characteriser) -> list[str]:
    """Which cells reused which cells' points and leakage."""
    lines = []
    for cell, owners in characteriser.reused.items():
        for owner, points in owners.items():
            cases = len({key for key, _ in points})
            leakage = " and its leakage" if characteriser.leakage_reused.get(cell) == owner else ""
            lines.append(f"- {cell} reused {len(points)} points in {cases} arc cases of {owner}{leakage}.")
    for cell, owner in characteriser.leakage_reused.items():
        if owner not in characteriser.reused.get(cell, {}):
            lines.append(f"- {cell} reused the leakage of {owner}.")
    return lines


def report(run: NominalRun, generator: str) -> str:
    characteriser = run.characteriser
    lines = [
        f"# Nominal characterisation at {run.corner.name}",
        "",
        f"Generated by {generator}. "
        f"{characteriser.points} grid and midpoint points simulated, each a rising and a falling transient, "
        f"in {characteriser.cpu_seconds:.0f} CPU seconds of the ngspice processes "
        f"({run.wall_seconds:.0f} s wall on {characteriser.workers} workers).",
        "",
        "## Grid points added between the kit's index values",
        "",
        "| Cell | Pin | Table | Slews added (ns) | Loads added (pF) | Worst midpoint error (share of half the arc limit) |",
        "|---|---|---|---|---|---|",
    ]
    for cell, pins in run.cells.items():
        for pin in pins:
            for kind in TIMING_KINDS:
                slews, loads = pin.added.get(kind, ([], []))
                shown_slews = ", ".join(f"{value:.6g}" for value in sorted(slews)) or "none"
                shown_loads = ", ".join(f"{value:.6g}" for value in sorted(loads)) or "none"
                worst = pin.worst_midpoint.get(kind, math.nan)
                lines.append(f"| {cell} | {pin.pin} | {kind} | {shown_slews} | {shown_loads} | {worst:.2f} |")

    lines += ["", "## Pin capacitance", "",
              "The written rise_capacitance and fall_capacitance are fitted to a sg13g2_inv_1 driver's delay into "
              "the pin. Each range runs from the least load on that delay to a late end fitted to the delay through "
              "the cell on a net of four pins, and the effective-load report gives the fits and every part of their "
              "check. The charge figures are measured in the arc decks at the first grid slew and load, largest over "
              "the side states, for comparison: the charge into the pin while the input ramp crosses its own slew "
              "thresholds over that voltage step, and the charge over the whole window and full swing, which "
              "includes the Miller charge that flows after the input has settled.",
              "",
              "| Cell | Pin | rise_capacitance (fF) | fall_capacitance (fF) | Threshold charge, rise (fF) "
              "| Threshold charge, fall (fF) | Whole window, rise (fF) | Whole window, fall (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    femto = characteriser.header.cap_scale / 1e-15
    for cell, pins in run.cells.items():
        for pin in pins:
            result = run.loads.pins.get((cell, pin.pin)) if run.loads is not None else None
            fitted = (f"{result.fitted['rise'] * 1e15:.3f} | {result.fitted['fall'] * 1e15:.3f}" if result
                      else "not fitted | not fitted")
            charge = characteriser.capacitance(pin)
            window = characteriser.capacitance(pin, whole_window=True)
            lines.append(f"| {cell} | {pin.pin} | {fitted} | {charge['rise_capacitance'] * femto:.3f} "
                         f"| {charge['fall_capacitance'] * femto:.3f} | {window['rise_capacitance'] * femto:.3f} "
                         f"| {window['fall_capacitance'] * femto:.3f} |")

    from urma import netlist

    lines += ["", "## Cost of one point (two transients)", "",
              "CPU seconds are the processor time that the kernel charged to each cell's ngspice processes, "
              "arc decks and the leakage deck together. A cell whose circuit is another's (the same devices, "
              "parameters and connections, with the same port order) reuses that cell's points and leakage "
              "and simulates none of them again.",
              "",
              "| Cell | Transistors | Points run | Points reused | CPU seconds | CPU seconds a point run |",
              "|---|---|---|---|---|---|"]
    per_cell: dict[str, list[float]] = {cell: [0, 0.0] for cell in run.cells}
    for cell, count, seconds in characteriser.job_costs:
        totals = per_cell.setdefault(cell, [0, 0.0])
        totals[0] += count
        totals[1] += seconds
    for cell, (count, seconds) in per_cell.items():
        path = run.cells[cell][0].cases[0].netlist
        devices = len(netlist.read_subckts(path)[cell].devices)
        reused = sum(len(points) for points in characteriser.reused.get(cell, {}).values())
        each = f"{seconds / count:.3f}" if count else "none simulated"
        lines.append(f"| {cell} | {devices} | {count} | {reused} | {seconds:.1f} | {each} |")

    lines += ["", "## Longer windows", "",
              "A point whose output was not within 1 % of its rail at the end of the transient ran again with "
              f"the window doubled, at most {MAX_DOUBLINGS} times. Such runs count in the table above.", ""]
    longer: dict[str, list[int]] = {}
    for (key, point), stretch in characteriser.stretch.items():
        cell = characteriser.owner[key][point]
        longer.setdefault(cell, []).append(stretch)
    if longer:
        lines += ["| Cell | Points run again | Longest window (times the first) |", "|---|---|---|"]
        lines += [f"| {cell} | {len(stretches)} | {max(stretches)} |" for cell, stretches in longer.items()]
    else:
        lines.append("No point needed a longer window.")

    lines += ["", "## Circuits shared between cells", ""]
    shared = reuse_lines(characteriser)
    lines += shared or ["No cell reused another cell's points."]

    lines += ["", "## Cells left out", ""]
    if run.misses:
        lines += [f"- {miss.cell}: {miss.reason}" for miss in run.misses]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"
