"""Noise estimate tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

CASES = Path(__file__).parent / "cases"
KT_85 = noise.BOLTZMANN * 358.15
INTERVAL = 253e-9
CORNER = 10e6
FREQUENCY = np.logspace(1, 11, 201)


def values(**changes):
    """A run of the first cut's capacitors at 85 C with no booster sensitivity."""
    table = {"temperature": 85, "osr": 250, "period": 500e-9, "autozero_interval": INTERVAL}
    for half in noise.HALVES:
        table.update({f"cs1_{half}": 1.5e-12, f"ci1_{half}": 7.5e-12, f"cm1_{half}": 1.5e-12, f"cc1_{half}": 0.6e-12,
                      f"cg1_{half}": 0.1e-12, f"cp1_{half}": 0.01e-12,
                      f"cs2_{half}": 0.5e-12, f"ci2_{half}": 1e-12, f"cm2_{half}": 0.5e-12, f"cc2_{half}": 0.2e-12,
                      f"cd2_{half}": 0.1e-12})
        for booster in noise.BOOSTERS:
            table.update({f"shift1_{half}{booster}": 200e-15, f"fly1_{half}{booster}": 100e-15,
                          f"sensitivity1_{half}{booster}": 0.0})
    table.update(changes)
    return table


def write_values(path, table, complete=True):
    lines = [f"{name} {value:.9e}" for name, value in table.items()]
    if complete:
        lines.append("complete 1")
    path.write_text("\n".join(lines) + "\n")


