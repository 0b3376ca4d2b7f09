#!/usr/bin/env tclsh
# Unit tests and the whole sign-off, then the open list. Ends with "N passed, N failed".

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc run_streamed {command} {
    set pipe [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        lappend lines $line
    }
    set status 0
    if {[catch {close $pipe}]} { set status 1 }
    return [list $status $lines]
}

set passed 0
set failed 0

# .ci/run exports its start, so that the time of the whole of CI can be told
set ci_started [clock seconds]
set ci_what "make check"
if {[info exists env(SEAR_CI_STARTED)]} {
    if {![string is integer -strict $env(SEAR_CI_STARTED)] || $env(SEAR_CI_STARTED) > $ci_started} {
        puts "SEAR_CI_STARTED is not a time in seconds: '$env(SEAR_CI_STARTED)'"
        puts "0 passed, 1 failed"
        exit 1
    }
    set ci_started $env(SEAR_CI_STARTED)
    set ci_what ".ci/run"
}
set cores [exec nproc]

# one job a run of the sign-off, so that every run starts at once and the benches' nice values order them:
# signoff takes its runs in the order of the rows, so with fewer jobs the last rows' runs would start late
source [file join $root scripts cpu_table.tcl]
if {[catch {::cpu_table::jobs signoff/sear.toml} jobs]} {
    puts "the runs of the sign-off cannot be counted: $jobs"
    puts "0 passed, 1 failed"
    exit 1
}

# The unit tests run beside the sign-off, at a lower priority than its transistor runs, which set the time
# of the whole check; their output is printed once the sign-off is done.
set unit_log [file join build unit_tests.log]
file mkdir build
set unit_pipe [open |[list nice -n 10 tclsh tests/all.tcl >& $unit_log] w]

# sign-off, whole
set signoff_started [clock seconds]
lassign [run_streamed [list signoff run signoff/sear.toml -j $jobs]] status lines
set signoff_minutes [expr {([clock seconds] - $signoff_started) / 60.0}]
set verdict [lindex $lines end]
if {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
    incr passed
} else {
    puts "sign-off did not pass: $verdict"
    incr failed
}

# unit tests
catch {close $unit_pipe}
set handle [open $unit_log]
set lines [split [read $handle] \n]
close $handle
puts "\nUnit tests:"
set counted 0
foreach line $lines {
    puts $line
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> pass fail]} {
        incr passed $pass
        incr failed $fail
        set counted 1
    }
}
if {!$counted} {
    puts "unit tests printed no summary"
    incr failed
}

# CPU minutes of each run, and the same at the slower host's rate of the whole transistor deck
puts "\nRuns of the sign-off ($jobs jobs): CPU minutes on one thread (w: wall minutes, where a bench prints no CPU\
    time), the same at $::cpu_table::reference_rate simulated ns a CPU minute of the whole transistor deck, and the\
    start and end in minutes after the first run started:"
if {[catch {::cpu_table::devices sear_analog [concat [glob spice/*.spice] [glob build/netlist/*.spice]]} devices]
    || [catch {::cpu_table::report build/signoff/sear/spec build/signoff/sear/faults $devices} table]} {
    puts "the CPU table cannot be made: $table"
    incr failed
} else {
    set factor [dict get $table factor]
    set rate $::cpu_table::reference_rate
    foreach line [dict get $table lines] { puts $line }
    puts [format "  sign-off: %.1f wall minutes here, faults included, about %.0f at %.1f ns a CPU minute" \
        $signoff_minutes [expr {$signoff_minutes * $factor}] $rate]

    # the whole of CI, from the start that .ci/run exports, or from this check's own start
    set ci_minutes [expr {([clock seconds] - $ci_started) / 60.0}]
    set ci_reference [expr {$ci_minutes * $factor}]
    puts [format "  whole %s: %.1f wall minutes here, about %.0f at %.1f ns a CPU minute (budget %d%s)" \
        $ci_what $ci_minutes $ci_reference $rate $::cpu_table::ci_budget \
        [expr {$ci_reference > $::cpu_table::ci_budget ? ", over" : ""}]]

    # room at the reference rate for more devices in every transistor run
    set added 140
    set more [expr {[dict get $table deck_reference] * $added / $devices}]
    set room [expr {$::cpu_table::ci_budget - $ci_reference}]
    puts [format "  room: %.0f minutes %s the budget at %.1f; the transistor runs took %.0f CPU minutes at %.1f\
        on the core's %d devices, so %d more devices would add about %.0f, about %.0f wall minutes on %d cores" \
        [expr {abs($room)}] [expr {$room < 0 ? "over" : "under"}] $rate [dict get $table deck_reference] $rate \
        $devices $added $more [expr {$more / $cores}] $cores]
}

# open items
puts "\nOpen items (signoff/pending):"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
