"""Tuning loop run tests"""

import pytest

from licpoly import tuning
from licpoly.tuning import LoopError

LOG = """\
Circuit: licpoly tuning loop
time_us = 7.68237
code = 3
active_ua = 8.03127
idle_analog_na = 19.6595
bench_temp = 27
bench_vdd = 1.2
"""

CELLS = """\
* two cells
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""


def test_figures_are_read():
    run = tuning.read_figures(LOG)
    print(run)
    assert run == tuning.LoopRun(code=3, time_us=7.68237, active_ua=8.03127, idle_analog_na=19.6595)


@pytest.mark.parametrize("name", tuning.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(LoopError, match=name):
        tuning.read_figures(text)


def test_repeated_figure_fails():
    with pytest.raises(LoopError, match="twice"):
        tuning.read_figures(LOG + "code = 4\n")


@pytest.mark.parametrize("code", ["8", "-1", "2.5"])
def test_code_outside_the_word_fails(code):
    with pytest.raises(LoopError, match="3-bit"):
        tuning.read_figures(LOG.replace("code = 3", f"code = {code}"))


def test_garbled_figure_fails():
    with pytest.raises(LoopError, match="time_us"):
        tuning.read_figures(LOG.replace("time_us = 7.68237", "time_us = 7.6.8"))


def test_done_before_release_fails():
    with pytest.raises(LoopError, match="done"):
        tuning.read_figures(LOG.replace("time_us = 7.68237", "time_us = -0.1"))


def test_ideal_transitions_round_the_typical_need():
    # The typical die needs 2.80 codes, so the edge between codes 2 and 3 lies
    # 0.30 steps of 0.165 pF below the need: the clock there is that much faster.
    need = 2.143 + 2.80 * 0.165
    edge = tuning.ideal_transition_hz(3)
    print(f"edge 2/3 at {edge / 1e6:.5f} MHz")
    assert edge == pytest.approx(32e6 * need / (2.143 + 2.5 * 0.165))
    assert edge / 32e6 - 1 == pytest.approx(0.30 * 0.165 / (2.143 + 2.5 * 0.165))


def test_ideal_transitions_fall_with_the_code():
    edges = [tuning.ideal_transition_hz(code) for code in range(1, 8)]
    assert all(higher > lower for higher, lower in zip(edges, edges[1:]))


@pytest.mark.parametrize("code", [0, 8])
def test_transition_outside_the_word_fails(code):
    with pytest.raises(LoopError):
        tuning.ideal_transition_hz(code)


def test_standard_cells_are_cut_by_name(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CELLS)
    text = tuning.standard_cells(["sg13g2_inv_1"], source)
    assert text.startswith(".subckt sg13g2_inv_1")
    assert "sg13g2_buf_1" not in text
    assert text.rstrip().endswith(".ends")


def test_missing_standard_cell_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CELLS)
    with pytest.raises(LoopError, match="sg13g2_buf_2"):
        tuning.standard_cells(["sg13g2_buf_2"], source)
