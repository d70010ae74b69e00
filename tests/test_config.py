"""Filter configuration tests"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "licpoly.toml").read_text())
SECTIONS = ("pole1", "pole2", "pole3")


def drawn_cells():
    return {cell["name"]: cell for cell in CONFIG.get("cell", [])}


@pytest.mark.parametrize("name", SECTIONS)
def test_every_section_is_simulated_from_its_layout(name):
    print(f"checking that {name} is extracted from build/gds/{name}.gds")
    cell = drawn_cells()[name]
    assert cell["layout"] == f"build/gds/{name}.gds"
    assert cell["schematic"] == [f"spice/{name}.sp", "spice/ota.sp", "spice/capbank.sp"]
    assert cell["parasitics"] == "c"


def test_benches_take_every_section_or_none():
    for bench in CONFIG["bench"]:
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        taken = [name for name in SECTIONS if name in cells]
        print(f"{bench['name']}: {', '.join(taken) or 'no section'}")
        assert taken in ([], list(SECTIONS))


@pytest.mark.parametrize("fault", CONFIG["fault"], ids=lambda fault: Path(fault["patch"]).stem)
def test_fault_patches_apply(fault):
    print(f"applying {fault['patch']} to the tree, check only")
    result = subprocess.run(["git", "apply", "--check", fault["patch"]], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_netlist_faults_aim_at_simulated_schematics():
    drawn = {cell["schematic"][0] for cell in drawn_cells().values()}
    for fault in CONFIG["fault"]:
        targets = set(re.findall(r"^\+\+\+ b/(\S+)", (ROOT / fault["patch"]).read_text(), re.MULTILINE))
        print(f"{fault['patch']} patches {', '.join(sorted(targets))}")
        assert not targets & drawn


def test_q_path_fault_is_marked_and_held_by_the_model_row():
    faults = [fault for fault in CONFIG["fault"] if fault["fails"] == "spec:model_agreement"]
    assert len(faults) == 1
    text = (ROOT / faults[0]["patch"]).read_text()
    assert text.startswith("This is a deliberate test bug:")
    assert re.search(r"^\+xr\w*q[pn] ", text, re.MULTILINE)
