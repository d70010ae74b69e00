# Model block run lost its operating point

The first block deck of the model bench closed each OTA's DC loop through 1 GH inductors and drove its inputs through 1 F, as the OTA block bench does. Unlike that bench, it also holds the capacitor banks, whose plates behind an off switch float at DC, so Newton iteration, gmin stepping and source stepping all failed and ngspice fell back to its transient operating point. Through a 1 GH inductor that transient cannot settle the OTAs' DC loop in 10 µs, so the operating point was not the one the OTAs run at.

The fix drops the DC loop. Each OTA's inputs sit at vdd/2 from their own sources, the nominal run draws no mismatch, so the symmetric OTAs stay balanced, and every operating point is a transient one as in the other decks. The bench fails when an OTA's output sits more than 30 mV from vdd/2, differential or common mode. The mismatch copies, which have offsets, run as inverting stages through 1 MΩ instead (`benches/model_blocks.sp`, `benches/model_mismatch.sp`).
