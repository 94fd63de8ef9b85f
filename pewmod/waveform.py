"""Reading ngspice wrdata records and sampling them at clock edges."""

import numpy as np


def read_wrdata(path, names):
    """Columns of a wrdata file (time, value pairs for each vector) as {name: (time, value)}."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable record ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns for {names}, found {table.shape[1]} "
                         f"in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the record holds a value that is not finite")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    return np.interp(at, time, value)
