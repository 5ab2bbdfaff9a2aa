"""Paths through cells whose inputs switch together"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from urma import arcs as arcmodel
from urma import paths, paths_spice, paths_sta
from urma.downstream import STA_BAD_LINE, run_tool
from urma.spice import Job, render

REPO = Path(__file__).resolve().parent.parent
STA_SCRIPT = REPO / "sta" / "mis_path.tcl"
TOP = "mis_paths"

# every net of a circuit drives one input pin, so its paths take the bound of that class of timed paths
PATH_LIMIT_PCT = paths.ONE_PIN_LIMIT_PCT
# timings: with no derate, with the per-cell file and with the per-instance file
MODES = ("none", "cell", "instance")
DELAYS = ("min", "max")
# the path stages that OpenSTA reports and ngspice measures: the first cell's output and the path output
STAGES = 2

# half the last place of a load, which OpenSTA prints in pF to six places
LOAD_DIGIT_PF = 5e-7

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PATH_LINE = re.compile(rf"MIS path slew=(\S+) mode=(\w+) index=(\d+) load=({NUMBER}) delay=(min|max) "
                       rf"first=(rise|fall) ({NUMBER}) out=(rise|fall) ({NUMBER})")
FACTOR_LINE = re.compile(rf"MIS factor slew=(\S+) instance=c(\d+)_first edge=(rise|fall) kind=(early|late) "
                         rf"value=({NUMBER})")
END_LINE = "MIS end"


class DeratePathError(Exception):
    """A path of the derate check is missing, garbled or out of bounds."""


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def femtofarads(load_pf: float) -> str:
    return f"{load_pf * 1e3:g} fF"


def end_loads(header) -> tuple[float, ...]:
    """The loads in pF that every circuit is timed into: the paths' own and the least of the kit's grid."""
    return tuple(dict.fromkeys((paths.LOAD_PF, paths.grid_loads(header)[0])))


@dataclass(frozen=True)
class Circuit:
    """A first cell with one or two inputs on the path input, driving an inverter that drives the path output."""
    index: int
    cell: str
    inverter: str
    case: str
    pins: tuple[str, ...]
    sides: tuple[tuple[str, bool], ...]
    edge: str
    first_edge: str
    # early: both inputs together speed the cell up; late: they slow it down; single: one input alone
    check: str
    # pF on the inverter's output
    load: float
    # pins held at a level by a port of their own, which a timer sees as a signal that could switch
    held: tuple[tuple[str, bool], ...] = ()

    @property
    def label(self) -> str:
        levels = dict(self.sides + self.held)
        ordered = tuple((pin, levels[pin]) for pin in sorted(levels))
        side = arcmodel.when_of(ordered) if ordered else "no side inputs"
        return f"{self.cell} {' and '.join(self.pins)} {self.edge} with {side}"

    @property
    def text(self) -> str:
        return f"{self.label} into {femtofarads(self.load)}"

    @property
    def output_edges(self) -> tuple[str, str]:
        return self.first_edge, _other(self.first_edge)


@dataclass(frozen=True)
class PathCase:
    """A swept case of a pair: its pins, input and output edges, joint switching and side state."""
    cell: str
    label: str
    top: str
    bottom: str
    rising: bool
    edge: str
    joint: str
    side: tuple[tuple[str, bool], ...]


def circuits_of(cases: Sequence[PathCase], inputs: Mapping[str, Sequence[str]], inverter: str,
                loads: Sequence[float]) -> list[Circuit]:
    """Per end load and case, the pair together on the path input and each of its pins alone."""
    found: list[Circuit] = []
    for load, case in ((load, case) for load in loads for case in cases):
        edge = "rise" if case.rising else "fall"
        if case.joint not in ("series", "parallel"):
            raise DeratePathError(f"{case.label}: joint switching {case.joint!r} is neither series nor parallel")
        named = [case.top, case.bottom, *(pin for pin, _ in case.side)]
        if sorted(named) != sorted(inputs[case.cell]):
            raise DeratePathError(f"{case.label}: pins {named} do not match {list(inputs[case.cell])}")
        check = "late" if case.joint == "series" else "early"
        found.append(Circuit(len(found) + 1, case.cell, inverter, case.label, (case.top, case.bottom), case.side,
                             edge, case.edge, check, load))

        # one pin alone, with the other held where the library's single-input arc holds it, by a port of its own
        # so that a timer takes the pair as one that could switch together and applies its derates
        level = case.rising if case.joint == "series" else not case.rising
        for pin, other in ((case.top, case.bottom), (case.bottom, case.top)):
            found.append(Circuit(len(found) + 1, case.cell, inverter, case.label, (pin,), case.side, edge, case.edge,
                                 "single", load, ((other, level),)))
    return found


def node_names(circuit: Circuit) -> tuple[str, str, str]:
    return f"in_{circuit.index}", f"n_{circuit.index}", f"out_{circuit.index}"


def held_name(circuit: Circuit, pin: str) -> str:
    return f"hold_{circuit.index}_{pin.lower()}"


# OpenSTA

def verilog(circuits: Sequence[Circuit], outputs: Mapping[str, str], inverter_pins: tuple[str, str]) -> str:
    """One module of every circuit, with side inputs as constants."""
    inputs = [node_names(circuit)[0] for circuit in circuits]
    inputs += [held_name(circuit, pin) for circuit in circuits for pin, _ in circuit.held]
    path_outputs = [node_names(circuit)[2] for circuit in circuits]
    lines = [f"module {TOP} ({', '.join(inputs + path_outputs)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(path_outputs)};",
             f"  wire {', '.join(node_names(circuit)[1] for circuit in circuits)};"]
    inverter_in, inverter_out = inverter_pins
    for circuit in circuits:
        source, middle, sink = node_names(circuit)
        connections = [f".{pin}({source})" for pin in circuit.pins]
        connections += [f".{pin}(1'b{int(level)})" for pin, level in circuit.sides]
        connections += [f".{pin}({held_name(circuit, pin)})" for pin, _ in circuit.held]
        connections.append(f".{outputs[circuit.cell]}({middle})")
        lines.append(f"  {circuit.cell} c{circuit.index}_first ({', '.join(connections)});")
        lines.append(f"  {circuit.inverter} c{circuit.index}_second (.{inverter_in}({middle}), "
                     f".{inverter_out}({sink}));")
    return "\n".join(lines + ["endmodule", ""])


@dataclass
class StaTimes:
    """Arrival at the first cell's output and at the path output, in ns, by slew, mode, circuit and delay."""
    arrivals: dict[tuple[str, str, int, str], tuple[float, float]]
    factors: dict[tuple[str, int, str, str], float]


