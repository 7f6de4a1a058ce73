import pytest
from script_loader import load_script

from akapam.crossed import BENCHES, CROSSINGS, LIMITS, Limit, Run, judge, missed_rows, parse_figures, summary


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
                           "serializer_hold", "dutytrim", "dutysensor", "reset_sweep", "clock_load", "rxpath"}
    assert set(LIMITS) == set(BENCHES)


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


def test_spread_limit_judges_largest_less_smallest():
    figures = {f"dq_ck{p}_crossing_skew_ps": value for p, value in enumerate([-0.85, -0.86, -0.89, -0.84])}
    figures.update({f"ck_ck{p}_crossing_skew_ps": value for p, value in enumerate([-0.80, -0.80, -1.15, -0.80])})
    verdicts = {v.figure: v for v in judge("clock_load", figures)}
    assert verdicts["spread(dq_ck?_crossing_skew_ps)"].status == "pass"
    assert verdicts["spread(dq_ck?_crossing_skew_ps)"].value == pytest.approx(0.05)
    assert verdicts["spread(ck_ck?_crossing_skew_ps)"].status == "fail"
    assert verdicts["ck_ck2_crossing_skew_ps"].status == "fail"   # over 1 ps in size
    del figures["ck_ck1_crossing_skew_ps"], figures["ck_ck2_crossing_skew_ps"], figures["ck_ck3_crossing_skew_ps"]
    assert "missing" in {v.status for v in judge("clock_load", figures)}


def test_new_block_limits():
    slicer = {"resolve_ps": 50.1, "wrong_decisions": 0, "memory_wrong_decisions": 0, "trim_reach_mv": 22.7,
              "trim_step_max_mv": 0.92, "trim_monotonic": 1}
    assert Run("slicer", "ss_passives_low", 0, 350.0, slicer).status == "pass"
    assert Run("slicer", "ss_passives_low", 0, 350.0, dict(slicer, trim_step_max_mv=1.248)).status == "fail"
    assert Run("slicer", "ss_passives_low", 0, 350.0, dict(slicer, trim_reach_mv=17.0)).status == "fail"
    trim = {"trim_max_step_ps": 0.222, "trim_monotonic": 1, "trim_low_end_ps": -6.1, "trim_high_end_ps": 6.3}
    assert Run("dutytrim", "ss_cold_low", 0, 60.0, trim).status == "pass"
    assert Run("dutytrim", "ss_cold_low", 0, 60.0, dict(trim, trim_max_step_ps=0.26)).status == "fail"
    assert Run("dutytrim", "ss_cold_low", 0, 60.0, dict(trim, trim_monotonic=0)).status == "fail"
    assert Run("dutytrim", "ss_cold_low", 0, 60.0, dict(trim, trim_high_end_ps=1.9)).status == "fail"
    sensor = {"sensor_signs_right": 1, "sensor_null_ps": -0.02}
    assert Run("dutysensor", "ff_hot_low", 0, 90.0, sensor).status == "pass"
    assert Run("dutysensor", "ff_hot_low", 0, 90.0, dict(sensor, sensor_signs_right=0)).status == "fail"
    assert Run("dutysensor", "ff_hot_low", 0, 90.0, dict(sensor, sensor_null_ps=-0.3)).status == "fail"
    path = {"quadrature_error_after_ps": 0.62, "duty48_at_range_end": 0, "duty50_at_range_end": 0}
    assert Run("rxpath", "ss_cold_low", 0, 370.0, path).status == "pass"
    assert Run("rxpath", "ss_cold_low", 0, 370.0, dict(path, duty50_at_range_end=1)).status == "fail"
    assert Run("rxpath", "ss_cold_low", 0, 370.0, dict(path, quadrature_error_after_ps=1.2)).status == "fail"
    assert Run("reset_sweep", "ss_cold_high", 0, 95.0, {"reset_split_count": 0}).status == "pass"
    assert Run("reset_sweep", "ss_cold_high", 0, 95.0, {"reset_split_count": 2}).status == "fail"
    assert Run("reset_sweep", "ss_cold_high", 0, 95.0, {"reset_points": 41}).status == "crash"


def test_bench_output_reads_command_or_deck_log(tmp_path):
    crossed = load_script("benches/crossed.py", "crossed_script")
    deck = tmp_path / "spec" / "clock_load" / "ss_temp_-10.0"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("delay               =  7.36e-11 targ=  1.98e-09 trig=  1.91e-09\n"
                                  "dq_ck0_crossing_skew_ps = -0.838594\n")
    text, bad = crossed.bench_output(tmp_path, "clock_load")
    assert parse_figures(text) == {"dq_ck0_crossing_skew_ps": -0.838594} and bad == []
    (deck / "run.log").write_text("Error: no such vector v(xtxdq.ck0)\n")
    assert crossed.bench_output(tmp_path, "clock_load")[1] == ["spec/clock_load/ss_temp_-10.0/run.log"]
    (deck / "command.log").write_text("trim_range_ps = 12.4\n")
    (deck / "sweep.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    text, bad = crossed.bench_output(tmp_path, "clock_load")
    assert text == "trim_range_ps = 12.4\n" and set(bad) == {"spec/clock_load/ss_temp_-10.0/run.log",
                                                              "spec/clock_load/ss_temp_-10.0/sweep.log"}
    with pytest.raises(RuntimeError):
        crossed.bench_output(tmp_path, "dutytrim")
