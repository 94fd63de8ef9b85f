v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up: delays the falling edge only} -60 -200 0 0 0.2 0.2 {}
T {L=4u: about 1 uA into the 20 fF node} 40 -110 0 0 0.2 0.2 {}
T {short: leaks least when off} 40 90 0 0 0.2 0.2 {}
T {PMOS gate load to VDD, 1.8x1.2 um: sets the gap (a MIM here stalled transients); 0 V across it in power-down (an NMOS load to VSS tunnelled 8 nA at ff)} 240 20 0 0 0.2 0.2 {}
T {minimum; slow input ramp costs little at 128 kHz} 400 -110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=A}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MC1 l=1.2u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l12 lab=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 380 60 0 0 {name=l16 lab=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l18 lab=VSS}
