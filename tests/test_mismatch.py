import math

import numpy as np
import pytest

from akapam.mismatch import (contributions, devices, draw, measures, mismatched_cell, mux_asymmetry, path_figures,
                             range_margin, residual_skew, search_rows, sigma, spread, subckt_lines, trip_point)
from script_loader import load_script

NETLIST = """* two cells
.subckt pair a b vdd vss
Nleft a a vss vss nmos_lvt l=20n nfin=4 $ 4 fins: not nfin=9
Nright b a vss vss nmos_lvt
+ l=20n nfin=16
Cw_a a vss {0.15e-15*wscale}
.ends pair

.subckt tie y vdd vss
Nup y vss vdd vdd pmos_lvt l=20n nfin=1
.ends tie
"""


def test_devices_and_fins_of_one_cell():
    lines = subckt_lines(NETLIST, "pair")
    assert lines[0].startswith(".subckt pair")
    assert devices(lines) == [("Nleft", 4), ("Nright", 16)]
    assert devices(subckt_lines(NETLIST, "tie")) == [("Nup", 1)]


def test_missing_or_garbled_cells_raise():
    with pytest.raises(ValueError):
        subckt_lines(NETLIST, "delay_line")
    with pytest.raises(ValueError):
        subckt_lines(NETLIST + NETLIST, "pair")
    with pytest.raises(ValueError):
        subckt_lines(".subckt pair a b\nNleft a a 0 0 nmos_lvt nfin=2\n", "pair")
    with pytest.raises(ValueError):
        devices(subckt_lines(NETLIST.replace("nfin=4", "l=20n"), "pair"))
    with pytest.raises(ValueError):
        devices(subckt_lines(NETLIST.replace("nfin=4", "nfin=two"), "pair"))
    with pytest.raises(ValueError):
        devices(subckt_lines(NETLIST.replace("nfin=4", "nfin=4 delvtrand=0.01"), "pair"))


def test_draw_sigma_falls_with_root_of_fins():
    one = [(f"Nsmall{k}", 1) for k in range(4000)]
    sixteen = [(f"Nlarge{k}", 16) for k in range(4000)]
    small = list(draw(3, "one", one).values())
    large = list(draw(3, "sixteen", sixteen).values())
    assert np.std(small) == pytest.approx(15e-3, rel=0.05)
    assert np.std(large) == pytest.approx(15e-3 / 4, rel=0.05)


def test_draw_repeats_by_seed_and_instance():
    fins = [("Na", 2), ("Nb", 8)]
    assert draw(11, "line0", fins) == draw(11, "line0", fins)
    assert draw(11, "line0", fins) != draw(11, "line1", fins)
    assert draw(11, "line0", fins) != draw(12, "line0", fins)
    for seed in (-1, 2.5, True, "7"):
        with pytest.raises(ValueError):
            draw(seed, "line0", fins)


def test_mismatched_cell_renames_and_sets_each_device():
    text = mismatched_cell(NETLIST, "pair", "pair_3", {"Nleft": 0.012, "Nright": -0.004})
    lines = text.splitlines()
    assert lines[0] == ".subckt pair_3 a b vdd vss"
    assert lines[-1] == ".ends pair_3"
    assert lines[1].endswith("nfin=4 delvtrand=1.200000e-02")
    assert lines[2].endswith("nfin=16 delvtrand=-4.000000e-03")
    assert "Cw_a a vss" in lines[3]
    with pytest.raises(ValueError):
        mismatched_cell(NETLIST, "pair", "pair_3", {"Nleft": 0.012})
    with pytest.raises(ValueError):
        mismatched_cell(NETLIST, "pair", "pair_3", {"Nleft": 0.012, "Nright": math.nan})


def test_sigma_and_spread_known_values():
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert spread([3.0, -1.0, 2.0]) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        sigma([1.0, 2.0])
    with pytest.raises(ValueError):
        spread([1.0, math.inf])


