"""Measurement tests on responses with known answers"""

import math

import numpy as np
import pytest

from licpoly import measure
from licpoly.measure import MeasurementError

# Ideal image rejection of a third-order Butterworth complex bandpass whose
# image at -IF sits at four times the prototype cutoff: 10 log10(1 + 4^6)
IDEAL_REJECTION_DB = 36.12


def butterworth_lowpass(s):
    return 1 / ((s + 1) * (s * s + s + 1))


def complex_bandpass(freq, f_if, bandwidth):
    """Return h_ii, h_iq, h_qi, h_qq of the ideal complex bandpass centred at +f_if."""
    def response(f):
        return butterworth_lowpass(1j * (f - f_if) / (bandwidth / 2))

    # Split H into the real filters seen between the I and Q ports
    direct = (response(freq) + np.conj(response(-freq))) / 2
    cross = (response(freq) - np.conj(response(-freq))) / 2j
    return direct, -cross, cross, direct


def sweep(f_start=0.1e6, f_stop=10e6, count=2001):
    return np.geomspace(f_start, f_stop, count)


MODES = [(1e6, 1e6), (2e6, 2e6)]


# Image rejection

def test_ideal_rejection_matches_closed_form():
    assert 10 * math.log10(1 + 4 ** 6) == pytest.approx(IDEAL_REJECTION_DB, abs=0.01)


@pytest.mark.parametrize("f_if, bandwidth", MODES)
def test_image_rejection_of_ideal_filter(f_if, bandwidth):
    freq = sweep()
    result = measure.image_rejection(freq, *complex_bandpass(freq, f_if, bandwidth), f_if)
    print(f"IF {f_if:g} Hz: I {result.i_db:.3f} dB, Q {result.q_db:.3f} dB")
    assert result.i_db == pytest.approx(IDEAL_REJECTION_DB, abs=0.01)
    assert result.q_db == pytest.approx(IDEAL_REJECTION_DB, abs=0.01)
    assert result.worst_db == min(result.i_db, result.q_db)


def test_image_rejection_between_sweep_points():
    freq = sweep(0.11e6, 10e6, 201)
    assert np.min(np.abs(freq - 1e6)) > 1e3
    result = measure.image_rejection(freq, *complex_bandpass(freq, 1e6, 1e6), 1e6)
    print(f"interpolated: {result.worst_db:.3f} dB")
    assert result.worst_db == pytest.approx(IDEAL_REJECTION_DB, abs=0.05)


def test_gains_follow_the_quadrature_convention():
    freq = np.array([1e6])
    h_ii, h_iq, h_qi, h_qq = complex_bandpass(freq, 1e6, 1e6)
    assert measure.plus_if_gain(h_ii, h_iq)[0] == pytest.approx(1.0)
    assert measure.plus_if_gain(h_qi, h_qq)[0] == pytest.approx(1.0)
    assert measure.minus_if_gain(h_ii, h_iq)[0] == pytest.approx(1 / math.sqrt(4097))


def test_swapped_inputs_flip_the_sign():
    freq = sweep()
    h_ii, h_iq, h_qi, h_qq = complex_bandpass(freq, 1e6, 1e6)
    swapped = measure.image_rejection(freq, h_iq, h_ii, h_qq, h_qi, 1e6)
    print(f"swapped inputs: {swapped.worst_db:.3f} dB")
    assert swapped.i_db == pytest.approx(-IDEAL_REJECTION_DB, abs=0.01)
    assert swapped.q_db == pytest.approx(-IDEAL_REJECTION_DB, abs=0.01)


@pytest.mark.parametrize("f_if, bandwidth", MODES)
def test_swap_figure_is_positive_for_a_correct_filter(f_if, bandwidth):
    freq = sweep()
    result = measure.swap_image_rejection(freq, *complex_bandpass(freq, f_if, bandwidth), f_if)
    print(f"swap figure at IF {f_if:g} Hz: {result.worst_db:.3f} dB")
    assert result.worst_db == pytest.approx(IDEAL_REJECTION_DB, abs=0.01)


def test_wrong_cross_coupling_sign_gives_negative_figures():
    freq = sweep()
    h_ii, h_iq, h_qi, h_qq = complex_bandpass(freq, 1e6, 1e6)
    normal = measure.image_rejection(freq, h_ii, -h_iq, -h_qi, h_qq, 1e6)
    swap = measure.swap_image_rejection(freq, h_ii, -h_iq, -h_qi, h_qq, 1e6)
    print(f"wrong sign: {normal.worst_db:.3f} dB, swap {swap.worst_db:.3f} dB")
    assert normal.worst_db == pytest.approx(-IDEAL_REJECTION_DB, abs=0.01)
    assert swap.worst_db == pytest.approx(-IDEAL_REJECTION_DB, abs=0.01)


