#!/usr/bin/env python3
"""Logic bench: the cocotb cases and the reset test in Icarus, with the figures signoff reads."""

import argparse
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
# the runner hands its own sys.path to the simulator's Python
for folder in (str(TB), str(ROOT)):
    if folder not in sys.path:
        sys.path.insert(0, folder)

from cocotb_tools.runner import get_runner  # noqa: E402

TOPLEVEL = "akapam_bench"
RTL_TOP = "akapam_logic"
CASES = ["nominal_tt", "nominal_ss", "nominal_ff", "beyond_range", "stuck_low", "stuck_high", "noisy",
         "held_bus", "wrong_select", "iq_window", "clock_half_periods", "deemphasis_7", "timeout",
         "checker_realign", "receive_half_word_late", "receive_clock_moving", "checker_dead_receiver",
         "checker_prbs_off", "trim_bad_conversion", "trim_rule_floor", "trim_outside_window",
         "trim_short_line", "pattern_register", "registers_and_reset",
         "training_tt", "training_ss", "training_ff", "training_divider_shifted", "training_eye_at_code_0",
         "training_range_error", "training_slicer_beyond_reach", "receive_duty_sequence", "receive_duty_limit", "slicer_trim"]
NOMINAL = ["nominal_tt", "nominal_ss", "nominal_ff"]
TRAINING = [case for case in CASES if case.startswith("training_")]

# Cases that fail on the current RTL. They still run and count as failures.
MISSES: dict[str, str] = {}


class BenchError(RuntimeError):
    """The simulator, cocotb or the reset test did not run to the end."""


def rtl_directory(rtl: str | Path | None = None) -> Path:
    return Path(rtl or os.environ.get("AKAPAM_RTL") or ROOT / "rtl").resolve()


def rtl_sources(rtl: Path) -> list[Path]:
    sources = sorted(rtl.glob("*.sv"))
    if not any(source.name == f"{RTL_TOP}.sv" for source in sources):
        raise BenchError(f"{rtl} holds no {RTL_TOP}.sv")
    return sources


def work_directory(work: str | Path | None = None) -> Path:
    folder = Path(work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _runner(rtl: Path, work: Path, always: bool = False):
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(rtl) + [TB / "akapam_bench.sv"], hdl_toplevel=TOPLEVEL, build_dir=work / "sim",
                     timescale=("1ps", "1ps"), always=always, log_file=work / "build.log")
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"Icarus could not build {rtl}: see {work / 'build.log'}") from error
    return runner


