"""Noise bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import sweep  # noqa: E402


def main():
    corner = sweep.corner_from_environment()
    print(f"noise bench at {corner.temp:g} C and {corner.vdd:g} V", flush=True)

    # Choose the code at 27 C and 1.2 V
    choice = sweep.search(corner)

    # Run noise and gains at the corner
    noise, _ = sweep.measure_noise(corner, choice.code)
    print(f"trim_code = {choice.code}")
    print(f"noise_1m_uvrms = {1e6 * noise:.3f}")


if __name__ == "__main__":
    sweep.run_bench("noise", main)
