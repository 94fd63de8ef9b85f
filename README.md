# PEWMOD

PEWMOD is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator, built
as a hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for the biopotential channel of a wearable patch.
It runs from a 128 kHz clock at an oversampling ratio of 128, so its signal band is 500 Hz. It has a
power-down input and a READY output that marks the end of a counted wake-up.

The loop is a Boser-Wooley structure with two delaying integrators and distributed feedback (a1 = 1/8,
c2 = 1/2, d2 = 1/8), a StrongARM comparator with an SR latch, and a beta-multiplier bias. Full scale is
the 0.6 V differential reference. The datasheet (doc/datasheet.md) gives the pins, the operating
conditions, the results at each corner, the wake-up sequence and the model's use.

```
 INP,INN ──►[integ1: Cs1/Ci1, OTA1]──v1──►[integ2: Cs2/Ci2, Cd2, OTA2]──v2──►[comp: StrongARM + SR]──y──► BS
                  ▲ DAC ±REF                     ▲ DAC ±REF                            │
                  └──────────────────────────────┴───────────── y ─────────────────────┘
 bias (beta multiplier, rppd, start-up, BOK) ──► IB1, IB2
 clkgen (CLK gated by EN) ──► phi1, phi1d, phi2, DAC selects, comparator clock
 seq (PD, BOK, CLK) ──► EN, RST, READY
```

## Results

