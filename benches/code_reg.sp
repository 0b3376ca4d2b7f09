Code registers: all 26 bits load and hold on rm_clk, with the DCO code-line loads
.include $ROOT/spice/code_reg.spice

* rm_clk edges: a long update interval (N = 14, copy 0 then copy 7), a short one (copy 7 then copy 0), twice,
* then twice the long interval without rm_clk, as before the ring starts
.param tlong=6n tshort=2n twidth=220p tdata=600p tabsent={2*tlong}
.param e1=0.5n e2={e1+tlong} e3={e2+tshort} e4={e3+tlong} e5={e4+tshort} tstop={e5+tabsent}
.param tring=250p tring_edge=40p
.csparam e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} tstop={tstop} tabsent={tabsent}

vsupply vdd 0 {vdd}
vground vss 0 0

* rm_clk: one DCO period wide at 4.5 GHz, the mux's narrowest pulse, driven like the mux output
vclock clock_src 0 pwl(0 0 {e1-30p} 0 {e1-10p} {vdd} {e1+twidth-30p} {vdd} {e1+twidth-10p} 0
+ {e2-30p} 0 {e2-10p} {vdd} {e2+twidth-30p} {vdd} {e2+twidth-10p} 0
+ {e3-30p} 0 {e3-10p} {vdd} {e3+twidth-30p} {vdd} {e3+twidth-10p} 0
+ {e4-30p} 0 {e4-10p} {vdd} {e4+twidth-30p} {vdd} {e4+twidth-10p} 0
+ {e5-30p} 0 {e5-10p} {vdd} {e5+twidth-30p} {vdd} {e5+twidth-10p} 0
+ )
rclock clock_src clock_r {300*rscale}
Nclock_p1 clock_i clock_r vdd vdd pmos_lvt l=20n nfin=2
Nclock_n1 clock_i clock_r vss vss nmos_lvt l=20n nfin=2
Nclock_p2 rm_clk clock_i vdd vdd pmos_lvt l=20n nfin=6
Nclock_n2 rm_clk clock_i vss vss nmos_lvt l=20n nfin=3
Crm_clk rm_clk vss {(cwire + 0.2f*14)*wire_scale}

* data, changed 0.6 ns after each edge as by upd_clk. Bits on data_a load 1 1 0 1 0 at the five
* edges from a held 0; bits on data_b load the complement from a held 1. After the last edge every d
* turns against its bit for the whole time without rm_clk.
vdata_a a_src 0 pwl(0 {vdd} {e2+tdata} {vdd} {e2+tdata+20p} 0 {e3+tdata} 0 {e3+tdata+20p} {vdd}
+ {e4+tdata} {vdd} {e4+tdata+20p} 0 {e5+tdata} 0 {e5+tdata+20p} {vdd})
vdata_b b_src 0 pwl(0 0 {e2+tdata} 0 {e2+tdata+20p} {vdd} {e3+tdata} {vdd} {e3+tdata+20p} 0
+ {e4+tdata} 0 {e4+tdata+20p} {vdd} {e5+tdata} {vdd} {e5+tdata+20p} 0)
ra a_src a_r {300*rscale}
Na_p1 a_i a_r vdd vdd pmos_lvt l=20n nfin=2
Na_n1 a_i a_r vss vss nmos_lvt l=20n nfin=2
Na_p2 data_a a_i vdd vdd pmos_lvt l=20n nfin=8
Na_n2 data_a a_i vss vss nmos_lvt l=20n nfin=8
Cdata_a data_a vss {(cwire + 0.2f*30)*wire_scale}
rb b_src b_r {300*rscale}
Nb_p1 b_i b_r vdd vdd pmos_lvt l=20n nfin=2
Nb_n1 b_i b_r vss vss nmos_lvt l=20n nfin=2
Nb_p2 data_b b_i vdd vdd pmos_lvt l=20n nfin=8
Nb_n2 data_b b_i vss vss nmos_lvt l=20n nfin=8
Cdata_b data_b vss {(cwire + 0.2f*30)*wire_scale}

* even bits on data_a, odd bits on data_b
Xreg rm_clk data_a data_b data_a data_b data_a data_b data_a data_b data_a data_b data_a data_b data_a
+ data_b data_a data_b data_a data_b data_a data_b data_a data_b data_a data_b data_a data_b
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 vdd vss code_reg

