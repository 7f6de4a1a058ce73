import re

import numpy as np
import pytest

from akapam import staircase
from akapam.measure import rlm

PS = 1e-12
UI = 50 * PS
VDD = 0.7
STEP = 0.5 * PS
RAMP = 15 * PS
HOLD = staircase.HOLD


def pad_wave(levels, first_step=2.0e-9, droop=0.0, tau=100 * PS, hold=HOLD, tail=4, late=0):
    """Level 0, then levels 1 to 3 for hold UI each from first_step, with linear edges.

    After each step the pad overshoots by droop and settles to its level with time constant tau.
    The last step comes late UI after its place.
    """
    steps = first_step + hold * UI * np.arange(3) + np.array([0, 0, late]) * UI
    t = np.arange(0, first_step + (3 * hold + tail) * UI, STEP)
    v = np.full(t.size, levels[0])
    for k, step in enumerate(steps):
        after = t >= step - RAMP / 2
        ramp = np.clip((t[after] - step + RAMP / 2) / RAMP, 0, 1)
        settle = droop * np.exp(-np.clip(t[after] - step, 0, None) / tau)
        v[after] = levels[k] + (levels[k + 1] - levels[k]) * ramp + settle * ramp
    return t, v


LEVELS = [0.350, 0.465, 0.581, 0.700]


def test_levels_of_a_clean_staircase():
    t, v = pad_wave(LEVELS)
    levels, drifts = staircase.hold_levels(t, v, VDD)
    assert levels == pytest.approx(LEVELS, abs=1e-6)
    assert drifts == pytest.approx([0, 0, 0, 0], abs=1e-6)
    assert rlm(levels) == pytest.approx(rlm(LEVELS))


def test_levels_are_read_after_a_droop_has_settled():
    t, v = pad_wave(LEVELS, droop=0.03, tau=60 * PS)
    levels, drifts = staircase.hold_levels(t, v, VDD)
    assert levels == pytest.approx(LEVELS, abs=1e-5)
    assert max(abs(d) for d in drifts) < staircase.SETTLED


def test_a_slow_droop_shows_as_drift_of_the_right_sign():
    t, v = pad_wave(LEVELS, droop=0.04, tau=600 * PS)
    levels, drifts = staircase.hold_levels(t, v, VDD)
    assert all(d < -staircase.SETTLED for d in drifts[1:])
    assert levels[1] > LEVELS[1]


def test_compressed_top_level_lowers_rlm():
    # The top step is 0.8 of the others: 2 - 3 ES2 = 2 - 3 * 0.6 / 1.4
    levels = [0.35, 0.45, 0.55, 0.63]
    t, v = pad_wave(levels)
    measured, _ = staircase.hold_levels(t, v, VDD)
    assert rlm(measured) == pytest.approx(2 - 3 * 0.6 / 1.4, abs=1e-4)


def test_a_missing_level_raises():
    # The pad stops at level 2
    t, v = pad_wave([0.350, 0.465, 0.581, 0.600])
    with pytest.raises(ValueError, match="level 2 to 3"):
        staircase.hold_levels(t, v, VDD)


