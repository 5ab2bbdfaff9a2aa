"""Logic of an arrangement against its kit cell's function, over every input vector"""

from __future__ import annotations

from collections.abc import Mapping, Sequence

from urma import arcs
from urma.kit import SUPPLY_PORTS, CellView
from urma.netlist import Subckt, kit_instances


class LogicError(Exception):
    """An arrangement whose logic is not its kit cell's function, or cannot be evaluated."""


def evaluate_arrangement(top: str, local: Mapping[str, Subckt], kit: Mapping[str, Subckt],
                         gates: Mapping[str, CellView], inputs: Sequence[str], output: str,
                         vector: Mapping[str, bool]) -> bool:
    """The output of an arrangement of kit gates for one input vector, from each gate's Liberty function."""
    if sorted(vector) != sorted(inputs):
        raise LogicError(f"{top}: the vector sets {', '.join(sorted(vector))}, not the inputs {', '.join(inputs)}")
    placed = kit_instances(top, local, kit)
    if not placed:
        raise LogicError(f"{top} places no kit cell")
    known = {net.lower(): value for net, value in vector.items()}
    input_nets = set(known)
    pending = []
    for path, cell, ports in placed:
        if cell not in gates:
            raise LogicError(f"{top}: {path} is {cell}, whose function was not read")
        view = gates[cell]

        # every gate runs from the arrangement's own supplies
        for port in SUPPLY_PORTS:
            if ports[port].lower() != port.lower():
                raise LogicError(f"{top}: {path} connects its {port} to {ports[port]}, not to {port}")
        pending.append((path, view, arcs.parse_function(view.function), ports))

    # settle the gates in any order; a net driven twice must be driven alike
    drivers: dict[str, str] = {}
    while pending:
        waiting = []
        for path, view, function, ports in pending:
            nets = {pin: ports[pin].lower() for pin in view.inputs}
            if not all(net in known for net in nets.values()):
                waiting.append((path, view, function, ports))
                continue
            value = arcs.evaluate(function, {pin: known[net] for pin, net in nets.items()})
            net = ports[view.output].lower()
            if net in input_nets:
                raise LogicError(f"{top}: {path} drives the input {ports[view.output]}")
            if net in known and known[net] != value:
                raise LogicError(f"{top}: {path} and {drivers[net]} drive {ports[view.output]} to opposite levels")
            known[net] = value
            drivers.setdefault(net, path)
        if len(waiting) == len(pending):
            stuck = ", ".join(path for path, *_ in waiting)
            raise LogicError(f"{top}: {stuck} wait on nets that no gate drives, or on a loop")
        pending = waiting

    if output.lower() not in known:
        raise LogicError(f"{top}: no gate drives the output {output}")
    return known[output.lower()]


def check_arrangement(top: str, local: Mapping[str, Subckt], kit: Mapping[str, Subckt],
                      gates: Mapping[str, CellView], target: CellView) -> int:
    """Fail on any input vector where the arrangement and its kit cell's function differ; return the vectors."""
    function = arcs.parse_function(target.function)
    differ = []
    states = arcs.input_states(target.inputs)
    for state in states:
        vector = dict(state)
        have = evaluate_arrangement(top, local, kit, gates, target.inputs, target.output, vector)
        want = arcs.evaluate(function, vector)
        if have != want:
            differ.append(f"{arcs.when_of(state)}: {target.output}={int(have)}, {target.name} gives {int(want)}")
    if differ:
        shown = "; ".join(differ[:4]) + (f"; and {len(differ) - 4} more" if len(differ) > 4 else "")
        raise LogicError(f"{top} is not {target.function} of {target.name} in {len(differ)} of "
                         f"{len(states)} input vectors: {shown}")
    return len(states)
