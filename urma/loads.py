"""Effective load of input pins"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

from urma import arcs as arcmodel
from urma.corners import Corner
from urma.kit import LibertyHeader

# the specification's bound against direct transistor-level runs
LIMIT_PCT = 5.0
LIMIT_PS = 2.0

DRIVER = "sg13g2_inv_1"
PENDING_KEY = "loads"
LOGIC_SHARE = 0.1
EDGES = ("rise", "fall")

# copies of the pin on the driver's output: the pin alone, and the four input pins of an ordinary net,
# where only the first copy carries the point's load and the others the least load of the library
FANOUTS = (1, 4)
# the late end of a range is fitted on the heaviest net: every copy on the driver and the heavier load
LATE_FANOUT = max(FANOUTS)

# driver slews (ns) and cell loads (pF) of the fit and of the check's own points
SLOW_SLEW = 1.263
# points that neither the fit nor the range sees
UNSEEN_SLEWS = (0.0966, 0.6408)
UNSEEN_LOADS = (0.0038, 0.0648)


class LoadError(Exception):
    pass


def limit_seconds(reference: float) -> float:
    return max(LIMIT_PCT / 100 * abs(reference), LIMIT_PS * 1e-12)


def bound_text() -> str:
    return f"{LIMIT_PCT:g} % or {LIMIT_PS:g} ps"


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

    def output_edge(self, edge: str) -> str:
        """The output's edge when the pin takes this edge in the case's side state."""
        function = arcmodel.parse_function(self.function)
        after = arcmodel.evaluate(function, {**dict(self.arc.state), self.pin: edge == "rise"})
        before = arcmodel.evaluate(function, {**dict(self.arc.state), self.pin: edge != "rise"})
        if after == before:
            raise LoadError(f"{self.label}: {self.pin} does not switch the output in its side state")
        return "rise" if after else "fall"


# points of the check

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


def heaviest(load: float, fanout: int, loads: Sequence[float]) -> bool:
    """Whether a point is on the heaviest net of its set: every copy, and the largest of the set's loads."""
    return fanout == LATE_FANOUT and load == max(loads)


def pin_points(header: LibertyHeader, fanout: int) -> list[tuple[float, float, str]]:
    """Every point at which the driver drives this many copies of the pin: the fit's and the unseen ones,
    and with one copy also the range's."""
    if fanout not in FANOUTS:
        raise LoadError(f"no points for a fan-out of {fanout}")
    places = []
    ranges = range_points(header) if fanout == 1 else []
    for place in (*fit_points(header), *ranges, *unseen_points()):
        if place not in places:
            places.append(place)
    return [(slew, load, edge) for slew, load in places for edge in EDGES]


# figures of the check

@dataclass
class DriverPoint:
    """The driver's delay, or the delay through the cell, with the pin at one point of the check."""
    slew: float
    load: float
    edge: str
    pin_delay: float

    def where(self) -> str:
        copies = f", {self.fanout} copies of the pin" if self.fanout > 1 else ""
        return (f"at driver slew {self.slew:g}, load {self.load:g}, pin {self.edge}{copies}"
                + (f" with {self.state}" if self.state else ""))


@dataclass
class LoadPoint(DriverPoint):
    """A delay with the pin, and as a timer takes it with a plain capacitor of the written value.

    A one-sided point holds only a delay that the written value makes too fast, because a late end may time a
    lighter net slow."""
    plain_delay: float
    state: str = ""
    fanout: int = 1
    one_sided: bool = False

    @property
    def error(self) -> float:
        return self.plain_delay - self.pin_delay

    @property
    def limit(self) -> float:
        return limit_seconds(self.pin_delay)

    @property
    def share(self) -> float:
        """The error as a share of the limit; for a one-sided point below 0 when the written value is slow."""
        return -self.error / self.limit if self.one_sided else abs(self.error) / self.limit

    @property
    def passed(self) -> bool:
        return self.share <= 1

    def describe(self) -> str:
        side = ", may be slow" if self.one_sided else ""
        return f"{self.error * 1e12:+.2f} ps, {100 * self.error / self.pin_delay:+.2f} % {self.where()}{side}"


@dataclass
class RangePoint(DriverPoint):
    """A delay with the pin against the same delay with the range's two ends."""
    low_delay: float
    high_delay: float
    state: str = ""
    fanout: int = 1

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
        return f"{self.pin_delay * 1e12:.2f} ps with the pin, {where}, {self.where()}"


def worst(points: Sequence[LoadPoint | RangePoint]):
    if not points:
        raise LoadError("no effective-load point to take the worst of")
    return max(points, key=lambda point: point.share)


# the parts of the check, each with its name in reports
PARTS = (("own", "own points"), ("unseen", "unseen points"), ("through", "delay through the cell"))


