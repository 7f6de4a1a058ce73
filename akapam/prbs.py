"""Pseudo-random bit sequences and PAM-4 symbol mapping."""

from collections.abc import Sequence

import numpy as np

# Both generators are Fibonacci LFSRs written as a recurrence on the output stream: for
# x^7 + x^6 + 1 every new bit is b[n] = b[n-6] XOR b[n-7]. The seed holds the bits that
# precede the first output, bit 0 being the latest (b[-1]) and the top bit the oldest.


def _fibonacci(nbits: int, order: int, tap: int, seed: int) -> np.ndarray:
    """Run the recurrence b[n] = b[n-tap] ^ b[n-order] from a seed."""
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)) or nbits <= 0:
        raise ValueError(f"nbits must be a positive integer, got {nbits!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < (1 << order):
        raise ValueError(f"seed must be a nonzero {order}-bit value, got {seed:#x}")

    history = np.array([(seed >> (order - 1 - k)) & 1 for k in range(order)], dtype=np.uint8)
    stream = np.empty(order + nbits, dtype=np.uint8)
    stream[:order] = history

    # A block of `tap` bits depends only on bits already written, so fill it in one step
    for start in range(order, order + nbits, tap):
        stop = min(start + tap, order + nbits)
        stream[start:stop] = stream[start - tap:stop - tap] ^ stream[start - order:stop - order]

    return stream[order:].copy()


def prbs7(nbits: int, seed: int = 0x7F) -> np.ndarray:
    """Return nbits of PRBS-7 (x^7 + x^6 + 1) as an array of 0 and 1."""
    return _fibonacci(nbits, 7, 6, seed)


def prbs15(nbits: int, seed: int = 0x7FFF) -> np.ndarray:
    """Return nbits of PRBS-15 (x^15 + x^14 + 1) as an array of 0 and 1."""
    return _fibonacci(nbits, 15, 14, seed)


def integer_stream(name: str, values: Sequence[int] | np.ndarray, top: int) -> np.ndarray:
    """Check a non-empty stream of integers in 0..top and return it as an int array."""
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional sequence")
    if array.dtype.kind not in "iub":
        if array.dtype.kind != "f" or not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError(f"{name} must hold integers")
    array = array.astype(np.int64)
    if np.any(array < 0) or np.any(array > top):
        raise ValueError(f"{name} must lie in 0..{top}")
    return array


def pam4_symbols(bits: Sequence[int] | np.ndarray) -> np.ndarray:
    """Pair bits into PAM-4 symbols 2 msb + lsb, the msb first in time."""
    stream = integer_stream("bits", bits, 1)
    if stream.size % 2:
        raise ValueError(f"an even number of bits is needed, got {stream.size}")
    return 2 * stream[0::2] + stream[1::2]


def symbol_bits(symbols: Sequence[int] | np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Split PAM-4 symbols 0..3 into their msb and lsb arrays."""
    stream = integer_stream("symbols", symbols, 3)
    return stream >> 1, stream & 1


def words16(bits: Sequence[int] | np.ndarray) -> list[int]:
    """Pack bits into 16-bit words, bit 0 of each word being the first in time."""
    stream = integer_stream("bits", bits, 1)
    if stream.size % 16:
        raise ValueError(f"a multiple of 16 bits is needed, got {stream.size}")
    weights = 1 << np.arange(16, dtype=np.int64)
    return [int(word) for word in stream.reshape(-1, 16) @ weights]
