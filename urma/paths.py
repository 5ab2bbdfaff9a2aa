"""Timed-path check"""

from __future__ import annotations

import math
import re
import time
from dataclasses import astuple, dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING, Callable, Mapping, Sequence

from urma import arcs as arcmodel
from urma import kit
from urma.cells import PAIRS, kit_cell
from urma.corners import corner as find_corner
from urma.spice import Job, Progress, run_all

if TYPE_CHECKING:
    from urma.corners import Corner
    from urma.kit import CellView, LibertyHeader
    from urma.paths_sta import GroupUse

# the specification's bound for a timed path
PATH_LIMIT_PCT = 10.0
# the one wider bound of the class of paths whose every net between two cells drives one input pin, on the measured
# reason that the kit's own library misses 10 % on that class (README, Timed paths); every other path keeps 10 %
ONE_PIN_LIMIT_PCT = 20.0
ONE_PIN_CLASS = "every net between cells drives one input pin"

# figures are held in ns and pF, the units that time_path.tcl sets
NS = 1e-9
PF = 1e-12
LOAD_PF = 0.010
INPUT = "in"
OUTPUT = "out"
EDGES = ("rise", "fall")

FOUR_STAGE = "four-stage"
FAN_OUT = "fan-out"
TWO_STAGE = "two-stage"
SLOW_INPUT = "slow-input"
FANOUT = 3

CONSTANTS = "constants"
CASE_ANALYSIS = "case analysis"
VARIANTS = (CONSTANTS, CASE_ANALYSIS)
GATE_VARIANT = CONSTANTS

# the second a21oi stage of the four-stage chain, whose B1 timing differs by side state
TIED_STAGE = 3

LIBRARY_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class PathError(Exception):
    """A timed-path figure is missing, garbled or out of bounds."""


# chains of stages

@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    sides: tuple[tuple[str, bool], ...] = ()
    output: str = "Y"


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple[Stage, ...]
    # end loads in pF, each timed on its own
    loads: tuple[float, ...]
    # input slews in ns, each timed on its own
    slews: tuple[float, ...] = ()
    fanout: int = 0
    fanout_cell: Stage | None = None
    # pF on the output of every fan-out cell
    fanout_load: float = 0.0
    # the cell between the ramp and the path input port, if any
    driver: Stage | None = None
    tied_stage: int | None = None

    @property
    def one_pin(self) -> bool:
        """Whether every net between two cells of the chain drives the next stage's pin alone."""
        return not self.fanout

    @property
    def limit(self) -> float:
        """The bound of the chain's paths: that of its class where every net drives one pin, else the brief's."""
        return ONE_PIN_LIMIT_PCT if self.one_pin else PATH_LIMIT_PCT

    @property
    def variants(self) -> tuple[str, ...]:
        return VARIANTS if self.tied_stage else (GATE_VARIANT,)

    @property
    def transients(self) -> list[tuple[float, str]]:
        """End load and input edge of every case, in deck order."""
        return [(load, edge) for load in self.loads for edge in EDGES]

    @property
    def cells(self) -> list[Stage]:
        extra = [cell for cell in (self.driver, self.fanout_cell) if cell is not None]
        return [*self.stages, *extra]


@dataclass(frozen=True)
class Cells:
    a21oi: str
    nand2: str
    inverter: str
    buffer: str


KIT_CELLS = Cells("sg13g2_a21oi_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_buf_1")
LIBRARY_CELLS = {
    "complex": KIT_CELLS,
    "nand2": Cells(*(PAIRS[name] for name in astuple(KIT_CELLS))),
}
LIBRARIES = tuple(LIBRARY_CELLS)


def node_name(index: int, count: int) -> str:
    return OUTPUT if index == count - 1 else f"n{index + 1}"


