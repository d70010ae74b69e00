# Model OTA fitted at its unity-gain crossing

The first model took each OTA's second pole from the phase of the block run at the unity-gain crossing, with the first pole set by A0 and that crossing. The block deck of that first version was run at tt outside the bench, on the header and netlist of a `signoff sim signoff/licpoly.toml model --corner tt` run with section 1 extracted, and against that run's transistor sweeps the model's centre sat 2.5 % below the transistors' in the 1 MHz mode (0.9715 against 0.9961 MHz) and its bandwidth 3.2 % below. Compared with the block sweep, that A(s) missed the gain at the IF by 20 to 30 % in sections 1 and 3 (28.6 against 36.4 at 1 MHz in section 1), because the nulling zero and the output stage bend the two-stage OTA's response between the IF and the crossing, where section 1's phase margin is about 45°.

The fix fits 1/A = 1/A0 + b·s + c·s² by least squares over two octaves either side of the mode's IF, where the integrators use the OTA, and takes both poles from b and c (`licpoly/blocks.py`, `fit_ota`). The fitted gain now lies within 4 % of the sweep from half to twice the IF, and `signoff sim signoff/licpoly.toml model --corner tt` of the fixed bench put the model's centre 1.3 % low in the 1 MHz mode and 0.5 % low in the 2 MHz mode.