def test_swap_figure_equals_image_rejection_for_any_response():
    generator = np.random.default_rng(5)
    freq = sweep(count=11)
    responses = [generator.normal(size=11) + 1j * generator.normal(size=11) for _ in range(4)]
    normal = measure.image_rejection(freq, *responses, 1e6)
    swap = measure.swap_image_rejection(freq, *responses, 1e6)
    assert swap.i_db == pytest.approx(normal.i_db, abs=1e-9)
    assert swap.q_db == pytest.approx(normal.q_db, abs=1e-9)


def test_lower_output_is_reported_in_both_orders():
    freq = sweep()
    h_ii, h_iq, h_qi, h_qq = complex_bandpass(freq, 1e6, 1e6)

    # Give the Q input 5% more gain, which spoils the two outputs unequally
    h_iq, h_qq = 1.05 * h_iq, 1.05 * h_qq
    first = measure.image_rejection(freq, h_ii, h_iq, h_qi, h_qq, 1e6)
    second = measure.image_rejection(freq, h_qi, h_qq, h_ii, h_iq, 1e6)
    print(f"I {first.i_db:.2f} dB, Q {first.q_db:.2f} dB")
    assert abs(first.i_db - first.q_db) > 1.0
    assert (second.i_db, second.q_db) == (first.q_db, first.i_db)
    assert first.worst_db == second.worst_db == min(first.i_db, first.q_db)
    assert first.worst_db < IDEAL_REJECTION_DB - 3


def test_image_rejection_rejects_bad_input():
    freq = sweep(count=11)
    responses = list(complex_bandpass(freq, 1e6, 1e6))
    with pytest.raises(MeasurementError, match="outside"):
        measure.image_rejection(freq, *responses, 20e6)
    with pytest.raises(MeasurementError, match="points"):
        measure.image_rejection(freq, responses[0][:-1], *responses[1:], 1e6)
    responses[2] = responses[2].copy()
    responses[2][3] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.image_rejection(freq, *responses, 1e6)
    with pytest.raises(MeasurementError, match="increasing"):
        measure.image_rejection(freq[::-1], *complex_bandpass(freq, 1e6, 1e6), 1e6)


# Passband

@pytest.mark.parametrize("f_if, bandwidth", MODES)
def test_passband_of_ideal_filter(f_if, bandwidth):
    freq = sweep()
    h_ii, h_iq, _, _ = complex_bandpass(freq, f_if, bandwidth)
    result = measure.passband(freq, measure.plus_if_gain(h_ii, h_iq))
    print(f"centre {result.centre:g} Hz, bandwidth {result.bandwidth:g} Hz")
    assert result.centre == pytest.approx(f_if, rel=1e-3)
    assert result.bandwidth == pytest.approx(bandwidth, rel=2e-3)
    assert result.low_edge == pytest.approx(f_if - bandwidth / 2, rel=1e-3)
    assert result.peak_gain == pytest.approx(1.0, rel=1e-4)


def test_passband_edge_outside_sweep_fails():
    freq = sweep(0.7e6, 10e6)
    h_ii, h_iq, _, _ = complex_bandpass(freq, 1e6, 1e6)
    with pytest.raises(MeasurementError, match="lower"):
        measure.passband(freq, measure.plus_if_gain(h_ii, h_iq))
    freq = sweep(0.1e6, 1.2e6)
    h_ii, h_iq, _, _ = complex_bandpass(freq, 1e6, 1e6)
    with pytest.raises(MeasurementError, match="upper"):
        measure.passband(freq, measure.plus_if_gain(h_ii, h_iq))


# Noise

def test_noise_referral_per_branch():
    freq = sweep()
    h_ii, h_iq, _, _ = complex_bandpass(freq, 1e6, 1e6)

    # Give every input a flat 10 nV/sqrt(Hz), which reads 10 uVrms over 1 MHz
    input_density = 10e-9
    output_density = input_density * np.sqrt(np.abs(h_ii) ** 2 + np.abs(h_iq) ** 2)
    result = measure.referred_noise(freq, output_density, h_ii, h_iq, 0.5e6, 1.5e6)

    # Refer the same density through |h_ii - j h_iq| to show the gap a wrong divisor leaves
    wrong_psd = (output_density / measure.plus_if_gain(h_ii, h_iq)) ** 2
    band = (freq >= 0.5e6) & (freq <= 1.5e6)
    wrong = math.sqrt(np.trapezoid(wrong_psd[band], freq[band]))
    print(f"per branch {result * 1e6:.3f} uVrms, through the +IF gain {wrong * 1e6:.3f} uVrms")
    assert result == pytest.approx(10e-6, rel=2e-3)
    assert 20 * math.log10(result / wrong) == pytest.approx(3.0, abs=0.3)


