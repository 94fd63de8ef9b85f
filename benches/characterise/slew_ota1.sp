* characterise slew_ota1: first integrator's largest transfer steps, integ2 and comp as load, clkgen phases

.param tper=7.8125u tedge=2n
* The loop's largest step: the input at full scale against the decision, u = -y, so a1 (u - y) = 2 a1.
* y alternates each clock, so the steps alternate in sign and v1 stays within 0.15 V of zero.
.param amp=0.3
.csparam tper={tper}

Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 1k
Vrefp refp_s 0 {vdd/2+0.3}
Rrefp refp_s refp 1k
Vrefn refn_s 0 {vdd/2-0.3}
Rrefn refn_s refn 1k
* input: -y, switching with it in mid-phi1, before the sampling edge
Vinp inp_s 0 pulse({vdd/2+amp} {vdd/2-amp} {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})
Rinp inp_s inp 1k
Vinn inn_s 0 pulse({vdd/2-amp} {vdd/2+amp} {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})
Rinn inn_s inn 1k
Xbias vdd 0 en ib1 ib2 bok bias

* phases from clkgen as in ota1_loop's switching run (phi1 in each period's first half, y alternating),
* two clocks of reset
Vclk clk_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Rclk clk_s clk 1k
Vy y_s 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})
Ry y_s y 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vrst rst_s 0 pwl(0 {vdd} {2*tper} {vdd} {2*tper+tedge} 0)
Vrstb rstb_s 0 pwl(0 0 {2*tper} 0 {2*tper+tedge} {vdd})
Rrst rst_s rst 1k
Rrstb rstb_s rstb 1k
Xclk vdd 0 clk en y p1 p1b p1d p1db p2 p2b dp dpb dn dnb ck clkgen

* first integrator with its loop closed as at the top level, integ2 and the comparator after it
Xdut vdd 0 inp inn refp refn vcm ib1 p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v1p v1n v1p v1n sump sumn cmc integ1
Xload vdd 0 v1p v1n refp refn vcm ib2 p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v2p v2n v2p v2n sum2p sum2n cmc2 integ2
Xcomp vdd 0 en v2p v2n ck q qb comp
Cq q 0 5f
Cqb qb 0 5f
* top-level wire loads (pewmod.spice)
Cw1p v1p 0 8f
Cw1n v1n 0 8f
Cwp1 p1 0 10f
Cwp1b p1b 0 10f
Cwp1d p1d 0 10f
Cwp1db p1db 0 10f
Cwp2 p2 0 10f
Cwp2b p2b 0 10f
Cwdp dp 0 10f
Cwdpb dpb 0 10f
Cwdn dn 0 10f
Cwdnb dnb 0 10f

.control
save v(v1p) v(v1n) v(p1) v(p2)
* transfers in the third and fourth clocks, one each way; 50 ns steps at most along the slewing ramp
let t_stop = 4*tper
tran 50n $&t_stop
let v1 = v(v1p) - v(v1n)
wrdata slew_ota1.txt v1 v(p1) v(p2)
.endc
.end
