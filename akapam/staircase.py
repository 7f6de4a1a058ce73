"""Level staircase at the transmit pad: stimulus for the output-stage and whole-slice decks, and the RLM reading."""

from collections.abc import Callable
from pathlib import Path

import numpy as np

from akapam import dcdl, measure, ngspice
from akapam.lane import EDGE, UI, WORD, Program, smooth_steps, staircase
from akapam.waves import crossings, first_crossing, read_wrdata, sample

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "staircase.sp"
SLICE_DECK = ROOT / "benches" / "staircase_slice.sp"
TRIM_DECK = ROOT / "benches" / "range_trim.sp"
INPUT = "staircase_input.sp"
TRIM_INPUT = "range_trim_input.sp"
WAVES = "staircase.txt"
DECKS = ("stage", "slice")

CODES = (49, 31, 31, 13)
HOLD = 32
FIRST_LAUNCH = 1.2e-9

# On the whole slice, level 0 also covers the pad's start-up, so it gets one more word than the others
LEAD = 16

# Room for the pad latency, about 12 UI at tt
LATENCY_ALLOWANCE = 24

# The output-stage deck has no latency to allow for; its run ends two UI after the last hold
TAIL = 2

# Each level is the mean of the last READ mid-UI samples of its hold. A level counts as settled
# when it moves less than SETTLED volts over the DRIFT UI before those samples.
READ = 4
DRIFT = 8
SETTLED = 1e-3


def program(hold: int = HOLD) -> Program:
    if hold % 16 or hold < 16:
        raise ValueError(f"a hold of {hold} symbols is not whole words of at least 16")
    words = Program()
    words.add("stairs", np.concatenate([np.zeros(LEAD, dtype=int), staircase(hold)]))
    return words


def stop_time(hold: int = HOLD) -> float:
    symbols = LEAD + 4 * hold
    return FIRST_LAUNCH + (symbols + LATENCY_ALLOWANCE) * UI


def stage_steps(hold: int = HOLD) -> list[float]:
    """Times of the three steps at the segment inputs of the output-stage deck, which starts settled at level 0."""
    program(hold)
    first = hold * UI
    return [first + level * hold * UI for level in range(3)]


def stage_stop_time(hold: int = HOLD) -> float:
    return stage_steps(hold)[2] + (hold + TAIL) * UI


def stage_input_text(header: str | Path, netlist: str | Path, vdd: float, hold: int = HOLD) -> str:
    """The include that benches/staircase.sp reads: kit and cells, the stop time and the segment inputs.

    Segment k is on from level k + 1, as the retimer's thermometer bits t0 to t2 are. The
    de-emphasis input is the inverted MSB, as the retimer makes it; its slices stay deselected.
    """
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    steps = stage_steps(hold)
    lines = [
        "* staircase input, written by akapam/staircase.py",
        f".include {header}",
        f".include {netlist}",
        f".csparam stop={stage_stop_time(hold):.6g}",
        "",
        f"* segment inputs, levels 1 to 3 from {' '.join(f'{step * 1e9:.4g}' for step in steps)} ns",
    ]
    for segment, step in enumerate(steps):
        lines += smooth_steps(f"seg{segment}", f"seg{segment}_src", [(step, vdd)], 0.0)
    lines += smooth_steps("segem", "segem_src", [(steps[1], -vdd)], vdd)
    return "\n".join(lines) + "\n"


