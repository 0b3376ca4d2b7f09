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

# Margin of the frequency expected at a code under the one measured: the ranges the windows are sized from
# are this corner's own, stored or measured, and a window that still holds under the rule's periods at the
# frequency measured fails the run (dco::windows)
set margin 0.02

# A code with the slowest frequency expected at it, from ranges by setting; a code at a supply of its own
# (5 mV under the corner's slows the ring by up to 0.8%) takes 2% more margin
proc expect {code ranges} {
    set margin [expr {$::margin + ([dict exists $code supply] ? 0.02 : 0.0)}]
    dict set code expected [dco::expected_frequency $code $ranges $margin]
    return $code
}

# Measured part of each window: the rule's length, and 0.3 ns for a held window, which shows a stopped
# ring as neither edges nor swing
proc lengths {codes} {
    lmap code $codes {
        expr {[dict exists $code expected] ? [dco::window_length [dict get $code expected]] : 0.3e-9}
    }
}

# Settling time of each window: 0.15 ns where only the mid, fine and dither lines or the supply change, and
# 0.7 ns where the setting changes or coarse3 turns on
proc settles {codes} { dco::settles $codes 0.15e-9 0.7e-9 }

proc windows {codes} {
    lmap settle [settles $codes] length [lengths $codes] {expr {$settle + $length}}
}

