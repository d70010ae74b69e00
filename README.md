# licpoly

licpoly is the channel filter of a BLE low-IF receiver: an active-RC complex bandpass filter in IHP SG13G2 at 1.2 V. Its lowpass prototype is a third-order Butterworth ladder in leapfrog form, and resistors between each I integrator and its Q partner shift every pole to the IF. The mode pin selects a 1 MHz IF with a 1 MHz bandwidth for 1 Mb/s, or a 2 MHz IF with a 2 MHz bandwidth for 2 Mb/s. Its main figure is image rejection, the gain at +IF over the gain at -IF.

```
 I path  inI ─Rsrc─Rin─►[ I1 ]──R12──►[ I2 ]──R23──►[ I3 ]──Riso──► outI  2 pF + wire
                          ▲  └─Rt1─┘   │  ▲          │  └─Rt3─┘
                          └────R21─────┘  └───R32────┘
                        RIF1 ↕         RIF2 ↕        RIF3 ↕     (Q into I straight, I into Q crossed)
 Q path  inQ ─Rsrc─Rin─►[ Q1 ]──R12──►[ Q2 ]──R23──►[ Q3 ]──Riso──► outQ  2 pF + wire

 integrator = two-stage Miller OTA (ota.sp) + capacitor bank with phase-lead resistor (capbank.sp) per side
 ibias 10 uA ─► bias ─► modebias ─► six OTA bias currents, doubled in the 2 MHz mode
                  └──► vcm = vdd/2, modeb                 mode, trim[2:0] ─► every capbank and OTA
```

## Results

The table gives the worst figure of each row of `signoff/licpoly.limits.toml` and of the project's own rows in `signoff/licpoly.toml` over the five sign-off corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, which span 1.08 to 1.32 V and -40 to 85 °C) and, for the two mismatch rows, over 20 fixed-seed mismatch samples at tt. The column "Section 1 extracted" comes from the clean-clone `.ci/run` (`make signoff`) of this revision, in which section 1 is the netlist extracted from its layout (capacitance only, `build/signoff/licpoly/netlists/pole1.spice` with 2127 wiring capacitors) and sections 2 and 3 are schematics with estimated wire loads. signoff's own table labels these rows "on the schematic". The column "Schematic" comes from `signoff sim --schematic` of each bench at each corner on the same revision, with every section a schematic; the mismatch rows were not run that way. In the stability rows section 1's replica holds OTA I cut from the extracted section in the first column and the schematic OTA in the second, and the model is not built.

| Row | Limit | Section 1 extracted | Where | Schematic | Where |
|---|---|---|---|---|---|
| image_rejection_1m | at least 30 dB | 35.16 dB | ff_cold | 34.87 dB | ff_cold |
| image_rejection_2m | at least 30 dB | 35.35 dB | ff_cold | 35.00 dB | ff_cold |
| image_rejection_mismatch_1m | at least 28 dB | 34.75 dB | tt sample 16, 20 samples | not run | |
| image_rejection_mismatch_2m | at least 28 dB | 34.44 dB | tt sample 16, 20 samples | not run | |
| centre_frequency_1m | -5 to 5 % | -1.93 % | ff_hot | -1.98 % | ff_hot |
| centre_frequency_2m | -5 to 5 % | -2.20 % | ff_hot | -1.96 % | ff_hot |
| noise_1m | at most 150 uVrms | 79.8 uVrms | ss_hot | 80.6 uVrms | ss_hot |
| im3_1m | at most -40 dBc | -65.2 dBc | ss_cold | -68.4 dBc | ss_hot |
| supply_1m | at most 350 uA | 309.3 uA | tt | 309.4 uA | tt |
| supply_2m | at most 600 uA | 585.3 uA | tt | 585.4 uA | tt |
| image_rejection_stretch_1m (stretch) | at least 33 dB | 35.16 dB | ff_cold | 34.87 dB | ff_cold |
| image_rejection_stretch_2m (stretch) | at least 33 dB | 35.35 dB | ff_cold | 35.00 dB | ff_cold |
| function_1m | at least 30 dB | 36.07 dB | tt | 35.69 dB | tt |
| function_2m | at least 30 dB | 36.44 dB | tt | 36.01 dB | tt |
| passband_swap_1m | at least 30 dB | 35.16 dB | ff_cold | 34.87 dB | ff_cold |
| passband_swap_2m | at least 30 dB | 35.35 dB | ff_cold | 35.00 dB | ff_cold |
| output_cm_1m | at most 30 mV | 2.8 mV | ff_hot | 2.8 mV | ff_hot |
| output_cm_2m | at most 30 mV | 2.8 mV | ff_hot | 2.8 mV | ff_hot |
| mode_scale_fc | 1.9 to 2.1 | 2.009 | ss_cold | 2.013 | ss_cold |
| mode_scale_bw | 1.9 to 2.1 | 1.944 | ss_hot | 1.966 | ss_hot |
| bandwidth_1m | -10 to 10 % | -3.39 % | ss_hot | -2.02 % | ff_cold |
| bandwidth_2m | -10 to 10 % | -6.11 % | ss_hot | -3.45 % | ss_hot |
| stability_diff_1m | at least 45 deg | 47.9 deg | ff_cold | 47.9 deg | ff_cold |
| stability_diff_2m | at least 45 deg | 47.6 deg | ff_cold | 47.6 deg | ff_cold |
| stability_cm_1m | at least 45 deg | 55.0 deg | ff_cold | 55.0 deg | ff_cold |
| stability_cm_2m | at least 45 deg | 59.5 deg | ff_hot | 59.5 deg | ff_hot |
| model_agreement | at most 3 dB | not built yet | | | |
| midcode_centre_1m (own row) | -5 to 5 % | +3.71 % | tt, worst-case resistors | +3.68 % | tt |
| midcode_centre_2m (own row) | -5 to 5 % | +4.22 % | tt, worst-case resistors | +4.34 % | tt |

