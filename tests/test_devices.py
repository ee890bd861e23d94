# Device table tests

import pathlib
import stat
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import devices  # noqa: E402

UT = 0.025852
SLOPE = 1.3


def ekv_current(vgs, vt, specific=2e-6, lam=0.0, vds=0.0):
    return specific * np.log1p(np.exp((vgs - vt) / (2 * SLOPE * UT))) ** 2 * (1 + lam * vds)


# gm/ID and gm

def test_gm_over_id_of_exponential():
    vgs = np.arange(0.0, 0.3 + 1e-9, 0.005)
    current = 1e-12 * np.exp(vgs / (SLOPE * UT))
    result = devices.gm_over_id(vgs, current)
    assert np.allclose(result, 1 / (SLOPE * UT), rtol=0.01)


def test_transconductance_of_square_law():
    vgs = np.arange(0.0, 1.2 + 1e-9, 0.005)
    current = 1e-4 * np.clip(vgs - 0.35, 0, None) ** 2
    above = vgs > 0.45
    gm = devices.transconductance(vgs, current)
    assert np.allclose(gm[above], 2e-4 * (vgs[above] - 0.35), rtol=0.01)


@pytest.mark.parametrize("vgs, current", [
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8]),
    ([0.0, 0.1, 0.2], [1e-9, -1e-9, 1e-8]),
    ([0.0, 0.1, 0.2], [1e-9, np.nan, 1e-8]),
    ([0.0, 0.2, 0.1], [1e-9, 1e-8, 2e-8]),
    ([0.0, 0.1, 0.2], [1e-9, 1e-8]),
    ([0.0, 0.1], [1e-9, 1e-8]),
])
def test_gm_over_id_rejects_bad_input(vgs, current):
    with pytest.raises(ValueError):
        devices.gm_over_id(vgs, current)


# Output and gate figures

def test_output_conductance_of_linear_drain():
    current = np.array([10e-6, 20e-6])
    low = current * (1 + 0.2 * 0.38)
    high = current * (1 + 0.2 * 0.42)
    assert np.allclose(devices.output_conductance(low, high, 0.38, 0.42), current * 0.2, rtol=1e-9)


def test_output_conductance_rejects_swapped_drain_voltages():
    with pytest.raises(ValueError):
        devices.output_conductance([1e-6], [1.1e-6], 0.42, 0.38)


def test_gate_capacitance_of_known_capacitor():
    frequency = 1e6
    capacitance = np.array([3e-15, 12e-15])
    current = 2 * np.pi * frequency * capacitance * 0.5
    assert np.allclose(devices.gate_capacitance(current, frequency, amplitude=0.5), capacitance, rtol=1e-9)


def test_gate_capacitance_rejects_wrong_sign():
    with pytest.raises(ValueError):
        devices.gate_capacitance([-7.5e-8], 1e6)


@pytest.mark.parametrize("vt", [0.2, 0.35, 0.5])
def test_extrapolated_vt_of_square_law(vt):
    vgs = np.arange(0.0, 1.2 + 1e-9, 0.005)
    current = 1e-4 * np.clip(vgs - vt, 0, None) ** 2
    assert devices.extrapolated_vt(vgs, current) == pytest.approx(vt, abs=1e-3)


def test_extrapolated_vt_with_weak_inversion_tail():
    vgs = np.arange(0.0, 1.2 + 1e-9, 0.005)
    assert devices.extrapolated_vt(vgs, ekv_current(vgs, 0.3)) == pytest.approx(0.3, abs=2e-3)


def test_extrapolated_vt_rejects_flat_current():
    with pytest.raises(ValueError):
        devices.extrapolated_vt([0.0, 0.1, 0.2, 0.3], [0.0, 0.0, 0.0, 0.0])


# Switches

def test_switch_resistance_of_known_resistor():
    current = np.array([1e-3 / 2e3, 1e-3 / 150e3])
    assert np.allclose(devices.switch_resistance(1e-3, current), [2e3, 150e3], rtol=1e-9)


