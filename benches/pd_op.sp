PEWMOD pd_op: the macro's power-down operating point, from which the whole-circuit decks' start is made
.include ../spice/pewmod.spice

* Every source at its value at t = 0 in the whole-circuit decks: the supply up, PD high, CLK low, and
* the reference, the common mode and both inputs at VCM (the stimulus comes after t = 0). make pd-start
* runs this deck at the three sign-off corners and pewmod/pd_start.py writes benches/pd_start.sp from the
* operating points it saves.
vdd vdd 0 {vdd}
vcm_s vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
vrefp_s refp_s 0 {vdd/2}
rrefp refp_s refp 1k
vrefn_s refn_s 0 {vdd/2}
rrefn refn_s refn 1k
vinp_s inp_s 0 {vdd/2}
rinp inp_s inp 1k
vinn_s inn_s 0 {vdd/2}
rinn inn_s inn 1k
vclk clk_s 0 0
rclk clk_s clk 1k
vpd pd_s 0 {vdd}
rpd pd_s pd 1k

xdut vdd 0 clk pd inp inn refp refn vcm bs ready pewmod
cbs bs 0 20f
cready ready 0 20f

.control
op
set filetype=ascii
write pd_op.raw all
let x = v(xdut.xs.en)
echo "en_pd_v = $&x"
let x = v(xdut.xs.rst)
echo "rst_pd_v = $&x"
let x = v(ready)
echo "ready_pd_v = $&x"
.endc
.end
