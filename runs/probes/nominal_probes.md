# Nominal method probes

These probes fixed two choices of the nominal method. Both were run at commit f44af948b04c with the decks of the working tree that followed it, which is the state committed with this report.

## One edge per transient

`runs/probes/two_edges.sp` drives sg13g2_a21oi_1 at 27 C with A2 high and B1 low, a 174 ps slew and 12.2 fF. It was run as `ngspice -b two_edges.sp` in a folder holding the kit's `.spiceinit`, with `PDK=ihp-sg13g2`.

| Falling A1 edge | Y rise delay (ps) | net2 before the edge (V) |
|---|---|---|
| 1 ns after a rising edge in the same transient | 162.08 | 0.444 |
| 100 ns after a rising edge in the same transient | 164.77 | 0.280 |
| Alone, from its operating point | 165.87 | 0.210 |

The node between the pFET stack and XP2 discharges through the subthreshold current of XP2 for far longer than any settle window. Each output edge of the arc deck is therefore its own transient from its operating point.

## Solver settings

`.venv/bin/python runs/probes/solver_settings.py` renders the arc deck for pin B1 (A1 and A2 low) at seven grid points from 18.6 ps to 2.51 ns and 1 fF to 300 fF, and compares every delay and slew with the same deck at a fixed 2 ps maximum step (`reltol=1e-4 trtol=1`).

| Cell | Setting | Seconds | Worst difference (ps) | Worst share of the arc limit |
|---|---|---|---|---|
| sg13g2_a21oi_1 | default tolerances | 1.5 | 1.306 | 0.243 |
| sg13g2_a21oi_1 | reltol=1e-5 trtol=1 | 1.6 | 0.680 | 0.043 |
| sg13g2_a21oi_1 | reltol=1e-5 trtol=0.5 | 1.6 | 0.470 | 0.037 |
| n2_a21oi_1 | default tolerances | 3.6 | 3.325 | 1.663 |
| n2_a21oi_1 | reltol=1e-5 trtol=1 | 3.3 | 0.360 | 0.142 |
| n2_a21oi_1 | reltol=1e-5 trtol=0.5 | 3.7 | 0.325 | 0.087 |

The largest differences with the default tolerances are output slews of n2_a21oi_1 at 1 fF and slow input slews, where the output inverter switches in about 20 ps. The decks run with `reltol=1e-5 trtol=0.5`. A fixed step of 1 ps, and of 2 ps with `reltol=1e-5` on n2_a21oi_1, stopped ngspice with "Timestep too small", so no finer reference was used.

## Changing the point without re-loading the circuit

`.venv/bin/python runs/probes/alter_against_reset.py CELL` runs one arc deck of 16 grid points (every other kit slew and load, the first arc of the cell's first pin, tt_1p20V_27C) twice on one core: with the templates of this commit, which `alter` the load capacitor and the PWL points of the input source before each transient, and with those of commit 37c8521, which set parameters with `alterparam` and re-load the circuit with `reset`. It was run at commit d43b4da, pinned to one core that a six-worker run shared, and printed:

| Cell | CPU seconds with `alter` | CPU seconds with `reset` | Saved | Largest delay or slew difference (ps) |
|---|---|---|---|---|
| sg13g2_inv_1 | 1.02 | 1.44 | 29 % | 0.0000 |
| sg13g2_a21oi_1 | 1.82 | 2.61 | 30 % | 0.0000 |
| n2_a21oi_1 | 4.75 | 6.10 | 22 % | 0.0000 |
| sg13g2_a221oi_1 | 3.56 | 4.30 | 17 % | 0.0000 |
| n2_a221oi_1 | 7.60 | 12.98 | 41 % | 0.0000 |

The two decks give the same delays and slews to the printed digit at every point, because a transient without `uic` starts from a fresh operating point either way. The CPU figures vary from run to run on a shared machine: an earlier run of the same comparison on n2_a21oi_1 gave 5.51 and 5.48 CPU seconds, and one on sg13g2_a21oi_1 1.83 and 2.74. `tests/test_nominal_deck.py` holds the result: each point that it compares with a plain deck runs second in its arc deck, after the load and ramp were altered.

## Operating points of the effective-load deck

`.venv/bin/python runs/probes/load_operating_point.py 2` renders the effective-load deck of every pin state of the 18 cells at both corners, with all 22 points of the check, in three forms, and runs each as the project's runner would. It was run at commit de586f8 on two cores.

| Form | Decks | Decks with a line that the runner refuses | Largest delay difference from the committed form (ps) |
|---|---|---|---|
| As committed (`noopiter`) | 224 | 0 | |
| Without `noopiter` | 224 | 11 | 0.000 |
| Without `noopiter`, with `.nodeset v(PIN)=0` as at commit f02697b | 224 | 8 | 0.001 |

The probe counts the refused decks but does not print their lines. In a scan of the same two forms without `noopiter` at commit f02697b, run with a script that was not committed, the first refused line of every such deck was "Warning: singular matrix" in the first Newton step of an operating point, at an inner node of n2_a221oi_1 (the input of its output inverter, or an internal gate node of an nFET of its NAND2 XNO) or, without the starting guess, at the output of n2_o21ai_1. ngspice then converged by gmin stepping, but the runner refuses any warning. With `noopiter` every operating point starts with gmin stepping, no deck warns, and every delay into a pin agrees with the other two forms within 0.001 ps where they ran clean.

## Interpolation of the driver curve

`.venv/bin/python runs/probes/driver_curve.py 6` simulates the effective-load check's driver curve at tt_1p20V_27C (sg13g2_inv_1 into plain capacitors from 0.2 to 12 fF in 0.1 fF steps, at driver slews of 18.6 ps, 1.263 ns and 2.51 ns, both output edges) and a second bank at 0.25, 2.05, 2.55, 3.05, 5.05 and 11.95 fF, halfway between steps from the first interval to the last. It was run at commit 30f5d3f. The curve's linear interpolation agrees with the direct delay within 0.0485 ps at all 36 midpoints (2.55 fF at 2.51 ns, driver output falling, 189.28 ps), which is 0.03 % of that delay and far below the check's 2 ps floor.
