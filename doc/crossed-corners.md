# Crossed corners

The five sign-off corners pair slow transistors with the low supply and the slow passives, and fast transistors with the high supply and the fast passives. The specification's ranges also allow the crossings, so `make crossed` runs the block benches (bias_block, capbank_block, ota_block) and the stability bench once at eight crossed corners, which `benches/crossed.toml` defines. The figures below come from one run of `make crossed` on this revision, on the schematic.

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
| ss_cold_high | 7.62 µA | 80.3 / 80.3 mV | 60.1 dB | 32.9 MHz | 47.2 / 90.8 µA | +8.5 / +8.5 mV | 9.7 mV |
| ss_hot_high | 8.23 µA | 65.0 / 65.0 mV | 53.9 dB | 19.3 MHz | 48.2 / 93.0 µA | +2.6 / +2.4 mV | 3.1 mV |
| ff_cold_low | 7.89 µA | 85.4 / 85.6 mV | 55.6 dB | 32.6 MHz | 44.9 / 86.0 µA | -4.1 / -4.8 mV | 4.7 mV |
| ff_hot_low | 8.54 µA | 67.7 / 68.0 mV | 49.0 dB | 20.9 MHz | 47.3 / 90.2 µA | -10.8 / -11.7 mV | 13.1 mV |
| ss_cold_fast_passives | 6.77 µA | 72.4 / 72.4 mV | 56.1 dB | 29.1 MHz | 45.3 / 86.6 µA | +14.8 / +14.6 mV | 18.0 mV |
| ss_hot_fast_passives | 7.56 µA | 54.6 / 54.6 mV | 49.7 dB | 18.6 MHz | 46.9 / 90.1 µA | +7.8 / +7.8 mV | 9.8 mV |
| ff_cold_slow_passives | 8.79 µA | 93.5 / 93.6 mV | 59.2 dB | 37.5 MHz | 47.2 / 90.7 µA | -7.2 / -7.8 mV | 8.1 mV |
| ff_hot_slow_passives | 9.22 µA | 78.5 / 78.7 mV | 52.6 dB | 21.6 MHz | 49.1 / 93.7 µA | -14.2 / -15.0 mV | 16.5 mV |

Every OTA starts, holds its pair in saturation and keeps its output common mode within 15 mV. The DC gain falls to 49.0 dB at ff_hot_low and 49.7 dB at ss_hot_fast_passives, below the plan's 50 dB budget for the integrators' Q, which no row of the specification holds directly. The sign-off corner ff_hot gives 49.7 dB as well (`make ota CORNER=ff_hot`).

## Bank and bias blocks

| Corner | Bank loss Ron·C·ω, 1 / 2 MHz | Worst bank parasitic, 1 MHz | Mode ratio | vcm error | Bias current |
|---|---|---|---|---|---|
| ss_cold_high | 0.0090 / 0.0083 | 228 fF | 2.0000 | 0.0 mV | 12.5 µA |
| ss_hot_high | 0.0122 / 0.0107 | 225 fF | 2.0001 | 0.0 mV | 12.5 µA |
| ff_cold_low | 0.0074 / 0.0068 | 236 fF | 2.0000 | 0.0 mV | 12.5 µA |
| ff_hot_low | 0.0099 / 0.0085 | 233 fF | 2.0000 | 0.0 mV | 12.5 µA |
| ss_cold_fast_passives | 0.0161 / 0.0155 | 211 fF | 2.0002 | 0.0 mV | 12.5 µA |
| ss_hot_fast_passives | 0.0164 / 0.0142 | 213 fF | 2.0001 | 0.0 mV | 12.5 µA |
| ff_cold_slow_passives | 0.0056 / 0.0056 | 245 fF | 2.0000 | 0.0 mV | 12.5 µA |
| ff_hot_slow_passives | 0.0085 / 0.0078 | 241 fF | 2.0000 | 0.0 mV | 12.5 µA |

The banks keep their loss below the 0.02 budget and their 2:1 mode ratio, and the bias block its vcm, at every crossing.

## Stability

| Corner | Differential, 1 / 2 MHz | Common mode, 1 / 2 MHz |
|---|---|---|
| ss_cold_high | 55.6 / 53.5° | 55.8 / 53.5° |
| ss_hot_high | 54.8 / 56.6° | 53.4 / 52.7° |
| ff_cold_low | 48.9 / 49.0° | 49.1 / 46.8° |
| ff_hot_low | 50.0 / 51.3° | 48.3 / 45.3° |
| ss_cold_fast_passives | 51.3 / 55.1° | 49.0 / 45.8° |
| ss_hot_fast_passives | 53.2 / 53.3° | 44.9 / 44.0° |
| ff_cold_slow_passives | 54.1 / 44.5° | 56.2 / 55.1° |
| ff_hot_slow_passives | 53.0 / 55.1° | 56.6 / 54.6° |

Two crossings miss the specification's 45°: the common-mode loops at ss_hot_fast_passives (44.9° and 44.0°) and the differential loops in the 2 MHz mode at ff_cold_slow_passives (44.5°). Both stand in `signoff/pending` under `crossed_stability`. They share the cause of the thin margins at the sign-off corners: slow transistors with fast passives give the smallest banks against the weakest OTAs, and fast transistors with slow passives the largest banks against the fastest ones.
