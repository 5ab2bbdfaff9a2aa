"""Effective load of input pins"""

from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from urma import arcs as arcmodel
from urma.corners import Corner
from urma.kit import LibertyHeader
from urma.spice import Job, Progress, render, run_all

# the specification's bound against direct transistor-level runs
LIMIT_PCT = 5.0
LIMIT_PS = 2.0

DRIVER = "sg13g2_inv_1"
SLOW_SLEW = 1.263
PENDING_KEY = "loads"
LOGIC_SHARE = 0.1



class LoadError(Exception):
    pass


@dataclass(frozen=True)
class LibraryPin:
    cell: str
    pin: str
    rise: float
    fall: float


@dataclass(frozen=True)
class PinCase:
    pin: LibraryPin
    arc: arcmodel.Arc
    function: str
    output: str
    ports: tuple[str, ...]
    netlist: Path

    @property
    def label(self) -> str:
        return f"{self.pin.cell}.{self.pin.pin}.{arcmodel.state_tag(self.arc.state)}"


@dataclass
class LoadPoint:
    slew: float
    load: float
    edge: str
    pin_delay: float
    plain_delay: float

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


@dataclass
class LoadRun:
    corner: Corner
    libraries: list[Path]
    cases: list[PinCase]
    points: dict[str, list[LoadPoint]] = field(default_factory=dict)
    header: LibertyHeader | None = None
    job_seconds: float = 0.0
    wall_seconds: float = 0.0


def limit_seconds(reference: float) -> float:
    return max(LIMIT_PCT / 100 * abs(reference), LIMIT_PS * 1e-12)


def worst(points: Sequence[LoadPoint]) -> LoadPoint:
    if not points:
        raise LoadError("no effective-load point to take the worst of")
    return max(points, key=lambda point: point.share)


# written libraries

def _text(value) -> str:
    return str(value).strip().strip('"')


def library_pins(path: Path) -> tuple[dict[str, tuple[str, str, list[str]]], list[LibraryPin]]:
    """Function, output and inputs of every cell, and the written capacitance of every input pin in farads."""
    from urma.kit import KitError, capacitance_scale
    from urma.liberty import read_library

    library = read_library(path)
    try:
        value, unit = library["capacitive_load_unit"]
        scale = capacitance_scale(float(value), _text(unit))
    except (KeyError, TypeError, ValueError, KitError) as error:
        raise LoadError(f"{path}: no usable capacitive_load_unit ({error})") from error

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
                values = {}
                for attribute in ("rise_capacitance", "fall_capacitance"):
                    raw = pin[attribute]
                    try:
                        values[attribute] = float(raw) * scale
                    except (TypeError, ValueError):
                        raise LoadError(f"{path}: {name}.{pin_name} has no number for {attribute} ({raw!r})") from None
                    if not 0 < values[attribute] < 1e-12:
                        raise LoadError(f"{path}: {name}.{pin_name} {attribute} {raw} is implausible")
                inputs.append(pin_name)
                pins.append(LibraryPin(name, pin_name, values["rise_capacitance"], values["fall_capacitance"]))
            else:
                raise LoadError(f"{path}: {name}.{pin_name} has direction {direction!r}")
        if len(outputs) != 1:
            raise LoadError(f"{path}: {name} has {len(outputs)} output pins, expected one")
        cells[name] = (outputs[0][1], outputs[0][0], inputs)
    if not pins:
        raise LoadError(f"{path}: no input pin")
    return cells, pins


def pin_cases(libraries: Sequence[Path], netlists: Path) -> list[PinCase]:
    from urma import netlist

    cases = []
    for path in libraries:
        cells, pins = library_pins(path)
        for pin in pins:
            function, output, inputs = cells[pin.cell]
            source = netlists / f"{pin.cell}.spice"
            subckts = netlist.read_subckts(source)
            if pin.cell not in subckts:
                raise LoadError(f"{source} has no .subckt {pin.cell}")
            ports = subckts[pin.cell].ports
            signals = [port for port in ports if port not in ("VDD", "VSS")]
            if sorted(signals) != sorted([output, *inputs]):
                raise LoadError(f"{pin.cell}: ports {list(ports)} of {source.name} differ from the pins of {path.name}")
            ordered = [port for port in signals if port != output]
            for arc in arcmodel.arcs_of(function, ordered, output)[pin.pin]:
                cases.append(PinCase(pin, arc, function, output, tuple(ports), source))
    return cases


# decks

def driver_slews(header: LibertyHeader) -> tuple[float, float]:
    if SLOW_SLEW not in header.slew_index:
        raise LoadError(f"the slow driver slew {SLOW_SLEW} is not an index value of {header.name}")
    return header.slew_index[0], SLOW_SLEW


