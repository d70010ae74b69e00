"""Datasheet generator"""

import argparse
import csv
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from licpoly import measure, model, rawfile, sweep

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "licpoly.toml"
TOP_NETLIST = ROOT / "spice" / "licpoly.sp"
DEFAULT_RUN = ROOT / "build" / "signoff" / "licpoly"
DEFAULT_GDS = ROOT / "build" / "gds"
DEFAULT_DOC = ROOT / "doc"
DATASHEET = "datasheet.md"
PLOTS = {"gain": "datasheet_gain.png", "rejection": "datasheet_rejection.png",
         "noise": "datasheet_noise.png"}

MODES = {"1m": 0, "2m": 1}
SECTIONS = (1, 2, 3)
SECTION_CONFIGS = {section: ROOT / "signoff" / f"pole{section}.toml" for section in SECTIONS}
DEFAULT_SECTIONS = {section: ROOT / "build" / "signoff" / f"pole{section}" for section in SECTIONS}
LAYOUT_PICTURES = {section: f"pole{section}_layout.png" for section in SECTIONS}
MODE_NAMES = {"1m": "1 MHz mode", "2m": "2 MHz mode"}
IF_HZ = {"1m": 1.0e6, "2m": 2.0e6}
TYPICAL = "tt"
UNNAMED = "—"
ABSENT = "not in this run"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SAMPLE = re.compile(r"(\S+) sample (\d+)")

# Figures and rows of a drawn section, by its cell's name
AREA_FIGURE = "{cell}.area_um2"
SIZE_ROWS = ("{cell}_width", "{cell}_height")
AREA_ROW = "{cell}_area"
SECTION_CHECKS = {"drc": "DRC", "lvs": "LVS", "pex": "Extraction"}

# Device areas that layout/pole.py writes beside each GDS
AREA_NAMES = ("mim_um2", "active_um2", "poly_resistor_um2", "box_um2", "device_fraction")

# Bench logs, as signoff names them
COMMAND_LOG = "command.log"
DECK_LOG = "run.log"
LOOP_BENCH = "tune"

# Decimals of each unit in the tables
DECIMALS = {"dB": 2, "dBc": 1, "%": 2, "uVrms": 1, "uA": 1, "nA": 1, "us": 2, "mV": 1, "deg": 1, "MHz": 4,
            "um": 1, "um2": 0, "": 3}

RESPONSE_NAMES = ("trim_code", "untrimmed_fc_err_1m_pct", "untrimmed_fc_err_2m_pct")
STARTUP_NAMES = ("idle_current_1m_ua", "idle_current_2m_ua")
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
    ("itune", "output", "1 uA bias current sunk from the tuning loop's tune pin of the same name"),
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


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


def read_corners(path):
    """Read the corners of a signoff configuration and the files that it includes, for the tables' columns."""
    corners = []

    # Follow the includes
    def read(file):
        try:
            data = tomllib.loads(Path(file).read_text())
        except FileNotFoundError as error:
            raise DatasheetError(f"{shown(file)} is missing") from error
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(file)} does not parse: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(ROOT / name)
        for entry in data.get("corner", []):
            passives = "/".join(entry[key] for key in ("res", "cap") if key in entry) or "typical"
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  passives))
    read(path)
    if not corners:
        raise DatasheetError(f"{shown(path)} gives no corners")
    return tuple(corners)


# Run files

@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str


@dataclass(frozen=True)
class Row:
    """One line of signoff's spec/table.md, with its values from spec/values.csv."""

    name: str
    about: str
    limit: str
    unit: str
    worst: Value | None
    status: str
    values: tuple

    @property
    def samples(self):
        return bool(self.values) and all(SAMPLE.fullmatch(value.where) for value in self.values)

    def limit_text(self):
        """Give signoff's limit with the unit, and a window as 'a to b'."""
        if self.limit == "no limit":
            return self.limit
        window = re.fullmatch(r"at least (\S+), at most (\S+)", self.limit)
        text = f"{window.group(1)} to {window.group(2)}" if window else self.limit
        return f"{text} {self.unit}".rstrip()

    def lower_limit(self):
        match = re.fullmatch(rf"at least ({NUMBER.pattern})(?:, .*)?", self.limit)
        if match is None:
            raise DatasheetError(f"row {self.name} has no lower limit in spec/table.md")
        return float(match.group(1))

    def upper_limit(self):
        match = re.fullmatch(rf"(?:.*, )?at most ({NUMBER.pattern})", self.limit)
        if match is None:
            raise DatasheetError(f"row {self.name} has no upper limit in spec/table.md")
        return float(match.group(1))

    @property
    def stretch(self):
        return self.status.endswith("(stretch)")


