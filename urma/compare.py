"""Nominal comparison of each pair in the reference study's fixture"""

from __future__ import annotations

import math
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

from urma import arcs as arcmodel
from urma import fixture
from urma.corners import Corner
from urma.spice import Job, Progress, render, run_all

# the comparison's thresholds, as the reference study measures
DELAY_SHARE = 0.5
SLEW_SHARES = (0.2, 0.8)
# the first period settles the fixture; power is averaged over the rest, delays taken in the last
PERIODS = 3
SETTLE_PERIODS = 1
# the transient runs on half a period past the last, so that the last edge ends inside it
TAIL_SHARE = 0.5
MAX_STEP = 5e-12
# a delay of the last period must match the one before within this, or the fixture had not settled
SETTLED_PS = 0.1
# the output must sit within this share of VDD of its rail before each edge
LEVEL_SHARE = 0.01
QUANTITIES = ("dr", "df", "sr", "sf", "pr", "pf", "q", "lr", "lf")
EDGES = ("rise", "fall")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class ArcFigures:
    """One arc in the fixture: delay and output slew by output edge, in s, and the gate's power in W."""
    pin: str
    state: arcmodel.State
    sense: str
    delay: Mapping[str, float]
    slew: Mapping[str, float]
    power: float

    @property
    def label(self) -> str:
        return f"{self.pin} ({arcmodel.when_of(self.state)})" if self.state else self.pin


@dataclass(frozen=True)
class CellRun:
    cell: str
    corner: str
    arcs: tuple[ArcFigures, ...]
    cpu_seconds: float


@dataclass(frozen=True)
class Worst:
    value: float
    arc: ArcFigures
    edge: str


def check_arc(function: str, arc: arcmodel.Arc) -> None:
    """Fail unless the side state lets the pin move the output, with the arc's sense."""
    expr = arcmodel.parse_function(function)
    state = dict(arc.state)
    low = arcmodel.evaluate(expr, {**state, arc.related_pin: False})
    high = arcmodel.evaluate(expr, {**state, arc.related_pin: True})
    if low == high:
        raise CompareError(f"{arc.related_pin} does not move the output of {function!r} with "
                           f"{arcmodel.when_of(arc.state) if arc.state else 'no side input'}")
    if (arc.sense == "positive_unate") != high:
        raise CompareError(f"{arc.related_pin} with {arcmodel.when_of(arc.state)} is not {arc.sense} "
                           f"in {function!r}")


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def arc_block(gate: fixture.Gate, arc: arcmodel.Arc, index: int, vdd: float) -> str:
    """The control lines that toggle one pin and measure its arc."""
    after_rise = arc.output_edge_for_rising_input
    after_fall = _other(after_rise)
    low, high = (share * vdd for share in SLEW_SHARES)

    # slews run from the lower to the upper threshold on a rise, and back on a fall
    def span(edge: str) -> tuple[float, float]:
        return (low, high) if edge == "rise" else (high, low)

    (settle_rise_at, settle_fall_at), (rise_at, fall_at) = fixture.edge_times(PERIODS)[-2:]
    return render("compare_arc.sp", {
        "index": index,
        "pin": arc.related_pin,
        "state": arcmodel.when_of(arc.state) if arc.state else "no side input",
        "sources": fixture.set_sources(gate, arc.related_pin, dict(arc.state), PERIODS, vdd),
        "tstep": f"{MAX_STEP:.6e}",
        "tend": f"{(PERIODS + TAIL_SHARE) * fixture.PERIOD:.6e}",
        "tmax": f"{MAX_STEP:.6e}",
        "pin_node": fixture.node(arc.related_pin),
        "output": fixture.node(gate.output),
        "mid": f"{DELAY_SHARE * vdd:.6g}",
        "rise_at": f"{rise_at:.6e}",
        "fall_at": f"{fall_at:.6e}",
        "settle_rise_at": f"{settle_rise_at:.6e}",
        "settle_fall_at": f"{settle_fall_at:.6e}",
        "edge_after_rise": after_rise,
        "edge_after_fall": after_fall,
        "from_after_rise": f"{span(after_rise)[0]:.6g}",
        "to_after_rise": f"{span(after_rise)[1]:.6g}",
        "from_after_fall": f"{span(after_fall)[0]:.6g}",
        "to_after_fall": f"{span(after_fall)[1]:.6g}",
        "power_from": f"{SETTLE_PERIODS * fixture.PERIOD:.6e}",
        "power_to": f"{PERIODS * fixture.PERIOD:.6e}",
    })


