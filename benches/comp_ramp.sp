comp_ramp: comparator noise by the ramp method, sigma sized from .noise, clocked by clkgen

* One deck for each of comp_ramp's runs, which pewmod/comp_ramp.py starts side by side: stage 0 finds
* the integration time, the .noise sigma and whether the run is a mismatch sample; stage 1 runs one
* offset search (search_no 0 to 2); stage 2 runs run_passes passes of the noisy ramp with the noise
* sequence of noise_seed. The driver sets the next line for each run.
.param stage=0 search_no=0 offset_fresh_v=0 offset_after0_v=0 memory_v=0 sigma_v=0 run_passes=0 noise_seed=1

.param vcm = {vdd/2}
.param period = 7.8125u
.param levels = 50
.param warmup = 2
* set from the control section
.param sigma_inj = 0
.param offset = 0
.param span = 0
.param lead = 0
.param memory = 0
.param rhold = 1e15
.param clock_dc = 0

.csparam stage = {stage}
.csparam search_no = {search_no}
.csparam offset_fresh_v = {offset_fresh_v}
.csparam offset_after0_v = {offset_after0_v}
.csparam memory_v = {memory_v}
.csparam sigma_v = {sigma_v}
.csparam run_passes = {run_passes}
.csparam noise_seed = {noise_seed}
.csparam period = {period}
.csparam levels = {levels}
.csparam warmup = {warmup}
.csparam vdd_v = {vdd}

vdd vdd 0 {vdd}

* clock and enable through 1 kOhm, 5 ns edges; ngspice takes the DC values for every operating point,
* so they start low and are raised only for the .noise point (CLK high: phi1, CK high)
vclk clkr 0 dc {clock_dc} pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
rclk clkr clk 1k
ven enr 0 dc {clock_dc} pwl(0 0 {period/4} 0 {period/4+5n} {vdd})
ren enr en 1k

xclk vdd 0 clk en q p1 p1b p1d p1db p2 p2b dp dpb dn dnb ckc clkgen
xdut vdd 0 en inp inn ckc q qb comp

