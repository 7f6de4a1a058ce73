"""Lane deck: stimulus, codes and the ngspice netlist around tx_slice, rx_slice and the channel."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from akapam.prbs import pam4_symbols, prbs7
from akapam.waves import pwl

UI = 50e-12
CYCLE = 200e-12
WORD = 800e-12
EDGE = 12e-12

# Bench clocks: 54 % duty on both pairs, Q 8 ps late
CLOCK_START = 100e-12
DUTY = 0.54
Q_LAG = 58e-12

CLOCK_SOURCE_OHMS = 50
DATA_SOURCE_OHMS = 100
AGGRESSOR_OHMS = 40

# Every bench-driven net is a wire of its own, since a source resistor into a lone gate makes
# a node far stiffer than the time step
BENCH_WIRE = 2e-15

# A bench clock runs to every pin, so its net carries a short route
CLOCK_WIRE = 10e-15
SUPPLY_RAMP = 50e-12


@dataclass
class Codes:
    """Register settings that one lane run uses."""

    dq: tuple[int, int, int, int] = (32, 32, 32, 32)
    ck: tuple[int, int, int, int] = (32, 32, 32, 32)
    trim: int = 1
    strobe: int = 64
    thresholds: tuple[int, int, int] = (11, 32, 53)
    deemphasis: int = 0

    def check(self) -> None:
        for name, codes in (("dq", self.dq), ("ck", self.ck)):
            if len(codes) != 4 or any(not 0 <= c <= 63 for c in codes):
                raise ValueError(f"{name} codes must be four values in 0..63, got {codes}")
        if not 0 <= self.trim <= 3 or not 0 <= self.strobe <= 127 or not 0 <= self.deemphasis <= 7:
            raise ValueError(f"trim, strobe or de-emphasis code out of range: {self}")
        if len(self.thresholds) != 3 or any(not 0 <= c <= 63 for c in self.thresholds):
            raise ValueError(f"threshold codes must be three values in 0..63, got {self.thresholds}")


@dataclass
class Program:
    """What the logic sends on the DQ pin, one 16-symbol word at a time, and when the registers change."""

    words: list[tuple[int, int]] = field(default_factory=list)
    sections: dict[str, tuple[int, int]] = field(default_factory=dict)
    deemphasis_from: int = 0

    def add(self, name: str, symbols: np.ndarray) -> None:
        symbols = np.asarray(symbols, dtype=int)
        if symbols.size % 16:
            raise ValueError(f"section {name} is {symbols.size} symbols, not whole words")
        start = len(self.words) * 16
        for k in range(0, symbols.size, 16):
            chunk = symbols[k:k + 16]
            msb = sum(int(s >> 1) << b for b, s in enumerate(chunk))
            lsb = sum(int(s & 1) << b for b, s in enumerate(chunk))
            self.words.append((msb, lsb))
        self.sections[name] = (start, start + symbols.size)

    def symbols(self) -> np.ndarray:
        out = []
        for msb, lsb in self.words:
            out.extend(2 * ((msb >> b) & 1) + ((lsb >> b) & 1) for b in range(16))
        return np.array(out, dtype=int)


def pattern(name: str, words: int) -> np.ndarray:
    """A repeating four-symbol pad pattern such as '1100', symbols 0 and 3 only."""
    if len(name) != 4 or set(name) - {"0", "1"}:
        raise ValueError(f"pattern must be four of 0 and 1, got {name!r}")
    unit = [3 if c == "1" else 0 for c in name]
    return np.array(unit * 4 * words, dtype=int)


def staircase(run: int = 8) -> np.ndarray:
    """Levels 0, 1, 2, 3 held for run symbols each."""
    return np.repeat(np.arange(4), run)


def prbs7_symbols(count: int, seed: int = 0x7F) -> np.ndarray:
    """PAM-4 symbols from consecutive bit pairs of PRBS-7, msb first."""
    return pam4_symbols(prbs7(2 * count, seed=seed))


@dataclass
class Timing:
    """Bench times of one run."""

    reset_release: float
    first_launch: float
    stop: float
    deemphasis_write: float


def clock_sources(vdd: float, name: str, node: str, start: float, duty: float) -> list[str]:
    ramp = EDGE / 0.8
    width = duty * CYCLE - ramp
    return [
        f"V{name} {node}_src 0 PULSE(0 {vdd:.4g} {start - ramp / 2:.6g} {ramp:.4g} {ramp:.4g} {width:.6g} {CYCLE:.6g})",
        f"R{name} {node}_src {node} {CLOCK_SOURCE_OHMS}",
        f"Cw_{node} {node} 0 {{{CLOCK_WIRE}*wscale}}",
    ]


def word_bits(words: list[tuple[int, int]], which: int, bit: int) -> list[int]:
    return [(w[which] >> bit) & 1 for w in words]


def bits_ports(prefix: str, values: list[int] | None = None) -> str:
    if values is None:
        return " ".join(f"{prefix}{b}" for b in range(15, -1, -1))
    return " ".join("hi" if values[b] else "0" for b in range(15, -1, -1))


def code_nets(code: int, width: int) -> list[str]:
    return ["hi" if (code >> b) & 1 else "0" for b in range(width - 1, -1, -1)]


def lane_deck(
    header: Path,
    netlist: Path,
    root: Path,
    vdd: float,
    codes: Codes,
    program: Program,
    timing: Timing,
    aggressor_offset: float,
    wrdata: str,
    saves: list[str],
    max_step: float = 2e-12,
) -> str:
    """The whole lane on transistors: DQ and clock transmitters, channel, receiver, bench sources."""
    codes.check()
    lines = [
        "* akapam lane",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'spice' / 'tx_slice.sp'}",
        f".include {root / 'spice' / 'rx_slice.sp'}",
        f".include {root / 'channel' / 'channel.sp'}",
        "",
        "* supplies, one a power domain",
    ]
    # The receive clock path has no DC solution that ngspice finds, so every run starts from
    # zero with ramped supplies (uic) and the strobe code filters set to their codes
    for name in ("tx", "txck", "rx", "rxck", "tq", "tc", "agg"):
        lines.append(f"Vdd_{name} vdd_{name} 0 PWL(0 0 {SUPPLY_RAMP:.3g} {vdd:.4g})")

    # Register bits tie straight to their own supply: a 1 ohm tie left a stiff node that
    # stopped the ff run with a time step too small
    lines.append(f"Vhi hi 0 PWL(0 0 {SUPPLY_RAMP:.3g} {vdd:.4g})")

    # Bench clocks
    lines.append("")
    lines.append("* bench clocks, 5 GHz, 54 % duty, Q late")
    period_ib = CLOCK_START + DUTY * CYCLE
    lines += clock_sources(vdd, "ci", "clk_i", CLOCK_START, DUTY)
    lines += clock_sources(vdd, "cib", "clk_ib", period_ib, 1 - DUTY)
    lines += clock_sources(vdd, "cq", "clk_q", CLOCK_START + Q_LAG, DUTY)
    lines += clock_sources(vdd, "cqb", "clk_qb", CLOCK_START + Q_LAG + DUTY * CYCLE, 1 - DUTY)

    # Reset
    ramp = EDGE / 0.8
    lines.append("")
    lines.append("* one reset for every divider")
    lines.append(
        "Vrst rst_src 0 "
        + pwl([(0, vdd), (timing.reset_release - ramp / 2, vdd), (timing.reset_release + ramp / 2, 0)])
    )
    lines.append(f"Rrst rst_src rst {DATA_SOURCE_OHMS}")
    lines.append(f"Cw_rst rst 0 {{{BENCH_WIRE}*wscale}}")

    # DQ words from the logic
    lines.append("")
    lines.append("* DQ words, launched on the falling 1.25 GHz edge")
    count = len(program.words)
    for which, prefix in ((0, "m"), (1, "l")):
        for bit in range(16):
            bits = word_bits(program.words, which, bit)
            source = _word_pwl(bits, timing.first_launch, vdd)
            lines.append(f"Vw{prefix}{bit} w{prefix}{bit}_src 0 {source}")
            lines.append(f"Rw{prefix}{bit} w{prefix}{bit}_src w{prefix}{bit} {DATA_SOURCE_OHMS}")
            lines.append(f"Cw_w{prefix}{bit} w{prefix}{bit} 0 {{{BENCH_WIRE}*wscale}}")

    # De-emphasis register
    lines.append("")
    lines.append("* de-emphasis register, written after the pad patterns")
    write_time = timing.deemphasis_write
    for bit in range(3):
        level = vdd if (codes.deemphasis >> bit) & 1 else 0.0
        lines.append(
            f"Vde{bit} de{bit}_src 0 " + pwl([(0, 0.0), (write_time, 0.0), (write_time + ramp, level)])
        )
        lines.append(f"Rde{bit} de{bit}_src de{bit} {DATA_SOURCE_OHMS}")
        lines.append(f"Cw_de{bit} de{bit} 0 {{{BENCH_WIRE}*wscale}}")

    # Transmitters
    dq = " ".join(" ".join(code_nets(c, 6)) for c in codes.dq)
    ck = " ".join(" ".join(code_nets(c, 6)) for c in codes.ck)
    trim = " ".join(code_nets(codes.trim, 2))
    clock_word = [1 if b % 2 == 0 else 0 for b in range(16)]
    clocks = "clk_i clk_q clk_ib clk_qb rst"
    lines.append("")
    lines.append("* DQ and forwarded-clock transmitters")
    lines.append(
        f"Xtxdq {bits_ports('wm')} {bits_ports('wl')} {clocks} {dq} {trim} de2 de1 de0 0 txpad bus_dq"
        " clk1g25_dq vdd_tx 0 tx_slice"
    )
    lines.append(
        f"Xtxck {bits_ports('', clock_word)} {bits_ports('', clock_word)} {clocks} {ck} {trim} 0 0 0 0 txckpad"
        " bus_ck clk1g25_ck vdd_txck 0 tx_slice"
    )
    lines.append("Cbus_dq bus_dq 0 2f")
    lines.append("Cbus_ck bus_ck 0 2f")
    lines.append("Clogic_dq clk1g25_dq 0 5f")
    lines.append("Clogic_ck clk1g25_ck 0 5f")

    # Aggressors
    lines.append("")
    lines.append("* neighbours: 40 ohm bench sources, 12 ps edges, PAM-4 levels")
    total = count * 16
    for name, seed in (("a", 0x35), ("b", 0x4A)):
        symbols = prbs7_symbols(total + 64, seed=seed)
        start = timing.first_launch + aggressor_offset
        lines.append(f"Vagg{name} agg{name}_src 0 {_pam4_pwl(symbols, start, vdd)}")
        lines.append(f"Ragg{name} agg{name}_src near_{name} {AGGRESSOR_OHMS}")
        lines.append(f"Cpadnear_{name} near_{name} 0 150f")
        lines.append(f"Cpadfar_{name} far_{name} 0 150f")
        lines.append(f"Rterm_{name} far_{name} vdd_agg {AGGRESSOR_OHMS}")

    # Channel
    lines.append("")
    lines.append("* channel")
    lines.append("Xchannel near_a txpad near_b far_a rxpad far_b channel3")
    lines.append("Xclockline txckpad rxckpad channel1")

    # Receiver
    strobe = " ".join(code_nets(codes.strobe, 7))
    low, mid, high = codes.thresholds
    thresholds = " ".join(code_nets(high, 6) + code_nets(mid, 6) + code_nets(low, 6))
    outputs = " ".join(f"q{p}{x}" for p in range(4) for x in "lmh")
    lines.append("")
    lines.append("* receiver")
    lines.append(
        f"Xrx rxpad rxckpad rst {strobe} {thresholds} hi {outputs} sck0 sck1 sck2 sck3"
        " vdd_rx vdd_rxck vdd_tq vdd_tc 0 rx_slice"
    )
    for p in range(4):
        for x in "lmh":
            lines.append(f"Cq{p}{x} q{p}{x} 0 1f")
    lines += strobe_initial("xrx.xstrobe", codes.strobe, vdd)
    lines += ladder_initial("xrx", codes.thresholds, vdd)

    # Analysis
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"tran 1p {timing.stop:.6g} 0 {max_step:.3g} uic",
        f"wrdata {wrdata} " + " ".join(saves),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def strobe_initial(instance: str, code: int, vdd: float) -> list[str]:
    """Initial conditions of the strobe line's code filters, which take 2 ns to settle from zero."""
    return [f".ic v({instance}.gate{b})={vdd if (code >> b) & 1 else 0.0:.4g}" for b in range(7)]