def test_switch_resistance_marks_leakage_open():
    result = devices.switch_resistance(1e-3, [-2e-13, 1e-13, 1e-3 / 5e3])
    assert np.isinf(result[0]) and np.isinf(result[1])
    assert result[2] == pytest.approx(5e3)


@pytest.mark.parametrize("probe, current", [(1e-3, [np.nan]), (0.0, [1e-6]), (-1e-3, [1e-6])])
def test_switch_resistance_rejects_bad_input(probe, current):
    with pytest.raises(ValueError):
        devices.switch_resistance(probe, current)


@pytest.mark.parametrize("resistance, where", [([1.0, 9.0, 3.0, 2.0], 0.4), ([2.0, 3.0, 9.0, 1.0], 0.8)])
def test_worst_resistance_finds_the_peak_in_either_order(resistance, where):
    node = [0.0, 0.4, 0.8, 1.2]
    assert devices.worst_resistance(node, resistance, 0.0, 1.2) == (9.0, where)


def test_worst_resistance_keeps_to_its_range():
    node = [0.0, 0.4, 0.8, 1.2]
    assert devices.worst_resistance(node, [50.0, 2.0, 3.0, 60.0], 0.3, 0.9) == (3.0, 0.8)
    assert devices.worst_resistance(node, [50.0, 3.0, 2.0, 60.0], 0.3, 0.9) == (3.0, 0.4)
    with pytest.raises(ValueError):
        devices.worst_resistance(node, [1.0, 2.0, 3.0, 4.0], 0.5, 0.7)


# Edges and delays

