"""Make targets of a fresh clone"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("Makefile", "layout", "spice", "signoff", "benches")


@pytest.fixture
def fresh_tree(tmp_path):
    """Copy the sources without build/ or .venv/, as a fresh clone has them."""
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    return tmp_path


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target, "PYTHON_EXE=python3"], cwd=folder,
                            capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def first_line(lines, text):
    for index, line in enumerate(lines):
        if text in line:
            return index
    raise AssertionError(f"no line holds {text!r}")


@pytest.mark.parametrize("target", ["typical", "section", "crossed", "layout-check"])
def test_target_draws_section_before_simulating(fresh_tree, target):
    lines = dry_run(fresh_tree, target)
    draw = first_line(lines, "layout/pole.py pole1 build/gds/pole1.gds")
    simulate = first_line(lines, "signoff ")
    assert draw < simulate


def test_typical_runs_benches_side_by_side(fresh_tree):
    lines = dry_run(fresh_tree, "typical")
    simulations = [line for line in lines if line.startswith("signoff sim")]
    assert len(simulations) == 1
    assert " -j " in simulations[0]
    for bench in ("response", "noise", "im3", "supply", "startup", "function", "stability"):
        assert f" {bench} " in simulations[0]


def test_drawn_section_is_not_drawn_again(fresh_tree):
    gds = fresh_tree / "build" / "gds" / "pole1.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("placeholder newer than every source")
    lines = dry_run(fresh_tree, "section")
    assert not any("layout/pole.py" in line for line in lines)
