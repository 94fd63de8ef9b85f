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

RESULTS_TABLE

## Using it

Build the netlists and run the sign-off (the main job):

    make signoff

Run the tests of the project's own measurement code:

    make test

`signoff` is a tool this project needs: it is installed on the design machines and is not part of this
repository. Its last line decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the list of open items in signoff/pending, and the design is not signed off.
Other tools used: ngspice 45, xschem, Yosys with read_slang, and Python 3 with numpy, scipy and pytest.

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
| benches/ | ngspice decks behind the specification's rows |
| pewmod/ | Python: ramp noise estimator, bench post scripts, sequencer netlister |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted faults) |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/, docs/ | design review, review record, design failures |
