bias start-up: slow supply ramp and power-down release against a forced start

* slow ramp: VDD from 0 over 100 us, EN high
vddr vddr 0 pwl(0 0 100u {vdd})
venr enr0 0 pwl(0 0 100u {vdd})
renr enr0 enr 1k
xramp vddr 0 enr ib1r ib2r bokr bias
vm1r ib1r l1r 0
vm2r ib2r l2r 0
xl1r l1r l1r 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xl2r l2r l2r 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* power-down release: EN rises at 200 us
vdde vdde 0 {vdd}
vene ene0 0 pwl(0 0 200u 0 200.002u {vdd})
rene ene0 ene 1k
xrel vdde 0 ene ib1e ib2e boke bias
vm1e ib1e l1e 0
vm2e ib2e l2e 0
xl1e l1e l1e 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xl2e l2e l2e 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* forced start
* Z is held at VDD so the start-up never acts, and 200 nA into NG from 1 us to 3 us
* lifts the core off its zero-current state whatever the operating point found.
vddf vddf 0 {vdd}
venf enf0 0 {vdd}
renf enf0 enf 1k
xfrc vddf 0 enf ib1f ib2f bokf bias
vzf vddf xfrc.z 0
ikick vddf xfrc.ng pwl(0 0 1u 0 1.01u 200n 3u 200n 3.01u 0)
vm1f ib1f l1f 0
vm2f ib2f l2f 0
xl1f l1f l1f 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xl2f l2f l2f 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

.save i(vm1r) i(vm1e) i(vm2e) i(vm1f) i(vdde) v(boke) v(ene) v(vdde)
.tran 100n 330u

.control
run

* a failed meas keeps the value it had, so each starts from an impossible one (-1 A, -1 s, +1 A)
let ib1r = -1
let ib1e = -1
let ib2e = -1
let ib1f = -1
let ipd = 1
let vsup = -1
let ten = -1
let tbok = -1
let tset = -1
meas tran ib1r find i(vm1r) at=325u
meas tran ib1e find i(vm1e) at=325u
meas tran ib2e find i(vm2e) at=325u
meas tran ib1f find i(vm1f) at=325u
meas tran ipd avg i(vdde) from=150u to=199u
meas tran vsup find v(vdde) at=1u
let half = vsup/2
meas tran ten when v(ene)=half rise=1
meas tran tbok when v(boke)=half rise=1
let err = abs(i(vm1e)/ib1e - 1)
meas tran tset when err=0.02 fall=last

* these measures always have a value in a sound run, and IB1 after the release divides above: one
* missing, or a current of the wrong sign, is a broken bench
if ib1r < 0 | ib1e <= 0 | ib2e < 0 | ipd > 0 | vsup < 0 | ten < 0
  echo "ERROR: a measure did not trigger"
  quit 1
end
* the forced start is the reference: without it there is no ratio
if ib1f <= 0
  echo "ERROR: the forced start gave no current"
  quit 1
end

* the ratios are the row's figures, printed whether or not the core started
let ratio_ramp = ib1r/ib1f
let ratio_release = ib1e/ib1f
let ib1_na = ib1e*1e9
let ib2_na = ib2e*1e9
let ipd_na = -ipd*1e9
echo "iref_ratio = $&ratio_ramp"
echo "iref_ratio = $&ratio_release"
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
echo "ipd_na = $&ipd_na"
* a core that never started raises no BOK and never settles: said so, and iref_ratio above fails
if tbok < 0
  echo "bias_start: BOK did not rise after the power-down release, so bok_us has no value"
else
  let bok_us = (tbok - ten)*1e6
  echo "bok_us = $&bok_us"
end
if tset < 0
  echo "bias_start: IB1 did not settle within 2% after the release, so settle_us has no value"
else
  let settle_us = (tset - ten)*1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
