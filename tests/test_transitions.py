import numpy as np
import pytest

from akapam import eye, model, transitions

VDD = 0.7
LEVELS = [VDD * (3 + n) / 6 for n in range(4)]


def ideal_pin():
    """Receive pad stepping cleanly 50 ps after each boundary, crossing mid-level at 50 ps."""
    grid = -75e-12 + np.arange(eye.POINTS) * eye.STEP
    step = np.clip((grid - 50e-12) / 2e-12 + 0.5, 0, 1)
    data = np.tile(step, (2, 4, 1))
    levels = np.zeros((8, 4, 2))
    levels[:] = np.array(LEVELS)[None, :, None]
    return model.PinModel("dq", VDD, 1e-9, grid, data, np.zeros_like(data), levels, 1.0)


SYMBOLS = np.array([0, 3, 3, 1, 0, 2, 3, 0, 1, 1, 2, 0, 3, 2, 0, 1, 3, 3])


def test_errors_by_step_give_each_class_its_own_rms_and_signed_worst():
    index = np.arange(1, SYMBOLS.size)
    steps = SYMBOLS[index] - SYMBOLS[index - 1]
    errors = 1e-3 * steps.astype(float)
    table = transitions.by_step(SYMBOLS, index, errors)
    assert sorted(table) == sorted(set(steps.tolist()))
    for step, (count, rms, worst) in table.items():
        assert count == np.count_nonzero(steps == step)
        assert rms == pytest.approx(1e-3 * abs(step))
        assert worst == pytest.approx(1e-3 * step)


@pytest.mark.parametrize("values", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_worst_is_the_largest_magnitude_with_its_sign_in_either_order(values):
    table = transitions.error_table(["a", "a"], values)
    assert table["a"] == (2, pytest.approx(np.sqrt(6.5) * 1e-3), pytest.approx(-3e-3))


def test_errors_by_pair_key_on_previous_and_current_symbol():
    table = transitions.by_pair([0, 3, 1, 3], [1, 2, 3], [1e-3, 2e-3, 4e-3])
    assert table == {(0, 3): (1, pytest.approx(1e-3), pytest.approx(1e-3)),
                     (1, 3): (1, pytest.approx(4e-3), pytest.approx(4e-3)),
                     (3, 1): (1, pytest.approx(2e-3), pytest.approx(2e-3))}


def test_missing_or_garbled_errors_and_symbols_fail():
    with pytest.raises(ValueError):
        transitions.by_step(SYMBOLS, [1, 2], [1e-3])
    with pytest.raises(ValueError):
        transitions.by_step(SYMBOLS, [1, 2], [1e-3, np.nan])
    with pytest.raises(ValueError):
        transitions.by_step(SYMBOLS, [0, 1], [1e-3, 1e-3])
    with pytest.raises(ValueError):
        transitions.by_step(SYMBOLS, [1, SYMBOLS.size], [1e-3, 1e-3])
    with pytest.raises(ValueError):
        transitions.by_step([0, 4, 1], [1, 2], [1e-3, 1e-3])
    with pytest.raises(ValueError):
        transitions.by_step(SYMBOLS, [], [])
    with pytest.raises(ValueError):
        transitions.error_table([], None)


def run_with_bump(pin, symbols, bump, step):
    """The pin's own pad with `bump` volts added around the middle of every symbol entered by `step`."""
    t = pin.reference + np.arange(-2e-12, (symbols.size + 2) * eye.UI, 0.25e-12)
    v = pin.waveform(symbols, 0, t)
    middle = model.receive_crossing(pin) + eye.UI / 2
    for j in range(1, symbols.size):
        if symbols[j] - symbols[j - 1] == step:
            at = pin.reference + j * eye.UI + middle
            v[np.abs(t - at) < 5e-12] += bump
    return t, v


def test_mid_symbol_errors_find_a_bump_on_one_transition_type_only():
    pin = ideal_pin()
    t, v = run_with_bump(pin, SYMBOLS, 4e-3, 3)
    index, errors = transitions.mid_symbol_errors(pin, SYMBOLS, 0, t, v, 1, t[-1])
    table = transitions.by_step(SYMBOLS, index, errors)
    assert table[3][1] == pytest.approx(4e-3, abs=1e-6) and table[3][2] == pytest.approx(-4e-3, abs=1e-6)
    assert all(rms < 1e-6 for step, (_, rms, _) in table.items() if step != 3)
    # read half a UI early, the comparison lands on the edges and no longer only on the bumps
    early = model.PinModel(**{**pin.__dict__, "reference": pin.reference - eye.UI / 2})
    _, errors = transitions.mid_symbol_errors(early, SYMBOLS, 0, t, v, 2, t[-1])
    assert np.abs(errors).max() > 0.05


def test_mid_symbol_errors_fail_on_a_short_or_garbled_run():
    pin = ideal_pin()
    t, v = run_with_bump(pin, SYMBOLS, 0.0, 3)
    with pytest.raises(ValueError):
        transitions.mid_symbol_errors(pin, SYMBOLS, 0, t[: t.size // 4], v[: t.size // 4], 1, t[-1])
    with pytest.raises(ValueError):
        transitions.mid_symbol_errors(pin, SYMBOLS, 0, t, v, 1, pin.reference + 4 * eye.UI)
    v[100] = np.nan
    with pytest.raises(ValueError):
        transitions.mid_symbol_errors(pin, SYMBOLS, 0, t, v, 1, t[-1])


def test_mid_symbol_errors_stop_at_the_last_index_given():
    pin = ideal_pin()
    t, v = run_with_bump(pin, SYMBOLS, 0.0, 3)
    index, _ = transitions.mid_symbol_errors(pin, SYMBOLS, 0, t, v, 2, t[-1], 12)
    assert index.tolist() == list(range(2, 12))
