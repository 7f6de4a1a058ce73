import numpy as np
import pytest

from script_loader import load_script

sweep = load_script("benches/reset_sweep.py", "reset_sweep")

PS = 1e-12


def clock(t, first_rise, period=800 * PS, vdd=0.7, edge=10 * PS):
    """A 50 % clock whose rising mid-level crossings are at first_rise + k * period."""
    phase = np.mod(t - first_rise + edge / 2, period)
    return vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def test_first_rises_after_the_release_in_pin_order():
    t = np.arange(0, 2e-9, 0.5 * PS)
    a, b = clock(t, 57 * PS), clock(t, 456 * PS)
    edge_a, edge_b = sweep.first_rises(t, a, b, 0.7, 300 * PS)
    assert edge_a == pytest.approx(857 * PS, abs=0.1 * PS)
    assert edge_b == pytest.approx(456 * PS, abs=0.1 * PS)
    swapped = sweep.first_rises(t, b, a, 0.7, 300 * PS)
    assert swapped == pytest.approx((edge_b, edge_a), abs=0.1 * PS)


def test_first_rises_fail_without_an_edge_after_the_release():
    t = np.arange(0, 1e-9, 0.5 * PS)
    with pytest.raises(ValueError, match="never rises"):
        sweep.first_rises(t, clock(t, 100 * PS), np.zeros_like(t), 0.7, 300 * PS)


def ck0(t, first_rise):
    return clock(t, first_rise, period=200 * PS)


def test_ck0_lag_is_pin_b_after_pin_a():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    assert sweep.ck0_lag(t, ck0(t, 60 * PS), ck0(t, 99 * PS), 0.7) == pytest.approx(39 * PS, abs=0.1 * PS)
    # swapped, pin b leads by 39 ps, which reads as 161 ps of lag and fails
    with pytest.raises(ValueError, match="outside half a period"):
        sweep.ck0_lag(t, ck0(t, 99 * PS), ck0(t, 60 * PS), 0.7)


def test_ck0_lag_fails_without_edges():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    with pytest.raises(ValueError, match="fewer than two output edges"):
        sweep.ck0_lag(t, ck0(t, 60 * PS), np.zeros_like(t), 0.7)


def falling_step(t, at, vdd=0.7, edge=10 * PS):
    return vdd * (1 - np.clip((t - at) / edge + 0.5, 0, 1))


def test_release_margin_is_the_nearest_ck0_edge_of_either_pin():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    a, b = ck0(t, 60 * PS), ck0(t, 99 * PS)
    # a rises at 460 and 660 ps, b at 499 and 699; a fall at 481 ps lies 21 ps after a and 18 before b
    assert sweep.release_margin(t, falling_step(t, 481 * PS), a, b, 0.7, 250 * PS) == pytest.approx(
        18 * PS, abs=0.2 * PS)
    # midway between b at 499 and a at 660 the nearer edge is 80.5 ps away, in either pin order
    assert sweep.release_margin(t, falling_step(t, 579.5 * PS), a, b, 0.7, 250 * PS) == pytest.approx(
        80.5 * PS, abs=0.2 * PS)
    assert sweep.release_margin(t, falling_step(t, 579.5 * PS), b, a, 0.7, 250 * PS) == pytest.approx(
        80.5 * PS, abs=0.2 * PS)


def test_release_margin_fails_without_a_release():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    with pytest.raises(ValueError, match="never falls"):
        sweep.release_margin(t, np.full_like(t, 0.7), ck0(t, 60 * PS), ck0(t, 99 * PS), 0.7, 250 * PS)
    # a release before any ck0 edge has no edge on one side
    with pytest.raises(ValueError, match="both sides"):
        sweep.release_margin(t, falling_step(t, 30 * PS), ck0(t, 60 * PS), ck0(t, 99 * PS), 0.7, 0.0)


def test_offset_is_zero_on_the_same_cycle_and_a_period_on_the_next():
    assert sweep.offset(629 * PS, 656 * PS, 27 * PS) == pytest.approx(0)
    assert sweep.offset(629 * PS, 456 * PS, 27 * PS) == pytest.approx(-200 * PS)
    assert sweep.offset(456 * PS, 683 * PS, 27 * PS) == pytest.approx(200 * PS)


def test_summary_counts_splits_of_either_sign():
    splits, worst = sweep.summary([0.5 * PS, -200 * PS, 199 * PS, -2 * PS])
    assert splits == 2
    assert worst == pytest.approx(200 * PS)
    assert sweep.summary([90 * PS, -99 * PS]) == (0, pytest.approx(99 * PS))


@pytest.mark.parametrize("offsets", [[], [np.nan], [1 * PS, np.inf]])
def test_summary_fails_on_nothing_or_garbage(offsets):
    with pytest.raises(ValueError):
        sweep.summary(offsets)
