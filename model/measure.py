"""Readers of simulator output, shared by the command benches."""

import re

import numpy as np


def read_raw(path):
    """Names, kinds and a (points x vectors) table of an ngspice binary raw file (real).

    A run that stopped early leaves a file whose points end where it stopped.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is no binary raw file")
    header = data[:marker].decode("ascii", errors="replace")
    flags = re.search(r"(?m)^Flags:\s*(.*)$", header)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    if not (flags and count and points) or "complex" in flags[1]:
        raise ValueError(f"{path}: no real vectors with a count and points")
    width = int(count[1])
    listed = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\S+)", header[header.index("Variables:"):])
    if len(listed) != width:
        raise ValueError(f"{path} lists {len(listed)} vectors, not {width}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != int(points[1]) * width * 8 or int(points[1]) == 0:
        raise ValueError(f"{path} holds {len(body)} bytes, not {points[1]} points of {width} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(int(points[1]), width)
    return [name for _, name, _ in listed], [kind for _, _, kind in listed], table


def clamp_to_end(instant, times):
    """The instant, or the run's last time where it lies within rounding of it."""
    # the run's last point carries the rounding of its stop time
    return times[-1] if abs(instant - times[-1]) < 1e-15 else instant


def values_at(names, table, instant):
    """Every vector of a raw table at one instant, linear between the points around it."""
    times = table[:, names.index("time")]
    instant = clamp_to_end(instant, times)
    if not times[0] <= instant <= times[-1]:
        raise ValueError(f"{instant:.6e} s lies outside the run ({times[0]:.6e} to {times[-1]:.6e} s)")
    after = min(int(np.searchsorted(times, instant)), len(times) - 1)
    before = max(after - 1, 0)
    if times[after] == times[before]:
        return table[after].copy()
    weight = (instant - times[before]) / (times[after] - times[before])
    return table[before] + weight * (table[after] - table[before])


def integral(times, values, low, high):
    """Trapezoidal integral of a sampled waveform from low to high, both within its times."""
    high = min(high, clamp_to_end(high, times))
    if not times[0] <= low <= high <= times[-1]:
        raise ValueError(f"the window {low:.6e} to {high:.6e} s lies outside the waveform")
    inside = (times > low) & (times < high)
    grid = np.concatenate([[low], times[inside], [high]])
    samples = np.interp(grid, times, values)
    return float(np.sum((grid[1:] - grid[:-1]) * (samples[1:] + samples[:-1]) / 2))


def sample_bits(times, levels, instants, supply):
    """+1 or -1 for a logic waveform at each instant; a level between 30% and 70% of the supply fails."""
    if instants[-1] > times[-1] or instants[0] < times[0]:
        raise ValueError("an instant lies outside the waveform")
    values = np.interp(instants, times, levels)
    unsure = (values > 0.3 * supply) & (values < 0.7 * supply)
    if np.any(unsure):
        raise ValueError(f"{int(np.sum(unsure))} samples are neither high nor low")
    return np.where(values > supply / 2, 1, -1)


def read_counts(text, labels):
    """{key: count} of lines 'LABEL = N' that ngspice's rusage prints; a missing one raises."""
    found = {}
    for key, label in labels.items():
        match = re.search(rf"(?m)^{re.escape(label)}\s*=\s*(\d+)\s*$", text)
        if not match:
            raise ValueError(f"no '{label}' in the simulator's log")
        found[key] = int(match[1])
    return found


def source_power(supplies, seconds):
    """Mean power delivered by each source, from its voltage and the charge ngspice integrated.

    ngspice counts a source's current into its positive node as positive, so a delivering source
    shows negative charge.
    """
    if seconds <= 0:
        raise ValueError("the window has no length")
    return {name: -volts * charge / seconds for name, (volts, charge) in supplies.items()}
