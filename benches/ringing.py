#!/usr/bin/env python3
"""Phase margin from kick responses"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, read_table  # noqa: E402

WINDOW = 120e-9           # the kick lasts 125 ns and ends before the advanced phase falls
REGULATOR_WINDOW = 800e-9  # the floor loop's dominant pole is the vddi decoupling, so it rings slower
FLOOR = 0.005             # overshoot below this share of the first swing is not told from none
SMALLEST = 1e-4           # V, a kick response below this did not arrive
TAIL = 0.2                # share of the window that gives the final value


def damping_ratio(overshoot):
    """Damping ratio of the second-order system whose step overshoot is this share of the step."""
    if not 0 < overshoot < 1:
        raise MeasureError(f"overshoot ratio {overshoot:g} lies outside (0, 1)")
    decrement = math.log(overshoot)
    return -decrement / math.hypot(math.pi, decrement)


def phase_margin(zeta):
    """Phase margin in degrees of the two-pole loop whose closed loop has this damping ratio."""
    if zeta <= 0:
        return 0.0
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def kick_time(time, kick):
    """Time at which the kick first passes half of its largest value."""
    level = 0.5 * np.max(np.abs(kick))
    if not level > 0:
        raise MeasureError("the kick never steps")
    above = np.abs(kick) >= level
    index = int(np.argmax(above))
    if index == 0:
        raise MeasureError("the kick is already applied at the start of the run")
    before, after = abs(kick[index - 1]), abs(kick[index])
    return float(time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before))


def ringing(time, response, start, window=WINDOW, floor=FLOOR):
    """Overshoot ratio and phase margin of a response that begins at start.

    The final value is the mean of the last TAIL of the window. The first swing is the largest
    distance from it, and the overshoot the largest distance on the other side after that
    swing. Their ratio gives the damping of the two-pole loop that rings the same way. Below
    floor it is taken as floor, so a well-damped loop reads as the margin at floor and never
    more.
    """
    inside = (time >= start) & (time <= start + window)
    if np.count_nonzero(inside) < 50:
        raise MeasureError(f"only {np.count_nonzero(inside)} points in the window at {start * 1e9:.1f} ns")
    moment, value = time[inside], response[inside]
    tail = moment >= start + (1 - TAIL) * window
    final = float(np.mean(value[tail]))
    error = value - final
    first = int(np.argmax(np.abs(error)))
    swing = abs(error[first])
    sign = np.sign(error[first])
    if swing < SMALLEST:
        raise MeasureError(f"the response at {start * 1e9:.1f} ns is only {swing * 1e6:.1f} uV")
    if np.max(np.abs(error[tail])) > 0.02 * swing:
        raise MeasureError(f"the response at {start * 1e9:.1f} ns is still moving at the end of its window")

    # overshoot against the first swing
    overshoot = float(np.max(-sign * error[first:]))
    ratio = overshoot / swing
    ratio = max(ratio, floor)
    if ratio >= 1:
        return ratio, 0.0
    return ratio, phase_margin(damping_ratio(ratio))


def cases(quiet, kicked):
    """Names of the kicked responses, each with its kick column in both runs."""
    names = sorted(name[len("resp_"):] for name in kicked if name.startswith("resp_"))
    if not names:
        raise MeasureError("no response column (resp_NAME)")
    for name in names:
        for table in (quiet, kicked):
            column(table, f"resp_{name}")
            column(table, f"kick_{name}")
        if np.max(np.abs(column(quiet, f"kick_{name}"))) > 1e-3 * np.max(np.abs(column(kicked, f"kick_{name}"))):
            raise MeasureError(f"the quiet run has a kick on {name}")
    return names


def margins(quiet, kicked, window=WINDOW, floor=FLOOR, regulator_window=REGULATOR_WINDOW):
    """Phase margin of every case, from the difference between the kicked and the quiet run.

    Returns the judged cases and, apart, the reason why each other case could not be judged.
    """
    results, failures = {}, {}
    time = column(kicked, "time")
    main_window = window
    for name in cases(quiet, kicked):
        window = regulator_window if name.startswith("regulator") else main_window
        start = kick_time(time, column(kicked, f"kick_{name}"))
        for table in (quiet, kicked):
            if column(table, "time")[-1] < start + window:
                raise MeasureError(f"the run ends before the window of {name} does")
        grid = np.linspace(start, start + window, 2601)
        difference = (np.interp(grid, time, column(kicked, f"resp_{name}"))
                      - np.interp(grid, column(quiet, "time"), column(quiet, f"resp_{name}")))
        try:
            results[name] = (start,) + ringing(grid, difference, start, window, floor)
        except MeasureError as error:
            failures[name] = str(error)
    return results, failures


class Unjudged(MeasureError):
    """A case of the group was measured but could not be judged."""


def worst(results, failures, prefix, phase=""):
    """Name and margin of the weakest case whose name starts with prefix and holds phase.

    A group with a case that could not be judged has no worst case.
    """
    def chosen(table):
        return {name: value for name, value in table.items() if name.startswith(prefix) and phase in name}
    unjudged = chosen(failures)
    if unjudged:
        raise Unjudged(f"{', '.join(sorted(unjudged))} not judged")
    judged = chosen(results)
    if not judged:
        raise MeasureError(f"no case starts with {prefix}" + (f" in the {phase} phase" if phase else ""))
    name = min(judged, key=lambda key: judged[key][2])
    return name, judged[name][2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("quiet", type=Path)
    parser.add_argument("kicked", type=Path)
    parser.add_argument("--window", type=float, default=WINDOW)
    parser.add_argument("--regulator-window", type=float, default=REGULATOR_WINDOW)
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.quiet} and {args.kicked}")
        quiet, kicked = read_table(args.quiet), read_table(args.kicked)
        results, failures = margins(quiet, kicked, args.window, regulator_window=args.regulator_window)
        time = column(kicked, "time")
        first = min(start for start, _, _ in results.values()) if results else time[-1]
        operating = {f"{node}_at_first_kick": float(np.interp(first, time, column(kicked, node)))
                     for node in ("vddi1", "vddi2", "x1p", "x1n", "x2p", "x2n")}
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not results:
        print("error: no kick response could be judged", file=sys.stderr)
        return 1

    # report each case, then the worst of each group
    for name, reason in failures.items():
        print(f"error: {name}: {reason}", file=sys.stderr)
    for name, (start, ratio, margin) in results.items():
        print(f"kick {name} at {start * 1e9:.1f} ns: overshoot {ratio:.4f}")
        print(f"pm_{name} = {margin:.4g}")
    for group in ("main", "booster"):
        for phase in ("integration", "autozero", ""):
            figure = f"{group}_{phase}_pm_deg" if phase else f"{group}_pm_deg"
            try:
                name, margin = worst(results, failures, group, phase)
            except Unjudged as error:
                print(f"error: {figure} not printed: {error}", file=sys.stderr)
                continue
            except MeasureError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            print(f"{figure} = {margin:.6g}")
            if not phase:
                print(f"worst {group} loop: {name}")

    # floor loops, where the run holds them
    if any(name.startswith("regulator") for name in list(results) + list(failures)):
        try:
            name, margin = worst(results, failures, "regulator")
            print(f"regulator_pm_deg = {margin:.6g}")
            print(f"worst regulator loop: {name}")
        except Unjudged as error:
            print(f"error: regulator_pm_deg not printed: {error}", file=sys.stderr)
    for name, value in operating.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
