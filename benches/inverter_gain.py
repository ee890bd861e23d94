#!/usr/bin/env python3
"""int1 inverter gain from the readings of the int1_gain deck"""

import argparse
import math
import sys
from pathlib import Path
from statistics import mean

HALVES = "pn"
# the low and the high step end, and the centre clocks reached from each end
ENDS = (18, 22)
CENTRES = (20, 24)
# autozero phases around the small and the large pulse pair, each up then down
CALIBRATIONS = ((25, 26, 27), (27, 28, 29))
REQUIRED = ("x1p", "x1n", "xint1.gp", "xint1.gn", "xint1.vddi")
BIAS = ("vtn", "vtp", "vbb_n", "vbb_p", "vgn", "vgp")
DEVICES = ("xn_in", "xn_cas", "xp_cas", "xp_in")
FAILED = -1e29
AUTOZERO_CLOSED = 1e-3       # gate against output at the autozero reading, V
LINEAR_PULSE = 10e-3         # largest vddi move over which the trip point is taken as linear, V


class GainError(Exception):
    """The readings are missing, garbled or give no gain."""


def read_readings(path):
    """{(clock, instant, node): volts or seconds} from lines of 'clock instant node vector = value'."""
    path = Path(path)
    if not path.is_file():
        raise GainError(f"{path} does not exist")
    readings = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        try:
            if len(words) != 6 or words[4] != "=":
                raise ValueError
            clock, instant, node, value = int(words[0]), words[1], words[2], float(words[5])
        except ValueError:
            raise GainError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if instant not in ("autozero", "end") or not math.isfinite(value):
            raise GainError(f"{path}:{number}: cannot read '{line.strip()}'")
        readings[(clock, instant, node)] = value
    if not readings:
        raise GainError(f"{path} holds no readings")
    return readings


def level(readings, clock, instant, node):
    """A reading that the deck must have made."""
    value = readings.get((clock, instant, node))
    if value is None:
        raise GainError(f"no {instant} reading of {node} at clock {clock}")
    if value < FAILED:
        raise GainError(f"the {instant} reading of {node} at clock {clock} failed")
    return value


def optional(readings, clock, node):
    """An end reading that an extracted netlist may lack, or None."""
    value = readings.get((clock, "end", node))
    return None if value is None or value < FAILED else value


def autozero_closed(readings, clock):
    for half in HALVES:
        gap = level(readings, clock, "autozero", f"x1{half}") - level(readings, clock, "autozero", f"xint1.g{half}")
        if abs(gap) > AUTOZERO_CLOSED:
            raise GainError(f"half {half} at clock {clock} has its output {gap * 1e3:.2f} mV off its gate at the autozero reading, "
                            "so the autozero switch was open")


def supply_shifts(readings):
    """Each pulse pair's vddi move and each half's trip-point move per volt of vddi.

    A pair moves vddi up and then down, so a steady drift of the trip point between the three autozero phases cancels.
    """
    calibrations = []
    for clocks in CALIBRATIONS:
        for clock in clocks:
            autozero_closed(readings, clock)

        def bend(node):
            first, middle, last = (level(readings, clock, "autozero", node) for clock in clocks)
            return (middle - first) - (last - middle)

        pulse = bend("xint1.vddi")
        if pulse == 0:
            raise GainError(f"the vddi pulses between clocks {clocks[0]} and {clocks[-1]} did not move vddi")
        calibrations.append((pulse / 2, {half: bend(f"xint1.g{half}") / pulse for half in HALVES}))
    return calibrations


def supply_change(readings, clock):
    return level(readings, clock, "end", "xint1.vddi") - level(readings, clock, "autozero", "xint1.vddi")


def error(readings, clock, half, shift):
    """The gate's change from its own autozero level to the end of p2, less the trip point's move with vddi in between."""
    gate = level(readings, clock, "end", f"xint1.g{half}") - level(readings, clock, "autozero", f"xint1.g{half}")
    return gate - shift * supply_change(readings, clock)


