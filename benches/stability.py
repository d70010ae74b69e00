"""Stability bench"""

import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import blocks, drawn, ngspice, sweep  # noqa: E402

DECK = "stability.sp"
FIGURES = ("pm_diff_1m_deg", "pm_diff_2m_deg", "pm_cm_1m_deg", "pm_cm_2m_deg")
PRINTED = re.compile(r"^((?:ugf_mhz|margin_deg)_\w+|pm_\w+_deg) = (\S+)\s*$")


class StabilityError(sweep.BenchError):
    """A stability run that cannot give its margins."""


def main():
    corner = sweep.corner_from_environment()
    sweep.report(f"stability bench at {corner.temp:g} C and {corner.vdd:g} V")

    # Cut each section's OTA out of the netlist
    folder = corner.folder / "stability"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text()
    try:
        replicas, summaries = drawn.cut_all(netlist_text)
    except drawn.DrawnError as error:
        raise StabilityError(str(error)) from error
    for summary in summaries:
        sweep.report(summary)

    # Load each replica with the worst wiring of its section
    wires = blocks.replica_wiring(blocks.filter_wiring(netlist_text), np.max)
    sweep.report("replica wire loads: " + ", ".join(f"{name} {1e15 * farads:.0f} fF" for name, farads in wires.items()))

    # Lay out the run folder
    (folder / "bench_header.spice").write_text(corner.header)
    (folder / "bench_cells.spice").write_text(netlist_text)
    (folder / "bench_drawn.spice").write_text(replicas)
    setup = ["* wire loads of the replicas, written by benches/stability.py"]
    setup += [f".param {name}={farads:.6g}" for name, farads in wires.items()]
    (folder / "bench_setup.spice").write_text("\n".join(setup) + "\n")
    shutil.copy(sweep.BENCHES / DECK, folder / DECK)

    # Sweep every loop in both modes at codes 0 and 7
    sweep.report("sweeping the loops of nine replicas in both modes at codes 0 and 7")
    log_text = ngspice.run(DECK, folder)
    conditions = ngspice.check_conditions(log_text, corner.temp, corner.vdd)
    sweep.report(f"  {DECK} ran at {conditions.temp:g} C and {conditions.vdd:g} V")

    # Read the margins
    figures = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise StabilityError(f"unreadable figure: {line.strip()}") from error
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StabilityError(f"the deck printed no {', '.join(missing)}")
    unset = [name for name in FIGURES if abs(figures[name]) >= 999]
    if unset:
        raise StabilityError(f"no loop crossed unity for {', '.join(unset)}")

    # Print every loop, then the figures
    for name, value in figures.items():
        if name not in FIGURES:
            print(f"{name} = {value:.4g}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    sweep.run_bench("stability", main)
