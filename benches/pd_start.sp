* PEWMOD power-down start: nodesets for the whole-circuit decks (generated, do not edit).
* Written by `make pd-start` (python3 -m pewmod.pd_start write) from the power-down operating
* points of benches/pd_op.sp at tt_1v20_27c, ss_1v08_0c, ff_1v32_70c (runs in build/pd_start).
* Each named net that rests within 3% of VDD of VSS, VCM or VDD at all three corners is set to that
* level; the operating point then converges by Newton's method alone (pewmod/whole_circuit.py).
.nodeset v(xdut.xs.bok)=0
.nodeset v(xdut.xs.ckc)=0
.nodeset v(xdut.xs.clkseq)=0
.nodeset v(xdut.xs.cmc1)={vdd}
.nodeset v(xdut.xs.cmc2)={vdd}
.nodeset v(xdut.xs.dn)=0
.nodeset v(xdut.xs.dnb)={vdd}
.nodeset v(xdut.xs.dp)=0
.nodeset v(xdut.xs.dpb)={vdd}
.nodeset v(xdut.xs.en)=0
.nodeset v(xdut.xs.p1)=0
.nodeset v(xdut.xs.p1b)={vdd}
.nodeset v(xdut.xs.p1d)=0
.nodeset v(xdut.xs.p1db)={vdd}
.nodeset v(xdut.xs.p2)=0
.nodeset v(xdut.xs.p2b)={vdd}
.nodeset v(xdut.xs.rst)={vdd}
.nodeset v(xdut.xs.rstb)=0
.nodeset v(xdut.xs.sum1n)=0
.nodeset v(xdut.xs.sum1p)=0
.nodeset v(xdut.xs.sum2n)=0
.nodeset v(xdut.xs.sum2p)=0
.nodeset v(xdut.xs.v1n)=0
.nodeset v(xdut.xs.v1p)=0
.nodeset v(xdut.xs.v2n)=0
.nodeset v(xdut.xs.v2p)=0
.nodeset v(xdut.xs.xbias.d2)=0
.nodeset v(xdut.xs.xbias.enb)={vdd}
.nodeset v(xdut.xs.xbias.ng)=0
.nodeset v(xdut.xs.xbias.pg)={vdd}
.nodeset v(xdut.xs.xbias.s2)=0
.nodeset v(xdut.xs.xbias.xr1.dt)=0
.nodeset v(xdut.xs.xbias.z)=0
.nodeset v(xdut.xs.xbias.zb)={vdd}
.nodeset v(xdut.xs.xbsbuf.net1)={vdd}
.nodeset v(xdut.xs.xclk.ck)=0
.nodeset v(xdut.xs.xclk.enb)={vdd}
.nodeset v(xdut.xs.xclk.fb1)=0
.nodeset v(xdut.xs.xclk.fb2)=0
.nodeset v(xdut.xs.xclk.n0)={vdd}
.nodeset v(xdut.xs.xclk.ph1)=0
.nodeset v(xdut.xs.xclk.ph1d)=0
.nodeset v(xdut.xs.xclk.ph2)=0
.nodeset v(xdut.xs.xclk.ph2d)=0
.nodeset v(xdut.xs.xclk.s21)=0
.nodeset v(xdut.xs.xclk.xd1.x)={vdd}
.nodeset v(xdut.xs.xclk.xd2.x)={vdd}
.nodeset v(xdut.xs.xclk.xd3.x)={vdd}
.nodeset v(xdut.xs.xclk.xd4.x)={vdd}
.nodeset v(xdut.xs.xclk.yb)={vdd}
.nodeset v(xdut.xs.xcomp.oin)={vdd}
.nodeset v(xdut.xs.xcomp.oip)={vdd}
.nodeset v(xdut.xs.xcomp.s1_q)=0
.nodeset v(xdut.xs.xcomp.s1_qb)=0
.nodeset v(xdut.xs.xcomp.s2_q)=0
.nodeset v(xdut.xs.xcomp.sn)={vdd}
.nodeset v(xdut.xs.xcomp.sp)={vdd}
.nodeset v(xdut.xs.xcomp.xin)={vdd}
.nodeset v(xdut.xs.xcomp.xip)={vdd}
.nodeset v(xdut.xs.xcomp.yn)=0
.nodeset v(xdut.xs.xcomp.yp)=0
.nodeset v(xdut.xs.xint1.fn)=0
.nodeset v(xdut.xs.xint1.fp)=0
.nodeset v(xdut.xs.xint1.nb0)=0
.nodeset v(xdut.xs.xint1.nk1)={vdd}
.nodeset v(xdut.xs.xint1.nk2)={vdd}
.nodeset v(xdut.xs.xint1.rn)=0
.nodeset v(xdut.xs.xint1.rp)=0
.nodeset v(xdut.xs.xint1.sn)=0
.nodeset v(xdut.xs.xint1.sp)=0
.nodeset v(xdut.xs.xint1.tail)=0
.nodeset v(xdut.xs.xint1.tn)=0
.nodeset v(xdut.xs.xint1.tp)=0
.nodeset v(xdut.xs.xint1.vbn)=0
.nodeset v(xdut.xs.xint1.vbnc)=0
.nodeset v(xdut.xs.xint1.vbp)={vdd}
.nodeset v(xdut.xs.xint2.fn)=0
.nodeset v(xdut.xs.xint2.fp)=0
.nodeset v(xdut.xs.xint2.nb0)=0
.nodeset v(xdut.xs.xint2.nk1)={vdd}
.nodeset v(xdut.xs.xint2.nk2)={vdd}
.nodeset v(xdut.xs.xint2.rn)=0
.nodeset v(xdut.xs.xint2.rp)=0
.nodeset v(xdut.xs.xint2.sn)=0
.nodeset v(xdut.xs.xint2.sp)=0
.nodeset v(xdut.xs.xint2.tail)=0
.nodeset v(xdut.xs.xint2.tn)=0
.nodeset v(xdut.xs.xint2.tp)=0
.nodeset v(xdut.xs.xint2.vbn)=0
.nodeset v(xdut.xs.xint2.vbnc)=0
.nodeset v(xdut.xs.xint2.vbp)={vdd}
.nodeset v(xdut.xs.xseq.n10)={vdd}
.nodeset v(xdut.xs.xseq.release_n)=0
.nodeset v(xdut.xs.xseq.stage_0)=0
.nodeset v(xdut.xs.xseq.stage_1)=0
.nodeset v(xdut.xs.xseq.stage_2)=0
.nodeset v(xdut.xs.xseq.stage_3)=0
.nodeset v(xdut.xs.xseq.x2.b)={vdd}
.nodeset v(xdut.xs.xseq.x3.clkneg)={vdd}
.nodeset v(xdut.xs.xseq.x3.clkpos)=0
.nodeset v(xdut.xs.xseq.x3.db)={vdd}
.nodeset v(xdut.xs.xseq.x3.net1)={vdd}
.nodeset v(xdut.xs.xseq.x3.net12)=0
.nodeset v(xdut.xs.xseq.x3.net2)={vdd}
.nodeset v(xdut.xs.xseq.x3.net4)=0
.nodeset v(xdut.xs.xseq.x3.net5)=0
.nodeset v(xdut.xs.xseq.x3.net6)={vdd}
.nodeset v(xdut.xs.xseq.x3.net7)={vdd}
.nodeset v(xdut.xs.xseq.x3.net8)=0
.nodeset v(xdut.xs.xseq.x4.clkneg)={vdd}
.nodeset v(xdut.xs.xseq.x4.clkpos)=0
.nodeset v(xdut.xs.xseq.x4.db)={vdd}
.nodeset v(xdut.xs.xseq.x4.net1)={vdd}
.nodeset v(xdut.xs.xseq.x4.net12)=0
.nodeset v(xdut.xs.xseq.x4.net2)={vdd}
.nodeset v(xdut.xs.xseq.x4.net4)=0
.nodeset v(xdut.xs.xseq.x4.net5)=0
.nodeset v(xdut.xs.xseq.x4.net6)={vdd}
.nodeset v(xdut.xs.xseq.x4.net7)={vdd}
.nodeset v(xdut.xs.xseq.x4.net8)=0
.nodeset v(xdut.xs.xseq.x5.clkneg)={vdd}
.nodeset v(xdut.xs.xseq.x5.clkpos)=0
.nodeset v(xdut.xs.xseq.x5.db)={vdd}
.nodeset v(xdut.xs.xseq.x5.net1)={vdd}
.nodeset v(xdut.xs.xseq.x5.net12)=0
.nodeset v(xdut.xs.xseq.x5.net2)={vdd}
.nodeset v(xdut.xs.xseq.x5.net4)=0
.nodeset v(xdut.xs.xseq.x5.net5)=0
.nodeset v(xdut.xs.xseq.x5.net6)={vdd}
.nodeset v(xdut.xs.xseq.x5.net7)={vdd}
.nodeset v(xdut.xs.xseq.x5.net8)=0
.nodeset v(xdut.xs.xseq.x6.clkneg)={vdd}
.nodeset v(xdut.xs.xseq.x6.clkpos)=0
.nodeset v(xdut.xs.xseq.x6.db)={vdd}
.nodeset v(xdut.xs.xseq.x6.net1)={vdd}
.nodeset v(xdut.xs.xseq.x6.net12)=0
.nodeset v(xdut.xs.xseq.x6.net2)={vdd}
.nodeset v(xdut.xs.xseq.x6.net4)=0
.nodeset v(xdut.xs.xseq.x6.net5)=0
.nodeset v(xdut.xs.xseq.x6.net6)={vdd}
.nodeset v(xdut.xs.xseq.x6.net7)={vdd}
.nodeset v(xdut.xs.xseq.x6.net8)=0
.nodeset v(xdut.xs.xseq.x7.clkneg)={vdd}
.nodeset v(xdut.xs.xseq.x7.clkpos)=0
.nodeset v(xdut.xs.xseq.x7.db)={vdd}
.nodeset v(xdut.xs.xseq.x7.net1)={vdd}
.nodeset v(xdut.xs.xseq.x7.net12)=0
.nodeset v(xdut.xs.xseq.x7.net2)={vdd}
.nodeset v(xdut.xs.xseq.x7.net4)=0
.nodeset v(xdut.xs.xseq.x7.net5)=0
.nodeset v(xdut.xs.xseq.x7.net6)={vdd}
.nodeset v(xdut.xs.xseq.x7.net7)={vdd}
.nodeset v(xdut.xs.xseq.x7.net8)=0
.nodeset v(xdut.xs.xseq.x8.clkneg)={vdd}
.nodeset v(xdut.xs.xseq.x8.clkpos)=0
.nodeset v(xdut.xs.xseq.x8.db)={vdd}
.nodeset v(xdut.xs.xseq.x8.net1)={vdd}
.nodeset v(xdut.xs.xseq.x8.net12)=0
.nodeset v(xdut.xs.xseq.x8.net2)={vdd}
.nodeset v(xdut.xs.xseq.x8.net4)=0
.nodeset v(xdut.xs.xseq.x8.net5)=0
.nodeset v(xdut.xs.xseq.x8.net6)={vdd}
.nodeset v(xdut.xs.xseq.x8.net7)={vdd}
.nodeset v(xdut.xs.xseq.x8.net8)=0
.nodeset v(xdut.xs.xseq.x9.net2)={vdd}
.nodeset v(xdut.xs.xseq.x9.net3)=0
.nodeset v(xdut.xs.xseqck.net4)={vdd}
.nodeset v(xdut.xs.y)=0
.nodeset v(xdut.xs.yb)={vdd}
