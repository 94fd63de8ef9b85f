"""Bitstream figures: triangular-weighted averages of the decisions against the input.

The loop's signal transfer is z^-2, so decision y[n] follows input u[n-2]. A triangular weight over 128
decisions suppresses the quantisation noise, which the loop pushes to high frequency, far better than a
flat average of the same length.
"""

import numpy as np

WINDOW = 128
STF_DELAY = 2


def triangular_weights(length=WINDOW):
    """Weights 1, 2, ..., n/2, n/2, ..., 1, normalised to a sum of one."""
    if length < 2 or length % 2:
        raise ValueError("the window must be an even number of decisions")
    half = np.arange(1, length // 2 + 1, dtype=float)
    weights = np.concatenate([half, half[::-1]])
    return weights / weights.sum()


def weighted_mean(values, start=0, length=WINDOW):
    values = np.asarray(values, dtype=float)
    if start < 0 or start + length > len(values):
        raise ValueError(f"a window of {length} from {start} needs {start + length} values, there are {len(values)}")
    return float(np.dot(triangular_weights(length), values[start:start + length]))


def track_error_pct_fs(bits, inputs, delay=STF_DELAY, length=WINDOW):
    """Worst |weighted bits - weighted input| over every window position, in % of full scale.

    bits are +-1 decisions and inputs the differential input over full scale, one per clock, the input
    taken in the same clock as the decision; the input is shifted by `delay` clocks before comparison.
    """
    bits, inputs = _checked(bits, inputs)
    last = len(bits) - length
    if last < delay:
        raise ValueError(f"{len(bits)} decisions are too few for a window of {length} after a delay of {delay}")
    errors = [weighted_mean(bits, start, length) - weighted_mean(inputs, start - delay, length)
              for start in range(delay, last + 1)]
    return 100.0 * float(np.max(np.abs(errors)))


def dc_error_pct_fs(bits, level, length=WINDOW):
    """|weighted mean of the first `length` decisions - level| in % of full scale."""
    bits, _ = _checked(bits, np.zeros(len(bits)))
    return 100.0 * abs(weighted_mean(bits, 0, length) - level)


def _checked(bits, inputs):
    bits = np.asarray(bits, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if bits.ndim != 1 or bits.shape != inputs.shape:
        raise ValueError("bits and inputs must be one-dimensional and of one length")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("decisions must be +1 or -1")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the input holds a value that is not finite")
    return bits, inputs


def ideal_loop(inputs, a1=1 / 8, c2=1 / 2, d2=1 / 8):
    """The architecture's difference equations, for reference bitstreams."""
    v1 = v2 = 0.0
    bits = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        bits[n] = 1.0 if v2 >= 0 else -1.0
        v1, v2 = v1 + a1 * (u - bits[n]), v2 + c2 * v1 - d2 * bits[n]
    return bits
