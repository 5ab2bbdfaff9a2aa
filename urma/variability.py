"""Threshold variability in the reference study's fixture"""

from __future__ import annotations

import csv
import math
import time
import zlib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping, Sequence

import numpy as np

from urma import arcs as arcmodel
from urma import compare, fixture, output
from urma.corners import Corner
from urma.spice import Job, Progress, run_all

# three sigma is 3 % of the device's own extracted threshold
SIGMA_SHARE = 0.01
# the two fixed seeds; the first seed's stream also gives the main run
SEEDS = (2018, 6006)
SEED_SAMPLES = 200
# an arc is measured in a filtered run when its nominal delay lies within this share of the worst arc's
NEAR_SHARE = 0.05
SAMPLES_PER_DECK = 10
NOMINAL = "n"


class VariabilityError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    """One set of samples that the report gives figures of: a seed's first samples, on some arcs."""
    name: str
    cell: str
    corner: str
    seed: int
    count: int
    arcs: tuple[int, ...]


@dataclass
class CellCase:
    """What the runs of one gate at one corner share."""
    cell: str
    corner: Corner
    gate: fixture.Gate
    offsets: tuple[fixture.Offset, ...]
    thresholds: np.ndarray
    sigmas: np.ndarray
    arcs: list[arcmodel.Arc]
    nominal: list[compare.ArcFigures] = field(default_factory=list)


@dataclass
class VariabilityRun:
    cases: dict[tuple[str, str], CellCase]
    plans: list[Plan]
    shifts: dict[tuple[str, str, int], np.ndarray]
    figures: dict[tuple[str, str, int, int], dict[int, compare.ArcFigures]]
    decks: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0
    peak_kb: int = 0
    seconds: float = 0.0

    def arc_figures(self, plan: Plan) -> list[dict[int, compare.ArcFigures]]:
        """Each sample's figures of the plan's arcs, in sample order."""
        found = []
        for sample in range(plan.count):
            measured = self.figures.get((plan.cell, plan.corner, plan.seed, sample))
            if measured is None or any(arc not in measured for arc in plan.arcs):
                raise VariabilityError(f"{plan.name}: sample {sample} of {plan.cell} at {plan.corner} was not "
                                       f"measured on every arc of the plan")
            found.append({arc: measured[arc] for arc in plan.arcs})
        return found

    def plan_shifts(self, plan: Plan) -> np.ndarray:
        return self.shifts[(plan.cell, plan.corner, plan.seed)][:plan.count]


# shifts

def shift_sigmas(offsets: Sequence[fixture.Offset], thresholds: Sequence[float]) -> np.ndarray:
    """The sigma of each device's threshold shift, in V."""
    if len(offsets) != len(thresholds):
        raise VariabilityError(f"{len(thresholds)} thresholds for {len(offsets)} devices")
    values = np.asarray(thresholds, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise VariabilityError(f"a threshold is not a positive number: {list(values)}")
    return SIGMA_SHARE * values


def stream(cell: str, corner: str, seed: int) -> np.random.Generator:
    """One PCG64 stream per gate, corner and seed, so that a run's samples never depend on another run."""
    key = zlib.crc32(f"{cell}/{corner}".encode())
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence([seed, key])))


def draw(cell: str, corner: str, seed: int, count: int, sigmas: np.ndarray) -> np.ndarray:
    """The first count samples of a stream, one row a sample and one column a device, in V.

    Row k is the same whatever the count, so a shorter run is the start of a longer one."""
    if count < 1:
        raise VariabilityError(f"{cell} at {corner}: {count} samples")
    return stream(cell, corner, seed).standard_normal((count, len(sigmas))) * np.asarray(sigmas)[None, :]


def write_shifts(path: Path, offsets: Sequence[fixture.Offset], shifts: np.ndarray, generator: str) -> Path:
    def write(partial: Path) -> None:
        with partial.open("w", newline="") as stream_file:
            stream_file.write(f"# threshold shifts in V, drawn by {generator}; generated file\n")
            writer = csv.writer(stream_file)
            writer.writerow(["sample", *(offset.device for offset in offsets)])
            for index, row in enumerate(shifts):
                writer.writerow([index, *(f"{value:.9e}" for value in row)])
    return output.write_whole(path, write)


