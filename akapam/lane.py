"""Lane stimulus, codes and measurements, shared by the lane and model benches."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from akapam import correction, measure
from akapam.prbs import pam4_symbols, prbs7
from akapam.waves import crossings, pwl, sample

UI = 50e-12
CYCLE = 200e-12
WORD = 800e-12
EDGE = 12e-12

CLOCK_START = 100e-12

# Every bench-driven net is a wire of its own, since a source resistor into a lone gate makes
# a node far stiffer than the time step
BENCH_WIRE = 2e-15
SUPPLY_RAMP = 50e-12

# Divider start-up. The reset is released at 0.25 ns, taken on clk_i's falling edge at 0.41 ns
# and the transmit dividers leave reset on their next ck0 rising edge, near 0.55 ns. The word
# clocks are read from WORD_CLOCKS_FROM on, past the edges the dividers make at power-up. Word
# 0 leaves the logic on the clock lane divider's first falling 1.25 GHz edge after that (near
# 1.1 ns), found by the clock deck, and the DQ's serializers load it on their own divider's next
# rising edge. The neighbours, the de-emphasis write and the pad read-out count from
# FIRST_LAUNCH, on the bench clocks' grid, as the model bench does.
RESET_RELEASE = 0.25e-9
WORD_CLOCKS_FROM = 0.45e-9
FIRST_LAUNCH = 1.2e-9

# The clock deck sees two falling clk_word edges and the load edge between them. The lane decks'
# clocks carry the serializers' data as well, so they may stray a little further.
CLOCK_DECK_STOP = 2.3e-9
WORD_CLOCK_TOLERANCE = 0.5e-12
DECK_CLOCK_TOLERANCE = 2e-12

# Slicer latch read-out, after the sampling clock's rising edge
READ_DELAY = 120e-12

# Symbols from a word's launch to the TX pad are about 12 at tt; the run stops once the last
# symbol has crossed the channel and been decided
MAX_PAD_LATENCY = 24
LATENCY_ALLOWANCE = 16
STOP_AFTER = 0.3e-9

CLOCK_PATTERN = "1010"

# Slicers in the order of the trim registers: phase, then threshold
SLICERS = [f"{phase}{threshold}" for phase in range(4) for threshold in "lmh"]


@dataclass
class Codes:
    """Register settings and the aggressor phase that one lane run uses."""

    dq: tuple[int, int, int, int] = (32, 32, 32, 32)
    ck: tuple[int, int, int, int] = (32, 32, 32, 32)
    trim: int = 1
    strobe: int = 64
    thresholds: tuple[int, int, int] = (11, 32, 53)
    deemphasis: int = 0
    aggressor_offset: float = 0.0
    duty_trim: int = 32
    # slicer s = 3 * phase + threshold (0 low, 1 middle, 2 high), as in the SLICER_TRIM registers
    slicer_trim: tuple[int, ...] = (64,) * 12

    def check(self) -> None:
        for name, codes in (("dq", self.dq), ("ck", self.ck)):
            if len(codes) != 4 or any(not _is_code(c, 63) for c in codes):
                raise ValueError(f"{name} codes must be four integers in 0..63, got {codes}")
        if not _is_code(self.trim, 7) or not _is_code(self.strobe, 127) or not _is_code(self.deemphasis, 7):
            raise ValueError(f"trim, strobe or de-emphasis code out of range: {self}")
        if not _is_code(self.duty_trim, 63):
            raise ValueError(f"duty trim code must be an integer in 0..63, got {self.duty_trim!r}")
        if len(self.thresholds) != 3 or any(not _is_code(c, 63) for c in self.thresholds):
            raise ValueError(f"threshold codes must be three integers in 0..63, got {self.thresholds}")
        if len(self.slicer_trim) != 12 or any(not _is_code(c, 127) for c in self.slicer_trim):
            raise ValueError(f"slicer trims must be twelve integers in 0..127, got {self.slicer_trim}")
        offset = self.aggressor_offset
        if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not 0 <= offset < UI:
            raise ValueError(f"aggressor offset must lie in 0 to {UI * 1e12:.0f} ps, got {offset!r} s")


def _is_code(value, top: int) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, np.integer)) and 0 <= value <= top


def _read_json(path: str | Path, what: str):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"no {what} file {path}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None


CODE_KEYS = {"dq", "ck", "trim", "strobe", "thresholds", "deemphasis", "aggressor_offset_ps", "duty_trim",
             "slicer_trim"}


def read_codes(path: str | Path) -> Codes:
    """Codes from a JSON file; every key must be present, and an `about` line is allowed."""
    body = _read_json(path, "codes")
    if not isinstance(body, dict):
        raise ValueError(f"{path} must hold one object")
    missing = CODE_KEYS - set(body)
    unknown = set(body) - CODE_KEYS - {"about", "corner"}
    if missing or unknown:
        raise ValueError(f"{path}: missing keys {sorted(missing)}, unknown keys {sorted(unknown)}")
    offset = body["aggressor_offset_ps"]
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise ValueError(f"{path}: aggressor_offset_ps must be a number, got {offset!r}")
    try:
        codes = Codes(dq=tuple(body["dq"]), ck=tuple(body["ck"]), trim=body["trim"], strobe=body["strobe"],
                      thresholds=tuple(body["thresholds"]), deemphasis=body["deemphasis"],
                      aggressor_offset=float(offset) * 1e-12, duty_trim=body["duty_trim"],
                      slicer_trim=tuple(body["slicer_trim"]))
    except TypeError as error:
        raise ValueError(f"{path}: {error}") from None
    codes.check()
    return codes


@dataclass
class Program:
    """What the logic sends on the DQ pin, one 16-symbol word at a time, and when the registers change."""

    words: list[tuple[int, int]] = field(default_factory=list)
    sections: dict[str, tuple[int, int]] = field(default_factory=dict)
    deemphasis_from: int = 0

    def add(self, name: str, symbols: np.ndarray) -> None:
        symbols = np.asarray(symbols, dtype=int)
        if symbols.size % 16:
            raise ValueError(f"section {name} is {symbols.size} symbols, not whole words")
        start = len(self.words) * 16
        for k in range(0, symbols.size, 16):
            chunk = symbols[k:k + 16]
            msb = sum(int(s >> 1) << b for b, s in enumerate(chunk))
            lsb = sum(int(s & 1) << b for b, s in enumerate(chunk))
            self.words.append((msb, lsb))
        self.sections[name] = (start, start + symbols.size)

    def symbols(self) -> np.ndarray:
        out = []
        for msb, lsb in self.words:
            out.extend(2 * ((msb >> b) & 1) + ((lsb >> b) & 1) for b in range(16))
        return np.array(out, dtype=int)


def pattern(name: str, words: int) -> np.ndarray:
    """A repeating four-symbol pad pattern such as '1100', symbols 0 and 3 only."""
    if len(name) != 4 or set(name) - {"0", "1"}:
        raise ValueError(f"pattern must be four of 0 and 1, got {name!r}")
    unit = [3 if c == "1" else 0 for c in name]
    return np.array(unit * 4 * words, dtype=int)


def staircase(run: int = 8) -> np.ndarray:
    """Levels 0, 1, 2, 3 held for run symbols each."""
    return np.repeat(np.arange(4), run)


def prbs7_symbols(count: int, seed: int = 0x7F) -> np.ndarray:
    """PAM-4 symbols from consecutive bit pairs of PRBS-7, msb first."""
    return pam4_symbols(prbs7(2 * count, seed=seed))


def lane_program(prbs_words: int = 13) -> Program:
    """The pad clocks 1100 and 0110 with de-emphasis off, then the compared PRBS-7.

    The pad is read right from the first word at every corner (no symbol of the first 48
    misread in the CI run of the lane at tt, ss and ff), so no warm-up word comes first; the pad
    latency is still found over the whole program, whose PRBS makes it unique.
    """
    program = Program()
    program.add("p1100", pattern("1100", 1))
    program.add("p0110", pattern("0110", 1))
    program.add("prbs", prbs7_symbols(16 * prbs_words))
    program.deemphasis_from = program.sections["prbs"][0]
    return program


@dataclass
class Deck:
    """One of the lane decks run side by side: its own program and where its symbol 0 sits in the whole."""

    name: str
    program: Program
    offset: int


def split_program(program: Program, run_in_words: int = 1) -> list[Deck]:
    """The whole program as two decks of about equal length, each with its own start-up.

    Deck a sends everything up to the split in the PRBS; deck b sends run_in_words words from
    just before the split, with de-emphasis on, then the rest. The run-in carries the channel's
    memory and the de-emphasis history into b's first compared symbol, and the neighbours of
    deck b start at its offset in their streams, so every compared symbol sees what it would
    in one long run.
    """
    first, last = program.sections["prbs"]
    if first % 16 or last % 16 or last <= first:
        raise ValueError(f"the PRBS section {first}..{last} is not whole words")
    if list(program.sections)[-1] != "prbs":
        raise ValueError("the PRBS must be the last section to split the program")
    words, ahead = (last - first) // 16, first // 16
    half = (run_in_words + words - ahead + 1) // 2
    if not 1 <= run_in_words <= half < words:
        raise ValueError(f"{words} PRBS words after {ahead} others leave no split with a {run_in_words}-word run-in")
    split = first + 16 * half
    symbols = program.symbols()

    head = Program()
    for name, (start, stop) in program.sections.items():
        head.add(name, symbols[start:min(stop, split)])
    head.deemphasis_from = program.deemphasis_from

    run_in = split - 16 * run_in_words
    tail = Program()
    tail.add("run_in", symbols[run_in:split])
    tail.add("prbs", symbols[split:last])
    tail.deemphasis_from = 0
    return [Deck("a", head, 0), Deck("b", tail, run_in)]


# Word bus timing

# The logic's word bus carries 16 bits a half for each of the eight pins, pin p on bits 16p to
# 16p + 15. The lane bench's DQ is pin 0.
PINS = 8
ALL_WORD_PORTS = [f"word_{half}[{bit}]" for half in ("msb", "lsb") for bit in range(16 * PINS)]
WORD_PORTS = [f"word_msb[{bit}]" for bit in range(16)] + [f"word_lsb[{bit}]" for bit in range(16)]
TIMING_CORNERS = {"ss": "slow", "tt": "typical", "ff": "fast"}


def read_word_timing(path: str | Path, process: str) -> np.ndarray:
    """Latest clock-to-output delay (s) of each of the DQ pin's word ports at the process's timing
    corner, in the order of WORD_PORTS, from the flow's word timing file, which must give every
    port of the bus."""
    if process not in TIMING_CORNERS:
        raise ValueError(f"no timing corner for process {process!r}")
    corner = TIMING_CORNERS[process]
    body = _read_json(path, "word timing")
    if not isinstance(body, dict) or not isinstance(body.get("corners"), dict):
        raise ValueError(f"{path} has no corners")
    ports = body["corners"].get(corner)
    if not isinstance(ports, dict):
        raise ValueError(f"{path} has no {corner} corner")
    missing = [port for port in ALL_WORD_PORTS if port not in ports]
    unknown = sorted(set(ports) - set(ALL_WORD_PORTS))
    if missing or unknown:
        raise ValueError(f"{path}, {corner}: missing ports {missing}, unknown ports {unknown}")
    latest = {}
    for port in ALL_WORD_PORTS:
        entry = ports[port]
        if not isinstance(entry, dict) or set(entry) != {"min", "max"}:
            raise ValueError(f"{path}, {corner}, {port}: want min and max, got {entry!r}")
        low, high = entry["min"], entry["max"]
        for value in (low, high):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{path}, {corner}, {port}: {value!r} is not a delay in ps")
        if not 0 <= low <= high < WORD * 1e12:
            raise ValueError(f"{path}, {corner}, {port}: min {low} and max {high} ps out of order or range")
        latest[port] = high * 1e-12
    return np.array([latest[port] for port in WORD_PORTS])


def word_clock_edges(t, launch, load, vdd: float, start: float = WORD_CLOCKS_FROM) -> tuple[float, float]:
    """The first falling edge of the logic's clock (`launch`) after `start`, which launches
    word 0, and the rising edge of the serializers' own clock (`load`) after it, which loads it."""
    falls = crossings(t, launch, vdd / 2, "fall")
    falls = falls[falls > start]
    if falls.size < 2:
        raise ValueError(f"clk_word falls {falls.size} times after reset release, two are needed")
    periods = np.diff(falls)
    if np.any(np.abs(periods - WORD) > WORD_CLOCK_TOLERANCE):
        raise ValueError("clk_word's falling edges are not a word apart: "
                         + " ".join(f"{x * 1e12:.2f}" for x in periods) + " ps")
    rises = crossings(t, load, vdd / 2, "rise")
    rises = rises[(rises > falls[0]) & (rises < falls[1])]
    if rises.size != 1:
        raise ValueError(f"the serializers' clock rises {rises.size} times between clk_word's first two "
                         "falling edges")
    return float(falls[0]), float(rises[0])


