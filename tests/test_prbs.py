import numpy as np
import pytest

from akapam.prbs import pam4_symbols, prbs7, prbs15, symbol_bits, words16


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64

    # Every nonzero 7-bit window occurs once, so no shorter period exists
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_taps_and_seed():
    bits = prbs7(300).astype(int)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])

    # Seed 0x7F means seven ones before the first bit, so six zeros come first
    assert bits[:8].tolist() == [0, 0, 0, 0, 0, 0, 1, 0]
    assert not np.array_equal(prbs7(20, seed=0x01), bits[:20])


def test_prbs15_period_and_taps():
    bits = prbs15(32767 + 100).astype(int)
    assert int(bits[:32767].sum()) == 16384
    assert np.array_equal(bits[32767:], bits[:100])
    assert not np.array_equal(bits[1:101], bits[:100])
    assert np.array_equal(bits[15:], bits[1:-14] ^ bits[:-15])


@pytest.mark.parametrize("nbits, seed", [(0, 0x7F), (-5, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F)])
def test_prbs7_rejects_bad_arguments(nbits, seed):
    with pytest.raises(ValueError):
        prbs7(nbits, seed)


def test_prbs15_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs15(10, seed=0)


def test_pam4_symbols_msb_first():
    assert pam4_symbols([1, 0, 0, 1, 1, 1, 0, 0]).tolist() == [2, 1, 3, 0]


def test_symbol_bits_round_trip():
    msb, lsb = symbol_bits([2, 1, 3, 0])
    assert msb.tolist() == [1, 0, 1, 0]
    assert lsb.tolist() == [0, 1, 1, 0]

    bits = prbs7(254)
    msb, lsb = symbol_bits(pam4_symbols(bits))
    assert np.array_equal(msb, bits[0::2])
    assert np.array_equal(lsb, bits[1::2])


@pytest.mark.parametrize("bits", [[], [1, 0, 1], [1, 2], [0.5, 1], [[1, 0]]])
def test_pam4_symbols_rejects_bad_bits(bits):
    with pytest.raises(ValueError):
        pam4_symbols(bits)


@pytest.mark.parametrize("symbols", [[], [0, 4], [-1], [1.5]])
def test_symbol_bits_rejects_bad_symbols(symbols):
    with pytest.raises(ValueError):
        symbol_bits(symbols)


def test_words16_bit_order():
    first = [1] + [0] * 15
    last = [0] * 15 + [1]
    assert words16(first + last) == [0x0001, 0x8000]
    assert words16([1, 1, 0, 0] * 4) == [0x3333]


@pytest.mark.parametrize("bits", [[], [1] * 15, [1] * 17, [3] * 16])
def test_words16_rejects_bad_bits(bits):
    with pytest.raises(ValueError):
        words16(bits)
