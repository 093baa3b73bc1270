# =============================================================================
# test_prbs.py    PRBS generators and checker
# =============================================================================

import numpy as np
import pytest

from lairrx.prbs import prbs7, prbs31, prbs_check


def shift_register(n, state, order, tap):
    """Bit-serial reference: new bit = s[order-1] ^ s[tap-1], shifted in at bit 0."""
    mask = (1 << order) - 1
    bits = []
    for _ in range(n):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return np.array(bits, dtype=np.uint8)


def longest_run(bits, value):
    runs = np.diff(np.flatnonzero(np.diff(np.r_[0, bits == value, 0])))[::2]
    return runs.max()


# -----------------------------------------------------------------------------
# generators
# -----------------------------------------------------------------------------

def test_prbs7_first_bits_from_all_ones():
    assert "".join(map(str, prbs7(24))) == "000000100000110000101000"


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    period = bits[:127]
    assert np.array_equal(bits[127:254], period)
    assert np.array_equal(bits[254:], period)
    assert np.count_nonzero(period) == 64
    assert longest_run(np.tile(period, 2), 1) == 7
    assert longest_run(np.tile(period, 2), 0) == 6


@pytest.mark.parametrize("state", [0x7F, 0x01, 0x55])
def test_prbs7_matches_shift_register(state):
    assert np.array_equal(prbs7(300, state), shift_register(300, state, 7, 6))


@pytest.mark.parametrize("state", [0x7FFFFFFF, 0x1, 0x12345678])
def test_prbs31_matches_shift_register(state):
    assert np.array_equal(prbs31(2000, state), shift_register(2000, state, 31, 28))


def test_prbs31_recurrence_and_dtype():
    bits = prbs31(5000, 0x2468ACE)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert 0.45 < bits.mean() < 0.55


@pytest.mark.parametrize("state", [0, 0x80])
def test_prbs7_bad_state_fails(state):
    with pytest.raises(ValueError, match="state"):
        prbs7(10, state)


# -----------------------------------------------------------------------------
# checker
# -----------------------------------------------------------------------------

def test_clean_streams_check_without_errors():
    assert prbs_check(prbs7(1000, 0x3A), 7) == (0, 993)
    assert prbs_check(prbs31(1000, 0x5A5A5A5), 31) == (0, 969)


def test_single_error_counts_three_times():
    bits = prbs7(500)
    bits[200] ^= 1
    assert prbs_check(bits, 7) == (3, 493)


def test_error_in_seed_counts_in_taps_only():
    bits = prbs7(500)
    bits[3] ^= 1
    assert prbs_check(bits, 7)[0] == 2


def test_inverted_stream_fails_every_bit():
    bits = 1 - prbs7(400)
    assert prbs_check(bits, 7) == (393, 393)


def test_wrong_order_fails():
    errors, checked = prbs_check(prbs31(2000, 0x1234567), 7)
    assert errors > checked / 3
    errors, checked = prbs_check(prbs7(2000), 31)
    assert errors > checked / 3


@pytest.mark.parametrize(
    "bits, order, message",
    [
        (np.zeros(7, dtype=np.uint8), 7, "cannot seed"),
        (np.array([0, 1, 2] * 10), 7, "0 and 1"),
        (prbs7(100), 15, "no PRBS"),
    ],
)
def test_unusable_input_fails(bits, order, message):
    with pytest.raises(ValueError, match=message):
        prbs_check(bits, order)