def expected_setup_margin(edge: float, load: float, delays) -> tuple[float, str]:
    """Time from the latest word bit's mid-swing, its delay and half a ramp after clk_word's edge,
    to the serializers' load edge, with its port."""
    delays = np.asarray(delays, dtype=float)
    latest = int(np.argmax(delays))
    return float(load - edge - delays[latest] - _ramp() / 2), WORD_PORTS[latest]


@dataclass
class Timing:
    """Bench times of one run: clk_word's falling edge that launches word 0 and each word port's
    delay after it, in the order of WORD_PORTS."""

    reset_release: float
    first_launch: float
    stop: float
    deemphasis_write: float
    word_edge: float
    word_delays: np.ndarray


def lane_timing(program: Program, word_edge: float, word_delays) -> Timing:
    """Stop once the last symbol is decided; write de-emphasis as the last pad clock symbols leave."""
    delays = np.asarray(word_delays, dtype=float)
    if delays.shape != (len(WORD_PORTS),) or not np.all(np.isfinite(delays)) or np.any(delays < 0):
        raise ValueError(f"{len(WORD_PORTS)} word port delays are needed, got {word_delays!r}")
    if not WORD_CLOCKS_FROM < word_edge < WORD_CLOCKS_FROM + 2 * WORD:
        raise ValueError(f"clk_word edge {word_edge * 1e9:.4f} ns is not in the two words after reset release")
    symbols = 16 * len(program.words)
    stop = FIRST_LAUNCH + (symbols + LATENCY_ALLOWANCE) * UI + STOP_AFTER
    write = FIRST_LAUNCH + (program.deemphasis_from + LATENCY_ALLOWANCE - 6) * UI
    return Timing(RESET_RELEASE, FIRST_LAUNCH, stop, write, float(word_edge), delays)


