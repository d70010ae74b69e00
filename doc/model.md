# Filter model

The model in `licpoly/model.py` describes licpoly's errors and noise with the filter's own equations, so that you can study what the transistor benches are too slow for: the image-rejection yield over 1000 mismatch draws, and the effect of any single element. It is numpy code, and it is built from block simulations at the corner under study, never from the whole filter's netlist or response.

## Equations

The model writes the nodal equations Y(s)·V = J of the whole differential filter at each frequency, with the p and n side of every path as nodes of their own, and solves them with numpy. The elements and their wiring follow `spice/licpoly.sp` and the three sections.

| Element | In the equations |
|---|---|
| source, input, ladder, coupling and isolation resistors | a conductance each, with the design's value times the unit rppd's ratio at the corner (the 1 kΩ source resistors of the mixer-TIA stand-in stay 1 kΩ) |
| capacitor bank | C in series with the lead and switch resistance between virtual ground and output, and the bank's own shunt capacitance at the virtual ground |
| OTA | the rows of its two outputs become (Vop − Von)/A(s) − (Vip − Vin) = 0 and Vop + Von = 0, because the CMFB holds the output common mode at AC ground |
| virtual ground | the OTA's input capacitance, the bank's shunt and the wiring: the section's extracted capacitance on the net plus the estimate between the sections in `spice/licpoly.sp` |
| output | the isolation resistor into 2 pF of sampling capacitance and 50 fF of wire |

Each OTA is A(s) = A0/((1 + s/p1)(1 + s/p2)). A0 is the open-loop gain at 1 kHz, and 1/A is fitted by least squares as 1/A0 + b·s + c·s² over two octaves either side of the mode's IF, which gives p1 and p2. A fit at the unity-gain crossing did not hold at the IF (`doc/failures/model-ota-fit.md`). The fitted unity-gain frequency is that of the fitted A(s), not the crossing of the simulated sweep.

From the four transfer functions the model takes what the benches take: image rejection at the I and at the Q output, of which the lower counts, and the centre and bandwidth from the −3 dB edges of the +IF response. Noise is 4kT/R across every resistor plus each OTA's input noise density in series with its input. An adjoint solve gives every source's transfer to the I output, and the density is referred per branch, over |H_II|² + |H_IQ|², and integrated from 0.5 to 1.5 MHz, as the noise bench does.

With ideal OTAs and the prototype's values (C_k = g_k/(ω_c·R), RIF_k = 1/(ω_IF·C_k)) the model gives the third-order Butterworth response centred at the IF, with a bandwidth equal to the IF and 36.1 dB of image rejection. `tests/test_model.py` checks this and the imbalance cases below.

| Q path's input resistance 5 % high | Image rejection at I | Image rejection at Q |
|---|---|---|
| source and input resistor together | 33.3 dB | 29.2 dB |
| input resistor alone | 33.9 dB | 29.6 dB |

## Block simulations

The command bench `model` (`benches/model.py`) runs at the typical corner. It finds the trim code with the same trim search as the response bench, and then simulates these blocks through the corner's header and netlist.

| Deck | What it gives the model |
|---|---|
| `benches/model_blocks.sp` | each section's OTA in its integrator's load in both modes (its own banks at the trimmed code into its virtual-ground network, its output resistors and wire), from which A(s), the input capacitance and, in the 1 MHz mode, the input noise density are read; each section's bank alone at the trimmed code; one 100 kΩ ladder rppd |
| `benches/model_mismatch.sp` | the same units with the kit's mismatch models (the header's MOS, resistor and capacitor sections switched to their mismatch variants, seed kept): 48 resistors of each geometry, 16 banks of each section in each mode, and 24 copies of section 2's OTA, each biased from its own output of the real mirror chain |

Each section's OTA is its own `ota_drawnN`, cut from the extracted section as the stability bench cuts it. The wiring at each virtual ground and output is the sum of the extracted capacitors on that net plus the estimate between the sections, which `licpoly/blocks.py` reads from the capacitors on the section ports in `spice/licpoly.sp`, so the estimate is written once. Each load in the block deck takes the mean over its section's four nets of a kind. The OTAs run open loop with their inputs at vdd/2 and draw no mismatch, so their outputs stay balanced, and the bench fails if any sits more than 30 mV from vdd/2 at the operating point. The mismatch copies run as inverting stages of gain −1 through 1 MΩ, which holds them against their offsets, and their gain is read at their own pins.

## Mismatch and yield

Every resistor, bank and OTA of the filter takes its own draw, with the relative sigma that the mismatch run gives for its kind. The sigma of a bank is the largest of the six banks' (three sections, two modes), and an OTA's draw scales its whole A(s) by the larger of the gain's and the unity-gain frequency's sigma, which is pessimistic. The yield is the share of 1000 draws, from a fixed seed, whose lower image rejection of the two outputs at the IF reaches 30 dB. The code stays the one trimmed at typical.

## Results

The datasheet (`doc/datasheet.md`) gives the model's figures beside the transistors' at typical, the row model_agreement, the sigmas of the mismatch run and the yield, all from the model bench of the last clean-clone sign-off run. You can run the bench alone with `signoff sim signoff/licpoly.toml model --corner tt`. After the trim search it runs the transistor response, the transistor noise, the block deck and the mismatch deck side by side, each in its own folder with one ngspice thread, and `signoff sim` of it at tt on this revision, with the three sections extracted, took 6 minutes 56 seconds and gave an agreement of 0.27 dB (model 36.46 dB, transistors 36.73 dB in the 2 MHz mode).

## Planted fault

`tests/faults/q_input_length.patch` gives the Q-path input resistor xrinqn in `spice/licpoly.sp` 97.035 µm, the length of one segment of a 50 kΩ coupling resistor (about 25 kΩ), in place of 44.49 µm (11.5 kΩ), as if the line had been copied from a coupling resistor. The top level is still simulated from its schematic, while a slip in a drawn section's schematic would change nothing simulated and fail its LVS instead. The transistors see the slip and the model, which reads the design's own resistor table, does not, so model_agreement must fail. signoff/licpoly.toml lists it as a fault of that row. In `signoff sim signoff/licpoly.toml model --corner tt` on a copy of the revision that first simulated all three sections from their layouts, before the OTAs and banks of sections 2 and 3 changed, with the patch applied, the typical die kept code 3, the transistors' image rejection in the 2 MHz mode fell to 14.56 dB against the model's 36.46 dB, and the agreement was 21.90 dB against 0.27 dB without the patch. A ladder resistor given half its length in the same way (xr23qn at 194.34 µm, 50 kΩ in place of 100 kΩ) moved the transistors' figure by only 1.5 dB, to an agreement of 1.27 dB, which the row does not catch. The clean-clone `.ci/run` of commit 0bae292 caught the input-resistor fault through model_agreement at 21.31 dB, against a clean figure of 0.30 dB.

## What the model leaves out

The OTAs are voltage sources with no output impedance, and their common mode is ideal. The resistor heads are not modelled apart from the unit rppd's ratio, and the coupling between nets in the sections' layouts is taken to ground. The block noise run counts the load network's resistors into each OTA's input noise, a small overlap with the resistors that the model adds itself.
