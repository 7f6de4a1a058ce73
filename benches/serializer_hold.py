#!/usr/bin/env python3
"""Serializer hold bench: alternating words, droop of the held nodes and the serialized bits."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akapam import ngspice  # noqa: E402
from akapam.serializer import aligned_errors, droop, level_windows, output_streams  # noqa: E402
from akapam.waves import crossings, pwl, read_wrdata, sample  # noqa: E402

WORD = 800e-12
EDGE = 12e-12
# The divider's 1.25 GHz clock falls near 1.03 ns (tt), and the logic launches about 30 ps
# after that edge.
FIRST_LAUNCH = 1.06e-9
# Every bit flips from one word to the next, so each held node faces the opposite level at its
# latch input while it floats. Two seeds keep the alignment search unambiguous.
WORDS = {"wm": [0xB38E, 0x4C71, 0xB38E, 0x4C71, 0x5A3C, 0xA5C3],
         "wl": [0x6D1B, 0x92E4, 0x6D1B, 0x92E4, 0xE4A7, 0x1B58]}
PLANES = {"wm": ("xsm", "mq"), "wl": ("xsl", "lq")}
# Held nodes are read once the new word has reached the latch inputs, 30 ps after the edge
SETTLE = 70e-12
GUARD = 5e-12


def nodes(instance):
    return {"load": [f"v({instance}.load{k})" for k in range(8)],
            "take": [f"v({instance}.take{k})" for k in range(8, 16)],
            "hold": [f"v({instance}.hold{k})" for k in range(8, 16)]}


def word_lines(vdd):
    ramp = EDGE / 0.8
    lines = ["* written by benches/serializer_hold.py", "* words launched on the falling 1.25 GHz edge, 100 ohm sources"]
    for prefix, words in WORDS.items():
        for bit in range(16):
            levels = [vdd * ((word >> bit) & 1) for word in words]
            points = [(0.0, levels[0])]
            for n in range(1, len(words)):
                if levels[n] != levels[n - 1]:
                    at = FIRST_LAUNCH + n * WORD
                    points += [(at, levels[n - 1]), (at + ramp, levels[n])]
            lines += [f"V{prefix}{bit} {prefix}{bit}_src 0 {pwl(points)}",
                      f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 100",
                      f"Cw_{prefix}{bit} {prefix}{bit} 0 {{2e-15*wscale}}"]
    return lines


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        sys.exit(f"serializer_hold: {', '.join(missing)} not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit(f"serializer_hold: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")

    (workdir / "serializer_cells.sp").write_text(
        "* written by benches/serializer_hold.py\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
    (workdir / "serializer_words.sp").write_text("\n".join(word_lines(vdd)) + "\n")

    clocks = ["v(clk1g25)", "v(clk2g5)"] + [f"v(ck{k})" for k in range(4)]
    outputs = [f"v({port}{k})" for _, port in PLANES.values() for k in range(4)]
    held = {prefix: nodes(instance) for prefix, (instance, _) in PLANES.items()}
    names = clocks + outputs + [n for groups in held.values() for group in groups.values() for n in group]
    try:
        _, cpu = ngspice.run_deck(ROOT / "benches" / "serializer_hold.sp", workdir, "serializer_hold")
        t, wave = read_wrdata(workdir / "serializer_hold.txt", names)

        # load and take float while clk1g25 is high, hold while it is low
        after = FIRST_LAUNCH + WORD / 2
        high = level_windows(t, wave["v(clk1g25)"], vdd / 2, True, after)
        low = level_windows(t, wave["v(clk1g25)"], vdd / 2, False, after)
        drift, offset = {}, {}
        for prefix, groups in held.items():
            for group, members in groups.items():
                windows = low if group == "hold" else high
                for name in members:
                    moved, away = droop(t, wave[name], windows, vdd, SETTLE, GUARD)
                    drift[group] = max(drift.get(group, 0.0), moved)
                    offset[group] = max(offset.get(group, 0.0), away)

        # each output read on its retimer's edge, ck<i+2>
        errors, compared, shifts = 0, 0, []
        for prefix, (_, port) in PLANES.items():
            expected = output_streams(WORDS[prefix])
            for k in range(4):
                edges = crossings(t, wave[f"v(ck{(k + 2) % 4})"], vdd / 2, "rise")
                edges = edges[(edges > FIRST_LAUNCH - WORD / 2) & (edges < t[-1] - 10e-12)]
                bits = (sample(t, wave[f"v({port}{k})"], edges) > vdd / 2).astype(int)
                count, shift, bits_read = aligned_errors(bits, expected[k], 16, 4 * (len(WORDS[prefix]) - 1))
                errors += count
                compared += bits_read
                shifts.append(shift)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"serializer_hold: {error}")

    clock = crossings(t, wave["v(clk1g25)"], vdd / 2, "fall")
    launch = clock[clock > FIRST_LAUNCH - WORD / 2][0] - FIRST_LAUNCH
    print(f"clk1g25 falls {launch * 1e12:+.1f} ps from the first launch")
    print(f"alignment of the eight outputs, in 200 ps cycles: {' '.join(str(s) for s in shifts)}")
    for group in ("load", "take", "hold"):
        print(f"droop_{group}_mv = {drift[group] * 1e3:.2f}")
        print(f"rail_offset_{group}_mv = {offset[group] * 1e3:.2f}")
    print(f"droop_mv = {max(drift.values()) * 1e3:.2f}")
    print(f"rail_offset_mv = {max(offset.values()) * 1e3:.2f}")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"launch_offset_ps = {launch * 1e12:.1f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
