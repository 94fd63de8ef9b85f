Design review
=============

The plan of PEWMOD was reviewed twice by reading it against the specification: once before any design
work (cases R1 to R7) and once more later (cases C1 to C4); the first landing was then reviewed on its
netlists, decks and logs (D1 to D8), and the work order for the corners (E1 to E3); the corners, layout
and model landings were reviewed on their runs (F1 to F9) and the work orders drafted from them (G1 to
G5). Cases marked "not done yet" are open: their fix and test are the review's, and no run covers them. Each case below held
for the plan or the landing as it was written. The table gives the failing case, its severity, what the design does about it, and the test or run
that covers it. Results and the runs that produced them are kept in the review record ("Review
record").

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - With a1 = 1/2 the first integrator swings to 1.5 of full scale at -3 dBFS and clips at the OTA's
       range, and the ideal loop falls to 44 dB.
     - Binding (SNDR)
     - a1 = 1/8, c2 = 1/2, d2 = 1/8 with a separate DAC capacitor in the second integrator.
     - wake and mod_sine print the v1 and v2 peaks; ota1_loop and ota2_loop print the OTA output range;
       the model clips at the characterised range and model_sndr prints its v1 and v2 peaks.
   * - R2
     - The power-down budget left out the clock current of reset flops, hot leakage and decap fill.
     - Binding (power-down current)
     - CLK stops at clkgen's first gate and at the sequencer's own clock gate (until the corners work the
       sequencer's flops were clocked in power-down, see D3); seq has six flops; no decap cells are used.
     - wake at ff_1v32_70c prints ipd_na with a current for each block.
   * - R3
     - A reset StrongARM leaves a symmetric NAND latch free to sit at VDD/2 with crowbar current, and a
       .noise point that lands latched has no gain.
     - Binding (power-down current, comparator sigma)
     - The SR latch is NAND3 with EN forcing Q = 0; .noise is taken with the regenerative pair held at
       precharge.
     - wake prints bs_pd_mv and the comparator's power-down current; comp_ramp prints the .noise sigma and
       its bandwidth.
   * - R4
     - The summing nodes and the CMFB control node reach the loop benches only through capacitors, so
       their AC operating point is set by leakage.
     - Binding (OTA gain and margins)
     - SUMP, SUMN and CMC are bench-only pins tied through 1 GOhm to their switched steady-state values;
       a held operating point more than 10 mV off is redone with clkgen's held latch started, and the
       bench stops if it stays off.
     - ota1_loop and ota2_loop print the AC operating point of these nodes next to the transient's.
   * - R5
     - With PD held low during a supply ramp the flops start at random, so READY can be high before the
       integrators were ever reset.
     - Binding (wake-up)
     - The flops are reset while PD is high or BOK is low.
     - wake's second case ramps VDD with PD low and prints READY's level before the counted wake-up ends.
   * - R6
     - Comparing the bitstream with the input at the same index leaves 1.7 %FS of error in the ideal loop,
       since the signal transfer is a two-clock delay.
     - Binding (function)
     - The reference is the input sampled at phi1d's falling edges and delayed two clocks.
     - The post script's tests: an ideal-loop bitstream gives about 0.15 %FS, and a one-clock slip moves it.
   * - R7
     - Whole-circuit runs are long, and the plan had no time budget for CI.
     - Process
     - One whole-circuit cycle is timed in each bench's log, and the README keeps a time table.
     - The time table in the README, from a recorded sign-off run.
   * - C1
     - The wake-up budget counted from PD, but the count starts at BOK; with BOK at 35 us and N_RST = 6,
       READY can come at 97 to 113 us depending on the clock phase.
     - Binding (wake-up)
     - N_RST is 3 (six flops: two synchroniser stages, three counted clocks, READY), and the bias keeps
       BOK under 12 us after EN at the corners run.
     - wake prints wakeup_us twice, as measured and for the worst clock phase (BOK delay plus seven clocks).
   * - C2
     - A PMOS input pair at a low summing-node common mode is starved after RST if RST shorts Ci.
     - Binding (wake-up, agreement)
     - Not applicable to this design: the OTAs use an NMOS input pair whose summing nodes sit at VCM, the
       common mode that a shorted Ci leaves.
     - wake prints cm_err_mv at READY.
   * - C3
     - A fallback power header with its outputs held low would turn on every PMOS switch and join REFP to
       REFN in power-down.
     - Binding (power-down current, reference load)
     - No header is used. clkgen itself holds every true phase low and every complement high while EN is
       low.
     - wake prints the power-down currents into REFP, REFN, VCM and the input.
   * - C4
     - The comparator's noise bandwidth was free, so the sigma rows could pass at any true noise.
     - Binding (comparator sigma)
     - The bandwidth is 1/(2 t_int), with t_int measured in a transient of the comparator at the same
       corner and common mode.
     - comp_ramp prints sigma_est_mv, t_int_ns and noise_bw_mhz at each corner.
   * - D1
     - Whole-circuit transients stop with 'timestep too small' (wake at ff_1v32_70c at 25.854 us, four of
       five comparator mismatch samples), and a looser setting put two sequencer flops into their other
       state without a message.
     - Binding (every whole-circuit row)
     - The stop was traced to a Newton iterate that the kit's compiled MOS model does not limit, on the
       nodes with the least capacitance, and to retries that start from its NaN (design failures). Every
       node carries 5 fF and 1 TOhm (3 fF before, which left agree stopped at tt and ss); options are
       validated against the tight setting on the same decks (READY clock, wake and power figures).
       comp_ramp still stops at ss and in one search on mismatch sample 4; those rows stay open.
     - The two short reproductions before and after; wake at tt side by side (READY clock, wake and power
       figures); the CI run.
   * - D2
     - Whole-circuit runs cost 5.2 s of CPU a clock, and CI took 48 to 68 minutes before the extracted
       core, the model and more faults.
     - Process (CI time)
     - trtol = 20 from the start was 1.31 times faster but flipped a flop, and KLU found no transient
       operating point, so neither is used. comp_ramp runs its searches and passes side by side, and
       agree and mod_sine end a fixed count of clocks after READY; their converting clocks now run at a
       looser step control with the step held short over each clock edge (F7).
     - wake at tt side by side; the README's time table from the clean-clone CI run of 4258b78 (71
       minutes, exit 0).
   * - D3
     - 160 nA in power-down at ff_1v32_70c, over the 100 nA limit: the sequencer clocked in power-down and
       leaking, clkgen's 40 nA; the 10 us window held 1.28 clocks.
     - Binding (power-down current)
     - clkgen's delay loads are PMOS to VDD (gate tunnelling was 33 of its 40 nA); the sequencer's clock is
       gated by EN; currents are averaged over two whole clocks. A header on the sequencer met the limit
       but stopped every whole-circuit run and is not used.
     - wake at three corners with each block's current and the reference, VCM and input currents.
   * - D4
     - ota1_loop and ota2_loop used ideal 200 nA and 100 nA bias currents and ideal phases.
     - Binding (OTA gain and margins)
     - IB1 and IB2 come from the bias cell and the held phases from clkgen with CLK held.
     - ota1_loop and ota2_loop at three corners print ib1_na and ib2_na.
   * - D5
     - With four passes the comparator's sigma scattered by 16%, one noise sequence repeated at every
       corner, and the estimator's end check failed for cut and complete records.
     - Binding (comparator sigma and shift)
     - Ten passes at the corners and four on a mismatch sample, with standard errors, a noise sequence
       spread over the corners, and an end check on the record's own sigma that holds for any pass count.
       Thresholds after a forced 0 and a forced 1, each ramp centred on its own, so that a comparator
       with memory is judged rather than stopping the bench.
     - comp_ramp at three corners and five samples; the estimator's tests; the planted comparator fault
       (outputs never precharged) against comp_shift_mismatch.
   * - D6
     - Records not true as written (R2's row, the pending header and current, R1's tt peaks against the ss
       range, mod_sine's phase comment).
     - Record
     - Each corrected; mod_sine's comment says the sine starts at its positive peak.
     - This table, the review record and signoff/pending, read against the logs.
   * - D7
     - RSTB is low in power-down, so PMOS reset switches conduct there.
     - Record
     - Kept low (high made the integrators leak 50 nA at ff); the sixteen PMOS that conduct are listed.
     - wake prints RST's and RSTB's levels in power-down and each integrator's current.
   * - D8
     - Two document folders.
     - Record
     - One folder, doc/.
     - The tree.
   * - E1
     - Clamps beside gated drivers feed a header's virtual rail (39.9 nA, as without the header).
     - Binding (power-down current)
     - No clamps; the header that was tried had every resting output from an always-on gate, and is not
       used (D3).
     - wake prints each block's current in power-down at three corners.
   * - E2
     - RST and RSTB clamped high together fight their drivers (172 uA).
     - Binding (power-down current, reset)
     - No clamps: RST and RSTB come from the sequencer's own gates, RST high and RSTB low in power-down.
     - wake prints rst_pd_min_mv, rstb_pd_max_mv and the power-down current.
   * - E3
     - Twenty comparator passes break the 30-minute run limit and stretch CI.
     - Process (CI time)
     - Ten passes rather than twenty (a pass costs about 1.7 CPU-minutes), four on a mismatch sample, with
       their standard errors printed; comp_ramp has its own 60 minutes and runs its passes in up to five
       ngspice runs side by side, each with its own noise seed.
     - The README's time table from the CI run.
   * - F1
     - Power-down current over its limit at ff (112.0 nA); the six reset flops are 74 of the sequencer's 86 nA.
     - Binding (power-down current)
     - Not done yet: fewer kit flops or a header that runs (open, pd_current).
     - wake at three corners with pd_current met with 20% margin at ff (not run yet).
   * - F2
     - The benches simulate Yosys's mapping of the sequencer, not the netlist the stock flow builds (nine more buffers).
     - Binding (power-down current)
     - Not done yet (open, seq-flow-netlist).
     - wake's power-down breakdown on the flow's netlist (not run yet).
   * - F3
     - Integrator bias legs of minimum length: OTA1's loop unity-gain frequency spreads from 243 to 864 kHz over the samples.
     - Binding (agreement, SNDR)
     - Not done yet: long, larger-area bias legs.
     - The characterisation's OTA current, unity-gain frequency and slew on the five samples (not run yet).
   * - F4
     - CMC and VBP pumped above VDD at every release.
     - Binding (reliability, wake-up)
     - Not done yet (open, integ-release).
     - wake printing the peak of CMC and VBP after the release at three corners (not run yet).
   * - F5
     - comparator runs stop inside clkgen, whose outputs the bench leaves open.
     - Binding (comparator rows)
     - Not done yet (open: the comparator rows and the comparator fault).
     - comp_ramp at three corners and five samples (not run yet).
   * - F6
     - integ1's own configuration measures nothing.
     - Process (layout sign-off)
     - Not done yet: the row stays pending until bias, clkgen, integ2 and comp are drawn (open, integ1:spec:ota1_pm).
     - signoff run of integ1.toml once those cells are drawn.
   * - F7
     - CI on a clean clone ran past its limits: agree's tt case had not finished after its 60 minutes
       (eight agree runs, sixteen ngspice cases on eight cores), SIGNOFF FAIL after 111 of 120 minutes;
       a whole-circuit clock costs 10.2 s of CPU and 760 time points.
     - Process (CI time)
     - Measured on a 31-clock whole-circuit deck: device evaluation is 86% of the CPU, and 85% of the
       accepted points fall in the 60 ns after each CLK edge. A looser step control alone, on the whole
       run or on the converting clocks, and KLU too, stopped runs with one long step across a clock
       edge's chain of events or let a sequencer flop fall into its other state (so did the sequencer's
       clock stopped after READY with reltol 3e-4). Kept: agree's decks and mod_sine run their
       converting clocks from the 15th CLK rise at reltol 1e-3 and trtol 20, with breakpoints every 3 ns
       over the 60 ns after each CLK edge (benches/converting_steps.sp) holding the step there to at
       most 1.6 ns: 0.49 of a case's points and CPU; wake and every other bench keep the sign-off
       setting. Sign-off runs one run a core. Not kept: five runs at a time (the landing's CI run of
       cb77270 past its 120 minutes), integ1's extraction with merged fingers (not the same circuit to
       the kit's model).
     - Sixteen agree cases and mod_sine at the looser control against the sign-off setting: every case
       ran, READY on the same clock edge, dc_err within 0.083 %FS, mod_sine's track error 0.093 against
       0.097 %FS (design failures, "CI time: the converting clocks at a looser step control"). The
       clean-clone CI run of 4258b78 on this machine: 71 minutes, exit 0, every bench within half of its
       time limit (agree's longest run 29.3 of 60 minutes), CPU and points a clock for each whole-circuit
       bench in the README's time table; before it, that of 675818b took 134 minutes, exit 1.
   * - F8
     - Standard errors at four passes overstate their confidence.
     - Process (comparator figures)
     - Not done yet.
     - The estimator's tests (not written yet).
   * - F9
     - The whole circuit's operating point depends on its stimulus: at ss_1v08_0c a DC input that no
       bench uses found no operating point.
     - Binding (function, agreement)
     - Every whole-circuit deck but wake's supply-ramp case starts in power-down with the reference and
       inputs at VCM, the stimulus after t = 0, and converges directly from the nodesets of
       benches/pd_start.sp; each run prints op_direct = 1 or fails.
     - tests/test_pd_start.py (the same sources at t = 0 in every deck, the nodesets, the log check);
       agree's deck at twelve input levels at ss_1v08_0c, before and after (design failures). CI run of
       675818b: op_direct = 1 in wake at three corners and in mod_sine; all sixteen agree cases
       converged directly (their logs, read with the project's check) and reached READY before sign-off
       stopped them at their time limit.
   * - G1
     - One power-down start for every deck would remove the power-up reset test.
     - Binding (wake-up)
     - wake's supply-ramp case is unchanged: the supply ramps from 0 V with PD low; its operating point
       at 0 V supply now comes from ngspice's transient fallback, with the figures of before.
     - wake's ramp_ready_us and ramp_ready_early_mv at three corners in the CI run of 675818b (56.64,
       64.46 and 48.83 us; 25.69, 34.63 and 36.21 mV at tt, ss and ff); the four starts compared at tt
       (design failures).
   * - G2
     - A loosened solver setting in [spice] reaches every bench.
     - Process (sign-off setting)
     - [spice] is unchanged and reaches every bench. The one option a deck sets is the looser step
       control of the converting clocks in agree's decks and mod_sine (reltol 1e-3, trtol 20, from the
       15th CLK rise, after READY), with breakpoints every 3 ns over the 60 ns after each CLK edge
       (benches/converting_steps.sp); wake, the loop benches, comp_ramp and bias_start run at the
       sign-off setting throughout (F7).
     - tests/test_pd_start.py (no option card in any deck; the one option command only in those decks,
       after READY and tloose; the breakpoint sources touch no net of the macro and cover each edge);
       agree's sixteen cases and mod_sine at the looser control against the sign-off setting
       (design failures, "CI time: the converting clocks at a looser step control").
   * - G3
     - Fewer flops cannot reach 80 nA on the flow's netlist.
     - Binding (power-down current)
     - Not done yet (folded into the power-down work order).
     - wake at ff on the flow's netlist (not run yet).
   * - G4
     - The power-down order changes every netlist without the CI bound.
     - Process (CI time)
     - Not done yet (folded into the power-down work order).
     - CI under 75 minutes with the tight-setting comparison on the final netlist (not run yet).
   * - G5
     - A 5% mismatch bar read from five samples.
     - Process (mismatch rows)
     - Not done yet.
     - The sigma predicted from device areas against the samples' spread (not run yet).