def ramps(points, stop=8e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    edges_time, edges_value = zip(*points)
    return time, np.interp(time, edges_time, edges_value)


def inverter_waves(vdd=1.2, fall_delay=30e-12, rise_delay=50e-12, rise_edge=60e-12, fall_edge=100e-12):
    edge = 40e-12
    vin_points = [(0, 0), (1e-9, 0), (1e-9 + edge, vdd), (3e-9, vdd), (3e-9 + edge, 0),
                  (5e-9, 0), (5e-9 + edge, vdd), (7e-9, vdd), (7e-9 + edge, 0), (8e-9, 0)]
    time, vin = ramps(vin_points)
    vout_points = [(0, vdd)]
    for start, rising_input in ((1e-9, True), (3e-9, False), (5e-9, True), (7e-9, False)):
        middle = start + edge / 2
        if rising_input:
            begin = middle + fall_delay - fall_edge / 2
            vout_points += [(begin, vdd), (begin + fall_edge, 0)]
        else:
            begin = middle + rise_delay - rise_edge / 2
            vout_points += [(begin, 0), (begin + rise_edge, vdd)]
    vout_points.append((8e-9, vdd))
    _, vout = ramps(vout_points)
    return time, vin, vout


def test_crossing_times_by_direction():
    time, signal = ramps([(0, 0), (1e-9, 0), (2e-9, 1.0), (3e-9, 1.0), (4e-9, 0), (5e-9, 0)])
    assert devices.crossing_times(time, signal, 0.25, True) == pytest.approx([1.25e-9], abs=1e-13)
    assert devices.crossing_times(time, signal, 0.25, False) == pytest.approx([3.75e-9], abs=1e-13)


def test_propagation_delays_keep_rise_and_fall_apart():
    time, vin, vout = inverter_waves()
    delays = devices.propagation_delays(time, vin, vout, 1.2)
    assert delays["rise"] == pytest.approx(50e-12, abs=0.5e-12)
    assert delays["fall"] == pytest.approx(30e-12, abs=0.5e-12)


def test_propagation_delays_follow_swapped_values():
    time, vin, vout = inverter_waves(fall_delay=50e-12, rise_delay=30e-12)
    delays = devices.propagation_delays(time, vin, vout, 1.2)
    assert delays["rise"] == pytest.approx(30e-12, abs=0.5e-12)
    assert delays["fall"] == pytest.approx(50e-12, abs=0.5e-12)


def test_transition_times_keep_rise_and_fall_apart():
    time, _, vout = inverter_waves(rise_edge=60e-12, fall_edge=100e-12)
    edges = devices.transition_times(time, vout, 1.2)
    assert edges["rise"] == pytest.approx(36e-12, abs=0.5e-12)
    assert edges["fall"] == pytest.approx(60e-12, abs=0.5e-12)


def test_propagation_delays_need_an_output_edge():
    time, vin, _ = inverter_waves()
    with pytest.raises(ValueError):
        devices.propagation_delays(time, vin, np.full(time.size, 1.2), 1.2)


# gm/ID index

def test_index_by_gmid_interpolates_above_the_peak():
    vgs = np.linspace(0.0, 1.0, 11)
    gmid = np.array([20.0, 25.0, 30.0, 28.0, 24.0, 20.0, 16.0, 12.0, 8.0, 6.0, 4.0])
    rows = devices.index_by_gmid(gmid, {"vgs": vgs}, [35.0, 26.0, 10.0, 3.0])
    assert [row["gm_id"] for row in rows] == [26.0, 10.0]
    assert rows[0]["vgs"] == pytest.approx(0.35)
    assert rows[1]["vgs"] == pytest.approx(0.75)


def test_index_by_gmid_rejects_a_rising_branch():
    with pytest.raises(ValueError):
        devices.index_by_gmid([10.0, 30.0, 20.0, 22.0, 5.0], {"vgs": [0, 1, 2, 3, 4]}, [15.0])


# ngspice output files

def test_read_wrdata_reads_a_sweep():
    names = [f"i(vmd{k})" for k in range(1, 5)] + [f"@n.x{k}.nsg13_lv_nmos[vth]" for k in range(1, 5)]
    data = devices.read_wrdata(CASES / "wrdata_dc.txt", names)
    assert data.shape == (3, 9)
    assert data[1, 0] == pytest.approx(0.005)
    assert data[2, 1] == pytest.approx(7.56893788e-11)


def test_read_wrdata_reads_appended_complex_runs():
    names = [f"i(vmg{k})" for k in range(1, 5) for _ in (0, 1)]
    data = devices.read_wrdata(CASES / "wrdata_ac.txt", names)
    assert data.shape == (3, 9)
    assert data[0, 2] == pytest.approx(2.71805542e-08)


@pytest.mark.parametrize("case, names", [
    ("wrdata_garbled.txt", ["i(vproben0p13)"]),
    ("wrdata_short.txt", ["i(vproben0p13)", "i(vprobep0p13)"]),
    ("wrdata_header.txt", ["v(n1)", "v(n2)"]),
    ("no_such_file.txt", ["v(n1)"]),
])
def test_read_wrdata_rejects_bad_files(case, names):
    with pytest.raises(devices.ParseError):
        devices.read_wrdata(CASES / case, names)


def test_read_wrdata_rejects_an_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" v-sweep         v(a)\n")
    with pytest.raises(devices.ParseError):
        devices.read_wrdata(path, ["v(a)"])


# Synthetic ngspice results

def write_wrdata(path, scale_name, names, columns, append=False):
    lines = [" " + " ".join([scale_name] + list(names))]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    with open(path, "a" if append else "w") as handle:
        handle.write("\n".join(lines) + "\n")


