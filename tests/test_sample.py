import numpy as np
import pytest

from auroraring import sample
from auroraring.waveform import RING, MeasureError

DELAY = 50e-12
VDD = 1.2
STEP = 10e-12


def uniform():
    return np.full((4, RING), DELAY), np.full((4, RING), DELAY)


class Seed:
    seed = 3


# prediction and choice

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


def test_aim_picks_both_signs_near_the_target():
    generator = np.random.default_rng(7)
    fall = DELAY + generator.normal(0, 1.5e-12, (4, RING))
    rise = DELAY + generator.normal(0, 1.5e-12, (4, RING))
    found = sample.candidates(Seed, fall, rise, 2 * DELAY)
    plus, minus = sample.aim(found, +1, 40), sample.aim(found, -1, 40)
    assert plus[2] > 0 > minus[2]
    assert abs(plus[0] - 40) < 3 and abs(minus[0] - 40) < 3
    assert sample.aim(found, +1, 40, exclude={plus[1]})[1] != plus[1]


def test_aim_fails_without_a_candidate_of_that_sign():
    fall, rise = uniform()
    fall[:, 2] += 2e-12
    found = sample.candidates(Seed, fall, rise, 2 * DELAY)
    with pytest.raises(sample.BenchError):
        sample.aim(found, -1, 40)


def test_element_sigma_pools_within_stages():
    fall, rise = uniform()
    # a place-dependent offset alike for all four inverters adds nothing
    fall[:, 4] += 10e-12
    assert sample.element_sigma(fall, rise) == pytest.approx(0, abs=1e-18)
    generator = np.random.default_rng(3)
    fall = fall + generator.normal(0, 3e-12, fall.shape)
    assert sample.element_sigma(fall, rise) == pytest.approx(3e-12, rel=0.25)
    assert sample.element_sigma(fall, rise) == pytest.approx(sample.element_sigma(rise, fall), rel=1e-9)


# register writes and decks

def test_register_stimulus_writes_configuration_then_control():
    lines = sample.register_stimulus(sample.single_race_writes(0x80000001)).splitlines()
    cfg_write = lines[1].split()[1:]
    assert cfg_write[:3] == ["1s", "1s", "0s"]
    assert cfg_write[3] == "1s" and cfg_write[-1] == "1s" and cfg_write[4] == "0s"
    control = lines[2].split()[1:]
    assert control[:5] == ["1s", "0s", "0s", "1s", "1s"]
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times) and times[0] == 0
    assert lines[-1].split()[1] == "0s"


def test_register_writes_land_before_their_edges():
    lines = sample.register_stimulus([(0, 1, 5), (3, 0, 3)]).splitlines()
    set_times = [float(line.split()[0]) for line in lines if line.split()[1] == "1s"]
    assert set_times[0] < sample.clock_edge(0) and set_times[1] < sample.clock_edge(3)
    assert set_times[1] > sample.clock_edge(2)


def test_register_writes_in_the_wrong_order_fail():
    with pytest.raises(sample.BenchError):
        sample.register_stimulus([(3, 0, 3), (1, 1, 5)])


def test_race_writes_rewrite_the_configuration_while_disabled():
    writes, last = sample.race_writes([0x0, 0x55555555], race_edges=4)
    control = [data for _, address, data in writes if address == sample.ADDRESS_CONTROL]
    assert control == [sample.ENABLE | sample.MANUAL, sample.MANUAL] * 2
    configs = [(edge, data) for edge, address, data in writes if address == sample.ADDRESS_CFG_IN]
    disable_edge = [edge for edge, address, data in writes if address == sample.ADDRESS_CONTROL and data == sample.MANUAL][0]
    assert configs[1] == (disable_edge + 1, 0x55555555)
    assert last == writes[-1][0] + 1


class Place:
    corner = "tt"
    header = "/runs/header.spice"
    netlist = "/runs/netlist.spice"
    kit_cells = "/kit/cells.spice"
    folder = sample.Path("/runs")
    vdd = 1.2


def test_decks_of_a_sample_differ_in_the_stop_time_alone():
    first, second = sample.whole_deck(Place, 50e-9), sample.whole_deck(Place, 300e-9)
    assert first != second
    sample.same_draws(first, second, "second")
    assert "set xtrtol=7" in first


