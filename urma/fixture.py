"""The reference study's fixture"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

from urma.corners import Corner
from urma.spice import render

DRIVER = "sg13g2_inv_1"
DRIVERS_PER_INPUT = 2
LOAD_INVERTERS = 4
FREQUENCY = 500e6
PERIOD = 1 / FREQUENCY
# rail-to-rail ramp of each source; the two inverters shape the edge that reaches the gate
SOURCE_RAMP = 50e-12
# a toggling source starts to rise a quarter period into each period and to fall at three quarters
RISE_SHARE = 0.25
FALL_SHARE = 0.75
GATE_INSTANCE = "xgate"
# the models whose gate terminal is second, and the sign of a threshold shift on the internal gate
POLARITY = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class FixtureError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    """A gate under test: its flat netlist, its port order and its logic pins."""
    cell: str
    netlist: Path
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    output: str

    def __post_init__(self):
        wanted = {*self.inputs, self.output, "VDD", "VSS"}
        missing = sorted(wanted - set(self.ports))
        extra = sorted(set(self.ports) - wanted)
        if missing or extra:
            raise FixtureError(f"{self.cell}: ports {' '.join(self.ports)} do not match the pins "
                               f"(missing {missing}, not a pin {extra})")


@dataclass(frozen=True)
class Bench:
    """What every fixture deck of a run needs: the gates, their functions, the driver and the kit's setup."""
    gates: dict[str, Gate]
    functions: dict[str, str]
    driver: Path
    driver_ports: tuple[str, ...]
    spiceinit: Path


def prepare(cells: Sequence[str], folder: Path, root: Path) -> Bench:
    """Flatten and audit the gates and the driver into folder, and read their pins from the kit."""
    from urma import kit, netlist
    from urma.cells import kit_cell

    paths = kit.kit_paths()
    views = kit.read_cell_views(paths.liberty, paths.spice, sorted({kit_cell(cell) for cell in cells}))
    netlists = netlist.build_netlists(list(dict.fromkeys([*cells, DRIVER])), Path(root) / "cells", paths.spice,
                                      Path(folder))
    gates, functions = {}, {}
    for cell in cells:
        view = views[kit_cell(cell)]
        ports = tuple(netlist.read_subckts(netlists[cell])[cell].ports)
        gates[cell] = Gate(cell, netlists[cell], ports, view.inputs, view.output)
        functions[cell] = view.function
    driver_ports = tuple(netlist.read_subckts(netlists[DRIVER])[DRIVER].ports)
    return Bench(gates, functions, netlists[DRIVER], driver_ports, paths.spiceinit)


def node(pin: str) -> str:
    """The fixture's net at a gate pin."""
    return pin.lower()


def source_name(pin: str) -> str:
    return f"v_{pin.lower()}"


def edge_times(periods: int) -> list[tuple[float, float]]:
    """Start of the source's rising and falling ramps in each period."""
    if periods < 1:
        raise FixtureError(f"a toggling input needs at least one period, not {periods}")
    return [((number + RISE_SHARE) * PERIOD, (number + FALL_SHARE) * PERIOD) for number in range(periods)]


def waveform(level: bool | None, periods: int, vdd: float) -> list[tuple[float, float]]:
    """PWL points of one source: toggling (None) or held at a level; every source has the same count."""
    points = [(0.0, 0.0 if level is None else vdd * level)]
    for rise, fall in edge_times(periods):
        if level is None:
            points += [(rise, 0.0), (rise + SOURCE_RAMP, vdd), (fall, vdd), (fall + SOURCE_RAMP, 0.0)]
        else:
            held = vdd * level
            points += [(rise, held), (rise + SOURCE_RAMP, held), (fall, held), (fall + SOURCE_RAMP, held)]
    return points


def pwl_text(points: Sequence[tuple[float, float]]) -> str:
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def set_sources(gate: Gate, toggling: str | None, state: Mapping[str, bool], periods: int, vdd: float) -> str:
    """alter lines that set every input source of the gate for one case."""
    lines = []
    for pin in gate.inputs:
        if pin == toggling:
            level = None
        elif pin in state:
            level = bool(state[pin])
        else:
            raise FixtureError(f"{gate.cell}: no level for input {pin}")
        lines.append(f"alter @{source_name(pin)}[pwl] = [ {pwl_text(waveform(level, periods, vdd))} ]")
    return "\n".join(lines)


