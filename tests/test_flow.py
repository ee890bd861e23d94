"""Flow report parsing tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# routing violations
def test_violations_are_the_last_pass():
    assert flow_run.route_violations(case("flow_route.log")) == 7


def test_violations_missing_fail():
    with pytest.raises(flow_run.FlowError, match="no violation count"):
        flow_run.route_violations(case("flow_route_no_count.log"))


def test_violations_garbled_fail():
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.route_violations(case("flow_route_garbled.log"))


# slacks
def test_slacks_of_a_known_report():
    setup, hold = flow_run.worst_slacks(case("flow_sta_slow.txt"))
    assert setup == pytest.approx(395.6057, abs=1e-6)
    assert hold == pytest.approx(0.3101, abs=1e-6)


def test_slacks_in_either_line_order():
    setup, hold = flow_run.worst_slacks(case("flow_sta_setup_first.txt"))
    assert setup == pytest.approx(-0.42, abs=1e-6)
    assert hold == pytest.approx(0.1255, abs=1e-6)


@pytest.mark.parametrize("setup, hold, expected", [(395.6, 0.31, 0.31), (-0.42, 0.13, -0.42), (0.2, 0.2, 0.2)])
def test_worst_is_the_smaller(setup, hold, expected):
    assert flow_run.worst(setup, hold) == expected


def test_worst_of_known_reports():
    slow = flow_run.worst(*flow_run.worst_slacks(case("flow_sta_slow.txt")))
    setup_first = flow_run.worst(*flow_run.worst_slacks(case("flow_sta_setup_first.txt")))
    assert slow == pytest.approx(0.3101, abs=1e-6)
    assert setup_first == pytest.approx(-0.42, abs=1e-6)


def test_slack_missing_fails():
    with pytest.raises(flow_run.FlowError, match="worst slack min"):
        flow_run.worst_slacks(case("flow_sta_no_slack.txt"))


@pytest.mark.parametrize("name", ["flow_sta_garbled.txt", "flow_sta_unconstrained.txt"])
def test_slack_garbled_or_infinite_fails(name):
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.worst_slacks(case(name))


# constraints and parasitics
def test_clean_check_setup():
    assert flow_run.check_setup_findings(case("flow_sta_slow.txt")) == []


def test_check_setup_findings_are_returned():
    findings = flow_run.check_setup_findings(case("flow_sta_unconstrained.txt"))
    assert findings[0].startswith("Warning: There are 25 unconstrained endpoints")


def test_check_setup_section_missing_fails():
    with pytest.raises(flow_run.FlowError, match="check_setup"):
        flow_run.check_setup_findings(case("flow_route.log"))


def test_clock_dummy_loads_are_allowed():
    pins = flow_run.unannotated_drivers(case("flow_sta_slow.txt"))
    assert pins == ["clkload0/Y", "clkload1/Y", "clkload10/Y"]
    assert flow_run.stray_drivers(pins) == []


def test_logic_without_parasitics_is_caught():
    pins = flow_run.unannotated_drivers(case("flow_sta_unconstrained.txt"))
    assert flow_run.stray_drivers(pins) == ["_1562_/X"]


def test_annotation_summary_missing_fails():
    with pytest.raises(flow_run.FlowError, match="annotation"):
        flow_run.unannotated_drivers(case("flow_route.log"))


# design size
def test_size_of_known_metrics():
    cells, area = flow_run.design_size(case("flow_metrics.json"))
    assert cells == 1535
    assert area == pytest.approx(20923.7)


def test_size_without_area_fails():
    with pytest.raises(flow_run.FlowError, match="area"):
        flow_run.design_size(case("flow_metrics_no_area.json"))


def test_size_from_garbled_metrics_fails():
    with pytest.raises(flow_run.FlowError, match="not JSON"):
        flow_run.design_size(case("flow_route.log"))
