import numpy as np
import pytest

from akapam.slicer import (SweepDecision, aperture_figures, decision_errors, decisions, flip_offset,
                           nearest_tap, nearest_zero, peak_deviation, sweep_decisions, switched_capacitance,
                           tap_voltage, trim_figures, trim_trips, trip_point)
from akapam import slicer as slicer_module
from akapam.waves import crossings
from script_loader import load_script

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
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx([25e-12], abs=0.05e-12)
    assert crossings(t, v, VDD / 2, "fall") == pytest.approx([70e-12], abs=0.05e-12)


def test_crossings_rejects_bad_input():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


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
    with pytest.raises(ValueError):
        peak_deviation(t, v[:-1], 0.5, [(0, 50e-12)])


def test_ladder_taps():
    assert [nearest_tap(level, VDD) for level in (0.39, 0.52, 0.64)] == [7, 31, 53]
    assert nearest_tap(0.39, 0.735) == 4
    assert tap_voltage(7, VDD) == pytest.approx(0.388281, abs=1e-6)
    assert tap_voltage(0, 0.665) == pytest.approx(0.3325)
    assert tap_voltage(63, VDD) == pytest.approx(0.7 * 127 / 128)
    for level in (0.39, 0.52, 0.64):
        assert abs(tap_voltage(nearest_tap(level, VDD), VDD) - level) <= VDD / 256
    for bad in (0.3, 0.71, float("nan"), "half", None):
        with pytest.raises(ValueError):
            nearest_tap(bad, VDD)
    for bad in (-1, 64, 7.0, True, None):
        with pytest.raises(ValueError):
            tap_voltage(bad, VDD)
    with pytest.raises(ValueError):
        tap_voltage(7, 0.0)


def test_decision_errors():
    result = [(1e-10, 1, 30e-12), (3e-10, -1, 31e-12), (5e-10, 1, 29e-12), (7e-10, 0, np.inf)]
    assert decision_errors(result, [1, -1, 1, 1]) == 1
    assert decision_errors(result, [1, 1, -1, -1]) == 3
    assert decision_errors(result[:3], [1, -1, 1]) == 0
    with pytest.raises(ValueError):
        decision_errors(result, [1, -1, 1])
    with pytest.raises(ValueError):
        decision_errors(result, [1, -1, 0, 1])


def test_switched_capacitance():
    t = np.arange(0, 400e-12, STEP)

    def pulse(centre, peak):
        return peak * np.clip(1 - np.abs(t - centre) / 6e-12, 0.0, 1.0)

    # Triangles of 0.35 mA peak and 12 ps base carry 2.1 fC: 3 fF at 0.7 V. The second edge
    # carries 0.5 fF more, and each falling edge returns its charge.
    current = (pulse(100e-12, 0.35e-3) - pulse(200e-12, 0.35e-3)
               + pulse(300e-12, 0.35e-3 * 3.5 / 3) - pulse(390e-12, 0.35e-3))
    assert switched_capacitance(t, current, VDD, [(80e-12, 120e-12)]) == pytest.approx(3e-15, rel=1e-3)
    windows = [(80e-12, 120e-12), (280e-12, 320e-12)]
    assert switched_capacitance(t, current, VDD, windows) == pytest.approx(3.5e-15, rel=1e-3)
    assert switched_capacitance(t, current, VDD, [(180e-12, 220e-12)]) == pytest.approx(-3e-15, rel=1e-3)
    with pytest.raises(ValueError):
        switched_capacitance(t, current, VDD, [(500e-12, 600e-12)])
    with pytest.raises(ValueError):
        switched_capacitance(t, current, VDD, [])
    with pytest.raises(ValueError):
        switched_capacitance(t, current, 0.0, windows)
    with pytest.raises(ValueError):
        switched_capacitance(t, current[:-1], VDD, windows)
    garbled = current.copy()
    garbled[1000] = np.nan
    with pytest.raises(ValueError):
        switched_capacitance(t, garbled, VDD, windows)


def load_bench():
    return load_script("benches/slicer.py", "slicer_bench")


