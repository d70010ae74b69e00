"""Datasheet generator"""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import struct
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from licpoly import measure, model, rawfile, sweep

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "licpoly.toml"
SECTION_CONFIG = ROOT / "signoff" / "pole1.toml"
TOP_NETLIST = ROOT / "spice" / "licpoly.sp"
DEFAULT_RUN = ROOT / "build" / "signoff" / "licpoly"
DEFAULT_SECTION = ROOT / "build" / "signoff" / "pole1"
DEFAULT_DOC = ROOT / "doc"
DATASHEET = "datasheet.md"
LAYOUT_PICTURE = "pole1_layout.png"
PLOTS = {"gain": "datasheet_gain.png", "rejection": "datasheet_rejection.png",
         "noise": "datasheet_noise.png"}

MODES = {"1m": 0, "2m": 1}
MODE_NAMES = {"1m": "1 MHz mode", "2m": "2 MHz mode"}
IF_HZ = {"1m": 1.0e6, "2m": 2.0e6}
TYPICAL = "tt"
UNNAMED = "—"
ABSENT = "not in this run"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# Decimals of each unit in the tables
DECIMALS = {"dB": 2, "dBc": 1, "%": 2, "uVrms": 1, "uA": 1, "mV": 1, "deg": 1, "MHz": 4, "": 3}

RESPONSE_NAMES = ("trim_code", "untrimmed_fc_err_1m_pct", "untrimmed_fc_err_2m_pct",
                  "fc_err_1m_pct", "fc_err_2m_pct", "irr_1m_db", "irr_2m_db")
STARTUP_NAMES = ("idle_current_1m_ua", "idle_current_2m_ua")
NOISE_NAMES = ("trim_code", "noise_1m_uvrms")
MODEL_NAMES = ("trim_code", "agreement_2m_db",
               "model_irr_1m_db", "model_irr_2m_db", "transistor_irr_1m_db", "transistor_irr_2m_db",
               "model_fc_1m_mhz", "model_fc_2m_mhz", "transistor_fc_1m_mhz", "transistor_fc_2m_mhz",
               "model_bw_1m_mhz", "model_bw_2m_mhz", "transistor_bw_1m_mhz", "transistor_bw_2m_mhz",
               "model_noise_1m_uvrms", "transistor_noise_1m_uvrms",
               "yield_draws", "yield_1m_pct", "yield_2m_pct", "yield_min_1m_db", "yield_min_2m_db",
               "yield_median_1m_db", "yield_median_2m_db")

# Sigma lines of the model bench's mismatch run
SIGMA_LINES = {
    "resistors": ("sigma of resistors", re.compile(r"sigma of resistors: (.+)")),
    "others": ("sigma of banks", re.compile(rf"sigma of banks ({NUMBER.pattern}) %, OTA gain ({NUMBER.pattern}) %, "
                                            rf"OTA unity-gain frequency ({NUMBER.pattern}) %")),
}
RESISTOR_NAMES = {"input": "input resistor Rin", "ladder": "ladder resistor", "cross1": "coupling resistor RIF1",
                  "cross2": "coupling resistor RIF2", "cross3": "coupling resistor RIF3",
                  "isolation": "isolation resistor Riso"}
OTHER_SIGMA_NAMES = {"bank": "capacitor bank", "ota_gain": "OTA gain", "ota_unity": "OTA unity-gain frequency"}

# Port levels, in the order of the licpoly subcircuit
PORTS = (
    ("inip, inin, inqp, inqn", "input", "differential I and Q from the mixer-TIA, common mode vdd/2"),
    ("outip, outin, outqp, outqn", "output",
     "filtered I and Q behind Riso, common mode within 30 mV of vdd/2"),
    ("ibias", "input", "bias reference, a current sunk by the IP"),
    ("mode", "input", "static CMOS level, low for the 1 MHz mode and high for the 2 MHz mode"),
    ("trim0, trim1, trim2", "input", "capacitor trim word, LSB first, static CMOS levels"),
    ("vdd, vss", "supply", "supply and ground"),
)

DIAGRAM = """\
 I path  inI ─Rsrc─Rin─►[ I1 ]──R12──►[ I2 ]──R23──►[ I3 ]──Riso──► outI  2 pF + wire
                          ▲  └─Rt1─┘   │  ▲          │  └─Rt3─┘
                          └────R21─────┘  └───R32────┘
                        RIF1 ↕         RIF2 ↕        RIF3 ↕     (Q into I straight, I into Q crossed)
 Q path  inQ ─Rsrc─Rin─►[ Q1 ]──R12──►[ Q2 ]──R23──►[ Q3 ]──Riso──► outQ  2 pF + wire

 integrator = two-stage Miller OTA (ota.sp) + capacitor bank with phase-lead resistor (capbank.sp) per side
 ibias 10 uA ─► bias ─► modebias ─► six OTA bias currents, doubled in the 2 MHz mode
                  └──► vcm = vdd/2, modeb                 mode, trim[2:0] ─► every capbank and OTA"""


class DatasheetError(Exception):
    """A run folder that cannot give a part of the datasheet."""


def report(text):
    print(text, flush=True)


def shown(path):
    """Return path relative to the project root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Configuration

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    samples: int
    stretch: bool
    own: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """Return the distance inside the nearer limit, negative outside, as signoff ranks rows."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise DatasheetError(f"row {self.name} has no limit")
        return min(margins)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        raise DatasheetError(f"row {self.name} has no limit")


@dataclass(frozen=True)
class Configuration:
    corners: tuple
    rows: tuple
    parasitics: str = ""

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"the configuration has no row {name}")

    def rows_of(self, bench, quantity):
        return [row for row in self.rows if row.figure == f"{bench}.{quantity}"]

    def where_expected(self, row):
        """Return the run labels at which signoff measures the row."""
        names = [corner.name for corner in self.corners]
        if row.samples:
            typical = row.corners[0] if row.corners else TYPICAL
            return [f"{typical} sample {seed}" for seed in range(1, row.samples + 1)]
        return list(row.corners) if row.corners else names


