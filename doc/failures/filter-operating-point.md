# Whole-filter operating point took 20 s an analysis

Every `op`, `ac` and `noise` of the whole filter spent about 15 s in Newton iteration, gmin stepping and source stepping, each of which failed, before ngspice fell back to its transient operating point. A response sweep of 32 `.ac` runs took 16 minutes, which the sign-off's 25 runs of the response bench could not afford. Trim units behind an open switch have plates with no DC path, and the six OTAs' nested loops give Newton no good start.

The fix sets `optran 0 0 0 100n 10u 0` in every deck of the filter, so ngspice goes straight to its transient operating point. A sweep now takes about 3 minutes. Because a transient operating point can settle into a wrong state, every command bench checks the common mode of all six integrators and of the outputs after it (`check_offsets` in `licpoly/sweep.py`).
