PEWMOD wake: power-down current, wake-up and converting power on the whole circuit
.include ../spice/pewmod.spice

.param tclk=7.8125u tpd=20u tstop={tpd + 110u + 34*tclk}

* supply, with an ammeter for each block
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vibias vdd vddbias 0
viseq vdd vddseq 0
viclk vdd vddclk 0
viint1 vdd vddint1 0
viint2 vdd vddint2 0
vicomp vdd vddcomp 0

* The power-down start shared by every whole-circuit deck (pewmod/whole_circuit.py): at t = 0 the reference
* and the inputs sit at VCM with PD high and CLK low, and the operating point converges from the
* nodesets alone; the reference steps out to VCM +- 0.3 V over 1 to 2 us, before the power-down window.
* Each source feeds its pin through 1 kOhm; the input stays at zero.
.include pd_start.sp
vcm_s vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
vrefp_s refp_s 0 pwl(0 {vdd/2} 1u {vdd/2} 2u {vdd/2 + 0.3})
rrefp refp_s refp 1k
vrefn_s refn_s 0 pwl(0 {vdd/2} 1u {vdd/2} 2u {vdd/2 - 0.3})
rrefn refn_s refn 1k
vinp_s inp_s 0 {vdd/2}
rinp inp_s inp 1k
vinn_s inn_s 0 {vdd/2}
rinn inn_s inn 1k

* clock running throughout; PD high from t = 0, released at tpd
vclk clk_s 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
rpd pd_s pd 1k

* the macro's blocks with a supply pin each, one level down as in the macro (xdut.xs), so that the
* nodesets of the power-down start name the same nets as in the other whole-circuit decks
.subckt wake_dut VDDBIAS VDDSEQ VDDCLK VDDINT1 VDDINT2 VDDCOMP VSS CLK PD INP INN REFP REFN VCM BS READY
+ IB1OUT IB1IN IB2OUT IB2IN
xs VDDBIAS VDDSEQ VDDCLK VDDINT1 VDDINT2 VDDCOMP VSS CLK PD INP INN REFP REFN VCM BS READY
+ IB1OUT IB1IN IB2OUT IB2IN pewmod_blocks
.ends wake_dut
xdut vddbias vddseq vddclk vddint1 vddint2 vddcomp 0 clk pd inp inn refp refn vcm bs ready
+ ib1out ib1in ib2out ib2in wake_dut
vib1 ib1out ib1in 0
vib2 ib2out ib2in 0
cbs bs 0 20f
cready ready 0 20f

.save v(vdd) v(pd) v(clk) v(bs) v(ready) v(xdut.xs.bok) v(xdut.xs.v1p) v(xdut.xs.v1n) v(xdut.xs.v2p) v(xdut.xs.v2n)
.save v(xdut.xs.rst) v(xdut.xs.rstb) vpd#branch
.save vdd#branch vibias#branch viseq#branch viclk#branch viint1#branch viint2#branch vicomp#branch
.save vib1#branch vib2#branch vrefp_s#branch vrefn_s#branch vcm_s#branch vinp_s#branch vinn_s#branch

* Steps of at most 100 ns: with longer steps or reltol=1e-3, whole-circuit runs stopped with
* 'timestep too small' at a clock edge (see the design failures).

.tran 100n {tstop}

.control
run
rusage trantime tranpoints

* the wake-up record for the datasheet's waveform
wrdata wake_record.txt v(pd) v(xdut.xs.bok) v(xdut.xs.rst) v(ready) v(bs) v(xdut.xs.v1p)-v(xdut.xs.v1n) v(xdut.xs.v2p)-v(xdut.xs.v2n) vdd#branch
let tclk = 7.8125e-6
meas tran vdd_v find v(vdd) at=1e-6
let half = vdd_v / 2

