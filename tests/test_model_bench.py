import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from akapam import blocks
from script_loader import load_script

ROOT = Path(__file__).resolve().parents[1]


def bench():
    return load_script("benches/model.py", "model_bench")


class Corner:
    name, vdd, duty, skew_ps = "tt", 0.7, 0.54, 8.0


def transmitter_ports(deck):
    text = (ROOT / "benches" / "model" / deck).read_text().replace("\n+", " ")
    line = next(l for l in text.splitlines() if l.startswith("Xtx "))
    return set(line.split()[1:-1])


def driven(stimulus):
    nets = set()
    for line in stimulus.splitlines():
        words = line.split()
        if words and words[0][0] in "VR":
            nets.add(words[1] if words[0][0] == "V" else words[2])
        elif words and words[0][0] == "X" and words[-1] == "reset_retime":
            nets.add(words[3])
    return nets


@pytest.mark.parametrize("deck", ["dq_pad.sp", "ck_pad.sp"])
def test_stimulus_drives_every_transmitter_input(deck):
    model_bench = bench()
    if deck == "dq_pad.sp":
        stimulus = model_bench.transmitter_stimulus(Corner(), blocks.step_symbols(), 2, [51, 32, 32, 12], 4e-9)
    else:
        stimulus = model_bench.clock_lane_stimulus(Corner(), 2, [51, 32, 32, 12])
    inside = {"0", "txpad", "bus", "clk1g25", "vdd_tx"}
    missing = transmitter_ports(deck) - driven(stimulus) - inside
    assert not missing


def test_clock_lane_pattern_is_written_from_1010_to_0101():
    model_bench = bench()
    stimulus = model_bench.clock_lane_stimulus(Corner(), 2, [51, 32, 32, 12])
    sources = {words[0]: words[3:] for words in (l.split() for l in stimulus.splitlines()) if words}
    for slot in range(4):
        values = [float(x) for x in " ".join(sources[f"Vp{slot}"]).strip("PWL()").split()]
        before, after = values[1], values[-1]
        assert (before > 0) == (slot % 2 == 0) and (after > 0) == (slot % 2 == 1)
        assert values[2] == pytest.approx(model_bench.CLOCK_PATTERN_WRITE)


def test_stimulus_sets_the_codes_it_is_given():
    model_bench = bench()
    stimulus = model_bench.transmitter_stimulus(Corner(), blocks.step_symbols(), 2, [51, 32, 32, 12])
    assert re.search(r"^Vtrim2 trim2 0 ", stimulus, re.MULTILINE)
    high = {words[1] for words in (l.split() for l in stimulus.splitlines())
            if words and re.fullmatch(r"V(c\d_\d|trim\d)", words[0]) and not words[-1].startswith("0)")}
    assert {"trim1", "c0_5", "c0_4", "c0_1", "c0_0", "c1_5", "c3_3", "c3_2"} <= high
    assert not {"trim2", "trim0"} & high and "c1_4" not in high


def test_clock_settings_from_the_environment_fail_clearly(monkeypatch):
    model_bench = bench()
    for name, value in (("SIGNOFF_DIR", "/tmp"), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("AKAPAM_CLOCK_DUTY", "fifty")
    with pytest.raises(SystemExit):
        model_bench.Corner()
    monkeypatch.setenv("AKAPAM_CLOCK_DUTY", "0.54")
    monkeypatch.setenv("AKAPAM_CLOCK_SKEW_PS", "80")
    with pytest.raises(SystemExit):
        model_bench.Corner()
    monkeypatch.setenv("AKAPAM_CLOCK_SKEW_PS", "-6")
    corner = model_bench.Corner()
    assert (corner.duty, corner.skew_ps) == (0.54, -6.0)


def test_run_codes_centre_the_bench_errors():
    model_bench = bench()
    table = np.arange(64) * 0.4
    codes = model_bench.run_codes(table, Corner())
    assert abs(codes[0] - codes[1] - 20) <= 1 and abs(codes[0] - codes[3] - 40) <= 1
    assert min(codes) >= 0 and max(codes) <= 63


def test_logic_on_a_missing_plant_file_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="logic did not run"):
        bench().close_logic_around_plant(tmp_path / "plant.json", tmp_path / "logic")


