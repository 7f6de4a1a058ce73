import numpy as np
import pytest

from akapam import eye, model
from akapam.plant import Plant

VDD = 0.7
LEVELS = [VDD * (3 + n) / 6 for n in range(4)]


def pin(errors=(0, 8, 8, 16), asymmetry=(0, 0, 0, 0)):
    return {"name": "dq0", "clock_error_ps": list(errors), "asymmetry_ps": list(asymmetry), "level_v": LEVELS}


def plant():
    pins = [dict(pin(), name=f"dq{p}") for p in range(8)] + [dict(pin(), name="ck")]
    return {"generator": "test", "corner": "tt", "vdd": VDD,
            "delay_line_ps": {str(t): [0.4 * c for c in range(64)] for t in range(4)},
            "pins": pins, "comparator": {"offset_mv": 0.0, "noise_mv": 0.3},
            "dac": {"bits": 10, "full_scale_v": VDD}}


def test_settle_codes_take_out_the_bench_errors():
    data = plant()
    codes = model.settle_codes(Plant(data), "dq0", 1)
    residual = Plant(data).residuals("dq0", codes, 1)
    assert residual["skew_ps"] <= 0.25 and residual["duty_pct"] <= 0.25
    # 0.4 ps a code: 8, 8 and 16 ps are 20, 20 and 40 codes
    assert codes[0] - codes[2] == 20 and codes[1] - codes[3] == 20 and codes[0] - codes[1] == 20
    assert min(codes) > 0 and max(codes) < 63
    data["pins"][8]["asymmetry_ps"] = [1, 1, 1, 1]
    codes = model.settle_codes(Plant(data), "ck", 1)
    assert Plant(data).residuals("ck", codes, 1)["duty_pct"] <= 0.5


def test_tap_code_is_the_nearest_tap():
    assert model.tap_code(0.75 * VDD, VDD) == 32
    assert model.tap_code(0.5 * VDD + 10.4 * VDD / 128, VDD) == 10
    assert model.tap_code(0.2, VDD) == 0
    assert model.tap_code(0.9, VDD) == 63


def test_write_plant_accepts_a_whole_file_and_refuses_broken_ones(tmp_path):
    model.write_plant(tmp_path / "plant.json", plant())
    assert Plant.load(tmp_path / "plant.json").corner == "tt"
    broken = plant()
    del broken["comparator"]
    with pytest.raises(ValueError):
        model.write_plant(tmp_path / "broken.json", broken)
    broken = plant()
    broken["pins"] = broken["pins"][:8]
    with pytest.raises(ValueError):
        model.write_plant(tmp_path / "broken.json", broken)
    broken = plant()
    broken["delay_line_ps"]["2"][5] = -1.0
    with pytest.raises(ValueError):
        model.write_plant(tmp_path / "broken.json", broken)
    broken = plant()
    broken["pins"][3]["level_v"] = [0.5, 0.4, 0.6, 0.7]
    with pytest.raises(ValueError):
        model.write_plant(tmp_path / "broken.json", broken)
    broken = plant()
    broken["pins"][3]["level_v"] = [0.35, 0.5, 0.6, 0.9]
    with pytest.raises(ValueError):
        model.write_plant(tmp_path / "broken.json", broken)
    assert not (tmp_path / "broken.json").exists()


def ideal_pin(edge=2e-12, aggressor=False):
    """A pin whose receive pad steps cleanly 50 ps after each boundary: no loss, no crosstalk."""
    grid = -75e-12 + np.arange(eye.POINTS) * eye.STEP
    step = np.clip((grid - 50e-12) / edge + 0.5, 0, 1)
    data = np.tile(step, (2, 4, 1))
    levels = np.zeros((8, 4, 2))
    levels[:] = np.array(LEVELS)[None, :, None]
    crosstalk = np.zeros((2, grid.size)) if aggressor else None
    return model.PinModel("dq", VDD, 1e-9, grid, data, np.zeros_like(data), levels, 1.0, crosstalk)


def test_waveform_gives_the_levels_mid_symbol():
    dq = ideal_pin()
    symbols = [0, 3, 1, 2, 2, 0]
    times = dq.reference + 50e-12 + (np.arange(6) + 0.5) * eye.UI
    assert dq.waveform(symbols, 0, times) == pytest.approx([LEVELS[s] for s in symbols])
    dq.shifts = np.array([0, 10e-12, 0, 0])
    late = dq.waveform(symbols, 0, times - 20e-12)
    assert late[1] == pytest.approx(LEVELS[0])


def test_emphasis_state_follows_the_previous_msb():
    dq = ideal_pin()
    _, state = dq.slot_levels([3, 0, 1, 2, 0], 0)
    assert state.tolist() == [0, 0, 1, 1, 0]


