#!/usr/bin/env python3
"""Decimator through the stock OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "decimator"
VARIANT = "base"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def to_number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def route_violations(log):
    """Violation count after the last pass of the detailed router."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    value = to_number(counts[-1], "violation count")
    if value != int(value) or value < 0:
        raise FlowError(f"violation count: '{counts[-1]}' is not a count")
    return int(value)


def worst_slacks(report):
    """Worst setup (max) and hold (min) slack from report_worst_slack, in ns."""
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", report, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
        slacks[kind] = to_number(lines[0], f"worst {kind} slack")
    return slacks["max"], slacks["min"]


def worst(setup, hold):
    return min(setup, hold)


def check_setup_findings(report):
    """Lines that check_setup printed between the script's markers."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", report, re.MULTILINE | re.DOTALL)
    if not found:
        raise FlowError("no check_setup section in the timing report")
    return [line for line in found.group(1).splitlines() if line.strip()]


def unannotated_drivers(report):
    """Driver pins that have no parasitics after read_spef."""
    found = re.search(r"^Found (\S+) unannotated drivers\.\s*$", report, re.MULTILINE)
    if not found:
        raise FlowError("no parasitic annotation summary in the timing report")
    count = int(to_number(found.group(1), "unannotated driver count"))
    tail = report[found.end():].splitlines()[1:]
    pins = [line.strip() for line in tail[:count]]
    if len(pins) != count or any(not pin or " " in pin for pin in pins):
        raise FlowError(f"expected {count} unannotated driver pins under the summary")
    partial = re.search(r"^Found (\S+) partially unannotated drivers\.\s*$", report, re.MULTILINE)
    if not partial:
        raise FlowError("no partially unannotated driver count in the timing report")
    if to_number(partial.group(1), "partially unannotated driver count") != 0:
        raise FlowError(f"{partial.group(1)} drivers are partly without parasitics")
    return pins


def stray_drivers(pins):
    # The clock tree's dummy loads leave their outputs open, so those have no parasitics.
    return [pin for pin in pins if not re.fullmatch(r"clkload\d+/\w+", pin)]


def design_size(metrics_text):
    """Standard cells and their area from the final stage's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    figures = []
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FlowError(f"final metrics lack a number for {key}")
        figures.append(value)
    return int(figures[0]), float(figures[1])


def say(text):
    print(f"flow: {text}", flush=True)


def relative(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def run_logged(command, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {relative(log)}")


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {relative(path)}")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "sta", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    cores = os.environ.get("NUM_CORES", "2")
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES must be a positive count, not '{cores}'")

    results = WORK / "results" / PLATFORM / DESIGN / VARIANT
    logs = WORK / "logs" / PLATFORM / DESIGN / VARIANT
    reports = WORK / "reports" / PLATFORM / DESIGN / VARIANT
    objects = WORK / "objects" / PLATFORM / DESIGN / VARIANT

    # start from an empty variant
    for folder in (results, logs, reports, objects):
        shutil.rmtree(folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang where TERM is unset and TMPDIR is long, so keep TMPDIR short.
    environment = dict(os.environ, TMPDIR="/tmp")
    make = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={cores}",
    ]

    # run the flow step by step
    say(f"{cores} cores, stage logs in {relative(logs)}")
    for step in STEPS:
        log = WORK / f"make_{step}.log"
        say(f"step {step}, log {relative(log)}")
        run_logged(make + [step], log, environment)

    # read the router's last count
    violations = route_violations(read(logs / "5_2_route.log", "detailed route log"))
    say(f"routing violations read from {relative(logs / '5_2_route.log')}")
    cells, area = design_size(read(logs / "6_report.json", "final metrics"))

    # time each corner on the extracted netlist
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        read(path, "final view")
    slacks = {}
    for corner, liberty in LIBERTY.items():
        log = WORK / f"sta_{corner}.log"
        say(f"step sta {corner}, log {relative(log)}")
        timing_environment = dict(
            environment,
            FLOW_LIBERTY=str(Path(flow_home, "platforms", PLATFORM, "lib", liberty)),
            FLOW_NETLIST=str(netlist),
            FLOW_SDC=str(FLOW / "constraint.sdc"),
            FLOW_SPEF=str(spef),
        )
        run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, timing_environment)
        report = read(log, "timing report")
        findings = check_setup_findings(report)
        if findings:
            raise FlowError(f"check_setup at {corner}: " + "; ".join(findings[:5]))
        stray = stray_drivers(unannotated_drivers(report))
        if stray:
            raise FlowError(f"drivers without parasitics at {corner}: " + " ".join(stray[:5]))
        slacks[corner] = worst_slacks(report)

    # print the figures
    print(f"violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"slack_{corner}_ns = {worst(setup, hold):.4f}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
