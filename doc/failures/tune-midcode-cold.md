# Tuning loop ended a code high on the mid-code die when cold

The mid-code die crosses typical transistors with worst-case resistors and typical MIM, and lies midway between two trim codes. The loop `tune` was run on that die on transistors, with `rtl/tune.sv` in d_cosim and the filter's bias block giving itune, at -40 °C and 1.32 V, outside the benches. The filter with its three sections extracted was then swept at the loop's code at the same temperature and supply. The loop ended one code above the nearest, and the filter's centre fell more than 5 % low in both modes, against the ±5 % of the rows tune_centre_1m and tune_centre_2m. The same code came with the kit's buffers on the logic's outputs, with the tune bench's clock drive and with the time step halved. At -40 °C and 1.08 V, and at 85 °C at either supply, the loop ended on the nearest code and the rows were met.

No bench of this project shows the case. The tune bench runs at the five sign-off corners, whose dies lie further from a code edge, and the midcode bench holds the trim search's code from 27 °C and 1.2 V without running the loop.

## Cause

With a slightly faster clock the loop ended on the nearest code, so on that die at -40 °C and 1.32 V its edge between the two codes lies further from the filter's need than the 0.5 % measurement budget. The threshold ratio places the edges half a step either side of the filter's need at tt, and the filter's need and the replica's measurement move apart with temperature and supply. The run did not separate how much of that comes from the replica and the comparator and how much from the filter's own drift.

## Fix

Not fixed yet. The rows on the mid-code die stand in `signoff/pending` under tune_midcode as failing, together with the bench that would run them and the boundary bench on that die, which are not built yet.
