"""Check of the skew decks"""

from __future__ import annotations

import sys
from pathlib import Path
from typing import Sequence

from urma.mis import MisError, pending_rows, run_mis

PROG = "python -m urma.mis"
DEFAULT_CELLS = ("sg13g2_a21oi_1", "n2_a21oi_1")
DEFAULT_JOBS = 2


def _check(build: Path, cells: Sequence[str], corner_name: str, workers: int) -> int:
    """The deck-against-netlist check and the far-skew check of each cell, on its own."""
    from urma.cells import library_of
    from urma.cli import ROOT, library_file, missing_library
    from urma.corners import corner
    from urma.mis_far import CONFIRMED, MISS, UNDECIDED
    from urma.mis_report import far_counts, far_verdict

    pending_path = ROOT / "signoff" / "pending"
    failed = 0
    named = set()
    for cell in cells:
        library = library_of(cell)
        path = library_file(build, corner_name, library)

        # sign-off reads the verdict on standard output, and the reader the remedy on standard error
        problem = missing_library(build, corner_name, library)
        if problem:
            print(f"skew decks of {cell}: FAILED (no library {path})", flush=True)
            if library not in named:
                print(f"{PROG}: {problem}", file=sys.stderr, flush=True)
                named.add(library)
            failed += 1
            continue

        try:
            run = run_mis([cell], corner(corner_name), Path(build) / "check", workers, ROOT, {library: path},
                          pending_path, progress=lambda text: None, check_only=True)
            problems, _ = far_verdict(run, pending_rows(pending_path))
            if problems:
                raise MisError("; ".join(problems))
        except MisError as error:
            print(f"skew decks of {cell}: FAILED ({error})", flush=True)
            failed += 1
            continue
        if cell in run.left_out:
            print(f"skew decks of {cell}: not checked, {run.left_out[cell]}", flush=True)
            continue
        if not run.curves:
            print(f"skew decks of {cell}: no skew case, as switching both inputs of each pair never moves the output",
                  flush=True)
            continue
        counts = far_counts(run, cell)
        listed = f", {counts[MISS]} misses on the pending list" if counts[MISS] else ""
        print(f"skew decks of {cell}: PASSED (stack order of {run.decks} decks; of {len(run.far)} far ends "
              f"{counts[CONFIRMED]} confirmed, {counts[UNDECIDED]} undecided{listed})", flush=True)
    return 1 if failed else 0


def parser():
    from urma import cli
    from urma.corners import CORNERS, DEFAULT_CORNER

    top = cli.Parser(prog=PROG, description="check the skew decks of cells against their flat netlists")
    top.add_argument("--check", action="store_true", required=True,
                     help="check each deck against the flat netlist, and the far ends at the first load")
    top.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS), metavar="CELL",
                     help=f"cells to check, from {', '.join(cli.all_cells())} (default: {' '.join(DEFAULT_CELLS)})")
    top.add_argument("--corner", choices=sorted(CORNERS), default=DEFAULT_CORNER, metavar="CORNER",
                     help=f"corner to check, one of {', '.join(sorted(CORNERS))} (default {DEFAULT_CORNER})")
    top.add_argument("--build", type=Path, default=cli.ROOT / "build", metavar="FOLDER",
                     help="build folder whose lib/CORNER/ holds the libraries of urma nominal; the decks run in "
                          "its check/ folder (default: build)")
    top.add_argument("--jobs", type=cli.worker_count, default=DEFAULT_JOBS, metavar="N",
                     help=f"ngspice runs at once (default: {DEFAULT_JOBS})")
    return top


def main(argv: Sequence[str] | None = None) -> int:
    from urma import cli

    # refuse a bad argument, folder or tool before anything runs
    top = parser()
    arguments = top.parse_args(argv)
    cli.check_cells(top, arguments.cells)
    cli.check_build(top, arguments.build)
    cli.check_tools(top, ("ngspice",))

    def check() -> int:
        cli.read_kit([arguments.corner])
        return _check(arguments.build, arguments.cells, arguments.corner, arguments.jobs)

    return cli.run_command(PROG, check)


if __name__ == "__main__":
    sys.exit(main())
