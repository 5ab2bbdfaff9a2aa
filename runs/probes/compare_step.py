"""Comparison deck time step probe"""

# Runs the comparison's decks of the a21oi_1 pair at tt_1p20V_27C with their own largest step (5 ps) and
# with a tenth of it, and prints the largest difference of any delay, slew and power over every arc.
# Run from the repository root: .venv/bin/python runs/probes/compare_step.py BUILD_FOLDER

import sys
from pathlib import Path

import urma.compare as compare
from urma.corners import corner

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["sg13g2_a21oi_1", "n2_a21oi_1"]


def measure(step: float, folder: Path):
    compare.MAX_STEP = step
    print(f"running the a21oi_1 pair with a largest step of {step * 1e12:g} ps", flush=True)
    return compare.run_compare(CELLS, [corner("tt_1p20V_27C")], folder, 2, ROOT, progress=print)


def main() -> None:
    build = Path(sys.argv[1])
    coarse = measure(5e-12, build / "coarse")
    fine = measure(5e-13, build / "fine")
    for left, right in zip(coarse, fine):
        delays = [abs(a.delay[edge] - b.delay[edge]) * 1e12 for a, b in zip(left.arcs, right.arcs) for edge in a.delay]
        slews = [abs(a.slew[edge] - b.slew[edge]) * 1e12 for a, b in zip(left.arcs, right.arcs) for edge in a.slew]
        powers = [100 * abs(a.power - b.power) / b.power for a, b in zip(left.arcs, right.arcs)]
        print(f"{left.cell}: {len(left.arcs)} arcs, largest difference {max(delays):.3f} ps in delay, "
              f"{max(slews):.3f} ps in slew, {max(powers):.4f} % in power; CPU seconds {left.cpu_seconds:.1f} "
              f"at 5 ps and {right.cpu_seconds:.1f} at 0.5 ps")


if __name__ == "__main__":
    main()
