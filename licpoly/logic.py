"""Tuning loop logic in Icarus and Yosys"""

import json
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tune.sv"
BENCH = ROOT / "rtl" / "tune_tb.sv"
COSIM = ROOT / "rtl" / "tune_cosim.sv"
TOP = "tune"

STDCELL = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
CELL_MODEL = STDCELL / "verilog" / "sg13g2_stdcell.v"
PRIMITIVES = STDCELL / "verilog" / "sg13g2_udp.v"
SLOW_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"

# Icarus parses the cell model's specify blocks and ignores these timing paths
IGNORED_TIMING = "sorry: ifnone with an edge-sensitive path is not supported"

FAILURES_LINE = re.compile(r"^failures = (\d+)$")

# Cells that the stock flow's ihp-sg13g2 platform keeps out of mapping (DONT_USE_CELLS)
# The clock gate is among them, so synthesis keeps only the instances in the RTL.
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
TIE_HIGH = ("sg13g2_tiehi", "L_HI")
TIE_LOW = ("sg13g2_tielo", "L_LO")

POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}


class LogicError(Exception):
    """A logic run or a Liberty file that cannot give its result."""


def run_tool(command, folder):
    """Run a tool in folder and return its result, with its output captured."""
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None


def kit_file(relative):
    """Return a file of the kit under $PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise LogicError(f"the kit has no file {path}")
    return path


# Icarus bench


def compile_verilog(folder, top, sources, program_name):
    """Compile sources with the kit's cell model into folder/program_name, rooted at top."""
    folder = Path(folder)
    program = folder / program_name
    if program.exists():
        program.unlink()

    # Root the design at top, because every cell of the kit's model is a root otherwise
    # d_cosim under Icarus then takes a kit cell for the design and only warns.
    model = kit_file(CELL_MODEL)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, sources),
               str(model), str(kit_file(PRIMITIVES))]
    result = run_tool(command, folder)

    # Print every message but the cell model's ignored timing paths
    ignored = 0
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith(str(model)) and IGNORED_TIMING in line:
            ignored += 1
        else:
            print(f"  iverilog: {line}", flush=True)
    print(f"  iverilog: {ignored} timing paths of the kit's cell model ignored", flush=True)

    if result.returncode != 0 or not program.is_file():
        raise LogicError(f"iverilog failed with exit code {result.returncode}")
    return program


def compile_bench(folder):
    """Compile the logic bench in folder and return its vvp program."""
    return compile_verilog(folder, "tune_tb", (RTL, BENCH), "tune_tb.vvp")


def compile_cosim(folder):
    """Compile the d_cosim wrapper in folder and return its vvp program."""
    return compile_verilog(folder, "tune_cosim", (COSIM, RTL), "tune_cosim.vvp")


def failures_from_lines(lines):
    """Return N from the one line 'failures = N' among lines."""
    counts = []
    for line in lines:
        text = line.strip()
        if not text.startswith("failures"):
            continue
        match = FAILURES_LINE.match(text)
        if not match:
            raise LogicError(f"unparsed result line {text!r}")
        counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise LogicError(f"expected one 'failures = N' line, found {len(counts)}")
    return counts[0]


def run_bench(program, folder):
    """Run the compiled bench with vvp, print its progress and return its failure count."""
    folder = Path(folder)
    log_path = folder / "tune_tb.log"
    lines = []
    try:
        process = subprocess.Popen(["vvp", "-n", str(program)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise LogicError("vvp is not on PATH") from None
    with open(log_path, "w") as log, process:
        for line in process.stdout:
            log.write(line)
            lines.append(line)

            # Hold the result back until the run has ended cleanly
            if not line.startswith("failures"):
                print(line, end="", flush=True)
    if process.returncode != 0:
        raise LogicError(f"vvp failed with exit code {process.returncode}, log in {log_path}")
    return failures_from_lines(lines)


# Liberty leakage


@dataclass(frozen=True)
class Leakage:
    voltage: float
    power_unit: float
    cells: dict

    def cell_watts(self, name):
        """Return one cell's cell_leakage_power in watts."""
        if name not in self.cells:
            raise LogicError(f"the Liberty has no cell {name}")
        value = self.cells[name]
        if value is None:
            raise LogicError(f"cell {name} has no cell_leakage_power")
        return value * self.power_unit


LIBERTY_TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<group>\w+)\s*\((?P<arguments>[^(){};]*)\)\s*\{
    | (?P<close>\})
    | (?P<simple>\w+)\s*:\s*(?P<value>"[^"]*"|[^";{}]*?)\s*;
    | (?P<complex>\w+)\s*\([^{};]*\)\s*;
