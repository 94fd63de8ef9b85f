# Design failures

Each failure met while designing PEWMOD, with its cause and the fix. Figures name the simulation that
showed them; "scratch deck" means a deck kept outside the repository while the block was designed.

## bias: BOK came before the bias had settled
The first BOK was the start-up's hold node Z through an inverter, so it tripped near VDD/2 while the
start-up was still injecting. At tt_1v20_27c BOK rose at 3.2 us with IB1 still 16% high, and the bias
settled only at 5.2 us (bias_start, first cut). The fix is a detector that compares a copy of the core
current against a PMOS driven by Z, a weaker start-up device and a 20 fF hold-back capacitor, so that
BOK now follows the 2% settling point at every corner run (bias_start at the three corners).

## bias: power-down current of 7.2 nA at ff_1v32_70c
A 4 um^2 PMOS in the BOK detector that is on in power-down leaked through its gate, and the detector's
unstacked NMOS leaked 3.6 nA. The PMOS was made 0.5 um^2 and the NMOS stacked with an EN-gated device,
which brought the bias to 1.4 nA (bias_start, ipd_na at ff_1v32_70c).

## bias: a long NMOS that stays on in power-down leaked 2.2 nA through its gate
This was the BOK inverter's NMOS, 0.15 um/2 um, at ff_1v32_70c. A minimum-length NMOS replaced it, with a
long PMOS to limit the crowbar current while BOK moves.

## clkgen: non-overlap gap too small at the fast corner
With 2.6 um delay capacitors the gap was 10.4 ns at ff_1v32_70c, and with 3 um capacitors 10.5 ns at ff,
1.32 V and 0 C, just above the 10 ns the architecture asks for (scratch deck, 40 fF of switch gates on
each phase). Capacitors of 3.4 um give 14.9 ns and 12.5 ns.

## integ1: input pair wired to the wrong folding nodes
The pair device driven by SUMP drained into the wrong folding node, which made the OTA non-inverting
in the integrator loop and sent the output to a rail in the first transient. The device driven by SUMP
now drains into FP.

## integ1: tail mirror error starved the folded branch
NMOS gm/gds in this kit is only 20 to 60, even at L = 8 um, so the tail mirror ran 15 to 60% high and
left 45 nA in the folded branch at ff_1v32_70c. The CMFB now acts on the PMOS sources, which absorb the
tail error, and the NMOS cascodes and sinks are 8 um long.

## integ1: slewing missed 0.05% settling at the slow corner
The first cut slewed the full DAC charge (0.5 pC) through a 160 nA branch and took 3 us at ss_1v08_0c,
against a 3.9 us phase. The branch is now 320 nA with a tail 20% larger, at 1.90 uA in all.

## integ1: an RST switch to VCM drew 76 nA from VCM in power-down
Holding the outputs at VCM through an RST switch drew 76 nA from VCM at ff_1v32_70c through the leaky
long-L NMOS stack. The summing nodes and outputs now reach VCM only through switches that a phase also
closes.

## integ1: gate leakage turned the PMOS sources on in power-down
Gate leakage from the PMOS current sources to their drains pulled VBP down and turned the sources on,
19 nA at ff_1v32_70c. A weak keeper gated by the phases and RSTB holds CMC and VBP at VDD when no phase
runs (10.9 nA).

## integ1: narrow bias fingers and wide PMOS fingers
Bias-leg fingers of 0.15 um carried 70% of a 0.3 um finger's current, which put the OTA at 3.9 uA; the
fingers are 0.3 um again. The kit's PMOS model shifts threshold for single fingers wider than about
12 um (Vsg up 0.15 V at 48 um), so fingers are kept at 10 um or less, and the script that types out the
integrator schematics refuses a wider one.

## ota1_loop: a plain 1 GOhm tie gave a false operating point
Tying SUMP, SUMN and CMC through 1 GOhm to fixed values let gmin and junction leakage move the summing
nodes by 20 mV, and the output common mode railed at 34 mV. Each tie source now also follows the output's
departure from its transient value (gain 1 on the differential, 100 on CMC and the summing-node common
mode), standing in for the DC paths that the switching closes.

## integ1: reset too weak at the slow corner
With reset held only through the switches, the output common mode sat 11 mV off when RST fell at
ss_1v08_0c. The reset switches are 1 um wide, and the tail-to-source ratio is balanced at ss.

## bias: a chain of eight rppd resistors stalled whole-circuit transients
Every transient of the whole modulator stopped with 'timestep too small' at some phase edge, at times
that moved with the tolerances and the step size, and the same deck without the bias (ideal current
sources) ran through. With the eight rppd segments replaced by ideal resistors the reduced deck ran
through as well, and so it did with one rppd of the same length drawn with seven bends (b = 7). The bias
now uses that single device, which has the same resistance within 0.4%.

## Whole-circuit transients stop with 'timestep too small' at clock edges
Runs of the whole modulator stopped with 'timestep too small' a few nanoseconds after a CLK edge, with the
trouble reported on whichever externally fed node came first (VCM, REFN, INP, CLK). For one netlist and
one set of options the stop comes at the same time on every run, and a small change anywhere moves it.
It was seen with the sparse solver and with KLU, with reltol from 1e-4 to 5e-3, with vntol, abstol, gmin,
chgtol, pivtol and rshunt changed, with trapezoidal and Gear integration, and with 5 ns clock edges.
Reduced decks without the sequencer, or without the comparator, ran through 74 clocks; both together
did not. Three changes made stops rarer and stayed: one bent rppd in the bias (see above), a MOS gate in
place of a MIM unit as the clkgen delay load, and a buffer of its own on the sequencer's clock. The cause
itself is not found. The whole-circuit benches now limit the step to 100 ns at the default reltol, which
ran through more often than any other setting tried but not always (a reduced deck still stopped at
80 us); a whole-circuit row whose run stops this way is listed as open with this reason. The mechanism was found later
(see "Whole-circuit stops: a divergent Newton step" below).

Further runs (2026-12-25; trial runs of copies of the stopped decks, none committed) narrowed the
mechanism. A stopped comp_ramp mismatch run (ss_1v08_0c, sample 1)
stops at the same instant, 1 ns into a CLK falling edge at 671.876 us, with the step limit at 7.8 us or
100 ns and with the iteration limit itl4 at 10 or 100: the stop does not depend on the step control,
which points to a Newton iterate that cannot recover rather than to truncation error. With `set ngdebug`
ngspice reports the first externally fed node as NaN during Newton iterations (seen in the first operating
point, where its ten NaN warnings are used up). A single sg13_lv_nmos swept over -6 to 6 V on every
terminal at ss and 0 C gives no NaN, so the kit's MOS model returns NaN only far outside the supply, at a
wild iterate. The kit's MOS devices are compiled Verilog-A (OSDI), which evaluate at the last Newton
iterate and have no voltage limiting; a NaN there would stay in every retry at a smaller step, which fits
every stop seen so far. This is the probable cause, not shown at the stop itself.
With the first operating point found by gmin stepping alone (`.option noopiter`), the first NaN
warnings come at the stop itself (comp_ramp reduced to its ramp run, 105 us), which confirms that the
solution turns NaN there. Three changes only moved the stops: trtol = 1 (121 us instead of 105 us),
ideal capacitors in place of every MIM unit of the whole circuit (wake at ff_1v32_70c: 26.5 us instead
of 25.9 us), and ideal capacitors in place of the comparator's four MIM units alone (119 us, after the
wake-up). None of these trial netlists is kept.

