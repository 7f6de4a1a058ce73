#!/usr/bin/env python3
"""Receiver clock path from the CK pad to the slicer clocks, per strobe code."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akapam import ngspice  # noqa: E402
from akapam.driver import edge_10_90  # noqa: E402
from akapam.lane import sampling_spacing, smooth_clock, strobe_initial  # noqa: E402
from akapam.waves import crossings, pwl, read_wrdata  # noqa: E402

PERIOD = 100e-12
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, scale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=105, scale=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-10, scale=0.8),
}
BLOCKS = ["clock_receiver", "strobe_retime", "strobe_delay", "divider", "sampling_clock_buffer"]
STROBE_PROBES = ["rxo"] + [f"xsd.s{k}" for k in range(1, 26, 2)] + ["sdo"]
PROBES = ["pad", *STROBE_PROBES, "ck", "ckb", "i", "q", "ib", "qb",
          "out0", "out1", "out2", "out3"]
DIVIDER_PROBES = ["ck", "i", "q", "ib", "qb", "out0", "out1", "out2", "out3"]

# Slicer clock load per output: 24 gates of 0.6 fF (this pin's 3 and 21 of the other pins)
# and 1 fF of wire for each of the eight pin taps.
SLICER_LOAD = 24 * 0.6e-15 + 8e-15


# measurement

def trace_back(end, stages):
    """Delay from the first stage to an edge at time `end`, going back one stage at a time.

    `stages` lists the crossing times of each probe before the last one, from the source forward.
    At every stage the latest crossing before the current time is taken, so each stage must be
    shorter than a period.
    """
    time = end
    for times in reversed(stages):
        earlier = np.asarray(times)[np.asarray(times) < time]
        if earlier.size == 0:
            raise ValueError("no earlier crossing to trace back to")
        time = earlier[-1]
    return end - time


def delay_table(codes, delays):
    """Range, largest step, smallest step and monotonicity of a delay-against-code sweep."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.shape != delays.shape or not np.all(np.diff(codes) == 1):
        raise ValueError("codes must be consecutive and match the delays")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delay table holds non-finite values")
    steps = np.diff(delays)
    return dict(range=delays[-1] - delays[0], max_step=steps.max(), min_step=steps.min(),
                monotonic=bool(np.all(steps > 0)))


# decks

def corner_params(corner, wscale=None):
    """The corner's .param line for a run outside signoff, whose header carries its own."""
    if wscale is not None and os.environ.get("SIGNOFF_HEADER"):
        raise ValueError("under signoff the wire scale comes from the corner (--at wscale=...)")
    if wscale is not None and not wscale > 0:
        raise ValueError(f"wire scale must be positive, got {wscale}")
    c = CORNERS[corner]
    return f".param vdd={c['vdd']} rscale={c['scale']} cscale={c['scale']} wscale={1.0 if wscale is None else wscale}"


def header(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    c = CORNERS[corner]
    lines = [f".include /opt/pdk/asap7/models/ngspice/7nm_{c['process']}.pm", f".temp {c['temp']}",
             f".param vdd={c['vdd']} rscale={c['scale']} cscale={c['scale']} wscale=1.0"]
    return lines + [f".include {ROOT}/spice/rx/{name}.sp" for name in BLOCKS]


def code_sources(code, vdd, change=None):
    """Code pins at static levels, or a list of (time, code) changes with 15 ps edges."""
    lines = []
    for bit in range(7):
        if change is None:
            level = vdd if code >> bit & 1 else 0.0
            lines.append(f"Vcode{bit} cs{bit} 0 {level}")
        else:
            points = [f"0 {vdd if code >> bit & 1 else 0.0}"]
            previous = code
            for time, new in change:
                if (new ^ previous) >> bit & 1:
                    old_level = vdd if previous >> bit & 1 else 0.0
                    new_level = vdd if new >> bit & 1 else 0.0
                    points.append(f"{time:.4e} {old_level} {time + 15e-12:.4e} {new_level}")
                previous = new
            lines.append(f"Vcode{bit} cs{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rcode{bit} cs{bit} code{bit} 200")
    # the start skips the operating point, so the strobe's code filters start settled
    return lines + strobe_initial("xsd", code, vdd)


def divider_lines():
    """Divider, sampling clock buffer and slicer loads behind ck and ckb."""
    return ["Xdv ck ckb reset i q ib qb vdd vss divider",
            "Cw_i i 0 1f", "Cw_q q 0 1f", "Cw_ib ib 0 1f", "Cw_qb qb 0 1f",
            "Xbf i q ib qb out3 out2 out1 out0 vdd vss sampling_clock_buffer",
            *[f"Cload{p} out{p} 0 {SLICER_LOAD:.4e}" for p in range(4)]]


def control(analysis, probes):
    return [".control", "set num_threads=1", analysis, "set wr_vecnames",
            "wrdata waves.txt " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]


def path_deck(corner, vdd, code, stop, change=None, mean=None, probes=PROBES):
    """CK pad source and channel stand-in, then the whole clock path with its loads."""
    mean = (vdd + vdd / 2) / 2 if mean is None else mean
    source_mean = 2 * mean - vdd
    low, high = round(source_mean - vdd / 2, 6), round(source_mean + vdd / 2, 6)
    lines = ["* receiver clock path", *header(corner),
             "* KLU gives the same waves in a fifth less time",
             ".options klu",
             "Vdd vdd 0 pwl(0 0 50p {vdd})", "Vss vss 0 0",
             "* POD clock: 40 ohm Thevenin with 12 ps edges, low-pass to about 0.18 V at the pad",
             "* Its tanh edges have the 10-90 % time of a 12 ps ramp and no breakpoints to cut the step.",
             smooth_clock("src", "src", high - low, 6e-12, 0.5, PERIOD, edge=0.8 * 12e-12, low=low),
             "Rsrc src pad 40", "Clowpass pad 0 1.65p", "Cpad pad 0 150f", "Rterm pad vdd 40",
             "* reference ladder tap: 2 kohm source with its decoupling",
             f"Vref vref_source 0 {mean}", "Rref vref_source vref 2k", "Cref vref 0 50f",
             "Xrx pad vref rxo vdd vss clock_receiver", "Cw_rxo rxo 0 1f",
             *code_sources(code, vdd, change),
             "Vreset reset 0 pwl(0 {vdd} 300p {vdd} 315p 0)",
             "Xrt rxo reset code6 code5 code4 code3 code2 code1 code0",
             "+ line6 line5 line4 line3 line2 line1 line0 vdd vss strobe_retime",
             *[f"Cw_line{bit} line{bit} 0 1f" for bit in range(7)],
             "Xsd rxo sdo line6 line5 line4 line3 line2 line1 line0 vdd vss strobe_delay",
             "Cw_sdo sdo 0 1f",
             "* phase buffer stand-in: two inverters for ck, inverter and pass gate for ckb",
             "Npb1 pbm sdo vdd vdd pmos_lvt l=20n nfin=4", "Npb2 pbm sdo 0 0 nmos_lvt l=20n nfin=4",
             "Npb3 ck pbm vdd vdd pmos_lvt l=20n nfin=8", "Npb4 ck pbm 0 0 nmos_lvt l=20n nfin=8",
             "Npb5 pbn sdo vdd vdd pmos_lvt l=20n nfin=8", "Npb6 pbn sdo 0 0 nmos_lvt l=20n nfin=8",
             "Npb7 ckb 0 pbn vdd pmos_lvt l=20n nfin=8", "Npb8 ckb vdd pbn 0 nmos_lvt l=20n nfin=8",
             "Cw_ck ck 0 1f", "Cw_ckb ckb 0 1f", *divider_lines(),
             *control(f"tran 0.5p {stop:.4e} 0 0.5p uic", probes)]
    return "\n".join(lines) + "\n"


def divider_deck(corner, vdd, stop):
    """Divider and buffer alone, driven by an exact complementary 50 % clock."""
    lines = ["* divider quadrature", *header(corner), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vreset reset 0 pwl(0 {vdd} 300p {vdd} 315p 0)",
             "Vck cks 0 pulse(0 {vdd} 0 12p 12p 38p 100p)", "Rck cks ck 100",
             "Vckb ckbs 0 pulse({vdd} 0 0 12p 12p 38p 100p)", "Rckb ckbs ckb 100",
             "Cw_ck ck 0 1f", "Cw_ckb ckb 0 1f", *divider_lines(),
             *control(f"tran 0.5p {stop:.4e} 0 0.5p", DIVIDER_PROBES)]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, names):
    ngspice.run(deck, folder, "deck")
    if not (folder / "waves.txt").exists():
        raise RuntimeError(f"simulation in {folder} wrote no waves")
    return read_wrdata(folder / "waves.txt", names)


