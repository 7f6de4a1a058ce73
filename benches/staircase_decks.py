#!/usr/bin/env python3
"""Staircase levels and RLM from the output-stage and whole-slice decks, side by side, at one corner."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akapam import lane, staircase  # noqa: E402
from akapam.measure import level_ratios  # noqa: E402

VDD = re.compile(r"^\.param vdd\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
CPU = re.compile(r"^staircase \((\w+)\): (\S+) CPU s")


def corner_inputs(run: Path) -> tuple[Path, Path, float, int]:
    """Header, netlist, vdd and transmitter trim of one corner's lane run folder."""
    header, netlist, codes = run / "header.spice", run / "cells.spice", run / "lane_codes.json"
    for path in (header, netlist):
        if not path.is_file():
            raise ValueError(f"no {path.name} in {run}")
    found = VDD.findall(header.read_text())
    if len(found) != 1:
        raise ValueError(f"{header} sets vdd {len(found)} times, not once")
    return header, netlist, float(found[0]), lane.read_codes(codes).trim


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a lane run folder (header.spice, cells.spice, lane_codes.json)")
    parser.add_argument("out", type=Path, help="folder for the runs, one subfolder a deck")
    parser.add_argument("--deck", choices=[*staircase.DECKS, "both"], default="both")
    arguments = parser.parse_args()
    try:
        header, netlist, vdd, trim = corner_inputs(arguments.run)
    except ValueError as error:
        raise SystemExit(f"staircase decks: {error}")

    for deck in staircase.DECKS if arguments.deck == "both" else [arguments.deck]:
        lines = []

        def log(message: str) -> None:
            lines.append(message)
            print(f"# {message}", flush=True)

        try:
            rlm, levels = staircase.run_staircase(arguments.out / deck, header, netlist, vdd,
                                                  trim=trim if deck == "slice" else None, log=log, deck=deck)
        except (RuntimeError, ValueError) as error:
            raise SystemExit(f"staircase decks: {deck}: {error}")
        cpu = [float(match.group(2)) for match in map(CPU.match, lines) if match]
        if len(cpu) != 1:
            raise SystemExit(f"staircase decks: {deck}: no CPU line in the log")
        es1, es2 = level_ratios(levels)
        print(f"{deck}: levels_mv = {' '.join(f'{level * 1e3:.2f}' for level in levels)}, "
              f"es1 = {es1:.4f}, es2 = {es2:.4f}, rlm = {rlm:.4f}, cpu_s = {cpu[0]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
