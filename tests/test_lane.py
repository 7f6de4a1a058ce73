import json
import re

import numpy as np
import pytest

from akapam import correction, lane
from akapam.lane import Codes, pattern, prbs7_symbols
from akapam.waves import crossings

PS = 1e-12
VDD = 0.7
UI = 50 * PS
RAMP = 12 * PS / 0.8
STEP = 0.25 * PS
LEVELS = VDD * (3 + np.arange(4)) / 6

# Pad grid of the synthetic runs
GRID_START = lane.FIRST_LAUNCH + 17 * PS
LATENCY = 7

# Word clock edge and port delays of the stimulus tests
WORD_EDGE = 1104 * PS
WORD_DELAYS = np.linspace(180, 230, 32) * PS

# Boundary moves by program symbol modulo 4
MOVES = np.array([1.0, -2.0, 3.0, -1.5]) * PS


def pad_wave(symbols, first, advance=0, tail=30, moves=(0, 0, 0, 0)):
    """Pad voltage with advance idle symbols from first, then symbols, then tail idle symbols.

    The boundary into symbols[k] moves by moves[k % 4]; edges are linear, 12 ps from 10 to 90 %.
    """
    stream = np.concatenate([np.zeros(advance, int), np.asarray(symbols, int), np.zeros(tail, int)])
    levels = LEVELS[stream]
    times, values = [0.0], [levels[0]]
    for k in range(1, stream.size):
        if levels[k] != levels[k - 1]:
            boundary = first + k * UI + moves[(k - advance) % 4]
            times += [boundary - RAMP / 2, boundary + RAMP / 2]
            values += [levels[k - 1], levels[k]]
    t = np.arange(0, first + stream.size * UI + 0.3e-9, STEP)
    return t, np.interp(t, times, values)


def program_wave(program, moves=(0, 0, 0, 0)):
    return pad_wave(program.symbols(), GRID_START, advance=LATENCY, moves=moves)


def grid():
    return (GRID_START, LATENCY, 0, 128)


def timing_of(program):
    return lane.lane_timing(program, WORD_EDGE, WORD_DELAYS)


def short_program(prbs=32):
    program = lane.Program()
    program.add("p1100", pattern("1100", 1))
    program.add("p0110", pattern("0110", 1))
    program.add("prbs", prbs7_symbols(prbs, seed=0x5B))
    program.deemphasis_from = program.sections["prbs"][0]
    return program


# Pad symbols


@pytest.mark.parametrize("phase", [3 * PS, 17 * PS, 46 * PS])
def test_pad_symbols_follow_the_pad_grid(phase):
    sent = prbs7_symbols(100, seed=0x2D)
    t, v = pad_wave(sent, phase)
    start, stop = 1.0e-9, 3.0e-9
    instants, symbols = lane.pad_symbols(t, v, VDD, start, stop)

    # Steps 0-2 and 1-3 cross 0.75 VDD a quarter ramp off the boundary, which pulls this
    # pattern's grid about 1 ps early
    first = int(np.ceil((start - phase) / UI))
    expected = phase + (first + 0.5 + np.arange(50)) * UI
    expected = expected[expected < stop - UI]
    assert instants == pytest.approx(expected, abs=1.5 * PS)
    assert np.array_equal(symbols, sent[first:first + instants.size])


# Transmit grid and latency


def test_tx_grid_finds_the_latency_without_errors():
    program = short_program()
    t, v = program_wave(program)
    start, latency, misread, checked = lane.tx_grid(t, v, VDD, program)
    assert latency == LATENCY
    assert misread == 0
    assert checked == program.deemphasis_from
    assert start == pytest.approx(GRID_START, abs=1 * PS)


def misread_with_one_symbol_changed(position):
    program = short_program()
    symbols = program.symbols()
    symbols[position] = (symbols[position] + 1) % 4
    t, v = pad_wave(symbols, GRID_START, advance=LATENCY)
    _, latency, misread, _ = lane.tx_grid(t, v, VDD, program)
    assert latency == LATENCY
    return misread


def test_tx_grid_counts_a_wrong_symbol_before_the_deemphasis_write():
    assert misread_with_one_symbol_changed(20) == 1


def test_tx_grid_leaves_deemphasised_symbols_alone():
    # A level moved by de-emphasis after the write is no misread
    assert misread_with_one_symbol_changed(40) == 0


# Section windows


def test_section_window_known_times():
    program = short_program()
    assert program.sections == {"p1100": (0, 16), "p0110": (16, 32), "prbs": (32, 64)}
    start, stop = lane.section_window(program, (1.0e-9, 7, 0, 128), "prbs")
    assert start == pytest.approx(3.125e-9, abs=1e-15)
    assert stop == pytest.approx(4.425e-9, abs=1e-15)
    start, stop = lane.section_window(program, (1.0e-9, 7, 0, 128), "p1100", skip=0)
    assert start == pytest.approx(1.325e-9, abs=1e-15)
    assert stop == pytest.approx(2.025e-9, abs=1e-15)


# Pad boundaries


def test_dq_boundaries_return_each_moved_boundary():
    program = short_program()
    t, v = program_wave(program, MOVES)
    found = np.array(lane.dq_boundaries(t, v, VDD, program, grid()))
    nominal = np.array([25, 75, 125, 175]) * PS
    assert found == pytest.approx(nominal + MOVES, abs=0.3 * PS)
    errors = correction.boundary_errors(list(found), UI)
    assert errors == pytest.approx(MOVES - MOVES[0], abs=0.3 * PS)


