import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from akapam import lane
from akapam.lane import Codes
from script_loader import load_script

PS = 1e-12
VDD = 0.7
WORD = 800 * PS
RAMP = 12 * PS / 0.8
CASE = Path(__file__).parent / "cases" / "word_timing.json"


def case_body():
    return json.loads(CASE.read_text())


def write(tmp_path, body):
    path = tmp_path / "word_timing.json"
    path.write_text(body if isinstance(body, str) else json.dumps(body))
    return path


# Word timing file


def test_reader_takes_the_max_delay_of_each_port_at_the_process_corner():
    slow = lane.read_word_timing(CASE, "ss")
    assert slow.shape == (32,)
    assert slow[0] == pytest.approx(250.5 * PS)
    assert slow[15] == pytest.approx(280.5 * PS)
    assert slow[16] == pytest.approx(282.5 * PS)
    assert slow[31] == pytest.approx(312.5 * PS)
    assert lane.read_word_timing(CASE, "tt")[3] == pytest.approx(193.25 * PS)
    assert lane.read_word_timing(CASE, "ff")[20] == pytest.approx(160 * PS)


def test_reader_fails_without_the_file_or_on_garbage(tmp_path):
    with pytest.raises(ValueError, match="no word timing file"):
        lane.read_word_timing(tmp_path / "absent.json", "ss")
    with pytest.raises(ValueError, match="not JSON"):
        lane.read_word_timing(write(tmp_path, "{corners"), "ss")
    with pytest.raises(ValueError, match="no corners"):
        lane.read_word_timing(write(tmp_path, [1, 2]), "ss")


def test_reader_fails_on_an_unknown_process():
    with pytest.raises(ValueError, match="nokit"):
        lane.read_word_timing(CASE, "nokit")


def test_reader_fails_on_a_missing_corner(tmp_path):
    body = case_body()
    del body["corners"]["fast"]
    path = write(tmp_path, body)
    assert lane.read_word_timing(path, "ss")[0] == pytest.approx(250.5 * PS)
    with pytest.raises(ValueError, match="no fast corner"):
        lane.read_word_timing(path, "ff")


@pytest.mark.parametrize("port", ["word_msb[0]", "word_lsb[15]", "word_msb[16]", "word_lsb[127]"])
def test_reader_fails_on_a_missing_port_of_any_pin(tmp_path, port):
    body = case_body()
    del body["corners"]["slow"][port]
    with pytest.raises(ValueError, match=re.escape(port)):
        lane.read_word_timing(write(tmp_path, body), "ss")


def test_reader_takes_pin_0_and_not_its_neighbours():
    slow = lane.read_word_timing(CASE, "ss")
    body = case_body()["corners"]["slow"]
    assert body["word_msb[16]"]["max"] == pytest.approx(255.5)
    assert slow[0] == pytest.approx(250.5 * PS)
    assert body["word_lsb[127]"]["max"] == pytest.approx(312.5 + 35)
    assert slow[31] == pytest.approx(312.5 * PS)


def test_reader_fails_on_an_unknown_port(tmp_path):
    body = case_body()
    body["corners"]["slow"]["word_msb[128]"] = {"min": 1.0, "max": 2.0}
    with pytest.raises(ValueError, match=re.escape("word_msb[128]")):
        lane.read_word_timing(write(tmp_path, body), "ss")


@pytest.mark.parametrize("port", ["word_msb[16]", "word_lsb[127]"])
def test_reader_fails_on_a_garbled_port_of_another_pin(tmp_path, port):
    body = case_body()
    body["corners"]["slow"][port] = {"min": 300.0, "max": 200.0}
    with pytest.raises(ValueError, match=re.escape(port)):
        lane.read_word_timing(write(tmp_path, body), "ss")


@pytest.mark.parametrize("entry", [
    {"min": 200.0, "max": "260.3"}, {"min": 200.0, "max": True}, {"min": None, "max": 260.0},
    {"min": 200.0, "max": math.nan}, {"min": 200.0, "max": math.inf}, {"min": 200.0}, 260.3,
    {"min": 270.0, "max": 260.0}, {"min": -5.0, "max": 260.0}, {"min": 200.0, "max": 800.0},
    {"min": 200.0, "max": 260.0, "rise": 250.0},
])
def test_reader_fails_on_a_garbled_delay(tmp_path, entry):
    body = case_body()
    body["corners"]["slow"]["word_lsb[7]"] = entry
    with pytest.raises(ValueError, match=re.escape("word_lsb[7]")):
        lane.read_word_timing(write(tmp_path, body), "ss")


