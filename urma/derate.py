"""Derates of multiple-input switching"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping, Sequence


REPO = Path(__file__).resolve().parent.parent
READ_SCRIPT = REPO / "sta" / "read_derates.tcl"

KINDS = ("early", "late")
EDGES = ("rise", "fall")
# OpenSTA warns on a derate above 2, so no written factor exceeds it
CEILING = 2.0
SENSES = ("positive_unate", "negative_unate", "non_unate")


GLITCH_ONLY = "switching both inputs of each pair never moves the output, so it has a glitch study and no derate"


class DerateError(Exception):
    pass


def input_edge(sense: str, output_edge: str) -> str:
    """The input edge of an arc, by which OpenSTA selects a cell-delay derate."""
    if output_edge not in EDGES:
        raise DerateError(f"output edge {output_edge!r} is neither rise nor fall")
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    if sense == "non_unate":
        raise DerateError(f"a non_unate arc has no single input edge for an output {output_edge}")
    raise DerateError(f"timing sense {sense!r} is not one of {', '.join(SENSES)}")


def clamp(kind: str, ratio: float) -> float:
    """The factor that a ratio gives: early from 0 to 1, late from 1 to the ceiling.

    Inputs can also arrive far apart, and then the single-input delay holds, so no factor may time it
    faster (late) or slower (early) than the library."""
    if not math.isfinite(ratio):
        raise DerateError(f"a {kind} ratio of {ratio} is not a number")
    if kind == "early":
        return min(1.0, max(0.0, ratio))
    if kind == "late":
        return min(CEILING, max(1.0, ratio))
    raise DerateError(f"unknown derate kind {kind!r}")


def check_factor(kind: str, value: float) -> float:
    """Refuse a factor that breaks early <= 1 <= late, an early factor below 0 or a late one above the ceiling."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DerateError(f"{kind} factor {value!r} is not a number")
    if kind == "early" and not 0.0 <= value <= 1.0:
        raise DerateError(f"early factor {value:g} lies outside 0 to 1")
    if kind == "late" and not 1.0 <= value <= CEILING:
        raise DerateError(f"late factor {value:g} lies outside 1 to {CEILING:g}")
    if kind not in KINDS:
        raise DerateError(f"unknown derate kind {kind!r}")
    return float(value)


def held_note(kind: str, ratio: float, value: float) -> str:
    """Why a written factor differs from its ratio, or nothing where it does not."""
    if value == ratio:
        return ""
    if kind == "early" and ratio < 0:
        return f", held to {value:g} because the joint delay is negative there and no factor of zero or more reaches it"
    if kind == "late" and ratio > CEILING:
        return f", held to {value:g} because OpenSTA warns on a derate above {CEILING:g}, so late paths there are fast"
    return f", held to {value:g} because inputs can also arrive far apart"


# ratios of the fits

@dataclass(frozen=True)
class Ratio:
    """The early or late derate of one curve: applied to both pins' single-input delays, it gives the fitted
    joint delay, with both inputs together or at the skew given."""
    cell: str
    pin: str
    edge: str
    kind: str
    curve: str
    slew: float
    load: float
    ratio: float
    skew: float

    def text(self) -> str:
        curve = self.curve.removeprefix(self.cell + ".")
        if self.skew == 0:
            return f"{self.ratio:.3f} on {curve}, both together, over {self.pin} alone"
        return f"{self.ratio:.3f} on {curve} at skew {self.skew * 1e12:.1f} ps, {self.pin} completing"


@dataclass(frozen=True)
class Fits:
    """What a run of urma mis left for the derates."""
    corner: str
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    records: tuple[dict, ...]
    left_out: tuple[str, ...]
    # each cell of the run: skew, glitch, or why it was not swept
    cells: dict[str, str] = field(default_factory=dict)
    # the command and commit that wrote the file
    generator: str = "not recorded"


