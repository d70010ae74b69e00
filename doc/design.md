# Design

## Constant-shape mode scaling

The 2 MHz mode halves every integrating capacitor and doubles every OTA's current, while the resistors stay the same. Each OTA's bias diode, tail, input pair, loads and output stage are built as two matched halves, and the 1 MHz mode turns one half off, so the current density and therefore every device's operating point is the same in both modes. The unity-gain frequency then doubles with the capacitance halved, the integrators' excess-phase error ΣG/(C·ωu) stays the same, and so does the phase-lead correction. The normalised response is therefore the same in both modes, the centre frequency and bandwidth scale by two, and one trim word centres both modes.

Part of each OTA's load does not scale with the mode (the sampling capacitor behind the isolation resistor, the wiring and the sense capacitors), so a small Miller capacitance step is switched in for the 2 MHz mode to hold the bandwidth ratio near two. Section 1, whose OTAs run with smaller Miller plates and a larger step, still sat 3 % low in its 2 MHz mode, so its banks put 7 % more of the main capacitance in the half that the 2 MHz mode switches off.

## Integrator common mode under mismatch

The stage-2 CMFB amplifier drives the sink gates through a current mirror, so each integrator's output common mode stays within 11.1 mV of vdd/2 in every one of the 20 fixed-seed mismatch samples at tt. That figure comes from an operating-point deck of this OTA in the schematic filter at tt over the same 20 samples, run outside the benches. With its earlier diode load one sample in 20 left an integrator 33 mV off, which the benches' 30 mV check rejected ([the note on the integrators' common mode under mismatch](failures/mismatch-integrator-cm.md)).
