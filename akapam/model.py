"""The analog side of one corner as equations: pad boundaries, residuals, pad averages and eyes."""

import json
import math
from dataclasses import dataclass, field

import numpy as np

from akapam import eye
from akapam.plant import Plant, knob_nulls
from akapam.waves import crossings

TAPS = 64


# Plant file and exact nulls


def write_plant(path, data):
    """Write a plant file after akapam.plant has read it back without complaint."""
    Plant(data)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def settle_codes(plant, pin, trim):
    """Codes at which every knob of the correction sits at its exact null, centred in the range.

    This is the correction with a perfect detector, logged beside the logic's codes. Among the
    starting codes whose nulls all land within half a code step, the one with the most room at
    both ends of the range wins.
    """
    knobs = knob_nulls(plant, pin, trim)
    candidates = []
    for first in range(64):
        codes = [first, first, first, first]
        for _ in range(2):
            for moved, null in knobs:
                choices = []
                for step in range(-63, 64):
                    trial = list(codes)
                    for index in moved:
                        trial[index] = codes[index] + step
                    if all(0 <= trial[index] <= 63 for index in moved):
                        choices.append((abs(null(trial)), trial))
                codes = min(choices, key=lambda choice: choice[0])[1]
        error = 0.0
        for moved, null in knobs:
            nudged = list(codes)
            for index in moved:
                nudged[index] += 1 if codes[index] < 63 else -1
            sensitivity = abs(null(nudged) - null(codes))
            error = max(error, abs(null(codes)) / sensitivity if sensitivity else np.inf)
        candidates.append((error, min(min(codes), 63 - max(codes)), codes))
    good = [c for c in candidates if c[0] <= 0.5 + 1e-9] or [min(candidates, key=lambda c: c[0])]
    return max(good, key=lambda c: c[1])[2]


def tap_code(level, vdd, taps=TAPS):
    """Reference-ladder tap nearest a voltage: tap n is VDD (1/2 + n/128), clipped to the ladder."""
    return int(np.clip(round((level / vdd - 0.5) * 128), 0, taps - 1))


# Transmitter and channel responses of one pin


@dataclass
class PinModel:
    """Receive-pad step responses of one pin, per boundary and direction, with its DC level table.

    Responses are on `grid` seconds from the boundary's nominal time (reference + k UI at the run
    codes) and settle to the channel's DC gain. `levels` is the transmit level (V) by de-emphasis
    code, segments up and de-emphasis segment state.
    """

    name: str
    vdd: float
    reference: float
    grid: np.ndarray
    data: np.ndarray           # [rising][boundary][grid]
    emphasis: np.ndarray       # [rising][boundary][grid]
    levels: np.ndarray         # [code][up][state]
    dc_gain: float
    aggressor: np.ndarray | None = None   # [neighbour][grid], per source volt
    shifts: np.ndarray = field(default_factory=lambda: np.zeros(4))

    def step(self, kind, rising, boundary, tau):
        curves = self.data if kind == "data" else self.emphasis
        curve = curves[int(rising), boundary]
        return np.interp(tau, self.grid, curve, left=0.0, right=curve[-1])

    def average_step(self, boundary, tau):
        return 0.5 * (self.step("data", True, boundary, tau) + self.step("data", False, boundary, tau))

    def slot_levels(self, symbols, code):
        """Transmit level of every slot relative to VDD, the de-emphasis segment up after a low MSB."""
        symbols = np.asarray(symbols, dtype=int)
        previous = np.concatenate([[symbols[0]], symbols[:-1]])
        state = (previous < 2).astype(int)
        return self.levels[code, symbols, state] - self.vdd, state

    def latency(self):
        """Whole UIs from a transmit boundary to the receive crossing of its step, rounded down."""
        crossing = [self.grid[np.argmax(self.data[1, k] > 0.5 * self.dc_gain)] for k in range(4)]
        return int(np.floor(np.median(crossing) / eye.UI))

    def waveform(self, symbols, code, times):
        """Receive-pad voltage for a symbol stream whose symbol j starts at reference + j UI."""
        symbols = np.asarray(symbols, dtype=int)
        times = np.asarray(times, dtype=float)
        level, state = self.slot_levels(symbols, code)
        wave = np.full(times.shape, self.vdd + self.dc_gain * level[0])
        for j in range(1, symbols.size):
            k = j % 4
            start = self.reference + j * eye.UI + self.shifts[k]
            data = self.levels[code, symbols[j], state[j - 1]] - self.levels[code, symbols[j - 1], state[j - 1]]
            emphasis = self.levels[code, symbols[j], state[j]] - self.levels[code, symbols[j], state[j - 1]]
            if data:
                wave += data * self.step("data", data > 0, k, times - start)
            if emphasis:
                wave += emphasis * self.step("emphasis", emphasis > 0, k, times - start)
        return wave

    def crosstalk(self, streams, offset, times):
        """Receive-pad voltage of both neighbours, source levels VDD s/3, boundaries at reference + offset + m UI."""
        if self.aggressor is None:
            return np.zeros_like(np.asarray(times, dtype=float))
        wave = np.zeros_like(np.asarray(times, dtype=float))
        for neighbour, stream in enumerate(streams):
            levels = self.vdd * np.asarray(stream, dtype=float) / 3
            for m in range(1, levels.size):
                change = levels[m] - levels[m - 1]
                if change:
                    start = self.reference + offset + m * eye.UI
                    curve = self.aggressor[neighbour]
                    wave += change * np.interp(times - start, self.grid, curve, left=0.0, right=curve[-1])
        return wave


