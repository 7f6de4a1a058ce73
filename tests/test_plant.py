import copy
import json
from pathlib import Path

import numpy as np
import pytest

from akapam.dcdl import pick_trim
from akapam.plant import (Comparator, Plant, Slicers, clock_duty_error_pct, clock_half_periods_ps, dq_duty_error_pct,
                          dq_skew_ps, knob_steps, pad_average, pattern_symbols, slot_voltages, trim_search)
from akapam.prbs import pam4_symbols, prbs15

CASES = Path(__file__).parent / "cases"
IDEAL = [0.0, 50.0, 100.0, 150.0]
LEVELS = [0.35, 0.35 + 0.35 / 3, 0.35 + 0.7 / 3, 0.70]
V0, V3 = LEVELS[0], LEVELS[3]
FLAT = [0.0] * 4


def average(pattern, times=IDEAL, asymmetry=FLAT, deemphasis=0):
    return pad_average(times, asymmetry, slot_voltages(LEVELS, pattern_symbols(pattern), 0.70, deemphasis))


def plant_data(**changes):
    data = {
        "generator": "tests/test_plant.py",
        "corner": "tt", "vdd": 0.70,
        "delay_line_ps": {str(t): [0.4 * (t + 1) * c for c in range(64)] for t in range(4)},
        "pins": [{"name": name, "clock_error_ps": [0.0, 8.0, 8.0, 16.0], "asymmetry_ps": [0.0] * 4,
                  "level_v": list(LEVELS)} for name in [f"dq{p}" for p in range(8)] + ["ck"]],
        "comparator": {"offset_mv": 0.0, "noise_mv": 0.0},
        "dac": {"bits": 10, "full_scale_v": 0.70},
    }
    data.update(changes)
    return data


def test_half_high_patterns_sit_midway():
    for pattern in ("1100", "0011", "0110", "1001", "1010", "0101"):
        assert average(pattern) == pytest.approx((V0 + V3) / 2, abs=1e-12)
    assert average("1110") == pytest.approx(V0 + 0.75 * (V3 - V0), abs=1e-12)
    assert average("0001") == pytest.approx(V0 + 0.25 * (V3 - V0), abs=1e-12)
    assert average("1110") - average("0001") == pytest.approx((V3 - V0) / 2, abs=1e-12)


def test_later_fall_raises_the_average_by_a_two_hundredth_of_the_swing_a_ps():
    for late in (1.0, 3.0):
        moved = average("1100", asymmetry=[0.0, 0.0, late, 0.0])
        assert moved - (V0 + V3) / 2 == pytest.approx(late * (V3 - V0) / 200, abs=1e-12)


def test_swapped_asymmetry_changes_the_sign():
    later = average("1100", asymmetry=[0.0, 0.0, 1.0, 0.0]) - (V0 + V3) / 2
    earlier = average("1100", asymmetry=[0.0, 0.0, -1.0, 0.0]) - (V0 + V3) / 2
    assert later > 0 > earlier
    assert later == pytest.approx(-earlier, abs=1e-12)
    # the complement falls at boundary 0, so only a0 moves it
    assert average("0011", asymmetry=[1.0, 0.0, 0.0, 0.0]) - (V0 + V3) / 2 == pytest.approx(later, abs=1e-12)
    assert average("0011", asymmetry=[0.0, 0.0, 1.0, 0.0]) == pytest.approx((V0 + V3) / 2, abs=1e-12)


def test_a_later_rising_boundary_lowers_the_average():
    late = [2.0, 50.0, 100.0, 150.0]
    assert average("1100", times=late) - (V0 + V3) / 2 == pytest.approx(-2 * (V3 - V0) / 200, abs=1e-12)
    assert average("0011", times=late) - (V0 + V3) / 2 == pytest.approx(2 * (V3 - V0) / 200, abs=1e-12)


def test_long_pattern_uses_each_boundary_in_turn():
    assert pad_average(IDEAL, FLAT, [V3] * 4 + [V0] * 4) == pytest.approx((V0 + V3) / 2)
    with pytest.raises(ValueError):
        pad_average(IDEAL, FLAT, [V3] * 6)


