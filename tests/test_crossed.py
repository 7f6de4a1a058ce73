import pytest

from akapam.crossed import CROSSINGS, LIMITS, Limit, Run, judge, missed_rows, parse_figures, summary


def test_parse_figures_reads_name_value_lines_only():
    text = "threshold l: 0.39 V wanted\nrange_ps = 27.5\n  step_max_ps = 0.41  \nrun h: resolve 30 ps\n"
    assert parse_figures(text) == {"range_ps": 27.5, "step_max_ps": 0.41}


@pytest.mark.parametrize("text", ["range_ps = fast\n", "range_ps = nan\n", "a = 1\na = 2\n"])
def test_parse_figures_rejects_garbled_and_repeated(text):
    with pytest.raises(ValueError):
        parse_figures(text)


def test_limit_bounds_and_magnitude():
    upper = Limit("x", None, 0.5, "")
    assert upper.holds(0.5) and not upper.holds(1.0) and upper.holds(-3.0)
    both = Limit("x", -2, 2, "", )
    assert both.holds(1.9) and not both.holds(-2.1)
    size = Limit("x", None, 1.0, "", magnitude=True)
    assert size.holds(-0.9) and not size.holds(-1.1)


def test_judge_pattern_and_missing_figure():
    figures = {"range_ps": 23.0, "step_max_ps": 0.3, "step_min_ps": 0.01,
               "skew_code0_ps": 0.4, "skew_code63_ps": -1.2}
    verdicts = {}
    for verdict in judge("dcdl", figures):
        verdicts.setdefault(verdict.figure, []).append(verdict.status)
    assert verdicts["range_ps"] == ["fail", "pass"]  # under 24, inside 31.5
    assert verdicts["skew_code63_ps"] == ["fail"]    # magnitude over 1
    assert verdicts["skew_code0_ps"] == ["pass"]
    del figures["step_min_ps"]
    assert "missing" in {v.status for v in judge("dcdl", figures)}
    with pytest.raises(ValueError):
        judge("nobench", figures)


def test_run_status_orders_crash_over_fail():
    good = {"divider_quadrature_error_ps": 0.2, "buffer_quadrature_error_ps": 0.3}
    assert Run("rxdivider", "ff_hot_low", 0, 8.0, good).status == "pass"
    bad = dict(good, buffer_quadrature_error_ps=1.4)
    assert Run("rxdivider", "ff_hot_low", 0, 8.0, bad).status == "fail"
    assert Run("rxdivider", "ff_hot_low", 1, 8.0, bad).status == "crash"
    assert Run("rxdivider", "ff_hot_low", 0, 8.0, {}).status == "crash"
    assert Run("rxdivider", "ff_hot_low", 0, 8.0, good, "failure in deck.log").status == "crash"


def test_crossings_reach_both_temperature_ends_and_move_passives():
    temps = {c.at.get("temp") for c in CROSSINGS}
    assert {-10, 105} <= temps
    hot = next(c for c in CROSSINGS if c.name == "ff_hot_low")
    assert hot.arguments() == ["--corner", "ff", "--at", "temp=105", "--at", "vdd=0.665"]
    assert set(LIMITS) >= {"dcdl", "driver", "slicer", "rxclock", "rxdivider", "detector_trip",
                           "serializer_hold"}


def test_summary_lists_absent_runs_and_adds_cpu():
    runs = [Run("rxdivider", "ss_cold_high", 0, 8.0, {"divider_quadrature_error_ps": 0.1,
                                                      "buffer_quadrature_error_ps": 1.5})]
    table = summary(runs, ["rxdivider"], CROSSINGS[:2])
    assert "| rxdivider | ss_cold_high | fail | 8 | buffer_quadrature_error_ps = 1.5" in table
    assert "| rxdivider | ss_cold_low | not run |" in table
    assert "CPU seconds in all: 8" in table


def test_missed_rows_from_signoff_output():
    output = ("dcdl ff temp=105.0 vdd=0.665: trim=3, range_ps=30.741\n"
              "row dcdl_range, met on the schematic: 30.741 ps (at least 24) at ff\n"
              "row dcdl_step, missed on the schematic: 0.5094 ps (at most 0.5) at ff\n"
              "Not a sign-off.\n")
    assert missed_rows(output) == ["dcdl_step"]
    assert missed_rows("slicer: transient_m: ngspice exit 0\n") == []