# figures

def path_edges(t, wave, vdd, settle):
    """Crossing times at every probe, rising and falling, after the receiver has settled."""
    pad = wave["pad"][t > settle]
    mid = (pad.max() + pad.min()) / 2
    edges = {}
    for name, v in wave.items():
        level = mid if name == "pad" else vdd / 2
        edges[name] = {edge: crossings(t, v, level, edge) for edge in ("rise", "fall")}
    return edges


def path_delay(edges, phase, after):
    """Pad mid-level crossing to the first rising edge of out<phase> after `after`."""
    # out0 and out2 follow rising ck (rising pad), out1 and out3 rising ckb (falling pad)
    edge = "rise" if phase in (0, 2) else "fall"
    chain = [edges[n][edge] for n in ["pad", *STROBE_PROBES]]
    chain.append(edges["ck" if edge == "rise" else "ckb"]["rise"])
    chain.append(edges[["i", "q", "ib", "qb"][phase]]["rise"])
    end = edges[f"out{phase}"]["rise"]
    return trace_back(end[end > after][0], chain)


def high_time(edges, name, after):
    rise = edges[name]["rise"]
    rise = rise[rise > after]
    fall = edges[name]["fall"]
    widths = [fall[fall > r][0] - r for r in rise[:-1]]
    return float(np.mean(widths))


def quadrature_error(rising):
    """Worst departure from 50 ps between successive rising edges of i, q, ib, qb."""
    first = rising[0][rising[0] > rising[0][0]][0]
    times = [first] + [r[r > first][0] for r in rising[1:]]
    times.append(rising[0][rising[0] > first][0])
    return float(np.max(np.abs(np.diff(times) - PERIOD / 2)))


def run_path(corner, vdd, folder):
    # The last edge read is the first slicer clock rise after 1.5 ns, by 1.71 ns at ss and code 127
    settle = 1.2e-9
    for code in (0, 64, 127):
        t, wave = simulate(folder / f"code{code}", path_deck(corner, vdd, code, 1.8e-9), PROBES)
        edges = path_edges(t, wave, vdd, settle)
        after = settle + 0.3e-9
        for phase in range(4):
            print(f"path_code{code}_out{phase}_ps = {path_delay(edges, phase, after) * 1e12:.2f}")
        if code == 0:
            print(f"receiver_duty_error_ps = {(high_time(edges, 'rxo', settle) - PERIOD / 2) * 1e12:.2f}")
            rising = [edges[n]["rise"][edges[n]["rise"] > settle] for n in ("out0", "out1", "out2", "out3")]
            print(f"path_quadrature_error_ps = {quadrature_error(rising) * 1e12:.2f}")
            for p in range(4):
                rise = edge_10_90(t, wave[f"out{p}"], 0, vdd, settle)
                fall = edge_10_90(t, wave[f"out{p}"], vdd, 0, settle)
                print(f"buffer_out{p}_rise_ps = {rise * 1e12:.2f}")
                print(f"buffer_out{p}_fall_ps = {fall * 1e12:.2f}")
        end = edges["sdo"]["rise"][edges["sdo"]["rise"] > after][0]
        strobe = trace_back(end, [edges[n]["rise"] for n in STROBE_PROBES[:-1]])
        print(f"strobe_code{code}_ps = {strobe * 1e12:.2f}")


def run_receiver(corner, vdd, folder):
    probes = ["pad", "rxo"]
    for mean in (0.45, 0.525, 0.6):
        name = f"cm{int(mean * 1000)}"
        t, wave = simulate(folder / name, path_deck(corner, vdd, 0, 1.8e-9, mean=mean, probes=probes), probes)
        edges = path_edges(t, wave, vdd, 1.2e-9)
        print(f"receiver_duty_error_{name}_ps = {(high_time(edges, 'rxo', 1.2e-9) - PERIOD / 2) * 1e12:.2f}")


def run_step(corner, vdd, folder, low=63):
    """Code low <-> low+1, each change 4 periods and 6.25 ps after the last."""
    start, interval = 1.5e-9, 4 * PERIOD + PERIOD / 16
    changes = [(start + n * interval, low + 1 if n % 2 == 0 else low) for n in range(16)]
    stop = start + 16 * interval + 0.5e-9
    probes = ["pad", "out0", "out1", "out2", "out3"]
    t, wave = simulate(folder / f"step{low}", path_deck(corner, vdd, low, stop, change=changes,
                                                        probes=probes), probes)
    worst = 0.0
    slips = 0
    for p in range(4):
        rise = crossings(t, wave[f"out{p}"], vdd / 2, "rise")
        rise = rise[rise > start - 2 * PERIOD]
        gaps = np.diff(rise)
        worst = max(worst, float(np.max(np.abs(gaps - 2 * PERIOD))))
        slips += int(np.sum(np.abs(gaps - 2 * PERIOD) > PERIOD / 2))
    print(f"step{low}_divider_slips = {slips}")
    print(f"step{low}_worst_period_error_ps = {worst * 1e12:.2f}")


def run_table(corner, vdd, folder):
    """Strobe delay of every code on the whole path, written to strobe_table.csv."""
    delays = []
    probes = ["pad", *STROBE_PROBES]
    for code in range(128):
        t, wave = simulate(folder / "table", path_deck(corner, vdd, code, 1.6e-9, probes=probes), probes)
        edges = {n: crossings(t, v, vdd / 2, "rise") for n, v in wave.items() if n != "pad"}
        end = edges["sdo"][edges["sdo"] > 1.2e-9][0]
        delays.append(trace_back(end, [edges[n] for n in probes[1:-1]]))
    summary = delay_table(np.arange(128), delays)
    np.savetxt(folder / "strobe_table.csv", np.column_stack([np.arange(128), np.array(delays) * 1e12]),
               delimiter=",", header="code,strobe_delay_ps", fmt=["%d", "%.3f"])
    print(f"strobe_range_ps = {summary['range'] * 1e12:.2f}")
    print(f"strobe_max_step_ps = {summary['max_step'] * 1e12:.3f}")
    print(f"strobe_min_step_ps = {summary['min_step'] * 1e12:.3f}")
    print(f"strobe_monotonic = {int(summary['monotonic'])}")


def run_divider(corner, vdd, folder):
    t, wave = simulate(folder / "divider", divider_deck(corner, vdd, 1.5e-9), DIVIDER_PROBES)
    after = 0.6e-9
    for group, label in ((("i", "q", "ib", "qb"), "divider"), (("out0", "out1", "out2", "out3"), "buffer")):
        rising = [crossings(t, wave[n], vdd / 2, "rise") for n in group]
        rising = [r[r > after] for r in rising]
        print(f"{label}_quadrature_error_ps = {quadrature_error(rising) * 1e12:.3f}")


# strobe line over its codes and one-step writes

LINE_DECK = ROOT / "benches" / "strobe_line.sp"
LINE_PROBES = ["full", *[f"xstrobe.s{k}" for k in range(1, 26, 2)], "delayed", "ck", "ckb",
               "i", "q", "ib", "qb", "sck0", "sck1", "sck2", "sck3", *[f"line{b}" for b in range(6, -1, -1)]]
LINE_SETTLE = 0.7e-9
LINE_STOP = 1.3e-9
RESET_RELEASE = 0.3e-9
PARALLEL_RUNS = 2

# One-step writes: each pair c <-> c+1 is written up and down 8 times each, 6 clock periods
# apart, and every up-and-down pair one eighth of a period later than the one before, so writes
# in both directions arrive at eight evenly spaced points of the period
WRITE_PAIRS = (7, 15, 63, 111)
WRITE_COUNT = 16
WRITE_INTERVAL = 6 * PERIOD
WRITE_START = 1.3e-9


