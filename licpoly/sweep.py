"""Filter response sweep and trim search"""

import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from licpoly import measure, model, ngspice, rawfile, trim
from licpoly.model import Response

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
UPPER_LEVELS = ("spice/pole1.sp", "spice/pole2.sp", "spice/pole3.sp", "spice/licpoly.sp")
MODES = (0, 1)
CODES = range(8)
NOMINAL_CODE = trim.NOMINAL_CODE
IF_HZ = {0: 1.0e6, 1: 2.0e6}
NOISE_BAND_HZ = model.NOISE_BAND_HZ
CM_LIMIT_V = 0.030
TRIM_TEMP = 27.0
TRIM_VDD = 1.2

COMMON_MODE_PAIRS = {
    "output I": ("v(outip)", "v(outin)"),
    "output Q": ("v(outqp)", "v(outqn)"),
    **{f"integrator {section}{path.upper()}": (f"v(xdut.x{section}{path}p)", f"v(xdut.x{section}{path}n)")
       for section in (1, 2, 3) for path in "iq"},
}


class BenchError(Exception):
    """A bench that cannot give its figures."""


def report(text):
    """Print a progress line at once, because signoff keeps the log of a slow bench."""
    print(text, flush=True)


def run_bench(name, main, errors=()):
    """Run a command bench's main and turn any failure, or one of errors, into a message and exit 1."""
    try:
        main()
    except (BenchError, ngspice.SimulationError, rawfile.RawFileError,
            measure.MeasurementError, trim.TrimError, model.ModelError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


@dataclass
class Corner:
    temp: float
    vdd: float
    header: str
    netlist: Path
    folder: Path


def corner_from_environment(required=None):
    """Read the corner that signoff hands to a command bench, which must be required where it is given."""
    name = os.environ.get("SIGNOFF_CORNER")
    if required is not None and name != required:
        raise BenchError(f"the bench runs at the {required} corner alone, got corner {name!r}")
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return Corner(temp=float(os.environ["SIGNOFF_TEMP"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                  header=header.read_text(), netlist=netlist, folder=Path(os.environ["SIGNOFF_DIR"]))


def prepare(folder, header_text, netlist, code=None, parameters=None):
    """Lay out a run folder: header, cells, fixture and the levels above the cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_text = Path(netlist).read_text()
    (folder / "bench_header.spice").write_text(header_text)
    (folder / "bench_cells.spice").write_text(cells_text)

    # Add each upper level that the cells do not already define
    parts = [(BENCHES / "fixture.spice").read_text()]
    for name in UPPER_LEVELS:
        text = (ROOT / name).read_text()
        subckt = re.search(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if subckt is None:
            raise BenchError(f"{name} holds no subcircuit")
        defined = re.search(rf"^\.subckt\s+{re.escape(subckt.group(1))}\s", cells_text,
                            re.MULTILINE | re.IGNORECASE)
        if defined is None:
            parts.append(text)
    (folder / "bench_filter.spice").write_text("\n".join(parts))

    # Hold the chosen trim code
    if code is not None:
        lines = ["* bench setup from the trim search", f".param code={int(code)}"]
        lines += [f".param {name}={value:.6g}" for name, value in (parameters or {}).items()]
        (folder / "bench_setup.spice").write_text("\n".join(lines) + "\n")
    return folder


def check_offsets(folder, modes=MODES, limit=CM_LIMIT_V):
    """Fail unless every output and integrator common mode is within limit of vdd/2.

    The deck writes op_m<mode>.raw after its operating point, and a latched
    inner section shows there even while the filter outputs sit at vdd/2.
    """
    worst = 0.0
    for mode in modes:
        point = single_plot(Path(folder) / f"op_m{mode}.raw")
        half = float(np.real(point["v(vdd)"][0])) / 2
        for name, (positive, negative) in COMMON_MODE_PAIRS.items():
            offset = (float(np.real(point[positive][0])) + float(np.real(point[negative][0]))) / 2 - half
            if abs(offset) > limit:
                raise BenchError(f"mode {mode}: the common mode of {name} sits {1e3 * offset:+.1f} mV "
                                 f"from vdd/2 (limit {1e3 * limit:.0f} mV)")
            worst = max(worst, abs(offset))
    return worst


def single_plot(path):
    """Read a raw file that must hold exactly one plot."""
    plots = rawfile.read(path)
    if len(plots) != 1:
        raise BenchError(f"{path} holds {len(plots)} plots, expected 1")
    return plots[0]


def read_response(folder, stem):
    """Pair the I-alone and Q-alone runs STEM_i.raw and STEM_q.raw into four transfer functions."""
    runs = {drive: single_plot(Path(folder) / f"{stem}_{drive}.raw") for drive in ("i", "q")}
    freq = np.real(runs["i"].scale)
    if not np.allclose(freq, np.real(runs["q"].scale)):
        raise BenchError(f"{stem}: I and Q sweeps differ")
    def differential(plot, side):
        return plot[f"v(out{side}p)"] - plot[f"v(out{side}n)"]
    return Response(freq=freq, h_ii=differential(runs["i"], "i"), h_iq=differential(runs["q"], "i"),
                    h_qi=differential(runs["i"], "q"), h_qq=differential(runs["q"], "q"))


def run_deck(folder, deck, outputs, temp, vdd, modes=()):
    """Run a bench deck in a prepared folder and check what it ran at.

    The deck must write op_m<mode>.raw for every mode in modes, whose common
    modes are then checked. Returns the worst common-mode offset, or None.
    """
    folder = Path(folder)
    shutil.copy(BENCHES / deck, folder / deck)
    outputs = list(outputs) + [f"op_m{mode}.raw" for mode in modes]
    log_text = ngspice.run(deck, folder, outputs=outputs)
    conditions = ngspice.check_conditions(log_text, temp, vdd)
    report(f"  {deck} ran at {conditions.temp:g} C and {conditions.vdd:g} V")
    if not modes:
        return None
    offset = check_offsets(folder, modes=modes)
    report(f"  {deck}: worst common-mode offset {1e3 * offset:.1f} mV")
    return offset


def sweep_codes(folder, codes, temp, vdd, split_code=None):
    """Sweep the +IF response of the given codes in both modes.

    The code split_code, when among them, is swept with I alone and Q alone
    instead, as the response bench sweeps it. Returns a mapping of each code
    to its (centre_1m, centre_2m).
    """
    folder = Path(folder)
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] >= len(CODES):
        raise BenchError(f"codes must lie between 0 and {len(CODES) - 1}, got {codes}")
    split = -1 if split_code is None else int(split_code)

    # Mark the codes for the deck
    mask = sum(1 << code for code in codes)
    (folder / "bench_codes.spice").write_text(
        f"* codes of this walk step\n.csparam codes_mask={mask}\n.csparam split_code={split}\n")

    # Sweep and take each centre from the I output
    outputs = []
    for mode in MODES:
        for code in codes:
            drives = ("_i", "_q") if code == split else ("",)
            outputs += [f"sweep_m{mode}_c{code}{drive}.raw" for drive in drives]
    run_deck(folder, "sweep.sp", outputs, temp, vdd, modes=MODES)
    centres = {}
    for code in codes:
        if code == split:
            centres[code] = tuple(read_response(folder, f"sweep_m{mode}_c{code}").passband().centre
                                  for mode in MODES)
        else:
            centres[code] = tuple(plus_if_passband(folder / f"sweep_m{mode}_c{code}.raw").centre
                                  for mode in MODES)
    return centres


def plus_if_passband(path):
    """Return the passband of a sweep driven at +IF, read at the I output."""
    plot = single_plot(path)
    return measure.passband(np.real(plot.scale), np.abs(plot["v(outip)"] - plot["v(outin)"]))


@dataclass
class Search:
    choice: trim.TrimChoice
    measured: dict
    folders: dict


def search(corner, say=report):
    """Choose the trim code at 27 C and 1.2 V for the corner's process, with the same seed."""
    return walk_search(corner, say).choice


def walk_search(corner, say=report, split_code=None):
    """Run the trim walk and return its choice, the centres of every code swept and their folders.

    The walk starts at the nominal code and sweeps only the codes that it
    needs, and each step runs in a folder of its own under search/. The code
    split_code is swept with I alone and Q alone (see sweep_codes).
    """
    say(f"trim search at {TRIM_TEMP:g} C and {TRIM_VDD:g} V")
    header = ngspice.write_header(corner.header, TRIM_TEMP, TRIM_VDD)
    steps = []
    folders = {}

    # Sweep one step of the walk
    def simulate(codes):
        steps.append(codes)
        say(f"  step {len(steps)}: codes " + ", ".join(map(str, codes)))
        folder = prepare(corner.folder / "search" / f"step{len(steps)}", header, corner.netlist)
        folders.update((code, folder) for code in codes)
        return sweep_codes(folder, codes, TRIM_TEMP, TRIM_VDD, split_code=split_code)

    # Walk, then report every code swept
    choice, measured = trim.walk(simulate)
    for code in sorted(measured):
        say(f"  code {code}: centre {measured[code][0] / 1e6:.4f} MHz and "
            f"{measured[code][1] / 1e6:.4f} MHz")
    say(f"  chosen code {choice.code}: errors {choice.error_1m_pct:+.2f} % and {choice.error_2m_pct:+.2f} %")
    return Search(choice=choice, measured=measured, folders=folders)


def at_search_conditions(corner):
    """Return True when the corner runs at the search's own temperature, supply and header."""
    same_conditions = abs(corner.temp - TRIM_TEMP) <= ngspice.TEMP_TOLERANCE and \
        abs(corner.vdd - TRIM_VDD) <= ngspice.VDD_TOLERANCE
    return same_conditions and ngspice.write_header(corner.header, TRIM_TEMP, TRIM_VDD) == corner.header


def run_at_corner(corner, deck, name, code, outputs, modes=(), parameters=None):
    """Run one bench deck at the corner's own temperature and supply and return its folder."""
    folder = prepare(corner.folder / name, corner.header, corner.netlist, code=code, parameters=parameters)
    run_deck(folder, deck, outputs, corner.temp, corner.vdd, modes=modes)
    return folder


def measure_corner(corner, code, say=report):
    """Run both modes at the corner at the searched code, and the nominal code at +IF.

    Returns the responses at the searched code and the passbands at the
    nominal code, each keyed by mode. The nominal code's passband is that of
    the searched response when the search chose the nominal code.
    """
    say(f"response at {corner.temp:g} C and {corner.vdd:g} V, code {code} and nominal code {NOMINAL_CODE}")
    outputs = [f"response_m{mode}_{drive}.raw" for mode in MODES for drive in ("i", "q")]
    if code != NOMINAL_CODE:
        outputs += [f"response_m{mode}_nominal.raw" for mode in MODES]
    folder = run_at_corner(corner, "response.sp", "corner", code, outputs, modes=MODES)

    # Pair the searched sweeps, then read or reuse the nominal ones
    responses = {mode: read_response(folder, f"response_m{mode}") for mode in MODES}
    if code == NOMINAL_CODE:
        nominal = {mode: responses[mode].passband() for mode in MODES}
    else:
        nominal = {mode: plus_if_passband(folder / f"response_m{mode}_nominal.raw") for mode in MODES}
    return responses, nominal


@dataclass
class Noise:
    freq: np.ndarray
    density: np.ndarray
    h_ii: np.ndarray
    h_iq: np.ndarray

    def referred(self):
        """Return the input-referred density per branch, over sqrt(|h_ii|^2 + |h_iq|^2)."""
        return self.density / np.sqrt(np.abs(self.h_ii) ** 2 + np.abs(self.h_iq) ** 2)

    def integrated(self):
        """Return the input-referred noise per branch in Vrms over the noise band."""
        return measure.referred_noise(self.freq, self.density, self.h_ii, self.h_iq, *NOISE_BAND_HZ)


def read_noise(folder):
    """Read the I output's noise and the gains from the I and the Q input that noise.sp wrote."""
    density = single_plot(Path(folder) / "noise_i.raw")
    from_i = single_plot(Path(folder) / "noise_gain_i.raw")
    from_q = single_plot(Path(folder) / "noise_gain_q.raw")
    freq = np.real(from_i.scale)
    if not (np.allclose(freq, np.real(density.scale)) and np.allclose(freq, np.real(from_q.scale))):
        raise BenchError("noise and gain sweeps differ")
    return Noise(freq=freq, density=np.real(density["onoise_spectrum"]),
                 h_ii=from_i["v(outip)"] - from_i["v(outin)"], h_iq=from_q["v(outip)"] - from_q["v(outin)"])


def measure_noise(corner, code):
    """Run .noise and the two gain sweeps at the corner in the 1 MHz mode.

    Returns the input-referred noise per branch in Vrms over the noise band,
    and the folder that holds the runs.
    """
    outputs = ("noise_i.raw", "noise_gain_i.raw", "noise_gain_q.raw")
    folder = run_at_corner(corner, "noise.sp", "noise", code, outputs, modes=(0,))
    return read_noise(folder).integrated(), folder