def parse_sta(text: str, circuits: Sequence[Circuit], slews: Sequence[str], factored: bool = True) -> StaTimes:
    """Every path and factor line of mis_path.tcl, each required once; the factors only where the derate tables
    hold the circuits' cells."""
    arrivals: dict[tuple[str, str, int, str], tuple[float, float]] = {}
    factors: dict[tuple[str, int, str, str], float] = {}
    by_index = {circuit.index: circuit for circuit in circuits}
    for number, line in paths_sta.tagged_lines(text, "MIS", END_LINE, DeratePathError):
        match = PATH_LINE.fullmatch(line)
        if match:
            slew, mode, index, load, delay, first_edge, first, out_edge, out = match.groups()
            key = (slew, mode, int(index), delay)
            circuit = by_index.get(int(index))
            if circuit is None or mode not in MODES:
                raise DeratePathError(f"OpenSTA line {number} names no circuit or mode of this run: {line!r}")
            if abs(float(load) - circuit.load) > LOAD_DIGIT_PF:
                raise DeratePathError(f"OpenSTA line {number}: load {load} pF, expected {circuit.load:g} pF for "
                                      f"{circuit.text}")
            if (first_edge, out_edge) != circuit.output_edges:
                raise DeratePathError(f"OpenSTA line {number}: edges {first_edge} and {out_edge}, expected "
                                      f"{' and '.join(circuit.output_edges)} for {circuit.text}")
            if key in arrivals:
                raise DeratePathError(f"OpenSTA line {number}: {key} printed twice")
            arrivals[key] = (float(first), float(out))
            continue
        match = FACTOR_LINE.fullmatch(line)
        if match:
            slew, index, edge, kind, value = match.groups()
            key = (slew, int(index), edge, kind)
            if key in factors:
                raise DeratePathError(f"OpenSTA line {number}: factor {key} printed twice")
            factors[key] = float(value)
            continue
        raise DeratePathError(f"OpenSTA line {number} does not parse: {line!r}")

    # every path of every slew and mode
    for slew in slews:
        for mode in MODES:
            for circuit in circuits:
                for delay in DELAYS:
                    if (slew, mode, circuit.index, delay) not in arrivals:
                        raise DeratePathError(f"OpenSTA gives no {delay} path of circuit {circuit.index} "
                                              f"({circuit.text}) at slew {slew} with {mode} derates")
                for kind in ("early", "late"):
                    if factored and mode == "instance" and (slew, circuit.index, circuit.edge, kind) not in factors:
                        raise DeratePathError(f"OpenSTA gives no {kind} {circuit.edge} factor of circuit "
                                              f"{circuit.index} ({circuit.text}) at slew {slew}")
    extra = {key[0] for key in arrivals} - set(slews)
    if extra:
        raise DeratePathError(f"OpenSTA gives slews that were not asked for: {sorted(extra)}")
    if factors and not factored:
        raise DeratePathError(f"OpenSTA gives {len(factors)} factors from derate tables that should hold none")
    return StaTimes(arrivals, factors)


