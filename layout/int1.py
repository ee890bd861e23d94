# First integrator layout

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# device sizes: kind, w (um), l (um), fingers
SIZES = {
    "sel_pu": ("pmos", 2, 0.13, 1),
    "sel_pd": ("nmos", 2, 0.13, 1),
    "sel_inv_p": ("pmos", 2, 0.13, 1),
    "sel_inv_n": ("nmos", 1, 0.13, 1),
    "tgate_n": ("nmos", 2, 0.13, 1),
    "tgate_p": ("pmos", 4, 0.13, 1),
    "input_n": ("nmos", 4, 0.5, 1),
    "input_p": ("pmos", 8, 0.5, 1),
    "vcm": ("nmos", 6, 0.13, 2),
    "az": ("nmos", 2, 0.5, 1),
    "preset": ("nmos", 1, 0.5, 1),
    "in_p": ("pmos", 20, 0.5, 4),
    "cas_p": ("pmos", 32, 0.13, 4),
    "cas_n": ("nmos", 32, 0.13, 4),
    "in_n": ("nmos", 8, 0.13, 2),
    "bn_amp": ("nmos", 4, 1, 1),
    "bn_load": ("pmos", 4, 2, 1),
    "bn_switch": ("nmos", 0.3, 0.13, 1),
    "bp_amp": ("pmos", 4, 0.5, 1),
    "bp_load": ("nmos", 2, 4, 1),
    "rep_p": ("pmos", 2.5, 0.5, 1),
    "rep_n": ("nmos", 1, 0.13, 1),
    "tn_source": ("pmos", 2.5, 0.5, 1),
    "tn_top": ("nmos", 13, 0.13, 2),
    "tn_bottom": ("nmos", 1, 0.13, 1),
    "tp_sink": ("nmos", 1, 0.13, 1),
    "tp_top": ("pmos", 32.5, 0.5, 5),
    "tp_bottom": ("pmos", 2.5, 0.5, 1),
    "bb_sink": ("nmos", 0.67, 0.13, 1),
    "bb_diode": ("pmos", 4, 2, 1),
    "bbp_source": ("pmos", 4, 2, 1),
    "bbp_diode": ("nmos", 2, 4, 1),
    "gn_source": ("pmos", 4, 2, 1),
    "gn_diode": ("nmos", 4, 1, 1),
    "gp_diode": ("pmos", 4, 0.5, 1),
    "gp_sink": ("nmos", 2, 4, 1),
    "feed_sink": ("nmos", 1, 4, 1),
    "feed_diode": ("pmos", 10, 1, 2),
    "feed": ("pmos", 60, 1, 12),
    "err_tail": ("nmos", 3, 4, 1),
    "err_sense": ("nmos", 4, 0.5, 1),
    "err_ref": ("nmos", 4, 0.5, 1),
    "err_load": ("pmos", 2, 0.5, 1),
    "pass_offset": ("pmos", 2, 2, 1),
    "pass_diode": ("pmos", 1, 0.13, 1),
    "pass": ("pmos", 120, 0.13, 12),
    "decap": ("nmos", 100, 10, 10),
}
# The schematic's decoupling (w = 1300 um, 130 fingers) is drawn as this many copies of "decap".
DECAP_COPIES = 13
FLOOR_SEGMENTS = (2, 7)
RESISTOR = (0.5, 31)
CAPS = {"shift": 11.5, "fly": 8.1, "bias_decap": 18.2}
UNIT = 10
UNITS = {"cs": 10, "ci": 50, "cm_p": 5, "cm_n": 5, "cc": 10}
ARRAY_ROWS = 10
ARRAY_PATTERN = "PNNPPNNPPNNPPNNP"

CLOCKS = "p1 p1b p1a p1ab p2 p2b p2a p2ab d db preset seld seld_b seldb seldb_b seld_mid seldb_mid".split()
QUIET = "xp xn gp gn x1p x1n fp fn".split()
PORTS = "inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab preset vbp vbn vdd vss".split()
BOOSTER_GATES = "gboost_n_p gboost_n_n gboost_p_p gboost_p_n".split()
INPUTS = ("inp", "inn")

