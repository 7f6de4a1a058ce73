import numpy as np
import pytest

from akapam.measure import (
    bit_errors,
    clock_half_periods,
    decide,
    energy_per_bit,
    half_period_error_pct,
    eye_height,
    eye_width,
    level_ratios,
    pad_clock_phase,
    rlm,
    skew_duty,
    threshold_margins,
    worst_eye_height,
)
from akapam.prbs import pam4_symbols, prbs7
from akapam.waves import read_wrdata

PS = 1e-12
UI = 50 * PS
VDD = 0.7


def staircase(boundaries, levels, ramp, start, stop):
    """Piecewise-linear wave holding levels[k] after boundaries[k], with ramps centred on each boundary."""
    t = [start]
    v = [levels[0]]
    for k in range(1, len(levels)):
        t += [boundaries[k] - ramp / 2, boundaries[k] + ramp / 2]
        v += [levels[k - 1], levels[k]]
    t.append(stop)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def square(period, high, first_rise, count, ramp=4 * PS):
    """Clock from 0 to VDD with 50 % crossings at first_rise + k period and high time later."""
    boundaries, levels = [0.0], [0.0]
    for k in range(count):
        boundaries += [first_rise + k * period, first_rise + k * period + high]
        levels += [VDD, 0.0]
    return staircase(boundaries, levels, ramp, 0.0, first_rise + count * period)


# decide


def slicer_record(symbols, flip=None):
    """Slicer clock every 200 ps and latch outputs that settle 20 ps after each rising edge."""
    period = 200 * PS
    edge_t, edge_v = square(period, period / 2, 100 * PS, len(symbols) + 1)
    t = np.arange(0.0, edge_t[-1], 0.5 * PS)
    clock = np.interp(t, edge_t, edge_v)
    change = [0.0] + [100 * PS + k * period + 20 * PS for k in range(len(symbols))]
    outputs = []
    for slicer in range(3):
        bits = [0] + [int(s > slicer) for s in symbols]
        if flip is not None and slicer == flip[1]:
            bits[flip[0] + 1] ^= 1
        wave_t, wave_v = staircase(change, [0.05 + 0.6 * b for b in bits], 4 * PS, 0.0, t[-1])
        outputs.append(np.interp(t, wave_t, wave_v))
    return t, clock, outputs


def test_decide_counts_ones():
    symbols = [0, 3, 1, 2, 2, 0, 3]
    t, clock, outputs = slicer_record(symbols)
    times, decided, bubbles = decide(t, clock, outputs, VDD, 30 * PS)
    assert decided.tolist() == symbols + [symbols[-1]]
    assert np.allclose(times[:3], [100 * PS, 300 * PS, 500 * PS], atol=1e-18)
    assert bubbles == 0

    # Read before the latches settle, every decision is the previous symbol
    _, early, _ = decide(t, clock, outputs, VDD, 10 * PS)
    assert early.tolist()[:len(symbols)] == [0] + symbols[:-1]


@pytest.mark.parametrize("flip, count", [((0, 1), 1), ((2, 2), 2)], ids=["mid alone", "high without mid"])
def test_decide_reports_bubbles(flip, count):
    symbols = [0, 3, 1, 2, 2, 0, 3]
    t, clock, outputs = slicer_record(symbols, flip=flip)
    with pytest.raises(ValueError, match="1 of"):
        decide(t, clock, outputs, VDD, 30 * PS)
    _, decided, bubbles = decide(t, clock, outputs, VDD, 30 * PS, max_bubbles=5)
    assert bubbles == 1
    assert decided[flip[0]] == count


def test_decide_rejects_bad_input():
    t, clock, outputs = slicer_record([1, 2, 3])
    with pytest.raises(ValueError):
        decide(t, clock, outputs[:2], VDD, 30 * PS)
    with pytest.raises(ValueError):
        decide(t, clock, [outputs[0], outputs[1], outputs[2][:-1]], VDD, 30 * PS)
    with pytest.raises(ValueError):
        decide(t, np.zeros_like(clock), outputs, VDD, 30 * PS)
    with pytest.raises(ValueError):
        decide(t, clock, outputs, VDD, -1 * PS)
    with pytest.raises(ValueError):
        decide([], [], [[], [], []], VDD, 30 * PS)


# bit_errors


