"""Loop gain tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(0, 10, 2001)


def two_poles(dc, first, second):
    s = 1j * FREQUENCY
    return dc / ((1 + s / first) * (1 + s / second))


def test_single_pole_has_ninety_degrees():
    gain = 1000 / (1 + 1j * FREQUENCY / 1e3)
    crossover, margin = loopgain.phase_margin(FREQUENCY, gain)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.2)


def test_two_equal_poles_match_the_closed_form():
    dc, pole = 1000, 1e4
    crossover, margin = loopgain.phase_margin(FREQUENCY, two_poles(dc, pole, pole))
    assert crossover == pytest.approx(pole * np.sqrt(dc - 1), rel=0.01)
    assert margin == pytest.approx(180 - 2 * np.degrees(np.arctan(np.sqrt(dc - 1))), abs=0.2)


def test_second_pole_at_crossover_gives_about_45_degrees():
    dc, first = 1e4, 1e3
    crossover, margin = loopgain.phase_margin(FREQUENCY, two_poles(dc, first, dc * first))
    assert margin == pytest.approx(51.8, abs=1.0)
    _, halved = loopgain.phase_margin(FREQUENCY, two_poles(dc, first, dc * first / 2))
    assert halved < margin - 10


def test_middlebrook_recovers_the_loop_gain():
    loop = two_poles(1000, 1e4, 1e7)
    # an unequal split of the loop between the two injections, as a real break point gives
    tv = (loop - (0.3 + 0.1j)) / 1.3
    # Middlebrook's rule 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) fixes Ti
    ti = 1 / (1 / (1 + loop) - 1 / (1 + tv)) - 1
    assert np.allclose(loopgain.middlebrook(tv, ti), loop)
    assert np.allclose(loopgain.middlebrook(ti, tv), loop)
    assert not np.allclose(loopgain.middlebrook(tv, tv), loop)


def test_wrong_sign_missing_crossover_and_garbled_inputs_fail():
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(FREQUENCY, -two_poles(1000, 1e4, 1e7))
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(FREQUENCY[:100], two_poles(1000, 1e4, 1e7)[:100])
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(FREQUENCY[:5], np.array([1, 2, np.nan, 1, 0]))
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(FREQUENCY, 0.5 * two_poles(1, 1e4, 1e7))
    with pytest.raises(loopgain.LoopError):
        loopgain.middlebrook([1, 2], [1])


def test_worst_takes_the_smallest_in_either_order():
    assert loopgain.worst([("main", 70.0), ("booster", 48.0)]) == ("booster", 48.0)
    assert loopgain.worst([("booster", 48.0), ("main", 70.0)]) == ("booster", 48.0)
    with pytest.raises(loopgain.LoopError):
        loopgain.worst([])
