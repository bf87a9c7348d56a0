import numpy as np
import pytest

from auroraring import waveform
from auroraring.waveform import RING, MeasureError

VDD = 1.2
RAMP = 20e-12
STEP = 1e-12
LAG = 100e-12


def ramp_wave(time, edges, start_high):
    """A node that starts high or low and switches at each edge time with a linear ramp."""
    volts = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for edge in sorted(edges):
        level = not level
        shape = np.clip((time - edge) / RAMP + 0.5, 0, 1)
        volts = volts + (shape if level else -shape) * VDD
    return volts


def ring_waves(fall, rise, start, revolutions):
    """Node waveforms of the ring with two edges launched at elements 0 and 9 at time start."""
    edges = [[] for _ in range(RING)]
    for first in (0, 9):
        now = start
        for step in range(revolutions * RING):
            element = (first + step) % RING
            falls = (element % 2 == 0) == (first == 0)
            now += fall[element] if falls else rise[element]
            edges[element].append(now)
    stop = max(max(node) for node in edges) + 0.5e-9
    time = np.arange(0, stop, STEP)
    high = [(i % 2 == 0) if i < 9 else (i % 2 == 1) for i in range(RING)]
    return time, [ramp_wave(time, edges[i], high[i]) for i in range(RING)]


def tap_wave(high_phases, low_phases, start):
    edges, now = [], start
    for high, low in zip(high_phases, low_phases):
        edges += [now, now + high]
        now += high + low
    time = np.arange(0, now + 1e-9, STEP)
    return time, ramp_wave(time, edges, False)


@pytest.fixture
def delays():
    generator = np.random.default_rng(7)
    fall = 80e-12 + generator.normal(0, 3e-12, RING)
    rise = 90e-12 + generator.normal(0, 3e-12, RING)
    return fall, rise


def test_element_delays_recovered(delays):
    fall, rise = delays
    time, nodes = ring_waves(fall, rise, 1e-9, 3)
    got_fall, got_rise = waveform.element_delays(time, nodes, VDD, 1e-9)
    assert np.max(np.abs(got_fall - fall)) < 0.05e-12
    assert np.max(np.abs(got_rise - rise)) < 0.05e-12


def test_rise_and_fall_not_swapped(delays):
    fall, rise = delays
    time, nodes = ring_waves(fall, rise, 1e-9, 3)
    got_fall, got_rise = waveform.element_delays(time, nodes, VDD, 1e-9)
    assert np.mean(got_rise) - np.mean(got_fall) == pytest.approx(np.mean(rise) - np.mean(fall), abs=0.1e-12)
    assert np.mean(got_rise) > np.mean(got_fall)


def test_delta_sign_and_size():
    fall = np.full(RING, 80e-12)
    rise = np.full(RING, 90e-12)
    fall[2] += 3e-12
    assert waveform.mismatch_delta(fall, rise) == pytest.approx(3e-12)
    fall[2] -= 3e-12
    fall[3] += 3e-12
    assert waveform.mismatch_delta(fall, rise) == pytest.approx(-3e-12)


def test_delta_matches_edge_race(delays):
    fall, rise = delays
    time, nodes = ring_waves(fall, rise, 1e-9, 3)
    a, b = waveform.edge_times(time, nodes, VDD, 1e-9, 3)
    revolution_a = a[2, 0] - a[1, 0]
    revolution_b = b[2, 9] - b[1, 9]
    assert revolution_a - revolution_b == pytest.approx(waveform.mismatch_delta(fall, rise), abs=0.05e-12)


def next_wave(time, tap_edges, delay=LAG):
    """Ring node n5 for a tap node n4 that starts low: the inverted tap, one element later."""
    return ramp_wave(time, [edge + delay for edge in tap_edges], True)


def runt(time, at, height, width=60e-12):
    """A triangle of the given height, peaking at time at, to add to a resting node."""
    return height * np.clip(1 - np.abs(time - at) / (width / 2), 0, None)


def race_edges(pulses, ending, first=2e-9, high=400e-12, low=300e-12):
    """Tap edges of a race of full pulses, ending high (the low phase narrows) or low (the high phase narrows)."""
    edges = []
    for pulse in range(pulses):
        edges += [first + pulse * (high + low), first + pulse * (high + low) + high]
    return edges[:-1] if ending == "high" else edges


def test_cycles_known_answer():
    edges = race_edges(37, "low")
    time = np.arange(0, edges[-1] + 2e-9, STEP)
    tap, following = ramp_wave(time, edges, False), next_wave(time, edges)
    assert waveform.cycles(time, tap, following, VDD, 1e-9) == 37
    assert waveform.cycles(time, tap, following, VDD, 1e-9, stop=2e-9 + 3.5 * 700e-12) == 4
    assert waveform.cycles(time, tap, following, VDD, 2e-9 + 9.5 * 700e-12) == 27


@pytest.mark.parametrize("answered", [False, True])
def test_partial_rise_counts_only_if_answered(answered):
    edges = race_edges(37, "low")
    at = edges[-1] + 500e-12
    time = np.arange(0, at + 2e-9, STEP)
    tap = ramp_wave(time, edges, False) + runt(time, at, 0.75)
    # the answering runt at n5 crosses only after the tap runt has fallen back
    following = next_wave(time, edges) + runt(time, at + LAG, -0.7 if answered else -0.45)
    assert waveform.cycles(time, tap, following, VDD, 1e-9) == 37 + answered


