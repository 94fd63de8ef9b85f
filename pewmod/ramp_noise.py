"""Comparator noise from a slow ramp: the method of "A Comparator Noise Measurement Method Using a Ramp
Signal" (Gendai and Matsuzawa, section 2, eq. 5).

A comparator with threshold t and input noise n decides d_i = 1 when x_i + n > t, for ramp levels
x_i = x_0 + a i. A decision is wrong when it disagrees with the noiseless one: a 1 below the threshold
or a 0 above it. With u = x_i - t, a wrong decision at u has probability P(n > -u) below the threshold
and P(n < -u) above it, so its mean distance from the threshold, summed over the ramp, is

    sum_i |u_i| P(wrong at u_i)  ~  (1/a) * integral over u > 0 of u [P(n < -u) + P(n > u)] du
                                 =  (1/a) * integral over u > 0 of u P(|n| > u) du
                                 =  E[n^2] / (2 a).

The step from P(|n| > u) to E[n^2]/2 is the identity E[Y^2] = 2 * integral of y P(Y > y) dy for Y = |n|.
Each tail alone gives the second moment of its own side of n; only the sum over both tails gives half
the variance, which is where the factor 2 comes from. In units of the step (k = i, k0 = threshold index)
the first moment of the wrong decisions is M = sum |k - k0| wrong_k and

    sigma^2 = 2 a^2 M                                                              (eq. 5)

for any zero-mean noise of finite variance, as long as a is small against sigma (the sum stands for
the integral). Gaussian, logistic and uniform noise all give the same answer.

The threshold index comes from the data: the expected count of zeros on a ramp that starts well below
the threshold is Z = k0 + 1/2 for zero-mean noise, so k0 = mean(Z) - 1/2 over the passes. Taking k0 from
the same decisions makes M a little smaller than at the true threshold, by half the variance of k0 in
steps (about 0.28 sigma / a divided by the number of passes); with 20 passes at a = sigma/5 that is
0.3% of sigma^2, and it is left uncorrected.

A falling ramp is the same measurement read in level order, so both directions go through one
function; the crossing of each direction is returned in input units and their difference is the
shift between directions (hysteresis or memory of the previous decision).

A record cut short of the transition's tails loses the far wrong decisions and reads sigma low. Each
end of the record must therefore lie END_MARGIN of the record's own sigma beyond its own crossing.
Both figures come from the record, so the bound holds for any pass count: a ramp of +-5 sigma is
refused only when the record reads sigma at 5/3 of its value or more, and a ramp cut at +1.5 sigma is
accepted only when it reads sigma at half its value or less. A fixed share of wrong decisions at the
ends does neither (at one pass a single wrong decision exceeds any small share, and at a few passes a
cut end often holds none). In numpy trials, cut at +1.5 sigma with 4 passes, 6 of 2000 Gaussian and 8
of 2000 Student-t(5) records were accepted; complete to +-6 sigma with one pass, 2 of 4000 Gaussian
and 15 of 4000 Student-t(5) records were refused.

The standard errors come from the pass-to-pass spread by the jackknife (leave one pass out of both
directions), which also carries the scatter of each direction's crossing into its sigma.
"""

from collections import namedtuple

import numpy as np

RampFigures = namedtuple("RampFigures", "sigma_rise sigma_fall shift crossing_rise crossing_fall")

GUARD_FRACTION = 0.1
END_MARGIN = 3.0


class RampError(ValueError):
    """The decisions cannot give a noise figure (truncated, inverted or malformed)."""


def _as_passes(decisions, steps):
    array = np.asarray(decisions, dtype=float)
    if array.ndim == 1:
        array = array[np.newaxis, :]
    if array.ndim != 2 or array.shape[0] < 1:
        raise RampError(f"decisions must be one pass or a list of passes, got shape {array.shape}")
    if array.shape[1] != steps:
        raise RampError(f"a pass holds {array.shape[1]} decisions for {steps} ramp levels: truncated record")
    if not np.all((array == 0) | (array == 1)):
        raise RampError("decisions must be 0 or 1")
    return array


