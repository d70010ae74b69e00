"""Section centre search and measurement"""

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from licpoly import measure, ngspice, sweep, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BLOCKS = ("spice/bias.sp", "spice/modebias.sp")
CELLS = ("pole1", "pole2", "pole3")
PORTS = ("vgip", "vgin", "vgqp", "vgqn", "xip", "xin", "xqp", "xqn", "bi", "bq", "vcm",
         "mode", "modeb", "trim0", "trim1", "trim2", "vdd", "vss")
MODES = (0, 1)
SUFFIX = {0: "1m", 1: "2m"}
IF_HZ = {0: 1.0e6, 1: 2.0e6}
NOMINAL_CODE = 3
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
CM_LIMIT_V = 0.030
OUTPUTS = {"I": ("v(xip)", "v(xin)"), "Q": ("v(xqp)", "v(xqn)")}


report = sweep.report


class SectionError(sweep.BenchError):
    """A section bench that cannot give its figure."""


@dataclass(frozen=True)
class Centre:
    """Peak of the +IF response at the I and the Q output of one run."""

    i_hz: float
    q_hz: float
    peak_gain: float

    def error_pct(self, target):
        """Return the signed error of the output that lies farther from target."""
        return larger_error([trim.errors_pct(self.i_hz, target), trim.errors_pct(self.q_hz, target)])

    def worse_hz(self, target):
        """Return the centre of the output that lies farther from target."""
        return max((self.i_hz, self.q_hz), key=lambda centre: abs(centre - target))


# Run folders

def find_cell(text):
    """Return the one section that the netlist defines, pole1, pole2 or pole3."""
    pattern = r"^\.subckt\s+(" + "|".join(CELLS) + r")\s"
    found = sorted({name.lower() for name in re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)})
    if len(found) != 1:
        named = ", ".join(found) if found else "none"
        raise SectionError(f"the netlist must define one section of {', '.join(CELLS)}, it defines {named}")
    return found[0]


