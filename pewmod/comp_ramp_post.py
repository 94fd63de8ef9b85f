"""comp_ramp post script: the decision record through the ramp estimator.

Prints sigma_rise_mv, sigma_fall_mv and shift_mv (the magnitude of the rising crossing less the falling
one), each with its standard error from the pass-to-pass spread, the ratio of each sigma to the one
injected, the signed shift and both crossings. Every figure carries the digits of its standard error.
The sigma is that of the noise injected from the .noise estimate, recovered through the comparator's
decisions, so it is an estimate from .noise too.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from pewmod import ramp_noise

RECORD = "comp_ramp_record.txt"
COLUMNS = ["time", "pass", "direction", "step_index", "level_mv", "decision", "q_v", "sigma_inj_mv"]
LOGIC_MARGIN = 0.2


class RecordError(ValueError):
    """The decision record is missing, empty or garbled."""


def read_record(path, vdd):
    """Rising and falling decisions (passes x levels) with their levels in mV, from the deck's wrdata file,
    and the injected sigma in mV."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no decision record")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != COLUMNS:
        raise RecordError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise RecordError(f"{path}: the record is empty")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path}: a line is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise RecordError(f"{path}: every line needs {len(COLUMNS)} numbers")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the record holds a value that is not finite")
    record = dict(zip(COLUMNS, table.T))

    q_v, decision = record["q_v"], record["decision"]
    undecided = (q_v > LOGIC_MARGIN * vdd) & (q_v < (1 - LOGIC_MARGIN) * vdd)
    if np.any(undecided):
        raise RecordError(f"{path}: Q between logic levels at {np.count_nonzero(undecided)} decisions "
                          f"(first at {record['time'][undecided][0]:.6e} s)")
    if np.any(decision != (q_v > vdd / 2)):
        raise RecordError(f"{path}: a decision disagrees with its Q level")

    injected = record["sigma_inj_mv"]
    if np.any(injected != injected[0]) or not injected[0] > 0:
        raise RecordError(f"{path}: the injected sigma must be one positive value")

    passes = record["pass"]
    if np.any(passes != np.round(passes)) or np.any(np.diff(passes) < 0):
        raise RecordError(f"{path}: pass numbers must be whole and in order")
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path}: decisions out of time order")

    if np.any(np.abs(record["direction"]) != 1):
        raise RecordError(f"{path}: direction must be 1 (rise) or -1 (fall)")
    directions = {}
    for name, sign in (("rise", 1), ("fall", -1)):
        chosen = record["direction"] == sign
        decisions, levels = [], None
        for number in np.unique(passes):
            group = chosen & (passes == number)
            index = record["step_index"][group]
            if len(index) == 0 or np.any(index != np.arange(len(index))):
                raise RecordError(f"{path}: pass {int(number)} {name} is not a whole ramp (steps 0 to n - 1)")
            level = record["level_mv"][group]
            if levels is None:
                levels = level
            elif len(level) != len(levels) or np.max(np.abs(level - levels)) > 1e-6 * np.max(np.abs(levels)):
                raise RecordError(f"{path}: pass {int(number)} {name} has other levels than pass 0: truncated")
            decisions.append(decision[group])
        if levels is None or not len(decisions):
            raise RecordError(f"{path}: no {name} ramp")
        directions[name] = (np.array(decisions), levels)
    return directions, float(injected[0])


def figures(directions, injected_mv):
    """(name, value, standard error) in print order; the errors' own lines have an error of None."""
    record = (*directions["rise"], *directions["fall"])
    result = ramp_noise.rise_fall(*record)
    error = ramp_noise.standard_errors(*record)
    rows = []
    for direction in ("rise", "fall"):
        sigma, sigma_error = getattr(result, f"sigma_{direction}"), getattr(error, f"sigma_{direction}")
        rows += [(f"sigma_{direction}_mv", sigma, sigma_error),
                 (f"sigma_{direction}_se_mv", sigma_error, None),
                 (f"sigma_{direction}_ratio", sigma / injected_mv, sigma_error / injected_mv)]
    rows += [("shift_mv", abs(result.shift), error.shift),
             ("shift_signed_mv", result.shift, error.shift),
             ("shift_se_mv", error.shift, None)]
    for direction in ("rise", "fall"):
        crossing, crossing_error = getattr(result, f"crossing_{direction}"), getattr(error, f"crossing_{direction}")
        rows += [(f"crossing_{direction}_mv", crossing, crossing_error),
                 (f"crossing_{direction}_se_mv", crossing_error, None)]
    return rows


def printed(value, error):
    """The value to the place of its error's second significant digit; an error (None) to two digits."""
    if error is None:
        if not value > 0:
            return "0"
        error = value
    if not error > 0:
        return f"{value:.6g}"
    places = 1 - math.floor(math.log10(error))
    value = round(value, places) + 0.0
    return f"{value:.{places}f}" if places > 0 else f"{value:.0f}"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        rows = figures(*read_record(folder / RECORD, vdd))
    except KeyError:
        print("comp_ramp_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (RecordError, ramp_noise.RampError) as error:
        print(f"comp_ramp_post: {error}", file=sys.stderr)
        return 1
    for name, value, error in rows:
        print(f"{name} = {printed(value, error)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
