# Tuning loop counted clock edges twice

The first tune bench fed the clock, rst_n and the decision to the logic in d_cosim through an adc_bridge with two thresholds, 0.45 and 0.55 of vdd. Between them the bridge passes an unknown state, and Verilog counts both 0 to x and x to 1 as rising edges. Whenever a time point fell inside the band on a clock edge, the logic stepped twice, so the integration lasted 24 real clock periods (0.75 µs) instead of 32, and the loop ended on code 0 at tt.

The bridges now switch at one threshold, vdd/2, as a kit cell's input does. The integrations last 1.0000 µs, and the typical die ends on code 3 (`benches/tune_loop.sp`).
