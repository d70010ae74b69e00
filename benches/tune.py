"""Tuning loop bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import logic, sweep, trim, tuning  # noqa: E402

SUFFIX = {0: "1m", 1: "2m"}


def main():
    corner = sweep.corner_from_environment()
    print(f"tune bench at {corner.temp:g} C and {corner.vdd:g} V", flush=True)

    # Run the whole loop on transistors
    print("loop run with the logic in d_cosim", flush=True)
    run = tuning.run(corner.folder / "loop", corner.header, corner.netlist, corner.temp, corner.vdd)
    print(f"  code {run.code} after {run.time_us:.3f} us, {run.active_ua:.2f} uA while tuning, "
          f"{run.idle_analog_na:.2f} nA of the analog part after done", flush=True)

    # Add the logic's leakage from the slow, hot Liberty
    # d_cosim draws no supply current, so the idle figure takes the synthesised
    # cells' leakage from the kit's slow, hot Liberty instead of from the run.
    synthesis = logic.synthesise(corner.folder / "synthesis")
    print(f"  logic: {synthesis.count} cells, {synthesis.leakage_na:.2f} nA of leakage "
          f"(slow, hot Liberty, not simulated)", flush=True)

    # Measure the filter's centre at the loop's code
    # One quadrature sweep a mode gives the +IF passband at the I output, as
    # the trim search takes it, at the corner's own temperature and supply.
    print(f"filter at code {run.code}, {corner.temp:g} C and {corner.vdd:g} V", flush=True)
    folder = sweep.prepare(corner.folder / "filter", corner.header, corner.netlist)
    centres = sweep.sweep_codes(folder, [run.code], corner.temp, corner.vdd)[run.code]
    figures = {}
    for mode in sweep.MODES:
        figures[f"fc_err_{SUFFIX[mode]}_pct"] = trim.errors_pct(centres[mode], sweep.IF_HZ[mode])
        print(f"  mode {SUFFIX[mode]}: centre {centres[mode] / 1e6:.4f} MHz", flush=True)

    # Print the figures
    print(f"code = {run.code}")
    print(f"time_us = {run.time_us:.4f}")
    print(f"active_ua = {run.active_ua:.4f}")
    print(f"idle_analog_na = {run.idle_analog_na:.4f}")
    print(f"idle_logic_na = {synthesis.leakage_na:.4f}")
    print(f"idle_na = {run.idle_analog_na + synthesis.leakage_na:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sweep.run_bench("tune", main, errors=(tuning.LoopError, logic.LogicError))
