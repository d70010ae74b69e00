"""ngspice runner and run condition tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from licpoly import ngspice
from licpoly.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"


def copy_case(folder, *names):
    for name in names:
        shutil.copy(CASES / name, folder)


# Runner

def test_run_keeps_caller_environment_and_sets_one_thread(tmp_path, monkeypatch):
    seen = {}

    def fake_run(command, cwd, env, **keywords):
        seen.update(command=command, cwd=cwd, env=env)
        (Path(cwd) / "out.raw").write_text("data")
        return subprocess.CompletedProcess(command, 0, stdout=b"done\n")

    copy_case(tmp_path, "broken.cir")
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/example/init")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    monkeypatch.setattr(ngspice.subprocess, "run", fake_run)
    ngspice.run("broken.cir", tmp_path, outputs=("out.raw",))
    print(f"command {seen['command']}")
    assert seen["command"] == ["ngspice", "-b", "broken.cir"]
    assert Path(seen["cwd"]) == tmp_path
    assert seen["env"]["OMP_NUM_THREADS"] == "1"
    assert seen["env"]["SPICE_USERINIT_DIR"] == "/example/init"
    assert seen["env"]["PDK"] == "ihp-sg13g2"


def test_run_returns_log_and_checks_outputs(tmp_path):
    copy_case(tmp_path, "rc_ladder.cir")
    log_text = ngspice.run("rc_ladder.cir", tmp_path, outputs=("rc_binary.raw", "rc_ascii.raw"))
    print("rc_ladder.cir ran clean")
    assert "binary raw file" in log_text
    assert (tmp_path / "rc_ladder.cir.log").read_text() == log_text


def test_missing_output_fails(tmp_path):
    copy_case(tmp_path, "rc_ladder.cir")
    with pytest.raises(SimulationError, match="missing"):
        ngspice.run("rc_ladder.cir", tmp_path, outputs=("never_written.raw",))


def test_stale_output_is_removed_before_the_run(tmp_path):
    copy_case(tmp_path, "conditions.cir")
    (tmp_path / "header.spi").write_text((CASES / "conditions_header.spi").read_text())
    (tmp_path / "result.raw").write_text("left from an earlier run")
    with pytest.raises(SimulationError, match="missing"):
        ngspice.run("conditions.cir", tmp_path, outputs=("result.raw",))
    assert not (tmp_path / "result.raw").exists()


def test_error_in_log_fails(tmp_path):
    copy_case(tmp_path, "broken.cir")
    with pytest.raises(SimulationError, match="not available"):
        ngspice.run("broken.cir", tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        ngspice.run("absent.cir", tmp_path)


@pytest.mark.parametrize("line", [
    "Error: measure  tcross  when(WHEN) : out of interval",
    " .meas tran tcross when v(out)=5 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "simulation(s) aborted",
    "Error: no such vector v(nosuch)",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    "fatal error: cannot open file",
])
def test_error_lines_are_found(line):
    log_text = f"Circuit: test\n{line}\nbench_temp = 27\n"
    assert ngspice.error_lines(log_text) == [line.strip()]


def test_clean_log_has_no_error_lines():
    log_text = ("Note: No compatibility mode selected!\nCircuit: test\n"
                "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                "vmax                =  2.540950e-01 at=  4.545003e-04\n"
                "bench_cm_error = 1.2e-03\n")
    assert ngspice.error_lines(log_text) == []


# Header rewrite

def test_header_rewrite_changes_only_temp_and_vdd():
    source = (CASES / "signoff_header.spi").read_text()
    rewritten = ngspice.write_header(source, 27, 1.2)
    print(rewritten)
    old_lines = source.splitlines()
    new_lines = rewritten.splitlines()
    assert len(old_lines) == len(new_lines)
    changed = [(old, new) for old, new in zip(old_lines, new_lines) if old != new]
    assert changed == [(".temp -40", ".temp 27"), (".param vdd=1.08", ".param vdd=1.2")]
    assert ".option seed=1003" in new_lines
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in new_lines


def test_header_rewrite_keeps_other_parameters_on_the_vdd_line():
    rewritten = ngspice.write_header(".TEMP 85\n.param vdd = 1.32 vddhalf={vdd/2}\n", -40, 1.08)
    assert rewritten == ".TEMP -40\n.param vdd = 1.08 vddhalf={vdd/2}\n"


@pytest.mark.parametrize("source, missing", [
    (".option seed=3\n.param vdd=1.2\n", ".temp"),
    (".option seed=3\n.temp 27\n.param vddq=1.2\n", "vdd"),
    (".temp 27\n.temp 85\n.param vdd=1.2\n", ".temp"),
])
def test_header_without_a_line_fails(source, missing):
    with pytest.raises(SimulationError, match=missing):
        ngspice.write_header(source, 27, 1.2)


# Resistor corner switch

def test_resistor_switch_changes_only_the_resistor_section():
    source = (CASES / "signoff_header.spi").read_text().replace("res_wcs", "res_typ")
    switched = ngspice.switch_resistor_corner(source, "wcs")
    print(switched)
    changed = [(old, new) for old, new in zip(source.splitlines(), switched.splitlines()) if old != new]
    assert changed == [(".lib cornerRES.lib res_typ", ".lib cornerRES.lib res_wcs")]
    assert switched.count("\n") == source.count("\n")


def test_resistor_switch_keeps_a_mismatch_section():
    source = ".lib /kit/models/cornerRES.lib res_bcs_mismatch\n.temp 27\n"
    assert ngspice.switch_resistor_corner(source, "wcs") == ".lib /kit/models/cornerRES.lib res_wcs_mismatch\n.temp 27\n"
    assert ngspice.switch_resistor_corner(source, "typ") == ".lib /kit/models/cornerRES.lib res_typ_mismatch\n.temp 27\n"


@pytest.mark.parametrize("source, corner, message", [
    (".lib cornerCAP.lib cap_typ\n.temp 27\n", "wcs", "found 0"),
    (".lib cornerRES.lib res_typ\n.lib cornerRES.lib res_typ\n", "wcs", "found 2"),
    (".lib cornerRES.lib res_typ_stat\n", "wcs", "found 0"),
    (".lib cornerRES.lib res_typ\n", "worst", "one of"),
])
def test_resistor_switch_rejects_bad_input(source, corner, message):
    with pytest.raises((SimulationError, ValueError), match=message):
        ngspice.switch_resistor_corner(source, corner)


def test_mismatch_switch_draws_mos_resistors_and_capacitors():
    source = (CASES / "signoff_header.spi").read_text()
    switched = ngspice.switch_to_mismatch(source)
    changed = [(old, new) for old, new in zip(source.splitlines(), switched.splitlines()) if old != new]
    print(changed)
    assert changed == [(".lib cornerRES.lib res_wcs", ".lib cornerRES.lib res_wcs_mismatch"),
                       (".lib cornerCAP.lib cap_wcs", ".lib cornerCAP.lib cap_wcs_mismatch")]
    assert ngspice.switch_to_mismatch(switched) == switched


@pytest.mark.parametrize("source, message", [
    (".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.option seed=1\n", "cornercap"),
    (".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n", "no seed"),
])
def test_mismatch_switch_rejects_bad_headers(source, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.switch_to_mismatch(source)


# Run conditions

def run_at(tmp_path, temp, vdd):
    copy_case(tmp_path, "conditions.cir")
    header = ngspice.write_header((CASES / "conditions_header.spi").read_text(), temp, vdd)
    (tmp_path / "header.spi").write_text(header)
    print(f"running conditions.cir at {temp} C and {vdd} V")
    return ngspice.run("conditions.cir", tmp_path)


def test_run_at_expected_conditions_passes(tmp_path):
    log_text = run_at(tmp_path, 27, 1.2)
    conditions = ngspice.check_conditions(log_text, 27, 1.2)
    assert conditions.temp == pytest.approx(27) and conditions.vdd == pytest.approx(1.2)


def test_run_at_wrong_temperature_fails(tmp_path):
    log_text = run_at(tmp_path, 85, 1.2)
    with pytest.raises(SimulationError, match="85"):
        ngspice.check_conditions(log_text, 27, 1.2)


def test_run_at_wrong_supply_fails(tmp_path):
    log_text = run_at(tmp_path, 27, 1.198)
    with pytest.raises(SimulationError, match="vdd"):
        ngspice.check_conditions(log_text, 27, 1.2)


def test_conditions_within_tolerance_pass():
    log_text = "bench_temp = 2.7005e+01\nbench_vdd = 1.2009\n"
    ngspice.check_conditions(log_text, 27, 1.2)


@pytest.mark.parametrize("log_text, missing", [
    ("bench_vdd = 1.2\n", "bench_temp"),
    ("bench_temp = 27\n", "bench_vdd"),
    ("bench_temp =\nbench_vdd = 1.2\n", "bench_temp"),
    ("", "bench_temp"),
])
def test_log_without_condition_lines_fails(log_text, missing):
    with pytest.raises(SimulationError, match=missing):
        ngspice.check_conditions(log_text, 27, 1.2)


def test_log_with_two_temperatures_fails():
    with pytest.raises(SimulationError, match="several"):
        ngspice.read_conditions("bench_temp = 27\nbench_temp = 85\nbench_vdd = 1.2\n")
