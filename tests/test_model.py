"""Filter model tests"""

import math
from dataclasses import replace

import numpy as np
import pytest

from licpoly import blocks, model
from licpoly.model import ModelError

IDEAL_REJECTION_DB = 10 * math.log10(1 + 4 ** 6)
Q_INPUT_PATH = ("source_qp", "source_qn", "input_qp", "input_qn")
Q_INPUT_RESISTORS = ("input_qp", "input_qn")


def sweep(mode):
    return np.linspace(0.2e6, 2.5e6, 461) * (1 + mode)


# Ideal prototype

@pytest.mark.parametrize("mode", model.MODES)
def test_ideal_prototype_is_butterworth_at_the_if(mode):
    design = model.prototype(mode)
    freq = sweep(mode)
    result = model.response(design, freq)
    band = result.passband()
    rejection = result.image_rejection(design.if_hz)
    print(f"mode {mode}: centre {band.centre:.1f} Hz, bandwidth {band.bandwidth:.1f} Hz, "
          f"image rejection {rejection.i_db:.3f} / {rejection.q_db:.3f} dB")
    assert band.centre == pytest.approx(design.if_hz, rel=1e-6)
    assert band.bandwidth == pytest.approx(design.if_hz, rel=1e-6)
    assert rejection.i_db == pytest.approx(IDEAL_REJECTION_DB, abs=1e-6)
    assert rejection.q_db == pytest.approx(IDEAL_REJECTION_DB, abs=1e-6)
    assert IDEAL_REJECTION_DB == pytest.approx(36.1, abs=0.05)

    # Compare the shape with a third-order Butterworth shifted to the IF
    gain = np.abs(result.h_ii - 1j * result.h_iq)
    offset = (freq - design.if_hz) / (design.if_hz / 2)
    expected = 4.0 / np.sqrt(1 + offset ** 6)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_ideal_prototype_rejects_the_image_at_both_outputs():
    i_db, q_db = model.image_rejection_at_if(model.prototype(0))
    assert i_db[0] == pytest.approx(IDEAL_REJECTION_DB, abs=1e-6)
    assert q_db[0] == pytest.approx(IDEAL_REJECTION_DB, abs=1e-6)


def test_swapped_inputs_move_the_passband_to_minus_if():
    design = model.prototype(0)
    freq = sweep(0)
    result = model.response(design, freq)
    swapped = model.Response(freq, result.h_iq, result.h_ii, result.h_qq, result.h_qi)
    assert swapped.image_rejection(design.if_hz).worst_db == pytest.approx(-IDEAL_REJECTION_DB, abs=1e-6)


# I/Q imbalance

@pytest.mark.parametrize("names, i_db, q_db", [
    (Q_INPUT_PATH, 33.3, 29.2),
    (Q_INPUT_RESISTORS, 33.8, 29.6),
])
def test_high_q_input_resistance_lowers_the_rejection(names, i_db, q_db):
    design = model.prototype(0)
    factors = {name: 1.05 for name in names}
    rejection_i, rejection_q = model.image_rejection_at_if(design, factors)
    print(f"{', '.join(names)} 5 % high: {rejection_i[0]:.2f} dB at I, {rejection_q[0]:.2f} dB at Q")
    assert rejection_i[0] == pytest.approx(i_db, abs=0.1)
    assert rejection_q[0] == pytest.approx(q_db, abs=0.1)


@pytest.mark.parametrize("path", ["i", "q"])
def test_sweep_reports_the_lower_output(path):
    design = model.prototype(0)
    names = [f"{kind}_{path}{side}" for kind in ("source", "input") for side in "pn"]
    i_db, q_db = model.image_rejection_at_if(design, {name: 1.05 for name in names})

    # Rebuild the four transfer functions with the imbalance and measure them
    freq = sweep(0)
    system = model._System(design, freq, {name: 1.05 for name in names})
    h_ii, h_qi = system.outputs(model.DRIVE_I)
    h_iq, h_qq = system.outputs(model.DRIVE_Q)
    result = model.Response(freq, h_ii[0], h_iq[0], h_qi[0], h_qq[0]).image_rejection(design.if_hz)
    assert result.i_db == pytest.approx(i_db[0], abs=0.01)
    assert result.q_db == pytest.approx(q_db[0], abs=0.01)
    assert result.worst_db == pytest.approx(min(i_db[0], q_db[0]), abs=0.01)