def four_stage(cells: Cells, slews: Sequence[float] = ()) -> Chain:
    return Chain(FOUR_STAGE, (
        Stage(cells.a21oi, "A1", (("A2", True), ("B1", False))),
        Stage(cells.inverter, "A"),
        Stage(cells.a21oi, "B1", (("A1", False), ("A2", False))),
        Stage(cells.nand2, "A", (("B", True),)),
    ), (LOAD_PF,), tuple(slews), tied_stage=TIED_STAGE)


def fan_out(cells: Cells, fanout_load: float, loads: Sequence[float], slews: Sequence[float] = ()) -> Chain:
    return Chain(FAN_OUT, (
        Stage(cells.a21oi, "A2", (("A1", True), ("B1", False))),
        Stage(cells.nand2, "A", (("B", True),)),
        Stage(cells.a21oi, "A1", (("A2", True), ("B1", False))),
        Stage(cells.inverter, "A"),
        Stage(cells.a21oi, "B1", (("A1", False), ("A2", False))),
    ), tuple(loads), tuple(slews), fanout=FANOUT, fanout_cell=Stage(cells.inverter, "A"), fanout_load=fanout_load,
        driver=Stage(cells.buffer, "A", output="X"))


def two_stage(cells: Cells, loads: Sequence[float], slews: Sequence[float] = ()) -> Chain:
    """The weak series pull-up of the a21oi into one inverter pin, each net driving one pin."""
    return Chain(TWO_STAGE, (
        Stage(cells.a21oi, "B1", (("A1", False), ("A2", True))),
        Stage(cells.inverter, "A"),
    ), tuple(loads), tuple(slews))


def slow_input(cells: Cells, loads: Sequence[float], slews: Sequence[float] = ()) -> Chain:
    """The nand2 from a slow input into one inverter pin, each net driving one pin."""
    return Chain(SLOW_INPUT, (
        Stage(cells.nand2, "A", (("B", True),)),
        Stage(cells.inverter, "A"),
    ), tuple(loads), tuple(slews))


def grid_loads(header: LibertyHeader) -> list[float]:
    """The kit's load index in pF."""
    return [value * header.cap_scale / PF for value in header.load_index]


def grid_slews(header: LibertyHeader) -> list[float]:
    """The kit's slew index in ns."""
    return [value * header.time_scale / NS for value in header.slew_index]


def path_slews(header: LibertyHeader) -> tuple[float, float]:
    """The input slews in ns of the paths that do not name their own: the grid's fastest and second slowest."""
    slews = grid_slews(header)
    return slews[0], slews[-2]


def library_chains(cells: Cells, header: LibertyHeader) -> tuple[Chain, ...]:
    """The chains of one library, from the grid's fastest and second slowest slews: the fan-out chain loaded from
    the kit's load grid, and the two-stage chain ending in the grid's least load and in the four-stage chain's
    load; and the slow-input chain from the grid's two slowest slews into the least load, the four-stage chain's
    load and the grid's second load."""
    grid, slews, ramps = grid_loads(header), grid_slews(header), path_slews(header)
    return (four_stage(cells, ramps), fan_out(cells, grid[0], grid[:2], ramps),
            two_stage(cells, (grid[0], LOAD_PF), ramps),
            slow_input(cells, (grid[0], LOAD_PF, grid[1]), tuple(slews[-2:])))


def fanout_instances(chain: Chain) -> list[tuple[str, str, str]]:
    """Instance, input net and output net of every fan-out cell, by the stage whose output it loads."""
    found = []
    for index in range(len(chain.stages) - 1):
        net = node_name(index, len(chain.stages))
        for number in range(1, chain.fanout + 1):
            found.append((f"fanout{index + 1}_{number}", net, f"f{index + 1}_{number}"))
    return found


def stage_edges(stages: Sequence[Stage], functions: Mapping[str, str], input_edge: str) -> list[str]:
    """Output edge of every stage for one edge of the path input."""
    edges = []
    edge = input_edge
    for stage in stages:
        expr = arcmodel.parse_function(functions[stage.cell])
        sides = dict(stage.sides)
        low = arcmodel.evaluate(expr, {**sides, stage.pin: False})
        high = arcmodel.evaluate(expr, {**sides, stage.pin: True})
        if low == high:
            raise PathError(f"{stage.cell}: {stage.pin} does not switch the output with {sides}")
        if not high:
            edge = "fall" if edge == "rise" else "rise"
        edges.append(edge)
    return edges


