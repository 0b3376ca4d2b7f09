# Figures of the flow bench read from its logs
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
set cases [file join $root tests cases flow]
proc case {name} { ::flow::read_text [file join $::cases $name] }

test timing-known {slack, area and clean checks of a timing log} -body {
    set figures [::flow::timing_figures [case timing_slow.log]]
    list [dict get $figures setup] [dict get $figures hold] [dict get $figures area] \
        [dict get $figures utilization] [dict get $figures unclocked] [dict get $figures unconstrained]
} -result {98.87 27.60 400 50 0 0}

test slack-worst-both-orders {the setup and hold rows take the worse library whichever it is} -body {
    set slow [::flow::timing_figures [case timing_slow.log]]
    set fast [::flow::timing_figures [case timing_fast.log]]
    list [::flow::slack_rows $slow $fast] [::flow::slack_rows $fast $slow]
} -result {{setup_slack_ns 0.09887 hold_slack_ns 0.01684} {setup_slack_ns 0.09887 hold_slack_ns 0.01684}}

test slack-negative {a negative slack comes through with its sign} -body {
    set slow [::flow::timing_figures [string map {{max 98.87} {max -12.5}} [case timing_slow.log]]]
    set fast [::flow::timing_figures [case timing_fast.log]]
    dict get [::flow::slack_rows $slow $fast] setup_slack_ns
} -result -0.0125

test slack-withheld-unclocked {a register without a clock withholds both slack rows, at either library} -body {
    set clean [::flow::timing_figures [case timing_fast.log]]
    set missing [::flow::timing_figures [case timing_unclocked.log]]
    list [dict get $missing unclocked] [dict get $missing unconstrained] \
        [::flow::slack_rows $missing $clean] [::flow::slack_rows $clean $missing]
} -result {34 68 {} {}}

test timing-no-check {a timing log without the check_setup result fails} -body {
    ::flow::timing_figures [string map {{check_setup done} {}} [case timing_slow.log]]
} -returnCodes error -match glob -result {*no check_setup result*}

test timing-garbled {a garbled slack fails} -body {
    ::flow::timing_figures [string map {{max 98.87} {max 9x8.87}} [case timing_slow.log]]
} -returnCodes error -match glob -result {*setup slack reads*}

test timing-missing-slack {a log without the hold slack fails} -body {
    ::flow::timing_figures [string map {{worst slack min 27.60} {}} [case timing_slow.log]]
} -returnCodes error -match glob -result {*no hold slack*}

test check-unclocked {the check of the synthesized netlist counts unclocked registers and unconstrained endpoints} -body {
    ::flow::constraint_figures [case check_unclocked.log]
} -result {unclocked 34 unconstrained 68}

test check-clean {a check without warnings counts zero} -body {
    ::flow::constraint_figures [case check_clean.log]
} -result {unclocked 0 unconstrained 0}

test check-singular {check_setup words a count of one in the singular} -body {
    ::flow::constraint_figures [string map {{There are 68 unconstrained endpoints} {There is 1 unconstrained endpoint}} \
        [case check_unclocked.log]]
} -result {unclocked 34 unconstrained 1}

test check-garbled-count {a garbled count fails} -body {
    ::flow::constraint_figures [string map {{are 34 } {are 3x4 }} [case check_unclocked.log]]
} -returnCodes error -match glob -result {*unclocked endpoints reads '3x4'*}

test check-unparsed-line {a line of the check that is not a known count fails} -body {
    ::flow::constraint_figures [string map {{unconstrained endpoints.} {unconstrained endpoint pins.}} \
        [case check_unclocked.log]]
} -returnCodes error -match glob -result {*unparsed line*}

test check-cut-short {a check that ends before its result fails} -body {
    ::flow::constraint_figures [string map {{check_setup done} {}} [case check_unclocked.log]]
} -returnCodes error -match glob -result {*no check_setup result*}

test check-missing {a log without the check fails} -body {
    ::flow::constraint_figures [regsub -all -line {^check_setup.*$} [case check_clean.log] {}]
} -returnCodes error -match glob -result {*no check_setup result*}

test check-missing-file {a missing check log fails} -body {
    ::flow::constraint_figures [case no_such_check.log]
} -returnCodes error -match glob -result {missing file*}

test route-last-count {routing takes the last count of detailed routing, not an earlier iteration's} -body {
    ::flow::route_figures [case route.log]
} -result {drc 0 antenna 0}

test route-violations-left {violations left at the end are counted} -body {
    ::flow::route_figures [string map {{violations = 0.} {violations = 7.}} [case route.log]]
} -result {drc 7 antenna 0}

test route-missing {a route log without the count fails} -body {
    ::flow::route_figures [regsub -all -line {^.*DRT-0199.*$} [case route.log] {}]
} -returnCodes error -match glob -result {*no violation count*}

test power-known {total power in W from report_power} -body {
    ::flow::power_figure [case power.log]
} -result 8.720244e-04

test power-missing {a power log without its total fails} -body {
    ::flow::power_figure [regsub -line {^Total.*$} [case power.log] {}]
} -returnCodes error -match glob -result {*no total power*}

test missing-file {a missing log fails} -body {
    ::flow::read_text [file join $cases no_such.log]
} -returnCodes error -match glob -result {missing file*}

cleanupTests
