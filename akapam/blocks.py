"""Block-run stimulus and the figures the model takes from the block runs."""

import math

import numpy as np

from akapam.waves import crossings, finite_number, finite_vector

UI = 50e-12
CYCLE = 200e-12

# Isolated full-swing transitions, a rise and a fall at every boundary: (symbol index, rising).
# Gaps of 5 UI move the boundary on by one, the 6 UI gap skips one, and the long gap between
# the two halves leaves room for the de-emphasis write.
HALF_TRANSITIONS = ((0, True), (5, False), (10, True), (15, False), (21, True), (26, False),
                    (31, True), (36, False))
FIRST_TRANSITION = 8
HALF_SPAN = 48
STEP_SYMBOLS = 96


def step_transitions(halves=2):
    """Symbol index and direction of every transition of the step stream, first half first."""
    return [(FIRST_TRANSITION + half * HALF_SPAN + index, rising)
            for half in range(halves) for index, rising in HALF_TRANSITIONS]


def step_symbols():
    """Symbols 0 and 3 only, low before the first transition and after the last."""
    symbols = np.zeros(STEP_SYMBOLS, dtype=int)
    level = 0
    events = dict(step_transitions())
    for index in range(STEP_SYMBOLS):
        if index in events:
            level = 3 if events[index] else 0
        symbols[index] = level
    return symbols


def clock_symbols():
    """One word, 1010 twice then 0101 twice, which the serializers repeat as the bus holds it."""
    return np.array([3, 0, 3, 0] * 2 + [0, 3, 0, 3] * 2, dtype=int)


def bench_clock_errors(duty, skew_ps):
    """Boundary errors of the bench clocks in ps: I, Q, IB, QB rising edges against 50 ps spacing."""
    duty = finite_number("duty", duty)
    skew_ps = finite_number("skew_ps", skew_ps)
    shift = (duty - 0.5) * CYCLE * 1e12
    return [0.0, skew_ps, shift, skew_ps + shift]


def check_clock_settings(duty_text, skew_text):
    """Duty and quadrature error of the bench clocks from their environment strings."""
    try:
        duty = float(duty_text)
        skew = float(skew_text)
    except (TypeError, ValueError):
        raise ValueError(f"clock duty {duty_text!r} and skew {skew_text!r} must be numbers") from None
    if not math.isfinite(duty) or not 0.4 <= duty <= 0.6:
        raise ValueError(f"clock duty {duty_text!r} is outside 0.4 to 0.6")
    if not math.isfinite(skew) or not -20 <= skew <= 20:
        raise ValueError(f"clock skew {skew_text!r} ps is outside -20 to 20 ps")
    return duty, skew


# Delay-line table


def mean_delay(t, source, output, level, after):
    """Mean delay from each rising source edge after `after` to the next rising output edge."""
    starts = crossings(t, source, level, "rise")
    ends = crossings(t, output, level, "rise")
    delays = []
    for start in starts[starts > after]:
        later = ends[ends > start]
        if later.size:
            delays.append(later[0] - start)
    if len(delays) < 2:
        raise ValueError(f"fewer than two output edges follow the source after {after:.3g} s")
    return float(np.mean(delays))


def delay_line_table(run_codes, delays, top_code=63):
    """Delay less the code-0 delay at every code 0..top_code, by linear interpolation between run codes."""
    codes = finite_vector("run_codes", run_codes, 2)
    delays = finite_vector("delays", delays, 2)
    if codes.size != delays.size:
        raise ValueError("one delay per run code is needed")
    if codes[0] != 0 or codes[-1] != top_code or np.any(np.diff(codes) <= 0):
        raise ValueError(f"run codes must rise from 0 to {top_code}")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the delay does not rise with code")
    table = np.interp(np.arange(top_code + 1), codes, delays)
    return table - table[0]


# Transmit pad edges


