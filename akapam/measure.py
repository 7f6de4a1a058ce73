"""Lane measurements: decisions, bit errors, eyes, RLM, pad clock timing and energy."""

import math
from collections.abc import Sequence
from typing import NamedTuple

import numpy as np

from akapam.prbs import integer_stream

from akapam.waves import crossings, finite_number, finite_vector, sample, waveform

Array = Sequence[float] | np.ndarray


class PadClockPhase(NamedTuple):
    """Mean rise and fall positions of a repeating pad pattern within its period."""

    rise: float
    fall: float
    rise_count: int
    fall_count: int


def _symbols(name: str, values: Sequence[int] | np.ndarray) -> np.ndarray:
    """Check a non-empty stream of PAM-4 symbols and return it as an int array."""
    if np.asarray(values).dtype.kind == "b":
        raise ValueError(f"{name} must hold integer symbols, not booleans")
    return integer_stream(name, values, 3)


def _window(t_start: float, t_stop: float, times: np.ndarray) -> tuple[float, float]:
    """Check that a measurement window is ordered and lies inside the record."""
    t_start = finite_number("t_start", t_start)
    t_stop = finite_number("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop:.6g} s must follow t_start {t_start:.6g} s")
    if t_start < times[0] or t_stop > times[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s is outside the record "
            f"{times[0]:.6g} to {times[-1]:.6g} s"
        )
    return t_start, t_stop


# Decisions and errors


def decide(
    t: Array,
    clock: Array,
    outputs: Sequence[Array],
    vdd: float,
    delay: float,
    max_bubbles: int = 0,
) -> tuple[np.ndarray, np.ndarray, int]:
    """Read the low, mid and high latch outputs after each rising slicer clock edge and count the ones."""
    times, clock_wave = waveform(t, clock, "clock")
    vdd = finite_number("vdd", vdd)
    delay = finite_number("delay", delay)
    if vdd <= 0 or delay < 0:
        raise ValueError("vdd must be positive and delay must not be negative")
    if outputs is None or len(outputs) != 3:
        raise ValueError("outputs must be the three latch outputs (low, mid, high)")
    waves = [waveform(times, output, f"outputs[{k}]")[1] for k, output in enumerate(outputs)]

    # A clock edge too close to the end to be read is dropped, not guessed
    edges = crossings(times, clock_wave, vdd / 2, "rise")
    edges = edges[edges + delay <= times[-1]]
    if edges.size == 0:
        raise ValueError("no rising clock edge with a readable decision in the record")

    ones = np.array([sample(times, wave, edges + delay) > vdd / 2 for wave in waves])
    low, mid, high = ones
    bubbles = int(np.count_nonzero((mid & ~low) | (high & ~mid)))
    if bubbles > max_bubbles:
        raise ValueError(
            f"{bubbles} of {edges.size} decisions are not thermometer-coded (limit {max_bubbles})"
        )
    return edges, ones.sum(axis=0).astype(np.int64), bubbles


def bit_errors(
    sent: Sequence[int] | np.ndarray,
    decided: Sequence[int] | np.ndarray,
    max_latency: int,
) -> tuple[int, int, int]:
    """Count msb and lsb errors at the latency (0..max_latency symbols) where decided best matches sent."""
    sent_symbols = _symbols("sent", sent)
    decided_symbols = _symbols("decided", decided)
    if isinstance(max_latency, bool) or not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise ValueError(f"max_latency must be a non-negative integer, got {max_latency!r}")

    shortest = min(decided_symbols.size - max_latency, sent_symbols.size)
    if shortest < max_latency + 1:
        raise ValueError(
            f"only {max(shortest, 0)} symbols overlap at latency {max_latency}, "
            f"at least {max_latency + 1} are needed"
        )

    # Rank latencies by error rate, since the overlap shrinks as the latency grows
    best = None
    for latency in range(max_latency + 1):
        count = min(decided_symbols.size - latency, sent_symbols.size)
        difference = decided_symbols[latency:latency + count] ^ sent_symbols[:count]
        errors = int(np.count_nonzero(difference & 2) + np.count_nonzero(difference & 1))
        compared = 2 * count
        if best is None or errors * best[1] < best[0] * compared:
            best = (errors, compared, latency)
    return best


# Eyes