def gains(readings):
    """Each half's gain from the centre to each step end, with each clock's gate read against its own autozero."""
    calibrations = supply_shifts(readings)
    figures = {}
    for index, (pulse, shifts) in enumerate(calibrations, start=1):
        figures[f"vddi_pulse_{index}_mv"] = pulse * 1e3
        for half in HALVES:
            figures[f"vddi_shift_{index}_{half}"] = shifts[half]
    lowest = math.inf
    for read in ENDS + CENTRES:
        if level(readings, read, "end", "time") <= level(readings, read, "autozero", "time"):
            raise GainError(f"clock {read} ends before its autozero")
        autozero_closed(readings, read)
    for clock in ENDS:
        # take the largest pulse within the linear range, which must move vddi by more than the supply change that it corrects
        corrected = supply_change(readings, clock) - mean(supply_change(readings, centre) for centre in CENTRES)
        linear = [index for index, (pulse, _) in enumerate(calibrations, start=1) if abs(pulse) <= LINEAR_PULSE]
        if not linear:
            raise GainError(f"every vddi pulse moved vddi by more than {LINEAR_PULSE * 1e3:.0f} mV")
        index = max(linear, key=lambda index: abs(calibrations[index - 1][0]))
        pulse, shifts = calibrations[index - 1]
        if abs(pulse) < abs(corrected):
            raise GainError(f"the vddi pulse moved vddi by {abs(pulse) * 1e6:.1f} uV, less than the {abs(corrected) * 1e6:.1f} uV "
                            f"that it corrects at clock {clock}, so the supply sensitivity is not known well enough")
        figures[f"calibration_{clock}"] = index

        # each end against the mean of the centre clocks, whose memories of the two ends cancel
        for half in HALVES:
            swing = level(readings, clock, "end", f"x1{half}") - mean(level(readings, centre, "end", f"x1{half}") for centre in CENTRES)
            if swing == 0:
                raise GainError(f"half {half} at clock {clock} has its output at the centre, so it gives no gain")
            centre_errors = [error(readings, centre, half, shifts[half]) for centre in CENTRES]
            change = error(readings, clock, half, shifts[half]) - mean(centre_errors)
            # the two centre clocks should agree but for their memories of the ends, so their difference is the least
            # gate change that the reading resolves
            resolution = abs(centre_errors[0] - centre_errors[1])
            resolved = abs(change) >= resolution
            # an inverter moves its gate against its output, so a resolved change of the same sign is no gain
            if resolved and swing * change >= 0:
                raise GainError(f"half {half} at clock {clock} has its gate on the output's side of the trip point, "
                                f"by {abs(change) * 1e6:.1f} uV against a resolution of {resolution * 1e6:.1f} uV, so it gives no gain")
            if resolved:
                gain_db = 20 * math.log10(-swing / change)
            else:
                # an unresolved change gives no sign, and the gate moved by at most its size and the resolution together
                gain_db = 20 * math.log10(abs(swing) / (abs(change) + resolution))
            lowest = min(lowest, gain_db)
            figures[f"gain_{clock}_{half}_db"] = gain_db
            figures[f"resolved_{clock}_{half}"] = int(resolved)
            figures[f"resolution_{clock}_{half}_uv"] = resolution * 1e6
            figures[f"swing_{clock}_{half}"] = swing
            figures[f"input_{clock}_{half}_uv"] = change * 1e6
            figures[f"supply_term_{clock}_{half}_uv"] = shifts[half] * corrected * 1e6
            trip_move = level(readings, clock, "autozero", f"xint1.g{half}") - mean(level(readings, centre, "autozero", f"xint1.g{half}") for centre in CENTRES)
            figures[f"trip_move_{clock}_{half}_uv"] = trip_move * 1e6

        # supply and output common mode
        supply = level(readings, clock, "end", "xint1.vddi")
        figures[f"vddi_{clock}"] = supply
        figures[f"vddi_change_{clock}_uv"] = (supply - level(readings, clock, "autozero", "xint1.vddi")) * 1e6
        figures[f"common_mode_{clock}"] = (level(readings, clock, "end", "x1p") + level(readings, clock, "end", "x1n")) / 2

        # stacked devices and bias nets where the netlist has them
        for half in HALVES:
            output = level(readings, clock, "end", f"x1{half}")
            drain_n, drain_p = optional(readings, clock, f"xint1.dn_{half}"), optional(readings, clock, f"xint1.dp_{half}")
            if drain_n is None or drain_p is None:
                continue
            stack = {"xn_in": drain_n, "xn_cas": output - drain_n, "xp_cas": drain_p - output, "xp_in": supply - drain_p}
            figures[f"vds_ncas_{clock}_{half}"] = stack["xn_cas"]
            figures[f"vds_pcas_{clock}_{half}"] = stack["xp_cas"]
            for device in DEVICES:
                vdsat = optional(readings, clock, f"vdsat.{half}.{device}")
                if vdsat is not None:
                    figures[f"vdsat_{device}_{clock}_{half}"] = abs(vdsat)
                    figures[f"spare_{device}_{clock}_{half}"] = stack[device] - abs(vdsat)
        for node in BIAS:
            value = optional(readings, clock, f"xint1.{node}")
            if value is not None:
                figures[f"{node}_{clock}"] = value
    for read in ENDS + CENTRES:
        for half in HALVES:
            figures[f"gate_{read}_{half}_uv"] = error(readings, read, half, 0.0) * 1e6
    for centre in CENTRES:
        figures[f"centre_offset_{centre}_mv"] = (level(readings, centre, "end", "x1p") - level(readings, centre, "end", "x1n")) / 2 * 1e3
    figures["min_db"] = lowest
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("readings", help="the deck's int1_gain_readings.txt")
    args = parser.parse_args(argv)
    try:
        figures = gains(read_readings(args.readings))
    except GainError as error:
        print(f"int1_gain: {error}; no figure printed", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
