"""ngspice side of the timed-path check"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from urma.corners import Corner
from urma.nominal import max_step
from urma.paths import INPUT, PF, Chain, Figures, Levels, PathError, Stage, fanout_instances, node_name
from urma.spice import render

SETTLE_SHARE = 0.01
STAGE_WINDOW = 200e-12
T1 = 50e-12
# the ramp's node where a driving cell stands between it and the path input port
RAMP = "ramp"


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


def instance_line(name: str, stage: Stage, ports: Sequence[str], previous: str, node: str) -> str:
    nodes = {stage.output: node, stage.pin: previous, "VDD": "vdd", "VSS": "vss"}
    for pin, value in stage.sides:
        nodes[pin] = "vdd" if value else "vss"
    unknown = [port for port in ports if port not in nodes]
    unused = [pin for pin in nodes if pin not in ports]
    if unknown or unused:
        raise PathError(f"{stage.cell}: ports {list(ports)} do not match the stage "
                        f"(no node for {unknown}, no port for {unused})")
    return f"x{name} {' '.join(nodes[port] for port in ports)} {stage.cell}"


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


def path_deck(library: str, chain: Chain, netlists: Mapping[str, Path], corner: Corner,
              levels: Levels, slew_seconds: float, edges: Mapping[str, list[str]]) -> str:
    vdd = corner.vdd
    count = len(chain.stages)

    # the driving cell counts as one more stage, and every stage is given the heaviest end load
    timing = window(slew_seconds, levels.share, count + (chain.driver is not None), max(chain.loads) * PF)

    def line(name: str, stage: Stage, previous: str, node: str) -> str:
        return instance_line(name, stage, subckt_ports(netlists[stage.cell], stage.cell), previous, node)

    # driver, stages and the fan-out of each stage
    instances = []
    if chain.driver:
        instances.append(line("driver", chain.driver, RAMP, INPUT))
    fanout = fanout_instances(chain)
    previous = INPUT
    for index, stage in enumerate(chain.stages):
        node = node_name(index, count)
        instances.append(line(f"stage{index + 1}", stage, previous, node))
        for name, net, sink in fanout:
            if net == node:
                instances += [line(name, chain.fanout_cell, net, sink),
                              f"c{name} {sink} 0 {chain.fanout_load * PF:.6e}"]
        previous = node

    # one transient an end load and input edge
    blocks = []
    nodes = [node_name(number, count) for number in range(count)]
    for index, (load, direction) in enumerate(chain.transients):
        measures = stage_measures(index, INPUT, direction, nodes, edges[direction], vdd, levels, timing.tstop)
        blocks.append(render("path_case.sp", {
            "index": index, "edge": direction, "load_label": f"{load * 1e3:g} fF",
            "vstart": 0 if direction == "rise" else vdd, "vend": vdd if direction == "rise" else 0,
            "load": f"{load * PF:.6e}",
            "tstep": f"{timing.tmax:.6e}", "tend": f"{timing.tend:.6e}", "tmax": f"{timing.tmax:.6e}",
            "measures": measures,
        }).rstrip("\n"))

    return render("path.sp", {
        **deck_values(library, corner, slew_seconds, levels, [netlists[stage.cell] for stage in chain.cells]),
        "chain": chain.name,
        "source": RAMP if chain.driver else INPUT,
        "stages": "\n".join(instances),
        "output": node_name(count - 1, count),
        "load": f"{chain.loads[0] * PF:.6e}",
        "cases": "\n".join(blocks),
    })


def deck_names(chain: Chain) -> list[str]:
    return [f"{kind}{stage}_{index}" for index in range(len(chain.transients))
            for stage in range(1, len(chain.stages) + 1) for kind in "asv"]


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
