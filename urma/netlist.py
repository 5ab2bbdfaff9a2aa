"""Arrangement netlists and their audit."""

from __future__ import annotations

import argparse
import hashlib
import itertools
import math
import os
import re
import sys
from collections.abc import Collection, Iterable, Mapping, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from urma import output

KIT = "ihp-sg13g2"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TRANSISTOR_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
ARRANGEMENT_CELLS = ("sg13g2_nand2_1", "sg13g2_inv_1")
GLOBAL_NETS = ("0", "gnd")
TERMINALS = ("d", "g", "s", "b")

_SCALES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


class NetlistError(Exception):
    """Unreadable or inconsistent SPICE."""


class AuditError(Exception):
    """A flattened device differs from its kit master."""


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict[str, str]


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    subckt: str
    params: dict[str, str] = field(default_factory=dict)
    # the file and line it was read from, and the line itself, for errors that only flattening finds
    where: str = field(default="", compare=False)
    line: str = field(default="", compare=False)


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple[str, str]
    farads: float


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: list[Device]
    instances: list[Instance]
    capacitors: list[Capacitor] = field(default_factory=list)


@dataclass
class FlatDevice:
    device: Device
    cell: str
    master: str
    path: tuple[str, ...]


@dataclass
class _Placement:
    path: tuple[str, ...]
    cell: Subckt
    nodes: tuple[str, ...]