def read_fits(path: Path) -> Fits:
    """The delay ratios of fits.json, every field required."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DerateError(f"cannot read {path}: {error.strerror} (run urma mis first)") from None
    except json.JSONDecodeError as error:
        raise DerateError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DerateError(f"{path} holds no fits")
    missing = [key for key in ("corner", "cells", "slews", "loads", "delay_ratios", "delay_left_out") if key not in data]
    if missing:
        raise DerateError(f"{path} has no {', '.join(missing)} (written by an earlier urma mis; run it again)")
    try:
        slews = tuple(float(value) for value in data["slews"])
        loads = tuple(float(value) for value in data["loads"])
    except (TypeError, ValueError):
        raise DerateError(f"{path}: slews or loads are not numbers") from None
    for name, axis in (("slews", slews), ("loads", loads)):
        if len(axis) < 2 or any(value <= 0 for value in axis) or list(axis) != sorted(set(axis)):
            raise DerateError(f"{path}: {name} {list(axis)} do not rise through two positive values or more")
    records = data["delay_ratios"]
    if not isinstance(records, list) or not isinstance(data["delay_left_out"], list):
        raise DerateError(f"{path}: delay_ratios or delay_left_out is not a list")
    if not isinstance(data["cells"], dict) or not all(isinstance(value, str) for value in data["cells"].values()):
        raise DerateError(f"{path}: cells is not a table of cells and their sweeps")
    return Fits(str(data["corner"]), slews, loads, tuple(records), tuple(str(label) for label in data["delay_left_out"]),
                dict(data["cells"]), str(data.get("generator", "not recorded")))


# the bounds over every skew of a curve, as fits.json records them
ANY_SKEW = {"early": "early_any_skew", "late": "late_any_skew"}


def _record_ratios(record: dict, senses, keys: Mapping[str, str]) -> list[Ratio]:
    """The early and late bound of one curve, under the input edge that the arcs' senses give."""
    try:
        cell, output_edge, curve = str(record["cell"]), str(record["edge"]), str(record["curve"])
        rising = record["rising"]
        pins = (str(record["top"]), str(record["bottom"]))
        states = {pin: tuple((str(name), bool(level)) for name, level in record["states"][pin]) for pin in pins}
        slew, load = float(record["slew"]), float(record["load"])
        bounds = {kind: (float(record[keys[kind]][0]), float(record[keys[kind]][1]), str(record[keys[kind]][2]))
                  for kind in KINDS}
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise DerateError(f"a delay record of fits.json cannot be read ({error!r}): {record!r}") from None
    if not isinstance(rising, bool):
        raise DerateError(f"{curve}: rising is {rising!r}, not true or false")
    for value, skew, pin in bounds.values():
        if not (math.isfinite(value) and math.isfinite(skew)) or pin not in pins:
            raise DerateError(f"{curve}: a bound of {value} at skew {skew} of pin {pin} cannot be used")

    # the edge of each pin, from the library's own sense, must be the one that the sweep drove
    for pin in pins:
        edge = input_edge(senses(cell, pin, states[pin]), output_edge)
        if edge != ("rise" if rising else "fall"):
            raise DerateError(f"{curve}: the library's sense of {pin} gives an input {edge} for an output "
                              f"{output_edge}, but the sweep drove the pin {'rising' if rising else 'falling'}")
    return [Ratio(cell, pin, edge, kind, curve, slew, load, value, skew)
            for kind, (value, skew, pin) in bounds.items()]


def ratios_of(fits: Fits, senses, keys: Mapping[str, str] = ANY_SKEW) -> list[Ratio]:
    """The early and late bound of every curve; senses(cell, pin, state) gives an arc's timing sense."""
    return [ratio for record in fits.records for ratio in _record_ratios(record, senses, keys)]


# factor tables

def more_extreme(kind: str, first: Ratio, second: Ratio) -> Ratio:
    """The ratio further in the direction of its kind: the least for early, the greatest for late."""
    if kind == "early":
        return second if second.ratio < first.ratio else first
    if kind == "late":
        return second if second.ratio > first.ratio else first
    raise DerateError(f"unknown derate kind {kind!r}")


@dataclass
class Table:
    """The extreme ratio of a cell's arcs with one input edge, at each slew and load of the sweep."""
    cell: str
    edge: str
    kind: str
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    entries: dict[tuple[float, float], Ratio] = field(default_factory=dict)

    def add(self, ratio: Ratio) -> None:
        key = (ratio.slew, ratio.load)
        if key not in self.entries:
            self.entries[key] = ratio
        else:
            self.entries[key] = more_extreme(self.kind, self.entries[key], ratio)


def build_tables(ratios: Iterable[Ratio], slews: Sequence[float],
                 loads: Sequence[float]) -> dict[str, dict[tuple[str, str], Table]]:
    """The tables of each cell, by input edge and kind."""
    tables: dict[str, dict[tuple[str, str], Table]] = {}
    for ratio in ratios:
        if ratio.slew not in slews or ratio.load not in loads:
            raise DerateError(f"{ratio.curve}: slew {ratio.slew:g} and load {ratio.load:g} are not on the "
                              f"sweep's grid")
        cell = tables.setdefault(ratio.cell, {(edge, kind): Table(ratio.cell, edge, kind, tuple(slews), tuple(loads))
                                              for edge in EDGES for kind in KINDS})
        cell[(ratio.edge, ratio.kind)].add(ratio)
    return tables


# written files

@dataclass(frozen=True)
class Factor:
    """The one early or late factor of a cell and input edge, and the ratio that sets it."""
    cell: str
    edge: str
    kind: str
    source: Ratio
    value: float