def test_cursor_position_and_sampling_instants():
    assert model.cursor_position(230e-12, 170e-12) == (1, pytest.approx(180e-12))
    assert model.cursor_position(10e-12, 170e-12) == (0, pytest.approx(210e-12))
    table = (np.array([0.0, 100.0]), np.array([[100e-12, 100e-12], [200e-12, 200e-12]]),
             np.array([[90e-12, 90e-12], [190e-12, 190e-12]]))
    delays = model.path_delays(table, 50)
    assert delays == pytest.approx([150e-12, 140e-12, 150e-12, 140e-12])
    instants = model.sampling_instants([0, 50e-12, 100e-12, 150e-12], table, 50)
    assert instants == pytest.approx([150e-12, 190e-12, 50e-12, 90e-12])
    with pytest.raises(ValueError):
        model.path_delays(table, 120)


def test_open_width_counts_the_longest_open_run():
    taus = np.arange(10) * 5e-12
    table = -np.ones((4, 10, 3))
    table[:, 2:6, :] = 1
    assert model.open_width(table, taus) == pytest.approx(0.4)
    table[2, 4, 1] = -1
    assert model.open_width(table, taus) == pytest.approx(0.2)


def test_statistical_eye_of_a_clean_pin_is_the_step_less_the_noise():
    dq = ideal_pin()
    settings = model.EyeSettings(noise_mv=0.5, jitter_ps=0.0, window=1, far=4, points=5)
    taus, noisy, clean, centres = model.statistical_eye(dq, [0], [0.0], settings)
    step = LEVELS[1] - LEVELS[0]
    middle = np.argmin(np.abs(taus - (50e-12 + 25e-12)))
    assert clean[0, 0, :, middle].ravel() == pytest.approx([step] * 12, abs=3 * eye.BIN)
    expected = step - 2 * eye.q_factor(1e-12) * 0.5e-3
    assert noisy[0, 0, :, middle].ravel() == pytest.approx([expected] * 12, abs=4 * eye.BIN)
    assert centres[0, 0, 0, middle, 1] == pytest.approx((LEVELS[1] + LEVELS[2]) / 2, abs=2 * eye.BIN)


def clean_lane():
    """An ideal pin with neighbours, a random PRBS-like stream, a flat strobe table, clock edges
    25 ps after the receive steps and thresholds at the eye centres."""
    dq = ideal_pin(aggressor=True)
    rng = np.random.default_rng(3)
    symbols = rng.integers(0, 4, 200)
    streams = [rng.integers(0, 4, 260), rng.integers(0, 4, 260)]
    table = (np.array([0.0, 127.0]), np.array([[60e-12, 60e-12]] * 2), np.array([[60e-12, 60e-12]] * 2))
    edges = np.array([15e-12, 65e-12, 115e-12, 165e-12])
    thresholds = [model.tap_code((LEVELS[e] + LEVELS[e + 1]) / 2, VDD) for e in range(3)]
    return dq, symbols, streams, table, edges, thresholds


def test_lane_eye_of_a_clean_pin_is_open_and_errorless():
    dq, symbols, streams, table, edges, thresholds = clean_lane()
    height, width, errors = model.lane_eye(dq, edges, table, 10, 0, symbols, streams, 0.0, thresholds)
    assert height == pytest.approx(LEVELS[1] - LEVELS[0], abs=1e-4)
    assert width > 0.9
    assert errors == 0
    _, _, wrong = model.lane_eye(dq, edges, table, 10, 0, symbols, streams, 0.0, [0, 0, 63])
    assert wrong > 0


def skewed_pin():
    """A pin whose rising, falling and de-emphasis steps all differ and settle slowly, with phase shifts."""
    dq = ideal_pin(edge=20e-12)
    dq.data[0] = np.clip((dq.grid - 56e-12) / 14e-12 + 0.5, 0, 1)
    dq.data *= 1 - 0.1 * np.exp(-np.clip(dq.grid - 50e-12, 0, None) / 150e-12)
    dq.emphasis[1] = 0.8 * np.clip((dq.grid - 50e-12) / 30e-12 + 0.5, 0, 1)
    dq.emphasis[0] = 0.6 * np.clip((dq.grid - 60e-12) / 30e-12 + 0.5, 0, 1)
    dq.levels[3] += np.array([0.0, 0.01])[None, :] * np.arange(4)[:, None] / 3
    dq.shifts = np.array([0.0, 1e-12, -2e-12, 0.5e-12])
    return dq


