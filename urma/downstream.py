"""Yosys mapping and OpenSTA timing of a small design."""

import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from urma.spice import run_process

REPO = Path(__file__).resolve().parent.parent
DESIGN = REPO / "yosys" / "design.v"
TOP = "carry_lookahead"
MAP_SCRIPT = REPO / "yosys" / "map.tcl"
PROVE_SCRIPT = REPO / "yosys" / "prove.tcl"
STA_SCRIPT = REPO / "sta" / "time_design.tcl"

# A hung ABC or OpenSTA run counts as a failure after this many seconds.
TOOL_TIMEOUT = 600

YOSYS_BAD_LINE = re.compile(r"^\s*(ABC:\s*)?(ERROR|Error|error|WARNING|Warning|warning)\b")
STA_BAD_LINE = re.compile(r"^\s*(Error|Warning)\b")
ARRIVAL_LINE = re.compile(r"^\s*(\d+(?:\.\d+)?)\s+data arrival time\s*$")

TIME_SCALE_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAP_SCALE_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DownstreamError(Exception):
    """A Yosys or OpenSTA run failed or reported a problem."""


@dataclass
class MapResult:
    netlist: Path
    cells: dict[str, int]


def run_tool(tool: str, command: list[str], env_values: dict[str, str], workdir: Path,
         log_name: str, bad_line: re.Pattern) -> str:
    env = dict(os.environ)
    env.update(env_values)

    # Run ABC with a short TMPDIR and a set TERM, because it hangs otherwise.
    env["TMPDIR"] = "/tmp"
    env["TERM"] = env.get("TERM") or "dumb"

    log = workdir / log_name
    try:
        completed = run_process(command, workdir, env, merge_output=True, timeout=TOOL_TIMEOUT)
    except FileNotFoundError as error:
        raise DownstreamError(f"{tool} is not on PATH: {error}") from error
    except subprocess.TimeoutExpired as error:
        partial = error.stdout
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        log.write_text(partial or "")
        raise DownstreamError(f"{tool} timed out after {TOOL_TIMEOUT} s (log {log})") from error
    log.write_text(completed.stdout)

    for line in completed.stdout.splitlines():
        if bad_line.match(line):
            raise DownstreamError(f"{tool}: {line.strip()} (log {log})")
    if completed.returncode != 0:
        tail = " | ".join(completed.stdout.strip().splitlines()[-3:])
        raise DownstreamError(f"{tool} exited with {completed.returncode}: {tail} (log {log})")
    return completed.stdout