## comp_ramp: clock wire loads and noisy source resistors
The first comp_ramp loaded CLK and EN with 10 fF wire capacitors and counted the 1 kOhm source resistors'
noise in the .noise estimate. The ff_1v32_70c run stopped at 535 us. The bench now drives CLK and EN
with 5 ns edges through 1 kOhm without the extra loads, and marks the source resistors noiseless so that
sigma is the comparator's own (the .noise estimate at tt is 0.20 mV in the CI run of 2026-12-25, 0.22
mV in the sign-off run before the change). With that change the ff run
finishes (sigma 0.20 and 0.25 mV, shift 0.042 mV); four of five mismatch samples at tt still stop (CI
run of 2026-12-25).

## bias_start crashed where the bias did not start
With the start-up current steered into the PMOS gates (the planted fault), the core stayed off after
the power-down release, BOK never rose, and the deck quit on the missing BOK measure: a crash, where a
failing figure was due. The deck now prints iref_ratio for both cases first and says plainly when BOK
did not rise or the current did not settle; signoff is told that those two measures may fail.

## Power-down current over the limit at ff_1v32_70c
The wake run at ff_1v32_70c stops after its power-down window, and its log shows the supply drawing
160 nA there against the 100 nA limit: the sequencer's kit cells 102 nA, clkgen 40 nA, integ1 8 nA
(CI run of 2026-12-25). The sequencer's part is the leakage of its kit cells and the clock current of
its flops; clkgen's was gate tunnelling in its delay loads (fixed, below). The sequencer's header that
was tried is recorded below; the fast-corner current is still over its limit.

