# Review record

Each finding of the design review (the plan's review, the second review of the plan, the review of the
first landing and of the corners work order, the review of the corners, layout and model landings and of
the work orders drafted from it, as kept in the design review table) with the test or run that covers it and its result. Figures name the run that made
them: "CI run" is `signoff run signoff/pewmod.toml` in a clean clone, whose logs are in
build/signoff/pewmod/spec/BENCH/CORNER/.

| finding | test or run | result | run |
|---|---|---|---|
| R1: first integrator swing exceeds the OTA range | mod_sine prints the settled v1 and v2 peaks; ota1_loop and ota2_loop print the OTA output range; the model clips at the characterised range and model_sndr prints its v1 and v2 peaks | at -3 dBFS at tt v1 peaks at 181 mV and v2 at 118 mV differential on transistors (held values), against an output range of 576 mV at tt and 496 mV at ss_1v08_0c; at ss_1v08_0c itself v1 peaks at 181.5 mV and v2 at 118.3 mV (spikes during the transfers 261.6 and 158.9 mV) against ranges of 496 mV (OTA1) and 501 mV (OTA2), with 5 fF per node (`signoff sim` of mod_sine at ss_1v08_0c, 2026-12-26, 136 decisions, track error 0.073 %FS). On the model over 2^16 decisions the ideal loop peaks at 0.39 and 0.37 of full scale (model tests), and the characterised model at 230 and 208 mV at tt, 233 and 218 mV at ss and 241 and 246 mV at ff, with clip levels of 576, 496 and 619 mV. The -3 dBFS transistor record at ss stops in ngspice at 33.2 us (open, mod-sine-ss) | mod_sine tt_1v20_27c and ota1_loop, ota2_loop at three corners, CI run of 2026-12-25; mod_sine ss_1v08_0c, `signoff sim` of 2026-12-25; model_sndr at three corners, `signoff sim` of 2026-12-26 |
| R2: power-down budget misses clock current, hot leakage and fill | wake prints ipd_na with a current for each block, CLK running, averaged over two whole clocks | 4.68 nA at tt, 0.78 nA at ss and 112.0 nA at ff_1v32_70c (sequencer 86.0 nA, clkgen 8.5 nA, integ1 7.5, comp 5.4, integ2 3.1, bias 1.4), over the 100 nA limit at ff and open (D3). CLK reaches the sequencer through an AND gate with EN, so its flops are not clocked in power-down. The sequencer's stock flow places fill cells sg13g2_fill_1 and sg13g2_fill_2 only, no decap cells (flow/config.mk; logic_flow, `signoff sim` of 2026-12-26) | wake at three corners, CI run of 2026-12-25 |
| R3: SR latch and BS undefined in power-down; bistable .noise point | wake prints bs_pd_mv and the comparator's power-down current; comp_ramp prints the .noise sigma with its bandwidth | BS stays at 0.06 uV in power-down at tt, the comparator draws 0.19 nA; sigma_est 0.185 mV over 207 MHz (t_int 2.42 ns) at tt and 0.253 mV over 407 MHz (1.23 ns) at ff; at ss the .noise point converges only by ngspice's transient fallback and the run stops later in its ramp | wake and comp_ramp, CI run of 2026-12-25 |
| R4: loop benches have no true operating point | ota1_loop and ota2_loop tie SUMP, SUMN and CMC through 1 GOhm to the switched transient's values, print both operating points, redo a held point that is more than 10 mV off with clkgen's held latch started, and stop if it stays off | the held points agree with the transient at every sign-off corner without the restart; at the crossing ss_1v32_0c the restart mended a false point (outputs at VDD, CMC at -0.85 V; design failures). The transient's own start and the output-range sweep's first point still come from ngspice's fallback at some corners (signoff notes it) | ota1_loop, ota2_loop at three corners, CI run of 2026-12-25; `make crossings`, 2026-12-25 |
| R5: no reset for seq at power-up | wake's second case ramps VDD over 20 us with PD low | READY stays below 25 mV (tt), 36 mV (ss) and 37 mV (ff) until it rises 56.6 us (tt), 64.5 us (ss) and 48.8 us (ff) into the ramp, after BOK and the counted clocks | wake at three corners, CI run of 2026-12-25 |
| R6: mod_sine reference misaligned | tests/test_bitstream.py and tests/test_mod_sine_post.py (pytest) | the ideal-loop bitstream gives 0.13 to 0.18 %FS at 250 Hz, a one-clock slip more than three times that, inverted bits over 20 %FS; garbled, short and missing records fail | `make test` |
| R7: no CI time budget | each whole-circuit bench prints or logs its CPU time and points a clock; the README keeps a time table | met on one machine: the clean-clone CI run of 4258b78 took 71 minutes on its 8 cores with every bench within half of its time limit (agree's longest run 29.3 of 60 minutes; mod_sine 6.4 s and 371 points a clock at tt); before it 75.2 to 134 minutes (2026-12-25 to 2026-12-26). Open again on a machine with half the speed a core: 131 minutes, exit 0, agree 41 to 45 and wake 47 to 50 of their 60 minutes (ci-speed) | CI runs on a clean clone of 2026-12-25 to 2026-12-27 (last 7f5793f) |
| C1: wake-up budget leaves out the BOK delay | wake prints wakeup_us as measured and for the worst clock phase (BOK delay plus seven clocks) | 52.3 and 63.7 us at tt, 52.3 and 67.3 us at ss, 52.3 and 61.1 us at ff; BOK comes 9.0 us (tt), 12.6 us (ss) and 6.4 us (ff) after PD falls; N_RST is 3 | wake, CI run of 2026-12-26 (c35b0c8, 5 fF per node) |
| C2: shorting Ci in reset starves a PMOS input pair | wake prints cm_err_mv at READY | not applicable to this design (NMOS pair, summing nodes at VCM); the output common mode is 0.8 mV (tt), 6.5 mV (ss) and 1.6 mV (ff) from final at READY | wake, CI run of 2026-12-26 (c35b0c8) |
| C3: a fallback power header shorts REFP to REFN | wake prints the power-down currents into REFP, REFN, VCM and the input | no header is used; in power-down the reference draws 2.4 pA, VCM 81 pA and the input 1.1 pA at tt | wake tt_1v20_27c, CI run of 2026-12-25 |
| C4: comparator noise bandwidth is free | comp_ramp measures t_int in a transient at the run's corner and sets the bandwidth to 1/(2 t_int) | with 5 fF per node t_int is 2.76 ns (181 MHz) at tt and 1.42 ns at ff; sigma rows met at tt and ff, open at ss (the run stops) | comp_ramp, CI run of 2026-12-26 (c35b0c8) |
| D1: whole-circuit transients stop, or finish wrong | two short reproductions cut from the CI run's decks (comp_ramp sample 3 at tt, one 2.6 s transient; wake at ff cut to 27 us), a diagnostic build of the kit's PSP source that prints every evaluation off the supply, then wake at tt side by side with the tight setting; the CI runs on a clean clone | the stop is a Newton iterate that the compiled model does not limit, first on the nodes with the least capacitance (clkgen's stacked PMOS xclk.xmp8 and xmp9; the sequencer's flops at release_n's edge), growing to 1e11 V and a NaN junction current, after which every retry starts from the NaN (design failures). With 3 fF and 1 TOhm per node agree's +0.4 FS case at tt and -0.4 FS case at ss still stopped (CI runs of 2026-12-25 and 2026-12-26); with 5 fF every agree case, wake at three corners, mod_sine at tt and ss and comp_ramp at tt and ff finish, READY keeps its clock (72.27 us at every corner) and function_corners and model_agreement are met at all three corners. Still stopped: comp_ramp's fourth ramp run at ss (472.7 us) and the search after forced 1s on mismatch sample 4 (11.72 us), both at a CLK edge (open: comp rows at ss, comp mismatch rows) | trial runs, `signoff sim`, and the CI runs of 2026-12-25 and 2026-12-26 (last c35b0c8) |
| D2: whole-circuit runs too slow | wake's first case at tt, CPU side by side; the whole CI's wall time | trtol = 20 from the start was 1.31 times faster but put READY one clock after BOK, and KLU found no transient operating point, so neither is used; agree's and mod_sine's converting clocks run at a looser control with breakpoints over each clock edge (F7), 0.49 of their points; wake stays at the sign-off setting (22.1 to 23.1 s and 722 to 755 points a clock). The whole CI: 75.2 to 94.2 minutes (2026-12-25 to 2026-12-26), 134 on this machine for 675818b, 71 for 4258b78 | trial runs and the CI runs of 2026-12-25 to 2026-12-27 |
| D3: power-down current over its limit at ff | wake at three corners, currents averaged over the last two whole clocks before release | 4.70 nA at tt (stretch row met), 0.79 nA at ss, 112.0 nA at ff against 100 nA: sequencer 86.0, clkgen 8.5 (40 before: gate tunnelling in its delay loads, now PMOS to VDD), integ1 7.5, comp 5.4, integ2 3.1, bias 1.4 nA. A header on the sequencer gave 31.4 nA but stopped every whole-circuit run, with 1 fF and with 5 fF per node, so it is not used; the ff row stays open after four attempts | `signoff sim` of wake, 2026-12-25 and 2026-12-26; CI run of c35b0c8 |
| D4: stability rows read away from the real operating point | ota1_loop and ota2_loop with IB1 and IB2 from the bias cell and the held phases from clkgen | IB1 199 nA at tt, 153 nA at ss, 269 nA at ff (IB2 half of it); on the extracted integ1 ota1_pm 87.0, 92.0 and 86.2 deg, ota2_pm 89.4, 106.4 and 87.8 deg at tt, ss and ff (5 fF per node); all stability rows also met at the six crossings, with 3 fF and again with 5 fF | ota1_loop and ota2_loop, CI run of 2026-12-26 (c35b0c8); `make crossings`, 2026-12-25 and 2026-12-26 |
| D5: comparator figures carry more digits than their record | comp_ramp with ten passes at the corners and four on a mismatch sample, standard errors and ratios to the injected sigma printed; the estimator's end check on the record's own sigma, with tests for cut and complete records; thresholds after a forced 0 and a forced 1, each ramp centred on its own; each ramp run with its own noise seed; the planted comparator fault | tests pass (one listed miss: one-pass Student-t(5) records are refused 8 times in 1,600). With 5 fF per node at tt 0.182 +- 0.012 mV rising (1.03 of the injected 0.176 mV), 0.172 +- 0.015 mV falling (0.98), shift 0.036 +- 0.025 mV; at ff 0.212 +- 0.022 and 0.217 +- 0.019 mV, shift 0.019 +- 0.031 mV; on samples 1, 2, 3 and 5 sigma 0.153 to 0.224 mV and shift 0.022 to 0.035 mV. The ss run and sample 4's search stop in ngspice (open). The fault (outputs never precharged) reads 64.4 to 72.3 mV of shift on four samples, but sign-off does not count the catch while sample 4 gives no value without it (open); with 3 fF it was caught (64.2 to 71.9 mV) | `make test`; CI runs on a clean clone of 2026-12-25, 9b97d60 and c35b0c8 |
| D6: records not true as written | this record, the design review table and signoff/pending read against the logs | corrected: R2's row, the pending header and the ff current, mod_sine's phase comment, comp_ramp's decision count. The -3 dBFS record at ss (R1) stopped in ngspice with 3 fF per node, and ran through with 5 fF (R1's row) | reading; `signoff sim` of mod_sine at ss, 2026-12-25 and 2026-12-26 |
| D7: reset switches conduct in power-down | wake prints RST's lowest and RSTB's highest level in power-down | RST at 1.2 V and RSTB at 0.2 uV at tt: RSTB stays low, since high made the integrators leak 50 nA at ff; sixteen PMOS conduct, each joining nodes of one side (design failures) | `signoff sim` of wake, 2026-12-25 |
| D8: two document folders | the tree | one folder, doc/ | |
| E1: clamps beside gated drivers feed the virtual rail | the header that was tried drove every resting output from an always-on gate, with no clamp | the header met the current but stopped the transients, so no header is used | trial runs, 2026-12-25 |
| E2: RST and RSTB clamped together fight their drivers | wake prints RST's and RSTB's levels and the power-down current | no clamps; RST 1.2 V and RSTB 0.2 uV in power-down at tt, 4.68 nA in all | `signoff sim` of wake, 2026-12-25 |
| E3: twenty comparator passes break the run limit | CPU per clock of comp_ramp; comp_ramp's own minutes | about 1.0 s of CPU a clock, so 20 passes are 34 CPU-minutes and 20-pass runs stopped in every trial before the node shunts; the bench runs ten passes and four on a mismatch sample, in up to five ngspice runs side by side, with 60 minutes of its own: 12.4 to 13.5 minutes of wall time at a corner and 5.8 to 9.7 on a sample in the CI run | trial runs; CI run on a clean clone of c35b0c8 |
| F1: power-down current over its limit at ff | wake at three corners | not done yet (open, pd_current) | |
| F2: the benches simulate Yosys's sequencer, not the flow's | wake's power-down breakdown on the flow's netlist | not done yet (open, seq-flow-netlist) | |
| F3: integrator bias legs of minimum length | the characterisation's OTA current, unity-gain frequency and slew on five samples | not done yet | |
| F4: CMC and VBP pumped above VDD at the release | wake printing their peaks at three corners | not done yet (open, integ-release) | |
| F5: comparator runs stop inside clkgen | comp_ramp at three corners and five samples | not done yet (open: the comparator rows and fault) | |
| F6: integ1's own configuration measures nothing | signoff run of integ1.toml once its bench's cells are drawn | not done yet (open, integ1:spec:ota1_pm) | |
| F7: CI fails on a clean clone; the whole-circuit clock got dearer | a 31-clock whole-circuit deck at tt with rusage, side by side; option trials on it; looser controls on agree's converting clocks against the sign-off setting at three corners and five samples; KLU; a queue model; the sequencer's clock stopped after READY (with an instrumented copy of the kit model to find the divergent step); breakpoint windows over each CLK edge with reltol 1e-3 and trtol 20 from the 15th CLK rise, sixteen agree cases and mod_sine against the sign-off setting | device evaluation is 86% of the CPU; 85% of the accepted points fall in the 60 ns after each CLK edge; every looser control alone, and KLU, stopped a run or lost a sequencer flop (sample 3 stopped in both polarities with the sequencer's clock stopped and reltol 3e-4: a 5 ns step across PH1's rise); with the breakpoints held the step to 1.6 ns there, all sixteen cases ran, READY on the same edge, dc_err within 0.083 %FS, 0.49 of the points; kept in agree and mod_sine only. CI met: 71 minutes, exit 0, every bench within half of its limit (agree 29.3 of 60 minutes) | trial runs (scratch decks), 2026-12-26 and 2026-12-27; clean-clone CI run of 4258b78 on this machine, 71 minutes, exit 0 |
| F8: standard errors at four passes overstate their confidence | the estimator's tests | not done yet | |
| F9: the whole circuit's operating point depends on its stimulus | tests/test_pd_start.py; agree's deck at twelve input levels at ss_1v08_0c before and after; the power-down point at three corners, five samples and six crossings; op_direct printed by wake, mod_sine and agree | before: twelve different operating points, each by gmin stepping, one case stopped at BOK's edge (-0.5 FS); after: one operating point, found directly from the nodesets at every corner, sample and crossing and equal to the gmin-stepped one within 81 uV; eleven levels reach READY at 64.46 us and one (+0.1 FS) stops at BOK's edge; op_direct = 1 in wake and mod_sine at tt (`signoff sim`) and in every agree case run | scratch decks and `signoff sim`, 2026-12-26 |
| G1: one power-down start would remove the power-up reset test | wake's supply-ramp case, unchanged; four starts of it compared at tt | READY rises at 56.6425 us in every start; the highest READY level before the count ends reads 25.69 mV with ngspice's fallback against 25.70 mV before the nodesets (`signoff sim` of wake at tt: ramp_ready_early_mv 25.69, ramp_ready_us 56.64) | `signoff sim` of wake, scratch decks, 2026-12-26 |
| G2: a loosened setting in [spice] reaches every bench | tests/test_pd_start.py (no option card in any deck; the looser control of the converting clocks only in agree's decks and mod_sine, after READY and the 15th CLK rise, with the breakpoint windows of benches/converting_steps.sp); the validation runs of F7 | [spice] unchanged; wake, comp_ramp, the loop benches and bias_start at the sign-off setting throughout | `make test` |
| G3: fewer flops cannot reach 80 nA on the flow's netlist | wake at ff on the flow's netlist | not done yet | |
| G4: the power-down order changes every netlist without the CI bound | CI time and the tight-setting comparison on the final netlist | not done yet | |
| G5: a 5% mismatch bar read from five samples | predicted sigma against the samples' spread | not done yet | |