def read_values(path):
    """Read spec/values.csv into each row's values, rows and values in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    last = None
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)} line {number} has {len(fields)} fields, expected 5")
        name, where, text, unit, _ = fields
        if not NUMBER.fullmatch(text.strip()):
            raise DatasheetError(f"{shown(path)} line {number}: value '{text}' of {name} is not a number")
        if name in values and name != last:
            raise DatasheetError(f"{shown(path)} line {number}: the values of {name} are split")
        values.setdefault(name, []).append(Value(where, float(text), unit))
        last = name
    return values


def read_table(path):
    """Read the lines of signoff's spec/table.md, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{shown(path)} does not start with signoff's table header")
    found = []
    for number, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)} line {number} has {len(cells)} cells, expected 8")
        found.append(dict(zip(TABLE_HEADER, cells)))
    if not found:
        raise DatasheetError(f"{shown(path)} holds no row")
    return found


def table_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_rows(folder):
    """Pair each line of spec/table.md with its values in spec/values.csv.

    signoff writes both files from one list of rows, and a row has values at
    every run it names or at none, so the measured lines of the table and the
    rows of values.csv come in the same order. The pairing must give the
    table's worst value at its place, or the files are not of one run.
    """
    folder = Path(folder)
    lines = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    groups = iter(values.items())
    rows = []
    for line in lines:
        label = f"{shown(folder)}/spec/table.md row '{line['Row']}'"

        # Keep a row without values
        if not line["Worst"]:
            rows.append(Row("", line["Row"], line["Limit"], line["Unit"], None, line["Status"], ()))
            continue

        # Take the next row of values
        name, found = next(groups, (None, None))
        if name is None:
            raise DatasheetError(f"{label} has a worst value, and values.csv has no more rows")
        units = {value.unit for value in found}
        if units != {line["Unit"]}:
            raise DatasheetError(f"{label} is in '{line['Unit']}', values.csv gives {name} in {', '.join(units)}")
        worst = [value for value in found if value.where == line["Where"]]
        if len(worst) != 1 or f"{worst[0].value:.5g}" != line["Worst"]:
            raise DatasheetError(f"{label} gives {line['Worst']} at {line['Where']}, "
                                 f"which values.csv does not give for {name}")
        rows.append(Row(name, line["Row"], line["Limit"], line["Unit"], worst[0], line["Status"], tuple(found)))
    left = [name for name, _ in groups]
    if left:
        raise DatasheetError(f"{shown(folder)}/spec/values.csv has rows that table.md lacks: {', '.join(left)}")
    return rows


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


@dataclass(frozen=True)
class Extraction:
    path: Path
    devices: int
    wiring: int


def read_extraction(folder, cell="pole1"):
    """Find how a section was simulated from the run's netlists/ folder.

    Returns the extraction, or None when the run simulated its schematic.
    """
    folder = Path(folder)
    extracted = folder / f"{cell}.spice"
    schematic = folder / f"{cell}.schematic.spice"
    if schematic.is_file() and not extracted.is_file():
        return None
    if not extracted.is_file():
        raise DatasheetError(f"{shown(folder)} holds no netlist of {cell}")
    if schematic.is_file():
        raise DatasheetError(f"{shown(folder)} holds both an extracted and a schematic {cell}")
    lines = extracted.read_text().splitlines()
    if not lines or "extracted" not in lines[0].lower():
        raise DatasheetError(f"{shown(extracted)} does not say that it is extracted")
    devices = sum(1 for line in lines if line[:1].upper() == "X")
    wiring = sum(1 for line in lines if line[:1].upper() == "C")
    return Extraction(extracted, devices, wiring)


def read_extractions(folder):
    """Find how each section was simulated, by section number."""
    return {section: read_extraction(folder, f"pole{section}") for section in SECTIONS}


def extracted_view(sections):
    """Name a view by the sections that it took from their layouts."""
    names = [str(section) for section in sections]
    if not names:
        return "schematic"
    if len(names) == 1:
        return f"section {names[0]} extracted"
    return f"sections {', '.join(names[:-1])} and {names[-1]} extracted"


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing, so {shown(folder)} is no signoff run")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)} does not parse: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict) or "verdict" not in data:
        raise DatasheetError(f"{shown(path)} gives no verdict or no figures")
    return data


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


# Results

