# Section 2's 2 MHz loop below 45 deg at a crossed corner

At ff_cold_slow_passives, fast transistors against slow passives, the stability bench found section 2's differential loop at 44.5 deg in the 2 MHz mode at code 7, and the 10 µm plates on the sink gates (`mismatch-integrator-cm.md`) took it to 43.3 deg. The row stability_diff_2m asks for 45 deg.

## Cause

Section 2's banks are the largest of the filter, so its feedback factor is close to one and its differential loop crosses at the OTA's own unity-gain frequency, which doubles in the 2 MHz mode. That loop crossed at 82 MHz there, against 33 MHz in the 1 MHz mode, close to the OTA's second pole.

## Tried

The 10 µm Miller step that section 1 uses brought the margin to 53.0 deg, but it also lowered section 2's unity-gain frequency in the band. The clean-clone run of that revision missed mode_scale_bw at ss_hot with 1.8966 against 1.9 (bandwidth_2m -8.38 %). Smaller steps traded one figure for the other, and longer nulling legs made the margin worse.

## Fix

Section 2 keeps the 7 µm step and takes shorter nulling legs (null_leg 18 µm, about 10 kohm), which lower the crossover above the band and leave the band alone.

The crossover and margin below come from the stability bench's replicas at ff_cold_slow_passives in the 2 MHz mode at code 7, with section 1's OTA cut from the extracted layout. mode_scale_bw comes from the response bench at ss_hot with section 1 extracted. The 10 µm row's figure is from that clean-clone run, and every other figure is from ad hoc `signoff sim` runs.

| Section 2 | Crossover | Margin | mode_scale_bw at ss_hot |
|---|---|---|---|
| 7 µm step, 22.365 µm legs | 82.2 MHz | 43.3 deg | 1.9449 |
| 8 µm step | 75.7 MHz | 46.6 deg | 1.9303 |
| 9 µm step | 69.5 MHz | 49.8 deg | 1.9138 |
| 10 µm step | 63.5 MHz | 53.0 deg | 1.8966 |
| 7 µm step, 27 µm legs | 87.9 MHz | 36.3 deg | |
| 7 µm step, 18 µm legs | 74.0 MHz | 50.7 deg | 1.9437 |

At every crossing every loop now keeps at least 47.9 deg (`doc/crossed-corners.md`).
