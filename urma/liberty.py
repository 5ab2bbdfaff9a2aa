"""Liberty writer"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import numpy as np

from urma import output
from urma.corners import Corner
from urma.kit import LibertyHeader

DELAY_TEMPLATE = "delay"
POWER_TEMPLATE = "energy"


class LibertyError(Exception):
    pass


def without_cells(text: str, cells: Sequence[str], note: str) -> str:
    """Liberty text without the groups of the named cells, and a comment with the note before the library
    group."""
    import re

    lines = text.splitlines()
    for cell in cells:
        starts = [index for index, line in enumerate(lines)
                  if re.fullmatch(rf"\s*cell \(\"?{re.escape(cell)}\"?\) \{{", line)]
        if len(starts) != 1:
            raise LibertyError(f"the group of cell {cell} is found {len(starts)} times, not once")
        depth, end = 0, None
        for index in range(starts[0], len(lines)):
            depth += lines[index].count("{") - lines[index].count("}")
            if depth == 0:
                end = index
                break
            if depth < 0:
                break
        if end is None:
            raise LibertyError(f"the group of cell {cell} does not close")
        del lines[starts[0]:end + 1]
    heads = [index for index, line in enumerate(lines) if line.startswith("library (")]
    if len(heads) != 1:
        raise LibertyError(f"{len(heads)} library groups, not one")
    if "*/" in note:
        raise LibertyError("a note may not close its comment")
    lines.insert(heads[0], f"/* {note} */")
    return "\n".join(lines) + "\n"


def read_library(path: Path):
    """A Liberty file parsed by liberty-parser."""
    from liberty.parser import parse_liberty

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from error
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"cannot parse {Path(path).name}: {error}") from error


@dataclass
class TimingGroup:
    related_pin: str
    sense: str
    when: str | None
    sdf_cond: str | None
    tables: dict[str, tuple[Sequence[float], Sequence[float], np.ndarray]]


@dataclass
class PowerGroup:
    related_pin: str
    when: str | None
    tables: dict[str, tuple[Sequence[float], Sequence[float], np.ndarray]]


@dataclass
class InputPin:
    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    rise_capacitance_range: tuple[float, float]
    fall_capacitance_range: tuple[float, float]

    def lines(self, indent: str) -> list[str]:
        result = [f"{indent}capacitance : {number(self.capacitance)};"]
        for edge in ("rise", "fall"):
            value = getattr(self, f"{edge}_capacitance")
            low, high = getattr(self, f"{edge}_capacitance_range")
            if not 0 < low <= high:
                raise LibertyError(f"pin {self.name}: {edge}_capacitance_range ({low}, {high}) is not a range")
            result += [f"{indent}{edge}_capacitance : {number(value)};",
                       f"{indent}{edge}_capacitance_range ({number(low)}, {number(high)});"]
        return result


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list[InputPin]
    output: str
    function: str
    leakage: list[tuple[str, float]]
    timing: list[TimingGroup] = field(default_factory=list)
    power: list[PowerGroup] = field(default_factory=list)


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def index_line(name: str, values: Sequence[float]) -> str:
    return f'{name} ("{", ".join(number(value) for value in values)}");'


def template_name(prefix: str, slews: Sequence[float], loads: Sequence[float]) -> str:
    return f"{prefix}_{len(slews)}x{len(loads)}"


def table_lines(kind: str, prefix: str, slews: Sequence[float], loads: Sequence[float],
                values: np.ndarray, indent: str) -> list[str]:
    template = template_name(prefix, slews, loads)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise ValueError(f"{kind}: table is {values.shape}, axes are {len(slews)} by {len(loads)}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{kind}: table holds a value that is not finite")
    rows = [f'{indent}    "{", ".join(number(value) for value in row)}"' for row in values]
    return [
        f"{indent}{kind} ({template}) {{",
        f"{indent}  {index_line('index_1', slews)}",
        f"{indent}  {index_line('index_2', loads)}",
        f"{indent}  values ( \\",
        ", \\\n".join(rows) + " \\",
        f"{indent}  );",
        f"{indent}}}",
    ]


def header_lines(name: str, header: LibertyHeader, corner: Corner, generator: str) -> list[str]:
    load_value, load_unit = header.capacitive_load_unit
    slews = header.slew_index
    return [
        f"/* {name}: generated by {generator} from ngspice runs of the IHP SG13G2 kit's device models. */",
        f"/* Do not edit; thresholds, units and index grids follow the kit's Liberty header. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  in_place_swap_mode : match_footprint;",
        f'  time_unit : "{header.time_unit}";',
        f'  voltage_unit : "{header.voltage_unit}";',
        f'  current_unit : "{header.current_unit}";',
        f'  leakage_power_unit : "{header.leakage_power_unit}";',
        f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f"  capacitive_load_unit ({number(load_value)},{load_unit});",
        f"  input_threshold_pct_rise : {number(header.input_threshold_pct_rise)};",
        f"  input_threshold_pct_fall : {number(header.input_threshold_pct_fall)};",
        f"  output_threshold_pct_rise : {number(header.output_threshold_pct_rise)};",
        f"  output_threshold_pct_fall : {number(header.output_threshold_pct_fall)};",
        f"  slew_lower_threshold_pct_rise : {number(header.slew_lower_threshold_pct_rise)};",
        f"  slew_lower_threshold_pct_fall : {number(header.slew_lower_threshold_pct_fall)};",
        f"  slew_upper_threshold_pct_rise : {number(header.slew_upper_threshold_pct_rise)};",
        f"  slew_upper_threshold_pct_fall : {number(header.slew_upper_threshold_pct_fall)};",
        f"  slew_derate_from_library : {number(header.slew_derate_from_library)};",
        f"  nom_process : {number(header.nom_process)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  default_max_transition : {number(slews[-1])};",
        "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : {number(header.nom_process)};",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]


def template_lines(cells: Sequence["CellModel"]) -> list[str]:
    """One template a table size, because ABC wants a table's own index as long as its template's."""
    shapes: dict[tuple[str, str], tuple[Sequence[float], Sequence[float]]] = {}
    for cell in cells:
        for prefix, groups in ((DELAY_TEMPLATE, cell.timing), (POWER_TEMPLATE, cell.power)):
            for group in groups:
                for slews, loads, _ in group.tables.values():
                    shapes.setdefault((prefix, template_name(prefix, slews, loads)), (slews, loads))
    lines = []
    for (prefix, name), (slews, loads) in sorted(shapes.items()):
        kind = "lu_table_template" if prefix == DELAY_TEMPLATE else "power_lut_template"
        first, second = (("input_net_transition", "total_output_net_capacitance") if prefix == DELAY_TEMPLATE
                         else ("input_transition_time", "total_output_net_capacitance"))
        lines += [
            f"  {kind} ({name}) {{",
            f"    variable_1 : {first};",
            f"    variable_2 : {second};",
            f"    {index_line('index_1', slews)}",
            f"    {index_line('index_2', loads)}",
            "  }",
        ]
    return lines


SENSES = ("positive_unate", "negative_unate", "non_unate")


def check_senses(cell: CellModel) -> None:
    """Each group's sense is Liberty's, and a pin's group without `when` agrees with its `when` groups."""
    for group in cell.timing:
        if group.sense not in SENSES:
            raise LibertyError(f"{cell.name} pin {group.related_pin}: timing_sense {group.sense!r} "
                               f"is not one of {', '.join(SENSES)}")
    for pin in dict.fromkeys(group.related_pin for group in cell.timing):
        groups = [group for group in cell.timing if group.related_pin == pin]
        plain = [group for group in groups if group.when is None]
        states = {group.sense for group in groups if group.when is not None}
        if len(plain) != 1:
            raise LibertyError(f"{cell.name} pin {pin}: {len(plain)} timing groups without when, not one")
        if "non_unate" in states:
            raise LibertyError(f"{cell.name} pin {pin}: a when group is non_unate, but one side state "
                               f"leaves the pin one sense")
        expected = "non_unate" if len(states) > 1 else (states.pop() if states else plain[0].sense)
        if plain[0].sense != expected:
            raise LibertyError(f"{cell.name} pin {pin}: the group without when is {plain[0].sense}, "
                               f"and its when groups make it {expected}")