def load_configuration(path):
    """Read a signoff configuration and the files that it includes."""
    files = []

    # Follow the includes
    def read(file, own):
        try:
            data = tomllib.loads(Path(file).read_text())
        except FileNotFoundError as error:
            raise DatasheetError(f"{shown(file)} is missing") from error
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(file)} does not parse: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(ROOT / name, False)
        files.append((data, own))
    read(path, True)

    # Collect corners, rows and the drawn section's extraction
    corners = []
    rows = []
    parasitics = ""
    for data, own in files:
        for entry in [data.get("library", {})] + data.get("cell", []):
            if "pole1" in [entry.get("name")] + entry.get("cells", []):
                parasitics = entry.get("parasitics", parasitics)
        for entry in data.get("corner", []):
            passives = "/".join(entry[key] for key in ("res", "cap") if key in entry) or "typical"
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), passives))
        for entry in data.get("spec", []):
            rows.append(Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                            unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                            corners=tuple(entry.get("corners", ())), samples=int(entry.get("samples", 0)),
                            stretch=bool(entry.get("stretch", False)), own=own))
    if not corners or not rows:
        raise DatasheetError(f"{shown(path)} gives no corners or no rows")
    return Configuration(tuple(corners), tuple(rows), parasitics)


# Run files

@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str


def read_values(path):
    """Read spec/values.csv into each row's list of values, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)} does not start with the header {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)} line {number} has {len(fields)} fields, expected 5")
        name, where, text, unit, _ = fields
        if not NUMBER.fullmatch(text.strip()):
            raise DatasheetError(f"{shown(path)} line {number}: value '{text}' of {name} is not a number")
        values.setdefault(name, []).append(Value(where, float(text), unit))
    if not values:
        raise DatasheetError(f"{shown(path)} holds no values")
    return values


def read_printed(path, names):
    """Read the lines 'name = number' of a bench log for each of names.

    A wanted name must be printed once, with one finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        name, separator, text = line.partition("=")
        name = name.strip()
        if not separator or name not in names:
            continue
        if not NUMBER.fullmatch(text.strip()):
            raise DatasheetError(f"{shown(path)} line {number}: '{line.strip()}' gives {name} no number")
        if name in found:
            raise DatasheetError(f"{shown(path)} line {number}: {name} is printed a second time")
        found[name] = float(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{shown(path)} prints no {', '.join(missing)}")
    return found


def whole(value, name):
    if value != int(value):
        raise DatasheetError(f"{name} is {value:g}, expected a whole number")
    return int(value)


def read_table(path):
    """Read signoff's spec/table.md into its lines, keyed by the row's description."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{shown(path)} does not start with signoff's table header")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{shown(path)} line {number} has {len(cells)} cells, expected 8")
        found[cells[0]] = {"worst": cells[2], "where": cells[4], "status": cells[7]}
    return found


@dataclass(frozen=True)
class Extraction:
    path: Path
    devices: int
    wiring: int


def read_extraction(folder):
    """Find how section 1 was simulated from the run's netlists/ folder.

    Returns the extraction, or None when the run simulated its schematic.
    """
    folder = Path(folder)
    extracted = folder / "pole1.spice"
    schematic = folder / "pole1.schematic.spice"
    if schematic.is_file() and not extracted.is_file():
        return None
    if not extracted.is_file():
        raise DatasheetError(f"{shown(folder)} holds no netlist of pole1")
    if schematic.is_file():
        raise DatasheetError(f"{shown(folder)} holds both an extracted and a schematic pole1")
    lines = extracted.read_text().splitlines()
    if not lines or "extracted" not in lines[0].lower():
        raise DatasheetError(f"{shown(extracted)} does not say that it is extracted")
    devices = sum(1 for line in lines if line[:1].upper() == "X")
    wiring = sum(1 for line in lines if line[:1].upper() == "C")
    return Extraction(extracted, devices, wiring)


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing, so {shown(folder)} is no signoff run")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)} does not parse: {error}") from error


def check_inputs(folder):
    """Fail unless every source file that a run lists among its inputs still has the hash it ran with.

    Files under build/ are made by the run itself and are not compared.
    """
    inputs = read_report(folder).get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{shown(folder)}/report.json lists no inputs")
    changed = []
    for name, digest in inputs.items():
        path = (ROOT / name).resolve()
        if path.is_relative_to(ROOT / "build"):
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else name)
    if changed:
        raise DatasheetError(f"{shown(folder)} ran on other sources than this tree holds: {', '.join(sorted(changed))}")


# GDS record types
GDS_ENDLIB, GDS_UNITS, GDS_BOUNDARY, GDS_PATH, GDS_SREF, GDS_AREF = 0x04, 0x03, 0x08, 0x09, 0x0A, 0x0B
GDS_XY, GDS_ENDEL, GDS_BOX = 0x10, 0x11, 0x2D


def _gds_real(data):
    # Decode the excess-64 base-16 real of GDSII
    sign = -1.0 if data[0] & 0x80 else 1.0
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** ((data[0] & 0x7F) - 64)


def gds_extent(path):
    """Return the width and height in um of the shapes of a flat GDS file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    data = path.read_bytes()
    offset = 0
    metre = None
    element = None
    low = [math.inf, math.inf]
    high = [-math.inf, -math.inf]
    ended = False

    # Walk the records
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or offset + length > len(data):
            break
        body = data[offset + 4:offset + length]
        offset += length
        if kind == GDS_UNITS:
            metre = _gds_real(body[8:16])
        elif kind in (GDS_SREF, GDS_AREF, GDS_PATH):
            raise DatasheetError(f"{shown(path)} holds references or paths, expected flat boundaries")
        elif kind in (GDS_BOUNDARY, GDS_BOX):
            element = kind
        elif kind == GDS_XY and element is not None:
            points = np.array(struct.unpack(f">{len(body) // 4}i", body), dtype=float).reshape(-1, 2)
            low = np.minimum(low, points.min(axis=0))
            high = np.maximum(high, points.max(axis=0))
        elif kind == GDS_ENDEL:
            element = None
        elif kind == GDS_ENDLIB:
            ended = True
            break
    if not ended:
        raise DatasheetError(f"{shown(path)} is truncated, it has no end of library")
    if metre is None or not np.all(np.isfinite(low)):
        raise DatasheetError(f"{shown(path)} gives no units or no shapes")
    width, height = (np.array(high) - np.array(low)) * metre * 1e6
    return float(width), float(height)


# Formatting

def quantity(value, unit, signed=None):
    """Format a value with the decimals of its unit."""
    if unit not in DECIMALS:
        raise DatasheetError(f"no format for the unit '{unit}'")
    signed = unit == "%" if signed is None else signed
    text = f"{value:+.{DECIMALS[unit]}f}" if signed else f"{value:.{DECIMALS[unit]}f}"
    return f"{text} {unit}".rstrip()


def pair(values, unit):
    """Format the figures of both modes as 'a / b unit'."""
    return " / ".join(quantity(value, unit).removesuffix(f" {unit}") for value in values) + f" {unit}"


def table(header, lines):
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(rows)


def listing(names, shown_at_most=4):
    """Join names, cutting a long list short."""
    if len(names) <= shown_at_most:
        return ", ".join(names)
    return ", ".join(names[:shown_at_most - 1]) + f" and {len(names) - shown_at_most + 1} more"


def where_text(where, row):
    match = re.fullmatch(r"(\S+) sample (\d+)", where)
    if match and row.samples:
        return f"{match.group(1)}, sample {match.group(2)} of {row.samples}"
    return where


# Results

def worst(row, values):
    """Return the value of least margin, the first one on a tie."""
    if not values:
        raise DatasheetError(f"row {row.name} has no values")
    return min(values, key=lambda value: row.margin(value.value))


@dataclass(frozen=True)
class Run:
    """A signoff run folder of the filter's configuration."""

    folder: Path
    configuration: Configuration
    values: dict
    extraction: Extraction | None

    def run_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)

    def log(self, bench, where, deck=False):
        return self.run_folder(bench, where) / ("run.log" if deck else "command.log")

    def view(self, bench, wheres, complete=True):
        """Say how the runs of a bench simulated section 1, from the cells that signoff handed them.

        signoff's own table says "on the schematic" whenever a cell of the
        bench has no layout, so its netlist column cannot tell. A run whose
        cells hold no pole1 takes it from spice/pole1.sp, as the benches add
        each level that the cells lack. An incomplete view reads only the runs
        that are there.
        """
        if not complete:
            wheres = [where for where in wheres if self.run_folder(bench, where).is_dir()]
            if not wheres:
                raise DatasheetError(f"{shown(self.folder)}/spec/{bench} holds no run")
        views = set()
        for where in wheres:
            path = self.run_folder(bench, where) / "cells.spice"
            if not path.is_file():
                raise DatasheetError(f"{shown(path)} is missing")
            text = path.read_text()
            defined = re.search(r"^\.subckt\s+pole1\s", text, re.MULTILINE | re.IGNORECASE)
            extracted = re.search(r"^\*.*\bpole1\b.*\bextracted\b", text, re.MULTILINE | re.IGNORECASE)
            views.add("section 1 extracted" if defined and extracted else "schematic")
        return " and ".join(sorted(views))

    def row_values(self, row, complete=True):
        """Return the row's values, after checking that every run it needs gave one."""
        values = self.values.get(row.name)
        if not values:
            raise DatasheetError(f"{shown(self.folder)}/spec/values.csv has no row {row.name}")
        expected = self.configuration.where_expected(row)
        found = [value.where for value in values]
        missing = [where for where in expected if where not in found]
        extra = [where for where in found if where not in expected]
        if missing and complete:
            raise DatasheetError(f"row {row.name} has no value at {listing(missing)}")
        if extra:
            raise DatasheetError(f"row {row.name} has values at {listing(extra)}, which it does not name")
        units = {value.unit for value in values}
        if units != {row.unit}:
            raise DatasheetError(f"row {row.name} is in {', '.join(sorted(units))}, expected '{row.unit}'")
        return values


