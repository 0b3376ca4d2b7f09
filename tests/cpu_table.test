# CPU table of a sign-off run
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cpu_table.tcl]
set cases [file join $root tests cases cpu]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "got $value, expected $expected within $tolerance"
}

test host-rate-whole-deck {the host rate is the median of the whole deck's rates, not the detector deck's} -body {
    near [dict get [::cpu_table::report [file join $cases run]] host_rate] 2.8 1e-9
} -result ok

test own-rate {each bench converts by its own rate, others by the host's} -body {
    set table [::cpu_table::report [file join $cases run]]
    list [near [dict get $table total] 94.0 1e-6] [near [dict get $table total_reference] 228.0 1e-6] \
        [lindex [dict get $table longest] 1] [near [lindex [dict get $table longest] 0] 120.0 1e-6]
} -result {ok ok {step tt} ok}

test longest-swapped {the longest bench is found in either order} -body {
    set table [::cpu_table::report [file join $cases swapped]]
    list [lindex [dict get $table longest] 1] [near [lindex [dict get $table longest] 0] 120.0 1e-6]
} -result {{loop tt} ok}

test over-budget {a bench over its budget at the reference rate is named with its corner} -body {
    set lines [dict get [::cpu_table::report [file join $cases run]] lines]
    list [string match "*budget 90, over at tt 120.0" [lsearch -inline $lines "*step*"]] \
        [string match "*budget 75" [lsearch -inline $lines "*loop*"]] \
        [string match "*budget 40" [lsearch -inline $lines "*model*"]]
} -result {1 1 1}

test garbled {a garbled figure fails} -body {
    ::cpu_table::report [file join $cases garbled]
} -returnCodes error -match glob -result {*bench_cpu_min reads 'fast'*}

test no-rate {a run with no whole-deck rate cannot be converted} -body {
    ::cpu_table::report [file join $cases norate]
} -returnCodes error -match glob -result {*no bench printed*}

test missing {a missing run folder fails} -body {
    ::cpu_table::report [file join $cases nothing]
} -returnCodes error -match glob -result {no bench folders*}

cleanupTests
