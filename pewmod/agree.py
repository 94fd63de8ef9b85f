"""agree: the whole modulator on transistors and the model, at +0.4 and -0.4 of full scale from READY.

Runs the two polarities as two ngspice processes side by side, each on the run's models and cell netlists
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and meanwhile characterises the same cells for the model. For each
polarity it prints dc_err_pct_fs, the triangular-weighted mean of the first 128 decisions after READY
against the triangular-weighted input sampled at the same edges, and agree_pct_fs, the same weighted mean
on transistors against the model's; then READY's clock, and the CPU time and time points a clock.

Each case starts from the power-down operating point that every whole-circuit deck shares
(pewmod/whole_circuit.py) and runs at the sign-off setting through READY and up to the 15th CLK rise
(111.3 us); from there it runs at reltol 1e-3 and trtol 20, with the time step held short over the 60 ns
after each CLK edge by the breakpoints of benches/converting_steps.sp. The looser control alone stopped
runs and, before READY, let a sequencer flop fall into its other state (design failures). A case whose
READY falls again fails.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from pewmod import bitstream, characterise, model, waveform, whole_circuit
from pewmod.mod_sine_post import COLUMNS, decisions

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {"pos": 0.4, "neg": -0.4}
MODEL_SEED = 1
CLOCK_PERIOD = 7.8125e-6
CONVERTING_CLOCKS = 130
# the step control of the converting clocks, from the CLK edge tloose of benches/converting_steps.sp
STEPS = ROOT / "benches" / "converting_steps.sp"
LOOSE = "reltol=1e-3 trtol=20"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|no such vector")

DECK = """* PEWMOD agree, {name}: DC at {level:+.1f} of full scale
.include "{header}"
.include "{netlist}"
.include "{top}"
.param tclk=7.8125u tpd=10u level={level} tstop={{tpd + 100u + 134*tclk}}
vdd vdd 0 {{vdd}}
* the power-down start shared by every whole-circuit deck (pewmod/whole_circuit.py): reference and inputs at
* VCM at t = 0, stepped out to their levels over 1 to 2 us while PD is high
.include "{nodesets}"
vcm_s vcm_s 0 {{vdd/2}}
rvcm vcm_s vcm 1k
vrefp_s refp_s 0 pwl(0 {{vdd/2}} 1u {{vdd/2}} 2u {{vdd/2 + 0.3}})
rrefp refp_s refp 1k
vrefn_s refn_s 0 pwl(0 {{vdd/2}} 1u {{vdd/2}} 2u {{vdd/2 - 0.3}})
rrefn refn_s refn 1k
vinp_s inp_s 0 pwl(0 {{vdd/2}} 1u {{vdd/2}} 2u {{vdd/2 + level*0.3}})
rinp inp_s inp 1k
vinn_s inn_s 0 pwl(0 {{vdd/2}} 1u {{vdd/2}} 2u {{vdd/2 - level*0.3}})
rinn inn_s inn 1k
vclk clk_s 0 pulse(0 {{vdd}} {{tclk/4}} 2n 2n {{tclk/2 - 2n}} {{tclk}})
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {{vdd}} {{tpd}} {{vdd}} {{tpd + 2n}} 0)
rpd pd_s pd 1k
xdut vdd 0 clk pd inp inn refp refn vcm bs ready pewmod
cbs bs 0 20f
cready ready 0 20f
.save v(xdut.xs.p1d) v(inp) v(inn) v(bs) v(ready) v(xdut.xs.v1p) v(xdut.xs.v1n) v(xdut.xs.v2p) v(xdut.xs.v2n) v(loose)
.csparam half_v={{vdd/2}}
.csparam tclk_v={{tclk}}
* tstop bounds a wake-up of up to 100 us; the run ends 130 clocks after READY, two past the last of the
* 128 decisions that are weighed
* the step control of the converting clocks: breakpoints over each CLK edge's events from tloose
.include "{steps}"
.tran 100n {{tstop}}
.control
stop when v(ready) > $&half_v
run
* READY has risen: the cost so far, then the converting clocks
rusage trantime tranpoints
delete all
let t_end = time[length(time) - 1] + {converting_clocks} * tclk_v
* from tloose on (after READY at every corner), the looser step control with the breakpoint windows
if v(loose)[length(time) - 1] < 0.5
  stop when v(loose) > 0.5
  resume
  delete all
