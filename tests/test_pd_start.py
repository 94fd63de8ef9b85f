"""Every whole-circuit deck starts from the same power-down operating point (pewmod/whole_circuit.py).

The decks are read as text: each independent source is evaluated at t = 0 with the deck's own parameters
at the three sign-off supplies, and every deck but wake's supply-ramp case (which its .control block sets
up after the first case) must hold the same values, include the same nodesets, and keep PD high until its
stimulus has reached its levels.
"""

import math
import re
from pathlib import Path

import pytest

from pewmod import agree, pd_start, whole_circuit

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = (1.08, 1.2, 1.32)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# the macro's pins at t = 0 in power-down, as functions of the supply
START = {"vdd": lambda v: v, "vcm_s": lambda v: v / 2, "vrefp_s": lambda v: v / 2, "vrefn_s": lambda v: v / 2,
         "vinp_s": lambda v: v / 2, "vinn_s": lambda v: v / 2, "vclk": lambda v: 0.0, "vpd": lambda v: v}
# the last time at which any stimulus may still move, against PD's release
STIMULUS_SETTLED_S = 2e-6


NUMBER = r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*"


def number(word, scope):
    """A SPICE number, or a {expression} of numbers and parameters."""
    word = word.strip().lower()
    if word.startswith("{") and word.endswith("}"):
        python = re.sub(r"(?<![\w.])" + NUMBER, lambda m: repr(float(m[1]) * SUFFIX.get(m[2] or "", 1.0)),
                        word[1:-1])
        return float(eval(python, {"__builtins__": {}}, dict(scope)))
    match = re.fullmatch(r"([-+]?)" + NUMBER, word)
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match[1] + match[2]) * SUFFIX.get(match[3] or "", 1.0)


