"""Block figures for the filter model"""

import math
import re
from pathlib import Path

import numpy as np

from licpoly import model, spicevalue
from licpoly.model import ModelError

SECTIONS = model.SECTIONS
MODES = model.MODES
SUFFIX = model.SUFFIX
VIRTUAL_GROUNDS = ("vgip", "vgin", "vgqp", "vgqn")
OUTPUTS = ("xip", "xin", "xqp", "xqn")
SPICE = Path(__file__).resolve().parent.parent / "spice"
TOP = SPICE / "licpoly.sp"

# Unit devices of the mismatch run
# Each resistor kind keeps the geometry that the schematics draw it with. Every
# section's coupling resistors are two straight segments in series, as drawn.
RESISTOR_UNITS = {"input": ("44.49e-6",), "ladder": ("388.95e-6",), "cross1": ("97.035e-6", "97.035e-6"),
                  "cross2": ("48.38e-6", "48.38e-6"), "cross3": ("97.035e-6", "97.035e-6"),
                  "isolation": ("3.62e-6",)}
RESISTOR_COUNT = 48
BANK_COUNT = 16
OTA_CHAINS = 2
OTAS_PER_CHAIN = 6


def _finite(name, values):
    array = np.asarray(values)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is missing or not finite")
    return array


def _at(freq, values, frequency, name):
    """Interpolate a complex sweep on log frequency at one frequency inside it."""
    freq = np.real(_finite(f"{name} frequencies", freq))
    values = _finite(name, values)
    if not freq[0] <= frequency <= freq[-1]:
        raise ModelError(f"{name}: {frequency:g} Hz lies outside the sweep")
    axis = np.log(freq)
    point = math.log(frequency)
    return complex(np.interp(point, axis, values.real) + 1j * np.interp(point, axis, values.imag))


# Amplifier

def fit_ota(freq, gain, band, input_admittance=None, noise_freq=(), noise_density=()):
    """Fit A(s) = A0 / ((1 + s/p1)(1 + s/p2)) to an open-loop sweep over a band.

    A0 is the gain at the lowest frequency. Then 1/A = 1/A0 + b s + c s^2 is a
    linear least-squares fit over the band, where the integrators work, and
    1/p1 and 1/p2 follow from b and c. A two-stage OTA with a nulling zero does
    not follow two poles up to its unity-gain crossing, so a fit there misses
    the gain at the IF by up to a quarter, and the fit is held to the band. The input capacitance per side is 2 Im(Y)/w at the band's geometric
    centre, where Y is the current into the positive input over the
    differential drive.
    """
    freq = np.real(_finite("OTA sweep frequencies", freq))
    gain = _finite("OTA open-loop gain", gain).astype(complex)
    if freq.size < 3 or freq.size != gain.size or np.any(np.diff(freq) <= 0):
        raise ModelError("OTA sweep must rise through at least three frequencies")
    low, high = (float(edge) for edge in band)
    if not freq[0] < low < high <= freq[-1]:
        raise ModelError(f"OTA fit band {low:g} to {high:g} Hz lies outside the sweep above its first point")
    dc_gain = float(np.abs(gain[0]))
    if dc_gain <= 1:
        raise ModelError(f"OTA gain at {freq[0]:g} Hz is {dc_gain:.3g}, not above 1")
    if np.all(np.abs(gain) >= 1):
        raise ModelError(f"OTA gain stays above 1 up to {freq[-1]:g} Hz")

    # Fit b and c of 1/A over the band, relative to the measured 1/A
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise ModelError("OTA fit band holds fewer than three points")
    s = 2j * np.pi * freq[inside]
    inverse = 1 / gain[inside]
    weight = 1 / np.abs(inverse)
    columns = np.stack([s * weight, s ** 2 * weight], axis=1)
    target = (inverse - 1 / dc_gain) * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    (linear, square), *_ = np.linalg.lstsq(matrix, vector, rcond=None)

    # Recover the two poles
    # Write 1/p1 and 1/p2 as the roots of x^2 - A0 b x + A0 c.
    total, product = dc_gain * linear * 2 * np.pi, dc_gain * square * (2 * np.pi) ** 2
    discriminant = total ** 2 - 4 * product
    if total <= 0 or product < 0 or discriminant < 0:
        raise ModelError(f"OTA sweep fits no two real poles over {low:g} to {high:g} Hz")
    slow = (total + math.sqrt(discriminant)) / 2
    fast = (total - math.sqrt(discriminant)) / 2
    first = 1 / slow
    second = 1 / fast if fast > 0 else math.inf

    # Find the fitted unity-gain frequency
    def magnitude(frequency):
        return dc_gain / (math.hypot(1, frequency / first) * math.hypot(1, frequency / second))

    lower, upper = first, first * dc_gain
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        lower, upper = (middle, upper) if magnitude(middle) > 1 else (lower, middle)
    unity = math.sqrt(lower * upper)

    # Read the input capacitance
    input_farads = 0.0
    if input_admittance is not None:
        centre = math.sqrt(low * high)
        admittance = _at(freq, input_admittance, centre, "OTA input admittance")
        input_farads = 2 * admittance.imag / (2 * math.pi * centre)
    return model.Ota(gain=dc_gain, unity_hz=unity, second_pole_hz=second, input_farads=max(input_farads, 0.0),
                     noise_hz=tuple(np.real(noise_freq)), noise_density=tuple(np.real(noise_density)))


