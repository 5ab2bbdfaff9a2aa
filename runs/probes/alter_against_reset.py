"""Circuit re-load probe"""

# Runs one arc deck of a cell (the first arc of its first pin, 16 grid points: every other kit slew
# and load) twice on one core: with the project's templates, which alter the load and the input
# ramp in place, and with the templates of commit 37c8521, which set parameters with alterparam and
# re-load the circuit with reset before each transient. Prints the CPU seconds of each ngspice run
# and the largest delay or slew difference between the two.
# Run with the project's venv, one cell a run: .venv/bin/python runs/probes/alter_against_reset.py CELL

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urma import arcs, kit, netlist, spice  # noqa: E402
from urma.cells import kit_cell  # noqa: E402
from urma.corners import corner  # noqa: E402
from urma.nominal import ArcCase, Characteriser, point_key  # noqa: E402

OLD = "37c8521"


def main(cell: str) -> None:
    work = Path(tempfile.mkdtemp(prefix="urma-reload-"))
    old = work / "old_decks"
    old.mkdir()
    for name in ("arc.sp", "arc_point.sp"):
        text = subprocess.run(["git", "show", f"{OLD}:decks/{name}"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout
        # the old deck took the ramp's share of the swing from the caller; the kit's thresholds make it 0.6
        (old / name).write_text(text.replace("${ramp_share}", "0.6"))

    paths = kit.kit_paths()
    header = kit.read_liberty_header(paths.liberty)
    base = kit.read_cell_views(paths.liberty, paths.spice, [kit_cell(cell)])[kit_cell(cell)]
    view = kit.CellView(cell, base.inputs, base.output, base.function)
    flat = netlist.build_netlists([cell], ROOT / "cells", paths.spice, work / "netlists")[cell]
    case = ArcCase(cell, view, arcs.arcs_of(view.function, view.inputs, view.output)[view.inputs[0]][0], flat)
    points = [(slew, load) for slew in header.slew_index[::2] for load in header.load_index[::2]]

    runs = {}
    for name, decks in (("alter", spice.DECKS), ("reset", old)):
        spice.DECKS = decks
        characteriser = Characteriser(corner("tt_1p20V_27C"), header, paths.spiceinit, work / name, 1,
                                      progress=lambda text: None)
        characteriser.simulate({case: points})
        runs[name] = characteriser
        print(f"{cell} {name}: {len(points)} points, {characteriser.cpu_seconds:.2f} CPU s, "
              f"{1000 * characteriser.cpu_seconds / len(points):.1f} ms a point")

    key = runs["alter"].case_key(case)
    worst = max(abs(getattr(runs["alter"].store[key][point_key(*point)], quantity)[edge]
                    - getattr(runs["reset"].store[key][point_key(*point)], quantity)[edge]) * 1e3
                for point in points for quantity in ("delay", "transition") for edge in ("rise", "fall"))
    print(f"{cell}: largest delay or slew difference {worst:.4f} ps")


if __name__ == "__main__":
    main(sys.argv[1])
