import math

import numpy as np
import pytest

from script_loader import load_script

characterise = load_script("sizing/characterise.py", "characterise")


def rc_response(time, start, tau, rising):
    """Ideal step at start into an RC, rising or falling between 0 and 1."""
    settled = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return settled if rising else 1 - settled


# gm/ID and fT

def test_gm_over_id_of_exponential_is_one_over_n_ut():
    slope_factor, thermal_voltage = 1.3, 0.025852
    vgs = np.arange(0.0, 0.3, 0.001)
    current = 1e-9 * np.exp(vgs / (slope_factor * thermal_voltage))
    ratio = characterise.gm_over_id(vgs, current)
    assert ratio == pytest.approx(1 / (slope_factor * thermal_voltage), rel=1e-3)


def test_gm_of_square_law():
    vgs = np.linspace(0.3, 0.7, 401)
    current = 2e-4 * (vgs - 0.25) ** 2
    gm = characterise.transconductance(vgs, current)
    assert gm == pytest.approx(4e-4 * (vgs - 0.25), rel=1e-6)
    ratio = characterise.gm_over_id(vgs, current)
    assert ratio == pytest.approx(2 / (vgs - 0.25), rel=1e-6)


def test_gm_over_id_rejects_negative_current():
    vgs = np.linspace(0, 0.1, 11)
    with pytest.raises(characterise.MeasurementError):
        characterise.gm_over_id(vgs, -1e-9 * np.exp(vgs / 0.03))


def test_transit_frequency():
    assert characterise.transit_frequency(100e-6, 50e-18) == pytest.approx(100e-6 / (2 * math.pi * 50e-18))


def test_value_at_current_interpolates_in_log():
    current = np.array([1e-6, 1e-5, 1e-4])
    values = np.array([30.0, 20.0, 10.0])
    assert characterise.value_at_current(current, values, 1e-5) == pytest.approx(20.0)
    assert characterise.value_at_current(current, values, math.sqrt(1e-6 * 1e-5)) == pytest.approx(25.0)
    with pytest.raises(characterise.MeasurementError):
        characterise.value_at_current(current, values, 1e-3)


# Delay, charge and line fit

def test_rc_step_delay_is_rc_ln2():
    tau = 5e-12
    time = np.arange(0, 100e-12, 0.01e-12)
    vin = np.where(time >= 20e-12, 1.0, 0.0)
    vout = rc_response(time, 20e-12, tau, rising=True)
    delay = characterise.propagation_delay(time, vin, vout, 1.0, +1, inverting=False)
    assert delay == pytest.approx(tau * math.log(2), rel=2e-3)


def test_output_delays_keep_rise_and_fall_apart():
    # Output falls with tau 2 ps after the input rises, and rises with tau 6 ps after it falls
    vdd = 0.7
    time = np.arange(0, 400e-12, 0.01e-12)
    vin = vdd * ((time >= 50e-12) & (time < 250e-12))
    falling = rc_response(time, 50e-12, 2e-12, rising=False)
    rising = 1 - rc_response(time, 250e-12, 6e-12, rising=False)
    vout = vdd * np.where(time < 250e-12, falling, rising)
    rise, fall = characterise.output_delays(time, vin, vout, vdd)
    assert rise == pytest.approx(6e-12 * math.log(2), rel=5e-3)
    assert fall == pytest.approx(2e-12 * math.log(2), rel=5e-3)


def test_missing_crossing_raises():
    time = np.linspace(0, 1e-10, 101)
    with pytest.raises(characterise.MeasurementError):
        characterise.crossing_time(time, np.zeros_like(time), 0.35, +1)
    with pytest.raises(characterise.MeasurementError):
        characterise.crossing_time(time, np.linspace(0, 0.7, 101), 0.35, -1)


def test_input_capacitance_of_a_linear_capacitor():
    vdd, capacitance = 0.7, 0.3e-15
    time = np.arange(0, 500e-12, 0.05e-12)
    vin = vdd * (rc_response(time, 50e-12, 3e-12, True) - rc_response(time, 300e-12, 3e-12, True))
    current = capacitance * np.gradient(vin, time)
    assert characterise.input_capacitance(time, vin, current, vdd) == pytest.approx(capacitance, rel=1e-3)


def test_input_capacitance_rejects_one_sided_charge():
    vdd = 0.7
    time = np.arange(0, 500e-12, 0.05e-12)
    vin = vdd * (rc_response(time, 50e-12, 3e-12, True) - rc_response(time, 300e-12, 3e-12, True))
    with pytest.raises(characterise.MeasurementError):
        characterise.input_capacitance(time, vin, np.full_like(time, 1e-6), vdd)


def test_fit_line():
    loads = [0.0, 0.5, 1.0, 2.0]
    slope, intercept = characterise.fit_line(loads, [1.5 + 10.0 * load for load in loads])
    assert slope == pytest.approx(10.0)
    assert intercept == pytest.approx(1.5)
    with pytest.raises(characterise.MeasurementError):
        characterise.fit_line([1.0, 1.0], [2.0, 3.0])


# ngspice output

WRDATA = """ time            v(in)           v(out)
 0.00000000e+00  0.00000000e+00  7.00000000e-01
 1.00000000e-12  3.50000000e-01  6.90000000e-01
 2.00000000e-12  7.00000000e-01  3.00000000e-01
"""


def test_parse_wrdata():
    columns = characterise.parse_wrdata(WRDATA, ["time", "v(out)"])
    assert list(columns) == ["time", "v(in)", "v(out)"]
    assert columns["v(out)"][2] == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    "",
    " time            v(in)\n",
    WRDATA + " 3.00000000e-12  7.00000000e-01\n",
    WRDATA.replace("6.90000000e-01", "nan"),
    WRDATA.replace("6.90000000e-01", "6.9ee-01"),
    WRDATA.replace(" 2.00000000e-12", " Error: no such vector"),
])
def test_parse_wrdata_rejects_garbled_files(text):
    with pytest.raises(characterise.SimulationError):
        characterise.parse_wrdata(text)


def test_parse_wrdata_requires_named_columns():
    with pytest.raises(characterise.SimulationError):
        characterise.parse_wrdata(WRDATA, ["i(vsense)"])


CLEAN_LOG = """
Warning: Model issue on line 35 :
unrecognized parameter (version) - ignored
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xload2_s0.np#t
Note: Source stepping completed
No. of Data Rows : 3012
Note: Simulation executed from .control section
"""


def test_clean_log_passes():
    characterise.check_log(CLEAN_LOG)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node out",
    "run simulation(s) aborted",
    "Error: no such vector v(load0_out)",
    "Warning: source stepping failed",
    "Error on line 12 : Nn1 out in vss vss nmos_lvt",
])
def test_failed_log_raises(line):
    with pytest.raises(characterise.SimulationError):
        characterise.check_log(CLEAN_LOG + line + "\n")


def test_empty_log_raises():
    with pytest.raises(characterise.SimulationError):
        characterise.check_log("   \n")
