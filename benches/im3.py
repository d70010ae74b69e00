"""IM3 bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import measure, sweep  # noqa: E402

TONES_HZ = (0.9e6, 1.1e6)
OUTPUT_AMPLITUDE_V = 0.1
TONE_TOLERANCE = 0.1


def tone_gains(folder):
    """Return the I output's gain for a quadrature input at each tone."""
    plot = sweep.single_plot(folder / "gain.raw")
    freq = np.real(plot.scale)
    gain = np.abs(plot["v(outip)"] - plot["v(outin)"])
    gains = []
    for tone in TONES_HZ:
        index = int(np.argmin(np.abs(freq - tone)))
        if abs(freq[index] - tone) > 1.0:
            raise sweep.BenchError(f"the gain sweep has no point at {tone:g} Hz")
        gains.append(float(gain[index]))
    return gains


def main():
    corner = sweep.corner_from_environment()
    print(f"im3 bench at {corner.temp:g} C and {corner.vdd:g} V", flush=True)

    # Choose the code at 27 C and 1.2 V
    choice = sweep.search(corner)

    # Measure the tone gains at the corner
    folder = sweep.run_at_corner(corner, "gain.sp", "gain", choice.code, ("gain.raw",), modes=(0,))
    gains = tone_gains(folder)

    # Set each tone to 200 mVpp differential at the output
    amplitudes = {f"amplitude{k + 1}": OUTPUT_AMPLITUDE_V / gain for k, gain in enumerate(gains)}
    print("  input amplitudes " + ", ".join(f"{1e3 * value:.2f} mV" for value in amplitudes.values()))
    folder = sweep.run_at_corner(corner, "im3.sp", "im3", choice.code, ("im3.raw",), parameters=amplitudes)

    # Take the complex output spectrum
    plot = sweep.single_plot(folder / "im3.raw")
    time = np.real(plot.scale)
    v_i = np.real(plot["v(outip)"] - plot["v(outin)"])
    v_q = np.real(plot["v(outqp)"] - plot["v(outqn)"])
    result = measure.im3(time, v_i, v_q, *TONES_HZ)

    # Check that the tones reached the output level
    if abs(result.tone_amplitude / OUTPUT_AMPLITUDE_V - 1) > TONE_TOLERANCE:
        raise sweep.BenchError(f"the smaller output tone is {1e3 * result.tone_amplitude:.1f} mV, "
                               f"not {1e3 * OUTPUT_AMPLITUDE_V:.0f} mV within {100 * TONE_TOLERANCE:.0f}%")
    print(f"  tone {1e3 * result.tone_amplitude:.1f} mV, product {1e6 * result.product_amplitude:.1f} uV "
          f"at {result.product_frequency / 1e6:+.2f} MHz")
    print(f"trim_code = {choice.code}")
    print(f"im3_1m_dbc = {result.dbc:.2f}")


if __name__ == "__main__":
    sweep.run_bench("im3", main)