def test_prbs_averages_near_the_middle_level():
    symbols = pam4_symbols(prbs15(2 * 4096))
    long = pad_average(IDEAL, FLAT, slot_voltages(LEVELS, symbols, 0.70))
    plant = Plant(plant_data())
    assert plant.prbs_average("dq0") == pytest.approx(np.mean(LEVELS))
    assert long == pytest.approx(np.mean(LEVELS), abs=0.003)


def test_deemphasis_follows_the_previous_msb():
    # in 1010 every 0 follows a 3, so the segment pulls it below V0
    assert average("1010", deemphasis=7) == pytest.approx((6 * V0 / 7 + V3) / 2, abs=1e-12)
    held = slot_voltages(LEVELS, [3, 3, 3, 3], 0.70, 7)
    assert held[0] == pytest.approx(0.70 * 6 / 7)
    assert slot_voltages(LEVELS, [0, 3, 3, 0], 0.70, 7)[1] == pytest.approx(0.70)
    assert np.allclose(slot_voltages(LEVELS, [0, 3, 3, 0], 0.70, 0), [V0, V3, V3, V0])
    # with de-emphasis on, the 1001 under 1100 carries the Q duty error into the I duty null
    skewed = [0.0, 50.0, 100.0, 158.0]
    assert average("1100", skewed) - average("0011", skewed) == pytest.approx(0.0, abs=1e-12)
    assert abs(average("1100", skewed, deemphasis=7) - average("0011", skewed, deemphasis=7)) > 1e-3


def test_boundary_times_follow_codes_trim_and_clock_errors():
    plant = Plant(plant_data())
    times = plant.boundary_times("dq3", [40, 20, 20, 0], 1)
    assert np.allclose(times, [0 + 32.0, 58 + 16.0, 108 + 16.0, 166.0])
    assert plant.full_scale_ps(2) == pytest.approx(1.2 * 63)


def test_codes_that_cancel_the_bench_errors_null_every_pair():
    plant = Plant(plant_data())
    codes = [40, 20, 20, 0]
    for first, second in (("1100", "0011"), ("0110", "1001"), ("1010", "0101")):
        assert plant.average(3, first, codes, 0) == pytest.approx(plant.average(3, second, codes, 0), abs=1e-12)
    assert plant.residuals("dq3", codes, 0) == pytest.approx({"skew_ps": 0.0, "duty_pct": 0.0}, abs=1e-9)


def test_knob_steps_are_zero_at_the_nulls_and_one_a_code_away():
    plant = Plant(plant_data())
    assert knob_steps(plant, "dq3", [40, 20, 20, 0], 0) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    # IB one code late moves the I duty a whole step and the phase, whose step is a pair, half of one
    assert knob_steps(plant, "dq3", [40, 20, 21, 0], 0) == pytest.approx([1.0, 0.0, 0.5])
    assert knob_steps(plant, "dq3", [40, 20, 19, 0], 0) == pytest.approx([1.0, 0.0, 0.5])
    assert knob_steps(plant, "dq3", [40, 20, 20, 2], 0) == pytest.approx([0.0, 2.0, 1.0])


def test_clock_lane_knobs_null_its_half_periods():
    plant = Plant(plant_data())
    assert knob_steps(plant, "ck", [40, 20, 20, 0], 0) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    # Q moves only the half periods about boundary 1, QB only those about boundary 3, and IB
    # moves both midpoints by half its own step
    assert knob_steps(plant, "ck", [40, 21, 20, 0], 0) == pytest.approx([0.0, 0.0, 1.0])
    assert knob_steps(plant, "ck", [40, 20, 20, 1], 0) == pytest.approx([0.0, 1.0, 0.0])
    assert knob_steps(plant, "ck", [40, 20, 21, 0], 0) == pytest.approx([1.0, 0.5, 0.5])
    # at the top of the range the step is taken downwards
    assert knob_steps(plant, "ck", [63, 43, 43, 23], 0) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_clock_lane_nulls_take_the_fall_asymmetry_out_of_the_half_periods():
    # falls 0.4 ps late (one code) put Q and QB one code early at the nulls
    data = plant_data()
    data["pins"][8]["asymmetry_ps"] = [0.4] * 4
    plant = Plant(data)
    assert knob_steps(plant, "ck", [41, 21, 21, 1], 0) == pytest.approx([0.0, 1.0, 1.0])
    assert knob_steps(plant, "ck", [41, 20, 21, 0], 0) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    figures = plant.residuals("ck", [41, 20, 21, 0], 0)
    assert figures["half_periods_ps"] == pytest.approx([50.0] * 4)
    assert figures["duty_pct"] == pytest.approx(0.0, abs=1e-9)


