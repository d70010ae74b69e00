# Stability margins with the real bank

The first stability bench placed each OTA in a replica built from one cap_cmim near the code-3 value, with 0.1 pF at the virtual ground, ideal bias and vcm sources, and opened every loop with an L-C break. With the real capbank at code 7, section 3's differential margin in the 1 MHz mode was 41.8° at ff_cold against the specification's 45°.

The replicas now take each section's own banks at codes 0 and 7 in both modes, the real bias and mirror chain, and the wire loads. Rebuilding them also showed that the L-C break overstated the common-mode margins. Cutting the CMFB loop at the amplifier output and driving the load gates from a 1 F capacitor removes the gates' capacitance from that output node, and the gates of the 160 sink fingers are about 2 pF. The loops are now cut by a series voltage source and a shunt current source at the same point, and the loop gain follows from both sweeps (Middlebrook's double injection). On the unchanged OTA this bench gave these worst margins (schematic, `signoff sim` of the stability bench at each corner): 42.2° differential in the 1 MHz mode and 46.2° in the 2 MHz mode, 48.4° common mode in the 1 MHz mode and 37.8° in the 2 MHz mode, all at ff_cold. The worst loops were section 3's differential loop, section 2's stage-1 CM loop at code 7 and section 3's stage-2 CM loop in the 2 MHz mode.

Three changes were tried that did not help. A stage-2 CMFB with twice the current and twice the diode moved its output pole up but cost the stage-1 loop 3.5°. A larger nulling resistor in every OTA raised section 3 by 4° and lowered section 2 by 8°. Degenerating the sinks halved the stage-2 loop gain but left the stage-1 loops at 33° to 44°.

Splitting each output sink into 20 units under CMFB control and 16 biased from nbias halved the stage-2 loop gain and the capacitance on its amplifier output, and raised the stage-2 loops of section 3 from about 42° to 50°, but it left a dead state at start-up (see ota-dead-state-fixed-sinks.md), so it was dropped.

The changes kept are these:
- A plate of the smallest cmim (about 0.08 pF) from each output to the sink gates splits the stage-2 CM loop's poles, so that loop crosses below the stage-1 loop. This raised the stage-2 loops to 52° and more and the stage-1 loops of the 2 MHz mode by up to 10°.
- Section 3's OTAs take 66 µm of nulling resistor (about 17 kΩ) against 46 µm in the other sections, because they drive the 2 pF sampling load.
- A shunt plate from the stage-1 sense node to vss divides the sensed common mode above about 1 MHz, the smallest cmim in sections 1 and 3 and a 14 µm plate in section 2, whose large banks couple the output common mode back into the inputs.
- The start-up helpers are 16u/1u, twice the tail's W/L.

The margins then lie between 45.9° and 61° at every sign-off corner (`make signoff` on this revision: 48.6° and 48.3° differential at ff_cold, 49.0° and 45.9° common mode at ff_hot, in the 1 and 2 MHz modes), with section 1's replica carrying its extracted port wiring. The 50° aim, which would leave room for the drawn section's wiring, is not met by every loop, and the wiring inside the drawn OTAs is not in these replicas (see drawn-section-cm-loop.md).