def ladder_initial(instance: str, thresholds: tuple[int, int, int], vdd: float) -> list[str]:
    """Initial conditions of the ladder outputs, whose 4 pF decoupling takes microseconds to charge."""
    low, mid, high = thresholds
    return [f".ic v({instance}.vref{name})={vdd * (0.5 + code / 128):.5g}"
            for name, code in (("l", low), ("m", mid), ("h", high))]


def _word_pwl(bits: list[int], first_launch: float, vdd: float) -> str:
    """A bit of the word bus: word n is driven from first_launch + n words, held until the next launch."""
    ramp = EDGE / 0.8
    points = [(0.0, vdd * bits[0])]
    for n, bit in enumerate(bits):
        edge = first_launch + n * WORD
        if n > 0 and bit != bits[n - 1]:
            points.append((edge, vdd * bits[n - 1]))
            points.append((edge + ramp, vdd * bit))
    points.append((first_launch + len(bits) * WORD, vdd * bits[-1]))
    return pwl(points)


def _pam4_pwl(symbols: np.ndarray, start: float, vdd: float) -> str:
    """Open-circuit levels 0, VDD/3, 2 VDD/3, VDD behind 40 ohm into 40 ohm to VDD give the transmitter's levels."""
    ramp = EDGE / 0.8
    levels = vdd * np.asarray(symbols) / 3.0
    points = [(0.0, levels[0]), (start, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            boundary = start + k * UI
            points.append((boundary - ramp / 2, levels[k - 1]))
            points.append((boundary + ramp / 2, levels[k]))
    points.append((start + len(levels) * UI, levels[-1]))
    return pwl(points)
