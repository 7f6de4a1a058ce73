import copy

import numpy as np
import pytest

from akapam import eye, model

VDD = 0.7
LINEAR = [0.5 * c for c in range(64)]
LEVELS = [VDD * (3 + n) / 6 for n in range(4)]


def pin(errors=(0, 8, 8, 16), asymmetry=(0, 0, 0, 0)):
    return {"name": "dq0", "clock_error_ps": list(errors), "asymmetry_ps": list(asymmetry), "level_v": LEVELS}


def plant():
    pins = [dict(pin(), name=f"dq{p}") for p in range(8)] + [dict(pin(), name="ck")]
    return {"generator": "test", "corner": "tt", "vdd": VDD,
            "delay_line_ps": {str(t): [0.4 * c for c in range(64)] for t in range(4)},
            "pins": pins, "comparator": {"offset_mv": 0.0, "noise_mv": 0.3},
            "dac": {"bits": 10, "full_scale_v": VDD}}


def test_boundary_times_follow_the_plant_equation():
    assert model.boundary_times([0, 8, 8, 16], LINEAR, [40, 24, 24, 8]) == pytest.approx([20, 70, 120, 170])
    with pytest.raises(ValueError):
        model.boundary_times([0, 8, 8, 16], LINEAR, [64, 0, 0, 0])


def test_dq_residuals_see_skew_and_duty_with_their_signs():
    skew, duty = model.dq_residuals(pin(), LINEAR, [32, 32, 32, 32])
    # R0 0, R1 58, F2 108, F3 166: Q centre 112, I centre 54, 8 ps off
    assert skew == pytest.approx(8.0)
    assert duty == pytest.approx(4.0)
    skew, duty = model.dq_residuals(pin(asymmetry=(0, 0, 2, 0)), LINEAR, [48, 32, 32, 16])
    assert skew == pytest.approx(1.0)
    assert duty == pytest.approx(1.0)
    skew, _ = model.dq_residuals(pin(asymmetry=(0, 0, 0, 2)), LINEAR, [48, 32, 32, 16])
    assert skew == pytest.approx(1.0)


def test_clock_duty_error_takes_the_worse_half_period():
    assert model.clock_duty_error(pin(asymmetry=(0, 1, 0, 0)), LINEAR, [48, 32, 32, 16]) == pytest.approx(1.0)
    assert model.clock_duty_error(pin(asymmetry=(0, 0, 0, -3)), LINEAR, [48, 32, 32, 16]) == pytest.approx(3.0)


def test_pad_average_counts_high_time():
    even = pin(errors=(0, 0, 0, 0))
    codes = [0, 0, 0, 0]
    assert model.pad_average(even, LINEAR, codes, "1100") == pytest.approx((LEVELS[0] + LEVELS[3]) / 2)
    assert model.pad_average(even, LINEAR, codes, "1110") == pytest.approx(LEVELS[0] + 0.75 * (LEVELS[3] - LEVELS[0]))
    assert model.pad_average(even, LINEAR, codes, "0001") == pytest.approx(LEVELS[0] + 0.25 * (LEVELS[3] - LEVELS[0]))
    assert model.pad_average(even, LINEAR, codes, "0000") == pytest.approx(LEVELS[0])
    assert model.pad_average(even, LINEAR, codes, "1111") == pytest.approx(LEVELS[3])
    late_fall = pin(errors=(0, 0, 0, 0), asymmetry=(0, 0, 20, 0))
    assert model.pad_average(late_fall, LINEAR, codes, "1100") == pytest.approx(
        LEVELS[0] + 0.6 * (LEVELS[3] - LEVELS[0]))
    with pytest.raises(ValueError):
        model.pad_average(even, LINEAR, codes, "11x0")


def test_settle_codes_take_out_the_bench_errors():
    codes = model.settle_codes(pin(), LINEAR)
    skew, duty = model.dq_residuals(pin(), LINEAR, codes)
    assert skew <= 0.25 and duty <= 0.25
    assert codes[0] - codes[2] == 16 and codes[1] - codes[3] == 16 and codes[0] - codes[1] == 16
    assert min(codes) > 0 and max(codes) < 63
    clock = pin(asymmetry=(1, 1, 1, 1))
    codes = model.settle_codes(clock, LINEAR, "ck")
    assert model.clock_duty_error(clock, LINEAR, codes) <= 0.5


def test_tap_code_is_the_nearest_tap():
    assert model.tap_code(0.75 * VDD, VDD) == 32
    assert model.tap_code(0.5 * VDD + 10.4 * VDD / 128, VDD) == 10
    assert model.tap_code(0.2, VDD) == 0
    assert model.tap_code(0.9, VDD) == 63


def test_check_plant_accepts_a_whole_file_and_refuses_broken_ones():
    model.check_plant(plant())
    broken = plant()
    del broken["comparator"]
    with pytest.raises(ValueError):
        model.check_plant(broken)
    broken = plant()
    broken["pins"] = broken["pins"][:8]
    with pytest.raises(ValueError):
        model.check_plant(broken)
    broken = plant()
    broken["delay_line_ps"]["2"][5] = -1.0
    with pytest.raises(ValueError):
        model.check_plant(broken)
    broken = plant()
    broken["pins"][3]["level_v"] = [0.5, 0.4, 0.6, 0.7]
    with pytest.raises(ValueError):
        model.check_plant(broken)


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


def test_lane_eye_of_a_clean_pin_is_open_and_errorless():
    dq = ideal_pin(aggressor=True)
    rng = np.random.default_rng(3)
    symbols = rng.integers(0, 4, 200)
    streams = [rng.integers(0, 4, 260), rng.integers(0, 4, 260)]
    table = (np.array([0.0, 127.0]), np.array([[60e-12, 60e-12]] * 2), np.array([[60e-12, 60e-12]] * 2))
    edges = np.array([15e-12, 65e-12, 115e-12, 165e-12]) + 0.0
    thresholds = [model.tap_code((LEVELS[e] + LEVELS[e + 1]) / 2, VDD) for e in range(3)]
    height, width, errors = model.lane_eye(dq, edges, table, 10, 0, symbols, streams, 0.0, thresholds)
    assert height == pytest.approx(LEVELS[1] - LEVELS[0], abs=1e-4)
    assert width > 0.9
    assert errors == 0
    _, _, wrong = model.lane_eye(dq, edges, table, 10, 0, symbols, streams, 0.0, [0, 0, 63])
    assert wrong > 0