def test_bit_errors_finds_latency_and_counts_bits():
    sent = pam4_symbols(prbs7(2 * 254))
    decided = np.concatenate([[3, 3, 3], sent[:-3]])
    assert bit_errors(sent, decided, 8) == (0, 2 * (sent.size - 3), 3)

    # 0 -> 3 flips both bits, 1 -> 0 flips only the lsb
    damaged = decided.copy()
    k0, k1 = 3 + int(np.flatnonzero(sent == 0)[5]), 3 + int(np.flatnonzero(sent == 1)[7])
    damaged[k0], damaged[k1] = 3, 0
    assert bit_errors(sent, damaged, 8) == (3, 2 * (sent.size - 3), 3)


def test_bit_errors_latency_beyond_search():
    sent = pam4_symbols(prbs7(254))
    decided = np.concatenate([np.zeros(5, dtype=int), sent])
    errors, compared, latency = bit_errors(sent, decided, 4)
    assert latency != 5 and errors > compared // 4


def test_bit_errors_ranks_by_rate():
    # Latency 10 has one error fewer but over 28 bits instead of 48
    sent = np.zeros(40, dtype=int)
    decided = np.zeros(24, dtype=int)
    decided[9:19] = 1
    assert bit_errors(sent, decided, 10) == (10, 48, 0)


@pytest.mark.parametrize(
    "sent, decided, max_latency",
    [([], [1, 2], 0), ([1, 2], [], 0), ([0, 1, 2], [0, 1, 2], 2), ([0, 4], [0, 1], 0), ([0, 1], [0, 1], -1)],
)
def test_bit_errors_rejects_bad_input(sent, decided, max_latency):
    with pytest.raises(ValueError):
        bit_errors(sent, decided, max_latency)


# eye_height and worst_eye_height


def test_eye_height_known_values():
    values = [0.10, 0.12, 0.30, 0.28, 0.40, 0.43, 0.41, 0.55]
    symbols = [0, 0, 1, 1, 2, 2, 2, 3]
    assert np.allclose(eye_height(values, symbols), [0.16, 0.10, 0.12])

    # A closed eye keeps its negative height
    assert np.allclose(eye_height([0.1, 0.3, 0.25, 0.5], [0, 1, 2, 3]), [0.2, -0.05, 0.25])


@pytest.mark.parametrize(
    "values, symbols",
    [
        ([], []),
        ([0.1, 0.2, 0.3], [0, 1, 2]),
        ([0.1, 0.2, 0.3, 0.4], [0, 1, 2]),
        ([0.1, np.nan, 0.3, 0.4], [0, 1, 2, 3]),
    ],
)
def test_eye_height_rejects_bad_input(values, symbols):
    with pytest.raises(ValueError):
        eye_height(values, symbols)


def test_worst_eye_height_both_orders():
    phases = [[0.020, 0.030, 0.025], [0.018, 0.040, 0.021], [0.030, 0.030, 0.030], [0.050, 0.019, 0.060]]
    assert worst_eye_height(phases) == (0.018, 1, 0)
    assert worst_eye_height(phases[::-1]) == (0.018, 2, 0)
    assert worst_eye_height([[0.02, 0.03, -0.01], [0.01, 0.02, 0.03]]) == (-0.01, 0, 2)
    assert worst_eye_height([[0.01, 0.02, 0.03], [0.02, 0.03, -0.01]]) == (-0.01, 1, 2)


@pytest.mark.parametrize("per_phase", [[], [[0.1, 0.2]], [[0.1, 0.2, np.nan]], [[0.1, 0.2, 0.3, 0.4]]])
def test_worst_eye_height_rejects_bad_input(per_phase):
    with pytest.raises(ValueError):
        worst_eye_height(per_phase)


# eye_width


def pam4_record(levels, ramp, shift):
    """PRBS-7 PAM-4 wave whose symbol boundaries sit shift after the nominal symbol starts."""
    symbols = pam4_symbols(prbs7(2 * 2 * 127))
    starts = 100 * PS + np.arange(symbols.size) * UI
    t, v = staircase(starts + shift, np.asarray(levels)[symbols], ramp, 0.0, starts[-1] + 3 * UI)
    return t, v, starts[2:-2], symbols[2:-2]


def open_width(levels, ramp):
    """Open span in UI of ramps centred on the boundaries, set by the smallest level step."""
    step = np.diff(levels).min()
    swing = levels[-1] - levels[0]
    return (UI - ramp + 2 * ramp * step / (swing + step)) / UI


