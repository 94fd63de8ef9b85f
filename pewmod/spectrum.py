"""In-band SNDR of a bitstream with a coherent tone, under a 4-term Blackman-Harris window."""

from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

# A coherent tone under this window falls in its own bin and three on each side, and so does DC.
LOBE = 3
BAND_HZ = 500.0


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    band_bins: int        # bins from DC to the band edge, less the DC bins; the signal's bins included
    signal_hz: float


def coherent_frequency(target_hz, samples, fclk_hz):
    """The odd bin nearest `target_hz`: a whole, odd number of cycles in the record."""
    resolution = fclk_hz / samples
    cycles = 2 * int(round((target_hz / resolution - 1) / 2)) + 1
    return max(cycles, 1) * resolution


def power_spectrum(record):
    """One-sided |FFT|^2 of the windowed record, bins 0 to n/2."""
    window = blackmanharris(len(record), sym=False)
    return np.abs(np.fft.rfft(record * window)) ** 2


def sndr(record, fclk_hz, signal_hz, band_hz=BAND_HZ):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 256:
        raise ValueError("the record must be one-dimensional, of 256 samples or more")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    resolution = fclk_hz / len(record)
    signal_bin = signal_hz / resolution
    if abs(signal_bin - round(signal_bin)) > 1e-6:
        raise ValueError(f"{signal_hz} Hz is not coherent with {len(record)} samples at {fclk_hz} Hz")
    signal_bin = int(round(signal_bin))
    edge_bin = int(np.floor(band_hz / resolution + 1e-9))
    if edge_bin > len(record) // 2:
        raise ValueError("the band reaches past half the sampling rate")
    if signal_bin - LOBE <= LOBE or signal_bin + LOBE > edge_bin:
        raise ValueError(f"the tone at {signal_hz} Hz and its window lobe must lie inside the band, clear of DC")

    power = power_spectrum(record)
    band = power[LOBE + 1:edge_bin + 1]
    signal = power[signal_bin - LOBE:signal_bin + LOBE + 1].sum()
    noise = band.sum() - signal
    if noise <= 0:
        raise ValueError("no noise in the band")
    return Spectrum(sndr_db=float(10 * np.log10(signal / noise)), band_bins=len(band),
                    signal_hz=float(signal_bin * resolution))
