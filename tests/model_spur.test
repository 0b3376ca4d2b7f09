# Reference spur of the behavioural loop with a known phase step at every event, N = 16
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]
set folder [file join $root build model test spur]

# A step s at every register clock, which the loop's integrator takes back over the cycle, is a sawtooth of
# period 1/fref in the output phase, whose line is 20 log10(N fref s) dBc: -60 dBc for 0.25 ps at N = 16.
# With RSS on the step lands at one of eight copies one DCO period apart, which keeps
# abs((1/8) sum exp(-j 2 pi m / 16)) of the line, 3.87 dB less. A step at the reference's rising edge does
# not move with the copy.
set step 0.25e-12
set settle 60
set window 254
proc spur_run {name params} {
    set result [::model::run [dict merge [list dir [file join $::folder $name] n 16 \
        cycles [expr {$::settle + $::window + 1}]] $params]]
    return [list $result [::model::spur $result $::settle $::window]]
}
lassign [spur_run clock_off [list step_clock $step rss_en 0]] clock_run clock_off
lassign [spur_run clock_on [list step_clock $step rss_en 1]] - clock_on
lassign [spur_run rise_off [list step_rise $step rss_en 0]] - rise_off
lassign [spur_run rise_on [list step_rise $step rss_en 1]] - rise_on
set sawtooth [expr {20 * log10(16 * 250e6 * $step)}]
set pi [expr {acos(-1)}]
set re 0.0
set im 0.0
for {set m 0} {$m < 8} {incr m} {
    set re [expr {$re + cos(2 * $pi * $m / 16) / 8}]
    set im [expr {$im - sin(2 * $pi * $m / 16) / 8}]
}
set rss_reduction [expr {-20 * log10(hypot($re, $im))}]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return [format "%.2f dB, expected %.2f within %.1f" $value $expected $tolerance]
}

test spur-clock-sawtooth {a step at every register clock gives the sawtooth's line, RSS off} -body {
    list [dict get $clock_off line] [within [dict get $clock_off dbc] $sawtooth 1.0]
} -result {1 ok}

test spur-clock-rss {RSS lowers the register clock's line by the eight copies' sum} -body {
    list [dict get $clock_on line] [format %.2f $rss_reduction] \
        [within [dict get [::measure::rss_gain $clock_off $clock_on] gain] $rss_reduction 1.0]
} -result {1 3.87 ok}

test spur-reference-edge {a step at the reference's rising edge is not lowered by RSS} -body {
    list [dict get $rise_off line] [dict get $rise_on line] [within [dict get $rise_off dbc] $sawtooth 1.0] \
        [within [dict get [::measure::rss_gain $rise_off $rise_on] gain] 0.0 1.0]
} -result {1 1 ok ok}

test spur-short-run {a run too short for its window is refused} -body {
    ::model::spur $clock_run $settle [expr {$window + 10}]
} -returnCodes error -match glob -result {*the spur window needs 325}

test spur-garbled-edges {a garbled edge file is refused} -body {
    set handle [open [dict get $clock_run wave]]
    set lines [split [read $handle] \n]
    close $handle
    set garbled [file join $folder garbled.dat]
    set handle [open $garbled w]
    set line [lindex $lines 2000]
    puts -nonewline $handle [join [lreplace $lines 2000 2000 "[lindex $line 0] 0.35 x"] \n]
    close $handle
    ::model::spur [dict replace $clock_run wave $garbled] $settle $window
} -returnCodes error -match glob -result {*line 2001 is not numeric}

cleanupTests
