import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("synchronizer", Path(__file__).parent.parent / "benches/synchronizer.py")
synchronizer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synchronizer)

VDD = 1.2


def ramp_table(events, stop=20e-9, step=5e-12):
    """A waveform table with v(ring_node) and v(q0..q8) switching at the given (name, time, rising) events."""
    time = np.arange(0, stop, step)
    table = {"time": time}
    for name in ["v(ring_node)"] + [f"v(q{bit})" for bit in range(9)]:
        level = np.zeros_like(time)
        for event_name, at, rising in sorted(events, key=lambda event: event[1]):
            if event_name == name:
                level = np.where(time >= at, VDD if rising else 0.0, level)
        table[name] = level
    return table


def test_ripple_delays_known_answer():
    # tap rises at 1 ns and 3 ns: q0 up 300 ps later, then down 320 ps later, q1 up 250 ps after q0 falls
    events = [("v(ring_node)", 1e-9, True), ("v(ring_node)", 2e-9, False), ("v(ring_node)", 3e-9, True),
              ("v(q0)", 1.3e-9, True), ("v(q0)", 3.32e-9, False), ("v(q1)", 3.57e-9, True)]
    delays = synchronizer.ripple_delays(ramp_table(events), VDD)
    assert delays[0, "rise"] == pytest.approx([300e-12], abs=6e-12)
    assert delays[0, "fall"] == pytest.approx([320e-12], abs=6e-12)
    assert delays[1, "rise"] == pytest.approx([250e-12], abs=6e-12)
    assert len(delays[1, "fall"]) == 0


def test_ripple_delay_before_its_clock_fails():
    events = [("v(ring_node)", 2e-9, True), ("v(q0)", 1e-9, True)]
    with pytest.raises(synchronizer.BenchError):
        synchronizer.ripple_delays(ramp_table(events), VDD)


def test_final_count_checked():
    events = [("v(q0)", 1e-9, True), ("v(q2)", 1e-9, True)]
    synchronizer.check_count(ramp_table(events), VDD, 5)
    with pytest.raises(synchronizer.BenchError):
        synchronizer.check_count(ramp_table(events), VDD, 6)


@pytest.mark.parametrize("tau", [40e-12, 80e-12, 250e-12])
@pytest.mark.parametrize("floor", [0.0, 3e-15])
def test_fit_recovers_tau(tau, floor):
    offsets = 10.0 ** np.arange(-11, -18.5, -0.5)
    clock_to_q = -4e-9 - tau * np.log(offsets + floor)
    fitted, intercept, found_floor = synchronizer.fit_tau(offsets, clock_to_q)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert intercept == pytest.approx(-4e-9, abs=50e-12)


def test_fit_fails_on_a_falling_curve():
    offsets = 10.0 ** np.arange(-11, -15, -0.5)
    with pytest.raises(synchronizer.BenchError):
        synchronizer.fit_tau(offsets, 1e-9 + 50e-12 * np.log(offsets))


@pytest.mark.parametrize("offsets, clock_to_q", [
    ([1e-12, 1e-13, 1e-14], [1e-9, 1.1e-9, 1.2e-9]),
    ([1e-12, 1e-13, -1e-14, 1e-15], [1e-9, 1.1e-9, 1.2e-9, 1.3e-9]),
    ([1e-12, 1e-13, float("nan"), 1e-15], [1e-9, 1.1e-9, 1.2e-9, 1.3e-9]),
    ([1e-12, 1e-13, 1e-14, 1e-15], [1e-9, 1.1e-9, 1.2e-9]),
])
def test_fit_refuses_bad_input(offsets, clock_to_q):
    with pytest.raises(synchronizer.BenchError):
        synchronizer.fit_tau(offsets, clock_to_q)


def test_failure_rate_known_answer():
    tau, intercept, clock_to_q = 50e-12, -1e-9, 300e-12
    rate, aperture = synchronizer.failure_rate(tau, intercept, clock_to_q, 2e-9, 200e6, 250e6)
    assert aperture == pytest.approx(2 * math.exp(-26))
    assert rate == pytest.approx(200e6 * 250e6 * 2 * math.exp(-26) * math.exp(-40))
    slower, _ = synchronizer.failure_rate(2 * tau, intercept, clock_to_q, 2e-9, 200e6, 250e6)
    assert slower > 1e6 * rate


@pytest.mark.parametrize("log", [
    "",
    "clock_edge = 3e-9\ndata_edge = 2.9e-9\n",
    "clock_edge = 3e-9\ndata_edge = 2.9e-9\noutput_edge = x\n",
    "clock_edge = -1\ndata_edge = 2.9e-9\noutput_edge = 3.3e-9\n",
    "clock_edge = 3e-9\nclock_edge = 3e-9\ndata_edge = 2.9e-9\noutput_edge = 3.3e-9\n",
])
def test_garbled_capture_log_fails(log):
    with pytest.raises((synchronizer.BenchError, ValueError)):
        synchronizer.read_edges(log)


def test_capture_log_read():
    edges = synchronizer.read_edges("clock_edge = 3.1E-09\ndata_edge = 2.9e-9\noutput_edge = -1\n")
    assert edges == {"clock_edge": 3.1e-9, "data_edge": 2.9e-9, "output_edge": -1.0}
