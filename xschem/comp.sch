v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -3200 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -3200 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -3200 -1120 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -3200 -1080 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -3200 -1040 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -3200 -1000 0 0 {name=p6 lab=CK}
C {devices/opin.sym} -3200 -960 0 0 {name=p7 lab=Q}
C {devices/opin.sym} -3200 -920 0 0 {name=p8 lab=QB}
T {StrongARM} -1600 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -400 0 0 {name=MRO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1580 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -1620 -400 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} -1580 -370 0 1 {name=l3 lab=oip}
C {devices/lab_pin.sym} -1580 -400 0 1 {name=l4 lab=VDD}
T {minimum: recharges 25 fF well within phi2} -1620 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MRO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l7 lab=oin}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -200 0 0 {name=MRX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1580 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -1620 -200 0 0 {name=l10 lab=CK}
C {devices/lab_pin.sym} -1580 -170 0 1 {name=l11 lab=xip}
C {devices/lab_pin.sym} -1580 -200 0 1 {name=l12 lab=VDD}
T {inner nodes reset too: no memory between decisions} -1620 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MRX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l15 lab=xin}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l18 lab=oin}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l19 lab=oip}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l20 lab=VDD}
T {half the NMOS width: regeneration without loading oip, oin} -820 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l22 lab=oip}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l23 lab=oin}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l25 lab=oip}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l26 lab=oin}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l27 lab=xip}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l28 lab=VSS}
T {1u: regeneration gm} -820 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 lab=oin}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=oip}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 lab=xin}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MIP l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -30 0 1 {name=l33 lab=xip}
C {devices/lab_pin.sym} -820 0 0 0 {name=l34 lab=INP}
C {devices/lab_pin.sym} -780 30 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} -780 0 0 1 {name=l36 lab=VSS}
T {1 um2 a side for matching; 12 fF at each input while evaluating} -820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIN l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l37 lab=xin}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 20 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
T {minimum: 20 uA at tt, 2 ns integration; short L leaks least off (1 nA/um at ff, 70 C)} -20 120 0 0 0.2 0.2 {}
T {buffers: the latch's state never loads oip, oin} 3000 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1000 0 0 {name=MBP10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=l46 lab=oip}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=l47 lab=yp}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=l48 lab=VDD}
T {weak PMOS, low trip point: switches late in the evaluation} 2980 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -800 0 0 {name=MBN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=l49 lab=yp}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l50 lab=oip}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1000 0 0 {name=MBP20 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -1030 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 3580 -1000 0 0 {name=l54 lab=yp}
C {devices/lab_pin.sym} 3620 -970 0 1 {name=l55 lab=sp}
C {devices/lab_pin.sym} 3620 -1000 0 1 {name=l56 lab=VDD}
T {minimum, low leakage} 3580 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -800 0 0 {name=MBN20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -830 0 1 {name=l57 lab=sp}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l58 lab=yp}
C {devices/lab_pin.sym} 3620 -770 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 3620 -800 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -1000 0 0 {name=MBP11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -1030 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 4380 -1000 0 0 {name=l62 lab=oin}
C {devices/lab_pin.sym} 4420 -970 0 1 {name=l63 lab=yn}
C {devices/lab_pin.sym} 4420 -1000 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -800 0 0 {name=MBN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -830 0 1 {name=l65 lab=yn}
C {devices/lab_pin.sym} 4380 -800 0 0 {name=l66 lab=oin}
C {devices/lab_pin.sym} 4420 -770 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 4420 -800 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -1000 0 0 {name=MBP21 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -1030 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 4980 -1000 0 0 {name=l70 lab=yn}
C {devices/lab_pin.sym} 5020 -970 0 1 {name=l71 lab=sn}
C {devices/lab_pin.sym} 5020 -1000 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -800 0 0 {name=MBN21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -830 0 1 {name=l73 lab=sn}
C {devices/lab_pin.sym} 4980 -800 0 0 {name=l74 lab=yn}
C {devices/lab_pin.sym} 5020 -770 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 5020 -800 0 1 {name=l76 lab=VSS}
T {SR latch, forced to Q = 0 by EN = 0} 3000 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MLP1_Q l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l78 lab=sp}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l79 lab=Q}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l80 lab=VDD}
T {L = 0.25u: off PMOS leak 7x less at ff, 70 C} 2980 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=MLP2_Q l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l83 lab=Q}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MLP3_Q l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l87 lab=Q}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=MLN3_Q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l89 lab=Q}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l91 lab=s2_Q}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MLN2_Q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l93 lab=s2_Q}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l94 lab=QB}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l95 lab=s1_Q}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MLN1_Q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l97 lab=s1_Q}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l98 lab=sp}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l100 lab=VSS}
T {bottom of the stack: input load independent of the stored bit} 3180 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=MLP1_QB l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l102 lab=sn}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l103 lab=QB}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -400 0 0 {name=MLP2_QB l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -430 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 4580 -400 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 4620 -370 0 1 {name=l107 lab=QB}
C {devices/lab_pin.sym} 4620 -400 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=MLP3_QB l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l110 lab=EN}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l111 lab=QB}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -200 0 0 {name=MLN3_QB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -230 0 1 {name=l113 lab=QB}
C {devices/lab_pin.sym} 4580 -200 0 0 {name=l114 lab=EN}
C {devices/lab_pin.sym} 4620 -170 0 1 {name=l115 lab=s2_QB}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MLN2_QB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l117 lab=s2_QB}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l118 lab=Q}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l119 lab=s1_QB}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=MLN1_QB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 170 0 1 {name=l121 lab=s1_QB}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l122 lab=sn}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 4620 200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -2400 -200 0 0 {name=CX1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 -230 0 1 {name=l125 lab=xip}
C {devices/lab_pin.sym} -2400 -170 0 1 {name=l126 lab=VSS}
T {20 fF: 2 ns integration at tt and low noise; without them the edges take 10 ps and ngspice can step over a decision} -2420 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=CX2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l127 lab=xin}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -2400 -400 0 0 {name=CO1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 -430 0 1 {name=l129 lab=oip}
C {devices/lab_pin.sym} -2400 -370 0 1 {name=l130 lab=VSS}
T {20 fF: regeneration slow enough for the simulator to follow} -2420 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -400 0 0 {name=CO2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -430 0 1 {name=l131 lab=oin}
C {devices/lab_pin.sym} 2400 -370 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3000 470 0 1 {name=l133 lab=Q}
C {devices/lab_pin.sym} 3000 530 0 1 {name=l134 lab=VSS}
T {wire to clkgen} 2980 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4400 500 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4400 470 0 1 {name=l135 lab=QB}
C {devices/lab_pin.sym} 4400 530 0 1 {name=l136 lab=VSS}