def test_knob_steps_refuse_codes_outside_the_line():
    plant = Plant(plant_data())
    for codes in ([40, 20, 20], [40, 20, 20, 64], [40, 20, -1, 0], [40, 20, 20.5, 0], [True, 20, 20, 0]):
        with pytest.raises(ValueError):
            knob_steps(plant, "dq3", codes, 0)


def test_comparator_threshold_offset_and_seed():
    quiet = Comparator(0.0, 0.0, 0.70, 10)
    assert quiet.threshold_v(512) == pytest.approx(0.35)
    assert quiet.decide(0.3501, 512) == 1 and quiet.decide(0.3499, 512) == 0
    shifted = Comparator(-2.0, 0.0, 0.70, 10)
    assert shifted.decide(0.3501, 512) == 0 and shifted.decide(0.3521, 512) == 1
    one, two = Comparator(0.0, 0.3, 0.70, 10, seed=5), Comparator(0.0, 0.3, 0.70, 10, seed=5)
    assert [one.decide(0.35, 512) for _ in range(200)] == [two.decide(0.35, 512) for _ in range(200)]
    noisy = Comparator(0.0, 0.3, 0.70, 10, seed=7)
    ones = np.mean([noisy.decide(0.35, 512) for _ in range(4000)])
    assert 0.45 < ones < 0.55
    assert np.mean([noisy.decide(0.351, 512) for _ in range(2000)]) > 0.99
    with pytest.raises(ValueError):
        quiet.decide(0.35, 1024)
    with pytest.raises(ValueError):
        quiet.decide(float("nan"), 10)


def test_dq_skew_is_the_quadrature_error():
    assert dq_skew_ps(IDEAL, FLAT) == pytest.approx(0.0)
    assert dq_skew_ps([0.0, 51.0, 100.0, 151.0], FLAT) == pytest.approx(1.0)
    assert dq_skew_ps([0.0, 49.0, 100.0, 149.0], FLAT) == pytest.approx(1.0)
    assert dq_skew_ps(IDEAL, [0.0, 0.0, 0.0, 2.0]) == pytest.approx(1.0)
    assert dq_skew_ps(IDEAL, [0.0, 0.0, 2.0, 2.0]) == pytest.approx(0.0)
    assert dq_skew_ps(IDEAL, [2.0, 2.0, 0.0, 0.0]) == pytest.approx(0.0)


def test_dq_duty_takes_the_worse_clock_in_either_order():
    assert dq_duty_error_pct([0.0, 50.0, 102.0, 150.0], FLAT) == pytest.approx(1.0)
    assert dq_duty_error_pct([0.0, 50.0, 102.0, 146.0], FLAT) == pytest.approx(2.0)
    assert dq_duty_error_pct([0.0, 50.0, 96.0, 151.0], FLAT) == pytest.approx(2.0)
    assert dq_duty_error_pct(IDEAL, [0.0, 0.0, 1.0, 0.0]) == pytest.approx(0.5)
    assert dq_duty_error_pct(IDEAL, [1.0, 0.0, 0.0, 0.0]) == pytest.approx(0.0)


def test_clock_duty_reads_the_worst_half_period_when_the_periods_alternate():
    # 101.4 and 98.6 ps periods with 50 ps high times: the high halves alone read 0
    assert clock_half_periods_ps([0.0, 50.0, 101.4, 151.4], FLAT) == pytest.approx([50.0, 51.4, 50.0, 48.6])
    assert clock_duty_error_pct([0.0, 50.0, 101.4, 151.4], FLAT) == pytest.approx(1.4)
    assert clock_duty_error_pct([0.0, 50.0, 98.6, 148.6], FLAT) == pytest.approx(1.4)
    # high times 48.8 and 46.6 ps (mean duty 47.7 %) leave a 46.6 ps half period
    assert clock_duty_error_pct([0.0, 48.8, 101.4, 148.0], FLAT) == pytest.approx(3.4)
    assert clock_duty_error_pct([0.0, 46.6, 98.6, 147.4], FLAT) == pytest.approx(3.4)
    assert clock_half_periods_ps(IDEAL, [5.0, 1.0, 7.0, -1.0]) == pytest.approx([51.0, 49.0, 49.0, 51.0])
    with pytest.raises(ValueError):
        clock_duty_error_pct([0.0, 50.0, 100.0], FLAT)
    with pytest.raises(ValueError):
        clock_duty_error_pct([0.0, 50.0, float("nan"), 150.0], FLAT)


