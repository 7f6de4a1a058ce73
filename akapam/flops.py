"""Flop counts of the synthesised logic from Yosys's `stat -json`, with and without an asynchronous reset or set."""

import json
import re
import sys
from pathlib import Path

# Yosys's fine-grained flops. A synchronous reset ($_SDFF*) is logic in front of a plain flop.
PLAIN = re.compile(r"^\$_(DFF_[NP]|DFFE_[NP]{2}|SDFF_[NP]{2}[01]|SDFFE_[NP]{2}[01][NP]|SDFFCE_[NP]{2}[01][NP])_$")
RESET = re.compile(r"^\$_(DFF_[NP]{2}[01]|DFFE_[NP]{2}[01][NP]|DFFSR_[NP]{3}|DFFSRE_[NP]{4}|ALDFFE?_[NP]{2,3})_$")


def flop_counts(stat: dict) -> dict:
    """Flops with and without an asynchronous reset or set in the design's cell counts."""
    try:
        design = stat["design"] if "design" in stat else _only_module(stat["modules"])
        cells = design["num_cells_by_type"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"no cell counts in the Yosys statistics: {error}") from None
    counts = {"with_reset": 0, "without_reset": 0}
    for name, count in cells.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError(f"{name} has a count of {count!r}")
        if PLAIN.match(name):
            counts["without_reset"] += count
        elif RESET.match(name):
            counts["with_reset"] += count
        elif "FF" in name.upper():
            raise ValueError(f"{name} is no fine-grained flop: was the design synthesised?")
    if not any(counts.values()):
        raise ValueError("the design has no flops")
    return counts


def _only_module(modules: dict) -> dict:
    if len(modules) != 1:
        raise ValueError(f"{len(modules)} modules and no design total")
    return next(iter(modules.values()))


def main(path: str) -> int:
    try:
        counts = flop_counts(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError, ValueError) as error:
        print(f"flop count: {error}", file=sys.stderr)
        return 1
    print(f"flops with reset or set = {counts['with_reset']}")
    print(f"flops without reset = {counts['without_reset']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]) if len(sys.argv) == 2 else "usage: python3 -m akapam.flops STAT.json")