def test_receiver_termination_from_the_level_table():
    from akapam.channel import load_rlgc

    model_bench = bench()
    rlgc = load_rlgc(ROOT / "channel" / "rlgc.toml")
    series = rlgc.r_dc * rlgc.length
    levels = np.zeros((8, 4, 2, 2))
    for up in range(4):
        tx = 0.7 * (3 + up) / 6
        levels[:, up, :, 0] = tx
        levels[:, up, :, 1] = 0.7 + (tx - 0.7) * 30 / (30 + series)
    assert model_bench.receiver_termination(levels, rlgc, 0.7) == pytest.approx(30.0)
    levels[:, :, :, 1] = levels[:, :, :, 0]
    with pytest.raises(ValueError):
        model_bench.receiver_termination(levels, rlgc, 0.7)


@pytest.mark.parametrize("source, termination", [(46.0, 30.0), (30.0, 46.0)])
def test_driver_resistance_from_the_level_table(source, termination):
    from akapam.channel import load_rlgc

    model_bench = bench()
    rlgc = load_rlgc(ROOT / "channel" / "rlgc.toml")
    load = rlgc.r_dc * rlgc.length + termination
    levels = np.zeros((8, 4, 2, 2))
    for up in range(4):
        levels[:, up, :, 0] = 0.7 - 0.7 * (1 - up / 3) * load / (source + load)
    assert model_bench.driver_resistance(levels, rlgc, 0.7, termination) == pytest.approx(source)
    # a pad held at VDD has no driver behind it
    levels[..., 0] = 0.7
    with pytest.raises(ValueError):
        model_bench.driver_resistance(levels, rlgc, 0.7, termination)


BUSY = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end:\n    pass\n"


def test_cpu_seconds_count_a_child_run_from_a_worker_thread():
    model_bench = bench()
    before = model_bench.cpu_seconds()
    with ThreadPoolExecutor(1) as pool:
        pool.submit(subprocess.run, [sys.executable, "-c", BUSY], check=True).result()
    assert 0.45 <= model_bench.cpu_seconds() - before < 0.9


TINY = """* tiny block run
.include stimulus.inc
R1 a 0 1k
.control
tran 1p 1n
rusage all
.endc
.end
"""


def tiny_run(tmp_path, monkeypatch, deck):
    model_bench = bench()
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "tiny.sp").write_text(deck)
    monkeypatch.setattr(model_bench, "DECKS", decks)
    corner = Corner()
    corner.folder, corner.header, corner.netlist = tmp_path / "run", "header.spice", "cells.spice"
    return model_bench, corner


def test_block_run_keeps_to_its_folder_and_logs_its_cpu(tmp_path, monkeypatch, capsys):
    model_bench, corner = tiny_run(tmp_path, monkeypatch, TINY)
    folder = model_bench.run_deck(corner, "tiny", "V1 a 0 SIN(0 1 1e9)\n")
    assert folder == tmp_path / "run" / "tiny"
    assert [path.name for path in (tmp_path / "run").iterdir()] == ["tiny"]
    assert {path.name for path in folder.iterdir()} == {"tiny.sp", "tiny.log", "blocks.inc", "stimulus.inc",
                                                        ".spiceinit"}
    assert [path.name for path in (tmp_path / "decks").iterdir()] == ["tiny.sp"]
    assert re.search(r"# tiny: \d+ s, \d+ CPU s, ngspice analysis [0-9.]+ s", capsys.readouterr().out)


def test_block_run_that_does_not_finish_stops_the_bench(tmp_path, monkeypatch):
    model_bench, corner = tiny_run(tmp_path, monkeypatch, TINY.replace("rusage all\n", ""))
    with pytest.raises(SystemExit, match="did not finish"):
        model_bench.run_deck(corner, "tiny", "V1 a 0 1\n")


def test_block_run_without_its_stimulus_stops_the_bench(tmp_path, monkeypatch):
    model_bench, corner = tiny_run(tmp_path, monkeypatch, TINY)
    with pytest.raises(SystemExit, match="ngspice exit"):
        model_bench.run_deck(corner, "tiny")


def env_corner(tmp_path, monkeypatch):
    model_bench = bench()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n")
    for variable, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                            ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(variable, value)
    return model_bench, model_bench.Corner()


