# URMA

URMA characterises the IHP SG13G2 standard cells the way a library and timing engineer would, and compares kit complex gates with NAND2-only arrangements of the same functions. Every figure comes from ngspice runs of the kit's transistor models. The results are NLDM Liberty files that OpenSTA and Yosys read, one per arrangement and corner.

## Quick start

On a fresh machine of this project's kind, from the repository root:

| What | Command |
|---|---|
| Characterise both libraries of the CI sample (the a21oi_1 pair and the base cells) at the default corner (tt_1p20V_27C) | `make run` |
| Pass the tests | `make test` |

Both commands create `.venv` with Python 3.11 and the packages of `pyproject.toml` on first use, which took 35 to 85 s in the runs below. The libraries are written to `build/lib/CORNER/urma_complex_CORNER.lib` and `build/lib/CORNER/urma_nand2_CORNER.lib`, and the run report to `build/reports/nominal_CORNER.md`. `make release` characterises all 18 cells at both corners and signs them off (see Release run).

`make run` runs one ngspice job per core. Set the count with `make run JOBS=2`. On a clean clone of commit 504a25b on all eight cores of the machine that measured it, `make run` took 4 min 11 s: 85 s to install the packages and 165 s to characterise. On two cores the characterisation is the tt_1p20V_27C half of the CI library step (see Continuous integration). The run prints a line at least every deck, and at most every 5 s, with the decks and points done of all, the time elapsed and an estimate of the time left in that round of refinement.

The flat netlists go to `build/netlists/`, and every ngspice deck runs in its own folder under `build/work/CORNER/`, with its `deck.sp`, the kit's `.spiceinit` and `ngspice.log`. Both can be deleted after a run, and `make clean` removes the whole of `build/`. To list the cells and corners that a command accepts, run `.venv/bin/urma nominal --help`.

## What you need

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread per run |
| The IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models (`cornerMOSlv.lib`), cell netlists, LEF areas, the typical Liberty header |
| Yosys and OpenSTA | mapping a small design with each library, the equivalence proof, and timing the mapped design |
| `signoff` | the project's sign-off, `signoff run signoff/urma.toml` |
| Python 3.11 with numpy, liberty-parser and pytest | the package `urma` and its tests; the studies still to be built add the packages that they import (the specification names scipy, pandas, scikit-learn and matplotlib) |

`signoff` is a tool that the project needs, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

## Cells and corners

| Kit complex cell | NAND2-only arrangement in `cells/` | Stages |
|---|---|---|
| sg13g2_a21oi_1 | n2_a21oi_1 = INV(NAND(NAND(A1,A2), INV(B1))) | 2 NAND2, 2 INV |
| sg13g2_a21oi_2 | n2_a21oi_2, as n2_a21oi_1 with two sg13g2_inv_1 in parallel at the output | 2 NAND2, 3 INV |
| sg13g2_o21ai_1 | n2_o21ai_1 = NAND(NAND(INV(A1),INV(A2)), B1) | 2 NAND2, 2 INV |
| sg13g2_a22oi_1 | n2_a22oi_1 = INV(NAND(NAND(A1,A2), NAND(B1,B2))) | 3 NAND2, 1 INV |
| sg13g2_a221oi_1 | n2_a221oi_1 = INV(NAND(INV(NAND(NAND(A1,A2),NAND(B1,B2))), INV(C1))) | 4 NAND2, 3 INV |
| sg13g2_xor2_1 | n2_xor2_1 = NAND(NAND(A,M), NAND(B,M)) with M = NAND(A,B) | 4 NAND2 |
| sg13g2_buf_1, sg13g2_inv_1, sg13g2_nand2_1 | n2_buf_1 (two sg13g2_inv_1), n2_inv_1, n2_nand2_1 | base cells that Yosys needs for mapping |

