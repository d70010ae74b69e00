"""Tuning loop boundary bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import logic, sweep, tuning  # noqa: E402

CORNER = "tt"
STEP = 1e-3
MOST_STEPS = 12
WORKERS = 7


def find_transition(corner, code, say):
    """Step the clock in 0.1% steps from the ideal edge of code until the loop's code crosses it.

    Returns the clock frequency halfway between the last two steps.
    """
    ideal = tuning.ideal_transition_hz(code)
    results = {}

    # Run the loop at one clock step
    def loop_code(step):
        if step not in results:
            clock = ideal * (1 + STEP * step)
            folder = corner.folder / f"code{code}" / f"step{step:+d}"
            run = tuning.run(folder, corner.header, corner.netlist, corner.temp, corner.vdd, clock_hz=clock,
                             run_time=tuning.SEARCH_TIME_S, idle_delay=tuning.SEARCH_IDLE_DELAY_S)
            results[step] = run.code
            say(f"  transition {code - 1}/{code}: clock {clock / 1e6:.4f} MHz ({step:+d} steps) gives code {run.code}")
        return results[step]

    # Walk towards the side where the code crosses
    # A higher clock shortens the integration, so the code falls as the clock rises.
    step = 0
    above = loop_code(step) >= code
    direction = 1 if above else -1
    for _ in range(MOST_STEPS):
        step += direction
        if (loop_code(step) >= code) != above:
            edge = ideal * (1 + STEP * (step - direction / 2))
            return edge, ideal
    raise tuning.LoopError(f"the loop's code did not cross {code - 1}/{code} within {MOST_STEPS} steps "
                           f"of {100 * STEP:g}% from {ideal / 1e6:.4f} MHz")


def main():
    corner = sweep.corner_from_environment(required=CORNER)
    print(f"tune_boundary bench at {corner.temp:g} C and {corner.vdd:g} V", flush=True)

    # Find the seven transitions side by side
    codes = range(1, 8)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edges = dict(zip(codes, pool.map(lambda code: find_transition(corner, code, sweep.report), codes)))

    # Compare each edge with its ideal
    # The RC that the loop ends on scales as one over the clock, so a clock
    # edge high by x percent is an RC edge low by about x percent.
    worst = 0.0
    for code, (edge, ideal) in edges.items():
        shift = 100 * (ideal / edge - 1)
        print(f"transition {code - 1}/{code}: ideal {ideal / 1e6:.4f} MHz, found {edge / 1e6:.4f} MHz, "
              f"shift {shift:+.3f} % of RC")
        worst = max(worst, abs(shift))
    print(f"shift_pct = {worst:.4f}")


if __name__ == "__main__":
    sweep.run_bench("tune_boundary", main, errors=(tuning.LoopError, logic.LogicError))
