"""Kit views of sg13g2_stdcell."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Iterator


class KitError(Exception):
    """A kit file is missing or cannot be read."""


KIT = "ihp-sg13g2"

STDCELL = Path("libs.ref") / "sg13g2_stdcell"
SUPPLY_PORTS = ("VDD", "VSS")


@dataclass(frozen=True)
class KitPaths:
    root: Path
    liberty: Path
    spice: Path
    lef: Path
    verilog: Path
    spiceinit: Path
    models: Path


def kit_paths(kit: str = KIT, pdk_root: str | os.PathLike | None = None,
              liberty: str = "sg13g2_stdcell_typ_1p20V_25C") -> KitPaths:
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported, only {KIT!r}")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "")
    if not str(pdk_root):
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")

    root = Path(pdk_root) / kit
    paths = KitPaths(
        root=root,
        liberty=root / STDCELL / "lib" / f"{liberty}.lib",
        spice=root / STDCELL / "spice" / "sg13g2_stdcell.spice",
        lef=root / STDCELL / "lef" / "sg13g2_stdcell.lef",
        verilog=root / STDCELL / "verilog" / "sg13g2_stdcell.v",
        spiceinit=root / "libs.tech" / "ngspice" / ".spiceinit",
        models=root / "libs.tech" / "ngspice" / "models",
    )

    # check every view exists
    if not root.is_dir():
        raise KitError(f"{root}: kit folder not found")
    for field in ("liberty", "spice", "lef", "verilog", "spiceinit"):
        path = getattr(paths, field)
        if not path.is_file():
            raise KitError(f"{path}: kit {field} file not found")
    if not paths.models.is_dir():
        raise KitError(f"{paths.models}: kit model folder not found")
    return paths


def _read_text(path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror or error})") from None


# Liberty scanning

_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_CONTINUATION = re.compile(r"\\[ \t]*(?=\r?\n)")
_SPACE = re.compile(r"\s*")
_WORD = re.compile(r"[A-Za-z_][\w.]*")
_SIMPLE_END = re.compile(r'[;\n"]')
_BRACES = re.compile(r'[{}"]')
_PARENS = re.compile(r'[()"]')
_LIBRARY = re.compile(r"\s*library\s*\(([^()]*)\)\s*\{")


def _clean_liberty(text: str) -> str:
    # Comments become their own newlines and continuations lose only the
    # backslash, so offsets still map to the right line numbers.
    text = _COMMENT.sub(lambda match: "\n" * match.group().count("\n"), text)
    return _CONTINUATION.sub("", text)


@dataclass(frozen=True)
class _Statement:
    kind: str          # simple, complex or group
    name: str
    value: str         # simple value, or the text between the parentheses
    offset: int
    body: tuple[int, int] | None = None


class _Scanner:
    def __init__(self, path, text: str):
        self.path = path
        self.text = _clean_liberty(text)

    def error(self, offset: int, problem: str) -> KitError:
        line = self.text.count("\n", 0, offset) + 1
        return KitError(f"{self.path}: line {line}: {problem}")

    def close(self, start: int, pattern: re.Pattern, opening: str) -> int:
        text = self.text
        depth = 0
        position = start
        while True:
            match = pattern.search(text, position)
            if match is None:
                raise self.error(start, f"unmatched {opening!r}")
            mark = match.group()
            if mark == '"':
                quote = text.find('"', match.end())
                if quote < 0:
                    raise self.error(match.start(), "unterminated string")
                position = quote + 1
                continue
            depth += 1 if mark == opening else -1
            if depth == 0:
                return match.start()
            position = match.end()

    def library(self) -> tuple[str, int]:
        """Library name and the offset of its body."""
        match = _LIBRARY.match(self.text)
        if match is None:
            raise KitError(f"{self.path}: no library group at the start of the file")
        return _unquote(match.group(1)), match.end()

    def statements(self, start: int) -> Iterator[_Statement]:
        """Statements of one group body, up to the brace that closes it."""
        text = self.text
        position = start
        while True:
            position = _SPACE.match(text, position).end()
            if position >= len(text):
                raise self.error(start, "group has no closing '}'")
            if text[position] == "}":
                return
            if text[position] == ";":
                position += 1
                continue
            word = _WORD.match(text, position)
            if word is None:
                raise self.error(position, f"unexpected {text[position:position + 20]!r}")
            name = word.group()
            after = _SPACE.match(text, word.end()).end()

            # simple attribute
            if text.startswith(":", after):
                stop = after + 1
                while True:
                    mark = _SIMPLE_END.search(text, stop)
                    if mark is None:
                        stop = len(text)
                        break
                    if mark.group() != '"':
                        stop = mark.start()
                        break
                    quote = text.find('"', mark.end())
                    if quote < 0:
                        raise self.error(mark.start(), f"unterminated string in {name}")
                    stop = quote + 1
                yield _Statement("simple", name, text[after + 1:stop].strip(), position)
                position = stop + 1
                continue

            # complex attribute or group
            if not text.startswith("(", after):
                raise self.error(position, f"{name} is neither an attribute nor a group")
            right = self.close(after, _PARENS, "(")
            value = text[after + 1:right]
            brace = _SPACE.match(text, right + 1).end()
            if text.startswith("{", brace):
                closing = self.close(brace, _BRACES, "{")
                yield _Statement("group", name, value, position, (brace + 1, closing))
                position = closing + 1
            else:
                yield _Statement("complex", name, value, position)
                position = brace


def _unquote(value: str) -> str:
    value = value.strip()
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return value[1:-1]
    return value


def _arguments(value: str) -> list[str]:
    parts = re.findall(r'"[^"]*"|[^,"]+', value)
    return [_unquote(part) for part in parts if part.strip()]


# Liberty header

_TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
_CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
_VOLTAGE_UNITS = {"mV": 1e-3, "V": 1.0}
_CURRENT_UNITS = {"nA": 1e-9, "uA": 1e-6, "mA": 1e-3, "A": 1.0}
_POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
_RESISTANCE_UNITS = {"ohm": 1.0, "kohm": 1e3}
_UNIT = re.compile(r"\s*(\d+(?:\.\d*)?|\.\d+)\s*([A-Za-z]+)\s*$")

_UNIT_ATTRIBUTES = {
    "time_unit": _TIME_UNITS,
    "voltage_unit": _VOLTAGE_UNITS,
    "current_unit": _CURRENT_UNITS,
    "leakage_power_unit": _POWER_UNITS,
    "pulling_resistance_unit": _RESISTANCE_UNITS,
}
_NUMBER_ATTRIBUTES = (
    "nom_process", "nom_temperature", "nom_voltage",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def _unit_scale(text: str, units: dict[str, float], attribute: str) -> float:
    match = _UNIT.match(text)
    if match is None or match.group(2) not in units or float(match.group(1)) <= 0:
        raise KitError(f"{attribute} {text!r} is not a positive number followed by one of "
                       + ", ".join(units))
    return float(match.group(1)) * units[match.group(2)]


@dataclass(frozen=True)
class LibertyHeader:
    name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    delay_template: str
    slew_index: tuple[float, ...]
    load_index: tuple[float, ...]

    @property
    def time_scale(self) -> float:
        return _unit_scale(self.time_unit, _TIME_UNITS, "time_unit")

    @property
    def cap_scale(self) -> float:
        return _capacitance_scale(*self.capacitive_load_unit)

    @property
    def voltage_scale(self) -> float:
        return _unit_scale(self.voltage_unit, _VOLTAGE_UNITS, "voltage_unit")

    @property
    def current_scale(self) -> float:
        return _unit_scale(self.current_unit, _CURRENT_UNITS, "current_unit")

    @property
    def leakage_scale(self) -> float:
        return _unit_scale(self.leakage_power_unit, _POWER_UNITS, "leakage_power_unit")

    @property
    def resistance_scale(self) -> float:
        return _unit_scale(self.pulling_resistance_unit, _RESISTANCE_UNITS,
                           "pulling_resistance_unit")


def _capacitance_scale(value: float, unit: str) -> float:
    if unit.lower() not in _CAPACITANCE_UNITS or not value > 0:
        raise KitError(f"capacitive_load_unit ({value}, {unit}) is not a positive number "
                       "with ff or pf")
    return value * _CAPACITANCE_UNITS[unit.lower()]


def _number(text: str, what: str) -> float:
    try:
        value = float(_unquote(text))
    except ValueError:
        raise KitError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise KitError(f"{what} {text!r} is not a finite number")
    return value


def _index(text: str, what: str) -> tuple[float, ...]:
    fields = [field for argument in _arguments(text)
              for field in re.split(r"[\s,]+", argument) if field]
    if not fields:
        raise KitError(f"{what} is empty")
    values = tuple(_number(field, what) for field in fields)
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise KitError(f"{what} is not strictly increasing ({low} then {high})")
    return values


def _header_statements(scanner: _Scanner) -> list[_Statement]:
    """Library statements ahead of the first cell group."""
    header = []
    for statement in scanner.statements(scanner.library()[1]):
        if statement.kind == "group" and statement.name == "cell":
            break
        header.append(statement)
    return header


def _delay_template(scanner: _Scanner, header: list[_Statement]):
    found = []
    for statement in header:
        if statement.kind != "group" or statement.name != "lu_table_template":
            continue
        fields = {}
        for item in scanner.statements(statement.body[0]):
            fields.setdefault(item.name, item)
        variables = tuple(_unquote(fields[key].value) if key in fields else None
                          for key in ("variable_1", "variable_2"))
        if variables == DELAY_VARIABLES and "variable_3" not in fields:
            found.append((_unquote(statement.value), fields))
    if not found:
        raise KitError("no lu_table_template has variable_1 input_net_transition "
                       "and variable_2 total_output_net_capacitance")
    if len(found) > 1:
        names = ", ".join(name for name, _ in found)
        raise KitError(f"several delay templates ({names}), cannot choose one")

    name, fields = found[0]
    indexes = []
    for key in ("index_1", "index_2"):
        if key not in fields or fields[key].kind != "complex":
            raise KitError(f"lu_table_template {name} has no {key}")
        indexes.append(_index(fields[key].value, f"lu_table_template {name} {key}"))
    return name, indexes[0], indexes[1]


def read_liberty_header(path) -> LibertyHeader:
    scanner = _Scanner(path, _read_text(path))
    try:
        return _parse_header(scanner)
    except KitError as error:
        message = str(error)
        if message.startswith(f"{path}:"):
            raise
        raise KitError(f"{path}: {message}") from None


def _parse_header(scanner: _Scanner) -> LibertyHeader:
    library_name, _ = scanner.library()
    header = _header_statements(scanner)

    # collect top-level attributes
    attributes: dict[str, _Statement] = {}
    for statement in header:
        if statement.kind == "group":
            continue
        if statement.name in attributes and statement.name in (
                *_UNIT_ATTRIBUTES, *_NUMBER_ATTRIBUTES, "capacitive_load_unit"):
            raise scanner.error(statement.offset, f"{statement.name} is given twice")
        attributes[statement.name] = statement

    def attribute(name: str, kind: str) -> str:
        if name not in attributes:
            raise KitError(f"{name} is missing from the library header")
        statement = attributes[name]
        if statement.kind != kind:
            raise scanner.error(statement.offset, f"{name} is not a {kind} attribute")
        return statement.value

    # units
    units = {}
    for name, table in _UNIT_ATTRIBUTES.items():
        units[name] = _unquote(attribute(name, "simple"))
        _unit_scale(units[name], table, name)
    load_unit = _arguments(attribute("capacitive_load_unit", "complex"))
    if len(load_unit) != 2:
        raise KitError(f"capacitive_load_unit needs a number and a unit, got {load_unit}")
    capacitive_load_unit = (_number(load_unit[0], "capacitive_load_unit"), load_unit[1])
    _capacitance_scale(*capacitive_load_unit)

    # nominal conditions and thresholds
    numbers = {name: _number(attribute(name, "simple"), name) for name in _NUMBER_ATTRIBUTES}
    for name, value in numbers.items():
        if "_pct_" in name and not 0 <= value <= 100:
            raise KitError(f"{name} {value} is outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = numbers[f"slew_lower_threshold_pct_{edge}"]
        upper = numbers[f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            raise KitError(f"slew_lower_threshold_pct_{edge} {lower} is not below "
                           f"slew_upper_threshold_pct_{edge} {upper}")
    derate = numbers["slew_derate_from_library"]
    if not 0 < derate <= 1:
        raise KitError(f"slew_derate_from_library {derate} is outside (0, 1]")

    template, slew_index, load_index = _delay_template(scanner, header)
    return LibertyHeader(
        name=library_name,
        capacitive_load_unit=capacitive_load_unit,
        delay_template=template,
        slew_index=slew_index,
        load_index=load_index,
        **units,
        **numbers,
    )


# Cell views

@dataclass(frozen=True)
class CellView:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: str


def _liberty_cells(scanner: _Scanner, names: set[str]) -> dict[str, _Statement]:
    cells: dict[str, _Statement] = {}
    for statement in scanner.statements(scanner.library()[1]):
        if statement.kind != "group" or statement.name != "cell":
            continue
        name = _unquote(statement.value)
        if name not in names:
            continue
        if name in cells:
            raise scanner.error(statement.offset, f"cell {name} is defined twice")
        cells[name] = statement
    return cells


def _liberty_pins(scanner: _Scanner, cell: _Statement) -> dict[str, tuple[str, str | None]]:
    name = _unquote(cell.value)
    pins: dict[str, tuple[str, str | None]] = {}
    for statement in scanner.statements(cell.body[0]):
        if statement.kind == "group" and statement.name in ("bus", "bundle"):
            raise scanner.error(statement.offset, f"cell {name}: {statement.name} pins "
                                "are not supported")
        if statement.kind != "group" or statement.name != "pin":
            continue

        # keep direction and function, skip nested groups by brace matching
        direction = function = None
        for item in scanner.statements(statement.body[0]):
            if item.kind == "simple" and item.name == "direction":
                direction = _unquote(item.value)
            elif item.kind == "simple" and item.name == "function":
                function = _unquote(item.value)

        for pin in _arguments(statement.value):
            if pin in pins:
                raise scanner.error(statement.offset, f"cell {name}: pin {pin} is defined twice")
            if direction is None:
                raise scanner.error(statement.offset, f"cell {name}: pin {pin} has no direction")
            pins[pin] = (direction, function)
    return pins


def _subckt_ports(path, names: set[str]) -> dict[str, list[str]]:
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports: dict[str, list[str]] = {}
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise KitError(f"{path}: line {number}: .subckt without a name")
        if fields[1] not in names:
            continue
        if fields[1] in ports:
            raise KitError(f"{path}: line {number}: .subckt {fields[1]} is defined twice")
        ports[fields[1]] = []
        for field in fields[2:]:
            if "=" in field or field.lower().startswith("params:"):
                break
            ports[fields[1]].append(field)
    return ports


def read_cell_views(liberty_path, spice_path, names: Iterable[str]) -> dict[str, CellView]:
    names = [names] if isinstance(names, str) else list(dict.fromkeys(names))
    scanner = _Scanner(liberty_path, _read_text(liberty_path))
    cells = _liberty_cells(scanner, set(names))
    subckts = _subckt_ports(spice_path, set(names))

    views = {}
    for name in names:
        if name not in cells:
            raise KitError(f"{liberty_path}: no cell ({name}) group")
        if name not in subckts:
            raise KitError(f"{spice_path}: no .subckt {name}")
        pins = _liberty_pins(scanner, cells[name])

        # directions
        outputs = [pin for pin, (direction, _) in pins.items() if direction == "output"]
        unknown = [f"{pin} ({direction})" for pin, (direction, _) in pins.items()
                   if direction not in ("input", "output", "internal")]
        if unknown:
            raise KitError(f"{liberty_path}: cell {name}: unsupported pin direction "
                           + ", ".join(unknown))
        if len(outputs) != 1:
            raise KitError(f"{liberty_path}: cell {name} has {len(outputs)} output pins "
                           f"({', '.join(outputs) or 'none'}), expected exactly one")
        output = outputs[0]
        function = pins[output][1]
        if not function:
            raise KitError(f"{liberty_path}: cell {name}: output {output} has no function")

        # ports against pins
        ports = subckts[name]
        missing = [port for port in SUPPLY_PORTS if port not in ports]
        if missing:
            raise KitError(f"{spice_path}: .subckt {name} has no {' or '.join(missing)} port")
        signals = [port for port in ports if port not in SUPPLY_PORTS]
        liberty_pins = [pin for pin, (direction, _) in pins.items() if direction != "internal"]
        for pin in liberty_pins:
            if pin not in signals:
                raise KitError(f"cell {name}: pin {pin} of {liberty_path} is not a port "
                               f"of .subckt {name} in {spice_path}")
        for port in signals:
            if port not in liberty_pins:
                raise KitError(f"cell {name}: port {port} of .subckt {name} in {spice_path} "
                               f"is not a pin in {liberty_path}")
        if len(set(signals)) != len(signals):
            raise KitError(f"{spice_path}: .subckt {name} repeats a port")

        inputs = tuple(port for port in signals if port != output)
        views[name] = CellView(name=name, inputs=inputs, output=output, function=function)
    return views


# LEF sizes

_SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+?)\s*;\s*$")


def read_lef_areas(path, names: Iterable[str] | None = None) -> dict[str, float]:
    sizes: dict[str, list[tuple[int, str]]] = {}
    current = None
    properties = False
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue

        # skip property definitions, whose lines also start with MACRO
        if fields[0] == "PROPERTYDEFINITIONS":
            properties = True
        elif properties:
            properties = fields != ["END", "PROPERTYDEFINITIONS"]
        elif fields[0] == "MACRO":
            if current is not None:
                raise KitError(f"{path}: line {number}: MACRO {current} has no END")
            if len(fields) != 2:
                raise KitError(f"{path}: line {number}: garbled MACRO line")
            current = fields[1]
            if current in sizes:
                raise KitError(f"{path}: line {number}: MACRO {current} is defined twice")
            sizes[current] = []
        elif fields[0] == "END" and current is not None and fields[1:] == [current]:
            current = None
        elif fields[0] == "SIZE" and current is not None:
            sizes[current].append((number, line.split("#", 1)[0].strip()))
    if current is not None:
        raise KitError(f"{path}: MACRO {current} has no END")

    wanted = list(sizes) if names is None else (
        [names] if isinstance(names, str) else list(dict.fromkeys(names)))
    areas = {}
    for name in wanted:
        if name not in sizes:
            raise KitError(f"{path}: no MACRO {name}")
        if len(sizes[name]) != 1:
            raise KitError(f"{path}: MACRO {name} has {len(sizes[name])} SIZE statements, "
                           "expected one")
        number, text = sizes[name][0]
        match = _SIZE.match(text)
        if match is None:
            raise KitError(f"{path}: line {number}: garbled SIZE of MACRO {name}: {text!r}")
        width = _lef_length(path, number, match.group(1), name)
        height = _lef_length(path, number, match.group(2), name)
        areas[name] = round(width * height, 6)
    return areas


def _lef_length(path, number: int, text: str, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{path}: line {number}: SIZE of MACRO {name} has "
                       f"{text!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise KitError(f"{path}: line {number}: SIZE of MACRO {name} has "
                       f"{text!r}, not a positive length")
    return value