Over the 20 fixed-seed mismatch samples at tt, with section 1 extracted, image rejection stays at or above 34.75 dB in the 1 MHz mode and 34.44 dB in the 2 MHz mode. The stage-2 CMFB amplifier drives the sink gates through a current mirror, so each integrator's output common mode stays within 11.1 mV of vdd/2 in every sample (an operating-point deck of this OTA in the schematic filter at tt over the same 20 samples, run outside the benches). With its earlier diode load one sample in 20 left an integrator 33 mV off, which the benches' 30 mV check rejected (`doc/failures/mismatch-integrator-cm.md`). The first layout of section 1 rang in common mode at ff_hot in the 2 MHz mode; the layout and the OTA were changed, and `doc/failures/drawn-section-cm-loop.md` tells how.

The trim search picks one code for each process corner at 27 °C and 1.2 V, and the code is held over supply and temperature. The centre-frequency errors at the corner itself, with section 1 extracted, from the response bench's printout in the clean-clone `.ci/run` of this revision, are:

| Corner | Code | Untrimmed error, 1 MHz / 2 MHz | Trimmed error, 1 MHz / 2 MHz |
|---|---|---|---|
| tt | 3 | -0.39 / -0.41 % | -0.39 / -0.41 % |
| ss_cold | 0 | -17.89 / -17.74 % | +1.35 / +1.80 % |
| ss_hot | 0 | -18.87 / -18.97 % | +0.09 / +0.39 % |
| ff_cold | 7 | +24.04 / +24.25 % | -0.67 / -0.63 % |
| ff_hot | 7 | +22.53 / +22.25 % | -1.93 / -2.20 % |

The untrimmed error is that of the nominal code 3.

A die can also need a code midway between two codes. The midcode bench builds one from the typical corner with the kit's worst-case resistors (`res_wcs`, rppd 10 % above typical), trims it at 27 °C and 1.2 V, and holds the code at both temperature ends and both supply ends. In the clean-clone `.ci/run` of this revision, with section 1 extracted, the bench's printout shows that the die needs code 1.44 in the 1 MHz mode and 1.47 in the 2 MHz mode:

| Code | Centre, 1 MHz mode | Centre, 2 MHz mode |
|---|---|---|
| 0 | 1.1125 MHz | 2.2323 MHz |
| 1 | 1.0325 MHz | 2.0689 MHz |
| 2 | 0.9611 MHz | 1.9263 MHz |
| 3 | 0.9030 MHz | 1.8084 MHz |

The search picks code 1, whose larger error at 27 °C is +3.45 %. With code 1 held, the centre errors are:

| Conditions | 1 MHz mode | 2 MHz mode |
|---|---|---|
| -40 °C, 1.08 V | +3.71 % | +4.22 % |
| -40 °C, 1.32 V | +3.70 % | +4.18 % |
| 85 °C, 1.08 V | +2.39 % | +2.43 % |
| 85 °C, 1.32 V | +2.42 % | +2.41 % |

Both rows are met, with 0.78 % left in the 2 MHz mode at -40 °C and 1.08 V.

Open items are listed in `signoff/pending`, which CI prints.

## Constant-shape mode scaling

The 2 MHz mode halves every integrating capacitor and doubles every OTA's current, while the resistors stay the same. Each OTA's bias diode, tail, input pair, loads and output stage are built as two matched halves, and the 1 MHz mode turns one half off, so the current density and therefore every device's operating point is the same in both modes. The unity-gain frequency then doubles with the capacitance halved, the integrators' excess-phase error ΣG/(C·ωu) stays the same, and so does the phase-lead correction. The normalised response is therefore the same in both modes, the centre frequency and bandwidth scale by two, and one trim word centres both modes. Part of each OTA's load does not scale with the mode (the sampling capacitor behind the isolation resistor, the wiring and the sense capacitors), so a small Miller capacitance step is switched in for the 2 MHz mode to hold the bandwidth ratio near two. Section 1, whose OTAs run with smaller Miller plates and a larger step, still sat 3 % low in its 2 MHz mode, so its banks put 7 % more of the main capacitance in the half that the 2 MHz mode switches off.

## Running it

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | Creates `.venv` with numpy, scipy, matplotlib and pytest |
| `make typical` | Runs every row bench at the typical corner and prints its table (`CORNER=ss_hot` picks another corner) |
| `make test` | Runs the pytest tests of the measurement code, the trim search and the run folders |
| `make check` | Runs the tests, draws section 1, then runs `signoff run` on every configuration in `signoff/`, as CI does |
| `make ota`, `make capbank`, `make bias` | Run a block bench at `CORNER` |
| `make crossed` | Runs every block bench and the stability bench at eight crossed corners (`benches/crossed.toml`), outside CI |
| `make layout` | Draws section 1 into `build/gds/pole1.gds` (needs `PYTHON_EXE`, a Python with the klayout module) |
| `make layout-check` | Draws section 1, then runs its DRC, LVS and extraction |
| `make section` | Draws section 1 and runs the section bench on its extracted netlist at `CORNER` |
| `make layout-plot` | Draws section 1 and writes `doc/pole1_layout.png` |

`make typical` runs the row benches one after another on one core, and at the typical corner also the midcode bench. The whole sign-off runs every bench at five corners of process, supply and temperature, and the response bench also over 20 fixed-seed mismatch samples.

## Layout of section 1

![Section 1 layout](doc/pole1_layout.png)

Section 1 (`pole1` in `spice/pole1.sp`) is drawn by `layout/pole1.py` with klayout.db and the kit's PCells. The I half lies left of a vertical axis and the Q half is its mirror image. Each OTA sits next to the axis, the four cross-coupling resistors lie on it, and the two capacitor banks of each side stand one above the other at the outer edge.

Every block is built from rows. A row holds single-finger devices and ties, and a channel of Metal3 tracks runs above it, one track for each net that the row uses. Each terminal rises on Metal2 (TopMetal1 and Metal5 for a MIM plate) straight onto its net's track, and Metal4 spines at the block's side join the tracks of a net across channels. The spines of the block ports run down into the global channel along the bottom edge, where the section's ports are labelled. The I and Q halves of a port pair share one track, split at the axis, so their wires have equal length. In each channel the p nets start from one edge and the n nets from the other, with a supply or bias net between them. The nets of each common-mode loop (cmo1 and cmsense1, cmo2 and cmsense2) lie beside a supply, a grounded shield track, a quiet bias or a net of their own loop, never beside an output or a net of the other loop, and the sink rows alternate which output lies beside the sink gates' switch net. In the netlist extracted by the clean-clone `.ci/run` of this revision, the two outputs of an OTA carry 363 and 415 fF of wiring and couple to each other by 11 fF, and each virtual ground of an outer bank carries about 30 fF more than its partner, because its spines pass the inner bank.

The devices are matched as follows.

