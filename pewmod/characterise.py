"""Characterisation: the modulator model's parameter set from block simulations at the run's corner.

Run by signoff as a command bench (env SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_SEED). Every simulation is a sequential ngspice run in SIGNOFF_DIR on
the run's models and cell netlists:
- ota1_loop and ota2_loop, the sign-off decks themselves, each followed by a .noise run at the
  integrating phase's held operating point: DC gain, loop unity-gain frequency, phase margin, output
  range, bias currents, input-referred noise;
- slew_ota1 and slew_ota2 (benches/characterise/): the largest transfer step each way; slew_ota1 also
  gives the clkgen phases' high times with both integrators as load;
- comp_point: the comparator's .noise sigma and its offset;
- bias_wake: EN rising to BOK.
Capacitances come from the simulated netlist and the kit's cap_cmim model at the corner.
Writes params.json into SIGNOFF_DIR, prints every figure as `name = number`, and exits non-zero when a
simulation fails or a figure is missing.

A loop deck's run is assembled as signoff assembles a deck bench (run.sp): the run's header and cell
netlist, the deck's own lines less its title and .end, then `.param vdd` and any corner parameter. Its
figures are the deck's own; the noise block comes after the deck's .control block and changes none.
Slew rates are magnitudes, one for the rising and one for the falling differential output. Noise
figures and the comparator's sigma are .noise estimates. ktc1_v2 and ktc2_v2 (added keys) are the
sampled thermal noise of each integrator referred to its input, differential, both phases: 4kT/Cs1 and
4kT(Cs2 + Cd2)/Cs2^2.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from pewmod import waveform

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "characterise"
LOOP_DECKS = {"ota1": ROOT / "benches" / "ota1_loop.sp", "ota2": ROOT / "benches" / "ota2_loop.sp"}

FCLK_HZ = 128e3
VREF_V = 0.6
BOLTZMANN = 1.380649e-23

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|no such vector"
                    r"|no such plot")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# nets that drive switches: a MOS gated by one of them is a switch, not part of an OTA
CONTROLS = {"P1", "P1B", "P1D", "P1DB", "P2", "P2B", "DP", "DPB", "DN", "DNB", "RST", "RSTB"}
# SIGNOFF_ variables that are not corner parameters
NOT_PARAMETERS = {"CORNER", "DIR", "HEADER", "NETLIST", "PROCESS", "SEED", "TEMP", "VDD", "CAP", "RES",
                  "HBT"}
# input-referred noise: the white plateau well below both loops' unity-gain frequency (about 0.5 MHz),
# the flicker part in the signal band
WHITE_BAND_HZ = (20e3, 100e3)
FLICKER_BAND_HZ = (10.0, 500.0)


# the parameter set shared with the model; keys may be added, none renamed
OTA_KEYS = ["gain_db", "ugf_hz", "pm_deg", "slew_pos_v_per_s", "slew_neg_v_per_s", "clip_v", "noise_v2_per_hz",
            "flicker_corner_hz"]
REQUIRED_KEYS = (["corner", "sample", "temp_c", "vdd", "source", "fclk_hz", "t_phi1_s", "t_phi2_s", "vref_v",
                  "cs1_f", "ci1_f", "cs2_f", "ci2_f", "cd2_f", "a1", "c2", "d2"]
                 + [f"{ota}_{key}" for ota in ("ota1", "ota2") for key in OTA_KEYS]
                 + ["comp_sigma_v", "comp_offset_v", "ib1_a", "ib2_a", "t_bok_s"])


class CharacterisationError(RuntimeError):
    pass


# SPICE reading

def spice_number(text):
    """A SPICE value with an optional scale suffix (1.5f, 25.77u, 2meg) as a float."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match[1])
    if match[2]:
        value *= SCALE[match[2].lower()]
    return value