def word_source(name: str, bits: list[int], vdd: float) -> str:
    """A word-bus bit, driven from FIRST_LAUNCH + n words with 12 ps edges and held until the next launch."""
    ramp = EDGE / 0.8
    points = [(0.0, bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            edge = FIRST_LAUNCH + n * WORD
            points += [(edge, bits[n - 1]), (edge + ramp, bits[n])]
    points.append((FIRST_LAUNCH + len(bits) * WORD, bits[-1]))
    values = " ".join(f"{time:.6g} {vdd * bit:.4g}" for time, bit in points)
    return f"V{name} {name}_src 0 PWL({values})"


def tie(net: str, bit: int) -> str:
    return f"V{net} {net} {'hi' if bit else '0'} 0"


def input_text(header: str | Path, netlist: str | Path, vdd: float, trim: int,
               codes: tuple[int, int, int, int] = CODES, hold: int = HOLD) -> str:
    """The include that benches/staircase_slice.sp reads: kit and cells, the stop time, register ties and words."""
    if len(codes) != 4 or any(not 0 <= code <= 63 for code in codes):
        raise ValueError(f"four delay codes in 0..63 are needed, got {codes}")
    if not 0 <= trim <= 7:
        raise ValueError(f"trim must be 0..7, got {trim}")
    words = program(hold).words
    lines = [
        "* staircase input, written by akapam/staircase.py",
        f".include {header}",
        f".include {netlist}",
        f".csparam stop={stop_time(hold):.6g}",
        "",
        f"* delay codes {' '.join(str(code) for code in codes)}, trim {trim}",
    ]
    for phase, code in enumerate(codes):
        lines += [tie(f"c{phase}_{bit}", (code >> bit) & 1) for bit in range(5, -1, -1)]
    lines += [tie("trim2", trim >> 2), tie("trim1", (trim >> 1) & 1), tie("trim0", trim & 1)]

    lines += ["", "* words, launched on the falling 1.25 GHz edge"]
    for which, prefix in ((0, "wm"), (1, "wl")):
        for bit in range(16):
            lines.append(word_source(f"{prefix}{bit}", [(word[which] >> bit) & 1 for word in words], vdd))
    return "\n".join(lines) + "\n"


def hold_levels(t, v, vdd: float, hold: int = HOLD, after: float = FIRST_LAUNCH) -> tuple[list[float], list[float]]:
    """Levels 0 to 3 read near the end of each hold, and how far each moved over the DRIFT UI before.

    The first step is found where the pad first crosses halfway between nominal levels 0 and 1
    after `after`, and the others follow hold UI apart. Every step must rise by a quarter of a
    nominal step or more and cross halfway between the levels around it within half a UI of its
    place, else ValueError.
    """
    nominal = vdd * (3 + np.arange(4)) / 6
    try:
        first = first_crossing(t, v, (nominal[0] + nominal[1]) / 2, "rise", after)
    except ValueError:
        raise ValueError("the pad never steps from level 0 to 1") from None
    steps = first + hold * UI * np.arange(3)
    ends = list(steps) + [steps[2] + hold * UI]

    levels, drifts = [], []
    for end in ends:
        last = end - UI / 2 - UI * np.arange(READ)
        levels.append(float(np.mean(sample(t, v, last))))
        drifts.append(float(sample(t, v, [last[0]])[0] - sample(t, v, [last[0] - DRIFT * UI])[0]))

    least = (nominal[1] - nominal[0]) / 4
    for level, step in enumerate(steps):
        if levels[level + 1] - levels[level] < least:
            raise ValueError(f"the pad never steps from level {level} to {level + 1}")
        middle = (levels[level] + levels[level + 1]) / 2
        near = crossings(t, v, middle, "both")
        near = near[np.abs(near - step) < hold * UI / 2]
        if near.size != 1 or abs(near[0] - step) > UI / 2:
            raise ValueError(f"the step from level {level} to {level + 1} is not {hold} UI after the one before")
    return levels, drifts


def run_trim(folder: Path, header: str | Path, netlist: str | Path) -> tuple[int, dict[int, float]]:
    """Full scale of the delay line from benches/range_trim.sp, trims 0 to 3 and then 4 to 7 if none
    of those reaches the range rule's floor, and the trim the rule picks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scales = {}
    for first, name in ((0, "range_trim"), (4, "range_trim_upper")):
        (folder / TRIM_INPUT).write_text(
            f"* range trim input, written by akapam/staircase.py\n.include {header}\n.include {netlist}\n"
            f".param upper={first // 4}\n")
        try:
            log = ngspice.run_file(TRIM_DECK, folder, name)
        except ngspice.SimulationError as error:
            raise RuntimeError(f"range trim: {error}") from None
        found = {}
        for line in log.splitlines():
            parts = line.split()
            if parts[:1] == ["SCALE"]:
                try:
                    probe, scale = int(parts[1]), 1e12 * float(parts[2])
                except (IndexError, ValueError):
                    raise ValueError(f"range trim: unreadable line '{line.strip()}'") from None
                if len(parts) != 3 or probe in found:
                    raise ValueError(f"range trim: unreadable line '{line.strip()}'")
                found[probe] = scale
        if sorted(found) != [0, 1, 2, 3]:
            raise ValueError(f"range trim: full scale found for probes {sorted(found)}, not 0 to 3")
        scales.update({first + probe: scale for probe, scale in found.items()})
        if max(found.values()) >= dcdl.PICK_PS:
            break
    return dcdl.pick_trim(scales), scales


def run_staircase(folder: Path, header: str | Path, netlist: str | Path, vdd: float,
                  trim: int | None = None, log: Callable[[str], None] | None = None,
                  deck: str = "stage") -> tuple[float, list[float]]:
    """RLM and the four levels at the transmit pad from a staircase deck.

    The deck is the output stage ("stage") or the whole tx_slice ("slice"). Only the slice has a
    delay line, so only it takes a trim, the one the range rule picks unless given. A level that
    moves by more than SETTLED over its last DRIFT UI raises ValueError, since it has not settled.
    """
    if deck not in DECKS:
        raise ValueError(f"no staircase deck '{deck}'; choose from {', '.join(DECKS)}")
    folder = Path(folder)
    if deck == "stage":
        if trim is not None:
            raise ValueError("the output-stage staircase has no delay line to trim")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / INPUT).write_text(stage_input_text(header, netlist, vdd))
        path, stop, after = DECK, stage_stop_time(), stage_steps()[0] - HOLD * UI / 2
    else:
        if trim is None:
            trim, scales = run_trim(folder, header, netlist)
            if log:
                log("delay-line full scale by trim (ps): "
                    + ", ".join(f"{key}: {value:.2f}" for key, value in scales.items()) + f"; trim {trim}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / INPUT).write_text(input_text(header, netlist, vdd, trim))
        path, stop, after = SLICE_DECK, stop_time(), FIRST_LAUNCH
    try:
        text, cpu = ngspice.run_deck(path, folder, "staircase")
        usage = ngspice.usage(text)
    except ngspice.SimulationError as error:
        raise RuntimeError(f"staircase: {error}") from None
    if log:
        log(f"staircase ({deck}): {cpu:.1f} CPU s; rusage, elapsed: {usage}")

    t, waves = read_wrdata(folder / WAVES, ["txpad"])
    if t[-1] < 0.99 * stop:
        raise RuntimeError(f"staircase: the run ends at {t[-1]:.4g} s, before {stop:.4g} s")
    levels, drifts = hold_levels(t, waves["txpad"], vdd, after=after)
    if log:
        log("pad levels (mV): " + " ".join(f"{level * 1e3:.1f}" for level in levels))
        log(f"drift over the {DRIFT} UI before each reading (mV): "
            + " ".join(f"{drift * 1e3:+.2f}" for drift in drifts))
    unsettled = [level for level, drift in enumerate(drifts) if abs(drift) > SETTLED]
    if unsettled:
        raise ValueError(f"levels {unsettled} still move by more than {SETTLED * 1e3:.1f} mV; hold them longer")
    return measure.rlm(levels), levels