def test_clock_duty_takes_the_worse_half_in_either_order():
    assert clock_duty_error_pct(IDEAL, FLAT) == pytest.approx(0.0)
    assert clock_duty_error_pct(IDEAL, [0.0, 1.0, 0.0, 0.0]) == pytest.approx(1.0)
    assert clock_duty_error_pct(IDEAL, [0.0, 1.0, 0.0, -3.0]) == pytest.approx(3.0)
    assert clock_duty_error_pct(IDEAL, [0.0, -3.0, 0.0, 1.0]) == pytest.approx(3.0)
    assert clock_duty_error_pct([0.0, 52.0, 100.0, 150.0], FLAT) == pytest.approx(2.0)
    plant = Plant(plant_data())
    assert plant.residuals("ck", [40, 20, 20, 0], 0)["skew_ps"] is None


@pytest.mark.parametrize("corner, span, trim, trims, vdd", [("tt", 26.0, 3, 8, 0.70), ("ss", 28.27, 0, 4, 0.665),
                                                            ("ff", 26.59, 7, 8, 0.735)])
def test_case_files_carry_the_lane_figures(corner, span, trim, trims, vdd):
    plant = Plant.load(CASES / f"plant_{corner}.json")
    assert plant.corner == corner and plant.vdd == vdd and plant.full_scale_v == vdd
    assert plant.trims == trims
    scales = {t: plant.full_scale_ps(t) for t in range(plant.trims)}
    assert pick_trim(scales) == trim
    assert plant.full_scale_ps(trim) == pytest.approx(span)
    steps = np.diff(plant.delay_line_ps[trim])
    assert 0.41 < steps.min() and steps.max() < 0.45
    for pin in plant.pins:
        assert np.allclose(pin.clock_error_ps, [0, 8, 8, 16], atol=1.5)
        assert np.all(np.abs(pin.asymmetry_ps) <= 1.5)
        assert pin.level_v[0] == pytest.approx(vdd / 2, abs=0.003)
        assert pin.level_v[3] == pytest.approx(vdd, abs=0.003)


def test_missing_or_garbled_plants_raise(tmp_path):
    Plant(plant_data())
    broken = []
    data = plant_data()
    del data["comparator"]
    broken.append(data)
    data = plant_data()
    data["pins"] = data["pins"][:8]
    broken.append(data)
    data = plant_data()
    data["pins"][2]["clock_error_ps"] = [0.0, 8.0, 8.0]
    broken.append(data)
    data = plant_data()
    data["pins"][4]["level_v"] = list(reversed(LEVELS))
    broken.append(data)
    data = plant_data()
    data["delay_line_ps"]["1"] = data["delay_line_ps"]["1"][:63]
    broken.append(data)
    data = plant_data()
    data["delay_line_ps"]["0"][0] = 1.0
    broken.append(data)
    data = plant_data()
    del data["delay_line_ps"]["1"]
    broken.append(data)
    data = plant_data()
    data["delay_line_ps"] = {str(t): data["delay_line_ps"]["0"] for t in range(9)}
    broken.append(data)
    data = plant_data()
    data["delay_line_ps"] = {}
    broken.append(data)
    data = plant_data()
    data["pins"][0]["asymmetry_ps"][1] = float("nan")
    broken.append(data)
    data = plant_data()
    data["pins"][0], data["pins"][1] = data["pins"][1], data["pins"][0]
    broken.append(data)
    for data in broken:
        with pytest.raises(ValueError):
            Plant(copy.deepcopy(data))
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(plant_data())[:-10])
    with pytest.raises(ValueError):
        Plant.load(path)
    with pytest.raises(FileNotFoundError):
        Plant.load(tmp_path / "none.json")


