import numpy as np
import pytest

from auroraring import modelbench
from auroraring.sample import BenchError, MeasureError


def phases_of(start, delta, gap, compression, length):
    """Shrinking phases as the model's equation makes them, down to the last one above the gap."""
    phases = [start]
    while True:
        phase = phases[-1]
        following = phase - abs(delta) - compression * np.exp(-(phase - gap) / length)
        if following <= gap:
            return np.array(phases)
        phases.append(following)


def test_collapse_fit_recovers_the_extra_loss():
    phases = phases_of(1.2e-9, 20e-12, 400e-12, 40e-12, 60e-12)
    gap, compression, length = modelbench.fit_collapse(phases)
    assert phases[-1] > gap > phases[-1] - 80e-12
    assert length == pytest.approx(60e-12, rel=0.05)
    # the amplitude is referred to the fitted gap, so it compares at the same phase
    assert compression * np.exp(-(phases[-3] - gap) / length) == pytest.approx(
        40e-12 * np.exp(-(phases[-3] - 400e-12) / 60e-12), rel=0.05)


def test_collapse_fit_for_either_sign_and_without_extra_loss():
    phases = phases_of(1.0e-9, -15e-12, 400e-12, 0.0, 60e-12)
    gap, compression, _ = modelbench.fit_collapse(phases)
    assert compression == 0.0
    assert gap == pytest.approx(phases[-1] - 7.5e-12)


def test_collapse_fit_refuses_short_or_growing_phases():
    with pytest.raises(MeasureError):
        modelbench.fit_collapse([1e-9, 0.9e-9, 0.8e-9])
    with pytest.raises(MeasureError):
        modelbench.fit_collapse([1e-9, 0.9e-9, 0.95e-9, 0.8e-9, 0.7e-9, 0.6e-9, 0.5e-9, 0.4e-9, 0.3e-9])


def test_nist_bits_most_significant_first(monkeypatch):
    monkeypatch.setattr(modelbench, "NIST_BITS", 6)
    assert list(modelbench.nist_bits([6, 1])) == [1, 1, 0, 0, 0, 1]
    assert list(modelbench.nist_bits([9, 12])) == [0, 0, 1, 1, 0, 0]
    with pytest.raises(BenchError):
        modelbench.nist_bits([1])


def test_racing_current_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    table = {"time": time, "i(vdd)": np.where(time > 2e-9, -300e-6, -10e-6)}
    assert modelbench.racing_current(table, 1e-9, 9e-9, 1e-9) == pytest.approx(300e-6, rel=1e-3)
    with pytest.raises(BenchError):
        modelbench.racing_current({"time": time}, 1e-9, 9e-9, 1e-9)
    with pytest.raises(BenchError):
        modelbench.racing_current(table, 1e-9, 2.01e-9, 1e-9)