def test_ladder_nodes_reads_the_ladder_and_nothing_else():
    bench = load_bench()
    log = "\n".join([
        "xladder.codeb_h0 = 2.014433e-07",
        "xladder.xselect_h.xlow.out = 6.398437e-01",
        "n.xladder.ninv_h0_n#di = 4.895563e-14",
        "xslicer_h_eval.tail = 3.1e-01",
        "vref_h = 6.398437e-01",
    ])
    assert bench.ladder_nodes(log) == {"xladder.codeb_h0": 2.014433e-07,
                                       "xladder.xselect_h.xlow.out": 0.6398437}


@pytest.mark.parametrize("log", ["", "vref_h = 0.64\n", "xladder.out = \n"])
def test_ladder_nodes_without_ladder_lines_fails(log):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.ladder_nodes(log)


# Aperture sweep


APERTURE = 4.2e-12
SLICER_OFFSET = 0.8e-3
THRESHOLD = 0.45
SWING = 20e-3
TAU = 2.5e-12


def sweep_pad(offsets, first=200e-12, ui=50e-12, edge=12e-12):
    """A pad toggling about THRESHOLD once a UI, crossing it offsets[k] after clock k."""
    t = np.arange(0, first + (len(offsets) + 2) * ui, STEP)
    clocks = first + ui * np.arange(len(offsets))
    crossings_at = clocks + np.asarray(offsets)
    width = edge / (2 * np.arctanh(0.8))
    v = np.full(t.size, THRESHOLD - SWING)
    for k, at in enumerate(crossings_at):
        v += 2 * SWING * (1 if k % 2 == 0 else -1) * 0.5 * (1 + np.tanh((t - at) / width))
    return t, v, clocks


def sweep_record(aperture=APERTURE, offset=SLICER_OFFSET, flip_signs=False):
    """Decisions of an ideal slicer that reads the pad at clock + aperture and trips at THRESHOLD + offset,
    resolving in t0 - TAU ln(overdrive)."""
    offsets = -8e-12 + 0.5e-12 * np.arange(48)
    t, v, clocks = sweep_pad(offsets)
    found = []
    for k, clock in enumerate(clocks):
        overdrive = np.interp(clock + aperture, t, v) - THRESHOLD - offset
        sign = 1 if overdrive > 0 else -1
        delay = 20e-12 - TAU * np.log(abs(overdrive) / 0.1)
        found.append(SweepDecision(clock, offsets[k], 1 if k % 2 == 0 else -1, -sign if flip_signs else sign, delay))
    return t, v, found


def test_flip_offset_midway_and_refined():
    offsets = np.arange(-4, 5) * 1e-12
    new = offsets < 1.3e-12
    flip, half, wrong = flip_offset(offsets, new)
    assert flip == pytest.approx(1.5e-12) and half == pytest.approx(0.5e-12) and wrong == 0
    delays = 20e-12 - TAU * np.log(np.abs(offsets - 1.3e-12) / 1e-12)
    flip, _, _ = flip_offset(offsets, new, delays)
    assert flip == pytest.approx(1.3e-12, abs=0.02e-12)


def test_flip_offset_needs_both_sides():
    offsets = np.arange(-4, 5) * 1e-12
    with pytest.raises(ValueError, match="bracket"):
        flip_offset(offsets, offsets < 3.5e-12)
    with pytest.raises(ValueError, match="bracket"):
        flip_offset(offsets, offsets > 0)
    with pytest.raises(ValueError):
        flip_offset(offsets[:3], [True, True, False])


def test_aperture_figures_find_aperture_and_offset():
    t, v, found = sweep_record()
    figures = aperture_figures(t, v, THRESHOLD, found, 80e-12)
    assert figures["aperture"] == pytest.approx(APERTURE, abs=0.1e-12)
    assert figures["offset"] == pytest.approx(SLICER_OFFSET, abs=0.3e-3)
    assert figures["wrong"] == 0 and figures["slow"] == 0
    # half a 1 ps step either side of the flip on a pad of about 3 mV/ps
    assert 0.5e-3 < figures["resolution"] < 3e-3


