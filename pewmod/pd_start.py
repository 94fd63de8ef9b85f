"""The whole-circuit decks' power-down start: benches/pd_start.sp, written from the power-down point.

    python3 -m pewmod.pd_start write RUNS > benches/pd_start.sp

writes the nodesets from the operating points that benches/pd_op.sp saved at the three sign-off corners
(RUNS: the folder of `make pd-start`'s copies, one subfolder a corner). A net is kept when it is named in
a schematic or a layout label (not a device model's own node) and rests within 3% of VDD of VSS, VCM or
VDD at every corner; its nodeset is that level, written in terms of {vdd}, so that it holds at any
supply. The decks' use of it is in pewmod/whole_circuit.py.
"""

import re
import sys
from pathlib import Path

CORNERS = {"tt_1v20_27c": 1.2, "ss_1v08_0c": 1.08, "ff_1v32_70c": 1.32}
PREFIX = "xdut.xs."
TOLERANCE = 0.03
LEVELS = {0.0: "0", 0.5: "{vdd/2}", 1.0: "{vdd}"}


def read_raw(path):
    """An ngspice ASCII raw file of one point: {vector name: value}."""
    lines = Path(path).read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.split()]
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} values for {count} vectors")
    return dict(zip(names, values))


def levels(points):
    """{net: level as a fraction of VDD} for the nets that rest at VSS, VCM or VDD at every corner.

    points: {corner: (vdd, {vector: value})}.
    """
    corners = list(points)
    nets = [name[2:-1] for name in points[corners[0]][1]
            if name.startswith("v(") and name[2:-1].startswith(PREFIX) and "#" not in name]
    kept = {}
    for net in nets:
        # a device model's internal node ends in a bare number (x16.1); a net of ours has a name
        if re.search(r"\.\d+$", net):
            continue
        fractions = [points[c][1][f"v({net})"] / points[c][0] for c in corners]
        level = min(LEVELS, key=lambda x: max(abs(f - x) for f in fractions))
        if max(abs(f - level) for f in fractions) < TOLERANCE:
            kept[net] = level
    return kept


def nodeset_text(kept, source):
    lines = ["* PEWMOD power-down start: nodesets for the whole-circuit decks (generated, do not edit).",
             "* Written by `make pd-start` (python3 -m pewmod.pd_start write) from the power-down operating",
             f"* points of benches/pd_op.sp at {', '.join(CORNERS)} ({source}).",
             "* Each named net that rests within 3% of VDD of VSS, VCM or VDD at all three corners is set to that",
             "* level; the operating point then converges by Newton's method alone (pewmod/whole_circuit.py)."]
    lines += [f".nodeset v({net})={LEVELS[level]}" for net, level in sorted(kept.items())]
    return "\n".join(lines) + "\n"


def write(runs):
    points = {}
    for corner, vdd in CORNERS.items():
        points[corner] = (vdd, read_raw(Path(runs) / corner / "pd_op.raw"))
    kept = levels(points)
    if not kept:
        raise ValueError("no net rests at a rail or at VCM")
    sys.stdout.write(nodeset_text(kept, f"runs in {runs}"))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["write"] and len(sys.argv) == 3:
            write(sys.argv[2])
        else:
            sys.exit(__doc__)
    except (OSError, StopIteration, ValueError) as error:
        sys.exit(f"pd_start: {error}")
