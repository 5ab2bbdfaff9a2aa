# URMA

URMA characterises the IHP SG13G2 standard cells the way a library and timing engineer would, and compares kit complex gates with NAND2-only arrangements of the same functions. Every figure comes from ngspice runs of the kit's transistor models. The results are NLDM Liberty files that OpenSTA and Yosys read, one per arrangement and corner.

## Quick start

On a fresh machine of this project's kind, from the repository root:

| What | Command |
|---|---|
| Characterise both libraries of the CI sample (the a21oi_1 pair and the base cells) at the default corner (tt_1p20V_27C) | `make run` |
| Pass the tests | `make test` |

Both commands create `.venv` with Python 3.11 and the packages of `pyproject.toml` on first use, which took 26 s on a clean clone of commit 12ed1df pinned to two cores. The `urma` command is installed in that environment and not on your PATH, so once either command has made it, you run `.venv/bin/urma nominal`, `.venv/bin/python -m urma.mis --check` and `.venv/bin/pytest` from the repository root. The rest of this guide writes `urma`, `python` and `pytest` for those three. The libraries are written to `build/lib/CORNER/urma_complex_CORNER.lib` and `build/lib/CORNER/urma_nand2_CORNER.lib`, and the run report to `build/reports/nominal_CORNER.md`. `make release` characterises all 18 cells at both corners and signs them off (see Release run).

`make run` runs one ngspice job per core that the process may use. Set the count with `make run JOBS=2`. On a clean clone of commit de586f8 with all eight cores of the machine that measured it, `make run` took 3 min 18 s, the package install included. On two cores a user measured 7 min 37 s at commit aac87b5. On two cores the characterisation is the tt_1p20V_27C half of the CI library step (see Continuous integration). The run also writes `build/reports/loads_CORNER.md`, the fitted pin capacitances and their check.

Each round of decks, such as one refinement round of the tables, starts with a line that gives its points, decks and workers. After that the run prints a progress line when a deck finishes and at least 5 s have passed since the previous line, and always when the round's last deck finishes. Lines therefore come 5 s apart or more, usually with several decks between them, and a deck that runs long holds the next line back until it ends. Each line gives the decks and points done of all, the time elapsed and an estimate of the time left. The estimate covers only the refinement round in progress, which the line names (round 1 of at most 4), because a later round adds the points where the tables need them.

The flat netlists go to `build/netlists/`, and every ngspice deck runs in its own folder under `build/work/CORNER/` (the effective-load decks under `build/work/loads/`), with its `deck.sp`, the kit's `.spiceinit` and `ngspice.log`. Both can be deleted after a run, and `make clean` removes the whole of `build/`. To list the cells and corners that a command accepts, run `.venv/bin/urma nominal --help`.

## Documents

This guide cites the project's documents by these titles:

| Cited as | Title |
|---|---|
| the specification | *Specification*, the user's specification of the project |
| the architecture | *URMA architecture* |
| the reference study | *Impact of Process Variability and Transient Faults on Different Transistor Arrangements*, which the architecture names as the reference study |
| the design review | *Design review*, in `doc/design_review.rst`, cited by the Id of a row of its table |

## What you need

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread per run |
| The IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models (`cornerMOSlv.lib`), cell netlists, LEF areas, the typical Liberty header |
| Yosys and OpenSTA | mapping a small design with each library, the equivalence proof, timing the mapped design, and the timed paths and derates |
| `signoff` | the project's sign-off, `signoff run signoff/urma.toml` |
| Python 3.11 with numpy, liberty-parser, matplotlib, scikit-learn, threadpoolctl and pytest | the package `urma` and its tests; the studies still to be built add the packages that they import |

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
| `urma nominal [--corner C ...] [--cells ...] [--jobs N]` | Flattens and audits the netlists, characterises every arc, fits and checks every pin capacitance, and writes the libraries, the run report and the effective-load report |
| `urma netlists` | Flattens the arrangements into `build/netlists/`, audits every device against its kit master and checks each arrangement's logic against its kit cell over every input vector |
| `urma downstream [--corner C ...]` | Maps `yosys/design.v` with each library, proves the mapped netlist equal to the RTL, and times it in OpenSTA |
| `urma paths [--corner C ...] [--jobs N]` | Times four fixed chains per library in OpenSTA and in ngspice (the timed-path gate), leaves out of the library of its corner the cell whose stage carries a path error past its chain's bound, and fails when such a cell lacks its pending row or a row stands for a cell that is not left out |
| `urma paths-kit [--jobs N]` | Times the kit's own typical library on the gate's chains of one-pin nets and on the derate path check's circuits, against ngspice on the kit's plain netlists and on the netlists in `build/extracted/`, and writes `build/reports/paths_kit.md` (see Timed paths) |
| `urma release-report [--corner C ...] [--signoff FOLDER]` | Writes `build/reports/release_CORNER.md`: the nominal run report, and for each complex cell and table kind the entries that sign-off compared with the kit's tables, with their median and largest error, from sign-off's reference CSV, split by whether the kit's table holds the same side state as the project's entry |
| `urma compare [--corner C ...] [--pairs P ...] [--out FILE] [--jobs N]` | Measures every arc of each pair in the fixture of the reference study (*Impact of Process Variability and Transient Faults on Different Transistor Arrangements*) at both temperatures (unless corners are named), prints the worst delay, worst output slew, mean and largest power of both arrangements with the NAND2-only arrangement's increase, and writes the report with every arc to `build/reports/comparison.md` |
| `urma histograms [--signoff FOLDER]` | Reads a sign-off run's report and reference tables and writes the error per arc class to `build/reports/histograms.md` and one histogram per class and source to `build/histograms/` |
| `make libraries`, `make paths`, `make downstream`, `make signoff` | The same at both corners on the CI sample, as CI runs them, in that order, since `make paths` may leave cells out of the libraries that the later steps read |
| `urma mis [--corner C ...] [--pairs P ...] [--jobs N]` | Sweeps the skew between every pair of inputs that share a series stack, fits each curve, checks the fits at skews that they never saw and the far ends against the library, finds the XOR glitch windows, and writes `build/reports/mis_CORNER.md` and `build/mis/CORNER/fits.json` |
| `urma derate [--corner C ...] [--pairs P ...] [--jobs N]` | Writes the derates of multiple-input switching from the fits of `urma mis` (`build/sdc/mis_LIBRARY_CORNER.sdc` and `build/sdc/mis_factors_LIBRARY_CORNER.tcl`), times the path check in OpenSTA against ngspice, and writes `build/reports/mis_derates.md` |
| `python -m urma.mis --check [--cells ...] [--corner C] [--build FOLDER] [--jobs N]` | Checks every skew deck of the cells (default the a21oi_1 pair at tt_1p20V_27C) against the flat netlist's stack order, and the far ends at the first load (see Checking the skew decks); the `mis_stack_swap` fault of sign-off runs it |
| `urma vth [--corner C ...] [--cells ...] [--jobs N]` | Extracts the threshold of every transistor geometry of the cells by linear extrapolation at maximum transconductance, and writes `build/vth/CORNER.json` and `build/reports/vth.md` |
| `urma variability [--corner C ...] [--pairs P ...] [--cells ...] [--samples N] [--every-arc] [--seeds CELL ...] [--publish FOLDER] [--jobs N]` | Measures each arrangement in the comparison's fixture under Monte Carlo threshold shifts, checks the plain sigma against the reported one and the two seeds against each other, and writes `build/reports/variability.md`, the shifts to `build/variability/CORNER/` and the histograms to `build/variability/histograms/` |
| `python -m urma.variability --check [--cells ...] [--corner C] [--build FOLDER]` | Draws 100 samples of the first seed and holds each device's sample sigma within 25 % of 1 % of its threshold; the `sigma_as_variance` fault of sign-off runs it |
| `make vth`, `make variability`, `make variability-report` | The thresholds at both corners; the CI sample of variability; the report run of all six pairs at both temperatures (see Threshold variability) |
| `make compare`, `make mis`, `make derate`, `make histograms` | The comparison of the a21oi_1 pair at both temperatures, its multiple-input switching and derates at tt_1p20V_27C, and the histograms of the output of `make signoff`, as CI runs them |
| `make paths-kit` | `signoff extract signoff/urma-release.toml`, which writes the netlists of the kit's layouts to `build/extracted/`, then `urma paths-kit` |
| `make release` | All 18 cells at both corners: libraries with their effective-load check, timed paths, the kit's library on the same kind of path, mapping and timing, the comparison, the multiple-input switching and derates of all six pairs, `signoff run signoff/urma-release.toml`, the histograms and the release reports |

Every `urma` command takes `--build FOLDER`, which it reads and writes in place of `build/`. The files that a command reads or writes by default follow that folder, so with `--build FOLDER` the report of `urma compare` goes to `FOLDER/reports/comparison.md`, `urma histograms` reads `FOLDER/signoff/urma` and `urma release-report` reads `FOLDER/signoff/urma-release`. Give `--out` or `--signoff` to use other places. A report file that you give with `--out` must lie in a folder that exists and that you can write in.

## Checking the skew decks

`python -m urma.mis --check` checks that every skew deck of a cell drives the pin that the flat netlist puts at the top of the stack, and runs the far-skew check at the first load. It reads the single-input arcs from the libraries that `urma nominal` and `urma paths` write, so make them first (`make libraries paths` makes those of the CI sample at both corners). Sign-off's fault run calls it with its defaults, and looks for the line of n2_a21oi_1, because the timed-path gate leaves sg13g2_a21oi_1 out of the libraries of the CI sample.

| Option | What it sets | Default |
|---|---|---|
| `--check` | Runs the check. The command does nothing else, so the option is required | |
| `--cells CELL ...` | The cells to check, from the cells of the project's libraries (`--help` lists them) | `sg13g2_a21oi_1 n2_a21oi_1` |
| `--corner CORNER` | The corner, tt_1p20V_27C or tt_1p20V_125C | tt_1p20V_27C |
| `--build FOLDER` | The build folder whose `lib/CORNER/` holds the libraries. The decks run under `FOLDER/check/` | `build` |
| `--jobs N` | ngspice runs at once | 2 |

The command prints one line a cell on standard output:

| Line | Meaning |
|---|---|
| `skew decks of CELL: PASSED (stack order of N decks; of K far ends C confirmed, U undecided, M misses on the pending list)` | Every deck drives the right pin, no curve is swapped, and each far end that misses stands on `signoff/pending` (the verdicts are under Multiple-input switching) |
| `skew decks of CELL: FAILED (REASON)` | A deck drives the wrong pin, a curve's two far ends both point to the other pin (a swap), a far end misses without its pending row, or the cell's library is missing or cannot be read |
| `skew decks of CELL: not checked, REASON` | The library leaves the cell out, and `signoff/pending` lists it |
| `skew decks of CELL: no skew case, ...` | Switching both inputs of each pair never moves the output, as on the XOR cells |

When a library is missing, the cell's line says FAILED, and a line on standard error names the library and the `urma nominal` command that makes it.

| Exit status | When |
|---|---|
| 0 | Every cell passed, was left out with its pending row, or has no skew case |
| 1 | A cell failed |
| 2 | An unknown or repeated cell, an unknown corner, a worker count below 1, a build folder that cannot be used, no ngspice on PATH, a `PDK_ROOT` that is unset or empty, a kit that cannot be read, or an error that stops the check. One line on standard error says which, and an argument is refused before anything runs |
| 130, 143 | Stopped by SIGINT or SIGTERM. The ngspice runs are ended, and one line on standard error says so |

## Errors and stops

