"""Release report: the nominal run of every cell, with each complex cell's error against the kit's tables"""

from __future__ import annotations

import csv
import math
import re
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


# Side states

State = tuple[tuple[str, bool], ...]
BUCKETS = ("same", "other", "unknown")
ARC = re.compile(r"([A-Za-z_]\w*)-([A-Za-z_]\w*)(?:@(.+))?")
# sign-off prints own_ps to six digits, as our library holds it, so allow only its rounding in ps
OWN_TOLERANCE_PS = 0.01


@dataclass(frozen=True)
class Timing:
    when: str | None
    sense: str
    tables: dict[str, tuple[tuple[float, ...], tuple[float, ...], np.ndarray]]


@dataclass(frozen=True)
class CellTiming:
    function: str
    inputs: tuple[str, ...]
    output: str
    pins: dict[str, list[Timing]]


def _text(value) -> str:
    return str(value).strip().strip('"')


def _timing(path: Path, cell: str, group) -> Timing:
    from urma.liberty import SENSES

    whens = [_text(value) for value in group.get_attributes("when")]
    if len(whens) > 1:
        raise ReleaseError(f"{path}: {cell}: a timing group has {len(whens)} when attributes")
    senses = [_text(value) for value in group.get_attributes("timing_sense")]
    if len(senses) != 1:
        raise ReleaseError(f"{path}: {cell}: a timing group has {len(senses)} timing_sense attributes, not one")
    if senses[0] not in SENSES:
        raise ReleaseError(f"{path}: {cell}: timing_sense {senses[0]!r} is not one of {', '.join(SENSES)}")
    tables = {}
    for kind in KINDS:
        found = group.get_groups(kind)
        if len(found) != 1:
            raise ReleaseError(f"{path}: {cell}: a timing group has {len(found)} {kind} tables, not one")
        try:
            slews, loads = (tuple(found[0].get_array(key).ravel().tolist()) for key in ("index_1", "index_2"))
            values = np.asarray(found[0].get_array("values"), dtype=float).reshape(len(slews), len(loads))
        except Exception as error:
            raise ReleaseError(f"{path}: {cell}: a {kind} table without a readable index_1, index_2 "
                               f"and values ({error})") from None
        tables[kind] = (slews, loads, values)
    return Timing(whens[0] if whens else None, senses[0], tables)


def read_timing(path: Path, cells: Iterable[str] | None) -> tuple[float, dict[str, CellTiming]]:
    """The time unit in ps and the function and timing groups of the named cells of a Liberty file, or of all."""
    from urma.liberty import LibertyError, read_library

    try:
        library = read_library(path)
    except LibertyError as error:
        raise ReleaseError(str(error)) from error
    from urma.kit import KitError, time_scale

    try:
        scale = time_scale(_text(library.get("time_unit", ""))) / 1e-12
    except KitError as error:
        raise ReleaseError(f"{path}: {error}") from None

    # take each named cell's pins and output timing
    wanted = None if cells is None else set(cells)
    result: dict[str, CellTiming] = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0]) if group.args else ""
        if wanted is not None and name not in wanted:
            continue
        if name in result:
            raise ReleaseError(f"{path}: cell {name} is defined twice")
        inputs, outputs = [], []
        for pin in group.get_groups("pin"):
            direction = [_text(value) for value in pin.get_attributes("direction")]
            if direction == ["input"]:
                inputs.append(_text(pin.args[0]))
            elif direction == ["output"]:
                outputs.append(pin)
        if len(outputs) != 1 or len(outputs[0].get_attributes("function")) != 1:
            raise ReleaseError(f"{path}: {name} has no single output pin with one function")
        pins: dict[str, list[Timing]] = {}
        for timing in outputs[0].get_groups("timing"):
            related = [_text(value) for value in timing.get_attributes("related_pin")]
            if len(related) != 1:
                raise ReleaseError(f"{path}: {name}: a timing group has {len(related)} related pins")
            pins.setdefault(related[0], []).append(_timing(path, name, timing))
        result[name] = CellTiming(_text(outputs[0].get_attributes("function")[0]), tuple(inputs),
                                  _text(outputs[0].args[0]), pins)
    missing = sorted(wanted - set(result)) if wanted is not None else []
    if missing:
        raise ReleaseError(f"{path}: no cell {', '.join(missing)}")
    return scale, result


def side_states(cell: str, timing: CellTiming, pin: str) -> list[State]:
    """The side states in which the pin moves the output, from the cell's function."""
    from urma.arcs import FunctionError, arcs_of

    try:
        arcs = arcs_of(timing.function, timing.inputs, timing.output)
    except FunctionError as error:
        raise ReleaseError(f"{cell}: {error}") from error
    if pin not in arcs:
        raise ReleaseError(f"{cell} has no input pin {pin}")
    return [arc.state for arc in arcs[pin]]


def named_states(cell: str, pin: str, when: str, states: Sequence[State]) -> list[State]:
    """The side states of the pin in which the when expression holds."""
    from urma.arcs import FunctionError, evaluate, parse_function

    try:
        expr = parse_function(when)
        return [state for state in states if evaluate(expr, dict(state))]
    except FunctionError as error:
        raise ReleaseError(f"{cell} pin {pin}: when {when!r} is not a side state ({error})") from None


