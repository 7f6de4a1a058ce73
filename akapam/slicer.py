"""Slicer waveform measurements: decisions, resolve times and kickback."""

import numpy as np


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file holding `count` vectors: time, then each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and voltage must be equal-length arrays of two or more samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def decisions(t, clk, outp, outn, level, period):
    """Decision and resolve time for every rising clock crossing.

    Each entry is (clock time, +1 if outp rose first or -1 if outn did, delay from the clock
    crossing to that output's crossing). An edge with no output crossing within one period
    gets decision 0 and an infinite delay.
    """
    clock_times = crossings(t, clk, level)
    up = crossings(t, outp, level)
    down = crossings(t, outn, level)
    result = []
    for start in clock_times:
        if start + period > t[-1]:
            break
        first_p = up[(up > start) & (up < start + period)]
        first_n = down[(down > start) & (down < start + period)]
        delay_p = first_p[0] - start if first_p.size else np.inf
        delay_n = first_n[0] - start if first_n.size else np.inf
        if np.isinf(delay_p) and np.isinf(delay_n):
            result.append((start, 0, np.inf))
        elif delay_p < delay_n:
            result.append((start, 1, delay_p))
        else:
            result.append((start, -1, delay_n))
    return result


def peak_deviation(t, v, reference, windows):
    """Largest abs(v - reference) over the given (start, stop) windows."""
    t = np.asarray(t, dtype=float)
    deviation = np.abs(np.asarray(v, dtype=float) - reference)
    peak = 0.0
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if not np.any(inside):
            raise ValueError(f"no samples between {start} and {stop}")
        peak = max(peak, float(deviation[inside].max()))
    return peak
