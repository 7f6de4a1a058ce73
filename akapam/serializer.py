"""Serializer hold measurements: droop of the dynamic nodes and the bits at the outputs."""

import numpy as np

from akapam.waves import crossings, finite_number, sample, waveform


def level_windows(t, clock, level, high, after=0.0):
    """(start, stop) of every whole interval after `after` in which the clock sits high (or low)."""
    t, clock = waveform(t, clock, "clock")
    rise = crossings(t, clock, level, "rise")
    fall = crossings(t, clock, level, "fall")
    opens, closes = (rise, fall) if high else (fall, rise)
    windows = []
    for start in opens[opens > after]:
        later = closes[closes > start]
        if later.size:
            windows.append((float(start), float(later[0])))
    if not windows:
        raise ValueError("the clock has no whole interval at that level")
    return windows


def droop(t, v, windows, vdd, settle, guard):
    """Worst drift and worst distance from its rail of a node left floating in each window.

    The rail is the one the node sits nearer `settle` after the window opens, once the opening
    edge's coupling has passed. The node is read again `guard` before the window closes, clear
    of the closing edge. The drift is the move between the two readings, away from the rail
    or towards it, so it holds the leakage and not the coupling step.
    """
    t, v = waveform(t, v)
    vdd = finite_number("vdd", vdd)
    if vdd <= 0 or settle < 0 or guard < 0:
        raise ValueError("vdd must be positive and settle and guard not negative")
    drift, offset = 0.0, 0.0
    for start, stop in windows:
        if stop - guard <= start + settle:
            raise ValueError(f"window {start:.4g} to {stop:.4g} s is shorter than settle and guard")
        first, last = sample(t, v, [start + settle, stop - guard])
        rail = vdd if first > vdd / 2 else 0.0
        drift = max(drift, abs(last - first))
        offset = max(offset, abs(last - rail))
    return drift, offset


def output_streams(words, outputs=4):
    """Bits each output carries, in time order: output i sends bit i, i+4, i+8, i+12 of a word."""
    if not words:
        raise ValueError("no words")
    width = 4 * outputs
    streams = []
    for output in range(outputs):
        bits = []
        for word in words:
            if not 0 <= word < 1 << width:
                raise ValueError(f"word {word:#x} is wider than {width} bits")
            bits += [(word >> (outputs * slot + output)) & 1 for slot in range(4)]
        streams.append(np.array(bits, dtype=int))
    return streams


def aligned_errors(received, expected, max_shift, least):
    """Errors, shift and bits compared of the alignment of `received` with `expected` that has
    the fewest errors.

    At least `least` bits are compared at every shift, so a short tail can't win by comparing
    nothing.
    """
    received = np.asarray(received, dtype=int)
    expected = np.asarray(expected, dtype=int)
    best = None
    for shift in range(max_shift + 1):
        count = min(expected.size, received.size - shift)
        if count < least:
            continue
        errors = int(np.sum(received[shift:shift + count] != expected[:count]))
        if best is None or errors < best[0]:
            best = (errors, shift, count)
    if best is None:
        raise ValueError(f"fewer than {least} bits to compare at every shift")
    return best
