import numpy as np
import pytest

from auroraring import pulsesweep
from auroraring.pulsesweep import Pulse
from auroraring.waveform import MeasureError

VDD = 1.2
STEP = 1e-12
PERIOD = 2e-9
LAG = 150e-12


def triangle(time, at, height, width=200e-12):
    return height * np.clip(1 - np.abs(time - at) / (width / 2), 0, None)


def table(phase, pulses, stop=None, widths=None):
    """A bench table for a train: each pulse is (tap excursion, n5 excursion, toggles of bit 0), the toggles
    spread over the pulse's rest, and bit 1 following bit 0's falls."""
    count = len(pulses)
    starts = [pulsesweep.FIRST + index * PERIOD for index in range(count)]
    stop = stop or starts[-1] + PERIOD + 1e-9
    time = np.arange(0, stop, STEP)
    sign = 1 if phase == "high" else -1
    tap_rest, next_rest = (0.0, VDD) if phase == "high" else (VDD, 0.0)
    tap = np.full_like(time, tap_rest)
    following = np.full_like(time, next_rest)
    edges = []
    for start, (tap_height, next_height, toggles) in zip(starts, pulses):
        at = start + 0.5e-9
        tap += sign * triangle(time, at, tap_height)
        following -= sign * triangle(time, at + LAG, next_height)
        edges += [at + 0.3e-9 + index * 0.2e-9 for index in range(toggles)]
    bits = [np.zeros_like(time) for _ in range(9)]
    value = np.zeros_like(time, dtype=int)
    for edge in edges:
        value = value + (time >= edge)
    for bit in range(9):
        bits[bit] = VDD * ((value >> bit) & 1)
    result = {"time": time, "v(n4)": tap, "v(n5)": following}
    result.update({f"v(q{bit})": bits[bit] for bit in range(9)})
    return result, starts, widths or [100e-12 * (index + 1) for index in range(count)]


@pytest.mark.parametrize("phase", ["high", "low"])
def test_judge_known_answer(phase):
    found, starts, widths = table(phase, [(0.3, 0.0, 0), (0.65, 0.2, 0), (0.9, 0.8, 1), (1.1, 1.0, 1)])
    pulses = pulsesweep.judge(found, phase, VDD, widths, starts)
    assert [round(pulse.depth, 3) for pulse in pulses] == [-0.3, 0.05, 0.3, 0.5]
    assert [pulse.crossed for pulse in pulses] == [False, True, True, True]
    assert [pulse.reached for pulse in pulses] == [False, False, False, True]
    assert [pulse.answered for pulse in pulses] == [False, False, True, True]
    assert [pulse.step for pulse in pulses] == [0, 0, 1, 1]
    assert pulsesweep.errors(pulses, [2], [2]) == {"missed": 0, "false_counts": 0, "wrong_steps": 0, "wrong_total": 0}


@pytest.mark.parametrize("phase", ["high", "low"])
def test_a_deep_answered_pulse_that_is_not_counted_is_a_miss(phase):
    found, starts, widths = table(phase, [(1.1, 1.0, 1), (1.1, 1.0, 0), (0.9, 1.0, 0)])
    pulses = pulsesweep.judge(found, phase, VDD, widths, starts)
    assert [pulse.missed for pulse in pulses] == [False, True, False]
    assert pulsesweep.errors(pulses, [1], [1])["missed"] == 1


@pytest.mark.parametrize("phase", ["high", "low"])
def test_a_count_without_a_crossing_is_false_and_a_double_toggle_is_wrong(phase):
    found, starts, widths = table(phase, [(0.5, 0.0, 1), (1.1, 1.0, 2), (1.1, 1.0, 1)])
    pulses = pulsesweep.judge(found, phase, VDD, widths, starts)
    assert [pulse.false_count for pulse in pulses] == [True, False, False]
    assert [pulse.wrong_step for pulse in pulses] == [False, True, False]
    assert pulsesweep.errors(pulses, [4, 3], [4, 4]) == {"missed": 0, "false_counts": 1, "wrong_steps": 1, "wrong_total": 1}


def test_a_late_toggle_belongs_to_the_pulse_that_caused_it():
    found, starts, widths = table("low", [(1.1, 1.0, 0), (1.1, 1.0, 1)])
    # bit 0 of the first pulse resolves only just before the second pulse arrives
    late = starts[0] + PERIOD + 0.3e-9
    bit0 = np.where(found["time"] >= late, VDD, 0.0)
    after = starts[1] + 0.5e-9 + 0.3e-9
    found["v(q0)"] = np.where(found["time"] >= after, 0.0, bit0)
    found["v(q1)"] = np.where(found["time"] >= after, VDD, 0.0)
    pulses = pulsesweep.judge(found, "low", VDD, widths, starts)
    assert [pulse.step for pulse in pulses] == [1, 1]


