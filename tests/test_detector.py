import numpy as np
import pytest

from akapam.detector import (PERIOD, UI, dnl, high_time, input_offset, measured_shift, pad_average,
                             pad_points, printed_values, pwl_source, read_codes, shift_errors, slope,
                             max_step, tran_times, with_max_step, worst_error)

V0, V3 = 0.353, 0.700
WINDOW = 8 * PERIOD


def window_mean(points, start, stop):
    times, values = np.array(points).T
    grid = np.linspace(start, stop, 400001)
    return np.trapezoid(np.interp(grid, times, values), grid) / (stop - start)


def test_high_time_moves_the_slot_2_boundary():
    assert high_time("1100", 3e-12) == pytest.approx(103e-12)
    assert high_time("0011", 3e-12) == pytest.approx(97e-12)
    assert high_time("0001", 0.0) == pytest.approx(50e-12)
    assert high_time("1110", 0.0) == pytest.approx(150e-12)
    # 0110 has no edge at the slot 2 boundary
    assert high_time("0110", 5e-12) == pytest.approx(100e-12)


def test_high_time_rejects_bad_input():
    for pattern in ("110", "11000", "1120", None):
        with pytest.raises(ValueError):
            high_time(pattern, 0.0)
    with pytest.raises(ValueError):
        high_time("1100", UI)
    with pytest.raises(ValueError):
        high_time("1100", float("nan"))


def test_pad_average_of_pattern_and_complement():
    # 1.735 mV per ps of shift at tt levels, opposite signs for the complement
    assert pad_average("1100", 2e-12, V0, V3) - pad_average("1100", 0.0, V0, V3) == pytest.approx(3.47e-3)
    assert pad_average("0011", 2e-12, V0, V3) - pad_average("0011", 0.0, V0, V3) == pytest.approx(-3.47e-3)
    assert pad_average("1100", 0.0, V0, V3) == pytest.approx((V0 + V3) / 2)


