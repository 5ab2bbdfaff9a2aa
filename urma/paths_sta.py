"""OpenSTA side of the timed-path check"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from urma import output
from urma.downstream import STA_BAD_LINE, run_tool
from urma.paths import (CASE_ANALYSIS, CONSTANTS, EDGES, INPUT, OUTPUT, Chain, Figures, PathError, fanout_instances,
                        node_name, percent)

REPO = Path(__file__).resolve().parent.parent
STA_SCRIPT = REPO / "sta" / "time_path.tcl"
TOPS = {CONSTANTS: "path_constants", CASE_ANALYSIS: "path_case_analysis"}

# OpenSTA prints six decimals, so figures that agree to this are the same table value
MATCH_NS = 1.5e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE = r"slew=(\S+) load=(\S+) input=(rise|fall)"
PORT_LINE = re.compile(rf"PATH port {CASE} pin=(\S+) edge=(rise|fall) arrival=({NUMBER})")
STAGE_LINE = re.compile(
    rf"PATH stage {CASE} index=(\d+) pin=(\S+) edge=(rise|fall) arrival=({NUMBER}) transition=({NUMBER})")
ARC_LINE = re.compile(
    rf"PATH arc slew=(\S+) load=(\S+) index=(\d+) from=(\S+) cond=(\S+) disabled=(yes|no)"
    rf" arc=(rise|fall)-(rise|fall) delay=({NUMBER}) transition=({NUMBER})")
END_LINE = "PATH end"


@dataclass(frozen=True)
class ArcFigure:
    slew: str
    load: str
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
    # by slew, end load and input edge, with arrivals taken from the port
    figures: dict[tuple[str, str, str], Figures]
    arcs: list[ArcFigure]
    # arrival on the port net, which set_driving_cell makes the load's share of the driver's delay
    ports: dict[tuple[str, str, str], float]


def value_text(value: float) -> str:
    """A slew or load as the Tcl scripts are given it and print it back."""
    return f"{value:.6g}"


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


def parse_sta(text: str, start: str, pins: Sequence[str], slews: Sequence[str], loads: Sequence[str]) -> StaRun:
    """Port, stage and arc lines of time_path.tcl, every one required."""
    ports: dict[tuple[str, str, str], float] = {}
    stages: dict[tuple[str, str, str], dict[int, tuple[str, str, float, float]]] = {}
    arc_lines: list[ArcFigure] = []
    for number, line in tagged_lines(text, "PATH", END_LINE, PathError):
        match = PORT_LINE.fullmatch(line)
        if match:
            slew, load, direction, pin, edge, arrival = match.groups()
            if pin != start or edge != direction:
                raise PathError(f"OpenSTA line {number}: port figure at {pin} {edge}, expected {start} {direction}")
            if (slew, load, direction) in ports:
                raise PathError(f"OpenSTA line {number}: port figure printed twice")
            ports[(slew, load, direction)] = float(arrival)
            continue
        match = STAGE_LINE.fullmatch(line)
        if match:
            slew, load, direction, index, pin, edge, arrival, transition = match.groups()
            seen = stages.setdefault((slew, load, direction), {})
            if int(index) in seen:
                raise PathError(f"OpenSTA line {number}: stage {index} printed twice")
            seen[int(index)] = (pin, edge, float(arrival), float(transition))
            continue
        match = ARC_LINE.fullmatch(line)
        if match:
            slew, load, index, source, cond, disabled, from_edge, to_edge, delay, transition = match.groups()
            arc_lines.append(ArcFigure(slew, load, int(index), source, cond, disabled == "yes", from_edge, to_edge,
                                       float(delay), float(transition)))
            continue
        raise PathError(f"OpenSTA line {number} does not parse: {line!r}")

    # every stage of every case, timed from the port
    figures = {}
    for slew in slews:
        for load in loads:
            for direction in EDGES:
                key = (slew, load, direction)
                where = f"slew {slew}, load {load}, input {direction}"
                if key not in ports:
                    raise PathError(f"OpenSTA gives no port figure at {where}")
                seen = stages.pop(key, {})
                rows = []
                for index, pin in enumerate(pins, 1):
                    if index not in seen:
                        raise PathError(f"OpenSTA gives no figure for stage {index} at {where}")
                    if seen[index][0] != pin:
                        raise PathError(f"OpenSTA stage {index} is {seen[index][0]}, expected {pin}")
                    rows.append(seen.pop(index))
                if seen:
                    raise PathError(f"OpenSTA gives stages {sorted(seen)} beyond the chain")
                figures[key] = Figures([row[2] - ports[key] for row in rows], [row[3] for row in rows],
                                       [row[1] for row in rows])
    extra = {*stages, *(key for key in ports if key not in figures)}
    if extra:
        raise PathError(f"OpenSTA gives cases that were not asked for: {sorted(extra)}")
    for slew in slews:
        for load in loads:
            for index in range(1, len(pins) + 1):
                if not any(arc.slew == slew and arc.load == load and arc.stage == index for arc in arc_lines):
                    raise PathError(f"OpenSTA gives no arc of stage {index} at slew {slew}, load {load}")
    return StaRun(figures, arc_lines, ports)


def verilog(chain: Chain, name: str, tied: bool) -> tuple[str, list[tuple[str, int]]]:
    """One module of the chain, with its side inputs as constants or as ports."""
    ports = [INPUT, OUTPUT]
    cases: list[tuple[str, int]] = []
    lines = []
    previous = INPUT
    count = len(chain.stages)
    for index, stage in enumerate(chain.stages):
        node = node_name(index, count)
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

    # fan-out cells; the driver is left to set_driving_cell
    fanout = fanout_instances(chain)
    for instance, net, sink in fanout:
        cell = chain.fanout_cell
        lines.append(f"  {cell.cell} {instance} (.{cell.output}({sink}), .{cell.pin}({net}));")

    wires = [node_name(index, count) for index in range(count - 1)] + [sink for _, _, sink in fanout]
    inputs = [port for port in ports if port != OUTPUT]
    text = [f"module {name} ({', '.join(ports)});",
            f"  input {', '.join(inputs)};",
            f"  output {OUTPUT};"]
    if wires:
        text.append(f"  wire {', '.join(wires)};")
    return "\n".join(text + lines + ["endmodule", ""]), cases


def write_verilog(chain: Chain, path: Path) -> dict[str, list[tuple[str, int]]]:
    modules, cases = [], {}
    for variant in chain.variants:
        text, cases[variant] = verilog(chain, TOPS[variant], variant == CONSTANTS)
        modules.append(text)
    output.write_text(path, "\n".join(modules))
    return cases


def time_chain(liberty: Path, netlist: Path, chain: Chain, variant: str, cases: Sequence[tuple[str, int]],
               slews: Sequence[float], workdir: Path) -> StaRun:
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise PathError(f"Liberty file not found: {liberty}")
    if variant not in chain.variants:
        raise PathError(f"the {chain.name} chain is not timed with its side inputs by {variant}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    pins = [f"stage{index + 1}/{stage.output}" for index, stage in enumerate(chain.stages)]
    start = f"stage1/{chain.stages[0].pin}"
    slew_texts = [value_text(slew) for slew in slews]
    load_texts = [value_text(load) for load in chain.loads]
    driver = f"{chain.driver.cell} {chain.driver.output}" if chain.driver else ""
    text = run_tool("sta", ["sta", "-no_init", "-exit", str(STA_SCRIPT)], {
        "URMA_LIBERTY": str(liberty),
        "URMA_NETLIST": str(Path(netlist).resolve()),
        "URMA_TOP": TOPS[variant],
        "URMA_CASES": " ".join(f"{port} {value}" for port, value in cases),
        "URMA_INPUT": INPUT,
        "URMA_OUTPUT": OUTPUT,
        "URMA_DRIVER": driver,
        "URMA_START": start,
        "URMA_STAGES": " ".join(pins),
        "URMA_SLEWS": " ".join(slew_texts),
        "URMA_LOADS": " ".join(load_texts),
        "URMA_NET_LOADS": " ".join(f"{sink} {value_text(chain.fanout_load)}"
                                   for _, _, sink in fanout_instances(chain)),
    }, workdir, f"sta_{variant.replace(' ', '_')}.log", STA_BAD_LINE)
    return parse_sta(text, start, pins, slew_texts, load_texts)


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


def group_use(library: str, variant: str, slew: float, load: float, edge: str, sta: StaRun, spice: Figures,
              chain: Chain) -> GroupUse:
    """Arcs into the chain's tied stage whose own delay and slew equal those on the path."""
    if not chain.tied_stage:
        raise PathError(f"the {chain.name} chain has no tied stage")
    slew_key, load_key = value_text(slew), value_text(load)
    figures = sta.figures[(slew_key, load_key, edge)]
    stage = chain.tied_stage
    index = stage - 1
    from_edge = figures.edges[index - 1] if index else edge
    to_edge = figures.edges[index]
    delay, transition = figures.delay(index), figures.transition[index]
    arcs = [arc for arc in sta.arcs
            if arc.slew == slew_key and arc.load == load_key and arc.stage == stage and arc.to_edge == to_edge]
    switching = f"stage{stage}/{chain.stages[index].pin}"
    delay_arcs = [arc for arc in arcs
                  if arc.source == switching and arc.from_edge == from_edge and abs(arc.delay - delay) <= MATCH_NS]
    transition_groups = [arc.group for arc in arcs if abs(arc.transition - transition) <= MATCH_NS]
    own = delay_arcs[0].transition if delay_arcs else math.nan
    return GroupUse(library, variant, slew, edge, to_edge, delay, [arc.group for arc in delay_arcs], own,
                    transition, transition_groups, spice.transition[index],
                    percent(figures.arrival[-1], spice.arrival[-1]))

