#!/usr/bin/env python3
"""Level staircase at the transmit pad through the channel, de-emphasis off."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from akapam.staircase import run_staircase  # noqa: E402


def log(message: str) -> None:
    print(f"# {message}", flush=True)


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        sys.exit(f"staircase: signoff environment incomplete ({missing})")

    try:
        rlm, levels = run_staircase(folder, header, netlist, vdd, log=log)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"staircase: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice CPU {used.ru_utime + used.ru_stime:.0f} s")
    print(f"rlm = {rlm:.4f}")
    for level, value in enumerate(levels):
        print(f"level{level}_mv = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
