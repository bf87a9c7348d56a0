"""Frequency, runs and approximate entropy tests of NIST SP 800-22 Rev. 1a (Sections 2.1, 2.3 and 2.12)."""

import math

import numpy as np


class SequenceError(Exception):
    pass


def bits_of(sequence):
    """A 0/1 integer array from a string of '0' and '1' or a sequence of 0 and 1."""
    if isinstance(sequence, str):
        text = "".join(sequence.split())
        if not text or set(text) - {"0", "1"}:
            raise SequenceError("a bit string holds characters other than 0 and 1, or none")
        return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
    bits = np.asarray(sequence)
    if bits.ndim != 1 or not len(bits):
        raise SequenceError("a bit sequence must be one-dimensional and not empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise SequenceError("a bit sequence holds values other than 0 and 1")
    return bits.astype(np.uint8)


def frequency(sequence):
    """P-value of the frequency (monobit) test."""
    bits = bits_of(sequence)
    total = int(np.sum(2 * bits.astype(np.int64) - 1))
    statistic = abs(total) / math.sqrt(len(bits))
    return math.erfc(statistic / math.sqrt(2))


def runs(sequence):
    """P-value of the runs test, 0 where the frequency prerequisite already fails."""
    bits = bits_of(sequence)
    size = len(bits)
    ones = float(np.mean(bits))
    if abs(ones - 0.5) >= 2 / math.sqrt(size):
        return 0.0
    observed = 1 + int(np.sum(bits[1:] != bits[:-1]))
    spread = 2 * math.sqrt(2 * size) * ones * (1 - ones)
    return math.erfc(abs(observed - 2 * size * ones * (1 - ones)) / spread)


def _phi(bits, length):
    if length == 0:
        return 0.0
    size = len(bits)
    wrapped = np.concatenate([bits, bits[:length - 1]]).astype(np.int64)
    words = np.zeros(size, dtype=np.int64)
    for offset in range(length):
        words = (words << 1) | wrapped[offset:offset + size]
    counts = np.bincount(words, minlength=2 ** length)
    shares = counts[counts > 0] / size
    return float(np.sum(shares * np.log(shares)))


def upper_gamma_integer(order, value):
    """Regularized upper incomplete gamma Q(order, value) for a whole order of 1 or more, summed in log space
    so that a large statistic gives a small P-value and not an overflow."""
    if order < 1 or order != int(order):
        raise SequenceError(f"the closed form needs a whole order, not {order}")
    if value <= 0:
        return 1.0
    steps = np.arange(int(order))
    logs = steps * math.log(value) - np.array([math.lgamma(k + 1) for k in steps]) - value
    return float(min(1.0, np.exp(logs).sum()))


def approximate_entropy(sequence, block):
    """P-value of the approximate entropy test with blocks of the given length."""
    bits = bits_of(sequence)
    size = len(bits)
    if block < 1 or block + 1 > size:
        raise SequenceError(f"a block of {block} bits does not fit {size} bits")
    entropy = _phi(bits, block) - _phi(bits, block + 1)
    statistic = 2 * size * (math.log(2) - entropy)
    return upper_gamma_integer(2 ** (block - 1), statistic / 2)


def block_for(size):
    """The block length for n bits: the largest below log2(n) - 5, at most 10."""
    return max(1, min(10, int(math.floor(math.log2(size))) - 6))


def smallest_p(sequence):
    """The three tests on one sequence, as a dict of P-values with the smallest under 'least'."""
    bits = bits_of(sequence)
    values = {"frequency": frequency(bits), "runs": runs(bits),
              "approximate_entropy": approximate_entropy(bits, block_for(len(bits)))}
    values["least"] = min(values.values())
    return values
