"""Derate runs and their report"""

from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from urma.derate import (CEILING, EDGES, GLITCH_ONLY, KINDS, READ_SCRIPT, CaseTable, DerateError, Factor, Fits, Table,
                         build_tables, case_table, cell_factors, factors_tcl, ratios_of, read_fits, sdc_text)

REPO = Path(__file__).resolve().parent.parent


@dataclass
class DerateRun:
    corner: str
    cells: list[str]
    tables: dict[str, dict[tuple[str, str], Table]]
    # cells without derates at this corner, and why
    left_out: dict[str, str]
    # cells that urma mis did not sweep, and why, which its own pending rows hold
    not_swept: dict[str, str]
    # the slew and load at which the per-cell file takes its factors
    reference: tuple[float, float]
    grid: tuple[tuple[float, ...], tuple[float, ...]]
    # pF on the output of every circuit of the path check, each timed on its own
    end_loads: tuple[float, ...] = ()
    # the bounds over every skew from the fits, which the report sets beside the written factors
    bounds: dict[str, dict[tuple[str, str], Table]] = field(default_factory=dict)
    # each cell's swept cases with their own tables, which the per-instance derates read
    cases: dict[str, list[CaseTable]] = field(default_factory=dict)
    unseen: list = field(default_factory=list)
    results: list = field(default_factory=list)
    written: list[Path] = field(default_factory=list)
    # the command and commit that wrote the fits read
    fits_generator: str = "not recorded"
    decks: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0
    seconds: float = 0.0

    def factors(self, cell: str) -> list[Factor]:
        return cell_factors({cell: self.tables[cell]}, *self.reference)


def library_name(library: str, corner: str) -> str:
    return f"urma_{library}_{corner}"


def derate_key(cell: str, corner: str) -> str:
    return f"mis:derate:{cell}/{corner}"


def between_key(cell: str, corner: str) -> str:
    return f"mis:between:{cell}/{corner}"


def pending_rows(run: DerateRun) -> dict[str, str]:
    """The pending row that each cell left out of the derates needs, and each swept cell whose tables miss between
    grid points, with its measured figures, whether or not the path check left the cell out."""
    rows = {derate_key(cell, run.corner): reason for cell, reason in run.left_out.items()}
    for cell in run.cells:
        found = [item for item in run.unseen if item.item.case.cell == cell]
        if any(not item.passed for item in found):
            rows[between_key(cell, run.corner)] = unseen_miss(found)
    return rows


def verdict(run: DerateRun, pending: Sequence[str]) -> tuple[list[str], list[str]]:
    """Rows that a miss needs and the list lacks, and rows of cells that now pass, as urma mis judges its own."""
    from urma.mis_report import row_verdict

    needed = pending_rows(run)
    swept = [cell for cell in run.cells if cell not in run.not_swept]
    problems, listed = row_verdict({key: reason for key, reason in needed.items() if key.startswith("mis:derate:")},
                                   {cell: derate_key(cell, run.corner) for cell in swept}, pending,
                                   "{cell} has derates that pass the path check")
    more, also = row_verdict({key: reason for key, reason in needed.items() if key.startswith("mis:between:")},
                             {cell: between_key(cell, run.corner) for cell in swept}, pending,
                             "the derates of {cell} hold between grid points")
    return problems + more, listed + also


def read_derates(liberty: Path, sdc: Path, factors: Path, workdir: Path) -> int:
    """OpenSTA reads a written SDC and derate tables as a user would; return the cells of the tables."""
    from urma.downstream import STA_BAD_LINE, run_tool

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text = run_tool("sta", ["sta", "-no_init", "-exit", str(READ_SCRIPT)], {
        "URMA_LIBERTY": str(Path(liberty).resolve()), "URMA_SDC": str(Path(sdc).resolve()),
        "URMA_FACTORS": str(Path(factors).resolve())}, workdir, f"sta_read_{Path(sdc).stem}.log", STA_BAD_LINE)
    found = re.findall(r"^MIS read (\d+) cells$", text, re.MULTILINE)
    if len(found) != 1:
        raise DerateError(f"OpenSTA did not confirm that it read {Path(sdc).name} and {Path(factors).name}")
    return int(found[0])


