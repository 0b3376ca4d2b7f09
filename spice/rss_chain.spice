* rss_chain: ten retiming copies of the reference on the buffered DCO phase ph_s
.subckt rss_chain ref ph_s c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd vss

* ph_s buffer, 8 fins of input load on the phase
Np_in ck_b ph_s vdd vdd pmos_lvt l=20n nfin=4
Nn_in ck_b ph_s vss vss nmos_lvt l=20n nfin=4
Np_ck ck ck_b vdd vdd pmos_lvt l=20n nfin=14
Nn_ck ck ck_b vss vss nmos_lvt l=20n nfin=12
Cck_b ck_b vss {cwire*wire_scale}
Cck ck vss {(cwire + 0.2f*10)*wire_scale}

* copies one DCO period apart
Xc0 ref ck c0 c0_b vdd vss tspc_dff
Xc1 c0 ck c1 c1_b vdd vss tspc_dff
Xc2 c1 ck c2 c2_b vdd vss tspc_dff
Xc3 c2 ck c3 c3_b vdd vss tspc_dff
Xc4 c3 ck c4 c4_b vdd vss tspc_dff
Xc5 c4 ck c5 c5_b vdd vss tspc_dff
Xc6 c5 ck c6 c6_b vdd vss tspc_dff
Xc7 c6 ck c7 c7_b vdd vss tspc_dff
Xc8 c7 ck c8 c8_b vdd vss tspc_dff
Xc9 c8 ck c9 c9_b vdd vss tspc_dff

* flop to flop wiring, 1 um each
Cc0 c0 vss {(cwire + 0.2f*1)*wire_scale}
Cc1 c1 vss {(cwire + 0.2f*1)*wire_scale}
Cc2 c2 vss {(cwire + 0.2f*1)*wire_scale}
Cc3 c3 vss {(cwire + 0.2f*1)*wire_scale}
Cc4 c4 vss {(cwire + 0.2f*1)*wire_scale}
Cc5 c5 vss {(cwire + 0.2f*1)*wire_scale}
Cc6 c6 vss {(cwire + 0.2f*1)*wire_scale}
Cc7 c7 vss {(cwire + 0.2f*1)*wire_scale}
Cc8 c8 vss {(cwire + 0.2f*1)*wire_scale}
Cc9 c9 vss {(cwire + 0.2f*1)*wire_scale}
.ends