def test_dq_boundaries_without_edges_fail():
    program = short_program()
    t, v = program_wave(program)

    # Windows land in the idle tail after the program
    idle = (GRID_START, LATENCY + 64, 0, 128)
    with pytest.raises(ValueError):
        lane.dq_boundaries(t, v, VDD, program, idle)


def test_ck_boundaries_return_each_moved_boundary():
    program = short_program()
    clock = pattern("1010", program.symbols().size // 16)
    t, v = pad_wave(clock, GRID_START, advance=LATENCY, moves=MOVES)
    window = lane.section_window(program, grid(), "prbs")
    found = np.array(lane.ck_boundaries(t, v, VDD, window))
    nominal = np.array([25, 75, 125, 175]) * PS
    assert found == pytest.approx(nominal + MOVES, abs=0.3 * PS)


@pytest.mark.parametrize("moves, halves", [((0.0, 0.0, 1.4, 1.4), (50.0, 51.4, 50.0, 48.6)),
                                           ((0.0, 0.0, -1.4, -1.4), (50.0, 48.6, 50.0, 51.4))])
def test_lane_duty_takes_the_clock_lane_worst_half_period(moves, halves):
    # periods of 101.4 and 98.6 ps alternate, with both high times 50 ps
    t, waves, program = lane_record(clock_moves=np.array(moves) * PS)
    grid = lane.tx_grid(t, waves["txpad"], VDD, program)
    notes = []
    part = lane.measure_deck(t, waves, VDD, program, grid, NO_APERTURE, notes)
    assert part["clock_half_periods"] == pytest.approx(np.array(halves) * PS, abs=0.05 * PS)
    figures, _, _ = lane.combine_decks([part], NO_APERTURE, RESOLUTION)
    assert figures["duty_error_pct"] == pytest.approx(1.4, abs=0.05)


def test_a_clock_lane_window_under_four_words_is_not_measured():
    t, waves, program = lane_record(program=short_program(64))
    grid = lane.tx_grid(t, waves["txpad"], VDD, program)
    figures, notes, _ = lane.measure_lane(t, waves, VDD, program, grid, NO_APERTURE, RESOLUTION)
    assert any(note.startswith("clock lane duty not measured: the window holds 14 whole periods") for note in notes)
    assert "duty_error_pct" not in figures and "skew_ps" not in figures


def test_ck_boundaries_without_edges_fail():
    program = short_program()
    clock = pattern("1010", program.symbols().size // 16)
    t, v = pad_wave(clock, GRID_START, advance=LATENCY)
    with pytest.raises(ValueError):
        lane.ck_boundaries(t, v, VDD, (0.2e-9, 1.0e-9))


# Code correction


def test_corrected_codes_move_by_minus_error_over_step():
    # 1 ps a code
    table = correction.DelayTable([0, 63], [20 * PS, 83 * PS])
    boundaries = np.array([26, 73, 128, 174]) * PS
    errors = correction.boundary_errors(list(boundaries), UI)
    assert errors == pytest.approx(np.array([0, -3, 2, -2]) * PS, abs=1e-15)
    codes, fits = correction.corrected_codes([32, 32, 32, 32], errors, table)
    assert fits
    assert np.array(codes) - codes[0] == pytest.approx([0, 3, -2, 2])
    assert codes == [31, 34, 29, 33]


# Codes file


CODES = {"dq": [49, 31, 31, 13], "ck": [50, 30, 32, 12], "trim": 2, "strobe": 68, "thresholds": [11, 32, 53],
         "deemphasis": 2, "aggressor_offset_ps": 12.5, "duty_trim": 27,
         "slicer_trim": [64, 63, 65, 64, 62, 66, 64, 64, 61, 67, 64, 0]}


def write(tmp_path, body):
    path = tmp_path / "codes.json"
    path.write_text(body if isinstance(body, str) else json.dumps(body))
    return path


def test_codes_file_gives_every_setting(tmp_path):
    codes = lane.read_codes(write(tmp_path, {"about": "test", **CODES}))
    assert codes.dq == (49, 31, 31, 13)
    assert codes.ck == (50, 30, 32, 12)
    assert (codes.trim, codes.strobe, codes.thresholds, codes.deemphasis) == (2, 68, (11, 32, 53), 2)
    assert codes.duty_trim == 27
    assert codes.aggressor_offset == pytest.approx(12.5 * PS)
    assert codes.slicer_trim == (64, 63, 65, 64, 62, 66, 64, 64, 61, 67, 64, 0)


@pytest.mark.parametrize("change", [
    {"slicer_trim": [64] * 11}, {"slicer_trim": [64] * 11 + [128]}, {"slicer_trim": [64] * 11 + [-1]},
    {"dq": [49, 31, 31]}, {"ck": [64, 31, 31, 13]}, {"trim": 8}, {"strobe": -1}, {"thresholds": [11, 32, 64]},
    {"deemphasis": True}, {"strobe": 68.0}, {"aggressor_offset_ps": 50.0}, {"aggressor_offset_ps": "0"},
    {"extra": 1}, {"duty_trim": 64}, {"duty_trim": -1}, {"duty_trim": 27.0},
])
def test_codes_file_with_a_bad_value_fails(tmp_path, change):
    with pytest.raises(ValueError):
        lane.read_codes(write(tmp_path, {**CODES, **change}))


def test_codes_file_missing_a_key_fails(tmp_path):
    body = dict(CODES)
    del body["strobe"]
    with pytest.raises(ValueError, match="strobe"):
        lane.read_codes(write(tmp_path, body))


@pytest.mark.parametrize("text", ["", "{\"dq\": [49, 31", "[1, 2]"])
def test_garbled_codes_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        lane.read_codes(write(tmp_path, text))


def test_absent_codes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no codes file"):
        lane.read_codes(tmp_path / "absent.json")


# Stimulus


def stimulus_for(duty=0.54, skew=8 * PS, codes=None):
    program = short_program()
    timing = timing_of(program)
    codes = codes or Codes(dq=(49, 31, 31, 13), ck=(50, 30, 32, 12), trim=2, strobe=68, deemphasis=5,
                           aggressor_offset=10 * PS)
    return lane.stimulus(VDD, codes, program, timing, duty, skew), timing


def source(text, name):
    match = re.search(rf"^V{name} \S+ 0 (.*)$", text, re.MULTILINE)
    assert match, f"no source V{name}"
    return match.group(1)


def b_line(text, name):
    match = re.search(rf"^B{name} .*$", text, re.MULTILINE)
    assert match, f"no source B{name}"
    return match.group(0)


def mid_rise(line):
    """First rising mid-level crossing of a bench clock's B source after 50 ps."""
    t = np.arange(50 * PS, 450 * PS, 0.02 * PS)
    v = evaluate_b_source(line, t)
    return crossings(t, v, VDD / 2, "rise")[0]


@pytest.mark.parametrize("duty, skew", [(0.54, 8 * PS), (0.46, -6 * PS)])
def test_bench_clocks_rise_where_duty_and_skew_put_them(duty, skew):
    text, _ = stimulus_for(duty, skew)
    start = lane.CLOCK_START
    expected = {"clk_i": start, "clk_ib": start + duty * 200 * PS, "clk_q": start + 50 * PS + skew,
                "clk_qb": start + 50 * PS + skew + duty * 200 * PS}
    for name, rise in expected.items():
        # the sources run from time zero, so a rise is placed modulo the 200 ps period
        error = (mid_rise(b_line(text, name)) - rise + 100 * PS) % (200 * PS) - 100 * PS
        assert abs(error) < 0.01 * PS, name


def test_registers_carry_their_codes():
    text, _ = stimulus_for()
    high = {name for name in re.findall(r"^V(\S+) \S+ 0 PWL\(0 0 5e-11 0\.7\)$", text, re.MULTILINE)}

    # 49 is 110001 and 12 is 001100
    assert {"dqc0_5", "dqc0_4", "dqc0_0"} <= high and not {"dqc0_3", "dqc0_2", "dqc0_1"} & high
    assert {"ckc3_3", "ckc3_2"} <= high and not {"ckc3_5", "ckc3_4", "ckc3_1", "ckc3_0"} & high
    assert "trim1" in high and not {"trim2", "trim0"} & high

    # strobe 68 is 1000100; thresholds 11, 32, 53 on tl, tm, th
    assert {"strobe6", "strobe2"} <= high and not {"strobe5", "strobe0"} & high
    assert {"tl3", "tl1", "tl0", "tm5", "th5", "th4", "th2", "th0"} <= high and "tl2" not in high

    # clock pattern 1010 puts slot 0 high
    assert {"ckp0", "ckp2"} <= high and not {"ckp1", "ckp3"} & high
    assert "term_en" in high


def test_slicer_trims_sit_at_their_codes_and_calibration_is_off():
    trims = (64,) * 11 + (5,)
    text, _ = stimulus_for(codes=Codes(slicer_trim=trims))
    high = {name for name in re.findall(r"^V(\S+) \S+ 0 PWL\(0 0 5e-11 0\.7\)$", text, re.MULTILINE)}
    low = {name for name in re.findall(r"^V(\S+) \S+ 0 0$", text, re.MULTILINE)}

    # slicer 0l at 64 (1000000), the last slicer 3h at 5 (0000101)
    assert "st0l6" in high and {f"st0l{bit}" for bit in range(6)} <= low
    assert {"st3h2", "st3h0"} <= high and {"st3h6", "st3h5", "st3h4", "st3h3", "st3h1"} <= low
    assert {"cal_l", "cal_m", "cal_h"} <= low


def test_slicer_trims_are_checked():
    with pytest.raises(ValueError, match="slicer trims"):
        Codes(slicer_trim=(64,) * 11).check()
    with pytest.raises(ValueError, match="slicer trims"):
        Codes(slicer_trim=(64,) * 11 + (128,)).check()


def test_deemphasis_is_written_after_the_pad_clocks():
    text, timing = stimulus_for()
    for bit, level in ((0, VDD), (1, 0.0), (2, VDD)):
        values = [float(x) for x in source(text, f"de{bit}").strip("PWL()").split()]
        assert values[:4] == pytest.approx([0, 0, timing.deemphasis_write, 0])
        assert values[-1] == pytest.approx(level)


def test_aggressors_start_at_their_offset():
    text, timing = stimulus_for()
    lines = re.findall(r"^Bagg_a_\d+ .*$", text, re.MULTILINE)
    first = float(re.search(r"tanh\(\(time-\(([-+0-9.e]+)\)\)", lines[0]).group(1))
    assert first == pytest.approx(timing.first_launch + 10 * PS + UI)


def test_stimulus_ends_with_the_stop_time():
    text, timing = stimulus_for()
    assert text.rstrip().splitlines()[-1] == f".tran 1p {timing.stop:.6g} 0 2e-12 uic"
    assert ".ic v(xrx.vrefm)=0.525" in text


def test_stimulus_refuses_bad_settings():
    with pytest.raises(ValueError):
        stimulus_for(duty=0.9)
    with pytest.raises(ValueError):
        stimulus_for(codes=Codes(strobe=200))


def test_lane_program_compares_over_400_bits():
    program = lane.lane_program()
    first, last = program.sections["prbs"]
    assert last - first >= 200
    assert program.deemphasis_from == first
    assert list(program.sections) == ["p1100", "p0110", "prbs"]
    timing = timing_of(program)
    assert timing.stop > timing.first_launch + (last + 12) * UI


# Sampling clocks


def clocks(phases, count=20):
    t = np.arange(0, count * 200 * PS, 0.5 * PS)
    waves = []
    for phase in phases:
        position = (t - phase) % (200 * PS)
        waves.append(np.where(position < 100 * PS, VDD, 0.0))
    return t, waves


def test_sampling_spacing_known_phases():
    t, waves = clocks(np.array([10, 57.2, 109.3, 155.2]) * PS)
    gaps = lane.sampling_spacing(t, waves, VDD, 1e-9, 3e-9)
    assert gaps == pytest.approx(np.array([47.2, 52.1, 45.9, 54.8]) * PS, abs=0.3 * PS)


def test_sampling_spacing_out_of_order_fails():
    t, waves = clocks(np.array([10, 109.3, 57.2, 155.2]) * PS)
    with pytest.raises(ValueError, match="order"):
        lane.sampling_spacing(t, waves, VDD, 1e-9, 3e-9)


def test_sampling_spacing_with_a_dead_clock_fails():
    t, waves = clocks(np.array([10, 57.2, 109.3, 155.2]) * PS)
    waves[2] = np.zeros_like(t)
    with pytest.raises(ValueError, match="clock 2"):
        lane.sampling_spacing(t, waves, VDD, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        lane.sampling_spacing(t, waves[:3], VDD, 1e-9, 3e-9)


# Whole lane record


CHANNEL = 170 * PS
NO_APERTURE = (0.0, 0.0, 0.0)
RESOLUTION = 1e-3
CURRENTS = {"vdd_tx": 1e-3, "vdd_rx": 2e-3, "vdd_tq": 3e-3, "vdd_txck": 8e-3, "vdd_rxck": 16e-3, "vdd_tc": 24e-3}


def lane_record(moves=(0, 0, 0, 0), program=None, shift=0.0, clock_moves=(0, 0, 0, 0), scale=1.0, delay=0.0):
    """A lossless lane: the receive pad is the transmit pad 170 ps later (`delay` more, `shift` volts up), and
    every phase's slicers decide at its symbol centres with thresholds midway between the levels.
    The supplies draw `scale` times CURRENTS."""
    program = program or short_program(96)
    t, tx = program_wave(program, moves)
    rx = np.interp(t - CHANNEL - delay, t, tx) + shift
    words = program.symbols().size // 16
    clock = pad_wave(pattern("1010", words), GRID_START, advance=LATENCY, moves=clock_moves)
    waves = {"txpad": tx, "rxpad": rx, "txckpad": np.interp(t, *clock)}
    thresholds = (LEVELS[1:] + LEVELS[:-1]) / 2
    for p in range(4):
        first_edge = GRID_START + CHANNEL + UI / 2 + p * UI
        edges = first_edge + 200 * PS * np.arange(int((t[-1] - first_edge) / (200 * PS)) + 1)
        position = (t - first_edge) % (200 * PS)
        waves[f"sck{p}"] = np.where((t >= first_edge) & (position < 100 * PS), VDD, 0.0)
        held = np.searchsorted(edges + 10 * PS, t) - 1
        decided = np.interp(edges, t, rx)
        for name, level in zip("lmh", thresholds):
            ones = np.where(held >= 0, decided[np.clip(held, 0, None)] > level, False)
            waves[f"q{p}{name}"] = VDD * ones
    for supply, current in CURRENTS.items():
        waves[f"i({supply})"] = np.full(t.size, -current * scale)
    for name, level in zip(lane.THRESHOLD_WAVES, thresholds):
        waves[name] = np.full(t.size, level)
    return t, waves, program


def test_lane_figures_of_a_lossless_lane():
    t, waves, program = lane_record()
    grid = lane.tx_grid(t, waves["txpad"], VDD, program)
    assert grid[1] == LATENCY and grid[2] == 0
    figures, notes, eye_grid = lane.measure_lane(t, waves, VDD, program, grid, NO_APERTURE, RESOLUTION)
    assert not [note for note in notes if "not measured" in note]
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == 2 * (program.sections["prbs"][1] - program.sections["prbs"][0])
    assert figures["eye_height_mv"] == pytest.approx(VDD / 6 * 1e3, abs=0.5)
    assert 0.7 <= figures["eye_width_ui"] <= 0.95
    assert figures["skew_ps"] == pytest.approx(0, abs=0.2)
    assert figures["duty_error_pct"] == pytest.approx(0, abs=0.1)
    assert figures["sampling_spacing_ps"] == pytest.approx([50, 50, 50, 50], abs=0.3)

    # 6 mA of the DQ's own supplies and 48 mA of shared ones over 8 pins, at 0.7 V and 40 Gb/s
    assert figures["energy_pj_per_bit"] == pytest.approx(12e-3 * VDD * UI / 2 * 1e12, rel=0.02)
    assert eye_grid["starts"].size == figures["bits_compared"] // 2


def test_lane_figures_see_moved_boundaries():
    t, waves, program = lane_record(MOVES)
    grid = lane.tx_grid(t, waves["txpad"], VDD, program)
    figures, _, _ = lane.measure_lane(t, waves, VDD, program, grid, NO_APERTURE, RESOLUTION)

    # R0 +1, R1 -2, F2 +3, F3 -1.5 ps: I is high 102 ps, Q 100.5 ps, and the Q middle sits 3.75 ps early
    assert figures["skew_ps"] == pytest.approx(3.75, abs=0.2)
    assert figures["duty_error_pct"] == pytest.approx(1.0, abs=0.1)


def test_lane_with_a_dead_slicer_counts_its_errors():
    t, waves, program = lane_record()
    waves["q2h"] = np.zeros(t.size)
    grid = lane.tx_grid(t, waves["txpad"], VDD, program)
    figures, notes, _ = lane.measure_lane(t, waves, VDD, program, grid, NO_APERTURE, RESOLUTION)
    sent = program.symbols()[slice(*program.sections["prbs"])]

    # Every symbol 3 at phase 2 reads as 2, one lsb error each; phase 2 takes pad UI 2 of 4
    pad_ui = np.arange(sent.size) + program.sections["prbs"][0] + LATENCY
    phase_two = sent[pad_ui % 4 == 2]
    assert figures["bit_errors"] == np.count_nonzero(phase_two == 3)

    # The pad's eyes are wide open, so the errors are flagged as the slicers' own
    assert any("bits wrong although every eye is open" in note for note in notes)
    assert any(note.startswith("symbols decided wrong by phase: 0 0 ") for note in notes)


# Smooth bench sources


def evaluate_b_source(line, t):
    """Value of a B source line written by akapam.lane at the times t."""
    expression = line.split("V=", 1)[1]
    return eval(expression, {"tanh": np.tanh, "floor": np.floor, "time": t})  # noqa: S307


def test_smooth_clock_duty_edges_and_phase():
    t = np.arange(0, 2e-9, 0.05 * PS)
    line = lane.smooth_clock("ck", "ck_src", VDD, 100 * PS, 0.54)
    v = evaluate_b_source(line, t)
    window = (t >= 0.4e-9) & (t < 1.8e-9)
    assert np.mean(v[window] > VDD / 2) == pytest.approx(0.54, abs=0.002)
    rises = crossings(t, v, VDD / 2, "rise")
    falls = crossings(t, v, VDD / 2, "fall")
    assert np.allclose(np.diff(rises), 200 * PS, atol=0.01 * PS)
    assert rises[0] == pytest.approx(100 * PS, abs=0.01 * PS)
    assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(108 * PS, abs=0.01 * PS)
    first = rises[1]
    t10 = crossings(t, v, 0.1 * VDD, "rise")
    t90 = crossings(t, v, 0.9 * VDD, "rise")
    assert t90[t90 > first][0] - t10[t10 < first][-1] == pytest.approx(12 * PS, abs=0.05 * PS)
    assert v.min() > -1e-6 and v.max() < VDD + 1e-6


def test_smooth_clock_that_wraps_the_period_is_whole():
    t = np.arange(0, 1e-9, 0.05 * PS)
    v = evaluate_b_source(lane.smooth_clock("ck", "ck_src", VDD, 180 * PS, 0.46), t)
    rises = crossings(t, v, VDD / 2, "rise")
    falls = crossings(t, v, VDD / 2, "fall")
    assert rises[0] == pytest.approx(180 * PS, abs=0.01 * PS)
    assert falls[falls > rises[0]][0] == pytest.approx(272 * PS, abs=0.01 * PS)
    assert np.mean(v[t > 0.2e-9] > VDD / 2) == pytest.approx(0.46, abs=0.003)
    with pytest.raises(ValueError):
        lane.smooth_clock("ck", "ck_src", VDD, 0.0, 1.2)


def edge_10_90(t, v, low, swing, after):
    t10 = crossings(t, v, low + 0.1 * swing, "rise")
    t90 = crossings(t, v, low + 0.9 * swing, "rise")
    return t90[t90 > after][0] - t10[t10 > after][0]


def test_smooth_clock_takes_its_edge_and_low_level():
    t = np.arange(0, 1e-9, 0.02 * PS)
    line = lane.smooth_clock("src", "src", VDD, 6 * PS, 0.5, 100 * PS, edge=9.6 * PS, low=-0.15)
    v = evaluate_b_source(line, t)
    assert v.min() == pytest.approx(-0.15, abs=1e-4)
    assert v.max() == pytest.approx(VDD - 0.15, abs=1e-4)
    assert edge_10_90(t, v, -0.15, VDD, 50 * PS) == pytest.approx(9.6 * PS, abs=0.05 * PS)
    rises = crossings(t, v, VDD / 2 - 0.15, "rise")
    falls = crossings(t, v, VDD / 2 - 0.15, "fall")
    assert rises[1] == pytest.approx(106 * PS, abs=0.01 * PS)
    assert falls[falls > rises[1]][0] == pytest.approx(156 * PS, abs=0.01 * PS)


def test_smooth_clock_defaults_are_the_lane_edges():
    line = lane.smooth_clock("ck", "ck_src", VDD, 100 * PS, 0.54)
    assert line == lane.smooth_clock("ck", "ck_src", VDD, 100 * PS, 0.54, edge=lane.EDGE, low=0.0)
    assert f"/{lane.TANH_TAU:.6g})" in line and "V=0.7*(" in line


@pytest.mark.parametrize("edge", [0.0, -1 * PS, 60 * PS])
def test_smooth_clock_refuses_an_edge_that_does_not_fit(edge):
    with pytest.raises(ValueError):
        lane.smooth_clock("ck", "ck_src", VDD, 0.0, 0.5, 100 * PS, edge=edge)


def test_pam4_source_levels_and_chain():
    symbols = np.array([0, 3, 1, 1, 2, 0] * 30)
    lines = lane.pam4_source("agg", "agg_src", symbols, 100 * PS, VDD)
    assert len(lines) > 1
    nodes = [line.split()[1:3] for line in lines]
    assert nodes[0][0] == "agg_src" and nodes[-1][1] == "0"
    assert all(a[1] == b[0] for a, b in zip(nodes, nodes[1:]))
    middles = 100 * PS + (np.arange(symbols.size) + 0.5) * UI
    total = sum(evaluate_b_source(line, middles) for line in lines)
    assert np.allclose(total, VDD * symbols / 3, atol=1e-3)
    crossing = crossings(middles[:3], total[:3], VDD / 2, "rise")
    assert crossing.size == 1


# Eye at the slicers' decision instants


def late_pad(count=400, lag=2 * PS):
    """Decisions one UI apart; the pad takes each decision's symbol `lag` after its clock crossing."""
    rng = np.random.default_rng(5)
    labels = rng.integers(0, 4, count)
    clock = 1e-9 + UI * np.arange(count)
    t = np.arange(0.9e-9, clock[-1] + UI, 0.25 * PS)
    held = np.clip(np.searchsorted(clock + lag, t, side="right") - 1, 0, None)
    pad = LEVELS[labels[held]]
    return t, pad, clock, np.arange(count) % 4, labels


def test_decision_eyes_read_each_eye_at_its_aperture():
    t, pad, clock, phases, labels = late_pad()
    centres = (LEVELS[1:] + LEVELS[:-1]) / 2
    heights, margins = lane.decision_eyes(t, pad, clock, phases, labels, (5 * PS, 5 * PS, 5 * PS), centres)
    assert heights == pytest.approx(np.full((4, 3), VDD / 6), abs=1e-9)
    assert margins == pytest.approx(np.full((4, 3), VDD / 12), abs=1e-9)

    # At the clock crossing the pad still holds the previous symbol
    heights, _ = lane.decision_eyes(t, pad, clock, phases, labels, (0.0, 5 * PS, -5 * PS), centres)
    assert heights[:, 0].max() < 0 and heights[:, 2].max() < 0
    assert heights[:, 1] == pytest.approx(np.full(4, VDD / 6), abs=1e-9)

    # A threshold 20 mV above its eye centre leaves that eye's margin 20 mV short
    _, margins = lane.decision_eyes(t, pad, clock, phases, labels, (5 * PS,) * 3, centres + [0, 0.02, 0])
    assert margins[:, 1] == pytest.approx(np.full(4, VDD / 12 - 0.02), abs=1e-9)


def test_decision_eyes_need_every_phase_and_three_apertures():
    t, pad, clock, phases, labels = late_pad()
    centres = (LEVELS[1:] + LEVELS[:-1]) / 2
    with pytest.raises(ValueError, match="phase 3"):
        lane.decision_eyes(t, pad, clock, np.where(phases == 3, 2, phases), labels, (5 * PS,) * 3, centres)
    with pytest.raises(ValueError):
        lane.decision_eyes(t, pad, clock, phases, labels, (5 * PS,) * 2, centres)


def test_lane_eye_is_read_after_the_clock_crossing():
    t, waves, program = lane_record()
    grid = lane.tx_grid(t, waves["txpad"], VDD, program)
    plain, _, _ = lane.measure_lane(t, waves, VDD, program, grid, NO_APERTURE, RESOLUTION)

    # The lossless lane's eye is widest at the clock crossing, so reading it 20 ps later costs height
    late, notes, eye_grid = lane.measure_lane(t, waves, VDD, program, grid, (20 * PS,) * 3, RESOLUTION)
    assert late["eye_height_mv"] < plain["eye_height_mv"] - 1
    assert late["bit_errors"] == 0
    # Sampling clock p crosses UI/2 + p UI after the receive pad's symbol grid, which lags the
    # transmit pad's symbol 0 by the channel less the pad latency
    expected = (CHANNEL + UI / 2 + np.arange(4) * UI - LATENCY * UI) % (200 * PS)
    assert eye_grid["instants"] == pytest.approx(expected, abs=0.5 * PS)
    assert any("margins" in note for note in notes)


# Two decks side by side


def test_split_program_halves_the_lane_program():
    program = lane.lane_program()
    head, tail = lane.split_program(program)
    whole = program.symbols()
    assert (head.name, head.offset, tail.name, tail.offset) == ("a", 0, "b", 112)
    assert head.program.sections == {"p1100": (0, 16), "p0110": (16, 32), "prbs": (32, 128)}
    assert tail.program.sections == {"run_in": (0, 16), "prbs": (16, 128)}
    assert len(head.program.words) == len(tail.program.words) == 8
    assert head.program.deemphasis_from == 32 and tail.program.deemphasis_from == 0

    # Deck b's run-in is the last PRBS word of deck a, and together they send the whole program
    assert np.array_equal(head.program.symbols(), whole[:128])
    assert np.array_equal(tail.program.symbols(), whole[112:])
    compared = [deck.program.sections["prbs"] for deck in (head, tail)]
    assert sum(last - first for first, last in compared) == 208

    # Each deck simulates 8.7 ns of the whole program's 14.3
    for deck in (head, tail):
        assert timing_of(deck.program).stop == pytest.approx(8.7e-9, abs=1e-15)
    assert timing_of(program).stop == pytest.approx(14.3e-9, abs=1e-15)


def test_split_program_keeps_odd_halves_close():
    head, tail = lane.split_program(lane.lane_program(12))
    assert (len(head.program.words), len(tail.program.words)) == (8, 7)
    assert tail.offset == 16 * 7
    head, tail = lane.split_program(lane.lane_program(13), run_in_words=2)
    assert (len(head.program.words), len(tail.program.words)) == (9, 8)
    assert tail.program.sections == {"run_in": (0, 32), "prbs": (32, 128)}


def test_split_program_refuses_a_program_it_cannot_split():
    with pytest.raises(ValueError):
        lane.split_program(lane.lane_program(1))
    program = short_program()
    program.add("tail", np.zeros(16, int))
    with pytest.raises(ValueError, match="last section"):
        lane.split_program(program)
    with pytest.raises(ValueError):
        lane.split_program(lane.lane_program(), run_in_words=0)


def deck_stimulus(deck):
    codes = Codes(dq=(49, 31, 31, 13), ck=(50, 30, 32, 12), trim=2, strobe=68, deemphasis=5,
                  aggressor_offset=10 * PS)
    timing = timing_of(deck.program)
    return lane.stimulus(VDD, codes, deck.program, timing, 0.54, 8 * PS, offset=deck.offset), timing


def neighbour_symbols(text, side, timing, count):
    """Neighbour levels mid-symbol from its B sources, as symbols 0 to 3."""
    lines = re.findall(rf"^Bagg_{side}_\d+ .*$", text, re.MULTILINE)
    middles = timing.first_launch + 10 * PS + (np.arange(count) + 0.5) * UI
    level = sum(evaluate_b_source(line, middles) for line in lines)
    return np.rint(level / VDD * 3).astype(int)


def word_bus_symbols(text, program):
    """Symbols of each word as the word bus holds them mid-word."""
    middles = WORD_EDGE + WORD_DELAYS.max() + (np.arange(len(program.words)) + 0.5) * lane.WORD
    bits = {}
    for prefix in ("wm", "wl"):
        for bit in range(16):
            values = [float(x) for x in source(text, f"{prefix}{bit}").strip("PWL()").split()]
            points = np.array(values).reshape(-1, 2)
            bits[prefix, bit] = np.interp(middles, points[:, 0], points[:, 1]) > VDD / 2
    return np.array([2 * bits["wm", b][n] + bits["wl", b][n] for n in range(len(program.words)) for b in range(16)])


def test_each_deck_stimulus_carries_its_own_part_of_the_streams():
    whole = lane.lane_program()
    for deck in lane.split_program(whole):
        text, timing = deck_stimulus(deck)
        total = deck.program.symbols().size
        assert f"* symbols {deck.offset} to {deck.offset + total - 1} of the lane program" in text
        assert np.array_equal(word_bus_symbols(text, deck.program), whole.symbols()[deck.offset:deck.offset + total])

        # The neighbours run on from where the whole program's streams stand at the deck's first symbol
        for side, seed in (("a", 0x35), ("b", 0x4A)):
            expected = prbs7_symbols(400, seed=seed)[deck.offset:deck.offset + total]
            assert np.array_equal(neighbour_symbols(text, side, timing, total), expected)
        assert text.rstrip().endswith(f".tran 1p {timing.stop:.6g} 0 2e-12 uic")


def test_deck_b_writes_deemphasis_before_its_run_in_reaches_the_pad():
    _, tail = lane.split_program(lane.lane_program())
    text, timing = deck_stimulus(tail)
    values = [float(x) for x in source(text, "de0").strip("PWL()").split()]
    assert values[2] == pytest.approx(timing.deemphasis_write)
    assert timing.deemphasis_write == pytest.approx(lane.FIRST_LAUNCH + 10 * UI)
    assert values[-1] == pytest.approx(VDD)


def test_stimulus_refuses_a_negative_offset():
    _, tail = lane.split_program(lane.lane_program())
    with pytest.raises(ValueError, match="offset"):
        lane.stimulus(VDD, Codes(), tail.program, timing_of(tail.program), 0.5, 0.0, offset=-16)


SHIFT = 10e-3
DELAY = 8 * PS
CLOCK_MOVES = np.array([0.0, 4.0, 0.0, 0.0]) * PS


def two_decks():
    """Deck a lossless with moved pad clock boundaries; deck b with the receive pad 10 mV up and 8 ps
    late against its slicer clocks, phase 2's upper slicer dead, a clock lane whose first high time
    is 4 ps too long and twice the supply current. Deck a holds five PRBS words and deck b six, so
    that each clock lane window holds the four words the lane reads it over."""
    head, tail = lane.split_program(short_program(176))
    parts = []
    worse = {"shift": SHIFT, "delay": DELAY, "clock_moves": CLOCK_MOVES, "scale": 2.0}
    for deck, options, dead in ((head, {"moves": MOVES}, False), (tail, worse, True)):
        t, waves, program = lane_record(program=deck.program, **options)
        if dead:
            waves["q2h"] = np.zeros(t.size)
        grid = lane.tx_grid(t, waves["txpad"], VDD, program)
        assert grid[1] == LATENCY
        parts.append(lane.measure_deck(t, waves, VDD, program, grid, NO_APERTURE, []))
    return (head, tail), parts


def test_combined_figures_of_two_decks_in_both_orders():
    (head, tail), parts = two_decks()
    assert "skew" in parts[0] and "skew" not in parts[1]
    sent = tail.program.symbols()[slice(*tail.program.sections["prbs"])]
    pad_ui = np.arange(sent.size) + tail.program.sections["prbs"][0] + LATENCY
    dead = int(np.count_nonzero(sent[pad_ui % 4 == 2] == 3))
    assert dead > 0 and parts[0]["bit_errors"] == 0 and parts[1]["bit_errors"] == dead
    bits = [2 * (last - first) for first, last in (deck.program.sections["prbs"] for deck in (head, tail))]

    single = [lane.combine_decks([part], NO_APERTURE, RESOLUTION)[0] for part in parts]
    for order in ((0, 1), (1, 0)):
        figures, notes, eye_grid = lane.combine_decks([parts[k] for k in order], NO_APERTURE, RESOLUTION)
        assert not [note for note in notes if "not measured" in note]
        assert figures["bit_errors"] == dead
        assert figures["bits_compared"] == sum(bits)

        # Deck b's levels sit 10 mV above deck a's, so the pooled eyes lose 10 mV that neither deck loses alone
        assert single[0]["eye_height_mv"] == pytest.approx(VDD / 6 * 1e3, abs=0.5)
        assert single[1]["eye_height_mv"] == pytest.approx(VDD / 6 * 1e3, abs=0.5)
        assert figures["eye_height_mv"] == pytest.approx((VDD / 6 - SHIFT) * 1e3, abs=0.5)

        # Deck b's eye opens 8 ps later in its UI, so the overlay is narrower than either deck's own
        assert 0.4 < figures["eye_width_ui"] < min(single[0]["eye_width_ui"], single[1]["eye_width_ui"]) - 0.1

        # Skew and the I duty from deck a's pad clocks; the worst duty is deck b's clock lane, 54 ps
        # high then 46 ps low, 4 % of its 100 ps period where its mean duty is 52 %
        assert figures["skew_ps"] == pytest.approx(3.75, abs=0.2)
        assert single[0]["duty_error_pct"] == pytest.approx(1.0, abs=0.1)
        assert figures["duty_error_pct"] == pytest.approx(4.0, abs=0.1)

        # Energy over both decks' bits, deck b drawing twice the current
        per_bit = 12e-3 * VDD * UI / 2 * 1e12
        expected = per_bit * (bits[0] + 2 * bits[1]) / sum(bits)
        assert figures["energy_pj_per_bit"] == pytest.approx(expected, rel=0.02)
        assert [starts.size for starts, _ in eye_grid["decks"]] == [bits[k] // 2 for k in order]


def test_combined_eye_takes_the_worst_phase_of_either_deck():
    (head, tail), parts = two_decks()

    # Phase 1 of deck b reads every sample 30 mV lower, 20 mV under deck a's, so phase 1 is the worst
    parts[1]["samples"][1] = [values - 0.03 for values in parts[1]["samples"][1]]
    for order in ((0, 1), (1, 0)):
        figures, notes, _ = lane.combine_decks([parts[k] for k in order], NO_APERTURE, RESOLUTION)
        assert figures["eye_height_mv"] == pytest.approx((VDD / 6 - 0.02) * 1e3, abs=0.5)
        assert any(note.startswith("worst eye: phase 1, eye ") for note in notes)


def test_a_deck_without_decisions_leaves_the_eye_unmeasured():
    _, parts = two_decks()
    for key in ("samples", "bit_errors", "bits_compared", "fold", "margins", "labels", "instants", "decisions"):
        del parts[1][key]
    for order in ((0, 1), (1, 0)):
        figures, notes, _ = lane.combine_decks([parts[k] for k in order], NO_APERTURE, RESOLUTION)
        assert "bit_errors" not in figures and "eye_height_mv" not in figures and "eye_width_ui" not in figures
        assert any(note.startswith("decisions and eye not measured") for note in notes)
        assert "energy_pj_per_bit" in figures


def test_pad_clocks_must_come_from_exactly_one_deck():
    _, parts = two_decks()
    figures, notes, _ = lane.combine_decks([parts[1], parts[1]], NO_APERTURE, RESOLUTION)
    assert "skew_ps" not in figures and "duty_error_pct" not in figures
    assert any("0 decks measured the pad clocks" in note for note in notes)
    with pytest.raises(ValueError):
        lane.combine_decks([], NO_APERTURE, RESOLUTION)


# Lane bench over its two decks


def lane_bench():
    from script_loader import load_script
    return load_script("benches/lane.py", "lane_bench")


def test_bench_measures_each_deck_on_its_own_grid():
    bench = lane_bench()
    decks = lane.split_program(short_program(176))
    records = []
    for deck, options in zip(decks, ({"moves": MOVES}, {"shift": SHIFT})):
        t, waves, _ = lane_record(program=deck.program, **options)
        records.append((t, waves, 0.0))
    outcome = {"built": {"slicer": [{"resolution": RESOLUTION}]}, "picks": {"apertures": NO_APERTURE}}
    figures, notes, eye_grid, spans = bench.measure_decks(decks, records, VDD, outcome)

    # The spans name the whole program's symbols, so the model's eye is taken on the same ones
    assert spans == [(32, 112), (112, 208)]
    assert figures["bits_compared"] == 352 and figures["bit_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx((VDD / 6 - SHIFT) * 1e3, abs=0.5)
    assert figures["skew_ps"] == pytest.approx(3.75, abs=0.2)
    assert "deck b: TX pad latency 7 symbols, 0 of the first 0 pad symbols misread" in notes
    assert any(note.startswith("deck a: sampling clocks") for note in notes)
    assert any(note.startswith("deck b: sampling clocks") for note in notes)


def test_bench_fails_on_a_missing_or_empty_deck_record(tmp_path):
    bench = lane_bench()
    with pytest.raises(SystemExit, match="lane_b.txt"):
        bench.read_waves(tmp_path / "lane_b.txt")
    (tmp_path / "lane_b.txt").write_text("")
    with pytest.raises(SystemExit, match="empty"):
        bench.read_waves(tmp_path / "lane_b.txt")


def test_bench_fails_when_a_deck_cannot_run(tmp_path, monkeypatch):
    bench = lane_bench()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    _, tail = lane.split_program(lane.lane_program())
    with pytest.raises(SystemExit, match="lane_b"):
        bench.run_lane(tmp_path, VDD, Codes(), tail, 0.5, 0.0, timing_of(tail.program))
    assert (tmp_path / "lane_b_stimulus.sp").is_file()
