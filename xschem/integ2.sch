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
C {devices/ipin.sym} -400 -860 0 0 {name=p8 lab=IB2}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nb0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IB sink: short stacked pair, high Vgs, so the legs leak little when IB is off} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB0B l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=nb0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MLAA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IB2}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=nla}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {leg A: half of IB into the PMOS diode} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MLAB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=nla}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MLBA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VBPC}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=IB2}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=nlb}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {leg B: PMOS cascode bias} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MLBB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=nlb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=IB2}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPB l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {two PMOS units; VBP is also the CMFB reference} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPSP l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=CMC}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=FP}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 lab=VDD}
T {8 units: tail/2 + output branch; large WL for flicker} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPSN l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=CMC}
C {devices/lab_pin.sym} 820 230 0 1 {name=l35 lab=FN}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPLC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 lab=VBN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=VDD}
T {one unit into the sink diode} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPLD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l43 lab=VBNC}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l44 lab=VDD}
T {one unit into the NMOS cascode diode} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPBC l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 lab=VBPC}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l47 lab=VBPC}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l48 lab=VDD}
T {strong inversion: Vsg exceeds the cascode's by ~0.21 V, so FP sits 0.21 V below VDD} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNBC l=24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=VBNC}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=VBNC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {strong inversion: Vgs exceeds the cascode's by ~0.21 V, so SP sits 0.21 V above VSS} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MBN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l56 lab=VSS}
T {sink and tail unit, weak inversion} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MT l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l60 lab=VSS}
T {8 units; its Vds is above the diode's, CMFB absorbs the excess} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MINP l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l61 lab=FP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=SUMP}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l63 lab=TAIL}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l64 lab=VSS}
T {input pair, weak inversion, gate area for flicker} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MINN l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l65 lab=FN}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=SUMN}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l67 lab=TAIL}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPCP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l69 lab=FP}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 lab=VBPC}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l71 lab=OUTP}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l72 lab=VDD}
T {PMOS cascode, weak inversion} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPCN l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=FN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=VBPC}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNCP l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 lab=VBNC}
C {devices/lab_pin.sym} 420 630 0 1 {name=l79 lab=SP}
C {devices/lab_pin.sym} 420 600 0 1 {name=l80 lab=VSS}
T {NMOS cascode, long: NMOS gm/gds is low here} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNCN l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l81 lab=OUTN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=VBNC}
C {devices/lab_pin.sym} 820 630 0 1 {name=l83 lab=SN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNSP l=4u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l85 lab=SP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l88 lab=VSS}
T {3 units: the output branch; at ss it slews a full DAC charge (Cs x 0.5 V) within 2 us} 1260 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNSN l=4u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l89 lab=SN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l93 lab=BP}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 lab=P1D}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l95 lab=INP}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l96 lab=VSS}
T {switches 0.5u/0.5u: Ron*C < 130 ns at ss mid-rail} 2060 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=INP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=P1DB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=BP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNS6P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l101 lab=BP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=P2}
C {devices/lab_pin.sym} 420 830 0 1 {name=l103 lab=VCM}
C {devices/lab_pin.sym} 420 800 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPS6P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l105 lab=VCM}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 lab=P2B}
C {devices/lab_pin.sym} 820 830 0 1 {name=l107 lab=BP}
C {devices/lab_pin.sym} 820 800 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l109 lab=TP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 lab=P1}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l111 lab=VCM}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l113 lab=VCM}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l114 lab=P1B}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l115 lab=TP}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNS5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l117 lab=TP}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l118 lab=P2}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l119 lab=SUMP}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPS5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=SUMP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=P2B}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=TP}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNS7P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l125 lab=DBP}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 lab=P1}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l127 lab=VCM}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPS7P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l129 lab=VCM}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l130 lab=P1B}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l131 lab=DBP}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNS3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l133 lab=DBP}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l134 lab=DP}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l135 lab=REFP}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPS3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l137 lab=REFP}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l138 lab=DPB}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l139 lab=DBP}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNS4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l141 lab=DBP}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l142 lab=DN}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l143 lab=REFN}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPS4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=REFN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=DNB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=DBP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CSP0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l149 lab=TP}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l150 lab=BP}
T {Cs2: four 125 fF units} 460 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CSP1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l151 lab=TP}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l152 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CSP2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l153 lab=TP}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l154 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CSP3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l155 lab=TP}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l156 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CDP model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l157 lab=TP}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l158 lab=DBP}
T {Cd2: one unit, d2 = 1/8} 2060 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CIP0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l159 lab=SUMP}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l160 lab=FBP}
T {Ci2: eight units, c2 = 1/2} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CIP1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l161 lab=SUMP}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l162 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CIP2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l163 lab=SUMP}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l164 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CIP3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l165 lab=SUMP}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l166 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=CIP4 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1370 0 1 {name=l167 lab=SUMP}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l168 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=CIP5 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1370 0 1 {name=l169 lab=SUMP}
C {devices/lab_pin.sym} 2000 1430 0 1 {name=l170 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CIP6 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l171 lab=SUMP}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l172 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CIP7 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l173 lab=SUMP}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l174 lab=FBP}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=CWP1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l175 lab=SUMP}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l176 lab=VSS}
T {estimated wire loads} 860 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=CWP2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l177 lab=FBP}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1600 0 0 {name=CWP3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l179 lab=BP}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1600 0 0 {name=CWP4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 1570 0 1 {name=l181 lab=OUTP}
C {devices/lab_pin.sym} 2000 1630 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l183 lab=BN}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l184 lab=P1D}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l185 lab=INN}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l187 lab=INN}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l188 lab=P1DB}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l189 lab=BN}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNS6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l191 lab=BN}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l192 lab=P2}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l193 lab=VCM}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPS6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l195 lab=VCM}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l196 lab=P2B}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l197 lab=BN}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l199 lab=TN}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l200 lab=P1}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l201 lab=VCM}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l203 lab=VCM}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l204 lab=P1B}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l205 lab=TN}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNS5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l207 lab=TN}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l208 lab=P2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l209 lab=SUMN}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MPS5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l211 lab=SUMN}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l212 lab=P2B}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l213 lab=TN}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNS7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l215 lab=DBN}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l216 lab=P1}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l217 lab=VCM}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MPS7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l219 lab=VCM}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l220 lab=P1B}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l221 lab=DBN}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MNS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l223 lab=DBN}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l224 lab=DP}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l225 lab=REFN}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MPS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l227 lab=REFN}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l228 lab=DPB}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l229 lab=DBN}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l231 lab=DBN}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l232 lab=DN}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l233 lab=REFP}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MPS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l235 lab=REFP}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l236 lab=DNB}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l237 lab=DBN}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l238 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 2200 0 0 {name=CSN0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l239 lab=TN}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l240 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CSN1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2170 0 1 {name=l241 lab=TN}
C {devices/lab_pin.sym} 1200 2230 0 1 {name=l242 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1600 2200 0 0 {name=CSN2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2170 0 1 {name=l243 lab=TN}
C {devices/lab_pin.sym} 1600 2230 0 1 {name=l244 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 2000 2200 0 0 {name=CSN3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2170 0 1 {name=l245 lab=TN}
C {devices/lab_pin.sym} 2000 2230 0 1 {name=l246 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CDN model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l247 lab=TN}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l248 lab=DBN}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=CIN0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2370 0 1 {name=l249 lab=SUMN}
C {devices/lab_pin.sym} 400 2430 0 1 {name=l250 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=CIN1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l251 lab=SUMN}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l252 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CIN2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l253 lab=SUMN}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l254 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=CIN3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l255 lab=SUMN}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l256 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 2000 2400 0 0 {name=CIN4 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2370 0 1 {name=l257 lab=SUMN}
C {devices/lab_pin.sym} 2000 2430 0 1 {name=l258 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CIN5 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l259 lab=SUMN}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l260 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 400 2600 0 0 {name=CIN6 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2570 0 1 {name=l261 lab=SUMN}
C {devices/lab_pin.sym} 400 2630 0 1 {name=l262 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 800 2600 0 0 {name=CIN7 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2570 0 1 {name=l263 lab=SUMN}
C {devices/lab_pin.sym} 800 2630 0 1 {name=l264 lab=FBN}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=CWN1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l265 lab=SUMN}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2600 0 0 {name=CWN2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2570 0 1 {name=l267 lab=FBN}
C {devices/lab_pin.sym} 1600 2630 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2600 0 0 {name=CWN3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 2570 0 1 {name=l269 lab=BN}
C {devices/lab_pin.sym} 2000 2630 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CWN4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l271 lab=OUTN}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2800 0 0 {name=CCP0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2770 0 1 {name=l273 lab=CMC}
C {devices/lab_pin.sym} 400 2830 0 1 {name=l274 lab=FBP}
T {CMFB sense capacitor} 460 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 2800 0 0 {name=CCN0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2770 0 1 {name=l275 lab=CMC}
C {devices/lab_pin.sym} 800 2830 0 1 {name=l276 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=CCP1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l277 lab=CMC}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l278 lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 1600 2800 0 0 {name=CCN1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2770 0 1 {name=l279 lab=CMC}
C {devices/lab_pin.sym} 1600 2830 0 1 {name=l280 lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 2000 2800 0 0 {name=CRP0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2770 0 1 {name=l281 lab=RC}
C {devices/lab_pin.sym} 2000 2830 0 1 {name=l282 lab=RP}
T {CMFB refresh capacitor} 2060 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CRN0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l283 lab=RC}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l284 lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MNR1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l285 lab=RP}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l286 lab=P1}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l287 lab=FBP}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l288 lab=VSS}
T {refresh cap joins the outputs in phi1} 460 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MPR1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l289 lab=FBP}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l290 lab=P1B}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l291 lab=RP}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MNR1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l293 lab=RN}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l294 lab=P1}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l295 lab=FBN}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=MPR1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l297 lab=FBN}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l298 lab=P1B}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l299 lab=RN}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MNR2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l301 lab=RP}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l302 lab=P2}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l303 lab=VCM}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l304 lab=VSS}
T {and is set to VCM - VBP in phi2} 2060 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPR2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l305 lab=VCM}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l306 lab=P2B}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l307 lab=RP}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MNR2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l309 lab=RN}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l310 lab=P2}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l311 lab=VCM}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=MPR2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l313 lab=VCM}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l314 lab=P2B}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l315 lab=RN}
C {devices/lab_pin.sym} 820 3200 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MR1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l317 lab=CMC}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l318 lab=P1B}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l319 lab=RC}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l320 lab=VDD}
T {CMC and VBP sit near VDD: PMOS only} 1260 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=MR2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3170 0 1 {name=l321 lab=VBP}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l322 lab=P2B}
C {devices/lab_pin.sym} 1620 3230 0 1 {name=l323 lab=RC}
C {devices/lab_pin.sym} 1620 3200 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=MNT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l325 lab=SUMP}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l326 lab=RST}
C {devices/lab_pin.sym} 2020 3230 0 1 {name=l327 lab=FBP}
C {devices/lab_pin.sym} 2020 3200 0 1 {name=l328 lab=VSS}
T {reset: Ci shorted and SUM, FB at VCM through the top plate in phi1 and the refresh plate in phi2; no path to VCM in power-down, when no phase runs} 2060 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l329 lab=FBP}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l330 lab=RSTB}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l331 lab=SUMP}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3400 0 0 {name=MNT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l333 lab=SUMN}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l334 lab=RST}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l335 lab=FBN}
C {devices/lab_pin.sym} 420 3400 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3400 0 0 {name=MPT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 1 {name=l337 lab=FBN}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l338 lab=RSTB}
C {devices/lab_pin.sym} 820 3430 0 1 {name=l339 lab=SUMN}
C {devices/lab_pin.sym} 820 3400 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3400 0 0 {name=MNT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=l341 lab=RP}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l342 lab=RST}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=l343 lab=FBP}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3400 0 0 {name=MPT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3370 0 1 {name=l345 lab=FBP}
C {devices/lab_pin.sym} 1580 3400 0 0 {name=l346 lab=RSTB}
C {devices/lab_pin.sym} 1620 3430 0 1 {name=l347 lab=RP}
C {devices/lab_pin.sym} 1620 3400 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3400 0 0 {name=MNT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3370 0 1 {name=l349 lab=RN}
C {devices/lab_pin.sym} 1980 3400 0 0 {name=l350 lab=RST}
C {devices/lab_pin.sym} 2020 3430 0 1 {name=l351 lab=FBN}
C {devices/lab_pin.sym} 2020 3400 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l353 lab=FBN}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l354 lab=RSTB}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l355 lab=RN}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MNT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l357 lab=TP}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l358 lab=RST}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l359 lab=SUMP}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=MPT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 1 {name=l361 lab=SUMP}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l362 lab=RSTB}
C {devices/lab_pin.sym} 820 3630 0 1 {name=l363 lab=TP}
C {devices/lab_pin.sym} 820 3600 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MNT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l365 lab=TN}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l366 lab=RST}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l367 lab=SUMN}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3600 0 0 {name=MPT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3570 0 1 {name=l369 lab=SUMN}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l370 lab=RSTB}
C {devices/lab_pin.sym} 1620 3630 0 1 {name=l371 lab=TN}
C {devices/lab_pin.sym} 1620 3600 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3600 0 0 {name=MT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3570 0 1 {name=l373 lab=VBP}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l374 lab=RSTB}
C {devices/lab_pin.sym} 2020 3630 0 1 {name=l375 lab=CMC}
C {devices/lab_pin.sym} 2020 3600 0 1 {name=l376 lab=VDD}
T {reset: CMC at VBP} 2060 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MK1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l378 lab=P1}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l379 lab=nk1}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l380 lab=VDD}
T {power-down keeper: CMC and VBP at VDD while RST is high and no phase runs, so gate leakage into the sources' drains cannot turn them on; weak, a phase gap moves CMC by a few mV} 60 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3800 0 0 {name=MK2 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3770 0 1 {name=l381 lab=nk1}
C {devices/lab_pin.sym} 380 3800 0 0 {name=l382 lab=P2}
C {devices/lab_pin.sym} 420 3830 0 1 {name=l383 lab=nk2}
C {devices/lab_pin.sym} 420 3800 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3800 0 0 {name=MK3 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3770 0 1 {name=l385 lab=nk2}
C {devices/lab_pin.sym} 780 3800 0 0 {name=l386 lab=RSTB}
C {devices/lab_pin.sym} 820 3830 0 1 {name=l387 lab=CMC}
C {devices/lab_pin.sym} 820 3800 0 1 {name=l388 lab=VDD}
