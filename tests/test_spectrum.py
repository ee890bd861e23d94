"""SNDR and density tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import spectrum  # noqa: E402

CASES = Path(__file__).parent / "cases"
LENGTH = 2 ** 15


def tone(cycles, amplitude=1.0, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def test_two_tones_give_their_ratio():
    # a second tone 60 dB down counts as distortion in the band
    levels = tone(17) + tone(41, 1e-3)
    assert spectrum.sndr_db(levels, 17) == pytest.approx(60.0, abs=0.05)


def test_halving_the_distortion_adds_six_db():
    first = spectrum.sndr_db(tone(17) + tone(41, 2e-3), 17)
    second = spectrum.sndr_db(tone(17) + tone(41, 1e-3), 17)
    assert second - first == pytest.approx(20 * math.log10(2), abs=0.05)


def test_white_noise_gives_its_share_of_the_band():
    # wide band, so about 4000 noise bins and an estimate within about 0.1 dB
    generator = np.random.default_rng(7)
    sigma = 1e-3
    levels = tone(101) + generator.normal(0, sigma, LENGTH)
    band_hz = 0.25 * spectrum.CLOCK_HZ
    expected = 10 * math.log10(0.5 / (sigma ** 2 * band_hz / (spectrum.CLOCK_HZ / 2)))
    assert spectrum.sndr_db(levels, 101, band_hz=band_hz) == pytest.approx(expected, abs=0.3)


def test_a_tone_outside_the_band_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="not inside the band"):
        spectrum.sndr_db(tone(400), 400)


def test_a_tone_in_the_wrong_bin_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="bin 23"):
        spectrum.sndr_db(tone(23) + tone(17, 1e-2), 17)


def test_a_record_with_no_noise_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="no noise"):
        spectrum.sndr_db(tone(17), 17)


def test_bits_read_as_levels(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(spectrum.read_bits(path)) == [1.0, -1.0, -1.0, 1.0]


def test_garbled_bits_are_refused():
    with pytest.raises(spectrum.SpectrumError, match="'2' is not a bit"):
        spectrum.read_bits(CASES / "model_bits_garbled.txt")


def test_missing_bits_are_refused(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="missing"):
        spectrum.read_bits(tmp_path / "absent.txt")


def test_density_skips_the_settling_clocks():
    levels = np.array([1.0] * 16 + [1.0, -1.0, 1.0, 1.0] * 32)
    assert spectrum.density(levels) == pytest.approx(0.75)
    assert spectrum.density(np.array([-1.0] * 16 + [1.0] * 128)) == 1.0


def test_density_needs_the_whole_window():
    with pytest.raises(spectrum.SpectrumError, match="need 144"):
        spectrum.density(np.ones(143))
