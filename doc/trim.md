# Trim

The chip holds a single static trim word (trim2 to trim0), so the trim search chooses the one code that minimises the larger centre-frequency error of the two modes, and every row of both modes uses that code. The search picks one code for each process corner at 27 °C and 1.2 V, and the code is held over supply and temperature. The response bench prints the untrimmed error, at the nominal code 3, beside the figures.

## Codes at the sign-off corners

The datasheet (`doc/datasheet.md`) lists the code that the search chooses at each sign-off corner and the centre error that the nominal code 3 leaves at the corner itself, from the response bench's printout in the last clean-clone sign-off run. Beside the search's code it gives the code that the tuning loop's bench `tune` prints as `code = N` in its log at the same corner, or "not in this run" where the run holds no such bench.

## Trim search

The search walks from the nominal code instead of sweeping all eight, and its first run sweeps the nominal code alone. A neighbouring code moves the centre by the ratio r of the two banks, so it can only do better when the larger error of the two modes exceeds |1 - r| / (1 + r), 2.9 % at code 3. When both errors of the best code swept lie within 70 % of that bound (2.04 % at code 3), the walk stops there, and a bank whose step is a quarter smaller than the design's still cannot hide a better code.

Otherwise the reciprocal of the centre frequency is nearly linear in the code, so a straight line through the codes swept predicts the best one, and the next run sweeps the predicted code and its two neighbours where they are new. A line through one code takes its slope from the design step, 6 % of the bank at code 3. The walk then stops once the best code swept has both of its neighbours swept, or its one neighbour at code 0 or 7. As long as the centre falls with every code step, the larger error of the two modes falls to a single minimum and rises after it, so the walk picks the same code as a sweep of all eight. If the swept centres do not fall with the code, the search sweeps every code. A die near the typical corner settles in its first run, on one code, and a die at a process corner takes one or two more.

Each search sweep drives I and Q in quadrature at +IF, so one sweep gives the +IF response that the I-alone and Q-alone sweeps of the response bench give together, and the search needs half the sweeps. The search keeps the 461 points of the response bench's sweeps, which cost little beside the operating point (see [Run time](benches.md#run-time)), because the choice for a die midway between two codes can turn on 0.01 %, as much as the interpolated edges of a 116-point sweep move.

## Die between two codes

A die can also need a code midway between two codes. The midcode bench builds one from the typical corner with the kit's worst-case resistors (`res_wcs`, rppd 10 % above typical), trims it at 27 °C and 1.2 V, and holds the code at both temperature ends and both supply ends. Its rows, midcode_centre_1m and midcode_centre_2m, are the project's own and hold at the typical corner alone. In the clean-clone `.ci/run` of commit 0bae292, with all three sections extracted, the bench's printout shows that the die needs code 1.39 in the 1 MHz mode and 1.31 in the 2 MHz mode:

| Code | Centre, 1 MHz mode | Centre, 2 MHz mode |
|---|---|---|
| 0 | 1.1242 MHz | 2.2364 MHz |
| 1 | 1.0342 MHz | 2.0491 MHz |
| 2 | 0.9508 MHz | 1.8974 MHz |
| 3 | 0.8958 MHz | 1.7778 MHz |

The search picks code 1, whose larger error at 27 °C is +3.42 %. With code 1 held, the centre errors are:

| Conditions | 1 MHz mode | 2 MHz mode |
|---|---|---|
| -40 °C, 1.08 V | +3.30 % | +2.78 % |
| -40 °C, 1.32 V | +3.02 % | +2.49 % |
| 85 °C, 1.08 V | +3.11 % | +1.76 % |
| 85 °C, 1.32 V | +2.99 % | +1.66 % |

Both rows are met, with 1.70 % left in the 1 MHz mode at -40 °C and 1.08 V.