def word_setup_margin(t, launch, load, nets, vdd: float, timing: Timing, words: int) -> tuple[float, str, int, float]:
    """Least time from a word bit's mid-swing at its serializer input to the rising edge of the
    serializers' clock (`load`) that takes it, with the port and word; `nets` holds each port's
    wave in the order of WORD_PORTS. The record's falling clk_word edges (`launch`) must be where
    the clock deck put them, and the last figure is how far the furthest one lies from there."""
    falls = crossings(t, launch, vdd / 2, "fall")
    falls = falls[falls > WORD_CLOCKS_FROM]
    expected = timing.word_edge + np.arange(words) * WORD
    if falls.size < words:
        raise ValueError(f"clk_word falls {falls.size} times after reset release, {words} are needed")
    stray = float(np.max(np.abs(falls[:words] - expected)))
    if stray > DECK_CLOCK_TOLERANCE:
        raise ValueError("clk_word's falling edges are not where the clock deck found them: "
                         + " ".join(f"{(x - e) * 1e12:+.2f}" for x, e in zip(falls[:words], expected)) + " ps")
    rises = crossings(t, load, vdd / 2, "rise")
    loads = []
    for n, edge in enumerate(expected):
        after = rises[(rises > edge) & (rises < edge + WORD)]
        if after.size != 1:
            raise ValueError(f"the serializers' clock rises {after.size} times after word {n}'s launching edge")
        loads.append(float(after[0]))
    if len(nets) != len(WORD_PORTS):
        raise ValueError(f"{len(WORD_PORTS)} word nets are needed, got {len(nets)}")
    worst = (math.inf, "", -1)
    for port, net in zip(WORD_PORTS, nets):
        arrivals = crossings(t, net, vdd / 2, "both")
        arrivals = arrivals[arrivals > timing.word_edge]
        for arrival in arrivals:
            word = int(math.floor((arrival - timing.word_edge) / WORD))
            if word >= words:
                raise ValueError(f"{port} moves at {arrival * 1e9:.4f} ns, after the last word's launch")
            margin = loads[word] - arrival
            if margin < worst[0]:
                worst = (float(margin), port, word)
    if worst[1] == "":
        raise ValueError("no word bit moved after the first launching edge")
    return worst + (stray,)


# Stimulus file of the lane deck


def _ramp() -> float:
    """A 12 ps 10-90 % edge as a linear ramp."""
    return EDGE / 0.8


