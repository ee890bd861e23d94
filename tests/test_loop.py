"""Loop model tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import loop  # noqa: E402


def test_half_scale_repeats_the_ideal_pattern():
    _, _, bits = loop.simulate(np.full(400, 0.25), 0.2, 0.5)
    pattern = bits[100:108]
    assert pattern.mean() == 0.75
    assert loop.density(bits) == pytest.approx(0.75, abs=1e-12)


def test_density_follows_the_sign_of_the_input():
    _, _, up = loop.simulate(np.full(400, 0.25), 0.2, 0.5)
    _, _, down = loop.simulate(np.full(400, -0.25), 0.2, 0.5)
    assert loop.density(up) == pytest.approx(0.75, abs=0.01)
    assert loop.density(down) == pytest.approx(0.25, abs=0.01)


def test_first_integrator_steps_by_k1_times_the_error():
    x1, _, _ = loop.simulate(np.zeros(1), 0.2, 0.5)
    assert x1[0] == pytest.approx(-0.2 * 0.5)
    x1, _, _ = loop.simulate(np.zeros(1), 0.4, 0.5)
    assert x1[0] == pytest.approx(-0.4 * 0.5)


def test_density_window_is_after_the_settling_clocks():
    bits = np.r_[np.zeros(16, int), np.ones(128, int)]
    assert loop.density(bits) == 1.0
    assert loop.density(bits[::-1]) == pytest.approx(112 / 128)


def test_per_side_is_half_the_differential_peak():
    x = np.r_[np.zeros(16), 0.1, -0.3, 0.2]
    assert loop.per_side(x) == pytest.approx(0.15)
    assert loop.per_side(-x) == pytest.approx(0.15)


def test_pick_takes_the_largest_fitting_candidate_in_either_order():
    candidates = [(0.1, 0.05), (0.2, 0.11), (0.25, 0.14)]
    assert loop.pick(candidates, 0.12) == 0.2
    assert loop.pick(candidates[::-1], 0.12) == 0.2


def test_pick_fails_when_nothing_fits():
    with pytest.raises(ValueError):
        loop.pick([(0.5, 0.3)], 0.12)


def test_short_or_garbled_inputs_fail():
    with pytest.raises(ValueError):
        loop.density(np.ones(20, int))
    with pytest.raises(ValueError):
        loop.density(np.full(200, 2))
    with pytest.raises(ValueError):
        loop.simulate(np.array([0.1, np.nan]), 0.2, 0.5)
    with pytest.raises(ValueError):
        loop.simulate(np.zeros(10), -0.2, 0.5)


def test_chosen_coefficients_keep_the_swing_margin():
    inputs = loop.stimuli(4096)
    k1, a2 = loop.choose(inputs, 0.12)
    assert (k1, a2) == (0.2, 0.5)
    swing1, swing2 = loop.worst_swing(k1, a2, inputs)
    assert swing1 <= 0.12 and swing2 <= 0.12
