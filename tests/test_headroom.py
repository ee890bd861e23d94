# Headroom table tests

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import headroom  # noqa: E402

SLOPE = 1.3

# Threshold of each device per corner, moving the way the kit does
THRESHOLDS = {
    "slow": (0.35, 0.42),
    "typical": (0.29, 0.36),
    "fast": (0.20, 0.28),
    "fast_low_supply": (0.20, 0.28),
}


def ekv_per_width(vgs, vt, temperature_c, specific=0.5):
    ut = headroom.thermal_voltage(temperature_c)
    return specific * np.log1p(np.exp((vgs - vt) / (2 * SLOPE * ut))) ** 2


def write_tables(folder, lengths=(0.5,)):
    folder.mkdir(parents=True, exist_ok=True)
    header = "corner,l_um,vgs_v,id_ua_per_um,gm_id_per_v,gm_gds,cgg_ff_per_um,ft_ghz"
    for index, polarity in enumerate(("nmos", "pmos")):
        lines = [f"# Made by design/devices.py, {polarity} against VGS, test curves, ngspice-test", header]
        for corner, thresholds in THRESHOLDS.items():
            temperature = headroom.CORNERS[corner].temperature
            vgs = np.round(np.arange(0.0, headroom.CORNERS[corner].vdd + 1e-9, 0.02), 6)
            for length in lengths:
                current = ekv_per_width(vgs, thresholds[index], temperature)
                lines += [f"{corner},{length:g},{v:g},{i:.6g},1,1,1,1" for v, i in zip(vgs, current)]
        (folder / f"mos_{polarity}.csv").write_text("\n".join(lines) + "\n")
    return folder


def settings(**changes):
    values = dict(wn=4.0, wp=8.0, ln=0.5, lp=0.5, current_ua=6.0, feed_drop=0.15, clamp=0.78,
                  swing=0.3, vx_ut=(3.0, 4.0), cascode_ut=4.0)
    values.update(changes)
    return type("Settings", (), values)


# Sizes that the synthetic tables hold, with the cascode at the input length
SYNTHETIC = ["--wn", "4", "--wp", "8", "--ln", "0.5", "--lp", "0.5", "--lc", "0.5", "--wc", "200",
             "--fraction", "0.8", "--feed-drop", "0.15", "--margin", "0.0"]


def exponential_curve(slope_ut=0.035, scale=1e-3):
    vgs = np.arange(0.0, 1.0 + 1e-9, 0.02)
    return vgs, scale * np.exp(vgs / slope_ut)


# Thermal voltage and the swing

@pytest.mark.parametrize("temperature, expected", [(-40.0, 0.020092), (27.0, 0.025865), (85.0, 0.030863)])
def test_thermal_voltage(temperature, expected):
    assert headroom.thermal_voltage(temperature) == pytest.approx(expected, rel=1e-3)


def test_gate_voltage_of_exponential_curve():
    curve = exponential_curve()
    current = 1e-3 * np.exp(0.4 / 0.035) * 4.0 * 1e-6
    assert headroom.gate_voltage(curve, 4.0, current) == pytest.approx(0.4, abs=1e-6)


def test_gate_voltage_scales_with_width():
    curve = exponential_curve()
    narrow = headroom.gate_voltage(curve, 4.0, 2e-6)
    wide = headroom.gate_voltage(curve, 8.0, 2e-6)
    assert narrow - wide == pytest.approx(0.035 * np.log(2), abs=1e-6)


def test_gate_voltage_rejects_currents_outside_the_table():
    curve = exponential_curve()
    with pytest.raises(headroom.TableError):
        headroom.gate_voltage(curve, 4.0, 1e6)
    with pytest.raises(headroom.TableError):
        headroom.gate_voltage(curve, 4.0, 1e-15)


def test_gate_voltage_rejects_a_falling_curve():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    with pytest.raises(headroom.TableError):
        headroom.gate_voltage((vgs, np.array([1.0, 2.0, 1.5, 3.0])), 1.0, 1.8e-6)