# Bank

def read_bank(freq, vg_current, out_current, frequency):
    """Return a bank from its sweep with the virtual-ground side driven by 1 V and the output held.

    The output source carries the series branch, C in series with the lead and
    switch resistance, and the rest of the driven current is the shunt at the
    virtual ground. ngspice counts a source's current from its plus node through it.
    """
    series = _at(freq, out_current, frequency, "bank output current")
    driven = -_at(freq, vg_current, frequency, "bank drive current")
    if abs(series) == 0:
        raise ModelError("bank passes no current")
    impedance = 1 / series
    omega = 2 * math.pi * frequency
    if impedance.imag >= 0:
        raise ModelError(f"bank is not capacitive at {frequency:g} Hz")
    return model.Bank(farads=-1 / (omega * impedance.imag), series_ohms=max(impedance.real, 0.0),
                      shunt_farads=max((driven - series).imag / omega, 0.0))


# Wiring

def spice_value(text):
    """Read a SPICE number with its scale suffix, as 40f or 1.5e-14."""
    try:
        return spicevalue.spice_value(text)
    except ValueError as error:
        raise ModelError(str(error)) from error


def bank_settings(section):
    """Return the bank parameters that section N's subcircuit gives its banks, as spice/poleN.sp writes them."""
    cell = f"pole{section}"
    lines = _subckt_lines((SPICE / f"{cell}.sp").read_text().replace("\n+", " "), cell, f"spice/{cell}.sp")
    settings = [word for word in lines[0].split() if word.split("=")[0] in ("cbase", "cstep", "rlead", "split")]
    if len(settings) < 3:
        raise ModelError(f"spice/{cell}.sp gives its banks no cbase, cstep and rlead")
    return " ".join(settings)


def _add_capacitors(lines, totals, where):
    """Add each capacitor's value to the nets of totals that it touches, its far end taken as ground."""
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ModelError(f"unreadable capacitor line in {where}: {line}")
        touched = {word.lower() for word in words[1:3]} & set(totals)
        if not touched:
            continue
        try:
            farads = spice_value(words[3])
        except ModelError:
            farads = None
        if farads is None or not math.isfinite(farads) or farads < 0:
            raise ModelError(f"unreadable capacitor value in {where}: {line}")
        for net in touched:
            totals[net] += farads


