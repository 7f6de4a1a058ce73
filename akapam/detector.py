"""Pad patterns, SAR results and timing offsets of the shared detector."""

import re
from collections.abc import Sequence

import numpy as np

from akapam.waves import finite_number, finite_vector, pwl

UI = 50e-12
PERIOD = 4 * UI
BITS = 10
SHIFTED_BOUNDARY = 2


def check_pattern(pattern: str) -> str:
    """Return a 4-slot pattern of '0' (symbol 0) and '1' (symbol 3), or raise."""
    if not isinstance(pattern, str) or len(pattern) != 4 or set(pattern) - {"0", "1"}:
        raise ValueError(f"pattern must be four slots of 0 and 1, got {pattern!r}")
    return pattern


def high_time(pattern: str, shift: float) -> float:
    """Time at symbol 3 in one period when the boundary into slot 2 is moved by shift."""
    slots = check_pattern(pattern)
    shift = finite_number("shift", shift)
    if abs(shift) >= UI / 2:
        raise ValueError(f"shift {shift:.3g} s is not inside half a UI")
    time = slots.count("1") * UI
    before, after = slots[SHIFTED_BOUNDARY - 1], slots[SHIFTED_BOUNDARY]
    if before == "1" and after == "0":
        time += shift
    elif before == "0" and after == "1":
        time -= shift
    return time


def pad_average(pattern: str, shift: float, v0: float, v3: float) -> float:
    """Mean pad voltage of a repeating pattern."""
    return v0 + (v3 - v0) * high_time(pattern, shift) / PERIOD


def pad_points(conversions: Sequence[tuple[str, float]], window: float, v0: float, v3: float,
               edge: float) -> list[tuple[float, float]]:
    """PWL corners of the pad source, one repeating pattern per conversion window.

    Every window starts on a period boundary. Edges are linear ramps whose 10 to 90 % time is
    edge, centred on the slot boundaries.
    """
    if not conversions:
        raise ValueError("no conversions")
    window = finite_number("window", window)
    edge = finite_number("edge", edge)
    periods = window / PERIOD
    if window <= 0 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"window {window:.6g} s is not a whole number of {PERIOD:.3g} s periods")
    ramp = edge / 0.8
    level = {"0": finite_number("v0", v0), "1": finite_number("v3", v3)}

    patterns = [(check_pattern(pattern), finite_number("shift", shift)) for pattern, shift in conversions]
    for pattern, shift in patterns:
        high_time(pattern, shift)
        if abs(shift) + ramp / 2 >= UI - ramp / 2:
            raise ValueError(f"a {shift:.3g} s shift makes two edges overlap")

    current = patterns[0][0][0]
    points = [(0.0, level[current])]
    for index, (pattern, shift) in enumerate(patterns):
        for period in range(round(periods)):
            start = index * window + period * PERIOD
            for slot in range(4):
                if pattern[slot] == current:
                    continue
                boundary = start + slot * UI + (shift if slot == SHIFTED_BOUNDARY else 0.0)
                points.append((boundary - ramp / 2, level[current]))
                points.append((boundary + ramp / 2, level[pattern[slot]]))
                current = pattern[slot]
    points.append((len(patterns) * window, level[current]))
    return points


