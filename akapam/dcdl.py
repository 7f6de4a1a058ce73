"""Range rule and step figures of the transmitter delay line."""

import csv
import math
from dataclasses import dataclass

RANGE_LOW_PS = 24.0
RANGE_HIGH_PS = 31.5
# The rule aims 0.5 ps above the range row, so that a detector reading 0.5 ps high still
# leaves the picked trim at 24 ps or more.
PICK_PS = 24.5
TRIMS = 8
TOP_CODE = 63


@dataclass
class DelayLineFigures:
    trim: int
    range_ps: float
    step_max_ps: float
    step_min_ps: float


def _check_row(row):
    try:
        code, trim, delay = row
    except (TypeError, ValueError):
        raise ValueError(f"row {row!r} is not (code, trim, delay_ps)") from None
    if isinstance(code, bool) or isinstance(trim, bool):
        raise ValueError(f"row {row!r} has a boolean code or trim")
    if int(code) != code or int(trim) != trim:
        raise ValueError(f"row {row!r} has a non-integer code or trim")
    delay = float(delay)
    if not math.isfinite(delay):
        raise ValueError(f"row {row!r} has no finite delay")
    return int(code), int(trim), delay


def index_table(rows):
    """Map (trim, code) to delay, rejecting empty, duplicate or garbled rows."""
    table = {}
    for row in rows:
        code, trim, delay = _check_row(row)
        if (trim, code) in table:
            raise ValueError(f"code {code} at trim {trim} appears twice")
        table[(trim, code)] = delay
    if not table:
        raise ValueError("the delay table is empty")
    return table


def full_scales(table, top_code=TOP_CODE):
    """Delay at the top code minus the delay at code 0, for every trim in the table."""
    trims = sorted({trim for trim, _ in table})
    scales = {}
    for trim in trims:
        if (trim, 0) not in table or (trim, top_code) not in table:
            raise ValueError(f"trim {trim} lacks code 0 or code {top_code}")
        scales[trim] = table[(trim, top_code)] - table[(trim, 0)]
    return scales


def pick_trim(scales, floor=PICK_PS):
    """Lowest trim whose full scale reads `floor` or more, else the trim with the largest full scale.

    `scales` maps trim to full scale, or is a sequence of (trim, full scale) pairs in any order.
    """
    pairs = list(scales.items()) if isinstance(scales, dict) else [tuple(p) for p in scales]
    if not pairs:
        raise ValueError("no full scale to choose from")
    for trim, scale in pairs:
        if not math.isfinite(float(scale)):
            raise ValueError(f"trim {trim} has no finite full scale")

    reaching = [trim for trim, scale in pairs if scale >= floor]
    if reaching:
        return min(reaching)
    return max(pairs, key=lambda pair: (pair[1], -pair[0]))[0]


def inside_window(scale, low=RANGE_LOW_PS, high=RANGE_HIGH_PS):
    return low <= scale <= high


def code_steps(table, trim, top_code=TOP_CODE):
    missing = [code for code in range(top_code + 1) if (trim, code) not in table]
    if missing:
        raise ValueError(f"trim {trim} lacks codes {missing}")
    delays = [table[(trim, code)] for code in range(top_code + 1)]
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def evaluate(rows, floor=PICK_PS, top_code=TOP_CODE):
    """Apply the range rule to (code, trim, delay_ps) rows and give the picked trim's figures."""
    table = index_table(rows)
    scales = full_scales(table, top_code)
    trim = pick_trim(scales, floor)
    steps = code_steps(table, trim, top_code)
    return DelayLineFigures(trim, scales[trim], max(steps), min(steps))


def read_table(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"code", "trim", "delay_ps"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no code, trim and delay_ps columns")
        rows = []
        for line in reader:
            try:
                rows.append((int(line["code"]), int(line["trim"]), float(line["delay_ps"])))
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unreadable row {line!r}") from None
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "trim", "delay_ps"])
        for code, trim, delay in sorted(rows, key=lambda row: (row[1], row[0])):
            writer.writerow([code, trim, f"{delay:.4f}"])
