"""Slicer measurements: decisions, resolve times, kickback, clock load and ladder taps."""

import re
from dataclasses import dataclass

import numpy as np

from akapam.waves import crossings, finite_number, finite_vector, waveform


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


# Aperture sweep


@dataclass
class SweepDecision:
    """One decision of the aperture sweep.

    `offset` is the free pad's threshold crossing less the slicer clock's mid-swing crossing,
    `direction` +1 for a rising pad and -1 for a falling one, `sign` the decision (+1 when
    outp rose first, 0 when neither did) and `delay` its resolve time.
    """

    clock: float
    offset: float
    direction: int
    sign: int
    delay: float


def sweep_decisions(t, clock, outp, outn, free, threshold, vdd, window, reach=25e-12):
    """Decisions of one slicer in the aperture sweep, each with the pad crossing nearest its clock.

    A clock edge with no pad crossing within `reach` belongs to the warm-up and is skipped.
    """
    t, free = waveform(t, free, "free pad")
    threshold = finite_number("threshold", threshold)
    rises = crossings(t, free, threshold, "rise")
    falls = crossings(t, free, threshold, "fall")
    edges = np.concatenate([rises, falls])
    directions = np.concatenate([np.ones(rises.size, int), -np.ones(falls.size, int)])
    if edges.size == 0:
        raise ValueError("the free pad never crosses the threshold")
    found = []
    for start, sign, delay in decisions(t, clock, outp, outn, vdd / 2, window):
        nearest = int(np.argmin(np.abs(edges - start)))
        offset = edges[nearest] - start
        if abs(offset) <= reach:
            found.append(SweepDecision(start, float(offset), int(directions[nearest]), int(sign), float(delay)))
    return found


