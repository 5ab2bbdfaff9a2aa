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
