"""Model bench"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import blocks, drawn, measure, model, ngspice, sweep  # noqa: E402

DRAWS = 1000
SEED = 20261
UNIT_LINE = re.compile(r"^rppd_unit_ohms = (\S+)\s*$", re.MULTILINE)
BLOCK_OUTPUTS = ("model_op.raw", "model_ac.raw", "model_noise_s1.raw", "model_noise_s2.raw", "model_noise_s3.raw")


class ModelBenchError(sweep.BenchError):
    """A model run that cannot give its figures."""


def transistor_responses(corner, search, reuse):
    """Return the filter's responses in both modes at the searched code, from the search where it can."""
    code = search.choice.code
    if reuse and code == sweep.NOMINAL_CODE:
        sweep.report("transistor response at the search's own conditions and the nominal code, taken from the search")
        folder = search.folders[code]
        return {mode: sweep.read_response(folder, f"sweep_m{mode}_c{code}") for mode in sweep.MODES}
    responses, _ = sweep.measure_corner(corner, code)
    return responses


def prepare_blocks(corner, name, header, code, parameters, extra):
    """Lay out a block run folder with the header, the cells and the bench's own files."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench_header.spice").write_text(header)
    (folder / "bench_cells.spice").write_text(corner.netlist.read_text())
    lines = ["* bench setup of the model bench", f".param code={int(code)}"]
    lines += [f".param {key}={value:.6g}" for key, value in parameters.items()]
    (folder / "bench_setup.spice").write_text("\n".join(lines) + "\n")
    for file_name, text in extra.items():
        (folder / file_name).write_text(text)
    return folder


def run_blocks(corner, code, wiring):
    """Simulate the OTAs in their loads, the banks and the unit rppd at the corner."""
    netlist_text = corner.netlist.read_text()
    try:
        replicas, summaries = drawn.cut_all(netlist_text)
    except drawn.DrawnError as error:
        raise ModelBenchError(str(error)) from error
    for summary in summaries:
        sweep.report(summary)

    # Load each section's replica with its own wiring
    # Each load gets the mean over the four nets of each kind.
    parameters = blocks.replica_wiring(wiring, np.mean)
    folder = prepare_blocks(corner, "blocks", corner.header, code, parameters, {"bench_drawn.spice": replicas})
    sweep.report(f"block run at code {code}: OTAs in their loads, banks and the unit rppd")
    sweep.run_deck(folder, "model_blocks.sp", BLOCK_OUTPUTS, corner.temp, corner.vdd)
    log_text = (folder / "model_blocks.sp.log").read_text()

    # Check the OTAs' output common mode
    point = sweep.single_plot(folder / "model_op.raw")
    half = float(np.real(point["v(vdd)"][0])) / 2
    for section in model.SECTIONS:
        for mode in model.MODES:
            tag = f"s{section}_{model.SUFFIX[mode]}"
            positive = float(np.real(point[f"v(outp_{tag})"][0]))
            negative = float(np.real(point[f"v(outn_{tag})"][0]))
            if abs((positive + negative) / 2 - half) > sweep.CM_LIMIT_V or abs(positive - negative) > sweep.CM_LIMIT_V:
                raise ModelBenchError(f"OTA {tag} sits at {positive:.4f} and {negative:.4f} V in the block run, "
                                      f"more than {1e3 * sweep.CM_LIMIT_V:.0f} mV from vdd/2")

    # Read the unit resistor
    matches = UNIT_LINE.findall(log_text)
    if len(matches) != 1:
        raise ModelBenchError(f"the block run printed {len(matches)} unit resistor values, expected 1")
    try:
        unit_ohms = float(matches[0])
    except ValueError as error:
        raise ModelBenchError(f"unreadable unit resistor value {matches[0]!r}") from error
    return folder, unit_ohms


def build_designs(folder, unit_ohms, wiring, temperature):
    """Build the model of each mode from the block run alone."""
    sweep_plot = sweep.single_plot(folder / "model_ac.raw")
    freq = np.real(sweep_plot.scale)
    noise = {section: sweep.single_plot(folder / f"model_noise_s{section}.raw") for section in model.SECTIONS}
    wire = {f"vg{section}{net[2:]}": wiring[section][net] for section in model.SECTIONS
            for net in blocks.VIRTUAL_GROUNDS}

    designs = {}
    for mode in model.MODES:
        otas, banks = {}, {}
        for section in model.SECTIONS:
            tag = f"s{section}_{model.SUFFIX[mode]}"
            drive = sweep_plot[f"v(inp_{tag})"] - sweep_plot[f"v(inn_{tag})"]
            gain = (sweep_plot[f"v(outp_{tag})"] - sweep_plot[f"v(outn_{tag})"]) / drive
            noise_table = {}
            if mode == 0:
                spectrum = noise[section]
                noise_table = {"noise_freq": np.real(spectrum.scale),
                               "noise_density": np.real(spectrum["inoise_spectrum"])}
            otas[section] = blocks.fit_ota(freq, gain, model.fit_band(mode),
                                           input_admittance=-sweep_plot[f"i(vinp_{tag})"] / drive, **noise_table)
            banks[section] = blocks.read_bank(freq, sweep_plot[f"i(vbankvg_{tag})"], sweep_plot[f"i(vbankout_{tag})"],
                                              model.IF_HZ[mode])
            ota, bank = otas[section], banks[section]
            low, high = model.fit_band(mode)
            sweep.report(f"  section {section}, mode {model.SUFFIX[mode]}: A(s) fitted from {low / 1e6:g} to "
                         f"{high / 1e6:g} MHz, A0 {20 * math.log10(ota.gain):.1f} dB, "
                         f"fu {ota.unity_hz / 1e6:.2f} MHz, p2 {ota.second_pole_hz / 1e6:.1f} MHz, "
                         f"input {1e15 * ota.input_farads:.0f} fF; bank {1e12 * bank.farads:.4f} pF, "
                         f"{bank.series_ohms / 1e3:.2f} kohm, shunt {1e15 * bank.shunt_farads:.0f} fF")
        designs[mode] = model.Filter(if_hz=model.IF_HZ[mode], otas=otas, banks=banks, wire_farads=wire,
                                     resistor_scale=unit_ohms / model.UNIT_OHMS, temperature_c=temperature)
    return designs


def run_mismatch(corner, code):
    """Simulate the unit devices with the kit's mismatch models and return their sigmas."""
    header = ngspice.switch_to_mismatch(corner.header)
    folder = prepare_blocks(corner, "mismatch", header, code, {}, {"bench_units.spice": blocks.mismatch_units()})
    sweep.report("mismatch run of the unit resistors, banks and OTA copies")
    sweep.run_deck(folder, "model_mismatch.sp", ("mismatch_op.raw", "mismatch_ac.raw"), corner.temp, corner.vdd)
    sigmas = blocks.mismatch_sigmas(sweep.single_plot(folder / "mismatch_op.raw"),
                                    sweep.single_plot(folder / "mismatch_ac.raw"))
    resistors = ", ".join(f"{kind} {100 * sigma:.3f} %" for kind, sigma in sigmas.resistors.items())
    sweep.report(f"  sigma of resistors: {resistors}")
    sweep.report(f"  sigma of banks {100 * sigmas.bank:.3f} %, OTA gain {100 * sigmas.ota_gain:.3f} %, "
                 f"OTA unity-gain frequency {100 * sigmas.ota_unity:.3f} %")
    return sigmas