def test_pair_current_inverts_pair_voltage():
    n_curve = exponential_curve(0.035)
    p_curve = exponential_curve(0.040, 5e-4)
    level = headroom.pair_voltage(n_curve, 4.0, p_curve, 8.0, 6e-6)
    assert headroom.pair_current(n_curve, 4.0, p_curve, 8.0, level) == pytest.approx(6e-6, rel=1e-4)
    above = headroom.pair_current(n_curve, 4.0, p_curve, 8.0, level + 0.075)
    assert above == pytest.approx(6e-6 * np.exp(0.075 / 0.075), rel=1e-3)


def test_pair_current_rejects_an_unreachable_level():
    n_curve = exponential_curve()
    with pytest.raises(headroom.TableError):
        headroom.pair_current(n_curve, 4.0, n_curve, 8.0, 5.0)


# Rows

@pytest.mark.parametrize("case", ["table_garbled.csv", "table_short.csv", "table_no_comment.csv",
                                  "table_no_current.csv", "no_such_table.csv"])
def test_bad_tables_fail(case):
    with pytest.raises(headroom.TableError):
        headroom.load_table(CASES / case)


def test_table_with_falling_vgs_fails(tmp_path):
    path = tmp_path / "mos_nmos.csv"
    path.write_text("# Made by design/devices.py\ncorner,l_um,vgs_v,id_ua_per_um\n"
                    "typical,0.5,0,1e-4\ntypical,0.5,0.04,2e-4\ntypical,0.5,0.02,3e-4\n")
    with pytest.raises(headroom.TableError):
        headroom.load_table(path)


def test_main_writes_rst_and_csv(tmp_path):
    folder = write_tables(tmp_path / "tables")
    rst = tmp_path / "doc" / "headroom.rst"
    status = headroom.main(["--tables", str(folder), "--rst", str(rst), "--clamp", "0.80"] + SYNTHETIC)
    assert status == 0

    text = rst.read_text().splitlines()
    assert text[0].startswith("..") and "design/headroom.py" in text[0]
    rule = next(line for line in text if line.startswith("==="))
    assert sum(line == rule for line in text) == 3
    body = [line for line in text if line.startswith(("slow", "typical", "fast", "crossing"))]
    assert len(body) == 4 and all(line.rstrip().endswith("closes") for line in body)
    assert "ngspice-test" in text[-1] and "0.8 V clamp" in text[-1]

    csv = (folder / "headroom.csv").read_text().splitlines()
    assert csv[0].startswith("# Made by design/headroom.py")
    assert len(csv) == 6


def test_main_reports_an_open_window(tmp_path):
    folder = write_tables(tmp_path / "tables")
    rst = tmp_path / "headroom.rst"
    assert headroom.main(["--tables", str(folder), "--rst", str(rst), "--clamp", "0.80", "--wn", "1", "--wp", "2"]
                         + SYNTHETIC[4:]) == 2
    assert "open" in rst.read_text()


# Per-side check

def ekv_curve(vt, temperature_c, specific=0.5):
    vgs = np.round(np.arange(0.0, 1.2 + 1e-9, 0.005), 6)
    return vgs, ekv_per_width(vgs, vt, temperature_c, specific)


def test_slope_factor_and_weak_inversion_vdsat():
    print("checking slope factor and weak-inversion VDsat on an EKV curve")
    device = ekv_curve(0.4, 27.0)
    assert headroom.slope_factor(device, 27.0) == pytest.approx(SLOPE, rel=0.02)
    ut = headroom.thermal_voltage(27.0)
    weak = headroom.saturation_voltage(device, 4.0, 1e-9 * 4, 27.0)
    assert weak == pytest.approx(4 * ut, rel=0.05)