@dataclass(frozen=True)
class PinStates:
    states: list[State]
    groups: dict[State, Timing]
    plain: Timing | None


def pin_states(cell: str, timing: CellTiming, pin: str, states: Sequence[State]) -> PinStates:
    """A pin's timing groups by the side state that each names; a when group that names several is left out."""
    groups: dict[State, Timing] = {}
    plain = [group for group in timing.pins.get(pin, []) if group.when is None]
    if len(plain) > 1:
        raise ReleaseError(f"{cell} pin {pin}: {len(plain)} timing groups without when")
    for group in timing.pins.get(pin, []):
        if group.when is None:
            continue
        named = named_states(cell, pin, group.when, states)
        if len(named) == 1:
            if named[0] in groups:
                raise ReleaseError(f"{cell} pin {pin}: two timing groups for the state {group.when}")
            groups[named[0]] = group
    return PinStates(list(states), groups, plain[0] if plain else None)


def kit_plain_states(pin: PinStates) -> dict[str, frozenset[State] | None]:
    """Per table kind, the side states whose when group the kit's group without when copies, or None."""
    if len(pin.states) == 1:
        return {kind: frozenset(pin.states) for kind in KINDS}
    if pin.plain is None:
        return {kind: None for kind in KINDS}

    # the kit can take its rise and fall tables from different states, so match each kind alone
    held = {}
    for kind in KINDS:
        slews, loads, values = pin.plain.tables[kind]
        held[kind] = frozenset(state for state, group in pin.groups.items()
                               if group.tables[kind][:2] == (slews, loads)
                               and np.array_equal(group.tables[kind][2], values)) or None
    return held


@dataclass(frozen=True)
class Placed:
    entry: Entry
    bucket: str


@dataclass(frozen=True)
class KitState:
    states: int
    held: dict[str, frozenset[State] | None]


@dataclass(frozen=True)
class Split:
    placed: list[Placed]
    kit_states: dict[tuple[str, str], KitState]


def _index(entry: Entry, table: np.ndarray) -> tuple[int, int]:
    fields = entry.index.split()
    if len(fields) != 2 or not all(field.isdigit() for field in fields):
        raise ReleaseError(f"{entry.cell} {entry.arc}: index {entry.index!r} is not two whole numbers")
    row, column = int(fields[0]), int(fields[1])
    if row >= table.shape[0] or column >= table.shape[1]:
        raise ReleaseError(f"{entry.cell} {entry.arc} {entry.table}: index {entry.index} is outside "
                           f"the {table.shape[0]} by {table.shape[1]} table")
    return row, column


def side_state_split(entries: Iterable[Entry], project: Path, kit: Path) -> Split:
    """Each entry placed by whether the kit's group compared with it holds the side state of ours.

    Where the kit has a when group of the entry's state, that group was compared and holds the
    state. Otherwise the kit's group without when was compared. Our group without when takes the
    states whose value equals it at the entry's index.
    """
    entries = list(entries)
    cells = sorted({entry.cell for entry in entries})
    scale, ours = read_timing(project, cells)
    _, theirs = read_timing(kit, cells)

    pins: dict[tuple[str, str], tuple[PinStates, PinStates, KitState]] = {}
    placed = []
    for entry in entries:
        match = ARC.fullmatch(entry.arc)
        if match is None:
            raise ReleaseError(f"{entry.cell}: arc {entry.arc!r} is not PIN-OUTPUT or PIN-OUTPUT@STATE")
        pin, output, when = match.groups()
        if output != theirs[entry.cell].output or output != ours[entry.cell].output:
            raise ReleaseError(f"{entry.cell}: arc {entry.arc} ends on {output}, not on the output pin")

        # read both libraries' groups of the pin once
        if (entry.cell, pin) not in pins:
            states = side_states(entry.cell, theirs[entry.cell], pin)
            kit_pin = pin_states(entry.cell, theirs[entry.cell], pin, states)
            pins[entry.cell, pin] = (pin_states(entry.cell, ours[entry.cell], pin, states), kit_pin,
                                     KitState(len(states), kit_plain_states(kit_pin)))
        own, kit_pin, kit_state = pins[entry.cell, pin]

        # find our group and check the entry against it
        if when is not None:
            named = named_states(entry.cell, pin, when, own.states)
            if len(named) != 1 or named[0] not in own.groups:
                raise ReleaseError(f"{project.name}: {entry.cell} has no timing group of {pin} in state {when}")
            group = own.groups[named[0]]
        elif own.plain is None:
            raise ReleaseError(f"{project.name}: {entry.cell} has no timing group of {pin} without when")
        else:
            group = own.plain
        table = group.tables[entry.table][2]
        row, column = _index(entry, table)
        value = table[row, column]
        if abs(value * scale - entry.own_ps) > OWN_TOLERANCE_PS:
            raise ReleaseError(f"{entry.cell} {entry.arc} {entry.table} at {entry.index}: sign-off gives "
                               f"{entry.own_ps} ps, {project.name} {value * scale:.6g} ps")

        # take the states that our group holds at this index
        if when is not None:
            held = {named[0]}
        elif len(own.states) == 1:
            held = set(own.states)
        else:
            held = {state for state, other in own.groups.items() if other.tables[entry.table][2][row, column] == value}
            if not held:
                raise ReleaseError(f"{entry.cell} {entry.arc} {entry.table} at {entry.index}: our group "
                                   f"without when equals none of its when groups there")

        # place the entry by the kit's group compared with it
        if when is not None and named[0] in kit_pin.groups:
            bucket = "same"
        elif kit_state.held[entry.table] is None:
            bucket = "unknown"
        else:
            bucket = "same" if held & kit_state.held[entry.table] else "other"
        placed.append(Placed(entry, bucket))
    return Split(placed, {key: value[2] for key, value in pins.items()})