def read_shifts(path: Path, devices: Sequence[str]) -> np.ndarray:
    """Shifts written by write_shifts; a missing file, another device list or a garbled row fails."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise VariabilityError(f"cannot read the shifts {path}: {error.strerror}") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != ["sample", *devices]:
        raise VariabilityError(f"{path}: the header is not sample and the devices {' '.join(devices)}")
    values = []
    for number, row in enumerate(rows[1:]):
        try:
            if int(row[0]) != number or len(row) != len(devices) + 1:
                raise ValueError
            numbers = [float(text) for text in row[1:]]
            if not all(math.isfinite(number) for number in numbers):
                raise ValueError
            values.append(numbers)
        except (ValueError, IndexError):
            raise VariabilityError(f"{path}: row {number + 2} is not sample {number} with "
                                   f"{len(devices)} shifts") from None
    if not values:
        raise VariabilityError(f"{path}: no sample")
    return np.array(values)


# arcs

def near_arcs(nominal: Sequence[compare.ArcFigures], share: float = NEAR_SHARE) -> tuple[int, ...]:
    """The arcs whose larger nominal delay lies within share of the worst arc's."""
    if not nominal:
        raise VariabilityError("no nominal arcs to choose from")
    worst = compare.worst(nominal, "delay").value
    return tuple(index for index, arc in enumerate(nominal) if max(arc.delay.values()) >= (1 - share) * worst)


def tag(sample: int | str, arc: int) -> str:
    return f"s{sample}_a{arc}"


def sample_block(case: CellCase, sample: int | str, shifts: Sequence[float], arcs: Sequence[int]) -> str:
    """Set every source for one sample, then measure its arcs, each in its own transient."""
    lines = [f"* sample {sample}"]
    lines += [offset.alter(shift) for offset, shift in zip(case.offsets, shifts, strict=True)]
    lines += [compare.arc_block(case.gate, case.arcs[arc], tag(sample, arc), case.corner.vdd) for arc in arcs]
    return "\n".join(lines)


def sample_job(case: CellCase, bench: fixture.Bench, name: str, samples: Sequence[tuple[int | str, Sequence[float],
               Sequence[int]]], work: Path) -> Job:
    """One deck that runs samples one after another, each with every source changed in place."""
    control = "\n".join(sample_block(case, sample, shifts, arcs) for sample, shifts, arcs in samples)
    deck = fixture.deck(bench, case.gate, case.corner, "threshold variability", control, compare.PERIODS)
    expect = [f"{quantity}_{tag(sample, arc)}" for sample, _, arcs in samples for arc in arcs
              for quantity in compare.QUANTITIES]
    return Job(name, deck, Path(work) / name, expect, bench.spiceinit)


def read_sample(job: Job, case: CellCase, sample: int | str, arcs: Sequence[int]) -> dict[int, compare.ArcFigures]:
    found = {}
    for arc in arcs:
        try:
            found[arc] = compare.measured(job.result, tag(sample, arc), case.arcs[arc], case.corner.vdd)
        except compare.CompareError as error:
            raise VariabilityError(f"{case.cell} at {case.corner.name}, sample {sample}: {error}") from None
    return found


# runs

def prepare_cases(cells: Sequence[str], corners: Sequence[Corner], build: Path, root: Path,
                  thresholds: Callable[[str, fixture.Offset], float]) -> tuple[fixture.Bench, dict]:
    """Flatten the gates, give them their sources and take each device's sigma from its threshold."""
    folder = Path(build) / "variability" / "netlists"
    bench = fixture.prepare(cells, folder, root)
    cases = {}
    for cell in cells:
        gate, offsets = fixture.offset_gate(bench.gates[cell], folder)
        arcs = compare.gate_arcs(gate, bench.functions[cell])
        for arc in arcs:
            compare.check_arc(bench.functions[cell], arc)
        for corner in corners:
            values = np.array([thresholds(corner.name, offset) for offset in offsets])
            cases[(cell, corner.name)] = CellCase(cell, corner, gate, offsets, values, shift_sigmas(offsets, values),
                                                  arcs)
    return bench, cases


def make_plans(cases: Mapping[tuple[str, str], CellCase], samples: int, every_arc: bool,
               seeded: Sequence[str]) -> list[Plan]:
    """The main run of each gate, and the two seeds of the gates named."""
    plans = []
    for (cell, corner), case in cases.items():
        near = near_arcs(case.nominal)
        every = tuple(range(len(case.arcs)))
        plans.append(Plan(f"{samples} samples", cell, corner, SEEDS[0], samples, every if every_arc else near))
        if cell in seeded:
            for number, seed in enumerate(SEEDS, 1):
                plans.append(Plan(f"seed {number}", cell, corner, seed, SEED_SAMPLES, near))
    return plans