def unseen_miss(found: Sequence) -> str:
    """A pending reason for the points between grid values at which a cell's derates miss."""
    misses = sorted((item for item in found if not item.passed), key=lambda item: -item.share)
    return (f"{len(misses)} of {len(found)} derated joint delays between grid points, against direct ngspice runs, "
            f"miss 5 % or 2 ps (measured, not gated; the path check is the gate): "
            + "; ".join(item.text() for item in misses[:3]) + ("; ..." if len(misses) > 3 else ""))


def run_derate(corner_name: str, cells: Sequence[str], build: Path, workers: int, generator: str,
               progress: Callable[[str], None] = print) -> DerateRun:
    """Derate tables of both inputs together, the written files and their path check, at one corner."""
    from urma import derate_paths as checks
    from urma import derate_sweep as sweep
    from urma import kit, mis, output, paths
    from urma.cells import PAIRS, library_of
    from urma.corners import corner as find_corner
    from urma.spice import Progress, run_all

    start = time.perf_counter()
    corner = find_corner(corner_name)
    build = Path(build)
    fits_path = build / "mis" / corner.name / "fits.json"
    fits = read_fits(fits_path)
    if fits.corner != corner.name:
        raise DerateError(f"{fits_path} was written at {fits.corner}")
    kit_files = kit.kit_paths(liberty=corner.kit_liberty)
    header = kit.read_liberty_header(kit_files.liberty)

    # the cells that urma mis swept
    unknown = [cell for cell in cells if cell not in fits.cells]
    if unknown:
        raise DerateError(f"fits.json at {corner.name} holds no sweep of {', '.join(unknown)} (run urma mis on "
                          f"their pairs first)")
    not_swept = {cell: GLITCH_ONLY if fits.cells[cell] == "glitch" else fits.cells[cell]
                 for cell in cells if fits.cells[cell] != "skew"}
    kept = [cell for cell in cells if cell not in not_swept]
    slews, loads = sweep.grid(header)
    run = DerateRun(corner.name, list(cells), {}, {}, not_swept, (mis.SLEWS[1], mis.LOADS[1]), (slews, loads),
                    checks.end_loads(header), fits_generator=fits.generator)
    if not kept:
        run.seconds = time.perf_counter() - start
        return run

    # the libraries' single-input delays and senses
    libraries = {library: build / "lib" / corner.name / f"urma_{library}_{corner.name}.lib"
                 for library in sorted({library_of(cell) for cell in kept})}
    references = {}
    for library, path in libraries.items():
        if not path.is_file():
            raise DerateError(f"no {library} library at {corner.name}: {path} not found (run urma nominal first)")
        members = [cell for cell in kept if library_of(cell) == library]
        try:
            reference = mis.References(path, members, header.slew_derate_from_library)
        except mis.MisError as error:
            raise DerateError(str(error)) from None
        references.update({cell: reference for cell in members})

    def sense(cell: str, pin: str, state) -> str:
        try:
            return references[cell].group(cell, pin, state).sense
        except mis.MisError as error:
            raise DerateError(str(error)) from None

    # the cases that urma mis swept, which its fits must hold
    work = build / "derate" / corner.name
    try:
        setup, cells_dir, kit_spice, functions = mis.prepare(kept, corner, work, REPO)
        cases = {cell: mis.swept_cases(mis.plan_cell(setup, cell, functions[cell], cells_dir, kit_spice).cases,
                                       references[cell], setup.inputs[cell]) for cell in kept}
    except mis.MisError as error:
        raise DerateError(str(error)) from None
    records = tuple(record for record in fits.records if record.get("cell") in kept)
    for cell in kept:
        fitted = {str(record.get("case")) for record in records if record.get("cell") == cell}
        if not fitted or not fitted <= {case.label for case in cases[cell]}:
            raise DerateError(f"fits.json at {corner.name} holds other cases of {cell} than a sweep takes now "
                              f"(run urma mis again)")
    edges = {case.label: sweep.case_edge(case, setup.inputs[case.cell], sense) for cell in kept for case in cases[cell]}
    run.bounds = build_tables(ratios_of(Fits(fits.corner, fits.slews, fits.loads, records, ()), sense), fits.slews,
                              fits.loads)

    # both inputs together on the grid, and at the middle of each of its cells, which the tables never saw
    runner = sweep.TogetherRunner(setup, work / "work", workers, cells_dir, kit_spice, progress)
    every = [case for cell in kept for case in cases[cell]]
    on_grid = sweep.measure(runner, every, [(slew, load) for slew in slews for load in loads], references,
                            setup.inputs, "grid", "both inputs together on the grid")
    between = sweep.measure(runner, every, sweep.centres(slews, loads), references, setup.inputs, "between",
                            "both inputs together between grid points")
    run.unseen = sweep.unseen(on_grid, between, {cell: (slews, loads) for cell in kept})
    for cell in kept:
        ratios, run.cases[cell] = [], []
        for case in cases[cell]:
            found = sweep.ratios([item for item in on_grid if item.case == case], edges[case.label])
            run.cases[cell].append(case_table(cell, case.label, edges[case.label], case.pair.top, case.pair.bottom,
                                              case.state, found, slews, loads))
            ratios += found
        run.tables[cell] = build_tables(ratios, slews, loads)[cell]
    progress(f"  derate tables of {len(run.tables)} cells, {len(not_swept)} not swept")

    # trial files, which the path check reads as they will be written
    time_ns, cap_pf = header.time_scale / 1e-9, header.cap_scale / 1e-12
    path_slews = paths.path_slews(header)
    views = kit.read_cell_views(kit_files.liberty, kit_files.spice, ["sg13g2_inv_1"])
    inverter_pins = (views["sg13g2_inv_1"].inputs[0], views["sg13g2_inv_1"].output)
    plans, jobs = [], []
    for library, path in libraries.items():
        members = {cell: run.tables[cell] for cell in run.tables if library_of(cell) == library}
        if not members:
            continue
        name = library_name(library, corner.name)
        folder = work / library
        sdc = output.write_text(folder / f"mis_{library}_{corner.name}.sdc",
                                sdc_text(name, cell_factors(members, *run.reference), generator))
        factors = output.write_text(folder / f"mis_factors_{library}_{corner.name}.tcl",
                                    factors_tcl(name, {cell: run.cases[cell] for cell in members}, generator,
                                                time_ns, cap_pf))
        inverter = "sg13g2_inv_1" if library == "complex" else PAIRS["sg13g2_inv_1"]
        circuits = checks.circuits_of([checks.PathCase(case.cell, case.label, case.pair.top, case.pair.bottom,
                                                       case.rising, case.edge, case.joint, case.state)
                                       for cell in members for case in cases[cell]], setup.inputs, inverter,
                                      run.end_loads)
        netlist = output.write_text(folder / "mis_paths.v", checks.verilog(circuits, setup.outputs, inverter_pins))
        progress(f"  OpenSTA {name}: {len(circuits)} circuits at {len(path_slews)} slews and "
                 f"{len(run.end_loads)} end loads")
        times = checks.time_circuits(path, netlist, factors, sdc, circuits, path_slews, folder)

        # ngspice, one deck a slew and end load with its circuits in one transient
        levels = paths.read_levels(path)
        netlists = {}
        for cell in {*members, inverter}:
            netlists[cell] = build / "netlists" / f"{cell}.spice"
            if not netlists[cell].is_file():
                raise DerateError(f"no flat netlist of {cell}: {netlists[cell]} not found (run urma nominal first)")
        jobs += checks.path_jobs(library, name, circuits, netlists, setup.outputs, inverter_pins, corner, levels,
                                 path_slews, run.end_loads, folder / "work", kit_files.spiceinit)
        plans.append((library, circuits, times, levels))
    if jobs:
        done = Progress(f"  ngspice paths at {corner.name}", len(jobs), len(jobs), progress, unit="decks")
        run_all(jobs, max(1, min(workers, len(jobs))), lambda job: done.deck_done(1))
    spice = {job.name: job.result for job in jobs}
    for library, circuits, times, levels in plans:
        measured = checks.by_slew(spice, library, path_slews, run.end_loads)
        run.results += checks.results_of(circuits, corner.name, path_slews, measured, times, corner.vdd, levels)

    # a cell whose path misses with its own derates is left out, with its measured error
    for cell in list(run.tables):
        results = [result for result in run.results if result.circuit.cell == cell]
        found = [f"{result.text()}: {reason} with the per-instance derates"
                 for result, reason in checks.misses(results, "instance")]
        found += [f"{result.text()}: {reason} with the per-cell derates"
                  for result, reason in checks.misses(results, "cell") if result.circuit.check == "single"]
        if found:
            run.left_out[cell] = "path check: " + "; ".join(found)
            del run.tables[cell]

    # the files as written, and OpenSTA reading them
    for library, path in libraries.items():
        members = {cell: run.tables[cell] for cell in run.tables if library_of(cell) == library}
        name = library_name(library, corner.name)
        sdc = output.write_text(build / "sdc" / f"mis_{library}_{corner.name}.sdc",
                                sdc_text(name, cell_factors(members, *run.reference), generator))
        factors = output.write_text(build / "sdc" / f"mis_factors_{library}_{corner.name}.tcl",
                                    factors_tcl(name, {cell: run.cases[cell] for cell in members}, generator,
                                                time_ns, cap_pf))
        read = read_derates(path, sdc, factors, work / library)
        if read != len(members):
            raise DerateError(f"OpenSTA read {read} cells of {factors.name}, which holds {len(members)}")
        run.written += [sdc, factors]
    run.decks = runner.decks + len(jobs)
    run.transients = runner.transients + len(jobs)
    run.cpu_seconds = runner.cpu_seconds + sum(job.cpu_seconds for job in jobs)
    run.seconds = time.perf_counter() - start
    return run


