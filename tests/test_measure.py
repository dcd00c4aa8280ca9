import numpy as np
import pytest

import measure


def test_bits_follow_the_levels():
    times = np.array([0, 1, 2, 3, 4.0])
    levels = np.array([0, 1.2, 1.2, 0, 0])
    assert list(measure.sample_bits(times, levels, [0.0, 1.5, 3.5], 1.2)) == [-1, 1, -1]


def test_a_level_between_rails_fails():
    with pytest.raises(ValueError):
        measure.sample_bits(np.array([0, 1.0]), np.array([0.6, 0.6]), [0.5], 1.2)


def test_an_instant_outside_the_waveform_fails():
    with pytest.raises(ValueError):
        measure.sample_bits(np.array([0, 1.0]), np.array([0, 0.0]), [2.0], 1.2)


def test_power_of_a_delivering_source_is_positive():
    # 1 mA out of a 1.2 V source for 1 us
    powers = measure.source_power({"vdda": (1.2, -1e-9), "vrefn": (0.25, 2e-9)}, 1e-6)
    assert powers["vdda"] == pytest.approx(1.2e-3)
    assert powers["vrefn"] == pytest.approx(-0.5e-3)


def test_power_needs_a_window():
    with pytest.raises(ValueError):
        measure.source_power({"vdda": (1.2, -1e-9)}, 0)


def test_counts_are_read_and_a_missing_one_raises():
    text = "Transient iterations = 10134\n\nTransient iterations for the last time point = 0\nTransient timepoints = 5068\n"
    labels = {"points": "Transient timepoints", "iterations": "Transient iterations"}
    assert measure.read_counts(text, labels) == {"points": 5068, "iterations": 10134}
    with pytest.raises(ValueError):
        measure.read_counts(text.replace("timepoints", "steps"), labels)


def write_raw(path, rows, names=("time", "a", "b#branch"), kinds=("time", "voltage", "current")):
    listed = "".join(f"\t{index}\t{name}\t{kind}\n" for index, (name, kind) in enumerate(zip(names, kinds)))
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(rows)}\nVariables:\n{listed}Binary:\n")
    path.write_bytes(header.encode() + np.array(rows, dtype="<f8").tobytes())


def test_raw_table_and_a_value_between_points(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, [[0, 0.1, 1e-3], [1e-9, 0.7, -2e-3], [3e-9, 0.3, 0]])
    names, kinds, table = measure.read_raw(path)
    assert names == ["time", "a", "b#branch"] and kinds[1] == "voltage"
    assert list(table[-1]) == [3e-9, 0.3, 0]
    middle = measure.values_at(names, table, 2e-9)
    assert middle[1] == pytest.approx(0.5) and middle[2] == pytest.approx(-1e-3)
    assert list(measure.values_at(names, table, 1e-9)) == [1e-9, 0.7, -2e-3]
    with pytest.raises(ValueError):
        measure.values_at(names, table, 4e-9)


def test_integral_of_a_ramp_and_a_step():
    times = np.array([0, 1, 2, 4.0])
    assert measure.integral(times, times, 0, 4) == pytest.approx(8)
    # ends between points are interpolated, and the order of the bounds matters
    assert measure.integral(times, times, 0.5, 3) == pytest.approx(4.375)
    step = np.array([0, 0, 1, 1.0])
    assert measure.integral(times, step, 1, 4) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        measure.integral(times, times, 3, 0.5)
    with pytest.raises(ValueError):
        measure.integral(times, times, 0, 5)


def test_a_cut_raw_fails(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, [[0, 0.1, 1e-3], [1e-9, 0.7, -2e-3]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError):
        measure.read_raw(path)
    path.write_text("Title: test\nNo. Variables: 3\n")
    with pytest.raises(ValueError):
        measure.read_raw(path)
