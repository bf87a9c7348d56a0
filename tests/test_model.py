import numpy as np
import pytest

from auroraring import model

ELEMENTS = model.ELEMENTS


def flat_die(own=100e-12, previous=100e-12, **changes):
    table = np.full((ELEMENTS, 4), own)
    other = np.full((ELEMENTS, 4), previous)
    settings = dict(launch=50e-12, collapse_gap=400e-12, compression=0.0, compression_length=50e-12,
                    sigma_rev=0.0, settle=2e-9)
    settings.update(changes)
    return model.Die(table.copy(), table.copy(), other.copy(), other.copy(), **settings)


def test_equal_delays_give_no_delta_and_the_revolution():
    die = flat_die()
    delta, revolution, shrinking = model.ring(die, 0)
    assert delta == pytest.approx(0.0, abs=1e-18)
    assert revolution == pytest.approx(18 * 200e-12)
    # A reaches the tap after 5 elements and B after 14, so the low phase is 9 elements
    assert shrinking == pytest.approx(9 * 200e-12)


def test_delta_sign_follows_the_slow_fall_of_an_even_element():
    die = flat_die()
    die.own_fall[2, 0] += 5e-12
    delta, _, _ = model.ring(die, 0)
    assert delta == pytest.approx(5e-12)
    die = flat_die()
    die.own_fall[3, 0] += 5e-12
    assert model.ring(die, 0)[0] == pytest.approx(-5e-12)


def test_choices_pick_own_and_previous_terms():
    die = flat_die()
    # stage 1 (element 1) on inverter 2, which also drives element 2 as its previous stage
    die.own_rise[1, 2] += 4e-12
    die.previous_fall[2, 2] += 3e-12
    config = 2
    fall, rise = model.element_delays(die, config)
    assert rise[1] == pytest.approx(204e-12)
    assert fall[2] == pytest.approx(203e-12)
    assert model.element_delays(die, 0)[0][2] == pytest.approx(200e-12)
    # stage 9 drives element 10, behind nand b
    assert model.choice_of(3 << 16, 10) == 3
    assert model.choice_of(3 << 16, 9) == 0


def test_noiseless_race_counts_to_the_gap():
    die = flat_die()
    die.own_fall[2, 0] += 10e-12
    # the slower fall of edge A leaves a low phase of 1,790 ps, which shrinks by 10 ps a revolution; rises
    # are carried while it exceeds 400 ps
    assert model.race(die, 0) == 139
    die.compression = 30e-12
    assert model.race(die, 0) < 139


def test_timeout_saturates():
    die = flat_die()
    die.own_fall[2, 0] += 1e-12
    assert model.race(die, 0) == model.MAX_COUNT


def test_noise_spreads_the_count():
    die = flat_die(sigma_rev=3e-12)
    die.own_fall[2, 0] += 18e-12
    generator = np.random.default_rng(1)
    counts = [model.race(die, 0, generator) for _ in range(400)]
    assert 75 <= np.mean(counts) <= 80
    # sigma_n = n^1.5 sigma_rev / (phase - gap), about 1.14 cycles
    assert 0.8 < np.std(counts) < 1.6


def test_die_words_and_bad_dies():
    words = model.words(flat_die())
    assert len(words) == 4 * ELEMENTS * 4 + 7
    assert all(len(word) == 16 for word in words)
    with pytest.raises(model.ModelError):
        flat_die(collapse_gap=0.0)
    with pytest.raises(model.ModelError):
        model.Die(np.zeros((17, 4)), np.zeros((18, 4)), np.zeros((18, 4)), np.zeros((18, 4)), 0, 1, 0, 1, 0, 1)


def test_spread_and_draws_keep_the_covariance():
    generator = np.random.default_rng(2)
    die = flat_die()
    stages = [element for element in range(ELEMENTS) if element not in model.NANDS]
    die.own_fall[stages] += 4e-12 * generator.standard_normal((16, 4))
    die.own_rise[stages] += 2e-12 * generator.standard_normal((16, 4))
    nominal, own, previous = model.spread(die)
    assert np.allclose(nominal.own_fall[stages].std(axis=1), 0)
    assert own[0, 0] ** 0.5 == pytest.approx(4e-12, rel=0.3)
    assert own[1, 1] ** 0.5 == pytest.approx(2e-12, rel=0.3)
    assert previous[0, 0] == pytest.approx(0.0, abs=1e-30)
    dies = model.draw_dies(nominal, own, previous, 50, seed=3)
    deviations = np.concatenate([d.own_fall[stages].ravel() - nominal.own_fall[stages].ravel() for d in dies])
    assert deviations.std() == pytest.approx(own[0, 0] ** 0.5, rel=0.1)
    assert len({d.seed for d in dies}) == 50
