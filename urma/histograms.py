"""Error histograms per arc class"""

from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

from urma.liberty import SENSES
from urma.release import ARC, KINDS, CellTiming, ReleaseError, read_reference, read_timing

SOURCES = ("ngspice", "kit")
LIBRARIES = ("urma_complex", "urma_nand2")
TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
UNTIMED = ("leakage", "energy")
ITEM = re.compile(r"(\w+)/(\w+)/(delay|slew)/([^/]+)/(rise|fall)(/between)?")
PLOT = re.compile(rf"\w+_({'|'.join(SOURCES)})_({'|'.join(KINDS)})_({'|'.join(SENSES)})\.png")

# Bin edges in % are fixed per source, so that the plots of one source can be laid side by side.
# An error beyond them is drawn in the end bin and counted in the plot's note.
EDGES = {"ngspice": np.linspace(-5, 5, 41), "kit": np.linspace(-50, 50, 41)}


class HistogramError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    source: str
    cell: str
    arc: str
    table: str
    error_pct: float


@dataclass(frozen=True)
class ClassError:
    corner: str
    source: str
    table: str
    sense: str
    errors: tuple[float, ...]

    @property
    def median_pct(self) -> float:
        return float(np.median(np.abs(self.errors)))

    @property
    def percentile_90_pct(self) -> float:
        return float(np.percentile(np.abs(self.errors), 90))

    @property
    def largest_pct(self) -> float:
        """The signed error of largest magnitude, the positive one where two tie."""
        return max(self.errors, key=lambda error: (abs(error), error))


# Sign-off's report