def time_circuits(liberty: Path, netlist: Path, factors: Path, cell_sdc: Path, circuits: Sequence[Circuit],
                  slews: Sequence[float], workdir: Path, factored: bool = True) -> StaTimes:
    for path, what in ((liberty, "Liberty file"), (factors, "derate tables"), (cell_sdc, "per-cell SDC")):
        if not Path(path).is_file():
            raise DeratePathError(f"{what} not found: {path}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    texts = [paths_sta.value_text(slew) for slew in slews]
    text = run_tool("sta", ["sta", "-no_init", "-exit", str(STA_SCRIPT)], {
        "URMA_LIBERTY": str(Path(liberty).resolve()),
        "URMA_NETLIST": str(Path(netlist).resolve()),
        "URMA_TOP": TOP,
        "URMA_FACTORS": str(Path(factors).resolve()),
        "URMA_CELL_SDC": str(Path(cell_sdc).resolve()),
        "URMA_INSTANCE_SDC": str(workdir),
        "URMA_CIRCUITS": " ".join(f"{circuit.index} {circuit.edge} {paths_sta.value_text(circuit.load)}"
                                  for circuit in circuits),
        "URMA_SLEWS": " ".join(texts),
    }, workdir, "sta_mis_paths.log", STA_BAD_LINE)
    return parse_sta(text, circuits, texts, factored)


# ngspice

def instance(name: str, cell: str, ports: Sequence[str], nodes: Mapping[str, str]) -> str:
    unknown = [port for port in ports if port not in nodes]
    unused = [pin for pin in nodes if pin not in ports]
    if unknown or unused:
        raise DeratePathError(f"{cell}: ports {list(ports)} do not match the circuit (no node for {unknown}, "
                              f"no port for {unused})")
    return f"x{name} {' '.join(nodes[port] for port in ports)} {cell}"


def spice_deck(library: str, circuits: Sequence[Circuit], netlists: Mapping[str, Path], outputs: Mapping[str, str],
               inverter_pins: tuple[str, str], corner, levels: paths.Levels, slew_seconds: float) -> str:
    """Every circuit of one end load in one transient, each input making its one edge from the operating point
    before it."""
    loads = {circuit.load for circuit in circuits}
    if len(loads) != 1:
        raise DeratePathError(f"one deck takes circuits of one end load, not {sorted(loads)} pF")
    load = loads.pop()
    vdd = corner.vdd
    count = max(len(circuit.pins) for circuit in circuits) * STAGES
    timing = paths_spice.window(slew_seconds, levels.share, count, load * paths.PF)
    rails = {"VDD": "vdd", "VSS": "vss"}
    blocks, measures = [], []
    for circuit in circuits:
        source, middle, sink = node_names(circuit)
        start, end = (0, vdd) if circuit.edge == "rise" else (vdd, 0)
        first = {pin: source for pin in circuit.pins}
        first.update({pin: "vdd" if level else "vss" for pin, level in circuit.sides + circuit.held})
        first.update({outputs[circuit.cell]: middle, **rails})
        second = {inverter_pins[0]: middle, inverter_pins[1]: sink, **rails}
        blocks += [f"* circuit {circuit.index}: {circuit.label} ({circuit.check})",
                   f"vin_{circuit.index} {source} 0 pwl(0 {start} 't1' {start} 't1+ramp' {end})",
                   instance(f"c{circuit.index}_first", circuit.cell,
                            paths_spice.subckt_ports(netlists[circuit.cell], circuit.cell), first),
                   instance(f"c{circuit.index}_second", circuit.inverter,
                            paths_spice.subckt_ports(netlists[circuit.inverter], circuit.inverter), second),
                   f"cload_{circuit.index} {sink} 0 {load * paths.PF:.6e}", ""]
        measures.append(paths_spice.stage_measures(circuit.index, source, circuit.edge, [middle, sink],
                                                   circuit.output_edges, vdd, levels, timing.tstop))
    return render("mis_path.sp", {
        **paths_spice.deck_values(library, corner, slew_seconds, levels, [
            netlists[cell] for circuit in circuits for cell in (circuit.cell, circuit.inverter)]),
        "load_label": femtofarads(load),
        "circuits": "\n".join(blocks),
        "tstep": f"{timing.tmax:.6e}",
        "tend": f"{timing.tend:.6e}",
        "tmax": f"{timing.tmax:.6e}",
        "measures": "\n".join(measures),
    })


def path_jobs(tag: str, title: str, circuits: Sequence[Circuit], netlists: Mapping[str, Path],
              outputs: Mapping[str, str], inverter_pins: tuple[str, str], corner, levels: paths.Levels,
              slews: Sequence[float], loads: Sequence[float], workdir: Path, spiceinit: Path) -> list[Job]:
    """One ngspice job a slew and end load, with that load's circuits in one transient, named TAG.SLEW.LOAD."""
    jobs = []
    for slew in slews:
        for load in loads:
            loaded = [circuit for circuit in circuits if circuit.load == load]
            deck = spice_deck(title, loaded, netlists, outputs, inverter_pins, corner, levels,
                              slew * paths.NS * levels.derate)
            place = f"{paths_sta.value_text(slew)}.{paths_sta.value_text(load)}"
            jobs.append(Job(f"{tag}.{place}", deck, Path(workdir) / place, deck_names(loaded), spiceinit))
    return jobs


def by_slew(values: Mapping[str, Mapping[str, float]], tag: str, slews: Sequence[float],
            loads: Sequence[float]) -> dict[float, dict[str, float]]:
    """The measures of the jobs of path_jobs, merged over the end loads of each slew."""
    return {slew: {name: value for load in loads
                   for name, value in values[f"{tag}.{paths_sta.value_text(slew)}.{paths_sta.value_text(load)}"].items()}
            for slew in slews}


def deck_names(circuits: Sequence[Circuit]) -> list[str]:
    return [f"{kind}{stage}_{circuit.index}" for circuit in circuits for stage in range(1, STAGES + 1)
            for kind in "asv"]


# comparison

@dataclass
class Result:
    """One circuit at one slew: ngspice and OpenSTA in each mode."""
    circuit: Circuit
    corner: str
    slew: float
    spice: paths.Figures
    sta: dict[tuple[str, str], tuple[float, float]]
    factors: dict[tuple[str, str], float]

    def arrival(self, mode: str, delay: str) -> float:
        return self.sta[(mode, delay)][1]

    def error_pct(self, mode: str, delay: str) -> float:
        return paths.percent(self.arrival(mode, delay), self.spice.arrival[-1])

    def first_error_ps(self, mode: str, delay: str) -> float:
        return (self.sta[(mode, delay)][0] - self.spice.arrival[0]) * 1e3

    @property
    def delay(self) -> str:
        """The delay that the check compares: early paths the least, late and single-input paths the most."""
        return "min" if self.circuit.check == "early" else "max"

    @property
    def unreachable(self) -> bool:
        """A joint first stage that ngspice times below zero, which no early factor of zero or more reaches."""
        return self.circuit.check == "early" and self.spice.arrival[0] < 0

    def verdict(self, mode: str, limit: float = PATH_LIMIT_PCT) -> str | None:
        """Why the path misses in this mode, or None where it passes or cannot be judged."""
        error = self.error_pct(mode, self.delay)
        if not math.isfinite(error):
            raise DeratePathError(f"{self.text()}: path error {error} is not a number")
        if self.circuit.check == "single":
            if error < -limit:
                return f"the late path is {error:+.2f} % against ngspice, faster than -{limit:g} %"
            return None
        if self.unreachable:
            return None
        if abs(error) > limit:
            return f"the {self.circuit.check} path is {error:+.2f} % against ngspice, past {limit:g} %"
        return None

    def text(self) -> str:
        return f"{self.circuit.label} at {self.corner}, {self.slew * 1e3:g} ps, {femtofarads(self.circuit.load)}"


def results_of(circuits: Sequence[Circuit], corner: str, slews: Sequence[float], spice: Mapping[float, Mapping],
               sta: StaTimes, vdd: float, levels: paths.Levels, factored: bool = True) -> list[Result]:
    """Each circuit at each slew; with factored false, timed with no derate tables, so with no factors."""
    found = []
    for slew in slews:
        text = paths_sta.value_text(slew)
        for circuit in circuits:
            try:
                figures = paths_spice.measured(spice[slew], circuit.index, circuit.output_edges, vdd, levels,
                                               paths.NS)
            except paths.PathError as error:
                raise DeratePathError(f"{circuit.text} at {text} ns: {error}") from None
            times = {(mode, delay): sta.arrivals[(text, mode, circuit.index, delay)]
                     for mode in MODES for delay in DELAYS}
            factors = {(circuit.edge, kind): sta.factors[(text, circuit.index, circuit.edge, kind)]
                       for kind in ("early", "late")} if factored else {}
            found.append(Result(circuit, corner, slew, figures, times, factors))
    return found


def misses(results: Sequence[Result], mode: str, limit: float = PATH_LIMIT_PCT) -> list[tuple[Result, str]]:
    return [(result, reason) for result in results if (reason := result.verdict(mode, limit)) is not None]


def worst(results: Sequence[Result], mode: str) -> Result:
    """The result furthest from ngspice in this mode, unreachable early paths left aside."""
    judged = [result for result in results if not result.unreachable]
    if not judged:
        raise DeratePathError("no path to take the worst error of")
    return max(judged, key=lambda result: abs(result.error_pct(mode, result.delay)))
