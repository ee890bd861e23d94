#!/usr/bin/env python3
"""Integrator loop stability"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 500e-9
CLOCKS = 16
MARGIN = 8e-9
SWEEP = "dec 20 100 100g"
OWN_CELLS = ("cinv", "int1", "int2")
STORED = ("xshift", "xfly", "xcc_", "xci_", "xcs_", "xcm_", "xcd_")
REQUIRED = ("xshift", "xfly", "xcc_", "xci_", "xcs_", "xcm_")
MAIN_BREAK = ("cinv", ("xp_in", "xn_in"), "in", "main")
BOOSTER_BREAKS = (("booster_n", ("xamp",), "gate", "booster"), ("booster_p", ("xamp",), "gate", "booster"))

# Drive of int1 as its gain bench drives it, with the inputs and the bit held at their first-clock values.
DRIVE_INT1 = """\
* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vbp vbn vgn vtn vdd 0 bias

* references
vrefp refp_source 0 0.7
rrefp refp_source refp 50
crefp refp 0 10p
vrefn refn_source 0 0.2
rrefn refn_source refn 50
crefn refn 0 10p
vvcm vcm_source 0 0.3
rvcm vcm_source vcm 50
cvcm vcm 0 10p

* phases, 2 MHz, p1 while the clock is high
vp1 p1 0 pulse(0 {vdd} 5n 1n 1n 239n 500n)
vp1b p1b 0 pulse({vdd} 0 5n 1n 1n 239n 500n)
vp1a p1a 0 pulse(0 {vdd} 5n 1n 1n 236n 500n)
vp1ab p1ab 0 pulse({vdd} 0 5n 1n 1n 236n 500n)
vp2 p2 0 pulse(0 {vdd} 255n 1n 1n 239n 500n)
vp2b p2b 0 pulse({vdd} 0 255n 1n 1n 239n 500n)
vp2a p2a 0 pulse(0 {vdd} 255n 1n 1n 236n 500n)
vp2ab p2ab 0 pulse({vdd} 0 255n 1n 1n 236n 500n)

* inputs equal to the selected reference, so the state holds
vinp inp_source 0 0.7
vinn inn_source 0 0.2
rinp inp_source inp 1k
rinn inn_source inn 1k
vd d 0 {vdd}
vdb db 0 0