def parse_value(text: str) -> float | None:
    """SPICE number with its scale suffix, or None."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        return None
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        scale = 1e6
    elif suffix.startswith("mil"):
        scale = 25.4e-6
    else:
        scale = _SCALES.get(suffix[:1], 1.0)
    return float(match.group(1)) * scale


def _same_value(left: str, right: str) -> bool:
    a, b = parse_value(left), parse_value(right)
    if a is None or b is None:
        return left.strip().lower() == right.strip().lower()
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def _logical_lines(text: str, source: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # cut trailing comments
        line = re.split(r"(?:^|\s)[$;]", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + line[1:].strip())
            continue
        if line:
            lines.append((number, line))
    return lines


def _split_tokens(line: str) -> list[str]:
    return re.sub(r"\s*=\s*", "=", line).split()


def _parse_x_line(tokens: list[str], where: str, line: str = "") -> Device | Instance:
    name, rest = tokens[0], tokens[1:]
    plain = [t for t in rest if "=" not in t]
    params: dict[str, str] = {}
    seen_param = False
    for token in rest:
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise NetlistError(f"{where}: {name}: garbled parameter '{token}'")
            if key.lower() in (k.lower() for k in params):
                raise NetlistError(f"{where}: {name}: parameter {key} given twice")
            params[key] = value
            seen_param = True
        elif seen_param:
            raise NetlistError(f"{where}: {name}: '{token}' after the parameters")
    if not plain:
        raise NetlistError(f"{where}: {name} has no target subcircuit")

    target, nodes = plain[-1], tuple(plain[:-1])
    if target.lower() in TRANSISTOR_MODELS:
        if len(nodes) != len(TERMINALS):
            raise NetlistError(f"{where}: transistor {name} has {len(nodes)} nodes, not {len(TERMINALS)}")
        return Device(name, nodes, target, params)
    return Instance(name, nodes, target, params, where, line)


def _parse_c_line(tokens: list[str], where: str) -> Capacitor:
    name = tokens[0]
    if len(tokens) != 4:
        raise NetlistError(f"{where}: capacitor {name} needs two nodes and a value, not '{' '.join(tokens[1:])}'")
    farads = parse_value(tokens[3])
    if farads is None:
        raise NetlistError(f"{where}: capacitor {name} has the value '{tokens[3]}', which is no number")
    return Capacitor(name, (tokens[1], tokens[2]), farads)


def read_subckts(path_or_text: str | os.PathLike) -> dict[str, Subckt]:
    """Subcircuits of a SPICE file, or of SPICE text with a newline, by name."""
    if isinstance(path_or_text, os.PathLike) or "\n" not in str(path_or_text):
        source = str(path_or_text)
        try:
            text = Path(path_or_text).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {source}: {error.strerror}") from error
    else:
        source, text = "<text>", str(path_or_text)

    subckts: dict[str, Subckt] = {}
    names: dict[str, int] = {}
    current: Subckt | None = None
    opened = 0
    elements: set[str] = set()
    for number, line in _logical_lines(text, source):
        where = f"{source}:{number}"
        tokens = _split_tokens(line)
        card = tokens[0].lower()

        # open a subcircuit
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}, which is not closed")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name = tokens[1]
            if name.lower() in names:
                raise NetlistError(f"{where}: subckt {name} defined again (first at line {names[name.lower()]})")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    raise NetlistError(f"{where}: subckt {name} has parameters, which are not supported")
                ports.append(token)
            lowered = [p.lower() for p in ports]
            if len(set(lowered)) != len(lowered):
                raise NetlistError(f"{where}: subckt {name} lists a port twice")
            names[name.lower()] = number
            current, opened, elements = Subckt(name, tuple(ports), [], []), number, set()
            continue

        # close it
        if card == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current.name}")
            _check_net_case(current, where)
            subckts[current.name] = current
            current = None
            continue

        if card == ".end" and current is None:
            break
        if current is None:
            raise NetlistError(f"{where}: '{tokens[0]}' outside a subcircuit is not supported")
        if not card.startswith(("x", "c")):
            raise NetlistError(f"{where}: '{tokens[0]}' in {current.name}: only X and C lines are supported")

        # add an element
        element = _parse_c_line(tokens, where) if card.startswith("c") else _parse_x_line(tokens, where, line)
        if element.name.lower() in elements:
            raise NetlistError(f"{where}: {element.name} appears twice in {current.name}")
        elements.add(element.name.lower())
        if isinstance(element, Device):
            current.devices.append(element)
        elif isinstance(element, Capacitor):
            current.capacitors.append(element)
        else:
            current.instances.append(element)

    if current is not None:
        raise NetlistError(f"{source}:{opened}: subckt {current.name} has no .ends")
    return subckts


def _check_net_case(cell: Subckt, where: str) -> None:
    # Refuse two spellings of one net, because ngspice folds case and would join them.
    spelling: dict[str, str] = {}
    elements: list[Device | Instance | Capacitor] = [*cell.devices, *cell.instances, *cell.capacitors]
    for net in (*cell.ports, *(n for e in elements for n in e.nodes)):
        known = spelling.setdefault(net.lower(), net)
        if known != net:
            raise NetlistError(f"{where}: {cell.name} spells one net as {known} and {net}")


def _bare(name: str) -> str:
    return name[1:] if name[:1] in ("x", "X") else name


def _inner_net(path: tuple[str, ...], net: str) -> str:
    if net.lower() in GLOBAL_NETS or not path:
        return net
    return "_".join(_bare(p) for p in path) + "_" + net


def _flat_device_name(path: tuple[str, ...], name: str) -> str:
    if not path:
        return name
    return "X" + "_".join(_bare(p) for p in path) + "_" + _bare(name)


def _flat_capacitor_name(path: tuple[str, ...], name: str) -> str:
    # Keep the C in front, because ngspice takes the element type from the first letter.
    if not path:
        return name
    return name[0] + "_".join(_bare(p) for p in path) + "_" + name[1:]


def _index(subckts: Mapping[str, Subckt]) -> dict[str, Subckt]:
    index: dict[str, Subckt] = {}
    for cell in subckts.values():
        if cell.name.lower() in index and index[cell.name.lower()] is not cell:
            raise NetlistError(f"subckt {cell.name} is given twice")
        index[cell.name.lower()] = cell
    return index


def _expand(top: str, subckts: Mapping[str, Subckt]) -> tuple[Subckt, list[FlatDevice], list[_Placement]]:
    index = _index(subckts)
    if top.lower() not in index:
        raise NetlistError(f"unknown subckt {top}")
    root = index[top.lower()]

    devices: list[FlatDevice] = []
    capacitors: list[Capacitor] = []
    placements: list[_Placement] = []
    net_origin: dict[str, tuple[tuple[str, ...], str]] = {}
    element_names: dict[str, str] = {}

    def resolve(net: str, path: tuple[str, ...], ports: dict[str, str]) -> str:
        if net.lower() in ports:
            return ports[net.lower()]
        if net.lower() in GLOBAL_NETS:
            return net
        flat = _inner_net(path, net)
        origin = (path, net.lower())
        if net_origin.setdefault(flat.lower(), origin) != origin:
            raise NetlistError(f"flat net {flat} would join two different nets of {top}")
        return flat

    def claim(name: str, kind: str, where: str) -> None:
        if name.lower() in element_names:
            raise NetlistError(f"flat {kind} {name} of {top} comes from both {element_names[name.lower()]} "
                               f"and {where}")
        element_names[name.lower()] = where

    def walk(cell: Subckt, path: tuple[str, ...], nodes: tuple[str, ...], stack: tuple[str, ...]) -> None:
        ports = {p.lower(): n for p, n in zip(cell.ports, nodes)}
        placements.append(_Placement(path, cell, nodes))
        where = "/".join(path) if path else top

        def line_error(instance: Instance, problem: str) -> NetlistError:
            # name the file and line that the instance was read from, and show the line
            if instance.where:
                return NetlistError(f"{instance.where}: {problem}: {instance.line}")
            return NetlistError(f"{where}: {problem}")

        # copy this cell's devices
        for device in cell.devices:
            name = _flat_device_name(path, device.name)
            claim(name, "device", where)
            flat_nodes = tuple(resolve(n, path, ports) for n in device.nodes)
            flat = Device(name, flat_nodes, device.model, dict(device.params))
            devices.append(FlatDevice(flat, cell.name, device.name, path))

        # copy its capacitors
        for capacitor in cell.capacitors:
            name = _flat_capacitor_name(path, capacitor.name)
            claim(name, "element", where)
            first, second = (resolve(n, path, ports) for n in capacitor.nodes)
            capacitors.append(Capacitor(name, (first, second), capacitor.farads))

        # descend into instances
        for instance in cell.instances:
            child = index.get(instance.subckt.lower())
            if child is None:
                if not instance.where:
                    raise NetlistError(f"{where}: {instance.name} calls unknown subckt {instance.subckt}")

                # a dropped or swapped word leaves a net where the subckt name belongs
                nets = {n.lower() for n in (*cell.ports, *(n for e in (*cell.devices, *cell.instances,
                                                                        *cell.capacitors) for n in e.nodes))}
                hint = (f" (it is a net of {cell.name}, so a word may be missing or swapped)"
                        if instance.subckt.lower() in nets else "")
                raise line_error(instance, f"the last word of the line, {instance.subckt}, names no subckt "
                                           f"defined in the file or the kit{hint}")
            if child.name.lower() in stack:
                raise line_error(instance, f"{instance.name} calls {child.name} inside itself")
            if len(instance.nodes) != len(child.ports):
                raise line_error(instance, f"{instance.name} connects {len(instance.nodes)} nodes "
                                           f"to the {len(child.ports)} ports of {child.name}")
            if instance.params:
                raise line_error(instance, f"{instance.name} passes parameters, which are not supported")
            child_nodes = tuple(resolve(n, path, ports) for n in instance.nodes)
            walk(child, path + (instance.name,), child_nodes, stack + (child.name.lower(),))

    for port in root.ports:
        net_origin[port.lower()] = ((), port.lower())
    walk(root, (), root.ports, (root.name.lower(),))
    flat = Subckt(root.name, root.ports, [d.device for d in devices], [], capacitors)
    return flat, devices, placements


def flatten(top: str, subckts: Mapping[str, Subckt]) -> tuple[Subckt, list[FlatDevice]]:
    """Flat copy of a subcircuit and the origin of every device."""
    flat, devices, _ = _expand(top, subckts)
    return flat, devices


def kit_instances(top: str, subckts: Mapping[str, Subckt], kit: Mapping[str, Subckt]) -> list[tuple[str, str, dict[str, str]]]:
    """Each kit cell placed under top: its path, its kit name and its ports' flat nets."""
    kit_index = _index(kit)
    _, _, placements = _expand(top, {**kit_index, **_index(subckts)})
    found = []
    for placement in placements:
        if not placement.path:
            continue
        master = kit_index.get(placement.cell.name.lower())
        if master is None:
            continue
        ports = {port: net for port, net in zip(master.ports, placement.nodes)}
        found.append(("/".join(placement.path), master.name, ports))
    return found


