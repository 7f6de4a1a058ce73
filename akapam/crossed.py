"""Crossed corners: the crossings, the block limits they are judged by, and the summary table."""

import math
import re
from dataclasses import dataclass, field
from fnmatch import fnmatchcase


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    at: dict = field(default_factory=dict)
    about: str = ""

    def arguments(self) -> list[str]:
        """signoff sim arguments: the locked corner it starts from and each setting it moves."""
        args = ["--corner", self.corner]
        for key, value in self.at.items():
            args += ["--at", f"{key}={value}"]
        return args


# Passives keep their locked corner's scale unless the crossing names them.
CROSSINGS = [
    Crossing("ss_cold_high", "ss", {"temp": -10, "vdd": 0.735}, "ss, -10 C, 0.735 V, R and C +20 %"),
    Crossing("ss_cold_low", "ss", {"temp": -10}, "ss, -10 C, 0.665 V, R and C +20 %"),
    Crossing("ff_hot_low", "ff", {"temp": 105, "vdd": 0.665}, "ff, 105 C, 0.665 V, R and C -20 %"),
    Crossing("ff_passives_high", "ff", {"rscale": 1.2, "cscale": 1.2}, "ff, -10 C, 0.735 V, R and C +20 %"),
    Crossing("ss_passives_low", "ss", {"rscale": 0.8, "cscale": 0.8}, "ss, 105 C, 0.665 V, R and C -20 %"),
]

# The locked corners, run the same way to set each crossing beside them
LOCKED = [Crossing("tt", "tt"), Crossing("ss", "ss"), Crossing("ff", "ff")]

BENCHES = ["dcdl", "driver", "slicer", "rxclock", "rxdivider", "detector_trip", "serializer_hold", "dutytrim",
           "dutysensor", "reset_sweep", "clock_load", "rxpath"]


@dataclass(frozen=True)
class Limit:
    figure: str          # a name or a shell pattern over the bench's figures
    low: float | None
    high: float | None
    source: str
    magnitude: bool = False
    spread: bool = False    # judge the largest less the smallest of the figures it names

    def text(self) -> str:
        name = f"abs({self.figure})" if self.magnitude else self.figure
        name = f"spread({name})" if self.spread else name
        if self.low is not None and self.high is not None:
            return f"{self.low:g} <= {name} <= {self.high:g}"
        if self.low is not None:
            return f"{name} >= {self.low:g}"
        return f"{name} <= {self.high:g}"

    def holds(self, value: float) -> bool:
        value = abs(value) if self.magnitude else value
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


