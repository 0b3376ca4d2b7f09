# Transistor loop deck: the analog core on transistors, the logic as RTL under d_cosim.

namespace eval ::core {
    variable blocks {dco divider prescale bbpd rss_chain code_reg sear_analog}
    variable code_lines {coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2
        row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither}
}

# divider controls for N = 4P + S
proc ::core::ratio_bits {n} {
    set table {14 {0 0 1} 15 {0 1 1} 16 {1 0 0} 17 {1 1 0} 18 {1 0 1}}
    if {![dict exists $table $n]} { error "divide ratio $n is outside 14..18" }
    return [dict get $table $n]
}

# Instances of tspc_dff in a block file: list of {instance qb_net}
proc ::core::flops {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $tokens end] eq "tspc_dff" && [string index [lindex $tokens 0] 0] eq "x"} {
            lappend found [list [lindex $tokens 0] [lindex $tokens 4]]
        }
    }
    return $found
}

# Initial conditions for every flop of the core. A TSPC flop has no DC solution while its clock
# is low, so each starts with b precharged and its state on qb, and the run uses uic.
proc ::core::flop_conditions {root code_bits level} {
    set instances {divider xdiv prescale xpre bbpd xpd rss_chain xrss code_reg xreg}
    set conditions {}
    foreach {block instance} $instances {
        set flops [flops [file join $root spice $block.spice]]
        if {$flops eq ""} { error "no tspc_dff found in spice/$block.spice" }
        foreach flop $flops {
            lassign $flop name qb
            set value 0
            if {$block eq "code_reg"} {
                if {![regexp {^q_b(\d+)$} $qb -> bit]} { error "code_reg flop $name has qb on $qb" }
                set value [lindex $code_bits $bit]
            }
            set qb_level [expr {$value ? 0 : $level}]
            set condition "v(xcore.$instance.$name.b)=$level v(xcore.$instance.$qb)=$qb_level"
            # the detector's flop runs on the inverted reference, high at the start, where a floats
            if {$block eq "bbpd"} { append condition " v(xcore.$instance.$name.a)=$level" }
            lappend conditions $condition
        }
    }
    return $conditions
}

# settings: header netlist root vdd tstop tstep maxstep tref ref_delay dco_en_at release_at n rss_en
#           vvp preset_file state_file wave_file
proc ::core::deck {settings} {
    variable blocks
    variable code_lines
    dict with settings {}
    lassign [ratio_bits $n] p4 s0 s1
    set level [expr {$vdd}]
    set lines {}
    lappend lines "SEAR transistor loop, N = $n"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    foreach block $blocks {
        lappend lines ".include $root/spice/$block.spice"
    }
    lappend lines ""
    lappend lines "* stimulus buffer, kit devices, about 20 ps edges"
    lappend lines ".subckt bench_buf in out vdd vss"
    lappend lines "Np1 mid in vdd vdd pmos_rvt l=20n nfin=4"
    lappend lines "Nn1 mid in vss vss nmos_rvt l=20n nfin=3"
    lappend lines "Np2 out mid vdd vdd pmos_rvt l=20n nfin=8"
    lappend lines "Nn2 out mid vss vss nmos_rvt l=20n nfin=6"
    lappend lines ".ends bench_buf"
    lappend lines ""
    lappend lines "* supplies: the core alone on vdd, so its current is the analog power"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vbench vbench 0 {vdd}"
    lappend lines ""
    lappend lines "* reference through a source resistance and a buffer"
    set high [expr {$tref / 2.0}]
    lappend lines "vref ref_src 0 pulse(0 {vdd} $ref_delay 15p 15p [format %.6g [expr {$high - 15e-12}]] $tref)"
    lappend lines "rref ref_src ref_drive 200"
    lappend lines "xrefdrv ref_drive ref_in vbench 0 bench_buf"
    lappend lines ""
    lappend lines "* oscillator start"
    lappend lines "ven en_src 0 pwl(0 0 $dco_en_at 0 [format %.6g [expr {$dco_en_at + 15e-12}]] {vdd})"
    lappend lines "ren en_src en_drive 200"
    lappend lines "xendrv en_drive dco_en vbench 0 bench_buf"
    lappend lines ""
    lappend lines "* divide ratio and restart: the register block is not built, so these are tied"
    foreach {net value} [list p4 $p4 s0 $s0 s1 $s1 restart 0] {
        lappend lines "v$net ${net}_src 0 [expr {$value ? "{vdd}" : "0"}]"
        lappend lines "r$net ${net}_src $net 1k"
    }
    lappend lines ""
    lappend lines "* logic"
    lappend lines "vrst rst_src 0 {vdd}"
    lappend lines "vrss rss_src 0 [expr {$rss_en ? "{vdd}" : "0"}]"
    lappend lines "vpreset preset_src 0 pwl(0 {vdd} [format %.12g $release_at] {vdd} [format %.12g [expr {$release_at + 20e-12}]] 0)"
    lappend lines "abridge_in \[clk_ref rst_src upd_clk early_q rss_src preset_src\]"
    lappend lines "+ \[d_clk_ref d_rst_n d_upd_clk d_early_q d_rss_en d_preset\] to_digital"
    lappend lines ".model to_digital adc_bridge in_low=[expr {$level / 2}] in_high=[expr {$level / 2}] rise_delay=1p fall_delay=1p"
    set digital_out {}
    set analog_out {}
    foreach line $code_lines {
        lappend digital_out d_$line
        lappend analog_out d_${line}_a
    }
    foreach k {0 1 2 3 4 5 6 7} {
        lappend digital_out d_sel$k
        lappend analog_out sel$k
    }
    lappend lines "alogic \[d_clk_ref d_rst_n d_upd_clk d_early_q d_rss_en d_preset\]"
    lappend lines "+ \[$digital_out\] sear_logic"
    lappend lines ".model sear_logic d_cosim simulation=\"ivlng\""
    lappend lines "+ sim_args=\[\"$vvp\" \"+preset_file+$preset_file\" \"+state_file+$state_file\"\]"
    lappend lines "abridge_out \[$digital_out\]"
    lappend lines "+ \[$analog_out\] to_analog"
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=$level out_undef=[expr {$level / 2}] input_load=1f t_rise=15p t_fall=15p"
    lappend lines ""
    lappend lines "* analog core"
    set code_inputs [lmap line $code_lines {string cat d_ $line _a}]
    lappend lines "xcore ref_in dco_en restart p4 s0 s1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 $code_inputs"
    lappend lines "+ clk_ref early_q upd_clk clk_cnt clk_out0 clk_out1 clk_out2 clk_out3 fb c0 vdd 0 sear_analog"
    lappend lines ""
    lappend lines "* every TSPC flop starts precharged and holding; the code registers hold the handed-over code"
    foreach condition [flop_conditions $root $code_bits $level] { lappend lines ".ic $condition" }
    lappend lines ""
    lappend lines ".options method=trap klu"
    lappend lines ".save v(clk_out0) v(fb) v(clk_ref) v(early_q) v(upd_clk) i(vdd)"
    lappend lines ".control"
    lappend lines "tran $tstep $tstop 0 $maxstep uic"
    lappend lines "let stop_time = time\[length(time) - 1\]"
    lappend lines "let stop_short_ps = ($tstop - stop_time) * 1e12"
    lappend lines "echo \"stop_short_ps = \$&stop_short_ps\""
    lappend lines "wrdata $wave_file v(clk_out0) v(fb) v(clk_ref) i(vdd)"
    lappend lines "rusage time"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}
