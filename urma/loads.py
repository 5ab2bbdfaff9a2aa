"""Effective load of input pins"""

from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Sequence

import numpy as np

from urma import arcs as arcmodel
from urma.corners import Corner
from urma.kit import LibertyHeader
from urma.spice import Job, Progress, render, run_all

# the specification's bound against direct transistor-level runs
LIMIT_PCT = 5.0
LIMIT_PS = 2.0

DRIVER = "sg13g2_inv_1"
PENDING_KEY = "loads"
LOGIC_SHARE = 0.1
EDGES = ("rise", "fall")

# driver slews (ns) and cell loads (pF) of the fit and of the check's own points
SLOW_SLEW = 1.263
# points that neither the fit nor the range sees
UNSEEN_SLEWS = (0.0966, 0.6408)
UNSEEN_LOADS = (0.0038, 0.0648)

# capacitors (F) of the driver's delay curve, fine enough that linear interpolation between them
# moves a delay by far less than the check's resolution
CURVE = tuple(round(value, 3) * 1e-15 for value in np.arange(0.2, 12.0001, 0.1))
BANK_SIZE = 40
BISECTIONS = 60


class LoadError(Exception):
    pass


def limit_seconds(reference: float) -> float:
    return max(LIMIT_PCT / 100 * abs(reference), LIMIT_PS * 1e-12)


@dataclass(frozen=True)
class PinCase:
    """One input pin of a cell in one sensitising side state."""
    cell: str
    pin: str
    arc: arcmodel.Arc
    function: str
    output: str
    ports: tuple[str, ...]
    netlist: Path
    # cases of one circuit, arc and side state share their simulation, whatever the cell's name
    circuit: str = ""

    @property
    def label(self) -> str:
        return f"{self.cell}.{self.pin}.{arcmodel.state_tag(self.arc.state)}"

    @property
    def state(self) -> str:
        return self.arc.when or "no side inputs"


@dataclass
class DriverPoint:
    """The driver's delay into the pin at one point of the check."""
    slew: float
    load: float
    edge: str
    pin_delay: float

    def where(self) -> str:
        return (f"at driver slew {self.slew:g}, load {self.load:g}, pin {self.edge}"
                + (f" with {self.state}" if self.state else ""))


@dataclass
class LoadPoint(DriverPoint):
    """The driver into the pin and into a plain capacitor of the written value."""
    plain_delay: float
    state: str = ""

    @property
    def error(self) -> float:
        return self.plain_delay - self.pin_delay

    @property
    def limit(self) -> float:
        return limit_seconds(self.pin_delay)

    @property
    def share(self) -> float:
        return abs(self.error) / self.limit

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.limit

    def describe(self) -> str:
        return f"{self.error * 1e12:+.2f} ps, {100 * self.error / self.pin_delay:+.2f} % {self.where()}"


@dataclass
class RangePoint(DriverPoint):
    """The driver into the pin against the driver into the range's two ends."""
    low_delay: float
    high_delay: float
    state: str = ""

    @property
    def nearer(self) -> float:
        return self.low_delay if abs(self.pin_delay - self.low_delay) <= abs(self.pin_delay - self.high_delay) \
            else self.high_delay

    @property
    def outside(self) -> float:
        """How far the pin's delay lies outside the ends' delays; 0 between them."""
        if self.low_delay > self.high_delay:
            raise LoadError(f"range ends out of order at driver slew {self.slew}: the least capacitance gives "
                            f"{self.low_delay * 1e12:.2f} ps, the largest {self.high_delay * 1e12:.2f} ps")
        if self.pin_delay < self.low_delay:
            return self.low_delay - self.pin_delay
        if self.pin_delay > self.high_delay:
            return self.pin_delay - self.high_delay
        return 0.0

    @property
    def limit(self) -> float:
        return limit_seconds(self.nearer)

    @property
    def share(self) -> float:
        """How far outside the range, as a share of the limit; below 0 for a point inside it, by its margin."""
        if self.outside:
            return self.outside / self.limit
        return -abs(self.pin_delay - self.nearer) / self.limit

    @property
    def passed(self) -> bool:
        return self.outside <= self.limit

    def describe(self) -> str:
        ends = f"the range ends' {self.low_delay * 1e12:.2f} and {self.high_delay * 1e12:.2f} ps"
        if self.outside:
            side = "below" if self.pin_delay < self.low_delay else "above"
            where = f"{self.outside * 1e12:.2f} ps {side} {ends}"
        else:
            where = f"between {ends}"
        return f"{self.pin_delay * 1e12:.2f} ps into the pin, {where}, {self.where()}"