* int1 loaded by int2
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vgn vtn vdd 0 int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vgn vtn vdd 0 int2
cload_p x2p 0 20f
cload_n x2n 0 20f
"""


class BenchError(Exception):
    """A simulation failed or its results cannot be judged."""


@dataclass(frozen=True)
class Integrator:
    name: str
    instance: str
    drive: str
    phases: tuple


INTEGRATORS = (
    Integrator("int1", "xint1", DRIVE_INT1, (("integration", "p2"), ("autozero", "p1a"))),
    Integrator("int2", "xint2", DRIVE_INT1, (("integration", "p1"), ("autozero", "p2a"))),
)


# netlist text

@dataclass
class Subcircuit:
    name: str
    ports: list
    params: list
    body: list

    def text(self):
        head = " ".join([".subckt", self.name] + self.ports + self.params)
        return "\n".join([head] + self.body + [f".ends {self.name}"]) + "\n"


@dataclass
class Element:
    name: str
    nodes: list
    cell: str
    tokens: list


def logical_lines(text):
    """Lines of a SPICE text in lower case, with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line has no line before it")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def parse_subcircuits(text, library=None):
    """Every .subckt of a text, added to library; a second, different definition of a name fails."""
    library = {} if library is None else library
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} starts inside {current.name}")
            if len(words) < 2:
                raise BenchError("a .subckt line has no name")
            ports = [word for word in words[2:] if "=" not in word]
            params = [word for word in words[2:] if "=" in word]
            current = Subcircuit(words[1], ports, params, [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            known = library.get(current.name)
            if known is not None and known != current:
                raise BenchError(f"two different definitions of {current.name}")
            library[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return library


def parse_element(line):
    tokens = line.split()
    name = tokens[0]
    if name.startswith("x"):
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 2:
            raise BenchError(f"instance {name} has no nodes or no cell")
        return Element(name, positional[:-1], positional[-1], tokens)
    if name[0] in "vicrlbeg" and len(tokens) >= 3:
        return Element(name, tokens[1:3], "", tokens)
    return Element(name, [], "", tokens)


@dataclass
class Placed:
    path: str
    element: Element
    nets: list


def flatten(library, lines, prefix="", nets=None):
    """Every element under the given lines, with ngspice's flat path and the nets its nodes resolve to."""
    for line in lines:
        element = parse_element(line)
        resolved = [resolve(node, prefix, nets) for node in element.nodes]
        path = prefix + element.name
        yield Placed(path, element, resolved)
        cell = library.get(element.cell) if element.name.startswith("x") else None
        if cell is not None:
            if len(cell.ports) != len(resolved):
                raise BenchError(f"{path} gives {len(resolved)} nodes to {cell.name}, which has {len(cell.ports)} ports")
            yield from flatten(library, cell.body, path + ".", dict(zip(cell.ports, resolved)))


def resolve(node, prefix, nets):
    if nets is None or node in ("0", "gnd"):
        return node
    return nets.get(node, prefix + node)


# text edits

def insert_break(cell, devices, node, label):
    """Copy of cell with the gates of devices moved from node to a new node, and Middlebrook's sources between them."""
    target = f"{node}_{label}"
    used = {n for line in cell.body for n in parse_element(line).nodes} | set(cell.ports)
    if node not in used:
        raise BenchError(f"{cell.name} has no node {node}")
    if target in used:
        raise BenchError(f"{cell.name} already has a node {target}")
    body, moved = [], set()
    for line in cell.body:
        element = parse_element(line)
        if element.name in devices:
            if len(element.nodes) != 4 or element.nodes[1] != node:
                raise BenchError(f"{cell.name}.{element.name} is not a MOS device with its gate on {node}")
            tokens = list(element.tokens)
            tokens[2] = target
            line = " ".join(tokens)
            moved.add(element.name)
        body.append(line)
    missing = set(devices) - moved
    if missing:
        raise BenchError(f"{cell.name} has no device {', '.join(sorted(missing))}")
    others = [line for line in body if node in parse_element(line).nodes]
    if not others and node not in cell.ports:
        raise BenchError(f"nothing returns to {node} in {cell.name} once the gates are moved")
    body += [f"vinj_{label} {node} {target} dc 0 ac 0", f"iinj_{label} 0 {target} dc 0 ac 0"]
    return Subcircuit(cell.name, list(cell.ports), list(cell.params), body)


def rename(cell, name, cells):
    """Copy of cell called name, whose instances of each key of cells use its value instead; each key must occur."""
    body, found = [], set()
    for line in cell.body:
        element = parse_element(line)
        if element.name.startswith("x") and element.cell in cells:
            tokens = list(element.tokens)
            tokens[1 + len(element.nodes)] = cells[element.cell]
            line = " ".join(tokens)
            found.add(element.cell)
        body.append(line)
    missing = set(cells) - found
    if missing:
        raise BenchError(f"{cell.name} has no instance of {', '.join(sorted(missing))}")
    return Subcircuit(name, list(cell.ports), list(cell.params), body)


def loop_library(library):
    """The cells that carry the injection sources: boosters renamed, the inverter under its own name."""
    cells = {}
    for name, devices, node, label in BOOSTER_BREAKS:
        cells[name + "_loop"] = rename(insert_break(library[name], devices, node, label), name + "_loop", {})
    name, devices, node, label = MAIN_BREAK
    inverter = insert_break(library[name], devices, node, label)
    cells[name] = rename(inverter, name, {booster: booster + "_loop" for booster, *_ in BOOSTER_BREAKS})
    return cells


def hold_sources(drive, values):
    """Drive text with each time-varying voltage source replaced by its value at one moment."""
    lines = []
    for line in drive.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("v") and re.match(r"(pulse|pwl|sin)\s*\(", " ".join(words[3:]).lower()):
            name = words[0].lower()
            if name not in values:
                raise BenchError(f"no held value for source {name}")
            line = f"{words[0]} {words[1]} {words[2]} dc {values[name]:.9g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def varying_sources(drive):
    """(name, plus, minus) of each time-varying voltage source of a drive."""
    sources = []
    for line in logical_lines(drive):
        words = line.split()
        if words[0].startswith("v") and re.match(r"(pulse|pwl|sin)\s*\(", " ".join(words[3:])):
            sources.append((words[0], words[1], words[2]))
    return sources


def spanning_forest(branches):
    """Split (name, a, b) branches into those that join new nodes and those that would close a loop."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    kept, implied = [], []
    for branch in branches:
        a, b = root(branch[1]), root(branch[2])
        if a == b:
            implied.append(branch)
        else:
            parent[a] = b
            kept.append(branch)
    return kept, implied


def is_stored(name, kinds=STORED):
    return any(name == kind or (kind.endswith("_") and name.startswith(kind)) for kind in kinds)


def stored_capacitors(placed, prefix):
    """(path, plus, minus) of each storing capacitor under an instance; every kind in REQUIRED must be there."""
    capacitors = [(p.path, p.nets[0], p.nets[1]) for p in placed
                  if p.path.startswith(prefix + ".") and p.element.cell == "cap_cmim" and is_stored(p.element.name)]
    names = {path.rsplit(".", 1)[-1] for path, *_ in capacitors}
    missing = [kind for kind in REQUIRED if not any(is_stored(name, (kind,)) for name in names)]
    if missing:
        raise BenchError(f"{prefix} holds no capacitor named {', '.join(missing)}")
    return capacitors


# ngspice files

def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames); a name given twice in a row is complex."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds no data")
    names = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path.name}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in table:
            raise BenchError(f"{path.name} repeats the column {name}")
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise BenchError(f"no column {name}") from None


def falling_edges(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_end(time, signal, vdd, count=2):
    """Moments MARGIN before the last count falling edges of a phase, earliest first."""
    edges = falling_edges(time, signal, vdd / 2)
    if len(edges) < count:
        raise BenchError(f"the phase falls {len(edges)} times, {count} needed")
    moments = edges[-count:] - MARGIN
    if moments[0] < time[0]:
        raise BenchError("a phase ends before the run starts")
    return moments


def check_log(log, files=()):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|too small|singular|no such vector", line, re.IGNORECASE)]
    if bad:
        raise BenchError(f"{Path(log).name}: {bad[0].strip()}")
    for name in files:
        if not (Path(log).parent / name).is_file():
            raise BenchError(f"{Path(log).name}: ngspice wrote no {name}")


# settings and runs

@dataclass
class Settings:
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
        settings = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        for path in (settings.header, settings.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        settings.folder.mkdir(parents=True, exist_ok=True)
        return settings


def load_library(settings):
    """Subcircuits of the listed cells as signoff gives them, and of the cells this bench includes itself."""
    library = parse_subcircuits(settings.netlist.read_text())
    for name in OWN_CELLS:
        if name in library:
            raise BenchError(f"{name} comes in the signoff netlist and from cells/")
        parse_subcircuits((ROOT / "cells" / f"{name}.spice").read_text(), library)
    return library


def run_ngspice(settings, deck, text, outputs):
    path = settings.folder / deck
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=settings.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    check_log(log, outputs)


def deck_head(settings, title, includes):
    lines = [title, f".include {settings.header}", f".include {settings.netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n"


def probe_nodes(placed, prefix):
    """Nets worth showing beside the transient: inverter inputs, outputs and vddi, cascode and booster gates, regulated drains."""
    nodes = []
    for p in placed:
        if not p.path.startswith(prefix + "."):
            continue
        if p.element.cell == "cinv":
            nodes += [p.nets[0], p.nets[1], p.nets[2]]
        elif p.element.cell.startswith("booster_"):
            nodes += [p.nets[0], f"{p.path}.gate", p.nets[1]]
    return list(dict.fromkeys(nodes))


def transient(settings, integrator, placed):
    """Run the integrator's drive for CLOCKS clocks and return the saved waveforms."""
    nodes = {net for p in placed for net in p.nets if p.element.cell == "cap_cmim" and is_stored(p.element.name)}
    nodes |= {net for _, plus, minus in varying_sources(integrator.drive) for net in (plus, minus)}
    for other in INTEGRATORS:
        nodes |= set(probe_nodes(placed, other.instance))
    nodes.discard("0")
    vectors = " ".join(f"v({node})" for node in sorted(nodes))
    includes = [ROOT / "cells" / f"{name}.spice" for name in OWN_CELLS]
    text = deck_head(settings, f"{integrator.name} transient for stored voltages", includes)
    text += integrator.drive
    text += f"""
.options reltol=1e-4
.control
save {vectors}
tran 1n {CLOCKS * PERIOD:.6g} 0 1n
set wr_singlescale
set wr_vecnames
wrdata {integrator.name}_tran.txt {vectors}
.endc
.end
"""
    run_ngspice(settings, f"{integrator.name}_tran.sp", text, [f"{integrator.name}_tran.txt"])
    return read_wrdata(settings.folder / f"{integrator.name}_tran.txt")


def voltage(table, net, time, moment):
    if net == "0":
        return 0.0
    return float(np.interp(moment, time, column(table, f"v({net})")))


@dataclass
class State:
    """What the transient stored at the end of one phase."""
    phase: str
    moment: float
    sources: dict
    capacitors: list
    implied: list
    drift: float
    probes: dict


def phase_state(table, integrator, phase, signal, placed, vdd):
    time = column(table, "time")
    before, moment = phase_end(time, column(table, f"v({signal})"), vdd)
    capacitors = []
    for path, plus, minus in stored_capacitors(placed, integrator.instance):
        now = voltage(table, plus, time, moment) - voltage(table, minus, time, moment)
        earlier = voltage(table, plus, time, before) - voltage(table, minus, time, before)
        capacitors.append((path, plus, minus, now, earlier))
    kept, implied = spanning_forest(capacitors)
    drift = max(abs(c[3] - c[4]) for c in capacitors)
    sources = {name: voltage(table, plus, time, moment) - voltage(table, minus, time, moment)
               for name, plus, minus in varying_sources(integrator.drive)}
    probes = {net: voltage(table, net, time, moment) for net in probe_nodes(placed, integrator.instance)}
    return State(phase, moment, sources, kept, implied, drift, probes)


def network(settings, integrator, state, title, includes):
    """Deck text of the held network: drive at the phase's levels, each stored voltage imposed through 1 TH."""
    text = deck_head(settings, title, includes)
    text += hold_sources(integrator.drive, state.sources)
    text += "\n* stored voltages at the end of the phase\n"
    for index, (path, plus, minus, value, _) in enumerate(state.capacitors):
        text += f"vstore{index} {plus} store{index} dc {value:.9g}\n"
        text += f"lstore{index} store{index} {minus} 1t\n"
    return text


@dataclass
class Loop:
    kind: str
    path: str
    forward: str
    back: str


def loops_of(placed, prefix):
    """Each injection point under an instance, from the sources that insert_break adds."""
    loops = []
    for p in placed:
        name = p.element.name
        if p.path.startswith(prefix + ".") and name.startswith("vinj_"):
            owner = p.path.rsplit(".", 1)[0]
            loops.append(Loop(name[len("vinj_"):], owner, p.nets[1], p.nets[0]))
    return loops


def loop_gains(settings, integrator, state, placed, cells_file):
    """Run both injections at every loop of the integrator and return (loop, frequency, gain) and the operating point."""
    tag = f"{integrator.name}_{state.phase}"
    loops = loops_of(placed, integrator.instance)
    kinds = {loop.kind for loop in loops}
    if kinds != {"main", "booster"}:
        raise BenchError(f"{integrator.instance} has injection points {sorted(kinds)}, main and booster expected")
    probes = " ".join(f"v({net})" for net in state.probes)
    text = network(settings, integrator, state, f"{integrator.name} loops in the {state.phase} phase", [cells_file])
    control = ["", ".control", "op", "set wr_singlescale", "set wr_vecnames", f"wrdata {tag}_op.txt {probes}"]
    outputs = [f"{tag}_op.txt"]
    for index, loop in enumerate(loops):
        source = f"v.{loop.path}.vinj_{loop.kind}"
        current = f"i.{loop.path}.iinj_{loop.kind}"
        control += [f"alter @{source}[acmag]=1", f"ac {SWEEP}",
                    f"wrdata {tag}_{index}_v.txt v({loop.back}) v({loop.forward})",
                    f"alter @{source}[acmag]=0", f"alter @{current}[acmag]=1", f"ac {SWEEP}",
                    f"wrdata {tag}_{index}_i.txt i({source})", f"alter @{current}[acmag]=0"]
        outputs += [f"{tag}_{index}_v.txt", f"{tag}_{index}_i.txt"]
    text += "\n".join(control + [".endc", ".end", ""])
    run_ngspice(settings, f"{tag}.sp", text, outputs)
    operating = read_wrdata(settings.folder / f"{tag}_op.txt")
    results = []
    for index, loop in enumerate(loops):
        voltages = read_wrdata(settings.folder / f"{tag}_{index}_v.txt")
        currents = read_wrdata(settings.folder / f"{tag}_{index}_i.txt")
        frequency = np.real(column(voltages, "frequency"))
        if not np.array_equal(frequency, np.real(column(currents, "frequency"))):
            raise BenchError(f"{tag} loop {index}: the two sweeps differ")
        gain = loop_gain(column(voltages, f"v({loop.back})"), column(voltages, f"v({loop.forward})"),
                         column(currents, f"i(v.{loop.path}.vinj_{loop.kind})"))
        results.append((loop, frequency, gain))
    return results, {net: float(np.real(column(operating, f"v({net})"))[0]) for net in state.probes}


def loop_gain(back, forward, current):
    """Middlebrook's loop gain from v(return) and v(forward) under voltage injection and i(vinj) under current injection."""
    back, forward, current = (np.asarray(x, dtype=complex) for x in (back, forward, current))
    if np.any(forward == 0) or np.any(current == -1):
        raise BenchError("an injection left the amplifier side without signal")
    return loopgain.middlebrook(-back / forward, -current / (1 + current))


def short(path, prefix):
    return path[len(prefix) + 1:] if path.startswith(prefix + ".") else path


def main():
    try:
        settings = Settings.from_environment()
        library = load_library(settings)
        cells = loop_library(library)
        cells_file = settings.folder / "loop_cells.spice"
        texts = [cell.text() for cell in cells.values()]
        texts += [library[name].text() for name in OWN_CELLS if name not in cells]
        cells_file.write_text("\n".join(texts))
        loop_view = {**library, **cells}
        print(f"stability at {settings.corner}: {settings.vdd:g} V, {settings.temp:g} C; "
              "stored voltages from a transient, imposed through 1 TH")
        main_margins, booster_margins = [], []
        tables = {}
        for integrator in INTEGRATORS:
            drive_lines = [line for line in logical_lines(integrator.drive) if line.startswith("x")]
            placed = list(flatten(library, drive_lines))
            # share one transient between integrators driven alike
            if integrator.drive not in tables:
                print(f"{integrator.name}: transient of {CLOCKS} clocks")
                tables[integrator.drive] = transient(settings, integrator, placed)
            table = tables[integrator.drive]
            loop_placed = list(flatten(loop_view, drive_lines))
            for phase, signal in integrator.phases:
                state = phase_state(table, integrator, phase, signal, placed, settings.vdd)
                print(f"{integrator.name} {phase}: read at {state.moment * 1e9:.1f} ns, {len(state.capacitors)} voltages imposed, "
                      f"{len(state.implied)} implied by the others, largest change over the last clock {state.drift * 1e3:.3f} mV")
                results, operating = loop_gains(settings, integrator, state, loop_placed, cells_file)
                for net, value in state.probes.items():
                    print(f"  {net:34s} transient {value:8.4f} V   operating point {operating[net]:8.4f} V")
                for loop, frequency, gain in results:
                    crossover, margin = loopgain.phase_margin(frequency, gain)
                    name = f"{integrator.name} {phase} {loop.kind} {short(loop.path, integrator.instance)}"
                    print(f"  {name:44s} margin {margin:6.1f} deg at {crossover / 1e6:9.2f} MHz")
                    (main_margins if loop.kind == "main" else booster_margins).append((name, margin))
        worst_main = loopgain.worst(main_margins)
        worst_booster = loopgain.worst(booster_margins)
    except (BenchError, loopgain.LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"worst main loop: {worst_main[0]}")
    print(f"worst booster loop: {worst_booster[0]}")
    print(f"main_pm_deg = {worst_main[1]:.2f}")
    print(f"booster_pm_deg = {worst_booster[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
