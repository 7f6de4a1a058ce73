"""APB master, detector plant, receive stream and code watch around akapam_logic."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.types import LogicArray

from akapam.plant import PIN_NAMES, DutySensor, Plant

CLK_PS = 1600
WORD_PS = 800
CLOCK_PIN = 8
SETTLE_CYCLES = 32

CTRL = 0x000
STATUS = 0x004
PIN_ERRORS = 0x008
TRIM = 0x00C
DEEMPHASIS = 0x010
STROBE = 0x014
THRESHOLDS = 0x018
ERROR_COUNT = 0x01C
BITS_CHECKED = 0x020
TIMEOUT = 0x024
CYCLES = 0x028
DUTY_TRIM = 0x030
PATTERN_BASE = 0x040
CODE_BASE = 0x100
SLICER_TRIM_BASE = 0x200

START = 1 << 0
PRBS = 1 << 1
CHECKER = 1 << 2
REALIGN = 1 << 3
DUTY_START = 1 << 6

# DUTY_TRIM
DUTY_BUSY = 1 << 8

CALIBRATE_SLICERS = 1 << 5
SLICER_COUNT = 12
SLICER_BITS = 7

# STATUS
LOCKED = 1 << 2
TRIM_FAILED = 1 << 3
TRIM_OUTSIDE = 1 << 4
DUTY_AT_LIMIT = 1 << 6
SLICERS_DONE = 1 << 5

# PATTERN modes
FIXED_SYMBOL, PRBS_MODE, PAD_CLOCK_1100, PAD_CLOCK_0110, CLOCK_1010, STAIRCASE = range(6)

# a correction must end within the specification's 400 us
CORRECTION_CAP_CYCLES = 250_000


def bits(value, offset: int, width: int) -> int:
    return (int(value) >> offset) & ((1 << width) - 1)


def word_pattern(msb: int, lsb: int) -> list[int] | None:
    """The four symbols of a 16-symbol half word that repeats every 4 UI, else None."""
    if msb >> 16 or lsb >> 16 or msb < 0 or lsb < 0:
        raise ValueError(f"half words are 16 bits, got {msb:#x} and {lsb:#x}")
    if msb != (msb & 0xF) * 0x1111 or lsb != (lsb & 0xF) * 0x1111:
        return None
    return [2 * bits(msb, b, 1) + bits(lsb, b, 1) for b in range(4)]


def pin_bits(mask: int) -> list[str]:
    return [PIN_NAMES[p] for p in range(9) if mask >> p & 1]


class Apb:
    """APB3 master, driven on the falling clk edge."""

    def __init__(self, dut, wait_limit: int = 16):
        self.dut = dut
        self.wait_limit = wait_limit

    async def _transfer(self, address: int, write: bool, data: int = 0) -> int:
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        for _ in range(self.wait_limit):
            await FallingEdge(dut.clk)
            if dut.pready.value == 1:
                break
        else:
            raise RuntimeError(f"APB access to {address:#05x} got no pready in {self.wait_limit} cycles")
        if dut.pslverr.value == 1:
            raise RuntimeError(f"APB access to {address:#05x} answered pslverr")
        value = int(dut.prdata.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value

    async def write(self, address: int, data: int):
        await self._transfer(address, True, data)

    async def read(self, address: int) -> int:
        return await self._transfer(address, False)


class Detector:
    """Answers every rising compare_strobe from the plant: the selected pin's average against the DAC.

    Faults stand for a broken detector: stuck comparators, a noisy one, a bus held at one voltage,
    pad switches wired to the wrong pin (`miswired` maps a selected pin to the pin it reads), and
    one conversion (counted from 0, ten strobes each) whose comparator reads 0 throughout.
    """

    def __init__(self, dut, plant: Plant, seed: int = 1, stuck: int | None = None, noise_mv: float | None = None,
                 held_v: float | None = None, miswired: dict | None = None, bad_conversion: int | None = None):
        self.dut = dut
        self.plant = plant
        self.comparator = plant.comparator(seed, noise_mv)
        self.stuck = stuck
        self.held_v = held_v
        self.miswired = miswired or {}
        self.bad_conversion = bad_conversion
        self.strobes = 0
        self.bad_selects = 0
        self.deemphasis_on = 0
        self.unknown_inputs = 0
        self.signature = None
        self.changed_ps = 0.0
        self.shortest_settle_ps = None
        self.averages = {}

    async def run(self):
        dut = self.dut
        cocotb.start_soon(self._watch(dut.detector_inputs))
        while True:
            await RisingEdge(dut.compare_strobe)
            self.strobes += 1
            settle = get_sim_time("ps") - self.changed_ps
            if self.shortest_settle_ps is None or settle < self.shortest_settle_ps:
                self.shortest_settle_ps = settle
            dut.compare_result.value = self.answer()

    async def _watch(self, signal):
        while True:
            await ValueChange(signal)
            signature = self._inputs()
            if signature != self.signature:
                self.signature = signature
                self.changed_ps = get_sim_time("ps")

    def _inputs(self):
        """What the selected pin's pad average depends on, for the settling check."""
        dut = self.dut
        select = dut.detector_select.value
        if not select.is_resolvable:
            return None
        select = int(select)
        if select == 0 or select & (select - 1):
            return select
        pin = select.bit_length() - 1
        codes = bits(dut.delay_code.value, pin * 24, 24)
        if pin == CLOCK_PIN:
            return select, codes, str(dut.delay_trim.value), str(dut.ck_pattern.value)
        pattern = self.pattern(pin)
        return select, codes, str(dut.delay_trim.value), bits(dut.deemphasis.value, pin * 3, 3), \
            tuple(pattern) if pattern else "prbs"

    @property
    def shortest_settle_cycles(self) -> float | None:
        return None if self.shortest_settle_ps is None else self.shortest_settle_ps / CLK_PS

    def selected_pin(self) -> int | None:
        select = self.dut.detector_select.value
        if not select.is_resolvable:
            self.unknown_inputs += 1
            return None
        select = int(select)
        if select == 0 or select & (select - 1):
            self.bad_selects += 1
            return None
        return select.bit_length() - 1

    def pattern(self, pin: int) -> list[int] | None:
        """The 4-UI pattern the pin sends, or None when its word does not repeat every 4 UI (PRBS)."""
        dut = self.dut
        if pin == CLOCK_PIN:
            slots = int(dut.ck_pattern.value)
            return [3 * bits(slots, slot, 1) for slot in range(4)]
        return word_pattern(bits(dut.word_msb.value, pin * 16, 16), bits(dut.word_lsb.value, pin * 16, 16))

    def average(self) -> float:
        dut = self.dut
        if self.held_v is not None:
            return self.held_v
        pin = self.selected_pin()
        if pin is None:
            return self.plant.vdd / 2
        pin = self.miswired.get(pin, pin)
        packed = bits(dut.delay_code.value, pin * 24, 24)
        trim = int(dut.delay_trim.value)
        deemphasis = 0
        if pin < CLOCK_PIN:
            deemphasis = bits(dut.deemphasis.value, pin * 3, 3)
            if deemphasis:
                self.deemphasis_on += 1
        pattern = self.pattern(pin)
        if pattern is None:
            return self.plant.prbs_average(pin)

        # a conversion strobes ten times at one setting
        key = (pin, packed, trim, deemphasis, tuple(pattern))
        if key not in self.averages:
            codes = [bits(packed, k * 6, 6) for k in range(4)]
            self.averages[key] = self.plant.average(pin, pattern, codes, trim, deemphasis)
        return self.averages[key]

    def answer(self) -> int:
        if self.stuck is not None:
            return self.stuck
        if self.bad_conversion is not None and (self.strobes - 1) // 10 == self.bad_conversion:
            return 0
        code = self.dut.dac_code.value
        if not code.is_resolvable:
            self.unknown_inputs += 1
            return 0
        return self.comparator.decide(self.average(), int(code))