def _testcases(path: Path) -> dict[str, str | None]:
    """Each test case in a cocotb results file, with its failure message or None when it passed."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cocotb left no readable results in {path}") from error
    outcomes = {}
    for case in tree.iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if case.find("skipped") is not None:
            continue
        outcomes[case.get("name")] = None if problem is None else (problem.get("message") or "failed")
    return outcomes


def run_case(rtl: Path, work: Path, case: str, environment: dict | None = None) -> dict:
    """One cocotb case in its own folder; the record it wrote, and whether it passed."""
    folder = work / case
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "records.jsonl"
    records.unlink(missing_ok=True)
    runner = _runner(rtl, work)
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        results = runner.test(test_module="test_logic", hdl_toplevel=TOPLEVEL, testcase=case,
                              build_dir=work / "sim", test_dir=folder, results_xml=str(folder / "results.xml"),
                              extra_env={"AKAPAM_RESULTS": str(records), **(environment or {})},
                              log_file=folder / "sim.log")
    except SystemExit as error:
        raise BenchError(f"{case}: the simulator stopped with {error.code}, see {folder / 'sim.log'}") from error
    outcomes = _testcases(Path(results))
    if case not in outcomes:
        raise BenchError(f"{case}: cocotb did not run it, see {folder / 'sim.log'}")
    lines = records.read_text().splitlines() if records.exists() else []
    record = json.loads(lines[-1]) if lines else {"case": case, "failed": [outcomes[case] or "no record"]}
    return {"case": case, "passed": outcomes[case] is None, "message": outcomes[case], "record": record}


def build_firmware(work: Path):
    """The training firmware, built by its own Makefile into build/firmware."""
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "firmware"], capture_output=True, text=True)
    (work / "firmware_build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise BenchError(f"the firmware did not build: see {work / 'firmware_build.log'}")


def run_cases(cases: list[str], rtl: Path, work: Path, jobs: int = 2, environment: dict | None = None) -> list[dict]:
    if set(cases) & set(TRAINING):
        build_firmware(work)
    _runner(rtl, work, always=True)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda case: run_case(rtl, work, case, environment), cases))


def reset_test(rtl: Path, work: Path) -> int:
    """Unknown output bits after reset with every input at X or random, from tb/reset_test.sv."""
    image = work / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", str(TB / "reset_test.sv"),
                            *map(str, rtl_sources(rtl))], capture_output=True, text=True)
    (work / "reset_test.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise BenchError(f"Icarus could not build the reset test: see {work / 'reset_test.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset_test.log").write_text(build.stdout + build.stderr + run.stdout + run.stderr)
    counts = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("reset_unknown_outputs =")]
    if run.returncode or len(counts) != 1 or "finished" not in run.stdout:
        raise BenchError(f"the reset test did not finish: see {work / 'reset_test.log'}")
    return int(counts[0])


def correct(plant_file: str | Path, rtl: str | Path | None = None, work: str | Path | None = None) -> dict:
    """Run the nominal correction on one plant file and return what the logic found.

    The result holds the codes of every pin (nine lists of I, Q, IB, QB), the trim, STATUS,
    PIN_ERRORS, CYCLES, correction_us, the residual skew and duty of every pin and the worst of
    each, and the list of failed checks. Raises BenchError when the simulation does not run.
    """
    plant_file = Path(plant_file).resolve()
    if not plant_file.is_file():
        raise FileNotFoundError(plant_file)
    rtl, work = rtl_directory(rtl), work_directory(work)
    _runner(rtl, work, always=True)
    outcome = run_case(rtl, work, "given_plant", {"AKAPAM_PLANT": str(plant_file)})
    record = outcome["record"]
    if "codes" not in record:
        raise BenchError(f"the correction left no codes: {outcome['message']}")
    residuals = record.get("residuals", {})
    return {
        "codes": record["codes"],
        "trim": record["trim"],
        "status": record["status"],
        "pin_errors": record["pin_errors"],
        "cycles": record["cycles"],
        "correction_us": record["correction_us"],
        "residuals": residuals.get("pins"),
        "skew_ps": residuals.get("skew_ps"),
        "duty_pct": residuals.get("duty_pct"),
        "failed": record.get("failed", []),
    }


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", help="folder of the RTL (default $AKAPAM_RTL or rtl/)")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--cases", help="comma-separated cases (default all)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("AKAPAM_JOBS", "2")))
    parser.add_argument("--no-reset-test", action="store_true")
    args = parser.parse_args()

    cases = args.cases.split(",") if args.cases else CASES
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")
    rtl, work = rtl_directory(args.rtl), work_directory(args.work)

    try:
        outcomes = run_cases(cases, rtl, work, args.jobs)
        unknown_outputs = None if args.no_reset_test else reset_test(rtl, work)
    except BenchError as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 2

    for outcome in outcomes:
        state = "passed" if outcome["passed"] else "FAILED"
        if "training_us" in outcome["record"]:
            state += f" (training {outcome['record']['training_us']:.2f} us)"
        if outcome["case"] in MISSES:
            state += f" (listed miss: {MISSES[outcome['case']]})"
        print(f"case {outcome['case']}: {state}")
        for problem in outcome["record"].get("failed", []):
            print(f"    {problem}")

    print(f"failures = {sum(not outcome['passed'] for outcome in outcomes)}")
    print(f"cases = {len(outcomes)}")
    if unknown_outputs is not None:
        print(f"reset_unknown_outputs = {unknown_outputs}")
    records = {outcome["case"]: outcome["record"] for outcome in outcomes}
    if "cycles" in records.get("nominal_tt", {}):
        print(f"correction_us = {records['nominal_tt']['correction_us']:.2f}")
    if "training_us" in records.get("training_tt", {}):
        print(f"training_us = {records['training_tt']['training_us']:.2f}")
    nominal = [records[case]["residuals"] for case in NOMINAL if "residuals" in records.get(case, {})]
    if nominal:
        print(f"skew_ps = {max(r['skew_ps'] for r in nominal):.3f}")
        print(f"duty_pct = {max(r['duty_pct'] for r in nominal):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
