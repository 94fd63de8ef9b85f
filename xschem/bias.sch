v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, weak inversion: I = n Ut ln(8) / R, 100 nA a branch} -40 -820 0 0 0.25 0.25 {}
T {PMOS unit 2u/4u: long L for output resistance and low leakage} -40 -790 0 0 0.2 0.2 {}
T {NMOS unit 4u/2u: weak inversion at 100 nA; MN2 is eight units} -40 -770 0 0 0.2 0.2 {}
T {MNS opens MN2's branch in power-down: without it the core leaks about 57 nA at ff} 460 -520 0 0 0.2 0.2 {}
T {R: one rppd, 0.5u wide, eight 176u legs (b = 7), about 700 kOhm; one device rather than eight in series, because the series chain stalled whole-circuit transients} 780 60 0 0 0.2 0.2 {}
T {outputs: IB1 two units, IB2 one unit} 1200 -820 0 0 0.25 0.25 {}
T {start-up: MS feeds NG until a core copy has charged Z} 1700 -820 0 0 0.25 0.25 {}
T {MSE 0.15/8: enable, and a limit on the kick} 1860 -740 0 0 0.2 0.2 {}
T {MS 0.15/2: off well before the detector trips} 1860 -560 0 0 0.2 0.2 {}
T {MPZ 0.5/4: quarter-unit copy} 2060 -640 0 0 0.2 0.2 {}
T {CZ 0.25 pF: MS lets go 4 to 10 us after EN} 2060 -300 0 0 0.2 0.2 {}
T {BOK detector: MNB1, a 12 nA core copy, wins over MPB1 only with Z near VDD} 2200 -420 0 0 0.2 0.2 {}
T {MPB1 2/0.25: small gate, it is on in power-down} 2360 -340 0 0 0.2 0.2 {}
T {MNB3 stacks MNB1 off in power-down} 2360 -10 0 0 0.2 0.2 {}
T {CB 20 fF: BOK a further 1 us, the core's own settling} 2440 150 0 0 0.2 0.2 {}
T {MPB2 0.15/2 limits crowbar while ZB falls slowly} 2560 -340 0 0 0.2 0.2 {}
T {power-down clamps: PG to VDD, NG and Z to VSS} -40 380 0 0 0.25 0.25 {}
T {MPC 0.3/0.5: little leakage into PG when off} 340 470 0 0 0.2 0.2 {}
T {estimated wire loads of the bias lines} 1200 380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -760 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -740 0 0 {name=p4 lab=IB1}
C {devices/opin.sym} -400 -720 0 0 {name=p5 lab=IB2}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=BOK}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=NG}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=NG}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=NG}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 lab=PG}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l13 lab=PG}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l15 lab=D2}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 lab=D2}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l19 lab=S2}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 lab=VSS}

C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R1 w=0.5e-6 l=176e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l21 lab=S2}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l22 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MPO1 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l39 lab=IB1}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPO2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l42 lab=PG}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l43 lab=IB2}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l44 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MSE l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l47 lab=SS}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -550 0 0 {name=MS l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -580 0 1 {name=l49 lab=SS}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l50 lab=Z}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l51 lab=NG}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MPZ l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l54 lab=PG}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l55 lab=Z}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=CZ model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l57 lab=Z}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l58 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MPB1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l60 lab=Z}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l61 lab=ZB}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -150 0 0 {name=MNB1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l63 lab=ZB}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l64 lab=NG}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l65 lab=SB}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l99 lab=SB}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l100 lab=EN}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 150 0 0 {name=CB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 120 0 0 {name=l103 lab=ZB}
C {devices/lab_pin.sym} 2400 180 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MPB2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l68 lab=ZB}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l69 lab=BOK}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -150 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=l71 lab=BOK}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l72 lab=ZB}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l74 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPE l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l76 lab=EN}
C {devices/lab_pin.sym} 20 530 0 1 {name=l77 lab=ENB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l79 lab=ENB}
C {devices/lab_pin.sym} -20 650 0 0 {name=l80 lab=EN}
C {devices/lab_pin.sym} 20 680 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l84 lab=EN}
C {devices/lab_pin.sym} 320 530 0 1 {name=l85 lab=PG}
C {devices/lab_pin.sym} 320 500 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=MNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 620 0 1 {name=l87 lab=NG}
C {devices/lab_pin.sym} 480 650 0 0 {name=l88 lab=ENB}
C {devices/lab_pin.sym} 520 680 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 520 650 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=MNZ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 620 0 1 {name=l91 lab=Z}
C {devices/lab_pin.sym} 680 650 0 0 {name=l92 lab=ENB}
C {devices/lab_pin.sym} 720 680 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 720 650 0 1 {name=l94 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 1300 500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l95 lab=IB1}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l97 lab=IB2}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l98 lab=VSS}