@pytest.mark.parametrize("levels", [[0.0, 0.1, 0.2, 0.3], [0.0, 0.07, 0.2, 0.3], [0.0, 0.1, 0.23, 0.3]])
def test_eye_width_known_span(levels):
    t, v, starts, symbols = pam4_record(levels, 20 * PS, 10 * PS)
    width, centre = eye_width(t, v, starts, symbols, UI, 0.5 * PS)
    assert width == pytest.approx(open_width(levels, 20 * PS), abs=1e-9)
    assert centre == pytest.approx(35 * PS, abs=1e-15)


def test_eye_width_wraps_over_the_ui():
    t, v, starts, symbols = pam4_record([0.0, 0.1, 0.2, 0.3], 20 * PS, 40 * PS)
    width, centre = eye_width(t, v, starts, symbols, UI, 0.5 * PS)
    assert width == pytest.approx(0.8, abs=1e-9)
    assert centre == pytest.approx(15 * PS, abs=1e-15)


def test_eye_width_closed_eye():
    t, v, starts, symbols = pam4_record([0.0, 0.1, 0.2, 0.3], 20 * PS, 10 * PS)
    v = v.copy()
    v[(t > starts[40]) & (t < starts[41] + UI) & (v > 0.15)] -= 0.2
    width, _ = eye_width(t, v, starts, symbols, UI, 1 * PS)
    assert width == 0.0


def test_eye_width_about_thresholds():
    t, v, starts, symbols = pam4_record([0.0, 0.1, 0.2, 0.3], 20 * PS, 10 * PS)

    # Centred thresholds: full-swing ramps cross 0.05 and 0.25 a sixth of the way in
    width, _ = eye_width(t, v, starts, symbols, UI, 0.5 * PS, [0.05, 0.15, 0.25])
    assert width == pytest.approx((UI - 20 * PS / 1.5) / UI, abs=0.01)

    # The middle threshold 10 mV under level 2 leaves that eye open 9 ps from either boundary
    width, _ = eye_width(t, v, starts, symbols, UI, 0.5 * PS, [0.05, 0.19, 0.25])
    assert width == pytest.approx(32 * PS / UI, abs=0.01)
    with pytest.raises(ValueError):
        eye_width(t, v, starts, symbols, UI, 0.5 * PS, [0.05, 0.15])


def test_threshold_margins_known_values():
    values = np.array([0.00, 0.01, 0.10, 0.12, 0.20, 0.21, 0.30, 0.29])
    symbols = np.array([0, 0, 1, 1, 2, 2, 3, 3])
    margins = threshold_margins(values, symbols, [0.05, 0.13, 0.26])
    assert margins == pytest.approx([0.04, 0.01, 0.03])
    margins = threshold_margins(values, symbols, [0.11, 0.15, 0.25])
    assert margins[0] == pytest.approx(-0.01)
    with pytest.raises(ValueError):
        threshold_margins(values, symbols[:-1], [0.05, 0.13, 0.26])
    with pytest.raises(ValueError):
        threshold_margins(values[symbols < 3], symbols[symbols < 3], [0.05, 0.13, 0.26])


def test_eye_width_rejects_bad_input():
    t, v, starts, symbols = pam4_record([0.0, 0.1, 0.2, 0.3], 20 * PS, 10 * PS)
    with pytest.raises(ValueError):
        eye_width(t, v, starts[:-1], symbols, UI, 1 * PS)
    with pytest.raises(ValueError):
        eye_width(t, v, starts + 1e-9, symbols, UI, 1 * PS)
    with pytest.raises(ValueError):
        eye_width(t, v, starts, symbols, UI, 30 * PS)
    with pytest.raises(ValueError):
        eye_width(t, v, [], [], UI, 1 * PS)


# rlm


def test_rlm_known_levels():
    assert rlm([0.1, 0.2, 0.3, 0.4]) == pytest.approx(1.0)

    # Ideal 0 to 3 with the top step short, then with the bottom step short
    assert rlm([0.0, 1.0, 2.0, 2.8]) == pytest.approx(2 - 3 * 0.6 / 1.4)
    assert rlm([0.0, 0.8, 1.8, 2.8]) == pytest.approx(2 - 3 * 0.6 / 1.4)
    assert rlm([0.344, 0.457, 0.567, 0.665]) == pytest.approx(0.8318, abs=1e-4)


def test_rlm_of_ideal_pod_levels():
    assert rlm([0.35, 0.35 + 0.35 / 3, 0.35 + 0.7 / 3, 0.7]) == pytest.approx(1.0)


