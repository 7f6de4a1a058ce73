import numpy as np
import pytest

from akapam.waves import bit_pwl, crossings, first_crossing, pwl, read_wrdata, sample

# Rows in the layout ngspice 45 writes with wr_vecnames, with and without wr_singlescale
SINGLE = """\
 time            v(a)            v(b)            i(Vdd)
 0.00000000e+00  0.00000000e+00  7.00000000e-01 -1.00000000e-03
 1.00000000e-11  3.50000000e-01  6.00000000e-01 -2.00000000e-03
 2.00000000e-11  7.00000000e-01  5.00000000e-01 -3.00000000e-03
"""

PAIRED = """\
 time            v(a)            time            v(b)
 0.00000000e+00  0.00000000e+00  0.00000000e+00  7.00000000e-01
 1.00000000e-11  3.50000000e-01  1.00000000e-11  6.00000000e-01
 2.00000000e-11  7.00000000e-01  2.00000000e-11  5.00000000e-01
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def parse_pwl(text):
    assert text.startswith("PWL(") and text.endswith(")")
    numbers = np.array(text[4:-1].split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_read_wrdata_single_scale(tmp_path):
    t, columns = read_wrdata(write(tmp_path, SINGLE), ["v(b)", "i(Vdd)"])
    assert np.allclose(t, [0, 10e-12, 20e-12])
    assert np.allclose(columns["v(b)"], [0.7, 0.6, 0.5])
    assert np.allclose(columns["i(Vdd)"], [-1e-3, -2e-3, -3e-3])


def test_read_wrdata_paired_scale(tmp_path):
    t, columns = read_wrdata(write(tmp_path, PAIRED), ["v(b)", "v(a)"])
    assert np.allclose(t, [0, 10e-12, 20e-12])
    assert np.allclose(columns["v(b)"], [0.7, 0.6, 0.5])
    assert np.allclose(columns["v(a)"], [0, 0.35, 0.7])


def test_read_wrdata_equivalent_names(tmp_path):
    _, columns = read_wrdata(write(tmp_path, SINGLE), ["a", "vdd#branch", "V(B)"])
    assert np.allclose(columns["a"], [0, 0.35, 0.7])
    assert np.allclose(columns["vdd#branch"], [-1e-3, -2e-3, -3e-3])
    assert np.allclose(columns["V(B)"], [0.7, 0.6, 0.5])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        SINGLE.splitlines()[0] + "\n",
        "\n".join(SINGLE.splitlines()[1:]) + "\n",
        SINGLE.replace("3.50000000e-01", "3.5000x000e-01"),
        SINGLE.replace(" 5.00000000e-01", ""),
        SINGLE.replace("-2.00000000e-03", "nan"),
        PAIRED.replace(" 1.00000000e-11  6.0", " 1.10000000e-11  6.0"),
        SINGLE + SINGLE,
    ],
    ids=[
        "empty", "blank", "header only", "no header", "garbled number",
        "short row", "nan", "scales differ", "two sweeps",
    ],
)
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_read_wrdata_rejects_missing_column(tmp_path):
    with pytest.raises(ValueError, match="v\\(c\\)"):
        read_wrdata(write(tmp_path, SINGLE), ["v(a)", "v(c)"])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, SINGLE), [])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_crossings_edges():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [1.75, 3.75])
    assert np.allclose(crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.25, 3.75])
    assert crossings(t, v, 2.0, "both").size == 0


def test_crossings_sine_period():
    t = np.linspace(0, 1e-9, 20001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 5e9 * t)
    rises = crossings(t, v, 0.35, "rise")
    falls = crossings(t, v, 0.35, "fall")
    assert np.allclose(np.diff(rises), 200e-12, atol=1e-15)
    assert np.allclose(falls[:2], [100e-12, 300e-12], atol=1e-15)


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        ([0, 1], [0, 1], 0.5, "up"),
        ([0, 1], [0, 1, 2], 0.5, "rise"),
        ([0], [0], 0.5, "rise"),
        ([0, 1], [0, np.nan], 0.5, "rise"),
        ([1, 0], [0, 1], 0.5, "rise"),
        ([0, 1], [0, 1], np.inf, "rise"),
    ],
)
def test_crossings_rejects_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        crossings(t, v, level, edge)


def test_first_crossing_and_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert first_crossing(time, value, 0.25, "rise") == pytest.approx(0.25)
    assert first_crossing(time, value, 0.25, "fall") == pytest.approx(2.75)
    assert sample(time, value, 2.5) == pytest.approx([0.5])
    assert first_crossing([0, 1, 2, 3, 4], [0, 1, 0, 1, 0], 0.25, "rise", after=1.0) == pytest.approx(2.25)
    with pytest.raises(ValueError):
        first_crossing(time, value, 0.25, "rise", after=1.0)
    with pytest.raises(ValueError):
        sample(time, value, 4.0)


def test_sample_interpolates():
    t = [0.0, 10e-12, 20e-12]
    v = [0.0, 0.7, 0.1]
    assert np.allclose(sample(t, v, [2.5e-12, 15e-12, 20e-12]), [0.175, 0.4, 0.1])


@pytest.mark.parametrize("times", [[], [25e-12], [-1e-12], [np.nan]])
def test_sample_rejects_bad_times(times):
    with pytest.raises(ValueError):
        sample([0.0, 10e-12, 20e-12], [0.0, 0.7, 0.1], times)


def test_pwl_format():
    text = pwl([(0, 0), (12.5e-12, 0.7), (1.8e-8 + 1e-15, 0.35)])
    times, values = parse_pwl(text)
    assert np.allclose(times, [0, 12.5e-12, 1.8e-8 + 1e-15], rtol=0, atol=1e-19)
    assert np.allclose(values, [0, 0.7, 0.35])


@pytest.mark.parametrize(
    "points",
    [[], [(0, 0), (0, 1)], [(1e-12, 0), (0.5e-12, 1)], [(0, 0), (1e-12, np.nan)], [(0, 0, 0)], [(-1e-12, 0)]],
)
def test_pwl_rejects_bad_points(points):
    with pytest.raises(ValueError):
        pwl(points)


def test_bit_pwl_edges_and_levels():
    bits = [0, 1, 1, 0, 1]
    times, values = parse_pwl(bit_pwl(bits, t0=100e-12, period=50e-12, edge=12e-12, v_low=0.1, v_high=0.6))
    assert times[0] == 0 and values[0] == pytest.approx(0.1)
    assert times[-1] == pytest.approx(100e-12 + 5 * 50e-12, abs=1e-18)

    # 50 % crossings on the bit boundaries, 10 to 90 % in exactly one edge time
    middle = crossings(times, values, 0.35, "both")
    assert np.allclose(middle, [150e-12, 250e-12, 300e-12], atol=1e-18)
    rise_10 = crossings(times, values, 0.15, "rise")
    rise_90 = crossings(times, values, 0.55, "rise")
    fall_90 = crossings(times, values, 0.55, "fall")
    fall_10 = crossings(times, values, 0.15, "fall")
    assert np.allclose(rise_90 - rise_10, 12e-12, atol=1e-18)
    assert np.allclose(fall_10 - fall_90, 12e-12, atol=1e-18)
    assert np.allclose(sample(times, values, [125e-12, 200e-12, 275e-12, 325e-12]), [0.1, 0.6, 0.1, 0.6])


@pytest.mark.parametrize(
    "bits, t0, period, edge",
    [
        ([], 0, 50e-12, 10e-12),
        ([0, 2], 0, 50e-12, 10e-12),
        ([0, 1], 0, 50e-12, 45e-12),
        ([0, 1], -1e-12, 50e-12, 10e-12),
        ([0, 1], 0, 50e-12, 0),
    ],
)
def test_bit_pwl_rejects_bad_arguments(bits, t0, period, edge):
    with pytest.raises(ValueError):
        bit_pwl(bits, t0, period, edge, 0.0, 0.7)