The kit cells go into urma_complex_CORNER and the arrangements into urma_nand2_CORNER. Each arrangement instantiates the kit's sg13g2_nand2_1 and sg13g2_inv_1 unchanged and keeps its kit cell's ports, in the same order, and its Liberty function. Building the flat netlists audits every device against its kit master and evaluates the arrangement's gates, from their kit Liberty functions, over every input vector. Any vector in which the arrangement differs from its kit cell's function fails the build, as does a net that two gates drive to opposite levels, a net that no gate drives, or a gate on other supplies than the cell's.

The CI sample (`make run`, `make libraries`) is the a21oi_1 pair and the base cells. `make release` characterises all 18 cells.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt_1p20V_27C | mos_tt | 1.20 V | 27 C |
| tt_1p20V_125C | mos_tt | 1.20 V | 125 C |

The thresholds, slew derate, units and index grids of both corners are read from the header of the kit's `sg13g2_stdcell_typ_1p20V_25C` Liberty. No table value of the kit is read.

## Commands

| Command | What it does |
|---|---|
| `urma nominal [--corner C ...] [--cells ...] [--jobs N]` | Flattens and audits the netlists, characterises every arc and writes the libraries and the run report |
| `urma netlists` | Flattens the arrangements into `build/netlists/`, audits every device against its kit master and checks each arrangement's logic against its kit cell over every input vector |
| `urma downstream [--corner C ...]` | Maps `yosys/design.v` with each library, proves the mapped netlist equal to the RTL, and times it in OpenSTA |
| `urma loads [--corner C ...] [--jobs N]` | Drives every input pin of the written libraries and a plain capacitor of its written value, and compares the driver's delays (the effective-load check) |
| `urma paths [--corner C ...] [--jobs N]` | Times a fixed four-stage chain per library in OpenSTA and in ngspice, and fails when the path errors by more than 10 % (the timed-path gate) |
| `urma release-report [--corner C ...] [--signoff FOLDER]` | Writes `build/reports/release_CORNER.md`: the nominal run report, and for each complex cell and table kind the entries that sign-off compared with the kit's tables, with their median and largest error, from sign-off's reference CSV |
| `make libraries`, `make downstream`, `make loads`, `make paths`, `make signoff` | The same at both corners on the CI sample, as CI runs them |
| `make release` | All 18 cells at both corners: libraries, mapping and timing, effective load, timed paths, `signoff run signoff/urma-release.toml` and the release reports |

## Errors and stops

A command checks its arguments and the tools that it runs (ngspice, and Yosys and OpenSTA for `urma downstream` and `urma paths`) before it writes any file. An unknown or repeated cell or corner, a worker count below 1, a missing tool, or a kit that cannot be read ends the command with one line on standard error and exit status 2.

Before it simulates, a run removes the libraries and reports of its own corners that an earlier run left in `build/`, so that a run which fails or is stopped leaves nothing that looks current. Every library, report and netlist is written to a temporary file beside it and then renamed, so a reader never sees half a file. On SIGINT or SIGTERM the command ends its ngspice, Yosys and OpenSTA runs, says which files it had written before the stop, and exits with 130 or 143.

The first line of each library names the command that makes it again, without the worker count or the build folder, and the commit (for example `urma nominal --corner tt_1p20V_27C` at commit 29aa2df6bce8), so two runs of the same commit write the same bytes whatever their workers and folders.

## How the tables are made

Each arc and sensitising side state is one deck in its own run folder, with the kit's `.spiceinit` beside it. The models and the circuit load once per deck, and a `.control` loop changes the load and the input ramp of each point in place with `alter`, without re-loading the circuit. The input is a straight ramp whose 20 to 80 % time equals the slew index. Each output edge is its own transient, started from the operating point of the input state before the edge. A preceding edge in the same transient leaves inner stack nodes away from their steady state, which moved one sg13g2_a21oi_1 delay by 3.8 ps (see Nominal method probes in `runs/probes/`).

