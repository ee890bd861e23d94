"""Kick-response phase margin tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import ringing  # noqa: E402

START = 100e-9


def second_order_step(zeta, omega=2 * math.pi * 40e6, step=3e-3, points=4000):
    """Step response of a two-pole closed loop, beginning at START."""
    time = np.linspace(0, START + ringing.WINDOW, points)
    after = np.clip(time - START, 0, None)
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    else:
        shape = 1 - np.exp(-omega * after) * (1 + omega * after)
    return time, step * shape


def second_order_impulse(zeta, omega=2 * math.pi * 40e6, height=3e-3, points=4000):
    """Impulse response of the same loop, scaled to the given first peak order of size."""
    time = np.linspace(0, START + ringing.WINDOW, points)
    after = np.clip(time - START, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    return time, height * np.exp(-zeta * omega * after) * np.sin(damped * after) * (time >= START)


def margin_of(zeta):
    """Phase margin of the two-pole loop with this closed-loop damping, from its crossover."""
    crossover = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return 90 - math.degrees(math.atan(crossover / (2 * zeta)))


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.6, 0.7])
def test_step_overshoot_gives_the_margin(zeta):
    time, response = second_order_step(zeta)
    ratio, margin = ringing.ringing(time, response, START)
    assert ratio == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.02)
    assert margin == pytest.approx(margin_of(zeta), abs=0.5)


def test_known_margins():
    # 60 degrees is a damping of 0.61, and 45 degrees one of 0.42
    assert ringing.phase_margin(0.6138) == pytest.approx(60, abs=0.1)
    assert ringing.phase_margin(0.4195) == pytest.approx(45, abs=0.1)
    assert ringing.damping_ratio(0.0948) == pytest.approx(0.6, abs=0.002)


def test_falling_step_and_impulse_read_the_same():
    time, response = second_order_step(0.5)
    _, rising = ringing.ringing(time, response, START)
    _, falling = ringing.ringing(time, -response, START)
    time, impulse = second_order_impulse(0.5)
    _, kicked = ringing.ringing(time, impulse, START)
    assert falling == pytest.approx(rising, abs=0.01)
    assert kicked == pytest.approx(rising, abs=1.0)


def test_a_well_damped_loop_reads_at_the_floor():
    time, response = second_order_step(1.5)
    ratio, margin = ringing.ringing(time, response, START)
    assert ratio == ringing.FLOOR
    assert margin == pytest.approx(ringing.phase_margin(ringing.damping_ratio(ringing.FLOOR)))
    assert 70 < margin < 75


def test_a_growing_ring_fails():
    time = np.linspace(0, START + ringing.WINDOW, 4000)
    after = np.clip(time - START, 0, None)
    response = 1e-3 * np.sin(2 * math.pi * 50e6 * after) * np.exp(after / 200e-9)
    with pytest.raises(measure.MeasureError):
        ringing.ringing(time, response, START)


def test_small_or_unsettled_responses_fail():
    time, response = second_order_step(0.5, step=20e-6)
    with pytest.raises(measure.MeasureError, match="uV"):
        ringing.ringing(time, response, START)
    time, response = second_order_step(0.5, omega=2 * math.pi * 2e6)
    with pytest.raises(measure.MeasureError, match="still moving"):
        ringing.ringing(time, response, START)


def test_kick_time_is_read_at_half_step():
    time = np.linspace(0, 1e-6, 1001)
    kick = np.clip((time - 300e-9) / 1e-9, 0, 1)
    assert ringing.kick_time(time, kick) == pytest.approx(300.5e-9, abs=0.05e-9)
    assert ringing.kick_time(time, -kick) == pytest.approx(300.5e-9, abs=0.05e-9)
    with pytest.raises(measure.MeasureError):
        ringing.kick_time(time, 0 * kick)


def write_runs(tmp_path, zetas, quiet_kick=0.0, duration=1.2e-6):
    """A quiet and a kicked run holding one response for each damping, on different time grids."""
    names = list(zetas)
    paths = []
    for run, kicked in (("quiet", False), ("kicked", True)):
        time = np.linspace(0, duration, int(9000 * duration / 1.2e-6) if kicked else int(7000 * duration / 1.2e-6))
        columns = {"time": time}
        background = 0.4 + 0.01 * np.sin(2 * math.pi * 3e6 * time)
        for index, name in enumerate(names):
            start = 200e-9 + index * 250e-9
            after = np.clip(time - start, 0, None)
            zeta, omega = zetas[name], 2 * math.pi * 40e6
            damped = omega * math.sqrt(1 - zeta ** 2)
            step = 3e-3 * (1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after)))
            columns[f"resp_{name}"] = background + (step if kicked else 0)
            columns[f"kick_{name}"] = (time >= start) * (1.0 if kicked else quiet_kick)
        for node in ("vddi1", "vddi2", "x1p", "x1n", "x2p", "x2n"):
            columns[node] = background
        path = tmp_path / f"{run}.txt"
        path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())) + "\n")
        paths.append(path)
    return paths


@pytest.mark.parametrize("order", [(0.45, 0.7), (0.7, 0.45)])
def test_worst_case_in_both_orders(tmp_path, capsys, order):
    zetas = {"main_int1_integration": order[0], "main_int2_autozero_p": order[1],
             "booster_int1_n_integration": 0.55, "booster_int2_p_autozero": 0.65}
    quiet, kicked = write_runs(tmp_path, zetas)
    assert ringing.main([str(quiet), str(kicked)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["main_pm_deg"]) == pytest.approx(margin_of(0.45), abs=1)
    assert float(printed["booster_pm_deg"]) == pytest.approx(margin_of(0.55), abs=1)
    assert float(printed["booster_autozero_pm_deg"]) == pytest.approx(margin_of(0.65), abs=1)


def test_an_unjudged_case_withholds_its_group(tmp_path, capsys):
    zetas = {"main_int1_integration": 0.5, "main_int1_autozero_p": 0.5, "booster_int1_n_integration": 0.5, "booster_int1_n_autozero": 0.6}
    quiet, kicked = write_runs(tmp_path, zetas)
    # flatten the kicked response of one main case so that it cannot be judged
    lines = kicked.read_text().splitlines()
    names = lines[0].split()
    index = names.index("resp_main_int1_autozero_p")
    quiet_rows = [row.split() for row in quiet.read_text().splitlines()[1:]]
    quiet_time = np.array([float(row[0]) for row in quiet_rows])
    quiet_values = np.array([float(row[index]) for row in quiet_rows])
    rows = [row.split() for row in lines[1:]]
    for row in rows:
        row[index] = f"{np.interp(float(row[0]), quiet_time, quiet_values):.12e}"
    kicked.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert ringing.main([str(quiet), str(kicked)]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    assert "main_pm_deg" not in printed
    assert "main_autozero_pm_deg" not in printed
    assert float(printed["main_integration_pm_deg"]) == pytest.approx(margin_of(0.5), abs=1)
    assert float(printed["booster_pm_deg"]) == pytest.approx(margin_of(0.5), abs=1)
    assert "main_int1_autozero_p" in captured.err


def test_bad_runs_fail(tmp_path):
    zetas = {"main_int1_integration": 0.5, "main_int1_autozero_p": 0.5, "booster_int1_n_integration": 0.5, "booster_int1_n_autozero": 0.5}
    quiet, kicked = write_runs(tmp_path, zetas, quiet_kick=1.0)
    assert ringing.main([str(quiet), str(kicked)]) == 1
    quiet, kicked = write_runs(tmp_path, zetas)
    assert ringing.main([str(quiet), str(tmp_path / "missing.txt")]) == 1
    kicked.write_text(kicked.read_text().replace("e-0", "x-0", 3))
    assert ringing.main([str(quiet), str(kicked)]) == 1
    quiet, kicked = write_runs(tmp_path, {"main_int1_integration": 0.5})
    assert ringing.main([str(quiet), str(kicked)]) == 1


@pytest.mark.parametrize("order", [(0.35, 0.8), (0.8, 0.35)])
def test_regulator_group_in_both_orders(tmp_path, capsys, order):
    print("checking the regulator group over its longer window")
    zetas = {"regulator_int1": order[0], "regulator_int2": order[1], "main_int1_integration": 0.7,
             "main_int1_autozero_p": 0.7, "booster_int1_n_integration": 0.6, "booster_int1_n_autozero": 0.6}
    quiet, kicked = write_runs(tmp_path, zetas, duration=2.6e-6)
    assert ringing.main([str(quiet), str(kicked)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["regulator_pm_deg"]) == pytest.approx(margin_of(0.35), abs=1)
    assert float(printed["main_pm_deg"]) == pytest.approx(margin_of(0.7), abs=1)


def test_no_regulator_case_prints_no_regulator_figure(tmp_path, capsys):
    zetas = {"main_int1_integration": 0.5, "main_int1_autozero_p": 0.5, "booster_int1_n_integration": 0.5,
             "booster_int1_n_autozero": 0.5}
    quiet, kicked = write_runs(tmp_path, zetas)
    assert ringing.main([str(quiet), str(kicked)]) == 0
    assert "regulator_pm_deg" not in capsys.readouterr().out


def test_a_regulator_case_cut_short_fails(tmp_path):
    zetas = {"main_int1_integration": 0.5, "main_int1_autozero_p": 0.5, "booster_int1_n_integration": 0.5,
             "booster_int1_n_autozero": 0.5, "regulator_int1": 0.5}
    quiet, kicked = write_runs(tmp_path, zetas, duration=1.2e-6)
    assert ringing.main([str(quiet), str(kicked)]) == 1