def test_rlm_of_compressed_inner_eye():
    # ES1 = ES2 = 0.4 under the level-mismatch formula, so 2 - 3 ES sets RLM at 0.8
    assert rlm([0, 0.3, 0.7, 1]) == pytest.approx(0.8)
    assert rlm([0, 0.35, 0.65, 1]) == pytest.approx(0.9)


def test_rlm_takes_the_worse_eye_in_either_order():
    assert rlm([0, 0.3, 2 / 3, 1]) == pytest.approx(0.8)
    assert rlm([0, 1 / 3, 0.7, 1]) == pytest.approx(0.8)


@pytest.mark.parametrize(
    "levels",
    [
        [], [0.1, 0.2, 0.3], [0.1, 0.3, 0.2, 0.4], [0.1, 0.2, 0.2, 0.4], [0.1, 0.2, np.nan, 0.4],
        [0, 0.7, 0.3, 1], [1, 0.7, 0.3, 0], [0, 0.3, 1], [0, 0.3, np.nan, 1],
    ],
)
def test_rlm_rejects_bad_levels(levels):
    with pytest.raises(ValueError):
        rlm(levels)
    with pytest.raises(ValueError):
        level_ratios(levels)


def test_level_ratios_of_known_levels():
    assert level_ratios([0.35, 0.35 + 0.35 / 3, 0.35 + 0.7 / 3, 0.7]) == pytest.approx((1 / 3, 1 / 3))

    # A short bottom step raises ES1 only, a short top step ES2 only
    assert level_ratios([0.0, 0.8, 1.8, 2.8]) == pytest.approx((0.6 / 1.4, 0.4 / 1.4))
    assert level_ratios([0.0, 1.0, 2.0, 2.8]) == pytest.approx((0.4 / 1.4, 0.6 / 1.4))


# pad clock timing


def jittered_pattern(rise, fall, period, count, t_start):
    """Pad clock with edges at rise and fall modulo period, alternately 1 ps early and late."""
    boundaries, levels = [0.0], [0.0]
    first = t_start - period + rise
    for k in range(count):
        jitter = PS if k % 2 else -PS
        r = first + k * period + jitter
        f = r + (fall - rise) % period
        boundaries += [r, f]
        levels += [VDD, 0.0]
    return staircase(boundaries, levels, 8 * PS, 0.0, first + (count + 1) * period)


def test_pad_clock_phase_near_wrap():
    period, t_start = 200 * PS, 1000 * PS
    t, v = jittered_pattern(199.5 * PS, 99.5 * PS, period, 13, t_start)
    phase = pad_clock_phase(t, v, VDD / 2, t_start, t_start + 10.25 * period, period)
    assert phase.rise == pytest.approx(199.5 * PS, abs=1e-15)
    assert phase.fall == pytest.approx(99.5 * PS, abs=1e-15)
    assert (phase.rise_count, phase.fall_count) == (10, 10)


def test_pad_clock_phase_rejects_bad_input():
    period, t_start = 200 * PS, 1000 * PS
    t, v = jittered_pattern(30 * PS, 130 * PS, period, 13, t_start)
    with pytest.raises(ValueError):
        pad_clock_phase(t, v, VDD / 2, t_start, t_start + 10 * period, 130 * PS)
    with pytest.raises(ValueError):
        pad_clock_phase(t, v, VDD / 2, t_start, t_start + 10 * period, 100 * PS)
    with pytest.raises(ValueError):
        pad_clock_phase(t, v, 2.0, t_start, t_start + 10 * period, period)
    with pytest.raises(ValueError):
        pad_clock_phase(t, v, VDD / 2, t_start, t[-1] + PS, period)
    with pytest.raises(ValueError):
        pad_clock_phase(t, v[:-1], VDD / 2, t_start, t_start + 10 * period, period)


def test_skew_duty_known_edges():
    period = 200 * PS
    skew, duty_i, duty_q = skew_duty(0.0, 100 * PS, 50 * PS, 150 * PS, period)
    assert skew == pytest.approx(0.0, abs=1e-18)
    assert duty_i == pytest.approx(0.5) and duty_q == pytest.approx(0.5)

    # Moving only the Q rise by 2 ps moves the Q centre by 1 ps
    skew, duty_i, duty_q = skew_duty(0.0, 100 * PS, 52 * PS, 150 * PS, period)
    assert skew == pytest.approx(1 * PS, abs=1e-18)
    assert duty_q == pytest.approx(0.49)

    # Early and late Q give the same magnitude
    assert skew_duty(0.0, 100 * PS, 47 * PS, 147 * PS, period)[0] == pytest.approx(3 * PS, abs=1e-18)
    assert skew_duty(0.0, 100 * PS, 53 * PS, 153 * PS, period)[0] == pytest.approx(3 * PS, abs=1e-18)

    # I high 104 ps, Q high 96 ps, each measured as a fraction of the period
    skew, duty_i, duty_q = skew_duty(0.0, 104 * PS, 50 * PS, 146 * PS, period)
    assert (duty_i, duty_q) == pytest.approx((0.52, 0.48))
    assert skew == pytest.approx(4 * PS, abs=1e-18)


