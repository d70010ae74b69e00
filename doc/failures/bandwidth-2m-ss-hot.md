# 2 MHz bandwidth fell short at ss_hot

With a 0.15 pF Miller step switched in for the 2 MHz mode, the response bench at ss_hot read a 2 MHz bandwidth 11.5% short with 1.4 dB more peak gain than the 1 MHz mode, and a bandwidth ratio of 1.83 between the modes (the rows ask for ±10% and 1.9 to 2.1). The 2 MHz mode showed more peaking at every corner, for example 0.8 dB at ss_cold.

The OTA's second pole does not double with the current in the 2 MHz mode, because part of its load is fixed: the 2 pF sampling load behind the isolation resistor on section 3, the wiring and the sense capacitors. The step, sized to hold the unity-gain frequency ratio at 2, left the 2 MHz integrators with more excess phase than the lead resistor removes, so their response peaked and the -3 dB band narrowed, most of all at ss_hot where gm2 is lowest.

The fix halves the step to the smallest cmim (7 µm square, about 0.08 pF), which lets the 2 MHz unity-gain frequency rise a little above twice the 1 MHz one and offsets the extra lag. The response bench then read at ss_hot a 2 MHz bandwidth 5.7% short and a ratio of 1.95, and at ff_cold a ratio of 2.00 (schematic, first attempt of this fix).