The solver runs with `reltol=1e-5` and `trtol=0.5`, and the maximum time step is the largest of 5 ps, a 150th of the slew and a 400th of the settle window. The arrangements switch their output through an inverter, so their output edge stays near 20 ps at any input slew. With the default tolerances that edge missed a 2 ps-step reference by 3.3 ps, and with these settings by 0.33 ps (same probes).

The kit's seven slews and seven loads are the starting grid. Every midpoint between grid values (along each axis and at each cell centre) is simulated too. Where bilinear interpolation misses a simulated midpoint by more than half the arc limit (5 % or 2 ps), the midpoint joins that table's index values. This repeats for at most three rounds. The index values added are listed in the run report. Each side state gets its own `when` group, and the group without `when` holds the slowest state at every point.

An XOR pin is sensitised by two side states of opposite sense. On sg13g2_xor2_1 and n2_xor2_1 each `when` group carries its own sense (positive_unate with the other input low, negative_unate with it high, as the kit writes them), and the group without `when` is non_unate and holds, at every point and for each output edge, the slower of the two states. The Liberty writer refuses a sense that is not Liberty's, a `when` group that is non_unate, and a group without `when` whose sense disagrees with its `when` groups.

A point whose output is not within 1 % of its rail at the end of the transient runs again with its settle window doubled, at most three times, and fails after that. The window is 1.5 ramps plus 200 ps plus 40 kOhm times the load, which the slow tail of a three-high pFET stack outlasts: sg13g2_a221oi_1 at 125 C, 18.6 ps and 1 fF, with A1 falling, reached 1.182 V at its end. The run report lists the points that ran again.