* ring nodes: eight phases of 4 GHz, ph_k rising k/8 of a period after ph0
vph0 ph0 vss pulse(0 {vdd} {0*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})
vph1 ph1 vss pulse(0 {vdd} {1*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})
vph2 ph2 vss pulse(0 {vdd} {2*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})
vph3 ph3 vss pulse(0 {vdd} {3*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})
vph4 ph4 vss pulse(0 {vdd} {4*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})
vph5 ph5 vss pulse(0 {vdd} {5*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})
vph6 ph6 vss pulse(0 {vdd} {6*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})
vph7 ph7 vss pulse(0 {vdd} {7*tring/8} {tring_edge} {tring_edge} {tring/2-tring_edge} {tring})

* code lines: 16 um from the register to the DCO and 20 um across its banks
Cline0 q0 vss {(cwire + 0.2f*36)*wire_scale}
Cline1 q1 vss {(cwire + 0.2f*36)*wire_scale}
Cline2 q2 vss {(cwire + 0.2f*36)*wire_scale}
Cline3 q3 vss {(cwire + 0.2f*36)*wire_scale}
Cline4 q4 vss {(cwire + 0.2f*36)*wire_scale}
Cline5 q5 vss {(cwire + 0.2f*36)*wire_scale}
Cline6 q6 vss {(cwire + 0.2f*36)*wire_scale}
Cline7 q7 vss {(cwire + 0.2f*36)*wire_scale}
Cline8 q8 vss {(cwire + 0.2f*36)*wire_scale}
Cline9 q9 vss {(cwire + 0.2f*36)*wire_scale}
Cline10 q10 vss {(cwire + 0.2f*36)*wire_scale}
Cline11 q11 vss {(cwire + 0.2f*36)*wire_scale}
Cline12 q12 vss {(cwire + 0.2f*36)*wire_scale}
Cline13 q13 vss {(cwire + 0.2f*36)*wire_scale}
Cline14 q14 vss {(cwire + 0.2f*36)*wire_scale}
Cline15 q15 vss {(cwire + 0.2f*36)*wire_scale}
Cline16 q16 vss {(cwire + 0.2f*36)*wire_scale}
Cline17 q17 vss {(cwire + 0.2f*36)*wire_scale}
Cline18 q18 vss {(cwire + 0.2f*36)*wire_scale}
Cline19 q19 vss {(cwire + 0.2f*36)*wire_scale}
Cline20 q20 vss {(cwire + 0.2f*36)*wire_scale}
Cline21 q21 vss {(cwire + 0.2f*36)*wire_scale}
Cline22 q22 vss {(cwire + 0.2f*36)*wire_scale}
Cline23 q23 vss {(cwire + 0.2f*36)*wire_scale}
Cline24 q24 vss {(cwire + 0.2f*36)*wire_scale}
Cline25 q25 vss {(cwire + 0.2f*36)*wire_scale}

* coarse and mid banks on all eight nodes, as in the DCO
Xbank0 ph0 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank
Xbank1 ph1 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank
Xbank2 ph2 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank
Xbank3 ph3 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank
Xbank4 ph4 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank
Xbank5 ph5 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank
Xbank6 ph6 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank
Xbank7 ph7 q3 q4 q5 q6 q7 q8 q9 vdd vss cap_bank