def test_bench_fails_without_the_word_timing_file(tmp_path):
    bench = load_script("benches/lane.py", "lane_bench")
    with pytest.raises(SystemExit, match="no word timing file"):
        bench.word_delays(tmp_path / "absent.json", "ss")
    with pytest.raises(SystemExit, match="no timing corner"):
        bench.word_delays(CASE, "")
    assert bench.word_delays(CASE, "ff")[31] == pytest.approx(171 * PS)


# Word clock edges


def word_clock(falls, rises, stop):
    """A clock of linear 15 ps edges, mid-swing at the given falling and rising instants."""
    t = np.arange(0.0, stop, 0.25 * PS)
    edges = sorted([(x, -1) for x in falls] + [(x, 1) for x in rises])
    v = np.full(t.size, VDD if edges[0][1] < 0 else 0.0)
    for at, sense in edges:
        ramp = np.clip((t - at) / RAMP + 0.5, 0, 1)
        v = np.where(t >= at - RAMP / 2, VDD * (ramp if sense > 0 else 1 - ramp), v)
    return t, v


def test_word_clock_edges_launch_on_the_first_fall_after_reset():
    # clk_word falls once at power-up, after the bench's release but before the dividers leave
    # reset, and then a word apart from 1103.8 ps; the serializers' own clock rises 3 ps late
    # against clk_word's rising edges
    falls = [305 * PS] + [(1103.8 + 800 * n) * PS for n in range(2)]
    assert lane.RESET_RELEASE < falls[0] < lane.WORD_CLOCKS_FROM
    rises = [702 * PS, 1501.8 * PS, 2301.8 * PS]
    t, launch = word_clock(falls, rises, 2.4e-9)
    _, load = word_clock([x + 3 * PS for x in falls], [x + 3 * PS for x in rises], 2.4e-9)
    edge, loaded = lane.word_clock_edges(t, launch, load, VDD)
    assert edge == pytest.approx(1103.8 * PS, abs=0.05 * PS)
    assert loaded == pytest.approx(1504.8 * PS, abs=0.05 * PS)

    # The clocks swapped: the load edge is taken on clk_word, the launch on the serializers' clock
    edge, loaded = lane.word_clock_edges(t, load, launch, VDD)
    assert edge == pytest.approx(1106.8 * PS, abs=0.05 * PS)
    assert loaded == pytest.approx(1501.8 * PS, abs=0.05 * PS)


def test_word_clock_edges_tell_falling_from_rising():
    # The senses swapped: the first fall after reset is now at 702 ps
    falls = [702 * PS, 1501.8 * PS, 2301.8 * PS]
    rises = [305 * PS, 1103.8 * PS, 1903.8 * PS]
    t, v = word_clock(falls, rises, 2.4e-9)
    edge, load = lane.word_clock_edges(t, v, v, VDD)
    assert edge == pytest.approx(702 * PS, abs=0.05 * PS)
    assert load == pytest.approx(1103.8 * PS, abs=0.05 * PS)


def test_word_clock_edges_fail_without_a_steady_word_clock():
    t, v = word_clock([305 * PS, 1103.8 * PS], [702 * PS, 1501.8 * PS], 2.0e-9)
    with pytest.raises(ValueError, match="falls 1 times"):
        lane.word_clock_edges(t, v, v, VDD)
    t, v = word_clock([1103.8 * PS, 1905 * PS], [1501.8 * PS], 2.2e-9)
    with pytest.raises(ValueError, match="not a word apart"):
        lane.word_clock_edges(t, v, v, VDD)
    with pytest.raises(ValueError, match="falls"):
        lane.word_clock_edges(t, np.zeros(t.size), v, VDD)


def test_word_clock_edges_fail_without_a_load_edge():
    t, launch = word_clock([1103.8 * PS, 1903.8 * PS], [1501.8 * PS], 2.2e-9)
    with pytest.raises(ValueError, match="rises 0 times"):
        lane.word_clock_edges(t, launch, np.zeros(t.size), VDD)


# Launch times


def test_expected_setup_margin_takes_the_latest_port():
    delays = np.full(32, 250 * PS)
    delays[19] = 308 * PS
    margin, port = lane.expected_setup_margin(1138.4 * PS, 1541.7 * PS, delays)

    # 403.3 ps from launch to load, less 308 ps and half a 15 ps ramp
    assert margin == pytest.approx(87.8 * PS, abs=0.01 * PS)
    assert port == "word_lsb[3]"