def case_points(header: LibertyHeader) -> list[tuple[float, float, str]]:
    loads = header.load_index[:2]
    return [(slew, load, edge) for slew in driver_slews(header) for load in loads for edge in ("rise", "fall")]


def deck(case: PinCase, points: Sequence[tuple[float, float, str]], header: LibertyHeader, corner: Corner,
         driver_netlist: Path) -> str:
    from urma.nominal import edge_timing

    vdd = corner.vdd
    blocks = []
    for index, (slew, load, edge) in enumerate(points):
        timing = edge_timing(header, slew, load)
        plain = case.pin.rise if edge == "rise" else case.pin.fall
        blocks.append(render("load_point.sp", {
            "index": index,
            "slew": f"{timing['slew']:.6e}",
            "load": f"{timing['load']:.6e}",
            "plain": f"{plain:.6e}",
            "edge": edge,
            "drive_edge": "fall" if edge == "rise" else "rise",
            "vstart": vdd if edge == "rise" else 0,
            "vend": 0 if edge == "rise" else vdd,
            "t1": f"{timing['t1']:.6e}",
            "t2": f"{timing['t2']:.6e}",
            "tstep": f"{timing['tmax']:.6e}",
            "tend": f"{timing['tend']:.6e}",
            "tmax": f"{timing['tmax']:.6e}",
            "tstop": f"{timing['tstop']:.6e}",
            "pin": case.pin.pin,
            "output": case.output,
            "vin_mid": f"{vdd * header.input_threshold_pct_rise / 100:.6g}",
            "vout_mid": f"{vdd * header.output_threshold_pct_rise / 100:.6g}",
        }))

    # the characterised netlist serves as the driver too when the cell is the driver
    includes = [f".include {case.netlist.resolve()}"]
    if case.pin.cell != DRIVER:
        includes.append(f".include {driver_netlist.resolve()}")
    nodes = {"VDD": "vdd", "VSS": "vss"}
    sides = [f"vside_{name} {name} 0 {vdd if value else 0}" for name, value in case.arc.state]
    return render("load.sp", {
        "cell": case.pin.cell,
        "pin": case.pin.pin,
        "state": case.arc.when or "no side inputs",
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


def convert(case: PinCase, points: Sequence[tuple[float, float, str]], values: dict[str, float],
            vdd: float) -> list[LoadPoint]:
    function = arcmodel.parse_function(case.function)
    results = []
    for index, (slew, load, edge) in enumerate(points):
        where = f"{case.label} at driver slew {slew}, load {load}, pin {edge}"
        try:
            pin_delay, plain_delay, level = (values[f"{name}_{index}"] for name in ("pin", "plain", "out"))
        except KeyError as error:
            raise LoadError(f"{where}: no value for {error}") from None
        for name, delay in (("pin", pin_delay), ("plain capacitor", plain_delay)):
            if not delay > 0:
                raise LoadError(f"{where}: driver delay into the {name} is {delay} s")

        # the side state must hold the output at its logic level after the edge
        logic = arcmodel.evaluate(function, {**dict(case.arc.state), case.pin.pin: edge == "rise"})
        if abs(level - (vdd if logic else 0.0)) > LOGIC_SHARE * vdd:
            raise LoadError(f"{where}: output {level:.4g} V disagrees with {case.function}")
        results.append(LoadPoint(slew, load, edge, pin_delay, plain_delay))
    return results


def run_loads(corner: Corner, build: Path, root: Path, workers: int,
              progress: Callable[[str], None] = print) -> LoadRun:
    from urma import kit, netlist

    start = time.perf_counter()
    paths = kit.kit_paths(liberty=corner.kit_liberty)
    header = kit.read_liberty_header(paths.liberty)
    libraries = sorted((build / "lib" / corner.name).glob("*.lib"))
    if not libraries:
        raise LoadError(f"no Liberty in {build / 'lib' / corner.name}")
    cases = pin_cases(libraries, build / "netlists")
    driver = netlist.build_netlists([DRIVER], root / "cells", paths.spice, build / "loads" / "netlists")[DRIVER]

    points = case_points(header)
    jobs = []
    for case in cases:
        name = f"{corner.name}.{case.label}"
        expect = [f"{quantity}_{index}" for index in range(len(points)) for quantity in ("pin", "plain", "out")]
        jobs.append(Job(name, deck(case, points, header, corner, driver), build / "work" / "loads" / name,
                        expect, paths.spiceinit))

    run = LoadRun(corner, libraries, cases, header=header)
    lookup = {job.name: case for job, case in zip(jobs, cases)}
    done = Progress(f"  effective load at {corner.name}", len(jobs), len(jobs) * len(points), progress)

    def finished(job: Job) -> None:
        run.points[lookup[job.name].label] = convert(lookup[job.name], points, job.result, corner.vdd)
        run.job_seconds += job.cpu_seconds
        done.deck_done(len(points))

    progress(f"effective load at {corner.name}: {len(cases)} pin states, {len(points)} points each, "
             f"on {workers} workers")
    run_all(jobs, workers, progress=finished)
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


def pin_worst(run: LoadRun) -> dict[tuple[str, str], tuple[PinCase, LoadPoint]]:
    """Worst point of every pin over its side states."""
    result: dict[tuple[str, str], tuple[PinCase, LoadPoint]] = {}
    for case in run.cases:
        if case.label not in run.points:
            raise LoadError(f"{case.label}: no result")
        point = worst(run.points[case.label])
        key = (case.pin.cell, case.pin.pin)
        if key not in result or point.share > result[key][1].share:
            result[key] = (case, point)
    return result


def verdict(run: LoadRun, pending: dict[str, str]) -> tuple[list[str], list[str]]:
    """Pins that miss, each with its pending row or without one, and pending rows of pins that pass."""
    problems, listed = [], []
    worst_by_pin = pin_worst(run)
    for (cell, pin), (case, point) in worst_by_pin.items():
        key = pending_key(cell, pin, run.corner.name)
        if point.passed and key in pending:
            problems.append(f"{key} is on the pending list but passes ({describe(point)})")
        elif not point.passed and key not in pending:
            problems.append(f"{key} misses and is not on the pending list ({describe(point)})")
        elif not point.passed:
            listed.append(f"{key} misses, listed as pending ({describe(point)})")

    # a row for a pin of a checked cell that this run did not check is stale too; a row for another
    # cell of the project waits for a run whose libraries hold that cell, such as the release run
    from urma.cells import LIBRARIES

    checked = {pending_key(cell, pin, run.corner.name) for cell, pin in worst_by_pin}
    cells = {cell for cell, _ in worst_by_pin}
    project = {cell for members in LIBRARIES.values() for cell in members}
    for key in pending:
        if not (key.startswith(f"{PENDING_KEY}:") and key.endswith(f"/{run.corner.name}")) or key in checked:
            continue
        cell = key[len(PENDING_KEY) + 1:].split("/")[0]
        if cell in cells or cell not in project:
            problems.append(f"{key} is on the pending list but no such pin was checked")
        else:
            listed.append(f"{key} not checked here, since no library of this run holds {cell}")
    return problems, listed


def describe(point: LoadPoint) -> str:
    return (f"{point.error * 1e12:+.2f} ps, {100 * point.error / point.pin_delay:+.2f} % at driver slew "
            f"{point.slew:g}, load {point.load:g}, pin {point.edge}")


def report(run: LoadRun, generator: str) -> str:
    header = run.header
    femto = 1e15
    lines = [
        f"# Effective load at {run.corner.name}",
        "",
        f"Generated by {generator}. A {DRIVER} driver with a straight input ramp drives each "
        "input pin of the written libraries, with the pin's side state held and its output loaded, and an equal "
        "driver drives a plain capacitor of the written rise_capacitance (pin rising) or fall_capacitance (pin "
        "falling). Both 50 % delays of the driver must agree within "
        f"{LIMIT_PCT:g} % or {LIMIT_PS:g} ps, whichever is larger. Driver slews "
        f"{', '.join(f'{value:g}' for value in driver_slews(header))} ns, output loads "
        f"{', '.join(f'{value:g}' for value in header.load_index[:2])} pF, both edges: "
        f"{sum(len(points) for points in run.points.values())} points in {len(run.cases)} decks, "
        f"{run.job_seconds:.0f} CPU seconds of the ngspice processes.",
        "",
        "The error is the delay into the plain capacitor less the delay into the pin, so a positive error means "
        "that the written value loads the driver more than the pin does.",
        "",
        "| Cell | Pin | Side state | Written rise (fF) | Written fall (fF) | Worst point | Into the pin (ps) "
        "| Into the capacitor (ps) | Error (ps) | Error (%) | Share of the limit |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case in run.cases:
        point = worst(run.points[case.label])
        lines.append(
            f"| {case.pin.cell} | {case.pin.pin} | {case.arc.when or 'none'} | {case.pin.rise * femto:.3f} "
            f"| {case.pin.fall * femto:.3f} | {point.slew:g} ns, {point.load:g} pF, pin {point.edge} "
            f"| {point.pin_delay * 1e12:.2f} | {point.plain_delay * 1e12:.2f} | {point.error * 1e12:+.2f} "
            f"| {100 * point.error / point.pin_delay:+.2f} | {point.share:.2f} |")
    return "\n".join(lines) + "\n"
