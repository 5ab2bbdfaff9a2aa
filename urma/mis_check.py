"""Check of the skew decks"""

from __future__ import annotations

from pathlib import Path
from typing import Sequence

from urma.mis import MisError, pending_rows, run_mis


def _check(build: Path, cells: Sequence[str], corner_name: str, workers: int) -> int:
    """The deck-against-netlist check and the far-skew check of each cell, on its own."""
    from urma.cells import library_of
    from urma.corners import corner
    from urma.mis_report import far_verdict

    root = Path(__file__).resolve().parent.parent
    pending_path = root / "signoff" / "pending"
    failed = 0
    for cell in cells:
        library = library_of(cell)
        libraries = {library: Path(build) / "lib" / corner_name / f"urma_{library}_{corner_name}.lib"}
        try:
            run = run_mis([cell], corner(corner_name), Path(build) / "check", workers, root, libraries,
                          pending_path, progress=lambda text: None, check_only=True)
            problems, _ = far_verdict(run, pending_rows(pending_path))
            if problems:
                raise MisError("; ".join(problems))
        except MisError as error:
            print(f"skew decks of {cell}: FAILED ({error})")
            failed += 1
            continue
        if cell in run.left_out:
            print(f"skew decks of {cell}: not checked, {run.left_out[cell]}")
            continue
        if not run.curves:
            print(f"skew decks of {cell}: no skew case, as switching both inputs of each pair never moves the output")
            continue
        passed = sum(check.passed for check in run.far)
        rest = ", the rest on the pending list" if passed < len(run.far) else ""
        print(f"skew decks of {cell}: PASSED (stack order of {run.decks} decks, {passed} of {len(run.far)} far ends "
              f"within the bound{rest})")
    return 1 if failed else 0


def main(argv: Sequence[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="python -m urma.mis", description="check the skew decks of cells")
    parser.add_argument("--check", action="store_true", required=True,
                        help="check each deck against the flat netlist, and the far ends at the first load")
    parser.add_argument("--cells", nargs="+", default=["sg13g2_a21oi_1", "n2_a21oi_1"], metavar="CELL")
    parser.add_argument("--corner", default="tt_1p20V_27C")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    return _check(arguments.build, arguments.cells, arguments.corner, arguments.jobs)


