"""comp_ramp: the comparator's noise and memory by the ramp method, comp and clkgen on transistors.

Runs benches/comp_ramp.sp on the run's models and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in three
rounds of ngspice runs side by side, one thread each:
1. the integration time and the .noise sigma (stage 0), beside the offset search from the reset state;
2. the searches after forced 0s and after forced 1s, which start from the first search's threshold;
3. the passes of the noisy ramp, two to a run at a corner and one on a mismatch sample, each run with a
   noise seed of its own (ngspice's setseed after the reset, which leaves the mismatch as drawn).
Every run prints the mismatch signature of the bench's two diodes, and all must agree, so that no run
simulated another sample. The runs' decision records are joined into comp_ramp_record.txt, pass after
pass; the joined record's time runs on from one ramp run to the next, so that it stays in order. It
prints the ramp estimator's figures (pewmod/comp_ramp_post.py), then the runs' own: the .noise
estimate, the integration time, the three thresholds, the ramp step and the pass count.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pewmod import comp_ramp_post
from pewmod.characterise import ERRORS, FIGURE, CharacterisationError, assemble, corner_parameter_lines, deck_body
from pewmod.characterise import figures as printed_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comp_ramp.sp"
SETTINGS = re.compile(r"(?m)^\.param stage=.*$")
# Ten passes of 100 decisions at a corner, four on a mismatch sample, whose bars are ten times its sigma;
# the standard errors printed set the digits.
PASSES = 10
PASSES_MISMATCH = 4
PASSES_PER_RUN = 2
PASSES_PER_RUN_MISMATCH = 1
PART = "comp_ramp_part.txt"


class RampRunError(RuntimeError):
    """An ngspice run of the bench failed or printed less than it must."""


# the deck's settings line; each run gives those of its stage
DEFAULTS = {"stage": 0, "search_no": 0, "offset_fresh_v": 0.0, "offset_after0_v": 0.0, "memory_v": 0.0,
            "sigma_v": 0.0, "run_passes": 0, "noise_seed": 1}


def deck(header, netlist, parameter_lines, **settings):
    """The bench's deck for one run: its settings line replaced by these settings."""
    body = "\n".join(deck_body(DECK))
    if len(SETTINGS.findall(body)) != 1:
        raise RampRunError(f"{DECK}: no single '.param stage=' line to set")
    if unknown := settings.keys() - DEFAULTS.keys():
        raise RampRunError(f"no setting {', '.join(sorted(unknown))} in the deck")
    settings = DEFAULTS | settings
    line = ".param " + " ".join(f"{name}={value!r}" if isinstance(value, float) else f"{name}={value}"
                                for name, value in settings.items())
    return assemble("comp_ramp run", header, netlist, SETTINGS.sub(line, body).splitlines(), parameter_lines)


def side_by_side(runs):
    """Start every (folder, name, text) at once; wait for all; return {name: log}. A failed run raises."""
    started = {}
    for folder, name, text in runs:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        started[name] = (folder, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                  stderr=subprocess.STDOUT), log)
    logs, failed = {}, []
    for name, (folder, process, log) in started.items():
        code = process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        found = ERRORS.search(text)
        said = re.search(r"(?m)^comp_ramp: .*$", text)
        if code != 0 or found or said:
            failed.append(f"{name} (exit {code}): {(said or found)[0].strip() if said or found else 'see its log'}")
        logs[name] = text
    if failed:
        raise RampRunError("ngspice failed on " + "; ".join(failed))
    return logs


