* PEWMOD top level: the leaf cells joined into the macro (hand-written)

* The macro. Every block shares VDD, and the bias lines join the integrators.
.subckt pewmod VDD VSS CLK PD INP INN REFP REFN VCM BS READY
xs VDD VDD VDD VDD VDD VDD VSS CLK PD INP INN REFP REFN VCM BS READY IB1 IB1 IB2 IB2 pewmod_blocks
.ends pewmod

* The same blocks with a supply pin each and both ends of each bias line brought out, so that the wake
* bench can read every block's current. Nothing else differs from the macro.
.subckt pewmod_blocks VDDBIAS VDDSEQ VDDCLK VDDINT1 VDDINT2 VDDCOMP VSS CLK PD INP INN REFP REFN VCM BS READY
+ IB1OUT IB1IN IB2OUT IB2IN

* sequencer and bias; the sequencer takes CLK through a gate of its own that EN closes, so that the six
* flops neither load the clock at clkgen's first gate nor toggle in power-down
xseqck CLKSEQ CLK EN VDDSEQ VSS sg13g2_and2_1
xseq CLKSEQ PD BOK EN RST RSTB READY VDDSEQ VSS seq
xbias VDDBIAS VSS EN IB1OUT IB2OUT BOK bias

* phases
xclk VDDCLK VSS CLK EN Y P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CKC clkgen

* first integrator: output devices and feedback plates are one net here
xint1 VDDINT1 VSS INP INN REFP REFN VCM IB1IN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB
+ V1P V1N V1P V1N SUM1P SUM1N CMC1 integ1

* second integrator
xint2 VDDINT2 VSS V1P V1N REFP REFN VCM IB2IN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB
+ V2P V2N V2P V2N SUM2P SUM2N CMC2 integ2

* quantiser: Y is the latched decision, BS its buffered copy
xcomp VDDCOMP VSS EN V2P V2N CKC Y YB comp
xbsbuf BS Y VDDCOMP VSS sg13g2_buf_1

* estimated wire loads: v1 and v2 run between blocks, the phases span both integrators
xw1p V1P VSS cparasitic C=8f
xw1n V1N VSS cparasitic C=8f
xw2p V2P VSS cparasitic C=6f
xw2n V2N VSS cparasitic C=6f
xwp1 P1 VSS cparasitic C=10f
xwp1b P1B VSS cparasitic C=10f
xwp1d P1D VSS cparasitic C=10f
xwp1db P1DB VSS cparasitic C=10f
xwp2 P2 VSS cparasitic C=10f
xwp2b P2B VSS cparasitic C=10f
xwdp DP VSS cparasitic C=10f
xwdpb DPB VSS cparasitic C=10f
xwdn DN VSS cparasitic C=10f
xwdnb DNB VSS cparasitic C=10f
xwrst RST VSS cparasitic C=10f
xwrstb RSTB VSS cparasitic C=10f
xwib1 IB1IN VSS cparasitic C=5f
xwib2 IB2IN VSS cparasitic C=5f
.ends pewmod_blocks
