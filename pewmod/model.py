"""Driver of the real-number model (model/pewmod.sv) in Icarus: parameter sets, runs, the agreement figure."""

import json
import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pewmod import bitstream

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "pewmod_bench.sv", ROOT / "model" / "pewmod.sv", ROOT / "rtl" / "pewmod_seq.sv"]
EXECUTABLE = "pewmod_model.vvp"

CELLS = ("integ1", "integ2", "comp", "bias", "clkgen")
SOURCE_KINDS = ("schematic", "extracted")
OTA_KEYS = ("gain_db", "ugf_hz", "pm_deg", "slew_pos_v_per_s", "slew_neg_v_per_s", "clip_v",
            "noise_v2_per_hz", "flicker_corner_hz")
NUMBERS = (["temp_c", "vdd", "fclk_hz", "t_phi1_s", "t_phi2_s", "vref_v",
            "cs1_f", "ci1_f", "cs2_f", "ci2_f", "cd2_f", "a1", "c2", "d2"]
           + [f"ota{stage}_{key}" for stage in (1, 2) for key in OTA_KEYS]
           + ["comp_sigma_v", "comp_offset_v", "ib1_a", "ib2_a", "t_bok_s"])
SIGNED = {"temp_c", "comp_offset_v", "comp_sigma_v", "ota1_noise_v2_per_hz", "ota2_noise_v2_per_hz",
          "ota1_flicker_corner_hz", "ota2_flicker_corner_hz", "t_bok_s", "ota1_pm_deg", "ota2_pm_deg"}
RATIOS = {"a1": ("cs1_f", "ci1_f"), "c2": ("cs2_f", "ci2_f"), "d2": ("cd2_f", "ci2_f")}
RATIO_TOLERANCE = 0.02
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def check_params(params):
    """The parameter set, checked: every key present, numbers finite, ratios matching the capacitors."""
    if not isinstance(params, dict):
        raise ValueError("the parameter set must be a JSON object")
    missing = [key for key in ["corner", "sample", "source"] + NUMBERS if key not in params]
    if missing:
        raise ValueError(f"the parameter set lacks {', '.join(missing)}")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ValueError("corner must be a name")
    if isinstance(params["sample"], bool) or not isinstance(params["sample"], int):
        raise ValueError("sample must be an integer")
    source = params["source"]
    if not isinstance(source, dict) or any(source.get(cell) not in SOURCE_KINDS for cell in CELLS):
        raise ValueError(f"source must name one of {SOURCE_KINDS} for each of {', '.join(CELLS)}")
    for key in NUMBERS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{key} is not a finite number: {value!r}")
        if key not in SIGNED and value <= 0:
            raise ValueError(f"{key} must be positive: {value!r}")
        if key in SIGNED - {"temp_c", "comp_offset_v"} and value < 0:
            raise ValueError(f"{key} must not be negative: {value!r}")
    for ratio, (top, bottom) in RATIOS.items():
        expected = params[top] / params[bottom]
        if abs(params[ratio] / expected - 1) > RATIO_TOLERANCE:
            raise ValueError(f"{ratio} = {params[ratio]} does not match {top}/{bottom} = {expected:.5g}")
    if max(params["t_phi1_s"], params["t_phi2_s"]) > 0.5 / params["fclk_hz"]:
        raise ValueError("a phase's high time exceeds half a clock")
    return params


def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    return check_params(params)


def parameter_arguments(params, seed, ideal=False):
    """The plusargs by which pewmod_model reads its parameters: every number of the checked set, the
    seed of its noise and, for the ideal loop, +ideal."""
    params = check_params(params)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2**31 // 7919:
        raise ValueError("the seed must be a small non-negative integer")
    arguments = [f"+{key}={float(params[key])!r}" for key in NUMBERS] + [f"+seed={seed}"]
    if ideal:
        arguments.append("+ideal")
    return arguments


@dataclass(frozen=True)
class DC:
    level: float                   # full-scale units


@dataclass(frozen=True)
class Sine:
    amplitude_dbfs: float
    frequency_hz: float


@dataclass
class Run:
    bits: np.ndarray               # +-1, the first one decided at READY's clock
    v1_peak_v: float
    v2_peak_v: float
    ready_clocks: int              # CLK rises from BOK to READY, both counted
    wake_us: float                 # PD falling to READY rising
    pd_high_edges: int             # clock edges in power-down with BS or READY not low
    log: str


class Model:
    """The model compiled once into `folder`; each run is one vvp process on one thread."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.executable = self.folder / EXECUTABLE
        command = ["iverilog", "-g2012", "-s", "pewmod_bench", "-o", str(self.executable)] + [str(s) for s in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not self.executable.is_file():
            raise RuntimeError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")

    def run(self, params, stimulus, decisions, seed, ideal=False):
        if not isinstance(decisions, int) or decisions < 1:
            raise ValueError("the count of decisions must be a positive integer")
        arguments = parameter_arguments(params, seed, ideal) + [f"+decisions={decisions}"]
        if isinstance(stimulus, DC):
            arguments += ["+stimulus=dc", f"+level={float(stimulus.level)!r}"]
        elif isinstance(stimulus, Sine):
            arguments += ["+stimulus=sine", f"+amplitude_dbfs={float(stimulus.amplitude_dbfs)!r}",
                          f"+frequency_hz={float(stimulus.frequency_hz)!r}"]
        else:
            raise ValueError(f"unknown stimulus {stimulus!r}")

        with tempfile.TemporaryDirectory(dir=self.folder) as scratch:
            bits_path = Path(scratch) / "bits.txt"
            result = subprocess.run(["vvp", "-n", str(self.executable), f"+bits={bits_path}"] + arguments,
                                    capture_output=True, text=True, cwd=scratch)
            log = result.stdout + result.stderr
            if result.returncode != 0 or "end of run" not in result.stdout or re.search(r"(?i)error|warning|fatal", log):
                raise RuntimeError(f"the model run failed (exit {result.returncode}): {log.strip()[-2000:]}")
            text = bits_path.read_text()

        figures = dict(FIGURE.findall(result.stdout))
        digits = "".join(text.split())
        if set(digits) - {"0", "1"} or len(digits) != decisions or int(figures["decisions"]) != decisions:
            raise RuntimeError(f"the model wrote {len(digits)} decisions, {decisions} were asked for")
        bits = np.where(np.frombuffer(digits.encode(), dtype=np.uint8) == ord("1"), 1.0, -1.0)
        return Run(bits=bits, v1_peak_v=float(figures["v1_peak_v"]), v2_peak_v=float(figures["v2_peak_v"]),
                   ready_clocks=int(figures["ready_clocks"]), wake_us=float(figures["wake_us"]),
                   pd_high_edges=int(figures["pd_high_edges"]), log=log)


def sources_line(params):
    """Which of the run's cells were simulated from their schematic and which from their extraction."""
    return "model parameters from: " + ", ".join(f"{cell} {params['source'][cell]}" for cell in CELLS)


def agreement_figure(model, params, level, seed):
    """Triangular-weighted mean of the first 128 decisions after READY at a DC level (full-scale units).

    The transistor benches take BS at each phi1d falling edge after READY rises; READY rises just after a
    CLK rise and that phi1d edge follows half a clock later, so their first decision is the comparator's
    at the CLK rise that raised READY. The model's bench takes BS at each CLK fall while READY is high,
    which is that same decision first.
    """
    run = model.run(params, DC(level), bitstream.WINDOW, seed)
    return bitstream.weighted_mean(run.bits)
