import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402

from akapam import correction  # noqa: E402
from akapam.lane import pattern, prbs7_symbols  # noqa: E402

PS = 1e-12
VDD = 0.7
UI = 50 * PS
RAMP = 12 * PS / 0.8
STEP = 0.25 * PS
LEVELS = VDD * (3 + np.arange(4)) / 6

# Pad grid of the synthetic runs
GRID_START = lane.FIRST_LAUNCH + 17 * PS
LATENCY = 7

# Boundary moves by program symbol modulo 4
MOVES = np.array([1.0, -2.0, 3.0, -1.5]) * PS


def pad_wave(symbols, first, lead=0, tail=30, moves=(0, 0, 0, 0)):
    """Pad voltage with lead idle symbols from first, then symbols, then tail idle symbols.

    The boundary into symbols[k] moves by moves[k % 4]; edges are linear, 12 ps from 10 to 90 %.
    """
    stream = np.concatenate([np.zeros(lead, int), np.asarray(symbols, int), np.zeros(tail, int)])
    levels = LEVELS[stream]
    times, values = [0.0], [levels[0]]
    for k in range(1, stream.size):
        if levels[k] != levels[k - 1]:
            boundary = first + k * UI + moves[(k - lead) % 4]
            times += [boundary - RAMP / 2, boundary + RAMP / 2]
            values += [levels[k - 1], levels[k]]
    t = np.arange(0, first + stream.size * UI + 0.3e-9, STEP)
    return t, np.interp(t, times, values)


def program_wave(program, moves=(0, 0, 0, 0)):
    return pad_wave(program.symbols(), GRID_START, lead=LATENCY, moves=moves)


def grid():
    return (GRID_START, LATENCY, 0, 128)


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
    program = lane.calibration_program()
    t, v = program_wave(program)
    start, latency, misread, checked = lane.tx_grid(t, v, VDD, program)
    assert latency == LATENCY
    assert misread == 0
    assert checked == program.deemphasis_from
    assert start == pytest.approx(GRID_START, abs=1 * PS)


def misread_with_one_symbol_changed(position):
    program = lane.calibration_program()
    symbols = program.symbols()
    symbols[position] = (symbols[position] + 1) % 4
    t, v = pad_wave(symbols, GRID_START, lead=LATENCY)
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
    program = lane.calibration_program()
    assert program.sections == {"p1100": (0, 16), "p0110": (16, 32), "prbs": (32, 64)}
    start, stop = lane.section_window(program, (1.0e-9, 7, 0, 128), "prbs")
    assert start == pytest.approx(3.125e-9, abs=1e-15)
    assert stop == pytest.approx(4.425e-9, abs=1e-15)
    start, stop = lane.section_window(program, (1.0e-9, 7, 0, 128), "p1100", skip=0)
    assert start == pytest.approx(1.325e-9, abs=1e-15)
    assert stop == pytest.approx(2.025e-9, abs=1e-15)


# Pad boundaries


def test_dq_boundaries_return_each_moved_boundary():
    program = lane.calibration_program()
    t, v = program_wave(program, MOVES)
    found = np.array(lane.dq_boundaries(t, v, VDD, program, grid()))
    nominal = np.array([25, 75, 125, 175]) * PS
    assert found == pytest.approx(nominal + MOVES, abs=0.3 * PS)
    errors = correction.boundary_errors(list(found), UI)
    assert errors == pytest.approx(MOVES - MOVES[0], abs=0.3 * PS)


def test_dq_boundaries_without_edges_fail():
    program = lane.calibration_program()
    t, v = program_wave(program)

    # Windows land in the idle tail after the program
    idle = (GRID_START, LATENCY + 64, 0, 128)
    with pytest.raises(ValueError):
        lane.dq_boundaries(t, v, VDD, program, idle)


def test_ck_boundaries_return_each_moved_boundary():
    program = lane.calibration_program()
    clock = pattern("1010", program.symbols().size // 16)
    t, v = pad_wave(clock, GRID_START, lead=LATENCY, moves=MOVES)
    window = lane.section_window(program, grid(), "prbs")
    found = np.array(lane.ck_boundaries(t, v, VDD, window))
    nominal = np.array([25, 75, 125, 175]) * PS
    assert found == pytest.approx(nominal + MOVES, abs=0.3 * PS)


def test_ck_boundaries_without_edges_fail():
    program = lane.calibration_program()
    clock = pattern("1010", program.symbols().size // 16)
    t, v = pad_wave(clock, GRID_START, lead=LATENCY)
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
