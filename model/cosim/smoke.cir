SEAR loop logic under d_cosim (Icarus), codes following early_q

* Run from build/cosim after building build/cosim/sear_cosim.vvp:
*   cd build/cosim && ngspice -b ../../model/cosim/smoke.cir
* Ideal sources are fine here: this deck exercises the logic alone.
* preset is high over the first eleven clk_ref edges; the wrapper needs nine after reset.

.param vdd=0.7
.param tref=4n

* Stimulus
vclk clk_ref_a 0 pulse(0 {vdd} 0 20p 20p {tref/2-20p} {tref})
vupd upd_clk_a 0 pulse(0 {vdd} 2.3n 20p 20p {tref/2-20p} {tref})
vcnt clk_cnt_a 0 pulse(0 {vdd} 0.1n 20p 20p 480p 1n)
vrst rst_n_a 0 pwl(0 0 6n 0 6.02n {vdd})
vpre preset_a 0 pwl(0 {vdd} 41n {vdd} 41.02n 0)
* early_q changes on the falling edge of clk_ref: early 100 ns, late 100 ns, then alternating
vearly early_q_a 0 pwl(0 0 42n 0 42.02n {vdd} 142n {vdd} 142.02n 0 242n 0 242.02n {vdd}
+ 246n {vdd} 246.02n 0 250n 0 250.02n {vdd} 254n {vdd} 254.02n 0 258n 0 258.02n {vdd}
+ 262n {vdd} 262.02n 0 266n 0 266.02n {vdd} 270n {vdd} 270.02n 0)

abridge_in [clk_ref_a rst_n_a upd_clk_a early_q_a clk_cnt_a preset_a]
+ [clk_ref rst_n upd_clk early_q clk_cnt preset] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Logic
alogic [clk_ref rst_n upd_clk early_q clk_cnt preset]
+ [pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3 row4 row5
+ row6 row7 col0 col1 col2 col3 col4 col5 col6 dither sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ dco_en div_restart div_p4 div_s0 div_s1 lock cal_fail] sear_logic
.model sear_logic d_cosim simulation="ivlng"
+ sim_args=["sear_cosim.vvp" "+preset_file+../../model/cosim/smoke_preset.txt" "+state_file+smoke_state.txt"]

abridge_out [pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3
+ row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 dco_en div_restart lock]
+ [pvt0_a pvt1_a pvt2_a coarse0_a coarse1_a coarse2_a coarse3_a mid0_a mid1_a mid2_a row0_a row1_a
+ row2_a row3_a row4_a row5_a row6_a row7_a col0_a col1_a col2_a col3_a col4_a col5_a col6_a
+ dither_a sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a dco_en_a div_restart_a lock_a]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=10p t_fall=10p

* Decoded codes for the printout
bpvt pvt_v 0 v=(v(pvt0_a) + 2*v(pvt1_a) + 4*v(pvt2_a))/{vdd}
bcoarse coarse_v 0 v=(v(coarse0_a) + 2*v(coarse1_a) + 4*v(coarse2_a) + 8*v(coarse3_a))/{vdd}
bmid mid_v 0 v=(v(mid0_a) + 2*v(mid1_a) + 4*v(mid2_a))/{vdd}
bfine fine_v 0 v=(8*(v(row0_a) + v(row1_a) + v(row2_a) + v(row3_a) + v(row4_a) + v(row5_a)
+ + v(row6_a) + v(row7_a)) + v(col0_a) + v(col1_a) + v(col2_a) + v(col3_a) + v(col4_a)
+ + v(col5_a) + v(col6_a))/{vdd}
bsel sel_v 0 v=(v(sel1_a) + 2*v(sel2_a) + 3*v(sel3_a) + 4*v(sel4_a) + 5*v(sel5_a)
+ + 6*v(sel6_a) + 7*v(sel7_a))/{vdd}

.options method=trap
.control
tran 10p 300n
let stop_ns = time[length(time) - 1]*1e9
print stop_ns
meas tran fine_preset find v(fine_v) at=43n
meas tran fine_after_early find v(fine_v) at=143n
meas tran fine_after_late find v(fine_v) at=243n
meas tran fine_end find v(fine_v) at=299n
meas tran pvt_end find v(pvt_v) at=299n
meas tran coarse_end find v(coarse_v) at=299n
meas tran mid_end find v(mid_v) at=299n
meas tran dco_en_end find v(dco_en_a) at=299n
meas tran restart_max max v(div_restart_a) from=1n to=299n
meas tran sel_min min v(sel_v) from=160n to=299n
meas tran sel_max max v(sel_v) from=160n to=299n
.endc
.end
