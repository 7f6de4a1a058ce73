#!/usr/bin/env python3
"""Driver bench: pad levels, RLM, de-emphasis, edges and asymmetry of the POD transmitter output."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from akapam import ngspice  # noqa: E402
from akapam import driver  # noqa: E402
from akapam.measure import rlm  # noqa: E402
from akapam.waves import first_crossing, read_wrdata, sample  # noqa: E402

UI = 50e-12
EDGE = 12e-12
PAD_CAP = 150e-15
# The other eight detector switches and the low-pass input, off or far away
BUS_CAP = 10e-15
SEGMENTS = 3

# Symbol runs: warm-up and a steady 0, a run of 3, a run of 0, a short tail
SYMBOLS = [0] * 14 + [3] * 10 + [0] * 10 + [3] * 2
RISE_UI = 14
FALL_UI = 24
STEADY_HIGH_UI = 23
STEADY_LOW_UI = 33
STOP = len(SYMBOLS) * UI


class BenchError(RuntimeError):
    pass


def thermometer(symbol):
    """Segment k pulls up for symbols above k (t0 = msb + lsb, t1 = msb, t2 = msb.lsb)."""
    return [1 if symbol > k else 0 for k in range(SEGMENTS)]


def deemphasis_bits(symbols):
    """NOT msb of the previous symbol, with the first UI taken as following a 0."""
    previous = [0] + symbols[:-1]
    return [0 if s >= 2 else 1 for s in previous]


def pwl(bits, vdd):
    """Inverted data for the source inverter, 12 ps edges on the UI grid."""
    points = [(0.0, vdd * (1 - bits[0]))]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            start = i * UI - EDGE / 2
            points.append((start, vdd * (1 - bits[i - 1])))
            points.append((start + EDGE, vdd * (1 - bits[i])))
    points.append((STOP + UI, vdd * (1 - bits[-1])))
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def pad_circuit(sources, code, vdd):
    """Four predrivers, three segments, de-emphasis, detector switch and termination on one pad."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ven en 0 {vdd}",
        f"Vcode2 code2 0 {vdd * (code >> 2 & 1)}",
        f"Vcode1 code1 0 {vdd * (code >> 1 & 1)}",
        f"Vcode0 code0 0 {vdd * (code & 1)}",
        "Vsel sel 0 0",
        "Vtermination_en termination_en 0 {vdd}",
        "",
    ]
    for k, source in enumerate(sources):
        lines += [
            "* data behind 200 ohm into a 6/8-fin inverter standing for the mux4 output stage",
            f"Vdata{k} src{k} 0 {source}",
            f"Rsrc{k} src{k} gate{k} 200",
            f"Nmn_mux{k} mux{k} gate{k} vss vss nmos_lvt l=20n nfin=6",
            f"Nmp_mux{k} mux{k} gate{k} vdd vdd pmos_lvt l=20n nfin=8",
            f"Cmux{k} mux{k} 0 1f",
            f"Vin{k} mux{k} in{k} 0",
            f"Xpredriver{k} in{k} en pu_n{k} pd{k} vdd vss predriver",
            f"Cpu_n{k} pu_n{k} 0 1f",
            f"Cpd{k} pd{k} 0 1f",
        ]
    for k in range(SEGMENTS):
        lines.append(f"Xsegment{k} pu_n{k} pd{k} pad vdd vss driver_segment")
    lines += [
        "Xdeemphasis pu_n3 pd3 code2 code1 code0 pad vdd vss deemphasis_segment",
        "* detector tap, off",
        "Xswitch pad sel bus vdd vss detector_switch",
        f"Cbus bus 0 {BUS_CAP}",
        "* The receiver termination sits directly on the pad, the DC equivalent of a",
        "* 40 ohm line terminated at its far end. Levels and settled swings match the",
        "* channel case, while edges here are those of the pad alone.",
        "Xtermination pad termination_en vdd vss termination",
        f"Cpad pad 0 {PAD_CAP}",
        "Cwire pad 0 1f",
    ]
    return lines


