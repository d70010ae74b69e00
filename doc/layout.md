# Layout of section 1

![Section 1 layout](pole1_layout.png)

Section 1 (`pole1` in `spice/pole1.sp`) is drawn by `layout/pole1.py` with klayout.db and the kit's PCells. The I half lies left of a vertical axis and the Q half is its mirror image. Each OTA sits next to the axis, the four cross-coupling resistors lie on it, and the two capacitor banks of each side stand one above the other at the outer edge. You draw it with `make layout`, and `make layout-plot` writes the picture above.

## Rows and channels

Every block is built from rows. A row holds single-finger devices and ties, and a channel of Metal3 tracks runs above it, one track for each net that the row uses. Each terminal rises on Metal2 (TopMetal1 and Metal5 for a MIM plate) straight onto its net's track, and Metal4 spines at the block's side join the tracks of a net across channels. The spines of the block ports run down into the global channel along the bottom edge, where the section's ports are labelled. The I and Q halves of a port pair share one track, split at the axis, so their wires have equal length. In each channel the p nets start from one edge and the n nets from the other, with a supply or bias net between them.

The nets of each common-mode loop (cmo1 and cmsense1, cmo2 and cmsense2) lie beside a supply, a grounded shield track, a quiet bias or a net of their own loop, never beside an output or a net of the other loop, and the sink rows alternate which output lies beside the sink gates' switch net. The first layout of section 1 rang in common mode at ff_hot in the 2 MHz mode. The layout and the OTA were changed, and [the note on the drawn section's CM loop](failures/drawn-section-cm-loop.md) tells how.

In the netlist extracted by the clean-clone `.ci/run` of this revision, the two outputs of an OTA carry 363 and 415 fF of wiring and couple to each other by 11 fF, and each virtual ground of an outer bank carries about 30 fF more than its partner, because its spines pass the inner bank.

## Matching

| Devices | Arrangement |
|---|---|
| OTA sinks, tails, input pair, cascodes, loads and drivers | the A and B halves and the p and n sides interleave in mirrored patterns, with a dummy finger at each row end |
| bank plates | half A's units around its main plate in one row, half B's in the next, with a dummy plate at each row end whose top plate is tied to the shared bottom plate |
| cross-coupling resistors | each is two straight segments in series, placed in the order ip, qp, in, qn, qn, in, qp, ip about the axis |

## Changing the layout

Every device size sits in the table at the top of `layout/pole1.py`, under its schematic instance name. Nets come from the schematic, and each row's tracks and each block's spines are spelled out in the script. A size change is one line in that table and the same change in the schematic. A resistor that is bent is written in the schematic as the PCell draws it, with the length of one leg and the bends.

Any target that simulates section 1 draws it first when `build/gds/pole1.gds` is missing or older than `layout/pole1.py` or a schematic that the script reads. `make layout` always draws.

## Checks

The checks run from `signoff/pole1.toml`, which includes the locked `signoff/pole1.limits.toml`. `make layout-check` runs its DRC, LVS and extraction.

| Figure | Value |
|---|---|
| devices in `build/signoff/pole1/netlists/pole1.spice` | 610 NMOS and 220 PMOS fingers, 80 of them shorted dummies, 102 MIM plates and 28 resistors |
| wiring at the section's nets | 123 to 154 fF at each virtual ground, 363 to 416 fF at each integrator output |
| DRC | no errors, 42 s |
| LVS | match, 7 s |
| extraction, capacitance only | 6 s |

The datasheet gives the cell's size and its count of wiring capacitors. It takes the size from signoff's figures: LVS records the area as pole1.area_um2, and the rows pole1_width and pole1_height of `signoff/pole1.toml` record the width and height of the layout's bounding box. Those two rows are stretch rows without a limit, so they gate nothing and cannot be missed. The times come from the clean-clone `.ci/run` of this revision, in which the filter's configuration ran beside the section's. The device counts and the wiring figures come from the netlist that the same run extracts from this revision's layout, and the wiring figures sum every wiring capacitor that touches the net, coupling included.

The fault `tests/faults/pole1_bank_bit.patch` swaps two trim bits of one Q-side bank, and LVS catches it.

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

The extracted section 1 at each corner gives these figures in the clean-clone `.ci/run` of this revision:

| Corner | Code | Untrimmed error, 1 MHz / 2 MHz | Trimmed error, 1 MHz / 2 MHz |
|---|---|---|---|
| tt | 3 | +0.00 / -0.65 % | +0.00 / -0.65 % |
| ss_cold | 0 | -15.09 / -15.29 % | +3.40 / +3.42 % |
| ss_hot | 0 | -19.85 / -20.77 % | -3.31 / -4.43 % |
| ff_cold | 7 | +26.85 / +27.13 % | +4.44 / +4.30 % |
| ff_hot | 7 | +19.14 / +17.23 % | -1.24 / -2.77 % |

Section 1 has the largest sum of conductances at its virtual grounds, mostly the 12.5 kΩ input resistor, so its integrators carry the largest error ΣG/(C·ωu), and the weak-inversion input pair's gm falls as the temperature rises. Section 1's OTAs therefore take smaller Miller plates than the other sections' for a higher ωu, with a larger 2 MHz Miller step, and its banks split their main plates so that the two modes share one code. [The note on the section's shift over temperature](failures/section-shift-drift.md) gives the attempts and the figures that led there. The cold corners keep less than 1 % of margin.
