#!/usr/bin/env python3
# Device sizing tables

import argparse
import collections
import concurrent.futures
import hashlib
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLES = ROOT / "design" / "tables"
SCRIPT = "design/devices.py"

Corner = collections.namedtuple("Corner", "name model temperature vdd")

CORNERS = {
    "slow": Corner("slow", "mos_ss", -40.0, 1.08),
    "typical": Corner("typical", "mos_tt", 27.0, 1.20),
    "fast": Corner("fast", "mos_ff", 85.0, 1.32),
    "fast_low_supply": Corner("fast_low_supply", "mos_ff", 85.0, 1.08),
}
MAIN_CORNERS = ("slow", "typical", "fast")
DEVICE_CORNERS = ("slow", "typical", "fast", "fast_low_supply")

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
WIDTH_UM = 4.0
FINGERS = 2
DIFFUSION_UM = 0.34

SWEEP_STEP = 0.005
TABLE_STEP = 0.02
DRAIN_OFFSET = 0.02
AC_FREQUENCY = 1e6
GMID_TARGETS = np.arange(4.0, 40.0 + 1e-9, 2.0)

SWITCH_WIDTH_UM = 1.0
SWITCH_LENGTHS_UM = (0.13, 0.5)
SWITCH_STEP = 0.06
SWITCH_PROBE = 1e-3
OPEN_RESISTANCE = 1e9

INVERTER_WN_UM = 0.5
INVERTER_WP_UM = 1.0
INVERTER_L_UM = 0.13
DELAY_PERIOD = 4e-9
DELAY_EDGE = 50e-12
DELAY_STEP = 1e-12


class SimulationError(RuntimeError):
    pass


class ParseError(SimulationError):
    pass


# Measurements

