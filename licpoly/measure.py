"""Filter figures from simulated responses"""

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    """Input that cannot give a trustworthy figure."""


@dataclass(frozen=True)
class ImageRejection:
    i_db: float
    q_db: float
    worst_db: float


@dataclass(frozen=True)
class Passband:
    centre: float
    bandwidth: float
    peak_gain: float
    peak_frequency: float
    low_edge: float
    high_edge: float


@dataclass(frozen=True)
class Intermodulation:
    dbc: float
    product_frequency: float
    product_amplitude: float
    tone_amplitude: float
    periods: int


# Input checks

def _real_array(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if np.iscomplexobj(array):
        raise MeasurementError(f"{name} must be real")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _complex_array(name, values, size):
    array = np.asarray(values, dtype=complex)
    if array.shape != (size,):
        raise MeasurementError(f"{name} has shape {array.shape}, the sweep has {size} points")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _sweep(freq):
    freq = _real_array("freq", freq)
    if freq.size < 2:
        raise MeasurementError("a sweep needs at least two points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("freq must be positive and strictly increasing")
    return freq


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number):
        raise MeasurementError(f"{name} must be finite, got {value!r}")
    return number


def _inside(freq, frequency, name):
    frequency = _number(name, frequency)
    slack = 1e-9 * frequency
    if frequency < freq[0] - slack or frequency > freq[-1] + slack:
        raise MeasurementError(
            f"{name} = {frequency:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz"
        )
    return min(max(frequency, freq[0]), freq[-1])


def _gain_at(freq, gain, frequency):
    # Interpolate log gain on log frequency, so that a sparse sweep bends
    # the way a filter response does.
    upper = int(np.searchsorted(freq, frequency))
    lower = max(upper - 1, 0)
    upper = min(upper, freq.size - 1)
    if gain[lower] <= 0 or gain[upper] <= 0:
        raise MeasurementError(f"gain is zero next to {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(freq), np.log(np.maximum(gain, 1e-300)))))


# Quadrature gains

def quadrature_gain(h_from_i, h_from_q, drive_i, drive_q):
    """Return |drive_i h_from_i + drive_q h_from_q|, one output's gain for given input phasors."""
    return np.abs(drive_i * np.asarray(h_from_i) + drive_q * np.asarray(h_from_q))


def plus_if_gain(h_from_i, h_from_q):
    """Return an output's gain for a quadrature input at +IF (I = 1, Q = -j)."""
    return quadrature_gain(h_from_i, h_from_q, 1, -1j)


def minus_if_gain(h_from_i, h_from_q):
    """Return an output's gain for a quadrature input at -IF (I = 1, Q = +j)."""
    return quadrature_gain(h_from_i, h_from_q, 1, 1j)


def _responses(freq, h_ii, h_iq, h_qi, h_qq):
    freq = _sweep(freq)
    return freq, [_complex_array(name, values, freq.size) for name, values in
                  (("h_ii", h_ii), ("h_iq", h_iq), ("h_qi", h_qi), ("h_qq", h_qq))]


def _rejection_db(freq, h_from_i, h_from_q, wanted, unwanted, f_if):
    wanted_gain = _gain_at(freq, quadrature_gain(h_from_i, h_from_q, *wanted), f_if)
    unwanted_gain = _gain_at(freq, quadrature_gain(h_from_i, h_from_q, *unwanted), f_if)
    return 20 * math.log10(wanted_gain / unwanted_gain)


def image_rejection(freq, h_ii, h_iq, h_qi, h_qq, f_if):
    """Return gain at +IF over gain at -IF in dB at each output, and the lower one."""
    freq, (h_ii, h_iq, h_qi, h_qq) = _responses(freq, h_ii, h_iq, h_qi, h_qq)
    f_if = _inside(freq, f_if, "f_if")

    # Compare +IF (Q lags) with -IF (Q leads) at each output
    plus, minus = (1, -1j), (1, 1j)
    i_db = _rejection_db(freq, h_ii, h_iq, plus, minus, f_if)
    q_db = _rejection_db(freq, h_qi, h_qq, plus, minus, f_if)
    return ImageRejection(i_db, q_db, min(i_db, q_db))


def swap_image_rejection(freq, h_ii, h_iq, h_qi, h_qq, f_if):
    """Return gain at -IF over gain at +IF in dB with the I and Q inputs swapped.

    The I input receives the Q signal and the Q input the I signal. Note that
    the swapped drive at -IF is j times the normal drive at +IF, so from one
    set of four responses this figure equals image_rejection exactly.
    """
    freq, (h_ii, h_iq, h_qi, h_qq) = _responses(freq, h_ii, h_iq, h_qi, h_qq)
    f_if = _inside(freq, f_if, "f_if")

    # Feed the Q phasor to the I input and the I phasor to the Q input
    minus_swapped, plus_swapped = (1j, 1), (-1j, 1)
    i_db = _rejection_db(freq, h_ii, h_iq, minus_swapped, plus_swapped, f_if)
    q_db = _rejection_db(freq, h_qi, h_qq, minus_swapped, plus_swapped, f_if)
    return ImageRejection(i_db, q_db, min(i_db, q_db))


# Passband

def _edge(freq, gain_db, inside, outside, threshold_db):
    # Interpolate the crossing in dB on a log-frequency axis
    fraction = (gain_db[inside] - threshold_db) / (gain_db[inside] - gain_db[outside])
    log_edge = np.log(freq[inside]) + fraction * (np.log(freq[outside]) - np.log(freq[inside]))
    return float(np.exp(log_edge))


def passband(freq, gain):
    """Return centre, bandwidth and peak of the +IF response magnitude."""
    freq = _sweep(freq)
    gain = np.asarray(gain)
    if np.iscomplexobj(gain):
        gain = np.abs(gain)
    gain = _real_array("gain", gain)
    if gain.size != freq.size:
        raise MeasurementError(f"gain has {gain.size} points, the sweep has {freq.size}")
    if np.any(gain < 0):
        raise MeasurementError("gain must be a magnitude, found a negative value")

    # Find the peak
    peak = int(np.argmax(gain))
    peak_gain = float(gain[peak])
    if peak_gain <= 0:
        raise MeasurementError("gain is zero over the whole sweep")
    gain_db = 20 * np.log10(np.maximum(gain, peak_gain * 1e-15))
    threshold_db = 20 * np.log10(peak_gain) - 10 * np.log10(2)

    # Walk down to the lower edge
    below = np.nonzero(gain_db[:peak] < threshold_db)[0]
    if below.size == 0:
        raise MeasurementError(f"lower -3 dB edge lies below the sweep start {freq[0]:g} Hz")
    low_edge = _edge(freq, gain_db, below[-1] + 1, below[-1], threshold_db)

    # Walk up to the upper edge
    above = np.nonzero(gain_db[peak:] < threshold_db)[0]
    if above.size == 0:
        raise MeasurementError(f"upper -3 dB edge lies above the sweep end {freq[-1]:g} Hz")
    high_edge = _edge(freq, gain_db, peak + above[0] - 1, peak + above[0], threshold_db)

    return Passband(centre=(low_edge + high_edge) / 2, bandwidth=high_edge - low_edge,
                    peak_gain=peak_gain, peak_frequency=float(freq[peak]),
                    low_edge=low_edge, high_edge=high_edge)


# Noise

def referred_noise(freq, onoise_i_density, h_ii, h_iq, f_low, f_high):
    """Return the input-referred noise per branch in Vrms over f_low to f_high.

    The I output's density is divided by sqrt(|h_ii|^2 + |h_iq|^2), because
    the I and Q inputs carry independent noise into the I output.
    """
    freq = _sweep(freq)
    density = _real_array("onoise_i_density", onoise_i_density)
    if density.size != freq.size:
        raise MeasurementError(f"onoise_i_density has {density.size} points, the sweep has {freq.size}")
    if np.any(density < 0):
        raise MeasurementError("onoise_i_density must not be negative")
    h_ii = _complex_array("h_ii", h_ii, freq.size)
    h_iq = _complex_array("h_iq", h_iq, freq.size)
    f_low = _inside(freq, f_low, "f_low")
    f_high = _inside(freq, f_high, "f_high")
    if f_high <= f_low:
        raise MeasurementError(f"f_high ({f_high:g} Hz) must exceed f_low ({f_low:g} Hz)")

    # Refer the density to the input
    branch_gain = np.sqrt(np.abs(h_ii) ** 2 + np.abs(h_iq) ** 2)
    if np.any(branch_gain <= 0):
        raise MeasurementError("branch gain is zero at a sweep point")
    input_psd = (density / branch_gain) ** 2

    # Integrate over the band, with its ends interpolated
    inner = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inner], [f_high]))
    psd = np.interp(band, freq, input_psd)
    return float(math.sqrt(np.trapezoid(psd, band)))