* triangle ramp, one level per decision; its corners fall in mid-phi1, clear of every clock edge, so
* decision j of a rising ramp sees offset - span/2 + (j + 3/4) span/levels and of a falling one
* offset + memory + span/2 - (j + 3/4) span/levels (CKC's 20 ns lag moves that by 0.3% of a step)
vramp ramp 0 dc {offset-span/2} pwl(0 {offset-span/2} {levels*period} {offset+span/2} {2*levels*period} {offset-span/2}) r=0 td={(warmup-0.25)*period}
* memory: the threshold after a 1 less the one after a 0, added during each falling ramp, so that each
* ramp is centred on its own direction's threshold; its 5 ns steps sit on the ramp's corners
vcentre centre ramp pulse(0 {memory} {(warmup-0.25+levels)*period} 5n 5n {levels*period-5n} {2*levels*period})
* lead: added to the input until the ramp starts, so that the warmup decisions see another level than
* the decisions after them: forced decisions before an offset search's trial and before the ramp
vlead lead centre pwl(0 {lead} {(warmup-0.25)*period} {lead} {(warmup-0.25)*period+5n} 0)
* noise steps in mid-phi2, one fresh sample per decision; vnoise is also the .noise input
vnoise sum lead dc 0 ac 1 trrandom(2 {period} {period/4} {sigma_inj} 0)

* trrandom restarts from the seed at every reset; each ramp run sets its own seed after the reset
* (setseed), which leaves the mismatch drawn at the reset as it was. One to three of these idle sources,
* by the supply, draw a number beside each of vnoise's, so that each corner reads another part of the
* sequence. They step with vnoise, or once after the run's end, so they add no breakpoint; a step at
* a transient's end stops ngspice with a zero timestep
.param skip = {min(3, max(1, 2 + floor((vdd - 1.2) / 0.12 + 0.5)))}
vskip1 skip1 0 dc 0 trrandom(2 {skip >= 1 ? period : 1} {period/4} 1 0)
vskip2 skip2 0 dc 0 trrandom(2 {skip >= 2 ? period : 1} {period/4} 1 0)
vskip3 skip3 0 dc 0 trrandom(2 {skip >= 3 ? period : 1} {period/4} 1 0)
rskip1 skip1 0 1meg noisy=0
rskip2 skip2 0 1meg noisy=0
rskip3 skip3 0 1meg noisy=0
.csparam skip = {skip}
vcm cm 0 {vcm}
* the 1 kOhm source resistors are noiseless: sigma is the comparator's own
ep inpx cm sum 0 0.5
en innx cm sum 0 -0.5
rp inpx inp 1k noisy=0
rn innx inn 1k noisy=0

* .noise point: the regenerative pair's outputs held at precharge through 1 Ohm, whose drop is the
* output; open in a transient
rhp vdd xdut.oip {rhold} noisy=0
rhn vdd xdut.oin {rhold} noisy=0

* PMOS threshold at 0.1 uA W/L, regenerative pair's length; ten fingers average out mismatch
xvt vt vt vdd vdd sg13_lv_pmos w=5u l=0.13u ng=10 m=1
ivt vt 0 {0.1u*5/0.13}

* mismatch flag: two minimum NMOS diodes, equal to the last digit only without mismatch (each
* threshold scatters by 28 mV); placed last, so the cells' draws come first and stay as they were
xmm1 mm1 mm1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xmm2 mm2 mm2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
imm1 vdd mm1 1u
imm2 vdd mm2 1u

.control
set noaskquit
let half_vdd = vdd_v / 2
set stage = "$&stage"
set search_no = "$&search_no"
set noise_seed = "$&noise_seed"
* every run prints the mismatch signature, mm1 less mm2 at its first point: the driver checks that all
* runs of a corner or sample drew the same mismatch

if $stage = 0
  * integration time: from CK's rise through VDD/2 to the outputs' mean falling one PMOS threshold
  * below VDD, when the regenerative PMOS start to conduct; second decision, zero differential input
  let t_short = 2 * period
  save v(ckc) v(xdut.oip) v(xdut.oin) v(vt) v(mm1) v(mm2)
  tran 10n $&t_short
  let signature_uv = 1e6 * (v(mm1)[0] - v(mm2)[0])
  set signature_uv = "$&signature_uv"
  let vtp = vdd_v - v(vt)[0]
  let mismatch_flag = abs(v(mm1)[0] - v(mm2)[0]) gt 1u
  set mismatch_flag = "$&mismatch_flag"
  let end_level = vdd_v - vtp
  let outputs = (v(xdut.oip) + v(xdut.oin)) / 2
  let t_rise = -1
  let t_end = -1
  meas tran t_rise when v(ckc)=$&half_vdd rise=2
  meas tran t_end when outputs=$&end_level fall=2
  let t_int = t_end - t_rise
  if (t_rise < 0) or (t_end < 0) or (t_int <= 0)
    echo "comp_ramp: no integration time (CK rise $&t_rise, end $&t_end)"
    quit 1
  end
  set t_int = "$&t_int"

  * input-referred noise at the integration point, from 1 kHz (about one ramp pass) to 1/(2 t_int): an
  * estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in a
  * transient
  setplot const
  let noise_bw = 1 / (2 * $t_int)
  alterparam rhold = 1
  alterparam clock_dc = $&vdd_v
  reset
  noise v(xdut.oip,xdut.oin) vnoise dec 20 1k $&noise_bw
  setplot noise2
  let sigma = inoise_total
  if sigma <= 0
    echo "comp_ramp: no input-referred noise"
    quit 1
  end
  set sigma = "$&sigma"
  setplot const
  echo "t_int_s = $t_int"
  echo "sigma_est_v = $sigma"
  echo "mismatch_sample = $mismatch_flag"
  echo "signature_uv = $signature_uv"
  echo "noise_skip = $&skip"
  echo "period_s = $&period"
end

* offsets: bisections of +-60 mV on a DC input, noiseless. Search 0 decides at the first clock after EN
* rises, from the reset state. Searches 1 and 2 decide at the clock of the first ramp decision, after
* the warmup decisions were forced to 0 (search 1) or to 1 (search 2) by an input 20 mV below or above
* search 0's threshold, and the last of them is checked. A comparator with memory has one threshold
* after a 0, which the rising ramp meets, and another after a 1, which the falling ramp meets.
* Each trial takes the ramp run's largest step, a period: the comp_no_reset fault holds its memory on
* floating outputs, and its threshold after a 0 read 35.21 mV with 10 ns steps against 34.86 mV with
* the ramp's (tt), about two sigma apart
if $stage = 1
  let force = 20m
  let t_fresh = 0.75 * period
  let t_forced = (warmup - 0.25) * period
  let t_after = (warmup + 0.75) * period
  let low = -60m
  let high = 60m
  let step_count = 0
  dowhile step_count < 13
    let middle = (low + high) / 2
    let lead_v = 0
    let t_search = t_fresh
    if $search_no > 0
      let lead_v = offset_fresh_v + (2 * $search_no - 3) * force - middle
      let t_search = t_after
    end
    alterparam offset = $&middle
    alterparam lead = $&lead_v
    reset
    save v(q) v(mm1) v(mm2)
    tran $&period $&t_search 0 $&period
    let decided = v(q)[length(v(q)) - 1]
    set decided = "$&decided"
    let signature_uv = 1e6 * (v(mm1)[0] - v(mm2)[0])
    set signature_uv = "$&signature_uv"
    let forced = -1
    if $search_no > 0
      meas tran forced find v(q) at=$&t_forced
    end
    set forced = "$&forced"
    setplot const
    if $search_no > 0
      let forced_one = $forced gt half_vdd
      let want_one = $search_no eq 2
      if ($forced < 0) or (forced_one <> want_one)
        echo "comp_ramp: search $search_no, the last warmup decision was not forced (Q $forced V)"
        quit 1
      end
    end
    if $decided > half_vdd
      let high = middle
    else
      let low = middle
    end
    let step_count = step_count + 1
  end
  let found = (low + high) / 2
  if abs(found) > 59m
    echo "comp_ramp: offset of search $search_no outside +-60 mV"
    quit 1
  end
  echo "offset_v = $&found"
  echo "signature_uv = $signature_uv"
end

* ramp of +-5 sigma in steps of sigma/5, both directions, with the noise injected: the rising ramp
* about the threshold after a 0, the falling one about the threshold after a 1. Its warmup decisions are
* forced to 0 as in search 1, so that the first rising ramp starts after a 0 too (from the reset state,
* a comparator with memory can decide 1 at the ramp's start and keep it)
if $stage = 2
  let force = 20m
  let span_v = 10 * sigma_v
  let decisions = 2 * levels * run_passes
  let t_first = (warmup + 0.75) * period
  let t_last = t_first + (decisions - 1) * period
  * $& passes six digits, so the run ends an eighth of a period past the last decision, clear of every
  * clock edge and noise step, and the check below cannot miss by a rounding
  let t_stop = t_last + period / 8
  alterparam offset = $&offset_after0_v
  alterparam memory = $&memory_v
  let lead_v = offset_fresh_v - force - (offset_after0_v - span_v / 2)
  alterparam lead = $&lead_v
  alterparam span = $&span_v
  alterparam sigma_inj = $&sigma_v
  reset
  setseed $noise_seed
  save v(q) v(mm1) v(mm2)
  tran $&period $&t_stop $&t_first
  let signature_uv = 1e6 * (v(mm1)[0] - v(mm2)[0])
  set signature_uv = "$&signature_uv"
  let t_reached = time[length(time) - 1]
  if t_reached < t_last
    echo "comp_ramp: the ramp transient stopped at $&t_reached s"
    quit 1
  end
  linearize v(q)
  let sampled = length(v(q))
  if sampled <> decisions
    echo "comp_ramp: $&decisions decisions expected, $&sampled sampled"
    quit 1
  end
  let count = vector(decisions)
  let pass = floor(count / (2 * levels))
  let position = count - 2 * levels * pass
  let falling = position ge levels
  let direction = 1 - 2 * falling
  let step_index = position - levels * falling
  let level_mv = 1e3 * (offset_after0_v + falling * memory_v + direction * (span_v / levels * (step_index + 0.75) - span_v / 2))
  let decision = v(q) gt half_vdd
  let q_v = v(q)
  let sigma_inj_mv = 1e3 * sigma_v + 0 * count
  set wr_singlescale
  set wr_vecnames
  wrdata comp_ramp_part.txt pass direction step_index level_mv decision q_v sigma_inj_mv
  setplot const
  let step_v = span_v / levels
  echo "step_v = $&step_v"
  echo "signature_uv = $signature_uv"
end
.endc
.end