def program_of(words):
    program = lane.Program()
    program.words = list(words)
    program.sections = {"prbs": (0, 16 * len(words))}
    return program


def pwl_points(text, name):
    match = re.search(rf"^V{name} {name}_src 0 PWL\((.*)\)$", text, re.MULTILINE)
    assert match, f"no source V{name}"
    return np.array([float(x) for x in match.group(1).split()]).reshape(-1, 2)


def test_each_word_bit_leaves_its_own_delay_after_the_edge():
    # Every bit toggles each word; bit k of the msb has delay 200 + k ps, of the lsb 300 + k ps
    program = program_of([(0x0000, 0xFFFF), (0xFFFF, 0x0000), (0x0000, 0xFFFF)])
    delays = np.concatenate([200 + np.arange(16), 300 + np.arange(16)]) * PS
    edge = 1103.8 * PS
    text = "\n".join(lane.word_sources(program, edge, delays, VDD))
    for name, delay, first in (("wm0", 200, 0.0), ("wm15", 215, 0.0), ("wl0", 300, VDD), ("wl9", 309, VDD)):
        points = pwl_points(text, name)
        assert points[0] == pytest.approx([0.0, first])

        # Word n starts its ramp at the edge n words on plus the delay, and is whole 15 ps later
        starts = points[1::2, 0]
        assert starts[:2] == pytest.approx((1103.8 + delay + np.array([800, 1600])) * PS, abs=1e-3 * PS)
        assert points[2::2, 0][:2] - starts[:2] == pytest.approx([RAMP, RAMP])
        assert points[2, 1] == pytest.approx(VDD - first)


def test_word_sources_want_every_port_delay():
    with pytest.raises(ValueError, match="32 word port delays"):
        lane.word_sources(program_of([(0, 0)]), 1.1e-9, np.zeros(16), VDD)


def test_lane_timing_keeps_the_edge_and_refuses_odd_figures():
    program = program_of([(0, 0)] * 4)
    delays = np.linspace(180, 230, 32) * PS
    timing = lane.lane_timing(program, 1103.8 * PS, delays)
    assert timing.word_edge == pytest.approx(1103.8 * PS)
    assert timing.word_delays == pytest.approx(delays)
    with pytest.raises(ValueError):
        lane.lane_timing(program, 1103.8 * PS, delays[:31])
    with pytest.raises(ValueError):
        lane.lane_timing(program, 1103.8 * PS, np.full(32, np.nan))
    with pytest.raises(ValueError):
        lane.lane_timing(program, 0.3e-9, delays)


def test_stimulus_carries_the_per_bit_launches():
    program = program_of([(0x0001, 0x8000), (0x0000, 0x0000)])
    delays = np.concatenate([np.full(16, 250 * PS), np.full(16, 290 * PS)])
    program.sections = {"p1100": (0, 16), "prbs": (16, 32)}
    program.deemphasis_from = 16
    timing = lane.lane_timing(program, 1103.8 * PS, delays)
    text = lane.stimulus(VDD, Codes(), program, timing, 0.54, 8 * PS)
    assert pwl_points(text, "wm0")[1, 0] == pytest.approx((1103.8 + 800 + 250) * PS, abs=1e-3 * PS)
    assert pwl_points(text, "wl15")[1, 0] == pytest.approx((1103.8 + 800 + 290) * PS, abs=1e-3 * PS)


# Clock deck


def test_clock_stimulus_holds_the_word_bus_and_carries_the_transmit_codes():
    text = lane.clock_stimulus(VDD, Codes(dq=(49, 31, 31, 13), ck=(50, 30, 32, 12), trim=2), 0.54, 8 * PS, 2.3e-9)
    assert "Vwm0 wm0_src 0 0" in text and "Vwl15 wl15_src 0 0" in text and "Vde2 de2_src 0 0" in text
    assert "Vdqc0_5 dqc0_5 0 PWL(0 0 5e-11 0.7)" in text and "Vdqc0_1 dqc0_1 0 0" in text
    assert "Vckc0_5 ckc0_5 0 PWL(0 0 5e-11 0.7)" in text and "Vckc0_0 ckc0_0 0 0" in text
    assert "Vckp0 ckp0 0 PWL(0 0 5e-11 0.7)" in text and "Vckp1 ckp1 0 0" in text
    assert "Vtrim1 trim1 0 PWL(0 0 5e-11 0.7)" in text and "Vtrim2 trim2 0 0" in text
    assert "Vrst rst_src 0 PWL(0 0.7 2.425e-10 0.7 2.575e-10 0)" in text
    assert not re.search(r"^V(strobe|th|tm|tl|term)", text, re.MULTILINE)
    assert text.rstrip().endswith(".tran 1p 2.3e-09 0 2e-12 uic")


