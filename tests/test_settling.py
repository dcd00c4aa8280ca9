import sys
from pathlib import Path

import numpy as np
import pytest

from settling import settle_time, worst


def exponential(tau, step=0.3, offset=0.1):
    times = np.linspace(0, 40e-9, 40001)
    values = np.where(times < 10e-9, offset, offset + step * (1 - np.exp(-(times - 10e-9) / tau)))
    return times, values


def test_settling_of_a_single_pole():
    tau = 1e-9
    times, values = exponential(tau)
    # judged against the value at 30 ns, which is itself 2e-9 short of the final
    found, step = settle_time(times, values, 10e-9, 30e-9)
    assert found == pytest.approx(tau * np.log(1000), rel=0.01)
    assert step == pytest.approx(0.3, rel=1e-3)


def test_settling_scales_with_the_time_constant():
    fast, _ = settle_time(*exponential(0.5e-9), 10e-9, 30e-9)
    slow, _ = settle_time(*exponential(1e-9), 10e-9, 30e-9)
    assert slow / fast == pytest.approx(2, rel=0.02)


def test_a_falling_step_settles_alike():
    times, values = exponential(1e-9, step=-0.3)
    found, step = settle_time(times, values, 10e-9, 30e-9)
    assert found == pytest.approx(1e-9 * np.log(1000), rel=0.01)
    assert step < 0


def test_an_unsettled_waveform_takes_the_whole_window():
    times, values = exponential(20e-9)
    found, _ = settle_time(times, values, 10e-9, 12e-9)
    assert found == pytest.approx(2e-9, rel=0.01)


def test_worst_picks_the_larger_in_either_order():
    assert worst({"swap": 7.0, "integration": 5.0}) == ("swap", 7.0)
    assert worst({"swap": 5.0, "integration": 7.0}) == ("integration", 7.0)


def test_bad_input_fails():
    times, values = exponential(1e-9)
    with pytest.raises(ValueError):
        settle_time(times, values, 10e-9, 50e-9)
    with pytest.raises(ValueError):
        settle_time(times, np.full_like(values, np.nan), 10e-9, 30e-9)
    with pytest.raises(ValueError):
        settle_time(times, np.zeros_like(values), 10e-9, 30e-9)
    with pytest.raises(ValueError):
        worst({})


def test_cycles_to_stay_counts_from_the_last_excursion():
    from settling import cycles_to_stay
    times = np.arange(0, 100.0, 0.1)
    values = np.where(times < 33.3, 0.5, 0.55)
    starts = np.arange(0, 100.0, 10.0)
    assert cycles_to_stay(times, values, 0.55, 0.02, starts) == 4
    assert cycles_to_stay(times, np.full_like(times, 0.55), 0.55, 0.02, starts) == 0
    with pytest.raises(ValueError):
        cycles_to_stay(times, np.where(times < 99.95, 0.5, 0.55), 0.55, 0.02, starts)


def synthetic_cycles(steps):
    """Two-phase waveforms with one swap and one integration step per cycle, each a 1 ns exponential."""
    import settle_post
    period, start = settle_post.PERIOD, settle_post.START
    times = np.arange(0, start + (len(steps) + 1) * period, 5e-12)
    phase = ((times - start) / period) % 1
    cycle = np.floor((times - start) / period).astype(int)
    p1 = np.where((times > start) & (phase > 0.02) & (phase < 0.48), 1.2, 0.0)
    p2 = np.where((times > start) & (phase > 0.52) & (phase < 0.98), 1.2, 0.0)
    output = np.zeros_like(times)
    level = 0.0
    for n, (swap, integration) in enumerate(steps):
        begin = start + n * period
        swap_time, integrate_time = 1e-9, 0.5e-9
        middle = begin + 0.52 * period
        inside = (times >= begin) & (times < middle)
        output[inside] = level + swap * (1 - np.exp(-(times[inside] - begin) / swap_time))
        level += swap
        second = (times >= middle) & (times < begin + period)
        output[second] = level + integration * (1 - np.exp(-(times[second] - middle) / integrate_time))
        level += integration
    output[cycle >= len(steps)] = level
    return times, output, p1, p2


def test_largest_steps_are_picked_in_either_order():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import settle_post
    for steps in ([(0.1, 0.05), (0.4, -0.02)], [(0.4, -0.02), (0.1, 0.05)]):
        times, output, p1, p2 = synthetic_cycles(steps)
        swap, integration = settle_post.largest_steps(times, output, p1, p2, 1.2, range(len(steps)))
        assert abs(swap[2]) == pytest.approx(0.4, rel=0.01)
        assert abs(integration[2]) == pytest.approx(0.05, rel=0.01)
        assert swap[1] == pytest.approx(1e-9 * np.log(1000), rel=0.05)


def test_settled_value_refuses_a_drifting_tail():
    from settling import settled_value
    flat = np.concatenate([np.full(30, 0.3), np.full(20, 0.1)])
    assert settled_value(flat, 10, 0.005) == pytest.approx(0.1)
    falling = 0.1 + 0.2 * np.exp(-np.arange(50) / 30)
    with pytest.raises(ValueError):
        settled_value(falling, 10, 0.005)
    rising = 0.1 - 0.2 * np.exp(-np.arange(50) / 30)
    with pytest.raises(ValueError):
        settled_value(rising, 10, 0.005)
    with pytest.raises(ValueError):
        settled_value(np.full(15, 0.1), 10, 0.005)
    with pytest.raises(ValueError):
        settled_value(np.concatenate([np.full(19, 0.1), [np.nan]]), 10, 0.005)
