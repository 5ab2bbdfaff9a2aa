"""Input pairs on a shared stack"""

from __future__ import annotations

import itertools
import re
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from urma import netlist

CELLS = Path(__file__).resolve().parent.parent / "cells"
RAILS = {"nmos": "VSS", "pmos": "VDD"}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
NAND2, INVERTER = netlist.ARRANGEMENT_CELLS
GROUND = ("0", "gnd")


class StackError(Exception):
    """Inputs whose place in a stack cannot be found, or a deck that drives them the other way round."""


@dataclass(frozen=True)
class Pair:
    cell: str
    top: str
    bottom: str
    kind: str
    meeting: str | None
    top_net: str
    bottom_net: str
    top_device: str
    bottom_device: str


@dataclass(frozen=True)
class _Step:
    device: netlist.Device
    upper: str
    lower: str


def _read_flat(cell: str, flat_netlist: Path) -> netlist.Subckt:
    try:
        subckts = netlist.read_subckts(Path(flat_netlist))
    except netlist.NetlistError as error:
        raise StackError(f"{cell}: {error}") from error
    found = [subckt for name, subckt in subckts.items() if name.lower() == cell.lower()]
    if not found:
        raise StackError(f"{Path(flat_netlist).name} does not define {cell}")
    flat = found[0]
    if flat.instances:
        names = ", ".join(instance.name for instance in flat.instances)
        raise StackError(f"{cell} in {Path(flat_netlist).name} is not flat ({names})")
    if not flat.devices:
        raise StackError(f"{cell} in {Path(flat_netlist).name} holds no device")
    return flat


def _kind(device: netlist.Device, cell: str) -> str:
    kind = KINDS.get(device.model.lower())
    if kind is None:
        raise StackError(f"{cell}: {device.name} has the model {device.model}, which is neither nFET nor pFET")
    return kind


def _port(ports: Sequence[str], name: str, cell: str, role: str) -> str:
    for port in ports:
        if port.lower() == name.lower():
            return port
    raise StackError(f"{cell}: {role} {name} is not a port ({' '.join(ports)})")


def _pins(flat: netlist.Subckt, inputs: Sequence[str], output: str) -> tuple[list[str], str]:
    cell = flat.name

    # check the rails and the output
    for rail in RAILS.values():
        _port(flat.ports, rail, cell, "rail")
    output = _port(flat.ports, output, cell, "output")
    if output.lower() in (rail.lower() for rail in RAILS.values()):
        raise StackError(f"{cell}: the output {output} is a rail")
    if not any(output.lower() in (device.nodes[0].lower(), device.nodes[2].lower()) for device in flat.devices):
        raise StackError(f"{cell}: no transistor channel reaches the output {output}")

    # check the inputs
    pins = [_port(flat.ports, name, cell, "input") for name in inputs]
    if len({pin.lower() for pin in pins}) != len(pins):
        raise StackError(f"{cell}: an input is given twice ({' '.join(inputs)})")
    for pin in pins:
        if pin.lower() == output.lower() or pin.lower() in (rail.lower() for rail in RAILS.values()):
            raise StackError(f"{cell}: {pin} is given as an input, but it is the output or a rail")
    return pins, output


def _chains(flat: netlist.Subckt, output: str, kind: str) -> list[list[_Step]]:
    rail = RAILS[kind].lower()
    rails = {name.lower() for name in RAILS.values()}
    edges: dict[str, list[tuple[netlist.Device, str]]] = {}
    for device in flat.devices:
        if _kind(device, flat.name) != kind:
            continue
        # Join drain and source alike, because an extracted netlist may write either terminal first.
        drain, source = device.nodes[0], device.nodes[2]
        if drain.lower() == source.lower():
            continue
        edges.setdefault(drain.lower(), []).append((device, source))
        edges.setdefault(source.lower(), []).append((device, drain))

    # walk every simple path from the output to the rail
    chains: list[list[_Step]] = []

    def walk(net: str, path: list[_Step], visited: set[str]) -> None:
        for device, other in edges.get(net.lower(), []):
            if any(step.device is device for step in path):
                continue
            step = _Step(device, net, other)
            if other.lower() == rail:
                chains.append([*path, step])
            elif other.lower() not in visited and other.lower() not in rails:
                walk(other, [*path, step], visited | {other.lower()})

    walk(output, [], {output.lower()})
    return chains


