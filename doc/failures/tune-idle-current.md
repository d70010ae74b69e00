# Tuning loop drew current after done

The first powered-down V-to-I converter pulled its mirror gate to vdd. The amplifier's input pair, whose gates sit at 0 V once the divider is off, then conducted from the gate node through the tail into the mirror load, and the loop drew 37.8 µA after done at tt.

The converter now opens both PMOS legs at the supply instead. That left the gate and the legs' source nodes floating, and they fell through the PMOS in weak inversion for several microseconds while their junctions drew from vdd: 30 nA averaged over the first 2.3 µs after done at tt, against a settled leakage near 6 nA. The gate and both legs are now pulled to vss when the loop is off, the power-down switches are 0.5 to 4 µm long, because the whole supply sits across them after done, and the idle window of the tune bench starts 3 µs after done.

The logic's leakage from the slow, hot Liberty, 75.6 nA for 94 cells, is most of the 100 nA budget. The transistor netlists of the kit buffers, between the logic and the analog part, leak less than 1 nA together at tt.