def check_netlist(text):
    """Return the netlist's section, failing unless it is defined once with the schematic's port order."""
    cell = find_cell(text)
    found = re.findall(rf"^\.subckt\s+{cell}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SectionError(f"the netlist defines {cell} {len(found)} times, expected once")
    ports = tuple(word.lower() for word in found[0].split() if "=" not in word)
    if ports != PORTS:
        raise SectionError(f"{cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return cell


def fixture_path(cell):
    """Return the fixture that places the section in its surroundings."""
    return BENCHES / f"section_fixture_{cell}.spice"


def prepare(folder, header_text, netlist, code=None):
    """Lay out a run folder: header, extracted section, its fixture with the bias chain, code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_text = Path(netlist).read_text()
    cell = check_netlist(cells_text)
    (folder / "bench_header.spice").write_text(header_text)
    (folder / "bench_cells.spice").write_text(cells_text)

    # Add the section's fixture and the bias blocks
    # They are no cells of the section's configuration, so signoff hands over only the section.
    parts = [fixture_path(cell).read_text()]
    parts += [(ROOT / name).read_text() for name in BLOCKS]
    (folder / "bench_section.spice").write_text("\n".join(parts))

    # Hold the searched code
    if code is not None:
        (folder / "bench_setup.spice").write_text(f"* bench setup from the trim search\n.param code={int(code)}\n")
    return folder


def run_deck(folder, deck, outputs, temp, vdd, say=report):
    """Run a bench deck in a prepared folder and check the conditions that it echoed."""
    folder = Path(folder)
    shutil.copy(BENCHES / deck, folder / deck)
    log_text = ngspice.run(deck, folder, outputs=outputs)
    conditions = ngspice.check_conditions(log_text, temp, vdd)
    say(f"  {deck} ran at {conditions.temp:g} C and {conditions.vdd:g} V")
    return folder


# Measurements

def peak_frequency(freq, gain):
    """Return the frequency of the largest gain, refined by a parabola through 1/gain^2.

    The squared inverse gain of a first-order complex section is exactly a
    parabola in frequency, so three points around the peak of a coarse sweep
    give its centre.
    """
    freq = np.asarray(freq)
    gain = np.asarray(gain)
    if freq.ndim != 1 or gain.shape != freq.shape or freq.size < 3:
        raise measure.MeasurementError(f"need two equal 1-D arrays of at least 3 points, "
                                       f"got shapes {freq.shape} and {gain.shape}")
    if np.iscomplexobj(freq) or np.iscomplexobj(gain):
        raise measure.MeasurementError("freq and gain must be real")
    freq = freq.astype(float)
    gain = gain.astype(float)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise measure.MeasurementError("freq or gain holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise measure.MeasurementError("freq must be positive and strictly increasing")
    if np.any(gain <= 0):
        raise measure.MeasurementError("gain must be positive")

    # Find the highest inner point
    peak = int(np.argmax(gain))
    if peak in (0, freq.size - 1):
        raise measure.MeasurementError(f"the peak lies at the sweep edge, {freq[peak]:g} Hz")

    # Fit the parabola's vertex
    points = freq[peak - 1:peak + 2]
    inverse = 1 / gain[peak - 1:peak + 2] ** 2
    curvature, slope, _ = np.polyfit(points - freq[peak], inverse, 2)
    if curvature <= 0:
        raise measure.MeasurementError(f"the response near {freq[peak]:g} Hz is no peak")
    vertex = freq[peak] - slope / (2 * curvature)
    if not points[0] <= vertex <= points[-1]:
        raise measure.MeasurementError(f"the fitted peak {vertex:g} Hz lies outside its three points")
    return float(vertex)


def larger_error(errors):
    """Return the signed error of larger magnitude."""
    errors = [float(error) for error in errors]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise measure.MeasurementError(f"errors must be finite numbers, got {errors!r}")
    return max(errors, key=abs)


def read_centre(path):
    """Return the +IF peaks at the I and Q outputs of a quadrature-driven AC run."""
    plot = sweep.single_plot(path)
    if not plot.is_complex:
        raise SectionError(f"{path} holds no AC analysis")
    freq = np.real(plot.scale)
    peaks = {}
    gains = []
    for name, (positive, negative) in OUTPUTS.items():
        gain = np.abs(plot[positive] - plot[negative])
        peaks[name] = peak_frequency(freq, gain)
        gains.append(float(np.max(gain)))
    return Centre(i_hz=peaks["I"], q_hz=peaks["Q"], peak_gain=min(gains))


def check_common_mode(path, limit=CM_LIMIT_V):
    """Fail unless both integrators' output common modes lie within limit of vdd/2."""
    point = sweep.single_plot(path)
    vdd = float(np.real(point["v(vdd)"][0]))
    worst = 0.0
    for name, (positive, negative) in OUTPUTS.items():
        common = (float(np.real(point[positive][0])) + float(np.real(point[negative][0]))) / 2
        offset = common - vdd / 2
        if measure.output_common_mode_error([common], vdd) > limit:
            raise SectionError(f"{path.name}: the common mode of integrator {name} sits "
                               f"{1e3 * offset:+.1f} mV from vdd/2 (limit {1e3 * limit:.0f} mV)")
        worst = max(worst, abs(offset))
    return worst


# Bench steps

def search(corner, say=report):
    """Choose the trim code at 27 C and 1.2 V for the corner's process, with the same seed.

    The search walks from the nominal code as the filter's search does, and
    each step sweeps only the codes that the walk asks for, in a folder of its own.
    """
    say(f"trim search at {TRIM_TEMP:g} C and {TRIM_VDD:g} V")
    header = ngspice.write_header(corner.header, TRIM_TEMP, TRIM_VDD)
    steps = []

    # Sweep one step of the walk
    def simulate(codes):
        steps.append(codes)
        say(f"  step {len(steps)}: codes " + ", ".join(map(str, codes)))
        folder = prepare(corner.folder / "search" / f"step{len(steps)}", header, corner.netlist)
        mask = sum(1 << code for code in codes)
        (folder / "bench_codes.spice").write_text(f"* codes of this walk step\n.csparam codes_mask={mask}\n")
        outputs = [f"search_m{mode}_c{code}.raw" for mode in MODES for code in codes]
        run_deck(folder, "section_search.sp", outputs, TRIM_TEMP, TRIM_VDD, say=say)

        # Take each code's centre from the output farther from target
        centres = {}
        for code in codes:
            found = {mode: read_centre(folder / f"search_m{mode}_c{code}.raw") for mode in MODES}
            centres[code] = tuple(found[mode].worse_hz(IF_HZ[mode]) for mode in MODES)
        return centres

    # Walk, then report every code swept
    choice, measured = trim.walk(simulate)
    for code in sorted(measured):
        say(f"  code {code}: centre {measured[code][0] / 1e6:.4f} MHz and {measured[code][1] / 1e6:.4f} MHz")
    say(f"  chosen code {choice.code}: errors {choice.error_1m_pct:+.2f} % and {choice.error_2m_pct:+.2f} %")
    return choice


def measure_corner(corner, code, say=report):
    """Run both modes at the corner at the searched and the nominal code.

    Returns the centres keyed by (mode, "trimmed") and (mode, "nominal").
    """
    say(f"section at {corner.temp:g} C and {corner.vdd:g} V, code {code} and nominal code {NOMINAL_CODE}")
    folder = prepare(corner.folder / "corner", corner.header, corner.netlist, code=code)
    outputs = [f"section_m{mode}_n{nominal}.raw" for mode in MODES for nominal in (0, 1)]
    outputs += [f"op_m{mode}.raw" for mode in MODES]
    run_deck(folder, "section.sp", outputs, corner.temp, corner.vdd, say=say)

    # Check each mode's operating point
    offset = max(check_common_mode(folder / f"op_m{mode}.raw") for mode in MODES)
    say(f"  worst integrator common-mode offset {1e3 * offset:.1f} mV")
    return {(mode, name): read_centre(folder / f"section_m{mode}_n{nominal}.raw")
            for mode in MODES for nominal, name in ((0, "trimmed"), (1, "nominal"))}
