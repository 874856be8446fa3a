"""Pseudo-random bit sequences, bit alignment and bit comparison.

Sequences
---------
``prbs(order, nbits, seed)`` generates PRBS7 (x^7 + x^6 + 1) or PRBS9
(x^9 + x^5 + 1) with a Fibonacci linear-feedback shift register.

Bit convention: the output sequence b[n] obeys the recurrence of the
polynomial x^N + x^M + 1,

    b[n] = b[n - N] XOR b[n - M]        (N, M) = (7, 6) or (9, 5)

and the register holds the last N output bits.  The seed is an integer in
1 .. 2^N - 1 that gives the N bits *before* the first output bit: bit j of
the seed (LSB = bit 0) is b[-1 - j], so bit 0 is the most recent one.  The
first returned bit is b[0].  An all-zero seed locks the register and is
refused, as is a seed with bits above bit N - 1.

With this convention PRBS7 has period 127, 64 ones and 63 zeros per period,
and its longest run of ones is 7 (of zeros 6); PRBS9 has period 511, 256
ones, longest run of ones 9 (of zeros 8).

Words
-----
``words_to_bits(words, width)`` unpacks deserialiser words: bit k of a word
is the output q[k], and q[0] is the EARLIEST received bit of the word, q[1]
the next, ..., q[width-1] the latest.  Words are concatenated in the order
given.  ``bits_to_words`` is the inverse.

Alignment and comparison
------------------------
Latency L means received[i] == sent[i - L].  ``align`` finds L in
0 .. max_latency; ``compare`` counts errors at a known L.
"""

import numpy as np

# order -> (N, M) of x^N + x^M + 1
_TAPS = {7: (7, 6), 9: (9, 5)}


def prbs(order, nbits, seed):
    """Return ``nbits`` bits (numpy uint8 array of 0/1) of PRBS``order``.

    ``order`` is 7 or 9; ``seed`` is a nonzero integer below 2**order (see
    the module docstring for the bit convention).
    """
    if order not in _TAPS:
        raise ValueError("order must be 7 or 9, got %r" % (order,))
    n_taps, m_taps = _TAPS[order]
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError("seed must be an integer")
    seed = int(seed)
    if seed <= 0 or seed >= (1 << order):
        raise ValueError("seed must be in 1 .. %d (nonzero), got %d"
                         % ((1 << order) - 1, seed))
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)):
        raise TypeError("nbits must be an integer")
    nbits = int(nbits)
    if nbits < 0:
        raise ValueError("nbits must be >= 0")
    # history[j] = b[-1 - j] for j = 0 .. N-1 ; build b[-N] .. b[-1] first
    hist = [(seed >> (n_taps - 1 - k)) & 1 for k in range(n_taps)]  # b[-N]..b[-1]
    out = hist + [0] * nbits
    for n in range(n_taps, n_taps + nbits):
        out[n] = out[n - n_taps] ^ out[n - m_taps]
    return np.array(out[n_taps:], dtype=np.uint8)


def _as_bits(x, name):
    a = np.asarray(x)
    if a.ndim != 1:
        raise ValueError("%s must be a 1-D sequence of bits" % name)
    if a.size == 0:
        raise ValueError("%s is empty" % name)
    if a.dtype.kind not in "biu":
        if a.dtype.kind == "f" and np.all(np.isfinite(a)) and np.all(a == np.round(a)):
            a = a.astype(np.int64)
        else:
            raise ValueError("%s must hold integers 0 or 1" % name)
    if np.any((a != 0) & (a != 1)):
        raise ValueError("%s holds values other than 0 and 1" % name)
    return a.astype(np.uint8)


def words_to_bits(words, width=32):
    """Unpack words into a bit array, q[0] (bit 0, the LSB) first.

    Each word contributes ``width`` bits in the order q[0], q[1], ...,
    q[width-1]; q[0] is the earliest bit of the word in time.  Raises on
    an empty list, a negative word or a word of more than ``width`` bits.
    """
    if width < 1:
        raise ValueError("width must be >= 1")
    w = list(words)
    if not w:
        raise ValueError("no words")
    out = np.empty(len(w) * width, dtype=np.uint8)
    for k, word in enumerate(w):
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
            raise TypeError("word %d is not an integer: %r" % (k, word))
        word = int(word)
        if word < 0 or word >> width:
            raise ValueError("word %d (%#x) does not fit in %d bits" % (k, word, width))
        for j in range(width):
            out[k * width + j] = (word >> j) & 1
    return out


def bits_to_words(bits, width=32):
    """Pack bits into words, the first bit of each group into q[0] (LSB)."""
    b = _as_bits(bits, "bits")
    if b.size % width:
        raise ValueError("bit count %d is not a multiple of %d" % (b.size, width))
    words = []
    for k in range(b.size // width):
        word = 0
        for j in range(width):
            word |= int(b[k * width + j]) << j
        words.append(word)
    return words


def align(received, sent, max_latency, max_error_fraction=0.05, min_bits=64):
    """Find the latency L (received[i] == sent[i - L]) in 0 .. max_latency.

    Every candidate L is scored on the same received window: received
    indices max_latency .. max_latency + n - 1 with
    n = min(len(received), len(sent)) - max_latency (the first max_latency
    received bits may precede the data and are never scored).  The score
    is the number of mismatches with sent[i - L].

    Returns (L, errors, n) for the unique best L.  Raises ValueError when
    the window is shorter than ``min_bits``, when the best L leaves more
    than ``max_error_fraction`` of the window in error, or when two
    offsets tie for the fewest mismatches (for a periodic sequence this
    happens when max_latency reaches the period: keep max_latency below it).
    """
    rx = _as_bits(received, "received")
    tx = _as_bits(sent, "sent")
    max_latency = int(max_latency)
    if max_latency < 0:
        raise ValueError("max_latency must be >= 0")
    n = min(rx.size, tx.size) - max_latency
    if n < min_bits:
        raise ValueError("alignment window of %d bits is shorter than %d"
                         % (max(n, 0), min_bits))
    window = rx[max_latency:max_latency + n]
    errs = np.empty(max_latency + 1, dtype=np.int64)
    for lat in range(max_latency + 1):
        ref = tx[max_latency - lat:max_latency - lat + n]
        errs[lat] = int(np.count_nonzero(window != ref))
    best = int(np.argmin(errs))
    e_best = int(errs[best])
    ties = np.flatnonzero(errs == e_best)
    if ties.size > 1:
        raise ValueError("latency is ambiguous: offsets %s tie with %d errors in %d bits"
                         % (list(ties[:8]), e_best, n))
    if e_best > max_error_fraction * n:
        raise ValueError("no alignment: best latency %d leaves %d errors in %d bits "
                         "(more than %.3g of them)" % (best, e_best, n, max_error_fraction))
    return best, e_best, n


def compare(received, sent, latency, start=None):
    """Count bit errors at a known latency.

    Compares received[i] with sent[i - latency] for every i with
    i >= start (default: latency), i < len(received) and
    0 <= i - latency < len(sent).  Returns (errors, bits_compared);
    raises when no bit can be compared.
    """
    rx = _as_bits(received, "received")
    tx = _as_bits(sent, "sent")
    latency = int(latency)
    if latency < 0:
        raise ValueError("latency must be >= 0")
    i0 = latency if start is None else max(int(start), latency)
    i1 = min(rx.size, tx.size + latency)
    if i1 <= i0:
        raise ValueError("no bits to compare")
    r = rx[i0:i1]
    s = tx[i0 - latency:i1 - latency]
    return int(np.count_nonzero(r != s)), int(r.size)
