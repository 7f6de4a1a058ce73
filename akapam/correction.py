"""Bench-side correction: delay-line codes from pad crossings, strobe and threshold codes from the receive pad."""

import numpy as np

from akapam.measure import circular_mean
from akapam.waves import crossings, finite_number, finite_vector


class DelayTable:
    """Delay against code of one line, from a measured table; delays must rise with code."""

    def __init__(self, codes, delays):
        self.codes = finite_vector("codes", codes, 2)
        self.delays = finite_vector("delays", delays, 2)
        if self.codes.size != self.delays.size:
            raise ValueError("codes and delays differ in length")
        order = np.argsort(self.codes)
        self.codes, self.delays = self.codes[order], self.delays[order]
        if np.any(np.diff(self.delays) <= 0):
            raise ValueError("the delay table does not rise with code")

    @property
    def top(self) -> int:
        return int(self.codes[-1])

    def delay(self, code: float) -> float:
        return float(np.interp(code, self.codes, self.delays))

    def code(self, delay: float) -> int:
        """The code whose delay is nearest, clipped to the table."""
        fine = np.arange(int(self.codes[0]), self.top + 1)
        return int(fine[np.argmin(np.abs(np.interp(fine, self.codes, self.delays) - delay))])


def fit_codes(wanted: list[float], table: DelayTable) -> tuple[list[int], bool]:
    """Codes for wanted delays after one common shift that puts them all inside the range as centred as it can."""
    wanted = finite_vector("wanted", wanted, 1)
    low, high = table.delays[0], table.delays[-1]
    spread = wanted.max() - wanted.min()
    fits = spread <= high - low
    shift = (low + high) / 2 - (wanted.max() + wanted.min()) / 2
    return [table.code(w + shift) for w in wanted], bool(fits)


def boundary_errors(times: list[float], spacing: float) -> np.ndarray:
    """Error of each boundary against the first one and an equal spacing, in seconds."""
    times = finite_vector("times", times, 2)
    spacing = finite_number("spacing", spacing)
    return times - times[0] - spacing * np.arange(times.size)


def corrected_codes(codes: list[int], errors: np.ndarray, table: DelayTable) -> tuple[list[int], bool]:
    """Move each line by minus its boundary error, then shift all four into the range."""
    errors = finite_vector("errors", errors, 1)
    if len(codes) != errors.size:
        raise ValueError("one error per code is needed")
    wanted = [table.delay(c) - e for c, e in zip(codes, errors)]
    return fit_codes(wanted, table)


def circular_phase(times: np.ndarray, period: float) -> float:
    """Mean phase of event times modulo period, on the circle; mixed transitions spread it, so the bar is lower."""
    return circular_mean(times, 0.0, period, "event", least=0.5)


def wrap(delta: float, period: float) -> float:
    """delta folded into [-period/2, period/2)."""
    return float(np.mod(delta + period / 2, period) - period / 2)


def strobe_code(current: int, sample_phase: float, target_phase: float, table: DelayTable, ui: float) -> int:
    """The strobe code that moves the sampling phase onto the target, modulo one UI, staying inside the table."""
    move = wrap(target_phase - sample_phase, ui)
    wanted = table.delay(current) + move
    low, high = table.delays[0], table.delays[-1]
    while wanted < low:
        wanted += ui
    while wanted > high:
        wanted -= ui
    if wanted < low:
        raise ValueError("the strobe line is shorter than one UI")
    return table.code(wanted)


def threshold_codes(samples: np.ndarray, symbols: np.ndarray, vdd: float, taps: int = 64) -> list[int]:
    """Ladder codes nearest each eye centre: tap n is VDD (1/2 + n/128)."""
    samples = finite_vector("samples", samples, 4)
    symbols = np.asarray(symbols, dtype=int)
    if symbols.shape != samples.shape:
        raise ValueError("one symbol per sample is needed")
    codes = []
    for eye in range(3):
        lower, upper = samples[symbols == eye], samples[symbols == eye + 1]
        if lower.size == 0 or upper.size == 0:
            raise ValueError(f"eye {eye} has no samples on one side")
        centre = (lower.max() + upper.min()) / 2
        codes.append(int(np.clip(round((centre / vdd - 0.5) * 128), 0, taps - 1)))
    return codes


def edge_classes(t, v, level: float, start: float, stop: float, period: float, nominal: dict) -> dict:
    """Mean time of each named edge of a repeating pad pattern, modulo period from start.

    nominal maps a name to (edge, expected offset); each crossing joins the nearest expected
    offset of its own direction, and a class that gets no crossing is an error.
    """
    found = {}
    for name, (edge, expected) in nominal.items():
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge of {name} must be rise or fall")
        found[name] = []
    for edge in ("rise", "fall"):
        names = [n for n, (e, _) in nominal.items() if e == edge]
        if not names:
            continue
        for x in crossings(t, v, level, edge):
            if not start <= x < stop:
                continue
            offset = (x - start) % period
            gaps = [abs(wrap(offset - nominal[n][1], period)) for n in names]
            best = names[int(np.argmin(gaps))]
            if min(gaps) > period / 8:
                raise ValueError(f"a {edge} at offset {offset * 1e12:.1f} ps is near no expected edge")
            found[best].append(nominal[best][1] + wrap(offset - nominal[best][1], period))
    for name, values in found.items():
        if not values:
            raise ValueError(f"no crossing for edge {name}")
    return {name: float(np.mean(values)) for name, values in found.items()}


def channel_delay(t, a, b, start: float, stop: float, longest: float, step: float = 0.5e-12) -> float:
    """Delay of b behind a by cross-correlation over a window, searched from 0 to longest."""
    grid = np.arange(start, stop, step)
    if grid.size < 16:
        raise ValueError("the correlation window is too short")
    x = np.interp(grid, t, a)
    x -= x.mean()
    lags = np.arange(0, int(longest / step))
    scores = []
    for lag in lags:
        y = np.interp(grid + lag * step, t, b)
        scores.append(float(np.dot(x, y - y.mean())))
    scores = np.array(scores)
    best = int(np.argmax(scores))
    if best == 0 or best == lags.size - 1:
        raise ValueError("the correlation peak lies at the edge of the search")
    return float(lags[best] * step)