def test_phases_swapped_fail():
    found, starts, widths = table("high", [(1.1, 1.0, 1)])
    with pytest.raises(MeasureError):
        pulsesweep.judge(found, "low", VDD, widths, starts)
    with pytest.raises(MeasureError):
        pulsesweep.judge(found, "middle", VDD, widths, starts)


def test_a_missing_node_or_a_short_waveform_fails():
    found, starts, widths = table("high", [(1.1, 1.0, 1), (1.1, 1.0, 1)])
    del found["v(n5)"]
    with pytest.raises(Exception):
        pulsesweep.judge(found, "high", VDD, widths, starts)
    found, starts, widths = table("high", [(1.1, 1.0, 1), (1.1, 1.0, 1)])
    cut = found["time"] < starts[1] - 0.1e-9
    short = {name: values[cut] for name, values in found.items()}
    with pytest.raises(MeasureError):
        pulsesweep.judge(short, "high", VDD, widths, starts)
    with pytest.raises(MeasureError):
        pulsesweep.judge(found, "high", VDD, widths[:1], starts)


def test_a_node_not_at_rest_fails():
    found, starts, widths = table("high", [(1.1, 1.0, 1), (1.1, 1.0, 1)])
    found["v(n4)"] = found["v(n4)"] + 0.5 * VDD * (np.abs(found["time"] - starts[1]) < 50e-12)
    with pytest.raises(MeasureError):
        pulsesweep.judge(found, "high", VDD, widths, starts)


def test_a_toggle_before_any_pulse_fails():
    found, starts, widths = table("high", [(1.1, 1.0, 1)])
    found["v(q0)"] = np.where(found["time"] > 0.5e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        pulsesweep.judge(found, "high", VDD, widths, starts)


def pulse(width, answered, step, reached=True):
    return Pulse(width * 1e-12, 0.3 if answered else 0.1, reached, True, answered, step)


def test_fine_span_in_both_orders():
    pulses = [pulse(100, False, 0), pulse(110, False, 0), pulse(120, True, 0), pulse(130, True, 1), pulse(140, True, 1)]
    for order in (pulses, pulses[::-1]):
        low, high = pulsesweep.fine_span(order)
        assert (low * 1e12, high * 1e12) == pytest.approx((110, 130))


def test_fine_span_covers_a_late_miss():
    pulses = [pulse(100, False, 0), pulse(110, True, 1), pulse(120, True, 0), pulse(130, True, 1), pulse(140, True, 1)]
    low, high = pulsesweep.fine_span(pulses)
    assert (low * 1e12, high * 1e12) == pytest.approx((100, 130))


def test_fine_span_fails_where_the_train_does_not_bracket_the_thresholds():
    with pytest.raises(MeasureError):
        pulsesweep.fine_span([pulse(100, True, 1), pulse(110, True, 1)])
    with pytest.raises(MeasureError):
        pulsesweep.fine_span([pulse(100, False, 0), pulse(110, False, 0)])


def test_grid_steps_strictly_inside_twice_each():
    widths = pulsesweep.grid(100e-12, 104e-12, 1e-12)
    assert [round(width * 1e12, 6) for width in widths] == [101, 101, 102, 102, 103, 103]
    assert pulsesweep.grid(100e-12, 100.5e-12, 1e-12) == []


def test_threshold_between_the_pulses_either_side():
    pulses = [Pulse(1, 0.20, True, True, False, 0), Pulse(2, 0.26, True, True, True, 1), Pulse(3, 0.22, True, True, False, 0)]
    assert pulsesweep.threshold(pulses, lambda item: item.answered) == pytest.approx(0.24)
    assert np.isnan(pulsesweep.threshold(pulses[:1], lambda item: item.answered))


def test_train_starts_and_levels():
    points, starts = pulsesweep.train([100e-12, 200e-12], "low", VDD, 2e-9)
    assert starts == pytest.approx([pulsesweep.FIRST, pulsesweep.FIRST + 2e-9])
    assert points[0] == (0.0, VDD)
    assert min(volts for _, volts in points) == 0.0
    assert points[3][0] - points[2][0] == pytest.approx(100e-12)