def cell_factors(tables: Mapping[str, Mapping[tuple[str, str], Table]], slew: float, load: float) -> list[Factor]:
    """Each cell's factors at one reference slew and load."""
    found = []
    for cell, cell_tables in tables.items():
        for edge in EDGES:
            for kind in KINDS:
                entries = cell_tables[(edge, kind)].entries
                if (slew, load) not in entries:
                    raise DerateError(f"{cell} input {edge} {kind}: no ratio at the reference slew {slew:g} and "
                                      f"load {load:g}")
                source = entries[(slew, load)]
                found.append(Factor(cell, edge, kind, source, clamp(kind, source.ratio)))
    return found


def sdc_text(library: str, factors: Sequence[Factor], generator: str) -> str:
    """One set_timing_derate per cell, input edge and kind, each with the ratio, slew and load that set it."""
    lines = [
        f"# Derates of multiple-input switching for {library}",
        f"# Generated by {generator}.",
        "# Applied to both single-input delays of a swept pair, an early factor makes the earlier of the two",
        "# arrivals, and a late factor the later one, the simulated delay of both inputs switching together. Each is",
        "# the least (early) or greatest (late) over the cell's swept pairs with that input edge, at the slew and",
        f"# load that its comment gives, held to 0 <= early <= 1 <= late <= {CEILING:g}. OpenSTA selects a cell-delay",
        "# derate by the input edge of the arc. Away from that slew and load the factor moves, and the per-instance",
        "# derates follow it.",
    ]
    for factor in factors:
        value = check_factor(factor.kind, factor.value)
        note = held_note(factor.kind, factor.source.ratio, value)
        lines += [f"# {factor.cell} input {factor.edge} {factor.kind}: {factor.source.text()}{note}",
                  f"set_timing_derate -{factor.kind} -{factor.edge} -cell_delay {value:.6f} "
                  f"[get_lib_cells {{{library}/{factor.cell}}}]"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class CaseTable:
    """The early and late derate of one swept case on its cell's grid, by slew (rows) and load (columns)."""
    cell: str
    label: str
    edge: str
    top: str
    bottom: str
    side: tuple[tuple[str, bool], ...]
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    early: tuple[tuple[float, ...], ...]
    late: tuple[tuple[float, ...], ...]


def case_table(cell: str, label: str, edge: str, top: str, bottom: str, side, ratios: Sequence[Ratio],
               slews: Sequence[float], loads: Sequence[float]) -> CaseTable:
    """A case's table from its early and late derate at every point of the grid."""
    found = {(ratio.kind, ratio.slew, ratio.load): ratio.ratio for ratio in ratios
             if ratio.curve.startswith(f"{label}.s")}
    missing = [(kind, slew, load) for kind in KINDS for slew in slews for load in loads
               if (kind, slew, load) not in found]
    if missing:
        raise DerateError(f"{label}: no derate at {missing[:3]}")
    rows = {kind: tuple(tuple(found[(kind, slew, load)] for load in loads) for slew in slews) for kind in KINDS}
    return CaseTable(cell, label, edge, top, bottom, tuple(side), tuple(slews), tuple(loads), rows["early"],
                     rows["late"])


def factors_tcl(library: str, cases: Mapping[str, Sequence[CaseTable]], generator: str, time_ns: float,
                cap_pf: float) -> str:
    """The derate tables of every swept case for sta/mis_derate.tcl, with slews in ns and loads in pF."""
    lines = [
        f"# Derate tables of multiple-input switching for {library}",
        f"# Generated by {generator}.",
        "# Each swept case of a cell gives its input edge, its pair (top and bottom), the side state in which it was",
        "# swept, and its early and late derate of both inputs together by input slew (rows, ns) and output load",
        f"# (columns, pF), before they are held to 0 <= early <= 1 <= late <= {CEILING:g}.",
        f"set urma_mis_library {library}",
        "set urma_mis_ratios {}",
    ]
    for cell, tables in cases.items():
        axes = {(table.slews, table.loads) for table in tables}
        if len(axes) != 1:
            raise DerateError(f"{cell}: its cases do not share one grid")
        slews, loads = axes.pop()
        lines.append(f"dict set urma_mis_ratios {cell} slews {{{' '.join(f'{slew * time_ns:.6g}' for slew in slews)}}}")
        lines.append(f"dict set urma_mis_ratios {cell} loads {{{' '.join(f'{load * cap_pf:.6g}' for load in loads)}}}")
        entries = []
        for table in tables:
            if table.edge not in EDGES:
                raise DerateError(f"{table.label}: input edge {table.edge!r} is neither rise nor fall")
            side = " ".join(f"{pin} {int(level)}" for pin, level in table.side)
            rows = {kind: " ".join("{" + " ".join(f"{value:.6f}" for value in row) + "}"
                                   for row in getattr(table, kind)) for kind in KINDS}
            entries.append(f"  {{edge {table.edge} top {table.top} bottom {table.bottom} side {{{side}}} "
                           f"early {{{rows['early']}}} late {{{rows['late']}}}}}")
        lines.append(f"dict set urma_mis_ratios {cell} cases {{\n" + "\n".join(entries) + "\n}")
    return "\n".join(lines) + "\n"
