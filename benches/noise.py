#!/usr/bin/env python3
"""In-band noise estimate"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
SPECTRUM_PLOT = "Noise Spectral Density Curves"
INVERTERS = ("xint1.xinv_",)
REFERENCE_SWITCHES = ("xint1.xrefp_", "xint1.xrefn_")
CAPACITOR_SERIES = re.compile(r"^r\..*\.r1$")
HALVES = ("p", "n")
BOOSTERS = ("n", "p")


class NoiseError(Exception):
    """The bench's output does not hold what the estimate needs."""


def required_names():
    names = ["temperature", "osr", "period", "autozero_interval"]
    for half in HALVES:
        names += [f"cs1_{half}", f"ci1_{half}", f"cm1_{half}", f"cc1_{half}", f"cg1_{half}", f"cp1_{half}"]
        names += [f"cs2_{half}", f"ci2_{half}", f"cm2_{half}", f"cc2_{half}", f"cd2_{half}"]
        for booster in BOOSTERS:
            names += [f"shift1_{half}{booster}", f"fly1_{half}{booster}", f"sensitivity1_{half}{booster}"]
    return names


def read_values(path):
    """Named numbers that the deck wrote, one 'name value' pair a line, ending with 'complete 1'."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseError(f"{path}:{number}: expected a name and a value, read '{line}'")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise NoiseError(f"{path}:{number}: {name} is given twice")
        values[name] = value
    if values.get("complete") != 1:
        raise NoiseError(f"{path} does not end with the deck's completion mark, so the run stopped early")
    missing = [name for name in required_names() if name not in values]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    for name in required_names():
        if name.startswith("sensitivity"):
            if values[name] < 0:
                raise NoiseError(f"{path}: {name} is negative")
        elif name != "temperature" and values[name] <= 0:
            raise NoiseError(f"{path}: {name} must be positive")
    if values["temperature"] <= -273.15:
        raise NoiseError(f"{path}: temperature is below absolute zero")
    return values


def read_spectra(path):
    """Frequency and every vector of an ngspice binary raw file holding one noise spectrum plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not an ngspice binary raw file")
    header = content[:marker].decode("ascii", errors="replace")
    plot = re.search(r"^Plotname: (.*)$", header, re.M)
    if not plot or plot.group(1).strip() != SPECTRUM_PLOT:
        raise NoiseError(f"{path} does not hold the noise spectra plot")
    if not re.search(r"^Flags: real", header, re.M):
        raise NoiseError(f"{path} does not hold real data")
    try:
        count = int(re.search(r"^No\. Variables: (\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points: (\d+)", header, re.M).group(1))
    except AttributeError:
        raise NoiseError(f"{path}: the header gives no variable or point count") from None
    names = re.findall(r"^\t\d+\t([^\t\n]+)\t", header.split("Variables:", 1)[-1], re.M)
    if len(names) != count:
        raise NoiseError(f"{path}: the header names {len(names)} vectors but counts {count}")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise NoiseError(f"{path}: {len(data)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if names.count(name) != 1:
            raise NoiseError(f"{path} has no single vector {name}")
    frequency = table[:, names.index("frequency")]
    if points < 20 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequency grid is too short or not rising")
    return names, table


def device_spectra(names):
    """Columns of the per-device total densities, keyed by the device's name."""
    devices = {}
    current = None
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        # ngspice lists each device's total first, then its generators as TOTAL_GENERATOR
        if current is not None and name.startswith(current + "_"):
            continue
        current = name
        device = name[len("onoise_"):]
        if device in devices:
            raise NoiseError(f"the spectra list device {device} twice")
        devices[device] = index
    if not devices:
        raise NoiseError("the spectra list no device contributions; run noise with a summary count")
    return devices


def group_power(table, devices, chosen, what):
    """Summed power density of the devices for which chosen(name) is true."""
    columns = [index for device, index in devices.items() if chosen(device)]
    if not columns:
        raise NoiseError(f"no device of {what} appears in the spectra")
    return np.sum(table[:, columns] ** 2, axis=1)


def flicker_power(table, names, devices, chosen):
    """Summed flicker power density of the devices for which chosen(name) is true."""
    columns = [index for index, name in enumerate(names)
               if name.endswith("_flicker") and name[len("onoise_"):-len("_flicker")] in devices
               and chosen(name[len("onoise_"):-len("_flicker")])]
    if not columns:
        raise NoiseError("the spectra list no flicker generator of int1's inverters")
    return np.sum(table[:, columns] ** 2, axis=1)


def under(prefixes):
    """A test for devices whose instance path starts with one of the prefixes."""
    return lambda device: re.sub(r"^[a-z]\.", "", device).startswith(prefixes)


def autozero_weight(low, high, interval):
    """Mean of 4 sin^2(pi f T) over each interval from low to high."""
    span = 2 * math.pi * interval
    return 2 - (np.sin(span * high) - np.sin(span * low)) / (math.pi * interval * (high - low))


def band_power(frequency, density, interval=None, lowest=0.0):
    """Power of a density given in V^2/Hz, optionally weighted by 4 sin^2(pi f T) or cut below a frequency."""
    low, high = frequency[:-1], frequency[1:]
    power = (density[:-1] + density[1:]) / 2 * (high - low)
    if interval is not None:
        power = power * autozero_weight(low, high, interval)
    return float(np.sum(power[low >= lowest]))


def check_closed(frequency, density, interval=None, share=0.05):
    """Fail when the top decade of the grid holds more than the given share of the power."""
    total = band_power(frequency, density, interval)
    top = band_power(frequency, density, interval, lowest=frequency[-1] / 10)
    if total <= 0:
        raise NoiseError("a noise group has no power")
    if top > share * total:
        raise NoiseError(f"the top decade holds {100 * top / total:.1f}% of a group's power, so the grid stops too low")


def shaped_fraction(osr):
    """In-band share of a white sequence added at int2's input, referred through int1's (1 - z^-1) and k1 = 1."""
    return 2 / osr - 2 / math.pi * math.sin(math.pi / osr)


def noise_gain(values, half):
    """(Cs1 + Ccm + Cp)/Cs1, the gain from an error on the summing node in the integration phase to the input."""
    cs1 = values[f"cs1_{half}"]
    return (cs1 + values[f"cm1_{half}"] + values[f"cp1_{half}"]) / cs1


def reset_powers(kt, cs1, ccm, cc1, cg, cp):
    """Input-referred powers of the charge frozen on the summing node and the inverter input when p1a falls.

    The two nodes are released together, so their charges have the covariance kT times their capacitance matrix:
    kT (S + Cc1) on the summing node, kT (Cc1 + Cg) on the inverter input and -kT Cc1 between them, with
    S = Cs1 + Ccm + Cp. In the integration phase the loop returns the inverter input to its trip point, so the
    state takes the summing node's charge plus (1 + S/Cc1) times the inverter input's. The power of that sum over
    Cs1^2 is kT (S + S^2/Cc1 + Cg (1 + S/Cc1)^2) / Cs1^2, of which S holds the sampling and CMFB terms.
    """
    summing = cs1 + ccm + cp
    return {
        "sampling": kt * cs1 / cs1 ** 2,
        "cmfb": kt * (ccm + cp) / cs1 ** 2,
        "autozero": kt * (summing ** 2 / cc1 + cg * (1 + summing / cc1) ** 2) / cs1 ** 2,
    }


def kt_terms(values):
    """Input-referred in-band powers of the capacitor terms, in V^2."""
    kt = BOLTZMANN * (values["temperature"] + 273.15)
    osr = values["osr"]
    k1 = np.mean([values[f"cs1_{half}"] / values[f"ci1_{half}"] for half in HALVES])
    terms = {"sampling": 0.0, "cmfb": 0.0, "autozero": 0.0, "refresh": 0.0, "int2": 0.0}
    for half in HALVES:
        cs1 = values[f"cs1_{half}"]
        reset = reset_powers(kt, cs1, values[f"cm1_{half}"], values[f"cc1_{half}"], values[f"cg1_{half}"],
                             values[f"cp1_{half}"])
        for name, power in reset.items():
            terms[name] += power / osr

        # Take the refresh switches' kT/C that is frozen on each level shift after the autozero switch opens,
        # kT Cfly / (Cshift (Cshift + Cfly)), and move the trip point by it through the measured sensitivity.
        gain = noise_gain(values, half)
        for booster in BOOSTERS:
            shift = values[f"shift1_{half}{booster}"]
            fly = values[f"fly1_{half}{booster}"]
            sensitivity = values[f"sensitivity1_{half}{booster}"]
            terms["refresh"] += (gain * sensitivity) ** 2 * kt * fly / (shift * (shift + fly)) / osr

        # refer int2's kT/C of both phases, its CMFB reset, autozero and DAC to x1, then through int1's shaping
        cs2 = values[f"cs2_{half}"]
        gain2 = 1 + values[f"cm2_{half}"] / cs2
        at_int2 = (2 * kt / cs2 + kt * values[f"cm2_{half}"] / cs2 ** 2 + gain2 ** 2 * kt / values[f"cc2_{half}"]
                   + kt * values[f"cd2_{half}"] / cs2 ** 2)
        terms["int2"] += at_int2 * shaped_fraction(osr) / k1 ** 2
    return terms, k1


def network_terms(values, names, table, k1):
    """Input-referred in-band powers from the integration-phase spectra, in V^2, and the network's k1."""
    frequency = table[:, names.index("frequency")]
    output = table[:, names.index("onoise_spectrum")]
    inputs = table[:, names.index("inoise_spectrum")]
    total = output ** 2
    devices = device_spectra(names)
    summed = np.sum(table[:, list(devices.values())] ** 2, axis=1)
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise NoiseError("the device contributions do not add up to the total spectrum")
    inverters = group_power(table, devices, under(INVERTERS), "int1's inverters")
    flicker = flicker_power(table, names, devices, under(INVERTERS))
    if np.any(flicker > 1.01 * inverters):
        raise NoiseError("the inverters' flicker generators exceed their devices' totals")
    thermal = np.clip(inverters - flicker, 0, None)
    references = group_power(table, devices, under(REFERENCE_SWITCHES), "int1's reference switches")

    # Leave out the series resistor inside each cap_cmim, because its noise shows across the terminals without
    # moving charge and grows with the grid's top frequency.
    rest = group_power(
        table, devices,
        lambda device: not (under(INVERTERS + REFERENCE_SWITCHES)(device) or CAPACITOR_SERIES.match(device)),
        "the rest of the network")
    interval = values["autozero_interval"]
    check_closed(frequency, thermal)
    check_closed(frequency, flicker, interval)
    check_closed(frequency, rest)
    scale = 1 / (k1 ** 2 * values["osr"])

    # Integrate every white part from 1/(2 pi T), T from the autozero sample to the end of the integration
    # phase, because it is sampled once at the end of the phase and below that frequency it is leakage into nodes
    # that every clock resets. The inverters' white noise of the autozero phase is part of the autozero kT/C, so
    # only their flicker is weighted by 4 sin^2(pi f T), which is what autozeroing leaves of it.
    reset = 1 / (2 * math.pi * interval)
    terms = {
        "inverter": (band_power(frequency, thermal, lowest=reset) + band_power(frequency, flicker, interval)) * scale,
        "network": band_power(frequency, rest, lowest=reset) * scale,
        "reference_switch": band_power(frequency, references, lowest=reset) * scale,
    }
    nearest = int(np.argmin(np.abs(np.log(frequency / 1e3))))
    if inputs[nearest] <= 0:
        raise NoiseError("the input-referred spectrum is zero, so the network's gain is unknown")
    return terms, float(output[nearest] / inputs[nearest])


def microvolts(power):
    return 1e6 * math.sqrt(power)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="noise_values.txt written by the deck")
    parser.add_argument("spectra", help="noise_spectra.raw written by the deck")
    arguments = parser.parse_args(argv)
    try:
        print(f"noise: reading {arguments.values}")
        values = read_values(arguments.values)
        print(f"noise: reading {arguments.spectra}")
        names, table = read_spectra(arguments.spectra)
        print("noise: integrating the spectra and adding the kT/C terms")
        capacitor, k1 = kt_terms(values)
        network, k1_network = network_terms(values, names, table, k1)
    except NoiseError as error:
        print(f"noise: {error}; no figure is printed", file=sys.stderr)
        return 1

    if abs(k1_network / k1 - 1) > 0.1:
        print(f"noise: the integration-phase network moves the state by {k1_network:.4f} per volt of reference, "
              f"not k1 = {k1:.4f}, so the operating point is wrong; no figure is printed", file=sys.stderr)
        return 1
    # name each term after the phase in which its noise is frozen
    terms = {
        "cs1_sampling": capacitor["sampling"],
        "cmfb_reset_sampling": capacitor["cmfb"],
        "autozero_sampling": capacitor["autozero"],
        "refresh_sampling": capacitor["refresh"],
        "inverter_integration": network["inverter"],
        "reference_switch_integration": network["reference_switch"],
        "network_integration": network["network"],
        "int2_both_phases": capacitor["int2"],
    }
    print(f"temperature_c = {values['temperature']:.1f}")
    print(f"k1 = {k1:.4f}")
    print(f"k1_network = {k1_network:.4f}")
    print(f"noise_gain = {np.mean([noise_gain(values, half) for half in HALVES]):.3f}")
    for name in ("cs1", "cm1", "cc1", "cg1", "cp1"):
        print(f"{name}_pf = {1e12 * np.mean([values[f'{name}_{half}'] for half in HALVES]):.4f}")
    for name, power in terms.items():
        print(f"{name}_uvrms = {microvolts(power):.3f}")
    print("noise: the autozero term holds the autozero switch and the autozero-phase inverter together, as the "
          "kT/C of the summing node and the inverter input released at once; the inverter term holds the "
          "integration phase's white noise once and the flicker that autozeroing leaves")
    print("noise: left out are int2's inverter noise, since int2 integrates in the phase that is not analysed, "
          "and any sampling-phase noise of the inverters beyond kT/C")
    print(f"in_uvrms = {microvolts(sum(terms.values())):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
