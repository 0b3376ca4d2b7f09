# Detector bench measurements on waveforms with known answers
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bbpd_measure.tcl]

set vdd 0.7

# 0 to vdd ramp of 10 ps whose half-supply crossing is at t0
proc step_up {t t0} {
    global vdd
    set x [expr {($t - $t0) / 10e-12 + 0.5}]
    return [expr {$x <= 0 ? 0.0 : ($x >= 1 ? $vdd : $vdd * $x)}]
}

# Pulse high from rise to fall, both crossings at half supply
proc pulse {t rise fall} {
    global vdd
    return [expr {[step_up $t $rise] - [step_up $t $fall]}]
}

# Synthetic detector waveform. Each cycle is {error decision flop_delay}; cycle k rises at 0.5 ns + 4k ns.
# The losing StrongARM output crosses half supply 12 ps after the edge; early_q follows each decision
# flop_delay after the falling edge. early_change, if given, moves early_q of that cycle to its rising edge.
proc synthetic {cycles {early_change -1}} {
    global vdd
    set data [dict create]
    set end [expr {0.5e-9 + [llength $cycles] * 4e-9 + 0.3e-9}]
    for {set t 0.0} {$t <= $end} {set t [expr {$t + 1e-12}]} {
        set ref 0.0
        set fb 0.0
        set sa_p $vdd
        set sa_n $vdd
        set q 0.0
        set k 0
        foreach cycle $cycles {
            lassign $cycle error decision delay
            set rise [expr {0.5e-9 + $k * 4e-9}]
            set fall [expr {$rise + 2e-9}]
            set ref [expr {$ref + [pulse $t $rise $fall]}]
            set fb [expr {$fb + [pulse $t [expr {$rise + $error}] [expr {$fall + $error}]]}]
            set drop [pulse $t [expr {$rise + 12e-12}] $fall]
            if {$decision} { set sa_n [expr {$sa_n - $drop}] } else { set sa_p [expr {$sa_p - $drop}] }
            set change [expr {$k == $early_change ? $rise + 20e-12 : $fall + $delay}]
            if {$t >= $change - 5e-12} { set q [expr {$decision ? [step_up $t $change] : $vdd - [step_up $t $change]}] }
            incr k
        }
        dict lappend data time $t
        dict lappend data ref $ref
        dict lappend data fb $fb
        dict lappend data fb_b [expr {$vdd - $fb}]
        dict lappend data sa_p $sa_p
        dict lappend data sa_n $sa_n
        dict lappend data early_q $q
    }
    return $data
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "got $value, expected $expected within $tolerance"
}

test crossings-ramp {a ramp from 0 to 1 over 10 s crosses 0.25 at 2.5 s rising and nowhere falling} -body {
    list [bbpd::crossings {0 10 20} {0 1 0} 0.25 rise] [bbpd::crossings {0 10 20} {0 1 0} 0.25 fall]
} -result {2.5 17.5}

test crossings-direction {an unknown direction is refused} -body {
    bbpd::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test cycle-error-sign {fb 3 ps after the reference reads +3 ps, fb 0.3 ps before reads -0.3 ps} -body {
    set cycles [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {3e-12 0 30e-12} {-0.3e-12 1 30e-12}}] $vdd]
    list [near [dict get [lindex $cycles 1] error] 3e-12 0.01e-12] [near [dict get [lindex $cycles 2] error] -0.3e-12 0.01e-12]
} -result {ok ok}

test cycle-decision {sa_n falling reads early, with the resolve time from the edge} -body {
    set cycles [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 30e-12}}] $vdd]
    set cycle [lindex $cycles 1]
    list [dict get $cycle decision] [near [dict get $cycle resolve] 12e-12 0.5e-12] [dict get [lindex $cycles 0] decision]
} -result {1 ok 0}

test cycle-flop-delay {early_q 30 ps after the falling edge gives 30 ps and 1970 ps of read slack} -body {
    set cycles [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 30e-12} {1e-12 0 30e-12}}] $vdd]
    set cycle [lindex $cycles 1]
    list [near [dict get $cycle flop_delay] 30e-12 0.5e-12] [near [dict get $cycle slack] 1970e-12 0.5e-12] [dict get $cycle read] [dict get $cycle held]
} -result {ok ok 1 0}