def write_raw(path, columns, plot=noise.SPECTRUM_PLOT):
    """An ngspice binary raw file of (name, column) pairs, frequency first."""
    points = len(columns[0][1])
    header = ["Title: test", "Date: today", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(columns)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
               for index, (name, _) in enumerate(columns)]
    data = np.column_stack([column for _, column in columns]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def lorentzian(density):
    """A one-pole density in V/sqrt(Hz) with the given low-frequency power density in V^2/Hz."""
    return np.sqrt(density / (1 + (FREQUENCY / CORNER) ** 2))


def spectra(inverter=None, rest=None, reference=None, flicker=None, device=None, k1=0.2, extra=0.0):
    """Spectra of an inverter device, an fb switch, a reference switch and a capacitor's series resistor."""
    inverter = lorentzian(1e-16) if inverter is None else inverter
    flicker = lorentzian(1e-16) if flicker is None else flicker
    rest = lorentzian(1e-16) if rest is None else rest
    reference = lorentzian(1e-16) if reference is None else reference
    series = np.full_like(FREQUENCY, 1e-11)
    zero = np.zeros_like(FREQUENCY)
    device = np.sqrt(inverter ** 2 + flicker ** 2) if device is None else device
    devices = [
        ("onoise_n.xint1.xinv_p.xn_in.nsg13_lv_nmos", device,
         [("flicker", zero), ("flicker", flicker), ("idid", inverter)]),
        ("onoise_n.xint1.xfb_p1.xn.nsg13_lv_nmos", rest, [("flicker", zero), ("flicker", rest)]),
        ("onoise_n.xint1.xrefp_p1.xp.nsg13_lv_pmos", reference, [("idid", reference)]),
        ("onoise_r.xint1.xci_p1.r1", series, [("thermal", series)]),
    ]
    output = np.sqrt(sum(total ** 2 for _, total, _ in devices) + extra)
    columns = [("frequency", FREQUENCY), ("inoise_spectrum", output / k1)]
    for name, total, generators in devices:
        columns.append((name, total))
        columns += [(f"{name}_{generator}", column) for generator, column in generators]
    columns.append(("onoise_spectrum", output))
    return columns


def expected_powers(thermal=1e-16, flicker=1e-16, rest=1e-16, k1=0.2, osr=250):
    """Closed forms of the inverter and network terms for the Lorentzian spectra."""
    reset = 1 / (2 * math.pi * INTERVAL)
    above_reset = CORNER * (math.pi / 2 - math.atan(reset / CORNER))
    weighted = 2 * math.pi * CORNER / 2 * (1 - math.exp(-2 * math.pi * CORNER * INTERVAL))
    inverter_power = thermal * above_reset + flicker * weighted
    rest_power = rest * above_reset
    return inverter_power / (k1 ** 2 * osr), rest_power / (k1 ** 2 * osr)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, text = line.split(" = ")
            found[name] = float(text)
    return found


def run(tmp_path, capsys, table=None, columns=None):
    write_values(tmp_path / "values.txt", table or values())
    write_raw(tmp_path / "spectra.raw", columns or spectra())
    status = noise.main([str(tmp_path / "values.txt"), str(tmp_path / "spectra.raw")])
    return status, figures(capsys.readouterr().out)


def test_sampling_term_is_the_kt_c_of_cs1_once():
    print("checking kT/Cs1 of the sampling phase, both halves, for 1.5 pF at 85 C")
    terms, k1 = noise.kt_terms(values())
    assert k1 == pytest.approx(0.2)
    assert noise.microvolts(terms["sampling"]) == pytest.approx(5.14, abs=0.01)
    assert terms["sampling"] == pytest.approx(2 * KT_85 / (1.5e-12 * 250), rel=1e-9)


def test_cmfb_reset_is_its_own_term():
    print("checking kT (Ccm + Cp)/Cs1^2 with unequal Ccm and Cp in both orders")
    one, _ = noise.kt_terms(values(cm1_p=1.5e-12, cp1_p=0.1e-12, cm1_n=1.5e-12, cp1_n=0.1e-12))
    assert one["cmfb"] == pytest.approx(2 * KT_85 * 1.6e-12 / (1.5e-12 ** 2 * 250), rel=1e-9)
    other, _ = noise.kt_terms(values(cm1_p=0.1e-12, cp1_p=1.5e-12, cm1_n=0.1e-12, cp1_n=1.5e-12))
    assert other["cmfb"] == pytest.approx(one["cmfb"], rel=1e-9)
    none, _ = noise.kt_terms(values(cm1_p=1e-30, cp1_p=1e-30, cm1_n=1e-30, cp1_n=1e-30))
    assert none["cmfb"] < 1e-6 * one["cmfb"]


def test_autozero_term_carries_the_noise_gain():
    print("checking the autozero kT/C with and without CMFB capacitors and gate capacitance")
    plain, _ = noise.kt_terms(values(cm1_p=1e-30, cm1_n=1e-30, cg1_p=0, cg1_n=0, cp1_p=0, cp1_n=0))
    assert plain["autozero"] == pytest.approx(2 * KT_85 / (0.6e-12 * 250), rel=1e-6)
    loaded, _ = noise.kt_terms(values(cg1_p=0, cg1_n=0, cp1_p=0, cp1_n=0))
    assert loaded["autozero"] == pytest.approx(4 * plain["autozero"], rel=1e-6)
    gated, _ = noise.kt_terms(values(cg1_p=0, cg1_n=0.2e-12, cp1_p=0, cp1_n=0))
    # (1 + S/Cc1)^2 = 36 for S = 3 pF and Cc1 = 0.6 pF
    extra = KT_85 * 0.2e-12 * 36 / (1.5e-12 ** 2 * 250)
    assert gated["autozero"] - loaded["autozero"] == pytest.approx(extra, rel=1e-6)


def test_reset_powers_match_the_capacitance_matrix():
    print("comparing the closed forms with kT times the capacitance matrix of the released nodes")
    cs1, ccm, cc1, cg, cp = 1.5e-12, 0.8e-12, 2.9e-12, 0.13e-12, 0.02e-12
    summing = cs1 + ccm + cp
    matrix = KT_85 * np.array([[summing + cc1, -cc1], [-cc1, cc1 + cg]])
    weights = np.array([1, 1 + summing / cc1]) / cs1
    powers = noise.reset_powers(KT_85, cs1, ccm, cc1, cg, cp)
    assert sum(powers.values()) == pytest.approx(weights @ matrix @ weights, rel=1e-9)
    assert powers["sampling"] == pytest.approx(KT_85 / cs1, rel=1e-9)


def test_refresh_term_follows_the_sensitivity():
    print("checking the refresh term of one booster")
    quiet, _ = noise.kt_terms(values())
    assert quiet["refresh"] == 0
    one, _ = noise.kt_terms(values(sensitivity1_pn=0.5))
    share = KT_85 * 100e-15 / (200e-15 * 300e-15)
    gain = (1.5 + 1.5 + 0.01) / 1.5
    assert one["refresh"] == pytest.approx((gain * 0.5) ** 2 * share / 250, rel=1e-6)


def test_int2_is_shaped_by_int1():
    print("checking the first-order shaping of int2's input")
    assert noise.shaped_fraction(250) == pytest.approx(math.pi ** 2 / (3 * 250 ** 3), rel=1e-3)
    terms, _ = noise.kt_terms(values())
    at_int2 = 2 * (2 * KT_85 / 0.5e-12 + KT_85 * 0.5e-12 / 0.5e-12 ** 2 + 4 * KT_85 / 0.2e-12
                   + KT_85 * 0.1e-12 / 0.5e-12 ** 2)
    assert terms["int2"] == pytest.approx(at_int2 * noise.shaped_fraction(250) / 0.04, rel=1e-6)


def test_white_density_integrates_over_its_band():
    print("integrating 10 nV/sqrt(Hz) from 10 Hz to 10 MHz")
    frequency = np.logspace(1, 7, 121)
    density = np.full_like(frequency, 1e-16)
    assert noise.band_power(frequency, density) == pytest.approx(1e-16 * (1e7 - 10), rel=1e-9)
    assert noise.band_power(frequency, density, lowest=1e6) == pytest.approx(1e-16 * 9e6, rel=1e-9)


def test_autozero_weight_doubles_white_noise_and_removes_drift():
    print("weighting a wide white band and a low-frequency band by 4 sin^2(pi f T)")
    frequency = np.logspace(1, 10, 181)
    white = np.full_like(frequency, 1e-16)
    weighted = noise.band_power(frequency, white, INTERVAL)
    assert weighted == pytest.approx(2 * noise.band_power(frequency, white), rel=0.01)
    drift = np.where(frequency < 1e4, 1e-12 / frequency, 0.0)
    assert noise.band_power(frequency, drift, INTERVAL) < 1e-4 * noise.band_power(frequency, drift)


def test_estimate_of_known_spectra(tmp_path, capsys):
    print("running the estimate on Lorentzian spectra with known integrals")
    status, found = run(tmp_path, capsys)
    assert status == 0
    inverter, rest = expected_powers()
    terms, _ = noise.kt_terms(values())
    assert found["inverter_integration_uvrms"] == pytest.approx(noise.microvolts(inverter), rel=0.01)
    assert found["network_integration_uvrms"] == pytest.approx(noise.microvolts(rest), rel=0.01)
    assert found["reference_switch_integration_uvrms"] == pytest.approx(noise.microvolts(rest), rel=0.01)
    assert found["k1_network"] == pytest.approx(0.2, rel=1e-3)
    assert found["noise_gain"] == pytest.approx(3.01 / 1.5, abs=0.001)
    total = inverter + 2 * rest + sum(terms.values())
    assert found["in_uvrms"] == pytest.approx(noise.microvolts(total), rel=0.01)


def test_inverter_flicker_is_weighted_and_its_white_noise_is_not(tmp_path, capsys):
    print("moving the same density between the inverter's flicker, its white noise and the rest of the network")
    loud, quiet = lorentzian(1e-15), lorentzian(1e-20)
    _, flicker_only = run(tmp_path, capsys, columns=spectra(inverter=quiet, flicker=loud, rest=quiet))
    _, thermal_only = run(tmp_path, capsys, columns=spectra(inverter=loud, flicker=quiet, rest=quiet))
    _, rest_only = run(tmp_path, capsys, columns=spectra(inverter=quiet, flicker=quiet, rest=loud))
    flicker, _ = expected_powers(thermal=1e-20, flicker=1e-15)
    thermal, rest = expected_powers(thermal=1e-15, flicker=1e-20, rest=1e-15)
    assert flicker / rest == pytest.approx(2.08, abs=0.01)
    assert flicker_only["inverter_integration_uvrms"] == pytest.approx(noise.microvolts(flicker), rel=0.01)
    assert thermal_only["inverter_integration_uvrms"] == pytest.approx(noise.microvolts(thermal), rel=0.01)
    assert thermal_only["inverter_integration_uvrms"] == pytest.approx(
        rest_only["network_integration_uvrms"], rel=0.01)


def test_spectra_without_flicker_generators_fail(tmp_path, capsys):
    print("running on spectra whose inverter lists no flicker generator")
    columns = [(name.replace("nmos_flicker", "nmos_other"), column) for name, column in spectra()]
    status, found = run(tmp_path, capsys, columns=columns)
    assert status == 1
    assert "in_uvrms" not in found


def test_flicker_above_its_device_total_fails(tmp_path, capsys):
    print("running on an inverter whose flicker generator exceeds its device total")
    loud = lorentzian(1e-16)
    columns = spectra(inverter=np.zeros_like(FREQUENCY), flicker=loud, device=0.5 * loud)
    status, found = run(tmp_path, capsys, columns=columns)
    assert status == 1
    assert "in_uvrms" not in found


def test_missing_values_fail(tmp_path, capsys):
    print("running without a values file")
    write_raw(tmp_path / "spectra.raw", spectra())
    assert noise.main([str(tmp_path / "absent.txt"), str(tmp_path / "spectra.raw")]) == 1
    assert "in_uvrms" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["noise_values_garbled.txt", "noise_values_incomplete.txt"])
