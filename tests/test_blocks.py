import numpy as np
import pytest

from akapam import blocks

UI = blocks.UI


def square(t, edges_rise, edges_fall, vdd=0.7, ramp=4e-12):
    """A clock made of linear ramps at the given rise and fall times."""
    v = np.zeros_like(t)
    for r, f in zip(edges_rise, edges_fall):
        v += vdd * (np.clip((t - r) / ramp + 0.5, 0, 1) - np.clip((t - f) / ramp + 0.5, 0, 1))
    return v


def test_step_stream_has_a_rise_and_a_fall_at_every_boundary_in_each_half():
    symbols = blocks.step_symbols()
    assert symbols.size == blocks.STEP_SYMBOLS
    assert set(np.unique(symbols)) == {0, 3}
    for half in range(2):
        events = blocks.step_transitions(2)[8 * half:8 * half + 8]
        assert sorted((i % 4, r) for i, r in events) == [(k, r) for k in range(4) for r in (False, True)]
        for index, rising in events:
            assert symbols[index] == (3 if rising else 0)
            assert symbols[index - 1] == (0 if rising else 3)


def test_clock_word_is_1010_then_0101():
    assert blocks.clock_symbols().tolist() == [3, 0, 3, 0] * 2 + [0, 3, 0, 3] * 2


def test_bench_clock_errors_follow_duty_and_skew():
    assert blocks.bench_clock_errors(0.54, 8) == pytest.approx([0, 8, 8, 16])
    assert blocks.bench_clock_errors(0.46, -8) == pytest.approx([0, -8, -8, -16])
    assert blocks.bench_clock_errors(0.5, 3) == pytest.approx([0, 3, 0, 3])


@pytest.mark.parametrize("duty, skew", [("abc", "8"), ("0.54", "x"), ("0.9", "8"), ("nan", "8"),
                                        ("0.54", "50"), ("", "8"), (None, "8")])
def test_clock_settings_refuse_bad_values(duty, skew):
    with pytest.raises(ValueError):
        blocks.check_clock_settings(duty, skew)


def test_clock_settings_read_numbers():
    assert blocks.check_clock_settings("0.55", "-4") == (0.55, -4.0)


