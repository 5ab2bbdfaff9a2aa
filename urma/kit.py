"""Kit views of sg13g2_stdcell."""

from __future__ import annotations

import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable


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
        if "PDK_ROOT" not in os.environ:
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        pdk_root = os.environ["PDK_ROOT"]
    if not str(pdk_root):
        raise KitError("PDK_ROOT is set but empty, so the kit cannot be found")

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


# Liberty reading, with liberty-parser
#
# liberty-parser pulls in sympy, which takes about a second to import, so it is
# imported where a Liberty file is read and not when this module is imported.

_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
_CACHE_SIZE = 4


@dataclass(frozen=True)
class _Liberty:
    library: object    # liberty.types.Group of the whole file
    header: object     # the library group up to its first cell group


# resolved path -> (content digest, parsed file)
_CACHE: dict[Path, tuple[str, _Liberty]] = {}


def _liberty(path) -> _Liberty:
    """The parsed Liberty file, parsed once per process while its content stays the same.

    The key is the content, not the modification time: the kit's files all carry
    1970-01-01 as their time, and a quick rewrite of the same size can keep it.
    Reading and hashing the kit Liberty takes milliseconds; parsing it, seconds.
    """
    try:
        data = Path(path).read_bytes()
        key = Path(path).resolve()
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror or error})") from None
    digest = hashlib.blake2b(data, digest_size=20).hexdigest()
    cached = _CACHE.pop(key, None)
    if cached is None or cached[0] != digest:
        cached = (digest, _parse_liberty(path, data.decode("utf-8", errors="replace")))
    _CACHE[key] = cached
    while len(_CACHE) > _CACHE_SIZE:
        del _CACHE[next(iter(_CACHE))]
    return cached[1]


def _parse_liberty(path, text: str) -> _Liberty:
    from liberty.parser import LibertyParserError, parse_multi_liberty

    if not text.strip():
        raise KitError(f"{path}: empty file, no library group")
    try:
        tops = parse_multi_liberty(text)
        if len(tops) != 1:
            raise KitError(f"{path}: {len(tops)} top-level groups, expected one library group")
        if tops[0].group_name != "library":
            raise KitError(f"{path}: no library group at the start of the file "
                           f"({tops[0].group_name} instead)")
        end = _header_end(text)
        header = tops[0] if end is None else parse_multi_liberty(text[:end] + "\n}\n")[0]
    except LibertyParserError as error:
        raise _syntax_error(path, text, error) from None
    return _Liberty(tops[0], header)


def _syntax_error(path, text: str, error: Exception) -> KitError:
    from liberty.parser import ExceptionWithLineNum
    from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken

    if not isinstance(error, ExceptionWithLineNum):
        return KitError(f"{path}: {str(error) or type(error).__name__}")
    cause = error.e
    # the parser counts lines from 0 and reaches past a last newline at the end
    line = min(error.line_num + 1, max(len(text.splitlines()), 1))
    if isinstance(cause, UnexpectedEndOfFile) or (
            isinstance(cause, UnexpectedToken) and not cause.actual):
        problem = ("unexpected end of file: a group, parenthesis or string has no closing "
                   "mark, or text follows the library group")
    elif isinstance(cause, UnexpectedToken):
        def joined(token):
            return "".join(token) if isinstance(token, list) else str(token)
        expected = cause.expected if isinstance(cause.expected, str) else repr(joined(cause.expected))
        problem = f"unexpected {joined(cause.actual)!r} where {expected} is expected"
    else:
        problem = str(cause) or type(cause).__name__
    return KitError(f"{path}: line {line}: {problem}")


class _Characters:
    """Characters of a text for the liberty-parser lexer, counting those taken."""

    def __init__(self, text: str):
        self.text = text
        self.position = 0

    def __iter__(self):
        return self

    def __next__(self) -> str:
        if self.position >= len(self.text):
            raise StopIteration
        self.position += 1
        return self.text[self.position - 1]

    def peek(self) -> str:
        if self.position >= len(self.text):
            raise StopIteration
        return self.text[self.position]


def _header_end(text: str) -> int | None:
    """Where the statement ahead of the first library-level cell group ends.

    liberty-parser keeps a group's attributes and subgroups in separate lists,
    so its tree does not show which library attributes come before the first
    cell. Its own lexer finds the place, reading only as far as that cell.
    """
    from liberty.lexer import LibertyLexer

    lexer = LibertyLexer()
    characters = _Characters(text)
    depth = 0
    last = None
    ends = (0, 0)    # where the token before the last one and the last one end
    while True:
        token: list[str] = []
        lexer.consume_next_token(characters, token.append)
        if not token:
            return None
        word = "".join(token)
        if word == "(" and last == "cell" and depth == 1:
            return ends[0]
        depth += (word == "{") - (word == "}")
        last = word
        ends = (ends[1], characters.position)


def _text(value) -> str:
    """A parsed Liberty value as text, without quotes or line continuations."""
    from liberty.types import ArithExpression, EscapedString, WithUnit

    if isinstance(value, list):
        return ", ".join(_text(item) for item in value)
    if isinstance(value, str) and value == ";":
        return ""    # liberty-parser takes the ';' that ends an empty simple attribute as its value
    if isinstance(value, float):
        return str(int(value)) if value.is_integer() and abs(value) < 1e15 else repr(value)
    if isinstance(value, WithUnit):
        return _text(value.value) + value.unit
    if isinstance(value, (EscapedString, ArithExpression)):
        value = value.value
    return _CONTINUATION.sub("", str(value))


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
        return time_scale(self.time_unit)

    @property
    def cap_scale(self) -> float:
        return capacitance_scale(*self.capacitive_load_unit)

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


