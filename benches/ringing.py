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
RESOLVED = 2e-5           # V, the least overshoot whose own decrement is read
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
    distance from it, the overshoot the largest distance on the other side after that swing,
    and the swing back the largest distance on the first side after the overshoot. The ratio
    is the larger of overshoot over first swing and swing back over overshoot, so a second
    mode that rings longer than the first swing shows. Below floor it is taken as floor, so a
    well-damped loop reads as the margin at floor and never more.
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

    # overshoot, then the swing back
    over_index = first + int(np.argmax(-sign * error[first:]))
    overshoot = float(-sign * error[over_index])
    ratio = overshoot / swing
    if overshoot >= max(RESOLVED, 0.05 * swing) and not tail[over_index]:
        back = float(np.max(sign * error[over_index:][~tail[over_index:]]))
        ratio = max(ratio, back / overshoot)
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
    """Phase margin of every case, from the difference between the kicked and the quiet run."""
    results = {}
    main_window = window
    for name in cases(quiet, kicked):
        window = regulator_window if name.startswith("regulator") else main_window
        time = column(kicked, "time")
        start = kick_time(time, column(kicked, f"kick_{name}"))
        grid = np.linspace(start, start + window, 2601)
        for table in (quiet, kicked):
            if column(table, "time")[-1] < start + window:
                raise MeasureError(f"the run ends before the window of {name} does")
        difference = (np.interp(grid, time, column(kicked, f"resp_{name}"))
                      - np.interp(grid, column(quiet, "time"), column(quiet, f"resp_{name}")))
        results[name] = (start,) + ringing(grid, difference, start, window, floor)
    return results


def worst(results, prefix):
    """The case with the smallest margin among those whose name starts with prefix."""
    chosen = {name: value for name, value in results.items() if name.startswith(prefix)}
    if not chosen:
        raise MeasureError(f"no case starts with {prefix}")
    name = min(chosen, key=lambda key: chosen[key][2])
    return name, chosen[name][2]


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
        results = margins(quiet, kicked, args.window, regulator_window=args.regulator_window)
        for name, (start, ratio, margin) in results.items():
            print(f"kick {name} at {start * 1e9:.1f} ns: overshoot {ratio:.4f}")
            print(f"pm_{name} = {margin:.4g}")
        figures = {}
        for group in ("main", "booster"):
            for phase in ("integration", "autozero"):
                name, margin = worst({key: value for key, value in results.items() if phase in key}, group)
                figures[f"{group}_{phase}_pm_deg"] = margin
            name, margin = worst(results, group)
            print(f"worst {group} loop: {name}")
            figures[f"{group}_pm_deg"] = margin

        # Print the floor loops only where the run holds them, so a run without them gives no figure
        if any(key.startswith("regulator") for key in results):
            name, margin = worst(results, "regulator")
            print(f"worst regulator loop: {name}")
            figures["regulator_pm_deg"] = margin
        for node in ("vddi1", "vddi2", "x1p", "x1n", "x2p", "x2n"):
            first = min(start for start, _, _ in results.values())
            figures[f"{node}_at_first_kick"] = float(np.interp(first, column(kicked, "time"), column(kicked, node)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
