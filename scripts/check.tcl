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

# The unit tests run beside the sign-off, at a lower priority than its transistor runs, which set the time
# of the whole check; their output is printed once the sign-off is done.
set unit_log [file join build unit_tests.log]
file mkdir build
set unit_pipe [open |[list nice -n 10 tclsh tests/all.tcl >& $unit_log] w]

# sign-off, whole. Twelve jobs on the eight cores start the model, loop and step runs of all three corners
# at once: signoff takes its jobs in the order of the rows, and the step runs, the longest of all, would
# otherwise wait behind the model runs for a free core.
set signoff_started [clock seconds]
lassign [run_streamed [list signoff run signoff/sear.toml -j 12]] status lines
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

# CPU minutes of each bench, and the same at the slower host's rate of the whole transistor deck
source [file join $root scripts cpu_table.tcl]
puts "\nBench run time a corner: CPU minutes on one thread (w: wall minutes, where a bench prints no CPU time),\
    and in parentheses the same at $::cpu_table::reference_rate simulated ns a CPU minute of the whole transistor deck:"
if {[catch {::cpu_table::report build/signoff/sear/spec} table]} {
    puts "the CPU table cannot be made: $table"
    incr failed
} else {
    foreach line [dict get $table lines] { puts $line }
    set host_rate [dict get $table host_rate]
    set scale [expr {$host_rate / $::cpu_table::reference_rate}]
    lassign [dict get $table longest] longest_minutes longest_bench
    puts [format "  this host: the whole transistor deck ran at %.2f ns a CPU minute (median of the printed rates)" $host_rate]
    puts [format "  all benches: %.0f CPU minutes, %.0f at %.1f ns a CPU minute, or %.0f minutes on 8 cores; longest bench %s,\
        %.0f" [dict get $table total] [dict get $table total_reference] $::cpu_table::reference_rate \
        [expr {[dict get $table total_reference] / 8.0}] $longest_bench $longest_minutes]
    puts [format "  sign-off: %.1f wall minutes here, about %.0f at %.1f ns a CPU minute" $signoff_minutes \
        [expr {$signoff_minutes * $scale}] $::cpu_table::reference_rate]
}

# open items
puts "\nOpen items (signoff/pending):"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