def open_run(folder, configuration):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)} is missing")
    values = read_values(folder / "spec" / "values.csv")
    known = {row.name for row in configuration.rows}
    unknown = [name for name in values if name not in known]
    if unknown:
        raise DatasheetError(f"{shown(folder)}/spec/values.csv has rows that the configuration lacks: "
                             + ", ".join(unknown))
    return Run(folder, configuration, values, read_extraction(folder / "netlists"))


def checked_row(run, row, signoff_table, complete=True):
    """Return the row's values, worst value, status and view, after checking the worst against signoff's table.

    An incomplete row takes the worst of the values that the run holds.
    """
    values = run.row_values(row, complete)
    found = worst(row, values)
    status = "met" if row.margin(found.value) >= 0 else "missed"

    # Check the worst against signoff's own table
    key = row.about or row.name
    if key not in signoff_table:
        raise DatasheetError(f"spec/table.md of {shown(run.folder)} has no line for row {row.name}")
    theirs = signoff_table[key]
    if theirs["worst"] != f"{found.value:.5g}" or theirs["where"] != found.where \
            or theirs["status"].split()[0] != status:
        raise DatasheetError(f"row {row.name}: spec/table.md gives {theirs['worst']} at {theirs['where']}, "
                             f"{theirs['status']}, values.csv gives {found.value:.5g} at {found.where}, {status}")

    # Name the view and the status
    view = run.view(row.bench, [value.where for value in values])
    if row.bench == "model":
        view = f"model and {view}"
    if not complete:
        status = "incomplete"
    if row.stretch:
        status += " (stretch)"
    return values, found, status, view


def row_label(row):
    return row.name + " (project row)" * row.own


def marked(row, value):
    """Format a value, marked when it misses its limit."""
    text = quantity(value, row.unit)
    return f"{text} (missed)" if row.margin(value) < 0 else text


def corner_cells(run, row, values):
    """Return the row's cell under each sign-off corner."""
    corners = [corner.name for corner in run.configuration.corners]
    named = run.configuration.where_expected(row)
    strange = [where for where in named if where not in corners]
    if strange:
        raise DatasheetError(f"row {row.name} names {listing(strange)}, which are no sign-off corners")
    found = {value.where: value.value for value in values}
    cells = []
    for corner in corners:
        if corner not in named:
            cells.append(UNNAMED)
        elif corner in found:
            cells.append(marked(row, found[corner]))
        else:
            cells.append(ABSENT)
    return cells


def result_line(run, row, signoff_table, complete=True):
    """Return the cells of one row of the results table, a value under each corner."""
    values, _, status, view = checked_row(run, row, signoff_table, complete)
    return [row_label(row), row.about, row.limit_text()] + corner_cells(run, row, values) + [view, status]


