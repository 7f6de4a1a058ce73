"""Slicer measurements: decisions, resolve times, kickback, clock load and ladder taps."""

import numpy as np

from akapam.waves import crossings, finite_number, waveform


def decisions(t, clk, outp, outn, level, period):
    """Decision and resolve time for every rising clock crossing.

    Each entry is (clock time, +1 if outp rose first or -1 if outn did, delay from the clock
    crossing to that output's crossing). An edge with no output crossing within one period
    gets decision 0 and an infinite delay.
    """
    clock_times = crossings(t, clk, level, "rise")
    up = crossings(t, outp, level, "rise")
    down = crossings(t, outn, level, "rise")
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
    t, v = waveform(t, v)
    deviation = np.abs(v - finite_number("reference", reference))
    peak = 0.0
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if not np.any(inside):
            raise ValueError(f"no samples between {start} and {stop}")
        peak = max(peak, float(deviation[inside].max()))
    return peak


def tap_voltage(code, vdd):
    """Voltage of reference_ladder tap `code`: vdd/2 plus `code` steps of vdd/128."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise ValueError(f"tap code must be an integer from 0 to 63, got {code!r}")
    vdd = finite_number("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    return vdd * (0.5 + int(code) / 128)


def nearest_tap(level, vdd):
    """Ladder code whose tap lies nearest to `level`."""
    level = finite_number("level", level)
    vdd = finite_number("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    code = round((level / vdd - 0.5) * 128)
    if not 0 <= code <= 63:
        raise ValueError(f"{level} V is outside the ladder's taps at vdd {vdd} V")
    return code


def decision_errors(result, expected):
    """Count entries of a decisions() result whose sign differs from the expected +1 or -1."""
    expected = list(expected)
    if len(result) != len(expected):
        raise ValueError(f"{len(result)} decisions against {len(expected)} expected signs")
    if any(sign not in (1, -1) for sign in expected):
        raise ValueError("expected signs must be +1 or -1")
    return sum(1 for (_, sign, _), want in zip(result, expected) if sign != want)


def switched_capacitance(t, current, swing, windows):
    """Largest charge over the (start, stop) windows divided by the voltage swing."""
    t, current = waveform(t, current, "current")
    swing = finite_number("swing", swing)
    if swing <= 0:
        raise ValueError(f"swing must be positive, got {swing}")
    if not windows:
        raise ValueError("no windows given")
    largest = -np.inf
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two samples between {start} and {stop}")
        largest = max(largest, float(np.trapezoid(current[inside], t[inside])))
    return largest / swing
