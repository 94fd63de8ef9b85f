"""logic_flow: the sequencer through the kit's stock OpenROAD flow, then timing and checks.

Runs the flow of flow/config.mk in the work folder ($SIGNOFF_DIR, else build/flow), times the routed
design at the slow and at the fast corner in separate OpenROAD runs with a 5% derate (flow/timing.tcl),
checks antennas and placement on the final database (flow/checks.tcl), and prints the worst slacks over
both corners and the count of violations: detailed-route DRC, antenna and placement.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "pewmod_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2
UNCONSTRAINED_NS = 1e5


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def read_text(path):
    if not path.is_file():
        raise FileNotFoundError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_timing(path):
    """Setup and hold slack (ns) of one corner's report from flow/timing.tcl."""
    values = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(setup_slack_ns|hold_slack_ns) (\S+)", line.strip())
        if match:
            name, value = match.groups()
            if name in values:
                raise ValueError(f"{path}: {name} given twice")
            try:
                number = float(value)
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {value!r}") from None
            # OpenSTA gives a huge slack where no path is constrained
            if not math.isfinite(number) or abs(number) > UNCONSTRAINED_NS:
                raise ValueError(f"{path}: {name} is {value}, so no path was timed")
            values[name] = number
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise ValueError(f"{path}: no {name}")
    return values


def worst_slacks(corners):
    """The smallest setup and hold slack over the corners' timing figures."""
    if not corners:
        raise ValueError("no corner timed")
    return {name: min(values[name] for values in corners.values()) for name in ("setup_slack_ns", "hold_slack_ns")}


def read_route_drc(report, log):
    """Violations in the detailed router's DRC report, which must agree with the router's last count."""
    count = sum(1 for line in read_text(report).splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)", read_text(log))
    if not counts:
        raise ValueError(f"{log}: no count of routing violations")
    if int(counts[-1]) != count:
        raise ValueError(f"{report} lists {count} violations, the router's log {counts[-1]}")
    return count


def read_checks(report, markers):
    """Antenna nets and placement failures from flow/checks.tcl's report and check_placement's markers."""
    values = {}
    for line in read_text(report).splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in ("antenna_nets", "placement_check"):
            values[parts[0]] = parts[1]
    if not re.fullmatch(r"\d+", values.get("antenna_nets", "")):
        raise ValueError(f"{report}: no antenna count")
    placement = values.get("placement_check")
    if placement == "passed":
        failures = 0
    elif placement == "failed":
        data = json.loads(read_text(markers))
        failures = sum(len(category.get("violations", []))
                       for tool in data.values() for category in tool.get("category", {}).values())
        failures = max(failures, 1)
    else:
        raise ValueError(f"{report}: no placement result")
    return int(values["antenna_nets"]), failures


def openroad(script, environment, log):
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)],
                          env=dict(os.environ, **environment), capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error:", done.stdout + done.stderr, re.M):
        raise RuntimeError(f"openroad {script.name} failed (exit {done.returncode}), see {log}")


def run_flow(root, work, flow_home):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(work, kind), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise RuntimeError(f"the flow failed (exit {done.returncode}):\n" + "\n".join(tail))
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = work.resolve()
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / PLATFORM

    seconds = run_flow(ROOT, work, flow_home)
    results = stage_folder(work, "results")
    reports = stage_folder(work, "reports")
    logs = stage_folder(work, "logs")

    corners = {}
    for corner, liberty in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        openroad(ROOT / "flow" / "timing.tcl", {"RESULTS": str(results), "LIBERTY": str(platform / "lib" / liberty),
                                                "CORNER": corner, "REPORT": str(report)}, work / f"timing_{corner}.log")
        corners[corner] = read_timing(report)

    checks = work / "checks.rpt"
    markers = work / "placement_markers.json"
    for path in (checks, markers):
        path.unlink(missing_ok=True)
    openroad(ROOT / "flow" / "checks.tcl", {"RESULTS": str(results), "REPORT": str(checks),
                                            "ANTENNA_REPORT": str(work / "antenna.rpt"),
                                            "PLACEMENT_MARKERS": str(markers)}, work / "checks.log")

    drc = read_route_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antenna, placement = read_checks(checks, markers)

    for corner, values in corners.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.4f}")
    worst = worst_slacks(corners)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"placement_failures = {placement}")
    print(f"violations = {drc + antenna + placement}")
    print(f"flow_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(f"logic_flow: {error}")