@dataclass
class PinResult:
    """Written capacitance of one pin and the parts of its check."""
    cell: str
    pin: str
    fitted: dict[str, float]
    ranges: dict[str, tuple[float, float]]
    # the capacitance that fits the delay through the cell on the heaviest net, and the least and largest
    # that fits one of the fit's points alone, per edge
    through_fitted: dict[str, float] = field(default_factory=dict)
    through_spread: dict[str, tuple[float, float]] = field(default_factory=dict)
    own: list[LoadPoint] = field(default_factory=list)
    unseen: list[RangePoint] = field(default_factory=list)
    through: list[LoadPoint] = field(default_factory=list)

    def worst_of(self, part: str) -> LoadPoint | RangePoint:
        if part not in dict(PARTS):
            raise LoadError(f"no check part {part!r}")
        return worst(getattr(self, part))

    @property
    def worst_own(self) -> LoadPoint:
        return self.worst_of("own")

    @property
    def worst_unseen(self) -> RangePoint:
        return self.worst_of("unseen")

    @property
    def worst_through(self) -> LoadPoint:
        return self.worst_of("through")

    @property
    def worst(self) -> LoadPoint | RangePoint:
        return worst([self.worst_of(part) for part, _ in PARTS])

    @property
    def passed(self) -> bool:
        return all(self.worst_of(part).passed for part, _ in PARTS)

    def reason(self, corner: str) -> str:
        """The pending reason of a pin that misses, with its measured error."""
        parts = []
        for part, name in PARTS:
            point = self.worst_of(part)
            if not point.passed:
                parts.append(f"{name}: {point.describe()}, {point.share:.2f} times the {bound_text()} bound")
        femto = 1e15
        written = ", ".join(f"{edge}_capacitance {self.fitted[edge] * femto:.3f} fF, range "
                            f"{self.ranges[edge][0] * femto:.3f} to {self.ranges[edge][1] * femto:.3f} fF"
                            for edge in EDGES)
        return f"{'; '.join(parts)} ({written}; urma nominal at {corner})"


@dataclass
class LoadRun:
    corner: Corner
    header: LibertyHeader
    cases: list[PinCase]
    pins: dict[tuple[str, str], PinResult] = field(default_factory=dict)
    # per pin state: the driver's delay and the delay through the cell at each point and count of copies
    pin_delays: dict[str, dict[tuple[float, float, str, int], tuple[float, float]]] = field(default_factory=dict)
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


def present_rows(cell: str, corner: str, configurations: dict[str, set[str]], because: str) -> list[str]:
    """Sign-off's part left out for a cell that a check leaves out of the library, in every configuration that
    lists the cell."""
    return [f"{name}:liberty:{cell}/{corner}/present    left out of the library at {corner} because {because}"
            for name, members in sorted(configurations.items()) if cell in members]


