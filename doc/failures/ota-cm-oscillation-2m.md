# Common mode oscillated in the 2 MHz mode

In the 2 MHz mode the whole filter's common mode oscillated at about 2.2 MHz, ±20 mV in section 1, ±78 mV in section 2 and ±105 mV in section 3 at tt. The startup bench first read it as an 80 mV offset, because it averaged the error over its last 5 µs, and the operating point caught one moment of the swing as offsets of 20 to 47 mV.

The stage-1 CMFB amplifier ran at the same current in both modes, while its diode drove twice as many load gates in the 2 MHz mode, so its pole halved. The stage-1 common-mode loop kept only 44.6° at ss_cold in the replica, and in the filter every virtual ground's common mode follows its own output through the banks and ladder resistors, which closes a further loop around it.

The fix builds the stage-1 CMFB amplifier as two matched halves like the rest of the OTA, so it too keeps its current density in both modes, and bypasses each stage-2 sense resistor with the smallest cmim. Every common-mode margin in the replicas is now above 55° at ss_cold and the startup bench reads under 1 mV at tt in both modes. The startup bench now takes the largest error over its last 5 µs rather than the mean, so an oscillation counts at its peak.