def test_bad_codes_symbols_and_patterns_raise():
    plant = Plant(plant_data())
    for codes, trim in (([64, 0, 0, 0], 0), ([0, 0, 0], 0), ([0, 0, 0, 0], 4), ([0, 0, 0, 0], 8), ([0, -1, 0, 0], 0)):
        with pytest.raises(ValueError):
            plant.boundary_times(0, codes, trim)
    for pattern in ("", "1120", None):
        with pytest.raises(ValueError):
            pattern_symbols(pattern)
    with pytest.raises(ValueError):
        plant.average(0, [0, 4, 0, 0], [0] * 4, 0)
    with pytest.raises(ValueError):
        plant.average(0, "1100", [0] * 4, 0, deemphasis=8)
    with pytest.raises(ValueError):
        plant.pin("dq8")


def receive_clock_data(**changes):
    data = {"generator": "tests/test_plant.py", "trim_ps": [0.2 * (c - 32) for c in range(64)],
            "strobe_codes": [0, 64, 127], "path_ps": [1.0, 2.0, -1.0],
            "sensor": {"offset_mv": 0.0, "noise_mv": 0.0}}
    data.update(changes)
    return data


def test_receive_clock_known_answer():
    clock = Plant(plant_data(receive_clock=receive_clock_data())).receive_clock()
    # 49 ps high at the pad, +2 ps of path at strobe 64, +0.4 ps of trim at code 34
    assert clock.quadrature_error_ps(34, 64, 49.0) == pytest.approx(1.4)
    # halfway between strobe 64 and 127
    assert clock.quadrature_error_ps(32, 96, 50.0) == pytest.approx(2.0 - 3.0 * 32 / 63)
    # -1 ps of pad and +2 of path need 5 steps down
    assert clock.best_code(64, 49.0) == 27


def test_duty_sensor_sign_swap_and_offset():
    from akapam.plant import DutySensor
    clock = Plant(plant_data(receive_clock=receive_clock_data())).receive_clock()
    sensor = DutySensor(clock)
    # I-to-Q long: I XOR Q averages higher, so the comparator reads 1 as wired and 0 swapped
    assert sensor.decide(40, 0, 50.0, swap=False) == 1
    assert sensor.decide(40, 0, 50.0, swap=True) == 0
    assert sensor.decide(20, 0, 50.0, swap=False) == 0
    assert sensor.decide(20, 0, 50.0, swap=True) == 1
    # 3.5 mV of offset is half a picosecond at 0.7 V: both orders read 1 within it
    offset = DutySensor(clock, offset_mv=3.5)
    near = clock.best_code(0, 50.0)
    assert offset.decide(near, 0, 50.0, swap=False) == 1
    assert offset.decide(near, 0, 50.0, swap=True) == 1
    assert offset.decide(near - 3, 0, 50.0, swap=False) == 0
    assert offset.decide(near + 3, 0, 50.0, swap=True) == 0


def test_clock_high_time_from_boundaries():
    from akapam.plant import clock_high_ps
    assert clock_high_ps([0.0, 52.0, 100.0, 148.0], FLAT) == pytest.approx(50.0)
    assert clock_high_ps([0.0, 52.0, 100.0, 154.0], [0.0, 1.0, 0.0, 1.0]) == pytest.approx(54.0)


@pytest.mark.parametrize("change", [
    {"trim_ps": [0.2 * (c - 32) for c in range(63)]},
    {"trim_ps": [0.2 * (c - 30) for c in range(64)]},
    {"trim_ps": [0.2 * (32 - c) for c in range(64)]},
    {"strobe_codes": [0, 64, 120]},
    {"path_ps": [1.0, 2.0]},
    {"sensor": {"offset_mv": 0.0}},
    {"sensor": {"offset_mv": 0.0, "noise_mv": -1.0}},
])
def test_receive_clock_rejects_bad_sections(change):
    with pytest.raises(ValueError):
        Plant(plant_data(receive_clock=receive_clock_data(**change))).receive_clock()


def test_plant_without_receive_clock_fails_when_asked():
    with pytest.raises(ValueError, match="receive_clock"):
        Plant(plant_data()).receive_clock()


# Slicers during calibration

TABLE = [0.6 * (code - 63.5) for code in range(128)]


