#!/usr/bin/env python3
"""decimator benches in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = 40
BENCHES = {
    "decimator_bench": {
        "sources": ["rtl/decimator.sv", "model/barim_model.sv", "rtl/decimator_bench.sv"],
        "arguments": [f"+words={WORDS}"],
        "figures": ("words", "failures"),
    },
    "reset_bench": {
        "sources": ["rtl/decimator.sv", "rtl/reset_bench.sv"],
        "arguments": [],
        "figures": ("reset_unknowns", "reset_errors"),
    },
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FINISHED = re.compile(r"^finished\s*$", re.M)
FINISH_CALL = re.compile(r"\$finish called at")


class BenchError(Exception):
    """A bench did not compile, did not finish or printed no figure."""


def figures(text, names, bench):
    """The named counts of a finished run, each printed once."""
    if not FINISHED.search(text):
        raise BenchError(f"{bench} did not finish")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"{bench} printed {match[1]} twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"{bench} printed {match[1]} = {match[2]!r}, which is not a count")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}")
    return found


def judge(results):
    """Refuse a short decimator run and any failed reset check."""
    if results["words"] < WORDS:
        raise BenchError(f"decimator_bench compared {results['words']} words, {WORDS} expected")
    if results["reset_errors"] > 0:
        raise BenchError(f"reset_bench found {results['reset_errors']} errors: valid high or data not 0 "
                         f"in or just after reset, or different words after a reset in the middle of a run")


def execute(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None


def run_bench(name, folder):
    """Compile and run one bench in the folder, and return its figures."""
    bench = BENCHES[name]
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    sources = [str(ROOT / source) for source in bench["sources"]]

    # compile
    print(f"{name}: iverilog -g2012 {' '.join(bench['sources'])}", flush=True)
    done = execute(["iverilog", "-g2012", "-o", str(binary), *sources], folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = (done.stderr or done.stdout).strip().splitlines()
        raise BenchError(f"{name} does not compile ({lines[0] if lines else f'exit {done.returncode}'}); see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        print(f"{name}: {line}", flush=True)

    # run
    print(f"{name}: vvp -n {binary.name} {' '.join(bench['arguments'])}".rstrip(), flush=True)
    done = execute(["vvp", "-n", binary.name, *bench["arguments"]], folder)
    text = done.stdout + done.stderr
    log.write_text(log.read_text() + text)
    if done.returncode != 0:
        raise BenchError(f"{name} stopped with exit {done.returncode}; see {log}")

    # relay the bench's own messages, which never take the form of a figure
    for line in text.splitlines():
        if line.strip() and not FIGURE.match(line) and not FINISHED.match(line) and not FINISH_CALL.search(line):
            print(f"{name}: {line}", flush=True)
    return figures(text, bench["figures"], name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "decimator"),
                        help="run folder, when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"decimator benches in {folder}", flush=True)
    results = {}
    try:
        for name in BENCHES:
            results.update(run_bench(name, folder))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("words", "failures", "reset_unknowns", "reset_errors"):
        print(f"{name} = {results[name]}", flush=True)
    try:
        judge(results)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
