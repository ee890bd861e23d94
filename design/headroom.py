#!/usr/bin/env python3
# Pair supply headroom

import argparse
import hashlib
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import CORNERS, ROOT, TABLES  # noqa: E402

SCRIPT = "design/headroom.py"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

ROWS = (
    ("slow", "slow: ss, -40 C"),
    ("typical", "typical: tt, 27 C"),
    ("fast", "fast: ff, 85 C"),
    ("fast_low_supply", "crossing: ff, 85 C"),
)


class TableError(RuntimeError):
    pass


# Device tables

def load_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing (run design/devices.py first)")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise TableError(f"{path}: expected a comment line, a header and data")
    header = lines[1].split(",")
    for column in ("corner", "l_um", "vgs_v", "id_ua_per_um"):
        if column not in header:
            raise TableError(f"{path}: header has no {column} column")
    corner_column = header.index("corner")
    length_column = header.index("l_um")
    vgs_column = header.index("vgs_v")
    current_column = header.index("id_ua_per_um")

    points = {}
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: expected {len(header)} fields, got {len(fields)}")
        try:
            length = float(fields[length_column])
            vgs = float(fields[vgs_column])
            current = float(fields[current_column])
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read {line!r}") from None
        if not (np.isfinite(vgs) and np.isfinite(current)):
            raise TableError(f"{path}:{number}: value is not finite")
        points.setdefault((fields[corner_column], length), []).append((vgs, current))

    curves = {}
    for key, values in points.items():
        values = np.array(values)
        if values.shape[0] < 3 or np.any(np.diff(values[:, 0]) <= 0):
            raise TableError(f"{path}: {key} needs at least 3 points with VGS rising")
        curves[key] = (values[:, 0], values[:, 1])
    return {"curves": curves, "comment": lines[0].lstrip("# ").strip()}


def curve(table, corner, length):
    key = (corner, length)
    if key not in table["curves"]:
        lengths = sorted({length for name, length in table["curves"] if name == corner})
        raise TableError(f"no {corner} curve at L = {length} um (table has {lengths or 'no such corner'})")
    return table["curves"][key]


# Trip point

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def drain_currents(device_curve, width_um, current):
    """Gate voltages and drain currents of a device curve at this width, checked to hold current."""
    vgs, id_per_w = device_curve
    drain = np.asarray(id_per_w) * width_um * 1e-6
    if np.any(drain <= 0) or np.any(np.diff(drain) <= 0):
        raise TableError("drain current in the table must be positive and rise with VGS")
    if not drain[0] <= current <= drain[-1]:
        raise TableError(f"{current:.3g} A lies outside the table ({drain[0]:.3g} to {drain[-1]:.3g} A)")
    return vgs, drain


def gate_voltage(device_curve, width_um, current):
    vgs, drain = drain_currents(device_curve, width_um, current)
    return float(np.interp(np.log(current), np.log(drain), vgs))


def pair_voltage(n_curve, n_width, p_curve, p_width, current):
    return gate_voltage(n_curve, n_width, current) + gate_voltage(p_curve, p_width, current)


def pair_current(n_curve, n_width, p_curve, p_width, level, iterations=80):
    low = max(n_curve[1][0] * n_width, p_curve[1][0] * p_width) * 1e-6
    high = min(n_curve[1][-1] * n_width, p_curve[1][-1] * p_width) * 1e-6
    span = (pair_voltage(n_curve, n_width, p_curve, p_width, low),
            pair_voltage(n_curve, n_width, p_curve, p_width, high))
    if not span[0] <= level <= span[1]:
        raise TableError(f"pair level {level:.3f} V lies outside what the tables reach ({span[0]:.3f} to {span[1]:.3f} V)")

    # Bisect on the logarithm because the current spans decades
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        if pair_voltage(n_curve, n_width, p_curve, p_width, middle) < level:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


# Per-side check

def gm_over_id(device_curve, width_um, current):
    vgs, drain = drain_currents(device_curve, width_um, current)
    slope = np.gradient(np.log(drain), vgs)
    return float(np.interp(np.log(current), np.log(drain), slope))


def slope_factor(device_curve, temperature_c):
    vgs, id_per_w = device_curve
    peak = np.max(np.gradient(np.log(np.asarray(id_per_w)), vgs))
    if not peak > 0:
        raise TableError("gm/ID never rises above zero in the table")
    return 1.0 / (thermal_voltage(temperature_c) * peak)


def inversion(device_curve, width_um, current, temperature_c):
    ut = thermal_voltage(temperature_c)
    slope = slope_factor(device_curve, temperature_c)
    ratio = gm_over_id(device_curve, width_um, current) * slope * ut
    if not 0 < ratio <= 1 + 1e-6:
        raise TableError(f"gm/ID of {ratio / (slope * ut):.3g} /V lies outside weak to strong inversion")

    # Invert the EKV interpolation gm n UT / ID = 1 / (1/2 + sqrt(1/4 + IC))
    return max((1.0 / min(ratio, 1.0) - 0.5) ** 2 - 0.25, 1e-9)


