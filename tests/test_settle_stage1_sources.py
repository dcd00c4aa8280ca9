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
    start = sources.cycle_start(sources.RELEASE + 1)
    for time in np.arange(start, start + 8 * sources.PERIOD, 20e-12):
        on = [name for name in ("a1s", "a1x", "b1s", "b1x") if level_at(waves[name + "_in"], time, corner) == 0]
        assert len(on) <= 1, f"{on} at {time * 1e9:.3f} ns"


def test_select_and_its_complement_agree(waves):
    for name in ("a1s", "a1x", "b1s", "b1x"):
        for cycle in range(sources.ORIGIN + 2, sources.CYCLES - 1):
            time = sources.cycle_start(cycle) + 0.75 * sources.PERIOD
            assert level_at(waves[name + "_in"], time) != level_at(waves[name + "b_in"], time)


def test_reset_joins_a_in_p1_and_b_in_p2(waves):
    for cycle in range(sources.ORIGIN + 1, sources.RELEASE):
        p1, p2 = (sources.cycle_start(cycle) + fraction * sources.PERIOD for fraction in (0.3, 0.8))
        assert [level_at(waves[name + "_in"], p1) for name in ("a1s", "a1x", "b1s", "b1x")] == [0, 0, 1, 1]
        assert [level_at(waves[name + "_in"], p2) for name in ("a1s", "a1x", "b1s", "b1x")] == [1, 1, 0, 0]


@pytest.mark.parametrize("corner", sources.CORNERS)
def test_phases_do_not_overlap(waves, corner):
    # each driver input is low while its phase is on
    for cycle in range(sources.ORIGIN, sources.CYCLES, 3):
        base = sources.cycle_start(cycle)
        for time in np.arange(base, base + sources.PERIOD, 20e-12):
            assert not (level_at(waves["p1_in"], time, corner) == 0 and level_at(waves["p2_in"], time, corner) == 0)


def test_dac_gating_follows_the_decision(waves):
    bits = sources.decisions()
    for cycle in range(sources.ORIGIN, sources.CYCLES - 1):
        time = sources.cycle_start(cycle) + 0.75 * sources.PERIOD
        assert level_at(waves["d_in"], time) == 1 - bits[cycle]
        assert level_at(waves["db_in"], time) == bits[cycle]


def test_the_run_is_the_full_run_from_its_second_cycle(monkeypatch):
    bits = sources.decisions()
    late = sources.waveforms(bits)
    shift = sources.ORIGIN * sources.PERIOD
    monkeypatch.setattr(sources, "ORIGIN", 0)
    full = sources.waveforms(bits)
    begin = sources.START + sources.PERIOD
    for name, wave in late.items():
        for index in range(len(sources.CORNERS)):
            points = [(times[index], level) for times, level in wave.points if times[index] > begin]
            moved = [(times[index] - shift, level) for times, level in full[name].points if times[index] - shift > begin]
            assert len(points) == len(moved), name
            for (time, level), (expected, expected_level) in zip(points, moved):
                assert time == pytest.approx(expected, abs=1e-15) and level == expected_level, name


def test_the_window_follows_the_release_as_in_the_full_run():
    # settle_post.py times cycles 40 to 70, which begin 15 cycles after the release
    assert sources.RELEASE - sources.ORIGIN >= 1
    assert sources.cycle_start(sources.ORIGIN) == sources.START
    assert sources.cycle_start(40) - sources.cycle_start(sources.RELEASE) == pytest.approx(15 * sources.PERIOD)


def test_the_deck_keeps_the_time_of_cycle_zero():
    deck = (Path(sources.__file__).parent / "settle_stage1.sp").read_text()
    assert deck.count("{start - origin}") == 2
    assert deck.index("setscale cycle_time") < deck.index("wrdata settle.txt")


def test_a_transition_to_the_held_level_fails():
    wave = sources.Waveform(1)
    with pytest.raises(ValueError):
        wave.move(0, ("p1_in", "into_p1"), 1)


def test_transitions_out_of_order_fail():
    wave = sources.Waveform(1)
    wave.move(sources.ORIGIN, ("p1_in", "into_p2"), 0)
    with pytest.raises(ValueError):
        wave.move(sources.ORIGIN, ("p1_in", "into_p1"), 1)


def test_an_unknown_edge_fails():
    with pytest.raises(KeyError):
        sources.Waveform(1).move(0, ("p1_in", "into_p3"), 0)


def test_each_corner_has_its_own_time():
    wave = sources.Waveform(1)
    wave.move(sources.ORIGIN, ("p1_in", "into_p1"), 0)
    times = wave.points[1][0]
    # slow edges come later than typical ones, fast ones earlier
    assert times[1] > times[0] > times[2]
    assert "vddd < 1.14" in wave.pwl()[1]
