#!/usr/bin/env python3
"""Training trace: delay, slicer trim and strobe codes against simulated time, from a shim's register traffic."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

STROBE = 0x014
ERROR_COUNT = 0x01C
CODE_BASE = 0x100
CODES = 36
SLICER_TRIM_BASE = 0x200
SLICERS = 12
THRESHOLD_NAMES = ["low", "middle", "high"]
PIN_NAMES = [f"dq{p}" for p in range(8)] + ["ck"]


class TraceError(RuntimeError):
    """Traffic that is missing, garbled or holds no training."""


def load(path: Path) -> list[dict]:
    if not path.is_file():
        raise TraceError(f"no traffic at {path}")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            entry = {"ns": float(entry["ns"]), "op": entry["op"], "address": int(entry["address"]),
                     "value": entry["value"]}
        except (ValueError, KeyError, TypeError) as error:
            raise TraceError(f"{path}:{number}: not a traffic entry ({error})") from error
        if entry["op"] not in ("read", "write"):
            raise TraceError(f"{path}:{number}: unknown operation {entry['op']!r}")
        entries.append(entry)
    return entries


def series(entries: list[dict]) -> dict:
    """Each delay code and slicer trim as read back over time, the strobe code as written, and the
    checker's counts.

    Returns `codes` ({(pin, phase): [(us, code)]}), `slicers` ({slicer: [(us, code)]}), `strobe`
    ([(us, code)], starting from the reset value 0 at the first entry) and `counts` ([(us, strobe
    code, errors)]) at every ERROR_COUNT read.
    """
    codes: dict[tuple[int, int], list[tuple[float, int]]] = {}
    slicers: dict[int, list[tuple[float, int]]] = {}
    strobe, counts = [], []
    if entries:
        strobe.append((entries[0]["ns"] / 1000, 0))
    for entry in entries:
        us, address, value = entry["ns"] / 1000, entry["address"], entry["value"]
        if value is None:
            continue
        if entry["op"] == "read" and CODE_BASE <= address < CODE_BASE + 4 * CODES:
            index = (address - CODE_BASE) // 4
            codes.setdefault(divmod(index, 4), []).append((us, value & 0x3F))
        elif entry["op"] == "read" and SLICER_TRIM_BASE <= address < SLICER_TRIM_BASE + 4 * SLICERS:
            slicers.setdefault((address - SLICER_TRIM_BASE) // 4, []).append((us, value & 0x7F))
        elif entry["op"] == "write" and address == STROBE:
            strobe.append((us, value & 0x7F))
        elif entry["op"] == "read" and address == ERROR_COUNT:
            counts.append((us, strobe[-1][1], value))
    if not codes or not slicers or len(strobe) < 2 or not counts:
        raise TraceError("the traffic holds no code read-back, slicer trim read-back, strobe walk or checker count")
    return {"codes": codes, "slicers": slicers, "strobe": strobe, "counts": counts}


def revision() -> str:
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parent)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def draw(trace: dict, output: Path, label: str):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7.0, 7.6), height_ratios=(3, 2, 2))
    colours = plt.get_cmap("tab10")
    for (pin, phase), points in sorted(trace["codes"].items()):
        times, values = zip(*points)
        top.step(times, values, where="post", color=colours(pin), linewidth=0.8,
                 label=PIN_NAMES[pin] if phase == 0 else None)
    strobe_times, strobe_codes = zip(*trace["strobe"])
    end = max(strobe_times[-1], trace["counts"][-1][0])
    top.step(list(strobe_times) + [end], list(strobe_codes) + [strobe_codes[-1]], where="post", color="black",
             linewidth=1.0, label="strobe")
    top.set_xlabel("simulated time from reset (us)")
    top.set_ylabel("code")
    top.set_title("Training trace, nominal tt")
    top.legend(ncol=5, fontsize=7, loc="upper left")

    # slicer trims on the same time axis, coloured by threshold
    labelled = set()
    for slicer, points in sorted(trace["slicers"].items()):
        times, values = zip(*points)
        threshold = slicer % 3
        middle.step(list(times) + [end], list(values) + [values[-1]], where="post", color=colours(threshold),
                    linewidth=0.8, label=None if threshold in labelled else f"{THRESHOLD_NAMES[threshold]} threshold")
        labelled.add(threshold)
    middle.set_xlim(top.get_xlim())
    middle.set_xlabel("simulated time from reset (us)")
    middle.set_ylabel("slicer trim code")
    middle.legend(ncol=3, fontsize=7, loc="upper left")

    # the sweep takes a few us at the end, so it gets its own time axis
    sweep_start = strobe_times[1]
    bottom.step([t - sweep_start for t in strobe_times[1:]] + [end - sweep_start], list(strobe_codes[1:]) +
                [strobe_codes[-1]], where="post", color="black", linewidth=1.0, label="strobe code")
    clean = [(t - sweep_start, code) for t, code, errors in trace["counts"] if errors == 0]
    failing = [(t - sweep_start, code) for t, code, errors in trace["counts"] if errors]
    for points, style, name in ((clean, "o", "count: no errors"), (failing, "x", "count: errors")):
        if points:
            bottom.plot(*zip(*points), style, markersize=2.5, label=name)
    bottom.set_xlabel(f"simulated time from the first strobe step at {sweep_start:.2f} us (us)")
    bottom.set_ylabel("strobe code")
    bottom.legend(fontsize=7, loc="lower right")
    figure.text(0.01, 0.005, label, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(output, dpi=100, metadata={"Software": None, "Description": label.replace("\n", " ")})
    plt.close(figure)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("traffic", type=Path, help="traffic.jsonl of a training case")
    parser.add_argument("output", type=Path, help="PNG to write")
    args = parser.parse_args()
    try:
        trace = series(load(args.traffic))
    except TraceError as error:
        print(f"training trace: {error}", file=sys.stderr)
        return 1
    label = (f"generated by tb/training_trace.py (make training-trace) from the register traffic of the logic "
             f"bench's training_tt case, commit {revision()}\nRTL in Icarus with the tt plant and the strobe eye model")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    draw(trace, args.output, label)
    print(f"training trace: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
