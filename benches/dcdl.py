#!/usr/bin/env python3
"""Delay line and phase buffer at 5 GHz: range rule, code steps, skew and edges."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akapam import ngspice  # noqa: E402
from akapam.dcdl import PICK_PS, TOP_CODE, TRIMS, evaluate, full_scales, index_table, pick_trim, write_table  # noqa: E402

PERIOD_PS = 200.0
DUTY = 0.54
EDGE_PS = 12.0
START_PS = 20.0
# The fourth rising edge reaches ck at most 86 ps after the source's at tt and 113 ps at ss
# (trim 3, code 63, the highest trim run there), so 180 ps is enough.
STOP_PS = START_PS + 3 * PERIOD_PS + 180.0
SKEW_CODES = (0, 32, TOP_CODE)
TRIM_BITS = 3
FIELDS = ("line", "total3", "total4", "skew_rise", "skew_fall",
          "edge_ck_rise", "edge_ck_fall", "edge_ckb_rise", "edge_ckb_fall", "charge")


def deck_text(header, netlist, runs, vdd):
    mid = vdd / 2
    low, high = 0.1 * vdd, 0.9 * vdd
    top_ps = DUTY * PERIOD_PS - EDGE_PS
    lines = [
        "* dcdl: delay line and phase buffer",
        f".include {header}",
        f".include {netlist}",
        ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 trimbit0=0 trimbit1=0 trimbit2=0",
        "",
        "* supply and clock source",
        "Vsupply vdd 0 {vdd}",
        f"Vclock source 0 pulse(0 {{vdd}} {START_PS}p {EDGE_PS}p {EDGE_PS}p {top_ps}p {PERIOD_PS}p)",
        "Rsource source clock_in 100",
        "Cwire_in clock_in 0 1f",
        "Vsense clock_in line_in 0",
        "",
        "* line under test and its phase buffer",
        "Xline line_in line_out code5 code4 code3 code2 code1 code0 trim2 trim1 trim0 vdd 0 delay_line",
        "Cwire_line line_out 0 1f",
        "Xbuffer line_out ck ckb vdd 0 phase_buffer",
        "* four mux4 NAND inputs, one retimer clock and the serializer, plus the wire",
        "Cload_ck ck 0 10f",
        "Cload_ckb ckb 0 10f",
        "Cwire_ck ck 0 1f",
        "Cwire_ckb ckb 0 1f",
        "",
        "* static code and trim levels",
    ]
    for bit in range(6):
        lines.append(f"Vcode{bit} code{bit} 0 {{bit{bit}*vdd}}")
    for bit in range(TRIM_BITS):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{trimbit{bit}*vdd}}")

    # Every run's operating point otherwise takes gmin stepping, about a third of its Newton
    # iterations; the nodesets only start it from the line's settled low state.
    lines += [
        "",
        "* settled low state",
        ".nodeset v(xline.buffered)={vdd} v(xline.slow_a)=0 v(xline.slow_b)={vdd} v(line_out)=0",
        ".nodeset v(xline.head)={vdd} v(xline.head_outer)={vdd} v(xline.head_middle)={vdd}",
        ".nodeset v(xline.foot)=0 v(xline.foot_outer)=0 v(xline.foot_middle)=0",
        ".nodeset " + " ".join(f"v(xline.trim{bit}_n)={{(1-trimbit{bit})*vdd}}" for bit in range(TRIM_BITS)),
        ".nodeset v(xbuffer.true_n)={vdd} v(xbuffer.comp_n)=0 v(ck)=0 v(ckb)={vdd}",
    ]

    # An unselected load is held only by its switch's leakage to the loaded node, so the
    # operating point starts it at that node's level.
    lines.append(".ic " + " ".join(f"v(xline.load_a{bit})=0" for bit in range(6)))
    lines.append(".ic " + " ".join(f"v(xline.load_b{bit})={{vdd}}" for bit in range(6)))

    # The third and fourth rising edges are used, because the floating switch nodes take about
    # two cycles to settle after the operating point.
    charge_from = START_PS + 2 * PERIOD_PS - 5
    charge_to = charge_from + 80
    lines += ["", ".control", "set num_threads=1"]
    for trim, code in runs:
        lines.append("")
        for bit in range(6):
            lines.append(f"alterparam bit{bit}={(code >> bit) & 1}")
        for bit in range(TRIM_BITS):
            lines.append(f"alterparam trimbit{bit}={(trim >> bit) & 1}")
        lines.append("reset")
        lines.append(f"tran 0.2p {STOP_PS}p 0 0.5p")
        lines.append(f"meas tran line trig v(line_in) val={mid} rise=3 targ v(line_out) val={mid} rise=3")
        for edge in (3, 4):
            lines.append(f"meas tran total{edge} trig v(line_in) val={mid} rise={edge} "
                         f"targ v(ck) val={mid} rise={edge}")
        lines.append(f"meas tran skew_rise trig v(ck) val={mid} rise=3 targ v(ckb) val={mid} fall=3")
        lines.append(f"meas tran skew_fall trig v(ck) val={mid} fall=3 targ v(ckb) val={mid} rise=3")
        for net in ("ck", "ckb"):
            lines.append(f"meas tran edge_{net}_rise trig v({net}) val={low} rise=3 "
                         f"targ v({net}) val={high} rise=3")
            lines.append(f"meas tran edge_{net}_fall trig v({net}) val={high} fall=3 "
                         f"targ v({net}) val={low} fall=3")
        lines.append(f"meas tran charge integ i(vsense) from={charge_from}p to={charge_to}p")
        values = " ".join(f"$&{field}" for field in FIELDS)
        lines.append(f"echo ROW {trim} {code} {values}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(name, runs, env):
    folder = Path(env["dir"])
    try:
        text = ngspice.run(deck_text(env["header"], env["netlist"], runs, env["vdd"]), folder, name)
    except ngspice.SimulationError as error:
        sys.exit(f"dcdl: {error}")

    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "ROW":
            continue
        if len(parts) != 3 + len(FIELDS):
            sys.exit(f"dcdl: {name}: incomplete result '{line.strip()}'")
        try:
            key = (int(parts[1]), int(parts[2]))
            rows[key] = dict(zip(FIELDS, (float(value) for value in parts[3:])))
        except ValueError:
            sys.exit(f"dcdl: {name}: unreadable result '{line.strip()}'")
    missing = [run for run in runs if run not in rows]
    if missing:
        sys.exit(f"dcdl: {name}: no result for (trim, code) {missing}")
    return rows


def delay_rows(results):
    return [(code, trim, 1e12 * (row["total3"] + row["total4"]) / 2)
            for (trim, code), row in results.items()]


def main():
    try:
        env = {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"],
        }
    except (KeyError, ValueError) as missing:
        sys.exit(f"dcdl: signoff environment incomplete ({missing})")

    # Full scales from trim 0 up, four trims a deck, as far as the rule needs, then every code at
    # the picked trim. Trims above the pick are left out, because at ss the top trim loses clock
    # edges at code 63 and the logic never goes past trim 0 there.
    results = {}
    for first in range(0, TRIMS, 4):
        ends = [(trim, code) for trim in range(first, first + 4) for code in (0, TOP_CODE)]
        results.update(run_deck(f"dcdl_ends{first}", ends, env))
        full = full_scales(index_table(delay_rows(results)))
        if max(full.values()) >= PICK_PS:
            break
    trim = pick_trim(full)
    middle = [(trim, code) for code in range(1, TOP_CODE)]
    results.update(run_deck("dcdl_codes", middle, env))

    table = delay_rows(results)
    write_table(Path(env["dir"]) / "dcdl_table.csv", table)
    figures = evaluate([row for row in table if row[1] == trim])

    skews = [1e12 * results[(trim, code)]["skew_rise"] for code in SKEW_CODES]
    skews_fall = [1e12 * results[(trim, code)]["skew_fall"] for code in SKEW_CODES]

    print(f"trim = {trim}")
    print(f"range_ps = {figures.range_ps:.3f}")
    print(f"step_max_ps = {figures.step_max_ps:.4f}")
    print(f"step_min_ps = {figures.step_min_ps:.4f}")
    for t in sorted(full):
        print(f"range_trim{t}_ps = {full[t]:.3f}")
    print(f"insertion_ps = {1e12 * results[(trim, 0)]['line']:.3f}")
    print(f"total_code0_ps = {1e12 * results[(trim, 0)]['total3']:.3f}")
    for code, skew, skew_fall in zip(SKEW_CODES, skews, skews_fall):
        print(f"skew_code{code}_ps = {skew:.3f}")
        print(f"skew_fall_code{code}_ps = {skew_fall:.3f}")
    print(f"skew_spread_ps = {max(skews) - min(skews):.3f}")
    for net in ("ck", "ckb"):
        edges = [1e12 * results[(trim, code)][f"edge_{net}_{sense}"]
                 for code in SKEW_CODES for sense in ("rise", "fall")]
        print(f"edge_{net}_max_ps = {max(edges):.3f}")
    print(f"input_cap_ff = {1e15 * results[(trim, 0)]['charge'] / env['vdd']:.3f}")


if __name__ == "__main__":
    main()
