* ota1_loop: first integrator loop gain by Tian injection, integrating and hold phases, integ2 as load

.param tper=7.8125u tgap=20n tedge=2n
.param mode=0 rtie=1e15 ktie=100
.param vt_sump=0.6 vt_sumn=0.6 vt_cmc=0.9 vt_v1p=0.6 vt_v1n=0.6
.param vt_sum2p=0.6 vt_sum2n=0.6 vt_cmc2=0.9 vt_v2p=0.6 vt_v2n=0.6

* modes: 0 switches from reset, 1 holds phi2 with y = 1, 2 holds phi1
.param sw={mode==0} s_p1={mode==2}

* supplies, references and a zero input, each through 1 kOhm
Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 1k
Vrefp refp_s 0 {vdd/2+0.3}
Rrefp refp_s refp 1k
Vrefn refn_s 0 {vdd/2-0.3}
Rrefn refn_s refn 1k
Vinp inp_s 0 {vdd/2}
Rinp inp_s inp 1k
Vinn inn_s 0 {vdd/2}
Rinn inn_s inn 1k
* bias currents from the bias cell, each through an ammeter
Xbias vdd 0 en ib1o ib2o bok bias
Vib1 ib1o ib1 0
Vib2 ib2o ib2 0

* phases from clkgen on a clock through 1 kOhm with 2 ns edges: in mode 0 it runs (phi1 in the first
* half of each period), in mode 1 CLK is held low (phi2) and in mode 2 high (phi1). Y stands for the
* comparator's decision: it alternates each clock in mode 0, so that DP falls in even clocks and DN in
* odd ones, and is held at 1 in the held modes. RST and RSTB are the sequencer's, four clocks of reset.
Vclk clk_s 0 pulse({sw ? 0 : s_p1*vdd} {sw ? vdd : s_p1*vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Rclk clk_s clk 1k
Vy y_s 0 pulse({sw ? 0 : vdd} {vdd} {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})
Ry y_s y 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vrst rst_s 0 pwl(0 {sw*vdd} {4*tper} {sw*vdd} {4*tper+tedge} 0)
Vrstb rstb_s 0 pwl(0 {(1-sw)*vdd} {4*tper} {(1-sw)*vdd} {4*tper+tedge} {vdd})
Rrst rst_s rst 1k
Rrstb rstb_s rstb 1k
Xclk vdd 0 clk en y p1 p1b p1d p1db p2 p2b dp dpb dn dnb ck clkgen
* A defined start for clkgen's non-overlap latch, for the held phases. Its two NOR gates and delay
* lines close a loop of positive gain; with CLK held its state is fixed (CLK low: PH2 and FB2 high, PH1
* and FB1 low; CLK high the reverse), but at ss and 0 C Newton, gmin stepping and source stepping can all
* fail on it. ngspice then falls back to a transient of 10 us from the zero state and reports its end as
* the operating point, where the 1 GOhm-tied integrators are far from their held state (outputs railed,
* CMC below ground) and every AC figure is false. With clkstart = 1 the latch starts at the state the
* held clock sets. Both held operating points start it so: a copy with one integ2 capacitor changed (a
* planted fault) failed every fallback of the held point at ss_1v08_0c without it, where the same point
* with the latch started converged at once.
.param clkstart=0
.if (clkstart == 1)
.nodeset v(xclk.ph1)={s_p1*vdd} v(xclk.ph1d)={s_p1*vdd} v(xclk.fb1)={s_p1*vdd}
.nodeset v(xclk.ph2)={(1-s_p1)*vdd} v(xclk.ph2d)={(1-s_p1)*vdd} v(xclk.fb2)={(1-s_p1)*vdd}
.endif

* first integrator; the loop is broken between OUTP/OUTN (v1p/v1n) and FBP/FBN (f1p/f1n)
Xdut vdd 0 inp inn refp refn vcm ib1 p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v1p v1n f1p f1n sump sumn cmc integ1
Vzp f1p v1p dc 0 ac 0
Vzn f1n v1n dc 0 ac 0 180
Izp 0 f1p dc 0 ac 0
Izn 0 f1n dc 0 ac 0 180

* second integrator as load with its loop closed as at the top level, and the comparator after it
Xload vdd 0 v1p v1n refp refn vcm ib2 p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb v2p v2n v2p v2n sum2p sum2n cmc2 integ2
Xcomp vdd 0 en v2p v2n ck q qb comp
Cq q 0 5f
Cqb qb 0 5f

* Capacitor-only nodes are tied through 1 GOhm to their switched steady state for .op, .ac and .dc and left
* open in the transient. The ties also stand in for the DC paths that the switching closes: the summing
* nodes' difference follows the output difference, CMC follows the output common mode and the summing
* nodes' common mode is held at its own steady state (gain ktie), so that junction leakage and gmin into
* 1 GOhm cannot move the high-gain operating point. Against the node capacitance the ties act below a
* few kHz; a tenfold smaller ktie moves the margins by less than half a degree.
Vdm vdm 0 0
Btsp tsp 0 V={vt_sump}+(v(f1p)-v(f1n)-{vt_v1p}+{vt_v1n})/2+{ktie}*({vt_sump}+{vt_sumn}-v(sump)-v(sumn))/2+v(vdm)/2
Btsn tsn 0 V={vt_sumn}-(v(f1p)-v(f1n)-{vt_v1p}+{vt_v1n})/2+{ktie}*({vt_sump}+{vt_sumn}-v(sump)-v(sumn))/2-v(vdm)/2
Btcmc tcmc 0 V={vt_cmc}+{ktie}*(v(f1p)+v(f1n)-{vt_v1p}-{vt_v1n})/2
Rtsp sump tsp {rtie}
Rtsn sumn tsn {rtie}
Rtcmc cmc tcmc {rtie}
Bts2p ts2p 0 V={vt_sum2p}+{ktie}*(v(v2p)-v(v2n)-{vt_v2p}+{vt_v2n})/2+{ktie}*({vt_sum2p}+{vt_sum2n}-v(sum2p)-v(sum2n))/2
Bts2n ts2n 0 V={vt_sum2n}-{ktie}*(v(v2p)-v(v2n)-{vt_v2p}+{vt_v2n})/2+{ktie}*({vt_sum2p}+{vt_sum2n}-v(sum2p)-v(sum2n))/2
Btcmc2 tcmc2 0 V={vt_cmc2}+{ktie}*(v(v2p)+v(v2n)-{vt_v2p}-{vt_v2n})/2
Rts2p sum2p ts2p {rtie}
Rts2n sum2n ts2n {rtie}
Rtcmc2 cmc2 tcmc2 {rtie}

.control
save v(v1p) v(v1n) v(f1p) v(f1n) v(sump) v(sumn) v(cmc) v(v2p) v(v2n) v(sum2p) v(sum2n) v(cmc2) i(vzp) i(vzn) i(vib1) i(vib2)

* switching transient; snapshots late in a phi2 with y = 1 and in the phi1 after it
tran 100n 58.6u
foreach node sump sumn cmc v1p v1n sum2p sum2n cmc2 v2p v2n
  let snap_int = -1
  let snap_hold = -1
  meas tran snap_int find v($node) at=54.5875u
  meas tran snap_hold find v($node) at=58.49375u
  if snap_int < 0
    echo "ERROR: no integrating-phase snapshot of $node"
    quit 1
  end
  if snap_hold < 0
    echo "ERROR: no hold-phase snapshot of $node"
    quit 1
  end
  set int_$node = "$&snap_int"
  set hold_$node = "$&snap_hold"
end

* integrating phase held: P2 and DP on
alterparam mode=1
alterparam rtie=1e9
alterparam vt_sump=$int_sump
alterparam vt_sumn=$int_sumn
alterparam vt_cmc=$int_cmc
alterparam vt_v1p=$int_v1p
alterparam vt_v1n=$int_v1n
alterparam vt_sum2p=$int_sum2p
alterparam vt_sum2n=$int_sum2n
alterparam vt_cmc2=$int_cmc2
alterparam vt_v2p=$int_v2p
alterparam vt_v2n=$int_v2n
* clkgen's latch started at the state the held clock sets (see above)
alterparam clkstart=1
reset
op
let ib1_na = 1e9*i(vib1)
let ib2_na = 1e9*i(vib2)
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
let sump_op_mv = 1000*v(sump)
let sumn_op_mv = 1000*v(sumn)
let cmc_op_mv = 1000*v(cmc)
let v1_op_mv = 1000*(v(v1p)-v(v1n))
let v1cm_op_mv = 500*(v(v1p)+v(v1n))
let sump_tran_mv = 1000*$int_sump
let sumn_tran_mv = 1000*$int_sumn
let cmc_tran_mv = 1000*$int_cmc
let v1_tran_mv = 1000*($int_v1p - $int_v1n)
let v1cm_tran_mv = 500*($int_v1p + $int_v1n)
echo "sump_tran_mv = $&sump_tran_mv"
echo "sump_op_mv = $&sump_op_mv"
echo "sumn_tran_mv = $&sumn_tran_mv"
echo "sumn_op_mv = $&sumn_op_mv"
echo "cmc_tran_mv = $&cmc_tran_mv"
echo "cmc_op_mv = $&cmc_op_mv"
echo "v1_tran_mv = $&v1_tran_mv"
echo "v1_op_mv = $&v1_op_mv"
echo "v1cm_tran_mv = $&v1cm_tran_mv"
echo "v1cm_op_mv = $&v1cm_op_mv"
* a held operating point more than 10 mV from the switched steady state is a bench fault
if abs(cmc_op_mv-cmc_tran_mv) > 10
  echo "ERROR: integrating-phase operating point, CMC $&cmc_op_mv mV against $&cmc_tran_mv mV switched"
  quit 1
end
if abs(v1_op_mv-v1_tran_mv) > 10
  echo "ERROR: integrating-phase operating point, output $&v1_op_mv mV against $&v1_tran_mv mV switched"
  quit 1
end
if abs(v1cm_op_mv-v1cm_tran_mv) > 10
  echo "ERROR: integrating-phase operating point, output common mode $&v1cm_op_mv mV against $&v1cm_tran_mv mV switched"
  quit 1
end

* differential loop, voltage then current injection; the OTA's own gain is output over summing nodes
alter vzp acmag=0.5
alter vzn acmag=0.5
ac dec 20 1 1g
let tv = -(v(v1p)-v(v1n))/(v(f1p)-v(f1n))
let aol_db = db((v(v1p)-v(v1n))/(v(sump)-v(sumn)))
let aol_1hz_db = -1e30
meas ac aol_1hz_db find aol_db at=1
if aol_1hz_db < -1e29
  echo "ERROR: no open-loop gain"
  quit 1
end
let gain_db = aol_1hz_db
echo "gain_db = $&gain_db"
set vplot = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 20 1 1g
let ia = i(vzp)-i(vzn)
let ti = ia/(1-ia)
let loop = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let f_pm = -1
let ph_pm = 1e30
meas ac f_pm when loop_db=0
meas ac ph_pm find loop_ph when loop_db=0
if f_pm < 0
  echo "ERROR: integrating phase, no unity crossing"
  quit 1
end
if ph_pm > 1e29
  echo "ERROR: integrating phase, no phase at the crossing"
  quit 1
end
let pm_deg = 180+ph_pm
let pm_deg = pm_deg-360*floor((pm_deg+180)/360)
let pm_ugf_khz = f_pm/1000
echo "pm_deg = $&pm_deg"
echo "pm_ugf_khz = $&pm_ugf_khz"

* common-mode loop through the CMFB
alter izp acmag=0
alter izn acmag=0
alter vzn acphase=0
alter izn acphase=0
alter vzp acmag=0.5
alter vzn acmag=0.5
ac dec 20 1 1g
let tv = -(v(v1p)+v(v1n))/(v(f1p)+v(f1n))
set vplot = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 20 1 1g
let ia = i(vzp)+i(vzn)
let ti = ia/(1-ia)
let loop = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let f_cm = -1
let ph_cm = 1e30
meas ac f_cm when loop_db=0
meas ac ph_cm find loop_ph when loop_db=0
if f_cm < 0
  echo "ERROR: integrating phase CM, no unity crossing"
  quit 1
end
if ph_cm > 1e29
  echo "ERROR: integrating phase CM, no phase at the crossing"
  quit 1
end
let cm_pm_int_deg = 180+ph_cm
let cm_pm_int_deg = cm_pm_int_deg-360*floor((cm_pm_int_deg+180)/360)
let cm_ugf_int_khz = f_cm/1000
echo "cm_pm_int_deg = $&cm_pm_int_deg"
echo "cm_ugf_int_khz = $&cm_ugf_int_khz"
set cm_int = "$&cm_pm_int_deg"

* Output range: the output is swept through the DM tie (out = v1 - vdm) and the OTA's
* incremental gain d(out)/d(summing nodes) is read; the range ends where it has fallen by 6 dB.
dc vdm -1.3 1.3 5m
let vo = v(v1p)-v(v1n)
let gdc = deriv(vo)/deriv(v(sumn)-v(sump))
let gpeak = vecmax(gdc)
let ghalf = gpeak/2
let vo_hi = 1e30
let vo_lo = 1e30
meas dc vo_hi find vo when gdc=$&ghalf rise=1
meas dc vo_lo find vo when gdc=$&ghalf fall=last
if vo_hi > 1e29
  echo "ERROR: output range, upper end not found"
  quit 1
end
if vo_lo > 1e29
  echo "ERROR: output range, lower end not found"
  quit 1
end
let out_range_mv = 1000*vo_hi
if abs(vo_lo) < vo_hi
  let out_range_mv = -1000*vo_lo
end
let out_hi_mv = 1000*vo_hi
let out_lo_mv = 1000*vo_lo
let gain_dc_peak_db = db(gpeak)
echo "out_range_mv = $&out_range_mv"
echo "out_hi_mv = $&out_hi_mv"
echo "out_lo_mv = $&out_lo_mv"
echo "gain_dc_peak_db = $&gain_dc_peak_db"

* hold phase held: P1 and P1D on, OTA1 drives Cs2 through integ2's sampling switch
alterparam mode=2
alterparam vt_sump=$hold_sump
alterparam vt_sumn=$hold_sumn
alterparam vt_cmc=$hold_cmc
alterparam vt_v1p=$hold_v1p
alterparam vt_v1n=$hold_v1n
alterparam vt_sum2p=$hold_sum2p
alterparam vt_sum2n=$hold_sum2n
alterparam vt_cmc2=$hold_cmc2
alterparam vt_v2p=$hold_v2p
alterparam vt_v2n=$hold_v2n
* clkgen's latch started at the state the held clock sets (see above)
alterparam clkstart=1
reset
op
let sump_op_mv = 1000*v(sump)
let cmc_op_mv = 1000*v(cmc)
let v1_op_mv = 1000*(v(v1p)-v(v1n))
let v1cm_op_mv = 500*(v(v1p)+v(v1n))
let sump_tran_mv = 1000*$hold_sump
let cmc_tran_mv = 1000*$hold_cmc
let v1_tran_mv = 1000*($hold_v1p - $hold_v1n)
let v1cm_tran_mv = 500*($hold_v1p + $hold_v1n)
echo "sump_tran_hold_mv = $&sump_tran_mv"
echo "sump_op_hold_mv = $&sump_op_mv"
echo "cmc_tran_hold_mv = $&cmc_tran_mv"
echo "cmc_op_hold_mv = $&cmc_op_mv"
echo "v1_tran_hold_mv = $&v1_tran_mv"
echo "v1_op_hold_mv = $&v1_op_mv"
echo "v1cm_tran_hold_mv = $&v1cm_tran_mv"
echo "v1cm_op_hold_mv = $&v1cm_op_mv"
if abs(cmc_op_mv-cmc_tran_mv) > 10
  echo "ERROR: hold-phase operating point, CMC $&cmc_op_mv mV against $&cmc_tran_mv mV switched"
  quit 1
end
if abs(v1_op_mv-v1_tran_mv) > 10
  echo "ERROR: hold-phase operating point, output $&v1_op_mv mV against $&v1_tran_mv mV switched"
  quit 1
end
if abs(v1cm_op_mv-v1cm_tran_mv) > 10
  echo "ERROR: hold-phase operating point, output common mode $&v1cm_op_mv mV against $&v1cm_tran_mv mV switched"
  quit 1
end

* differential loop in the hold phase
alter vzp acmag=0.5
alter vzn acmag=0.5
ac dec 20 1 1g
let tv = -(v(v1p)-v(v1n))/(v(f1p)-v(f1n))
set vplot = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 20 1 1g
let ia = i(vzp)-i(vzn)
let ti = ia/(1-ia)
let loop = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let f_pm = -1
let ph_pm = 1e30
meas ac f_pm when loop_db=0
meas ac ph_pm find loop_ph when loop_db=0
if f_pm < 0
  echo "ERROR: hold phase, no unity crossing"
  quit 1
end
if ph_pm > 1e29
  echo "ERROR: hold phase, no phase at the crossing"
  quit 1
end
let pm_hold_deg = 180+ph_pm
let pm_hold_deg = pm_hold_deg-360*floor((pm_hold_deg+180)/360)
let pm_hold_ugf_khz = f_pm/1000
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_hold_ugf_khz = $&pm_hold_ugf_khz"

* common-mode loop in the hold phase, where the refresh capacitors join the outputs
alter izp acmag=0
alter izn acmag=0
alter vzn acphase=0
alter izn acphase=0
alter vzp acmag=0.5
alter vzn acmag=0.5
ac dec 20 1 1g
let tv = -(v(v1p)+v(v1n))/(v(f1p)+v(f1n))
set vplot = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 20 1 1g
let ia = i(vzp)+i(vzn)
let ti = ia/(1-ia)
let loop = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let f_cm = -1
let ph_cm = 1e30
meas ac f_cm when loop_db=0
meas ac ph_cm find loop_ph when loop_db=0
if f_cm < 0
  echo "ERROR: hold phase CM, no unity crossing"
  quit 1
end
if ph_cm > 1e29
  echo "ERROR: hold phase CM, no phase at the crossing"
  quit 1
end
let cm_pm_hold_deg = 180+ph_cm
let cm_pm_hold_deg = cm_pm_hold_deg-360*floor((cm_pm_hold_deg+180)/360)
let cm_ugf_hold_khz = f_cm/1000
echo "cm_pm_hold_deg = $&cm_pm_hold_deg"
echo "cm_ugf_hold_khz = $&cm_ugf_hold_khz"

* the CMFB margin is the worse of the two phases
let cm_pm_deg = $cm_int
if cm_pm_hold_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_hold_deg
end
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
