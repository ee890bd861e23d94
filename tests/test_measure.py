"""Whole-modulator measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def clock_and_bits(bits, period=500e-9, points=50, delay=0.4):
    """A clock from time 0 and an output that changes delay periods after each rising edge."""
    time = np.arange(len(bits) * points) * period / points
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    clock[0] = 0.0
    index = np.clip(((time - delay * period) // period).astype(int), 0, len(bits) - 1)
    output = np.asarray(bits)[index] * VDD
    return time, clock, output


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_density_of_a_known_pattern():
    bits = ([1, 0, 1, 1, 0, 1, 1, 1] * 19)[:150]
    time, clock, output = clock_and_bits(bits)
    assert measure.ones_density(time, clock, output, VDD, 0.0) == pytest.approx(0.75, abs=0.01)


def test_density_skips_the_settling_clocks():
    # the edge that opens the window reads the bit decided in the clock before it
    bits = [0] * 15 + [1] * 140
    time, clock, output = clock_and_bits(bits)
    assert measure.ones_density(time, clock, output, VDD, 0.0) == pytest.approx(1.0)
    bits = [0] * 16 + [1] * 140
    time, clock, output = clock_and_bits(bits)
    assert measure.ones_density(time, clock, output, VDD, 0.0) == pytest.approx(127 / 128)
    bits = [1] * 15 + [0] * 140
    time, clock, output = clock_and_bits(bits)
    assert measure.ones_density(time, clock, output, VDD, 0.0) == pytest.approx(0.0)


def test_density_reads_at_the_rising_edge():
    # the output is 1 around each rising edge and 0 around each falling edge
    time = np.arange(150 * 100) * 5e-9
    clock = np.where((time % 500e-9) < 250e-9, VDD, 0.0)
    clock[0] = 0.0
    output = np.where(((time + 100e-9) % 500e-9) < 200e-9, VDD, 0.0)
    assert measure.ones_density(time, clock, output, VDD, 0.0) == pytest.approx(1.0)
    assert measure.ones_density(time, VDD - clock, output, VDD, 0.0) == pytest.approx(0.0)


def test_density_fails_on_too_few_clocks_or_a_midrail_output():
    time, clock, output = clock_and_bits([1] * 100)
    with pytest.raises(measure.MeasureError):
        measure.ones_density(time, clock, output, VDD, 0.0)
    time, clock, output = clock_and_bits([1] * 150)
    with pytest.raises(measure.MeasureError):
        measure.ones_density(time, clock, np.full_like(output, VDD / 2), VDD, 0.0)


def test_power_sums_every_source_with_its_sign():
    time = np.linspace(0, 1e-6, 1001)
    vdd = np.full_like(time, 1.2)
    draw = np.full_like(time, -50e-6)            # ngspice: current into the + terminal, negative when it delivers
    refp = np.full_like(time, 0.7)
    assert measure.average_power(time, [(vdd, draw)], 0, 1e-6) == pytest.approx(60e-6, rel=1e-4)
    assert measure.average_power(time, [(vdd, draw), (refp, -draw / 10)], 0, 1e-6) == pytest.approx(60e-6 - 3.5e-6, rel=1e-4)
    assert measure.average_power(time, [(vdd, 2 * draw)], 0, 1e-6) == pytest.approx(120e-6, rel=1e-4)


def test_power_window_must_lie_inside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(time, time)], 0, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [], 0, 1e-6)


def test_settled_clock_takes_the_latest_node():
    fast = np.r_[np.linspace(0.2, 0.0, 5), np.zeros(30)]
    slow = np.r_[np.linspace(0.2, 0.0, 12), np.zeros(23)]
    assert measure.settled_clock([fast, slow], 0.005) == 11
    assert measure.settled_clock([slow, fast], 0.005) == 11
    assert measure.settled_clock([fast], 0.005) == 4


def test_settled_clock_refuses_a_moving_node():
    ramp = np.linspace(0, 1, 40)
    with pytest.raises(measure.MeasureError):
        measure.settled_clock([ramp], 0.005)
    with pytest.raises(measure.MeasureError):
        measure.settled_clock([np.zeros(10)], 0.005)


def test_table_round_trip_and_garbled_files(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_table(tmp_path / "good.txt", {"time": time, "v(dout)": time * 2})
    table = measure.read_table(tmp_path / "good.txt")
    assert np.allclose(table["v(dout)"], time * 2)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled_wrdata.txt")
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(clk)")


def test_command_line_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    bits = ([1, 0, 1, 1, 0, 1, 1, 1] * 19)[:150]
    time, clock, output = clock_and_bits(bits)
    columns = {"time": time, "v(clk)": clock, "v(dout)": output}
    for name, volts, amps in (("vdd", 1.2, -40e-6), ("refp", 0.7, -1e-6), ("refn", 0.2, 1e-6), ("vcm", 0.3, 0.0)):
        columns[f"v({name})"] = np.full_like(time, volts)
        columns[f"i(v{name})"] = np.full_like(time, amps)
    columns["v(ibias)"] = np.full_like(time, 0.5)
    write_table(tmp_path / "run.txt", columns)
    assert measure.main(["modulator_dc", str(tmp_path / "run.txt"), "--vdd", "1.2", "--start", "0"]) == 0
    printed = capsys.readouterr().out
    assert "density = 0.75" in printed
    # 48 + 0.7 - 0.2 + 0.5 uW
    assert "power_uw = 49" in printed
    assert measure.main(["modulator_dc", str(CASES / "garbled_wrdata.txt"), "--vdd", "1.2", "--start", "0"]) == 1


def test_startup_counts_clocks_from_the_ramp_and_reads_both_phases(tmp_path):
    period, points, clocks = 500e-9, 100, 60
    time = np.arange(clocks * points) * period / points
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    clock[0] = 0.0
    number = time // period
    # a node that settles after 10 clocks when read in the high phase and after 20 in the low phase
    high = (time % period) < period / 2
    node = np.where(high, np.where(number < 10, 0.1, 0.0), np.where(number < 20, 0.1, 0.0))
    write_table(tmp_path / "start.txt", {"time": time, "v(clk)": clock, "v(node)": node})
    figures = measure.startup(tmp_path / "start.txt", VDD, 0.0, ["v(node)"], 0.005)
    assert figures["clocks"] == 20
    # counting starts at the first rising edge after the ramp, here the one that opens clock 6
    figures = measure.startup(tmp_path / "start.txt", VDD, 5.25 * period, ["v(node)"], 0.005)
    assert figures["clocks"] == 14


def clock_and_changes(bits, delay, period=500e-9, points=500):
    """A clock high in the first half of each period and an output that takes each bit delay seconds after the falling edge."""
    time = np.arange(len(bits) * points) * period / points
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    clock[0] = 0.0
    index = np.clip(((time - period / 2 - delay) // period).astype(int), -1, len(bits) - 1)
    output = np.where(index >= 0, np.asarray(bits)[np.maximum(index, 0)], 0) * VDD
    return time, clock, output


def test_output_timing_reads_a_known_delay():
    time, clock, output = clock_and_changes([1, 0, 1, 1, 0, 1, 0, 0, 1, 0] * 3, 12e-9)
    delay, margin = measure.output_timing(time, clock, output, VDD, 0.0)
    assert delay == pytest.approx(12e-9, abs=1.5e-9)
    assert margin == pytest.approx(238e-9, abs=1.5e-9)


def test_output_timing_sees_a_change_ahead_of_the_falling_edge():
    # a change 3 ns before the falling edge reads as a negative delay, never as 497 ns
    time, clock, output = clock_and_changes([1, 0, 1, 1, 0, 1, 0, 0, 1, 0] * 3, -3e-9)
    delay, _ = measure.output_timing(time, clock, output, VDD, 0.0)
    assert delay == pytest.approx(-3e-9, abs=1.5e-9)


def test_output_timing_takes_the_worst_change():
    # the slowest change sets the delay whichever order the changes come in
    for slow_first in (True, False):
        time, clock, output = clock_and_changes([1, 0] * 10, 10e-9)
        late = (time > 3e-6) if slow_first else (time < 3e-6)
        shifted = np.interp(time - 30e-9, time, output)
        output = np.where(late, shifted, output)
        delay, _ = measure.output_timing(time, clock, output, VDD, 0.0)
        assert delay == pytest.approx(40e-9, abs=2e-9)


def test_output_timing_needs_a_change():
    time, clock, output = clock_and_changes([1] * 20, 10e-9)
    with pytest.raises(measure.MeasureError, match="never changes"):
        measure.output_timing(time, clock, output, VDD, 1e-6)
