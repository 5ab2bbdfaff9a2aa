"""Timed-path check"""

from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping, Sequence

from urma import arcs as arcmodel
from urma import kit
from urma import output
from urma.cells import PAIRS, kit_cell
from urma.corners import Corner, corner as find_corner
from urma.downstream import STA_BAD_LINE, run_tool
from urma.nominal import max_step
from urma.spice import Job, Progress, render, run_all

REPO = Path(__file__).resolve().parent.parent
STA_SCRIPT = REPO / "sta" / "time_path.tcl"

# the specification's bound for a timed path
PATH_LIMIT_PCT = 10.0

# figures are held in ns, the unit that time_path.tcl sets
NS = 1e-9
LOAD_PF = 0.010
INPUT = "in"
OUTPUT = "out"
SETTLE_SHARE = 0.01
STAGE_WINDOW = 200e-12
T1 = 50e-12

# OpenSTA prints six decimals, so figures that agree to this are the same table value
MATCH_NS = 1.5e-6

CONSTANTS = "constants"
CASE_ANALYSIS = "case analysis"
VARIANTS = (CONSTANTS, CASE_ANALYSIS)
GATE_VARIANT = CONSTANTS
TOPS = {CONSTANTS: "path_constants", CASE_ANALYSIS: "path_case_analysis"}

LIBRARY_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STAGE_LINE = re.compile(
    rf"PATH stage slew=(\S+) input=(rise|fall) index=(\d+) pin=(\S+) edge=(rise|fall)"
    rf" arrival=({NUMBER}) transition=({NUMBER})")
ARC_LINE = re.compile(
    rf"PATH arc slew=(\S+) index=(\d+) from=(\S+) cond=(\S+) disabled=(yes|no)"
    rf" arc=(rise|fall)-(rise|fall) delay=({NUMBER}) transition=({NUMBER})")
END_LINE = "PATH end"


class PathError(Exception):
    """A timed-path figure is missing, garbled or out of bounds."""


# chain of stages

@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    sides: tuple[tuple[str, bool], ...]
    output: str = "Y"


def node_name(index: int, count: int) -> str:
    return OUTPUT if index == count - 1 else f"n{index + 1}"


def chain(a21oi: str, inverter: str, nand2: str) -> tuple[Stage, ...]:
    return (
        Stage(a21oi, "A1", (("A2", True), ("B1", False))),
        Stage(inverter, "A", ()),
        Stage(a21oi, "B1", (("A1", False), ("A2", False))),
        Stage(nand2, "A", (("B", True),)),
    )


CHAINS = {
    "complex": chain("sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_nand2_1"),
    "nand2": chain(PAIRS["sg13g2_a21oi_1"], PAIRS["sg13g2_inv_1"], PAIRS["sg13g2_nand2_1"]),
}

# the second a21oi stage, whose B1 timing differs by side state
TIED_STAGE = 3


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
    slew: float
    edge: str
    sta: Figures
    spice: Figures

    @property
    def label(self) -> str:
        return f"{self.library} at {self.corner}, {self.slew * 1e3:g} ps input {self.edge}"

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


def gate(cases: Sequence[Case], limit: float = PATH_LIMIT_PCT) -> bool:
    return abs(worst_path(cases).path_error_pct) <= limit


# OpenSTA

@dataclass(frozen=True)
class ArcFigure:
    slew: str
    stage: int
    source: str
    cond: str
    disabled: bool
    from_edge: str
    to_edge: str
    delay: float
    transition: float

    @property
    def pin(self) -> str:
        return self.source.rsplit("/", 1)[-1]

    @property
    def group(self) -> str:
        when = "no when" if self.cond == "-" else self.cond.replace("*", "&")
        return f"{self.pin} ({when})"


@dataclass
class StaRun:
    figures: dict[tuple[str, str], Figures]
    arcs: list[ArcFigure]


def slew_text(slew: float) -> str:
    return f"{slew:.6g}"


def tagged_lines(text: str, tag: str, end: str, error: type[Exception]):
    """The numbered lines of a script's output that start with its tag, up to its end line, which must come last."""
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(tag):
            continue
        if ended:
            raise error(f"OpenSTA line {number} follows the end line: {line!r}")
        if line.strip() == end:
            ended = True
            continue
        yield number, line.strip()
    if not ended:
        raise error("OpenSTA output has no end line")


