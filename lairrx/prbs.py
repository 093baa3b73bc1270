# =============================================================================
# prbs.py    PRBS7 and PRBS31 generators and checker
# =============================================================================
#
# Both sequences obey b[n] = b[n - order] ^ b[n - tap]. The state holds the
# last `order` bits before the output, the newest in bit 0, so the seed 0x7F
# stands for seven ones ahead of the first bit.

import numpy as np

TAPS = {7: 6, 31: 28}


def prbs7(n, state=0x7F):
    """x^7 + x^6 + 1, period 127."""
    return _sequence(n, state, 7)


def prbs31(n, state):
    """x^31 + x^28 + 1, period 2^31 - 1."""
    return _sequence(n, state, 31)


def prbs_check(bits, order):
    """Self-synchronising check, seeded from the first `order` bits.

    Returns (errors, bits_checked). One line error counts up to three times,
    once as the bit itself and once in each tap of the later predictions.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    bits = _as_bits(bits)
    if len(bits) <= order:
        raise ValueError(f"{len(bits)} bits cannot seed and check a PRBS{order}")
    tap = TAPS[order]
    predicted = bits[: len(bits) - order] ^ bits[order - tap : len(bits) - tap]
    errors = int(np.count_nonzero(predicted != bits[order:]))
    return errors, len(bits) - order


def _sequence(n, state, order):
    if not 0 < state < 1 << order:
        raise ValueError(f"PRBS{order} state {state:#x} is zero or too wide")
    tap = TAPS[order]
    bits = np.empty(order + n, dtype=np.uint8)
    bits[:order] = [(state >> (order - 1 - i)) & 1 for i in range(order)]

    # blocks of `tap` bits depend only on bits already made
    for start in range(order, order + n, tap):
        stop = min(start + tap, order + n)
        bits[start:stop] = bits[start - order : stop - order] ^ bits[start - tap : stop - tap]
    return bits[order:]


def _as_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a 1-D array of 0 and 1")
    return bits.astype(np.uint8)
