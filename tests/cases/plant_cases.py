"""Writes plant_tt.json, plant_ss.json and plant_ff.json, the typed plant cases of the logic bench."""

import json
from pathlib import Path

import numpy as np

# Full scales are the schematic dcdl runs' at every trim the range rule reads, as straight
# tables. The rule picks trim 3 at tt, 0 at ss and 7 at ff. At ss only trims 0 to 3 are held,
# as the model bench writes them there.
CORNERS = {
    "tt": {"vdd": 0.70, "ranges": [18.24, 20.66, 23.62, 26.0, 28.84, 32.44, 36.78, 40.1], "offset_mv": 1.5,
           "seed": 11},
    "ss": {"vdd": 0.665, "ranges": [28.27, 32.14, 37.08, 40.7], "offset_mv": -2.5, "seed": 12},
    "ff": {"vdd": 0.735, "ranges": [12.21, 13.78, 15.58, 17.12, 19.23, 21.58, 24.32, 26.59], "offset_mv": 3.0,
           "seed": 13},
}
BENCH_CLOCK_ERRORS = [0.0, 8.0, 8.0, 16.0]
NAMES = [f"dq{p}" for p in range(8)] + ["ck"]


def plant(corner: str) -> dict:
    figures = CORNERS[corner]
    vdd = figures["vdd"]
    generator = np.random.default_rng(figures["seed"])
    pins = []
    for name in NAMES:
        spread = generator.uniform(-1.5, 1.5, 4)
        asymmetry = generator.uniform(0.3, 1.5, 4)
        levels = [vdd * (1 + n / 3) / 2 + generator.uniform(-0.002, 0.002) for n in range(4)]
        levels[3] = min(levels[3], vdd)
        pins.append({"name": name,
                     "clock_error_ps": [round(e + s, 2) for e, s in zip(BENCH_CLOCK_ERRORS, spread)],
                     "asymmetry_ps": [round(a, 2) for a in asymmetry],
                     "level_v": [round(v, 4) for v in levels]})
    return {
        "generator": ("tests/cases/plant_cases.py, a test case: delay-line ranges from the schematic dcdl runs as "
                      "straight tables, ideal driver levels, 54 % duty and Q 8 ps late on the bench clocks, "
                      "seeded per-pin spread"),
        "corner": corner,
        "vdd": vdd,
        "delay_line_ps": {str(trim): [round(span * code / 63, 4) for code in range(64)]
                          for trim, span in enumerate(figures["ranges"])},
        "pins": pins,
        "comparator": {"offset_mv": figures["offset_mv"], "noise_mv": 0.3},
        "dac": {"bits": 10, "full_scale_v": vdd},
    }


def compact(data: dict) -> str:
    """One key a line, one pin a line, one delay line a line."""
    lines = []
    for key, value in data.items():
        if key == "delay_line_ps":
            rows = [f"  {json.dumps(trim)}: {json.dumps(table)}" for trim, table in value.items()]
            lines.append(f' "{key}": {{\n' + ",\n".join(rows) + "\n }")
        elif key == "pins":
            rows = [f"  {json.dumps(pin)}" for pin in value]
            lines.append(f' "{key}": [\n' + ",\n".join(rows) + "\n ]")
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    for corner in CORNERS:
        (here / f"plant_{corner}.json").write_text(compact(plant(corner)))
