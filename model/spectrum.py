#!/usr/bin/env python3
"""SNDR of a bitstream"""

import math
from pathlib import Path

import numpy as np

CLOCK_HZ = 2e6
BAND_HZ = 4e3
DC_BINS = 3                # a Hann window spreads DC over bins 0 and 1
SIGNAL_BINS = 1            # and a coherent tone over one bin either side


class SpectrumError(Exception):
    """The record cannot give an SNDR."""


def read_bits(path):
    """Bits written one a line as 0 or 1, returned as levels of -1 and +1."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path} is missing")
    words = path.read_text().split()
    if not words:
        raise SpectrumError(f"{path} holds no bits")
    bad = [word for word in words if word not in ("0", "1")]
    if bad:
        raise SpectrumError(f"{path}: '{bad[0]}' is not a bit")
    return 2.0 * np.array([int(word) for word in words]) - 1.0


def band_bins(length, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """Index of the last FFT bin inside the band."""
    return int(math.floor(length * band_hz / clock_hz))


def sndr_db(levels, cycles, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """Signal over noise and distortion in the band, in dB, from a Hann-windowed FFT.

    The tone must be coherent, cycles whole periods in the record, so its power lies in bins
    cycles - 1 to cycles + 1. Everything else in the band above the DC bins counts as noise
    and distortion.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 64:
        raise SpectrumError("need a 1-D record of at least 64 samples")
    if not np.all(np.isfinite(levels)):
        raise SpectrumError("the record holds a value that is not finite")
    last = band_bins(levels.size, band_hz, clock_hz)
    if not DC_BINS + SIGNAL_BINS <= cycles <= last - SIGNAL_BINS:
        raise SpectrumError(f"the tone at bin {cycles} is not inside the band (bins {DC_BINS} to {last})")

    # window and transform
    length = levels.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2

    # split the band
    band = power[DC_BINS:last + 1]
    peak = DC_BINS + int(np.argmax(band))
    if peak != cycles:
        raise SpectrumError(f"the largest tone in the band is at bin {peak}, not at bin {cycles}")
    tone = slice(cycles - SIGNAL_BINS, cycles + SIGNAL_BINS + 1)
    signal = power[tone].sum()
    noise = band.sum() - signal
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the SNDR is unbounded")
    return 10 * math.log10(signal / noise)


def density(levels, settle=16, count=128):
    """Share of ones over count clocks after settle clocks."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < settle + count:
        raise SpectrumError(f"need {settle + count} clocks, got {levels.size}")
    return float(np.mean(levels[settle:settle + count] > 0))
