# Benches

Every bench drives the filter from a mixer-TIA stand-in, a source at vdd/2 behind 1 kΩ on each side, and loads each output with a 2 pF cap_cmim and 50 fF of wire. The bias current comes from a 10 µA source from vdd, and the mode and trim pins are driven through 1 kΩ from static levels.

| Bench | Kind | What it measures |
|---|---|---|
| response | command, `benches/response.py` | trim search at 27 °C and 1.2 V, then both modes at the corner: image rejection, swapped image rejection, centre and bandwidth errors, mode ratios |
| noise | command, `benches/noise.py` | input-referred noise per branch, 0.5 to 1.5 MHz, 1 MHz mode |
| im3 | command, `benches/im3.py` | IM3 of two quadrature tones set to 200 mVpp at the output, 1 MHz mode |
| midcode | command, `benches/midcode.py` | a die midway between two codes, typical corner with worst-case resistors: trim search at 27 °C and 1.2 V, then the largest centre error of each mode at -40 and 85 °C and 1.08 and 1.32 V |
| supply | deck, `benches/supply.sp` | supply current in each mode from a transient, typical corner |
| startup | deck, `benches/startup.sp` | worst common-mode error of all six integrators and the outputs after start from rest, from 0 V and from vdd, and beside it the settled supply current of the start from rest, which the datasheet gives for every corner |
| function | deck, `benches/function.sp` | +IF tone over -IF tone in a transient, typical corner |
| stability | command, `benches/stability.py` | lowest phase margin of the differential and common-mode loops in integrator replicas, each built from its own section's extracted OTA |
| model | command, `benches/model.py` | trim search, the filter's response and noise on transistors, then the block runs that build the model, the model's figures beside the transistors' and its image-rejection yield over 1000 mismatch draws, typical corner |
| tune, tune_boundary, tune_logic | command | the tuning loop, described in [RC tuning loop](tuning.md#benches) |

The trim search and the midcode die are described in [Trim](trim.md), the section bench of the drawn sections in [Layout of the three sections](layout.md#section-bench), and the model bench in [Model](model.md).

## Measurements

Image rejection is computed at the I and at the Q output, and the lower value is reported. The swapped figure comes from the same four transfer functions with the inputs exchanged, so in this linear analysis it equals the image rejection by construction. Every command bench fails its run when its deck ran at another temperature or supply than its corner, or when any of the six integrators or the outputs sits more than 30 mV from vdd/2 after the operating point.

The noise figure includes the rppd resistors' thermal noise, which `tests/test_kit_noise.py` checks against 4kTR for one resistor.

## Stability

The stability bench places each OTA in a replica of its integrator: the section's own two capacitor banks at codes 0 and 7 in both modes, the resistors at its virtual grounds and outputs, and the wire loads. A replica's wire load at its virtual grounds is the largest of its section's four extracted sums there, and likewise at its outputs, each plus the estimate between the sections that `spice/licpoly.sp` gives (5 fF at a virtual ground and 40 fF at an output). The bench writes them into `bench_setup.spice` and prints them.

Each section's OTA in its replica is `ota_drawnN`, which `licpoly/drawn.py` cuts out of that section's extracted netlist (pole1, pole2 or pole3) that signoff hands over, so each replica has its own section's OTA parameters and wiring. The cut holds OTA I's devices and every wiring capacitor that touches one of its own nets, with a capacitor's far end on another block's net taken to vss. The drawn OTA joins each CMFB output to the gates it drives, so the cut moves the gate-side devices, which it knows from the schematic by their other nets, back onto cmg1 and cmg2. With `--schematic` each replica wraps the schematic OTA with its section's parameters, and the wire loads are the estimate between the sections alone.

With the three sections extracted, section 3's differential loop and section 2's stage-1 CM loop first fell below 45°, and the OTAs of both sections took larger plates. [The note on their margins](failures/drawn-sections-2-3-margins.md) gives the runs and the fix. On this revision `signoff sim signoff/licpoly.toml stability` keeps at least 48.5° at every corner, at ff_cold in section 2's differential loop in the 2 MHz mode.

Two real bias and mirror chains with their 10 µA references bias the nine OTAs and give vcm. Each differential loop is cut at the OTA's inputs and each CMFB loop between the CMFB output and the gates it drives, by a series voltage source and a shunt current source at the same point, and the loop gain follows from one sweep with each (Middlebrook's double injection), so the loading on both sides of the cut counts.

## Run time

Every analysis in ngspice takes its operating point afresh, and the benches take every operating point from a 10 µs transient, because Newton iteration fails on the whole filter. That transient costs much more than an AC sweep of 461 points. The run time of a command bench is therefore set by the number of analyses it runs, and the decks keep that number low.

With `option keepopinfo` ngspice keeps the operating point of each AC sweep as a plot of its own, so each deck checks the common modes and reads the temperature and supply from the point of its first sweep in each mode, and runs no `op` of its own. When the response bench's corner runs at the search's own temperature, supply and header, as the typical corner and its mismatch samples do, its search sweeps the nominal code with I alone and Q alone, as the response deck does. If the search then chooses the nominal code, the bench takes its figures from those sweeps and runs no deck of its own. Elsewhere the response deck sweeps the nominal code again only when the search chose another code.

The IM3 bench takes its tone gains from one AC sweep at the two tones and keeps one common period of 10 µs after 10 µs of settling, at a 5 ns step. A deck that calls `reset` sets `optran` again after it, because `reset` forgets it and the operating point would then first run through Newton iteration, gmin stepping and source stepping.

An operating point of the whole filter takes about 900 Newton iterations at 15 ms each, and about 85 % of that time goes into evaluating the device models (ngspice's `rusage` after one operating point of the extracted filter at tt, in the trim search's deck of the revision before this one, run outside the benches). The benches therefore save analyses rather than sweep points, because halving an AC sweep's 461 points saved about 5 % of that search run. The trim walk settles a typical die, and each of its mismatch samples, on one code. The start-up transients step at 50 ns, which moved their figure at tt by less than 0.01 µV, and the supply transients, whose figure is a 10 µs average of a settled current, step at 50 ns as well.

`.ci/run` on a clean clone of commit 4d2a9fa, on 8 cores, took 23.2 minutes (1389 s), within the aim of 30 minutes. The filter's spec check took 18.5 minutes (1110 s) and its two faults 4.1 minutes (248 s) after it, of which the Q-path coupling fault's model bench took 4.1 minutes. The section's configuration ran beside the filter's. The slowest runs were the function bench at 6.2 minutes of its 30, the response corners at up to 4.7 minutes and the IM3 corners at up to 4.5 minutes of their 20, the midcode bench at 4.2 minutes and the start-up corners at up to 3.9 minutes, and the model bench took 2.4 minutes of its 20. In the clean-clone run of commit e1f034b, on the same circuits, the function bench took 9.6 minutes and the slowest IM3 corner 7.0 minutes.

The tuning loop's benches add about 2900 CPU-seconds: five tune runs of about 4 minutes each, whose whole-loop transient takes about 2 minutes on one thread, and the boundary bench's 14 or more loop runs side by side. signoff starts them last, after the benches of the locked rows.

Since all three sections are simulated from their layouts, each extracted section hands the simulator about 676 devices against about 320 in its schematic. Every deck that takes only the end state of its operating-point transient sets `option trtol=50`, which cut the Newton iterations of that transient by 38 to 54 % and moved no common mode by more than 0.03 mV and no centre or bandwidth by more than 0.001 % (the trim search's deck at tt, ss_cold and ff_hot, both modes, codes 0 and 7; the response bench at ss_cold, ff_hot and tt; the noise, gain and stability decks and section 1's section bench at tt, each run before and after). The model bench's two decks take the same option and were not compared before and after. The clean-clone `.ci/run` of commit 0bae292, on 8 idle cores, took 35 minutes (2108 s) and 244 CPU-minutes: the filter's spec check took 1848 s and its three faults 205 s after it, and the three section configurations ran beside it. The clean-clone run of commit 872695f, which changes no circuit, took 36 minutes (2152 s) with the same figures. That is over the aim of 30 minutes, and the run time stands in `signoff/pending`.