def test_aperture_figures_keep_the_offset_sign_and_the_aperture_apart():
    t, v, found = sweep_record(aperture=1.0e-12, offset=-SLICER_OFFSET)
    figures = aperture_figures(t, v, THRESHOLD, found, 80e-12)
    assert figures["aperture"] == pytest.approx(1.0e-12, abs=0.1e-12)
    assert figures["offset"] == pytest.approx(-SLICER_OFFSET, abs=0.3e-3)


def test_aperture_figures_reject_swapped_outputs():
    t, v, found = sweep_record(flip_signs=True)
    with pytest.raises(ValueError, match="bracket"):
        aperture_figures(t, v, THRESHOLD, found, 80e-12)


def test_aperture_figures_flag_slow_decisions():
    t, v, found = sweep_record()
    figures = aperture_figures(t, v, THRESHOLD, found, 30e-12)
    assert figures["slow"] > 0 and figures["resolution"] > 1e-3


def test_sweep_decisions_pair_clock_and_pad():
    offsets = np.array([-3e-12, 2e-12, 6e-12, -1e-12])
    t, v, clocks = sweep_pad(offsets)
    clk = np.zeros(t.size)
    outp = np.zeros(t.size)
    outn = np.zeros(t.size)
    for k, clock in enumerate(clocks):
        clk = np.maximum(clk, ramp(t, clock - 6e-12, 12e-12) - ramp(t, clock + 19e-12, 12e-12))
        winner = outp if k % 2 == 0 else outn
        winner[:] = np.maximum(winner, ramp(t, clock + 30e-12, 5e-12) - ramp(t, clock + 40e-12, 5e-12))
    found = sweep_decisions(t, clk, outp, outn, v, THRESHOLD, VDD, 25e-12 + 20e-12)
    assert [d.offset for d in found] == pytest.approx(offsets, abs=0.1e-12)
    assert [d.direction for d in found] == [1, -1, 1, -1]
    assert [d.sign for d in found] == [1, -1, 1, -1]
    assert [d.delay for d in found] == pytest.approx([32.5e-12] * 4, abs=0.1e-12)
    with pytest.raises(ValueError):
        sweep_decisions(t, clk, outp, outn, np.zeros(t.size), THRESHOLD, VDD, 45e-12)


def test_trip_point_and_its_step():
    references = 0.378 + 0.1e-3 * np.arange(40)
    decisions = references < 0.3802
    level, step = trip_point(references, decisions)
    assert level == pytest.approx(0.38015, abs=1e-6) and step == pytest.approx(0.1e-3)
    with pytest.raises(ValueError):
        trip_point(references, ~decisions)
    twice = decisions.copy()
    twice[30] = True
    with pytest.raises(ValueError):
        trip_point(references, twice)


def trim_log(trips):
    return "\n".join(f"trim_code {code} trip {trip:.6e}" for code, trip in enumerate(trips))


def test_trim_trips_reads_every_code_in_order():
    trips = 0.02 - 0.0003 * np.arange(128)
    lines = trim_log(trips).splitlines()
    log = "\n".join(["Note: some banner"] + lines[::-1] + ["Total analysis time = 3"])
    assert trim_trips(log) == pytest.approx(trips)


def test_trim_trips_reads_a_chosen_set_of_codes():
    log = "trim_code 127 trip -1.9e-02\ntrim_code 0 trip 2.1e-02\ntrim_code 64 trip -4e-04"
    assert trim_trips(log, [0, 64, 127]) == pytest.approx([0.021, -0.0004, -0.019])
    with pytest.raises(ValueError, match="not asked for"):
        trim_trips(log, [0, 127])
    with pytest.raises(ValueError, match="no trip"):
        trim_trips(log, [0, 1, 64, 127])


def test_trim_trips_rejects_missing_repeated_or_garbled_lines():
    trips = 0.02 - 0.0003 * np.arange(128)
    lines = trim_log(trips).splitlines()
    with pytest.raises(ValueError, match="no trip"):
        trim_trips("\n".join(lines[:-1]))
    with pytest.raises(ValueError, match="repeated"):
        trim_trips("\n".join(lines + lines[:1]))
    with pytest.raises(ValueError, match="unreadable"):
        trim_trips("\n".join(lines[:10] + ["trim_code 10 trip nan"] + lines[11:]))
    with pytest.raises(ValueError, match="unreadable"):
        trim_trips("\n".join(lines[:10] + ["trim_code 10 trip"] + lines[11:]))
    with pytest.raises(ValueError, match="no trip"):
        trim_trips("")


