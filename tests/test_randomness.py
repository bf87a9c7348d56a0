import numpy as np
import pytest

from auroraring import entropy, nist

# binary expansion of pi, the 100-bit input of the worked examples in NIST SP 800-22 Rev. 1a
PI_100 = ("11001001000011111101101010100010001000010110100011"
          "00001000110100110001001100011001100010100010111000")


# worked examples of SP 800-22

def test_frequency_examples():
    assert nist.frequency("1011010101") == pytest.approx(0.527089, abs=1e-6)
    assert nist.frequency(PI_100) == pytest.approx(0.109599, abs=1e-6)


def test_runs_examples():
    assert nist.runs("1001101011") == pytest.approx(0.147232, abs=1e-6)
    assert nist.runs(PI_100) == pytest.approx(0.500798, abs=1e-6)


def test_approximate_entropy_examples():
    assert nist.approximate_entropy("0100110101", 3) == pytest.approx(0.261961, abs=1e-6)
    assert nist.approximate_entropy(PI_100, 2) == pytest.approx(0.235301, abs=1e-6)


def test_gamma_closed_form_against_series():
    # Q(1, x) = exp(-x) and Q(2, x) = (1 + x) exp(-x)
    assert nist.upper_gamma_integer(1, 0.7) == pytest.approx(np.exp(-0.7))
    assert nist.upper_gamma_integer(2, 0.7) == pytest.approx(1.7 * np.exp(-0.7))


# known failures

def test_biased_sequence_fails_every_test():
    generator = np.random.default_rng(7)
    biased = (generator.random(100_000) < 0.52).astype(int)
    values = nist.smallest_p(biased)
    assert values["frequency"] < 0.01
    assert values["least"] < 0.01


def test_alternating_sequence_fails_runs_and_entropy():
    alternating = np.tile([0, 1], 50_000)
    assert nist.frequency(alternating) == pytest.approx(1.0)
    assert nist.runs(alternating) < 0.01
    assert nist.approximate_entropy(alternating, nist.block_for(len(alternating))) < 0.01


def test_fair_sequence_passes():
    generator = np.random.default_rng(11)
    fair = generator.integers(0, 2, 100_000)
    assert nist.smallest_p(fair)["least"] > 0.01


def test_runs_prerequisite():
    assert nist.runs("1" * 90 + "0" * 10) == 0.0


@pytest.mark.parametrize("garbled", ["", "0102", [0, 1, 2], [[0, 1], [1, 0]], []])
def test_garbled_bits_fail(garbled):
    with pytest.raises(nist.SequenceError):
        nist.frequency(garbled)


def test_block_too_long_fails():
    with pytest.raises(nist.SequenceError):
        nist.approximate_entropy("0101", 4)


# SP 800-90B

def test_most_common_value_example():
    # the example of Section 6.3.1, p_u = 0.6895 and 0.5363 bits a sample
    samples = [0, 1, 1, 2, 0, 1, 2, 2, 0, 1, 0, 1, 1, 0, 2, 2, 1, 0, 2, 1]
    assert entropy.most_common_value(samples, bits=2) == pytest.approx(0.5363, abs=1e-4)


def test_most_common_value_uniform_and_stuck():
    generator = np.random.default_rng(3)
    uniform = generator.integers(0, 8, 1_000_000)
    assert entropy.most_common_value(uniform) == pytest.approx(3.0, abs=0.02)
    stuck = np.full(1000, 5)
    assert entropy.most_common_value(stuck) == 0.0


@pytest.mark.parametrize("bad", [[3], [0, 8], [0.5, 1.5], [[1, 2], [3, 4]], [-1, 2]])
def test_bad_samples_fail(bad):
    with pytest.raises(entropy.SampleError):
        entropy.most_common_value(bad)


def test_cutoffs_of_the_standard():
    # C = 1 + ceil(20 / H) for the repetition count, binomial quantiles for the adaptive proportion
    assert entropy.repetition_cutoff(2.0) == 11
    assert entropy.repetition_cutoff(1.0) == 21
    assert entropy.proportion_cutoff(1.0) == 311
    assert entropy.proportion_cutoff(2.0) == 177
    assert entropy.proportion_cutoff(0.5) > entropy.proportion_cutoff(1.0)


def test_cutoff_needs_entropy():
    with pytest.raises(entropy.SampleError):
        entropy.repetition_cutoff(0)
    with pytest.raises(entropy.SampleError):
        entropy.proportion_cutoff(float("nan"))


def test_cutoff_command(capsys):
    assert entropy.main(["cutoffs", "0.5"]) == 0
    assert capsys.readouterr().out == "repetition_cutoff = 41\nproportion_cutoff = 410\n"
    assert entropy.main(["cutoffs"]) == 2
    assert entropy.main(["cutoffs", "none"]) == 1
    assert entropy.main(["cutoffs", "0"]) == 1
