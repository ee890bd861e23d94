"""Input common-mode measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import input_cm  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 500e-9
FIRST = 2.25e-6
VDD = 1.2
COLUMNS = ["time", "v(clk)", "v(dout)", "v(xdut.p1)", "v(xdut.p2)", "cm1", "cm2"]


def waveforms(clocks=150, points=100):
    """A run whose cm1 reads 0.42 V only at the end of p2 and cm2 0.55 V only at the end of p1, with 3 ones in 4."""
    step = PERIOD / points
    first = round(FIRST / step)
    index = np.arange(first + clocks * points)
    time = index * step
    clock_number = (index - first) // points
    position = ((index - first) % points) * step
    running = index >= first
    clk = np.where(running & (position < 250e-9), VDD, 0.0)
    p1 = np.where(running & (position >= 5e-9) & (position < 240e-9), VDD, 0.0)
    p2 = np.where(running & (position >= 255e-9) & (position < 490e-9), VDD, 0.0)
    # change the output after the falling clock edge so that each rising edge reads one bit
    bit = np.where(position >= 300e-9, clock_number + 1, clock_number)
    dout = np.where(np.mod(bit, 4) != 0, VDD, 0.0)
    cm1 = np.where((position >= 400e-9) & (position < 495e-9), 0.42, 0.30)
    cm2 = np.where((position >= 150e-9) & (position < 245e-9), 0.55, 0.35)
    return {"time": time, "v(clk)": clk, "v(dout)": dout, "v(xdut.p1)": p1, "v(xdut.p2)": p2, "cm1": cm1, "cm2": cm2}


def write_table(path, table, names=COLUMNS):
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def figures(output):
    return {name: float(text) for name, text in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_common_modes_are_read_at_each_integrators_phase_end(tmp_path, capsys):
    print("reading a run with known common modes at the ends of p1 and p2")
    write_table(tmp_path / "run.txt", waveforms())
    assert input_cm.main([str(tmp_path / "run.txt"), "--vdd", str(VDD), "--start", "2e-6"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["density"] == pytest.approx(0.75)
    assert found["cm1_v"] == pytest.approx(0.42, abs=1e-6)
    assert found["cm2_v"] == pytest.approx(0.55, abs=1e-6)


def test_swapped_phases_swap_the_readings(tmp_path, capsys):
    print("swapping p1 and p2, so each integrator is read at the other phase's end")
    table = waveforms()
    table["v(xdut.p1)"], table["v(xdut.p2)"] = table["v(xdut.p2)"], table["v(xdut.p1)"]
    write_table(tmp_path / "run.txt", table)
    assert input_cm.main([str(tmp_path / "run.txt"), "--vdd", str(VDD), "--start", "2e-6"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["cm1_v"] == pytest.approx(0.30, abs=1e-6)
    assert found["cm2_v"] == pytest.approx(0.35, abs=1e-6)


def test_short_run_fails(tmp_path, capsys):
    print("reading a run with too few clocks")
    write_table(tmp_path / "run.txt", waveforms(clocks=100))
    assert input_cm.main([str(tmp_path / "run.txt"), "--vdd", str(VDD), "--start", "2e-6"]) == 1
    assert "cm1_v" not in capsys.readouterr().out


def test_missing_common_mode_fails(capsys):
    print("reading a run without cm2")
    assert input_cm.main([str(CASES / "modulator_cm_no_cm2.txt"), "--vdd", str(VDD), "--start", "2e-6"]) == 1
    assert "cm2_v" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    print("reading a run that was not written")
    assert input_cm.main([str(tmp_path / "absent.txt"), "--vdd", str(VDD), "--start", "2e-6"]) == 1
    assert "density" not in capsys.readouterr().out