# report

def _ps(value_ns: float) -> str:
    return f"{round(value_ns * 1e3, 2) + 0.0:.2f}"


def factor_rows(run: DerateRun) -> list[str]:
    rows = []
    for cell in run.tables:
        factors = {(factor.edge, factor.kind): factor for factor in run.factors(cell)}
        for edge in EDGES:
            cells = []
            for kind in KINDS:
                factor = factors[(edge, kind)]
                bound = run.bounds.get(cell, {}).get((edge, kind))
                entry = bound.entries.get(run.reference) if bound is not None else None
                cells += [f"{factor.value:.3f}", factor.source.text(),
                          entry.text() if entry is not None else "no fit passed there"]
            rows.append(f"| {run.corner} | {cell} | {edge} | {' | '.join(cells)} |")
    return rows


def path_rows(run: DerateRun) -> list[str]:
    rows = []
    for result in run.results:
        circuit = result.circuit
        kind = "early" if result.delay == "min" else "late"
        cells = [f"{_ps(result.arrival(mode, result.delay))} | {result.error_pct(mode, result.delay):+.2f}"
                 for mode in ("instance", "cell", "none")]
        note = " (negative first stage, not gated)" if result.unreachable else ""
        rows.append(f"| {run.corner} | {circuit.index} | {circuit.label} | {circuit.check}{note} | "
                    f"{result.slew * 1e3:g} | {circuit.load * 1e3:g} | {_ps(result.spice.arrival[0])} | "
                    f"{_ps(result.spice.arrival[-1])} | "
                    f"{result.factors[(circuit.edge, kind)]:.3f} | {' | '.join(cells)} |")
    return rows