def test_bench_fails_when_the_clock_deck_cannot_run(tmp_path, monkeypatch):
    bench = load_script("benches/lane.py", "lane_bench")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(SystemExit, match="word clock"):
        bench.word_clock(tmp_path, VDD, Codes(), 0.5, 0.0)
    assert (tmp_path / "lane_clock_stimulus.sp").is_file()


# Setup margin


def margin_record(edge, delays, words, clock_shift=0.0, load_shift=0.0):
    """clk_word falling at edge + n words and the serializers' clock rising 400 ps later, each moved
    by its shift; every port toggles each word, crossing mid-swing its delay plus half a ramp after
    the edge."""
    falls = edge + WORD * np.arange(words + 1)
    stop = edge + (words + 0.9) * WORD
    t, launch = word_clock(list(falls + clock_shift), list(falls[:-1] + 400 * PS + clock_shift), stop)
    _, load = word_clock(list(falls + load_shift), list(falls[:-1] + 400 * PS + load_shift), stop)
    nets = []
    for delay in delays:
        level = np.zeros(t.size)
        for n in range(1, words):
            at = edge + n * WORD + delay + RAMP / 2
            step = np.clip((t - at) / RAMP + 0.5, 0, 1)
            level = np.where(t >= at - RAMP / 2, VDD * (step if n % 2 else 1 - step), level)
        nets.append(level)
    return t, launch, load, nets


def margin_timing(edge, delays):
    return lane.lane_timing(program_of([(0, 0)] * 4), edge, delays)


@pytest.mark.parametrize("latest", [3, 28])
def test_setup_margin_finds_the_latest_port(latest):
    edge = 1103.8 * PS
    delays = np.full(32, 200 * PS)
    delays[latest] = 330 * PS
    t, launch, load, nets = margin_record(edge, delays, 4, load_shift=4 * PS)
    margin, port, word, stray = lane.word_setup_margin(t, launch, load, nets, VDD, margin_timing(edge, delays), 4)

    # 400 ps from fall to rise and the load clock 4 ps late, less 330 ps and half a 15 ps ramp
    assert margin == pytest.approx(66.5 * PS, abs=0.1 * PS)
    assert port == lane.WORD_PORTS[latest]
    assert word in (1, 2, 3)
    assert stray < 0.1 * PS


def test_setup_margin_goes_negative_past_the_load_edge():
    edge = 1103.8 * PS
    delays = np.full(32, 420 * PS)
    t, launch, load, nets = margin_record(edge, delays, 3)
    margin, _, _, _ = lane.word_setup_margin(t, launch, load, nets, VDD, margin_timing(edge, delays), 3)
    assert margin == pytest.approx(-27.5 * PS, abs=0.1 * PS)


def test_setup_margin_fails_when_the_deck_clock_is_not_the_clock_deck_one():
    edge = 1103.8 * PS
    delays = np.full(32, 200 * PS)
    t, launch, load, nets = margin_record(edge, delays, 3, clock_shift=1.5 * PS)
    assert lane.word_setup_margin(t, launch, load, nets, VDD, margin_timing(edge, delays), 3)[3] == pytest.approx(
        1.5 * PS, abs=0.1 * PS)
    t, launch, load, nets = margin_record(edge, delays, 3, clock_shift=2.5 * PS)
    with pytest.raises(ValueError, match="clock deck"):
        lane.word_setup_margin(t, launch, load, nets, VDD, margin_timing(edge, delays), 3)


def test_setup_margin_fails_when_no_bit_moves():
    edge = 1103.8 * PS
    delays = np.full(32, 200 * PS)
    t, launch, load, _ = margin_record(edge, delays, 3)
    with pytest.raises(ValueError, match="no word bit"):
        lane.word_setup_margin(t, launch, load, [np.zeros(t.size)] * 32, VDD, margin_timing(edge, delays), 3)
