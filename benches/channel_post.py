#!/usr/bin/env python3
"""Channel pulse response from ngspice against the inverse FFT of the lines' S21."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from akapam import channel  # noqa: E402
from akapam.waves import read_wrdata  # noqa: E402

# Same pulse as the PULSE sources in benches/channel.sp
WIDTH = 50e-12
EDGE = 12e-12
START = 20e-12


def peak_delay(time: np.ndarray, signal: np.ndarray) -> float:
    """Time of the pulse peak, refined by a parabola, less the source pulse centre."""
    index = int(np.argmax(signal))
    if index in (0, len(signal) - 1):
        raise ValueError("pulse peak at the edge of the run")
    left, middle, right = signal[index - 1: index + 2]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    step = time[index + 1] - time[index]
    return float(time[index] + offset * step - (START + (WIDTH + EDGE) / 2))


def read_pulses(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, far-end victim and far-end clock from the bench's wrdata file."""
    time, pulses = read_wrdata(path, ["v(far_v)", "v(clock_far)"])
    if time.size < 10:
        raise ValueError(f"{path}: only {time.size} points, too few for a pulse")
    return time, pulses["v(far_v)"], pulses["v(clock_far)"]


def compare(network, to_port: int, from_port: int, time: np.ndarray, signal: np.ndarray) -> float:
    reference_time, reference = channel.far_end_pulse(network, to_port, from_port, WIDTH, EDGE, START)
    window = reference_time <= time[-1]
    simulated = np.interp(reference_time[window], time, signal)
    return channel.pulse_error_pct(simulated, reference[window])


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, victim, clock = read_pulses(run / "channel_pulse.txt")

    rlgc = channel.load_rlgc(ROOT / "channel" / "rlgc.toml")
    f = channel.frequency_grid()
    coupled = channel.coupled_network(rlgc, f)
    single = channel.clock_network(rlgc, f)

    print(f"pulse_error_pct = {compare(coupled, 4, 1, time, victim):.3f}")
    print(f"clock_pulse_error_pct = {compare(single, 1, 0, time, clock):.3f}")
    print(f"victim_delay_ps = {1e12 * peak_delay(time, victim):.2f}")
    print(f"clock_delay_ps = {1e12 * peak_delay(time, clock):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
