* characterise slew_ota2: second integrator's largest transfer steps, comp as load

.param tper=7.8125u tedge=2n
* The loop's largest step: v1 at its peak against the decision, c2 v1 - d2 y with v1 = -0.24 V y. The
* ideal loop's v1 peaks at 0.23 V differential at -3 dBFS. y alternates each clock, so the steps
* alternate in sign.
.param amp=0.12
.csparam tper={tper}

Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 1k
Vrefp refp_s 0 {vdd/2+0.3}
Rrefp refp_s refp 1k
Vrefn refn_s 0 {vdd/2-0.3}
Rrefn refn_s refn 1k
* v1: -y, switching with it in mid-phi1, before the sampling edge
Vinp inp_s 0 pulse({vdd/2+amp} {vdd/2-amp} {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})
Rinp inp_s inp 1k
Vinn inn_s 0 pulse({vdd/2-amp} {vdd/2+amp} {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})
Rinn inn_s inn 1k
* IB1 into a copy of integ1's bias diode, as in ota2_loop
Xbias vdd 0 en ib1 ib2 bok bias
Xib1a ib1 ib1 nib1 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
Xib1b nib1 ib1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=2

* phases from clkgen as in ota2_loop's switching run, two clocks of reset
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

* second integrator with its loop closed as at the top level, the comparator after it
Xdut vdd 0 inp inn refp refn vcm ib2 p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v2p v2n v2p v2n sump sumn cmc integ2
Xcomp vdd 0 en v2p v2n ck q qb comp
Cq q 0 5f
Cqb qb 0 5f
* top-level wire loads (pewmod.spice)
Cw2p v2p 0 6f
Cw2n v2n 0 6f

.control
save v(v2p) v(v2n)
* transfers in the third and fourth clocks, one each way; 50 ns steps at most along the slewing ramp
let t_stop = 4*tper
tran 50n $&t_stop
let v2 = v(v2p) - v(v2n)
wrdata slew_ota2.txt v2
.endc
.end
