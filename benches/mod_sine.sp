PEWMOD mod_sine: whole modulator on transistors, 250 Hz sine at -3 dBFS
.include ../spice/pewmod.spice

* -3 dBFS: 0.424 V peak differential, 0.212 V a side. The run ends 136 clocks after READY: nine
* windows of 128 decisions, over the sine's rising slope and its peak (a length set by the CI time);
* tstop only bounds a wake-up of up to 100 us
.param tclk=7.8125u tpd=10u fin=250 amp={0.7071 * 0.3} tstop={tpd + 100u + 136*tclk}
.csparam half_v={vdd/2}
.csparam tclk_v={tclk}

vdd vdd 0 {vdd}

* The power-down start shared by every whole-circuit deck (pewmod/whole_circuit.py): at t = 0 the reference
* and the inputs sit at VCM with PD high and CLK low, and the operating point converges from the
* nodesets alone. The reference steps out to VCM +- 0.3 V over 1 to 2 us and the tone starts at 2 us,
* both well inside the 10 us of power-down.
.include pd_start.sp
vcm_s vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
vrefp_s refp_s 0 pwl(0 {vdd/2} 1u {vdd/2} 2u {vdd/2 + 0.3})
rrefp refp_s refp 1k
vrefn_s refn_s 0 pwl(0 {vdd/2} 1u {vdd/2} 2u {vdd/2 - 0.3})
rrefn refn_s refn 1k

* the sine starts at VCM at 2 us, rising (phase 0), so that the record after READY runs from its rising
* slope through its positive peak at 1.002 ms
vinp_s inp_s 0 sin({vdd/2} {amp} {fin} 2u 0 0)
rinp inp_s inp 1k
vinn_s inn_s 0 sin({vdd/2} {amp} {fin} 2u 0 180)
rinn inn_s inn 1k

vclk clk_s 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
rpd pd_s pd 1k

* the step control of the converting clocks: breakpoints over each CLK edge's events from tloose
.include converting_steps.sp

xdut vdd 0 clk pd inp inn refp refn vcm bs ready pewmod
cbs bs 0 20f
cready ready 0 20f

.save v(xdut.xs.p1d) v(inp) v(inn) v(bs) v(ready) v(xdut.xs.v1p) v(xdut.xs.v1n) v(xdut.xs.v2p) v(xdut.xs.v2n) v(loose)

* Steps of at most 100 ns: with longer steps or reltol=1e-3 from the start, whole-circuit runs stopped
* with 'timestep too small' at a clock edge, or a sequencer flop fell into its other state (design
* failures). The sign-off setting holds through READY and up to tloose; from there reltol 1e-3 and
* trtol 20, with the step held short over each CLK edge's events by benches/converting_steps.sp.

.tran 100n {tstop}

.control
stop when v(ready) > $&half_v
run
delete all
let t_end = time[length(time) - 1] + 136 * tclk_v
if v(loose)[length(time) - 1] < 0.5
  stop when v(loose) > 0.5
  resume
  delete all
end
option reltol=1e-3 trtol=20
stop when time > $&t_end
resume
rusage trantime tranpoints
wrdata mod_sine.txt v(xdut.xs.p1d) v(inp) v(inn) v(bs) v(ready) v(xdut.xs.v1p) v(xdut.xs.v1n) v(xdut.xs.v2p) v(xdut.xs.v2n)
.endc
.end