def left_out_rows(run: LoadRun, configurations: dict[str, set[str]]) -> list[str]:
    """The pending rows that a cell left out needs: sign-off's part left out in every configuration that
    lists the cell, and each pin's miss."""
    rows = []
    for cell, results in run.cells_missed().items():
        pins = ", ".join(result.pin for result in results)
        rows += present_rows(cell, run.corner.name, configurations,
                             f"{pins} {'misses' if len(results) == 1 else 'miss'} the effective-load check (see "
                             f"{pending_key(cell, results[0].pin, run.corner.name)})")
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
    slews = " and ".join(f"{value:g}" for value in fit_slews(header))
    loads = " and ".join(f"{value:g}" for value in header.load_index[:2])
    lines = [
        f"# Effective load at {run.corner.name}",
        "",
        f"Generated by {generator}. A {DRIVER} driver with a straight input ramp drives the input pin of one copy "
        "of each cell characterised, and of four copies, with the pin's side state held. The first copy carries "
        f"the point's load and the others {header.load_index[0]:g} pF, the library's least load, as on an ordinary "
        "net. Each point gives the driver's 50 % delay into the pin and the delay through the cell, from the "
        "driver's input to the first copy's output. A timer takes the latter as the driver's table delay into "
        "the copies' capacitance and the cell's delay under a ramp of the driver's table slew, so each plain "
        "capacitor is simulated for both, and the cell under straight ramps.",
        "",
        "| Liberty attribute | Fit |",
        "|---|---|",
        "| rise_capacitance (pin rising), fall_capacitance (pin falling) | The capacitor whose worst error in the "
        f"driver's delay, over the side states, the driver slews {slews} ns and the loads {loads} pF, as a share "
        f"of {bound_text()} at each point, is least |",
        "| Early end of each range | The least capacitor that gives the driver's delay into the pin, over the side "
        f"states, driver slews {header.slew_index[0]:g} and {header.slew_index[-1]:g} ns and loads "
        f"{header.load_index[0]:g} and {header.load_index[-1]:g} pF |",
        "| Late end of each range | The capacitor whose worst error in the delay through the cell, over the side "
        f"states and the driver slews {slews} ns on the heaviest net ({LATE_FANOUT} copies, "
        f"{max(header.load_index[:2]):g} pF), as a share of {bound_text()}, is least, or the largest capacitor of the "
        "driver's delay over the early end's points where that is larger |",
        "",
        "A timer takes the late end for the driver's delay and slew on a late path, and the net's slew sets the next "
        "cell's delay. The Miller charge of the cells on the net slows the tail of the driver's edge, which a ramp "
        "of the same 20 to 80 % time does not, so the late end is fitted to the delay through the cell rather than "
        "to the driver's delay. One value cannot hold every net: the capacitor that gives the delay through the "
        "cell at one of the fit's points alone spreads over the span that the second table below gives. The late end is "
        "therefore fitted on the heaviest net, and a lighter net is timed slower than it is, which is the side on "
        "which a late path may err.",
        "",
        "| Part | Points | Pass condition |",
        "|---|---|---|",
        f"| Own points | The fit's points, one copy | The driver into the written capacitance agrees with the "
        f"driver into the pin within {bound_text()} |",
        f"| Unseen points | Driver slews {' and '.join(f'{value:g}' for value in UNSEEN_SLEWS)} ns, loads "
        f"{' and '.join(f'{value:g}' for value in UNSEEN_LOADS)} pF, one copy | The driver's delay into the pin "
        f"lies between its delays into the range's two ends, or outside them by no more than {bound_text()} of "
        "the nearer end |",
        "| Delay through the cell, heaviest nets | The fit's points and the unseen points with "
        f"{LATE_FANOUT} copies and the larger load of each | The delay as a timer takes it with the late end agrees "
        f"with the delay through the cell within {bound_text()} |",
        "| Delay through the cell, other nets | The fit's points and the unseen points, one and four copies | The "
        f"delay as a timer takes it with the late end is not below the delay through the cell by more than "
        f"{bound_text()} |",
        "",
        "A cell with a pin that misses any part is left out of the library at this corner. Each share is the "
        "worst error over the pin's points as a share of its bound, so a pin passes up to 1. An unseen share below "
        "0 is the margin of the point nearest a range end inside the range, and a through share below 0 means that "
        "every point of the other nets is timed slow.",
        "",
        f"{run.points} points in {run.decks} decks, {run.cpu_seconds:.0f} CPU seconds of the ngspice processes, "
        f"{run.wall_seconds:.0f} s wall. A pin state whose circuit, arc and side state another cell has took that "
        f"cell's runs ({len(run.shared)} pin states: "
        f"{', '.join(sorted({cell.split('.')[0] for cell in run.shared})) or 'none'}).",
        "",
        "## Written capacitance",
        "",
        "| Cell | Pin | rise_capacitance (fF) | rise range (fF) | fall_capacitance (fF) | fall range (fF) "
        "| Own points, worst share | Unseen points, worst share | Through the cell, worst share | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (cell, pin), result in run.pins.items():
        lines.append(
            f"| {cell} | {pin} | {result.fitted['rise'] * femto:.3f} "
            f"| {result.ranges['rise'][0] * femto:.3f} to {result.ranges['rise'][1] * femto:.3f} "
            f"| {result.fitted['fall'] * femto:.3f} "
            f"| {result.ranges['fall'][0] * femto:.3f} to {result.ranges['fall'][1] * femto:.3f} "
            f"| {result.worst_own.share:.2f} | {result.worst_unseen.share:.2f} | {result.worst_through.share:.2f} "
            f"| {'passes' if result.passed else 'misses'} |")

    lines += ["", "## Delay through the cell", "",
              "The through fit is the late end's fit on the heaviest net, and the span runs from the least to the "
              "largest capacitor that one of the fit's points at the heavier load gives alone, with one copy and with "
              "every copy.", "",
              "| Cell | Pin | Rise: through fit (fF) | Rise: span (fF) | Fall: through fit (fF) | Fall: span (fF) |",
              "|---|---|---|---|---|---|"]
    for (cell, pin), result in run.pins.items():
        cells = []
        for edge in EDGES:
            low, high = result.through_spread[edge]
            cells += [f"{result.through_fitted[edge] * femto:.3f}", f"{low * femto:.3f} to {high * femto:.3f}"]
        lines.append(f"| {cell} | {pin} | {' | '.join(cells)} |")

    lines += ["", "## Worst point of each pin", "",
              "An error is the delay as a timer takes it with the plain capacitor less the delay with the pin, so a "
              "positive error means that the written value loads the driver more than the pin does.", "",
              "| Cell | Pin | Own points, worst | Unseen points, worst | Through the cell, worst |",
              "|---|---|---|---|---|"]
    for (cell, pin), result in run.pins.items():
        lines.append(f"| {cell} | {pin} | {result.worst_own.describe()} | {result.worst_unseen.describe()} "
                     f"| {result.worst_through.describe()} |")

    lines += ["", "## Cells left out", ""]
    missed = run.cells_missed()
    if missed:
        lines += [f"- {cell}: " + "; ".join(f"{result.pin} {result.reason(run.corner.name)}" for result in results)
                  for cell, results in missed.items()]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"