# Bench clocks and neighbour symbols are B sources whose edges are tanh steps with the same
# 12 ps 10-90 % time. A PULSE or PWL corner is a breakpoint, after which ngspice cuts its step
# to a tenth; with four clocks and two neighbours that is a corner every 8 ps or so, and the
# lane deck took 15 % fewer Newton iterations without them (the whole lane deck cut at 3.6 ns, tt).
TANH_TAU = EDGE / (2 * math.atanh(0.8))


def _edge(at: float, variable: str = "time", tau: float = TANH_TAU) -> str:
    """0 before `at`, 1 after, a tanh step (12 ps 10-90 % unless tau says otherwise)."""
    return f"0.5*(1+tanh(({variable}-({at:.9g}))/{tau:.6g}))"


def smooth_clock(name: str, node: str, vdd: float, rise: float, duty: float, period: float = CYCLE,
                 edge: float = EDGE, low: float = 0.0) -> str:
    """A periodic bench clock as a B source: high from each rise (mid-edge) for duty * period,
    swinging vdd above `low`, with edges of `edge` 10-90 %.

    The phase p runs over [0, period); the pulse and its neighbours one period either side are
    summed, so a pulse that wraps the period end is whole.
    """
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} must lie between 0 and 1")
    if not 0 < edge < min(duty, 1 - duty) * period:
        raise ValueError(f"edge {edge} does not fit in a {duty} duty pulse of period {period}")
    tau = edge / (2 * math.atanh(0.8))
    first = rise % period
    last = first + duty * period
    phase = f"(time-{period:.9g}*floor(time/{period:.9g}))"
    terms = [f"{_edge(first + k * period, phase, tau)}-{_edge(last + k * period, phase, tau)}" for k in (-1, 0, 1)]
    offset = f"{low:.6g}+" if low else ""
    return f"B{name} {node} 0 V={offset}{vdd:.4g}*(" + "+".join(f"({term})" for term in terms) + ")"


def smooth_steps(name: str, node: str, steps: list[tuple[float, float]], initial: float,
                 per_source: int = 40) -> list[str]:
    """A level that starts at `initial` and moves by each (time, change) as a tanh step, as B
    sources in series of at most per_source steps each (the last one returns to ground)."""
    groups = [steps[k:k + per_source] for k in range(0, len(steps), per_source)] or [[]]
    lines, top = [], node
    for index, group in enumerate(groups):
        bottom = "0" if index == len(groups) - 1 else f"{node}_{index + 1}"
        parts = [f"{initial:.6g}"] if index == 0 else []
        parts += [f"{change:.6g}*{_edge(at)}" for at, change in group]
        lines.append(f"B{name}_{index} {top} {bottom} V=" + ("+".join(parts) if parts else "0"))
        top = bottom
    return lines


def _clock(name: str, vdd: float, rise: float, duty: float) -> str:
    return smooth_clock(name, f"{name}_src", vdd, rise, duty)


def clock_sources(vdd: float, name: str, node: str, start: float, duty: float) -> list[str]:
    """A bench clock as the lane deck drives it: source, 50 ohm and 10 fF of route."""
    return [smooth_clock(name, f"{node}_src", vdd, start, duty), f"R{name} {node}_src {node} 50",
            f"Cw_{node} {node} 0 {{10e-15*wscale}}"]


def _level(name: str, on: bool, vdd: float) -> str:
    if not on:
        return f"V{name} {name} 0 0"
    return f"V{name} {name} 0 PWL(0 0 {SUPPLY_RAMP:.3g} {vdd:.4g})"


def _bits(code: int, width: int) -> list[bool]:
    """Code bits, most significant first."""
    return [bool((code >> b) & 1) for b in range(width - 1, -1, -1)]


def bench_clocks(vdd: float, duty: float, skew: float, reset_release: float) -> list[str]:
    """The four bench clocks and the reset that every divider takes."""
    ramp = _ramp()
    lines = [f"* bench clocks, {duty * 100:.1f} % duty, Q {skew * 1e12:+.1f} ps off quadrature"]
    quadrature = CLOCK_START + CYCLE / 4 + skew
    lines += [_clock("clk_i", vdd, CLOCK_START, duty),
              _clock("clk_ib", vdd, CLOCK_START + duty * CYCLE, 1 - duty),
              _clock("clk_q", vdd, quadrature, duty),
              _clock("clk_qb", vdd, quadrature + duty * CYCLE, 1 - duty)]
    lines += ["", "* reset, released once for every divider"]
    lines.append("Vrst rst_src 0 " + pwl([(0, vdd), (reset_release - ramp / 2, vdd), (reset_release + ramp / 2, 0)]))
    return lines


def transmit_registers(vdd: float, codes: Codes) -> list[str]:
    """The DQ's delay codes and trim."""
    lines = []
    for phase, code in enumerate(codes.dq):
        for bit, on in zip(range(5, -1, -1), _bits(code, 6)):
            lines.append(_level(f"dqc{phase}_{bit}", on, vdd))
    for bit, on in zip((2, 1, 0), _bits(codes.trim, 3)):
        lines.append(_level(f"trim{bit}", on, vdd))
    return lines


def clock_lane_registers(vdd: float, codes: Codes, clock_pattern: str) -> list[str]:
    lines = []
    for phase, code in enumerate(codes.ck):
        for bit, on in zip(range(5, -1, -1), _bits(code, 6)):
            lines.append(_level(f"ckc{phase}_{bit}", on, vdd))
    for slot, value in enumerate(clock_pattern):
        lines.append(_level(f"ckp{slot}", value == "1", vdd))
    return lines


