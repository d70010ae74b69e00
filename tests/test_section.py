"""Section bench tests"""

import numpy as np
import pytest

from licpoly import section, trim
from licpoly.measure import MeasurementError
from licpoly.rawfile import RawFileError

# The bench's 1 MHz grid: 0.5 to 1.75 MHz in 26 points
GRID = np.linspace(0.5e6, 1.75e6, 26)


def complex_section(freq, centre, bandwidth=1e6, gain=7.4):
    """Return the +IF response of an ideal first-order complex section."""
    return gain / (1 + 1j * (freq - centre) / (bandwidth / 2))


def write_raw(path, columns, complex_values=True):
    """Write an ASCII raw file with one plot whose first column is the scale."""
    names = list(columns)
    count = len(columns[names[0]])
    kind = "complex" if complex_values else "real"
    lines = ["Title: test", "Date: today", "Plotname: AC Analysis" if complex_values else "Plotname: Operating Point",
             f"Flags: {kind}", f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    scale_kind = "frequency" if complex_values else "voltage"
    lines += [f"\t{index}\t{name}\t{scale_kind if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        for column, name in enumerate(names):
            value = complex(columns[name][point])
            text = f"{value.real:.12e},{value.imag:.12e}" if complex_values else f"{value.real:.12e}"
            lines.append(f" {point}\t{text}" if column == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


# Peak interpolation

@pytest.mark.parametrize("centre", [0.97e6, 1.0e6, 1.04e6, 1.3373e6])
def test_coarse_grid_finds_the_known_centre(centre):
    found = section.peak_frequency(GRID, np.abs(complex_section(GRID, centre)))
    print(f"centre {centre / 1e6:.4f} MHz, found {found / 1e6:.6f} MHz")
    assert found == pytest.approx(centre, rel=1e-9)


@pytest.mark.parametrize("centre, error", [(0.97e6, -3.0), (1.04e6, +4.0)])
def test_shift_keeps_its_sign(centre, error):
    found = section.peak_frequency(GRID, np.abs(complex_section(GRID, centre)))
    print(f"centre {centre / 1e6:.2f} MHz gives {trim.errors_pct(found, 1e6):+.4f} %")
    assert trim.errors_pct(found, 1e6) == pytest.approx(error, abs=1e-6)


def test_larger_error_keeps_its_sign():
    assert section.larger_error([+1.2, -3.4]) == -3.4
    assert section.larger_error([+3.4, -1.2]) == +3.4


@pytest.mark.parametrize("freq, gain, message", [
    (GRID, np.where(np.arange(26) == 10, np.nan, 1.0), "not finite"),
    (GRID, np.abs(complex_section(GRID, 0.45e6)), "sweep edge"),
    (GRID, np.abs(complex_section(GRID, 1.9e6)), "sweep edge"),
    (GRID[:20], np.ones(26), "equal"),
    (GRID[::-1], np.abs(complex_section(GRID, 1e6)), "increasing"),
    (GRID, -np.abs(complex_section(GRID, 1e6)), "positive"),
    (GRID[:2], np.ones(2), "at least 3"),
])
def test_garbled_response_fails(freq, gain, message):
    with pytest.raises(MeasurementError, match=message):
        section.peak_frequency(freq, gain)


def test_larger_error_of_nothing_fails():
    with pytest.raises(MeasurementError):
        section.larger_error([])


# Raw files

def quadrature_run(tmp_path, centre_i, centre_q):
    h_i = complex_section(GRID, centre_i)
    h_q = complex_section(GRID, centre_q)
    return write_raw(tmp_path / "section.raw", {
        "frequency": GRID, "v(xip)": h_i / 2, "v(xin)": -h_i / 2, "v(xqp)": h_q / 2, "v(xqn)": -h_q / 2})


def test_run_reports_the_worse_output(tmp_path):
    centre = section.read_centre(quadrature_run(tmp_path, 1.01e6, 0.98e6))
    print(f"I {centre.i_hz / 1e6:.4f} MHz, Q {centre.q_hz / 1e6:.4f} MHz")
    assert centre.i_hz == pytest.approx(1.01e6, rel=1e-9)
    assert centre.q_hz == pytest.approx(0.98e6, rel=1e-9)
    assert centre.error_pct(1e6) == pytest.approx(-2.0, abs=1e-6)
    assert centre.worse_hz(1e6) == pytest.approx(0.98e6, rel=1e-9)


def test_missing_run_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        section.read_centre(tmp_path / "absent.raw")


def test_truncated_run_fails(tmp_path):
    path = quadrature_run(tmp_path, 1e6, 1e6)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        section.read_centre(path)


def test_run_without_an_output_fails(tmp_path):
    path = write_raw(tmp_path / "section.raw", {"frequency": GRID, "v(xip)": complex_section(GRID, 1e6)})
    with pytest.raises(RawFileError, match="v\\(xin\\)"):
        section.read_centre(path)


# Operating point

@pytest.mark.parametrize("offset, passes", [(0.005, True), (-0.029, True), (0.031, False), (-0.040, False)])
def test_common_mode_limit(tmp_path, offset, passes):
    path = write_raw(tmp_path / "op_m0.raw", {
        "v(xip)": [0.6 + offset + 0.2], "v(xin)": [0.6 + offset - 0.2], "v(xqp)": [0.6], "v(xqn)": [0.6],
        "v(vdd)": [1.2]}, complex_values=False)
    print(f"integrator I common mode {1e3 * offset:+.0f} mV from vdd/2")
    if passes:
        assert section.check_common_mode(path) == pytest.approx(abs(offset), abs=1e-9)
    else:
        with pytest.raises(section.SectionError, match="integrator I"):
            section.check_common_mode(path)


# Netlist

PORT_LINE = " ".join(section.PORTS)


def cell_text(cell, ports=PORT_LINE):
    """Return a netlist that defines one section with the given ports."""
    return f"* {cell}\n.subckt {cell} {ports}\nr1 xip xin 1k\n.ends {cell}\n"


@pytest.mark.parametrize("cell", section.CELLS)
def test_netlist_names_its_section(cell):
    found = section.check_netlist(cell_text(cell))
    print(f"netlist of {cell} gives {found}")
    assert found == cell


def test_schematic_netlist_names_its_section():
    text = ".subckt ota a b\n.ends ota\n.subckt capbank a b\n.ends capbank\n" + cell_text("POLE2").upper()
    assert section.check_netlist(text) == "pole2"


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "defines none"),
    (".subckt pole4 a b\n.ends\n.subckt pole12 a b\n.ends\n", "defines none"),
    (cell_text("pole1") + cell_text("pole3"), "defines pole1, pole3"),
    (cell_text("pole2").replace("xip xin", "xin xip"), "expected vgip"),
    (cell_text("pole2") + cell_text("pole2"), "2 times"),
])
def test_other_netlists_fail(text, message):
    with pytest.raises(section.SectionError, match=message):
        section.check_netlist(text)