def _compare(flat: FlatDevice, master: Device, expected: tuple[str, ...] | None) -> list[str]:
    device = flat.device
    label = f"{device.name} ({flat.cell} {flat.master})"
    problems = []
    if device.model.lower() != master.model.lower():
        problems.append(f"{label}: model {device.model}, kit {master.model}")

    # compare every parameter of the kit line
    own = {k.lower(): (k, v) for k, v in device.params.items()}
    kit = {k.lower(): (k, v) for k, v in master.params.items()}
    for key in dict.fromkeys([*kit, *own]):
        if key not in own:
            problems.append(f"{label}: no {kit[key][0]}, kit {kit[key][0]}={kit[key][1]}")
        elif key not in kit:
            problems.append(f"{label}: {own[key][0]}={own[key][1]}, not on the kit line")
        elif not _same_value(own[key][1], kit[key][1]):
            problems.append(f"{label}: {own[key][0]}={own[key][1]}, kit {kit[key][0]}={kit[key][1]}")

    # compare connections through the instance ports
    if expected is not None and tuple(n.lower() for n in device.nodes) != tuple(n.lower() for n in expected):
        have = " ".join(f"{t}={n}" for t, n in zip(TERMINALS, device.nodes))
        want = " ".join(f"{t}={n}" for t, n in zip(TERMINALS, expected))
        problems.append(f"{label}: connected {have}, kit {want}")
    return problems


