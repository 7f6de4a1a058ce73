"""Channel model: coupled RLGC lines, their S-parameters and a SPICE ladder."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize
import skrf

from akapam.waves import finite_vector

LINE_NAMES = ("a", "v", "b")


@dataclass(frozen=True)
class Rlgc:
    length: float
    port_impedance: float
    r_dc: float
    r_skin: float
    inductance_self: float
    inductance_adjacent: float
    inductance_outer: float
    capacitance_self: float
    capacitance_adjacent: float
    capacitance_outer: float
    loss_tangent: float
    reference_frequency: float
    low_frequency: float
    high_frequency: float

    def inductance_matrix(self, lines: int) -> np.ndarray:
        if lines == 1:
            return np.array([[self.inductance_self]])
        a, o = self.inductance_adjacent, self.inductance_outer
        return self.inductance_self * np.eye(3) + np.array([[0, a, o], [a, 0, a], [o, a, 0]])

    def coupling_capacitance(self, lines: int) -> np.ndarray:
        """Mutual capacitances, without the diagonal."""
        if lines == 1:
            return np.zeros((1, 1))
        a, o = self.capacitance_adjacent, self.capacitance_outer
        return np.array([[0, a, o], [a, 0, a], [o, a, 0]])

    def ground_capacitance(self, lines: int) -> np.ndarray:
        return self.capacitance_self - self.coupling_capacitance(lines).sum(axis=1)


_FIELDS = {
    "length": ("length",),
    "port_impedance": ("port_impedance",),
    "r_dc": ("conductor", "r_dc"),
    "r_skin": ("conductor", "r_skin"),
    "inductance_self": ("inductance", "self"),
    "inductance_adjacent": ("inductance", "mutual_adjacent"),
    "inductance_outer": ("inductance", "mutual_outer"),
    "capacitance_self": ("capacitance", "self"),
    "capacitance_adjacent": ("capacitance", "mutual_adjacent"),
    "capacitance_outer": ("capacitance", "mutual_outer"),
    "loss_tangent": ("dielectric", "loss_tangent"),
    "reference_frequency": ("dielectric", "reference_frequency"),
    "low_frequency": ("dielectric", "low_frequency"),
    "high_frequency": ("dielectric", "high_frequency"),
}


def load_rlgc(path: str | Path) -> Rlgc:
    with open(path, "rb") as handle:
        table = tomllib.load(handle)

    values = {}
    for field, keys in _FIELDS.items():
        node = table
        for key in keys:
            if not isinstance(node, dict) or key not in node:
                raise ValueError(f"{path}: missing {'.'.join(keys)}")
            node = node[key]
        if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
            raise ValueError(f"{path}: {'.'.join(keys)} is not a number")
        values[field] = float(node)

    rlgc = Rlgc(**values)
    positive = ("length", "port_impedance", "inductance_self", "capacitance_self",
                "reference_frequency", "low_frequency", "high_frequency")
    for field in positive:
        if getattr(rlgc, field) <= 0:
            raise ValueError(f"{path}: {field} must be positive")
    if min(rlgc.r_dc, rlgc.r_skin, rlgc.loss_tangent, rlgc.inductance_adjacent, rlgc.inductance_outer,
           rlgc.capacitance_adjacent, rlgc.capacitance_outer) < 0:
        raise ValueError(f"{path}: a loss or coupling term is negative")
    if not rlgc.low_frequency < rlgc.reference_frequency < rlgc.high_frequency:
        raise ValueError(f"{path}: reference frequency outside the Debye corners")
    if np.any(rlgc.ground_capacitance(3) <= 0):
        raise ValueError(f"{path}: coupling capacitance exceeds the self capacitance")
    if np.any(np.linalg.eigvalsh(rlgc.inductance_matrix(3)) <= 0):
        raise ValueError(f"{path}: inductance matrix is not positive definite")
    return rlgc


# Per-unit-length impedance and admittance

def skin_impedance(rlgc: Rlgc, f: np.ndarray) -> np.ndarray:
    """Internal impedance of one trace: r_dc at DC, r_skin * sqrt(f) * (1 + j) well above."""
    return np.sqrt(rlgc.r_dc**2 + 2j * rlgc.r_skin**2 * np.asarray(f, dtype=float))


def _debye_log(rlgc: Rlgc, f: np.ndarray) -> np.ndarray:
    return np.log((rlgc.high_frequency + 1j * f) / (rlgc.low_frequency + 1j * f))


def dielectric_factor(rlgc: Rlgc, f: np.ndarray) -> np.ndarray:
    """Complex permittivity over its real part at the reference frequency (wideband Debye).

    The loss tangent is nearly flat between the two corners, and the real part rises slowly
    toward low frequency, as causality requires.
    """
    f = np.asarray(f, dtype=float)
    reference = _debye_log(rlgc, np.array(rlgc.reference_frequency))
    slope = -rlgc.loss_tangent / reference.imag
    return 1 + slope * (_debye_log(rlgc, f) - reference.real)


def per_unit_length(rlgc: Rlgc, f: np.ndarray, lines: int) -> tuple[np.ndarray, np.ndarray]:
    """Series impedance and shunt admittance matrices, shape (frequencies, lines, lines)."""
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    eye = np.eye(lines)

    series = skin_impedance(rlgc, f)[:, None, None] * eye
    series = series + 1j * omega[:, None, None] * rlgc.inductance_matrix(lines)

    coupling = rlgc.coupling_capacitance(lines)
    maxwell = np.diag(coupling.sum(axis=1)) - coupling
    ground = np.diag(rlgc.ground_capacitance(lines))
    shunt = 1j * omega[:, None, None] * (maxwell + dielectric_factor(rlgc, f)[:, None, None] * ground)
    return series, shunt


# Chain matrix to S-parameters

def chain_to_s(chain: np.ndarray, port_impedance: float) -> np.ndarray:
    """S-parameters (near ports first) from [V, I](far) = chain @ [V, I](near).

    Going through the incident and reflected waves avoids the admittance matrix, which is
    singular where a low-loss line is a whole number of half waves long.
    """
    n = chain.shape[-1] // 2
    frequencies = chain.shape[0]
    identity = np.broadcast_to(np.eye(n), (frequencies, n, n))
    zero = np.zeros((frequencies, n, n))
    voltage = np.concatenate([np.concatenate([identity, zero], axis=2), chain[:, :n, :]], axis=1)
    current = np.concatenate([np.concatenate([zero, identity], axis=2), -chain[:, n:, :]], axis=1)
    incident = voltage + port_impedance * current
    reflected = voltage - port_impedance * current
    return np.linalg.solve(incident.transpose(0, 2, 1), reflected.transpose(0, 2, 1)).transpose(0, 2, 1)


def _network(f: np.ndarray, chain: np.ndarray, rlgc: Rlgc, name: str) -> skrf.Network:
    s = chain_to_s(chain, rlgc.port_impedance)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s,
                        z0=rlgc.port_impedance, name=name)


def distributed_chain(series: np.ndarray, shunt: np.ndarray, length: float) -> np.ndarray:
    n = series.shape[-1]
    generator = np.zeros((series.shape[0], 2 * n, 2 * n), dtype=complex)
    generator[:, :n, n:] = -series * length
    generator[:, n:, :n] = -shunt * length
    return scipy.linalg.expm(generator)


def frequency_grid(f_max: float = 80e9, step: float = 10e6) -> np.ndarray:
    count = int(round(f_max / step))
    return np.arange(count + 1) * step


def coupled_network(rlgc: Rlgc, f: np.ndarray) -> skrf.Network:
    """6-port: near a, v, b then far a, v, b."""
    series, shunt = per_unit_length(rlgc, f, 3)
    return _network(f, distributed_chain(series, shunt, rlgc.length), rlgc, "channel3")


def clock_network(rlgc: Rlgc, f: np.ndarray) -> skrf.Network:
    series, shunt = per_unit_length(rlgc, f, 1)
    return _network(f, distributed_chain(series, shunt, rlgc.length), rlgc, "channel1")


# Figures

def transfer_db(network: skrf.Network, to_port: int, from_port: int, frequency: float) -> float:
    f = network.frequency.f
    index = int(np.argmin(np.abs(f - frequency)))
    if abs(f[index] - frequency) > 1e-6 * max(frequency, 1.0):
        raise ValueError(f"{frequency} Hz is not on the frequency grid")
    return float(20 * np.log10(np.abs(network.s[index, to_port, from_port])))


def insertion_loss_db(network: skrf.Network, to_port: int, from_port: int, frequency: float) -> float:
    return -transfer_db(network, to_port, from_port, frequency)


def phase_delay(network: skrf.Network, to_port: int, from_port: int, frequency: float) -> float:
    """Unwrapped phase over angular frequency, in seconds."""
    f = network.frequency.f
    mask = f <= frequency * (1 + 1e-9)
    phase = np.unwrap(np.angle(network.s[mask, to_port, from_port]))
    return float(-phase[-1] / (2 * np.pi * f[mask][-1]))


def pulse_spectrum(f: np.ndarray, width: float, edge: float, start: float) -> np.ndarray:
    """Unit trapezoid: rises from start over edge, 50 % width `width`, same fall."""
    f = np.asarray(f, dtype=float)
    shape = width * np.sinc(f * width) * np.sinc(f * edge)
    return shape * np.exp(-1j * np.pi * f * (width + edge + 2 * start))


def impulse_to_time(f: np.ndarray, spectrum: np.ndarray, oversample: int = 4) -> tuple[np.ndarray, np.ndarray]:
    """Real waveform from a one-sided spectrum on a uniform grid from DC."""
    f = np.asarray(f, dtype=float)
    step = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), step):
        raise ValueError("spectrum needs a uniform grid starting at DC")
    padded = np.zeros(len(f) * oversample, dtype=complex)
    padded[: len(f)] = spectrum
    points = 2 * (len(padded) - 1)
    waveform = np.fft.irfft(padded, points) * points * step
    return np.arange(points) / (points * step), waveform


def far_end_pulse(network: skrf.Network, to_port: int, from_port: int, width: float,
                  edge: float, start: float, source_amplitude: float = 1.0) -> tuple[np.ndarray, np.ndarray]:
    """Far-end voltage for a pulse source behind the port impedance, by inverse FFT."""
    f = network.frequency.f
    incident = source_amplitude / 2 * pulse_spectrum(f, width, edge, start)
    return impulse_to_time(f, network.s[:, to_port, from_port] * incident)


def pulse_error_pct(response: np.ndarray, reference: np.ndarray) -> float:
    response = finite_vector("response", response)
    reference = finite_vector("reference", reference)
    if response.size != reference.size:
        raise ValueError(f"response has {response.size} points but reference has {reference.size}")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    return float(100 * np.max(np.abs(response - reference)) / peak)


# Rational branches for the ladder

@dataclass(frozen=True)
class Branches:
    """Constant term, a term proportional to s, and residues over real poles (rad/s)."""
    constant: float
    proportional: float
    residues: np.ndarray
    poles: np.ndarray

    def evaluate(self, f: np.ndarray) -> np.ndarray:
        s = 2j * np.pi * np.asarray(f, dtype=float)
        terms = self.residues[None, :] * s[:, None] / (s[:, None] + self.poles[None, :])
        return self.constant + self.proportional * s + terms.sum(axis=1)


def _fit_nonnegative(f: np.ndarray, target: np.ndarray, weight: np.ndarray, poles: np.ndarray,
                     with_constant: bool) -> Branches:
    s = 2j * np.pi * f
    columns = [s] + [s / (s + p) for p in poles]
    if with_constant:
        columns.insert(0, np.ones_like(s))
    basis = np.stack(columns, axis=1) * weight[:, None]
    weighted = target * weight
    solution, _ = scipy.optimize.nnls(np.vstack([basis.real, basis.imag]),
                                      np.concatenate([weighted.real, weighted.imag]))
    constant = solution[0] if with_constant else 0.0
    rest = solution[1:] if with_constant else solution
    used = rest[1:] > 0
    return Branches(float(constant), float(rest[0]), rest[1:][used], poles[used])


def _fit_frequencies(f_low: float, f_high: float) -> np.ndarray:
    return np.geomspace(f_low, f_high, 200)


def fit_skin(rlgc: Rlgc, poles: int = 4, f_low: float = 30e6, f_high: float = 80e9) -> Branches:
    """Internal impedance as R0 + s*Li + sum of parallel R-L sections, all elements positive."""
    f = _fit_frequencies(f_low, f_high)
    target = skin_impedance(rlgc, f)
    corners = 2 * np.pi * np.geomspace(f_low, f_high * 2, poles)
    return _fit_nonnegative(f, target, 1 / np.abs(target), corners, with_constant=True)


def fit_dielectric(rlgc: Rlgc, poles: int = 4, f_low: float = 30e6, f_high: float = 80e9) -> Branches:
    """s times the dielectric factor, as s*Cinf plus series R-C branches per farad of ground capacitance."""
    f = _fit_frequencies(f_low, f_high)
    s = 2j * np.pi * f
    target = s * dielectric_factor(rlgc, f)
    corners = 2 * np.pi * np.geomspace(f_low * 3, f_high * 3, poles)
    return _fit_nonnegative(f, target, 1 / np.abs(s), corners, with_constant=False)


# Ladder: the same structure evaluated here and written as SPICE
#
# The line is cut into short LC sections for the delay, and the skin and dielectric branches
# sit at fewer loss stations, one in the middle of each group of sections. The loss a group
# is small, so lumping it costs little accuracy and saves most of the elements.

@dataclass(frozen=True)
class Ladder:
    rlgc: Rlgc
    sections: int
    stations: int
    skin: Branches
    dielectric: Branches

    @property
    def group(self) -> int:
        return self.sections // self.stations


def build_ladder(rlgc: Rlgc, sections: int = 80, stations: int = 10, skin_poles: int = 5,
                 dielectric_poles: int = 4) -> Ladder:
    if sections < 2 or stations < 1 or sections % (2 * stations):
        raise ValueError("sections must be an even multiple of the loss stations")
    return Ladder(rlgc, sections, stations, fit_skin(rlgc, skin_poles),
                  fit_dielectric(rlgc, dielectric_poles))


def _series_chain(series: np.ndarray) -> np.ndarray:
    n = series.shape[-1]
    chain = np.zeros((series.shape[0], 2 * n, 2 * n), dtype=complex)
    chain[:, :n, :n] = chain[:, n:, n:] = np.eye(n)
    chain[:, :n, n:] = -series
    return chain


def _shunt_chain(shunt: np.ndarray) -> np.ndarray:
    n = shunt.shape[-1]
    chain = np.zeros((shunt.shape[0], 2 * n, 2 * n), dtype=complex)
    chain[:, :n, :n] = chain[:, n:, n:] = np.eye(n)
    chain[:, n:, :n] = -shunt
    return chain


def _star(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """Cascade of two 2n-port S-matrices (near ports first), far side of the first to near of the second."""
    n = first.shape[-1] // 2
    a11, a12, a21, a22 = first[:, :n, :n], first[:, :n, n:], first[:, n:, :n], first[:, n:, n:]
    b11, b12, b21, b22 = second[:, :n, :n], second[:, :n, n:], second[:, n:, :n], second[:, n:, n:]
    eye = np.eye(n)
    left = np.linalg.inv(eye - b11 @ a22)
    right = np.linalg.inv(eye - a22 @ b11)
    result = np.empty_like(first)
    result[:, :n, :n] = a11 + a12 @ left @ b11 @ a21
    result[:, :n, n:] = a12 @ left @ b12
    result[:, n:, :n] = b21 @ right @ a21
    result[:, n:, n:] = b22 + b21 @ right @ a22 @ b12
    return result


def ladder_network(ladder: Ladder, f: np.ndarray, lines: int) -> skrf.Network:
    rlgc = ladder.rlgc
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    step = rlgc.length / ladder.sections
    station = rlgc.length / ladder.stations
    eye = np.eye(lines)
    coupling = rlgc.coupling_capacitance(lines)
    maxwell = np.diag(coupling.sum(axis=1)) - coupling
    ground = np.diag(rlgc.ground_capacitance(lines))

    # LC section
    inductance = rlgc.inductance_matrix(lines) + ladder.skin.proportional * eye
    series = 1j * omega[:, None, None] * inductance * step
    capacitance = maxwell + ladder.dielectric.proportional * ground
    half_shunt = _shunt_chain(1j * omega[:, None, None] * capacitance * step / 2)
    section = half_shunt @ _series_chain(series) @ half_shunt

    # Loss station, series branches then dielectric branches
    skin = (ladder.skin.evaluate(f) - ladder.skin.proportional * 2j * np.pi * f)
    losses = _series_chain(skin[:, None, None] * eye * station)
    branches = ladder.dielectric.evaluate(f) - ladder.dielectric.proportional * 2j * np.pi * f
    losses = _shunt_chain(branches[:, None, None] * ground * station) @ losses

    half_group = np.linalg.matrix_power(section, ladder.group // 2)
    group = chain_to_s(half_group @ losses @ half_group, rlgc.port_impedance)
    total = group
    for _ in range(ladder.stations - 1):
        total = _star(total, group)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=total,
                        z0=rlgc.port_impedance, name=f"ladder{lines}")


def _value(x: float) -> str:
    return f"{x:.6g}"


def _subcircuit(ladder: Ladder, name: str, line_names: tuple[str, ...],
                near: tuple[str, ...], far: tuple[str, ...]) -> list[str]:
    rlgc = ladder.rlgc
    lines = len(line_names)
    step = rlgc.length / ladder.sections
    station = rlgc.length / ladder.stations
    skin, dielectric = ladder.skin, ladder.dielectric
    inductance = rlgc.inductance_matrix(lines) + skin.proportional * np.eye(lines)
    coupling = rlgc.coupling_capacitance(lines)
    ground = rlgc.ground_capacitance(lines)

    nodes = [near[i] for i in range(lines)]
    count = 0
    shunt: dict[int, np.ndarray] = {}
    series_lines: list[str] = []
    branch_lines: list[str] = []

    def advance() -> list[str]:
        nonlocal count
        count += 1
        return [f"{line}{count}" for line in line_names]

    def add_shunt(position: int, share: float) -> None:
        shunt.setdefault(position, np.zeros((lines, lines)))
        shunt[position] += share * step * (np.diag(ground * dielectric.proportional) + coupling)

    def lc_section() -> None:
        nonlocal nodes
        add_shunt(count, 0.5)
        ends = advance()
        for i, line in enumerate(line_names):
            series_lines.append(f"L{line}{count} {nodes[i]} {ends[i]} {_value(inductance[i, i] * step)}")
        for i in range(lines):
            for j in range(i + 1, lines):
                if inductance[i, j] > 0:
                    factor = inductance[i, j] / math.sqrt(inductance[i, i] * inductance[j, j])
                    series_lines.append(f"K{line_names[i]}{line_names[j]}{count} L{line_names[i]}{count} "
                                        f"L{line_names[j]}{count} {_value(factor)}")
        nodes = ends
        add_shunt(count, 0.5)

    def loss_station() -> None:
        nonlocal nodes
        ends = advance()
        for i, line in enumerate(line_names):
            tag = f"{line}{count}"
            inner = f"{tag}_s0"
            series_lines.append(f"R{tag} {nodes[i]} {inner} {_value(skin.constant * station)}")
            for j, (residue, pole) in enumerate(zip(skin.residues, skin.poles)):
                end = ends[i] if j == len(skin.residues) - 1 else f"{tag}_s{j + 1}"
                series_lines.append(f"R{tag}_s{j} {inner} {end} {_value(residue * station)}")
                series_lines.append(f"L{tag}_s{j} {inner} {end} {_value(residue * station / pole)}")
                inner = end
            plate = ground[i] * station
            for j, (residue, pole) in enumerate(zip(dielectric.residues, dielectric.poles)):
                branch_lines.append(f"R{tag}_d{j} {ends[i]} {tag}_d{j} {_value(1 / (plate * residue))}")
                branch_lines.append(f"C{tag}_d{j} {tag}_d{j} 0 {_value(plate * residue / pole)}")
        nodes = ends

    for _ in range(ladder.stations):
        for _ in range(ladder.group // 2):
            lc_section()
        loss_station()
        for _ in range(ladder.group // 2):
            lc_section()

    last = count

    def rename(node: str) -> str:
        for i, line in enumerate(line_names):
            if node == f"{line}{last}":
                return far[i]
        return node

    text = [f".subckt {name} {' '.join(near)} {' '.join(far)}"]
    text.append("* series path")
    text += [" ".join(rename(word) for word in line.split()) for line in series_lines]
    text.append("* dielectric branches")
    text += [" ".join(rename(word) for word in line.split()) for line in branch_lines]
    text.append("* capacitance to ground and between traces")
    for position in sorted(shunt):
        matrix = shunt[position]
        here = [near[i] if position == 0 else rename(f"{line}{position}") for i, line in enumerate(line_names)]
        for i, line in enumerate(line_names):
            text.append(f"C{line}{position} {here[i]} 0 {_value(matrix[i, i])}")
        for i in range(lines):
            for j in range(i + 1, lines):
                if matrix[i, j] > 0:
                    text.append(f"C{line_names[i]}{line_names[j]}{position} {here[i]} {here[j]} "
                                f"{_value(matrix[i, j])}")
    text.append(f".ends {name}")
    return text


def spice_ladders(ladder: Ladder, source: str) -> str:
    header = [
        f"* Channel ladders, generated by {source} from channel/rlgc.toml; do not edit.",
        f"* {ladder.sections} LC sections over {ladder.rlgc.length * 1e3:g} mm, with "
        f"{len(ladder.skin.residues)} skin and {len(ladder.dielectric.residues)} dielectric "
        f"branches a trace at each of {ladder.stations} loss stations.",
        "",
    ]
    body = _subcircuit(ladder, "channel3", LINE_NAMES, ("near_a", "near_v", "near_b"),
                       ("far_a", "far_v", "far_b"))
    body += [""] + _subcircuit(ladder, "channel1", ("c",), ("near",), ("far",))
    return "\n".join(header + body) + "\n"


def element_count(text: str, subcircuit: str) -> int:
    inside = False
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() in "RLCK":
            count += 1
    return count