def test_bad_values_fail(tmp_path, capsys, case):
    print(f"running on {case}")
    write_raw(tmp_path / "spectra.raw", spectra())
    assert noise.main([str(CASES / case), str(tmp_path / "spectra.raw")]) == 1
    assert "in_uvrms" not in capsys.readouterr().out


def test_values_without_completion_mark_fail(tmp_path, capsys):
    print("running on values of a deck that stopped before noise")
    write_values(tmp_path / "values.txt", values(), complete=False)
    write_raw(tmp_path / "spectra.raw", spectra())
    assert noise.main([str(tmp_path / "values.txt"), str(tmp_path / "spectra.raw")]) == 1
    assert "in_uvrms" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["cc1_n", "cg1_p", "cp1_n"])
def test_missing_capacitor_fails(tmp_path, capsys, name):
    print(f"running on values that lack {name}")
    table = values()
    del table[name]
    status, found = run(tmp_path, capsys, table=table)
    assert status == 1
    assert "in_uvrms" not in found


def test_garbled_spectra_fail(tmp_path, capsys):
    print("running on a text file in place of the raw spectra")
    write_values(tmp_path / "values.txt", values())
    assert noise.main([str(tmp_path / "values.txt"), str(CASES / "noise_spectra_garbled.txt")]) == 1
    assert "in_uvrms" not in capsys.readouterr().out