def trip_record(folder, flip_low=20, flip_high=12, vdd=0.7):
    """A trip deck's waves: each comparator's q high until its flip decision, references ramping 0.1 mV a decision."""
    clock, first = 1.6e-9, 0.8e-9
    t = np.arange(0, 64e-9, 0.1e-9)
    decision = np.floor((t - first) / clock).astype(int)
    columns = {"time": t, "v(clk)": np.zeros(t.size)}
    for key, flip in (("low", flip_low), ("high", flip_high)):
        columns[f"v({key}_q)"] = np.where(decision < flip, vdd, 0.0)
    columns["v(low_ref)"] = 0.378 + 4e-3 * t / 64e-9
    columns["v(high_ref)"] = 0.618 + 4e-3 * t / 64e-9
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[n][i]:.9g}" for n in names) for i in range(t.size)]
    (folder / "detector_trip.txt").write_text("\n".join(rows) + "\n")


def test_comparator_figures_from_the_trip_deck(tmp_path):
    model_bench = bench()
    trip_record(tmp_path)
    offsets, steps = model_bench.comparator_figures(tmp_path, 0.7)

    # Flips between decisions 19 and 20 (low) and 11 and 12 (high); the reference starts 2 mV
    # under the input and is 0.05 mV up at the first decision, then 0.1 mV a decision
    assert offsets["low"] == pytest.approx(-2 + 0.05 + 0.1 * 19.5, abs=0.005)
    assert offsets["high"] == pytest.approx(-2 + 0.05 + 0.1 * 11.5, abs=0.005)
    assert steps["low"] == pytest.approx(0.1, abs=1e-3) and steps["high"] == pytest.approx(0.1, abs=1e-3)

    trip_record(tmp_path, flip_low=0)
    with pytest.raises(ValueError):
        model_bench.comparator_figures(tmp_path, 0.7)


def test_slicer_figures_without_their_runs_fail(tmp_path, monkeypatch):
    model_bench, corner = env_corner(tmp_path, monkeypatch)
    levels = np.zeros((8, 4, 2, 2))
    for up in range(4):
        levels[:, up, :, 0] = 0.7 * (3 + up) / 6
        levels[:, up, :, 1] = 0.7 - (0.7 - levels[:, up, :, 0]) / 2
    with pytest.raises(SystemExit, match="unreadable"):
        model_bench.slicer_figures(corner, {"levels": levels})
    trip_record(tmp_path / "comparator")
    with pytest.raises(SystemExit, match="unreadable"):
        model_bench.slicer_figures(corner, {"levels": levels})


def test_aperture_stimulus_sweeps_every_threshold_pad(tmp_path, monkeypatch):
    model_bench, corner = env_corner(tmp_path, monkeypatch)
    text = model_bench.aperture_stimulus(corner, [20, 34, 48], [63, 64, 66])
    for name in ("pad_l_src", "pad_m_src", "pad_h_src", "ci_src", "cqb_src", "l5", "h0"):
        assert re.search(rf"\b{name}\b", text), name
    assert ".ic v(vrefm)=0.5359" in text
    deck = (ROOT / "benches" / "model" / "aperture.sp").read_text()
    driven_nets = driven(text)
    for net in ("h5", "m0", "l3"):
        assert net in driven_nets and re.search(rf"\b{net}\b", deck)
    # every slicer's trim nets are driven, low 63 (0111111), middle 64 (1000000), high 66 (1000010)
    trims = [nets[3:10] for nets in deck_nets("aperture.sp", "Xsa") if nets[0].startswith("pad_")]
    assert len(trims) == 12 and not {net for nets in trims for net in nets} - driven_nets
    finals = {words[1]: words[-1] for words in (line.split() for line in text.splitlines()) if len(words) > 3}
    on, off = f"{corner.vdd:.4g})", "0)"
    levels = {"st2l6": off, "st2l0": on, "st1m6": on, "st1m0": off, "st3h6": on, "st3h1": on, "st3h0": off}
    for net, level in levels.items():
        assert finals[net] == level, net


def test_trim_codes_follow_the_search_on_the_spot_trips():
    model_bench = bench()
    # trips of +30, -0.2 and -30 mV at codes 0, 64 and 127: code 64 leaves +0.2 mV, 63 about -0.27
    codes, tables = model_bench.trim_codes([[0.030, -0.0002, -0.030], [0.030, 0.0002, -0.030],
                                            [0.020, 0.0050, -0.010]])
    assert codes[0] == 63 and codes[1] == 64
    assert tables[2][codes[2]] == pytest.approx(0.0, abs=0.25)
    assert codes[2] > 64
    with pytest.raises(SystemExit, match="reach"):
        model_bench.trim_codes([[-0.010, -0.020, -0.030]])