def test_a_deck_with_another_instance_fails_the_same_draws_check():
    first = sample.whole_deck(Place, 50e-9)
    other = first.replace("xdut clk", "xextra vdd 0 cparasitic c=1f\nxdut clk")
    with pytest.raises(sample.BenchError):
        sample.same_draws(first, other, "other")


def test_read_table_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(sample.BenchError):
        sample.read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(sample.BenchError):
        sample.read_table(tmp_path / "none.txt")


# the published count against the ring cycles

def count_bus(value, time, at, width=2e-9):
    """COUNT[0] to COUNT[8] waveforms holding value from time at on, and a RANDOM_VALID pulse there."""
    bits = [np.where(time >= at, VDD * (value >> bit & 1), 0.0) for bit in range(9)]
    valid = np.where((time >= at + 0.2e-9) & (time < at + width), VDD, 0.0)
    return bits, valid


def tap_rises(time, count, first=1e-9, period=0.5e-9):
    return np.where(((time - first) % period < period / 2) & (time >= first) & (time < first + count * period), VDD, 0.0)


def test_published_count_known_answer():
    time = np.arange(0, 40e-9, STEP)
    bits, valid = count_bus(37, time, 25e-9)
    count, when = sample.published_count(time, bits, valid, VDD, 20e-9)
    assert count == 37
    assert when == pytest.approx(25.2e-9, abs=STEP)
    cycles = sample.waveform.cycles(time, tap_rises(time, 37), VDD - tap_rises(time, 37, first=1.1e-9), VDD, 0.5e-9, 20e-9)
    assert cycles == 37
    assert sample.count_error([{"count": count, "cycles": cycles}]) == 0


def test_reversed_bit_order_is_caught():
    time = np.arange(0, 40e-9, STEP)
    bits, valid = count_bus(37, time, 25e-9)
    count, _ = sample.published_count(time, bits[::-1], valid, VDD, 20e-9)
    assert count != 37
    assert sample.count_error([{"count": count, "cycles": 37}]) > 0


def test_factor_of_two_is_caught():
    time = np.arange(0, 40e-9, STEP)
    bits, valid = count_bus(74, time, 25e-9)
    count, _ = sample.published_count(time, bits, valid, VDD, 20e-9)
    assert sample.count_error([{"count": count, "cycles": 37}]) == 37
    bits, valid = count_bus(37, time, 25e-9)
    count, _ = sample.published_count(time, bits, valid, VDD, 20e-9)
    assert sample.count_error([{"count": count, "cycles": 74}]) == 37


def test_missing_random_valid_fails():
    time = np.arange(0, 40e-9, STEP)
    bits, _ = count_bus(37, time, 25e-9)
    assert sample.published_count(time, bits, np.zeros_like(time), VDD, 20e-9) is None
    with pytest.raises(MeasureError):
        sample.count_error([{"name": "first", "count": None, "cycles": 37}])
    with pytest.raises(MeasureError):
        sample.count_error([])


def test_a_pulse_before_the_race_ended_is_not_read():
    time = np.arange(0, 40e-9, STEP)
    bits, valid = count_bus(12, time, 5e-9)
    assert sample.published_count(time, bits, valid, VDD, 20e-9) is None


def test_a_short_count_bus_fails():
    time = np.arange(0, 40e-9, STEP)
    bits, valid = count_bus(37, time, 25e-9)
    with pytest.raises(MeasureError):
        sample.published_count(time, bits[:8], valid, VDD, 20e-9)


def test_worst_of_two_races_in_both_orders():
    exact = {"name": "first", "count": 41, "cycles": 41}
    off = {"name": "second", "count": 38, "cycles": 40}
    assert sample.count_error([exact, off]) == 2
    assert sample.count_error([off, exact]) == 2
    over = {"name": "second", "count": 43, "cycles": 40}
    assert sample.count_error([over, exact]) == sample.count_error([exact, over]) == 3


# delta from a check race

def tap_wave(high_phases, low_phases, start):
    edges, now = [], start
    for high, low in zip(high_phases, low_phases):
        edges += [now, now + high]
        now += high + low
    time = np.arange(0, now + 1e-9, 1e-12)
    volts = np.zeros_like(time)
    level = False
    for edge in edges:
        level = not level
        volts = np.where(time >= edge, VDD if level else 0.0, volts)
    return time, volts


