# OTA gain short of 50 dB

With a plain NMOS pair and PMOS loads at 1 µm, the OTA's DC gain with the integrator's resistive load stayed below the 50 dB budget, because the kit's devices give a gm/gds of only about 25 at these lengths and currents.

The fix cascodes the input pair. A cascode gate tied to the bias diode then left the pair in triode at ss_cold, where the input common mode is 0.54 V. The cascode gate now comes from a PMOS follower on the pair's tail node, so it tracks the input common mode and keeps the pair saturated at every corner.