def flip_offset(offsets, new, delays=None):
    """Pad offset at which a slicer stops deciding the new symbol and starts deciding the old one.

    The cut between sorted offsets with the fewest decisions on the wrong side wins, and ties
    take the middle cut. Returns the flip, half the gap around the cut and the decisions it
    leaves wrong. The flip is the middle of the gap, or, with resolve delays, where the
    regeneration law fits the two decisions either side of it best (see regeneration_flip).
    """
    offsets = np.asarray(offsets, dtype=float)
    new = np.asarray(new, dtype=bool)
    if offsets.size != new.size or offsets.size < 4:
        raise ValueError(f"{offsets.size} offsets and {new.size} decisions, at least 4 of each needed")
    order = np.argsort(offsets)
    offsets, new = offsets[order], new[order]
    wrong = np.array([np.count_nonzero(~new[:cut]) + np.count_nonzero(new[cut:]) for cut in range(1, offsets.size)])
    best = np.flatnonzero(wrong == wrong.min())
    cut = int(best[best.size // 2]) + 1
    if np.count_nonzero(new[:cut]) < 2 or np.count_nonzero(~new[cut:]) < 2:
        raise ValueError("the sweep does not bracket the decision instant: it needs two decisions of the new "
                         "symbol before the flip and two of the old one after it")
    flip = (offsets[cut - 1] + offsets[cut]) / 2
    if delays is not None and wrong.min() == 0:
        delays = np.asarray(delays, dtype=float)[order]
        near = slice(max(cut - 2, 0), cut + 2)
        flip = regeneration_flip(offsets[near], delays[near], offsets[cut - 1], offsets[cut])
    return flip, (offsets[cut] - offsets[cut - 1]) / 2, int(wrong.min())


def regeneration_flip(offsets, delays, low, high, points=201):
    """Offset between low and high where delay = t0 - tau ln|offset - flip| fits best.

    Near the flip the pad's overdrive at the decision instant grows linearly with the distance
    from it, and a latch resolves in a time that falls with the log of its overdrive. Falls back
    to the middle of the gap when the fit gives no positive time constant.
    """
    offsets, delays = np.asarray(offsets, dtype=float), np.asarray(delays, dtype=float)
    middle = (low + high) / 2
    if offsets.size < 3 or not np.all(np.isfinite(delays)):
        return middle
    best, flip = np.inf, middle
    for trial in np.linspace(low, high, points)[1:-1]:
        design = np.column_stack([np.ones(offsets.size), -np.log(np.abs(offsets - trial))])
        (t0, tau), *_ = np.linalg.lstsq(design, delays, rcond=None)
        residual = float(np.sum((design @ np.array([t0, tau]) - delays) ** 2))
        if tau > 0 and residual < best:
            best, flip = residual, float(trial)
    return flip


def crossing_slope(t, v, level, direction):
    """Mean abs slope (V/s) of v at its crossings of level in one direction."""
    t, v = waveform(t, v)
    found = crossings(t, v, level, "rise" if direction > 0 else "fall")
    if found.size == 0:
        raise ValueError("no crossing to take a slope from")
    step = 0.5e-12
    return float(np.mean(np.abs(np.interp(found + step, t, v) - np.interp(found - step, t, v)) / (2 * step)))


# Aperture sweep of the slicer and model benches. Each pad swings SWEEP_SWING about its tap and
# crosses it once a UI, each crossing SWEEP_STEP later against its slicer clock than the last. The
# trimmed cell decides up to about 15 ps after its clock at ss on the low tap, so the sweep reaches
# 30 ps past the clock's crossing.
SWEEP_SWING = 20e-3
SWEEP_STEP = 0.5e-12
SWEEP_FIRST = -6e-12
SWEEP_DECISIONS = 72
SWEEP_WARMUP = 8
SWEEP_BUDGET = 80e-12


def sweep_crossings(clock_crossing, ui):
    """The pad's crossing times against a clock whose first mid crossing is at clock_crossing:
    the warm-up crossings 15 ps ahead of the clock, then the sweep."""
    return [clock_crossing + k * ui
            + (SWEEP_FIRST + (k - SWEEP_WARMUP) * SWEEP_STEP if k >= SWEEP_WARMUP else -15e-12)
            for k in range(SWEEP_WARMUP + SWEEP_DECISIONS)]


def aperture_figures(t, free, threshold, found, budget):
    """Aperture (s), offset (V), resolution (V), wrong and slow decisions of one slicer threshold.

    The rising pad flips at aperture - offset / slope and the falling one at aperture +
    offset / slope, so their mean is the aperture and half their difference, times the pad's
    slope, the offset. The resolution is the largest pad overdrive at the decision instant
    that the sweep does not show resolved within `budget`: half the sweep's step either side
    of the flip, or a wrong or slow decision further out.
    """
    if not found:
        raise ValueError("no sweep decisions")
    flips, halves, slopes = {}, {}, {}
    for direction in (1, -1):
        mine = [d for d in found if d.direction == direction]
        if not mine:
            raise ValueError(f"no decisions on a {'rising' if direction > 0 else 'falling'} pad")
        flips[direction], halves[direction], _ = flip_offset([d.offset for d in mine],
                                                             [d.sign == direction for d in mine],
                                                             [d.delay for d in mine])
        slopes[direction] = crossing_slope(t, free, threshold, direction)
    aperture = (flips[1] + flips[-1]) / 2
    slope = (slopes[1] + slopes[-1]) / 2
    offset = slope * (flips[-1] - flips[1]) / 2

    resolution = max(slopes[d] * halves[d] for d in (1, -1))
    wrong = slow = 0
    for d in found:
        overdrive = float(np.interp(d.clock + aperture, t, free)) - threshold - offset
        expected = 1 if overdrive > 0 else -1
        if d.sign != expected:
            wrong += 1
            resolution = max(resolution, abs(overdrive))
        elif d.delay > budget:
            slow += 1
            resolution = max(resolution, abs(overdrive))
    return dict(aperture=aperture, offset=offset, resolution=resolution, wrong=wrong, slow=slow,
                slowest=max(d.delay for d in found), flips=(flips[1], flips[-1]), slope=slope)


def trip_point(references, decisions):
    """Reference level at which a comparator on a slow reference ramp flips, and the ramp's step there.

    `decisions` are True while the input is above the reference; exactly one flip from True to
    False is accepted.
    """
    references = np.asarray(references, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if references.size != decisions.size or references.size < 2:
        raise ValueError(f"{references.size} reference levels and {decisions.size} decisions")
    flips = np.flatnonzero(decisions[:-1] != decisions[1:])
    if flips.size != 1 or not decisions[0]:
        raise ValueError("decisions " + "".join(str(int(d)) for d in decisions) + ": one flip from 1 to 0 expected")
    k = int(flips[0])
    return float((references[k] + references[k + 1]) / 2), float(abs(references[k + 1] - references[k]))


# Offset trim

TRIM_CODES = 128
TRIM_LINE = re.compile(r"trim_code\s+(\S+)\s+trip\s+(\S+)")


def trim_trips(log, codes=range(TRIM_CODES)):
    """Trip point (V, pad less threshold) of each trim code in `codes`, from a slicer_trim.sp log.

    Returns them in the order of `codes`. Every code must appear exactly once with a finite trip,
    and no other code may appear; a missing, repeated, unexpected or garbled line raises ValueError.
    """
    wanted = list(codes)
    trips = {}
    for line in log.splitlines():
        if "trim_code" not in line:
            continue
        match = TRIM_LINE.search(line)
        if not match:
            raise ValueError(f"unreadable trim line: {line.strip()!r}")
        try:
            code = int(float(match.group(1)))
            trip = finite_number("trip", match.group(2))
        except ValueError as error:
            raise ValueError(f"unreadable trim line: {line.strip()!r}") from error
        if code in trips or code not in wanted:
            raise ValueError(f"trim code {code} repeated or not asked for")
        trips[code] = trip
    missing = [code for code in wanted if code not in trips]
    if missing:
        raise ValueError(f"no trip for trim codes {missing[:5]}{'...' if len(missing) > 5 else ''}")
    return np.array([trips[code] for code in wanted])


def trim_figures(trips):
    """Range and steps of a trim table whose trip points fall as the code rises.

    The trim cancels an offset x when some code trips at -x, so it covers offsets from
    -trips[0] to -trips[-1]. Returns the reach on each side (positive when the table spans
    zero), the smallest and largest step, and whether every step falls.
    """
    trips = finite_vector("trips", trips, minimum=2)
    steps = trips[:-1] - trips[1:]
    return {
        "reach_low": float(trips[0]),
        "reach_high": float(-trips[-1]),
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
        "monotonic": bool(np.all(steps > 0)),
        "worst_step_code": int(np.argmax(steps)),
    }


def nearest_zero(trips):
    """Code whose trip lies closest to zero, and that trip: where the calibration should land."""
    trips = finite_vector("trips", trips, minimum=1)
    code = int(np.argmin(np.abs(trips)))
    return code, float(trips[code])
