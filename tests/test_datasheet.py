"""Datasheet generator tests on small run folders"""

import hashlib
import json
import re

import pytest

from licpoly import datasheet
from licpoly.datasheet import Corner, DatasheetError

CORNERS = (Corner("tt", "tt", 1.2, 27, "typical"), Corner("ss_cold", "ss", 1.08, -40, "wcs/wcs"))
MET = "met on the schematic"

# Rows as signoff writes them: name, about, limit, unit, values, worst place, status
ROWS = (
    ("image_rejection_1m", "Image rejection, 1 MHz mode", "at least 30", "dB",
     [("tt", 36.05), ("ss_cold", 35.25)], "ss_cold", MET),
    ("centre_frequency_1m", "Centre error, 1 MHz mode", "at least -5, at most 5", "%",
     [("tt", -0.39), ("ss_cold", 1.35)], "ss_cold", MET),
    ("supply_1m", "Supply current, 1 MHz mode", "at most 350", "uA", [("tt", 309.3)], "tt", MET),
    ("image_rejection_stretch_1m", "Stretch: image rejection, 1 MHz mode", "at least 33", "dB",
     [("tt", 36.05), ("ss_cold", 35.25)], "ss_cold", MET + " (stretch)"),
    ("image_rejection_mismatch_1m", "Lowest image rejection over the samples, 1 MHz mode", "at least 28", "dB",
     [("tt sample 1", 35.9), ("tt sample 2", 34.75), ("tt sample 3", 35.1)], "tt sample 2", MET),
)

RESPONSE_LOG = """response bench at {temp} C and {vdd} V
trim search at 27 C and 1.2 V
  chosen code {code}: errors +1.35 % and +1.80 %
mode 1m: image rejection 35.25 dB at I, 35.30 dB at Q
untrimmed_fc_err_1m_pct = {untrimmed_1m}
mode 2m: image rejection 35.40 dB at I, 35.45 dB at Q
untrimmed_fc_err_2m_pct = {untrimmed_2m}
trim_code = {code}
nominal_code = 3
irr_1m_db = 35.2500
fc_err_1m_pct = 1.3500
"""

TUNE_LOG = """tune bench at {temp} C and {vdd} V
code = {code}
time_us = 4.52
active_ua = 21.3
idle_na = 38.0
fc_err_1m_pct = 1.41
fc_err_2m_pct = 1.77
"""

MODEL_LOG = """model bench at 27 C and 1.2 V
trim_code = 3
model_irr_1m_db = 36.5
model_irr_2m_db = 37.25
transistor_irr_1m_db = 36.05
transistor_irr_2m_db = 36.39
agreement_2m_db = 0.86
model_fc_1m_mhz = 0.99
model_fc_2m_mhz = 1.985
transistor_fc_1m_mhz = 0.9961
transistor_fc_2m_mhz = 1.9918
model_bw_1m_mhz = 1.01
model_bw_2m_mhz = 2.02
transistor_bw_1m_mhz = 1.0015
transistor_bw_2m_mhz = 1.9976
model_noise_1m_uvrms = 70.2
transistor_noise_1m_uvrms = 75.4
yield_draws = 1000
yield_1m_pct = 99.8
yield_2m_pct = 99.6
yield_min_1m_db = 29.1
yield_min_2m_db = 28.7
yield_median_1m_db = 35.41
yield_median_2m_db = 35.6
"""

SIGMA_LOG = """mismatch run of the unit resistors, banks and OTA copies
  model_mismatch.sp ran at 27 C and 1.2 V
  sigma of resistors: input 0.250 %, ladder 0.100 %, cross1 0.135 %, cross2 0.178 %, cross3 0.150 %, isolation 0.997 %
  sigma of banks 0.047 %, OTA gain 6.298 %, OTA unity-gain frequency 5.330 %
"""


def write_spec(folder, rows=ROWS):
    """Write spec/table.md and spec/values.csv as signoff does, from one list of rows."""
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    values = ["row,where,value,unit,netlist"]
    for name, about, limit, unit, found, where, status in rows:
        numbers = [number for _, number in found]
        worst = dict(found).get(where)
        cells = [f"{worst:.5g}", unit, where, f"{min(numbers):.5g}", f"{max(numbers):.5g}"] if found else \
            ["", unit, "", "", ""]
        table.append("| " + " | ".join([about, limit, *cells, status]) + " |")
        values += [f"{name},{place},{number},{unit},schematic" for place, number in found]
    (spec / "table.md").write_text("\n".join(table) + "\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")


def replaced(name, **fields):
    """Return the rows with one row's fields changed."""
    keys = ("name", "about", "limit", "unit", "values", "where", "status")
    return tuple(tuple(fields.get(key, value) for key, value in zip(keys, row)) if row[0] == name else row
                 for row in ROWS)


def write_log(folder, bench, corner, text, name="command.log"):
    path = folder / "spec" / bench / corner / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_cells(folder, bench, where, extracted=(1, 2, 3)):
    """Write the cells that signoff hands a run, with the sections in extracted and the others schematic."""
    path = folder / "spec" / bench / where.replace(" ", "_") / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    parts = [f"* The cells of bench {bench}"]
    for section in (1, 2, 3):
        origin = f"* pole{section}, extracted by Magic" if section in extracted else f"* pole{section}"
        parts += [origin, f".subckt pole{section} a b", ".ends"]
    path.write_text("\n".join(parts) + "\n")