def mismatch_line(run, row, signoff_table, complete=True):
    """Return the cells of one mismatch row, with its lowest and median value over the samples."""
    if row.maximum is not None:
        raise DatasheetError(f"row {row.name} has an upper limit, so its lowest value is not its worst")
    values, found, status, view = checked_row(run, row, signoff_table, complete)
    median = float(np.median([value.value for value in values]))
    return [row_label(row), row.about, row.limit_text(), marked(row, found.value), where_text(found.where, row),
            marked(row, median), view, status]


def row_lines(run, signoff_table, sheet):
    """Return the lines of the corner rows and of the mismatch rows."""
    corners, samples = [], []
    for row in run.configuration.rows:
        if row.samples:
            fallback = [row_label(row), row.about, row.limit_text(), ABSENT, "", "", "", ""]
            samples.append(sheet.attempt(lambda row=row: mismatch_line(run, row, signoff_table), fallback,
                                         lambda row=row: mismatch_line(run, row, signoff_table, complete=False)))
            continue
        named = run.configuration.where_expected(row)
        fallback = [row_label(row), row.about, row.limit_text()]
        fallback += [ABSENT if corner.name in named else UNNAMED for corner in run.configuration.corners]
        corners.append(sheet.attempt(lambda row=row: result_line(run, row, signoff_table), fallback + ["", ""],
                                     lambda row=row: result_line(run, row, signoff_table, complete=False)))
    return corners, samples


def results_tables(run, signoff_table, sheet):
    """Return the table of the corner rows and the table of the mismatch rows, or None without any."""
    corners, samples = row_lines(run, signoff_table, sheet)
    names = [corner.name for corner in run.configuration.corners]
    by_corner = table(["Row", "Figure", "Limit"] + names + ["View", "Status"], corners)
    if not samples:
        return by_corner, None
    by_sample = table(["Row", "Figure", "Limit", "Lowest", "Where", "Median", "View", "Status"], samples)
    return by_corner, by_sample


def trim_table(run, sheet):
    """Tabulate the code and the untrimmed centre errors at each corner from the response bench's logs."""
    lines = []
    for corner in run.configuration.corners:
        def line(corner=corner):
            path = run.log("response", corner.name)
            printed = read_printed(path, RESPONSE_NAMES)

            # Check the log against the row values
            for mode in MODES:
                for row in run.configuration.rows_of("response", f"fc_err_{mode}_pct"):
                    listed = [value.value for value in run.values.get(row.name, []) if value.where == corner.name]
                    if listed and not math.isclose(listed[0], printed[f"fc_err_{mode}_pct"], abs_tol=1e-9):
                        raise DatasheetError(f"{shown(path)} gives fc_err_{mode}_pct "
                                             f"{printed[f'fc_err_{mode}_pct']:g}, values.csv {listed[0]:g}")
            untrimmed = pair([printed[f"untrimmed_fc_err_{mode}_pct"] for mode in MODES], "%")
            return [corner.name, whole(printed["trim_code"], f"{shown(path)} trim_code"), untrimmed]
        lines.append(sheet.attempt(line, [corner.name, ABSENT, ""]))
    return table(["Corner", "Code", "Error at code 3, 1 MHz / 2 MHz"], lines)


def supply_table(run, sheet):
    """Tabulate the settled current after a start from rest at each corner."""
    lines = []
    for corner in run.configuration.corners:
        def line(corner=corner):
            printed = read_printed(run.log("startup", corner.name, deck=True), STARTUP_NAMES)
            return [corner.name] + [quantity(printed[f"idle_current_{mode}_ua"], "uA") for mode in MODES]
        lines.append(sheet.attempt(line, [corner.name, ABSENT, ""]))
    return table(["Corner", "1 MHz mode", "2 MHz mode"], lines)


# Model

