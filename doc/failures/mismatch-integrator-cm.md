# One mismatch sample leaves an integrator 33 mV off its common mode

Every command bench fails its run when an integrator's output common mode sits more than 30 mV from vdd/2 at the operating point. Over the 20 fixed-seed mismatch samples at tt, sample 5 trips that check at integrator 2I, so the response bench gives no image rejection for that sample and the two mismatch rows are not measured.

## What was run

An operating-point deck of the whole filter, with section 1 extracted and the same 20 samples (`signoff sim` of an ad hoc deck at tt, outside the project's benches), gives these common-mode offsets in the 1 MHz mode:

| Integrator | Sample 5 | Worst other sample | Sigma over 20 samples |
|---|---|---|---|
| 2I | +33.1 mV | +16.9 mV | 10.7 mV |
| 3I and the outputs | +13.0 mV | +28.5 mV | 12.4 mV |
| the other four | within 17.1 mV | | 6.1 to 9.8 mV |

The same deck on the schematic of the earlier revision 56508a7 gives 40.4 mV at 2Q in one sample, so the spread is not new. At the slow corners it is worse: `signoff sim --schematic` of the response bench at ss_cold and at ss_hot, which also ran the 20 samples there, found 16 and 9 of them beyond the 30 mV check, up to 36.5 mV at 2Q. The specification takes mismatch at tt alone, so these runs bind no row, but a die at a slow corner would show the same. That revision's clean-clone run passed its 20 samples because its extracted section drew different mismatch values.

## Cause

In sample 5 the stage-1 common mode of OTA 2I sits 11 mV below that of sample 6, which raises the drivers' current by about 30 %. The stage-1 level follows the bias diode through the stage-1 CMFB pair, and the drivers copy the bias diode at L = 0.3 µm, so their offsets add. The stage-2 CMFB amplifier must then steer the extra current into its diode, which mirrors 40 to 1 into each sink half, and its 0.6 µA tail in weak inversion has little range: its reference side takes three quarters of the tail (cmo2 37 mV above its dummy), and the sensed common mode settles 33 mV above vcm.

## Tried

A stage-2 CMFB diode and dummy four times larger (2u/4u at the same W/L) raised the OTA's output common-mode spread from 8.1 to 12.2 mV and moved its mean by 37 mV (`signoff sim` of ota_block at tt over 20 samples, ad hoc), because the longer diode no longer matches the 2 µm sinks. It was dropped.

This is not fixed yet. The stage-2 CMFB needs more range for the drivers' spread, or the drivers a smaller spread, and both rows stand in `signoff/pending`.
