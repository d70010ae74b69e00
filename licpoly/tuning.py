"""Tuning loop runs"""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from licpoly import logic, ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK = "tune_loop.sp"
UPPER_LEVEL = ROOT / "spice" / "tune.sp"
BUFFERS = ("sg13g2_buf_1",)
CLOCK_HZ = 32e6
CLOCK_START_S = 0.4e-6
RESET_RELEASE_S = 0.5e-6
RUN_TIME_S = 13e-6
SEARCH_TIME_S = 8.3e-6
IDLE_DELAY_S = 3e-6
SEARCH_IDLE_DELAY_S = 0.05e-6

# Trim grid of section 1 and the filter's need at tt
# The threshold ratio of the divider is set so that the loop rounds at the
# need that the trim search measured at tt, 2.94 codes of the first 0.157 pF
# step in the 1 MHz mode. With the step widened to 0.165 pF the same
# capacitance, 2.605 pF, is 2.80 codes, and the loop's calibration holds it.
BASE_CAPACITANCE = 2.143e-12
STEP_CAPACITANCE = 0.165e-12
TYPICAL_NEED = 2.80
FIGURES = ("code", "time_us", "active_ua", "idle_analog_na")
FIGURE_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


class LoopError(Exception):
    """A tuning-loop run that cannot give its figures."""


@dataclass(frozen=True)
class LoopRun:
    code: int
    time_us: float
    active_ua: float
    idle_analog_na: float


def standard_cells(names, source=None):
    """Return the transistor netlists of the named kit cells."""
    source = Path(source) if source else logic.kit_file(logic.STDCELL / "spice" / "sg13g2_stdcell.spice")
    text = source.read_text()
    parts = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text,
                          re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if match is None:
            raise LoopError(f"{source} defines no cell {name}")
        parts.append(match.group(0))
    return "\n\n".join(parts) + "\n"


def ideal_transition_hz(code):
    """Return the clock at which an exact loop moves between code - 1 and code.

    The filter's need in capacitance scales with the integration time, so the
    need crosses code - 0.5 at the typical need's clock times the ratio of the
    two capacitances.
    """
    if not 1 <= code <= 7:
        raise LoopError(f"there is no transition below code {code}")
    typical = BASE_CAPACITANCE + TYPICAL_NEED * STEP_CAPACITANCE
    return CLOCK_HZ * typical / (BASE_CAPACITANCE + (code - 0.5) * STEP_CAPACITANCE)


def prepare(folder, header_text, netlist, clock_hz=CLOCK_HZ, run_time=RUN_TIME_S, idle_delay=IDLE_DELAY_S):
    """Lay out a loop run: header, cells, the loop's top, kit buffers, timing and logic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench_header.spice").write_text(header_text)
    shutil.copy(netlist, folder / "bench_cells.spice")
    (folder / "bench_loop.spice").write_text(UPPER_LEVEL.read_text() + "\n" + standard_cells(BUFFERS))

    # Time the run
    # Stretch the run with a slower clock, whose phases last longer
    stop = RESET_RELEASE_S + run_time * max(1.0, CLOCK_HZ / clock_hz)
    lines = ["* timing of this loop run", f".param clock_hz={clock_hz:.9g}",
             f".param clock_start={CLOCK_START_S:.9g} reset_release={RESET_RELEASE_S:.9g}",
             f".param stop_time={stop:.9g}", f".csparam stop_time={stop:.9g}",
             f".csparam idle_delay={idle_delay:.9g}"]
    (folder / "bench_setup.spice").write_text("\n".join(lines) + "\n")
    logic.compile_cosim(folder)
    return folder


def read_figures(log_text):
    """Read the loop's figures from a run's log, and fail on any that is missing or repeated."""
    found = {}
    for match in FIGURE_LINE.finditer(log_text):
        name, value = match.group(1), float(match.group(2))
        if name in FIGURES:
            if name in found:
                raise LoopError(f"the log reports {name} twice")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LoopError("the log reports no " + ", ".join(missing))
    code = found["code"]
    if code != int(code) or not 0 <= code <= 7:
        raise LoopError(f"the code {code} is no 3-bit word")
    if found["time_us"] <= 0:
        raise LoopError(f"done came {found['time_us']} us after the reset's release")
    return LoopRun(code=int(code), time_us=found["time_us"], active_ua=found["active_ua"],
                   idle_analog_na=found["idle_analog_na"])


def run(folder, header_text, netlist, temp, vdd, clock_hz=CLOCK_HZ, run_time=RUN_TIME_S,
        idle_delay=IDLE_DELAY_S):
    """Run the whole loop once and return its figures."""
    prepare(folder, header_text, netlist, clock_hz, run_time, idle_delay)
    shutil.copy(BENCHES / DECK, Path(folder) / DECK)
    log_text = ngspice.run(DECK, folder)
    ngspice.check_conditions(log_text, temp, vdd)
    return read_figures(log_text)
