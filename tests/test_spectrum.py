import numpy as np
import pytest

from pewmod import bitstream, spectrum

FCLK = 128e3
SAMPLES = 2**16


def tone_and_noise(amplitude, sigma, bin_index, samples=SAMPLES, seed=3):
    generator = np.random.default_rng(seed)
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * bin_index * n / samples + 0.4) + sigma * generator.standard_normal(samples)


@pytest.mark.parametrize("snr_db", [40.0, 60.0])
def test_tone_in_white_noise(snr_db):
    # white noise of variance sigma^2 puts sigma^2 * bins / (n/2) into the band's noise bins
    band_hz = FCLK / 4
    amplitude = 0.5
    result_bins = int(band_hz / (FCLK / SAMPLES)) - spectrum.LOBE
    noise_bins = result_bins - (2 * spectrum.LOBE + 1)
    sigma = np.sqrt(amplitude**2 / 2 / 10 ** (snr_db / 10) * (SAMPLES / 2) / noise_bins)
    record = tone_and_noise(amplitude, sigma, 1001)
    result = spectrum.sndr(record, FCLK, 1001 * FCLK / SAMPLES, band_hz=band_hz)
    assert result.band_bins == result_bins
    assert result.sndr_db == pytest.approx(snr_db, abs=0.5)
    assert result.signal_hz == pytest.approx(1001 * FCLK / SAMPLES)


def test_band_to_500_hz():
    signal_hz = spectrum.coherent_frequency(120.0, SAMPLES, FCLK)
    assert signal_hz == pytest.approx(61 * FCLK / SAMPLES)
    record = tone_and_noise(0.5, 1e-3, 61)
    result = spectrum.sndr(record, FCLK, signal_hz)
    assert result.band_bins == 256 - spectrum.LOBE
    expected = 10 * np.log10(0.5**2 / 2 / (1e-6 * (result.band_bins - 7) / (SAMPLES / 2)))
    assert result.sndr_db == pytest.approx(expected, abs=1.0)


def test_coherent_frequency_is_an_odd_bin():
    for target in (1.0, 119.0, 250.0, 333.3):
        cycles = spectrum.coherent_frequency(target, SAMPLES, FCLK) / (FCLK / SAMPLES)
        assert cycles == pytest.approx(round(cycles)) and round(cycles) % 2 == 1


def test_ideal_loop_quantisation_noise():
    # the architecture's ideal-loop figure: 83.6 dB at -3 dBFS with 2^16 decisions
    signal_hz = spectrum.coherent_frequency(120.0, SAMPLES, FCLK)
    n = np.arange(SAMPLES + 2)
    bits = bitstream.ideal_loop(10 ** (-3 / 20) * np.sin(2 * np.pi * signal_hz * n / FCLK))[2:]
    assert spectrum.sndr(bits, FCLK, signal_hz).sndr_db == pytest.approx(83.6, abs=0.3)


def test_bad_records_fail():
    record = tone_and_noise(0.5, 1e-3, 61)
    with pytest.raises(ValueError, match="coherent"):
        spectrum.sndr(record, FCLK, 120.0)
    with pytest.raises(ValueError, match="inside the band"):
        spectrum.sndr(record, FCLK, 3 * FCLK / SAMPLES)
    with pytest.raises(ValueError, match="inside the band"):
        spectrum.sndr(record, FCLK, 301 * FCLK / SAMPLES)
    broken = record.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        spectrum.sndr(broken, FCLK, 61 * FCLK / SAMPLES)
    with pytest.raises(ValueError, match="one-dimensional"):
        spectrum.sndr(record.reshape(2, -1), FCLK, 61 * FCLK / SAMPLES)
    with pytest.raises(ValueError, match="one-dimensional"):
        spectrum.sndr(record[:100], FCLK, 61 * FCLK / SAMPLES)
