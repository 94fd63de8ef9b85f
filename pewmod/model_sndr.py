"""model_sndr: SNDR of the model at -3 dBFS in the band, with block parameters from the run's corner.

In a sign-off run the parameter set comes from the characterisation of the run's cells; --params reads a
parameter file instead.
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from pewmod import model, spectrum

DECISIONS = 2**16
AMPLITUDE_DBFS = -3.0
TARGET_HZ = 120.0
SEED = 1


def measure(params, folder, decisions=DECISIONS, amplitude_dbfs=AMPLITUDE_DBFS, seed=SEED, ideal=False):
    simulator = model.Model(folder)
    signal_hz = spectrum.coherent_frequency(TARGET_HZ, decisions, params["fclk_hz"])
    start = time.monotonic()
    run = simulator.run(params, model.Sine(amplitude_dbfs, signal_hz), decisions, seed, ideal=ideal)
    seconds = time.monotonic() - start
    return spectrum.sndr(run.bits, params["fclk_hz"], signal_hz), run, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_sndr")
    parser.add_argument("--params", type=Path, help="a parameter file in place of the characterisation")
    parser.add_argument("--folder", type=Path, help="where the model is compiled and run")
    arguments = parser.parse_args(argv)

    if arguments.params:
        folder = arguments.folder or Path("build/model")
        params = model.load_params(arguments.params)
    else:
        if not arguments.folder and "SIGNOFF_DIR" not in os.environ:
            raise ValueError("SIGNOFF_DIR is not set: outside a sign-off run, give --params")
        folder = arguments.folder or Path(os.environ["SIGNOFF_DIR"])
        from pewmod import characterise
        params = model.check_params(characterise.measure(folder))
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        print("\n".join(characterise.report(params)))

    result, run, seconds = measure(params, folder)
    print(model.sources_line(params))
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"signal_hz = {result.signal_hz:.4f}")
    print(f"band_bins = {result.band_bins}")
    print(f"decisions = {len(run.bits)}")
    print(f"v1_peak_mv = {1e3 * run.v1_peak_v:.1f}")
    print(f"v2_peak_mv = {1e3 * run.v2_peak_v:.1f}")
    print(f"model_run_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ImportError, KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(f"model_sndr: {type(error).__name__}: {error}")
