"""Kit resistor noise check"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from licpoly import rawfile

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def test_rppd_makes_thermal_noise(tmp_path):
    # Point ngspice at the kit's models and its compiled resistor model
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "osdi" / "r3_cmc.osdi").is_file():
        pytest.fail(f"the kit's ngspice models are not at {kit}")
    (tmp_path / ".spiceinit").write_text(
        f"setcs sourcepath = ( $sourcepath {kit / 'models'} )\nosdi {kit / 'osdi' / 'r3_cmc.osdi'}\n")
    shutil.copy(CASES / "rppd_noise.cir", tmp_path)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "rppd_noise.cir"], cwd=tmp_path, env=environment, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    # Compare the open-circuit density with 4kTR
    plot = rawfile.read(tmp_path / "rppd_noise.raw")[0]
    density = np.real(plot["onoise_spectrum"])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 100e3)
    print(f"rppd 100 kohm: {density[1] * 1e9:.2f} nV/sqrt(Hz) against 4kTR {expected * 1e9:.2f}")
    assert np.allclose(density, expected, rtol=0.03)
