import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from auroraring import sample
from auroraring.waveform import RING, MeasureError

ROOT = Path(__file__).resolve().parent.parent
DELAY = 50e-12
VDD = 1.2
STEP = 10e-12


def uniform():
    zero = np.zeros((RING, 4))
    return sample.ElementDelays(zero + DELAY, zero.copy(), zero + DELAY, zero.copy())


def synthetic(seed):
    """d and p of both edges in the fit's gauge: p averages zero, a NAND's d is one value and the element
    after a NAND has no p."""
    generator = np.random.default_rng(seed)
    tables = []
    for _ in range(2):
        d = 100e-12 + generator.normal(0, 3e-12, (RING, 4))
        p = generator.normal(0, 2e-12, (RING, 4))
        for element in sample.NANDS:
            d[element] = d[element, 0]
            p[element + 1] = 0
        p -= p.mean(axis=1, keepdims=True)
        tables += [d, p]
    return sample.ElementDelays(*tables)


def races(model, configs):
    return model.delays(sample.choices_of(configs))


class Seed:
    seed = 3


# own and previous inverter

def test_stage_choices_two_bits_a_stage():
    config = 0b11_10_01_00
    assert sample.stage_choices(config)[:5] == [0, 1, 2, 3, 0]
    assert len(sample.stage_choices(0xFFFFFFFF)) == 16
    configs = [config, 0xFFFFFFFF, 0x80000001]
    assert sample.choices_of(configs).tolist() == [sample.stage_choices(value) for value in configs]
    assert sample.config_of(sample.stage_choices(0x664C8904)) == 0x664C8904


def test_own_and_previous_inverter_of_each_element():
    choices = [stage % 4 for stage in range(1, 17)]
    choices[3], choices[4] = 1, 2
    own, previous = sample.element_inverters(choices)
    # stage 5 is element 5, after stage 4
    assert (own[5], previous[5]) == (2, 1)
    assert (own[4], previous[4]) == (1, choices[2])
    # NAND A follows stage 16 and NAND B stage 8, and stages 1 and 9 follow a NAND
    assert (own[0], previous[0]) == (0, choices[15])
    assert (own[9], previous[9]) == (0, choices[7])
    assert (own[1], previous[1]) == (choices[0], 0)
    assert (own[10], previous[10]) == (choices[8], 0)
    assert (own[11], previous[11]) == (choices[9], choices[8])
    with pytest.raises(sample.BenchError):
        sample.element_inverters(choices[:15])


def test_characterisation_races_join_own_and_previous_in_one_cycle():
    configs = sample.characterisation_configs()
    assert len(configs) == 8 and len(set(configs)) == 8
    assert sample.stage_choices(configs[2]) == [2] * 16
    assert sample.stage_choices(configs[5])[:5] == [2, 3, 0, 1, 2]
    own, previous = sample.element_inverters(sample.choices_of(configs))
    for element in [2, 3, 8, 11, 17]:
        pairs = set(zip(own[:, element], previous[:, element]))
        assert pairs == {(j, j) for j in range(4)} | {((j + 1) % 4, j) for j in range(4)}


# fit of d and p

def test_fit_recovers_synthetic_delays_exactly():
    truth = synthetic(1)
    configs = sample.characterisation_configs()
    model = sample.fit_element_delays(configs, *races(truth, configs))
    for found, expected in ((model.d_fall, truth.d_fall), (model.p_fall, truth.p_fall),
                            (model.d_rise, truth.d_rise), (model.p_rise, truth.p_rise)):
        assert np.max(np.abs(found - expected)) < 1e-20
    assert model.residual < 1e-20


def test_fit_predicts_every_configuration_whatever_the_split():
    truth = synthetic(2)
    # move delay from p to d of every element; only the sums are measured
    truth.d_fall += 7e-12
    truth.p_fall -= 7e-12
    configs = sample.characterisation_configs()
    model = sample.fit_element_delays(configs, *races(truth, configs))
    others = np.random.default_rng(5).integers(0, 2**32, 50, dtype=np.uint64)
    for found, expected in zip(races(model, others), races(truth, others)):
        assert np.max(np.abs(found - expected)) < 1e-20
    assert np.max(np.abs(model.p_fall.mean(axis=1))) < 1e-20