def main():
    corner = sweep.corner_from_environment()
    sweep.report(f"model bench at {corner.temp:g} C and {corner.vdd:g} V")

    # Choose the code at 27 C and 1.2 V
    reuse = sweep.at_search_conditions(corner)
    search = sweep.walk_search(corner, split_code=sweep.NOMINAL_CODE if reuse else None)
    code = search.choice.code

    # Run the transistors and the blocks side by side
    # Each run has its own folder and one ngspice thread, and every one needs only the code.
    wiring = blocks.filter_wiring(corner.netlist.read_text())
    for section in model.SECTIONS:
        sweep.report(f"section {section} wiring with the estimate between sections: " +
                     ", ".join(f"{net} {1e15 * farads:.0f} fF" for net, farads in wiring[section].items()))
    with ThreadPoolExecutor(max_workers=4) as pool:
        response_run = pool.submit(transistor_responses, corner, search, reuse)
        noise_run = pool.submit(sweep.measure_noise, corner, code)
        block_run = pool.submit(run_blocks, corner, code, wiring)
        mismatch_run = pool.submit(run_mismatch, corner, code)
    responses = response_run.result()
    noise, _ = noise_run.result()
    folder, unit_ohms = block_run.result()
    sigmas = mismatch_run.result()

    # Build the model from the blocks
    sweep.report(f"unit rppd {unit_ohms / 1e3:.3f} kohm against {model.UNIT_OHMS / 1e3:.0f} kohm designed")
    designs = build_designs(folder, unit_ohms, wiring, corner.temp)

    # Compare the model with the transistors
    figures = {}
    for mode in model.MODES:
        suffix = model.SUFFIX[mode]
        measured = responses[mode]
        predicted = model.response(designs[mode], measured.freq)
        for source, result in (("transistor", measured), ("model", predicted)):
            rejection = measure.image_rejection(result.freq, result.h_ii, result.h_iq, result.h_qi, result.h_qq,
                                                model.IF_HZ[mode])
            band = result.passband()
            figures[f"{source}_irr_{suffix}_db"] = rejection.worst_db
            figures[f"{source}_fc_{suffix}_mhz"] = band.centre / 1e6
            figures[f"{source}_bw_{suffix}_mhz"] = band.bandwidth / 1e6
            sweep.report(f"mode {suffix}, {source}: image rejection {rejection.i_db:.2f} dB at I, "
                         f"{rejection.q_db:.2f} dB at Q; centre {band.centre / 1e6:.4f} MHz, "
                         f"bandwidth {band.bandwidth / 1e6:.4f} MHz")
    figures["model_noise_1m_uvrms"] = 1e6 * model.referred_noise(designs[0], responses[0].freq)
    figures["transistor_noise_1m_uvrms"] = 1e6 * noise

    # Record the yield over the mismatch draws
    figures["yield_draws"] = DRAWS
    for mode in model.MODES:
        suffix = model.SUFFIX[mode]
        result = model.image_rejection_yield(designs[mode], sigmas, DRAWS, SEED + mode)
        figures[f"yield_{suffix}_pct"] = result.percent
        figures[f"yield_min_{suffix}_db"] = result.lowest_db
        figures[f"yield_median_{suffix}_db"] = result.median_db

    # Print the figures, the row's last
    print(f"trim_code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    agreement = model.agreement_db(figures["model_irr_2m_db"], figures["transistor_irr_2m_db"])
    print(f"agreement_2m_db = {agreement:.4f}")


if __name__ == "__main__":
    sweep.run_bench("model", main)
