import numpy as np
import pytest

from athwart import prbs


def reference(order, tap, count, seed):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits.append(bit)
    return np.array(bits, dtype=np.uint8)


@pytest.mark.parametrize("order, tap, seed", [(7, 6, 1), (7, 6, 0x7F), (7, 6, 0x35), (31, 28, 1), (31, 28, 0x7FFFFFFF), (31, 28, 0x2345ABCD)])
def test_matches_a_shift_register(order, tap, seed):
    bits = prbs.sequence(order, 3000, seed)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits, reference(order, tap, 3000, seed))


def test_prbs7_known_start():
    assert prbs.sequence(7, 16, seed=1).tolist() == [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0]


def test_prbs7_period_and_balance():
    bits = prbs.sequence(7, 127 * 3, seed=0x5A)
    assert np.array_equal(bits[:127], bits[127:254])
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))
    assert bits[:127].sum() == 64


def test_prbs7_recurrence():
    bits = prbs.sequence(7, 1000).astype(int)
    n = np.arange(7, 1000)
    assert np.all(bits[n] == bits[n - 7] ^ bits[n - 6])
    assert not np.all(bits[n] == bits[n - 7] ^ bits[n - 1])


def test_prbs31_recurrence_and_runs():
    bits = prbs.sequence(31, 200_000, seed=12345).astype(int)
    n = np.arange(31, bits.size)
    assert np.all(bits[n] == bits[n - 31] ^ bits[n - 28])
    assert not np.all(bits[n] == bits[n - 31] ^ bits[n - 3])
    assert abs(bits.mean() - 0.5) < 0.01


def test_seeds_give_other_phases():
    assert not np.array_equal(prbs.sequence(31, 100, 1), prbs.sequence(31, 100, 2))


def test_empty_count():
    assert prbs.sequence(7, 0).size == 0


@pytest.mark.parametrize("order, count, seed", [(15, 10, 1), (23, 10, 1), (7, 10, 0), (31, 10, 0), (7, 10, 128), (7, 10, -3), (7, -1, 1)])
def test_bad_arguments_raise(order, count, seed):
    with pytest.raises(ValueError):
        prbs.sequence(order, count, seed)
