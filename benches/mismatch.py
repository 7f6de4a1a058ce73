#!/usr/bin/env python3
"""Mismatch bench at tt: one pin's clock paths, the detector comparator and the slicers, fixed seeds."""

import os
import resource
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akapam import ngspice  # noqa: E402
from akapam.dcdl import PICK_PS, RANGE_HIGH_PS, pick_trim  # noqa: E402
from akapam.mismatch import (SIGMA_ONE_FIN, contributions, devices, draw, mismatched_cell,  # noqa: E402
                             mux_asymmetry, path_figures, range_margin, residual_skew, search_rows, sigma,
                             spread, subckt_lines, trip_point)

SEEDS = tuple(range(7001, 7031))
WORKERS = 2
PHASES = 4

# 54 % duty and Q 8 ps late need corrections of 0, 8, 8 and 16 ps on the four phases
BENCH_ERROR_PS = 16.0
CROSSING_BUDGET_PS = 0.3

PATH_DECK = ROOT / "benches" / "mismatch_paths.sp"
MUX_DECK = ROOT / "benches" / "mismatch_mux.sp"
COMPARATOR_DECK = ROOT / "benches" / "mismatch_comparator.sp"
SEARCH_STEPS = 10
FIRST_STEP = 32e-3

# Comparator settings: common mode and what drives each input. The detector compares the
# low-pass output (its last 20 kohm pole on 100 fF) with the R-2R DAC (2.5 kohm, 20 fF), at
# the mean of a 50 % pattern at tt, (0.353 + 0.70) / 2. A slicer sees the pad (40 ohm, 150 fF)
# against a ladder tap on its 4 pF decoupling capacitor.
COMPARATORS = {
    "detector": {"common": 0.5265, "source_p": 20e3, "load_p": 100e-15, "source_n": 2.5e3, "load_n": 20e-15},
    "slicer_l": {"common": 0.39, "source_p": 40.0, "load_p": 150e-15, "source_n": 3e3, "load_n": 4e-12},
    "slicer_m": {"common": 0.52, "source_p": 40.0, "load_p": 150e-15, "source_n": 3e3, "load_n": 4e-12},
    "slicer_h": {"common": 0.64, "source_p": 40.0, "load_p": 150e-15, "source_n": 3e3, "load_n": 4e-12},
}


# Slicer offset trim: the trip point falls by about one step a code from code 0 to 127
MID_CODE = 64
TRIM_BITS = 7
TRIM_TOP = 2 ** TRIM_BITS - 1
SLICERS = [name for name in COMPARATORS if name.startswith("slicer")]


class BenchError(RuntimeError):
    pass


def cell_text(netlist, cell, name, seed, instance):
    """One instance's copy of `cell`, drawn for `seed`, or with no mismatch for seed None."""
    fins = devices(subckt_lines(netlist, cell))
    offsets = {device: 0.0 for device, _ in fins} if seed is None else draw(seed, instance, fins)
    return mismatched_cell(netlist, cell, name, offsets)


def path_include(header, netlist, seed, trims):
    parts = ["* written by benches/mismatch.py", f".include {header}",
             ".param " + " ".join(f"trim_{phase}={trim}" for phase, trim in enumerate(trims)), ""]
    for phase in range(PHASES):
        for cell in ("delay_line", "phase_buffer"):
            parts.append(cell_text(netlist, cell, f"{cell}_{phase}", seed, f"path{phase}_{cell}"))
    return "\n".join(parts)


def comparator_include(header, netlist, seed, name, code=MID_CODE):
    settings = " ".join(f"{key}={value:g}" for key, value in COMPARATORS[name].items())
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(TRIM_BITS))
    parts = ["* written by benches/mismatch.py", f".include {header}",
             f".param {settings} first_step={FIRST_STEP:g} steps={SEARCH_STEPS}", f".param {bits}", ""]
    for cell in ("strongarm", "sr_latch"):
        parts.append(cell_text(netlist, cell, f"{cell}_0", seed, f"{name}_{cell}"))
    return "\n".join(parts)


def mux_include(header, netlist, seed):
    parts = ["* written by benches/mismatch.py", f".include {header}", ""]
    for cell in ("mux4", "predriver"):
        parts.append(cell_text(netlist, cell, f"{cell}_0", seed, f"mux_{cell}"))
    return "\n".join(parts)


