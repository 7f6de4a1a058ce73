#!/usr/bin/env python3
"""Receiver clock path from the CK pad to the slicer clocks, per strobe code."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akapam import ngspice  # noqa: E402
from akapam.driver import edge_10_90  # noqa: E402
from akapam.waves import crossings, read_wrdata  # noqa: E402

PERIOD = 100e-12
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, scale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=105, scale=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-10, scale=0.8),
}
BLOCKS = ["clock_receiver", "strobe_delay", "divider", "sampling_clock_buffer"]
STROBE_PROBES = ["rxo"] + [f"xsd.s{k}" for k in range(1, 16, 2)] + ["sdo"]
PROBES = ["pad", *STROBE_PROBES, "ck", "ckb", "i", "q", "ib", "qb",
          "out0", "out1", "out2", "out3"]
DIVIDER_PROBES = ["ck", "i", "q", "ib", "qb", "out0", "out1", "out2", "out3"]

# Slicer clock load per output: 24 gates of 0.6 fF (this pin's 3 and 21 of the other pins)
# and 1 fF of wire for each of the eight pin taps.
SLICER_LOAD = 24 * 0.6e-15 + 8e-15


# measurement

def trace_back(end, stages):
    """Delay from the first stage to an edge at time `end`, going back one stage at a time.

    `stages` lists the crossing times of each probe before the last one, from the source forward.
    At every stage the latest crossing before the current time is taken, so each stage must be
    shorter than a period.
    """
    time = end
    for times in reversed(stages):
        earlier = np.asarray(times)[np.asarray(times) < time]
        if earlier.size == 0:
            raise ValueError("no earlier crossing to trace back to")
        time = earlier[-1]
    return end - time


def delay_table(codes, delays):
    """Range, largest step, smallest step and monotonicity of a delay-against-code sweep."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.shape != delays.shape or not np.all(np.diff(codes) == 1):
        raise ValueError("codes must be consecutive and match the delays")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delay table holds non-finite values")
    steps = np.diff(delays)
    return dict(range=delays[-1] - delays[0], max_step=steps.max(), min_step=steps.min(),
                monotonic=bool(np.all(steps > 0)))


# decks

def header(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    c = CORNERS[corner]
    lines = [f".include /opt/pdk/asap7/models/ngspice/7nm_{c['process']}.pm", f".temp {c['temp']}",
             f".param vdd={c['vdd']} rscale={c['scale']} cscale={c['scale']} wscale=1.0"]
    return lines + [f".include {ROOT}/spice/rx/{name}.sp" for name in BLOCKS]


def code_sources(code, vdd, change=None):
    """Code pins at static levels, or a list of (time, code) changes with 15 ps edges."""
    lines = []
    for bit in range(7):
        if change is None:
            level = vdd if code >> bit & 1 else 0.0
            lines.append(f"Vcode{bit} cs{bit} 0 {level}")
        else:
            points = [f"0 {vdd if code >> bit & 1 else 0.0}"]
            previous = code
            for time, new in change:
                if (new ^ previous) >> bit & 1:
                    old_level = vdd if previous >> bit & 1 else 0.0
                    new_level = vdd if new >> bit & 1 else 0.0
                    points.append(f"{time:.4e} {old_level} {time + 15e-12:.4e} {new_level}")
                previous = new
            lines.append(f"Vcode{bit} cs{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rcode{bit} cs{bit} code{bit} 200")
        # the start skips the operating point, so the strobe's code filters start settled
        lines.append(f".ic v(xsd.gate{bit})={vdd if code >> bit & 1 else 0.0}")
    return lines


def divider_lines():
    """Divider, sampling clock buffer and slicer loads behind ck and ckb."""
    return ["Vreset reset 0 pwl(0 {vdd} 300p {vdd} 315p 0)",
            "Xdv ck ckb reset i q ib qb vdd vss divider",
            "Cw_i i 0 1f", "Cw_q q 0 1f", "Cw_ib ib 0 1f", "Cw_qb qb 0 1f",
            "Xbf i q ib qb out3 out2 out1 out0 vdd vss sampling_clock_buffer",
            *[f"Cload{p} out{p} 0 {SLICER_LOAD:.4e}" for p in range(4)]]


def control(analysis, probes):
    return [".control", "set num_threads=1", analysis, "set wr_vecnames",
            "wrdata waves.txt " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]


def path_deck(corner, vdd, code, stop, change=None, mean=None, probes=PROBES):
    """CK pad source and channel stand-in, then the whole clock path with its loads."""
    mean = (vdd + vdd / 2) / 2 if mean is None else mean
    source_mean = 2 * mean - vdd
    low, high = source_mean - vdd / 2, source_mean + vdd / 2
    lines = ["* receiver clock path", *header(corner),
             "Vdd vdd 0 pwl(0 0 50p {vdd})", "Vss vss 0 0",
             "* POD clock: 40 ohm Thevenin with 12 ps edges, low-pass to about 0.18 V at the pad",
             f"Vsrc src 0 pulse({low} {high} 0 12p 12p 38p 100p)",
             "Rsrc src pad 40", "Clowpass pad 0 1.65p", "Cpad pad 0 150f", "Rterm pad vdd 40",
             "* reference ladder tap: 2 kohm source with its decoupling",
             f"Vref vref_source 0 {mean}", "Rref vref_source vref 2k", "Cref vref 0 50f",
             "Xrx pad vref rxo vdd vss clock_receiver", "Cw_rxo rxo 0 1f",
             *code_sources(code, vdd, change),
             "Xsd rxo sdo code6 code5 code4 code3 code2 code1 code0 vdd vss strobe_delay",
             "Cw_sdo sdo 0 1f",
             "* phase buffer stand-in: two inverters for ck, inverter and pass gate for ckb",
             "Npb1 pbm sdo vdd vdd pmos_lvt l=20n nfin=4", "Npb2 pbm sdo 0 0 nmos_lvt l=20n nfin=4",
             "Npb3 ck pbm vdd vdd pmos_lvt l=20n nfin=8", "Npb4 ck pbm 0 0 nmos_lvt l=20n nfin=8",
             "Npb5 pbn sdo vdd vdd pmos_lvt l=20n nfin=8", "Npb6 pbn sdo 0 0 nmos_lvt l=20n nfin=8",
             "Npb7 ckb 0 pbn vdd pmos_lvt l=20n nfin=8", "Npb8 ckb vdd pbn 0 nmos_lvt l=20n nfin=8",
             "Cw_ck ck 0 1f", "Cw_ckb ckb 0 1f", *divider_lines(),
             *control(f"tran 0.5p {stop:.4e} 0 0.5p uic", probes)]
    return "\n".join(lines) + "\n"


def divider_deck(corner, vdd, stop):
    """Divider and buffer alone, driven by an exact complementary 50 % clock."""
    lines = ["* divider quadrature", *header(corner), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vck cks 0 pulse(0 {vdd} 0 12p 12p 38p 100p)", "Rck cks ck 100",
             "Vckb ckbs 0 pulse({vdd} 0 0 12p 12p 38p 100p)", "Rckb ckbs ckb 100",
             "Cw_ck ck 0 1f", "Cw_ckb ckb 0 1f", *divider_lines(),
             *control(f"tran 0.5p {stop:.4e} 0 0.5p", DIVIDER_PROBES)]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, names):
    ngspice.run(deck, folder, "deck")
    if not (folder / "waves.txt").exists():
        raise RuntimeError(f"simulation in {folder} wrote no waves")
    return read_wrdata(folder / "waves.txt", names)


