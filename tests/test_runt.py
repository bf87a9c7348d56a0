import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
spec = importlib.util.spec_from_file_location("runt", Path(__file__).parent.parent / "benches/runt.py")
runt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runt)

VDD = 1.2
STEP = 1e-12
AT = runt.FIRST + 0.3e-9


def triangle(time, at, height, width=100e-12):
    return height * np.clip(1 - np.abs(time - at) / (width / 2), 0, None)


def table(phase, tap_height, next_height, count=0, stop=4e-9):
    """A bench table: the tap node and n5 at rest with one runt each, and the count bits at the end."""
    time = np.arange(0, stop, STEP)
    sign = 1 if phase == "high" else -1
    tap_rest, next_rest = (0.0, VDD) if phase == "high" else (VDD, 0.0)
    result = {"time": time,
              "v(n4)": tap_rest + sign * triangle(time, AT, tap_height),
              "v(n5)": next_rest - sign * triangle(time, AT + 120e-12, next_height)}
    for bit in range(9):
        result[f"v(q{bit})"] = np.where(time > AT + 0.5e-9, VDD * (count >> bit & 1), 0.0)
    return result


@pytest.mark.parametrize("phase", ["high", "low"])
def test_judge_known_answer(phase):
    depth, answered, counted = runt.judge(table(phase, 0.85, 0.8, count=1), "tt", phase)
    assert depth == pytest.approx(0.25, abs=2e-3)
    assert answered and counted
    depth, answered, counted = runt.judge(table(phase, 0.75, 0.4), "tt", phase)
    assert depth == pytest.approx(0.15, abs=2e-3)
    assert not answered and not counted


def test_judge_runt_short_of_half_has_negative_depth():
    depth, answered, counted = runt.judge(table("low", 0.4, 0.1), "tt", "low")
    assert depth == pytest.approx(-0.2, abs=2e-3)
    assert not answered and not counted


def test_judge_refuses_the_wrong_phase():
    with pytest.raises(runt.BenchError):
        runt.judge(table("high", 0.85, 0.8, count=1), "tt", "low")
    with pytest.raises(runt.BenchError):
        runt.judge(table("low", 0.85, 0.8, count=1), "tt", "high")


def test_judge_refuses_garbled_tables():
    with pytest.raises(runt.BenchError):
        runt.judge(table("high", 0.85, 0.8, count=2), "tt", "high")
    broken = table("high", 0.85, 0.8, count=1)
    del broken["v(n5)"]
    with pytest.raises(runt.BenchError):
        runt.judge(broken, "tt", "high")
    with pytest.raises(runt.BenchError):
        runt.judge(table("high", 0.85, 0.8, count=1, stop=AT + 0.1e-9), "tt", "high")
    stuck = table("high", 0.85, 0.8, count=1)
    stuck["v(n4)"] = np.where(stuck["time"] > AT, VDD, stuck["v(n4)"])
    with pytest.raises(runt.BenchError):
        runt.judge(stuck, "tt", "high")


def responder(answer_at, count_at, scale=1.0):
    """A stand-in for one simulation: the runt depth grows with the pulse width, and each side switches past
    its own depth."""
    def run(width):
        depth = scale * (width / 100e-12 - 1) * 0.6
        return depth, depth > answer_at, depth > count_at
    return run


@pytest.mark.parametrize("answer_at, count_at", [(0.22, 0.25), (0.30, 0.21)])
def test_thresholds_known_answer_in_both_orders(answer_at, count_at):
    stage5, counter = runt.thresholds(responder(answer_at, count_at), 115e-12, "test")
    assert np.mean(stage5) == pytest.approx(answer_at, abs=runt.RESOLUTION)
    assert np.mean(counter) == pytest.approx(count_at, abs=runt.RESOLUTION)
    assert stage5[1] - stage5[0] <= runt.RESOLUTION and counter[1] - counter[0] <= runt.RESOLUTION


def test_thresholds_fail_when_nothing_counts():
    run = responder(0.22, 0.25)
    with pytest.raises(runt.BenchError):
        runt.thresholds(lambda width: run(width)[:2] + (False,), 115e-12, "test")


def test_thresholds_fail_when_the_response_is_not_monotonic():
    def run(width):
        depth = (width / 100e-12 - 1) * 0.6
        return depth, depth > 0.22, depth > 0.25 or 0.1 < depth < 0.15
    with pytest.raises(runt.BenchError):
        runt.thresholds(run, 115e-12, "test")