def _require_file(path: Path, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise DownstreamError(f"{what} not found: {path}")
    return path


def _yosys(script: Path, env_values: dict[str, str], workdir: Path, log_name: str) -> str:
    # Yosys writes its command history under XDG_STATE_HOME or HOME on every run, whatever
    # its options, so it gets a home of its own in the run folder to leave the user's untouched
    home = workdir / "yosys_home"
    env_values = {**env_values, "HOME": str(home), "XDG_STATE_HOME": str(home / ".local" / "state")}
    return run_tool("yosys", ["yosys", "-Q", "-c", str(script)], env_values, workdir, log_name,
                YOSYS_BAD_LINE)


def map_design(liberty: Path, workdir: Path, design: Path = DESIGN, top: str = TOP) -> MapResult:
    liberty = _require_file(liberty, "Liberty file")
    design = _require_file(design, "design")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{top}_mapped.v"
    cell_json = workdir / f"{top}_mapped.json"
    for stale in (netlist, cell_json):
        stale.unlink(missing_ok=True)

    # Map and check the cells
    _yosys(MAP_SCRIPT, {"URMA_LIBERTY": str(liberty), "URMA_DESIGN": str(design),
                        "URMA_TOP": top, "URMA_NETLIST": str(netlist),
                        "URMA_JSON": str(cell_json)}, workdir, "yosys_map.log")

    # Count the cells
    if not netlist.is_file() or not cell_json.is_file():
        raise DownstreamError(f"yosys wrote no mapped netlist in {workdir}")
    modules = json.loads(cell_json.read_text())["modules"]
    if top not in modules:
        raise DownstreamError(f"mapped netlist has no module {top}")
    cells: dict[str, int] = {}
    for cell in modules[top]["cells"].values():
        cells[cell["type"]] = cells.get(cell["type"], 0) + 1
    if not cells:
        raise DownstreamError(f"mapped {top} has no cells")
    return MapResult(netlist=netlist, cells=dict(sorted(cells.items())))


def prove(liberty: Path, netlist: Path, workdir: Path, design: Path = DESIGN,
          top: str = TOP) -> None:
    liberty = _require_file(liberty, "Liberty file")
    netlist = _require_file(netlist, "mapped netlist")
    design = _require_file(design, "design")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    output = _yosys(PROVE_SCRIPT, {"URMA_LIBERTY": str(liberty), "URMA_DESIGN": str(design),
                                   "URMA_TOP": top, "URMA_NETLIST": str(netlist)},
                    workdir, "yosys_prove.log")

    # Require the explicit success line, so an undecided proof never passes
    if "SAT proof finished - no model found: SUCCESS!" not in output:
        raise DownstreamError(f"equivalence of {netlist.name} not proven "
                              f"(log {workdir / 'yosys_prove.log'})")


def map_and_prove(liberty: Path, workdir: Path, design: Path = DESIGN,
                  top: str = TOP) -> MapResult:
    result = map_design(liberty, workdir, design, top)
    prove(liberty, result.netlist, workdir, design, top)
    return result


def _unit_scale(text: str, scales: dict[str, float], what: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if not match or match.group(2).lower() not in scales:
        raise DownstreamError(f"unknown {what} unit {text!r}")
    return float(match.group(1)) * scales[match.group(2).lower()]


def operating_point(liberty: Path) -> tuple[float, float]:
    """Input slew (ns) and output load (pF) at the middle of the library's own index grid."""
    from urma.liberty import LibertyError, read_library

    liberty = _require_file(liberty, "Liberty file")
    try:
        library = read_library(liberty)
    except LibertyError as error:
        raise DownstreamError(str(error)) from error

    # Read the units
    try:
        time_scale = _unit_scale(str(library["time_unit"]).strip('"'), TIME_SCALE_NS, "time")
        cap_value, cap_unit = library["capacitive_load_unit"]
        cap_scale = float(cap_value) * CAP_SCALE_PF[str(cap_unit).strip('"').lower()]
    except (KeyError, TypeError, ValueError) as error:
        raise DownstreamError(
            f"{liberty.name} lacks a time or capacitance unit: {error}") from error

    # Collect index values of every timing table
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    slews: set[float] = set()
    loads: set[float] = set()
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in TIMING_TABLES:
                    for table in timing.get_groups(kind):
                        template = templates.get(str(table.args[0]))
                        if template is None:
                            raise DownstreamError(f"{liberty.name}: {kind} in {cell.args[0]} "
                                                  f"uses unknown template {table.args[0]}")
                        for axis in ("1", "2"):
                            variable = template.get(f"variable_{axis}")
                            source = table if table.get(f"index_{axis}") is not None else template
                            if variable is None or source.get(f"index_{axis}") is None:
                                continue
                            values = [float(value) for value in
                                      source.get_array(f"index_{axis}").ravel()]
                            if variable == "input_net_transition":
                                slews.update(values)
                            elif variable == "total_output_net_capacitance":
                                loads.update(values)
    if not slews or not loads:
        raise DownstreamError(f"{liberty.name} has no slew and load index in its timing tables")

    # Take the middle grid point, so no table is extrapolated
    slew = sorted(slews)[(len(slews) - 1) // 2]
    load = sorted(loads)[(len(loads) - 1) // 2]
    return slew * time_scale, load * cap_scale


def time_design(liberty: Path, netlist: Path, workdir: Path, top: str = TOP) -> float:
    liberty = _require_file(liberty, "Liberty file")
    netlist = _require_file(netlist, "mapped netlist")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    slew, load = operating_point(liberty)

    output = run_tool("sta", ["sta", "-no_init", "-exit", str(STA_SCRIPT)],
                  {"URMA_LIBERTY": str(liberty), "URMA_NETLIST": str(netlist), "URMA_TOP": top,
                   "URMA_INPUT_SLEW": f"{slew:.6g}", "URMA_LOAD": f"{load:.6g}"},
                  workdir, "sta.log", STA_BAD_LINE)

    # Read the worst arrival
    arrivals = [float(match.group(1)) for match in map(ARRIVAL_LINE.match, output.splitlines())
                if match]
    if not arrivals:
        raise DownstreamError(f"OpenSTA reported no path (log {workdir / 'sta.log'})")
    worst = max(arrivals)
    if worst <= 0.0:
        raise DownstreamError(f"OpenSTA worst path delay is {worst} ns (log {workdir / 'sta.log'})")
    return worst


def check_library(liberty: Path, workdir: Path) -> dict:
    result = map_and_prove(liberty, workdir)
    worst = time_design(liberty, result.netlist, workdir)
    return {"cells": result.cells, "worst_delay_ns": worst, "netlist": str(result.netlist)}
