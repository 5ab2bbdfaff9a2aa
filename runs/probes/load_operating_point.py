"""Effective-load operating point probe"""

# Renders the effective-load deck of every pin state of the 18 cells at both corners, at every point of
# the check, in three forms: as committed (noopiter), without noopiter, and without noopiter but with the
# starting guess .nodeset v(PIN)=0 that the deck carried at commit f02697b. Runs each and counts the decks
# whose ngspice output has a line that the project's runner refuses, and the largest difference of a delay
# into the pin from the committed form where both ran clean.
# Run with the project's venv: .venv/bin/python runs/probes/load_operating_point.py WORKERS

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urma import arcs, kit, loads, netlist  # noqa: E402
from urma.cells import LIBRARIES, kit_cell  # noqa: E402
from urma.corners import CORNERS  # noqa: E402
from urma.spice import TROUBLE, VALUE_LINE  # noqa: E402

FORMS = ("committed", "without noopiter", "without noopiter, guess on the pin")


def form(text: str, name: str, pin: str) -> str:
    if name == "committed":
        return text
    text = text.replace("trtol=0.5 noopiter", "trtol=0.5")
    if name.endswith("guess on the pin"):
        text = text.replace("\nxdut ", f"\n.nodeset v({pin})=0\nxdut ", 1)
    return text


def run(folder: Path) -> tuple[int, dict[str, float]]:
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"))
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if TROUBLE.search(line) and not VALUE_LINE.match(line)]
    values = {name: float(value) for name, value in re.findall(r"^(pin_\d+) = (\S+)", done.stdout, re.M)}
    return (len(trouble) or done.returncode != 0), values


def main(workers: int) -> None:
    work = Path(tempfile.mkdtemp(prefix="urma-operating-point-"))
    cells = [cell for members in LIBRARIES.values() for cell in members]
    decks = []
    for corner in CORNERS.values():
        paths = kit.kit_paths(liberty=corner.kit_liberty)
        header = kit.read_liberty_header(paths.liberty)
        views = kit.read_cell_views(paths.liberty, paths.spice, sorted({kit_cell(cell) for cell in cells}))
        built = netlist.build_netlists(cells, ROOT / "cells", paths.spice, work / "netlists")
        for cell in cells:
            view = views[kit_cell(cell)]
            ports = tuple(netlist.read_subckts(built[cell])[cell].ports)
            for pin, found in arcs.arcs_of(view.function, view.inputs, view.output).items():
                for arc in found:
                    case = loads.PinCase(cell, pin, arc, view.function, view.output, ports, built[cell])
                    text = loads.deck(case, loads.pin_points(header), header, corner, built[loads.DRIVER])
                    for index, name in enumerate(FORMS):
                        folder = work / f"{index}" / f"{corner.name}.{case.label}"
                        folder.mkdir(parents=True)
                        shutil.copyfile(paths.spiceinit, folder / ".spiceinit")
                        (folder / "deck.sp").write_text(form(text, name, pin))
                        decks.append((name, folder))

    print(f"{len(decks)} decks on {workers} workers in {work}", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(decks, pool.map(lambda item: run(item[1]), decks)))

    committed = {folder.name: values for (name, folder), (bad, values) in results.items()
                 if name == "committed" and not bad}
    print("| Form | Decks | Decks with a refused line | Largest delay difference from the committed form (ps) |")
    print("|---|---|---|---|")
    for name in FORMS:
        mine = [(folder, bad, values) for (form_name, folder), (bad, values) in results.items() if form_name == name]
        differences = [abs(value - committed[folder.name][key]) for folder, bad, values in mine
                       if not bad and folder.name in committed for key, value in values.items()]
        print(f"| {name} | {len(mine)} | {sum(1 for _, bad, _ in mine if bad)} "
              f"| {max(differences) * 1e12:.3f} |")
        for folder, bad, _ in mine:
            if bad:
                print(f"  refused: {folder.name}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 2)
