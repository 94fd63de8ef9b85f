import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests" / "cases" / "comp_ramp_known.txt"
VDD = 1.2

# comp_ramp_known.txt: two passes, 50 levels a direction, 0.05 mV a step, levels +-1.225 mV.
# Rising: ones from step 25 on, with wrong decisions at steps 23 and 26 (pass 0) and 24 and 27
# (pass 1). Zeros = 25 in both passes, so k0 = 24.5 (0 mV) and the wrong decisions lie 1.5 + 1.5 and
# 0.5 + 2.5 steps from it: M = 3 a pass, sigma = 0.05 sqrt(6) = 0.122474 mV.
# Falling, in level order: ones from level 23 on, wrong at 20 and 26 (pass 0), 19 and 25 (pass 1).
# k0 = 22.5 (-0.1 mV), M = 6 a pass, sigma = 0.05 sqrt(12) = 0.173205 mV. Shift = 0.1 mV.
# Both passes give the same figures, so every standard error is 0. Injected sigma: 0.15 mV.
EXPECTED = {
    "sigma_rise_mv": 0.122474,
    "sigma_rise_se_mv": 0.0,
    "sigma_rise_ratio": 0.816497,
    "sigma_fall_mv": 0.173205,
    "sigma_fall_se_mv": 0.0,
    "sigma_fall_ratio": 1.1547,
    "shift_mv": 0.1,
    "shift_signed_mv": 0.1,
    "shift_se_mv": 0.0,
    "crossing_rise_mv": 0.0,
    "crossing_rise_se_mv": 0.0,
    "crossing_fall_mv": -0.1,
    "crossing_fall_se_mv": 0.0,
}


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if vdd is None:
        environment.pop("SIGNOFF_VDD", None)
    else:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "-m", "pewmod.comp_ramp_post"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def place(folder, lines):
    (folder / "comp_ramp_record.txt").write_text("\n".join(lines) + "\n")


def known_lines():
    return KNOWN.read_text().splitlines()


def test_known_record_gives_its_figures(tmp_path):
    shutil.copy(KNOWN, tmp_path / "comp_ramp_record.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == set(EXPECTED)
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, abs=2e-6), name


def set_decision(fields, value):
    fields[5] = f"{value:.8e}"
    fields[6] = f"{value * VDD:.8e}"


def edited(changes):
    """The known record with decisions changed: {(pass, direction, step): decision}."""
    lines = known_lines()
    for number, line in enumerate(lines[1:], start=1):
        fields = line.split()
        key = (int(float(fields[1])), int(float(fields[2])), int(float(fields[3])))
        if key in changes:
            set_decision(fields, changes.pop(key))
            lines[number] = " ".join(fields)
    assert not changes
    return lines


def test_unequal_passes_give_a_standard_error(tmp_path):
    # rising pass 1 with its wrong decisions moved from steps 24 and 27 to 21 and 28: still 25 zeros,
    # so k0 = 24.5, and M = 3 (pass 0) and 7 (pass 1). Pooled: sigma = 0.05 sqrt(10) = 0.158114 mV.
    # Leaving out pass 1: 0.05 sqrt(6) = 0.122474; pass 0: 0.05 sqrt(14) = 0.187083. Jackknife error
    # sqrt(1/2 * 2 * 0.0323045^2) = 0.0323 mV, so the sigma is printed to 0.001 mV.
    place(tmp_path, edited({(1, 1, 24): 0, (1, 1, 27): 1, (1, 1, 21): 1, (1, 1, 28): 0}))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["sigma_rise_mv"] == "0.158"
    assert lines["sigma_rise_se_mv"] == "0.032"
    assert lines["sigma_rise_ratio"] == "1.05"
    # the falling record is untouched and keeps its full digits
    assert lines["sigma_fall_mv"] == "0.173205"


def falling_levels_moved(move_mv):
    """The known record with every falling ramp's level moved by move_mv."""
    lines = known_lines()
    for number, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if float(fields[2]) < 0:
            fields[4] = f"{float(fields[4]) + move_mv:.8e}"
            lines[number] = " ".join(fields)
    return lines


def test_shift_keeps_its_sign_beside_its_magnitude(tmp_path):
    # falling levels raised by 0.2 mV: the falling crossing moves to +0.1 mV, above the rising one
    place(tmp_path, falling_levels_moved(0.2))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["shift_signed_mv"] == pytest.approx(-0.1, abs=2e-6)
    assert values["shift_mv"] == pytest.approx(0.1, abs=2e-6)
    assert values["crossing_fall_mv"] == pytest.approx(0.1, abs=2e-6)


def test_ramps_centred_on_their_own_thresholds(tmp_path):
    # comp_ramp centres the falling ramp on the threshold after a 1: a comparator that repeats its last
    # decision over 70 mV gets falling levels 70 mV below the rising ones, and reads the whole shift
    place(tmp_path, falling_levels_moved(-70))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["shift_signed_mv"] == pytest.approx(70.1, abs=2e-5)
    assert values["shift_mv"] == pytest.approx(70.1, abs=2e-5)
    assert values["crossing_fall_mv"] == pytest.approx(-70.1, abs=2e-5)
    assert values["sigma_fall_mv"] == pytest.approx(EXPECTED["sigma_fall_mv"], abs=2e-5)


def test_one_pass_has_no_standard_error(tmp_path):
    lines = [line for line in known_lines() if not line.split()[1].startswith("1.")]
    place(tmp_path, lines)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "two passes" in done.stderr


def test_record_without_the_injected_sigma_fails(tmp_path):
    lines = [" ".join(line.split()[:7]) for line in known_lines()]
    place(tmp_path, lines)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "expected the columns" in done.stderr


def test_injected_sigma_must_be_one_value(tmp_path):
    lines = known_lines()
    fields = lines[12].split()
    fields[7] = "0.3"
    lines[12] = " ".join(fields)
    place(tmp_path, lines)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "injected sigma" in done.stderr


def test_swapped_directions_fail(tmp_path):
    lines = known_lines()
    swapped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[2] = str(-float(fields[2]))
        swapped.append(" ".join(fields))
    place(tmp_path, swapped)
    assert run_post(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no decision record" in done.stderr


def test_empty_record_fails(tmp_path):
    place(tmp_path, known_lines()[:1])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "empty" in done.stderr


def test_garbled_line_fails(tmp_path):
    lines = known_lines()
    lines[40] = lines[40][:30] + " x" + lines[40][32:]
    place(tmp_path, lines)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "not numbers" in done.stderr


def test_short_line_fails(tmp_path):
    lines = known_lines()
    lines[40] = " ".join(lines[40].split()[:5])
    place(tmp_path, lines)
    assert run_post(tmp_path).returncode != 0


def test_truncated_record_fails(tmp_path):
    place(tmp_path, known_lines()[:-7])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "whole ramp" in done.stderr or "truncated" in done.stderr


def test_undecided_output_fails(tmp_path):
    lines = known_lines()
    fields = lines[30].split()
    fields[6] = "0.55"
    lines[30] = " ".join(fields)
    place(tmp_path, lines)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "between logic levels" in done.stderr


def test_missing_supply_fails(tmp_path):
    shutil.copy(KNOWN, tmp_path / "comp_ramp_record.txt")
    assert run_post(tmp_path, vdd=None).returncode != 0
