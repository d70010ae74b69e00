# Tail current spread over the corners

The NMOS reference of every tail was fed by a 0.4u/0.3u PMOS copy of the bias diode, whose fingers are 2.4 µm wide. At that width the copy's threshold moves differently from the diode's over the process corners, so the tails measured 5.9 µA at ss_cold and 11.1 µA at ff_hot against 8 µA at tt (schematic, ota_block bench), and every unity-gain frequency moved with them.

The copy is now one finger of 2.05 µm at the diode's length, feeding a reference of five tail units. Its drain sits about 0.2 V lower than the diode's, which adds about 10 % of current at tt, and the width was trimmed so that the tails stay at 8.1 µA at tt. The tails now measure 6.8 µA at ss_cold and 9.2 µA at ff_hot. The remaining spread comes mostly from that drain-voltage difference, which changes with the supply. The reference branch draws 2.3 µA instead of 0.45 µA in each OTA.
