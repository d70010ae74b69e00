# Trim search ran off its sweep at ff

The first response sweep ran from 0.3 to 2 MHz in the 1 MHz mode and from 0.6 to 4 MHz in the 2 MHz mode. At ff_cold and ff_hot the lowest codes put the passband so high that code 0's upper -3 dB edge lay beyond 2 MHz, and the search stopped with an error, so the response, noise and im3 benches gave no figure at either ff corner.

The fix widens both sweeps to 0.2 to 2.5 MHz and 0.4 to 5 MHz, with the IF still an exact sweep point. The search keeps failing, rather than skipping a code, whenever a code's edge falls outside the sweep.
