# OTA unity-gain frequency did not double

With both halves of the OTA on, the 2 MHz mode first gave 2.6 times the 1 MHz unity-gain frequency instead of 2. The integrator's resistive load costs unity-gain frequency in proportion to G/gm2, and that share halves when gm2 doubles, so the higher mode gained more than the doubled current alone.

The fix switches a small Miller capacitance step, with its own resistor, in only in the 2 MHz mode. It was first 0.15 pF a side, which put the ratio at 1.86 to 2.06 over the corners, and was later halved to correct the 2 MHz bandwidth (see bandwidth-2m-ss-hot.md).