@dataclass(frozen=True)
class Run:
    """A signoff run folder of the filter's configuration."""

    folder: Path
    corners: tuple
    rows: tuple
    extractions: dict

    def run_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)

    def log(self, bench, where, deck=False):
        return self.run_folder(bench, where) / (DECK_LOG if deck else COMMAND_LOG)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{shown(self.folder)}/spec/values.csv has no row {name}")

    def view(self, bench):
        """Say how the runs of a bench simulated the sections, from the cells that signoff handed them.

        signoff's own table says "on the schematic" whenever a cell of the
        bench has no layout, so its status cannot tell. A run whose cells hold
        no poleN takes it from spice/poleN.sp, as the benches add each level
        that the cells lack.
        """
        folders = sorted(path for path in (self.folder / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            raise DatasheetError(f"{shown(self.folder)}/spec/{bench} holds no run")
        views = set()
        for folder in folders:
            path = folder / "cells.spice"
            if not path.is_file():
                raise DatasheetError(f"{shown(path)} is missing")
            text = path.read_text()
            found = [section for section in SECTIONS
                     if re.search(rf"^\.subckt\s+pole{section}\s", text, re.MULTILINE | re.IGNORECASE)
                     and re.search(rf"^\*.*\bpole{section}\b.*\bextracted\b", text, re.MULTILINE | re.IGNORECASE)]
            views.add(extracted_view(found))
        return " and ".join(sorted(views))


def open_run(folder, corners):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)} is missing")
    return Run(folder, tuple(corners), tuple(read_rows(folder)), read_extractions(folder / "netlists"))


def corner_cells(row, corners):
    """Return the row's value under each corner, signoff's worst in bold."""
    names = [corner.name for corner in corners]
    strange = [value.where for value in row.values if value.where not in names]
    if strange:
        raise DatasheetError(f"row {row.name} has values at {', '.join(strange)}, which are no sign-off corners")
    if row.worst is None:
        return [ABSENT] * len(names)
    found = {value.where: value.value for value in row.values}
    cells = []
    for name in names:
        if name not in found:
            cells.append(UNNAMED)
        elif name == row.worst.where:
            cells.append(f"**{quantity(found[name], row.unit)}**")
        else:
            cells.append(quantity(found[name], row.unit))
    return cells


def sample_line(row):
    """Return one mismatch row, with signoff's worst sample and the median over the samples."""
    count = len(row.values)
    where = SAMPLE.fullmatch(row.worst.where)
    median = float(np.median([value.value for value in row.values]))
    return [row.name, row.about, row.limit_text(), quantity(row.worst.value, row.unit),
            f"{where.group(1)}, sample {where.group(2)} of {count}", quantity(median, row.unit), row.status]


def results_tables(rows, corners, sheet):
    """Return the table of the corner rows and the table of the mismatch rows, or None without any."""
    by_corner, by_sample = [], []
    for row in rows:
        if row.worst is None:
            sheet.note(f"row '{row.about}' has no value in this run, signoff says {row.status}")
        if row.samples:
            by_sample.append(sample_line(row))
            continue
        cells = sheet.attempt(lambda row=row: corner_cells(row, corners), [ABSENT] * len(corners))
        by_corner.append([row.name or UNNAMED, row.about, row.limit_text()] + cells + [row.status])
    header = ["Row", "Figure", "Limit"] + [corner.name for corner in corners] + ["Status"]
    if not by_sample:
        return table(header, by_corner), None
    samples = table(["Row", "Figure", "Limit", "Worst", "Where", "Median", "Status"], by_sample)
    return table(header, by_corner), samples


def view_table(run, sheet):
    """Tabulate how each bench of the run simulated the sections."""
    benches = sorted(path.name for path in (run.folder / "spec").glob("*") if path.is_dir())
    return table(["Bench", "Sections"], [[bench, sheet.attempt(lambda bench=bench: run.view(bench), ABSENT)]
                                          for bench in benches])


def trim_table(run, sheet):
    """Tabulate the search's code, the tuning loop's code and the untrimmed centre errors at each corner."""
    looped = (run.folder / "spec" / LOOP_BENCH).is_dir()
    lines = []
    for corner in run.corners:

        # Read the response bench's search
        def search(corner=corner):
            path = run.log("response", corner.name)
            printed = read_printed(path, RESPONSE_NAMES)
            untrimmed = pair([printed[f"untrimmed_fc_err_{mode}_pct"] for mode in MODES], "%")
            return [whole(printed["trim_code"], f"{shown(path)} trim_code"), untrimmed]
        code, untrimmed = sheet.attempt(search, [ABSENT, ""])

        # Read the tuning loop's code
        def loop(corner=corner):
            path = run.log(LOOP_BENCH, corner.name)
            return whole(read_printed(path, ("code",))["code"], f"{shown(path)} code")
        tuned = sheet.attempt(loop, ABSENT) if looped else ABSENT
        lines.append([corner.name, code, tuned, untrimmed])
    return table(["Corner", "Search code", "Loop code", "Error at code 3, 1 MHz / 2 MHz"], lines)


