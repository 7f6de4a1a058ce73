#!/usr/bin/env python3
"""Lane bench: the transistor lane on given codes, a PRBS through pads and channel."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akapam import lane  # noqa: E402
from akapam import ngspice as spice  # noqa: E402
from akapam.waves import read_wrdata, sample  # noqa: E402

DECK = ROOT / "benches" / "lane.sp"
SAVES = ["txpad", "rxpad", "txckpad", "rxckpad", "sck0", "sck1", "sck2", "sck3"]
SAVES += [f"q{p}{x}" for p in range(4) for x in "lmh"]
SAVES += [f"i({c})" for c in lane.SUPPLIES]

FIGURES = ["bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "skew_ps", "duty_error_pct",
           "energy_pj_per_bit"]

# Lines of ngspice's `rusage all` that say where the time went; its times are elapsed seconds,
# which a busy machine stretches, so the CPU seconds above come from the process itself
RUSAGE = re.compile(r"^(Total analysis time|Transient load time|Matrix factor time|Accepted timepoints|"
                    r"Rejected timepoints|Total iterations)(?: \(seconds\))? = (\S+)", re.MULTILINE)


def log(message: str) -> None:
    print(f"# {message}", flush=True)


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"lane: {name} is not set; run under signoff")
    return value


def run_lane(folder: Path, vdd: float, codes: lane.Codes, duty: float, skew: float):
    """Write the stimulus, run benches/lane.sp in the run folder and read its waves."""
    program = lane.lane_program()
    timing = lane.lane_timing(program)
    (folder / "lane_stimulus.sp").write_text(lane.stimulus(vdd, codes, program, timing, duty, skew))
    try:
        text, cpu = spice.run_deck(DECK, folder, "lane")
    except spice.SimulationError as error:
        raise SystemExit(f"lane: {error}")
    simulated = timing.stop * 1e9
    log(f"lane: {cpu:.0f} CPU s for {simulated:.2f} ns, {cpu / simulated:.0f} CPU s a simulated ns")
    usage = RUSAGE.findall(text)
    if not usage:
        raise SystemExit("lane: the log has no rusage report")
    log("rusage, elapsed: " + ", ".join(f"{name.lower()} {value}" for name, value in usage))
    t, waves = read_wrdata(folder / "lane.txt", SAVES)
    return t, waves, program


def plot_eye(folder, t, v, starts, decisions, figures, corner):
    """Receive-pad eye over two UIs with the decision instants marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    span = np.arange(-lane.UI / 2, 1.5 * lane.UI, 0.5e-12)
    for start in starts[::2]:
        axes.plot(span * 1e12, sample(t, v, start + span) * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
    offsets = ((decisions - starts) % lane.UI) * 1e12
    for offset in (offsets.min(), offsets.max()):
        axes.axvline(offset, color="tab:red", linewidth=0.6)
    axes.set_xlabel("time in UI window (ps)")
    axes.set_ylabel("receive pad (mV)")
    axes.set_title(f"{corner}: height {figures['eye_height_mv']:.1f} mV, "
                   f"width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "eye.png")
    plt.close(figure)


def bench(codes_path: Path) -> int:
    folder = Path(env("SIGNOFF_DIR"))
    env("SIGNOFF_HEADER")
    env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    try:
        codes = lane.read_codes(codes_path)
        duty, skew = lane.clock_errors()
    except ValueError as error:
        raise SystemExit(f"lane: {error}")
    log(f"lane at {corner}, {vdd} V; bench clocks {duty * 100:.1f} % duty, Q {skew * 1e12:+.1f} ps")
    log(f"codes from {codes_path}: DQ {codes.dq}, clock lane {codes.ck}, trim {codes.trim}, "
        f"strobe {codes.strobe}, thresholds {codes.thresholds}, de-emphasis {codes.deemphasis}, "
        f"aggressors {codes.aggressor_offset * 1e12:.1f} ps")

    t, waves, program = run_lane(folder, vdd, codes, duty, skew)
    grid = lane.tx_grid(t, waves["txpad"], vdd, program)
    log(f"TX pad latency {grid[1]} symbols, {grid[2]} of the first {grid[3]} pad symbols misread")
    figures, notes, eye_grid = lane.measure_lane(t, waves, vdd, program, grid)
    for note in notes:
        log(note)
    if eye_grid:
        plot_eye(folder, t, waves["rxpad"], eye_grid["starts"], eye_grid["decisions"], figures, corner)

    for name in FIGURES:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        log("not measured: " + ", ".join(missing))
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=Path,
                        help="codes file (JSON); default tests/cases/lane_codes_CORNER.json")
    args = parser.parse_args()
    codes = args.codes or ROOT / "tests" / "cases" / f"lane_codes_{env('SIGNOFF_CORNER')}.json"
    return bench(codes)


if __name__ == "__main__":
    sys.exit(main())
