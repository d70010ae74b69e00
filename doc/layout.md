# Layout of the three sections

![Section 1 layout](pole1_layout.png)

![Section 2 layout](pole2_layout.png)

![Section 3 layout](pole3_layout.png)

All three complex pole sections (`pole1`, `pole2` and `pole3` in `spice/pole1.sp` to `pole3.sp`) are drawn by one script, `layout/pole.py`, with klayout.db and the kit's PCells. In each section the I half lies left of a vertical axis and the Q half is its mirror image. Each OTA sits next to the axis, the four cross-coupling resistors lie on it, and the two capacitor banks of each side stand one above the other at the outer edge. `make layout` draws the three sections into `build/gds/pole1.gds` to `pole3.gds`, and `make layout-plot` writes the pictures above.

The script reads every size from the section's own netlist, with the section's parameters evaluated: w, l and ng of each MOS, w, l and the bends of each resistor, and the side of each MIM plate. The three sections share one floor plan and differ in their banks, their OTAs' plates and resistors and their coupling resistors. A MOS is drawn as ng single-finger devices, and the script fails when the rows hold another count.

## Rows and channels

Every block is built from rows. A row holds single-finger devices and ties, and a channel of Metal3 tracks serves it, one track for each net that the row uses. In a row of MOS devices the channel runs over the devices themselves, and each terminal rises or drops on Metal2 straight onto its track. A row of passives keeps its channel above it, where no plate's Metal5 meets a stub's via pad. Metal4 spines at the block's side join the tracks of a net across channels, and the spines of the block ports run down into the global channel along the bottom edge, where the section's ports are labelled. The I and Q halves of a port pair share one track, split at the axis, so their wires have equal length. In each channel the p nets start from one edge and the n nets from the other, with a supply or bias net between them.

