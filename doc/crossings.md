# Crossings

Each block's shortest bench at the six crossings of benches/crossings.toml (`make crossings`, outside
CI): slow devices at 1.32 V and 0 C and at 1.08 V and 70 C, fast devices at 1.08 V and 70 C and at
1.32 V and 0 C, slow devices with best-case passives (ss_1v08_0c_bcs) and fast devices with worst-case
passives (ff_1v32_70c_wcs). integ1 is its extracted layout, the other cells their schematics. Figures
are copied from the runs' logs (build/crossings/): the loop benches and bias_start from `make crossings
CROSS_BENCHES=ota1_loop`, `CROSS_BENCHES=ota2_loop` and `CROSS_BENCHES=bias_start`, side by side, with 5 fF
on every node and clkgen's latch started at every held operating point (2026-12-26, commit b8f1c81).
The limits are the specification's: gain at least 60 dB, every phase margin at least 55 deg, iref_ratio
0.98 to 1.02. wake and comp_ramp were run with 3 fF per node first and again with 5 fF (below).

| crossing | ota1 gain dB | ota1 pm / hold / cm deg | ota2 pm / hold / cm deg | bias iref_ratio | result |
|---|---|---|---|---|---|
| ss_1v32_0c | 70.85 | 87.2 / 87.7 / 82.3 | 90.0 / 84.9 / 74.5 | 1.000 | met |
| ss_1v08_70c | 65.81 | 88.9 / 89.5 / 84.4 | 95.1 / 85.7 / 74.8 | 1.000 | met |
| ff_1v08_70c | 67.38 | 86.7 / 87.0 / 81.6 | 88.8 / 84.1 / 74.4 | 1.000 | met |
| ff_1v32_0c | 72.55 | 86.1 / 86.4 / 81.1 | 87.8 / 83.6 / 74.0 | 1.000 | met |
| ss_1v08_0c_bcs | 68.81 | 92.0 / 92.3 / 83.9 | 107.5 / 85.7 / 74.2 | 1.000 | met |
| ff_1v32_70c_wcs | 69.45 | 86.7 / 87.0 / 81.5 | 88.2 / 84.5 / 74.2 | 1.000 | met |

wake at the crossings, six side by side with 5 fF per node (`signoff sim benches/crossings.toml wake
--corner ... -j 6`, 2026-12-26, commit b8f1c81); the limits are the specification's (power at most 8 uW,
power-down current at most 100 nA, wake-up at most 100 us, bias within 2 % and common mode within 10 mV
at READY). wakeup is the worst clock phase. wake's ready_clock_edge (the CLK rising edge that READY
follows, counted from the run's first) is 9 in every run, and 10 at ss_1v32_0c, where BOK comes later
after the release.

| crossing | power uW | pd_current nA | wakeup us | wakeup_bias % | wakeup_cm mV | result |
|---|---|---|---|---|---|---|
| ss_1v32_0c | 3.52 | 1.53 | 68.86 | 0.001 | 0.77 | met |
| ss_1v08_70c | 3.29 | 2.99 | 65.40 | 0.001 | 1.81 | met |
| ff_1v08_70c | 4.86 | 87.8 | 60.34 | 0.000 | 1.46 | met |
| ff_1v32_0c | 4.91 | 16.4 | 61.63 | 0.000 | 1.67 | met |
| ss_1v08_0c_bcs | 2.96 | 0.79 | 63.56 | 0.000 | 2.41 | met |
| ff_1v32_70c_wcs | 5.65 | 112.0 | 63.75 | 0.000 | 1.29 | power-down current over 100 nA, as at ff_1v32_70c |

With 3 fF per node (2026-12-25) the same runs gave the same results within their last digits, except at
ss_1v08_0c_bcs, where ngspice stopped at 103.5 us, after READY ('timestep too small', node vcm).

comp_ramp at the crossings, each run alone in a copy of the project with `signoff sim
benches/crossings.toml comp_ramp --corner NAME --samples 0` (six side by side, 2026-12-26, commit a8a3329);
ten passes of 100 decisions a ramp after the three offset searches, as at the sign-off corners. The limits
are the specification's (sigma at most 2 mV in each direction, shift at most 1 mV); each figure carries
its standard error from the pass-to-pass spread, and the sigma injected is the run's own .noise estimate.

| crossing | sigma injected mV (t_int ns) | sigma rise mV | sigma fall mV | shift mV (signed) | result |
|---|---|---|---|---|---|
| ss_1v32_0c | | stopped | stopped | stopped | ngspice stopped at 11.72 us, 'timestep too small', node xclk.n0 |
| ss_1v08_70c | | stopped | stopped | stopped | ngspice stopped at 11.77 us, 'timestep too small', node clk |
| ff_1v08_70c | 0.233 (1.94) | 0.272 +- 0.023 | 0.195 +- 0.020 | 0.051 +- 0.034 (-0.051) | met |
| ff_1v32_0c | 0.192 (1.29) | 0.194 +- 0.018 | 0.187 +- 0.016 | 0.024 +- 0.031 (-0.024) | met |
| ss_1v08_0c_bcs | 0.141 (6.02) | 0.167 +- 0.015 | 0.119 +- 0.012 | 0.033 +- 0.021 (-0.033) | met |
| ff_1v32_70c_wcs | 0.241 (1.40) | 0.243 +- 0.023 | 0.235 +- 0.020 | 0.033 +- 0.039 (-0.033) | met |

With 5 fF per node and comp_ramp's runs side by side (`signoff sim benches/crossings.toml comp_ramp
--corner ss_1v32_0c,ss_1v08_70c`, 2026-12-26, commit b8f1c81), ss_1v08_70c finished and met its rows
(sigma injected 0.168 mV, t_int 6.1 ns; rise 0.179 +- 0.017 mV, fall 0.161 +- 0.007 mV, shift 0.016 +-
0.017 mV), and at ss_1v32_0c three of the five ramp runs stopped in ngspice (at 260, 330 and 861 us),
so the comparator is not judged there. The other four, side by side with 5 fF (same commit):

| crossing | sigma injected mV (t_int ns) | sigma rise mV | sigma fall mV | shift mV (signed) | result |
|---|---|---|---|---|---|
| ff_1v08_70c | 0.210 (2.24) | 0.228 +- 0.023 | 0.211 +- 0.018 | 0.017 +- 0.024 (-0.017) | met |
| ff_1v32_0c | | stopped | stopped | stopped | the search after forced 1s stopped at 11.72 us, node xclk.n0 |
| ss_1v08_0c_bcs | | stopped | stopped | stopped | two of the five ramp runs stopped, at 66.4 us and 1.05 ms |
| ff_1v32_70c_wcs | 0.229 (1.58) | 0.207 +- 0.023 | 0.226 +- 0.029 | 0.022 +- 0.031 (+0.022) | met |

With 5 fF the comparator and clkgen stop at three of the six crossings (at two with 3 fF), always at a
CLK edge: the shunt moves these stops and does not remove them (design failures).

The two slow-device runs at the supply's other end stopped in the first of the offset searches, the
same kit-model stop as at ss_1v08_0c (design failures), so the comparator is not judged there.

Failures on the way: before the held-latch start, ota2_loop at ss_1v32_0c read its AC figures at a
false operating point (outputs at VDD, CMC at -0.85 V), and an earlier run of ota1_loop at
ss_1v08_0c_bcs gave no common-mode unity crossing (design failures, "Loop benches: railed held operating
point"). comp_ramp at ss_1v32_0c and ss_1v08_70c stopped in ngspice with 3 fF, and at ss_1v32_0c, ff_1v32_0c
and ss_1v08_0c_bcs with 5 fF (above; open in signoff/pending, row crossings).