def eye_height(values: Array, symbols: Sequence[int] | np.ndarray) -> np.ndarray:
    """Return the three eye heights, min of the upper level less max of the lower, at one phase's samples."""
    samples = finite_vector("values", values)
    levels = _symbols("symbols", symbols)
    if samples.size != levels.size:
        raise ValueError(f"{samples.size} values but {levels.size} symbols")
    missing = [s for s in range(4) if not np.any(levels == s)]
    if missing:
        raise ValueError(f"symbols {missing} never occur, so their eyes cannot be measured")
    lowest = np.array([samples[levels == s].min() for s in range(4)])
    highest = np.array([samples[levels == s].max() for s in range(4)])
    return lowest[1:] - highest[:-1]


def threshold_margins(values: Array, symbols: Sequence[int] | np.ndarray, thresholds: Array) -> np.ndarray:
    """Return how far each eye is open about its threshold: the lesser of (lowest upper - threshold)
    and (threshold - highest lower), one value an eye."""
    levels = finite_vector("thresholds", thresholds, 3)
    if levels.size != 3:
        raise ValueError(f"three thresholds are needed, got {levels.size}")
    samples = finite_vector("values", values)
    labels = _symbols("symbols", symbols)
    eye_height(samples, labels)
    lowest = np.array([samples[labels == s].min() for s in range(4)])
    highest = np.array([samples[labels == s].max() for s in range(4)])
    return np.minimum(lowest[1:] - levels, levels - highest[:-1])


def worst_eye_height(per_phase: Sequence[Array]) -> tuple[float, int, int]:
    """Return the smallest eye height over phases and eyes with its (phase, eye) position."""
    if per_phase is None or len(per_phase) == 0:
        raise ValueError("per_phase is empty")
    rows = [finite_vector(f"per_phase[{p}]", row, 3) for p, row in enumerate(per_phase)]
    if any(row.size != 3 for row in rows):
        raise ValueError("every phase needs exactly three eye heights")
    table = np.vstack(rows)
    phase, eye = np.unravel_index(int(np.argmin(table)), table.shape)
    return float(table[phase, eye]), int(phase), int(eye)


def eye_width(
    t: Array,
    v: Array,
    symbol_starts: Array,
    symbols: Sequence[int] | np.ndarray,
    ui: float,
    resolution: float,
    thresholds: Array | None = None,
) -> tuple[float, float]:
    """Return the widest open span of the folded eye in UI and its centre offset in seconds, modulo UI.

    With thresholds, an offset counts as open where every eye is open about its threshold;
    without them, where every eye's height is positive.
    """
    return overlaid_eye_width([(t, v, symbol_starts, symbols, thresholds)], ui, resolution)


def overlaid_eye_width(records: Sequence[tuple], ui: float, resolution: float) -> tuple[float, float]:
    """Eye width as `eye_width` gives it, with several runs folded on their own UI grids and overlaid.

    Each record is (t, v, symbol_starts, symbols, thresholds). Every eye at an offset takes the
    lowest upper and highest lower samples of all records, so with thresholds each record's
    margin is read about its own thresholds and the least one counts.
    """
    if not records:
        raise ValueError("no record to fold")
    if len({record[4] is None for record in records}) != 1:
        raise ValueError("either every record or none gives thresholds")
    ui = finite_number("ui", ui)
    resolution = finite_number("resolution", resolution)
    if ui <= 0 or resolution <= 0:
        raise ValueError("ui and resolution must be positive")
    steps = math.ceil(ui / resolution - 1e-9)
    if steps < 4:
        raise ValueError(f"resolution {resolution:.3g} s gives only {steps} offsets per UI")

    # A sample late in the UI may sit in the next symbol's eye, so every offset also tries the
    # labels one symbol either side. This makes the fold periodic in the UI and lets a span wrap.
    folds = []
    for t, v, symbol_starts, symbols, thresholds in records:
        times, values = waveform(t, v)
        starts = finite_vector("symbol_starts", symbol_starts)
        levels = _symbols("symbols", symbols)
        if starts.size != levels.size:
            raise ValueError(f"{starts.size} symbol starts but {levels.size} symbols")
        if starts.size < 3 or np.any(np.abs(np.diff(starts) - ui) > 0.01 * ui):
            raise ValueError("symbol_starts must be consecutive symbols one UI apart")
        if thresholds is not None:
            thresholds = finite_vector("thresholds", thresholds, 3)
            if thresholds.size != 3:
                raise ValueError(f"three thresholds are needed, got {thresholds.size}")
        labellings = [levels[1 - shift:levels.size - 1 - shift] for shift in (-1, 0, 1)]
        folds.append((times, values, starts[1:-1], labellings, thresholds))

    step = ui / steps
    offsets = np.arange(steps) * step
    worst = np.empty(steps)
    for k, tau in enumerate(offsets):
        best = -np.inf
        for shift in range(3):
            eyes = np.full(3, np.inf)
            if folds[0][4] is None:
                pooled = [(sample(times, values, inner + tau), labellings[shift])
                          for times, values, inner, labellings, _ in folds]
                eyes = eye_height(np.concatenate([x for x, _ in pooled]), np.concatenate([y for _, y in pooled]))
            else:
                for times, values, inner, labellings, thresholds in folds:
                    folded = sample(times, values, inner + tau)
                    eyes = np.minimum(eyes, threshold_margins(folded, labellings[shift], thresholds))
            best = max(best, float(eyes.min()))
        worst[k] = best
    open_points = worst > 0

    if open_points.all():
        return 1.0, float(offsets[np.argmax(worst)])
    if not open_points.any():
        return 0.0, float(offsets[np.argmax(worst)])

    # Walk the runs from a closed point, so a run that wraps past the UI end stays whole
    first_closed = int(np.flatnonzero(~open_points)[0])
    order = (np.arange(steps) + first_closed) % steps
    best_width, best_centre = -1.0, 0.0
    k = 0
    while k < steps:
        if not open_points[order[k]]:
            k += 1
            continue
        begin = k
        while k < steps and open_points[order[k]]:
            k += 1
        end = k - 1

        # Place each edge where the worst height crosses zero between grid points
        inside, outside = worst[order[begin]], worst[order[begin - 1]]
        left = (first_closed + begin) * step - step * inside / (inside - outside)
        inside, outside = worst[order[end]], worst[order[(end + 1) % steps]]
        right = (first_closed + end) * step + step * inside / (inside - outside)

        if right - left > best_width:
            best_width, best_centre = right - left, ((left + right) / 2) % ui
    return float(best_width / ui), float(best_centre)