The OTA's gate switches, NMOS and PMOS, share one row with a gap for the well, and its input pair shares the cascode row. The nets of each common-mode loop (cmo1 and cmsense1, cmo2 and cmsense2) lie beside a supply, a grounded shield track, a quiet bias or a net of their own loop, never beside an output or a net of the other loop, and the two sink rows alternate which output lies beside the sink gates' switch net. [The note on the drawn section's CM loop](failures/drawn-section-cm-loop.md) tells why.

Each bank is one field of plates on a shared Metal5 bottom plate above its row of switches. The two main plates stand side by side between a top and a bottom row of unit plates. A top unit and each main plate rise to the channel above the field, a main plate through a gap in the top row, and a bottom unit drops to the tracks that run over the switches.

## Matching

| Devices | Arrangement |
|---|---|
| OTA sinks, tails, input pair, cascodes, loads and drivers | the A and B halves and the p and n sides interleave in mirrored patterns, with a dummy finger at each row end |
| bank plates | half A's seven units about its main plate on the left, half B's about its main plate on the right, each bit's units spread above and below its main plate, and a dummy unit at each end of the bottom row whose top plate is tied to the bottom plate |
| cross-coupling resistors | each is two straight segments in series, placed in the order ip, qp, in, qn, qn, in, qp, ip about the axis |

## Changing the layout

A size change is a change in the schematic alone: the next `make layout` draws it. A new finger count is a new ng in the schematic and the same number of items in the row that holds the device. Each row's items and tracks and each block's spines are spelled out in the script. A resistor that is bent is written in the schematic as the PCell draws it, with the length of one leg and the bends.

Any target that simulates a section draws it first when its GDS is missing or older than `layout/pole.py` or a schematic that the script reads. `make layout` always draws. [The note on the kit's rules](failures/layout-dense-rules.md) lists the rules that the dense drawing met on the way.

## Checks

Each section has its configuration of kind analog: `signoff/pole1.toml`, which includes the locked `signoff/pole1.limits.toml`, and `signoff/pole2.toml` and `signoff/pole3.toml`, which take the filter's five corners. `make layout-check` runs DRC, LVS and extraction of all three.

| Figure | Section 1 | Section 2 | Section 3 |
|---|---|---|---|
| cell, width × height | 567.5 × 178.3 µm | 645.0 × 189.4 µm | 625.1 × 197.0 µm |
| area | 0.1012 mm² | 0.1222 mm² | 0.1231 mm² |
| one OTA, with its spines | 158.5 × 166.7 µm | 167.5 × 170.7 µm | 184.5 × 185.4 µm |
| one bank, with its spines | 107.6 × 68.3 µm | 137.3 × 88.2 µm | 110.4 × 68.4 µm |
| MIM, active and poly resistor | 11,142, 2,356 and 3,425 µm² | 23,160, 2,441 and 2,991 µm² | 13,258, 2,361 and 3,536 µm² |
| device area over the cell's box | 16.7 % | 23.4 % | 15.6 % |
| wiring at each virtual ground | 99 to 125 fF | 111 to 141 fF | 106 to 132 fF |
| wiring at each integrator output | 199 to 208 fF | 211 to 218 fF | 209 to 221 fF |
| DRC, LVS, extraction | no errors, match, capacitance only | the same | the same |

Each extracted section hands the simulator 334 NMOS and 220 PMOS fingers, 40 of them shorted dummies, 94 MIM plates and 28 resistors, and about 2,180 wiring capacitors, against about 320 devices in its schematic. The three sections together cover 0.347 mm², against the plan's 0.25 mm², which the area rows pole1_area, pole2_area and pole3_area split as 0.075, 0.10 and 0.075 mm². The rows stand open in `signoff/pending`. Each OTA, drawn in rows with one channel per row and 38 spines, takes 0.026 to 0.034 mm², so the six OTAs alone take about 0.18 mm².

The figures come from the clean-clone `.ci/run` of this revision, which draws the sections and runs `signoff run signoff/poleN.toml`: the sizes and areas from signoff's figures (LVS records poleN.area_um2, and the stretch rows poleN_width and poleN_height record the bounding box), the device areas from `build/gds/poleN.areas`, which `layout/pole.py` writes beside each GDS with MIM, Activ and PolyRes merged over the cell, and the device counts and wiring from `build/signoff/poleN/netlists/poleN.spice`. The wiring figures sum every wiring capacitor that touches the net, coupling included.

The fault `tests/faults/pole1_bank_bit.patch` swaps two trim bits of one Q-side bank in the script, and LVS of section 1 catches it.

## Section bench

The row `section_shift` holds a drawn section's complex pole within 5 % of its target after trim, for section 1 in `signoff/pole1.limits.toml` and for sections 2 and 3 in `signoff/pole2.toml` and `signoff/pole3.toml`. The command bench `section` (`benches/section.py`) simulates the extracted netlist that signoff hands over, alone but in the surroundings that the section has in the filter. The bench takes the section from that netlist, which must define exactly one of `pole1`, `pole2` and `pole3`, and it fails on a netlist that defines none or more than one.

| Part | Section 1 | Section 2 | Section 3 |
|---|---|---|---|
| drive | the mixer-TIA stand-in, a source at vdd/2 behind 1 kΩ on each side, then Rin | a source at vdd/2 standing in for each section 1 output, then R12, crossed | a source at vdd/2 standing in for each section 2 output, then R23, crossed |
| termination | Rt1, 100 kΩ from each integrator output back to its virtual ground | 100 kΩ in the same place, in place of R32 | Rt3, as Rt1 |
| into the virtual grounds | R21, 100 kΩ from vdd/2 | nothing more | nothing more |
| load | R12, 100 kΩ to vdd/2 | R21 and R23, 100 kΩ each to vdd/2 | R32, 100 kΩ to vdd/2, and Riso, 1 kΩ into 2 pF of cmim and 50 fF of wire |
| bias pair | b1i and b1q | b2i and b2q | b3i and b3q |

In the filter section 2 has no termination of its own: the R32 that section 3 feeds back closes the loop that damps it. Alone it would be an undamped complex pole, so its bench puts a 100 kΩ termination where R32 was, from each integrator output back to its virtual ground. Each virtual ground then carries the same three resistors as in the filter, and all three sections measure as terminated first-order complex sections. In every bench Q lags I by 90°, and the ladder resistors are 100 kΩ rppd, as in `spice/licpoly.sp`.

All three benches take their bias from `spice/bias.sp` and `spice/modebias.sp` with the 10 µA reference. The section's own mirror pair feeds its OTAs, and the other four mirror outputs sink into vdd. Mode and trim come as static levels through 1 kΩ. No wire-load estimates are added, because the extracted netlist carries the section's own wiring. The fixtures are `benches/section_fixture_pole1.spice`, `section_fixture_pole2.spice` and `section_fixture_pole3.spice`, and the bench copies the section's fixture with the two bias blocks into each run folder.

With the quadrature drive the AC response is the +IF response, whose peak is the section's centre, 1/(RIF·C) = 1.000 MHz or 2.000 MHz. Each sweep takes 26 points from 0.5 to 1.75 times the IF. The centre is the vertex of a parabola through 1/gain² at the three highest points, which is exact for a first-order complex pole, and of the I and Q outputs the one farther from the target counts.

The bench runs in two steps:

1. `benches/section_search.sp` sweeps the codes that the trim walk asks for (see [Trim search](trim.md#trim-search)) in both modes at 27 °C and 1.2 V for the corner's process, with a copy of the corner's header in which only those two lines change. The one code that minimises the larger error of the two modes is chosen.
2. `benches/section.sp` runs both modes at the corner's own temperature and supply, at that code and at the nominal code 3. It fails when an integrator's output common mode sits more than 30 mV from vdd/2 after the operating point.

Each deck prints the temperature and supply that it ran at, and the bench fails when they differ from those intended. It prints `shift_err_pct`, the signed error of larger magnitude of the two modes, and beside it each mode's centre and error, the untrimmed error and the code. `make section` runs it on the section `SECTION` (pole1 unless you name another) at `CORNER`.

Every operating point is a transient one, because Newton iteration and its stepping fail on the extracted section and only waste time before ngspice falls back. On the revision that first drew the section, the schematic ran about five times faster than the extracted section (`signoff sim signoff/pole1.toml section` with and without `--schematic`).

Each extracted section at each corner gives these figures in the clean-clone `.ci/run` of this revision (`signoff run signoff/poleN.toml`).

| Section | Corner | Code | Untrimmed error, 1 MHz / 2 MHz | Trimmed error, 1 MHz / 2 MHz |
|---|---|---|---|---|
| 1 | tt | 3 | +0.09 / -0.71 % | +0.09 / -0.71 % |
| 1 | ss_cold | 0 | -15.17 / -15.41 % | +3.36 / +3.48 % |
| 1 | ss_hot | 0 | -19.73 / -20.84 % | -3.05 / -4.31 % |
| 1 | ff_cold | 7 | +27.01 / +27.09 % | +4.47 / +3.42 % |
| 1 | ff_hot | 7 | +19.40 / +17.34 % | -1.14 / -3.45 % |
| 2 | tt | 3 | -1.91 / -2.54 % | -1.91 / -2.54 % |
| 2 | ss_cold | 0 | -17.79 / -18.29 % | +1.23 / +0.79 % |
| 2 | ss_hot | 0 | -20.19 / -20.63 % | -2.05 / -2.44 % |
| 2 | ff_cold | 6 | +22.66 / +21.82 % | +3.48 / +2.80 % |
| 2 | ff_hot | 6 | +18.75 / +18.02 % | +0.36 / -0.21 % |
| 3 | tt | 3 | -1.37 / -3.49 % | -1.37 / -3.49 % |
| 3 | ss_cold | 0 | -17.56 / -19.19 % | +2.47 / +0.42 % |
| 3 | ss_hot | 0 | -20.31 / -22.13 % | -1.64 / -3.98 % |
| 3 | ff_cold | 6 | +24.03 / +21.57 % | +4.03 / +2.13 % |
| 3 | ff_hot | 6 | +19.61 / +16.70 % | +0.68 / -1.53 % |

Section 1 has the largest sum of conductances at its virtual grounds, mostly the 12.5 kΩ input resistor, so its integrators carry the largest error ΣG/(C·ωu), and the weak-inversion input pair's gm falls as the temperature rises. Section 1's OTAs therefore take smaller Miller plates than the other sections' for a higher ωu, with a larger 2 MHz Miller step, and its banks split their main plates so that the two modes share one code. [The note on the section's shift over temperature](failures/section-shift-drift.md) gives the attempts and the figures that led there. The cold corners keep less than 1 % of margin. Section 3's OTAs, with the larger Miller plates that its drawn loop needs, drift almost as far, and section 3 keeps about 1 % at ss_hot and ff_cold. [The note on the dense bank's trim range](failures/section1-dense-range.md) tells why section 1's step grew, and [the note on the margins of sections 2 and 3](failures/drawn-sections-2-3-margins.md) why the other sections' banks and OTAs changed.
