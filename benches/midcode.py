"""Mid-code die bench"""

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import measure, ngspice, sweep, trim  # noqa: E402

# Both ends of the temperature range, each at both ends of the supply range
CONDITIONS = ((-40.0, 1.08), (-40.0, 1.32), (85.0, 1.08), (85.0, 1.32))
CORNER = "tt"
RESISTOR_CORNER = "wcs"
SUFFIX = ("1m", "2m")


def main():
    corner = sweep.corner_from_environment(required=CORNER)
    print(f"midcode bench: {CORNER} corner with res_{RESISTOR_CORNER} resistors", flush=True)

    # Build the die from the typical corner with the kit's worst-case resistors
    die = replace(corner, header=ngspice.switch_resistor_corner(corner.header, RESISTOR_CORNER))

    # Choose the code at 27 C and 1.2 V
    search = sweep.walk_search(die)
    choice = search.choice
    needs = trim.needed_code(search.measured)
    print(f"  needed code {needs['1m']:.2f} (1 MHz mode) and {needs['2m']:.2f} (2 MHz mode)")

    # Hold the code at each end of temperature and supply
    errors = {suffix: {} for suffix in SUFFIX}
    for temp, vdd in CONDITIONS:
        print(f"code {choice.code} at {temp:g} C and {vdd:g} V", flush=True)
        header = ngspice.write_header(die.header, temp, vdd)
        folder = sweep.prepare(die.folder / f"hold_{temp:g}C_{vdd:g}V", header, die.netlist)
        centres = sweep.sweep_codes(folder, [choice.code], temp, vdd)[choice.code]
        for suffix, centre, target in zip(SUFFIX, centres, trim.TARGETS.values()):
            error = trim.errors_pct(centre, target)
            errors[suffix][f"{temp:g} C, {vdd:g} V"] = error
            print(f"  mode {suffix}: centre {centre / 1e6:.4f} MHz, error {error:+.3f} %")

    # Print the figures
    print(f"trim_code = {choice.code}")
    for suffix in SUFFIX:
        where, error = measure.worst(errors[suffix], "magnitude")
        print(f"  mode {suffix}: largest error at {where}")
        print(f"fc_err_{suffix}_pct = {error:.4f}")


if __name__ == "__main__":
    sweep.run_bench("midcode", main)