def test_worst_output_follows_the_imbalance_in_both_orders():
    design = model.prototype(0)
    q_high = model.image_rejection_at_if(design, {name: 1.05 for name in Q_INPUT_PATH})
    i_high = model.image_rejection_at_if(design, {name: 1.05 for name in
                                                  ("source_ip", "source_in", "input_ip", "input_in")})
    assert np.argmin([q_high[0][0], q_high[1][0]]) != np.argmin([i_high[0][0], i_high[1][0]])
    assert min(q_high[0][0], q_high[1][0]) == pytest.approx(min(i_high[0][0], i_high[1][0]), abs=0.2)


# Finite OTA

def test_finite_unity_gain_without_lead_narrows_the_bandwidth():
    ota = model.Ota(gain=1000, unity_hz=20e6, second_pole_hz=200e6)
    design = model.prototype(0, ota=ota)
    band = model.response(design, sweep(0)).passband()
    print(f"fu 20 MHz, no lead resistor: bandwidth {band.bandwidth / 1e6:.3f} MHz, centre {band.centre / 1e6:.3f} MHz")
    assert band.bandwidth < 0.9 * design.if_hz


def test_lead_resistor_restores_the_bandwidth():
    ota = model.Ota(gain=1000, unity_hz=20e6, second_pole_hz=200e6)
    plain = model.prototype(0, ota=ota)
    omega = 2 * math.pi * ota.unity_hz
    led = replace(plain, banks={section: replace(bank, series_ohms=1 / (bank.farads * omega))
                                for section, bank in plain.banks.items()})
    narrow = model.response(plain, sweep(0)).passband().bandwidth
    restored = model.response(led, sweep(0)).passband().bandwidth
    print(f"bandwidth {narrow / 1e6:.3f} MHz without and {restored / 1e6:.3f} MHz with the lead resistor")
    assert abs(restored - plain.if_hz) < abs(narrow - plain.if_hz) / 3


def test_ota_first_pole_meets_the_unity_gain_frequency():
    ota = model.Ota(gain=500, unity_hz=30e6, second_pole_hz=90e6)
    assert abs(1 / ota.inverse_gain([ota.unity_hz])[0]) == pytest.approx(1.0, rel=1e-9)
    assert abs(1 / ota.inverse_gain([1.0])[0]) == pytest.approx(500, rel=1e-6)


# Noise

def test_input_resistors_refer_to_their_own_noise():
    design = model.prototype(0)
    freq = sweep(0)
    result = model.response(design, freq)
    powers = model.noise_contributions(design, freq)
    branch = np.abs(result.h_ii) ** 2 + np.abs(result.h_iq) ** 2
    inputs = sum(powers[name] for name in powers if name.split("_")[0] in ("source", "input"))
    kelvin = design.temperature_c + 273.15
    expected = 2 * 4 * model.BOLTZMANN * kelvin * (model.SOURCE_OHMS + model.DESIGN_OHMS["input"])
    assert np.allclose(inputs / branch, expected, rtol=1e-9)


def test_ota_noise_adds_to_the_resistors():
    quiet = model.prototype(0)
    freq = sweep(0)
    noisy_ota = model.Ota(gain=math.inf, unity_hz=math.inf, second_pole_hz=math.inf,
                          noise_hz=(1e5, 1e7), noise_density=(20e-9, 20e-9))
    noisy = model.prototype(0, ota=noisy_ota)
    resistors_only = model.referred_noise(quiet, freq)
    both = model.referred_noise(noisy, freq)
    print(f"referred noise {1e6 * resistors_only:.2f} uVrms from the resistors, {1e6 * both:.2f} uVrms with OTAs")
    assert both > resistors_only * 1.2
    assert resistors_only > math.sqrt(8 * model.BOLTZMANN * 300.15 * 12.5e3 * 1e6)


# Agreement

@pytest.mark.parametrize("model_db, transistor_db", [(31.0, 35.0), (35.0, 31.0)])
def test_agreement_is_a_magnitude(model_db, transistor_db):
    assert model.agreement_db(model_db, transistor_db) == pytest.approx(4.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, "garbled", None])
