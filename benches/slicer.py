#!/usr/bin/env python3
"""Slicer bench: twelve StrongARM slicers on one pad and the reference ladder, four clock phases."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from akapam import ngspice  # noqa: E402
from akapam.slicer import (SWEEP_BUDGET, SWEEP_DECISIONS, SWEEP_SWING, sweep_crossings,  # noqa: E402
                           aperture_figures, decision_errors, decisions, nearest_tap,  # noqa: E402
                           nearest_zero, peak_deviation, sweep_decisions, switched_capacitance, tap_voltage,
                           trim_figures, trim_trips)
from akapam.waves import bit_pwl, pwl, read_wrdata  # noqa: E402

PERIOD = 200e-12
PHASES = 4
PHASE_STEP = 50e-12
EDGE = 12e-12
FIRST_EDGE = 100e-12
CYCLES = 4
OVERDRIVE = 3e-3
THRESHOLDS = {"l": 0.39, "m": 0.52, "h": 0.64}
PAD_CAP = 150e-15
# A slicer resets when its clock falls, so a decision must come within the clock's high half
# period. The run ends 20 ps after that window closes on the last phase-3 edge, before a fifth
# phase-0 edge has a whole window.
DECISION_WINDOW = PERIOD / 2
STOP = FIRST_EDGE + (PHASES - 1) * PHASE_STEP + (CYCLES - 1) * PERIOD + DECISION_WINDOW + 20e-12
ROOT = Path(__file__).resolve().parent.parent

# Trim runs sit at the eye centres of the corner's own levels, VDD (1/2 + n/12)
EYE_CENTRES = {"l": 7 / 12, "m": 9 / 12, "h": 11 / 12}
MID_CODE = 64
TRIM_BITS = 7
# Steps are largest at the high threshold, so it gets the whole table, judged on the first
# decision from reset. Every threshold gets the ends and the middle judged after some cycles, as
# the slicer runs in the receiver.
FULL_TABLE = "h"
SPOT_CODES = [0, MID_CODE, 127]
SETTLE_CYCLES = 6
# 4 sigma of a 24-fin pair: each device 15 mV / sqrt(24), the pair sqrt(2) times that
REACH_NEEDED = 4 * 15e-3 * np.sqrt(2 / 24)
LARGE = 0.1
SMALL = OVERDRIVE
MEMORY_LEVELS = [-LARGE, SMALL, LARGE, -SMALL, -LARGE, -SMALL, LARGE, SMALL]

UI = PHASE_STEP


class BenchError(RuntimeError):
    pass


def run(workdir, name, text):
    try:
        return ngspice.run(text, workdir, name)
    except ngspice.SimulationError as error:
        raise BenchError(str(error))


def printed(log, names, source):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no value printed for {', '.join(missing)}")
    return values


def deck(title, body, control):
    return "\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", "", "Vdd vdd 0 {vdd}", *body, "",
                      ".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""])


def trim_bits(code):
    """Trim nodes of one slicer, most significant first, as vdd or 0."""
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(TRIM_BITS - 1, -1, -1))


def ladder(codes, pad):
    bits = [("vdd" if (codes[key] >> bit) & 1 else "0") for key in "hml" for bit in range(5, -1, -1)]
    return ["Xladder " + " ".join(bits) + f" 0 0 0 {pad} vref_h vref_m vref_l vdd 0 reference_ladder"]


def static_deck(codes, vdd):
    """Ladder outputs at the operating point, and slicer input capacitance at each threshold."""
    body = ["", "* ladder with static codes, its calibration switches off to a pad at the middle threshold",
            *ladder(codes, "pad_static"), f"Vpad_static pad_static 0 {THRESHOLDS['m']}", "",
            "* one slicer per threshold and clock state"]
    control = ["op", "print " + " ".join(f"v(vref_{key})" for key in THRESHOLDS), "print all", "ac lin 1 1e9 1e9"]
    names = []
    for key, level in THRESHOLDS.items():
        for state, clock in (("reset", 0.0), ("eval", vdd)):
            tag = f"{key}_{state}"
            body += [
                f"Vinp_{tag} inp_{tag} 0 dc {level} ac 1",
                f"Vinn_{tag} inn_{tag} 0 dc {level}",
                f"Vclk_{tag} clk_{tag} 0 dc {clock}",
                f"Xslicer_{tag} inp_{tag} inn_{tag} clk_{tag} {trim_bits(MID_CODE)} outp_{tag} outn_{tag} "
                "vdd 0 strongarm",
                f"Cw_outp_{tag} outp_{tag} 0 {{1e-15*wscale}}",
                f"Cw_outn_{tag} outn_{tag} 0 {{1e-15*wscale}}",
            ]
            control.append(f"let cin_{tag} = imag(-i(vinp_{tag}))/(2*pi*1e9)")
            names.append(f"cin_{tag}")
    control.append("print " + " ".join(names))
    return deck("slicer input capacitance and ladder outputs", body, control), names


def ladder_nodes(log):
    """The ladder's own nodes at the static deck's operating point, from its `print all`."""
    nodes = {name: float(value) for name, value in
             re.findall(r"^\s*(xladder\.[a-z0-9_.]+)\s+=\s+(\S+)\s*$", log, re.MULTILINE)}
    if not nodes:
        raise BenchError("static: the log lists no ladder nodes")
    return nodes


def clock_sources(vdd):
    lines = ["", "* clocks behind 100 ohm, 1 fF of wire per slicer"]
    for phase in range(PHASES):
        delay = FIRST_EDGE + phase * PHASE_STEP
        lines += [
            f"Vclock{phase} clock_source{phase} 0 pulse(0 {vdd} {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
            f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
            f"Rclock{phase} clock_source{phase} clk{phase} 100",
            f"Cw_clk{phase} clk{phase} 0 {{{len(THRESHOLDS)}e-15*wscale}}",
        ]
    return lines


def slicer_lines(tag, pad, name, clock):
    """One slicer at its mid trim code into its latch, with their wires."""
    return [
        f"Xslicer_{tag} {pad} vref_{name} {clock} {trim_bits(MID_CODE)} outp_{tag} outn_{tag} vdd 0 strongarm",
        f"Xlatch_{tag} outp_{tag} outn_{tag} q_{tag} qb_{tag} vdd 0 sr_latch",
        f"Cw_outp_{tag} outp_{tag} 0 {{1e-15*wscale}}",
        f"Cw_outn_{tag} outn_{tag} 0 {{1e-15*wscale}}",
        f"Cw_q_{tag} q_{tag} 0 {{1e-15*wscale+1e-15}}",
        f"Cw_qb_{tag} qb_{tag} 0 {{1e-15*wscale+1e-15}}",
    ]


def transient_deck(key, codes, thresholds, input_cap, vdd, start):
    """Pad alternating 3 mV above and below threshold `key`, twelve slicers on four phases.

    `start` gives the ladder's node voltages to start the operating point from."""
    high, low = thresholds[key] + OVERDRIVE, thresholds[key] - OVERDRIVE
    # The pad changes midway between phase 3 and the next phase 0, where the UI boundary lies.
    source = bit_pwl([1 - n % 2 for n in range(CYCLES)], FIRST_EDGE - PHASE_STEP / 2, PERIOD, EDGE, low, high)
    slicers = 3 * PHASES
    body = clock_sources(vdd)
    body += [
        "Vsense clk0 clk_sense 0",
        "",
        "* pad behind 40 ohm, 1 fF of wire per slicer",
        f"Vpad pad_source 0 {source}",
        "Rpad pad_source pad 40",
        f"Cpad pad 0 {PAD_CAP:.4e}",
        f"Cw_pad pad 0 {{{slicers}e-15*wscale}}",
        "* The same pad without slicers, their mean input capacitance standing in for them, so that",
        "* pad minus pad_ideal leaves the kickback without the input's own steps.",
        "Rpad_ideal pad_source pad_ideal 40",
        f"Cpad_ideal pad_ideal 0 {{{PAD_CAP:.4e}+{slicers}e-15*wscale+{slicers * input_cap:.4e}}}",
        "",
        "* ladder with static codes, 1 fF of wire per slicer",
        *ladder(codes, "pad"),
    ]
    body += [f"Cw_vref_{name} vref_{name} 0 {{{PHASES}e-15*wscale}}" for name in THRESHOLDS]
    body += ["", "* slicers into sr_latches, q and qb with 1 fF of wire and 1 fF of next-stage gate"]
    for name in THRESHOLDS:
        for phase in range(PHASES):
            tag = f"{name}{phase}"
            clock = "clk_sense" if (name == key and phase == 0) else f"clk{phase}"
            body += slicer_lines(tag, "pad", name, clock)
    # Without a start the operating point takes gmin stepping, a sixth of the run's Newton
    # iterations, because the select trees' unselected branches float. The nodesets hold the
    # static deck's ladder solution, the slicers in reset and every latch with q high, which is
    # where gmin stepping ends. The tail nodes get none, since the x-node reset holds them.
    body += ["", "* operating point start"]
    body += [f".nodeset v({node})={value:.6g}" for node, value in sorted(start.items())]
    for name in THRESHOLDS:
        for phase in range(PHASES):
            tag = f"{name}{phase}"
            body += [
                f".nodeset v(xslicer_{tag}.ap)={{vdd}} v(xslicer_{tag}.an)={{vdd}} v(xslicer_{tag}.xp)={{vdd}} "
                f"v(xslicer_{tag}.xn)={{vdd}}",
                f".nodeset v(outp_{tag})=0 v(outn_{tag})=0 v(q_{tag})={{vdd}} v(qb_{tag})=0 "
                f"v(xlatch_{tag}.qtop)={{vdd}} v(xlatch_{tag}.btop)={{vdd}}",
            ]
    vectors = [f"v(clk{phase})" for phase in range(PHASES)]
    vectors += [f"v({side}_{name}{phase})" for name in THRESHOLDS for phase in range(PHASES)
                for side in ("outp", "outn")]
    vectors += ["v(pad)", "v(pad_ideal)"] + [f"v(vref_{name})" for name in THRESHOLDS] + ["i(vsense)"]
    # A 1 ps step limit moves resolve times by under 0.1 ps against 0.5 ps, in 60 % of the time.
    control = [
        "save " + " ".join(vectors),
        f"tran 0.2p {STOP:.4e} 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata tran_{key}.txt " + " ".join(vectors),
    ]
    levels = [high if n % 2 == 0 else low for n in range(CYCLES)]
    return deck(f"slicer transient at threshold {key}", body, control), vectors, levels