def _positive(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def read_checks(folder: Path) -> tuple[Path, dict]:
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise HistogramError(f"cannot read sign-off's report {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise HistogramError(f"{path} is not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise HistogramError(f"{path} has no checks")
    return path, checks


def check_items(path: Path, checks: dict, name: str) -> list[dict]:
    section = checks.get(name)
    if not isinstance(section, dict) or not isinstance(section.get("items"), list):
        raise HistogramError(f"{path} has no checks/{name} section with items")
    for item in section["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise HistogramError(f"{path}: checks/{name} holds an item without a name: {item!r}")
    return section["items"]


def ngspice_points(path: Path, items: Iterable[dict]) -> list[Point]:
    """The error of every delay and slew item of the arcs check against its slowest side state."""
    points = []
    for item in items:
        name = item["name"]
        parts = name.split("/")
        if len(parts) < 4:
            raise HistogramError(f"{path}: arcs item {name} is not CELL/CORNER/KIND/...")
        kind = parts[2]
        if kind not in ("delay", "slew", *UNTIMED):
            raise HistogramError(f"{path}: arcs item {name}: kind {kind!r} is not one of delay, slew, "
                                 f"{', '.join(UNTIMED)}")
        if kind in UNTIMED:
            if "table_ps" in item:
                raise HistogramError(f"{path}: arcs item {name} is a {kind} item with a table_ps")
            continue

        # check the name and both numbers
        match = ITEM.fullmatch(name)
        if match is None or ARC.fullmatch(match[4]) is None:
            raise HistogramError(f"{path}: arcs item {name} is not "
                                 f"CELL/CORNER/{kind}/PIN-OUTPUT[@WHEN]/rise|fall[/between]")
        table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
        if not _positive(table):
            raise HistogramError(f"{path}: arcs item {name}: table_ps {table!r} is not a positive number")
        if not (isinstance(ngspice, list) and len(ngspice) == 2 and all(_positive(value) for value in ngspice)):
            raise HistogramError(f"{path}: arcs item {name}: ngspice_ps {ngspice!r} is not two positive numbers")
        if ngspice[0] > ngspice[1]:
            raise HistogramError(f"{path}: arcs item {name}: ngspice_ps {ngspice!r} is not [least, largest]")

        # compare with the slowest side state, which our table must hold
        cell, corner, kind, arc, edge = match.groups()[:5]
        points.append(Point(corner, "ngspice", cell, arc, TABLES[kind, edge],
                            100 * (table - ngspice[1]) / ngspice[1]))
    if not points:
        raise HistogramError(f"{path}: checks/arcs holds no delay or slew item")
    return points


def kit_corners(path: Path, items: Iterable[dict]) -> list[str]:
    """The corners that sign-off compared with the kit, from item names such as tt_1p20V_27C/plain."""
    corners = []
    for item in items:
        parts = item["name"].split("/")
        if len(parts) != 2 or re.fullmatch(r"\w+", parts[0]) is None or not parts[1]:
            raise HistogramError(f"{path}: reference item {item['name']} is not CORNER/KIND")
        if parts[0] not in corners:
            corners.append(parts[0])
    return corners


def kit_points(folder: Path, corners: Iterable[str]) -> list[Point]:
    """The error of every entry of sign-off's reference table of each corner against the kit's."""
    points = []
    for corner in corners:
        try:
            entries = read_reference(Path(folder) / "models" / f"reference.{corner}.csv")
        except ReleaseError as error:
            raise HistogramError(str(error)) from error
        points += [Point(corner, "kit", entry.cell, entry.arc, entry.table,
                         100 * (entry.own_ps - entry.kit_ps) / entry.kit_ps) for entry in entries]
    return points


# Timing senses from our Liberty

class Senses:
    """The timing sense of an arc of our libraries, each corner's read once."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.cells: dict[str, dict[str, CellTiming]] = {}
        self.found: dict[tuple[str, str, str], str] = {}

    def library(self, corner: str) -> dict[str, CellTiming]:
        if corner in self.cells:
            return self.cells[corner]
        cells: dict[str, CellTiming] = {}
        for prefix in LIBRARIES:
            path = self.folder / corner / f"{prefix}_{corner}.lib"
            try:
                timing = read_timing(path, None)[1]
            except ReleaseError as error:
                raise HistogramError(str(error)) from error
            twice = sorted(set(cells) & set(timing))
            if twice:
                raise HistogramError(f"{path}: {', '.join(twice)} also in another library at {corner}")
            cells.update(timing)
        self.cells[corner] = cells
        return cells

    def sense(self, corner: str, cell: str, arc: str) -> str:
        from urma.arcs import FunctionError, evaluate, input_states, parse_function

        if (corner, cell, arc) in self.found:
            return self.found[corner, cell, arc]
        timing = self.library(corner).get(cell)
        if timing is None:
            raise HistogramError(f"no library at {corner} holds {cell}")
        match = ARC.fullmatch(arc)
        if match is None:
            raise HistogramError(f"{cell}: arc {arc!r} is not PIN-OUTPUT or PIN-OUTPUT@WHEN")
        pin, output, when = match.groups()
        if output != timing.output:
            raise HistogramError(f"{cell} at {corner}: arc {arc} ends on {output}, not on {timing.output}")

        # match a when by its truth table over the inputs, not by its spelling
        groups = [group for group in timing.pins.get(pin, []) if (group.when is None) == (when is None)]
        if when is not None:
            try:
                wanted = parse_function(when)
                states = [dict(state) for state in input_states(timing.inputs)]
                truth = [evaluate(wanted, state) for state in states]
                groups = [group for group in groups
                          if [evaluate(parse_function(group.when), state) for state in states] == truth]
            except FunctionError as error:
                raise HistogramError(f"{cell} at {corner}: arc {arc}: {error}") from None
        if len(groups) != 1:
            state = f"when {when}" if when else "without when"
            raise HistogramError(f"{cell} at {corner}: {len(groups)} timing groups of {pin} {state}, not one")
        self.found[corner, cell, arc] = groups[0].sense
        return groups[0].sense


def classes(points: Iterable[Point], senses: Senses) -> list[ClassError]:
    """The points grouped by corner, source, table kind and timing sense, in that order."""
    grouped: dict[tuple[str, str, str, str], list[float]] = {}
    for point in points:
        sense = senses.sense(point.corner, point.cell, point.arc)
        grouped.setdefault((point.corner, point.source, point.table, sense), []).append(point.error_pct)

    def order(key: tuple[str, str, str, str]) -> tuple:
        corner, source, table, sense = key
        return corner, SOURCES.index(source), KINDS.index(table), SENSES.index(sense)

    return [ClassError(*key, tuple(sorted(grouped[key]))) for key in sorted(grouped, key=order)]


# Table and plots

def table_lines(found: Sequence[ClassError], corners: Sequence[str] | None = None) -> list[str]:
    """A Markdown table of the error per arc class, for every corner or the ones named."""
    missing = sorted(set(corners or []) - {item.corner for item in found})
    if missing:
        raise HistogramError(f"no error of sign-off's at {', '.join(missing)}")
    lines = [
        "The error of a table entry is 100 * (ours - reference) / reference, where the reference is the "
        "slowest side state that the arc's `when` allows in sign-off's ngspice run (ngspice, at grid and "
        "between points) or the kit's entry at the same index (kit).",
        "Median, 90th percentile and largest are of the magnitude, and the last column gives the largest "
        "with its sign.",
        "",
        "| Corner | Source | Table | Sense | Entries | Median (%) | 90th percentile (%) | Largest (%) "
        "| Signed at largest (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in found:
        if corners is not None and item.corner not in corners:
            continue
        lines.append(f"| {item.corner} | {item.source} | {item.table} | {item.sense} | {len(item.errors)} "
                     f"| {item.median_pct:.2f} | {item.percentile_90_pct:.2f} | {abs(item.largest_pct):.2f} "
                     f"| {item.largest_pct:+.2f} |")
    return lines


def plot(item: ClassError, path: Path) -> Path:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    from urma import output

    edges = EDGES[item.source]
    errors = np.asarray(item.errors)
    outside = int(np.count_nonzero((errors < edges[0]) | (errors > edges[-1])))

    figure = Figure(figsize=(5, 3.2), dpi=100)
    FigureCanvasAgg(figure)
    figure.subplots_adjust(left=0.13, right=0.97, bottom=0.15, top=0.9)
    axes = figure.add_subplot()
    counts, _ = np.histogram(np.clip(errors, edges[0], edges[-1]), bins=edges)
    axes.bar(edges[:-1], counts, width=np.diff(edges), align="edge", color="tab:blue", edgecolor="white",
             linewidth=0.5)
    axes.set_xlim(edges[0], edges[-1])
    axes.set_ylim(0, max(counts.max(), 1) * 1.2)
    axes.set_xlabel("Error (%)")
    axes.set_ylabel("Table entries")
    axes.set_title(f"{item.corner} {item.table} {item.sense}, {item.source}: {len(item.errors)} entries",
                   fontsize=9)
    if outside:
        axes.text(0.5, 0.97, f"{outside} beyond ±{edges[-1]:g} % drawn in the end bins",
                  transform=axes.transAxes, fontsize=8, ha="center", va="top")

    return output.write_whole(path, lambda partial: figure.savefig(partial, format="png"))


def write_plots(found: Sequence[ClassError], folder: Path) -> list[Path]:
    """One histogram PNG per corner, source and class; earlier histograms in the folder are removed."""
    from urma import output

    folder = Path(folder)
    if folder.is_dir():
        output.remove_earlier(path for path in folder.iterdir() if PLOT.fullmatch(path.name))
    return [plot(item, folder / f"{item.corner}_{item.source}_{item.table}_{item.sense}.png") for item in found]


def error_classes(signoff: Path, libraries: Path) -> list[ClassError]:
    """The errors of both sources per arc class.

    signoff is sign-off's output folder (build/signoff/NAME) and libraries the folder of our
    Liberty by corner (build/lib).
    """
    path, checks = read_checks(signoff)
    points = ngspice_points(path, check_items(path, checks, "arcs"))
    points += kit_points(signoff, kit_corners(path, check_items(path, checks, "reference")))
    return classes(points, Senses(libraries))


def write_histograms(signoff: Path, libraries: Path, folder: Path) -> tuple[list[str], list[Path]]:
    """The error table per arc class, and the histograms written to folder."""
    found = error_classes(signoff, libraries)
    return table_lines(found), write_plots(found, folder)
