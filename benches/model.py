#!/usr/bin/env python3
"""Model bench: block runs of this corner, the statistical eye, the plant file and the model's picks."""

import copy
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# One BLAS thread. With more, idle OpenBLAS threads spin through the channel's thousands of
# small matrix exponentials, which cost about 40 CPU seconds a corner instead of one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# no byte code under the repository, here or in the logic's simulator
sys.dont_write_bytecode = True
os.environ["PYTHONDONTWRITEBYTECODE"] = "1"

import numpy as np  # noqa: E402

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from akapam import blocks, closing, correction, dcdl, eye, model, transitions  # noqa: E402
from akapam import ngspice as spice  # noqa: E402
from akapam.channel import load_rlgc  # noqa: E402
from akapam.plant import TRIM_CODES, trim_search  # noqa: E402
from akapam.plant import Plant  # noqa: E402
from akapam.lane import (  # noqa: E402
    BENCH_WIRE, CLOCK_START, Program, clock_sources, prbs7_symbols, sampling_spacing, smooth_clock, smooth_steps,
    strobe_initial, word_pwl,
)
from akapam import slicer  # noqa: E402
from akapam.detector import tran_times  # noqa: E402
from akapam.waves import crossings, pwl, read_wrdata  # noqa: E402

DECKS = ROOT / "benches" / "model"
# Word launch and reset as in the lane deck, whose neighbour offsets count from the first launch
FIRST_LAUNCH = 1.2e-9
RESET_RELEASE = 0.25e-9
DATA_SOURCE_OHMS = 100
# The step stream reaches the pad about 12.5 UI after its launch (tt), so the de-emphasis
# register is written 2.5 UI after the last step of the first half has been read and 2.5 UI
# before the first step of the second half is
DEEMPHASIS_WRITE = FIRST_LAUNCH + 64 * 50e-12
DEEMPHASIS_RUN_CODE = 7
PARALLEL_RUNS = 2
# Clock-lane pad run: edges are read from CLOCK_RUN_START, the pattern register is written
# from 1010 to 0101 at CLOCK_PATTERN_WRITE, and the run stops at 2.4 ns
CLOCK_RUN_START = 0.6e-9
CLOCK_PATTERN_WRITE = 1.5e-9
STROBE_CODES = (0, 32, 64, 96, 127)
# The strobe run's copies at strobe code 64 with the duty trim at its ends, beside the one at 32
DUTY_TRIM_STROBE = 64
DUTY_TRIM_ENDS = (0, 63)
DUTY_TRIM_MIDDLE = 32
# PRBS run: the lane's own PRBS-7 from its first symbol, de-emphasis at the code the picks have
# taken at every corner so far, compared from symbol PRBS_FIRST to the end of the run
PRBS_WORDS = 3
PRBS_DEEMPHASIS = 2
PRBS_WRITE = 0.2e-9
PRBS_FIRST = 4
# Receive clock run: seven copies of the path, about 2 ps of path delay apart, around the
# strobe code picked on the five-code table
WINDOW_COPIES = 7
WINDOW_RESOLUTION_PS = 2.0
WINDOW_SETTLE = 1.2e-9
# Each transmit step's source is read to 100 ps past its crossing, its level over the last
# half UI of that. The last de-emphasis step of each half has the serializers' repeat of the
# last word rising 3.5 UI after it, so the window can't be much longer.
SOURCE_SETTLE = 100e-12
SOURCE_SPAN = 25e-12
# A step still moving by more than this over the last UI it is read was cut by another edge
SOURCE_SETTLED = 0.03


