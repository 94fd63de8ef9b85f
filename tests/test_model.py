"""Tests of the real-number model and its driver. tests/cases/model_params_nominal.json is a hand-typed
nominal parameter set (OTA gain, unity-gain frequency and output range from the ota1_loop and ota2_loop
prints at tt_1v20_27c; slew, noise and timing typed in as estimates), not a characterisation's output."""

import json
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from pewmod import bitstream, model, spectrum
from pewmod.model import DC, Model, Sine

ROOT = model.ROOT
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.json"
FCLK = 128e3
PERIOD = 1 / FCLK
PD_RELEASE_S = 10e-6
# two synchroniser flops, N_RST = 3 clocks of RST, then READY one clock later
READY_CLOCKS = 2 + 3 + 1

STEP_BENCH = r"""
`timescale 1ns / 1ps
module integrator_step;
    logic phi1 = 1'b0, phi2 = 1'b0, RST = 1'b0;
    real gain_db, ugf_hz, slew, ktc_v2, noise_v2, corner_hz, ratio, x, out;
    int transfers;
    pewmod_integrator #(.STREAM(1)) dut (
        .phi1(phi1), .phi2(phi2), .RST(RST), .ideal(1'b0), .x(x), .dac(0.0),
        .k_in(ratio), .k_dac(0.0), .ratio(ratio), .ktc_v2(ktc_v2),
        .gain_db(gain_db), .ugf_hz(ugf_hz), .slew_pos_v_per_s(slew), .slew_neg_v_per_s(slew),
        .clip_v(1.0e9), .noise_v2_per_hz(noise_v2), .flicker_corner_hz(corner_hz),
        .fclk_hz(128.0e3), .t_settle_s(3.87e-6), .seed(5), .out(out));
    initial begin
        void'($value$plusargs("gain_db=%f", gain_db));
        void'($value$plusargs("ugf_hz=%f", ugf_hz));
        void'($value$plusargs("slew=%f", slew));
        void'($value$plusargs("ktc_v2=%f", ktc_v2));
        void'($value$plusargs("noise_v2=%f", noise_v2));
        void'($value$plusargs("corner_hz=%f", corner_hz));
        void'($value$plusargs("ratio=%f", ratio));
        void'($value$plusargs("x=%f", x));
        void'($value$plusargs("transfers=%d", transfers));
        repeat (transfers) begin
            #30.5 phi1 = 1'b1;
            #3870 phi1 = 1'b0;
            #41 phi2 = 1'b1;
            #3870 phi2 = 1'b0;
            #1 $display("state = %.15e", dut.state);
        end
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def nominal():
    return model.load_params(NOMINAL)


@pytest.fixture(scope="module")
def step_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    (folder / "integrator_step.sv").write_text(STEP_BENCH)
    executable = folder / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "integrator_step", "-o", str(executable), str(folder / "integrator_step.sv"),
                    str(ROOT / "model" / "pewmod.sv"), str(ROOT / "rtl" / "pewmod_seq.sv")], check=True)

    def run(transfers, gain_db=200.0, ugf_hz=1e9, slew=1e12, ktc_v2=0.0, noise_v2=0.0, corner_hz=0.0, ratio=0.125, x=0.0):
        result = subprocess.run(["vvp", "-n", str(executable), f"+gain_db={gain_db}", f"+ugf_hz={ugf_hz}",
                                 f"+slew={slew}", f"+ktc_v2={ktc_v2}", f"+noise_v2={noise_v2}", f"+corner_hz={corner_hz}",
                                 f"+ratio={ratio}",
                                 f"+x={x}", f"+transfers={transfers}"], capture_output=True, text=True, check=True)
        values = [float(line.split()[-1]) for line in result.stdout.splitlines() if line.startswith("state = ")]
        assert len(values) == transfers
        return np.array(values)

    return run


def test_ideal_loop_sqnr(simulator, nominal):
    samples = 2**16
    signal_hz = spectrum.coherent_frequency(120.0, samples, FCLK)
    run = simulator.run(nominal, Sine(-3.0, signal_hz), samples, seed=1, ideal=True)
    assert spectrum.sndr(run.bits, FCLK, signal_hz).sndr_db == pytest.approx(83.6, abs=1.0)
    # v1 and v2 peak near 0.38 and 0.36 of full scale in the ideal loop
    assert run.v1_peak_v / 0.6 == pytest.approx(0.38, abs=0.03)
    assert run.v2_peak_v / 0.6 == pytest.approx(0.37, abs=0.03)


def test_ideal_mode_is_the_difference_equations(simulator, nominal):
    # Input samples at each CLK fall; the loop starts from zero at the clock on which RST fell, one clock
    # before READY, and its first decision there is not recorded.
    decisions = 2000
    signal_hz = 250.0
    run = simulator.run(nominal, Sine(-3.0, signal_hz), decisions, seed=1, ideal=True)
    ready_clock = round((PD_RELEASE_S + run.wake_us * 1e-6 - PERIOD / 4) / PERIOD)
    clocks = ready_clock - 1 + np.arange(decisions + 1)
    inputs = 10 ** (-3 / 20) * np.sin(2 * np.pi * signal_hz * (PERIOD / 4 + clocks * PERIOD + PERIOD / 2))
    expected = bitstream.ideal_loop(inputs)[1:]
    assert np.array_equal(run.bits, expected)


def test_nominal_run_is_seeded(simulator, nominal):
    signal_hz = spectrum.coherent_frequency(120.0, 4096, FCLK)
    first = simulator.run(nominal, Sine(-3.0, signal_hz), 4096, seed=4)
    again = simulator.run(nominal, Sine(-3.0, signal_hz), 4096, seed=4)
    other = simulator.run(nominal, Sine(-3.0, signal_hz), 4096, seed=5)
    assert np.array_equal(first.bits, again.bits)
    assert not np.array_equal(first.bits, other.bits)


@pytest.mark.parametrize("level", [0.4, -0.4])
def test_agreement_figure_follows_the_level(simulator, nominal, level):
    assert model.agreement_figure(simulator, nominal, level, seed=1) == pytest.approx(level, abs=0.01)


def test_power_down_and_wake_up(simulator, nominal):
    run = simulator.run(nominal, DC(0.2), 64, seed=1)
    assert run.pd_high_edges == 0
    assert run.ready_clocks == READY_CLOCKS
    # READY rises on the sixth CLK rise after BOK, which comes t_bok after PD falls
    bok = PD_RELEASE_S + nominal["t_bok_s"]
    first_rise = np.ceil((bok - PERIOD / 4) / PERIOD) * PERIOD + PERIOD / 4
    assert run.wake_us * 1e-6 == pytest.approx(first_rise + (READY_CLOCKS - 1) * PERIOD - PD_RELEASE_S, abs=1e-9)
    later = dict(nominal, t_bok_s=nominal["t_bok_s"] + 2 * PERIOD)
    assert simulator.run(later, DC(0.2), 64, seed=1).wake_us == pytest.approx(run.wake_us + 2e6 * PERIOD, abs=1e-3)


def test_finite_gain_gives_the_leaky_pole(step_bench):
    ratio, gain_db, x = 0.125, 40.0, 0.1
    a0 = 10 ** (gain_db / 20)
    values = step_bench(40, gain_db=gain_db, ratio=ratio, x=x)
    steps = np.diff(np.concatenate([[0.0], values]))
    assert steps[0] == pytest.approx(ratio * x / (1 + (1 + ratio) / a0), rel=1e-9)
    assert steps[1:] / steps[:-1] == pytest.approx(np.full(39, 1 - ratio / a0), rel=1e-9)
    assert values[-1] < 40 * ratio * x * 0.99


def test_settling_and_slewing(step_bench):
    ratio, x = 0.125, 0.4
    tau = 1 / (2 * np.pi * 200e3)
    first = step_bench(1, ugf_hz=200e3, ratio=ratio, x=x)[0]
    assert first == pytest.approx(ratio * x * (1 - np.exp(-3.87e-6 / tau)), rel=1e-6)
    slewed = step_bench(1, slew=1e4, ratio=ratio, x=x)[0]
    assert slewed == pytest.approx(1e4 * 3.87e-6, rel=1e-6)
    negative = step_bench(1, slew=1e4, ratio=ratio, x=-x)[0]
    assert negative == pytest.approx(-1e4 * 3.87e-6, rel=1e-6)


def test_noise_per_transfer(step_bench):
    ktc_v2 = 1e-8
    steps = np.diff(step_bench(4000, ktc_v2=ktc_v2))
    assert np.var(steps) == pytest.approx(ktc_v2, rel=0.1)
    # OTA white noise: ratio * v_n kept, v_n over (pi/2) ugf
    noise_v2, ugf_hz, ratio = 1e-14, 1e6, 0.5
    steps = np.diff(step_bench(4000, ugf_hz=ugf_hz, noise_v2=noise_v2, ratio=ratio))
    assert np.var(steps) == pytest.approx(ratio**2 * noise_v2 * np.pi / 2 * ugf_hz, rel=0.1)


def test_flicker_noise_density(step_bench):
    # kept noise ratio * v_n: S fc / f plus the white part, S (pi/2) ugf a sample; the clip is far off
    noise_v2, corner_hz, ratio, ugf_hz = 1e-14, 1e8, 0.5, 1e9
    steps = np.diff(step_bench(2**15, noise_v2=noise_v2, corner_hz=corner_hz, ratio=ratio, ugf_hz=ugf_hz))
    frequency, density = signal.welch(steps, fs=FCLK, nperseg=2**13)
    band = (frequency > 20) & (frequency < 2000)
    expected = ratio**2 * noise_v2 * (corner_hz / frequency[band] + np.pi / 2 * ugf_hz * 2 / FCLK)
    offset_db = np.mean(10 * np.log10(density[band] / expected))
    assert offset_db == pytest.approx(0.0, abs=1.0)


def test_parameter_set_checks(nominal):
    for change in ({"a1": "0.125"}, {"ota1_gain_db": float("nan")}, {"cs1_f": -1e-12}, {"a1": 0.25},
                   {"source": dict(nominal["source"], comp="measured")}, {"sample": 1.5}, {"t_phi2_s": 4e-6}):
        with pytest.raises(ValueError):
            model.check_params(dict(nominal, **change))
    for key in ("ota2_clip_v", "source", "corner", "t_bok_s"):
        broken = dict(nominal)
        del broken[key]
        with pytest.raises(ValueError, match=key):
            model.check_params(broken)


def test_model_refuses_a_missing_or_garbled_plusarg(simulator, nominal):
    arguments = [f"+{key}={float(nominal[key])!r}" for key in model.NUMBERS]
    common = ["+seed=1", "+decisions=8", "+stimulus=dc", "+level=0", f"+bits={simulator.folder / 'unused.txt'}"]
    for broken in ([a for a in arguments if not a.startswith("+ota2_clip_v=")],
                   [a if not a.startswith("+c2=") else "+c2=half" for a in arguments]):
        result = subprocess.run(["vvp", "-n", str(simulator.executable)] + broken + common, capture_output=True, text=True)
        assert result.returncode != 0
        assert "ota2_clip_v is missing" in result.stdout or "c2 is not a number" in result.stdout


def test_model_sndr_fails_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "params.json"
    garbled.write_text(NOMINAL.read_text().replace('"a1": 0.125', '"a1": "one eighth"'))
    for path in (garbled, tmp_path / "missing.json"):
        result = subprocess.run([sys.executable, "-m", "pewmod.model_sndr", "--params", str(path), "--folder", str(tmp_path)],
                                capture_output=True, text=True, cwd=ROOT)
        assert result.returncode != 0
        assert "sndr_db" not in result.stdout
    truncated = tmp_path / "truncated.json"
    truncated.write_text(NOMINAL.read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        model.load_params(truncated)
    assert json.loads(NOMINAL.read_text())["a1"] == 0.125
