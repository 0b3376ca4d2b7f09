* SEAR analog core: every block on transistors, with the floorplan's wire loads between blocks

.subckt sear_analog ref_in dco_en restart p4 s0 s1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 d_pvt0 d_pvt1 d_pvt2 d_coarse0 d_coarse1 d_coarse2 d_coarse3 d_mid0 d_mid1 d_mid2 d_row0 d_row1 d_row2 d_row3 d_row4 d_row5 d_row6 d_row7 d_col0 d_col1 d_col2 d_col3 d_col4 d_col5 d_col6 d_dither
+ clk_ref early_q upd_clk clk_cnt clk_out0 clk_out1 clk_out2 clk_out3 fb c0 vdd vss

* wire lengths in um, from the floorplan sketch in the datasheet
.param len_local=4 len_ref=18 len_fb=12 len_copy=8 len_rm=14 len_code=16 len_out=20 len_c0=12

* reference
xref ref_in clk_ref vdd vss ref_buf
Cw_ref clk_ref vss {(cwire + 0.2f*len_ref)*wire_scale}

* oscillator and phase buffers; the buffers sit on the ring, whose node wires are inside dco
xdco pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither dco_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss dco
xbuf0 ph0 clk_out0 vdd vss out_buf
xbuf1 ph1 ph_d vdd vss out_buf
xbuf2 ph2 clk_out1 vdd vss out_buf
xbuf3 ph3 ph_s vdd vss out_buf
xbuf4 ph4 clk_out2 vdd vss out_buf
xbuf5 ph5 ph_c vdd vss out_buf
xbuf6 ph6 clk_out3 vdd vss out_buf
xbuf7 ph7 ph_dummy vdd vss out_buf

* serializer clock loads
Cload0 clk_out0 vss 10f
Cw_out0 clk_out0 vss {(cwire + 0.2f*len_out)*wire_scale}
Cload1 clk_out1 vss 10f
Cw_out1 clk_out1 vss {(cwire + 0.2f*len_out)*wire_scale}
Cload2 clk_out2 vss 10f
Cw_out2 clk_out2 vss {(cwire + 0.2f*len_out)*wire_scale}
Cload3 clk_out3 vss 10f
Cw_out3 clk_out3 vss {(cwire + 0.2f*len_out)*wire_scale}
Cw_phd ph_d vss {(cwire + 0.2f*len_local)*wire_scale}
Cw_phs ph_s vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_phc ph_c vss {(cwire + 0.2f*len_local)*wire_scale}
Cw_phx ph_dummy vss {(cwire + 0.2f*len_local)*wire_scale}

* feedback divider and detector
xdiv ph_d c0 restart p4 s0 s1 fb fb_b vdd vss divider
Cw_fb fb vss {(cwire + 0.2f*len_fb)*wire_scale}
Cw_fbb fb_b vss {(cwire + 0.2f*len_fb)*wire_scale}
xpd clk_ref fb fb_b early_q vdd vss bbpd
Cw_early early_q vss {(cwire + 0.2f*len_local)*wire_scale}

* count clock for the logic
xpre ph_c clk_cnt vdd vss prescale
Cw_cnt clk_cnt vss {(cwire + 0.2f*len_local)*wire_scale}

* random-sampling update clock
xrss clk_ref ph_s c0 c1 c2 c3 c4 c5 c6 c7 c8 upd_clk vdd vss rss_chain
Cw_c0 c0 vss {(cwire + 0.2f*len_c0)*wire_scale}
Cw_c1 c1 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c2 c2 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c3 c3 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c4 c4 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c5 c5 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c6 c6 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c7 c7 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c8 c8 vss {(cwire + 0.2f*len_copy)*wire_scale}
Cw_c9 upd_clk vss {(cwire + 0.2f*len_copy)*wire_scale}
xmux c0 c1 c2 c3 c4 c5 c6 c7 c8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rm_clk vdd vss rss_mux
Cw_rm rm_clk vss {(cwire + 0.2f*len_rm)*wire_scale}

* code registers
xreg rm_clk d_pvt0 d_pvt1 d_pvt2 d_coarse0 d_coarse1 d_coarse2 d_coarse3 d_mid0 d_mid1 d_mid2 d_row0 d_row1 d_row2 d_row3 d_row4 d_row5 d_row6 d_row7 d_col0 d_col1 d_col2 d_col3 d_col4 d_col5 d_col6 d_dither pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither vdd vss code_reg
Cw_pvt0 pvt0 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_pvt1 pvt1 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_pvt2 pvt2 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_coarse0 coarse0 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_coarse1 coarse1 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_coarse2 coarse2 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_coarse3 coarse3 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_mid0 mid0 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_mid1 mid1 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_mid2 mid2 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row0 row0 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row1 row1 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row2 row2 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row3 row3 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row4 row4 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row5 row5 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row6 row6 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_row7 row7 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_col0 col0 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_col1 col1 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_col2 col2 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_col3 col3 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_col4 col4 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_col5 col5 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_col6 col6 vss {(cwire + 0.2f*len_code)*wire_scale}
Cw_dither dither vss {(cwire + 0.2f*len_code)*wire_scale}
.ends sear_analog
