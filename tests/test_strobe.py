import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import strobe  # noqa: E402

from akapam.waves import crossings  # noqa: E402


def square(t, delay, period=100e-12, edge=10e-12, vdd=0.7):
    """Trapezoid clock whose rising mid-level crossings are at delay + k * period."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossings_known_times():
    t = np.arange(0, 1e-9, 0.5e-12)
    v = square(t, 23e-12)
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")
    assert np.allclose(rise[:3], [23e-12, 123e-12, 223e-12], atol=0.05e-12)
    assert np.allclose(fall[:3], [73e-12, 173e-12, 273e-12], atol=0.05e-12)


def test_trace_back_sums_stages_and_keeps_edge_sense():
    t = np.arange(0, 2e-9, 0.5e-12)
    stages = [crossings(t, square(t, d), 0.35, "rise") for d in (5e-12, 70e-12, 150e-12, 210e-12)]
    end = stages[-1][stages[-1] > 1e-9][0]
    assert strobe.trace_back(end, stages[:-1]) == pytest.approx(205e-12, abs=0.1e-12)
    falling = crossings(t, square(t, 5e-12), 0.35, "fall")
    assert strobe.trace_back(end, [falling, stages[2]]) == pytest.approx(155e-12, abs=0.1e-12)


def test_trace_back_without_earlier_edge_fails():
    with pytest.raises(ValueError):
        strobe.trace_back(10e-12, [np.array([20e-12, 120e-12])])


def test_delay_table_range_steps_and_order():
    delays = np.array([100.0, 101.0, 101.5, 103.5]) * 1e-12
    summary = strobe.delay_table(np.arange(4), delays)
    assert summary["range"] == pytest.approx(3.5e-12)
    assert summary["max_step"] == pytest.approx(2.0e-12)
    assert summary["min_step"] == pytest.approx(0.5e-12)
    assert summary["monotonic"]
    reversed_summary = strobe.delay_table(np.arange(4), delays[::-1])
    assert reversed_summary["range"] == pytest.approx(-3.5e-12)
    assert not reversed_summary["monotonic"]
    assert not strobe.delay_table(np.arange(3), np.array([1.0, 0.5, 2.0]))["monotonic"]


def test_quadrature_error_known_skew():
    base = np.arange(0, 2e-9, 200e-12)
    rising = [base, base + 50e-12, base + 103e-12, base + 150e-12]
    assert strobe.quadrature_error(rising) == pytest.approx(3e-12, abs=1e-15)
    swapped = [base, base + 103e-12, base + 50e-12, base + 150e-12]
    assert strobe.quadrature_error(swapped) > 40e-12


@pytest.mark.parametrize("t, v", [
    (np.array([]), np.array([])),
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(10.0), np.full(10, np.nan)),
    (np.arange(10.0)[::-1], np.arange(10.0)),
])
def test_crossings_garbled_input_fails(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.35, "rise")


def test_delay_table_garbled_input_fails():
    with pytest.raises(ValueError):
        strobe.delay_table(np.array([0, 2, 3]), np.array([1.0, 2.0, 3.0]))
    with pytest.raises(ValueError):
        strobe.delay_table(np.arange(3), np.array([1.0, np.nan, 3.0]))