* PVT leg switches, a heavier stand-in than the stage's own: on each node two n and two p legs per bit
* (4 stages x 8 devices), each switch of its leg's fins (4, 8, 16) at 66 nm with its gate on the line
Npvt0_n0 ph0 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p0 ph0 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt0_n1 ph1 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p1 ph1 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt0_n2 ph2 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p2 ph2 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt0_n3 ph3 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p3 ph3 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt0_n4 ph4 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p4 ph4 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt0_n5 ph5 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p5 ph5 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt0_n6 ph6 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p6 ph6 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt0_n7 ph7 q0 vss vss nmos_lvt l=66n nfin=8
Npvt0_p7 ph7 q0 vdd vdd pmos_lvt l=66n nfin=8
Npvt1_n0 ph0 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p0 ph0 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt1_n1 ph1 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p1 ph1 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt1_n2 ph2 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p2 ph2 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt1_n3 ph3 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p3 ph3 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt1_n4 ph4 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p4 ph4 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt1_n5 ph5 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p5 ph5 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt1_n6 ph6 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p6 ph6 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt1_n7 ph7 q1 vss vss nmos_lvt l=66n nfin=16
Npvt1_p7 ph7 q1 vdd vdd pmos_lvt l=66n nfin=16
Npvt2_n0 ph0 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p0 ph0 q2 vdd vdd pmos_lvt l=66n nfin=32
Npvt2_n1 ph1 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p1 ph1 q2 vdd vdd pmos_lvt l=66n nfin=32
Npvt2_n2 ph2 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p2 ph2 q2 vdd vdd pmos_lvt l=66n nfin=32
Npvt2_n3 ph3 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p3 ph3 q2 vdd vdd pmos_lvt l=66n nfin=32
Npvt2_n4 ph4 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p4 ph4 q2 vdd vdd pmos_lvt l=66n nfin=32
Npvt2_n5 ph5 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p5 ph5 q2 vdd vdd pmos_lvt l=66n nfin=32
Npvt2_n6 ph6 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p6 ph6 q2 vdd vdd pmos_lvt l=66n nfin=32
Npvt2_n7 ph7 q2 vss vss nmos_lvt l=66n nfin=32
Npvt2_p7 ph7 q2 vdd vdd pmos_lvt l=66n nfin=32

