# Host yardstick: its deck and its rate
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts yardstick.tcl]

test rate-known {one simulated ns in half a CPU minute is 2 ns a CPU minute} -body {
    ::yardstick::rate "stop_short_ps = 0.000e+00\n" 30.0
} -result 2.0

test rate-slower {twice the CPU time halves the rate} -body {
    expr {[::yardstick::rate "stop_short_ps = 0\n" 60.0] / [::yardstick::rate "stop_short_ps = 0\n" 30.0]}
} -result 0.5

test rate-short {a run that stopped short of its stop time fails} -body {
    ::yardstick::rate "stop_short_ps = 12.5\n" 30.0
} -returnCodes error -result {the yardstick run did not reach its stop time}

test rate-no-stop {a log without the stop line fails} -body {
    ::yardstick::rate "doAnalyses: TRAN:  Timestep too small\n" 30.0
} -returnCodes error -result {the yardstick run did not reach its stop time}

test rate-no-cpu {a CPU time that is not positive fails} -body {
    list [catch {::yardstick::rate "stop_short_ps = 0\n" 0} one] [catch {::yardstick::rate "stop_short_ps = 0\n" x} two]
} -result {1 1}

test deck-devices {every ring closes on itself and each stage holds two kit devices} -body {
    set text [::yardstick::deck /kit/models.pm]
    list [llength [regexp -all -inline -line {^x\d+_\d+ } $text]] [regexp -line {^x3_100 n3_100 n3_0 vdd 0 stage$} $text] \
        [regexp -line {^\.include /kit/models\.pm$} $text] [regexp {tran 1p 1e-09 0 2e-12 uic} $text]
} -result {808 1 1 1}

cleanupTests
