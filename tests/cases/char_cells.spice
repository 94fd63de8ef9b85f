* A hand-written cell netlist for the characterisation's capacitor and device reading
* integ1, extracted by Magic
.subckt integ1 VDD VSS INP INN REFP REFN VCM IB1 P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB OUTP OUTN
+ FBP FBN SUMP SUMN CMC
X1 bp P1D INP VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 bp DP REFP VSS sg13_lv_nmos w=1u l=0.13u
X3 bp DN REFN VSS sg13_lv_nmos w=1u l=0.13u
X4 tp P1 VCM VSS sg13_lv_nmos w=1u l=0.13u
X5 tp P2 SUMP VSS sg13_lv_nmos w=1u l=0.13u
X6 bn P1D INN VSS sg13_lv_nmos w=1u l=0.13u
X7 bn DP REFN VSS sg13_lv_nmos w=1u l=0.13u
X8 bn DN REFP VSS sg13_lv_nmos w=1u l=0.13u
X9 tn P1B VCM VDD sg13_lv_pmos w=1u l=0.13u
X10 tn P2B SUMN VDD sg13_lv_pmos w=1u l=0.13u
X11 FBP RST SUMP VSS sg13_lv_nmos w=1u l=0.13u
X12 FP SUMP TAIL VSS sg13_lv_nmos w=10u l=2u
X13 FN SUMN TAIL VSS sg13_lv_nmos w=10u l=2u
X14 OUTP VBPC FP VDD sg13_lv_pmos w=6u l=1u
X15 VDD VDD VDD VDD sg13_lv_pmos w=6u l=1u
X16 TAIL VBN VSS VSS sg13_lv_nmos w=3u l=8u
X20 tp bp cap_cmim l=25.77u w=25.77u
X21 tn bn cap_cmim l=25.77u w=25.77u
X22 SUMP FBP cap_cmim l=25.77u w=25.77u m=8
X23 SUMN FBN cap_cmim l=25.77u w=25.77u m=4
X24 SUMN FBN cap_cmim l=25.77u w=25.77u m=4
X25 VSS VSS cap_cmim l=25.77u w=25.77u
X26 CMC FBP cap_cmim l=25.77u w=25.77u
Cw0 tp bp 2f
Cw1 tp bn 1.5e-15
Cw2 SUMN FBN 0.004p
.ends
* integ2
.subckt integ2 VDD VSS INP INN REFP REFN VCM IB2 P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB OUTP OUTN
+ FBP FBN SUMP SUMN CMC
XS1P BP P1D INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS6P BP P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS2P TP P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS5P TP P2 SUMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS7P DBP P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS3P DBP DP REFP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS4P DBP DN REFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS1N BN P1D INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS6N BN P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS2N TN P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS5N TN P2 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS7N DBN P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS3N DBN DP REFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS4N DBN DN REFP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMINP FP SUMP TAIL VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XMINN FN SUMN TAIL VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XMK1 nk1 P1 VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 m=1
XCSP TP BP cap_cmim w=9.08u l=9.08u m=4
XCSN TN BN cap_cmim w=9.08u
+ l=9.08u m=4
XCDP TP DBP cap_cmim w=9.08u l=9.08u m=1
XCDN TN DBN cap_cmim w=9.08u l=9.08u m=1
XCIP SUMP FBP cap_cmim w=9.08u l=9.08u m=8
XCIN SUMN FBN cap_cmim w=9.08u l=9.08u m=8
XCW1 SUMP VSS cparasitic C=3f
.ends