# figures

def path_edges(t, wave, vdd, settle):
    """Crossing times at every probe, rising and falling, after the receiver has settled."""
    pad = wave["pad"][t > settle]
    mid = (pad.max() + pad.min()) / 2
    edges = {}
    for name, v in wave.items():
        level = mid if name == "pad" else vdd / 2
        edges[name] = {edge: crossings(t, v, level, edge) for edge in ("rise", "fall")}
    return edges


def path_delay(edges, phase, after):
    """Pad mid-level crossing to the first rising edge of out<phase> after `after`."""
    # out0 and out2 follow rising ck (rising pad), out1 and out3 rising ckb (falling pad)
    edge = "rise" if phase in (0, 2) else "fall"
    chain = [edges[n][edge] for n in ["pad", *STROBE_PROBES]]
    chain.append(edges["ck" if edge == "rise" else "ckb"]["rise"])
    chain.append(edges[["i", "q", "ib", "qb"][phase]]["rise"])
    end = edges[f"out{phase}"]["rise"]
    return trace_back(end[end > after][0], chain)


def high_time(edges, name, after):
    rise = edges[name]["rise"]
    rise = rise[rise > after]
    fall = edges[name]["fall"]
    widths = [fall[fall > r][0] - r for r in rise[:-1]]
    return float(np.mean(widths))


def quadrature_error(rising):
    """Worst departure from 50 ps between successive rising edges of i, q, ib, qb."""
    first = rising[0][rising[0] > rising[0][0]][0]
    times = [first] + [r[r > first][0] for r in rising[1:]]
    times.append(rising[0][rising[0] > first][0])
    return float(np.max(np.abs(np.diff(times) - PERIOD / 2)))