def supply_table(run, sheet):
    """Tabulate the settled current after a start from rest at each corner."""
    lines = []
    for corner in run.corners:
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
        if not np.isfinite(value) or value < 0:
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
    view = run.view("model")

    # Give the agreement with signoff's limit
    rows = [row for row in run.rows if row.name == "model_agreement"]
    limit = f", and signoff's row model_agreement allows {rows[0].limit_text()}" if rows else ""
    agreement = f"{quantity(printed['agreement_2m_db'], 'dB')} from the transistors'{limit}"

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
    lines = [[f"{RESISTOR_NAMES[kind]}, {model.DESIGN_OHMS[kind] / 1e3:g} kΩ", f"{sigma:.3f} %"]
             for kind, sigma in sigmas["resistors"].items()]
    lines += [[name, f"{sigmas[key]:.3f} %"] for key, name in OTHER_SIGMA_NAMES.items()]
    sigma_table = table(["Element", "Sigma"], lines)

    # Give the yield over the draws
    draws = whole(printed["yield_draws"], f"{shown(path)} yield_draws")
    yields = table(["Mode", "Yield", "Lowest image rejection", "Median image rejection"],
                   [[MODE_NAMES[mode], quantity(printed[f"yield_{mode}_pct"], "%", signed=False),
                     quantity(printed[f"yield_min_{mode}_db"], "dB"),
                     quantity(printed[f"yield_median_{mode}_db"], "dB")] for mode in MODES])
    code = whole(printed["trim_code"], f"{shown(path)} trim_code")
    return ModelPart(path, code, comparison, agreement, sigma_table, draws, yields)


# Plots

def tt_response(run):
    """Return the four transfer functions of each mode at tt, from the sweeps that the response bench measured."""
    folder = run.run_folder("response", TYPICAL)
    path = folder / COMMAND_LOG
    code = whole(read_printed(path, ("trim_code",))["trim_code"], f"{shown(path)} trim_code")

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

    # Read each pair of sweeps
    responses = {}
    for mode, (parent, stem) in stems.items():
        try:
            responses[mode] = sweep.read_response(parent, stem)
        except (sweep.BenchError, rawfile.RawFileError, measure.MeasurementError) as error:
            raise DatasheetError(f"{shown(parent)}/{stem}: {error}") from error
    return responses


def tt_noise(run):
    """Return the frequency and the input-referred density of the noise bench at tt."""
    folder = run.run_folder("noise", TYPICAL)
    try:
        noise = sweep.read_noise(folder / "noise")
        return noise.freq, noise.referred()
    except (sweep.BenchError, rawfile.RawFileError, measure.MeasurementError) as error:
        raise DatasheetError(f"{shown(folder)}/noise: {error}") from error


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


# Drawn sections

@dataclass(frozen=True)
class Section:
    """What a section's signoff run gives: its size, checks and rows."""

    number: int
    folder: Path
    verdict: str
    width: float
    height: float
    area: float
    share: float
    area_row: Row
    area_item: str
    checks: dict
    shared: bool
    rows: str
    pending: tuple

    @property
    def cell(self):
        return f"pole{self.number}"


@dataclass(frozen=True)
class DeviceArea:
    """The device areas that layout/pole.py measured on a section's GDS."""

    path: Path
    mim: float
    active: float
    poly_resistor: float
    box: float
    fraction: float


def figure(data, name, folder):
    value = data["figures"].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise DatasheetError(f"{shown(folder)}/report.json gives no number for the figure {name}")
    return float(value)


def read_checks(data, folder, names):
    """Return each named check of a report as a dict with its status and its items, or fail."""
    checks = data.get("checks")
    found = {}
    for name in names:
        check = checks.get(name) if isinstance(checks, dict) else None
        items = check.get("items") if isinstance(check, dict) else None
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) or not items \
                or not isinstance(items, list):
            raise DatasheetError(f"{shown(folder)}/report.json holds no {name} check")
        for item in items:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str)
                                                     for key in ("name", "status", "text")):
                raise DatasheetError(f"{shown(folder)}/report.json gives its {name} check an item "
                                     f"without a name, a status or a text")
        found[name] = check
    return found


def spec_item(items, row, folder):
    """Give a binding row's item in the spec check, with 'pending' where the run's signoff/pending holds it open."""
    if row.stretch:
        return "none, a stretch row"
    if not row.name:
        return ABSENT
    item = items.get(row.name)
    if item is None:
        raise DatasheetError(f"{shown(folder)}/report.json has no spec item for the row {row.name}")
    return item["status"] + ", pending" * ("pending" in item)