proc main {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [file join [setting SIGNOFF_DIR] dco]
    set corner [setting SIGNOFF_CORNER]
    set vdd [setting SIGNOFF_VDD]
    set start [clock milliseconds]

    # run 1: every setting at the ends of the coarse range and at the PVT search probe, with a start
    # from dco_en at the weakest and the strongest setting; the strongest setting's fastest code is
    # measured in the window that starts it. Each window is sized from the ranges stored for this
    # corner (the slow corner's for a corner or crossing without its own).
    set stored [dco::corner_ranges $corner]
    set codes [list [code 0 15 7 64 enable 0]]
    for {set pvt 0} {$pvt < 8} {incr pvt} {
        lappend codes [expect [code $pvt 15 7 64] $stored] [expect [code $pvt 10 2 0] $stored]
        if {$pvt < 7} { lappend codes [expect [code $pvt 0 0 0] $stored] }
    }
    lappend codes [code 7 0 0 0 enable 0] [expect [code 7 0 0 0] $stored]
    set results [dco::measure $header $netlist [file join $folder settings] $codes -step 4e-12 \
        -window [windows $codes] -settle [settles $codes]]

    set weak_start [dict get [lindex $results 1] start_periods]
    set strong_start [dict get [lindex $results end] start_periods]
    set held_edges [expr {[dict get [lindex $results 0] edges] + [dict get [lindex $results end-1] edges]}]
    set held_swing [expr {max([dict get [lindex $results 0] swing], [dict get [lindex $results end-1] swing])}]
    set ends {}
    set points {}
    for {set pvt 0} {$pvt < 8} {incr pvt} {
        lassign [lrange $results [expr {1 + 3 * $pvt}] [expr {3 + 3 * $pvt}]] low probe high
        if {$pvt == 7} { set high [lindex $results end] }
        dict set ends $pvt [dict create f_low [frequency $low] f_high [frequency $high] probe [frequency $probe]]
        lappend points $low $high
    }
    set scales [dco::pvt_scale $points 0]

    puts "# corner $corner, settings (pvt, GHz at coarse 15 mid 7 fine 64, at coarse 10 mid 2 fine 0, at coarse 0 mid 0 fine 0)"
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

    # run 2: the 16 bands at the setting chosen for N = 16, from band 15 down, each band's two ends one
    # after the other so that every other window changes only the mid and fine lines; band 15's slow
    # end and band 0's fast end are the ends of the setting's coarse range that run 1 measured. After
    # the band of the N = 16 code come, changing only the mid and fine lines or the supply, its fine span,
    # the mid step, the code itself for power and the code at the corner's supply less and plus 5 mV (every
    # supply of the deck together: ring, banks, code lines and buffers, which share one supply in the core).
    # Then the fine spans at N = 14 and 18, and the top band's search probe at the setting chosen for N = 18.
    # Each window is sized from the ranges that run 1 measured.
    set pvt [dict get $choices 16 pvt]
    lassign [lmap key {coarse mid fine} {dict get $choices 16 $key}] coarse16 mid16 fine16
    set codes {}
    set band_codes {}
    for {set coarse 15} {$coarse >= 0} {incr coarse -1} {
        set pair [list [list $coarse 0 0] [list $coarse 7 64]]
        if {$coarse % 2} { set pair [lreverse $pair] }
        foreach end $pair {
            if {$end eq {15 7 64} || $end eq {0 0 0}} continue
            lappend codes [code $pvt {*}$end]
            lappend band_codes $end
        }
        if {$coarse == $coarse16} {
            set n16_index [llength $codes]
            lappend codes [code $pvt $coarse16 $mid16 0] [code $pvt $coarse16 $mid16 64] \
                [code $pvt $coarse16 [expr {min($mid16 + 1, 7)}] 0] [code $pvt $coarse16 $mid16 $fine16]
            foreach offset {-0.005 0.005} {
                lappend codes [code $pvt $coarse16 $mid16 $fine16 supply [format %.6g [expr {$vdd + $offset}]]]
            }
            # mid 7 and 2, the two ends of a band handover's mid step
            lappend codes [code $pvt $coarse16 7 0] [code $pvt $coarse16 2 0]
        }
    }
    set others_index [llength $codes]
    foreach n {14 18} {
        lassign [lmap key {pvt coarse mid} {dict get $choices $n $key}] chosen band_n mid_n
        lappend codes [code $chosen $band_n $mid_n 0] [code $chosen $band_n $mid_n 64]
    }
    lappend codes [code [dict get $choices 18 pvt] 0 4 16]
    set codes [lmap code $codes {expect $code $ends}]
    set results [dco::measure $header $netlist [file join $folder bands] $codes -step 4e-12 \
        -window [windows $codes] -settle [settles $codes]]
    lassign [lrange $results $n16_index [expr {$n16_index + 7}]] fine_top16 fine_bottom16 mid_up centre supply_low \
        supply_high mid_seven mid_two
    set supply_points [lmap result [list $supply_low $supply_high] {
        dict create supply [dict get $result code supply] frequency [frequency $result]
    }]
    set spans [dict create 16 [list $fine_top16 $fine_bottom16] \
        14 [lrange $results $others_index [expr {$others_index + 1}]] \
        18 [lrange $results [expr {$others_index + 2}] [expr {$others_index + 3}]]]
    set probe_top [lindex $results end]
    set band_results [concat [lrange $results 0 [expr {$n16_index - 1}]] \
        [lrange $results [expr {$n16_index + 8}] [expr {$others_index - 1}]]]

    # ngspice's own CPU time, and the bench's time outside ngspice
    set outside [expr {([clock milliseconds] - $start) / 1000.0 - $dco::run_seconds}]
    set cpu [expr {($dco::cpu_seconds + $outside) / 60.0}]

    # the bands by coarse code, with the two ends from run 1
    set band_ends [dict create [list 15 7 64] [dict get $ends $pvt f_low] [list 0 0 0] [dict get $ends $pvt f_high]]
    if {[llength $band_results] != [llength $band_codes]} {
        error "[llength $band_results] band windows for [llength $band_codes] band ends"
    }
    foreach end $band_codes result $band_results {
        if {[lmap key {coarse mid fine} {dict get $result code $key}] ne $end} {
            error "band window out of order: [dict get $result code] for band end $end"
        }
        dict set band_ends $end [frequency $result]
    }
    set table {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        lappend table [dict create f_low [dict get $band_ends [list $coarse 7 64]] \
            f_high [dict get $band_ends [list $coarse 0 0]]]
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

    foreach n {14 16 18} {
        lassign [dict get $spans $n] fine_low fine_high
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
        if {$n == 16} { set lsb16 $lsb }
    }
    figure midstep_lsb_n16 [expr {([frequency $fine_top16] - [frequency $mid_up]) / $lsb16}]

    # Band handover offset in fine LSB of period: the band step less the step from mid 2 to mid 7 (five
    # mid steps, bits 0 and 2), for every pair of adjacent bands at both ends of the band, with the mid
    # codes and fine LSB of the N = 16 band
    set unit [expr {(1.0 / [frequency $fine_bottom16] - 1.0 / [frequency $fine_top16]) / 64}]
    set mid_period [expr {1.0 / [frequency $mid_seven] - 1.0 / [frequency $mid_two]}]
    if {$mid_period <= 0} { error "mid 7 runs no slower than mid 2 at the N = 16 band" }
    set offsets {}
    for {set coarse 0} {$coarse < 15} {incr coarse} {
        foreach end {{0 0} {7 64}} {
            set step [expr {1.0 / [dict get $band_ends [list [expr {$coarse + 1}] {*}$end]] \
                - 1.0 / [dict get $band_ends [list $coarse {*}$end]]}]
            lappend offsets [expr {($step - $mid_period) / $unit}]
        }
    }
    set sorted [lsort -real $offsets]
    set total 0.0
    foreach offset $offsets { set total [expr {$total + $offset}] }
    figure bandstep_lsb_n16 [expr {$total / [llength $offsets]}]
    figure bandstep_low_lsb [lindex $sorted 0]
    figure bandstep_high_lsb [lindex $sorted end]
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