def _step(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 8:
        raise RampError("a ramp needs at least 8 levels")
    if not np.all(np.isfinite(levels)):
        raise RampError("ramp levels must be finite")
    differences = np.diff(levels)
    step = np.mean(differences)
    if step == 0 or np.max(np.abs(differences - step)) > 1e-3 * abs(step):
        raise RampError("ramp levels must change by one constant step")
    return levels, step


def _level_order(decisions, levels):
    """Passes and levels in increasing level order, and the step."""
    levels, step = _step(levels)
    passes = _as_passes(decisions, len(levels))
    if step < 0:
        levels, step, passes = levels[::-1], -step, passes[:, ::-1]
    return passes, levels, step


def _crossing_and_moment(passes):
    """Threshold index k0 and first moment M of the wrong decisions about it, a pass."""
    zeros = np.sum(1 - passes, axis=1)
    k0 = np.mean(zeros) - 0.5
    index = np.arange(passes.shape[1])
    wrong = np.where(index < k0, passes, 1 - passes)
    return k0, np.sum(np.abs(index - k0) * wrong) / len(passes)


def estimate(decisions, levels):
    """Noise sigma and mean crossing of one ramp direction, both in the units of levels.

    decisions: one pass (sequence of 0/1) or several passes (passes x levels), in time order.
    levels: the noiseless input at each decision of a pass, in time order, with a constant step
    (increasing for a rising ramp, decreasing for a falling one).

    Raises RampError for a record whose ends lie less than END_MARGIN of its own sigma beyond its
    crossing, or less than one step (truncated), for an output that falls as the input rises
    (inverted: Q and QB swapped, or the inputs), and for malformed input. An inverted output is
    refused rather than flipped, so that a wiring error is never reported as a good figure.
    """
    passes, levels, step = _level_order(decisions, levels)

    guard = max(1, int(round(GUARD_FRACTION * len(levels))))
    low_ones = np.mean(passes[:, :guard])
    high_zeros = np.mean(1 - passes[:, -guard:])
    if low_ones > 0.5 and high_zeros > 0.5:
        raise RampError("the output falls as the input rises: inverted output")

    k0, moment = _crossing_and_moment(passes)
    sigma_steps = np.sqrt(2 * moment)
    below, above = k0 + 0.5, len(levels) - 0.5 - k0
    if min(below, above) < max(1.0, END_MARGIN * sigma_steps):
        reach = min(below, above) / sigma_steps if sigma_steps > 0 else 0.0
        raise RampError(f"the ramp does not span the transition (it reaches {below:.1f} steps below the "
                        f"crossing and {above:.1f} above, {reach:.2f} sigma where {END_MARGIN:g} are needed): "
                        f"truncated record")
    return step * sigma_steps, levels[0] + step * k0


def standard_errors(rise_decisions, rise_levels, fall_decisions, fall_levels):
    """RampFigures of jackknife standard errors over the passes, which both directions must share.

    A pass is left out of both directions at once, so the shift's error holds their correlation. No
    end check is made here: estimate or rise_fall judges the whole record.
    """
    rise, rise_levels, rise_step = _level_order(rise_decisions, rise_levels)
    fall, fall_levels, fall_step = _level_order(fall_decisions, fall_levels)
    count = len(rise)
    if len(fall) != count:
        raise RampError(f"{count} rising passes against {len(fall)} falling ones")
    if count < 2:
        raise RampError("a standard error needs two passes at least")

    rows = []
    for left_out in range(count):
        kept = np.arange(count) != left_out
        row = []
        for passes, levels, step in ((rise, rise_levels, rise_step), (fall, fall_levels, fall_step)):
            k0, moment = _crossing_and_moment(passes[kept])
            row += [step * np.sqrt(2 * moment), levels[0] + step * k0]
        sigma_rise, crossing_rise, sigma_fall, crossing_fall = row
        rows.append([sigma_rise, sigma_fall, crossing_rise - crossing_fall, crossing_rise, crossing_fall])
    rows = np.array(rows)
    spread = np.sqrt((count - 1) / count * np.sum((rows - rows.mean(axis=0)) ** 2, axis=0))
    return RampFigures(*spread)


def rise_fall(rise_decisions, rise_levels, fall_decisions, fall_levels):
    """RampFigures: both sigmas, the shift (rising crossing less falling crossing) and both crossings.

    Each direction is checked against its name, so a rising record given as the falling one is refused.
    """
    if np.mean(np.diff(np.asarray(rise_levels, dtype=float))) <= 0:
        raise RampError("the rising ramp's levels do not increase")
    if np.mean(np.diff(np.asarray(fall_levels, dtype=float))) >= 0:
        raise RampError("the falling ramp's levels do not decrease")
    sigma_rise, crossing_rise = estimate(rise_decisions, rise_levels)
    sigma_fall, crossing_fall = estimate(fall_decisions, fall_levels)
    return RampFigures(sigma_rise, sigma_fall, crossing_rise - crossing_fall, crossing_rise, crossing_fall)
