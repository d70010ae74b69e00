# licpoly

licpoly is the channel filter of a BLE low-IF receiver: an active-RC complex bandpass filter in IHP SG13G2 at 1.2 V. Its lowpass prototype is a third-order Butterworth ladder in leapfrog form, and resistors between each I integrator and its Q partner shift every pole to the IF. The mode pin selects a 1 MHz IF with a 1 MHz bandwidth for 1 Mb/s, or a 2 MHz IF with a 2 MHz bandwidth for 2 Mb/s. Its main figure is image rejection, the gain at +IF over the gain at -IF. An RC tuning loop referenced to the crystal clock picks the filter's trim word on the chip.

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

## Ports

The top cell is `licpoly` in `spice/licpoly.sp`.

| Port | Direction | Description |
|---|---|---|
| inip, inin, inqp, inqn | input | Differential I and Q from the mixer-TIA, common mode vdd/2 |
| outip, outin, outqp, outqn | output | Filtered I and Q after Riso, common mode vdd/2 ± 30 mV, each loaded by 2 pF and its wire |
| ibias | input | 10 µA sunk by the IP from the bench |
| mode | input | 0 selects the 1 MHz mode, 1 the 2 MHz mode (static CMOS level) |
| trim0, trim1, trim2 | input | Capacitor trim word, LSB first (static CMOS levels) |
| itune | output | 1 µA bias current for the tuning loop, sunk from the loop's itune pin |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

The 2 MHz mode halves every integrating capacitor and doubles every OTA's current at the same current density, so one trim word centres both modes ([Design](doc/design.md)).

## Tuning loop

The tuning loop (`tune` in `spice/tune.sp` with its logic `rtl/tune.sv`) measures the RC product of a replica of section 1's rppd and capacitor bank against 32 periods of the 32 MHz crystal clock, and a 3-bit SAR picks the code from the most significant bit down. The replica bank is half a trim step smaller than the filter's, so that the SAR rounds to the nearest code at tt. On the mid-code die (typical corner, worst-case resistors), which lies midway between two codes, the loop ends one code high at -40 °C and 1.32 V, and the filter's centre then falls more than 5 % low in both modes. That case comes from a run of the loop on transistors and of the filter with its three sections extracted, outside the benches ([the note on the mid-code die](doc/failures/tune-midcode-cold.md)). You wire its code to the filter's trim pins and its itune pin to the filter's, and raise rst_n at every receiver enable. When done rises, the loop powers its analog part down, stops its clock and holds the code, and the row tune_time below gives how long that takes. [RC tuning loop](doc/tuning.md) describes its blocks, timing and benches.

```
 clk ──►┌ rtl/tune.sv: reset synchroniser, SAR, phases, clock gates ┐──► code[2:0] ──► trim0..2 of licpoly
 rst_n ►└──────┬ enable ──── discharge ──── integrate ──── strobe ───┘──► done
               ▼                ▼               ▼            ▼     ▲ decision
 licpoly itune ◄─ bias leg   V-to-I (Vref/Rrep) ─► switches ─► Crep ─► comparator ◄─ a·Vref
                             divider (Vref, a·Vref) ──────────────────────┘
```

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz from the crystal oscillator, CMOS levels, held static while rst_n is low |
| rst_n | input | asynchronous reset, active low; a rising edge starts a run |
| code[2:0] | output | the chosen trim word, held after done |
| done | output | high once the code is chosen |
| itune | input | the loop's bias current, sunk by the filter's itune pin |
| vdd, vss | supply | shared with the filter |

The analog part (`tune`) takes the logic's nets code0 to code2, discharge, integrate, strobe, enable and decision as ports, and the benches join the two through d_cosim.