def joined_lines(text):
    """Netlist lines with continuations joined, comments kept as their own lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def read_cells(text):
    """Subcircuits of a cell netlist: {name: {"ports", "elements", "source"}}.

    The source is "extracted" when the comment line just above the .subckt says so (signoff writes
    '* integ1, extracted by Magic'), else "schematic".
    """
    cells = {}
    current = None
    comment = ""
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            source = "extracted" if "extracted" in comment.lower() else "schematic"
            current = {"ports": ports, "elements": [], "source": source}
            cells[name] = current
        elif keyword == ".ends":
            current = None
        elif line.startswith("*"):
            comment = line
            continue
        elif current is not None:
            current["elements"].append(words)
        comment = ""
    return cells


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def mos_devices(cell):
    """MOS instances of a cell: (name, drain, gate, source, model)."""
    devices = []
    for words in cell["elements"]:
        if words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) == 5 and nodes[4].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((words[0], nodes[0], nodes[1], nodes[2], nodes[4].lower()))
    return devices


def ota_devices(cell):
    """An integrator's OTA devices: every MOS not gated by a phase or reset line, dummies left out."""
    found = []
    for name, drain, gate, source, model in mos_devices(cell):
        if gate.upper() in CONTROLS or drain == gate == source:
            continue
        found.append((name, model))
    if not found:
        raise CharacterisationError("no OTA devices in the cell")
    return found


# kit capacitor model

def kit_cap_model(header_text, pdk_root):
    """cap_cmim's area and perimeter capacitance and temperature coefficients at the header's corner.

    Reads the header's .lib of cornerCAP.lib, that section's cap_carea and the file it includes, and
    the cmim_core model there. Returns {"carea": F/um2, "cjsw": F/um, "tc1", "tc2", "tnom"}.
    """
    match = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header_text)
    if not match:
        raise CharacterisationError("the header has no .lib of cornerCAP.lib")
    path = Path(match[1].replace("$PDK_ROOT", str(pdk_root)))
    section = match[2]
    text = path.read_text()
    body = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
    if not body:
        raise CharacterisationError(f"{path}: no section {section}")
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE+\-*/ ]+)$", body[1])
    included = re.search(r"(?im)^\.include\s+(\S+)", body[1])
    if not area or not included:
        raise CharacterisationError(f"{path}: section {section} has no cap_carea or no model file")
    model_text = (path.parent / included[1]).read_text()
    model = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*)\)", model_text)
    if not model:
        raise CharacterisationError(f"{included[1]}: no cmim_core model")
    fields = parameters(model[1].split())
    return {"carea": product(area[1]), "cjsw": spice_number(fields["cjsw"]),
            "tc1": spice_number(fields["tc1"]), "tc2": spice_number(fields["tc2"]),
            "tnom": spice_number(fields["tnom"])}


def product(expression):
    """A product or quotient of plain numbers, as the kit writes its corner scaling (0.9*1.5E-15)."""
    tokens = re.split(r"\s*([*/])\s*", expression.strip())
    value = float(tokens[0])
    for operator, operand in zip(tokens[1::2], tokens[2::2]):
        value = value * float(operand) if operator == "*" else value / float(operand)
    return value


def cmim_farads(width_um, length_um, model, temp_c):
    """One cap_cmim: area and perimeter terms, then the temperature coefficients."""
    nominal = model["carea"] * width_um * length_um + model["cjsw"] * 2 * (width_um + length_um)
    delta = temp_c - model["tnom"]
    return nominal * (1 + model["tc1"] * delta + model["tc2"] * delta ** 2)


def net_pair_capacitance(cell, model, temp_c):
    """Capacitance between each pair of nets of a cell: cap_cmim units plus extracted couplings."""
    pairs = {}
    for words in cell["elements"]:
        nodes = [word for word in words[1:] if "=" not in word]
        kind = words[0][0].lower()
        if kind == "x" and len(nodes) == 3 and nodes[2].lower() == "cap_cmim":
            fields = parameters(words)
            farads = cmim_farads(spice_number(fields["w"]) / 1e-6, spice_number(fields["l"]) / 1e-6, model, temp_c)
            farads *= spice_number(fields.get("m", "1"))
        elif kind == "c" and len(nodes) >= 3:
            farads = spice_number(nodes[2])
        else:
            continue
        first, second = nodes[0].upper(), nodes[1].upper()
        if first == second:
            continue
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + farads
    return pairs


def switched_neighbours(cell):
    """For each net, the nets that a switch (a MOS gated by a phase or reset line) joins it to."""
    neighbours = {}
    for _, drain, gate, source, _ in mos_devices(cell):
        if gate.upper() in CONTROLS:
            drain, source = drain.upper(), source.upper()
            neighbours.setdefault(drain, set()).add(source)
            neighbours.setdefault(source, set()).add(drain)
    return neighbours