# Fixtures

def mirror_outputs(fixture):
    """Return the six mirror outputs that the fixture's modebias line names."""
    line = next(line for line in fixture.splitlines() if line.startswith("xmirror "))
    return line.split()[3:9]


@pytest.mark.parametrize("cell", section.CELLS)
def test_fixture_biases_its_own_section(cell):
    fixture = section.fixture_path(cell).read_text()
    number = cell[-1]
    own = [f"b{number}i", f"b{number}q"]
    outputs = mirror_outputs(fixture)
    spares = [name for name in outputs if name not in own]
    print(f"{cell}: mirror outputs {' '.join(outputs)}")
    assert outputs[2 * int(number) - 2:2 * int(number)] == own
    assert f"xdut vgip vgin vgqp vgqn xip xin xqp xqn {own[0]} {own[1]} vcm" in fixture
    assert f" {cell}\n" in fixture
    assert len(spares) == 4
    for spare in spares:
        assert f"v{spare} {spare} vdd 0" in fixture


@pytest.mark.parametrize("cell, termination, drive", [
    ("pole1", "xrt1ip xip vgin", "xrinip inip vgin"),
    ("pole2", "xrt2ip xip vgin", "xr12ip sip vgip"),
    ("pole3", "xrt3ip xip vgin", "xr23ip sip vgip"),
])
def test_fixture_terminates_and_drives_its_section(cell, termination, drive):
    fixture = section.fixture_path(cell).read_text()
    assert termination in fixture
    assert drive in fixture


# Run folders

@pytest.mark.parametrize("cell", section.CELLS)
def test_run_folder_carries_the_sections_fixture(tmp_path, cell):
    cells = tmp_path / "cells.spice"
    cells.write_text(cell_text(cell))
    folder = section.prepare(tmp_path / "run", ".temp 27\n.param vdd=1.2\n", cells, code=6)
    fixture = (folder / "bench_section.spice").read_text()
    print(f"{cell} run folder holds " + ", ".join(sorted(path.name for path in folder.iterdir())))
    assert fixture.startswith(section.fixture_path(cell).read_text())
    assert ".subckt bias " in fixture and ".subckt modebias " in fixture
    assert ".param code=6" in (folder / "bench_setup.spice").read_text()


def test_run_folder_refuses_another_port_order(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cell_text("pole3", PORT_LINE.replace("vdd vss", "vss vdd")))
    with pytest.raises(section.SectionError, match="expected vgip"):
        section.prepare(tmp_path / "run", ".temp 27\n", cells)


def test_run_folder_refuses_two_sections(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cell_text("pole1") + cell_text("pole2"))
    with pytest.raises(section.SectionError, match="pole1, pole2"):
        section.prepare(tmp_path / "run", ".temp 27\n", cells)
    assert not (tmp_path / "run" / "bench_section.spice").exists()
