import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "modulator.py"
spec = importlib.util.spec_from_file_location("modulator_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.mark.parametrize("cycles", [64, 128, 576])
def test_a_segment_takes_up_the_tone_where_the_last_left_it(cycles):
    offset = cycles * bench.PERIOD
    local = np.linspace(0, 3 * bench.PERIOD, 7)
    whole = np.sin(2 * np.pi * bench.TONE * (local + offset - bench.START))
    segment = np.sin(2 * np.pi * bench.TONE * local + np.radians(bench.tone_phase(offset)))
    assert np.max(np.abs(whole - segment)) < 1e-9
    # a sign slip or a quarter-cycle slip would not pass
    assert np.max(np.abs(whole + segment)) > 0.5


def test_the_first_segment_outlasts_reset():
    # later segments hold reset at its released level
    assert bench.SEGMENT * bench.PERIOD > bench.cycle_start(bench.RELEASE) + 100e-12
