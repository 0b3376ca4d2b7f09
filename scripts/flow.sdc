# sear_ctrl timing (ps, fF)
current_design sear_ctrl

# Clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# The count clock is the DCO divided by four. The searches run the ring up to 6.96 GHz at the fast corner
# (the PVT probe at setting 7), so it is timed at 1.8 GHz.
create_clock -name clk_cnt -period 555 [get_ports clk_cnt]

# upd_clk is c9 of the RSS chain, nine DCO periods after c0, which is the reference retimed by one flop.
# Its earliest rising edge is 2.0 ns after the reference edge (N = 18), and that sets the setup window of
# the output bank.
create_clock -name upd_clk -period 4000 -waveform {2000 4000} [get_ports upd_clk]

set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

# Only the Gray count and the toggles of the reference and watchdog handshakes cross between clk_cnt and
# clk_ref, each through two flops, so those paths are false.
set_false_path -from [get_clocks clk_cnt] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_cnt]

# rst_n is synchronised in each domain
set_false_path -from [get_ports rst_n]

# Inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# early_q is registered by the detector's flop on the falling reference edge
set_input_delay -clock clk_ref -clock_fall -max 150 [get_ports early_q]
set_input_delay -clock clk_ref -clock_fall -min 50 [get_ports early_q]

set register_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -clock clk_ref -max 800 $register_inputs
set_input_delay -clock clk_ref -min 50 $register_inputs

# Outputs
set_load 4 [all_outputs]

# The code and sel must settle before the next cycle's first rm_clk pulse, at least 1.4 ns after upd_clk.
set code_outputs [get_ports {pvt* coarse* mid* row* col* dither sel*}]
set_output_delay -clock upd_clk -max 2600 $code_outputs
set_output_delay -clock upd_clk -min 0 $code_outputs

# The divider samples its controls on c0, at least one DCO period after the reference edge.
set divider_outputs [get_ports {div_restart div_p4 div_s*}]
set_output_delay -clock clk_ref -max 0 $divider_outputs
set_output_delay -clock clk_ref -min 0 $divider_outputs

set status_outputs [get_ports {reg_rdata* lock cal_fail dco_en}]
set_output_delay -clock clk_ref -max 800 $status_outputs
set_output_delay -clock clk_ref -min 0 $status_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
