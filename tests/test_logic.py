"""Tuning loop logic tests"""

import pytest

from licpoly import logic
from licpoly.logic import LogicError

# Two cells whose state-dependent leakage differs from their cell_leakage_power,
# so that a reader taking the wrong value misses the answer
LIBERTY = """
/* a comment with { braces } */
library (test_slow) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.08;
  cell (gate_a) {
    area : 9.0;
    cell_leakage_power : 1080;
    leakage_power () {
      value : 5000;
      when : "!A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (gate_b) {
    leakage_power () {
      value : 1.5;
    }
    cell_leakage_power : 2160.0;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L,\\
               H - : - : N";
    }
  }
}
"""

# 2 x 1080 pW + 2160 pW = 4320 pW at 1.08 V
COUNTS = {"gate_a": 2, "gate_b": 1}
CURRENT_NA = 4.0


def test_leakage_gives_the_known_current():
    leakage = logic.read_leakage(LIBERTY)
    current = logic.leakage_current_na(COUNTS, leakage)
    print(f"leakage {current:.6f} nA at {leakage.voltage} V")
    assert leakage.voltage == 1.08
    assert current == pytest.approx(CURRENT_NA, rel=1e-9)
    assert current != pytest.approx(2 * CURRENT_NA, rel=0.1)
    assert current != pytest.approx(CURRENT_NA / 2, rel=0.1)


def test_leakage_follows_the_unit():
    leakage = logic.read_leakage(LIBERTY.replace('"1pW"', '"1nW"'))
    assert logic.leakage_current_na(COUNTS, leakage) == pytest.approx(1000 * CURRENT_NA)


def test_missing_cell_raises():
    leakage = logic.read_leakage(LIBERTY)
    with pytest.raises(LogicError, match="no cell gate_c"):
        logic.leakage_current_na({"gate_a": 1, "gate_c": 1}, leakage)


def test_cell_without_leakage_raises():
    leakage = logic.read_leakage(LIBERTY.replace("cell_leakage_power : 1080;", ""))
    with pytest.raises(LogicError, match="gate_a has no cell_leakage_power"):
        logic.leakage_current_na(COUNTS, leakage)


@pytest.mark.parametrize("garbled", [
    LIBERTY.rstrip()[:-1],
    LIBERTY + "}\n",
    LIBERTY.replace("cell_leakage_power : 1080;", "cell_leakage_power : 1080"),
    LIBERTY.replace("cell_leakage_power : 1080;", "cell_leakage_power : high;"),
    LIBERTY.replace('leakage_power_unit : "1pW";', ""),
    LIBERTY.replace('"1pW"', '"1pJ"'),
    "<html>not a Liberty file</html>",
])
def test_garbled_liberty_raises(garbled):
    with pytest.raises(LogicError):
        logic.read_leakage(garbled)


def test_failures_line_is_read():
    assert logic.failures_from_lines(["  sweep 0: code 3", "failures = 12\n", "$finish"]) == 12


@pytest.mark.parametrize("lines", [
    ["sweep 0: code 3"],
    ["failures = 0", "failures = 0"],
    ["failures = none"],
    ["failures = -1"],
])
def test_missing_or_unparsed_failures_line_raises(lines):
    with pytest.raises(LogicError):
        logic.failures_from_lines(lines)


def test_logic_maps_to_the_kit_within_budget(tmp_path):
    synthesis = logic.synthesise(tmp_path)
    print(f"{synthesis.count} cells, leakage {synthesis.leakage_na:.2f} nA at {synthesis.voltage} V")
    assert synthesis.cells.get("sg13g2_slgcp_1") == 2
    assert synthesis.count < 100
    assert synthesis.leakage_na > 0


def test_cosim_wrapper_compiles(tmp_path):
    program = logic.compile_cosim(tmp_path)
    assert program.stat().st_size > 0
