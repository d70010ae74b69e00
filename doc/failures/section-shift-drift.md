# Section 1 alone drifted out of its trim window

The locked row section_shift trims the drawn section 1 alone at 27 °C and 1.2 V and holds its complex-pole centre within 5 % at each corner. The extracted section gave -8.14 % at ss_hot and +5.95 % at ff_cold (`signoff sim` of the section bench, section 1 extracted), with the search already at code 0 and code 7.

## Cause

Two errors added up, read from the bench's printout of the search and of the corner.

1. The 2 MHz mode sat 2.6 % below the 1 MHz mode at every corner (tt trimmed: -0.36 % and -2.99 %). In the 2 MHz mode the mode switch still hangs its junction on the virtual ground, and the OTA's doubled unity-gain frequency does not quite double, so half A alone is a little too large.
2. At one code the centre moved 5.5 points between 27 and 85 °C at ss (4.4 of them with the supply held at 1.2 V, `--at vdd=1.2`) and 4.5 points between 27 and -40 °C at ff. Section 1 carries the largest sum of conductances at its virtual grounds, 120 µS with the 12.5 kΩ input resistor, so its integrators have the largest error ΣG/(C·ωu), and the weak-inversion pair's gm, and with it ωu, falls as the temperature rises.

## Attempts

| Change, tried on the section bench alone | ss_hot | ff_cold |
|---|---|---|
| none | -8.14 % | +5.95 % |
| 10 µA reference made to track T/R, as a constant-gm cell would (a behavioural source in the fixture) | -7.04 % | +4.84 % |
| Miller plates 14 to 11 µm in section 1, banks unchanged | -8.24 % | +9.35 % |
| main plates split 3.4 % from half A to half B | -5.79 % | +5.91 % |
| split, 11 µm Miller plates and the banks refitted | -3.07 % | +4.62 % |

The reference that tracks T/R removed only a point, so most of the drift is not the bias. The smaller Miller plates raise section 1's ωu by about 1.6 and cut the drift at ss from 5.5 to 4.4 points, but move the centre up 4.6 % at tt, out of the trim range at ff, until the banks grow to match. The split aligns the two modes.

## Fix

Section 1 takes all three, and one more change that the smaller Miller plates need. Its OTAs have Miller plates of 11 µm (the OTA parameter miller_side). With them the differential loop of the drawn OTA kept only 44.7° at ff_cold in the 2 MHz mode at code 7 (stability replica from the extracted OTA), so the Miller step of the 2 MHz mode grows from 7 to 10 µm (step_side), which gives 51.0°. The larger step lowers the 2 MHz centre by 2.9 %, so its main plates are split 7 % from half A to half B (the bank parameter split), and cbase is 2.143 pF with cstep 0.157 pF, refitted so that the ss and ff ends both land inside the range.

| Corner | Code | Trimmed error, 1 MHz / 2 MHz, worse of the two |
|---|---|---|
| tt | 3 | -0.64 % |
| ss_cold | 0 | +3.46 % |
| ss_hot | 0 | -4.43 % |
| ff_cold | 7 | +4.41 % |
| ff_hot | 7 | -2.76 % |

The figures come from `signoff sim` of the section bench at each corner, section 1 extracted. The margin is under 1 % at ss_hot and ff_cold: a section that must hold 5 % on its own after a trim at 27 °C has little room while its integrators' error is this large.
