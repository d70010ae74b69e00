# Equal-ratio trim codes do not fit a binary bank

The trim grid was to be spaced by equal ratios near 6%, so that half a step plus every drift stays within the 5% centre-frequency limit for a die whose RC need lies between two codes. The bank adds binary-weighted plates to a fixed base, so its eight capacitances are the base plus every subset sum of three bit values. Such a set is symmetric about its middle, while a geometric series is not.

A least-squares fit of base and bit values to a 6% geometric series (numpy, in the logarithm) gives bit values in the ratio 1 : 2.01 : 4.09, which is the binary ratio within 2%, and steps of 7.0% at the bottom of the range falling to 4.9% at the top, with codes up to 1.3% off the series. The linear grid already in the banks, 6% of the code-3 bank per step, gives 7.3% falling to 5.1%. The fit would move the steps by 0.3% at most, so the grid was kept. Equal ratios need a decoded bank, which the static pins without logic do not allow.

The largest half step is therefore about 3.6%, between codes 0 and 1 on the slow side of the process. The mid-code die row (`midcode_centre_1m` and `midcode_centre_2m` in `signoff/licpoly.toml`) holds such a die to 5% at both temperature ends and both supply ends.
