# Dead state with fixed sinks

Splitting each output sink into 20 units under CMFB control and 16 units biased from nbias made the OTA block bench's start-up replicas stay at an output common mode of 56 mV at tt, 544 mV from vdd/2, from rest and from both forced states (schematic, `signoff sim` of the ota_block bench at tt).

In that state the inputs sit at 0 V with the outputs, the pair is off and the start-up helpers must carry the tail current out of the stage-1 outputs. The 4u/1u helpers had only 0.25 V of gate drive, so the tail sat in triode at 34 mV and the stage-1 outputs stayed 60 mV above the bias diode's level. The drivers then gave about 2.5 µA per side, which the fixed sinks absorbed at 56 mV of drain voltage. Before the split every sink followed the CMFB, was off in this state, and let any driver current lift the outputs.

The helpers were widened to 16u/1u in four fingers, twice the tail's W/L. The 1 MHz replicas then settled within 15 mV at tt and 13 mV at ss_cold, but the filter's startup bench still found the 2 MHz mode at rest 571 mV from vdd/2 at tt, and the OTA's output common mode moved 27 mV at ff_hot because only half the sinks followed the CMFB. The split was dropped, and Miller plates on the sink gates took its place in the stage-2 loop (see stability-real-bank.md). The wider helpers were kept. With them every start-up replica of `make crossed` settles within 18 mV, and so does every start of the filter on the schematic. With section 1 extracted, the 2 MHz mode at ff_hot settles 34.6 mV off, because of the common-mode resonance described in drawn-section-cm-loop.md.