# Statistical eye


@dataclass
class EyeSettings:
    """What the statistical eye assumes beyond the block runs."""

    probability: float = 1e-12
    noise_mv: float = 0.5
    jitter_ps: float = 0.4
    window: int = 2
    far: int = 120
    points: int = 25


def _joined_mass(values, weights, groups, far_masses):
    """Near samples of each group convolved with the far distribution that goes with it, on one origin."""
    chosen = np.logical_or.reduce(groups)
    low = values[chosen].min() - 2 * eye.BIN
    bins = int(np.ceil((values[chosen].max() - low) / eye.BIN)) + 3
    total = 0.0
    for group, far in zip(groups, far_masses):
        near = eye.histogram(values[group], weights[group], low, bins)
        total = total + eye.convolve(eye.Spectrum(near), far)
    return total, low


def _tails(mass, origin, kernel, probability):
    """Tail points of a mass (an eye.Spectrum) spread by a Gaussian kernel (another)."""
    full = eye.convolve(mass, kernel) if kernel.values.size > 1 else mass.values
    full = np.clip(full, 0.0, None)
    return eye.tail_points(full, origin - (kernel.values.size // 2) * eye.BIN, probability)


def _digits(count):
    index = np.arange(4**count)
    return np.stack([(index // 4**(count - 1 - i)) % 4 for i in range(count)], axis=1)


def near_patterns(window):
    """Every symbol pattern of the enumerated window, oldest first, one row a pattern."""
    return _digits(window + 5)


@dataclass
class NearTerms:
    """Level changes of every near pattern at one de-emphasis code.

    Rows follow near_patterns. Column i of the data and emphasis changes depends only on the
    pattern's first i + 2 symbols, so it is kept on those prefixes alone and the samples are
    summed up the prefix tree.
    """

    levels: np.ndarray      # [symbol][state], from VDD
    first: np.ndarray       # slot level of the oldest symbol, on prefixes of two
    data: list
    emphasis: list


def near_terms(pin, code, window):
    levels = pin.levels[code] - pin.vdd
    prefixes = _digits(2)
    first = levels[prefixes[:, 1], (prefixes[:, 0] < 2).astype(int)]
    data, emphasis = [], []
    for i in range(1, window + 4):
        prefixes = _digits(i + 2)
        state = (prefixes[:, :-1] < 2).astype(int)
        symbol, before = prefixes[:, i + 1], prefixes[:, i]
        previous_state, now_state = state[:, i - 1], state[:, i]
        data.append(levels[symbol, previous_state] - levels[before, previous_state])
        emphasis.append(levels[symbol, now_state] - levels[symbol, previous_state])
    return NearTerms(levels, first, data, emphasis)


@dataclass
class VictimSteps:
    """Step values of one cursor boundary and sampling time, the same for every code."""

    first: float
    near: list              # (data rising, data falling, emphasis rising, emphasis falling) a column
    coefficients: np.ndarray
    end: float


def victim_steps(pin, boundary, tau, window, far):
    """Steps of the near slots, the far slots' coefficients and the step left at the far end."""
    first = -window - 1

    def when(m):
        phase = (boundary + m) % 4
        return phase, tau - m * eye.UI - pin.shifts[phase]

    start = pin.average_step(*when(first))
    near = []
    for i in range(1, window + 4):
        phase, offset = when(first + i)
        near.append((pin.step("data", True, phase, offset), pin.step("data", False, phase, offset),
                     pin.step("emphasis", True, phase, offset), pin.step("emphasis", False, phase, offset)))

    # average steps of slots first down to first - far, each phase's curves read at once
    slots = np.arange(first, first - far - 1, -1)
    phases = (boundary + slots) % 4
    offsets = tau - slots * eye.UI - pin.shifts[phases]
    average = np.zeros(slots.size)
    for phase in range(4):
        mine = phases == phase
        average[mine] = 0.5 * (pin.step("data", True, phase, offsets[mine])
                               + pin.step("data", False, phase, offsets[mine]))
    return VictimSteps(start, near, average[1:] - average[:-1], average[-1])


def victim_samples(pin, terms, steps):
    """Receive-pad sample of every near pattern at one cursor boundary and time (VictimSteps).

    Returns the deterministic part (V) with the far-truncation term, and the far slots' coefficients.
    """
    if len(steps.near) != len(terms.data):
        raise ValueError(f"steps of {len(steps.near)} near columns for terms of {len(terms.data)}")
    values = np.full(terms.first.size, pin.vdd)
    values += terms.first * steps.first
    for data, emphasis, (data_up, data_down, emphasis_up, emphasis_down) in zip(terms.data, terms.emphasis,
                                                                                 steps.near):
        values = np.repeat(values, 4)
        values += np.where(data > 0, data_up, data_down) * data
        values += np.where(emphasis > 0, emphasis_up, emphasis_down) * emphasis
    truncated = terms.levels.mean() * (pin.dc_gain - steps.end)
    return values + truncated, steps.coefficients


def aggressor_coefficients(pin, tau, phase_offset, span):
    """Per-symbol coefficients of both neighbours at tau, their boundaries at phase_offset + m UI."""
    rows = []
    for curve in pin.aggressor:
        m = np.arange(-span, 6)
        start = tau - phase_offset - m * eye.UI
        here = np.interp(start, pin.grid, curve, left=0.0, right=curve[-1])
        later = np.interp(start - eye.UI, pin.grid, curve, left=0.0, right=curve[-1])
        rows.append(here - later)
    return rows


def statistical_eye(pin, codes, phases, settings=EyeSettings()):
    """Eye heights and centres at the settings' probability over one UI, by code, aggressor phase and boundary.

    Returns taus (seconds from each cursor boundary's nominal transmit time, one UI from its
    receive crossing on), and arrays [code, phase, boundary, tau, eye] of heights with noise
    and jitter, heights without them, and eye centres (V).
    """
    latency = pin.latency()
    crossing = receive_crossing(pin)
    taus = crossing + np.arange(settings.points) * eye.UI / settings.points
    patterns = near_patterns(settings.window)
    cursor = patterns[:, settings.window + 2]
    chosen = [cursor == symbol for symbol in range(4)]
    # the oldest symbol of a near pattern is the newest far slot
    high = patterns[:, 0] >= 2
    weights = np.full(patterns.shape[0], 4.0 / patterns.shape[0])
    terms = [near_terms(pin, code, settings.window) for code in codes]
    aggressor_levels = pin.vdd * np.arange(4) / 3
    noise = settings.noise_mv * 1e-3
    shape = (len(codes), len(phases), 4, taus.size, 3)
    noisy, clean, centres = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    span = settings.far + latency + 4

    for k in range(4):
        for t_index, tau in enumerate(taus):
            crosstalk = []
            for offset in phases:
                aggregate, origin, variance = eye.Spectrum([1.0]), 0.0, 0.0
                if pin.aggressor is not None:
                    for row in aggressor_coefficients(pin, tau, offset, span):
                        part, part_origin, part_sigma = eye.term_distribution(row, aggressor_levels)
                        aggregate = eye.Spectrum(eye.convolve(aggregate, eye.Spectrum(part)))
                        origin += part_origin
                        variance += part_sigma**2
                crosstalk.append((aggregate, origin, variance))

            steps = victim_steps(pin, k, tau, settings.window, settings.far)
            steps_later = victim_steps(pin, k, tau + 0.5e-12, settings.window, settings.far)
            for c_index, code in enumerate(codes):
                values, coefficients = victim_samples(pin, terms[c_index], steps)
                later, _ = victim_samples(pin, terms[c_index], steps_later)
                far_masses, far_origin, far_sigma = eye.chained_distribution(coefficients,
                                                                            pin.levels[code] - pin.vdd)
                far_masses = [eye.Spectrum(mass) for mass in far_masses]
                per_symbol = []
                for mine in chosen:
                    mass, origin = _joined_mass(values, weights, [mine & ~high, mine & high], far_masses)
                    slope = np.sqrt(np.mean(((later[mine] - values[mine]) / 0.5e-12) ** 2))
                    per_symbol.append((eye.Spectrum(mass), origin + far_origin, slope))

                for f_index, (aggregate, aggregate_origin, variance) in enumerate(crosstalk):
                    rest = far_sigma**2 + variance
                    # every symbol shares the kernel without noise and jitter
                    plain = eye.Spectrum(eye.gaussian_kernel(math.sqrt(rest)))
                    tails = []
                    for mass, origin, slope in per_symbol:
                        total = eye.Spectrum(np.clip(eye.convolve(mass, aggregate), 0.0, None))
                        start = origin + aggregate_origin
                        jitter = slope * settings.jitter_ps * 1e-12
                        spread = eye.Spectrum(eye.gaussian_kernel(math.sqrt(rest + noise**2 + jitter**2)))
                        tails.append((_tails(total, start, spread, settings.probability),
                                      _tails(total, start, plain, settings.probability)))
                    for e in range(3):
                        where = (c_index, f_index, k, t_index, e)
                        noisy[where] = tails[e + 1][0][0] - tails[e][0][1]
                        clean[where] = tails[e + 1][1][0] - tails[e][1][1]
                        centres[where] = 0.5 * (tails[e + 1][0][0] + tails[e][0][1])
    return taus, noisy, clean, centres


# Sampling instants


def receive_clock_edges(clock, code=0, cycles=12):
    """Receive-pad crossings of the clock lane's 1010: rise at boundary 0, fall at 1, rise at 2, fall at 3.

    Times are seconds after the reference, modulo one cycle.
    """
    symbols = np.array([3, 0, 3, 0] * cycles)
    times = clock.reference + np.arange(0, symbols.size * eye.UI, eye.STEP)
    wave = clock.waveform(symbols, code, times)
    middle = clock.vdd + clock.dc_gain * (0.5 * (clock.levels[code, 0, 1] + clock.levels[code, 3, 0]) - clock.vdd)
    delay = np.median([clock.grid[np.argmax(clock.data[1, k] > 0.5 * clock.dc_gain)] for k in range(4)])
    late = times > clock.reference + (cycles // 2) * eye.CYCLE
    edges = []
    for k, edge in enumerate(("rise", "fall", "rise", "fall")):
        found = crossings(times[late], wave[late], middle, edge)
        slots = np.round((found - clock.reference - delay) / eye.UI).astype(int)
        mine = found[slots % 4 == k]
        if mine.size == 0:
            raise ValueError(f"the clock lane has no {edge} at boundary {k}")
        edges.append(float(np.mean((mine - clock.reference) % eye.CYCLE)))
    return np.array(edges)


def path_delays(table, strobe):
    """Pad-to-slicer-clock delays of phases 0..3 at a strobe code, interpolated between run codes."""
    codes, rising, falling = table
    if not codes[0] <= strobe <= codes[-1]:
        raise ValueError(f"strobe code {strobe} is outside the path table {codes[0]:.0f}..{codes[-1]:.0f}")
    return np.array([np.interp(strobe, codes, rising[:, 0]), np.interp(strobe, codes, falling[:, 0]),
                     np.interp(strobe, codes, rising[:, 1]), np.interp(strobe, codes, falling[:, 1])])


def strobe_window(table, centre, copies, resolution_ps, top=127):
    """Strobe codes for the receive clock run: `copies` codes evenly spaced around `centre`.

    The spacing is the whole number of codes nearest `resolution_ps` of path delay on the
    coarse table, at least one, and the window is moved inside 0..top rather than cut.
    """
    codes, rising, falling = table
    if copies < 2 or not resolution_ps > 0:
        raise ValueError(f"a window needs two codes or more and a positive resolution, got {copies}, {resolution_ps}")
    if not 0 <= centre <= top:
        raise ValueError(f"centre code {centre} is outside 0..{top}")
    span = codes[-1] - codes[0]
    slopes = [(rows[-1, p] - rows[0, p]) / span for rows in (rising, falling) for p in range(2)]
    slope = float(np.mean(slopes)) * 1e12
    if not slope > 0:
        raise ValueError(f"the coarse table's delay falls with code ({slope:.3f} ps a code)")
    spacing = max(1, min(int(round(resolution_ps / slope)), top // (copies - 1)))
    first = int(np.clip(centre - (copies // 2) * spacing, 0, top - (copies - 1) * spacing))
    return [first + n * spacing for n in range(copies)]


def sampling_instants(clock_edges, table, strobe):
    """Decision instant of each slicer phase, seconds after the reference modulo one cycle.

    Phase p follows the clock lane's pad edge at boundary p: the divider's I and IB come from
    rising pad edges and Q and QB from falling ones.
    """
    return (np.asarray(clock_edges) + path_delays(table, strobe)) % eye.CYCLE


def decision_instants(instants, apertures):
    """Decision instant of every slicer, [phase][eye], from its phase's clock crossing and its aperture."""
    instants = np.asarray(instants, dtype=float)
    apertures = np.asarray(apertures, dtype=float)
    if instants.shape != (4,) or apertures.shape != (3,) or not np.all(np.isfinite(apertures)):
        raise ValueError(f"four clock instants and three apertures are needed, got {instants.shape} and {apertures}")
    return (instants[:, None] + apertures[None, :]) % eye.CYCLE


def aperture_at(rows, voltages):
    """Each threshold's aperture (s) and offset (V), interpolated between the swept taps."""
    if len(rows) < 2:
        raise ValueError(f"{len(rows)} swept thresholds, at least 2 needed")
    ordered = sorted(rows, key=lambda row: row["threshold"])
    levels = [row["threshold"] for row in ordered]
    voltages = np.asarray(voltages, dtype=float)
    return (np.interp(voltages, levels, [row["aperture"] for row in ordered]),
            np.interp(voltages, levels, [row["offset"] for row in ordered]))


def cursor_position(instant, crossing):
    """Cursor boundary and time from its nominal transmit boundary of a decision instant.

    `crossing` is when a boundary's step crosses mid-swing at the receive pad, from its
    transmit time, so the decision sits within one UI after it.
    """
    late = (instant - crossing) % eye.CYCLE
    boundary = int(late // eye.UI)
    return boundary, crossing + late - boundary * eye.UI


def receive_crossing(pin):
    return float(np.median([pin.grid[np.argmax(pin.data[1, k] > 0.5 * pin.dc_gain)] for k in range(4)]))


def heights_at(table, taus, positions):
    """Worst height over the phases' positions of a [boundary, tau, eye] table.

    A phase's position is one (boundary, tau) for all three eyes, or three of them, one an eye.
    """
    worst = np.inf
    per_eye = np.full(3, np.inf)
    for position in positions:
        at = [position] * 3 if np.ndim(position[0]) == 0 else position
        for e, (boundary, tau) in enumerate(at):
            value = np.interp(tau, taus, table[boundary, :, e])
            per_eye[e] = min(per_eye[e], value)
            worst = min(worst, value)
    return worst, per_eye


def open_width(table, taus):
    """Longest run of taus where every boundary's worst eye is open, in UI, from a [boundary, tau, eye] table."""
    open_points = table.min(axis=(0, 2)) > 0
    best = run = 0
    for is_open in open_points:
        run = run + 1 if is_open else 0
        best = max(best, run)
    return best * (taus[1] - taus[0]) / eye.UI


# The lane's own figures from the model


def lane_eye(dq, clock_edges, table, strobe, code, symbols, streams, offset, thresholds,
             apertures=(0.0, 0.0, 0.0), slicer_offsets=(0.0, 0.0, 0.0)):
    """Eye height (V) and width (UI) the lane should see, with its bit errors at the given thresholds.

    The symbol stream starts in slot 0 at the reference; the neighbours' boundaries sit at
    reference + offset + m UI. Each eye is read at its slicer's clock instant plus its aperture,
    and a slicer trips at its tap plus its offset. Heights and widths follow the lane's
    measurement definitions.
    """
    from akapam import measure

    symbols = np.asarray(symbols, dtype=int)
    crossing = receive_crossing(dq)
    start = dq.reference + 8 * eye.UI + crossing
    stop = dq.reference + (symbols.size - 2) * eye.UI + crossing
    times = np.arange(start, stop, 0.25e-12)
    wave = dq.waveform(symbols, code, times) + dq.crosstalk(streams, offset, times)

    instants = decision_instants(sampling_instants(clock_edges, table, strobe), apertures)
    levels = np.array([dq.vdd * (0.5 + c / 128) for c in thresholds])
    trips = levels + np.asarray(slicer_offsets, dtype=float)
    # A symbol counts as decided once all three of its slicers have read it
    per_phase = []
    reads, ones = np.zeros(symbols.size, dtype=int), np.zeros(symbols.size, dtype=int)
    for p in range(4):
        heights = np.zeros(3)
        for e in range(3):
            boundary, tau = cursor_position(instants[p, e], crossing)
            index = np.arange(boundary, symbols.size, 4)
            at = dq.reference + index * eye.UI + tau
            inside = (at >= times[0]) & (at <= times[-1])
            values = np.interp(at[inside], times, wave)
            heights[e] = measure.eye_height(values, symbols[index[inside]])[e]
            reads[index[inside]] += 1
            ones[index[inside]] += values > trips[e]
        per_phase.append(heights)
    height, _, _ = measure.worst_eye_height(per_phase)

    first = int(np.ceil((start - dq.reference - crossing) / eye.UI)) + 1
    last = int((stop - dq.reference - crossing) / eye.UI) - 1
    index = np.arange(first, last)
    starts = dq.reference + crossing + index * eye.UI
    width, _ = measure.eye_width(times, wave, starts, symbols[index], eye.UI, 0.25e-12, levels)
    whole = reads == 3
    decided, sent = ones[whole], symbols[whole]
    errors = int(np.count_nonzero((decided ^ sent) & 2) + np.count_nonzero((decided ^ sent) & 1))
    return height, width, errors
