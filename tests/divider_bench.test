package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Runs benches/divider.sp at typical with a stand-in for the divider and returns its printed figures
proc run_bench {name standin} {
    global root
    set work [file join $root build tests divider $name]
    file mkdir $work
    set flop [file join $root build netlist tspc_dff.spice]
    if {![file exists $flop]} { error "no netlist $flop: run scripts/netlist.tcl first" }

    set handle [open [file join $root benches divider.sp]]
    set deck [read $handle]
    close $handle
    set include {.include $ROOT/spice/divider.spice}
    if {[string first $include $deck] < 0} { error "the bench no longer includes the divider" }
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set body [string map [list $include $standin] $body]

    set header ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
    append header ".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16 wire_scale=1 sigma_vt=0.03\n"
    append header ".include $flop\n"
    set handle [open [file join $work deck.sp] w]
    puts $handle "$title\n$header$body"
    close $handle
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi"
    close $handle

    # ngspice exits non-zero when a measure fails, which the stuck case must do, so the figures decide
    set here [pwd]
    cd $work
    catch {exec ngspice -b deck.sp 2>/dev/null} log
    cd $here
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z_0-9]+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    if {![dict exists $figures divide_ok]} { error "the bench printed no divide_ok" }
    return $figures
}

# digital stand-in: counts 16 clk edges whatever the ratio pins say, fb high for 4 of them
set divide_by_16 {
.subckt divider clk c0 restart p4 s0 s1 fb fb_b vdd vss
Aclk [clk] [clk_d] clk_in
Acount clk_d fb_d count
Ainvert fb_d fb_b_d invert
Aout [fb_d fb_b_d] [fb fb_b] out
.model clk_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model count d_fdiv(div_factor=16 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.ends
}

# stand-in whose fb never moves
set stuck {
.subckt divider clk c0 restart p4 s0 s1 fb fb_b vdd vss
Rfb fb vss 1k
Rfb_b fb_b vdd 1k
.ends
}

test divider-bench-known {a fixed divide-by-16 reads 16 in every lane and fails the other ratios} -body {
    set f [run_bench fixed16 $divide_by_16]
    list [dict get $f div_ratio_N14] [dict get $f div_ratio_N16] [dict get $f div_ratio_N18] \
        [dict get $f divide_ok] [expr {[dict get $f fb_duty_pct_N16] > 20 && [dict get $f fb_duty_pct_N16] < 30}] \
        [expr {[dict get $f t_div_ps_N16] > 2 && [dict get $f t_div_ps_N16] < 20}]
} -result {16 16 16 0 1 1}

test divider-bench-stuck {an fb that never rises fails every lane} -body {
    set f [run_bench stuck $stuck]
    list [dict get $f div_ratio_N14] [dict get $f div_ratio_N16] [dict get $f divide_ok]
} -result {0 0 0}

cleanupTests
