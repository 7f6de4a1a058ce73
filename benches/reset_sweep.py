#!/usr/bin/env python3
"""Reset sweep: one reset released across a clk_i period, two pins' dividers at both ends of the delay range."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akapam import ngspice  # noqa: E402
from akapam.blocks import mean_delay  # noqa: E402
from akapam.waves import crossings, read_wrdata  # noqa: E402

PERIOD = 200e-12
# Releases every 5 ps across one clk_i period, from 300 ps, a rising edge of clk_i
FIRST_RELEASE = 300e-12
STEP = 5e-12
POINTS = 41
# ck0 lag is read on edges from here on, once the delay lines have settled
SETTLED = 400e-12
# One trim above the one the delay line's rule picks at the corner (3, 0 and 7 at tt, ss and ff in
# the dcdl bench), so pin b's code 63 lies beyond any picked range. Trim 7 at ss is not used: the
# line distorts the duty there at code 63, which no picked trim does.
TRIM = {"tt": 4, "ss": 1, "ff": 7}

WAVES = ["v(clk1g25a)", "v(clk1g25b)", "v(ck0a)", "v(ck0b)", "v(rst_tx)"]


def first_rises(t, wave_a, wave_b, vdd: float, release: float) -> tuple[float, float]:
    """The first rising 1.25 GHz edge of each divider after the reset's release."""
    edges = []
    for wave in (wave_a, wave_b):
        rises = crossings(t, wave, vdd / 2, "rise")
        rises = rises[rises > release]
        if rises.size == 0:
            raise ValueError(f"a divider's 1.25 GHz clock never rises after the release at {release * 1e12:.1f} ps")
        edges.append(float(rises[0]))
    return edges[0], edges[1]


def ck0_lag(t, ck0_a, ck0_b, vdd: float, after: float = SETTLED) -> float:
    """Mean time from each rising edge of pin a's ck0 after `after` to the next of pin b's."""
    lag = mean_delay(t, ck0_a, ck0_b, vdd / 2, after)
    if not 0 < lag < PERIOD / 2:
        raise ValueError(f"pin b's ck0 lags pin a's by {lag * 1e12:.1f} ps, outside half a period")
    return lag


def release_margin(t, retimed, ck0_a, ck0_b, vdd: float, release: float) -> float:
    """How far the retimed release's fall at the dividers lies from the nearest rising ck0 edge
    of either pin, before or after it."""
    falls = crossings(t, retimed, vdd / 2, "fall")
    falls = falls[falls > release]
    if falls.size == 0:
        raise ValueError(f"the retimed reset never falls after the release at {release * 1e12:.1f} ps")
    fall = falls[0]
    edges = np.concatenate([crossings(t, wave, vdd / 2, "rise") for wave in (ck0_a, ck0_b)])
    before, after = edges[edges <= fall], edges[edges > fall]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"no ck0 edge on both sides of the retimed release at {fall * 1e12:.1f} ps")
    return float(min(fall - before.max(), after.min() - fall))


def offset(edge_a: float, edge_b: float, lag: float) -> float:
    """How far pin b's first edge lies from pin a's plus the lag of its clocks: 0 when both
    dividers start on the same ck0 cycle, about a ck0 period when one takes the release late."""
    return edge_b - edge_a - lag


def summary(offsets) -> tuple[int, float]:
    """Releases whose dividers start a cycle apart (more than half a ck0 period off), and the
    largest offset in size."""
    values = np.asarray(offsets, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"no finite offsets: {offsets!r}")
    return int(np.sum(np.abs(values) > PERIOD / 2)), float(np.max(np.abs(values)))


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        sys.exit(f"reset_sweep: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit(f"reset_sweep: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in TRIM:
        sys.exit(f"reset_sweep: no delay line trim for corner {corner!r}")
    trim = TRIM[corner]

    offsets, margins, lags, cpu = [], [], [], 0.0
    for point in range(POINTS):
        release = FIRST_RELEASE + point * STEP
        work = folder / f"release{point:02d}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "reset_cells.sp").write_text(
            "* written by benches/reset_sweep.py\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".param trim2={trim >> 2 & 1} trim1={trim >> 1 & 1} trim0={trim & 1}\n")
        (work / "reset_release.sp").write_text(f"* written by benches/reset_sweep.py\n.param trel={release:.4e}\n")
        try:
            _, used = ngspice.run_deck(ROOT / "benches" / "reset_sweep.sp", work, "reset_sweep")
            t, wave = read_wrdata(work / "reset_sweep.txt", WAVES)
            edge_a, edge_b = first_rises(t, wave["v(clk1g25a)"], wave["v(clk1g25b)"], vdd, release)
            lag = ck0_lag(t, wave["v(ck0a)"], wave["v(ck0b)"], vdd)
            margin = release_margin(t, wave["v(rst_tx)"], wave["v(ck0a)"], wave["v(ck0b)"], vdd, release)
        except (ngspice.SimulationError, ValueError, OSError) as error:
            sys.exit(f"reset_sweep: release at {release * 1e12:.0f} ps: {error}")
        cpu += used
        lags.append(lag)
        margins.append(margin)
        offsets.append(offset(edge_a, edge_b, lag))
        print(f"release {release * 1e12:5.0f} ps: first 1.25 GHz rise a {edge_a * 1e12:7.1f} ps, "
              f"b {edge_b * 1e12:7.1f} ps, b less a less lag {offsets[-1] * 1e12:+7.1f} ps, "
              f"retimed release {margin * 1e12:5.1f} ps from a ck0 edge")

    splits, worst = summary(offsets)
    print(f"reset_points = {POINTS}")
    print(f"reset_split_count = {splits}")
    print(f"reset_worst_offset_ps = {worst * 1e12:.1f}")
    print(f"reset_margin_ps = {min(margins) * 1e12:.1f}")
    print(f"ck0_lag_ps = {np.mean(lags) * 1e12:.1f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