def read_section(folder, number, corners, run_extraction, sheet):
    """Read a drawn section's size, checks and rows from its signoff run."""
    folder = Path(folder)
    cell = f"pole{number}"
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)} is missing")
    data = read_report(folder)

    # Take the size from signoff's figures
    area = figure(data, AREA_FIGURE.format(cell=cell), folder)
    width, height = (figure(data, f"spec.{name.format(cell=cell)}", folder) for name in SIZE_ROWS)

    # Read each check's verdict
    checks = read_checks(data, folder, [*SECTION_CHECKS, "spec"])
    results = {name: (check["status"], "; ".join(item["text"] for item in check["items"]))
               for name, check in checks.items() if name in SECTION_CHECKS}
    items = {item["name"]: item for item in checks["spec"]["items"]}

    # Check that both runs simulated the same extraction
    extraction = read_extraction(folder / "netlists", cell)
    if extraction is None:
        raise DatasheetError(f"{shown(folder)}/netlists holds no extracted {cell}")
    if run_extraction is not None and extraction.path.read_bytes() != run_extraction.path.read_bytes():
        raise DatasheetError(f"{shown(extraction.path)} differs from {shown(run_extraction.path)}")

    # Set the area row apart from the rows at the corners
    rows = read_rows(folder)
    sizes = {name.format(cell=cell) for name in SIZE_ROWS}
    area_rows = [row for row in rows if row.name == AREA_ROW.format(cell=cell)]
    if len(area_rows) != 1:
        raise DatasheetError(f"{shown(folder)}/spec/table.md has no row {AREA_ROW.format(cell=cell)}")
    area_row = area_rows[0]
    share = area_row.upper_limit()
    missing = sizes - {row.name for row in rows}
    if missing:
        raise DatasheetError(f"{shown(folder)}/spec/table.md has no row {', '.join(sorted(missing))}")

    # Tabulate the rows at the corners with their spec items
    lines = []
    for row in rows:
        if row.name in sizes or row is area_row:
            continue
        if row.samples:
            raise DatasheetError(f"{shown(folder)} has mismatch rows, which the section's part does not give")
        if row.worst is None:
            sheet.note(f"{shown(folder)} row '{row.about}' has no value, signoff says {row.status}")
        cells = sheet.attempt(lambda row=row: corner_cells(row, corners), [ABSENT] * len(corners))
        lines.append([row.name or UNNAMED, row.about, row.limit_text()] + cells
                     + [row.status, spec_item(items, row, folder)])
    if not lines:
        raise DatasheetError(f"{shown(folder)}/spec/table.md has no row at the corners")
    header = ["Row", "Figure", "Limit"] + [corner.name for corner in corners] + ["Status", "Spec item"]

    # Keep the reasons of the pending items
    pending = tuple((row.name, items[row.name]["pending"]) for row in rows
                    if "pending" in items.get(row.name, {}))
    return Section(number, folder, data["verdict"], width, height, area, share, area_row,
                   spec_item(items, area_row, folder), results, run_extraction is not None, table(header, lines),
                   pending)


def read_areas(path, cell):
    """Read the device areas that layout/pole.py wrote beside a section's GDS.

    The file holds a title line that names the cell, then one 'name = number'
    line for each of AREA_NAMES. Any other line, a repeated name or a missing
    one fails.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing: make layout writes it beside {cell}.gds")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("#") or not re.search(rf"\b{cell}\b", lines[0]):
        raise DatasheetError(f"{shown(path)} does not start with a title line that names {cell}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER.pattern})\s*", line)
        if match is None:
            raise DatasheetError(f"{shown(path)} line {number}: '{line.strip()}' is no 'name = number' line")
        name = match.group(1)
        if name not in AREA_NAMES:
            raise DatasheetError(f"{shown(path)} line {number}: {name} is none of {', '.join(AREA_NAMES)}")
        if name in found:
            raise DatasheetError(f"{shown(path)} line {number}: {name} is given a second time")
        found[name] = float(match.group(2))
    missing = [name for name in AREA_NAMES if name not in found]
    if missing:
        raise DatasheetError(f"{shown(path)} gives no {', '.join(missing)}")
    return DeviceArea(path, *(found[name] for name in AREA_NAMES))


def read_device_area(gds_folder, number, section_folder):
    """Read a section's device areas, and fail unless the GDS beside them is the layout that its run judged."""
    cell = f"pole{number}"
    gds = Path(gds_folder) / f"{cell}.gds"
    areas = read_areas(gds.with_suffix(".areas"), cell)

    # Compare the GDS with the run's input
    # KLayout stamps the time into every GDS it writes, so a redraw from the same
    # sources fails here too until the section is signed off again.
    inputs = read_report(section_folder).get("inputs")
    judged = [digest for name, digest in inputs.items() if Path(name).name == gds.name] \
        if isinstance(inputs, dict) else []
    if len(judged) != 1:
        raise DatasheetError(f"{shown(section_folder)}/report.json lists no layout {gds.name} among its inputs")
    if not gds.is_file():
        raise DatasheetError(f"{shown(gds)} is missing, so {shown(areas.path)} cannot be matched to a layout")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != judged[0]:
        raise DatasheetError(f"{shown(gds)} is not the layout that {shown(section_folder)} judged: draw and sign "
                             f"off the section again, or name the run's own GDS folder with --gds")
    return areas


# Document

class Sheet:
    """Collects what could not be read, so that every problem is reported at once."""

    def __init__(self):
        self.missing = []

    def note(self, text):
        if text not in self.missing:
            self.missing.append(text)
            report(f"  missing: {text}")

    def attempt(self, build, fallback):
        """Return build(), or else note the problem and return the fallback."""
        try:
            return build()
        except DatasheetError as error:
            self.note(str(error))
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


