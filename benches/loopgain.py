#!/usr/bin/env python3
"""Loop gain and phase margin"""

import numpy as np


class LoopError(Exception):
    """The analysis does not give a loop gain that can be judged."""


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injections at one break point.

    voltage_ratio is Tv = -v(return)/v(forward) with a series voltage source.
    current_ratio is Ti = i(return)/i(forward) with a shunt current source, both currents
    leaving the injection node (one into the amplifier, one into the feedback network).
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopError("the two injections cover different frequencies")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin (degrees) of a loop gain that is positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise LoopError("frequency and gain must be equal 1-D sequences")
    if not (np.all(np.isfinite(gain)) and np.all(np.diff(frequency) > 0)):
        raise LoopError("the loop gain is not finite or the frequencies are not rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, below one")
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise LoopError(f"the loop gain starts at {np.angle(gain[0], deg=True):.0f} degrees: the injection sign is wrong or the loop is positive")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("the loop gain never falls below one in the swept range")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    # interpolate in log frequency and log magnitude between the points around the crossing
    weight = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossover = np.exp(np.log(frequency[index - 1]) + weight * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    angle = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    return float(crossover), float(180 + np.degrees(angle))


def worst(margins):
    """The smallest of several (name, margin) pairs, with its name."""
    margins = list(margins)
    if not margins:
        raise LoopError("no loop was measured")
    return min(margins, key=lambda pair: pair[1])
