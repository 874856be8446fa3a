import numpy as np
import pytest

from ilink.prbs import align, bits_to_words, compare, prbs, words_to_bits


def period_of(b):
    for p in range(1, b.size // 2 + 1):
        if np.array_equal(b[p:], b[:-p]):
            return p
    return None


def max_run(b, value):
    # circular runs over one period given twice
    best = run = 0
    for x in np.concatenate((b, b)):
        run = run + 1 if x == value else 0
        best = max(best, run)
    return best


def test_prbs7_known_start():
    # seed 0x7f: b[-1..-7] all ones; b[n] = b[n-7] ^ b[n-6] gives 0 for six bits,
    # then b[6] = b[-1] ^ b[0] = 1 ^ 0 = 1
    b = prbs(7, 10, 0x7F)
    assert list(b) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]


def test_prbs7_recurrence():
    b = prbs(7, 300, 0x5A)
    for n in range(7, 300):
        assert b[n] == b[n - 7] ^ b[n - 6]


def test_prbs9_recurrence():
    b = prbs(9, 600, 0x1FF)
    for n in range(9, 600):
        assert b[n] == b[n - 9] ^ b[n - 5]


@pytest.mark.parametrize("order,period,ones,max1,max0", [(7, 127, 64, 7, 6), (9, 511, 256, 9, 8)])
def test_period_balance_runs(order, period, ones, max1, max0):
    b = prbs(order, 4 * period, 1)
    assert period_of(b) == period
    one = b[:period]
    assert int(one.sum()) == ones
    assert max_run(one, 1) == max1
    assert max_run(one, 0) == max0


def test_seeds_shift_sequence():
    a = prbs(9, 1022, 1)
    b = prbs(9, 511, 0x155)
    s = "".join(map(str, a))
    assert "".join(map(str, b)) in s       # same sequence, another phase
    assert not np.array_equal(a[:511], b)


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed_prbs7(seed):
    with pytest.raises(ValueError):
        prbs(7, 10, seed)


def test_bad_order_and_types():
    with pytest.raises(ValueError):
        prbs(8, 10, 1)
    with pytest.raises(TypeError):
        prbs(7, 10, 1.5)
    with pytest.raises(ValueError):
        prbs(9, 10, 0)


def test_words_q0_earliest():
    bits = prbs(7, 64, 0x33)
    words = bits_to_words(bits)
    assert words[0] & 1 == bits[0]
    assert (words[0] >> 31) & 1 == bits[31]
    assert np.array_equal(words_to_bits(words), bits)
    assert list(words_to_bits([0b1011], width=4)) == [1, 1, 0, 1]


def test_words_bad():
    with pytest.raises(ValueError):
        words_to_bits([])
    with pytest.raises(ValueError):
        words_to_bits([1 << 32])
    with pytest.raises(ValueError):
        words_to_bits([-1])


def _received(sent, latency, seed=3):
    rng = np.random.default_rng(seed)
    return np.concatenate((rng.integers(0, 2, latency), sent))


def test_compare_zero_and_single_error():
    sent = prbs(7, 1000, 0x11)
    rx = _received(sent, 13)
    assert compare(rx, sent, 13) == (0, 1000)
    rx[500] ^= 1
    assert compare(rx, sent, 13) == (1, 1000)


@pytest.mark.parametrize("latency", [0, 1, 5, 37, 100])
def test_align_known_latency(latency):
    sent = prbs(7, 2000, 0x2B)
    rx = _received(sent, latency)[:1800]
    lat, err, n = align(rx, sent, max_latency=120)
    assert lat == latency and err == 0
    assert n == 1800 - 120


def test_align_with_planted_error():
    sent = prbs(7, 2000, 0x2B)
    rx = _received(sent, 21)
    rx[900] ^= 1
    lat, err, _ = align(rx, sent, 120)
    assert (lat, err) == (21, 1)
    assert compare(rx, sent, lat) == (1, 2000)


def test_swapped_bit_order_detected():
    sent = prbs(7, 32 * 40, 0x41)
    words = bits_to_words(sent)
    rev = [int(format(w, "032b")[::-1], 2) for w in words]   # q31 taken as earliest
    rx = words_to_bits(rev)
    errors, n = compare(rx, sent, 0)
    assert n == sent.size and errors > 0.3 * n
    with pytest.raises(ValueError):
        align(rx, sent, 120)


def test_align_fails_on_garbage_and_ties():
    sent = prbs(7, 2000, 0x2B)
    rng = np.random.default_rng(7)
    with pytest.raises(ValueError, match="no alignment"):
        align(rng.integers(0, 2, 2000), sent, 120)
    with pytest.raises(ValueError, match="ambiguous"):
        align(_received(sent, 5), sent, 200)      # 5 and 5 + 127 both fit
    with pytest.raises(ValueError):
        align(np.zeros(2000, dtype=int), np.zeros(2000, dtype=int), 10)


def test_empty_and_bad_values():
    sent = prbs(7, 200, 1)
    with pytest.raises(ValueError):
        align([], sent, 10)
    with pytest.raises(ValueError):
        compare([], sent, 0)
    with pytest.raises(ValueError):
        compare([0, 1, 2, 1], [0, 1, 1, 1], 0)
    with pytest.raises(ValueError):
        align(sent[:50], sent, 10)                 # window too short
    with pytest.raises(ValueError):
        compare(sent[:5], sent, 10)                # nothing to compare