def corner_table(corners):
    return table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                 [[corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} °C", corner.passives]
                  for corner in corners])


@dataclass
class Content:
    run: Run
    verdict: str
    views: dict
    ports: list
    results: str
    samples: str | None
    bench_views: str
    trims: str
    supplies: str
    model: ModelPart | None
    plots: dict
    sections: dict
    section_folders: dict
    devices: dict
    gds_folder: Path
    missing: list
    pictures: tuple = ()
    source: str = ""


def build(run_folder, section_folders, doc_folder, gds_folder=DEFAULT_GDS):
    """Return the datasheet's text, its plots and the list of what was missing.

    section_folders gives the signoff run of each section by its number.
    """
    sheet = Sheet()
    corners = read_corners(CONFIG)
    ports = check_ports()

    # Read the filter's run
    report(f"reading {shown(run_folder)}")
    run = open_run(run_folder, corners)
    verdict = sheet.attempt(lambda: read_report(run.folder)["verdict"], "unknown")
    sheet.attempt(lambda: check_inputs(run.folder), None)
    for folder in section_folders.values():
        sheet.attempt(lambda folder=folder: check_inputs(folder), None)
    views = {name: sheet.attempt(lambda bench=bench: run.view(bench), "view unknown")
             for name, bench in (("trim", "response"), ("supply", "startup"), ("noise", "noise"))}

    # Build the tables
    report("building the tables")
    results, samples = results_tables(run.rows, corners, sheet)
    bench_views = view_table(run, sheet)
    trims = trim_table(run, sheet)
    supplies = supply_table(run, sheet)
    model_figures = sheet.attempt(lambda: model_part(run), None)

    # Draw the plots
    report("drawing the plots")
    plots = {}
    responses = sheet.attempt(lambda: tt_response(run), None)
    limit = sheet.attempt(lambda: run.row("image_rejection_1m").lower_limit(), None)
    if responses is not None and limit is not None:
        plots[PLOTS["gain"]] = gain_plot(responses, plot_source(run, views["trim"]))
        plots[PLOTS["rejection"]] = rejection_plot(responses, limit, plot_source(run, views["trim"]))
    noise = sheet.attempt(lambda: tt_noise(run), None)
    if noise is not None:
        plots[PLOTS["noise"]] = noise_plot(*noise, plot_source(run, views["noise"]))

    # Read the drawn sections
    sections, devices, pictures = {}, {}, []
    for number, folder in section_folders.items():
        report(f"reading {shown(folder)} and {shown(Path(gds_folder) / f'pole{number}.areas')}")
        def section(number=number, folder=folder):
            return read_section(folder, number, read_corners(SECTION_CONFIGS[number]), run.extractions[number],
                                sheet)
        sections[number] = sheet.attempt(section, None)
        devices[number] = sheet.attempt(lambda number=number, folder=folder:
                                        read_device_area(gds_folder, number, folder), None)
        picture = Path(doc_folder) / LAYOUT_PICTURES[number]
        if picture.is_file():
            pictures.append(number)
        else:
            sheet.note(f"{shown(picture)} is missing: run make layout-plot")

    content = Content(run=run, verdict=verdict, views=views, ports=ports, results=results, samples=samples,
                      bench_views=bench_views, trims=trims, supplies=supplies, model=model_figures, plots=plots,
                      sections=sections, section_folders={number: Path(folder)
                                                          for number, folder in section_folders.items()},
                      devices=devices, gds_folder=Path(gds_folder), missing=sheet.missing,
                      pictures=tuple(pictures), source=source_revision())
    return document(content), plots, sheet.missing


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
    source_text = (f". It was generated in the tree of {content.source}, whose source files match the inputs "
                   f"that every run records") if content.source else ""
    parts = [f"""# licpoly datasheet

This datasheet is generated by `make datasheet` (`licpoly/datasheet.py`) from the `signoff run` of `signoff/licpoly.toml` in `{shown(run.folder)}`, whose verdict was {content.verdict}, and {section_runs(content)}{source_text}. To change it, edit the generator and run it again.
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

{corner_table(run.corners)}

## Operation

| mode | IF | -3 dB bandwidth | Data rate |
|---|---|---|---|
| low | 1 MHz | 1 MHz | 1 Mb/s |
| high | 2 MHz | 2 MHz | 2 Mb/s |

The mode and trim pins drive the bank switches and the OTA halves directly. Set them before you use the outputs and then hold them, because no bench switches them while the filter runs.

The trim word trim2 to trim0, LSB first, selects one of eight capacitor codes. Each step raises every integrating capacitance by about 7 %, which lowers the centre frequency, and code 3 is nominal. You choose the code for each die at 27 °C and 1.2 V, as the one that minimises the larger centre-frequency error of the two modes, and hold it over supply and temperature. The response bench chooses it in this way, with the trim search of `licpoly/trim.py`, for each process corner. The table gives the code that the search chooses at each sign-off corner, the code that the tuning loop's bench `{LOOP_BENCH}` ends on where the run holds that bench, and the centre error that the nominal code would leave at the corner itself ({views["trim"]}). The error after trim is in the rows centre_frequency_1m and centre_frequency_2m of the results.

{content.trims}
""")

    # Give the results
    extracted = {section: found for section, found in run.extractions.items() if found is not None}
    schematic = [section for section in SECTIONS if section not in extracted]
    if not extracted:
        netlist = "The run simulated every section from its schematic."
    else:
        listed = "; ".join(f"`{shown(found.path)}`, with {found.devices} devices and {found.wiring} wiring capacitors"
                           for found in extracted.values())
        netlist = (f"Where a section is extracted, the whole filter runs on transistors with that section taken from "
                   f"its layout. The run extracted {listed}.")
        if schematic:
            names = extracted_view(schematic).replace(" extracted", "").capitalize()
            netlist += f" {names} ran as {'a schematic' if len(schematic) == 1 else 'schematics'}."
        netlist += (" The wiring between the sections is the estimate in `spice/licpoly.sp`, and the bias blocks "
                    "are schematics.")
    parts.append(f"""
## Results

The table gives each line of signoff's own table `spec/table.md` with the row's values from `spec/values.csv`, one column for each sign-off corner. signoff ranks the values, and the one that it gives as the row's worst is in bold. The status is signoff's, word for word. A dash stands under a corner that the row does not name, because the row holds at tt alone, and "{ABSENT}" under every corner of a row that has no value in the run. A stretch row gates nothing.

signoff's status says "on the schematic" for every row of this configuration, because ota, capbank, bias and modebias have no layout of their own. The cells that signoff handed each bench show how it took the sections. {netlist}

{content.bench_views}

{content.results}
""")

    # Give the mismatch samples
    if content.samples is not None:
        parts.append(f"""
### Mismatch samples

The mismatch rows repeat the response bench at tt on fixed-seed mismatch samples, on transistors. The table gives the sample that signoff ranks worst, which has the lowest image rejection, and the median over the samples.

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
The response bench's sweeps at tt give the gain at outI for a quadrature input at +IF and at -IF, and the image rejection at each frequency, the lower of outI and outQ ({views["trim"]}).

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
    parts.append(sections_text(content))
    return "".join(parts)


def listing(names):
    """Join names as 'a', 'a and b' or 'a, b and c'."""
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def section_runs(content):
    """Name the sections' runs and their verdicts for the datasheet's opening."""
    numbers = list(content.section_folders)
    configs = listing(f"`{shown(SECTION_CONFIGS[number])}`" for number in numbers)
    folders = listing(f"`{shown(folder)}`" for folder in content.section_folders.values())
    verdicts = listing(content.sections[number].verdict if content.sections.get(number) else "unknown"
                       for number in numbers)
    return f"the runs of {configs} in {folders}, whose verdicts were {verdicts}"


def sections_text(content):
    """Write the part on the drawn sections: their sizes, device areas, checks and rows."""
    sections, devices = content.sections, content.devices
    numbers = list(content.section_folders)
    cells = [f"pole{number}" for number in numbers]
    parts = [f"""
## Drawn sections

Each complex-pole section is a cell of its own (`poleN` in `spice/poleN.sp`), drawn by `layout/pole.py` with the I half left of a vertical axis and the Q half its mirror image. [The layout guide](layout.md) describes the drawing. Each section is signed off on its own by `signoff/poleN.toml`, which runs DRC, LVS and extraction on its layout and the section bench on the extracted netlist.

The table gives each run's verdict and the cell's size from the run's `report.json`. LVS records the area as the figure poleN.area_um2, and the stretch rows poleN_width and poleN_height record the width and height of the layout's bounding box and gate nothing. The row poleN_area holds the area to the section's share of the core. In this table and the section tables below, the status is the one in the run's `spec/table.md`, word for word, and the spec item is the row's item in the spec check of the run's `report.json`, marked pending where the run's `signoff/pending` holds it open. A run whose verdict is OPEN failed only in items that `signoff/pending` holds open.

"""]

    # Tabulate the sizes
    lines = []
    for number in numbers:
        section = sections.get(number)
        if section is None:
            lines.append([str(number), f"`{shown(content.section_folders[number])}`"] + [ABSENT] * 6)
            continue
        row = section.area_row
        lines.append([str(number), f"`{shown(section.folder)}`", section.verdict,
                      f"{quantity(section.width, 'um')} × {quantity(section.height, 'um')}",
                      quantity(section.area, "um2"), row.limit_text(), row.status, section.area_item])
    parts.append(table(["Section", "Run", "Verdict", "Width × height", "Area", "Limit of poleN_area", "Status",
                        "Spec item"], lines) + "\n")

    # Sum the areas against the core
    read = [sections[number] for number in numbers if sections.get(number) is not None]
    if len(read) == len(SECTIONS):
        total = sum(section.area for section in read)
        core = sum(section.share for section in read)
        parts.append(f"\nTogether the three cells take {total / 1e6:.4f} mm² by LVS's figures, against the "
                     f"{core / 1e6:.4f} mm² core that the limits of the rows "
                     f"{listing(AREA_ROW.format(cell=cell) for cell in cells)} share out.\n")
    else:
        parts.append("\nThe total area needs the runs of all three sections.\n")

    # Tabulate the device areas
    lines = []
    for number in numbers:
        found = devices.get(number)
        if found is None:
            lines.append([str(number), f"`{shown(Path(content.gds_folder) / f'pole{number}.areas')}`"]
                         + [ABSENT] * 4)
            continue
        lines.append([str(number), f"`{shown(found.path)}`", quantity(found.mim, "um2"),
                      quantity(found.active, "um2"), quantity(found.poly_resistor, "um2"),
                      f"{100 * found.fraction:.1f} %"])
    parts.append(f"""
The device areas come from the file `poleN.areas` that `layout/pole.py` writes beside each GDS. They are the drawing script's own measure and no signoff figure: the MIM, Activ and PolyRes shapes, each merged over the whole cell so that a plate or a diffusion counts once. The fraction is their sum over the bounding box that the script measures. The generator reads a file only when the GDS beside it has the hash that the section's run records for its layout in `report.json`.

{table(["Section", "File", "MIM", "Active", "Poly resistor", "Fraction of the box"], lines)}
""")

    # Give each section's checks and rows
    for number in numbers:
        parts.append(section_text(number, sections.get(number), content.section_folders[number],
                                  number in content.pictures))
    return "".join(parts)


def section_text(number, section, folder, picture):
    heading = f"\n### Section {number}\n\n"
    image = f"![Section {number} layout]({LAYOUT_PICTURES[number]})\n\n" if picture else ""
    if section is None:
        return heading + image + f"The run in `{shown(folder)}` could not be read, and the draft says why.\n"
    checks = table(["Check", "Result"], [[SECTION_CHECKS[name], f"{status}, {text}"]
                                         for name, (status, text) in section.checks.items()])
    if section.shared:
        shared = " The filter's run simulates the same extracted netlist."
    else:
        shared = f" The filter's run simulated {section.cell} from its schematic."
    pending = "".join(f"\nThe run's `signoff/pending` holds the row {name} open, with the reason \"{reason}\".\n"
                      for name, reason in section.pending)
    return heading + f"""`{shown(SECTION_CONFIGS[number])}` ran in `{shown(section.folder)}`.{shared}

{image}{checks}

The section bench simulates the extracted section alone, trimmed, in the surroundings that it has in the filter:

{section.rows}
{pending}"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the last sign-off runs")
    parser.add_argument("--tree", type=Path,
                        help="project tree whose build/signoff runs and build/gds files to read, such as a clean "
                             "clone's (default: this tree)")
    parser.add_argument("--run", type=Path, help="signoff run of signoff/licpoly.toml")
    for number in SECTIONS:
        parser.add_argument(f"--pole{number}", type=Path,
                            help=f"signoff run of {shown(SECTION_CONFIGS[number])}")
    parser.add_argument("--gds", type=Path, help="folder of the sections' GDS and .areas files")
    parser.add_argument("--doc", type=Path, default=DEFAULT_DOC, help="folder for the datasheet and its plots")
    parser.add_argument("--draft", action="store_true",
                        help="write what the runs hold, mark the rest, and still exit with status 1")
    arguments = parser.parse_args(argv)

    # Take each folder from its option, the tree or the default
    def chosen(given, under, default):
        if given is not None:
            return given
        return arguments.tree / under if arguments.tree is not None else default
    run = chosen(arguments.run, "build/signoff/licpoly", DEFAULT_RUN)
    section_folders = {number: chosen(getattr(arguments, f"pole{number}"), f"build/signoff/pole{number}",
                                      DEFAULT_SECTIONS[number]) for number in SECTIONS}
    gds = chosen(arguments.gds, "build/gds", DEFAULT_GDS)

    # Check that every run is there
    wanted = [(run, CONFIG)] + [(folder, SECTION_CONFIGS[number]) for number, folder in section_folders.items()]
    absent = [(folder, config) for folder, config in wanted if not folder.is_dir()]
    if absent:
        print("datasheet failed, it needs these sign-off runs:", file=sys.stderr)
        for folder, config in absent:
            print(f"  {shown(folder)} is missing, the signoff run of {shown(config)}", file=sys.stderr)
        print("make signoff writes them, or --tree, --run and --pole1 to --pole3 name other runs", file=sys.stderr)
        return 1

    # Build everything before writing anything
    try:
        text, plots, missing = build(run, section_folders, arguments.doc, gds)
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
