import numpy as np
import pytest

from pewmod import ramp_noise

SIGMA = 1.0
THRESHOLD = 0.13


def noise(kind, rng, shape):
    """Zero-mean noise of standard deviation SIGMA."""
    if kind == "gaussian":
        return rng.normal(0.0, SIGMA, shape)
    if kind == "logistic":
        return rng.logistic(0.0, SIGMA * np.sqrt(3) / np.pi, shape)
    if kind == "uniform":
        return rng.uniform(-np.sqrt(3) * SIGMA, np.sqrt(3) * SIGMA, shape)
    if kind == "student5":
        return rng.standard_t(5, shape) * SIGMA * np.sqrt(3 / 5)
    raise ValueError(kind)


def comparator(kind="gaussian", step=0.2, passes=400, seed=1, falling=False, threshold=THRESHOLD,
               low=-5.0, high=5.0):
    """A synthetic comparator on a ramp from low to high (or back): decisions (passes x levels), levels."""
    rng = np.random.default_rng(seed)
    count = int(round((high - low) / step))
    levels = low + step * (np.arange(count) + 0.5)
    if falling:
        levels = levels[::-1]
    decisions = (levels + noise(kind, rng, (passes, count)) > threshold).astype(int)
    return decisions, levels


# 400 passes leave about 2% of scatter on sigma, so 6% catches a factor of sqrt(2) or 2 with room
SIGMA_TOLERANCE = 0.06
CROSSING_TOLERANCE = 0.03


@pytest.mark.parametrize("kind", ["gaussian", "logistic", "uniform"])
def test_known_sigma_and_crossing(kind):
    sigma, crossing = ramp_noise.estimate(*comparator(kind))
    assert sigma == pytest.approx(SIGMA, rel=SIGMA_TOLERANCE)
    assert crossing == pytest.approx(THRESHOLD, abs=CROSSING_TOLERANCE)


def test_halved_slope_gives_the_same_sigma():
    sigma, crossing = ramp_noise.estimate(*comparator(step=0.1, seed=2))
    assert sigma == pytest.approx(SIGMA, rel=SIGMA_TOLERANCE)
    assert crossing == pytest.approx(THRESHOLD, abs=CROSSING_TOLERANCE)


def test_falling_ramp_gives_the_same_figures():
    sigma, crossing = ramp_noise.estimate(*comparator(falling=True, seed=3))
    assert sigma == pytest.approx(SIGMA, rel=SIGMA_TOLERANCE)
    assert crossing == pytest.approx(THRESHOLD, abs=CROSSING_TOLERANCE)


def test_scaled_input_scales_sigma():
    decisions, levels = comparator(seed=4)
    sigma, crossing = ramp_noise.estimate(decisions, 1e-3 * levels)
    assert sigma == pytest.approx(1e-3 * SIGMA, rel=SIGMA_TOLERANCE)
    assert crossing == pytest.approx(1e-3 * THRESHOLD, abs=1e-3 * CROSSING_TOLERANCE)


def test_noiseless_comparator():
    decisions, levels = comparator(passes=1)
    noiseless = (levels > THRESHOLD).astype(int)
    sigma, crossing = ramp_noise.estimate(noiseless, levels)
    assert sigma == 0
    # the crossing lies halfway between the last 0 and the first 1
    assert crossing == pytest.approx(0.2, abs=1e-12)


def test_inverted_output_is_refused():
    decisions, levels = comparator(seed=5)
    with pytest.raises(ramp_noise.RampError, match="inverted"):
        ramp_noise.estimate(1 - decisions, levels)


def test_ramp_that_stops_inside_the_transition_is_refused():
    decisions, levels = comparator(high=1.0, seed=6)
    with pytest.raises(ramp_noise.RampError, match="truncated"):
        ramp_noise.estimate(decisions, levels)


def test_ramp_cut_at_one_and_a_half_sigma_is_refused_at_four_passes():
    decisions, levels = comparator(passes=4, high=1.5, seed=12)
    with pytest.raises(ramp_noise.RampError, match="truncated"):
        ramp_noise.estimate(decisions, levels)


def accepted(records):
    count = 0
    for decisions, levels in records:
        try:
            ramp_noise.estimate(decisions, levels)
            count += 1
        except ramp_noise.RampError:
            pass
    return count


@pytest.mark.parametrize("kind", ["gaussian", "student5"])
def test_cut_ramps_at_four_passes_are_refused(kind):
    # a fixed 2% share of wrong decisions at the ends took 32 of 200 such records
    records = [comparator(kind, passes=4, high=1.5, seed=seed) for seed in range(400)]
    assert accepted(records) <= 4


@pytest.mark.parametrize("kind", ["gaussian", "student5"])
def test_complete_ramps_at_one_pass_are_accepted(kind):
    # the fixed share refused 38 of 1600 with Student-t(5) noise
    records = [comparator(kind, passes=1, low=-6.0, high=6.0, seed=seed) for seed in range(1600)]
    assert accepted(records) >= 1600 - 16


