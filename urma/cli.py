"""URMA command line"""

from __future__ import annotations

import argparse
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parent.parent

# errors that name their cause, printed without a traceback
PROJECT_ERRORS = {
    "KitError", "NetlistError", "AuditError", "FunctionError", "SpiceError",
    "CharacterisationError", "DownstreamError", "LoadError", "PathError", "LibertyError", "LogicError",
    "ReleaseError", "CompareError", "FixtureError", "HistogramError", "MisError", "StackError", "DerateError",
    "DeratePathError", "VthError", "VariabilityError", "StatsError",
}

# a histogram is committed with a report only below this size
PUBLISHED_PICTURE_BYTES = 100_000

# tools each command runs
TOOLS = {
    "nominal": ("ngspice",),
    "netlists": (),
    "downstream": ("yosys", "sta"),
    "paths": ("ngspice", "sta"),
    "paths-kit": ("ngspice", "sta"),
    "release-report": (),
    "compare": ("ngspice",),
    "histograms": (),
    "mis": ("ngspice",),
    "derate": ("ngspice", "sta"),
    "vth": ("ngspice",),
    "variability": ("ngspice",),
}


class Parser(argparse.ArgumentParser):
    """Argument errors on one line, without the usage text."""

    def error(self, message: str):
        hint = f" (`{self.prog} --help` lists them)" if "invalid choice" in message else ""
        self.exit(2, f"{self.prog}: {message}{hint}\n")


