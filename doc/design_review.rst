Design review
=============

The plan of PEWMOD was reviewed twice by reading it against the specification: once before any design
work (cases R1 to R7) and once more later (cases C1 to C4). Each case below held for the plan as it was
written. The table gives the failing case, its severity, what the design does about it, and the test or run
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
     - wake and mod_sine print the v1 and v2 peaks; ota1_loop and ota2_loop print the OTA output range.
   * - R2
     - The power-down budget left out the clock current of reset flops, hot leakage and decap fill.
     - Binding (power-down current)
     - CLK stops at clkgen's first gate; seq has six flops; no decap cells are used.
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
     - SUMP, SUMN and CMC are bench-only pins tied through 1 GOhm to their switched steady-state values.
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