def test_range_margin_takes_shortest_range_and_widest_spread():
    ranges = [25.0, 26.0, 25.5, 27.0]
    narrow = [50.0, 52.0, 51.0, 50.5]
    wide = [75.0, 78.0, 76.0, 75.5]
    assert range_margin(ranges, [narrow, wide], 16.0) == pytest.approx(25.0 - 16.0 - 3.0)
    assert range_margin(ranges[::-1], [wide, narrow], 16.0) == pytest.approx(6.0)
    assert range_margin(ranges, [narrow], 16.0) == pytest.approx(7.0)
    assert range_margin([30.0, 20.0, 30.0, 30.0], [narrow], 16.0) == pytest.approx(2.0)


def test_range_margin_garbled_inputs_raise():
    with pytest.raises(ValueError):
        range_margin([25.0, 26.0, 25.5], [[50.0, 51.0, 52.0, 53.0]], 16.0)
    with pytest.raises(ValueError):
        range_margin([25.0, -1.0, 25.0, 25.0], [[50.0, 51.0, 52.0, 53.0]], 16.0)
    with pytest.raises(ValueError):
        range_margin([25.0] * 4, [], 16.0)
    with pytest.raises(ValueError):
        range_margin([25.0] * 4, [[50.0, math.nan, 52.0, 53.0]], 16.0)


def test_residual_skew_signs():
    assert residual_skew([1.0, -1.0, -1.0, 1.0]) == pytest.approx(1.0)
    assert residual_skew([0.0, 0.4, 0.0, 0.0]) == pytest.approx(-0.1)
    assert residual_skew([0.3, 0.3, 0.3, 0.3]) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        residual_skew([1.0, 2.0, 3.0])


def test_measures_reads_meas_lines():
    log = ("ckrise_low0         =  5.654346e-11 targ=  2.825435e-10 trig=  2.260000e-10\n"
           "ck_low0                            9.08833e-07\n"
           "ckbfall_low0 = 5.679204e-11\n")
    values = measures(log, ["ckrise_low0", "ckbfall_low0"])
    assert values["ckrise_low0"] == pytest.approx(5.654346e-11)
    assert values["ckbfall_low0"] == pytest.approx(5.679204e-11)
    with pytest.raises(ValueError):
        measures(log, ["ckrise_low1"])
    with pytest.raises(ValueError):
        measures("ckrise_low0 = failed\n", ["ckrise_low0"])
    with pytest.raises(ValueError):
        measures(log + log, ["ckrise_low0"])


def search_log(trip, first_step=16e-3, steps=9, vdd=0.7):
    """The log of the comparator deck for a comparator that trips at `trip`."""
    lines, level, step = [], 0.0, first_step
    for count in range(steps):
        high = level > trip
        lines.append(f"STEP {count} {level:g} {vdd if high else 1e-6:g} {1e-6 if high else vdd:g}")
        level += -step if high else step
        step /= 2
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip", [-7.3e-3, 0.2e-3, 12.9e-3, 30.1e-3])
def test_trip_point_finds_known_offsets(trip):
    found = trip_point(search_rows(search_log(trip)), 16e-3, 9, 0.7)
    assert abs(found - trip) <= 16e-3 / 2 ** 8


def test_trip_point_beyond_reach_raises():
    with pytest.raises(ValueError, match="never changed"):
        trip_point(search_rows(search_log(40e-3)), 16e-3, 9, 0.7)
    with pytest.raises(ValueError, match="never changed"):
        trip_point(search_rows(search_log(-40e-3)), 16e-3, 9, 0.7)


def test_trip_point_garbled_searches_raise():
    rows = search_rows(search_log(5e-3))
    with pytest.raises(ValueError):
        trip_point(rows[:-1], 16e-3, 9, 0.7)
    with pytest.raises(ValueError):
        trip_point(rows[1:] + rows[:1], 16e-3, 9, 0.7)
    undecided = list(rows)
    undecided[3] = (3, rows[3][1], 0.36, 0.34)
    with pytest.raises(ValueError, match="undecided"):
        trip_point(undecided, 16e-3, 9, 0.7)
    moved = list(rows)
    moved[4] = (4, rows[4][1] + 1e-3, rows[4][2], rows[4][3])
    with pytest.raises(ValueError):
        trip_point(moved, 16e-3, 9, 0.7)
    with pytest.raises(ValueError):
        search_rows("STEP 0 0 0.7\n")
    with pytest.raises(ValueError):
        search_rows("STEP zero 0 0.7 0\n")