def test_trim_figures_linear_table():
    trips = 0.0189 - 0.0006 * np.arange(64)
    figures = trim_figures(trips)
    assert figures["reach_low"] == pytest.approx(0.0189)
    assert figures["reach_high"] == pytest.approx(0.0006 * 63 - 0.0189)
    assert figures["step_min"] == pytest.approx(0.0006)
    assert figures["step_max"] == pytest.approx(0.0006)
    assert figures["monotonic"]


def test_trim_figures_finds_the_carry_step_and_a_reversal():
    trips = 0.0189 - 0.0006 * np.arange(64)
    trips[32:] -= 0.0005
    figures = trim_figures(trips)
    assert figures["step_max"] == pytest.approx(0.0011)
    assert figures["worst_step_code"] == 31
    assert figures["monotonic"]
    trips[32:] += 0.0012
    figures = trim_figures(trips)
    assert figures["step_min"] == pytest.approx(-0.0001)
    assert not figures["monotonic"]
    assert figures["step_max"] == pytest.approx(0.0006)


def test_trim_figures_reach_sides_are_not_swapped():
    # an offset of +5 mV at the middle: the table reaches less far on the low side
    trips = 0.0239 - 0.0006 * np.arange(64)
    figures = trim_figures(trips)
    assert figures["reach_low"] == pytest.approx(0.0239)
    assert figures["reach_high"] == pytest.approx(0.0006 * 63 - 0.0239)
    assert figures["reach_low"] > figures["reach_high"]


def test_trim_figures_rejects_garbage():
    with pytest.raises(ValueError):
        trim_figures([0.01])
    with pytest.raises(ValueError):
        trim_figures([0.01, float("nan")])


def test_nearest_zero_picks_smallest_magnitude_either_side():
    assert nearest_zero([0.002, 0.0004, -0.0003, -0.001]) == (2, pytest.approx(-0.0003))
    assert nearest_zero([0.002, 0.0002, -0.0005, -0.001]) == (1, pytest.approx(0.0002))
    with pytest.raises(ValueError):
        nearest_zero([])


def test_aperture_deck_sweeps_each_pad_across_its_clocks(monkeypatch):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    thresholds = {"l": 0.39, "m": 0.52, "h": 0.64}
    text, vectors = bench.aperture_deck({"l": 7, "m": 31, "h": 53}, thresholds, VDD)
    slicers = [line.split() for line in text.splitlines() if line.startswith("Xslicer_")]
    assert len(slicers) == 12
    # every slicer at the mid code, 1000000
    assert all(words[4:11] == ["vdd"] + ["0"] * 6 for words in slicers)
    assert {words[1] for words in slicers} == {"pad_l", "pad_m", "pad_h"}
    for name, level in thresholds.items():
        source = next(line for line in text.splitlines() if line.startswith(f"Vpad_{name} "))
        values = [float(v) for v in source[source.index("(") + 1:source.rindex(")")].split()]
        times, volts = np.array(values[0::2]), np.array(values[1::2])
        middles = (times[1::2] + times[2::2]) / 2
        assert np.allclose(np.abs(volts - level), slicer_module.SWEEP_SWING)
        assert middles.size == slicer_module.SWEEP_WARMUP + slicer_module.SWEEP_DECISIONS
        # after the warm-up each crossing moves 0.5 ps further past a clock's mid crossing
        late = middles[slicer_module.SWEEP_WARMUP:] - bench.FIRST_EDGE - bench.EDGE / 2
        offsets = late - bench.UI * np.arange(slicer_module.SWEEP_WARMUP, middles.size)
        assert offsets[0] == pytest.approx(slicer_module.SWEEP_FIRST, abs=1e-15)
        assert np.diff(offsets) == pytest.approx(slicer_module.SWEEP_STEP, abs=1e-15)
    assert "v(free_h)" in vectors and "v(vref_l)" in vectors
