"""Waveform input, crossings, sampling and PWL sources for ngspice."""

import math
import re
from collections.abc import Sequence
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")

Vector = Sequence[float] | np.ndarray


def finite_vector(name: str, values: Vector, minimum: int = 1) -> np.ndarray:
    """Return values as a finite one-dimensional float array of at least minimum points."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def finite_number(name: str, value: float) -> float:
    """Return value as a finite float."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def waveform(t: Vector, v: Vector, name: str = "v") -> tuple[np.ndarray, np.ndarray]:
    """Check a time axis and a waveform of equal length."""
    times = finite_vector("t", t, 2)
    values = finite_vector(name, v, 2)
    if times.size != values.size:
        raise ValueError(f"t has {times.size} points but {name} has {values.size}")
    if np.any(np.diff(times) < 0):
        raise ValueError("t must not decrease")
    return times, values


def _canonical(name: str) -> str:
    """Reduce a vector name to the form ngspice treats as equal (v(a) = a, i(v1) = v1#branch)."""
    key = name.strip().lower()
    match = re.fullmatch(r"([vi])\((.+)\)", key)
    if match and "," not in match.group(2):
        return match.group(2) if match.group(1) == "v" else match.group(2) + "#branch"
    return key


def _is_number(token: str) -> bool:
    """Tell whether a token parses as a float."""
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path: str | Path, names: Sequence[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read an ngspice wrdata file with a header of vector names and return t and the named columns."""
    if isinstance(names, str) or not names:
        raise ValueError("names must be a non-empty list of vector names")
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    lines = [tokens for tokens in lines if tokens]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header = lines[0]
    if any(_is_number(token) for token in header):
        raise ValueError(f"{path}: first line is not a header of names (set wr_vecnames before wrdata)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    rows = lines[1:]
    for number, tokens in enumerate(rows, start=2):
        if len(tokens) != len(header):
            raise ValueError(f"{path}: line {number} has {len(tokens)} columns, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data row: {error}") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data holds non-finite values")

    # Without wr_singlescale every vector brings its own copy of the scale: time v1 time v2 ...
    scale = header[0]
    paired = len(header) >= 4 and len(header) % 2 == 0 and all(token == scale for token in header[0::2])
    if paired:
        scales = table[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise ValueError(f"{path}: the scale columns differ, so the vectors do not share one time axis")
        columns = {_canonical(header[k]): k for k in range(1, len(header), 2)}
    else:
        columns = {_canonical(header[k]): k for k in range(1, len(header))}

    t = table[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: {scale} decreases, the file holds more than one sweep")

    result = {}
    for name in names:
        key = _canonical(name)
        if key not in columns:
            raise ValueError(f"{path}: no column {name!r}; the file has {', '.join(header[1:])}")
        result[name] = table[:, columns[key]].copy()
    return t.copy(), result


def crossings(t: Vector, v: Vector, level: float, edge: str) -> np.ndarray:
    """Return the times at which v crosses level on the given edge, by linear interpolation."""
    times, values = waveform(t, v)
    level = finite_number("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")

    above = values >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t: Vector, v: Vector, level: float, edge: str, after: float | None = None) -> float:
    """Return the first time, at or after `after` if given, at which v crosses level on the given edge."""
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= finite_number("after", after)]
    if times.size == 0:
        raise ValueError(f"no {edge} crossing of {level}" + ("" if after is None else f" after {after}"))
    return float(times[0])


def sample(t: Vector, v: Vector, times: Vector) -> np.ndarray:
    """Sample v at the given times by linear interpolation, never extrapolating."""
    axis, values = waveform(t, v)
    instants = finite_vector("times", np.atleast_1d(np.asarray(times, dtype=float)))
    if instants.min() < axis[0] or instants.max() > axis[-1]:
        raise ValueError(
            f"sample times {instants.min():.6g} to {instants.max():.6g} s fall outside the record "
            f"{axis[0]:.6g} to {axis[-1]:.6g} s"
        )
    return np.interp(instants, axis, values)


def pwl(times_values: Sequence[tuple[float, float]]) -> str:
    """Format (time, value) pairs as an ngspice PWL(...) source string."""
    if times_values is None or len(times_values) == 0:
        raise ValueError("times_values is empty")
    points = np.asarray(times_values, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2:
        raise ValueError(f"times_values must be (time, value) pairs, got shape {points.shape}")
    if not np.all(np.isfinite(points)):
        raise ValueError("times_values holds non-finite values")
    if points[0, 0] < 0:
        raise ValueError("PWL times must not be negative")
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("PWL times must increase strictly")
    return "PWL(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def bit_pwl(
    bits: Sequence[int] | np.ndarray,
    t0: float,
    period: float,
    edge: float,
    v_low: float,
    v_high: float,
) -> str:
    """Build a PWL string for a bit stream with trapezoidal edges centred on the bit boundaries."""
    stream = np.asarray(bits)
    if stream.ndim != 1 or stream.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if not np.all(np.isin(stream, (0, 1))):
        raise ValueError("bits must be 0 or 1")
    t0 = finite_number("t0", t0)
    period = finite_number("period", period)
    edge = finite_number("edge", edge)
    v_low = finite_number("v_low", v_low)
    v_high = finite_number("v_high", v_high)
    if t0 < 0:
        raise ValueError("t0 must not be negative")
    if period <= 0 or edge <= 0:
        raise ValueError("period and edge must be positive")

    # The 10 to 90 % time is 80 % of a linear ramp
    ramp = edge / 0.8
    if ramp >= period:
        raise ValueError(f"a {edge:.3g} s edge needs a {ramp:.3g} s ramp, longer than the {period:.3g} s bit")

    levels = np.where(stream == 1, v_high, v_low)
    points = [(0.0, levels[0])] if t0 > 0 else []
    points.append((t0, levels[0]))
    for k in range(1, stream.size):
        if stream[k] != stream[k - 1]:
            boundary = t0 + k * period
            points.append((boundary - ramp / 2, levels[k - 1]))
            points.append((boundary + ramp / 2, levels[k]))
    points.append((t0 + stream.size * period, levels[-1]))
    return pwl(points)
