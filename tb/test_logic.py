"""Cases of the logic bench: the correction FSM closed around the plant."""

import copy
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import First, RisingEdge, Timer, ValueChange

from akapam.dcdl import PICK_PS, pick_trim
from akapam.plant import PIN_NAMES, Plant, checked_pad_average, knob_nulls, knob_steps, pattern_symbols, slot_voltages
from firmware_shim import Shim, strobe_walk
from logic_bench import (BITS_CHECKED, CHECKER, CLK_PS, CLOCK_1010, CODE_BASE, CORRECTION_CAP_CYCLES, CTRL, CYCLES,
                         DEEMPHASIS, DUTY_BUSY, DUTY_TRIM, ERROR_COUNT, FIXED_SYMBOL, LOCKED, PAD_CLOCK_0110,
                         PAD_CLOCK_1100, PATTERN_BASE, PRBS, PRBS_MODE, REALIGN, SETTLE_CYCLES, SLICER_BITS,
                         SLICER_COUNT, STAIRCASE, START, STATUS, STROBE, THRESHOLDS, TIMEOUT, TRIM, TRIM_FAILED,
                         TRIM_OUTSIDE, WORD_PS, Apb, Checks, CodeWatch, Detector, DutyResponder, EyeReceiver,
                         Receiver, SlicerPlant, StrobeEye, bits, calibrate_slicers, correct, duty_search, port_codes,
                         reset, residuals, start, wait_cycles, word_pattern)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(os.environ.get("AKAPAM_CASES", ROOT / "tests" / "cases"))
SKEW_LIMIT_PS = 2.5
DUTY_LIMIT_PCT = 2.0
# how far the trim's reading of a full scale may lie from the line's own
TRIM_READING_PS = 0.5
# Every search ends on a compare of codes c and c+1, so each knob lands within half a step of
# its null. The extra quarter step is the detector's resolution: one code moves a difference of
# four conversions by about 9 LSB, and both of its readings round and take noise.
KNOB_LIMIT_STEPS = 0.75
CASE_TIME = {"timeout_time": 600, "timeout_unit": "us"}


def plant_data(corner: str) -> dict:
    return json.loads((CASES / f"plant_{corner}.json").read_text())


def changed_data(corner: str, pin: str, **fields) -> dict:
    data = copy.deepcopy(plant_data(corner))
    entry = data["pins"][PIN_NAMES.index(pin)]
    entry.update(fields)
    data["generator"] += f"; {pin} changed by tb/test_logic.py"
    return data


def changed_plant(corner: str, pin: str, **fields) -> Plant:
    return Plant(changed_data(corner, pin, **fields))


def expected_trim(plant: Plant) -> int | None:
    """The trim that the rule picks, or None where a full scale lies too near the rule's floor to
    say which way the detector reads it."""
    scales = {t: plant.full_scale_ps(t) for t in range(plant.trims)}
    if any(abs(scale - PICK_PS) < TRIM_READING_PS for scale in scales.values()):
        return None
    return pick_trim(scales)


def check_run(checks: Checks, outcome: dict, detector: Detector):
    checks.expect(outcome["began"], "busy never rose after start")
    checks.expect(outcome["finished"], f"busy still high after {CORRECTION_CAP_CYCLES} cycles")
    checks.expect(outcome["done"], "STATUS done not set at the end")
    checks.expect(outcome["codes"] == outcome["port_codes"], "CODE registers differ from delay_code")
    checks.expect(abs(outcome["cycles"] - outcome["busy_cycles"]) <= 2,
                  f"CYCLES reads {outcome['cycles']} but busy was high for {outcome['busy_cycles']:.0f} cycles")
    check_detector(checks, detector)


def check_detector(checks: Checks, detector: Detector):
    checks.expect(detector.bad_selects == 0, f"{detector.bad_selects} strobes with no pin or several selected")
    checks.expect(detector.unknown_inputs == 0, f"{detector.unknown_inputs} strobes with an unknown select or DAC")
    checks.expect(detector.deemphasis_on == 0, f"de-emphasis on at {detector.deemphasis_on} strobes")
    settle = detector.shortest_settle_cycles
    checks.expect(settle is None or settle >= SETTLE_CYCLES,
                  f"a decision came {settle} cycles after the pin's codes or pattern changed")


def record(checks: Checks, outcome: dict, detector: Detector):
    checks.record.update({key: outcome[key] for key in ("status", "pin_errors", "range_errors", "detector_errors",
                                                        "timeouts", "cycles", "busy_cycles", "trim", "codes")})
    checks.record["correction_us"] = outcome["cycles"] * CLK_PS * 1e-6
    checks.record["strobes"] = detector.strobes
    checks.record["shortest_settle_cycles"] = detector.shortest_settle_cycles


async def nominal(dut, name: str, plant: Plant, seed: int = 1):
    checks = Checks(name)
    await start(dut)
    apb = Apb(dut)
    detector = Detector(dut, plant, seed)
    cocotb.start_soon(detector.run())
    outcome = await correct(dut, apb)
    check_run(checks, outcome, detector)
    record(checks, outcome, detector)
    checks.expect(detector.strobes > 0, "the detector was never strobed")

    errors = outcome["range_errors"] + outcome["detector_errors"] + outcome["timeouts"]
    checks.expect(outcome["pin_errors"] == 0, f"PIN_ERRORS {outcome['pin_errors']:#09x} ({', '.join(errors)})")
    trim = expected_trim(plant)
    checks.expect(trim is None or outcome["trim"] == trim, f"trim {outcome['trim']} picked, {trim} expected")
    checks.expect(outcome["cycles"] * CLK_PS * 1e-6 <= 400, f"correction took {outcome['cycles']} cycles")

    checks.expect(not outcome["status"] & (TRIM_FAILED | TRIM_OUTSIDE), f"STATUS {outcome['status']:#x} flags the trim")
    result = residuals(plant, outcome)
    checks.record["residuals"] = result
    for pin, figures in result["pins"].items():
        if figures["skew_ps"] is not None:
            checks.expect(figures["skew_ps"] <= SKEW_LIMIT_PS, f"{pin} skew {figures['skew_ps']:.2f} ps")
        checks.expect(figures["duty_pct"] <= DUTY_LIMIT_PCT, f"{pin} duty error {figures['duty_pct']:.2f} %")
    knob_check(checks, plant, outcome)
    checks.finish()


def knob_check(checks: Checks, plant: Plant, outcome: dict):
    """Every knob of every pin within KNOB_LIMIT_STEPS of the plant's own null at the codes found."""
    steps = {name: knob_steps(plant, name, outcome["codes"][p], outcome["trim"])
             for p, name in enumerate(PIN_NAMES)}
    checks.record["knob_steps"] = steps
    checks.record["worst_knob_steps"] = max(max(values) for values in steps.values())
    for name, values in steps.items():
        knobs = ("I duty", "QB half period", "Q half period") if name == "ck" else ("I duty", "Q duty", "I/Q phase")
        for knob, value in zip(knobs, values):
            checks.expect(value <= KNOB_LIMIT_STEPS, f"{name} {knob} knob {value:.2f} steps from its null")


@cocotb.test(**CASE_TIME)
async def nominal_tt(dut):
    await nominal(dut, "nominal_tt", Plant(plant_data("tt")))