def aperture_deck(codes, thresholds, vdd):
    """Twelve slicers at the mid code, each threshold's four on a pad that sweeps its crossing
    across their clocks, with a free copy of each pad that carries no slicer."""
    # a clock's mid crossing comes half an edge after its source starts to rise
    crossings = sweep_crossings(FIRST_EDGE + EDGE / 2, UI)
    stop = crossings[-1] + 2 * UI
    body = clock_sources(vdd)
    body += ["", "* ladder with static codes", *ladder(codes, "pad_m")]
    body += [f"Cw_vref_{name} vref_{name} 0 {{{PHASES}e-15*wscale}}" for name in THRESHOLDS]
    body += ["", "* pads behind the line's 40 ohm and the termination's 40 ohm in parallel"]
    for name in THRESHOLDS:
        centre = thresholds[name]
        points = [(0.0, centre - SWEEP_SWING)]
        for k, at in enumerate(crossings):
            old, new = (centre - SWEEP_SWING, centre + SWEEP_SWING) if k % 2 == 0 else \
                (centre + SWEEP_SWING, centre - SWEEP_SWING)
            points += [(at - EDGE / 2, old), (at + EDGE / 2, new)]
        body += [f"Vpad_{name} pad_{name}_source 0 {pwl(points)}",
                 f"Rpad_{name} pad_{name}_source pad_{name} 20", f"Cpad_{name} pad_{name} 0 {PAD_CAP:.4e}",
                 f"Cw_pad_{name} pad_{name} 0 {{{PHASES}e-15*wscale}}",
                 f"Rfree_{name} pad_{name}_source free_{name} 20", f"Cfree_{name} free_{name} 0 {PAD_CAP:.4e}"]
    body += ["", "* slicers into sr_latches"]
    for name in THRESHOLDS:
        for phase in range(PHASES):
            tag = f"{name}{phase}"
            body += slicer_lines(tag, f"pad_{name}", name, f"clk{phase}")
    vectors = [f"v(clk{phase})" for phase in range(PHASES)]
    vectors += [f"v({side}_{name}{phase})" for name in THRESHOLDS for phase in range(PHASES)
                for side in ("outp", "outn")]
    vectors += [f"v(free_{name})" for name in THRESHOLDS] + [f"v(vref_{name})" for name in THRESHOLDS]
    # the lane deck's 2 ps step limit, so that the slicers decide as they do there
    control = ["save " + " ".join(vectors), f"tran 1p {stop:.4e} 0 2p", "set wr_singlescale", "set wr_vecnames",
               "wrdata aperture.txt " + " ".join(vectors)]
    return deck("slicer aperture sweep at the three thresholds", body, control), vectors


