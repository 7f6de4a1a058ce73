import math

import numpy as np
import pytest

from akapam import driver
from akapam.waves import first_crossing
from script_loader import load_script


def test_deemphasis_of_two_to_one_swing():
    assert driver.deemphasis_db(0.7, 0.2, 0.575, 0.325) == pytest.approx(20 * math.log10(2))
    assert driver.deemphasis_db(0.7, 0.2, 0.575, 0.325) == pytest.approx(6.0206, abs=1e-4)
    assert driver.deemphasis_db(0.6, 0.4, 0.7, 0.3) == pytest.approx(-6.0206, abs=1e-4)


def test_deemphasis_rejects_inverted_swing():
    with pytest.raises(ValueError):
        driver.deemphasis_db(0.2, 0.7, 0.575, 0.325)
    with pytest.raises(ValueError):
        driver.deemphasis_db(0.7, 0.2, 0.325, 0.325)


def exponential(tau, rising):
    time = np.linspace(0, 200e-12, 20001)
    start = 50e-12
    settled = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return time, (0.3 + 0.4 * settled) if rising else (0.7 - 0.4 * settled)


@pytest.mark.parametrize("rising", [True, False])
def test_exponential_edge_is_2_2_tau(rising):
    tau = 5e-12
    time, value = exponential(tau, rising)
    start, end = (0.3, 0.7) if rising else (0.7, 0.3)
    assert driver.edge_10_90(time, value, start, end) == pytest.approx(math.log(9) * tau, rel=1e-3)


def test_edge_in_the_wrong_direction_fails():
    time, value = exponential(5e-12, True)
    with pytest.raises(ValueError):
        driver.edge_10_90(time, value, 0.7, 0.3)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        first_crossing([0, 2, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        first_crossing([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        driver.edge_10_90([0, 1, 2], [0, float("nan"), 1], 0, 1)


def test_charge_capacitance_of_a_known_capacitor():
    time = np.linspace(0, 40e-12, 401)
    voltage = 0.7 * np.clip((time - 10e-12) / 12e-12, 0, 1)
    current = 2e-15 * np.gradient(voltage, time)
    assert driver.charge_capacitance(time, current, voltage, 0, 40e-12) == pytest.approx(2e-15, rel=1e-3)
    falling = 0.7 - voltage
    assert driver.charge_capacitance(time, -current, falling, 0, 40e-12) == pytest.approx(2e-15, rel=1e-3)
    with pytest.raises(ValueError):
        driver.charge_capacitance(time, current, np.zeros_like(time), 0, 40e-12)


def load_bench():
    return load_script("benches/driver.py", "driver_bench")


def test_bench_data_encoding():
    bench = load_bench()
    assert [bench.thermometer(s) for s in range(4)] == [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]
    # NOT msb of the previous symbol: symbols 2 and 3 have msb set
    assert bench.deemphasis_bits([3, 0, 2, 1, 1]) == [1, 0, 1, 0, 1]