@cocotb.test(**CASE_TIME)
async def nominal_ss(dut):
    await nominal(dut, "nominal_ss", Plant(plant_data("ss")))


@cocotb.test(**CASE_TIME)
async def nominal_ff(dut):
    await nominal(dut, "nominal_ff", Plant(plant_data("ff")))


@cocotb.test(skip="AKAPAM_PLANT" not in os.environ, **CASE_TIME)
async def given_plant(dut):
    await nominal(dut, "given_plant", Plant.load(os.environ["AKAPAM_PLANT"]))


async def faulty(dut, name: str, plant: Plant, control: int = 0, trim: int = 0, timeout: int | None = None,
                 **fault) -> tuple[Checks, dict]:
    """A correction with TRIM and TIMEOUT set first; a failed trim must leave TRIM as it was."""
    checks = Checks(name)
    await start(dut)
    apb = Apb(dut)
    await apb.write(TRIM, trim)
    if timeout is not None:
        await apb.write(TIMEOUT, timeout)
    detector = Detector(dut, plant, **fault)
    cocotb.start_soon(detector.run())
    outcome = await correct(dut, apb, control=control)
    check_run(checks, outcome, detector)
    record(checks, outcome, detector)
    if outcome["status"] & TRIM_FAILED:
        checks.expect(outcome["trim"] == trim, f"TRIM {outcome['trim']} after a failed trim, {trim} before it")
    return checks, outcome


@cocotb.test(**CASE_TIME)
async def beyond_range(dut):
    # QB 40 ps late needs 32 ps against Q, more than the line's 26.0 ps
    plant = changed_plant("tt", "dq5", clock_error_ps=[0.0, 8.0, 8.0, 40.0])
    checks, outcome = await faulty(dut, "beyond_range", plant)
    checks.expect(outcome["range_errors"] == ["dq5"], f"range errors on {outcome['range_errors']}, dq5 expected")
    checks.expect(not outcome["detector_errors"] and not outcome["timeouts"],
                  f"other errors: detector {outcome['detector_errors']}, time-out {outcome['timeouts']}")
    checks.finish()


async def broken_detector(dut, name: str, expected: list[str], trim_fails: bool = True, **fault):
    checks, outcome = await faulty(dut, name, Plant(plant_data("tt")), trim=1, **fault)
    if trim_fails:
        checks.expect(outcome["status"] & TRIM_FAILED, f"STATUS {outcome['status']:#x} shows no failed trim")
    missing = [pin for pin in expected if pin not in outcome["detector_errors"]]
    checks.expect(not missing, f"no detector error on {', '.join(missing)}")
    clean = [pin for pin in PIN_NAMES if pin not in outcome["range_errors"] + outcome["detector_errors"]
             + outcome["timeouts"]]
    checks.expect(not set(expected) & set(clean), f"clean STATUS on {', '.join(set(expected) & set(clean))}")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def stuck_low(dut):
    await broken_detector(dut, "stuck_low", list(PIN_NAMES), stuck=0)


@cocotb.test(**CASE_TIME)
async def stuck_high(dut):
    await broken_detector(dut, "stuck_high", list(PIN_NAMES), stuck=1)


@cocotb.test(**CASE_TIME)
async def noisy(dut):
    await broken_detector(dut, "noisy", list(PIN_NAMES), trim_fails=False, noise_mv=100.0)


@cocotb.test(**CASE_TIME)
async def held_bus(dut):
    # a bus held near mid-scale reads inside the range of every pattern, with no swing
    await broken_detector(dut, "held_bus", list(PIN_NAMES), held_v=0.75 * 0.70)


@cocotb.test(**CASE_TIME)
async def wrong_select(dut):
    # dq4 sends PRBS while dq3 is measured, so the detector reads its middle level
    checks, outcome = await faulty(dut, "wrong_select", Plant(plant_data("tt")), control=PRBS, miswired={3: 4})
    checks.expect(outcome["detector_errors"] == ["dq3"],
                  f"detector errors on {outcome['detector_errors']}, dq3 expected")
    checks.expect(not outcome["range_errors"] and not outcome["timeouts"],
                  f"other errors: range {outcome['range_errors']}, time-out {outcome['timeouts']}")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def iq_window(dut):
    # With the bench errors and Q and QB another 0.5 ps late, the duty knobs leave dq2 at Q 32 and
    # QB 13, and the I/Q null lies just below them, where a plain 6-bit search would ask QB for -4.
    checks = Checks("iq_window")
    plant = changed_plant("tt", "dq2", clock_error_ps=[0.0, 8.5, 8.0, 16.5], asymmetry_ps=[1.0] * 4)
    await start(dut)
    detector = Detector(dut, plant)
    watch = CodeWatch(dut, 2)
    cocotb.start_soon(detector.run())
    cocotb.start_soon(watch.run())
    outcome = await correct(dut, Apb(dut))
    check_run(checks, outcome, detector)
    record(checks, outcome, detector)

    final = outcome["codes"][2]
    # the first move of Q after the common shift opens the phase search
    history = watch.history
    moves = [i for i in range(2, len(history)) if history[i][1] != history[1][1]]
    phase_start = history[moves[0] - 1] if moves else None
    checks.record.update({"dq2_history": watch.history, "dq2_phase_start": phase_start})
    checks.expect(phase_start is not None, "no codes seen for dq2 after its duty knobs")
    if phase_start:
        checks.expect(abs(phase_start[1] - 32) <= 2 and abs(phase_start[3] - 13) <= 2,
                      f"phase search began at Q {phase_start[1]}, QB {phase_start[3]}, not near 32 and 13")
        checks.expect(final[3] < phase_start[3], f"the I/Q null (QB {final[3]}) is not below the start")
    checks.expect(outcome["pin_errors"] == 0, f"PIN_ERRORS {outcome['pin_errors']:#09x}")
    figures = plant.residuals("dq2", final, outcome["trim"])
    checks.record["dq2"] = figures
    checks.expect(figures["skew_ps"] <= SKEW_LIMIT_PS, f"dq2 skew {figures['skew_ps']:.2f} ps")
    checks.expect(figures["duty_pct"] <= DUTY_LIMIT_PCT, f"dq2 duty error {figures['duty_pct']:.2f} %")
    checks.finish()


def pair_knobs(plant: Plant, trim: int) -> list:
    """The clock lane's knobs as the DQ pins have them, the I/Q phase aimed at T1 - T0 = 50 ps - a."""
    entry = plant.pin("ck")

    def average(pattern, codes):
        voltages = slot_voltages(entry.level_v, pattern_symbols(pattern), plant.vdd)
        return checked_pad_average(plant.boundary_times("ck", codes, trim), entry.asymmetry_ps, voltages)

    def difference(a, b):
        return lambda codes: average(a, codes) - average(b, codes)

    def phase(codes):
        times, asymmetry = plant.boundary_times("ck", codes, trim), entry.asymmetry_ps
        return times[1] - times[0] - (50.0 - (asymmetry[1] + asymmetry[2]) / 2)

    return [((2,), difference("1100", "0011")), ((3,), difference("0110", "1001")), ((1, 3), phase)]