end
option {loose}
stop when time > $&t_end
resume
rusage trantime tranpoints
wrdata {name}.txt v(xdut.xs.p1d) v(inp) v(inn) v(bs) v(ready) v(xdut.xs.v1p) v(xdut.xs.v1n) v(xdut.xs.v2p) v(xdut.xs.v2n)
.endc
.end
"""


def write_decks(folder, header, netlist):
    decks = {}
    for name, level in LEVELS.items():
        path = folder / f"agree_{name}.sp"
        path.write_text(DECK.format(name=name, level=level, header=header, netlist=netlist,
                                    top=ROOT / "spice" / "pewmod.spice", nodesets=whole_circuit.NODESETS,
                                    converting_clocks=CONVERTING_CLOCKS, steps=STEPS, loose=LOOSE))
        decks[name] = path
    return decks


def start(folder, decks):
    # line-buffered, as signoff runs ngspice, so that the operating point's notes come before its solution
    return {name: subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, stdout=open(folder / f"agree_{name}.log", "w"),
                                   stderr=subprocess.STDOUT) for name, path in decks.items()}


def finish(folder, running):
    for name, process in running.items():
        code = process.wait()
        text = (folder / f"agree_{name}.log").read_text(errors="replace")
        if code != 0 or ERRORS.search(text):
            found = ERRORS.search(text)
            raise RuntimeError(f"ngspice failed on the {name} case (exit {code}): {found[0] if found else 'see its log'}")
        if not whole_circuit.direct(text):
            raise RuntimeError(f"the {name} case's power-down operating point did not converge directly")


def model_half(folder):
    """The model's weighted means at both levels, its parameters from the run's own cells."""
    params = model.check_params(characterise.measure(folder))
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    simulator = model.Model(folder / "model")
    means = {name: model.agreement_figure(simulator, params, level, MODEL_SEED) for name, level in LEVELS.items()}
    return params, means


def figure(folder, name, vdd):
    """(weighted bits, weighted input, READY's rise) of one case; a READY that falls again is an error."""
    record = waveform.read_wrdata(folder / f"{name}.txt", COLUMNS)
    bits, inputs, _, ready = decisions(record, vdd)
    if len(bits) < bitstream.WINDOW:
        raise ValueError(f"only {len(bits)} decisions after READY in the {name} case")
    falls = waveform.crossings(*record["ready"], vdd / 2, rising=False)
    if len(falls[falls > ready]):
        raise ValueError(f"READY fell at {falls[falls > ready][0] * 1e6:.3f} us in the {name} case, after rising")
    transistor = bitstream.weighted_mean(bits)
    applied = bitstream.weighted_mean(inputs)
    return transistor, applied, ready


def cost(folder, name):
    """(CPU s, points) a clock over the whole case and over its converting clocks, from its log."""
    text = (folder / f"agree_{name}.log").read_text(errors="replace")
    record = waveform.read_wrdata(folder / f"{name}.txt", COLUMNS)
    end = record["ready"][0][-1]
    cpu = [float(x) for x in re.findall(r"(?m)^Transient analysis time = (\S+)", text)]
    points = [int(x) for x in re.findall(r"(?m)^Transient timepoints = (\d+)", text)]
    if len(cpu) != 2 or len(points) != 2:
        raise ValueError(f"the {name} case's log holds {len(cpu)} transient times, not one at READY and one at the end")
    whole = whole_circuit.cost(text, end)
    converting = ((cpu[1] - cpu[0]) / CONVERTING_CLOCKS, (points[1] - points[0]) / CONVERTING_CLOCKS)
    return whole, converting


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks = write_decks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    running = start(folder, decks)
    try:
        params, modelled = model_half(folder)
    except BaseException:
        for process in running.values():
            process.kill()
        raise
    finish(folder, running)

    print("\n".join(characterise.report(params)))
    print("op_direct = 1")
    for name in LEVELS:
        transistor, applied, ready = figure(folder, name, vdd)
        (cpu, points), (cpu_converting, points_converting) = cost(folder, name)
        error = 100.0 * abs(transistor - applied)
        agreement = 100.0 * abs(transistor - modelled[name])
        print(f"weighted_bits_{name} = {transistor:.5f}")
        print(f"weighted_input_{name} = {applied:.5f}")
        print(f"weighted_model_{name} = {modelled[name]:.5f}")
        print(f"dc_err_{name}_pct_fs = {error:.4f}")
        print(f"dc_err_pct_fs = {error:.4f}")
        print(f"agree_{name}_pct_fs = {agreement:.4f}")
        print(f"agree_pct_fs = {agreement:.4f}")
        # the CLK rising edge that READY follows, counted from the first at tclk/4 (0 = first)
        print(f"ready_clock_edge_{name} = {(ready - CLOCK_PERIOD / 4) / CLOCK_PERIOD:.3f}")
        print(f"cpu_s_per_clock_{name} = {cpu:.3f}")
        print(f"points_per_clock_{name} = {points:.0f}")
        print(f"cpu_s_per_converting_clock_{name} = {cpu_converting:.3f}")
        print(f"points_per_converting_clock_{name} = {points_converting:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(f"agree: {error}")