test judge-clean {alternating right decisions read one cycle later give a fixed latency} -body {
    set cycles [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 30e-12} {1e-12 0 30e-12} {-0.1e-12 1 30e-12} {50e-12 0 30e-12}}] $vdd]
    set verdict [bbpd::judge [lrange $cycles 0 end-1] $vdd 100e-12]
    list [dict get $verdict fixed] [dict get $verdict wrong] [near [dict get $verdict min_resolved] 0.1e-12 0.01e-12] [dict get $verdict problems]
} -result {1 0 ok {}}

test judge-wrong-sign {an early decision on a late fb counts as wrong, sets the least resolved error above it, and keeps the latency} -body {
    set cycles [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 30e-12} {0.3e-12 1 30e-12} {-3e-12 1 30e-12} {3e-12 0 30e-12} {50e-12 0 30e-12}}] $vdd]
    set verdict [bbpd::judge [lrange $cycles 0 end-1] $vdd 100e-12]
    list [dict get $verdict fixed] [dict get $verdict wrong] [near [dict get $verdict min_resolved] 1e-12 0.01e-12]
} -result {1 1 ok}

test judge-early-change {early_q that moves at the rising edge breaks the fixed latency} -body {
    set cycles [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 30e-12} {1e-12 0 30e-12} {50e-12 0 30e-12}} 2] $vdd]
    set verdict [bbpd::judge [lrange $cycles 0 end-1] $vdd 100e-12]
    list [dict get $verdict fixed] [dict get $verdict wrong]
} -result {0 0}

test judge-late-settle {early_q settling 50 ps before the read fails a 100 ps setup} -body {
    set cycles [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 1950e-12} {1e-12 0 30e-12} {50e-12 0 30e-12}}] $vdd]
    dict get [bbpd::judge [lrange $cycles 0 end-1] $vdd 100e-12] fixed
} -result 0

test judge-worst-order {the worst flop delay and slack are found in either order} -body {
    set first [bbpd::judge [lrange [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 30e-12} {1e-12 0 60e-12} {-1e-12 1 30e-12} {50e-12 0 30e-12}}] $vdd] 0 end-1] $vdd 100e-12]
    set second [bbpd::judge [lrange [bbpd::cycle_figures [synthetic {{50e-12 0 30e-12} {-1e-12 1 60e-12} {1e-12 0 30e-12} {-1e-12 1 30e-12} {50e-12 0 30e-12}}] $vdd] 0 end-1] $vdd 100e-12]
    list [near [dict get $first worst_flop_delay] 60e-12 0.5e-12] [near [dict get $second worst_flop_delay] 60e-12 0.5e-12] \
        [near [dict get $first worst_slack] 1940e-12 0.5e-12] [near [dict get $second worst_slack] 1940e-12 0.5e-12]
} -result {ok ok ok ok}

test wrdata-missing {a missing waveform file is an error} -body {
    bbpd::read_wrdata [file join [temporaryDirectory] none.txt] {ref fb}
} -returnCodes error -match glob -result {no waveform file*}

test wrdata-garbled {a garbled value is an error} -body {
    set path [makeFile " time v(ref) v(fb)\n 0 0 0\n 1e-12 0.1 abc\n" garbled.txt]
    bbpd::read_wrdata $path {ref fb}
} -returnCodes error -match glob -result {garbled waveform value*}

test wrdata-columns {a file with the wrong columns is an error} -body {
    set path [makeFile " time v(ref)\n 0 0\n 1e-12 0.1\n" short.txt]
    bbpd::read_wrdata $path {ref fb}
} -returnCodes error -match glob -result {*expected time*}

test wrdata-read {a good file reads back by column} -body {
    set path [makeFile " time v(ref) v(fb)\n 0 0 0.5\n 1e-12 0.1 0.6\n" good.txt]
    set data [bbpd::read_wrdata $path {ref fb}]
    list [dict get $data time] [dict get $data fb]
} -result {{0 1e-12} {0.5 0.6}}

cleanupTests
