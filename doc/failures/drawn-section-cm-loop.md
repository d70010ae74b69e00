# Drawn section 1 rings in common mode at ff_hot

With section 1 extracted from its layout, the 2 MHz mode at ff_hot showed a common-mode resonance at 1.48 MHz: every output swung about 32 V per volt of drive at that one frequency of the response sweep, the trimmed centre read -26 % and the bandwidth -99 %, and the startup bench's 2 MHz output common mode settled 34.6 mV from vdd/2 (`make signoff`, section 1 extracted). The schematic of the same revision gives -2.2 %, -4.5 % and 16.3 mV at worst (`signoff sim --schematic` of each bench at each corner), and the stability replicas, which use the schematic OTA, give at least 45.9° for every common-mode loop.

The extraction carries wiring inside each OTA that the schematic has not: 125 fF on the stage-1 CMFB output cmo1, 76 fF on the sense node cmsense1, 163 to 172 fF on the stage-1 outputs, 371 fF on the sink gates and 188 fF on nbias. The stage-1 CMFB output is a stack of four quarter-current diodes, about 6 µS, so 125 fF more moves its pole from about 9 MHz to 4 MHz. Adding these capacitances as lumped loads to the schematic OTA in the stability replicas (an ad hoc run, outside the project's benches) brought every stage-1 CM loop to 24° to 34° at ff_hot and ff_cold; without the 125 fF on cmo1 they came back to about 41°, without the others they stayed near 25°.

One change was tried: twice the stage-1 CMFB current with stack devices twice as wide. It raised those loops to 38° to 50° but moved the OTA's supply current by 7 % and its output common mode at ff_hot to -28 mV, so it was not kept.

This is not fixed yet. The fix needs a stage-1 CMFB output that drives the load gates from a lower impedance, and a layout that keeps cmo1, cmsense1 and the stage-1 outputs short, and then a stability replica built from the extracted OTA, so that the stability rows see the drawn wiring. The rows that miss with section 1 extracted are listed in `signoff/pending`.