| Devices | Arrangement |
|---|---|
| OTA sinks, tails, input pair, cascodes, loads and drivers | the A and B halves and the p and n sides interleave in mirrored patterns, with a dummy finger at each row end |
| bank plates | half A's units around its main plate in one row, half B's in the next, with a dummy plate at each row end whose top plate is tied to the shared bottom plate |
| cross-coupling resistors | each is two straight segments in series, placed in the order ip, qp, in, qn, qn, in, qp, ip about the axis |

Every device size sits in the table at the top of `layout/pole1.py`, under its schematic instance name. Nets come from the schematic, and each row's tracks and each block's spines are spelled out in the script. A size change is one line in that table and the same change in the schematic. A resistor that is bent is written in the schematic as the PCell draws it, with the length of one leg and the bends.

The checks run from `signoff/pole1.toml`, which includes the locked `signoff/pole1.limits.toml`.

| Figure | Value |
|---|---|
| cell size | 612.6 um x 298.8 um |
| devices in `build/signoff/pole1/netlists/pole1.spice` | 960 (610 NMOS and 220 PMOS fingers, 80 of them shorted dummies, 102 MIM plates, 28 resistors) and 2127 wiring capacitors |
| wiring at the section's nets | 123 to 154 fF at each virtual ground, 363 to 416 fF at each integrator output |
| DRC | no errors, 42 s |
| LVS | match, 7 s |
| extraction, capacitance only | 6 s |

The times come from the clean-clone `.ci/run` of this revision, in which the filter's configuration ran beside the section's. The device counts and the wiring figures come from the netlist that the same run extracts from this revision's layout, and the wiring figures sum every wiring capacitor that touches the net, coupling included.

The fault `tests/faults/pole1_bank_bit.patch` swaps two trim bits of one Q-side bank, and LVS catches it.

### Section bench

The row `section_shift` of `signoff/pole1.limits.toml` holds the drawn section's complex pole within 5 % of its target after trim. The command bench `section` (`benches/section.py`) simulates the extracted `pole1` netlist that signoff hands over, alone but in the surroundings that it has in the filter.

| Part | In the bench |
|---|---|
| drive | the mixer-TIA stand-in, a source at vdd/2 behind 1 kΩ on each side, then Rin; Q lags I by 90° |
| termination | Rt1, 100 kΩ from each integrator output back to its virtual ground |
| load | R12, 100 kΩ from each integrator output to vdd/2, and R21, 100 kΩ from vdd/2 into each virtual ground |
| bias | `spice/bias.sp` and `spice/modebias.sp` with the 10 µA reference, the spare mirror outputs sinking into vdd |
| mode and trim | static levels through 1 kΩ |

No wire-load estimates are added, because the extracted netlist carries the section's own wiring. The fixture is `benches/section_fixture.spice`, and the bench copies it with the two bias blocks into each run folder.

With the quadrature drive the AC response is the +IF response, whose peak is the section's centre, 1/(RIF1·C1) = 1.000 MHz or 2.000 MHz. Each sweep takes 26 points from 0.5 to 1.75 times the IF. The centre is the vertex of a parabola through 1/gain² at the three highest points, which is exact for a first-order complex pole, and of the I and Q outputs the one farther from the target counts.

The bench runs in two steps:

1. `benches/section_search.sp` sweeps the codes that the trim walk asks for (see Trim search below) in both modes at 27 °C and 1.2 V for the corner's process, with a copy of the corner's header in which only those two lines change. The one code that minimises the larger error of the two modes is chosen.
2. `benches/section.sp` runs both modes at the corner's own temperature and supply, at that code and at the nominal code 3. It fails when an integrator's output common mode sits more than 30 mV from vdd/2 after the operating point.

Each deck prints the temperature and supply that it ran at, and the bench fails when they differ from those intended. It prints `shift_err_pct`, the signed error of larger magnitude of the two modes, and beside it each mode's centre and error, the untrimmed error and the code. `make section` runs it at `CORNER`.

Every operating point is a transient one, because Newton iteration and its stepping fail on the extracted section and only waste time before ngspice falls back. On the revision that first drew the section, the schematic ran about five times faster than the extracted section (`signoff sim signoff/pole1.toml section` with and without `--schematic`).

The extracted section at each corner gives these figures in the clean-clone `.ci/run` of this revision:

| Corner | Code | Untrimmed error, 1 MHz / 2 MHz | Trimmed error, 1 MHz / 2 MHz |
|---|---|---|---|
| tt | 3 | +0.00 / -0.65 % | +0.00 / -0.65 % |
| ss_cold | 0 | -15.09 / -15.29 % | +3.40 / +3.42 % |
| ss_hot | 0 | -19.85 / -20.77 % | -3.31 / -4.43 % |
| ff_cold | 7 | +26.85 / +27.13 % | +4.44 / +4.30 % |
| ff_hot | 7 | +19.14 / +17.23 % | -1.24 / -2.77 % |

Section 1 has the largest sum of conductances at its virtual grounds, mostly the 12.5 kΩ input resistor, so its integrators carry the largest error ΣG/(C·ωu), and the weak-inversion input pair's gm falls as the temperature rises. Section 1's OTAs therefore take smaller Miller plates than the other sections' for a higher ωu, with a larger 2 MHz Miller step, and its banks split their main plates so that the two modes share one code. `doc/failures/section-shift-drift.md` gives the attempts and the figures that led there. The cold corners keep less than 1 % of margin.

## Benches

Every bench drives the filter from a mixer-TIA stand-in, a source at vdd/2 behind 1 kΩ on each side, and loads each output with a 2 pF cap_cmim and 50 fF of wire. The bias current comes from a 10 µA source from vdd, and the mode and trim pins are driven through 1 kΩ from static levels.

| Bench | Kind | What it measures |
|---|---|---|
| response | command, `benches/response.py` | trim search at 27 °C and 1.2 V, then both modes at the corner: image rejection, swapped image rejection, centre and bandwidth errors, mode ratios |
| noise | command, `benches/noise.py` | input-referred noise per branch, 0.5 to 1.5 MHz, 1 MHz mode |
| im3 | command, `benches/im3.py` | IM3 of two quadrature tones set to 200 mVpp at the output, 1 MHz mode |
| midcode | command, `benches/midcode.py` | a die midway between two codes, typical corner with worst-case resistors: trim search at 27 °C and 1.2 V, then the largest centre error of each mode at -40 and 85 °C and 1.08 and 1.32 V |
| supply | deck, `benches/supply.sp` | supply current in each mode from a transient, typical corner |
| startup | deck, `benches/startup.sp` | worst common-mode error of all six integrators and the outputs after start from rest, from 0 V and from vdd |
| function | deck, `benches/function.sp` | +IF tone over -IF tone in a transient, typical corner |
| stability | command, `benches/stability.py` | lowest phase margin of the differential and common-mode loops in integrator replicas, section 1's built from its extracted OTA |

The stability bench places each OTA in a replica of its integrator: the section's own two capacitor banks at codes 0 and 7 in both modes, the resistors at its virtual grounds and outputs, and the wire loads (for section 1 the extracted wiring between its blocks, 150 fF at each virtual ground and 350 fF at each output, for sections 2 and 3 the 20 fF and 40 fF estimates). Section 1's OTA in its replica is `ota_drawn`, which `licpoly/drawn.py` cuts out of the extracted pole1 that signoff hands over: OTA I's devices and every wiring capacitor that touches one of its own nets, with a capacitor's far end on another block's net taken to vss. The drawn OTA joins each CMFB output to the gates it drives, so the cut moves the gate-side devices, which it knows from the schematic by their other nets, back onto cmg1 and cmg2. With `--schematic` the replica wraps the schematic OTA with section 1's parameters. Two real bias and mirror chains with their 10 µA references bias the nine OTAs and give vcm. Each differential loop is cut at the OTA's inputs and each CMFB loop between the CMFB output and the gates it drives, by a series voltage source and a shunt current source at the same point, and the loop gain follows from one sweep with each (Middlebrook's double injection), so the loading on both sides of the cut counts. The noise figure includes the rppd resistors' thermal noise, which `tests/test_kit_noise.py` checks against 4kTR for one resistor.

The trim search chooses the one code that minimises the larger centre-frequency error of the two modes, because the chip holds a single static trim word, and every row of both modes uses that code. The response bench prints the untrimmed error, at the nominal code 3, beside the figures. Image rejection is computed at the I and at the Q output, and the lower value is reported. The swapped figure comes from the same four transfer functions with the inputs exchanged, so in this linear analysis it equals the image rejection by construction. Every command bench fails its run when its deck ran at another temperature or supply than its corner, or when any of the six integrators or the outputs sits more than 30 mV from vdd/2 after the operating point.

### Trim search

