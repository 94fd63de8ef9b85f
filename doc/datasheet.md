# PEWMOD datasheet

PEWMOD is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for the
biopotential channel of a wearable patch. It is a hard macro on IHP SG13G2 in sg13_lv devices at 1.2 V.
It samples at 128 kHz with an oversampling ratio of 128, so its signal band is 500 Hz, and it sits behind
the channel's instrumentation amplifier. A power-down input stops it to leakage, and a READY output marks
the end of a counted wake-up. Its bitstream goes to a decimation filter outside the macro.

The loop is a Boser-Wooley structure with two delaying integrators and distributed feedback:

    v1[n+1] = v1[n] + a1 (u[n] - y[n])      v2[n+1] = v2[n] + c2 v1[n] - d2 y[n]      y[n] = sgn(v2[n])

with a1 = 1/8, c2 = 1/2 and d2 = 1/8, so that the noise transfer function is (1 - z^-1)^2 and the signal
sees two clocks of delay. u is the differential input over the 0.6 V differential reference. Both
integrators use a folded-cascode OTA with switched-capacitor common-mode feedback, the quantiser is a
StrongARM comparator with an SR latch, and a beta-multiplier with an rppd resistor biases both OTAs.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 128 kHz, CMOS levels, any phase against PD |
| PD | input | power-down, active high, asynchronous; held high until VDD is within its operating range |
| INP, INN | input | differential input, common mode at VCM, full scale +-0.6 V differential |
| REFP, REFN | input | reference, REFP - REFN = 0.6 V, centred on VCM |
| VCM | input | common mode, (REFP + REFN)/2 |
| BS | output | bitstream, 1 for a positive decision; valid while READY is high; low in power-down |
| READY | output | low in power-down and during the wake-up |

The whole-circuit runs drive CLK, PD, the input, the reference and VCM through 1 kOhm, with 2 ns edges
on CLK and PD, and load BS and READY with 20 fF. Each starts in power-down with the supply up and
the reference and both inputs at VCM, from an operating point found directly (benches/pd_start.sp); the
reference and the input reach their levels within 2 us, while PD is still high, and the sine of the
track-error run starts at VCM at 2 us.

## Operating conditions

| condition | min | typical | max |
|---|---|---|---|
| supply VDD | 1.08 V | 1.20 V | 1.32 V |
| temperature | 0 C | 27 C | 70 C |
| clock | | 128 kHz | |
| reference REFP - REFN | | 0.6 V | |
| common mode VCM | | VDD/2 | |

The three characterisation corners are typical (tt, 1.20 V, 27 C), slow and cold at low supply (ss,
1.08 V, 0 C, worst-case resistors and capacitors) and fast and hot at high supply (ff, 1.32 V, 70 C,
best-case resistors and capacitors).

## Results

Each figure names its source: "model" is the real-number model on the parameters characterised from the
transistors at that corner, "transistors" the whole circuit in ngspice with integ1 from its drawn and
extracted layout (capacitance only) and the other cells from their schematics with estimated wire loads.
The runs are the CI run on a clean clone of commit 4258b78 (2026-12-27, 71 minutes, exit 0), with 5 fF
and 1 TOhm on every node of the transistor netlists and every whole-circuit run started from one
power-down operating point; the DC-error, model-agreement and track-error runs simulate their converting
clocks from the 15th CLK rise at a looser step control with the step held short over each clock edge,
validated against the sign-off setting (DC error within 0.083 %FS at the three corners and five
samples, track error 0.093 against 0.097 %FS; design failures). "stopped" marks a run that ngspice ended with 'timestep too small' (see
the design failures); such a row is open.

| parameter | limit | source | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| SNDR, -3 dBFS, 119 Hz, 500 Hz band | >= 72 dB | model | 80.5 dB | 80.7 dB | 79.6 dB | met |
| DC error at +0.4 / -0.4 FS, 128 decisions after READY | <= 2 %FS | transistors | 0.105 / 0.022 %FS | 0.083 / 0.032 %FS | 0.041 / 0.107 %FS | met |
| agreement with the model at +0.4 / -0.4 FS | <= 2 %FS | transistors and model | 0.000 / 0.000 %FS | 0.000 / 0.048 %FS | 0.096 / 0.048 %FS | met |
| track error, -3 dBFS 250 Hz sine | <= 2 %FS | transistors | 0.093 %FS | | | met (tt only) |
| agreement with the model, five mismatch samples at tt | <= 2 %FS | transistors and model | 0.000 to 0.337 %FS | | | met |
| supply power while converting | <= 8 uW (tt) | transistors | 3.94 uW | 2.49 uW | 6.67 uW | met |
| power-down current, CLK running | <= 100 nA (ff) | transistors | 4.77 nA | 0.80 nA | 112.1 nA | missed at ff |
| wake-up, measured / worst clock phase | <= 100 us | transistors | 52.3 / 63.7 us | 52.3 / 67.3 us | 52.3 / 61.1 us | met |
| bias at READY against final | <= 2 % | transistors | 0.000 % | 0.001 % | 0.000 % | met |
| output common mode at READY against final | <= 10 mV | transistors | 0.77 mV | 6.43 mV | 1.61 mV | met |
| OTA1 DC gain, extracted integ1 | >= 60 dB | transistors | 69.5 dB | 69.0 dB | 69.2 dB | met |
| first integrator phase margin, extracted integ1 | >= 55 deg | transistors | 87.0 deg | 92.0 deg | 86.2 deg | met |
| comparator sigma rise / fall (.noise estimate, ramp method) | <= 2 mV | transistors | 0.182 / 0.172 mV | stopped | 0.212 / 0.217 mV | open at ss |
| comparator crossing shift | <= 1 mV | transistors | 0.036 mV | stopped | 0.019 mV | open at ss |
| sequencer bench failures and unknown outputs after reset | 0 | RTL and model | 0 / 0 | | | met |
| sequencer setup / hold slack after the flow, slow and fast, 5% derate | >= 0 ns | flow | 6249 / 0.117 ns | | | met |
| sequencer routing, antenna and placement violations | 0 | flow | 0 | | | met |

