"""Release report: the nominal run of every cell, with each complex cell's error against the kit's tables"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import numpy as np

# the columns of sign-off's reference CSV (models/reference.CORNER.csv under its output folder)
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReleaseError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def error_pct(self) -> float:
        """Our table entry against the kit's at the same point, relative to the kit's."""
        return 100 * abs(self.own_ps - self.kit_ps) / abs(self.kit_ps)


@dataclass(frozen=True)
class KitError:
    entries: int
    median_pct: float
    largest_pct: float
    largest_at: str


def read_reference(path: Path) -> list[Entry]:
    """Every row of sign-off's reference CSV; a missing file, header or value fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReleaseError(f"cannot read sign-off's reference table {path}: {error.strerror}") from error
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ReleaseError(f"{path}: the first line is not {','.join(COLUMNS)}")
    entries = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ReleaseError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, row))
        if fields["table"] not in KINDS:
            raise ReleaseError(f"{path}:{number}: table {fields['table']!r} is not one of {', '.join(KINDS)}")
        try:
            own, theirs = float(fields["own_ps"]), float(fields["kit_ps"])
        except ValueError:
            raise ReleaseError(f"{path}:{number}: own_ps {fields['own_ps']!r} or kit_ps {fields['kit_ps']!r} "
                               f"is not a number") from None
        if not (math.isfinite(own) and math.isfinite(theirs)) or theirs <= 0 or own <= 0:
            raise ReleaseError(f"{path}:{number}: own_ps {own} and kit_ps {theirs} must be positive and finite")
        entries.append(Entry(fields["cell"], fields["arc"], fields["table"], fields["index"], own, theirs))
    if not entries:
        raise ReleaseError(f"{path}: no entry below the first line")
    return entries


def kit_errors(entries: Iterable[Entry], cells: Sequence[str]) -> dict[str, dict[str, KitError]]:
    """Per complex cell and table kind, the entries compared and their median and largest error."""
    grouped: dict[str, dict[str, list[Entry]]] = {cell: {} for cell in cells}
    for entry in entries:
        if entry.cell not in grouped:
            raise ReleaseError(f"sign-off compared {entry.cell}, which is not a complex cell of this library")
        grouped[entry.cell].setdefault(entry.table, []).append(entry)
    missing = [cell for cell, kinds in grouped.items() if not kinds]
    if missing:
        raise ReleaseError(f"sign-off compared no table of {', '.join(missing)}")

    result: dict[str, dict[str, KitError]] = {}
    for cell, kinds in grouped.items():
        result[cell] = {}
        for kind in KINDS:
            found = kinds.get(kind, [])
            if not found:
                raise ReleaseError(f"sign-off compared no {kind} table of {cell}")
            errors = np.array([entry.error_pct for entry in found])
            worst = found[int(np.argmax(errors))]
            result[cell][kind] = KitError(len(found), float(np.median(errors)), float(errors.max()),
                                          f"{worst.arc} at index {worst.index}")
    return result


def kit_error_lines(errors: Mapping[str, Mapping[str, KitError]], entries: Sequence[Entry]) -> list[str]:
    every = [entry.error_pct for entry in entries]
    lines = [
        f"{len(every)} table entries of the complex cells were compared, with a median error of "
        f"{float(np.median(every)):.2f} % and a largest of {max(every):.1f} %. The error of an entry is "
        "|ours - kit's| / kit's at the same slew and load, as sign-off's reference CSV gives both.",
        "",
        "| Cell | Entries | Median error (%) | Largest error (%) |",
        "|---|---|---|---|",
    ]
    for cell in errors:
        own = [entry.error_pct for entry in entries if entry.cell == cell]
        lines.append(f"| {cell} | {len(own)} | {float(np.median(own)):.2f} | {max(own):.1f} |")
    lines += [
        "",
        "| Cell | Table | Entries | Median error (%) | Largest error (%) | Largest at |",
        "|---|---|---|---|---|---|",
    ]
    for cell, kinds in errors.items():
        for kind, error in kinds.items():
            lines.append(f"| {cell} | {kind} | {error.entries} | {error.median_pct:.2f} | {error.largest_pct:.1f} "
                         f"| {error.largest_at} |")
    return lines


def release_report(corner: str, kit_tables: bool, nominal_text: str, reference: Path | None,
                   cells: Sequence[str], generator: str) -> str:
    """The nominal run report of a release corner, with the kit error where the kit ships tables."""
    lines = [f"# Release run at {corner}", "", f"Generated by {generator}.", "",
             "## Error against the kit's tables", ""]
    if kit_tables:
        if reference is None:
            raise ReleaseError(f"{corner}: the kit ships tables here, but no reference CSV was given")
        entries = read_reference(reference)
        lines += kit_error_lines(kit_errors(entries, cells), entries)
    else:
        lines.append(f"The kit ships no tables at {corner}, so sign-off compares none and this section is empty.")

    # the nominal run's own report, one heading level down
    body = nominal_text.splitlines()
    if not body or not body[0].startswith("# "):
        raise ReleaseError(f"{corner}: the nominal report does not start with its title")
    lines += ["", "#" + body[0]] + [("#" + line) if line.startswith("#") else line for line in body[1:]]
    return "\n".join(lines) + "\n"
