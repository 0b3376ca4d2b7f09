* code_reg: DCO code registers on rm_clk
.subckt code_reg rm_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 vdd vss

* rm_clk buffer, one inverter into four branches of four or five flops, branch 0 with the latches' n pass gates
* as well (59 to 65 clock fins). clock_b also opens the latches' p pass gates and runs along branch 0; the
* branches are 8/6 fins so that clock_b carries 70 fins of gate with them.
Np_in clock_b rm_clk vdd vdd pmos_lvt l=20n nfin=6
Nn_in clock_b rm_clk vss vss nmos_lvt l=20n nfin=6
Cclock_b clock_b vss {(cwire + 0.2f*10)*wire_scale}
Np_br0 clock0 clock_b vdd vdd pmos_lvt l=20n nfin=8
Nn_br0 clock0 clock_b vss vss nmos_lvt l=20n nfin=6
Cclock0 clock0 vss {(cwire + 0.2f*6)*wire_scale}
Np_br1 clock1 clock_b vdd vdd pmos_lvt l=20n nfin=8
Nn_br1 clock1 clock_b vss vss nmos_lvt l=20n nfin=6
Cclock1 clock1 vss {(cwire + 0.2f*6)*wire_scale}
Np_br2 clock2 clock_b vdd vdd pmos_lvt l=20n nfin=8
Nn_br2 clock2 clock_b vss vss nmos_lvt l=20n nfin=6
Cclock2 clock2 vss {(cwire + 0.2f*6)*wire_scale}
Np_br3 clock3 clock_b vdd vdd pmos_lvt l=20n nfin=8
Nn_br3 clock3 clock_b vss vss nmos_lvt l=20n nfin=6
Cclock3 clock3 vss {(cwire + 0.2f*6)*wire_scale}

* PVT and band bits, latches open while rm_clk is high
Xpvt0 d0 clock0 clock_b q0 q_b0 vdd vss code_latch
Xpvt1 d1 clock0 clock_b q1 q_b1 vdd vss code_latch
Xpvt2 d2 clock0 clock_b q2 q_b2 vdd vss code_latch
Xcoarse0 d3 clock0 clock_b q3 q_b3 vdd vss code_latch
Xcoarse1 d4 clock0 clock_b q4 q_b4 vdd vss code_latch
Xcoarse2 d5 clock0 clock_b q5 q_b5 vdd vss code_latch
Xcoarse3 d6 clock0 clock_b q6 q_b6 vdd vss code_latch

* mid, row, column and dither bits, flops on the rising edge
Xmid0 d7 clock0 q7 q_b7 vdd vss code_dff
Xmid1 d8 clock0 q8 q_b8 vdd vss code_dff
Xmid2 d9 clock0 q9 q_b9 vdd vss code_dff
Xrow0 d10 clock0 q10 q_b10 vdd vss code_dff
Xrow1 d11 clock1 q11 q_b11 vdd vss code_dff
Xrow2 d12 clock1 q12 q_b12 vdd vss code_dff
Xrow3 d13 clock1 q13 q_b13 vdd vss code_dff
Xrow4 d14 clock1 q14 q_b14 vdd vss code_dff
Xrow5 d15 clock1 q15 q_b15 vdd vss code_dff
Xrow6 d16 clock2 q16 q_b16 vdd vss code_dff
Xrow7 d17 clock2 q17 q_b17 vdd vss code_dff
Xcol0 d18 clock2 q18 q_b18 vdd vss code_dff
Xcol1 d19 clock2 q19 q_b19 vdd vss code_dff
Xcol2 d20 clock2 q20 q_b20 vdd vss code_dff
Xcol3 d21 clock3 q21 q_b21 vdd vss code_dff
Xcol4 d22 clock3 q22 q_b22 vdd vss code_dff
Xcol5 d23 clock3 q23 q_b23 vdd vss code_dff
Xcol6 d24 clock3 q24 q_b24 vdd vss code_dff
Xdither d25 clock3 q25 q_b25 vdd vss code_dff
.ends
