"""Deck composition tests for the model bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import run  # noqa: E402

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "empty_netlist.spice"


def test_output_follows_the_last_resume():
    print("composing a staged deck")
    lines = run.compose(CASES / "staged_deck.sp", "header.spice", NETLIST, 1.2, ["wrdata wave.txt v(a)"]).splitlines()
    written = lines.index("wrdata wave.txt v(a)")
    assert lines[written - 1].strip() == "resume"
    assert written < lines.index("meas tran level find v(a) at=1.5u")
    assert lines.count("wrdata wave.txt v(a)") == 1


def test_output_is_not_placed_after_run():
    print("checking that run alone does not take the output")
    text = run.compose(CASES / "staged_deck.sp", "header.spice", NETLIST, 1.2, ["wrdata wave.txt v(a)"])
    lines = text.splitlines()
    assert lines[lines.index("run") + 1] != "wrdata wave.txt v(a)"


def test_a_deck_without_a_transient_fails():
    print("composing a deck with no tran or resume")
    with pytest.raises(run.BenchError):
        run.compose(CASES / "deck_without_tran.sp", "header.spice", NETLIST, 1.2, ["wrdata wave.txt v(a)"])


def test_no_control_leaves_the_deck_alone():
    print("composing a deck with no extra lines")
    text = run.compose(CASES / "deck_without_tran.sp", "header.spice", NETLIST, 1.2)
    assert "op" in text.splitlines()