* column complements and the fine array, as in the DCO
Xcol_inv0 q18 col_b0 vdd vss code_inv
Ccol_b0 col_b0 vss {(cwire + 0.2f*20)*wire_scale}
Xcol_inv1 q19 col_b1 vdd vss code_inv
Ccol_b1 col_b1 vss {(cwire + 0.2f*20)*wire_scale}
Xcol_inv2 q20 col_b2 vdd vss code_inv
Ccol_b2 col_b2 vss {(cwire + 0.2f*20)*wire_scale}
Xcol_inv3 q21 col_b3 vdd vss code_inv
Ccol_b3 col_b3 vss {(cwire + 0.2f*20)*wire_scale}
Xcol_inv4 q22 col_b4 vdd vss code_inv
Ccol_b4 col_b4 vss {(cwire + 0.2f*20)*wire_scale}
Xcol_inv5 q23 col_b5 vdd vss code_inv
Ccol_b5 col_b5 vss {(cwire + 0.2f*20)*wire_scale}
Xcol_inv6 q24 col_b6 vdd vss code_inv
Ccol_b6 col_b6 vss {(cwire + 0.2f*20)*wire_scale}
Xfine0_0 ph0 vdd q10 q18 col_b0 vdd vss fine_unit
Xfine0_1 ph4 vdd q10 q19 col_b1 vdd vss fine_unit
Xfine0_2 ph2 vdd q10 q20 col_b2 vdd vss fine_unit
Xfine0_3 ph6 vdd q10 q21 col_b3 vdd vss fine_unit
Xfine0_4 ph1 vdd q10 q22 col_b4 vdd vss fine_unit
Xfine0_5 ph5 vdd q10 q23 col_b5 vdd vss fine_unit
Xfine0_6 ph3 vdd q10 q24 col_b6 vdd vss fine_unit
Xfine0_7 ph7 q10 vdd vss cap_unit
Xfine1_0 ph0 q10 q11 q18 col_b0 vdd vss fine_unit
Xfine1_1 ph4 q10 q11 q19 col_b1 vdd vss fine_unit
Xfine1_2 ph2 q10 q11 q20 col_b2 vdd vss fine_unit
Xfine1_3 ph6 q10 q11 q21 col_b3 vdd vss fine_unit
Xfine1_4 ph1 q10 q11 q22 col_b4 vdd vss fine_unit
Xfine1_5 ph5 q10 q11 q23 col_b5 vdd vss fine_unit
Xfine1_6 ph3 q10 q11 q24 col_b6 vdd vss fine_unit
Xfine1_7 ph7 q11 vdd vss cap_unit
Xfine2_0 ph0 q11 q12 q18 col_b0 vdd vss fine_unit
Xfine2_1 ph4 q11 q12 q19 col_b1 vdd vss fine_unit
Xfine2_2 ph2 q11 q12 q20 col_b2 vdd vss fine_unit
Xfine2_3 ph6 q11 q12 q21 col_b3 vdd vss fine_unit
Xfine2_4 ph1 q11 q12 q22 col_b4 vdd vss fine_unit
Xfine2_5 ph5 q11 q12 q23 col_b5 vdd vss fine_unit
Xfine2_6 ph3 q11 q12 q24 col_b6 vdd vss fine_unit
Xfine2_7 ph7 q12 vdd vss cap_unit
Xfine3_0 ph0 q12 q13 q18 col_b0 vdd vss fine_unit
Xfine3_1 ph4 q12 q13 q19 col_b1 vdd vss fine_unit
Xfine3_2 ph2 q12 q13 q20 col_b2 vdd vss fine_unit
Xfine3_3 ph6 q12 q13 q21 col_b3 vdd vss fine_unit
Xfine3_4 ph1 q12 q13 q22 col_b4 vdd vss fine_unit
Xfine3_5 ph5 q12 q13 q23 col_b5 vdd vss fine_unit
Xfine3_6 ph3 q12 q13 q24 col_b6 vdd vss fine_unit
Xfine3_7 ph7 q13 vdd vss cap_unit
Xfine4_0 ph0 q13 q14 q18 col_b0 vdd vss fine_unit
Xfine4_1 ph4 q13 q14 q19 col_b1 vdd vss fine_unit
Xfine4_2 ph2 q13 q14 q20 col_b2 vdd vss fine_unit
Xfine4_3 ph6 q13 q14 q21 col_b3 vdd vss fine_unit
Xfine4_4 ph1 q13 q14 q22 col_b4 vdd vss fine_unit
Xfine4_5 ph5 q13 q14 q23 col_b5 vdd vss fine_unit
Xfine4_6 ph3 q13 q14 q24 col_b6 vdd vss fine_unit
Xfine4_7 ph7 q14 vdd vss cap_unit
Xfine5_0 ph0 q14 q15 q18 col_b0 vdd vss fine_unit
Xfine5_1 ph4 q14 q15 q19 col_b1 vdd vss fine_unit
Xfine5_2 ph2 q14 q15 q20 col_b2 vdd vss fine_unit
Xfine5_3 ph6 q14 q15 q21 col_b3 vdd vss fine_unit
Xfine5_4 ph1 q14 q15 q22 col_b4 vdd vss fine_unit
Xfine5_5 ph5 q14 q15 q23 col_b5 vdd vss fine_unit
Xfine5_6 ph3 q14 q15 q24 col_b6 vdd vss fine_unit
Xfine5_7 ph7 q15 vdd vss cap_unit
Xfine6_0 ph0 q15 q16 q18 col_b0 vdd vss fine_unit
Xfine6_1 ph4 q15 q16 q19 col_b1 vdd vss fine_unit
Xfine6_2 ph2 q15 q16 q20 col_b2 vdd vss fine_unit
Xfine6_3 ph6 q15 q16 q21 col_b3 vdd vss fine_unit
Xfine6_4 ph1 q15 q16 q22 col_b4 vdd vss fine_unit
Xfine6_5 ph5 q15 q16 q23 col_b5 vdd vss fine_unit
Xfine6_6 ph3 q15 q16 q24 col_b6 vdd vss fine_unit
Xfine6_7 ph7 q16 vdd vss cap_unit
Xfine7_0 ph0 q16 q17 q18 col_b0 vdd vss fine_unit
Xfine7_1 ph4 q16 q17 q19 col_b1 vdd vss fine_unit
Xfine7_2 ph2 q16 q17 q20 col_b2 vdd vss fine_unit
Xfine7_3 ph6 q16 q17 q21 col_b3 vdd vss fine_unit
Xfine7_4 ph1 q16 q17 q22 col_b4 vdd vss fine_unit
Xfine7_5 ph5 q16 q17 q23 col_b5 vdd vss fine_unit
Xfine7_6 ph3 q16 q17 q24 col_b6 vdd vss fine_unit
Xfine7_7 ph7 q17 vdd vss cap_unit
Xdither ph7 q25 vdd vss cap_unit