def paths_report(runs: Sequence[DerateRun], generator: str) -> str:
    """Every path of the path check with its figures."""
    lines = ["# Paths of the derate check", "", f"Generated by {generator}.", "",
             "Errors are OpenSTA less ngspice over ngspice, on the whole path. An early circuit compares the least "
             "arrival, and a late or single circuit the greatest.", "",
             "| Corner | Circuit | Path | Check | Input slew (ps) | End load (fF) | ngspice first stage (ps) | "
             "ngspice path (ps) | Per-instance factor | Per-instance (ps) | (%) | Per-cell (ps) | (%) | "
             "No derate (ps) | (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        lines += path_rows(run)
    return "\n".join(lines) + "\n"


def report(runs: Sequence[DerateRun], generator: str) -> str:
    from urma import derate_paths as checks

    loads = sorted({load for run in runs for load in run.end_loads})
    end_loads = " and ".join(checks.femtofarads(load) for load in loads)
    lines = [
        "# Derates of multiple-input switching",
        "",
        f"Generated by {generator}.",
        "",
        "A timer applies one cell-delay derate to every arc of an instance with the same input edge, and takes the "
        "earlier (early analysis) or the later (late analysis) of the arrivals through a pair's two pins. The early "
        "derate of a swept case is the delay of both inputs switching together over the faster pin's single-input "
        "delay in the side state that holds, and the late derate over the slower pin's timing group without `when`, "
        "which late analysis takes. For each cell, input edge, slew and load the tables keep the least early and "
        "the greatest late derate over the cell's swept cases. The per-cell file takes them at 329.4 ps and 3.8 fF, "
        "and the per-instance derates interpolate them at each instance's input slews and load, linearly in slew "
        f"and in the logarithm of load. Every factor is held to 0 <= early <= 1 <= late <= {CEILING:g}.",
        "",
    ]
    for run in runs:
        slews, loads = run.grid
        lines.append(f"At {run.corner} the grid has the slews {', '.join(f'{slew:g}' for slew in slews)} ns and the "
                     f"loads {', '.join(f'{load * 1e3:g}' for load in loads)} fF.")
    lines += [
        "",
        "## Factors per cell",
        "",
        "Beside each factor of the per-cell file stands the least early or greatest late derate that would hold at "
        "every skew of the sweep, from the fits of `urma mis` at the same slew and load. Where it lies further "
        "from 1, a path whose inputs arrive at that skew switches earlier (early) or later (late) than the written "
        "factor times it.",
        "",
        "| Corner | Cell | Input edge | Early | Set by | Least early over every skew | Late | Set by | "
        "Greatest late over every skew |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        lines += factor_rows(run)

    lines += ["", "## Between grid points", "",
              "At the middle of every cell of the grid (halfway in slew and in the logarithm of load) both inputs of "
              "each case switch together in a direct run. The case's own derate (early where both inputs together "
              "speed the cell up, late where they slow it down), interpolated as the per-instance derates are, times "
              "its base delay is compared with the joint delay, against 5 % or 2 ps, whichever is larger. This is "
              "measured and listed, not gated: a cell that misses keeps its derates, which the path check gates, and "
              "stands on the pending list as `mis:between:CELL/CORNER`.", "",
              "| Corner | Cell | Points | Misses | Worst share of the bound | Worst point |", "|---|---|---|---|---|---|"]
    for run in runs:
        for cell in dict.fromkeys(item.item.case.cell for item in run.unseen):
            found = [item for item in run.unseen if item.item.case.cell == cell]
            worst = max(found, key=lambda item: item.share)
            lines.append(f"| {run.corner} | {cell} | {len(found)} | {sum(not item.passed for item in found)} | "
                         f"{worst.share:.2f} | {worst.text()} |")

    lines += [
        "",
        "## Path check",
        "",
        "Each circuit drives a first cell from one input and a sg13g2_inv_1 (n2_inv_1 in the NAND2-only library) "
        f"from that cell, with {end_loads} on the inverter's output, each load a circuit of its own. In a joint "
        "circuit both inputs of a swept case are on the path input, and in a single circuit one of them is, with "
        "the other held where the library's single-input arc holds it by a port of its own, so that OpenSTA takes "
        "the pair as one that could switch together. OpenSTA times each path with the per-instance derates, the "
        "per-cell file and no derate, and ngspice simulates the same transistors. An early circuit (the pair "
        "speeds the cell up) compares the least arrival, and a late or single circuit the greatest. Errors are "
        "OpenSTA less ngspice over ngspice, on the whole path.",
        "",
        f"The gate: with the per-instance derates every early and late path lies within {checks.PATH_LIMIT_PCT:g} % "
        f"of ngspice, and with either file no single-input path is faster than ngspice by more than "
        f"{checks.PATH_LIMIT_PCT:g} %, the bound of timed paths on which every net drives one input pin, as every "
        "net of a circuit does. An early path whose first stage ngspice times below zero cannot be reached "
        "by a factor of zero or more and is listed, not gated.",
        "",
        "Per corner, cell, end load and kind of circuit the table gives the worst error with each file and how "
        f"many paths miss {checks.PATH_LIMIT_PCT:g} %: for a single-input path the least error, as it is gated only where it is fast. The "
        "misses of the per-cell file are measured, not gated, because it holds one factor for every slew and load. "
        "Every path with its figures is in `build/reports/mis_derate_paths.md`.",
        "",
        "| Corner | Cell | End load (fF) | Check | Paths | Per-instance derates | Misses | Per-cell file | Misses |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        for cell in dict.fromkeys(result.circuit.cell for result in run.results):
            for load, check in ((load, check) for load in sorted(run.end_loads)
                                for check in ("early", "late", "single")):
                found = [result for result in run.results if result.circuit.cell == cell
                         and result.circuit.load == load and result.circuit.check == check]
                if not found or all(result.unreachable for result in found):
                    continue
                texts = []
                for mode in ("instance", "cell"):
                    if check == "single":
                        worst = min(found, key=lambda result: result.error_pct(mode, result.delay))
                    else:
                        worst = checks.worst(found, mode)
                    texts.append(f"{worst.error_pct(mode, worst.delay):+.2f} % ({worst.circuit.label}, "
                                 f"{worst.slew * 1e3:g} ps) | {len(checks.misses(found, mode))}")
                label = "single (least)" if check == "single" else check
                lines.append(f"| {run.corner} | {cell} | {load * 1e3:g} | {label} | {len(found)} | {texts[0]} | "
                             f"{texts[1]} |")

    unreachable = [f"- {result.text()}: ngspice first stage {_ps(result.spice.arrival[0])} ps" for run in runs
                   for result in run.results if result.unreachable]
    lines += ["", "## Early paths that no factor reaches", ""]
    lines += unreachable or ["None."]

    lines += ["", "## Cells without derates", ""]
    rows = [f"- {cell} at {run.corner}: {reason}" for run in runs
            for cell, reason in {**run.not_swept, **run.left_out}.items()]
    lines += rows or ["None."]

    lines += ["", "## Run", ""]
    for run in runs:
        lines.append(f"- {run.corner}: {run.transients} transients in {run.decks} ngspice decks, "
                     f"{run.cpu_seconds:.0f} CPU s of ngspice, {run.seconds:.0f} s elapsed, from the fits of "
                     f"{run.fits_generator}; written {', '.join(path.name for path in run.written) or 'nothing'}")
    return "\n".join(lines) + "\n"
