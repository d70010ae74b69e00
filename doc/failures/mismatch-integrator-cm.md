# One mismatch sample left an integrator 33 mV off its common mode

Every command bench fails its run when an integrator's output common mode sits more than 30 mV from vdd/2 at the operating point. Over the 20 fixed-seed mismatch samples at tt, sample 5 tripped that check at integrator 2I, so the response bench gave no image rejection for that sample and the two mismatch rows were not measured.

## What was run

An operating-point deck of the whole filter, with section 1 extracted and the same 20 samples (`signoff sim` of an ad hoc deck at tt, outside the project's benches), gave these common-mode offsets in the 1 MHz mode:

| Integrator | Sample 5 | Worst other sample | Sigma over 20 samples |
|---|---|---|---|
| 2I | +33.1 mV | +16.9 mV | 10.7 mV |
| 3I and the outputs | +13.0 mV | +28.5 mV | 12.4 mV |
| the other four | within 17.1 mV | | 6.1 to 9.8 mV |

The same deck on the schematic of the earlier revision 56508a7 gave 40.4 mV at 2Q in one sample, so the spread was not new. At the slow corners it was worse: `signoff sim --schematic` of the response bench at ss_cold and at ss_hot, which also ran the 20 samples there, found 16 and 9 of them beyond the 30 mV check.

## Cause

The stage-2 CMFB amplifier had a diode load. Its reference branch fed a 1u/2u diode that mirrored 40 to 1 into each sink half, so the sinks' current could only move as far as the pair's split moved, and the stage-2 CM loop had 16 dB of DC gain (stability bench replica of section 3 at ff_cold). With a diode load the output common mode must move by about 2nVt times the relative change in the drivers' current. In sample 5 the stage-1 common mode of OTA 2I sat 11 mV below that of sample 6, because the stage-1 level follows the bias diode through the stage-1 CMFB pair and the drivers copy that diode at L = 0.3 µm, so the drivers' current rose by about 30 % and the output common mode by 33 mV. The 0.6u/0.3u tail also moved from 0.51 to 0.73 µA over the corners while the diode's share stayed near 0.33 µA, which put the split off balance by up to 18 mV at ss_cold before any mismatch.

## Tried

A stage-2 CMFB diode and dummy four times larger (2u/4u at the same W/L) raised the OTA's output common-mode spread from 8.1 to 12.2 mV and moved its mean by 37 mV (`signoff sim` of ota_block at tt over 20 samples, ad hoc), because the longer diode no longer matched the 2 µm sinks. It was dropped.

## Fix

The dummy became the diode of a current mirror, and the device on cmo2 its output, so the pair drives the sink gates from a high-impedance node and the stage-2 CM loop has about 50 dB of DC gain. The pair now balances whatever current the sinks need, and the output common mode follows the pair's and mirror's offsets alone. A mirror load doubles the high-frequency gain and moves the dominant pole down to a few kilohertz, which left section 3's stage-2 loop 33 deg at ff_cold. Two changes restore the margin:

- The tail runs at about 0.16 µA (0.6u/2.4u), so the loop crosses near 2 MHz as before.
- The Miller plates from the outputs to the sink gates grow from 7 to 10 µm, which splits the loop's poles further.

The larger plates cost section 2's differential loop in the 2 MHz mode about 0.7 deg, which `section2-2m-margin.md` takes up.

## Result

The same operating-point deck over the 20 samples at tt, on the schematic of pole1, now gives a worst integrator offset of 11.1 mV and a sigma of 2.5 to 4.2 mV. The OTA block alone keeps its output common mode within 1.1 to 2.8 mV of vdd/2 at tt, ss_cold and ff_hot, against +17.8 and -13.2 mV with the diode load. The sign-off figures of this revision are in the README.
