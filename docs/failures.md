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
80 us); a whole-circuit row whose run stops this way is listed as open with this reason.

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
with 'timestep too small' at a clock edge (see whole-circuit transients above): after 163 clocks with
the first corner-spreading source, 259 without it, 552 with it moved by a quarter period, and 800 with
the deck as it was before, passes alone raised to 20 (trial copies of the sign-off deck, 2026-12-25).
The deck as committed stopped after 992 clocks at tt_1v20_27c and 232 at ff_1v32_70c (`signoff sim`),
and a 2-pass run at ss_1v08_0c after 171.
Runs of 2 and 3 passes at tt and ff, typical and two mismatch samples, finished.
A run costs 20 s and then about 1.0 s of CPU a clock at tt, ss and ff, so 20 passes take 34 CPU
minutes and 8 passes 14. Not fixed: the stop's cause is open.

## bias_start crashed where the bias did not start
With the start-up current steered into the PMOS gates (the planted fault), the core stayed off after
the power-down release, BOK never rose, and the deck quit on the missing BOK measure: a crash, where a
failing figure was due. The deck now prints iref_ratio for both cases first and says plainly when BOK
did not rise or the current did not settle; signoff is told that those two measures may fail.

## Power-down current over the limit at ff_1v32_70c
The wake run at ff_1v32_70c stops after its power-down window, and its log shows the supply drawing
160 nA there against the 100 nA limit: the sequencer's kit cells 102 nA, clkgen 40 nA, integ1 8 nA
(CI run of 2026-12-25). The cause is the leakage of the kit's standard cells and of clkgen's short
devices at 70 C and 1.32 V. Not fixed yet: the fix is for the corners issue (a power-down header on the
logic with its outputs clamped to their safe levels, true phases low and complements high, as the second
review's third case asks, or longer devices in clkgen).