def test_agreement_of_an_unreadable_figure_fails(value):
    with pytest.raises(ModelError):
        model.agreement_db(value, 35.0)
    with pytest.raises(ModelError):
        model.agreement_db(35.0, value)


# Mismatch yield

def test_yield_repeats_with_its_seed_and_falls_with_sigma():
    design = model.prototype(1)
    small = model.Sigmas({name: 0.001 for name in model.DESIGN_OHMS}, 0.0005, 0.01, 0.01)
    large = model.Sigmas({name: 0.05 for name in model.DESIGN_OHMS}, 0.05, 0.01, 0.01)
    first = model.image_rejection_yield(design, small, 200, seed=7)
    again = model.image_rejection_yield(design, small, 200, seed=7)
    spread = model.image_rejection_yield(design, large, 200, seed=7)
    print(f"yield {first.percent:.1f} % (lowest {first.lowest_db:.2f} dB) and "
          f"{spread.percent:.1f} % (lowest {spread.lowest_db:.2f} dB)")
    assert first == again
    assert first.percent == 100.0
    assert first.lowest_db < IDEAL_REJECTION_DB
    assert spread.percent < 100.0


def test_yield_needs_a_draw():
    with pytest.raises(ModelError, match="at least 1"):
        model.draw_factors(model.prototype(0), model.Sigmas({n: 0 for n in model.DESIGN_OHMS}, 0, 0, 0), 0, 1)


# Bad block figures

@pytest.mark.parametrize("settings, message", [
    ({"gain": math.nan, "unity_hz": 20e6, "second_pole_hz": 100e6}, "gain"),
    ({"gain": "many", "unity_hz": 20e6, "second_pole_hz": 100e6}, "gain"),
    ({"gain": 1000, "unity_hz": -1, "second_pole_hz": 100e6}, "unity-gain"),
    ({"gain": 1000, "unity_hz": 20e6, "second_pole_hz": math.nan}, "second pole"),
    ({"gain": 1000, "unity_hz": 20e6, "second_pole_hz": 100e6, "input_farads": math.inf}, "input"),
    ({"gain": 1000, "unity_hz": 20e6, "second_pole_hz": 100e6, "noise_hz": (1e5, 1e7),
      "noise_density": (1e-8,)}, "noise"),
    ({"gain": 1000, "unity_hz": 20e6, "second_pole_hz": 100e6, "noise_hz": (1e5, 1e7),
      "noise_density": (1e-8, math.nan)}, "noise"),
])
def test_bad_ota_figures_fail(settings, message):
    with pytest.raises(ModelError, match=message):
        model.Ota(**settings)


@pytest.mark.parametrize("settings", [{"farads": 0}, {"farads": math.nan}, {"farads": 1e-12, "series_ohms": -5},
                                      {"farads": "3p"}])
def test_bad_bank_figures_fail(settings):
    with pytest.raises(ModelError):
        model.Bank(**settings)


def test_missing_section_fails():
    design = model.prototype(0)
    with pytest.raises(ModelError, match="section 2 has no OTA"):
        model.Filter(if_hz=1e6, otas={1: model.IDEAL_OTA, 3: model.IDEAL_OTA}, banks=design.banks)
    with pytest.raises(ModelError, match="section 3 has no bank"):
        model.Filter(if_hz=1e6, otas=design.otas, banks={1: design.banks[1], 2: design.banks[2]})
    with pytest.raises(ModelError, match="resistor scale"):
        replace(design, resistor_scale=math.nan)


def test_noise_outside_the_table_fails():
    ota = model.Ota(gain=1000, unity_hz=20e6, second_pole_hz=100e6, noise_hz=(1e6, 1e7),
                    noise_density=(2e-8, 2e-8))
    with pytest.raises(ModelError, match="noise table"):
        model.output_noise(model.prototype(0, ota=ota), sweep(0))


# Block readers

def synthetic_ota(freq, gain=800.0, unity=25e6, second=80e6):
    ota = model.Ota(gain=gain, unity_hz=unity, second_pole_hz=second)
    return 1 / ota.inverse_gain(freq)