A command checks its arguments and the tools that it runs (ngspice for `urma nominal`, `urma paths` and `urma compare`, and Yosys and OpenSTA for `urma downstream` and `urma paths`) before it writes any file. An unknown or repeated cell or corner, a worker count below 1, a build folder that is a file or that this user cannot write in (or, when it does not exist yet, the nearest folder above it), an `--out` file whose folder is missing or closed to you, a missing tool, a `PDK_ROOT` that is unset or empty, or a kit that cannot be read ends the command with one line on standard error and exit status 2. `python -m urma.mis --check` makes the same checks. Before they simulate, `urma paths`, `urma mis` and `urma derate` look for the library of every corner that they run, and `urma derate` reads the `fits.json` of every corner. A missing library ends the command with one line that names the file and the `urma nominal` command that makes it, and a missing or garbled `fits.json` with one line that names it. A garbled line in `cells/` is named by its file and line number, with what is wrong with it (for example a net where the subckt name belongs). The worker count defaults to the cores that the process may use, so a run under `taskset -c 0,1` starts two workers.

Yosys writes a command history file on every run, so each Yosys run of `urma downstream` gets a home folder of its own in its run folder, and `make signoff`, `make release` and CI point `XDG_STATE_HOME` into `build/state` for the Yosys runs of sign-off. Your own HOME is left untouched.

Before it simulates, a run removes the libraries and reports of its own corners that an earlier run left in `build/`, and `urma mis` also removes their `fits.json`, so that a run which fails or is stopped leaves nothing that looks current. Every library, report and netlist is written to a temporary file beside it and then renamed, so a reader never sees half a file. A write that fails names the file that was being written, not its temporary file. On SIGINT or SIGTERM the command ends its ngspice, Yosys and OpenSTA runs, names the libraries, reports, `fits.json` files and SDC files that it had written before the stop, and exits with 130 or 143.

The first line of each library names the command that makes it again, without the worker count or the build folder, and the commit (for example `urma nominal --corner tt_1p20V_27C` at commit 29aa2df6bce8), so two runs of the same commit write the same bytes whatever their workers and folders.

## How the tables are made

Each arc and sensitising side state is one deck in its own run folder, with the kit's `.spiceinit` beside it. The models and the circuit load once per deck, and a `.control` loop changes the load and the input ramp of each point in place with `alter`, without re-loading the circuit. The input is a straight ramp whose 20 to 80 % time equals the slew index. Each output edge is its own transient, started from the operating point of the input state before the edge. A preceding edge in the same transient leaves inner stack nodes away from their steady state, which moved one sg13g2_a21oi_1 delay by 3.8 ps (see Nominal method probes in `runs/probes/`).

The solver runs with `reltol=1e-5` and `trtol=0.5`, and the maximum time step is the largest of 5 ps, a 150th of the slew and a 400th of the settle window. The arrangements switch their output through an inverter, so their output edge stays near 20 ps at any input slew. With the default tolerances that edge missed a 2 ps-step reference by 3.3 ps, and with these settings by 0.33 ps (same probes).

The kit's seven slews and seven loads are the starting grid. Every midpoint between grid values (along each axis and at each cell centre) is simulated too. Where bilinear interpolation misses a simulated midpoint by more than half the arc limit (5 % or 2 ps), the midpoint joins that table's index values. This repeats for at most three rounds. The index values added are listed in the run report. Each side state gets its own `when` group, and the group without `when` holds the slowest state at every point.

An XOR pin is sensitised by two side states of opposite sense. On sg13g2_xor2_1 and n2_xor2_1 each `when` group carries its own sense (positive_unate with the other input low, negative_unate with it high, as the kit writes them), and the group without `when` is non_unate and holds, at every point and for each output edge, the slower of the two states. The Liberty writer refuses a sense that is not Liberty's, a `when` group that is non_unate, and a group without `when` whose sense disagrees with its `when` groups.

A point whose output is not within 1 % of its rail at the end of the transient runs again with its settle window doubled, at most three times, and fails after that. The window is 1.5 ramps plus 200 ps plus 40 kOhm times the load, which the slow tail of a three-high pFET stack outlasts. Row R20 of the design review (`doc/design_review.rst`) records sg13g2_a221oi_1 at 125 C, 18.6 ps and 1 fF, with A1 falling, at 1.182 V at the end of its window, from a nominal run made before commit 657f6e0 whose command and commit were not recorded. The run report lists the points that ran again.

