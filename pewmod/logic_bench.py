"""logic_bench: the sequencer's self-checking Icarus bench and reset test, on the sequencer and on the model.

Compiles benches/logic/seq_tb.sv once over each DUT wrapper: seq_dut around rtl/pewmod_seq.sv alone, and
model_dut around the whole real-number model (model/pewmod.sv, the nominal parameter set with +ideal).
Runs each in vvp and prints the failed checks and the unknown outputs after reset summed over both
wrappers, then each wrapper's own counts under its name.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pewmod import model

ROOT = Path(__file__).resolve().parent.parent
BENCH = "benches/logic/seq_tb.sv"
MODEL_PARAMS = "tests/cases/model_params_nominal.json"
MODEL_SEED = 1
NAMES = ("cases", "checks", "failures", "unknown_outputs")
SUMMARY = re.compile(r"^summary (\w+) = (.*)$")


@dataclass(frozen=True)
class Wrapper:
    name: str                      # prefix of its own figures
    module: str                    # the DUT macro
    sources: tuple                 # beside the bench, relative to the root
    model_parameters: bool         # plusargs of the model's nominal set, ideal


WRAPPERS = (
    Wrapper("sequencer", "seq_dut", ("benches/logic/seq_dut.sv", "rtl/pewmod_seq.sv"), False),
    Wrapper("model", "model_dut", ("benches/logic/model_dut.sv", "model/pewmod.sv", "rtl/pewmod_seq.sv"), True),
)


def read_summary(text):
    """The bench's summary lines as integers; anything missing, repeated or garbled is an error."""
    values = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line == "summary end":
            ended = True
            continue
        match = SUMMARY.match(line)
        if not match:
            if line.startswith("summary"):
                raise ValueError(f"garbled summary line: {line!r}")
            continue
        name, value = match.groups()
        if name not in NAMES:
            raise ValueError(f"unknown summary figure {name!r}")
        if name in values:
            raise ValueError(f"summary figure {name!r} given twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise ValueError(f"summary figure {name!r} is not a count: {value!r}")
        values[name] = int(value)
    if not ended:
        raise ValueError("the bench did not reach its summary end")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"summary lacks {', '.join(missing)}")
    if values["cases"] == 0 or values["checks"] == 0:
        raise ValueError("the bench ran no case or no check")
    return values


def figures(results):
    """Figures in print order: the sums over the wrappers, then each wrapper's own, by name."""
    if not results:
        raise ValueError("no wrapper was run")
    lines = [(name, sum(values[name] for values in results.values())) for name in NAMES]
    for wrapper, values in results.items():
        lines += [(f"{wrapper}_{name}", values[name]) for name in NAMES]
    return lines


def arguments_for(root, wrapper):
    if not wrapper.model_parameters:
        return []
    return model.parameter_arguments(model.load_params(root / MODEL_PARAMS), MODEL_SEED, ideal=True)


def run(root, folder, wrapper):
    """One wrapper's bench: compiled and simulated in its own folder; its output."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "seq_tb.vvp"
    sources = [str(root / source) for source in (BENCH, *wrapper.sources)]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise RuntimeError(f"{wrapper.name}: missing source {', '.join(missing)}")
    arguments = arguments_for(root, wrapper)
    compiled = subprocess.run(["iverilog", "-g2012", f"-DDUT={wrapper.module}", "-o", str(image), *sources],
                              capture_output=True, text=True)
    compile_log = compiled.stdout + compiled.stderr
    (folder / "compile.log").write_text(compile_log)
    if compiled.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{wrapper.name}: iverilog failed (exit {compiled.returncode}): {compile_log.strip()[-2000:]}")
    # Icarus compiles some constructs it cannot simulate in full with only a 'sorry'
    if re.search(r"(?i)\bsorry\b", compile_log):
        raise RuntimeError(f"{wrapper.name}: iverilog: {compile_log.strip()[-2000:]}")

    simulated = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / "seq_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"{wrapper.name}: vvp failed (exit {simulated.returncode}): "
                           f"{(simulated.stdout + simulated.stderr).strip()[-2000:]}")
    return simulated.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=ROOT, help="project root holding rtl/, model/ and benches/")
    arguments = parser.parse_args()
    root = arguments.root.resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic")).resolve()
    results = {}
    for wrapper in WRAPPERS:
        output = run(root, folder / wrapper.name, wrapper)
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"{wrapper.name}: {line}", file=sys.stderr)
        results[wrapper.name] = read_summary(output)
    for name, value in figures(results):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"logic_bench: {error}")
