import os
import subprocess
import sys

import numpy as np
import pytest

from pewmod import bitstream, mod_sine_post

VDD = 1.2
CLOCK_PERIOD = 1 / 128e3


def write_record(path, slip=0, decisions=300, ready_clock=10):
    """An ideal-loop run as ngspice's wrdata would write it: phi1d, inputs, BS, READY, v1, v2."""
    count = decisions + ready_clock
    inputs = 0.7071 * np.sin(2 * np.pi * 250 * np.arange(count) * CLOCK_PERIOD + 0.3)
    bits = bitstream.ideal_loop(inputs)
    bits = np.roll(bits, slip)
    rows = []
    for clock in range(count):
        start = clock * CLOCK_PERIOD
        for offset, phase in ((0.01, 1.0), (0.45, 1.0), (0.55, 0.0), (0.99, 0.0)):
            time = start + offset * CLOCK_PERIOD
            ready = VDD if clock >= ready_clock else 0.0
            bs = VDD if bits[clock] > 0 else 0.0
            differential = inputs[clock] * 0.6
            values = [phase * VDD, VDD / 2 + differential / 2, VDD / 2 - differential / 2, bs, ready,
                      0.65, 0.55, 0.62, 0.58]
            rows.append([item for value in values for item in (time, value)])
    np.savetxt(path, np.array(rows))


def test_known_record(tmp_path):
    write_record(tmp_path / "mod_sine.txt")
    record = mod_sine_post.waveform.read_wrdata(tmp_path / "mod_sine.txt", mod_sine_post.COLUMNS)
    bits, inputs, _, _ = mod_sine_post.decisions(record, VDD)
    assert len(bits) >= 290
    assert 0.05 < bitstream.track_error_pct_fs(bits, inputs) < 0.3


def test_slipped_record_moves_the_figure(tmp_path):
    write_record(tmp_path / "mod_sine.txt", slip=1)
    record = mod_sine_post.waveform.read_wrdata(tmp_path / "mod_sine.txt", mod_sine_post.COLUMNS)
    bits, inputs, _, _ = mod_sine_post.decisions(record, VDD)
    assert bitstream.track_error_pct_fs(bits, inputs) > 0.6


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "pewmod.mod_sine_post"], env=environment,
                          capture_output=True, text=True, cwd=os.path.dirname(os.path.dirname(__file__)))


LOG = """Circuit: * mod_sine
Initial Transient Solution
--------------------------
Transient analysis time = 30.0
Transient timepoints = 7000
"""


def test_post_prints_the_figure(tmp_path):
    write_record(tmp_path / "mod_sine.txt")
    (tmp_path / "run.log").write_text(LOG)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figure = float(done.stdout.split("track_err_pct_fs = ")[1].split()[0])
    assert 0.05 < figure < 0.3
    assert "op_direct = 1" in done.stdout
    assert "points_per_clock = " in done.stdout


def test_post_fails_without_a_direct_start(tmp_path):
    write_record(tmp_path / "mod_sine.txt")
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + LOG)
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_the_log(tmp_path):
    write_record(tmp_path / "mod_sine.txt")
    assert run_post(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "mod_sine.txt")
    lines = (tmp_path / "mod_sine.txt").read_text().split("\n")
    lines[50] = "1.0e-5 garbled"
    (tmp_path / "mod_sine.txt").write_text("\n".join(lines))
    assert run_post(tmp_path).returncode != 0


def test_record_without_ready_fails(tmp_path):
    write_record(tmp_path / "mod_sine.txt", ready_clock=10_000, decisions=-9_700)
    assert run_post(tmp_path).returncode != 0
