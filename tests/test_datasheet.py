"""Datasheet generator tests on small run folders"""

import hashlib
import json
import re
import struct

import pytest

from licpoly import datasheet
from licpoly.datasheet import Configuration, Corner, DatasheetError, Row, Value

CORNERS = (Corner("tt", "tt", 1.2, 27, "typical"), Corner("ss_cold", "ss", 1.08, -40, "wcs/wcs"))


def make_row(name, figure, minimum=None, maximum=None, unit="dB", samples=0, corners=(), own=False):
    return Row(name=name, figure=figure, about=f"About {name}", unit=unit, minimum=minimum, maximum=maximum,
               corners=corners, samples=samples, stretch=False, own=own)


ROWS = (
    make_row("image_rejection_1m", "response.irr_1m_db", minimum=30),
    make_row("centre_frequency_1m", "response.fc_err_1m_pct", minimum=-5, maximum=5, unit="%"),
    make_row("supply_1m", "supply.current_1m_ua", maximum=350, unit="uA", corners=("tt",)),
    make_row("image_rejection_mismatch_1m", "response.irr_1m_db", minimum=28, samples=3),
)
CONFIGURATION = Configuration(CORNERS, ROWS)

VALUES = [
    ("image_rejection_1m", "tt", "36.05", "dB"),
    ("image_rejection_1m", "ss_cold", "35.25", "dB"),
    ("centre_frequency_1m", "tt", "-0.39", "%"),
    ("centre_frequency_1m", "ss_cold", "1.35", "%"),
    ("supply_1m", "tt", "309.3", "uA"),
    ("image_rejection_mismatch_1m", "tt sample 1", "35.9", "dB"),
    ("image_rejection_mismatch_1m", "tt sample 2", "34.75", "dB"),
    ("image_rejection_mismatch_1m", "tt sample 3", "35.1", "dB"),
]

# Worst of each row as signoff's table gives it
SIGNOFF_WORST = {
    "image_rejection_1m": ("35.25", "ss_cold", "met"),
    "centre_frequency_1m": ("1.35", "ss_cold", "met"),
    "supply_1m": ("309.3", "tt", "met"),
    "image_rejection_mismatch_1m": ("34.75", "tt sample 2", "met"),
}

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
fc_err_1m_pct = {trimmed_1m}
irr_2m_db = 35.4000
fc_err_2m_pct = {trimmed_2m}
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


def write_values(folder, values=VALUES):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{where},{value},{unit},configured" for name, where, value, unit in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def write_table(folder, worst=SIGNOFF_WORST):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for row in ROWS:
        value, where, status = worst[row.name]
        lines.append(f"| {row.about} | limits | {value} | {row.unit} | {where} | 0 | 0 | {status} |")
    (folder / "spec" / "table.md").write_text("\n".join(lines) + "\n")


def write_log(folder, bench, corner, text, name="command.log"):
    path = folder / "spec" / bench / corner / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_cells(folder, bench, where, extracted=True):
    """Write the cells that signoff hands a run, with section 1 extracted or schematic."""
    path = folder / "spec" / bench / where.replace(" ", "_") / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    origin = "* pole1, extracted by Magic" if extracted else "* pole1"
    path.write_text(f"* The cells of bench {bench}\n{origin}\n.subckt pole1 a b\n.ends\n")


def write_extraction(folder):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / "pole1.spice").write_text("* pole1, extracted by Magic\n.subckt pole1 a b\n"
                                          "X0 a b vss vss sg13_lv_nmos w=1u l=1u\nCw0 a b 1f\nCw1 a vss 2f\n"
                                          ".ends\n")
    (netlists / "ota.schematic.spice").write_text("* ota\n")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "licpoly"
    write_values(folder)
    write_table(folder)
    write_extraction(folder)
    for name, where, _, _ in VALUES:
        write_cells(folder, CONFIGURATION.row(name).bench, where)
    return folder


def open_run(folder):
    return datasheet.open_run(folder, CONFIGURATION)


def table_cells(text):
    """Return the cells of each body line of a markdown table."""
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text.splitlines()[2:]]


# Worst value

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    lower = make_row("lower", "b.x", minimum=30)
    upper = make_row("upper", "b.x", maximum=350)
    window = make_row("window", "b.x", minimum=1.9, maximum=2.1, unit="")
    cases = [(lower, [36.0, 34.7, 35.1], 34.7), (upper, [309.3, 311.2, 305.0], 311.2),
             (window, [2.05, 1.93, 2.01], 1.93)]
    for row, numbers, expected in cases:
        values = [Value(f"c{index}", number, row.unit) for index, number in enumerate(numbers)]
        found = datasheet.worst(row, values[::order])
        print(f"{row.name}: worst {found.value} at {found.where}")
        assert found.value == expected


