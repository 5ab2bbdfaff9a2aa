"""Transistor thresholds"""

from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, Mapping, Sequence

import numpy as np

from urma import kit, output
from urma.corners import Corner
from urma.fixture import POLARITY
from urma.netlist import Device, NetlistError, build_netlists, parse_value, read_subckts
from urma.spice import Job, Progress, render, run_all

DRAIN_VOLTS = 0.05
STEP_VOLTS = 0.005
MIN_POINTS = 5
FIELDS = ("model", "w", "l", "ng", "vth", "psp_vth", "gate_at_max")


class VthError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Geometry:
    """A transistor by its model, width and length in m, and number of gate fingers."""
    model: str
    w: float
    l: float
    ng: int

    @property
    def label(self) -> str:
        return f"{self.model} {self.w * 1e6:.4g}/{self.l * 1e6:.4g} ng={self.ng}"

    @property
    def slug(self) -> str:
        return f"{self.model}_{self.w * 1e6:.4g}x{self.l * 1e6:.4g}_ng{self.ng}"


@dataclass(frozen=True)
class Extraction:
    vth: float
    gate_at_max: float
    current_at_max: float
    gm_max: float


@dataclass(frozen=True)
class Curve:
    """A sweep as magnitudes, so that a pFET's gate voltage and drain current rise as an nFET's do."""
    gate: np.ndarray
    current: np.ndarray
    psp_vth: float


@dataclass(frozen=True)
class Threshold:
    corner: str
    geometry: Geometry
    vth: float
    psp_vth: float
    gate_at_max: float


def polarity(model: str) -> str:
    try:
        return POLARITY[model.lower()]
    except KeyError:
        raise VthError(f"model {model} is not {' or '.join(POLARITY)}") from None


def _length(value: float) -> float:
    """A length as the shortest decimal, so that 740.00n and 0.74u give one geometry."""
    return float(f"{value:.9g}")


def _geometry(model: str, w: float, l: float, ng: float, what: str) -> Geometry:
    polarity(model)
    for name, value in (("w", w), ("l", l), ("ng", ng)):
        if not (math.isfinite(value) and value > 0):
            raise VthError(f"{what}: {name} {value:g} is not a positive number")
    if not float(ng).is_integer():
        raise VthError(f"{what}: ng {ng:g} is not a whole number")
    return Geometry(model.lower(), _length(w), _length(l), int(ng))


def geometry_of(device: Device) -> Geometry:
    params = {key.lower(): value for key, value in device.params.items()}
    try:
        polarity(device.model)
    except VthError as error:
        raise VthError(f"{device.name}: {error}") from None
    sizes = {}
    for name in ("w", "l", "ng"):
        if name not in params:
            raise VthError(f"{device.name} has no {name}")
        sizes[name] = parse_value(params[name])
        if sizes[name] is None:
            raise VthError(f"{device.name}: {name}={params[name]} is not a number")
    return _geometry(device.model, sizes["w"], sizes["l"], sizes["ng"], device.name)


def geometries(netlist_paths: Iterable[str | Path]) -> list[Geometry]:
    """Every geometry of the transistors in flat netlists, each once."""
    found = set()
    for path in netlist_paths:
        try:
            subckts = read_subckts(Path(path))
        except NetlistError as error:
            raise VthError(str(error)) from None
        for subckt in subckts.values():
            # an instance would hide its transistors, or be a model of no known kind
            if subckt.instances:
                instance = subckt.instances[0]
                raise VthError(f"{Path(path).name}: {subckt.name} is not flat, {instance.name} places "
                               f"{instance.subckt}, which is not {' or '.join(POLARITY)}")
            found.update(geometry_of(device) for device in subckt.devices)
    if not found:
        raise VthError("the netlists hold no transistor")
    return sorted(found)