def _subckt_lines(text, name, where):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if match is None:
        raise ModelError(f"{where} holds no subcircuit {name}")
    return match.group(0).splitlines()


def section_wiring(netlist_text, section):
    """Sum the wiring capacitance at each of a section's virtual grounds and outputs.

    Every capacitor of the extracted section that touches the net counts, coupling
    included, with its far end taken as ground. A schematic section has none, and
    the sum is then zero.
    """
    cell = f"pole{section}"
    totals = {net: 0.0 for net in VIRTUAL_GROUNDS + OUTPUTS}
    _add_capacitors(_subckt_lines(netlist_text, cell, "the netlist"), totals, cell)
    return totals


def between_wiring(top_text=None):
    """Return each section's share of the estimated wiring between the sections, from spice/licpoly.sp.

    The top level names section k's ports vk* and xk*, where the section calls them vg* and x*.
    """
    text = top_text if top_text is not None else TOP.read_text()
    ports = {f"{net[0]}{section}{net[-2:]}": (section, net) for section in SECTIONS
             for net in VIRTUAL_GROUNDS + OUTPUTS}
    totals = dict.fromkeys(ports, 0.0)
    _add_capacitors(_subckt_lines(text, "licpoly", "spice/licpoly.sp"), totals, "spice/licpoly.sp")
    wiring = {section: {} for section in SECTIONS}
    for node, (section, net) in ports.items():
        wiring[section][net] = totals[node]
    return wiring


def filter_wiring(netlist_text, top_text=None):
    """Return the wiring at every section's virtual grounds and outputs: extracted plus the estimate between."""
    between = between_wiring(top_text)
    wiring = {}
    for section in SECTIONS:
        own = section_wiring(netlist_text, section)
        wiring[section] = {net: own[net] + between[section][net] for net in own}
    return wiring


def replica_wiring(wiring, combine):
    """Return the wire parameters of the integrator replicas: wire_vgN and wire_outN for each section.

    A replica takes one value for its two virtual grounds and one for its two outputs,
    so combine (numpy's mean or max) joins the four nets of each kind.
    """
    parameters = {}
    for section in SECTIONS:
        parameters[f"wire_vg{section}"] = max(float(combine([wiring[section][net] for net in VIRTUAL_GROUNDS])), 1e-18)
        parameters[f"wire_out{section}"] = max(float(combine([wiring[section][net] for net in OUTPUTS])), 1e-18)
    return parameters


# Mismatch run