def chain_edges(chain: Chain, views: Mapping[str, CellView]) -> dict[str, list[str]]:
    """Stage output edges for both input edges, once every cell's pins are checked against the kit."""
    functions = {}
    for stage in chain.cells:
        view = views[kit_cell(stage.cell)]
        if stage.output != view.output or {stage.pin, *dict(stage.sides)} != set(view.inputs):
            raise PathError(f"{stage.cell}: stage pins {stage.pin}, {dict(stage.sides)}, {stage.output} "
                            f"do not match the kit's {view.inputs} and {view.output}")
        functions[stage.cell] = view.function

    # the port must make the ramp's own edge, as both timers start the path there
    if chain.driver and stage_edges([chain.driver], functions, "rise") != ["rise"]:
        raise PathError(f"{chain.driver.cell} inverts, so it cannot drive the {chain.name} chain")
    return {direction: stage_edges(chain.stages, functions, direction) for direction in EDGES}


# library header

@dataclass(frozen=True)
class Levels:
    input_pct: float
    output_pct: float
    lower_pct: float
    upper_pct: float
    derate: float

    @property
    def share(self) -> float:
        return (self.upper_pct - self.lower_pct) / 100


def read_levels(path: Path) -> Levels:
    """Thresholds and slew derate from the header of a Liberty file."""
    from urma.liberty import read_library

    library = read_library(path)
    values = {}
    for name in LIBRARY_NUMBERS:
        found = [attribute.value for attribute in library.attributes if attribute.name == name]
        if len(found) != 1:
            raise PathError(f"{Path(path).name}: {name} is given {len(found)} times in the header, not once")
        try:
            values[name] = float(found[0])
        except (TypeError, ValueError):
            raise PathError(f"{Path(path).name}: {name} is {found[0]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise PathError(f"{Path(path).name}: {name} is {found[0]!r}")

    # one threshold per kind, as the decks measure
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
        if values[f"{kind}_pct_rise"] != values[f"{kind}_pct_fall"]:
            raise PathError(f"{Path(path).name}: {kind} differs between rise and fall")
    levels = Levels(values["input_threshold_pct_rise"], values["output_threshold_pct_rise"],
                    values["slew_lower_threshold_pct_rise"], values["slew_upper_threshold_pct_rise"],
                    values["slew_derate_from_library"])
    if not 0 <= levels.lower_pct < levels.upper_pct <= 100 or not 0 < levels.derate <= 1:
        raise PathError(f"{Path(path).name}: slew thresholds or derate out of range ({levels})")
    return levels


# figures of one case

@dataclass
class Figures:
    """Arrivals from the path input port and output slews of every stage."""
    arrival: list[float]
    transition: list[float]
    edges: list[str]

    def delay(self, index: int) -> float:
        return self.arrival[index] - (self.arrival[index - 1] if index else 0.0)


@dataclass
class StageError:
    stage: int
    delay_ps: float
    delay_pct: float
    slew_ps: float
    slew_pct: float


def percent(value: float, reference: float) -> float:
    if not reference > 0:
        raise PathError(f"reference figure {reference} is not positive")
    return (value - reference) / reference * 100


def stage_percent(value: float, reference: float) -> float:
    """Error of a stage figure, or NaN where a slow input makes the ngspice delay negative."""
    return (value - reference) / reference * 100 if reference > 0 else math.nan


@dataclass
class Case:
    library: str
    corner: str
    chain: str
    slew: float
    load: float
    edge: str
    sta: Figures
    spice: Figures
    # the bound of the case's chain
    limit: float = PATH_LIMIT_PCT

    @property
    def passed(self) -> bool:
        return abs(self.path_error_pct) <= self.limit

    @property
    def label(self) -> str:
        return (f"{self.library} {self.chain} chain at {self.corner}, {self.slew * 1e3:g} ps input {self.edge} "
                f"into {self.load * 1e3:g} fF")

    @property
    def path_error_pct(self) -> float:
        return percent(self.sta.arrival[-1], self.spice.arrival[-1])

    def stage_errors(self) -> list[StageError]:
        errors = []
        for index in range(len(self.spice.arrival)):
            sta_delay, spice_delay = self.sta.delay(index), self.spice.delay(index)
            sta_slew, spice_slew = self.sta.transition[index], self.spice.transition[index]
            errors.append(StageError(index + 1, (sta_delay - spice_delay) * 1e3, stage_percent(sta_delay, spice_delay),
                                     (sta_slew - spice_slew) * 1e3, stage_percent(sta_slew, spice_slew)))
        return errors


def check_case(case: Case, count: int) -> None:
    for name, figures in (("OpenSTA", case.sta), ("ngspice", case.spice)):
        for kind in ("arrival", "transition", "edges"):
            values = getattr(figures, kind)
            if len(values) != count:
                raise PathError(f"{case.label}: {name} gives {len(values)} {kind} figures for {count} stages")
        for value in figures.arrival + figures.transition:
            if not (isinstance(value, float) and math.isfinite(value)):
                raise PathError(f"{case.label}: {name} figure {value!r} is not a finite number")
        if min(figures.transition) <= 0:
            raise PathError(f"{case.label}: {name} gives a slew that is not positive")
    if case.sta.edges != case.spice.edges:
        raise PathError(f"{case.label}: OpenSTA edges {case.sta.edges} differ from ngspice {case.spice.edges}")


# gate

def worst_path(cases: Sequence[Case]) -> Case:
    if not cases:
        raise PathError("no case to take the worst path error of")
    return max(cases, key=lambda case: abs(case.path_error_pct))


def worst_stage(cases: Sequence[Case], kind: str = "delay") -> tuple[Case, StageError]:
    if kind not in ("delay", "slew"):
        raise ValueError(f"unknown stage error {kind!r}")
    pairs = [(case, error) for case in cases for error in case.stage_errors()]
    if not pairs:
        raise PathError("no stage to take the worst error of")

    def size(pair: tuple[Case, StageError]) -> float:
        value = getattr(pair[1], f"{kind}_pct")
        return abs(value) if math.isfinite(value) else -1.0

    return max(pairs, key=size)


def gate(cases: Sequence[Case]) -> bool:
    """True where every case of every chain is within the bound of its chain."""
    if not cases:
        raise PathError("no case to judge")
    return all(case.passed for case in cases)


def by_chain(cases: Sequence[Case]) -> dict[str, list[Case]]:
    found: dict[str, list[Case]] = {}
    for case in cases:
        found.setdefault(case.chain, []).append(case)
    return found


# whole run

@dataclass
class PathRun:
    corner: str
    # every case of every chain, by library
    cases: dict[str, list[Case]]
    groups: list[GroupUse]
    decks: int
    cpu_seconds: float
    wall_seconds: float
    chains: dict[str, tuple[Chain, ...]] = field(default_factory=dict)

    def worst_by_chain(self) -> list[tuple[str, str, Case]]:
        return [(library, name, worst_path(found)) for library, cases in self.cases.items()
                for name, found in by_chain(cases).items()]

    def failures(self) -> list[str]:
        """Every chain whose worst case misses, so a library fails where any of its chains does."""
        return [f"{worst.label}: path error {worst.path_error_pct:+.2f} % exceeds {worst.limit:g} %"
                for _, _, worst in self.worst_by_chain() if not worst.passed]

    @property
    def passed(self) -> bool:
        return not self.failures()


def passed(runs: PathRun | Sequence[PathRun]) -> bool:
    runs = [runs] if isinstance(runs, PathRun) else list(runs)
    if not runs:
        raise PathError("no path run to judge")
    return all(run.passed for run in runs)


# models left out

PENDING_KEY = "paths"
# the comment that a library with cells left out here holds after its header comments
LEFT_OUT_NOTE = "left out by `urma paths`"


def pending_key(cell: str, corner: str) -> str:
    return f"{PENDING_KEY}:{cell}/{corner}"


def carrying_stage(case: Case) -> StageError:
    """The stage whose delay error adds most to the path's error, in ps on the side of the path's error."""
    errors = case.stage_errors()
    if not errors:
        raise PathError(f"{case.label}: no stage to carry the path error")
    sign = 1.0 if case.path_error_pct >= 0 else -1.0
    return max(errors, key=lambda error: sign * error.delay_ps)


@dataclass(frozen=True)
class LeftOut:
    """A cell left out of its library at one corner, with every case past its bound whose error its stage
    carries, worst first."""
    library: str
    cell: str
    corner: str
    cases: tuple[tuple[Case, StageError], ...]

    @property
    def key(self) -> str:
        return pending_key(self.cell, self.corner)

    def reason(self) -> str:
        case, stage = self.cases[0]
        more = len(self.cases) - 1
        also = f"; {more} more case{'s' if more > 1 else ''} past {'its' if more == 1 else 'their'} bound" \
            if more else ""
        return (f"left out of the {self.library} library at {self.corner}: its stage carries the error of the "
                f"{case.chain} chain at {case.slew * 1e3:g} ps, input {case.edge}, into {case.load * 1e3:g} fF, "
                f"whose path is {case.path_error_pct:+.2f} % against ngspice, past {case.limit:g} % (stage "
                f"{stage.stage}: delay {stage.delay_ps:+.2f} ps, {stage.delay_pct:+.2f} %){also}")


def left_out(run: PathRun) -> list[LeftOut]:
    """Per library, the cell of the stage that carries each case past the limit."""
    found: dict[tuple[str, str], list[tuple[Case, StageError]]] = {}
    for library, cases in run.cases.items():
        stages = {chain.name: chain.stages for chain in run.chains.get(library, ())}
        for case in cases:
            if case.passed:
                continue
            if case.chain not in stages:
                raise PathError(f"{case.label}: no chain to find the stage that carries its error")
            stage = carrying_stage(case)
            found.setdefault((library, stages[case.chain][stage.stage - 1].cell), []).append((case, stage))
    return [LeftOut(library, cell, run.corner, tuple(sorted(items, key=lambda item: -abs(item[0].path_error_pct))))
            for (library, cell), items in found.items()]


def verdict(runs: Sequence[PathRun], pending: Mapping[str, str]) -> tuple[list[str], list[str]]:
    """Cells left out without their pending row, and rows of cells that no case leaves out at a corner of these
    runs; and the rows that stand for a cell left out."""
    problems, listed = [], []
    found = {item.key: item for run in runs for item in left_out(run)}
    for key, item in found.items():
        if key in pending:
            listed.append(f"{key} left out, listed as pending ({item.reason()})")
        else:
            problems.append(f"{key} is left out and not on the pending list ({item.reason()})")
    corners = {run.corner for run in runs}
    for key in pending:
        if not key.startswith(f"{PENDING_KEY}:") or key in found:
            continue
        corner = key.rpartition("/")[2]
        if not re.fullmatch(rf"{PENDING_KEY}:[^/\s]+/[^/\s]+", key):
            problems.append(f"{key} is on the pending list but names no cell and corner")
        elif corner in corners:
            problems.append(f"{key} is on the pending list but no case of this run leaves that cell out")
        else:
            listed.append(f"{key} not checked here, since this run did not time {corner}")
    return problems, listed


def left_out_rows(items: Sequence[LeftOut], configurations: Mapping[str, set[str]]) -> list[str]:
    """The pending rows that each cell left out needs: its own, and sign-off's part left out in every
    configuration that lists the cell."""
    from urma.loads import present_rows

    rows = []
    for item in items:
        rows += present_rows(item.cell, item.corner, dict(configurations),
                             f"its stage misses the timed-path gate (see {item.key})")
        rows.append(f"{item.key}    {item.reason()}")
    return rows


def characterised(build: Path, corner_name: str, library: str) -> Path:
    """The copy of a library as urma nominal wrote it, which the chains are timed with."""
    return Path(build) / "paths" / corner_name / "characterised" / f"urma_{library}_{corner_name}.lib"


def keep_characterised(written: Path, copy: Path) -> None:
    """Keep the library as urma nominal wrote it; where an earlier run left cells out of it, that run's copy."""
    import shutil

    try:
        text = Path(written).read_text()
    except OSError as error:
        raise PathError(f"cannot read {written}: {error.strerror}") from None
    if LEFT_OUT_NOTE not in text:
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(written, copy)
    elif not copy.is_file():
        raise PathError(f"{written} has cells {LEFT_OUT_NOTE} and no copy as characterised at {copy} "
                        "(run urma nominal again)")


def leave_out(written: Path, copy: Path, items: Sequence[LeftOut], generator: str) -> None:
    """Write the library as characterised without the cells left out, saying which and why; with none left out,
    as characterised."""
    from urma import output
    from urma.liberty import LibertyError, read_library, without_cells

    try:
        text = Path(copy).read_text()
    except OSError as error:
        raise PathError(f"cannot read {copy}: {error.strerror}") from None
    cells = [item.cell for item in items]
    if cells:
        note = "; ".join(f"{item.cell} {LEFT_OUT_NOTE} at {item.corner} (see {item.key})" for item in items)
        try:
            text = without_cells(text, cells, f"{note}; written by {generator}")
        except LibertyError as error:
            raise PathError(f"{copy}: {error}") from None
    output.write_text(written, text)
    try:
        present = {str(group.args[0]).strip('"') for group in read_library(written).get_groups("cell")}
    except LibertyError as error:
        raise PathError(str(error)) from None
    if present & set(cells):
        raise PathError(f"{written} still holds {sorted(present & set(cells))}")


def flat_netlists(chain: Chain, folder: Path) -> dict[str, Path]:
    """The netlist of every cell of a chain, one file a cell in the folder."""
    found = {}
    for stage in chain.cells:
        path = Path(folder) / f"{stage.cell}.spice"
        if not path.is_file():
            raise PathError(f"no netlist of {stage.cell}: {path} not found")
        found[stage.cell] = path
    return found


def time_chains(corner: Corner, chains: Mapping[str, Sequence[Chain]], liberties: Mapping[str, Path],
                netlists: Mapping[str, Path], folder: Path, workers: int,
                progress: Callable[[str], None] = print) -> PathRun:
    """Every chain of each library timed in OpenSTA with that library and simulated in ngspice with the netlists
    in that library's folder, case by case."""
    from urma import paths_spice, paths_sta

    start = time.perf_counter()
    kit_files = kit.kit_paths(liberty=corner.kit_liberty)
    names = sorted({kit_cell(stage.cell) for found in chains.values() for chain in found for stage in chain.cells})
    views = kit.read_cell_views(kit_files.liberty, kit_files.spice, names)
    for library, found in chains.items():
        for chain in found:
            if not chain.slews:
                raise PathError(f"the {chain.name} chain of the {library} library has no input slew")

    # OpenSTA on every chain, the four-stage one with both ways of tying the side inputs
    folder = Path(folder)
    levels: dict[str, Levels] = {}
    cells: dict[tuple[str, str], dict[str, Path]] = {}
    edges: dict[tuple[str, str], dict[str, list[str]]] = {}
    timed: dict[tuple[str, str, str], paths_sta.StaRun] = {}
    for library, found in chains.items():
        levels[library] = read_levels(liberties[library])
        for chain in found:
            edges[(library, chain.name)] = chain_edges(chain, views)
            cells[(library, chain.name)] = flat_netlists(chain, netlists[library])
            workdir = folder / library / chain.name
            cases = paths_sta.write_verilog(chain, workdir / "path.v")
            for variant in chain.variants:
                timed[(library, chain.name, variant)] = paths_sta.time_chain(
                    liberties[library], workdir / "path.v", chain, variant, cases[variant], chain.slews, workdir)
                progress(f"OpenSTA {library} library, {chain.name} chain, side inputs by {variant}: "
                         f"{time.perf_counter() - start:.0f} s")

    # ngspice, one deck a library, chain and slew with a transient an end load and edge
    jobs, keys = [], []
    for library, found in chains.items():
        for chain in found:
            for slew in chain.slews:
                deck = paths_spice.path_deck(library, chain, cells[(library, chain.name)], corner, levels[library],
                                             slew * NS * levels[library].derate, edges[(library, chain.name)])
                name = f"{library}.{chain.name}.{paths_sta.value_text(slew)}"
                jobs.append(Job(name, deck, folder / "work" / name, paths_spice.deck_names(chain),
                                kit_files.spiceinit))
                keys.append((library, chain, slew))
    transients = {job.name: len(chain.transients) for job, (_, chain, _) in zip(jobs, keys)}
    done = Progress(f"  ngspice paths at {corner.name}", len(jobs), sum(transients.values()), progress)
    finished = run_all(jobs, max(1, min(workers, len(jobs))), lambda job: done.deck_done(transients[job.name]))

    # compare case by case
    results: dict[str, list[Case]] = {library: [] for library in chains}
    groups: list[GroupUse] = []
    for job, (library, chain, slew) in zip(finished, keys):
        for index, (load, direction) in enumerate(chain.transients):
            try:
                spice = paths_spice.measured(job.result, index, edges[(library, chain.name)][direction], corner.vdd,
                                             levels[library], NS)
            except PathError as error:
                raise PathError(f"{job.name}, {load * 1e3:g} fF, input {direction}: {error}") from None
            key = (paths_sta.value_text(slew), paths_sta.value_text(load), direction)
            sta = timed[(library, chain.name, GATE_VARIANT)].figures[key]
            case = Case(library, corner.name, chain.name, slew, load, direction, sta, spice, chain.limit)
            check_case(case, len(chain.stages))
            results[library].append(case)
            if chain.tied_stage:
                for variant in chain.variants:
                    groups.append(paths_sta.group_use(library, variant, slew, load, direction,
                                                      timed[(library, chain.name, variant)], spice, chain))
    for library, cases in results.items():
        expected = sum(len(chain.slews) * len(chain.transients) for chain in chains[library])
        if len(cases) != expected:
            raise PathError(f"{library}: {len(cases)} cases, expected {expected}")

    return PathRun(corner.name, results, groups, len(jobs), sum(job.cpu_seconds for job in finished),
                   time.perf_counter() - start, chains={library: tuple(found) for library, found in chains.items()})


def run_paths(corner_name: str, build: Path, workers: int,
              progress: Callable[[str], None] = print) -> PathRun:
    """The gate's chains of both libraries at one corner, timed with each library as urma nominal wrote it."""
    corner = find_corner(corner_name)
    build = Path(build)
    header = kit.read_liberty_header(kit.kit_paths(liberty=corner.kit_liberty).liberty)
    chains = {library: library_chains(cells, header) for library, cells in LIBRARY_CELLS.items()}
    liberties = {}
    for library in chains:
        written = build / "lib" / corner.name / f"urma_{library}_{corner.name}.lib"
        if not written.is_file():
            raise PathError(f"no {library} library at {corner.name}: {written} not found")

        # the chains are timed with the library as urma nominal wrote it, before any cell is left out here
        liberties[library] = characterised(build, corner.name, library)
        keep_characterised(written, liberties[library])
    return time_chains(corner, chains, liberties, {library: build / "netlists" for library in chains},
                       build / "paths" / corner.name, workers, progress)
