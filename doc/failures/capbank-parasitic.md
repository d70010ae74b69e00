# Bank switches exceed the virtual-ground parasitic budget

The plan allows 0.15 pF per side at each virtual ground for the input pair, the bank switches and wiring. The capacitor bank alone puts 133 to 157 fF there in section 1 and about 310 fF in section 2 in the 1 MHz mode (capbank block bench at the five corners, schematic). Each switch was sized on its own to Ron·C·ω of 0.02 at ss with only 1.08 V on its gate, so every switch's width, and its junction and gate capacitance, grows with the capacitance it switches.

This is not fixed yet. Because the parasitic is about 4% of the bank in the 1 MHz mode and 3.5% in the 2 MHz mode in every section, it shifts the response much like a slightly larger OTA error and is absorbed by the trim grid, and the mode ratio moves little. The planned fix sizes the switches to a total Ron·C·ω of 0.02 for the whole bank, which roughly halves the parasitic.
