* bbpd: StrongARM bang-bang detector, SR latch and falling-edge output flop
.subckt bbpd ref fb fb_b early_q vdd vss
Xin fb fb_b inp inn vdd vss bbpd_in_buf
Xsa ref inp inn sa_p sa_n vdd vss strongarm
Xsr sa_n sa_p early early_b vdd vss sr_latch
Xinv ref ref_b vdd vss bbpd_clk_inv
Xff early ref_b early_q early_qb vdd vss tspc_dff

* local routing, 2 um each
Cinp inp vss {(cwire + 0.2f*2)*wire_scale}
Cinn inn vss {(cwire + 0.2f*2)*wire_scale}
Csa_p sa_p vss {(cwire + 0.2f*2)*wire_scale}
Csa_n sa_n vss {(cwire + 0.2f*2)*wire_scale}
Cearly early vss {(cwire + 0.2f*2)*wire_scale}
Cref_b ref_b vss {(cwire + 0.2f*2)*wire_scale}
.ends