def settle(knobs: list, codes: list[int]) -> list[int]:
    """Each knob in turn at the code offset nearest its exact null, as the searches end."""
    codes = list(codes)
    for moved, null in knobs:
        trials = []
        for offset in range(-63, 64):
            trial = [c + offset if k in moved else c for k, c in enumerate(codes)]
            if all(0 <= c <= 63 for c in trial):
                trials.append((abs(null(trial)), trial))
        codes = min(trials, key=lambda entry: entry[0])[1]
    return codes


@cocotb.test(**CASE_TIME)
async def clock_half_periods(dut):
    # Besides the bench errors the clock lane's Q, IB and QB boundaries sit -1.15, 0 and +2.7 ps
    # off and every fall 1.2 ps late. Solved exactly from the same I code, the knobs of the DQ
    # pins leave T3 - T2 with the errors of all three nulls, more than a step here.
    checks = Checks("clock_half_periods")
    plant = changed_plant("tt", "ck", clock_error_ps=[0.0, 6.85, 8.0, 18.7], asymmetry_ps=[1.2] * 4)
    await start(dut)
    detector = Detector(dut, plant)
    cocotb.start_soon(detector.run())
    outcome = await correct(dut, Apb(dut))
    check_run(checks, outcome, detector)
    record(checks, outcome, detector)
    checks.expect(outcome["pin_errors"] == 0, f"PIN_ERRORS {outcome['pin_errors']:#09x}")

    trim, codes = outcome["trim"], outcome["codes"][8]
    step = plant.full_scale_ps(trim) / 63
    found = plant.residuals("ck", codes, trim)["half_periods_ps"]
    exact = settle(knob_nulls(plant, "ck", trim), codes)
    paired = settle(pair_knobs(plant, trim), codes)
    before = plant.residuals("ck", paired, trim)["half_periods_ps"]
    worst = max(abs(h - 50.0) for h in found) / step
    worst_before = max(abs(h - 50.0) for h in before) / step
    checks.record.update({"ck_codes": codes, "ck_exact_codes": exact, "ck_pair_codes": paired, "step_ps": step,
                          "half_periods_ps": found, "pair_half_periods_ps": before,
                          "worst_steps": worst, "pair_worst_steps": worst_before})
    knob_check(checks, plant, outcome)

    # Each half period keeps half a step from its own compare and a quarter from the I duty knob's
    checks.expect(worst <= 0.75, f"half periods {[round(h, 3) for h in found]} ps, {worst:.2f} steps off 50 ps")
    checks.expect(worst_before > 1.0,
                  f"the DQ knobs leave only {worst_before:.2f} steps here, so the case stacks nothing")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def deemphasis_7(dut):
    checks = Checks("deemphasis_7")
    plant = Plant(plant_data("tt"))
    codes = {}
    await start(dut)
    for setting in (0, 0xFFFFFF):
        await reset(dut)
        apb = Apb(dut)
        await apb.write(DEEMPHASIS, setting)
        detector = Detector(dut, plant, seed=3)
        task = cocotb.start_soon(detector.run())
        outcome = await correct(dut, apb)
        task.cancel()
        check_run(checks, outcome, detector)
        checks.expect(outcome["pin_errors"] == 0, f"PIN_ERRORS {outcome['pin_errors']:#09x} at {setting:#x}")
        codes[setting] = outcome["codes"]
        checks.expect(int(dut.deemphasis.value) == setting, f"de-emphasis port not back to {setting:#x} when idle")
    checks.record["codes"] = codes[0]
    checks.record["codes_at_7"] = codes[0xFFFFFF]
    checks.expect(codes[0] == codes[0xFFFFFF], "codes at de-emphasis 7 differ from those at 0")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def timeout(dut):
    # 200 cycles is under five conversions, so no pin can finish
    checks = Checks("timeout")
    await start(dut)
    apb = Apb(dut)
    await apb.write(TIMEOUT, 200)
    detector = Detector(dut, Plant(plant_data("tt")))
    cocotb.start_soon(detector.run())
    outcome = await correct(dut, apb)
    check_run(checks, outcome, detector)
    record(checks, outcome, detector)
    checks.expect(outcome["timeouts"] == list(PIN_NAMES), f"time-outs on {outcome['timeouts']}, every pin expected")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def checker_realign(dut):
    # received symbols two UI off the sent words, as from a receive divider started in its other state
    checks = Checks("checker_realign")
    await start(dut)
    apb = Apb(dut)
    receiver = Receiver(dut, pin=0, shift=2)
    cocotb.start_soon(receiver.run())
    await apb.write(CTRL, PRBS | CHECKER)
    await Timer(64 * WORD_PS, unit="ps")
    before = await apb.read(ERROR_COUNT)
    locked_before = bool(await apb.read(STATUS) & LOCKED)
    await apb.write(CTRL, PRBS | CHECKER | REALIGN)
    await Timer(128 * WORD_PS, unit="ps")
    after = await apb.read(ERROR_COUNT)
    checked = await apb.read(BITS_CHECKED)
    locked = bool(await apb.read(STATUS) & LOCKED)
    checks.record.update({"errors_before": before, "errors_after": after, "bits_checked": checked,
                          "locked_before": locked_before, "locked": locked})
    checks.expect(before > 0, "no errors counted before the realign")
    checks.expect(not locked_before, "LOCKED before any realign")
    checks.expect(locked, "LOCKED clear after the realign")
    checks.expect(after == 0, f"{after} errors after the realign")
    checks.expect(checked >= 32 * 100, f"only {checked} bits checked after the realign")
    await apb.write(CTRL, PRBS)
    await wait_cycles(dut, 4)
    checks.finish()


async def receive_run(dut, name: str, receiver: Receiver, control: int = PRBS | CHECKER, words: int = 128):
    """Realign on the receiver's stream, let it run for some words, and read the checker."""
    checks = Checks(name)
    apb = Apb(dut)
    cocotb.start_soon(receiver.run())
    await apb.write(CTRL, control)
    await Timer(16 * WORD_PS, unit="ps")
    await apb.write(CTRL, control | REALIGN)
    await Timer(words * WORD_PS, unit="ps")
    return checks, apb


async def checker_figures(apb: Apb) -> dict:
    return {"errors": await apb.read(ERROR_COUNT), "bits": await apb.read(BITS_CHECKED),
            "locked": bool(await apb.read(STATUS) & LOCKED)}


@cocotb.test(**CASE_TIME)
async def receive_half_word_late(dut):
    # the receive word clock half a word behind clk_word, then one bit inverted in one word
    await start(dut)
    receiver = Receiver(dut, pin=0, phase_ps=WORD_PS / 2)
    checks, apb = await receive_run(dut, "receive_half_word_late", receiver)
    clean = await checker_figures(apb)
    receiver.flips[receiver.words + 4] = 9
    await Timer(32 * WORD_PS, unit="ps")
    flipped = await checker_figures(apb)
    checks.record.update({"clean": clean, "one_flip": flipped})
    checks.expect(clean["locked"], "LOCKED clear on a clean stream")
    checks.expect(clean["errors"] == 0, f"{clean['errors']} errors on a clean stream")
    checks.expect(clean["bits"] >= 32 * 100, f"only {clean['bits']} bits checked")
    checks.expect(flipped["errors"] == 1, f"one inverted bit counted {flipped['errors']} times")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def receive_clock_moving(dut):
    # The receive clock moves one strobe step (1.5 ps) a word over the strobe line's 128 codes
    # and back, as a sweep does, after a realign at one end.
    await start(dut)
    receiver = Receiver(dut, pin=0, phase_ps=150.0)
    checks, apb = await receive_run(dut, "receive_clock_moving", receiver, words=16)
    for drift in (1.5, -1.5):
        receiver.drift_ps = drift
        await Timer(128 * WORD_PS, unit="ps")
    receiver.drift_ps = 0.0
    await Timer(8 * WORD_PS, unit="ps")
    figures = await checker_figures(apb)
    checks.record.update(figures)
    checks.expect(figures["locked"], "LOCKED clear while the receive clock moved")
    checks.expect(figures["errors"] == 0, f"{figures['errors']} errors while the receive clock moved")
    checks.expect(figures["bits"] >= 32 * 260, f"only {figures['bits']} bits checked")
    checks.finish()