def write_extraction(folder, sections=(1, 2, 3)):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for section in sections:
        (netlists / f"pole{section}.spice").write_text(
            f"* pole{section}, extracted by Magic\n.subckt pole{section} a b\n"
            "X0 a b vss vss sg13_lv_nmos w=1u l=1u\nCw0 a b 1f\nCw1 a vss 2f\n.ends\n")
    (netlists / "ota.schematic.spice").write_text("* ota\n")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "licpoly"
    write_spec(folder)
    write_extraction(folder)
    for bench in ("response", "supply"):
        for where in ("tt", "ss_cold", "tt sample 1"):
            write_cells(folder, bench, where)
    return folder


def open_run(folder):
    return datasheet.open_run(folder, CORNERS)


def table_cells(text):
    """Return the cells of each body line of a markdown table."""
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text.splitlines()[2:]]


def results(rows):
    sheet = datasheet.Sheet()
    by_corner, by_sample = datasheet.results_tables(rows, CORNERS, sheet)
    print(by_corner, by_sample, sep="\n")
    return by_corner, by_sample, sheet


# Rows from signoff's tables

def test_rows_pair_the_table_with_the_values(run_folder):
    rows = datasheet.read_rows(run_folder)
    for row in rows:
        print(f"{row.name}: worst {row.worst.value} at {row.worst.where}, {row.status}")
    assert [row.name for row in rows] == [row[0] for row in ROWS]
    assert (rows[1].worst.value, rows[1].worst.where) == (1.35, "ss_cold")
    assert rows[4].samples and not rows[0].samples


def test_results_table_gives_a_column_per_corner(run_folder):
    by_corner, _, sheet = results(open_run(run_folder).rows)
    assert sheet.missing == []
    assert by_corner.splitlines()[0] == "| Row | Figure | Limit | tt | ss_cold | Status |"
    lines = {cells[0]: cells for cells in table_cells(by_corner)}
    assert set(lines) == {"image_rejection_1m", "centre_frequency_1m", "supply_1m", "image_rejection_stretch_1m"}
    assert lines["image_rejection_1m"][2:] == ["at least 30 dB", "36.05 dB", "**35.25 dB**", MET]
    assert lines["centre_frequency_1m"][2:5] == ["-5 to 5 %", "-0.39 %", "**+1.35 %**"]
    assert lines["image_rejection_stretch_1m"][-1] == MET + " (stretch)"


def test_worst_and_status_are_signoffs_own(run_folder):
    write_spec(run_folder, replaced("image_rejection_1m", where="tt", status="missed on the schematic"))
    by_corner, _, sheet = results(open_run(run_folder).rows)
    assert sheet.missing == []
    lines = {cells[0]: cells for cells in table_cells(by_corner)}
    assert lines["image_rejection_1m"][3:] == ["**36.05 dB**", "35.25 dB", "missed on the schematic"]


def test_corner_that_a_row_does_not_name_shows_a_dash(run_folder):
    by_corner, _, _ = results(open_run(run_folder).rows)
    lines = {cells[0]: cells for cells in table_cells(by_corner)}
    assert lines["supply_1m"][2:] == ["at most 350 uA", "**309.3 uA**", datasheet.UNNAMED, MET]


def test_mismatch_rows_give_signoffs_worst_sample_and_median(run_folder):
    _, by_sample, sheet = results(open_run(run_folder).rows)
    assert sheet.missing == []
    assert by_sample.splitlines()[0] == "| Row | Figure | Limit | Worst | Where | Median | Status |"
    assert table_cells(by_sample) == [["image_rejection_mismatch_1m",
                                       "Lowest image rejection over the samples, 1 MHz mode", "at least 28 dB",
                                       "34.75 dB", "tt, sample 2 of 3", "35.10 dB", MET]]


def test_row_without_values_is_marked_in_a_draft(run_folder):
    write_spec(run_folder, replaced("centre_frequency_1m", values=[], where="", status="not measured"))
    by_corner, _, sheet = results(open_run(run_folder).rows)
    print(sheet.missing)
    assert len(sheet.missing) == 1 and "not measured" in sheet.missing[0]
    lines = {cells[1]: cells for cells in table_cells(by_corner)}
    assert lines["Centre error, 1 MHz mode"][3:] == [datasheet.ABSENT, datasheet.ABSENT, "not measured"]


def test_value_at_an_unknown_corner_fails(run_folder):
    write_spec(run_folder, replaced("supply_1m", values=[("tt_crossed", 309.3)], where="tt_crossed"))
    row = open_run(run_folder).row("supply_1m")
    with pytest.raises(DatasheetError, match="tt_crossed"):
        datasheet.corner_cells(row, CORNERS)


# Missing or garbled tables

def append(text):
    return lambda old: old + text


def replace(old, new):
    return lambda text: text.replace(old, new, 1)


# Damage one file of the run, and expect the message
DAMAGED_FILES = [
    ("table.md", replace("| 35.25 | dB | ss_cold |", "| 35.52 | dB | ss_cold |"), "35.52 at ss_cold"),
    ("table.md", replace("| 35.25 | dB | ss_cold |", "| 35.25 | dB | tt |"), "35.25 at tt"),
    ("table.md", replace("| 309.3 | uA |", "| 309.3 | mA |"), "'mA'"),
    ("values.csv", append("midcode_centre_1m,tt,3.71,%,schematic\n"), "table.md lacks: midcode_centre_1m"),
    ("table.md", append("| Mid-code die | at least -5, at most 5 | 3.71 | % | tt | 3.71 | 3.71 | met |\n"),
     "values.csv has no more rows"),
    ("table.md", replace("| Where |", "| Place |"), "signoff's table header"),
    ("table.md", replace("| 309.3 | uA |", "| 309.3 |"), "line 5 has 7 cells"),
    ("table.md", lambda text: "\n".join(text.splitlines()[:2]) + "\n", "holds no row"),
    ("values.csv", append("supply_2m,tt,3o9.3,uA,schematic\n"), "line 12"),
    ("values.csv", append("supply_1m,ss_cold,311.0,uA,schematic\n"), "values of supply_1m are split"),
]


