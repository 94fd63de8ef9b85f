"""The datasheet's transistor plots, drawn from the records that the sign-off runs leave in their folders.

    python3 -m pewmod.figures wake RUN_FOLDER OUT.png    wake-up on transistors (wake's wake_record.txt)
    python3 -m pewmod.figures ramp RUN_FOLDER OUT.png    comparator ramp record (comp_ramp_record.txt)
"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from pewmod import waveform
from pewmod.comp_ramp_post import RECORD as RAMP_RECORD, RecordError, read_record

WAKE_RECORD = "wake_record.txt"
WAKE_COLUMNS = ["pd", "bok", "rst", "ready", "bs", "v1", "v2", "idd"]

# recorded runs are signed as: deck bench, corner, sample
RUN_FOLDER = re.compile(r"(?P<bench>[a-z0-9_]+)/(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?/?$")


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def run_label(folder):
    """'bench, corner' (and the sample) from a run folder's path, for the plot's title."""
    found = RUN_FOLDER.search(str(Path(folder).resolve()))
    if not found:
        raise ValueError(f"{folder}: not a run folder (BENCH/CORNER)")
    label = f"{found['bench']}, {found['corner']}"
    return label + (f", mismatch sample {found['sample']}" if found["sample"] else "")


def vdd_of(folder):
    """The supply of the run, from the .param line that signoff writes into a deck bench's run.sp, or into
    the header that a command bench (comp_ramp) includes."""
    decks = [Path(folder) / name for name in ("run.sp", "header.spice") if (Path(folder) / name).is_file()]
    if not decks:
        raise ValueError(f"{folder}: no run.sp or header.spice to read the supply from")
    deck = decks[0]
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", deck.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{deck}: no .param vdd line")
    return float(found[1])


def wake(folder, out):
    record = waveform.read_wrdata(Path(folder) / WAKE_RECORD, WAKE_COLUMNS)
    vdd = vdd_of(folder)
    time = record["pd"][0] * 1e6
    pyplot = _pyplot()
    figure, (logic, loop, supply) = pyplot.subplots(3, 1, sharex=True, figsize=(6.0, 5.0),
                                                   gridspec_kw={"height_ratios": [1.3, 1, 1]})

    # logic levels, stacked
    for offset, name in enumerate(("pd", "bok", "rst", "ready")):
        logic.plot(time, record[name][1] / vdd + 1.4 * (3 - offset), linewidth=0.8)
        logic.text(time[0] - 1, 1.4 * (3 - offset) + 0.3, name.upper(), ha="right", va="center")
    logic.set_yticks([])
    logic.set_title(f"Wake-up on transistors ({run_label(folder)}; integ1 extracted)")

    loop.plot(time, 1e3 * record["v1"][1], linewidth=0.6, label="v1")
    loop.plot(time, 1e3 * record["v2"][1], linewidth=0.6, label="v2")
    loop.set_ylabel("differential (mV)")
    loop.legend(loc="upper left")

    # the source's branch current is negative while it feeds the macro; averaged over whole clocks
    clock_us = 1e6 / 128e3
    edges = np.arange(0.0, time[-1], clock_us)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (record["idd"][1][1:] + record["idd"][1][:-1]))))
    average = -1e6 * np.diff(np.interp(edges, time, charge)) / clock_us
    supply.step(edges[:-1], average, where="post", color="black", linewidth=0.8)
    supply.set_ylabel("supply current,\nclock average (uA)")
    supply.set_yscale("log")
    supply.set_xlabel("time (us)")
    supply.set_xlim(0, min(time[-1], 140))

    figure.tight_layout()
    figure.savefig(out, dpi=110)


def printed_figures(path):
    """name = number lines of a log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no log")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^([a-z0-9_]+) = ([-+0-9.eE]+)\s*$", path.read_text(errors="replace"))}


def ramp(folder, out):
    directions, injected_mv = read_record(Path(folder) / RAMP_RECORD, vdd_of(folder))
    # the estimator's figures: command.log since comp_ramp runs as a command, post.log before
    logs = [Path(folder) / name for name in ("command.log", "post.log") if (Path(folder) / name).is_file()]
    estimate = printed_figures(logs[0] if logs else Path(folder) / "command.log")
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(5.0, 3.2))
    for name, marker in (("rise", "o"), ("fall", "s")):
        decisions, levels = directions[name]
        points = axis.plot(levels, decisions.mean(axis=0), marker, markersize=2.5, linestyle="none",
                           label=f"{name} ({decisions.shape[0]} passes)")
        try:
            sigma, crossing = estimate[f"sigma_{name}_mv"], estimate[f"crossing_{name}_mv"]
        except KeyError as missing:
            raise ValueError(f"{folder}: no {missing.args[0]} in the run's log") from None
        axis.plot(levels, ndtr((levels - crossing) / sigma), color=points[0].get_color(), linewidth=0.8,
                  label=f"estimator: sigma {sigma:.3f} mV")
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("share of decisions 1")
    axis.set_title(f"Comparator ramp record ({run_label(folder)})\n"
                   f"injected sigma {injected_mv:.3f} mV, a .noise estimate", fontsize=8)
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


PLOTS = {"wake": wake, "ramp": ramp}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in PLOTS:
        raise ValueError(f"usage: python3 -m pewmod.figures {{{','.join(PLOTS)}}} RUN_FOLDER OUT.png")
    kind, folder, out = arguments
    if not Path(folder).is_dir():
        raise ValueError(f"{folder}: no such run folder")
    PLOTS[kind](folder, out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, RecordError) as error:
        sys.exit(f"figures: {error}")
