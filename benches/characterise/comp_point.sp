* characterise comp_point: the comparator's .noise sigma and its offset, clocked by clkgen

* comp_ramp's circuit and method without the ramp: the integration time from a transient, sigma from
* .noise at the integration point, then a noiseless bisection of +-60 mV at the first decision after EN
.param period = 7.8125u
.param offset = 0
.param rhold = 1e15
.param clock_dc = 0
.csparam period = {period}
.csparam vdd_v = {vdd}

vdd vdd 0 {vdd}

* clock and enable through 1 kOhm, 5 ns edges; low for the transient's operating point, high for the
* .noise point (CLK high: phi1, CK high)
vclk clkr 0 dc {clock_dc} pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
rclk clkr clk 1k
ven enr 0 dc {clock_dc} pwl(0 0 {period/4} 0 {period/4+5n} {vdd})
ren enr en 1k

xclk vdd 0 clk en q p1 p1b p1d p1db p2 p2b dp dpb dn dnb ckc clkgen
xdut vdd 0 en inp inn ckc q qb comp

* differential input about VDD/2; vin is also the .noise input; noiseless 1 kOhm sources
vin sum 0 dc {offset} ac 1
vcm cm 0 {vdd/2}
ep inpx cm sum 0 0.5
eneg innx cm sum 0 -0.5
rp inpx inp 1k noisy=0
rn innx inn 1k noisy=0

* .noise point: the regenerative pair's outputs held at precharge through 1 Ohm; open in a transient
rhp vdd xdut.oip {rhold} noisy=0
rhn vdd xdut.oin {rhold} noisy=0

* PMOS threshold at 0.1 uA W/L, regenerative pair's length
xvt vt vt vdd vdd sg13_lv_pmos w=5u l=0.13u ng=10 m=1
ivt vt 0 {0.1u*5/0.13}

.control
set noaskquit
let half_vdd = vdd_v / 2
let t_short = 2 * period

* integration time: from CK's rise through VDD/2 to the outputs' mean falling one PMOS threshold
* below VDD; second decision, zero input
save v(ckc) v(xdut.oip) v(xdut.oin) v(vt)
tran 10n $&t_short
let vtp = vdd_v - v(vt)[0]
let end_level = vdd_v - vtp
let outputs = (v(xdut.oip) + v(xdut.oin)) / 2
let t_rise = -1
let t_end = -1
meas tran t_rise when v(ckc)=$&half_vdd rise=2
meas tran t_end when outputs=$&end_level fall=2
let t_int = t_end - t_rise
if (t_rise < 0) or (t_end < 0) or (t_int <= 0)
  echo "ERROR: no integration time (CK rise $&t_rise, end $&t_end)"
  quit 1
end
set t_int = "$&t_int"

* input-referred noise from 1 kHz to 1/(2 t_int), an estimate (ngspice has no periodic noise analysis)
setplot const
let noise_bw = 1 / (2 * $t_int)
alterparam rhold = 1
alterparam clock_dc = $&vdd_v
reset
noise v(xdut.oip,xdut.oin) vin dec 20 1k $&noise_bw
setplot noise2
let sigma = inoise_total
if sigma <= 0
  echo "ERROR: no input-referred noise"
  quit 1
end
set sigma = "$&sigma"

* offset: bisection of +-60 mV on a DC input, noiseless, deciding at the first clock after EN rises
setplot const
let t_fresh = 0.75 * period
let low = -60m
let high = 60m
let step_count = 0
dowhile step_count < 13
  let middle = (low + high) / 2
  alterparam rhold = 1e15
  alterparam clock_dc = 0
  alterparam offset = $&middle
  reset
  save v(q)
  tran $&period $&t_fresh 0 $&period
  let decided = v(q)[length(v(q)) - 1]
  set decided = "$&decided"
  setplot const
  if $decided > half_vdd
    let high = middle
  else
    let low = middle
  end
  let step_count = step_count + 1
end
let offset_v = (low + high) / 2
if abs(offset_v) > 59m
  echo "ERROR: offset outside +-60 mV"
  quit 1
end
let sigma_v = $sigma
echo "comp_sigma_v = $&sigma_v"
echo "comp_offset_v = $&offset_v"
echo "comp_t_int_s = $t_int"
let noise_bw_hz = noise_bw
echo "comp_noise_bw_hz = $&noise_bw_hz"
.endc
.end
