#!/usr/bin/env python3
"""Datasheet plots from the model"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402
import spectrum  # noqa: E402

LEVELS_DBFS = list(range(-90, -5, 5)) + [-6, -3, -1]
DC_POINTS = np.linspace(-0.45, 0.45, 19)


def spectrum_plot(axes, levels, sndr, title):
    length = levels.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    # scale so that a full-scale sine (amplitude 1 in levels) reads 0 dBFS
    full = (window.sum() / 2) ** 2
    frequency = np.arange(power.size) * spectrum.CLOCK_HZ / length
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full + 1e-30), lw=0.5)
    axes.axvline(spectrum.BAND_HZ, color="k", ls="--", lw=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="dBFS (Hann, 2^15 clocks)", ylim=(-180, 5), title=title)
    axes.text(0.02, 0.04, f"SNDR {sndr:.1f} dB in 4 kHz", transform=axes.transAxes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="parameters.json written by the model bench")
    parser.add_argument("--label", required=True, help="the run that fitted the parameters, printed on each plot")
    parser.add_argument("--transistor", action="append", default=[], metavar="INPUT:DENSITY",
                        help="a transistor point of ones density against differential DC input in volts")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--work", type=Path, default=Path("build/plots"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parameters = json.loads(args.parameters.read_text())
    args.out.mkdir(parents=True, exist_ok=True)

    # run the -6 dBFS sine
    print("model: -6 dBFS sine, 2^15 clocks", flush=True)
    bits, _ = run.run_model(args.work / "sine", parameters, run.CLOCKS, amplitude=run.AMPLITUDE)
    sndr = spectrum.sndr_db(bits, run.CYCLES)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    spectrum_plot(axes, bits, sndr, f"model, -6 dBFS, {args.label}")
    figure.tight_layout()
    figure.savefig(args.out / "model_spectrum.png")
    print(f"sndr_db = {sndr:.2f}")

    # sweep the input level
    found = []
    for level in LEVELS_DBFS:
        amplitude = 0.5 * 10 ** (level / 20)
        bits, _ = run.run_model(args.work / f"level{level}", parameters, run.CLOCKS, amplitude=amplitude)
        found.append(spectrum.sndr_db(bits, run.CYCLES))
        print(f"level {level} dBFS: sndr {found[-1]:.1f} dB", flush=True)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    order = np.argsort(LEVELS_DBFS)
    axes.plot(np.array(LEVELS_DBFS)[order], np.array(found)[order], "o-", ms=3)
    axes.axhline(80, color="k", ls="--", lw=0.8)
    axes.set(xlabel="input level (dBFS)", ylabel="SNDR in 4 kHz (dB)", title=f"model, {args.label}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "model_sndr_level.png")

    # sweep the DC input
    densities = []
    for index, level in enumerate(DC_POINTS):
        bits, _ = run.run_model(args.work / f"dc{index}", parameters, run.SETTLE_CLOCKS + run.AVERAGE_CLOCKS, level=level)
        densities.append(spectrum.density(bits))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axes.plot(DC_POINTS, densities, "o-", ms=3, label=f"model, {args.label}")
    axes.plot(DC_POINTS, 0.5 + DC_POINTS, "k:", lw=0.8, label="ideal, (1 + u / 0.5 V) / 2")
    for point in args.transistor:
        voltage, density = map(float, point.split(":"))
        axes.plot([voltage], [density], "rs", ms=6)
    if args.transistor:
        axes.plot([], [], "rs", label="transistors, modulator_dc at typical")
    axes.set(xlabel="differential DC input (V)", ylabel="ones density, 128 clocks after 16", title="ones density against DC input")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "density_dc.png")
    print(f"wrote {args.out / 'model_spectrum.png'}, {args.out / 'model_sndr_level.png'} and {args.out / 'density_dc.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