@pytest.mark.parametrize("answered", [False, True])
def test_partial_dip_counts_only_if_answered(answered):
    edges = race_edges(37, "high")
    at = edges[-1] + 500e-12
    time = np.arange(0, at + 2e-9, STEP)
    tap = ramp_wave(time, edges, False) + runt(time, at, -0.75)
    following = next_wave(time, edges) + runt(time, at + LAG, 0.7 if answered else 0.45)
    assert waveform.cycles(time, tap, following, VDD, 1e-9) == 37 + answered


def test_nodes_in_the_wrong_order_fail():
    edges = race_edges(37, "low")
    time = np.arange(0, edges[-1] + 2e-9, STEP)
    tap, following = ramp_wave(time, edges, False), next_wave(time, edges)
    with pytest.raises(MeasureError):
        waveform.cycles(time, following, tap, VDD, 1e-9)
    # the node before the tap, and the node after next, are no answer either
    before = ramp_wave(time, [edge - LAG for edge in edges], True)
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, before, VDD, 1e-9)
    after_next = ramp_wave(time, [edge + 2 * LAG for edge in edges], False)
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, after_next, VDD, 1e-9)
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, tap, VDD, 1e-9)
    late = ramp_wave(time, [edge + 350e-12 for edge in edges], True)
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, late, VDD, 1e-9)


def test_missing_or_garbled_next_node_fails():
    edges = race_edges(37, "low")
    time = np.arange(0, edges[-1] + 2e-9, STEP)
    tap, following = ramp_wave(time, edges, False), next_wave(time, edges)
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, None, VDD, 1e-9)
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, following[:-10], VDD, 1e-9)
    broken = following.copy()
    broken[len(time) // 2] = np.nan
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, broken, VDD, 1e-9)
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, np.full_like(time, VDD), VDD, 1e-9)


def test_unanswered_pulse_before_the_end_fails():
    edges = race_edges(37, "low")
    time = np.arange(0, edges[-1] + 2e-9, STEP)
    tap = ramp_wave(time, edges, False)
    following = next_wave(time, edges[:20] + edges[22:])
    with pytest.raises(MeasureError):
        waveform.cycles(time, tap, following, VDD, 1e-9)


def test_narrowing_phase_both_signs():
    shrinking = [400e-12 - 20e-12 * k for k in range(12)]
    growing = [300e-12 + 20e-12 * k for k in range(12)]
    time, tap = tap_wave(shrinking, growing, 1e-9)
    assert waveform.narrowing_phase(time, tap, VDD, 0.5e-9) == "high"
    time, tap = tap_wave(growing, shrinking, 1e-9)
    assert waveform.narrowing_phase(time, tap, VDD, 0.5e-9) == "low"


def test_narrowing_phase_refuses_steady_tap():
    time, tap = tap_wave([400e-12] * 8, [400e-12] * 8, 1e-9)
    with pytest.raises(MeasureError):
        waveform.narrowing_phase(time, tap, VDD, 0.5e-9)


def test_node_frequency():
    time, tap = tap_wave([500e-12] * 8, [500e-12] * 8, 1e-9)
    assert waveform.node_frequency(time, tap, VDD, 0.5e-9) == pytest.approx(1e9, rel=1e-3)
    time, tap = tap_wave([1000e-12] * 8, [1000e-12] * 8, 1e-9)
    assert waveform.node_frequency(time, tap, VDD, 0.5e-9) == pytest.approx(0.5e9, rel=1e-3)


def test_skew_in_both_orders():
    time = np.arange(0, 2e-9, STEP)
    early = ramp_wave(time, [1.000e-9], True)
    late = ramp_wave(time, [1.003e-9], True)
    assert waveform.skew(time, early, late, VDD, 0.5e-9) == pytest.approx(3e-12, abs=0.01e-12)
    assert waveform.skew(time, late, early, VDD, 0.5e-9) == pytest.approx(3e-12, abs=0.01e-12)


def test_worst_in_both_orders():
    assert waveform.worst([1, -3, 2]) == -3
    assert waveform.worst([2, -3, 1][::-1]) == -3
    assert waveform.worst([0.5, 4.0]) == waveform.worst([4.0, 0.5]) == 4.0


def test_garbled_inputs_fail():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        waveform.crossings(time, np.zeros(len(time) - 1), 0.6, +1)
    broken = np.zeros(len(time))
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        waveform.crossings(time, broken, 0.6, +1)
    with pytest.raises(MeasureError):
        waveform.node_frequency(time, np.zeros(len(time)), VDD, 0)
    with pytest.raises(MeasureError):
        waveform.worst([])
    with pytest.raises(MeasureError):
        waveform.element_delays(time, [np.zeros(len(time))] * 17, VDD, 0)


def test_stopped_ring_fails(delays):
    fall, rise = delays
    time, nodes = ring_waves(fall, rise, 1e-9, 1)
    with pytest.raises(MeasureError):
        waveform.element_delays(time, nodes, VDD, 1e-9, revolutions=3)
