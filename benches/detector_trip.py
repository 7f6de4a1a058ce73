#!/usr/bin/env python3
"""Detector comparator trip points alone: the trip deck of the detector bench."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from akapam import ngspice  # noqa: E402
from detector import BenchError, trip_offsets  # noqa: E402


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        sys.exit(f"detector_trip: {', '.join(missing)} not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    (workdir / "detector_cells.sp").write_text(
        "* written by benches/detector_trip.py\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
    try:
        _, cpu = ngspice.run_deck(ROOT / "benches" / "detector_trip.sp", workdir, "detector_trip")
        trips = trip_offsets(workdir)
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"detector_trip: {error}")
    print(f"comparator_trip_low_mv = {trips['low'] * 1e3:.3f}")
    print(f"comparator_trip_high_mv = {trips['high'] * 1e3:.3f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