def test_skew_duty_wrapped_high_time():
    period = 200 * PS
    skew, duty_i, duty_q = skew_duty(150 * PS, 54 * PS, 0.0, 100 * PS, period)
    assert duty_i == pytest.approx(0.52)
    assert duty_q == pytest.approx(0.5)
    assert skew == pytest.approx(2 * PS, abs=1e-18)

    skew, duty_i, _ = skew_duty(190 * PS, 90 * PS, 40 * PS, 140 * PS, period)
    assert duty_i == pytest.approx(0.5)
    assert skew == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize(
    "edges, period",
    [
        ((0.0, 0.0, 50 * PS, 150 * PS), 200 * PS),
        ((0.0, 100 * PS, 50 * PS, 150 * PS), 0.0),
        ((np.nan, 100 * PS, 50 * PS, 150 * PS), 200 * PS),
    ],
)
def test_skew_duty_rejects_bad_input(edges, period):
    with pytest.raises(ValueError):
        skew_duty(*edges, period)


def clock(halves, first_rise, periods, ramp=4 * PS):
    """A 1010 clock from 0 to VDD whose four half periods repeat from a rise at first_rise."""
    boundaries, levels, time = [0.0], [0.0], first_rise
    for _ in range(periods):
        for k, half in enumerate(halves):
            boundaries.append(time)
            levels.append(VDD if k % 2 == 0 else 0.0)
            time += half
    return staircase(boundaries, levels, ramp, 0.0, time + 100 * PS)


# The clock lane of finding 39 at ss: high times 48.8 and 46.6 ps in periods of 101.4 and 98.6 ps
ALTERNATING = np.array([48.8, 52.6, 46.6, 52.0]) * PS


@pytest.mark.parametrize("halves", [ALTERNATING, np.roll(ALTERNATING, 2)])
def test_clock_half_periods_read_each_half_not_the_mean(halves):
    t, v = clock(halves, 30 * PS, 20)
    found = clock_half_periods(t, v, VDD / 2, 10 * PS, 3900 * PS, 200 * PS, 16)
    assert found == pytest.approx(halves, abs=1e-15)

    # the worst is the 46.6 ps high time, 3.4 % of 100 ps, where mean high over mean period reads 2.3 %
    assert half_period_error_pct(found, 200 * PS) == pytest.approx(3.4, abs=1e-9)


def test_clock_half_periods_start_at_the_first_rise():
    t, v = clock(ALTERNATING, 30 * PS, 20)
    # a window opening in the first high time starts at the second rise
    found = clock_half_periods(t, v, VDD / 2, 40 * PS, 3900 * PS, 200 * PS, 16)
    assert found == pytest.approx(np.roll(ALTERNATING, 2), abs=1e-15)


