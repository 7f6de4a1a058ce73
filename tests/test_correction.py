import numpy as np
import pytest

from akapam import correction
from akapam.lane import Codes, Program, pattern, staircase

PS = 1e-12


def line():
    # 0.45 ps a code, 20 ps at code 0
    return correction.DelayTable([0, 21, 42, 63], [20 * PS + 0.45 * PS * c for c in (0, 21, 42, 63)])


def test_table_inverts_its_delays():
    table = line()
    assert table.code(20 * PS + 0.45 * PS * 30) == 30
    assert table.delay(10) == pytest.approx(24.5 * PS)


def test_table_refuses_a_falling_line():
    with pytest.raises(ValueError):
        correction.DelayTable([0, 63], [30 * PS, 20 * PS])
    with pytest.raises(ValueError):
        correction.DelayTable([0], [30 * PS])


def test_bench_errors_give_the_known_corrections():
    # Boundaries of the bench clocks: Q 8 ps late, IB 8 ps late, QB 16 ps late
    times = np.array([0, 58, 108, 166]) * PS
    errors = correction.boundary_errors(times, 50 * PS)
    assert errors * 1e12 == pytest.approx([0, 8, 8, 16])
    codes, fits = correction.corrected_codes([40, 40, 40, 40], errors, line())
    assert fits
    steps = np.array(codes) - codes[0]
    assert steps * 0.45 == pytest.approx([0, -8, -8, -16], abs=0.45)
    assert min(codes) >= 0 and max(codes) <= 63


def test_a_late_boundary_gets_less_delay_not_more():
    codes, _ = correction.corrected_codes([30, 30, 30, 30], np.array([0, 2, 0, 0]) * PS, line())
    assert codes[1] < codes[0]


def test_spread_beyond_the_range_is_reported():
    _, fits = correction.corrected_codes([30, 30, 30, 30], np.array([0, 0, 0, 40]) * PS, line())
    assert not fits


def test_circular_phase_wraps():
    times = np.array([49.5, 50.5, 99.6, 100.4]) * PS
    assert correction.wrap(correction.circular_phase(times, 50 * PS), 50 * PS) == pytest.approx(0, abs=0.2 * PS)
    with pytest.raises(ValueError):
        correction.circular_phase(np.array([0, 12.5, 25, 37.5]) * PS, 50 * PS)


def test_strobe_moves_onto_the_target_modulo_a_ui():
    table = correction.DelayTable([0, 127], [10 * PS, 90 * PS])
    code = correction.strobe_code(64, 10 * PS, 30 * PS, table, 50 * PS)
    assert table.delay(code) - table.delay(64) == pytest.approx(20 * PS, abs=0.7 * PS)
    code = correction.strobe_code(64, 30 * PS, 10 * PS, table, 50 * PS)
    assert table.delay(code) - table.delay(64) == pytest.approx(-20 * PS, abs=0.7 * PS)
    # A move past the end of the line wraps by one UI
    code = correction.strobe_code(120, 10 * PS, 30 * PS, table, 50 * PS)
    assert table.delay(code) == pytest.approx(table.delay(120) + 20 * PS - 50 * PS, abs=0.7 * PS)


def test_thresholds_sit_at_the_eye_centres():
    vdd = 0.7
    levels = vdd * (3 + np.arange(4)) / 6
    symbols = np.tile(np.arange(4), 10)
    samples = levels[symbols] + np.tile([0.01, -0.01], 20)
    codes = correction.threshold_codes(samples, symbols, vdd)
    assert codes == [11, 32, 53]
    with pytest.raises(ValueError):
        correction.threshold_codes(samples[symbols != 2], symbols[symbols != 2], vdd)


def test_edge_classes_sort_rises_and_falls():
    index = np.arange(0, 1000)
    t = index * PS
    v = ((index % 200) >= 27) & ((index % 200) < 123)
    found = correction.edge_classes(t, v.astype(float), 0.5, 0, 1000 * PS, 200 * PS,
                                    {"R0": ("rise", 25 * PS), "F2": ("fall", 125 * PS)})
    assert found["R0"] == pytest.approx(26.5 * PS, abs=0.6 * PS)
    assert found["F2"] == pytest.approx(122.5 * PS, abs=0.6 * PS)
    with pytest.raises(ValueError):
        correction.edge_classes(t, v.astype(float), 0.5, 0, 1000 * PS, 200 * PS,
                                {"R0": ("rise", 125 * PS)})


def test_channel_delay_finds_a_known_lag():
    rng = np.random.default_rng(3)
    t = np.arange(0, 4000) * 0.5 * PS
    a = np.repeat(rng.integers(0, 2, 40), 100).astype(float)
    b = np.interp(t - 170 * PS, t, a)
    assert correction.channel_delay(t, a, b, 100 * PS, 1500 * PS, 400 * PS) == pytest.approx(170 * PS, abs=1 * PS)


def test_program_words_hold_symbols_in_time_order():
    program = Program()
    program.add("p", pattern("1100", 1))
    program.add("s", staircase(4))
    assert program.words[0] == (0x3333, 0x3333)
    assert list(program.symbols()[16:32]) == [0] * 4 + [1] * 4 + [2] * 4 + [3] * 4
    assert program.sections["s"] == (16, 32)
    with pytest.raises(ValueError):
        program.add("bad", np.arange(4))
    with pytest.raises(ValueError):
        pattern("1102", 1)


def test_codes_refuse_out_of_range_values():
    with pytest.raises(ValueError):
        Codes(dq=(64, 0, 0, 0)).check()
    with pytest.raises(ValueError):
        Codes(strobe=128).check()