def parse_sta(text: str, pins: Sequence[str], slews: Sequence[str]) -> StaRun:
    """Stage and arc lines of time_path.tcl, every one required."""
    stages: dict[tuple[str, str], dict[int, tuple[str, str, float, float]]] = {}
    arc_lines: list[ArcFigure] = []
    for number, line in tagged_lines(text, "PATH", END_LINE, PathError):
        match = STAGE_LINE.fullmatch(line)
        if match:
            slew, direction, index, pin, edge, arrival, transition = match.groups()
            seen = stages.setdefault((slew, direction), {})
            if int(index) in seen:
                raise PathError(f"OpenSTA line {number}: stage {index} printed twice")
            seen[int(index)] = (pin, edge, float(arrival), float(transition))
            continue
        match = ARC_LINE.fullmatch(line)
        if match:
            slew, index, source, cond, disabled, from_edge, to_edge, delay, transition = match.groups()
            arc_lines.append(ArcFigure(slew, int(index), source, cond, disabled == "yes", from_edge, to_edge,
                                       float(delay), float(transition)))
            continue
        raise PathError(f"OpenSTA line {number} does not parse: {line!r}")

    # every stage of every case
    figures = {}
    for slew in slews:
        for direction in ("rise", "fall"):
            seen = stages.pop((slew, direction), {})
            rows = []
            for index, pin in enumerate(pins, 1):
                if index not in seen:
                    raise PathError(f"OpenSTA gives no figure for stage {index} at slew {slew}, input {direction}")
                if seen[index][0] != pin:
                    raise PathError(f"OpenSTA stage {index} is {seen[index][0]}, expected {pin}")
                rows.append(seen.pop(index))
            if seen:
                raise PathError(f"OpenSTA gives stages {sorted(seen)} beyond the chain")
            figures[(slew, direction)] = Figures([row[2] for row in rows], [row[3] for row in rows],
                                                 [row[1] for row in rows])
    if stages:
        raise PathError(f"OpenSTA gives cases that were not asked for: {sorted(stages)}")
    for slew in slews:
        for index in range(1, len(pins) + 1):
            if not any(arc.slew == slew and arc.stage == index for arc in arc_lines):
                raise PathError(f"OpenSTA gives no arc of stage {index} at slew {slew}")
    return StaRun(figures, arc_lines)


def verilog(stages: Sequence[Stage], name: str, tied: bool) -> tuple[str, list[tuple[str, int]]]:
    """One module of the chain, with its side inputs as constants or as ports."""
    ports = [INPUT, OUTPUT]
    cases: list[tuple[str, int]] = []
    lines = []
    previous = INPUT
    for index, stage in enumerate(stages):
        node = node_name(index, len(stages))
        connections = [f".{stage.output}({node})", f".{stage.pin}({previous})"]
        for pin, value in stage.sides:
            if tied:
                connections.append(f".{pin}(1'b{int(value)})")
            else:
                port = f"side{index + 1}_{pin}"
                ports.append(port)
                cases.append((port, int(value)))
                connections.append(f".{pin}({port})")
        lines.append(f"  {stage.cell} stage{index + 1} ({', '.join(connections)});")
        previous = node

    inner = [node_name(index, len(stages)) for index in range(len(stages) - 1)]
    inputs = [port for port in ports if port != OUTPUT]
    text = [f"module {name} ({', '.join(ports)});",
            f"  input {', '.join(inputs)};",
            f"  output {OUTPUT};"]
    if inner:
        text.append(f"  wire {', '.join(inner)};")
    return "\n".join(text + lines + ["endmodule", ""]), cases


def write_verilog(stages: Sequence[Stage], path: Path) -> dict[str, list[tuple[str, int]]]:
    modules, cases = [], {}
    for variant in VARIANTS:
        text, cases[variant] = verilog(stages, TOPS[variant], variant == CONSTANTS)
        modules.append(text)
    output.write_text(path, "\n".join(modules))
    return cases