def saturation_voltage(device_curve, width_um, current, temperature_c):
    ut = thermal_voltage(temperature_c)
    return 2 * ut * np.sqrt(inversion(device_curve, width_um, current, temperature_c) + 0.25) + 3 * ut


def edge_target(device_curve, width_um, current, temperature_c, fraction):
    if not 0 < fraction < 1:
        raise TableError(f"saturation fraction {fraction:g} lies outside (0, 1)")
    ut = thermal_voltage(temperature_c)
    forward = inversion(device_curve, width_um, current, temperature_c)
    level = lambda ic: np.log(np.expm1(np.sqrt(ic)))
    return float(2 * ut * (level(forward) - level((1 - fraction) * forward)))


def side_margin(gate_voltage_v, swing, target, cascode_vdsat):
    return gate_voltage_v - swing / 2 - target - cascode_vdsat


def pair_row(corner_name, nmos, pmos, settings):
    corner = CORNERS[corner_name]
    temperature = corner.temperature
    n_curve = curve(nmos, corner_name, settings.ln)
    p_curve = curve(pmos, corner_name, settings.lp)
    n_cascode = curve(nmos, corner_name, settings.lc)
    p_cascode = curve(pmos, corner_name, settings.lc)
    pair = (n_curve, settings.wn, p_curve, settings.wp)
    fed_current = settings.current_ua * 1e-6

    # Settle vddi where the feed runs out or the floor takes over
    fed = pair_voltage(*pair, fed_current)
    available = corner.vdd - settings.feed_drop
    held = max(min(fed, available), settings.floor)
    current = fed_current if held == fed else pair_current(*pair, held)
    trip = gate_voltage(n_curve, settings.wn, current)

    # Check each half of the swing against its own side
    sides = {}
    for side, device, width, cascode, gate in (("n", n_curve, settings.wn, n_cascode, trip),
                                               ("p", p_curve, settings.wp, p_cascode, held - trip)):
        target = edge_target(device, width, current, temperature, settings.fraction)
        vdsat = saturation_voltage(device, width, current, temperature)
        cascode_vdsat = saturation_voltage(cascode, settings.wc, current, temperature)
        sides[side] = {"gate": gate, "target": target, "vdsat": vdsat, "cascode_vdsat": cascode_vdsat,
                       "margin": side_margin(gate, settings.swing, target, cascode_vdsat)}

    room = available - fed
    closes = min(sides["n"]["margin"], sides["p"]["margin"], room) >= settings.margin
    return {"corner": corner_name, "vdd": corner.vdd, "temperature": temperature, "fed": fed,
            "available": available, "held": held, "floor_holds": held > min(fed, available),
            "room": room, "trip": trip, "current": current, "booster": current / settings.booster_ratio,
            "sides": sides, "closes": closes}


# Output

def table_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(pathlib.Path(path).read_bytes())
    return digest.hexdigest()[:12]


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def render_rst(rows, settings, source, digest):
    labels = dict(ROWS)
    header = ["Corner", "vdd (V)", "vddi fed (V)", "vddi available (V)", "vddi held (V)", "Trip point (V)",
              "Pair current (uA)", "NMOS side (mV)", "PMOS side (mV)", "Input VDsat / target n (mV)",
              "Input VDsat / target p (mV)", "Booster current (uA)", "n-well", "Check"]
    body = []
    for row in rows:
        n, p = row["sides"]["n"], row["sides"]["p"]
        body.append([labels[row["corner"]], f"{row['vdd']:.2f}", f"{row['fed']:.3f}", f"{row['available']:.3f}",
                     f"{row['held']:.3f}" + (" (floor)" if row["floor_holds"] else ""), f"{row['trip']:.3f}",
                     f"{row['current'] * 1e6:.2f}", f"{n['margin'] * 1e3:+.0f}", f"{p['margin'] * 1e3:+.0f}",
                     f"{n['vdsat'] * 1e3:.0f} / {n['target'] * 1e3:.0f}", f"{p['vdsat'] * 1e3:.0f} / {p['target'] * 1e3:.0f}",
                     f"{row['booster'] * 1e6:.2f}", "vddi", "closes" if row["closes"] else "open"])
    sentence = (f"This table was made by {SCRIPT} for NMOS W = {settings.wn:g} um L = {settings.ln:g} um and "
                f"PMOS W = {settings.wp:g} um L = {settings.lp:g} um with {settings.wc:g} um cascodes of "
                f"L = {settings.lc:g} um, at a {settings.current_ua:g} uA fed current per inverter, a "
                f"{settings.feed_drop:g} V feed drop, a {settings.floor:g} V clamp and drain targets at "
                f"{settings.fraction:g} of the saturated current, needing {settings.margin * 1e3:g} mV on each side, "
                f"from the device tables that design/devices.py made with {source} (digest {digest}).")
    return "\n".join([f".. Generated by {SCRIPT} from design/tables, do not edit by hand.", "",
                      rst_table(header, body), "", sentence, ""])