def test_noise_band_outside_sweep_fails():
    freq = sweep(0.6e6, 10e6)
    h_ii, h_iq, _, _ = complex_bandpass(freq, 1e6, 1e6)
    with pytest.raises(MeasurementError, match="f_low"):
        measure.referred_noise(freq, np.full(freq.size, 1e-8), h_ii, h_iq, 0.5e6, 1.5e6)
    with pytest.raises(MeasurementError, match="negative"):
        measure.referred_noise(freq, np.full(freq.size, -1e-8), h_ii, h_iq, 1e6, 1.5e6)


# Intermodulation

F1, F2 = 0.9e6, 1.1e6


def two_tone_record(duration, lines, seed=1):
    """Return a jittered time grid and v_i, v_q for complex lines {frequency: amplitude}."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(20e-9, 40e-9, size=int(duration / 20e-9) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= duration]
    time[-1] = duration
    signal = sum(amplitude * np.exp(2j * np.pi * frequency * time)
                 for frequency, amplitude in lines.items())
    return time, signal.real, signal.imag


def test_im3_reads_a_known_product():
    tone = 0.1
    small_tone = 0.8 * tone
    lines = {F1: tone, F2: small_tone,
             2 * F2 - F1: small_tone * 10 ** (-50 / 20),
             -(2 * F1 - F2): small_tone * 10 ** (-60 / 20)}
    time, v_i, v_q = two_tone_record(25e-6, lines)
    result = measure.im3(time, v_i, v_q, F1, F2)
    print(f"IM3 {result.dbc:.3f} dBc at {result.product_frequency:g} Hz over {result.periods} periods")
    assert result.dbc == pytest.approx(-50.0, abs=0.05)
    assert result.product_frequency == pytest.approx(2 * F2 - F1)
    assert result.periods == 2


def test_im3_checks_the_mirror_products():
    lines = {F1: 0.1, F2: 0.1, 2 * F1 - F2: 0.1 * 10 ** (-55 / 20),
             -(2 * F2 - F1): 0.1 * 10 ** (-45 / 20)}
    time, v_i, v_q = two_tone_record(21e-6, lines)
    result = measure.im3(time, v_i, v_q, F1, F2)
    print(f"mirror product {result.dbc:.3f} dBc at {result.product_frequency:g} Hz")
    assert result.dbc == pytest.approx(-45.0, abs=0.05)
    assert result.product_frequency == pytest.approx(-(2 * F2 - F1))


def test_im3_short_record_fails():
    time, v_i, v_q = two_tone_record(8e-6, {F1: 0.1, F2: 0.1})
    with pytest.raises(MeasurementError, match="shorter"):
        measure.im3(time, v_i, v_q, F1, F2)


def test_im3_tones_at_the_image_fail():
    time, v_i, v_q = two_tone_record(20e-6, {-F1: 0.1, -F2: 0.1})
    with pytest.raises(MeasurementError, match="not found"):
        measure.im3(time, v_i, v_q, F1, F2)


# Corner results

def test_common_mode_error():
    assert measure.output_common_mode_error([0.61, 0.585, 0.6], 1.2) == pytest.approx(0.015)
    assert measure.output_common_mode_error([0.52], 1.08) == pytest.approx(0.02)
    with pytest.raises(MeasurementError):
        measure.output_common_mode_error([], 1.2)


def test_worst_in_both_orders():
    results = [("tt", 35.0), ("ss_hot", 31.2), ("ff_cold", 33.0), ("ss_cold", 40.0)]
    for order in (results, results[::-1]):
        print(f"order {[name for name, _ in order]}")
        assert measure.worst(order, "min") == ("ss_hot", 31.2)
        assert measure.worst(dict(order), "max") == ("ss_cold", 40.0)


def test_worst_magnitude_keeps_the_sign_in_both_orders():
    results = [("-40 C, 1.08 V", 4.26), ("85 C, 1.32 V", -4.9), ("-40 C, 1.32 V", 3.1)]
    for order in (results, results[::-1]):
        print(f"order {[name for name, _ in order]}")
        assert measure.worst(order, "magnitude") == ("85 C, 1.32 V", -4.9)
    assert measure.worst({"a": 2.0, "b": -1.5}, "magnitude") == ("a", 2.0)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasurementError, match="no results"):
        measure.worst({}, "min")
    with pytest.raises(MeasurementError, match="sense"):
        measure.worst({"tt": 1.0}, "lowest")
    with pytest.raises(MeasurementError, match="finite"):
        measure.worst({"tt": 1.0, "ss_hot": float("nan")}, "min")
    with pytest.raises(MeasurementError, match="finite"):
        measure.worst({"tt": 1.0, "ss_hot": float("inf")}, "magnitude")
    with pytest.raises(MeasurementError, match="pair"):
        measure.worst([("tt", 1.0, 2.0)], "magnitude")