def join_records(parts, period):
    """The ramp runs' records as one, passes renumbered in order and time running on."""
    header, lines, passes, offset = None, [], 0, 0.0
    for part in parts:
        text = part.read_text().split("\n")
        if not text or text[0].split() != comp_ramp_post.COLUMNS:
            raise RampRunError(f"{part}: expected the columns {' '.join(comp_ramp_post.COLUMNS)}")
        header = text[0]
        rows = np.array([line.split() for line in text[1:] if line.strip()], dtype=float)
        if rows.ndim != 2 or not len(rows):
            raise RampRunError(f"{part}: no decisions")
        rows[:, 0] += offset
        rows[:, 1] += passes
        passes = int(rows[-1, 1]) + 1
        offset = rows[-1, 0] + period
        lines += [" ".join(f"{value:.12g}" for value in row) for row in rows]
    return "\n".join([header, *lines]) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = corner_parameter_lines(os.environ)

    def run(name, **settings):
        return (folder, name, deck(header, netlist, parameters, **settings))

    # round 1: the integration time and .noise sigma, and the search from the reset state
    logs = side_by_side([run("comp_ramp_point", stage=0), run("comp_ramp_search0", stage=1, search_no=0)])
    point = printed_figures(logs["comp_ramp_point"], ["t_int_s", "sigma_est_v", "mismatch_sample", "noise_skip",
                                                      "period_s"], "comp_ramp_point")
    signatures = {name: FIGURE.findall(log) for name, log in logs.items()}
    fresh = printed_figures(logs["comp_ramp_search0"], ["offset_v"], "comp_ramp_search0")["offset_v"]

    # round 2: the thresholds after forced 0s and forced 1s
    logs = side_by_side([run(f"comp_ramp_search{number}", stage=1, search_no=number, offset_fresh_v=fresh)
                         for number in (1, 2)])
    signatures |= {name: FIGURE.findall(log) for name, log in logs.items()}
    after0 = printed_figures(logs["comp_ramp_search1"], ["offset_v"], "comp_ramp_search1")["offset_v"]
    after1 = printed_figures(logs["comp_ramp_search2"], ["offset_v"], "comp_ramp_search2")["offset_v"]

    # round 3: the noisy ramp, a noise seed a run
    mismatch = point["mismatch_sample"] > 0
    passes = PASSES_MISMATCH if mismatch else PASSES
    per_run = PASSES_PER_RUN_MISMATCH if mismatch else PASSES_PER_RUN
    sigma = point["sigma_est_v"]
    ramp_runs = []
    for index in range(passes // per_run):
        ramp_runs.append((folder / f"ramp{index}", f"comp_ramp_ramp{index}",
                          deck(header, netlist, parameters, stage=2, offset_fresh_v=fresh, offset_after0_v=after0,
                               memory_v=after1 - after0, sigma_v=sigma, run_passes=per_run, noise_seed=index + 1)))
    logs = side_by_side(ramp_runs)
    signatures |= {name: FIGURE.findall(log) for name, log in logs.items()}
    steps = {printed_figures(log, ["step_v"], name)["step_v"] for name, log in logs.items()}
    if len(steps) != 1:
        raise RampRunError(f"the ramp runs took different steps: {sorted(steps)}")

    seen = {name: [value for key, value in found if key == "signature_uv"] for name, found in signatures.items()}
    if any(len(values) != 1 for values in seen.values()):
        raise RampRunError("a run did not print its mismatch signature once: "
                           + ", ".join(name for name, values in seen.items() if len(values) != 1))
    try:
        drawn = {name: float(values[0]) for name, values in seen.items()}
    except ValueError:
        raise RampRunError(f"a mismatch signature is not a number: {seen}") from None
    # 1 uV, the bench's own line between a sample and none; mismatch moves it by some tens of mV
    if max(drawn.values()) - min(drawn.values()) > 1.0:
        raise RampRunError(f"the runs drew different mismatch (uV): {drawn}")

    record = folder / comp_ramp_post.RECORD
    record.write_text(join_records([folder / f"ramp{index}" / PART for index in range(len(ramp_runs))],
                                   period=point["period_s"]))
    for name, value, error in comp_ramp_post.figures(*comp_ramp_post.read_record(record, vdd)):
        print(f"{name} = {comp_ramp_post.printed(value, error)}")
    print("comp_ramp: sigma_est_mv is an estimate from .noise over 1/(2 t_int), injected in the ramp runs")
    print(f"sigma_est_mv = {1e3 * sigma:.6g}")
    print(f"t_int_ns = {1e9 * point['t_int_s']:.6g}")
    print(f"noise_bw_mhz = {1e-6 / (2 * point['t_int_s']):.6g}")
    print(f"offset_fresh_mv = {1e3 * fresh:.6g}")
    print(f"offset_after0_mv = {1e3 * after0:.6g}")
    print(f"offset_after1_mv = {1e3 * after1:.6g}")
    print(f"step_mv = {1e3 * steps.pop():.6g}")
    print(f"passes = {passes}")
    print(f"ramp_runs = {len(ramp_runs)}")
    print(f"mismatch_sample = {int(mismatch)}")
    print(f"noise_skip = {point['noise_skip']:g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RampRunError, CharacterisationError, comp_ramp_post.RecordError, comp_ramp_post.ramp_noise.RampError) as error:
        sys.exit(f"comp_ramp: {type(error).__name__}: {error}")