def test_fit_recovers_a_two_pole_amplifier():
    freq = np.logspace(3, 9, 121)
    ota = blocks.fit_ota(freq, synthetic_ota(freq), (0.25e6, 4e6), input_admittance=1j * 2 * np.pi * freq * 20e-15)
    print(f"fitted A0 {ota.gain:.1f}, fu {ota.unity_hz / 1e6:.3f} MHz, p2 {ota.second_pole_hz / 1e6:.2f} MHz")
    assert ota.gain == pytest.approx(800.0, rel=1e-3)
    assert ota.unity_hz == pytest.approx(25e6, rel=2e-3)
    assert ota.second_pole_hz == pytest.approx(80e6, rel=2e-3)
    assert ota.input_farads == pytest.approx(40e-15, rel=1e-6)


def test_fit_follows_the_band_not_the_crossing():
    freq = np.logspace(3, 9, 121)
    s = 2j * np.pi * freq
    zero = 1 + s / (2 * np.pi * 30e6)
    gain = synthetic_ota(freq) / zero
    ota = blocks.fit_ota(freq, gain, (0.25e6, 4e6))
    fitted = 1 / ota.inverse_gain(freq)
    band = (freq >= 0.5e6) & (freq <= 2e6)
    error = np.max(np.abs(fitted[band] / gain[band] - 1))
    print(f"largest gain error from 0.5 to 2 MHz: {100 * error:.2f} %")
    assert error < 0.02


@pytest.mark.parametrize("band, message", [((0.5e3, 4e6), "outside"), ((4e6, 0.25e6), "outside"),
                                           ((1e6, 1.05e6), "fewer than three")])
def test_fit_band_must_lie_in_the_sweep(band, message):
    freq = np.logspace(3, 9, 121)
    with pytest.raises(ModelError, match=message):
        blocks.fit_ota(freq, synthetic_ota(freq), band)


def test_fit_of_a_rising_phase_fails():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(ModelError, match="no two real poles"):
        blocks.fit_ota(freq, np.conj(synthetic_ota(freq)), (0.25e6, 4e6))


@pytest.mark.parametrize("spoil, message", [
    (lambda gain: np.where(np.arange(gain.size) == 40, np.nan, gain), "not finite"),
    (lambda gain: gain * 1e-4, "not above 1"),
    (lambda gain: gain * 1e6, "stays above 1"),
    (lambda gain: gain[:2], "three"),
])
def test_fit_of_a_garbled_sweep_fails(spoil, message):
    freq = np.logspace(3, 9, 121)
    gain = spoil(synthetic_ota(freq))
    with pytest.raises(ModelError, match=message):
        blocks.fit_ota(freq[:gain.size], gain, (0.25e6, 4e6))


def test_bank_reader_splits_series_and_shunt():
    freq = np.logspace(5, 7, 41)
    s = 2j * np.pi * freq
    series = 1 / (2.5e3 + 1 / (s * 3.2e-12))
    shunt = s * 0.15e-12
    bank = blocks.read_bank(freq, -(series + shunt), series, 1e6)
    assert bank.farads == pytest.approx(3.2e-12, rel=1e-3)
    assert bank.series_ohms == pytest.approx(2.5e3, rel=1e-3)
    assert bank.shunt_farads == pytest.approx(0.15e-12, rel=1e-3)


def section_text(section, lines):
    """Wrap capacitor lines in a section with the nets that the wiring sums."""
    return "\n".join([f".subckt pole{section} vgip vgin vgqp vgqn xip xin xqp xqn vss", *lines, f".ends pole{section}", ""])


def test_section_wiring_sums_every_capacitor_on_a_net():
    print("summing the wiring of one extracted section")
    text = section_text(2, ["Cw0 vgip vss 1e-14", "Cw1 vgip xip 2e-15", "Cw2 other vdd 5e-15", "x1 a b c model"])
    wiring = blocks.section_wiring(text, 2)
    assert wiring["vgip"] == pytest.approx(12e-15)
    assert wiring["xip"] == pytest.approx(2e-15)
    assert wiring["vgqn"] == 0.0


def test_section_wiring_reads_its_own_section():
    text = section_text(1, ["Cw0 vgip vss 1e-14"]) + section_text(3, ["Cw0 vgip vss 3e-14"])
    assert blocks.section_wiring(text, 1)["vgip"] == pytest.approx(10e-15)
    assert blocks.section_wiring(text, 3)["vgip"] == pytest.approx(30e-15)


