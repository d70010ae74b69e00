# Sections 2 and 3 lost loop margin once drawn

With all three sections simulated from their layouts, the stability bench (`signoff sim signoff/licpoly.toml stability`, every replica built from its own section's extracted OTA) missed both differential rows at tt, 44.2° and 43.2°, and at ff_cold it gave 39.7° and 37.9° for section 3's differential loop and 43.7° for section 2's stage-1 CM loop in the 1 MHz mode, all against 45°. The same circuits with schematic OTAs and estimated wire loads of 20 and 40 fF had given at least 47.6°. On the first layout of the three sections, section 2's section bench also stopped in the 2 MHz mode at tt and ss_hot on an output common mode 43 and 59 mV from vdd/2: the common mode swung from 0.563 to 0.639 V at about 1.17 MHz in a 30 µs transient, while the schematic held it within 1.2 mV. That ringing was gone on the next layout revision, with the switch rows merged and the banks drawn as plate fields, before any circuit change.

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

## Fix

Section 2's OTAs take 10 µm sense plates and 15 µm Miller plates, and section 3's take 20 µm Miller plates, a 10 µm step, 10 µm sense plates and 12 µm stage-2 CM plates (`spice/pole2.sp`, `spice/pole3.sp`). At ff_cold the lowest margin is then 48.5°, section 2's differential loop in the 2 MHz mode.