@pytest.mark.parametrize("hold, late", [(HOLD // 2, 0), (HOLD, 2), (HOLD, -2)])
def test_steps_off_the_hold_raise(hold, late):
    t, v = pad_wave(LEVELS, hold=hold, late=late, tail=3 * HOLD)
    with pytest.raises(ValueError, match="never steps|UI after"):
        staircase.hold_levels(t, v, VDD)


def test_a_record_cut_short_raises():
    t, v = pad_wave(LEVELS)
    keep = t < t[-1] - 10 * UI
    with pytest.raises(ValueError):
        staircase.hold_levels(t[keep], v[keep], VDD)


def test_input_ties_codes_and_trim():
    text = staircase.input_text("header.spice", "cells.spice", VDD, 3, codes=(49, 31, 31, 13))
    ties = dict(re.findall(r"^V(c\d_\d|trim\d) \S+ (hi|0) 0$", text, re.MULTILINE))
    assert [ties[f"c0_{b}"] for b in range(5, -1, -1)] == ["hi", "hi", "0", "0", "0", "hi"]
    assert [ties[f"c3_{b}"] for b in range(5, -1, -1)] == ["0", "0", "hi", "hi", "0", "hi"]
    assert (ties["trim1"], ties["trim0"]) == ("hi", "hi")
    text = staircase.input_text("header.spice", "cells.spice", VDD, 2)
    assert re.search(r"^Vtrim1 trim1 hi 0$", text, re.MULTILINE)
    assert re.search(r"^Vtrim0 trim0 0 0$", text, re.MULTILINE)


def test_input_words_spell_the_staircase():
    text = staircase.input_text("header.spice", "cells.spice", VDD, 1)
    sources = re.findall(r"^Vw([ml])(\d+) \S+ 0 PWL\((.*)\)$", text, re.MULTILINE)
    assert len(sources) == 32
    words = len(staircase.program().words)
    symbols = np.zeros((words, 16), dtype=int)
    for which, bit, points in sources:
        values = [float(x) for x in points.split()[1::2]]
        times = [float(x) for x in points.split()[0::2]]
        assert times == sorted(times)
        for n in range(words):
            launch = staircase.FIRST_LAUNCH + n * 800 * PS + 20 * PS
            level = np.interp(launch, times, values)
            symbols[n, int(bit)] += (2 if which == "m" else 1) * round(level / VDD)
    stream = symbols.reshape(-1)
    expected = np.concatenate([np.zeros(staircase.LEAD, int), np.repeat(np.arange(4), HOLD)])
    assert np.array_equal(stream, expected)
    assert f".csparam stop={staircase.stop_time():.6g}" in text


@pytest.mark.parametrize("codes, trim", [((49, 31, 31), 3), ((49, 31, 31, 64), 3), ((49, 31, 31, 13), 4)])
def test_input_rejects_bad_settings(codes, trim):
    with pytest.raises(ValueError):
        staircase.input_text("header.spice", "cells.spice", VDD, trim, codes=codes)


def test_hold_must_be_whole_words():
    with pytest.raises(ValueError):
        staircase.program(24)


# Trim pick and the whole reading, with ngspice replaced by its output


def fake_trim_log(lines):
    def run_file(deck, folder, name):
        return "\n".join(["Note: something", *lines, "ngspice done"]) + "\n"
    return run_file


def test_trim_is_picked_by_the_range_rule(monkeypatch, tmp_path):
    log = ["SCALE 0 1.16e-11", "SCALE 1 1.28e-11", "SCALE 2 1.70e-11", "SCALE 3 2.60e-11"]
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(log))
    trim, scales = staircase.run_trim(tmp_path, "header.spice", "cells.spice")
    assert trim == 3
    assert scales[2] == pytest.approx(17.0)
    assert "cells.spice" in (tmp_path / staircase.TRIM_INPUT).read_text()

    # Both trims 0 and 1 fit: the lower one is taken, in either order of the lines
    log = ["SCALE 1 2.9e-11", "SCALE 0 2.6e-11", "SCALE 3 5.5e-11", "SCALE 2 3.9e-11"]
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(log))
    assert staircase.run_trim(tmp_path, "header.spice", "cells.spice")[0] == 0


@pytest.mark.parametrize("log", [
    ["SCALE 0 1e-11", "SCALE 1 1e-11", "SCALE 2 1e-11"],
    ["SCALE 0 1e-11", "SCALE 1 1e-11", "SCALE 2 1e-11", "SCALE 3 $&scale3"],
    ["SCALE 0 1e-11", "SCALE 1 1e-11", "SCALE 2 1e-11", "SCALE 2 2e-11"],
    ["SCALE 0 1e-11", "SCALE 1 1e-11", "SCALE 2 1e-11", "SCALE 3"],
])
def test_a_missing_or_garbled_trim_line_raises(monkeypatch, tmp_path, log):
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(log))
    with pytest.raises(ValueError):
        staircase.run_trim(tmp_path, "header.spice", "cells.spice")


def fake_staircase(t, v):
    def run_file(deck, folder, name):
        rows = "\n".join(f"{x:.6e} {y:.6e}" for x, y in zip(t, v))
        (folder / staircase.WAVES).write_text(f"time txpad\n{rows}\n")
        return "ngspice done\n"
    return run_file


def test_run_staircase_gives_rlm_and_levels(monkeypatch, tmp_path):
    first = staircase.stop_time() - (3 * HOLD + 4) * UI
    t, v = pad_wave(LEVELS, first_step=first)
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_staircase(t, v))
    measured, levels = staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, trim=2)
    assert levels == pytest.approx(LEVELS, abs=1e-5)
    assert measured == pytest.approx(rlm(LEVELS), abs=1e-4)
    assert "Vtrim1 trim1 hi 0" in (tmp_path / staircase.INPUT).read_text()


def test_run_staircase_refuses_unsettled_levels(monkeypatch, tmp_path):
    first = staircase.stop_time() - (3 * HOLD + 4) * UI
    t, v = pad_wave(LEVELS, first_step=first, droop=0.04, tau=600 * PS)
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_staircase(t, v))
    with pytest.raises(ValueError, match="hold them longer"):
        staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, trim=2)


def test_run_staircase_refuses_a_run_cut_short(monkeypatch, tmp_path):
    t, v = pad_wave(LEVELS, first_step=3.0e-9)
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_staircase(t, v))
    with pytest.raises(RuntimeError, match="run ends"):
        staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, trim=2)