def receive_registers(vdd: float, codes: Codes) -> list[str]:
    lines = []
    for bit, on in zip(range(6, -1, -1), _bits(codes.strobe, 7)):
        lines.append(_level(f"strobe{bit}", on, vdd))
    for bit, on in zip(range(5, -1, -1), _bits(codes.duty_trim, 6)):
        lines.append(_level(f"dtrim{bit}", on, vdd))
    low, middle, high = codes.thresholds
    for name, code in (("th", high), ("tm", middle), ("tl", low)):
        for bit, on in zip(range(5, -1, -1), _bits(code, 6)):
            lines.append(_level(f"{name}{bit}", on, vdd))
    lines.append(_level("term_en", True, vdd))
    for slicer, code in zip(SLICERS, codes.slicer_trim):
        for bit, on in zip(range(6, -1, -1), _bits(code, 7)):
            lines.append(_level(f"st{slicer}{bit}", on, vdd))
    for threshold in "lmh":
        lines.append(_level(f"cal_{threshold}", False, vdd))
    return lines


def _check_bench(codes: Codes, duty: float, skew: float, clock_pattern: str) -> None:
    codes.check()
    if not 0.25 <= duty <= 0.75 or not abs(skew) <= 25e-12:
        raise ValueError(f"bench clock duty {duty} or skew {skew * 1e12:.1f} ps out of range")
    if len(clock_pattern) != 4 or set(clock_pattern) - {"0", "1"}:
        raise ValueError(f"clock pattern must be four of 0 and 1, got {clock_pattern!r}")


def stimulus(vdd: float, codes: Codes, program: Program, timing: Timing, duty: float, skew: float,
             clock_pattern: str = CLOCK_PATTERN, max_step: float = 2e-12, offset: int = 0, name: str = "lane") -> str:
    """A lane deck's stimulus file: bench sources, register levels, initial conditions and `.tran`.

    `offset` is the deck's first symbol in the whole program; the neighbours start that far
    into their streams.
    """
    _check_bench(codes, duty, skew, clock_pattern)
    if not timing.reset_release < timing.first_launch < timing.deemphasis_write < timing.stop:
        raise ValueError(f"bench times out of order: {timing}")
    if not timing.reset_release < timing.word_edge < timing.stop:
        raise ValueError(f"clk_word edge {timing.word_edge} outside the run")
    if isinstance(offset, bool) or not isinstance(offset, int) or offset < 0:
        raise ValueError(f"offset must be a whole number of symbols, got {offset!r}")
    ramp = _ramp()
    total = 16 * len(program.words)
    lines = [f"* {name} stimulus, written by benches/lane.py",
             f"* symbols {offset} to {offset + total - 1} of the lane program", ""]

    lines += bench_clocks(vdd, duty, skew, timing.reset_release)

    lines += ["", f"* DQ words, each bit its port's delay after clk_word's falling edge at "
              f"{timing.word_edge * 1e12:.2f} ps"]
    lines += word_sources(program, timing.word_edge, timing.word_delays, vdd)

    lines += ["", f"* de-emphasis code {codes.deemphasis}, on from symbol {program.deemphasis_from} at the pad"]
    write = timing.deemphasis_write
    for bit in range(3):
        level = vdd if (codes.deemphasis >> bit) & 1 else 0.0
        lines.append(f"Vde{bit} de{bit}_src 0 " + pwl([(0, 0.0), (write, 0.0), (write + ramp, level)]))

    lines += ["", f"* neighbours, {codes.aggressor_offset * 1e12:.1f} ps after the victim's symbol grid"]
    for side, seed in (("a", 0x35), ("b", 0x4A)):
        symbols = prbs7_symbols(offset + total + 64, seed=seed)[offset:]
        start = timing.first_launch + codes.aggressor_offset
        lines += pam4_source(f"agg_{side}", f"agg_{side}_src", symbols, start, vdd)

    lines += ["", "* registers"] + transmit_registers(vdd, codes) + clock_lane_registers(vdd, codes, clock_pattern)
    lines += receive_registers(vdd, codes)

    # The strobe filters take 2 ns and the ladder's 4 pF decoupling microseconds to settle from
    # zero, and the receive clock path has no DC solution that ngspice finds, so the run starts
    # from zero (uic) with these nodes at their code voltages
    lines += ["", "* initial conditions"]
    lines += strobe_initial("xrx.xstrobe", codes.strobe, vdd)
    lines += ladder_initial("xrx", codes.thresholds, vdd)

    lines += ["", f".tran 1p {timing.stop:.6g} 0 {max_step:.3g} uic"]
    return "\n".join(lines) + "\n"


def clock_stimulus(vdd: float, codes: Codes, duty: float, skew: float, stop: float,
                   clock_pattern: str = CLOCK_PATTERN, max_step: float = 2e-12) -> str:
    """The clock deck's stimulus file: the lane decks' bench clocks, reset and transmit registers,
    with the word bus and de-emphasis held low."""
    _check_bench(codes, duty, skew, clock_pattern)
    if not RESET_RELEASE < stop:
        raise ValueError(f"the clock deck must run past the reset release, not stop at {stop}")
    lines = ["* lane clock deck stimulus, written by benches/lane.py", ""]
    lines += bench_clocks(vdd, duty, skew, RESET_RELEASE)
    lines += ["", "* word bus and de-emphasis held low"]
    lines += [f"V{prefix}{bit} {prefix}{bit}_src 0 0" for prefix in ("wm", "wl") for bit in range(16)]
    lines += [f"Vde{bit} de{bit}_src 0 0" for bit in range(3)]
    lines += ["", "* registers"] + transmit_registers(vdd, codes) + clock_lane_registers(vdd, codes, clock_pattern)
    lines += ["", f".tran 1p {stop:.6g} 0 {max_step:.3g} uic"]
    return "\n".join(lines) + "\n"