def test_signed_error_worst_keeps_its_sign():
    row = make_row("centre", "b.x", minimum=-5, maximum=5, unit="%")
    values = [Value("tt", 1.2, "%"), Value("ff_hot", -2.2, "%")]
    for ordered in (values, values[::-1]):
        assert datasheet.worst(row, ordered).value == -2.2


# Results table

def results(run_folder):
    sheet = datasheet.Sheet()
    run = open_run(run_folder)
    signoff_table = datasheet.read_table(run_folder / "spec" / "table.md")
    by_corner, by_sample = datasheet.results_tables(run, signoff_table, sheet)
    print(by_corner, by_sample, sep="\n")
    return by_corner, by_sample, sheet


def test_results_table_gives_a_column_per_corner(run_folder):
    by_corner, _, sheet = results(run_folder)
    assert sheet.missing == []
    assert by_corner.splitlines()[0] == "| Row | Figure | Limit | tt | ss_cold | View | Status |"
    lines = {cells[0]: cells for cells in table_cells(by_corner)}
    assert set(lines) == {"image_rejection_1m", "centre_frequency_1m", "supply_1m"}
    assert lines["image_rejection_1m"][2:] == ["at least 30 dB", "36.05 dB", "35.25 dB", "section 1 extracted", "met"]
    assert lines["centre_frequency_1m"][2:5] == ["-5 to 5 %", "-0.39 %", "+1.35 %"]


def test_corner_that_a_row_does_not_name_shows_a_dash(run_folder):
    by_corner, _, _ = results(run_folder)
    lines = {cells[0]: cells for cells in table_cells(by_corner)}
    assert lines["supply_1m"][2:] == ["at most 350 uA", "309.3 uA", datasheet.UNNAMED, "section 1 extracted", "met"]


def test_value_that_misses_its_limit_is_marked(run_folder):
    values = [line if line[:2] != ("image_rejection_1m", "ss_cold") else (*line[:2], "29.5", "dB") for line in VALUES]
    write_values(run_folder, values)
    write_table(run_folder, dict(SIGNOFF_WORST, image_rejection_1m=("29.5", "ss_cold", "missed")))
    by_corner, _, sheet = results(run_folder)
    assert sheet.missing == []
    lines = {cells[0]: cells for cells in table_cells(by_corner)}
    assert lines["image_rejection_1m"][3:5] == ["36.05 dB", "29.50 dB (missed)"]
    assert lines["image_rejection_1m"][-1] == "missed"


def test_mismatch_rows_give_lowest_sample_and_median(run_folder):
    _, by_sample, sheet = results(run_folder)
    assert sheet.missing == []
    assert by_sample.splitlines()[0] == "| Row | Figure | Limit | Lowest | Where | Median | View | Status |"
    assert table_cells(by_sample) == [["image_rejection_mismatch_1m", "About image_rejection_mismatch_1m",
                                       "at least 28 dB", "34.75 dB", "tt, sample 2 of 3", "35.10 dB",
                                       "section 1 extracted", "met"]]


def test_missing_corner_is_marked_in_a_draft(run_folder):
    write_values(run_folder, [line for line in VALUES if line[:2] != ("centre_frequency_1m", "ss_cold")])
    write_table(run_folder, dict(SIGNOFF_WORST, centre_frequency_1m=("-0.39", "tt", "met")))
    by_corner, _, sheet = results(run_folder)
    assert len(sheet.missing) == 1 and "ss_cold" in sheet.missing[0]
    lines = {cells[0]: cells for cells in table_cells(by_corner)}
    assert lines["centre_frequency_1m"][3:] == ["-0.39 %", datasheet.ABSENT, "section 1 extracted", "incomplete"]


def test_row_at_a_corner_outside_the_columns_fails(run_folder):
    row = make_row("supply_1m", "supply.current_1m_ua", maximum=350, unit="uA", corners=("tt_crossed",))
    configuration = Configuration(CORNERS, (row,))
    run = datasheet.Run(run_folder, configuration, {}, None)
    with pytest.raises(DatasheetError, match="tt_crossed"):
        datasheet.corner_cells(run, row, [Value("tt_crossed", 309.3, "uA")])