def _checked(*arrays, minimum=2):
    result = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1 or values.size < minimum:
            raise ValueError(f"need a 1-D array of at least {minimum} points, got shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise ValueError("array holds NaN or infinite values")
        result.append(values)
    if len({values.size for values in result}) != 1:
        raise ValueError("arrays differ in length")
    return result


def _checked_sweep(x):
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep variable must increase strictly")


def transconductance(vgs, current):
    vgs, current = _checked(vgs, current, minimum=3)
    _checked_sweep(vgs)
    return np.gradient(current, vgs, edge_order=2)


def gm_over_id(vgs, current):
    vgs, current = _checked(vgs, current, minimum=3)
    if np.any(current <= 0):
        raise ValueError("drain current must be positive for gm/ID")
    return transconductance(vgs, current) / current


def output_conductance(current_low, current_high, vds_low, vds_high):
    current_low, current_high = _checked(current_low, current_high, minimum=1)
    if not vds_high > vds_low:
        raise ValueError("vds_high must exceed vds_low")
    return (current_high - current_low) / (vds_high - vds_low)


def gate_capacitance(current_imaginary, frequency, amplitude=1.0):
    (current_imaginary,) = _checked(current_imaginary, minimum=1)
    if frequency <= 0 or amplitude <= 0:
        raise ValueError("frequency and amplitude must be positive")
    capacitance = current_imaginary / (2 * np.pi * frequency * amplitude)
    if np.any(capacitance <= 0):
        raise ValueError("gate capacitance came out zero or negative (check the ammeter sign)")
    return capacitance


def extrapolated_vt(vgs, current):
    vgs, current = _checked(vgs, current, minimum=3)
    _checked_sweep(vgs)
    if np.any(current < 0):
        raise ValueError("drain current must not be negative for VT extraction")
    root = np.sqrt(current)
    slope = np.gradient(root, vgs, edge_order=2)
    k = int(np.argmax(slope))
    if slope[k] <= 0:
        raise ValueError("sqrt(ID) never rises, so no VT can be extracted")
    return vgs[k] - root[k] / slope[k]


def switch_resistance(probe, current, open_resistance=OPEN_RESISTANCE):
    (current,) = _checked(current, minimum=1)
    if probe <= 0:
        raise ValueError("probe voltage must be positive")

    # Mark a switch that passes less than the probe over open_resistance as open because leakage there can flip sign.
    resistance = np.full(current.shape, np.inf)
    conducting = current > probe / open_resistance
    resistance[conducting] = probe / current[conducting]
    return resistance


def worst_resistance(node, resistance, low, high):
    node, resistance = _checked(node, resistance, minimum=1)
    inside = (node >= low - 1e-9) & (node <= high + 1e-9)
    if not np.any(inside):
        raise ValueError(f"no node voltage between {low} and {high}")
    k = np.flatnonzero(inside)[np.argmax(resistance[inside])]
    return resistance[k], node[k]


def crossing_times(time, signal, level, rising):
    time, signal = _checked(time, signal)
    _checked_sweep(time)
    before, after = signal[:-1] - level, signal[1:] - level
    if rising:
        k = np.flatnonzero((before < 0) & (after >= 0))
    else:
        k = np.flatnonzero((before > 0) & (after <= 0))
    fraction = before[k] / (before[k] - after[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def _first_after(edges, start):
    later = edges[edges > start]
    return later[0] if later.size else None


def propagation_delays(time, vin, vout, vdd, start=0.0):
    half = vdd / 2
    delays = {}
    for name, input_rising in (("rise", False), ("fall", True)):
        inputs = crossing_times(time, vin, half, input_rising)
        outputs = crossing_times(time, vout, half, not input_rising)
        values = []
        for edge in inputs[inputs >= start]:
            response = _first_after(outputs, edge)
            if response is not None:
                values.append(response - edge)
        if not values:
            raise ValueError(f"no output {name} edge follows an input edge after {start} s")
        delays[name] = float(np.mean(values))
    return delays


def transition_times(time, signal, vdd, start=0.0, low=0.2, high=0.8):
    times = {}
    for name, rising in (("rise", True), ("fall", False)):
        first, second = (low, high) if rising else (high, low)
        begins = crossing_times(time, signal, first * vdd, rising)
        ends = crossing_times(time, signal, second * vdd, rising)
        values = []
        for edge in begins[begins >= start]:
            finish = _first_after(ends, edge)
            if finish is not None:
                values.append(finish - edge)
        if not values:
            raise ValueError(f"no complete {name} transition after {start} s")
        times[name] = float(np.mean(values))
    return times


def index_by_gmid(gmid, columns, targets):
    (gmid,) = _checked(gmid, minimum=2)
    peak = int(np.argmax(gmid))
    branch = gmid[peak:]
    if branch.size < 2 or np.any(np.diff(branch) >= 0):
        raise ValueError("gm/ID does not fall steadily above its peak")
    rows = []
    for target in targets:
        if branch[-1] <= target <= branch[0]:
            row = {"gm_id": float(target)}
            for name, values in columns.items():
                values = np.asarray(values, dtype=float)[peak:]
                row[name] = float(np.interp(target, branch[::-1], values[::-1]))
            rows.append(row)
    return rows


# Simulator runs

def find_ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice was not found on PATH, so no table can be made")
    return path


def _spiceinit():
    pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    source = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing at {source}")
    return pdk_root, source.read_text() + "\nset num_threads=1\n"


def run_deck(folder, name, deck, outputs, ngspice=None):
    ngspice = ngspice or find_ngspice()
    pdk_root, spiceinit = _spiceinit()
    folder = pathlib.Path(folder) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root))
    with open(folder / "log.txt", "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "log.txt").read_text(errors="replace")

    # Reject a run whose log reports trouble even when ngspice exits cleanly
    trouble = [line for line in text.splitlines()
               if any(word in line.lower() for word in ("error", "aborted", "too small", "singular"))]
    if result.returncode != 0 or trouble:
        detail = "\n  ".join(trouble[:5]) or "no message"
        raise SimulationError(f"ngspice run {name} failed (exit {result.returncode}), see {folder}/log.txt:\n  {detail}")

    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"ngspice run {name} wrote no {', '.join(missing)}")
    return folder


def read_wrdata(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParseError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if fields[1:] != list(names):
                raise ParseError(f"{path}:{number}: expected header {' '.join(names)}, got {line.strip()!r}")
            continue
        if len(values) != len(names) + 1:
            raise ParseError(f"{path}:{number}: expected {len(names) + 1} numbers, got {len(values)}")
        if not all(np.isfinite(values)):
            raise ParseError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise ParseError(f"{path} holds no data")
    return np.array(rows)


def _expect_sweep(path, sweep, start, stop, step):
    expected = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
    if sweep.size != expected.size or np.max(np.abs(sweep - expected)) > 1e-9:
        raise ParseError(f"{path}: sweep holds {sweep.size} points, expected {expected.size} from {start} to {stop}")


# Single devices

def _junctions(width_um, fingers):
    finger = width_um / fingers
    return (f"as={finger * DIFFUSION_UM:.4g}p ad={finger * DIFFUSION_UM:.4g}p "
            f"ps={2 * (finger + DIFFUSION_UM):.4g}u pd={2 * (finger + DIFFUSION_UM):.4g}u")


def drain_voltages(corner):
    vds = round(corner.vdd / 3, 3)
    return vds - DRAIN_OFFSET, vds, vds + DRAIN_OFFSET


def table_grid(corner):
    return np.round(np.arange(0.0, corner.vdd + 1e-9, TABLE_STEP), 6)


def mos_deck(polarity, corner):
    device = f"sg13_lv_{polarity}"
    vds_values = drain_voltages(corner)
    count = len(LENGTHS_UM)
    lines = [f"barim {polarity} sweep at {corner.name}",
             f".lib cornerMOSlv.lib {corner.model}",
             f".temp {corner.temperature:g}",
             ".options reltol=1e-6 abstol=1e-15"]
    if polarity == "nmos":
        lines += [f"vd drain 0 {vds_values[1]}", "vg gate 0 0 ac 1"]
        source = "0"
    else:
        lines += [f"vs source 0 {corner.vdd}", f"vd drain 0 {corner.vdd - vds_values[1]:.4f}",
                  "vg gate 0 0 ac 1"]
        source = "source"
    for k, length in enumerate(LENGTHS_UM, 1):
        lines += [f"vmg{k} gate g{k} 0", f"vmd{k} drain d{k} 0",
                  f"x{k} d{k} g{k} {source} {source} {device} w={WIDTH_UM}u l={length}u ng={FINGERS} "
                  + _junctions(WIDTH_UM, FINGERS)]

    drains = " ".join(f"i(vmd{k})" for k in range(1, count + 1))
    gates = " ".join(f"i(vmg{k})" for k in range(1, count + 1))
    thresholds = " ".join(f"@n.x{k}.n{device}[vth]" for k in range(1, count + 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {drains} {gates} {thresholds}"]
    for tag, vds in zip(("low", "mid", "high"), vds_values):
        drain = vds if polarity == "nmos" else corner.vdd - vds
        lines += [f"alter vd dc={drain:.4f}", f"dc vg 0 {corner.vdd} {SWEEP_STEP}",
                  f"wrdata dc_{tag}.txt {drains}" + (f" {thresholds}" if tag == "mid" else ""), "destroy"]
    lines += [f"alter vd dc={vds_values[1] if polarity == 'nmos' else corner.vdd - vds_values[1]:.4f}",
              "set appendwrite"]
    gate_values = table_grid(corner) if polarity == "nmos" else np.round(corner.vdd - table_grid(corner), 6)
    lines += ["foreach level " + " ".join(f"{value:g}" for value in gate_values),
              "alter vg dc=$level", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"wrdata ac.txt {gates}", "destroy", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse_mos(polarity, corner, folder):
    count = len(LENGTHS_UM)
    device = f"sg13_lv_{polarity}"
    drains = [f"i(vmd{k})" for k in range(1, count + 1)]
    thresholds = [f"@n.x{k}.n{device}[vth]" for k in range(1, count + 1)]
    sign = 1.0 if polarity == "nmos" else -1.0
    vds_values = drain_voltages(corner)

    sweeps = {}
    for tag in ("low", "mid", "high"):
        names = drains + (thresholds if tag == "mid" else [])
        path = folder / f"dc_{tag}.txt"
        data = read_wrdata(path, names)
        _expect_sweep(path, data[:, 0], 0.0, corner.vdd, SWEEP_STEP)
        sweeps[tag] = data

    # Convert the gate sweep to VGS or VSG rising
    gate = sweeps["mid"][:, 0]
    order = np.argsort(gate) if polarity == "nmos" else np.argsort(corner.vdd - gate)
    vgs = (gate if polarity == "nmos" else corner.vdd - gate)[order]
    vgs = np.round(vgs, 9)

    gates = [f"i(vmg{k})" for k in range(1, count + 1)]
    ac_names = [name for name in gates for _ in (0, 1)]
    ac_path = folder / "ac.txt"
    ac = read_wrdata(ac_path, ac_names)
    grid = table_grid(corner)
    if ac.shape[0] != grid.size:
        raise ParseError(f"{ac_path}: {ac.shape[0]} AC points, expected {grid.size}")

    sweep_rows, vt_rows, gmid_rows = [], [], []
    for k, length in enumerate(LENGTHS_UM):
        current = sign * sweeps["mid"][order, 1 + k]
        current_low = sign * sweeps["low"][order, 1 + k]
        current_high = sign * sweeps["high"][order, 1 + k]
        if current[-1] <= 0:
            raise SimulationError(f"{polarity} L = {length} um at {corner.name}: drain current has the wrong sign")

        gm = transconductance(vgs, current)
        gmid = gm_over_id(vgs, current)
        gds = output_conductance(current_low, current_high, vds_values[0], vds_values[2])
        if np.any(gds <= 0):
            raise SimulationError(f"{polarity} L = {length} um at {corner.name}: gds is not positive over the sweep")
        capacitance_grid = gate_capacitance(ac[:, 2 + 2 * k], AC_FREQUENCY)
        capacitance = np.interp(vgs, grid, capacitance_grid)

        columns = {"vgs": vgs, "id_per_w": current / WIDTH_UM * 1e6, "gm_gds": gm / gds,
                   "cgg_per_w": capacitance / WIDTH_UM * 1e15, "ft": gm / (2 * np.pi * capacitance) * 1e-9}
        for value in grid:
            i = int(np.argmin(np.abs(vgs - value)))
            if abs(vgs[i] - value) > 1e-6:
                raise SimulationError(f"table point {value} V is not on the sweep")
            sweep_rows.append([corner.name, length, value, columns["id_per_w"][i], gmid[i],
                               columns["gm_gds"][i], columns["cgg_per_w"][i], columns["ft"][i]])

        vt = extrapolated_vt(vgs, current)
        vt_model = abs(np.interp(vt, vgs, sweeps["mid"][order, 1 + count + k]))
        vt_rows.append([corner.name, corner.temperature, corner.vdd, vds_values[1], polarity, length, vt, vt_model])

        for row in index_by_gmid(gmid, columns, GMID_TARGETS):
            gmid_rows.append([corner.name, length, row["gm_id"], row["vgs"], row["id_per_w"],
                              row["gm_gds"], row["cgg_per_w"], row["ft"]])
    return sweep_rows, vt_rows, gmid_rows


# Switches

def switch_deck(corner):
    lines = [f"barim switch on-resistance at {corner.name}",
             f".lib cornerMOSlv.lib {corner.model}",
             f".temp {corner.temperature:g}",
             ".options reltol=1e-6 abstol=1e-15",
             "vnode node 0 0",
             f"vgn gaten 0 {corner.vdd}",
             "vgp gatep 0 0",
             f"vwell well 0 {corner.vdd}"]

    # Hold each far terminal a probe step below the node so each ammeter reads a positive current
    probes = []
    for length in SWITCH_LENGTHS_UM:
        size = f"w={SWITCH_WIDTH_UM}u l={length}u ng=1 " + _junctions(SWITCH_WIDTH_UM, 1)
        tag = _length_tag(length)
        for kind in ("n", "p", "t"):
            lines.append(f"vprobe{kind}{tag} far{kind}{tag} node {-SWITCH_PROBE}")
            probes.append(f"i(vprobe{kind}{tag})")
        lines += [f"xn{tag} node gaten farn{tag} 0 sg13_lv_nmos {size}",
                  f"xp{tag} node gatep farp{tag} well sg13_lv_pmos {size}",
                  f"xtn{tag} node gaten fart{tag} 0 sg13_lv_nmos {size}",
                  f"xtp{tag} node gatep fart{tag} well sg13_lv_pmos {size}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vnode 0 {corner.vdd} {SWITCH_STEP}",
              "wrdata switch.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _length_tag(length):
    return f"{length:g}".replace(".", "p")


def switch_probes():
    return [f"i(vprobe{kind}{_length_tag(length)})" for length in SWITCH_LENGTHS_UM for kind in ("n", "p", "t")]


def analyse_switch(corner, folder):
    path = folder / "switch.txt"
    data = read_wrdata(path, switch_probes())
    _expect_sweep(path, data[:, 0], 0.0, corner.vdd, SWITCH_STEP)
    rows = []
    for j, length in enumerate(SWITCH_LENGTHS_UM):
        resistance = [switch_resistance(SWITCH_PROBE, data[:, 1 + 3 * j + k]) for k in range(3)]
        rows += [[corner.name, length, node] + [r[i] / 1e3 for r in resistance]
                 for i, node in enumerate(data[:, 0])]
    return rows


# Gate delay

def delay_deck(corner):
    n = f"w={INVERTER_WN_UM}u l={INVERTER_L_UM}u ng=1 " + _junctions(INVERTER_WN_UM, 1)
    p = f"w={INVERTER_WP_UM}u l={INVERTER_L_UM}u ng=1 " + _junctions(INVERTER_WP_UM, 1)
    half = DELAY_PERIOD / 2 - DELAY_EDGE
    lines = [f"barim fan-out-of-4 inverter delay at {corner.name}",
             f".lib cornerMOSlv.lib {corner.model}",
             f".temp {corner.temperature:g}",
             ".options method=gear reltol=1e-4",
             ".subckt inverter a y vdd",
             f"xn y a 0 0 sg13_lv_nmos {n}",
             f"xp y a vdd vdd sg13_lv_pmos {p}",
             ".ends",
             f"vdd vdd 0 {corner.vdd}",
             f"vin in 0 pulse(0 {corner.vdd} 0.2n {DELAY_EDGE:g} {DELAY_EDGE:g} {half:g} {DELAY_PERIOD:g})"]

    # Chain four stages, each driving four copies, so the measured stage sees a real input edge
    chain = ["in", "shape", "n1", "n2", "n3"]
    for stage, (node_in, node_out) in enumerate(zip(chain[:-1], chain[1:])):
        lines.append(f"x{stage}main {node_in} {node_out} vdd inverter")
        for copy in range(1, 4):
            lines.append(f"x{stage}load{copy} {node_out} dummy{stage}_{copy} vdd inverter")
    for copy in range(4):
        lines.append(f"xend{copy} n3 dummyend{copy} vdd inverter")
    stop = 2 * DELAY_PERIOD + 0.2e-9
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(n1) v(n2)",
              f"tran {DELAY_STEP:g} {stop:g} 0 {2 * DELAY_STEP:g}",
              "wrdata delay.txt v(n1) v(n2)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse_delay(corner, folder):
    path = folder / "delay.txt"
    data = read_wrdata(path, ["v(n1)", "v(n2)"])
    stop = 2 * DELAY_PERIOD + 0.2e-9
    if data[-1, 0] < stop * 0.999:
        raise ParseError(f"{path}: transient ends at {data[-1, 0]:g} s, expected {stop:g} s")
    time, vin, vout = data[:, 0], data[:, 1], data[:, 2]
    delays = propagation_delays(time, vin, vout, corner.vdd, start=DELAY_PERIOD / 2)
    edges = transition_times(time, vout, corner.vdd, start=DELAY_PERIOD / 2)
    return [corner.name, corner.temperature, corner.vdd, delays["rise"] * 1e12, delays["fall"] * 1e12,
            edges["rise"] * 1e12, edges["fall"] * 1e12]


# Table output

def _format(value):
    if isinstance(value, str):
        return value
    if np.isinf(value):
        return "inf"
    return f"{value:.5g}"


def write_table(path, comment, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {comment}", ",".join(header)]
    lines += [",".join(_format(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({len(rows)} rows)")


def ngspice_version(ngspice):
    result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.split("ngspice-")[1].split()[0].strip(":")
    raise SimulationError("ngspice -v printed no version")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep sg13_lv devices, switches and inverters into design tables.")
    parser.add_argument("--out", type=pathlib.Path, default=TABLES, help="table folder")
    parser.add_argument("--work", type=pathlib.Path, help="keep the ngspice runs in this folder")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args(argv)

    ngspice = find_ngspice()
    version = ngspice_version(ngspice)
    _spiceinit()
    work = args.work or pathlib.Path(tempfile.mkdtemp(prefix="barim_devices_"))
    work.mkdir(parents=True, exist_ok=True)
    print(f"running ngspice-{version} in {work}")

    # List every run
    jobs = []
    for corner_name in DEVICE_CORNERS:
        corner = CORNERS[corner_name]
        for polarity in ("nmos", "pmos"):
            jobs.append((f"{polarity}_{corner_name}", mos_deck(polarity, corner),
                         ["dc_low.txt", "dc_mid.txt", "dc_high.txt", "ac.txt"],
                         lambda folder, p=polarity, c=corner: analyse_mos(p, c, folder)))
    for corner_name in MAIN_CORNERS:
        corner = CORNERS[corner_name]
        jobs.append((f"switch_{corner_name}", switch_deck(corner), ["switch.txt"],
                     lambda folder, c=corner: analyse_switch(c, folder)))
        jobs.append((f"delay_{corner_name}", delay_deck(corner), ["delay.txt"],
                     lambda folder, c=corner: analyse_delay(c, folder)))

    # Run them one or two at a time
    def run(job):
        name, deck, outputs, analyse = job
        folder = run_deck(work, name, deck, outputs, ngspice)
        result = analyse(folder)
        print(f"ran {name}", flush=True)
        return name, result

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, result in pool.map(run, jobs):
            results[name] = result

    # Write the tables
    conditions = (f"W = {WIDTH_UM:g} um in {FINGERS} fingers, VSB = 0, VDS = vdd/3 "
                  f"(PMOS values are magnitudes), ngspice-{version}")
    for polarity in ("nmos", "pmos"):
        sweep_rows, gmid_rows = [], []
        for corner_name in DEVICE_CORNERS:
            sweep, _, gmid = results[f"{polarity}_{corner_name}"]
            sweep_rows += sweep
            gmid_rows += gmid
        write_table(args.out / f"mos_{polarity}.csv", f"Made by {SCRIPT}, {polarity} against VGS, {conditions}",
                    ["corner", "l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gm_gds", "cgg_ff_per_um", "ft_ghz"],
                    sweep_rows)
        write_table(args.out / f"mos_{polarity}_gmid.csv",
                    f"Made by {SCRIPT}, {polarity} against gm/ID, {conditions}",
                    ["corner", "l_um", "gm_id_per_v", "vgs_v", "id_ua_per_um", "gm_gds", "cgg_ff_per_um", "ft_ghz"],
                    gmid_rows)
    vt_rows = [row for corner_name in DEVICE_CORNERS for polarity in ("nmos", "pmos")
               for row in results[f"{polarity}_{corner_name}"][1]]
    write_table(args.out / "mos_vt.csv",
                f"Made by {SCRIPT}, VT from the sqrt(ID) tangent and from the model, {conditions}",
                ["corner", "temp_c", "vdd_v", "vds_v", "device", "l_um", "vt_extrapolated_v", "vt_model_v"], vt_rows)

    switch_rows = [row for corner_name in MAIN_CORNERS for row in results[f"switch_{corner_name}"]]
    write_table(args.out / "switch_resistance.csv",
                f"Made by {SCRIPT}, on-resistance of W = {SWITCH_WIDTH_UM:g} um switches with gates at the rails, "
                f"inf above {OPEN_RESISTANCE:g} Ohm, ngspice-{version}",
                ["corner", "l_um", "node_v", "nmos_kohm", "pmos_kohm", "tgate_kohm"], switch_rows)

    delay_rows = [results[f"delay_{corner_name}"] for corner_name in MAIN_CORNERS]
    write_table(args.out / "gate_delay.csv",
                f"Made by {SCRIPT}, fan-out-of-4 inverter Wn = {INVERTER_WN_UM:g} um Wp = {INVERTER_WP_UM:g} um "
                f"L = {INVERTER_L_UM:g} um, rise means the output rises, edges 20 to 80 %, ngspice-{version}",
                ["corner", "temp_c", "vdd_v", "delay_rise_ps", "delay_fall_ps", "edge_rise_ps", "edge_fall_ps"],
                delay_rows)

    # Print the main figures
    for row in vt_rows:
        print(f"VT {row[4]} L = {row[5]:g} um {row[0]}: {row[6]:.3f} V extrapolated, {row[7]:.3f} V model")
    for corner_name in MAIN_CORNERS:
        for length in SWITCH_LENGTHS_UM:
            rows = [row for row in switch_rows if row[0] == corner_name and row[1] == length]
            node = [row[2] for row in rows]
            tgate = [row[5] for row in rows]
            worst, where = worst_resistance(node, tgate, 0.0, CORNERS[corner_name].vdd)
            print(f"tgate L = {length:g} um {corner_name}: worst {worst:.3g} kOhm at {where:.2f} V")
    for row in delay_rows:
        print(f"FO4 {row[0]}: rise {row[3]:.1f} ps, fall {row[4]:.1f} ps")

    digest = hashlib.sha256()
    for name in ("mos_nmos.csv", "mos_pmos.csv"):
        digest.update((args.out / name).read_bytes())
    print(f"device tables digest {digest.hexdigest()[:12]}")

    # Keep the run folders only when asked, so a failed run stays for reading
    if args.work is None:
        shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"devices.py: {error}", file=sys.stderr)
        sys.exit(1)