def audit(top: str, local: Mapping[str, Subckt], kit: Mapping[str, Subckt],
          allowed: Collection[str] | None = None) -> list[FlatDevice]:
    """Check every flat device of an arrangement against its kit master."""
    kit_index = _index(kit)
    local_index = _index(local)
    problems: list[str] = []

    # check local definitions
    for key, cell in local_index.items():
        if key in kit_index:
            problems.append(f"local subckt {cell.name} redefines the kit cell {kit_index[key].name}")
        elif cell.devices:
            names = ", ".join(d.name for d in cell.devices)
            problems.append(f"local subckt {cell.name} holds transistors ({names}); only kit cells may")
        if key not in kit_index and cell.capacitors:
            names = ", ".join(c.name for c in cell.capacitors)
            problems.append(f"local subckt {cell.name} holds capacitors ({names}); an arrangement places "
                            f"kit cells and holds no wiring of its own")

    # Local definitions override the kit's here, because the flat file is built the same way.
    merged = {**kit_index, **local_index}
    _, devices, placements = _expand(top, merged)
    allowed_keys = None if allowed is None else {a.lower() for a in allowed}

    for placement in placements:
        cell, path = placement.cell, placement.path
        where = "/".join(path) if path else top
        key = cell.name.lower()
        if path and key in kit_index and allowed_keys is not None and key not in allowed_keys:
            problems.append(f"{where}: {cell.name} is not one of the cells allowed here ({', '.join(allowed)})")
        if not cell.devices:
            continue
        if key not in kit_index:
            problems.append(f"{where}: leaf cell {cell.name} is not a kit cell")
            continue

        # map kit ports to the instance connections
        master_cell = kit_index[key]
        mapping: dict[str, str] | None = None
        if len(master_cell.ports) != len(placement.nodes):
            problems.append(f"{where}: {len(placement.nodes)} connections, kit {master_cell.name} "
                            f"has {len(master_cell.ports)} ports")
        else:
            mapping = {p.lower(): n for p, n in zip(master_cell.ports, placement.nodes)}

        # compare device by device
        masters = {d.name.lower(): d for d in master_cell.devices}
        here = {d.master.lower(): d for d in devices if d.path == path}
        for name, flat_device in here.items():
            master = masters.get(name)
            if master is None:
                problems.append(f"{flat_device.device.name}: {master_cell.name} has no device {flat_device.master}")
                continue
            expected = None
            if mapping is not None:
                expected = tuple(mapping.get(n.lower(), _inner_net(path, n)) for n in master.nodes)
            problems.extend(_compare(flat_device, master, expected))
        for name, master in masters.items():
            if name not in here:
                problems.append(f"{where}: kit device {master.name} of {master_cell.name} is missing")

    if problems:
        unique = list(dict.fromkeys(problems))
        lines = "\n".join(f"  {p}" for p in unique)
        raise AuditError(f"audit of {top}: {len(unique)} problem(s)\n{lines}")
    return devices


