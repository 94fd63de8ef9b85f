* characterise bias_wake: EN rising to BOK, and the bias currents once settled

* EN low for 20 us, then high through 1 kOhm with a 2 ns edge; BOK rises within 13 us at the three
* corners of bias_start, so 60 us after EN leaves it settled
.param ten=20u
.csparam ten={ten}
.csparam vdd_v={vdd}
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en0 en 1k
xbias vdd 0 en ib1 ib2 bok bias
* each line into a copy of its integrator's bias diode (integ_sch.py, MB0A and MB0B)
vm1 ib1 l1 0
vm2 ib2 l2 0
xl1a l1 l1 n1 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
xl1b n1 l1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
xl2a l2 l2 n2 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
xl2b n2 l2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
cbok bok 0 5f

.control
save v(en) v(bok) i(vm1) i(vm2)
let t_stop = ten + 60u
tran 100n $&t_stop
let half = vdd_v / 2
let t_en = -1
let t_bok = -1
let ib1 = -1
let ib2 = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_bok when v(bok)=$&half rise=1
let t_read = t_stop - 1u
meas tran ib1 find i(vm1) at=$&t_read
meas tran ib2 find i(vm2) at=$&t_read
if (t_en < 0) or (t_bok < t_en)
  echo "ERROR: EN or BOK did not rise"
  quit 1
end
if (ib1 <= 0) or (ib2 <= 0)
  echo "ERROR: no bias current"
  quit 1
end
let t_bok_s = t_bok - t_en
echo "t_bok_s = $&t_bok_s"
echo "bias_ib1_a = $&ib1"
echo "bias_ib2_a = $&ib2"
.endc
.end
