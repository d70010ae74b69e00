# Section 1 left its trim range at ff_cold once drawn dense

With the dense layout drawn by `layout/pole.py`, section 1's row section_shift failed at ff_cold: +6.15 % at code 7, against +4.41 % on the first layout (`signoff sim signoff/pole1.toml section`, section 1 extracted). The other corners moved less, and in one direction.

| Corner | Code | First layout | Dense layout, 0.157 pF step | Dense layout, 0.165 pF step |
|---|---|---|---|---|
| tt | 3 | -0.64 % | +0.91 % | -0.71 % |
| ss_cold | 0 | +3.46 % | +3.48 % | |
| ss_hot | 0 | -4.43 % | -4.31 % | |
| ff_cold | 7 | +4.41 % | +6.15 % | +4.47 % |
| ff_hot | 7 | -2.76 % | -1.98 % | -3.45 % |

Each figure is the worse of the two modes.

## Cause

At code 0 nothing moved, at code 3 the centre rose by about 0.9 % and at code 7 by up to 1.7 %, so the trim step shrank, not the base. On the first layout each unit plate's net ran on Metal3 tracks the width of a 100 µm row, and that wiring to ground added about 5 % to every unit. In the dense bank field a unit reaches its track through a short TopMetal1 stub, and the step is the plate alone.

## Fix

cstep grows from 0.157 to 0.165 pF in `spice/pole1.sp`, which restores the drawn step. The tuning loop's replica bank follows it in `spice/tune.sp`, since it must scale with section 1's bank over process, and the loop's calibration is kept: the 2.605 pF need at tt, which was 2.94 codes of the old step, is 2.80 codes of the new one in `licpoly/tuning.py` and `rtl/tune_tb.sv`.
