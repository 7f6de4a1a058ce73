import numpy as np
import pytest

from akapam.slicer import crossings, decisions, peak_deviation, read_wrdata

STEP = 0.1e-12
VDD = 0.7


def ramp(t, start, rise, low=0.0, high=VDD):
    return low + (high - low) * np.clip((t - start) / rise, 0.0, 1.0)


def clock(t, first, period, rise=12e-12):
    phase = np.mod(t - first, period)
    up = np.clip(phase / rise, 0.0, 1.0)
    down = np.clip((phase - period / 2) / rise, 0.0, 1.0)
    return VDD * np.where(phase < period / 2, up, 1.0 - down)


def test_crossings_rising_and_falling():
    t = np.arange(0, 100e-12, STEP)
    v = ramp(t, 20e-12, 10e-12) - ramp(t, 60e-12, 20e-12)
    assert crossings(t, v, VDD / 2) == pytest.approx([25e-12], abs=0.05e-12)
    assert crossings(t, v, VDD / 2, rising=False) == pytest.approx([70e-12], abs=0.05e-12)


def test_crossings_rejects_bad_input():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_decisions_sign_and_delay():
    period = 200e-12
    t = np.arange(0, 600e-12, STEP)
    clk = clock(t, 100e-12, period)
    # Edge at 100 ps: outp crosses at 106 + 30 ps. Edge at 300 ps: outn crosses at 306 + 45 ps.
    outp = ramp(t, 131e-12, 10e-12) - ramp(t, 200e-12, 10e-12)
    outn = ramp(t, 346e-12, 10e-12) - ramp(t, 400e-12, 10e-12)
    result = decisions(t, clk, outp, outn, VDD / 2, period)
    assert [sign for _, sign, _ in result] == [1, -1]
    assert result[0][2] == pytest.approx(30e-12, abs=0.1e-12)
    assert result[1][2] == pytest.approx(45e-12, abs=0.1e-12)


def test_decisions_reports_missing_output():
    period = 200e-12
    t = np.arange(0, 400e-12, STEP)
    clk = clock(t, 100e-12, period)
    flat = np.zeros_like(t)
    result = decisions(t, clk, flat, flat, VDD / 2, period)
    assert result == [(pytest.approx(106e-12, abs=0.1e-12), 0, np.inf)]


def test_peak_deviation_takes_worst_window():
    t = np.arange(0, 100e-12, STEP)
    v = 0.5 + 2e-3 * np.exp(-(((t - 30e-12) / 3e-12) ** 2)) - 5e-3 * np.exp(-(((t - 70e-12) / 3e-12) ** 2))
    assert peak_deviation(t, v, 0.5, [(0, 50e-12)]) == pytest.approx(2e-3, rel=1e-3)
    assert peak_deviation(t, v, 0.5, [(0, 50e-12), (50e-12, 100e-12)]) == pytest.approx(5e-3, rel=1e-3)
    with pytest.raises(ValueError):
        peak_deviation(t, v, 0.5, [(200e-12, 300e-12)])


def test_read_wrdata(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack([t, t * 2, t, t * 3]))
    time, first, second = read_wrdata(path, 2)
    assert np.allclose(second, 3 * time)
    assert np.allclose(first, 2 * time)
    with pytest.raises(ValueError):
        read_wrdata(path, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 nan\n1 2 1 3\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled, 2)
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "missing.txt", 2)