def mismatch_units():
    """Return the unit instances of the mismatch run and the lines that save their results."""
    lines, saved = [], []

    # Place every resistor kind
    for kind, segments in RESISTOR_UNITS.items():
        for number in range(RESISTOR_COUNT):
            name = f"{kind}_{number}"
            lines.append(f"vres_{name} res_{name} 0 dc 1")
            node = f"res_{name}"
            for segment, length in enumerate(segments):
                end = "0" if segment == len(segments) - 1 else f"res_{name}_{segment}"
                lines.append(f"xres_{name}_{segment} {node} {end} 0 rppd w=1e-6 l={length}")
                node = end
            saved.append(f"i(vres_{name})")

    # Place every section's bank in both modes
    for section in SECTIONS:
        for mode in MODES:
            modeb = "high_level" if mode == 0 else "low_level"
            for number in range(BANK_COUNT):
                name = f"s{section}_{SUFFIX[mode]}_{number}"
                lines.append(f"vbankvg_{name} bankvg_{name} 0 dc {{vdd/2}} ac 1")
                lines.append(f"vbankout_{name} bankout_{name} 0 dc {{vdd/2}}")
                lines.append(f"xbank_{name} {modeb} trim0 trim1 trim2 bankvg_{name} bankout_{name} bankalone "
                             f"{bank_settings(section)}")
                saved.append(f"i(vbankout_{name})")

    # Place the OTA copies on their bias chains
    for mode in MODES:
        suffix = SUFFIX[mode]
        for chain in range(OTA_CHAINS):
            tag = f"{suffix}_{chain}"
            lines.append(f"ireference_{tag} vdd ibias_{tag} 10u")
            lines.append(f"xbias_{tag} ibias_{tag} nbias_{tag} vcm_{tag} mode_{suffix} modeb_{tag} itune_{tag} vdd 0 bias")
            lines.append(f"vtune_{tag} itune_{tag} vdd 0")
            outputs = " ".join(f"b_{tag}_{number}" for number in range(OTAS_PER_CHAIN))
            lines.append(f"xmirror_{tag} nbias_{tag} mode_{suffix} {outputs} 0 modebias")
            for number in range(OTAS_PER_CHAIN):
                name = f"{tag}_{number}"
                lines.append(f"xcopy_{name} drive_p drive_n inp_{name} inn_{name} outp_{name} outn_{name} "
                             f"b_{tag}_{number} vcm_{tag} mode_{suffix} modeb_{tag} trim0 trim1 trim2 vdd half opencopy")
                saved += [f"v(inp_{name})", f"v(inn_{name})", f"v(outp_{name})", f"v(outn_{name})"]
    saved += ["v(vdd)", "v(temperature)"]
    lines += [".save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]
    return "\n".join(["* units of the mismatch run, written by benches/model.py"] + lines) + "\n"


def _relative_sigma(name, values):
    values = _finite(name, values)
    if values.size < 4:
        raise ModelError(f"{name}: {values.size} units are too few for a sigma")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1)) / abs(mean)
    if sigma == 0:
        raise ModelError(f"{name}: every unit gave the same value, so the run drew no mismatch")
    return sigma


def mismatch_sigmas(op_plot, ac_plot, code_frequency=model.IF_HZ):
    """Return the relative sigmas of the resistors, banks and OTAs from the mismatch run."""
    resistors = {}
    for kind in RESISTOR_UNITS:
        ohms = [-1 / float(np.real(op_plot[f"i(vres_{kind}_{number})"][0])) for number in range(RESISTOR_COUNT)]
        resistors[kind] = _relative_sigma(f"resistor {kind}", ohms)

    # Take each bank's capacitance at its mode's IF
    freq = np.real(ac_plot.scale)
    bank = 0.0
    for section in SECTIONS:
        for mode in MODES:
            farads = []
            for number in range(BANK_COUNT):
                name = f"s{section}_{SUFFIX[mode]}_{number}"
                series = _at(freq, ac_plot[f"i(vbankout_{name})"], code_frequency[mode], name)
                farads.append(-1 / (2 * math.pi * code_frequency[mode] * (1 / series).imag))
            bank = max(bank, _relative_sigma(f"bank of section {section}, mode {SUFFIX[mode]}", farads))

    # Fit each OTA copy from the voltages at its own pins
    gains, unities = [], []
    for mode in MODES:
        for chain in range(OTA_CHAINS):
            for number in range(OTAS_PER_CHAIN):
                name = f"{SUFFIX[mode]}_{chain}_{number}"
                drive = ac_plot[f"v(inp_{name})"] - ac_plot[f"v(inn_{name})"]
                ota = fit_ota(freq, (ac_plot[f"v(outp_{name})"] - ac_plot[f"v(outn_{name})"]) / drive,
                              model.fit_band(mode))
                gains.append((mode, ota.gain))
                unities.append((mode, ota.unity_hz))
    gain_sigma = max(_relative_sigma(f"OTA gain, mode {SUFFIX[mode]}", [g for m, g in gains if m == mode])
                     for mode in MODES)
    unity_sigma = max(_relative_sigma(f"OTA unity-gain frequency, mode {SUFFIX[mode]}",
                                      [u for m, u in unities if m == mode]) for mode in MODES)
    return model.Sigmas(resistors=resistors, bank=bank, ota_gain=gain_sigma, ota_unity=unity_sigma)
