"""The logic's codes on the plant, the lane's codes file and the model against the transistors."""

import math

import numpy as np

from akapam import eye, lane, measure, model
from akapam.plant import PIN_NAMES as PINS

LOGIC_CLOCK_HZ = 625e6
ERROR_FIELDS = ("range", "detector", "time-out")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def pins_with_errors(pin_errors):
    """Pins (0 to 8) with any range, detector or time-out bit set in PIN_ERRORS."""
    if isinstance(pin_errors, bool) or not isinstance(pin_errors, (int, np.integer)) \
            or not 0 <= pin_errors < 1 << 27:
        raise ValueError(f"PIN_ERRORS must be a 27-bit integer, got {pin_errors!r}")
    return [p for p in range(9) if any((pin_errors >> (9 * field + p)) & 1 for field in range(3))]


def logic_figures(result):
    """Correction time, worst DQ skew, worst duty error of all nine pins and pins in error.

    `result` is what the logic bench's `correct()` returns.
    """
    try:
        cycles, residuals, pin_errors = result["cycles"], result["residuals"], result["pin_errors"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"the logic's result lacks {error}") from None
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles <= 0:
        raise ValueError(f"CYCLES must be a positive integer, got {cycles!r}")
    if not isinstance(residuals, dict) or set(PINS) - set(residuals):
        raise ValueError(f"residuals must name every pin of {PINS}, got {residuals!r}")

    skews = [abs(_number(f"{name} skew_ps", residuals[name].get("skew_ps"))) for name in PINS[:8]]
    duties = [abs(_number(f"{name} duty_pct", residuals[name].get("duty_pct"))) for name in PINS]
    return {
        "correction_us": cycles / LOGIC_CLOCK_HZ * 1e6,
        "skew_ps": max(skews),
        "duty_error_pct": max(duties),
        "status_errors": len(pins_with_errors(pin_errors)),
    }


def lane_codes(result, picks, corner):
    """The lane's codes file: dq0's and the clock lane's codes and the trim from the logic, the rest
    (slicer trims too) from the model's picks."""
    try:
        codes = result["codes"]
        body = {
            "about": "written by benches/lane.py from the logic's codes and the model's picks",
            "corner": corner,
            "dq": [int(c) for c in codes[0]],
            "ck": [int(c) for c in codes[8]],
            "trim": result["trim"],
            "strobe": picks["strobe"],
            "thresholds": list(picks["thresholds"]),
            "deemphasis": picks["deemphasis"],
            "aggressor_offset_ps": picks["aggressor_offset_ps"],
            "duty_trim": picks["duty_trim"],
            "slicer_trim": [int(c) for c in picks["slicer_trim"]],
        }
    except (KeyError, IndexError, TypeError) as error:
        raise ValueError(f"codes or picks incomplete: {error!r}") from None
    if len(codes) != 9:
        raise ValueError(f"the logic gave codes for {len(codes)} pins, not 9")
    to_codes(body).check()
    return body


def to_codes(body):
    return lane.Codes(dq=tuple(body["dq"]), ck=tuple(body["ck"]), trim=body["trim"], strobe=body["strobe"],
                      thresholds=tuple(body["thresholds"]), deemphasis=body["deemphasis"],
                      aggressor_offset=_number("aggressor_offset_ps", body["aggressor_offset_ps"]) * 1e-12,
                      duty_trim=body["duty_trim"], slicer_trim=tuple(body["slicer_trim"]))


def agreement_pct(model_value, transistor_value):
    """How far the model lies from the transistors, in percent of the transistors' figure."""
    model_value = _number("model figure", model_value)
    transistor_value = _number("transistor figure", transistor_value)
    if transistor_value <= 0:
        raise ValueError(f"the transistor figure {transistor_value} leaves no eye to compare with")
    return 100 * abs(model_value - transistor_value) / transistor_value


