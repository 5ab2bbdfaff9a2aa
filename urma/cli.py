"""URMA command line"""

from __future__ import annotations

import argparse
import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# errors that name their cause, printed without a traceback
PROJECT_ERRORS = {
    "KitError", "NetlistError", "AuditError", "FunctionError", "SpiceError",
    "CharacterisationError", "DownstreamError", "LoadError", "PathError", "LibertyError",
}


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def nominal(arguments: argparse.Namespace) -> int:
    from urma.cells import LIBRARIES
    from urma.corners import corner
    from urma.nominal import report, run_nominal

    cells = arguments.cells or [cell for members in LIBRARIES.values() for cell in members]
    command = "urma " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    # the code that runs is the one checked out now, whatever changes later
    revision = commit()
    for name in arguments.corner:
        print(f"== nominal characterisation at {name}", flush=True)
        run = run_nominal(corner(name), cells, arguments.build, arguments.jobs, ROOT, command,
                          progress=lambda text: print(text, flush=True))
        text = report(run, command, revision)
        path = arguments.build / "reports" / f"nominal_{name}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"report: {path}")
        # a cell left out stays off the library, and sign-off fails it unless the pending list holds it
        for miss in run.misses:
            print(f"left out: {miss.cell} at {name}: {miss.reason}")
    return 0


def netlists(arguments: argparse.Namespace) -> int:
    from urma import kit, netlist
    from urma.cells import LIBRARIES

    paths = kit.kit_paths()
    cells = arguments.cells or [cell for members in LIBRARIES.values() for cell in members]
    written = netlist.build_netlists(cells, ROOT / "cells", paths.spice, arguments.build / "netlists")
    for cell, path in written.items():
        print(f"{cell}: {path}")
    return 0


def downstream(arguments: argparse.Namespace) -> int:
    from urma.downstream import check_library

    for name in arguments.corner:
        libraries = sorted((arguments.build / "lib" / name).glob("*.lib"))
        if not libraries:
            print(f"no Liberty in {arguments.build / 'lib' / name}")
            return 1
        for library in libraries:
            summary = check_library(library, arguments.build / "downstream" / name / library.stem)
            print(f"{library.name}: {summary}")
    return 0


def loads(arguments: argparse.Namespace) -> int:
    from urma.corners import corner
    from urma.loads import read_pending, report, run_loads, verdict

    command = "urma " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    revision = commit()
    pending = read_pending(ROOT / "signoff" / "pending")
    failed = False
    for name in arguments.corner:
        run = run_loads(corner(name), arguments.build, ROOT, arguments.jobs,
                        progress=lambda text: print(text, flush=True))
        path = arguments.build / "reports" / f"loads_{name}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report(run, command, revision))
        print(f"report: {path}")

        # a pin that misses must stand on the pending list, and a row must not outlive its miss
        problems, listed = verdict(run, pending)
        for line in listed:
            print(f"pending: {line}")
        for line in problems:
            print(f"urma loads: {line}", file=sys.stderr)
        failed = failed or bool(problems)
        if not problems:
            print(f"effective load at {name}: every pin within the limit or listed as pending")
    return 1 if failed else 0


def paths(arguments: argparse.Namespace) -> int:
    from urma.paths import report, run_paths

    command = "urma " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    revision = commit()
    runs = []
    for name in arguments.corner:
        print(f"== timed paths at {name}", flush=True)
        runs.append(run_paths(name, arguments.build, arguments.jobs, progress=lambda text: print(text, flush=True)))
    path = arguments.build / "reports" / "paths.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(runs, command, revision))
    print(f"report: {path}")

    # an accuracy gate, so a miss fails and never stands on the pending list
    failures = [failure for run in runs for failure in run.failures()]
    for failure in failures:
        print(f"urma paths: {failure}", file=sys.stderr)
    for run in runs:
        for library, cases in run.cases.items():
            print(f"{library} at {run.corner}: worst path error "
                  f"{max((case.path_error_pct for case in cases), key=abs):+.2f} %")
    return 1 if failures else 0


def main(argv: list[str] | None = None) -> int:
    from urma.corners import CORNERS, DEFAULT_CORNER

    parser = argparse.ArgumentParser(prog="urma", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub: argparse.ArgumentParser) -> None:
        sub.add_argument("--corner", action="append", choices=sorted(CORNERS),
                         help=f"corner to run (repeat for more; default {DEFAULT_CORNER})")
        sub.add_argument("--cells", nargs="+", help="cells to run (default: every cell of both libraries)")
        sub.add_argument("--build", type=Path, default=ROOT / "build", help="build folder")
        sub.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")

    for name, function, text in (
        ("nominal", nominal, "characterise delay, slew, capacitance, leakage and energy; write Liberty"),
        ("netlists", netlists, "flatten and audit the cell netlists"),
        ("downstream", downstream, "map a small design with each library, prove it, and time it in OpenSTA"),
        ("loads", loads, "drive every input pin and a plain capacitor of its written value; compare the delays"),
        ("paths", paths, "time a fixed chain per library in OpenSTA and compare it with ngspice"),
    ):
        sub = commands.add_parser(name, help=text)
        common(sub)
        sub.set_defaults(function=function)

    arguments = parser.parse_args(argv)
    arguments.corner = arguments.corner or [DEFAULT_CORNER]
    try:
        return arguments.function(arguments)
    except Exception as error:
        if type(error).__name__ not in PROJECT_ERRORS:
            raise
        print(f"urma {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
