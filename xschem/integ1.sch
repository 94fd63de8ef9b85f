v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -980 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -960 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -940 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -920 0 0 {name=p5 lab=REFP}
C {devices/ipin.sym} -400 -900 0 0 {name=p6 lab=REFN}
C {devices/ipin.sym} -400 -880 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -400 -860 0 0 {name=p8 lab=IB1}
C {devices/ipin.sym} -400 -840 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -400 -820 0 0 {name=p10 lab=P1B}
C {devices/ipin.sym} -400 -800 0 0 {name=p11 lab=P1D}
C {devices/ipin.sym} -400 -780 0 0 {name=p12 lab=P1DB}
C {devices/ipin.sym} -400 -760 0 0 {name=p13 lab=P2}
C {devices/ipin.sym} -400 -740 0 0 {name=p14 lab=P2B}
C {devices/ipin.sym} -400 -720 0 0 {name=p15 lab=DP}
C {devices/ipin.sym} -400 -700 0 0 {name=p16 lab=DPB}
C {devices/ipin.sym} -400 -680 0 0 {name=p17 lab=DN}
C {devices/ipin.sym} -400 -660 0 0 {name=p18 lab=DNB}
C {devices/ipin.sym} -400 -640 0 0 {name=p19 lab=RST}
C {devices/ipin.sym} -400 -620 0 0 {name=p20 lab=RSTB}
C {devices/opin.sym} -400 -600 0 0 {name=p21 lab=OUTP}
C {devices/opin.sym} -400 -580 0 0 {name=p22 lab=OUTN}
C {devices/iopin.sym} -400 -560 0 0 {name=p23 lab=FBP}
C {devices/iopin.sym} -400 -540 0 0 {name=p24 lab=FBN}
C {devices/iopin.sym} -400 -520 0 0 {name=p25 lab=SUMP}
C {devices/iopin.sym} -400 -500 0 0 {name=p26 lab=SUMN}
C {devices/iopin.sym} -400 -480 0 0 {name=p27 lab=CMC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0A l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nb0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IB sink: short stacked pair, high Vgs, so the legs leak little when IB is off} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB0B l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=nb0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MLAA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IB1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=nla}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {leg A: half of IB into the PMOS diode} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MLAB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=nla}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MLBA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VBPC}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=IB1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=nlb}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {leg B: PMOS cascode bias} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MLBB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=nlb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=IB1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPB l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {two PMOS units; VBP is also the CMFB reference} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPSP l=3u w=78u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=CMC}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=FP}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 lab=VDD}
T {13 units: tail/2 + output branch; large WL for flicker} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPSN l=3u w=78u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=CMC}
C {devices/lab_pin.sym} 820 230 0 1 {name=l35 lab=FN}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPLC l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 lab=VBN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=VDD}
T {one unit into the sink diode} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPLD l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l43 lab=VBNC}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l44 lab=VDD}
T {one unit into the NMOS cascode diode} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPBC l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 lab=VBPC}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l47 lab=VBPC}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l48 lab=VDD}
T {strong inversion: Vsg exceeds the cascode's by ~0.21 V, so FP sits 0.21 V below VDD} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNBC l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=VBNC}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=VBNC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {strong inversion: Vgs exceeds the cascode's by ~0.21 V, so SP sits 0.21 V above VSS} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MBN l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l56 lab=VSS}
T {sink and tail unit, weak inversion} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MT l=8u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l60 lab=VSS}
T {12 units; its Vds is above the diode's, CMFB absorbs the excess} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MINP l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l61 lab=FP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=SUMP}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l63 lab=TAIL}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l64 lab=VSS}
T {input pair, weak inversion, gate area for flicker} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MINN l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l65 lab=FN}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=SUMN}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l67 lab=TAIL}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPCP l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l69 lab=FP}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 lab=VBPC}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l71 lab=OUTP}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l72 lab=VDD}
T {PMOS cascode, weak inversion} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPCN l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=FN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=VBPC}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNCP l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 lab=VBNC}
C {devices/lab_pin.sym} 420 630 0 1 {name=l79 lab=SP}
C {devices/lab_pin.sym} 420 600 0 1 {name=l80 lab=VSS}
T {NMOS cascode, long: NMOS gm/gds is low here} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNCN l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l81 lab=OUTN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=VBNC}
C {devices/lab_pin.sym} 820 630 0 1 {name=l83 lab=SN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNSP l=8u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l85 lab=SP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l88 lab=VSS}
T {6 units: the output branch; at ss it slews a full DAC charge (Cs x 0.5 V) within 2 us} 1260 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNSN l=8u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l89 lab=SN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l93 lab=BP}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 lab=P1D}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l95 lab=INP}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l96 lab=VSS}
T {Cs1 switches 1u/1u: Ron*Cs1 < 80 ns at ss mid-rail} 2060 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=INP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=P1DB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=BP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l101 lab=BP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=DP}
C {devices/lab_pin.sym} 420 830 0 1 {name=l103 lab=REFP}
C {devices/lab_pin.sym} 420 800 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l105 lab=REFP}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 lab=DPB}
C {devices/lab_pin.sym} 820 830 0 1 {name=l107 lab=BP}
C {devices/lab_pin.sym} 820 800 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l109 lab=BP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 lab=DN}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l111 lab=REFN}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l113 lab=REFN}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l114 lab=DNB}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l115 lab=BP}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l117 lab=TP}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l118 lab=P1}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l119 lab=VCM}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=VCM}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=P1B}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=TP}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNS5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l125 lab=TP}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 lab=P2}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l127 lab=SUMP}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPS5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l129 lab=SUMP}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l130 lab=P2B}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l131 lab=TP}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CSP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l133 lab=TP}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l134 lab=BP}
T {Cs1: one 1 pF unit} 1260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=CIP0 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l135 lab=SUMP}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l136 lab=FBP}
T {Ci1: eight units, a1 = 1/8} 1660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1000 0 0 {name=CIP1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l137 lab=SUMP}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l138 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CIP2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l139 lab=SUMP}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l140 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CIP3 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l141 lab=SUMP}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l142 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CIP4 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l143 lab=SUMP}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l144 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CIP5 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l145 lab=SUMP}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l146 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CIP6 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l147 lab=SUMP}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l148 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CIP7 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l149 lab=SUMP}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l150 lab=FBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l151 lab=BN}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l152 lab=P1D}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l153 lab=INN}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l155 lab=INN}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l156 lab=P1DB}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l157 lab=BN}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNS3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l159 lab=BN}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l160 lab=DP}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l161 lab=REFN}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPS3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l163 lab=REFN}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l164 lab=DPB}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l165 lab=BN}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNS4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l167 lab=BN}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l168 lab=DN}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l169 lab=REFP}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPS4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l171 lab=REFP}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l172 lab=DNB}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l173 lab=BN}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l175 lab=TN}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l176 lab=P1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l177 lab=VCM}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l179 lab=VCM}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l180 lab=P1B}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l181 lab=TN}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNS5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l183 lab=TN}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l184 lab=P2}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l185 lab=SUMN}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPS5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l187 lab=SUMN}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l188 lab=P2B}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l189 lab=TN}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=CSN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l191 lab=TN}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l192 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=CIN0 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1570 0 1 {name=l193 lab=SUMN}
C {devices/lab_pin.sym} 2000 1630 0 1 {name=l194 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CIN1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l195 lab=SUMN}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l196 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CIN2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l197 lab=SUMN}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l198 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CIN3 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l199 lab=SUMN}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l200 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CIN4 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l201 lab=SUMN}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l202 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CIN5 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l203 lab=SUMN}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l204 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=CIN6 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1770 0 1 {name=l205 lab=SUMN}
C {devices/lab_pin.sym} 2000 1830 0 1 {name=l206 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CIN7 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l207 lab=SUMN}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l208 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 400 2000 0 0 {name=CCP0 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l209 lab=CMC}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l210 lab=FBP}
T {CMFB sense capacitor} 460 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 2000 0 0 {name=CCN0 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l211 lab=CMC}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l212 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CRP0 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l213 lab=RC}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l214 lab=RP}
T {CMFB refresh capacitor} 1260 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2000 0 0 {name=CRN0 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1970 0 1 {name=l215 lab=RC}
C {devices/lab_pin.sym} 1600 2030 0 1 {name=l216 lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MNR1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l217 lab=RP}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l218 lab=P1}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l219 lab=FBP}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l220 lab=VSS}
T {refresh cap joins the outputs in phi1} 2060 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPR1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l221 lab=FBP}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l222 lab=P1B}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l223 lab=RP}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MNR1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l225 lab=RN}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l226 lab=P1}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l227 lab=FBN}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MPR1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l229 lab=FBN}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l230 lab=P1B}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l231 lab=RN}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MNR2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l233 lab=RP}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l234 lab=P2}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l235 lab=VCM}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l236 lab=VSS}
T {and is set to VCM - VBP in phi2} 1260 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MPR2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l237 lab=VCM}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l238 lab=P2B}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l239 lab=RP}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MNR2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 1 {name=l241 lab=RN}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l242 lab=P2}
C {devices/lab_pin.sym} 2020 2230 0 1 {name=l243 lab=VCM}
C {devices/lab_pin.sym} 2020 2200 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPR2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l245 lab=VCM}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l246 lab=P2B}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l247 lab=RN}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MR1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l249 lab=CMC}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l250 lab=P1B}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l251 lab=RC}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l252 lab=VDD}
T {CMC and VBP sit near VDD: PMOS only} 460 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MR2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l253 lab=VBP}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l254 lab=P2B}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l255 lab=RC}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l257 lab=SUMP}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l258 lab=RST}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l259 lab=FBP}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l260 lab=VSS}
T {reset: Ci shorted and SUM, FB at VCM through the top plate in phi1 and the refresh plate in phi2; no path to VCM in power-down, when no phase runs} 1260 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MPT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l261 lab=FBP}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l262 lab=RSTB}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l263 lab=SUMP}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MNT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l265 lab=SUMN}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l266 lab=RST}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l267 lab=FBN}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l269 lab=FBN}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l270 lab=RSTB}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l271 lab=SUMN}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MNT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l273 lab=RP}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l274 lab=RST}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l275 lab=FBP}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MPT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l277 lab=FBP}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l278 lab=RSTB}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l279 lab=RP}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l281 lab=RN}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l282 lab=RST}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l283 lab=FBN}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=MPT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l285 lab=FBN}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l286 lab=RSTB}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l287 lab=RN}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=MNT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l289 lab=TP}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l290 lab=RST}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l291 lab=SUMP}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l293 lab=SUMP}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l294 lab=RSTB}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l295 lab=TP}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MNT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l297 lab=TN}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l298 lab=RST}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l299 lab=SUMN}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=MPT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 1 {name=l301 lab=SUMN}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l302 lab=RSTB}
C {devices/lab_pin.sym} 820 2830 0 1 {name=l303 lab=TN}
C {devices/lab_pin.sym} 820 2800 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l305 lab=VBP}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l306 lab=RSTB}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l307 lab=CMC}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l308 lab=VDD}
T {reset: CMC at VBP} 1260 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2800 0 0 {name=MK1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2770 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l310 lab=P1}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l311 lab=nk1}
C {devices/lab_pin.sym} 1620 2800 0 1 {name=l312 lab=VDD}
T {power-down keeper: CMC and VBP at VDD while RST is high and no phase runs, so gate leakage into the sources' drains cannot turn them on; weak, a phase gap moves CMC by a few mV} 1660 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MK2 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2770 0 1 {name=l313 lab=nk1}
C {devices/lab_pin.sym} 1980 2800 0 0 {name=l314 lab=P2}
C {devices/lab_pin.sym} 2020 2830 0 1 {name=l315 lab=nk2}
C {devices/lab_pin.sym} 2020 2800 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MK3 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l317 lab=nk2}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l318 lab=RSTB}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l319 lab=CMC}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l320 lab=VDD}
