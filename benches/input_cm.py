#!/usr/bin/env python3
"""Density and integrator common modes at one input common mode"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import AVERAGE, SETTLE, MeasureError, column, ones_density, read_table, rising_edges, values_at  # noqa: E402

# read just ahead of each phase's falling edge, where the integrator has settled
LEAD = 5e-9


def phase_end_mean(time, phase, signal, vdd, start, settle=SETTLE, count=AVERAGE):
    """Mean of signal just before each falling edge of phase, over count clocks after settle clocks."""
    falls = rising_edges(time, -phase, -vdd / 2, start)
    if len(falls) < settle + count:
        raise MeasureError(f"only {len(falls)} phase ends after {start * 1e6:g} us, {settle + count} needed")
    return float(np.mean(values_at(time, signal, falls[settle:settle + count] - LEAD)))


def input_cm(path, vdd, start):
    table = read_table(path)
    time, clock, output = (column(table, name) for name in ("time", "v(clk)", "v(dout)"))
    p1, p2, cm1, cm2 = (column(table, name) for name in ("v(xdut.p1)", "v(xdut.p2)", "cm1", "cm2"))
    density = ones_density(time, clock, output, vdd, start)

    # int1 integrates on p2 and int2 on p1
    return {"density": density, "cm1_v": phase_end_mean(time, p2, cm1, vdd, start),
            "cm2_v": phase_end_mean(time, p1, cm2, vdd, start)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="end of the supply ramp, s")
    args = parser.parse_args(argv)
    print(f"input_cm: reading {args.table}")
    try:
        figures = input_cm(args.table, args.vdd, args.start)
    except MeasureError as error:
        print(f"input_cm: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"input_cm: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
