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


def test_clock_passes_needs_full_swing_and_period():
    t = np.arange(0, 1.5e-9, 0.5e-12)
    assert strobe.clock_passes(t, square(t, 23e-12), 0.7, 0.7e-9)
    assert not strobe.clock_passes(t, 0.5 * square(t, 23e-12), 0.7, 0.7e-9)
    assert not strobe.clock_passes(t, square(t, 23e-12, period=200e-12), 0.7, 0.7e-9)
    assert strobe.clock_passes(t, square(t, 23e-12, period=200e-12), 0.7, 0.7e-9, period=200e-12)


def test_clock_passes_rejects_a_runt():
    t = np.arange(0, 1.5e-9, 0.5e-12)
    v = square(t, 23e-12)
    runt = (t > 0.9e-9) & (t < 0.95e-9)
    v[runt] = 0.0
    assert not strobe.clock_passes(t, v, 0.7, 0.7e-9)


def test_min_pulse_finds_the_narrow_half():
    t = np.arange(0, 1.5e-9, 0.25e-12)
    wide = square(t, 23e-12)
    narrow = np.clip(wide + square(t, 53e-12), 0, 0.7)   # high from 23 to 103 ps of each period
    assert strobe.min_pulse(t, wide, 0.35, 0.5e-9) == pytest.approx(50e-12, abs=0.2e-12)
    assert strobe.min_pulse(t, narrow, 0.35, 0.5e-9) == pytest.approx(20e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        strobe.min_pulse(t, np.zeros_like(t), 0.35, 0.5e-9)


def test_line_delays_rise_and_fall_separately():
    t = np.arange(0, 1.5e-9, 0.25e-12)
    chain = ["full", *[f"xstrobe.s{k}" for k in range(1, 26, 2)]]
    wave = {name: square(t, 10e-12 + 8e-12 * n) for n, name in enumerate(chain)}
    delayed = square(t, 10e-12 + 8e-12 * len(chain) + 6e-12)
    # a later fall than rise: stretch the high time by 3 ps
    delayed = np.maximum(delayed, square(t, 10e-12 + 8e-12 * len(chain) + 9e-12))
    wave["delayed"] = delayed
    delays = strobe.line_delays(t, wave, 0.7, 0.7e-9)
    assert delays["rise"] == pytest.approx(8e-12 * len(chain) + 6e-12, abs=0.1e-12)
    assert delays["fall"] == pytest.approx(8e-12 * len(chain) + 9e-12, abs=0.1e-12)
    wave["delayed"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        strobe.line_delays(t, wave, 0.7, 0.7e-9)


def test_code_levels_static_and_written():
    static = strobe.code_levels(5, 0.7)
    assert static[0] == "Vcode0 cs0 0 0.7" and static[1] == "Vcode1 cs1 0 0.0"
    written = strobe.code_levels(63, 0.7, [(1e-9, 64)])
    assert all("pwl" in line.lower() for line in written)
    with pytest.raises(ValueError):
        strobe.code_levels(128, 0.7)
    with pytest.raises(ValueError):
        strobe.code_levels(63, 0.7, [(1e-9, -1)])


def test_write_sequence_alternates_and_walks_the_period_both_ways():
    writes = strobe.write_sequence(63)
    assert len(writes) == 16
    assert [code for _, code in writes[:3]] == [64, 63, 64]
    for code in (63, 64):
        offsets = sorted(round((time - strobe.WRITE_START) * 1e15) % 100000 for time, new in writes if new == code)
        assert offsets == [12500 * k for k in range(8)]


def test_strobe_initial_sets_both_filters():
    from akapam.lane import strobe_initial
    lines = strobe_initial("xs", 0b1010001, 0.7)
    assert len(lines) == 11
    # 81 turns on segments 1 to 5 and fine bit 0
    assert lines[0] == ".ic v(xs.g_seg1)=0.7 v(xs.gb_seg1)=0"
    assert lines[4] == ".ic v(xs.g_seg5)=0.7 v(xs.gb_seg5)=0"
    assert lines[5] == ".ic v(xs.g_seg6)=0 v(xs.gb_seg6)=0.7"
    assert lines[7] == ".ic v(xs.g_bit3)=0 v(xs.gb_bit3)=0.7"
    assert lines[10] == ".ic v(xs.g_bit0)=0.7 v(xs.gb_bit0)=0"
    assert sum("g_seg" in line and "=0.7 v" in line for line in strobe_initial("xs", 127, 0.7)) == 7
    with pytest.raises(ValueError):
        strobe_initial("xs", 128, 0.7)


def test_high_times_known_duty_and_threshold():
    t = np.arange(0, 1.5e-9, 0.25e-12)
    v = square(t, 23e-12)
    high, period = strobe.high_times(t, v, 0.35, 0.5e-9)
    assert high == pytest.approx(50e-12, abs=0.1e-12) and period == pytest.approx(100e-12, abs=0.1e-12)
    # a threshold above the middle of a 10 ps edge shortens the high time by the edge's share
    high_up, _ = strobe.high_times(t, v, 0.7 * 0.75, 0.5e-9)
    assert high_up == pytest.approx(45e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        strobe.high_times(t, np.zeros_like(t), 0.35, 0.5e-9)


def test_crossing_skew_sign():
    t = np.arange(0, 1.5e-9, 0.25e-12)
    ck = square(t, 23e-12)
    ckb = 0.7 - square(t, 25e-12)   # both ckb edges 2 ps after ck's
    rise, fall = strobe.crossing_skew(t, ck, ckb, 0.35, 0.5e-9)
    assert rise == pytest.approx(2e-12, abs=0.1e-12) and fall == pytest.approx(2e-12, abs=0.1e-12)
    rise, fall = strobe.crossing_skew(t, ck, 0.7 - square(t, 21e-12), 0.35, 0.5e-9)
    assert rise == pytest.approx(-2e-12, abs=0.1e-12) and fall == pytest.approx(-2e-12, abs=0.1e-12)


def test_tap_level():
    assert strobe.tap_level(32, 0.7) == pytest.approx(0.525)
    assert strobe.tap_level(0, 0.665) == pytest.approx(0.3325)
    with pytest.raises(ValueError):
        strobe.tap_level(64, 0.7)


@pytest.mark.parametrize("mean, low", [(0.525, 0.0), (0.45, -0.15)])
def test_path_deck_clock_source_levels_and_edges(mean, low):
    line = next(line for line in strobe.path_deck("tt", 0.7, 0, 1.8e-9, mean=mean).splitlines()
                if line.startswith("Bsrc "))
    assert line.split()[1:3] == ["src", "0"]
    t = np.arange(0, 1e-9, 0.02e-12)
    v = eval(line.split("V=", 1)[1], {"tanh": np.tanh, "floor": np.floor, "time": t})  # noqa: S307
    assert v.min() == pytest.approx(low, abs=1e-4)
    assert v.max() == pytest.approx(low + 0.7, abs=1e-4)
    middle = low + 0.35
    assert np.allclose(crossings(t, v, middle, "rise")[:3], [6e-12, 106e-12, 206e-12], atol=0.02e-12)
    assert np.allclose(crossings(t, v, middle, "fall")[:3], [56e-12, 156e-12, 256e-12], atol=0.02e-12)
    t10 = crossings(t, v, low + 0.07, "rise")
    t90 = crossings(t, v, low + 0.63, "rise")
    assert t90[1] - t10[1] == pytest.approx(9.6e-12, abs=0.05e-12)


# retiming flops

def ramps(t, times, start, vdd=0.7, ramp=8e-12):
    """A wave that starts at `start` (0 or 1) and toggles with linear ramps centred on each time."""
    v = np.full_like(t, vdd * start)
    sign = 1.0 if start == 0 else -1.0
    for time in times:
        v += sign * vdd * np.clip((t - time) / ramp + 0.5, 0, 1)
        sign = -sign
    return v


def ideal_flop(edges, arrivals, clock_to_q, setup):
    """Output change times of a flop that takes each change at the first edge `setup` after it."""
    return [edges[edges >= a + setup][0] + clock_to_q for a in arrivals]


RETIME_T = np.arange(0, 4.2e-9, 0.1e-12)
RETIME_EDGES = 23e-12 + 100e-12 * np.arange(42)
SWEEP_ADVANCES = [30e-12, 10e-12, 2e-12, 0.5e-12, -2e-12, -20e-12, 40e-12]


def sweep(clock_to_q=40e-12, setup=1e-12, advances=SWEEP_ADVANCES):
    arrivals = [RETIME_EDGES[2 * n + 10] - advance for n, advance in enumerate(advances)]
    ck = square(RETIME_T, 23e-12)
    d = ramps(RETIME_T, arrivals, 0)
    q = ramps(RETIME_T, ideal_flop(RETIME_EDGES, arrivals, clock_to_q, setup), 0)
    return ck, d, q


def test_captures_known_flop():
    ck, d, q = sweep()
    rows = strobe.captures(RETIME_T, ck, d, q, 0.7, 0.5e-9)
    advances = [row[0] for row in rows]
    assert np.allclose(advances, [30e-12, 10e-12, 2e-12, 0.5e-12, 98e-12, 80e-12, 40e-12], atol=0.05e-12)
    assert [row[1] for row in rows] == [0, 0, 0, 1, 0, 0, 0]
    assert np.allclose([row[2] for row in rows], 40e-12, atol=0.05e-12)
    for clock_to_q in (25e-12, 50e-12):
        rows = strobe.captures(RETIME_T, *sweep(clock_to_q=clock_to_q), 0.7, 0.5e-9)
        assert np.allclose([row[2] for row in rows], clock_to_q, atol=0.05e-12)


def test_captures_reads_a_falling_edge_flop_against_rising_edges():
    ck, d, _ = sweep()
    arrivals = [RETIME_EDGES[2 * n + 10] - advance for n, advance in enumerate(SWEEP_ADVANCES)]
    falling = RETIME_EDGES + 50e-12
    q = ramps(RETIME_T, ideal_flop(falling, arrivals, 40e-12, 1e-12), 0)
    rows = strobe.captures(RETIME_T, ck, d, q, 0.7, 0.5e-9)
    assert np.allclose([row[2] for row in rows], 90e-12, atol=0.05e-12)


def test_captures_counts_a_change_q_never_follows():
    ck, d, _ = sweep()
    rows = strobe.captures(RETIME_T, ck, d, np.zeros_like(RETIME_T), 0.7, 0.5e-9)
    assert all(row[1] is None and row[2] is None for row in rows)
    with pytest.raises(ValueError):
        strobe.retime_figures({6: strobe.captures(RETIME_T, *sweep(), 0.7, 0.5e-9), 0: rows})
    with pytest.raises(ValueError):
        strobe.captures(RETIME_T, ck, np.zeros_like(RETIME_T), d, 0.7, 0.5e-9)
    with pytest.raises(ValueError):
        strobe.captures(RETIME_T, ck[:-1], d, d, 0.7, 0.5e-9)


def test_retime_figures_known_setup_hold_and_skew():
    early = strobe.captures(RETIME_T, *sweep(clock_to_q=40e-12), 0.7, 0.5e-9)
    late = strobe.captures(RETIME_T, *sweep(clock_to_q=43e-12), 0.7, 0.5e-9)
    for order in ({6: early, 0: late}, {0: late, 6: early}):
        figures = strobe.retime_figures(order)
        assert figures["clock_to_q"] == pytest.approx(43e-12, abs=0.05e-12)
        assert figures["setup"] == pytest.approx(2e-12, abs=0.05e-12)
        assert figures["hold"] == pytest.approx(-0.5e-12, abs=0.05e-12)
        assert figures["skew"] == pytest.approx(3e-12, abs=0.05e-12)
        assert figures["split"] == 0 and figures["lost"] == 0


def test_retime_figures_split_and_lost_changes():
    ck, d, _ = sweep()
    arrivals = [RETIME_EDGES[2 * n + 10] - advance for n, advance in enumerate(SWEEP_ADVANCES)]
    fast = ramps(RETIME_T, ideal_flop(RETIME_EDGES, arrivals, 40e-12, 0.2e-12), 0)
    slow = ramps(RETIME_T, ideal_flop(RETIME_EDGES, arrivals, 40e-12, 1e-12), 0)
    rows = {6: strobe.captures(RETIME_T, ck, d, fast, 0.7, 0.5e-9),
            0: strobe.captures(RETIME_T, ck, d, slow, 0.7, 0.5e-9)}
    figures = strobe.retime_figures(rows)
    assert figures["split"] == 1
    rows[0] = strobe.captures(RETIME_T, ck, d, np.zeros_like(RETIME_T), 0.7, 0.5e-9)
    with pytest.raises(ValueError):
        strobe.retime_figures(rows)
    rows[0] = rows[6][:-1]
    with pytest.raises(ValueError):
        strobe.retime_figures(rows)


def test_clock_load_reads_a_known_capacitance():
    t = np.arange(0, 1.5e-9, 0.1e-12)
    ck = square(t, 23e-12)
    current = 2e-15 * np.gradient(ck, t)
    assert strobe.clock_load(t, ck, current, 0.7, 0.3e-9) == pytest.approx(2e-15, rel=0.01)
    assert strobe.clock_load(t, ck, 2 * current, 0.7, 0.3e-9) == pytest.approx(4e-15, rel=0.01)
    assert strobe.clock_load(t, ck, -current, 0.7, 0.3e-9) == pytest.approx(-2e-15, rel=0.01)
    with pytest.raises(ValueError):
        strobe.clock_load(t, np.zeros_like(t), current, 0.7, 0.3e-9)


def test_launches_fixed_phase_skew_and_split():
    t = np.arange(0, 2.5e-9, 0.1e-12)
    ck = square(t, 23e-12)
    writes = [(0.505e-9, 64), (1.012e-9, 63), (1.507e-9, 64)]
    edges = [RETIME_EDGES[RETIME_EDGES >= w + 2e-12][0] for w, _ in writes]
    # 63 -> 64 moves every bit, bit b 40 + 0.5 b ps after its edge, and the last write 1.5 ps later
    lines = {}
    for bit in range(7):
        times = [edge + 40e-12 + 0.5e-12 * bit for edge in edges]
        times[2] += 1.5e-12
        lines[bit] = ramps(t, times, 1 if 63 >> bit & 1 else 0)
    found = strobe.launches(t, ck, lines, 0.7, writes, 63)
    assert len(found) == 3
    assert sorted(found[0][0]) == sorted((bit, bit == 6) for bit in range(7))
    spread, skew, split = strobe.launch_figures(found)
    assert spread == pytest.approx(1.5e-12, abs=0.05e-12)
    assert skew == pytest.approx(3e-12, abs=0.05e-12)
    assert split == 0
    # bit 6 one period late on the second write
    late = [edge + 43e-12 for edge in edges]
    late[1] += 100e-12
    lines[6] = ramps(t, late, 0)
    spread, skew, split = strobe.launch_figures(strobe.launches(t, ck, lines, 0.7, writes, 63))
    assert split == 1 and skew == pytest.approx(103e-12, abs=0.1e-12)
    lines[6] = np.zeros_like(t)
    with pytest.raises(ValueError):
        strobe.launches(t, ck, lines, 0.7, writes, 63)
    with pytest.raises(ValueError):
        strobe.launches(t, ck, lines, 0.7, [(0.5e-9, 63)], 63)


def test_retime_figures_a_capture_window_after_the_edge():
    late = strobe.captures(RETIME_T, *sweep(setup=-8e-12), 0.7, 0.5e-9)
    assert [row[1] for row in late] == [0, 0, 0, 0, -1, 0, 0]
    figures = strobe.retime_figures({3: late})
    assert figures["setup"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert figures["hold"] == pytest.approx(20e-12, abs=0.05e-12)
    early = strobe.captures(RETIME_T, *sweep(setup=1e-12), 0.7, 0.5e-9)
    for order in ({3: late, 4: early}, {4: early, 3: late}):
        figures = strobe.retime_figures(order)
        assert figures["setup"] == pytest.approx(2e-12, abs=0.05e-12)
        assert figures["hold"] == pytest.approx(20e-12, abs=0.05e-12)
        # the changes at 0.5 ps before and 2 ps after an edge leave on different edges
        assert figures["split"] == 2


def test_retime_toggles_walk_the_lead_and_alternate_the_carry():
    toggles = strobe.retime_toggles()
    assert [code for _, code in toggles[:3]] == [64, 63, 64]
    gaps = np.diff([time for time, _ in toggles])
    advances = np.asarray(strobe.RETIME_ADVANCES)
    assert np.allclose(gaps, 2 * strobe.PERIOD - np.diff(advances), atol=1e-18)
    stimulus = strobe.retime_stimulus(0.7, 12e-9, toggles)
    assert stimulus.count("Vcode") == 7 and ".tran 1p 1.2000e-08 0 1p uic" in stimulus


def test_sweep_header_takes_wire_scale(tmp_path, monkeypatch):
    monkeypatch.setattr(strobe.os, "environ", {})
    strobe.line_files("ss", tmp_path / "doubled", 2.0)
    doubled = (tmp_path / "doubled" / "header.spice").read_text()
    assert "wscale=2.0" in doubled and "rscale=1.2" in doubled and "7nm_SS.pm" in doubled
    assert strobe.os.environ["SIGNOFF_HEADER"].endswith("doubled/header.spice")
    monkeypatch.setattr(strobe.os, "environ", {})
    strobe.line_files("ss", tmp_path / "nominal")
    assert "wscale=1.0" in (tmp_path / "nominal" / "header.spice").read_text()


@pytest.mark.parametrize("environment, wscale", [({"SIGNOFF_HEADER": "header.spice"}, 2.0), ({}, 0.0),
                                                 ({}, -1.0), ({}, float("nan"))])
def test_sweep_wire_scale_under_signoff_or_not_positive_fails(tmp_path, monkeypatch, environment, wscale):
    monkeypatch.setattr(strobe.os, "environ", environment)
    with pytest.raises(ValueError):
        strobe.line_files("tt", tmp_path, wscale)


def test_sweep_with_no_passing_code_counts_them_and_prints_no_range(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(strobe, "line_files", lambda corner, folder, wscale=None: None)
    monkeypatch.setattr(strobe, "sweep_one", lambda corner, vdd, folder, code: (code, None, False, None, 2.0, "no edge"))
    strobe.run_sweep("ss", 0.665, tmp_path, codes=range(3))
    printed = capsys.readouterr().out
    assert "strobe_codes_failing = 3" in printed
    assert "strobe_range_ps" not in printed
    assert "sweep_cpu_s = 6" in printed
    assert (tmp_path / "strobe_sweep.csv").exists()


def test_sweep_with_one_failing_code_prints_no_range(tmp_path, monkeypatch, capsys):
    def one(corner, vdd, folder, code):
        if code == 1:
            return code, None, False, None, 1.0, "no edge"
        return code, {"rise": 10e-12 + code * 1e-12, "fall": 11e-12}, True, [50e-12] * 4, 1.0, ""
    monkeypatch.setattr(strobe, "line_files", lambda corner, folder, wscale=None: None)
    monkeypatch.setattr(strobe, "sweep_one", one)
    strobe.run_sweep("tt", 0.7, tmp_path, codes=range(3))
    printed = capsys.readouterr().out
    assert "strobe_codes_failing = 1" in printed
    assert "strobe_range_ps" not in printed
    assert np.loadtxt(tmp_path / "strobe_sweep.csv", delimiter=",").shape == (2, 7)


def test_sweep_over_a_code_list_prints_neighbour_steps(tmp_path, monkeypatch, capsys):
    def one(corner, vdd, folder, code):
        return code, {"rise": code * 1e-12, "fall": code * 2e-12}, True, [50e-12] * 4, 1.0, ""
    monkeypatch.setattr(strobe, "line_files", lambda corner, folder, wscale=None: None)
    monkeypatch.setattr(strobe, "sweep_one", one)
    strobe.run_sweep("ss", 0.665, tmp_path, codes=[112, 0, 111, 127])
    printed = capsys.readouterr().out
    assert "strobe_step_111_112_rise_ps = 1.000" in printed
    assert "strobe_step_111_112_fall_ps = 2.000" in printed
    assert "strobe_step_0_111" not in printed and "strobe_step_112_127" not in printed
    assert "strobe_span_0_127_ps = 127.00" in printed
    assert "strobe_range_ps" not in printed


# duty trim search, sensor and tables

def test_duty_search_finds_the_last_short_code():
    # I-to-Q error 0.2 ps a code, zero between codes 26 and 27
    readings = []

    def measure(code):
        readings.append(code)
        return (code - 26.5) * 0.2e-12

    code, probes = strobe.duty_search(measure)
    assert code == 26
    assert [p[0] for p in probes] == [32, 16, 24, 28, 26, 27]
    assert len(readings) == 6


def test_duty_search_ends_of_range():
    assert strobe.duty_search(lambda code: 1e-12)[0] == 0
    assert strobe.duty_search(lambda code: -1e-12)[0] == 63


def _five_gigahertz(t, delay):
    return square(t, delay, period=200e-12)


def test_sensor_reading_known_error_and_sign():
    t = np.arange(0, 2e-9, 0.25e-12)
    for error in (1.5e-12, -0.5e-12):
        i, q = _five_gigahertz(t, 100e-12), _five_gigahertz(t, 150e-12 + error)
        ib, qb = _five_gigahertz(t, 200e-12), _five_gigahertz(t, 250e-12 + error)
        xa = np.where((q > 0.35) & (ib < 0.35), 0.0, 0.7)
        xb = np.where((i > 0.35) & (q < 0.35), 0.0, 0.7)
        reading = strobe.sensor_reading(t, xa, xb, i, 0.7, 0.5e-9)
        assert reading == pytest.approx(error, abs=0.1e-12)
    with pytest.raises(ValueError):
        strobe.sensor_reading(t, xa, xb, np.zeros_like(t), 0.7, 0.5e-9)


def test_trim_table_steps_and_order():
    spacing = np.arange(64) * 0.2e-12
    spacing[40] += 0.1e-12
    summary = strobe.trim_table(spacing)
    assert summary["range"] == pytest.approx(12.6e-12)
    assert summary["max_step"] == pytest.approx(0.3e-12) and summary["worst_code"] == 40
    assert summary["min_step"] == pytest.approx(0.1e-12) and summary["monotonic"]
    assert not strobe.trim_table(spacing[::-1])["monotonic"]
    with pytest.raises(ValueError):
        strobe.trim_table(spacing[:63])


def test_sensor_null_from_a_line():
    null, slope = strobe.sensor_null([-1e-12, 0.0, 1e-12], [-13.5e-3, 0.5e-3, 14.5e-3])
    assert slope == pytest.approx(14e-3 / 1e-12)
    assert null == pytest.approx(-0.5e-3 / 14e-3 * 1e-12)
    with pytest.raises(ValueError):
        strobe.sensor_null([-1e-12, 1e-12], [1e-3, -1e-3])


def _figures(s01, s23, pad_high=50e-12):
    return {"spacing": np.array([s01, 100e-12 - s01, s23, 100e-12 - s23]), "pad_high_middle": pad_high}


def test_receive_clock_section_known_answer():
    trims = {0: _figures(44e-12, 44e-12), 32: _figures(50.5e-12, 50.7e-12), 63: _figures(57e-12, 57e-12)}
    strobes = {0: _figures(50.2e-12, 50.2e-12, 50.5e-12), 64: _figures(50.0e-12, 50.0e-12),
               127: _figures(49.0e-12, 49.0e-12, 49.5e-12)}
    section = strobe.receive_clock_section(trims, strobes, 30)
    assert section["trim_ps"][32] == 0.0
    assert section["trim_ps"][0] == pytest.approx(-6.6) and section["trim_ps"][63] == pytest.approx(6.4)
    trim30 = -6.6 * 2 / 32
    assert section["path_ps"][0] == pytest.approx(0.2 - trim30 - 0.5)
    assert section["path_ps"][2] == pytest.approx(-1.0 - trim30 + 0.5)
    assert section["strobe_codes"] == [0, 64, 127]
    with pytest.raises(ValueError):
        strobe.receive_clock_section({0: trims[0], 63: trims[63]}, strobes, 30)
    with pytest.raises(ValueError):
        strobe.receive_clock_section({0: trims[63], 32: trims[32], 63: trims[0]}, strobes, 30)


def test_duty_code_levels():
    lines = strobe.duty_code_levels(33, 0.7)
    assert lines[0] == "Vdcode0 ds0 0 0.7" and lines[5] == "Vdcode5 ds5 0 0.7"
    assert lines[1] == "Vdcode1 ds1 0 0.0"
    for bad in (64, -1, True, 3.0):
        with pytest.raises(ValueError):
            strobe.duty_code_levels(bad, 0.7)


def test_sensor_decisions_read_each_compare():
    t = np.arange(0, strobe.SENSOR_STOP, 1e-12)
    compare = np.zeros_like(t)
    for time in strobe.SENSOR_COMPARES:
        compare[(t > time) & (t < time + 0.8e-9)] = 0.7
    # 1 after the first compare, 0 after the second
    q = np.where(t < strobe.SENSOR_COMPARES[1] + 0.1e-9, 0.7, 0.0)
    assert strobe.sensor_decisions(t, compare, q, 0.7 - q, 0.7) == [1, 0]
    assert strobe.sensor_decisions(t, compare, 0.7 - q, q, 0.7) == [0, 1]
    with pytest.raises(ValueError, match="no answer"):
        strobe.sensor_decisions(t, compare, q, q, 0.7)
    with pytest.raises(ValueError, match="pulses"):
        strobe.sensor_decisions(t, np.zeros_like(t), q, 0.7 - q, 0.7)
