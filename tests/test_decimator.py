"""decimator bench runner tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import run_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
BENCH = ("words", "failures")
RESET = ("reset_unknowns", "reset_errors")
FILES = ["rtl/decimator.sv", "rtl/decimator_bench.sv", "rtl/reset_bench.sv", "rtl/run_bench.py", "model/barim_model.sv"]


def read(name):
    return (CASES / name).read_text()


def project_copy(folder):
    for name in FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def run_copy(folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "rtl/run_bench.py"], cwd=folder, capture_output=True, text=True,
                          env=environment)


def test_bench_output_gives_its_figures():
    assert run_bench.figures(read("decimator_bench_output.txt"), BENCH, "decimator_bench") == {"words": 40, "failures": 3}


def test_reset_output_gives_its_figures():
    found = run_bench.figures(read("decimator_reset_output.txt"), RESET, "reset_bench")
    assert found == {"reset_unknowns": 25, "reset_errors": 2}


def test_a_missing_figure_is_refused():
    with pytest.raises(run_bench.BenchError, match="printed no failures"):
        run_bench.figures(read("decimator_bench_no_failures.txt"), BENCH, "decimator_bench")


def test_a_garbled_count_is_refused():
    with pytest.raises(run_bench.BenchError, match="'1O', which is not a count"):
        run_bench.figures(read("decimator_bench_garbled.txt"), BENCH, "decimator_bench")


def test_a_negative_count_is_refused():
    text = read("decimator_bench_output.txt").replace("failures = 3", "failures = -3")
    with pytest.raises(run_bench.BenchError, match="not a count"):
        run_bench.figures(text, BENCH, "decimator_bench")


def test_a_figure_printed_twice_is_refused():
    text = read("decimator_bench_output.txt").replace("words = 40", "words = 40\nfailures = 0")
    with pytest.raises(run_bench.BenchError, match="failures twice"):
        run_bench.figures(text, BENCH, "decimator_bench")


def test_an_unfinished_run_is_refused():
    with pytest.raises(run_bench.BenchError, match="did not finish"):
        run_bench.figures(read("decimator_bench_unfinished.txt"), BENCH, "decimator_bench")


def test_a_short_run_is_refused():
    with pytest.raises(run_bench.BenchError, match="39 words, 40 expected"):
        run_bench.judge({"words": 39, "failures": 0, "reset_unknowns": 0, "reset_errors": 0})


def test_a_reset_error_is_refused():
    run_bench.judge({"words": 40, "failures": 2, "reset_unknowns": 3, "reset_errors": 0})
    with pytest.raises(run_bench.BenchError, match="1 errors"):
        run_bench.judge({"words": 40, "failures": 0, "reset_unknowns": 0, "reset_errors": 1})


def test_clean_logic_passes_in_the_signoff_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert run_bench.main([str(tmp_path / "other")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-4:] == ["words = 40", "failures = 0", "reset_unknowns = 0", "reset_errors = 0"]
    assert (tmp_path / "signoff" / "decimator_bench.log").is_file()
    assert not (tmp_path / "other").exists()


def test_the_planted_comb_fault_fails_the_bench(tmp_path):
    folder = project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "decimator_comb_delay_from_output.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    done = run_copy(folder)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "words = 40" in lines
    failures = [int(line.split(" = ")[1]) for line in lines if line.startswith("failures = ")]
    assert len(failures) == 1 and failures[0] > 0


def test_a_compile_error_is_refused(tmp_path):
    folder = project_copy(tmp_path)
    source = folder / "rtl" / "decimator.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    done = run_copy(folder)
    assert done.returncode == 1
    assert "decimator_bench does not compile" in done.stderr
    assert "failures = " not in done.stdout
