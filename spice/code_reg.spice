* code_reg: DCO code registers on rm_clk
.subckt code_reg rm_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 vdd vss

* rm_clk buffer, one inverter into three branches of about 96 clock fins each
Np_in clock_b rm_clk vdd vdd pmos_lvt l=20n nfin=6
Nn_in clock_b rm_clk vss vss nmos_lvt l=20n nfin=6
Cclock_b clock_b vss {(cwire + 0.2f*4)*wire_scale}
Np_br0 clock0 clock_b vdd vdd pmos_lvt l=20n nfin=10
Nn_br0 clock0 clock_b vss vss nmos_lvt l=20n nfin=8
Cclock0 clock0 vss {(cwire + 0.2f*8)*wire_scale}
Np_br1 clock1 clock_b vdd vdd pmos_lvt l=20n nfin=10
Nn_br1 clock1 clock_b vss vss nmos_lvt l=20n nfin=8
Cclock1 clock1 vss {(cwire + 0.2f*8)*wire_scale}
Np_br2 clock2 clock_b vdd vdd pmos_lvt l=20n nfin=10
Nn_br2 clock2 clock_b vss vss nmos_lvt l=20n nfin=8
Cclock2 clock2 vss {(cwire + 0.2f*8)*wire_scale}

* bit 0..3 coarse, 4..6 mid, 7..14 row, 15..21 col, 22 dither
Xcoarse0 d0 clock0 q0 q_b0 vdd vss tspc_dff
Xcoarse1 d1 clock0 q1 q_b1 vdd vss tspc_dff
Xcoarse2 d2 clock0 q2 q_b2 vdd vss tspc_dff
Xcoarse3 d3 clock0 q3 q_b3 vdd vss tspc_dff
Xmid0 d4 clock0 q4 q_b4 vdd vss tspc_dff
Xmid1 d5 clock0 q5 q_b5 vdd vss tspc_dff
Xmid2 d6 clock0 q6 q_b6 vdd vss tspc_dff
Xrow0 d7 clock0 q7 q_b7 vdd vss tspc_dff
Xrow1 d8 clock1 q8 q_b8 vdd vss tspc_dff
Xrow2 d9 clock1 q9 q_b9 vdd vss tspc_dff
Xrow3 d10 clock1 q10 q_b10 vdd vss tspc_dff
Xrow4 d11 clock1 q11 q_b11 vdd vss tspc_dff
Xrow5 d12 clock1 q12 q_b12 vdd vss tspc_dff
Xrow6 d13 clock1 q13 q_b13 vdd vss tspc_dff
Xrow7 d14 clock1 q14 q_b14 vdd vss tspc_dff
Xcol0 d15 clock1 q15 q_b15 vdd vss tspc_dff
Xcol1 d16 clock2 q16 q_b16 vdd vss tspc_dff
Xcol2 d17 clock2 q17 q_b17 vdd vss tspc_dff
Xcol3 d18 clock2 q18 q_b18 vdd vss tspc_dff
Xcol4 d19 clock2 q19 q_b19 vdd vss tspc_dff
Xcol5 d20 clock2 q20 q_b20 vdd vss tspc_dff
Xcol6 d21 clock2 q21 q_b21 vdd vss tspc_dff
Xdither d22 clock2 q22 q_b22 vdd vss tspc_dff
.ends