def _chunks(items: Sequence, size: int) -> list[Sequence]:
    return [items[start:start + size] for start in range(0, len(items), size)]


def run_variability(cells: Sequence[str], corners: Sequence[Corner], build: Path, workers: int, root: Path,
                    samples: int, every_arc: bool, seeded: Sequence[str],
                    thresholds: Callable[[str, fixture.Offset], float], generator: str,
                    progress: Callable[[str], None] = print) -> VariabilityRun:
    start = time.perf_counter()
    for cell in seeded:
        if cell not in cells:
            raise VariabilityError(f"{cell} has seeds but is not a cell of the run")
    bench, cases = prepare_cases(cells, corners, build, root, thresholds)
    folder = Path(build) / "variability"
    work = folder / "work"
    run = VariabilityRun(cases, [], {}, {})

    def finish(jobs: Sequence[Job]) -> None:
        run.decks += len(jobs)
        run.cpu_seconds += sum(job.cpu_seconds for job in jobs)
        run.peak_kb = max([run.peak_kb, *(job.peak_kb for job in jobs)])

    # the nominal arcs with every source at 0 V, which choose the arcs of a filtered run
    nominal_jobs = {key: sample_job(case, bench, f"{case.cell}.{case.corner.name}.nominal",
                                    [(NOMINAL, np.zeros(len(case.offsets)), range(len(case.arcs)))], work)
                    for key, case in cases.items()}
    counts = {job.name: len(cases[key].arcs) for key, job in nominal_jobs.items()}
    progress(f"  nominal: {len(nominal_jobs)} decks, every arc of {len(cells)} cells at {len(corners)} corners")
    done = Progress("  nominal", len(nominal_jobs), sum(counts.values()), progress, unit="transients")
    run_all(list(nominal_jobs.values()), min(workers, len(nominal_jobs)), lambda job: done.deck_done(counts[job.name]))
    for key, job in nominal_jobs.items():
        case = cases[key]
        measured = read_sample(job, case, NOMINAL, range(len(case.arcs)))
        case.nominal = [measured[index] for index in range(len(case.arcs))]
        run.transients += len(case.arcs)
    finish(list(nominal_jobs.values()))

    # the samples that the plans need, each measured once on the union of its plans' arcs
    run.plans = make_plans(cases, samples, every_arc, seeded)
    needed: dict[tuple[str, str, int], dict[int, set[int]]] = {}
    for plan in run.plans:
        wanted = needed.setdefault((plan.cell, plan.corner, plan.seed), {})
        for sample in range(plan.count):
            wanted.setdefault(sample, set()).update(plan.arcs)

    jobs, contents = [], {}
    for (cell, corner, seed), wanted in needed.items():
        case = cases[(cell, corner)]
        count = max(wanted) + 1
        shifts = draw(cell, corner, seed, count, case.sigmas)
        run.shifts[(cell, corner, seed)] = shifts
        write_shifts(folder / corner / f"{cell}.seed{seed}.csv", case.offsets, shifts, generator)
        for chunk in _chunks(sorted(wanted), SAMPLES_PER_DECK):
            name = f"{cell}.{corner}.seed{seed}.{chunk[0]}"
            entries = [(sample, shifts[sample], sorted(wanted[sample])) for sample in chunk]
            jobs.append(sample_job(case, bench, name, entries, work))
            contents[name] = (case, seed, entries)

    # count progress in transients, because a sample of every arc costs several of a filtered one
    total = sum(len(entries) for _, _, entries in contents.values())
    transients = {name: sum(len(arcs) for _, _, arcs in entries) for name, (_, _, entries) in contents.items()}
    workers = min(workers, len(jobs))
    progress(f"  samples: {total} samples in {len(jobs)} decks ({sum(transients.values())} transients) on "
             f"{workers} workers")
    done = Progress("  samples", len(jobs), sum(transients.values()), progress, unit="transients")
    run_all(jobs, workers, lambda job: done.deck_done(transients[job.name]))

    for job in jobs:
        case, seed, entries = contents[job.name]
        for sample, _, arcs in entries:
            run.figures[(case.cell, case.corner.name, seed, sample)] = read_sample(job, case, sample, arcs)
    run.transients += sum(transients.values())
    finish(jobs)
    run.seconds = time.perf_counter() - start
    progress(f"  variability: done in {run.seconds:.0f} s, {run.cpu_seconds:.0f} CPU s of ngspice")
    return run


if __name__ == "__main__":
    import sys

    from urma.variability_check import main

    sys.exit(main())