def test_view_follows_the_cells_of_each_run(run_folder):
    run = open_run(run_folder)
    assert run.view("response", ["tt", "ss_cold"]) == "section 1 extracted"
    write_cells(run_folder, "response", "ss_cold", extracted=False)
    assert run.view("response", ["tt", "ss_cold"]) == "schematic and section 1 extracted"
    (run_folder / "spec" / "supply" / "tt" / "cells.spice").write_text("* The cells of bench supply\n")
    assert run.view("supply", ["tt"]) == "schematic"
    (run_folder / "spec" / "response" / "tt" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice is missing"):
        run.view("response", ["tt"])


@pytest.mark.parametrize("line", [0, 3])
def test_disagreement_with_signoff_table_fails(run_folder, line):
    worst = dict(SIGNOFF_WORST, image_rejection_1m=("36.05", "tt", "met"),
                 image_rejection_mismatch_1m=("35.1", "tt sample 3", "met"))
    write_table(run_folder, worst)
    run = open_run(run_folder)
    signoff_table = datasheet.read_table(run_folder / "spec" / "table.md")
    build = datasheet.mismatch_line if ROWS[line].samples else datasheet.result_line
    with pytest.raises(DatasheetError, match=ROWS[line].name):
        build(run, ROWS[line], signoff_table)


def test_missing_corner_fails_naming_it(run_folder):
    write_values(run_folder, [line for line in VALUES if line[:2] != ("image_rejection_1m", "ss_cold")])
    run = open_run(run_folder)
    with pytest.raises(DatasheetError, match="ss_cold"):
        run.row_values(ROWS[0])


def test_missing_sample_fails(run_folder):
    write_values(run_folder, [line for line in VALUES if line[1] != "tt sample 3"])
    run = open_run(run_folder)
    with pytest.raises(DatasheetError, match="tt sample 3"):
        run.row_values(ROWS[3])


def test_garbled_values_line_fails(run_folder):
    write_values(run_folder, VALUES + [("supply_1m", "ss_cold", "3o9.3", "uA")])
    with pytest.raises(DatasheetError, match="line 10"):
        open_run(run_folder)


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "licpoly").mkdir()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        open_run(tmp_path / "licpoly")


# Bench logs

def write_response_logs(folder):
    numbers = {"tt": dict(code=3, untrimmed_1m=-0.391, untrimmed_2m=-0.408, trimmed_1m=-0.39,
                          trimmed_2m=-0.408, temp=27, vdd=1.2),
               "ss_cold": dict(code=0, untrimmed_1m=-17.89, untrimmed_2m=-17.74, trimmed_1m=1.35,
                               trimmed_2m=1.8, temp=-40, vdd=1.08)}
    for corner, fields in numbers.items():
        write_log(folder, "response", corner, RESPONSE_LOG.format(**fields))


def test_trim_table_gives_code_and_errors_per_corner(run_folder):
    write_response_logs(run_folder)
    sheet = datasheet.Sheet()
    text = datasheet.trim_table(open_run(run_folder), sheet)
    print(text)
    assert sheet.missing == []
    lines = table_cells(text)
    assert lines[0] == ["tt", "3", "-0.39 / -0.41 %"]
    assert lines[1] == ["ss_cold", "0", "-17.89 / -17.74 %"]


def test_log_that_disagrees_with_values_fails(run_folder):
    write_response_logs(run_folder)
    path = run_folder / "spec" / "response" / "ss_cold" / "command.log"
    path.write_text(path.read_text().replace("fc_err_1m_pct = 1.35", "fc_err_1m_pct = 1.53"))
    sheet = datasheet.Sheet()
    datasheet.trim_table(open_run(run_folder), sheet)
    print(sheet.missing)
    assert len(sheet.missing) == 1 and "ss_cold" in sheet.missing[0]


def test_missing_corner_log_is_reported(run_folder):
    write_response_logs(run_folder)
    (run_folder / "spec" / "response" / "ss_cold" / "command.log").unlink()
    sheet = datasheet.Sheet()
    text = datasheet.trim_table(open_run(run_folder), sheet)
    assert "not in this run" in text
    assert len(sheet.missing) == 1 and "ss_cold/command.log is missing" in sheet.missing[0]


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


def test_agreement_that_disagrees_with_its_parts_fails(run_folder):
    write_model_log(run_folder, (MODEL_LOG + SIGMA_LOG).replace("agreement_2m_db = 0.86", "agreement_2m_db = 0.68"))
    with pytest.raises(DatasheetError, match="differ by 0.8600 dB"):
        datasheet.model_part(open_run(run_folder))


# Drawn section

def gds_record(kind, data_type, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, data_type) + body


