"""ngspice batch runner"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SimulationError(Exception):
    """An ngspice run that failed, printed an error or left an output missing."""


# Log lines that mark a failed run. ngspice 45 exits 0 after most of them in
# batch mode, so the log must be scanned.
ERROR_PATTERNS = (
    re.compile(r"Error"),
    re.compile(r"ERROR"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"doAnalyses", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\S*\s.*\bfailed!?\s*$", re.IGNORECASE),
    re.compile(r"=\s*failed\s*$", re.IGNORECASE),
)

TEMP_TOLERANCE = 0.01
VDD_TOLERANCE = 1e-3


def error_lines(log_text):
    """Return the log lines that show an ngspice error."""
    return [line.strip() for line in log_text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def run(deck, folder, outputs=(), timeout=None):
    """Run `ngspice -b deck` in folder and return its log text.

    outputs names the files (relative to folder) that the deck must write.
    The log is also kept in folder as the deck's name with suffix .log.
    """
    folder = Path(folder)
    deck = Path(deck)
    deck_path = deck if deck.is_absolute() else folder / deck
    if not deck_path.is_file():
        raise SimulationError(f"deck {deck_path} does not exist")

    # Remove old outputs so that a stale file can never pass for a new one
    output_paths = [folder / name for name in outputs]
    for path in output_paths:
        if path.exists():
            path.unlink()

    # Keep the caller's environment, which carries PDK and SPICE_USERINIT_DIR
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"

    # Run the simulator
    command = ["ngspice", "-b", str(deck)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, timeout=timeout,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran longer than {timeout} s") from error
    log_text = result.stdout.decode("utf-8", errors="replace")
    log_path = folder / (deck.name + ".log")
    log_path.write_text(log_text)

    # Check the exit code and the log
    if result.returncode != 0:
        raise SimulationError(
            f"{deck}: ngspice exited with {result.returncode}, see {log_path}\n{_tail(log_text)}"
        )
    errors = error_lines(log_text)
    if errors:
        raise SimulationError(f"{deck}: ngspice reported errors, see {log_path}\n" + "\n".join(errors[:20]))

    # Check the outputs
    for path in output_paths:
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck}: output {path} is missing or empty, see {log_path}")
    return log_text


def _tail(log_text, count=20):
    return "\n".join(log_text.splitlines()[-count:])


# Header rewrite

TEMP_LINE = re.compile(r"^(\s*\.temp\s+)(\S+)(.*)$", re.IGNORECASE)
VDD_PARAMETER = re.compile(r"^(\s*\.param\b.*?\bvdd\s*=\s*)([^\s]+)(.*)$", re.IGNORECASE)


def write_header(source_text, temp, vdd):
    """Return a copy of a sign-off header at another temperature and supply.

    Only the .temp line and the vdd assignment change. Models, the mismatch
    seed and corner parameters are kept so that the copy sees the same draw.
    """
    temp = _finite(temp, "temp")
    vdd = _finite(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")

    lines = source_text.splitlines(keepends=True)
    temp_count = 0
    vdd_count = 0
    for index, line in enumerate(lines):
        body = line.rstrip("\r\n")
        ending = line[len(body):]

        # Replace the temperature
        match = TEMP_LINE.match(body)
        if match:
            lines[index] = f"{match.group(1)}{temp:.6g}{match.group(3)}{ending}"
            temp_count += 1
            continue

        # Replace the supply
        match = VDD_PARAMETER.match(body)
        if match:
            lines[index] = f"{match.group(1)}{vdd:.6g}{match.group(3)}{ending}"
            vdd_count += 1

    if temp_count != 1:
        raise SimulationError(f"header must hold exactly one .temp line, found {temp_count}")
    if vdd_count != 1:
        raise SimulationError(f"header must hold exactly one .param vdd= line, found {vdd_count}")
    return "".join(lines)


RESISTOR_SECTION = re.compile(r"^(\s*\.lib\s+\S*cornerRES\.lib\s+)res_([a-z]+)(_mismatch)?(\s*)$",
                              re.IGNORECASE)
RESISTOR_CORNERS = ("typ", "bcs", "wcs")


def switch_resistor_corner(source_text, corner):
    """Return a copy of a sign-off header with the kit's resistor section at another corner.

    corner is typ, bcs or wcs. A mismatch section stays a mismatch section,
    so a sample keeps its draw.
    """
    if corner not in RESISTOR_CORNERS:
        raise ValueError(f"resistor corner must be one of {', '.join(RESISTOR_CORNERS)}, got {corner!r}")
    lines = source_text.splitlines(keepends=True)
    count = 0
    for index, line in enumerate(lines):
        body = line.rstrip("\r\n")
        match = RESISTOR_SECTION.match(body)
        if match:
            lines[index] = (f"{match.group(1)}res_{corner}{match.group(3) or ''}{match.group(4)}"
                            f"{line[len(body):]}")
            count += 1
    if count != 1:
        raise SimulationError(f"header must hold exactly one cornerRES.lib section, found {count}")
    return "".join(lines)


# Run conditions echoed by every deck

@dataclass(frozen=True)
class Conditions:
    temp: float
    vdd: float


CONDITION_LINE = re.compile(
    r"^\s*(bench_temp|bench_vdd)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
    re.MULTILINE,
)


def read_conditions(log_text):
    """Return the temperature and supply that a deck echoed in its log."""
    found = {"bench_temp": set(), "bench_vdd": set()}
    for match in CONDITION_LINE.finditer(log_text):
        found[match.group(1)].add(float(match.group(2)))

    for name, values in found.items():
        if not values:
            raise SimulationError(f"log has no '{name} = value' line")
        if max(values) - min(values) > 1e-9 * max(1.0, max(abs(value) for value in values)):
            raise SimulationError(f"log reports several values of {name}: {sorted(values)}")
    return Conditions(temp=found["bench_temp"].pop(), vdd=found["bench_vdd"].pop())


def check_conditions(log_text, temp, vdd):
    """Raise SimulationError unless the log shows the expected temperature and supply."""
    temp = _finite(temp, "temp")
    vdd = _finite(vdd, "vdd")
    conditions = read_conditions(log_text)
    if abs(conditions.temp - temp) > TEMP_TOLERANCE:
        raise SimulationError(f"run was at {conditions.temp} C, expected {temp} C")
    if abs(conditions.vdd - vdd) > VDD_TOLERANCE:
        raise SimulationError(f"run was at vdd = {conditions.vdd} V, expected {vdd} V")
    return conditions


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


MISMATCH_SECTION = re.compile(r"^(\s*\.lib\s+\S*(cornerMOSlv|cornerRES|cornerCAP)\.lib\s+)([a-z]+_[a-z]+)(_mismatch)?(\s*)$",
                              re.IGNORECASE)


def switch_to_mismatch(source_text):
    """Return a copy of a sign-off header whose low-voltage MOS, resistor and capacitor sections draw mismatch.

    The seed line stays, so the draw repeats from run to run.
    """
    lines = source_text.splitlines(keepends=True)
    found = set()
    for index, line in enumerate(lines):
        body = line.rstrip("\r\n")
        match = MISMATCH_SECTION.match(body)
        if match:
            lines[index] = f"{match.group(1)}{match.group(3)}_mismatch{match.group(5)}{line[len(body):]}"
            found.add(match.group(2).lower())
    missing = {"cornermoslv", "cornerres", "cornercap"} - found
    if missing:
        raise SimulationError(f"header holds no section of {', '.join(sorted(missing))}")
    if not re.search(r"^\s*\.option\b.*\bseed\s*=", source_text, re.MULTILINE | re.IGNORECASE):
        raise SimulationError("header sets no seed, so its mismatch draw would not repeat")
    return "".join(lines)