* start: data_a bits hold 0 and data_b bits hold 1
.ic v(xreg.q_b0)={vdd} v(xreg.q_b1)={0} v(xreg.q_b2)={vdd} v(xreg.q_b3)={0} v(xreg.q_b4)={vdd} v(xreg.q_b5)={0} v(xreg.q_b6)={vdd}
.ic v(xreg.q_b7)={0} v(xreg.q_b8)={vdd} v(xreg.q_b9)={0} v(xreg.q_b10)={vdd} v(xreg.q_b11)={0} v(xreg.q_b12)={vdd} v(xreg.q_b13)={0}
.ic v(xreg.q_b14)={vdd} v(xreg.q_b15)={0} v(xreg.q_b16)={vdd} v(xreg.q_b17)={0} v(xreg.q_b18)={vdd} v(xreg.q_b19)={0} v(xreg.q_b20)={vdd}
.ic v(xreg.q_b21)={0} v(xreg.q_b22)={vdd} v(xreg.q_b23)={0} v(xreg.q_b24)={vdd} v(xreg.q_b25)={0}

* trap at 200 steps a ring period, for clock to q
.options method=trap
* start state of every flop and latch, for a start without an operating point
.ic v(xreg.xpvt0.store)=0 v(q0)=0
.ic v(xreg.xpvt1.store)={vdd} v(q1)={vdd}
.ic v(xreg.xpvt2.store)=0 v(q2)=0
.ic v(xreg.xcoarse0.store)={vdd} v(q3)={vdd}
.ic v(xreg.xcoarse1.store)=0 v(q4)=0
.ic v(xreg.xcoarse2.store)={vdd} v(q5)={vdd}
.ic v(xreg.xcoarse3.store)=0 v(q6)=0
.ic v(xreg.xmid0.b)={vdd} v(xreg.xmid0.qk)={vdd} v(xreg.xmid0.z)=0 v(xreg.xmid0.k)={vdd} v(q7)={vdd}
.ic v(xreg.xmid1.b)={vdd} v(xreg.xmid1.qk)=0 v(xreg.xmid1.z)={vdd} v(xreg.xmid1.k)={vdd} v(q8)=0
.ic v(xreg.xmid2.b)={vdd} v(xreg.xmid2.qk)={vdd} v(xreg.xmid2.z)=0 v(xreg.xmid2.k)={vdd} v(q9)={vdd}
.ic v(xreg.xrow0.b)={vdd} v(xreg.xrow0.qk)=0 v(xreg.xrow0.z)={vdd} v(xreg.xrow0.k)={vdd} v(q10)=0
.ic v(xreg.xrow1.b)={vdd} v(xreg.xrow1.qk)={vdd} v(xreg.xrow1.z)=0 v(xreg.xrow1.k)={vdd} v(q11)={vdd}
.ic v(xreg.xrow2.b)={vdd} v(xreg.xrow2.qk)=0 v(xreg.xrow2.z)={vdd} v(xreg.xrow2.k)={vdd} v(q12)=0
.ic v(xreg.xrow3.b)={vdd} v(xreg.xrow3.qk)={vdd} v(xreg.xrow3.z)=0 v(xreg.xrow3.k)={vdd} v(q13)={vdd}
.ic v(xreg.xrow4.b)={vdd} v(xreg.xrow4.qk)=0 v(xreg.xrow4.z)={vdd} v(xreg.xrow4.k)={vdd} v(q14)=0
.ic v(xreg.xrow5.b)={vdd} v(xreg.xrow5.qk)={vdd} v(xreg.xrow5.z)=0 v(xreg.xrow5.k)={vdd} v(q15)={vdd}
.ic v(xreg.xrow6.b)={vdd} v(xreg.xrow6.qk)=0 v(xreg.xrow6.z)={vdd} v(xreg.xrow6.k)={vdd} v(q16)=0
.ic v(xreg.xrow7.b)={vdd} v(xreg.xrow7.qk)={vdd} v(xreg.xrow7.z)=0 v(xreg.xrow7.k)={vdd} v(q17)={vdd}
.ic v(xreg.xcol0.b)={vdd} v(xreg.xcol0.qk)=0 v(xreg.xcol0.z)={vdd} v(xreg.xcol0.k)={vdd} v(q18)=0
.ic v(xreg.xcol1.b)={vdd} v(xreg.xcol1.qk)={vdd} v(xreg.xcol1.z)=0 v(xreg.xcol1.k)={vdd} v(q19)={vdd}
.ic v(xreg.xcol2.b)={vdd} v(xreg.xcol2.qk)=0 v(xreg.xcol2.z)={vdd} v(xreg.xcol2.k)={vdd} v(q20)=0
.ic v(xreg.xcol3.b)={vdd} v(xreg.xcol3.qk)={vdd} v(xreg.xcol3.z)=0 v(xreg.xcol3.k)={vdd} v(q21)={vdd}
.ic v(xreg.xcol4.b)={vdd} v(xreg.xcol4.qk)=0 v(xreg.xcol4.z)={vdd} v(xreg.xcol4.k)={vdd} v(q22)=0
.ic v(xreg.xcol5.b)={vdd} v(xreg.xcol5.qk)={vdd} v(xreg.xcol5.z)=0 v(xreg.xcol5.k)={vdd} v(q23)={vdd}
.ic v(xreg.xcol6.b)={vdd} v(xreg.xcol6.qk)=0 v(xreg.xcol6.z)={vdd} v(xreg.xcol6.k)={vdd} v(q24)=0
.ic v(xreg.xdither.b)={vdd} v(xreg.xdither.qk)={vdd} v(xreg.xdither.z)=0 v(xreg.xdither.k)={vdd} v(q25)={vdd}
.tran 1p {tstop} 0 {tring/200} uic