def _complex_pairs(flat: netlist.Subckt, pins: list[str], output: str) -> list[Pair]:
    cell = flat.name
    position = {pin.lower(): index for index, pin in enumerate(pins)}
    seen: dict[tuple[str, str], list[tuple[str, str, str, _Step, _Step]]] = {}

    # note every pin above another pin in one chain
    for kind in RAILS:
        for chain in _chains(flat, output, kind):
            gated = [(step.device.nodes[1], step) for step in chain if step.device.nodes[1].lower() in position]
            for (upper_pin, upper_step), (lower_pin, lower_step) in itertools.combinations(gated, 2):
                if upper_pin.lower() == lower_pin.lower():
                    continue
                key = tuple(sorted((upper_pin.lower(), lower_pin.lower()), key=position.get))
                seen.setdefault(key, []).append((kind, pins[position[upper_pin.lower()]],
                                                 pins[position[lower_pin.lower()]], upper_step, lower_step))

    pairs = []
    for key in sorted(seen, key=lambda names: (position[names[0]], position[names[1]])):
        found = seen[key]
        first, second = (pins[position[name]] for name in key)

        # refuse a pin pair whose order is not one
        kinds = sorted({kind for kind, *_ in found})
        if len(kinds) > 1:
            raise StackError(f"{cell}: {first} and {second} share both an nmos and a pmos stack")
        orders = {(top, bottom) for _, top, bottom, _, _ in found}
        if len(orders) > 1:
            raise StackError(f"{cell}: {first} and {second} sit in the {kinds[0]} stack in both orders")

        kind, top, bottom, top_step, bottom_step = found[0]
        pairs.append(Pair(cell, top, bottom, kind, None, top, bottom, top_step.device.name,
                          bottom_step.device.name))
    return pairs