def aperture_rows(t, columns, vdd):
    """Aperture, offset, resolution and slowest decision of each threshold's slicers."""
    rows = {}
    for name in THRESHOLDS:
        threshold = float(np.mean(columns[f"v(vref_{name})"][t > FIRST_EDGE]))
        found = []
        for phase in range(PHASES):
            found += sweep_decisions(t, columns[f"v(clk{phase})"], columns[f"v(outp_{name}{phase})"],
                                     columns[f"v(outn_{name}{phase})"], columns[f"v(free_{name})"], threshold, vdd,
                                     DECISION_WINDOW)
        found = [d for d in found if d.clock > FIRST_EDGE + PERIOD]
        if len(found) < SWEEP_DECISIONS - 4:
            raise BenchError(f"aperture {name}: {len(found)} sweep decisions of {SWEEP_DECISIONS}")
        rows[name] = aperture_figures(t, columns[f"v(free_{name})"], threshold, found, SWEEP_BUDGET)
    return rows


def trim_run(workdir, key, vdd, full):
    """Trip points of one slicer at the corner's eye centre `key`: every code on the first
    decision, or the spot codes after SETTLE_CYCLES."""
    folder = workdir / f"trim_{key}_{'table' if full else 'spots'}"
    folder.mkdir(parents=True, exist_ok=True)
    threshold = EYE_CENTRES[key] * vdd
    codes = range(2 ** TRIM_BITS) if full else SPOT_CODES
    (folder / "slicer_trim_stimulus.sp").write_text(
        f"* slicer_trim stimulus, written by benches/slicer.py\n.param threshold={threshold:.5f}\n"
        f".csparam stride={1 if full else MID_CODE}\n.csparam cycles={0 if full else SETTLE_CYCLES}\n")
    try:
        log, cpu = ngspice.run_deck(ROOT / "benches" / "slicer_trim.sp", folder, "slicer_trim")
    except ngspice.SimulationError as error:
        raise BenchError(str(error))
    return threshold, list(codes), trim_trips(log, codes), cpu