def test_slicer_decides_on_offset_plus_trim():
    slicers = Slicers([3.0] + [0.0] * 11, TABLE, 0.0)
    # code 58 gives -3.3 mV, code 59 -2.7 mV: the toggle lies between them
    assert slicers.decide(0, 58) == 0
    assert slicers.decide(0, 59) == 1
    assert slicers.residual_mv(0, 59) == pytest.approx(0.3)
    # the same codes on a slicer with the opposite offset
    assert slicers.decide(1, 64) == 1
    assert slicers.decide(1, 63) == 0


def test_slicer_noise_is_seeded_and_of_its_size():
    one = Slicers([0.0] * 12, TABLE, 1.0, seed=3)
    two = Slicers([0.0] * 12, TABLE, 1.0, seed=3)
    first = [one.decide(0, 64) for _ in range(2000)]
    assert first == [two.decide(0, 64) for _ in range(2000)]
    # at +0.3 mV with 1 mV rms noise, about 62 % of the decisions are 1, against 100 % without noise
    assert 0.57 < np.mean(first) < 0.67


def test_slicer_step_takes_the_larger_neighbour_in_both_orders():
    table = list(TABLE)
    table[65:] = [value + 0.4 for value in table[65:]]
    slicers = Slicers([0.0] * 12, table, 0.0)
    assert slicers.step_mv(64) == pytest.approx(1.0)
    assert slicers.step_mv(65) == pytest.approx(1.0)
    assert slicers.step_mv(66) == pytest.approx(0.6)
    assert slicers.step_mv(0) == pytest.approx(0.6)
    assert slicers.step_mv(127) == pytest.approx(0.6)


def test_slicer_reach_is_minus_the_table_ends():
    low, high = Slicers([0.0] * 12, TABLE, 0.0).reach_mv()
    assert low == pytest.approx(-0.6 * 63.5)
    assert high == pytest.approx(0.6 * 63.5)


def test_slicer_section_rejects_bad_input():
    with pytest.raises(ValueError):
        Slicers([0.0] * 11, TABLE, 0.0)
    with pytest.raises(ValueError):
        Slicers([0.0] * 12, TABLE[:64], 0.0)
    with pytest.raises(ValueError, match="rise"):
        Slicers([0.0] * 12, TABLE[::-1], 0.0)
    with pytest.raises(ValueError):
        Slicers([0.0] * 12, TABLE, -0.1)
    with pytest.raises(ValueError):
        Slicers([0.0] * 11 + [float("nan")], TABLE, 0.0)
    slicers = Slicers([0.0] * 12, TABLE, 0.0)
    with pytest.raises(ValueError):
        slicers.decide(12, 0)
    with pytest.raises(ValueError):
        slicers.decide(0, 128)


def test_plant_slicer_section_is_optional_but_checked():
    with pytest.raises(ValueError, match="no slicers"):
        Plant(plant_data()).slicers()
    data = plant_data()
    data["slicers"] = {"offset_mv": [1.0] * 12, "trim_mv": TABLE, "noise_mv": 0.2}
    assert Plant(data).slicers().residual_mv(0, 64) == pytest.approx(1.3)
    data["slicers"] = {"offset_mv": [1.0] * 12, "trim_mv": TABLE}
    with pytest.raises(ValueError, match="noise_mv"):
        Plant(data)


def test_trim_search_lands_next_to_the_toggle_and_flags_both_ends():
    table = np.linspace(-20.0, 20.0, 128)
    step = table[1] - table[0]
    for offset in (7.3, -7.3, 0.05, -19.0):
        code, beyond = trim_search(lambda c, offset=offset: int(offset + table[c] > 0))
        assert not beyond
        # without noise the search keeps the highest code still deciding low
        assert offset + table[code] <= 0 < offset + table[code + 1]
        assert abs(offset + table[code]) < step
    assert trim_search(lambda c: int(30.0 + table[c] > 0)) == (0, True)
    assert trim_search(lambda c: int(-30.0 + table[c] > 0)) == (127, True)
    # noisy decisions: the end count keeps whichever of c and c+1 lies nearer the toggle
    rng = np.random.default_rng(3)
    code, beyond = trim_search(lambda c: int(4.0 + table[c] + 0.3 * rng.standard_normal() > 0))
    assert not beyond and abs(4.0 + table[code]) <= step / 2 + 0.3