def read_sigmas(path):
    """Read the sigmas of the model bench's mismatch run, in percent, from its two lines in the log.

    Both lines must be printed once, and every resistor kind of the model must
    have a finite sigma of at least zero.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        for key, (start, pattern) in SIGMA_LINES.items():
            if not text.startswith(start):
                continue
            match = pattern.fullmatch(text)
            if match is None:
                raise DatasheetError(f"{shown(path)} line {number}: '{text}' does not parse")
            if key in found:
                raise DatasheetError(f"{shown(path)} line {number}: the {key} sigmas are printed a second time")
            found[key] = (number, match)
    missing = [f"'{start}'" for key, (start, _) in SIGMA_LINES.items() if key not in found]
    if missing:
        raise DatasheetError(f"{shown(path)} prints no line {' or '.join(missing)}")

    # Parse each resistor kind
    number, match = found["resistors"]
    resistors = {}
    for item in match.group(1).split(", "):
        parts = re.fullmatch(rf"(\w+) ({NUMBER.pattern}) %", item)
        if parts is None:
            raise DatasheetError(f"{shown(path)} line {number}: '{item}' is no resistor sigma")
        if parts.group(1) in resistors:
            raise DatasheetError(f"{shown(path)} line {number}: resistor {parts.group(1)} is given twice")
        resistors[parts.group(1)] = float(parts.group(2))
    kinds = list(model.DESIGN_OHMS)
    if sorted(resistors) != sorted(kinds):
        raise DatasheetError(f"{shown(path)} line {number} gives the resistors {', '.join(resistors)}, "
                             f"the model draws {', '.join(kinds)}")

    # Check every sigma
    number, match = found["others"]
    sigmas = {"resistors": resistors, "bank": float(match.group(1)), "ota_gain": float(match.group(2)),
              "ota_unity": float(match.group(3))}
    named = [(f"resistor {kind}", value) for kind, value in resistors.items()]
    named += [(name, sigmas[key]) for key, name in OTHER_SIGMA_NAMES.items()]
    for name, value in named:
        if not math.isfinite(value) or value < 0:
            raise DatasheetError(f"{shown(path)}: the sigma of the {name} is {value:g} %, expected at least zero")
    return sigmas


@dataclass(frozen=True)
class ModelPart:
    log: Path
    code: int
    comparison: str
    agreement: str
    sigmas: str
    draws: int
    yields: str


def model_part(run):
    """Compare the model with the transistors and give its sigmas and yield, from the model bench's log."""
    path = run.log("model", TYPICAL)
    if not path.parent.is_dir():
        raise DatasheetError(f"{shown(path.parent)} is missing: the model bench did not run")
    printed = read_printed(path, MODEL_NAMES)
    sigmas = read_sigmas(path)
    view = run.view("model", [TYPICAL])

    # Check the agreement against its parts and the row value
    agreement = printed["agreement_2m_db"]
    difference = abs(printed["model_irr_2m_db"] - printed["transistor_irr_2m_db"])
    if not math.isclose(agreement, difference, abs_tol=2e-4):
        raise DatasheetError(f"{shown(path)} gives agreement_2m_db {agreement:g}, but the model and the transistors "
                             f"differ by {difference:.4f} dB in the 2 MHz mode")
    rows = run.configuration.rows_of("model", "agreement_2m_db")
    for row in rows:
        listed = [value.value for value in run.values.get(row.name, []) if value.where == TYPICAL]
        if listed and not math.isclose(listed[0], agreement, abs_tol=1e-9):
            raise DatasheetError(f"{shown(path)} gives agreement_2m_db {agreement:g}, values.csv {listed[0]:g}")
    limit = f", and the row {rows[0].name} allows {rows[0].limit_text()}" if rows else ""
    agreement_text = f"{quantity(agreement, 'dB')} from the transistors'{limit}"

    # Compare figure by figure
    figures = [("Image rejection", "irr", "db", "dB"), ("Centre", "fc", "mhz", "MHz"),
               ("Bandwidth", "bw", "mhz", "MHz")]
    lines = []
    for name, stem, suffix, unit in figures:
        for mode in MODES:
            lines.append([f"{name}, {MODE_NAMES[mode]}",
                          quantity(printed[f"model_{stem}_{mode}_{suffix}"], unit, signed=False),
                          quantity(printed[f"transistor_{stem}_{mode}_{suffix}"], unit, signed=False)])
    lines.append([f"Input-referred noise, {MODE_NAMES['1m']}", quantity(printed["model_noise_1m_uvrms"], "uVrms"),
                  quantity(printed["transistor_noise_1m_uvrms"], "uVrms")])
    comparison = table(["Figure at tt", "Model", f"Transistors, {view}"], lines)

    # Tabulate the sigmas
    lines = [[f"{RESISTOR_NAMES[kind]}, {model.DESIGN_OHMS[kind] / 1e3:g} kΩ", sigma_text(sigma)]
             for kind, sigma in sigmas["resistors"].items()]
    lines += [[name, sigma_text(sigmas[key])] for key, name in OTHER_SIGMA_NAMES.items()]
    sigma_table = table(["Element", "Sigma"], lines)

    # Give the yield over the draws
    draws = whole(printed["yield_draws"], f"{shown(path)} yield_draws")
    yields = table(["Mode", "Yield", "Lowest image rejection", "Median image rejection"],
                   [[MODE_NAMES[mode], quantity(printed[f"yield_{mode}_pct"], "%", signed=False),
                     quantity(printed[f"yield_min_{mode}_db"], "dB"),
                     quantity(printed[f"yield_median_{mode}_db"], "dB")] for mode in MODES])
    code = whole(printed["trim_code"], f"{shown(path)} trim_code")
    return ModelPart(path, code, comparison, agreement_text, sigma_table, draws, yields)


def sigma_text(percent):
    return f"{percent:.3f} %"


# Plots

def tt_response(run):
    """Return the four transfer functions of each mode at tt, as the response bench measured them."""
    folder = run.folder / "spec" / "response" / TYPICAL
    path = folder / "command.log"
    printed = read_printed(path, RESPONSE_NAMES)
    code = whole(printed["trim_code"], f"{shown(path)} trim_code")

    # Find the sweeps that the bench took its figures from
    if "taken from the search" in path.read_text():
        stems = {}
        for mode, index in MODES.items():
            found = sorted(folder.glob(f"search/step*/sweep_m{index}_c{code}_i.raw"))
            if len(found) != 1:
                raise DatasheetError(f"{shown(folder)}/search holds {len(found)} I-alone sweeps of "
                                     f"code {code} in mode {index}, expected 1")
            stems[mode] = (found[0].parent, f"sweep_m{index}_c{code}")
    else:
        stems = {mode: (folder / "corner", f"response_m{index}") for mode, index in MODES.items()}

    # Read each pair and check it against the printed figure
    responses = {}
    for mode, (parent, stem) in stems.items():
        try:
            response = sweep.read_response(parent, stem)
            rejection = measure.image_rejection(response.freq, response.h_ii, response.h_iq, response.h_qi,
                                                response.h_qq, IF_HZ[mode])
        except (sweep.BenchError, rawfile.RawFileError, measure.MeasurementError) as error:
            raise DatasheetError(f"{shown(parent)}/{stem}: {error}") from error
        if abs(rejection.worst_db - printed[f"irr_{mode}_db"]) > 1e-3:
            raise DatasheetError(f"{shown(parent)}/{stem} gives {rejection.worst_db:.4f} dB of image rejection, "
                                 f"the log {printed[f'irr_{mode}_db']:.4f} dB")
        responses[mode] = response
    return responses


def tt_noise(run):
    """Return the frequency and the input-referred density of the noise bench at tt."""
    folder = run.folder / "spec" / "noise" / TYPICAL
    printed = read_printed(folder / "command.log", NOISE_NAMES)
    try:
        noise = sweep.read_noise(folder / "noise")
        total = noise.integrated()
    except (sweep.BenchError, rawfile.RawFileError, measure.MeasurementError) as error:
        raise DatasheetError(f"{shown(folder)}/noise: {error}") from error

    # Check the integral against the printed figure
    if abs(1e6 * total - printed["noise_1m_uvrms"]) > 0.01:
        raise DatasheetError(f"{shown(folder)}/noise integrates to {1e6 * total:.3f} uVrms, "
                             f"the log gives {printed['noise_1m_uvrms']:.3f} uVrms")
    return noise.freq, noise.referred()


def _figure():
    # Select the Agg backend before pyplot loads, so that no display is needed
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _png(pyplot, figure):
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)
    return buffer.getvalue()


def plot_source(run, view):
    """Name the view and the run behind a plot."""
    return f"{view}, run {shown(run.folder)}"