def integrator_capacitors(cell, model, temp_c):
    """Cs, Ci and Cd of an integrator, each the mean of its two sides, in farads.

    Ci joins SUMx and FBx. A capacitor with one plate switched to SUMx is a sampling capacitor (Cs) when
    its other plate is switched to that side's input, and a DAC capacitor (Cd) when that plate is switched
    to the references and to neither input.
    """
    pairs = net_pair_capacitance(cell, model, temp_c)
    neighbours = switched_neighbours(cell)
    found = {"cs": {}, "ci": {}, "cd": {}}
    for side in ("P", "N"):
        summing, feedback = f"SUM{side}", f"FB{side}"
        found["ci"][side] = pairs.get(frozenset((summing, feedback)), 0.0)
        cs = cd = 0.0
        for key, farads in pairs.items():
            if len(key) != 2 or summing in key or feedback in key:
                continue
            for top in key:
                bottom = next(iter(key - {top}))
                if summing not in neighbours.get(top, ()):
                    continue
                joined = neighbours.get(bottom, set())
                if f"IN{side}" in joined:
                    cs += farads
                elif joined & {"REFP", "REFN"} and not joined & {"INP", "INN"}:
                    cd += farads
        found["cs"][side] = cs
        found["cd"][side] = cd
    for name in ("cs", "ci"):
        if min(found[name].values()) <= 0:
            raise CharacterisationError(f"no {name} found on one side")
    return {name: (sides["P"] + sides["N"]) / 2 for name, sides in found.items()}, found


# ngspice runs

def corner_parameter_lines(environ):
    """The .param lines signoff appends to a deck: vdd, then any corner parameter (SIGNOFF_<NAME>)."""
    lines = [f".param vdd={float(environ['SIGNOFF_VDD']):g}"]
    for key, value in sorted(environ.items()):
        name = key[len("SIGNOFF_"):]
        if key.startswith("SIGNOFF_") and name not in NOT_PARAMETERS:
            try:
                number = float(value)
            except ValueError:
                continue
            lines.append(f".param {name.lower()}={number:g}")
    return lines


def deck_body(path):
    """A deck's own lines: all but its title line and its final .end."""
    lines = Path(path).read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise CharacterisationError(f"{path}: the deck does not end with .end")
    return lines[1:-1]


def assemble(title, header, netlist, body, parameter_lines, appended=()):
    """A run deck as signoff writes one: models and cells, the deck's lines, the run's parameters."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *body, *parameter_lines, *appended,
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """One ngspice run in folder; returns its log and CPU seconds. A failed run raises."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    content = log.read_text(errors="replace")
    found = ERRORS.search(content)
    if code != 0 or found:
        raise CharacterisationError(f"ngspice failed on {name} (exit {code}): "
                                    f"{found[0].strip() if found else 'see ' + log.name}")
    return content, cpu


def figures(text, names, where):
    """Figures printed as `name = number` in a log; a missing, repeated-unequal or non-finite one raises."""
    values = {}
    for name, value in FIGURE.findall(text):
        values.setdefault(name, []).append(value)
    result = {}
    for name in names:
        if name not in values:
            raise CharacterisationError(f"{where}: no figure {name}")
        try:
            numbers = {float(value) for value in values[name]}
        except ValueError:
            raise CharacterisationError(f"{where}: {name} is not a number ({values[name][0]})") from None
        if len(numbers) != 1:
            raise CharacterisationError(f"{where}: {name} printed with different values {sorted(numbers)}")
        number = numbers.pop()
        if not math.isfinite(number):
            raise CharacterisationError(f"{where}: {name} is {number}")
        result[name] = number
    return result


# noise

