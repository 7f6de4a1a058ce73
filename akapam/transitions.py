"""Model-against-run errors on a symbol stream, by the transition into each symbol."""

import numpy as np

from akapam import eye
from akapam.model import receive_crossing
from akapam.waves import finite_vector, waveform


def previous_and_current(symbols, index):
    """The symbol before each indexed symbol and the symbol itself."""
    symbols = np.asarray(symbols)
    index = np.asarray(index)
    if symbols.ndim != 1 or index.ndim != 1 or index.size == 0:
        raise ValueError("symbols and index must be non-empty lists")
    if not np.issubdtype(symbols.dtype, np.integer) or np.any((symbols < 0) | (symbols > 3)):
        raise ValueError("symbols must be PAM-4 levels 0 to 3")
    if not np.issubdtype(index.dtype, np.integer) or np.any((index < 1) | (index >= symbols.size)):
        raise ValueError(f"every index must lie in 1..{symbols.size - 1}")
    return symbols[index - 1], symbols[index]


def error_table(keys, errors):
    """Count, rms and worst (signed, largest magnitude) of the errors of every key, keys sorted."""
    errors = finite_vector("errors", errors)
    keys = list(keys)
    if len(keys) != errors.size:
        raise ValueError(f"{len(keys)} keys for {errors.size} errors")
    table = {}
    for key in sorted(set(keys)):
        mine = errors[np.array([k == key for k in keys])]
        worst = mine[np.argmax(np.abs(mine))]
        table[key] = (int(mine.size), float(np.sqrt(np.mean(mine**2))), float(worst))
    return table


def by_step(symbols, index, errors):
    """Errors keyed by the step into each symbol in levels, -3 to +3."""
    before, after = previous_and_current(symbols, index)
    return error_table([int(a - b) for b, a in zip(before, after)], errors)


def by_pair(symbols, index, errors):
    """Errors keyed by (previous symbol, symbol)."""
    before, after = previous_and_current(symbols, index)
    return error_table([(int(b), int(a)) for b, a in zip(before, after)], errors)


def summary(table, scale=1e3):
    """One line of 'key rms/worst' entries in mV."""
    return ", ".join(f"{key:+d}: {rms * scale:.1f}/{worst * scale:+.1f}" if isinstance(key, int)
                     else f"{key}: {rms * scale:.1f}/{worst * scale:+.1f}"
                     for key, (_, rms, worst) in table.items())


def mid_symbol_errors(pin, symbols, code, t, v, first, stop, last=None):
    """The model pin's pad against a run's at the middle of symbols first to last (excluded, all
    by default) that lie before `stop`.

    The symbol stream starts at pin.reference; a symbol's middle is half a UI after the pin's own
    mid-level crossing. Returns the symbol indices and the errors (model less run, volts), and
    raises ValueError if fewer than eight symbols lie before `stop` or the run starts too late.
    """
    t, v = waveform(t, v, "run")
    symbols = np.asarray(symbols, dtype=int)
    middle = receive_crossing(pin) + eye.UI / 2
    index = np.arange(first, symbols.size if last is None else last)
    times = pin.reference + index * eye.UI + middle
    keep = times < min(stop, t[-1])
    index, times = index[keep], times[keep]
    if index.size < 8 or times[0] < t[0]:
        raise ValueError(f"only {index.size} symbols from {first} lie inside the run")
    return index, pin.waveform(symbols, code, times) - np.interp(times, t, v)