@pytest.mark.parametrize("text, message", [
    ("* no section here\n", "no subcircuit pole1"),
    (".subckt pole1 vgip vss\nCw0 vgip vss lots\n.ends pole1\n", "unreadable capacitor value"),
    (".subckt pole1 vgip vss\nCw0 vgip\n.ends pole1\n", "unreadable capacitor line"),
])
def test_section_wiring_of_a_garbled_netlist_fails(text, message):
    with pytest.raises(ModelError, match=message):
        blocks.section_wiring(text, 1)


@pytest.mark.parametrize("text, farads", [("40f", 40e-15), ("1.5e-14", 15e-15), ("2p", 2e-12), ("3.3meg", 3.3e6),
                                          ("10fF", 10e-15), (".5u", 0.5e-6)])
def test_spice_values_read_with_their_scale(text, farads):
    assert blocks.spice_value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["lots", "{wire}", "", "f5", "e-14"])
def test_unreadable_spice_value_fails(text):
    with pytest.raises(ModelError, match="unreadable value"):
        blocks.spice_value(text)


def test_between_wiring_maps_the_top_level_nets():
    print("reading the estimate between sections from a top level")
    top = "\n".join([".subckt licpoly v1ip x1ip v2qn x3in vss", "cbv1ip v1ip vss 5f", "cbx1ip x1ip vss 40f",
                      "cbv2qn v2qn vss 6f", "cbx3in x3in vss 41f", "cother v1 vss 1p", ".ends licpoly"])
    wiring = blocks.between_wiring(top)
    assert wiring[1]["vgip"] == pytest.approx(5e-15) and wiring[1]["xip"] == pytest.approx(40e-15)
    assert wiring[2]["vgqn"] == pytest.approx(6e-15) and wiring[3]["xin"] == pytest.approx(41e-15)
    assert wiring[1]["vgin"] == 0.0 and wiring[2]["vgip"] == 0.0


def test_between_wiring_of_the_design_covers_every_port():
    print("reading the estimate between sections from spice/licpoly.sp")
    wiring = blocks.between_wiring()
    for section in model.SECTIONS:
        assert all(wiring[section][net] > 0 for net in blocks.VIRTUAL_GROUNDS + blocks.OUTPUTS)


def test_between_wiring_of_a_garbled_top_fails():
    with pytest.raises(ModelError, match="unreadable capacitor value"):
        blocks.between_wiring(".subckt licpoly v1ip vss\ncbv1ip v1ip vss {wire}\n.ends licpoly\n")
    with pytest.raises(ModelError, match="no subcircuit licpoly"):
        blocks.between_wiring("* empty\n")


def test_filter_wiring_adds_the_estimate_to_each_section():
    print("adding the estimate between sections to the extracted wiring")
    netlist = "".join(section_text(section, [f"Cw0 vgip vss {section}e-14", "Cw1 xqn vss 2e-13"])
                      for section in model.SECTIONS)
    top = ".subckt licpoly v1ip v2ip v3ip vss\ncbv1ip v1ip vss 5f\ncbv2ip v2ip vss 5f\ncbv3ip v3ip vss 5f\n.ends\n"
    wiring = blocks.filter_wiring(netlist, top)
    for section in model.SECTIONS:
        assert wiring[section]["vgip"] == pytest.approx(section * 1e-14 + 5e-15)
        assert wiring[section]["xqn"] == pytest.approx(2e-13)
    parameters = blocks.replica_wiring(wiring, np.max)
    assert parameters["wire_vg2"] == pytest.approx(25e-15) and parameters["wire_out3"] == pytest.approx(2e-13)
    assert blocks.replica_wiring(wiring, np.mean)["wire_vg1"] == pytest.approx(15e-15 / 4)


def test_filter_wiring_without_a_section_fails():
    with pytest.raises(ModelError, match="no subcircuit pole3"):
        blocks.filter_wiring(section_text(1, []) + section_text(2, []))


def test_a_run_without_mismatch_fails():
    with pytest.raises(ModelError, match="drew no mismatch"):
        blocks._relative_sigma("resistor ladder", [100e3] * 8)