class DutyResponder:
    """Answers every rising duty_compare_strobe from the plant's receive clock at the logic's duty
    trim, strobe and clock-lane codes, and notes how long each compare followed the last change."""

    def __init__(self, dut, plant: Plant, seed: int = 1, offset_mv: float | None = None):
        self.dut = dut
        self.plant = plant
        self.sensor = DutySensor(plant.receive_clock(), seed, offset_mv)
        self.strobes = 0
        self.swapped_strobes = 0
        self.unknown_inputs = 0
        self.changed_ps = 0.0
        self.shortest_settle_ps = None

    async def run(self):
        dut = self.dut
        cocotb.start_soon(self._watch())
        while True:
            await RisingEdge(dut.duty_compare_strobe)
            self.strobes += 1
            settle = get_sim_time("ps") - self.changed_ps
            if self.shortest_settle_ps is None or settle < self.shortest_settle_ps:
                self.shortest_settle_ps = settle
            dut.duty_compare_result.value = self.answer()

    async def _watch(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.duty_code), ValueChange(dut.duty_swap), ValueChange(dut.strobe_code))
            self.changed_ps = get_sim_time("ps")

    def answer(self) -> int:
        dut = self.dut
        values = (dut.duty_code.value, dut.strobe_code.value, dut.duty_swap.value, dut.delay_code.value,
                  dut.delay_trim.value)
        if not all(value.is_resolvable for value in values):
            self.unknown_inputs += 1
            return 0
        swap = bool(int(dut.duty_swap.value))
        self.swapped_strobes += int(swap)
        codes = [bits(dut.delay_code.value, (CLOCK_PIN * 4 + k) * 6, 6) for k in range(4)]
        high = self.plant.clock_pad_high_ps(codes, int(dut.delay_trim.value))
        return self.sensor.decide(int(dut.duty_code.value), int(dut.strobe_code.value), high, swap)

    def best_code(self) -> int:
        dut = self.dut
        codes = [bits(dut.delay_code.value, (CLOCK_PIN * 4 + k) * 6, 6) for k in range(4)]
        high = self.plant.clock_pad_high_ps(codes, int(dut.delay_trim.value))
        return self.plant.receive_clock().best_code(int(dut.strobe_code.value), high)


