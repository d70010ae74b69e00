"""Noise bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import measure, sweep  # noqa: E402

BAND_HZ = (0.5e6, 1.5e6)


def main():
    corner = sweep.corner_from_environment()
    print(f"noise bench at {corner.temp:g} C and {corner.vdd:g} V", flush=True)

    # Choose the code at 27 C and 1.2 V
    choice = sweep.search(corner)

    # Run noise and gains at the corner
    outputs = ("noise_i.raw", "noise_gain_i.raw", "noise_gain_q.raw")
    folder = sweep.run_at_corner(corner, "noise.sp", "noise", choice.code, outputs, modes=(0,))

    # Refer the I output's noise to one input branch
    density = sweep.single_plot(folder / "noise_i.raw")
    from_i = sweep.single_plot(folder / "noise_gain_i.raw")
    from_q = sweep.single_plot(folder / "noise_gain_q.raw")
    freq = np.real(from_i.scale)
    if not (np.allclose(freq, np.real(density.scale)) and np.allclose(freq, np.real(from_q.scale))):
        raise sweep.BenchError("noise and gain sweeps differ")
    h_ii = from_i["v(outip)"] - from_i["v(outin)"]
    h_iq = from_q["v(outip)"] - from_q["v(outin)"]
    noise = measure.referred_noise(freq, np.real(density["onoise_spectrum"]), h_ii, h_iq, *BAND_HZ)
    print(f"trim_code = {choice.code}")
    print(f"noise_1m_uvrms = {1e6 * noise:.3f}")


if __name__ == "__main__":
    sweep.run_bench("noise", main)