def split_lines(split: Split, cells: Sequence[str]) -> list[str]:
    from urma.arcs import when_of

    unknown = any(item.bucket == "unknown" for item in split.placed)
    buckets = BUCKETS if unknown else BUCKETS[:2]
    titles = {"same": "Same state", "other": "Other state", "unknown": "Kit state unknown"}
    lines = [
        "",
        "The tables of the kit's timing group without `when` are copies of those of one side state. Sign-off "
        "compares that group with ours without `when` and with every entry of a state that the kit has no "
        "`when` group for. The split below tells the error of the model (same state) from the difference "
        "between two side states (other state).",
        "",
        "An entry counts as the same state where the kit's table compared with it holds the state of ours. "
        "The kit's `when` group of a state holds that state. A table of its group without `when` holds the "
        "state whose `when` group has an equal table of that kind, or the only state where one side state "
        "alone sensitises the pin. Our group without `when` holds the slowest state at each point, so its "
        "entry takes the state whose table has the same value at that index. Where two states tie there, the "
        "entry counts as the same state if either of them is the kit's."
        + (" Where no table of the kit's `when` groups equals the table of its group without `when`, the "
           "entries compared with that table are counted as kit state unknown." if unknown else ""),
        "",
        "| Cell | " + " | ".join(f"{titles[bucket]}: entries | median (%) | largest (%)" for bucket in buckets) + " |",
        "|---" * (1 + 3 * len(buckets)) + "|",
    ]
    for cell in cells:
        fields = [cell]
        for bucket in buckets:
            errors = [item.entry.error_pct for item in split.placed if item.entry.cell == cell and item.bucket == bucket]
            fields += [str(len(errors)), f"{float(np.median(errors)):.2f}", f"{max(errors):.1f}"] if errors \
                else ["0", "-", "-"]
        lines.append("| " + " | ".join(fields) + " |")

    # name the kit's state of every pin with several
    rows = []
    for cell in cells:
        for (name, pin), state in sorted(split.kit_states.items()):
            if name != cell or state.states < 2:
                continue
            kinds: dict[str, list[str]] = {}
            for kind in KINDS:
                held = state.held[kind]
                text = "kit state unknown" if held is None else " or ".join(sorted(when_of(item) for item in held))
                kinds.setdefault(text, []).append(kind)
            text = next(iter(kinds)) if len(kinds) == 1 else \
                ", ".join(f"{text} ({', '.join(names)})" for text, names in kinds.items())
            rows.append(f"| {cell} | {pin} | {text} |")
    if rows:
        lines += ["", "| Cell | Pin | State of the kit's group without `when` |", "|---|---|---|", *rows]
    return lines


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
                   cells: Sequence[str], generator: str, project: Path | None = None,
                   kit: Path | None = None, class_lines: Sequence[str] | None = None) -> str:
    """The nominal run report of a release corner, with the kit error where the kit ships tables.

    project is our complex library at the corner and kit the kit's Liberty, both read to split
    the kit error by side state. class_lines, the error table per arc class from
    urma.histograms, is placed in a section of its own after the kit error.
    """
    lines = [f"# Release run at {corner}", "", f"Generated by {generator}.", "",
             "## Error against the kit's tables", ""]
    if kit_tables:
        if reference is None:
            raise ReleaseError(f"{corner}: the kit ships tables here, but no reference CSV was given")
        entries = read_reference(reference)
        if project is None or kit is None:
            raise ReleaseError(f"{corner}: the kit ships tables here, but our library or the kit's was not given")
        lines += kit_error_lines(kit_errors(entries, cells), entries)
        lines += split_lines(side_state_split(entries, Path(project), Path(kit)), cells)
    else:
        lines.append(f"The kit ships no tables at {corner}, so sign-off compares none and this section is empty.")

    if class_lines is not None:
        lines += ["", "## Error per arc class", "", *class_lines]

    # the nominal run's own report, one heading level down
    body = nominal_text.splitlines()
    if not body or not body[0].startswith("# "):
        raise ReleaseError(f"{corner}: the nominal report does not start with its title")
    lines += ["", "#" + body[0]] + [("#" + line) if line.startswith("#") else line for line in body[1:]]
    return "\n".join(lines) + "\n"
