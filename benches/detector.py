#!/usr/bin/env python3
"""Detector bench: pad timing offsets through the switch, low-pass, comparator and R-2R DAC."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akapam import ngspice  # noqa: E402
from akapam.detector import (PERIOD, dnl, high_time, input_offset, measured_shift, pad_points,  # noqa: E402
                             printed_values, pwl_source, read_codes, shift_errors, slope,
                             max_step, tran_times, with_max_step, worst_error)
from akapam.waves import read_wrdata, sample  # noqa: E402

CLOCK = 1.6e-9
FIRST_RISE = 0.8e-9
CYCLES = 42
WINDOW = CYCLES * CLOCK
EDGE = 12e-12
# Fallback step of the converter deck (doc/notes/detector-time-step.md)
SAFE_STEP = 2e-12
SHIFTS_PS = (-6.0, 3.0, 7.0)
TRIP_INPUTS = {"low": 0.38, "high": 0.62}
TRIP_DECISIONS = 40
# The DAC deck counts up one code a nanosecond and each code is read 90 % of the way through.
COUNT_STEP = 1e-9

# Symbol-0 level over VDD with the termination at the pad, from the driver testbench
# (0.353, 0.334 and 0.372 V at tt, ss and ff). Symbol 3 is VDD.
SYMBOL0_OVER_VDD = {"tt": 0.353 / 0.70, "ss": 0.334 / 0.665, "ff": 0.372 / 0.735}


class BenchError(RuntimeError):
    pass


def conversions():
    """Pattern and boundary shift of every conversion, in the order they run."""
    sequence = [("0001", 0.0)]
    for shift in SHIFTS_PS:
        sequence += [("1100", shift * 1e-12), ("0011", shift * 1e-12)]
    sequence.append(("1110", 0.0))
    return sequence


def result_time(index):
    """Middle of the cycle in which conversion index shows its result on the DAC bits."""
    last_fall = (CYCLES * (index + 1)) * CLOCK
    return last_fall + CLOCK / 2


def write_inputs(workdir, v0, v3, sequence):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (workdir / "detector_cells.sp").write_text(
        f"* written by benches/detector.py\n.include {header}\n.include {netlist}\n")

    (workdir / "detector_levels.sp").write_text(
        f"* written by benches/detector.py\n.param v0={v0:.6g} v3={v3:.6g}\n")

    lines = ["* written by benches/detector.py", ".include detector_cells.sp", ".include detector_levels.sp", ""]
    lines.append(pwl_source("Vpad", "pad_source", "0", pad_points(sequence, WINDOW, v0, v3, EDGE)))
    lines.append("")
    for index in range(len(sequence)):
        for bit in range(10):
            lines.append(f".meas tran result{index}_bit{bit} find v(code{bit}) at={result_time(index):.6e}")
    (workdir / "detector_stimulus.sp").write_text("\n".join(lines) + "\n")

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(workdir / "detector_sar.vvp"),
                               str(ROOT / "benches" / "detector_sar.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")


def trip_offsets(workdir):
    """Reference level at which each comparator flips, less its input, from the ramp run."""
    names = ["v(clk)"] + [f"v({key}_q)" for key in TRIP_INPUTS] + [f"v({key}_ref)" for key in TRIP_INPUTS]
    t, columns = read_wrdata(workdir / "detector_trip.txt", names)
    rises = FIRST_RISE + CLOCK * np.arange(TRIP_DECISIONS)
    vdd = float(os.environ["SIGNOFF_VDD"])
    offsets = {}
    for key, level in TRIP_INPUTS.items():
        held = np.interp(rises + CLOCK * 0.45, t, columns[f"v({key}_q)"])
        decisions = held > vdd / 2
        flips = np.flatnonzero(decisions[:-1] != decisions[1:])
        if len(flips) != 1 or not decisions[0]:
            raise BenchError(f"comparator at {level} V: decisions {''.join(str(int(d)) for d in decisions)}, "
                             "one flip from 1 to 0 expected")
        reference = np.interp(rises[flips[0]:flips[0] + 2], t, columns[f"v({key}_ref)"])
        offsets[key] = reference.mean() - level
    return offsets


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_PROCESS") if not os.environ.get(name)]
    if missing:
        sys.exit(f"detector: {', '.join(missing)} not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    process = os.environ["SIGNOFF_PROCESS"]

    # The lane benches set CI's wall time, so this bench leaves them the cores
    os.nice(10)
    if process not in SYMBOL0_OVER_VDD:
        sys.exit(f"detector: no symbol-0 level for process {process!r}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit(f"detector: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    v0, v3 = SYMBOL0_OVER_VDD[process] * vdd, vdd
    sequence = conversions()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        deck = (ROOT / "benches" / "detector.sp").read_text()
        if tran_times(deck)[0] < result_time(len(sequence) - 1):
            raise BenchError(f"the deck stops before the result of conversion {len(sequence) - 1}")
        write_inputs(workdir, v0, v3, sequence)

        ngspice.run((ROOT / "benches" / "detector_dac.sp").read_text(), workdir, "detector_dac")
        t, columns = read_wrdata(workdir / "detector_dac.txt", ["v(reference)"])
        levels = sample(t, columns["v(reference)"], (np.arange(1024) + 0.9) * COUNT_STEP)
        steps = dnl(levels)

        ngspice.run((ROOT / "benches" / "detector_trip.sp").read_text(), workdir, "detector_trip")
        trips = trip_offsets(workdir)

        log = ngspice.run((ROOT / "benches" / "detector_ripple.sp").read_text(), workdir, "detector_ripple")
        ripple = printed_values(log, ["ripple_fast", "ripple_slow", "mean_fast", "mean_slow", "step_left"])

        try:
            log = ngspice.run(deck, workdir, "detector")
            step_ps = max_step(deck) * 1e12
        except ngspice.SimulationError as error:
            if "too small" not in str(error):
                raise
            print(f"converter deck stopped on a time step too small; rerun at {SAFE_STEP * 1e12:g} ps")
            log = ngspice.run(with_max_step(deck, SAFE_STEP), workdir, "detector_safe_step")
            step_ps = SAFE_STEP * 1e12
        codes = read_codes(log, len(sequence), vdd)
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"detector: {error}")

    for (pattern, shift), code in zip(sequence, codes):
        print(f"conversion {pattern} shift {shift * 1e12:+.1f} ps: code {code}, "
              f"pad mean {(v0 + (v3 - v0) * high_time(pattern, shift) / PERIOD) * 1e3:.2f} mV")

    try:
        codes_per_second = slope(codes[0], codes[-1], high_time("0001", 0.0), high_time("1110", 0.0))
        pairs = [(codes[1 + 2 * k], codes[2 + 2 * k]) for k in range(len(SHIFTS_PS))]
        measured = [measured_shift(p, c, codes_per_second) for p, c in pairs]
        errors = shift_errors(np.array(SHIFTS_PS) * 1e-12, measured)
        offset = input_offset(pairs + [(codes[0], codes[-1])], levels, v0, v3)
    except ValueError as error:
        sys.exit(f"detector: {error}")

    for shift, value, error in zip(SHIFTS_PS, measured, errors):
        print(f"applied {shift:+.1f} ps, measured {value * 1e12:+.3f} ps, error {error * 1e12:+.3f} ps")
    shifts = [ripple[name] - (v0 + v3) / 2 for name in ("mean_fast", "mean_slow")]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    print(f"slope_mv_per_ps = {codes_per_second * 1e-12 * (levels[-1] - levels[0]) / 1023 * 1e3:.4f}")
    print(f"error_ps = {worst_error(np.array(SHIFTS_PS) * 1e-12, measured) * 1e12:.3f}")
    print(f"half_swing_codes = {codes[-1] - codes[0]}")
    print(f"ripple_5ghz_pp_mv = {ripple['ripple_fast'] * 1e3:.4f}")
    print(f"ripple_2g5_pp_mv = {ripple['ripple_slow'] * 1e3:.4f}")
    print(f"lowpass_shift_mv = {max(shifts, key=abs) * 1e3:.3f}")
    print(f"lowpass_settle_left_pct = {ripple['step_left'] * 100:.4f}")
    print(f"detector_offset_mv = {offset * 1e3:.3f}")
    # The switch moves the bus mean of a 5 GHz pattern by shifts[0], and the rest is the comparator's
    print(f"comparator_offset_mv = {(offset - shifts[0]) * 1e3:.3f}")
    print(f"comparator_trip_low_mv = {trips['low'] * 1e3:.3f}")
    print(f"comparator_trip_high_mv = {trips['high'] * 1e3:.3f}")
    print(f"dnl_max_lsb = {np.max(np.abs(steps)):.3f}")
    print(f"converter_step_ps = {step_ps:g}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