def test_fit_averages_races_that_disagree():
    truth = synthetic(3)
    configs = sample.characterisation_configs()
    fall, rise = races(truth, configs)
    fall[4, 6] += 0.8e-12
    model = sample.fit_element_delays(configs, fall, rise)
    # one error in an eight-race cycle leaves an eighth of it in each residual
    assert model.residual == pytest.approx(0.1e-12 * np.sqrt(8 / (2 * 8 * RING)), rel=1e-6)


def test_fit_fails_on_races_that_leave_a_sum_open():
    truth = synthetic(4)
    configs = sample.characterisation_configs()
    fall, rise = races(truth, configs)
    # seven races still join the cycle as a chain, six leave it in two pieces
    seven = sample.fit_element_delays(configs[:7], fall[:7], rise[:7])
    assert np.max(np.abs(seven.d_fall - truth.d_fall)) < 1e-20
    with pytest.raises(MeasureError):
        sample.fit_element_delays(configs[:6], fall[:6], rise[:6])
    with pytest.raises(MeasureError):
        sample.fit_element_delays(configs[:4], fall[:4], rise[:4])
    repeated = configs[:6] + configs[:2]
    with pytest.raises(MeasureError):
        sample.fit_element_delays(repeated, *races(truth, repeated))


def test_fit_refuses_garbled_delays():
    truth = synthetic(5)
    configs = sample.characterisation_configs()
    fall, rise = races(truth, configs)
    with pytest.raises(MeasureError):
        sample.fit_element_delays(configs, fall[:, :17], rise[:, :17])
    with pytest.raises(MeasureError):
        sample.fit_element_delays(configs, fall, rise[:7])
    broken = fall.copy()
    broken[2, 3] = np.nan
    with pytest.raises(MeasureError):
        sample.fit_element_delays(configs, broken, rise)
    broken[2, 3] = -40e-12
    with pytest.raises(MeasureError):
        sample.fit_element_delays(configs, broken, rise)


RECOVERY = """import sys
import numpy as np
sys.path.insert(0, sys.argv[1])
import test_sample as cases
from auroraring import sample
truth = cases.synthetic(1)
configs = sample.characterisation_configs()
model = sample.fit_element_delays(configs, *cases.races(truth, configs))
assert np.max(np.abs(model.d_fall - truth.d_fall)) < 1e-20
"""


def test_planted_swap_of_own_and_previous_is_caught(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "auroraring", copy / "auroraring")

    def recovery():
        return subprocess.run([sys.executable, "-c", RECOVERY, str(ROOT / "tests")], cwd=copy,
                              capture_output=True, text=True)

    assert recovery().returncode == 0
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases/swapped_own_previous.patch")],
                   cwd=copy, check=True)
    assert recovery().returncode != 0


# element delays from ring waveforms

