"""Settling time of a sampled waveform after a switching edge."""

import numpy as np


def settle_time(times, values, start, end, tolerance=1e-3):
    """Time from start until the waveform stays within tolerance of its step, judged against its value at end.

    The step is the value at end less the value just before start.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if not (times[0] <= start < end <= times[-1]):
        raise ValueError("the window lies outside the waveform")
    if not np.all(np.isfinite(values)):
        raise ValueError("the waveform holds a value that is not finite")
    before = float(np.interp(start, times, values))
    final = float(np.interp(end, times, values))
    step = final - before
    if step == 0:
        raise ValueError("the waveform does not step in the window")
    inside = (times >= start) & (times <= end)
    t, v = times[inside], values[inside]
    outside = np.abs(v - final) > tolerance * abs(step)
    if not np.any(outside):
        return 0.0, step
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= len(t):
        return float(end - start), step
    # crossing between the last sample outside and the first one inside
    error = np.abs(v - final) - tolerance * abs(step)
    crossing = t[last] + (t[last + 1] - t[last]) * error[last] / (error[last] - error[last + 1])
    return float(crossing - start), step


def worst(named):
    """(name, value) of the largest value in a dict of figures."""
    if not named:
        raise ValueError("nothing to pick from")
    name = max(named, key=named.get)
    return name, named[name]


def cycles_to_stay(times, values, final, tolerance, cycle_starts):
    """Index of the first cycle from whose start the waveform stays within tolerance of final."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the waveform holds a value that is not finite")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return 0
    last = times[outside[-1]]
    later = np.nonzero(np.asarray(cycle_starts) > last)[0]
    if len(later) == 0:
        raise ValueError("the waveform never stays within the tolerance")
    return int(later[0])


def settled_value(values, count, drift):
    """Mean of the last count values, refused if it differs from the mean of the count before them by more than drift."""
    values = np.asarray(values, float)
    if count < 1 or len(values) < 2 * count:
        raise ValueError("too few values for the settled value")
    if not np.all(np.isfinite(values[-2 * count:])):
        raise ValueError("the tail holds a value that is not finite")
    last = float(np.mean(values[-count:]))
    before = float(np.mean(values[-2 * count:-count]))
    if abs(last - before) > drift:
        raise ValueError(f"still drifting: {before:.4f} then {last:.4f}")
    return last
