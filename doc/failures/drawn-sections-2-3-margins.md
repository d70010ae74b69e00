# Sections 2 and 3 lost loop margin once drawn

With all three sections simulated from their layouts, the stability bench (`signoff sim signoff/licpoly.toml stability`, every replica built from its own section's extracted OTA) missed both differential rows at tt, 44.2° and 43.2°, and at ff_cold it gave 39.7° and 37.9° for section 3's differential loop and 43.7° for section 2's stage-1 CM loop in the 1 MHz mode, all against 45°. The same circuits with schematic OTAs and estimated wire loads of 20 and 40 fF had given at least 47.6°. On the first layout of the three sections, section 2's section bench also stopped in the 2 MHz mode at tt and ss_hot on an output common mode 43 and 59 mV from vdd/2: the common mode swung from 0.563 to 0.639 V at about 1.17 MHz in a 30 µs transient, while the schematic held it within 1.2 mV. That ringing was gone on the next layout revision, with the switch rows merged and the banks drawn as plate fields, before any circuit change. Without section 2's larger sense plates, the response bench at ss_hot on the later layout still stopped on integrator 2I's common mode, 30.9 mV from vdd/2 in the 2 MHz mode (`signoff sim signoff/licpoly.toml response --corner ss_hot --samples 0`).

## Cause

Each drawn section carries 100 to 140 fF of wiring on each virtual ground and about 210 fF on each integrator output, against the 20 and 40 fF that the schematics had assumed, and its OTAs carry their own wiring on the stage-1 outputs and on cmsense1. Run alone at tt, section 3's loop at code 7 gave 51.7° with the schematic OTA and the old loads, 48.1° with the schematic OTA and the drawn loads, 46.4° with the drawn OTA and the old loads and 43.5° with both, so each part costs a few degrees. Section 3 suffers most because it also drives the 2 pF sampling load through 1 kΩ. Section 2's stage-1 CM loop is the one that section 1 lost to its wiring on cmsense1 ([the note on the drawn section's CM loop](drawn-section-cm-loop.md)).

## Attempts

Every run is `signoff sim signoff/licpoly.toml stability --corner ff_cold` with all three sections extracted. The columns give the lowest margin of each kind, and in the last three runs section 2 takes 10 µm sense plates and 15 µm Miller plates.

| Section 3's OTA | Differential, 1 MHz | Differential, 2 MHz | CM, 1 MHz | CM, 2 MHz |
|---|---|---|---|---|
| as before: Miller 14 µm, step 7 µm, null legs 32.4 µm | 39.7° | 37.9° | 43.7° | 50.2° |
| null legs 40 µm | 40.6° | 36.2° | 43.7° | 50.0° |
| Miller 16 µm | 46.5° | 42.3° | 41.5° | 46.1° |
| Miller 16, step 10, sense 10, CM plates 12 µm | 44.4° | 42.5° | 57.0° | 60.3° |
| Miller 17, step 9, sense 10, CM plates 12 µm | 47.7° | 43.7° | 57.0° | 59.9° |
| Miller 16, step 10, CM plates 13 µm | 45.8° | 43.4° | 50.5° | 57.7° |
| Miller 19, step 9, sense 10, CM plates 12 µm | 54.3° | 47.0° | 55.5° | 57.7° |
| Miller 20, step 10, sense 10, CM plates 12 µm | 56.1° | 48.5° | 54.4° | 56.1° |
| Miller 18, step 12, sense 10, CM plates 12 µm | 51.0° | 47.6° | 56.7° | 56.9° |

Longer null legs helped one mode and hurt the other. Larger Miller plates lowered section 3's crossover and bought differential margin, but they also slowed its CM loops, which the larger sense plates (as in section 1) and larger stage-2 CM plates, now the OTA parameter cm2_side, gave back.

## The band at ss_hot

Larger Miller plates lower an integrator's unity-gain frequency, and its excess phase then narrows the filter's band. With the plates of the last row above, the response bench (`signoff sim signoff/licpoly.toml response --corner ss_hot --samples 0`) gave bandwidths of -17.3 % and -24.6 % and a mode ratio of 1.82, against ±10 % and 1.9 to 2.1, and even the OTAs' first plates with only the larger sense plates gave -9.8 % and -12.9 %. The banks' lead resistors, whose zero gives each integrator phase lead, widen the band again but cost some of the differential margin. Each line of the next table comes from the stability bench at ff_cold and the response bench at ss_hot on the same tree. Section 2 takes 10 µm sense plates and 15 µm Miller plates throughout, and section 3 10 µm sense plates and 12 µm stage-2 CM plates.

| Section 3's Miller and step | Lead resistors, sections 2 and 3 | Differential, 2 MHz, ff_cold | Bandwidth, 1 and 2 MHz, ss_hot |
|---|---|---|---|
| 17 and 9 µm | 1.6 and 3.3 kΩ | 41.8° | -4.0 and -8.2 % |
| 16 and 10 µm | 1.8 and 3.8 kΩ | 39.8° | -1.6 and -5.1 % |
| 19 and 9 µm | 1.8 and 3.8 kΩ | 44.4° | -3.5 and -7.0 % |
| 20 and 10 µm | 2.0 and 4.3 kΩ | 45.9° | -2.3 and -5.6 % |
| 22 and 10 µm | 2.2 and 4.8 kΩ | 46.9° | -2.0 and -4.5 % |

With the last line the band at ff_cold stays within 0.8 %, and the filter's centre at ss_hot within 0.7 %. Section 3 alone, on its section bench, then drifted to -9.9 % at ss_hot at code 0, the end of its range, because its slower integrators drift further from 27 to 85 °C.

## Fix

Section 2's OTAs take 10 µm sense plates and 15 µm Miller plates and its banks 2.2 kΩ lead resistors, and section 3's OTAs take 22 µm Miller plates, a 10 µm step, 10 µm sense plates and 12 µm stage-2 CM plates, with 4.8 kΩ lead resistors and cbase lowered from 2.365 to 2.20 pF for its range at ss_hot (`spice/pole2.sp`, `spice/pole3.sp`).
