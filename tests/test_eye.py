import numpy as np
import pytest

from akapam import eye
from akapam.channel import load_rlgc

RLGC = "channel/rlgc.toml"


def test_port_voltages_of_a_matched_thru():
    s = np.array([[[0, 1], [1, 0]]], dtype=complex)
    voltages = eye.port_voltages(s, 40.0, [[40.0, 40.0]], [[1.0, 0.0]])
    assert voltages[0] == pytest.approx([0.5, 0.5])
    ideal = eye.port_voltages(s, 40.0, [[0.0, 40.0]], [[1.0, 0.0]])
    assert ideal[0] == pytest.approx([1.0, 1.0])
    open_end = eye.port_voltages(s, 40.0, [[40.0, 1e12]], [[1.0, 0.0]])
    assert open_end[0] == pytest.approx([1.0, 1.0], rel=1e-6)


def test_channel_transfers_at_dc_and_in_band():
    rlgc = load_rlgc(RLGC)
    f = np.arange(0, 40e9 + 1, 250e6)
    transfers = eye.channel_transfers(rlgc, f)
    series = rlgc.r_dc * rlgc.length
    assert transfers.victim[0].real == pytest.approx(40 / (40 + series), rel=1e-3)
    assert transfers.clock[0].real == pytest.approx(40 / (40 + series), rel=1e-3)
    assert abs(transfers.aggressor_a[0]) < 1e-3
    # about 6 dB of loss at 10 GHz, more with the pads, and far less crosstalk than signal
    at = np.argmin(np.abs(f - 10e9))
    assert 0.2 < abs(transfers.victim[at]) < 0.6
    assert abs(transfers.aggressor_a[at]) < 0.1 * abs(transfers.victim[at])
    with pytest.raises(ValueError):
        eye.channel_transfers(rlgc, f[1:])


