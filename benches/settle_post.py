"""Settling of the first integrator in the cycles with the largest swap and integration steps."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from settling import settle_time, worst  # noqa: E402

FIRST, LAST = 40, 70
START, PERIOD = 5e-9, 1 / 42.8e6


def edges(times, level, threshold, rising):
    above = level > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    return np.array([times[i] + (times[i + 1] - times[i]) * (threshold - level[i]) / (level[i + 1] - level[i]) for i in index])


def cycle_windows(times, p2, p1e, p2e, supply, cycle):
    """(start of the cycle, P1E falling, P2 rising, next P2E falling) of a cycle.

    Each phase is timed up to the fall of its early phase, which opens the summing-node switches
    and freezes the charge. P1 and P2 fall a few gates later and kick the output.
    """
    begin, finish = START + cycle * PERIOD, START + (cycle + 1) * PERIOD
    p1e_falls = [t for t in edges(times, p1e, supply / 2, False) if begin < t < finish]
    p2_rises = [t for t in edges(times, p2, supply / 2, True) if begin < t < finish]
    if len(p1e_falls) != 1 or len(p2_rises) != 1:
        raise ValueError(f"cycle {cycle} has {len(p1e_falls)} P1E falling and {len(p2_rises)} P2 rising edges")
    if not p1e_falls[0] < p2_rises[0]:
        raise ValueError(f"P1E of cycle {cycle} falls after P2 rises")
    # P2E falls just after the next cycle begins
    p2e_falls = [t for t in edges(times, p2e, supply / 2, False) if t > p2_rises[0]]
    if not p2e_falls:
        raise ValueError(f"P2 of cycle {cycle} never ends in the run")
    return begin, p1e_falls[0], p2_rises[0], p2e_falls[0]


def phase_steps(times, output, p2, p1e, p2e, supply, cycles):
    """(phase, cycle, settling time, step) of the swap and the integration of every cycle."""
    found = []
    for cycle in cycles:
        begin, p1e_fall, p2_rise, p2e_fall = cycle_windows(times, p2, p1e, p2e, supply, cycle)
        found.append(("swap", cycle, *settle_time(times, output, begin, p1e_fall)))
        found.append(("integration", cycle, *settle_time(times, output, p2_rise, p2e_fall)))
    return found


def largest_steps(found):
    """(cycle, time, step) of the largest swap step and of the largest integration step."""
    swap, integration = ([(cycle, time, step) for kind, cycle, time, step in found if kind == name]
                         for name in ("swap", "integration"))
    return max(swap, key=lambda item: abs(item[2])), max(integration, key=lambda item: abs(item[2]))


def slowest_large_step(found):
    """Slowest settling (cycle, time, step) among the steps of at least half the largest one in their phase.

    A small step is judged against 0.1% of itself, which the switching kicks alone can exceed, so
    those are left out.
    """
    largest = {name: max(abs(step) for kind, _, _, step in found if kind == name) for name in ("swap", "integration")}
    large = [(cycle, time, step) for kind, cycle, time, step in found if abs(step) >= largest[kind] / 2]
    return max(large, key=lambda item: item[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))
    table = np.loadtxt(folder / "settle.txt", ndmin=2)
    if table.shape[1] != 8:
        sys.exit("settle.txt needs four vectors")
    times, output, p2, p1e, p2e = (table[:, column] for column in (0, 1, 3, 5, 7))
    found = phase_steps(times, output, p2, p1e, p2e, supply, range(FIRST, LAST + 1))
    swap, integration = largest_steps(found)
    print(f"swap_cycle = {swap[0]}")
    print(f"swap_step_v = {swap[2]:.4f}")
    print(f"t_swap_ns = {swap[1] * 1e9:.4f}")
    print(f"integration_cycle = {integration[0]}")
    print(f"integration_step_v = {integration[2]:.4f}")
    print(f"t_integration_ns = {integration[1] * 1e9:.4f}")
    cycle, time, step = slowest_large_step(found)
    print(f"slowest_cycle = {cycle}")
    print(f"slowest_step_v = {step:.4f}")
    print(f"t_slowest_ns = {time * 1e9:.4f}")

    # the row takes the worst: a step half the largest can settle slower than the largest
    _, slowest = worst({"swap": swap[1], "integration": integration[1], "large step": time})
    print(f"t_settle_ns = {slowest * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"settle_post: {error}")