In the clean-clone `.ci/run` of commit 0bae292, with the loop's blocks as schematics and the three sections extracted, the loop ends on the trim search's code at tt (3), ss_cold and ss_hot (0), and one code above it at ff_cold and ff_hot (7 against 6), where the filter's centre at the loop's code stays within 4.1 %. Its rows are in the results below. [RC tuning loop](doc/tuning.md#results) gives them at every corner.

## Results

The table gives the worst figure of each row of `signoff/licpoly.limits.toml` and of the project's own rows in `signoff/licpoly.toml` over the five sign-off corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, which span the supply range and -40 to 85 °C) and, for the two mismatch rows, over 20 fixed-seed mismatch samples at tt. Every figure comes from the clean-clone `.ci/run` (`make signoff`) of commit 0bae292, which the run of commit 872695f repeated figure for figure, in which all three sections are the netlists extracted from their layouts (capacitance only, `build/signoff/licpoly/netlists/pole1.spice` to `pole3.spice`) and the wiring between the sections is the estimate in `spice/licpoly.sp`. signoff's own table labels these rows "on the schematic". The stability replicas hold each section's OTA I cut from its extracted section, the tuning loop's own blocks are schematics, and tune_logic is the RTL in Icarus. The row model_agreement compares the model, built from block simulations with the drawn OTAs, with the transistors of the extracted filter at tt. Every row is met except the tuning loop's idle current at ff_hot, which stands in `signoff/pending`. At ff_cold and ff_hot the loop ends on code 7 and the trim search on code 6, and the filter's centre at the loop's code stays within 4.1 % ([RC tuning loop](doc/tuning.md#results)). Earlier revisions gave a column from the schematics beside this one. It is not repeated, because the OTAs and banks of sections 2 and 3 changed for their drawn wiring.

| Row | Limit | Sections 1 to 3 extracted | Where |
|---|---|---|---|
| image_rejection_1m | at least 30 dB | 34.26 dB | ff_cold |
| image_rejection_2m | at least 30 dB | 34.49 dB | ff_cold |
| image_rejection_mismatch_1m | at least 28 dB | 35.03 dB | tt sample 18, 20 samples |
| image_rejection_mismatch_2m | at least 28 dB | 35.10 dB | tt sample 18, 20 samples |
| centre_frequency_1m | -5 to 5 % | +2.20 % | ff_hot |
| centre_frequency_2m | -5 to 5 % | -1.76 % | tt |
| noise_1m | at most 150 uVrms | 80.4 uVrms | ss_hot |
| im3_1m | at most -40 dBc | -58.2 dBc | ss_cold |
| supply_1m | at most 350 uA | 309.2 uA | tt |
| supply_2m | at most 600 uA | 584.9 uA | tt |
| image_rejection_stretch_1m (stretch) | at least 33 dB | 34.26 dB | ff_cold |
| image_rejection_stretch_2m (stretch) | at least 33 dB | 34.49 dB | ff_cold |
| function_1m | at least 30 dB | 35.82 dB | tt |
| function_2m | at least 30 dB | 36.20 dB | tt |
| passband_swap_1m | at least 30 dB | 34.26 dB | ff_cold |
| passband_swap_2m | at least 30 dB | 34.49 dB | ff_cold |
| output_cm_1m | at most 30 mV | 2.4 mV | ff_hot |
| output_cm_2m | at most 30 mV | 2.4 mV | ff_hot |
| mode_scale_fc | 1.9 to 2.1 | 1.974 | ff_hot |
| mode_scale_bw | 1.9 to 2.1 | 1.942 | ss_hot |
| bandwidth_1m | -10 to 10 % | +4.02 % | ff_hot |
| bandwidth_2m | -10 to 10 % | -3.32 % | ss_hot |
| stability_diff_1m | at least 45 deg | 56.1 deg | ff_cold |
| stability_diff_2m | at least 45 deg | 46.9 deg | ff_cold |
| stability_cm_1m | at least 45 deg | 52.2 deg | ff_cold |
| stability_cm_2m | at least 45 deg | 54.0 deg | ff_cold |
| model_agreement | at most 3 dB | 0.30 dB | tt |
| tune_logic | at most 0 | 0 | no corner (Icarus) |
| midcode_centre_1m (own row) | -5 to 5 % | +3.30 % | tt, worst-case resistors |
| midcode_centre_2m (own row) | -5 to 5 % | +2.78 % | tt, worst-case resistors |
| tune_centre_1m (own row) | -5 to 5 % | -2.15 % | ff_cold |
| tune_centre_2m (own row) | -5 to 5 % | -4.08 % | ff_hot |
| tune_time (own row) | at most 20 us | 7.68 us | every corner |
| tune_active_current (own row) | at most 30 uA | 11.8 uA | ff_hot |
| tune_idle_current (own row) | at most 100 nA | 159.0 nA, missed | ff_hot |
| tune_boundary_shift (own row) | at most 0.5 % | 0.25 % | tt |

Open items are listed in `signoff/pending`, which CI prints: the tuning loop's idle current at ff_hot, its boundary bench's mismatch samples, its rows on the mid-code die, which fail as above and have no bench yet, its logic's OpenROAD flow, CI's run time and the three sections' areas, which together cover 0.347 mm² against the plan's 0.25 mm² (LVS's figures for the drawn layouts in the same run). The [datasheet](doc/datasheet.md) gives every row at every corner, the trim codes of the search and of the loop, the supply current at every corner, the model's figures and yield, and each drawn section's size, device area and checks. It was generated by `.venv/bin/python -m licpoly.datasheet --tree CLONE`, the generator behind `make datasheet`, from the clean-clone run of commit 0bae292. The drawn sections' own checks and section bench are in [Layout of the three sections](doc/layout.md).

## Tools

You need ngspice 45 with its d_cosim code model for Icarus (`ivlng.so`), Icarus Verilog 13 (`iverilog`, `vvp`) and Yosys for the tuning loop's logic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, a Python with the klayout module named by `$PYTHON_EXE` (to draw the three sections), and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Running it

| Command | What it does |
|---|---|
| `make setup` | Creates `.venv` with numpy, scipy, matplotlib and pytest |
| `make typical` | Draws the sections if needed, then runs every row bench at the typical corner side by side in one `signoff sim -j` and prints its table (`CORNER=ss_hot` picks another corner, `JOBS` the number of cores) |
| `make test` | Runs the pytest tests of the measurement code, the trim search, the run folders and the make targets |
| `make check` | Runs the tests, draws the three sections, then runs `signoff run` on every configuration in `signoff/`, as CI does |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the last sign-off run, which `make check` leaves in `build/signoff/` |
| `make ota`, `make capbank`, `make bias` | Run a block bench at `CORNER` |
| `make tune` | Draws the sections if needed and runs the tuning loop's bench at `CORNER`: the whole loop on transistors with its logic, then the filter at the loop's code |
| `make rtl-test` | Runs the tuning loop's logic bench in Icarus on its own, outside signoff, and fails on any failed check |
| `make crossed` | Runs every block bench and the stability bench at eight crossed corners (`benches/crossed.toml`), outside CI |
| `make layout` | Draws the three sections into `build/gds/pole1.gds` to `pole3.gds`, each with its device areas beside it in `poleN.areas` |
| `make layout-check` | Draws the sections if needed, then runs the DRC, LVS and extraction of each |
| `make section` | Draws the section `SECTION` (pole1 unless you name pole2 or pole3) if needed and runs the section bench on its extracted netlist at `CORNER` |
| `make layout-plot` | Draws the sections if needed and writes `doc/pole1_layout.png` to `pole3_layout.png` |

A section is drawn again when its GDS is missing or older than `layout/pole.py` or a schematic that the script reads. `make typical` takes about as long as its slowest bench, and at the typical corner it also runs the midcode and model benches. The whole sign-off runs every bench at the five sign-off corners, and the response bench also over 20 fixed-seed mismatch samples. The model bench `model` runs at the typical corner alone and gives the row model_agreement and the image-rejection yield over 1000 mismatch draws ([Model](doc/model.md)).

## Documents

| Document | Contents |
|---|---|
| [Design](doc/design.md) | constant-shape mode scaling and the integrators' common mode under mismatch |
| [Trim](doc/trim.md) | trim codes per corner, the trim search and the die between two codes |
| [Benches](doc/benches.md) | the benches, their measurements, the stability replicas and the run time |
| [RC tuning loop](doc/tuning.md) | the tuning loop's principle, blocks, timing, ports, benches and figures |
| [Layout of the three sections](doc/layout.md) | the drawn sections, their matching, their checks and the section bench |
| [Crossed corners](doc/crossed-corners.md) | block and stability figures at the eight crossed corners |
| [Model](doc/model.md) | the model bench and the image-rejection yield |
| [Datasheet](doc/datasheet.md) | figures and plots from the last sign-off run |
| [Design review](doc/design_review.rst) | the faults found in the plan and the circuit, their fixes and the tests that cover them |
| [Repository](doc/repository.md) | what each folder holds |
| [Design failures](doc/failures/) | one note for each design failure and how it was fixed |