def test_through_a_flat_transfer_returns_the_shape():
    shape = np.clip(np.arange(100) / 20.0, 0, 1)
    spectrum = np.ones(eye.POINTS // 2 + 1)
    out = eye.through(shape, spectrum)
    assert out[:100] == pytest.approx(shape)
    assert out[-1] == pytest.approx(1.0)
    half = eye.through(shape, 0.5 * spectrum)
    assert half[-1] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        eye.through(shape, spectrum[:-1])


def test_ramp_step_has_the_edge_it_is_given():
    grid = np.arange(-20e-12, 20e-12, 0.01e-12)
    step = eye.ramp_step(grid, 12e-12)
    ten, ninety = grid[np.argmax(step >= 0.1)], grid[np.argmax(step >= 0.9)]
    assert ninety - ten == pytest.approx(12e-12, abs=0.05e-12)


def test_term_distribution_has_the_known_mean_and_spread():
    mass, origin, sigma = eye.term_distribution([0.01, 0.02], [0, 1, 2, 3])
    grid = origin + np.arange(mass.size) * eye.BIN
    assert mass.sum() == pytest.approx(1.0)
    assert (mass * grid).sum() == pytest.approx(0.03 * 1.5, abs=1e-6)
    variance = (mass * grid**2).sum() - (mass * grid).sum() ** 2
    assert variance == pytest.approx((0.01**2 + 0.02**2) * 1.25, rel=0.01)
    assert sigma == 0
    _, _, small = eye.term_distribution([1e-5, -1e-5], [0, 1, 2, 3])
    assert small == pytest.approx(np.sqrt(2e-10 * 1.25))


def test_tail_points_of_a_two_point_distribution():
    mass = np.zeros(101)
    mass[10] = 0.5
    mass[90] = 0.5
    low, high = eye.tail_points(mass, 0.0, 0.25)
    assert low == pytest.approx(10 * eye.BIN)
    assert high == pytest.approx(90 * eye.BIN)
    with pytest.raises(ValueError):
        eye.tail_points(np.zeros(5), 0.0, 0.25)


def test_gaussian_tail_lands_at_q_sigma():
    sigma = 0.5e-3
    kernel = eye.gaussian_kernel(sigma)
    origin = -(kernel.size // 2) * eye.BIN
    low, high = eye.tail_points(kernel, origin, 1e-12)
    assert high == pytest.approx(eye.q_factor(1e-12) * sigma, abs=2 * eye.BIN)
    assert low == pytest.approx(-high, abs=2 * eye.BIN)
    assert eye.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    with pytest.raises(ValueError):
        eye.q_factor(0.7)


def test_histogram_splits_between_bins():
    mass = eye.histogram([0.25 * eye.BIN], [1.0], 0.0, 4)
    assert mass.tolist() == pytest.approx([0.75, 0.25, 0, 0])
    with pytest.raises(ValueError):
        eye.histogram([10 * eye.BIN], [1.0], 0.0, 4)


def test_convolve_matches_the_direct_sum_and_fftconvolve():
    from scipy.signal import fftconvolve

    rng = np.random.default_rng(5)
    first, second = rng.random(301), rng.random(47)
    kept = eye.Spectrum(first)
    result = eye.convolve(kept, eye.Spectrum(second))
    assert result == pytest.approx(np.convolve(first, second), abs=1e-12)
    assert np.array_equal(result, fftconvolve(first, second))
    # the first array's transform is kept and serves the next partner of the same length
    assert np.array_equal(eye.convolve(kept, eye.Spectrum(second[::-1])), fftconvolve(first, second[::-1]))
    assert np.array_equal(eye.convolve(eye.Spectrum([2.0]), kept), 2.0 * first)
    assert eye.convolve(eye.Spectrum([0.0, 1.0]), eye.Spectrum([3.0, 4.0])) == pytest.approx([0.0, 3.0, 4.0],
                                                                                            abs=1e-12)


def test_spectrum_refuses_empty_or_non_finite_values():
    with pytest.raises(ValueError):
        eye.Spectrum([])
    with pytest.raises(ValueError):
        eye.Spectrum([1.0, np.nan])
    with pytest.raises(ValueError):
        eye.Spectrum(None)


def lossless_line(delay=100e-12):
    """One uncoupled lossless 40 ohm trace of the given delay, in the coupled and single forms."""
    from akapam.channel import Rlgc

    inductance, capacitance = 240e-9, 150e-12
    return Rlgc(length=delay / np.sqrt(inductance * capacitance), port_impedance=40.0, r_dc=0.0, r_skin=0.0,
                inductance_self=inductance, inductance_adjacent=0.0, inductance_outer=0.0,
                capacitance_self=capacitance, capacitance_adjacent=0.0, capacitance_outer=0.0,
                loss_tangent=0.0, reference_frequency=10e9, low_frequency=10e6, high_frequency=1e12)


def ramp_through_poles(t, rise, poles):
    """Unit ramp of `rise` seconds from t = 0 through one or two real poles (time constants), closed form."""
    def integral(x):
        x = np.clip(x, 0.0, None)
        if len(poles) == 1:
            (tau,) = poles
            return x - tau * (1 - np.exp(-x / tau))
        first, second = poles
        return (x - first - second
                + (first**2 * np.exp(-x / first) - second**2 * np.exp(-x / second)) / (first - second))
    return (integral(t) - integral(t - rise)) / rise


SOURCE_CASE = dict(source=30.0, line=40.0, rise=15e-12, start=20e-12)


def pad_edge(t):
    """Transmit pad of a ramp source behind 30 ohm into 150 fF and a matched 40 ohm line, settled at one."""
    case = SOURCE_CASE
    tau = eye.PAD_CAPACITANCE * case["source"] * case["line"] / (case["source"] + case["line"])
    return ramp_through_poles(t - case["start"], case["rise"], [tau])


def source_with_overshoot(t):
    """A ramp source that overshoots by a tenth, 15 ps after the ramp, and rings back, settled at one."""
    case = SOURCE_CASE
    late = np.clip(t - case["start"] - case["rise"], 0.0, None)
    ring = 0.15 * np.exp(-late / 30e-12) * np.sin(2 * np.pi * late / 60e-12)
    return np.clip((t - case["start"]) / case["rise"], 0, 1) + ring


def test_source_record_gives_back_the_source_behind_the_pad():
    case = SOURCE_CASE
    line = lossless_line()
    transfers = eye.channel_transfers(line, termination_ohms=30.0, source_ohms=case["source"])
    t = np.arange(eye.POINTS) * eye.STEP
    # the record starts at rest, as a run's pad does before its supplies ramp
    source = 0.5 * source_with_overshoot(t[:4000])
    pad = eye.through(source, transfers.transmit)[:12000]
    times, found = eye.source_record(t[:12000], pad, 0.0, transfers.transmit)
    inside = (times > 10e-12) & (times < 5e-9)
    assert np.abs(found - np.interp(times, t[:4000], source, right=source[-1]))[inside].max() < 0.01
    # the pad itself carries the pad pole and the mismatched far end's echo
    assert np.abs(pad - np.interp(t[:12000], t[:4000], source, right=source[-1]))[inside[:12000]].max() > 0.05
    assert found[np.argmin(np.abs(times - 50e-12))] == pytest.approx(0.5 * (1 + 0.15 * np.exp(-0.5)), abs=2e-3)
    assert found[np.argmin(np.abs(times - 1e-9))] == pytest.approx(0.5, abs=1e-3)


def test_source_record_refuses_a_garbled_record():
    transfers = eye.channel_transfers(lossless_line())
    t = np.arange(1000) * eye.STEP
    v = np.clip(t / 20e-12 - 5, 0, 1)
    with pytest.raises(ValueError):
        eye.source_record(t[::-1], v, 0.0, transfers.transmit)
    with pytest.raises(ValueError):
        eye.source_record(t, np.where(t > 100e-12, np.nan, v), 0.0, transfers.transmit)
    with pytest.raises(ValueError):
        eye.source_record(t, v[:-1], 0.0, transfers.transmit)
    with pytest.raises(ValueError):
        eye.source_record(t, v, 0.0, transfers.transmit[:-1])
    with pytest.raises(ValueError):
        eye.source_record(t, v, -1e-9, transfers.transmit)
    long_t = np.arange(eye.POINTS + 10) * eye.STEP
    with pytest.raises(ValueError):
        eye.source_record(long_t, np.ones_like(long_t), 0.0, transfers.transmit)


@pytest.mark.parametrize("source", [30.0, 46.0])
def test_receive_pad_of_a_source_into_a_matched_line_has_the_closed_form(source):
    case = dict(SOURCE_CASE, source=source)
    line = lossless_line()
    tau = eye.PAD_CAPACITANCE * source * 40 / (source + 40)
    # a 1 ns record holds the echoes of a 100 ps line and keeps the test short
    points = 2048
    t = np.arange(points) * eye.STEP
    shape = np.clip((t[:400] - case["start"]) / case["rise"], 0, 1)
    transfers = eye.channel_transfers(line, eye.frequencies(points=points), termination_ohms=40.0,
                                      source_ohms=source)

    # the transmit pad is the source through the pad's pole against the driver and the line
    transmit = eye.through(shape, transfers.transmit, points)
    assert transfers.transmit[0].real == pytest.approx(1.0, abs=1e-6)
    early = t < case["start"] + 2 * 100e-12
    assert np.abs(transmit - ramp_through_poles(t - case["start"], case["rise"], [tau]))[early].max() < 0.005

    # until the far end's echo has gone back and forth, the receive pad is the forward wave
    # through the receive pad's own pole, 40 ohm and 150 fF against the line
    window = t < case["start"] + 2.9 * 100e-12
    expected = ramp_through_poles(t - case["start"] - 100e-12, case["rise"], [tau, 20.0 * eye.PAD_CAPACITANCE])
    for transfer in (transfers.victim, transfers.clock):
        assert transfer[0].real == pytest.approx(1.0, abs=1e-6)
        received = eye.through(shape, transfer, points)
        assert np.abs(received - expected)[window].max() < 0.005
        later = np.abs(np.interp(t - 0.5e-12, t, received) - expected)[window].max()
        assert later > 0.01


# Transmit levels (V) by symbol and de-emphasis state at de-emphasis codes 0 and 2, from an ss level table
SS_VDD = 0.665
SS_LEVELS = {0: [[0.309069, 0.309132], [0.428046, 0.428104], [0.546946, 0.546999], [0.664939, 0.664957]],
             2: [[0.292462, 0.327958], [0.405139, 0.440735], [0.517946, 0.553306], [0.630232, 0.664958]]}


def enumerated_tail(coefficients, levels):
    """Every sum_m c_m levels[x_m][x_(m-1) MSB low] of a short tail, newest coefficient first, by the newest MSB."""
    count = len(coefficients)
    symbols = np.stack(np.meshgrid(*[np.arange(4)] * (count + 1), indexing="ij"), axis=-1).reshape(-1, count + 1)
    # column 0 is the symbol before the oldest slot, the last column the newest slot
    total = np.zeros(symbols.shape[0])
    for n in range(1, count + 1):
        total += coefficients[count - n] * levels[symbols[:, n], (symbols[:, n - 1] < 2).astype(int)]
    return [total[symbols[:, -1] // 2 == msb] for msb in (0, 1)]


def quantiles(mass, origin, probabilities):
    cumulative = np.cumsum(mass) / mass.sum()
    return origin + np.searchsorted(cumulative, probabilities) * eye.BIN


TAIL = [0.09, -0.07, 0.055, 0.04, 0.03, -0.02, 0.012]


@pytest.mark.parametrize("code", [0, 2])
def test_chained_tail_equals_every_sequence_summed(code):
    levels = np.array(SS_LEVELS[code]) - SS_VDD
    masses, origin, sigma = eye.chained_distribution(TAIL, levels)
    assert sigma == 0 and masses.shape[0] == 2
    probabilities = [1e-6, 0.01, 0.1, 0.5, 0.9, 0.99, 1 - 1e-6]
    for mass, sums in zip(masses, enumerated_tail(TAIL, levels)):
        assert mass.sum() == pytest.approx(1.0)
        grid = origin + np.arange(mass.size) * eye.BIN
        assert (mass * grid).sum() == pytest.approx(sums.mean(), abs=0.05e-3)
        assert np.sqrt((mass * grid**2).sum() - (mass * grid).sum() ** 2) == pytest.approx(sums.std(), rel=0.01)
        # the tails, where the 1e-12 eye is read
        assert quantiles(mass, origin, probabilities) == pytest.approx(np.quantile(sums, probabilities),
                                                                      abs=0.4e-3)


def test_independent_slots_miss_the_tail_at_code_2():
    levels = np.array(SS_LEVELS[2]) - SS_VDD
    sums = np.concatenate(enumerated_tail(TAIL, levels))
    mass, origin, _ = eye.term_distribution(TAIL, levels.ravel())
    low, high = eye.tail_points(mass, origin, 1e-6)
    assert low < sums.min() - 2e-3 and high > sums.max() + 2e-3
    masses, origin, _ = eye.chained_distribution(TAIL, levels)
    low, high = eye.tail_points(0.5 * masses.sum(axis=0), origin, 1e-6)
    assert low == pytest.approx(sums.min(), abs=0.4e-3) and high == pytest.approx(sums.max(), abs=0.4e-3)


def test_chained_tail_lumps_small_terms_and_refuses_a_flat_table():
    levels = np.array(SS_LEVELS[2]) - SS_VDD
    masses, _, sigma = eye.chained_distribution([0.05, 1e-5, -1e-5], levels)
    assert sigma == pytest.approx(np.sqrt(2e-10 * np.mean((levels - levels.mean()) ** 2)))
    assert masses.sum(axis=1) == pytest.approx([1.0, 1.0])
    with pytest.raises(ValueError):
        eye.chained_distribution(TAIL, levels.ravel())
