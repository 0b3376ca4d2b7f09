#!/usr/bin/env tclsh
# dco bench: the PVT settings, the 16 bands at one setting, and the codes the calibration picks for N = 14, 16, 18

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts dco.tcl]
source [file join $root scripts bands.tcl]

set fref 250e6

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

proc code {pvt coarse mid fine args} {
    dict merge [dict create pvt $pvt coarse $coarse mid $mid fine $fine dither 0] $args
}

proc frequency {result} { dict get $result frequency }

# A code with the slowest frequency expected at it, from ranges by setting or else the slow corner's
proc expect {code {ranges {}}} {
    dict set code expected [dco::expected_frequency $code $ranges]
    return $code
}

# Measured part of each window: the rule's length, and 0.3 ns for a held window, which shows a stopped
# ring as neither edges nor swing
proc lengths {codes} {
    lmap code $codes {
        expr {[dict exists $code expected] ? [dco::window_length [dict get $code expected]] : 0.3e-9}
    }
}

proc windows {codes} {
    lmap settle [dco::settles $codes] length [lengths $codes] {expr {$settle + $length}}
}

proc main {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [file join [setting SIGNOFF_DIR] dco]
    set corner [setting SIGNOFF_CORNER]
    set start [clock milliseconds]

    # run 1: every setting at the ends of the coarse range and at the PVT search probe, with a start
    # from dco_en at the weakest and the strongest setting
    set codes [list [code 0 15 7 64 enable 0]]
    for {set pvt 0} {$pvt < 8} {incr pvt} {
        lappend codes [expect [code $pvt 15 7 64]] [expect [code $pvt 8 4 16]] [expect [code $pvt 0 0 0]]
    }
    lappend codes [code 7 0 0 0 enable 0] [expect [code 7 0 0 0]]
    set results [dco::measure $header $netlist [file join $folder settings] $codes -step 4e-12 \
        -window [windows $codes] -settle [dco::settles $codes]]

    set weak_start [dict get [lindex $results 1] start_periods]
    set strong_start [dict get [lindex $results end] start_periods]
    set held_edges [expr {[dict get [lindex $results 0] edges] + [dict get [lindex $results end-1] edges]}]
    set held_swing [expr {max([dict get [lindex $results 0] swing], [dict get [lindex $results end-1] swing])}]
    set ends {}
    set points {}
    for {set pvt 0} {$pvt < 8} {incr pvt} {
        lassign [lrange $results [expr {1 + 3 * $pvt}] [expr {3 + 3 * $pvt}]] low probe high
        dict set ends $pvt [dict create f_low [frequency $low] f_high [frequency $high] probe [frequency $probe]]
        lappend points $low $high
    }
    set scales [dco::pvt_scale $points 0]

    puts "# corner $corner, settings (pvt, GHz at coarse 15 mid 7 fine 64, at coarse 8 mid 4 fine 16, at coarse 0 mid 0 fine 0)"
    dict for {pvt end} $ends {
        puts [format "# setting %d  %.4f  %.4f  %.4f" $pvt [expr {[dict get $end f_low] / 1e9}] \
            [expr {[dict get $end probe] / 1e9}] [expr {[dict get $end f_high] / 1e9}]]
    }
    figure f_low_ghz [expr {[dict get $ends 0 f_low] / 1e9}]
    figure f_high_ghz [expr {[dict get $ends 7 f_high] / 1e9}]
    set spread 0.0
    dict for {pvt end} $ends {
        figure probe_pvt${pvt}_ghz [expr {[dict get $end probe] / 1e9}]
        figure coarse_ratio_pvt$pvt [expr {[dict get $end f_high] / [dict get $end f_low]}]
        if {$pvt > 0} {
            set previous [dict get $scales [expr {$pvt - 1}] scale]
            figure pvt_step_$pvt [expr {$previous / [dict get $scales $pvt scale]}]
        }
        set spread [expr {max($spread, [dict get $scales $pvt spread])}]
    }
    figure pvt_ratio [expr {1.0 / [dict get $scales 7 scale]}]
    figure pvt_scale_spread_pct [expr {100 * $spread}]

    # the calibration's choice for each N: setting, then band, mid and fine
    set choices {}
    foreach n {14 16 18} {
        lassign [bands::nearest_setting $ends [expr {$n * $::fref}]] pvt position
        dict set choices $n [dict merge [dict create pvt $pvt position $position] \
            [bands::code_for [dict get $ends $pvt] [expr {$n * $::fref}]]]
    }

    # run 2: the 16 bands at the setting chosen for N = 16, then each N's fine span, the mid step and
    # power at N = 16, and the top band's search probe at the setting chosen for N = 18; each window is
    # sized from the ranges that run 1 measured at this corner
    set pvt [dict get $choices 16 pvt]
    set codes {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        lappend codes [code $pvt $coarse 0 0] [code $pvt $coarse 7 64]
    }
    foreach n {14 16 18} {
        lassign [lmap key {pvt coarse mid} {dict get $choices $n $key}] chosen coarse mid
        lappend codes [code $chosen $coarse $mid 0] [code $chosen $coarse $mid 64]
    }
    lassign [lmap key {coarse mid fine} {dict get $choices 16 $key}] coarse mid fine
    lappend codes [code $pvt $coarse [expr {min($mid + 1, 7)}] 0] [code $pvt $coarse $mid $fine]
    lappend codes [code [dict get $choices 18 pvt] 0 4 16]
    set codes [lmap code $codes {expect $code $ends}]
    set results [dco::measure $header $netlist [file join $folder bands] $codes -step 4e-12 \
        -window [windows $codes] -settle [dco::settles $codes]]

    # runs 3 and 4: the N = 16 code at the corner's supply less and plus 5 mV, every supply of the deck
    # together (ring, banks, code lines and buffers), which share one supply in the core
    set vdd [setting SIGNOFF_VDD]
    set centre [expect [code $pvt $coarse $mid $fine] $ends]
    set settle 0.45e-9
    set supply_points {}
    foreach {name offset} {supply_low -0.005 supply_high 0.005} {
        set supply [expr {$vdd + $offset}]
        set result [dco::measure $header $netlist [file join $folder $name] [list $centre] -step 4e-12 \
            -supply $supply -settle $settle -window [expr {$settle + [dco::window_length [dict get $centre expected]]}]]
        lappend supply_points [dict create supply $supply frequency [frequency [lindex $result 0]]]
    }
    # ngspice's own CPU time, and the bench's time outside ngspice
    set outside [expr {([clock milliseconds] - $start) / 1000.0 - $dco::run_seconds}]
    set cpu [expr {($dco::cpu_seconds + $outside) / 60.0}]

    set table {}
    foreach {high low} [lrange $results 0 31] {
        lappend table [dict create f_low [frequency $low] f_high [frequency $high]]
    }
    set summary [bands::summary $table]
    puts "# bands at setting $pvt in frequency order (coarse, f_low GHz, f_high GHz)"
    foreach index [dict get $summary order] {
        set band [lindex $table $index]
        puts [format "# band %2d  %.4f  %.4f" $index [expr {[dict get $band f_low] / 1e9}] [expr {[dict get $band f_high] / 1e9}]]
    }
    figure bands_pvt $pvt
    figure overlap_pct [dict get $summary overlap_pct]
    set pair 0
    foreach overlap [dict get $summary pairs] {
        figure overlap_pair_${pair}_pct $overlap
        incr pair
    }

    set index 32
    foreach n {14 16 18} {
        lassign [lrange $results $index [expr {$index + 1}]] fine_low fine_high
        incr index 2
        set choice [dict get $choices $n]
        set position [dict get $choice position]
        set lsb [expr {([frequency $fine_low] - [frequency $fine_high]) / 64}]
        set target [expr {$n * $::fref}]
        figure pvt_n$n [dict get $choice pvt]
        figure coarse_position_n${n}_pct [expr {100 * $position}]
        figure inside_n$n [expr {$position >= 0.15 && $position <= 0.85}]
        figure band_n$n [dict get $choice coarse]
        figure mid_n$n [dict get $choice mid]
        figure fine_lsb_n${n}_mhz [expr {$lsb / 1e6}]
        # fine units from the fine-0 end to N x 250 MHz; 0 to 64 means the target is within the span
        figure fine_at_n$n [expr {([frequency $fine_low] - $target) / $lsb}]
        if {$n == 16} { set lsb16 $lsb; set fine_top16 [frequency $fine_low] }
    }
    lassign [lrange $results $index end] mid_up centre probe_top
    figure midstep_lsb_n16 [expr {($fine_top16 - [frequency $mid_up]) / $lsb16}]
    figure centre_ghz [expr {[frequency $centre] / 1e9}]
    figure dco_power_mw [expr {[dict get $centre power] * 1e3}]
    figure out_buf_power_mw [expr {[dict get $centre power_buf] * 1e3}]

    # supply sensitivity at the N = 16 code, and the 250 MHz ripple that puts the reference spur at -35 dBc
    foreach point $supply_points {
        puts [format "# supply %.4f V: %.5f GHz" [dict get $point supply] [expr {[dict get $point frequency] / 1e9}]]
    }
    set sensitivity [dco::supply_sensitivity {*}$supply_points]
    figure supply_sensitivity_mhz_per_mv [expr {$sensitivity / 1e9}]
    figure ripple_35dbc_mv [expr {[dco::ripple_for_spur $sensitivity $::fref -35] * 1e3}]

    figure probe_top_ghz [expr {[frequency $probe_top] / 1e9}]
    figure f_probe_max_ghz [expr {max([dict get $ends 7 probe], [frequency $probe_top]) / 1e9}]

    figure start_weak_periods $weak_start
    figure start_strong_periods $strong_start
    figure held_edges $held_edges
    figure held_swing_pct [expr {100 * $held_swing}]
    figure start_ok [expr {$weak_start > 0 && $weak_start <= 4 && $strong_start > 0 && $strong_start <= 4
        && $held_edges == 0 && $held_swing < 0.05}]
    figure bench_minutes $cpu
}

if {[catch main message]} {
    puts stderr "dco bench failed: $message"
    exit 1
}