def csv_rows(rows):
    header = ["corner", "vdd_v", "temp_c", "vddi_fed_v", "vddi_available_v", "vddi_held_v", "trip_v",
              "pair_current_ua", "n_margin_v", "p_margin_v", "n_vdsat_v", "n_target_v", "p_vdsat_v", "p_target_v",
              "n_cascode_vdsat_v", "p_cascode_vdsat_v", "booster_current_ua", "closes"]
    lines = [",".join(header)]
    for row in rows:
        n, p = row["sides"]["n"], row["sides"]["p"]
        lines.append(",".join([row["corner"], f"{row['vdd']:g}", f"{row['temperature']:g}", f"{row['fed']:.4f}",
                               f"{row['available']:.4f}", f"{row['held']:.4f}", f"{row['trip']:.4f}",
                               f"{row['current'] * 1e6:.4g}", f"{n['margin']:.4f}", f"{p['margin']:.4f}",
                               f"{n['vdsat']:.4f}", f"{n['target']:.4f}", f"{p['vdsat']:.4f}", f"{p['target']:.4f}",
                               f"{n['cascode_vdsat']:.4f}", f"{p['cascode_vdsat']:.4f}",
                               f"{row['booster'] * 1e6:.4g}", "yes" if row["closes"] else "no"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-side headroom of the inverter pair supply vddi.")
    parser.add_argument("--wn", type=float, default=8.0, help="NMOS input device width in um")
    parser.add_argument("--wp", type=float, default=20.0, help="PMOS input device width in um")
    parser.add_argument("--ln", type=float, default=0.13, help="NMOS input device length in um")
    parser.add_argument("--lp", type=float, default=0.5, help="PMOS input device length in um")
    parser.add_argument("--wc", type=float, default=32.0, help="cascode width in um, both types")
    parser.add_argument("--lc", type=float, default=0.13, help="cascode length in um, both types")
    parser.add_argument("--current-ua", type=float, default=4.0, help="fed current per inverter in uA")
    parser.add_argument("--feed-drop", type=float, default=0.1, help="saturation drop of the PMOS feed in V")
    parser.add_argument("--clamp", "--floor", dest="floor", type=float, default=0.9, help="vddi floor in V")
    parser.add_argument("--fraction", type=float, default=0.93,
                        help="share of the saturated current at which the drain-target replica is held")
    parser.add_argument("--booster-ratio", type=float, default=12.0, help="inverter current over booster current")
    parser.add_argument("--margin", type=float, default=0.025, help="least spare voltage on each side in V")
    parser.add_argument("--swing", type=float, default=0.3, help="output swing per side in Vpp")
    parser.add_argument("--tables", type=pathlib.Path, default=TABLES, help="folder of the device tables")
    parser.add_argument("--csv", type=pathlib.Path, help="headroom CSV (default TABLES/headroom.csv)")
    parser.add_argument("--rst", type=pathlib.Path, default=ROOT / "doc" / "headroom.rst", help="RST output")
    settings = parser.parse_args(argv)

    paths = [settings.tables / "mos_nmos.csv", settings.tables / "mos_pmos.csv"]
    print(f"reading {paths[0]} and {paths[1]}")
    nmos, pmos = (load_table(path) for path in paths)
    source = nmos["comment"].rsplit(", ", 1)[-1]

    rows = []
    for corner_name, label in ROWS:
        row = pair_row(corner_name, nmos, pmos, settings)
        rows.append(row)
        n, p = row["sides"]["n"], row["sides"]["p"]
        print(f"{label}, {row['vdd']:.2f} V: vddi fed {row['fed']:.3f} V, held {row['held']:.3f} V at "
              f"{row['current'] * 1e6:.2f} uA, trip {row['trip']:.3f} V, NMOS side {n['margin'] * 1e3:+.0f} mV, "
              f"PMOS side {p['margin'] * 1e3:+.0f} mV, feed room {row['room'] * 1e3:+.0f} mV, "
              f"{'closes' if row['closes'] else 'open'}")

    digest = table_digest(paths)
    csv_path = settings.csv or settings.tables / "headroom.csv"
    comment = (f"# Made by {SCRIPT} for Wn = {settings.wn:g} um Ln = {settings.ln:g} um Wp = {settings.wp:g} um "
               f"Lp = {settings.lp:g} um Wc = {settings.wc:g} um at {settings.current_ua:g} uA fed, feed drop "
               f"{settings.feed_drop:g} V, floor {settings.floor:g} V, fraction {settings.fraction:g}, "
               f"device tables {digest}")
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    csv_path.write_text("\n".join([comment] + csv_rows(rows)) + "\n")
    print(f"wrote {csv_path}")
    settings.rst.parent.mkdir(parents=True, exist_ok=True)
    settings.rst.write_text(render_rst(rows, settings, source, digest))
    print(f"wrote {settings.rst}")
    return 0 if all(row["closes"] for row in rows) else 2


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        sys.exit(1)