def expected(count: int) -> list[str]:
    return [f"{quantity}_{index}" for index in range(count) for quantity in QUANTITIES]


def measured(values: Mapping[str, float], index: int, arc: arcmodel.Arc, vdd: float) -> ArcFigures:
    """One arc's figures from a deck's values; an output that did not switch fails."""
    def get(name: str) -> float:
        key = f"{name}_{index}"
        if key not in values:
            raise CompareError(f"no {key} in the deck's values")
        return values[key]

    # the output must start each edge at the rail that the sense gives
    after_rise = arc.output_edge_for_rising_input
    before_rise = vdd if after_rise == "fall" else 0.0
    for name, rail, edge in (("lr", before_rise, "rising"), ("lf", vdd - before_rise, "falling")):
        level = get(name)
        if abs(level - rail) > LEVEL_SHARE * vdd:
            raise CompareError(f"{arc.related_pin} with {arcmodel.when_of(arc.state) if arc.state else 'no side input'}"
                               f": the output is at {level:.4g} V before the {edge} input, not at {rail:.3g} V")

    delay = {after_rise: get("dr"), _other(after_rise): get("df")}
    slew = {after_rise: get("sr"), _other(after_rise): get("sf")}
    for name, edge in (("pr", after_rise), ("pf", _other(after_rise))):
        if abs(get(name) - delay[edge]) > SETTLED_PS * 1e-12:
            raise CompareError(f"{arc.related_pin}: the output {edge} delay moved from {get(name) * 1e12:.3f} ps to "
                               f"{delay[edge] * 1e12:.3f} ps between the last two periods, so the fixture had not "
                               f"settled")
    for kind, figures in (("delay", delay), ("slew", slew)):
        for edge, value in figures.items():
            if not value > 0:
                raise CompareError(f"{arc.related_pin}: output {edge} {kind} {value:.4g} s is not positive")

    # the supply delivers, so its current integral is negative
    window = (PERIODS - SETTLE_PERIODS) * fixture.PERIOD
    power = -vdd * get("q") / window
    if not power > 0:
        raise CompareError(f"{arc.related_pin}: the gate's supply gave {power:.4g} W over whole periods")
    return ArcFigures(arc.related_pin, arc.state, arc.sense, delay, slew, power)


# figures over the arcs

def worst(arcs: Sequence[ArcFigures], quantity: str) -> Worst:
    """The largest delay or slew over arcs and output edges, with the arc and edge that set it."""
    if quantity not in ("delay", "slew"):
        raise ValueError(f"no worst {quantity}")
    if not arcs:
        raise CompareError(f"no arcs to take the worst {quantity} of")
    found = None
    for arc in arcs:
        for edge in EDGES:
            value = getattr(arc, quantity)[edge]
            if found is None or value > found.value:
                found = Worst(value, arc, edge)
    return found


def mean_power(arcs: Sequence[ArcFigures]) -> float:
    if not arcs:
        raise CompareError("no arcs to average the power of")
    return sum(arc.power for arc in arcs) / len(arcs)


def largest_power(arcs: Sequence[ArcFigures]) -> ArcFigures:
    if not arcs:
        raise CompareError("no arcs to take the largest power of")
    return max(arcs, key=lambda arc: arc.power)