def direct_samples(pin, code, boundary, tau, window, far):
    """The sample of each near pattern summed slot by slot, and the far coefficients."""
    levels = pin.levels[code] - pin.vdd
    first = -window - 1

    def when(m):
        phase = (boundary + m) % 4
        return phase, tau - m * eye.UI - pin.shifts[phase]

    samples = []
    for pattern in model.near_patterns(window):
        state = [int(s < 2) for s in pattern[:-1]]
        value = pin.vdd + levels[pattern[1], state[0]] * pin.average_step(*when(first))
        for i in range(1, len(pattern) - 1):
            phase, offset = when(first + i)
            data = levels[pattern[i + 1], state[i - 1]] - levels[pattern[i], state[i - 1]]
            emphasis = levels[pattern[i + 1], state[i]] - levels[pattern[i + 1], state[i - 1]]
            value += data * pin.step("data", data > 0, phase, offset)
            value += emphasis * pin.step("emphasis", emphasis > 0, phase, offset)
        samples.append(value)
    coefficients = [pin.average_step(*when(m)) - pin.average_step(*when(m + 1))
                    for m in range(first - 1, first - 1 - far, -1)]
    end = pin.average_step(*when(first - far))
    return np.array(samples) + levels.mean() * (pin.dc_gain - end), np.array(coefficients)


@pytest.mark.parametrize("code, boundary, tau", [(0, 1, 70e-12), (3, 2, 85e-12), (3, 3, 98e-12)])
def test_victim_samples_equal_the_slot_by_slot_sum(code, boundary, tau):
    dq = skewed_pin()
    steps = model.victim_steps(dq, boundary, tau, 1, 6)
    values, coefficients = model.victim_samples(dq, model.near_terms(dq, code, 1), steps)
    expected, expected_coefficients = direct_samples(dq, code, boundary, tau, 1, 6)
    assert values.shape == (4**6,)
    assert values == pytest.approx(expected, abs=1e-12)
    assert coefficients == pytest.approx(expected_coefficients, abs=1e-12)
    # the samples span the levels and the far slots reach millivolts, so a swapped edge or sign shows
    assert np.ptp(values) > 0.3
    assert np.abs(coefficients).max() > 1e-3


def test_victim_samples_refuse_terms_of_another_window():
    dq = skewed_pin()
    with pytest.raises(ValueError):
        model.victim_samples(dq, model.near_terms(dq, 0, 2), model.victim_steps(dq, 0, 70e-12, 1, 6))


def slow_pin():
    """A pin with de-emphasis whose every step is the same slow one, settled 300 ps after its boundary."""
    levels_by_code = {0: [[0.309069, 0.309132], [0.428046, 0.428104], [0.546946, 0.546999], [0.664939, 0.664957]],
                      2: [[0.292462, 0.327958], [0.405139, 0.440735], [0.517946, 0.553306], [0.630232, 0.664958]]}
    grid = -75e-12 + np.arange(eye.POINTS) * eye.STEP
    step = np.interp(grid, [20e-12, 80e-12, 300e-12], [0.0, 0.8, 1.0])
    data = np.tile(step, (2, 4, 1))
    levels = np.zeros((8, 4, 2))
    levels[:] = np.array(levels_by_code[0])
    levels[2] = np.array(levels_by_code[2])
    return model.PinModel("dq", 0.665, 1e-9, grid, data, data.copy(), levels, 1.0)


def enumerated_eyes(pin, code, tau, oldest):
    """Worst-case eye openings at tau after the cursor's boundary, from every sequence of slots oldest..2.

    Slot `oldest` only sets the de-emphasis state of the one after it, so the step must have
    settled by then.
    """
    count = 3 - oldest
    symbols = np.stack(np.meshgrid(*[np.arange(4, dtype=np.int8)] * count, indexing="ij"),
                       axis=-1).reshape(-1, count)
    levels = pin.levels[code] - pin.vdd
    value = np.full(symbols.shape[0], pin.vdd)
    for n in range(1, count):
        m = oldest + n
        weight = pin.average_step(0, tau - m * eye.UI) - pin.average_step(0, tau - (m + 1) * eye.UI)
        value += weight * levels[symbols[:, n], (symbols[:, n - 1] < 2).astype(int)]
    cursor = symbols[:, -3]
    return [value[cursor == e + 1].min() - value[cursor == e].max() for e in range(3)]


@pytest.mark.parametrize("code", [0, 2])
def test_statistical_eye_equals_the_enumerated_worst_case(code):
    dq = slow_pin()
    settings = model.EyeSettings(noise_mv=0.5, jitter_ps=0.0, window=1, far=4, points=4)
    taus, _, clean, _ = model.statistical_eye(dq, [code], [0.0], settings)
    assert dq.average_step(0, taus[0] + 6 * eye.UI) == 1.0
    for t_index in (0, 2):
        expected = enumerated_eyes(dq, code, taus[t_index], -7)
        for boundary in range(4):
            assert clean[0, 0, boundary, t_index] == pytest.approx(expected, abs=0.4e-3)