async def no_lock(dut, name: str, receiver_dead: bool, control: int):
    await start(dut)
    receiver = Receiver(dut, pin=0, dead=receiver_dead)
    checks, apb = await receive_run(dut, name, receiver, control=control)
    # stop counting so that both counters are read at the same word
    await apb.write(CTRL, control & ~CHECKER)
    await wait_cycles(dut, 8)
    figures = await checker_figures(apb)
    checks.record.update(figures)
    checks.expect(not figures["locked"], "LOCKED on a stream of zeros")
    checks.expect(figures["bits"] >= 32 * 100, f"only {figures['bits']} bits checked")
    checks.expect(figures["errors"] == figures["bits"],
                  f"{figures['errors']} errors in {figures['bits']} bits checked without lock")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def checker_dead_receiver(dut):
    await no_lock(dut, "checker_dead_receiver", receiver_dead=True, control=PRBS | CHECKER)


@cocotb.test(**CASE_TIME)
async def checker_prbs_off(dut):
    await no_lock(dut, "checker_prbs_off", receiver_dead=False, control=CHECKER)


def receive_data(corner: str, **changes) -> dict:
    """The corner's plant with its receive clock from the rxpath bench (tests/cases/receive_clock_*.json)."""
    data = copy.deepcopy(plant_data(corner))
    clock = json.loads((CASES / f"receive_clock_{corner}.json").read_text())
    clock.update(changes)
    data["receive_clock"] = clock
    return data


def receive_plant(corner: str, **changes) -> Plant:
    return Plant(with_slicers(receive_data(corner, **changes), corner))


# Slicer offsets of the cases that run the whole receiver calibration, in mV, slicer s =
# 3 x phase + threshold. Each was drawn once with the mismatch bench's sigma at its threshold
# (4.60, 3.64 and 7.43 mV at the low, middle and high one, tt, schematic, commit d6611d0) by
# numpy's default_rng with seed 1, 2 and 3 for tt, ss and ff, rounded and typed in.
SLICER_OFFSETS_MV = {
    "tt": [1.6, 3.0, 2.5, -6.0, 3.3, 3.3, -2.5, 2.1, 2.7, 1.4, 0.1, 4.1],
    "ss": [0.9, -1.9, -3.1, -11.2, 6.6, 8.5, -1.5, 2.8, 2.1, -2.5, 3.6, -2.3],
    "ff": [9.4, -9.3, 3.1, -2.6, -1.6, -1.6, -9.3, -0.8, -6.4, 15.3, 0.8, -2.6],
}
SLICER_NOISE_MV = 0.4


def with_slicers(data: dict, corner: str, offsets_mv: list[float] | None = None,
                 noise_mv: float = SLICER_NOISE_MV) -> dict:
    """Plant data with a slicers section: the corner's offsets unless given, and the trim table of the
    slicer testbench's tt run. The cases hold no ss or ff table, so those corners take the tt one too.
    Their steps (0.58 to 0.94 mV at ss, 0.37 to 0.92 mV at ff against 0.51 to 0.92 mV at tt) move
    the codes found but not the sequence that the training cases judge."""
    table = json.loads((CASES / "slicer_trim_tt.json").read_text())
    offsets = list(SLICER_OFFSETS_MV[corner] if offsets_mv is None else offsets_mv)
    data["slicers"] = {"offset_mv": offsets, "trim_mv": table["trim_mv"], "noise_mv": noise_mv}
    source = "typed in" if offsets_mv is None else "set"
    data["generator"] += (f"; slicer offsets {source} in tb/test_logic.py, trim table (the tt one at every corner) "
                          f"from {table['generator']}")
    return data


# The two-section low-pass behind each XOR settles with a slow time constant of 2.6 RC, 7.5 ns
# at ss, so 60 ns leave 0.03 % of a change.
DUTY_SETTLE_PS = 60_000
DUTY_STROBES = 12


