import re

import numpy as np
import pytest

from akapam import ngspice, staircase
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
    assert (ties["trim2"], ties["trim1"], ties["trim0"]) == ("0", "hi", "hi")
    text = staircase.input_text("header.spice", "cells.spice", VDD, 6)
    assert re.search(r"^Vtrim2 trim2 hi 0$", text, re.MULTILINE)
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


@pytest.mark.parametrize("codes, trim", [((49, 31, 31), 3), ((49, 31, 31, 64), 3), ((49, 31, 31, 13), 8)])
def test_input_rejects_bad_settings(codes, trim):
    with pytest.raises(ValueError):
        staircase.input_text("header.spice", "cells.spice", VDD, trim, codes=codes)


def test_hold_must_be_whole_words():
    with pytest.raises(ValueError):
        staircase.program(24)


# Trim pick and the whole reading, with ngspice replaced by its output


def fake_trim_log(lines, upper=None):
    """ngspice's output for the lower four trims, and for the upper four if given."""
    def run_file(deck, folder, name):
        found = upper if name == "range_trim_upper" else lines
        assert found is not None, f"{name} was not expected"
        return "\n".join(["Note: something", *found, "ngspice done"]) + "\n"
    return run_file


def test_trim_is_picked_by_the_range_rule(monkeypatch, tmp_path):
    log = ["SCALE 0 1.82e-11", "SCALE 1 2.07e-11", "SCALE 2 2.36e-11", "SCALE 3 2.60e-11"]
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(log))
    trim, scales = staircase.run_trim(tmp_path, "header.spice", "cells.spice")
    assert trim == 3
    assert scales[2] == pytest.approx(23.6)
    assert sorted(scales) == [0, 1, 2, 3]
    assert "cells.spice" in (tmp_path / staircase.TRIM_INPUT).read_text()

    # Trims 1 and 2 both reach 24.5 ps: the lower one is taken, in either order of the lines
    log = ["SCALE 1 2.5e-11", "SCALE 0 2.2e-11", "SCALE 3 3.3e-11", "SCALE 2 2.9e-11"]
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(log))
    assert staircase.run_trim(tmp_path, "header.spice", "cells.spice")[0] == 1

    # 24.2 ps lies inside 24 to 31.5 ps but under the rule's floor
    log = ["SCALE 0 2.42e-11", "SCALE 1 2.7e-11", "SCALE 2 3.0e-11", "SCALE 3 3.3e-11"]
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(log))
    assert staircase.run_trim(tmp_path, "header.spice", "cells.spice")[0] == 1


def test_upper_trims_run_only_when_no_lower_one_reaches(monkeypatch, tmp_path):
    lower = ["SCALE 0 1.22e-11", "SCALE 1 1.38e-11", "SCALE 2 1.56e-11", "SCALE 3 1.71e-11"]
    upper = ["SCALE 0 1.92e-11", "SCALE 1 2.16e-11", "SCALE 2 2.43e-11", "SCALE 3 2.66e-11"]
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(lower, upper))
    trim, scales = staircase.run_trim(tmp_path, "header.spice", "cells.spice")
    assert trim == 7
    assert scales[6] == pytest.approx(24.3) and scales[3] == pytest.approx(17.1)
    assert ".param upper=1" in (tmp_path / staircase.TRIM_INPUT).read_text()

    # none of the eight reaches 24.5 ps: the longest is kept
    upper = ["SCALE 0 1.92e-11", "SCALE 1 2.16e-11", "SCALE 2 2.43e-11", "SCALE 3 2.38e-11"]
    monkeypatch.setattr(staircase.ngspice, "run_file", fake_trim_log(lower, upper))
    assert staircase.run_trim(tmp_path, "header.spice", "cells.spice")[0] == 6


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


RUSAGE = "Total analysis time (seconds) = 17.6\nTransient load time = 12.0\nAccepted timepoints = 3668\n"


def fake_staircase(t, v, decks=None):
    def run_deck(deck, folder, name):
        rows = "\n".join(f"{x:.6e} {y:.6e}" for x, y in zip(t, v))
        (folder / staircase.WAVES).write_text(f"time txpad\n{rows}\n")
        if decks is not None:
            decks.append(deck)
        return RUSAGE + "ngspice done\n", 12.5
    return run_deck


def test_run_staircase_gives_rlm_and_levels(monkeypatch, tmp_path):
    first = staircase.stop_time() - (3 * HOLD + 4) * UI
    t, v = pad_wave(LEVELS, first_step=first)
    monkeypatch.setattr(staircase.ngspice, "run_deck", fake_staircase(t, v))
    measured, levels = staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, trim=2, deck="slice")
    assert levels == pytest.approx(LEVELS, abs=1e-5)
    assert measured == pytest.approx(rlm(LEVELS), abs=1e-4)
    assert "Vtrim1 trim1 hi 0" in (tmp_path / staircase.INPUT).read_text()


def test_run_staircase_refuses_unsettled_levels(monkeypatch, tmp_path):
    first = staircase.stop_time() - (3 * HOLD + 4) * UI
    t, v = pad_wave(LEVELS, first_step=first, droop=0.04, tau=600 * PS)
    monkeypatch.setattr(staircase.ngspice, "run_deck", fake_staircase(t, v))
    with pytest.raises(ValueError, match="hold them longer"):
        staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, trim=2, deck="slice")


