import numpy as np
import pytest

from pewmod import bitstream

CLOCK = 128e3


def sine(frequency, count, phase=0.3, amplitude=0.7071):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / CLOCK + phase)


def test_weights_are_triangular_and_normalised():
    weights = bitstream.triangular_weights(8)
    assert np.allclose(weights * 20, [1, 2, 3, 4, 4, 3, 2, 1])
    with pytest.raises(ValueError):
        bitstream.triangular_weights(7)


def test_ideal_loop_tracks_a_slow_sine_to_about_0p15_pct():
    inputs = sine(250, 600)
    bits = bitstream.ideal_loop(inputs)
    error = bitstream.track_error_pct_fs(bits[200:], inputs[200:])
    assert 0.08 < error < 0.25


def test_one_clock_slip_moves_the_figure():
    inputs = sine(250, 600)
    bits = bitstream.ideal_loop(inputs)[200:]
    aligned = bitstream.track_error_pct_fs(bits, inputs[200:])
    slipped = bitstream.track_error_pct_fs(bits, inputs[200:], delay=1)
    late = bitstream.track_error_pct_fs(bits[1:], inputs[200:-1])
    assert slipped > 3 * aligned
    assert late > 3 * aligned


def test_inverted_bits_fail_by_far():
    inputs = sine(250, 600)
    bits = bitstream.ideal_loop(inputs)[200:]
    assert bitstream.track_error_pct_fs(-bits, inputs[200:]) > 20


def test_worst_window_is_taken_in_either_order():
    bits = np.ones(400)
    big_first = np.ones(400)
    big_first[100:120] = 0.5
    big_first[250:270] = 0.8
    big_last = np.ones(400)
    big_last[100:120] = 0.8
    big_last[250:270] = 0.5
    alone = np.ones(400)
    alone[250:270] = 0.5
    expected = bitstream.track_error_pct_fs(bits, alone)
    assert expected > 5
    assert bitstream.track_error_pct_fs(bits, big_first) == pytest.approx(expected, rel=1e-9)
    assert bitstream.track_error_pct_fs(bits, big_last) == pytest.approx(expected, rel=1e-9)


def test_dc_level_is_recovered():
    bits = bitstream.ideal_loop(np.full(400, 0.4))
    assert bitstream.dc_error_pct_fs(bits[20:], 0.4) < 0.5
    assert bitstream.dc_error_pct_fs(bits[20:], -0.4) > 70


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        bitstream.track_error_pct_fs(np.full(300, 0.5), np.zeros(300))
    with pytest.raises(ValueError):
        bitstream.track_error_pct_fs(np.ones(300), np.full(300, np.nan))
    with pytest.raises(ValueError):
        bitstream.track_error_pct_fs(np.ones(100), np.zeros(100))
    with pytest.raises(ValueError):
        bitstream.track_error_pct_fs(np.ones(300), np.zeros(299))