def aggressor_streams(program, reference, phase, first_launch=lane.FIRST_LAUNCH):
    """The lane's neighbour symbols, renumbered so that stream m switches at reference + phase + m UI."""
    total = 16 * len(program.words)
    skip = int(math.floor((reference + phase - first_launch) / eye.UI + 1e-6))
    if skip < 0:
        raise ValueError(f"the model's reference {reference * 1e12:.1f} ps lies before the first launch")
    return [lane.prbs7_symbols(total + 64, seed=seed)[skip:] for seed in (0x35, 0x4A)]


def model_frame_instants(lane_instants, offsets, shifts):
    """The lane's sampling instants, seconds after its transmit pad's crossing grid, in the model's
    frame, whose transmit pad crosses mid-level offsets[(rising, k)] + shifts[k] after reference + k UI."""
    try:
        frame = np.mean([np.mean([offsets[(rising, k)] for rising in (True, False)]) + shifts[k] for k in range(4)])
    except (KeyError, IndexError, TypeError) as error:
        raise ValueError(f"transmit offsets incomplete: {error!r}") from None
    instants = np.asarray(lane_instants, dtype=float)
    if instants.shape != (4,) or not np.all(np.isfinite(instants)) or not np.isfinite(frame):
        raise ValueError(f"four finite lane instants and offsets are needed, got {instants}")
    return (instants + frame) % eye.CYCLE


def model_lane_eye(dq, clock_edges, table, strobe, code, program, streams, phase, section="prbs",
                   apertures=(0.0, 0.0, 0.0), thresholds=None, instants=None, spans=None):
    """Deterministic eye height (V) and width (UI) of the model on one section of the lane's program,
    measured as the lane measures the transistors.

    Each eye is read at its phase's sampling instant plus its slicer's aperture, and the width
    is taken about the thresholds (V) when they are given. The sampling instants are the model's
    own unless `instants` (seconds after the reference, one a phase) replaces them. `spans`, a
    list of (first, last) program symbols, narrows the eye to the symbols that the lane's decks
    compared, each span folded on its own and overlaid as the lane's decks are.
    """
    symbols = program.symbols()
    first, last = program.sections[section]
    spans = [(first, last)] if spans is None else [(int(a), int(b)) for a, b in spans]
    if not spans or any(not first <= a < b <= last for a, b in spans):
        raise ValueError(f"spans {spans} must lie within {section} ({first} to {last})")
    crossing = model.receive_crossing(dq)
    start = dq.reference + crossing + (min(a for a, _ in spans) - 1) * eye.UI
    stop = dq.reference + crossing + (max(b for _, b in spans) + 1) * eye.UI
    times = np.arange(start, stop, 0.25e-12)
    wave = dq.waveform(symbols, code, times) + dq.crosstalk(streams, phase, times)
    wanted = np.zeros(symbols.size, dtype=bool)
    for a, b in spans:
        wanted[a:b] = True

    if instants is None:
        instants = model.sampling_instants(clock_edges, table, strobe)
    per_phase = []
    for p, row in enumerate(model.decision_instants(instants, apertures)):
        heights = np.zeros(3)
        for e, instant in enumerate(row):
            boundary, tau = model.cursor_position(instant, crossing)
            index = np.arange(boundary, last, 4)
            index = index[(index >= first) & wanted[index]]
            at = dq.reference + index * eye.UI + tau
            inside = (at >= times[0]) & (at <= times[-1])
            if np.count_nonzero(inside) < 8:
                raise ValueError(f"phase {p} samples only {np.count_nonzero(inside)} symbols of {section}")
            heights[e] = measure.eye_height(np.interp(at[inside], times, wave), symbols[index[inside]])[e]
        per_phase.append(heights)
    height, _, _ = measure.worst_eye_height(per_phase)

    records = []
    for a, b in spans:
        index = np.arange(a, b - 1)
        starts = dq.reference + crossing + index * eye.UI
        records.append((times, wave, starts, symbols[index], thresholds))
    width, _ = measure.overlaid_eye_width(records, eye.UI, 0.25e-12)
    return height, width
