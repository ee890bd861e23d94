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


def exponential_curve(slope_ut=0.035, scale=1e-3):
    vgs = np.arange(0.0, 1.0 + 1e-9, 0.02)
    return vgs, scale * np.exp(vgs / slope_ut)


# Thermal voltage and the swing

@pytest.mark.parametrize("temperature, expected", [(-40.0, 0.020092), (27.0, 0.025865), (85.0, 0.030863)])
def test_thermal_voltage(temperature, expected):
    assert headroom.thermal_voltage(temperature) == pytest.approx(expected, rel=1e-3)


def test_needed_vddi_at_85_c_matches_the_plan():
    low, high = headroom.needed_vddi(85.0)
    assert low == pytest.approx(0.3 + 14 * 0.030863, abs=1e-4)
    assert high == pytest.approx(0.3 + 16 * 0.030863, abs=1e-4)
    assert 0.73 <= low <= 0.735 and 0.79 <= high <= 0.795


def test_needed_vddi_follows_temperature():
    cold = headroom.needed_vddi(-40.0)
    hot = headroom.needed_vddi(85.0)
    assert cold[1] == pytest.approx(0.3 + 16 * 0.020092, abs=1e-4)
    assert hot[1] - cold[1] == pytest.approx(16 * (0.030863 - 0.020092), abs=1e-4)


@pytest.mark.parametrize("needed", [(0.73, 0.79), (0.79, 0.73)])
def test_window_uses_the_larger_need_in_either_order(needed):
    assert not headroom.window_closes(needed, 0.78)
    assert headroom.window_closes(needed, 0.80)


# Gate voltage and pair current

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

def test_rows_on_synthetic_tables(tmp_path):
    print("checking headroom rows on synthetic tables")
    folder = write_tables(tmp_path)
    nmos = headroom.load_table(folder / "mos_nmos.csv")
    pmos = headroom.load_table(folder / "mos_pmos.csv")
    rows = {name: headroom.headroom_row(name, nmos, pmos, settings()) for name, _ in headroom.ROWS}

    fast = rows["fast"]
    assert fast["fed"] < 0.78 and fast["held"] == 0.78 and fast["clamp_lifts"]
    assert fast["pair_current"] == pytest.approx(fast["clamp_current"]) and fast["pair_current"] > 6e-6
    assert not fast["closes"]

    slow = rows["slow"]
    assert slow["fed"] > 0.78 and not slow["clamp_lifts"]
    assert slow["held"] == pytest.approx(slow["fed"]) and slow["pair_current"] == pytest.approx(6e-6)
    assert slow["available"] == pytest.approx(1.08 - 0.15)
    assert slow["closes"]


def test_feed_running_out_lowers_the_current(tmp_path):
    folder = write_tables(tmp_path)
    nmos = headroom.load_table(folder / "mos_nmos.csv")
    pmos = headroom.load_table(folder / "mos_pmos.csv")
    row = headroom.headroom_row("slow", nmos, pmos, settings(feed_drop=0.3))
    assert row["fed"] > row["available"]
    assert row["held"] == pytest.approx(1.08 - 0.3)
    assert row["pair_current"] < 6e-6
    level = headroom.pair_voltage(headroom.curve(nmos, "slow", 0.5), 4.0, headroom.curve(pmos, "slow", 0.5), 8.0,
                                  row["pair_current"])
    assert level == pytest.approx(row["held"], abs=1e-6)


def test_higher_clamp_closes_the_fast_window(tmp_path):
    folder = write_tables(tmp_path)
    nmos = headroom.load_table(folder / "mos_nmos.csv")
    pmos = headroom.load_table(folder / "mos_pmos.csv")
    low = headroom.headroom_row("fast", nmos, pmos, settings(clamp=0.78))
    high = headroom.headroom_row("fast", nmos, pmos, settings(clamp=0.80))
    assert not low["closes"] and high["closes"]
    assert high["clamp_current"] > low["clamp_current"]


def test_missing_length_fails(tmp_path):
    folder = write_tables(tmp_path, lengths=(0.13, 1.0))
    nmos = headroom.load_table(folder / "mos_nmos.csv")
    pmos = headroom.load_table(folder / "mos_pmos.csv")
    with pytest.raises(headroom.TableError, match="L = 0.5 um"):
        headroom.headroom_row("typical", nmos, pmos, settings())


# Table files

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
    status = headroom.main(["--tables", str(folder), "--rst", str(rst), "--clamp", "0.80"])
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
    assert headroom.main(["--tables", str(folder), "--rst", str(rst)]) == 2
    assert "open" in rst.read_text()