A run simulates each distinct circuit once. Points are kept by the flat circuit (each device's model, parameters and connections, with the port order), the arc, the side state and the corner, never by the cell's name. Inner nets and devices may carry any name, so n2_inv_1 and n2_nand2_1, which flatten to exactly the devices of sg13g2_inv_1 and sg13g2_nand2_1, take their points and leakage from those cells. The run report says which cells reused which, and how many points each ran and reused.

| Liberty content | Measurement |
|---|---|
| cell_rise, cell_fall | 50 % to 50 % delay |
| rise_transition, fall_transition | 20 % to 80 % output time |
| rise_capacitance, fall_capacitance | input charge while the input ramp crosses its own 20 % and 80 % points, over that voltage step (0.6 VDD), at the first grid slew and load, largest over side states; capacitance is their mean |
| leakage_power, cell_leakage_power | power delivered by every source in each static input state (operating point), so the gate leakage that high inputs draw is counted as in the kit's tables, and the mean over the states |
| rise_power, fall_power | supply energy of the edge, less leakage, and less C times VDD squared for a rising output |

The pin capacitance is the load that a driver sees while it switches the pin. The charge that flows into the pin after the input has settled (the Miller charge of a switching output) does not slow the driver's edge, so it is left out. The libraries of earlier commits integrated the pin current over the whole transient and wrote about 3.6 to 3.75 fF on most pins. That timed a sg13g2_inv_1 driver 9 to 15 % slow, and whole chains 2.8 to 7.2 % slow in OpenSTA. Sign-off compares pin capacitance with the charge over the whole swing, so `signoff/urma.toml` declares capacitance under `differs` with the measured reason.

## Checks of the written libraries

Two checks hold the written libraries to ngspice beyond what sign-off compares. Both read the libraries in `build/lib/CORNER/` and the flat netlists in `build/netlists/`, and write a report to `build/reports/`.

The effective-load check (`urma loads`) places two equal sg13g2_inv_1 drivers on one straight input ramp. One drives an input pin of the cell with its side state held and its output loaded, and the other drives a plain capacitor of the pin's written rise_capacitance (pin rising) or fall_capacitance (pin falling). The two 50 % delays of the driver must agree within 5 % or 2 ps, whichever is larger. Every input pin and sensitising side state of every cell in the libraries is run at two driver slews (18.6 ps and 1.263 ns), two output loads (1 fF and 23.4 fF) and both edges. A pin that misses must stand on `signoff/pending` under `loads:CELL/PIN/CORNER` with its measured error, and a row for a pin that passes fails the check.

The timed-path gate (`urma paths`) times one fixed chain per library and corner in OpenSTA and simulates the same transistors in ngspice:

| Stage | Complex library | NAND2-only library | Switching pin | Side inputs |
|---|---|---|---|---|
| 1 | sg13g2_a21oi_1 | n2_a21oi_1 | A1 | A2 high, B1 low |
| 2 | sg13g2_inv_1 | n2_inv_1 | A | none |
| 3 | sg13g2_a21oi_1 | n2_a21oi_1 | B1 | A1 and A2 low |
| 4 | sg13g2_nand2_1 | n2_nand2_1 | A | B high |

The last stage drives 10 fF. The path input is a straight ramp of 18.6 ps or 1.263 ns, and each input edge is its own transient from the operating point. The worst path delay error of a library and corner must be within 10 %, the specification's bound for timed paths. This is an accuracy gate, so a miss fails CI and never stands on the pending list. The report also gives each stage's delay and slew error, because stage errors can cancel along a path.

The side inputs are constants (1'b0 and 1'b1) in the netlist that OpenSTA reads, as in a mapped design. OpenSTA then takes the delay of stage 3 from the `!A1&!A2` group of B1, the only B1 arc that the constants leave enabled. Its output slew, however, is the largest over every B1 arc, disabled or not, which is the group without `when`. On the rising output of sg13g2_a21oi_1 that slew is 38 to 54 % above ngspice (`runs/paths.md`). Holding the side inputs as ports with `set_case_analysis` keeps the same delay group, but the output slew can then come from the arcs of the held pins (A1 or A2) too. In the committed run that moved the complex path errors from -6.5 to -1.4 % (constants) to -3.4 to +0.2 % (case analysis), because the larger slews add pessimism. The libraries keep their group without `when`.

## Continuous integration

`.ci/run` installs what it needs, runs `make test`, builds both libraries of the CI sample (the a21oi_1 pair and the base cells) at both corners, maps and times a design with each, runs the effective-load check and the timed-path gate, runs `signoff run signoff/urma.toml` whole, and prints `signoff/pending`. It fails when any of these fails. The other five pairs are built in the release run, and their XOR arcs are held in CI by the unit tests of the Liberty writer and by a second simulation of one XOR point.

On a clean clone at commit cd8b28e, pinned to two cores with `taskset -c 0,1` and run with an empty HOME, with nothing else running but a one-core gauge deck now and then, `.ci/run` took 1655 s and ended in SIGNOFF PASS. Two of its steps were over their budgets, and both stand on `signoff/pending`:

| Step | Budget on 2 cores (architecture, "CI and budgets") | Seconds at cd8b28e | Seconds at d43b4da |
|---|---|---|---|
| Virtual environment and `make test` (521 tests at cd8b28e, 460 at d43b4da) | 180 | 250 | 199 |
| Libraries at both corners (6989 and 7491 points run, 2245 and 2061 reused) | 1200 | 1292 | 1174 |
| Mapping, proof and timing of four libraries | | 9 | 5 |
| Effective load of every input pin at both corners (36 decks) | 120, with the timed paths | 35 | 36 |
| Timed paths at both corners (8 decks and 8 OpenSTA runs) | | 16 | 11 |
| Sign-off | 120 | 53 | 53 |
| Total | 3180 (53 min) | 1655 | 1478 |

The run at d43b4da shared the machine with a six-worker release run on the other six cores. The machine itself ran slower at cd8b28e: the gauge, one arc deck of 16 points of sg13g2_a21oi_1 on one core (`runs/probes/alter_against_reset.py`), took 1.82 CPU seconds at 07:30 that day and 2.87 to 3.17 CPU seconds around the run at cd8b28e, and the ngspice processes of the library step used 2493 CPU seconds against 2250 at d43b4da for the same points. A run at 1bf9012 between them, on the slow machine with the older packages, took 1642 s (tests 234 s, libraries 1320 s). The libraries of the CI sample at cd8b28e are those of the release run, table for table.

Before circuits were shared and while every point re-loaded the circuit, the library step took 862 to 1827 s. At commit 0a30799 its tt_1p20V_27C half simulated 9234 points in 1724 s of job time (that report summed each job's wall seconds) and took 884 s on two workers. At commit d43b4da the same half ran 6989 points, reused 2245, used 1070 CPU seconds of the ngspice processes and took 555 s; the time of a point fell by 23 to 32 % on the cells that both runs simulated (0.199 to 0.148 s on sg13g2_a21oi_1, 0.418 to 0.323 s on n2_a21oi_1, 0.096 to 0.065 s on sg13g2_inv_1).

## Release run

`make release` characterises all 18 cells at both corners, maps and times a design with each of the four libraries, runs the effective-load check on every pin and the timed-path gate, runs `signoff run signoff/urma-release.toml` whole, and writes `build/reports/release_CORNER.md`. The configuration includes the locked `signoff/urma-release.limits.toml` and lists every cell.

At commit 504a25b, on a clean clone with all eight cores of the machine that measured it (`make release JOBS=8`), it took 53 min 28 s (3208 s) and ended in SIGNOFF PASS. The ngspice processes of its steps used 22,388 CPU seconds: 10,541 for the libraries at tt_1p20V_27C and 11,403 at tt_1p20V_125C, 432 for the effective-load check and 12 for the timed paths, as the run reports give them. The whole command, sign-off and the package install included, used 23,089 CPU seconds of user and system time (`/usr/bin/time -v`).

| Step | Wall seconds on 8 cores |
|---|---|
| Virtual environment (created on a clean clone) | 82 |
| Libraries: tt_1p20V_27C (43891 points run, 2245 reused) and tt_1p20V_125C (45999 run, 2061 reused) | 2940 |
| Mapping, proof and timing of four libraries | 7 |
| Effective load of every input pin at both corners (224 decks) | 64 |
| Timed paths at both corners | 13 |
| Sign-off | 100 |
| Release reports | 2 |

Its reports are in `runs/`: `release_tt_1p20V_27C.md` and `release_tt_1p20V_125C.md` (each complex cell's error against the kit's tables, then the nominal run: grid points added, pin capacitances, the cost and reuse of each cell, the points that ran with a longer window), `loads_tt_1p20V_27C.md` and `loads_tt_1p20V_125C.md` (effective load) and `paths.md` (timed paths).

Each complex cell against the kit's tables at tt_1p20V_27C, from sign-off's reference CSV of that run (its overall median, 4.35 %, is the figure that sign-off judges against the specification's 25 % for plain netlists):

| Cell | Entries | Median error (%) | Largest error (%) | Median of cell_rise, cell_fall, rise_transition, fall_transition (%) |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 3678 | 4.45 | 22.9 | 3.54, 5.69, 3.06, 6.10 |
| sg13g2_a21oi_2 | 3796 | 5.01 | 26.0 | 4.44, 5.85, 4.46, 6.55 |
| sg13g2_o21ai_1 | 3526 | 4.73 | 63.0 | 4.23, 5.21, 4.11, 5.69 |
| sg13g2_a22oi_1 | 7040 | 4.86 | 45.0 | 5.34, 4.63, 4.51, 5.04 |
| sg13g2_a221oi_1 | 11284 | 4.33 | 46.3 | 3.49, 4.92, 3.56, 5.34 |
| sg13g2_xor2_1 | 2421 | 1.88 | 17.3 | 1.86, 2.51, 1.05, 2.25 |
| sg13g2_buf_1 | 341 | 1.48 | 11.6 | 1.51, 1.38, 1.26, 1.68 |
| sg13g2_inv_1 | 507 | 5.30 | 22.2 | 4.35, 6.40, 4.75, 7.45 |
| sg13g2_nand2_1 | 2118 | 4.93 | 23.7 | 4.82, 4.39, 6.01, 4.58 |

n2_inv_1 and n2_nand2_1 flatten to the devices of sg13g2_inv_1 and sg13g2_nand2_1, so they reused all their points and their leakage (725 and 1520 points at tt_1p20V_27C, 625 and 1436 at tt_1p20V_125C). No other pair of cells shares a circuit. sg13g2_a221oi_1 ran 5 points at tt_1p20V_27C and 19 at tt_1p20V_125C again with a doubled window, and no point needed more. No cell was left out.

The effective-load check misses on three pins of the release, and each stands on `signoff/pending` with its error: B1 of sg13g2_a21oi_2 (+10.0 % at tt_1p20V_27C, +10.8 % at tt_1p20V_125C, 1.46 and 1.59 times the bound), B of sg13g2_xor2_1 (1.27 and 1.40 times) and B of n2_xor2_1 (1.14 and 1.26 times). In each the written capacitance loads the driver more than the pin does. The worst of them are at the fast driver slew and 1 fF, where the 2 ps floor sets the bound. B of both XOR cells takes the larger capacitance of its two side states, and the pin's output moves with the input in one state and against it in the other, so one NLDM value cannot fit both. The timed-path gate passed at both corners (worst path errors -6.51 % and -4.82 % for the complex and NAND2-only chains at tt_1p20V_27C, -5.13 % and -4.36 % at tt_1p20V_125C).

## Results

Sign-off's report.json of the release run gives the same median (4.354 %) and names the same furthest cell (sg13g2_inv_1, at 5.3 %) as the release report, which reads the entries of sign-off's reference CSV on its own.

The pin capacitances of the CI sample at tt_1p20V_27C, written and over the whole window as earlier commits wrote them. They are the same in the release run and in the CI run, and `runs/release_tt_1p20V_27C.md` gives every pin of the release:

| Cell | Pin | rise_capacitance (fF) | fall_capacitance (fF) | Whole window, rise (fF) | Whole window, fall (fF) |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | 2.608 | 2.749 | 3.565 | 3.673 |
| sg13g2_a21oi_1 | A2 | 2.851 | 2.746 | 3.512 | 3.518 |
| sg13g2_a21oi_1 | B1 | 2.810 | 2.582 | 3.750 | 3.748 |
| sg13g2_buf_1 | A | 2.068 | 2.034 | 2.798 | 2.797 |
| sg13g2_inv_1 | A | 2.827 | 2.770 | 3.750 | 3.748 |
| sg13g2_nand2_1 | A | 2.612 | 2.770 | 3.747 | 3.749 |
| sg13g2_nand2_1 | B | 2.818 | 2.710 | 3.696 | 3.597 |
| n2_a21oi_1 | A1 | 2.616 | 2.740 | 3.750 | 3.748 |
| n2_a21oi_1 | A2 | 2.835 | 2.705 | 3.691 | 3.597 |
| n2_a21oi_1 | B1 | 2.786 | 2.734 | 3.749 | 3.749 |
| n2_buf_1 | A | 2.789 | 2.741 | 3.747 | 3.748 |
| n2_inv_1 | A | 2.827 | 2.770 | 3.750 | 3.748 |
| n2_nand2_1 | A | 2.612 | 2.770 | 3.747 | 3.749 |
| n2_nand2_1 | B | 2.818 | 2.710 | 3.696 | 3.597 |

Every pin of the CI sample passes the effective-load check at both corners. The worst uses 0.78 of the bound at tt_1p20V_27C (B1 of sg13g2_a21oi_1, +1.55 ps at 18.6 ps) and 0.87 at tt_1p20V_125C (B of sg13g2_nand2_1, -5.04 ps or -4.3 % at 1.263 ns), the same figures as before the effective-load deck altered its points in place. With the whole-window capacitances of the libraries that commit 67b12aa builds, the same check at commit 1afbff7 fails every pin at both corners, by +9.3 to +15.2 % (1.4 to 3.0 times the bound).

The timed paths are within the gate at both corners. OpenSTA is 1.4 to 6.5 % fast on the complex chain and 2.5 to 4.8 % fast on the NAND2-only chain. On the libraries that commit 67b12aa builds, the same gate at commit 366f2d2 found OpenSTA 2.8 to 7.2 % slow on the complex chain and within 0.51 % on the NAND2-only chain, where stage delay errors of up to 11 % cancelled. Note that the remaining error is optimistic. The stage table of `runs/paths.md` shows where it comes from: where a stage's load is a pin whose cell switches during the edge, OpenSTA's output slew is 12 to 31 % below ngspice's (stage 2, the inverter into B1), because the Miller charge slows the tail of the edge while a lumped capacitance that matches the 50 % delay cannot. The faster input slew then makes the next stage up to 18 % fast.

In the release run, 13 delay and slew tables at tt_1p20V_27C and 9 at tt_1p20V_125C still miss a midpoint by 1.01 to 1.22 times half the arc limit after three rounds of refinement: those of sg13g2_inv_1 and n2_inv_1, B1 of sg13g2_a21oi_1 and sg13g2_a21oi_2, A2 and B1 of sg13g2_o21ai_1, and at tt_1p20V_125C also A1 of sg13g2_a21oi_1, C1 of sg13g2_a221oi_1 and B of sg13g2_xor2_1. That is within the arc limit itself, and the release reports list every table with its worst midpoint.

Sign-off compares leakage and energy only roughly and does not compare capacitance, so the project holds them tighter itself. `tests/test_nominal_deck.py` compares one point of the sg13g2_a21oi_1 arc deck (A1 falling, 174 ps, 12.2 fF), run second in its deck after the load and ramp were altered, with a plain single-edge deck over a longer window. Delay and slew agree within 0.06 ps, the rise energy within 0.005 % and the fall capacitance within 0.02 % (the test allows 0.5 ps, 2 % and 1 %). It compares one point of both XOR arcs of sg13g2_xor2_1 (A switching, 174 ps, 23.4 fF) with four plain copies of the cell, one edge each: every delay and slew of both senses agrees within 0.04 ps (262.04 against 262.04 ps for the X rise with B low, 195.86 against 195.86 ps for the X fall with B high). A second plain deck with a 0.2 ps step gives the written A1 rise capacitance by hand (2.6065 fF against 2.6077 fF, within the test's 1 %), while its whole-window charge gives 3.588 fF. `tests/test_loads.py` compares the check's delay into a plain 2.6 fF capacitor with a plain deck (24.22 ps against 24.21 ps, within 0.5 ps). These figures are what `pytest -s tests/test_nominal_deck.py tests/test_loads.py` printed at commit 504a25b. Leakage agrees with the all-sources figure that sign-off prints for every state checked.

All packages that the specification names are served by PyPI. `pyproject.toml` installs only those that the package imports: numpy, and liberty-parser, which provides the module `liberty` and is pinned to 0.0.29 because the kit reader uses its lexer and its exception classes.

## Open items

`signoff/pending` lists every part of the specification that is not built yet: the comparison table, the error histograms, multiple-input switching, variability, transient faults, three of the four faults, and the next release. It also lists the three pins of the release run that miss the effective-load check, at both corners, and the two CI steps that ran over their budgets in the last measurement (tests and libraries). All six cell pairs are characterised and signed off in the release run.
