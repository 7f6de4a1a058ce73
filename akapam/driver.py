"""Driver figures from pad levels and waveforms: RLM, de-emphasis, edges, crossings."""

import math

import numpy as np


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{what} must be finite numbers")
    return array


def rlm(levels):
    """Level-mismatch ratio min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) of levels V0..V3."""
    values = _finite(levels, "levels")
    if values.shape != (4,):
        raise ValueError(f"need four levels, got {values.size}")
    if not np.all(np.diff(values) > 0):
        raise ValueError("levels must rise from V0 to V3")

    v0, v1, v2, v3 = values
    middle = (v0 + v3) / 2
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def deemphasis_db(transition_high, transition_low, steady_high, steady_low):
    """Transition swing over steady swing, in dB."""
    transition = float(transition_high) - float(transition_low)
    steady = float(steady_high) - float(steady_low)
    _finite([transition, steady], "levels")
    if transition <= 0 or steady <= 0:
        raise ValueError("each high level must sit above its low level")
    return 20 * math.log10(transition / steady)


def _waveform(time, value):
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and waveform must be equal 1-D arrays of two points or more")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must increase")
    return time, value


def crossing(time, value, level, rising, after=None):
    """First time after `after` at which the waveform passes `level` upward or downward."""
    time, value = _waveform(time, value)
    start = time[0] if after is None else float(after)
    above = value >= level if rising else value <= level
    candidates = np.nonzero(~above[:-1] & above[1:] & (time[1:] > start))[0]
    for i in candidates:
        t = time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
        if t >= start:
            return float(t)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start}")


def edge_10_90(time, value, start_level, end_level, after=None):
    """10 to 90 % time of the first transition from start_level toward end_level."""
    swing = float(end_level) - float(start_level)
    if not math.isfinite(swing) or swing == 0:
        raise ValueError("start and end levels must differ")
    rising = swing > 0
    first = crossing(time, value, start_level + 0.1 * swing, rising, after)
    last = crossing(time, value, start_level + 0.9 * swing, rising, first)
    return last - first


def sample(time, value, at):
    """Waveform value at time `at`, linearly interpolated."""
    time, value = _waveform(time, value)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"sample time {at} outside the waveform")
    return float(np.interp(at, time, value))


def charge_capacitance(time, current, voltage, begin, end):
    """Charge drawn between two times over the voltage step between them, in farads."""
    time, current = _waveform(time, current)
    _, voltage = _waveform(time, voltage)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("integration window holds fewer than two points")
    charge = np.trapezoid(current[inside], time[inside])
    step = voltage[inside][-1] - voltage[inside][0]
    if abs(step) < 1e-6:
        raise ValueError("no voltage step inside the window")
    return float(charge / step)


def read_table(path):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale), names in lower case."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.array([line.split() for line in handle if line.strip()], dtype=float)
    if not names or rows.ndim != 2 or rows.shape[1] != len(names) or rows.shape[0] < 2:
        raise ValueError(f"{path}: no usable table")
    return {name.lower(): rows[:, i] for i, name in enumerate(names)}
