#!/usr/bin/env python3
"""Lane bench: correction, strobe and thresholds found on transistors, then a PRBS through pads and channel."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from akapam import correction, dcdl, measure  # noqa: E402
from akapam import ngspice as spice  # noqa: E402
from akapam.lane import (  # noqa: E402
    BENCH_WIRE, CYCLE, SUPPLY_RAMP, UI, Codes, Program, Timing, lane_deck, pattern, prbs7_symbols, staircase,
    strobe_initial,
)
from akapam.waves import crossings, read_wrdata, sample  # noqa: E402

# De-emphasis code until the model picks it
DEEMPHASIS = 2

# Neighbour symbol boundaries against the victim's launch, until the model finds the worst phase
AGGRESSOR_OFFSET = 0.0

# Divider start-up: the first word is launched this long after reset release
RESET_RELEASE = 0.45e-9
FIRST_LAUNCH = 1.2e-9

# Slicer latch read-out, after the sampling clock's rising edge
READ_DELAY = 120e-12

# Symbols from a word's launch to the TX pad are about 12 at tt; the run stops once the last
# symbol has crossed the channel and been decided
MAX_PAD_LATENCY = 24
LATENCY_ALLOWANCE = 16
STOP_AFTER = 0.5e-9


def log(message: str) -> None:
    print(f"# {message}", flush=True)


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"lane: {name} is not set; run under signoff")
    return value


def ngspice(deck: str, folder: Path, name: str) -> None:
    start = time.time()
    try:
        spice.run(deck, folder, name)
    except spice.SimulationError as error:
        raise SystemExit(f"lane: {error}")
    log(f"{name}: ngspice done in {time.time() - start:.0f} s")


# Delay-line and strobe tables, all instances in one deck


def tables_deck(header: str, netlist: str, vdd: float, lines_at: list[tuple[int, int]], strobes: list[int]) -> str:
    ramp = 12e-12 / 0.8
    out = ["* delay-line and strobe tables", f".include {header}", f".include {netlist}",
           f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3g} {vdd})", f"Vhi hi 0 PWL(0 0 {SUPPLY_RAMP:.3g} {vdd})"]
    out.append(f"Vclk clk_src 0 PULSE(0 {vdd} {100e-12 - ramp / 2:.6g} {ramp:.4g} {ramp:.4g} "
               f"{0.54 * CYCLE - ramp:.6g} {CYCLE:.6g})")
    out.append(f"Vfast fast_src 0 PULSE(0 {vdd} {100e-12 - ramp / 2:.6g} {ramp:.4g} {ramp:.4g} "
               f"{0.5 * CYCLE / 2 - ramp:.6g} {CYCLE / 2:.6g})")
    saves = []
    for k, (trim, code) in enumerate(lines_at):
        bits = " ".join("hi" if (code >> b) & 1 else "0" for b in range(5, -1, -1))
        tbits = " ".join("hi" if (trim >> b) & 1 else "0" for b in range(1, -1, -1))
        out.append(f"Rin{k} clk_src in{k} 50")
        out.append(f"Cwin{k} in{k} 0 {{{BENCH_WIRE}*wscale}}")
        out.append(f"Xline{k} in{k} dl{k} {bits} {tbits} vdd 0 delay_line")
        out.append(f"Xbuf{k} dl{k} ck{k} ckb{k} vdd 0 phase_buffer")
        out.append(f"Cck{k} ck{k} 0 10f")
        out.append(f"Cckb{k} ckb{k} 0 10f")
        saves += [f"in{k}", f"ck{k}"]
    for k, code in enumerate(strobes):
        bits = " ".join("hi" if (code >> b) & 1 else "0" for b in range(6, -1, -1))
        out.append(f"Rsin{k} fast_src sin{k} 50")
        out.append(f"Cwsin{k} sin{k} 0 {{{BENCH_WIRE}*wscale}}")
        out.append(f"Xstrobe{k} sin{k} sout{k} {bits} vdd 0 strobe_delay")
        out.append(f"Xsplit{k} sout{k} sck{k} sckb{k} vdd 0 phase_buffer")
        out += strobe_initial(f"xstrobe{k}", code, vdd)
        saves += [f"sin{k}", f"sck{k}"]
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "save " + " ".join(saves), "tran 1p 1.3n 0 2p uic", "wrdata tables.txt " + " ".join(saves),
            "quit", ".endc", ".end"]
    return "\n".join(out) + "\n", saves


def mean_delay(t, a, b, vdd, after):
    """Mean delay from rising edges of a to the next rising edges of b, after a settling time."""
    ea = crossings(t, a, vdd / 2, "rise")
    eb = crossings(t, b, vdd / 2, "rise")
    delays = []
    for x in ea[ea > after]:
        later = eb[eb > x]
        if later.size:
            delays.append(later[0] - x)
    if len(delays) < 2:
        return None
    return float(np.mean(delays))


def characterise(folder: Path, header: str, netlist: str, vdd: float):
    codes = [0, 21, 42, 63]
    lines_at = [(trim, code) for trim in range(4) for code in codes]
    strobes = [0, 32, 64, 96, 127]
    deck, saves = tables_deck(header, netlist, vdd, lines_at, strobes)
    ngspice(deck, folder, "tables")
    t, w = read_wrdata(folder / "tables.txt", saves)
    delay = {}
    for k, key in enumerate(lines_at):
        delay[key] = mean_delay(t, w[f"in{k}"], w[f"ck{k}"], vdd, 0.45e-9)
        if delay[key] is None:
            raise SystemExit(f"lane: the delay line at trim {key[0]}, code {key[1]} passes no clock")
    ranges = {trim: delay[(trim, 63)] - delay[(trim, 0)] for trim in range(4)}
    trim = dcdl.pick_trim({x: r * 1e12 for x, r in ranges.items()})
    line = correction.DelayTable(codes, [delay[(trim, c)] for c in codes])
    # Delays are read modulo the 100 ps clock period, so the table is unwrapped code by code.
    # The table ends at the first code whose load stops the clock.
    strobe_codes, strobe_delays = [], []
    for k, code in enumerate(strobes):
        measured = mean_delay(t, w[f"sin{k}"], w[f"sck{k}"], vdd, 0.45e-9)
        if measured is None:
            log(f"the strobe line passes no 10 GHz clock at code {code}; its usable range ends below")
            break
        while strobe_delays and measured < strobe_delays[-1]:
            measured += CYCLE / 2
        strobe_codes.append(code)
        strobe_delays.append(measured)
    if len(strobe_codes) < 2:
        raise SystemExit("lane: the strobe line passes the clock at fewer than two codes")
    strobe = correction.DelayTable(strobe_codes, strobe_delays)
    log("delay-line ranges by trim (ps): " + ", ".join(f"{x}: {ranges[x] * 1e12:.2f}" for x in range(4)))
    log(f"trim {trim}; strobe delays (ps): " + ", ".join(f"{d * 1e12:.1f}" for d in strobe_delays))
    return trim, line, strobe


# Lane runs


SAVES = ["txpad", "rxpad", "txckpad", "rxckpad", "clk1g25_dq", "sck0", "sck1", "sck2", "sck3"]
SAVES += [f"q{p}{x}" for p in range(4) for x in "lmh"]
CURRENTS = ["vdd_tx", "vdd_txck", "vdd_rx", "vdd_rxck", "vdd_tq", "vdd_tc"]


def run_lane(folder, name, header, netlist, vdd, codes, program):
    symbols = 16 * len(program.words)
    stop = FIRST_LAUNCH + (symbols + LATENCY_ALLOWANCE) * UI + STOP_AFTER
    deemphasis = FIRST_LAUNCH + (program.deemphasis_from + LATENCY_ALLOWANCE - 6) * UI
    timing = Timing(RESET_RELEASE, FIRST_LAUNCH, stop, deemphasis)
    saves = SAVES + [f"i({c})" for c in CURRENTS]
    deck = lane_deck(Path(header), Path(netlist), ROOT, vdd, codes, program, timing, AGGRESSOR_OFFSET,
                     f"{name}.txt", saves)
    ngspice(deck, folder, name)
    return read_wrdata(folder / f"{name}.txt", saves)


def pad_symbols(t, v, vdd, start, stop):
    """TX pad sampled mid-UI on its own crossing grid, quantised to the four nominal levels."""
    edges = crossings(t, v, 0.75 * vdd, "both")
    edges = edges[(edges > start) & (edges < stop)]
    phase = correction.circular_phase(edges, UI)
    first = start + ((phase - start) % UI)
    instants = np.arange(first + UI / 2, stop - UI, UI)
    levels = vdd * (3 + np.arange(4)) / 6
    values = sample(t, v, instants)
    return instants, np.argmin(np.abs(values[:, None] - levels[None, :]), axis=1)


def calibration_program() -> Program:
    program = Program()
    program.add("p1100", pattern("1100", 1))
    program.add("p0110", pattern("0110", 1))
    program.add("prbs", prbs7_symbols(32, seed=0x5B))
    program.deemphasis_from = program.sections["prbs"][0]
    return program


def lane_program() -> Program:
    program = Program()
    program.add("stairs", staircase(4))
    program.add("p1100", pattern("1100", 1))
    program.add("p0110", pattern("0110", 1))
    program.add("prbs", np.concatenate([prbs7_symbols(127), prbs7_symbols(127), prbs7_symbols(2)]))
    program.deemphasis_from = program.sections["prbs"][0]
    return program


def tx_grid(t, v, vdd, program):
    """Start of the TX pad's UI grid, the pad latency in symbols (sent k sits at UI k + latency),
    and the symbols misread before the de-emphasis write, out of those compared.

    The pad is read against the levels with de-emphasis off, so only the symbols sent before
    the de-emphasis write are held to them; the alignment uses every symbol.
    """
    instants, symbols = pad_symbols(t, v, vdd, FIRST_LAUNCH, t[-1] - 0.2e-9)
    sent = program.symbols()
    _, _, latency = measure.bit_errors(sent, symbols, MAX_PAD_LATENCY)
    plain = program.deemphasis_from
    misread = int(np.count_nonzero(symbols[latency:latency + plain] != sent[:plain]))
    return instants[0] - UI / 2, latency, misread, plain


def pad_time(grid, k):
    start, latency = grid[0], grid[1]
    return start + (k + latency) * UI


def section_window(program, grid, name, skip=4):
    """Pad time window of a section, after its first skip symbols, starting half a UI early."""
    first, last = program.sections[name]
    return pad_time(grid, first + skip) - UI / 2, pad_time(grid, last - 2) - UI / 2


DQ_EDGES_1100 = {"R0": ("rise", 25e-12), "F2": ("fall", 125e-12)}
DQ_EDGES_0110 = {"R1": ("rise", 75e-12), "F3": ("fall", 175e-12)}
CK_EDGES = {"R0": ("rise", 25e-12), "F1": ("fall", 75e-12), "R2": ("rise", 125e-12), "F3": ("fall", 175e-12)}


def dq_boundaries(t, v, vdd, program, grid):
    level = 0.75 * vdd
    a = correction.edge_classes(t, v, level, *section_window(program, grid, "p1100"), CYCLE, DQ_EDGES_1100)
    b = correction.edge_classes(t, v, level, *section_window(program, grid, "p0110"), CYCLE, DQ_EDGES_0110)
    return a["R0"], b["R1"], a["F2"], b["F3"]


def ck_boundaries(t, v, vdd, window):
    e = correction.edge_classes(t, v, 0.75 * vdd, window[0], window[1], CYCLE, CK_EDGES)
    return e["R0"], e["F1"], e["R2"], e["F3"]


def rx_samples(t, w, vdd, program, grid, delay, name):
    """Receive-pad boundary phase and slicer sampling phase over a section."""
    start, stop = section_window(program, grid, name)
    start, stop = start + delay, stop + delay
    rx = w["rxpad"]
    edges = crossings(t, rx, 0.75 * vdd, "both")
    boundary = correction.circular_phase(edges[(edges > start) & (edges < stop)], UI)
    clocks = np.concatenate([crossings(t, w[f"sck{p}"], vdd / 2, "rise") for p in range(4)])
    sampling = correction.circular_phase(clocks[(clocks > start) & (clocks < stop)], UI)
    return boundary, sampling


def calibrate(folder, header, netlist, vdd, trim, line, strobe_table):
    """One transistor run on pad patterns and a short PRBS; returns the codes for the lane run."""
    middle = strobe_table.code((strobe_table.delays[0] + strobe_table.delays[-1]) / 2)
    codes = Codes(dq=(49, 31, 31, 13), ck=(49, 31, 31, 13), trim=trim, strobe=middle,
                  thresholds=(11, 32, 53), deemphasis=DEEMPHASIS)
    program = calibration_program()
    t, w = run_lane(folder, "calibrate", header, netlist, vdd, codes, program)
    return analyse_calibration(t, w, vdd, codes, program, line, strobe_table)


def analyse_calibration(t, w, vdd, codes, program, line, strobe_table):
    grid = tx_grid(t, w["txpad"], vdd, program)
    log(f"TX pad latency {grid[1]} symbols, {grid[2]} of the first {grid[3]} pad symbols misread")
    if grid[2]:
        raise SystemExit("lane: the TX pad does not carry the sent symbols in the calibration run")

    # Transmit codes from the pad crossings
    r0, r1, f2, f3 = dq_boundaries(t, w["txpad"], vdd, program, grid)
    errors = correction.boundary_errors([r0, r1, f2, f3], UI)
    dq, fits = correction.corrected_codes(list(codes.dq), errors, line)
    log("DQ boundary errors before correction (ps): " + " ".join(f"{e * 1e12:+.2f}" for e in errors))
    if not fits:
        log("DQ corrections exceed the delay-line range")
    window = section_window(program, grid, "prbs")
    r0, f1, r2, f3 = ck_boundaries(t, w["txckpad"], vdd, window)
    errors = correction.boundary_errors([r0, f1, r2, f3], UI)
    ck, fits_ck = correction.corrected_codes(list(codes.ck), errors, line)
    log("CK boundary errors before correction (ps): " + " ".join(f"{e * 1e12:+.2f}" for e in errors))

    # Strobe onto the eye centre
    delay = correction.channel_delay(t, w["txpad"], w["rxpad"], window[0], window[1], 400e-12)
    boundary, sampling = rx_samples(t, w, vdd, program, grid, delay, "prbs")
    strobe = correction.strobe_code(codes.strobe, sampling, boundary + UI / 2, strobe_table, UI)
    log(f"channel {delay * 1e12:.1f} ps, RX boundary phase {boundary * 1e12:.1f} ps, "
        f"sampling phase {sampling * 1e12:.1f} ps, strobe {codes.strobe} to {strobe}")

    # Thresholds at the eye centres of the short PRBS
    first, last = program.sections["prbs"]
    ks = np.arange(first + 8, last)
    sent = program.symbols()[ks]
    instants = np.array([pad_time(grid, k) for k in ks]) + delay
    instants = instants + ((boundary + UI / 2 - instants) % UI)
    thresholds = correction.threshold_codes(sample(t, w["rxpad"], instants), sent, vdd)
    log(f"threshold codes {thresholds}")
    return Codes(dq=tuple(dq), ck=tuple(ck), trim=codes.trim, strobe=strobe, thresholds=tuple(thresholds),
                 deemphasis=DEEMPHASIS), fits and fits_ck


def measure_lane(t, w, vdd, program, grid):
    """Every lane figure that can be measured; one that cannot is logged with its reason and left out."""
    figures = {}
    window = section_window(program, grid, "prbs")
    first, last = program.sections["prbs"]
    sent = program.symbols()[first:last]

    def attempt(name, step):
        try:
            step()
        except (ValueError, IndexError) as error:
            log(f"{name} not measured: {error}")

    # Pad clocks after correction
    def pad_clocks():
        r0, r1, f2, f3 = dq_boundaries(t, w["txpad"], vdd, program, grid)
        skew, duty_i, duty_q = measure.skew_duty(r0, f2, r1, f3, CYCLE)
        duty_ck = measure.clock_duty(t, w["txckpad"], 0.75 * vdd, *window)
        figures["skew_ps"] = skew * 1e12
        figures["duty_error_pct"] = 100 * max(abs(duty_i - 0.5), abs(duty_q - 0.5), abs(duty_ck - 0.5))
        log(f"pad duty I {duty_i * 100:.2f} %, Q {duty_q * 100:.2f} %, clock lane {duty_ck * 100:.2f} %")

    # Level staircase, de-emphasis off
    def staircase_levels():
        start, _ = program.sections["stairs"]
        levels = []
        for level in range(4):
            ks = start + 4 * level + np.arange(2, 4)
            levels.append(float(np.mean(sample(t, w["txpad"], [pad_time(grid, k) + UI / 2 for k in ks]))))
        log("pad levels (mV): " + " ".join(f"{x * 1e3:.1f}" for x in levels))
        figures["rlm"] = measure.rlm(levels)

    # Slicer decisions, bit errors and the eye at the decision instants
    def decisions():
        times, symbols, phases = [], [], []
        for p in range(4):
            edges, decided, bubbles = measure.decide(
                t, w[f"sck{p}"], [w[f"q{p}l"], w[f"q{p}m"], w[f"q{p}h"]], vdd, READ_DELAY, max_bubbles=10**6)
            if bubbles:
                log(f"phase {p}: {bubbles} decisions not thermometer-coded")
            times.append(edges)
            symbols.append(decided)
            phases.append(np.full(edges.size, p))
        times, symbols, phases = (np.concatenate(x) for x in (times, symbols, phases))
        order = np.argsort(times)
        times, symbols, phases = times[order], symbols[order], phases[order]

        # Expected decision of the first PRBS symbol, then the latency search within 8 UI
        delay = correction.channel_delay(t, w["txpad"], w["rxpad"], window[0], window[1], 400e-12)
        expected = int(np.searchsorted(times, pad_time(grid, first) + delay))
        begin = max(expected - 4, 0)
        errors, compared, latency = measure.bit_errors(sent, symbols[begin:], 8)
        figures["bit_errors"] = errors
        figures["bits_compared"] = compared
        index = begin + latency + np.arange(compared // 2)
        log(f"decision latency {begin + latency} decisions, {errors} bit errors in {compared}")

        per_phase = []
        values = sample(t, w["rxpad"], times[index])
        for p in range(4):
            mask = phases[index] == p
            per_phase.append(measure.eye_height(values[mask], sent[:compared // 2][mask]))
        log("eye heights by phase (mV): "
            + "; ".join(" ".join(f"{h * 1e3:.1f}" for h in row) for row in per_phase))
        worst, phase, eye = measure.worst_eye_height(per_phase)
        figures["eye_height_mv"] = worst * 1e3
        log(f"worst eye: phase {phase}, eye {eye}")

        phase0 = correction.circular_phase(times[index], UI)
        starts = times[index[0]] - ((times[index[0]] - phase0) % UI) - UI / 2 + UI * np.arange(index.size)
        width, centre = measure.eye_width(t, w["rxpad"], starts, sent[:compared // 2], UI, 0.25e-12)
        figures["eye_width_ui"] = width
        log(f"eye centre {centre * 1e12:.1f} ps after the symbol start, sampling at {UI / 2 * 1e12:.1f} ps")
        plot_eye(t, w["rxpad"], starts, times[index], vdd, figures)

    # Supply energy over the PRBS at the pad
    def energy():
        t0, t1 = pad_time(grid, first), pad_time(grid, last)
        bits = 2 * (last - first)
        per_supply = {c: measure.energy_per_bit(t, w[f"i({c})"], vdd, t0, t1, bits) for c in CURRENTS}
        per_bit = per_supply["vdd_tx"] + per_supply["vdd_rx"] + per_supply["vdd_tq"] + (
            per_supply["vdd_txck"] + per_supply["vdd_rxck"] + per_supply["vdd_tc"]) / 8
        figures["energy_pj_per_bit"] = per_bit * 1e12
        log("energy by supply (pJ/b): " + " ".join(f"{c} {e * 1e12:.3f}" for c, e in per_supply.items()))

    attempt("pad clock figures", pad_clocks)
    attempt("RLM", staircase_levels)
    attempt("decisions and eye", decisions)
    attempt("energy", energy)
    return figures


def plot_eye(t, v, starts, decisions, vdd, figures):
    """Receive-pad eye over two UIs with the decision instants marked; written beside the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(os.environ["SIGNOFF_DIR"])
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    span = np.arange(-UI / 2, 1.5 * UI, 0.5e-12)
    for start in starts[::2]:
        axes.plot(span * 1e12, sample(t, v, start + span) * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
    offsets = ((decisions - starts) % UI) * 1e12
    for offset in (offsets.min(), offsets.max()):
        axes.axvline(offset, color="tab:red", linewidth=0.6)
    axes.set_xlabel("time in UI window (ps)")
    axes.set_ylabel("receive pad (mV)")
    axes.set_title(f"{os.environ.get('SIGNOFF_CORNER', '')}: height {figures['eye_height_mv']:.1f} mV, "
                   f"width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "eye.png")
    plt.close(figure)


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    log(f"lane at {corner}, {vdd} V")

    trim, line, strobe_table = characterise(folder, header, netlist, vdd)
    codes, fits = calibrate(folder, header, netlist, vdd, trim, line, strobe_table)
    log(f"codes: DQ {codes.dq}, clock lane {codes.ck}, trim {codes.trim}, strobe {codes.strobe}, "
        f"thresholds {codes.thresholds}, de-emphasis {codes.deemphasis}")

    program = lane_program()
    t, w = run_lane(folder, "lane", header, netlist, vdd, codes, program)
    grid = tx_grid(t, w["txpad"], vdd, program)
    figures = measure_lane(t, w, vdd, program, grid)
    for name in ("bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "skew_ps",
                 "duty_error_pct", "rlm", "energy_pj_per_bit"):
        if name not in figures:
            continue
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