def fake_mos_run(folder, polarity, corner, vts, lam=0.1, capacitance=10e-15, sign=None):
    folder.mkdir(parents=True, exist_ok=True)
    count = len(devices.LENGTHS_UM)
    device = f"sg13_lv_{polarity}"
    sign = sign if sign is not None else (1.0 if polarity == "nmos" else -1.0)
    gate = np.linspace(0.0, corner.vdd, int(round(corner.vdd / devices.SWEEP_STEP)) + 1)
    vgs = gate if polarity == "nmos" else corner.vdd - gate
    for tag, vds in zip(("low", "mid", "high"), devices.drain_voltages(corner)):
        currents = [sign * ekv_current(vgs, vt, lam=lam, vds=vds) for vt in vts]
        names = [f"i(vmd{k})" for k in range(1, count + 1)]
        columns = [gate] + currents
        if tag == "mid":
            names += [f"@n.x{k}.n{device}[vth]" for k in range(1, count + 1)]
            columns += [np.full(gate.size, vt) for vt in vts]
        write_wrdata(folder / f"dc_{tag}.txt", "v-sweep", names, columns)
    names = [f"i(vmg{k})" for k in range(1, count + 1) for _ in (0, 1)]
    for _ in devices.table_grid(corner):
        values = [np.array([devices.AC_FREQUENCY])]
        for _ in range(count):
            values += [np.array([1e-12]), np.array([2 * np.pi * devices.AC_FREQUENCY * capacitance])]
        write_wrdata(folder / "ac.txt", "frequency", names, values, append=True)


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_analyse_mos_on_synthetic_device(tmp_path, polarity):
    print(f"checking synthetic {polarity} tables")
    corner = devices.CORNERS["typical"]
    vts = [0.45, 0.35, 0.3, 0.25]
    fake_mos_run(tmp_path, polarity, corner, vts)
    sweep_rows, vt_rows, gmid_rows = devices.analyse_mos(polarity, corner, tmp_path)

    assert [row[6] for row in vt_rows] == pytest.approx(vts, abs=2e-3)
    assert [row[7] for row in vt_rows] == pytest.approx(vts, abs=1e-9)
    weak = [row for row in sweep_rows if row[1] == 0.5 and row[2] <= 0.05]
    assert [row[4] for row in weak] == pytest.approx([1 / (SLOPE * UT)] * len(weak), rel=0.02)
    row = next(row for row in sweep_rows if row[1] == 0.5 and abs(row[2] - 0.6) < 1e-9)
    vds = devices.drain_voltages(corner)[1]
    assert row[3] == pytest.approx(ekv_current(0.6, 0.3, lam=0.1, vds=vds) / devices.WIDTH_UM * 1e6, rel=1e-6)
    gm = row[4] * row[3] * devices.WIDTH_UM * 1e-6
    gds = 0.1 * ekv_current(0.6, 0.3)
    assert row[5] == pytest.approx(gm / gds, rel=0.01)
    assert row[6] == pytest.approx(10e-15 / devices.WIDTH_UM * 1e15, rel=1e-6)
    assert gmid_rows and all(row[2] >= 4.0 for row in gmid_rows)


def test_analyse_mos_rejects_wrong_current_sign(tmp_path):
    corner = devices.CORNERS["typical"]
    fake_mos_run(tmp_path, "pmos", corner, [0.45, 0.35, 0.3, 0.25], sign=1.0)
    with pytest.raises(devices.SimulationError):
        devices.analyse_mos("pmos", corner, tmp_path)


def test_analyse_mos_rejects_a_short_ac_run(tmp_path):
    corner = devices.CORNERS["typical"]
    fake_mos_run(tmp_path, "nmos", corner, [0.45, 0.35, 0.3, 0.25])
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    (tmp_path / "ac.txt").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(devices.ParseError):
        devices.analyse_mos("nmos", corner, tmp_path)


def test_analyse_switch_on_synthetic_resistors(tmp_path):
    corner = devices.CORNERS["slow"]
    node = np.linspace(0.0, corner.vdd, int(round(corner.vdd / devices.SWITCH_STEP)) + 1)
    resistance = {"n": 1e3 + 1e5 * node, "p": 2e3 + 1e5 * (corner.vdd - node)}
    columns = [node]
    for _ in devices.SWITCH_LENGTHS_UM:
        tgate = 1 / (1 / resistance["n"] + 1 / resistance["p"])
        columns += [devices.SWITCH_PROBE / resistance["n"], devices.SWITCH_PROBE / resistance["p"],
                    devices.SWITCH_PROBE / tgate]
    write_wrdata(tmp_path / "switch.txt", "v-sweep", devices.switch_probes(), columns)
    rows = devices.analyse_switch(corner, tmp_path)
    first = rows[0]
    assert first[:3] == ["slow", devices.SWITCH_LENGTHS_UM[0], 0.0]
    assert first[3] == pytest.approx(1.0) and first[4] == pytest.approx(2.0 + 108.0)


def test_analyse_switch_rejects_a_short_sweep(tmp_path):
    corner = devices.CORNERS["slow"]
    node = np.linspace(0.0, 0.6, 11)
    columns = [node] + [np.full(node.size, 1e-6)] * len(devices.switch_probes())
    write_wrdata(tmp_path / "switch.txt", "v-sweep", devices.switch_probes(), columns)
    with pytest.raises(devices.ParseError):
        devices.analyse_switch(corner, tmp_path)