def edge_offsets(t, v, level, reference, start, stop, regular=False, ui=UI):
    """Crossing offsets of a pad against its boundaries, by boundary and direction.

    `reference` is the absolute time of one boundary 0 (the bench I edge plus the transmitter's
    insertion delay). Each crossing between start and stop is given to the nearest boundary and
    returns as (rising, boundary) -> list of offsets from that boundary, in seconds. With
    `regular`, only crossings one UI after the previous one count, as in a 1010 clock.
    """
    found = {(rising, k): [] for rising in (True, False) for k in range(4)}
    every = crossings(t, v, level, "both")
    for edge, rising in (("rise", True), ("fall", False)):
        for x in crossings(t, v, level, edge):
            if not start <= x < stop:
                continue
            if regular:
                earlier = every[every < x]
                if earlier.size == 0 or x - earlier[-1] > 1.5 * ui:
                    continue
            slot = int(np.round((x - reference) / ui))
            found[(rising, slot % 4)].append(x - reference - slot * ui)
    return found


def rise_after_low_run(t, v, level, start, run, ui=UI):
    """The first rise after start that ends a low run of `run` UI, give or take half a UI."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    for fall in falls[falls >= start]:
        after = rises[rises > fall]
        if after.size and abs(after[0] - fall - run * ui) < ui / 2:
            return float(after[0])
    raise ValueError(f"no {run}-UI low run after {start:.3g} s")


def pattern_directions(found, rising_at):
    """Check that a static 4-UI pattern's edges sit where it puts them and return `found` unchanged.

    `rising_at` holds the boundaries where the pattern rises; it falls at the others. A rising
    crossing at a falling boundary, or either class empty, means the frame or the pattern is
    wrong, and raises ValueError.
    """
    rising_at = set(rising_at)
    for k in range(4):
        expected = k in rising_at
        if found[(not expected, k)]:
            raise ValueError(f"{'rising' if not expected else 'falling'} crossings at boundary {k}, "
                             f"where the pattern {'rises' if expected else 'falls'}")
        if not found[(expected, k)]:
            raise ValueError(f"no {'rising' if expected else 'falling'} crossing at boundary {k}")
    return found


def merge_offsets(*parts):
    """Offsets of several runs or windows, class by class."""
    merged = {key: [] for key in parts[0]}
    for part in parts:
        for key, values in part.items():
            merged[key] = merged[key] + list(values)
    return merged


def crossing_delay(t_model, v_model, t_run, v_run, level, window):
    """Mean time by which a run's crossings of `level` follow the model's, each paired with the
    model crossing of the same direction within a quarter UI, over `window` (start, stop)."""
    start, stop = window
    gaps = []
    for edge in ("rise", "fall"):
        model_edges = crossings(t_model, v_model, level, edge)
        for x in crossings(t_run, v_run, level, edge):
            if not start <= x < stop or model_edges.size == 0:
                continue
            nearest = model_edges[np.argmin(np.abs(model_edges - x))]
            if abs(nearest - x) < UI / 4:
                gaps.append(x - nearest)
    if len(gaps) < 4:
        raise ValueError(f"{len(gaps)} paired crossings in the window, 4 needed")
    return float(np.mean(gaps))


def run_clock_edges(t, v, level, reference, predicted, window, cycle=4 * UI):
    """Mean times after `reference`, modulo one cycle, of a 1010 clock's rise 0, fall 1, rise 2
    and fall 3, each crossing given to the predicted edge of its direction nearest to it.

    A predicted edge that no crossing lands within a quarter UI of raises ValueError.
    """
    start, stop = window
    found = [[] for _ in range(4)]
    for edge, boundaries in (("rise", (0, 2)), ("fall", (1, 3))):
        for x in crossings(t, v, level, edge):
            if not start <= x < stop:
                continue
            phase = (x - reference) % cycle
            gaps = {k: (phase - predicted[k] + cycle / 2) % cycle - cycle / 2 for k in boundaries}
            k = min(gaps, key=lambda key: abs(gaps[key]))
            if abs(gaps[k]) < UI / 4:
                found[k].append(predicted[k] + gaps[k])
    for k, values in enumerate(found):
        if not values:
            raise ValueError(f"no clock crossing within a quarter UI of boundary {k}'s predicted edge")
    return np.array([np.mean(values) % cycle for values in found])


def mean_offsets(found, least=1):
    """Mean offset of every (rising, boundary) class, each needing at least `least` crossings."""
    means = {}
    for key, values in found.items():
        if len(values) < least:
            raise ValueError(f"{'rise' if key[0] else 'fall'} at boundary {key[1]}: "
                             f"{len(values)} crossings, {least} needed")
        means[key] = float(np.mean(values))
    return means


def clock_errors(means):
    """Rising-edge errors against boundary 0 and fall-minus-rise asymmetry, both in seconds, by boundary."""
    rise = [means[(True, k)] for k in range(4)]
    fall = [means[(False, k)] for k in range(4)]
    return [r - rise[0] for r in rise], [f - r for f, r in zip(fall, rise)]


# Step shapes


def step_shape(t, v, at, grid, settle=24e-12, span=6e-12):
    """Transmit step at time `at`, on `grid` seconds from it, normalised 0 to 1 and flat once settled.

    The level before is read from the first UI of the grid, the level after over the `span` up
    to `settle` past the mid-level crossing, and the shape is held at one after that.
    """
    grid = finite_vector("grid", grid, 4)
    if not 0 < span <= settle:
        raise ValueError(f"the settled level's span {span:.3g} s must lie within the {settle:.3g} s window")
    values = np.interp(at + grid, t, v)
    before = grid <= grid[0] + UI
    start = values[before].mean()
    # The level one UI on finds the crossing; later points may already carry other steps
    after = float(np.interp(UI, grid, values))
    edge = "rise" if after > start else "fall"
    found = crossings(grid, values, 0.5 * (start + after), edge)
    if found.size == 0 or abs(after - start) < 1e-3:
        raise ValueError(f"no transition at {at:.4g} s")
    crossing = found[0]
    if crossing + settle > grid[-1]:
        raise ValueError(f"the step crosses {crossing:.3g} s after its time, so {settle:.3g} s past it is off the grid")
    window = (grid >= crossing + settle - span) & (grid <= crossing + settle)
    end = values[window].mean()
    shape = (values - start) / (end - start)
    shape[grid > crossing + settle] = 1.0
    return shape, float(end - start)


def settling(grid, shape, start, stop):
    """Largest departure of a step shape from its settled level of one between `start` and `stop` on its grid."""
    grid = finite_vector("grid", grid, 2)
    shape = finite_vector("shape", shape, 2)
    inside = (grid >= start) & (grid <= stop)
    if shape.size != grid.size or not inside.any():
        raise ValueError(f"no point of the shape lies between {start:.3g} and {stop:.3g} s")
    return float(np.abs(shape[inside] - 1.0).max())


# Receive clock path


def trace_back(end, stages):
    """Delay from the first stage to an edge at time `end`, going back one stage at a time.

    `stages` holds the crossing times of each probe before the last, from the source on. At every
    stage the latest crossing before the current time is taken, so no stage may be longer than
    the clock period.
    """
    time = end
    for times in reversed(stages):
        times = np.asarray(times)
        earlier = times[times < time]
        if earlier.size == 0:
            raise ValueError("no earlier crossing to trace back to")
        time = earlier[-1]
    return end - time


def strobe_table(codes, rising, falling):
    """Check a strobe-path table: codes ascending, delays finite and rising with code."""
    codes = finite_vector("codes", codes, 2)
    table = []
    for name, rows in (("rising", rising), ("falling", falling)):
        rows = np.asarray(rows, dtype=float)
        if rows.shape != (codes.size, 2) or not np.all(np.isfinite(rows)):
            raise ValueError(f"{name} path delays must be finite, two phases a code")
        if np.any(np.diff(rows, axis=0) <= 0):
            raise ValueError(f"{name} path delays do not rise with strobe code")
        table.append(rows)
    if np.any(np.diff(codes) <= 0):
        raise ValueError("strobe codes must ascend")
    return codes, table[0], table[1]


def parse_levels(log, vdd):
    """DC pad levels from the LEVEL lines: level[code][up][emphasis] = (tx, rx) in volts."""
    levels = np.full((8, 4, 2, 2), np.nan)
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "LEVEL":
            continue
        try:
            bit2, bit1, bit0, up, emphasis = (int(w) for w in words[1:6])
            tx, rx = float(words[6]), float(words[7])
        except (ValueError, IndexError):
            raise ValueError(f"unreadable level line {line.strip()!r}") from None
        levels[4 * bit2 + 2 * bit1 + bit0, up, emphasis] = (tx, rx)
    if np.any(np.isnan(levels)):
        raise ValueError("the level table misses some codes")
    if np.any(levels < -0.05) or np.any(levels > 1.1 * vdd):
        raise ValueError("a pad level lies outside the supply")
    return levels