def gds_real(value):
    """Encode a positive number as an excess-64 base-16 GDSII real."""
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def write_gds(path, complete=True):
    """Write a flat GDS with two rectangles, 1 nm units, spanning 12 um x 5 um."""
    units = gds_real(1e-3) + gds_real(1e-9)
    records = [gds_record(0x00, 2, b"\x00\x05"), gds_record(0x01, 2, bytes(24)), gds_record(0x02, 6, b"lib\x00"),
               gds_record(0x03, 5, units), gds_record(0x05, 2, bytes(24)), gds_record(0x06, 6, b"flat")]
    for x0, y0, x1, y1 in ((-2000, 0, 4000, 3000), (0, 1000, 10000, 5000)):
        points = [x0, y0, x1, y0, x1, y1, x0, y1, x0, y0]
        records += [gds_record(0x08, 0), gds_record(0x0D, 2, b"\x00\x01"), gds_record(0x0E, 2, b"\x00\x00"),
                    gds_record(0x10, 3, struct.pack(">10i", *points)), gds_record(0x11, 0)]
    records += [gds_record(0x07, 0), gds_record(0x04, 0)]
    data = b"".join(records)
    path.write_bytes(data if complete else data[:-20])


def test_gds_extent(tmp_path):
    write_gds(tmp_path / "flat.gds")
    width, height = datasheet.gds_extent(tmp_path / "flat.gds")
    print(f"{width} um x {height} um")
    assert width == pytest.approx(12.0) and height == pytest.approx(5.0)


def test_truncated_gds_fails(tmp_path):
    write_gds(tmp_path / "flat.gds", complete=False)
    with pytest.raises(DatasheetError, match="truncated"):
        datasheet.gds_extent(tmp_path / "flat.gds")


def test_extraction_is_counted(run_folder):
    extraction = datasheet.read_extraction(run_folder / "netlists")
    assert (extraction.devices, extraction.wiring) == (1, 2)


def test_schematic_section_is_seen(tmp_path):
    (tmp_path / "pole1.schematic.spice").write_text("* pole1\n")
    assert datasheet.read_extraction(tmp_path) is None
    (tmp_path / "pole1.spice").write_text("* pole1\n")
    with pytest.raises(DatasheetError, match="both"):
        datasheet.read_extraction(tmp_path)


# Command line

def test_missing_runs_are_listed_and_nothing_is_written(tmp_path, capsys):
    doc = tmp_path / "doc"
    status = datasheet.main(["--run", str(tmp_path / "licpoly"), "--section", str(tmp_path / "pole1"),
                             "--doc", str(doc)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"{tmp_path / 'licpoly'} is missing, the signoff run of signoff/licpoly.toml" in error
    assert f"{tmp_path / 'pole1'} is missing, the signoff run of signoff/pole1.toml" in error
    assert not doc.exists()


def test_make_datasheet_reads_the_last_signoff_runs(tmp_path, monkeypatch, capsys):
    assert datasheet.DEFAULT_RUN == datasheet.ROOT / "build" / "signoff" / "licpoly"
    assert datasheet.DEFAULT_SECTION == datasheet.ROOT / "build" / "signoff" / "pole1"
    recipe = (datasheet.ROOT / "Makefile").read_text().split("\ndatasheet:", 1)[1].splitlines()[1]
    assert recipe.strip() == "$(PYTHON) -m licpoly.datasheet"

    # Point the defaults at absent runs
    monkeypatch.setattr(datasheet, "DEFAULT_RUN", tmp_path / "licpoly")
    monkeypatch.setattr(datasheet, "DEFAULT_SECTION", tmp_path / "pole1")
    status = datasheet.main(["--doc", str(tmp_path / "doc")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "licpoly is missing" in error and "pole1 is missing" in error


# Document

def content(run_folder, missing):
    write_model_log(run_folder)
    run = open_run(run_folder)
    views = dict.fromkeys(("trim", "supply", "response", "noise"), "section 1 extracted")
    return datasheet.Content(run=run, verdict="PASS", views=views, ports=["inip"], results="RESULTS",
                             samples="SAMPLES", trims="TRIMS", supplies="SUPPLIES", model=datasheet.model_part(run),
                             plots={name: b"" for name in datasheet.PLOTS.values()}, section=None,
                             section_folder=run_folder.parent / "pole1", missing=missing)


def test_source_names_a_commit():
    source = datasheet.source_revision()
    print(source)
    assert re.match(r"commit [0-9a-f]{7,}", source)


def test_document_names_its_runs_and_the_model(run_folder):
    text = datasheet.document(content(run_folder, []))
    print(text[:400])
    assert "generated by `make datasheet`" in text and str(run_folder) in text
    assert "Draft" not in text
    assert "RESULTS" in text and "SAMPLES" in text
    assert "share of 1000 draws" in text and "code 3" in text and "](model.md)" in text
    assert "mismatch run of unit devices with the kit's mismatch models" in text
    for name in datasheet.PLOTS.values():
        assert f"]({name})" in text


def test_document_lists_what_a_draft_lacks(run_folder):
    text = datasheet.document(content(run_folder, ["model: the model bench did not run"]))
    assert "**Draft.**" in text and "- model: the model bench did not run" in text


# Run inputs

def write_inputs(folder, inputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": inputs}))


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