def increase(nand2: float | None, complex_: float | None, what: str = "figure") -> float:
    """Percentage increase of the NAND2-only figure over the complex gate's."""
    for name, value in (("complex", complex_), ("NAND2-only", nand2)):
        if value is None or not math.isfinite(value):
            raise CompareError(f"the {name} {what} is missing, so no increase can be given")
    if complex_ <= 0:
        raise CompareError(f"the complex {what} is {complex_:.4g}, so no increase can be given")
    return 100 * (nand2 - complex_) / complex_


# runs

def gate_arcs(gate: fixture.Gate, function: str) -> list[arcmodel.Arc]:
    """Every arc of the gate's function, pin by pin in port order."""
    found = arcmodel.arcs_of(function, gate.inputs, gate.output)
    return [arc for pin in gate.inputs for arc in found[pin]]


def cell_job(bench: fixture.Bench, cell: str, corner: Corner, work: Path,
             arcs: Sequence[arcmodel.Arc] | None = None) -> tuple[Job, list[arcmodel.Arc]]:
    """One deck that measures every arc of a gate in the fixture, or the arcs given."""
    gate, function = bench.gates[cell], bench.functions[cell]
    arcs = list(gate_arcs(gate, function) if arcs is None else arcs)
    for arc in arcs:
        check_arc(function, arc)
    control = "\n".join(arc_block(gate, arc, index, corner.vdd) for index, arc in enumerate(arcs))
    deck = fixture.deck(bench, gate, corner, "nominal comparison", control, PERIODS)
    name = f"{cell}.{corner.name}"
    return Job(name, deck, Path(work) / name, expected(len(arcs)), bench.spiceinit), arcs


def cell_run(job: Job, cell: str, corner: Corner, arcs: Sequence[arcmodel.Arc]) -> CellRun:
    try:
        figures = tuple(measured(job.result, index, arc, corner.vdd) for index, arc in enumerate(arcs))
    except CompareError as error:
        raise CompareError(f"{cell} at {corner.name}: {error}") from None
    return CellRun(cell, corner.name, figures, job.cpu_seconds)


def run_compare(cells: Sequence[str], corners: Sequence[Corner], build: Path, workers: int, root: Path,
                progress: Callable[[str], None] = print) -> list[CellRun]:
    start = time.perf_counter()
    folder = Path(build) / "compare"
    bench = fixture.prepare(cells, folder / "netlists", root)
    jobs = [(*cell_job(bench, cell, corner, folder / "work"), cell, corner) for corner in corners for cell in cells]

    total = sum(len(arcs) for _, arcs, *_ in jobs)
    workers = min(workers, len(jobs))
    progress(f"  fixture: {total} arcs of {len(cells)} cells at {len(corners)} corners in {len(jobs)} decks "
             f"on {workers} workers")
    done = Progress("  fixture", len(jobs), total, progress, unit="arcs")
    counts = {job.name: len(arcs) for job, arcs, *_ in jobs}
    run_all([job for job, *_ in jobs], workers, lambda job: done.deck_done(counts[job.name]))

    runs = [cell_run(job, cell, corner, arcs) for job, arcs, cell, corner in jobs]
    progress(f"  fixture: done in {time.perf_counter() - start:.0f} s")
    return runs


# report

def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def _uw(watts: float) -> str:
    return f"{watts * 1e6:.2f}"


def _edge(figure: Worst) -> str:
    return f"{figure.arc.label}, output {figure.edge}"


def pair_rows(complex_run: CellRun, nand2_run: CellRun) -> tuple[list[str], str]:
    """Two rows of figures and one row of increases for a pair at one corner."""
    rows = []
    figures = {}
    for run in (complex_run, nand2_run):
        delay, slew = worst(run.arcs, "delay"), worst(run.arcs, "slew")
        mean, largest = mean_power(run.arcs), largest_power(run.arcs)
        figures[run.cell] = (delay.value, slew.value, mean, largest.power)
        rows.append(f"| {run.cell} | {_ps(delay.value)} | {_edge(delay)} | {_ps(slew.value)} | {_edge(slew)} "
                    f"| {_uw(mean)} | {_uw(largest.power)} | {largest.label} |")
    names = ("worst delay", "worst output slew", "mean power", "largest power")
    rises = [increase(new, old, name) for name, new, old in
             zip(names, figures[nand2_run.cell], figures[complex_run.cell])]
    increases = (f"| {complex_run.cell} | {nand2_run.cell} | "
                 + " | ".join(f"{value:+.1f}" for value in rises) + " |")
    return rows, increases


