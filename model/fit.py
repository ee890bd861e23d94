#!/usr/bin/env python3
"""Model parameters from the block benches"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

MAIN = (0.7, 2e-4)         # share of the step over which the settling law is fitted
BAND = 1e-4                # settling band of the int1_settle row
LINEAR = 0.05              # a power this close to 1 is linear settling throughout


class FitError(Exception):
    """The bench's output cannot give a model parameter."""


def gain_from_db(value):
    """Inverter DC gain in V/V from the bench's worst-half figure in dB."""
    if not math.isfinite(value):
        raise FitError(f"the gain {value} dB is not a number")
    return 10 ** (value / 20)


def read_wave(path):
    """time, differential output and p2 from the settling bench's wrdata file."""
    try:
        table = measure.read_table(path)
        time = measure.column(table, "time")
        output = measure.column(table, "v(x1p)") - measure.column(table, "v(x1n)")
        phase = measure.column(table, "v(p2)")
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{path}: time does not rise")
    return time, output, phase


def error_left(size, span, tau, knee, power):
    """Error after span seconds of a step of the given size, by the model's settling law."""
    if size <= knee or power == 1.0:
        return size * math.exp(-span / tau)
    ratio = size / knee
    slewing = tau * (1 - ratio ** (1 - power)) / (power - 1)
    if slewing >= span:
        return knee * (ratio ** (1 - power) + (power - 1) * span / tau) ** (1 / (1 - power))
    return knee * math.exp(-(span - slewing) / tau)


def crossing_times(moment, error, levels):
    """For each level, the time after which the error stays below it for good."""
    found = []
    for level in levels:
        above = np.nonzero(error >= level)[0]
        if above.size == 0:
            raise FitError("the error never reaches the top of the fitting range")
        last = above[-1]
        if last + 1 >= error.size:
            raise FitError("the error is still above a fitting level at the end of the record")
        fraction = (error[last] - level) / (error[last] - error[last + 1])
        found.append(moment[last] + fraction * (moment[last + 1] - moment[last]))
    return np.array(found)


def time_to(levels, size, tau, knee, power):
    """Time for the model's error to fall from size to each level, for arrays of knee and power."""
    levels = np.asarray(levels, dtype=float)[:, None]
    knee, power = np.atleast_1d(knee)[None, :], np.atleast_1d(power)[None, :]
    top = np.minimum(levels, knee)
    bent = np.abs(power - 1.0) > 1e-9
    exponent = np.where(bent, 1.0 - power, 1.0)
    slewing = np.where(bent, tau * ((np.maximum(levels, knee) / knee) ** exponent - (size / knee) ** exponent) / np.where(bent, power - 1.0, 1.0),
                       tau * np.log(size / np.maximum(levels, knee)))
    return np.where(size > knee, slewing, 0.0) + tau * np.log(np.minimum(size, knee) / top)


def settling_time(size, tau, knee, power, band=BAND):
    """Time for the model's error to fall to band times the step."""
    low, high = 0.0, 1e-9
    while error_left(size, high, tau, knee, power) > band * size:
        high *= 2
        if high > 1e-3:
            raise FitError("the model does not settle within 1 ms")
    for _ in range(60):
        middle = (low + high) / 2
        if error_left(size, middle, tau, knee, power) > band * size:
            low = middle
        else:
            high = middle
    return high


def fit_step(time, output, start, initial_at=None, final_span=200e-9):
    """Dead time and settling law of a step response.

    The step begins at start. Its initial value is read at initial_at (default start), and its
    final value is the mean of the last final_span of the record.
    Time constant, knee and power are searched on a grid so that the law's error passes each
    level between MAIN shares of the step after the same time as the record's, counted from
    the first level, which leaves out the switching kick at the start of the phase. The dead
    time is what the record takes to reach the first level beyond what the law takes, and
    stands for the phase edge, the switches and the kick.
    """
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    if not time[0] < start < time[-1] - final_span:
        raise FitError("the step does not lie inside the record")
    initial = float(np.interp(start if initial_at is None else initial_at, time, output))
    final = float(output[time >= time[-1] - final_span].mean())
    size = abs(final - initial)
    if size < 1e-3:
        raise FitError(f"the step of {size * 1e3:.3g} mV is too small to fit")
    last = output[time >= time[-1] - final_span]
    if last.max() - last.min() > BAND * size:
        raise FitError("the output still moves at the end of the record")
    after = time >= start
    moment = time[after] - start
    error = (final - output[after]) * math.copysign(1.0, final - initial)

    # estimate the time constant from the lower part of the main range
    levels = size * np.geomspace(MAIN[0], MAIN[1], 36)
    measured = crossing_times(moment, error, levels)
    first = measured[0]
    measured -= first
    slope, _ = np.polyfit(measured[18:], np.log(levels[18:]), 1)
    if slope >= 0:
        raise FitError("the error does not fall")
    estimate = -1.0 / float(slope)

    # search time constant, knee and power
    knees, powers = np.meshgrid(size * np.geomspace(1e-3, 1.0, 121), np.linspace(0.0, 4.0, 81))
    knees, powers = knees.ravel(), powers.ravel()
    best = (math.inf, estimate, size, 1.0)
    for tau in estimate * np.geomspace(0.5, 2.0, 41):
        model = time_to(levels, size, tau, knees, powers)
        cost = ((model - model[0] - measured[:, None]) ** 2).sum(axis=0)
        index = int(np.argmin(cost))
        if cost[index] < best[0]:
            best = (float(cost[index]), float(tau), float(knees[index]), float(powers[index]))
    _, tau, knee, power = best
    # a knee above the first level cannot be seen, so such a fit is linear settling
    if abs(power - 1.0) < LINEAR or knee >= MAIN[0] * size:
        knee, power = size, 1.0
    delay = max(0.0, first - float(time_to([levels[0]], size, tau, knee, power)[0, 0]))

    # measure the bench's own settling time for comparison
    outside = np.nonzero(error > BAND * size)[0]
    if outside.size == 0 or outside[-1] + 1 >= moment.size:
        raise FitError("the record ends before the output settles")
    return {"size": size, "delay": delay, "tau": tau, "knee": knee, "power": power,
            "settle_bench": float(moment[outside[-1] + 1]),
            "settle_model": delay + settling_time(size, tau, knee, power)}
