# Crossed corners

The five sign-off corners pair slow transistors with the low supply and the slow passives, and fast transistors with the high supply and the fast passives. The specification's ranges also allow the crossings, so `make crossed` runs the block benches (bias_block, capbank_block, ota_block) and the stability bench once at eight crossed corners, which `benches/crossed.toml` defines. The figures below come from `signoff sim` of each of these benches at each crossed corner on an earlier revision, on the schematic, before the OTA's sinks took eight wider fingers and sections 2 and 3 took their drawn form; `make crossed` runs the same benches one after another. In the stability bench each section's replica wraps the schematic OTA with its section's parameters, because the crossed configuration holds no layout. The stability figures below come from a revision whose replicas carried 150 and 350 fF of wire in section 1 and 20 and 40 fF in sections 2 and 3, where they now carry only the estimate between the sections, 5 and 40 fF, and whose sections 2 and 3 still had the OTA plates and bank values of before they were drawn ([the note on their margins](failures/drawn-sections-2-3-margins.md)). `make crossed` has not been run on this revision.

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
| ss_cold_high | 7.59 µA | 82.1 / 82.1 mV | 60.1 dB | 32.5 MHz | 47.7 / 92.2 µA | +1.0 / +1.0 mV | 1.0 mV |
| ss_hot_high | 8.23 µA | 64.8 / 64.8 mV | 54.1 dB | 19.4 MHz | 49.2 / 95.4 µA | +2.7 / +2.7 mV | 2.7 mV |
| ff_cold_low | 7.92 µA | 84.1 / 84.1 mV | 55.6 dB | 32.4 MHz | 45.1 / 87.0 µA | +0.8 / +0.9 mV | 0.9 mV |
| ff_hot_low | 8.59 µA | 63.9 / 63.9 mV | 49.1 dB | 21.0 MHz | 48.0 / 92.2 µA | +2.9 / +2.9 mV | 2.9 mV |
| ss_cold_fast_passives | 6.70 µA | 75.8 / 75.8 mV | 56.1 dB | 28.8 MHz | 45.8 / 87.6 µA | +1.1 / +1.1 mV | 1.1 mV |
| ss_hot_fast_passives | 7.54 µA | 55.8 / 55.8 mV | 49.8 dB | 18.7 MHz | 47.9 / 92.5 µA | +2.8 / +2.7 mV | 2.8 mV |
| ff_cold_slow_passives | 8.82 µA | 91.6 / 91.6 mV | 59.2 dB | 37.0 MHz | 47.5 / 91.8 µA | +0.8 / +0.8 mV | 0.8 mV |
| ff_hot_slow_passives | 9.28 µA | 74.1 / 74.1 mV | 52.7 dB | 21.7 MHz | 49.7 / 95.7 µA | +2.8 / +2.8 mV | 2.8 mV |

Every OTA starts, holds its pair in saturation and keeps its output common mode within 3 mV. The DC gain falls to 49.1 dB at ff_hot_low and 49.8 dB at ss_hot_fast_passives, below the plan's 50 dB budget for the integrators' Q, which no row of the specification holds directly.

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
| ss_cold_high | 55.1 / 53.6° | 57.6 / 61.0° |
| ss_hot_high | 54.4 / 56.1° | 57.1 / 61.7° |
| ff_cold_low | 48.3 / 48.3° | 53.7 / 59.2° |
| ff_hot_low | 49.5 / 50.8° | 53.8 / 57.9° |
| ss_cold_fast_passives | 51.0 / 54.5° | 51.4 / 56.0° |
| ss_hot_fast_passives | 52.9 / 53.0° | 49.9 / 54.0° |
| ff_cold_slow_passives | 51.6 / 47.9° | 59.9 / 63.6° |
| ff_hot_slow_passives | 52.3 / 54.3° | 61.4 / 66.3° |

Every loop keeps at least 45° at every crossing: the differential loops 47.9° or more, the lowest being the 2 MHz mode at ff_cold_slow_passives, and the common-mode loops 49.9° or more, the lowest at ss_hot_fast_passives. Section 2's large banks leave its differential loop crossing at the OTA's own fu in the 2 MHz mode. With the default nulling resistor that loop kept 44.5° at code 7 at ff_cold_slow_passives, where it crossed at 82 MHz, so section 2 takes a shorter one, about 10 kΩ (`doc/failures/section2-2m-margin.md`).
