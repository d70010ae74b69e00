# A ladder-resistor slip on the Q path went unseen by the model row

Once section 2 is simulated from its layout, the old Q-path fault, a coupling resistor of `spice/pole2.sp` given section 3's length, no longer changes anything that the benches simulate: the extracted section replaces the schematic, and only LVS would see the slip. The fault had to move to a resistor of `spice/licpoly.sp`, which stays a schematic.

The first choice, the ladder resistor xr23qn given 194.34 µm (50 kΩ) in place of 388.95 µm (100 kΩ), moved the transistors' image rejection in the 2 MHz mode by about 1.5 dB, and model_agreement read 1.27 dB against its 3 dB limit (`signoff sim signoff/licpoly.toml model --corner tt` on a patched copy of the revision that first simulated all three sections from their layouts). The row would not have caught it.

## Cause

The slip halves one of the eight resistors between sections 2 and 3, and the image rejection, the one figure that the row compares, moved by only about 1.5 dB. The run did not separate how much of the slip the ladder's feedback absorbs. An input resistor sets a path's gain directly, before any feedback.

## Fix

The fault `tests/faults/q_input_length.patch` gives the Q-path input resistor xrinqn 97.035 µm, the length of a coupling segment, in place of 44.49 µm. That doubles one of the four input gains of section 1, which the filter cannot absorb, and the transistors' image rejection falls to about 14.6 dB while the model keeps its figure. The clean-clone `.ci/run` of commit 0bae292 caught it through model_agreement at 21.31 dB. [Model](../model.md#planted-fault) gives the figures.