def test_analyse_delay_on_synthetic_waves(tmp_path):
    corner = devices.CORNERS["typical"]
    time, vin, vout = inverter_waves(vdd=corner.vdd)
    stop = 2 * devices.DELAY_PERIOD + 0.2e-9
    time = np.append(time, stop)
    vin, vout = np.append(vin, vin[-1]), np.append(vout, vout[-1])
    write_wrdata(tmp_path / "delay.txt", "time", ["v(n1)", "v(n2)"], [time, vin, vout])
    row = devices.analyse_delay(corner, tmp_path)
    assert row[3] == pytest.approx(50.0, abs=0.5)
    assert row[4] == pytest.approx(30.0, abs=0.5)


def test_analyse_delay_rejects_a_cut_transient(tmp_path):
    corner = devices.CORNERS["typical"]
    time, vin, vout = inverter_waves(vdd=corner.vdd)
    keep = time < 5e-9
    write_wrdata(tmp_path / "delay.txt", "time", ["v(n1)", "v(n2)"], [time[keep], vin[keep], vout[keep]])
    with pytest.raises(devices.ParseError):
        devices.analyse_delay(corner, tmp_path)


# Decks

@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_mos_deck_sets_corner_and_junctions(polarity):
    corner = devices.CORNERS["slow"]
    deck = devices.mos_deck(polarity, corner)
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp -40" in deck
    devices_lines = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(devices_lines) == len(devices.LENGTHS_UM)
    for line, length in zip(devices_lines, devices.LENGTHS_UM):
        assert f"sg13_lv_{polarity}" in line and f"l={length}u" in line
        assert all(f"{key}=" in line for key in ("as", "ad", "ps", "pd"))
    assert "alter vd dc=0.3400" in deck if polarity == "nmos" else "alter vd dc=0.7400" in deck


def test_delay_deck_has_fan_out_of_four():
    deck = devices.delay_deck(devices.CORNERS["fast"])
    loads = [line for line in deck.splitlines() if line.startswith("x") and line.split()[1] == "n1"]
    assert len(loads) == 4
    assert ".lib cornerMOSlv.lib mos_ff" in deck and ".temp 85" in deck


# Simulator failures

def fake_kit(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit init\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def fake_ngspice(tmp_path, body):
    path = tmp_path / "bin" / "ngspice"
    path.parent.mkdir(exist_ok=True)
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(devices.SimulationError, match="ngspice was not found"):
        devices.find_ngspice()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))
    ngspice = fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(devices.SimulationError, match="spiceinit"):
        devices.run_deck(tmp_path / "runs", "deck", "title\n.end\n", [], ngspice)


def test_failed_run_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    ngspice = fake_ngspice(tmp_path, "echo 'fatal'; exit 1")
    with pytest.raises(devices.SimulationError, match="exit 1"):
        devices.run_deck(tmp_path / "runs", "deck", "title\n.end\n", [], ngspice)


def test_error_in_log_fails_a_clean_exit(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    ngspice = fake_ngspice(tmp_path, "echo 'Error: no such vector i(vmg1)'; touch out.txt; exit 0")
    with pytest.raises(devices.SimulationError, match="no such vector"):
        devices.run_deck(tmp_path / "runs", "deck", "title\n.end\n", ["out.txt"], ngspice)


def test_missing_output_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    ngspice = fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(devices.SimulationError, match="wrote no out.txt"):
        devices.run_deck(tmp_path / "runs", "deck", "title\n.end\n", ["out.txt"], ngspice)


def test_clean_run_sets_one_thread_and_the_kit(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    ngspice = fake_ngspice(tmp_path, 'echo "$PDK" > out.txt; exit 0')
    folder = devices.run_deck(tmp_path / "runs", "deck", "title\n.end\n", ["out.txt"], ngspice)
    assert (folder / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert (folder / "out.txt").read_text().strip() == "ihp-sg13g2"
