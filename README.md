# PEWMOD

PEWMOD is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator, built
as a hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for the biopotential channel of a wearable patch.
It runs from a 128 kHz clock at an oversampling ratio of 128, so its signal band is 500 Hz. It has a
power-down input and a READY output that marks the end of a counted wake-up.

The loop is a Boser-Wooley structure with two delaying integrators and distributed feedback (a1 = 1/8,
c2 = 1/2, d2 = 1/8), a StrongARM comparator with an SR latch, and a beta-multiplier bias. Full scale is
the 0.6 V differential reference.

```
 INP,INN ──►[integ1: Cs1/Ci1, OTA1]──v1──►[integ2: Cs2/Ci2, Cd2, OTA2]──v2──►[comp: StrongARM + SR]──y──► BS
                  ▲ DAC ±REF                     ▲ DAC ±REF                            │
                  └──────────────────────────────┴───────────── y ─────────────────────┘
 bias (beta multiplier, rppd, start-up, BOK) ──► IB1, IB2
 clkgen (CLK gated by EN) ──► phi1, phi1d, phi2, DAC selects, comparator clock
 seq (PD, BOK, CLK) ──► EN, RST, READY
```

## Results

All figures are on the schematic (leaf netlists from xschem, estimated wire loads, no layout yet) and
come from the sign-off run of 2026-12-25 (`signoff run signoff/pewmod.toml`, logs under
build/signoff/pewmod/spec/BENCH/CORNER/) unless the row names another run. "open" means the row stands
in signoff/pending with its reason.

| row (limit) | bench | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c | status |
|---|---|---|---|---|---|
| function_typical, track error (<= 2 %FS) | mod_sine | 0.090 %FS | | | met |
| function_corners, DC error at +0.4 / -0.4 FS (<= 2 %FS) | agree | 0.052 / 0.051 %FS | 0.045 / 0.051 %FS | 0.051 / 0.050 %FS | met |
| power (<= 8 uW, tt) | wake | 3.79 uW | | | met |
| pd_current (<= 100 nA, ff) | wake | 21.7 nA | 14.3 nA | stopped; 160 nA in its log before the stop | open: over the limit at ff (sequencer 102 nA, clkgen 40 nA), and the ff run stops with "timestep too small" |
| wakeup, measured / worst clock phase (<= 100 us) | wake | 52.3 / 63.0 us | 52.3 / 66.1 us | stopped | open: the ff run stops with "timestep too small" |
| wakeup_bias (<= 2 %) | wake | 0.000 % | 0.000 % | stopped | open: the ff run stops with "timestep too small" |
| wakeup_cm (<= 10 mV) | wake | 2.6 mV | 3.1 mV | stopped | open: the ff run stops with "timestep too small" |
| ota1_gain (>= 60 dB) | ota1_loop | 69.5 dB | 68.7 dB | 69.5 dB | met on the schematic; extraction open |
| ota1_pm / ota1_pm_hold (>= 55 deg) | ota1_loop | 88.5 / 88.8 | 98.1 / 98.2 | 87.4 / 87.6 | met on the schematic |
| ota1_cm_pm (>= 55 deg) | ota1_loop | 82.4 | 84.0 | 80.1 | met |
| ota2_pm / ota2_pm_hold (>= 55 deg) | ota2_loop | 89.7 / 84.4 | 112.7 / 86.7 | 87.8 / 83.7 | met |
| ota2_cm_pm (>= 55 deg) | ota2_loop | 71.8 | 71.2 | 72.2 | met |
| bias_startup, ramp and release (0.98 to 1.02) | bias_start | 1.000 / 1.000 | 1.000 / 1.000 | 1.000 / 1.000 | met |
| comp sigma rise / fall, estimate from .noise (<= 2 mV) | comp_ramp | 0.142 / 0.180 mV | 0.103 / 0.154 mV | 0.196 / 0.248 mV | met |
| comp_shift (<= 1 mV) | comp_ramp | 0.031 mV | 0.037 mV | 0.042 mV | met |
| comp rows under mismatch, 5 samples at tt | comp_ramp | sample 4: 0.139 / 0.197 mV, shift 0.051 mV; samples 1, 2, 3 and 5 stop | | | open: four runs stop with "timestep too small" |
| sndr, model_agreement, logic rows | — | | | | open: model and logic not built yet |
| pd_current_stretch (<= 10 nA, tt; stretch) | wake | 21.7 nA | | | missed (stretch, gates nothing) |

