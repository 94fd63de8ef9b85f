import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pewmod import characterise

CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
HEADER = f""".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_{{section}}
.temp 0
"""
# one 25.77 um cap_cmim at typical and 27 C: 1.5 fF/um2 area, 0.04 fF/um perimeter
UNIT_25 = 1.5e-15 * 25.77 ** 2 + 4e-17 * 4 * 25.77
UNIT_9 = 1.5e-15 * 9.08 ** 2 + 4e-17 * 4 * 9.08
TYPICAL = {"carea": 1.5e-15, "cjsw": 4e-17, "tc1": 3.6e-6, "tc2": 2e-9, "tnom": 27.0}


def cells():
    return characterise.read_cells((CASES / "char_cells.spice").read_text())


def test_spice_numbers():
    assert characterise.spice_number("25.77u") == pytest.approx(25.77e-6)
    assert characterise.spice_number("2meg") == 2e6
    assert characterise.spice_number("40E-18") == 4e-17
    assert characterise.spice_number("0.004p") == pytest.approx(4e-15)
    with pytest.raises(ValueError):
        characterise.spice_number("cap_carea")


def test_kit_cap_model_at_corners():
    typical = characterise.kit_cap_model(HEADER.format(section="typ"), PDK_ROOT)
    best = characterise.kit_cap_model(HEADER.format(section="bcs"), PDK_ROOT)
    worst = characterise.kit_cap_model(HEADER.format(section="wcs_mismatch"), PDK_ROOT)
    assert typical == pytest.approx(TYPICAL)
    assert best["carea"] == pytest.approx(0.9 * 1.5e-15)
    assert worst["carea"] == pytest.approx(1.1 * 1.5e-15)
    assert best["cjsw"] == worst["cjsw"] == pytest.approx(4e-17)
    with pytest.raises(characterise.CharacterisationError):
        characterise.kit_cap_model(".temp 27\n", PDK_ROOT)


def test_cmim_value_and_temperature():
    assert characterise.cmim_farads(25.77, 25.77, TYPICAL, 27) == pytest.approx(UNIT_25, rel=1e-9)
    hot = characterise.cmim_farads(25.77, 25.77, TYPICAL, 70)
    assert hot / UNIT_25 == pytest.approx(1 + 3.6e-6 * 43 + 2e-9 * 43 ** 2, rel=1e-9)


def test_cell_sources():
    found = cells()
    assert found["integ1"]["source"] == "extracted"
    assert found["integ2"]["source"] == "schematic"
    assert "FBP" in found["integ1"]["ports"] and len(found["integ1"]["ports"]) == 27


def test_integrator_capacitors_known():
    found = cells()
    first, sides = characterise.integrator_capacitors(found["integ1"], TYPICAL, 27)
    # P side: one unit and 2 fF of coupling; N side: one unit (tp-bn coupling is neither)
    assert sides["cs"]["P"] == pytest.approx(UNIT_25 + 2e-15)
    assert sides["cs"]["N"] == pytest.approx(UNIT_25)
    assert first["cs"] == pytest.approx(UNIT_25 + 1e-15)
    assert first["ci"] == pytest.approx(8 * UNIT_25 + 2e-15)
    assert first["cd"] == 0
    second, _ = characterise.integrator_capacitors(found["integ2"], TYPICAL, 27)
    assert second["cs"] == pytest.approx(4 * UNIT_9)
    assert second["cd"] == pytest.approx(UNIT_9)
    assert second["cs"] / second["ci"] == pytest.approx(0.5)
    assert second["cd"] / second["ci"] == pytest.approx(0.125)


def test_integrator_without_ci_fails():
    cell = cells()["integ1"]
    cell["elements"] = [words for words in cell["elements"] if "SUMP" not in words[1:3]]
    with pytest.raises(characterise.CharacterisationError):
        characterise.integrator_capacitors(cell, TYPICAL, 27)


def test_ota_devices_leave_out_switches_and_dummies():
    found = cells()
    assert [name for name, _ in characterise.ota_devices(found["integ1"])] == ["X12", "X13", "X14", "X16"]
    assert characterise.ota_devices(found["integ2"]) == [("XMINP", "sg13_lv_nmos"), ("XMINN", "sg13_lv_nmos")]


def test_noise_control_names_devices():
    text = characterise.noise_control("ota2", [("XMINP", "sg13_lv_nmos"), ("XMPCP", "sg13_lv_pmos")])
    assert "onoise_n.xdut.xminp.nsg13_lv_nmos^2" in text
    assert "ota_output + onoise_n.xdut.xmpcp.nsg13_lv_pmos^2" in text
    assert "alterparam vt_v2p=$int_v2p" in text and "v(f2p)" in text
    assert text.startswith(".control") and text.endswith(".endc")


LOG = """Note: Starting dynamic gmin stepping
snap_int            =  5.353200e-01
ib1_na = 199
gain_db = 69.5
pm_deg = 86.9626
pm_ugf_khz = 572.27
out_range_mv = 575.77
"""


