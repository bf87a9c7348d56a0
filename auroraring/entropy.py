"""Min-entropy of raw samples and the health-test cutoffs that follow from it, after NIST SP 800-90B."""

import math
import sys

import numpy as np

# false-alarm probability of each health test, the value that SP 800-90B recommends
ALPHA = 2.0 ** -20
PROPORTION_WINDOW = 512


class SampleError(Exception):
    pass


def samples_of(values, bits):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < 2:
        raise SampleError("the estimate needs a one-dimensional sequence of two samples or more")
    if not np.issubdtype(values.dtype, np.integer):
        raise SampleError("samples must be whole numbers")
    if np.any(values < 0) or np.any(values >= 2 ** bits):
        raise SampleError(f"a sample lies outside 0 to {2 ** bits - 1}")
    return values


def most_common_value(values, bits=3):
    """Min-entropy per sample by the most common value estimate (Section 6.3.1)."""
    values = samples_of(values, bits)
    size = len(values)
    share = np.bincount(values, minlength=2 ** bits).max() / size
    upper = min(1.0, share + 2.576 * math.sqrt(share * (1 - share) / (size - 1)))
    return -math.log2(upper)


def repetition_cutoff(entropy):
    """Cutoff of the repetition count test (Section 4.4.1): this many equal samples in a row fail."""
    if not entropy > 0:
        raise SampleError(f"a cutoff needs a min-entropy above zero, not {entropy}")
    return 1 + math.ceil(-math.log2(ALPHA) / entropy)


def proportion_cutoff(entropy, window=PROPORTION_WINDOW):
    """Cutoff of the adaptive proportion test (Section 4.4.2): the least count of the window's first sample
    among its window samples that fails, the binomial quantile at 1 - ALPHA."""
    if not entropy > 0:
        raise SampleError(f"a cutoff needs a min-entropy above zero, not {entropy}")
    share = 2.0 ** -entropy

    # binomial terms in log space, so a window of 512 keeps its precision in the far tail
    counts = np.arange(window + 1)
    logs = np.array([math.lgamma(window + 1) - math.lgamma(k + 1) - math.lgamma(window - k + 1) for k in counts])
    logs += counts * math.log(share) + (window - counts) * math.log1p(-share)
    terms = np.exp(logs - logs.max())
    cumulative = np.cumsum(terms) / terms.sum()
    return int(np.nonzero(cumulative >= 1 - ALPHA)[0][0]) + 1


def main(arguments):
    """python3 -m auroraring.entropy cutoffs H: the two cutoffs for a min-entropy of H bits a sample."""
    if len(arguments) != 2 or arguments[0] != "cutoffs":
        print("usage: python3 -m auroraring.entropy cutoffs H", file=sys.stderr)
        return 2
    try:
        entropy = float(arguments[1])
        print(f"repetition_cutoff = {repetition_cutoff(entropy)}")
        print(f"proportion_cutoff = {proportion_cutoff(entropy)}")
    except (ValueError, SampleError) as error:
        print(f"entropy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
