import pytest

from akapam.dcdl import evaluate, inside_window, pick_trim, read_table, write_table


def linear_table(slopes, offset=40.0):
    return [(code, trim, offset + slope * code) for trim, slope in slopes.items() for code in range(64)]


def test_linear_table_gives_its_slope():
    figures = evaluate(linear_table({0: 0.42}))
    assert figures.trim == 0
    assert figures.range_ps == pytest.approx(63 * 0.42)
    assert figures.step_max_ps == pytest.approx(0.42)
    assert figures.step_min_ps == pytest.approx(0.42)


def test_reversed_step_gives_negative_minimum():
    rows = linear_table({0: 0.4})
    rows[32] = (32, 0, rows[31][2] - 0.1)
    figures = evaluate(rows)
    assert figures.step_min_ps == pytest.approx(-0.1)
    assert figures.step_max_ps == pytest.approx(0.4 + 0.5)


def test_range_rule_prefers_lower_trim_in_either_order():
    # Full scales 18.9, 25.2, 30.2 and 37.8 ps: trims 1, 2 and 3 all reach 24.5 ps
    slopes = {0: 0.3, 1: 0.4, 2: 0.48, 3: 0.6}
    assert evaluate(linear_table(slopes)).trim == 1
    reordered = dict(reversed(list(slopes.items())))
    assert evaluate(linear_table(reordered)).trim == 1
    assert pick_trim([(3, 37.8), (2, 30.2), (1, 25.2), (0, 18.9)]) == 1


def test_range_rule_floor_is_24_5_ps():
    # 24.2 ps is inside 24 to 31.5 ps but under the floor, so the next trim is taken
    assert pick_trim({0: 20.0, 1: 24.2, 2: 27.5, 3: 31.0}) == 2
    assert pick_trim([(3, 31.0), (2, 27.5), (1, 24.5), (0, 20.0)]) == 1
    assert pick_trim({0: 24.2, 1: 27.5}, floor=24.0) == 0


def test_range_rule_takes_the_longest_when_none_reaches():
    assert pick_trim({0: 10.0, 1: 15.0, 2: 20.0, 3: 23.0}) == 3
    assert pick_trim([(7, 23.0), (6, 23.9), (5, 21.0)]) == 6
    assert pick_trim([(6, 23.9), (7, 23.0), (5, 21.0)]) == 6
    figures = evaluate(linear_table({0: 0.2, 1: 0.3}))
    assert figures.trim == 1
    assert figures.range_ps == pytest.approx(18.9)


def test_range_rule_keeps_a_long_trim_past_a_gap():
    # neighbouring trims at 22.5 and 34.3 ps: the second reaches the floor, outside the window
    assert pick_trim({0: 15.0, 1: 22.5, 2: 34.3, 3: 45.0}) == 2
    assert not inside_window(34.3) and inside_window(24.0) and inside_window(31.5) and not inside_window(23.9)


def test_empty_table_raises():
    with pytest.raises(ValueError):
        evaluate([])
    with pytest.raises(ValueError):
        pick_trim({})


def test_garbled_tables_raise():
    rows = linear_table({0: 0.4})
    with pytest.raises(ValueError):
        evaluate(rows[:40])
    with pytest.raises(ValueError):
        evaluate(rows + [(5, 0, 1.0)])
    with pytest.raises(ValueError):
        evaluate(rows[:-1] + [(63, 0, float("nan"))])
    with pytest.raises(ValueError):
        evaluate(rows[:-1] + [(63, 0, "late")])
    with pytest.raises(ValueError):
        evaluate(rows[:-1] + [(63, 0)])


def test_csv_round_trip_and_garbled_file(tmp_path):
    rows = linear_table({0: 0.4, 1: 0.45})
    path = tmp_path / "dcdl_table.csv"
    write_table(path, rows)
    assert evaluate(read_table(path)).range_ps == pytest.approx(63 * 0.4)
    path.write_text("code,trim,delay_ps\n0,0,40.0\n1,0,forty\n")
    with pytest.raises(ValueError):
        read_table(path)
    path.write_text("code;trim;delay\n")
    with pytest.raises(ValueError):
        read_table(path)