def deck(title, body, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([title, f".include {header}", f".include {netlist}", "", *body, "",
                      ".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""])


def run(workdir, name, text):
    try:
        return ngspice.run(text, workdir, name)
    except ngspice.SimulationError as error:
        raise BenchError(str(error))


def transient(workdir, code, vdd):
    data = [thermometer(s) for s in SYMBOLS]
    bits = [[row[k] for row in data] for k in range(SEGMENTS)] + [deemphasis_bits(SYMBOLS)]
    sources = [f"PWL({pwl(b, vdd)})" for b in bits]
    name = f"transient_code{code}"
    control = [
        "save v(pad) v(in0) i(Vin0) v(in3) v(pu_n0) v(pd0)",
        f"tran 0.2p {STOP:.4e} 0 0.5p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt v(pad) v(in0) i(Vin0) v(pu_n0) v(pd0) v(in3)",
    ]
    run(workdir, name, deck(f"driver bench, de-emphasis code {code}",
                            pad_circuit(sources, code, vdd), control))
    return read_wrdata(workdir / f"{name}.txt", ["v(pad)", "v(in0)", "i(Vin0)"])


def staircase(workdir, vdd):
    sources = ["dc 0"] * (SEGMENTS + 1)
    control = []
    for n in range(4):
        for k, bit in enumerate(thermometer(n)):
            control.append(f"alter Vdata{k} = {vdd * (1 - bit)}")
        control += ["op", f"echo level{n} = $&v(pad)"]
    log = run(workdir, "staircase", deck("driver bench, DC staircase",
                                         pad_circuit(sources, 0, vdd), control))
    return [figure(log, f"level{n}") for n in range(4)]


def resistances(workdir, vdd):
    """Segment, termination and switch resistances with the pad held by a source."""
    low, one, high = vdd / 2, vdd * 2 / 3, vdd * 5 / 6
    body = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Von on 0 {vdd}", "Voff off 0 0",
        f"Vpull_down pad_a 0 {low}",
        "Xsegment_a on on pad_a vdd vss driver_segment",
        f"Vpull_down_high pad_b 0 {high}",
        "Xsegment_b on on pad_b vdd vss driver_segment",
        f"Vpull_up pad_c 0 {one}",
        "Xsegment_c off off pad_c vdd vss driver_segment",
        f"Vterm pad_d 0 {low}",
        "Xtermination pad_d on vdd vss termination",
        f"Vswitch pad_e 0 {low}",
        "Vdrop bus_e pad_e -0.01",
        "Xswitch_on pad_e on bus_e vdd vss detector_switch",
        f"Vswitch_off pad_f 0 dc {low} ac 1",
        "Xswitch_off pad_f off bus_f vdd vss detector_switch",
        f"Cbus bus_f 0 {BUS_CAP}",
    ]
    control = [
        "op",
        f"let segment_pulldown_ohm = {low}/(-i(Vpull_down))",
        f"let segment_pulldown_high_ohm = {high}/(-i(Vpull_down_high))",
        f"let segment_pullup_ohm = {vdd - one}/i(Vpull_up)",
        f"let termination_ohm = {vdd - low}/i(Vterm)",
        f"dc Vswitch {vdd / 2 - 0.02:.4f} {vdd:.4f} 0.005",
        "let switch_on_ohm = vecmax(0.01/abs(i(Vdrop)))",
        "ac lin 1 1e9 1e9",
        "let switch_off_ff = -imag(i(Vswitch_off))/6.2832e9*1e15",
    ]
    names = ["segment_pulldown_ohm", "segment_pulldown_high_ohm", "segment_pullup_ohm",
             "termination_ohm", "switch_on_ohm", "switch_off_ff"]
    for name in names:
        index = next(i for i, line in enumerate(control) if line.startswith(f"let {name} "))
        control.insert(index + 1, f"echo {name} = $&{name}")
    log = run(workdir, "resistances", deck("driver bench, resistances", body, control))
    return {name: figure(log, name) for name in names}


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: missing from the run")
    value = float(found[0])
    if value != value:
        raise BenchError(f"{name}: not a number")
    return value


def levels_at(time, pad, delay, indices):
    return sample(time, pad, [i * UI + delay + UI / 2 for i in indices])


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    out = {}

    # DC staircase, de-emphasis off
    levels = staircase(workdir, vdd)
    for n, level in enumerate(levels):
        out[f"level{n}"] = level
    out["rlm"] = rlm(levels)

    # Edges and asymmetry, de-emphasis off
    time, table = transient(workdir, 0, vdd)
    pad, mux = table["v(pad)"], table["v(in0)"]
    rise_start = RISE_UI * UI - UI / 2
    fall_start = FALL_UI * UI - UI / 2
    low, high = sample(time, pad, [RISE_UI * UI, FALL_UI * UI])
    middle = (low + high) / 2
    pad_rise = first_crossing(time, pad, middle, "rise", rise_start)
    pad_fall = first_crossing(time, pad, middle, "fall", fall_start)
    mux_rise = first_crossing(time, mux, vdd / 2, "rise", rise_start)
    mux_fall = first_crossing(time, mux, vdd / 2, "fall", fall_start)
    out["edge_rise_ps"] = driver.edge_10_90(time, pad, low, high, rise_start) * 1e12
    out["edge_fall_ps"] = driver.edge_10_90(time, pad, high, low, fall_start) * 1e12
    out["edge_ps"] = max(out["edge_rise_ps"], out["edge_fall_ps"])
    out["asymmetry_ps"] = ((pad_fall - mux_fall) - (pad_rise - mux_rise)) * 1e12
    out["delay_ps"] = (pad_rise - mux_rise) * 1e12
    out["mux_edge_ps"] = driver.edge_10_90(time, mux, 0, vdd, rise_start) * 1e12
    capacitances = [
        driver.charge_capacitance(time, table["i(Vin0)"], mux, mux_rise - 25e-12, mux_rise + 25e-12),
        driver.charge_capacitance(time, table["i(Vin0)"], mux, mux_fall - 25e-12, mux_fall + 25e-12),
    ]
    out["predriver_input_ff"] = max(capacitances) * 1e15

    # Levels sampled mid-UI behind the pad delay
    pad_delay = pad_rise - RISE_UI * UI
    samples = [RISE_UI, FALL_UI, STEADY_HIGH_UI, STEADY_LOW_UI]
    out["deemphasis_min_db"] = abs(driver.deemphasis_db(*levels_at(time, pad, pad_delay, samples)))

    # De-emphasis at full code
    time, table = transient(workdir, 7, vdd)
    out["deemphasis_max_db"] = driver.deemphasis_db(*levels_at(time, table["v(pad)"], pad_delay, samples))

    out.update(resistances(workdir, vdd))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