def strobe_initial(instance: str, code: int, vdd: float) -> list[str]:
    """Initial conditions of the strobe line's filtered controls: seven thermometer segments from
    the upper three bits, then the four fine bits, each with its complement."""
    if not _is_code(code, 127):
        raise ValueError(f"strobe code must be in 0..127, got {code}")
    controls = [(f"seg{j}", code >= 16 * j) for j in range(1, 8)]
    controls += [(f"bit{b}", bool((code >> b) & 1)) for b in (3, 2, 1, 0)]
    return [f".ic v({instance}.g_{name})={vdd if on else 0.0:.4g} v({instance}.gb_{name})={0.0 if on else vdd:.4g}"
            for name, on in controls]


def ladder_initial(instance: str, thresholds: tuple[int, int, int], vdd: float) -> list[str]:
    """Initial conditions of the ladder outputs at tap n = VDD (1/2 + n/128)."""
    low, middle, high = thresholds
    return [f".ic v({instance}.vref{name})={vdd * (0.5 + code / 128):.5g}"
            for name, code in (("l", low), ("m", middle), ("h", high))]


def word_pwl(bits: list[int], first_launch: float, vdd: float) -> str:
    """One bit of the word bus: word n is driven from first_launch + n words, held until the next launch."""
    if not bits:
        raise ValueError("no words")
    ramp = _ramp()
    points = [(0.0, vdd * bits[0])]
    for n, bit in enumerate(bits):
        edge = first_launch + n * WORD
        if n > 0 and bit != bits[n - 1]:
            points.append((edge, vdd * bits[n - 1]))
            points.append((edge + ramp, vdd * bit))
    points.append((first_launch + len(bits) * WORD, vdd * bits[-1]))
    return pwl(points)


def word_sources(program: Program, edge: float, delays, vdd: float) -> list[str]:
    """The word bus, one source a port, each bit launched its own delay after the clk_word edge."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(WORD_PORTS),):
        raise ValueError(f"{len(WORD_PORTS)} word port delays are needed, got {delays.shape}")
    lines = []
    for which, prefix in ((0, "wm"), (1, "wl")):
        for bit in range(16):
            bits = [(word[which] >> bit) & 1 for word in program.words]
            delay = delays[16 * which + bit]
            lines.append(f"V{prefix}{bit} {prefix}{bit}_src 0 {word_pwl(bits, edge + delay, vdd)}")
    return lines


def pam4_source(name: str, node: str, symbols: np.ndarray, start: float, vdd: float) -> list[str]:
    """Open-circuit levels 0, VDD/3, 2 VDD/3, VDD behind 40 ohm into 40 ohm to VDD give the
    transmitter's levels; each change is a tanh step centred on its symbol boundary."""
    levels = vdd * np.asarray(symbols) / 3.0
    steps = [(start + k * UI, float(levels[k] - levels[k - 1]))
             for k in range(1, len(levels)) if levels[k] != levels[k - 1]]
    return smooth_steps(name, node, steps, float(levels[0]))


# Transmit pad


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
# least clock lane window, four words of 200 ps periods
CLOCK_PERIODS = 16


def dq_boundaries(t, v, vdd, program, grid):
    level = 0.75 * vdd
    a = correction.edge_classes(t, v, level, *section_window(program, grid, "p1100"), CYCLE, DQ_EDGES_1100)
    b = correction.edge_classes(t, v, level, *section_window(program, grid, "p0110"), CYCLE, DQ_EDGES_0110)
    return a["R0"], b["R1"], a["F2"], b["F3"]


def ck_boundaries(t, v, vdd, window):
    e = correction.edge_classes(t, v, 0.75 * vdd, window[0], window[1], CYCLE, CK_EDGES)
    return e["R0"], e["F1"], e["R2"], e["F3"]


# Receiver


def sampling_spacing(t, clocks, vdd, start, stop):
    """Time from each sampling clock's rising edge to the next phase's, in phase order, modulo a cycle."""
    if clocks is None or len(clocks) != 4:
        raise ValueError("four sampling clocks are needed")
    phases = []
    for p, clock in enumerate(clocks):
        edges = crossings(t, clock, vdd / 2, "rise")
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size < 2:
            raise ValueError(f"sampling clock {p} has {edges.size} rising edges in the window")
        phases.append(measure.circular_mean(edges, start, CYCLE, f"sampling clock {p}"))
    spacing = np.array([(phases[(p + 1) % 4] - phases[p]) % CYCLE for p in range(4)])

    # Phases out of order wrap at least once more around the cycle
    if abs(spacing.sum() - CYCLE) > 1e-15:
        raise ValueError("the sampling clocks are not in phase order")
    return spacing


def decisions(t, waves, vdd, notes):
    """Slicer decisions of all four phases in time order, with their times and phases."""
    times, symbols, phases = [], [], []
    for p in range(4):
        edges, decided, bubbles = measure.decide(
            t, waves[f"sck{p}"], [waves[f"q{p}l"], waves[f"q{p}m"], waves[f"q{p}h"]], vdd, READ_DELAY,
            max_bubbles=10**6)
        if bubbles:
            notes.append(f"phase {p}: {bubbles} decisions not thermometer-coded")
        times.append(edges)
        symbols.append(decided)
        phases.append(np.full(edges.size, p))
    times, symbols, phases = (np.concatenate(x) for x in (times, symbols, phases))
    order = np.argsort(times)
    return times[order], symbols[order], phases[order]


SUPPLIES = ["vdd_tx", "vdd_txck", "vdd_rx", "vdd_rxck", "vdd_tq", "vdd_tc"]


THRESHOLD_WAVES = ("vrefl", "vrefm", "vrefh")


