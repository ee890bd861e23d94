#!/usr/bin/env python3
"""Whole-modulator measurements"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

PERIOD = 500e-9           # 2 MHz clock
SETTLE = 16
AVERAGE = 128


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}") from None


def rising_edges(time, clock, threshold, after=0.0):
    """Times at which clock rises through threshold, at or after the given time."""
    above = clock >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    return edges[edges >= after]


def values_at(time, signal, moments):
    if len(moments) and (moments[0] < time[0] or moments[-1] > time[-1]):
        raise MeasureError("a sampling moment lies outside the run")
    return np.interp(moments, time, signal)


def ones_density(time, clock, output, vdd, start, settle=SETTLE, count=AVERAGE):
    """Share of ones in output, read at the clock's rising edges, over count clocks after settle clocks."""
    edges = rising_edges(time, clock, vdd / 2, start)
    if len(edges) < settle + count:
        raise MeasureError(f"only {len(edges)} clock edges after {start * 1e6:g} us, {settle + count} needed")
    levels = values_at(time, output, edges[settle:settle + count])
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise MeasureError(f"{int(undecided.sum())} samples of the output are neither 0 nor 1")
    return float(np.mean(levels > vdd / 2))


def output_timing(time, clock, output, vdd, start):
    """Worst delay of the output's changes from the nearest falling clock edge, and least time from a change to the next rising edge."""
    falls = rising_edges(time, -clock, -vdd / 2, start)
    rises = rising_edges(time, clock, vdd / 2, start)
    changes = np.sort(np.concatenate([rising_edges(time, output, vdd / 2, start), rising_edges(time, -output, -vdd / 2, start)]))
    changes = changes[changes < rises[-1]] if rises.size else changes
    if changes.size == 0 or falls.size == 0:
        raise MeasureError("the output never changes between clock edges, so its timing cannot be read")
    nearest = falls[np.argmin(np.abs(changes[:, None] - falls[None, :]), axis=1)]
    following = rises[np.searchsorted(rises, changes, side="right")]
    return float(np.max(changes - nearest)), float(np.min(following - changes))


def average_power(time, supplies, start, stop):
    """Mean power delivered by the sources, each given as (voltage, current into its + terminal)."""
    if not supplies:
        raise MeasureError("no supply given")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    total = sum(np.interp(grid, time, volts) * -np.interp(grid, time, amps) for volts, amps in supplies)
    return float(np.trapezoid(total, grid) / (stop - start))


def settled_clock(samples, tolerance, final_count=8):
    """First clock from which every row of samples (one node a row, one value a clock) stays within tolerance of its final value.

    The final value is the mean of the last final_count clocks. Raises when a node is still moving at the end.
    """
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    tolerance = np.broadcast_to(np.asarray(tolerance, dtype=float), (samples.shape[0],))
    if samples.shape[1] <= 2 * final_count:
        raise MeasureError("too few clocks to judge settling")
    final = samples[:, -final_count:].mean(axis=1)
    outside = np.abs(samples - final[:, None]) > tolerance[:, None]
    if np.any(outside[:, -final_count:]):
        raise MeasureError("a node is still moving at the end of the run")
    late = outside.any(axis=0)
    return int(np.nonzero(late)[0][-1] + 1) if late.any() else 0


def modulator_dc(path, vdd, start):
    table = read_table(path)
    time = column(table, "time")
    density = ones_density(time, column(table, "v(clk)"), column(table, "v(dout)"), vdd, start)
    edges = rising_edges(time, column(table, "v(clk)"), vdd / 2, start)
    supplies = [(column(table, f"v({name})"), column(table, f"i(v{name})")) for name in ("vdd", "refp", "refn", "vcm")]
    supplies.append((column(table, "v(ibias)"), -np.full_like(time, 1e-6)))
    power = average_power(time, supplies, edges[SETTLE], edges[SETTLE + AVERAGE - 1])
    delay, margin = output_timing(time, column(table, "v(clk)"), column(table, "v(dout)"), vdd, edges[SETTLE])
    return {"density": density, "power_uw": power * 1e6, "dout_delay_ns": delay * 1e9, "dout_margin_ns": margin * 1e9}


def startup(path, vdd, start, nodes, tolerance):
    """Clocks after the ramp until every node, read at the end of both phases, has settled."""
    table = read_table(path)
    time, clock = column(table, "time"), column(table, "v(clk)")
    rises = rising_edges(time, clock, vdd / 2, start)
    falls = rising_edges(time, -clock, -vdd / 2, start)
    count = min(len(rises), len(falls)) - 1
    if count < 2:
        raise MeasureError("too few clocks after the ramp")
    # read each node just before each edge, where the phase that ends has settled
    samples = []
    for edges in (rises, falls):
        moments = edges[1:count + 1] - 0.02 * PERIOD
        samples += [values_at(time, column(table, node), moments) for node in nodes]
    return {"clocks": settled_clock(samples, tolerance)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["modulator_dc", "startup"])
    parser.add_argument("table", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="end of the supply ramp, s")
    parser.add_argument("--node", action="append", default=[], help="startup: a node to watch, as v(name)")
    parser.add_argument("--tolerance", type=float, default=0.005, help="startup: settling band, V")
    args = parser.parse_args(argv)
    print(f"reading {args.table}")
    try:
        if args.kind == "modulator_dc":
            figures = modulator_dc(args.table, args.vdd, args.start)
        else:
            if not args.node:
                raise MeasureError("startup needs at least one --node")
            figures = startup(args.table, args.vdd, args.start, args.node, args.tolerance)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
