import numpy as np
import pytest

from akapam.serializer import aligned_errors, droop, level_windows, output_streams


def clock(t, period=800e-12, first_rise=100e-12, vdd=0.7):
    phase = np.mod(t - first_rise, period)
    return np.where(phase < period / 2, vdd, 0.0)


def test_level_windows_high_and_low():
    t = np.arange(0, 3e-9, 1e-12)
    high = level_windows(t, clock(t), 0.35, True)
    low = level_windows(t, clock(t), 0.35, False)
    assert high[0][0] == pytest.approx(100e-12, abs=1e-12)
    assert high[0][1] - high[0][0] == pytest.approx(400e-12, abs=2e-12)
    assert low[0][0] == pytest.approx(500e-12, abs=1e-12)
    with pytest.raises(ValueError):
        level_windows(t, np.zeros_like(t), 0.35, True)


def test_droop_separates_leakage_from_rail_offset():
    t = np.arange(0, 500e-12, 1e-12)
    # a stored 0 that steps to 30 mV at the edge and leaks 20 mV more over the window
    v = np.where(t < 10e-12, 0.0, 0.030 + 0.020 * t / 500e-12)
    drift, offset = droop(t, v, [(0.0, 500e-12)], 0.7, 40e-12, 5e-12)
    assert drift == pytest.approx(0.020 * 455 / 500, abs=1e-4)
    assert offset == pytest.approx(0.030 + 0.020 * 495 / 500, abs=1e-4)
    # the same for a stored 1 sagging downwards
    drift_high, offset_high = droop(t, 0.7 - v, [(0.0, 500e-12)], 0.7, 40e-12, 5e-12)
    assert (drift_high, offset_high) == pytest.approx((drift, offset), abs=1e-9)
    with pytest.raises(ValueError):
        droop(t, v, [(0.0, 30e-12)], 0.7, 40e-12, 5e-12)


def test_output_streams_slot_order():
    streams = output_streams([0x0001, 0x8000])
    assert list(streams[0]) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert list(streams[3]) == [0, 0, 0, 0, 0, 0, 0, 1]
    streams = output_streams([0x0010])
    assert list(streams[0]) == [0, 1, 0, 0]
    with pytest.raises(ValueError):
        output_streams([0x10000])
    with pytest.raises(ValueError):
        output_streams([])


def test_aligned_errors_finds_shift_and_counts_flips():
    expected = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0])
    received = np.concatenate([[0, 0, 1], expected])
    assert aligned_errors(received, expected, 6, 10) == (0, 3, 12)
    received[5] ^= 1
    errors, shift, count = aligned_errors(received, expected, 6, 10)
    assert (errors, shift) == (1, 3)
    with pytest.raises(ValueError):
        aligned_errors(expected[:5], expected, 3, 10)
