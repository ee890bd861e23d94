"""int1 inverter gain reading tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import inverter_gain  # noqa: E402

CASES = Path(__file__).parent / "cases"
TRIP = 0.5
(LOW, HIGH), (LOW_CENTRE, HIGH_CENTRE) = inverter_gain.ENDS, inverter_gain.CENTRES
(BEFORE_SMALL, AFTER_SMALL, BEFORE_LARGE), (_, AFTER_LARGE, BACK_LARGE) = inverter_gain.CALIBRATIONS


def readings(errors, swing=0.15, supply_drop=0.0, trips=None, shift=0.5, pulses=(5e-3, 20e-3)):
    """Readings where each half's output leaves the centre by +-swing at the step ends, the low step end taking half P down
    and the high one up, and each gate ends the given volts from its own autozero level.

    errors maps (clock, half) to the gate's change from its autozero, and trips (clock, half) to the autozero level. At the
    step ends vddi falls by supply_drop in p2, which moves each gate by shift times as much, and the small and the large
    pulse move vddi between the three autozero phases of the calibration.
    """
    table = {}
    small, large = pulses
    # each pair moves vddi up and back, while every trip point drifts by 30 uV a clock
    calibration = ((BEFORE_SMALL, 0.0), (AFTER_SMALL, small), (BEFORE_LARGE, 0.0), (AFTER_LARGE, large), (BACK_LARGE, 0.0))
    for step, (clock, move) in enumerate(calibration):
        table[(clock, "autozero", "time")] = clock * 500e-9 + 240e-9
        table[(clock, "autozero", "xint1.vddi")] = 0.9 + move
        for half in "pn":
            for node in (f"x1{half}", f"xint1.g{half}"):
                table[(clock, "autozero", node)] = TRIP + shift * move + 30e-6 * step
    for clock, sign in ((LOW, -1), (LOW_CENTRE, 0), (HIGH, 1), (HIGH_CENTRE, 0)):
        drop = supply_drop if sign else 0.0
        table[(clock, "autozero", "time")] = clock * 500e-9 + 240e-9
        table[(clock, "end", "time")] = clock * 500e-9 + 990e-9
        table[(clock, "autozero", "xint1.vddi")] = 0.9
        table[(clock, "end", "xint1.vddi")] = 0.9 - drop
        for half, side in (("p", sign), ("n", -sign)):
            trip = (trips or {}).get((clock, half), TRIP)
            table[(clock, "autozero", f"x1{half}")] = trip
            table[(clock, "autozero", f"xint1.g{half}")] = trip
            table[(clock, "end", f"x1{half}")] = TRIP + side * swing
            table[(clock, "end", f"xint1.g{half}")] = trip + errors.get((clock, half), 0.0) - shift * drop
    return table


def write(path, table):
    lines = ["* int1_gain readings: clock, instant, node, then the value in volts or seconds"]
    lines += [f"{clock} {instant} {node} {'optional_level' if instant == 'end' and node.startswith('vdsat') else 'level'} = {value:.12e}" for (clock, instant, node), value in table.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def uniform(input_volts, offset=0.0):
    """Step-end gates that move against their outputs by input_volts, on a common error of offset."""
    errors = {(clock, half): offset for clock in (LOW, LOW_CENTRE, HIGH, HIGH_CENTRE) for half in "pn"}
    for clock, sign in ((LOW, -1), (HIGH, 1)):
        errors[(clock, "p")] += -sign * input_volts
        errors[(clock, "n")] += sign * input_volts
    return errors


def test_known_gain():
    # 0.15 V out for 150 uV in is 60 dB, and half the gate change is 6 dB more
    figures = inverter_gain.gains(readings(uniform(150e-6)))
    assert figures["min_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures[f"gain_{LOW}_p_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures[f"input_{HIGH}_n_uv"] == pytest.approx(150.0, rel=1e-6)
    figures = inverter_gain.gains(readings(uniform(75e-6)))
    assert figures["min_db"] == pytest.approx(66.0206, abs=1e-3)


def test_gain_of_the_file_that_the_deck_writes(tmp_path, capsys):
    path = write(tmp_path / "int1_gain_readings.txt", readings(uniform(150e-6)))
    assert inverter_gain.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["min_db"]) == pytest.approx(60.0, abs=1e-4)


def test_worst_half_in_both_orders():
    for worst in ("p", "n"):
        errors = uniform(100e-6)
        errors[(HIGH, worst)] *= 3
        figures = inverter_gain.gains(readings(errors))
        assert figures["min_db"] == pytest.approx(20 * math.log10(0.15 / 300e-6), abs=1e-6)
        assert figures[f"gain_{HIGH}_{worst}_db"] == pytest.approx(figures["min_db"])
        other = "n" if worst == "p" else "p"
        assert figures[f"gain_{HIGH}_{other}_db"] > figures["min_db"] + 9


def test_worst_clock_in_both_orders():
    for worst, better in ((LOW, HIGH), (HIGH, LOW)):
        errors = uniform(100e-6)
        errors[(worst, "n")] *= 2
        figures = inverter_gain.gains(readings(errors))
        assert figures["min_db"] == pytest.approx(figures[f"gain_{worst}_n_db"])
        assert figures[f"gain_{better}_n_db"] == pytest.approx(figures["min_db"] + 20 * math.log10(2))


def test_common_error_cancels():
    # the switches' charge leaves every gate the same way off its autozero level, which is no gain error
    figures = inverter_gain.gains(readings(uniform(150e-6, offset=400e-6)))
    assert figures["min_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures[f"gate_{LOW_CENTRE}_p_uv"] == pytest.approx(400.0)


def test_memory_of_the_ends_cancels_in_the_centre():
    # each centre clock keeps 40 uV of the end that it came from, with opposite signs
    errors = uniform(150e-6)
    errors[(LOW_CENTRE, "p")] += 40e-6
    errors[(HIGH_CENTRE, "p")] -= 40e-6
    figures = inverter_gain.gains(readings(errors))
    assert figures[f"gain_{LOW}_p_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures[f"gain_{HIGH}_p_db"] == pytest.approx(60.0, abs=1e-6)


def test_trip_move_between_clocks_is_not_input():
    # a trip point that moves between the centre clock and its step end changes nothing
    trips = {(LOW, "n"): TRIP + 50e-6, (HIGH, "n"): TRIP - 38e-6}
    figures = inverter_gain.gains(readings(uniform(150e-6), trips=trips))
    assert figures["min_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures[f"trip_move_{LOW}_n_uv"] == pytest.approx(50.0)
    assert figures[f"trip_move_{HIGH}_n_uv"] == pytest.approx(-38.0)


def test_supply_change_is_corrected():
    # vddi falls by 2 mV more in p2 of each step end than of its centre clock, and each trip point follows it by half
    figures = inverter_gain.gains(readings(uniform(150e-6), supply_drop=2e-3))
    assert figures[f"vddi_change_{LOW}_uv"] == pytest.approx(-2000.0)
    assert figures["vddi_shift_1_p"] == pytest.approx(0.5)
    assert figures[f"supply_term_{HIGH}_n_uv"] == pytest.approx(-1000.0)
    assert figures["min_db"] == pytest.approx(60.0, abs=1e-6)

    # a trip point that follows vddi one for one is read and taken out the same way
    figures = inverter_gain.gains(readings(uniform(150e-6), supply_drop=2e-3, shift=1.0))
    assert figures["vddi_shift_1_n"] == pytest.approx(1.0)
    assert figures["min_db"] == pytest.approx(60.0, abs=1e-6)


def test_largest_linear_pulse_is_taken():
    # the large pulse serves where it keeps within the linear range, and the small one where it does not
    table = readings(uniform(150e-6), supply_drop=2e-3, pulses=(5e-3, 20e-3))
    table[(AFTER_LARGE, "autozero", "xint1.gp")] += 1e-3
    table[(AFTER_LARGE, "autozero", "x1p")] += 1e-3
    figures = inverter_gain.gains(table)
    assert figures[f"calibration_{LOW}"] == 1
    assert figures["vddi_shift_2_p"] == pytest.approx(0.55)
    assert figures["min_db"] == pytest.approx(60.0, abs=1e-6)

    table = readings(uniform(150e-6), supply_drop=0.2e-3, pulses=(0.1e-3, 8e-3))
    table[(AFTER_LARGE, "autozero", "xint1.gp")] += 0.8e-3
    table[(AFTER_LARGE, "autozero", "x1p")] += 0.8e-3
    figures = inverter_gain.gains(table)
    assert figures[f"calibration_{HIGH}"] == 2
    assert figures[f"supply_term_{HIGH}_p_uv"] == pytest.approx(0.6 * -200.0)
    assert figures[f"supply_term_{HIGH}_n_uv"] == pytest.approx(0.5 * -200.0)


def test_small_pulses_fail():
    with pytest.raises(inverter_gain.GainError, match="supply sensitivity is not known well enough"):
        inverter_gain.gains(readings(uniform(150e-6), supply_drop=2e-3, pulses=(0.5e-3, 1e-3)))
    with pytest.raises(inverter_gain.GainError, match="supply sensitivity is not known well enough"):
        inverter_gain.gains(readings(uniform(150e-6), supply_drop=2e-3, pulses=(1e-3, 20e-3)))
    with pytest.raises(inverter_gain.GainError, match="did not move vddi"):
        inverter_gain.gains(readings(uniform(150e-6), pulses=(0.0, 1e-3)))


def test_pulses_beyond_the_linear_range_fail():
    with pytest.raises(inverter_gain.GainError, match="more than 10 mV"):
        inverter_gain.gains(readings(uniform(150e-6), pulses=(15e-3, 30e-3)))


def test_gate_on_the_outputs_side_gives_no_gain():
    errors = uniform(150e-6)
    errors[(LOW, "n")] = -errors[(LOW, "n")]
    with pytest.raises(inverter_gain.GainError, match=f"half n at clock {LOW}"):
        inverter_gain.gains(readings(errors))


def test_unresolved_change_gives_a_lower_bound():
    # the centre clocks of half P differ by 40 uV, more than its change at the high step end, on either side
    for end_error in (10e-6, -10e-6, 30e-6):
        bound = 20 * math.log10(0.15 / (abs(end_error) + 40e-6))
        errors = uniform(100e-6)
        errors[(LOW_CENTRE, "p")] += 20e-6
        errors[(HIGH_CENTRE, "p")] -= 20e-6
        errors[(HIGH, "p")] = end_error
        figures = inverter_gain.gains(readings(errors))
        assert figures[f"resolution_{HIGH}_p_uv"] == pytest.approx(40.0)
        assert figures[f"resolved_{HIGH}_p"] == 0
        assert figures[f"gain_{HIGH}_p_db"] == pytest.approx(bound, abs=1e-6)
        assert figures[f"resolved_{LOW}_p"] == 1
        assert figures[f"gain_{LOW}_p_db"] == pytest.approx(20 * math.log10(0.15 / 100e-6), abs=1e-6)
        assert figures["min_db"] == pytest.approx(20 * math.log10(0.15 / 100e-6), abs=1e-6)


def test_unresolved_bound_is_the_worst_in_both_orders():
    # a bound below every resolved gain sets the figure, and a resolved gain below the bound sets it
    for resolved_input, worst in ((100e-6, "bound"), (400e-6, "resolved")):
        errors = uniform(resolved_input)
        errors[(LOW_CENTRE, "n")] += 50e-6
        errors[(HIGH_CENTRE, "n")] -= 50e-6
        errors[(LOW, "n")] = 20e-6
        figures = inverter_gain.gains(readings(errors))
        bound = 20 * math.log10(0.15 / (20e-6 + 100e-6))
        assert figures[f"gain_{LOW}_n_db"] == pytest.approx(bound, abs=1e-6)
        expected = bound if worst == "bound" else 20 * math.log10(0.15 / resolved_input)
        assert figures["min_db"] == pytest.approx(expected, abs=1e-6)


def test_resolved_change_on_the_outputs_side_gives_no_gain():
    # the centre clocks differ by 20 uV, and the end's gate moves 150 uV with its output
    errors = uniform(150e-6)
    errors[(LOW_CENTRE, "p")] += 10e-6
    errors[(HIGH_CENTRE, "p")] -= 10e-6
    errors[(HIGH, "p")] = -errors[(HIGH, "p")]
    with pytest.raises(inverter_gain.GainError, match=f"half p at clock {HIGH} .* 150.0 uV against a resolution of 20.0 uV"):
        inverter_gain.gains(readings(errors))


def test_output_at_the_centre_fails():
    table = readings(uniform(150e-6))
    table[(LOW, "end", "x1p")] = TRIP
    with pytest.raises(inverter_gain.GainError, match=f"half p at clock {LOW} has its output at the centre"):
        inverter_gain.gains(table)


def test_swapped_instants_fail():
    for clock in (HIGH_CENTRE, HIGH):
        table = readings(uniform(150e-6))
        table[(clock, "autozero", "time")], table[(clock, "end", "time")] = table[(clock, "end", "time")], table[(clock, "autozero", "time")]
        with pytest.raises(inverter_gain.GainError, match=f"clock {clock} ends before its autozero"):
            inverter_gain.gains(table)


def test_reading_after_the_autozero_opens_fails():
    table = readings(uniform(150e-6))
    table[(LOW_CENTRE, "autozero", "x1n")] += 2e-3
    with pytest.raises(inverter_gain.GainError, match=f"half n at clock {LOW_CENTRE} .* autozero switch was open"):
        inverter_gain.gains(table)


def test_missing_reading_fails():
    table = readings(uniform(150e-6))
    del table[(HIGH, "end", "xint1.gn")]
    with pytest.raises(inverter_gain.GainError, match=f"no end reading of xint1.gn at clock {HIGH}"):
        inverter_gain.gains(table)


def test_failed_measure_fails():
    table = readings(uniform(150e-6))
    table[(LOW, "autozero", "x1p")] = -1e30
    with pytest.raises(inverter_gain.GainError, match="failed"):
        inverter_gain.gains(table)


def test_missing_clock_fails():
    table = {key: value for key, value in readings(uniform(150e-6)).items() if key[0] != HIGH_CENTRE}
    with pytest.raises(inverter_gain.GainError, match=f"clock {HIGH_CENTRE}"):
        inverter_gain.gains(table)


def test_optional_nets_are_left_out_when_missing():
    figures = inverter_gain.gains(readings(uniform(150e-6)))
    assert not any(name.startswith(("vds_", "vdsat_", "spare_", "vtn_")) for name in figures)
    table = readings(uniform(150e-6))
    for clock in (LOW, LOW_CENTRE, HIGH, HIGH_CENTRE):
        for half in "pn":
            table[(clock, "end", f"xint1.dn_{half}")] = 0.1
            table[(clock, "end", f"xint1.dp_{half}")] = 0.8
            table[(clock, "end", f"vdsat.{half}.xn_cas")] = 0.05
        table[(clock, "end", "xint1.vtn")] = -1e30
    figures = inverter_gain.gains(table)
    assert figures[f"vds_ncas_{LOW}_p"] == pytest.approx(0.35 - 0.1)
    assert figures[f"spare_xn_cas_{HIGH}_p"] == pytest.approx(0.65 - 0.1 - 0.05)
    assert f"vtn_{LOW}" not in figures


def test_missing_file_fails(tmp_path, capsys):
    assert inverter_gain.main([str(tmp_path / "int1_gain_readings.txt")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert inverter_gain.main([str(CASES / "gain_readings_garbled.txt")]) == 1
    error = capsys.readouterr().err
    assert "cannot read" in error and "min_db" not in error


def test_empty_file_fails(tmp_path):
    path = tmp_path / "int1_gain_readings.txt"
    path.write_text("* int1_gain readings: clock, instant, node, then the value in volts or seconds\n")
    with pytest.raises(inverter_gain.GainError, match="no readings"):
        inverter_gain.read_readings(path)