def memory_run(workdir, key, vdd, code, trip):
    """Decisions 3 mV past the slicer's own trip point after large ones of either sign."""
    folder = workdir / f"memory_{key}"
    folder.mkdir(parents=True, exist_ok=True)
    threshold = EYE_CENTRES[key] * vdd
    # the pad moves 40 ps after each clock falls and holds until the next one
    points = [(0.0, threshold + trip + MEMORY_LEVELS[0])]
    for cycle in range(1, len(MEMORY_LEVELS)):
        change = 20e-12 + EDGE + 88e-12 + EDGE + 40e-12 + (cycle - 1) * PERIOD
        points += [(change, threshold + trip + MEMORY_LEVELS[cycle - 1]),
                   (change + EDGE, threshold + trip + MEMORY_LEVELS[cycle])]
    source = "pwl(" + " ".join(f"{time:.4e} {level:.6f}" for time, level in points) + ")"
    bits = [f"Vt{bit} t{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(TRIM_BITS)]
    (folder / "slicer_memory_stimulus.sp").write_text("\n".join([
        "* slicer_memory stimulus, written by benches/slicer.py",
        f".param threshold={threshold:.5f}", f"* trim code {code}", *bits,
        f"Vpad pad_source 0 {source}", ""]))
    try:
        _, cpu = ngspice.run_deck(ROOT / "benches" / "slicer_memory.sp", folder, "slicer_memory")
        t, columns = read_wrdata(folder / "slicer_memory.txt", ["v(clk)", "v(outp)", "v(outn)", "v(pad)"])
    except (ngspice.SimulationError, OSError, ValueError) as error:
        raise BenchError(f"memory run {key}: {error}")
    result = decisions(t, columns["v(clk)"], columns["v(outp)"], columns["v(outn)"], vdd / 2, PERIOD)
    if len(result) != len(MEMORY_LEVELS):
        raise BenchError(f"memory run {key}: {len(result)} decisions, {len(MEMORY_LEVELS)} expected")
    cases = []
    for cycle in range(1, len(MEMORY_LEVELS)):
        level, before = MEMORY_LEVELS[cycle], MEMORY_LEVELS[cycle - 1]
        _, sign, delay = result[cycle]
        cases.append({"opposite": np.sign(level) != np.sign(before), "small": abs(level) == SMALL,
                      "right": sign == np.sign(level), "delay": delay})
    return cases, cpu


def measure_run(key, t, columns, levels, vdd):
    """Decisions of all twelve slicers, and kickback and clock charge of one run."""
    mid = vdd / 2
    vrefs = {name: columns[f"v(vref_{name})"] for name in THRESHOLDS}
    wrong = 0
    resolve = []
    sensed = None
    for name in THRESHOLDS:
        expected = [1 if level > vrefs[name][0] else -1 for level in levels]
        for phase in range(PHASES):
            tag = f"{name}{phase}"
            result = decisions(t, columns[f"v(clk{phase})"], columns[f"v(outp_{tag})"],
                               columns[f"v(outn_{tag})"], mid, DECISION_WINDOW)
            if len(result) != CYCLES:
                raise BenchError(f"run {key}: slicer {tag} has {len(result)} clock edges, {CYCLES} expected")
            errors = decision_errors(result, expected)
            wrong += errors
            if errors:
                print(f"run {key}: slicer {tag} got {errors} of {CYCLES} decisions wrong")
            if name == key:
                resolve += [delay for _, sign, delay in result if sign != 0]
                if phase == 0:
                    sensed = [start for start, _, _ in result]

    after_first = [(FIRST_EDGE - 20e-12, t[-1])]
    kick = columns["v(pad)"] - columns["v(pad_ideal)"]
    return {
        "wrong": wrong,
        "resolve": max(resolve) if resolve else np.inf,
        "pad_kick": peak_deviation(t, kick, 0.0, after_first),
        "vref_kick": max(peak_deviation(t, vref, vref[0], after_first) for vref in vrefs.values()),
        "clk_cap": switched_capacitance(t, columns["i(vsense)"], vdd,
                                        [(start - 30e-12, start + 40e-12) for start in sensed]),
    }


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        sys.exit(f"slicer: {', '.join(missing)} not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit(f"slicer: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")

    # The command-bench header includes the model cards but does not load the OSDI device.

    try:
        codes = {key: nearest_tap(level, vdd) for key, level in THRESHOLDS.items()}
        text, names = static_deck(codes, vdd)
        log = run(workdir, "static", text)
        ladder_out = printed(log, [f"v(vref_{key})" for key in THRESHOLDS], "static")
        thresholds = {key: ladder_out[f"v(vref_{key})"] for key in THRESHOLDS}
        capacitance = printed(log, names, "static")
        start = ladder_nodes(log)
        for key, level in THRESHOLDS.items():
            print(f"threshold {key}: {level:.2f} V wanted, code {codes[key]}, "
                  f"tap {tap_voltage(codes[key], vdd):.5f} V, ladder {thresholds[key]:.5f} V")

        runs = {}
        for key in THRESHOLDS:
            input_cap = (capacitance[f"cin_{key}_reset"] + capacitance[f"cin_{key}_eval"]) / 2
            text, vectors, levels = transient_deck(key, codes, thresholds, input_cap, vdd, start)
            run(workdir, f"transient_{key}", text)
            t, columns = read_wrdata(workdir / f"tran_{key}.txt", vectors)
            runs[key] = measure_run(key, t, columns, levels, vdd)
            figures = runs[key]
            print(f"run {key}: resolve {figures['resolve'] * 1e12:.2f} ps, {figures['wrong']} wrong, "
                  f"pad kick {figures['pad_kick'] * 1e3:.2f} mV, vref kick {figures['vref_kick'] * 1e3:.3f} mV")

        text, vectors = aperture_deck(codes, thresholds, vdd)
        run(workdir, "aperture", text)
        t, columns = read_wrdata(workdir / "aperture.txt", vectors)
        apertures = aperture_rows(t, columns, vdd)
        for key, row in apertures.items():
            print(f"aperture {key}: {row['aperture'] * 1e12:.2f} ps after the clock's mid crossing, offset "
                  f"{row['offset'] * 1e3:+.2f} mV, resolution under {row['resolution'] * 1e3:.2f} mV, slowest "
                  f"decision {row['slowest'] * 1e12:.1f} ps, {row['wrong']} wrong and {row['slow']} slow")

        # trim reach after some cycles at every eye centre, the whole table at the high one, then
        # 3 mV decisions at the code nearest zero offset
        reach, steps, monotonic, memory, cpu = {}, [], [], {}, 0.0
        for key in THRESHOLDS:
            level, trim_codes, trips, seconds = trim_run(workdir, key, vdd, full=False)
            cpu += seconds
            reach[key] = (trips[0], -trips[-1])
            print(f"trim {key} at {level:.4f} V after {SETTLE_CYCLES} cycles: offsets from {-trips[0] * 1e3:+.2f} to "
                  f"{-trips[-1] * 1e3:+.2f} mV covered, mid code trips at {trips[1] * 1e3:+.3f} mV, {seconds:.0f} CPU s")
            code, trip = MID_CODE, trips[1]
            if key == FULL_TABLE:
                _, _, table, seconds = trim_run(workdir, key, vdd, full=True)
                cpu += seconds
                figures = trim_figures(table)
                steps += [figures["step_min"], figures["step_max"]]
                monotonic.append(figures["monotonic"])
                print(f"trim {key} first decision: offsets from {-table[0] * 1e3:+.2f} to {-table[-1] * 1e3:+.2f} mV, "
                      f"steps {figures['step_min'] * 1e3:.3f} to {figures['step_max'] * 1e3:.3f} mV "
                      f"(largest from code {figures['worst_step_code']}), "
                      f"{'monotonic' if figures['monotonic'] else 'NOT monotonic'}, {seconds:.0f} CPU s")
                print(f"trim {key} table mV: " + " ".join(f"{value * 1e3:.3f}" for value in table))
                code, trip = nearest_zero(table)
            cases, seconds = memory_run(workdir, key, vdd, code, trip)
            cpu += seconds
            memory[key] = cases
            for case in cases:
                print(f"memory {key} at code {code}: {'3 mV' if case['small'] else '100 mV'} after "
                      f"{'opposite' if case['opposite'] else 'same'} sign: "
                      f"{'right' if case['right'] else 'WRONG'}, {case['delay'] * 1e12:.2f} ps")
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"slicer: {error}")

    resolve = max(figures["resolve"] for figures in runs.values())
    if not np.isfinite(resolve):
        sys.exit("slicer: no slicer at threshold resolved any decision")
    print(f"resolve_ps = {resolve * 1e12:.2f}")
    print(f"wrong_decisions = {sum(figures['wrong'] for figures in runs.values())}")
    print(f"pad_kick_mv = {max(figures['pad_kick'] for figures in runs.values()) * 1e3:.3f}")
    print(f"vref_kick_mv = {max(figures['vref_kick'] for figures in runs.values()) * 1e3:.4f}")
    print(f"clk_cap_ff = {max(figures['clk_cap'] for figures in runs.values()) * 1e15:.3f}")
    print(f"inp_cap_ff = {max(capacitance.values()) * 1e15:.3f}")
    for key, row in apertures.items():
        print(f"aperture_{key}_ps = {row['aperture'] * 1e12:.3f}")
        print(f"resolution_{key}_mv = {row['resolution'] * 1e3:.3f}")
    print(f"trim_reach_mv = {min(min(sides) for sides in reach.values()) * 1e3:.3f}")
    print(f"trim_reach_needed_mv = {REACH_NEEDED * 1e3:.3f}")
    print(f"trim_step_max_mv = {max(steps) * 1e3:.3f}")
    print(f"trim_step_min_mv = {min(steps) * 1e3:.3f}")
    print(f"trim_monotonic = {int(all(monotonic))}")
    small = [case for cases in memory.values() for case in cases if case["small"]]
    after_opposite = [case["delay"] for case in small if case["opposite"]]
    after_same = [case["delay"] for case in small if not case["opposite"]]
    print(f"memory_wrong_decisions = {sum(not case['right'] for cases in memory.values() for case in cases)}")
    print(f"memory_resolve_opposite_ps = {max(after_opposite) * 1e12:.2f}")
    print(f"memory_resolve_same_ps = {max(after_same) * 1e12:.2f}")
    print(f"trim_and_memory_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
