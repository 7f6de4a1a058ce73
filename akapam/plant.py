"""The analog side of the nine pins as the correction logic sees it, read from a plant file."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from akapam.waves import finite_number, finite_vector

PERIOD_PS = 200.0
SPACING_PS = 50.0
PHASES = 4
CODES = 64
TRIMS = 8
PIN_NAMES = tuple(f"dq{p}" for p in range(8)) + ("ck",)
SLICERS = 12
TRIM_CODES = 128


@dataclass(frozen=True)
class Pin:
    name: str
    clock_error_ps: np.ndarray
    asymmetry_ps: np.ndarray
    level_v: np.ndarray


class Comparator:
    """The detector's StrongARM against the R-2R DAC, with its offset and seeded noise."""

    def __init__(self, offset_mv: float, noise_mv: float, full_scale_v: float, bits: int, seed: int = 1):
        self.offset_mv = finite_number("offset_mv", offset_mv)
        self.noise_mv = finite_number("noise_mv", noise_mv)
        if self.noise_mv < 0:
            raise ValueError("noise_mv must not be negative")
        self.full_scale_v = finite_number("full_scale_v", full_scale_v)
        self.bits = _integer("DAC bits", bits, 1, 16)
        self.generator = np.random.default_rng(seed)

    def threshold_v(self, code: int) -> float:
        code = _integer("DAC code", code, 0, (1 << self.bits) - 1)
        return code * self.full_scale_v / (1 << self.bits)

    def decide(self, average_v: float, code: int) -> int:
        """1 when the pad average, offset and one noise draw lie above the DAC."""
        average_v = finite_number("pad average", average_v)
        noise = self.noise_mv * self.generator.standard_normal() if self.noise_mv > 0 else 0.0
        return int(average_v + 1e-3 * (self.offset_mv + noise) > self.threshold_v(code))


class Slicers:
    """The receiver's twelve slicers during their start-up calibration.

    Slicer s = 3 * phase + threshold (0 low, 1 middle, 2 high). With the calibration switch on,
    a slicer at trim code c decides 1 when offset + trim(c) + noise > 0, all in mV referred to
    its input; trim(c) rises with the code.
    """

    def __init__(self, offset_mv, trim_mv, noise_mv: float, seed: int = 1):
        self.offset_mv = finite_vector("slicer offsets", offset_mv, SLICERS)
        if self.offset_mv.size != SLICERS:
            raise ValueError(f"slicer offsets need exactly {SLICERS} values, got {self.offset_mv.size}")
        self.trim_mv = finite_vector("slicer trim table", trim_mv, TRIM_CODES)
        if self.trim_mv.size != TRIM_CODES:
            raise ValueError(f"the slicer trim table needs exactly {TRIM_CODES} codes, got {self.trim_mv.size}")
        if np.any(np.diff(self.trim_mv) <= 0):
            raise ValueError("the slicer trim table must rise with the code")
        self.noise_mv = finite_number("slicer noise_mv", noise_mv)
        if self.noise_mv < 0:
            raise ValueError("slicer noise_mv must not be negative")
        self.generator = np.random.default_rng(seed)

    def residual_mv(self, slicer: int, code: int) -> float:
        """Offset left at the input with the slicer at trim code `code`."""
        slicer = _integer("slicer", slicer, 0, SLICERS - 1)
        code = _integer("trim code", code, 0, TRIM_CODES - 1)
        return float(self.offset_mv[slicer] + self.trim_mv[code])

    def step_mv(self, code: int) -> float:
        """The larger of the two trim steps next to `code`."""
        code = _integer("trim code", code, 0, TRIM_CODES - 1)
        steps = np.diff(self.trim_mv)
        return float(max(steps[max(code - 1, 0)], steps[min(code, TRIM_CODES - 2)]))

    def decide(self, slicer: int, code: int) -> int:
        """One calibration decision, with one draw of the slicer's noise."""
        noise = self.noise_mv * self.generator.standard_normal() if self.noise_mv > 0 else 0.0
        return int(self.residual_mv(slicer, code) + noise > 0)

    def search(self, slicer: int, decisions: int = 16) -> tuple[int, bool]:
        """The code and range error that the receiver calibration leaves on one slicer."""
        slicer = _integer("slicer", slicer, 0, SLICERS - 1)
        return trim_search(lambda code: self.decide(slicer, code), decisions)

    def reach_mv(self) -> tuple[float, float]:
        """The lowest and highest offsets that some code cancels."""
        return float(-self.trim_mv[-1]), float(-self.trim_mv[0])


