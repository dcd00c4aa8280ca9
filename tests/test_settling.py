import sys
from pathlib import Path

import numpy as np
import pytest

from settling import settle_time, settled_value, worst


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


def synthetic_cycles(steps, kick=0.0, swap_taus=None):
    """Phases and output with one swap and one integration step per cycle, each a 1 ns exponential.

    The early phases fall 0.4 ns ahead of P1 and P2, and the output is off by kick for the last 0.2 ns.
    """
    import settle_post
    period, start = settle_post.PERIOD, settle_post.START
    times = np.arange(0, start + (len(steps) + 1) * period, 5e-12)
    phase = ((times - start) / period) % 1
    cycle = np.floor((times - start) / period).astype(int)
    running = times > start
    early = 0.4e-9 / period
    p2 = np.where(running & (phase > 0.52) & (phase < 0.98), 1.2, 0.0)
    p1e = np.where(running & (phase > 0.02) & (phase < 0.48 - early), 1.2, 0.0)
    p2e = np.where(running & (phase > 0.52) & (phase < 0.98 - early), 1.2, 0.0)
    output = np.zeros_like(times)
    level = 0.0
    for n, (swap, integration) in enumerate(steps):
        begin = start + n * period
        middle = begin + 0.52 * period
        first = (times >= begin) & (times < middle)
        tau = swap_taus[n] if swap_taus else 1e-9
        output[first] = level + swap * (1 - np.exp(-(times[first] - begin) / tau))
        output[first & (phase > 0.48 - early / 2) & (phase < 0.48)] += kick
        level += swap
        second = (times >= middle) & (times < begin + period)
        output[second] = level + integration * (1 - np.exp(-(times[second] - middle) / 0.5e-9))
        output[second & (phase > 0.98 - early / 2) & (phase < 0.98)] += kick
        level += integration
    output[cycle >= len(steps)] = level
    return times, output, p2, p1e, p2e


def test_largest_steps_are_picked_in_either_order():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import settle_post
    for steps in ([(0.1, 0.05), (0.4, -0.02)], [(0.4, -0.02), (0.1, 0.05)]):
        times, output, p2, p1e, p2e = synthetic_cycles(steps)
        swap, integration = settle_post.largest_steps(settle_post.phase_steps(times, output, p2, p1e, p2e, 1.2, range(len(steps))))
        assert abs(swap[2]) == pytest.approx(0.4, rel=0.01)
        assert abs(integration[2]) == pytest.approx(0.05, rel=0.01)
        assert swap[1] == pytest.approx(1e-9 * np.log(1000), rel=0.05)
        assert integration[1] == pytest.approx(0.5e-9 * np.log(1000), rel=0.05)


def test_windows_end_where_the_early_phases_fall():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import settle_post
    # a 20 mV kick after P1E and P2E fall must not count
    times, output, p2, p1e, p2e = synthetic_cycles([(0.2, 0.1), (-0.2, 0.1)], kick=0.02)
    swap, integration = settle_post.largest_steps(settle_post.phase_steps(times, output, p2, p1e, p2e, 1.2, range(2)))
    assert abs(swap[2]) == pytest.approx(0.2, rel=0.01)
    assert swap[1] == pytest.approx(1e-9 * np.log(1000), rel=0.05)
    assert integration[1] == pytest.approx(0.5e-9 * np.log(1000), rel=0.05)
    begin, p1e_fall, p2_rise, p2e_fall = settle_post.cycle_windows(times, p2, p1e, p2e, 1.2, 0)
    assert p1e_fall - begin == pytest.approx(0.48 * settle_post.PERIOD - 0.4e-9, abs=20e-12)
    assert p2e_fall - p2_rise == pytest.approx(0.46 * settle_post.PERIOD - 0.4e-9, abs=20e-12)


def test_a_cycle_without_its_early_phase_fails():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import settle_post
    times, output, p2, p1e, p2e = synthetic_cycles([(0.2, 0.1), (-0.2, 0.1)])
    with pytest.raises(ValueError):
        settle_post.phase_steps(times, output, p2, np.zeros_like(p1e), p2e, 1.2, range(2))
    with pytest.raises(ValueError):
        settle_post.phase_steps(times, output, p2, p1e, np.zeros_like(p2e), 1.2, range(2))


def test_slowest_large_step_in_either_order():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import settle_post
    # the 0.3 V swap settles with 1.2 ns, the largest (0.4 V) with 1 ns, the 0.1 V one with 2 ns but is too small
    cases = ([(0.4, 0.05), (0.3, 0.05), (0.1, 0.05)], [1e-9, 1.2e-9, 2e-9])
    for order in ([0, 1, 2], [2, 1, 0]):
        steps = [cases[0][i] for i in order]
        taus = [cases[1][i] for i in order]
        times, output, p2, p1e, p2e = synthetic_cycles(steps, swap_taus=taus)
        cycle, time, step = settle_post.slowest_large_step(settle_post.phase_steps(times, output, p2, p1e, p2e, 1.2, range(3)))
        assert cycle == order.index(1)
        assert abs(step) == pytest.approx(0.3, rel=0.01)
        assert time == pytest.approx(1.2e-9 * np.log(1000), rel=0.05)




def test_settled_value_refuses_a_drifting_tail():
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