Stretch rows: the model's SNDR reaches 80 dB at tt and ss (80.5 and 80.7 dB) and misses it at ff by
0.4 dB (79.6 dB); the power-down current at tt is 4.77 nA against the 10 nA stretch row.

On five mismatch samples at tt the DC error stays within 0.461 %FS and the transistors agree with the
model within 0.337 %FS (same CI run). The comparator's sigma is 0.153 to 0.224 mV with a shift of at
most 0.035 mV on samples 1, 2, 3 and 5; on sample 4 a search run stopped in ngspice (open). With 3 fF per
node the model's SNDR on the same five samples' parameters was 79.45 to 81.00 dB (`signoff sim` of
model_sndr, 2026-12-26), although the first integrator's loop unity-gain frequency spreads from 245 to
871 kHz over them (572 kHz without mismatch): the OTA bias legs copy IB through 0.3 by 0.13 um devices,
whose mismatch sets the OTA current.

integ1, the first integrator with its OTA, CMFB, common-centroid capacitor array and switches, occupies
107,490 um2 as drawn.

![integ1 layout](integ1_layout.png)

## Noise and resolution

The model's in-band SNDR against the input amplitude (parameters characterised at ff_1v32_70c in the same CI run) peaks near -5 dBFS at 79.9 dB; the ideal loop
(infinite gain, no noise) reaches 83 dB at -3 dBFS, so thermal and flicker noise take about 2 to 3 dB.
Runs of the model on a hand-typed nominal set with one effect turned off at a time (2026-12-26) show
that the OTAs' noise costs most (79.5 dB with it, 83.1 dB without), then kT/C of the sampling capacitors
(80.8 dB without); the comparator's noise is shaped and costs 0.2 dB. Above -3 dBFS the first integrator's output approaches the OTA's range and the loop
overloads near full scale (48 dB at 0 dBFS).

![SNDR against amplitude](model_sweep.png)

![output spectrum](model_spectrum.png)

The comparator's input-referred noise is an estimate from .noise over the integration time's bandwidth,
injected at its input in a transient and recovered from a slow ramp in both directions.

![comparator ramp record](comp_ramp_tt.png)

## Wake-up

While PD is high, the bias, the clock generator and both integrators are off, every phase is low, the
comparator rests in reset, and BS and READY are low. When PD falls, EN rises at once and the bias
starts. The sequencer's flops stay reset until the bias reports BOK, 6 to 13 us later. From BOK on, a
two-flop synchroniser on CLK, three clocks of integrator reset (RST) and one more clock bring READY up,
six CLK rises after BOK. The first decision after READY comes from integrators that have run one clock
since the reset. PD high returns READY low and RST high at once. BOK can rise while VDD is still well
below 1.08 V, so PD must be held high until VDD is within its operating range. With PD low during a slow
supply ramp, READY rises before the supply is in range, with the bias and the output common mode not yet
settled.

![wake-up on transistors](wake_tt.png)

## The model

model/pewmod.sv is the real-number model for Icarus (`iverilog -g2012`). It follows the loop's
difference equations phase by phase, with each integrator's finite gain, slewing and linear settling
within the phase, clipping at the OTA's output range, kT/C noise and OTA noise (white and 1/f) as seeded
samples, the comparator's offset and noise, the bias start-up delay and the sequencer's own RTL. Its
parameters are one JSON object, which pewmod/characterise.py measures from the transistors at a corner
(the loop benches with a .noise run, short slew transients, the comparator's .noise estimate and offset,
the capacitor values read from the simulated netlist). A parameter set from a sign-off run sits in that
run's folder as params.json.

    python3 -m pewmod.model_sndr --params build/signoff/pewmod/spec/model_sndr/ff_1v32_70c/params.json
    make model-sweep model-spectrum

## Open items

The power-down current at ff (112 nA against 100 nA) is over its limit after four recorded attempts.
The comparator's rows at ss and on one mismatch sample are open because ngspice ends those runs
('timestep too small'), and so the planted comparator fault cannot be counted as caught. Each is listed
with its reason in the project's open items and the design failures.

## Plots

The plots above are drawn by `make figures model-sweep model-spectrum` from the records of the CI run on a
clean clone of 2026-12-26 (commit c35b0c8): the wake-up and the comparator ramp record at tt, and the
model's sweep and spectrum on the parameters characterised at ff_1v32_70c; the integ1 layout by `make
picture` from the drawn GDS.