def worker_count(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def generator(command: str, corners: list[str], revision: str, cells: list[str] | None = None) -> str:
    """The command that makes these files again, without worker count or machine paths."""
    words = [f"urma {command}", *(f"--corner {name}" for name in corners)]
    if cells:
        words.append("--cells " + " ".join(cells))
    return f"`{' '.join(words)}` at commit {revision}"


def all_cells() -> list[str]:
    from urma.cells import LIBRARIES

    return [cell for members in LIBRARIES.values() for cell in members]


def read_kit(corners: list[str]) -> None:
    """Read the kit files of every corner before anything is written or removed."""
    from urma import kit
    from urma.corners import corner

    for name in corners:
        paths = kit.kit_paths(liberty=corner(name).kit_liberty)
        kit.read_liberty_header(paths.liberty)


def library_file(build: Path, corner_name: str, library: str) -> Path:
    return Path(build) / "lib" / corner_name / f"urma_{library}_{corner_name}.lib"


def missing_library(build: Path, corner_name: str, library: str) -> str | None:
    """What to run first when a library of the build folder is missing, or None when it is there."""
    path = library_file(build, corner_name, library)
    if path.is_file():
        return None
    command = f"urma nominal --corner {corner_name}"
    if os.path.abspath(build) != str(ROOT / "build"):
        return f"no library {path}: run `{command} --build {build}` first"
    return f"no library {path}: run `{command}` first, or `make libraries` for the cells of the CI sample"


def require_libraries(build: Path, corners: list[str], libraries, error: type[Exception]) -> None:
    """Refuse a run whose libraries are missing before it simulates anything."""
    for name in corners:
        for library in libraries:
            problem = missing_library(build, name, library)
            if problem:
                raise error(problem)


def signoff_configurations() -> dict[str, set[str]]:
    """The cells that each sign-off configuration of the project lists, by configuration name."""
    import tomllib

    from urma.loads import LoadError

    found = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        try:
            cells = tomllib.loads(path.read_text())["library"]["cells"]
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise LoadError(f"cannot read the cells of sign-off configuration {path.name}: {error}") from error
        found[path.stem] = set(cells)
    return found


def nominal(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.cells import library_of
    from urma.corners import corner
    from urma.loads import left_out_rows, read_pending, report as load_report, verdict
    from urma.nominal import report, run_nominal

    # name the code checked out now, whatever changes during the run
    revision = commit()
    cells = arguments.cells or all_cells()
    read_kit(arguments.corner)
    pending = read_pending(ROOT / "signoff" / "pending")
    configurations = signoff_configurations()
    libraries = sorted({library_of(cell) for cell in cells})
    planned = [path for name in arguments.corner for path in (
        *(arguments.build / "lib" / name / f"urma_{library}_{name}.lib" for library in libraries),
        arguments.build / "reports" / f"nominal_{name}.md", arguments.build / "reports" / f"loads_{name}.md")]
    for path in output.remove_earlier(planned):
        print(f"removed the earlier {path}")

    failed = False
    for name in arguments.corner:
        print(f"== nominal characterisation at {name}", flush=True)
        made_by = generator("nominal", [name], revision, arguments.cells)
        run = run_nominal(corner(name), cells, arguments.build, arguments.jobs, ROOT, made_by,
                          progress=lambda text: print(text, flush=True))
        path = output.write_text(arguments.build / "reports" / f"nominal_{name}.md", report(run, made_by))
        print(f"report: {path}")
        if run.loads is not None:
            path = output.write_text(arguments.build / "reports" / f"loads_{name}.md", load_report(run.loads, made_by))
            print(f"report: {path}")

        # a cell left out stays off the library, and sign-off fails it unless the pending list holds it
        for miss in run.misses:
            print(f"left out: {miss.cell} at {name}: {miss.reason}")
        if run.loads is None:
            continue
        for row in left_out_rows(run.loads, configurations):
            print(f"pending row needed: {row}")

        # a pin that misses must stand on the pending list, and a row must not outlive its miss
        problems, listed = verdict(run.loads, pending)
        for line in listed:
            print(f"pending: {line}")
        for line in problems:
            print(f"urma nominal: {line}", file=sys.stderr)
        failed = failed or bool(problems)
        if not problems:
            print(f"effective load at {name}: every pin within the limit or listed as pending")
    return 1 if failed else 0


def netlists(arguments: argparse.Namespace) -> int:
    from urma import kit, netlist

    paths = kit.kit_paths()
    cells = arguments.cells or all_cells()
    written = netlist.build_netlists(cells, ROOT / "cells", paths.spice, arguments.build / "netlists")
    for cell, path in written.items():
        print(f"{cell}: {path}")
    return 0


def downstream(arguments: argparse.Namespace) -> int:
    from urma.downstream import DownstreamError, check_library

    libraries = {name: sorted((arguments.build / "lib" / name).glob("*.lib")) for name in arguments.corner}
    for name, found in libraries.items():
        if not found:
            raise DownstreamError(f"no Liberty in {arguments.build / 'lib' / name} (run urma nominal first)")
    for name, found in libraries.items():
        for library in found:
            summary = check_library(library, arguments.build / "downstream" / name / library.stem)
            print(f"{library.name}: {summary}", flush=True)
    return 0


def paths(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.loads import read_pending
    from urma.paths import (LIBRARIES, PathError, characterised, leave_out, left_out, left_out_rows, run_paths,
                            verdict)
    from urma.paths_report import report

    revision = commit()
    require_libraries(arguments.build, arguments.corner, LIBRARIES, PathError)
    read_kit(arguments.corner)
    pending = read_pending(ROOT / "signoff" / "pending")
    configurations = signoff_configurations()
    planned = arguments.build / "reports" / "paths.md"
    for path in output.remove_earlier([planned]):
        print(f"removed the earlier {path}")

    runs = []
    for name in arguments.corner:
        print(f"== timed paths at {name}", flush=True)
        runs.append(run_paths(name, arguments.build, arguments.jobs, progress=lambda text: print(text, flush=True)))
    made_by = generator("paths", arguments.corner, revision)
    path = output.write_text(planned, report(runs, made_by))
    print(f"report: {path}")
    for run in runs:
        for library, chain, worst in run.worst_by_chain():
            print(f"{library} {chain} chain at {run.corner}: worst path error {worst.path_error_pct:+.2f} % "
                  f"({worst.slew * 1e3:g} ps, input {worst.edge}, {worst.load * 1e3:g} fF)")

    # an accuracy gate: the cell whose stage carries a case past the limit is left out of its library at that
    # corner, and must stand on the pending list by name with its measured error
    for run in runs:
        for failure in run.failures():
            print(f"timed path: {failure}")
        items = left_out(run)
        for library in LIBRARIES:
            mine = [item for item in items if item.library == library]
            leave_out(library_file(arguments.build, run.corner, library),
                      characterised(arguments.build, run.corner, library), mine, made_by)
            for item in mine:
                print(f"left out: {item.cell} at {run.corner}: {item.reason()}")
        for row in left_out_rows(items, configurations):
            print(f"pending row needed: {row}")
    problems, listed = verdict(runs, pending)
    for line in listed:
        print(f"pending: {line}")
    for line in problems:
        print(f"urma paths: {line}", file=sys.stderr)
    if not problems:
        print("timed paths: every case within the limit, or its cell left out and listed as pending")
    return 1 if problems else 0


def paths_kit(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.paths_kit import derate_rows, report, run_kit_derate_paths, run_kit_paths, summary_rows

    revision = commit()
    planned = arguments.build / "reports" / "paths_kit.md"
    for path in output.remove_earlier([planned]):
        print(f"removed the earlier {path}")
    print("== the kit's typical library on the gate's chains of one-pin nets", flush=True)
    run = run_kit_paths(arguments.build, ROOT, arguments.jobs, progress=lambda text: print(text, flush=True))
    print("\n".join(summary_rows(run)), flush=True)
    print("== the kit's typical library on the derate path check's circuits, with no derate", flush=True)
    derates = run_kit_derate_paths(arguments.build, ROOT, arguments.jobs, progress=lambda text: print(text, flush=True))
    print("\n".join(derate_rows(derates)))
    text = report(run, derates, f"`urma paths-kit` at commit {revision}")
    print(f"report: {output.write_text(planned, text)}")
    return 0


def compare(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.cells import STUDIED, pair_name
    from urma.compare import report, run_compare, summary_lines
    from urma.corners import corner

    revision = commit()
    names = arguments.pairs or [pair_name(kit) for kit in STUDIED]
    pairs = {kit: arrangement for kit, arrangement in STUDIED.items() if pair_name(kit) in names}
    corners = [corner(name) for name in arguments.corner]
    read_kit(arguments.corner)
    for path in output.remove_earlier([arguments.out]):
        print(f"removed the earlier {path}")

    print(f"== nominal comparison of {', '.join(names)} at {', '.join(arguments.corner)}", flush=True)
    cells = [cell for pair in pairs.items() for cell in pair]
    runs = run_compare(cells, corners, arguments.build, arguments.jobs, ROOT,
                       progress=lambda text: print(text, flush=True))
    words = ["urma compare", *(f"--corner {name}" for name in arguments.corner), "--pairs " + " ".join(names)]
    text = report(runs, pairs, corners, f"`{' '.join(words)}` at commit {revision}")

    # the summary tables on the terminal, every arc in the file
    print("\n".join(summary_lines(runs, pairs, corners)))
    print(f"report: {output.write_text(arguments.out, text)}")
    return 0


def mis(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.cells import STUDIED, pair_name
    from urma.corners import corner
    from urma.mis import MisError, pending_rows, run_mis
    from urma.mis_report import (far_rows, far_verdict, report, summary_lines, unseen_pending_rows, unseen_verdict,
                                 write_fits)

    revision = commit()
    names = arguments.pairs or [pair_name(kit) for kit in STUDIED]
    cells = [cell for kit, arrangement in STUDIED.items() if pair_name(kit) in names for cell in (kit, arrangement)]
    require_libraries(arguments.build, arguments.corner, ("complex", "nand2"), MisError)
    read_kit(arguments.corner)
    planned = [arguments.build / "reports" / f"mis_{name}.md" for name in arguments.corner]
    fits = [arguments.build / "mis" / name / "fits.json" for name in arguments.corner]
    for path in output.remove_earlier(planned + fits):
        print(f"removed the earlier {path}")

    pending_path = ROOT / "signoff" / "pending"
    pending = pending_rows(pending_path)
    failed = False
    for name, target, fits_path in zip(arguments.corner, planned, fits):
        print(f"== multiple-input switching of {', '.join(names)} at {name}", flush=True)
        libraries = {library: library_file(arguments.build, name, library) for library in ("complex", "nand2")}
        run = run_mis(cells, corner(name), arguments.build, arguments.jobs, ROOT, libraries, pending_path,
                      progress=lambda text: print(text, flush=True))
        made_by = f"`urma mis --corner {name} --pairs {' '.join(names)}` at commit {revision}"
        print("\n".join(summary_lines(run)))
        print(f"fits: {write_fits(run, fits_path, made_by)}")
        print(f"report: {output.write_text(target, report(run, made_by))}")

        # an accuracy gate: a curve that misses is left out of the fits and its cell must stand on the pending list
        misses = [item for item in run.unseen if not item.passed]
        for item in misses:
            print(f"unseen skew: {item.case} {item.quantity} at {item.skew * 1e12:.2f} ps, fit "
                  f"{item.fitted * 1e12:.2f} ps against ngspice {item.simulated * 1e12:.2f} ps, "
                  f"{item.share:.2f} of the bound")
        print(f"unseen skews at {name}: {len(run.unseen) - len(misses)} of {len(run.unseen)} within the bound")

        # a far-skew miss likewise, and no row may outlive its miss
        for check, verdict, rows in (("unseen skews", unseen_verdict, unseen_pending_rows),
                                     ("far skews", far_verdict, far_rows)):
            problems, listed = verdict(run, pending)
            needed = rows(run)
            for key in listed:
                print(f"{check}: {key} misses, listed as pending; this run's figures: {key}    {needed[key]}")
            for problem in problems:
                print(f"{check}: {problem}, FAILED")
            for key, reason in needed.items():
                if key not in pending:
                    print(f"pending row needed: {key}    {reason}")
            failed |= bool(problems)
    return 1 if failed else 0


def derate(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.cells import STUDIED, pair_name
    from urma.derate import DerateError, read_fits
    from urma.derate_paths import worst
    from urma.derate_run import pending_rows as derate_rows, paths_report, report, run_derate, verdict
    from urma.mis import pending_rows

    revision = commit()
    names = arguments.pairs or [pair_name(kit) for kit in STUDIED]
    cells = [cell for kit, arrangement in STUDIED.items() if pair_name(kit) in names for cell in (kit, arrangement)]

    # read the fits of every corner before the first corner simulates
    for name in arguments.corner:
        read_fits(arguments.build / "mis" / name / "fits.json")
    require_libraries(arguments.build, arguments.corner, ("complex", "nand2"), DerateError)
    read_kit(arguments.corner)
    planned = [arguments.build / "reports" / "mis_derates.md", arguments.build / "reports" / "mis_derate_paths.md"]
    planned += [arguments.build / "sdc" / f"{kind}_{library}_{name}.{suffix}" for name in arguments.corner
                for library in ("complex", "nand2") for kind, suffix in (("mis", "sdc"), ("mis_factors", "tcl"))]
    for path in output.remove_earlier(planned):
        print(f"removed the earlier {path}")

    pending = pending_rows(ROOT / "signoff" / "pending")
    words = ["urma derate", *(f"--corner {name}" for name in arguments.corner), "--pairs " + " ".join(names)]
    made_by = f"`{' '.join(words)}` at commit {revision}"
    runs = []
    for name in arguments.corner:
        print(f"== derates of multiple-input switching of {', '.join(names)} at {name}", flush=True)
        runs.append(run_derate(name, cells, arguments.build, arguments.jobs, made_by,
                               progress=lambda text: print(text, flush=True)))
    print(f"report: {output.write_text(planned[0], report(runs, made_by))}")
    print(f"every path: {output.write_text(planned[1], paths_report(runs, made_by))}")

    # an accuracy gate: a cell whose path misses is left out of the files and must stand on the pending list
    failed = False
    for run in runs:
        for path in run.written:
            print(f"written: {path}")
        for cell in dict.fromkeys(result.circuit.cell for result in run.results):
            # the gated paths: both inputs together, early and late
            found = [result for result in run.results if result.circuit.cell == cell and result.circuit.check != "single"
                     and not result.unreachable]
            for mode in ("instance", "cell") if found else ():
                item = worst(found, mode)
                print(f"{cell} at {run.corner}: worst joint path error with the per-{mode} derates "
                      f"{item.error_pct(mode, item.delay):+.2f} % ({item.circuit.label}, {item.slew * 1e3:g} ps, "
                      f"{item.circuit.load * 1e3:g} fF, {item.circuit.check})")
        problems, listed = verdict(run, pending)
        needed = derate_rows(run)
        for key in listed:
            print(f"derates: {key} misses, listed as pending; this run's figures: {key}    {needed[key]}")
        for problem in problems:
            print(f"urma derate: {problem}, FAILED", file=sys.stderr)
        for key, reason in needed.items():
            if key not in pending:
                print(f"pending row needed: {key}    {reason}")
        failed |= bool(problems)
    return 1 if failed else 0


def vth(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.corners import corner
    from urma.vth import report, run_vth, write_thresholds

    revision = commit()
    cells = arguments.cells or all_cells()
    read_kit(arguments.corner)
    for path in output.remove_earlier([arguments.out]):
        print(f"removed the earlier {path}")

    print(f"== thresholds of the transistors of {len(cells)} cells at {', '.join(arguments.corner)}", flush=True)
    thresholds = run_vth(cells, [corner(name) for name in arguments.corner], arguments.build, arguments.jobs, ROOT,
                         progress=lambda text: print(text, flush=True))
    made_by = generator("vth", arguments.corner, revision, arguments.cells)
    for path in write_thresholds(thresholds, arguments.build, made_by):
        print(f"thresholds: {path}")
    text = report(thresholds, made_by)
    print(text)
    print(f"report: {output.write_text(arguments.out, text)}")
    return 0


def variability(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.cells import STUDIED, pair_name
    from urma.corners import corner
    from urma.variability import VariabilityError, run_variability
    from urma.variability_report import all_figures, problems, report, summary_lines, write_histograms
    from urma.vth import read_thresholds, threshold_of

    revision = commit()
    names = arguments.pairs or [pair_name(kit) for kit in STUDIED]
    cells = [cell for kit, arrangement in STUDIED.items() if pair_name(kit) in names for cell in (kit, arrangement)]
    if arguments.cells:
        outside = [cell for cell in arguments.cells if cell not in cells]
        if outside:
            raise VariabilityError(f"{' '.join(outside)} is not an arrangement of the pairs {' '.join(names)}")
        cells = [cell for cell in cells if cell in arguments.cells]
    seeded = cells if arguments.seeds is None else arguments.seeds
    for cell in seeded:
        if cell not in cells:
            raise VariabilityError(f"{cell} has seeds but is not a cell of the run")
    if arguments.publish and not arguments.publish.is_dir():
        raise VariabilityError(f"--publish {arguments.publish} is not a folder")
    read_kit(arguments.corner)
    tables = {name: read_thresholds(arguments.build, name) for name in arguments.corner}
    histograms = arguments.build / "variability" / "histograms"
    for path in output.remove_earlier([arguments.out, *sorted(histograms.glob("*.png"))]):
        print(f"removed the earlier {path}")

    words = ["urma variability", *(f"--corner {name}" for name in arguments.corner), "--pairs " + " ".join(names)]
    if arguments.cells:
        words.append("--cells " + " ".join(cells))
    words.append(f"--samples {arguments.samples}")
    if arguments.every_arc:
        words.append("--every-arc")
    if arguments.publish:
        words.append(f"--publish {arguments.publish}")
    if arguments.seeds is not None:
        words.append("--seeds " + " ".join(arguments.seeds))
    made_by = f"`{' '.join(words)}` at commit {revision}"
    print(f"== threshold variability of {', '.join(cells)} at {', '.join(arguments.corner)}", flush=True)
    run = run_variability(cells, [corner(name) for name in arguments.corner], arguments.build, arguments.jobs, ROOT,
                          arguments.samples, arguments.every_arc, seeded,
                          lambda corner_name, offset: threshold_of(tables[corner_name], offset.element).vth, made_by,
                          progress=lambda text: print(text, flush=True))
    figures = all_figures(run)
    pictures = write_histograms(run, figures, histograms)
    print("\n".join(summary_lines(run, figures)))
    for path in pictures:
        print(f"histogram: {path}")
    text = report(run, figures, made_by, pictures)
    print(f"report: {output.write_text(arguments.out, text)}")
    if arguments.publish:
        print(f"published: {output.write_text(arguments.publish / 'variability.md', text)}")
        for path in pictures:
            size = path.stat().st_size
            if size >= PUBLISHED_PICTURE_BYTES:
                print(f"not published: {path.name}, {size / 1000:.0f} kB, not under "
                      f"{PUBLISHED_PICTURE_BYTES // 1000} kB")
                continue
            target = arguments.publish / "variability" / path.name
            print(f"published: {output.write_whole(target, lambda partial: partial.write_bytes(path.read_bytes()))}")

    # the three-standard-error check and the two-seed gate fail the run
    failures = problems(run, figures)
    for problem in failures:
        print(f"variability: {problem}, FAILED")
    print(f"variability: {len(failures)} checks missed" if failures else "variability: every check passed")
    return 1 if failures else 0


def histograms(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.histograms import write_histograms

    revision = commit()
    planned = arguments.build / "reports" / "histograms.md"
    for path in output.remove_earlier([planned]):
        print(f"removed the earlier {path}")
    lines, plots = write_histograms(arguments.signoff, arguments.build / "lib", arguments.build / "histograms")
    made_by = f"`urma histograms --signoff build/signoff/{arguments.signoff.name}` at commit {revision}"
    text = "\n".join(["# Error per arc class", "", f"Generated by {made_by}.", "", *lines]) + "\n"
    print("\n".join(lines))
    print(f"{len(plots)} histograms in {arguments.build / 'histograms'}")
    print(f"report: {output.write_text(planned, text)}")
    return 0


def release_report(arguments: argparse.Namespace) -> int:
    from urma import output
    from urma.corners import corner
    from urma.histograms import error_classes, table_lines
    from urma.kit import kit_paths
    from urma.loads import library_pins
    from urma.release import ReleaseError, release_report as make_report

    revision = commit()
    planned = [arguments.build / "reports" / f"release_{name}.md" for name in arguments.corner]
    for path in output.remove_earlier(planned):
        print(f"removed the earlier {path}")
    for name in arguments.corner:
        for path in (arguments.build / "reports" / f"nominal_{name}.md",
                     arguments.build / "lib" / name / f"urma_complex_{name}.lib"):
            if not path.is_file():
                raise ReleaseError(f"no {path} (run urma nominal at {name} first)")

    # sign-off's errors per arc class, then one report a corner
    classes = error_classes(arguments.signoff, arguments.build / "lib")
    for name, target in zip(arguments.corner, planned):
        nominal = arguments.build / "reports" / f"nominal_{name}.md"
        library = arguments.build / "lib" / name / f"urma_complex_{name}.lib"
        cells = list(library_pins(library)[0])
        reference = arguments.signoff / "models" / f"reference.{name}.csv"
        kit_liberty = kit_paths(liberty=corner(name).kit_liberty).liberty if corner(name).kit_tables else None
        text = make_report(name, corner(name).kit_tables, nominal.read_text(), reference, cells,
                           generator("release-report", [name], revision), library, kit_liberty,
                           table_lines(classes, [name]))
        print(f"report: {output.write_text(target, text)}")
    return 0


def check_once(parser: argparse.ArgumentParser, kind: str, names: list[str]) -> None:
    for name in sorted(set(names)):
        if names.count(name) > 1:
            parser.error(f"{kind} {name} is named more than once")


def check_cells(parser: argparse.ArgumentParser, cells: list[str]) -> None:
    known = all_cells()
    for name in cells:
        if name not in known:
            parser.error(f"{name} is not a cell of this project's libraries (`{parser.prog} --help` lists them)")
    check_once(parser, "cell", cells)


def check_build(parser: argparse.ArgumentParser, build: Path) -> None:
    """Refuse a build folder that is a file or that this user could not make or write in."""
    if os.path.exists(build) and not os.path.isdir(build):
        parser.error(f"--build {build} is a file, not a folder")

    # the build folder, or the nearest folder above it that exists, must be one this user can write in
    folder = os.path.abspath(build)
    nearest = folder
    while not os.path.lexists(nearest) and os.path.dirname(nearest) != nearest:
        nearest = os.path.dirname(nearest)
    if not os.path.isdir(nearest):
        parser.error(f"cannot use {build} as the build folder: {nearest} is a file, not a folder")
    if not os.access(nearest, os.W_OK | os.X_OK):
        if nearest == folder:
            parser.error(f"cannot use {build} as the build folder: this user cannot write in it")
        parser.error(f"cannot use {build} as the build folder: it does not exist, and this user "
                     f"cannot write in {nearest}, the nearest folder above it that exists")


def check_out(parser: argparse.ArgumentParser, out: Path) -> None:
    """Refuse a report file whose folder is missing or closed to this user.

    A missing folder is refused rather than made, because it is more often a mistyped name than a wish."""
    if os.path.isdir(out):
        parser.error(f"--out {out} is a folder, not a file")
    folder = os.path.dirname(os.path.abspath(out))
    if not os.path.exists(folder):
        parser.error(f"--out {out}: the folder {folder} does not exist")
    if not os.path.isdir(folder):
        parser.error(f"--out {out}: {folder} is a file, not a folder")
    if not os.access(folder, os.W_OK | os.X_OK):
        parser.error(f"--out {out}: this user cannot write in {folder}")


def check_tools(parser: argparse.ArgumentParser, tools) -> None:
    for tool in tools:
        if shutil.which(tool) is None:
            parser.exit(2, f"{parser.prog}: {tool} is not on PATH, and this command runs it\n")


def check_arguments(parser: argparse.ArgumentParser, arguments: argparse.Namespace) -> None:
    """Refuse a bad argument or a missing tool before any file is written."""
    sub = parser.commands[arguments.command]
    check_once(sub, "corner", getattr(arguments, "corner", None) or [])
    check_cells(sub, getattr(arguments, "cells", None) or [])
    check_once(sub, "pair", getattr(arguments, "pairs", None) or [])
    check_build(sub, arguments.build)
    if getattr(arguments, "out", None) is not None:
        check_out(sub, arguments.out)
    check_tools(sub, TOOLS[arguments.command])


def follow_build(arguments: argparse.Namespace) -> None:
    """Put the report and sign-off folders that were not given inside the build folder."""
    if getattr(arguments, "out", "") is None:
        report = {"vth": "vth.md", "variability": "variability.md"}.get(arguments.command, "comparison.md")
        arguments.out = arguments.build / "reports" / report
    if getattr(arguments, "signoff", "") is None:
        name = "urma-release" if arguments.command == "release-report" else "urma"
        arguments.signoff = arguments.build / "signoff" / name


def parser() -> Parser:
    from urma.cells import STUDIED, pair_name
    from urma.corners import CORNERS, DEFAULT_CORNER

    top = Parser(prog="urma", description=__doc__)
    top.commands = {}
    commands = top.add_subparsers(dest="command", required=True)
    corners = ", ".join(sorted(CORNERS))
    cells = ", ".join(all_cells())
    try:
        # the cores this process may run on, which taskset and container limits narrow
        usable = max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        usable = os.cpu_count() or 1

    for name, function, text in (
        ("nominal", nominal, "characterise delay, slew, leakage and energy, fit and check the pin capacitance, "
                             "and write Liberty"),
        ("netlists", netlists, "flatten and audit the cell netlists"),
        ("downstream", downstream, "map a small design with each library, prove it, and time it in OpenSTA"),
        ("paths", paths, "time four fixed chains per library, one with fan-out, in OpenSTA and compare them with "
                         "ngspice, each within its chain's bound"),
        ("paths-kit", paths_kit, "time the kit's own typical library on the gate's chains of one-pin nets against "
                                 "ngspice on the kit's plain and extracted netlists"),
        ("release-report", release_report,
         "write the release report of each corner: the nominal run and each complex cell's kit error"),
        ("histograms", histograms, "write the error per arc class against the kit and against sign-off's own "
                                   "ngspice runs, as a table and a histogram per class"),
        ("compare", compare, "measure each pair in the reference study's fixture and give the NAND2-only "
                             "arrangement's increase in delay, slew and power"),
        ("mis", mis, "sweep the skew between two inputs that share a series stack, fit each curve, and check the "
                     "fits at skews that they never saw"),
        ("derate", derate, "write the SDC derates of multiple-input switching from the fits of urma mis, and time "
                           "paths with them in OpenSTA against ngspice"),
        ("vth", vth, "extract the threshold of every transistor geometry of the cells by linear extrapolation at "
                     "maximum transconductance"),
        ("variability", variability, "measure each arrangement's arcs in the fixture under Monte Carlo threshold "
                                     "shifts, and check the two seeds"),
    ):
        sub = commands.add_parser(name, help=text, description=text)
        top.commands[name] = sub
        if name not in ("netlists", "histograms", "paths-kit"):
            default = "all of them" if name == "compare" else DEFAULT_CORNER
            sub.add_argument("--corner", action="append", choices=sorted(CORNERS), metavar="CORNER",
                             help=f"corner to run, one of {corners} (repeat for more; default {default})")
        if name in ("nominal", "netlists", "vth"):
            sub.add_argument("--cells", nargs="+", metavar="CELL",
                             help=f"cells to run, from {cells} (default: all of them)")
        sub.add_argument("--build", type=Path, default=ROOT / "build", help="build folder (default: build)")
        if name == "histograms":
            sub.add_argument("--signoff", type=Path,
                             help="output folder of a sign-off run (default: signoff/urma in the build folder)")
        if name == "release-report":
            sub.add_argument("--signoff", type=Path,
                             help="output folder of `signoff run signoff/urma-release.toml` "
                                  "(default: signoff/urma-release in the build folder)")
        if name in ("compare", "mis", "derate", "variability"):
            pairs = [pair_name(kit) for kit in STUDIED]
            sub.add_argument("--pairs", nargs="+", choices=pairs, metavar="PAIR",
                             help=f"pairs to run, from {', '.join(pairs)} (default: all of them)")
        if name in ("compare", "vth", "variability"):
            report = {"vth": "vth.md", "variability": "variability.md"}.get(name, "comparison.md")
            sub.add_argument("--out", type=Path,
                             help=f"report file, in a folder that exists (default: reports/{report} in the "
                                  f"build folder)")
        if name == "variability":
            sub.add_argument("--cells", nargs="+", metavar="CELL",
                             help="arrangements of the pairs to run (default: both of every pair)")
            sub.add_argument("--samples", type=worker_count, default=2000, metavar="N",
                             help="samples of the main run of each arrangement and corner (default %(default)s)")
            sub.add_argument("--every-arc", action="store_true",
                             help="measure every arc in the main run, not only the arcs whose nominal delay lies "
                                  "within 5 %% of the worst arc's")
            sub.add_argument("--publish", type=Path, metavar="FOLDER",
                             help="also copy the report to FOLDER/variability.md and each histogram under 100 kB "
                                  "to FOLDER/variability/")
            sub.add_argument("--seeds", nargs="*", metavar="CELL",
                             help="arrangements that get the two 200-sample seeds (default: every arrangement of "
                                  "the run; give none for no seeds)")
        if "ngspice" in TOOLS[name]:
            sub.add_argument("--jobs", type=worker_count, default=usable,
                             help="ngspice runs at once (default: the number of cores that this process may "
                                  "use, which taskset or a container can narrow; %(default)s here)")
        sub.set_defaults(function=function)
    return top


def stop(number: int, frame) -> None:
    # ignore a second signal while the tools are ended
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    from urma.spice import Stopped
    raise Stopped(signal.Signals(number).name, number)


def run_command(prog: str, call: Callable[[], int]) -> int:
    """Run a command to its exit status: a stop ends its tool runs, and a project error is one line."""
    from urma import output
    from urma.spice import Stopped, stop_children

    signal.signal(signal.SIGINT, stop)
    signal.signal(signal.SIGTERM, stop)
    try:
        return call()
    except Stopped as stopped:
        stop_children()
        written = ", ".join(str(path) for path in output.outputs_written())
        print(f"{prog}: stopped by {stopped.args[0]}, its tool runs ended; "
              f"{'written before the stop: ' + written if written else 'no library or report of this run written'}",
              file=sys.stderr)
        return 128 + (stopped.signal or signal.SIGTERM)
    except OSError as error:
        print(f"{prog}: cannot use {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 2
    except Exception as error:
        if type(error).__name__ not in PROJECT_ERRORS:
            raise
        print(f"{prog}: {error}", file=sys.stderr)
        return 2


def main(argv: list[str] | None = None) -> int:
    from urma.corners import CORNERS, DEFAULT_CORNER

    top = parser()
    arguments = top.parse_args(argv)
    if hasattr(arguments, "corner"):
        # the comparison is given at both temperatures unless a corner is named
        arguments.corner = arguments.corner or (list(CORNERS) if arguments.command == "compare" else [DEFAULT_CORNER])
    check_arguments(top, arguments)
    follow_build(arguments)
    return run_command(f"urma {arguments.command}", lambda: arguments.function(arguments))


if __name__ == "__main__":
    sys.exit(main())