def levels_table():
    levels = np.zeros((8, 4, 2, 2))
    for up in range(4):
        levels[:, up, :, 0] = 0.7 * (3 + up) / 6
        levels[:, up, :, 1] = 0.7 - (0.7 - 0.7 * (3 + up) / 6) * 0.8
    return levels


def deck_nets(deck, prefix):
    """Nets of every instance line in a deck whose instance name starts with prefix."""
    text = (ROOT / "benches" / "model" / deck).read_text().replace("\n+", " ")
    return [line.split()[1:-1] for line in text.splitlines() if line.startswith(prefix)]


def test_prbs_stimulus_drives_the_transmitter_ladder_and_slicer_clocks():
    model_bench = bench()
    stimulus = model_bench.prbs_stimulus(Corner(), 2, [51, 32, 32, 12], levels_table(), 30e-12)
    inside = {"0", "txpad", "bus", "clk1g25", "vdd_tx"}
    assert not transmitter_ports("dq_prbs.sp") - driven(stimulus) - inside
    ladder = set(deck_nets("dq_prbs.sp", "Xladder")[0][:18])
    assert not ladder - driven(stimulus)
    clocks = {words[2] for words in deck_nets("dq_prbs.sp", "Xsa")}
    assert clocks == {"sck0", "sck1", "sck2", "sck3"} and not clocks - driven(stimulus)
    assert len(deck_nets("dq_prbs.sp", "Xsa")) == 12 and len(deck_nets("dq_prbs.sp", "Xsr")) == 12
    # de-emphasis register written to the PRBS code, 2 = de1 only
    finals = {words[0]: words[-1] for words in (l.split() for l in stimulus.splitlines()) if words}
    assert finals["Vde1"] != "0)" and finals["Vde0"] == "0)" and finals["Vde2"] == "0)"


def test_prbs_thresholds_sit_between_the_receive_levels():
    model_bench = bench()
    thresholds = model_bench.eye_thresholds(levels_table(), 2, 0.7)
    receive = levels_table()[2, :, 0, 1]
    for u, tap in enumerate(thresholds):
        assert receive[u] < 0.7 * (0.5 + tap / 128) < receive[u + 1]


def test_window_stimulus_gives_every_copy_its_own_code_and_holds_1010():
    model_bench = bench()
    window = [81, 83, 85, 87, 89, 91, 93]
    stimulus = model_bench.window_stimulus(Corner(), 0, [55, 32, 30, 8], [19, 33, 48], window, 27)
    copies = deck_nets("rx_clock.sp", "Xretime_")
    assert len(copies) == model_bench.WINDOW_COPIES == len(window)
    # the line takes each copy's code from its retiming flops
    for retime, line in zip(copies, deck_nets("rx_clock.sp", "Xstrobe_")):
        assert line[2:9] == retime[9:16]
    sources = {words[1]: words for words in (l.split() for l in stimulus.splitlines()) if words and words[0][0] == "V"}
    for nets, code in zip(copies, window):
        bits = nets[2:9]
        assert set(bits) <= set(sources)
        value = sum(1 << (6 - n) for n, net in enumerate(bits) if not sources[net][-1].startswith("0)"))
        assert value == code
    for slot in range(4):
        assert sources[f"p{slot}_src"][4:] == sources[f"p{slot}_src"][4:6] + sources[f"p{slot}_src"][6:]
        assert float(sources[f"p{slot}_src"][-1].rstrip(")")) == (0.7 if slot % 2 == 0 else 0.0)
    inside = {"0", "txpad", "bus", "clk1g25", "vdd_tx"}
    assert not transmitter_ports("rx_clock.sp") - driven(stimulus) - inside
    assert "xstrobe_w6.g_seg5" in stimulus and "v(vrefm)" in stimulus
    # every copy's duty trim on the one code, 27 = 011011
    for trim in deck_nets("rx_clock.sp", "Xtrim_"):
        assert trim[2:8] == ["dt5", "dt4", "dt3", "dt2", "dt1", "dt0"]
    ones = [b for b in range(6) if not sources[f"dt{b}"][-1].startswith("0)")]
    assert ones == [0, 1, 3, 4]


