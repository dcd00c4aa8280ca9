import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import settle_stage1_sources as sources  # noqa: E402


def level_at(wave, time, corner="tt"):
    return wave.level_at(time, corner)


@pytest.fixture(scope="module")
def waves():
    return sources.waveforms(sources.decisions())


def test_committed_sources_are_up_to_date(tmp_path):
    written = tmp_path / "sources.inc"
    sources.write(written)
    assert written.read_text() == sources.OUTPUT.read_text()


def test_capacitors_alternate_straight_and_crossed():
    used = [name for name, _ in sources.selects()]
    assert used[:8] == ["b1s", "a1x", "b1x", "a1s"] * 2
    assert [cycle for _, cycle in sources.selects()][0] == sources.RELEASE


def test_decisions_are_the_models_after_reset():
    bits = sources.decisions()
    assert bits[:sources.RELEASE] == [0] * sources.RELEASE
    # the model starts from y = +1 for its first two cycles
    assert bits[sources.RELEASE:sources.RELEASE + 2] == [1, 1]
    assert 0.3 < np.mean(bits[sources.RELEASE:]) < 0.7


@pytest.mark.parametrize("corner", sources.CORNERS)
def test_one_capacitor_at_a_time_after_reset(waves, corner):
    start = sources.START + (sources.RELEASE + 1) * sources.PERIOD
    for time in np.arange(start, start + 8 * sources.PERIOD, 20e-12):
        on = [name for name in ("a1s", "a1x", "b1s", "b1x") if level_at(waves[name + "_in"], time, corner) == 0]
        assert len(on) <= 1, f"{on} at {time * 1e9:.3f} ns"


def test_select_and_its_complement_agree(waves):
    for name in ("a1s", "a1x", "b1s", "b1x"):
        for cycle in range(2, sources.CYCLES - 1):
            time = sources.START + (cycle + 0.75) * sources.PERIOD
            assert level_at(waves[name + "_in"], time) != level_at(waves[name + "b_in"], time)


def test_reset_joins_a_in_p1_and_b_in_p2(waves):
    for cycle in range(1, sources.RELEASE):
        p1, p2 = (sources.START + (cycle + fraction) * sources.PERIOD for fraction in (0.3, 0.8))
        assert [level_at(waves[name + "_in"], p1) for name in ("a1s", "a1x", "b1s", "b1x")] == [0, 0, 1, 1]
        assert [level_at(waves[name + "_in"], p2) for name in ("a1s", "a1x", "b1s", "b1x")] == [1, 1, 0, 0]


@pytest.mark.parametrize("corner", sources.CORNERS)
def test_phases_do_not_overlap(waves, corner):
    # each driver input is low while its phase is on
    for cycle in range(0, sources.CYCLES, 9):
        base = sources.START + cycle * sources.PERIOD
        for time in np.arange(base, base + sources.PERIOD, 20e-12):
            assert not (level_at(waves["p1_in"], time, corner) == 0 and level_at(waves["p2_in"], time, corner) == 0)


def test_dac_gating_follows_the_decision(waves):
    bits = sources.decisions()
    for cycle in range(sources.CYCLES - 1):
        time = sources.START + (cycle + 0.75) * sources.PERIOD
        assert level_at(waves["d_in"], time) == 1 - bits[cycle]
        assert level_at(waves["db_in"], time) == bits[cycle]


def test_a_transition_to_the_held_level_fails():
    wave = sources.Waveform(1)
    with pytest.raises(ValueError):
        wave.move(0, ("p1_in", "into_p1"), 1)


def test_transitions_out_of_order_fail():
    wave = sources.Waveform(1)
    wave.move(0, ("p1_in", "into_p2"), 0)
    with pytest.raises(ValueError):
        wave.move(0, ("p1_in", "into_p1"), 1)


def test_an_unknown_edge_fails():
    with pytest.raises(KeyError):
        sources.Waveform(1).move(0, ("p1_in", "into_p3"), 0)


def test_each_corner_has_its_own_time():
    wave = sources.Waveform(1)
    wave.move(0, ("p1_in", "into_p1"), 0)
    times = wave.points[1][0]
    # slow edges come later than typical ones, fast ones earlier
    assert times[1] > times[0] > times[2]
    assert "vddd < 1.14" in wave.pwl()[1]
