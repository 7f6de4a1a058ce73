"""Threshold mismatch draws for the kit's FinFETs, and the figures the mismatch bench reads."""

import math
import re
import zlib
from typing import Mapping, Sequence

import numpy as np

from akapam.waves import finite_number, finite_vector

# Threshold offset of one fin, falling with the square root of the fin count
SIGMA_ONE_FIN = 15e-3

DEVICE = re.compile(r"^(N\w*)\s+(?:\S+\s+){4}\S+(?:\s+.*)?$", re.IGNORECASE)
FINS = re.compile(r"\bnfin\s*=\s*(\S+)", re.IGNORECASE)


def subckt_lines(netlist: str, cell: str) -> list[str]:
    """Lines of subcircuit `cell`, from its .subckt line to its .ends line, continuations joined."""
    lines = []
    for raw in netlist.splitlines():
        # An inline comment would swallow a parameter appended to its line
        raw = re.sub(r"\s\$.*$", "", raw)
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    start = [k for k, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of subcircuit {cell!r}, one expected")
    for stop in range(start[0] + 1, len(lines)):
        words = lines[stop].lower().split()
        if words[:1] == [".subckt"]:
            raise ValueError(f"subcircuit {cell!r} holds a nested .subckt")
        if words[:1] == [".ends"]:
            return lines[start[0]:stop + 1]
    raise ValueError(f"subcircuit {cell!r} has no .ends")


def devices(lines: Sequence[str]) -> list[tuple[str, int]]:
    """(name, fin count) of every FinFET in a subcircuit's lines."""
    found = []
    for line in lines[1:-1]:
        if line[:1] not in ("N", "n"):
            continue
        if not DEVICE.match(line):
            raise ValueError(f"unreadable device line {line!r}")
        if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
            raise ValueError(f"device already carries delvtrand: {line!r}")
        fins = FINS.findall(line)
        if len(fins) != 1:
            raise ValueError(f"device line without one nfin: {line!r}")
        try:
            count = int(fins[0])
        except ValueError:
            raise ValueError(f"nfin is not a whole number in {line!r}") from None
        if count < 1:
            raise ValueError(f"nfin below 1 in {line!r}")
        found.append((line.split()[0], count))
    if not found:
        raise ValueError(f"no FinFET in {lines[0]!r}")
    return found


def draw(seed: int, instance: str, fins: Sequence[tuple[str, int]],
         sigma_one_fin: float = SIGMA_ONE_FIN) -> dict[str, float]:
    """Threshold offset of every device of one instance, for one seed.

    The generator is keyed on the seed and the instance's name, so a block keeps its draws
    whatever else a deck holds.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be a whole number of at least 0, got {seed!r}")
    generator = np.random.default_rng([seed, zlib.crc32(instance.encode())])
    normal = generator.standard_normal(len(fins))
    return {name: float(sigma_one_fin * value / math.sqrt(count))
            for (name, count), value in zip(fins, normal)}


def mismatched_cell(netlist: str, cell: str, name: str, offsets: Mapping[str, float]) -> str:
    """Subcircuit `cell` renamed to `name`, each device with its own delvtrand."""
    lines = subckt_lines(netlist, cell)
    names = [device for device, _ in devices(lines)]
    if sorted(names) != sorted(offsets):
        raise ValueError(f"offsets for {sorted(offsets)} do not match the devices {sorted(names)} of {cell}")
    head = lines[0].split()
    out = [" ".join([head[0], name] + head[2:])]
    for line in lines[1:-1]:
        device = line.split()[0] if line[:1] in ("N", "n") else None
        if device is None:
            out.append(line)
        else:
            out.append(f"{line} delvtrand={finite_number(device, offsets[device]):.6e}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def sigma(values: Sequence[float]) -> float:
    """Sample standard deviation over the seeds."""
    data = finite_vector("values", values, minimum=3)
    return float(np.std(data, ddof=1))


def spread(values: Sequence[float]) -> float:
    """Largest less smallest."""
    data = finite_vector("values", values, minimum=2)
    return float(data.max() - data.min())


def range_margin(ranges: Sequence[float], delay_sets: Sequence[Sequence[float]], bench_error: float) -> float:
    """Delay-line range left once the bench clock error and the paths' mismatch are taken.

    `ranges` are the full scales of one pin's four lines, and each of `delay_sets` holds the
    four paths' delays at one code. Any phase may need the whole bench error on top of the
    mismatch, so the shortest range counts against the widest spread.
    """
    ranges = finite_vector("ranges", ranges, minimum=2)
    if np.any(ranges <= 0):
        raise ValueError(f"a range is not positive: {ranges.tolist()}")
    if not delay_sets:
        raise ValueError("no delays given")
    widest = 0.0
    for delays in delay_sets:
        delays = finite_vector("delays", delays, minimum=2)
        if len(delays) != len(ranges):
            raise ValueError(f"{len(ranges)} ranges against {len(delays)} delays")
        widest = max(widest, spread(delays))
    return float(ranges.min() - finite_number("bench_error", bench_error) - widest)


def residual_skew(asymmetry: Sequence[float]) -> float:
    """Skew left at the pad by unequal boundary asymmetries, (a0 - a1 - a2 + a3) / 4."""
    a = finite_vector("asymmetry", asymmetry, minimum=4)
    if len(a) != 4:
        raise ValueError(f"four phases expected, got {len(a)}")
    return float((a[0] - a[1] - a[2] + a[3]) / 4)


def measures(log: str, names: Sequence[str]) -> dict[str, float]:
    """Values that ngspice printed as `name = number ...`, each exactly once."""
    wanted = {name.lower(): name for name in names}
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key = match.group(1).lower()
        if key in values:
            raise ValueError(f"{wanted[key]} printed twice")
        try:
            values[key] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{wanted[key]}: not a number: {match.group(2)!r}") from None
        if not math.isfinite(values[key]):
            raise ValueError(f"{wanted[key]} is not finite")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def path_figures(log: str, phases: int = 4) -> dict[str, np.ndarray]:
    """Boundary times, ck/ckb crossing skews and full scales of one pin's paths, in ps.

    The path deck prints ckrise_SIDEk and ckbfall_SIDEk for side low (code 0) and high
    (code 63). A boundary opens on ck rising and closes the slot before on ckb falling, so its
    time is the mean of the two and its crossing skew is ckb's fall less ck's rise.
    """
    names = [f"{edge}_{side}{phase}" for side in ("low", "high") for phase in range(phases)
             for edge in ("ckrise", "ckbfall")]
    values = {key: value * 1e12 for key, value in measures(log, names).items()}
    figures = {}
    for side in ("low", "high"):
        rise = np.array([values[f"ckrise_{side}{phase}"] for phase in range(phases)])
        fall = np.array([values[f"ckbfall_{side}{phase}"] for phase in range(phases)])
        figures[f"boundary_{side}"] = (rise + fall) / 2
        figures[f"crossing_{side}"] = fall - rise
    figures["range"] = figures["boundary_high"] - figures["boundary_low"]
    if np.any(figures["range"] <= 0):
        raise ValueError(f"code 63 is not later than code 0: {figures['range'].tolist()} ps")
    return figures


def mux_asymmetry(log: str, phases: int = 4) -> np.ndarray:
    """Falling less rising output delay at each slot boundary, in ps, from rise_k and fall_k."""
    names = [f"{edge}_{phase}" for phase in range(phases) for edge in ("rise", "fall")]
    values = measures(log, names)
    return np.array([values[f"fall_{phase}"] - values[f"rise_{phase}"] for phase in range(phases)]) * 1e12


def search_rows(log: str) -> list[tuple[int, float, float, float]]:
    """(step, level, outp, outn) of every `STEP` line that the comparator deck echoes."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["STEP"]:
            continue
        if len(words) != 5:
            raise ValueError(f"unreadable search line {line.strip()!r}")
        try:
            rows.append((int(words[1]), float(words[2]), float(words[3]), float(words[4])))
        except ValueError:
            raise ValueError(f"unreadable search line {line.strip()!r}") from None
    return rows


def trip_point(rows: Sequence[tuple[int, float, float, float]], first_step: float, steps: int,
               vdd: float) -> float:
    """Input level (inp - inn) at which one comparator's decision flips, from its search.

    Every step must be present in order, decided by at least half the supply between the
    outputs, and at the level that the decisions before it give. A comparator that never
    changed its decision lies beyond the search's reach, and raises.
    """
    first_step = finite_number("first_step", first_step)
    vdd = finite_number("vdd", vdd)
    if [row[0] for row in rows] != list(range(steps)):
        raise ValueError(f"search steps {[row[0] for row in rows]}, 0 to {steps - 1} expected")
    level, step = 0.0, first_step
    signs = []
    for count, printed, outp, outn in rows:
        if abs(printed - level) > 1e-6 * first_step:
            raise ValueError(f"step {count} ran at {printed:g} V, the search gives {level:g} V")
        if abs(outp - outn) < vdd / 2:
            raise ValueError(f"step {count} at {level:g} V is undecided (outp {outp:g} V, outn {outn:g} V)")
        sign = 1 if outp > outn else -1
        signs.append(sign)
        level -= sign * step
        step /= 2
    if len(set(signs)) == 1:
        raise ValueError(f"the decision never changed, trip point beyond {2 * first_step * 1e3:.1f} mV")
    return level


def contributions(draws: Sequence[Mapping[str, float]], values: Sequence[float],
                  fins: Sequence[tuple[str, int]], sigma_one_fin: float = SIGMA_ONE_FIN
                  ) -> tuple[list[tuple[str, float]], float]:
    """Each device's share of a figure's spread, by a straight-line fit over the seeds.

    `draws` holds each seed's threshold offsets by device and `values` the figure of that seed.
    Returns (device, slope times the device's sigma) pairs, largest share first, and the rms
    of what the fit leaves.
    """
    names = [name for name, _ in fins]
    values = finite_vector("values", values, minimum=len(names) + 2)
    if len(draws) != len(values):
        raise ValueError(f"{len(draws)} draws against {len(values)} values")
    try:
        matrix = np.array([[float(draw_set[name]) for name in names] for draw_set in draws])
    except KeyError as missing:
        raise ValueError(f"a seed has no draw for device {missing}") from None
    if not np.all(np.isfinite(matrix)):
        raise ValueError("a draw is not finite")
    design = np.column_stack([matrix, np.ones(len(values))])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the draws do not separate the devices")
    residual = values - design @ solution
    shares = [(name, float(slope * sigma_one_fin / math.sqrt(count)))
              for (name, count), slope in zip(fins, solution[:-1])]
    shares.sort(key=lambda pair: -abs(pair[1]))
    return shares, float(np.sqrt(np.mean(residual ** 2)))
