#!/usr/bin/env python3
"""Loop coefficients of barim"""

import argparse
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 0.5          # differential input at full scale, V
REFERENCE = 0.5           # refp - refn, V; the DAC level v is +-REFERENCE
SWING_LIMIT = 0.15        # per side, V
MARGIN = 0.2              # share of the swing held in reserve
CLOCKS = 2 ** 15
SETTLE = 16
AVERAGE = 128


def simulate(u, k1, a2, b2=None):
    """Run the state equations with the phase timing of the architecture.

    int1 integrates on p2 with the bit decided at the end of the previous p1, int2 integrates
    on p1 the x1 sampled at the end of that p2, and the comparator reads x2 at the end of p1.
    Returns x1, x2 (differential, V) and the bits (1 or 0) for every clock.
    """
    if k1 <= 0 or a2 <= 0:
        raise ValueError(f"coefficients must be positive, got k1={k1} a2={a2}")
    b2 = a2 * k1 if b2 is None else b2
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("the input must be a finite 1-D sequence")
    x1 = np.empty_like(u)
    x2 = np.empty_like(u)
    bits = np.empty(u.size, dtype=int)
    state1 = state2 = 0.0
    level = REFERENCE
    for n, sample in enumerate(u):
        state1 += k1 * (sample - level)
        state2 += a2 * state1 - b2 * level
        level = REFERENCE if state2 >= 0 else -REFERENCE
        x1[n], x2[n], bits[n] = state1, state2, level > 0
    return x1, x2, bits


def density(bits, settle=SETTLE, count=AVERAGE):
    """Ones density over count clocks after settle clocks."""
    bits = np.asarray(bits)
    if bits.size < settle + count:
        raise ValueError(f"need {settle + count} clocks, got {bits.size}")
    window = bits[settle:settle + count]
    if not np.all((window == 0) | (window == 1)):
        raise ValueError("bits must be 0 or 1")
    return float(window.mean())


def per_side(x, skip=SETTLE):
    """Largest excursion of one side of a pseudo-differential output (half the differential)."""
    x = np.asarray(x, dtype=float)
    if x.size <= skip:
        raise ValueError("sequence shorter than the settling window")
    return float(np.max(np.abs(x[skip:])) / 2)


def stimuli(clocks=CLOCKS):
    """A -6 dBFS sine in the band and DC inputs up to +-half scale."""
    n = np.arange(clocks)
    cycles = 53                               # prime, so the sine visits every phase
    found = {"sine -6 dBFS": 0.5 * FULL_SCALE * np.sin(2 * np.pi * cycles * n / clocks)}
    for level in np.linspace(-0.5, 0.5, 11):
        found[f"dc {level:+.1f} FS"] = np.full(clocks, level * FULL_SCALE)
    return found


def worst_swing(k1, a2, inputs):
    """Largest per-side excursion of x1 and of x2 over every input."""
    worst1 = worst2 = 0.0
    for u in inputs.values():
        x1, x2, _ = simulate(u, k1, a2)
        worst1, worst2 = max(worst1, per_side(x1)), max(worst2, per_side(x2))
    return worst1, worst2


def pick(candidates, bound):
    """The largest candidate whose swing stays within bound; candidates are (value, swing)."""
    fitting = [value for value, swing in candidates if swing <= bound]
    if not fitting:
        raise ValueError(f"no candidate keeps the swing within {bound:.3f} V")
    return max(fitting)


def choose(inputs, bound):
    """k1 and a2 from unit-capacitor ratios (1/n), each the largest that keeps its integrator within bound."""
    ratios = [1 / n for n in range(1, 11)]
    swings = {k1: worst_swing(k1, 1.0, inputs)[0] for k1 in ratios}
    k1 = pick(swings.items(), bound)
    a2 = pick([(a2, worst_swing(k1, a2, inputs)[1]) for a2 in ratios], bound)
    return k1, a2


def plot(path, k1, a2, inputs, bound):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sine = inputs["sine -6 dBFS"]
    x1, x2, _ = simulate(sine, k1, a2)
    levels = np.linspace(-0.5, 0.5, 41)
    swing = np.array([[per_side(x) for x in simulate(np.full(4096, level * FULL_SCALE), k1, a2)[:2]] for level in levels])

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    span = slice(0, 2000)
    left.plot(x1[span] / 2, lw=0.6, label="x1 per side")
    left.plot(x2[span] / 2, lw=0.6, label="x2 per side")
    for edge in (bound, -bound):
        left.axhline(edge, color="k", ls="--", lw=0.8)
    left.set(xlabel="clock", ylabel="V", title="-6 dBFS sine, first 2000 clocks")
    left.legend(loc="lower right", fontsize=8)
    right.plot(levels, swing[:, 0], label="x1")
    right.plot(levels, swing[:, 1], label="x2")
    right.axhline(bound, color="k", ls="--", lw=0.8, label="limit less margin")
    right.set(xlabel="DC input (share of full scale)", ylabel="largest excursion per side (V)", title=f"k1 = {k1:g}, a2 = {a2:g}, b2 = {a2 * k1:g}")
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="write the coefficient plot here")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    args = parser.parse_args(argv)

    bound = SWING_LIMIT * (1 - MARGIN)
    inputs = stimuli(args.clocks)
    print(f"choosing coefficients for a per-side bound of {bound:.3f} V over {len(inputs)} inputs")
    k1, a2 = choose(inputs, bound)
    swing1, swing2 = worst_swing(k1, a2, inputs)
    _, _, bits = simulate(np.full(SETTLE + AVERAGE, 0.5 * FULL_SCALE), k1, a2)
    ones = density(bits)
    print(f"k1 = {k1:g}\na2 = {a2:g}\nb2 = {a2 * k1:g}")
    print(f"x1_per_side_v = {swing1:.4f}\nx2_per_side_v = {swing2:.4f}\ndensity_half_scale = {ones:.4f}")
    if args.plot:
        plot(args.plot, k1, a2, inputs, bound)
        print(f"wrote {args.plot}")
    if max(swing1, swing2) > bound or abs(ones - 0.75) > 1e-9:
        print("the chosen loop misses its swing or density target", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