async def duty_search(dut, apb: Apb, cap_cycles: int = 4096) -> dict:
    """Start the duty search, wait for it to end within cap_cycles, and read back its outcome."""
    control = await apb.read(CTRL)
    await apb.write(CTRL, (control & ~START) | DUTY_START)
    began = False
    for _ in range(cap_cycles):
        await RisingEdge(dut.clk)
        busy = bool(await apb.read(DUTY_TRIM) & DUTY_BUSY)
        began = began or busy
        if began and not busy:
            break
    register = await apb.read(DUTY_TRIM)
    status = await apb.read(STATUS)
    return {"began": began, "finished": not register & DUTY_BUSY, "code": register & 0x3F,
            "port_code": int(dut.duty_code.value), "at_limit": bool(status & DUTY_AT_LIMIT)}


class SlicerPlant:
    """Answers the twelve slicers' decisions while the calibration switch of their threshold is on.

    Slicer s sits on threshold s mod 3. Off calibration a slicer sees data, here a steady 0. It
    also counts the cycles in which the calibration breaks its own rules: a switch on while the
    termination is on, or two thresholds joined to the pad at once.
    """

    def __init__(self, dut, plant: Plant, seed: int = 1):
        self.dut = dut
        self.slicers = plant.slicers(seed)
        self.decisions = 0
        self.termination_on = 0
        self.joined = 0
        self.unknown_inputs = 0

    async def run(self):
        dut = self.dut
        while True:
            # Python stays out of the cycles in which no switch is on, such as a whole correction
            if dut.slicer_calibrate.value.is_resolvable and not int(dut.slicer_calibrate.value):
                dut.slicer_decision.value = 0
                await ValueChange(dut.slicer_calibrate)
            await FallingEdge(dut.clk)
            calibrate, trims, termination = dut.slicer_calibrate.value, dut.slicer_trim.value, dut.termination_enable.value
            if not (calibrate.is_resolvable and trims.is_resolvable and termination.is_resolvable):
                self.unknown_inputs += 1
                dut.slicer_decision.value = 0
                continue
            calibrate, trims = int(calibrate), int(trims)
            if calibrate and int(termination):
                self.termination_on += 1
            if calibrate & (calibrate - 1):
                self.joined += 1
            word = 0
            for slicer in range(SLICER_COUNT):
                if calibrate >> (slicer % 3) & 1:
                    code = bits(trims, slicer * SLICER_BITS, SLICER_BITS)
                    word |= self.slicers.decide(slicer, code) << slicer
                    self.decisions += 1
            dut.slicer_decision.value = word


