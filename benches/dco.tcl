#!/usr/bin/env tclsh
# dco bench: 16 bands at the ends of mid and fine, then the 4 GHz band's fine LSB, mid step and power

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts dco.tcl]
source [file join $root scripts bands.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

proc main {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [file join [setting SIGNOFF_DIR] dco]
    set corner [setting SIGNOFF_CORNER]

    # band ends at the codes the logic reaches: mid 0..7, fine 0..64, no dither
    set codes {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        lappend codes [dict create coarse $coarse mid 0 fine 0 dither 0]
        lappend codes [dict create coarse $coarse mid 7 fine 64 dither 0]
    }
    # 4 ps steps read 0.1 to 0.2% low against 2 ps, at half the CPU time
    set run {-step 4e-12 -window 1.3e-9 -settle 0.25e-9}
    set start [clock milliseconds]
    set ends [dco::measure $header $netlist [file join $folder bands] $codes {*}$run]
    set table {}
    foreach {high low} $ends {
        lappend table [dict create f_low [dict get $low frequency] f_high [dict get $high frequency]]
    }
    set summary [bands::summary $table]
    puts "# corner $corner, bands in frequency order (coarse, f_low GHz, f_high GHz)"
    foreach index [dict get $summary order] {
        set band [lindex $table $index]
        puts [format "# band %2d  %.4f  %.4f" $index [expr {[dict get $band f_low] / 1e9}] [expr {[dict get $band f_high] / 1e9}]]
    }
    figure f_low_ghz [dict get $summary f_low_ghz]
    figure f_high_ghz [dict get $summary f_high_ghz]
    figure overlap_pct [dict get $summary overlap_pct]
    set pair 0
    foreach overlap [dict get $summary pairs] {
        figure overlap_pair_${pair}_pct $overlap
        incr pair
    }

    # the band whose middle is nearest 4 GHz
    set best {}
    set coarse 0
    foreach band $table {
        set middle [expr {sqrt([dict get $band f_low] * [dict get $band f_high])}]
        set distance [expr {abs(log($middle / 4e9))}]
        if {$best eq "" || $distance < [lindex $best 1]} { set best [list $coarse $distance] }
        incr coarse
    }
    set coarse [lindex $best 0]
    set codes [list \
        [dict create coarse $coarse mid 3 fine 0 dither 0] \
        [dict create coarse $coarse mid 3 fine 64 dither 0] \
        [dict create coarse $coarse mid 4 fine 0 dither 0] \
        [dict create coarse $coarse mid 3 fine 32 dither 0]]
    lassign [dco::measure $header $netlist [file join $folder middle] $codes {*}$run] fine_low fine_high mid_up centre
    set cpu [expr {([clock milliseconds] - $start) / 60000.0}]

    figure fine_lsb_mhz [expr {([dict get $fine_low frequency] - [dict get $fine_high frequency]) / 64 / 1e6}]
    figure fine_span_mhz [expr {([dict get $fine_low frequency] - [dict get $fine_high frequency]) / 1e6}]
    figure mid_step_mhz [expr {([dict get $fine_low frequency] - [dict get $mid_up frequency]) / 1e6}]
    figure centre_coarse $coarse
    figure centre_ghz [expr {[dict get $centre frequency] / 1e9}]
    figure dco_power_mw [expr {[dict get $centre power] * 1e3}]
    figure out_buf_power_mw [expr {[dict get $centre power_buf] * 1e3}]
    figure bench_minutes $cpu
}

if {[catch main message]} {
    puts stderr "dco bench failed: $message"
    exit 1
}
