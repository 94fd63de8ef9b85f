v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock gate: CLK stops here when EN = 0} -40 -1320 0 0 0.25 0.25 {}
T {logic: NMOS minimum (short L leaks least), PMOS 0.3/0.25 (a seventh of the minimum-L leakage at ff)} -40 -1290 0 0 0.2 0.2 {}
T {non-overlap: each phase waits for the other's delayed copy to fall} 600 -1320 0 0 0.25 0.25 {}
T {ENB holds phi2 low in power-down} 1100 -1290 0 0 0.2 0.2 {}
T {falling-edge delays: phi1d, phi2d a few ns after phi1, phi2; the second pair sets the gap} -40 -590 0 0 0.25 0.25 {}
T {drivers: N 0.3/0.13, P 0.6/0.25, about 60 fF of switch gates and wire each in 2 ns} -40 -320 0 0 0.25 0.25 {}
T {DAC selects: Y is stable while phi2d is high} 1380 -290 0 0 0.25 0.25 {}
T {estimated phase-line wire loads} -40 700 0 0 0.25 0.25 {}
T {NAND drivers: stacked NMOS 0.6/0.13 match a 0.3 inverter} 1380 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1260 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -1240 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -1220 0 0 {name=p5 lab=Y}
C {devices/opin.sym} -400 -1200 0 0 {name=p6 lab=P1}
C {devices/opin.sym} -400 -1180 0 0 {name=p7 lab=P1B}
C {devices/opin.sym} -400 -1160 0 0 {name=p8 lab=P1D}
C {devices/opin.sym} -400 -1140 0 0 {name=p9 lab=P1DB}
C {devices/opin.sym} -400 -1120 0 0 {name=p10 lab=P2}
C {devices/opin.sym} -400 -1100 0 0 {name=p11 lab=P2B}
C {devices/opin.sym} -400 -1080 0 0 {name=p12 lab=DP}
C {devices/opin.sym} -400 -1060 0 0 {name=p13 lab=DPB}
C {devices/opin.sym} -400 -1040 0 0 {name=p14 lab=DN}
C {devices/opin.sym} -400 -1020 0 0 {name=p15 lab=DNB}
C {devices/opin.sym} -400 -1000 0 0 {name=p16 lab=CKC}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1150 0 0 {name=MP1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1180 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -1150 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -1120 0 1 {name=l3 lab=N0}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -1150 0 0 {name=MP2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -1180 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 130 -1150 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 170 -1120 0 1 {name=l7 lab=N0}
C {devices/lab_pin.sym} 170 -1150 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l9 lab=N0}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l11 lab=S1}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l13 lab=S1}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 -820 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1150 0 0 {name=MP3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1180 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 -1150 0 0 {name=l18 lab=N0}
C {devices/lab_pin.sym} 320 -1120 0 1 {name=l19 lab=CK}
C {devices/lab_pin.sym} 320 -1150 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l21 lab=CK}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l22 lab=N0}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 450 -1150 0 0 {name=MP4 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -1180 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 430 -1150 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 470 -1120 0 1 {name=l27 lab=ENB}
C {devices/lab_pin.sym} 470 -1150 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -1000 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -1030 0 1 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 430 -1000 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 470 -970 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 470 -1000 0 1 {name=l32 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 650 -1150 0 0 {name=MP5 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -1180 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 630 -1150 0 0 {name=l34 lab=N0}
C {devices/lab_pin.sym} 670 -1120 0 1 {name=l35 lab=S5}
C {devices/lab_pin.sym} 670 -1150 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -1000 0 0 {name=MP6 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -1030 0 1 {name=l37 lab=S5}
C {devices/lab_pin.sym} 630 -1000 0 0 {name=l38 lab=FB2}
C {devices/lab_pin.sym} 670 -970 0 1 {name=l39 lab=PH1}
C {devices/lab_pin.sym} 670 -1000 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -850 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -880 0 1 {name=l41 lab=PH1}
C {devices/lab_pin.sym} 630 -850 0 0 {name=l42 lab=N0}
C {devices/lab_pin.sym} 670 -820 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 670 -850 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -850 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -880 0 1 {name=l45 lab=PH1}
C {devices/lab_pin.sym} 780 -850 0 0 {name=l46 lab=FB2}
C {devices/lab_pin.sym} 820 -820 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 -850 0 1 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1150 0 0 {name=MP7 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1180 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1080 -1150 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 1120 -1120 0 1 {name=l51 lab=S7}
C {devices/lab_pin.sym} 1120 -1150 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1000 0 0 {name=MP8 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l53 lab=S7}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l54 lab=FB1}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l55 lab=S8}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -850 0 0 {name=MP9 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -880 0 1 {name=l57 lab=S8}
C {devices/lab_pin.sym} 1080 -850 0 0 {name=l58 lab=CK}
C {devices/lab_pin.sym} 1120 -820 0 1 {name=l59 lab=PH2}
C {devices/lab_pin.sym} 1120 -850 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l61 lab=PH2}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l62 lab=CK}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -700 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -730 0 1 {name=l65 lab=PH2}
C {devices/lab_pin.sym} 1230 -700 0 0 {name=l66 lab=FB1}
C {devices/lab_pin.sym} 1270 -670 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1270 -700 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l69 lab=PH2}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l70 lab=ENB}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l72 lab=VSS}

