import numpy as np
import pytest

from auroraring import sample
from auroraring.waveform import RING

DELAY = 50e-12


def uniform():
    return np.full((4, RING), DELAY), np.full((4, RING), DELAY)


def test_stage_choices_two_bits_a_stage():
    config = 0b11_10_01_00
    assert sample.stage_choices(config)[:5] == [0, 1, 2, 3, 0]
    assert len(sample.stage_choices(0xFFFFFFFF)) == 16


def test_prediction_of_a_matched_ring_never_collapses():
    fall, rise = uniform()
    delta, cycles = sample.predict(fall, rise, [0] * 16, 2 * DELAY)
    assert delta == 0
    assert cycles == np.inf


def test_prediction_known_delta_and_cycles():
    fall, rise = uniform()
    # element 2 falls 2 ps slower for edge A, so edge A loses 2 ps a revolution
    fall[:, 2] += 2e-12
    delta, cycles = sample.predict(fall, rise, [0] * 16, 2 * DELAY)
    assert delta == pytest.approx(2e-12)
    # edge B reaches the tap 448 ps after edge A, the low phase shrinks to the 100 ps gap
    assert cycles == pytest.approx((448e-12 - 100e-12) / 2e-12)


def test_prediction_sign_follows_the_slower_edge():
    fall, rise = uniform()
    fall[:, 3] += 2e-12
    delta_fall, _ = sample.predict(fall, rise, [0] * 16, 2 * DELAY)
    fall, rise = uniform()
    rise[:, 3] += 2e-12
    delta_rise, _ = sample.predict(fall, rise, [0] * 16, 2 * DELAY)
    assert delta_fall == pytest.approx(-delta_rise)
    assert delta_fall != 0


def test_configuration_picks_its_inverter_delays():
    fall, rise = uniform()
    fall[2, 1] = 80e-12
    chosen_fall, _ = sample.config_delays(fall, rise, [2] + [0] * 15)
    assert chosen_fall[1] == pytest.approx(80e-12)
    other_fall, _ = sample.config_delays(fall, rise, [1] + [0] * 15)
    assert other_fall[1] == pytest.approx(DELAY)


def test_register_stimulus_writes_configuration_then_control():
    lines = sample.register_stimulus(0x80000001).splitlines()
    assert len(lines) == 4
    cfg_write = lines[1].split()[1:]
    assert cfg_write[:3] == ["1s", "1s", "0s"]
    assert cfg_write[3] == "1s" and cfg_write[-1] == "1s" and cfg_write[4] == "0s"
    control = lines[2].split()[1:]
    assert control[:5] == ["1s", "0s", "0s", "1s", "1s"]
    assert float(lines[1].split()[0]) < float(lines[2].split()[0])


def test_read_table_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises((sample.BenchError, ValueError)):
        sample.read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(sample.BenchError):
        sample.read_table(tmp_path / "none.txt")


class Seed:
    seed = 3


def test_choice_has_opposite_signs_of_delta():
    generator = np.random.default_rng(7)
    fall = DELAY + generator.normal(0, 1.5e-12, (4, RING))
    rise = DELAY + generator.normal(0, 1.5e-12, (4, RING))
    short, long, gap = sample.choose(Seed, fall, rise)
    assert short[2] * long[2] < 0
    assert sample.WINDOW[0] <= short[0] < long[0] <= sample.WINDOW[1]
    assert gap == pytest.approx(2 * DELAY, rel=0.1)


def test_choice_fails_without_two_signs():
    fall, rise = uniform()
    with pytest.raises(sample.BenchError):
        sample.choose(Seed, fall, rise)
