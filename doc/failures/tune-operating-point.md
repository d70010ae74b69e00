# Tuning loop's transient operating point failed

The tune bench's deck first took its operating point from ngspice's transient fallback at once (`optran`), as the filter's benches do. With the logic in d_cosim and the kit buffers, that transient stopped on a time step too small at ss_cold and ff_hot and left every node at NaN. Without `optran`, ngspice runs Newton iteration, gmin stepping and source stepping first, which all fail, and then its transient fallback, which converged at every corner in the first runs.

A later clean-clone run failed the same way at ss_cold, after the divider's ratio and the comparator had changed. The comparator's offset-storage nodes and the bank's plates behind off switches float while the loop is off, and a larger gmin did not help. A shunt of 1 TΩ from every node to ground (`.option rshunt=1e12`) lets the transient fallback converge, and it moved the idle current at ss_cold by less than 0.01 nA (`benches/tune_loop.sp`).
