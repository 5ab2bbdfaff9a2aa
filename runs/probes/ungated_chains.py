"""Timed paths on chains that the gate does not time"""

# Times chains that differ from the gate's in their fan-out, its loads and the stages, with the machinery of
# urma paths, and prints the worst path error of each chain, library and corner. Nothing here gates.
# Run after urma nominal at both corners: .venv/bin/python runs/probes/ungated_chains.py [BUILD] [WORKERS]

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from urma import paths  # noqa: E402
from urma.paths import Chain, Stage  # noqa: E402

CORNERS = ("tt_1p20V_27C", "tt_1p20V_125C")


def ungated(cells, header):
    """Chains of one library: the fan-out chain with heavier fan-out loads and with fewer fan-out pins, and a
    chain of other stages with two inverters on each inner net."""
    grid = [value * header.cap_scale / paths.PF for value in header.load_index]
    gate = paths.fan_out(cells, grid[0], grid[:2])
    inverter = Stage(cells.inverter, "A")
    other = Chain("other stages", (
        Stage(cells.inverter, "A"),
        Stage(cells.a21oi, "A1", (("A2", True), ("B1", False))),
        Stage(cells.nand2, "A", (("B", True),)),
        Stage(cells.a21oi, "B1", (("A1", False), ("A2", False))),
        Stage(cells.buffer, "A", output="X"),
    ), (grid[0], grid[1]), fanout=2, fanout_cell=inverter, fanout_load=grid[0])
    return (
        Chain("fan-out loads 4 fF", gate.stages, gate.loads, gate.fanout, gate.fanout_cell, 0.004, gate.driver),
        Chain("two fan-out pins", gate.stages, gate.loads, 1, gate.fanout_cell, gate.fanout_load, gate.driver),
        other,
    )


def main() -> None:
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build"
    workers = int(sys.argv[2]) if len(sys.argv) > 2 else 2
    paths.library_chains = ungated
    for name in CORNERS:
        run = paths.run_paths(name, build, workers, progress=lambda text: print(text, flush=True))
        for library, chain, worst in run.worst_by_chain():
            count = len(paths.by_chain(run.cases[library])[chain])
            print(f"{library} {chain} at {name}: worst path error {worst.path_error_pct:+.2f} % "
                  f"({worst.label}), {count} cases", flush=True)


if __name__ == "__main__":
    main()
