"""The model's datasheet curves: SNDR against input amplitude, and the output spectrum at -3 dBFS."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal.windows import blackmanharris

from pewmod import model, model_sndr, spectrum

AMPLITUDES_DBFS = np.arange(-80.0, 0.1, 5.0)
# two vvp processes at a time
WORKERS = 2


def sweep(params, folder):
    simulator = model.Model(folder)
    signal_hz = spectrum.coherent_frequency(model_sndr.TARGET_HZ, model_sndr.DECISIONS, params["fclk_hz"])

    def one(amplitude):
        run = simulator.run(params, model.Sine(float(amplitude), signal_hz), model_sndr.DECISIONS, model_sndr.SEED)
        return spectrum.sndr(run.bits, params["fclk_hz"], signal_hz).sndr_db

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return np.array(list(pool.map(one, AMPLITUDES_DBFS)))


def plot_sweep(params, folder, output):
    sndr = sweep(params, folder)
    for amplitude, value in zip(AMPLITUDES_DBFS, sndr):
        print(f"sndr_db at {amplitude:.0f} dBFS = {value:.2f}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(AMPLITUDES_DBFS, sndr, "o-", markersize=3)
    axes.axhline(72, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 500 Hz (dB)")
    axes.set_title(f"Model on the parameters characterised at {params['corner']}, 2^16 decisions", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_spectrum(params, folder, output):
    result, run, _ = model_sndr.measure(params, folder)
    window_sum = np.sum(blackmanharris(len(run.bits), sym=False))
    # a full-scale sine reads 0 dBFS at its bin
    level = 10 * np.log10(spectrum.power_spectrum(run.bits) / (window_sum / 2) ** 2 + 1e-30)
    frequency = np.arange(len(level)) * params["fclk_hz"] / len(run.bits)
    print(f"sndr_db = {result.sndr_db:.2f}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5)
    axes.axvline(spectrum.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 10)
    axes.set_title(f"Model on the parameters characterised at {params['corner']}\n"
                   f"-3 dBFS at {result.signal_hz:.1f} Hz, SNDR {result.sndr_db:.1f} dB", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_plots")
    parser.add_argument("plot", choices=["sweep", "spectrum"])
    parser.add_argument("--params", type=Path, required=True)
    parser.add_argument("--folder", type=Path, default=Path("build/model"))
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    params = model.load_params(arguments.params)
    if arguments.plot == "sweep":
        plot_sweep(params, arguments.folder, arguments.out)
    else:
        plot_spectrum(params, arguments.folder, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(f"model_plots: {error}")