def pwl_source(name: str, plus: str, minus: str, points: Sequence[tuple[float, float]], per_line: int = 4) -> str:
    """An ngspice PWL voltage source spread over continuation lines."""
    text = pwl(points)
    values = text[len("PWL("):-1].split()
    pairs = [f"{values[k]} {values[k + 1]}" for k in range(0, len(values), 2)]
    lines = [f"{name} {plus} {minus} PWL("]
    for k in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[k:k + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def read_codes(log: str, count: int, vdd: float, prefix: str = "result") -> list[int]:
    """Codes of count conversions from measures named PREFIXk_bitb = volts in an ngspice log."""
    vdd = finite_number("vdd", vdd)
    found = {}
    pattern = re.compile(rf"^\s*{re.escape(prefix)}(\d+)_bit(\d+)\s*=\s*(\S+)", re.MULTILINE)
    for match in pattern.finditer(log):
        key = (int(match.group(1)), int(match.group(2)))
        try:
            found[key] = float(match.group(3))
        except ValueError as error:
            raise ValueError(f"{prefix}{key[0]}_bit{key[1]}: not a number: {match.group(3)!r}") from error

    codes = []
    for conversion in range(count):
        code = 0
        for bit in range(BITS):
            key = (conversion, bit)
            if key not in found:
                raise ValueError(f"no measure {prefix}{conversion}_bit{bit} in the log")
            volts = found[key]
            # A bit caught mid-edge or a failed bridge reads between the rails
            if 0.2 * vdd < volts < 0.8 * vdd or not np.isfinite(volts):
                raise ValueError(f"{prefix}{conversion}_bit{bit} = {volts:.4g} V is no logic level")
            code |= int(volts > vdd / 2) << bit
        codes.append(code)
    return codes


def printed_values(log: str, names: Sequence[str]) -> dict[str, float]:
    """Values printed as NAME = number in an ngspice log; the last printing of a name counts."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1).lower() in [name.lower() for name in names]:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"{match.group(1)}: not a number: {match.group(2)!r}") from error
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def slope(low_code: float, high_code: float, low_pattern_time: float, high_pattern_time: float) -> float:
    """Codes per second of high time, from two conversions of known high time."""
    span = finite_number("high time span", high_pattern_time - low_pattern_time)
    if span <= 0:
        raise ValueError("the high-time span must be positive")
    result = (finite_number("high code", high_code) - finite_number("low code", low_code)) / span
    if result <= 0:
        raise ValueError(f"codes fall with high time ({low_code} to {high_code}): "
                         "the detector is dead or inverted")
    return result


def measured_shift(pattern_code: float, complement_code: float, codes_per_second: float) -> float:
    """Boundary shift from a pattern and its complement, whose high times differ by twice it."""
    return (finite_number("pattern code", pattern_code) - finite_number("complement code", complement_code)) / (
        2 * finite_number("slope", codes_per_second))


def shift_errors(applied: Sequence[float], measured: Sequence[float]) -> np.ndarray:
    """Measured less applied shift, element by element."""
    applied = finite_vector("applied", applied)
    measured = finite_vector("measured", measured)
    if applied.size != measured.size:
        raise ValueError(f"{applied.size} applied shifts but {measured.size} measured")
    return measured - applied


def worst_error(applied: Sequence[float], measured: Sequence[float]) -> float:
    """Largest magnitude of measured less applied shift."""
    return float(np.max(np.abs(shift_errors(applied, measured))))


def dnl(levels: Sequence[float]) -> np.ndarray:
    """Differential nonlinearity of every code step, in LSB of the end-point line."""
    values = finite_vector("levels", levels, 3)
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if lsb <= 0:
        raise ValueError("the DAC output does not rise from the first code to the last")
    return np.diff(values) / lsb - 1


def input_offset(codes: Sequence[tuple[int, int]], levels: Sequence[float], v0: float, v3: float) -> float:
    """Mean input-referred offset from pattern and complement pairs, whose pad means sum to v0 + v3.

    A result c means the comparator tripped between DAC levels c and c + 1, so the midpoint of that
    step stands for the input plus offset.
    """
    values = finite_vector("levels", levels, 2)
    if not codes:
        raise ValueError("no pattern and complement pairs")
    centre = (finite_number("v0", v0) + finite_number("v3", v3)) / 2
    offsets = []
    for pattern_code, complement_code in codes:
        ends = []
        for code in (pattern_code, complement_code):
            if not 0 <= code < values.size - 1:
                raise ValueError(f"code {code} has no DAC step above it")
            ends.append((values[code] + values[code + 1]) / 2)
        offsets.append((ends[0] + ends[1]) / 2 - centre)
    return float(np.mean(offsets))


TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(\s+\S+\s+)(\S+)(.*)$", re.MULTILINE)
TIME_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def spice_time(text: str) -> float:
    """A SPICE time such as 539n or 3p, in seconds."""
    unit = text[-1:].lower()
    if unit not in TIME_UNITS:
        raise ValueError(f"time {text!r} is not in fs, ps, ns or us")
    try:
        value = float(text[:-1])
    except ValueError:
        raise ValueError(f"time {text!r} is not a number") from None
    return finite_number("time", value * TIME_UNITS[unit])


def tran_times(deck: str) -> tuple[float, float]:
    """Stop time and maximum step of the deck's one tran line, in seconds."""
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise ValueError(f"the deck has {len(lines)} tran lines with a maximum step, one expected")
    return spice_time(lines[0][1]), spice_time(lines[0][3])


def max_step(deck: str) -> float:
    """Maximum step of the deck's one tran line, in seconds."""
    return tran_times(deck)[1]


def with_max_step(deck: str, step: float) -> str:
    """The deck with the maximum step of its one tran line set to step (seconds)."""
    tran_times(deck)
    return TRAN.sub(lambda m: f"{m.group(1)}{m.group(2)}{m.group(3)}{step * 1e12:g}p{m.group(5)}", deck)