SPEC = "specification row"
PLAN = "architecture, block budget"
LIMITS = {
    "dcdl": [
        Limit("range_ps", 24, None, SPEC + " dcdl_range"),
        Limit("range_ps", None, 31.5, PLAN + " (delay_line)"),
        Limit("step_max_ps", None, 0.5, SPEC + " dcdl_step"),
        Limit("step_min_ps", 0, None, SPEC + " dcdl_monotonic"),
        Limit("skew_code*_ps", None, 1.0, PLAN + " (phase_buffer)", magnitude=True),
        Limit("skew_fall_code*_ps", None, 1.0, PLAN + " (phase_buffer)", magnitude=True),
    ],
    "driver": [
        Limit("deemphasis_max_db", 6, None, SPEC + " deemphasis_max"),
        Limit("deemphasis_min_db", None, 0.1, SPEC + " deemphasis_off"),
        Limit("rlm", 0.92, None, SPEC + " rlm (pad, driver alone)"),
        Limit("edge_ps", None, 15, PLAN + " (driver_segment)"),
        Limit("mux_edge_ps", None, 15, PLAN + " (mux4)"),
        Limit("asymmetry_ps", None, 1.5, "architecture, clocking", magnitude=True),
        Limit("switch_on_ohm", None, 2000, PLAN + " (detector_switch)"),
        Limit("switch_off_ff", None, 2, PLAN + " (detector_switch)"),
    ],
    "slicer": [
        Limit("resolve_ps", None, 80, PLAN + " (strongarm)"),
        Limit("wrong_decisions", None, 0, PLAN + " (strongarm)"),
        Limit("memory_wrong_decisions", None, 0, PLAN + " (strongarm, after a decision of the other sign)"),
        Limit("trim_reach_mv", 17.3, None, PLAN + " (strongarm, 4 sigma of 4.3 mV)"),
        Limit("trim_step_max_mv", None, 1.0, PLAN + " (strongarm)"),
        Limit("trim_monotonic", 1, None, PLAN + " (strongarm)"),
    ],
    "rxclock": [
        Limit("receiver_duty_error_ps", None, 1.0, PLAN + " (clock_receiver)", magnitude=True),
        Limit("path_quadrature_error_ps", None, 1.0, "design review, finding 29"),
    ],
    "rxdivider": [
        Limit("divider_quadrature_error_ps", None, 1.0, PLAN + " (divider)"),
        Limit("buffer_quadrature_error_ps", None, 1.0, PLAN + " (divider)"),
    ],
    "detector_trip": [
        Limit("comparator_trip_*_mv", -2.0, 2.0, "trip deck's reference ramp"),
    ],
    "serializer_hold": [
        Limit("bit_errors", None, 0, PLAN + " (serializer)"),
        Limit("droop_mv", None, 50, "serializer netlist, latch sizing"),
    ],
    "dutytrim": [
        Limit("trim_max_step_ps", None, 0.25, PLAN + " (duty_trim)"),
        Limit("trim_monotonic", 1, None, PLAN + " (duty_trim)"),
        Limit("trim_low_end_ps", None, -2.0, PLAN + " (duty_trim), 52 % at the pad"),
        Limit("trim_high_end_ps", 2.0, None, PLAN + " (duty_trim), 48 % at the pad"),
    ],
    "dutysensor": [
        Limit("sensor_signs_right", 1, None, "architecture, clocking (sensor sign in both orders)"),
        Limit("sensor_null_ps", None, 0.25, PLAN + " (duty_trim step)", magnitude=True),
    ],
    "rxpath": [
        Limit("quadrature_error_after_ps", None, 1.0, PLAN + " (divider, with duty_trim set)"),
        Limit("duty*_at_range_end", None, 0, PLAN + " (duty_trim covers 48 to 52 % at the pad)"),
    ],
    "reset_sweep": [
        Limit("reset_split_count", None, 0, SPEC + " reset_split"),
    ],
    "clock_load": [
        Limit("*_crossing_skew_ps", None, 1.0, PLAN + " (phase_buffer)", magnitude=True),
        Limit("dq_ck?_crossing_skew_ps", None, 0.3, PLAN + " (phase_buffer, between phases)", spread=True),
        Limit("ck_ck?_crossing_skew_ps", None, 0.3, PLAN + " (phase_buffer, between phases)", spread=True),
    ],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text: str) -> dict[str, float]:
    """Every `name = number` line a bench printed; a name printed twice or a value that is
    not a number raises, since the judge would otherwise read a stale or garbled figure."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError as error:
            raise ValueError(f"{name}: {token!r} is not a number") from error
        if not math.isfinite(value):
            raise ValueError(f"{name}: {token} is not finite")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = value
    return figures


def missed_rows(output: str) -> list[str]:
    """Rows that signoff sim reports as missed; it exits non-zero for these as for a crash."""
    return [line.split(",")[0][4:] for line in output.splitlines()
            if line.startswith("row ") and ", missed " in line]


@dataclass
class Verdict:
    figure: str
    value: float | None
    limit: Limit
    status: str           # pass, fail or missing


def judge(bench: str, figures: dict[str, float]) -> list[Verdict]:
    """Each limit of the bench against every figure it names; a limit that names none is missing."""
    if bench not in LIMITS:
        raise ValueError(f"no limits for bench {bench!r}")
    verdicts = []
    for limit in LIMITS[bench]:
        names = sorted(name for name in figures if fnmatchcase(name, limit.figure))
        if not names or (limit.spread and len(names) < 2):
            verdicts.append(Verdict(limit.figure, None, limit, "missing"))
            continue
        if limit.spread:
            values = [abs(figures[n]) if limit.magnitude else figures[n] for n in names]
            spread = max(values) - min(values)
            verdicts.append(Verdict(f"spread({limit.figure})", spread, limit,
                                    "pass" if limit.holds(spread) else "fail"))
            continue
        for name in names:
            value = figures[name]
            verdicts.append(Verdict(name, value, limit, "pass" if limit.holds(value) else "fail"))
    return verdicts


@dataclass
class Run:
    bench: str
    crossing: str
    exit_code: int
    cpu_seconds: float
    figures: dict[str, float]
    error: str = ""

    @property
    def verdicts(self) -> list[Verdict]:
        return judge(self.bench, self.figures)

    @property
    def status(self) -> str:
        """crash when the run failed or printed nothing, else fail or pass by its limits."""
        if self.exit_code != 0 or self.error or not self.figures:
            return "crash"
        states = {v.status for v in self.verdicts}
        if "missing" in states:
            return "crash"
        return "fail" if "fail" in states else "pass"


def summary(runs: list[Run], benches: list[str], crossings: list[Crossing]) -> str:
    """Markdown table, one row a bench and crossing, worst figures named; absent runs count as crashes."""
    found = {(run.bench, run.crossing): run for run in runs}
    lines = ["| bench | crossing | status | CPU s | failed limits |", "|---|---|---|---|---|"]
    total = 0.0
    for bench in benches:
        for crossing in crossings:
            run = found.get((bench, crossing.name))
            if run is None:
                lines.append(f"| {bench} | {crossing.name} | not run | - | |")
                continue
            total += run.cpu_seconds
            if run.status == "crash":
                if run.exit_code or run.error:
                    detail = run.error or f"exit {run.exit_code}"
                elif not run.figures:
                    detail = "no figures printed"
                else:
                    detail = "no figure for " + ", ".join(v.figure for v in run.verdicts if v.status == "missing")
            else:
                detail = ", ".join(f"{v.figure} = {v.value:g} ({v.limit.text()})"
                                   for v in run.verdicts if v.status == "fail")
            lines.append(f"| {bench} | {crossing.name} | {run.status} | {run.cpu_seconds:.0f} | {detail} |")
    lines.append("")
    lines.append(f"CPU seconds in all: {total:.0f}")
    return "\n".join(lines) + "\n"