def control_free(text):
    """The deck's netlist part: comments and the .control block left out, continuation lines joined."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = [line for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join(lines).replace("\n+", " ")


def parameters(text, vdd):
    scope = {"vdd": vdd}
    for line in control_free(text).split("\n"):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                scope[name] = number(value, scope)
    return scope


def sources(text, vdd):
    """{source name: (value at t = 0, time of its last change)} for every independent voltage source."""
    scope = parameters(text, vdd)
    found = {}
    for line in control_free(text).split("\n"):
        words = line.split(None, 3)
        if not words[0].lower().startswith("v") or len(words) < 4:
            continue
        spec = words[3].strip()
        shape = re.fullmatch(r"(?i)(pwl|pulse|sin)\s*\((.*)\)", spec)
        if not shape:
            value = number(re.sub(r"(?i)^dc\s+", "", spec), scope)
            found[words[0].lower()] = (value, 0.0)
            continue
        args = [number(word, scope) for word in re.findall(r"\{[^}]*\}|[^\s{}]+", shape[2])]
        kind = shape[1].lower()
        if kind == "pwl":
            times, values = args[0::2], args[1::2]
            assert times[0] == 0, f"{words[0]}: a PWL that does not start at t = 0"
            found[words[0].lower()] = (values[0], times[-1])
        elif kind == "pulse":
            assert args[2] > 0, f"{words[0]}: a pulse that starts moving at t = 0"
            found[words[0].lower()] = (args[0], math.inf)
        else:
            # ngspice's SIN before its delay: VO + VA sin(phase)
            offset, amplitude, delay = args[0], args[1], args[3]
            phase = args[5] if len(args) > 5 else 0.0
            found[words[0].lower()] = (offset + amplitude * math.sin(math.radians(phase)), delay)
    return found, scope


def whole_circuit_decks():
    decks = {"mod_sine": (ROOT / "benches" / "mod_sine.sp").read_text(),
             "wake": (ROOT / "benches" / "wake.sp").read_text()}
    for name, level in agree.LEVELS.items():
        decks[f"agree_{name}"] = agree.DECK.format(name=name, level=level, header="header.spice",
                                                   netlist="cells.spice", top="pewmod.spice",
                                                   nodesets=whole_circuit.NODESETS,
                                                   converting_clocks=agree.CONVERTING_CLOCKS,
                                                   steps=agree.STEPS, loose=agree.LOOSE)
    return decks


@pytest.mark.parametrize("name", sorted(whole_circuit_decks()))
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_every_deck_starts_in_the_same_power_down_state(name, vdd):
    found, _ = sources(whole_circuit_decks()[name], vdd)
    for source, value in START.items():
        assert source in found, f"{name} has no source {source}"
        assert found[source][0] == pytest.approx(value(vdd), abs=1e-12), f"{name}: {source} at t = 0"
    for source, (value, _) in found.items():
        if source not in START:
            assert value == 0, f"{name}: {source} is {value} V at t = 0 (only ammeters may be added)"


@pytest.mark.parametrize("name", sorted(whole_circuit_decks()))
def test_stimulus_settles_while_pd_is_high(name):
    found, scope = sources(whole_circuit_decks()[name], 1.2)
    release = scope["tpd"]
    assert STIMULUS_SETTLED_S < release
    for source, (_, settled) in found.items():
        if source in ("vclk", "vpd", "vdd"):
            continue
        assert settled <= STIMULUS_SETTLED_S, f"{name}: {source} still moves at {settled} s"


@pytest.mark.parametrize("name", sorted(whole_circuit_decks()))
def test_every_deck_takes_the_nodesets(name):
    text = whole_circuit_decks()[name]
    included = re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)
    assert sum(Path(path).name == "pd_start.sp" for path in included) == 1
    if name in ("mod_sine", "wake"):
        assert (ROOT / "benches" / "pd_start.sp").is_file()
    # the nodesets name nets under xdut.xs, which every deck's macro instance must provide
    assert re.search(r"(?im)^xdut\s", control_free(text))
    if name == "wake":
        assert re.search(r"(?im)^xs\s.*pewmod_blocks\s*$", control_free(text))


def test_nodeset_file_is_the_generators():
    text = whole_circuit.NODESETS.read_text()
    assert "generated" in text.split("\n")[0]
    lines = [line for line in text.split("\n") if line and not line.startswith("*")]
    assert len(lines) > 100
    for line in lines:
        assert re.fullmatch(r"\.nodeset v\(xdut\.xs\.[\w.]+\)=(0|\{vdd/2\}|\{vdd\})", line), line


def test_levels_keep_the_rails_and_vcm():
    points = {}
    for corner, vdd in (("tt", 1.2), ("ss", 1.08), ("ff", 1.32)):
        points[corner] = (vdd, {"v(xdut.xs.en)": 0.001, "v(xdut.xs.rst)": vdd - 0.002, "v(xdut.xs.v1p)": vdd / 2,
                                "v(xdut.xs.xclk.s5)": 0.15 * vdd, "v(xdut.xs.xint1.x16.1)": 0.0,
                                "v(vdd)": vdd, "v(n.xdut.xs.xbias.xmn1.nsg13_lv_nmos#gp)": 0.0})
    assert pd_start.levels(points) == {"xdut.xs.en": 0.0, "xdut.xs.rst": 1.0, "xdut.xs.v1p": 0.5}


TABLE = "Initial Transient Solution\n--------------------------\n"


def test_direct_start_is_read_from_the_log():
    assert whole_circuit.direct("Circuit: * deck\n" + TABLE)
    assert not whole_circuit.direct("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + TABLE)
    assert not whole_circuit.direct("Note: Transient op started\nNote: Transient op finished successfully\n" + TABLE)
    assert not whole_circuit.direct("Note: Starting source stepping\n" + TABLE)
    # a later analysis (wake's supply-ramp case) does not count against the first
    assert whole_circuit.direct(TABLE + "Note: Starting dynamic gmin stepping\n" + TABLE)
    with pytest.raises(ValueError):
        whole_circuit.direct("Circuit: * deck\nno transient\n")


def test_cost_reads_the_last_rusage():
    log = ("Transient analysis time = 10.0\nTransient timepoints = 500\n" + TABLE
           + "Transient analysis time = 40.0\nTransient timepoints = 2000\n")
    cpu, points = whole_circuit.cost(log, 10 * whole_circuit.CLOCK_PERIOD)
    assert cpu == pytest.approx(4.0)
    assert points == pytest.approx(200.0)
    with pytest.raises(ValueError):
        whole_circuit.cost(TABLE, 1e-5)


def run_check(folder):
    import os
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "pewmod.whole_circuit", "check", "record.txt"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, cwd=ROOT)


def test_check_prints_the_start_and_the_cost(tmp_path):
    (tmp_path / "run.log").write_text(TABLE + "Transient analysis time = 40.0\nTransient timepoints = 2000\n")
    (tmp_path / "record.txt").write_text(f"0 0\n{10 * whole_circuit.CLOCK_PERIOD!r} 1\n")
    done = run_check(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "op_direct = 1" in done.stdout and "cpu_s_per_clock = 4.000" in done.stdout
    assert "points_per_clock = 200" in done.stdout


def test_check_fails_on_a_stepped_start_or_a_missing_file(tmp_path):
    (tmp_path / "record.txt").write_text("0 0\n1e-5 1\n")
    assert run_check(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + TABLE
                                      + "Transient analysis time = 40.0\nTransient timepoints = 2000\n")
    assert run_check(tmp_path).returncode != 0


STEPS = ROOT / "benches" / "converting_steps.sp"
LOOSE = "reltol=1e-3 trtol=20"
# the decks whose converting clocks run at the looser control from tloose; wake stays at the sign-off setting
LOOSENED = {"mod_sine", "agree_pos", "agree_neg"}


@pytest.mark.parametrize("name", sorted(whole_circuit_decks()))
def test_options_come_from_sign_off_but_for_the_converting_clocks(name):
    """No .option card in a deck; the one option command is the looser control of the converting clocks,
    set after the stop at tloose, in the decks that include the breakpoint windows."""
    text = whole_circuit_decks()[name]
    assert not re.search(r"(?im)^\.options?\b", control_free(text))
    control = re.search(r"(?ims)^\.control\b(.*?)^\.endc\b", text)[1]
    commands = re.findall(r"(?im)^\s*option\s+(.*?)\s*$", control)
    included = [Path(path).name for path in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)]
    if name not in LOOSENED:
        assert not commands and "converting_steps.sp" not in included
        return
    assert commands == [LOOSE] and agree.LOOSE == LOOSE
    assert included.count("converting_steps.sp") == 1
    # READY first, then tloose (unless READY came later), then the option, then the converting clocks
    order = [control.index(mark) for mark in ("stop when v(ready)", "stop when v(loose) > 0.5", "option ",
                                                 "stop when time > $&t_end")]
    assert order == sorted(order)
    assert re.search(r"(?m)^\.save\b.*\bv\(loose\)", text)


def test_converting_steps_touch_nothing_of_the_macro():
    text = STEPS.read_text()
    assert not re.search(r"(?im)^\.options?\b", control_free(text))
    found, _ = sources(".param tclk=7.8125u\n" + text, 1.2)
    assert set(found) == {"vstep0", "vstep1", "vstep2", "vstep3", "vstep4", "vloose"}
    assert all(value == 0 for value, _ in found.values())
    nets = {}
    for line in control_free(text).split("\n"):
        words = line.split()
        if words[0].lower().startswith(("v", "r")):
            assert words[2] == "0", line
            nets.setdefault(words[1].lower(), []).append(words[0].lower()[0])
    # each net is one source into one resistor, and no deck or the macro names it
    assert all(sorted(kinds) == ["r", "v"] for kinds in nets.values())
    macro = (ROOT / "spice" / "pewmod.spice").read_text().lower()
    for net in nets:
        assert not re.search(rf"\b{net}\b", macro)
        for name, deck in whole_circuit_decks().items():
            netlist = control_free(deck).lower()
            mentions = re.findall(rf"(?m)^(?!\.save).*\b{net}\b.*$", netlist)
            assert not mentions, f"{name} connects {net}: {mentions}"


@pytest.mark.parametrize("name", sorted(LOOSENED))
def test_converting_steps_cover_each_clock_edge_after_the_latest_wake_up(name):
    """Corners at most 3 ns apart over the 57 ns after every CLK edge from tloose, and tloose after the
    specification's longest wake-up (100 us from PD's fall), on a rise of the deck's own CLK source."""
    deck = whole_circuit_decks()[name]
    steps = STEPS.read_text()
    # the include's parameters evaluated with the deck's own
    _, scope = sources(deck + "\n" + steps, 1.2)
    tclk, tloose = scope["tclk"], scope["tloose"]
    assert tloose > scope["tpd"] + 100e-6
    # the CLK source's rises and falls, half a period apart, so that windows of period tclk/2 meet both
    clock = re.search(r"(?im)^vclk\s+\S+\s+\S+\s+pulse\s*\((.*)\)", control_free(deck))
    _, _, delay, rise, _, width, period = [number(word, scope) for word in
                                           re.findall(r"\{[^}]*\}|[^\s{}]+", clock[1])]
    assert period == pytest.approx(tclk) and rise + width == pytest.approx(tclk / 2)
    assert ((tloose - delay) / tclk) == pytest.approx(round((tloose - delay) / tclk), abs=1e-9)
    corners = []
    for line in control_free(steps).split("\n"):
        shape = re.search(r"(?i)pulse\s*\((.*)\)", line)
        if shape:
            args = [number(word, scope) for word in re.findall(r"\{[^}]*\}|[^\s{}]+", shape[1])]
            _, _, delay, rise, width, fall, period = args
            assert period == pytest.approx(tclk / 2)
            corners += [delay - tloose + offset for offset in (0, rise, rise + width, rise + width + fall)]
    corners = sorted(corners)
    assert corners[0] == pytest.approx(0, abs=1e-15) and corners[-1] >= 57e-9 - 1e-15
    assert max(b - a for a, b in zip(corners, corners[1:])) <= 3e-9 + 1e-15
