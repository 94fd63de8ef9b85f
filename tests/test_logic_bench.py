import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pewmod import logic_bench

ROOT = Path(__file__).resolve().parent.parent

SUMMARY = """FAIL wake: READY 6 clocks after BOK (5) at 100.0 ns
summary cases = 12
summary checks = 3400
summary failures = 3
summary unknown_outputs = 2
summary end
"""


def test_summary_known_answer():
    values = logic_bench.read_summary(SUMMARY)
    assert values == {"cases": 12, "checks": 3400, "failures": 3, "unknown_outputs": 2}


@pytest.mark.parametrize("broken", [
    SUMMARY.replace("summary end\n", ""),
    SUMMARY.replace("summary unknown_outputs = 2\n", ""),
    SUMMARY.replace("failures = 3", "failures = three"),
    SUMMARY.replace("failures = 3", "failures = -3"),
    SUMMARY.replace("failures = 3", "failures 3"),
    SUMMARY + "summary failures = 0\n",
    SUMMARY.replace("checks = 3400", "checks = 0"),
    "",
])
def test_broken_summary_fails(broken):
    with pytest.raises(ValueError):
        logic_bench.read_summary(broken)


def run_bench(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "pewmod.logic_bench", "--root", str(root)], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {name.strip(): int(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def copy_sources(target):
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / folder, target / folder)


def test_bench_passes_on_the_design(tmp_path):
    done = run_bench(ROOT, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["failures"] == 0 and values["unknown_outputs"] == 0
    assert values["cases"] > 100


def test_bench_catches_the_planted_fault(tmp_path):
    copy_sources(tmp_path)
    patch = ROOT / "tests" / "faults" / "seq_ready_early.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0


def test_missing_source_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "rtl" / "pewmod_seq.sv").unlink()
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_without_summary_fails(tmp_path):
    copy_sources(tmp_path)
    bench = tmp_path / "benches" / "logic" / "seq_tb.sv"
    bench.write_text(bench.read_text().replace('$display("summary end");', ""))
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode != 0
    assert "failures =" not in done.stdout