def line_files(corner, folder, wscale=None):
    """Header and cell files for a run outside signoff, named as signoff names them."""
    params = corner_params(corner, wscale)
    if os.environ.get("SIGNOFF_HEADER"):
        return
    c = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join([
        f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{c['process']}.pm",
        f".temp {c['temp']}", params, ""]))
    blocks = ["clock_receiver", "strobe_retime", "strobe_delay", "duty_trim", "divider", "sampling_clock_buffer",
              "termination", "quadrature_sensor", "strongarm", "sr_latch"]
    lines = [f".include {ROOT}/spice/rx/{name}.sp" for name in blocks]
    lines.append(f".include {ROOT}/spice/tx/phase_buffer.sp")
    lines.append(f".include {ROOT}/spice/detector/lowpass.sp")
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    os.environ["SIGNOFF_HEADER"] = str((folder / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((folder / "cells.spice").resolve())


def code_levels(code, vdd, writes=()):
    """Code pin sources: static, or PWL through (time, code) writes with 15 ps edges."""
    if not 0 <= code <= 127 or any(not 0 <= new <= 127 for _, new in writes):
        raise ValueError("strobe codes run from 0 to 127")
    lines = []
    for bit in range(7):
        level = vdd if code >> bit & 1 else 0.0
        points = [(0.0, level)]
        for time, new in writes:
            new_level = vdd if new >> bit & 1 else 0.0
            if new_level != points[-1][1]:
                points += [(time, points[-1][1]), (time + 15e-12, new_level)]
        lines.append(f"Vcode{bit} cs{bit} 0 " + (f"{level}" if len(points) == 1 else pwl(points)))
    return lines


def line_stimulus(code, vdd, stop, writes=(), title="strobe line"):
    lines = [f"* {title} stimulus, written by benches/strobe.py", ""]
    lines += code_levels(code, vdd, writes)
    lines.append("Vreset reset_src 0 " + pwl([(0.0, vdd), (RESET_RELEASE, vdd), (RESET_RELEASE + 15e-12, 0.0)]))
    lines += strobe_initial("xstrobe", code, vdd)
    lines.append(f".tran 1p {stop:.4e} 0 1p uic")
    return "\n".join(lines) + "\n"


def run_line(folder, code, vdd, stop, writes=()):
    """One run of benches/strobe_line.sp; returns the waves and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "strobe_stimulus.sp").write_text(line_stimulus(code, vdd, stop, writes))
    log, cpu = ngspice.run_deck(LINE_DECK, folder, "strobe_line")
    if "Total analysis time" not in log:
        raise RuntimeError(f"{folder}: the log has no rusage report")
    t, wave = read_wrdata(folder / "strobe_line.txt", LINE_PROBES)
    return t, wave, cpu


def line_delays(t, wave, vdd, after):
    """Mean delay of the strobe line, full to delayed, for rising and for falling output edges."""
    chain = ["full", *[f"xstrobe.s{k}" for k in range(1, 26, 2)]]
    result = {}
    for edge in ("rise", "fall"):
        stages = [crossings(t, wave[n], vdd / 2, edge) for n in chain]
        ends = crossings(t, wave["delayed"], vdd / 2, edge)
        ends = ends[ends > after]
        if ends.size < 2:
            raise ValueError(f"the strobe output has {ends.size} {edge} edges after {after * 1e9:.2f} ns")
        result[edge] = float(np.mean([trace_back(end, stages) for end in ends]))
    return result


def clock_passes(t, v, vdd, after, period=PERIOD, narrowest=0.4):
    """True when v toggles rail to rail once a period after `after`, no pulse under `narrowest` periods."""
    keep = t > after
    if keep.sum() < 2:
        raise ValueError("no samples after the settling time")
    low, high = v[keep].min(), v[keep].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        return False
    rise = crossings(t, v, vdd / 2, "rise")
    fall = crossings(t, v, vdd / 2, "fall")
    rise, fall = rise[rise > after], fall[fall > after]
    span = t[-1] - after
    if rise.size < span / period - 1.5 or fall.size < span / period - 1.5:
        return False
    return bool(np.all(np.abs(np.diff(rise) - period) < 0.1 * period)
                and min_pulse(t, v, vdd / 2, after) > narrowest * period)


def min_pulse(t, v, level, after):
    """Narrowest high or low pulse between crossings of `level` after `after`."""
    both = crossings(t, v, level, "both")
    both = both[both > after]
    if both.size < 3:
        raise ValueError("fewer than three crossings to find a pulse in")
    return float(np.min(np.diff(both)))


def line_figures(t, wave, vdd):
    """Delays, clock passing and sampling clock spacing of one strobe code run."""
    delays = line_delays(t, wave, vdd, LINE_SETTLE)
    passes = clock_passes(t, wave["delayed"], vdd, LINE_SETTLE) and all(
        clock_passes(t, wave[n], vdd, LINE_SETTLE, 2 * PERIOD, 0.25) for n in ("i", "q", "ib", "qb"))
    spacing = sampling_spacing(t, [wave[f"sck{p}"] for p in range(4)], vdd, LINE_SETTLE, LINE_STOP)
    return delays, passes, spacing


def sweep_one(corner, vdd, folder, code):
    t, wave, cpu = run_line(folder / f"code{code}", code, vdd, LINE_STOP)
    try:
        delays, passes, spacing = line_figures(t, wave, vdd)
    except ValueError as error:
        return code, None, False, None, cpu, str(error)
    return code, delays, passes, spacing, cpu, ""


def run_sweep(corner, vdd, folder, codes=range(128), wscale=None):
    """Every strobe code on the line and the divider path behind it."""
    from concurrent.futures import ThreadPoolExecutor

    codes = sorted(set(codes))
    line_files(corner, folder, wscale)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda c: sweep_one(corner, vdd, folder, c), codes))
    cpu = sum(r[4] for r in results)
    rows, failed = [], []
    for code, delays, passes, spacing, _, error in results:
        if delays is None or not passes:
            failed.append(code)
            print(f"# code {code} passes no 10 GHz clock {error}".rstrip())
            continue
        rows.append((code, delays["rise"], delays["fall"], *spacing))
    table = np.array(rows, dtype=float).reshape(-1, 7)
    header = "code,rise_ps,fall_ps,spacing01_ps,spacing12_ps,spacing23_ps,spacing30_ps"
    np.savetxt(folder / "strobe_sweep.csv", table * np.array([1] + [1e12] * 6), delimiter=",",
               header=header, fmt=["%d"] + ["%.3f"] * 6)
    print(f"strobe_codes_failing = {len(failed)}")
    consecutive = len(codes) > 1 and bool(np.all(np.diff(list(codes)) == 1))
    if len(rows) == len(codes) and len(codes) > 1 and not consecutive:
        # a code list: the steps between listed neighbours, and the span from first to last
        for low, high in zip(table[:-1], table[1:]):
            if high[0] == low[0] + 1:
                print(f"strobe_step_{int(low[0])}_{int(high[0])}_rise_ps = {(high[1] - low[1]) * 1e12:.3f}")
                print(f"strobe_step_{int(low[0])}_{int(high[0])}_fall_ps = {(high[2] - low[2]) * 1e12:.3f}")
        print(f"strobe_span_{int(table[0, 0])}_{int(table[-1, 0])}_ps = {(table[-1, 1] - table[0, 1]) * 1e12:.2f}")
    if len(rows) == len(codes) and consecutive:
        summary = delay_table(table[:, 0], table[:, 1])
        falling = delay_table(table[:, 0], table[:, 2])
        print(f"strobe_range_ps = {summary['range'] * 1e12:.2f}")
        print(f"strobe_max_step_ps = {max(summary['max_step'], falling['max_step']) * 1e12:.3f}")
        print(f"strobe_min_step_ps = {min(summary['min_step'], falling['min_step']) * 1e12:.3f}")
        print(f"strobe_monotonic = {int(summary['monotonic'] and falling['monotonic'])}")
        duty = (table[:, 1] - table[:, 2]) / 2
        print(f"strobe_duty_shift_ps = {np.max(np.abs(duty)) * 1e12:.2f}")
        quadrature = np.max(np.abs(table[:, 3:] - PERIOD / 2), axis=1)
        print(f"sampling_quadrature_worst_ps = {quadrature.max() * 1e12:.2f}")
        worst = int(np.argmax(quadrature))
        print(f"# worst spacing at code {int(table[worst, 0])}: "
              + " ".join(f"{x * 1e12:.2f}" for x in table[worst, 3:]))
    print(f"sweep_cpu_s = {cpu:.0f}")


def write_sequence(low, count=WRITE_COUNT):
    """Writes low+1, low, low+1, ... from WRITE_START, each up-and-down pair an eighth of a period
    later in the clock period than the pair before."""
    return [(WRITE_START + n * WRITE_INTERVAL + (n // 2) * PERIOD / 8, low + 1 if n % 2 == 0 else low)
            for n in range(count)]


def launches(t, ck, lines, vdd, writes, start_code):
    """Per write, the retimed code pins' crossings and the ck rising edge that launched each.

    `lines` maps a bit to its wave at the line's code input. For every write, each bit that
    changes must cross once in its new direction before the next write; the launching edge is
    the last ck rise before that crossing. Returns one pair of dicts a write, crossing and edge,
    keyed by (bit, rising).
    """
    edges = crossings(t, ck, vdd / 2, "rise")
    result = []
    previous = start_code
    ends = [time for time, _ in writes[1:]] + [t[-1]]
    for (time, code), end in zip(writes, ends):
        changed = [bit for bit in range(7) if (code ^ previous) >> bit & 1]
        if not changed:
            raise ValueError(f"the write at {time * 1e9:.3f} ns changes no bit")
        moved, launched = {}, {}
        for bit in changed:
            rising = bool(code >> bit & 1)
            times = crossings(t, lines[bit], vdd / 2, "rise" if rising else "fall")
            times = times[(times > time) & (times < end)]
            if times.size == 0:
                raise ValueError(f"bit {bit} does not follow the write at {time * 1e9:.3f} ns")
            before = edges[edges < times[0]]
            if before.size == 0:
                raise ValueError(f"no clock edge before bit {bit} moved at {times[0] * 1e9:.3f} ns")
            moved[bit, rising], launched[bit, rising] = float(times[0]), float(before[-1])
        result.append((moved, launched))
        previous = code
    return result


def launch_figures(found):
    """Widest spread over the writes of one bit's delay from its launching edge, in one direction,
    the worst bit skew in a write, and the writes whose bits left on different clock edges."""
    delays, skews, split = {}, [], 0
    for moved, launched in found:
        for key in moved:
            delays.setdefault(key, []).append(moved[key] - launched[key])
        skews.append(max(moved.values()) - min(moved.values()))
        split += int(len(set(launched.values())) > 1)
    if not delays:
        raise ValueError("no write moved the line's code pins")
    return max(max(d) - min(d) for d in delays.values()), max(skews), split


def write_slips(t, wave, vdd, start, stop):
    """Divider periods off 200 ps by more than a quarter period, and the narrowest strobe pulse."""
    slips = 0
    for name in ("i", "q", "ib", "qb"):
        rise = crossings(t, wave[name], vdd / 2, "rise")
        rise = rise[(rise > start) & (rise < stop)]
        if rise.size < 2:
            raise ValueError(f"{name} has no rising edges during the writes")
        slips += int(np.sum(np.abs(np.diff(rise) - 2 * PERIOD) > PERIOD / 4))
    return slips, min_pulse(t, wave["delayed"], vdd / 2, start)


def writes_one(corner, vdd, folder, low):
    writes = write_sequence(low)
    stop = writes[-1][0] + 1.0e-9
    t, wave, cpu = run_line(folder / f"write{low}", low, vdd, stop, writes)
    slips, narrowest = write_slips(t, wave, vdd, WRITE_START - PERIOD, stop)
    spacing = sampling_spacing(t, [wave[f"sck{p}"] for p in range(4)], vdd, stop - 0.6e-9, stop)
    # the divider must end in the phase order it started with
    before = sampling_spacing(t, [wave[f"sck{p}"] for p in range(4)], vdd, LINE_SETTLE, WRITE_START)
    swapped = bool(np.max(np.abs(spacing - before)) > PERIOD / 4)
    lines = {bit: wave[f"line{bit}"] for bit in range(7)}
    spread, skew, split = launch_figures(launches(t, wave["full"], lines, vdd, writes, low))
    return low, slips, narrowest, swapped, cpu, spread, skew, split


def run_writes(corner, vdd, folder, pairs=WRITE_PAIRS):
    from concurrent.futures import ThreadPoolExecutor

    line_files(corner, folder)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda low: writes_one(corner, vdd, folder, low), pairs))
    for low, slips, narrowest, swapped, _, spread, skew, split in results:
        print(f"write{low}_divider_slips = {slips}")
        print(f"write{low}_narrowest_pulse_ps = {narrowest * 1e12:.2f}")
        print(f"write{low}_launch_spread_ps = {spread * 1e12:.2f}")
        print(f"write{low}_bit_skew_ps = {skew * 1e12:.2f}")
        print(f"write{low}_split_launches = {split}")
    print(f"write_slips = {sum(r[1] for r in results)}")
    print(f"write_narrowest_pulse_ps = {min(r[2] for r in results) * 1e12:.2f}")
    print(f"write_phase_swaps = {sum(int(r[3]) for r in results)}")
    print(f"write_launch_spread_ps = {max(r[5] for r in results) * 1e12:.2f}")
    print(f"write_bit_skew_ps = {max(r[6] for r in results) * 1e12:.2f}")
    print(f"write_split_launches = {sum(r[7] for r in results)}")
    print(f"writes_cpu_s = {sum(r[4] for r in results):.0f}")


# retiming flops alone: the 63-to-64 carry written back and forth at advances walking across the
# clock edge, so bit 6 always moves against bits 5 to 0

RETIME_DECK = ROOT / "benches" / "strobe_retime.sp"
RETIME_PROBES = ["ck_retime", *[f"code{b}" for b in range(6, -1, -1)], *[f"line{b}" for b in range(6, -1, -1)],
                 "i(vsense)"]
RETIME_START = 1.0e-9
RETIME_EDGE = 120e-12
RETIME_ADVANCES = tuple(np.concatenate([[40, 35, 30], np.arange(24, -25, -1), [-30]]) * 1e-12)
RETIME_SETTLED_ADVANCE = 30e-12
RETIME_LOW = 63


def retime_toggles(advances=RETIME_ADVANCES, low=RETIME_LOW):
    """Codes low+1 and low in turn, two periods apart, each arriving `advance` before a rising ck edge.

    The pins cross mid-level about 8 ps after a source starts its 15 ps ramp; the measured advance
    comes from the crossings, so this placement only has to be close.
    """
    return [(RETIME_START + RETIME_EDGE + 2 * n * PERIOD - advance - 8e-12, low + 1 if n % 2 == 0 else low)
            for n, advance in enumerate(advances)]


def retime_stimulus(vdd, stop, toggles, low=RETIME_LOW):
    return line_stimulus(low, vdd, stop, toggles, "retiming flop")


def captures(t, ck, d, q, vdd, after):
    """Every change of d after `after` against the rising ck edges, for one flop output q.

    Returns one row a change: the advance of the arrival before the next ck edge, which edge took it
    (0 the next one, 1 the one after, -1 the edge before the arrival), and the clock-to-q from
    that edge. q must follow d in sense before d changes again, or the change counts as lost
    (None in place of the edge and the delay).
    """
    edges = crossings(t, ck, vdd / 2, "rise")
    arrivals = crossings(t, d, vdd / 2, "both")
    arrivals = arrivals[arrivals > after]
    if arrivals.size == 0:
        raise ValueError("d does not change after the settling time")
    rows = []
    ends = np.append(arrivals[1:], t[-1])
    for arrival, end in zip(arrivals, ends):
        after_edges = edges[edges > arrival]
        if after_edges.size == 0:
            raise ValueError(f"no clock edge after the change at {arrival * 1e9:.3f} ns")
        advance = after_edges[0] - arrival
        rising = np.interp(arrival + 1e-12, t, d) > vdd / 2
        moved = crossings(t, q, vdd / 2, "rise" if rising else "fall")
        moved = moved[(moved > arrival) & (moved < end)]
        level = np.interp(end - 1e-12, t, q)
        settled = level > 0.9 * vdd if rising else level < 0.1 * vdd
        if moved.size == 0 or not settled:
            rows.append((advance, None, None))
            continue
        taken = edges[edges < moved[0]]
        if taken.size == 0:
            raise ValueError(f"q moved at {moved[0] * 1e9:.3f} ns before any clock edge")
        which = int(np.searchsorted(edges, taken[-1]) - np.searchsorted(edges, after_edges[0]))
        rows.append((advance, which, moved[0] - taken[-1]))
    return rows


def retime_figures(rows_by_bit, settled_advance=RETIME_SETTLED_ADVANCE):
    """Clock-to-q, setup, hold, bit skew, split and lost changes from `captures` rows a bit.

    Clock-to-q and skew are read on changes at least `settled_advance` from either edge. Each change
    is placed against its nearest edge, negative before it. Setup is minus the latest arrival
    that edge still takes with clock-to-q within 10 % of the settled figure, so it is negative
    when a change may arrive after the edge. Hold is the earliest arrival the edge leaves for the
    next one. Skew and splits compare the bits change by change.
    """
    counts = {len(rows) for rows in rows_by_bit.values()}
    if len(counts) != 1:
        raise ValueError("the bits saw different numbers of changes")
    lost = sum(row[1] is None for rows in rows_by_bit.values() for row in rows)
    clock_to_q, setup, hold = [], [], []
    for bit, rows in rows_by_bit.items():
        settled = [delay for advance, which, delay in rows
                   if which == 0 and settled_advance <= advance <= PERIOD - settled_advance]
        if not settled:
            raise ValueError(f"bit {bit} has no change settled {settled_advance * 1e12:.0f} ps before an edge")
        typical = float(np.median(settled))
        clock_to_q.append(max(settled))
        clean, left = [], []
        for advance, which, delay in rows:
            if which is None:
                continue
            before = advance <= PERIOD / 2
            offset = -advance if before else PERIOD - advance
            taken = which == (0 if before else -1)
            if taken and delay <= 1.1 * typical:
                clean.append(offset)
            elif not taken:
                left.append(offset)
        if not clean or not left:
            raise ValueError(f"bit {bit}: the changes do not straddle the edge")
        setup.append(-max(clean))
        hold.append(min(left))
    skew, split = 0.0, 0
    for index in range(counts.pop()):
        row = [rows[index] for rows in rows_by_bit.values()]
        if any(r[1] is None for r in row):
            continue
        split += int(len({r[1] for r in row}) > 1)
        if settled_advance <= row[0][0] <= PERIOD - settled_advance:
            moved = [r[0] + r[1] * PERIOD + r[2] for r in row]
            skew = max(skew, max(moved) - min(moved))
    return dict(clock_to_q=max(clock_to_q), setup=max(setup), hold=max(hold), skew=skew,
                split=split, lost=lost)


def clock_load(t, ck, current, vdd, after, window=25e-12):
    """Capacitance the flops show their clock: charge drawn over each ck edge, over the swing."""
    charges = []
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        times = crossings(t, ck, vdd / 2, edge)
        times = times[(times > after + window) & (times < t[-1] - window)]
        if times.size == 0:
            raise ValueError(f"no {edge} edge of the clock after the settling time")
        for time in times:
            keep = (t >= time - window) & (t <= time + window)
            charges.append(sign * np.trapezoid(current[keep], t[keep]))
    return float(np.mean(charges)) / vdd


def run_retime(corner, vdd, folder):
    line_files(corner, folder)
    toggles = retime_toggles()
    stop = toggles[-1][0] + 2 * PERIOD
    run = folder / "retime"
    run.mkdir(parents=True, exist_ok=True)
    (run / "retime_stimulus.sp").write_text(retime_stimulus(vdd, stop, toggles))
    log, cpu = ngspice.run_deck(RETIME_DECK, run, "strobe_retime")
    if "Total analysis time" not in log:
        raise RuntimeError(f"{run}: the log has no rusage report")
    t, wave = read_wrdata(run / "strobe_retime.txt", RETIME_PROBES)
    after = RETIME_START
    rows = {bit: captures(t, wave["ck_retime"], wave[f"code{bit}"], wave[f"line{bit}"], vdd, after)
            for bit in range(6, -1, -1)}
    if len(rows[6]) != len(toggles):
        raise ValueError(f"{len(rows[6])} code changes reached the flops, {len(toggles)} were written")
    figures = retime_figures(rows)
    print(f"retime_clock_to_q_ps = {figures['clock_to_q'] * 1e12:.2f}")
    print(f"retime_setup_ps = {figures['setup'] * 1e12:.2f}")
    print(f"retime_hold_ps = {figures['hold'] * 1e12:.2f}")
    print(f"retime_bit_skew_ps = {figures['skew'] * 1e12:.2f}")
    print(f"retime_split_changes = {figures['split']}")
    print(f"retime_lost_changes = {figures['lost']}")
    load = clock_load(t, wave["ck_retime"], wave["i(vsense)"], vdd, RESET_RELEASE + PERIOD)
    print(f"retime_clock_load_ff = {load * 1e15:.3f}")
    print(f"retime_cpu_s = {cpu:.0f}")


# receive clock path from the transmit pad, against the ladder's middle tap

PATH_DECK = ROOT / "benches" / "rxclock_path.sp"
PATH_PROBES = ["ckpad", "vref", "full", "delayed", "trimmed", "ck", "ckb", "i", "q", "ib", "qb",
               "sck0", "sck1", "sck2", "sck3", "xa", "xb"]
PATH_SETTLE = 1.0e-9
PATH_STOP = 1.8e-9
DUTY_CODES = 64
DUTY_START = 32
# The clock's channel passes about five sixths of the source's high-time error (48 % at the
# source is 48.3 % at the receive pad, rxpath at tt), so these give 48 and 52 % at the pad.
PAD_DUTIES = (0.476, 0.50, 0.524)
STROBE_ENDS = (0, 127)
QUADRATURE_BUDGET = 1e-12


def tap_level(tap, vdd):
    """Ladder tap n sits at VDD (1/2 + n/128)."""
    if not 0 <= tap <= 63:
        raise ValueError(f"ladder taps run from 0 to 63, got {tap}")
    return vdd * (0.5 + tap / 128)


def duty_code_levels(code, vdd):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < DUTY_CODES:
        raise ValueError(f"duty trim codes run from 0 to {DUTY_CODES - 1}, got {code!r}")
    return [f"Vdcode{bit} ds{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in range(6)]


def path_stimulus(code, vdd, vref, stop, duty_code=DUTY_START, clock_high=PERIOD / 2):
    if not 0.3 * PERIOD < clock_high < 0.7 * PERIOD:
        raise ValueError(f"clock high time {clock_high * 1e12:.1f} ps is not a 10 GHz clock")
    lines = ["* receive clock path stimulus, written by benches/strobe.py", "",
             f".param vref_level={vref:.5g}", f".param clock_high={clock_high:.5g}"]
    lines += code_levels(code, vdd)
    lines += duty_code_levels(duty_code, vdd)
    lines.append("Vreset reset_src 0 " + pwl([(0.0, vdd), (RESET_RELEASE, vdd), (RESET_RELEASE + 15e-12, 0.0)]))
    lines += strobe_initial("xstrobe", code, vdd)
    lines.append(f".ic v(vref)={vref:.5g}")
    lines.append(f".tran 1p {stop:.4e} 0 1p uic")
    return "\n".join(lines) + "\n"


def high_times(t, v, level, after):
    """Mean high time and period of v about `level` after `after`."""
    rise = crossings(t, v, level, "rise")
    rise = rise[rise > after]
    fall = crossings(t, v, level, "fall")
    if rise.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level:.3f} V after {after * 1e9:.2f} ns")
    fall = fall[fall > rise[0]]
    count = min(rise.size - 1, fall.size)
    if count < 1 or np.any(fall[:count] > rise[1:count + 1]):
        raise ValueError("rising and falling crossings do not alternate")
    return float(np.mean(fall[:count] - rise[:count])), float(np.mean(np.diff(rise)))


def crossing_skew(t, ck, ckb, level, after):
    """Mean time of ckb's falling crossing less ck's rising one, and of ckb rising less ck falling."""
    out = []
    for edge_ck, edge_ckb in (("rise", "fall"), ("fall", "rise")):
        a = crossings(t, ck, level, edge_ck)
        b = crossings(t, ckb, level, edge_ckb)
        a = a[a > after]
        if a.size < 1 or b.size < 1:
            raise ValueError("ck or ckb has no crossings after the settling time")
        nearest = b[np.argmin(np.abs(b[None, :] - a[:, None]), axis=1)]
        out.append(float(np.mean(nearest - a)))
    return out


def sensor_reading(t, xa, xb, clock, vdd, after):
    """Quadrature error the sensor's two averages report, in seconds, positive when I-to-Q is long.

    xa is low from Q rising to IB rising and xb from I rising to Q rising, so over whole 5 GHz
    periods they average VDD (1 - s12 / 200 ps) and VDD (1 - s01 / 200 ps), and the difference is
    VDD (s01 - s12) / 200 ps, VDD times the error over 100 ps. The averages are taken between
    rising edges of `clock` (a sampling clock), over whole periods.
    """
    edges = crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size < 2:
        raise ValueError("fewer than two sampling clock periods after the settling time")
    keep = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(keep) < 10:
        raise ValueError("too few time points between the sampling clock edges")
    span = edges[-1] - edges[0]
    average_a = np.trapezoid(np.interp(t[keep], t, xa), t[keep]) / span
    average_b = np.trapezoid(np.interp(t[keep], t, xb), t[keep]) / span
    return float((average_a - average_b) / vdd * PERIOD)


def duty_search(measure, codes=DUTY_CODES):
    """Binary search on the duty trim code: keep a bit while the sensor reads I-to-Q short.

    `measure(code)` returns the sensor reading (positive when I-to-Q is long). The result is the
    highest code still reading short, or 0; the last probe decides between it and the next code.
    Returns the code and the probes in order as (code, reading).
    """
    bits = int(np.log2(codes))
    if 1 << bits != codes:
        raise ValueError("the code count must be a power of two")
    code, probes = 0, []
    for bit in range(bits - 1, -1, -1):
        trial = code | 1 << bit
        reading = measure(trial)
        probes.append((trial, reading))
        if reading < 0:
            code = trial
    return code, probes


def path_run(corner, vdd, folder, code, vref, duty_code, clock_high, tag):
    run = folder / tag
    run.mkdir(parents=True, exist_ok=True)
    (run / "rxclock_stimulus.sp").write_text(path_stimulus(code, vdd, vref, PATH_STOP, duty_code, clock_high))
    log, cpu = ngspice.run_deck(PATH_DECK, run, "rxclock_path")
    if "Total analysis time" not in log:
        raise RuntimeError(f"{run}: the log has no rusage report")
    t, wave = read_wrdata(run / "rxclock_path.txt", PATH_PROBES)
    return t, wave, cpu


def path_figures(t, wave, vdd, vref):
    """Duty each block adds, ck/ckb skew, sampling clock spacing and the sensor's reading, in seconds."""
    keep = t > PATH_SETTLE
    pad = wave["ckpad"][keep]
    middle = (pad.max() + pad.min()) / 2
    figures = dict(pad_swing=pad.max() - pad.min(), vref_above_middle=vref - middle)
    high_mid, _ = high_times(t, wave["ckpad"], middle, PATH_SETTLE)
    high_ref, _ = high_times(t, wave["ckpad"], vref, PATH_SETTLE)
    figures["pad_high_middle"] = high_mid
    figures["pad_high_vref"] = high_ref
    for name in ("full", "delayed", "trimmed", "ck"):
        high, period = high_times(t, wave[name], vdd / 2, PATH_SETTLE)
        if abs(period - PERIOD) > 1e-12:
            raise ValueError(f"{name} runs at {period * 1e12:.1f} ps, not 100 ps")
        figures[f"{name}_high"] = high
    figures["skew_rise"], figures["skew_fall"] = crossing_skew(t, wave["ck"], wave["ckb"], vdd / 2, PATH_SETTLE)
    spacing = sampling_spacing(t, [wave[f"sck{p}"] for p in range(4)], vdd, PATH_SETTLE, PATH_STOP)
    figures["spacing"] = spacing
    figures["quadrature_error"] = float(np.max(np.abs(spacing - PERIOD / 2)))
    figures["sensor"] = sensor_reading(t, wave["xa"], wave["xb"], wave["sck0"], vdd, PATH_SETTLE)
    return figures


def print_blocks(label, figures):
    print(f"{label}_pad_swing_mv = {figures['pad_swing'] * 1e3:.1f}")
    print(f"{label}_vref_above_pad_middle_mv = {figures['vref_above_middle'] * 1e3:.1f}")
    print(f"{label}_pad_duty_error_at_middle_ps = {(figures['pad_high_middle'] - PERIOD / 2) * 1e12:.2f}")
    print(f"{label}_pad_duty_error_at_vref_ps = {(figures['pad_high_vref'] - PERIOD / 2) * 1e12:.2f}")
    previous = figures["pad_high_vref"]
    for name, block in (("full", "receiver"), ("delayed", "strobe"), ("trimmed", "duty_trim"),
                        ("ck", "phase_buffer_ck")):
        print(f"{label}_{block}_duty_error_ps = {(figures[f'{name}_high'] - PERIOD / 2) * 1e12:.2f}")
        print(f"{label}_{block}_adds_ps = {(figures[f'{name}_high'] - previous) * 1e12:.2f}")
        previous = figures[f"{name}_high"]
    print(f"{label}_phase_buffer_skew_ck_rise_ps = {figures['skew_rise'] * 1e12:.2f}")
    print(f"{label}_phase_buffer_skew_ck_fall_ps = {figures['skew_fall'] * 1e12:.2f}")


def run_rxpath(corner, vdd, folder, code, tap):
    """Sampling clock spacing before and after the duty search at 48, 50 and 52 % pad duty, and
    the strobe line's duty at its end codes."""
    line_files(corner, folder)
    vref = tap_level(tap, vdd)
    cpu_total = 0.0
    worst_before = worst_after = 0.0
    found = {}
    for duty in PAD_DUTIES:
        label = f"duty{round(duty * 100)}"
        runs = {}

        def measure(duty_code):
            nonlocal cpu_total
            if duty_code not in runs:
                t, wave, cpu = path_run(corner, vdd, folder, code, vref, duty_code, duty * PERIOD,
                                        f"{label}_trim{duty_code}")
                cpu_total += cpu
                runs[duty_code] = path_figures(t, wave, vdd, vref)
            return runs[duty_code]["sensor"]

        measure(DUTY_START)
        before = runs[DUTY_START]
        result, probes = duty_search(measure)
        measure(result)
        after = runs[result]
        found[duty] = result
        if duty == 0.50:
            middle_after = after
            for end in (0, DUTY_CODES - 1):
                measure(end)
            middle_runs = dict(runs)
            print(f"{label}_trim_range_ps = {(quadrature(runs[DUTY_CODES - 1]) - quadrature(runs[0])) * 1e12:.2f}")
        print_blocks(f"{label}_before", before)
        for index, (trial, reading) in enumerate(probes):
            print(f"{label}_search{index}_code = {trial}")
            print(f"{label}_search{index}_sensor_ps = {reading * 1e12:.3f}")
        print(f"{label}_duty_code = {result}")
        print(f"{label}_at_range_end = {int(result in (0, DUTY_CODES - 1))}")
        for stage, figures in (("before", before), ("after", after)):
            spacing = figures["spacing"]
            for p in range(4):
                print(f"{label}_{stage}_spacing_{p}{(p + 1) % 4}_ps = {spacing[p] * 1e12:.2f}")
            print(f"{label}_{stage}_quadrature_error_ps = {figures['quadrature_error'] * 1e12:.2f}")
            print(f"{label}_{stage}_sensor_ps = {figures['sensor'] * 1e12:.3f}")
        print(f"{label}_after_duty_trim_adds_ps = {(after['trimmed_high'] - after['delayed_high']) * 1e12:.2f}")
        worst_before = max(worst_before, before["quadrature_error"])
        worst_after = max(worst_after, after["quadrature_error"])
    print(f"quadrature_error_before_ps = {worst_before * 1e12:.2f}")
    print(f"quadrature_error_after_ps = {worst_after * 1e12:.2f}")
    print(f"quadrature_within_budget = {int(worst_after < QUADRATURE_BUDGET)}")

    # strobe line's own duty at its end codes, 50 % at the pad and the trim found at `code`
    highs = []
    path = {}
    for strobe_code in sorted({STROBE_ENDS[0], code, STROBE_ENDS[1]}):
        if strobe_code == code:
            figures = middle_after
        else:
            t, wave, cpu = path_run(corner, vdd, folder, strobe_code, vref, found[0.50], PERIOD / 2,
                                    f"strobe{strobe_code}")
            cpu_total += cpu
            figures = path_figures(t, wave, vdd, vref)
        path[strobe_code] = figures
        strobe_adds = figures["delayed_high"] - figures["full_high"]
        highs.append(strobe_adds)
        print(f"strobe{strobe_code}_adds_ps = {strobe_adds * 1e12:.2f}")
        print(f"strobe{strobe_code}_quadrature_error_ps = {figures['quadrature_error'] * 1e12:.2f}")
    print(f"strobe_duty_change_ps = {(max(highs) - min(highs)) * 1e12:.2f}")
    print(f"rxpath_cpu_s = {cpu_total:.0f}")
    clock = {"generator": f"benches/strobe.py rxpath at {corner}, strobe code {code}, tap {tap} (schematic); trim_ps "
                          "joins the codes the search visited at 50 % duty, path_ps is at the trim found; the sensor's "
                          "offset and noise are the detector trip deck's for the same comparator",
             **receive_clock_section(middle_runs, path, found[0.50])}
    (folder / "receive_clock.json").write_text(json.dumps(clock, indent=1) + "\n")


def quadrature(figures):
    """I-to-Q and IB-to-QB less 50 ps, averaged: what the sensor and the plant's receive clock read."""
    spacing = figures["spacing"]
    return float((spacing[0] + spacing[2]) / 2 - PERIOD / 2)


def receive_clock_section(trim_runs, strobe_runs, trim_code):
    """The plant file's receive clock from one pad duty's runs: I-to-Q against the duty trim code
    (joined linearly between the codes run, 0 at code 32) and against the strobe code (at
    `trim_code`, less that code's trim and the pad's own high-time error)."""
    codes = sorted(trim_runs)
    if codes[0] != 0 or codes[-1] != DUTY_CODES - 1 or DUTY_START not in codes:
        raise ValueError("the trim table needs runs at codes 0, 32 and 63")
    errors = np.array([quadrature(trim_runs[c]) for c in codes])
    if np.any(np.diff(errors) <= 0):
        raise ValueError("I-to-Q does not rise with the duty trim code")
    trim = np.interp(np.arange(DUTY_CODES), codes, errors)
    trim = trim - trim[DUTY_START]
    path = []
    strobe_codes = sorted(strobe_runs)
    if strobe_codes[0] != 0 or strobe_codes[-1] != 127:
        raise ValueError("the strobe runs must include codes 0 and 127")
    for strobe_code in strobe_codes:
        figures = strobe_runs[strobe_code]
        path.append(quadrature(figures) - trim[trim_code] - (figures["pad_high_middle"] - PERIOD / 2))
    return {"trim_ps": [round(float(x) * 1e12, 4) for x in trim], "strobe_codes": strobe_codes,
            "path_ps": [round(float(x) * 1e12, 4) for x in path],
            "sensor": {"offset_mv": 0.0, "noise_mv": 0.1}}


# duty trim alone over its 64 codes, each copy driven like the strobe line's output stage and
# loaded with the phase buffer and the divider's clock inputs

TRIM_SETTLE = 0.5e-9
TRIM_STOP = 1.0e-9
TRIM_STEP_BUDGET = 0.25e-12


def trim_sweep_deck(corner, vdd, codes=range(DUTY_CODES)):
    lines = ["* duty trim over its codes", *[f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")],
             "Vdd vdd 0 {vdd}",
             "* bench clock, 12 ps edges, 50 % at mid-swing",
             "Vclock clock 0 pulse(0 {vdd} 50p 12p 12p 38p 100p)"]
    probes = []
    for code in codes:
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5, -1, -1))
        lines += [f"* code {code}",
                  f"Rsource{code} clock a{code} 100",
                  f"Np_drive{code} b{code} a{code} vdd vdd pmos_lvt l=20n nfin=6",
                  f"Nn_drive{code} b{code} a{code} 0 0 nmos_lvt l=20n nfin=6",
                  f"Np_line{code} in{code} b{code} vdd vdd pmos_lvt l=20n nfin=16",
                  f"Nn_line{code} in{code} b{code} 0 0 nmos_lvt l=20n nfin=16",
                  f"Xtrim{code} in{code} out{code} {bits} vdd 0 duty_trim",
                  f"Xsplit{code} out{code} ck{code} ckb{code} vdd 0 phase_buffer",
                  f"* the divider's clocked tails (10 fins) and wire",
                  f"Cck{code} ck{code} 0 {{1.2e-15 + 1e-15*wscale}}",
                  f"Cckb{code} ckb{code} 0 {{1.2e-15 + 1e-15*wscale}}",
                  f"Cw_in{code} in{code} 0 {{1e-15*wscale}}",
                  f"Cw_out{code} out{code} 0 {{1e-15*wscale}}"]
        probes += [f"in{code}", f"ck{code}", f"ckb{code}"]
    lines += control(f"tran 0.5p {TRIM_STOP:.4e} 0 0.5p", probes)
    return "\n".join(lines) + "\n", probes


def trim_spacing(t, wave, vdd, code):
    """Time from ck rising to ckb rising (what I-to-Q follows), less the input's high time."""
    high_in, _ = high_times(t, wave[f"in{code}"], vdd / 2, TRIM_SETTLE)
    rise = crossings(t, wave[f"ck{code}"], vdd / 2, "rise")
    rise = rise[rise > TRIM_SETTLE]
    other = crossings(t, wave[f"ckb{code}"], vdd / 2, "rise")
    gaps = [other[other > r][0] - r for r in rise if np.any(other > r)]
    if not gaps:
        raise ValueError(f"code {code}: no ckb rise after a ck rise")
    return float(np.mean(gaps)) - high_in


def trim_table(spacing):
    """Range, largest and smallest step of the trim's I-to-Q against its codes."""
    spacing = np.asarray(spacing, dtype=float)
    if spacing.shape != (DUTY_CODES,) or not np.all(np.isfinite(spacing)):
        raise ValueError(f"a trim table needs {DUTY_CODES} finite values")
    steps = np.diff(spacing)
    return dict(range=spacing[-1] - spacing[0], max_step=float(steps.max()), min_step=float(steps.min()),
                worst_code=int(np.argmax(steps)) + 1, monotonic=bool(np.all(steps > 0)))


def run_trim(corner, vdd, folder):
    line_files(corner, folder)
    deck, probes = trim_sweep_deck(corner, vdd)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "duty_trim_sweep.sp").write_text(deck)
    log, cpu = ngspice.run_deck(folder / "duty_trim_sweep.sp", folder, "duty_trim_sweep")
    t, wave = read_wrdata(folder / "waves.txt", probes)
    spacing = np.array([trim_spacing(t, wave, vdd, code) for code in range(DUTY_CODES)])
    summary = trim_table(spacing)
    relative = spacing - spacing[DUTY_START]
    (folder / "duty_trim_table.json").write_text(json.dumps({
        "generator": "benches/strobe.py trim (duty trim sweep, schematic)", "corner": corner,
        "trim_ps": [round(float(x) * 1e12, 4) for x in relative]}, indent=1) + "\n")
    print(f"trim_range_ps = {summary['range'] * 1e12:.2f}")
    print(f"trim_low_end_ps = {relative[0] * 1e12:.2f}")
    print(f"trim_high_end_ps = {relative[-1] * 1e12:.2f}")
    print(f"trim_max_step_ps = {summary['max_step'] * 1e12:.3f}")
    print(f"trim_max_step_code = {summary['worst_code']}")
    print(f"trim_min_step_ps = {summary['min_step'] * 1e12:.3f}")
    print(f"trim_monotonic = {int(summary['monotonic'])}")
    print(f"trim_steps_within_budget = {int(summary['max_step'] < TRIM_STEP_BUDGET and summary['monotonic'])}")
    print(f"trim_cpu_s = {cpu:.0f}")