C {clkgen_dly.sym} 100 -450 0 0 {name=xd1}
C {devices/lab_pin.sym} 100 -500 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l75 lab=PH1}
C {devices/lab_pin.sym} 160 -450 0 1 {name=l76 lab=PH1D}
C {clkgen_dly.sym} 400 -450 0 0 {name=xd2}
C {devices/lab_pin.sym} 400 -500 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 340 -450 0 0 {name=l79 lab=PH1D}
C {devices/lab_pin.sym} 460 -450 0 1 {name=l80 lab=FB1}
C {clkgen_dly.sym} 700 -450 0 0 {name=xd3}
C {devices/lab_pin.sym} 700 -500 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 640 -450 0 0 {name=l83 lab=PH2}
C {devices/lab_pin.sym} 760 -450 0 1 {name=l84 lab=PH2D}
C {clkgen_dly.sym} 1000 -450 0 0 {name=xd4}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 940 -450 0 0 {name=l87 lab=PH2D}
C {devices/lab_pin.sym} 1060 -450 0 1 {name=l88 lab=FB2}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP10 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l90 lab=PH1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l91 lab=P1B}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l93 lab=P1B}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l94 lab=PH1}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=MP11 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 130 -200 0 0 {name=l98 lab=P1B}
C {devices/lab_pin.sym} 170 -170 0 1 {name=l99 lab=P1}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -50 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -80 0 1 {name=l101 lab=P1}
C {devices/lab_pin.sym} 130 -50 0 0 {name=l102 lab=P1B}
C {devices/lab_pin.sym} 170 -20 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP12 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l106 lab=P1B}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l107 lab=CKC}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l109 lab=CKC}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l110 lab=P1B}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l112 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP13 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l114 lab=PH1D}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l115 lab=P1DB}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l117 lab=P1DB}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l118 lab=PH1D}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -200 0 0 {name=MP14 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -230 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 630 -200 0 0 {name=l122 lab=P1DB}
C {devices/lab_pin.sym} 670 -170 0 1 {name=l123 lab=P1D}
C {devices/lab_pin.sym} 670 -200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -50 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -80 0 1 {name=l125 lab=P1D}
C {devices/lab_pin.sym} 630 -50 0 0 {name=l126 lab=P1DB}
C {devices/lab_pin.sym} 670 -20 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 670 -50 0 1 {name=l128 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 850 -200 0 0 {name=MP15 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -230 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l130 lab=PH2}
C {devices/lab_pin.sym} 870 -170 0 1 {name=l131 lab=P2B}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -50 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -80 0 1 {name=l133 lab=P2B}
C {devices/lab_pin.sym} 830 -50 0 0 {name=l134 lab=PH2}
C {devices/lab_pin.sym} 870 -20 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 870 -50 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP16 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l138 lab=P2B}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l139 lab=P2}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l141 lab=P2}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l142 lab=P2B}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l144 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP17 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l146 lab=Y}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l147 lab=YB}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l149 lab=YB}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l150 lab=Y}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l152 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP18 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l154 lab=PH2D}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l155 lab=DPB}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -200 0 0 {name=MP19 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=l158 lab=Y}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=l159 lab=DPB}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MN18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l161 lab=DPB}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l162 lab=PH2D}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l163 lab=S18}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l165 lab=S18}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l166 lab=Y}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MP20 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l170 lab=DPB}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l171 lab=DP}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -50 0 0 {name=MN20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l173 lab=DP}
C {devices/lab_pin.sym} 1680 -50 0 0 {name=l174 lab=DPB}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l176 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -200 0 0 {name=MP21 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -230 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1930 -200 0 0 {name=l178 lab=PH2D}
C {devices/lab_pin.sym} 1970 -170 0 1 {name=l179 lab=DNB}
C {devices/lab_pin.sym} 1970 -200 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MP22 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l182 lab=YB}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l183 lab=DNB}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -50 0 0 {name=MN21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -80 0 1 {name=l185 lab=DNB}
C {devices/lab_pin.sym} 1930 -50 0 0 {name=l186 lab=PH2D}
C {devices/lab_pin.sym} 1970 -20 0 1 {name=l187 lab=S21}
C {devices/lab_pin.sym} 1970 -50 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 100 0 0 {name=MN22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 70 0 1 {name=l189 lab=S21}
C {devices/lab_pin.sym} 1930 100 0 0 {name=l190 lab=YB}
C {devices/lab_pin.sym} 1970 130 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1970 100 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -200 0 0 {name=MP23 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 -230 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 2230 -200 0 0 {name=l194 lab=DNB}
C {devices/lab_pin.sym} 2270 -170 0 1 {name=l195 lab=DN}
C {devices/lab_pin.sym} 2270 -200 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -50 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 -80 0 1 {name=l197 lab=DN}
C {devices/lab_pin.sym} 2230 -50 0 0 {name=l198 lab=DNB}
C {devices/lab_pin.sym} 2270 -20 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 2270 -50 0 1 {name=l200 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l201 lab=P1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 800 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 0 {name=l203 lab=P1B}
C {devices/lab_pin.sym} 100 830 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l205 lab=P1D}
C {devices/lab_pin.sym} 200 830 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l207 lab=P1DB}
C {devices/lab_pin.sym} 300 830 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l209 lab=P2}
C {devices/lab_pin.sym} 400 830 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 800 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l211 lab=P2B}
C {devices/lab_pin.sym} 500 830 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l213 lab=DP}
C {devices/lab_pin.sym} 600 830 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 800 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 0 {name=l215 lab=DPB}
C {devices/lab_pin.sym} 700 830 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l217 lab=DN}
C {devices/lab_pin.sym} 800 830 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l219 lab=DNB}
C {devices/lab_pin.sym} 900 830 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l221 lab=CKC}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l222 lab=VSS}