@pytest.mark.parametrize("name, change, message", DAMAGED_FILES)
def test_damaged_table_or_values_fail(run_folder, name, change, message):
    path = run_folder / "spec" / name
    path.write_text(change(path.read_text()))
    print(f"{name} damaged, expecting '{message}'")
    with pytest.raises(DatasheetError, match=message):
        open_run(run_folder)


def test_missing_table_fails(run_folder):
    (run_folder / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md is missing"):
        open_run(run_folder)


def test_missing_values_file_fails(run_folder):
    (run_folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        open_run(run_folder)


def test_view_follows_the_cells_of_each_run(run_folder):
    run = open_run(run_folder)
    assert run.view("response") == "sections 1, 2 and 3 extracted"
    write_cells(run_folder, "response", "ss_cold", extracted=())
    assert run.view("response") == "schematic and sections 1, 2 and 3 extracted"
    write_cells(run_folder, "response", "ss_cold", extracted=(1,))
    assert run.view("response") == "section 1 extracted and sections 1, 2 and 3 extracted"
    (run_folder / "spec" / "response" / "tt" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice is missing"):
        run.view("response")
    with pytest.raises(DatasheetError, match="holds no run"):
        run.view("noise")


def test_corners_of_the_filter_configuration():
    corners = datasheet.read_corners(datasheet.CONFIG)
    print([corner.name for corner in corners])
    assert [corner.name for corner in corners][:1] == ["tt"]
    assert {"ss_cold", "ff_hot"} <= {corner.name for corner in corners}


# Trim codes

def write_response_logs(folder):
    numbers = {"tt": dict(code=3, untrimmed_1m=-0.391, untrimmed_2m=-0.408, temp=27, vdd=1.2),
               "ss_cold": dict(code=0, untrimmed_1m=-17.89, untrimmed_2m=-17.74, temp=-40, vdd=1.08)}
    for corner, fields in numbers.items():
        write_log(folder, "response", corner, RESPONSE_LOG.format(**fields))


def write_tune_logs(folder, codes=(("tt", 3), ("ss_cold", 0))):
    for corner, code in codes:
        write_log(folder, "tune", corner, TUNE_LOG.format(temp=27, vdd=1.2, code=code))


def trims(run_folder):
    sheet = datasheet.Sheet()
    text = datasheet.trim_table(open_run(run_folder), sheet)
    print(text)
    return table_cells(text), sheet


def test_trim_table_without_the_loop_bench(run_folder):
    write_response_logs(run_folder)
    lines, sheet = trims(run_folder)
    assert sheet.missing == []
    assert lines[0] == ["tt", "3", datasheet.ABSENT, "-0.39 / -0.41 %"]
    assert lines[1] == ["ss_cold", "0", datasheet.ABSENT, "-17.89 / -17.74 %"]


def test_trim_table_gives_the_loop_code_beside_the_search_code(run_folder):
    write_response_logs(run_folder)
    write_tune_logs(run_folder, (("tt", 3), ("ss_cold", 1)))
    lines, sheet = trims(run_folder)
    assert sheet.missing == []
    assert [line[:3] for line in lines] == [["tt", "3", "3"], ["ss_cold", "0", "1"]]


def test_loop_log_without_a_code_is_reported(run_folder):
    write_response_logs(run_folder)
    write_tune_logs(run_folder, (("tt", 3),))
    write_log(run_folder, "tune", "ss_cold", "tune bench failed: the comparator never flipped\n")
    lines, sheet = trims(run_folder)
    print(sheet.missing)
    assert lines[1][2] == datasheet.ABSENT
    assert len(sheet.missing) == 1 and "tune/ss_cold/command.log prints no code" in sheet.missing[0]


def test_missing_corner_log_is_reported(run_folder):
    write_response_logs(run_folder)
    (run_folder / "spec" / "response" / "ss_cold" / "command.log").unlink()
    lines, sheet = trims(run_folder)
    assert lines[1][1] == datasheet.ABSENT
    assert len(sheet.missing) == 1 and "ss_cold/command.log is missing" in sheet.missing[0]


# Bench logs

@pytest.mark.parametrize("line", ["trim_code = three", "trim_code = nan", "trim_code = 3 3"])
def test_garbled_printed_line_fails(tmp_path, line):
    path = tmp_path / "command.log"
    path.write_text(f"response bench at 27 C and 1.2 V\n{line}\nirr_1m_db = 36.05\n")
    with pytest.raises(DatasheetError, match="line 2"):
        datasheet.read_printed(path, ("trim_code", "irr_1m_db"))


def test_repeated_or_missing_name_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("idle_current_1m_ua = 309.3\nidle_current_1m_ua = 309.4\n")
    with pytest.raises(DatasheetError, match="second time"):
        datasheet.read_printed(path, ("idle_current_1m_ua",))
    path.write_text("idle_current_1m_ua = 309.3\n")
    with pytest.raises(DatasheetError, match="idle_current_2m_ua"):
        datasheet.read_printed(path, datasheet.STARTUP_NAMES)


def test_supply_table_from_startup_logs(run_folder):
    write_log(run_folder, "startup", "tt", "idle_current_1m_ua = 309.328\nidle_current_2m_ua = 585.272\n", "run.log")
    write_log(run_folder, "startup", "ss_cold", "idle_current_1m_ua = 301.04\nidle_current_2m_ua = 570.5\n",
              "run.log")
    sheet = datasheet.Sheet()
    lines = table_cells(datasheet.supply_table(open_run(run_folder), sheet))
    assert sheet.missing == []
    assert lines == [["tt", "309.3 uA", "585.3 uA"], ["ss_cold", "301.0 uA", "570.5 uA"]]


# Model

def write_model_log(folder, text=MODEL_LOG + SIGMA_LOG):
    write_cells(folder, "model", "tt")
    return write_log(folder, "model", "tt", text)


def test_model_tables_from_fake_log(run_folder):
    write_model_log(run_folder)
    part = datasheet.model_part(open_run(run_folder))
    print(part.comparison, part.agreement, part.sigmas, part.yields, sep="\n")
    assert part.code == 3 and part.draws == 1000
    lines = {cells[0]: cells[1:] for cells in table_cells(part.comparison)}
    assert lines["Image rejection, 2 MHz mode"] == ["37.25 dB", "36.39 dB"]
    assert lines["Centre, 1 MHz mode"] == ["0.9900 MHz", "0.9961 MHz"]
    assert lines["Input-referred noise, 1 MHz mode"] == ["70.2 uVrms", "75.4 uVrms"]
    assert part.agreement == "0.86 dB from the transistors'"
    assert table_cells(part.yields) == [["1 MHz mode", "99.80 %", "29.10 dB", "35.41 dB"],
                                        ["2 MHz mode", "99.60 %", "28.70 dB", "35.60 dB"]]


def test_model_agreement_names_signoffs_limit(run_folder):
    rows = ROWS + (("model_agreement", "Model against transistors, 2 MHz mode", "at most 3", "dB",
                    [("tt", 0.86)], "tt", MET),)
    write_spec(run_folder, rows)
    write_model_log(run_folder)
    part = datasheet.model_part(open_run(run_folder))
    print(part.agreement)
    assert part.agreement == "0.86 dB from the transistors', and signoff's row model_agreement allows at most 3 dB"


def test_model_sigmas_are_tabulated(run_folder):
    write_model_log(run_folder)
    part = datasheet.model_part(open_run(run_folder))
    lines = dict(table_cells(part.sigmas))
    assert lines["input resistor Rin, 11.5 kΩ"] == "0.250 %"
    assert lines["coupling resistor RIF2, 25 kΩ"] == "0.178 %"
    assert lines["isolation resistor Riso, 1 kΩ"] == "0.997 %"
    assert lines["capacitor bank"] == "0.047 %"
    assert lines["OTA gain"] == "6.298 %"
    assert lines["OTA unity-gain frequency"] == "5.330 %"
    assert len(lines) == 9


def test_sigmas_parse(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(MODEL_LOG + SIGMA_LOG)
    sigmas = datasheet.read_sigmas(path)
    print(sigmas)
    assert sigmas["resistors"] == {"input": 0.25, "ladder": 0.1, "cross1": 0.135, "cross2": 0.178, "cross3": 0.15,
                                   "isolation": 0.997}
    assert (sigmas["bank"], sigmas["ota_gain"], sigmas["ota_unity"]) == (0.047, 6.298, 5.33)


@pytest.mark.parametrize("start", ["  sigma of resistors", "  sigma of banks"])
def test_missing_sigma_line_fails(run_folder, start):
    text = "".join(line for line in (MODEL_LOG + SIGMA_LOG).splitlines(True) if not line.startswith(start))
    write_model_log(run_folder, text)
    print(f"without '{start.strip()}'")
    with pytest.raises(DatasheetError, match=f"prints no line '{start.strip()}'"):
        datasheet.model_part(open_run(run_folder))


@pytest.mark.parametrize("old, new, message", [
    ("cross2 0.178 %", "cross2 0.1.78 %", "no resistor sigma"),
    (", cross3 0.150 %", "", "the model draws"),
    ("cross3 0.150 %", "cross2 0.150 %", "given twice"),
    ("OTA gain 6.298 %", "OTA gain 6.298", "does not parse"),
    ("sigma of banks 0.047 %", "sigma of banks -0.047 %", "at least zero"),
])
def test_garbled_sigma_line_fails(tmp_path, old, new, message):
    path = tmp_path / "command.log"
    path.write_text(SIGMA_LOG.replace(old, new))
    print(f"'{old}' as '{new}'")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_sigmas(path)


def test_repeated_sigma_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(SIGMA_LOG + SIGMA_LOG)
    with pytest.raises(DatasheetError, match="second time"):
        datasheet.read_sigmas(path)


def test_missing_model_log_fails(run_folder):
    with pytest.raises(DatasheetError, match="model bench did not run"):
        datasheet.model_part(open_run(run_folder))
    write_cells(run_folder, "model", "tt")
    with pytest.raises(DatasheetError, match="command.log is missing"):
        datasheet.model_part(open_run(run_folder))


@pytest.mark.parametrize("line", ["yield_2m_pct = 99.6\n", "yield_median_1m_db = 35.41\n"])
def test_model_log_without_yield_fails(run_folder, line):
    write_model_log(run_folder, (MODEL_LOG + SIGMA_LOG).replace(line, ""))
    with pytest.raises(DatasheetError, match=line.split()[0]):
        datasheet.model_part(open_run(run_folder))


# Drawn sections

# Width, height and LVS area of each section, and its share of the core
SIZES = {1: (318.87, 317.31, 101180.6), 2: (386.54, 308.23, 119142.7), 3: (335.47, 317.31, 106447.8)}
SHARES = {1: 75000, 2: 100000, 3: 75000}
AREA_REASON = "the OTAs' rows and channels take the share before a bank is placed"
AREAS_FILE = """# device areas of pole{number}, written by layout/pole.py
mim_um2 = 11141.5761
active_um2 = 2355.7788
poly_resistor_um2 = 3424.6600
box_um2 = 101181.3579
device_fraction = 0.1672
"""


def section_rows(number, shift=(("tt", -0.6484), ("ss_cold", 3.4235)), shift_status="met"):
    """Return the rows of a section's run: the shift at the corners, its size and its area against the share."""
    cell = f"pole{number}"
    width, height, area = SIZES[number]
    box = f"the bounding box of {cell}"
    worst = max(shift, key=lambda pair: abs(pair[1]))[0]
    return (
        ("section_shift", f"Section {number} alone, complex-pole shift after trim", "at least -5, at most 5", "%",
         list(shift), worst, shift_status),
        (f"{cell}_width", f"Section {number}'s width", "no limit", "um", [(box, width)], box, "measured (stretch)"),
        (f"{cell}_height", f"Section {number}'s height", "no limit", "um", [(box, height)], box,
         "measured (stretch)"),
        (f"{cell}_area", f"Section {number}'s area", f"at most {SHARES[number]}", "um2", [(box, area)], box,
         "met" if area <= SHARES[number] else "missed"),
    )


def section_figures(number):
    cell = f"pole{number}"
    width, height, area = SIZES[number]
    return {f"{cell}.area_um2": area, f"{cell}.wiring_fF": 8857.15, f"spec.{cell}_width": width,
            f"spec.{cell}_height": height, f"spec.{cell}_area": area}


def write_section(folder, number=1, figures=None, rows=None, items=None, gds=None):
    """Write a run of a section's configuration as signoff leaves it, and its GDS and areas file when gds is given.

    items gives each binding row's spec item, by default failed and pending where the row is missed.
    """
    cell = f"pole{number}"
    rows = section_rows(number) if rows is None else rows
    write_spec(folder, rows)
    write_extraction(folder, sections=(number,))
    if items is None:
        items = [{"name": name, "status": "pass" if status == "met" else "fail", "text": f"{name} at {where}"}
                 | ({} if status == "met" else {"pending": AREA_REASON})
                 for name, _, limit, _, _, where, status in rows if limit != "no limit"]
    checks = {name: {"status": "pass", "items": [{"name": cell, "status": "pass", "text": text}]}
              for name, text in (("drc", "no violation"), ("lvs", "320 devices and 18 ports match"),
                                 ("pex", "8857 fF and 0 resistors of wiring"))}
    checks["spec"] = {"status": "open" if any("pending" in item for item in items) else "pass", "items": items}

    # Record the layout that the run judged
    layout = f"* layout of {cell}\n".encode()
    if gds is not None:
        gds.mkdir(parents=True, exist_ok=True)
        (gds / f"{cell}.gds").write_bytes(layout)
        (gds / f"{cell}.areas").write_text(AREAS_FILE.format(number=number))
    inputs = {f"build/gds/{cell}.gds": hashlib.sha256(layout).hexdigest()}
    verdict = "OPEN" if checks["spec"]["status"] == "open" else "PASS"
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "figures": figures or section_figures(number),
                                                    "checks": checks, "inputs": inputs}))
    return folder


def read_section(run_folder, number=1):
    folder = run_folder.parent / f"pole{number}"
    sheet = datasheet.Sheet()
    section = datasheet.read_section(folder, number, CORNERS, open_run(run_folder).extractions[number], sheet)
    print(section.rows)
    return section, sheet


def test_section_size_and_rows_from_signoff(run_folder):
    write_section(run_folder.parent / "pole1")
    section, sheet = read_section(run_folder)
    assert sheet.missing == []
    assert (section.width, section.height, section.area, section.share) == (318.87, 317.31, 101180.6, 75000)
    assert section.shared and section.checks["lvs"] == ("pass", "320 devices and 18 ports match")
    lines = table_cells(section.rows)
    assert [cells[0] for cells in lines] == ["section_shift"]
    assert lines[0][3:] == ["-0.65 %", "**+3.42 %**", "met", "pass"]


def test_section_row_open_reads_as_signoffs_status(run_folder):
    shift = (("tt", -0.6484), ("ss_cold", 5.41))
    write_section(run_folder.parent / "pole3", 3, rows=section_rows(3, shift, "missed"))
    section, sheet = read_section(run_folder, 3)
    assert sheet.missing == []
    assert table_cells(section.rows)[0][3:] == ["-0.65 %", "**+5.41 %**", "missed", "fail, pending"]
    assert section.area_row.status == "missed" and section.area_item == "fail, pending"
    assert section.pending == (("section_shift", AREA_REASON), ("pole3_area", AREA_REASON))
    text = datasheet.section_text(3, section, section.folder, False)
    print(text)
    assert f'holds the row pole3_area open, with the reason "{AREA_REASON}".' in text
    assert "| DRC | pass, no violation |" in text


def test_section_met_without_pending_reads_pass(run_folder):
    rows = tuple(row[:6] + ("met",) if row[0] == "pole1_area" else row for row in section_rows(1))
    write_section(run_folder.parent / "pole1", rows=rows)
    section, _ = read_section(run_folder)
    assert (section.area_row.status, section.area_item, section.pending) == ("met", "pass", ())


@pytest.mark.parametrize("name", ["pole2.area_um2", "spec.pole2_width", "spec.pole2_height"])
def test_section_without_a_size_figure_fails(run_folder, name):
    folder = run_folder.parent / "pole2"
    write_section(folder, 2, {key: value for key, value in section_figures(2).items() if key != name})
    print(f"without {name}")
    with pytest.raises(DatasheetError, match=f"no number for the figure {name}"):
        datasheet.read_section(folder, 2, CORNERS, None, datasheet.Sheet())


@pytest.mark.parametrize("name, message", [("pole1_area", "no row pole1_area"),
                                           ("pole1_height", "no row pole1_height")])
def test_section_without_a_size_row_fails(run_folder, name, message):
    folder = write_section(run_folder.parent / "pole1",
                           rows=tuple(row for row in section_rows(1) if row[0] != name))
    print(f"without the row {name}")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_section(folder, 1, CORNERS, None, datasheet.Sheet())


def test_section_without_a_spec_item_fails(run_folder):
    folder = write_section(run_folder.parent / "pole1",
                           items=[{"name": "section_shift", "status": "pass", "text": "-0.65 % at tt"}])
    with pytest.raises(DatasheetError, match="no spec item for the row pole1_area"):
        datasheet.read_section(folder, 1, CORNERS, None, datasheet.Sheet())


@pytest.mark.parametrize("checks, message", [({}, "no drc check"), ({"spec": {"status": "pass"}}, "no spec check"),
                                             ({"lvs": {"status": "pass", "items": [{"name": "pole1"}]}},
                                              "lvs check an item without")])
def test_section_with_garbled_checks_fails(run_folder, checks, message):
    folder = write_section(run_folder.parent / "pole1")
    data = json.loads((folder / "report.json").read_text())
    data["checks"] = {} if not checks else data["checks"] | checks
    (folder / "report.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_section(folder, 1, CORNERS, None, datasheet.Sheet())


def test_section_netlist_that_differs_from_the_filters_fails(run_folder):
    folder = write_section(run_folder.parent / "pole2", 2)
    (folder / "netlists" / "pole2.spice").write_text("* pole2, extracted by Magic\n.subckt pole2 a b\n.ends\n")
    with pytest.raises(DatasheetError, match="differs from"):
        read_section(run_folder, 2)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "figures": {"pole1.area_um2": 1830')
    with pytest.raises(DatasheetError, match="report.json does not parse"):
        datasheet.read_report(tmp_path)
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(DatasheetError, match="no verdict or no figures"):
        datasheet.read_report(tmp_path)


def test_extraction_is_counted(run_folder):
    extraction = datasheet.read_extraction(run_folder / "netlists")
    assert (extraction.devices, extraction.wiring) == (1, 2)


@pytest.mark.parametrize("sections, view", [((), "schematic"), ((2,), "section 2 extracted"),
                                              ((1, 3), "sections 1 and 3 extracted"),
                                              ((1, 2, 3), "sections 1, 2 and 3 extracted")])
def test_view_names_the_extracted_sections(sections, view):
    assert datasheet.extracted_view(sections) == view


def test_every_section_is_read(run_folder):
    extractions = datasheet.read_extractions(run_folder / "netlists")
    assert sorted(extractions) == [1, 2, 3] and all(found.devices == 1 for found in extractions.values())
    (run_folder / "netlists" / "pole2.spice").unlink()
    with pytest.raises(DatasheetError, match="no netlist of pole2"):
        open_run(run_folder)


def test_schematic_section_is_seen(tmp_path):
    (tmp_path / "pole1.schematic.spice").write_text("* pole1\n")
    assert datasheet.read_extraction(tmp_path) is None
    (tmp_path / "pole1.spice").write_text("* pole1\n")
    with pytest.raises(DatasheetError, match="both"):
        datasheet.read_extraction(tmp_path)


# Device areas

def test_device_areas_are_read(tmp_path):
    folder = write_section(tmp_path / "pole2", 2, gds=tmp_path / "gds")
    areas = datasheet.read_device_area(tmp_path / "gds", 2, folder)
    print(areas)
    assert (areas.mim, areas.active, areas.poly_resistor) == (11141.5761, 2355.7788, 3424.66)
    assert (areas.box, areas.fraction) == (101181.3579, 0.1672)


DAMAGED_AREAS = [
    (replace("device areas of pole1", "device areas of pole3"), "title line that names pole1"),
    (lambda text: text.split("\n", 1)[1], "title line"),
    (replace("active_um2 = 2355.7788\n", ""), "gives no active_um2"),
    (replace("mim_um2 = 11141.5761", "mim_um2 = 11141,5761"), "line 2: 'mim_um2 = 11141,5761'"),
    (replace("box_um2 = 101181.3579", "box_um2 ="), "line 5"),
    (append("\n"), "line 7"),
    (append("device_fraction = 0.1672\n"), "line 7: device_fraction is given a second time"),
    (append("nwell_um2 = 1.0\n"), "nwell_um2 is none of"),
]


@pytest.mark.parametrize("change, message", DAMAGED_AREAS)
def test_damaged_areas_file_fails(tmp_path, change, message):
    path = tmp_path / "pole1.areas"
    path.write_text(change(AREAS_FILE.format(number=1)))
    print(f"expecting '{message}'")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_areas(path, "pole1")


def test_missing_areas_file_fails(tmp_path):
    folder = write_section(tmp_path / "pole1", gds=tmp_path / "gds")
    (tmp_path / "gds" / "pole1.areas").unlink()
    with pytest.raises(DatasheetError, match="pole1.areas is missing: make layout writes it"):
        datasheet.read_device_area(tmp_path / "gds", 1, folder)


def test_areas_of_another_layout_fail(tmp_path):
    folder = write_section(tmp_path / "pole1", gds=tmp_path / "gds")
    (tmp_path / "gds" / "pole1.gds").write_bytes(b"* a layout drawn after the run\n")
    with pytest.raises(DatasheetError, match="is not the layout that .* judged"):
        datasheet.read_device_area(tmp_path / "gds", 1, folder)
    (tmp_path / "gds" / "pole1.gds").unlink()
    with pytest.raises(DatasheetError, match="pole1.gds is missing"):
        datasheet.read_device_area(tmp_path / "gds", 1, folder)


def test_run_without_a_layout_input_fails(tmp_path):
    folder = write_section(tmp_path / "pole1", gds=tmp_path / "gds")
    data = json.loads((folder / "report.json").read_text())
    data["inputs"] = {"spice/pole1.sp": "0" * 64}
    (folder / "report.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="lists no layout pole1.gds"):
        datasheet.read_device_area(tmp_path / "gds", 1, folder)


# Command line

def write_sections(parent, numbers=(1, 2, 3)):
    """Write the runs of the sections beside the filter's, their GDS folder and their pictures."""
    for number in numbers:
        write_section(parent / f"pole{number}", number, gds=parent / "gds")
        picture = parent / "doc" / f"pole{number}_layout.png"
        picture.parent.mkdir(parents=True, exist_ok=True)
        picture.write_bytes(b"png")


def arguments(parent, *more):
    """Name the filter's run, the sections' runs, their GDS folder and the doc folder under parent."""
    named = ["--run", str(parent / "licpoly")]
    for number in (1, 2, 3):
        named += [f"--pole{number}", str(parent / f"pole{number}")]
    return named + ["--gds", str(parent / "gds"), "--doc", str(parent / "doc"), *more]


def test_missing_runs_are_listed_and_nothing_is_written(tmp_path, capsys):
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"{tmp_path / 'licpoly'} is missing, the signoff run of signoff/licpoly.toml" in error
    for number in (1, 2, 3):
        assert f"{tmp_path / f'pole{number}'} is missing, the signoff run of signoff/pole{number}.toml" in error
    assert not (tmp_path / "doc").exists()


def test_missing_pole2_run_is_named_and_nothing_is_written(run_folder, capsys):
    parent = run_folder.parent
    write_sections(parent, (1, 3))
    status = datasheet.main(arguments(parent, "--draft"))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"{parent / 'pole2'} is missing, the signoff run of signoff/pole2.toml" in error
    assert "pole1 is missing" not in error and "pole3 is missing" not in error
    assert not (parent / "doc" / "datasheet.md").exists()


def test_missing_pole2_run_is_marked_in_a_draft(run_folder):
    parent = run_folder.parent
    write_sections(parent, (1, 3))
    folders = {number: parent / f"pole{number}" for number in (1, 2, 3)}
    text, _, missing = datasheet.build(run_folder, folders, parent / "doc", parent / "gds")
    print("\n".join(missing))
    assert any(line.endswith("pole2 is missing") for line in missing)
    assert any("pole2.areas is missing" in line for line in missing)
    part = text.split("## Drawn sections", 1)[1]
    assert f"The run in `{parent / 'pole2'}` could not be read" in part
    assert "The total area needs the runs of all three sections." in part
    assert "### Section 1" in part and "### Section 3" in part


def test_tree_names_a_clean_clones_runs(tmp_path, capsys):
    status = datasheet.main(["--tree", str(tmp_path), "--pole3", str(tmp_path / "elsewhere"),
                             "--doc", str(tmp_path / "doc")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"{tmp_path / 'build/signoff/licpoly'} is missing" in error
    assert f"{tmp_path / 'build/signoff/pole2'} is missing" in error
    assert f"{tmp_path / 'elsewhere'} is missing, the signoff run of signoff/pole3.toml" in error


def test_garbled_run_writes_nothing(run_folder, capsys):
    write_sections(run_folder.parent)
    path = run_folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("36.05", "36,05", 1))
    status = datasheet.main(arguments(run_folder.parent, "--draft"))
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "datasheet failed" in error and "values.csv line 2 has 6 fields" in error
    assert not (run_folder.parent / "doc" / "datasheet.md").exists()


def test_draft_marks_what_a_partial_run_lacks(run_folder, capsys):
    write_sections(run_folder.parent)
    write_response_logs(run_folder)
    status = datasheet.main(arguments(run_folder.parent, "--draft"))
    error = capsys.readouterr().err
    print(error)
    text = (run_folder.parent / "doc" / "datasheet.md").read_text()
    assert status == 1 and "draft written" in error
    assert "**Draft.**" in text and "report.json is missing" in text
    assert "| tt | 3 | not in this run | -0.39 / -0.41 % |" in text


def test_draft_gives_all_three_sections(run_folder, capsys):
    parent = run_folder.parent
    write_sections(parent)
    datasheet.main(arguments(parent, "--draft"))
    print(capsys.readouterr().err)
    text = (parent / "doc" / "datasheet.md").read_text()
    part = text.split("## Drawn sections", 1)[1]
    print(part)
    draft = text.split("## Design", 1)[0]
    assert "pole" not in draft.split("**Draft.**", 1)[1], "a section's part is missing"
    assert (f"the runs of `signoff/pole1.toml`, `signoff/pole2.toml` and `signoff/pole3.toml` in "
            f"`{parent / 'pole1'}`, `{parent / 'pole2'}` and `{parent / 'pole3'}`, whose verdicts were OPEN, OPEN "
            f"and OPEN") in text

    # Check the size and the area row of each section
    sizes = {cells[0]: cells for cells in table_cells(part.split("\n\n", 3)[3].split("\n\n", 1)[0])}
    assert sizes["1"][2:] == ["OPEN", "318.9 um × 317.3 um", "101181 um2", "at most 75000 um2", "missed",
                              "fail, pending"]
    assert sizes["2"][4:6] == ["119143 um2", "at most 100000 um2"]
    assert "take 0.3268 mm² by LVS's figures, against the 0.2500 mm² core" in part

    # Check the device areas and each section's own part
    assert f"| 3 | `{parent / 'gds' / 'pole3.areas'}` | 11142 um2 | 2356 um2 | 3425 um2 | 16.7 % |" in part
    for number in (1, 2, 3):
        assert f"### Section {number}" in part and f"](pole{number}_layout.png)" in part
        assert f'holds the row pole{number}_area open, with the reason "{AREA_REASON}".' in part
    assert part.count("| section_shift |") == 3 and "| met | pass |" in part


def test_make_datasheet_reads_the_last_signoff_runs(tmp_path, monkeypatch, capsys):
    assert datasheet.DEFAULT_RUN == datasheet.ROOT / "build" / "signoff" / "licpoly"
    assert datasheet.DEFAULT_SECTIONS == {number: datasheet.ROOT / "build" / "signoff" / f"pole{number}"
                                          for number in (1, 2, 3)}
    assert datasheet.DEFAULT_GDS == datasheet.ROOT / "build" / "gds"
    recipe = (datasheet.ROOT / "Makefile").read_text().split("\ndatasheet:", 1)[1].splitlines()[1]
    assert recipe.strip() == "$(PYTHON) -m licpoly.datasheet"

    # Point the defaults at absent runs
    monkeypatch.setattr(datasheet, "DEFAULT_RUN", tmp_path / "licpoly")
    monkeypatch.setattr(datasheet, "DEFAULT_SECTIONS", {number: tmp_path / f"pole{number}" for number in (1, 2, 3)})
    status = datasheet.main(["--doc", str(tmp_path / "doc")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "licpoly is missing" in error and all(f"pole{number} is missing" in error for number in (1, 2, 3))


# Document

def content(run_folder, missing):
    write_model_log(run_folder)
    run = open_run(run_folder)
    views = dict.fromkeys(("trim", "supply", "noise"), "sections 1, 2 and 3 extracted")
    folders = {number: run_folder.parent / f"pole{number}" for number in (1, 2, 3)}
    return datasheet.Content(run=run, verdict="PASS", views=views, ports=["inip"], results="RESULTS",
                             samples="SAMPLES", bench_views="BENCHES", trims="TRIMS", supplies="SUPPLIES",
                             model=datasheet.model_part(run), plots={name: b"" for name in datasheet.PLOTS.values()},
                             sections=dict.fromkeys(folders), section_folders=folders, devices=dict.fromkeys(folders),
                             gds_folder=run_folder.parent / "gds", missing=missing)


def test_source_names_a_commit():
    source = datasheet.source_revision()
    print(source)
    assert re.match(r"commit [0-9a-f]{7,}", source)


def test_document_names_its_runs_and_the_model(run_folder):
    text = datasheet.document(content(run_folder, []))
    print(text[:400])
    assert "generated by `make datasheet`" in text and str(run_folder) in text
    assert "Draft" not in text
    assert "RESULTS" in text and "SAMPLES" in text and "BENCHES" in text and "TRIMS" in text
    assert "share of 1000 draws" in text and "code 3" in text and "](model.md)" in text
    assert "mismatch run of unit devices with the kit's mismatch models" in text
    for name in datasheet.PLOTS.values():
        assert f"]({name})" in text


def test_document_names_each_extracted_section(run_folder):
    print("naming the extracted sections in the results")
    text = datasheet.document(content(run_folder, []))
    for section in (1, 2, 3):
        assert f"pole{section}.spice`, with 1 devices and 2 wiring capacitors" in text
    assert " ran as " not in text and "estimate in `spice/licpoly.sp`" in text


def test_document_names_a_schematic_section(run_folder):
    netlists = run_folder / "netlists"
    (netlists / "pole3.spice").unlink()
    (netlists / "pole3.schematic.spice").write_text("* pole3\n")
    text = datasheet.document(content(run_folder, []))
    assert "Section 3 ran as a schematic." in text and "pole3.spice`" not in text


def test_document_lists_what_a_draft_lacks(run_folder):
    text = datasheet.document(content(run_folder, ["model: the model bench did not run"]))
    assert "**Draft.**" in text and "- model: the model bench did not run" in text


# Run inputs

def write_inputs(folder, inputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {}, "inputs": inputs}))


def test_inputs_that_match_the_tree_pass(tmp_path):
    source = datasheet.ROOT / "spice" / "ota.sp"
    digest = hashlib.sha256(source.read_bytes()).hexdigest()
    write_inputs(tmp_path, {"spice/ota.sp": digest, "build/gds/pole1.gds": "0" * 64})
    datasheet.check_inputs(tmp_path)


@pytest.mark.parametrize("inputs, message", [
    ({"spice/ota.sp": "0" * 64}, "spice/ota.sp"),
    ({"spice/missing.sp": "0" * 64}, "spice/missing.sp"),
    ({}, "lists no inputs"),
])
def test_inputs_that_differ_fail(tmp_path, inputs, message):
    write_inputs(tmp_path, inputs)
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_inputs(tmp_path)
