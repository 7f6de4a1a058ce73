#!/usr/bin/env python3
"""Write channel/channel.sp from channel/rlgc.toml, and optionally the loss plot."""

import argparse
import os
import sys
from pathlib import Path

# One BLAS thread: the small batched solves run slower with more on a shared host
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from akapam import channel  # noqa: E402

SECTIONS = 120
STATIONS = 20
SKIN_POLES = 6
DIELECTRIC_POLES = 4


def plot(coupled, clock, path: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # DC is left out, where the crosstalk is exactly zero
    f = coupled.frequency.f[1:] / 1e9
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    curves = [
        (coupled.s[1:, 4, 1], "victim"),
        (clock.s[1:, 1, 0], "clock line"),
        (coupled.s[1:, 4, 0], "FEXT"),
        (coupled.s[1:, 1, 0], "NEXT"),
    ]
    for values, label in curves:
        axis.plot(f, 20 * np.log10(np.abs(values)), label=label, linewidth=1.0)
    axis.axvline(10, color="grey", linewidth=0.5)
    axis.set_xlim(0, f[-1])
    axis.set_ylim(-70, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("transfer (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rlgc", default=ROOT / "channel" / "rlgc.toml", type=Path)
    parser.add_argument("--output", default=ROOT / "channel" / "channel.sp", type=Path)
    parser.add_argument("--plot", nargs="?", const=ROOT / "doc" / "plots" / "channel_loss.png", type=Path,
                        help="also write the loss plot (default doc/plots/channel_loss.png)")
    parser.add_argument("--check", action="store_true",
                        help="print the ladder's figures against the exact lines")
    arguments = parser.parse_args()

    rlgc = channel.load_rlgc(arguments.rlgc)
    ladder = channel.build_ladder(rlgc, SECTIONS, STATIONS, SKIN_POLES, DIELECTRIC_POLES)
    text = channel.spice_ladders(ladder, "channel/generate.py")
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}: channel3 {channel.element_count(text, 'channel3')} elements, "
          f"channel1 {channel.element_count(text, 'channel1')}")

    if arguments.plot or arguments.check:
        f = channel.frequency_grid()
        coupled = channel.coupled_network(rlgc, f)
        clock = channel.clock_network(rlgc, f)
    if arguments.plot:
        plot(coupled, clock, arguments.plot)
        print(f"wrote {arguments.plot}")
    if arguments.check:
        coupled_ladder = channel.ladder_network(ladder, f, 3)
        clock_ladder = channel.ladder_network(ladder, f, 1)
        rows = [
            ("victim loss (dB)", channel.insertion_loss_db(coupled, 4, 1, 10e9),
             channel.insertion_loss_db(coupled_ladder, 4, 1, 10e9)),
            ("clock loss (dB)", channel.insertion_loss_db(clock, 1, 0, 10e9),
             channel.insertion_loss_db(clock_ladder, 1, 0, 10e9)),
            ("FEXT a (dB)", channel.transfer_db(coupled, 4, 0, 10e9),
             channel.transfer_db(coupled_ladder, 4, 0, 10e9)),
            ("FEXT b (dB)", channel.transfer_db(coupled, 4, 2, 10e9),
             channel.transfer_db(coupled_ladder, 4, 2, 10e9)),
            ("NEXT a (dB)", channel.transfer_db(coupled, 1, 0, 10e9),
             channel.transfer_db(coupled_ladder, 1, 0, 10e9)),
            ("victim delay (ps)", 1e12 * channel.phase_delay(coupled, 4, 1, 10e9),
             1e12 * channel.phase_delay(coupled_ladder, 4, 1, 10e9)),
            ("clock delay (ps)", 1e12 * channel.phase_delay(clock, 1, 0, 10e9),
             1e12 * channel.phase_delay(clock_ladder, 1, 0, 10e9)),
        ]
        _, exact = channel.far_end_pulse(coupled, 4, 1, 50e-12, 12e-12, 20e-12)
        _, lumped = channel.far_end_pulse(coupled_ladder, 4, 1, 50e-12, 12e-12, 20e-12)
        window = slice(0, 2000)
        print(f"{'at 10 GHz':20s} {'lines':>9s} {'ladder':>9s}")
        for label, exact_value, ladder_value in rows:
            print(f"{label:20s} {exact_value:9.3f} {ladder_value:9.3f}")
        print(f"ladder pulse error {channel.pulse_error_pct(lumped[window], exact[window]):.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