def check_duty_search(checks: Checks, label: str, outcome: dict, responder: DutyResponder, strobes: int):
    best = responder.best_code()
    checks.record[f"{label}_duty"] = {**outcome, "best_code": best}
    checks.expect(outcome["began"] and outcome["finished"], f"{label}: the duty search did not run to its end")
    checks.expect(outcome["code"] == outcome["port_code"], f"{label}: DUTY_TRIM reads {outcome['code']}, "
                  f"the port {outcome['port_code']}")
    checks.expect(abs(outcome["code"] - best) <= 1, f"{label}: duty code {outcome['code']}, best {best}")
    checks.expect(responder.strobes == strobes, f"{label}: {responder.strobes} compares, {strobes} expected")
    checks.expect(responder.swapped_strobes == strobes // 2, f"{label}: {responder.swapped_strobes} swapped compares")
    checks.expect(responder.unknown_inputs == 0, f"{label}: {responder.unknown_inputs} compares with unknown inputs")
    settle = responder.shortest_settle_ps
    checks.expect(settle is not None and settle >= DUTY_SETTLE_PS, f"{label}: a compare came {settle} ps after a change")


def check_slicer_codes(checks: Checks, label: str, plant: Plant, codes: list[int], beyond_reach: tuple = ()):
    """Every slicer in reach within half its step plus the noise of zero; one beyond reach at the end it ran into."""
    slicers = plant.slicers()
    _, high = slicers.reach_mv()
    for slicer, code in enumerate(codes):
        if slicer in beyond_reach:
            end = 0 if slicers.offset_mv[slicer] > high else 127
            checks.expect(code == end, f"{label}: slicer {slicer} beyond reach at code {code}, not {end}")
            continue
        residual = slicers.residual_mv(slicer, code)
        allowed = slicers.step_mv(code) / 2 + slicers.noise_mv
        checks.expect(abs(residual) <= allowed, f"{label}: slicer {slicer} left {residual:+.3f} mV at code {code}, "
                      f"{allowed:.3f} mV allowed")


def check_slicer_plant(checks: Checks, answer: SlicerPlant):
    checks.expect(answer.decisions > 0, "no slicer decision was asked for")
    checks.expect(answer.termination_on == 0, f"termination on for {answer.termination_on} calibrating cycles")
    checks.expect(answer.joined == 0, f"two thresholds on the pad for {answer.joined} cycles")
    checks.expect(answer.unknown_inputs == 0, f"{answer.unknown_inputs} cycles with unknown trims or switches")


async def slicer_trim_between(dut, apb: Apb, checks: Checks, plant: Plant, answer: SlicerPlant,
                              responder: DutyResponder):
    """The slicer calibration after the first duty search: it must find the search idle and leave its code."""
    code = int(dut.duty_code.value)
    strobes = responder.strobes
    checks.expect(not await apb.read(DUTY_TRIM) & DUTY_BUSY, "the slicer trim started with the duty search running")
    duty_changes = {"count": 0, "watching": True}

    async def watch_duty():
        while duty_changes["watching"]:
            await First(ValueChange(dut.duty_code), ValueChange(dut.duty_swap))
            duty_changes["count"] += int(duty_changes["watching"])

    cocotb.start_soon(watch_duty())
    outcome = await calibrate_slicers(dut, apb)
    duty_changes["watching"] = False
    checks.record["slicer_trim"] = outcome
    checks.expect(outcome["began"] and outcome["done"], f"slicer calibration began {outcome['began']}, "
                  f"done {outcome['done']}")
    checks.expect(outcome["codes"] == outcome["port_codes"], "slicer trim registers differ from the slicer ports")
    checks.expect(outcome["range_errors"] == [], f"range errors on slicers {outcome['range_errors']}")
    check_slicer_codes(checks, "slicer trim", plant, outcome["codes"])
    check_slicer_plant(checks, answer)
    checks.expect(duty_changes["count"] == 0, f"the duty code or swap changed {duty_changes['count']} times "
                  "during the slicer trim")
    checks.expect(responder.strobes == strobes, "the duty sensor was strobed during the slicer trim")
    checks.expect(int(dut.duty_code.value) == code, "the duty code moved during the slicer trim")


async def receive_sequence(dut, name: str, plant: Plant, sweep_code: int, offset_mv: float | None = None):
    """Correction, duty search, slicer trim, strobe sweep result, and the duty search once more."""
    checks = Checks(name)
    await start(dut)
    apb = Apb(dut)
    detector = Detector(dut, plant)
    responder = DutyResponder(dut, plant, offset_mv=offset_mv)
    answer = SlicerPlant(dut, plant)
    cocotb.start_soon(detector.run())
    cocotb.start_soon(responder.run())
    cocotb.start_soon(answer.run())
    checks.expect(int(dut.duty_code.value) == 32, f"duty code {int(dut.duty_code.value)} after reset, 32 expected")

    outcome = await correct(dut, apb)
    check_run(checks, outcome, detector)
    checks.expect(outcome["pin_errors"] == 0, f"PIN_ERRORS {outcome['pin_errors']:#09x}")
    checks.expect(responder.strobes == 0, "the duty sensor was strobed during the correction")

    first = await duty_search(dut, apb)
    check_duty_search(checks, "first", first, responder, DUTY_STROBES)
    await slicer_trim_between(dut, apb, checks, plant, answer, responder)

    # the sweep's pick, walked one step a cycle by the logic
    await apb.write(STROBE, sweep_code)
    await wait_cycles(dut, 160)
    checks.expect(int(dut.strobe_code.value) == sweep_code, f"strobe code {int(dut.strobe_code.value)}, "
                  f"{sweep_code} written")
    second = await duty_search(dut, apb)
    check_duty_search(checks, "second", second, responder, 2 * DUTY_STROBES)
    return checks, first, second


@cocotb.test(**CASE_TIME)
async def receive_duty_sequence(dut):
    # The strobe sweep's pick at 120 moves the path's own duty, so the second search must follow
    plant = receive_plant("tt")
    checks, first, second = await receive_sequence(dut, "receive_duty_sequence", plant, 120, offset_mv=5.0)
    checks.expect(not first["at_limit"] and not second["at_limit"], "STATUS flags a duty trim at its limit")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def receive_duty_limit(dut):
    # 20 ps of path error is beyond the trim, so the search ends at code 0 and says so
    data = json.loads((CASES / "receive_clock_tt.json").read_text())
    plant = receive_plant("tt", path_ps=[x + 20.0 for x in data["path_ps"]])
    checks, first, second = await receive_sequence(dut, "receive_duty_limit", plant, 64)
    checks.expect(first["code"] == 0 and first["at_limit"], f"duty code {first['code']}, at limit {first['at_limit']}")
    checks.finish()


def plant_with_ranges(corner: str, ranges: list[float]) -> Plant:
    data = copy.deepcopy(plant_data(corner))
    data["delay_line_ps"] = {str(t): [round(span * code / 63, 4) for code in range(64)] for t, span in enumerate(ranges)}
    data["generator"] += f"; full scales {ranges} ps set by tb/test_logic.py"
    return Plant(data)


# Pins time out soon after the trim, since only the trim is judged here.
TRIM_ONLY_TIMEOUT = 300

# The trim reads 8 swing readings, then 4 a trim, of four conversions each.
TRIM_3_FIRST_CONVERSION = 4 * (8 + 3 * 4)


async def trim_only(dut, name: str, ranges: list[float], picked: int, outside: bool):
    plant = plant_with_ranges("tt", ranges)
    checks, outcome = await faulty(dut, name, plant, trim=5, timeout=TRIM_ONLY_TIMEOUT)
    checks.expect(bool(outcome["status"] & TRIM_OUTSIDE) == outside,
                  f"STATUS {outcome['status']:#x}, a trim outside the window {'' if outside else 'not '}expected")
    checks.expect(not outcome["status"] & TRIM_FAILED, "STATUS shows a failed trim")
    checks.expect(outcome["trim"] == picked, f"TRIM {outcome['trim']}, trim {picked} expected")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def trim_bad_conversion(dut):
    # one conversion reads 0 halfway through trim 3, the one the rule picks at tt (26.0 ps)
    checks, outcome = await faulty(dut, "trim_bad_conversion", Plant(plant_data("tt")), trim=5,
                                   timeout=TRIM_ONLY_TIMEOUT, bad_conversion=TRIM_3_FIRST_CONVERSION + 5)
    checks.expect(outcome["status"] & TRIM_FAILED, f"STATUS {outcome['status']:#x} shows no failed trim")
    checks.expect(not outcome["status"] & TRIM_OUTSIDE, "STATUS shows a trim outside the window")
    checks.expect(outcome["trim"] == 5, f"TRIM {outcome['trim']} after the failed trim, 5 before it")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def trim_rule_floor(dut):
    # 24.1 ps lies inside 24 to 31.5 ps but under the rule's 24.5 ps, so the next trim is kept
    await trim_only(dut, "trim_rule_floor", [18.0, 21.0, 24.1, 27.2, 30.5, 34.0, 38.0, 42.0], 3, False)


@cocotb.test(**CASE_TIME)
async def trim_outside_window(dut):
    # neighbouring trims 22.5 and 34.3 ps apart: the rule keeps the second, above 31.5 ps
    await trim_only(dut, "trim_outside_window", [15.0, 18.0, 22.5, 34.3, 38.0, 42.0, 46.0, 50.0], 3, True)


@cocotb.test(**CASE_TIME)
async def trim_short_line(dut):
    # no trim reaches 24.5 ps, so the last one is kept and flagged
    await trim_only(dut, "trim_short_line", [10.0, 11.5, 13.0, 14.5, 16.5, 18.5, 21.0, 23.6], 7, True)


async def sent_symbols(dut, words: int) -> list[list[int]]:
    """The symbols of every DQ pin over some whole words, taken on the serializer's rising edge."""
    streams = [[] for _ in range(8)]
    await RisingEdge(dut.clk)
    for _ in range(2 * words):
        await RisingEdge(dut.clk_word)
        for p in range(8):
            msb, lsb = bits(dut.word_msb.value, 16 * p, 16), bits(dut.word_lsb.value, 16 * p, 16)
            streams[p].extend(2 * bits(msb, b, 1) + bits(lsb, b, 1) for b in range(16))
    return streams


def is_prbs15(symbols: list[int]) -> bool:
    stream = [bit for s in symbols for bit in (s >> 1, s & 1)]
    return len(stream) > 30 and all(stream[n] == stream[n - 14] ^ stream[n - 15] for n in range(15, len(stream)))


@cocotb.test(**CASE_TIME)
async def pattern_register(dut):
    checks = Checks("pattern_register")
    await start(dut)
    apb = Apb(dut)
    plant = Plant(plant_data("tt"))
    settings = [PRBS_MODE, PAD_CLOCK_1100, PAD_CLOCK_0110, CLOCK_1010, STAIRCASE, FIXED_SYMBOL | 2 << 4,
                FIXED_SYMBOL | 3 << 4, 7 | 1 << 4]
    for p, setting in enumerate(settings):
        await apb.write(PATTERN_BASE + 4 * p, setting | 0xFFFF_FFC8)
    readback = [await apb.read(PATTERN_BASE + 4 * p) for p in range(8)]
    checks.expect(readback == settings, f"PATTERN reads {readback}, {settings} written")
    await wait_cycles(dut, 4)
    streams = await sent_symbols(dut, 8)

    expected = {1: [3, 3, 0, 0], 2: [0, 3, 3, 0], 3: [3, 0, 3, 0], 5: [2] * 4, 6: [3] * 4, 7: [1] * 4}
    for p, slots in expected.items():
        checks.expect(streams[p] == slots * (len(streams[p]) // 4), f"dq{p} sends {streams[p][:8]}, not {slots}")
    checks.expect(is_prbs15(streams[0]), "dq0 does not send PRBS-15")
    # the staircase holds each level for one word of 32 symbols, whatever half word the record began on
    halves = [streams[4][16 * h:16 * h + 16] for h in range(16)]
    checks.expect(all(half == [half[0]] * 16 for half in halves), "a staircase half word holds more than one level")
    first = 1 if halves[0][0] != halves[1][0] else 0
    levels = [halves[h][0] for h in range(first, 16, 2)]
    steps = [(b - a) % 4 for a, b in zip(levels, levels[1:])]
    paired = all(halves[h][0] == halves[h + 1][0] for h in range(first, 15, 2))
    checks.expect(paired and steps == [1] * len(steps), f"staircase levels {levels} do not climb one a word")

    # what the detector stand-in reads from each pin's half word
    codes = port_codes(dut)
    for p in range(8):
        msb, lsb = bits(dut.word_msb.value, 16 * p, 16), bits(dut.word_lsb.value, 16 * p, 16)
        pattern = word_pattern(msb, lsb)
        if p == 0:
            checks.expect(pattern is None, "the PRBS half word reads as a 4-UI pattern")
            continue
        checks.expect(pattern is not None, f"dq{p}'s half word does not read as a 4-UI pattern")
        if pattern and p in (4, 5, 6, 7):
            level = plant.average(p, pattern, codes[p], 0)
            checks.expect(abs(level - plant.pin(p).level_v[pattern[0]]) < 1e-9,
                          f"dq{p} level {pattern[0]} averages {level:.4f} V")

    # CTRL[1] sends PRBS on every pin whatever PATTERN holds
    await apb.write(CTRL, PRBS)
    await wait_cycles(dut, 4)
    streams = await sent_symbols(dut, 4)
    checks.expect(all(is_prbs15(stream) for stream in streams), "CTRL[1] did not put PRBS-15 on every pin")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def registers_and_reset(dut):
    checks = Checks("registers_and_reset")
    await start(dut)
    apb = Apb(dut)

    async def expect_read(address: int, wanted: int):
        value = await apb.read(address)
        checks.expect(value == wanted, f"{address:#05x} reads {value:#x}, {wanted:#x} expected")

    async def expect_error(address: int):
        try:
            await apb.read(address)
        except RuntimeError:
            return
        checks.expect(False, f"{address:#05x} answered without pslverr")

    async def reset_values():
        for address, wanted in ((CTRL, 0), (STATUS, 0), (TRIM, 0), (THRESHOLDS, 0x0035_200B), (TIMEOUT, 16384),
                                (STROBE, 0), (CYCLES, 0), (PATTERN_BASE + 28, 0), (CODE_BASE + 0x8C, 32),
                                (DUTY_TRIM, 32)):
            await expect_read(address, wanted)

    # reset values, unmapped addresses, read-only registers, ports
    await reset_values()
    for address in (0x02C, 0x03C, 0x060, 0x190):
        await expect_error(address)
    await apb.write(STATUS, 0xFFFF_FFFF)
    await apb.write(CYCLES, 0xFFFF_FFFF)
    await expect_read(STATUS, 0)
    await expect_read(CYCLES, 0)
    await apb.write(CODE_BASE + 0x14, 17)
    await expect_read(CODE_BASE + 0x14, 17)
    checks.expect(port_codes(dut)[1][1] == 17, "CODE of dq1 Q not on delay_code")
    await apb.write(THRESHOLDS, 0x0030_2010)
    await wait_cycles(dut, 1)
    checks.expect(int(dut.threshold_code.value) == (0x30 << 12 | 0x20 << 6 | 0x10), "THRESHOLDS not on threshold_code")
    await apb.write(CTRL, 0x16)
    await expect_read(CTRL, 0x16)
    await apb.write(CTRL, 0)
    await apb.write(TRIM, 0xF)
    await expect_read(TRIM, 7)
    checks.expect(int(dut.delay_trim.value) == 7, "TRIM not on delay_trim")
    await apb.write(TRIM, 0)

    # the strobe code walks one code a cycle, whatever the write
    walk = []

    async def watch_strobe():
        while True:
            await RisingEdge(dut.clk)
            walk.append(int(dut.strobe_code.value))

    watcher = cocotb.start_soon(watch_strobe())
    await apb.write(STROBE, 100)
    await wait_cycles(dut, 110)
    await apb.write(STROBE, 3)
    await wait_cycles(dut, 110)
    watcher.cancel()
    jumps = [abs(b - a) for a, b in zip(walk, walk[1:])]
    checks.expect(max(jumps) == 1 and walk[-1] == 3 and 100 in walk,
                  f"strobe code jumped by up to {max(jumps)} and ended at {walk[-1]}")

    # writes while a correction runs: TRIM, CODE and a second start are dropped
    detector = Detector(dut, Plant(plant_data("tt")))
    cocotb.start_soon(detector.run())
    await apb.write(CTRL, START)
    await wait_cycles(dut, 100)
    await apb.write(TRIM, 6)
    await apb.write(CODE_BASE + 0x8C, 5)
    cycles_before = await apb.read(CYCLES)
    await apb.write(CTRL, START)
    await wait_cycles(dut, 20)
    status = await apb.read(STATUS)
    cycles_after = await apb.read(CYCLES)
    checks.expect(status & 1, "busy fell after the writes")
    checks.expect(await apb.read(TRIM) != 6, "a TRIM write was taken while busy")
    checks.expect(port_codes(dut)[8][3] != 5, "a CODE write was taken while busy")
    checks.expect(cycles_after > cycles_before, f"CYCLES went from {cycles_before} to {cycles_after}: restarted")

    # a reset in the middle of the correction
    await reset(dut)
    checks.expect(int(dut.busy.value) == 0 and int(dut.detector_select.value) == 0, "still busy after a reset")
    checks.expect(int(dut.strobe_code.value) == 0 and int(dut.deemphasis.value) == 0, "receiver settings kept")
    await reset_values()

    # and a correction after it, cut short by the time-out
    await apb.write(TIMEOUT, TRIM_ONLY_TIMEOUT)
    outcome = await correct(dut, apb)
    check_run(checks, outcome, detector)
    checks.expect(outcome["timeouts"] == list(PIN_NAMES), f"time-outs on {outcome['timeouts']}, every pin expected")
    checks.finish()


# Training: the firmware on the register shim, with the plant and the receive side's eye.

EYES = CASES / "strobe_eye.json"
# The chosen code's distance from the nearest eye centre. The sweep finds each window edge to
# one code and the firmware takes the lower of two middle codes, so it lands within about one
# code (0.02 UI or less) of the centre; 0.05 UI still leaves 0.12 UI on the narrow side at ss.
EYE_CENTRE_LIMIT_UI = 0.05
FINAL_BITS = 8192


def training_errors(pin_errors: list[tuple[str, str]], slicer_errors: list[tuple[str, int, int]]) -> list[str]:
    return ([f"{kind} error on {pin}, its codes left as they are" for pin, kind in pin_errors] +
            [f"range error on slicer {slicer} ({when}), its trim left at code {code}"
             for when, slicer, code in slicer_errors])


async def training(dut, name: str, corner: str = "tt", plant: Plant | None = None, shift: int = 0,
                   centre_code: float | None = None, arguments: tuple = (), pin_errors: tuple = (),
                   beyond_reach: tuple = ()):
    """Reset, then the firmware's whole training through the shim; the case's checks on what it left."""
    checks = Checks(name)
    await start(dut)
    apb = Apb(dut)
    plant = plant or receive_plant(corner)
    detector = Detector(dut, plant)
    cocotb.start_soon(detector.run())
    answer = SlicerPlant(dut, plant)
    cocotb.start_soon(answer.run())
    try:
        responder = DutyResponder(dut, plant)
        cocotb.start_soon(responder.run())
    except ValueError:
        responder = None
    eye = StrobeEye.from_case(corner, EYES, centre_code)
    receiver = EyeReceiver(dut, eye, shift=shift)
    walk = {"largest": 0, "last": 0, "receiving": False}

    # The receive side starts with the first PRBS, since nothing before it reaches the checker,
    # and so Python stays out of the correction.
    def start_receiving(address: int, data: int):
        if address == CTRL and data & PRBS and not walk["receiving"]:
            walk["receiving"] = True
            cocotb.start_soon(receiver.run())

    async def watch_strobe():
        while True:
            await ValueChange(dut.strobe_code)
            code = int(dut.strobe_code.value)
            walk["largest"] = max(walk["largest"], abs(code - walk["last"]))
            walk["last"] = code

    cocotb.start_soon(watch_strobe())
    folder = Path(os.environ["AKAPAM_RESULTS"]).parent if "AKAPAM_RESULTS" in os.environ else Path.cwd()
    shim = await Shim(apb, ["--final-bits", str(FINAL_BITS), *arguments], folder, on_write=start_receiving).run()

    # the firmware's run
    calibrations = ["start"] if "--skip-correction" in arguments else ["corrected", "chosen"]
    _, high = plant.slicers().reach_mv()
    slicer_errors = [(when, slicer, 0 if plant.slicers().offset_mv[slicer] > high else 127)
                     for when in calibrations for slicer in beyond_reach]
    expected_errors = training_errors(list(pin_errors), slicer_errors)
    checks.record.update({"training_us": shim.training_us, "exit_code": shim.exit_code, "requests": len(shim.traffic),
                          "reports": shim.reports, "eye_ui_codes": eye.ui_codes})
    checks.expect(shim.problem is None, f"shim: {shim.problem}")
    checks.expect(shim.errors_sent == len(expected_errors),
                  f"firmware sent done with {shim.errors_sent} errors, {len(expected_errors)} expected")
    checks.expect(shim.exit_code == (1 if expected_errors else 0), f"firmware exit code {shim.exit_code}")
    reported_errors = [" ".join(words) for words in shim.reported("error")]
    checks.expect(reported_errors == expected_errors, f"firmware reported errors {reported_errors}")
    reported_pins = [tuple(words) for words in shim.reported("pin_error")]
    checks.expect(reported_pins == list(pin_errors), f"pin errors reported {reported_pins}, {list(pin_errors)} expected")
    check_detector(checks, detector)

    # the chosen code
    chosen = shim.reported("chosen")
    code = int(chosen[0][0]) if len(chosen) == 1 else None
    port_strobe = int(dut.strobe_code.value)
    checks.record.update({"chosen": code, "window": shim.reported("window"), "closed_words": receiver.closed_words})
    checks.expect(code is not None, "no chosen code reported")
    if code is not None:
        distance = abs(eye.phase_ui(code))
        checks.record["centre_distance_ui"] = distance
        checks.expect(distance <= EYE_CENTRE_LIMIT_UI,
                      f"chosen code {code} lies {distance:.3f} UI from the eye centre, limit {EYE_CENTRE_LIMIT_UI}")
        checks.expect(port_strobe == code, f"strobe_code {port_strobe} is not the chosen code {code}")
    final = shim.reported("final_count")
    count = [int(value) for value in final[0]] if len(final) == 1 else None
    checks.record["final_count"] = count
    checks.expect(count is not None and count[0] == 0 and count[1] >= FINAL_BITS,
                  f"final checker count {count}, 0 errors in at least {FINAL_BITS} bits expected")
    checks.expect(eye.is_open(port_strobe), f"the eye model is closed at the final strobe code {port_strobe}")

    # the duty search after the correction and again at the chosen code
    duty = shim.reported("duty_trim")
    checks.record["duty_trim"] = duty
    searches = [] if "--skip-correction" in arguments else ["corrected", "chosen"]
    checks.expect([words[0] for words in duty] == searches, f"duty searches reported {duty}")
    if responder is not None and len(duty) == 2:
        best = responder.best_code()
        checks.record["duty_best_code"] = best
        checks.expect(abs(int(duty[1][1]) - best) <= 1, f"duty code {duty[1][1]} at the chosen strobe, best {best}")
        checks.expect(int(dut.duty_code.value) == int(duty[1][1]), "DUTY_TRIM read back differs from duty_code")

    # the slicer trims after each duty search, or once at the start
    trims = shim.reported("slicer_trim")
    checks.record["slicer_trim"] = trims
    checks.expect([words[0] for words in trims] == calibrations, f"slicer calibrations reported {trims}")
    for words in trims:
        codes = [int(word) for word in words[1:]]
        checks.expect(len(codes) == SLICER_COUNT, f"slicer calibration ({words[0]}) reported {len(codes)} codes")
        check_slicer_codes(checks, f"slicer trim ({words[0]})", plant, codes, beyond_reach)
    ports = [bits(dut.slicer_trim.value, s * SLICER_BITS, SLICER_BITS) for s in range(SLICER_COUNT)]
    checks.expect(bool(trims) and [int(word) for word in trims[-1][1:]] == ports,
                  f"the last slicer codes reported differ from the slicer ports {ports}")
    reported_slicers = [tuple(words) for words in shim.reported("slicer_error")]
    checks.expect(reported_slicers == [(when, str(slicer)) for when, slicer, _ in slicer_errors],
                  f"slicer errors reported {reported_slicers}")
    check_slicer_plant(checks, answer)

    # read-back against the logic's ports
    reported_codes = {words[0]: [int(value) for value in words[1:]] for words in shim.reported("code")}
    ports = port_codes(dut)
    checks.expect(reported_codes == {PIN_NAMES[p]: ports[p] for p in range(9)}, "codes read back differ from delay_code")
    single = {key: shim.reported(key) for key in ("trim", "strobe", "pin_errors")}
    checks.expect(single["trim"] == [[str(int(dut.delay_trim.value))]], f"TRIM read back {single['trim']}")
    checks.expect(single["strobe"] == [[str(port_strobe)]], f"STROBE read back {single['strobe']}")
    fields = {"range": 0, "detector": 9, "timeout": 18}
    expected_mask = sum(1 << (fields[kind] + PIN_NAMES.index(pin)) for pin, kind in pin_errors)
    mask = int(single["pin_errors"][0][0], 16) if len(single["pin_errors"]) == 1 else None
    checks.expect(mask == expected_mask, f"PIN_ERRORS read back {single['pin_errors']}, {expected_mask:#x} expected")
    checks.record["codes"] = ports

    # one step a write, and a realign before every count
    steps = strobe_walk(shim.traffic)
    checks.record["strobe_walk"] = {"largest_step": steps["largest_step"], "unaligned": steps["unaligned"]}
    checks.expect(steps["largest_step"] == 1, f"a STROBE write moved the code by {steps['largest_step']}")
    checks.expect(walk["largest"] <= 1, f"strobe_code jumped by {walk['largest']}")
    checks.expect(sorted(set(steps["counted"])) == list(range(128)), "the sweep did not count at every code")
    checks.expect(not steps["unaligned"], f"counts with no realign at codes {steps['unaligned'][:8]}")
    checks.finish()


@cocotb.test(**CASE_TIME)
async def training_tt(dut):
    await training(dut, "training_tt", "tt", arguments=("--trace-codes",))


@cocotb.test(**CASE_TIME)
async def training_ss(dut):
    await training(dut, "training_ss", "ss")


@cocotb.test(**CASE_TIME)
async def training_ff(dut):
    await training(dut, "training_ff", "ff")


@cocotb.test(**CASE_TIME)
async def training_divider_shifted(dut):
    # received symbols two UI off, as from a receive divider started in its other state
    await training(dut, "training_divider_shifted", "tt", shift=2, arguments=("--skip-correction",))


@cocotb.test(**CASE_TIME)
async def training_eye_at_code_0(dut):
    # an eye centred on code 0 shows only its upper half there
    await training(dut, "training_eye_at_code_0", "tt", centre_code=0.0, arguments=("--skip-correction",))


@cocotb.test(**CASE_TIME)
async def training_range_error(dut):
    # QB 40 ps late needs 32 ps against Q, more than the line's 26.0 ps, as in beyond_range
    plant = Plant(with_slicers(changed_data("tt", "dq5", clock_error_ps=[0.0, 8.0, 8.0, 40.0]), "tt"))
    await training(dut, "training_range_error", "tt", plant=plant, pin_errors=(("dq5", "range"),))


@cocotb.test(**CASE_TIME)
async def training_slicer_beyond_reach(dut):
    # slicer 10 (QB at the middle threshold) 10 mV past the trim's reach, as slicer 8 in slicer_trim
    offsets = list(SLICER_OFFSETS_MV["tt"])
    table = json.loads((CASES / "slicer_trim_tt.json").read_text())
    offsets[10] = -table["trim_mv"][0] + 10.0
    plant = Plant(with_slicers(receive_data("tt"), "tt", offsets))
    await training(dut, "training_slicer_beyond_reach", "tt", plant=plant, beyond_reach=(10,))
# 4 sigma of a 24-fin pair, whose devices are 15 mV / sqrt(24) each
FOUR_SIGMA_MV = 4 * 15 * (2 / 24) ** 0.5


def slicer_plant(offsets_mv: list[float], noise_mv: float) -> Plant:
    return Plant(with_slicers(copy.deepcopy(plant_data("tt")), "tt", offsets_mv, noise_mv))


@cocotb.test(**CASE_TIME)
async def slicer_trim(dut):
    # Slicer 0 at +4 sigma, 4 at -4 sigma, 8 far beyond the trim's reach and the rest spread
    # within 2 sigma. Every slicer in reach must end within half a step plus the noise.
    checks = Checks("slicer_trim")
    noise_mv = 0.4
    spread = [0.0, 3.1, -5.2, 7.9, 0.0, -1.4, 2.6, -8.3, 0.0, 4.4, -3.0, 6.1]
    offsets = list(spread)
    offsets[0], offsets[4] = FOUR_SIGMA_MV, -FOUR_SIGMA_MV
    plant = slicer_plant(offsets, noise_mv)
    slicers = plant.slicers()
    low, high = slicers.reach_mv()
    offsets[8] = high + 10.0
    plant = slicer_plant(offsets, noise_mv)
    slicers = plant.slicers()

    await start(dut)
    apb = Apb(dut)
    answer = SlicerPlant(dut, plant, seed=5)
    cocotb.start_soon(answer.run())
    outcome = await calibrate_slicers(dut, apb)
    residual = [slicers.residual_mv(s, code) for s, code in enumerate(outcome["codes"])]
    allowed = [slicers.step_mv(code) / 2 + noise_mv for code in outcome["codes"]]
    checks.record.update({"outcome": outcome, "offsets_mv": offsets, "residual_mv": residual,
                          "allowed_mv": allowed, "reach_mv": [low, high]})

    checks.expect(outcome["began"] and outcome["done"], f"calibration began {outcome['began']}, done {outcome['done']}")
    checks.expect(outcome["codes"] == outcome["port_codes"], "register codes differ from the slicer ports")
    checks.expect(outcome["range_errors"] == [8], f"range errors on slicers {outcome['range_errors']}, only 8 expected")
    checks.expect(outcome["codes"][8] == 0, f"slicer 8 beyond reach ended at code {outcome['codes'][8]}, not 0")
    for slicer in range(12):
        if slicer == 8:
            continue
        checks.expect(abs(residual[slicer]) <= allowed[slicer],
                      f"slicer {slicer} left {residual[slicer]:+.3f} mV at code {outcome['codes'][slicer]}, "
                      f"{allowed[slicer]:.3f} mV allowed")
    checks.expect(answer.termination_on == 0, f"termination on for {answer.termination_on} calibrating cycles")
    checks.expect(answer.joined == 0, f"two thresholds on the pad for {answer.joined} cycles")
    checks.expect(answer.unknown_inputs == 0, f"{answer.unknown_inputs} cycles with unknown trims or switches")
    checks.finish()
