# Review record

Each finding of the design review (the plan's review, and the second review of the plan, as kept in the
design review table) with the test or run that covers it and its result. Figures name the run that made
them: "CI run" is `signoff run signoff/pewmod.toml` in a clean clone, whose logs are in
build/signoff/pewmod/spec/BENCH/CORNER/.

| finding | test or run | result | run |
|---|---|---|---|
| R1: first integrator swing exceeds the OTA range | mod_sine prints the settled v1 and v2 peaks; ota1_loop and ota2_loop print the OTA output range | at -3 dBFS v1 peaks at 182 mV and v2 at 117 mV differential (held values); the output range is 469 mV at ss_1v08_0c and 576 mV at tt. The model's ideal-loop peaks are not run yet (no model) | mod_sine tt_1v20_27c and ota1_loop, ota2_loop at all three corners, sign-off run of 2026-12-25 |
| R2: power-down budget misses clock current, hot leakage and fill | wake prints ipd_na with a current for each block, CLK running | 21.7 nA at tt (sequencer 16.4 nA, clkgen 4.2 nA, integ1 0.5 nA, others below 0.3 nA) and 14.3 nA at ss. At ff_1v32_70c the run stops with 'timestep too small' after its power-down window; its log shows 160 nA there (sequencer 102 nA, clkgen 40 nA, integ1 8 nA), over the 100 nA limit (CI run of 2026-12-25), so the fast-corner row is missed and open. No fill is used (the flow comes with the logic) | wake, sign-off run of 2026-12-25 |
| R3: SR latch and BS undefined in power-down; bistable .noise point | wake prints bs_pd_mv and the comparator's power-down current; comp_ramp prints the .noise sigma with its bandwidth | BS stays at 0.06 uV in power-down at tt, the comparator draws 0.16 nA; sigma_est 0.20 mV over 263 MHz (t_int 1.9 ns) at tt, 0.15 mV over 91 MHz at ss and 0.28 mV over 526 MHz at ff | wake and comp_ramp, sign-off run of 2026-12-25 |
| R4: loop benches have no true operating point | ota1_loop and ota2_loop tie SUMP, SUMN and CMC through 1 GOhm to the transient's values and print both operating points | the AC operating point agrees with the transient within 0.01 mV on the summing nodes, 0.15 mV on CMC and 1.3 mV on the output common mode at every corner. The ties also follow the output's departure from its transient value (design failures). At ss the transient's starting point needed ngspice's transient fallback (gmin and source stepping failed; signoff notes it), while the operating points behind the AC runs converged directly | ota1_loop, ota2_loop at three corners, sign-off run of 2026-12-25 |
| R5: no reset for seq at power-up | wake's second case ramps VDD over 20 us with PD low | READY stays below 32 mV until it rises 56.6 us (tt) and 64.5 us (ss) into the ramp, after BOK and the counted clocks | wake tt_1v20_27c and ss_1v08_0c, sign-off run of 2026-12-25 |
| R6: mod_sine reference misaligned | tests/test_bitstream.py and tests/test_mod_sine_post.py (pytest) | the ideal-loop bitstream gives 0.13 to 0.18 %FS at 250 Hz, a one-clock slip more than three times that, inverted bits over 20 %FS; garbled, short and missing records fail | `make test` |
| R7: no CI time budget | each whole-circuit bench prints or logs its CPU time; the README keeps a time table | mod_sine takes 5.2 s of CPU per clock at tt (172 decisions, about 15 minutes); whole CI 55.5 minutes on 8 cores, over the 30-minute aim | mod_sine tt_1v20_27c and the CI run of 2026-12-25 |
| C1: wake-up budget leaves out the BOK delay | wake prints wakeup_us as measured and for the worst clock phase (BOK delay plus seven clocks) | 52.3 and 63.0 us at tt, 52.3 and 66.1 us at ss; BOK comes 8.3 us (tt) and 11.4 us (ss) after PD falls; N_RST is 3 | wake, sign-off run of 2026-12-25 |
| C2: shorting Ci in reset starves a PMOS input pair | wake prints cm_err_mv at READY | not applicable to this design (NMOS pair, summing nodes at VCM); the output common mode is 2.6 mV (tt) and 3.1 mV (ss) from final at READY | wake, sign-off run of 2026-12-25 |
| C3: a fallback power header shorts REFP to REFN | wake prints the power-down currents into REFP, REFN, VCM and the input | no header is used; in power-down the reference draws 1.4 pA, VCM 80 pA and the input 0.15 pA at tt | wake tt_1v20_27c, sign-off run of 2026-12-25 |
| C4: comparator noise bandwidth is free | comp_ramp measures t_int in a transient at the run's corner and sets the bandwidth to 1/(2 t_int) | t_int 1.9 ns (263 MHz) at tt, 5.48 ns (91 MHz) at ss and 0.95 ns (526 MHz) at ff; sigma rows met at all three corners | comp_ramp, sign-off run of 2026-12-25 |
