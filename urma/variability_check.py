"""Check of the drawn threshold shifts"""

from __future__ import annotations

import sys
from pathlib import Path
from typing import Sequence

import numpy as np

PROG = "python -m urma.variability"
DEFAULT_CELLS = ("sg13g2_a21oi_1", "n2_a21oi_1")
CHECK_SAMPLES = 100
# the specification's 3 % of the device's threshold at three sigma, stated here apart from the code that scales
EXPECTED_SHARE = 0.03 / 3
# the sample sigma of 100 draws must lie within this share of the expected sigma
SIGMA_BOUND = 0.25


def check_cell(cell: str, corner_name: str, build: Path, root: Path) -> list[str]:
    """Each device's drawn shifts against the expected sigma; the misses, or none."""
    from urma import fixture
    from urma.variability import SEEDS, draw, shift_sigmas
    from urma.vth import read_thresholds, threshold_of

    table = read_thresholds(build, corner_name)
    folder = Path(build) / "check" / "variability"
    bench = fixture.prepare([cell], folder, root)
    _, offsets = fixture.offset_gate(bench.gates[cell], folder)
    thresholds = [threshold_of(table, offset.element).vth for offset in offsets]
    shifts = draw(cell, corner_name, SEEDS[0], CHECK_SAMPLES, shift_sigmas(offsets, thresholds))

    misses = []
    for offset, threshold, column in zip(offsets, thresholds, shifts.T):
        expected = EXPECTED_SHARE * threshold
        drawn = float(np.std(column, ddof=1))
        if abs(drawn - expected) > SIGMA_BOUND * expected:
            misses.append(f"{offset.device} drew a sigma of {drawn * 1e3:.4g} mV against {expected * 1e3:.4g} mV")
    return misses


def parser():
    from urma import cli
    from urma.corners import CORNERS, DEFAULT_CORNER

    top = cli.Parser(prog=PROG, description="check the drawn threshold shifts of cells against their thresholds")
    top.add_argument("--check", action="store_true", required=True,
                     help=f"draw {CHECK_SAMPLES} samples of the first seed and hold each device's sample sigma "
                          f"within {SIGMA_BOUND * 100:g} % of {EXPECTED_SHARE * 100:g} % of its threshold")
    top.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS), metavar="CELL",
                     help=f"cells to check (default: {' '.join(DEFAULT_CELLS)})")
    top.add_argument("--corner", choices=sorted(CORNERS), default=DEFAULT_CORNER, metavar="CORNER",
                     help=f"corner to check, one of {', '.join(sorted(CORNERS))} (default {DEFAULT_CORNER})")
    top.add_argument("--build", type=Path, default=cli.ROOT / "build", metavar="FOLDER",
                     help="build folder whose vth/ holds the thresholds of urma vth (default: build)")
    return top


def main(argv: Sequence[str] | None = None) -> int:
    from urma import cli

    top = parser()
    arguments = top.parse_args(argv)
    cli.check_cells(top, arguments.cells)
    cli.check_build(top, arguments.build)

    def check() -> int:
        cli.read_kit([arguments.corner])
        failed = 0
        for cell in arguments.cells:
            misses = check_cell(cell, arguments.corner, arguments.build, cli.ROOT)
            if misses:
                print(f"shift draws of {cell}: FAILED ({'; '.join(misses)})", flush=True)
                failed += 1
            else:
                print(f"shift draws of {cell}: PASSED ({CHECK_SAMPLES} samples, every device within "
                      f"{SIGMA_BOUND * 100:g} % of {EXPECTED_SHARE * 100:g} % of its threshold)", flush=True)
        return 1 if failed else 0

    return cli.run_command(PROG, check)


if __name__ == "__main__":
    sys.exit(main())
