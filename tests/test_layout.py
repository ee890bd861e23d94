"""int1 layout plan tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
int1 = pytest.importorskip("int1")


def centroid(slots):
    rows = [row for row, _ in slots]
    columns = [column for _, column in slots]
    return sum(rows) / len(rows), sum(columns) / len(columns)


def test_each_capacitor_has_its_unit_count():
    plates = int1.assign_units()
    for half in "pn":
        counts = {net: sum(1 for slot, plate in plates.items() if plate == net
                           and int1.ARRAY_PATTERN[slot[1]] == half.upper()) for net in (f"a{half}", f"f{half}", f"g{half}", "x1p", "x1n")}
        assert counts == {f"a{half}": 10, f"f{half}": 50, f"g{half}": 10, "x1p": 5, "x1n": 5}


def test_capacitors_share_the_array_centre():
    plates = int1.assign_units()
    middle = ((int1.ARRAY_ROWS - 1) / 2, (len(int1.ARRAY_PATTERN) - 1) / 2)
    for net in ("ap", "fp", "gp", "an", "fn", "gn"):
        row, column = centroid([slot for slot, plate in plates.items() if plate == net])
        assert row == pytest.approx(middle[0]) and column == pytest.approx(middle[1]), net
    for half in "PN":
        slots = [slot for slot, plate in plates.items() if int1.ARRAY_PATTERN[slot[1]] == half]
        row, column = centroid(slots)
        assert abs(row - middle[0]) < 0.1 and abs(column - middle[1]) < 0.1, half


def test_halves_swap_under_point_reflection():
    pattern = int1.ARRAY_PATTERN
    assert pattern == pattern[::-1]
    assert pattern.count("P") == pattern.count("N")


def test_schematic_units_match_the_plan():
    text = (ROOT / "cells" / "int1.spice").read_text()
    units = re.findall(r"^x(cs|ci|cm|cc)_(\w+?)\d+ (\w+) (\w+) cap_cmim w=(\S+) l=(\S+)", text, re.M)
    assert len(units) == 2 * sum(int1.UNITS.values())
    assert {(width, length) for *_, width, length in units} == {(f"{int1.UNIT}u", f"{int1.UNIT}u")}
    assert {top for _, _, top, _, _, _ in units} == {"xp", "xn"}


def test_booster_gates_run_between_shields():
    nets = {"gboost_n_p": [123.9, 199.2], "gboost_p_p": [156.7, 249.8], "gboost_n_n": [331.8, 360.8], "gboost_p_n": [301.3, 393.7],
            "cn_p": [191.3, 226.9], "cp_p": [208.8, 249.2], "cn_n": [309.6, 331.2], "cp_n": [298.6, 346.4],
            "dn_p": [125.1, 261.5], "vss": [-7.8, 364.1], "x1p": [], "p2": [2.5, 434.5]}
    slots, shields, count = int1.channel_plan(nets)
    assert count == max(slots.values()) + 1
    for net in int1.BOOSTER_GATES:
        left, right = min(nets[net]) - 0.2, max(nets[net]) + 0.2
        for side in (-1, 1):
            assert any(slot == slots[net] + side and start < left and end > right for slot, start, end in shields), (net, side)
        assert not [other for other, slot in slots.items() if abs(slot - slots[net]) == 1], net
    for kind in "np":
        assert slots[f"gboost_{kind}_p"] == slots[f"gboost_{kind}_n"]


def test_input_ports_run_between_shields():
    nets = {"gboost_n_p": [123.9, 199.2], "gboost_p_p": [156.7, 249.8], "inp": [13.5, 17.1, 442.1, 444.8],
            "inn": [44.1, 46.5, 467.8, 470.5], "ap": [14.3, 461.5], "an": [45.0, 487.2], "refn": [21.5, 484.2],
            "vcm": [32.8, 63.2], "vss": [-7.8, 364.1], "p1": [14.9, 355.0]}
    slots, shields, count = int1.channel_plan(nets)
    left = min(x for xs in nets.values() for x in xs)
    for net in int1.INPUTS:
        right = max(nets[net])
        print(f"checking the shields of {net} on slot {slots[net]}")
        for side in (-1, 1):
            assert any(slot == slots[net] + side and start < left and end > right for slot, start, end in shields), (net, side)
        assert not [other for other, slot in slots.items() if abs(slot - slots[net]) == 1], net
    assert slots["inn"] - slots["inp"] == 2


def test_layout_does_not_depend_on_the_hash_seed(tmp_path):
    # set and dict orders of strings change with PYTHONHASHSEED, so two seeds must draw the same cell
    import klayout.db as db
    layouts = []
    for seed in ("1", "2"):
        out = tmp_path / f"int1_{seed}.gds"
        subprocess.run([sys.executable, str(ROOT / "layout" / "int1.py"), "--out", str(out)], check=True, capture_output=True,
                       env={**os.environ, "PYTHONHASHSEED": seed})
        layout = db.Layout()
        layout.read(str(out))
        layouts.append(layout)
    assert db.LayoutDiff().compare(layouts[0], layouts[1], 0)


def test_unknown_size_fails():
    with pytest.raises(KeyError):
        int1.sizes()["no_such_device"]
