"""Section bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import section, sweep  # noqa: E402
from licpoly.section import report  # noqa: E402


def main():
    corner = sweep.corner_from_environment()

    # Name the section that signoff handed over
    cell = section.check_netlist(corner.netlist.read_text())
    report(f"section bench on {cell} at {corner.temp:g} C and {corner.vdd:g} V")

    # Choose the code at 27 C and 1.2 V
    choice = section.search(corner)

    # Measure both modes at the corner
    centres = section.measure_corner(corner, choice.code)
    trimmed = {}
    untrimmed = {}
    for mode in section.MODES:
        target = section.IF_HZ[mode]
        suffix = section.SUFFIX[mode]
        centre = centres[(mode, "trimmed")]
        trimmed[mode] = centre.error_pct(target)
        untrimmed[mode] = centres[(mode, "nominal")].error_pct(target)

        # Report the details beside the figure
        report(f"mode {suffix}: centre {centre.i_hz / 1e6:.4f} MHz at I, {centre.q_hz / 1e6:.4f} MHz at Q, "
               f"peak gain {20 * math.log10(centre.peak_gain):.2f} dB")
        report(f"centre_{suffix}_mhz = {centre.worse_hz(target) / 1e6:.5f}")
        report(f"shift_err_{suffix}_pct = {trimmed[mode]:.3f}")
        report(f"untrimmed_shift_err_{suffix}_pct = {untrimmed[mode]:.3f}")
    report(f"untrimmed_shift_err_pct = {section.larger_error(untrimmed.values()):.3f}")
    report(f"trim_code = {choice.code}")
    report(f"nominal_code = {section.NOMINAL_CODE}")

    # Print the figure
    report(f"shift_err_pct = {section.larger_error(trimmed.values()):.4f}")


if __name__ == "__main__":
    sweep.run_bench("section", main)
