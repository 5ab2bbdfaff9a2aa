# URMA

URMA characterises the IHP SG13G2 standard cells the way a library and timing engineer would, and compares kit complex gates with NAND2-only arrangements of the same functions. Every figure comes from ngspice runs of the kit's transistor models. The results are NLDM Liberty files that OpenSTA and Yosys read, one per arrangement and corner.

## Quick start

On a fresh machine of this project's kind, from the repository root:

| What | Command |
|---|---|
| Characterise both libraries at the default corner (tt_1p20V_27C) | `make run` |
| Pass the tests | `make test` |

Both commands create `.venv` with Python 3.11 and the packages of `pyproject.toml` on first use. The libraries are written to `build/lib/CORNER/urma_complex_CORNER.lib` and `build/lib/CORNER/urma_nand2_CORNER.lib`, and the run report to `build/reports/nominal_CORNER.md`.

## What you need

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread per run |
| The IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models (`cornerMOSlv.lib`), cell netlists, LEF areas, the typical Liberty header |
| Yosys and OpenSTA | mapping a small design with each library, the equivalence proof, and timing the mapped design |
| `signoff` | the project's sign-off, `signoff run signoff/urma.toml` |
| Python 3.11 with numpy, scipy, pandas, scikit-learn, matplotlib, liberty-parser and pytest | the package `urma` and its tests |

`signoff` is a tool that the project needs, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

## Cells and corners

| Library | Cells |
|---|---|
| urma_complex_CORNER | sg13g2_a21oi_1, sg13g2_buf_1, sg13g2_inv_1, sg13g2_nand2_1 (kit netlists) |
| urma_nand2_CORNER | n2_a21oi_1, n2_buf_1, n2_inv_1, n2_nand2_1 (arrangements of sg13g2_nand2_1 and sg13g2_inv_1 in `cells/`) |

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt_1p20V_27C | mos_tt | 1.20 V | 27 C |
| tt_1p20V_125C | mos_tt | 1.20 V | 125 C |

The thresholds, slew derate, units and index grids of both corners are read from the header of the kit's `sg13g2_stdcell_typ_1p20V_25C` Liberty. No table value of the kit is read.

## Commands

| Command | What it does |
|---|---|
| `urma nominal [--corner C ...] [--cells ...] [--jobs N]` | Flattens and audits the netlists, characterises every arc and writes the libraries and the run report |
| `urma netlists` | Flattens the arrangements into `build/netlists/` and audits every device against its kit master |
| `urma downstream [--corner C ...]` | Maps `yosys/design.v` with each library, proves the mapped netlist equal to the RTL, and times it in OpenSTA |
| `make libraries`, `make downstream`, `make signoff` | The same at both corners, as CI runs them |

## How the tables are made

Each arc and sensitising side state is one deck in its own run folder, with the kit's `.spiceinit` beside it. The models load once per deck, and a `.control` loop steps the slew and load with `alterparam` and `reset`. The input is a straight ramp whose 20 to 80 % time equals the slew index. Each output edge is its own transient, started from the operating point of the input state before the edge. A preceding edge in the same transient leaves inner stack nodes away from their steady state, which moved one sg13g2_a21oi_1 delay by 3.8 ps (see Nominal method probes in `runs/probes/`).

The solver runs with `reltol=1e-5` and `trtol=0.5`, and the maximum time step is the largest of 5 ps, a 150th of the slew and a 400th of the settle window. The arrangements switch their output through an inverter, so their output edge stays near 20 ps at any input slew. With the default tolerances that edge missed a 2 ps-step reference by 3.3 ps, and with these settings by 0.33 ps (same probes).

The kit's seven slews and seven loads are the starting grid. Every midpoint between grid values (along each axis and at each cell centre) is simulated too. Where bilinear interpolation misses a simulated midpoint by more than half the arc limit (5 % or 2 ps), the midpoint joins that table's index values. This repeats for at most three rounds. The index values added are listed in the run report. Each side state gets its own `when` group, and the group without `when` holds the slowest state at every point.

| Liberty content | Measurement |
|---|---|
| cell_rise, cell_fall | 50 % to 50 % delay |
| rise_transition, fall_transition | 20 % to 80 % output time |
| rise_capacitance, fall_capacitance | input charge over the swing at the first grid slew and load, largest over side states |
| leakage_power, cell_leakage_power | power delivered by every source in each static input state (operating point), so the gate leakage that high inputs draw is counted as in the kit's tables, and the mean over the states |
| rise_power, fall_power | supply energy of the edge, less leakage, and less C times VDD squared for a rising output |

## Continuous integration

`.ci/run` installs what it needs, runs `make test`, builds both libraries at both corners, maps and times a design with each, runs `signoff run signoff/urma.toml` whole, and prints `signoff/pending`. It fails when sign-off fails.

On a clean clone at commit 819be31, pinned to two cores with `taskset -c 0,1` and run with an empty HOME, `.ci/run` took 1967 s and ended in SIGNOFF PASS.

| Step | Seconds on 2 cores |
|---|---|
| Virtual environment and `make test` | 102 |
| Libraries at tt_1p20V_27C (9234 points, 1766 CPU seconds) | 901 |
| Libraries at tt_1p20V_125C (9552 points, 1811 CPU seconds) | 925 |
| Mapping, proof and timing of four libraries | 4 |
| Sign-off | 34 |

## Results

The run reports of the committed libraries are `runs/nominal_tt_1p20V_27C.md` and `runs/nominal_tt_1p20V_125C.md`, made at commit 15cde6d. On those libraries `signoff run signoff/urma.toml` gave SIGNOFF PASS, and its report.json gives a kit median error of 4.37 % for the complex cells at tt_1p20V_27C, against the specification's 25 % for plain netlists.

Sixteen delay and slew tables still miss a midpoint by 1.01 to 1.22 times half the arc limit after three rounds of refinement: those of sg13g2_inv_1 and n2_inv_1, and the A1 and B1 delays of sg13g2_a21oi_1. That is within the arc limit itself, and the run reports list every table with its worst midpoint.

Sign-off compares capacitance, leakage and energy only roughly, so the project holds them tighter itself. `tests/test_nominal_deck.py` compares one point of the sg13g2_a21oi_1 arc deck (A1 falling, 174 ps, 12.2 fF) with a plain single-edge deck over a longer window. Delay and slew agree within 0.06 ps, the rise energy within 0.005 % and the fall capacitance within 0.01 % (the test allows 0.5 ps, 2 % and 1 %). Leakage agrees with the all-sources figure that sign-off prints for every state checked.

All packages that the specification names are served by PyPI. liberty-parser provides the module `liberty`.

## Open items

`signoff/pending` lists every part of the specification that is not built yet: the other four cell pairs, the comparison table, multiple-input switching, variability, transient faults, three of the four faults, and the next release.