def extract(gate_volts: Sequence[float], drain_amps: Sequence[float], drain_volts: float) -> Extraction:
    """The threshold of one curve by linear extrapolation at maximum transconductance."""
    gate = np.asarray(gate_volts, dtype=float)
    current = np.asarray(drain_amps, dtype=float)
    if gate.ndim != 1 or current.ndim != 1 or len(gate) != len(current):
        raise VthError(f"the curve has {gate.size} gate voltages and {current.size} drain currents")
    if len(gate) < MIN_POINTS:
        raise VthError(f"the curve has {len(gate)} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise VthError("the curve holds a value that is not a finite number")
    if not np.all(np.diff(gate) > 0):
        raise VthError("the gate voltages do not rise from point to point")
    if not (math.isfinite(drain_volts) and drain_volts > 0):
        raise VthError(f"the drain voltage {drain_volts:g} V is not positive")

    # find the maximum transconductance inside the sweep
    if np.ptp(current) == 0:
        raise VthError("the drain current does not change over the sweep, so gm has no maximum")
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    if peak in (0, len(gm) - 1):
        end = "first" if peak == 0 else "last"
        raise VthError(f"gm is largest at the {end} point ({gate[peak]:.4g} V), so the sweep holds no maximum of gm")
    if not gm[peak] > 0:
        raise VthError(f"the largest gm is {gm[peak]:.4g} S, not positive")
    if not current[peak] > 0:
        raise VthError(f"the drain current at the largest gm is {current[peak]:.4g} A, not positive")

    # extrapolate the tangent to zero current, less half the drain voltage (the ELR method)
    intercept = gate[peak] - current[peak] / gm[peak]
    if intercept < gate[0]:
        raise VthError(f"the tangent at the largest gm meets zero current at {intercept:.4g} V, below the sweep")
    vth = intercept - drain_volts / 2
    return Extraction(float(vth), float(gate[peak]), float(current[peak]), float(gm[peak]))


# runs

def sweep_points(corner: Corner) -> int:
    steps = corner.vdd / STEP_VOLTS
    if abs(steps - round(steps)) > 1e-6:
        raise VthError(f"{corner.name}: the supply {corner.vdd:g} V is no whole number of {STEP_VOLTS * 1e3:g} mV "
                       "steps")
    return round(steps) + 1


def expected(corner: Corner) -> list[str]:
    count = sweep_points(corner)
    return ["psp_vth", "points", *(f"{name}_{index}" for index in range(count) for name in ("gate", "drain"))]


def curve_job(geometry: Geometry, corner: Corner, work: Path, spiceinit: Path) -> Job:
    """One deck that sweeps one transistor's gate at one corner."""
    sign = 1 if polarity(geometry.model) == "n" else -1
    deck = render("vth.sp", {
        "geometry": geometry.label,
        "corner": corner.name,
        "models": corner.models,
        "temp": f"{corner.temp:g}",
        "model": geometry.model,
        "w": f"{geometry.w * 1e6:.6g}u",
        "l": f"{geometry.l * 1e6:.6g}u",
        "ng": geometry.ng,
        "drain": f"{sign * DRAIN_VOLTS:g}",
        "stop": f"{sign * corner.vdd:g}",
        "step": f"{sign * STEP_VOLTS:g}",
    })
    name = f"{corner.name}.{geometry.slug}"
    return Job(name, deck, Path(work) / name, expected(corner), spiceinit)


def read_curve(values: Mapping[str, float], geometry: Geometry, corner: Corner) -> Curve:
    """A deck's sweep as magnitudes; a point missing or left over fails."""
    count = sweep_points(corner)
    missing = [name for name in expected(corner) if name not in values]
    if missing:
        raise VthError(f"{geometry.label} at {corner.name}: no {missing[0]} in the deck's values")
    if values["points"] != count:
        raise VthError(f"{geometry.label} at {corner.name}: the sweep has {values['points']:g} points, "
                       f"not {count}")

    # turn a pFET's sweep positive; ngspice gives a source's current into its positive end
    sign = 1.0 if polarity(geometry.model) == "n" else -1.0
    gate = np.array([sign * values[f"gate_{index}"] for index in range(count)])
    current = np.array([-sign * values[f"drain_{index}"] for index in range(count)])
    return Curve(gate, current, values["psp_vth"])


def measured(curve: Curve, geometry: Geometry, corner: Corner) -> Threshold:
    try:
        found = extract(curve.gate, curve.current, DRAIN_VOLTS)
    except VthError as error:
        raise VthError(f"{geometry.label} at {corner.name}: {error}") from None
    if not found.vth > 0:
        raise VthError(f"{geometry.label} at {corner.name}: the threshold {found.vth:.4g} V is not positive")
    return Threshold(corner.name, geometry, found.vth, curve.psp_vth, found.gate_at_max)


def run_vth(cells: Sequence[str], corners: Sequence[Corner], build: Path, workers: int, root: Path,
            progress: Callable[[str], None] = print) -> list[Threshold]:
    if not cells or not corners:
        raise VthError(f"nothing to run ({len(cells)} cells, {len(corners)} corners)")
    start = time.perf_counter()
    folder = Path(build) / "vth"
    paths = kit.kit_paths()
    netlists = build_netlists(list(dict.fromkeys(cells)), Path(root) / "cells", paths.spice, folder / "netlists")
    found = geometries(netlists.values())
    plan = [(geometry, corner) for corner in corners for geometry in found]
    jobs = [curve_job(geometry, corner, folder / "work", paths.spiceinit) for geometry, corner in plan]

    workers = min(workers, len(jobs))
    progress(f"  vth: {len(found)} geometries of {len(cells)} cells at {len(corners)} corners in {len(jobs)} decks "
             f"on {workers} workers")
    done = Progress("  vth", len(jobs), len(jobs), progress, unit="curves")
    run_all(jobs, workers, lambda job: done.deck_done(1))

    thresholds = [measured(read_curve(job.result, geometry, corner), geometry, corner)
                  for job, (geometry, corner) in zip(jobs, plan)]
    progress(f"  vth: done in {time.perf_counter() - start:.0f} s")
    return thresholds


# files

def threshold_path(build: Path, corner_name: str) -> Path:
    return Path(build) / "vth" / f"{corner_name}.json"


def write_thresholds(thresholds: Sequence[Threshold], build: Path, generator: str) -> list[Path]:
    """One file per corner, every geometry once."""
    by_corner: dict[str, dict[Geometry, Threshold]] = {}
    for threshold in thresholds:
        found = by_corner.setdefault(threshold.corner, {})
        if threshold.geometry in found:
            raise VthError(f"{threshold.geometry.label} has two thresholds at {threshold.corner}")
        found[threshold.geometry] = threshold
    if not by_corner:
        raise VthError("no thresholds to write")

    written = []
    for corner_name, found in by_corner.items():
        records = [{"model": geometry.model, "w": geometry.w, "l": geometry.l, "ng": geometry.ng,
                    "vth": threshold.vth, "psp_vth": threshold.psp_vth, "gate_at_max": threshold.gate_at_max}
                   for geometry, threshold in sorted(found.items())]
        data = {"generator": generator, "corner": corner_name, "drain_volts": DRAIN_VOLTS, "step_volts": STEP_VOLTS,
                "thresholds": records}
        written.append(output.write_text(threshold_path(build, corner_name), json.dumps(data, indent=1) + "\n"))
    return written


def _record(record: object, path: Path, corner_name: str) -> Threshold:
    if not isinstance(record, dict):
        raise VthError(f"{path}: a threshold is {record!r}, not a record")
    missing = [name for name in FIELDS if name not in record]
    if missing:
        raise VthError(f"{path}: a threshold has no {', '.join(missing)}")
    numbers = {}
    for name in FIELDS[1:]:
        value = record[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise VthError(f"{path}: {name} {value!r} is not a number")
        numbers[name] = float(value)
    if not isinstance(record["model"], str):
        raise VthError(f"{path}: model {record['model']!r} is not a name")
    try:
        geometry = _geometry(record["model"], numbers["w"], numbers["l"], numbers["ng"], "a threshold")
    except VthError as error:
        raise VthError(f"{path}: {error}") from None
    return Threshold(corner_name, geometry, numbers["vth"], numbers["psp_vth"], numbers["gate_at_max"])


def read_thresholds(build: Path, corner_name: str) -> dict[Geometry, Threshold]:
    path = threshold_path(build, corner_name)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise VthError(f"cannot read {path}: {error.strerror} (run urma vth first)") from None
    except json.JSONDecodeError as error:
        raise VthError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise VthError(f"{path} holds no thresholds")
    missing = [key for key in ("corner", "thresholds") if key not in data]
    if missing:
        raise VthError(f"{path} has no {', '.join(missing)}")
    if data["corner"] != corner_name:
        raise VthError(f"{path} holds the corner {data['corner']!r}, not {corner_name}")
    if not isinstance(data["thresholds"], list) or not data["thresholds"]:
        raise VthError(f"{path} holds no thresholds")

    found: dict[Geometry, Threshold] = {}
    for record in data["thresholds"]:
        threshold = _record(record, path, corner_name)
        if threshold.geometry in found:
            raise VthError(f"{path}: {threshold.geometry.label} is given twice")
        found[threshold.geometry] = threshold
    return found


def threshold_of(thresholds: Mapping[Geometry, Threshold], device: Device) -> Threshold:
    geometry = geometry_of(device)
    if geometry not in thresholds:
        raise VthError(f"{device.name}: no threshold of {geometry.label} among {len(thresholds)} geometries")
    return thresholds[geometry]


# report

def report(thresholds: Sequence[Threshold], generator: str) -> str:
    if not thresholds:
        raise VthError("no thresholds to report")
    lines = ["# Transistor thresholds", "", f"Generated by {generator}.", "",
             f"Each transistor geometry of the cells' flat netlists is swept alone, source and bulk at ground and "
             f"the drain at {DRAIN_VOLTS * 1e3:g} mV, with the gate from 0 V to the corner's supply in "
             f"{STEP_VOLTS * 1e3:g} mV steps. A pFET's gate and drain go negative, and its threshold is given as a "
             f"magnitude. The threshold is where the tangent at the largest transconductance (gm = dId/dVg by "
             f"central differences) meets zero current, less half the drain voltage (the ELR method). The PSP vth "
             f"is the model's own threshold at the operating point with the gate at 0 V, given for information "
             f"only. The variability report gives the sigma that it applies to each device."]
    for corner_name in dict.fromkeys(threshold.corner for threshold in thresholds):
        lines += ["", f"## {corner_name}", "",
                  "| Geometry (um) | Threshold (V) | PSP vth (V), for information | Gate at largest gm (V) |",
                  "|---|---|---|---|"]
        for threshold in sorted((item for item in thresholds if item.corner == corner_name),
                                key=lambda item: item.geometry):
            lines.append(f"| {threshold.geometry.label} | {threshold.vth:.4f} | {threshold.psp_vth:.4f} "
                         f"| {threshold.gate_at_max:.3f} |")
    return "\n".join(lines) + "\n"