def test_clock_half_periods_reject_glitch_short_window_and_garbled_input():
    edge_t, edge_v = clock(ALTERNATING, 30 * PS, 20)
    t = np.arange(0.0, edge_t[-1], 0.5 * PS)
    v = np.interp(t, edge_t, edge_v)
    assert clock_half_periods(t, v, VDD / 2, 10 * PS, 3900 * PS, 200 * PS, 16) == pytest.approx(ALTERNATING,
                                                                                                 abs=0.01 * PS)
    with pytest.raises(ValueError, match="15 whole periods, 16"):
        clock_half_periods(t, v, VDD / 2, 10 * PS, 3100 * PS, 200 * PS, 16)

    glitch = v.copy()
    glitch[(t > 541 * PS) & (t < 544 * PS)] = 0.0
    with pytest.raises(ValueError):
        clock_half_periods(t, glitch, VDD / 2, 10 * PS, 3900 * PS, 200 * PS, 16)

    # a lost pulse, and a 1100 clock read as 1010, leave half periods far from a quarter period
    lost = v.copy()
    lost[(t > 1000 * PS) & (t < 1060 * PS)] = 0.0
    with pytest.raises(ValueError, match="no quarter"):
        clock_half_periods(t, lost, VDD / 2, 10 * PS, 3900 * PS, 200 * PS, 16)
    wide_t, wide_v = clock([100 * PS, 100 * PS], 30 * PS, 40)
    with pytest.raises(ValueError, match="no quarter"):
        clock_half_periods(wide_t, wide_v, VDD / 2, 10 * PS, 3900 * PS, 200 * PS, 16)

    for bad in ((v[:-1], 10 * PS, 3900 * PS), (v, 10 * PS, 1e-6), (v, 3900 * PS, 10 * PS),
                (np.where(t > 2000 * PS, np.nan, v), 10 * PS, 3900 * PS), (np.zeros(t.size), 10 * PS, 3900 * PS)):
        with pytest.raises(ValueError):
            clock_half_periods(t, bad[0], VDD / 2, bad[1], bad[2], 200 * PS, 16)
    with pytest.raises(ValueError):
        clock_half_periods(t, v, VDD / 2, 10 * PS, 3900 * PS, 200 * PS, 0)


def test_half_period_error_is_the_worst_of_four_in_either_order():
    assert half_period_error_pct(np.array([50.0, 51.4, 50.0, 48.6]) * PS, 200 * PS) == pytest.approx(1.4)
    assert half_period_error_pct(np.array([48.6, 50.0, 51.4, 50.0]) * PS, 200 * PS) == pytest.approx(1.4)
    assert half_period_error_pct(np.array([50.0, 50.0, 52.0, 48.0]) * PS, 200 * PS) == pytest.approx(2.0)
    for halves, period in (([50 * PS] * 3, 200 * PS), ([50 * PS, np.nan, 50 * PS, 50 * PS], 200 * PS),
                           ([50 * PS] * 4, 0.0)):
        with pytest.raises(ValueError):
            half_period_error_pct(halves, period)


# energy_per_bit

# A 0.7 V source into 700 ohm, written by ngspice 45 with wr_vecnames: the branch current is
# -1 mA while the source delivers 0.7 mW
SUPPLY = """\
 time            v(vdd)          time            i(Vdd)
 0.00000000e+00  7.00000000e-01  0.00000000e+00 -1.00000000e-03
 2.56000000e-12  7.00000000e-01  2.56000000e-12 -1.00000000e-03
 4.05600000e-11  7.00000000e-01  4.05600000e-11 -1.00000000e-03
 8.05600000e-11  7.00000000e-01  8.05600000e-11 -1.00000000e-03
 1.00000000e-10  7.00000000e-01  1.00000000e-10 -1.00000000e-03
"""


def test_energy_per_bit_ngspice_sign(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(SUPPLY)
    t, columns = read_wrdata(path, ["v(vdd)", "i(Vdd)"])
    energy = energy_per_bit(t, columns["i(Vdd)"], columns["v(vdd)"], 0.0, 100 * PS, 2)
    assert energy == pytest.approx(0.7 * 1e-3 * 100 * PS / 2, rel=1e-12, abs=0)


def test_energy_per_bit_partial_window():
    t = np.array([0.0, 100 * PS, 100 * PS, 200 * PS])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    energy = energy_per_bit(t, current, 0.7, 50 * PS, 150 * PS, 4)
    assert energy == pytest.approx(0.7 * (1e-3 + 3e-3) * 50 * PS / 4, rel=1e-12, abs=0)


def test_energy_per_bit_rejects_bad_input():
    t = np.array([0.0, 100 * PS])
    with pytest.raises(ValueError, match="absorbed"):
        energy_per_bit(t, [1e-3, 1e-3], 0.7, 0.0, 100 * PS, 1)
    with pytest.raises(ValueError):
        energy_per_bit(t, [-1e-3, -1e-3], 0.7, 0.0, 100 * PS, 0)
    with pytest.raises(ValueError):
        energy_per_bit(t, [-1e-3, -1e-3], 0.7, 0.0, 200 * PS, 1)
    with pytest.raises(ValueError):
        energy_per_bit(t, [-1e-3], 0.7, 0.0, 100 * PS, 1)
    with pytest.raises(ValueError):
        energy_per_bit(t, [-1e-3, np.nan], [0.7, 0.7], 0.0, 100 * PS, 1)
    with pytest.raises(ValueError):
        energy_per_bit(t, [-1e-3, -1e-3], [0.7], 0.0, 100 * PS, 1)