def test_log_figures():
    found = characterise.figures(LOG, ["gain_db", "pm_ugf_khz", "ib1_na", "snap_int"], "case")
    assert found == {"gain_db": 69.5, "pm_ugf_khz": 572.27, "ib1_na": 199.0, "snap_int": 0.53532}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("gain_db = 69.5\n", ""), "no figure gain_db"),
    (LOG + "gain_db = 70.1\n", "different values"),
    (LOG.replace("69.5", "nan"), "nan"),
    (LOG.replace("69.5", "69.5dB"), "not a number"),
])
def test_log_figure_missing_or_garbled_fails(text, message):
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.figures(text, ["gain_db"], "case")


def test_run_errors_are_found():
    for text in ("Error on line 12", "doAnalyses: TRAN:  Timestep too small; time = 1e-6",
                 "ERROR: no open-loop gain", "Error: no such plot named noise1"):
        assert characterise.ERRORS.search("Note: fine\n" + text + "\n")
    assert not characterise.ERRORS.search("Note: Starting dynamic gmin stepping\nWarning: vdd\n")


def test_assembled_deck(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench title\n.param a=1\n.control\nop\n.endc\n.end\n")
    text = characterise.assemble("characterise bench", "/h.spice", "/c.spice", characterise.deck_body(deck),
                                 [".param vdd=1.08"], [".control", "echo more", ".endc"])
    lines = text.splitlines()
    assert lines[:3] == ["* characterise bench", ".include /h.spice", ".include /c.spice"]
    assert "* bench title" not in lines
    assert lines[-5:] == [".param vdd=1.08", ".control", "echo more", ".endc", ".end"]
    assert lines.count(".end") == 1
    deck.write_text("* no end\n.param a=1\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.deck_body(deck)


def test_corner_parameters():
    lines = characterise.corner_parameter_lines({"SIGNOFF_VDD": "1.32", "SIGNOFF_TEMP": "70", "SIGNOFF_SEED": "3",
                                                 "SIGNOFF_VDDIO": "3.0", "SIGNOFF_CAP": "bcs"})
    assert lines == [".param vdd=1.32", ".param vddio=3"]


def test_noise_fit_known():
    frequency = np.logspace(0, 7, 71)
    psd = 8e-15 * (1 + 2500 / frequency)
    white, corner = characterise.fit_noise(frequency, psd)
    assert white == pytest.approx(8e-15, rel=0.01)
    assert corner == pytest.approx(2500, rel=0.01)


def test_noise_fit_garbled_fails():
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_noise(frequency, -8e-15 * np.ones_like(frequency))
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_noise(frequency, 8e-15 * (1 + frequency / 1e3))
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_noise(frequency[:30], 8e-15 * (1 + 2500 / frequency[:30]))


def transfer(time, start, initial, final, kick, rate, tau):
    """A transfer step as the integrators make it: a jump against the step, a ramp, then settling."""
    direction = np.sign(final - initial)
    peak = initial - direction * kick
    ramp_end = start + (abs(final - peak) - rate * tau) / rate
    value = np.full_like(time, initial)
    ramping = (time >= start) & (time < ramp_end)
    value[ramping] = peak + direction * rate * (time[ramping] - start)
    settling = time >= ramp_end
    value[settling] = final - direction * rate * tau * np.exp(-(time[settling] - ramp_end) / tau)
    return value


def test_slew_known():
    period = 1 / 128e3
    time = np.arange(0, 4 * period, 20e-9)
    value = np.zeros_like(time)
    falling = (time >= 2.5 * period) & (time < 3.5 * period)
    value[falling] = transfer(time[falling], 2.5 * period, 0.0, -0.15, 0.3, 2.7e5, 0.3e-6)
    rising = time >= 3.5 * period
    value[rising] = transfer(time[rising], 3.5 * period, -0.15, 0.0, 0.3, 1.3e5, 0.3e-6)
    rising, falling = characterise.slews(time, value, period, clocks=(2, 3))
    assert rising == pytest.approx(1.3e5, rel=0.02)
    assert falling == pytest.approx(2.7e5, rel=0.02)


def test_slew_without_steps_fails():
    period = 1 / 128e3
    time = np.arange(0, 4 * period, 20e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.slews(time, np.zeros_like(time), period, clocks=(2, 3))


def test_high_time_known():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where((time % 4e-6) < 1.5e-6, 1.2, 0.0)
    assert characterise.high_time(time, value, 0.6, after=3e-6) == pytest.approx(1.5e-6, abs=2e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.high_time(time, np.zeros_like(time), 0.6, after=0)


def test_nominal_parameter_set_is_complete():
    """tests/cases/model_params_nominal.json is a hand-typed nominal set (not a simulation result)."""
    nominal = json.loads((CASES / "model_params_nominal.json").read_text())
    missing = [key for key in characterise.REQUIRED_KEYS if key not in nominal]
    assert missing == []
    assert set(nominal["source"]) == {"integ1", "integ2", "comp", "bias", "clkgen"}
    assert nominal["a1"] == pytest.approx(nominal["cs1_f"] / nominal["ci1_f"])


def test_command_without_netlist_fails(tmp_path):
    environ = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_CORNER="tt_1v20_27c",
                   SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, "-m", "pewmod.characterise"], env=environ, capture_output=True,
                            text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "characterise:" in result.stderr
    assert not (tmp_path / "params.json").exists()