def test_edge_target_in_weak_and_strong_inversion():
    print("checking the drain target against its closed forms")
    device = ekv_curve(0.4, 27.0)
    ut = headroom.thermal_voltage(27.0)
    weak = headroom.edge_target(device, 4.0, 4e-9, 27.0, 0.95)
    assert weak == pytest.approx(ut * np.log(20), rel=0.05)
    strong_current = 4.0 * 1e-6 * float(ekv_per_width(1.0, 0.4, 27.0))
    ic = headroom.inversion(device, 4.0, strong_current, 27.0)
    strong = headroom.edge_target(device, 4.0, strong_current, 27.0, 0.75)
    assert strong == pytest.approx(2 * ut * np.sqrt(ic) * 0.5, rel=0.1)
    with pytest.raises(headroom.TableError):
        headroom.edge_target(device, 4.0, 4e-9, 27.0, 1.0)


def test_side_margin_known_answer():
    assert headroom.side_margin(0.45, 0.3, 0.10, 0.12) == pytest.approx(0.08)
    assert headroom.side_margin(0.45, 0.6, 0.10, 0.12) == pytest.approx(-0.07)


def test_each_side_reads_its_own_device(tmp_path):
    print("checking that a short NMOS side shows on the NMOS side only")
    folder = write_tables(tmp_path)
    nmos = headroom.load_table(folder / "mos_nmos.csv")
    pmos = headroom.load_table(folder / "mos_pmos.csv")
    base = settings(floor=0.80, lc=0.5, wc=16.0, fraction=0.93, booster_ratio=12.0, margin=0.0, feed_drop=0.15)
    row = headroom.pair_row("fast", nmos, pmos, base)
    n, p = row["sides"]["n"], row["sides"]["p"]
    assert row["held"] == pytest.approx(0.80)
    assert n["gate"] + p["gate"] == pytest.approx(0.80, abs=1e-9)
    assert n["gate"] == pytest.approx(row["trip"])

    # Widen the NMOS fourfold, which lowers its VGS and the NMOS side alone
    wide = headroom.pair_row("fast", nmos, pmos, settings(**{**vars_of(base), "wn": 16.0}))
    assert wide["sides"]["n"]["gate"] < n["gate"]
    assert wide["sides"]["n"]["margin"] < n["margin"]
    assert wide["sides"]["p"]["margin"] > p["margin"]
    assert row["booster"] == pytest.approx(row["current"] / 12)


def test_feed_room_closes_the_slow_row(tmp_path):
    folder = write_tables(tmp_path)
    nmos = headroom.load_table(folder / "mos_nmos.csv")
    pmos = headroom.load_table(folder / "mos_pmos.csv")
    base = vars_of(settings(floor=0.60, lc=0.5, wc=16.0, fraction=0.93, booster_ratio=12.0, margin=0.025,
                            feed_drop=0.1))
    row = headroom.pair_row("slow", nmos, pmos, settings(**base))
    assert row["room"] == pytest.approx(0.98 - row["fed"])
    starved = headroom.pair_row("slow", nmos, pmos, settings(**{**base, "feed_drop": 1.08 - row["fed"] + 0.01}))
    assert not starved["closes"] and starved["current"] < 6e-6


def test_missing_cascode_length_fails(tmp_path):
    folder = write_tables(tmp_path)
    nmos = headroom.load_table(folder / "mos_nmos.csv")
    pmos = headroom.load_table(folder / "mos_pmos.csv")
    with pytest.raises(headroom.TableError, match="L = 0.13 um"):
        headroom.pair_row("fast", nmos, pmos, settings(floor=0.8, lc=0.13, wc=16.0, fraction=0.93,
                                                       booster_ratio=12.0, margin=0.0))


def test_main_fails_on_a_garbled_table(tmp_path):
    folder = write_tables(tmp_path / "tables")
    (folder / "mos_pmos.csv").write_text((CASES / "table_garbled.csv").read_text())
    with pytest.raises(headroom.TableError):
        headroom.main(["--tables", str(folder), "--rst", str(tmp_path / "h.rst")] + SYNTHETIC)


def vars_of(settings_class):
    return {key: value for key, value in vars(settings_class).items() if not key.startswith("__")}
