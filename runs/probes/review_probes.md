# Review probes

Two standalone ngspice decks measure the multiple-input switching and power cases of the design review. They were run before the first commit, with ngspice-45, the `mos_tt` section of `cornerMOSlv.lib`, the kit's `sg13g2_stdcell.spice`, 27 C and VDD = 1.2 V. Each deck was run from its own empty folder outside the repository, with `URMA` set to your checkout:

```
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
cp "$URMA/runs/probes/DECK.sp" .
PDK=ihp-sg13g2 ngspice -b DECK.sp
```

Both runs exited with status 0, printed no error or warning, and printed every `name = value` line that the deck asks for.

## Joint fall of A1 and A2 on sg13g2_a21oi_1

Deck `mis_a21oi_joint_fall.sp` (24 s). B1 is held at 0 and Y rises. The inputs are straight ramps whose 20-80 % time is the slew, and every delay runs from the 50 % point of A1 to the 50 % point of Y. The measured 20-80 % time of A1 matched the slew at every point (`slewin_*`).

| Slew | Load | A1 alone (`tpd_single`) | A1 and A2 together (`tpd_joint`) | Ratio (`ratio_joint`) | A2 3 ns behind A1 (`tpd_lead`) | Ratio (`ratio_lead`) |
|---|---|---|---|---|---|---|
| 18.6 ps | 1 fF | 47.728 ps | 38.168 ps | 0.799698 | 47.728 ps | 1 |
| 18.6 ps | 23.4 fF | 178.717 ps | 134.828 ps | 0.754423 | 178.717 ps | 0.999999 |
| 2.5074 ns | 1 fF | 178.447 ps | -42.781 ps | -0.239741 | 178.447 ps | 1 |
| 2.5074 ns | 23.4 fF | 607.979 ps | 333.776 ps | 0.548993 | 607.979 ps | 1 |

At 23.4 fF the joint delay is 0.549 to 0.754 of the single-input delay. A late factor of 1, which the far-apart case needs, therefore times the joint first stage at 1.33 to 1.82 times ngspice. A late factor equal to the ratio times every A1-alone path 24.6 to 45.1 % too fast. At 2.5074 ns and 1 fF, Y crosses 50 % 42.8 ps before the inputs do, so no early factor of zero or more reproduces that stage.

The same deck with the time step cut from 0.5 ps to 0.25 ps changed no delay by more than 0.003 ps:

```
sed 's/tran 0.5p $&tstop 0 0.5p/tran 0.25p $\&tstop 0 0.25p/' mis_a21oi_joint_fall.sp > step_check.sp
PDK=ihp-sg13g2 ngspice -b step_check.sp
```

## Power in the fixture

Deck `power_fixture.sp` (93 s). Each arrangement has two sg13g2_inv_1 in series ahead of every input and four after the output. The gate under test has its own 1.2 V source and the fixture has another. Both sources are ideal and at the same voltage, so their sum is what one shared supply would deliver. The fixture source charges the gate's input pins, and the gate's source charges the first output inverter. The energy of the ideal stimulus sources is in neither reading. Power is the average over four whole periods (4 ns to 12 ns) of the 500 MHz toggle, with a 2 ps maximum step. The NAND2-only arrangement is INV(NAND(NAND(A1,A2), INV(B1))) of sg13g2_nand2_1 and sg13g2_inv_1, written in the deck.

| Toggling pin | Side states | Arrangement | Gate (`pdut`) | Fixture (`pfixture`) | Shared (`pshared`) |
|---|---|---|---|---|---|
| A1 | A2 = 1, B1 = 0 | sg13g2_a21oi_1 | 6.69724 uW | 22.7346 uW | 29.4318 uW |
| A1 | A2 = 1, B1 = 0 | NAND2-only | 14.3808 uW | 23.0417 uW | 37.4224 uW |
| B1 | A1 = A2 = 0 | sg13g2_a21oi_1 | 4.96099 uW | 23.0025 uW | 27.9635 uW |
| B1 | A1 = A2 = 0 | NAND2-only | 14.5709 uW | 23.0499 uW | 37.6208 uW |

| Toggling pin | Increase, gate only (`increase_dut_percent`) | Increase, shared supply (`increase_shared_percent`) |
|---|---|---|
| A1 | 114.727 % | 27.1496 % |
| B1 | 193.709 % | 34.5355 % |

The shared-supply reading understates the gate-only increase by a factor of 4.2 (A1) and 5.6 (B1), more than the factor of two that the review case assumed. The toggling pin alone moves the gate-only figure from 115 % to 194 %. Every output toggled (peak to peak of Y 1.34 to 1.42 V, overshoot included).

The deck then reruns the A1 case with a 0.5 ps step to 14 ns and integrates each gate's supply current over five other whole periods (3 ns to 13 ns).

| Arrangement | Average power | Charge over five periods (`pdut_check`) | Difference |
|---|---|---|---|
| sg13g2_a21oi_1 | 6.69724 uW | 6.69639 uW | 0.013 % |
| NAND2-only | 14.3808 uW | 14.3775 uW | 0.023 % |

## Not probed

The slow-down edge of the pair (A1 and A2 rising together, Y falling) was not run. Neither deck runs OpenSTA, so the path check itself and the behaviour of a negative or zero derate in OpenSTA were not tried.