def nominal_trim(workdir, env):
    """Trim that the range rule picks on the nominal line, each of the deck's lines at its own trim,
    trims 0 to 3 and then 4 to 7 if none of those reaches the rule's floor."""
    scales = {}
    for first in (0, PHASES):
        folder = workdir / f"trim{first}"
        folder.mkdir(parents=True, exist_ok=True)
        trims = range(first, first + PHASES)
        (folder / "mismatch_cells.sp").write_text(path_include(env["header"], env["netlist"], None, trims))
        log, _ = ngspice.run_deck(PATH_DECK, folder, "trim")
        scales.update(zip(trims, path_figures(log)["range"]))
        if max(scales.values()) >= PICK_PS:
            break
    return pick_trim(scales), scales


def run_jobs(jobs, workdir, env):
    """Run (kind, seed, name) jobs on WORKERS threads, each in a folder of its own."""
    results = {}
    failures = []

    def work(index):
        folder = workdir / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        for job in jobs[index::WORKERS]:
            kind, seed, name, *code = job
            if failures:
                return
            try:
                if kind == "mux":
                    (folder / "mux_cells.sp").write_text(mux_include(env["header"], env["netlist"], seed))
                    log, _ = ngspice.run_deck(MUX_DECK, folder, f"mux_{seed}")
                    results[(kind, seed, name)] = mux_asymmetry(log)
                elif kind == "path":
                    (folder / "mismatch_cells.sp").write_text(
                        path_include(env["header"], env["netlist"], seed, [env["trim"]] * PHASES))
                    log, _ = ngspice.run_deck(PATH_DECK, folder, f"paths_{seed}")
                    results[(kind, seed, name)] = path_figures(log)
                else:
                    (folder / "comparator_cells.sp").write_text(
                        comparator_include(env["header"], env["netlist"], seed, name, *code))
                    log, _ = ngspice.run_deck(COMPARATOR_DECK, folder, f"{name}_{seed}")
                    results[job] = trip_point(search_rows(log), FIRST_STEP, SEARCH_STEPS, env["vdd"])
            except (ngspice.SimulationError, ValueError, OSError) as error:
                failures.append(f"seed {seed} {name}: {error}")

    threads = [threading.Thread(target=work, args=(index,)) for index in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise BenchError("; ".join(failures))
    return results


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def shares_line(label, unit, shares, residual, count=4):
    largest = ", ".join(f"{device} {value:+.3f}" for device, value in shares[:count])
    return f"{label}: largest shares ({unit}, slope times the device's sigma) {largest}; fit leaves {residual:.3f} rms"


def explain(results, netlist):
    """Which devices set each spread, fitted over the seeds."""
    lines = []
    buffer_fins = devices(subckt_lines(netlist, "phase_buffer"))
    line_fins = devices(subckt_lines(netlist, "delay_line"))
    path_fins = [(f"{device}.line", count) for device, count in line_fins] + buffer_fins
    skew_draws, skews, path_draws, boundaries = [], [], [], []
    for seed in SEEDS:
        figures = results[("path", seed, "paths")]
        for phase in range(PHASES):
            buffer_draw = draw(seed, f"path{phase}_phase_buffer", buffer_fins)
            line_draw = {f"{device}.line": value
                         for device, value in draw(seed, f"path{phase}_delay_line", line_fins).items()}
            skew_draws.append(buffer_draw)
            skews.append(figures["crossing_low"][phase])
            path_draws.append({**line_draw, **buffer_draw})
            boundaries.append(figures["boundary_low"][phase])
    lines.append(shares_line("crossing skew at code 0", "ps", *contributions(skew_draws, skews, buffer_fins)))
    lines.append(shares_line("path delay at code 0", "ps", *contributions(path_draws, boundaries, path_fins)))

    # The StrongARM with its trim has more devices than there are seeds, so its shares are fitted
    # only when the seeds can separate them; the offsets themselves do not depend on the fit
    comparator_fins = devices(subckt_lines(netlist, "strongarm"))
    for name in COMPARATORS:
        if len(comparator_fins) + 2 > len(SEEDS):
            lines.append(f"{name} offset: device shares not fitted, {len(comparator_fins)} devices "
                         f"need {len(comparator_fins) + 2} seeds and {len(SEEDS)} ran")
            continue
        draws = [draw(seed, f"{name}_strongarm", comparator_fins) for seed in SEEDS]
        offsets = [results[("comparator", seed, name)] * 1e3 for seed in SEEDS]
        lines.append(shares_line(f"{name} offset", "mV", *contributions(draws, offsets, comparator_fins)))
    return lines


def next_code(code, trip, step):
    """The code that moves a trip point `trip` (V) at `code` nearest zero, on a step of `step` a code."""
    return int(min(max(code + round(trip / step), 0), TRIM_TOP))


def trim_search(results, workdir, env):
    """Each seed's slicers at the code nearest zero offset, and the offset left there (V).

    The step comes from the nominal cell's trip points at codes 0 and 127. From each seed's
    offset at the mid code a first code is taken, then its own trip point gives a second,
    and the code whose trip lies nearer zero is kept, as the receiver's end count does.
    """
    ends = [("comparator", None, name, code) for name in SLICERS for code in (0, TRIM_TOP)]
    results.update(run_jobs(ends, workdir, env))
    steps = {name: (results[("comparator", None, name, 0)] - results[("comparator", None, name, TRIM_TOP)]) / TRIM_TOP
             for name in SLICERS}
    if any(step <= 0 for step in steps.values()):
        raise BenchError(f"trim steps {steps} do not fall with the code")
    first = {(seed, name): next_code(MID_CODE, results[("comparator", seed, name)], steps[name])
             for seed in SEEDS for name in SLICERS}
    results.update(run_jobs([("comparator", seed, name, code) for (seed, name), code in first.items()], workdir, env))
    second = {}
    for (seed, name), code in first.items():
        better = next_code(code, results[("comparator", seed, name, code)], steps[name])
        if better != code:
            second[(seed, name)] = better
    results.update(run_jobs([("comparator", seed, name, code) for (seed, name), code in second.items()], workdir, env))
    trimmed = {}
    for key, code in first.items():
        tried = [code] + ([second[key]] if key in second else [])
        best = min(tried, key=lambda c: abs(results[("comparator", *key, c)]))
        trimmed[key] = (best, results[("comparator", *key, best)])
    print("slicer trim steps at the nominal cell: " + ", ".join(f"{name} {step * 1e3:.3f} mV" for name, step in
                                                              steps.items()))
    return trimmed


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        sys.exit(f"mismatch: {', '.join(missing)} not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
               "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text()}
        for cell in ("delay_line", "phase_buffer", "mux4", "predriver", "strongarm", "sr_latch"):
            devices(subckt_lines(env["netlist"], cell))
    except (ValueError, OSError) as error:
        sys.exit(f"mismatch: {error}")

    # The rows and the comparator settings are for tt alone, and CI time is short
    corner = os.environ["SIGNOFF_CORNER"]
    if corner != "tt":
        print(f"mismatch: the fixed-seed runs are at tt only; the cells were read and nothing is simulated at {corner}")
        return
    start = children_cpu()

    print(f"mismatch: {len(SEEDS)} seeds ({SEEDS[0]} to {SEEDS[-1]}), every device's delvtrand drawn "
          f"with sigma {SIGMA_ONE_FIN * 1e3:.0f} mV / sqrt(nfin)")
    try:
        env["trim"], scales = nominal_trim(workdir, env)
        print("nominal full scale by trim: " + ", ".join(f"{trim}: {scale:.2f} ps" for trim, scale in sorted(scales.items()))
              + f"; trim {env['trim']} picked")
        # One group at a time, so that each group's CPU time is its own
        results = {}
        cpu_by_group = {"trim": children_cpu() - start}
        groups = {"paths": [("path", seed, "paths") for seed in SEEDS],
                  "mux": [("mux", seed, "mux") for seed in SEEDS]}
        groups.update({name: [("comparator", seed, name) for seed in SEEDS] for name in COMPARATORS})
        for group, jobs in groups.items():
            before = children_cpu()
            results.update(run_jobs(jobs, workdir, env))
            cpu_by_group[group] = children_cpu() - before
        before = children_cpu()
        trimmed = trim_search(results, workdir, env)
        cpu_by_group["slicer trim"] = children_cpu() - before
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"mismatch: {error}")

    try:
        margins, spreads, crossing_spreads, residuals, mux_residuals, pad_skews, ranges = [], [], [], [], [], [], []
        delays = {phase: [] for phase in range(PHASES)}
        trim_moves = 0
        for seed in SEEDS:
            figures = results[("path", seed, "paths")]
            sets = [figures["boundary_low"], figures["boundary_high"]]
            margins.append(range_margin(figures["range"], sets, BENCH_ERROR_PS))
            spreads.append(max(spread(values) for values in sets))
            crossing_spreads.append(max(spread(figures[f"crossing_{side}"]) for side in ("low", "high")))
            residuals.append(max((residual_skew(figures[f"crossing_{side}"]) for side in ("low", "high")), key=abs))
            # The predriver and segments are shared by all four boundaries, so only the phase
            # buffer and the mux slots leave skew at the detector's null
            mux = results[("mux", seed, "mux")]
            mux_residuals.append(residual_skew(mux))
            pad_skews.append(max((residual_skew(figures[f"crossing_{side}"] + mux) for side in ("low", "high")), key=abs))
            ranges += list(figures["range"])
            for phase in range(PHASES):
                delays[phase].append(figures["boundary_low"][phase])
            # The logic picks the trim on phase 0's full scale
            if not PICK_PS <= figures["range"][0] <= RANGE_HIGH_PS:
                trim_moves += 1
            offsets = ", ".join(f"{name} {results[('comparator', seed, name)] * 1e3:+.2f}" for name in COMPARATORS)
            print(f"seed {seed}: ranges {' '.join(f'{value:.2f}' for value in figures['range'])} ps, "
                  f"path spread {spreads[-1]:.2f} ps, margin {margins[-1]:.2f} ps, "
                  f"crossing skews {' '.join(f'{value:.3f}' for value in figures['crossing_low'])} ps at code 0, "
                  f"mux asymmetries {' '.join(f'{value:.3f}' for value in mux)} ps, skew at the null from the "
                  f"phase buffers {residuals[-1]:+.3f}, the mux {mux_residuals[-1]:+.3f}, both {pad_skews[-1]:+.3f} ps; "
                  f"offsets {offsets} mV")
            print(f"seed {seed}: slicers trimmed to " + ", ".join(
                f"{name} code {trimmed[(seed, name)][0]} {trimmed[(seed, name)][1] * 1e3:+.3f} mV" for name in SLICERS))
        for line in explain(results, env["netlist"]):
            print(line)
    except ValueError as error:
        sys.exit(f"mismatch: {error}")
    print("CPU seconds by group: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu_by_group.items()))

    offsets = {name: [results[("comparator", seed, name)] * 1e3 for seed in SEEDS] for name in COMPARATORS}
    slicer_sigmas = {name: sigma(values) for name, values in offsets.items() if name.startswith("slicer")}
    cpu = children_cpu() - start

    print(f"seeds = {len(SEEDS)}")
    print(f"trim = {env['trim']}")
    print(f"range_margin_ps = {min(margins):.3f}")
    print(f"range_min_ps = {min(ranges):.3f}")
    print(f"range_max_ps = {max(ranges):.3f}")
    print(f"trim_moves = {trim_moves}")
    print(f"path_spread_worst_ps = {max(spreads):.3f}")
    print(f"path_delay_sigma_ps = {np.mean([sigma(values) for values in delays.values()]):.3f}")
    print(f"crossing_skew_spread_worst_ps = {max(crossing_spreads):.3f}")
    print(f"crossing_skew_spread_over_budget = {sum(value > CROSSING_BUDGET_PS for value in crossing_spreads)}")
    print(f"phase_buffer_skew_at_null_worst_ps = {max(abs(value) for value in residuals):.3f}")
    print(f"mux_skew_at_null_worst_ps = {max(abs(value) for value in mux_residuals):.3f}")
    print(f"pad_skew_at_null_worst_ps = {max(abs(value) for value in pad_skews):.3f}")
    print(f"pad_skew_at_null_sigma_ps = {sigma(pad_skews):.3f}")
    print(f"detector_offset_sigma_mv = {sigma(offsets['detector']):.3f}")
    print(f"detector_offset_worst_mv = {max(abs(value) for value in offsets['detector']):.3f}")
    for name, value in slicer_sigmas.items():
        print(f"{name}_offset_sigma_mv = {value:.3f}")
    print(f"slicer_offset_sigma_mv = {max(slicer_sigmas.values()):.3f}")
    left = [value * 1e3 for _, value in trimmed.values()]
    print(f"slicer_trimmed_offset_worst_mv = {max(abs(value) for value in left):.3f}")
    print(f"slicer_trimmed_offset_sigma_mv = {sigma(left):.3f}")
    print(f"slicer trim codes {min(code for code, _ in trimmed.values())} to {max(code for code, _ in trimmed.values())}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