def test_run_staircase_refuses_a_run_cut_short(monkeypatch, tmp_path):
    t, v = pad_wave(LEVELS, first_step=3.0e-9)
    monkeypatch.setattr(staircase.ngspice, "run_deck", fake_staircase(t, v))
    with pytest.raises(RuntimeError, match="run ends"):
        staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, trim=2, deck="slice")


# Output-stage deck


def source_values(text, node, times):
    """Evaluate the B-source chain that drives node, as ngspice would, at the given times."""
    total = np.zeros(len(times))
    for name, top, bottom, expression in re.findall(r"^B(\S+) (\S+) (\S+) V=(.*)$", text, re.MULTILINE):
        if top == node or top.startswith(f"{node}_"):
            total += np.array([eval(expression, {"tanh": np.tanh, "time": time}) for time in times])
    return total


def test_stage_inputs_spell_the_thermometer_code():
    text = staircase.stage_input_text("header.spice", "cells.spice", VDD)
    steps = staircase.stage_steps()
    assert steps[1] - steps[0] == pytest.approx(HOLD * UI)
    assert steps[2] - steps[1] == pytest.approx(HOLD * UI)
    middles = [steps[0] - HOLD * UI / 2] + [step + HOLD * UI / 2 for step in steps]
    expected = {"seg0": [0, 1, 1, 1], "seg1": [0, 0, 1, 1], "seg2": [0, 0, 0, 1], "segem": [1, 1, 0, 0]}
    for node, bits in expected.items():
        values = source_values(text, f"{node}_src", middles)
        assert values == pytest.approx(VDD * np.array(bits), abs=1e-6), node

    # Each input moves once, on its own step, with a 12 ps 10-90 % edge
    edge = steps[1] + np.array([-6, 6]) * PS
    for node in ("seg0", "seg2"):
        assert np.ptp(source_values(text, f"{node}_src", edge)) < 0.01 * VDD
    rise = source_values(text, "seg1_src", steps[1] + np.array([-6, 6]) * PS)
    assert rise[0] == pytest.approx(0.1 * VDD, abs=0.01 * VDD)
    assert rise[1] == pytest.approx(0.9 * VDD, abs=0.01 * VDD)


def test_stage_input_includes_and_stop():
    text = staircase.stage_input_text("header.spice", "cells.spice", VDD)
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert f".csparam stop={staircase.stage_stop_time():.6g}" in text
    assert staircase.stage_stop_time() == pytest.approx(staircase.stage_steps()[2] + (HOLD + staircase.TAIL) * UI)
    assert not re.search(r"^V(c\d_\d|trim\d|w[ml]\d+) ", text, re.MULTILINE)


@pytest.mark.parametrize("vdd, hold", [(0.0, HOLD), (-0.7, HOLD), (VDD, 24), (VDD, 8)])
def test_stage_input_rejects_bad_settings(vdd, hold):
    with pytest.raises(ValueError):
        staircase.stage_input_text("header.spice", "cells.spice", vdd, hold=hold)


def test_the_first_step_is_looked_for_after_the_given_time():
    # A step at 1 ns lies before the slice deck's first launch, so it is missed there
    t, v = pad_wave(LEVELS, first_step=1.0e-9)
    levels, _ = staircase.hold_levels(t, v, VDD, after=0.5e-9)
    assert levels == pytest.approx(LEVELS, abs=1e-6)
    with pytest.raises(ValueError):
        staircase.hold_levels(t, v, VDD)


def test_run_staircase_on_the_output_stage(monkeypatch, tmp_path):
    steps = staircase.stage_steps()
    t, v = pad_wave(LEVELS, first_step=steps[0] + 20 * PS, tail=HOLD + staircase.TAIL)
    keep = t <= staircase.stage_stop_time()
    decks, lines = [], []
    monkeypatch.setattr(staircase.ngspice, "run_deck", fake_staircase(t[keep], v[keep], decks))
    measured, levels = staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, log=lines.append)
    assert decks == [staircase.DECK]
    assert levels == pytest.approx(LEVELS, abs=1e-5)
    assert measured == pytest.approx(rlm(LEVELS), abs=1e-4)
    assert "Bseg2_0 seg2_src 0" in (tmp_path / staircase.INPUT).read_text()
    assert any("12.5 CPU s" in line and "transient load time 12.0" in line for line in lines)


def test_run_staircase_takes_no_trim_on_the_output_stage(monkeypatch, tmp_path):
    monkeypatch.setattr(staircase.ngspice, "run_deck", fake_staircase([0.0], [0.0]))
    with pytest.raises(ValueError, match="no delay line"):
        staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, trim=2)
    with pytest.raises(ValueError, match="no staircase deck"):
        staircase.run_staircase(tmp_path, "header.spice", "cells.spice", VDD, deck="lane")


def test_usage_reads_the_rusage_report():
    assert ngspice.usage(RUSAGE) == "total analysis time 17.6, transient load time 12.0, accepted timepoints 3668"
    with pytest.raises(ngspice.SimulationError):
        ngspice.usage("ngspice done\n")