integ1 is simulated from its drawn layout, extracted with capacitance only (`signoff run
signoff/integ1.toml`: no DRC violation, LVS match with 91 devices and 27 ports, 4308 fF of wiring,
area 107,490 um2); the other cells are their schematics (leaf netlists from xschem, estimated wire
loads). Every node carries 5 fF and 1 TOhm to ground (design failures). Every whole-circuit deck but
wake's supply-ramp case starts from one power-down operating point (benches/pd_start.sp, `make
pd-start`). agree's and mod_sine's converting clocks run from the 15th CLK rise at a looser step control
with the step held short over each clock edge (benches/converting_steps.sp), validated case by case
against the sign-off setting (design failures, "CI time: the converting clocks at a looser step
control"); every other run is at the sign-off setting throughout. The figures come from the CI run on a
clean clone of commit 4258b78 on this machine (2026-12-27 07:07 UTC, `.ci/run`, 71 minutes, exit 0;
logs under build/signoff/pewmod/spec/BENCH/CORNER/), unless the row names another run. The model's figures are on
parameters characterised from the transistors at the same corner and mismatch sample. "open" means the
row stands in signoff/pending with its reason; "stopped" means ngspice stopped that run with 'timestep
too small' (design failures).

| row (limit) | bench | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c | status |
|---|---|---|---|---|---|
| function_typical, track error (<= 2 %FS) | mod_sine | 0.093 %FS | | | met |
| function_corners, DC error at +0.4 / -0.4 FS (<= 2 %FS) | agree | 0.105 / 0.022 %FS | 0.083 / 0.032 %FS | 0.041 / 0.107 %FS | met |
| function_corners on five mismatch samples at tt | agree | worst 0.441 / 0.461 %FS (sample 2) | | | met (no row of its own) |
| power (<= 8 uW, tt) | wake | 3.94 uW | 2.49 uW | 6.67 uW | met |
| pd_current (<= 100 nA, ff) | wake | 4.77 nA | 0.80 nA | 112.1 nA | open: over the limit at ff after four attempts (sequencer 86.0 nA) |
| wakeup, measured / worst clock phase (<= 100 us) | wake | 52.27 / 63.73 us | 52.27 / 67.29 us | 52.27 / 61.07 us | met |
| wakeup_bias (<= 2 %) | wake | 0.000 % | 0.001 % | 0.000 % | met |
| wakeup_cm (<= 10 mV) | wake | 0.77 mV | 6.43 mV | 1.61 mV | met |
| ota1_gain (>= 60 dB), extracted integ1 | ota1_loop | 69.50 dB | 69.02 dB | 69.21 dB | met |
| ota1_pm / ota1_pm_hold (>= 55 deg), extracted integ1 | ota1_loop | 86.96 / 87.36 | 92.04 / 92.46 | 86.20 / 86.51 | met |
| ota1_cm_pm (>= 55 deg), extracted integ1 | ota1_loop | 81.89 | 85.15 | 81.18 | met |
| ota2_pm / ota2_pm_hold (>= 55 deg) | ota2_loop | 89.41 / 84.52 | 106.4 / 86.34 | 87.79 / 83.69 | met |
| ota2_cm_pm (>= 55 deg) | ota2_loop | 74.45 | 74.47 | 74.05 | met |
| bias_startup, ramp and release (0.98 to 1.02) | bias_start | 1.000 / 1.000 | 1.000 / 1.000 | 1.000 / 1.000 | met |
| comp sigma rise / fall (<= 2 mV), ten passes | comp_ramp | 0.182 +- 0.012 / 0.172 +- 0.015 mV | stopped | 0.212 +- 0.022 / 0.217 +- 0.019 mV | open: the ss run stops |
| comp_shift (<= 1 mV), ten passes | comp_ramp | 0.036 +- 0.025 mV | stopped | 0.019 +- 0.031 mV | open: the ss run stops |
| comp rows under mismatch, five samples at tt, four passes | comp_ramp | samples 1, 2, 3 and 5: sigma 0.153 to 0.224 mV, shift 0.022 to 0.035 mV; sample 4 stopped | | | open: sample 4's search stops |
| sndr, -3 dBFS 119 Hz sine, 2^16 decisions (>= 72 dB), model on the corner's characterised parameters | model_sndr | 80.49 dB | 80.73 dB | 79.60 dB | met |
| model_agreement, transistors against the model at +0.4 / -0.4 FS (<= 2 %FS) | agree | 0.000 / 0.000 %FS | 0.000 / 0.048 %FS | 0.096 / 0.048 %FS | met |
| model_agreement_mismatch, five samples at tt (<= 2 %FS) | agree | 0.000 to 0.337 %FS (worst sample 2) | | | met |
| sndr_stretch (>= 80 dB; stretch) | model_sndr | 80.49 dB | 80.73 dB | 79.60 dB | missed at ff by 0.4 dB (stretch) |
| logic_bench, failed checks (0) | logic_bench | 0 of 72,816 (36,408 on the sequencer, 36,408 on the model) | | | met (sequencer RTL and the whole model in Icarus, no corner) |
| logic_reset, unknown outputs after reset (0) | logic_bench | 0 (0 on each) | | | met |
| logic_setup_slack, worst of slow and fast (>= 0 ns) | logic_flow | 6249.2 ns (slow) | | | met (stock flow, 5% derate) |
| logic_hold_slack, worst of slow and fast (>= 0 ns) | logic_flow | 0.1165 ns (fast) | | | met |
| logic_violations (0) | logic_flow | 0 | | | met |
| pd_current_stretch (<= 10 nA, tt; stretch) | wake | 4.77 nA | | | met (stretch) |

Unlocked figures behind the rows (same run): READY rises at the same clock at all three corners (72.27 us,
the ninth CLK edge of the run), as it did with 3 fF per node. At tt the supply power splits into integ1
2.27 uW, integ2 0.79 uW, bias 0.60 uW, clkgen 0.22 uW, sequencer 0.04 uW and comparator 0.03 uW. In
power-down at ff_1v32_70c the sequencer's kit cells draw 86.0 nA, clkgen 8.5, integ1 7.5, the
comparator 5.4, integ2 3.1 and the bias 1.4 nA (integ1 7.6 nA in this run); RST rests at VDD and RSTB at 3 uV. IB1 is 199 nA at tt,
153 nA at ss and 269 nA at ff, from the bias cell. The comparator's .noise estimate is 0.176 mV over
181 MHz (t_int 2.76 ns) at tt and 0.228 mV (t_int 1.42 ns) at ff, and the recovered sigma reads 1.03
(rising) and 0.98 (falling) of the injected one at tt; its thresholds after a 0 and after a 1 agree
within one search step (15 uV). At -3 dBFS on transistors, with the tone starting at 2 us from the
power-down start, v1 peaks at 213.7 mV and v2 at 175.5 mV differential at tt (213.6 and 172.4 mV at the
sign-off setting throughout, CI run of 675818b; 181.5 and 117.4 mV in the CI run of c35b0c8, whose tone
ran from t = 0; 181.5 and 118.3 mV at ss_1v08_0c in a `signoff sim` of
mod_sine there before the power-down start, 2026-12-26, not rerun); the
OTA output range (gain down 6 dB) is 576 mV at tt and 496 mV at ss. The six crossings of supply,
temperature and passives are in the crossings record, with 5 fF per node (2026-12-26): the loop benches,
bias start-up and wake met their rows at every crossing but one, where wake repeats the ff power-down
miss; comp_ramp met its rows at three crossings and stopped in ngspice at the other three.

Planted faults, each entered in its configuration, in the same CI run (the same figures as in the CI
runs of 675818b and c35b0c8): the bias
start-up current steered into the PMOS gates (tests/faults/bias_startup_to_pg.patch; iref_ratio 4.8e-6 at
ss, caught by bias_startup); an open unit of integ1's Ci array in the layout script
(tests/faults/integ1_open_ci_unit.patch; caught by integ1's LVS: 9 cap_cmim against 8); the sequencer's
READY taken one stage early (tests/faults/seq_ready_early.patch; 838 failed checks, 419 on the sequencer
and 419 on the model, caught by logic_bench); Cs2 placed as eight units where four belong, so that c2 = 1
(tests/faults/integ2_cs2_eight_units.patch), the fault that moves a model figure: the model reads 53.67,
54.23 and 52.53 dB at tt, ss and ff against the 72 dB limit, caught by sndr; and the comparator's output
precharge gated on VDD (tests/faults/comp_no_reset.patch): the patched copy reads a shift of 64.4 to
72.3 mV on mismatch samples 1, 2, 4 and 5 against the 1 mV bar (sample 3's search stopped in ngspice),
but comp_shift_mismatch is not measured on sample 4 without the fault, so sign-off does not count the
catch (open, with its reason; it was caught in the CI run of 9b97d60 with 3 fF per node).

### Wake-up logic

The sequencer (rtl/pewmod_seq.sv) is a six-flop shift register that PD and BOK clear asynchronously.
READY rises at the sixth CLK edge after the later of PD falling and BOK rising: two synchroniser
stages, three clocks of RST, then READY one clock after RST falls. The bench (benches/logic/seq_tb.sv)
drives its device through a wrapper with the ports CLK, PD, BOK, EN, RST, RSTB and READY, and
logic_bench runs it twice: on the sequencer alone (benches/logic/seq_dut.sv) and on the whole
real-number model (benches/logic/model_dut.sv, model/pewmod.sv with the nominal parameter set and
+ideal, passed as the model's driver passes them). failures and unknown_outputs are the sums over both
runs; sequencer_failures, model_failures and the like are each run's own. In the model the sequencer's
clock is CLK gated by EN, as in the macro, and the bench's BOK takes the place of the model's bias: it
reaches the model's sequencer only while EN has been high for 1 ns, as the bias reports BOK only after
EN rises, so a release never falls on the gated clock edge that PD makes when it falls with CLK high.
The bench keeps its own count of clock edges since the release, and 10 ps after every input or output
event it checks READY and RST against that count, EN against PD and RST against RSTB. Each case also
counts the edges from the release to READY. The 116 cases, run on each wrapper, are:

| cases | what is varied |
|---|---|
| supply ramp (4) | flops start unknown, all one or alternating; PD or BOK reaches its level first; three clocks with BOK low before it rises |
| wake-up (5) | BOK 1 us, 8.7 us and 4.3 clocks after PD; release 1 ns after an edge and with CLK low |
| BOK during power-down (1) | BOK high while PD is high starts no count; the count then runs from PD |
| PD during the count (80) | before the first edge at five points, and after each of the next seven edges on the edge, 1 ns after, with CLK high, on the falling edge and with CLK low; a 50 ns pulse, or 1.5 clocks with BOK falling and returning 2 us after PD |
| BOK glitch (14) | BOK low for 1 ns or for 200 ns, before the first edge and after each edge up to READY's |
| CLK stopped (12) | stopped high or low after each edge of the count for ten periods, then restarted; twice with PD pulsed while it stands |

The reset test counts every output found unknown at any check once the flops have been reset. A release that
falls exactly on a CLK edge is not a case, because the flops may count that edge or not (the
architecture's extra clock for a metastable first edge).

The flow (flow/config.mk, `make flow`) places the sequencer in a 140 x 140 um die with a 100 x 100 um
core, the smallest that the kit's power ring allows. CLK is constrained at 128 kHz. PD and BOK are
false paths, because they are asynchronous and the first two stages synchronise their release. RST,
RSTB and READY carry an output delay of 20% of the period and a 20 fF load. The flow repairs the slow
and fast corners together with a 0.05 ns hold margin and fills with sg13g2_fill_1 and sg13g2_fill_2
only. The routed block has 19 cells: the six flops, a NOR with an inverted input, two inverters, three
clock buffers, six port buffers and a tie cell. Each corner is then timed alone in OpenROAD on the
flow's extracted parasitics with a derate of 0.95 early and 1.05 late. The setup slack is large at
this clock, and the hold check that matters is between two flops of the shift register on different
clock-tree leaves (0.1165 ns at the fast corner).

### Simulation time

Time of each run in the CI run on a clean clone of commit 4258b78 on this machine (started 2026-12-27
07:07 UTC, 71 minutes, exit 0: the pewmod spec check 3,624 s, its planted faults 492 s; one thread an
ngspice run; sign-off starts one run a core, up to eight at once, in the order of the specification's
rows; agree runs its two cases and the characterisation side by side, and comp_ramp up to five ngspice
runs side by side, so the cores were shared by more threads than they hold for most of the run). Wall
time is from the run folders' file times, counted from the start of `.ci/run`; "CPU" is ngspice's own
"analysis time", which under sharing is the wall time of a shared core, so the points a clock are the
figure to compare between runs. Half of each bench's time limit is 30 minutes for agree, wake,
mod_sine and comp_ramp (60-minute limits) and 15 for the others (sign-off's default of 30).

| bench | clocks simulated | time per run (wall) | CPU and time points a clock |
|---|---|---|---|
| model_sndr (characterisation, then the model) | 2^16 of the model's | 7.9 to 9.0 minutes, from 2.6 | |
| agree (two cases and the characterisation side by side, per corner and sample) | about 138 each (to 130 clocks after READY; from the 15th CLK rise at the looser control) | 29.1 to 29.3 minutes for the three corners and samples 1 and 2 (from 2.6), 25.9 to 26.4 for samples 3 to 5 (from 10.5 to 11.6) | 11.1 to 12.8 s and 369 to 380 points a clock over the whole case; 349 to 364 points a converting clock (at the sign-off setting throughout, about 753) |
| mod_sine (tt only) | 144 (136 clocks after READY; the looser control from the 15th CLK rise) | 15.4 minutes, from 47.5 | 6.4 s and 371 points (53,485 in all; 754 at the sign-off setting throughout, CI run of 675818b) |
| wake (power-down, wake-up, 33 converting clocks, VDD-ramp case; the sign-off setting throughout) | about 50 | 22.1 to 23.0 minutes, from 31.6, three corners side by side with comp_ramp | 22.1 to 23.1 s and 722 to 755 points (36,565 to 38,212 in all) |
| comp_ramp (comparator and clkgen only; the .noise point and the first search, the two other searches, then the passes in up to five runs side by side) | about 1,100 at a corner, 480 on a mismatch sample | 11.9 to 12.6 minutes at a corner (ss stopped, as before), 5.0 to 9.1 on a mismatch sample that finished | |
| ota1_loop, ota2_loop | 8 plus AC | 0.9 to 2.0 minutes | |
| bias_start | none | seconds | |
| logic_bench (Icarus, 116 cases on the sequencer, then on the model) | about 1,580 of the sequencer's clock, each | about a second | |
| logic_flow (stock flow, two threads, then two timing runs and the checks) | none | 1.5 minutes | |
| the four planted faults | as their rows' benches | 8.2 minutes in all | |

A second clean-clone CI run, of f505d49 (a test change only; 2026-12-27 08:24 UTC), took 68 minutes,
exit 0, with the same figures in every row and agree's runs at 26.0 to 28.2 minutes.
In these two runs every bench ran within half of its time limit, agree's longest run at 29.3 of its 60 minutes in the
first run, so the margin there is small; mod_sine, the last long run to start, ended at 62.9 minutes. Before the looser
control of the converting clocks, the clean-clone CI run of 675818b on this machine took 134 minutes and
exited 1 with all eight agree runs stopped at their 60-minute limit (design failures, "CI time").
A third clean-clone CI run with that control, of 7f5793f (documents only; 2026-12-27 18:25 UTC, empty HOME), ran on a machine with about
half the speed a core (mod_sine's same 53,485 time points took 12.4 s of CPU a clock against 6.4 s) and
took 131 minutes, exit 0, with the same figures in every row: agree's runs 41 to 45 minutes, wake 47 to
50, mod_sine 30 and comp_ramp up to 30 of their 60, the spec check 6,740 s and the faults 897 s. On such
a machine every long bench is over half its limit and the whole run over a landing's 120 minutes (open,
ci-speed).

## Using it

Build the netlists and run the sign-off (the main job):

    make signoff

Run the tests of the project's own measurement code:

    make test

Draw integ1 (build/layout/integ1.gds, with `make all`) and measure LU.b and the wide-metal spacing on it
with the project's own rule script:

    make layout rules

Run the sequencer's self-checking bench and reset test in Icarus, on the sequencer and on the model
(logs in build/logic/sequencer/ and build/logic/model/), and take the sequencer through the kit's
stock OpenROAD flow, timed at the slow and fast corners (work folder build/flow/):

    make logic flow

Characterise the blocks at one corner and run the model's SNDR on that parameter set (model_sndr;
pewmod/characterise.py runs the two loop decks with a .noise run after each, a short slew transient of
each integrator, the comparator's .noise sigma and offset and the bias start, and writes params.json into
the run folder, about 2.3 CPU-minutes at tt):

    signoff sim signoff/pewmod.toml model_sndr --corner tt_1v20_27c --samples 0

Draw the datasheet's plots from the records of a sign-off run (RUNS defaults to
build/signoff/pewmod/spec): the wake-up on transistors and the comparator ramp record, then the model's
SNDR sweep and spectrum on the parameter set characterised at ff_1v32_70c:

    make figures model-sweep model-spectrum

Run each block's shortest bench at the crossings of the supply, temperature and passive corners,
outside CI (logs in build/crossings/):

    make crossings

Write the whole-circuit decks' power-down start again (benches/pd_start.sp, committed) after a change of
the netlist, outside CI: benches/pd_op.sp's power-down operating point at the three corners, then the
nodesets of every named net that rests at VSS, VCM or VDD there (pewmod/pd_start.py):

    make pd-start

`signoff` is a tool this project needs: it is installed on the design machines and is not part of this
repository. Its last line decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the list of open items in signoff/pending, and the design is not signed off.
Other tools used: ngspice 45, xschem, Yosys with read_slang, Magic (the layout), Icarus Verilog 13 (the
model and the sequencer's bench), the OpenROAD flow scripts at $FLOW_HOME (the sequencer's flow), and
Python 3 with numpy, scipy, pytest, matplotlib (the plots) and the klayout module (the layout rule script
and picture).

### The real-number model

model/pewmod.sv holds a real-number model of the modulator for Icarus (`iverilog -g2012`), with the
sequencer's own RTL compiled beside it and the testbench model/pewmod_bench.sv around it. It follows the
loop's difference equations phase by phase, with each integrator's finite gain, settling (slewing,
then a single pole at the loop's unity-gain frequency), clipping at the OTA's output range, kT/C noise
and OTA noise (white over the loop's noise bandwidth plus 1/f from a bank of one first-order filter a
decade), the comparator's offset and noise, and the bias start-up delay. Its parameters are one JSON
object per corner, which pewmod/characterise.py measures from the transistors at the run's corner and
mismatch sample (the two loop decks with a .noise run after each, a short slew transient of each
integrator, the comparator's .noise estimate and offset search, the bias start, and the capacitor values
read from the netlist that is simulated, integ1's from its extraction); model_sndr and agree run it first
and leave it in their run folders as params.json. tests/cases/model_params_nominal.json is a hand-typed
nominal set for the tests. With `+ideal` the model is the ideal loop, bit for bit equal to the difference
equations.

    python3 -m pewmod.model_sndr --params build/signoff/pewmod/spec/model_sndr/ff_1v32_70c/params.json
    make model-sweep model-spectrum

The first prints the SNDR of a -3 dBFS, 119.1 Hz sine over 2^16 decisions after READY; the make
targets draw doc/model_sweep.png (SNDR against amplitude, -80 to 0 dBFS) and doc/model_spectrum.png
from the parameter set characterised at ff_1v32_70c. The ideal loop gives 82.98 dB (the case of tests/test_model.py that checks it against the architecture's 83.6 dB, rerun by itself on 2026-12-26). A run
of 2^16 decisions takes 6 to 9 s of one core, and the characterisation before it 2.3 to 2.8 minutes.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 70 C |
| CLK | input | 128 kHz, CMOS levels, any phase to PD |
| PD | input | power-down, active high, asynchronous; held high until VDD is within its operating range |
| INP, INN | input | differential input, common mode VCM, +-0.6 V differential full scale |
| REFP, REFN | input | reference, REFP - REFN = 0.6 V, centred on VCM |
| VCM | input | common mode, (REFP + REFN)/2 |
| BS | output | bitstream, 1 = positive; valid while READY; low in power-down |
| READY | output | low in power-down and during wake-up |

## Repository

| folder | content |
|---|---|
| xschem/ | leaf schematics: bias, integ1, integ2, comp, clkgen and their sub-blocks |
| spice/ | the hand-written top level, pewmod.spice |
| rtl/ | the wake-up sequencer in SystemVerilog |
| model/ | the real-number model of the modulator and its testbench, for Icarus |
| layout/ | the Magic script that draws integ1 on the kit's device generators, and its picture script |
| benches/ | ngspice decks behind the specification's rows; crossings.toml, the crossings configuration; pd_start.sp, the whole-circuit decks' power-down nodesets (generated), with pd_op.sp and pd_start.toml that make them; logic/, the sequencer's Icarus bench and its two DUT wrappers; characterise/, the characterisation's own short decks |
| flow/ | the sequencer's configuration for the stock OpenROAD flow, its constraints, timing and check scripts |
| pewmod/ | Python: ramp noise estimator, bench post scripts, the whole-circuit runs' start check and cost (whole_circuit.py) and the nodesets' generator (pd_start.py), the drivers of comp_ramp and agree (ngspice runs side by side), sequencer netlister, layout rule script, the sequencer's bench and flow drivers, characterisation, the model's driver and spectra |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted faults) |
| signoff/ | sign-off configurations (pewmod, integ1), the locked limits and the list of open items |
| doc/ | datasheet, design review, review record, design failures, crossings record, the plots |
