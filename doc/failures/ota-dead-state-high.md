# OTA rested with its outputs high

The first OTA took its input-pair tail bias from the stage-2 CMFB amplifier. In the start-up check of an integrator replica whose only DC path runs through its own outputs, a start from vdd left the outputs near 0.86 V. The CMFB amplifier's output had collapsed with the outputs high, which removed the tail bias, so stage 1 could not act and nothing pulled the outputs back.

The fix gives both tails their own NMOS reference branch, a 0.45 µA copy of the bias diode into a diode-connected NMOS (`nbias` in `spice/ota.sp`). The tail bias no longer depends on the state of any loop, and the same replica now starts from 0 V and from vdd.