* power-down: the last two whole clocks before release, clock running
let w0 = 20e-6 - 2 * tclk
let w1 = 20e-6
meas tran ipd avg vdd#branch from=$&w0 to=$&w1
meas tran ipd_bias avg vibias#branch from=$&w0 to=$&w1
meas tran ipd_seq avg viseq#branch from=$&w0 to=$&w1
meas tran ipd_clk avg viclk#branch from=$&w0 to=$&w1
meas tran ipd_int1 avg viint1#branch from=$&w0 to=$&w1
meas tran ipd_int2 avg viint2#branch from=$&w0 to=$&w1
meas tran ipd_comp avg vicomp#branch from=$&w0 to=$&w1
meas tran ipd_refp avg vrefp_s#branch from=$&w0 to=$&w1
meas tran ipd_refn avg vrefn_s#branch from=$&w0 to=$&w1
meas tran ipd_vcm avg vcm_s#branch from=$&w0 to=$&w1
meas tran ipd_inp avg vinp_s#branch from=$&w0 to=$&w1
meas tran ipd_pdpin avg vpd#branch from=$&w0 to=$&w1
* the reset lines in power-down
meas tran rst_pd_min min v(xdut.xs.rst) from=$&w0 to=$&w1
meas tran rstb_pd_max max v(xdut.xs.rstb) from=$&w0 to=$&w1
meas tran bs_pd max v(bs) from=1e-6 to=20e-6
meas tran ready_pd max v(ready) from=1e-6 to=20e-6

* wake-up: PD release to READY, and the worst clock phase from BOK
meas tran t_pd when v(pd)=half fall=1
meas tran t_bok when v(xdut.xs.bok)=half rise=1
meas tran t_ready when v(ready)=half rise=1
let wakeup = t_ready - t_pd
let wakeup_worst = t_bok - t_pd + 7 * tclk

* bias and common mode at READY against their final values, at the same clock phase
let t_end = t_ready + 32 * tclk
let a0 = t_ready - tclk / 2
let a1 = t_ready + tclk / 2
let b0 = t_end - tclk / 2
let b1 = t_end + tclk / 2
meas tran ib1_ready avg vib1#branch from=$&a0 to=$&a1
meas tran ib1_final avg vib1#branch from=$&b0 to=$&b1
meas tran ib2_ready avg vib2#branch from=$&a0 to=$&a1
meas tran ib2_final avg vib2#branch from=$&b0 to=$&b1
let c0 = t_ready + tclk / 4
let c1 = t_end + tclk / 4
let cm1 = v(xdut.xs.v1p) + v(xdut.xs.v1n)
let cm2 = v(xdut.xs.v2p) + v(xdut.xs.v2n)
let v1 = v(xdut.xs.v1p) - v(xdut.xs.v1n)
let v2 = v(xdut.xs.v2p) - v(xdut.xs.v2n)
meas tran cm1_ready find cm1 at=$&c0
meas tran cm1_final find cm1 at=$&c1
meas tran cm2_ready find cm2 at=$&c0
meas tran cm2_final find cm2 at=$&c1
let bias_err1 = 100 * abs(ib1_ready / ib1_final - 1)
let bias_err2 = 100 * abs(ib2_ready / ib2_final - 1)
let bias_err = max(bias_err1, bias_err2)
let cm_err = 1000 * max(abs(cm1_ready - cm1_final), abs(cm2_ready - cm2_final)) / 2

* converting: 32 clocks after READY
let p0 = t_ready + tclk
let p1 = t_ready + 33 * tclk
meas tran iconv avg vdd#branch from=$&p0 to=$&p1
meas tran iconv_bias avg vibias#branch from=$&p0 to=$&p1
meas tran iconv_seq avg viseq#branch from=$&p0 to=$&p1
meas tran iconv_clk avg viclk#branch from=$&p0 to=$&p1
meas tran iconv_int1 avg viint1#branch from=$&p0 to=$&p1
meas tran iconv_int2 avg viint2#branch from=$&p0 to=$&p1
meas tran iconv_comp avg vicomp#branch from=$&p0 to=$&p1
meas tran iconv_refp avg vrefp_s#branch from=$&p0 to=$&p1
meas tran v1_max max v1 from=$&p0 to=$&p1
meas tran v1_min min v1 from=$&p0 to=$&p1
meas tran v2_max max v2 from=$&p0 to=$&p1
meas tran v2_min min v2 from=$&p0 to=$&p1