def test_strobe_deck_runs_the_duty_trim_at_32_and_at_its_ends():
    model_bench = bench()
    codes = {}
    for nets in deck_nets("strobe.sp", "Xtrim_"):
        codes[nets[1]] = sum(1 << (5 - n) for n, net in enumerate(nets[2:8]) if net == "vdd")
    assert codes == {**{f"trimmed_c{c}": 32 for c in model_bench.STROBE_CODES},
                     "trimmed_c64t0": 0, "trimmed_c64t63": 63}
    stimulus = model_bench.strobe_stimulus(Corner())
    assert "xstrobe_c64t0.g_seg4" in stimulus and "xstrobe_c64t63.g_seg4" in stimulus


def _quarter_clocks(t, first, spacing):
    """Four 5 GHz slicer clocks rising at first, first + s0, ... (s the four spacings)."""
    rises = np.cumsum([first] + list(spacing[:3]))
    return [0.7 * (((t - r) % 200e-12) < 100e-12) for r in rises]


def test_receive_clock_section_from_a_strobe_run(tmp_path):
    model_bench = bench()
    t = np.arange(0, 2.2e-9, 0.5e-12)
    tags = [f"c{c}" for c in model_bench.STROBE_CODES] + ["c64t0", "c64t63"]
    # I-to-Q error at trim 32 of +0.5 ps at strobe 64 and +1 ps elsewhere; trim ends -6 and +6 ps
    errors = {tag: 1.0e-12 for tag in tags}
    errors.update({"c64": 0.5e-12, "c64t0": -5.5e-12, "c64t63": 6.5e-12})
    columns, names = [], []
    for tag in tags:
        e = errors[tag]
        pad_high = 51e-12 if tag == "c0" else 50e-12
        pad = 0.5 + 0.1 * (((t - 7e-12) % 100e-12) < pad_high)
        names.append(f"pad_{tag}")
        columns.append(pad)
        for p, clock in enumerate(_quarter_clocks(t, 23e-12, [50e-12 + e, 50e-12 - e] * 2)):
            names.append(f"sck{p}_{tag}")
            columns.append(clock)
    lines = ["time " + " ".join(names)] + [" ".join(f"{x:.6e}" for x in row)
                                            for row in np.column_stack([t] + columns)]
    (tmp_path / "strobe.txt").write_text("\n".join(lines) + "\n")
    section = model_bench.receive_clock_section(tmp_path, 0.7)
    assert section["trim_ps"][32] == 0.0
    assert section["trim_ps"][0] == pytest.approx(-6.0, abs=0.05)
    assert section["trim_ps"][63] == pytest.approx(6.0, abs=0.05)
    path = dict(zip(section["strobe_codes"], section["path_ps"]))
    # square waves on a 0.5 ps grid read to about a tenth of a picosecond
    assert path[64] == pytest.approx(0.5, abs=0.1)
    assert path[0] == pytest.approx(0.0, abs=0.1)
    assert path[127] == pytest.approx(1.0, abs=0.1)


def test_receive_mid_symbol_is_half_a_ui_after_the_crossings(tmp_path):
    model_bench = bench()
    t = np.arange(0, 4.2e-9, 0.5e-12)
    crossing = 13e-12
    phase = ((t - crossing) % 200e-12) / 200e-12
    v = 0.5 + 0.1 * np.sign(np.sin(2 * np.pi * phase)) * np.minimum(1, np.abs(np.sin(2 * np.pi * phase)) * 20)
    (tmp_path / "dq_pad.txt").write_text("time rxpad\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)))
    assert model_bench.receive_mid_symbol(tmp_path) == pytest.approx(crossing + 25e-12, abs=0.3e-12)
    (tmp_path / "dq_pad.txt").write_text("time rxpad\n0 0.5\n1e-9 nan\n")
    with pytest.raises(ValueError):
        model_bench.receive_mid_symbol(tmp_path)


def test_missing_or_garbled_receive_clock_run_stops_the_bench(tmp_path):
    model_bench = bench()

    class Folder:
        folder = tmp_path
        vdd = 0.7
    (tmp_path / "rx_clock").mkdir()
    with pytest.raises(SystemExit, match="receive clock run"):
        model_bench.receive_clock_window(Folder(), {}, [81, 83], {"thresholds": [19, 33, 48]})
    (tmp_path / "rx_clock" / "rx_clock.txt").write_text("time rxpad full_w0\n0 0.1 0.2\n1e-9 0.3 0.4\n")
    with pytest.raises(SystemExit, match="receive clock run"):
        model_bench.receive_clock_window(Folder(), {}, [81, 83], {"thresholds": [19, 33, 48]})
