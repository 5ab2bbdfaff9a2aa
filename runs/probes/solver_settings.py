"""Solver settings probe"""

# Renders the project's arc deck for sg13g2_a21oi_1 and n2_a21oi_1 (pin B1, A1 and A2 low)
# at seven grid points, swaps only the .options line and the maximum step, and prints the
# worst delay and slew difference of each setting against a 2 ps maximum step.
# Run with the project's venv: .venv/bin/python runs/probes/solver_settings.py

import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urma import arcs, kit, netlist  # noqa: E402
from urma.corners import corner  # noqa: E402
from urma.nominal import ArcCase, Characteriser  # noqa: E402
from urma.spice import Job, run  # noqa: E402

POINTS = [(0.0186, 0.001), (0.0186, 0.3), (0.3294, 0.0066), (1.263, 0.001),
          (2.5074, 0.001), (2.5074, 0.0234), (2.5074, 0.3)]
SETTINGS = {
    "reference": ("reltol=1e-4 trtol=1", "fixed"),
    "default tolerances": ("reltol=1e-4", "project"),
    "reltol=1e-5 trtol=1": ("reltol=1e-5 trtol=1", "project"),
    "reltol=1e-5 trtol=0.5": ("reltol=1e-5 trtol=0.5", "project"),
}


def deck_for(characteriser, case, options, step):
    text = characteriser._deck(case, POINTS)
    text = re.sub(r"^\.options .*$", f".options {options}", text, flags=re.MULTILINE)
    if step == "fixed":
        text = re.sub(r"^tran \S+ (\S+) 0 \S+$", r"tran 2e-12 \1 0 2e-12", text, flags=re.MULTILINE)
    return text


def measure(characteriser, case, options, step, folder):
    expect = [f"{name}_{index}" for index in range(len(POINTS)) for name in ("d1", "s1", "d2", "s2")]
    job = run(Job("probe", deck_for(characteriser, case, options, step), folder, expect, characteriser.spiceinit))
    return {name: value * 1e12 for name, value in job.result.items() if name[:2] in ("d1", "s1", "d2", "s2")}, job.seconds


def main():
    paths = kit.kit_paths()
    header = kit.read_liberty_header(paths.liberty)
    view = kit.read_cell_views(paths.liberty, paths.spice, ["sg13g2_a21oi_1"])["sg13g2_a21oi_1"]
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        netlists = netlist.build_netlists(["sg13g2_a21oi_1", "n2_a21oi_1"], ROOT / "cells", paths.spice, scratch)
        characteriser = Characteriser(corner("tt_1p20V_27C"), header, paths.spiceinit, scratch, 1)
        print("| Cell | Setting | Seconds | Worst difference (ps) | Worst share of the arc limit |")
        print("|---|---|---|---|---|")
        for cell in ("sg13g2_a21oi_1", "n2_a21oi_1"):
            cell_view = kit.CellView(cell, view.inputs, view.output, view.function)
            arc = arcs.arcs_of(view.function, view.inputs, view.output)["B1"][0]
            case = ArcCase(cell, cell_view, arc, netlists[cell])
            results = {name: measure(characteriser, case, *setting, scratch / f"{cell}.{index}")
                       for index, (name, setting) in enumerate(SETTINGS.items())}
            reference, _ = results["reference"]
            for name, (values, seconds) in results.items():
                if name == "reference":
                    continue
                differences = [abs(values[key] - reference[key]) for key in reference]
                shares = [abs(values[key] - reference[key]) / max(0.05 * abs(reference[key]), 2.0) for key in reference]
                print(f"| {cell} | {name} | {seconds:.1f} | {max(differences):.3f} | {max(shares):.3f} |")


if __name__ == "__main__":
    main()