# circuit identity, for sharing simulated points between cells

MAX_ORDERINGS = 40320


def _parameter_text(value: str) -> str:
    number = parse_value(value)
    return f"{number:.12g}" if number is not None else value.strip().lower()


def _device_text(device: Device, labels: Mapping[str, str]) -> str:
    params = " ".join(f"{key.lower()}={_parameter_text(value)}" for key, value in sorted(
        device.params.items(), key=lambda item: item[0].lower()))
    nodes = " ".join(labels[node.lower()] for node in device.nodes)
    return f"{device.model.lower()} {nodes} {params}"


def _capacitor_text(capacitor: Capacitor, labels: Mapping[str, str]) -> str:
    # Sort the two ends, because a capacitor is the same circuit either way round.
    first, second = sorted(labels[node.lower()] for node in capacitor.nodes)
    return f"capacitor {first} {second} {capacitor.farads:.12g}"


def circuit_key(flat: Subckt) -> str:
    """A name for a flat circuit that two netlists share only when they are the same circuit.

    The key covers each device's model, parameters and connections, each capacitor's value and nets,
    and the port order. It leaves out the cell's name, the element names and the names of inner nets, so
    that an arrangement that flattens to exactly a kit cell's devices shares that cell's key. Inner nets
    are told apart by their elements (colour refinement); nets that refinement cannot tell apart are
    tried in every order and the smallest text is kept, so the key never depends on the order of the
    lines.
    """
    if flat.instances:
        raise NetlistError(f"{flat.name} is not flat: {', '.join(i.name for i in flat.instances)}")
    if not flat.devices:
        raise NetlistError(f"{flat.name} holds no device")
    fixed = {port.lower(): f"p{index}" for index, port in enumerate(flat.ports)}
    fixed.update({net: f"g{net}" for net in GLOBAL_NETS})
    elements = [*flat.devices, *flat.capacitors]
    inner = sorted({node.lower() for element in elements for node in element.nodes} - set(fixed))

    # refine a colour per inner net from the elements on it, until the classes stop splitting
    colour = {net: "n" for net in inner}
    classes = 1 if inner else 0
    for _ in range(len(inner) + 1):
        labels = {**fixed, **colour}
        touches: dict[str, list[str]] = {net: [] for net in inner}
        for device in flat.devices:
            text = _device_text(device, labels)
            for terminal, node in enumerate(device.nodes):
                if node.lower() in touches:
                    touches[node.lower()].append(f"{terminal}:{text}")
        for capacitor in flat.capacitors:
            text = _capacitor_text(capacitor, labels)
            for node in capacitor.nodes:
                if node.lower() in touches:
                    touches[node.lower()].append(f"c:{text}")
        refined = {net: colour[net] + "|" + "|".join(sorted(touches[net])) for net in inner}
        names = {text: f"c{index}" for index, text in enumerate(sorted(set(refined.values())))}
        colour = {net: names[refined[net]] for net in inner}
        if len(names) == classes:
            break
        classes = len(names)

    # order the nets within each colour every way, and keep the smallest text
    groups: dict[str, list[str]] = {}
    for net in inner:
        groups.setdefault(colour[net], []).append(net)
    ordered = [groups[name] for name in sorted(groups)]
    orderings = 1
    for group in ordered:
        orderings *= math.factorial(len(group))
    if orderings > MAX_ORDERINGS:
        raise NetlistError(f"{flat.name}: {orderings} orderings of alike inner nets, more than {MAX_ORDERINGS}")
    best = None
    for choice in itertools.product(*(itertools.permutations(group) for group in ordered)):
        labels = dict(fixed)
        for position, net in enumerate(net for group in choice for net in group):
            labels[net] = f"n{position}"
        lines = sorted(_device_text(device, labels) for device in flat.devices)
        lines += sorted(_capacitor_text(capacitor, labels) for capacitor in flat.capacitors)
        text = "\n".join(lines)
        if best is None or text < best:
            best = text
    text = f"ports {len(flat.ports)}\n{best}"
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def write_flat(flat: Subckt, path: str | os.PathLike, sources: Sequence[str]) -> None:
    """Write one flat subcircuit with its header."""
    if flat.instances:
        raise NetlistError(f"{flat.name} is not flat: {', '.join(i.name for i in flat.instances)}")
    for source in sources:
        if Path(source).is_absolute() or source.startswith("~"):
            raise ValueError(f"source {source} must be a relative name")

    lines = [f"* {flat.name}, flattened by urma.netlist; generated file, do not edit",
             f"* sources: {', '.join(sources)}",
             f".subckt {flat.name} {' '.join(flat.ports)}"]
    for device in flat.devices:
        params = " ".join(f"{k}={v}" for k, v in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}".rstrip())
    for capacitor in flat.capacitors:
        lines.append(f"{capacitor.name} {' '.join(capacitor.nodes)} {capacitor.farads:.12g}")
    lines.append(".ends")
    output.write_text(path, "\n".join(lines) + "\n")