* ngspice's source current is negative when the source delivers
let ipd_na = -1e9 * ipd
let power_uw = -1e6 * iconv * vdd_v
echo "ipd_na = $&ipd_na"
echo "power_uw = $&power_uw"
let wakeup_us = 1e6 * wakeup
let wakeup_worst_us = 1e6 * wakeup_worst
echo "wakeup_us = $&wakeup_us"
echo "wakeup_us = $&wakeup_worst_us"
echo "wakeup_measured_us = $&wakeup_us"
echo "wakeup_worst_phase_us = $&wakeup_worst_us"
* the CLK rising edge that READY follows, counted from the first at tclk/4 (0 = first)
let x = (t_ready - tclk / 4) / tclk
echo "ready_clock_edge = $&x"
let bok_us = 1e6 * (t_bok - t_pd)
echo "bok_us = $&bok_us"
echo "bias_err_pct = $&bias_err"
echo "cm_err_mv = $&cm_err"
let x = 1e9 * ib1_ready
echo "ib1_ready_na = $&x"
let x = 1e9 * ib1_final
echo "ib1_final_na = $&x"

let x = 1e9 * ipd_bias
echo "ipd_bias_na = $&x"
let x = 1e9 * ipd_seq
echo "ipd_seq_na = $&x"
let x = 1e9 * ipd_clk
echo "ipd_clkgen_na = $&x"
let x = 1e9 * ipd_int1
echo "ipd_integ1_na = $&x"
let x = 1e9 * ipd_int2
echo "ipd_integ2_na = $&x"
let x = 1e9 * ipd_comp
echo "ipd_comp_na = $&x"
let x = 1e9 * max(abs(ipd_refp), abs(ipd_refn))
echo "ipd_ref_na = $&x"
let x = 1e9 * abs(ipd_vcm)
echo "ipd_vcm_na = $&x"
let x = 1e9 * abs(ipd_inp)
echo "ipd_input_na = $&x"
let x = 1e9 * abs(ipd_pdpin)
echo "ipd_pd_pin_na = $&x"
let x = 1000 * rst_pd_min
echo "rst_pd_min_mv = $&x"
let x = 1000 * rstb_pd_max
echo "rstb_pd_max_mv = $&x"
let x = 1000 * bs_pd
echo "bs_pd_mv = $&x"
let x = 1000 * ready_pd
echo "ready_pd_mv = $&x"

let x = 1e6 * iconv_bias * vdd_v
echo "power_bias_uw = $&x"
let x = 1e6 * iconv_seq * vdd_v
echo "power_seq_uw = $&x"
let x = 1e6 * iconv_clk * vdd_v
echo "power_clkgen_uw = $&x"
let x = 1e6 * iconv_int1 * vdd_v
echo "power_integ1_uw = $&x"
let x = 1e6 * iconv_int2 * vdd_v
echo "power_integ2_uw = $&x"
let x = 1e6 * iconv_comp * vdd_v
echo "power_comp_uw = $&x"
let x = 1e9 * abs(iconv_refp)
echo "iref_conv_na = $&x"
let x = 1e3 * max(abs(v1_max), abs(v1_min))
echo "v1_spike_mv = $&x"
let x = 1e3 * max(abs(v2_max), abs(v2_min))
echo "v2_spike_mv = $&x"

* second case: the supply ramps from zero with PD already low; READY must stay low until the
* counted wake-up from BOK has ended. The power-up reset's test, so it keeps its own start: every
* source but the supply and PD at its level from t = 0, the supply from 0 V
set vdd_s = "$&vdd_v"
set half_s = "$&half"
let x = vdd_v / 2 + 0.3
set refp_s = "$&x"
let x = vdd_v / 2 - 0.3
set refn_s = "$&x"
alter @vrefp_s[pwl] = [ 0 $refp_s 1 $refp_s ]
alter @vrefn_s[pwl] = [ 0 $refn_s 1 $refn_s ]
alter @vdd[pwl] = [ 0 0 20e-6 $vdd_s ]
alter @vpd[pwl] = [ 0 0 1 0 ]
tran 100n 130e-6
meas tran r_bok when v(xdut.xs.bok)=$half_s rise=1
let early_end = r_bok + 4.5 * 7.8125e-6
meas tran r_early max v(ready) from=1e-9 to=$&early_end
meas tran r_ready when v(ready)=$half_s rise=1
let x = 1000 * r_early
echo "ramp_ready_early_mv = $&x"
let x = 1e6 * r_ready
echo "ramp_ready_us = $&x"
.endc
.end
