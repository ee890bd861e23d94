"""Model parameter fit tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"
START = 100e-9


def step(size, tau, knee, power, initial=0.3, length=3e-6, points=60001):
    """A record that holds initial until START and then settles by the model's law."""
    time = np.linspace(0, length, points)
    error = np.array([fit.error_left(abs(size), max(moment - START, 0.0), tau, knee, power) for moment in time])
    return time, initial + size - np.sign(size) * error


@pytest.mark.parametrize("size", [0.2, -0.2])
def test_a_known_law_is_found_again(size):
    time, output = step(size, 12e-9, 0.03, 2.0)
    law = fit.fit_step(time, output, START)
    assert law["size"] == pytest.approx(0.2, rel=1e-3)
    assert law["tau"] == pytest.approx(12e-9, rel=0.02)
    assert law["power"] == pytest.approx(2.0, abs=0.1)
    assert law["knee"] == pytest.approx(0.03, rel=0.15)
    assert law["settle_model"] == pytest.approx(law["settle_bench"], rel=0.03)


def test_a_dead_time_is_found():
    time, output = step(0.2, 10e-9, 0.03, 2.0)
    late = np.interp(time - 8e-9, time, output)
    law = fit.fit_step(time, late, START)
    assert law["delay"] == pytest.approx(8e-9, abs=0.5e-9)
    assert law["settle_model"] == pytest.approx(law["settle_bench"], rel=0.03)


def test_the_initial_value_may_be_read_before_the_step():
    time, output = step(0.2, 10e-9, 0.2, 1.0)
    kicked = output - 0.05 * ((time >= START) & (time < START + 2e-9))
    law = fit.fit_step(time, kicked, START + 1e-9, initial_at=START - 10e-9)
    assert law["size"] == pytest.approx(0.2, rel=1e-3)


def test_a_doubled_time_constant_is_seen():
    short = fit.fit_step(*step(0.2, 10e-9, 0.03, 2.0), START)
    long = fit.fit_step(*step(0.2, 20e-9, 0.03, 2.0), START)
    assert long["tau"] / short["tau"] == pytest.approx(2.0, rel=0.03)


def test_a_linear_step_has_no_slewing():
    law = fit.fit_step(*step(0.2, 15e-9, 0.2, 1.0), START)
    assert law["power"] == 1.0
    assert law["tau"] == pytest.approx(15e-9, rel=0.02)


def test_slew_limited_law_is_found():
    # a power below 1 is a rate that grows more slowly than the error, as a plain slew does
    law = fit.fit_step(*step(0.2, 10e-9, 0.05, 0.3), START)
    assert law["power"] == pytest.approx(0.3, abs=0.1)
    assert law["settle_model"] == pytest.approx(law["settle_bench"], rel=0.05)


def test_settling_time_of_a_linear_step():
    assert fit.settling_time(0.2, 10e-9, 0.2, 1.0) == pytest.approx(10e-9 * np.log(1e4), rel=1e-6)


def test_no_step_is_refused():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(fit.FitError, match="too small"):
        fit.fit_step(time, np.full(time.size, 0.3), START)


def test_a_step_outside_the_record_is_refused():
    time, output = step(0.2, 10e-9, 0.03, 2.0)
    with pytest.raises(fit.FitError, match="inside the record"):
        fit.fit_step(time, output, 2.9e-6)


def test_a_record_that_ends_unsettled_is_refused():
    time, output = step(0.2, 10e-9, 0.03, 2.0, length=150e-9, points=3001)
    with pytest.raises(fit.FitError):
        fit.fit_step(time, output, START, final_span=10e-9)


def test_gain_from_db():
    assert fit.gain_from_db(60.0) == pytest.approx(1000.0)
    assert fit.gain_from_db(66.0) == pytest.approx(1995.26, rel=1e-5)
    with pytest.raises(fit.FitError):
        fit.gain_from_db(float("nan"))


def test_wave_is_read_as_a_difference(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(x1p) v(x1n) v(p2)\n0 0.30 0.30 0\n1e-9 0.35 0.25 0.6\n2e-9 0.40 0.20 1.2\n")
    time, output, phase = fit.read_wave(path)
    assert list(output) == pytest.approx([0.0, 0.1, 0.2])
    assert list(phase) == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("name, message", [("model_wave_garbled.txt", "unreadable"), ("model_wave_no_x1n.txt", "no column v\\(x1n\\)")])
def test_bad_waves_are_refused(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_wave(CASES / name)


def test_missing_wave_is_refused(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_wave(tmp_path / "absent.txt")