def time_chain(liberty: Path, netlist: Path, variant: str, cases: Sequence[tuple[str, int]],
               stages: Sequence[Stage], slews: Sequence[float], workdir: Path) -> StaRun:
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise PathError(f"Liberty file not found: {liberty}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    pins = [f"stage{index + 1}/{stage.output}" for index, stage in enumerate(stages)]
    texts = [slew_text(slew) for slew in slews]
    output = run_tool("sta", ["sta", "-no_init", "-exit", str(STA_SCRIPT)], {
        "URMA_LIBERTY": str(liberty),
        "URMA_NETLIST": str(Path(netlist).resolve()),
        "URMA_TOP": TOPS[variant],
        "URMA_CASES": " ".join(f"{port} {value}" for port, value in cases),
        "URMA_INPUT": INPUT,
        "URMA_OUTPUT": OUTPUT,
        "URMA_STAGES": " ".join(pins),
        "URMA_SLEWS": " ".join(texts),
        "URMA_LOAD": f"{LOAD_PF:.6g}",
    }, workdir, f"sta_{variant.replace(' ', '_')}.log", STA_BAD_LINE)
    return parse_sta(output, pins, texts)


# ngspice

def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    """Port order of a cell's flat netlist, from its .subckt line."""
    from urma.netlist import NetlistError, read_subckts

    try:
        subckts = read_subckts(Path(netlist))
    except NetlistError as error:
        raise PathError(f"flat netlist of {cell}: {error}") from error
    if cell not in subckts:
        raise PathError(f"{Path(netlist).name} defines no .subckt {cell}")
    return tuple(subckts[cell].ports)


def instance_line(index: int, stage: Stage, ports: Sequence[str], previous: str, node: str) -> str:
    nodes = {stage.output: node, stage.pin: previous, "VDD": "vdd", "VSS": "vss"}
    for pin, value in stage.sides:
        nodes[pin] = "vdd" if value else "vss"
    unknown = [port for port in ports if port not in nodes]
    unused = [pin for pin in nodes if pin not in ports]
    if unknown or unused:
        raise PathError(f"{stage.cell}: ports {list(ports)} do not match the stage "
                        f"(no node for {unknown}, no port for {unused})")
    return f"xstage{index + 1} {' '.join(nodes[port] for port in ports)} {stage.cell}"


@dataclass(frozen=True)
class Window:
    slew: float
    tstop: float
    tend: float
    tmax: float


def window(slew_seconds: float, share: float, count: int, load_farads: float) -> Window:
    ramp = slew_seconds / share
    span = 1.5 * ramp + count * (STAGE_WINDOW + 4e4 * load_farads)
    tstop = T1 + span

    return Window(slew_seconds, tstop, tstop + span / 50, max_step(slew_seconds, span))


def stage_measures(index: int, input_node: str, input_edge: str, nodes: Sequence[str], edges: Sequence[str],
                   vdd: float, levels: Levels, tstop: float) -> str:
    """Arrival, slew and end level of each stage output of one case, named as measured() reads them."""
    mid_in, mid_out = vdd * levels.input_pct / 100, vdd * levels.output_pct / 100
    low, high = vdd * levels.lower_pct / 100, vdd * levels.upper_pct / 100
    measures = []
    for number, (node, edge) in enumerate(zip(nodes, edges, strict=True), 1):
        start, stop = (low, high) if edge == "rise" else (high, low)
        measures.append(render("path_stage.sp", {
            "stage": number, "index": index, "input": input_node, "node": node, "edge": edge,
            "input_edge": input_edge, "vin_mid": f"{mid_in:.6g}", "vout_mid": f"{mid_out:.6g}",
            "vout_from": f"{start:.6g}", "vout_to": f"{stop:.6g}", "tstop": f"{tstop:.6e}",
        }).rstrip("\n"))
    return "\n".join(measures)


def deck_values(library: str, corner: Corner, slew_seconds: float, levels: Levels,
                netlists: Sequence[Path]) -> dict[str, object]:
    """The title, models, netlists, supply and input ramp of a path deck."""
    includes = dict.fromkeys(Path(path).resolve() for path in netlists)
    return {
        "library": library,
        "corner": corner.name,
        "slew_label": f"{slew_seconds * 1e12:g} ps",
        "models": corner.models,
        "includes": "\n".join(f".include {path}" for path in includes),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "slew": f"{slew_seconds:.6e}",
        "t1": f"{T1:.6e}",
        "ramp_share": f"{levels.share:.6g}",
    }


def path_deck(library: str, stages: Sequence[Stage], netlists: Mapping[str, Path], corner: Corner,
              levels: Levels, slew_seconds: float, edges: Mapping[str, list[str]]) -> str:
    vdd = corner.vdd
    timing = window(slew_seconds, levels.share, len(stages), LOAD_PF * 1e-12)

    instances = []
    previous = INPUT
    for index, stage in enumerate(stages):
        node = node_name(index, len(stages))
        instances.append(instance_line(index, stage, subckt_ports(netlists[stage.cell], stage.cell), previous, node))
        previous = node

    blocks = []
    nodes = [node_name(number, len(stages)) for number in range(len(stages))]
    for index, direction in enumerate(("rise", "fall")):
        measures = stage_measures(index, INPUT, direction, nodes, edges[direction], vdd, levels, timing.tstop)
        blocks.append(render("path_case.sp", {
            "index": index, "edge": direction,
            "vstart": 0 if direction == "rise" else vdd, "vend": vdd if direction == "rise" else 0,
            "tstep": f"{timing.tmax:.6e}", "tend": f"{timing.tend:.6e}", "tmax": f"{timing.tmax:.6e}",
            "measures": measures,
        }).rstrip("\n"))

    return render("path.sp", {
        **deck_values(library, corner, slew_seconds, levels, [netlists[stage.cell] for stage in stages]),
        "stages": "\n".join(instances),
        "output": OUTPUT,
        "load": f"{LOAD_PF * 1e-12:.6e}",
        "cases": "\n".join(blocks),
    })


def deck_names(count: int) -> list[str]:
    return [f"{kind}{stage}_{index}" for index in range(2) for stage in range(1, count + 1) for kind in "asv"]


def measured(values: Mapping[str, float], index: int, edges: Sequence[str], vdd: float, levels: Levels,
             time_scale: float) -> Figures:
    """Stage figures of one transient, in units of time_scale seconds."""
    arrival, transition = [], []
    for stage, edge in enumerate(edges, 1):
        names = {kind: f"{kind}{stage}_{index}" for kind in "asv"}
        missing = [name for name in names.values() if name not in values]
        if missing:
            raise PathError(f"ngspice gives no {', '.join(missing)}")
        rail = vdd if edge == "rise" else 0.0
        level = values[names["v"]]
        if abs(level - rail) > SETTLE_SHARE * vdd:
            raise PathError(f"stage {stage} ends at {level:.4g} V, not within {SETTLE_SHARE:.0%} of {rail} V")
        arrival.append(values[names["a"]] / time_scale)
        transition.append(values[names["s"]] / time_scale / levels.derate)
    return Figures(arrival, transition, list(edges))


# timing groups of the tied stage

@dataclass
class GroupUse:
    library: str
    variant: str
    slew: float
    edge: str
    stage_edge: str
    delay: float
    delay_groups: list[str]
    own_transition: float
    transition: float
    transition_groups: list[str]
    spice_transition: float
    path_error_pct: float

    @property
    def shared(self) -> bool:
        return bool(set(self.delay_groups) & set(self.transition_groups))


def group_use(library: str, variant: str, slew: float, edge: str, sta: StaRun, spice: Figures,
              stages: Sequence[Stage], stage: int = TIED_STAGE) -> GroupUse:
    """Arcs into one stage whose own delay and slew equal those on the path."""
    figures = sta.figures[(slew_text(slew), edge)]
    index = stage - 1
    from_edge = figures.edges[index - 1] if index else edge
    to_edge = figures.edges[index]
    delay, transition = figures.delay(index), figures.transition[index]
    arcs = [arc for arc in sta.arcs if arc.slew == slew_text(slew) and arc.stage == stage and arc.to_edge == to_edge]
    switching = f"stage{stage}/{stages[index].pin}"
    delay_arcs = [arc for arc in arcs
                  if arc.source == switching and arc.from_edge == from_edge and abs(arc.delay - delay) <= MATCH_NS]
    transition_groups = [arc.group for arc in arcs if abs(arc.transition - transition) <= MATCH_NS]
    own = delay_arcs[0].transition if delay_arcs else math.nan
    return GroupUse(library, variant, slew, edge, to_edge, delay, [arc.group for arc in delay_arcs], own,
                    transition, transition_groups, spice.transition[index],
                    percent(figures.arrival[-1], spice.arrival[-1]))


# whole run

@dataclass
class PathRun:
    corner: str
    cases: dict[str, list[Case]]
    groups: list[GroupUse]
    decks: int
    cpu_seconds: float
    wall_seconds: float
    limit: float = PATH_LIMIT_PCT
    stages: dict[str, tuple[Stage, ...]] = field(default_factory=dict)

    def failures(self) -> list[str]:
        found = []
        for library, cases in self.cases.items():
            worst = worst_path(cases)
            if abs(worst.path_error_pct) > self.limit:
                found.append(f"{worst.label}: path error {worst.path_error_pct:+.2f} % exceeds {self.limit:g} %")
        return found

    @property
    def passed(self) -> bool:
        return not self.failures()


def passed(runs: PathRun | Sequence[PathRun]) -> bool:
    runs = [runs] if isinstance(runs, PathRun) else list(runs)
    if not runs:
        raise PathError("no path run to judge")
    return all(run.passed for run in runs)


def run_paths(corner_name: str, build: Path, workers: int,
              progress: Callable[[str], None] = print) -> PathRun:
    start = time.perf_counter()
    corner = find_corner(corner_name)
    build = Path(build)
    kit_files = kit.kit_paths(liberty=corner.kit_liberty)
    header = kit.read_liberty_header(kit_files.liberty)

    # fastest and second slowest grid slews
    slews = [value * header.time_scale / NS for value in (header.slew_index[0], header.slew_index[-2])]
    cells = sorted({kit_cell(stage.cell) for stages in CHAINS.values() for stage in stages})
    views = kit.read_cell_views(kit_files.liberty, kit_files.spice, cells)

    # OpenSTA on both ways of tying the side inputs
    folder = build / "paths" / corner.name
    sta_runs: dict[tuple[str, str], StaRun] = {}
    edges: dict[str, dict[str, list[str]]] = {}
    levels: dict[str, Levels] = {}
    netlists: dict[str, dict[str, Path]] = {}
    for library, stages in CHAINS.items():
        functions = {}
        for stage in stages:
            view = views[kit_cell(stage.cell)]
            if stage.output != view.output or {stage.pin, *dict(stage.sides)} != set(view.inputs):
                raise PathError(f"{stage.cell}: stage pins {stage.pin}, {dict(stage.sides)}, {stage.output} "
                                f"do not match the kit's {view.inputs} and {view.output}")
            functions[stage.cell] = view.function
        edges[library] = {direction: stage_edges(stages, functions, direction) for direction in ("rise", "fall")}
        liberty = build / "lib" / corner.name / f"urma_{library}_{corner.name}.lib"
        if not liberty.is_file():
            raise PathError(f"no {library} library at {corner.name}: {liberty} not found")
        levels[library] = read_levels(liberty)
        netlists[library] = {}
        for stage in stages:
            path = build / "netlists" / f"{stage.cell}.spice"
            if not path.is_file():
                raise PathError(f"no flat netlist of {stage.cell}: {path} not found (run the characterisation)")
            netlists[library][stage.cell] = path

        workdir = folder / library
        cases = write_verilog(stages, workdir / "path.v")
        for variant in VARIANTS:
            sta_runs[(library, variant)] = time_chain(liberty, workdir / "path.v", variant, cases[variant],
                                                      stages, slews, workdir)
            progress(f"OpenSTA {library} library, side inputs by {variant}: "
                     f"{time.perf_counter() - start:.0f} s")

    # ngspice, one deck a library and slew with a transient an edge
    jobs, keys = [], []
    for library, stages in CHAINS.items():
        for slew in slews:
            seconds = slew * NS * levels[library].derate
            deck = path_deck(library, stages, netlists[library], corner, levels[library], seconds,
                             edges[library])
            name = f"{library}.{slew_text(slew)}"
            jobs.append(Job(name, deck, folder / "work" / name, deck_names(len(stages)), kit_files.spiceinit))
            keys.append((library, slew))
    done = Progress(f"  ngspice paths at {corner.name}", len(jobs), 2 * len(jobs), progress)
    finished = run_all(jobs, min(workers, len(jobs)), lambda job: done.deck_done(2))

    # compare case by case
    results: dict[str, list[Case]] = {library: [] for library in CHAINS}
    groups: list[GroupUse] = []
    for job, (library, slew) in zip(finished, keys):
        stages = CHAINS[library]
        for index, direction in enumerate(("rise", "fall")):
            try:
                spice = measured(job.result, index, edges[library][direction], corner.vdd, levels[library], NS)
            except PathError as error:
                raise PathError(f"{job.name}, input {direction}: {error}") from None
            sta = sta_runs[(library, GATE_VARIANT)].figures[(slew_text(slew), direction)]
            case = Case(library, corner.name, slew, direction, sta, spice)
            check_case(case, len(stages))
            results[library].append(case)
            for variant in VARIANTS:
                groups.append(group_use(library, variant, slew, direction, sta_runs[(library, variant)], spice,
                                        stages))
    for library, cases in results.items():
        if len(cases) != 2 * len(slews):
            raise PathError(f"{library}: {len(cases)} cases, expected {2 * len(slews)}")

    return PathRun(corner.name, results, groups, len(jobs), sum(job.cpu_seconds for job in finished),
                   time.perf_counter() - start, stages=dict(CHAINS))


# report

def report(runs: PathRun | Sequence[PathRun], generator: str) -> str:
    runs = [runs] if isinstance(runs, PathRun) else list(runs)
    if not runs:
        raise PathError("no path run to report")
    decks = sum(run.decks for run in runs)
    cpu = sum(run.cpu_seconds for run in runs)
    wall = sum(run.wall_seconds for run in runs)
    limit = runs[0].limit
    lines = [
        "# Timed paths",
        "",
        f"Generated by {generator}. {decks} ngspice decks, {cpu:.0f} CPU seconds of the ngspice processes "
        f"({wall:.0f} s wall).",
        "",
        "Each chain is timed in OpenSTA with the library of its corner and simulated in ngspice with the same "
        f"transistors, into {LOAD_PF * 1e3:g} fF. The side inputs are constants in the netlist that OpenSTA reads "
        "and are tied to the rails in ngspice. Every error is OpenSTA less ngspice, so a positive error is "
        f"pessimistic. The gate is the worst absolute path error of a library and corner, at most {limit:g} %.",
        "",
        "## Gate",
        "",
        "| Corner | Library | Worst path error (%) | Case | Result |",
        "|---|---|---|---|---|",
    ]
    for run in runs:
        for library, cases in run.cases.items():
            worst = worst_path(cases)
            verdict = "pass" if abs(worst.path_error_pct) <= run.limit else "FAIL"
            lines.append(f"| {run.corner} | {library} | {worst.path_error_pct:+.2f} | "
                         f"{worst.slew * 1e3:g} ps, input {worst.edge} | {verdict} |")

    lines += ["", "## Path delay", "",
              "| Corner | Library | Input slew (ps) | Input edge | OpenSTA (ps) | ngspice (ps) | Error (ps) | Error (%) |",
              "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        for library, cases in run.cases.items():
            for case in cases:
                sta, spice = case.sta.arrival[-1] * 1e3, case.spice.arrival[-1] * 1e3
                lines.append(f"| {run.corner} | {library} | {case.slew * 1e3:g} | {case.edge} | {sta:.2f} | "
                             f"{spice:.2f} | {sta - spice:+.2f} | {case.path_error_pct:+.2f} |")

    lines += ["", "## Stage errors", "",
              "Delay is from the stage input's 50 % crossing to its output's, and slew is the 20 to 80 % time of "
              "the output.",
              "",
              "| Corner | Library | Input slew (ps) | Input edge | Stage | Cell | Output | "
              "Delay OpenSTA (ps) | Delay ngspice (ps) | Delay error (ps) | Delay error (%) | "
              "Slew OpenSTA (ps) | Slew ngspice (ps) | Slew error (ps) | Slew error (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        for library, cases in run.cases.items():
            stages = run.stages.get(library, CHAINS.get(library, ()))
            for case in cases:
                for error in case.stage_errors():
                    index = error.stage - 1
                    cell = stages[index].cell if index < len(stages) else "?"
                    lines.append(
                        f"| {run.corner} | {library} | {case.slew * 1e3:g} | {case.edge} | {error.stage} | {cell} | "
                        f"{case.spice.edges[index]} | {case.sta.delay(index) * 1e3:.2f} | "
                        f"{case.spice.delay(index) * 1e3:.2f} | {error.delay_ps:+.2f} | {error.delay_pct:+.2f} | "
                        f"{case.sta.transition[index] * 1e3:.2f} | {case.spice.transition[index] * 1e3:.2f} | "
                        f"{error.slew_ps:+.2f} | {error.slew_pct:+.2f} |")

    lines += ["", "| Corner | Library | Worst stage delay error (%) | Worst stage slew error (%) |",
              "|---|---|---|---|"]
    for run in runs:
        for library, cases in run.cases.items():
            delay_case, delay_error = worst_stage(cases, "delay")
            slew_case, slew_error = worst_stage(cases, "slew")
            lines.append(f"| {run.corner} | {library} | {delay_error.delay_pct:+.2f} (stage {delay_error.stage}, "
                         f"{delay_case.slew * 1e3:g} ps, input {delay_case.edge}) | {slew_error.slew_pct:+.2f} "
                         f"(stage {slew_error.stage}, {slew_case.slew * 1e3:g} ps, input {slew_case.edge}) |")

    lines += group_section(runs)
    return "\n".join(lines) + "\n"


def group_section(runs: Sequence[PathRun]) -> list[str]:
    lines = [
        "",
        f"## Timing groups of stage {TIED_STAGE}",
        "",
        f"Stage {TIED_STAGE} switches B1 with A1 and A2 low. The libraries hold a `when` group for each side state "
        "of B1 and a group without `when` that holds the slowest state at every point. OpenSTA was run with the "
        "side inputs as constants in the netlist (1'b0 and 1'b1) and as input ports held by `set_case_analysis`. "
        "An arc is named where its own delay or slew, as OpenSTA computed it for this instance, equals the "
        "stage delay or the output slew on the path, so groups with equal values are all named. The path error "
        "is that of the whole path with the side inputs held that way.",
        "",
        "| Corner | Library | Side inputs | Input slew (ps) | Input edge | Stage delay (ps) | Delay from | "
        "Slew of that group (ps) | Output slew (ps) | Slew from | ngspice slew (ps) | Path error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        for use in run.groups:
            lines.append(
                f"| {run.corner} | {use.library} | {use.variant} | {use.slew * 1e3:g} | {use.edge} | "
                f"{use.delay * 1e3:.2f} | {', '.join(use.delay_groups) or 'no single arc'} | "
                f"{use.own_transition * 1e3:.2f} | {use.transition * 1e3:.2f} | "
                f"{', '.join(use.transition_groups) or 'no single arc'} | {use.spice_transition * 1e3:.2f} | "
                f"{use.path_error_pct:+.2f} |")

    lines += ["", "| Library | Side inputs | Cases | Delay from | Slew from | Delay and slew from one group |",
              "|---|---|---|---|---|---|"]
    libraries = list(dict.fromkeys(use.library for run in runs for use in run.groups))
    for library in libraries:
        for variant in VARIANTS:
            uses = [use for run in runs for use in run.groups if use.library == library and use.variant == variant]
            if not uses:
                continue
            lines.append(f"| {library} | {variant} | {len(uses)} | {tally(use.delay_groups for use in uses)} | "
                         f"{tally(use.transition_groups for use in uses)} | "
                         f"{sum(use.shared for use in uses)} |")
    lines += ["", f"The gate times the path with the side inputs as {GATE_VARIANT}, as a mapped netlist holds a "
              "tied input."]
    return lines


def tally(groups) -> str:
    counts: dict[str, int] = {}
    for names in groups:
        for name in names or ["no single arc"]:
            counts[name] = counts.get(name, 0) + 1
    return ", ".join(f"{name} ({count})" for name, count in sorted(counts.items(), key=lambda item: -item[1]))