def _arrangement_pairs(flat: netlist.Subckt, pins: list[str], cells_dir: Path | None,
                       kit_spice: Path | None) -> list[Pair]:
    cell = flat.name
    source = Path(cells_dir if cells_dir is not None else CELLS) / f"{cell}.spice"

    # read the hierarchy and the kit
    try:
        local = netlist.read_subckts(source)
        kit = netlist.read_subckts(kit_spice if kit_spice is not None else netlist.find_kit_spice())
        placed = netlist.kit_instances(cell, local, kit)
        merged = {**{c.name.lower(): c for c in kit.values()}, **{c.name.lower(): c for c in local.values()}}
        _, origins = netlist.flatten(cell, merged)
    except netlist.NetlistError as error:
        raise StackError(f"{cell}: {error}") from error

    # collect the gates with their input and output nets
    gates: list[tuple[str, str, list[str], str]] = []
    for path, master, ports in placed:
        nets: dict[str, str | None] = {"Y": None, "A": None, "B": None}
        for port, net in ports.items():
            if port.upper() in nets:
                nets[port.upper()] = net
        if master.lower() == NAND2.lower():
            wanted = ["A", "B"]
        elif master.lower() == INVERTER.lower():
            wanted = ["A"]
        else:
            raise StackError(f"{cell}: {path} is a {master}, which cannot be traced (only {NAND2} and {INVERTER})")
        if nets["Y"] is None or any(nets[port] is None for port in wanted):
            raise StackError(f"{cell}: {path} ({master}) lacks a port Y, {', '.join(wanted)}")
        gates.append((path, master, [nets[port] for port in wanted], nets["Y"]))

    # trace the cone of every pin forward through the gates
    reach: dict[str, set[str]] = {}
    for pin in pins:
        cone = {pin.lower()}
        grown = True
        while grown:
            grown = False
            for _, _, inputs, out in gates:
                if out.lower() not in cone and any(net.lower() in cone for net in inputs):
                    cone.add(out.lower())
                    grown = True
        reach[pin] = cone

    devices = {device.name.lower(): device for device in flat.devices}
    pairs = []
    for first, second in itertools.combinations(pins, 2):
        # find the NAND2 where the two cones meet
        meetings = []
        for path, master, inputs, out in gates:
            if len(inputs) != 2:
                continue
            a, b = (net.lower() for net in inputs)
            only_first = {net for net in (a, b) if net in reach[first] and net not in reach[second]}
            only_second = {net for net in (a, b) if net in reach[second] and net not in reach[first]}
            if len(only_first) == 1 and len(only_second) == 1:
                by_pin = {first: inputs[(a, b).index(only_first.pop())],
                          second: inputs[(a, b).index(only_second.pop())]}
                meetings.append((path, by_pin, out))
        if not meetings:
            continue
        if len(meetings) > 1:
            where = ", ".join(path for path, _, _ in meetings)
            raise StackError(f"{cell}: {first} and {second} meet at more than one NAND2 ({where})")
        path, by_pin, out = meetings[0]

        # take as the top the input whose nFET has a diffusion on the NAND2's output
        names = {origin.device.name.lower() for origin in origins if "/".join(origin.path) == path}
        nfets: dict[str, netlist.Device] = {}
        for pin, net in by_pin.items():
            gated = [device for name, device in devices.items() if name in names
                     and device.nodes[1].lower() == net.lower() and _kind(device, cell) == "nmos"]
            if len(gated) != 1:
                raise StackError(f"{cell}: {path} has {len(gated)} nFETs gated by {net} in the flat netlist, "
                                 f"not exactly one")
            nfets[pin] = gated[0]
        on_output = [pin for pin in (first, second)
                     if out.lower() in (nfets[pin].nodes[0].lower(), nfets[pin].nodes[2].lower())]
        if len(on_output) != 1:
            diffusions = ", ".join(f"{nfets[pin].name} on {nfets[pin].nodes[0]} and {nfets[pin].nodes[2]}"
                                   for pin in (first, second))
            raise StackError(f"{cell}: {len(on_output)} of the two nFETs of {path} have a diffusion on its output "
                             f"{out}, not exactly one ({diffusions})")
        top = on_output[0]
        bottom = second if top == first else first
        pairs.append(Pair(cell, top, bottom, "nmos", path, by_pin[top], by_pin[bottom],
                          nfets[top].name, nfets[bottom].name))
    return pairs


def find_pairs(cell: str, flat_netlist: Path, inputs: Sequence[str], output: str, cells_dir: Path | None = None,
               kit_spice: Path | None = None) -> list[Pair]:
    """Every pair of inputs that share a series stack, the input at the top of it first."""
    flat = _read_flat(cell, flat_netlist)
    pins, output = _pins(flat, inputs, output)
    if cell.startswith("n2_"):
        return _arrangement_pairs(flat, pins, cells_dir, kit_spice)
    return _complex_pairs(flat, pins, output)


def _output_of(flat: netlist.Subckt) -> str:
    rails = {rail.lower() for rail in RAILS.values()}
    channels = {node.lower() for device in flat.devices for node in (device.nodes[0], device.nodes[2])}
    outputs = [port for port in flat.ports if port.lower() not in rails and port.lower() in channels]
    if len(outputs) != 1:
        raise StackError(f"{flat.name}: {len(outputs)} ports other than the rails sit on a transistor channel "
                         f"({' '.join(outputs) or 'none'}), so the output is not known")
    return outputs[0]


def _deck_lines(deck: str) -> list[str]:
    lines: list[str] = []
    control = False
    for raw in deck.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # skip the control block, which holds commands, not elements
        word = line.split()[0].lower()
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        if control:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def _only_line(lines: list[str], name: str, cell: str) -> list[str]:
    found = [line for line in lines if line.split()[0].lower() == name]
    if len(found) != 1:
        raise StackError(f"skew deck of {cell}: {len(found)} {name} lines, not exactly one")
    return re.split(r"\s+[$;]", found[0], maxsplit=1)[0].split()