def summary_lines(runs: Sequence[CellRun], pairs: Mapping[str, str], corners: Sequence[Corner]) -> list[str]:
    """The fixture's description, and both arrangements' figures with the increase per pair and corner."""
    found = {(run.cell, run.corner): run for run in runs}
    lines = [
        f"Each gate is driven by two {fixture.DRIVER} in series on every input and loads four {fixture.DRIVER} "
        f"in parallel, and the toggling input runs at {fixture.FREQUENCY / 1e6:.0f} MHz (the reference study, "
        f"section 5.1). Each source ramps from rail to rail in {fixture.SOURCE_RAMP * 1e12:.0f} ps. The gate has "
        f"its own supply, and only its power is given: the average over periods {SETTLE_PERIODS + 1} to {PERIODS} "
        f"with the pin toggling and the side state held, after a first period in which the fixture settles. "
        f"Delays run from the gate's own input pin to its output at {DELAY_SHARE * 100:.0f} % of the supply, and "
        f"output slews from {SLEW_SHARES[0] * 100:.0f} to {SLEW_SHARES[1] * 100:.0f} %, both measured in period "
        f"{PERIODS}, and each delay must match the period before within {SETTLED_PS:g} ps. Every arc of the "
        f"Liberty function (input pin and sensitising side state) is measured, the same list for both "
        f"arrangements of a pair, with a largest time step of {MAX_STEP * 1e12:.0f} ps.",
    ]
    for corner in corners:
        lines += ["", f"## {corner.name} ({corner.temp:g} C, {corner.vdd:g} V)", "",
                  "| Cell | Worst delay (ps) | Set by | Worst output slew (ps) | Set by | Mean power (uW) "
                  "| Largest power (uW) | Set by |",
                  "|---|---|---|---|---|---|---|---|"]
        increases = []
        for complex_cell, nand2_cell in pairs.items():
            try:
                complex_run, nand2_run = found[(complex_cell, corner.name)], found[(nand2_cell, corner.name)]
            except KeyError as error:
                raise CompareError(f"no run of {error.args[0][0]} at {corner.name}") from None
            rows, row = pair_rows(complex_run, nand2_run)
            lines += rows
            increases.append(row)
        lines += ["", "Increase of the NAND2-only arrangement over the complex gate (%):", "",
                  "| Complex | NAND2-only | Worst delay | Worst output slew | Mean power | Largest power |",
                  "|---|---|---|---|---|---|", *increases]
    return lines


def report(runs: Sequence[CellRun], pairs: Mapping[str, str], corners: Sequence[Corner], generator: str) -> str:
    lines = ["# Nominal comparison in the reference study's fixture", "", f"Generated by {generator}.", "",
             *summary_lines(runs, pairs, corners)]
    lines += ["", "## Every arc", "",
              "| Corner | Cell | Arc | Sense | Delay, output rise (ps) | Delay, output fall (ps) "
              "| Slew, output rise (ps) | Slew, output fall (ps) | Power (uW) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        for arc in run.arcs:
            lines.append(f"| {run.corner} | {run.cell} | {arc.label} | {arc.sense} | {_ps(arc.delay['rise'])} "
                         f"| {_ps(arc.delay['fall'])} | {_ps(arc.slew['rise'])} | {_ps(arc.slew['fall'])} "
                         f"| {_uw(arc.power)} |")
    cpu = sum(run.cpu_seconds for run in runs)
    lines += ["", f"{len(runs)} decks, {sum(len(run.arcs) for run in runs)} arcs, {cpu:.0f} CPU seconds of the "
                  "ngspice processes."]
    return "\n".join(lines) + "\n"