async def calibrate_slicers(dut, apb: Apb, cap_cycles: int = 20_000) -> dict:
    """Start the receiver calibration, wait for it within cap_cycles, and read back its outcome."""
    await apb.write(CTRL, CALIBRATE_SLICERS)
    await wait_cycles(dut, 4)
    began = int(dut.termination_enable.value) == 0 and not await apb.read(STATUS) & SLICERS_DONE
    waited = 0
    status = await apb.read(STATUS)
    while not status & SLICERS_DONE and waited < cap_cycles:
        await wait_cycles(dut, 256)
        waited += 256
        status = await apb.read(STATUS)
    words = [await apb.read(SLICER_TRIM_BASE + 4 * s) for s in range(SLICER_COUNT)]
    return {
        "began": began,
        "done": bool(status & SLICERS_DONE),
        "range_errors": [s for s in range(SLICER_COUNT) if words[s] >> SLICER_BITS & 1],
        "codes": [bits(word, 0, SLICER_BITS) for word in words],
        "port_codes": [bits(dut.slicer_trim.value, s * SLICER_BITS, SLICER_BITS) for s in range(SLICER_COUNT)],
        "cycles": waited,
    }


class Receiver:
    """The receive side of one DQ pin: drives rx_clk and, after each of its rising edges, one received word.

    The receive word clock runs at the word rate, `phase_ps` behind the rising clk_word edge. Once
    `drift_ps` is set, every word moves it that much later, as a strobe code walking one step a
    word does. Received word k carries sent word k - `latency_words`, shifted by `shift` UI, and
    `flips` maps a received word's number to one bit (0 to 31, msb then lsb of each symbol) to invert.
    A dead receiver sends zeros on its running clock.
    """

    def __init__(self, dut, pin: int = 0, shift: int = 0, latency_words: int = 2, phase_ps: float = 100.0,
                 flips: dict | None = None, dead: bool = False, clock_to_output_ps: int = 50):
        if not 0 < phase_ps < WORD_PS:
            raise ValueError(f"phase_ps must lie in 0 to {WORD_PS}, got {phase_ps}")
        self.dut = dut
        self.pin = pin
        self.shift = shift
        self.latency_words = latency_words
        self.phase_ps = phase_ps
        self.drift_ps = 0.0
        self.flips = dict(flips or {})
        self.dead = dead
        self.clock_to_output_ps = clock_to_output_ps
        self.symbols: list[int] = []
        self.words = 0

    async def record(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_word)
            msb = bits(dut.word_msb.value, self.pin * 16, 16)
            lsb = bits(dut.word_lsb.value, self.pin * 16, 16)
            self.symbols.extend(2 * bits(msb, b, 1) + bits(lsb, b, 1) for b in range(16))

    async def run(self):
        dut = self.dut
        cocotb.start_soon(self.record())
        await RisingEdge(dut.clk_word)
        edge_ps = get_sim_time("ps") + self.phase_ps
        while True:
            await Timer(round(edge_ps) - get_sim_time("ps"), unit="ps")
            dut.rx_clk.value = 1
            await Timer(self.clock_to_output_ps, unit="ps")
            self._drive()
            await Timer(WORD_PS // 2 - self.clock_to_output_ps, unit="ps")
            dut.rx_clk.value = 0
            edge_ps += WORD_PS + self._drift()

    def _drift(self) -> float:
        return self.drift_ps

    def _received(self, start: int) -> list[int] | None:
        """The 16 symbols of a received word that starts at sent symbol `start`, None before the stream."""
        if start < 0 or start + 16 > len(self.symbols):
            return None
        return self.symbols[start:start + 16]

    def _drive(self):
        start = 16 * (self.words - self.latency_words) + self.shift
        self.words += 1
        if self.dead:
            self.dut.rx_msb.value = 0
            self.dut.rx_lsb.value = 0
            return
        window = self._received(start)
        if window is None:
            return
        msb = sum((s >> 1) << b for b, s in enumerate(window))
        lsb = sum((s & 1) << b for b, s in enumerate(window))
        flip = self.flips.get(self.words - 1)
        if flip is not None:
            if flip % 2:
                lsb ^= 1 << (flip // 2)
            else:
                msb ^= 1 << (flip // 2)
        self.dut.rx_msb.value = msb
        self.dut.rx_lsb.value = lsb


class StrobeEye:
    """The receive side's error-free window against strobe code, from a width and a nominal step.

    An eye centre lies at `centre_code` and again every UI (`ui_ps / step_ps` codes) on either
    side. A code's sampling instant sits `phase_ui` from its nearest centre, and moving one UI
    later samples the next symbol. Inside the window every symbol is decided right. Outside it
    the instant sits in the transitions, so each symbol is decided as itself or as its neighbour
    on that side, drawn from a seeded generator.
    """

    def __init__(self, width_ui: float, step_ps: float, centre_code: float, ui_ps: float = 50.0, seed: int = 1):
        for name, value in (("width_ui", width_ui), ("step_ps", step_ps), ("ui_ps", ui_ps)):
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
        if width_ui >= 1:
            raise ValueError(f"an eye is narrower than one UI, got {width_ui}")
        if not np.isfinite(centre_code):
            raise ValueError(f"centre_code must be finite, got {centre_code}")
        self.width_ui = float(width_ui)
        self.step_ps = float(step_ps)
        self.centre_code = float(centre_code)
        self.ui_ps = float(ui_ps)
        self.generator = np.random.default_rng(seed)

    @classmethod
    def from_case(cls, corner: str, cases, centre_code: float | None = None, seed: int = 1) -> "StrobeEye":
        """The typed eye of one corner (tests/cases/strobe_eye.json), optionally with its centre moved."""
        data = json.loads(Path(cases).read_text()) if not isinstance(cases, dict) else cases
        entry = data["corners"][corner]
        step = entry["strobe_range_ps"] / (data["strobe_codes"] - 1)
        centre = entry["eye_centre_code"] if centre_code is None else centre_code
        return cls(entry["eye_width_ui"], step, centre, data["ui_ps"], seed)

    @property
    def ui_codes(self) -> float:
        return self.ui_ps / self.step_ps

    def _offset_ui(self, code: float) -> float:
        return (code - self.centre_code) / self.ui_codes

    def symbol_shift(self, code: float) -> int:
        """Symbols the sampling has moved from the eye at `centre_code`."""
        return int(np.floor(self._offset_ui(code) + 0.5))

    def phase_ui(self, code: float) -> float:
        """Signed distance from the nearest eye centre, -0.5 to 0.5 UI."""
        offset = self._offset_ui(code)
        return offset - np.floor(offset + 0.5)

    def is_open(self, code: float) -> bool:
        return abs(self.phase_ui(code)) <= self.width_ui / 2

    def decide(self, sent: list[int], code: float) -> list[int]:
        """Decisions on the symbols of sent[1:-1]; sent carries one neighbour on each side."""
        if len(sent) < 3 or len(sent) > 34:
            raise ValueError(f"decide takes 3 to 34 symbols, one neighbour on each side, got {len(sent)}")
        msb = sum((s >> 1) << b for b, s in enumerate(sent))
        lsb = sum((s & 1) << b for b, s in enumerate(sent))
        count = len(sent) - 2
        msb, lsb = self.decide_bits(msb, lsb, count, code)
        return [2 * (msb >> b & 1) + (lsb >> b & 1) for b in range(count)]

    def decide_bits(self, msb: int, lsb: int, count: int, code: float) -> tuple[int, int]:
        """The same on bit vectors: bit b of msb and lsb is symbol b, and the result is bits 1 to count."""
        mask = (1 << count) - 1
        if self.is_open(code):
            return msb >> 1 & mask, lsb >> 1 & mask
        shift = 2 if self.phase_ui(code) > 0 else 0
        swap = int(self.generator.integers(0, 1 << count))
        return tuple((value >> 1 & mask & ~swap) | (value >> shift & mask & swap) for value in (msb, lsb))


class EyeReceiver(Receiver):
    """The receive side of dq0 with its clock and decisions following the strobe code through a StrobeEye.

    The receive word clock moves by the eye's step for every code, so the phase at code c is
    `phase_ps + c * step_ps`, and each word is decided at the code the logic drives then. To
    wake Python less often it takes the sent word on its own rising edge, which must then stay
    clear of the word stage's launch on the falling clk_word edge, and puts out the next received
    word on its falling edge, half a word ahead of the edge that takes it.
    """

    def __init__(self, dut, eye: StrobeEye, phase_ps: float = 100.0, shift: int = 0, latency_words: int = 2):
        top_ps = phase_ps + 127 * eye.step_ps
        if not (0 < phase_ps and top_ps < WORD_PS / 2 - 50):
            raise ValueError(f"the receive clock runs {phase_ps:.0f} to {top_ps:.0f} ps behind clk_word, "
                             f"too near the word stage's launch at {WORD_PS // 2} ps")
        super().__init__(dut, pin=0, shift=shift, latency_words=latency_words, phase_ps=phase_ps)
        self.eye = eye
        self.code = 0
        self.line_code = 0
        self.closed_words = 0
        self.sent_msb: list[int] = []
        self.sent_lsb: list[int] = []

    async def _follow(self):
        dut = self.dut
        while True:
            await ValueChange(dut.strobe_code)
            self.line_code = int(dut.strobe_code.value)

    async def run(self):
        dut = self.dut
        self.code = self.line_code = int(dut.strobe_code.value)
        cocotb.start_soon(self._follow())
        await RisingEdge(dut.clk_word)
        edge_ps = get_sim_time("ps") + self.phase_ps
        while True:
            await Timer(round(edge_ps) - get_sim_time("ps"), unit="ps")
            dut.rx_clk.value = 1
            word = int(dut.dq0_word.value)
            self.sent_msb.append(word >> 16)
            self.sent_lsb.append(word & 0xFFFF)
            await Timer(WORD_PS // 2, unit="ps")
            dut.rx_clk.value = 0
            self._drive()
            edge_ps += WORD_PS + self._drift()

    def _drift(self) -> float:
        drift = (self.line_code - self.code) * self.eye.step_ps
        self.code = self.line_code
        return drift

    def _drive(self):
        # the 18 sent symbols from one before the word to one after it, from three sent words
        start = 16 * (self.words - self.latency_words) + self.shift + self.eye.symbol_shift(self.code) - 1
        self.words += 1
        first, offset = divmod(start, 16)
        if first < 0 or first + 2 >= len(self.sent_msb):
            return
        if not self.eye.is_open(self.code):
            self.closed_words += 1

        def span(words):
            return (words[first] | words[first + 1] << 16 | words[first + 2] << 32) >> offset & 0x3FFFF

        msb, lsb = self.eye.decide_bits(span(self.sent_msb), span(self.sent_lsb), 16, self.code)
        self.dut.rx_msb.value = msb
        self.dut.rx_lsb.value = lsb


class CodeWatch:
    """Every new set of codes of one pin while the detector looks at it."""

    def __init__(self, dut, pin: int):
        self.dut = dut
        self.pin = pin
        self.history: list[list[int]] = []

    async def run(self):
        dut = self.dut
        while True:
            await ValueChange(dut.delay_code)
            if dut.detector_select.value.is_resolvable and int(dut.detector_select.value) == 1 << self.pin:
                codes = [bits(dut.delay_code.value, (self.pin * 4 + k) * 6, 6) for k in range(4)]
                if not self.history or self.history[-1] != codes:
                    self.history.append(codes)


async def start(dut):
    """Idle inputs and a reset; the clocks run in tb/akapam_bench.sv."""
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "compare_result", "duty_compare_result", "rx_clk",
                 "rx_msb", "rx_lsb", "slicer_decision"):
        getattr(dut, name).value = 0
    await reset(dut)


async def reset(dut, cycles: int = 8):
    """rst_n asserted for some clk cycles and released between clock edges.

    The logic's clk stops while the reset holds its divider, so the wait runs on clk_word.
    """
    dut.rst_n.value = 0
    for _ in range(2 * cycles):
        await FallingEdge(dut.clk_word)
    await Timer(WORD_PS // 8, unit="ps")
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)


async def wait_cycles(dut, cycles: int):
    await Timer(cycles * CLK_PS, unit="ps")


async def read_codes(apb: Apb) -> list[list[int]]:
    return [[bits(await apb.read(CODE_BASE + 4 * (4 * p + k)), 0, 6) for k in range(4)] for p in range(9)]


def port_codes(dut) -> list[list[int]]:
    return [[bits(dut.delay_code.value, (p * 4 + k) * 6, 6) for k in range(4)] for p in range(9)]


async def correct(dut, apb: Apb, cap_cycles: int = CORRECTION_CAP_CYCLES, control: int = 0) -> dict:
    """Start a correction, wait for busy to fall within cap_cycles, and read back the outcome."""
    await apb.write(CTRL, control | START)
    if dut.busy.value != 1:
        await First(RisingEdge(dut.busy), Timer(64 * CLK_PS, unit="ps"))
    began = dut.busy.value == 1
    rose_ps = get_sim_time("ps")
    if began:
        await First(FallingEdge(dut.busy), Timer(cap_cycles * CLK_PS, unit="ps"))
    finished = dut.busy.value == 0
    busy_cycles = (get_sim_time("ps") - rose_ps) / CLK_PS
    await wait_cycles(dut, 4)
    status = await apb.read(STATUS)
    errors = await apb.read(PIN_ERRORS)
    return {
        "began": bool(began),
        "finished": bool(finished),
        "status": status,
        "done": bool(status >> 1 & 1),
        "busy": bool(status & 1),
        "done_port": int(dut.done.value) if dut.done.value.is_resolvable else None,
        "pin_errors": errors,
        "range_errors": pin_bits(bits(errors, 0, 9)),
        "detector_errors": pin_bits(bits(errors, 9, 9)),
        "timeouts": pin_bits(bits(errors, 18, 9)),
        "cycles": await apb.read(CYCLES),
        "busy_cycles": busy_cycles,
        "trim": bits(await apb.read(TRIM), 0, 3),
        "codes": await read_codes(apb),
        "port_codes": port_codes(dut),
    }


def residuals(plant: Plant, outcome: dict) -> dict:
    """Residual skew and duty of every pin at the codes found, and the worst of each."""
    per_pin = {PIN_NAMES[p]: plant.residuals(p, outcome["codes"][p], outcome["trim"]) for p in range(9)}
    return {
        "pins": per_pin,
        "skew_ps": max(r["skew_ps"] for r in per_pin.values() if r["skew_ps"] is not None),
        "duty_pct": max(r["duty_pct"] for r in per_pin.values()),
    }


class Checks:
    """Collects failed checks of one case and records the case for the runner."""

    def __init__(self, name: str):
        self.name = name
        self.failed: list[str] = []
        self.record: dict = {"case": name}

    def expect(self, condition: bool, message: str):
        if not condition:
            self.failed.append(message)

    def finish(self):
        self.record["failed"] = self.failed
        path = os.environ.get("AKAPAM_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(self.record, default=_plain) + "\n")
        assert not self.failed, f"{self.name}: " + "; ".join(self.failed)


def _plain(value):
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating,)):
        return float(value)
    if isinstance(value, LogicArray):
        return str(value)
    raise TypeError(f"{type(value).__name__} is not JSON")