def trim_search(decide, decisions: int = 16) -> tuple[int, bool]:
    """Binary search of akapam_slicer_calibration.sv on one trim code, with `decide(code)` giving
    one decision (1 when offset plus trim lies above zero).

    Each step counts `decisions` decisions, and more than half of them ones clear the trial bit.
    The last code kept and the one above it are counted once more and the count nearer half
    wins. Returns the code and whether the search ended at an end of the range beyond reach.
    """
    half = decisions // 2

    def ones(code: int) -> int:
        return sum(int(decide(code)) for _ in range(decisions))

    found, trial = 0, TRIM_CODES // 2
    for step in range(6, -1, -1):
        low = ones(trial) <= half
        if low:
            found = trial
        trial = (trial if low else found) | ((1 << (step - 1)) if step else 0)
    low_count = ones(found)
    if found == TRIM_CODES - 1:
        return found, low_count <= half
    high_count = ones(found + 1)
    if found == 0 and low_count > half:
        return found, True
    if abs(high_count - half) < abs(low_count - half):
        found += 1
    return found, False


def _integer(name: str, value, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} must lie in {low}..{high}, got {value}")
    return int(value)


def _field(data: dict, key: str, where: str):
    if not isinstance(data, dict) or key not in data:
        raise ValueError(f"{where} has no {key!r}")
    return data[key]


def _four(name: str, values) -> np.ndarray:
    array = finite_vector(name, values, PHASES)
    if array.size != PHASES:
        raise ValueError(f"{name} needs exactly {PHASES} values, got {array.size}")
    return array


def pattern_symbols(pattern: str) -> list[int]:
    """A pad pattern written in time order, 1 for symbol 3 and 0 for symbol 0 ("1100" is 3, 3, 0, 0)."""
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"0", "1"}:
        raise ValueError(f"a pattern is a string of 0 and 1, got {pattern!r}")
    return [3 * int(bit) for bit in pattern]


def slot_voltages(levels, symbols, vdd: float, deemphasis: int = 0) -> np.ndarray:
    """Pad level of each slot with the de-emphasis segment at the given code.

    The segment's k slices of 840 ohm drive the complement of the previous symbol's MSB against
    three 120 ohm segments and the 40 ohm termination, so a level becomes
    (6 V + VDD e k/7) / (6 + k/7) with e the segment's state.
    """
    levels = _four("levels", levels)
    deemphasis = _integer("de-emphasis code", deemphasis, 0, 7)
    symbols = [_integer("symbol", s, 0, 3) for s in symbols]
    if not symbols:
        raise ValueError("no symbols")
    weight = deemphasis / 7
    voltages = []
    for j, symbol in enumerate(symbols):
        lifted = 1 - (symbols[j - 1] >> 1)
        voltages.append((6 * levels[symbol] + vdd * lifted * weight) / (6 + weight))
    return np.array(voltages)


def pad_average(times, asymmetry, voltages) -> float:
    """Pad average of a repeating slot sequence through the detector's low-pass.

    Slot j goes out between boundary j mod 4 and the next one. A slot entered by a falling
    transition starts asymmetry[k] later than its boundary time.
    """
    times = _four("boundary times", times)
    asymmetry = _four("asymmetry", asymmetry)
    voltages = finite_vector("slot voltages", voltages, PHASES)
    if voltages.size % PHASES:
        raise ValueError(f"a pattern needs a multiple of {PHASES} slots, got {voltages.size}")
    return checked_pad_average(times, asymmetry, voltages)


