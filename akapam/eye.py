"""Channel transfers from scikit-rf, receive-pad responses and the statistical PAM-4 eye."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import fft as sp_fft
from scipy.special import ndtr, ndtri

from akapam import channel
from akapam.waves import finite_number, finite_vector

UI = 50e-12
CYCLE = 200e-12
PAD_CAPACITANCE = 150e-15
TERMINATION_OHMS = 40.0
SOURCE_OHMS = 40.0
NEIGHBOUR_OHMS = 40.0

# Time step and record of every response; the record must hold the channel's tail
STEP = 0.5e-12
POINTS = 16384
# Above this the pads leave nothing, so the transfers are set to zero there
TOP_FREQUENCY = 200e9


def frequencies(step=STEP, points=POINTS):
    return np.fft.rfftfreq(points, step)


def pad_termination(f, resistance=TERMINATION_OHMS, capacitance=PAD_CAPACITANCE):
    """Impedance of a resistor to an AC ground in parallel with the pad capacitance."""
    return 1.0 / (1.0 / resistance + 2j * np.pi * np.asarray(f) * capacitance)


def port_voltages(s, reference, impedances, sources):
    """Port voltages of an N-port closed by Thevenin sources, for every frequency.

    s is (frequencies, N, N) against a real reference impedance; impedances and sources are
    (frequencies, N). A zero impedance makes that port an ideal voltage source.
    """
    impedances = np.asarray(impedances, dtype=complex)
    reflection = (impedances - reference) / (impedances + reference)
    incident = np.asarray(sources, dtype=complex) * reference / (impedances + reference)
    n = s.shape[-1]
    system = np.eye(n)[None] - reflection[:, :, None] * s
    waves = np.linalg.solve(system, incident[:, :, None])[:, :, 0]
    return waves + np.einsum("fij,fj->fi", s, waves)


@dataclass
class Transfers:
    """Receive-pad voltage per volt of settled transmit-pad step (victim, clock) and per aggressor source volt.

    `transmit` is the victim's own transmit pad per volt of its settled step, the transfer that a
    block run's transmit pad is divided by to give back the source behind it.
    """

    f: np.ndarray
    victim: np.ndarray
    aggressor_a: np.ndarray
    aggressor_b: np.ndarray
    clock: np.ndarray
    transmit: np.ndarray


def channel_transfers(rlgc, f=None, termination_ohms=TERMINATION_OHMS, source_ohms=SOURCE_OHMS):
    """Victim, aggressor and clock-line transfers, the transmitter a Thevenin source behind `source_ohms`.

    The source's open-circuit voltage goes through the whole network with the driver behind
    `source_ohms` and the pad capacitor, and the victim, transmit and clock transfers are scaled
    to volts of settled transmit-pad step, as the level table gives the steps. The victim's and
    the clock line's receive pads see `termination_ohms`, the neighbours' ends the bench's 40 ohm
    and 150 fF. Ports are near a, v, b then far a, v, b.
    """
    f = frequencies() if f is None else np.asarray(f, dtype=float)
    used = f <= TOP_FREQUENCY
    fu = f[used]
    if fu[0] != 0:
        raise ValueError("the frequency grid must start at DC")
    pad = pad_termination(fu)
    receiver = pad_termination(fu, termination_ohms)
    driver = pad_termination(fu, source_ohms)

    # Norton form of a source behind its resistor with the pad capacitor on the pad node
    open_circuit = 1.0 / (1.0 + 2j * np.pi * fu * source_ohms * PAD_CAPACITANCE)
    neighbour_source = 1.0 / (1.0 + 2j * np.pi * fu * NEIGHBOUR_OHMS * PAD_CAPACITANCE)

    coupled = channel.coupled_network(rlgc, fu).s
    reference = rlgc.port_impedance
    zeros = np.zeros_like(pad)

    impedances = np.stack([pad, driver, pad, pad, receiver, pad], axis=1)
    sources = np.stack([zeros, open_circuit, zeros, zeros, zeros, zeros], axis=1)
    voltages = port_voltages(coupled, reference, impedances, sources)
    settled = voltages[0, 1].real
    victim = voltages[:, 4] / settled
    transmit = voltages[:, 1] / settled

    aggressors = []
    for port in (0, 2):
        sources = np.zeros((fu.size, 6), dtype=complex)
        sources[:, port] = neighbour_source
        aggressors.append(port_voltages(coupled, reference, impedances, sources)[:, 4])

    single = channel.clock_network(rlgc, fu).s
    voltages = port_voltages(single, reference, np.stack([driver, receiver], axis=1),
                             np.stack([open_circuit, zeros], axis=1))
    clock = voltages[:, 1] / voltages[0, 0].real

    def full(values):
        out = np.zeros(f.size, dtype=complex)
        out[used] = values
        return out

    return Transfers(f, full(victim), full(aggressors[0]), full(aggressors[1]), full(clock), full(transmit))


def source_record(t, v, start, transfer, points=POINTS):
    """The open-circuit source behind a run's transmit pad, on STEP from `start`, in volts of settled pad step.

    The pad is divided by its transfer over the whole record, so the line's creep and the far
    end's echoes go back to the channel and what is left is the driver's own waveform, its
    overshoot included. Past the transfer's top frequency the source is cut off. The record is
    held at its last value to the end, and the first nanosecond or so after `start` carries the
    wrap of the record's end.
    """
    t = finite_vector("t", t, 2)
    v = finite_vector("v", v, 2)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise ValueError("the record's times must rise, one a value")
    if transfer.size != points // 2 + 1 or transfer[0] == 0:
        raise ValueError("the transmit transfer is not on the record's frequency grid or is zero at DC")
    times = start + np.arange(points) * STEP
    if not t[0] <= start < t[-1] or times[-1] < t[-1]:
        raise ValueError(f"{points} points from {start:.3g} s do not cover the record to {t[-1]:.3g} s")
    pad = np.interp(times, t, v)
    inverse = np.zeros(transfer.size, dtype=complex)
    inverse[transfer != 0] = 1.0 / transfer[transfer != 0]
    increments = np.fft.irfft(np.fft.rfft(np.diff(pad, prepend=0.0)) * inverse, points)
    return times, np.cumsum(increments)


def through(shape, transfer, points=POINTS):
    """Step response behind a transfer, for a step shape that is flat after its last point.

    The shape's increments pass the transfer and are summed again, so the result starts where
    the shape starts and settles to the transfer's DC gain.
    """
    shape = finite_vector("shape", shape, 2)
    if shape.size > points:
        raise ValueError("the shape is longer than the record")
    increments = np.zeros(points)
    increments[:shape.size] = np.diff(shape, prepend=0.0)
    spectrum = np.fft.rfft(increments)
    if transfer.size != spectrum.size:
        raise ValueError("the transfer is not on the record's frequency grid")
    return np.cumsum(np.fft.irfft(spectrum * transfer, points))


def ramp_step(grid, edge=12e-12):
    """A unit step with a linear ramp whose 10 to 90 % time is `edge`, centred on zero."""
    ramp = edge / 0.8
    return np.clip(np.asarray(grid) / ramp + 0.5, 0.0, 1.0)


# Distributions on a voltage grid


BIN = 0.1e-3


def histogram(values, weights, origin, bins):
    """Probability mass of values on bins of BIN volts from origin, split linearly between neighbours."""
    position = (np.asarray(values) - origin) / BIN
    low = np.floor(position).astype(int)
    upper = position - low
    if low.min() < 0 or low.max() + 1 >= bins:
        raise ValueError("a value falls outside the voltage grid")
    mass = np.zeros(bins)
    np.add.at(mass, low, weights * (1 - upper))
    np.add.at(mass, low + 1, weights * upper)
    return mass


class Spectrum:
    """A real array with its FFTs, kept by length, for one array convolved with several."""

    def __init__(self, values):
        values = np.asarray(values, dtype=float)
        # One sum stands in for a check of every element, because the statistical eye builds
        # about a hundred thousand of these.
        if values.ndim != 1 or values.size == 0 or not np.isfinite(values.sum()):
            raise ValueError(f"a spectrum needs a finite one-dimensional array, got shape {values.shape}")
        self.values = values
        self._transforms = {}

    def at(self, length):
        if length not in self._transforms:
            self._transforms[length] = sp_fft.rfft(self.values, length)
        return self._transforms[length]


def convolve(first, second):
    """Full convolution of two Spectrum arrays, computed exactly as scipy.signal.fftconvolve does."""
    a, b = first.values, second.values
    # fftconvolve multiplies when either input has one point
    if a.size == 1 or b.size == 1:
        return a * b
    size = a.size + b.size - 1
    length = sp_fft.next_fast_len(size, True)
    return sp_fft.irfft(first.at(length) * second.at(length), length)[:size]


def term_distribution(coefficients, levels, gaussian_below=0.05e-3):
    """Distribution of sum_m c_m x_m, the x_m independent and uniform over `levels`.

    Terms whose swing is under `gaussian_below` go into a Gaussian of the returned sigma.
    Returns (mass, origin, sigma); mass[i] sits at origin + i BIN, the mean included.
    """
    levels = np.asarray(levels, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    mean = float(coefficients.sum() * levels.mean())
    centred = levels - levels.mean()
    small = np.abs(coefficients) * np.ptp(levels) < gaussian_below
    sigma = float(np.sqrt(np.sum(coefficients[small] ** 2) * np.mean(centred**2)))
    mass = np.array([1.0])
    first = 0
    for c in coefficients[~small]:
        offsets = np.round(c * centred / BIN).astype(int)
        kernel = np.zeros(np.ptp(offsets) + 1)
        np.add.at(kernel, offsets - offsets.min(), 1.0 / levels.size)
        mass = np.convolve(mass, kernel)
        first += offsets.min()
    return mass, mean + first * BIN, sigma


def chained_distribution(coefficients, levels, gaussian_below=0.05e-3):
    """Distribution of sum_m c_m levels[x_m][e_m], the x_m independent and uniform over the four symbols.

    The de-emphasis state e_m is 1 when the MSB of the symbol before is low, so neighbouring slots
    share a symbol and can't be drawn apart. The sum is built from the oldest slot (the last
    coefficient) on and kept split by the MSB of the newest symbol. Terms whose swing is under
    `gaussian_below` go into a Gaussian of the returned sigma.
    Returns (masses, origin, sigma): masses[g] is the distribution given that the newest symbol's
    MSB is g, each summing to one, its bin i at origin + i BIN, the mean included.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4, 2):
        raise ValueError(f"levels must be [symbol][state], got shape {levels.shape}")
    coefficients = np.asarray(coefficients, dtype=float)
    mean = float(coefficients.sum() * levels.mean())
    centred = levels - levels.mean()
    small = np.abs(coefficients) * np.ptp(levels) < gaussian_below
    sigma = float(np.sqrt(np.sum(coefficients[small] ** 2) * np.mean(centred**2)))

    # Row g holds the mass whose last symbol has MSB g. The symbol before the oldest slot is free,
    # so each row starts at one half.
    masses = np.full((2, 1), 0.5)
    first = 0
    for c, lumped in zip(coefficients[::-1], small[::-1]):
        if lumped:
            masses[:] = 0.5 * masses.sum(axis=0)
            continue
        offsets = np.round(c * centred / BIN).astype(int)
        low = offsets.min()
        grown = np.zeros((2, masses.shape[1] + offsets.max() - low))
        for symbol in range(4):
            for before, state in ((0, 1), (1, 0)):
                start = offsets[symbol, state] - low
                grown[symbol // 2, start:start + masses.shape[1]] += 0.25 * masses[before]
        masses = grown
        first += low
    return 2 * masses, mean + first * BIN, sigma


def gaussian_kernel(sigma, reach=8.0):
    if sigma <= 0:
        return np.array([1.0])
    half = int(np.ceil(reach * sigma / BIN))
    x = np.arange(-half, half + 1) * BIN
    edges = np.concatenate([x - BIN / 2, [x[-1] + BIN / 2]])
    kernel = np.diff(ndtr(edges / sigma))
    return kernel / kernel.sum()


def tail_points(mass, origin, probability):
    """Voltages below which, and above which, `probability` of the mass lies."""
    cumulative = np.cumsum(mass)
    total = cumulative[-1]
    if total <= 0:
        raise ValueError("empty distribution")
    below = cumulative / total
    low_index = int(np.searchsorted(below, probability))

    # the mass from bin j up is 1 - below[j - 1], and all of it from the first bin
    above = np.empty(below.size)
    above[0] = 1.0
    np.subtract(1.0, below[:-1], out=above[1:])
    reached = (above >= probability)[::-1]
    high_index = reached.size - 1 - int(np.argmax(reached))
    if low_index >= below.size or not reached[reached.size - 1 - high_index]:
        raise ValueError("the probability lies outside the distribution")
    return float(origin + low_index * BIN), float(origin + high_index * BIN)


def q_factor(probability):
    """Number of sigmas of a one-sided Gaussian tail of the given probability."""
    probability = finite_number("probability", probability)
    if not 0 < probability < 0.5:
        raise ValueError("probability must lie between 0 and 0.5")
    return float(-ndtri(probability))
