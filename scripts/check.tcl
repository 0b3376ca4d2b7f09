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
lassign [run_streamed [list signoff run signoff/sear.toml -j 12]] status lines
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

# run time of each bench at each corner: the CPU minutes that a bench prints itself, or else the minutes
# between its run folder's first and last file, which run long while twelve jobs share eight cores
proc bench_minutes {folder} {
    set log [file join $folder command.log]
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {[regexp -line {^bench_(?:cpu_min|minutes) = ([-+0-9.eE]+)$} $text -> minutes]} {
            return [list $minutes cpu]
        }
    }
    set files [glob -nocomplain -directory $folder -type f *]
    if {$files eq ""} { return "" }
    set first [tcl::mathfunc::min {*}[lmap file $files {file mtime $file}]]
    set last $first
    foreach file [glob -nocomplain -directory $folder -type f *.log] {
        set last [expr {max($last, [file mtime $file])}]
    }
    return [list [expr {($last - $first) / 60.0}] wall]
}

set budgets {dco 10 phases 10 model 30 loop 60 step 65 logic 5 flow 15}
puts "\nBench run time, CPU minutes on one thread, or wall minutes (w) where a bench does not print its CPU\
    time (budget a corner where one is set):"
set total 0.0
foreach bench_folder [lsort [glob -nocomplain -directory build/signoff/sear/spec -type d *]] {
    set bench [file tail $bench_folder]
    set cells {}
    foreach corner_folder [lsort [glob -nocomplain -directory $bench_folder -type d *]] {
        set measured [bench_minutes $corner_folder]
        if {$measured eq ""} continue
        lassign $measured minutes kind
        set total [expr {$total + $minutes}]
        lappend cells "[file tail $corner_folder] [format %.1f $minutes][expr {$kind eq "wall" ? "w" : ""}]"
    }
    set budget [expr {[dict exists $budgets $bench] ? "budget [dict get $budgets $bench]" : ""}]
    puts [format "  %-12s %-40s %s" $bench [join $cells ", "] $budget]
}
puts [format "  all benches: %.0f minutes" $total]

# open items
puts "\nOpen items (signoff/pending):"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