# layers
ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0)
NWELL, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (31, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

TRACK_PITCH = 0.6
SHIELD_MARGIN = 1.0
STUB_SHIELD_OFFSET = 0.44
ROW_GAP = 0.6
TAP_EVERY = 15


def netlist():
    """Every MOS as (name, size, drain, gate, source, bulk); caps and resistors apart."""
    devices = []

    def mos(name, size, drain, gate, source, bulk):
        devices.append((name, size, drain, gate, source, bulk))

    def tgate(name, a, b, on, onb, size="tgate"):
        mos(f"{name}.xn", f"{size}_n", a, on, b, "vss")
        mos(f"{name}.xp", f"{size}_p", a, onb, b, "vdd")

    # reference select gates
    for bit, inverted in (("d", "seld"), ("db", "seldb")):
        mos(f"x{inverted}_pu1", "sel_pu", f"{inverted}_b", "p2", "vdd", "vdd")
        mos(f"x{inverted}_pu2", "sel_pu", f"{inverted}_b", bit, "vdd", "vdd")
        mos(f"x{inverted}_pd1", "sel_pd", f"{inverted}_b", "p2", f"{inverted}_mid", "vss")
        mos(f"x{inverted}_pd2", "sel_pd", f"{inverted}_mid", bit, "vss", "vss")
        mos(f"x{inverted}_inp", "sel_inv_p", inverted, f"{inverted}_b", "vdd", "vdd")
        mos(f"x{inverted}_inn", "sel_inv_n", inverted, f"{inverted}_b", "vss", "vss")

    # input plate switches of each half
    for half, source, same, other in (("p", "inp", "refp", "refn"), ("n", "inn", "refn", "refp")):
        plate = f"a{half}"
        for k in (1, 2):
            tgate(f"xin_{half}{k}", plate, source, "p1", "p1b", size="input")
        for k in (1, 2, 3):
            tgate(f"xref_same_{half}{k}", plate, same, "seld", "seld_b")
            tgate(f"xref_other_{half}{k}", plate, other, "seldb", "seldb_b")
        mos(f"xvcm_{half}", "vcm", f"x{half}", "p1a", "vcm", "vss")
        for k in (1, 2):
            tgate(f"xfb_{half}{k}", f"f{half}", f"x1{half}", "p2", "p2b")
        mos(f"xaz_{half}", "az", f"g{half}", "p1a", f"x1{half}", "vss")
        mos(f"xpreset_{half}", "preset", f"f{half}", "preset", f"x1{half}", "vss")

    # inverters and boosters
    for half in "pn":
        inv = f"xinv_{half}"
        dn, dp, cn, cp = (f"{net}_{half}" for net in ("dn", "dp", "cn", "cp"))
        gate_n, gate_p = f"gboost_n_{half}", f"gboost_p_{half}"
        mos(f"{inv}.xn_cas", "cas_n", f"x1{half}", cn, dn, "vss")
        mos(f"{inv}.xp_cas", "cas_p", f"x1{half}", cp, dp, "vddi")
        booster = f"{inv}.xboost_n"
        mos(f"{booster}.xamp", "bn_amp", cn, gate_n, "vss", "vss")
        mos(f"{booster}.xload", "bn_load", cn, "vbb_n", "vdd", "vdd")
        mos(f"{booster}.xhold_top", "bn_switch", f"{booster}.top", "p2", "vgn", "vss")
        mos(f"{booster}.xhold_bottom", "bn_switch", f"{booster}.bottom", "p2", "vtn", "vss")
        mos(f"{booster}.xrefresh_top", "bn_switch", f"{booster}.top", "p1", gate_n, "vss")
        mos(f"{booster}.xrefresh_bottom", "bn_switch", f"{booster}.bottom", "p1", dn, "vss")
        booster = f"{inv}.xboost_p"
        mos(f"{booster}.xamp", "bp_amp", cp, gate_p, "vddi", "vddi")
        mos(f"{booster}.xload", "bp_load", cp, "vbb_p", "vss", "vss")
        tgate(f"{booster}.xhold_top", f"{booster}.top", "vgp", "p2", "p2b")
        tgate(f"{booster}.xhold_bottom", f"{booster}.bottom", "vtp", "p2", "p2b")
        tgate(f"{booster}.xrefresh_top", f"{booster}.top", gate_p, "p1", "p1b")
        tgate(f"{booster}.xrefresh_bottom", f"{booster}.bottom", dp, "p1", "p1b")

    # input devices in common-centroid order, one finger each
    for k, half in enumerate("pnnp"):
        mos(f"xinv_{half}.xn_in.{k}", "in_n_finger", f"dn_{half}", f"g{half}", "vss", "vss")
    for k, half in enumerate("pnnppnnp"):
        mos(f"xinv_{half}.xp_in.{k}", "in_p_finger", f"dp_{half}", f"g{half}", "vddi", "vddi")

    # replica, drain targets and booster currents
    mos("xrep_p", "rep_p", "trip", "trip", "vddi", "vddi")
    mos("xrep_n", "rep_n", "trip", "trip", "vss", "vss")
    mos("xtn_source", "tn_source", "gtn", "trip", "vddi", "vddi")
    mos("xtn_top", "tn_top", "gtn", "gtn", "vtn", "vss")
    mos("xtn_bottom", "tn_bottom", "vtn", "gtn", "vss", "vss")
    mos("xtp_sink", "tp_sink", "gtp", "trip", "vss", "vss")
    mos("xtp_top", "tp_top", "gtp", "gtp", "vtp", "vddi")
    mos("xtp_bottom", "tp_bottom", "vtp", "gtp", "vddi", "vddi")
    mos("xbb_sink", "bb_sink", "vbb_n", "trip", "vss", "vss")
    mos("xbb_diode", "bb_diode", "vbb_n", "vbb_n", "vdd", "vdd")
    mos("xbbp_source", "bbp_source", "vbb_p", "vbb_n", "vdd", "vdd")
    mos("xbbp_diode", "bbp_diode", "vbb_p", "vbb_p", "vss", "vss")
    mos("xgn_source", "gn_source", "vgn", "vbb_n", "vdd", "vdd")
    mos("xgn_diode", "gn_diode", "vgn", "vgn", "vss", "vss")
    mos("xgp_diode", "gp_diode", "vgp", "vgp", "vddi", "vddi")
    mos("xgp_sink", "gp_sink", "vgp", "vbb_p", "vss", "vss")

    # pair supply feed, floor amplifier and pass device
    mos("xfeed_sink", "feed_sink", "vfeed", "vbn", "vss", "vss")
    mos("xfeed_diode", "feed_diode", "vfeed", "vfeed", "vdd", "vdd")
    # draw the feed (120 um, 24 fingers) as two halves, so a well tie sits within 20 um of every finger
    mos("xfeed.a", "feed", "vddi", "vfeed", "vdd", "vdd")
    mos("xfeed.b", "feed", "vddi", "vfeed", "vdd", "vdd")
    mos("xerr_tail", "err_tail", "tail", "vbn", "vss", "vss")
    mos("xerr_sense", "err_sense", "erra", "vsense", "tail", "vss")
    mos("xerr_ref", "err_ref", "vpass", "refp", "tail", "vss")
    mos("xerr_load", "err_load", "erra", "erra", "vdd", "vdd")
    mos("xpass_offset", "pass_offset", "vpass", "vbp", "vdd", "vdd")
    mos("xpass_diode", "pass_diode", "vpass", "vpass", "vdd", "vdd")
    mos("xpass", "pass", "vddi", "vpass", "vdd", "vdd")

    # level-shift, flying and bias decoupling capacitors: name, size, top, bottom
    caps = []
    for half in "pn":
        for kind in "np":
            booster = f"xinv_{half}.xboost_{kind}"
            dn_or_dp = f"d{kind}_{half}"
            gate = f"gboost_{kind}_{half}"
            if kind == "n":
                caps.append((f"{booster}.xshift", "shift", gate, dn_or_dp))
                caps.append((f"{booster}.xfly", "fly", f"{booster}.top", f"{booster}.bottom"))
            else:
                caps.append((f"{booster}.xshift", "shift", dn_or_dp, gate))
                caps.append((f"{booster}.xfly", "fly", f"{booster}.bottom", f"{booster}.top"))
    caps += [("xtn_decap", "bias_decap", "vtn", "vss"), ("xtp_decap", "bias_decap", "vtp", "vddi"),
             ("xgn_decap", "bias_decap", "vgn", "vss"), ("xgp_decap", "bias_decap", "vgp", "vddi")]
    return devices, caps


def sizes():
    table = dict(SIZES)
    kind, width, length, fingers = SIZES["in_n"]
    table["in_n_finger"] = (kind, width / fingers, length, 1)
    kind, width, length, fingers = SIZES["in_p"]
    table["in_p_finger"] = (kind, width / fingers, length, 1)
    return table


def pcell_name(kind, *numbers):
    return kind + "_" + "_".join(f"{n:g}".replace(".", "p") for n in numbers)


def build_pcells(devices, caps, folder):
    table = sizes()
    wanted = {}
    for _, size, *_ in devices:
        kind, width, length, fingers = table[size]
        wanted[pcell_name(kind, width, length, fingers)] = [kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}]
    kind, width, length, fingers = table["decap"]
    wanted[pcell_name(kind, width, length, fingers)] = [kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}]
    for side in [*CAPS.values(), UNIT]:
        wanted[pcell_name("cmim", side)] = ["cmim", {"w": f"{side}u", "l": f"{side}u", "Calculate": "C"}]
    wanted[pcell_name("rhigh", *RESISTOR)] = ["rhigh", {"w": f"{RESISTOR[0]}u", "l": f"{RESISTOR[1]}u", "Calculate": "R"}]
    wanted["ptap"] = ["ptap1", {}]
    wanted["ntap"] = ["ntap1", {"w": "1u", "l": "1u"}]
    request, path = folder / "int1_pcells.json", folder / "int1_pcells.gds"
    request.write_text(json.dumps(wanted, indent=1))
    if not path.exists() or path.stat().st_mtime < request.stat().st_mtime:
        python = os.environ.get("PYTHON_EXE", sys.executable)
        subprocess.run([python, str(Path(__file__).with_name("pcells.py")), str(request), str(path)], check=True)
    library = gdstk.read_gds(str(path))
    cells = {}
    for cell in library.cells:
        # drop the PCells' pin shapes and texts, which would read as labels
        cell.filter([(layer, 2) for layer in range(256)], True)
        # The tie's own buried-layer square trips NBL.a where it meets the well's corner, so it goes.
        if cell.name == "ntap":
            cell.filter([(32, 0)], True)
        cell.remove(*cell.labels)
        cells[cell.name] = cell
    return cells