def test_truncated_spectra_fail(tmp_path, capsys):
    print("running on raw spectra cut short")
    write_values(tmp_path / "values.txt", values())
    write_raw(tmp_path / "spectra.raw", spectra())
    content = (tmp_path / "spectra.raw").read_bytes()
    (tmp_path / "spectra.raw").write_bytes(content[:-800])
    assert noise.main([str(tmp_path / "values.txt"), str(tmp_path / "spectra.raw")]) == 1
    assert "in_uvrms" not in capsys.readouterr().out


def test_wrong_plot_fails(tmp_path, capsys):
    print("running on the integrated-noise plot in place of the spectra")
    write_values(tmp_path / "values.txt", values())
    write_raw(tmp_path / "spectra.raw", spectra(), plot="Integrated Noise")
    assert noise.main([str(tmp_path / "values.txt"), str(tmp_path / "spectra.raw")]) == 1
    assert "in_uvrms" not in capsys.readouterr().out


def test_spectra_that_do_not_add_up_fail(tmp_path, capsys):
    print("running on spectra whose devices miss part of the total")
    status, found = run(tmp_path, capsys, columns=spectra(extra=1e-16))
    assert status == 1
    assert "in_uvrms" not in found


def test_spectra_without_inverters_fail(tmp_path, capsys):
    print("running on spectra with no inverter device")
    columns = [(name.replace("xint1.xinv_p", "xint9.xinv_p"), column) for name, column in spectra()]
    status, found = run(tmp_path, capsys, columns=columns)
    assert status == 1
    assert "in_uvrms" not in found


def test_grid_that_stops_too_low_fails(tmp_path, capsys):
    print("running on spectra whose fb switch is still white at the top of the grid")
    status, found = run(tmp_path, capsys, columns=spectra(rest=np.full_like(FREQUENCY, 1e-9)))
    assert status == 1
    assert "in_uvrms" not in found


def test_wrong_network_gain_fails(tmp_path, capsys):
    print("running on a network that moves the state by half of k1")
    status, found = run(tmp_path, capsys, columns=spectra(k1=0.1))
    assert status == 1
    assert "in_uvrms" not in found


def test_inverter_grid_that_stops_too_low_fails(tmp_path, capsys):
    print("running on spectra whose inverter is still white at the top of the grid")
    status, found = run(tmp_path, capsys, columns=spectra(inverter=np.full_like(FREQUENCY, 1e-9)))
    assert status == 1
    assert "in_uvrms" not in found