@pytest.mark.parametrize("kind", [
    "gaussian",
    pytest.param("student5", marks=pytest.mark.xfail(strict=True, reason=(
        "8 of 1600 one-pass records read sigma over twice its value (Student-t(5) scatters it by 39% "
        "at one pass) and so reach less than 3 of their own sigma"))),
])
def test_every_complete_ramp_at_one_pass_is_accepted(kind):
    records = [comparator(kind, passes=1, low=-6.0, high=6.0, seed=seed) for seed in range(1600)]
    assert accepted(records) == 1600


def test_complete_ramps_at_twenty_passes_are_accepted():
    records = [comparator("student5", passes=20, seed=seed) for seed in range(200)]
    assert accepted(records) == 200


def directions(seed, passes, rise_threshold=THRESHOLD, fall_threshold=THRESHOLD):
    rise = comparator(passes=passes, seed=seed, threshold=rise_threshold)
    fall = comparator(passes=passes, seed=seed + 50_000, threshold=fall_threshold, falling=True)
    return (*rise, *fall)


@pytest.mark.parametrize("passes", [4, 20])
def test_standard_errors_match_the_scatter(passes):
    # 300 records of 20 passes scatter sigma by 7% and the shift by 0.10 sigma; the jackknife errors,
    # as root mean squares, must agree within 15%, which catches a factor of 2 or of sqrt(n - 1)
    results, errors = [], []
    for seed in range(300):
        record = directions(1000 + seed, passes)
        results.append(ramp_noise.rise_fall(*record))
        errors.append(ramp_noise.standard_errors(*record))
    results, errors = np.array(results), np.array(errors)
    for field in ("sigma_rise", "sigma_fall", "shift", "crossing_rise"):
        index = ramp_noise.RampFigures._fields.index(field)
        scatter = np.std(results[:, index])
        assert np.sqrt(np.mean(errors[:, index] ** 2)) == pytest.approx(scatter, rel=0.15), field


def test_identical_passes_have_no_error():
    decisions, levels = comparator(passes=1, seed=13)
    rise = (np.repeat(decisions, 3, axis=0), levels)
    fall = (rise[0][:, ::-1], levels[::-1])
    errors = ramp_noise.standard_errors(*rise, *fall)
    assert np.all(np.array(errors) == 0)


def test_standard_errors_need_two_passes_in_both_directions():
    rise_decisions, rise_levels, fall_decisions, fall_levels = directions(14, 4)
    with pytest.raises(ramp_noise.RampError, match="two passes"):
        ramp_noise.standard_errors(rise_decisions[:1], rise_levels, fall_decisions[:1], fall_levels)
    with pytest.raises(ramp_noise.RampError, match="falling"):
        ramp_noise.standard_errors(rise_decisions, rise_levels, fall_decisions[:3], fall_levels)


def test_pass_cut_short_is_refused():
    decisions, levels = comparator(seed=7)
    with pytest.raises(ramp_noise.RampError, match="truncated"):
        ramp_noise.estimate(decisions[:, :-3], levels)


def test_decisions_must_be_bits():
    decisions, levels = comparator(passes=2)
    with pytest.raises(ramp_noise.RampError):
        ramp_noise.estimate(decisions * 1.2, levels)


def test_uneven_levels_are_refused():
    decisions, levels = comparator(passes=2)
    levels = levels.copy()
    levels[10] += 0.05
    with pytest.raises(ramp_noise.RampError, match="constant step"):
        ramp_noise.estimate(decisions, levels)


def hysteresis(width, seed=8):
    """Rising ramp crossing at +width/2, falling ramp at -width/2."""
    rise = comparator(seed=seed, threshold=width / 2)
    fall = comparator(seed=seed + 1, threshold=-width / 2, falling=True)
    return rise, fall


@pytest.mark.parametrize("width", [0.5, -0.5])
def test_shift_has_the_sign_of_the_hysteresis(width):
    rise, fall = hysteresis(width)
    result = ramp_noise.rise_fall(*rise, *fall)
    assert result.shift == pytest.approx(width, abs=2 * CROSSING_TOLERANCE)
    assert result.sigma_rise == pytest.approx(SIGMA, rel=SIGMA_TOLERANCE)
    assert result.sigma_fall == pytest.approx(SIGMA, rel=SIGMA_TOLERANCE)
    assert result.crossing_rise - result.crossing_fall == result.shift


def test_directions_in_the_wrong_order_are_refused():
    rise, fall = hysteresis(0.5)
    with pytest.raises(ramp_noise.RampError, match="rising"):
        ramp_noise.rise_fall(*fall, *rise)


def test_unequal_sigmas_keep_their_directions():
    rise = comparator(seed=10)
    # a comparator of twice the noise, read on a ramp of twice the span and step
    decisions, levels = comparator(seed=11, falling=True)
    fall = (decisions, 2 * levels)
    result = ramp_noise.rise_fall(*rise, *fall)
    assert result.sigma_rise == pytest.approx(SIGMA, rel=SIGMA_TOLERANCE)
    assert result.sigma_fall == pytest.approx(2 * SIGMA, rel=SIGMA_TOLERANCE)
