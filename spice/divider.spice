* divider: TSPC 4/5 prescaler with 2-bit pulse-swallow counter, N = 4P + S
.subckt divider clk c0 restart p4 s0 s1 fb fb_b vdd vss

* restart, sampled on the retimed reference
Xrestart restart c0 hold hold_b vdd vss tspc_dff

* prescaler and counter
Xprescaler clk mc_b hold q1 vdd vss dm45
Xcounter q1 hold p4 s0 s1 a a_b mc_b vdd vss div_ctl

* fb and fb_b are counter bit a and its complement retimed on clk by two identical flops. The flop's q
* falls one stage later than it rises, so fb_b falls about 4 to 6 ps after fb rises (loop bench,
* fb_skew_ps); the detector's offset carries that skew
Xretime a clk fb retime_qb vdd vss tspc_dff
Xretime_b a_b clk fb_b retime_b_qb vdd vss tspc_dff

* local routing, 2 um each
Chold hold vss {(cwire + 0.2f*2)*wire_scale}
Cq1 q1 vss {(cwire + 0.2f*2)*wire_scale}
Cmc mc_b vss {(cwire + 0.2f*2)*wire_scale}
Ca a vss {(cwire + 0.2f*2)*wire_scale}
Ca_b a_b vss {(cwire + 0.2f*2)*wire_scale}
.ends