def worst(points: Sequence[LoadPoint | RangePoint]):
    if not points:
        raise LoadError("no effective-load point to take the worst of")
    return max(points, key=lambda point: point.share)


@dataclass
class PinResult:
    """Written capacitance of one pin and both parts of its check."""
    cell: str
    pin: str
    fitted: dict[str, float]
    ranges: dict[str, tuple[float, float]]
    own: list[LoadPoint] = field(default_factory=list)
    unseen: list[RangePoint] = field(default_factory=list)

    @property
    def worst_own(self) -> LoadPoint:
        return worst(self.own)

    @property
    def worst_unseen(self) -> RangePoint:
        return worst(self.unseen)

    @property
    def worst(self) -> LoadPoint | RangePoint:
        return worst([self.worst_own, self.worst_unseen])

    @property
    def passed(self) -> bool:
        return self.worst_own.passed and self.worst_unseen.passed

    def reason(self, corner: str) -> str:
        """The pending reason of a pin that misses, with its measured error."""
        parts = []
        for name, point in (("own points", self.worst_own), ("unseen points", self.worst_unseen)):
            if not point.passed:
                parts.append(f"{name}: {point.describe()}, {point.share:.2f} times the {LIMIT_PCT:g} % or "
                             f"{LIMIT_PS:g} ps bound")
        femto = 1e15
        written = ", ".join(f"{edge}_capacitance {self.fitted[edge] * femto:.3f} fF, range "
                            f"{self.ranges[edge][0] * femto:.3f} to {self.ranges[edge][1] * femto:.3f} fF"
                            for edge in EDGES)
        return f"{'; '.join(parts)} ({written}; urma nominal at {corner})"


# driver delay against a plain capacitor

@dataclass
class DriverCurve:
    """The driver's 50 % delay into plain capacitors, per driver slew and output edge."""
    capacitances: np.ndarray
    delays: dict[tuple[float, str], np.ndarray]

    def _row(self, slew: float, edge: str) -> np.ndarray:
        try:
            return self.delays[(round(slew, 9), edge)]
        except KeyError:
            raise LoadError(f"the driver curve has no {edge} edge at driver slew {slew}") from None

    def delay(self, slew: float, edge: str, capacitance: float) -> float:
        caps = self.capacitances
        if not caps[0] <= capacitance <= caps[-1]:
            raise LoadError(f"{capacitance * 1e15:.3f} fF lies outside the driver curve "
                            f"({caps[0] * 1e15:.3g} to {caps[-1] * 1e15:.3g} fF)")
        return float(np.interp(capacitance, caps, self._row(slew, edge)))

    def capacitance(self, slew: float, edge: str, delay: float) -> float:
        """The plain capacitor that gives this delay: the effective capacitance of a pin."""
        row = self._row(slew, edge)
        if np.any(np.diff(row) <= 0):
            raise LoadError(f"the driver's {edge} delay at driver slew {slew} does not rise with the capacitor")
        if not row[0] <= delay <= row[-1]:
            raise LoadError(f"a delay of {delay * 1e12:.2f} ps at driver slew {slew}, {edge}, lies outside the "
                            f"driver curve ({row[0] * 1e12:.2f} to {row[-1] * 1e12:.2f} ps)")
        return float(np.interp(delay, row, self.capacitances))