def checked_pad_average(times: np.ndarray, asymmetry: np.ndarray, voltages: np.ndarray) -> float:
    """pad_average of arrays already checked, for searches that call it many thousand times."""
    period = PERIOD_PS * voltages.size / PHASES

    starts = []
    for j, level in enumerate(voltages):
        k = j % PHASES
        start = times[k] + PERIOD_PS * (j // PHASES)
        if level < voltages[j - 1]:
            start += asymmetry[k]
        starts.append(start)
    starts.append(starts[0] + period)

    durations = np.diff(starts)
    return float(np.dot(voltages, durations) / period)


def dq_skew_ps(times, asymmetry) -> float:
    """abs((R1 + F3)/2 - (R0 + F2)/2 - 50 ps) from the 1100 and 0110 pad clocks."""
    times, asymmetry = _four("boundary times", times), _four("asymmetry", asymmetry)
    rise0, rise1 = times[0], times[1]
    fall2, fall3 = times[2] + asymmetry[2], times[3] + asymmetry[3]
    return float(abs((rise1 + fall3) / 2 - (rise0 + fall2) / 2 - SPACING_PS))


def dq_duty_error_pct(times, asymmetry) -> float:
    """Worse of the I and Q pad clocks' high time off 50 % of 200 ps."""
    times, asymmetry = _four("boundary times", times), _four("asymmetry", asymmetry)
    high_i = times[2] + asymmetry[2] - times[0]
    high_q = times[3] + asymmetry[3] - times[1]
    return float(max(abs(high_i / PERIOD_PS - 0.5), abs(high_q / PERIOD_PS - 0.5)) * 100)


def clock_half_periods_ps(times, asymmetry) -> np.ndarray:
    """The clock lane's four 10 GHz half periods of 1010 at the pad, high from boundary 0 first."""
    times, asymmetry = _four("boundary times", times), _four("asymmetry", asymmetry)
    edges = times + np.array([0.0, asymmetry[1], 0.0, asymmetry[3]])
    return np.diff(np.append(edges, edges[0] + PERIOD_PS))


def clock_duty_error_pct(times, asymmetry) -> float:
    """The clock lane's worst 10 GHz half period off 50 ps, in % of the 100 ps period."""
    worst = np.max(np.abs(clock_half_periods_ps(times, asymmetry) - SPACING_PS))
    return float(worst / (2 * SPACING_PS) * 100)


class Plant:
    """One corner's delay lines, pins and detector, as a plant file gives them."""

    def __init__(self, data: dict):
        where = "plant"
        self.generator = str(_field(data, "generator", where))
        self.corner = str(_field(data, "corner", where))
        self.vdd = finite_number("vdd", _field(data, "vdd", where))
        if not 0 < self.vdd < 2:
            raise ValueError(f"vdd of {self.vdd} V is not a supply of this kit")

        # The block runs characterise the trims only as far as the range rule goes, so a plant
        # holds trims 0 to some n, and a trim above that is refused.
        lines = _field(data, "delay_line_ps", where)
        if not isinstance(lines, dict) or not 1 <= len(lines) <= TRIMS or \
                sorted(lines, key=lambda key: int(key) if key.isdigit() else -1) != [str(t) for t in range(len(lines))]:
            raise ValueError(f"delay_line_ps needs trims 0 to n, n at most {TRIMS - 1}")
        self.trims = len(lines)
        self.delay_line_ps = np.zeros((self.trims, CODES))
        for trim in range(self.trims):
            table = finite_vector(f"delay line at trim {trim}", lines[str(trim)], CODES)
            if table.size != CODES:
                raise ValueError(f"delay line at trim {trim} needs {CODES} codes, got {table.size}")
            if abs(table[0]) > 1e-9:
                raise ValueError(f"delay line at trim {trim} must read 0 at code 0, got {table[0]}")
            if np.any(np.diff(table) <= 0):
                raise ValueError(f"delay line at trim {trim} must rise with the code")
            self.delay_line_ps[trim] = table

        pins = _field(data, "pins", where)
        names = [p.get("name") if isinstance(p, dict) else None for p in pins] if isinstance(pins, list) else None
        if names != list(PIN_NAMES):
            raise ValueError(f"pins must be {', '.join(PIN_NAMES)} in that order")
        self.pins = []
        for entry in pins:
            name = entry["name"]
            levels = _four(f"{name} levels", _field(entry, "level_v", name))
            if np.any(np.diff(levels) <= 0):
                raise ValueError(f"{name} levels must rise from symbol 0 to 3")
            if levels[-1] > 1.1 * self.vdd:
                raise ValueError(f"{name} levels must stay within the supply")
            self.pins.append(Pin(name,
                                 _four(f"{name} clock errors", _field(entry, "clock_error_ps", name)),
                                 _four(f"{name} asymmetry", _field(entry, "asymmetry_ps", name)),
                                 levels))

        comparator = _field(data, "comparator", where)
        self.offset_mv = finite_number("offset_mv", _field(comparator, "offset_mv", "comparator"))
        self.noise_mv = finite_number("noise_mv", _field(comparator, "noise_mv", "comparator"))
        if self.noise_mv < 0:
            raise ValueError("noise_mv must not be negative")
        dac = _field(data, "dac", where)
        self.dac_bits = _integer("dac bits", _field(dac, "bits", "dac"), 10, 10)
        self.full_scale_v = finite_number("full_scale_v", _field(dac, "full_scale_v", "dac"))
        if self.full_scale_v <= 0:
            raise ValueError("full_scale_v must be positive")
        self._receive_clock = data.get("receive_clock")

        # Slicer offsets and the trim table are only needed by the receiver calibration
        self.slicer_data = data.get("slicers")
        if self.slicer_data is not None:
            self.slicers()

    @classmethod
    def load(cls, path: str | Path) -> "Plant":
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON: {error}") from error
        return cls(data)

    def pin(self, pin) -> Pin:
        if isinstance(pin, str):
            if pin not in PIN_NAMES:
                raise ValueError(f"no pin {pin!r}")
            return self.pins[PIN_NAMES.index(pin)]
        return self.pins[_integer("pin", pin, 0, len(PIN_NAMES) - 1)]

    def full_scale_ps(self, trim: int) -> float:
        return float(self.delay_line_ps[_integer("trim", trim, 0, self.trims - 1), CODES - 1])

    def boundary_times(self, pin, codes, trim: int) -> np.ndarray:
        """T_k = 50 k + clock error k + delay line at (trim, code k), in ps."""
        pin = self.pin(pin)
        trim = _integer("trim", trim, 0, self.trims - 1)
        if len(codes) != PHASES:
            raise ValueError(f"{PHASES} codes are needed, got {len(codes)}")
        delays = [self.delay_line_ps[trim, _integer("code", c, 0, CODES - 1)] for c in codes]
        return SPACING_PS * np.arange(PHASES) + pin.clock_error_ps + np.array(delays)

    def average(self, pin, symbols, codes, trim: int, deemphasis: int = 0) -> float:
        """Pad average of a repeating symbol sequence (or a pattern string such as "1110")."""
        if isinstance(symbols, str):
            symbols = pattern_symbols(symbols)
        pin_data = self.pin(pin)
        voltages = slot_voltages(pin_data.level_v, symbols, self.vdd, deemphasis)
        return pad_average(self.boundary_times(pin, codes, trim), pin_data.asymmetry_ps, voltages)

    def prbs_average(self, pin) -> float:
        """A long PRBS sends every symbol equally often, so it averages to the middle of the levels."""
        return float(np.mean(self.pin(pin).level_v))

    def receive_clock(self) -> "ReceiveClock":
        if self._receive_clock is None:
            raise ValueError("the plant has no receive_clock section")
        return ReceiveClock(self._receive_clock, self.vdd)

    def clock_pad_high_ps(self, codes, trim: int) -> float:
        return clock_high_ps(self.boundary_times("ck", codes, trim), self.pin("ck").asymmetry_ps)

    def comparator(self, seed: int = 1, noise_mv: float | None = None) -> Comparator:
        noise = self.noise_mv if noise_mv is None else finite_number("noise_mv", noise_mv)
        return Comparator(self.offset_mv, noise, self.full_scale_v, self.dac_bits, seed)

    def slicers(self, seed: int = 1) -> Slicers:
        if self.slicer_data is None:
            raise ValueError("the plant has no slicers section")
        data = self.slicer_data
        return Slicers(_field(data, "offset_mv", "slicers"), _field(data, "trim_mv", "slicers"),
                       _field(data, "noise_mv", "slicers"), seed)

    def residuals(self, pin, codes, trim: int) -> dict:
        """Residual skew (DQ only) and duty error of a pin at given codes, as the rows define them."""
        pin_data = self.pin(pin)
        times = self.boundary_times(pin, codes, trim)
        if pin_data.name == "ck":
            return {"skew_ps": None, "duty_pct": clock_duty_error_pct(times, pin_data.asymmetry_ps),
                    "half_periods_ps": [float(h) for h in clock_half_periods_ps(times, pin_data.asymmetry_ps)]}
        return {"skew_ps": dq_skew_ps(times, pin_data.asymmetry_ps),
                "duty_pct": dq_duty_error_pct(times, pin_data.asymmetry_ps)}


def knob_nulls(plant, pin, trim):
    """Each knob as (codes it moves, the null it seeks as a function of the codes)."""
    entry = plant.pin(pin)
    voltages = {pattern: slot_voltages(entry.level_v, pattern_symbols(pattern), plant.vdd)
                for pattern in ("1100", "0011", "0110", "1001", "1010", "0101", "1110", "1000", "0100",
                                "0010", "0001")}
    times = {}

    def average(pattern, codes):
        key = tuple(codes)
        if key not in times:
            times[key] = plant.boundary_times(pin, codes, trim)
        return checked_pad_average(times[key], entry.asymmetry_ps, voltages[pattern])

    # Plant.average of both patterns, the boundary times taken once for the two
    def difference(a, b):
        return lambda codes: average(a, codes) - average(b, codes)

    # The clock lane's half periods take the asymmetry reading a1 + a2 as their target
    def half_periods(a, b):
        def null(codes):
            asymmetry = (average("1010", codes) + average("0101", codes)
                         - average("1110", codes) - average("0001", codes))
            return average(a, codes) - average(b, codes) + asymmetry
        return null

    if entry.name == "ck":
        return [((2,), difference("1100", "0011")), ((3,), half_periods("0010", "0001")),
                ((1,), half_periods("1000", "0100"))]
    return [((2,), difference("1100", "0011")), ((3,), difference("0110", "1001")),
            ((1, 3), difference("1010", "0101"))]


def knob_steps(plant, pin, codes, trim):
    """How far each knob (I duty, Q duty, I/Q phase; for the clock lane the I duty and the half
    periods at QB and at Q) sits from its exact null at given codes, in code steps.

    The distance is the knob's null function over its change for one code step of the codes it
    moves (up, or down when one of them is at 63), as the model's settle_codes reckons it. A
    correction that ends every search with a compare of codes c and c+1 leaves each knob within
    half a step.
    """
    if len(codes) != 4 or any(isinstance(c, bool) or not 0 <= int(c) <= 63 or int(c) != c for c in codes):
        raise ValueError(f"four codes in 0 to 63 are needed, got {codes!r}")
    codes = [int(c) for c in codes]
    steps = []
    for moved, null in knob_nulls(plant, pin, trim):
        direction = 1 if all(codes[index] < 63 for index in moved) else -1
        nudged = list(codes)
        for index in moved:
            nudged[index] += direction
        sensitivity = abs(null(nudged) - null(codes))
        if sensitivity == 0:
            raise ValueError(f"{pin}: a knob does not move at codes {codes}")
        steps.append(abs(null(codes)) / sensitivity)
    return steps


DUTY_CODES = 64


class ReceiveClock:
    """The receive clock's quadrature against its duty trim code, strobe code and pad high time.

    The divider writes I on ck and Q on ckb, so the I-to-Q spacing is 50 ps plus the forwarded
    clock's high-time error at the pad, the path's own error at the strobe code (trim at code 32,
    interpolated between the codes run) and what the trim adds at its code against code 32.
    """

    def __init__(self, data: dict, vdd: float):
        where = "receive_clock"
        self.generator = str(_field(data, "generator", where))
        self.vdd = finite_number("vdd", vdd)
        trim = finite_vector("receive_clock trim_ps", _field(data, "trim_ps", where), DUTY_CODES)
        if trim.size != DUTY_CODES:
            raise ValueError(f"receive_clock trim_ps needs {DUTY_CODES} codes, got {trim.size}")
        if abs(trim[32]) > 1e-9:
            raise ValueError(f"receive_clock trim_ps must read 0 at code 32, got {trim[32]}")
        if np.any(np.diff(trim) <= 0):
            raise ValueError("receive_clock trim_ps must rise with the code")
        self.trim_ps = trim
        codes = finite_vector("receive_clock strobe_codes", _field(data, "strobe_codes", where), 2)
        path = finite_vector("receive_clock path_ps", _field(data, "path_ps", where), 2)
        if codes.shape != path.shape or np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != 127:
            raise ValueError("receive_clock needs path_ps at rising strobe codes from 0 to 127")
        self.strobe_codes, self.path_ps = codes, path
        sensor = _field(data, "sensor", where)
        self.sensor_offset_mv = finite_number("sensor offset_mv", _field(sensor, "offset_mv", "sensor"))
        self.sensor_noise_mv = finite_number("sensor noise_mv", _field(sensor, "noise_mv", "sensor"))
        if self.sensor_noise_mv < 0:
            raise ValueError("sensor noise_mv must not be negative")

    def quadrature_error_ps(self, duty_code: int, strobe_code: int, pad_high_ps: float) -> float:
        """I-to-Q spacing less 50 ps."""
        duty_code = _integer("duty trim code", duty_code, 0, DUTY_CODES - 1)
        strobe_code = _integer("strobe code", strobe_code, 0, 127)
        pad_high_ps = finite_number("pad high time", pad_high_ps)
        path = float(np.interp(strobe_code, self.strobe_codes, self.path_ps))
        return pad_high_ps - SPACING_PS + path + float(self.trim_ps[duty_code])

    def best_code(self, strobe_code: int, pad_high_ps: float) -> int:
        errors = [abs(self.quadrature_error_ps(c, strobe_code, pad_high_ps)) for c in range(DUTY_CODES)]
        return int(np.argmin(errors))


class DutySensor:
    """The sensor's two averages on the comparator, as wired or swapped.

    The averages of the Q-to-IB and I-to-Q pulses differ by VDD times the quadrature error over
    100 ps, the first higher when I-to-Q is long. The comparator reads 1 when its positive input,
    offset and one noise draw lie above its negative input.
    """

    def __init__(self, clock: ReceiveClock, seed: int = 1, offset_mv: float | None = None):
        self.clock = clock
        self.offset_mv = clock.sensor_offset_mv if offset_mv is None else finite_number("offset_mv", offset_mv)
        self.generator = np.random.default_rng(seed)

    def decide(self, duty_code: int, strobe_code: int, pad_high_ps: float, swap: bool) -> int:
        error = self.clock.quadrature_error_ps(duty_code, strobe_code, pad_high_ps)
        difference = self.clock.vdd * error / (2 * SPACING_PS)
        noise = self.clock.sensor_noise_mv * self.generator.standard_normal() if self.clock.sensor_noise_mv else 0.0
        return int((-difference if swap else difference) + 1e-3 * (self.offset_mv + noise) > 0)


def clock_high_ps(times, asymmetry) -> float:
    """The clock lane's mean 10 GHz high time at the pad, from 1010."""
    times, asymmetry = _four("boundary times", times), _four("asymmetry", asymmetry)
    return float((times[1] + asymmetry[1] - times[0] + times[3] + asymmetry[3] - times[2]) / 2)


def load_plant(path: str | Path) -> Plant:
    return Plant.load(path)

