# Tuning V-to-I converter rang and settled slowly

The first V-to-I converter drove two 4u/20u PMOS from a 1 µA amplifier with 20u/5u inputs and a 2.4 pF gate capacitor. Its loop rang at about 0.6 MHz and had not settled 3.5 µs after enable, because the second pole, at node x between Rrep and the input pair's gate capacitance, sat close to the crossover.

Lowering the amplifier's current to 0.25 µA and halving the input pair made the loop stable, but it then slewed the larger compensation capacitor for about 4 µs and kept a 5 mV error at x. The converter now has 10u/5u inputs, a 1 µA tail, a 3.75 pF gate capacitor and 200 kΩ of rppd in each PMOS source, which halves the legs' gm, lowers the loop gain and sets the copy's ratio more by matched resistors than by thresholds. At tt it settles within 0.1 mV about 2.5 µs after enable, with x 2.2 mV above vref, a fixed share that the divider's ratio absorbs. The logic's settle phase was lengthened from 32 to 96 cycles (3 µs) to match (`spice/tunecurrent.sp`, `rtl/tune.sv`).
