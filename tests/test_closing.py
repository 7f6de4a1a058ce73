import json

import numpy as np
import pytest

from akapam import closing, lane

PINS = [f"dq{p}" for p in range(8)] + ["ck"]


def result(skews=None, duties=None, pin_errors=0, cycles=62_500):
    skews = skews or {}
    duties = duties or {}
    residuals = {name: {"skew_ps": None if name == "ck" else skews.get(name, 0.5), "duty_pct": duties.get(name, 0.2)}
                 for name in PINS}
    codes = [[40 + p, 30, 31, 20] for p in range(8)] + [[50, 33, 29, 11]]
    return {"codes": codes, "trim": 2, "status": 1, "pin_errors": pin_errors, "cycles": cycles,
            "residuals": residuals}


PICKS = {"strobe": 70, "thresholds": [12, 32, 52], "deemphasis": 3, "aggressor_offset_ps": 21.5, "duty_trim": 29,
         "slicer_trim": [63, 64, 65] * 4}


# Logic figures

def test_correction_time_from_cycles_at_625_mhz():
    assert closing.logic_figures(result(cycles=62_500))["correction_us"] == pytest.approx(100.0)


@pytest.mark.parametrize("worst, other", [("dq5", "dq1"), ("dq1", "dq5")])
def test_worst_dq_skew_either_order(worst, other):
    figures = closing.logic_figures(result(skews={worst: -2.25, other: 1.5}))
    assert figures["skew_ps"] == pytest.approx(2.25)


@pytest.mark.parametrize("worst, other", [("ck", "dq7"), ("dq7", "ck")])
def test_worst_duty_includes_the_clock_lane_either_order(worst, other):
    figures = closing.logic_figures(result(duties={worst: 1.75, other: 0.9}))
    assert figures["duty_error_pct"] == pytest.approx(1.75)


@pytest.mark.parametrize("pin_errors, pins", [
    (0, []), (1 << 3, [3]), (1 << (9 + 8), [8]), ((1 << 18) | 1, [0]), ((1 << 2) | (1 << (9 + 6)), [2, 6]),
])
def test_pins_in_error_from_every_field(pin_errors, pins):
    assert closing.pins_with_errors(pin_errors) == pins
    assert closing.logic_figures(result(pin_errors=pin_errors))["status_errors"] == len(pins)


@pytest.mark.parametrize("pin_errors", [-1, 1 << 27, True, "0x8", None])
def test_garbled_pin_errors_raise(pin_errors):
    with pytest.raises(ValueError):
        closing.pins_with_errors(pin_errors)


@pytest.mark.parametrize("change", [
    lambda r: r.pop("cycles"), lambda r: r.update(cycles=0), lambda r: r["residuals"].pop("dq3"),
    lambda r: r["residuals"]["dq2"].update(skew_ps=None), lambda r: r["residuals"]["ck"].update(duty_pct="1"),
    lambda r: r["residuals"]["dq0"].update(duty_pct=float("nan")), lambda r: r.update(residuals=None),
])
def test_incomplete_logic_result_raises(change):
    broken = result()
    change(broken)
    with pytest.raises(ValueError):
        closing.logic_figures(broken)


# Codes file

def test_codes_file_takes_dq0_and_the_clock_lane(tmp_path):
    body = closing.lane_codes(result(), PICKS, "tt")
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(body))
    codes = lane.read_codes(path)
    assert codes.dq == (40, 30, 31, 20)
    assert codes.ck == (50, 33, 29, 11)
    assert (codes.trim, codes.strobe, codes.thresholds, codes.deemphasis) == (2, 70, (12, 32, 52), 3)
    assert codes.aggressor_offset == pytest.approx(21.5e-12)
    assert codes.duty_trim == 29
    assert codes.slicer_trim == (63, 64, 65) * 4


@pytest.mark.parametrize("change", [
    lambda r, p: p.pop("slicer_trim"), lambda r, p: p.update(slicer_trim=[64] * 11 + [128]),
    lambda r, p: r["codes"].pop(), lambda r, p: r["codes"][0].append(3), lambda r, p: r["codes"][8].__setitem__(0, 64),
    lambda r, p: r.update(trim=8), lambda r, p: r.pop("codes"), lambda r, p: p.pop("strobe"),
    lambda r, p: p.update(thresholds=[12, 32]), lambda r, p: p.update(aggressor_offset_ps=50.0),
    lambda r, p: p.update(aggressor_offset_ps="3"), lambda r, p: p.pop("duty_trim"),
    lambda r, p: p.update(duty_trim=64),
])
def test_bad_codes_or_picks_raise(change):
    logic, picks = result(), dict(PICKS)
    change(logic, picks)
    with pytest.raises(ValueError):
        closing.lane_codes(logic, picks, "tt")


# Agreement

def test_agreement_is_relative_to_the_transistors():
    assert closing.agreement_pct(30.0, 25.0) == pytest.approx(20.0)
    assert closing.agreement_pct(25.0, 30.0) == pytest.approx(100 * 5 / 30)
    assert closing.agreement_pct(20.0, 25.0) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor", [(1.0, 0.0), (1.0, -2.0), (float("nan"), 1.0), (None, 1.0),
                                               (1.0, "2")])
def test_agreement_without_a_figure_raises(model, transistor):
    with pytest.raises(ValueError):
        closing.agreement_pct(model, transistor)


# Neighbour streams

def test_neighbour_streams_skip_the_symbols_already_sent():
    program = lane.lane_program()
    reference, phase = lane.FIRST_LAUNCH + 12 * lane.UI + 7e-12, 10e-12
    streams = closing.aggressor_streams(program, reference, phase)
    full = lane.prbs7_symbols(16 * len(program.words) + 64, seed=0x35)
    assert list(streams[0][:40]) == list(full[12:52])
    assert list(streams[1][:5]) == list(lane.prbs7_symbols(20, seed=0x4A)[12:17])


def test_neighbour_streams_before_the_launch_raise():
    with pytest.raises(ValueError):
        closing.aggressor_streams(lane.lane_program(), lane.FIRST_LAUNCH - 2 * lane.UI, 0.0)


def test_model_frame_instants_add_the_mean_transmit_crossing():
    offsets = {(rising, k): (1e-12 if rising else 3e-12) + k * 1e-12 for rising in (True, False) for k in range(4)}
    shifts = np.array([2e-12, 0.0, -1e-12, -1e-12])
    # mean crossing 2 + 1.5 ps, shifts 0 on average
    instants = closing.model_frame_instants([10e-12, 60e-12, 110e-12, 198e-12], offsets, shifts)
    assert instants == pytest.approx(np.array([13.5, 63.5, 113.5, 1.5]) * 1e-12)
    del offsets[(False, 2)]
    with pytest.raises(ValueError):
        closing.model_frame_instants([10e-12, 60e-12, 110e-12, 160e-12], offsets, shifts)
    with pytest.raises(ValueError):
        closing.model_frame_instants([10e-12, 60e-12, 110e-12], {}, shifts)