# Intermodulation

def _common_period(f1, f2):
    ratio = Fraction(f1 / f2).limit_denominator(10000)
    if abs(float(ratio) - f1 / f2) > 1e-9 * (f1 / f2):
        raise MeasurementError(f"tones {f1:g} and {f2:g} Hz have no common period")
    return ratio.numerator / f1


def im3(time, v_i, v_q, f1, f2):
    """Return the larger third-order product over the smaller tone in dBc.

    The spectrum is that of y = v_i + j v_q, with the tones at +f1 and +f2.
    """
    time = _real_array("time", time)
    v_i = _real_array("v_i", v_i)
    v_q = _real_array("v_q", v_q)
    if not time.size == v_i.size == v_q.size:
        raise MeasurementError("time, v_i and v_q must have the same length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    f1 = _number("f1", f1)
    f2 = _number("f2", f2)
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise MeasurementError(f"tones must be positive and distinct, got {f1:g} and {f2:g} Hz")

    # Choose the last whole number of common periods
    period = _common_period(f1, f2)
    duration = time[-1] - time[0]
    periods = int(math.floor(duration / period * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError(
            f"record of {duration:g} s is shorter than the common period {period:g} s"
        )
    start = time[-1] - periods * period

    # Drop the repeated time points that ngspice leaves at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, v_i, v_q = time[keep], v_i[keep], v_q[keep]

    # Keep the window and a few points ahead of it for the spline
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    time, v_i, v_q = time[first:], v_i[first:], v_q[first:]
    if time.size < 4:
        raise MeasurementError(f"record holds only {time.size} distinct points in the window")

    # Resample uniformly with a spline
    window_points = int(np.count_nonzero(time >= start))
    per_period = max(math.ceil(window_points / periods), 16 * math.ceil(max(f1, f2) * period))
    count = periods * per_period
    uniform = start + np.arange(count) * (periods * period / count)
    signal = CubicSpline(time, v_i)(uniform) + 1j * CubicSpline(time, v_q)(uniform)

    # Take the spectrum
    spectrum = np.abs(np.fft.fft(signal)) / count

    def bin_of(frequency):
        return int(round(frequency * periods * period)) % count

    # Measure tones and products, mirrors included
    tones = [spectrum[bin_of(f)] for f in (f1, f2)]
    product_frequencies = [2 * f1 - f2, 2 * f2 - f1]
    product_frequencies += [-frequency for frequency in product_frequencies]
    products = [spectrum[bin_of(f)] for f in product_frequencies]

    # Check the tones against the floor and the largest line
    marked = {0} | {bin_of(f) for f in (f1, f2, -f1, -f2)} | {bin_of(f) for f in product_frequencies}
    rest = np.delete(spectrum, sorted(marked))
    floor = float(np.median(rest)) if rest.size else 0.0
    largest = float(np.max(spectrum[1:]))
    for frequency, amplitude in zip((f1, f2), tones):
        if amplitude <= 100 * floor or amplitude < 0.1 * largest:
            raise MeasurementError(
                f"tone at +{frequency:g} Hz not found (amplitude {amplitude:.3g}, "
                f"floor {floor:.3g}, largest line {largest:.3g})"
            )

    # Report the larger product over the smaller tone
    worst = int(np.argmax(products))
    tone = min(tones)
    product = max(products[worst], 1e-300)
    return Intermodulation(dbc=20 * math.log10(product / tone),
                           product_frequency=product_frequencies[worst],
                           product_amplitude=float(products[worst]),
                           tone_amplitude=float(tone), periods=periods)


# Corner results

def output_common_mode_error(values, vdd):
    """Return the largest distance in volts of the common-mode values from vdd/2."""
    values = _real_array("values", values)
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd:g}")
    return float(np.max(np.abs(values - vdd / 2)))


def worst(results, sense):
    """Return (name, value) of the worst case.

    sense is "min" for a figure with a lower limit, whose worst case is the
    lowest, "max" for a figure with an upper limit, and "magnitude" for a
    signed error with limits either side, whose worst case is the one
    furthest from zero and keeps its sign.
    """
    if sense not in ("min", "max", "magnitude"):
        raise MeasurementError(f"sense must be 'min', 'max' or 'magnitude', got {sense!r}")
    pairs = list(results.items()) if hasattr(results, "items") else list(results)
    if not pairs:
        raise MeasurementError("no results to compare")

    # Check every value
    checked = []
    for entry in pairs:
        try:
            name, value = entry
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"result {entry!r} is not a (name, value) pair") from error
        checked.append((name, _number(f"result {name}", value)))

    # Pick the worst, the first one on a tie
    if sense == "min":
        return min(checked, key=lambda pair: pair[1])
    if sense == "magnitude":
        return max(checked, key=lambda pair: abs(pair[1]))
    return max(checked, key=lambda pair: pair[1])