def test_pad_points_average_matches_each_window():
    sequence = [("0001", 0.0), ("1100", -6e-12), ("0011", 7e-12), ("1110", 0.0)]
    points = pad_points(sequence, WINDOW, V0, V3, 12e-12)
    times = [time for time, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    for index, (pattern, shift) in enumerate(sequence):
        # Whole periods from mid-slot, clear of the edges at the window boundaries
        start = index * WINDOW + PERIOD + UI / 2
        stop = start + 6 * PERIOD
        assert window_mean(points, start, stop) == pytest.approx(pad_average(pattern, shift, V0, V3), abs=2e-6)


def test_pad_points_edge_is_a_15_ps_ramp():
    points = pad_points([("1100", 0.0)], PERIOD, V0, V3, 12e-12)
    # First edge is the fall at 100 ps
    assert points[1] == pytest.approx((92.5e-12, V3))
    assert points[2] == pytest.approx((107.5e-12, V0))


def test_pad_points_rejects_bad_input():
    with pytest.raises(ValueError):
        pad_points([], WINDOW, V0, V3, 12e-12)
    with pytest.raises(ValueError):
        pad_points([("1100", 0.0)], 1.5 * PERIOD, V0, V3, 12e-12)
    with pytest.raises(ValueError):
        pad_points([("11x0", 0.0)], WINDOW, V0, V3, 12e-12)
    with pytest.raises(ValueError):
        pad_points([("1100", 0.0)], WINDOW, V0, V3, 48e-12)


def test_pwl_source_spreads_over_lines():
    text = pwl_source("Vpad", "a", "0", [(0, 0.3), (1e-9, 0.3), (2e-9, 0.7)], per_line=2)
    lines = text.splitlines()
    assert lines[0] == "Vpad a 0 PWL("
    assert lines[1] == "+ 0 0.3 1e-09 0.3"
    assert lines[2] == "+ 2e-09 0.7"
    assert lines[-1] == "+ )"


def log_of(codes, vdd=0.7, skip=None, replace=None):
    lines = []
    for index, code in enumerate(codes):
        for bit in range(10):
            if (index, bit) == skip:
                continue
            volts = vdd * ((code >> bit) & 1)
            text = f"{volts:.6e}" if (index, bit) != (replace or (None,))[0] else replace[1]
            lines.append(f"result{index}_bit{bit}           =  {text}")
    return "\n".join(lines)


def test_read_codes_known_answer():
    assert read_codes(log_of([772, 1, 1023]), 3, 0.7) == [772, 1, 1023]


def test_read_codes_rejects_missing_and_garbled():
    with pytest.raises(ValueError, match="no measure"):
        read_codes(log_of([772, 5], skip=(1, 3)), 2, 0.7)
    with pytest.raises(ValueError, match="no logic level"):
        read_codes(log_of([772], replace=((0, 4), "3.500000e-01")), 1, 0.7)
    with pytest.raises(ValueError):
        read_codes(log_of([772], replace=((0, 4), "failed")), 1, 0.7)
    with pytest.raises(ValueError, match="no measure"):
        read_codes("", 1, 0.7)


def test_shift_from_codes_known_answer():
    # 0001 and 1110 differ by 100 ps of high time: 256 codes, so 2.56 codes a ps
    per_second = slope(643, 899, 50e-12, 150e-12)
    assert per_second == pytest.approx(2.56e12)
    assert measured_shift(790, 754, per_second) == pytest.approx(7.03125e-12)
    assert measured_shift(754, 790, per_second) == pytest.approx(-7.03125e-12)


def test_slope_rejects_dead_or_inverted_detector():
    with pytest.raises(ValueError):
        slope(700, 700, 50e-12, 150e-12)
    with pytest.raises(ValueError):
        slope(899, 643, 50e-12, 150e-12)
    with pytest.raises(ValueError):
        slope(643, 899, 150e-12, 50e-12)


def test_worst_error_in_both_orders():
    applied = [-6e-12, 7e-12]
    assert worst_error(applied, [-5.8e-12, 6.6e-12]) == pytest.approx(0.4e-12)
    assert worst_error(applied[::-1], [6.6e-12, -5.8e-12]) == pytest.approx(0.4e-12)
    assert shift_errors(applied, [-6.3e-12, 7e-12]) == pytest.approx([-0.3e-12, 0.0], abs=1e-18)
    with pytest.raises(ValueError):
        shift_errors(applied, [1e-12])


def test_dnl_known_step():
    levels = np.arange(8, dtype=float)
    levels[4:] += 0.5
    levels[-1] -= 0.5
    # End-point LSB is 1, the 3 to 4 step is 1.5 LSB and the 6 to 7 step 0.5 LSB
    result = dnl(levels)
    assert result[3] == pytest.approx(0.5)
    assert result[6] == pytest.approx(-0.5)
    assert np.max(np.abs(result)) == pytest.approx(0.5)


def test_dnl_rejects_bad_input():
    with pytest.raises(ValueError):
        dnl([0.0, 1.0])
    with pytest.raises(ValueError):
        dnl([3.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        dnl([0.0, float("nan"), 1.0])


def test_input_offset_known_answer():
    lsb = 0.7 / 1024
    levels = np.arange(1024) * lsb
    centre = (V0 + V3) / 2
    # Pattern and complement 36 codes apart around the centre, both read 3 LSB high
    base = int(centre / lsb)
    pairs = [(base + 18 + 3, base - 18 + 3)]
    expected = (base + 3 + 0.5) * lsb - centre
    assert input_offset(pairs, levels, V0, V3) == pytest.approx(expected)
    assert input_offset([(p - 6, c - 6) for p, c in pairs], levels, V0, V3) == pytest.approx(expected - 6 * lsb)


def test_input_offset_rejects_bad_input():
    levels = np.arange(1024) * 0.7 / 1024
    with pytest.raises(ValueError):
        input_offset([], levels, V0, V3)
    with pytest.raises(ValueError):
        input_offset([(1023, 700)], levels, V0, V3)
    with pytest.raises(ValueError):
        input_offset([(-1, 700)], levels, V0, V3)


def test_printed_values_known_answer():
    log = ("ripple_fast          =  5.123400e-05 from=  1.96e-07 to=  2.00e-07\n"
           "ripple_fast = 6.5e-05\nmean_fast = 5.265e-01\n")
    assert printed_values(log, ["ripple_fast", "mean_fast"]) == {"ripple_fast": 6.5e-05, "mean_fast": 0.5265}


def test_printed_values_rejects_missing_and_garbled():
    with pytest.raises(ValueError, match="ripple_slow"):
        printed_values("ripple_fast = 1e-5\n", ["ripple_fast", "ripple_slow"])
    with pytest.raises(ValueError):
        printed_values("ripple_fast = failed\n", ["ripple_fast"])


def test_max_step_replaces_only_the_tran_line_step():
    deck = "* deck\nVclk a 0 pulse(0 1 2p 3p)\n.control\ntran 2p 539n 0 3p\nrusage all\n.endc\n"
    changed = with_max_step(deck, 2e-12)
    assert "tran 2p 539n 0 2p\n" in changed
    assert "pulse(0 1 2p 3p)" in changed
    assert changed.replace("0 2p\n", "0 3p\n") == deck


def test_max_step_needs_exactly_one_tran_line():
    with pytest.raises(ValueError):
        with_max_step("* no analysis\n", 2e-12)
    with pytest.raises(ValueError):
        with_max_step("tran 2p 5n 0 3p\ntran 2p 6n 0 3p\n", 2e-12)


def test_max_step_reads_the_tran_line():
    assert max_step("tran 2p 539n 0 3p\n") == pytest.approx(3e-12)
    assert max_step("  tran 10p 1u 0 0.5n uic\n") == pytest.approx(0.5e-9)
    with pytest.raises(ValueError):
        max_step("tran 2p 539n 0 3x\n")


def test_tran_times_reads_stop_and_step():
    assert tran_times("tran 2p 539n 0 3p\n") == (pytest.approx(539e-9), pytest.approx(3e-12))
    assert tran_times("tran 10p 1u 0 25p\n") == (pytest.approx(1e-6), pytest.approx(25e-12))
    with pytest.raises(ValueError):
        tran_times("tran 2p 539 0 3p\n")
    with pytest.raises(ValueError):
        tran_times("tran 2p 5xn 0 3p\n")