def time_scale(text: str) -> float:
    """A Liberty time_unit in seconds."""
    return _unit_scale(text, _TIME_UNITS, "time_unit")


def capacitance_scale(value: float, unit: str) -> float:
    if unit.lower() not in _CAPACITANCE_UNITS or not value > 0:
        raise KitError(f"capacitive_load_unit ({value}, {unit}) is not a positive number "
                       "with ff or pf")
    return value * _CAPACITANCE_UNITS[unit.lower()]


def _number(value, what: str) -> float:
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        number = float(value)
    else:
        try:
            number = float(_text(value))
        except ValueError:
            raise KitError(f"{what} {_text(value)!r} is not a number") from None
    if not math.isfinite(number):
        raise KitError(f"{what} {_text(value)!r} is not a finite number")
    return number


def _index(values: list, what: str) -> tuple[float, ...]:
    fields = [field for value in values for field in re.split(r"[\s,]+", _text(value)) if field]
    if not fields:
        raise KitError(f"{what} is empty")
    numbers = tuple(_number(field, what) for field in fields)
    for low, high in zip(numbers, numbers[1:]):
        if not high > low:
            raise KitError(f"{what} is not strictly increasing ({low} then {high})")
    return numbers


def _delay_template(header):
    found = []
    for group in header.groups:
        if group.group_name != "lu_table_template":
            continue
        fields = {}
        for item in group.attributes:
            fields.setdefault(item.name, item.value)
        variables = tuple(_text(fields[key]) if key in fields else None
                          for key in ("variable_1", "variable_2"))
        if variables == DELAY_VARIABLES and "variable_3" not in fields:
            found.append((_text(group.args), fields))
    if not found:
        raise KitError("no lu_table_template has variable_1 input_net_transition "
                       "and variable_2 total_output_net_capacitance")
    if len(found) > 1:
        names = ", ".join(name for name, _ in found)
        raise KitError(f"several delay templates ({names}), cannot choose one")

    name, fields = found[0]
    indexes = []
    for key in ("index_1", "index_2"):
        if not isinstance(fields.get(key), list):
            raise KitError(f"lu_table_template {name} has no {key}")
        indexes.append(_index(fields[key], f"lu_table_template {name} {key}"))
    return name, indexes[0], indexes[1]


def read_liberty_header(path) -> LibertyHeader:
    liberty = _liberty(path)
    try:
        return _parse_header(liberty.library, liberty.header)
    except KitError as error:
        raise KitError(f"{path}: {error}") from None


def _parse_header(library, header) -> LibertyHeader:
    # collect top-level attributes ahead of the first cell
    attributes = {}
    for item in header.attributes:
        if item.name in attributes and item.name in (
                *_UNIT_ATTRIBUTES, *_NUMBER_ATTRIBUTES, "capacitive_load_unit"):
            raise KitError(f"{item.name} is given twice")
        attributes[item.name] = item.value

    def attribute(name: str, kind: str):
        if name not in attributes:
            raise KitError(f"{name} is missing from the library header")
        value = attributes[name]
        # liberty-parser gives a complex attribute as a list of its arguments
        if isinstance(value, list) != (kind == "complex"):
            raise KitError(f"{name} is not a {kind} attribute")
        return value

    # units
    units = {}
    for name, table in _UNIT_ATTRIBUTES.items():
        units[name] = _text(attribute(name, "simple"))
        _unit_scale(units[name], table, name)
    load_unit = attribute("capacitive_load_unit", "complex")
    if len(load_unit) != 2:
        raise KitError("capacitive_load_unit needs a number and a unit, got "
                       f"{[_text(item) for item in load_unit]}")
    capacitive_load_unit = (_number(load_unit[0], "capacitive_load_unit"), _text(load_unit[1]))
    capacitance_scale(*capacitive_load_unit)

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

    template, slew_index, load_index = _delay_template(header)
    return LibertyHeader(
        name=_text(library.args),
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


def _liberty_cells(path, library, names: set[str]) -> dict:
    cells = {}
    for group in library.groups:
        if group.group_name != "cell" or not group.args:
            continue
        name = _text(group.args[0])
        if name not in names:
            continue
        if name in cells:
            raise KitError(f"{path}: cell {name} is defined twice")
        cells[name] = group
    return cells


def _liberty_pins(path, cell) -> dict[str, tuple[str, str | None]]:
    name = _text(cell.args[0])
    pins: dict[str, tuple[str, str | None]] = {}
    for group in cell.groups:
        if group.group_name in ("bus", "bundle"):
            raise KitError(f"{path}: cell {name}: {group.group_name} pins are not supported")
        if group.group_name != "pin":
            continue

        # keep the simple direction and function attributes, the last of each
        direction = function = None
        for item in group.attributes:
            if isinstance(item.value, list):
                continue
            if item.name == "direction":
                direction = _text(item.value)
            elif item.name == "function":
                function = _text(item.value)

        for pin in (_text(argument) for argument in group.args):
            if pin in pins:
                raise KitError(f"{path}: cell {name}: pin {pin} is defined twice")
            if direction is None:
                raise KitError(f"{path}: cell {name}: pin {pin} has no direction")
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
    cells = _liberty_cells(liberty_path, _liberty(liberty_path).library, set(names))
    subckts = _subckt_ports(spice_path, set(names))

    views = {}
    for name in names:
        if name not in cells:
            raise KitError(f"{liberty_path}: no cell ({name}) group")
        if name not in subckts:
            raise KitError(f"{spice_path}: no .subckt {name}")
        pins = _liberty_pins(liberty_path, cells[name])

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
