#!/usr/bin/env python3
"""Interim lane codes for one corner, from a short delay-line and strobe table run."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akapam import correction, dcdl  # noqa: E402
from akapam import ngspice as spice  # noqa: E402
from akapam.lane import BENCH_WIRE, CYCLE, SUPPLY_RAMP, strobe_initial  # noqa: E402
from akapam.waves import crossings, read_wrdata  # noqa: E402

CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, scale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=105, scale=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-10, scale=0.8),
}
BLOCKS = ["tx/delay_line", "tx/phase_buffer", "rx/strobe_delay"]

# Fixed until the logic and the model pick them
DELAY_CODES = (49, 31, 31, 13)
THRESHOLDS = (11, 32, 53)
DEEMPHASIS = 2
AGGRESSOR_OFFSET_PS = 0.0

LINE_CODES = [0, 21, 42, 63]
STROBE_CODES = [0, 32, 64, 96, 127]


def header(corner: str) -> tuple[list[str], float]:
    """signoff's header and netlist when run under it, else the kit's models for a hand run."""
    if os.environ.get("SIGNOFF_HEADER"):
        lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        return lines, float(os.environ["SIGNOFF_VDD"])
    c = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{c['process']}.pm", f".temp {c['temp']}",
             f".param vdd={c['vdd']} rscale={c['scale']} cscale={c['scale']} wscale=1.0"]
    return lines + [f".include {ROOT}/spice/{name}.sp" for name in BLOCKS], c["vdd"]


def tables_deck(include: list[str], vdd: float) -> tuple[str, list[str]]:
    ramp = 12e-12 / 0.8
    out = ["* delay-line and strobe tables", *include,
           f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3g} {vdd})", f"Vhi hi 0 PWL(0 0 {SUPPLY_RAMP:.3g} {vdd})",
           f"Vclk clk_src 0 PULSE(0 {vdd} {100e-12 - ramp / 2:.6g} {ramp:.4g} {ramp:.4g} "
           f"{0.54 * CYCLE - ramp:.6g} {CYCLE:.6g})",
           f"Vfast fast_src 0 PULSE(0 {vdd} {100e-12 - ramp / 2:.6g} {ramp:.4g} {ramp:.4g} "
           f"{0.5 * CYCLE / 2 - ramp:.6g} {CYCLE / 2:.6g})"]
    saves = []
    lines_at = [(trim, code) for trim in range(4) for code in LINE_CODES]
    for k, (trim, code) in enumerate(lines_at):
        bits = " ".join("hi" if (code >> b) & 1 else "0" for b in range(5, -1, -1))
        trims = " ".join("hi" if (trim >> b) & 1 else "0" for b in range(1, -1, -1))
        out += [f"Rin{k} clk_src in{k} 50", f"Cwin{k} in{k} 0 {{{BENCH_WIRE}*wscale}}",
                f"Xline{k} in{k} dl{k} {bits} {trims} vdd 0 delay_line",
                f"Xbuf{k} dl{k} ck{k} ckb{k} vdd 0 phase_buffer",
                f"Cck{k} ck{k} 0 10f", f"Cckb{k} ckb{k} 0 10f"]
        saves += [f"in{k}", f"ck{k}"]
    for k, code in enumerate(STROBE_CODES):
        bits = " ".join("hi" if (code >> b) & 1 else "0" for b in range(6, -1, -1))
        out += [f"Rsin{k} fast_src sin{k} 50", f"Cwsin{k} sin{k} 0 {{{BENCH_WIRE}*wscale}}",
                f"Xstrobe{k} sin{k} sout{k} {bits} vdd 0 strobe_delay",
                f"Xsplit{k} sout{k} sck{k} sckb{k} vdd 0 phase_buffer"]
        out += strobe_initial(f"xstrobe{k}", code, vdd)
        saves += [f"sin{k}", f"sck{k}"]
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "save " + " ".join(saves), "tran 1p 1.3n 0 2p uic", "wrdata tables.txt " + " ".join(saves),
            "quit", ".endc", ".end"]
    return "\n".join(out) + "\n", saves


def mean_delay(t, a, b, vdd, after):
    """Mean delay from rising edges of a to the next rising edges of b, after a settling time."""
    first = crossings(t, a, vdd / 2, "rise")
    second = crossings(t, b, vdd / 2, "rise")
    delays = []
    for x in first[first > after]:
        later = second[second > x]
        if later.size:
            delays.append(later[0] - x)
    if len(delays) < 2:
        return None
    return float(np.mean(delays))


def characterise(folder: Path, corner: str) -> tuple[int, correction.DelayTable]:
    include, vdd = header(corner)
    deck, saves = tables_deck(include, vdd)
    start = time.time()
    spice.run(deck, folder, "tables")
    print(f"# tables: ngspice done in {time.time() - start:.0f} s", flush=True)
    t, w = read_wrdata(folder / "tables.txt", saves)

    lines_at = [(trim, code) for trim in range(4) for code in LINE_CODES]
    delay = {}
    for k, key in enumerate(lines_at):
        delay[key] = mean_delay(t, w[f"in{k}"], w[f"ck{k}"], vdd, 0.45e-9)
        if delay[key] is None:
            raise SystemExit(f"lane_codes: the delay line at trim {key[0]}, code {key[1]} passes no clock")
    ranges = {trim: (delay[(trim, 63)] - delay[(trim, 0)]) * 1e12 for trim in range(4)}
    trim = dcdl.pick_trim(ranges)

    # Delays are read modulo the 100 ps period, so the table is unwrapped code by code, and it
    # ends at the first code whose load stops the clock
    codes, delays = [], []
    for k, code in enumerate(STROBE_CODES):
        measured = mean_delay(t, w[f"sin{k}"], w[f"sck{k}"], vdd, 0.45e-9)
        if measured is None:
            print(f"# the strobe line passes no 10 GHz clock at code {code}", flush=True)
            break
        while delays and measured < delays[-1]:
            measured += CYCLE / 2
        codes.append(code)
        delays.append(measured)
    if len(codes) < 2:
        raise SystemExit("lane_codes: the strobe line passes the clock at fewer than two codes")
    print("# delay-line ranges by trim (ps): " + ", ".join(f"{x}: {r:.2f}" for x, r in ranges.items()))
    print("# strobe delays (ps): " + ", ".join(f"{c}: {d * 1e12:.1f}" for c, d in zip(codes, delays)))
    return trim, correction.DelayTable(codes, delays)


def write_codes(path: Path, corner: str, trim: int, strobe: int) -> None:
    about = (f"generated by benches/lane_codes.py: interim {corner} lane codes until the logic and the "
             "model pick them. Delay, threshold, de-emphasis and aggressor settings are fixed; the trim "
             "is the range rule's pick and the strobe the middle of the strobe line's delay, both from "
             "a short table run.")
    body = {"corner": corner, "dq": list(DELAY_CODES), "ck": list(DELAY_CODES), "trim": trim,
            "strobe": strobe, "thresholds": list(THRESHOLDS), "deemphasis": DEEMPHASIS,
            "aggressor_offset_ps": AGGRESSOR_OFFSET_PS}
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in body.items()]
    path.write_text('{"about": ' + json.dumps(about) + ",\n" + ",\n".join(lines) + "\n}\n")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lane_codes")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    out = args.out or ROOT / "tests" / "cases" / f"lane_codes_{args.corner}.json"

    try:
        trim, strobe_table = characterise(args.folder / args.corner, args.corner)
    except spice.SimulationError as error:
        raise SystemExit(f"lane_codes: {error}")
    middle = strobe_table.code((strobe_table.delays[0] + strobe_table.delays[-1]) / 2)
    write_codes(out, args.corner, trim, middle)
    print(f"# trim {trim}, strobe {middle}; written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