def level_ratios(levels: Array) -> tuple[float, float]:
    """Return ES1 and ES2 of four ascending PAM-4 levels, each 1/3 when the levels are evenly spaced."""
    v = finite_vector("levels", levels)
    if v.size != 4:
        raise ValueError(f"RLM needs four levels, got {v.size}")
    if np.any(np.diff(v) <= 0):
        raise ValueError("levels must be in ascending order")
    middle = (v[0] + v[3]) / 2
    return float((v[1] - middle) / (v[0] - middle)), float((v[2] - middle) / (v[3] - middle))


def rlm(levels: Array) -> float:
    """Return the ratio of level mismatch of four ascending PAM-4 levels."""
    es1, es2 = level_ratios(levels)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


# Pad clock timing


def circular_mean(edges: np.ndarray, origin: float, period: float, label: str, least: float = 0.9) -> float:
    """Return the circular mean of edge times modulo period, measured from origin."""
    edges = finite_vector(label, edges)
    angles = 2 * np.pi * ((edges - origin) % period) / period
    x, y = np.cos(angles).mean(), np.sin(angles).mean()

    # Edges scattered around the circle have no meaningful mean
    if math.hypot(x, y) < least:
        raise ValueError(f"{label} edges are spread over the period (resultant {math.hypot(x, y):.2f})")
    return float((math.atan2(y, x) / (2 * np.pi) * period) % period)


def pad_clock_phase(
    t: Array,
    v: Array,
    level: float,
    t_start: float,
    t_stop: float,
    period: float,
) -> PadClockPhase:
    """Return the mean rise and fall positions modulo period from t_start, with the edge counts used."""
    times, values = waveform(t, v)
    level = finite_number("level", level)
    period = finite_number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    t_start, t_stop = _window(t_start, t_stop, times)
    if t_stop - t_start < period:
        raise ValueError("the window must hold at least one period")

    # One rise and one fall a period, otherwise ringing crossed the level or the period is wrong
    found = {}
    for edge in ("rise", "fall"):
        found[edge] = np.array([x for x in crossings(times, values, level, edge) if t_start <= x < t_stop])
        if found[edge].size == 0:
            raise ValueError(f"no {edge} edge in the window")
        if np.any(np.abs(np.diff(found[edge]) - period) > 0.25 * period):
            raise ValueError(f"{edge} edges are not one period apart, the pattern is not one pulse a period")

    rise = circular_mean(found["rise"], t_start, period, "rise")
    fall = circular_mean(found["fall"], t_start, period, "fall")
    return PadClockPhase(rise, fall, int(found["rise"].size), int(found["fall"].size))


