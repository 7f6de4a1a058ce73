import math

import numpy as np
import pytest

from akapam import driver


def test_ideal_levels_give_rlm_one():
    assert driver.rlm([0.35, 0.35 + 0.35 / 3, 0.35 + 0.7 / 3, 0.7]) == pytest.approx(1.0)


def test_rlm_of_compressed_inner_eye():
    # ES1 = ES2 = 0.4 under the level-mismatch formula, so 2 - 3 ES sets RLM at 0.8
    assert driver.rlm([0, 0.3, 0.7, 1]) == pytest.approx(0.8)
    assert driver.rlm([0, 0.35, 0.65, 1]) == pytest.approx(0.9)


def test_rlm_takes_the_worse_eye_in_either_order():
    assert driver.rlm([0, 0.3, 2 / 3, 1]) == pytest.approx(0.8)
    assert driver.rlm([0, 1 / 3, 0.7, 1]) == pytest.approx(0.8)


def test_rlm_rejects_bad_levels():
    with pytest.raises(ValueError):
        driver.rlm([0, 0.7, 0.3, 1])
    with pytest.raises(ValueError):
        driver.rlm([1, 0.7, 0.3, 0])
    with pytest.raises(ValueError):
        driver.rlm([0, 0.3, 1])
    with pytest.raises(ValueError):
        driver.rlm([0, 0.3, float("nan"), 1])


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


def test_crossing_and_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert driver.crossing(time, value, 0.25, True) == pytest.approx(0.25)
    assert driver.crossing(time, value, 0.25, False) == pytest.approx(2.75)
    assert driver.sample(time, value, 2.5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        driver.crossing(time, value, 0.25, True, after=1.0)
    with pytest.raises(ValueError):
        driver.sample(time, value, 4.0)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        driver.crossing([0, 2, 1], [0, 1, 0], 0.5, True)
    with pytest.raises(ValueError):
        driver.crossing([0, 1, 2], [0, 1], 0.5, True)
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


def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(pad) i(Vin0)\n 0 0.35 0\n 1e-12 0.36 1e-6\n")
    table = driver.read_table(path)
    assert table["i(vin0)"][1] == pytest.approx(1e-6)
    path.write_text(" time v(pad)\n")
    with pytest.raises(ValueError):
        driver.read_table(path)


def load_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "driver.py"
    spec = importlib.util.spec_from_file_location("driver_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_data_encoding():
    bench = load_bench()
    assert [bench.thermometer(s) for s in range(4)] == [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]
    # NOT msb of the previous symbol: symbols 2 and 3 have msb set
    assert bench.deemphasis_bits([3, 0, 2, 1, 1]) == [1, 0, 1, 0, 1]
