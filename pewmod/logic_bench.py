"""logic_bench: the sequencer's self-checking Icarus bench and reset test.

Compiles benches/logic/seq_tb.sv with the DUT wrapper and rtl/pewmod_seq.sv, runs it in vvp and prints
the bench's failed checks and unknown outputs after reset as figures.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic/seq_tb.sv", "benches/logic/seq_dut.sv", "rtl/pewmod_seq.sv"]
NAMES = ("cases", "checks", "failures", "unknown_outputs")
SUMMARY = re.compile(r"^summary (\w+) = (.*)$")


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


def run(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "seq_tb.vvp"
    sources = [str(root / source) for source in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed (exit {compiled.returncode}): {compiled.stderr.strip()[-2000:]}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "seq_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp failed (exit {simulated.returncode}): {simulated.stderr.strip()[-2000:]}")
    return simulated.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=ROOT, help="project root holding rtl/ and benches/")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.root / "build" / "logic"))
    output = run(arguments.root.resolve(), folder.resolve())
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    values = read_summary(output)
    for name in NAMES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"logic_bench: {error}")
