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

SAVES = ["txpad", "rxpad", "txckpad", "rxckpad", "sck0", "sck1", "sck2", "sck3"]
SAVES += [f"q{p}{x}" for p in range(4) for x in "lmh"]
SAVES += [f"i({c})" for c in lane.SUPPLIES]
WORD_NETS = [f"wm{bit}" for bit in range(16)] + [f"wl{bit}" for bit in range(16)]
SAVES += ["clk1g25_ck", "clk1g25_dq"] + WORD_NETS
LADDER_SAVES = [f"xrx.{name}" for name in lane.THRESHOLD_WAVES]

FIGURES = ["bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "skew_ps", "duty_error_pct",
           "energy_pj_per_bit", "rlm", "model_eye_height_mv", "model_eye_width_ui", "height_error_pct",
           "width_error_pct", "word_setup_margin_ps"]

WORD_TIMING = ROOT / "flow" / "word_timing.json"


def log(message: str) -> None:
    print(f"# {message}", flush=True)


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def word_clock(folder: Path, vdd: float, codes: lane.Codes, duty: float, skew: float):
    """clk_word's falling edge that launches word 0 and the serializers' rising edge that loads it,
    from benches/lane_clock.sp at the lane's codes."""
    text = lane.clock_stimulus(vdd, codes, duty, skew, lane.CLOCK_DECK_STOP)
    (folder / "lane_clock_stimulus.sp").write_text(text)
    try:
        _, cpu = spice.run_deck(ROOT / "benches" / "lane_clock.sp", folder, "lane_clock")
        t, waves = read_wrdata(folder / "lane_clock.txt", ["clk1g25_ck", "clk1g25_dq"])
        edge, load = lane.word_clock_edges(t, waves["clk1g25_ck"], waves["clk1g25_dq"], vdd)
    except (spice.SimulationError, OSError, ValueError) as error:
        raise SystemExit(f"lane: word clock: {error}")
    log(f"clock deck: {cpu:.0f} CPU s; clk_word falls at {edge * 1e12:.2f} ps, the DQ's serializers "
        f"load at {load * 1e12:.2f} ps")
    return edge, load, cpu


def run_lane(folder: Path, vdd: float, codes: lane.Codes, deck: lane.Deck, duty: float, skew: float,
             timing: lane.Timing):
    """Write one deck's stimulus, run benches/lane_<name>.sp in the run folder and read its waves."""
    name = f"lane_{deck.name}"
    text = lane.stimulus(vdd, codes, deck.program, timing, duty, skew, offset=deck.offset,
                         name=f"lane deck {deck.name}")
    (folder / f"{name}_stimulus.sp").write_text(text)
    try:
        log_text, cpu = spice.run_deck(ROOT / "benches" / f"{name}.sp", folder, name)
        usage = spice.usage(log_text)
    except spice.SimulationError as error:
        raise SystemExit(f"lane: {error}")
    simulated = timing.stop * 1e9
    log(f"deck {deck.name}: {cpu:.0f} CPU s for {simulated:.2f} ns, {cpu / simulated:.0f} CPU s a simulated ns")
    log(f"deck {deck.name} rusage, elapsed: {usage}")
    t, waves = read_waves(folder / f"{name}.txt")
    return t, waves, cpu


def read_waves(path: Path):
    """A deck's waves, with the ladder taps under their own names; a missing or short record fails."""
    try:
        t, waves = read_wrdata(path, SAVES + LADDER_SAVES)
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane: {path.name}: {error}")
    for name in LADDER_SAVES:
        waves[name.split(".")[1]] = waves.pop(name)
    return t, waves


def plot_eye(folder, records, figures, corner):
    """Receive-pad eye over two UIs, every deck overlaid, with the decision instants marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    span = np.arange(-lane.UI / 2, 1.5 * lane.UI, 0.5e-12)
    offsets = []
    for t, v, starts, decisions in records:
        for start in starts[::2]:
            axes.plot(span * 1e12, sample(t, v, start + span) * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
        offsets.append(((decisions - starts[:, None]) % lane.UI) * 1e12)
    offsets = np.concatenate([x.ravel() for x in offsets])
    for offset in (offsets.min(), offsets.max()):
        axes.axvline(offset, color="tab:red", linewidth=0.6)
    axes.set_xlabel("time in UI window (ps)")
    axes.set_ylabel("receive pad (mV)")
    axes.set_title(f"{corner}: height {figures['eye_height_mv']:.1f} mV, "
                   f"width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "eye.png")
    plt.close(figure)


def agreement(outcome, program, figures, lane_instants=None, spans=None):
    """The model's deterministic eye on the lane's own PRBS, neighbours, phase, strobe and thresholds,
    over the spans of program symbols that the lane's decks compared.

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
    height, width = closing.model_lane_eye(*arguments, apertures=picks["apertures"], thresholds=thresholds,
                                           spans=spans)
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
                                                instants=lane_instants, spans=spans)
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


def setup_margin(decks, records, vdd, timings):
    """Least word setup margin at the serializers over every deck, with where it falls."""
    worst = None
    for deck, (t, waves, _), timing in zip(decks, records, timings):
        margin, port, word, stray = lane.word_setup_margin(t, waves["clk1g25_ck"], waves["clk1g25_dq"],
                                                           [waves[n] for n in WORD_NETS], vdd, timing,
                                                           len(deck.program.words))
        log(f"deck {deck.name}: word setup margin {margin * 1e12:.1f} ps, {port} of word {word}; clk_word "
            f"within {stray * 1e12:.2f} ps of the clock deck's")
        if worst is None or margin < worst[0]:
            worst = (margin, port, deck.name, word)
    return worst