NOISE_CONTROL = """.control
* appended: input-referred noise of {ota} at the integrating phase's held operating point
alterparam mode=1
alterparam rtie=1e9
{alters}
* clkgen's latch started at the state the held clock sets, as in the deck's held points
alterparam clkstart=1
reset
op
let op_off = (abs(v(cmc) - $int_cmc) gt 0.01) or (abs(v({out}p)-v({out}n) - $int_{out}p + $int_{out}n) gt 0.01)
let op_off = op_off or (abs(v({out}p)+v({out}n) - $int_{out}p - $int_{out}n) gt 0.02)
if op_off
  echo "ERROR: noise point off the switched steady state"
  quit 1
end
* Loop gain T (Tian) and feedback factor beta (summing nodes over feedback plates) on the noise grid.
* A source vn at the OTA's input reaches the closed loop's output as vn T / (beta (1 + T)), so the
* output noise times |beta (1 + T) / T|^2 is the noise at the OTA's differential input. The OTA's gain
* under voltage injection is no substitute: the injection leaves the feedback plates unloaded.
alter vzp acmag=0.5
alter vzn acmag=0.5
ac dec 10 1 10meg
let tv = -(v({out}p)-v({out}n))/(v({fb}p)-v({fb}n))
let beta = (v(sump)-v(sumn))/(v({fb}p)-v({fb}n))
set vplot = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 10 1 10meg
let ia = i(vzp)-i(vzn)
let ti = ia/(1-ia)
let loop = ({{$vplot}}.tv*ti-1)/({{$vplot}}.tv+ti+2)
let refer = mag({{$vplot}}.beta*(1+1/loop))^2
set aplot = $curplot
alter izp acmag=0
alter izn acmag=0
alter vzp acmag=1
* the OTA's devices only: switches, ties and sources are left out
noise v({out}p,{out}n) vzp dec 10 1 10meg 1
setplot previous
{sums}
let ota_input = ota_output*{{$aplot}}.refer
wrdata {ota}_noise.txt ota_input
.endc"""

NOISE_NODES = {
    "ota1": {"out": "v1", "fb": "f1", "nodes": ["sump", "sumn", "cmc", "v1p", "v1n", "sum2p", "sum2n", "cmc2",
                                                "v2p", "v2n"]},
    "ota2": {"out": "v2", "fb": "f2", "nodes": ["sump", "sumn", "cmc", "v2p", "v2n"]},
}


def noise_control(ota, devices):
    """The .control block appended to a loop deck for its OTA's noise; devices: (name, model) in xdut."""
    setting = NOISE_NODES[ota]
    alters = "\n".join(f"alterparam vt_{node}=$int_{node}" for node in setting["nodes"])
    terms = [f"onoise_n.xdut.{name.lower()}.n{model}" for name, model in devices]
    sums = [f"let ota_output = {terms[0]}^2"] + [f"let ota_output = ota_output + {term}^2" for term in terms[1:]]
    return NOISE_CONTROL.format(ota=ota, alters=alters, out=setting["out"], fb=setting["fb"], sums="\n".join(sums))


def fit_noise(frequency, psd, white_band=WHITE_BAND_HZ, flicker_band=FLICKER_BAND_HZ):
    """White level and flicker corner of an input-referred density S(f) = white (1 + corner / f).

    white + flicker / f is fitted by least squares of the relative error over two bands: white_band, the
    plateau below the loop's unity-gain frequency, and flicker_band, the signal band.
    Returns (white in V^2/Hz, corner in Hz).
    """
    frequency = np.asarray(frequency, float)
    psd = np.asarray(psd, float)
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise CharacterisationError("a noise density is not positive and finite")
    chosen = np.zeros(len(frequency), bool)
    for low, high in (white_band, flicker_band):
        inside = (frequency >= low) & (frequency <= high)
        if inside.sum() < 3:
            raise CharacterisationError(f"only {inside.sum()} noise points in {low:g} to {high:g} Hz")
        chosen |= inside
    f, s = frequency[chosen], psd[chosen]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    if white <= 0 or flicker <= 0:
        raise CharacterisationError(f"noise fit without a white and a flicker part ({white:g}, {flicker:g})")
    return float(white), float(flicker / white)


# slew and phases

def step_slew(time, value, start, stop):
    """Slew rate of one transfer step between start and stop (V/s, signed).

    The output first jumps against the step (the summing node's jump through Ci), then ramps to its final
    value. The rate is the secant between 10% and 50% of the way from that extreme to the final value,
    where the OTA delivers its full current.
    """
    chosen = (time >= start) & (time <= stop)
    t, v = time[chosen], value[chosen]
    if len(t) < 10:
        raise CharacterisationError(f"only {len(t)} points in the step from {start:g} s")
    final = v[-1]
    initial = v[0]
    rising = final > initial
    peak_index = int(np.argmin(v) if rising else np.argmax(v))
    peak = v[peak_index]
    span = final - peak
    if abs(span) < 1e-3:
        raise CharacterisationError(f"no step from {start:g} s (span {span:g} V)")
    after_t, after_v = t[peak_index:], v[peak_index:]
    times = []
    for share in (0.1, 0.5):
        found = waveform.crossings(after_t, after_v, peak + share * span, rising)
        if len(found) == 0:
            raise CharacterisationError(f"the step from {start:g} s never reaches {share:.0%} of its way")
        times.append(found[0])
    return 0.4 * span / (times[1] - times[0])


