#!/usr/bin/env python3
"""Every block's short bench at the crossed corners, through signoff sim, and the summary."""

import argparse
import json
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akapam.crossed import BENCHES, CROSSINGS, LOCKED, Run, judge, missed_rows, parse_figures, summary  # noqa: E402
from akapam.ngspice import FAILURE  # noqa: E402

CONFIG = "signoff/akapam.toml"
BUILD = ROOT / "build" / "crossed"
print_lock = threading.Lock()


def result_path(bench, crossing):
    return BUILD / bench / f"{crossing}.json"


def bench_output(folder, bench):
    """The bench's own printout and the names of deck logs that report a failure. A command
    bench prints to command.log; a deck bench's printout is its ngspice log, run.log."""
    logs = sorted((folder / "spec" / bench).glob("*/command.log"))
    if not logs:
        logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{len(logs)} command or deck logs under {folder / 'spec' / bench}, one expected")
    bad = []
    for log in logs[0].parent.rglob("*.log"):
        if log.name == "command.log":
            continue
        if any(FAILURE.search(line) for line in log.read_text(errors="replace").splitlines()):
            bad.append(str(log.relative_to(folder)))
    return logs[0].read_text(errors="replace"), bad


def run_one(bench, crossing):
    folder = BUILD / bench / crossing.name
    command = ["signoff", "sim", CONFIG, bench, *crossing.arguments(), "-j", "1", "--out", str(folder)]
    with print_lock:
        print(" ".join(command), flush=True)
    (BUILD / bench).mkdir(parents=True, exist_ok=True)
    out_file = BUILD / bench / f"{crossing.name}.out"
    with open(out_file, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 reaps this child alone and gives its CPU time, ngspice runs below it included
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    output = out_file.read_text(errors="replace")

    error, figures = "", {}
    try:
        text, bad = bench_output(folder, bench)
        figures = parse_figures(text)
        if bad:
            error = "failure in " + ", ".join(bad)
    except (RuntimeError, ValueError, OSError) as problem:
        error = str(problem)
    # signoff sim also exits non-zero when the bench ran and a locked row was missed; that is a
    # result, and only an exit with no missed row counts as a crash
    missed = missed_rows(output)
    exit_code = 0 if process.returncode != 0 and missed and figures and not error else process.returncode
    if exit_code != 0 and (not error or not figures):
        # the last line of signoff's output says why a run that printed nothing stopped
        error = output.strip().splitlines()[-1] if output.strip() else "no output"
    run = Run(bench, crossing.name, exit_code, cpu_seconds, figures, error)
    result_path(bench, crossing.name).write_text(json.dumps(run.__dict__, indent=1) + "\n")
    with print_lock:
        print(f"{bench} {crossing.name}: {run.status}, {run.cpu_seconds:.0f} CPU s {error}", flush=True)
    return run


def load_runs(crossings=CROSSINGS):
    runs = []
    for bench in BENCHES:
        for crossing in crossings:
            path = result_path(bench, crossing.name)
            if path.exists():
                runs.append(Run(**json.loads(path.read_text())))
    return runs


def figure_table(runs):
    lines = ["bench,crossing,figure,value,limit,status"]
    for run in runs:
        judged = {}
        for verdict in judge(run.bench, run.figures) if run.figures else []:
            judged.setdefault(verdict.figure, []).append(verdict)
        for name, value in run.figures.items():
            verdicts = judged.get(name, [])
            limit = " and ".join(v.limit.text() for v in verdicts)
            state = "fail" if any(v.status == "fail" for v in verdicts) else ("pass" if verdicts else "")
            lines.append(f"{run.bench},{run.crossing},{name},{value:g},{limit},{state}")
        for name, verdicts in judged.items():
            if name not in run.figures and verdicts[0].value is not None:
                verdict = verdicts[0]
                lines.append(f"{run.bench},{run.crossing},{name},{verdict.value:g},{verdict.limit.text()},"
                             f"{verdict.status}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", default=",".join(BENCHES), help="benches, with commas")
    parser.add_argument("--crossing", default=",".join(c.name for c in CROSSINGS), help="crossings, with commas")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--locked", action="store_true", help="run the locked corners instead, for reference")
    parser.add_argument("--resume", action="store_true", help="skip runs that already have a result")
    parser.add_argument("--summary", action="store_true", help="only rebuild the summary from the runs on disk")
    args = parser.parse_args()
    benches = args.bench.split(",")
    unknown = [b for b in benches if b not in BENCHES]
    if args.locked:
        chosen = LOCKED
    else:
        chosen = [c for c in CROSSINGS if c.name in args.crossing.split(",")]
    if unknown or (not args.locked and len(chosen) != len(args.crossing.split(","))):
        sys.exit(f"crossed: unknown bench or crossing in {args.bench!r}, {args.crossing!r}")

    if not args.summary:
        work = [(b, c) for b in benches for c in chosen
                if not (args.resume and result_path(b, c.name).exists())]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda item: run_one(*item), work))

    runs = load_runs()
    table = summary(runs, BENCHES, CROSSINGS)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "summary.md").write_text("# Crossed corners, written by benches/crossed.py\n\n" + table)
    (BUILD / "figures.csv").write_text(figure_table(runs + load_runs(LOCKED)))
    print(table)
    crashed = [f"{r.bench}/{r.crossing}" for r in runs if r.status == "crash"]
    absent = len(BENCHES) * len(CROSSINGS) - len(runs)
    if crashed or absent:
        sys.exit(f"crossed: {len(crashed)} runs crashed ({', '.join(crashed)}), {absent} not run")


if __name__ == "__main__":
    main()