""", re.VERBOSE)


def _number(text, what):
    try:
        return float(text.strip().strip('"'))
    except ValueError:
        raise LogicError(f"{what} is not a number: {text!r}") from None


def read_leakage(text):
    """Read the library's voltage, leakage unit and each cell's cell_leakage_power."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = text.replace("\\\n", " ")
    library = {}
    cells = {}
    stack = []
    position = 0

    # Walk the groups and attributes, which must cover the whole text
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LogicError(f"garbled Liberty at line {line}: {text[position:position + 40]!r}")
        position = match.end()
        if match.group("group"):
            name = match.group("arguments").strip().strip('"')
            stack.append((match.group("group"), name))
            if stack[-1][0] == "cell" and len(stack) == 2:
                cells[name] = None
        elif match.group("close"):
            if not stack:
                raise LogicError("garbled Liberty: a closing brace without a group")
            stack.pop()
        elif match.group("simple"):
            key = match.group("simple")
            if len(stack) == 1 and stack[0][0] == "library":
                library[key] = match.group("value").strip('"')
            elif len(stack) == 2 and stack[1][0] == "cell" and key == "cell_leakage_power":
                cells[stack[1][1]] = _number(match.group("value"), f"leakage of {stack[1][1]}")
    if stack:
        raise LogicError(f"garbled Liberty: group {stack[-1][0]} is never closed")
    if "nom_voltage" not in library or "leakage_power_unit" not in library:
        raise LogicError("the Liberty has no library group with nom_voltage and leakage_power_unit")

    # Read the leakage unit, such as "1pW"
    unit = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", library["leakage_power_unit"])
    if not unit or unit.group(2) not in POWER_UNITS:
        raise LogicError(f"unknown leakage_power_unit {library['leakage_power_unit']!r}")
    power_unit = _number(unit.group(1), "leakage_power_unit") * POWER_UNITS[unit.group(2)]
    voltage = _number(library["nom_voltage"], "nom_voltage")
    if voltage <= 0:
        raise LogicError(f"nom_voltage {voltage} is not positive")
    return Leakage(voltage=voltage, power_unit=power_unit, cells=cells)


def leakage_current_na(counts, leakage):
    """Return the summed leakage of counts (cell name to number) as a current in nA."""
    watts = sum(number * leakage.cell_watts(name) for name, number in counts.items())
    return watts / leakage.voltage * 1e9


# Yosys synthesis


@dataclass(frozen=True)
class Synthesis:
    cells: dict
    leakage_na: float
    voltage: float

    @property
    def count(self):
        return sum(self.cells.values())


def synthesis_script(source, liberty, netlist):
    """Return the Yosys script that maps source to the kit's cells."""
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} -dont_use sg13g2_dfrbp_2",
        f"abc -liberty {liberty} {dont_use}",
        f"hilomap -singleton -hicell {TIE_HIGH[0]} {TIE_HIGH[1]} -locell {TIE_LOW[0]} {TIE_LOW[1]}",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_json {netlist}",
        "",
    ])


def synthesise(folder, source=RTL, liberty=None):
    """Synthesise source to the kit's cells in folder and sum their slow, hot leakage."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty = Path(liberty) if liberty else kit_file(SLOW_LIBERTY)
    netlist = folder / f"{TOP}.json"
    if netlist.exists():
        netlist.unlink()

    # Run Yosys
    script = folder / "synthesis.ys"
    script.write_text(synthesis_script(Path(source).resolve(), liberty, netlist.name))
    result = run_tool(["yosys", "-q", "-l", "yosys.log", "-s", script.name], folder)
    if result.returncode != 0 or not netlist.is_file():
        message = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise LogicError("yosys failed: " + " ".join(message))

    # Count the cells of the flattened top
    design = json.loads(netlist.read_text())
    if TOP not in design.get("modules", {}):
        raise LogicError(f"the netlist has no module {TOP}")
    counts = Counter(cell["type"] for cell in design["modules"][TOP]["cells"].values())
    unmapped = sorted(name for name in counts if not name.startswith("sg13g2_"))
    if unmapped:
        raise LogicError("cells left unmapped: " + ", ".join(unmapped))

    # Sum the leakage
    leakage = read_leakage(liberty.read_text())
    return Synthesis(cells=dict(sorted(counts.items())),
                     leakage_na=leakage_current_na(counts, leakage), voltage=leakage.voltage)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic"
    print(f"synthesising {RTL.relative_to(ROOT)} in {folder}", flush=True)
    synthesis = synthesise(folder)
    for name, number in synthesis.cells.items():
        print(f"  {name:20s} {number:3d}")
    print(f"cells = {synthesis.count}")
    print(f"leakage_na = {synthesis.leakage_na:.2f}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic synthesis failed: {error}", file=sys.stderr)
        sys.exit(1)