def slews(time, value, period, clocks):
    """Slew rates of the rising and of the falling transfers in the phi2 of each clock listed, each the
    slowest of its direction, as magnitudes (V/s)."""
    rates = [step_slew(time, value, (clock + 0.5) * period, (clock + 1) * period) for clock in clocks]
    rising = [rate for rate in rates if rate > 0]
    falling = [-rate for rate in rates if rate < 0]
    if not rising or not falling:
        raise CharacterisationError(f"steps of one sign only: {rates}")
    return min(rising), min(falling)


def high_time(time, value, level, after):
    """From the first rising crossing of level after a time to the falling one after it."""
    rise = waveform.crossings(time, value, level, True)
    rise = rise[rise > after]
    if len(rise) == 0:
        raise CharacterisationError(f"no rising edge after {after:g} s")
    fall = waveform.crossings(time, value, level, False)
    fall = fall[fall > rise[0]]
    if len(fall) == 0:
        raise CharacterisationError(f"no falling edge after {rise[0]:g} s")
    return float(fall[0] - rise[0])


# the parts

class Run:
    """One characterisation: the run's files and environment, the CPU time of each part."""

    def __init__(self, folder, environ):
        self.folder = Path(folder)
        self.environ = environ
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp_c = float(environ["SIGNOFF_TEMP"])
        self.parameter_lines = corner_parameter_lines(environ)
        self.cells = read_cells(Path(self.netlist).read_text())
        self.cpu = {}

    def run(self, name, deck, appended=(), part=None):
        text = assemble(f"characterise {name}", self.header, self.netlist, deck_body(deck),
                        self.parameter_lines, appended)
        log, cpu = simulate(self.folder, name, text)
        self.cpu[part or name] = self.cpu.get(part or name, 0.0) + cpu
        return log

    def cell(self, name):
        if name not in self.cells:
            raise CharacterisationError(f"{self.netlist}: no cell {name}")
        return self.cells[name]

    def loop(self, ota, cell):
        devices = ota_devices(self.cell(cell))
        log = self.run(f"{ota}_loop", LOOP_DECKS[ota], appended=noise_control(ota, devices).splitlines())
        found = figures(log, ["gain_db", "pm_deg", "pm_ugf_khz", "out_range_mv", "ib1_na", "ib2_na"], f"{ota}_loop")
        record = waveform.read_wrdata(self.folder / f"{ota}_noise.txt", ["psd"])
        white, corner = fit_noise(*record["psd"])
        return {f"{ota}_gain_db": found["gain_db"], f"{ota}_ugf_hz": found["pm_ugf_khz"] * 1e3,
                f"{ota}_pm_deg": found["pm_deg"], f"{ota}_clip_v": found["out_range_mv"] * 1e-3,
                f"{ota}_noise_v2_per_hz": white, f"{ota}_flicker_corner_hz": corner,
                "ib1_a": found["ib1_na"] * 1e-9, "ib2_a": found["ib2_na"] * 1e-9}

    def slew(self, ota):
        period = 1 / FCLK_HZ
        self.run(f"slew_{ota}", DECKS / f"slew_{ota}.sp")
        names = ["v", "p1", "p2"] if ota == "ota1" else ["v"]
        record = waveform.read_wrdata(self.folder / f"slew_{ota}.txt", names)
        positive, negative = slews(*record["v"], period, clocks=(2, 3))
        result = {f"{ota}_slew_pos_v_per_s": positive, f"{ota}_slew_neg_v_per_s": negative}
        if ota == "ota1":
            result["t_phi1_s"] = high_time(*record["p1"], self.vdd / 2, after=2.75 * period)
            result["t_phi2_s"] = high_time(*record["p2"], self.vdd / 2, after=2.25 * period)
        return result

    def comparator(self):
        log = self.run("comp_point", DECKS / "comp_point.sp")
        found = figures(log, ["comp_sigma_v", "comp_offset_v", "comp_t_int_s"], "comp_point")
        if found["comp_sigma_v"] <= 0:
            raise CharacterisationError(f"comp_point: sigma {found['comp_sigma_v']:g} V")
        return found

    def bias(self):
        log = self.run("bias_wake", DECKS / "bias_wake.sp")
        return figures(log, ["t_bok_s", "bias_ib1_a", "bias_ib2_a"], "bias_wake")

    def capacitors(self):
        model = kit_cap_model(Path(self.header).read_text(), self.environ.get("PDK_ROOT", "/opt/pdk"))
        first, _ = integrator_capacitors(self.cell("integ1"), model, self.temp_c)
        second, _ = integrator_capacitors(self.cell("integ2"), model, self.temp_c)
        if second["cd"] <= 0:
            raise CharacterisationError("integ2: no Cd2 found")
        kelvin = self.temp_c + 273.15
        return {"cs1_f": first["cs"], "ci1_f": first["ci"], "cs2_f": second["cs"], "ci2_f": second["ci"],
                "cd2_f": second["cd"], "a1": first["cs"] / first["ci"], "c2": second["cs"] / second["ci"],
                "d2": second["cd"] / second["ci"],
                "cmim_carea_f_per_um2": model["carea"], "cmim_cjsw_f_per_um": model["cjsw"],
                # sampled thermal noise, differential, both phases, input-referred per sample
                "ktc1_v2": 4 * BOLTZMANN * kelvin / first["cs"],
                "ktc2_v2": 4 * BOLTZMANN * kelvin * (second["cs"] + second["cd"]) / second["cs"] ** 2}


