"""Driver curve interpolation probe"""

# Simulates the effective-load check's driver curve (the driver into plain capacitors from 0.2 to 12 fF in
# 0.1 fF steps) at the fit's and the range's driver slews, and a second bank of capacitors halfway between
# steps, from the first interval to the last. Prints each midpoint's direct delay, the curve's linear
# interpolation there, and the largest difference.
# Run with the project's venv: .venv/bin/python runs/probes/driver_curve.py WORKERS

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urma import kit, loads, netlist  # noqa: E402
from urma.corners import corner  # noqa: E402
from urma.spice import run_all  # noqa: E402

MIDPOINTS = tuple(round(value + 0.05, 3) * 1e-15 for value in (0.2, 2.0, 2.5, 3.0, 5.0, 11.9))


def main(workers: int) -> None:
    work = Path(tempfile.mkdtemp(prefix="urma-driver-curve-"))
    tt = corner("tt_1p20V_27C")
    paths = kit.kit_paths(liberty=tt.kit_liberty)
    header = kit.read_liberty_header(paths.liberty)
    driver = netlist.build_netlists([loads.DRIVER], ROOT / "cells", paths.spice, work / "netlists")[loads.DRIVER]
    slews = sorted({slew for slew, _ in (*loads.fit_points(header), *loads.range_points(header))})

    grid = loads.bank_jobs("grid", loads.CURVE, slews, header, tt, driver, work, paths.spiceinit)
    middle = loads.bank_jobs("middle", MIDPOINTS, slews, header, tt, driver, work, paths.spiceinit)
    run_all([job for job, _ in (*grid, *middle)], workers)
    curve = loads.curve_of(loads.bank_delays(grid, slews), slews)

    largest = 0.0
    print("| Capacitor (fF) | Driver slew (ns) | Driver output | Direct (ps) | Interpolated (ps) | Difference (ps) |")
    print("|---|---|---|---|---|---|")
    for (value, slew, edge), delay in sorted(loads.bank_delays(middle, slews).items()):
        between = curve.delay(slew, edge, value)
        largest = max(largest, abs(between - delay))
        print(f"| {value * 1e15:.2f} | {slew:g} | {edge} | {delay * 1e12:.4f} | {between * 1e12:.4f} "
              f"| {(between - delay) * 1e12:+.4f} |")
    print(f"largest difference {largest * 1e12:.4f} ps")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 2)
