# Tuning comparator missed its offset budget

The first comparator had two resistor-loaded PMOS stages with output offset storage in front of a StrongARM latch. The latch's own offset of about 5 mV, divided by the stages' gain, left a residue sigma of 1.2 mV over eight fixed-seed samples at tt, against the 0.3 mV budget. A third stage, for a gain of about 42 to the latch, brought it to 0.11 mV.

Four more faults were found on the way, each in the comparator's block bench:

| Fault | Cause | Fix |
|---|---|---|
| sigma 0.6 mV at ff_hot | rhigh loads in every stage lost 45 % of each stage's gain at ff_hot | rppd loads in stages 2 and 3 |
| every stage and both inputs kicked at the strobe | the latch's tail was mirrored from pbias, so each strobe kicked pbias | a clocked tail switch, 1u/2u, from vdd |
| the threshold depended on the last decision | a NOR latch straight on the StrongARM outputs loaded them unequally | equal inverters buffer both outputs into a NAND latch |
| inn moved 0.65 mV at ff_hot | the PMOS gate that decoupled inn leaked about 6.5 nA through the divider | a 0.5 pF cap_cmim instead |

The preamplifiers still lag the 1 µs ramp by about 13 ns, which moves the threshold by about 3.4 mV (1.1 % of RC) at a strobe at the end of the integration. The lag moves by only +0.14 and -0.38 mV at ss_cold and ff_hot, so the divider's ratio, set at tt, absorbs it (see [the calibration note](tune-threshold-calibration.md)). The figures are from `signoff sim signoff/licpoly.toml tunecomparator_block` on the comparator alone, schematic, with 1 µA in the pbias diode (`spice/tunecomparator.sp`).
