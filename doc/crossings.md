# Crossings

Each block's shortest bench at the six crossings of benches/crossings.toml (`make crossings`, outside
CI): slow devices at 1.32 V and 0 C and at 1.08 V and 70 C, fast devices at 1.08 V and 70 C and at
1.32 V and 0 C, slow devices with best-case passives (ss_1v08_0c_bcs) and fast devices with worst-case
passives (ff_1v32_70c_wcs). integ1 is its extracted layout, the other cells their schematics. Figures
are copied from the runs' logs (build/crossings/): the loop benches from `make crossings
CROSS_BENCHES=ota1_loop` and `CROSS_BENCHES=ota2_loop` after the loop benches' held-latch start
(2026-12-25), bias_start from `make crossings CROSS_BENCHES=bias_start` (2026-12-25). The limits are
the specification's: gain at least 60 dB, every phase margin at least 55 deg, iref_ratio 0.98 to 1.02.

| crossing | ota1 gain dB | ota1 pm / hold / cm deg | ota2 pm / hold / cm deg | bias iref_ratio | result |
|---|---|---|---|---|---|
| ss_1v32_0c | 70.85 | 87.2 / 87.7 / 82.3 | 90.1 / 84.9 / 73.5 | 1.000 | met |
| ss_1v08_70c | 65.81 | 88.9 / 89.6 / 84.4 | 95.4 / 85.7 / 73.9 | 1.000 | met |
| ff_1v08_70c | 67.38 | 86.7 / 87.0 / 81.5 | 88.9 / 84.0 / 73.5 | 1.000 | met |
| ff_1v32_0c | 72.55 | 86.1 / 86.4 / 81.0 | 87.8 / 83.5 / 73.1 | 1.000 | met |
| ss_1v08_0c_bcs | 68.81 | 92.0 / 92.4 / 83.9 | 108.4 / 85.7 / 73.2 | 1.000 | met |
| ff_1v32_70c_wcs | 69.45 | 86.7 / 87.0 / 81.4 | 88.3 / 84.5 / 73.3 | 1.000 | met |

wake at the crossings, from `make crossings CROSS_BENCHES=wake` (two halves of the corner list side by
side, 2026-12-25); the limits are the specification's (power at most 8 uW, power-down current at most
100 nA, wake-up at most 100 us, bias within 2 % and common mode within 10 mV at READY). wakeup is the
worst clock phase. wake's ready_clock_edge (the CLK rising edge that READY follows, counted from the run's first) is 9
in every run, the stopped one included, and 10 at ss_1v32_0c, where BOK comes 13.6 us after the release (12.1 us at ss_1v08_0c).

| crossing | power uW | pd_current nA | wakeup us | wakeup_bias % | wakeup_cm mV | result |
|---|---|---|---|---|---|---|
| ss_1v32_0c | 3.50 | 1.51 | 68.31 | 0.001 | 0.73 | met |
| ss_1v08_70c | 3.28 | 2.97 | 65.05 | 0.001 | 1.85 | met |
| ff_1v08_70c | 4.85 | 87.7 | 60.16 | 0.001 | 1.70 | met |
| ff_1v32_0c | 4.89 | 16.3 | 61.38 | 0.000 | 2.08 | met |
| ss_1v08_0c_bcs | stopped | stopped | stopped | stopped | stopped | ngspice stopped at 103.5 us, after READY, 'timestep too small', node vcm |
| ff_1v32_70c_wcs | 5.63 | 112.0 | 63.50 | 0.000 | 1.41 | power-down current over 100 nA, as at ff_1v32_70c |

Failures on the way: before the held-latch start, ota2_loop at ss_1v32_0c read its AC figures at a
false operating point (outputs at VDD, CMC at -0.85 V), and an earlier run of ota1_loop at
ss_1v08_0c_bcs gave no common-mode unity crossing (design failures, "Loop benches: railed held operating
point"). Not run at the crossings yet: comp_ramp, the comparator's bench (open in signoff/pending, row
crossings).
