#!/usr/bin/env python3
"""Lane bench: the model bench's steps, then the transistor lane and staircase at the logic's codes."""

import importlib.util
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# one BLAS thread, as in the model bench whose steps run here
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# no byte code under the repository, here or in the logic's simulator
sys.dont_write_bytecode = True
os.environ["PYTHONDONTWRITEBYTECODE"] = "1"

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akapam import closing, lane, model  # noqa: E402
from akapam import ngspice as spice  # noqa: E402
from akapam.staircase import run_staircase  # noqa: E402
from akapam.waves import read_wrdata, sample  # noqa: E402

DECK = ROOT / "benches" / "lane.sp"
SAVES = ["txpad", "rxpad", "txckpad", "rxckpad", "sck0", "sck1", "sck2", "sck3"]
SAVES += [f"q{p}{x}" for p in range(4) for x in "lmh"]
SAVES += [f"i({c})" for c in lane.SUPPLIES]
LADDER_SAVES = [f"xrx.{name}" for name in lane.THRESHOLD_WAVES]

FIGURES = ["bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "skew_ps", "duty_error_pct",
           "energy_pj_per_bit", "rlm", "model_eye_height_mv", "model_eye_width_ui", "height_error_pct",
           "width_error_pct"]


def log(message: str) -> None:
    print(f"# {message}", flush=True)


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_lane(folder: Path, vdd: float, codes: lane.Codes, duty: float, skew: float):
    """Write the stimulus, run benches/lane.sp in the run folder and read its waves."""
    program = lane.lane_program()
    timing = lane.lane_timing(program)
    (folder / "lane_stimulus.sp").write_text(lane.stimulus(vdd, codes, program, timing, duty, skew))
    try:
        text, cpu = spice.run_deck(DECK, folder, "lane")
        usage = spice.usage(text)
    except spice.SimulationError as error:
        raise SystemExit(f"lane: {error}")
    simulated = timing.stop * 1e9
    log(f"lane: {cpu:.0f} CPU s for {simulated:.2f} ns, {cpu / simulated:.0f} CPU s a simulated ns")
    log(f"rusage, elapsed: {usage}")
    t, waves = read_wrdata(folder / "lane.txt", SAVES + LADDER_SAVES)
    for name in LADDER_SAVES:
        waves[name.split(".")[1]] = waves.pop(name)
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
    offsets = ((decisions - starts[:, None]) % lane.UI) * 1e12
    for offset in (offsets.min(), offsets.max()):
        axes.axvline(offset, color="tab:red", linewidth=0.6)
    axes.set_xlabel("time in UI window (ps)")
    axes.set_ylabel("receive pad (mV)")
    axes.set_title(f"{corner}: height {figures['eye_height_mv']:.1f} mV, "
                   f"width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "eye.png")
    plt.close(figure)


def agreement(outcome, program, figures, lane_instants=None):
    """The model's deterministic eye on the lane's own PRBS, neighbours, phase, strobe and thresholds.

    With the lane's measured sampling instants, the model's eye there is logged too, so the
    agreement splits into timing (model at its own instants against model at the lane's) and
    waveform (model at the lane's instants against the transistors).
    """
    built, picks = outcome["built"], outcome["picks"]
    dq = built["dq"]
    streams = closing.aggressor_streams(program, dq.reference, picks["phase"])
    thresholds = [dq.vdd * (0.5 + code / 128) for code in picks["thresholds"]]
    arguments = (dq, built["clock_edges"], built["strobe"], picks["strobe"], picks["code"], program, streams,
                 picks["phase"])
    height, width = closing.model_lane_eye(*arguments, apertures=picks["apertures"], thresholds=thresholds)
    figures["model_eye_height_mv"] = height * 1e3
    figures["model_eye_width_ui"] = width
    for name, unit in (("height", "mv"), ("width", "ui")):
        if f"eye_{name}_{unit}" in figures:
            figures[f"{name}_error_pct"] = closing.agreement_pct(figures[f"model_eye_{name}_{unit}"],
                                                                 figures[f"eye_{name}_{unit}"])
    own = model.sampling_instants(built["clock_edges"], built["strobe"], picks["strobe"])
    log("model sampling instants (ps after the reference) " + " ".join(f"{x * 1e12:.1f}" for x in own))
    if lane_instants is None:
        return
    lane_instants = closing.model_frame_instants(lane_instants, built["dq_offsets"], dq.shifts)
    log("lane sampling instants in the model's frame (ps after the reference) "
        + " ".join(f"{x * 1e12:.1f}" for x in lane_instants))
    there, there_width = closing.model_lane_eye(*arguments, apertures=picks["apertures"], thresholds=thresholds,
                                                instants=lane_instants)
    log(f"model eye at its own instants {height * 1e3:.1f} mV, {width:.3f} UI; at the lane's instants "
        f"{there * 1e3:.1f} mV, {there_width:.3f} UI")
    if "eye_height_mv" in figures:
        lane_height = figures["eye_height_mv"]
        log(f"height agreement: timing part {100 * abs(height * 1e3 - there * 1e3) / lane_height:.1f} %, "
            f"waveform part {100 * abs(there * 1e3 - lane_height) / lane_height:.1f} % of the lane's eye")
    if figures.get("eye_width_ui", 0) > 0:
        lane_width = figures["eye_width_ui"]
        log(f"width agreement: timing part {100 * abs(width - there_width) / lane_width:.1f} %, "
            f"waveform part {100 * abs(there_width - lane_width) / lane_width:.1f} % of the lane's eye")



def main() -> int:
    model_bench = load_model_bench()
    corner = model_bench.Corner()
    folder = corner.folder

    # matplotlib keeps its font cache in the run folder rather than under HOME
    os.environ["MPLCONFIGDIR"] = str(folder / "matplotlib")
    outcome = model_bench.bench(corner)
    steps = dict(outcome["steps"])
    for name, value in outcome["figures"].items():
        log(f"model: {name} = {value:.4g}")

    # Codes file
    result = outcome["result"]
    picks = {key: result[key] for key in ("strobe", "thresholds", "deemphasis", "aggressor_offset_ps")}
    try:
        body = closing.lane_codes(outcome["logic"], picks, corner.name)
    except ValueError as error:
        raise SystemExit(f"lane: {error}")
    codes_path = folder / "lane_codes.json"
    codes_path.write_text(json.dumps(body, indent=1) + "\n")
    codes = lane.read_codes(codes_path)
    log(f"lane at {corner.name}, {corner.vdd} V; bench clocks {corner.duty * 100:.1f} % duty, "
        f"Q {corner.skew_ps:+.1f} ps")
    log(f"codes in {codes_path}: DQ {codes.dq}, clock lane {codes.ck}, trim {codes.trim}, "
        f"strobe {codes.strobe}, thresholds {codes.thresholds}, de-emphasis {codes.deemphasis}, "
        f"aggressors {codes.aggressor_offset * 1e12:.1f} ps")

    # Staircase and transistor lane, side by side
    before = model_bench.cpu_seconds()
    with ThreadPoolExecutor(2) as pool:
        stairs = pool.submit(run_staircase, folder / "staircase", corner.header, corner.netlist, corner.vdd,
                             log=log)
        whole = pool.submit(run_lane, folder, corner.vdd, codes, corner.duty, corner.skew_ps * 1e-12)
        try:
            rlm, levels = stairs.result()
        except (RuntimeError, ValueError) as error:
            raise SystemExit(f"lane: {error}")
        t, waves, program = whole.result()
    steps["staircase and lane"] = model_bench.cpu_seconds() - before

    before = model_bench.cpu_seconds()
    grid = lane.tx_grid(t, waves["txpad"], corner.vdd, program)
    log(f"TX pad latency {grid[1]} symbols, {grid[2]} of the first {grid[3]} pad symbols misread")
    resolution = max(row["resolution"] for row in outcome["built"]["slicer"])
    figures, notes, eye_grid = lane.measure_lane(t, waves, corner.vdd, program, grid,
                                                 outcome["picks"]["apertures"], resolution)
    figures["rlm"] = rlm
    for note in notes:
        log(note)
    log("staircase levels (mV): " + " ".join(f"{level * 1e3:.1f}" for level in levels))
    if eye_grid:
        plot_eye(folder, t, waves["rxpad"], eye_grid["starts"], eye_grid["decisions"], figures, corner.name)
    try:
        agreement(outcome, program, figures, eye_grid.get("instants"))
    except ValueError as error:
        log(f"model against transistors not measured: {error}")
    steps["measurement"] = model_bench.cpu_seconds() - before

    for name in FIGURES:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        log("not measured: " + ", ".join(missing))
    log("CPU s by step: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in steps.items()))
    print(f"cpu_s = {model_bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