def gain_plot(responses, source):
    pyplot = _figure()
    figure, axes = pyplot.subplots(1, 2, figsize=(6.4, 3.6), sharey=True)
    for axis, mode in zip(axes, MODES):
        response = responses[mode]
        megahertz = response.freq / 1e6
        plus = measure.plus_if_gain(response.h_ii, response.h_iq)
        minus = measure.minus_if_gain(response.h_ii, response.h_iq)
        axis.plot(megahertz, 20 * np.log10(plus), label="+IF")
        axis.plot(megahertz, 20 * np.log10(minus), label="-IF")
        axis.set_title(MODE_NAMES[mode], fontsize=10)
        axis.set_xlabel("Frequency (MHz)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Gain at outI (dB)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Gain for a quadrature input at tt\n{source}", fontsize=10)
    return _png(pyplot, figure)


def rejection_plot(responses, limit_db, source):
    pyplot = _figure()
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    for mode in MODES:
        response = responses[mode]
        rejection = []
        for h_from_i, h_from_q in ((response.h_ii, response.h_iq), (response.h_qi, response.h_qq)):
            plus = measure.plus_if_gain(h_from_i, h_from_q)
            minus = measure.minus_if_gain(h_from_i, h_from_q)
            rejection.append(20 * np.log10(plus / minus))
        axis.plot(response.freq / IF_HZ[mode], np.minimum(*rejection), label=MODE_NAMES[mode])
    axis.axhline(limit_db, color="grey", linestyle="--", linewidth=1, label=f"limit at IF, {limit_db:g} dB")
    axis.axvline(1.0, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency over IF")
    axis.set_ylabel("Image rejection (dB)")
    axis.set_title(f"Image rejection at tt, lower of outI and outQ\n{source}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return _png(pyplot, figure)


def noise_plot(freq, referred, source):
    pyplot = _figure()
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    axis.plot(freq / 1e6, referred * 1e9)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Input-referred density (nV/√Hz)")
    axis.set_title(f"Noise per input branch at tt, 1 MHz mode\n{source}", fontsize=10)
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    return _png(pyplot, figure)


# Drawn section

@dataclass(frozen=True)
class Section:
    folder: Path
    verdict: str
    width: float
    height: float
    area: float
    checks: dict
    shared: bool
    rows: str


def read_section(folder, configuration, run_extraction, sheet):
    """Read the drawn section's size, checks and row from its signoff run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)} is missing")
    data = read_report(folder)

    # Take the size from the flat GDS that signoff checked
    width, height = gds_extent(folder / "cells" / "pole1" / "flat.gds")
    area = data.get("figures", {}).get("pole1.area_um2")
    if area is None:
        raise DatasheetError(f"{shown(folder)}/report.json gives no pole1.area_um2")
    if not math.isclose(width * height, area, rel_tol=1e-4):
        raise DatasheetError(f"flat.gds spans {width:.2f} um x {height:.2f} um, report.json gives {area:.1f} um2")

    # Read each check's verdict
    checks = {}
    for name in ("drc", "lvs", "pex"):
        check = data.get("checks", {}).get(name)
        if not check or not check.get("items"):
            raise DatasheetError(f"{shown(folder)}/report.json holds no {name} check")
        checks[name] = (check["status"], "; ".join(item["text"] for item in check["items"]))

    # Check that both runs simulated the same extraction
    extraction = read_extraction(folder / "netlists")
    if extraction is None:
        raise DatasheetError(f"{shown(folder)}/netlists holds no extracted pole1")
    if run_extraction is not None and extraction.path.read_bytes() != run_extraction.path.read_bytes():
        raise DatasheetError(f"{shown(extraction.path)} differs from {shown(run_extraction.path)}")

    # Give the section's rows
    run = open_run(folder, configuration)
    signoff_table = read_table(folder / "spec" / "table.md")
    rows, samples = results_tables(run, signoff_table, sheet)
    if samples is not None:
        raise DatasheetError(f"{shown(folder)} has mismatch rows, which the section's part does not give")
    return Section(folder, data.get("verdict", "unknown"), width, height, area, checks, run_extraction is not None,
                   rows)


# Document

class Sheet:
    """Collects what could not be read, so that every problem is reported at once."""

    def __init__(self):
        self.missing = []

    def attempt(self, build, fallback, partial=None):
        """Return build(), or else note the problem and return what partial() or fallback gives."""
        try:
            return build()
        except DatasheetError as error:
            self.missing.append(str(error))
            report(f"  missing: {error}")
        if partial is not None:
            try:
                return partial()
            except DatasheetError:
                pass
        return fallback


def check_ports():
    """Fail unless the port table names exactly the ports of the licpoly subcircuit."""
    match = re.search(r"^\.subckt\s+licpoly\s+([^\n]*)$", TOP_NETLIST.read_text(), re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise DatasheetError(f"{shown(TOP_NETLIST)} defines no licpoly subcircuit")
    ports = match.group(1).split()
    listed = [name.strip() for names, _, _ in PORTS for name in names.split(",")]
    if sorted(ports) != sorted(listed):
        raise DatasheetError(f"licpoly has ports {' '.join(ports)}, the datasheet lists {' '.join(listed)}")
    return ports


def corner_table(configuration):
    return table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                 [[corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} °C", corner.passives]
                  for corner in configuration.corners])


def build(run_folder, section_folder, doc_folder):
    """Return the datasheet's text, its plots and the list of what was missing."""
    sheet = Sheet()
    configuration = load_configuration(CONFIG)
    section_configuration = load_configuration(SECTION_CONFIG)
    ports = check_ports()
    report(f"reading {shown(run_folder)}")
    run = open_run(run_folder, configuration)
    verdict = sheet.attempt(lambda: read_report(run.folder).get("verdict", "unknown"), "unknown")
    sheet.attempt(lambda: check_inputs(run.folder), None)
    sheet.attempt(lambda: check_inputs(section_folder), None)
    signoff_table = sheet.attempt(lambda: read_table(run.folder / "spec" / "table.md"), {})

    # Find how each part simulated section 1
    corners = [corner.name for corner in configuration.corners]
    parts = {"trim": ("response", corners), "supply": ("startup", corners), "response": ("response", [TYPICAL]),
             "noise": ("noise", [TYPICAL])}
    views = {name: sheet.attempt(lambda bench=bench, wheres=wheres: run.view(bench, wheres), "view unknown",
                                 lambda bench=bench, wheres=wheres: run.view(bench, wheres, complete=False))
             for name, (bench, wheres) in parts.items()}

    # Build the tables
    report("building the tables")
    results, samples = results_tables(run, signoff_table, sheet)
    trims = trim_table(run, sheet)
    supplies = supply_table(run, sheet)
    model_figures = sheet.attempt(lambda: model_part(run), None)

    # Draw the plots
    report("drawing the plots")
    plots = {}
    responses = sheet.attempt(lambda: tt_response(run), None)
    if responses is not None:
        limit = configuration.row("image_rejection_1m").minimum
        plots[PLOTS["gain"]] = gain_plot(responses, plot_source(run, views["response"]))
        plots[PLOTS["rejection"]] = rejection_plot(responses, limit, plot_source(run, views["response"]))
    noise = sheet.attempt(lambda: tt_noise(run), None)
    if noise is not None:
        plots[PLOTS["noise"]] = noise_plot(*noise, plot_source(run, views["noise"]))

    # Read the drawn section
    report(f"reading {shown(section_folder)}")
    section = sheet.attempt(lambda: read_section(section_folder, section_configuration, run.extraction, sheet),
                            None)
    picture = Path(doc_folder) / LAYOUT_PICTURE
    if not picture.is_file():
        sheet.missing.append(f"{shown(picture)} is missing: run make layout-plot")
        report(f"  missing: {sheet.missing[-1]}")

    content = Content(run=run, verdict=verdict, views=views, ports=ports, results=results, samples=samples,
                      trims=trims, supplies=supplies, model=model_figures, plots=plots, section=section,
                      section_folder=Path(section_folder), missing=sheet.missing, source=source_revision())
    return document(content), plots, sheet.missing


@dataclass
class Content:
    run: Run
    verdict: str
    views: dict
    ports: list
    results: str
    samples: str | None
    trims: str
    supplies: str
    model: ModelPart | None
    plots: dict
    section: Section | None
    section_folder: Path
    missing: list
    source: str = ""


PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}


def source_revision():
    """Name the commit of the tree that the generator runs in, and say whether it holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit of {ROOT}: {error}") from error
    if not commit:
        raise DatasheetError(f"git names no commit for {ROOT}")
    return f"commit {commit}" + (", with uncommitted changes" if changes else "")


def document(content):
    """Fill the datasheet's template."""
    run, views = content.run, content.views
    section_verdict = content.section.verdict if content.section else "unknown"
    source_text = (f". It was generated in the tree of {content.source}, whose source files match the inputs "
                   f"that both runs record") if content.source else ""
    parts = [f"""# licpoly datasheet

This datasheet is generated by `make datasheet` (`licpoly/datasheet.py`) from the `signoff run` of `signoff/licpoly.toml` in `{shown(run.folder)}`, whose verdict was {content.verdict}, and the one of `signoff/pole1.toml` in `{shown(content.section_folder)}`, whose verdict was {section_verdict}{source_text}. To change it, edit the generator and run it again.
"""]

    # Mark a draft
    if content.missing:
        parts.append("\n**Draft.** The runs lack these parts, which are marked below:\n\n"
                     + "\n".join(f"- {line}" for line in content.missing) + "\n")

    # Describe the design
    parts.append(f"""
## Design

licpoly is the channel filter of a BLE low-IF receiver: an active-RC complex bandpass filter in IHP SG13G2 at 1.2 V. Its lowpass prototype is a third-order Butterworth ladder in leapfrog form, and resistors between each I integrator and its Q partner shift every pole to the IF. The passband sits at +IF, where Q lags I by 90°, and the main figure is image rejection, the gain at +IF over the gain at -IF.

```
{DIAGRAM}
```

Each integrator is a fully differential two-stage Miller OTA with resistive-sensing common-mode feedback, and a capacitor bank on each side. The 2 MHz mode halves every integrating capacitor and doubles every OTA's current at the same current density. The normalised response then stays the same, the centre frequency and bandwidth scale by two, and one trim word centres both modes.

## Ports

The ports of the `licpoly` subcircuit in `spice/licpoly.sp` are, in order, {", ".join(content.ports)}.

{table(["Port", "Direction", "Level"], PORTS)}

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -40 to 85 °C |
| Bias current | 10 µA sunk at ibias |
| Input source | 1 kΩ on each side, common mode vdd/2 |
| Output load | 2 pF sampling capacitor (cap_cmim) and 50 fF of wire on each output |
| mode and trim pins | static levels, driven through 1 kΩ in the benches |

The sign-off corners span these ranges:

{corner_table(run.configuration)}

## Operation

| mode | IF | -3 dB bandwidth | Data rate |
|---|---|---|---|
| low | 1 MHz | 1 MHz | 1 Mb/s |
| high | 2 MHz | 2 MHz | 2 Mb/s |

The mode and trim pins drive the bank switches and the OTA halves directly. Set them before you use the outputs and then hold them, because no bench switches them while the filter runs.

The trim word trim2 to trim0, LSB first, selects one of eight capacitor codes. Each step raises every integrating capacitance by about 7 %, which lowers the centre frequency, and code 3 is nominal. You choose the code for each die at 27 °C and 1.2 V, as the one that minimises the larger centre-frequency error of the two modes, and hold it over supply and temperature. The response bench chooses it in this way, with the trim search of `licpoly/trim.py`, for each process corner. The table gives the code that it chooses at each sign-off corner and the centre error that the nominal code would leave at the corner itself ({views["trim"]}). The error after trim is in the rows centre_frequency_1m and centre_frequency_2m of the results.

{content.trims}
""")

    # Give the results
    extraction = run.extraction
    if extraction is None:
        netlist = "The run simulated section 1 from its schematic."
    else:
        netlist = (f"In the view \"section 1 extracted\" the whole filter runs on transistors, with section 1 "
                   f"taken from its layout: the run extracted `{shown(extraction.path)}` with "
                   f"{PARASITICS.get(run.configuration.parasitics, run.configuration.parasitics)}, "
                   f"{extraction.devices} devices and {extraction.wiring} wiring capacitors. Sections 2 and 3, "
                   "with their estimated wire loads, and the bias blocks are schematics.")
    parts.append(f"""
## Results

The table gives each row of `signoff/licpoly.limits.toml` and the project's own rows of `signoff/licpoly.toml` at every sign-off corner, one column for each. A row meets its limit when every corner that it names does, and a value that misses its limit is marked "(missed)". A dash stands under a corner that the row does not name, because the row holds at tt alone, and "{ABSENT}" under a corner that the row names but the run lacks. A stretch row gates nothing. {netlist}

{content.results}
""")

    # Give the mismatch samples
    if content.samples is not None:
        samples = next(row.samples for row in run.configuration.rows if row.samples)
        parts.append(f"""
### Mismatch samples

The mismatch rows repeat the response bench at tt on {samples} fixed-seed mismatch samples, on transistors. The table gives the lowest image rejection, the sample that gave it, and the median over the samples.

{content.samples}
""")

    # Give the supply current
    parts.append(f"""
### Supply current

The supply bench measures the supply rows at tt, with vdd held from the first instant. The start-up bench ramps vdd from 0 V in 10 µs at the nominal code 3, and its settled current from 35 to 40 µs gives the current at every corner ({views["supply"]}). Both benches count the 10 µA reference.

{content.supplies}
""")

    # Compare the model with the transistors
    parts.append("""
### Model

The model in `licpoly/model.py` solves the nodal equations of the six integrators, with parameters from block simulations at the same corner, and [the model guide](model.md) describes it. Its bench, `benches/model.py`, runs at tt alone.
""")
    part = content.model
    if part is None:
        parts.append("\nThe model bench's log is not in this run.\n")
    else:
        parts.append(f"""
The bench finds the trim code as the response bench does, code {part.code}, and simulates the filter on transistors beside the model at that code. Its log is `{shown(part.log)}`.

{part.comparison}

The model's image rejection in the 2 MHz mode lies {part.agreement}.

The model draws every resistor, bank and OTA of the filter with the relative sigma of its kind. These sigmas come from the model bench's mismatch run of unit devices with the kit's mismatch models, at tt. The bank's sigma is the largest of the six banks, three sections in two modes, and each OTA sigma is the larger of the two modes.

{part.sigmas}

The yield is the share of {part.draws} draws, from a fixed seed, whose image rejection, the lower of outI and outQ, reaches {model.YIELD_LIMIT_DB:g} dB. The lowest and the median image rejection are over the same draws.

{part.yields}
""")

    # Show the plots
    parts.append("\n### Response and noise at tt\n")
    if PLOTS["gain"] in content.plots:
        parts.append(f"""
The response bench's sweeps at tt give the gain at outI for a quadrature input at +IF and at -IF, and the image rejection at each frequency, the lower of outI and outQ ({views["response"]}).

![Gain at +IF and -IF at tt]({PLOTS["gain"]})

![Image rejection against frequency at tt]({PLOTS["rejection"]})
""")
    else:
        parts.append("\nThe response bench's sweeps at tt are not in this run.\n")
    if PLOTS["noise"] in content.plots:
        parts.append(f"""
The noise bench gives the noise density at outI at tt in the 1 MHz mode, referred to one input branch through the gains from the I and the Q input ({views["noise"]}).

![Input-referred noise density at tt]({PLOTS["noise"]})
""")
    else:
        parts.append("\nThe noise bench's sweeps at tt are not in this run.\n")
    parts.append(section_text(content.section, content.section_folder))
    return "".join(parts)


def section_text(section, section_folder):
    heading = "\n## Drawn section\n\n"
    if section is None:
        return heading + f"The section's run in `{shown(section_folder)}` could not be read.\n"
    names = {"drc": "DRC", "lvs": "LVS", "pex": "Extraction"}
    checks = table(["Check", "Result"], [[names[name], f"{status}, {text}"]
                                         for name, (status, text) in section.checks.items()])
    flat = shown(section.folder / "cells" / "pole1" / "flat.gds")
    return heading + f"""Section 1 (`pole1` in `spice/pole1.sp`) is drawn by `layout/pole1.py`, with the I half left of a vertical axis and the Q half its mirror image. The cell spans {section.width:.1f} um x {section.height:.1f} um ({section.area / 1e6:.4f} mm²), the bounding box of `{flat}`.{" The filter's run simulates the same extracted netlist." * section.shared}

![Section 1 layout]({LAYOUT_PICTURE})

{checks}

The section bench simulates the extracted section alone, trimmed, in the surroundings that it has in the filter:

{section.rows}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the last sign-off runs")
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN, help="signoff run of signoff/licpoly.toml")
    parser.add_argument("--section", type=Path, default=DEFAULT_SECTION, help="signoff run of signoff/pole1.toml")
    parser.add_argument("--doc", type=Path, default=DEFAULT_DOC, help="folder for the datasheet and its plots")
    parser.add_argument("--draft", action="store_true",
                        help="write what the runs hold, mark the rest, and still exit with status 1")
    arguments = parser.parse_args(argv)

    # Check that both runs are there
    absent = [(folder, config) for folder, config in ((arguments.run, CONFIG), (arguments.section, SECTION_CONFIG))
              if not folder.is_dir()]
    if absent:
        print("datasheet failed, it needs these sign-off runs:", file=sys.stderr)
        for folder, config in absent:
            print(f"  {shown(folder)} is missing, the signoff run of {shown(config)}", file=sys.stderr)
        print("make signoff writes them, or --run and --section name other runs", file=sys.stderr)
        return 1

    # Build everything before writing anything
    try:
        text, plots, missing = build(arguments.run, arguments.section, arguments.doc)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    if missing and not arguments.draft:
        print(f"datasheet failed, {len(missing)} parts are missing:", file=sys.stderr)
        for line in missing:
            print(f"  {line}", file=sys.stderr)
        return 1

    # Write the plots and the text
    arguments.doc.mkdir(parents=True, exist_ok=True)
    for name, data in plots.items():
        (arguments.doc / name).write_bytes(data)
        report(f"wrote {shown(arguments.doc / name)}, {len(data) / 1024:.0f} kB")
    (arguments.doc / DATASHEET).write_text(text)
    report(f"wrote {shown(arguments.doc / DATASHEET)}")
    if missing:
        print(f"draft written, {len(missing)} parts are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