def test_mean_delay_reads_a_known_delay_and_not_its_complement():
    t = np.arange(0, 2e-9, 0.2e-12)
    rises = np.arange(0.1e-9, 1.9e-9, 200e-12)
    source = square(t, rises, rises + 100e-12)
    output = square(t, rises + 30e-12, rises + 130e-12)
    assert blocks.mean_delay(t, source, output, 0.35, 0.2e-9) == pytest.approx(30e-12, abs=0.1e-12)
    assert blocks.mean_delay(t, output, source, 0.35, 0.2e-9) == pytest.approx(170e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        blocks.mean_delay(t, source, np.zeros_like(t), 0.35, 0.2e-9)


def test_delay_line_table_interpolates_from_code_zero():
    table = blocks.delay_line_table([0, 21, 42, 63], [100.0, 108.4, 116.8, 125.2])
    assert table.size == 64
    assert table[0] == 0
    assert table[63] == pytest.approx(25.2)
    assert table[10] == pytest.approx(4.0)
    with pytest.raises(ValueError):
        blocks.delay_line_table([0, 21, 42, 63], [100.0, 99.0, 116.8, 125.2])
    with pytest.raises(ValueError):
        blocks.delay_line_table([1, 21, 42, 63], [100.0, 108.4, 116.8, 125.2])
    with pytest.raises(ValueError):
        blocks.delay_line_table([0, 21, 63], [100.0, 108.4, 116.8, 125.2])


def pad_with_offsets(rise, fall, reference=1e-9, cycles=6):
    """Repeating 1100 and 0011 style pad with given rise and fall offsets at boundaries (k, k+2)."""
    t = np.arange(0, reference + cycles * 200e-12 + 100e-12, 0.1e-12)
    rises, falls = [], []
    for c in range(cycles):
        base = reference + c * 200e-12
        rises.append(base + rise[0])
        falls.append(base + 2 * UI + fall[2])
    return t, square(t, rises, falls)


def test_edge_offsets_give_clock_errors_and_asymmetry_in_both_orders():
    t, v = pad_with_offsets([1e-12, 0, 0, 0], [0, 0, 4e-12, 0])
    found = blocks.edge_offsets(t, v, 0.35, 1e-9, 0.9e-9, t[-1])
    assert np.mean(found[(True, 0)]) == pytest.approx(1e-12, abs=0.05e-12)
    assert np.mean(found[(False, 2)]) == pytest.approx(4e-12, abs=0.05e-12)
    assert found[(True, 1)] == []

    means = {(r, k): 0.0 for r in (True, False) for k in range(4)}
    means.update({(True, 1): 9e-12, (False, 1): 11e-12, (True, 3): 16e-12, (False, 3): 15e-12})
    errors, asymmetry = blocks.clock_errors(means)
    assert errors == pytest.approx([0, 9e-12, 0, 16e-12])
    assert asymmetry == pytest.approx([0, 2e-12, 0, -1e-12])
    with pytest.raises(ValueError):
        blocks.mean_offsets({(True, 0): []})


def test_regular_edges_skip_those_after_a_long_run():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = square(t, [100e-12, 300e-12], [150e-12, 350e-12])
    v += square(t, [400e-12], [450e-12])
    found = blocks.edge_offsets(t, v, 0.35, 0.0, 0.0, t[-1], regular=True)
    kept = sorted(x for values in found.values() for x in values)
    assert len(kept) == 4


def test_rise_after_low_run_finds_the_long_gap():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = square(t, [100e-12, 400e-12, 1100e-12], [200e-12, 500e-12, 1300e-12])
    assert blocks.rise_after_low_run(t, v, 0.35, 0, 12) == pytest.approx(1100e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        blocks.rise_after_low_run(t, v, 0.35, 0, 30)


def test_step_shape_is_normalised_and_flat_after_settling():
    grid = np.arange(-75e-12, 175e-12, 0.5e-12)
    t = np.arange(0, 1e-9, 0.5e-12)
    v = 0.3 + 0.4 / (1 + np.exp(-(t - 500e-12) / 2e-12)) + 0.02 * (t > 560e-12)
    shape, step = blocks.step_shape(t, v, 500e-12, grid)
    assert step == pytest.approx(0.4, rel=0.01)
    assert shape[0] == pytest.approx(0, abs=1e-3)
    assert np.interp(0.0, grid, shape) == pytest.approx(0.5, abs=0.01)
    assert np.all(shape[grid > 30e-12] == 1.0)
    falling, step = blocks.step_shape(t, 1.0 - v, 500e-12, grid)
    assert step == pytest.approx(-0.4, rel=0.01)
    assert falling[-1] == 1.0
    with pytest.raises(ValueError):
        blocks.step_shape(t, np.full_like(t, 0.5), 500e-12, grid)


def test_step_shape_over_a_long_window_keeps_the_late_part():
    grid = np.arange(-75e-12, 175e-12, 0.5e-12)
    t = np.arange(0, 1e-9, 0.5e-12)
    v = 0.3 + 0.4 / (1 + np.exp(-(t - 500e-12) / 2e-12)) + 0.04 * (t > 560e-12)
    shape, step = blocks.step_shape(t, v, 500e-12, grid, 150e-12, 25e-12)
    assert step == pytest.approx(0.44, rel=0.005)
    assert np.interp(30e-12, grid, shape) == pytest.approx(0.4 / 0.44, abs=0.005)
    assert np.interp(100e-12, grid, shape) == pytest.approx(1.0, abs=0.005)
    assert blocks.settling(grid, shape, 25e-12, 150e-12) == pytest.approx(0.04 / 0.44, abs=0.005)
    assert blocks.settling(grid, shape, 100e-12, 150e-12) < 0.005
    with pytest.raises(ValueError):
        blocks.step_shape(t, v, 500e-12, grid, 150e-12, 200e-12)
    with pytest.raises(ValueError):
        blocks.step_shape(t, v, 500e-12, grid, 180e-12, 25e-12)
    with pytest.raises(ValueError):
        blocks.settling(grid, shape, 200e-12, 300e-12)
    with pytest.raises(ValueError):
        blocks.settling(grid, shape[:-1], 0.0, 100e-12)


def test_trace_back_follows_each_stage():
    stages = [[0.0, 100.0, 200.0], [30.0, 130.0, 230.0], [90.0, 190.0, 290.0]]
    assert blocks.trace_back(320.0, stages) == pytest.approx(120.0)
    with pytest.raises(ValueError):
        blocks.trace_back(10.0, stages)


def test_strobe_table_checks_order():
    codes, rising, falling = blocks.strobe_table([0, 64], [[1, 1], [2, 2]], [[1, 1], [3, 3]])
    assert rising.shape == (2, 2)
    with pytest.raises(ValueError):
        blocks.strobe_table([0, 64], [[2, 2], [1, 1]], [[1, 1], [3, 3]])
    with pytest.raises(ValueError):
        blocks.strobe_table([0, 64], [[1, 1]], [[1, 1], [3, 3]])


def level_lines(vdd=0.7):
    lines = []
    for code in range(8):
        for up in range(4):
            for state in range(2):
                tx = vdd * (3 + up) / 6 - 0.01 * code * (1 - state)
                lines.append(f"LEVEL {code >> 2 & 1} {code >> 1 & 1} {code & 1} {up} {state} {tx:.5f} {tx + 0.05:.5f}")
    return lines


def test_parse_levels_fills_the_table():
    levels = blocks.parse_levels("\n".join(["noise"] + level_lines()), 0.7)
    assert levels.shape == (8, 4, 2, 2)
    assert levels[5, 2, 0, 0] == pytest.approx(0.7 * 5 / 6 - 0.05, abs=1e-5)
    assert levels[5, 2, 1, 1] == pytest.approx(0.7 * 5 / 6 + 0.05, abs=1e-5)


def test_parse_levels_refuses_gaps_and_garbage():
    lines = level_lines()
    with pytest.raises(ValueError):
        blocks.parse_levels("\n".join(lines[:-1]), 0.7)
    with pytest.raises(ValueError):
        blocks.parse_levels("\n".join(lines + ["LEVEL 0 0 x 0 0 0.3 0.3"]), 0.7)
    with pytest.raises(ValueError):
        blocks.parse_levels("", 0.7)


def clock_pad(pattern_rises, t):
    """A 1010-type pad: rising at the given boundaries of a 200 ps frame, falling at the others."""
    level = np.zeros_like(t)
    for k in range(4):
        slot = ((t // 50e-12) % 4).astype(int)
        level = np.where(slot == k, 1.0 if k in pattern_rises else 0.0, level)
    return level * 0.7


def test_pattern_directions_accepts_the_pattern_and_refuses_its_complement():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = clock_pad((0, 2), t)
    found = blocks.edge_offsets(t, v, 0.35, 0.0, 0.2e-9, 1.8e-9, regular=True)
    assert blocks.pattern_directions(found, (0, 2)) is found
    with pytest.raises(ValueError):
        blocks.pattern_directions(found, (1, 3))
    flat = blocks.edge_offsets(t, np.zeros_like(t), 0.35, 0.0, 0.2e-9, 1.8e-9)
    with pytest.raises(ValueError):
        blocks.pattern_directions(flat, (0, 2))


def test_merge_offsets_keeps_every_class():
    a = {(True, 0): [1.0], (False, 1): []}
    b = {(True, 0): [3.0], (False, 1): [2.0]}
    merged = blocks.merge_offsets(a, b)
    assert merged == {(True, 0): [1.0, 3.0], (False, 1): [2.0]}
    assert a == {(True, 0): [1.0], (False, 1): []}


def clock_wave(t, period, rise, high, vdd=0.7, edge=10e-12):
    phase = (t - rise) % period
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return vdd * (up - down)


def test_crossing_delay_finds_a_known_lag_and_its_sign():
    t = np.arange(0, 3e-9, 0.1e-12)
    model_wave = clock_wave(t, 200e-12, 30e-12, 100e-12)
    late = clock_wave(t, 200e-12, 32.5e-12, 100e-12)
    assert blocks.crossing_delay(t, model_wave, t, late, 0.35, (0.5e-9, 2.5e-9)) == pytest.approx(2.5e-12, abs=0.05e-12)
    assert blocks.crossing_delay(t, late, t, model_wave, 0.35, (0.5e-9, 2.5e-9)) == pytest.approx(-2.5e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        blocks.crossing_delay(t, model_wave, t, np.zeros_like(t), 0.35, (0.5e-9, 2.5e-9))


def test_run_clock_edges_assigns_rises_and_falls_to_their_boundaries():
    t = np.arange(0, 3e-9, 0.1e-12)
    # 10 GHz clock: rises at 20 and 120 ps, falls at 73 and 171 ps after the reference (a 3 ps and 1 ps late fall)
    wave = clock_wave(t, 100e-12, 15e-12, 53e-12)
    wave = np.where((t % 200e-12) >= 100e-12, clock_wave(t, 100e-12, 15e-12, 51e-12), wave)
    predicted = np.array([20e-12, 70e-12, 120e-12, 170e-12])
    edges = blocks.run_clock_edges(t, wave, 0.35, 0.0, predicted, (0.4e-9, 2.8e-9))
    assert edges * 1e12 == pytest.approx([20, 73, 120, 171], abs=0.05)
    swapped = blocks.run_clock_edges(t, wave, 0.35, 100e-12, predicted, (0.4e-9, 2.8e-9))
    assert swapped * 1e12 == pytest.approx([20, 71, 120, 173], abs=0.05)
    with pytest.raises(ValueError):
        blocks.run_clock_edges(t, wave, 0.35, 0.0, predicted + 40e-12, (0.4e-9, 2.8e-9))