def test_contributions_recover_a_linear_figure():
    fins = [("Nbig", 24), ("Nsmall", 4), ("Nnone", 2)]
    slopes = {"Nbig": 0.5, "Nsmall": -2.0, "Nnone": 0.0}
    draws = [draw(seed, "probe", fins) for seed in range(12)]
    values = [1e-3 + sum(slopes[name] * offsets[name] for name in slopes) for offsets in draws]
    shares, residual = contributions(draws, values, fins)
    assert [name for name, _ in shares] == ["Nsmall", "Nbig", "Nnone"]
    assert shares[0][1] == pytest.approx(-2.0 * 15e-3 / 2)
    assert shares[1][1] == pytest.approx(0.5 * 15e-3 / math.sqrt(24))
    assert abs(shares[2][1]) < 1e-9
    assert residual < 1e-9
    reordered, _ = contributions(draws[::-1], values[::-1], fins[::-1])
    assert [name for name, _ in reordered] == ["Nsmall", "Nbig", "Nnone"]
    assert dict(reordered) == pytest.approx(dict(shares))


def test_contributions_garbled_inputs_raise():
    fins = [("Na", 2), ("Nb", 8)]
    draws = [draw(seed, "probe", fins) for seed in range(6)]
    with pytest.raises(ValueError):
        contributions(draws[:3], [0.0, 1.0, 2.0], fins)
    with pytest.raises(ValueError):
        contributions(draws, [0.0] * 5, fins)
    with pytest.raises(ValueError):
        contributions([{"Na": 0.01}] * 6, [0.0] * 6, fins)
    with pytest.raises(ValueError):
        contributions([{"Na": 0.01, "Nb": 0.02}] * 6, [0.0, 1.0, 2.0, 3.0, 4.0, 5.0], fins)


def path_log(low_rise, low_fall, high_rise, high_fall):
    lines = []
    for side, rises, falls in (("low", low_rise, low_fall), ("high", high_rise, high_fall)):
        for phase, (rise, fall) in enumerate(zip(rises, falls)):
            lines.append(f"ckrise_{side}{phase} = {rise * 1e-12:e} targ= 1e-10 trig= 2e-10")
            lines.append(f"ckbfall_{side}{phase} = {fall * 1e-12:e} targ= 1e-10 trig= 2e-10")
    return "\n".join(lines) + "\n"


def test_path_figures_known_paths():
    figures = path_figures(path_log([50, 51, 52, 53], [50.5, 51.1, 52.2, 53.3],
                                    [75, 77, 77, 79], [75.5, 77.1, 77.2, 79.3]))
    assert figures["boundary_low"] == pytest.approx([50.25, 51.05, 52.1, 53.15])
    assert figures["crossing_low"] == pytest.approx([0.5, 0.1, 0.2, 0.3])
    assert figures["range"] == pytest.approx([25.0, 26.0, 25.0, 26.0])


def test_path_figures_garbled_logs_raise():
    good = path_log([50] * 4, [50] * 4, [75] * 4, [75] * 4)
    with pytest.raises(ValueError):
        path_figures(good.replace("ckbfall_high3", "ckbfall_hi3"))
    with pytest.raises(ValueError):
        path_figures(path_log([50] * 4, [50] * 4, [40] * 4, [40] * 4))
    with pytest.raises(ValueError):
        path_figures("")


def test_mux_asymmetry_is_fall_less_rise():
    log = "\n".join(f"rise_{phase} = {20e-12 + phase * 1e-13:e}\nfall_{phase} = {21e-12:e}" for phase in range(4))
    assert mux_asymmetry(log) == pytest.approx([1.0, 0.9, 0.8, 0.7])
    with pytest.raises(ValueError):
        mux_asymmetry(log.replace("fall_2", "fall2"))


def test_next_code_moves_the_trip_towards_zero_and_stops_at_the_ends():
    bench = load_script("benches/mismatch.py", "mismatch_bench")
    step = 0.5e-3
    # the trip falls with the code, so a positive trip wants a higher code
    assert bench.next_code(64, 3.1e-3, step) == 70
    assert bench.next_code(64, -3.1e-3, step) == 58
    assert bench.next_code(70, 0.2e-3, step) == 70
    assert bench.next_code(120, 10e-3, step) == 127
    assert bench.next_code(3, -10e-3, step) == 0