.control
run
let reached = time[length(time)-1]
let vh = mean(v(vdd))/2
let vdd_level = 2*vh
let failures = 0
if reached < tstop - 1p
  echo code_reg failed: run stopped at $&reached
  let failures = failures + 1
end

* levels loaded at edges 1..5 on data_a; data_b bits load the complement
let a_expected = vector(5)
let a_expected[0] = 1
let a_expected[1] = 1
let a_expected[2] = 0
let a_expected[3] = 1
let a_expected[4] = 0
let edge_times = vector(5)
let edge_times[0] = e1
let edge_times[1] = e2
let edge_times[2] = e3
let edge_times[3] = e4
let edge_times[4] = e5

* rm_clk edges, the clock tree delay and the closing of the latches' p pass gates
let t_edges = vector(5)
let t_closes = vector(5)
let tree_max = 0
let edge = 0
while edge < 5
  let edge_count = edge + 1
  let t_rm = -1
  meas tran t_rm when v(rm_clk)=$&vh rise=$&edge_count
  if t_rm < 0
    let failures = failures + 1
  end
  let t_edges[edge] = t_rm
  let t_close = -1
  meas tran t_close when v(xreg.clock_b)=$&vh rise=1 from=$&t_rm
  if t_close < 0
    let failures = failures + 1
  end
  let t_closes[edge] = t_close
  let branch = 0
  while branch < 4
    let t_branch = -1
    meas tran t_branch when v(xreg.clock$&branch)=$&vh rise=1 from=$&t_rm
    if t_branch < 0
      let failures = failures + 1
    end
    if t_branch - t_rm > tree_max
      let tree_max = t_branch - t_rm
    end
    let branch = branch + 1
  end
  let edge = edge + 1
end

