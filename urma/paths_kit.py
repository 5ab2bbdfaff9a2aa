"""The kit's own library on the timed-path gate's chains of one-pin nets"""

from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING, Callable, Sequence

from urma import kit
from urma.corners import Corner
from urma.paths import (KIT_CELLS, ONE_PIN_CLASS, ONE_PIN_LIMIT_PCT, PATH_LIMIT_PCT, Case, Chain, PathError, PathRun,
                        library_chains, time_chains)

if TYPE_CHECKING:
    from urma.derate_paths import Result

# the kit ships its typical library at 25 C alone, so its chains are simulated at that temperature
KIT_CORNER = Corner("typ_1p20V_25C", "tt", "mos_tt", 1.2, 25.0, "sg13g2_stdcell_typ_1p20V_25C", True)
PLAIN = "kit-plain"
EXTRACTED = "kit-extracted"
NETLIST_TEXT = {PLAIN: "the kit's plain netlists", EXTRACTED: "the kit's extracted layouts"}


def kit_chains() -> tuple[Chain, ...]:
    """The gate's chains of the complex library whose every net between cells drives one input pin."""
    header = kit.read_liberty_header(kit.kit_paths(liberty=KIT_CORNER.kit_liberty).liberty)
    return tuple(chain for chain in library_chains(KIT_CELLS, header) if chain.one_pin)


def kit_cells(chains: Sequence[Chain]) -> list[str]:
    return sorted({stage.cell for chain in chains for stage in chain.cells})


def run_kit_paths(build: Path, root: Path, workers: int, progress: Callable[[str], None] = print) -> PathRun:
    """The kit's typical library timed on the chains against ngspice on its plain netlists and on the netlists
    that `signoff extract` wrote from its layouts into build/extracted."""
    from urma import netlist

    build = Path(build)
    kit_files = kit.kit_paths(liberty=KIT_CORNER.kit_liberty)
    chains = kit_chains()
    cells = kit_cells(chains)
    extracted = build / "extracted"
    missing = [cell for cell in cells if not (extracted / f"{cell}.spice").is_file()]
    if missing:
        raise PathError(f"no extracted netlist of {', '.join(missing)} in {extracted} (run "
                        f"`signoff extract signoff/urma-release.toml`, as make paths-kit does)")
    folder = build / "paths_kit"
    try:
        netlist.build_netlists(cells, Path(root) / "cells", kit_files.spice, folder / "plain")
    except netlist.NetlistError as error:
        raise PathError(str(error)) from None
    return time_chains(KIT_CORNER, {PLAIN: chains, EXTRACTED: chains},
                       {PLAIN: kit_files.liberty, EXTRACTED: kit_files.liberty},
                       {PLAIN: folder / "plain", EXTRACTED: extracted}, folder, workers, progress)


# the derate path check's circuits, timed with no derate

@dataclass
class KitDerateRun:
    # by netlist kind, every circuit at every slew
    results: dict[str, list[Result]]
    # the studied kit cells that no pair sweeps for skew, so that the check holds no circuit of theirs
    unswept: list[str]
    decks: int
    cpu_seconds: float
    wall_seconds: float


