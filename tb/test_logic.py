"""Cases of the logic bench: the correction FSM closed around the plant."""

import copy
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from akapam.plant import PIN_NAMES, Plant
from logic_bench import (BITS_CHECKED, CHECKER, CLK_PS, CORRECTION_CAP_CYCLES, CTRL, DEEMPHASIS, ERROR_COUNT,
                         PRBS, REALIGN, SETTLE_CYCLES, TIMEOUT, WORD_PS, Apb, Checks, CodeWatch, Detector,
                         Receiver, correct, reset, residuals, start, wait_cycles)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(os.environ.get("AKAPAM_CASES", ROOT / "tests" / "cases"))
SKEW_LIMIT_PS = 2.5
DUTY_LIMIT_PCT = 2.0
RANGE_WINDOW_PS = (24.0, 31.5)
CASE_TIME = {"timeout_time": 600, "timeout_unit": "us"}


def plant_data(corner: str) -> dict:
    return json.loads((CASES / f"plant_{corner}.json").read_text())


def changed_plant(corner: str, pin: str, **fields) -> Plant:
    data = copy.deepcopy(plant_data(corner))
    entry = data["pins"][PIN_NAMES.index(pin)]
    entry.update(fields)
    data["generator"] += f"; {pin} changed by tb/test_logic.py"
    return Plant(data)


def expected_trim(plant: Plant) -> int | None:
    inside = [t for t in range(4) if RANGE_WINDOW_PS[0] <= plant.full_scale_ps(t) <= RANGE_WINDOW_PS[1]]
    return inside[0] if len(inside) == 1 else None


def check_run(checks: Checks, outcome: dict, detector: Detector):
    checks.expect(outcome["began"], "busy never rose after start")
    checks.expect(outcome["finished"], f"busy still high after {CORRECTION_CAP_CYCLES} cycles")
    checks.expect(outcome["done"], "STATUS done not set at the end")
    checks.expect(outcome["codes"] == outcome["port_codes"], "CODE registers differ from delay_code")
    checks.expect(abs(outcome["cycles"] - outcome["busy_cycles"]) <= 2,
                  f"CYCLES reads {outcome['cycles']} but busy was high for {outcome['busy_cycles']:.0f} cycles")
    checks.expect(detector.bad_selects == 0, f"{detector.bad_selects} strobes with no pin or several selected")
    checks.expect(detector.unknown_inputs == 0, f"{detector.unknown_inputs} strobes with an unknown select or DAC")
    checks.expect(detector.deemphasis_on == 0, f"de-emphasis on at {detector.deemphasis_on} strobes")
    settle = detector.shortest_settle_cycles
    checks.expect(settle is None or settle >= SETTLE_CYCLES,
                  f"a decision came {settle:.1f} cycles after the pin's codes or pattern changed")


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

    result = residuals(plant, outcome)
    checks.record["residuals"] = result
    for pin, figures in result["pins"].items():
        if figures["skew_ps"] is not None:
            checks.expect(figures["skew_ps"] <= SKEW_LIMIT_PS, f"{pin} skew {figures['skew_ps']:.2f} ps")
        checks.expect(figures["duty_pct"] <= DUTY_LIMIT_PCT, f"{pin} duty error {figures['duty_pct']:.2f} %")
    checks.finish()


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


async def faulty(dut, name: str, plant: Plant, control: int = 0, **fault) -> tuple[Checks, dict]:
    checks = Checks(name)
    await start(dut)
    detector = Detector(dut, plant, **fault)
    cocotb.start_soon(detector.run())
    outcome = await correct(dut, Apb(dut), control=control)
    check_run(checks, outcome, detector)
    record(checks, outcome, detector)
    return checks, outcome


@cocotb.test(**CASE_TIME)
async def beyond_range(dut):
    # QB 40 ps late needs 32 ps against Q, more than the line's 25.6 ps
    plant = changed_plant("tt", "dq5", clock_error_ps=[0.0, 8.0, 8.0, 40.0])
    checks, outcome = await faulty(dut, "beyond_range", plant)
    checks.expect(outcome["range_errors"] == ["dq5"], f"range errors on {outcome['range_errors']}, dq5 expected")
    checks.expect(not outcome["detector_errors"] and not outcome["timeouts"],
                  f"other errors: detector {outcome['detector_errors']}, time-out {outcome['timeouts']}")
    checks.finish()


async def broken_detector(dut, name: str, expected: list[str], **fault):
    checks, outcome = await faulty(dut, name, Plant(plant_data("tt")), **fault)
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
    await broken_detector(dut, "noisy", list(PIN_NAMES), noise_mv=100.0)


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
    # With the bench errors alone, the duty knobs leave dq2 at Q 32 and QB 12, and the I/Q null
    # lies just below them, where a plain 6-bit search would ask QB for -4.
    checks = Checks("iq_window")
    plant = changed_plant("tt", "dq2", clock_error_ps=[0.0, 8.0, 8.0, 16.0], asymmetry_ps=[1.0] * 4)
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
        checks.expect(abs(phase_start[1] - 32) <= 2 and abs(phase_start[3] - 12) <= 2,
                      f"phase search began at Q {phase_start[1]}, QB {phase_start[3]}, not near 32 and 12")
        checks.expect(final[3] < phase_start[3], f"the I/Q null (QB {final[3]}) is not below the start")
    checks.expect(outcome["pin_errors"] == 0, f"PIN_ERRORS {outcome['pin_errors']:#09x}")
    figures = plant.residuals("dq2", final, outcome["trim"])
    checks.record["dq2"] = figures
    checks.expect(figures["skew_ps"] <= SKEW_LIMIT_PS, f"dq2 skew {figures['skew_ps']:.2f} ps")
    checks.expect(figures["duty_pct"] <= DUTY_LIMIT_PCT, f"dq2 duty error {figures['duty_pct']:.2f} %")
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
    await apb.write(CTRL, PRBS | CHECKER | REALIGN)
    await Timer(128 * WORD_PS, unit="ps")
    after = await apb.read(ERROR_COUNT)
    checked = await apb.read(BITS_CHECKED)
    checks.record.update({"errors_before": before, "errors_after": after, "bits_checked": checked})
    checks.expect(before > 0, "no errors counted before the realign")
    checks.expect(after == 0, f"{after} errors after the realign")
    checks.expect(checked >= 32 * 100, f"only {checked} bits checked after the realign")
    await apb.write(CTRL, PRBS)
    await wait_cycles(dut, 4)
    checks.finish()