def _driven_pin(tokens: list[str], by_node: dict[str, list[str]], flat: netlist.Subckt, output: str) -> str:
    cell, source = flat.name, tokens[0]
    if len(tokens) < 4 or tokens[2].lower() not in GROUND or not tokens[3].lower().startswith("pwl"):
        raise StackError(f"skew deck of {cell}: {source} is not a PWL source from a node to ground: "
                         f"{' '.join(tokens)}")
    node = tokens[1]
    if node.lower() in GROUND:
        raise StackError(f"skew deck of {cell}: {source} drives ground")
    ports = by_node.get(node.lower(), [])
    if not ports:
        raise StackError(f"skew deck of {cell}: {source} drives {node}, which is no port of xdut")
    rails = [port for port in ports if port.lower() in (rail.lower() for rail in RAILS.values())]
    if rails:
        raise StackError(f"skew deck of {cell}: {source} drives the rail {rails[0]}")
    if output.lower() in (port.lower() for port in ports):
        raise StackError(f"skew deck of {cell}: {source} drives the output {output}")
    if len(ports) > 1:
        raise StackError(f"skew deck of {cell}: {source} drives {' and '.join(ports)} together")
    return ports[0]


def check_deck(deck: str, pair: Pair, flat_netlist: Path, cells_dir: Path | None = None,
               kit_spice: Path | None = None) -> None:
    """Check that a skew deck drives the top of the pair's stack from v_top, as the flat netlist has it."""
    flat = _read_flat(pair.cell, flat_netlist)
    cell = flat.name
    output = _output_of(flat)
    lines = _deck_lines(deck)

    # map the xdut nodes to the cell's ports
    dut = _only_line(lines, "xdut", cell)
    if any("=" in token for token in dut) or len(dut) < 2:
        raise StackError(f"skew deck of {cell}: garbled xdut line: {' '.join(dut)}")
    nodes, subckt = dut[1:-1], dut[-1]
    if subckt.lower() != cell.lower():
        raise StackError(f"skew deck of {cell}: xdut places {subckt}, not {cell}")
    if len(nodes) != len(flat.ports):
        raise StackError(f"skew deck of {cell}: xdut connects {len(nodes)} nodes to the {len(flat.ports)} ports "
                         f"of {cell}")
    by_node: dict[str, list[str]] = {}
    for node, port in zip(nodes, flat.ports):
        by_node.setdefault(node.lower(), []).append(port)

    # find the pins that the two ramps drive
    top_tokens = _only_line(lines, "v_top", cell)
    bottom_tokens = _only_line(lines, "v_bottom", cell)
    top = _driven_pin(top_tokens, by_node, flat, output)
    bottom = _driven_pin(bottom_tokens, by_node, flat, output)
    if top == bottom:
        raise StackError(f"skew deck of {cell}: v_top and v_bottom both drive {top}")
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() in ("v_top", "v_bottom") or not tokens[0].lower().startswith("v") or len(tokens) < 3:
            continue
        if {tokens[1].lower(), tokens[2].lower()} & {top_tokens[1].lower(), bottom_tokens[1].lower()}:
            raise StackError(f"skew deck of {cell}: {tokens[0]} also drives a node of v_top or v_bottom")
    if {top, bottom} != {pair.top, pair.bottom}:
        raise StackError(f"skew deck of {cell}: the ramps drive {top} and {bottom}, the pair is "
                         f"{pair.top} over {pair.bottom}")

    # derive the order of the two pins afresh from the flat netlist
    derived = find_pairs(cell, Path(flat_netlist), [top, bottom], output, cells_dir, kit_spice)
    if len(derived) != 1:
        raise StackError(f"stack order: {cell} has no stack that {top} and {bottom} share")
    found = derived[0]
    if found.top != top:
        raise StackError(f"stack order: {cell} drives {top} as the top of the {found.kind} stack, "
                         f"the netlist puts {found.top} there")
    if found != pair:
        raise StackError(f"stack order: the pair of {cell} does not match the flat netlist, which gives {found}")