def check_logic(name: str, local: Mapping[str, Subckt], kit: Mapping[str, Subckt], kit_spice: Path,
                kit_liberty: Path) -> int:
    """Check an arrangement's ports and logic against its kit cell over every input vector; return the vectors."""
    from urma import kit as kitviews
    from urma.cells import kit_cell
    from urma.logic import check_arrangement

    target = kit_cell(name)
    views = kitviews.read_cell_views(kit_liberty, kit_spice, [*ARRANGEMENT_CELLS, target])
    ports = _index(local)[name.lower()].ports
    kit_ports = _index(kit)[target.lower()].ports
    if [port.lower() for port in ports] != [port.lower() for port in kit_ports]:
        raise NetlistError(f"{name} has the ports {' '.join(ports)}, and {target} {' '.join(kit_ports)}")
    return check_arrangement(name, local, kit, views, views[target])


def build_netlists(names: Iterable[str], cells_dir: Path, kit_spice: Path, out_dir: Path,
                   kit_liberty: Path | None = None) -> dict[str, Path]:
    """Audit, check the logic of, and write the flat netlist of every named cell."""
    cells_dir, kit_spice, out_dir = Path(cells_dir), Path(kit_spice), Path(out_dir)
    kit = read_subckts(kit_spice)
    kit_index = _index(kit)
    flats: list[tuple[str, Subckt, list[str]]] = []
    for name in names:
        # audit and flatten an arrangement
        if name.startswith("n2_"):
            source = cells_dir / f"{name}.spice"
            local = read_subckts(source)
            if name.lower() not in _index(local):
                raise NetlistError(f"{source} does not define {name}")
            audit(name, local, kit, allowed=ARRANGEMENT_CELLS)
            check_logic(name, local, kit, kit_spice, kit_liberty or kit_liberty_path())
            flat, _ = flatten(name, {**kit_index, **_index(local)})
            sources = [f"{cells_dir.name}/{source.name}", kit_spice.name]

        # take a kit cell as it is
        elif name.startswith("sg13g2_"):
            if name.lower() not in kit_index:
                raise NetlistError(f"{kit_spice.name} has no cell {name}")
            flat, sources = kit_index[name.lower()], [kit_spice.name]
        else:
            raise NetlistError(f"{name} is neither an arrangement (n2_*) nor a kit cell (sg13g2_*)")
        flats.append((name, flat, sources))

    # write only when every cell has passed, so a bad cell leaves nothing behind
    written: dict[str, Path] = {}
    for name, flat, sources in flats:
        out_dir.mkdir(parents=True, exist_ok=True)
        written[name] = out_dir / f"{name}.spice"
        write_flat(flat, written[name], sources)
    return written


