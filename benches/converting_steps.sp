* Step control of the converting clocks (hand-written), included by agree's decks and mod_sine.
*
* Up to the CLK edge tloose every whole-circuit run keeps the sign-off setting. From there the deck's
* .control block sets a looser step control (reltol 1e-3, trtol 20), and these sources hold the time step
* short where a clock's events are: each corner of a pulse is a breakpoint, where ngspice restarts at
* first order with a step of at most a tenth of the gap to the next one, so the corners 3 ns apart over
* the 60 ns after each CLK edge (clkgen's chain, the comparator's decision and the start of each charge
* transfer; design failures, "CI time: where a whole-circuit clock goes") cap the step there at about
* 1.6 ns, against the 5 ns step across PH1's rise that stopped a run under the looser control alone. Every
* source is 0 V into 1 kOhm on a net of its own: no current reaches the macro.
*
* tloose is the 15th CLK rise (111.3 us): after READY in every deck that meets the specification's
* wake-up (at most 100 us from PD's fall at 10 us, which the wake bench measures). Should READY come
* later, the deck sets the looser control at READY.
.param tloose={tclk/4 + 14*tclk}

* five pulses of period tclk/2, each with corners at 0, 3, 6 and 9 ns from its start (delay, rise, width,
* fall), started 12 ns apart: corners every 3 ns from 0 to 57 ns after every CLK edge
vstep0 step0 0 pulse(0 0 {tloose} 3n 3n 3n {tclk/2})
rstep0 step0 0 1k
vstep1 step1 0 pulse(0 0 {tloose + 12n} 3n 3n 3n {tclk/2})
rstep1 step1 0 1k
vstep2 step2 0 pulse(0 0 {tloose + 24n} 3n 3n 3n {tclk/2})
rstep2 step2 0 1k
vstep3 step3 0 pulse(0 0 {tloose + 36n} 3n 3n 3n {tclk/2})
rstep3 step3 0 1k
vstep4 step4 0 pulse(0 0 {tloose + 48n} 3n 3n 3n {tclk/2})
rstep4 step4 0 1k

* the deck's .control block stops on this net's rise, 200 ns before tloose, between two clock edges, and
* sets the looser control there (ngspice's `stop when time > ...` followed by `resume` ended the run with
* 'timestep too small' at once, scratch decks of 2026-12-27)
vloose loose 0 pwl(0 0 {tloose - 200n} 0 {tloose - 199n} 1)
rloose loose 0 1k