def fit(points: Sequence[tuple[float, Callable[[float], float]]], low: float, high: float) -> float:
    """The capacitor whose worst error against every pin delay, as a share of its limit, is least.

    Each point is a pin delay with the driver's delay into a plain capacitor as a function of that
    capacitor. The delay rises with the capacitor, so the worst share of a too slow plain driver rises
    and that of a too fast one falls, and the minimax lies where the two meet."""
    if not points:
        raise LoadError("no point to fit a capacitance to")
    if not 0 < low <= high:
        raise LoadError(f"fit bounds {low} to {high} F are not a range of capacitors")

    def slow(capacitance: float) -> float:
        return max((delay_of(capacitance) - pin) / limit_seconds(pin) for pin, delay_of in points)

    def fast(capacitance: float) -> float:
        return max((pin - delay_of(capacitance)) / limit_seconds(pin) for pin, delay_of in points)

    if slow(low) >= fast(low):
        return low
    if slow(high) <= fast(high):
        return high
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if slow(middle) < fast(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def worst_share(points: Sequence[tuple[float, Callable[[float], float]]], capacitance: float) -> float:
    return max(abs(delay_of(capacitance) - pin) / limit_seconds(pin) for pin, delay_of in points)


# decks

def fit_slews(header: LibertyHeader) -> tuple[float, float]:
    if SLOW_SLEW not in header.slew_index:
        raise LoadError(f"the slow driver slew {SLOW_SLEW} is not an index value of {header.name}")
    return header.slew_index[0], SLOW_SLEW


def fit_points(header: LibertyHeader) -> list[tuple[float, float]]:
    return [(slew, load) for slew in fit_slews(header) for load in header.load_index[:2]]


def range_points(header: LibertyHeader) -> list[tuple[float, float]]:
    return [(slew, load) for slew in (header.slew_index[0], header.slew_index[-1])
            for load in (header.load_index[0], header.load_index[-1])]


def unseen_points() -> list[tuple[float, float]]:
    return [(slew, load) for slew in UNSEEN_SLEWS for load in UNSEEN_LOADS]


def pin_points(header: LibertyHeader) -> list[tuple[float, float, str]]:
    """Every point at which the driver drives the pin: the fit's, the range's and the unseen ones."""
    places = []
    for place in (*fit_points(header), *range_points(header), *unseen_points()):
        if place not in places:
            places.append(place)
    return [(slew, load, edge) for slew, load in places for edge in EDGES]


def ramp_values(header: LibertyHeader, corner: Corner, slew: float, load: float, edge: str) -> dict[str, str]:
    """The driver's input ramp for a driver output edge (the pin's edge)."""
    from urma.nominal import edge_timing

    vdd = corner.vdd
    timing = edge_timing(header, slew, load)
    return {
        "slew": f"{timing['slew']:.6e}",
        "load": f"{timing['load']:.6e}",
        "edge": edge,
        "drive_edge": "fall" if edge == "rise" else "rise",
        "vstart": str(vdd if edge == "rise" else 0),
        "vend": str(0 if edge == "rise" else vdd),
        "t1": f"{timing['t1']:.6e}",
        "t2": f"{timing['t2']:.6e}",
        "tstep": f"{timing['tmax']:.6e}",
        "tend": f"{timing['tend']:.6e}",
        "tmax": f"{timing['tmax']:.6e}",
        "tstop": f"{timing['tstop']:.6e}",
        "vin_mid": f"{vdd * header.input_threshold_pct_rise / 100:.6g}",
        "vout_mid": f"{vdd * header.output_threshold_pct_rise / 100:.6g}",
    }


def deck(case: PinCase, points: Sequence[tuple[float, float, str]], header: LibertyHeader, corner: Corner,
         driver_netlist: Path) -> str:
    vdd = corner.vdd
    blocks = [render("load_point.sp", {"index": index, "pin": case.pin, "output": case.output,
                                       **ramp_values(header, corner, slew, load, edge)})
              for index, (slew, load, edge) in enumerate(points)]

    # the characterised netlist serves as the driver too when the cell is the driver
    includes = [f".include {case.netlist.resolve()}"]
    if case.cell != DRIVER:
        includes.append(f".include {driver_netlist.resolve()}")
    nodes = {"VDD": "vdd", "VSS": "vss"}
    sides = [f"vside_{name} {name} 0 {vdd if value else 0}" for name, value in case.arc.state]
    return render("load.sp", {
        "cell": case.cell,
        "pin": case.pin,
        "state": case.state,
        "corner": corner.name,
        "models": corner.models,
        "includes": "\n".join(includes),
        "temp": corner.temp,
        "vdd": vdd,
        "side_sources": "\n".join(sides) or "* no side inputs",
        "driver": DRIVER,
        "ports": " ".join(nodes.get(port, port) for port in case.ports),
        "output": case.output,
        "points": "\n".join(blocks),
    })


def bank_deck(capacitors: Sequence[float], slews: Sequence[float], header: LibertyHeader, corner: Corner,
              driver_netlist: Path) -> str:
    """Drivers into plain capacitors, each slew and edge its own transient from the operating point."""
    if not capacitors:
        raise LoadError("a driver bank needs at least one capacitor")
    drivers = []
    for number, value in enumerate(capacitors):
        drivers += [f"xdriver_{number} plain_{number} drive vdd vss {DRIVER}",
                    f"cplain_{number} plain_{number} 0 {value:.6e}"]
    blocks = []
    for index, (slew, edge) in enumerate((slew, edge) for slew in slews for edge in EDGES):
        values = ramp_values(header, corner, slew, max(capacitors) / header.cap_scale, edge)
        measures = []
        for number in range(len(capacitors)):
            name = f"d_{index}_{number}"
            measures += [f"meas tran m_{name} trig v(drive) val={values['vin_mid']} {values['drive_edge']}=1 "
                         f"targ v(plain_{number}) val={values['vout_mid']} {edge}=1",
                         f'echo "{name} = $&m_{name}"']
        blocks.append(render("drivers_point.sp", {"index": index, **values, "measures": "\n".join(measures)}))
    return render("drivers.sp", {
        "driver": DRIVER,
        "corner": corner.name,
        "models": corner.models,
        "driver_netlist": driver_netlist.resolve(),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "drivers": "\n".join(drivers),
        "points": "\n".join(blocks),
    })


def bank_jobs(name: str, capacitors: Sequence[float], slews: Sequence[float], header: LibertyHeader,
              corner: Corner, driver_netlist: Path, work: Path, spiceinit: Path) -> list[tuple[Job, list[float]]]:
    jobs = []
    transients = len(slews) * len(EDGES)
    for start in range(0, len(capacitors), BANK_SIZE):
        chunk = list(capacitors[start:start + BANK_SIZE])
        label = f"{name}.{start // BANK_SIZE:02d}"
        expect = [f"d_{index}_{number}" for index in range(transients) for number in range(len(chunk))]
        jobs.append((Job(label, bank_deck(chunk, slews, header, corner, driver_netlist), work / label, expect,
                         spiceinit), chunk))
    return jobs


def bank_delays(jobs: Sequence[tuple[Job, list[float]]], slews: Sequence[float]) -> dict[tuple[float, float, str], float]:
    """Delay of each capacitor at each slew and edge, keyed by (capacitor, slew, edge)."""
    delays = {}
    for job, chunk in jobs:
        for index, (slew, edge) in enumerate((slew, edge) for slew in slews for edge in EDGES):
            for number, value in enumerate(chunk):
                delay = job.result[f"d_{index}_{number}"]
                if not delay > 0:
                    raise LoadError(f"{job.name}: driver delay into {value * 1e15:.3f} fF is {delay} s")
                delays[(value, round(slew, 9), edge)] = delay
    return delays


def curve_of(delays: dict[tuple[float, float, str], float], slews: Iterable[float]) -> DriverCurve:
    capacitances = np.array(CURVE)
    rows = {}
    for slew in slews:
        for edge in EDGES:
            rows[(round(slew, 9), edge)] = np.array([delays[(value, round(slew, 9), edge)] for value in CURVE])
    return DriverCurve(capacitances, rows)


def convert(case: PinCase, points: Sequence[tuple[float, float, str]], values: dict[str, float],
            vdd: float) -> dict[tuple[float, float, str], float]:
    """The driver's delay into the pin at each point, with the side state checked."""
    function = arcmodel.parse_function(case.function)
    delays = {}
    for index, (slew, load, edge) in enumerate(points):
        where = f"{case.label} at driver slew {slew}, load {load}, pin {edge}"
        try:
            delay, level = values[f"pin_{index}"], values[f"out_{index}"]
        except KeyError as error:
            raise LoadError(f"{where}: no value for {error}") from None
        if not delay > 0:
            raise LoadError(f"{where}: driver delay into the pin is {delay} s")

        # the side state must hold the output at its logic level after the edge
        logic = arcmodel.evaluate(function, {**dict(case.arc.state), case.pin: edge == "rise"})
        if abs(level - (vdd if logic else 0.0)) > LOGIC_SHARE * vdd:
            raise LoadError(f"{where}: output {level:.4g} V disagrees with {case.function}")
        delays[(slew, load, edge)] = delay
    return delays


# whole check

@dataclass
class LoadRun:
    corner: Corner
    header: LibertyHeader
    cases: list[PinCase]
    pins: dict[tuple[str, str], PinResult] = field(default_factory=dict)
    pin_delays: dict[str, dict[tuple[float, float, str], float]] = field(default_factory=dict)
    shared: dict[str, str] = field(default_factory=dict)
    decks: int = 0
    points: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    def cells_missed(self) -> dict[str, list[PinResult]]:
        missed: dict[str, list[PinResult]] = {}
        for result in self.pins.values():
            if not result.passed:
                missed.setdefault(result.cell, []).append(result)
        return missed


def written(value: float, header: LibertyHeader) -> float:
    """A capacitance in farads as the Liberty writer prints it, so that the check drives that value."""
    from urma.liberty import number

    return float(number(value / header.cap_scale)) * header.cap_scale


def fit_pin(cases: Sequence[PinCase], delays: dict[str, dict[tuple[float, float, str], float]],
            curve: DriverCurve, header: LibertyHeader) -> tuple[dict[str, float], dict[str, tuple[float, float]]]:
    """Fitted capacitance and range of one pin, per edge, as written."""
    fitted, ranges = {}, {}
    for edge in EDGES:
        points = [(delays[case.label][(slew, load, edge)],
                   lambda value, slew=slew, edge=edge: curve.delay(slew, edge, value))
                  for case in cases for slew, load in fit_points(header)]
        effective = [curve.capacitance(slew, edge, delays[case.label][(slew, load, edge)])
                     for case in cases for slew, load in fit_points(header)]
        fitted[edge] = written(fit(points, min(effective), max(effective)), header)

        ends = [curve.capacitance(slew, edge, delays[case.label][(slew, load, edge)])
                for case in cases for slew, load in range_points(header)]
        ranges[edge] = (written(min(ends), header), written(max(ends), header))
    return fitted, ranges


def run_loads(corner: Corner, cases: Sequence[PinCase], header: LibertyHeader, driver_netlist: Path,
              spiceinit: Path, work: Path, workers: int, progress: Callable[[str], None] = print) -> LoadRun:
    start = time.perf_counter()
    run = LoadRun(corner, header, list(cases))
    if not cases:
        raise LoadError(f"no input pin to check at {corner.name}")

    # driver into every pin in every side state, and the driver's delay curve
    points = pin_points(header)
    curve_slews = sorted({slew for slew, _ in (*fit_points(header), *range_points(header))})
    pin_jobs = {}
    owners: dict[str, PinCase] = {}
    shared: dict[str, PinCase] = {}
    for case in cases:
        if case.circuit and case.circuit in owners:
            shared[case.label] = owners[case.circuit]
            continue
        owners[case.circuit or case.label] = case
        name = f"{corner.name}.{case.label}"
        expect = [f"{quantity}_{index}" for index in range(len(points)) for quantity in ("pin", "out")]
        pin_jobs[name] = (Job(name, deck(case, points, header, corner, driver_netlist), work / name, expect,
                              spiceinit), case)
    curve_jobs = bank_jobs(f"{corner.name}.curve", CURVE, curve_slews, header, corner, driver_netlist, work,
                           spiceinit)
    first = [job for job, _ in pin_jobs.values()] + [job for job, _ in curve_jobs]
    total = len(pin_jobs) * len(points) + len(CURVE) * len(curve_slews) * len(EDGES)
    done = Progress(f"  effective load at {corner.name}, pins and driver curve", len(first), total, progress)

    def finished(job: Job) -> None:
        run.cpu_seconds += job.cpu_seconds
        if job.name in pin_jobs:
            case = pin_jobs[job.name][1]
            run.pin_delays[case.label] = convert(case, points, job.result, corner.vdd)
            done.deck_done(len(points))
        else:
            done.deck_done(len(job.expect))

    progress(f"effective load at {corner.name}: {len(pin_jobs)} pin states, {len(points)} points each, "
             f"{len(shared)} more taken from cells of the same circuit, and the driver into {len(CURVE)} capacitors, "
             f"on {workers} workers")
    run_all(first, workers, progress=finished)
    for label, owner in shared.items():
        run.pin_delays[label] = run.pin_delays[owner.label]
    run.shared = {label: owner.cell for label, owner in shared.items()}
    curve = curve_of(bank_delays(curve_jobs, curve_slews), curve_slews)

    # fit each pin, then drive plain capacitors of the written values
    by_pin: dict[tuple[str, str], list[PinCase]] = {}
    for case in cases:
        by_pin.setdefault((case.cell, case.pin), []).append(case)
    for (cell, pin), members in by_pin.items():
        fitted, ranges = fit_pin(members, run.pin_delays, curve, header)
        run.pins[(cell, pin)] = PinResult(cell, pin, fitted, ranges)
    own_values = sorted({value for result in run.pins.values() for value in result.fitted.values()})
    end_values = sorted({value for result in run.pins.values() for pair in result.ranges.values() for value in pair})
    own_slews = list(fit_slews(header))
    check_jobs = (bank_jobs(f"{corner.name}.own", own_values, own_slews, header, corner, driver_netlist, work,
                            spiceinit),
                  bank_jobs(f"{corner.name}.unseen", end_values, list(UNSEEN_SLEWS), header, corner,
                            driver_netlist, work, spiceinit))
    second = [job for jobs in check_jobs for job, _ in jobs]
    done = Progress(f"  effective load at {corner.name}, written values", len(second),
                    sum(len(job.expect) for job in second), progress)

    def counted(job: Job) -> None:
        run.cpu_seconds += job.cpu_seconds
        done.deck_done(len(job.expect))

    run_all(second, workers, progress=counted)
    own = bank_delays(check_jobs[0], own_slews)
    ends = bank_delays(check_jobs[1], UNSEEN_SLEWS)

    # both parts of the check
    for (cell, pin), members in by_pin.items():
        result = run.pins[(cell, pin)]
        for case in members:
            delays = run.pin_delays[case.label]
            for edge in EDGES:
                for slew, load in fit_points(header):
                    result.own.append(LoadPoint(slew, load, edge, delays[(slew, load, edge)],
                                                own[(result.fitted[edge], round(slew, 9), edge)], case.state))
                low, high = result.ranges[edge]
                for slew, load in unseen_points():
                    result.unseen.append(RangePoint(slew, load, edge, delays[(slew, load, edge)],
                                                    ends[(low, round(slew, 9), edge)],
                                                    ends[(high, round(slew, 9), edge)], case.state))

    run.decks = len(first) + len(second)
    run.points = total + sum(len(job.expect) for job in second)
    run.wall_seconds = time.perf_counter() - start
    return run


# verdict against the pending list

def pending_key(cell: str, pin: str, corner: str) -> str:
    return f"{PENDING_KEY}:{cell}/{pin}/{corner}"


def read_pending(path: Path) -> dict[str, str]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoadError(f"cannot read the pending list {path}: {error.strerror}") from error
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows[key] = reason.strip()
    return rows


def left_out_rows(run: LoadRun, configurations: dict[str, set[str]]) -> list[str]:
    """The pending rows that a cell left out needs: sign-off's part left out in every configuration that
    lists the cell, and each pin's miss."""
    rows = []
    for cell, results in run.cells_missed().items():
        pins = ", ".join(result.pin for result in results)
        rows += [f"{name}:liberty:{cell}/{run.corner.name}/present    left out of the library at "
                 f"{run.corner.name} because {pins} {'misses' if len(results) == 1 else 'miss'} the effective-load "
                 f"check (see {pending_key(cell, results[0].pin, run.corner.name)})"
                 for name, members in sorted(configurations.items()) if cell in members]
        rows += [f"{pending_key(cell, result.pin, run.corner.name)}    {result.reason(run.corner.name)}"
                 for result in results]
    return rows


def verdict(run: LoadRun, pending: dict[str, str]) -> tuple[list[str], list[str]]:
    """Pins that miss, each with its pending row or without one, and pending rows of pins that pass."""
    problems, listed = [], []
    for (cell, pin), result in run.pins.items():
        key = pending_key(cell, pin, run.corner.name)
        if result.passed and key in pending:
            problems.append(f"{key} is on the pending list but passes ({result.worst.describe()})")
        elif not result.passed and key not in pending:
            problems.append(f"{key} misses and is not on the pending list ({result.worst.describe()})")
        elif not result.passed:
            listed.append(f"{key} misses, listed as pending ({result.worst.describe()})")

    # a row for a pin of a checked cell that this run did not check is stale too; a row for another
    # cell of the project waits for a run that holds that cell, such as the release run
    from urma.cells import LIBRARIES

    checked = {pending_key(cell, pin, run.corner.name) for cell, pin in run.pins}
    cells = {cell for cell, _ in run.pins}
    project = {cell for members in LIBRARIES.values() for cell in members}
    for key in pending:
        if not (key.startswith(f"{PENDING_KEY}:") and key.endswith(f"/{run.corner.name}")) or key in checked:
            continue
        cell = key[len(PENDING_KEY) + 1:].split("/")[0]
        if cell in cells or cell not in project:
            problems.append(f"{key} is on the pending list but no such pin was checked")
        else:
            listed.append(f"{key} not checked here, since this run did not characterise {cell}")
    return problems, listed


# written libraries

def _text(value) -> str:
    return str(value).strip().strip('"')


@dataclass(frozen=True)
class LibraryPin:
    cell: str
    pin: str
    rise: float
    fall: float
    rise_range: tuple[float, float]
    fall_range: tuple[float, float]


def library_pins(path: Path) -> tuple[dict[str, tuple[str, str, list[str]]], list[LibraryPin]]:
    """Function, output and inputs of every cell, and the written capacitances of every input pin in farads."""
    from urma.kit import KitError, capacitance_scale
    from urma.liberty import read_library

    library = read_library(path)
    try:
        value, unit = library["capacitive_load_unit"]
        scale = capacitance_scale(float(value), _text(unit))
    except (KeyError, TypeError, ValueError, KitError) as error:
        raise LoadError(f"{path}: no usable capacitive_load_unit ({error})") from error

    def farads(name: str, pin_name: str, attribute: str, raw) -> float:
        try:
            result = float(raw) * scale
        except (TypeError, ValueError):
            raise LoadError(f"{path}: {name}.{pin_name} has no number for {attribute} ({raw!r})") from None
        if not 0 < result < 1e-12:
            raise LoadError(f"{path}: {name}.{pin_name} {attribute} {raw} is implausible")
        return result

    cells: dict[str, tuple[str, str, list[str]]] = {}
    pins: list[LibraryPin] = []
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        outputs, inputs = [], []
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            direction = _text(pin["direction"]) if pin["direction"] is not None else None
            if direction == "output":
                if pin["function"] is None:
                    raise LoadError(f"{path}: {name}.{pin_name} has no function")
                outputs.append((pin_name, _text(pin["function"])))
            elif direction == "input":
                values = {attribute: farads(name, pin_name, attribute, pin[attribute])
                          for attribute in ("rise_capacitance", "fall_capacitance")}
                ranges = {}
                for attribute in ("rise_capacitance_range", "fall_capacitance_range"):
                    raw = pin[attribute]
                    if not isinstance(raw, list) or len(raw) != 2:
                        raise LoadError(f"{path}: {name}.{pin_name} has no pair of numbers for {attribute} ({raw!r})")
                    low, high = (farads(name, pin_name, attribute, value) for value in raw)
                    if low > high:
                        raise LoadError(f"{path}: {name}.{pin_name} {attribute} runs from {raw[0]} down to {raw[1]}")
                    ranges[attribute] = (low, high)
                inputs.append(pin_name)
                pins.append(LibraryPin(name, pin_name, values["rise_capacitance"], values["fall_capacitance"],
                                       ranges["rise_capacitance_range"], ranges["fall_capacitance_range"]))
            else:
                raise LoadError(f"{path}: {name}.{pin_name} has direction {direction!r}")
        if len(outputs) != 1:
            raise LoadError(f"{path}: {name} has {len(outputs)} output pins, expected one")
        cells[name] = (outputs[0][1], outputs[0][0], inputs)
    if not pins:
        raise LoadError(f"{path}: no input pin")
    return cells, pins


def check_written(run: LoadRun, paths: Iterable[Path]) -> None:
    """Each library read back holds exactly the capacitances and ranges that the check drove."""
    for path in paths:
        for pin in library_pins(path)[1]:
            result = run.pins.get((pin.cell, pin.pin))
            if result is None:
                raise LoadError(f"{path}: {pin.cell}.{pin.pin} was not checked")
            if not result.passed:
                raise LoadError(f"{path}: {pin.cell}.{pin.pin} misses the effective-load check but is written")
            read = {"rise": (pin.rise, pin.rise_range), "fall": (pin.fall, pin.fall_range)}
            for edge, (value, ends) in read.items():
                expected = (result.fitted[edge], result.ranges[edge])
                if not np.allclose([value, *ends], [expected[0], *expected[1]], rtol=1e-9, atol=0):
                    raise LoadError(f"{path}: {pin.cell}.{pin.pin} {edge} capacitance {value} with range {ends} "
                                    f"differs from the checked {expected[0]} with {expected[1]}")


def report(run: LoadRun, generator: str) -> str:
    header = run.header
    femto = 1e15
    lines = [
        f"# Effective load at {run.corner.name}",
        "",
        f"Generated by {generator}. A {DRIVER} driver with a straight input ramp drives each input pin of every "
        "cell characterised, with the pin's side state held and its output loaded. Each written rise_capacitance "
        "(pin rising) and fall_capacitance (pin falling) is the plain capacitor that brings the driver's 50 % "
        "delay closest to its delay into the pin, in the worst case over the side states and the driver slews "
        f"{' and '.join(f'{value:g}' for value in fit_slews(header))} ns and loads "
        f"{' and '.join(f'{value:g}' for value in header.load_index[:2])} pF. Each range holds the least and largest "
        "effective capacitance over the side states, driver slews "
        f"{header.slew_index[0]:g} and {header.slew_index[-1]:g} ns and loads {header.load_index[0]:g} and "
        f"{header.load_index[-1]:g} pF.",
        "",
        "The check has two parts, each against the specification's bound of "
        f"{LIMIT_PCT:g} % or {LIMIT_PS:g} ps, whichever is larger. At the fit's own points the driver into a plain "
        "capacitor of the written value must agree with the driver into the pin. At points that neither the fit "
        f"nor the range saw (driver slews {' and '.join(f'{value:g}' for value in UNSEEN_SLEWS)} ns, loads "
        f"{' and '.join(f'{value:g}' for value in UNSEEN_LOADS)} pF) the delay into the pin must lie between the "
        "delays into the range's two ends, or outside them by no more than the bound of the nearer end. A cell "
        "with a pin that misses either part is left out of the library at this corner. Each share is the worst "
        "error over the pin's points as a share of its bound, so a pin passes up to 1, and an unseen share below 0 "
        "is the margin of the point nearest a range end inside the range.",
        "",
        f"{run.points} points in {run.decks} decks, {run.cpu_seconds:.0f} CPU seconds of the ngspice processes, "
        f"{run.wall_seconds:.0f} s wall. A pin state whose circuit, arc and side state another cell has took that "
        f"cell's delays into the pin ({len(run.shared)} pin states: "
        f"{', '.join(sorted({cell.split('.')[0] for cell in run.shared})) or 'none'}).",
        "",
        "## Written capacitance",
        "",
        "| Cell | Pin | rise_capacitance (fF) | rise range (fF) | fall_capacitance (fF) | fall range (fF) "
        "| Own points, worst share | Unseen points, worst share | Verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (cell, pin), result in run.pins.items():
        lines.append(
            f"| {cell} | {pin} | {result.fitted['rise'] * femto:.3f} "
            f"| {result.ranges['rise'][0] * femto:.3f} to {result.ranges['rise'][1] * femto:.3f} "
            f"| {result.fitted['fall'] * femto:.3f} "
            f"| {result.ranges['fall'][0] * femto:.3f} to {result.ranges['fall'][1] * femto:.3f} "
            f"| {result.worst_own.share:.2f} | {result.worst_unseen.share:.2f} "
            f"| {'passes' if result.passed else 'misses'} |")

    lines += ["", "## Worst point of each pin", "",
              "The own-point error is the delay into the plain capacitor less the delay into the pin, so a positive "
              "error means that the written value loads the driver more than the pin does.", "",
              "| Cell | Pin | Own points, worst | Unseen points, worst |", "|---|---|---|---|"]
    for (cell, pin), result in run.pins.items():
        lines.append(f"| {cell} | {pin} | {result.worst_own.describe()} | {result.worst_unseen.describe()} |")

    lines += ["", "## Cells left out", ""]
    missed = run.cells_missed()
    if missed:
        lines += [f"- {cell}: " + "; ".join(f"{result.pin} {result.reason(run.corner.name)}" for result in results)
                  for cell, results in missed.items()]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"
