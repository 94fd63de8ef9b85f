"""What every whole-circuit run shares: its power-down start, and the cost of its clocks.

Every whole-circuit deck but wake's supply-ramp case starts with the supply up, PD high, CLK low, and the
reference, the common mode and both inputs at VCM; its stimulus comes after t = 0, while PD is still
high. From that state the operating point is found by Newton's method alone, from the nodesets of
benches/pd_start.sp (written by pewmod/pd_start.py), with no gmin or source stepping and no transient
fallback, so nothing of the stimulus enters it.

    python3 -m pewmod.whole_circuit check RECORD
        a deck bench's post script: reads the deck's log ($SIGNOFF_DIR/run.log) and prints op_direct = 1
        when its first operating point converged directly (else exits non-zero), then the transient's
        CPU seconds and time points a clock over the simulated time of RECORD, a wrdata file of the run.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NODESETS = ROOT / "benches" / "pd_start.sp"
CLOCK_PERIOD = 1 / 128e3
# ngspice's notes when the first Newton iteration failed and another method took over
FALLBACKS = re.compile(r"(?im)^.*(gmin stepping|source stepping|transient op).*$")
# the end of the first operating point's part of a log: the first transient's starting solution
FIRST_DONE = re.compile(r"(?m)^Initial Transient Solution")


def direct(log_text):
    """True when the log's first operating point converged at the first Newton iteration.

    ngspice runs line-buffered (signoff's runs, and agree's), so the notes of the first operating point
    come before its solution table.
    """
    done = FIRST_DONE.search(log_text)
    if not done:
        raise ValueError("the log holds no transient's operating point")
    return not FALLBACKS.search(log_text[:done.start()])


def cost(log_text, seconds_simulated):
    """(CPU seconds, time points) a clock, from the log's last `rusage trantime tranpoints`."""
    cpu = re.findall(r"(?m)^Transient analysis time = (\S+)", log_text)
    points = re.findall(r"(?m)^Transient timepoints = (\d+)", log_text)
    if not cpu or not points:
        raise ValueError("the log holds no transient time or time points (rusage trantime tranpoints)")
    clocks = seconds_simulated / CLOCK_PERIOD
    return float(cpu[-1]) / clocks, int(points[-1]) / clocks


def check(record):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.log").read_text(errors="replace")
    if not direct(text):
        raise ValueError("the power-down operating point did not converge directly (see run.log)")
    print("op_direct = 1")
    end = np.loadtxt(folder / record, ndmin=2)[-1, 0]
    cpu, points = cost(text, end)
    print(f"cpu_s_per_clock = {cpu:.3f}")
    print(f"points_per_clock = {points:.0f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["check"] and len(sys.argv) == 3:
            check(sys.argv[2])
        else:
            sys.exit(__doc__)
    except (OSError, ValueError) as error:
        sys.exit(f"whole_circuit: {error}")