def test_decision_instants_and_apertures_between_taps():
    instants = model.decision_instants([10e-12, 60e-12, 110e-12, 198e-12], [4e-12, 3e-12, 1e-12])
    assert instants[0] == pytest.approx([14e-12, 13e-12, 11e-12])
    assert instants[3] == pytest.approx([2e-12, 1e-12, 199e-12])
    with pytest.raises(ValueError):
        model.decision_instants([0, 1, 2, 3], [1e-12, 2e-12])
    rows = [{"threshold": 0.58, "aperture": 2e-12, "offset": 0.2e-3},
            {"threshold": 0.44, "aperture": 4e-12, "offset": 0.4e-3},
            {"threshold": 0.51, "aperture": 3e-12, "offset": 0.3e-3}]
    apertures, offsets = model.aperture_at(rows, [0.475, 0.58, 0.70])
    assert apertures == pytest.approx([3.5e-12, 2e-12, 2e-12])
    assert offsets == pytest.approx([0.35e-3, 0.2e-3, 0.2e-3])
    with pytest.raises(ValueError):
        model.aperture_at(rows[:1], [0.5])


def test_heights_at_reads_each_eye_at_its_own_position():
    taus = np.arange(5) * 10e-12
    table = np.zeros((4, 5, 3))
    table[:, :, 0] = np.arange(5) * 1e-3
    table[:, :, 1] = 10e-3 - np.arange(5) * 1e-3
    table[:, :, 2] = 5e-3
    worst, per_eye = model.heights_at(table, taus, [(1, 20e-12)] * 4)
    assert per_eye == pytest.approx([2e-3, 8e-3, 5e-3]) and worst == pytest.approx(2e-3)
    worst, per_eye = model.heights_at(table, taus, [[(1, 40e-12), (1, 0.0), (2, 10e-12)]] * 4)
    assert per_eye == pytest.approx([4e-3, 10e-3, 5e-3]) and worst == pytest.approx(4e-3)


def test_lane_eye_reads_each_eye_after_its_aperture():
    dq, symbols, streams, table, edges, thresholds = clean_lane()

    # The clocks sit 25 ps after the receive steps, so 25 ps later the middle eye reads the next step
    height, _, errors = model.lane_eye(dq, edges, table, 10, 0, symbols, streams, 0.0, thresholds,
                                       (0.0, 25e-12, 0.0))
    assert height < 0.5 * (LEVELS[1] - LEVELS[0])
    assert errors > 0
    height, _, errors = model.lane_eye(dq, edges, table, 10, 0, symbols, streams, 0.0, thresholds,
                                       (-10e-12, 10e-12, 0.0))
    assert height == pytest.approx(LEVELS[1] - LEVELS[0], abs=1e-4) and errors == 0

    # A slicer offset past half the level step moves its decisions
    _, _, errors = model.lane_eye(dq, edges, table, 10, 0, symbols, streams, 0.0, thresholds,
                                  (0.0, 0.0, 0.0), (0.0, 0.07, 0.0))
    assert errors > 0


def strobe_table(ps_per_code):
    codes = np.array([0.0, 32, 64, 96, 127])
    rising = np.stack([260e-12 + codes * ps_per_code * 1e-12] * 2, axis=1)
    return codes, rising, rising - 3e-12


def test_strobe_window_spaces_codes_by_delay_and_stays_in_range():
    assert model.strobe_window(strobe_table(0.9), 87, 7, 2.0) == [81, 83, 85, 87, 89, 91, 93]
    assert model.strobe_window(strobe_table(0.6), 87, 7, 2.0) == [78, 81, 84, 87, 90, 93, 96]
    assert model.strobe_window(strobe_table(3.0), 87, 7, 2.0) == [84, 85, 86, 87, 88, 89, 90]
    assert model.strobe_window(strobe_table(0.9), 125, 7, 2.0) == [115, 117, 119, 121, 123, 125, 127]
    assert model.strobe_window(strobe_table(0.9), 1, 7, 2.0) == [0, 2, 4, 6, 8, 10, 12]
    assert model.strobe_window(strobe_table(0.01), 64, 7, 2.0) == [1, 22, 43, 64, 85, 106, 127]


def test_strobe_window_refuses_a_falling_table_or_a_code_out_of_range():
    codes, rising, falling = strobe_table(0.9)
    with pytest.raises(ValueError):
        model.strobe_window((codes, rising[::-1], falling[::-1]), 64, 7, 2.0)
    with pytest.raises(ValueError):
        model.strobe_window(strobe_table(0.9), 128, 7, 2.0)
    with pytest.raises(ValueError):
        model.strobe_window(strobe_table(0.9), 64, 1, 2.0)
    with pytest.raises(ValueError):
        model.strobe_window(strobe_table(0.9), 64, 7, 0.0)