def measure_decks(decks, records, vdd, outcome):
    """Lane figures over every deck, and the program symbols each deck compared."""
    resolution = max(row["resolution"] for row in outcome["built"]["slicer"])
    apertures = outcome["picks"]["apertures"]
    parts, notes, spans = [], [], []
    for deck, (t, waves, _) in zip(decks, records):
        grid = lane.tx_grid(t, waves["txpad"], vdd, deck.program)
        notes.append(f"deck {deck.name}: TX pad latency {grid[1]} symbols, {grid[2]} of the first {grid[3]} "
                     "pad symbols misread")
        own = []
        part = lane.measure_deck(t, waves, vdd, deck.program, grid, apertures, own)
        notes += [f"deck {deck.name}: {note}" for note in own]
        parts.append(part)
        if "compared" in part:
            spans.append(tuple(deck.offset + k for k in part["compared"]))
    figures, more, eye_grid = lane.combine_decks(parts, apertures, resolution)
    return figures, notes + more, eye_grid, spans


def word_delays(path: Path, process: str):
    """The word ports' latest delays at the lane's process, failing the bench without them."""
    try:
        delays = lane.read_word_timing(path, process)
    except ValueError as error:
        raise SystemExit(f"lane: {error}")
    log(f"word port delays at the logic's {lane.TIMING_CORNERS[process]} corner: {delays.min() * 1e12:.1f} to "
        f"{delays.max() * 1e12:.1f} ps")
    return delays


def main() -> int:
    # The logic's word timing first, so that a missing file fails before the block runs
    delays = word_delays(WORD_TIMING, os.environ.get("SIGNOFF_PROCESS", ""))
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
    picks = {key: result[key] for key in ("strobe", "thresholds", "deemphasis", "aggressor_offset_ps", "duty_trim",
                                          "slicer_trim")}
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
        f"strobe {codes.strobe}, duty trim {codes.duty_trim}, thresholds {codes.thresholds}, "
        f"de-emphasis {codes.deemphasis}, "
        f"aggressors {codes.aggressor_offset * 1e12:.1f} ps, slicer trims {codes.slicer_trim}")

    # Clock deck beside the staircase, then the two lane decks
    program = lane.lane_program()
    decks = lane.split_program(program)
    before = model_bench.cpu_seconds()
    with ThreadPoolExecutor(1 + len(decks)) as pool:
        stairs = pool.submit(run_staircase, folder / "staircase", corner.header, corner.netlist, corner.vdd,
                             log=log)
        edge, load, _ = word_clock(folder, corner.vdd, codes, corner.duty, corner.skew_ps * 1e-12)
        expected, latest = lane.expected_setup_margin(edge, load, delays)
        log(f"word setup margin expected from the clock deck {expected * 1e12:.1f} ps, {latest} latest")
        try:
            timings = [lane.lane_timing(deck.program, edge, delays) for deck in decks]
        except ValueError as error:
            raise SystemExit(f"lane: {error}")
        runs = [pool.submit(run_lane, folder, corner.vdd, codes, deck, corner.duty, corner.skew_ps * 1e-12, timing)
                for deck, timing in zip(decks, timings)]
        try:
            rlm, levels = stairs.result()
        except (RuntimeError, ValueError) as error:
            raise SystemExit(f"lane: {error}")
        records = [run.result() for run in runs]
    steps["clock, staircase and lane"] = model_bench.cpu_seconds() - before
    simulated = sum(timing.stop for timing in timings) * 1e9
    log(f"lane decks: {sum(cpu for _, _, cpu in records):.0f} CPU s for {simulated:.2f} ns")

    # Word setup margin; a failure to measure it fails the bench once the other figures are out
    margin_error = None
    try:
        margin, port, name, word = setup_margin(decks, records, corner.vdd, timings)
        log(f"least word setup margin {margin * 1e12:.1f} ps: {port}, deck {name}, word {word}")
        if margin <= 0:
            log("the latest word bit reaches the serializer after its load edge")
    except ValueError as error:
        margin_error = f"lane: word setup margin not measured: {error}"
        log(margin_error)

    before = model_bench.cpu_seconds()
    figures, notes, eye_grid, spans = measure_decks(decks, records, corner.vdd, outcome)
    figures["rlm"] = rlm
    if margin_error is None:
        figures["word_setup_margin_ps"] = margin * 1e12
    for note in notes:
        log(note)
    log("staircase levels (mV): " + " ".join(f"{level * 1e3:.1f}" for level in levels))
    if eye_grid:
        plot_eye(folder, [(t, waves["rxpad"], starts, instants) for (t, waves, _), (starts, instants)
                          in zip(records, eye_grid["decks"])], figures, corner.name)
    try:
        if len(spans) != len(decks):
            raise ValueError(f"{len(decks) - len(spans)} of {len(decks)} decks compared no symbols")
        agreement(outcome, program, figures, eye_grid.get("instants"), spans)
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
    if margin_error:
        raise SystemExit(margin_error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
