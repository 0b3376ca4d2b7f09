# Temperature drift of the model bench: the event-driven loop's --temperature runs and the reading of their log
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts event_loop.tcl]
set work [file join $root build tests drift]
file delete -force $work
file mkdir $work

# A log line pair of one case; first is the share of the ramp at the first loss, -1 without one
proc case_lines {name losses first {error 10.0}} {
    return "temperature $name: N 16, ends at band 3\ntemperature_case $name losses $losses first_loss $first\
        worst_error_ps $error band_steps 2 1"
}

proc drift_log {args} {
    set lines {}
    set count 0
    foreach {name losses first} $args {
        lappend lines [case_lines $name $losses $first]
        incr count
    }
    lappend lines "temperature cases $count" "run cpu 1.0 s"
    return [join $lines \n]
}

test drift-results {losses add up and the reach is the least change at a first loss, in either order} -body {
    set forward [::event_loop::drift_results [drift_log a 1 0.5 b 0 -1 c 2 0.3] {a b c} 165]
    set backward [::event_loop::drift_results [drift_log c 2 0.3 b 0 -1 a 1 0.5] {c b a} 165]
    list [dict get $forward total] [format %.1f [dict get $forward reach_degc]] \
        [format %.1f [dict get $backward reach_degc]] [dict get $forward cases b first_loss_degc] \
        [dict get $forward cases a band_steps]
} -result {3 49.5 49.5 {} 3}

test drift-results-held {without a loss the reach is the whole span} -body {
    dict get [::event_loop::drift_results [drift_log a 0 -1 b 0 -1] {a b} 165] reach_degc
} -result 165

foreach {name log names} [list \
    missing-case [drift_log a 0 -1] {a b} \
    garbled [string map {"first_loss 0.5" "first_loss 0.5x"} [drift_log a 1 0.5]] {a} \
    loss-without-place [drift_log a 1 -1] {a} \
    place-without-loss [drift_log a 0 0.4] {a} \
    unfinished [string map {"temperature cases 1" "temperature cases 2"} [drift_log a 0 -1]] {a} \
    empty {} {a}] {
    test drift-results-$name "a drift log with $name is refused" -body {
        ::event_loop::drift_results $log $names 165
    } -returnCodes error -match glob -result {the drift run *}
}

# The loop itself on the typical corner's law (model bench at tt): the same law at both ends holds lock, and a
# law whose periods grow or shrink by 45% loses lock where the calibrated setting's coarse range ends.
set law {t0 2.031e-10 tc 8.124e-12 tm 1.4e-12 tf 4.364e-14 td 4.663e-14
    scales {1.6064 1.3371 1.1450 1.0000 0.8884 0.7981 0.7246 0.6633}}

proc law_line {name law factor} {
    set values [lmap key {t0 tc tm tf td} {format %.6e [expr {[dict get $law $key] * $factor}]}]
    return "law $name [join $values] [dict get $law scales]"
}

proc period {law factor pvt coarse mid fine} {
    dict with law {}
    return [expr {$factor * [lindex $scales $pvt] * ($t0 + $tc * $coarse + $tm * $mid + $tf * $fine)}]
}

set binary ""
proc loop_binary {} {
    global binary root work
    if {$binary eq ""} { set binary [::event_loop::build [file join $root rtl] $work] }
    return $binary
}

proc run_cases {file text} {
    global work
    set path [file join $work $file]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set status [catch {exec [loop_binary] --temperature $path 2>@1} log]
    return [list $status $log]
}

test drift-loop-known {no loss without drift, and each way a loss at the end of the coarse range} -body {
    set text "[law_line base $law 1.0]\n[law_line longer $law 1.45]\n[law_line shorter $law [expr {1 / 1.45}]]\n"
    append text "jitter 0\ncase held 16 base base 20000 1000 1\ncase longer 16 base longer 600000 2500 2\n"
    append text "case shorter 16 base shorter 600000 2500 3\n"
    lassign [run_cases known.txt $text] status log
    if {$status} { error $log }
    set results [::event_loop::drift_results $log {held longer shorter} 165]
    set target [expr {4e-9 / 16}]
    set found {}
    foreach {name factor end} {longer 1.45 {0 0 0} shorter 0.689655 {15 7 64}} {
        regexp -line "^temperature $name: .*calibrated at PVT (\\d)" $log -> pvt
        set from [period $law 1.0 $pvt {*}$end]
        set to [period $law $factor $pvt {*}$end]
        set expected [expr {($target - $from) / ($to - $from)}]
        set first [expr {[dict get $results cases $name first_loss_degc] / 165.0}]
        lappend found [expr {abs($first - $expected) < 0.02}]
    }
    list [dict get $results cases held losses] [dict get $results cases longer losses] \
        [dict get $results cases shorter losses] {*}$found
} -result {0 1 1 1 1}

foreach {name text} {
    garbled-law "law base 2e-10 8e-12 x 4e-14 4e-14 1 1 1 1 1 1 1 1\njitter 0\ncase a 16 base base 100 10 1\n"
    unknown-law "law base 2e-10 8e-12 1e-12 4e-14 4e-14 1 1 1 1 1 1 1 1\njitter 0\ncase a 16 base other 100 10 1\n"
    no-jitter "law base 2e-10 8e-12 1e-12 4e-14 4e-14 1 1 1 1 1 1 1 1\ncase a 16 base base 100 10 1\n"
    ratio "law base 2e-10 8e-12 1e-12 4e-14 4e-14 1 1 1 1 1 1 1 1\njitter 0\ncase a 19 base base 100 10 1\n"
    no-case "law base 2e-10 8e-12 1e-12 4e-14 4e-14 1 1 1 1 1 1 1 1\njitter 0\n"
} {
    test drift-loop-$name "a drift file with $name is refused and runs no case" -body {
        lassign [run_cases $name.txt $text] status log
        list $status [regexp -line {^temperature_case} $log] [regexp {bad line|no case} $log]
    } -result {1 0 1}
}

test drift-loop-missing {a missing drift file is refused} -body {
    set status [catch {exec [loop_binary] --temperature [file join $work absent.txt] 2>@1} log]
    list $status [regexp {cannot read} $log]
} -result {1 1}

cleanupTests
