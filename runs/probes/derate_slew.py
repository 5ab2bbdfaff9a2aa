"""Derate interpolation across slew probe"""

# Switches both inputs of every swept case of the a21oi_1 pair together at every slew of the kit's index and at
# the sweep's loads, and compares each case's derate (early where both inputs speed the cell up, late where they
# slow it) at the kit's four slews between the sweep's (18.6 ps, 329.4 ps and 2.51 ns) with the sweep slews'
# derates interpolated linearly in slew and in the logarithm of slew.
# Run after urma nominal at tt_1p20V_27C: .venv/bin/python runs/probes/derate_slew.py WORKERS

import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urma import derate_sweep as sweep  # noqa: E402
from urma import kit, mis  # noqa: E402
from urma.cells import library_of  # noqa: E402
from urma.corners import corner  # noqa: E402

CELLS = ("sg13g2_a21oi_1", "n2_a21oi_1")


def position(axis, value, logarithm):
    """Interval and share of a value on an axis."""
    scale = math.log if logarithm else (lambda number: number)
    for index in range(len(axis) - 1):
        if axis[index] <= value <= axis[index + 1]:
            return index, (scale(value) - scale(axis[index])) / (scale(axis[index + 1]) - scale(axis[index]))
    raise ValueError(f"{value} lies off {axis}")


def main(workers: int) -> None:
    tt = corner("tt_1p20V_27C")
    work = Path(tempfile.mkdtemp(prefix="urma-derate-slew-"))
    setup, cells_dir, kit_spice, functions = mis.prepare(list(CELLS), tt, work, ROOT)
    header = kit.read_liberty_header(kit.kit_paths(liberty=tt.kit_liberty).liberty)
    references = {cell: mis.References(ROOT / "build" / "lib" / tt.name / f"urma_{library_of(cell)}_{tt.name}.lib",
                                       [cell], header.slew_derate_from_library) for cell in CELLS}
    cases = [case for cell in CELLS for case in mis.swept_cases(
        mis.plan_cell(setup, cell, functions[cell], cells_dir, kit_spice).cases, references[cell], setup.inputs[cell])]

    # both inputs together at every slew of the kit's index and the sweep's loads
    runner = sweep.TogetherRunner(setup, work / "work", workers, cells_dir, kit_spice, print)
    found = sweep.measure(runner, cases, [(slew, load) for slew in header.slew_index for load in mis.LOADS],
                          references, setup.inputs, "probe", "both inputs together")
    derates = {}
    for item in found:
        (early, _), (late, _) = item.derates()
        derates[(item.case.label, "early", item.slew, item.load)] = early
        derates[(item.case.label, "late", item.slew, item.load)] = late

    print("| Case | Slew (ns) | Load (fF) | Kind | Direct | Linear in slew | Logarithm of slew |")
    print("|---|---|---|---|---|---|---|")
    worst = {False: (0.0, ""), True: (0.0, "")}
    for case in cases:
        for kind in (sweep.checked_kind(case),):
            for slew in header.slew_index:
                if slew in mis.SLEWS:
                    continue
                for load in mis.LOADS:
                    direct = derates[(case.label, kind, slew, load)]
                    shown = {}
                    for logarithm in (False, True):
                        row, share = position(mis.SLEWS, slew, logarithm)
                        low = derates[(case.label, kind, mis.SLEWS[row], load)]
                        high = derates[(case.label, kind, mis.SLEWS[row + 1], load)]
                        shown[logarithm] = low * (1 - share) + high * share
                        if abs(shown[logarithm] - direct) > worst[logarithm][0]:
                            worst[logarithm] = (abs(shown[logarithm] - direct),
                                                f"{case.label} {kind} at {slew:g} ns and {load * 1e3:g} fF")
                    print(f"| {case.label} | {slew:g} | {load * 1e3:g} | {kind} | {direct:.3f} | {shown[False]:.3f} | "
                          f"{shown[True]:.3f} |")
    print(f"\nworst difference from the direct derate: linear in slew {worst[False][0]:.3f} ({worst[False][1]}), "
          f"logarithm of slew {worst[True][0]:.3f} ({worst[True][1]})")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 2)