# quadrature sensor against known quadrature errors: bench I, Q, IB, QB through the sampling clock
# buffer, both averages and one compare as wired, then one swapped, as the duty search makes them

SENSOR_ERRORS = (-1.0e-12, -0.25e-12, 0.0, 0.25e-12, 1.0e-12)
# The low-pass's slow time constant is 2.6 RC, 7.5 ns at ss, so the first compare waits four of
# them from equal averages. We strobe once in each order, as the search does once a step.
SENSOR_COMPARES = (30e-9, 34e-9)
SENSOR_SWAP = 32e-9
SENSOR_STOP = 35e-9
SENSOR_READ = 0.6e-9


def sensor_deck(vdd, errors=SENSOR_ERRORS):
    """One copy a quadrature error: Q and QB late by that much against I and IB."""
    points = [(0.0, 0.0)]
    for time in SENSOR_COMPARES:
        points += [(time, 0.0), (time + 20e-12, vdd), (time + 0.8e-9, vdd), (time + 0.82e-9, 0.0)]
    lines = ["* quadrature sensor against known quadrature errors",
             *[f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")],
             "* the supply ramps in 50 ps, since every node starts at 0 V (uic)",
             "Vdd vdd 0 pwl(0 0 50p {vdd})",
             "* one comparator clock pulse a compare, and the swap between them",
             "Vclock compare_src 0 " + pwl(points),
             "Rclock compare_src compare 100",
             "Vswap swap_src 0 " + pwl([(0.0, 0.0), (SENSOR_SWAP, 0.0), (SENSOR_SWAP + 20e-12, vdd)]),
             "Rswap swap_src swap 200"]
    probes = []
    for index, error in enumerate(errors):
        tag = f"e{index}"
        lines.append(f"* copy {tag}: Q {error * 1e12:+.2f} ps from quadrature")
        for name, delay in (("i", 0.0), ("q", 50e-12 + error), ("ib", 100e-12), ("qb", 150e-12 + error)):
            start = 100e-12 + delay
            lines += [f"V{name}_{tag} {name}_src_{tag} 0 pulse(0 {{vdd}} {start:.6g} 12p 12p 88p 200p)",
                      f"R{name}_{tag} {name}_src_{tag} {name}_{tag} 100"]
        lines += [f"Xbuffer_{tag} i_{tag} q_{tag} ib_{tag} qb_{tag} sck3_{tag} sck2_{tag} sck1_{tag} sck0_{tag} vdd 0 "
                  "sampling_clock_buffer",
                  *[f"Csck{p}_{tag} sck{p}_{tag} 0 {{24*0.63e-15 + 1e-15*wscale}}" for p in range(4)],
                  f"Xsense_{tag} sck0_{tag} sck1_{tag} sck2_{tag} sck3_{tag} xa_{tag} xb_{tag} fa_{tag} fb_{tag} swap "
                  f"inp_{tag} inn_{tag} vdd 0 quadrature_sensor",
                  f"Xaverage_a_{tag} xa_{tag} fa_{tag} vdd 0 lowpass",
                  f"Xaverage_b_{tag} xb_{tag} fb_{tag} vdd 0 lowpass",
                  f"Xcompare_{tag} inp_{tag} inn_{tag} compare vdd 0 0 0 0 0 0 outp_{tag} outn_{tag} vdd 0 strongarm",
                  f"Xlatch_{tag} outp_{tag} outn_{tag} held_{tag} heldn_{tag} vdd 0 sr_latch",
                  f"Cw_inp_{tag} inp_{tag} 0 {{1e-15*wscale}}", f"Cw_inn_{tag} inn_{tag} 0 {{1e-15*wscale}}",
                  f"Cw_held_{tag} held_{tag} 0 1f", f"Cw_heldn_{tag} heldn_{tag} 0 1f",
                  f".ic v(fa_{tag})={vdd / 2:.4g} v(fb_{tag})={vdd / 2:.4g} v(xaverage_a_{tag}.middle)={vdd / 2:.4g} "
                  f"v(xaverage_b_{tag}.middle)={vdd / 2:.4g}",
                  f".ic v(held_{tag})=0 v(heldn_{tag})={vdd:.4g}"]
        probes += [f"fa_{tag}", f"fb_{tag}", f"held_{tag}", f"heldn_{tag}"]
    # At a 2 ps maximum step the ff run stopped on a time step too small 0.13 ns in
    lines += control(f"tran 1p {SENSOR_STOP:.4e} 0 1p uic", ["compare", "swap", *probes])
    return "\n".join(lines) + "\n", ["compare", "swap", *probes]


def sensor_decisions(t, compare, latched, complement, vdd):
    """The latch's answer SENSOR_READ after each comparator clock pulse; a latch left with both
    outputs on one side fails."""
    edges = crossings(t, compare, vdd / 2, "rise")
    if edges.size != len(SENSOR_COMPARES):
        raise ValueError(f"{edges.size} comparator clock pulses, {len(SENSOR_COMPARES)} expected")
    answers = []
    for edge in edges:
        q = np.interp(edge + SENSOR_READ, t, latched)
        qn = np.interp(edge + SENSOR_READ, t, complement)
        if (q > vdd / 2) == (qn > vdd / 2):
            raise ValueError(f"the latch holds no answer {SENSOR_READ * 1e12:.0f} ps after the compare")
        answers.append(int(q > vdd / 2))
    return answers


def sensor_null(errors, differences):
    """Quadrature error at which the averages' difference crosses zero, by a straight-line fit."""
    errors, differences = np.asarray(errors, dtype=float), np.asarray(differences, dtype=float)
    if errors.size < 2 or errors.shape != differences.shape or not np.all(np.isfinite(differences)):
        raise ValueError("the null needs two or more finite readings")
    slope, intercept = np.polyfit(errors, differences, 1)
    if not slope > 0:
        raise ValueError("the averages' difference does not rise with the quadrature error")
    return float(-intercept / slope), float(slope)


def run_sensor(corner, vdd, folder):
    line_files(corner, folder)
    deck, probes = sensor_deck(vdd)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "quadrature_sensor.sp").write_text(deck)
    log, cpu = ngspice.run_deck(folder / "quadrature_sensor.sp", folder, "quadrature_sensor")
    t, wave = read_wrdata(folder / "waves.txt", probes)
    differences, signs = [], True
    window = (t > SENSOR_COMPARES[0] - 1e-9) & (t < SENSOR_COMPARES[0])
    for index, error in enumerate(SENSOR_ERRORS):
        tag = f"e{index}"
        difference = float(np.mean(wave[f"fa_{tag}"][window] - wave[f"fb_{tag}"][window]))
        differences.append(difference)
        wired, swapped = sensor_decisions(t, wave["compare"], wave[f"held_{tag}"], wave[f"heldn_{tag}"], vdd)
        label = f"sensor_error_{'m' if error < 0 else 'p'}{abs(error) * 1e12:.2f}ps".replace(".", "_")
        print(f"{label}_difference_mv = {difference * 1e3:.3f}")
        print(f"{label}_wired = {wired}")
        print(f"{label}_swapped = {swapped}")
        if error != 0:
            expected = int(error > 0)
            signs &= wired == expected and swapped == 1 - expected
    null, slope = sensor_null(SENSOR_ERRORS, differences)
    print(f"sensor_slope_mv_per_ps = {slope * 1e-9:.3f}")
    print(f"sensor_null_ps = {null * 1e12:.3f}")
    print(f"sensor_signs_right = {int(signs)}")
    print(f"sensor_cpu_s = {cpu:.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["path", "receiver", "step", "table", "divider", "sweep", "writes", "rxpath",
                                           "retime", "trim", "sensor"])
    parser.add_argument("--code", type=int, default=64, help="strobe code of the rxpath run")
    parser.add_argument("--tap", type=int, default=33, help="middle threshold tap of the rxpath run")
    parser.add_argument("--codes", type=int, nargs="*", help="sweep only these codes")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/dev/rxclock/run"))
    parser.add_argument("--low", type=int, default=63)
    parser.add_argument("--wscale", type=float, help="wire-load scale of a sweep outside signoff (default 1)")
    args = parser.parse_args()
    if args.wscale is not None and args.mode != "sweep":
        parser.error("--wscale serves the sweep alone")
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[args.corner]["vdd"]))
    folder = Path(args.folder) / args.corner
    if args.mode == "path":
        run_path(args.corner, vdd, folder)
    elif args.mode == "receiver":
        run_receiver(args.corner, vdd, folder)
    elif args.mode == "step":
        run_step(args.corner, vdd, folder, args.low)
    elif args.mode == "table":
        run_table(args.corner, vdd, folder)
    elif args.mode == "sweep":
        run_sweep(args.corner, vdd, folder, args.codes if args.codes else range(128), args.wscale)
    elif args.mode == "writes":
        run_writes(args.corner, vdd, folder)
    elif args.mode == "rxpath":
        run_rxpath(args.corner, vdd, folder, args.code, args.tap)
    elif args.mode == "retime":
        run_retime(args.corner, vdd, folder)
    elif args.mode == "trim":
        run_trim(args.corner, vdd, folder)
    elif args.mode == "sensor":
        run_sensor(args.corner, vdd, folder)
    else:
        run_divider(args.corner, vdd, folder)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, IndexError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