The search walks from the nominal code instead of sweeping all eight, and its first run sweeps the nominal code alone. A neighbouring code moves the centre by the ratio r of the two banks, so it can only do better when the larger error of the two modes exceeds |1 - r| / (1 + r), 2.9 % at code 3. When both errors of the best code swept lie within 70 % of that bound (2.04 % at code 3), the walk stops there, and a bank whose step is a quarter smaller than the design's still cannot hide a better code. Otherwise the reciprocal of the centre frequency is nearly linear in the code, so a straight line through the codes swept predicts the best one, and the next run sweeps the predicted code and its two neighbours where they are new. A line through one code takes its slope from the design step, 6 % of the bank at code 3. The walk then stops once the best code swept has both of its neighbours swept, or its one neighbour at code 0 or 7. As long as the centre falls with every code step, the larger error of the two modes falls to a single minimum and rises after it, so the walk picks the same code as a sweep of all eight. If the swept centres do not fall with the code, the search sweeps every code. A die near the typical corner settles in its first run, on one code, and a die at a process corner takes one or two more.

Each search sweep drives I and Q in quadrature at +IF, so one sweep gives the +IF response that the I-alone and Q-alone sweeps of the response bench give together, and the search needs half the sweeps. The search keeps the 461 points of the response bench's sweeps, which cost little beside the operating point (see below), because the choice for a die midway between two codes can turn on 0.01 %, as much as the interpolated edges of a 116-point sweep move.

### Run time

Every analysis in ngspice takes its operating point afresh, and the benches take every operating point from a 10 µs transient, because Newton iteration fails on the whole filter. That transient costs much more than an AC sweep of 461 points. The run time of a command bench is therefore set by the number of analyses it runs, and the decks keep that number low.

With `option keepopinfo` ngspice keeps the operating point of each AC sweep as a plot of its own, so each deck checks the common modes and reads the temperature and supply from the point of its first sweep in each mode, and runs no `op` of its own. When the response bench's corner runs at the search's own temperature, supply and header, as the typical corner and its mismatch samples do, its search sweeps the nominal code with I alone and Q alone, as the response deck does. If the search then chooses the nominal code, the bench takes its figures from those sweeps and runs no deck of its own. Elsewhere the response deck sweeps the nominal code again only when the search chose another code.

The IM3 bench takes its tone gains from one AC sweep at the two tones and keeps one common period of 10 µs after 10 µs of settling, at a 5 ns step. A deck that calls `reset` sets `optran` again after it, because `reset` forgets it and the operating point would then first run through Newton iteration, gmin stepping and source stepping.

An operating point of the whole filter takes about 900 Newton iterations at 15 ms each, and about 85 % of that time goes into evaluating the device models (ngspice's `rusage` after one operating point of the extracted filter at tt, in the trim search's deck of the revision before this one, run outside the benches), so the benches save analyses rather than sweep points: halving an AC sweep's 461 points saved about 5 % of that search run. The trim walk therefore settles a typical die, and each of its mismatch samples, on one code. The start-up transients step at 50 ns, which moved their figure at tt by less than 0.01 µV, and the supply transients, whose figure is a 10 µs average of a settled current, step at 50 ns as well.

`.ci/run` on a clean clone of this revision, on 8 cores, took 27.1 minutes (1624 s), within the aim of 30 minutes. The filter's spec check took 24.8 minutes (1488 s), and the section's configuration ran beside it. The slowest runs were the function bench at 9.6 minutes and the start-up corners at up to 5.8 minutes of their 30, and the response corners at up to 5.7 minutes of their 20. The slowest IM3 corner took 7.0 minutes of its 20, more than a third; in the clean-clone run of commit cbcb8e0, with the same circuits, it took 6.6 minutes, so that bench sits at about a third of its time-out.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `ota.sp`, `capbank.sp`, `bias.sp`, `modebias.sp`, the sections `pole1.sp` to `pole3.sp` and the top `licpoly.sp` |
| `benches/` | ngspice decks and the scripts of the command benches |
| `licpoly/` | raw-file reader, measurements, trim search, response sweep and the section bench's steps |
| `layout/` | `pole1.py`, which draws section 1, and `plot_pole1.py`, which draws its picture |
| `signoff/` | `licpoly.toml`, `pole1.toml`, the locked `licpoly.limits.toml` and `pole1.limits.toml`, and `pending` |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the review table, the notes on design failures, the crossed-corner results and the layout picture |