def run_kit_derate_paths(build: Path, root: Path, workers: int,
                         progress: Callable[[str], None] = print) -> KitDerateRun:
    """The derate path check's circuits of the studied kit cells in every side state of each pair, timed with the
    kit's typical library and no derate (a factor of 1), against ngspice on the kit's plain netlists and on its
    extracted layouts."""
    from urma import derate_paths as checks
    from urma import mis, output, paths
    from urma.cells import STUDIED
    from urma.derate import factors_tcl, sdc_text
    from urma.spice import Progress, run_all

    start = time.perf_counter()
    build = Path(build)
    corner = KIT_CORNER
    kit_files = kit.kit_paths(liberty=corner.kit_liberty)
    header = kit.read_liberty_header(kit_files.liberty)
    inverter = KIT_CELLS.inverter
    folder = build / "paths_kit" / "derate"
    studied = list(STUDIED)
    try:
        setup, cells_dir, kit_spice, functions = mis.prepare([*studied, inverter], corner, folder, root)
        # every side state of each pair, since the kit's library holds no timing group for some of them, from
        # which the check picks the slowest
        cases = {cell: mis.plan_cell(setup, cell, functions[cell], cells_dir, kit_spice).cases for cell in studied}
    except mis.MisError as error:
        raise PathError(str(error)) from None
    unswept = [cell for cell in studied if not cases[cell]]
    cells = [cell for cell in studied if cases[cell]]
    extracted = build / "extracted"
    missing = [cell for cell in [*cells, inverter] if not (extracted / f"{cell}.spice").is_file()]
    if missing:
        raise PathError(f"no extracted netlist of {', '.join(missing)} in {extracted} (run "
                        f"`signoff extract signoff/urma-release.toml`, as make paths-kit does)")

    # OpenSTA with derate files that hold no cell, so that every timing has a factor of 1
    circuits = checks.circuits_of([checks.PathCase(case.cell, case.label, case.pair.top, case.pair.bottom,
                                                   case.rising, case.edge, case.joint, case.state)
                                   for cell in cells for case in cases[cell]], setup.inputs, inverter,
                                  checks.end_loads(header))
    name = f"kit_{corner.name}"
    made_by = "urma paths-kit, with no cell, so that every derate is 1"
    netlist = output.write_text(folder / "mis_paths.v", checks.verilog(
        circuits, setup.outputs, (setup.inputs[inverter][0], setup.outputs[inverter])))
    sdc = output.write_text(folder / "none.sdc", sdc_text(name, [], made_by))
    factors = output.write_text(folder / "none.tcl", factors_tcl(name, {}, made_by, header.time_scale / 1e-9,
                                                                  header.cap_scale / 1e-12))
    slews = paths.path_slews(header)
    progress(f"  OpenSTA kit library: {len(circuits)} circuits at {len(slews)} slews")
    try:
        times = checks.time_circuits(kit_files.liberty, netlist, factors, sdc, circuits, slews, folder,
                                     factored=False)
    except checks.DeratePathError as error:
        raise PathError(str(error)) from None

    # ngspice, one deck a netlist kind, slew and end load
    levels = paths.read_levels(kit_files.liberty)
    netlists = {PLAIN: {cell: setup.netlists[cell] for cell in [*cells, inverter]},
                EXTRACTED: {cell: extracted / f"{cell}.spice" for cell in [*cells, inverter]}}
    loads = sorted({circuit.load for circuit in circuits})
    jobs = []
    for kind, found in netlists.items():
        jobs += checks.path_jobs(kind, f"{name} ({NETLIST_TEXT[kind]})", circuits, found, setup.outputs,
                                 (setup.inputs[inverter][0], setup.outputs[inverter]), corner, levels, slews, loads,
                                 folder / "work" / kind, kit_files.spiceinit)
    done = Progress(f"  ngspice derate paths at {corner.name}", len(jobs), len(jobs), progress, unit="decks")
    finished = run_all(jobs, max(1, min(workers, len(jobs))), lambda job: done.deck_done(1))
    spice = {job.name: job.result for job in finished}
    results = {}
    for kind in netlists:
        measured = checks.by_slew(spice, kind, slews, loads)
        try:
            results[kind] = checks.results_of(circuits, corner.name, slews, measured, times, corner.vdd, levels,
                                              factored=False)
        except checks.DeratePathError as error:
            raise PathError(str(error)) from None
    return KitDerateRun(results, unswept, len(jobs), sum(job.cpu_seconds for job in finished),
                        time.perf_counter() - start)


CHECKS = ("late", "single", "early")


def derate_error(result: Result) -> float:
    """The path error with no derate, on the path that the check compares: early circuits the least."""
    return result.error_pct("none", result.delay)


def derate_rows(run: KitDerateRun) -> list[str]:
    rows = []
    for kind, results in run.results.items():
        for check in CHECKS:
            found = [result for result in results if result.circuit.check == check and not result.unreachable]
            if not found:
                raise PathError(f"{NETLIST_TEXT[kind]}: no {check} circuit to sum up")
            past = sum(abs(derate_error(result)) > PATH_LIMIT_PCT for result in found)
            beyond = sum(abs(derate_error(result)) > ONE_PIN_LIMIT_PCT for result in found)
            texts = []
            for sign in (1, -1):
                side = [result for result in found if sign * derate_error(result) > 0]
                worst = max(side, key=lambda result: sign * derate_error(result)) if side else None
                texts.append(f"{derate_error(worst):+.2f} % ({worst.text()})" if worst else "none")
            rows.append(f"| {NETLIST_TEXT[kind]} | {check} | {len(found)} | {past} | {beyond} | {texts[0]} | "
                        f"{texts[1]} |")
    return rows


def worst_of(cases: Sequence[Case], sign: float) -> Case | None:
    """The slowest case (sign 1) or the fastest (sign -1) on that side of ngspice, if any."""
    found = [case for case in cases if sign * case.path_error_pct > 0]
    return max(found, key=lambda case: sign * case.path_error_pct) if found else None