def skew_duty(r0: float, f2: float, r1: float, f3: float, period: float) -> tuple[float, float, float]:
    """Return the quadrature skew and the I (1100) and Q (0110) duty cycles from the pad clock edges."""
    r0, f2, r1, f3 = (finite_number(name, x) for name, x in (("r0", r0), ("f2", f2), ("r1", r1), ("f3", f3)))
    period = finite_number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")

    # A fall earlier in the period than its rise means the high time wraps
    high_i = (f2 - r0) % period
    high_q = (f3 - r1) % period
    if high_i == 0 or high_q == 0:
        raise ValueError("a rise and a fall coincide, so the pattern has no high time")

    middle_i = r0 + high_i / 2
    middle_q = r1 + high_q / 2
    offset = (middle_q - middle_i - period / 4 + period / 2) % period - period / 2
    return abs(offset), high_i / period, high_q / period


def clock_half_periods(t: Array, v: Array, level: float, t_start: float, t_stop: float, period: float,
                       least_periods: int) -> np.ndarray:
    """Return the mean of each of the four half periods of a 1010 clock that repeats every period.

    The half periods are read between consecutive crossings in the window, from its first rise,
    over whole periods only, so the first is a high time. A window of fewer than least_periods
    periods, rises and falls out of turn or a half period off a quarter period by more than an
    eighth (a glitch, a lost edge or another pattern) is an error.
    """
    times, values = waveform(t, v)
    level = finite_number("level", level)
    period = finite_number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    if isinstance(least_periods, bool) or not isinstance(least_periods, (int, np.integer)) or least_periods < 1:
        raise ValueError(f"least_periods must be a positive integer, got {least_periods!r}")
    t_start, t_stop = _window(t_start, t_stop, times)

    rises = [x for x in crossings(times, values, level, "rise") if t_start <= x <= t_stop]
    falls = [x for x in crossings(times, values, level, "fall") if t_start <= x <= t_stop]
    if not rises:
        raise ValueError("no rise in the window")
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls if x > rises[0]])
    kinds = [kind for _, kind in edges]
    if any(a == b for a, b in zip(kinds, kinds[1:])):
        raise ValueError("rises and falls do not alternate in the window")

    halves = np.diff([x for x, _ in edges])
    if np.any(np.abs(halves - period / 4) > period / 8):
        worst = halves[np.argmax(np.abs(halves - period / 4))]
        raise ValueError(f"a half period of {worst * 1e12:.1f} ps is no quarter of the {period * 1e12:.0f} ps period")
    whole = halves.size // 4
    if whole < least_periods:
        raise ValueError(f"the window holds {whole} whole periods, {least_periods} are needed")
    return halves[:4 * whole].reshape(whole, 4).mean(axis=0)


def half_period_error_pct(halves, period: float) -> float:
    """Worst of four half periods off a quarter of period, in % of half the period."""
    halves = finite_vector("half periods", halves, 4)
    period = finite_number("period", period)
    if halves.size != 4 or period <= 0:
        raise ValueError(f"four half periods and a positive period are needed, got {halves.size} and {period}")
    return float(np.max(np.abs(halves - period / 4)) / (period / 2) * 100)


# Energy


def energy_per_bit(
    t: Array,
    current: Array,
    voltage: Array | float,
    t_start: float,
    t_stop: float,
    bits: int,
) -> float:
    """Return the supply energy delivered in the window per bit, in joules, from ngspice's source current."""
    times, supply_current = waveform(t, current, "current")
    if np.ndim(voltage) == 0:
        supply_voltage = np.full(times.size, finite_number("voltage", voltage))
    else:
        supply_voltage = waveform(times, voltage, "voltage")[1]
    t_start, t_stop = _window(t_start, t_stop, times)
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")

    inside = (times > t_start) & (times < t_stop)
    ends = np.array([t_start, t_stop])
    end_power = np.interp(ends, times, supply_voltage) * np.interp(ends, times, supply_current)
    grid = np.concatenate([ends[:1], times[inside], ends[1:]])
    power = np.concatenate([end_power[:1], supply_voltage[inside] * supply_current[inside], end_power[1:]])
    integral = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))

    # ngspice counts a source's branch current from its + node through the source, so a
    # supply that delivers power reports a negative current
    energy = -integral
    if energy <= 0:
        raise ValueError(
            f"the supply absorbed {-energy:.3g} J, so the current does not carry ngspice's sign for a supply"
        )
    return energy / bits
