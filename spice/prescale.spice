* prescale: clk divided by four for the frequency counter
.subckt prescale clk clk_cnt vdd vss

* clock buffer, 4 fins of load on the phase
Np_in clock_b clk vdd vdd pmos_lvt l=20n nfin=2
Nn_in clock_b clk vss vss nmos_lvt l=20n nfin=2
Np_ck clock clock_b vdd vdd pmos_lvt l=20n nfin=6
Nn_ck clock clock_b vss vss nmos_lvt l=20n nfin=6
Cclock_b clock_b vss {cwire*wire_scale}
Cclock clock vss {(cwire + 0.2f*2)*wire_scale}

* two-stage Johnson counter, 50% duty
Xfirst second_b clock first first_b vdd vss tspc_dff
Xsecond first clock clk_cnt second_b vdd vss tspc_dff
Cfirst first vss {(cwire + 0.2f*1)*wire_scale}
Csecond_b second_b vss {(cwire + 0.2f*1)*wire_scale}
.ends
