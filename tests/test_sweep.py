"""Response sweep plumbing tests"""

import subprocess
from pathlib import Path

import pytest

from licpoly import sweep

CASES = Path(__file__).parent / "cases"


def run_operating_point(folder, latched):
    """Run the stand-in deck and leave op_m0.raw in folder."""
    deck = (CASES / "operating_point.cir").read_text().replace(".param latched=0", f".param latched={latched}")
    (folder / "operating_point.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "operating_point.cir"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


# Operating-point check

def test_centred_sections_pass(tmp_path):
    run_operating_point(tmp_path, latched=0)
    offset = sweep.check_offsets(tmp_path, modes=(0,))
    print(f"worst offset {offset * 1e3:.3f} mV")
    assert offset < 1e-3


def test_latched_inner_section_fails_while_outputs_are_centred(tmp_path):
    run_operating_point(tmp_path, latched=1)
    with pytest.raises(sweep.BenchError, match="integrator 2I"):
        sweep.check_offsets(tmp_path, modes=(0,))


def test_missing_mode_fails(tmp_path):
    run_operating_point(tmp_path, latched=0)
    with pytest.raises(Exception, match="op_m1.raw"):
        sweep.check_offsets(tmp_path, modes=(0, 1))


# Run folder

def test_prepare_skips_levels_that_the_cells_define(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt pole1 a b\nr1 a b 1k\n.ends pole1\n")
    folder = sweep.prepare(tmp_path / "run", ".temp 27\n", cells, code=5, parameters={"amplitude1": 0.01})
    filter_text = (folder / "bench_filter.spice").read_text()
    print("levels added: " + ", ".join(name for name in ("pole1", "pole2", "pole3", "licpoly")
                                       if f".subckt {name} " in filter_text))
    assert ".subckt pole1 " not in filter_text
    assert ".subckt pole2 " in filter_text and ".subckt licpoly " in filter_text
    setup = (folder / "bench_setup.spice").read_text()
    assert ".param code=5" in setup and ".param amplitude1=0.01" in setup


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                 "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sweep.BenchError, match="missing environment"):
        sweep.corner_from_environment()


def test_other_corner_than_required_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header, "SIGNOFF_DIR": tmp_path,
                "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.08", "SIGNOFF_CORNER": "ss_hot"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    assert sweep.corner_from_environment(required="ss_hot").temp == 85
    with pytest.raises(sweep.BenchError, match="tt corner alone, got corner 'ss_hot'"):
        sweep.corner_from_environment(required="tt")


# Walk steps

def test_sweep_codes_marks_the_codes(tmp_path, monkeypatch):
    seen = {}

    def fake_run_deck(folder, deck, outputs, temp, vdd, modes=()):
        seen.update(deck=deck, outputs=list(outputs), modes=modes)

    def fake_passband(path):
        mode, code = int(path.stem[7]), int(path.stem[10])
        return sweep.measure.Passband(centre=(mode + 1) * (1e6 + 1e4 * code), bandwidth=1e6, peak_gain=1.0,
                                      peak_frequency=1e6, low_edge=0.5e6, high_edge=1.5e6)

    monkeypatch.setattr(sweep, "run_deck", fake_run_deck)
    monkeypatch.setattr(sweep, "plus_if_passband", fake_passband)
    centres = sweep.sweep_codes(tmp_path, [4, 2, 5], 27, 1.2)
    codes_text = (tmp_path / "bench_codes.spice").read_text()
    print(codes_text)
    assert ".csparam codes_mask=52" in codes_text
    assert ".csparam split_code=-1" in codes_text
    assert seen["deck"] == "sweep.sp" and seen["modes"] == sweep.MODES
    assert sorted(seen["outputs"]) == sorted(f"sweep_m{m}_c{c}.raw" for m in (0, 1) for c in (2, 4, 5))
    assert centres[5] == (1.05e6, 2.1e6)


@pytest.mark.parametrize("codes", [[], [3, 8], [-1]])
def test_sweep_codes_rejects_codes_off_the_grid(tmp_path, codes):
    with pytest.raises(sweep.BenchError, match="codes must lie"):
        sweep.sweep_codes(tmp_path, codes, 27, 1.2)


def test_sweep_codes_splits_one_code_into_both_drives(tmp_path, monkeypatch):
    seen = {}

    def fake_run_deck(folder, deck, outputs, temp, vdd, modes=()):
        seen.update(outputs=list(outputs))

    class FakeResponse:
        def __init__(self, centre):
            self.centre = centre

        def passband(self):
            return self

    monkeypatch.setattr(sweep, "run_deck", fake_run_deck)
    monkeypatch.setattr(sweep, "plus_if_passband", lambda path: FakeResponse(1e6))
    monkeypatch.setattr(sweep, "read_response", lambda folder, stem: FakeResponse(2e6))
    centres = sweep.sweep_codes(tmp_path, [2, 3, 4], 27, 1.2, split_code=3)
    print(sorted(seen["outputs"]))
    assert ".csparam split_code=3" in (tmp_path / "bench_codes.spice").read_text()
    assert "sweep_m1_c3_i.raw" in seen["outputs"] and "sweep_m1_c3_q.raw" in seen["outputs"]
    assert "sweep_m1_c3.raw" not in seen["outputs"] and "sweep_m0_c4.raw" in seen["outputs"]
    assert centres[3] == (2e6, 2e6) and centres[4] == (1e6, 1e6)


# Reuse of the search at the typical corner

def corner_with(header_text):
    temp = float(header_text.split(".temp ")[1].split()[0])
    vdd = float(header_text.split("vdd=")[1].split()[0])
    return sweep.Corner(temp=temp, vdd=vdd, header=header_text, netlist=Path("cells.spice"), folder=Path("."))


def test_search_conditions_hold_at_the_typical_corner_alone():
    typical = ".lib cornerMOSlv.lib mos_tt_mismatch\n.option seed=7\n.temp 27\n.param vdd=1.2\n"
    cold = typical.replace(".temp 27", ".temp -40").replace("vdd=1.2", "vdd=1.08")
    hot_typical_supply = typical.replace(".temp 27", ".temp 85")
    assert sweep.at_search_conditions(corner_with(typical))
    assert not sweep.at_search_conditions(corner_with(cold))
    assert not sweep.at_search_conditions(corner_with(hot_typical_supply))


def test_search_conditions_need_a_readable_header():
    corner = sweep.Corner(temp=27, vdd=1.2, header=".param vdd=1.2\n", netlist=Path("cells.spice"), folder=Path("."))
    with pytest.raises(Exception, match=".temp"):
        sweep.at_search_conditions(corner)
