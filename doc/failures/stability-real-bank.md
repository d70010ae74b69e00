# Stability margins with the real bank

The first stability bench placed each OTA in a replica built from one cap_cmim near the code-3 value, with 0.1 pF at the virtual ground, ideal bias and vcm sources, and opened every loop with an L-C break. With the real capbank at code 7, section 3's differential margin in the 1 MHz mode was 41.8° at ff_cold against the specification's 45°.

The replicas now take each section's own banks at codes 0 and 7 in both modes, the real bias and mirror chain, and the wire loads. Rebuilding them also showed that the L-C break overstated the common-mode margins. Cutting the CMFB loop at the amplifier output and driving the load gates from a 1 F capacitor removes the gates' capacitance from that output node, and the gates of the 160 sink fingers are about 2 pF. The loops are now cut by a series voltage source and a shunt current source at the same point, and the loop gain follows from both sweeps (Middlebrook's double injection). On the unchanged OTA this bench gave these worst margins (schematic, `signoff sim` of the stability bench at each corner): 42.2° differential in the 1 MHz mode and 46.2° in the 2 MHz mode, 48.4° common mode in the 1 MHz mode and 37.8° in the 2 MHz mode, all at ff_cold. The worst loops were section 3's differential loop, section 2's stage-1 CM loop at code 7 and section 3's stage-2 CM loop in the 2 MHz mode.

Three changes were tried that did not help. A stage-2 CMFB with twice the current and twice the diode moved its output pole up but cost the stage-1 loop 3.5°. A larger nulling resistor in every OTA raised section 3 by 4° and lowered section 2 by 8°. Degenerating the sinks halved the stage-2 loop gain but left the stage-1 loops at 33° to 44°.

The changes kept are these:
- 16 of each sink half's 36 units are biased from nbias and only 20 follow the CMFB, which halves the stage-2 CM loop gain and the capacitance on its amplifier output. This raised the stage-2 loops of section 3 from about 42° to 50° and, because the two CM loops then separate in frequency, the stage-1 loops by 5° to 10°.
- Section 3's OTAs take 66 µm of nulling resistor (about 17 kΩ) against 46 µm in the other sections, because they drive the 2 pF sampling load.
- A shunt plate from the stage-1 sense node to vss divides the sensed common mode above about 1 MHz, the smallest cmim in sections 1 and 3 and a 14 µm plate in section 2, whose large banks couple the output common mode back into the inputs.
- The start-up helpers grew to 16u/1u, because the fixed sinks otherwise hold a dead state (see ota-dead-state-fixed-sinks.md).

The margins then lie between 49.1° and 61.3° at every corner, with section 1's replica carrying its extracted wiring. Some loops stay between 49° and 50°, short of a 50° aim that would leave room for the drawn section's wiring; the values per loop are printed by the bench.