Unlocked figures behind the rows (same runs): at tt the supply power splits into OTA1 2.26 uW, OTA2
0.79 uW, bias 0.60 uW, clkgen 0.10 uW, sequencer 0.02 uW and comparator 0.02 uW; the reference draws
43 nA while converting. In power-down at tt the sequencer's six flops, clocked in reset, draw 16.4 nA of
the 21.7 nA. The comparator's .noise estimate (source resistors noiseless) is 0.20 mV over a 263 MHz noise
bandwidth (t_int = 1.9 ns) at tt, 0.15 mV over 91 MHz (5.5 ns) at ss and 0.28 mV over 526 MHz (0.95 ns)
at ff. The OTA output range (gain down 6 dB) is 469 mV differential at ss.

Planted fault: tests/faults/bias_startup_to_pg.patch steers the bias start-up current into the PMOS
gates instead of NG (a one-label slip in the bias schematic). On a patched copy the core stays off after
a power-down release and bias_start's iref_ratio falls to 3.5e-5 (tt), 4.8e-6 (ss) and 1.1e-3 (ff), so
bias_startup fails (the fault runs of the CI run of 2026-12-25); the sign-off run plants it as its
[[fault]] and reports it caught. The comparator fault tests/faults/comp_no_reset.patch is
written but not entered (see signoff/pending).

### Simulation time

CPU time of one run of each bench on this machine, from the logs of the sign-off run of 2026-12-25 (one
thread per ngspice run; signoff runs up to eight at once). The whole modulator takes about 5.2 s of CPU
per 7.8 us clock at tt with the 100 ns step limit (mod_sine: 172 decisions after READY in 15.5 minutes).

| bench | clocks simulated | CPU per run |
|---|---|---|
| mod_sine (tt only) | about 180 | 15.5 min (19 min in the CI run, sharing the cores) |
| agree (two ngspice runs side by side, per corner and sample) | about 150 each | 13 to 20 min |
| wake (power-down, wake-up, 33 converting clocks, VDD-ramp case) | about 63 | 7.5 min |
| comp_ramp (comparator and clkgen only) | 800 decisions | 5 min (`signoff sim` at ff, 2026-12-25; 16 min of wall time in the CI run, sharing the cores) |
| ota1_loop, ota2_loop | 8 plus AC | 10 to 25 s |
| bias_start | none | 3 s |

A whole `.ci/run` on a clean clone took 55.5 minutes of wall time on 8 cores (339 minutes of CPU),
of which the sign-off run took 55 minutes (CI run of 2026-12-25): inside the 120-minute CI limit but over
the 30-minute aim; agree and mod_sine set the length.

## Using it

Build the netlists and run the sign-off (the main job):

    make signoff

Run the tests of the project's own measurement code:

    make test

Draw integ1 (build/layout/integ1.gds, with `make all`) and measure LU.b and the wide-metal spacing on it
with the project's own rule script:

    make layout rules

Run each block's shortest bench at the crossings of the supply, temperature and passive corners,
outside CI (logs in build/crossings/):

    make crossings

`signoff` is a tool this project needs: it is installed on the design machines and is not part of this
repository. Its last line decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the list of open items in signoff/pending, and the design is not signed off.
Other tools used: ngspice 45, xschem, Yosys with read_slang, Magic (the layout), and Python 3 with numpy,
scipy, pytest and the klayout module (the layout rule script and picture).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 70 C |
| CLK | input | 128 kHz, CMOS levels, any phase to PD |
| PD | input | power-down, active high, asynchronous |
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
| layout/ | the Magic script that draws integ1 on the kit's device generators, and its picture script |
| benches/ | ngspice decks behind the specification's rows; crossings.toml, the crossings configuration |
| pewmod/ | Python: ramp noise estimator, bench post scripts, sequencer netlister, layout rule script |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted faults) |
| signoff/ | sign-off configurations (pewmod, integ1), the locked limits and the list of open items |
| doc/ | design review, review record, design failures, the layout picture |