def kit_liberty_path() -> Path:
    """The kit's typical Liberty, whose cell functions every corner shares."""
    from urma import kit as kitviews

    return kitviews.kit_paths().liberty


def find_kit_spice(kit: str = KIT, pdk_root: str | os.PathLike | None = None) -> Path:
    """The kit's standard-cell SPICE, found through PDK_ROOT."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if root is None:
        raise NetlistError("PDK_ROOT is not set")
    if not str(root):
        raise NetlistError("PDK_ROOT is set but empty")
    path = Path(root) / kit / KIT_SPICE
    if not path.is_file():
        raise NetlistError(f"kit {kit} has no {KIT_SPICE} under PDK_ROOT")
    return path


def _check(cells_dir: Path) -> int:
    try:
        kit = read_subckts(find_kit_spice())
    except NetlistError as error:
        print(f"netlist audit: cannot read the kit: {error}")
        return 2
    sources = sorted(cells_dir.glob("n2_*.spice"))
    if not sources:
        print(f"netlist audit: no arrangements (n2_*.spice) in {cells_dir}")
        return 2

    # audit every arrangement, and check its logic against its kit cell
    from urma.kit import KitError
    from urma.logic import LogicError

    failed = 0
    for source in sources:
        name = source.stem
        try:
            local = read_subckts(source)
            devices = audit(name, local, kit, allowed=ARRANGEMENT_CELLS)
            vectors = check_logic(name, local, kit, find_kit_spice(), kit_liberty_path())
        except (AuditError, NetlistError, LogicError, KitError, ValueError) as error:
            failed += 1
            print(f"netlist audit: {name} FAILED\n{error}")
            continue
        instances = len({d.path for d in devices})
        plural = "" if instances == 1 else "s"
        print(f"netlist audit: {name} clean, {len(devices)} transistors in {instances} kit cell{plural}, "
              f"the logic of its kit cell in all {vectors} input vectors")

    if failed:
        print(f"netlist audit: {failed} of {len(sources)} arrangements FAILED")
        return 1
    print(f"netlist audit: all {len(sources)} arrangements clean")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3.11 -m urma.netlist")
    parser.add_argument("--check", action="store_true", help="audit cells/n2_*.spice against the kit")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the arrangements")
    arguments = parser.parse_args()
    if not arguments.check:
        parser.error("nothing to do; use --check")
    sys.exit(_check(arguments.cells))