def cell_lines(cell: CellModel, header: LibertyHeader) -> list[str]:
    check_senses(cell)
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {number(cell.area)};",
        f"    cell_leakage_power : {number(sum(value for _, value in cell.leakage) / len(cell.leakage))};",
    ]
    for when, value in cell.leakage:
        lines += [
            "    leakage_power () {",
            f'      when : "{when}";',
            f"      value : {number(value)};",
            "    }",
        ]
    lines += [
        "    pg_pin (VDD) {",
        "      pg_type : primary_power;",
        "      voltage_name : VDD;",
        "    }",
        "    pg_pin (VSS) {",
        "      pg_type : primary_ground;",
        "      voltage_name : VSS;",
        "    }",
    ]
    for pin in cell.inputs:
        lines += [
            f"    pin ({pin.name}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            *pin.lines("      "),
            f"      max_transition : {number(header.slew_index[-1])};",
            "    }",
        ]
    lines += [
        f"    pin ({cell.output}) {{",
        "      direction : output;",
        f'      function : "{cell.function}";',
        "      related_power_pin : VDD;",
        "      related_ground_pin : VSS;",
        f"      max_capacitance : {number(header.load_index[-1])};",
        f"      min_capacitance : {number(header.load_index[0])};",
    ]
    for group in cell.timing:
        lines += [
            "      timing () {",
            f'        related_pin : "{group.related_pin}";',
            f"        timing_sense : {group.sense};",
            "        timing_type : combinational;",
        ]
        if group.when:
            lines += [f'        when : "{group.when}";', f'        sdf_cond : "{group.sdf_cond}";']
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            slews, loads, values = group.tables[kind]
            lines += table_lines(kind, DELAY_TEMPLATE, slews, loads, values, "        ")
        lines.append("      }")
    for group in cell.power:
        lines += ["      internal_power () {", f'        related_pin : "{group.related_pin}";']
        if group.when:
            lines.append(f'        when : "{group.when}";')
        for kind in ("rise_power", "fall_power"):
            slews, loads, values = group.tables[kind]
            lines += table_lines(kind, POWER_TEMPLATE, slews, loads, values, "        ")
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def write_library(path: Path, name: str, header: LibertyHeader, corner: Corner,
                  cells: Sequence[CellModel], generator: str) -> None:
    if not cells:
        raise ValueError(f"{name}: no cell to write")
    lines = header_lines(name, header, corner, generator) + template_lines(cells)
    for cell in cells:
        lines += cell_lines(cell, header)
    lines.append("}")
    output.write_text(path, "\n".join(lines) + "\n")
