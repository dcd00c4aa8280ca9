"""Cycles from the supply ramp until every OTA common mode stays within 20 mV of its settled value."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from settling import cycles_to_stay, settled_value  # noqa: E402

START, PERIOD, CYCLES = 5e-9, 1 / 42.8e6, 100
NAMES = ("cm1", "cm2", "sum1", "sum2")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "startup.txt", ndmin=2)
    if table.shape[1] != 2 * len(NAMES):
        sys.exit(f"startup.txt has {table.shape[1]} columns, not {2 * len(NAMES)}")
    times = table[:, 0]
    # The switch edges kick the common modes for a nanosecond or two, so each is read where the
    # circuit is sampled: at the end of P1 and at the end of P2.
    instants = np.sort(np.concatenate([START + PERIOD * (np.arange(CYCLES - 1) + fraction) for fraction in (0.49, 0.99)]))
    starts = instants - 0.49 * PERIOD
    counts = {}
    for index, name in enumerate(NAMES):
        values = np.interp(instants, times, table[:, 2 * index + 1])
        # The settled value is the mean of the last ten cycles, and a common mode that still
        # moves by more than 5 mV against the ten cycles before has not settled in the record.
        final = settled_value(values, 20, 0.005)
        counts[name] = cycles_to_stay(instants, values, final, 0.02, starts[::2])
        print(f"{name}_final_v = {final:.4f}")
        print(f"{name}_cycles = {counts[name]}")
    print(f"cycles = {max(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"startup_post: {error}")