def case_text(case: Case | None) -> str:
    if case is None:
        return "none"
    return (f"{case.path_error_pct:+.2f} % ({case.chain} chain, {case.slew * 1e3:g} ps input {case.edge}, "
            f"{case.load * 1e3:g} fF)")


def summary_rows(run: PathRun) -> list[str]:
    rows = []
    for library, cases in run.cases.items():
        if not cases:
            raise PathError(f"{library}: no case to sum up")
        past = sum(abs(case.path_error_pct) > PATH_LIMIT_PCT for case in cases)
        beyond = sum(abs(case.path_error_pct) > ONE_PIN_LIMIT_PCT for case in cases)
        rows.append(f"| {NETLIST_TEXT[library]} | {len(cases)} | {past} | {beyond} | {case_text(worst_of(cases, 1))} "
                    f"| {case_text(worst_of(cases, -1))} |")
    return rows


def report(run: PathRun, derates: KitDerateRun, generator: str) -> str:
    if set(run.cases) != set(NETLIST_TEXT):
        raise PathError(f"the kit's run holds {sorted(run.cases)}, not {sorted(NETLIST_TEXT)}")
    chains = run.chains[PLAIN]
    lines = [
        "# The kit's own library on timed paths of one-pin nets",
        "",
        f"Generated by {generator}. {run.decks + derates.decks} ngspice decks, "
        f"{run.cpu_seconds + derates.cpu_seconds:.0f} CPU seconds of the ngspice processes "
        f"({run.wall_seconds + derates.wall_seconds:.0f} s wall).",
        "",
        f"The kit ships its typical library at 25 C alone ({KIT_CORNER.kit_liberty}), so these chains are timed "
        "with it in OpenSTA and simulated in ngspice at typical models, 1.2 V and 25 C. They are the chains of the "
        f"timed-path gate in which {ONE_PIN_CLASS}, with the gate's own input slews, end loads and side inputs. "
        "ngspice runs them once on the kit's plain netlists and once on the netlists that `signoff extract` wrote "
        "from the kit's layouts, with their wiring capacitance. Every error is OpenSTA less ngspice, from the "
        "input's 50 % to the output's 50 %, on the late path.",
        "",
        "| Chain | Stages (switching pin) | Input slews (ps) | End loads (fF) |",
        "|---|---|---|---|",
        *(f"| {chain.name} | {', '.join(f'{stage.cell} ({stage.pin})' for stage in chain.stages)} | "
          f"{', '.join(f'{slew * 1e3:g}' for slew in chain.slews)} | "
          f"{', '.join(f'{load * 1e3:g}' for load in chain.loads)} |" for chain in chains),
        "",
        "## Summary",
        "",
        f"| ngspice on | Cases | Past {PATH_LIMIT_PCT:g} % | Past {ONE_PIN_LIMIT_PCT:g} % | Worst slow | "
        "Worst fast |",
        "|---|---|---|---|---|---|",
        *summary_rows(run),
        "",
        "## The derate path check's circuits with no derate",
        "",
        "The circuits of the derate path check of multiple-input switching, for every studied kit cell whose "
        "pairs are swept for skew and in every side state of each pair, where the check takes the slowest: the "
        "cell with a pair switching together or one of its pins alone, into one "
        f"{KIT_CELLS.inverter} pin, whose output drives the end load. The kit ships no derate, so OpenSTA times "
        "them with a factor of 1, on the path that the check compares: the greatest delay of a late circuit (both "
        "inputs together slow the cell) and of a single-input circuit, and the least of an early circuit (both "
        "together speed it). An early circuit whose first stage ngspice times below zero is left aside, as in the "
        "check. Cells with no pair swept for skew: "
        f"{', '.join(derates.unswept) or 'none'}.",
        "",
        f"| ngspice on | Circuits | Cases | Past {PATH_LIMIT_PCT:g} % | Past {ONE_PIN_LIMIT_PCT:g} % | Worst slow | "
        "Worst fast |",
        "|---|---|---|---|---|---|---|",
        *derate_rows(derates),
        "",
        "## Path delay",
        "",
        "| ngspice on | Chain | Input slew (ps) | Input edge | End load (fF) | OpenSTA (ps) | ngspice (ps) | "
        "Error (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for library, cases in run.cases.items():
        for case in cases:
            lines.append(f"| {NETLIST_TEXT[library]} | {case.chain} | {case.slew * 1e3:g} | {case.edge} | "
                         f"{case.load * 1e3:g} | {case.sta.arrival[-1] * 1e3:.2f} | "
                         f"{case.spice.arrival[-1] * 1e3:.2f} | {case.path_error_pct:+.2f} |")
    return "\n".join(lines) + "\n"