def log(message):
    print(f"# {message}", flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run under signoff")
    return value


class Corner:
    def __init__(self):
        self.folder = Path(env("SIGNOFF_DIR"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        try:
            self.duty, self.skew_ps = blocks.check_clock_settings(
                os.environ.get("AKAPAM_CLOCK_DUTY", "0.54"), os.environ.get("AKAPAM_CLOCK_SKEW_PS", "8"))
        except ValueError as error:
            raise SystemExit(f"model: {error}")


# Block runs


def blocks_include(corner):
    return "\n".join([
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'tx_slice.sp'}",
        f".include {ROOT / 'spice' / 'ck_slice.sp'}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
    ]) + "\n"


def code_sources(prefix, code, width, vdd):
    """Static register bits on the nets PREFIXb, ramped with the supplies."""
    return [f"V{prefix}{b} {prefix}{b} 0 PWL(0 0 50p {vdd if (code >> b) & 1 else 0.0:.4g})"
            for b in range(width)]


def clocks_and_reset(corner):
    """The four bench clocks behind 50 ohm and the divider reset, as the lane deck has them."""
    vdd = corner.vdd
    lines = ["", f"* bench clocks, 5 GHz, {corner.duty * 100:.1f} % duty, Q {corner.skew_ps:g} ps late"]
    q_start = CLOCK_START + blocks.UI + corner.skew_ps * 1e-12
    lines += clock_sources(vdd, "ci", "clk_i", CLOCK_START, corner.duty)
    lines += clock_sources(vdd, "cib", "clk_ib", CLOCK_START + corner.duty * blocks.CYCLE, 1 - corner.duty)
    lines += clock_sources(vdd, "cq", "clk_q", q_start, corner.duty)
    lines += clock_sources(vdd, "cqb", "clk_qb", q_start + corner.duty * blocks.CYCLE, 1 - corner.duty)

    ramp = 12e-12 / 0.8
    lines += ["", "* reset",
              "Vrst rst_src 0 " + pwl([(0, vdd), (RESET_RELEASE - ramp / 2, vdd), (RESET_RELEASE + ramp / 2, 0)]),
              f"Rrst rst_src rst {DATA_SOURCE_OHMS}", f"Cw_rst rst 0 {{{BENCH_WIRE}*wscale}}"]
    lines += ["", "* transmit reset retiming, with its route to the nine pins and the eight other dividers",
              "Xrelease clk_i rst rst_tx vdd_tx 0 reset_retime", "Cw_rst_tx rst_tx 0 {10e-15*wscale}",
              "Cdividers rst_tx 0 0.96f"]
    return lines


def delay_code_lines(codes, trim, vdd):
    lines = ["", f"* delay codes {' '.join(str(c) for c in codes)}, trim {trim}"]
    for phase in range(4):
        lines += code_sources(f"c{phase}_", codes[phase], 6, vdd)
    return lines + code_sources("trim", trim, 3, vdd)


def transmitter_stimulus(corner, symbols, trim, codes, deemphasis_write=None, deemphasis_code=DEEMPHASIS_RUN_CODE):
    """Bench clocks, reset, the word bus for the symbol stream, delay codes, trim and de-emphasis."""
    vdd = corner.vdd
    ramp = 12e-12 / 0.8
    lines = ["* generated by benches/model.py: transmitter stimulus"] + clocks_and_reset(corner)

    program = Program()
    program.add("stream", symbols)
    lines += ["", "* word bus, launched on the falling 1.25 GHz edge"]
    for which, prefix in ((0, "m"), (1, "l")):
        for bit in range(16):
            bits = [(word[which] >> bit) & 1 for word in program.words]
            lines.append(f"Vw{prefix}{bit} w{prefix}{bit}_src 0 {word_pwl(bits, FIRST_LAUNCH, vdd)}")
            lines.append(f"Rw{prefix}{bit} w{prefix}{bit}_src w{prefix}{bit} {DATA_SOURCE_OHMS}")
            lines.append(f"Cw_w{prefix}{bit} w{prefix}{bit} 0 {{{BENCH_WIRE}*wscale}}")

    lines += delay_code_lines(codes, trim, vdd)

    lines += ["", "* de-emphasis register"]
    for bit in range(3):
        level = vdd if deemphasis_write is not None and (deemphasis_code >> bit) & 1 else 0.0
        write = deemphasis_write if deemphasis_write is not None else 1e-9
        lines.append(f"Vde{bit} de{bit}_src 0 " + pwl([(0, 0.0), (write, 0.0), (write + ramp, level)]))
        lines.append(f"Rde{bit} de{bit}_src de{bit} {DATA_SOURCE_OHMS}")
        lines.append(f"Cw_de{bit} de{bit} 0 {{{BENCH_WIRE}*wscale}}")
    return "\n".join(lines) + "\n"


def clock_lane_stimulus(corner, trim, codes, write=CLOCK_PATTERN_WRITE):
    """Bench clocks, reset, delay codes and trim of the clock lane, and its pattern register
    written from 1010 to 0101 at `write`, or held at 1010 if `write` is None."""
    vdd = corner.vdd
    ramp = 12e-12 / 0.8
    lines = ["* generated by benches/model.py: clock-lane stimulus"] + clocks_and_reset(corner)

    lines += ["", "* pattern register, 1010 then 0101 (bit i is slot i)" if write else "* pattern register, 1010"]
    for slot in range(4):
        before, after = (vdd, 0.0) if slot % 2 == 0 else (0.0, vdd)
        points = [(0, before), (write, before), (write + ramp, after)] if write else [(0, before), (1e-9, before)]
        lines.append(f"Vp{slot} p{slot}_src 0 " + pwl(points))
        lines.append(f"Rp{slot} p{slot}_src p{slot} {DATA_SOURCE_OHMS}")
        lines.append(f"Cw_p{slot} p{slot} 0 {{{BENCH_WIRE}*wscale}}")

    lines += delay_code_lines(codes, trim, vdd)
    return "\n".join(lines) + "\n"


def levels_stimulus():
    rlgc = load_rlgc(ROOT / "channel" / "rlgc.toml")
    return ("* generated by benches/model.py: the channel's DC resistance from channel/rlgc.toml\n"
            f".param channel_ohms={rlgc.r_dc * rlgc.length:.6g}\n")


def strobe_stimulus(corner):
    lines = ["* generated by benches/model.py: strobe code filters start at their codes"]
    for code in STROBE_CODES:
        lines += strobe_initial(f"xstrobe_c{code}", code, corner.vdd)
    for trim in DUTY_TRIM_ENDS:
        lines += strobe_initial(f"xstrobe_c{DUTY_TRIM_STROBE}t{trim}", DUTY_TRIM_STROBE, corner.vdd)
    return "\n".join(lines) + "\n"


# Slicer aperture sweep (akapam.slicer): the four slicers of a threshold see one crossing offset
# each UI, rising and falling in turn.
# Bench clock to slicer clock through the sampling clock buffer, about 29 ps at ss. The sweep
# is placed by it and the offsets are measured, so a corner only has to land the flip inside.
APERTURE_BUFFER = 24e-12
THRESHOLD_NAMES = ("l", "m", "h")


def sweep_taps(levels, vdd):
    """Taps nearest the eye centres of the receive pad's DC levels, de-emphasis off."""
    receive = levels[0, :, 0, 1]
    return [model.tap_code((receive[e] + receive[e + 1]) / 2, vdd) for e in range(3)]


def aperture_stimulus(corner, taps, trims):
    """`trims` holds the trim code of each threshold, which all four of its slicers take."""
    vdd = corner.vdd
    lines = ["* generated by benches/model.py: aperture sweep stimulus", "",
             "* bench clocks, 5 GHz, 50 % duty, quadrature"]
    for phase, name in enumerate(("ci", "cq", "cib", "cqb")):
        lines += clock_sources(vdd, name, name, CLOCK_START + phase * blocks.UI, 0.5)

    lines += ["", "* ladder codes " + " ".join(str(t) for t in taps)]
    for name, tap in zip(THRESHOLD_NAMES, taps):
        lines += code_sources(name, tap, 6, vdd)

    lines += ["", "* slicer trim codes " + " ".join(str(t) for t in trims)]
    for phase in range(4):
        for name, code in zip(THRESHOLD_NAMES, trims):
            lines += code_sources(f"st{phase}{name}", code, 7, vdd)

    lines += ["", "* pads"]
    times = slicer.sweep_crossings(CLOCK_START + APERTURE_BUFFER, blocks.UI)
    if times[-1] + 2 * blocks.UI > tran_times((DECKS / "aperture.sp").read_text())[0]:
        raise SystemExit("model: the aperture sweep runs past the deck's stop time")
    for name, tap in zip(THRESHOLD_NAMES, taps):
        centre = vdd * (0.5 + tap / 128)
        steps = [(at, 2 * slicer.SWEEP_SWING * (1 if k % 2 == 0 else -1)) for k, at in enumerate(times)]
        lines += smooth_steps(f"pad_{name}", f"pad_{name}_src", steps, centre - slicer.SWEEP_SWING)

    # The ladder's 4 pF decoupling takes microseconds from zero, so its outputs start at their taps
    lines += ["", "* initial conditions"]
    lines += [f".ic v(vref{name})={vdd * (0.5 + tap / 128):.5g}" for name, tap in zip(THRESHOLD_NAMES, taps)]
    return "\n".join(lines) + "\n"


# The receiver's start-up search, answered by a trim run of one slicer at each swept tap: its
# trip points at codes 0, 64 and 127 after six cycles, joined by straight lines. With no
# mismatch every slicer of a threshold lands on the same code.
TRIM_SPOTS = (0, 64, 127)
TRIM_CYCLES = 6


def trim_run(corner, name, tap):
    """Trip points (V, pad less threshold) of one slicer at codes TRIM_SPOTS, with its threshold at `tap`."""
    folder = corner.folder / f"trim_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    threshold = corner.vdd * (0.5 + tap / 128)
    (folder / "slicer_trim_stimulus.sp").write_text(
        f"* generated by benches/model.py: slicer trim run at tap {tap}\n.param threshold={threshold:.5f}\n"
        f".csparam stride={TRIM_SPOTS[1]}\n.csparam cycles={TRIM_CYCLES}\n")
    start = time.time()
    try:
        text, cpu = spice.run_deck(ROOT / "benches" / "slicer_trim.sp", folder, "slicer_trim")
        trips = slicer.trim_trips(text, TRIM_SPOTS)
    except (spice.SimulationError, ValueError) as error:
        raise SystemExit(f"model: slicer trim run at tap {tap}: {error}")
    log(f"trim_{name}: {time.time() - start:.0f} s, {cpu:.0f} CPU s")
    return trips


def trim_codes(trips_by_threshold):
    """The code the receiver's search leaves on each threshold's slicers, and its table (mV)."""
    codes, tables = [], []
    for trips in trips_by_threshold:
        table = -1e3 * np.interp(np.arange(TRIM_CODES), TRIM_SPOTS, trips)
        code, beyond = trim_search(lambda c, table=table: int(table[c] > 0))
        if beyond:
            raise SystemExit(f"model: the slicer trim does not reach the nominal offset ({table[64]:+.2f} mV at 64)")
        codes.append(code)
        tables.append(table)
    return codes, tables


def trimmed_aperture(corner, taps):
    """Trim runs at the swept taps, the search on them, then the aperture run at the codes found."""
    trips = [trim_run(corner, name, tap) for name, tap in zip(THRESHOLD_NAMES, taps)]
    codes, tables = trim_codes(trips)
    (corner.folder / "slicer_trims.json").write_text(json.dumps({
        "generator": "benches/model.py: the receiver's search on the trim runs at the swept taps",
        "taps": taps, "codes": codes,
        "trips_mv": [[round(float(t) * 1e3, 4) for t in row] for row in trips]}) + "\n")
    log("slicer trims at the swept taps " + ", ".join(
        f"{tap}: code {code} ({table[code]:+.2f} mV left, steps {(table[-1] - table[0]) / 127:.3f} mV)"
        for tap, code, table in zip(taps, codes, tables)))
    return run_deck(corner, "aperture", aperture_stimulus(corner, taps, codes))


def aperture_table(folder, vdd, taps):
    """Aperture, offset and resolution of the slicers at each swept tap, from the sweep's waves."""
    names = [f"sck{p}" for p in range(4)] + [f"{n}_{e}" for e in THRESHOLD_NAMES for n in ("pad", "free")]
    names += [f"vref{e}" for e in THRESHOLD_NAMES]
    names += [f"{n}{p}{e}" for p in range(4) for e in THRESHOLD_NAMES for n in ("op", "on")]
    t, waves = read_wrdata(folder / "aperture.txt", names)
    settled = t > CLOCK_START + slicer.SWEEP_WARMUP * blocks.UI
    rows = []
    for name, tap in zip(THRESHOLD_NAMES, taps):
        threshold = float(np.mean(waves[f"vref{name}"][settled]))
        found = []
        for p in range(4):
            found += slicer.sweep_decisions(t, waves[f"sck{p}"], waves[f"op{p}{name}"], waves[f"on{p}{name}"],
                                            waves[f"free_{name}"], threshold, vdd, blocks.CYCLE / 2)
        # the first cycle decides while the supplies and clocks start
        found = [d for d in found if d.clock > CLOCK_START + blocks.CYCLE]
        if len(found) < slicer.SWEEP_DECISIONS - 4:
            raise ValueError(f"threshold {name}: {len(found)} sweep decisions of {slicer.SWEEP_DECISIONS}")
        figures = slicer.aperture_figures(t, waves[f"free_{name}"], threshold, found, slicer.SWEEP_BUDGET)
        rows.append(dict(figures, tap=tap, threshold=threshold))
    return rows


def comparator_run(corner):
    """The detector bench's comparator trip deck at this corner, in its own folder."""
    folder = corner.folder / "comparator"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "detector_cells.sp").write_text("* generated by benches/model.py: cells of the comparator deck\n"
                                              f".include {corner.header}\n.include {corner.netlist}\n")
    start = time.time()
    try:
        text, _ = spice.run_deck(ROOT / "benches" / "detector_trip.sp", folder, "detector_trip")
    except spice.SimulationError as error:
        raise SystemExit(f"model: {error}")
    log(f"comparator: {time.time() - start:.0f} s, ngspice analysis {analysis_seconds(text):.1f} s")
    return folder


def comparator_figures(folder, vdd):
    """Offset (mV, the comparator's trip less its input) at each input of the trip deck, and the
    reference ramp's step (mV) across which it flipped, from the deck's waves."""
    sys.path.insert(0, str(ROOT / "benches"))
    import detector

    names = ["v(clk)"] + [f"v({key}_{node})" for node in ("q", "ref") for key in detector.TRIP_INPUTS]
    t, columns = read_wrdata(folder / "detector_trip.txt", names)
    rises = detector.FIRST_RISE + detector.CLOCK * np.arange(detector.TRIP_DECISIONS)
    offsets, steps = {}, {}
    for key, level in detector.TRIP_INPUTS.items():
        held = np.interp(rises + detector.CLOCK * 0.45, t, columns[f"v({key}_q)"]) > vdd / 2
        trip, step = slicer.trip_point(np.interp(rises, t, columns[f"v({key}_ref)"]), held)
        offsets[key], steps[key] = (trip - level) * 1e3, step * 1e3
    return offsets, steps


def prbs_symbols_sent():
    return prbs7_symbols(16 * PRBS_WORDS)


def eye_thresholds(levels, code, vdd):
    """Ladder taps nearest the middles between the receive levels, de-emphasis segment down."""
    receive = levels[code, :, 0, 1]
    return [model.tap_code((receive[u] + receive[u + 1]) / 2, vdd) for u in range(3)]


def ladder_lines(thresholds, vdd):
    """Ladder code bits h, m and l and the outputs' initial levels, which their 4 pF would take
    microseconds to reach from zero."""
    low, middle, high = thresholds
    lines = ["", f"* ladder taps {low} {middle} {high}"]
    for prefix, code in (("h", high), ("m", middle), ("l", low)):
        lines += code_sources(prefix, code, 6, vdd)
    lines += [f".ic v(vref{name})={vdd * (0.5 + code / 128):.5g}" for name, code in (("l", low), ("m", middle), ("h", high))]
    return lines


def receive_mid_symbol(folder):
    """Middle of the DQ block run's receive-pad symbols, seconds modulo one UI, from the mid-level
    crossings of the step stream's first half."""
    t, waves = read_wrdata(folder / "dq_pad.txt", ["rxpad"])
    v = waves["rxpad"]
    inside = (t > FIRST_LAUNCH) & (t < DEEMPHASIS_WRITE)
    found = crossings(t[inside], v[inside], (v[inside].max() + v[inside].min()) / 2, "both")
    if found.size < 4:
        raise ValueError(f"{found.size} receive-pad crossings in the step stream's first half")
    angle = np.angle(np.mean(np.exp(2j * np.pi * found / blocks.UI)))
    return float((angle / (2 * np.pi) * blocks.UI + blocks.UI / 2) % blocks.UI)


def prbs_stimulus(corner, trim, codes, levels, mid_symbol):
    """The transmitter on the PRBS, the slicers' ladder at the eye middles and their four clocks
    rising at the receive pad's mid-symbol instants."""
    vdd = corner.vdd
    text = transmitter_stimulus(corner, prbs_symbols_sent(), trim, codes, PRBS_WRITE, PRBS_DEEMPHASIS)
    lines = ladder_lines(eye_thresholds(levels, PRBS_DEEMPHASIS, vdd), vdd)
    lines += ["", f"* slicer clocks, 5 GHz, rising {mid_symbol * 1e12:.1f} ps after each UI boundary, 100 ohm"]
    for phase in range(4):
        lines.append(smooth_clock(f"sck{phase}", f"sck{phase}_src", vdd, mid_symbol + phase * blocks.UI, 0.5))
        lines.append(f"Rsck{phase} sck{phase}_src sck{phase} 100")
    return text + "\n".join(lines) + "\n"


def window_stimulus(corner, trim, codes, thresholds, strobes, duty_trim):
    """The clock lane at the logic's codes sending 1010, the ladder at the picked taps, the duty
    trim code shared by every copy and one strobe code on each copy of the receive clock path."""
    vdd = corner.vdd
    lines = ladder_lines(thresholds, vdd)
    lines += ["", f"* duty trim code {duty_trim}"] + code_sources("dt", duty_trim, 6, vdd)
    for copy_index, code in enumerate(strobes):
        lines += ["", f"* receive clock path {copy_index}, strobe code {code}"]
        lines += code_sources(f"w{copy_index}_", code, 7, vdd)
        lines += strobe_initial(f"xstrobe_w{copy_index}", code, vdd)
    return clock_lane_stimulus(corner, trim, codes, None) + "\n".join(lines) + "\n"


def analysis_seconds(text):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    if not found:
        raise SystemExit("model: ngspice printed no analysis time, so the run did not finish")
    return float(found[-1])


def run_deck(corner, name, stimulus=None, deck=None, folder_name=None):
    """Run benches/model/DECK.sp (DECK is NAME unless given) in its own folder (NAME unless given)
    with blocks.inc and the stimulus beside it."""
    folder = corner.folder / (folder_name or name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blocks.inc").write_text(blocks_include(corner))
    if stimulus is not None:
        (folder / "stimulus.inc").write_text(stimulus)
    (folder / f"{name}.sp").write_text((DECKS / f"{deck or name}.sp").read_text())
    start = time.time()
    try:
        text, cpu = spice.run_deck(folder / f"{name}.sp", folder, name)
    except spice.SimulationError as error:
        raise SystemExit(f"model: {error}")
    log(f"{name}: {time.time() - start:.0f} s, {cpu:.0f} CPU s, ngspice analysis {analysis_seconds(text):.1f} s")
    return folder


# Block-run figures


DELAY_CODES = (0, 21, 42, 63)
SETTLE = 0.45e-9


# The delay deck runs four trims at a time, trims 0 to 3 in the folder delay and 4 to 7 in
# delay_upper. The upper four run only when no lower trim reaches the rule's floor, because at
# ss trim 7 loses clock edges at code 63 and the rule never goes past trim 0 there.
DELAY_RUNS = (("delay", 0), ("delay_upper", 4))


def delay_stimulus(first):
    return f"* trims {first} to {first + 3}, written by benches/model.py\n.param upper={first // 4}\n"


def delay_tables(folder, vdd):
    """Delay tables of the trims that the delay runs under `folder` hold, and the trim the rule picks."""
    names = [f"{kind}_t{trim}c{code}" for trim in range(4) for code in DELAY_CODES for kind in ("in", "ck")]
    rows, tables = [], {}
    for name, first in DELAY_RUNS:
        if name != "delay" and not (folder / name).is_dir():
            break
        t, waves = read_wrdata(folder / name / "delay.txt", names)
        for index in range(4):
            delays = []
            for code in DELAY_CODES:
                tag = f"t{index}c{code}"
                delay = blocks.mean_delay(t, waves[f"in_{tag}"], waves[f"ck_{tag}"], vdd / 2, SETTLE)
                delays.append(delay * 1e12)
                rows.append((code, first + index, delay * 1e12))
            tables[first + index] = blocks.delay_line_table(DELAY_CODES, delays)
    trim = dcdl.pick_trim(dcdl.full_scales(dcdl.index_table(rows)))
    return tables, trim


def delay_reaches(tables):
    return max(float(table[-1] - table[0]) for table in tables.values()) >= dcdl.PICK_PS


def level_table(folder, vdd):
    return blocks.parse_levels((folder / "levels.log").read_text(), vdd)


def step_grid():
    return np.arange(-1.5 * blocks.UI, 3.5 * blocks.UI, eye.STEP)


def dq_responses(folder, levels, transmit):
    """Edge offsets, reference and source step shapes of the DQ pin from the step stream.

    The offsets come from the transmit pad's own crossings, the shapes from the source behind it
    (eye.source_record), each read to SOURCE_SETTLE past its crossing.
    """
    t, waves = read_wrdata(folder / "dq_pad.txt", ["txpad"])
    v = waves["txpad"]
    tx = levels[..., 0]
    middle = (tx[0, 0, 0] + tx[0, 3, 0]) / 2
    second = blocks.rise_after_low_run(t, v, middle, 0.8e-9, 12)
    reference = second - (blocks.FIRST_TRANSITION + blocks.HALF_SPAN) * blocks.UI
    half = blocks.HALF_SPAN * blocks.UI
    found = blocks.edge_offsets(t, v, middle, reference, reference + 4 * blocks.UI, reference + half - blocks.UI)
    offsets = blocks.mean_offsets(found)
    t, v = eye.source_record(t, v, t[0], transmit)

    grid = step_grid()
    data = np.zeros((2, 4, grid.size))
    emphasis = np.zeros((2, 4, grid.size))
    settled = []
    for index, rising in blocks.step_transitions(1):
        k = index % 4
        at = reference + index * blocks.UI
        shape, _ = blocks.step_shape(t, v, at, grid, SOURCE_SETTLE, SOURCE_SPAN)
        data[int(rising), k] = shape
        settled.append(blocks.settling(grid, shape, SOURCE_SETTLE - blocks.UI, SOURCE_SETTLE))

    # The second half repeats the first with de-emphasis at DEEMPHASIS_RUN_CODE. Their difference
    # holds the de-emphasis segment's step one UI after each data step, plus a data step of the
    # level shift, which is taken off with the data shape before the segment's step is read.
    code = DEEMPHASIS_RUN_CODE
    for index, rising in blocks.step_transitions(1):
        after, before = (3, 0) if rising else (0, 3)
        state_before = 1 if rising else 0
        state_after = 1 - state_before
        k = (index + 1) % 4
        at = reference + (index + 1) * blocks.UI
        times = at + grid
        difference = np.interp(times + half, t, v) - np.interp(times, t, v)
        data_part = (tx[code, after, state_before] - tx[code, before, state_before]) - (tx[0, after, 0] - tx[0, before, 0])
        difference -= data_part * np.interp(grid + blocks.UI, grid, data[int(rising), index % 4], left=0, right=1)
        expected = tx[code, after, state_after] - tx[code, after, state_before]
        try:
            shape, step = blocks.step_shape(grid, difference, 0.0, grid, SOURCE_SETTLE, SOURCE_SPAN)
        except ValueError:
            raise SystemExit(f"model: no de-emphasis step at boundary {k}") from None
        if abs(step) < 0.5 * abs(expected) or step * expected < 0:
            raise SystemExit(f"model: the de-emphasis step at boundary {k} is {step:.4f} V, "
                             f"the level table expects {expected:.4f} V")
        emphasis[int(not rising), k] = shape
        settled.append(blocks.settling(grid, shape, SOURCE_SETTLE - blocks.UI, SOURCE_SETTLE))

    # A step whose mid-level crossing strays from its boundary was cut by something else
    for name, shapes in (("data", data), ("de-emphasis", emphasis)):
        for rising in range(2):
            for k in range(4):
                crossing = grid[np.argmax(shapes[rising, k] >= 0.5)]
                if not -0.2 * blocks.UI < crossing < 0.8 * blocks.UI:
                    raise SystemExit(f"model: the {name} step at boundary {k} crosses mid-level "
                                     f"{crossing * 1e12:.1f} ps from its boundary")
    return reference, offsets, grid, data, emphasis, max(settled)


def ck_offsets(folder, levels, reference):
    """Edge offsets of the clock lane in the DQ run's frame, the two runs sharing bench clocks.

    The pattern register holds 1010 (rising at boundaries 0 and 2) and then 0101; the write and
    the UI around it are left out, since a register write lands at no boundary.
    """
    t, waves = read_wrdata(folder / "ck_pad.txt", ["txpad"])
    v = waves["txpad"]
    tx = levels[..., 0]
    middle = (tx[0, 0, 0] + tx[0, 3, 0]) / 2
    frame = reference - np.floor((reference - CLOCK_RUN_START) / blocks.CYCLE) * blocks.CYCLE
    try:
        first = blocks.pattern_directions(blocks.edge_offsets(
            t, v, middle, frame, CLOCK_RUN_START, CLOCK_PATTERN_WRITE - blocks.UI, regular=True), (0, 2))
        second = blocks.pattern_directions(blocks.edge_offsets(
            t, v, middle, frame, CLOCK_PATTERN_WRITE + 3 * blocks.UI, t[-1] - blocks.UI, regular=True), (1, 3))
    except ValueError as error:
        raise SystemExit(f"model: clock-lane pad run: {error}") from None
    return blocks.mean_offsets(blocks.merge_offsets(first, second))


def chain_probes(tag):
    """Probes of one receive clock path from the receiver's output to the slicer clocks."""
    names = [f"full_{tag}"] + [f"xstrobe_{tag}.s{k}" for k in range(1, 26, 2)]
    names += [f"{n}_{tag}" for n in ("delayed", "ck", "ckb", "i", "q", "ib", "qb")]
    return names + [f"sck{p}_{tag}" for p in range(4)]


def traced_path_delays(t, waves, pad, tag, vdd, settle):
    """Pad-to-slicer-clock delay of phases 0..3 of one path, each slicer clock edge after
    `settle` traced back stage by stage to the pad crossing that made it."""
    middle = (pad[t > settle].max() + pad[t > settle].min()) / 2
    chain = [f"full_{tag}"] + [f"xstrobe_{tag}.s{k}" for k in range(1, 26, 2)] + [f"delayed_{tag}"]
    delays = []
    for phase in range(4):
        edge = "rise" if phase in (0, 2) else "fall"
        stages = [crossings(t, pad, middle, edge)]
        stages += [crossings(t, waves[n], vdd / 2, edge) for n in chain]
        stages.append(crossings(t, waves[("ck_" if edge == "rise" else "ckb_") + tag], vdd / 2, "rise"))
        stages.append(crossings(t, waves[f"{('i', 'q', 'ib', 'qb')[phase]}_{tag}"], vdd / 2, "rise"))
        ends = crossings(t, waves[f"sck{phase}_{tag}"], vdd / 2, "rise")
        ends = ends[ends > settle]
        if ends.size < 2:
            raise ValueError(f"phase {phase} has no slicer clock")
        delays.append(np.mean([blocks.trace_back(end, stages) for end in ends[:-1]]))
    return delays


def strobe_paths(folder, vdd):
    """Pad-to-slicer-clock delay of the four phases at each strobe code that passes the clock."""
    names = []
    for code in STROBE_CODES:
        names += [f"pad_c{code}"] + chain_probes(f"c{code}")
    t, waves = read_wrdata(folder / "strobe.txt", names)
    codes, rising, falling = [], [], []
    for code in STROBE_CODES:
        try:
            delays = traced_path_delays(t, waves, waves[f"pad_c{code}"], f"c{code}", vdd, 1.3e-9)
        except ValueError as error:
            log(f"strobe code {code}: {error}; the table ends below it")
            break
        codes.append(code)
        rising.append([delays[0], delays[2]])
        falling.append([delays[1], delays[3]])
    if len(codes) < 2:
        raise SystemExit("model: the strobe path passes the clock at fewer than two codes")
    return blocks.strobe_table(codes, rising, falling)


def receive_quadrature(t, waves, tag, vdd, settle):
    """I-to-Q and IB-to-QB less 50 ps, averaged, of one path, and its pad's high time at mid-swing."""
    spacing = sampling_spacing(t, [waves[f"sck{p}_{tag}"] for p in range(4)], vdd, settle, t[-1])
    pad = waves[f"pad_{tag}"]
    middle = (pad[t > settle].max() + pad[t > settle].min()) / 2
    rise = crossings(t, pad, middle, "rise")
    fall = crossings(t, pad, middle, "fall")
    rise = rise[rise > settle]
    highs = [fall[fall > r][0] - r for r in rise if np.any(fall > r)]
    if not highs:
        raise ValueError(f"{tag}: no pad pulse after the settling time")
    return float((spacing[0] + spacing[2]) / 2 - blocks.UI), float(np.mean(highs))


def receive_clock_section(folder, vdd):
    """The plant file's receive clock from the strobe run: I-to-Q against the duty trim code (joined
    linearly through codes 0, 32 and 63 at strobe code 64) and the path's own error at each strobe
    code, less the pad's high-time error there."""
    tags = [f"c{code}" for code in STROBE_CODES] + [f"c{DUTY_TRIM_STROBE}t{trim}" for trim in DUTY_TRIM_ENDS]
    t, waves = read_wrdata(folder / "strobe.txt", [name for tag in tags for name in (f"pad_{tag}",)
                                                   + tuple(f"sck{p}_{tag}" for p in range(4))])
    figures = {tag: receive_quadrature(t, waves, tag, vdd, 1.3e-9) for tag in tags}
    ends = [figures[f"c{DUTY_TRIM_STROBE}t{trim}"][0] for trim in DUTY_TRIM_ENDS]
    middle = figures[f"c{DUTY_TRIM_STROBE}"][0]
    codes = [DUTY_TRIM_ENDS[0], DUTY_TRIM_MIDDLE, DUTY_TRIM_ENDS[1]]
    points = [ends[0] - middle, 0.0, ends[1] - middle]
    if not points[0] < 0 < points[2]:
        raise ValueError("I-to-Q does not rise with the duty trim code")
    trim = np.interp(np.arange(64), codes, points)
    path = [figures[f"c{code}"][0] - (figures[f"c{code}"][1] - blocks.UI) for code in STROBE_CODES]
    return {"generator": "benches/model.py from the strobe run, duty trim at codes 0, 32 and 63 at strobe code 64",
            "trim_ps": [round(float(x) * 1e12, 4) for x in trim], "strobe_codes": list(STROBE_CODES),
            "path_ps": [round(float(x) * 1e12, 4) for x in path]}


def window_paths(folder, strobes, vdd):
    """Strobe table of the receive clock run, every copy's path from the one receive pad, and
    the pad's own waveform."""
    names = ["rxpad"]
    for index in range(len(strobes)):
        names += chain_probes(f"w{index}")
    t, waves = read_wrdata(folder / "rx_clock.txt", names)
    rising, falling = [], []
    for index, code in enumerate(strobes):
        try:
            delays = traced_path_delays(t, waves, waves["rxpad"], f"w{index}", vdd, WINDOW_SETTLE)
        except ValueError as error:
            raise ValueError(f"strobe code {code}: {error}") from None
        rising.append([delays[0], delays[2]])
        falling.append([delays[1], delays[3]])
    return blocks.strobe_table(strobes, rising, falling), t, waves["rxpad"]


def receive_lag(folder, dq):
    """Mean lag of the DQ block run's receive-pad crossings behind the model's, de-emphasis off."""
    t, waves = read_wrdata(folder / "dq_pad.txt", ["rxpad"])
    plain = copy.copy(dq)
    plain.shifts = np.zeros(4)
    times = dq.reference + np.arange(10 * blocks.UI, 46 * blocks.UI, 0.25e-12)
    run = np.interp(times, t, waves["rxpad"])
    level = (run.max() + run.min()) / 2
    try:
        return blocks.crossing_delay(times, plain.waveform(blocks.step_symbols(), 0, times), times, run, level,
                                     (times[0], times[-1]))
    except ValueError as error:
        raise SystemExit(f"model: DQ receive timing: {error}") from None


def receive_clock_edges_run(folder, clock):
    """The clock lane's receive-pad edges from its block run (pattern 1010, the run codes), as
    receive_clock_edges gives them from the model; the model's own edges only name the boundaries."""
    plain = copy.copy(clock)
    plain.shifts = np.zeros(4)
    predicted = model.receive_clock_edges(plain)
    t, waves = read_wrdata(folder / "ck_pad.txt", ["rxpad"])
    window = (CLOCK_RUN_START + 2 * blocks.CYCLE, CLOCK_PATTERN_WRITE - blocks.UI)
    inside = (t >= window[0]) & (t < window[1])
    level = (waves["rxpad"][inside].max() + waves["rxpad"][inside].min()) / 2
    try:
        return blocks.run_clock_edges(t, waves["rxpad"], level, clock.reference, predicted, window), predicted
    except ValueError as error:
        raise SystemExit(f"model: clock-lane receive edges: {error}") from None


def receiver_termination(levels, rlgc, vdd):
    """Effective resistance of the receive termination, from the transmit and receive DC levels.

    The termination is a resistor behind a switch, both moving with the corner, so the channel
    transfer takes the value the level table shows rather than the nominal 40 ohm.
    """
    series = rlgc.r_dc * rlgc.length
    tx, rx = levels[0, :3, 0, 0] - vdd, levels[0, :3, 0, 1] - vdd
    gain = float(np.mean(rx / tx))
    if not 0.5 < gain < 1.0:
        raise ValueError(f"receive over transmit swing {gain:.3f} is not a terminated line")
    return series * gain / (1 - gain)


def driver_resistance(levels, rlgc, vdd, termination):
    """Effective output resistance of the transmitter at de-emphasis off, from its DC levels.

    With s of the three segments up the driver is VDD s/3 behind one resistance, which divides
    against the line's series resistance and the termination to VDD.
    """
    load = rlgc.r_dc * rlgc.length + termination
    tx = levels[0, :3, 0, 0]
    gain = float(np.mean((vdd - tx) / (vdd * (1 - np.arange(3) / 3))))
    if not 0.2 < gain < 0.9:
        raise ValueError(f"the transmit levels give a divider gain of {gain:.3f}, not a driver into a terminated line")
    return load * (1 - gain) / gain


def shifted(grid, shape, delta):
    return np.interp(grid - delta, grid, shape, left=0.0, right=1.0)


def build_models(corner):
    """Delay tables, levels, plant entries and receive-pad models of the DQ pins and the clock lane."""
    folder = corner.folder
    tables, trim = delay_tables(folder, corner.vdd)
    ran = json.loads((folder / "run_codes.json").read_text())
    if ran["trim"] != trim:
        raise ValueError("the transmitter runs used another trim")
    levels = level_table(folder / "levels", corner.vdd)
    rlgc = load_rlgc(ROOT / "channel" / "rlgc.toml")
    termination = receiver_termination(levels, rlgc, corner.vdd)
    source = driver_resistance(levels, rlgc, corner.vdd, termination)
    log(f"from the level table: receive termination {termination:.1f} ohm, transmit source {source:.1f} ohm")
    transfers = eye.channel_transfers(rlgc, termination_ohms=termination, source_ohms=source)

    reference, dq_offsets, grid, data, emphasis, settled = dq_responses(folder / "dq_pad", levels, transfers.transmit)
    log(f"DQ transmit steps: the source behind the pad is within {settled * 100:.2f} % of its step over the last UI "
        f"before {SOURCE_SETTLE * 1e12:.0f} ps past the crossing, where the model holds it")
    if settled > SOURCE_SETTLED:
        raise SystemExit(f"model: a DQ transmit step's source moves {settled * 100:.1f} % of its step over its last UI, "
                         f"more than {SOURCE_SETTLED * 100:.0f} %")
    ck = ck_offsets(folder / "ck_pad", levels, reference)
    strobe = strobe_paths(folder / "strobe", corner.vdd)
    receive_clock = receive_clock_section(folder / "strobe", corner.vdd)
    receive_grid = grid[0] + np.arange(eye.POINTS) * eye.STEP

    def receive(shapes, transfer):
        return np.array([[eye.through(shapes[d, k], transfer) for k in range(4)] for d in range(2)])

    aggressors = np.array([eye.through(eye.ramp_step(grid), h) for h in (transfers.aggressor_a, transfers.aggressor_b)])
    dq = model.PinModel("dq", corner.vdd, reference, receive_grid, receive(data, transfers.victim),
                        receive(emphasis, transfers.victim), levels[..., 0], float(transfers.victim[0].real),
                        aggressors)

    lag = receive_lag(folder / "dq_pad", dq)
    log(f"DQ receive pad: the block run's crossings follow the channel model's by {lag * 1e12:.2f} ps")

    # The clock lane takes the DQ step shapes moved to its own edge times
    ck_data = np.array([[shifted(grid, data[d, k], ck[(bool(d), k)] - dq_offsets[(bool(d), k)])
                         for k in range(4)] for d in range(2)])
    clock = model.PinModel("ck", corner.vdd, reference, receive_grid, receive(ck_data, transfers.clock),
                           np.zeros((2, 4, eye.POINTS)), levels[..., 0], float(transfers.clock[0].real))
    transmit = model.PinModel("dq", corner.vdd, reference, receive_grid, receive(data, transfers.transmit),
                              receive(emphasis, transfers.transmit), levels[..., 0], 1.0)
    return dict(tables=tables, trim=trim, run_codes=ran["codes"], levels=levels, dq_offsets=dq_offsets, ck_offsets=ck,
                strobe=strobe, dq=dq, clock=clock, receive_clock=receive_clock, transmit=transmit)


# Plant file and picks


NOISE_MV = 0.5
JITTER_PS = 0.4
AGGRESSOR_PHASES = 8


def slicer_figures(corner, built):
    """The aperture sweep's slicer figures and the comparator's from the trip deck, into built."""
    taps = sweep_taps(built["levels"], corner.vdd)
    try:
        built["slicer"] = aperture_table(corner.folder / "aperture", corner.vdd, taps)
        offsets, steps = comparator_figures(corner.folder / "comparator", corner.vdd)
        trims = json.loads((corner.folder / "slicer_trims.json").read_text())
        if trims["taps"] != taps or len(trims["codes"]) != len(THRESHOLD_NAMES):
            raise ValueError(f"slicer trims for taps {trims['taps']}, the sweep has {taps}")
        built["slicer_trim"] = [int(trims["codes"][e]) for _ in range(4) for e in range(len(THRESHOLD_NAMES))]
    except (ValueError, OSError, KeyError, TypeError) as error:
        raise SystemExit(f"model: slicer or comparator run unreadable: {error}")
    for row, code in zip(built["slicer"], trims["codes"]):
        log(f"slicer at tap {row['tap']} ({row['threshold'] * 1e3:.1f} mV), trim {code}: aperture "
            f"{row['aperture'] * 1e12:.2f} ps, offset left {row['offset'] * 1e3:+.2f} mV, resolution under "
            f"{row['resolution'] * 1e3:.2f} mV, slowest decision {row['slowest'] * 1e12:.1f} ps, {row['wrong']} wrong "
            f"and {row['slow']} slow")

    # One offset and noise figure for the plant: the mean of the deck's two trip points, and the
    # ramp step across which it flipped, since a deterministic transient shows no noise
    built["comparator"] = {"offset_mv": round(float(np.mean(list(offsets.values()))), 4),
                           "noise_mv": round(float(max(steps.values())), 4)}
    log("comparator trip deck: offsets (mV) " + ", ".join(f"{k} {v:+.3f}" for k, v in offsets.items())
        + "; flips within one ramp step of " + ", ".join(f"{v:.3f}" for v in steps.values())
        + " mV, taken as its noise in the plant file")


def plant_pin(name, offsets, table, codes, built):
    """A pin's plant entry from the edge offsets of a block run at the given codes, less the
    table's delay differences at those codes."""
    errors, asymmetry = blocks.clock_errors(offsets)
    errors = [float(e - (table[c] - table[codes[0]]) * 1e-12) for e, c in zip(errors, codes)]
    return {"name": name, "clock_error_ps": [round(e * 1e12, 3) for e in errors],
            "asymmetry_ps": [round(a * 1e12, 3) for a in asymmetry],
            "level_v": [round(float(x), 5) for x in built["levels"][0, :, 0, 0]]}


def plant_file(corner, built):
    """The analog side as the logic sees it, every DQ pin from the one DQ block run."""
    tables = built["tables"]
    table, ran = tables[built["trim"]], built["run_codes"]
    pins = [plant_pin(f"dq{p}", built["dq_offsets"], table, ran, built) for p in range(8)]
    pins.append(plant_pin("ck", built["ck_offsets"], table, ran, built))
    return {
        "generator": "benches/model.py from the block runs of this corner",
        "corner": corner.name,
        "vdd": corner.vdd,
        "delay_line_ps": {str(trim): [round(float(x), 4) for x in tables[trim]] for trim in sorted(tables)},
        "pins": pins,
        "comparator": dict(built["comparator"]),
        "dac": {"bits": 10, "full_scale_v": corner.vdd},
        "receive_clock": {**built["receive_clock"], "sensor": dict(built["comparator"])},
    }


def close_logic_around_plant(plant_path, folder):
    """The nominal correction of the RTL in Icarus on this corner's plant file."""
    sys.path.insert(0, str(ROOT / "tb"))
    import run as logic_bench

    try:
        return logic_bench.correct(plant_path, work=folder)
    except (logic_bench.BenchError, OSError) as error:
        raise SystemExit(f"model: the logic did not run on the plant: {error}")


def shifts(table, codes, run_codes, run_table=None):
    run_table = table if run_table is None else run_table
    return np.array([(table[c] - run_table[r]) * 1e-12 for c, r in zip(codes, run_codes)])


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def run_codes(table, corner):
    """Codes that take out the bench clocks' nominal errors, centred in the range.

    The transmitter runs sit near their corrected state, so that the pulse widths, and the
    transmitter's own intersymbol interference with them, are those the correction will leave.
    """
    errors = blocks.bench_clock_errors(corner.duty, corner.skew_ps)
    line = correction.DelayTable(np.arange(64), table)
    codes, fits = correction.fit_codes([-e for e in errors], line)
    if not fits:
        raise SystemExit(f"model: the bench clock errors {errors} ps exceed the delay range")
    return codes


def pick(built, settings, strobes=None):
    """De-emphasis, strobe, thresholds and worst aggressor phase from the DQ statistical eye.

    The strobe is picked among `strobes`, or among every code the strobe table spans. The eye is
    kept in `built` for the next pick.
    """
    dq = built["dq"]
    phases = np.arange(AGGRESSOR_PHASES) * blocks.UI / AGGRESSOR_PHASES
    codes = list(range(8))
    if "eye" not in built:
        built["eye"] = model.statistical_eye(dq, codes, phases, settings)
    taus, noisy, clean, centres = built["eye"]
    crossing = model.receive_crossing(dq)
    table = built["strobe"]
    if strobes is None:
        strobes = np.arange(int(table[0][0]), int(table[0][-1]) + 1)
    swept = built["slicer"]
    apertures = [row["aperture"] for row in swept]
    positions = {s: [[model.cursor_position(x, crossing) for x in row] for row in model.decision_instants(
                     model.sampling_instants(built["clock_edges"], table, s), apertures)] for s in strobes}

    best = None
    for c in codes:
        scores = []
        for s in strobes:
            worst = min(model.heights_at(noisy[c, f], taus, positions[s])[0] for f in range(phases.size))
            scores.append(worst)
        scores = np.array(scores)
        top = np.flatnonzero(scores >= scores.max() - 1e-6)
        strobe = int(strobes[top[top.size // 2]])
        by_phase = [model.heights_at(noisy[c, f], taus, positions[strobe])[0] for f in range(phases.size)]
        worst_phase = int(np.argmin(by_phase))
        per_eye = model.heights_at(noisy[c, worst_phase], taus, positions[strobe])[1]
        log(f"de-emphasis {c}: strobe {strobe}, worst aggressor phase {phases[worst_phase] * 1e12:.2f} ps, "
            "eye heights at 1e-12 (mV) " + " ".join(f"{h * 1e3:.1f}" for h in per_eye))
        if best is None or min(per_eye) > best["height"] + 1e-6:
            best = dict(code=c, strobe=strobe, phase_index=worst_phase, height=float(min(per_eye)))

    c, f, strobe = best["code"], best["phase_index"], best["strobe"]
    clean_height = model.heights_at(clean[c, f], taus, positions[strobe])[0]
    levels = np.mean([[np.interp(tau, taus, centres[c, f, k, :, e]) for e, (k, tau) in enumerate(row)]
                      for row in positions[strobe]], axis=0)

    # A slicer trips at its tap plus its offset, so the tap sits that far below the eye centre
    _, offsets = model.aperture_at(swept, levels)
    thresholds = [model.tap_code(level - offset, dq.vdd) for level, offset in zip(levels, offsets)]
    apertures, offsets = model.aperture_at(swept, [dq.vdd * (0.5 + code / 128) for code in thresholds])
    return dict(best, phase=float(phases[f]), thresholds=thresholds, clean_height=float(clean_height),
                apertures=apertures, slicer_offsets=offsets,
                width=model.open_width(noisy[c, f], taus), clean_width=model.open_width(clean[c, f], taus),
                taus=taus, noisy=noisy[c, f], positions=positions[strobe])


def block_runs(corner, simulate=True):
    """Delay lines and levels first; the transmitter runs then take codes at the picked trim.

    Returns the PRBS check run, which goes on beside the logic and the model, since no pick waits
    on it (None when nothing is simulated).
    """
    checks = ThreadPoolExecutor(1)
    prbs = None
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = []
        if simulate:
            delay = pool.submit(run_deck, corner, "delay", delay_stimulus(0))
            jobs.append(pool.submit(run_deck, corner, "levels", levels_stimulus()))
            delay.result()
            if not delay_reaches(delay_tables(corner.folder, corner.vdd)[0]):
                run_deck(corner, "delay_upper", delay_stimulus(4), deck="delay")
        tables, trim = delay_tables(corner.folder, corner.vdd)
        codes = run_codes(tables[trim], corner)
        (corner.folder / "run_codes.json").write_text(json.dumps({"trim": trim, "codes": codes}) + "\n")
        log(f"transmitter runs at trim {trim}, codes {codes}")
        if simulate:
            steps = pool.submit(run_deck, corner, "dq_pad", transmitter_stimulus(
                corner, blocks.step_symbols(), trim, codes, DEEMPHASIS_WRITE))
            jobs.append(steps)
            jobs.append(pool.submit(run_deck, corner, "ck_pad", clock_lane_stimulus(corner, trim, codes)))
            jobs.append(pool.submit(run_deck, corner, "strobe", strobe_stimulus(corner)))
            prbs = checks.submit(prbs_run, corner, trim, codes, steps)
            jobs[0].result()
            taps = sweep_taps(level_table(corner.folder / "levels", corner.vdd), corner.vdd)
            jobs.append(pool.submit(trimmed_aperture, corner, taps))
            jobs.append(pool.submit(comparator_run, corner))
        for job in jobs:
            job.result()
    checks.shutdown(wait=False)
    return prbs


def prbs_run(corner, trim, codes, steps):
    """The PRBS run, once the step run has given the receive pad's mid-symbol for its slicer clocks."""
    steps.result()
    levels = level_table(corner.folder / "levels", corner.vdd)
    try:
        mid_symbol = receive_mid_symbol(corner.folder / "dq_pad")
    except (ValueError, OSError) as error:
        raise SystemExit(f"model: DQ receive pad: {error}") from None
    run_deck(corner, "dq_prbs", prbs_stimulus(corner, trim, codes, levels, mid_symbol))


def main():
    corner = Corner()

    # The lane bench of the same corner takes these steps too and then the long transistor lane,
    # so this bench runs at a lower priority and leaves the cores to the lanes, which set CI's
    # wall time
    os.nice(10)

    # matplotlib keeps its font cache in the run folder rather than under HOME
    os.environ["MPLCONFIGDIR"] = str(corner.folder / "matplotlib")
    outcome = bench(corner, sys.argv[1:] != ["model"])
    for name, value in outcome["figures"].items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def bench(corner, simulate=True):
    """Block runs, plant file, the logic on the plant and the model at the logic's codes."""
    log(f"model at {corner.name}, {corner.vdd} V, bench clocks {corner.duty * 100:.1f} % duty, "
        f"Q {corner.skew_ps:g} ps late")
    prbs_job = block_runs(corner, simulate)
    steps = {"block runs": cpu_seconds()}

    try:
        built = build_models(corner)
    except ValueError as error:
        raise SystemExit(f"model: block runs unreadable: {error}")
    slicer_figures(corner, built)
    trim = built["trim"]
    table = built["tables"][trim]
    log("delay-line full scale by trim (ps): "
        + ", ".join(f"{t}: {built['tables'][t][-1]:.2f}" for t in sorted(built["tables"])) + f"; trim {trim}")

    plant = plant_file(corner, built)
    plant_path = corner.folder / "plant.json"
    model.write_plant(plant_path, plant)
    for entry in (plant["pins"][0], plant["pins"][8]):
        log(f"{entry['name']}: clock error (ps) {entry['clock_error_ps']}, asymmetry (ps) {entry['asymmetry_ps']}")
    log("transmit levels (V) " + " ".join(f"{x:.4f}" for x in plant["pins"][0]["level_v"]))

    before = cpu_seconds()
    logic = close_logic_around_plant(plant_path, corner.folder / "logic")

    # The clock lane's 1-UI pulses do not settle at ss, so its edges move with the pulse widths its
    # codes leave and not with the delay table alone (up to 1.6 ps at ss between the codes of the first
    # run and the logic's). Its pad run is repeated at the logic's codes, and the logic closed
    # again on the plant file with that run's edges.
    first = logic["codes"][8]
    if simulate:
        run_deck(corner, "ck_pad", clock_lane_stimulus(corner, logic["trim"], first), folder_name="ck_pad_logic")
    try:
        offsets = ck_offsets(corner.folder / "ck_pad_logic", built["levels"], built["dq"].reference)
    except (ValueError, OSError) as error:
        raise SystemExit(f"model: clock-lane pad run at the logic's codes: {error}") from None
    plant["pins"][8] = plant_pin("ck", offsets, built["tables"][logic["trim"]], first, built)
    model.write_plant(plant_path, plant)
    log(f"ck at the logic's codes {first}: clock error (ps) {plant['pins'][8]['clock_error_ps']}, "
        f"asymmetry (ps) {plant['pins'][8]['asymmetry_ps']}")
    logic = close_logic_around_plant(plant_path, corner.folder / "logic")
    log(f"clock-lane codes {first} on the first plant file, {logic['codes'][8]} on the second")
    steps["logic"] = cpu_seconds() - before
    try:
        figures = closing.logic_figures(logic)
    except ValueError as error:
        raise SystemExit(f"model: the logic's result is unreadable: {error}")
    dq_codes, ck_codes = logic["codes"][0], logic["codes"][8]
    log(f"logic on the plant: trim {logic['trim']}, dq0 codes {dq_codes}, clock-lane codes {ck_codes}, "
        f"STATUS {logic['status']:#x}, PIN_ERRORS {logic['pin_errors']:#x}, CYCLES {logic['cycles']}")
    for name, residual in logic["residuals"].items():
        skew = "" if residual["skew_ps"] is None else f"skew {residual['skew_ps']:.3f} ps, "
        halves = residual.get("half_periods_ps")
        halves = "" if halves is None else ", half periods from R0 (ps) " + " ".join(f"{h:.3f}" for h in halves)
        log(f"{name} at the logic's codes: {skew}duty error {residual['duty_pct']:.3f} %{halves}")
    if logic["failed"]:
        log("logic bench checks failed: " + "; ".join(logic["failed"]))
    exact = model.settle_codes(Plant.load(plant_path), "dq0", logic["trim"])
    log(f"exact nulls of dq0 at the logic's trim, for comparison: {exact}")
    logic_table = built["tables"][logic["trim"]]
    built["dq"].shifts = shifts(logic_table, dq_codes, built["run_codes"], table)
    built["clock"].shifts = shifts(logic_table, ck_codes, built["run_codes"], table)
    measured, predicted = receive_clock_edges_run(corner.folder / "ck_pad", built["clock"])
    built["clock_edges"] = (measured + built["clock"].shifts) % blocks.CYCLE
    log("clock-lane receive edges at the run codes, block run against channel model (ps): "
        + " ".join(f"{(m - p) * 1e12:+.2f}" for m, p in zip(measured, predicted)) + "; the model takes the run's")
    for code, name, (first, last), error in receive_check(corner, built):
        log(f"model against the DQ block run's receive pad, de-emphasis {code}, symbols {first} to {last}, "
            f"{name}: {error[0] * 1e3:.1f} mV rms, {error[1] * 1e3:.1f} mV worst")
    codes, rising, falling = built["strobe"]
    log("strobe path, pad to slicer clock (ps) at codes " + ", ".join(f"{c:.0f}" for c in codes) + ": "
        + "; ".join(f"{r[0] * 1e12:.1f} {f[0] * 1e12:.1f}" for r, f in zip(rising, falling)))

    settings = model.EyeSettings(noise_mv=NOISE_MV, jitter_ps=JITTER_PS)
    log(f"statistical eye at {settings.probability:g}: voltage noise {NOISE_MV} mV rms and random jitter "
        f"{JITTER_PS} ps rms, both assumed (no noise or jitter source is simulated); the slicers' random "
        "offset is left to the trim, and their aperture and the offset the trim leaves come from the aperture run")
    coarse = pick(built, settings)
    log(f"picks on the five-code strobe table: de-emphasis {coarse['code']}, strobe {coarse['strobe']}, "
        f"thresholds {coarse['thresholds']}")
    before = cpu_seconds()
    try:
        window = model.strobe_window(built["strobe"], coarse["strobe"], WINDOW_COPIES, WINDOW_RESOLUTION_PS)
    except ValueError as error:
        raise SystemExit(f"model: strobe window: {error}") from None
    receive_clock = Plant.load(plant_path).receive_clock()
    clock_high = Plant.load(plant_path).clock_pad_high_ps(ck_codes, logic["trim"])
    window_trim = receive_clock.best_code(coarse["strobe"], clock_high)
    log(f"duty trim: the clock lane's high time at the logic's codes is {clock_high:.2f} ps at the pad; "
        f"the search's null at strobe {coarse['strobe']} is code {window_trim}")
    if simulate:
        run_deck(corner, "rx_clock", window_stimulus(corner, logic["trim"], ck_codes, coarse["thresholds"], window,
                                                     window_trim))
    steps["receive clock run"] = cpu_seconds() - before
    receive_clock_window(corner, built, window, coarse)
    picks = pick(built, settings, window)
    log(f"picks: de-emphasis {picks['code']}, strobe {picks['strobe']}, thresholds {picks['thresholds']}, "
        f"worst aggressor phase {picks['phase'] * 1e12:.2f} ps after the victim's boundaries")
    log("model sampling clocks at the picked strobe spaced (ps) " + " ".join(
        f"{x * 1e12:.2f}" for x in spacing(model.sampling_instants(built["clock_edges"], built["strobe"], picks["strobe"]))))
    duty_trim = receive_clock.best_code(picks["strobe"], clock_high)
    if duty_trim != window_trim:
        log(f"duty trim: the search's null at the picked strobe {picks['strobe']} is code {duty_trim}, "
            f"the receive clock run took {window_trim}")
    if picks["strobe"] in (window[0], window[-1]) and 0 < picks["strobe"] < 127:
        log(f"the strobe pick {picks['strobe']} sits at the end of the codes the receive clock run covered")
    if picks["thresholds"][1] != coarse["thresholds"][1]:
        log(f"the receive clock run's middle tap {coarse['thresholds'][1]} is not the picked {picks['thresholds'][1]}")
    log("apertures at the picked taps (ps) " + " ".join(f"{a * 1e12:.2f}" for a in picks["apertures"])
        + ", slicer offsets (mV) " + " ".join(f"{o * 1e3:.2f}" for o in picks["slicer_offsets"]))

    # the PRBS check has run beside the logic and the receive clock run
    if prbs_job is not None:
        prbs_job.result()
    for name, (index, errors, by_step, by_pair) in prbs_check(corner, built).items():
        worst_pair = max(by_pair, key=lambda key: by_pair[key][1])
        log(f"model against the PRBS run's {name} pad, de-emphasis {PRBS_DEEMPHASIS}, symbols {index[0]} to "
            f"{index[-1]}, mid-symbol, all {np.sqrt(np.mean(errors**2)) * 1e3:.1f} mV rms, "
            f"{np.abs(errors).max() * 1e3:.1f} mV worst; by step in levels (mV rms/worst): "
            + transitions.summary(by_step) + f"; worst pair {worst_pair}: {by_pair[worst_pair][1] * 1e3:.1f} mV rms")

    _, ck_noisy, _, _ = model.statistical_eye(built["clock"], [0], [0.0], settings)
    log(f"clock lane as a PAM-4 transmitter (no neighbours): best height at 1e-12 "
        f"{ck_noisy[0, 0].min(axis=(0, 2)).max() * 1e3:.1f} mV")
    log("dq0 to dq7 come from one block run and share one eye")

    lane_offset = (built["dq"].reference + picks["phase"] - FIRST_LAUNCH) % blocks.UI
    result = {
        "generator": "benches/model.py",
        "corner": corner.name,
        "trim": trim,
        "deemphasis": picks["code"],
        "strobe": picks["strobe"],
        "duty_trim": duty_trim,
        "thresholds": picks["thresholds"],
        "aggressor_phase_ps": round(picks["phase"] * 1e12, 3),
        "aggressor_offset_ps": round(lane_offset * 1e12, 3),
        "dq_codes": dq_codes,
        "ck_codes": ck_codes,
        "strobe_codes_covered": built["window"],
        "logic_trim": logic["trim"],
        "codes_from": "the logic's correction on this corner's plant file, in Icarus",
        "noise_mv": NOISE_MV,
        "jitter_ps": JITTER_PS,
        "eye_height_1e12_mv": round(picks["height"] * 1e3, 3),
        "eye_width_1e12_ui": round(picks["width"], 4),
        "isi_eye_height_1e12_mv": round(picks["clean_height"] * 1e3, 3),
        "slicer_trim": built["slicer_trim"],
        "apertures_ps": [round(float(a) * 1e12, 3) for a in picks["apertures"]],
        "slicer_offsets_mv": [round(float(o) * 1e3, 3) for o in picks["slicer_offsets"]],
        "slicer_sweep": [{"tap": row["tap"], "aperture_ps": round(row["aperture"] * 1e12, 3),
                          "offset_mv": round(row["offset"] * 1e3, 3),
                          "resolution_mv": round(row["resolution"] * 1e3, 3)} for row in built["slicer"]],
        "comparator": built["comparator"],
    }
    prbs = prbs_eye(built, picks)
    log(f"PRBS-7 eye at the picks, lane definitions (model): height {prbs['height'] * 1e3:.1f} mV, "
        f"width {prbs['width']:.3f} UI, {prbs['errors']} bit errors")
    result["eye_height_mv"] = round(prbs["height"] * 1e3, 3)
    result["eye_width_ui"] = round(prbs["width"], 4)
    (corner.folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    plots(corner, built, picks, prbs)

    figures.update(eye_height_1e12_mv=picks["height"] * 1e3, eye_width_1e12_ui=picks["width"],
                   isi_eye_height_1e12_mv=picks["clean_height"] * 1e3, eye_height_mv=prbs["height"] * 1e3,
                   eye_width_ui=prbs["width"], noise_mv=NOISE_MV, jitter_ps=JITTER_PS)
    steps["model"] = cpu_seconds() - sum(steps.values())
    log("CPU s by step: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in steps.items()))
    return dict(built=built, picks=picks, logic=logic, result=result, figures=figures, steps=steps)


def receive_check(corner, built):
    """The model's receive pad against the DQ block run's own, on each half of the step stream.

    Each half is read from its second transition on, since the pad before the first carries the
    serializer's start-up words and the other half's de-emphasis.
    """
    t, waves = read_wrdata(corner.folder / "dq_pad" / "dq_pad.txt", ["rxpad"])
    dq = copy.copy(built["dq"])
    dq.shifts = np.zeros(4)
    symbols = blocks.step_symbols()
    checks = []
    middle = model.receive_crossing(dq) + blocks.UI / 2
    for code, first, last in ((0, 16, 46), (DEEMPHASIS_RUN_CODE, 62, 95)):
        for name, times in (("every point", dq.reference + np.arange(first * blocks.UI, last * blocks.UI, eye.STEP)),
                            ("mid-symbol", dq.reference + middle + np.arange(first, last) * blocks.UI)):
            error = dq.waveform(symbols, code, times) - np.interp(times, t, waves["rxpad"])
            checks.append((code, name, (first, last), (float(np.sqrt(np.mean(error**2))), float(np.abs(error).max()))))
    return checks


def prbs_check(corner, built):
    """The model's transmit and receive pads against the PRBS run's, at mid-symbol, by transition.

    The bus holds the first word before its launch and the last one after the stream, so the pad
    sends them once more at either end and the model is given them too. Returns, for each pad,
    the compared symbols of the stream, the errors (model less run), and their tables by step
    and by symbol pair.
    """
    reference = built["dq"].reference
    transmit = built["transmit"]
    receive = copy.copy(built["dq"])
    receive.shifts = np.zeros(4)
    sent = prbs_symbols_sent()
    symbols = np.concatenate([sent[:16], sent, sent[-16:]])
    results = {}
    try:
        t, waves = read_wrdata(corner.folder / "dq_prbs" / "dq_prbs.txt", ["txpad", "rxpad"])
        for name, pin, wave in (("transmit", transmit, waves["txpad"]), ("receive", receive, waves["rxpad"])):
            pin = copy.copy(pin)
            pin.reference = reference - 16 * blocks.UI
            index, errors = transitions.mid_symbol_errors(pin, symbols, PRBS_DEEMPHASIS, t, wave, 16 + PRBS_FIRST,
                                                          t[-1], 16 + sent.size)
            results[name] = (index - 16, errors, transitions.by_step(symbols, index, errors),
                             transitions.by_pair(symbols, index, errors))
    except (ValueError, OSError) as error:
        raise SystemExit(f"model: PRBS run: {error}") from None
    return results


def spacing(instants):
    """Sampling-clock spacing from phase p to phase p + 1, seconds."""
    return [(instants[(p + 1) % 4] - instants[p]) % blocks.CYCLE for p in range(4)]


def receive_clock_window(corner, built, window, coarse):
    """Take the strobe table and the clock lane's receive edges from the receive clock run,
    logging both against the five-code table and the clock-lane pad run."""
    try:
        table, t, pad = window_paths(corner.folder / "rx_clock", window, corner.vdd)
        inside = t >= WINDOW_SETTLE
        level = (pad[inside].max() + pad[inside].min()) / 2
        predicted = model.receive_clock_edges(built["clock"])
        edges = blocks.run_clock_edges(t, pad, level, built["clock"].reference, predicted, (WINDOW_SETTLE, t[-1]))
    except (ValueError, OSError) as error:
        raise SystemExit(f"model: receive clock run: {error}") from None
    log(f"receive clock run: the clock lane at its logic codes, ladder taps {coarse['thresholds']} "
        f"(middle tap {coarse['thresholds'][1]} at the clock receivers), strobe codes covered "
        + " ".join(str(c) for c in window))
    log("clock-lane receive edges, receive clock run less clock-lane pad run at the logic's codes (ps): "
        + " ".join(f"{(new - old) * 1e12:+.2f}" for new, old in zip(edges, built["clock_edges"])))
    old_edges, old_table = built["clock_edges"], built["strobe"]
    for index, code in enumerate(window):
        delays = [table[1][index, 0], table[2][index, 0], table[1][index, 1], table[2][index, 1]]
        old = model.path_delays(old_table, code)
        new_spacing = spacing(model.sampling_instants(edges, table, code))
        old_spacing = spacing(model.sampling_instants(old_edges, old_table, code))
        log(f"strobe {code}: pad to slicer clock (ps) " + " ".join(f"{d * 1e12:.2f}" for d in delays)
            + ", five-code table " + " ".join(f"{d * 1e12:.2f}" for d in old)
            + "; sampling clocks spaced " + " ".join(f"{x * 1e12:.2f}" for x in new_spacing)
            + ", five-code table " + " ".join(f"{x * 1e12:.2f}" for x in old_spacing))
    built["strobe"], built["clock_edges"] = table, edges
    built["window"] = list(window)


def prbs_symbols():
    return np.concatenate([prbs7_symbols(127), prbs7_symbols(127), prbs7_symbols(2)])


def prbs_eye(built, picks):
    """The eye the lane's PRBS-7 would show at the picks, neighbours at the worst phase."""
    symbols = prbs_symbols()
    streams = [prbs7_symbols(symbols.size + 64, seed=seed) for seed in (0x35, 0x4A)]
    height, width, errors = model.lane_eye(built["dq"], built["clock_edges"], built["strobe"], picks["strobe"],
                                           picks["code"], symbols, streams, picks["phase"], picks["thresholds"],
                                           picks["apertures"], picks["slicer_offsets"])
    return dict(height=height, width=width, errors=errors, symbols=symbols, streams=streams)


def plots(corner, built, picks, prbs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    dq = built["dq"]
    crossing = model.receive_crossing(dq)
    symbols = prbs["symbols"]
    times = dq.reference + crossing + np.arange(8 * blocks.UI, (symbols.size - 4) * blocks.UI, 0.5e-12)
    wave = dq.waveform(symbols, picks["code"], times) + dq.crosstalk(prbs["streams"], picks["phase"], times)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    span = np.arange(0, 2 * blocks.UI, 0.5e-12)
    for n in range(8, symbols.size - 8, 2):
        start = dq.reference + crossing + n * blocks.UI - blocks.UI / 2
        axes.plot(span * 1e12, np.interp(start + span, times, wave) * 1e3, color="tab:blue", linewidth=0.3,
                  alpha=0.4)
    for _, tau in (position for row in picks["positions"] for position in row):
        axes.axvline((tau - crossing + blocks.UI / 2) * 1e12, color="tab:red", linewidth=0.6)
    axes.set_xlabel("time in UI window (ps)")
    axes.set_ylabel("receive pad (mV)")
    axes.set_title(f"{corner.name} model, PRBS-7: height {prbs['height'] * 1e3:.1f} mV, "
                   f"width {prbs['width']:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(corner.folder / "model_eye.png")
    plt.close(figure)

    taus = picks["taus"]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for k in range(4):
        axes.plot((taus - taus[0]) * 1e12, picks["noisy"][k].min(axis=1) * 1e3, label=f"boundary {k}")
    for k, tau in (position for row in picks["positions"] for position in row):
        axes.axvline((tau - taus[0]) * 1e12, color="grey", linewidth=0.6)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time after the receive crossing (ps)")
    axes.set_ylabel("worst eye height at 1e-12 (mV)")
    axes.set_title(f"{corner.name}: de-emphasis {picks['code']}, strobe {picks['strobe']}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(corner.folder / "bathtub.png")
    plt.close(figure)



if __name__ == "__main__":
    sys.exit(main())