def decision_eyes(t, pad, clock, phases, labels, apertures, thresholds):
    """Eye heights and margins about the thresholds, [phase][eye], each eye read at its slicers'
    clock crossings plus that eye's aperture."""
    apertures = np.asarray(apertures, dtype=float)
    if apertures.shape != (3,) or not np.all(np.isfinite(apertures)):
        raise ValueError(f"three apertures are needed, got {apertures}")
    heights, margins = np.zeros((4, 3)), np.zeros((4, 3))
    for p in range(4):
        mask = phases == p
        if not np.any(mask):
            raise ValueError(f"phase {p} made no decision")
        for e in range(3):
            values = sample(t, pad, clock[mask] + apertures[e])
            heights[p, e] = measure.eye_height(values, labels[mask])[e]
            margins[p, e] = measure.threshold_margins(values, labels[mask], thresholds)[e]
    return heights, margins


def measure_deck(t, w, vdd, program, grid, apertures, notes):
    """What one deck's record gives towards the lane figures, as a dict of parts.

    A part that cannot be measured is left out and noted with its reason. The pad clock part
    needs the program's 1100 and 0110 sections, and a deck without them has none.
    """
    part = {}
    window = section_window(program, grid, "prbs")
    first, last = program.sections["prbs"]
    sent = program.symbols()[first:last]

    def attempt(name, step):
        try:
            step()
        except (ValueError, IndexError) as error:
            notes.append(f"{name} not measured: {error}")

    # Pad clocks
    def pad_clocks():
        r0, r1, f2, f3 = dq_boundaries(t, w["txpad"], vdd, program, grid)
        part["skew"], part["duty_i"], part["duty_q"] = measure.skew_duty(r0, f2, r1, f3, CYCLE)
        notes.append(f"pad duty I {part['duty_i'] * 100:.2f} %, Q {part['duty_q'] * 100:.2f} %")

    # Clock lane over the PRBS
    def clock_lane():
        halves = measure.clock_half_periods(t, w["txckpad"], 0.75 * vdd, *window, CYCLE, CLOCK_PERIODS)
        part["clock_half_periods"] = halves
        errors = correction.boundary_errors(list(ck_boundaries(t, w["txckpad"], vdd, window)), UI)
        notes.append("clock lane half periods from R0 (ps): " + " ".join(f"{h * 1e12:.2f}" for h in halves)
                     + f", worst {measure.half_period_error_pct(halves, CYCLE):.2f} % of 100 ps; "
                     + "boundaries against R0 (ps): " + " ".join(f"{e * 1e12:+.2f}" for e in errors))

    # Receive clock phases
    def spacing():
        gaps = sampling_spacing(t, [w[f"sck{p}"] for p in range(4)], vdd, *window)
        part["spacing"] = gaps
        notes.append("sampling clocks 0-1, 1-2, 2-3, 3-0 (ps): " + " ".join(f"{g * 1e12:.1f}" for g in gaps))

    # Decisions, bit errors and the samples at the decision instants
    def eye():
        times, symbols, phases = decisions(t, w, vdd, notes)

        # Expected decision of the first PRBS symbol, then the latency search within 8 UI
        delay = correction.channel_delay(t, w["txpad"], w["rxpad"], window[0], window[1], 400e-12)
        expected = int(np.searchsorted(times, pad_time(grid, first) + delay))
        begin = max(expected - 4, 0)
        errors, compared, latency = measure.bit_errors(sent, symbols[begin:], 8)
        index = begin + latency + np.arange(compared // 2)
        notes.append(f"channel {delay * 1e12:.1f} ps, decision latency {begin + latency} decisions, "
                     f"{errors} bit errors in {compared}")

        # Each eye at its slicers' decision instants, about the ladder's taps in use
        inside = (t >= window[0]) & (t <= window[1])
        thresholds = np.array([float(np.mean(w[name][inside])) for name in THRESHOLD_WAVES])
        clock, labels, phase = times[index], sent[:compared // 2], phases[index]
        heights, margins = decision_eyes(t, w["rxpad"], clock, phase, labels, apertures, thresholds)
        notes.append("thresholds (mV) " + " ".join(f"{x * 1e3:.1f}" for x in thresholds) + ", apertures (ps) "
                     + " ".join(f"{a * 1e12:.2f}" for a in apertures))
        notes.append("eye heights by phase at the decision instants (mV): "
                     + "; ".join(" ".join(f"{h * 1e3:.1f}" for h in row) for row in heights))
        notes.append("eye margins about the thresholds by phase (mV): "
                     + "; ".join(" ".join(f"{m * 1e3:.1f}" for m in row) for row in margins))
        values = sample(t, w["rxpad"], clock + apertures[1])
        notes.append(f"thresholds at the eye centres would be {correction.threshold_codes(values, labels, vdd)}")
        wrong = [int(np.count_nonzero(symbols[index][phase == p] != labels[phase == p])) for p in range(4)]
        notes.append("symbols decided wrong by phase: " + " ".join(str(n) for n in wrong))

        phase0 = correction.circular_phase(clock, UI)
        starts = clock[0] - ((clock[0] - phase0) % UI) - UI / 2 + UI * np.arange(index.size)
        origin = pad_time(grid, 0)
        part.update(
            bit_errors=errors, bits_compared=compared, compared=(first, first + compared // 2),
            samples=[[sample(t, w["rxpad"], clock[phase == p] + a) for a in apertures] for p in range(4)],
            labels=[labels[phase == p] for p in range(4)], margins=margins, thresholds=thresholds,
            fold=(t, w["rxpad"], starts, labels, thresholds),
            decisions=clock[:, None] + np.asarray(apertures)[None, :],
            instants=np.array([measure.circular_mean(clock[phase == p], origin, CYCLE, f"phase {p}")
                               for p in range(4)]))

    # Supply energy over the PRBS at the pad
    def energy():
        t0, t1 = pad_time(grid, first), pad_time(grid, last)
        bits = 2 * (last - first)
        part["energy"] = {c: measure.energy_per_bit(t, w[f"i({c})"], vdd, t0, t1, bits) * bits for c in SUPPLIES}
        part["energy_bits"] = bits
        notes.append("energy by supply (pJ/b): "
                     + " ".join(f"{c} {e / bits * 1e12:.3f}" for c, e in part["energy"].items()))

    if "p1100" in program.sections and "p0110" in program.sections:
        attempt("pad clock figures", pad_clocks)
    attempt("clock lane duty", clock_lane)
    attempt("sampling clock spacing", spacing)
    attempt("decisions and eye", eye)
    attempt("energy", energy)
    return part


def combine_decks(parts, apertures, resolution):
    """Lane figures from the parts of every deck, notes, and the eye's per-deck symbol starts and
    decision instants with the sampling instant of each phase.

    Errors, bits and energy add up over the decks, and the eyes pool every deck's samples. A
    figure that some deck could not give is left out and noted.
    """
    figures, notes, eye_grid = {}, [], {}
    if not parts:
        raise ValueError("no deck to combine")

    def attempt(name, keys, step):
        lacking = [k for k, part in enumerate(parts) if any(key not in part for key in keys)]
        if lacking:
            notes.append(f"{name} not measured: deck {', '.join(str(k) for k in lacking)} gave none")
            return
        try:
            step()
        except (ValueError, IndexError) as error:
            notes.append(f"{name} not measured: {error}")

    # Skew and duty, from the deck with the pad clocks
    def pad_clocks():
        clocked = [part for part in parts if "skew" in part]
        if len(clocked) != 1:
            raise ValueError(f"{len(clocked)} decks measured the pad clocks, one must")
        pads = clocked[0]
        figures["skew_ps"] = pads["skew"] * 1e12
        clock = max(measure.half_period_error_pct(part["clock_half_periods"], CYCLE) for part in parts)
        figures["duty_error_pct"] = max(100 * abs(pads["duty_i"] - 0.5), 100 * abs(pads["duty_q"] - 0.5), clock)

    def spacing():
        figures["sampling_spacing_ps"] = [float(g * 1e12) for g in np.mean([part["spacing"] for part in parts],
                                                                            axis=0)]

    def eye():
        figures["bit_errors"] = sum(part["bit_errors"] for part in parts)
        figures["bits_compared"] = sum(part["bits_compared"] for part in parts)

        # Each eye pools the decks' samples; each deck's margins are about its own thresholds
        heights = np.zeros((4, 3))
        for p in range(4):
            labels = np.concatenate([part["labels"][p] for part in parts])
            for e in range(3):
                values = np.concatenate([part["samples"][p][e] for part in parts])
                heights[p, e] = measure.eye_height(values, labels)[e]
        margins = np.min([part["margins"] for part in parts], axis=0)
        if len(parts) > 1:
            notes.append("eye heights by phase over every deck (mV): "
                         + "; ".join(" ".join(f"{h * 1e3:.1f}" for h in row) for row in heights))
            notes.append("eye margins by phase over every deck (mV): "
                         + "; ".join(" ".join(f"{m * 1e3:.1f}" for m in row) for row in margins))
        worst, phase, which = measure.worst_eye_height(list(heights))
        figures["eye_height_mv"] = worst * 1e3
        notes.append(f"worst eye: phase {phase}, eye {which}")
        errors = figures["bit_errors"]
        if errors and margins.min() > resolution:
            notes.append(f"{errors} bits wrong although every eye is open by {margins.min() * 1e3:.1f} mV about "
                         f"its threshold at the decision instants, more than the slicer's resolution "
                         f"{resolution * 1e3:.1f} mV")

        width, centre = measure.overlaid_eye_width([part["fold"] for part in parts], UI, 0.25e-12)
        figures["eye_width_ui"] = width
        eye_grid["decks"] = [(part["fold"][2], part["decisions"]) for part in parts]
        eye_grid["instants"] = np.array([measure.circular_mean(np.array([part["instants"][p] for part in parts]),
                                                               0.0, CYCLE, f"phase {p}") for p in range(4)])
        starts, clock = parts[0]["fold"][2], parts[0]["decisions"][:, 0]
        notes.append(f"eye centre {centre * 1e12:.1f} ps after the symbol start, decisions at "
                     + " ".join(f"{((clock[0] + a - starts[0]) % UI) * 1e12:.1f}" for a in apertures) + " ps")

    def energy():
        bits = sum(part["energy_bits"] for part in parts)
        total = {c: sum(part["energy"][c] for part in parts) / bits for c in SUPPLIES}
        figures["energy_pj_per_bit"] = 1e12 * (total["vdd_tx"] + total["vdd_rx"] + total["vdd_tq"] + (
            total["vdd_txck"] + total["vdd_rxck"] + total["vdd_tc"]) / 8)
        if len(parts) > 1:
            notes.append("energy by supply over every deck (pJ/b): "
                         + " ".join(f"{c} {e * 1e12:.3f}" for c, e in total.items()))

    attempt("pad clock figures", ["clock_half_periods"], pad_clocks)
    attempt("sampling clock spacing", ["spacing"], spacing)
    attempt("decisions and eye", ["samples"], eye)
    attempt("energy", ["energy"], energy)
    return figures, notes, eye_grid


def measure_lane(t, w, vdd, program, grid, apertures, resolution):
    """Every lane figure that one record can give, notes, and the eye's symbol starts and decision instants.

    `apertures` (s) and `resolution` (V) are the slicers' from the corner's block run. A figure
    that cannot be measured is left out and noted with its reason.
    """
    notes = []
    part = measure_deck(t, w, vdd, program, grid, apertures, notes)
    figures, more, eye_grid = combine_decks([part], apertures, resolution)
    if "decks" in eye_grid:
        eye_grid["starts"], eye_grid["decisions"] = eye_grid.pop("decks")[0]
    return figures, notes + more, eye_grid