let delay_max = 0
let delay_min = 1
let fine_delay_max = 0
let wrong_bits = 0
let disturb_max = 0
let droop_max = 0
let qb_droop_max = 0
let ripple_max = 0
let settle_max = 0
let margin_min = 1
let absent_droop_max = 0
let absent_qb_droop_max = 0
set latch_names = ( pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 )
let edge = 0
while edge < 5
  let edge_number = edge + 1
  let t_edge = t_edges[edge]
  let t_check = tstop - 10p
  if edge < 4
    let t_check = t_edges[edge+1] - 20p
  end
  let long_interval = 0
  if edge = 0 | edge = 2
    let long_interval = 1
  end
  let bit = 0
  while bit < 26
    let expected = a_expected[edge]
    let previous = 0
    if edge > 0
      let previous = a_expected[edge-1]
    end
    if bit % 2 = 1
      let expected = 1 - expected
      let previous = 1 - previous
    end

    * level held until the next edge
    let level = -1
    meas tran level find v(q$&bit) at=$&t_check
    if abs(level - expected*vdd_level) > 0.1*vdd_level
      let wrong_bits = wrong_bits + 1
      echo edge $&edge_number bit $&bit: $&level V, expected $&expected
    end

    * both storage nodes at the end of the time without rm_clk, with d against the bit
    if edge = 4
      let absent_droop = abs(level - expected*vdd_level)
      if absent_droop > absent_droop_max
        let absent_droop_max = absent_droop
      end
      let qb_level = -1
      meas tran qb_level find v(xreg.q_b$&bit) at=$&t_check
      let qb_droop = abs(qb_level - (1 - expected)*vdd_level)
      if qb_droop > absent_qb_droop_max
        let absent_qb_droop_max = qb_droop
      end
    end

    * droop of both storage nodes and the largest excursion over the last 4 ns of a long interval
    if long_interval = 1
      let droop = abs(level - expected*vdd_level)
      if droop > droop_max
        let droop_max = droop
      end
      let qb_level = -1
      meas tran qb_level find v(xreg.q_b$&bit) at=$&t_check
      let qb_droop = abs(qb_level - (1 - expected)*vdd_level)
      if qb_droop > qb_droop_max
        let qb_droop_max = qb_droop
      end
      let t_settled = t_check - 4n
      let hold_max = -1
      let hold_min = -1
      meas tran hold_max max v(q$&bit) from=$&t_settled to=$&t_check
      meas tran hold_min min v(q$&bit) from=$&t_settled to=$&t_check
      let ripple = hold_max
      if expected = 1
        let ripple = vdd_level - hold_min
      end
      if ripple > ripple_max
        let ripple_max = ripple
      end
    end

    * clk-to-q where the bit changes, disturbance where it holds
    if expected ne previous
      let t_q = -1
      meas tran t_q when v(q$&bit)=$&vh cross=1 from=$&t_edge
      if t_q < 0
        let failures = failures + 1
      end
      let delay = t_q - t_edge
      if delay > delay_max
        let delay_max = delay
      end
      if delay < delay_min
        let delay_min = delay
      end
      if bit > 9 & delay > fine_delay_max
        let fine_delay_max = delay
      end

      * latch write: store and qb within 10% of their new rails, and how long before the pass gate closes
      if bit < 7
        let position = bit + 1
        set bit_name = $latch_names[$&position]
        let store_target = 0.1*vdd_level
        let qb_target = 0.9*vdd_level
        if expected = 1
          let store_target = 0.9*vdd_level
          let qb_target = 0.1*vdd_level
        end
        let t_store = -1
        let t_qb = -1
        meas tran t_store when v(xreg.x{$bit_name}.store)=$&store_target cross=1 from=$&t_edge
        meas tran t_qb when v(xreg.q_b$&bit)=$&qb_target cross=1 from=$&t_edge
        if t_store < 0 | t_qb < 0
          let failures = failures + 1
        end
        let t_settled = t_store
        if t_qb > t_settled
          let t_settled = t_qb
        end
        if t_settled - t_edge > settle_max
          let settle_max = t_settled - t_edge
        end
        if t_closes[edge] - t_settled < margin_min
          let margin_min = t_closes[edge] - t_settled
        end
      end
    else
      let t_end = t_edge + 300p
      let q_max = -1
      let q_min = -1
      meas tran q_max max v(q$&bit) from=$&t_edge to=$&t_end
      meas tran q_min min v(q$&bit) from=$&t_edge to=$&t_end
      let disturb = q_max - expected*vdd_level
      if expected = 1
        let disturb = vdd_level - q_min
      end
      if disturb > disturb_max
        let disturb_max = disturb
      end
    end
    let bit = bit + 1
  end
  let edge = edge + 1
end

if failures = 0 & wrong_bits = 0
  let bits_loaded = 26
  let clk_to_q_max_ps = delay_max*1e12
  let clk_to_q_min_ps = delay_min*1e12
  let clk_to_q_fine_max_ps = fine_delay_max*1e12
  let clock_tree_ps = tree_max*1e12
  let hold_droop_mv = droop_max*1e3
  let qb_droop_mv = qb_droop_max*1e3
  let hold_ripple_mv = ripple_max*1e3
  let hold_disturb_mv = disturb_max*1e3
  print bits_loaded clk_to_q_max_ps clk_to_q_min_ps clk_to_q_fine_max_ps clock_tree_ps
  print hold_droop_mv qb_droop_mv hold_ripple_mv hold_disturb_mv
  let latch_settle_ps = settle_max*1e12
  let latch_write_margin_ps = margin_min*1e12
  let absent_droop_mv = absent_droop_max*1e3
  let absent_qb_droop_mv = absent_qb_droop_max*1e3
  print latch_settle_ps latch_write_margin_ps absent_droop_mv absent_qb_droop_mv
else
  echo code_reg failed: $&failures missing measures, $&wrong_bits wrong bits
end

* CPU time of this run, for the sign-off's time table
shell sh $ROOT/scripts/deck_cpu.sh
.endc
.end
