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


def test_figures_sum_the_wrappers():
    results = {"sequencer": {"cases": 116, "checks": 3000, "failures": 0, "unknown_outputs": 2},
               "model": {"cases": 116, "checks": 3100, "failures": 7, "unknown_outputs": 0}}
    lines = dict(logic_bench.figures(results))
    assert (lines["cases"], lines["checks"], lines["failures"], lines["unknown_outputs"]) == (232, 6100, 7, 2)
    assert lines["sequencer_unknown_outputs"] == 2 and lines["model_failures"] == 7
    assert lines["sequencer_failures"] == 0 and lines["model_checks"] == 3100
    assert [name for name, _ in logic_bench.figures(results)][:4] == list(logic_bench.NAMES)


def test_no_wrapper_fails():
    with pytest.raises(ValueError):
        logic_bench.figures({})


def test_model_arguments_are_the_nominal_set_ideal():
    wrapper = next(w for w in logic_bench.WRAPPERS if w.name == "model")
    arguments = logic_bench.arguments_for(ROOT, wrapper)
    assert "+ideal" in arguments and "+seed=1" in arguments
    assert "+t_bok_s=8e-06" in arguments and "+a1=0.125" in arguments
    sequencer = next(w for w in logic_bench.WRAPPERS if w.name == "sequencer")
    assert logic_bench.arguments_for(ROOT, sequencer) == []


def run_bench(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "pewmod.logic_bench", "--root", str(root)], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {name.strip(): int(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def copy_sources(target):
    for folder in ("rtl", "benches/logic", "model"):
        shutil.copytree(ROOT / folder, target / folder)
    (target / logic_bench.MODEL_PARAMS).parent.mkdir(parents=True)
    shutil.copy(ROOT / logic_bench.MODEL_PARAMS, target / logic_bench.MODEL_PARAMS)


def test_bench_passes_on_the_design(tmp_path):
    done = run_bench(ROOT, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["failures"] == 0 and values["unknown_outputs"] == 0
    for wrapper in ("sequencer", "model"):
        assert values[f"{wrapper}_cases"] > 100
        assert values[f"{wrapper}_failures"] == 0 and values[f"{wrapper}_unknown_outputs"] == 0
    assert values["checks"] == values["sequencer_checks"] + values["model_checks"]


def test_bench_catches_the_planted_fault(tmp_path):
    copy_sources(tmp_path)
    patch = ROOT / "tests" / "faults" / "seq_ready_early.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["sequencer_failures"] > 0 and values["model_failures"] > 0
    assert values["failures"] == values["sequencer_failures"] + values["model_failures"]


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


def test_missing_model_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "model" / "pewmod.sv").unlink()
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_missing_model_parameter_fails(tmp_path):
    copy_sources(tmp_path)
    model = tmp_path / "model" / "pewmod.sv"
    model.write_text(model.read_text().replace('parameter_value("t_bok_s")', 'parameter_value("t_bok_missing_s")'))
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_sorry_from_icarus_fails(tmp_path):
    copy_sources(tmp_path)
    wrapper = tmp_path / "benches" / "logic" / "model_dut.sv"
    text = wrapper.read_text()
    assert "force model.sequencer.stage = power_up_net;" in text
    wrapper.write_text(text.replace("force model.sequencer.stage = power_up_net;",
                                    "force model.sequencer.stage = state[$bits(model.sequencer.stage)-1:0];"))
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode != 0
    assert "sorry" in done.stderr


def test_model_runs_on_the_bench_bok(tmp_path):
    # without the force the model's own bias raises BOK 8 us after EN, and the bench's count fails
    copy_sources(tmp_path)
    wrapper = tmp_path / "benches" / "logic" / "model_dut.sv"
    text = wrapper.read_text()
    assert "initial force model.BOK = bias_ok;" in text
    wrapper.write_text(text.replace("initial force model.BOK = bias_ok;", ""))
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["model_failures"] > 0 and values["sequencer_failures"] == 0
