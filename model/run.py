#!/usr/bin/env python3
"""barim model and agreement benches"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import inverter_gain  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

BLOCKS = ("int1_gain", "int1_settle", "int2_gain", "noise")
CLOCKS = 2 ** 15
CYCLES = 17                              # prime, about 1.04 kHz
AMPLITUDE = 0.5 * 10 ** (-6 / 20)        # -6 dBFS against 0.5 V peak differential
HALF_SCALE = 0.25                        # modulator_dc's 0.575 V against 0.325 V
SETTLE_CLOCKS = 16
AVERAGE_CLOCKS = 128
RAMP = 2e-6                              # modulator_dc's supply ramp
WAVE = "int1_settle_wave.txt"
STEP_INITIAL = 16240e-9                  # int1_settle reads the step's initial value here
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                           r"no such vector|Unable to open|is not a valid .* line|^Too (few|many) parameters", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    """A simulation or a fit failed."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff, which sets it")
    return value


def defined_cells(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def compose(deck, header, netlist, vdd, control=()):
    """The deck with the kit's models and the listed cells taken from signoff's header and netlist."""
    given = defined_cells(Path(netlist).read_text())
    lines = deck.read_text().splitlines()
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    # the transient ends at the deck's last tran or resume command, so the control lines go there
    ends = [index for index, line in enumerate(lines) if re.match(r"\s*(tran|resume)\b", line, re.I)]
    if control and not ends:
        raise BenchError(f"{deck} has no tran or resume command to place its output after")
    for index, line in enumerate(lines[1:], start=1):
        match = re.match(r"""\s*\.(lib|include|inc)\s+['"]?([^'"\s]+)""", line, re.I)
        if match and match[1].lower() == "lib":
            continue
        if match:
            path = (deck.parent / match[2]).resolve()
            if not path.is_file():
                raise BenchError(f"{deck} includes {match[2]}, which does not exist")
            if defined_cells(path.read_text()) & given:
                continue
            body.append(f'.include "{path}"')
        elif line.strip().lower() == ".end":
            continue
        else:
            body.append(line)
            if control and index == ends[-1]:
                body += list(control)
    body += [f".param vdd={vdd}", ".end"]
    return "\n".join(body) + "\n"


def figures(text):
    found = {}
    for name, word in FIGURE.findall(text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def simulate(name, deck, folder, control=()):
    """Run one deck through ngspice in its own folder and return the figures it prints."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), setting("SIGNOFF_VDD"), control))
    print(f"{name}: ngspice {path}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or NGSPICE_ERROR.search(log):
        first = NGSPICE_ERROR.search(log)
        raise BenchError(f"{name} failed ({first[0].strip() if first else f'exit {done.returncode}'}); see {folder / name}.log")
    return figures(log)


def need(values, name, bench):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{bench} printed no {name}")
    return values[name]


def block_parameters(folder):
    """Run the block benches at this corner and fit the model's parameters from them."""
    benches = ROOT / "benches"
    simulate("int1_gain", benches / "int1_gain.sp", folder / "int1_gain")
    gain1 = inverter_gain.gains(inverter_gain.read_readings(folder / "int1_gain" / "int1_gain_readings.txt"))["min_db"]
    control = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVE} v(x1p) v(x1n) v(p2)"]
    settle = simulate("int1_settle", benches / "int1_settle.sp", folder / "int1_settle", control)
    need(settle, "t_ns", "int1_settle")
    gain2 = need(simulate("int2_gain", benches / "int2_gain.sp", folder / "int2_gain"), "min_db", "int2_gain")
    simulate("noise", benches / "noise.sp", folder / "noise")
    done = subprocess.run([sys.executable, str(benches / "noise.py"), "noise_values.txt", "noise_spectra.raw"],
                          cwd=folder / "noise", capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"noise.py failed: {done.stderr.strip() or done.stdout.strip()}")
    noise = need(figures(done.stdout), "in_uvrms", "noise.py")

    # fit the settling law from the step
    time, output, phase = fit.read_wave(folder / "int1_settle" / WAVE)
    half = float(phase.max()) / 2
    rises = [index for index in range(1, phase.size) if phase[index - 1] < half <= phase[index]]
    if len(rises) < 33:
        raise BenchError(f"the settling record holds {len(rises)} rises of p2, 33 needed")
    start = float(time[rises[32]])
    law = fit.fit_step(time, output, start, STEP_INITIAL)
    print(f"int1 step {law['size'] * 1e3:.1f} mV: settles in {law['settle_bench'] * 1e9:.1f} ns on transistors, "
          f"{law['settle_model'] * 1e9:.1f} ns by the fitted law (the bench printed {settle['t_ns']:.1f} ns)", flush=True)
    return {"gain1": fit.gain_from_db(gain1), "gain2": fit.gain_from_db(gain2), "delay1": law["delay"], "tau1": law["tau"], "knee1": law["knee"],
            "power1": law["power"], "noise": noise * 1e-6}, {
            "gain1_db": gain1, "gain2_db": gain2, "delay1_ns": law["delay"] * 1e9, "tau1_ns": law["tau"] * 1e9, "knee1_mv": law["knee"] * 1e3,
            "power1": law["power"], "settle_fit_ns": law["settle_model"] * 1e9, "noise_uvrms": noise}


def run_model(folder, parameters, clocks, level=0.0, amplitude=0.0, seed=1):
    """Compile and run the SystemVerilog model, and return its bits as levels of -1 and +1."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    sources = [str(ROOT / "model" / "barim_model.sv"), str(ROOT / "model" / "model_bench.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")

    # the law of int1 stands for int2, whose own step is not simulated
    settings = dict(parameters)
    settings.setdefault("delay2", settings["delay1"])
    settings.setdefault("tau2", settings["tau1"])
    settings.setdefault("knee2", settings["knee1"])
    settings.setdefault("power2", settings["power1"])
    arguments = [f"+{name}={value:.9g}" for name, value in settings.items()]
    arguments += [f"+clocks={clocks}", f"+cycles={CYCLES}", f"+level={level:.9g}", f"+amplitude={amplitude:.9g}",
                  f"+seed={seed}", "+bits=bits.txt"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower() or f"clocks = {clocks}" not in done.stdout:
        raise BenchError(f"the model run failed; see {folder / 'model.log'}")
    return spectrum.read_bits(folder / "bits.txt"), figures(done.stdout)


def model_bench(folder):
    parameters, shown = block_parameters(folder)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    bits, peaks = run_model(folder / "model", parameters, CLOCKS, amplitude=AMPLITUDE)
    result = dict(shown)
    result["x1_peak_v"], result["x2_peak_v"] = peaks["x1_peak"], peaks["x2_peak"]
    result["sndr_db"] = spectrum.sndr_db(bits, CYCLES)
    return result


def agreement_bench(folder):
    parameters, shown = block_parameters(folder)
    control = []
    simulate("modulator_dc", ROOT / "benches" / "modulator_dc.sp", folder / "modulator_dc", control)
    transistors = measure.modulator_dc(folder / "modulator_dc" / "modulator_dc.txt", float(setting("SIGNOFF_VDD")), RAMP)
    bits, _ = run_model(folder / "model", parameters, SETTLE_CLOCKS + AVERAGE_CLOCKS, level=HALF_SCALE)
    model = spectrum.density(bits, SETTLE_CLOCKS, AVERAGE_CLOCKS)
    return {"gain1_db": shown["gain1_db"], "noise_uvrms": shown["noise_uvrms"], "transistor_density": transistors["density"],
            "model_density": model, "density_error": abs(model - transistors["density"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agreement"])
    args = parser.parse_args(argv)
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        print(f"{args.bench} at {os.environ.get('SIGNOFF_CORNER', '?')}: block benches first, logs in {folder}", flush=True)
        result = (model_bench if args.bench == "model" else agreement_bench)(folder)
    except (BenchError, fit.FitError, inverter_gain.GainError, spectrum.SpectrumError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