A run simulates each distinct circuit once. Points are kept by the flat circuit (each device's model, parameters and connections, with the port order), the arc, the side state and the corner, never by the cell's name. Inner nets and devices may carry any name, so n2_inv_1 and n2_nand2_1, which flatten to exactly the devices of sg13g2_inv_1 and sg13g2_nand2_1, take their points and leakage from those cells. The run report says which cells reused which, and how many points each ran and reused.

| Liberty content | Measurement |
|---|---|
| cell_rise, cell_fall | 50 % to 50 % delay |
| rise_transition, fall_transition | 20 % to 80 % output time |
| rise_capacitance, fall_capacitance | fitted to a sg13g2_inv_1 driver's delay into the pin (see Pin capacitance); capacitance is their mean |
| rise_capacitance_range, fall_capacitance_range | from the least capacitance on the driver's delay to a late end fitted to the delay through the pin's cell on a net of four pins (see Pin capacitance) |
| leakage_power, cell_leakage_power | power delivered by every source in each static input state (operating point), so the gate leakage that high inputs draw is counted as in the kit's tables, and the mean over the states |
| rise_power, fall_power | supply energy of the edge, less leakage, and less C times VDD squared for a rising output |

## Pin capacitance

The pin capacitance is the load that a switching pin puts on its driver. A sg13g2_inv_1 driver with a straight input ramp drives the input pin of one copy of the cell, and of four copies, with the pin's side state held. The first copy carries the point's load and the others 1 fF, the library's min_capacitance, as on a net of four input pins. Each point gives two delays: the driver's 50 % delay into the pin, and the delay through the cell, from the driver's input to the first copy's output. The same driver into plain capacitors gives the first, and the timer's view of the second is the driver's delay and 20 to 80 % slew into the copies' capacitance followed by the cell's delay under a straight ramp of that slew, which each cell is simulated for.

The two delays call for different capacitors. The Miller charge of the cells on the net, which flows while their outputs switch, slows the tail of the driver's edge. The driver's 50 % delay barely sees it, but the next cell's delay does, and a ramp of the same 20 to 80 % time leaves it out. The capacitor that gives the delay through the cell is therefore larger than the one that gives the driver's delay, and it spreads with the net: on sg13g2_inv_1 A rising at tt_1p20V_27C it runs from 2.766 fF (one pin at a 1.263 ns driver slew into 23.4 fF) to 4.239 fF (four pins at 18.6 ps), against 2.765 fF fitted to the driver's delay (`runs/loads_tt_1p20V_27C.md` of the release run at commit 813e1a2). No single value holds the delay through the cell within 5 % or 2 ps over that span.

| Liberty attribute | How it is made |
|---|---|
| rise_capacitance (pin rising), fall_capacitance (pin falling) | The capacitor whose worst error in the driver's delay over the pin's side states, the driver slews 18.6 ps and 1.263 ns and the loads 1 and 23.4 fF, as a share of the 5 % or 2 ps bound at each point, is least (a minimax fit) |
| capacitance | The mean of the two |
| Early end of rise_capacitance_range and fall_capacitance_range | The least capacitor that gives the driver's delay into the pin, over the side states, the driver slews 18.6 ps and 2.51 ns and the loads 1 and 300 fF |
| Late end of the ranges | The capacitor whose worst error in the delay through the cell over the side states and the driver slews 18.6 ps and 1.263 ns, on the heaviest net of the fit (four copies, 23.4 fF on the first), as a share of the 5 % or 2 ps bound, is least, or the largest capacitor of the driver's delay over the early end's points where that is larger |

OpenSTA takes the largest value of a range for late analysis and the least for early analysis, for the driver's delay and slew alike, and the rise_capacitance and fall_capacitance that Yosys reads lie between them. The late end follows one rule: it is the largest load that the pin puts on its driver over the fit's own nets, taken on the heaviest of them (four pins, 23.4 fF), where the Miller charge of the cells on the net slows the driver's edge most, and never below any capacitor of the driver's own delay. Every lighter net, of fewer pins or smaller loads, is therefore timed slow in late analysis, which is the safe side, and no timed path enters the fit. On a net of one pin that slow error can pass 10 % of a path, as it does for the kit's own library (see Timed paths). The early end is the least load on the driver's delay, so an early path is timed fast.

The driver into plain capacitors is simulated from 0.2 to 12 fF in steps of 0.1 fF and from 12.25 to 40 fF in steps of 0.25 fF, and each cell under 16 straight ramps from 3 ps to 1 ns of 20 to 80 % time, both interpolated linearly in the fit. A fit that ends at the edge of what they cover fails the run. The check below drives the written values and the ramps of the slews that they give, so it does not rest on the interpolation.

The effective-load check has three parts, all run by `urma nominal` before it writes a library:

| Part | Points | Pass condition |
|---|---|---|
| Own points | Driver slews 18.6 ps and 1.263 ns, loads 1 and 23.4 fF, one copy, every side state, both edges | The driver into a plain capacitor of the written value agrees with the driver into the pin within 5 % or 2 ps, whichever is larger |
| Unseen points | Driver slews 96.6 ps and 640.8 ps, loads 3.8 and 64.8 fF, one copy, every side state, both edges (neither the fit nor the range sees them) | The driver's delay into the pin lies between its delays into plain capacitors of the range's two ends, or outside them by no more than 5 % or 2 ps of the nearer end |
| Delay through the cell | The points of both parts above with one and with four copies, every side state, both edges | On the heaviest net of each part (four copies with 23.4 fF, and four copies with 64.8 fF, which the fit never saw) the delay as the timer takes it with the late end agrees with the delay through the cell within 5 % or 2 ps. On every other net it is not below the delay through the cell by more than 5 % or 2 ps |

The plain capacitors and ramps of the check are simulated at the written values, rounded as the library prints them, and the library read back must hold exactly those values. A cell with any pin that misses a part is left out of that corner's library and reports. It stays in every sign-off configuration, because a configuration's cells are judged at every corner. The run prints the two rows that the pending list then needs, `NAME:liberty:CELL/CORNER/present` for each sign-off configuration that lists the cell and `loads:CELL/PIN/CORNER` with the measured error. `urma nominal` fails when a pin misses without its `loads:` row, or when a row stands for a pin that passes, and sign-off fails a cell left out without its `present` row. Leaving out is a step of the run, so a later run in which the pin passes writes the cell again. A pin state whose circuit, arc and side state another cell has (n2_inv_1 and n2_nand2_1) takes that cell's runs. The effective-load report (`build/reports/loads_CORNER.md`) gives each pin's values, the worst point of each part, and the span of the capacitor that gives the delay through the cell at one point alone.

Sign-off compares pin capacitance with the charge over the whole swing, which adds the Miller charge that flows after the input has settled. Both configurations declare capacitance under `differs` with that reason, and the effective-load check is the project's own test of it.

## Timed paths

The timed-path gate (`urma paths`) reads the libraries in `build/lib/CORNER/` and the flat netlists in `build/netlists/`, times four fixed chains per library and corner in OpenSTA, and simulates the same transistors in ngspice. Side inputs are constants (1'b0 and 1'b1) in the netlist that OpenSTA reads, as in a mapped design, and are tied to the rails in ngspice.

| Stage | Four-stage chain, complex library | Switching pin | Side inputs | Fan-out chain, complex library | Switching pin | Side inputs |
|---|---|---|---|---|---|---|
| 1 | sg13g2_a21oi_1 | A1 | A2 high, B1 low | sg13g2_a21oi_1 | A2 | A1 high, B1 low |
| 2 | sg13g2_inv_1 | A | none | sg13g2_nand2_1 | A | B high |
| 3 | sg13g2_a21oi_1 | B1 | A1 and A2 low | sg13g2_a21oi_1 | A1 | A2 high, B1 low |
| 4 | sg13g2_nand2_1 | A | B high | sg13g2_inv_1 | A | none |
| 5 | | | | sg13g2_a21oi_1 | B1 | A1 and A2 low |

The two-stage chain is sg13g2_a21oi_1, switching B1 with A1 low and A2 high (its series pFETs pull up), into sg13g2_inv_1. The slow-input chain is sg13g2_nand2_1, switching A with B high, into sg13g2_inv_1.

| | Four-stage chain | Fan-out chain | Two-stage chain | Slow-input chain |
|---|---|---|---|---|
| Path input | a straight ramp into the port | a straight ramp through sg13g2_buf_1 into the port (`set_driving_cell` in OpenSTA), timed from the port net | a straight ramp into the port | a straight ramp into the port |
| Input ramps (20 to 80 %) | 18.6 ps and 1.263 ns | 18.6 ps and 1.263 ns | 18.6 ps and 1.263 ns | 1.263 ns and 2.5074 ns, the grid's two slowest |
| Each net between stages | the next stage's pin | the next stage's pin and three sg13g2_inv_1, each with 1 fF on its output (four input pins) | the next stage's pin | the next stage's pin |
| End load | 10 fF | 1 fF and 23.4 fF, each its own case | 1 fF and 10 fF, each its own case | 1, 10 and 23.4 fF, each its own case |
| Bound | 20 % | 10 % | 20 % | 20 % |

The NAND2-only library runs the same chains with its n2_ cells (n2_buf_1 and n2_inv_1 included). Both input edges are timed, and each case is its own transient from the operating point. OpenSTA times the late path (`-path_delay max`), so it takes the late end of every pin's capacitance range.

The bound for timed paths in the project's *Specification* is 10 %, and a wider bound needs a measured reason and is one figure for a class of paths, at most twice that. The class here is the paths on which every net between two cells drives one input pin and nothing else: the four-stage, two-stage and slow-input chains, and every circuit of the derate path check (see Derates of multiple-input switching). Their bound is 20 %. The reason is that the kit's own library misses 10 % on that class. `urma paths-kit` (`make paths-kit`) times the kit's typical library, which the kit ships at 25 C alone (`sg13g2_stdcell_typ_1p20V_25C`), on the gate's chains of the class with the gate's own ramps, loads and side inputs, in OpenSTA against ngspice at typical, 1.2 V and 25 C, once on the kit's plain netlists and once on the netlists that `signoff extract` writes from the kit's layouts (`build/extracted/`). Against its layouts it misses 10 % on 6 of 24 cases, by up to +16.15 % (the two-stage chain, 18.6 ps rising into 1 fF), and against the plain netlists on 10 of 24, by up to -15.74 % (the slow-input chain, 2.5074 ns falling into 1 fF). On the derate path check's circuits of the studied kit cells, in every side state of their pairs and with no derate (a factor of 1, as the kit ships none), it misses 10 % on most late and early circuits, by up to +57.23 % late and +159.87 % early against the plain netlists and +49.99 % and +155.65 % against the layouts (`runs/paths_kit.md`, from the release run at commit 7c3c5a7). Every path outside the class, the fan-out chain here, keeps 10 %.

The gate holds every case of every chain of a library and corner within its chain's bound. This is an accuracy gate, and it never stands on the pending list. Where a case misses, the stage whose delay error adds most to the path's error carries it, and `urma paths` leaves that stage's cell out of the library of its corner. It writes the library again without the cell, with a comment that names it, and keeps the library as `urma nominal` wrote it in `build/paths/CORNER/characterised/`, which it times the chains with, so a later run times them the same way. The run prints the rows that the pending list then needs, `paths:CELL/CORNER` with the measured error and `NAME:liberty:CELL/CORNER/present` for each sign-off configuration that lists the cell. It fails when a cell left out lacks its `paths:` row or a row stands for a cell that it does not leave out, and sign-off fails a cell left out without its `present` row. The steps that read the libraries (mapping, multiple-input switching, derates, sign-off) therefore run after it. A chain whose cell `urma nominal` left out of a library cannot be timed there and fails. The report (`build/reports/paths.md`) also gives each stage's delay and slew error, because stage errors can cancel along a path.

OpenSTA takes the delay of stage 3 of the four-stage chain from the `!A1&!A2` group of B1, the only B1 arc that the constants leave enabled. Its output slew, however, is the largest over every B1 arc, disabled or not, which is the group without `when`. Holding the side inputs as ports with `set_case_analysis` keeps the same delay group, but the output slew can then come from the arcs of the held pins (A1 or A2) too, and the report gives both for that chain. The libraries keep their group without `when`.

## Nominal comparison

`urma compare` places each gate in the fixture of section 5.1 of the reference study (*Impact of Process Variability and Transient Faults on Different Transistor Arrangements*). Every input is driven through two sg13g2_inv_1 in series from a source that ramps from rail to rail in 50 ps, the output drives four sg13g2_inv_1 in parallel, and the toggling input runs at 500 MHz. The gate has a supply source of its own, so its power is never mixed with the fixture's, which draws several times as much (the design review (`doc/design_review.rst`), row R12). The deck template is `decks/fixture.sp`, and `urma/fixture.py` renders the gate, its drivers and its load for every study that uses the fixture.

Each arc of the Liberty function (input pin and sensitising side state) is measured, and both arrangements of a pair get the same list. One deck holds every arc of one cell at one corner, and each arc is its own transient of three and a half periods, started from the operating point of its state with the pin low:

| Figure | Measurement |
|---|---|
| Delay | from the gate's own input pin at 50 % to its output at 50 %, for both output edges, in the third period |
| Output slew | from 20 to 80 % of VDD, both edges, in the third period |
| Power | the gate's supply energy over periods 2 and 3, divided by their length, with the pin toggling and the side state held |
| Settling | each delay of the third period must match that of the second within 0.1 ps |
| Levels | the output must sit within 1 % of VDD of the rail that the arc's sense gives before each input edge, so a side state that does not let the pin move the output fails |

The largest time step is 5 ps with the nominal method's solver tolerances. With a tenth of it, no delay of the a21oi_1 pair at 27 C moved by more than 0.11 ps, no slew by more than 0.07 ps and no power by more than 0.012 %, for six to seven times the CPU time (`runs/probes/compare_step.py` at 12ed1df). Per pair and temperature the report gives the worst delay with the arc and output edge that set it, the worst output slew, the mean and the largest power over the arcs, for both arrangements, and the percentage increase of the NAND2-only arrangement over the complex gate. A complex figure that is zero or missing fails the run rather than print a percentage. The last section lists every arc.

## Threshold variability

`urma variability` measures each arrangement in the fixture of the nominal comparison, on the same arcs, with an independent Gaussian threshold shift on every transistor of the gate under test. The fixture's inverters are never shifted. Each transistor's gate sits behind a DC source named after its device (`vgo_xn0` for XN0), which lowers an nFET's internal gate by the shift and raises a pFET's. `urma/fixture.py` writes that netlist beside the plain one, so the variability decks are the comparison's decks with the sources added. With every source at 0 V the A2 arc of sg13g2_a21oi_1 at 27 C gives the comparison's delays within 0.002 ps and its power within 0.001 %, but its output rise slew 0.026 ps away, past the 0.01 ps of the test, which stays in as a listed miss (`tests:variability:zero_sources` on `signoff/pending`).

The sigma of each shift is 1 % of the device's own threshold at the corner (3 % at three sigma, section 5.2 of the reference study). `urma vth` extracts it for every geometry (model, w, l, ng) of the cells from a DC sweep in `decks/vth.sp`, with 50 mV on the drain and 5 mV gate steps, as the gate voltage where the tangent at maximum transconductance meets zero current, less half the drain voltage. For the kit's 0.74/0.13 nFET that is 0.5512 V at 27 C and 0.4795 V at 125 C, and 0.4679 and 0.3926 V for the 1.12/0.13 pFET. The PSP model's own `vth` (0.4588 V for the nFET at 27 C) is printed beside it for information only, because it is defined differently (the design review (`doc/design_review.rst`), row R9). Run `urma vth` at the corners that you want before `urma variability`, which refuses to start without the thresholds.

Shifts are drawn with NumPy's PCG64 from two fixed seeds, one stream per gate, corner and seed, and written with their sample index to `build/variability/CORNER/CELL.seedSEED.csv`. A run of N samples is the first N samples of its stream, so the main run is the start of the first seed, and the 100 samples of CI are the first half of its first 200-sample seed. A deck runs ten samples one after another, changing every source in place with `alter`, and destroys the plots after each arc, so its memory does not grow with the samples (row R10). Every deck sets one thread in its `.control` block.

| Figure | What the report gives, per arrangement, corner and run |
|---|---|
| Each arc | mean and sigma of the delay of both output edges, with the nominal delay from the same deck with every source at 0 V |
| Worst arc | the arc and output edge with the largest mean delay, its mean, sigma and sigma/mean, and the device whose shift moves it most |
| Largest delay | the largest delay of each sample over the measured arcs, its mean and sigma |
| Power | the gate's own supply power averaged over the measured arcs, its mean and sigma |

The reported sigma is a regression estimate: the delay is regressed on the drawn shifts, and sigma squared is the sum of the squared slopes times the known shift variances, plus the residual variance. The plain sample sigma is printed beside it with its standard error, and it must lie within three standard errors, which holds only while the delay is linear in the shifts. The two seeds of 200 samples must agree on the reported sigma of the worst arc within 15 % of the smaller one, and their plain sigmas are printed with their difference. Either miss makes the command exit with 1 and print a `FAILED` line, and the two-seed gate is an accuracy gate of the specification, so it never stands on `signoff/pending`.

`--samples` sets the main run. Without `--every-arc` the main run and the seeds measure only the arcs whose nominal delay lies within 5 % of the worst arc's, because with a threshold sigma of 1 % no arc moves by more than about 1.2 % of its delay a sigma (the every-arc run of CI), so an arc 5 % below the worst lies about four of its own sigmas below it. The report names the arcs kept. Histograms of the worst arc's delay and of each sample's largest delay go to `build/variability/histograms/` as PNG, and `--publish runs` copies the report and every histogram under 100 kB into `runs/`.

`make variability` is the CI sample: `urma vth` at both corners, then the two seeds of sg13g2_a21oi_1 at tt_1p20V_27C, of which the first 50 samples measure every arc and the rest the arcs within 5 % of the worst. The specification's CI sample of 100 samples of the a21oi_1 pair on every arc does not fit the 11 minutes of its budget, because a transient of the fixture costs 1.6 to 2.0 CPU seconds (row R42), so it stands on `signoff/pending` as `ci:variability_sample`. `make variability-report` runs 2000 samples and both seeds of all six pairs at both temperatures. That is about 174,000 transients, near 90 CPU hours (row R42), so it is its own target and not part of `make release`.

## Error histograms

`urma histograms` reads `report.json` of a sign-off run and, for each corner that sign-off compared with the kit, its `models/reference.CORNER.csv`. An arc class is a table kind (cell_rise, cell_fall, rise_transition, fall_transition) and the timing sense of the arc's group in our library. There are two sources of error. Against the kit, an entry's error is (ours - kit's) / kit's at the same index. Against sign-off's own ngspice runs (the `table_ps` and `ngspice_ps` of the arcs items, on grid points and between them), it is (table - slowest side state) / slowest side state, because a table must hold the slowest state that its `when` allows. Each class gets a histogram of the signed error per corner and source (`build/histograms/CORNER_SOURCE_TABLE_SENSE.png`, fixed bins of ±5 % for ngspice and ±50 % for the kit), and a table gives the count, the median, the 90th percentile and the largest of the error's magnitude per class. A report without its arcs or reference section, a missing reference table of a compared corner, an item or row that cannot be read, or an arc that no library holds fails the command. `urma release-report` puts the same table into each release report.

## Multiple-input switching

`urma mis` sweeps the skew between two inputs that share a series stack and measures how far switching them together moves the delay and the output slew away from the single-input arcs of the library. Two inputs share a stack when one chain of same-type transistors between the output and a rail holds a device of each, or, in an arrangement, when their paths meet at the two inputs of one NAND2 (`urma/stacks.py`). The input whose device has a diffusion on the output side of the chain, or whose path reaches the nFET of the meeting NAND2 that has a diffusion on its output, is the top of the pair. Drain and source are told apart by net, never by their order on the device line, because extracted netlists often write the top device with its source on the output (`X1 net1 A1 Y VSS` in the extracted sg13g2_a21oi_1, the design review (`doc/design_review.rst`), row R29). A pair is kept when switching both inputs the same way moves the output. It is swept where each input alone would not move the output (series) or where either would (parallel), in the side state whose slower single-input arc is slowest at 329.4 ps and 3.8 fF. XOR pairs never move the output when both switch, so they get a glitch study instead (the design review (`doc/design_review.rst`), row R3).

| Item | Value |
|---|---|
| Slews and loads | 18.6 ps, 329.4 ps and 2.5074 ns, each with 1, 3.8 and 23.4 fF (the design review (`doc/design_review.rst`), row R17) |
| Skew | time from the top input's 50 % point to the bottom input's, both ramps with the same slew; positive when the top input arrives first |
| Range | minus to plus three times the slew plus the longer single-input delay of the library |
| Samples | 25 a curve, uniform in the square root of the skew so they pack near zero, or 33 where the range holds more than four input ramps (18.6 ps) |
| Delay | from the input that completes the switching to the output at 50 %: the later input on a series edge, the earlier on a parallel one (the design review (`doc/design_review.rst`), row R1) |
| Output slew | 20 to 80 % of VDD |
| Fit | one Gaussian-process regression per curve and quantity (scikit-learn, Matern kernel with nu 2.5, `random_state` 0) against the square root of the skew, or one per piece where the curve steps (see below) |

Each curve is one deck of `decks/skew.sp`, which loads the models once and runs a `.control` loop over the skews with `alterparam` and `reset`. Every transient starts from the operating point of the state before both edges, the earlier ramp starts at 50 ps, and the transient stops once the later ramp has ended and the longer single-input delay of the library plus four of its output slews has passed. The output must then lie within 1 % of VDD of its rail, and the measured skew within 0.05 ps of the one asked for. A measurement that fails fails the run. The maximum step and the solver tolerances are those of the nominal method. The fits run on a pool of processes, each held to one thread.

A 20 to 80 % slew can step or spike where the input that completes the switching hands the output edge to another path (n2_o21ai_1 with A2 and B1 falling at 2.51 ns and 1 fF drops from 95.4 to 47.6 ps within 0.05 ps at a skew of 189.4 ps in the report run at bd70fab). A single regression then takes a length scale below the sample pitch and rings on the flat tails far from the step (the design review (`doc/design_review.rst`), row R40). Such a curve is fitted in pieces. Two searches find the steps: after the first fit, among the samples of each piece whose length scale is below the pitch of the first samples, and after the refinement rounds, among every simulated skew of a quantity that still misses. Each takes the intervals between neighbouring skews across which the value jumps by more than 5 % or 2 ps and by at least half the largest such jump. Each interval is bisected in ngspice, one transient a step, keeping the half across which the value changes more, down to the deck's skew tolerance of 0.05 ps. An interval that still holds a quarter of its first jump after four halvings is a step, where a straight stretch holds a sixteenth. The curve is then split at the last bracket and each piece gets its own regression with the same kernel and seed, and elsewhere the bisection's skews join the samples. A piece of fewer than three samples gets three skews spread within it. Each search runs for at most two rounds, and the unseen skews are taken within each piece, never across a split. The report gives every split with its skew and height, and every interval that bisection found continuous.

Three checks guard the sweeps:

| Check | Pass condition | On a miss |
|---|---|---|
| Unseen skews | at one skew between each pair of neighbouring samples and at the fit's own worst skew of delay and of slew, the fit lies within 5 % or 2 ps of a direct ngspice run, whichever is larger. A skew that misses joins the samples, the curve is fitted again, and the skews beside it and the new worst skews are simulated, for at most three rounds; the final fit is then judged at every simulated skew that it never saw | the curve is left out of `fits.json` and of the reported ratios, and its cell must stand on `signoff/pending` as `mis:unseen:CELL/CORNER` with its measured error; the run fails on a miss without a row and on a row without a miss |
| Stack order | every rendered deck drives, from the source named `v_top`, the pin that the flat netlist puts at the top of the stack (the design review (`doc/design_review.rst`), rows R15, R16 and R29) | the run stops before any deck runs |
| Far skews | at 1 fF and both ends of the range, each delay and slew end is held against the library's `when` group of the pin that then completes the switching (its own arc) and the other pin's. An end within 10 % of its own arc and more than 10 % from the other's is confirmed, and an end within 10 % of both is undecided, since the two pins cannot be told apart there (the design review (`doc/design_review.rst`), row R27). Any other end is a miss. A curve both of whose ends lie within 10 % of the other pin's arc and more than 10 % from their own is a swap (the design review (`doc/design_review.rst`), row R28) | a miss puts the cell on `signoff/pending` as `mis:far:CELL/CORNER` with its ends, and the run fails on a miss without a row and on a row without a miss; a swap fails the run whatever the list holds |

A ratio in the report is the fitted delay over the library's delay of the completing input alone, in the side state that then holds, found on 800 skews of the fit. For each arc the report gives the least and the greatest ratio over the nine slews and loads, with the skew, slew and load where each holds. For an XOR pair, the report gives the window of skews around zero within which the output's furthest excursion stays short of VDD/2, for each of the four ways that the two inputs can switch, found on the same skews and then narrowed in two rounds of seven skews. A window that is closed at zero skew, or that reaches past the range, is a result of the study.

The samples, splits and single-input references of every curve that passed are written to `build/mis/CORNER/fits.json`, from which the fits are made again with the same settings, and every deck runs in its own folder under `build/mis/CORNER/work/`. The same file holds, for each curve whose delay fit passed, the least early and the greatest late derate over every skew, which the derate report sets beside its factors (see Derates of multiple-input switching). A cell that the library leaves out at a corner is not swept there, and it must stand on `signoff/pending` as `mis:CELL/CORNER`.

## Derates of multiple-input switching

`urma derate` writes `set_timing_derate` factors that OpenSTA applies for two inputs switching together, and times paths with them against ngspice. It reads `build/mis/CORNER/fits.json`, the libraries in `build/lib/CORNER/` and the flat netlists in `build/netlists/`, so run `urma nominal` and `urma mis` at the same corner first. It takes the same swept cases as `urma mis` (each pair and input edge in the side state whose slower single-input arc is slowest at 329.4 ps and 3.8 fF) and refuses a `fits.json` that holds other cases.

OpenSTA applies one cell-delay derate to every arc of an instance that has the same input edge, and takes the earlier (early analysis) or the later (late analysis) of the arrivals through a pair's two pins. Both inputs of each case are therefore switched together in a deck of their own (`decks/together.sp`, one transient a load, each from its operating point), and the case's early derate is that joint delay over the faster pin's library delay in the side state that holds, and its late derate over the slower pin's timing group without `when`. These are the delays that OpenSTA takes: with the pair's other pin switching, no `when` of a pin is known to hold, so late analysis takes the group without `when`, which holds the pin's slowest state (the design review (`doc/design_review.rst`), rows R33 and R36).

| Item | How it is made |
|---|---|
| Grid | every slew of the kit's index (18.6 ps to 2.51 ns) and the loads 1, 3.8, 23.4, 64.8 and 300 fF, which reach the library's largest load |
| Input edge | from the sense of each pin's arc in the written library: an output rise of a negative-unate arc is `-fall` (the design review (`doc/design_review.rst`), row R14). A sense that disagrees with the edge that the sweep drove fails the run |
| Per-cell file | `build/sdc/mis_LIBRARY_CORNER.sdc`: one `-early` and one `-late` factor per cell and input edge on `get_lib_cells`, the least early and the greatest late derate over the cell's cases at 329.4 ps and 3.8 fF, with the case that sets it in a comment |
| Per-instance derates | `sta/mis_derate.tcl` reads each instance's input slews, output load and constant pins from OpenSTA. It takes the cases whose two pins are both signals and whose side state no constant pin contradicts, interpolates their tables in `build/sdc/mis_factors_LIBRARY_CORNER.tcl` at the pins' slews and the load, linearly in slew and in the logarithm of load (the design review (`doc/design_review.rst`), rows R17 and R34), and writes the least early and the greatest late derate over them. An instance where no pair can switch together gets no derate |
| Limits | 0 <= early <= 1 <= late <= 2. Inputs can also arrive far apart, when the single-input delay holds, so no factor may time a single input faster (late) or slower (early) than the library (the design review (`doc/design_review.rst`), row R11). OpenSTA warns on a derate above 2, so a larger late derate is held at 2 and its comment says so (the design review (`doc/design_review.rst`), row R35). Both writers refuse a factor outside these limits. Past the grid's ends the tables hold their edge values |

To derate your own netlist, read the library, the netlist and your constraints in OpenSTA, then source the derate tables and the procedures, write the per-instance file and read it:

```tcl
source build/sdc/mis_factors_complex_tt_1p20V_27C.tcl
source sta/mis_derate.tcl
urma_mis_write_instance_derates build/sdc/my_design_instances.sdc
read_sdc build/sdc/my_design_instances.sdc
```

The derates follow the slews that OpenSTA computes at the time of the call, so write the file again after a change of constraints. Each line's comment gives the derate before it was held and the slews and load used.

The derate of both inputs together is not a bound over every skew. At some skews a pair switches earlier (or later) than the derated earlier (or later) arrival, and the report sets, beside each factor of the per-cell file, the least early and the greatest late derate that would hold at every skew of the sweep, from the fits of `urma mis`.

### Checks

At the middle of every cell of the grid (halfway in slew and in the logarithm of load) both inputs of each case switch together again, and the case's own derate, interpolated as OpenSTA's instances take it, times its base delay is compared with that joint delay against 5 % or 2 ps, whichever is larger. Early derates are compared where both inputs speed the cell up and late ones where they slow it down. This is measured and listed, not gated, because the project's *Specification* sets its bound for the derates on the timed path below: a cell that misses stands on `signoff/pending` as `mis:between:CELL/CORNER` with its worst points, and keeps its derates. A cell that the path check leaves out of the derate files is judged between grid points all the same.

For the path check each swept case gives three circuits: the pair of the first cell on one path input, and each of its pins alone with the other held at the level of the library's single-input arc by a port of its own, so that OpenSTA takes the pair as one that could switch together. The first cell drives a sg13g2_inv_1 (n2_inv_1 in the NAND2-only library), so the first cell sees an inverter's input load (the design review (`doc/design_review.rst`), row R17), and the inverter drives 1 fF (the grid's least load) and 10 fF, each load a circuit of its own. OpenSTA times every circuit with the per-instance derates, with the per-cell file and with no derate, at input slews of 18.6 ps and 1.263 ns, and ngspice simulates the same transistors, every circuit of a library, slew and end load in one transient. Errors are OpenSTA less ngspice over ngspice, on the whole path.

Every net of a circuit drives one input pin, so its paths take the bound of that class of timed paths, 20 %, whose measured reason Timed paths gives.

| Circuit | Compared | Gate |
|---|---|---|
| A pair whose joint switching speeds the cell up (parallel) | least arrival | within 20 % with the per-instance derates, unless ngspice times the first stage below zero, which no early factor of zero or more reaches; such a case is listed and not gated |
| A pair whose joint switching slows the cell down (series) | greatest arrival | within 20 % with the per-instance derates |
| One pin alone | greatest arrival | not faster than ngspice by more than 20 % with either file, which shows that a late factor of 1 or more keeps setup timing safe |

This is an accuracy gate. A cell that misses it is left out of both written files and must stand on `signoff/pending` as `mis:derate:CELL/CORNER` with its measured error. The run fails on a miss of either kind without its row and on a row without its miss. The per-cell file's misses of 20 % on the same paths are listed in the report as measured misses, not gated. OpenSTA reads every file that the run writes (the per-cell file, the derate tables and each per-instance file) with no error or warning, or the run fails. The report goes to `build/reports/mis_derates.md`.

## Continuous integration

`.ci/run` installs what it needs, runs `make test`, builds both libraries of the CI sample (the a21oi_1 pair and the base cells) at both corners with their effective-load check, runs the timed-path gate, maps and times a design with each, compares the a21oi_1 pair in the fixture of the reference study (*Impact of Process Variability and Transient Faults on Different Transistor Arrangements*) at both temperatures, sweeps the multiple-input switching of the a21oi_1 pair at tt_1p20V_27C and writes its derates with their path check, extracts the thresholds and runs the CI sample of threshold variability (`make variability`), runs `signoff run signoff/urma.toml` whole, writes the error histograms from its output, and prints `signoff/pending`. It fails when any of these fails. The other five pairs are built and compared in the release run, and their XOR arcs are held in CI by the unit tests of the Liberty writer and by a second simulation of one XOR point.

On a clean clone, pinned to two cores with `taskset -c 0,1` and run with an empty HOME, `.ci/run` took the times below. It ended in SIGNOFF PASS up to a6eb4c8, in SIGNOFF OPEN at 9edfa51, which exits 0, and in SIGNOFF PASS at 6ce9ff5.
- The runs at 0c09566, e1bccc4, f08188b, b7166de, a6eb4c8, 9edfa51 and 6ce9ff5 had the machine to itself. The one at 7cb0f6e ran beside the six-worker report run of multiple-input switching.
- The machine's speed moved between runs. The same 6069 transients of multiple-input switching used 1087 and 1068 CPU seconds of ngspice at e1bccc4 and f08188b, 735 at 7cb0f6e, 839 at b7166de and 381 at a6eb4c8.
- At 6ce9ff5 the tests step was over its budget (193 s against 180 s) and stands on `signoff/pending` as `ci:budget_tests`; the library step ran the same points in 581 s against 525 s at 9edfa51, so the machine was about a tenth slower. At 9edfa51 every step was within its budget. At a6eb4c8 the tests step was over its budget (220 s against 180 s).
- At 9edfa51 the timed-path gate left sg13g2_a21oi_1 out of the CI sample's libraries, so the multiple-input switching and derates of that run swept n2_a21oi_1 alone, and sign-off ended in SIGNOFF OPEN on the `present` rows of that cell.
- The budgets are those of the *URMA architecture*, section "CI and budgets". Its total of 55 minutes holds 12 minutes for the transient-fault, extracted and second-kit steps, which are not built yet.

| Step | Budget on 2 cores (s) | Seconds at 0c09566 | Seconds at 7cb0f6e | Seconds at e1bccc4 | Seconds at f08188b | Seconds at b7166de | Seconds at a6eb4c8 | Seconds at 9edfa51 | Seconds at 6ce9ff5 |
|---|---|---|---|---|---|---|---|---|---|
| Virtual environment and `make test` | 180 | 197 (646 tests, 164 of pytest) | 223 (783 tests, 185 of pytest) | 271 (909 tests, 231 of pytest) | 394 (1006 tests, 345 of pytest) | 236 (1126 tests, 209 of pytest) | 220 (1158 tests, 197 of pytest) | 172 (1181 tests, 157 of pytest) | 193 (1204 tests, 177 of pytest) |
| Libraries at both corners (6989 and 7491 points run, 2245 and 2061 reused) with the effective load of every input pin (at a6eb4c8 3436 and 3420 points in 70 decks a corner, 65 and 58 s) | 1080, with the effective load | 1109 | 976 | 1464 | 1553 | 1018 | 640 | 525 | 581 |
| Mapping, proof and timing of four libraries | 60, with the timed paths | 3 | 3 | 5 | 5 | 3 | 4 | 3 | 4 |
| Timed paths at both corners (8 decks and 8 OpenSTA runs; from a6eb4c8 on, 16 decks and 12 OpenSTA runs; at 9edfa51, with the two-stage chain, 24 decks and 16 OpenSTA runs; from 6ce9ff5 on, with the slow-input chain, 32 decks and 20 OpenSTA runs) | within the 60 above | 7 | 10 | 11 | 11 | 9 | 18 | 15 | 20 |
| Comparison of the a21oi_1 pair at both temperatures (4 decks, 20 arcs) | 60 | 22 | 21 | 29 | 30 | 17 | 10 | 9 | 10 |
| Multiple-input switching of the a21oi_1 pair at tt_1p20V_27C (216 decks, 6069 transients, 216 fits; at 9edfa51 n2_a21oi_1 alone, 108 decks and 3037 transients; at 6ce9ff5 the pair again) | 420, with the derates and the path check | | 406 | 605 | 597 | 472 | 214 | 118 | 208 |
| Derates of the a21oi_1 pair at tt_1p20V_27C and their path check (712 transients in 160 decks, 4 path decks, 2 OpenSTA path runs; at 9edfa51 n2_a21oi_1 alone, 358 transients in 82 decks, with 1 and 10 fF end loads; at 6ce9ff5 the pair, 716 transients in 164 decks and 4 path decks) | within the 420 above | | | 86 | 79 | 60 | 33 | 20 | 34 |
| Thresholds at both corners and the variability of sg13g2_a21oi_1 at tt_1p20V_27C (the two 200-sample seeds, the first 50 samples on every arc; 41 decks, 605 transients) | 660 | | | | | 458 | 214 | 175 | 194 |
| Sign-off | 120, with the histograms | 45 | 57 | 79 | 97 | 52 | 32 | 22 | 33 |
| Error histograms (24 classes) | within the 120 above | 8 | 6 | 9 | 13 | 5 | 5 | 4 | 5 |
| Total | 3300 (55 min) | 1391 | 1702 | 2559 | 2779 | 2330 | 1390 | 1063 | 1282 |

At 6ce9ff5 the ngspice processes used 113 and 110 CPU seconds for the effective load at tt_1p20V_27C and tt_1p20V_125C, 32 for the timed paths, 369 for multiple-input switching, 55 for the derates and 365 for the variability sample (the run reports), and the whole run 2239 CPU seconds of user time (`/usr/bin/time -v`). At 9edfa51 the ngspice processes used 108 and 101 CPU seconds for the effective load at tt_1p20V_27C and tt_1p20V_125C, 24 for the timed paths, 209 for multiple-input switching, 29 for the derates and 330 for the variability sample (the run reports), and the whole run 1901 CPU seconds of user time (`/usr/bin/time -v`). At a6eb4c8 the ngspice processes used 128 and 114 CPU seconds for the effective load at tt_1p20V_27C and tt_1p20V_125C, 27 for the timed paths, 381 for multiple-input switching, 53 for the derates and 399 for the variability sample (the run reports). The whole run used 2417 CPU seconds of user time (`/usr/bin/time -v`).

At b7166de the variability step used 869 CPU seconds of ngspice for its 605 transients and 444 s (its report), and the threshold extraction 5 s. Run alone on a copy of the working tree that became 1113785, on the same two cores with nothing else running, the same step took 589 s and 1128 CPU seconds. At f08188b the step of multiple-input switching used 1068 CPU seconds of ngspice and 591 s (its report), with no interval to bisect in this sample, and the derate step 136 CPU seconds and 76 s. Its tests step ran the 1006 tests in 345 s, against 280 s for the same suite beside the report run of multiple-input switching at 5e5bede an hour earlier. At e1bccc4 the derate step used 137 CPU seconds of ngspice (its report) and ran for 81 s, the step of multiple-input switching 1087 CPU seconds.

At 7cb0f6e the ngspice processes of multiple-input switching used 735 CPU seconds (its report), and the fits ran for 19 s on two processes.

At 0c09566 the ngspice processes of the library step used 957 and 1063 CPU seconds for the tables at tt_1p20V_27C and tt_1p20V_125C, and 56 and 55 CPU seconds for the effective load (the run reports of the same run). The slowest test compares the bytes of two nominal runs of sg13g2_inv_1 and took 75 s of a 164 s run of the whole suite on two cores at 12ed1df (`pytest --durations`), the tests of the comparison and the histograms about 14 s. Installing the packages, matplotlib included, took 26 s on a clean clone of 12ed1df pinned to the same two cores.

## Release run

`make release` characterises all 18 cells at both corners with their effective-load check, runs the timed-path gate and `make paths-kit`, maps and times a design with each of the four libraries, compares all six pairs in the fixture of the reference study (*Impact of Process Variability and Transient Faults on Different Transistor Arrangements*) at both temperatures, sweeps the multiple-input switching of all six pairs at both corners and writes their derates with the path check, runs `signoff run signoff/urma-release.toml` whole, writes the error histograms from its output, and writes `build/reports/release_CORNER.md`. The configuration includes the locked `signoff/urma-release.limits.toml` and lists every cell.

At commit 7c3c5a7, on a clean clone with `make release JOBS=7` on the eight cores of the machine and nothing else running, the whole run took 1 h 14 min 51 s (4491 s, 25,927 CPU seconds of user time and 884 of system time, `/usr/bin/time -v`) and ended in SIGNOFF OPEN. Two cells are left out of the tt_1p20V_125C library by the effective-load check (see Pin capacitance under Results), three cells' derates are left out of the derate files at both corners by the path check (see Derates of multiple-input switching under Results), and all stand on `signoff/pending` with their errors. No cell is left out by the timed-path gate.

| Step | Wall seconds on 7 workers | CPU seconds of ngspice |
|---|---|---|
| Libraries at tt_1p20V_27C (43,891 points run), with the effective load (14,296 points in 454 decks, 175 s) | 885 | 4728 and 1187 |
| Libraries at tt_1p20V_125C (45,999 points run), with the effective load (14,340 points in 454 decks, 223 s) | 960 | 4903 and 1501 |
| Timed paths at both corners (32 decks) | 11 | 36 |
| The kit's library on the one-pin chains and the derate path check's circuits (20 decks) | 85 | 337 |
| Comparison of all six pairs at both temperatures (24 decks, 208 arcs) | | 183 |
| Multiple-input switching at tt_1p20V_27C and tt_1p20V_125C (58,655 and 53,112 transients; 225 and 198 intervals bisected) | 983 and 918 | 5726 and 5482 |
| Derates at both corners (5908 and 5554 transients) | 168 and 161 | 752 and 734 |

The rest (virtual environment, mapping and timing of four libraries, thresholds, sign-off, histograms and the release reports) took the remaining time. The reports of multiple-input switching in `runs/` stay those of the report run at bd70fab, and the release run's own were not copied there.

Its reports are in `runs/`: `release_tt_1p20V_27C.md` and `release_tt_1p20V_125C.md` (each complex cell's error against the kit's tables, the error per arc class against the kit and against sign-off's ngspice runs, then the nominal run: grid points added, pin capacitances, the cost and reuse of each cell, the points that ran with a longer window, the cells left out), `loads_tt_1p20V_27C.md` and `loads_tt_1p20V_125C.md` (the fitted capacitances, their ranges and every part of the effective-load check), `paths.md` (timed paths), `paths_kit.md` (the kit's own library on the same kind of path) and `mis_derates.md` (derates). Compared line by line with those of the release run at bf57299, the effective-load reports differ only in their first line and their seconds, so the libraries' pin capacitances are unchanged, and the release reports hold sg13g2_a21oi_1 again.

## Results

### Nominal comparison

The NAND2-only arrangement against the complex gate in the fixture of the reference study (*Impact of Process Variability and Transient Faults on Different Transistor Arrangements*), from `runs/comparison.md` (`urma compare` on all six pairs at both temperatures, commit 12ed1df). Increases are in percent of the complex gate's figure:

| Pair | Worst delay, 27 C | Worst delay, 125 C | Mean power, 27 C | Mean power, 125 C | Worst output slew, 27 C | Largest power, 27 C |
|---|---|---|---|---|---|---|---|
| a21oi_1 | +14.6 | +14.6 | +61.2 | +60.8 | -50.6 | +50.7 |
| a21oi_2 | +70.2 | +70.8 | +68.2 | +67.7 | -41.4 | +48.8 |
| o21ai_1 | -5.7 | -5.5 | +22.6 | +22.2 | -46.1 | +47.5 |
| a22oi_1 | +4.3 | +4.3 | +50.1 | +49.1 | -54.8 | +39.1 |
| a221oi_1 | +2.1 | +1.8 | +79.7 | +78.3 | -69.8 | +79.4 |
| xor2_1 | +38.3 | +41.1 | +46.7 | +47.0 | -34.4 | +65.4 |

Every NAND2-only arrangement draws more power, by 22 to 80 % on the mean over its arcs, and ends in a sg13g2_inv_1 or sg13g2_nand2_1 whose output edge is 34 to 70 % sharper than the complex gate's. The worst delay grows by 1.8 to 70.8 %, except on o21ai_1, where the complex gate's worst arc (the output rising through its two pFETs in series) is 5.7 % slower than the arrangement's worst. The increases in delay are smaller than those of the reference study (31.8 to 82 % in its section 6.2.1), which used other cells and another process. The increases in worst delay and mean power move by less than 3 percentage points between 27 C and 125 C.

### Multiple-input switching

The extremes of the ratio of the joint delay to the single-input delay of the library, over every arc, slew and load whose fit passed, from `runs/mis_tt_1p20V_27C.md` and `runs/mis_tt_1p20V_125C.md` (commit bd70fab; the same extremes as at 7cb0f6e). A ratio below zero is a joint delay that is negative: at 2.5074 ns and 1 fF the output crosses 50 % before the earlier input does.

| Pair | Complex, 27 C | NAND2-only, 27 C | Complex, 125 C | NAND2-only, 125 C |
|---|---|---|---|---|---|
| a21oi_1 | -0.475 to 2.396 | 0.203 to 1.613 | -1.860 to 3.527 | -0.168 to 1.849 |
| a21oi_2 | -1.028 to 2.841 | 0.245 to 1.582 | not swept | -0.081 to 1.802 |
| o21ai_1 | -0.572 to 2.936 | 0.242 to 2.401 | -2.340 to 5.434 | 0.237 to 2.404 |
| a22oi_1 | -0.127 to 2.222 | 0.203 to 1.613 | -0.654 to 3.011 | -0.168 to 1.849 |
| a221oi_1 | -0.335 to 1.985 | 0.347 to 1.855 | -1.811 to 2.676 | 0.098 to 1.867 |

Every extreme of a complex gate lies at 2.5074 ns and 1 fF, where a slow input into a small load lets the two transistors of a stack share the edge. The arrangements switch their output through an inverter or a NAND2 that sharpens the edge, so their ratios stay nearer 1, and the largest slow-down of n2_o21ai_1 and n2_a221oi_1 holds at 18.6 ps.

Where a 20 to 80 % slew steps, the curve is now fitted in pieces. The searches bisected 225 intervals at 27 C and 198 at 125 C, and 11 at each corner hold a step. Four of those at 27 C and six at 125 C still jump by more than 2 ps across their last 0.05 ps bracket, so they are true discontinuities: n2_o21ai_1 with A2 and B1 falling at 2.5074 ns and 1 fF drops from 95.41 to 47.57 ps at a skew of 189.40 ps, and sg13g2_a221oi_1 with B1 and B2 falling at 18.6 ps rises by 17.77 and 17.11 ps at 1 and 3.8 fF (24.43 and 22.16 ps at 125 C). These curves and the two of sg13g2_a22oi_1 at 125 C, all left out at 7cb0f6e, now fit. The other splits lie on stretches that fall or rise steeply but continuously within a sixteenth of their interval (the design review (`doc/design_review.rst`), row R40). 12 of 900 curves at 27 C and 13 of 846 at 125 C still miss the unseen-skew bound (15 and 17 at 7cb0f6e), all on both cells of o21ai_1, on sg13g2_a22oi_1 and on n2_a221oi_1. Most miss on a slew that changes steeply but continuously, where a piece still rings, and they are left out of `fits.json` and stand on `signoff/pending`. The skews of the bisections crowd the steep stretch of a slew, and on some of those curves the delay fit then misses elsewhere (the design review (`doc/design_review.rst`), row R41).

Of the far ends, 666 of 1200 at 27 C and 640 of 1128 at 125 C are undecided, because the two pins' arcs lie within 10 % of each other there, which is so on most ends of the arrangements. No curve is a swap. The 6 ends that miss are all of sg13g2_a221oi_1 at 27 C, delay ends 10.2 to 12.1 % from their own pin's arc and one slew end 10.2 % from it, where the earlier input's edge moves the delay of its three-transistor pFET stack (the design review (`doc/design_review.rst`), rows R15 and R28). At 7cb0f6e the nearer-arc rule had listed 65 and 54 ends. The XOR glitch windows of sg13g2_xor2_1 at 27 C reach from 15 to 1153 ps on either side of zero skew, and the output crosses VDD/2 even at zero skew in 3 of its 36 cases (both inputs falling at the slower slews and small loads) and in 8 of the 36 of n2_xor2_1, at 27 C and at 125 C alike.

### Derates of multiple-input switching

From `runs/mis_derates.md` (`urma derate` on all six pairs at both corners in the release run at commit 7c3c5a7, on its own libraries and on the fits of its own `urma mis`). Every circuit's nets drive one input pin, so the path check holds each path within 20 % (see Timed paths). The worst path error of the gated checks of the CI pair with the per-instance derates, at 18.6 ps and 1.263 ns into an inverter's input that drives 1 or 10 fF:

| Cell | Early, 27 C | Late, 27 C | Early, 125 C | Late, 125 C |
|---|---|---|---|---|
| sg13g2_a21oi_1 | -9.58 % (1 fF) | +12.69 % (1 fF) | -13.40 % (1 fF) | +13.14 % (1 fF) |
| n2_a21oi_1 | -4.49 % (10 fF) | +2.38 % (1 fF) | -4.23 % (10 fF) | +2.57 % (1 fF) |

Each per-instance factor is read at the load of its own analysis, the early one at the net's least capacitance and the late one at its largest, as its slews are. Of the swept cells, seven of ten pass the path check at tt_1p20V_27C and six of nine at tt_1p20V_125C, where sg13g2_a21oi_2 is left out of the library by the effective-load check. sg13g2_o21ai_1 passes at both corners (worst -13.56 % early and +10.74 % late at tt_1p20V_125C, 1.263 ns and 18.6 ps into 1 fF). The others are left out of the written files at that corner and stand on `signoff/pending` with their errors:

| Cell | Worst path | Why |
|---|---|---|
| sg13g2_a22oi_1 | B2 and A1 falling with A2 and B1 high, 18.6 ps, 1 fF: late +25.11 % (27 C), +25.98 % (125 C); into 10 fF +15.86 % and +16.54 %, within the bound | The late derate is 1, and the path without derates is the same: the first stage drives one inverter pin, a net of one pin, which the late end of that inverter's range times slow (see Timed paths) |
| sg13g2_a221oi_1 | C1 and A1 falling with A2 and B1 high and B2 low, 18.6 ps, 1 fF: late +27.75 % (27 C), +28.76 % (125 C); into 10 fF +21.35 % and +22.06 %. At 125 C also C1 and B1 rising with A1 and B2 high and A2 low, 1.263 ns, 1 fF: early -24.82 % | The late derate is 1, and the path without derates is the same, so the miss lies in the single-input delays that OpenSTA takes for late analysis with A1 switching (the design review (`doc/design_review.rst`), row R36) and the late end of the inverter's range, not in the derate |
| n2_o21ai_1 | A2 and B1 falling with A1 low, 1.263 ns: early -21.51 % (27 C, 10 fF), -21.65 % (125 C, 10 fF) | Both inputs together switch the arrangement later than the faster input alone, so the early derate is held at 1, and the path without derates is already -21.51 % |

The per-cell file, which holds each cell's factors at 329.4 ps and 3.8 fF, misses 20 % on many of the same paths (up to +138.13 % on the early path of sg13g2_a21oi_1 with B1 and A2 rising at 1.263 ns, 1 fF and 125 C), which is why the per-instance derates are the ones to use. Between grid points the derates of several cells miss 5 % or 2 ps at 1.885 ns and small loads, where the joint delay moves fastest with slew and load, and those cells stand on `signoff/pending` as `mis:between` rows, the cells left out of the derate files among them. The early path of sg13g2_o21ai_1 with A2 and A1 rising at 1.263 ns and 125 C has a first stage that ngspice times below zero (-8.59 ps into 10 fF, -6.57 ps into 1 fF), which no early factor of zero or more reaches, and the report lists both.

### Threshold variability

The report run of `runs/variability.md` was made at commit 324cb6f on a clean clone with its own build, on all eight cores of the machine (`urma vth` at both corners, then `urma variability --corner tt_1p20V_27C --corner tt_1p20V_125C --samples 200 --seeds sg13g2_a21oi_1 n2_a21oi_1 --publish runs --jobs 8`). For eight of its 93 minutes a one-core run of the tests shared the machine. It is smaller than the specification's report run, which stands on `signoff/pending` (row R42 of the design review). Every arrangement has 200 samples of the first seed at both temperatures, on the arcs within 5 % of the worst nominal delay, and the a21oi_1 pair also has a second seed. That came to 18,408 transients, 42,328 CPU seconds of ngspice and 5567 s, with 25.0 MB for the largest ngspice process. The worst arc's sigma/mean in % and the ratio of the NAND2-only arrangement's to the complex gate's were:

| Pair | Complex, 27 C | NAND2-only, 27 C | Ratio, 27 C | Complex, 125 C | NAND2-only, 125 C | Ratio, 125 C | Reference study (Table 6.6), complex, NAND2-only, ratio |
|---|---|---|---|---|---|---|---|
| a21oi_1 | 0.728 | 0.612 | 0.84 | 0.549 | 0.483 | 0.88 | 20.1, 10.1, 0.50 (AOI21) |
| a21oi_2 | 0.676 | 0.619 | 0.92 | 0.523 | 0.483 | 0.92 | |
| o21ai_1 | 0.724 | 0.676 | 0.93 | 0.555 | 0.544 | 0.98 | 20.3, 10.5, 0.52 (OAI21) |
| a22oi_1 | 0.723 | 0.590 | 0.82 | 0.557 | 0.467 | 0.84 | 20.0, 9.9, 0.50 (AOI22) |
| a221oi_1 | 0.609 | 0.481 | 0.79 | 0.456 | 0.377 | 0.83 | |
| xor2_1 | 0.737 | 0.631 | 0.86 | 0.546 | 0.494 | 0.91 | |

The NAND2-only arrangement varies less than the complex gate in every pair and at both temperatures, as in the reference study, but by 2 to 21 % rather than by half. The study shifted the work function of ASAP7 FinFETs by 3 % at three sigma, which is many times more in volts than 3 % of a threshold of 0.47 to 0.55 V, so its absolute figures are 17 to 28 times the ones here. At 125 C every sigma/mean is smaller than at 27 C, because the extracted thresholds and their sigma are smaller there (0.4795 against 0.5512 V for the nFET) while the delays grow. In the complex gates the pFET of the output stack driven by the side input moves the worst arc most (XP2 of sg13g2_a21oi_1 holds 67 % of the variance at 27 C). The two seeds agreed within 0.5 % on the reported sigma of the worst arc for both arrangements of the a21oi_1 pair at both temperatures. The plain sigmas of the seeds differed by 1.7 to 9.8 %. One figure missed the three-standard-error check: the power of sg13g2_a221oi_1 at 125 C, whose plain sigma lies 3.41 standard errors from the reported one. It stands on `signoff/pending`. The report checks 262 figures (206 arc delays, and the largest delay and the power of 28 runs), and at three standard errors 0.7 misses among them are expected by chance alone, so the check says more about a single figure than about the run. The histograms of the worst arc's delay and of each sample's largest delay are in `runs/variability/`.

The CI sample (`make variability`) measured the worst arc of sg13g2_a21oi_1 at 27 C at 118.72 ps with a sigma of 0.867 ps (0.731 %) over 50 samples with every arc. The largest sigma/mean of any arc was 1.115 %, and the two seeds agreed within 0.2 % (0.8654 and 0.8671 ps). This was the run that timed the step on its own, on a copy of the working tree that became 1113785.

### Error against the kit's tables

Each complex cell against the kit's tables at tt_1p20V_27C, from sign-off's reference CSV of the release run at commit 7c3c5a7 (`runs/release_tt_1p20V_27C.md`). The overall median, 4.35 % over 34,711 entries, is the figure that sign-off judges against the 25 % that the project's *Specification* allows for plain netlists, and sign-off's report.json gives the same median and names the same furthest cell (sg13g2_inv_1, at 5.3 %).

The kit's timing group without `when` copies the tables of one side state (on sg13g2_o21ai_1 pin B1 that of !A1&A2), and sign-off compares it with the project's group without `when`, which holds the slowest state at each point, and with each project group of a state for which the kit has no `when` group. The release report therefore splits the entries. An entry counts as the same state where the kit's table that it was compared with holds the state of the project's entry, and as another state elsewhere:

| Cell | Entries | Median error (%) | Largest error (%) | Same state: entries, median, largest (%) | Other state: entries, median, largest (%) |
|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 3678 | 4.45 | 22.9 | 3671, 4.43, 22.9 | 7, 18.81, 21.5 |
| sg13g2_a21oi_2 | 3796 | 5.01 | 26.0 | 3786, 5.01, 26.0 | 10, 17.11, 21.3 |
| sg13g2_o21ai_1 | 3526 | 4.73 | 63.0 | 2044, 3.61, 23.3 | 1482, 7.27, 63.0 |
| sg13g2_a22oi_1 | 7040 | 4.86 | 45.0 | 3659, 3.75, 19.1 | 3381, 7.07, 45.0 |
| sg13g2_a221oi_1 | 11284 | 4.33 | 46.3 | 8322, 3.47, 22.7 | 2962, 8.64, 46.3 |
| sg13g2_xor2_1 | 2421 | 1.88 | 17.3 | 2174, 2.01, 17.3 | 247, 1.44, 7.6 |
| sg13g2_buf_1 | 341 | 1.48 | 11.6 | 341, 1.48, 11.6 | none |
| sg13g2_inv_1 | 507 | 5.30 | 22.2 | 507, 5.30, 22.2 | none |
| sg13g2_nand2_1 | 2118 | 4.93 | 23.7 | 2118, 4.93, 23.7 | none |

The largest errors of sg13g2_o21ai_1, sg13g2_a22oi_1 and sg13g2_a221oi_1 (63, 45 and 46 %) compare a project state with another state's table of the kit. Over the entries of the same state their largest errors are 19 to 23 %. The side state of each pin's kit group without `when` was found by comparing its tables with the kit's `when` groups, and the report lists it. On three pins of sg13g2_a221oi_1 the kit takes the rise and the fall tables of that group from two different states. At tt_1p20V_125C the kit ships no tables, and sign-off compares none.

Per arc class (the release reports at 12ed1df), the median error against the kit runs from 0.91 % (rise_transition, positive_unate) to 5.52 % (fall_transition, negative_unate), and the four largest errors (36.6 to 63.0 %) are in negative_unate classes. Against sign-off's own ngspice runs no class has a median above 0.48 % at either corner, and no entry is off by more than 2.68 %. The error against the kit is therefore mostly a difference between the kit's characterisation and this one, not interpolation in the tables.

### Pin capacitance

From the effective-load reports of the release run at commit 7c3c5a7 (`runs/loads_tt_1p20V_27C.md` and `runs/loads_tt_1p20V_125C.md`), whose values and shares are those of the release runs at 813e1a2 and bf57299 line for line. The fitted values and early ends are those of the driver's delay alone, and the late ends lie 0.33 to 2.03 fF above the fitted values:

| Pin | Corner | rise_capacitance (range), fF | Span of the delay through the cell, rising (fF) | Own points | Unseen points | Through the cell |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A | tt_1p20V_27C | 2.765 (2.475 to 3.929) | 2.766 to 4.239 | 0.44 | -0.35 | 0.75 |
| sg13g2_inv_1 A | tt_1p20V_125C | 2.857 (2.496 to 3.934) | 2.783 to 4.214 | 0.55 | -0.38 | 0.66 |
| sg13g2_a21oi_1 B1 | tt_1p20V_27C | 2.694 (2.290 to 3.877) | 2.764 to 4.226 | 0.61 | -0.40 | 0.83 |
| sg13g2_a21oi_1 B1 | tt_1p20V_125C | 2.805 (2.304 to 3.879) | 2.783 to 4.199 | 0.77 | -0.41 | 0.74 |
| sg13g2_a21oi_2 B1 | tt_1p20V_125C | 5.113 (4.310 to 6.933) | 5.345 to 7.091 | 1.19, cell left out | -0.35 | 0.78 |
| sg13g2_xor2_1 B | tt_1p20V_125C | 4.837 (4.155 to 5.545) | 4.372 to 6.378 | 1.02, cell left out | -0.23 | 1.04 |
| n2_xor2_1 B | tt_1p20V_125C | 5.671 (5.184 to 6.396) | 5.844 to 6.943 | 0.83 | -0.20 | 0.85 |

Shares are of the 5 % or 2 ps bound, an unseen share below 0 is the margin of the point nearest a range end inside the range, and a pin passes up to 1. Every pin of the 18 cells passes every part at tt_1p20V_27C, where the largest shares are 0.93 at the own points (B1 of sg13g2_a21oi_2) and 0.90 through the cell (C1 of sg13g2_a221oi_1). At tt_1p20V_125C two pins miss, and their cells are left out of that corner's library and stand on `signoff/pending` with their figures. B1 of sg13g2_a21oi_2 misses at its own points (-9.36 ps, -5.97 % at a driver slew of 1.263 ns and 1 fF), as in the release runs before it, because the fit to the driver's delay balances that point against the opposite error at 18.6 ps. B of sg13g2_xor2_1 misses at its own points (+2.05 ps, +7.10 % at 18.6 ps and 1 fF) and by 1.04 through the cell (+28.99 ps, +5.21 % slow on a net of four pins at 1.263 ns and 23.4 fF). Its late end is the largest capacitance on the driver's delay, which lies above its through fit.

### Timed paths

From `runs/paths.md` (`urma paths` in the release run at commit 7c3c5a7). The worst path error of each chain, against a bound of 20 % on the chains whose every net drives one input pin and 10 % on the fan-out chain:

| Corner | Library | Four-stage chain | Fan-out chain | Two-stage chain | Slow-input chain |
|---|---|---|---|---|---|
| tt_1p20V_27C | complex | +6.93 % (1.263 ns, input falling) | -4.78 % (18.6 ps, input rising, 23.4 fF) | +11.74 % (18.6 ps, input falling, 1 fF) | +10.22 % (2.5074 ns, input falling, 23.4 fF) |
| tt_1p20V_27C | NAND2-only | -1.20 % (18.6 ps, input rising) | -2.86 % (18.6 ps, input rising, 1 fF) | +1.00 % (18.6 ps, input rising, 1 fF) | +10.22 % (2.5074 ns, input falling, 23.4 fF) |
| tt_1p20V_125C | complex | +6.98 % (1.263 ns, input falling) | -3.55 % (18.6 ps, input rising, 23.4 fF) | +11.44 % (18.6 ps, input falling, 1 fF) | +11.04 % (2.5074 ns, input falling, 23.4 fF) |
| tt_1p20V_125C | NAND2-only | -0.78 % (18.6 ps, input rising) | -2.17 % (18.6 ps, input rising, 1 fF) | +1.36 % (18.6 ps, input rising, 1 fF) | +11.04 % (2.5074 ns, input falling, 23.4 fF) |

Every case is within its chain's bound, so no cell is left out. The complex two-stage chain is also past 10 % at 1.263 ns rising into 10 fF (+10.85 % at tt_1p20V_27C, +11.12 % at tt_1p20V_125C). In each of its cases past 10 % the first stage carries the error (+7.91 ps, +17.70 % at 18.6 ps and tt_1p20V_27C): the series pull-up of sg13g2_a21oi_1 drives one sg13g2_inv_1 pin, which the late end times slow. The slow-input chain is the same in both libraries, because n2_nand2_1 and n2_inv_1 are the kit's cells; its first stage carries the error too (+23.03 ps, +20.23 % at 2.5074 ns falling into 23.4 fF and tt_1p20V_125C), a slow edge into one sg13g2_inv_1 pin.

The four-stage chain, whose nets each carry one pin, is timed slow for the same reason. Its worst stage is the first, sg13g2_a21oi_1 at a 1.263 ns input, whose slow edge into one sg13g2_inv_1 pin sees less of the Miller charge than the late end carries. The fan-out chain is still timed fast on its last stage into 23.4 fF (-19.5 % on that stage at tt_1p20V_27C), where the cell's delay under the real edge, with its slow tail, exceeds its delay under a ramp of the same 20 to 80 % time. Stage slews remain far from ngspice's (up to 39 % below on the fan-out chain's inner nets and 80 % above at stage 3 of the four-stage chain, which takes its slew from the group without `when`), because a ramp of the table's slew stands for an edge whose tail is slower. A path error is about twice the error that each driver and cell pair adds, because every stage belongs to two such pairs.

The kit's own typical library on the chains of the class, from `runs/paths_kit.md` (`urma paths-kit` in the same release run), at 25 C, the only temperature at which the kit ships it:

| ngspice on | Cases | Past 10 % | Past 20 % | Worst slow | Worst fast |
|---|---|---|---|---|---|
| the kit's plain netlists | 24 | 10 | 0 | +10.27 % (two-stage chain, 18.6 ps rising, 1 fF) | -15.74 % (slow-input chain, 2.5074 ns falling, 1 fF) |
| the kit's extracted layouts | 24 | 6 | 0 | +16.15 % (two-stage chain, 18.6 ps rising, 1 fF) | -10.52 % (slow-input chain, 2.5074 ns rising, 10 fF) |

With no derate, on the derate path check's circuits of the five swept kit cells in every side state of their pairs (164 late, 656 single-input and 164 early circuits a netlist kind), the kit's library is past 10 % on 113 late and 143 early circuits against its layouts, by up to +49.99 % late (sg13g2_a221oi_1 with C1 and A1 falling, 18.6 ps, 1 fF) and +155.65 % early (sg13g2_a21oi_2 with B1 and A1 rising, 1.263 ns, 1 fF), and past 20 % on 87 and 111 of them.

Three chains that the gate does not time were run with the libraries of the release run at commit 813e1a2, whose pin capacitances are those of bf57299 and 7c3c5a7, with sg13g2_a21oi_1 in them (`runs/probes/ungated_chains.py`): the fan-out chain with 4 fF on each fan-out inverter, the fan-out chain with one fan-out inverter a net, and sg13g2_inv_1 (A), sg13g2_a21oi_1 (A1), sg13g2_nand2_1 (A), sg13g2_a21oi_1 (B1) and sg13g2_buf_1 with two inverters on each inner net, from a ramp into 1 and 23.4 fF. The worst path errors of the 8 cases of each:

| Chain | Complex, 27 C | NAND2-only, 27 C | Complex, 125 C | NAND2-only, 125 C |
|---|---|---|---|---|
| Fan-out chain, 4 fF on each fan-out inverter | -2.80 % | -0.31 % | +3.31 % | +1.56 % |
| Fan-out chain, one fan-out inverter a net | -2.09 % | -2.84 % | +2.11 % | -2.21 % |
| Other stages, two inverters on each inner net | +2.87 % | -1.52 % | +3.37 % | -0.72 % |

### Grid refinement

13 delay and slew tables at tt_1p20V_27C and 9 at tt_1p20V_125C still miss a midpoint by 1.01 to 1.22 times half the arc limit after three rounds of refinement: those of sg13g2_inv_1 and n2_inv_1, B1 of sg13g2_a21oi_1 and sg13g2_a21oi_2, A2 and B1 of sg13g2_o21ai_1, and at tt_1p20V_125C also A1 of sg13g2_a21oi_1, C1 of sg13g2_a221oi_1 and B of sg13g2_xor2_1. That is within the arc limit itself, and the release reports list every table with its worst midpoint. n2_inv_1 and n2_nand2_1 flatten to the devices of sg13g2_inv_1 and sg13g2_nand2_1, so they reuse all their points, their leakage and their delays into the pin. sg13g2_a221oi_1 ran 5 points at tt_1p20V_27C and 19 at tt_1p20V_125C again with a doubled window, and no point needed more.

### Second simulations

Sign-off compares leakage and energy only roughly and does not compare capacitance, so the project holds them tighter itself, and it does not simulate multiple-input switching at all. These figures are what `pytest -s tests/test_nominal_deck.py tests/test_loads.py` printed at commit de586f8, `pytest -s tests/test_compare.py` at 12ed1df for the fixture, `pytest -s tests/test_mis.py` at 88d6009 for the skew decks, `pytest -s tests/test_derate.py` at 15e3276 for the derates, `pytest -s tests/test_vth.py tests/test_variability_runs.py tests/test_spice.py` at e1f7aa0 for the thresholds, the variability decks and the memory read, `pytest -s tests/test_loads.py` at 29d80f6 for the delay through a pin's cell, and `pytest -s tests/test_paths.py` at dd73b0b for the path deck.

| Figure | Project | Second simulation | Test bound |
|---|---|---|---|
| sg13g2_a21oi_1 A1 falling, 174 ps, 12.2 fF, run second in its arc deck: Y rise delay and slew | 165.88 and 123.91 ps | 165.87 and 123.85 ps (plain single-edge deck) | 0.5 ps |
| Same point: fall threshold charge, whole-window charge | 3.3875 and 3.6727 fF | 3.3870 and 3.6723 fF | 1 % |
| sg13g2_a21oi_1 A1 rise threshold charge at 18.6 ps and 1 fF | 2.6077 fF | 2.6065 fF (0.2 ps step, charge over 0.6 VDD by hand) | 1 % |
| sg13g2_xor2_1 A at 174 ps and 23.4 fF, both senses and edges | 262.04, 198.04, 242.01, 195.86 ps | the same within 0.02 ps (four plain copies of the cell) | 0.5 ps |
| Fitted rise_capacitance of sg13g2_inv_1 A (2.765 fF) at 18.6 ps and 1 fF: into the pin and into the capacitor | 23.83 and 24.69 ps | 23.83 and 24.69 ps (one deck of the test's own, 0.2 ps step) | 0.3 ps |
| Least end of its fall range (2.417 fF) at 96.6 ps and 3.8 fF: into the pin and into the end | 47.40 and 46.56 ps | 47.43 and 46.62 ps (same deck) | 0.3 ps |
| Late end of its rise range (3.929 fF) on the heaviest net at 18.6 ps (four pins, 23.4 fF on the first): the delay through the cell, and as the timer takes it with the late end | 158.52 and 152.80 ps | 158.54 and 152.80 ps (two decks of the test's own: the driver into four pins and into a plain capacitor of four times the late end, then a ramp of that capacitor's 20 to 80 % time into the cell) | 0.5 ps |
| sg13g2_a21oi_1 in the fixture at 27 C, A1 toggling with A2 high and B1 low: Y fall delay and the gate's power | 85.78 ps and 14.889 uW | 85.78 ps and 14.885 uW (plain deck with pulse sources, the kit's netlists, another phase, a 10 ps step and one period's window) | 0.5 ps and 1 % |
| Same fixture, B1 toggling with A1 and A2 low: the gate's power | 13.283 uW | 10.800 uW by hand: four load inputs at 3.75 fF (our whole-window charge of sg13g2_inv_1 A) times VDD squared times 500 MHz, plus 115 pW of leakage | at least the hand figure and below 1.4 times it |
| sg13g2_a21oi_1 in a skew deck, A1 then A2 rising 20 ps later with B1 low, 18.6 ps and 3.8 fF: Y fall delay from A2 and output slew | 56.49 and 44.47 ps | 56.51 and 44.40 ps (plain deck with its own PWL sources and a 0.5 ps step) | 0.5 ps |
| sg13g2_a21oi_1, A1 and A2 falling together with B1 low, 18.6 ps and 1 fF: early derate written under `-fall` (the together deck's joint delay over the library's delay of the faster pin) | 0.7994 | 0.7998 by hand from a plain deck: both together 38.17 ps over A1 alone 47.73 ps (A2 alone 56.64 ps) | 1 %; the derate under `-rise` (0.8721) lies outside it, so a swapped edge fails |
| sg13g2_xor2_1, B then A rising, 18.6 ps and 1 fF: upper edge of the glitch window | 66.84 ps, to within 0.20 ps | the output peaks at 0.597 V at that skew and at 0.606 V two resolutions past it (plain deck) | below and above VDD/2 |
| Threshold of the 0.74/0.13 nFET at 27 C, extrapolated at maximum transconductance with 50 mV on the drain | 0.55120 V | 0.55120 V by hand from the two points of the same sweep either side of the largest gm (0.89 and 0.90 V) | 1 mV |
| sg13g2_a21oi_1 in the fixture at 27 C with the first sample of the first seed, A2 toggling with A1 high and B1 low: Y rise delay | 119.839 ps | 119.839 ps (plain deck with the sample's shifts written out as DC sources, pulse sources and another phase) | 0.5 ps |
| Same arc: the reported sigma of 10 samples of the first seed | 0.8651 ps | 0.8640 ps, the root-sum-square of the delay change of each of the six devices alone at its typed sigma (5.512 mV for the nFETs, 4.679 mV for the pFETs) | 15 % |
| sg13g2_nand2_1 A falling at 1.263 ns with B high into one sg13g2_inv_1 and 1 fF at tt_1p20V_27C, run second in the slow-input chain's path deck: arrival at the first stage's output and at the path output | 143.98 and 200.37 ps | 143.95 and 200.40 ps (plain deck of that edge alone, its own PWL source and a 2 ps step) | 0.5 ps |
| Largest resident memory that a run reads from its tool | 160.6 MB | a Python process holding 150 MB | 150 to 200 MB |

The rise energy of the first point agrees within 0.005 % (7.9857 against 7.9853 fJ). The hand figure of the fixture's power leaves out the drain capacitance of the gate's own output and its short-circuit current, which both add, so the simulation must lie at or above it, and the bound of 1.4 puts a power off by a factor of 2 either way (26.6 or 6.6 uW) outside. Leakage agreed with the all-sources figure that sign-off prints for every state checked at commit 504a25b, and its code has not changed since.

All packages that the project's *Specification* names are served by PyPI. `pyproject.toml` installs only those that the package imports: numpy, matplotlib, scikit-learn, threadpoolctl (which holds each fit to one thread), and liberty-parser, which provides the module `liberty` and is pinned to 0.0.29 because the kit reader uses its lexer and its exception classes.

## Earlier figures

The figures above are those of the current method. These came from earlier commits, and each names the run that made it.

| Commit | Run | Figure |
|---|---|---|
| 0a30799 | CI library step, tt_1p20V_27C half, two workers, every point re-loading the circuit | 9234 points in 1724 s of job time (each job's wall seconds summed), 884 s wall |
| 1afbff7 | Effective-load check on the libraries of 67b12aa, which wrote the charge over the whole window | every pin of the CI sample missed at both corners, by +9.3 to +15.2 % (1.4 to 3.0 times the bound) |
| 366f2d2 | Timed-path gate on the libraries of 67b12aa | OpenSTA 2.8 to 7.2 % slow on the complex chain, within 0.51 % on the NAND2-only chain, where stage delay errors of up to 11 % cancelled |
| d43b4da | `.ci/run` on two cores beside a six-worker release run | 1478 s (tests 199 s, libraries 1174 s); the tt_1p20V_27C half ran 6989 points and reused 2245 in 1070 CPU seconds, 23 to 32 % less a point than at 0a30799 |
| 504a25b | `make run` on all eight cores of a clean clone | 4 min 11 s, of which 85 s installed the packages of that commit |
| 504a25b | `make release JOBS=8`, written capacitance the threshold charge, largest over side states | 3208 s, SIGNOFF PASS, 22,388 CPU seconds of ngspice; B1 of sg13g2_a21oi_2 and B of sg13g2_xor2_1 and n2_xor2_1 missed the effective-load check by 1.14 to 1.59 times the bound and were still written; timed paths -6.51 and -4.82 % (complex, NAND2-only) at tt_1p20V_27C, -5.13 and -4.36 % at tt_1p20V_125C |
| 1bf9012 | `.ci/run` on two cores, slow machine, older packages | 1642 s (tests 234 s, libraries 1320 s) |
| cd8b28e | `.ci/run` on two cores, slow machine | 1655 s (tests 250 s, libraries 1292 s, effective load 35 s, paths 16 s, sign-off 53 s) |
| 4d631af | `.ci/run` on two cores, machine slower still | 1844 s (tests 228 s, libraries 1499 s) |
| eb0e122 | `.ci/run` on two cores beside the first release attempt, which stopped in the effective-load step | 1402 s (tests 209 s, libraries with effective load 1141 s, mapping 4 s, paths 10 s, sign-off 38 s) |
| de586f8 | `.ci/run` on two cores beside the release run | 1365 s (tests 190 s, libraries with effective load 1123 s, mapping 4 s, paths 10 s, sign-off 38 s) |
| de586f8 | `make release JOBS=6` on six cores beside CI | 4262 s, SIGNOFF OPEN with the same two cells left out at tt_1p20V_125C, 23,596 CPU seconds of ngspice |
| d5f9727 | `.ci/run` on two cores on an idle machine | 1550 s (tests 179 s with 577 tests, libraries with effective load 1319 s, mapping 4 s, paths 11 s, sign-off 37 s) |

The machine's speed moved by more than the differences between some of these runs: one arc deck of 16 points of sg13g2_a21oi_1 on one core (`runs/probes/alter_against_reset.py`) took 1.82 CPU seconds on the morning of the cd8b28e run and 2.87 to 3.17 CPU seconds around it.

## Open items

`signoff/pending` lists every part of the project's *Specification* that is not built yet: the report run of variability, transient faults and their fault, and the next release. It also lists the CI sample of variability, which is smaller than the specification's (`ci:variability_sample`, the design review, row R42), and the test case of the variability decks that misses its bound (`tests:variability:zero_sources`). Beyond those, it lists what the release runs measured and missed, each row with its figures: the two pins that miss the effective-load check at tt_1p20V_125C and the two cells that they leave out of that corner's library and therefore out of its multiple-input switching, the curves of multiple-input switching whose fits miss at skews that they never saw (`mis:unseen`, the design review, row R40), the far ends of sg13g2_a221oi_1 that lie more than 10 % from their own pin's arc (`mis:far`, the design review, row R28), the cells whose derates miss the path check's 20 % and are left out of the derate files (`mis:derate`, the design review, row R39), and the cells whose derates miss 5 % or 2 ps between grid points (`mis:between`, the design review, row R38). No case of the timed-path gate is past its chain's bound, so the list holds no `paths:` row; the timed paths whose nets each drive one input pin are held to the class bound of 20 % on the kit's measured miss (see Timed paths, and the design review, row R52). The tests step of CI stood over its budget at 6ce9ff5 (`ci:budget_tests`).
