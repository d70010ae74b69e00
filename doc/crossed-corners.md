# Crossed corners

The five sign-off corners pair slow transistors with the low supply and the slow passives, and fast transistors with the high supply and the fast passives. The specification's ranges also allow the crossings, so `make crossed` runs the block benches (bias_block, capbank_block, ota_block) and the stability bench once at eight crossed corners, which `benches/crossed.toml` defines. The figures below come from `signoff sim` of each of these benches at each crossed corner on this revision, on the schematic; `make crossed` runs the same benches one after another. In the stability bench section 1's replica wraps the schematic OTA with section 1's parameters, because the crossed configuration holds no layout.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 °C | wcs |
| ss_hot_high | ss | 1.32 V | 85 °C | wcs |
| ff_cold_low | ff | 1.08 V | -40 °C | bcs |
| ff_hot_low | ff | 1.08 V | 85 °C | bcs |
| ss_cold_fast_passives | ss | 1.08 V | -40 °C | bcs |
| ss_hot_fast_passives | ss | 1.08 V | 85 °C | bcs |
| ff_cold_slow_passives | ff | 1.32 V | -40 °C | wcs |
| ff_hot_slow_passives | ff | 1.32 V | 85 °C | wcs |

## OTA block

The start-up figure is the output common mode's distance from vdd/2 20 µs after a start from 0 V, which equals that from vdd at every corner. Gain and unity-gain frequency are those of the 1 MHz mode with the block bench's load.

| Corner | Tail | Pair margin, 1 / 2 MHz | DC gain | fu | Supply per OTA, 1 / 2 MHz | Output CM error, 1 / 2 MHz | Start-up |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 7.63 µA | 79.9 / 79.8 mV | 60.2 dB | 33.3 MHz | 48.4 / 93.3 µA | +10.2 / +10.3 mV | 11.8 mV |
| ss_hot_high | 8.24 µA | 64.1 / 64.1 mV | 54.1 dB | 19.6 MHz | 49.8 / 96.1 µA | +5.4 / +5.5 mV | 6.4 mV |
| ff_cold_low | 7.89 µA | 85.3 / 85.5 mV | 55.6 dB | 32.6 MHz | 45.4 / 87.1 µA | -3.9 / -4.6 mV | 4.5 mV |
| ff_hot_low | 8.54 µA | 67.4 / 67.7 mV | 49.1 dB | 21.0 MHz | 48.2 / 92.0 µA | -10.0 / -10.6 mV | 12.1 mV |
| ss_cold_fast_passives | 6.78 µA | 71.7 / 71.7 mV | 56.3 dB | 29.5 MHz | 46.7 / 89.3 µA | +17.2 / +17.2 mV | 21.1 mV |
| ss_hot_fast_passives | 7.57 µA | 53.4 / 53.3 mV | 49.9 dB | 18.9 MHz | 48.7 / 93.6 µA | +11.4 / +11.7 mV | 14.4 mV |
| ff_cold_slow_passives | 8.79 µA | 93.5 / 93.6 mV | 59.2 dB | 37.5 MHz | 47.7 / 91.8 µA | -7.1 / -7.7 mV | 7.9 mV |
| ff_hot_slow_passives | 9.22 µA | 78.3 / 78.5 mV | 52.7 dB | 21.7 MHz | 49.8 / 95.3 µA | -13.6 / -14.2 mV | 15.8 mV |

Every OTA starts, holds its pair in saturation and keeps its output common mode within 18 mV. The DC gain falls to 49.1 dB at ff_hot_low and 49.9 dB at ss_hot_fast_passives, below the plan's 50 dB budget for the integrators' Q, which no row of the specification holds directly.

## Bank and bias blocks

| Corner | Bank loss Ron·C·ω, 1 / 2 MHz | Worst bank parasitic, 1 MHz | Mode ratio | vcm error | Bias current |
|---|---|---|---|---|---|
| ss_cold_high | 0.0094 / 0.0093 | 228 fF | 2.0000 to 2.1506 | -0.0 mV | 12.5 µA |
| ss_hot_high | 0.0128 / 0.0112 | 225 fF | 2.0000 to 2.1505 | -0.0 mV | 12.5 µA |
| ff_cold_low | 0.0078 / 0.0071 | 236 fF | 2.0000 to 2.1505 | -0.0 mV | 12.5 µA |
| ff_hot_low | 0.0104 / 0.0089 | 233 fF | 2.0000 to 2.1505 | -0.0 mV | 12.5 µA |
| ss_cold_fast_passives | 0.0167 / 0.0161 | 211 fF | 2.0000 to 2.1505 | -0.0 mV | 12.5 µA |
| ss_hot_fast_passives | 0.0172 / 0.0148 | 213 fF | 2.0000 to 2.1505 | -0.0 mV | 12.5 µA |
| ff_cold_slow_passives | 0.0059 / 0.0058 | 245 fF | 2.0000 to 2.1506 | -0.0 mV | 12.5 µA |
| ff_hot_slow_passives | 0.0090 / 0.0081 | 241 fF | 2.0000 to 2.1506 | -0.0 mV | 12.5 µA |

The banks keep their loss below the 0.02 budget, and the bias block its vcm, at every crossing. The mode ratio of sections 2 and 3 stays at 2, and section 1's is 2.15 by design, because its main plates are split 7 % towards half B (see `doc/failures/section-shift-drift.md`).

## Stability

| Corner | Differential, 1 / 2 MHz | Common mode, 1 / 2 MHz |
|---|---|---|
| ss_cold_high | 55.9 / 53.4° | 60.4 / 56.0° |
| ss_hot_high | 55.1 / 56.9° | 57.2 / 56.3° |
| ff_cold_low | 48.9 / 49.1° | 55.2 / 53.9° |
| ff_hot_low | 50.1 / 51.4° | 52.8 / 51.6° |
| ss_cold_fast_passives | 51.6 / 55.3° | 54.3 / 55.3° |
| ss_hot_fast_passives | 53.4 / 53.7° | 49.7 / 49.4° |
| ff_cold_slow_passives | 53.2 / 44.5° | 61.6 / 53.4° |
| ff_hot_slow_passives | 53.1 / 55.2° | 60.7 / 56.4° |

Every common-mode loop now keeps at least 49.4°. Section 2's differential loop keeps 44.5° in the 2 MHz mode at code 7 at ff_cold_slow_passives, fast transistors against slow passives, below the specification's 45°. That crossing stands in `signoff/pending` as crossed_stability.
