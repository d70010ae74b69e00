"""Response bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import measure, sweep, trim  # noqa: E402

BANDWIDTH_HZ = {0: 1.0e6, 1: 2.0e6}
SUFFIX = {0: "1m", 1: "2m"}


def main():
    corner = sweep.corner_from_environment()
    print(f"response bench at {corner.temp:g} C and {corner.vdd:g} V", flush=True)

    # Choose the code at 27 C and 1.2 V
    # At the search's own conditions the search sweeps the nominal code as
    # the corner deck does, so that the deck need not run when it is chosen.
    reuse = sweep.at_search_conditions(corner)
    search = sweep.walk_search(corner, split_code=sweep.NOMINAL_CODE if reuse else None)
    choice = search.choice

    # Measure both modes at the corner
    if reuse and choice.code == sweep.NOMINAL_CODE:
        print("response at the search's own conditions and the nominal code, taken from the search", flush=True)
        folder = search.folders[choice.code]
        responses = {mode: sweep.read_response(folder, f"sweep_m{mode}_c{choice.code}") for mode in sweep.MODES}
        nominal = {mode: responses[mode].passband() for mode in sweep.MODES}
    else:
        responses, nominal = sweep.measure_corner(corner, choice.code)
    figures = {}
    passbands = {}
    for mode in sweep.MODES:
        response = responses[mode]
        arguments = (response.freq, response.h_ii, response.h_iq, response.h_qi, response.h_qq,
                     sweep.IF_HZ[mode])
        rejection = measure.image_rejection(*arguments)
        swapped = measure.swap_image_rejection(*arguments)
        band = response.passband()
        passbands[mode] = band
        suffix = SUFFIX[mode]
        figures[f"irr_{suffix}_db"] = rejection.worst_db
        figures[f"swap_irr_{suffix}_db"] = swapped.worst_db
        figures[f"fc_err_{suffix}_pct"] = trim.errors_pct(band.centre, sweep.IF_HZ[mode])
        figures[f"bw_err_{suffix}_pct"] = trim.errors_pct(band.bandwidth, BANDWIDTH_HZ[mode])

        # Report the details beside the figures
        untrimmed = nominal[mode]
        print(f"mode {suffix}: image rejection {rejection.i_db:.2f} dB at I, {rejection.q_db:.2f} dB at Q; "
              f"centre {band.centre / 1e6:.4f} MHz, bandwidth {band.bandwidth / 1e6:.4f} MHz, "
              f"peak gain {20 * math.log10(band.peak_gain):.2f} dB")
        print(f"untrimmed_fc_err_{suffix}_pct = "
              f"{trim.errors_pct(untrimmed.centre, sweep.IF_HZ[mode]):.3f}")
    figures["fc_ratio"] = passbands[1].centre / passbands[0].centre
    figures["bw_ratio"] = passbands[1].bandwidth / passbands[0].bandwidth
    print(f"trim_code = {choice.code}")
    print(f"nominal_code = {sweep.NOMINAL_CODE}")

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sweep.run_bench("response", main)