def measure(folder, environ=None):
    """The model's parameter set at the run's corner and sample (see the module's docstring)."""
    environ = dict(os.environ if environ is None else environ)
    run = Run(folder, environ)
    seed = environ.get("SIGNOFF_SEED", "").strip()
    params = {"corner": environ["SIGNOFF_CORNER"], "sample": int(seed) if seed else 0,
              "temp_c": run.temp_c, "vdd": run.vdd,
              "source": {cell: run.cell(cell)["source"] for cell in ("integ1", "integ2", "comp", "bias", "clkgen")},
              "fclk_hz": FCLK_HZ, "vref_v": VREF_V}
    params.update(run.capacitors())
    params.update(run.loop("ota1", "integ1"))
    ota2 = run.loop("ota2", "integ2")
    # both bias currents from ota1_loop, where each line feeds its own integrator
    params.update({key: value for key, value in ota2.items() if not key.startswith("ib")})
    params.update(run.slew("ota1"))
    params.update(run.slew("ota2"))
    comparator = run.comparator()
    params["comp_sigma_v"] = comparator["comp_sigma_v"]
    params["comp_offset_v"] = comparator["comp_offset_v"]
    params["comp_t_int_s"] = comparator["comp_t_int_s"]
    bias = run.bias()
    params["t_bok_s"] = bias["t_bok_s"]
    params["bias_ib1_a"] = bias["bias_ib1_a"]
    params["bias_ib2_a"] = bias["bias_ib2_a"]
    params["cpu_s"] = dict(run.cpu)
    missing = [key for key in REQUIRED_KEYS if key not in params]
    if missing:
        raise CharacterisationError(f"figures missing: {', '.join(missing)}")
    return params


# the cell each figure comes from, for its source
FIGURE_CELLS = {
    "ota1": "integ1", "ota2": "integ2", "cs1": "integ1", "ci1": "integ1", "a1": "integ1", "ktc1": "integ1",
    "cs2": "integ2", "ci2": "integ2", "cd2": "integ2", "c2": "integ2", "d2": "integ2", "ktc2": "integ2",
    "comp": "comp", "ib1": "bias", "ib2": "bias", "bias": "bias", "t_bok": "bias", "t_phi1": "clkgen",
    "t_phi2": "clkgen",
}


def cell_of(name):
    for prefix, cell in FIGURE_CELLS.items():
        if name == prefix or name.startswith(prefix + "_"):
            return cell
    return None


def report(params):
    """Lines printed for signoff: every number as `name = number`, each cell's source beside."""
    lines = []
    sources = params["source"]
    lines.append("characterise: " + ", ".join(f"{cell} {source}" for cell, source in sources.items()))
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        cell = cell_of(name)
        if cell:
            lines.append(f"{name} from {cell} ({sources[cell]})")
        lines.append(f"{name} = {value:.6g}")
    for part, seconds in params["cpu_s"].items():
        lines.append(f"cpu_{part}_s = {seconds:.3g}")
    lines.append(f"cpu_total_s = {sum(params['cpu_s'].values()):.3g}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = measure(folder)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    print("\n".join(report(params)))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, CharacterisationError) as error:
        sys.exit(f"characterise: {error}")
