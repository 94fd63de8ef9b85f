"""mod_sine post script: the bitstream against the input, both sampled at phi1d's falling edges.

Prints track_err_pct_fs, the worst triangular-weighted error over every 128-decision window after READY,
with the input delayed two clocks (the loop's STF is z^-2), the settled v1/v2 peaks (held values at the
sampling edges) and their instantaneous spikes during the charge transfers.
"""

import os
import sys
from pathlib import Path

import numpy as np

from pewmod import bitstream, waveform, whole_circuit

COLUMNS = ["p1d", "inp", "inn", "bs", "ready", "v1p", "v1n", "v2p", "v2n"]
FULL_SCALE = 0.6
CLOCK_PERIOD = 1 / 128e3


def decisions(record, vdd):
    """(bits, inputs over full scale, sample times) at each phi1d falling edge after READY."""
    half = vdd / 2
    time, ready = record["ready"]
    rises = waveform.crossings(time, ready, half, rising=True)
    if not len(rises):
        raise ValueError("READY never rose")
    edges = waveform.crossings(*record["p1d"], half, rising=False)
    edges = edges[edges > rises[0]]
    bits = np.where(waveform.sample(*record["bs"], edges) > half, 1.0, -1.0)
    inputs = (waveform.sample(*record["inp"], edges) - waveform.sample(*record["inn"], edges)) / FULL_SCALE
    return bits, inputs, edges, rises[0]


def peaks_mv(record, edges, start):
    """Settled peaks of v1 and v2 (held values at phi1d's falling edges) and instantaneous spikes, in mV."""
    time = record["v1p"][0]
    v1 = record["v1p"][1] - record["v1n"][1]
    v2 = record["v2p"][1] - record["v2n"][1]
    keep = time > start
    settled = [1e3 * np.max(np.abs(waveform.sample(time, v, edges))) for v in (v1, v2)]
    spikes = [1e3 * np.max(np.abs(v[keep])) for v in (v1, v2)]
    return settled, spikes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = waveform.read_wrdata(folder / "mod_sine.txt", COLUMNS)
    bits, inputs, edges, ready = decisions(record, vdd)
    falls = waveform.crossings(*record["ready"], vdd / 2, rising=False)
    if len(falls[falls > ready]):
        raise ValueError(f"READY fell at {falls[falls > ready][0] * 1e6:.3f} us, after rising")
    error = bitstream.track_error_pct_fs(bits, inputs)
    (v1_peak, v2_peak), (v1_spike, v2_spike) = peaks_mv(record, edges, ready)
    print(f"decisions = {len(bits)}")
    print(f"track_err_pct_fs = {error:.4f}")
    print(f"v1_peak_mv = {v1_peak:.1f}")
    print(f"v2_peak_mv = {v2_peak:.1f}")
    print(f"v1_spike_mv = {v1_spike:.1f}")
    print(f"v2_spike_mv = {v2_spike:.1f}")
    text = (folder / "run.log").read_text(errors="replace")
    if not whole_circuit.direct(text):
        raise ValueError("the power-down operating point did not converge directly (see run.log)")
    print("op_direct = 1")
    cpu, points = whole_circuit.cost(text, record["ready"][0][-1])
    print(f"cpu_s_per_clock = {cpu:.3f}")
    print(f"points_per_clock = {points:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"mod_sine post: {error}")