def ring_run(per_revolution, start=1e-9, step=1e-12, ramp=20e-12):
    """Ring node waveforms for two edges launched at elements 0 and 9, with (fall, rise) delays of every
    element given for each revolution."""
    edges = [[] for _ in range(RING)]
    for first in (0, 9):
        now = start
        for step_index in range(len(per_revolution) * RING):
            element = (first + step_index) % RING
            fall, rise = per_revolution[step_index // RING]
            now += fall[element] if (element % 2 == 0) == (first == 0) else rise[element]
            edges[element].append(now)
    time = np.arange(0, max(max(node) for node in edges) + 0.5e-9, step)
    nodes = []
    for element in range(RING):
        level = (element % 2 == 0) if element < 9 else (element % 2 == 1)
        volts = np.full_like(time, VDD if level else 0.0)
        for edge in sorted(edges[element]):
            level = not level
            shape = np.clip((time - edge) / ramp + 0.5, 0, 1)
            volts = volts + (shape if level else -shape) * VDD
        nodes.append(volts)
    return time, nodes


def test_revolution_delays_average_the_revolutions_after_the_launch():
    generator = np.random.default_rng(8)
    fall = 80e-12 + generator.normal(0, 3e-12, RING)
    rise = 95e-12 + generator.normal(0, 3e-12, RING)
    launch = (fall + 30e-12, rise + 30e-12)
    second = (fall + 1e-12, rise - 2e-12)
    third = (fall - 1e-12, rise + 2e-12)
    time, nodes = ring_run([launch, second, third])
    found_fall, found_rise = sample.revolution_delays(time, nodes, VDD, 1e-9, 3)
    assert np.max(np.abs(found_fall - fall)) < 0.05e-12
    assert np.max(np.abs(found_rise - rise)) < 0.05e-12
    found_fall, _ = sample.revolution_delays(time, nodes, VDD, 1e-9, 2)
    assert np.max(np.abs(found_fall - fall - 1e-12)) < 0.05e-12


def test_revolution_delays_need_the_revolutions():
    fall, rise = np.full(RING, 80e-12), np.full(RING, 95e-12)
    time, nodes = ring_run([(fall, rise)] * 2)
    with pytest.raises(MeasureError):
        sample.revolution_delays(time, nodes, VDD, 1e-9, 3)
    with pytest.raises(MeasureError):
        sample.revolution_delays(time, nodes, VDD, 1e-9, 1)
    with pytest.raises(MeasureError):
        sample.revolution_delays(time, nodes[:17], VDD, 1e-9, 2)


def characterisation_stub(calls, fall, rise):
    """core_race on synthetic waveforms: the race holds the whole revolutions that its time allows."""
    period = float(np.sum(fall + rise) / 2)

    def core_race(setting, name, config, revolutions, revolution):
        calls.append((name, revolution))
        whole = max(1, int(revolutions * revolution / period))
        time, nodes = ring_run([(fall, rise)] * whole)
        table = {"time": time, **{f"v({node})": volts for node, volts in zip(sample.ring_nodes(sample.CORE), nodes)}}
        return table, (1e-9, time[-1])
    return core_race


class Slow:
    vdd = VDD
    revolution_estimate = 1.2e-9


def test_a_ring_slower_than_the_estimate_is_raced_again(monkeypatch):
    fall, rise = np.full(RING, 80e-12), np.full(RING, 95e-12)
    calls = []
    monkeypatch.setattr(sample, "core_race", characterisation_stub(calls, fall, rise))
    found_fall, found_rise = sample.characterise_race(Slow(), "characterise1", 0)
    assert [name for name, _ in calls] == ["characterise1", "characterise1_longer"]
    assert calls[1][1] == pytest.approx(1.05 * 18 * 87.5e-12, rel=0.01)
    assert np.max(np.abs(found_fall - fall)) < 0.05e-12
    assert np.max(np.abs(found_rise - rise)) < 0.05e-12


def test_a_ring_that_fits_its_estimate_is_raced_once(monkeypatch):
    fall, rise = np.full(RING, 60e-12), np.full(RING, 70e-12)
    calls = []
    monkeypatch.setattr(sample, "core_race", characterisation_stub(calls, fall, rise))
    sample.characterise_race(Slow(), "characterise1", 0)
    assert [name for name, _ in calls] == ["characterise1"]


def test_a_race_that_fails_at_its_measured_revolution_fails(monkeypatch):
    fall, rise = np.full(RING, 80e-12), np.full(RING, 95e-12)
    calls = []
    stub = characterisation_stub(calls, fall, rise)

    def too_short(setting, name, config, revolutions, revolution):
        # two whole revolutions, however long the race is laid out
        return stub(setting, name, config, 2.01, 18 * 87.5e-12)
    monkeypatch.setattr(sample, "core_race", too_short)
    with pytest.raises(sample.BenchError):
        sample.characterise_race(Slow(), "characterise1", 0)
    assert len(calls) == 2


# prediction

def test_prediction_of_a_matched_ring_never_collapses():
    delta, cycles = sample.predict(uniform(), [0] * 16, 2 * DELAY)
    assert delta == 0
    assert cycles == np.inf


def test_prediction_known_delta_and_cycles():
    model = uniform()
    # element 2 falls 2 ps slower for edge A, so edge A loses 2 ps a revolution
    model.d_fall[2] += 2e-12
    delta, cycles = sample.predict(model, [0] * 16, 2 * DELAY)
    assert delta == pytest.approx(2e-12)
    # edge B reaches the tap 448 ps after edge A, the low phase shrinks to the 100 ps gap
    assert cycles == pytest.approx((448e-12 - 100e-12) / 2e-12)


def test_prediction_sign_follows_the_slower_edge():
    model = uniform()
    model.d_fall[3] += 2e-12
    delta_fall, _ = sample.predict(model, [0] * 16, 2 * DELAY)
    model = uniform()
    model.d_rise[3] += 2e-12
    delta_rise, _ = sample.predict(model, [0] * 16, 2 * DELAY)
    assert delta_fall == pytest.approx(-delta_rise)
    assert delta_fall != 0


def test_the_previous_stage_moves_the_prediction_and_the_own_stage_its_own_part():
    model = uniform()
    # element 3 falls 5 ps late after stage 2 on inverter 2, and 3 ps late on its own inverter 1
    model.p_fall[3, 2] += 5e-12
    model.d_fall[3, 1] += 3e-12
    base = [0] * 16
    previous = base.copy()
    previous[1] = 2
    own = base.copy()
    own[2] = 1
    assert sample.predict(model, previous, 2 * DELAY)[0] == pytest.approx(-5e-12)
    assert sample.predict(model, own, 2 * DELAY)[0] == pytest.approx(-3e-12)
    swapped = base.copy()
    swapped[2] = 2
    assert sample.predict(model, swapped, 2 * DELAY)[0] == 0


def test_many_configurations_predict_as_one():
    model = synthetic(6)
    configs = [0x664C8904, 0x12345678, 0xFFFFFFFF]
    deltas, cycles = sample.predict_delays(*races(model, configs), 4.5 * 100e-12)
    for config, delta, count in zip(configs, deltas, cycles):
        assert (delta, count) == pytest.approx(sample.predict(model, sample.stage_choices(config), 4.5 * 100e-12))


def test_aim_picks_both_signs_near_the_target():
    model = synthetic(7)
    found = sample.candidates(Seed, model, 450e-12)
    plus, minus = sample.aim(found, +1, 40), sample.aim(found, -1, 40)
    assert plus[2] > 0 > minus[2]
    assert abs(plus[0] - 40) < 3 and abs(minus[0] - 40) < 3
    assert sample.aim(found, +1, 40, exclude={plus[1]})[1] != plus[1]


def test_aim_fails_without_a_candidate_of_that_sign():
    model = uniform()
    model.d_fall[2] += 2e-12
    found = sample.candidates(Seed, model, 2 * DELAY)
    with pytest.raises(sample.BenchError):
        sample.aim(found, -1, 40)


def test_first_picks_two_of_each_sign():
    picks = sample.first_picks(Seed, synthetic(7), 450e-12)
    assert [np.sign(delta) for _, _, delta in picks] == [1, 1, -1, -1]
    assert len({config for _, config, _ in picks}) == 4


def test_element_sigma_pools_within_stages():
    fall, rise = np.full((4, RING), DELAY), np.full((4, RING), DELAY)
    # a place-dependent offset alike for all four inverters adds nothing
    fall[:, 4] += 10e-12
    assert sample.element_sigma(fall, rise) == pytest.approx(0, abs=1e-18)
    generator = np.random.default_rng(3)
    fall = fall + generator.normal(0, 3e-12, fall.shape)
    assert sample.element_sigma(fall, rise) == pytest.approx(3e-12, rel=0.25)
    assert sample.element_sigma(fall, rise) == pytest.approx(sample.element_sigma(rise, fall), rel=1e-9)


def test_prediction_rms_against_the_checks():
    checked = [{"predicted": 10e-12, "delta": 13e-12}, {"predicted": -20e-12, "delta": -16e-12}]
    assert sample.prediction_rms(checked) == pytest.approx(np.sqrt((9 + 16) / 2) * 1e-12)
    assert sample.prediction_rms(checked[::-1]) == pytest.approx(sample.prediction_rms(checked))
    with pytest.raises(MeasureError):
        sample.prediction_rms([])
    with pytest.raises(MeasureError):
        sample.prediction_rms([{"predicted": 1e-12, "delta": np.inf}])


def test_die_difference_of_two_decks():
    first = np.full((2, RING), DELAY)
    second = first.copy()
    second[1, 7] += 0.4e-12
    second[0, 2] -= 0.9e-12
    assert sample.die_difference(first, second) == pytest.approx(0.9e-12)
    assert sample.die_difference(second, first) == pytest.approx(0.9e-12)
    with pytest.raises(MeasureError):
        sample.die_difference(first, second[:, :17])


# register writes, stimulus and decks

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


def pwl_points(line):
    values = line[line.index("pwl(") + 4:-1].split()
    return [(float(time), value) for time, value in zip(values[::2], values[1::2])]


def level_at(points, at):
    before = [value for time, value in points if time <= at]
    return before[-1]


def test_core_stimulus_changes_the_configuration_while_start_is_low():
    stimulus, stop = sample.core_stimulus([0x0, 0x1, 0x3], race_time=10e-9, idle_time=4e-9)
    lines = stimulus.splitlines()
    assert len(lines) == 33
    start = pwl_points(lines[0])
    rises = [time for (time, value), (_, before) in zip(start[1:], start) if value == "{vdd}" and before == "0"]
    falls = [time for (time, value), (_, before) in zip(start[1:], start) if value == "0" and before == "{vdd}"]
    assert len(rises) == len(falls) == 3
    assert rises[0] == pytest.approx(sample.CORE_FIRST_START + sample.START_EDGE)
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([10e-9] * 3)
    assert stop > falls[-1]
    bit0, bit1 = pwl_points(lines[1]), pwl_points(lines[2])
    assert level_at(bit0, rises[0]) == "0" and level_at(bit0, rises[1]) == "{vdd}"
    assert level_at(bit1, rises[1]) == "0" and level_at(bit1, rises[2]) == "{vdd}"
    changes = [time for time, _ in bit0[1:-1]] + [time for time, _ in bit1[1:-1]]
    for time in changes:
        assert any(fall < time < rise for fall, rise in zip(falls, rises[1:]))


def test_core_stimulus_needs_a_race():
    with pytest.raises(sample.BenchError):
        sample.core_stimulus([], race_time=10e-9, idle_time=4e-9)


class Place:
    corner = "tt"
    header = "/runs/header.spice"
    netlist = "/runs/netlist.spice"
    kit_cells = "/kit/cells.spice"
    folder = sample.Path("/runs")
    vdd = 1.2
    draw_devices = ["x0.nsg13_lv_nmos", "x1201.nsg13_lv_pmos"]


def core_deck(configs, stop):
    stimulus, _ = sample.core_stimulus(configs, 10e-9, 4e-9)
    return sample.core_deck(Place, stimulus, stop)


def first_instance(deck):
    return next(line.split()[0] for line in deck.splitlines() if line[:1].lower() == "x")


def test_whole_decks_differ_in_the_stop_time_alone():
    first, second = sample.whole_deck(Place, 50e-9), sample.whole_deck(Place, 300e-9)
    assert first != second
    sample.same_draws(first, second, "second", sample.WHOLE)
    assert "set xtrtol=7" in first and " 50p\n" in first
    assert first_instance(first) == "xdut"


def test_core_decks_differ_in_the_stop_time_and_stimulus_alone():
    first, second = core_deck([0x0, 0x55555555], 30e-9), core_deck([0x664C8904], 90e-9)
    assert first != second
    sample.same_draws(first, second, "second", sample.CORE)
    assert "set xtrtol=7" in first and " 50p\n" in first
    assert first_instance(first) == "xcore"


def test_a_deck_with_another_instance_fails_the_same_draws_check():
    first = sample.whole_deck(Place, 50e-9)
    other = first.replace("xdut clk", "xextra vdd 0 cparasitic c=1f\nxdut clk")
    with pytest.raises(sample.BenchError):
        sample.same_draws(first, other, "other", sample.WHOLE)
    core = core_deck([0x0], 30e-9)
    for other in (core.replace("xcore start", "xextra vdd 0 cparasitic c=1f\nxcore start"),
                  core.replace("vcfg5 cfg5", "xextra vdd 0 cparasitic c=1f\nvcfg5 cfg5")):
        with pytest.raises(sample.BenchError):
            sample.same_draws(core, other, "other", sample.CORE)


def test_a_core_deck_with_a_source_missing_fails():
    core = core_deck([0x0], 30e-9)
    short = "\n".join(line for line in core.splitlines() if not line.startswith("vcfg31"))
    with pytest.raises(sample.BenchError):
        sample.same_draws(core, short, "short", sample.CORE)


def test_the_top_level_places_the_core_first():
    cells = sample.subcircuits((ROOT / "cells/auroraring.spice").read_text())
    assert cells["auroraring"][0][0].lower() == "xcore"
    assert cells["auroraring"][0][-1].lower() == "auroraring_core"


NETLIST = """* flat core
.subckt auroraring_core a b vdd vss
X0 n1 a vss vss sg13_lv_nmos w=1u l=0.13u
X1 n1 a vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
C0 n1 vss 1f
.ends
.subckt inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u $ a comment with no equals sign
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt chain in out vdd vss
xfirst in middle vdd vss inverter
xsecond middle out vdd vss inverter
.ends
"""


def test_end_devices_of_a_flat_and_a_nested_core():
    assert sample.end_devices(NETLIST, "auroraring_core") == ["x0.nsg13_lv_nmos", "x1.nsg13_lv_pmos"]
    assert sample.end_devices(NETLIST, "chain") == ["xfirst.xn.nsg13_lv_nmos", "xsecond.xp.nsg13_lv_pmos"]
    with pytest.raises(sample.BenchError):
        sample.end_devices(NETLIST, "missing")


def show_log(values):
    blocks = "".join(f" PSP103VA: device\n     delvto {delvto}\n     factuo {factuo}\n          w {w}\n          l 1.3e-07\n"
                     for delvto, factuo, w in values)
    return f"Circuit: x\ndraws begin\n{blocks}draws end\nInitial Transient Solution\n"


def test_draws_read_from_a_log():
    log = show_log([("0.00555497", "0.994199", "2.40283e-06"), ("0.0121763", "1.00312", "2.99e-06")])
    found = sample.draws(log)
    assert found[0] == ("delvto", "0.00555497") and found[6] == ("w", "2.99e-06")
    with pytest.raises(sample.BenchError):
        sample.draws(log.replace("draws end", ""))
    with pytest.raises(sample.BenchError):
        sample.draws(show_log([("0.00555497", "0.994199", "2.40283e-06")]))


def test_runs_with_other_draws_fail(tmp_path):
    class Runs:
        draws = {}

    same = show_log([("0.00555497", "0.994199", "2.40283e-06"), ("0.0121763", "1.00312", "2.99e-06")])
    (tmp_path / "core.log").write_text(same)
    (tmp_path / "whole.log").write_text(same)
    (tmp_path / "other.log").write_text(same.replace("0.0121763", "-0.0031977"))
    sample.record_draws(Runs, "check1", sample.CORE, tmp_path / "core.log")
    sample.record_draws(Runs, "first", sample.WHOLE, tmp_path / "whole.log")
    with pytest.raises(sample.BenchError):
        sample.record_draws(Runs, "second", sample.WHOLE, tmp_path / "other.log")


def test_read_table_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(sample.BenchError):
        sample.read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(sample.BenchError):
        sample.read_table(tmp_path / "none.txt")


def test_cpu_summed_by_part():
    runs = [("settle", 5.0), ("characterise1", 60.0), ("characterise2", 62.0), ("check1", 80.0), ("check2", 81.0),
            ("recheck1", 40.0), ("first", 500.0), ("second", 450.0), ("second_again", 420.0)]
    parts = sample.cpu_by_part(runs)
    assert parts == {"settle": 5.0, "characterise": 122.0, "check": 161.0, "recheck": 40.0, "final": 1370.0}
    assert list(parts) == ["settle", "characterise", "check", "recheck", "final"]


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
    model = uniform()
    # inverter 1 of stage 3 (element 3) rises 10 ps late, which adds 10 ps to Delta
    model.d_rise[3, 1] += 10e-12
    picks = sample.re_aim(model, 0, 10e-12, 80, 2 * DELAY)
    assert len(picks) == 2 and picks[0][1] != picks[1][1]
    expected, config, delta = picks[0]
    assert sample.stage_choices(config) == [0, 0, 1] + [0] * 13
    assert delta == pytest.approx(20e-12)
    assert expected == pytest.approx(40)


def test_re_aim_keeps_the_sign_of_delta():
    model = uniform()
    # every change away from inverter 0 takes 30 ps off Delta, so each would flip its sign
    for element in sample.STAGE_ELEMENTS:
        (model.d_fall if element % 2 else model.d_rise)[element, 1:] += 30e-12
    with pytest.raises(sample.BenchError):
        sample.re_aim(model, 0, 10e-12, 80, 2 * DELAY)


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
    checked = [{"config": 1, "delta": -9e-12, "cycles": 29.5}, {"config": 2, "delta": -9e-12, "cycles": 67.5},
               {"config": 3, "delta": -9e-12, "cycles": 199.7}]
    assert sample.best_checked(checked, -1)["config"] == 2
    assert sample.best_checked(checked[::-1], -1)["config"] == 2
    short = [{"config": 1, "delta": 9e-12, "cycles": 20.0}, {"config": 2, "delta": 9e-12, "cycles": 28.0}]
    assert sample.best_checked(short, +1)["config"] == 2


def test_replacement_scales_the_other_checks_by_the_miss():
    checked = [{"config": 1, "delta": 12e-12, "cycles": 35.0}, {"config": 2, "delta": 10e-12, "cycles": 44.0},
               {"config": 3, "delta": 9e-12, "cycles": 52.0}, {"config": 4, "delta": -12e-12, "cycles": 44.0}]
    # the race of configuration 1 ran 28 cycles for 35 checked, so configuration 2 should run about 35
    config, cycles = sample.replacement(checked, checked[0], {"cycles": 28, "delta": 12e-12}, uniform(), 2 * DELAY)
    assert (config, cycles) == (2, pytest.approx(35.2))
    config, _ = sample.replacement(checked[::-1], checked[0], {"cycles": 28, "delta": 12e-12}, uniform(), 2 * DELAY)
    assert config == 2


def test_replacement_re_aims_from_the_final_race_without_a_fitting_check():
    model = uniform()
    model.d_rise[3, 1] += 10e-12
    checked = [{"config": 0, "delta": 10e-12, "cycles": 40.0}]
    # the race ran 80 cycles at 10 ps; stage 3 on inverter 1 doubles Delta and halves the race
    config, cycles = sample.replacement(checked, checked[0], {"cycles": 80, "delta": 10e-12}, model, 2 * DELAY)
    assert sample.stage_choices(config) == [0, 0, 1] + [0] * 13
    assert cycles == pytest.approx(40)
