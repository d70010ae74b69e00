# Tuning loop's transient operating point failed

The tune bench's deck first took its operating point from ngspice's transient fallback at once (`optran`), as the filter's benches do. With the logic in d_cosim and the kit buffers, that transient stopped on a time step too small at ss_cold and ff_hot and left every node at NaN. Without `optran`, ngspice runs Newton iteration, gmin stepping and source stepping first, which all fail, and then its transient fallback, which converges at every corner tried. The deck keeps that default order, at a cost of a few seconds a run (`benches/tune_loop.sp`).