def run_path(corner, vdd, folder):
    settle = 1.2e-9
    for code in (0, 64, 127):
        t, wave = simulate(folder / f"code{code}", path_deck(corner, vdd, code, 2.2e-9), PROBES)
        edges = path_edges(t, wave, vdd, settle)
        after = settle + 0.3e-9
        for phase in range(4):
            print(f"path_code{code}_out{phase}_ps = {path_delay(edges, phase, after) * 1e12:.2f}")
        if code == 0:
            print(f"receiver_duty_error_ps = {(high_time(edges, 'rxo', settle) - PERIOD / 2) * 1e12:.2f}")
            rising = [edges[n]["rise"][edges[n]["rise"] > settle] for n in ("out0", "out1", "out2", "out3")]
            print(f"path_quadrature_error_ps = {quadrature_error(rising) * 1e12:.2f}")
            for p in range(4):
                rise = edge_10_90(t, wave[f"out{p}"], 0, vdd, settle)
                fall = edge_10_90(t, wave[f"out{p}"], vdd, 0, settle)
                print(f"buffer_out{p}_rise_ps = {rise * 1e12:.2f}")
                print(f"buffer_out{p}_fall_ps = {fall * 1e12:.2f}")
        end = edges["sdo"]["rise"][edges["sdo"]["rise"] > after][0]
        strobe = trace_back(end, [edges[n]["rise"] for n in STROBE_PROBES[:-1]])
        print(f"strobe_code{code}_ps = {strobe * 1e12:.2f}")


def run_receiver(corner, vdd, folder):
    probes = ["pad", "rxo"]
    for mean in (0.45, 0.525, 0.6):
        name = f"cm{int(mean * 1000)}"
        t, wave = simulate(folder / name, path_deck(corner, vdd, 0, 1.8e-9, mean=mean, probes=probes), probes)
        edges = path_edges(t, wave, vdd, 1.2e-9)
        print(f"receiver_duty_error_{name}_ps = {(high_time(edges, 'rxo', 1.2e-9) - PERIOD / 2) * 1e12:.2f}")


def run_step(corner, vdd, folder, low=63):
    """Code low <-> low+1, each change 4 periods and 6.25 ps after the last."""
    start, interval = 1.5e-9, 4 * PERIOD + PERIOD / 16
    changes = [(start + n * interval, low + 1 if n % 2 == 0 else low) for n in range(16)]
    stop = start + 16 * interval + 0.5e-9
    probes = ["pad", "out0", "out1", "out2", "out3"]
    t, wave = simulate(folder / f"step{low}", path_deck(corner, vdd, low, stop, change=changes,
                                                        probes=probes), probes)
    worst = 0.0
    slips = 0
    for p in range(4):
        rise = crossings(t, wave[f"out{p}"], vdd / 2, "rise")
        rise = rise[rise > start - 2 * PERIOD]
        gaps = np.diff(rise)
        worst = max(worst, float(np.max(np.abs(gaps - 2 * PERIOD))))
        slips += int(np.sum(np.abs(gaps - 2 * PERIOD) > PERIOD / 2))
    print(f"step{low}_divider_slips = {slips}")
    print(f"step{low}_worst_period_error_ps = {worst * 1e12:.2f}")


def run_table(corner, vdd, folder):
    """Strobe delay of every code on the whole path, written to strobe_table.csv."""
    delays = []
    probes = ["pad", *STROBE_PROBES]
    for code in range(128):
        t, wave = simulate(folder / "table", path_deck(corner, vdd, code, 1.6e-9, probes=probes), probes)
        edges = {n: crossings(t, v, vdd / 2, "rise") for n, v in wave.items() if n != "pad"}
        end = edges["sdo"][edges["sdo"] > 1.2e-9][0]
        delays.append(trace_back(end, [edges[n] for n in probes[1:-1]]))
    summary = delay_table(np.arange(128), delays)
    np.savetxt(folder / "strobe_table.csv", np.column_stack([np.arange(128), np.array(delays) * 1e12]),
               delimiter=",", header="code,strobe_delay_ps", fmt=["%d", "%.3f"])
    print(f"strobe_range_ps = {summary['range'] * 1e12:.2f}")
    print(f"strobe_max_step_ps = {summary['max_step'] * 1e12:.3f}")
    print(f"strobe_min_step_ps = {summary['min_step'] * 1e12:.3f}")
    print(f"strobe_monotonic = {int(summary['monotonic'])}")


def run_divider(corner, vdd, folder):
    t, wave = simulate(folder / "divider", divider_deck(corner, vdd, 1.5e-9), DIVIDER_PROBES)
    after = 0.6e-9
    for group, label in ((("i", "q", "ib", "qb"), "divider"), (("out0", "out1", "out2", "out3"), "buffer")):
        rising = [crossings(t, wave[n], vdd / 2, "rise") for n in group]
        rising = [r[r > after] for r in rising]
        print(f"{label}_quadrature_error_ps = {quadrature_error(rising) * 1e12:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["path", "receiver", "step", "table", "divider"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/dev/rxclock/run"))
    parser.add_argument("--low", type=int, default=63)
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[args.corner]["vdd"]))
    folder = Path(args.folder) / args.corner
    if args.mode == "path":
        run_path(args.corner, vdd, folder)
    elif args.mode == "receiver":
        run_receiver(args.corner, vdd, folder)
    elif args.mode == "step":
        run_step(args.corner, vdd, folder, args.low)
    elif args.mode == "table":
        run_table(args.corner, vdd, folder)
    else:
        run_divider(args.corner, vdd, folder)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, IndexError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