def _instance(name: str, ports: Sequence[str], nodes: Mapping[str, str], cell: str) -> str:
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def deck(bench: Bench, gate: Gate, corner: Corner, study: str, control: str, periods: int) -> str:
    """The fixture around one gate, with a study's own control block."""
    driver_ports = bench.driver_ports
    if set(driver_ports) != {"A", "Y", "VDD", "VSS"}:
        raise FixtureError(f"{DRIVER} has the ports {' '.join(driver_ports)}, not A, Y, VDD and VSS")

    # sources and driver chains, all at 0 V until the control block sets them
    drivers = []
    for pin in gate.inputs:
        drivers.append(f"{source_name(pin)} src_{node(pin)} 0 pwl({pwl_text(waveform(False, periods, corner.vdd))})")
        previous = f"src_{node(pin)}"
        for number in range(1, DRIVERS_PER_INPUT + 1):
            target = node(pin) if number == DRIVERS_PER_INPUT else f"drive{number}_{node(pin)}"
            drivers.append(_instance(f"xdrive{number}_{node(pin)}", driver_ports,
                                     {"A": previous, "Y": target, "VDD": "vdd_fixture", "VSS": "0"}, DRIVER))
            previous = target

    nodes = {pin: node(pin) for pin in (*gate.inputs, gate.output)}
    nodes.update({"VDD": "vdd_gate", "VSS": "0"})
    load = [_instance(f"xload{number}", driver_ports,
                      {"A": node(gate.output), "Y": f"load{number}", "VDD": "vdd_fixture", "VSS": "0"}, DRIVER)
            for number in range(1, LOAD_INVERTERS + 1)]

    includes = dict.fromkeys(Path(path).resolve() for path in (gate.netlist, bench.driver))
    return render("fixture.sp", {
        "cell": gate.cell,
        "corner": corner.name,
        "study": study,
        "models": corner.models,
        "includes": "\n".join(f".include {path}" for path in includes),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "drivers": "\n".join(drivers),
        "gate": _instance(GATE_INSTANCE, gate.ports, nodes, gate.cell),
        "load": "\n".join(load),
        "control": control,
    })


# gate-offset sources of the threshold study

@dataclass(frozen=True)
class Offset:
    """A source in series with one transistor's gate, named after its device."""
    device: str
    model: str
    polarity: str
    source: str
    # the netlist line that the source sits on, whose geometry sets the threshold
    element: object = field(default=None, compare=False)

    def volts(self, shift: float) -> float:
        """The source's value for a threshold shift: an nFET's internal gate is lowered, a pFET's raised."""
        return shift if self.polarity == "n" else -shift

    def alter(self, shift: float) -> str:
        return f"alter @v.{GATE_INSTANCE}.{self.source}[dc] = {self.volts(shift):.9e}"


def offset_source(device: str) -> str:
    return f"vgo_{device.lower()}"


def offset_gate(gate: Gate, folder: Path) -> tuple[Gate, tuple[Offset, ...]]:
    """The gate's flat netlist with a source in series with every transistor's gate, all at 0 V."""
    from urma import output
    from urma.netlist import read_subckts

    cells = read_subckts(gate.netlist)
    if gate.cell not in cells:
        raise FixtureError(f"{gate.netlist} holds no subcircuit {gate.cell}")
    cell = cells[gate.cell]
    if cell.instances:
        raise FixtureError(f"{gate.cell} is not flat: {', '.join(item.name for item in cell.instances)}")
    if not cell.devices:
        raise FixtureError(f"{gate.cell} holds no transistor")
    nets = {node.lower() for element in (*cell.devices, *cell.capacitors) for node in element.nodes}
    nets |= {port.lower() for port in cell.ports}

    # split each gate terminal into the outer net and an inner one behind the source
    lines = [f"* {gate.cell} with a gate-offset source on every transistor, written by urma.fixture; "
             f"generated file, do not edit",
             f".subckt {gate.cell} {' '.join(cell.ports)}"]
    offsets = []
    for device in cell.devices:
        polarity = POLARITY.get(device.model.lower())
        if polarity is None:
            raise FixtureError(f"{gate.cell} {device.name}: model {device.model} is not a transistor of the kit "
                               f"({', '.join(POLARITY)})")
        if len(device.nodes) != 4:
            raise FixtureError(f"{gate.cell} {device.name}: {len(device.nodes)} terminals, not drain, gate, source "
                               f"and bulk")
        inner = f"gi_{device.name.lower()}"
        source = offset_source(device.name)
        if inner in nets or any(item.source == source for item in offsets):
            raise FixtureError(f"{gate.cell} {device.name}: the net {inner} or the source {source} is taken")
        drain, outer, body_source, bulk = device.nodes
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{source} {outer} {inner} dc 0")
        lines.append(f"{device.name} {drain} {inner} {body_source} {bulk} {device.model} {params}".rstrip())
        offsets.append(Offset(device.name, device.model.lower(), polarity, source, device))
    for capacitor in cell.capacitors:
        lines.append(f"{capacitor.name} {' '.join(capacitor.nodes)} {capacitor.farads:.12g}")
    lines.append(".ends")

    path = Path(folder) / f"{gate.cell}.offsets.spice"
    output.write_text(path, "\n".join(lines) + "\n")
    return Gate(gate.cell, path, gate.ports, gate.inputs, gate.output), tuple(offsets)