@pytest.mark.parametrize("sign", [+1, -1])
def test_check_measures_delta_and_its_sign(sign):
    delta = 20e-12
    # the first phases carry a launch step that the check leaves out
    high = [1000e-12 + sign * (delta * k + 60e-12 * (k > 0)) for k in range(6)]
    low = [1000e-12 - sign * (delta * k + 60e-12 * (k > 0)) for k in range(6)]
    time, tap = tap_wave(high, low, 1e-9)
    measured, cycles = sample.measure_check(time, tap, VDD, 0.5e-9, time[-1], 200e-12)
    assert measured == pytest.approx(sign * delta, rel=0.02)
    # the fifth shrinking phase, 860 ps, has 660 ps to go at 20 ps a cycle
    assert cycles == pytest.approx(5 + 660e-12 / delta, rel=0.02)


def test_check_needs_five_periods():
    time, tap = tap_wave([1000e-12] * 5, [1000e-12] * 5, 1e-9)
    with pytest.raises(MeasureError):
        sample.measure_check(time, tap, VDD, 0.5e-9, time[-1], 200e-12)


def test_re_aim_changes_the_stage_that_halves_the_race():
    fall, rise = uniform()
    # inverter 1 of stage 3 (element 3) rises 10 ps late, which adds 10 ps to Delta
    rise[1, 3] += 10e-12
    picks = sample.re_aim(fall, rise, 0, 10e-12, 80, 2 * DELAY)
    assert len(picks) == 2 and picks[0][1] != picks[1][1]
    expected, config, delta = picks[0]
    assert sample.stage_choices(config) == [0, 0, 1] + [0] * 13
    assert delta == pytest.approx(20e-12)
    assert expected == pytest.approx(40)


def test_re_aim_keeps_the_sign_of_delta():
    fall, rise = uniform()
    # every change away from inverter 0 takes 30 ps off Delta, so each would flip its sign
    for element in sample.STAGE_ELEMENTS:
        (fall if element % 2 else rise)[1:, element] += 30e-12
    with pytest.raises(sample.BenchError):
        sample.re_aim(fall, rise, 0, 10e-12, 80, 2 * DELAY)


def test_captures_inside_a_ripple_are_counted():
    tap = np.array([1e-9, 4e-9, 7e-9])
    # bit 0 alone after the first rise, a two-bit ripple from 4.2 ns to 4.6 ns after the second
    counter = np.array([1.2e-9, 4.2e-9, 4.6e-9, 7.2e-9])
    assert sample.captures_in_ripples(tap, counter, np.array([1.25e-9, 4.4e-9])) == 1
    assert sample.captures_in_ripples(tap, counter, np.array([1.25e-9, 4.7e-9])) == 0


def test_best_checked_takes_the_measured_sign_and_the_nearest_race():
    checked = [{"config": 1, "delta": 9e-12, "cycles": 58.0}, {"config": 2, "delta": 12e-12, "cycles": 40.0},
               {"config": 3, "delta": -8e-12, "cycles": 140.0}, {"config": 4, "delta": -15e-12, "cycles": np.inf}]
    assert sample.best_checked(checked, +1)["config"] == 2
    assert sample.best_checked(checked[::-1], +1)["config"] == 2
    assert sample.best_checked(checked, -1)["config"] == 3
    with pytest.raises(sample.BenchError):
        sample.best_checked(checked[:2], -1)


def test_best_checked_prefers_a_longer_race_outside_the_window():
    checked = [{"config": 1, "delta": -9e-12, "cycles": 32.5}, {"config": 2, "delta": -9e-12, "cycles": 67.5},
               {"config": 3, "delta": -9e-12, "cycles": 199.7}]
    assert sample.best_checked(checked, -1)["config"] == 2
    assert sample.best_checked(checked[::-1], -1)["config"] == 2
    short = [{"config": 1, "delta": 9e-12, "cycles": 20.0}, {"config": 2, "delta": 9e-12, "cycles": 28.0}]
    assert sample.best_checked(short, +1)["config"] == 2


def test_first_picks_two_of_each_sign():
    generator = np.random.default_rng(7)
    fall = DELAY + generator.normal(0, 1.5e-12, (4, RING))
    rise = DELAY + generator.normal(0, 1.5e-12, (4, RING))
    picks = sample.first_picks(Seed, fall, rise, 2 * DELAY)
    assert [np.sign(delta) for _, _, delta in picks] == [1, 1, -1, -1]
    assert len({config for _, config, _ in picks}) == 4