## Whole-circuit stops: a divergent Newton step in the kit's MOS model, then every retry from NaN
Found on two short reproductions cut from the CI run's decks: comp_ramp's mismatch sample 3 at tt
(one offset-search transient, 2.6 s) and wake at ff_1v32_70c cut to 27 us (15 s). The diagnosis used a
copy of the kit's own PSP 103 Verilog-A source, compiled outside the repository with OpenVAF, that
prints the instance, time and terminal voltages whenever an evaluation leaves the supply by more than
a volt or returns a non-finite value; nothing of it is committed and the product runs on the kit's
compiled model.
- Newton iterates beyond the supply are common: at nearly every clock edge some evaluations see 5 to
  10 V and recover. In comp_ramp sample 3 the step from 3.92404 us (2.4 ns long, 18 ns after the CLK
  rise, while clkgen's delay cell xd4 slews) starts at the PH2 gate's PMOS stack (xclk.xmp9, xmp8: node
  S8 at 6 V), spreads into the comparator and grows over four iterations to 1e11 V, where the junction
  current of xdut.xmbp11 is NaN. In the wake run the first overshoot is on the sequencer's six flops at
  release_n's edge (BOK rising, 25.85 us): their RESET_B devices see 15 to 17 V.
- Every retry at a shorter step then starts from that NaN iterate: ngspice's built-in devices predict
  their own voltages after a rejected step, while the compiled models read the last iterate. So the
  run can only stop, whatever the step control does; itl4 of 4, 6 or 8 stops at the same instant.
- The first wild nodes are the ones with the least capacitance: internal nodes of stacks (S5, S7, S8,
  s1_q, the flops' inner nodes), a fraction of a femtofarad, where a current error of a microampere in
  one Newton step moves the node by volts.
Fix: every node carries 1 fF to ground (cshunt = 1e-15), about the least wiring a drawn net has, and
10 TOhm (rshunt = 1e13), which also gives the capacitor plates behind open switches a DC reference for
the loop benches' operating points. The five comp_ramp mismatch samples at tt that stopped four times
in five now all finish (trial copies of the CI run's decks, 2026-12-25). Validated on wake at
tt_1v20_27c, both settings side by side on one machine: READY at the same clock (52.2662 us), power
3.803 against 3.793 uW, the power-down current 23.6 against 21.7 nA (the flops clocked in reset now
charge 1 fF more on each node), BOK 8.42 against 8.27 us, the common-mode error 2.2 against 2.6 mV.
Trials that did not serve: trtol = 20 with the same shunts was 1.31 times faster but let READY rise at
48.8 us, one clock after BOK (a latch in its other state, no message); step limits of 50, 20 and 10 ns
on the 27 us ff run pass, pass and stop; 1 fF alone does not carry a sequencer behind a power header
past BOK's edge at ff (next section), 10 fF does, and is kept out as too much load.

## Loop benches: no operating point on the extracted integ1 with the bias cell and clkgen
With IB1 and IB2 from the bias cell and the held phases from clkgen, ota1_loop's held-phase operating
point on the extracted integ1 at tt failed in every fallback (gmin, source stepping, transient): the
plates of integ2's capacitors behind open switches have no DC path, and the first Newton iterates flew
them to 20 to 30 V. Nodesets on the summing nodes, the phases and clkgen's internal nodes, noopiter,
gminsteps = 0, optran and KLU did not help; gmin = 1e-11 or rshunt = 1e12 or 1e13 did, with the same
margins to 0.01 deg. Fix: rshunt = 1e13 in both configurations (previous section), which changes no AC
figure to the digits printed.

## clkgen: 33 of its 40 nA at ff were gate tunnelling in the delay loads
An operating point of clkgen alone in power-down at ff_1v32_70c gave 39.9 nA, of which each of the four
delay cells' 1.6 x 1.2 um NMOS gate loads drew 8.3 nA: node X rests high in power-down, so each load sat
in inversion at 1.32 V and tunnelled. At tt the same loads drew 3.9 of clkgen's 4.2 nA. Fix: the load is
a PMOS with source, drain and well on VDD, which holds no voltage while X rests high; 8.4 nA at ff and
0.47 nA at tt in the whole circuit. A 1.6 x 1.2 um PMOS left one gap at 9.95 ns at ff; 1.8 x 1.2 um
gives at least 10.98 ns on every edge pair there (scratch deck: clkgen driving integ1, integ2, comp and
the top level's phase-wire loads, 1 ns step limit).

## RSTB high in power-down made the integrators leak 50 nA
Trial: RSTB high in power-down, so that no PMOS reset switch conducts (review D7). At ff_1v32_70c
integ1 rose from 8.0 to 50.3 nA and integ2 from 3.1 to 7.1 nA: RSTB low is what holds each integrator's
CMFB control CMC and VBP at VDD in power-down (keeper MK1 to MK3 and MT4). Kept: RSTB low. In power-down
these PMOS conduct in each integrator, each joining nodes of one side: the reset switch halves MPT1P,
MPT1N, MPT2P, MPT2N, MPT3P, MPT3N (beside their NMOS halves, which RST also closes), MT4 (CMC to VBP) and
the keeper MK3, sixteen in the two integrators.

## The sequencer behind a power header stopped every whole-circuit run
A PD-driven 2/0.25 um PMOS header on the sequencer's kit cells, with always-on gates for EN, RST, RSTB,
READY and the clock, and a 10 x 10 um PMOS reservoir on the switched rail (without it the rail fell
0.37 V at each clock edge at ff), brought the power-down current at ff_1v32_70c to 31.4 nA and at tt to
1.96 nA. But wake then stopped in ngspice with 'timestep too small' at every corner, at the onset of
BOK's edge (tt 28.20 us, ss 31.34 us, ff 25.41 us) and early in the supply-ramp case, where before it
finished at tt and ss. Header sizes, a resistor or an always-on header in its place, rail capacitors of
250 fF to 1 pF, a BOK buffer, an ideal BOK edge and a 50 ns step limit all stopped; only the header
replaced by 1 Ohm ran. The smallest reproduction: a kit buffer and three kit reset flops on a rail
behind the header, RESET_B ramped through mid-rail over 300 ns, stops on its own at 8.35 us; with the
rail on a source it runs. With 1 fF on every node it still stops at ff (25.97 us); with 10 fF it runs.
Not kept: the header is left out, the sequencer's clock is gated by EN before its buffer (an AND gate),
and the power-down current at ff stays over its limit (112 nA on a scratch deck cut to the power-down
window, sequencer 86 nA).

Tried again with 5 fF on every node (2026-12-26; the same header, always-on gates and reservoir on
the present top level, `signoff sim` of wake at ff_1v32_70c on a trial branch, nothing kept): the run
stopped in ngspice at 26.37 us, 'trouble with node vcm', at BOK's edge as before. The header stays out.

## Integrators: CMC and VBP pumped 0.43 V above VDD at the release
Seen in the whole circuit at tt, with or without the header: at the release the first P1 joins the
integrators' reset nodes to VCM while the keeper lets go of CMC, and CMC and VBP of both integrators go
to 1.63 V, then decay over microseconds (integ1's still 1.39 V at 28 us). Their PMOS junctions are
forward-biased meanwhile. Not fixed yet: the keeper's release has to follow the first transfer, in both
integrators and in the drawn integ1.

## integ1 layout
- **Generated cells lost from the layout.** The first script saved each generated device cell to a
  folder to read its pin labels back; Magic then took those cells as files on disk, `getcell` could
  not read them, and the GDS held one cell, named by its path, with wires and no devices. Fix: nothing
  is saved; the pin points follow from the generator's geometry for one finger (drain and source
  contacts at ±(l/2 + 0.19) um, the gate contact above the diffusion; the dogbone of a 0.15 um device
  apart) and each cell's bounding box is read in memory.
- **The kit's generators broke under the script's helpers.** A helper named `units` hid Magic's
  command of that name, and two-argument `+`/`-` procedures hid the multi-argument operators the
  generators call. Fix: the helper is `useq`, and the script imports `::tcl::mathop::*` instead.
- **ota1_pm could not be read in integ1's own configuration.** The loop bench holds integ2 and comp as
  well; with only bias, integ1, integ2 and clkgen listed, comp was an unknown subcircuit (schematic
  runs void), so comp is listed too. Kind analog then still measures the row only when every cell its
  bench holds is drawn ('integ2 has no layout yet; not measured'): entered in pending
  with the margins that its item ota1_pm/schematic prints on the extracted integ1.
- **Summing nodes coupled to each other and to the opposite output.** The first extraction gave 162 fF
  from SUMP to SUMN and 73 fF from SUMN to FBP (against 3 fF from SUMP to FBN): the cap array's buses
  lay side by side in alphabetical order over the array's whole width, and the Metal3 channel ran
  every track over the block's width with SUMP beside SUMN. Fix: a VSS bus beside every signal bus in
  the array, each bus and track cut to its own extent, and the channel ordered so that each
  high-impedance net has a quiet neighbour: 23 fF SUMP to SUMN, 10 and 3 fF to the opposite outputs.
- **Spines coupled what the channels kept apart.** Folding the rows onto two channels (133,000 um2 to
  107,500 with the shields) joined the channels and the array by Metal2 spines side by side over 360
  um: TP took 19 fF from SUMN and OUTP 62 fF from VBPC. Fix: a VSS shield spine between every two
  spines but beside the supplies (TP to SUMN 2.4 fF), and the outputs' tracks between their own
  feedback net and the cascode sources (OUTP to VBPC 6 fF).
- **ota1_loop void at tt on an intermediate extraction.** With the shielded one-channel layout the
  loop margins were printed (85.5 deg), then the output-range DC sweep failed at its first point, vdm
  = -1.3 V ('Timestep too small; trouble with node vcm'), the PSP models' known convergence trouble;
  the layout before and the one after run through. Capacitance plays no part in a DC sweep; what moved
  it is the netlist's device order and junction sizes, which no layout sets reliably; started at vdm =
  0 the same sweep converges. Fix, not yet made (the bench is being reworked): sweep outwards from 0
  in two halves.

## Ramp estimator: a fixed share of wrong decisions at the record ends
The first end check refused a record when more than 2% of the decisions in its outer tenth were wrong.
In numpy runs of the estimator it accepted 32 of 200 ramps cut at +1.5 sigma with 4 passes (their
sigma read 0.78 of the true one) and refused 38 of 1600 complete +-6 sigma records with one pass and
Student-t(5) noise, because one wrong decision in a short guard is already more than 2%. The check now
asks that each end of the record lie at least three of the record's own sigma beyond its own crossing,
which holds at any pass count: 6 of 2000 cut Gaussian records are accepted at 4 passes, and 2 of 4000
Gaussian and 15 of 4000 Student-t(5) complete records are refused at one pass.

## comp_ramp: a noise step on a transient's end
The first source that spreads the noise sequence over the corners stepped every half clock period, so
one of its breakpoints fell on the end of the 2-period integration-time transient. Every run (tt and two
mismatch samples, one pass) stopped there with a zero timestep. The idle sources now step together
with vnoise, a quarter period after the clock edges, or once after the run's end.

## comp_ramp: '>' in a let line is a redirection
In ngspice's control language `let flag = a > b` writes a to a file named b. The mismatch flag took the
voltage difference itself (6e-15 V in a typical run), so typical runs took the mismatch pass count. The
comparison is now written with `gt`.

## comp_ramp: the ramp transient's end passed with six digits
`tran $&period $&t_last` passes t_last with six significant digits. At 2 passes the end fell 1.9 ns
(1.2e-6) short of the last decision, and the deck's own check reported a transient that had stopped.
The run now ends an eighth of a period after the last decision, and the check compares the last time
point with the last decision.

## comp_ramp: twenty passes outlast the clock-edge stop
A 20-pass record is 2,003 clocks in one transient, and at tt_1v20_27c every 20-pass run tried stopped
with 'timestep too small' at a clock edge (see "Whole-circuit stops" above): after 163 clocks with
the first corner-spreading source, 259 without it, 552 with it moved by a quarter period, and 800 with
the deck as it was before, passes alone raised to 20 (trial copies of the sign-off deck, 2026-12-25).
The deck as committed stopped after 992 clocks at tt_1v20_27c and 232 at ff_1v32_70c (`signoff sim`),
and a 2-pass run at ss_1v08_0c after 171.
Runs of 2 and 3 passes at tt and ff, typical and two mismatch samples, finished.
A run costs 20 s and then about 1.0 s of CPU a clock at tt, ss and ff, so 20 passes take 34 CPU
minutes and 8 passes 14. These runs used the options before the 3 fF and 1 TOhm shunts; the deck now runs ten passes and four on a mismatch sample.

## Loop benches: railed held operating point at ss, 1.32 V, 0 C
In ota2_loop at the crossing ss_1v32_0c the held-phase operating point failed in Newton, gmin stepping
and source stepping. The cause is clkgen's non-overlap latch with CLK held, a loop of positive gain
through its NOR gates and delay lines: with clkgen's latch started by nodesets, the rest converged at
once, and bias and clkgen alone failed without them (scratch decks cut down at ss_1v32_0c). ngspice then
took the end of a 10 us transient from the zero state as the operating point, where the integrators,
tied through 1 GOhm to about 1 pF (about 1 ms to settle), were far from their held state: outputs at
VDD, CMC at -0.85 V, and the AC figures false (pm_deg 109 deg at 32 MHz, cm_pm_deg 98.9 deg). Fix: each
held operating point is compared with the switched transient's snapshot (CMC, output difference and
common mode); more than 10 mV off, the point is redone with nodesets that start the latch in the state
the held clock sets, and the bench stops if it is still off. Nodesets on every run moved last digits at
the sign-off corners (ota2 tt v2_op_mv -74.9332 to -74.9132 mV), so they are applied only when needed.
The 34 printed figures at each sign-off corner are unchanged to their digits (`signoff sim` before and
after, 2026-12-25); ss_1v32_0c now gives pm_deg 90.1, pm_hold_deg 84.9 and cm_pm_deg 73.5 deg, and
`make crossings` of both loop benches met every row at all six crossings. The ota1_loop case at
ss_1v08_0c_bcs that had given no common-mode crossing converged directly in these runs; its earlier
run's difference was not found. Still unguarded: the output-range sweep starts at -1.3 V through
ngspice's fallback at ss_1v32_0c and ss_1v08_0c_bcs (the ends it prints are symmetric to 0.02 mV).

## Whole-circuit runs at ss stop at the fifth CLK rise; 5 fF per node tried
In the CI run of 2026-12-25 (clean clone) agree's -0.4 FS case at ss_1v08_0c stopped at 33.2 us, and a
`signoff sim` of mod_sine at ss_1v08_0c (for R1's -3 dBFS record at ss) stopped at 33.2031 us,
'trouble with node vcm': both at the CLK rise that comes 4.25 clocks into the run, the second after BOK,
where the sequencer's flops leave reset. A copy of the mod_sine deck cut to 40 us stops at the same
instant (144 s of CPU), so it is a short reproduction. The same copy with 5 fF or 10 fF per node
(cshunt) ran through in 88 and 90 s. Trials with 5 fF on the other stopped decks, run side by side
with the CI run (copies of its decks, nothing committed): wake at tt and ff gave READY at the same
instant (72.2675 and 72.2672 us), ipd_na 4.70 and 111.99 nA, against 4.68 and 111.96 nA; but comp_ramp
at ss_1v08_0c took its .noise point from a failed operating point (gmin and source stepping failed,
ngspice's transient fallback) into an estimate of 148,837 mV, so that its ramp run was void. The
agree trials were stopped unfinished to free the cores. Not kept: the shunt stays at 3 fF, and the
stops stay listed.

Kept later (2026-12-26): 5 fF on every node in both configurations. In an evaluation CI run on a clean
clone with 5 fF (commit 60f255e, ended by hand once its agree and wake runs were done, so it gave no
verdict), all sixteen agree cases finished, at tt_1v20_27c and ss_1v08_0c
too, where one case of each had stopped with 3 fF: dc_err_pct_fs 0.108 and 0.105 %FS at tt, 0.072 and
0.021 %FS at ss, 0.107 and 0.109 %FS at ff, and agree_pct_fs 0.000 to 0.096 %FS at the three corners;
the CI run on a clean clone of c35b0c8 gave the same figures. wake against its 3 fF runs: READY at the
same clock (72.27 us) at every corner; power at tt 3.94 against 3.92 uW, the power-down current at ff
111.99 against 111.96 nA, the common mode at READY 0.77 against 0.92 mV at tt and 1.61 against 1.97 mV
at ff.
comp_ramp's .noise point at ss_1v08_0c, which the earlier 5 fF trial had taken from a failed operating
point, converged through source stepping on the present netlist (sigma 0.129 mV; a copy of the CI run's
deck cut after the .noise run). The sequencer behind a power header still stops with 5 fF (see "The
sequencer behind a power header stopped every whole-circuit run").

## comp_ramp: a comparator with memory left the ramp's span
comp_ramp found one offset, from the reset state, and centred both ramps on it. A comparator whose
threshold depends on its last decision meets one threshold on the rising ramp (after 0s) and another on
the falling ramp (after 1s). With more than about 0.9 mV between them the falling ramp missed its
transition and the post script stopped, so the comp_no_reset fault (about 70 mV of memory) could not be
judged (hysteresis measured on scratch decks at tt, and a model of the estimator at comp_ramp's
geometry). Trying the fix on that fault showed three more causes:
- The reset state is neither state: 0.007 mV from reset against +-35.2 mV after a 0 or a 1 at tt.
- The ramp's warmup decisions, made from the reset state, decided 1, so the first rising pass never
  crossed.
- The fault's threshold moved with the search's time step (35.21 mV at 10 ns, 34.86 mV at the ramp
  run's one-period step), which left mismatch sample 1's rising crossing 2.84 sigma from the ramp's
  end, where 3 are needed.
Fix: three noiseless searches (from reset; after the warmup forced to 0; after it forced to 1), each
ramp centred on its own direction's threshold, the ramp's warmup forced to 0, and the searches at the
ramp run's step. The clean comparator reads as before at tt (sigma 0.192 and 0.206 mV, shift 0.000 +-
0.030 mV against 0.192, 0.200 and 0.011 mV; `signoff sim` at tt, 2026-12-25). The fault reads shift_mv
69.39 mV at tt and 71.92 and 67.43 mV on mismatch samples 1 and 2 (patched copies, 2026-12-25), and is
entered against comp_shift_mismatch.
In the CI run on a clean clone after this change (2026-12-25) the clean comparator's runs at tt and on
the five mismatch samples finished and met their rows (tt: sigma 0.192 and 0.206 mV, shift 0.000 mV),
but the ten-pass run at ff_1v32_70c, which had finished before, stopped with 'timestep too small' at
1.16 ms (node en), and the one at ss_1v08_0c at 3.21 ms (node clk) instead of 1.90 ms: the searches'
extra clocks moved the stops of the kit model's divergent Newton steps (above), about one in a thousand
clocks in these runs. The comparator rows at ss and ff stay open.

## model: READY unknown in power-down at the start of a model run
The model's first bench drove PD high from time zero. The sequencer's flops reset on release_n's
falling edge, and a level that is low from the first instant has no edge in Icarus, so the shift
register stayed unknown, and READY with it, until the first clock after the bias started. The bench's
power-down watch counted three clock edges with READY not low (model bench, nominal parameter set). The
bench now holds PD unknown for the first nanosecond, as at power-up, and then raises it, so the reset
sees an edge. The transistor netlist is not affected, because its flops reset on the level.

## logic bench: checks raced the stimulus
The first bench drove PD, BOK and CLK with blocking assignments, and its checker looked at the outputs
10 ps after every event. A case's own 10 ps wait for a check moved its later PD changes to 10 ps
after a clock edge, the instant of the checker's look at that edge. The checker then read PD new and
EN old, and counted 15 false "EN = not PD" failures. Every input is now driven by nonblocking assignment, so a
check on that instant reads the old inputs and the old outputs together.

## logic bench on the model: flops unknown through the supply ramp
The first wrapper of the model forced the model's BOK in an always block, low unless the bench's BOK
and a delayed EN were both high. While the supply ramps the bench's PD and BOK are unknown, and the
else branch then forced BOK low, so the sequencer's release_n was already low when the bench set the
flops' power-up state. The flops reset on release_n's falling edge, which never came, and they kept
the state they were given: the four supply-ramp cases failed 25 checks and counted 18 unknown outputs
(logic bench on the model, nominal parameter set with +ideal). Icarus also printed its 'sorry' for that
force. The bench's expectation is the macro's, whose flops reset on the level. Fix: the
wrapper forces the model's BOK once, at time zero, to a net that is the bench's BOK and EN delayed by
1 ns, so an unknown BOK stays unknown and the reset has an edge when BOK or PD first reaches a level,
as on the sequencer alone. The power-up state is forced through a net of the flops' whole width,
which Icarus takes without its 'sorry'; logic_bench now fails on any 'sorry' from the compiler.

## logic bench on the model: a release on the gated clock edge
The model's sequencer runs on CLK gated by EN, so PD falling while CLK is high is a clock edge. With
the bench's BOK passed straight to the model, the cases that release PD with CLK high and BOK already
high (BOK high in power-down, the 50 ns PD pulses, a PD pulse while CLK stands high) put the release on
that edge, and the flops counted it: READY at the fifth clock in 26 cases, 179 failed checks (trial
wrapper, same run). In the macro BOK is low in power-down and rises only after the bias has started,
so the edge falls while the flops are held. The wrapper now passes BOK on only while EN has been high
for 1 ns, shorter than any BOK delay or release-to-edge time of the bench's cases.

## characterise: OTA noise referred through the injection's gain read 27 times low
The first .noise referral divided the OTA devices' output noise by |A/(1 + T)|^2, with A the output over
the summing nodes under ota1_loop's voltage injection. That injection holds the feedback plates near
zero, so the OTA drives only its own output node and A read 184 at 100 kHz where the loaded OTA has
about 7: the white noise came out at 3.3 nV/rtHz against about 89 (tt_1v20_27c). The referral now uses
the feedback factor beta (summing nodes over feedback plates) and the Tian loop gain, |beta (1 + T)/T|^2,
which needs no open-loop gain.

## The model-moving fault: a halved or starved OTA1 current did not move the SNDR
The first candidates for the planted fault that must move a model figure were slips in the bias cell's
IB1 mirror (MPO1), on patched copies with model_sndr at the three corners (2026-12-26). Half the width
(IB1 108 nA at tt, 150 nA at ff) gave 80.79 and 79.79 dB against 81.03 and 79.83 dB; a tenth of the
width (IB1 45 nA at ff, slew 0.093 V/us, unity-gain frequency 188 kHz) gave 81.20 dB at ff, and at tt
ota1_loop's held operating point then stayed 96 mV off the switched one, so the characterisation
stopped. A quarter of Cs2 (one unit) gave 75.1 to 75.2 dB. The first integrator settles and slews with
room to spare and the second integrator's errors are shaped, so none of these is caught by the 72 dB
row, and a fault caught only by a stopped run proves nothing. The fault kept (integ2_cs2_eight_units)
doubles Cs2, so c2 = 1, v2 clips at the OTA's range and the model reads 53.97 dB at tt and 53.81 dB at ff.
On the copies with half the IB1 width, one Cs2 unit and eight Cs2 units the characterisation's
ota1_loop run at ss_1v08_0c ended in ngspice ('Transient op failed, timestep too small'), where the
unpatched netlist runs through, and the tenth-width copy gave no value at ss either: the same
sensitivity of the kit model's Newton steps to any netlist change as in the whole-circuit stops. In the
CI run of 2026-12-26 the kept fault read 53.97 and 53.81 dB at tt and ff again, but sign-off counts a
fault as caught only when an item goes from pass to fail, and sndr with a run that gave no value at ss
is an error, not a fail: the fault stands open in the list of open items until its ss run finishes.
Cause and fix (2026-12-26): in the patched copy's ota1_loop log at ss_1v08_0c the integrating phase's held
operating point failed Newton, gmin stepping, source stepping and ngspice's transient fallback, each
with an error line; the deck's retry with clkgen's latch started (the nodesets of "Loop benches: railed
held operating point") then converged at once and read the same figures as the unpatched netlist, but
the errors already marked the run as failed. The held points of both loop decks and the
characterisation's noise point now always start clkgen's latch at the state the held clock sets. The
locked loop figures are unchanged to their printed digits at the three corners; op voltages moved by up
to 25 uV and the output range by up to 0.3 mV (`signoff sim` of ota1_loop and ota2_loop before and after).
On the patched copy the ss characterisation then finished, and the model read 54.76 dB at ss_1v08_0c
(`signoff sim` of model_sndr on the patched copy, 2026-12-26).

## Comparator runs with 5 fF per node: the stops moved, and one mismatch sample lost its search
With 5 fF on every node and comp_ramp split into side-by-side runs (below), `signoff sim` of comp_ramp
(2026-12-26) finished at tt_1v20_27c and at ff_1v32_70c, where the single ten-pass run had stopped
with 3 fF, but the fourth ramp run at ss_1v08_0c stopped at 472.7 us, and on mismatch sample 4 at tt
the search after forced 1s stopped at 11.72 us (node clk, a CLK fall), so that none of the three
comparator rows and none of their mismatch rows is read whole. The same kind of stop, about one in a
thousand clocks of comparator and clkgen, came with 3 fF (the ss and ff runs); the shunt moves it and
does not remove it. With the mismatch row not measured on one sample, sign-off cannot count the planted
comparator fault as caught (an item must go from pass to fail), and it is listed. At the crossings
with 5 fF, comp_ramp stopped at ss 1.32 V 0 C (three ramp runs), ff 1.32 V 0 C (a search, 11.72 us) and
ss 1.08 V 0 C with best-case passives (two ramp runs), against two crossings with 3 fF (crossings
record). Not tried: repeating
a stopped run with another step limit or noise seed, which would choose the runs that finish.

## CI time: the queue's order and the long single runs
Sign-off starts the runs in the order of the specification's rows, eight at a time, and gives each
planted fault the eighth of the cores that are left to it when four faults are entered. In the CI run
of 2026-12-26 with 3 fF per node (9b97d60, 92.6 minutes) the eight agree runs, each two ngspice cases
and the characterisation, held every slot for 40 minutes; mod_sine, one 21-minute run, started only at
48 minutes and ran alone for the last 11; and the comparator fault's five samples, 7.2 minutes each, ran
two at a time for 21.6 minutes. A processor-sharing model of that queue (a scratch script, not kept),
fitted to the run folders' start and end times, gave the same 69.4 minutes for the benches.
Changes: comp_ramp runs its .noise point beside the first search, the two other searches together, then
its passes two to a run at a corner and one to a run on a mismatch sample, each ramp run with its own
noise seed; mod_sine ends 136 clocks after READY (nine windows of 128 decisions) instead of at 170;
agree's cases end 130 clocks after READY instead of at a time that bounds a 100 us wake-up. None of
these changes a limit. Tried and not kept: KLU in place of the sparse solver, whose transient operating
point failed on the wake deck at tt (scratch copy, 2026-12-26).
Result: the CI run on a clean clone of c35b0c8 (2026-12-26, 5 fF per node) took 94.2 minutes: the
faults 6.8 minutes instead of 21.6, but the benches 85.7, because with 5 fF agree's tt and ss cases
and comp_ramp at ff run to their ends (agree's runs held the slots for 53 minutes), and mod_sine,
started at 65.8 minutes, ran alone for its last 15. The benches hold an estimated 490 CPU-minutes (from the logged CPU times and the per-clock cost), 61 minutes
of the eight cores before any fault, so the 75-minute aim needs a cheaper whole-circuit clock, which
none of the trials gave.

## Whole-circuit operating point depended on the stimulus (F9)
Before (2026-12-26, scratch copies of agree's deck at ss_1v08_0c with the sign-off setting, the input
at -0.9, -0.7, -0.5, -0.4, -0.3, -0.1, +0.1, +0.3, +0.4, +0.5, +0.7 and +0.9 of full scale, each run
through READY): every one of the twelve operating points was found by dynamic gmin stepping after the
first Newton iteration failed, and the twelve were twelve different solutions (the initial transient
solution differs between every pair). Eleven reached READY at 64.46 us; the -0.5 FS case stopped in
power-down at 22.57 us ('timestep too small', trouble reported on node vcm), at BOK's edge. The review's
case, one level of ten with no operating point at all, was not met among these twelve.
Cause: the reference and the input were at their final levels at t = 0, so every level made its own
operating-point problem, and the first Newton iteration from zero on 555 PSP devices, which the kit's
compiled model does not limit, went to NaN on every node (`set ngdebug`, the power-down point alone).
Fix: every whole-circuit deck but wake's supply-ramp case starts with the supply up, PD high, CLK low,
and the reference, VCM and both inputs at VCM; the reference and a DC input step out to their levels
over 1 to 2 us, and mod_sine's tone starts at VCM at 2 us (phase 0, so its record now runs over the
sine's rising slope and its peak). With that alone the twelve levels gave one and the same operating
point, still by gmin stepping. The nodesets of benches/pd_start.sp (169 named nets that rest within 3%
of VDD of VSS, VCM or VDD at the three corners, written from benches/pd_op.sp by `make pd-start`) let
the first Newton iteration converge: directly at tt_1v20_27c, ss_1v08_0c, ff_1v32_70c, on the five
mismatch samples at tt and at the six crossings (operating points alone, scratch decks), equal to the
gmin-stepped point within 81 uV. Smaller sets did not: the nets at VSS alone failed at ss 1.32 V 0 C,
the logic's nets alone failed at ss and ff, nodesets at fixed 1.2 V levels failed at ff (ngspice reads
{vdd} in a nodeset, so the levels follow the supply).
After (the committed agree deck at the same twelve levels at ss_1v08_0c, through READY): twelve direct
operating points, all the same; eleven reach READY at 64.46 us, and the +0.1 FS case stops at 22.58 us
at BOK's edge, where the -0.5 FS case stopped before. That stop is the sequencer's release under the
kit model's unlimited Newton steps (see "Whole-circuit stops" above); which level draws it moves with
any change of the trajectory, and the benches' own levels pass it at every sign-off corner.

## The supply-ramp case with the power-down nodesets (G1)
wake's second case ramps VDD from 0 V with PD low and the other sources at their levels from t = 0, as
before. Its operating point, at a supply of 0 V, was found by dynamic gmin stepping; with the power-down
nodesets in the netlist (they apply to every operating point of a deck, and ngspice has no way to drop
them for one analysis) gmin and source stepping fail there and ngspice's transient fallback finds it,
which signoff notes. Side by side at tt (scratch decks of the second case alone): READY rose at
56.6425 us in all four starts tried (as before without nodesets, ngspice's fallback, `uic`, and an
explicit optran), and the highest READY level before the counted wake-up read 25.70, 25.69, 11.78 and
9.95 mV (the last two start from the nodeset levels, which `uic` and optran load as initial voltages).
Kept: the case as it is, with ngspice's own fallback, which gives the figures of before.

## CI time: where a whole-circuit clock goes (F7)
Measured on a 31-clock copy of agree's deck at tt_1v20_27c (+0.4 FS, the power-down start, six to
eight runs side by side on 8 cores, 2026-12-26; scratch decks): 22,466 time points, 16,066 accepted and
6,400 rejected on truncation error (itl4 = 20 changed nothing), 3.5 Newton iterations a point, 297 s of
transient CPU, of which device evaluation ("load") 256 s, factor 25 s, solve 6 s. The circuit holds 555
PSP devices, each with three internal nodes, so the matrix has about 2,000 rows; a Newton iteration
costs 3.3 ms, 5.9 us a device. Of the 542 accepted points a clock, about 230 fall in the 60 ns after
each CLK edge (the CLK edge, clkgen's first stage and the sequencer's clock in the first 3 ns, the
first non-overlap delay at 15 to 22 ns, the second delay, the rising phase and the comparator's
decision at 33 to 42 ns, then the integrators settling at about a point a nanosecond), and the rest are
the 100 ns step cap between edges (about 1.2 points per 122 ns). The same deck alone on the machine took
272 s, 10% less than side by side.
Trials on that deck (CPU against the sign-off setting in the same batch; READY at 64.455 us unless
said):
- reltol 1e-3 in the deck: 0.48 of the CPU, but READY rose at 33.2 us, one clock after BOK: a flop fell
  into its other state (D1 again).
- step cap 200 ns: READY at 41.0 us, the same failure.
- reltol 3e-4: 0.81; trtol 20: 0.80 (0.72 with KLU); trtol 14: 0.89; trapezoidal integration: 0.84;
  abstol 1e-10: 0.95; trtol 20 with reltol 3e-4: 0.59; the same with KLU: 0.57, and with the nodeset
  start that run stopped at 181.7 us ('timestep too small'); trtol 30 with reltol 3e-4 and KLU: 0.45 at
  tt and ff, and a stop at ss at 72.3 us.
- KLU alone: 0.88, the same 22,474 points; its operating point now converges directly from the nodesets
  at the three corners and five samples (it had failed from the old start).
Since every loosening moved the points at the edges, where the sequencer and the comparator switch,
the looser settings were then tried on the 130 converting clocks only (an `option` line after READY in
agree's deck, which ngspice honours on `resume`), on full agree cases at +-0.4 FS against the sign-off
setting at the three corners (the sign-off setting: every case ran, dc_err 0.1079 / 0.1052 at tt,
0.0718 / 0.0209 at ss, 0.1066 / 0.1094 %FS at ff, as in the CI run of c35b0c8; 30 CPU-minutes a case
side by side):
- trtol 20: 0.74 to 0.80 of the CPU, figures within 0.01 %FS, and the ss +0.4 case stopped at 306.7 us.
- trtol 20 with reltol 3e-4: 0.49 to 0.62, all six cases ran with the same flop edges and dc_err within
  0.03 %FS of the sign-off setting; then on the five mismatch samples at tt, sample 2's -0.4 case stopped
  at 689.5 us and sample 3's -0.4 case lost its sequencer: at the CLK rise at 80.08 us the first flop's
  master latch went from 0 to 0.89 V within one 0.9 ns step across the clock edge, its output fell, and
  the zero ran down the shift register until READY fell at 119.1 us.
- trtol 30 with reltol 3e-4 and KLU: two ss cases stopped (572.3 and 736.4 us) and the tt +0.4 case read
  2.55 %FS of DC error against 0.108.
- KLU alone, the sign-off setting otherwise: the figures of every case that ran equal the sparse
  solver's to their printed digits (dc_err 0.1079 / 0.1052 at tt, 0.0209 at ss -0.4, 0.1066 / 0.1094 at
  ff; READY and every flop on the same clock edge; wake at tt 3.94043 against 3.94039 uW, the same
  wake-up, BOK and common mode), at 0.80 to 0.86 of the CPU, but the ss +0.4 case stopped at 197.3 us.
Every stop in these trials came 32 to 45 ns after a CLK rise, at the rising phase and the comparator's
decision, and the flop fell at the CLK edge itself: the nodes whose Newton steps the kit's model leaves
unlimited take larger steps there under any looser control, and any change of the trajectory, even the
linear solver's rounding, redraws which case meets such a step. Not kept: every setting and KLU; the
whole-circuit decks run at the sign-off setting with ngspice's sparse solver, on which all six corner
cases ran. Tried: sign-off five runs at a time instead of eight (`signoff run -j 5` in .ci/run). A
processor-sharing model of the queue (scratch script, CPU figures of the CI run of c35b0c8) put agree's
longest run at 25 minutes instead of 40 on that run's machine, and at 40 instead of over 60 on a machine
like this one, for 3 to 4 more minutes in all: with eight runs at once, eight agree runs hold sixteen
cases on eight cores and each takes twice its own time, which is how the review's run went past agree's
60 minutes. Seven at a time was tried first in a clean-clone CI run here, ended by hand after 20
minutes, when its agree runs (fourteen cases on eight cores) were on course for about 60. More runs than cores
cost no throughput: the same 8-clock deck run 1, 4, 8 and 16 at a time on this machine took 96, 112, 124
and 254 s of wall time, 60, 205, 370 and 360 time points a second in all (ngspice's "analysis time" grows
with the sharing, so the CPU figures of runs side by side are wall times of a shared core). A whole-circuit
time point costs about 22 ms of a core here at full load, so agree's sixteen cases of about 105,000
points hold the eight cores for about 76 minutes at the sign-off setting; the CI runs on a clean clone of
c35b0c8 (94 and 108 minutes) ran on machines about 1.5 to 2 times faster than this one on this day. The cheaper
whole-circuit clock that the 75-minute aim needs has to come from the circuit's stop-prone nodes (the
comparator and clkgen, the sequencer's flops), which this work order leaves as they are (open,
ci-speed).

## CI time: five runs at a time went past the 120 minutes
The landing CI run of cb77270 (sign-off five runs at a time, the whole-circuit decks from the power-down
start) did not finish within its 120 minutes: the pewmod sign-off's spec check alone took 6,543 s (109
minutes) before the planted faults, against 85.7 minutes for the benches of c35b0c8 at eight at a time
(its printed record; every agree run finished within its 60 minutes there). Cause: with five slots the
long single-thread runs that sign-off starts after agree (wake at three corners, mod_sine) began later
and ran with cores idle, which the processor-sharing model of the previous note did not show. Change:
signoff's default, one run a core, as in the CI runs of c35b0c8 (94 and 108 minutes); the review's run
of 7e838b7 at that setting had agree's tt run over its 60 minutes, so both limits bind on a slower
machine and the aim stays open (ci-speed).
Result here: the clean-clone CI run of 675818b at one run a core on this machine (2026-12-26, empty
HOME) took 134 minutes and exited 1. Sign-off stopped all eight agree runs at their 60-minute limit,
each case at about 27 CPU-minutes (ps at 59 minutes) and short of its end, so model_agreement,
model_agreement_mismatch and function_corners gave no value; mod_sine, started at 87.4 minutes after
comp_ramp's eight runs, ran alone for its last 30. Not fixed: on this machine no setting of the queue
fits agree's sixteen cases into their limit and the whole run into 120 minutes (open, ci-speed).

Where the points of a converting clock go, measured again on agree's deck at tt_1v20_27c (+0.4 FS, the
power-down start, READY then 12 converting clocks, alone on the machine, 2026-12-26; scratch deck): 225 s
of transient CPU, 107 s of it the 8.2 clocks to READY (5,780 points) and 118 s the 12 converting clocks
(9,036 points, 753 a clock, of which about 525 accepted). Accepted points a clock, counted from each CLK
edge (rise + fall): 0 to 3 ns, the CLK ramp with clkgen's input gate and the sequencer's clock gate, 99;
3 to 10 ns, the falling phase's buffers, 64; 10 to 25 ns, the first delay cell's output and DP/DN, 66;
25 to 50 ns, the second delay cell, the rising phase, CKC, the comparator's decision and the
integrators' charge transfer, 172 (steps of 50 to 100 ps from 34 to 41 ns); 50 ns to 1 us, 59; the rest
of each half clock at the 100 ns step cap, 65. So about four fifths of a clock's points sit in clkgen's
chain of events and the comparator's decision after each edge, the same chain that comp_ramp simulates
on its own (about 1 s a clock with 82 devices).
Tried: the sequencer's clock stopped once READY is high (its gate fed with EN and not READY, two kit
cells, scratch top level): 14,245 time points against 14,816 (0.96) and the same CPU, since the flops'
clock buffers switch within the CLK ramp that clkgen's input gate already resolves. Not kept.
Tried: integ1's extraction with its parallel fingers merged, as signoff allows for a project's own
extracted netlist (`extracted = "path"` on the cell; a scratch script on `signoff extract`'s netlist: 145
MOS instances to 69, each group of fingers on the same four nets and of one width made one instance
with the summed width, ng and the summed junction areas, and the ten dummies with all four terminals on
one rail dropped; wiring capacitors as extracted). On agree's 20-clock tt deck, side by side with the
finger-by-finger extraction under the CI run's load: 0.85 of the CPU (280 s against 330 s), 14,882 time
points against 14,816, READY at the same 64.455 us and the same eleven decisions with v1 and v2 equal to
0.1 mV. But the two netlists are not the same circuit to the kit's model: one 12-finger tail device
against its twelve fingers gives the same DC current (to 2e-8) and 0.8% less gate-drain capacitance,
and ota1_loop at tt read a unity-gain frequency of 572.2 kHz against 567.1 and pm_deg 87.25 against
86.96 (`signoff sim` of both, 2026-12-26). A saving of 15% does not bring agree's sixteen cases within
their time limit on this machine (the CI run of 675818b above), while any change of the whole-circuit netlist redraws the
instants where the kit model's Newton steps stop runs, on which every whole-circuit run of the last CI
run finished. Not kept.

## CI time: a looser step control once READY is high, with the sequencer's clock stopped
Tried (2026-12-27, scratch copies; nothing of it committed): the sequencer's clock stopped once READY is
high (a nor2_1 of PD and READY into the and2_1 clock gate at the top level, the model's clock gated the
same way, a nodeset for the new net from `make pd-start`; the tests and the logic bench passed on it),
and reltol 3e-4 with trtol 20 set in agree's and mod_sine's decks once READY is high. On mod_sine's deck at
tt_1v20_27c to READY and 10 converting clocks, four runs side by side: the sign-off setting 201.6 s of
transient CPU and 7,925 points; with the clock gate 179.4 s (0.89); the looser control with the gate 108.9 s
(0.54), without it 109.0 s; up to READY the four runs took the same points. On agree's whole cases
(`signoff sim` with `--out` folders, the loose setting and the gate, at the three corners and the five
mismatch samples at tt, side by side with the sign-off setting at tt): READY on the same clock as at the
sign-off setting, about 325 points a converting clock against about 753, and dc_err at ff 0.0824 / 0.0928,
at tt 0.1021 / 0.1082, on sample 5 0.0990 / 0.1032 %FS; but mismatch sample 3 stopped in both polarities
('timestep too small', trouble with node vcm), -0.4 FS at 126.984 us and +0.4 FS at 705.109 us, each about
31 ns after a CLK rise. Cause, found with a copy of the kit's PSP103 source that prints any terminal
voltage beyond 2.5 V or not a number (compiled with openvaf into a scratch folder and loaded in place of
the kit's; not kept): the 5 ns step that the looser control took from 126.984 us spans PH1's rise and what
follows it; in its first Newton iteration clkgen's first delay cell's inner node went to -2.1 V, P1DB to
-1.4 V, the second delay cell's inner node to -4.2 V and the comparator's tail to +3 V, and within the same
time point the comparator's NAND3 latch nodes reached 1e3 to 1e4 V and the fourth delay cell 1e6 V, then
not a number, from which every shorter retry started. At the sign-off setting the steps there are about a
third as long. The ss case, samples 1, 2 and 4 had not ended when the session ended. Not kept: the looser
control (two of sixteen cases stopped), and the gate alone (0.89 of the CPU does not bring agree within its
limit, and its gate adds about 1 nA at ff to the power-down current that misses its row).

## CI time: the converting clocks at a looser step control
The looser control of the notes above stopped runs where one long step spanned a clock edge's chain of
events. Tried next (2026-12-27, scratch decks on `signoff sim`'s netlists and headers, 8 to 9 runs side
by side): the same decks with reltol 1e-3 and trtol 20 set once the converting clocks run, and five
0 V pulse sources on nets of their own whose corners fall every 3 ns over the 60 ns after each CLK edge.
ngspice restarts at first order after every breakpoint with at most a tenth of the gap to the next, so
the step over clkgen's chain, the comparator's decision and the start of each charge transfer stays at
most 1.59 ns, while between the edges it grows to the 100 ns cap. On agree's tt +0.4 FS deck, READY then
12 converting clocks: 3,827 time points and 53 s of CPU against 9,036 points and 132 s at the sign-off
setting (0.40); with reltol 3e-4 and trtol 20, 5,242 points and 77 s; the looser control without the
breakpoints 4,173 points and 77 s and one of the eleven held v2 values, 0.02 mV from zero, decided the
other way; the breakpoints at the sign-off setting 9,757 points and 134 s; trapezoidal integration at the
sign-off setting 6,650 points and 101 s. With the breakpoints and reltol 1e-3, the held v1 and v2 at the
eleven decisions matched the sign-off setting's within 0.02 mV and every decision was the same.
ngspice's `stop when time > T` followed by `resume` ended each run at once ('timestep too small', a step
of 1.25e-19 s, in all six decks tried), so the decks stop on a 0 V to 1 V step of one more source
(benches/converting_steps.sp) and set the option there, 200 ns before the 15th CLK rise (111.3 us), after
READY in every deck whose wake-up meets the specification.
Validation on agree's whole cases (130 converting clocks, the three corners and the five mismatch samples
at tt, both polarities; the sign-off setting's figures are the runs of "CI time: where a whole-circuit
clock goes" at the corners and new runs of the samples on the same decks): all sixteen cases ran to their
end, including both of sample 3 where the looser control alone had stopped; READY on the same clock edge
(7 at ff, 8 elsewhere) and never falling; 51,052 to 52,170 time points a case against 102,656 to 104,892 (0.49),
and 776 to 823 s of CPU against 1,600 to 1,639 s side by side (0.49). dc_err in %FS, looser control
against the sign-off setting, +0.4 / -0.4 FS: tt 0.1054 / 0.0221 against 0.1079 / 0.1052; ss 0.0832 /
0.0317 against 0.0718 / 0.0209; ff 0.0405 / 0.1066 against 0.1066 / 0.1094; sample 1 0.1487 / 0.0682
against 0.1662 / 0.0676; sample 2 0.4406 / 0.4608 against 0.4430 / 0.4402; sample 3 0.0080 / 0.0422
against 0.0564 / 0.0428; sample 4 0.0407 / 0.0253 against 0.0303 / 0.0323; sample 5 0.0025 / 0.0344
against 0.0032 / 0.0481. The largest difference, 0.083 %FS at tt -0.4 FS, is within the 0.1 %FS that the
work order allows, and of the size by which one decision more or less near a zero crossing of v2 moves
the weighted mean. mod_sine at tt with the same control (`signoff sim`, 2026-12-27): track_err 0.0929
%FS against 0.097, v1 peak 213.7 mV against 213.6, v2 peak 175.5 against 172.4, 371 points a clock over
the whole run against 754. Kept: the looser control with the breakpoints in agree's decks and mod_sine
from the 15th CLK rise; wake, whose figures are read before READY and over its few converting clocks,
and every other bench keep the sign-off setting throughout.
Result: the clean-clone CI run of 4258b78 on this machine (2026-12-27, empty HOME, one run a core) took
71 minutes and exited 0; every agree case printed the same time points and figures as its validation run
(the committed decks differ from the scratch ones only in names), agree's runs took 25.9 to 29.3 of their
60 minutes, wake 22.1 to 23.0 and mod_sine 15.4, and the spec check 3,624 s against 7,381 s before. The
margin is thin: agree's longest run is within 0.7 minutes of half its limit.

## CI time: a machine half as fast
The clean-clone CI run of 7f5793f (2026-12-27, empty HOME, one run a core; a change to documents only)
took 131 minutes and exited 0, with every row's figure as in the runs of 4258b78 and f505d49 (71 and 68
minutes). Cause: the machine, not the design. Every deck ran the same time points (mod_sine 53,485,
371 a clock) at about twice the CPU a point (mod_sine 12.4 s a clock against 6.4 s, agree 17.7 to 19.8 s
against 11.1 to 12.8 s), so agree's runs took 41 to 45 of their 60 minutes, wake 47 to 50 and mod_sine
30, and the spec check 6,740 s against 3,624 s. Not fixed: on such a machine the run does not fit a
landing's 120 minutes, and the margin needs a cheaper whole-circuit clock (open, ci-speed).