class Layout:
    def __init__(self, cells):
        self.top = gdstk.Cell("int1")
        self.cells = cells
        self.used = set()
        self.pins_below = []  # (net, x, y): Metal2 from the row up to the channel
        self.pins_above = []  # (net, x, y): Metal4 from the capacitors down to the channel
        self.rails = []  # (net, x, y): Metal4 from the decoupling up to the channel

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, name, x, y):
        cell = self.cells[name]
        self.used.add(name)
        self.top.add(gdstk.Reference(cell, (x, y)))
        return cell

    def via1(self, x, y):
        self.square(METAL1, x, y, 0.155)
        self.square(VIA1, x, y, 0.095)

    def stack(self, x, y, low, high):
        """Vias from Metal(low) to Metal(high) at one point."""
        metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
        vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
        for level in range(low, high):
            self.square(vias[level], x, y, 0.095)
        for level in range(low, high + 1):
            half = 0.145 if level == 1 else 0.2
            self.square(metals[level], x, y, half)


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def draw_mos(layout, name, x, y, nets, gate_contacts=False):
    """A kit MOS with its gate bar above; returns its right edge and its pins."""
    cell = layout.place(name, x, y)
    active = max(shapes(cell, ACTIV), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    width = active[1][1] - active[0][1]
    right = x + active[1][0]
    columns = sorted({round((box[0][0] + box[1][0]) / 2, 4) for box in shapes(cell, METAL1) if box[1][1] - box[0][1] >= width - 1e-6})
    fingers = sorted({(round(box[0][0], 4), round(box[1][0], 4)) for box in shapes(cell, GATPOLY)})
    drain, gate, source = nets
    pins = []

    # source and drain columns
    via_y = y + (width - 0.2 if width >= 0.6 else width / 2)
    for k, column in enumerate(columns):
        layout.via1(x + column, via_y)
        pins.append((source if k % 2 == 0 else drain, x + column, via_y))

    # gate bar and its contact
    top = y + width
    contact_x = right + 0.45
    layout.box(GATPOLY, x + fingers[0][0], top + 0.18, contact_x + 0.15, top + 0.48)
    for finger in fingers:
        layout.box(GATPOLY, x + finger[0], top, x + finger[1], top + 0.3)
    layout.square(CONT, contact_x, top + 0.33, 0.08)
    layout.square(METAL1, contact_x, top + 0.33, 0.16)
    layout.square(VIA1, contact_x, top + 0.33, 0.095)
    pins.append((gate, contact_x, top + 0.33))
    return contact_x + 0.16, top + 0.5, pins


def row_plan(devices, caps):
    """Groups of the row from left to right: each inverter's devices and booster capacitors sit together, the input devices between them."""
    table = sizes()

    def kind(device):
        return table[device[1]][0]

    def own(half, device):
        return device[0].startswith(f"xinv_{half}.") and ".xn_in." not in device[0] and ".xp_in." not in device[0]

    shared = [device for device in devices if not device[0].startswith("xinv_")]
    inputs = [device for device in devices if ".xn_in." in device[0] or ".xp_in." in device[0]]
    plan = [("vss", [d for d in shared if kind(d) == "nmos"])]
    for half in "pn":
        mine = [device for device in devices if own(half, device)]
        wells = [("caps", [cap for cap in caps if cap[0].startswith(f"xinv_{half}.")]),
                 ("vss", [d for d in mine if kind(d) == "nmos"]),
                 ("vdd", [d for d in mine if kind(d) == "pmos" and d[5] == "vdd"]),
                 ("vddi", [d for d in mine if kind(d) == "pmos" and d[5] == "vddi"])]
        if half == "p":
            plan += wells + [("vss", [d for d in inputs if kind(d) == "nmos"]), ("vddi", [d for d in inputs if kind(d) == "pmos"])]
        else:
            plan += wells[::-1]
    plan += [("vdd", [d for d in shared if kind(d) == "pmos" and d[5] == "vdd"]),
             ("vddi", [d for d in shared if kind(d) == "pmos" and d[5] == "vddi"])]
    return [(bulk, members) for bulk, members in plan if members]


def draw_row_caps(layout, caps, x):
    """Booster capacitors in the row, both plates brought down to Metal2 on their left."""
    for name, size, top_net, bottom_net in caps:
        side = CAPS[size]
        top_x, bottom_x = x + 0.82, x + 2.02
        plate = bottom_x + 0.8
        layout.place(pcell_name("cmim", side), plate + 0.6, 0.6)
        middle = 0.6 + side / 2
        layout.box(METAL5, bottom_x - 0.2, middle - 0.2, plate + 0.1, middle + 0.2)
        layout.stack(bottom_x, middle, 2, 5)
        layout.box(TOPMETAL1, x, middle - 0.82, plate + 0.6 + 0.5, middle + 0.82)
        layout.square(TOPVIA1, top_x, middle, 0.21)
        layout.square(METAL5, top_x, middle, 0.31)
        layout.stack(top_x, middle, 2, 5)
        layout.pins_below += [(top_net, top_x, middle), (bottom_net, bottom_x, middle)]
        x = plate + side + 1.2 + 2.0
    return x


def draw_row(layout, devices, caps):
    """The row of transistors and booster capacitors, all standing on y = 0."""
    table = sizes()
    x = 0.0
    height = 0.0

    # transistors by well, with a tie at least every TAP_EVERY um
    for bulk, members in row_plan(devices, caps):
        if bulk == "caps":
            x = draw_row_caps(layout, members, x) + 1.0
            height = max(height, max(CAPS[cap[1]] for cap in members) + 1.2)
            continue
        start = x
        last_tap = -1e9
        well_top = 0.0
        for index, member in enumerate(members + [None]):
            if x - last_tap > TAP_EVERY:
                tap = "ptap" if bulk == "vss" else "ntap"
                offset = 0.24 if tap == "ntap" else 0.0
                middle = 0.39 if tap == "ptap" else 0.5
                layout.place(tap, x + offset, 0)
                layout.via1(x + offset + middle, middle)
                layout.pins_below.append((bulk, x + offset + middle, middle))
                last_tap = x
                x += 1.2 + 2 * offset
            if member is None:
                break
            name, size, drain, gate, source, _ = member
            kind, width, length, fingers = table[size]
            # Put a booster amplifier's drain on the far column, so that the held gate's stub runs beside the supply and not beside the cascode gate.
            if gate in BOOSTER_GATES and fingers == 1:
                drain, source = source, drain
            right, top, pins = draw_mos(layout, pcell_name(kind, width, length, fingers), x + (0.31 if kind == "pmos" else 0), 0, (drain, gate, source))
            layout.pins_below += pins
            well_top = max(well_top, top)
            x = right + ROW_GAP
        height = max(height, well_top)
        if bulk != "vss":
            layout.box(NWELL, start - 0.1, -0.31, x - ROW_GAP + 0.5, well_top + 0.1)
        x += 3.0

    return x, height


def draw_divider(layout, right, top):
    """The floor divider, one series chain of equal segments from vddi down to vss, left of the decoupling and below the row."""
    cell_name = pcell_name("rhigh", *RESISTOR)
    pitch = 2.0
    count = sum(FLOOR_SEGMENTS)
    x = right - count * pitch
    y = top - RESISTOR[1] - 0.7
    bottom_y, top_y = y - 0.28, y + RESISTOR[1] + 0.28
    for k in range(count):
        layout.place(cell_name, x + k * pitch, y)
        for end in (bottom_y, top_y):
            layout.square(METAL1, x + k * pitch + 0.25, end, 0.145)
        if k + 1 < count:
            end = bottom_y if k % 2 == 0 else top_y
            layout.box(METAL1, x + k * pitch + 0.1, end - 0.13, x + (k + 1) * pitch + 0.4, end + 0.13)

    # take the three ends up to the channel on Metal4, clear of the row
    for net, k, end in (("vddi", 0, top_y), ("vsense", FLOOR_SEGMENTS[0] - 1, top_y), ("vss", count - 1, bottom_y if count % 2 == 1 else top_y)):
        layout.stack(x + k * pitch + 0.25, end, 1, 4)
        layout.rails.append((net, x + k * pitch + 0.25, end))
    return x


def draw_small_caps(layout, caps, x0, y0):
    """Bias decoupling capacitors in a row beside the array, plates taken down on Metal4."""
    x = x0
    for name, size, top_net, bottom_net in caps:
        side = CAPS[size]
        top_x, bottom_x = x + 0.82, x + 2.02
        plate = bottom_x + 0.8
        layout.place(pcell_name("cmim", side), plate + 0.6, y0 + 0.6)
        middle = y0 + 0.6 + side / 2

        # bottom plate by a Metal5 tab, top plate by TopVia1 beside the plate
        layout.box(METAL5, bottom_x - 0.2, middle - 0.2, plate + 0.1, middle + 0.2)
        layout.box(TOPMETAL1, x, middle - 0.82, plate + 0.6 + 0.5, middle + 0.82)
        layout.square(TOPVIA1, top_x, middle, 0.21)
        layout.square(METAL5, top_x, middle, 0.31)
        for net, pin_x in ((top_net, top_x), (bottom_net, bottom_x)):
            layout.square(VIA4, pin_x, middle, 0.095)
            layout.box(METAL4, pin_x - 0.1, y0 - 1.0, pin_x + 0.1, middle + 0.145)
            layout.pins_above.append((net, pin_x, y0 - 1.0))
        x = plate + side + 1.2 + 2.0
    return x


def draw_decap(layout, x0, y0):
    """The pair-supply MOS decoupling, stacked below the row, with two Metal4 rails on its left."""
    kind, width, length, fingers = sizes()["decap"]
    name = pcell_name(kind, width, length, fingers)
    finger_width = width / fingers
    vss_x, vddi_x = x0 - 2.2, x0 - 1.2
    pitch = finger_width + 3.0
    lowest = y0 - DECAP_COPIES * pitch
    for k in range(DECAP_COPIES):
        y = y0 - (k + 1) * pitch + 1.4
        cell = layout.place(name, x0, y)
        columns = sorted({round((box[0][0] + box[1][0]) / 2, 4) for box in shapes(cell, METAL1) if box[1][1] - box[0][1] >= finger_width - 1e-6})
        poly = sorted({(round(box[0][0], 4), round(box[1][0], 4)) for box in shapes(cell, GATPOLY)})
        right = x0 + max(box[1][0] for box in shapes(cell, ACTIV))

        # every column to vss below, with substrate ties under the bar
        for column in columns:
            layout.box(METAL1, x0 + column - 0.08, y - 0.6, x0 + column + 0.08, y + 0.1)
        layout.box(METAL1, vss_x - 0.145, y - 0.6, right, y - 0.3)
        tap_x = x0
        while tap_x + 0.78 < right:
            layout.place("ptap", tap_x, y - 1.25)
            tap_x += 8.0
        layout.stack(vss_x, y - 0.45, 1, 4)

        # gates to vddi above
        top = y + finger_width
        layout.box(GATPOLY, x0 + poly[0][0], top + 0.18, x0 + poly[-1][1], top + 0.58)
        for finger in poly:
            layout.box(GATPOLY, x0 + finger[0], top, x0 + finger[1], top + 0.3)
            for step in range(int((finger[1] - finger[0] - 0.3) / 0.5) + 1):
                layout.square(CONT, x0 + finger[0] + 0.23 + step * 0.5, top + 0.4, 0.08)
        layout.box(METAL1, vddi_x - 0.145, top + 0.24, x0 + poly[-1][1], top + 0.56)
        layout.stack(vddi_x, top + 0.4, 1, 4)
    for rail_x, net in ((vss_x, "vss"), (vddi_x, "vddi")):
        layout.box(METAL4, rail_x - 0.1, lowest, rail_x + 0.1, y0)
        layout.rails.append((net, rail_x, y0))
    return lowest


def assign_units():
    """Common-centroid slots of each half: {(row, column): net of the bottom plate}."""
    columns = len(ARRAY_PATTERN)
    plates = {}
    for half in "PN":
        mine = [(row, column) for column, letter in enumerate(ARRAY_PATTERN) if letter == half for row in range(ARRAY_ROWS)]
        pairs = sorted({tuple(sorted([slot, (ARRAY_ROWS - 1 - slot[0], columns - 1 - slot[1])])) for slot in mine},
                       key=lambda pair: (abs(pair[0][0] - (ARRAY_ROWS - 1) / 2) + abs(pair[0][1] - (columns - 1) / 2), pair))
        h = half.lower()
        wanted = {f"a{h}": UNITS["cs"], f"f{h}": UNITS["ci"], "x1p": UNITS["cm_p"], "x1n": UNITS["cm_n"], f"g{h}": UNITS["cc"]}
        total = sum(wanted.values())
        given = dict.fromkeys(wanted, 0)

        # deal whole pairs by largest shortfall, then the odd units as one mixed pair
        for index, pair in enumerate(pairs):
            left = {net: count - given[net] for net, count in wanted.items() if count - given[net] >= 2}
            if left:
                net = max(left, key=lambda net: (wanted[net] * (index + 1) / total - given[net], net))
                plates[pair[0]] = plates[pair[1]] = net
                given[net] += 2
                continue
            odd = [net for net, count in wanted.items() if count - given[net] == 1]
            if odd:
                plates[pair[0]] = odd[0]
                plates[pair[1]] = odd[-1] if len(odd) > 1 else None
                for net in set(odd[:2]):
                    given[net] += 1
        assert given == wanted, (half, given)
    return {slot: net for slot, net in plates.items() if net}


def draw_array(layout, x0, y0):
    """Unit capacitors of Cs1, Ci1, the common-mode and the autozero capacitors, ringed by dummies."""
    plates = assign_units()
    columns = len(ARRAY_PATTERN)
    plate = UNIT + 1.2
    gap = 6.0
    column_pitch = plate + gap
    row_pitch = plate + 0.6
    ring_gap = 4.5
    cell_name = pcell_name("cmim", UNIT)
    first_row = y0 + plate + ring_gap
    last_top = first_row + (ARRAY_ROWS - 1) * row_pitch + plate

    def unit(column, bottom):
        left = x0 + (column + 1) * column_pitch
        layout.place(cell_name, left + 0.6, bottom + 0.6)
        return left

    # active units, bottom plates out to the tracks in the gap on their right
    for column, letter in enumerate(ARRAY_PATTERN):
        top_net = "xp" if letter == "P" else "xn"
        # The inverter input's track keeps 2 um from the others, because every fF from it to the output or to fp bypasses Cc1.
        # The switched plate's track sits between the outputs' and fp's, where it shields fp while fp floats.
        # The outputs' tracks come first, the column's own output before the other, in every column of either half and under any
        # hash seed; with the own output second int1 settled in 439 ns at slow extracted, against 251 ns.
        own = "x1p" if letter == "P" else "x1n"
        nets = sorted({net for (row, col), net in plates.items() if col == column}, key=lambda net: ("xafg".index(net[0]), net != own))
        left = x0 + (column + 1) * column_pitch
        track = {net: left + plate + 0.5 + k * 0.8 + (1.2 if net[0] == "g" else 0) for k, net in enumerate(nets)}
        lowest = {}
        for row in range(ARRAY_ROWS):
            net = plates.get((row, column))
            if not net:
                continue
            bottom = first_row + row * row_pitch
            unit(column, bottom)
            middle = bottom + plate / 2
            layout.box(METAL5, left + plate - 0.1, middle - 0.2, track[net] + 0.145, middle + 0.2)
            layout.square(VIA4, track[net], middle, 0.095)
            layout.square(METAL4, track[net], middle, 0.145)
            lowest[net] = max(lowest.get(net, 0), middle)
        for net, x in track.items():
            layout.box(METAL4, x - 0.1, y0 - 1.0, x + 0.1, lowest[net] + 0.145)
            layout.pins_above.append((net, x, y0 - 1.0))

        # top plates joined by one TopMetal1 strap, taken down at its foot
        centre = left + plate / 2
        foot = first_row - 1.0
        layout.box(TOPMETAL1, left + 0.56, foot - 0.63, left + plate - 0.56, last_top - 0.56)
        layout.square(TOPVIA1, centre, foot, 0.21)
        layout.square(METAL5, centre, foot, 0.31)
        layout.square(VIA4, centre, foot, 0.095)
        layout.box(METAL4, centre - 0.1, y0 - 1.0, centre + 0.1, foot + 0.145)
        layout.pins_above.append((top_net, centre, y0 - 1.0))

    # dummy ring, both plates on vss
    ring_rows = [y0, last_top + ring_gap]
    for bottom in ring_rows:
        for column in range(-1, columns + 1):
            unit(column, bottom)
        layout.box(TOPMETAL1, x0 + 0.56, bottom + 0.56, x0 + (columns + 2) * column_pitch - gap - 0.56, bottom + plate - 0.56)
        layout.box(METAL5, x0, bottom + plate / 2 - 1.0, x0 + (columns + 2) * column_pitch - gap, bottom + plate / 2 + 1.0)
        for column in range(-1, columns):
            layout.square(TOPVIA1, x0 + (column + 2) * column_pitch - gap / 2, bottom + plate / 2, 0.21)
    for column in (-1, columns):
        left = x0 + (column + 1) * column_pitch
        for row in range(ARRAY_ROWS):
            unit(column, first_row + row * row_pitch)
        layout.box(TOPMETAL1, left + 0.56, y0 + 0.56, left + plate - 0.56, ring_rows[1] + plate - 0.56)
        layout.box(METAL5, left + plate / 2 - 1.0, y0 + 1.0, left + plate / 2 + 1.0, ring_rows[1] + plate - 1.0)
    ground_x = x0 + column_pitch - gap / 2
    layout.square(VIA4, ground_x, y0 + plate / 2, 0.095)
    layout.box(METAL4, ground_x - 0.1, y0 - 1.0, ground_x + 0.1, y0 + plate / 2 + 0.145)
    layout.pins_above.append(("vss", ground_x, y0 - 1.0))
    return x0 + (columns + 2) * column_pitch - gap, ring_rows[1] + plate


def gate_rows(nets):
    """Booster gates grouped into shared track slots, where their spans keep apart."""
    span = {net: (min(nets[net]) - 0.2, max(nets[net]) + 0.2) for net in BOOSTER_GATES if nets.get(net)}
    rows = []
    for net in span:
        free = [row for row in rows if all(span[net][0] > span[other][1] + 2 * SHIELD_MARGIN or span[net][1] < span[other][0] - 2 * SHIELD_MARGIN for other in row)]
        if free:
            free[0].append(net)
        else:
            rows.append([net])
    return rows, span


def channel_plan(nets):
    """Track slot of every net, and the vss shields (slot, left, right) around the booster gates and the input ports."""
    slots, shields = {}, []

    # The booster gates float while the boosters drive the cascode gates, so each one runs between two vss shields.
    # Gates that keep apart in x share a slot, which puts each twin in line with the other half's and keeps their stubs equally long.
    rows, span = gate_rows(nets)
    for k, row in enumerate(rows):
        for net in row:
            slots[net] = 2 * k + 1
            left, right = span[net][0] - SHIELD_MARGIN, span[net][1] + SHIELD_MARGIN
            shields += [(2 * k, left, right), (2 * k + 2, left, right)]
    slot = 2 * len(rows) if rows else 0

    # Each input port runs between two vss shields, because any coupling from it to its plate or to a reference is sampled with the input.
    # The ports take the tracks right above the booster gates, so the tgate stubs beside the plate stubs stay short.
    left = min((x for xs in nets.values() for x in xs), default=0.0) - 3.0
    right = max((x for net in INPUTS for x in nets.get(net, [])), default=left + 1.0) + 0.2 + SHIELD_MARGIN
    shields.append((slot, left, right))
    for net in INPUTS:
        slots[net] = slot + 1
        shields.append((slot + 2, left, right))
        slot += 2
    slot += 1

    # inverter nets nearest the row for short stubs, then clocks, and quiet nets nearest the array with a free track on each side
    def rank(net):
        inner = net.startswith(("dn_", "dp_", "cn_", "cp_")) or net.endswith((".top", ".bottom"))
        return (0 if inner else 1 if net in CLOCKS else 3 if net in QUIET else 2, min(nets[net], default=-1e9), net)

    for net in sorted((net for net in nets if net not in slots), key=rank):
        if net in QUIET:
            slot += 1
        slots[net] = slot
        slot += 1
    return slots, shields, slot


def draw_channel(layout, y0):
    """One Metal3 track for each net; pins below come up on Metal2, pins above come down on Metal4."""
    nets = {}
    for net, x, _ in layout.pins_below + layout.pins_above + layout.rails:
        nets.setdefault(net, []).append(x)
    for port in PORTS:
        nets.setdefault(port, [])
    slots, shields, count = channel_plan(nets)
    track_y = {net: y0 + 0.5 + slot * TRACK_PITCH for net, slot in slots.items()}

    # no two pins of one metal may share a column
    for pins in (layout.pins_below, layout.pins_above + layout.rails):
        xs = sorted(x for _, x, _ in pins)
        crowded = [(a, b) for a, b in zip(xs, xs[1:]) if b - a < 0.41]
        assert not crowded, f"pins too close: {crowded[:5]}"

    for net, x, y in layout.pins_below:
        layout.box(METAL2, x - 0.1, y - 0.145, x + 0.1, track_y[net] + 0.145)
        layout.square(VIA2, x, track_y[net], 0.095)
    for net, x, y in layout.pins_above:
        layout.box(METAL4, x - 0.1, track_y[net] - 0.145, x + 0.1, y)
        layout.square(VIA3, x, track_y[net], 0.095)
    for net, x, y in layout.rails:
        layout.box(METAL4, x - 0.1, y - 0.1, x + 0.1, track_y[net] + 0.145)
        layout.square(VIA3, x, track_y[net], 0.095)
    left = min(x for pins in (layout.pins_below, layout.pins_above, layout.rails) for _, x, _ in pins) - 3.0
    for net, xs in nets.items():
        start = left if net in PORTS else min(xs) - 0.2
        end = max(xs, default=left + 1.0) + 0.2
        layout.box(METAL3, start, track_y[net] - 0.1, end, track_y[net] + 0.1)
        if net in PORTS:
            layout.box(METAL3_PIN, start, track_y[net] - 0.1, start + 1.0, track_y[net] + 0.1)
            layout.top.add(gdstk.Label(net, (start + 0.5, track_y[net]), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    # The device columns of an input tgate sit 0.9 um apart, so each input stub gets a Metal2 vss stub on either side.
    # They run up to the port's upper shield and end there on a Via2.
    for net, x, y in layout.pins_below:
        if net not in INPUTS:
            continue
        near = [other for other, other_x, _ in layout.pins_below if other != net and abs(other_x - x) < STUB_SHIELD_OFFSET + 0.41]
        assert not near, f"no room for the shields beside {net} at {x:.2f} um: {near}"
        assert any(slot == slots[net] + 1 and start < x < end for slot, start, end in shields), f"no shield above {net} at {x:.2f} um"
        top = track_y[net] + TRACK_PITCH
        for side in (-1, 1):
            layout.box(METAL2, x + side * STUB_SHIELD_OFFSET - 0.1, y - 0.145, x + side * STUB_SHIELD_OFFSET + 0.1, top + 0.145)
            layout.square(VIA2, x + side * STUB_SHIELD_OFFSET, top, 0.095)

    # shields, tied by Via2 wherever a vss stub from the row crosses them
    ground = [x for net, x, _ in layout.pins_below if net == "vss"]
    for slot, start, end in shields:
        y = y0 + 0.5 + slot * TRACK_PITCH
        ties = [x for x in ground if start + 0.2 < x < end - 0.2]
        assert ties, f"no vss stub under the shield at {start:.1f} to {end:.1f} um"
        layout.box(METAL3, start, y - 0.1, end, y + 0.1)
        for x in ties:
            layout.square(VIA2, x, y, 0.095)
    return y0 + count * TRACK_PITCH + 1.0


def build(out, png=None):
    folder = Path(out).parent
    folder.mkdir(parents=True, exist_ok=True)
    devices, caps = netlist()
    print(f"int1: {len(devices)} transistors, {len(caps)} capacitors outside the array")
    cells = build_pcells(devices, caps, folder)
    layout = Layout(cells)

    # row, then the channel above it, then the capacitors
    row_end, row_top = draw_row(layout, devices, [cap for cap in caps if cap[0].startswith("xinv_")])
    decap_bottom = draw_decap(layout, -1.0, -2.0)
    draw_divider(layout, -6.0, -2.0)
    channel_y = row_top + 2.0
    below = {}
    for net, x, _ in layout.pins_below:
        below.setdefault(net, []).append(x)
    rows, span = gate_rows(below)
    reserved = 2 * len(rows) + 2 * len(INPUTS) + 1
    shield_slots = reserved - len(span) - len(INPUTS)
    channel_height = (len(set(below) | set(PORTS) | set(QUIET)) + len(QUIET) + shield_slots + 4) * TRACK_PITCH + 2.0
    array_right, array_top = draw_array(layout, 6.0, channel_y + channel_height)
    caps_right = draw_small_caps(layout, [cap for cap in caps if not cap[0].startswith("xinv_")], array_right + 4.0, channel_y + channel_height)
    channel_top = draw_channel(layout, channel_y)
    assert channel_top < channel_y + channel_height - 1.0, "channel overlaps the array"
    print(f"int1: row {row_end:.1f} um long, array and capacitors {caps_right:.1f} um wide, top at {array_top:.1f} um, decoupling down to {decap_bottom:.1f} um")

    library = gdstk.Library("int1")
    for name in sorted(layout.used):
        library.add(cells[name])
    library.add(layout.top)
    library.write_gds(out)
    print(f"int1: wrote {out}")
    if png:
        draw_png(layout.top, png)


def draw_png(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {ACTIV: "#2e8b57", GATPOLY: "#d62728", METAL1: "#1f77b4", METAL2: "#9467bd", METAL3: "#ff7f0e",
               METAL4: "#8c564b", METAL5: "#e377c2", TOPMETAL1: "#7f7f7f", NWELL: "#bcbd22", (36, 0): "#17becf"}
    flat = top.copy("flat").flatten()
    figure, axes = plt.subplots(figsize=(7, 7), dpi=90)
    for layer, colour in colours.items():
        polygons = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=0.35))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("int1")
    figure.tight_layout()
    figure.savefig(path, metadata={"Title": "int1 layout", "Software": "layout/int1.py --png, from make layout-plot"})
    print(f"int1: wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/int1.gds")
    parser.add_argument("--png")
    arguments = parser.parse_args()
    build(arguments.out, arguments.png)


if __name__ == "__main__":
    sys.exit(main())
